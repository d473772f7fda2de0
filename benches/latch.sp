* vco12 latch: decisions of the drawn StrongARM comparator
* ------------------------------------------------------------------------------
* latch.sp  four 25 mV decisions of the drawn comparator
* ------------------------------------------------------------------------------

.param edge = 50p  period = 10n  clk_on = 5n
.param step = 25m  cm_low = 0.1  cm_high = 0.45

* ------------------------------------------------------------------ detector source
* DET and REF drive the comparator through the detector's output impedance
* (benches/comparator.sp gives where 3.6 kohm and 46 fF come from).
* Decision k is taken on the rising edge at clk_on + k period. Its inputs
* are set 0.5 ns after the falling edge before it, and OUT must flip at
* every decision: high, low, high, low.
.param rsource = 3.6k  csource = 46f
.param change1 = {clk_on + 0.5 * period + 0.5n}
.param change2 = {change1 + period}
.param change3 = {change2 + period}

vinp     inp_src    0  pwl(0 {cm_low + step / 2}
+                          {change1} {cm_low + step / 2}  {change1 + edge} {cm_low - step / 2}
+                          {change2} {cm_low - step / 2}  {change2 + edge} {cm_high + step / 2}
+                          {change3} {cm_high + step / 2} {change3 + edge} {cm_high - step / 2})
vinn     inn_src    0  pwl(0 {cm_low - step / 2}
+                          {change1} {cm_low - step / 2}  {change1 + edge} {cm_low + step / 2}
+                          {change2} {cm_low + step / 2}  {change2 + edge} {cm_high - step / 2}
+                          {change3} {cm_high - step / 2} {change3 + edge} {cm_high + step / 2})
rinp     inp_src    inp  {rsource}
rinn     inn_src    inn  {rsource}
cinp     inp        0  {csource}
cinn     inn        0  {csource}

* ------------------------------------------------------------------ clock and TEST through 50 ohm
vclk     clk_src    0  pulse(0 {vdd} {clk_on} {edge} {edge} {0.5 * period - edge} {period})
rclk     clk_src    clk   50
vtest    test_src   0  pwl(0 0 1n 0 {1n + edge} {vdd})
rtest    test_src   test  50

* ------------------------------------------------------------------ comparator and sequencer input
vdd      vdd        0  {vdd}
xcmp     vdd 0 inp inn clk test out strongarm
xseq     seq        out  vdd 0  sg13g2_buf_1

* ------------------------------------------------------------------ wire loads between the blocks
xcwinp   inp        0  cparasitic c=5f
xcwinn   inn        0  cparasitic c=5f
xcwclk   clk        0  cparasitic c=5f
xcwtest  test       0  cparasitic c=5f
xcwout   out        0  cparasitic c=3f
xcwseq   out        0  cparasitic c=5f

* The latch starts low, so the first decision must set it.
.ic v(xcmp.q) = 0  v(xcmp.qb) = {vdd}

.csparam supply = {vdd}
.csparam start = {clk_on}
.csparam cycle = {period}

.control
set num_threads=1
save v(out)

* Each decision is read 3 ns after the falling edge that ends it, when the
* comparator is in reset and the NOR latch alone holds OUT.
let stop = start + 3.9 * cycle
tran 10p $&stop 0 50p

let high = 0.8 * supply
let low  = 0.2 * supply
let valid = 1
let right = 1
let k = 0
while k lt 4
  let read = start + k * cycle + 0.8 * cycle
  let level = 1e30
  meas tran level find v(out) at=$&read
  if level gt 1e29
    let valid = 0
  end
  if floor(k / 2) * 2 eq k
    let right = right and (level gt high)
  else
    let right = right and (level lt low)
  end
  echo "latch: decision $&k reads $&level V"
  let k = k + 1
end

if valid
  echo "correct = $&right"
else
  echo "latch: a decision could not be read"
end
.endc
.end
