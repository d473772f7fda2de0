* vco12 detector: drawn amplitude detector into the comparator
* ------------------------------------------------------------------------------
* detector.sp  detector margins running and stopped at the sampling edge
* ------------------------------------------------------------------------------

* The tank's differential parallel resistance is about 318 ohm at typical,
* so each input is driven through 160 ohm. The tank's own capacitance is
* tuned out by its inductance at the carrier and is left out. The sources
* swing 0.33 V peak, and the detector's load (C1 in series with the base)
* leaves 0.325 V peak on the tank nodes at typical, so the running margin
* reads slightly low.
.param edge = 50p
.param amplitude = 0.33  carrier = 11.6g  rtank = 160

* The first rising CLK edge comes at 10 ns, after about four hold time
* constants at the slowest corner. A read at 20 ns moves the margin by less
* than 0.1 mV.
.param decide = 10n

.include $ROOT/build/xschem/strongarm.spice

* ------------------------------------------------------------------ supply and references
vdd      vdd        0  {vdd}
vth      vth_src    0  1.0
rth      vth_src    vth  100

* ------------------------------------------------------------------ tank nodes, in antiphase about VDD
vtp      tp_src     0  sin({vdd} {amplitude} {carrier} 0 0 0)
vtn      tn_src     0  sin({vdd} {amplitude} {carrier} 0 0 180)
rtp      tp_src     tp  {rtank}
rtn      tn_src     tn  {rtank}

* ------------------------------------------------------------------ clock and TEST through 50 ohm
vclk     clk_src    0  pulse(0 {vdd} {decide} {edge} {edge} {5n - edge} 10n)
rclk     clk_src    clk   50
vtest    test_src   0  {vdd}
rtest    test_src   test  50

* ------------------------------------------------------------------ detector and comparator
xdet     vdd 0 tp tn vth det ref peak_detector
xcmp     vdd 0 det ref clk test cmp strongarm

* ------------------------------------------------------------------ wire loads between the blocks
xcwtp    tp         0  cparasitic c=2f
xcwtn    tn         0  cparasitic c=2f
xcwdet   det        0  cparasitic c=5f
xcwref   ref        0  cparasitic c=5f
xcwvth   vth        0  cparasitic c=3f
xcwcmp   cmp        0  cparasitic c=3f

.csparam sample = {decide}

.control
set num_threads=1
save v(det) v(ref)

let window = sample - 0.5n
let stop   = sample + 0.1n

* ------------------------------------------------------------------ running
* Steps of 2 ps read the margin within 0.1 mV of steps of 1 ps.
let run_m = 1e30
tran 2p $&stop
let margin = v(det) - v(ref)
meas tran run_m avg margin from=$&window to=$&sample
let valid = run_m lt 1e29
let value = 1000 * run_m
set running_valid = $&valid
set running = $&value

* ------------------------------------------------------------------ stopped
* No carrier is left, so the step may grow to 20 ps.
setplot const
alterparam amplitude = 0
reset
let off_m = 1e30
tran 2p $&stop 0 20p
let margin = v(ref) - v(det)
meas tran off_m avg margin from=$&window to=$&sample
let valid = (off_m lt 1e29) and $running_valid
let stopped = 1000 * off_m
let running = $running

* ------------------------------------------------------------------ figure
if valid
  echo "running_mv = $&running"
  echo "stopped_mv = $&stopped"
  let figure = running
  if stopped lt running
    let figure = stopped
  end
  echo "margin_mv = $&figure"
else
  echo "detector: a margin measurement failed"
end
.endc
.end
