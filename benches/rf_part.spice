* ------------------------------------------------------------------------------
* rf_part.spice  RF part of vco12 with its bench sources and loads
* ------------------------------------------------------------------------------
*
* The deck sets code (strip groups on, 0 to 7), vtune, en_low and en_high
* (EN level before and after en_on, 0 or 1), en_on, test_on and clk_on
* before it includes this file. An edge set beyond the run never comes.

.include $ROOT/spice/vco12_rf.spice
.include $ROOT/spice/tank_line.spice

.param edge = 50p

* ------------------------------------------------------------------ supply and references
vdd      vdd        0  {vdd}
iref     vdd        iref_pin   100u
vth      vth_src    0  1.0
rth      vth_src    vth_pin    100
vtune    vtune_src  0  {vtune}
rtune    vtune_src  vtune_pin  1k

* ------------------------------------------------------------------ band select
vtherm0  therm0_src 0  {code > 0 ? vdd : 0}
vtherm1  therm1_src 0  {code > 1 ? vdd : 0}
vtherm2  therm2_src 0  {code > 2 ? vdd : 0}
vtherm3  therm3_src 0  {code > 3 ? vdd : 0}
vtherm4  therm4_src 0  {code > 4 ? vdd : 0}
vtherm5  therm5_src 0  {code > 5 ? vdd : 0}
vtherm6  therm6_src 0  {code > 6 ? vdd : 0}
rtherm0  therm0_src therm0     1k
rtherm1  therm1_src therm1     1k
rtherm2  therm2_src therm2     1k
rtherm3  therm3_src therm3     1k
rtherm4  therm4_src therm4     1k
rtherm5  therm5_src therm5     1k
rtherm6  therm6_src therm6     1k

* ------------------------------------------------------------------ logic pins through 50 ohm
ven      en_src     0  pwl(0 {en_low * vdd} {en_on} {en_low * vdd} {en_on + edge} {en_high * vdd})
ren      en_src     en_pin     50
vtest    test_src   0  pwl(0 0 {test_on} 0 {test_on + edge} {vdd})
rtest    test_src   test_pin   50
vclk     clk_src    0  pulse(0 {vdd} {clk_on} {edge} {edge} {5n - edge} 10n)
rclk     clk_src    clk_pin    50

* ------------------------------------------------------------------ macro
xdut vdd 0 vtune_pin iref_pin vth_pin en_pin clk_pin test_pin
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 outp outn cmp vco12_rf

* ------------------------------------------------------------------ doubler input and sequencer wire
xloadp   outp       0  cparasitic c=40f
xloadn   outn       0  cparasitic c=40f
xloadc   cmp        0  cparasitic c=5f
