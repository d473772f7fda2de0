* vco12 detect: amplitude detector and comparator at the weakest code
* ------------------------------------------------------------------------------
* detect.sp  self-test decision running and disabled, ADCW 7
* ------------------------------------------------------------------------------

* ADCW 7 at the low VTUNE end gives the smallest tank amplitude (0.37 V
* peak at slow_hot against 0.40 V at the high end).
.param code = 7  vtune = 0.1
.param en_low = 0  en_high = 1  en_on = 0.5n  test_on = 0.5n  clk_on = 5n
.include $ROOT/benches/rf_part.spice

.csparam supply = {vdd}

.control
set num_threads=1
save v(xdut.det) v(xdut.ref) v(cmp)

* ------------------------------------------------------------------ running
* Decisions are taken on the CLK edges at 15 ns and 25 ns, after the
* amplitude and the hold capacitor have settled. CMP is read 3 ns after
* each edge and again at the end of the reset half that follows it.
* Every measure starts from 1e30, so a failed one is caught below.
let run_m1 = 1e30
let run_m2 = 1e30
let run_e1 = 1e30
let run_e2 = 1e30
let run_l1 = 1e30
let run_l2 = 1e30
tran 2p 35n
let margin = v(xdut.det) - v(xdut.ref)
meas tran run_m1 avg margin from=14.5n to=15n
meas tran run_m2 avg margin from=24.5n to=25n
meas tran run_e1 find v(cmp) at=18n
meas tran run_l1 find v(cmp) at=24.9n
meas tran run_e2 find v(cmp) at=28n
meas tran run_l2 find v(cmp) at=34.9n

let high = 0.8 * supply
let worst = run_m1 + (run_m2 - run_m1) * (run_m2 lt run_m1)
let valid = (worst lt 1e29) and (run_e1 lt 1e29) and (run_l1 lt 1e29) and (run_e2 lt 1e29) and (run_l2 lt 1e29)
let ones = (run_e1 gt high) and (run_l1 gt high) and (run_e2 gt high) and (run_l2 gt high)
set running_valid = $&valid
set running_ones = $&ones
if valid
  let margin_running_mv = 1000 * worst
  echo "margin_running_mv = $&margin_running_mv"
else
  echo "detect: a running measurement failed"
end

* ------------------------------------------------------------------ disabled
setplot const
alterparam en_high = 0
reset
let off_m1 = 1e30
let off_m2 = 1e30
let off_e1 = 1e30
let off_e2 = 1e30
let off_l1 = 1e30
let off_l2 = 1e30
tran 2p 35n
let margin = v(xdut.ref) - v(xdut.det)
meas tran off_m1 avg margin from=14.5n to=15n
meas tran off_m2 avg margin from=24.5n to=25n
meas tran off_e1 find v(cmp) at=18n
meas tran off_l1 find v(cmp) at=24.9n
meas tran off_e2 find v(cmp) at=28n
meas tran off_l2 find v(cmp) at=34.9n

let low = 0.2 * supply
let worst = off_m1 + (off_m2 - off_m1) * (off_m2 lt off_m1)
let valid = (worst lt 1e29) and (off_e1 lt 1e29) and (off_l1 lt 1e29) and (off_e2 lt 1e29) and (off_l2 lt 1e29)
let zeros = (off_e1 lt low) and (off_l1 lt low) and (off_e2 lt low) and (off_l2 lt low)
if valid
  let margin_disabled_mv = 1000 * worst
  echo "margin_disabled_mv = $&margin_disabled_mv"
else
  echo "detect: a disabled measurement failed"
end

* ------------------------------------------------------------------ decision
if valid and $running_valid
  let correct = zeros and $running_ones
  echo "correct = $&correct"
end
.endc
.end
