* vco12 comparator: input-referred offset of the StrongARM
* ------------------------------------------------------------------------------
* comparator.sp  StrongARM offset from a slow differential ramp
* ------------------------------------------------------------------------------

.param edge = 50p
.param clk_on = 5n  cycles = 80  span = 20m
.param ramp_end = {clk_on + cycles * 10n}

* ------------------------------------------------------------------ detector source
* DET and REF drive the comparator through the output of an npn follower
* with its hold capacitor. An .ac run of peak_detector at its operating
* point (typical, TP and TN at VDD, VTH 1.00 V) gives 3.6 kohm at low
* frequency at REF and 46 fF from 1 to 10 GHz. Both inputs get that
* impedance, and their common mode is the REF level of a detector replica.
.param rsource = 3.6k  csource = 46f

vdd      vdd        0  {vdd}
vth      vth_src    0  1.0
rth      vth_src    vth_pin  100
xrep     vdd 0 vdd vdd vth_pin rep_det cm peak_detector
xcwvth   vth_pin    0  cparasitic c=3f

* ------------------------------------------------------------------ differential ramp
* The difference steps 0.5 mV from one clock edge to the next, from -20 mV
* at the first edge to +20 mV at the last, more than five sigma of the
* offset either way (sigma 3.5 mV over 20 samples).
vramp    ramp       0  pwl(0 {-span} {clk_on} {-span} {ramp_end} {span})
binp     inp_src    0  v = v(cm) + 0.5 * v(ramp)
binn     inn_src    0  v = v(cm) - 0.5 * v(ramp)
rinp     inp_src    inp  {rsource}
rinn     inn_src    inn  {rsource}
cinp     inp        0  {csource}
cinn     inn        0  {csource}

* ------------------------------------------------------------------ clock and TEST through 50 ohm
vclk     clk_src    0  pulse(0 {vdd} {clk_on} {edge} {edge} {5n - edge} 10n)
rclk     clk_src    clk   50
vtest    test_src   0  pwl(0 0 1n 0 {1n + edge} {vdd})
rtest    test_src   test  50

* ------------------------------------------------------------------ comparator
xcmp     vdd 0 inp inn clk test out strongarm
xload    out        0  cparasitic c=5f

* ------------------------------------------------------------------ wire loads between the blocks
xcwinp   inp        0  cparasitic c=5f
xcwinn   inn        0  cparasitic c=5f
xcwclk   clk        0  cparasitic c=5f
xcwtest  test       0  cparasitic c=5f
xcwout   out        0  cparasitic c=3f

* The latch starts high, so the first decision must clear it.
.ic v(xcmp.q) = {vdd}  v(xcmp.qb) = 0

.csparam supply = {vdd}
.csparam start = {clk_on}
.csparam finish = {ramp_end}
.csparam ramp_step = {2 * span / cycles}

.control
set num_threads=1
save v(out) v(ramp)

* read times
let first_read = start + 3n
let last_read  = finish + 3n
let stop       = finish + 4n
let half       = supply / 2

let first = 1e30
let last = 1e30
let t_flip = 1e30
* Steps of up to 0.1 ns between edges find the same flip as 10 ps steps
* in a quarter of the time. At 0.5 ns the flip moves by one edge.
tran 10p $&stop 0 0.1n
meas tran first find v(out) at=$&first_read
meas tran last find v(out) at=$&last_read
meas tran t_flip when v(out)=$&half rise=1

* decision edge
* The flip lies between the last edge that read low and the first that
* read high, so half a step is taken off the difference at the latter.
let valid = (first lt 1e29) and (last lt 1e29) and (t_flip lt 1e29)
if valid
  let flip_edge = start + floor((t_flip - start) / 10n) * 10n
  let held_from = flip_edge + 3n
  let held = 1e30
  let flip_input = 1e30
  meas tran held min v(out) from=$&held_from to=$&stop
  meas tran flip_input find v(ramp) at=$&flip_edge
  let valid = (held lt 1e29) and (flip_input lt 1e29)
  let valid = valid and (first lt 0.2 * supply) and (last gt 0.8 * supply)
  let valid = valid and (held gt 0.8 * supply)
end
if valid
  let offset_mv = 1000 * (flip_input - ramp_step / 2)
  echo "offset_mv = $&offset_mv"
else
  echo "comparator: no single flip found within the ramp"
end
.endc
.end
