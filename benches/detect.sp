* vco12 detect: amplitude detector and comparator at the weakest code
* ------------------------------------------------------------------------------
* detect.sp  self-test decision running and disabled, ADCW 7
* ------------------------------------------------------------------------------

* ADCW 7 at the low VTUNE end gives the smallest tank amplitude (0.37 V
* peak at slow_hot against 0.40 V at the high end).
.param code = 7  vtune = 0.1
.param en_low = 1  en_high = 1  en_on = 0.5n  test_on = 0.2n  clk_on = 5n
.param kick = 10m  preset = 0
.include $ROOT/benches/rf_part.spice

* start state
* The line's 2 ohm loss turns the 10 mV steps into 5 mA in each half, so
* the tank starts with about 0.1 V across it and is at full amplitude
* within 1.5 ns. DET then settles from above with its hold time constant
* (1.7 to 2.6 ns), and the margin read before the edge at 5 ns is within
* about 1 mV of its final value. The latch starts opposite to the right
* decision, so CMP must flip.
.ic v(xdut.tp) = {vdd + kick}  v(xdut.tn) = {vdd - kick}
.ic v(xdut.xcmp.q) = {preset * vdd}  v(xdut.xcmp.qb) = {(1 - preset) * vdd}

.csparam supply = {vdd}
.csparam decide = {clk_on}

.control
set num_threads=1
save v(xdut.det) v(xdut.ref) v(cmp)

* read times, late once CLK has fallen and the latch alone holds CMP
let before = decide - 0.1n
let after  = decide + 3n
let late   = decide + 5.5n
let stop   = decide + 5.6n
let window = decide - 0.5n
let high   = 0.8 * supply
let low    = 0.2 * supply

* ------------------------------------------------------------------ running
* The tank noise source is switched off, because its 2 ps steps cut
* every time step short and the oscillator starts from .ic anyway. Gear
* steps damp the tank (2 ps read the margin 3 mV low), and trapezoidal
* steps of 2 ps read it within 0.2 mV of trapezoidal steps of 1 ps.
alter @i.xdut.xtank.inoise[trrandom] = [ 2 1n 0 0 0 ]
option method=trap
let run_m = 1e30
let run_b = 1e30
let run_e = 1e30
let run_l = 1e30
tran 2p $&stop
let margin = v(xdut.det) - v(xdut.ref)
meas tran run_m avg margin from=$&window to=$&decide
meas tran run_b find v(cmp) at=$&before
meas tran run_e find v(cmp) at=$&after
meas tran run_l find v(cmp) at=$&late

let valid = (run_m lt 1e29) and (run_b lt 1e29) and (run_e lt 1e29) and (run_l lt 1e29)
let flipped = (run_b lt low) and (run_e gt high) and (run_l gt high)
set running_valid = $&valid
set running_flipped = $&flipped
if valid
  let margin_running_mv = 1000 * run_m
  echo "margin_running_mv = $&margin_running_mv"
else
  echo "detect: a running measurement failed"
end

* ------------------------------------------------------------------ disabled
* No RF is left to resolve, so the step may grow between clock edges.
setplot const
alterparam en_low = 0
alterparam en_high = 0
alterparam kick = 0
alterparam preset = 1
reset
alter @i.xdut.xtank.inoise[trrandom] = [ 2 1n 0 0 0 ]
let off_m = 1e30
let off_b = 1e30
let off_e = 1e30
let off_l = 1e30
tran 1p $&stop 0 20p
let margin = v(xdut.ref) - v(xdut.det)
meas tran off_m avg margin from=$&window to=$&decide
meas tran off_b find v(cmp) at=$&before
meas tran off_e find v(cmp) at=$&after
meas tran off_l find v(cmp) at=$&late

let valid = (off_m lt 1e29) and (off_b lt 1e29) and (off_e lt 1e29) and (off_l lt 1e29)
let flipped = (off_b gt high) and (off_e lt low) and (off_l lt low)
if valid
  let margin_disabled_mv = 1000 * off_m
  echo "margin_disabled_mv = $&margin_disabled_mv"
else
  echo "detect: a disabled measurement failed"
end

* ------------------------------------------------------------------ decision
if valid and $running_valid
  let correct = flipped and $running_flipped
  echo "correct = $&correct"
end
.endc
.end
