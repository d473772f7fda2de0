selftest: three self-test passes of the whole macro through d_cosim
* ------------------------------------------------------------------------------
* selftest.sp  self-test passes running, disabled and dead at code 7
* ------------------------------------------------------------------------------

.include $ROOT/spice/vco12_rf.spice
.include $ROOT/spice/tank_line.spice
.include $ROOT/spice/vco12.spice

* ------------------------------------------------------------------ device

xdut vdd 0 vtune iref vth en adcw0 adcw1 adcw2 test clk rst_n outp outn so vco12

* doubler input and tester
xloadp outp 0 cparasitic c=40f
xloadn outn 0 cparasitic c=40f
xloads so   0 cparasitic c=20f

* ------------------------------------------------------------------ supplies and bias

vsupply  vdd       0 {vdd}
vtune_s  vtune_src 0 0.55
rtune    vtune_src vtune 50
vth_s    vth_src   0 1.00
rth      vth_src   vth 50
iref_s   vdd       iref 100u

* ------------------------------------------------------------------ logic inputs
* CLK rises at 2 ns + 10 ns n, and each pass starts on the edge after TEST
* rises (12, 262 and 512 ns). Code k of a pass is decided on the edge 10 ns
* after it begins (22 ns + 20 ns k in the first pass).

vclk_s   clk_src   0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
vrst_s   rst_src   0 pwl(0 0 4n 0 4.05n {vdd})
vtest_s  test_src  0 pwl(0 0 7n 0 7.05n {vdd} 249n {vdd} 249.05n 0 256n 0
+                        256.05n {vdd} 499n {vdd} 499.05n 0 506n 0 506.05n {vdd})

* EN rises 4 ns before each code of the running and stopped passes begins,
* 14 ns before its decision, and falls 1 ns after it, once the latch holds
* the result, so the core starts afresh for every code and does not run
* while no decision needs it. The slowest start takes 7.3 ns to 90%
* (slow_hot). With a hold time constant of 1.7 to 2.6 ns the detector has
* cleared 19 ns after EN falls, at the next decision, so a code that does
* not start still reads 0. In the stopped pass EN stays high through code 6
* and falls as code 7 begins (652 ns), 10 ns before its decision.
ven_s    en_src    0 pwl(0 0
+    8n 0   8.05n {vdd}  23n {vdd}  23.05n 0
+   28n 0  28.05n {vdd}  43n {vdd}  43.05n 0
+   48n 0  48.05n {vdd}  63n {vdd}  63.05n 0
+   68n 0  68.05n {vdd}  83n {vdd}  83.05n 0
+   88n 0  88.05n {vdd} 103n {vdd} 103.05n 0
+  108n 0 108.05n {vdd} 123n {vdd} 123.05n 0
+  128n 0 128.05n {vdd} 143n {vdd} 143.05n 0
+  148n 0 148.05n {vdd} 163n {vdd} 163.05n 0
+  508n 0 508.05n {vdd} 523n {vdd} 523.05n 0
+  528n 0 528.05n {vdd} 543n {vdd} 543.05n 0
+  548n 0 548.05n {vdd} 563n {vdd} 563.05n 0
+  568n 0 568.05n {vdd} 583n {vdd} 583.05n 0
+  588n 0 588.05n {vdd} 603n {vdd} 603.05n 0
+  608n 0 608.05n {vdd} 623n {vdd} 623.05n 0
+  628n 0 628.05n {vdd} 652n {vdd} 652.05n 0)
vadcw0_s adcw0_src 0 {vdd}
vadcw1_s adcw1_src 0 {vdd}
vadcw2_s adcw2_src 0 0

rclk   clk_src   clk   50
rrst   rst_src   rst_n 50
rtest  test_src  test  50
ren    en_src    en    50
radcw0 adcw0_src adcw0 50
radcw1 adcw1_src adcw1 50
radcw2 adcw2_src adcw2 50

* ------------------------------------------------------------------ start-up noise
* The tank's own noise source sets a breakpoint every step for the whole
* run, which would cost as much with the core off as with it running. The
* control block silences it and puts the same density across the tank in
* 2 ns bursts every 20 ns, from 0.5 ns before each EN rise. The disabled
* pass gets the bursts as well, so a tail that leaks enough to oscillate
* would still start there. A current source takes no repeat or delay, so
* the PWL is a voltage that drives a 1 S transconductance.
vburst   burst     0 pwl(0 0 20n 0) r=0 td=7.5n
gburst   xdut.xrf.tp xdut.xrf.tn burst 0 1

* ------------------------------------------------------------------ analysis

.control
set num_threads=1

* Burst samples are 20 ps apart and joined linearly, which keeps the 12 GHz
* band at about two thirds of the low-frequency density and can only slow
* the start. Each burst begins and ends at zero, so the repeats join. The
* samples follow the run's seed.
let density = @i.xdut.xrf.xtank.inoise[acmag]
alter @i.xdut.xrf.xtank.inoise[pwl] = [ 0 0 1 0 ]
let samples = 100
let burst = vector(2 * samples + 4)
let sample = 0
while sample le samples
  let burst[2 * sample] = 20p * sample
  let inside = sample gt 0 and sample lt samples
  let burst[2 * sample + 1] = inside * sgauss(0) * density / sqrt(2 * 20p)
  let sample = sample + 1
end
let burst[2 * samples + 2] = 20n
let burst[2 * samples + 3] = 0
alter @vburst[pwl] = [ $&burst ]

* The mask needs the detector to 10 mV, not the phase, so reltol is looser.
* Gear steps then grow across the first periods of a start, where the tank
* is still small, and damp it enough that a weak code never starts.
* Trapezoidal steps do not damp, and read the margins of a first pass at
* slow_hot within 1.5 mV of gear at reltol 1e-4.
option reltol=1e-3 method=trap

save v(so) v(vdd) v(xdut.therm0) v(xdut.therm2) v(xdut.therm3)
tran 100p 748n
set finished = 0
if time[length(time) - 1] ge 747.9n
  set finished = 1
end

* Samples are read from a uniform grid, since meas would print each one.
* Comparisons use gt and lt, because > and < redirect output in .control.
linearize v(so) v(vdd) v(xdut.therm0) v(xdut.therm2) v(xdut.therm3)
let step = time[1] - time[0]

* ADCW 3 before the first pass and code 0 in its cycle 1 show that the
* sequencer is loaded and driving THERM, since d_cosim runs on without it.
* A grid index past the end reads the last point, so the run must finish.
let index = floor(6n / step + 0.5)
let half = v(vdd)[index] / 2
let alive = $finished and v(xdut.therm2)[index] gt half
let alive = alive and v(xdut.therm3)[index] lt half
let index = floor(27n / step + 0.5)
let alive = alive and v(xdut.therm0)[index] lt half

* SO is read mid-cycle in cycles 16 to 23 of each pass, mask[0] first.
* A level between 20% and 80% of VDD voids the pass.
let first_sample = vector(3)
let first_sample[0] = 177n
let first_sample[1] = 427n
let first_sample[2] = 677n
let mask = vector(3)
let valid = vector(3)

let pass = 0
while pass lt 3
  let mask[pass] = 0
  let valid[pass] = alive
  let bit = 0
  while bit lt 8
    let index = floor((first_sample[pass] + 10n * bit) / step + 0.5)
    let level = v(so)[index] / v(vdd)[index]
    if level gt 0.8
      let mask[pass] = mask[pass] + 2 ^ bit
    end
    if level gt 0.2 and level lt 0.8
      let valid[pass] = 0
    end
    let bit = bit + 1
  end
  let pass = pass + 1
end

let mask_running = mask[0]
let mask_disabled = mask[1]
let mask_dead_top = mask[2]
if valid[0]
  echo "mask_running = $&mask_running"
end
if valid[1]
  echo "mask_disabled = $&mask_disabled"
end
if valid[2]
  echo "mask_dead_top = $&mask_dead_top"
end
.endc

.end
