* ------------------------------------------------------------------------------
* whole_circuit.spice  whole vco12 macro with its bench sources and loads
* ------------------------------------------------------------------------------
*
* The deck sets code (ADCW), vtune, en_low (EN level before en_on, 0 or
* 1), en_on (enable time) and test_on (TEST rise, beyond the run for normal
* mode) before it includes this file.

.include $ROOT/spice/vco12_rf.spice
.include $ROOT/spice/tank_line.spice
.include $ROOT/spice/vco12.spice

.param edge = 50p

* tank noise current density, A per root Hz; -1 takes the line loss at -40 C
.param tank_inoise = -1
.param adcw0 = {vdd * (code - 2 * floor(code / 2))}
.param adcw1 = {vdd * (floor(code / 2) - 2 * floor(code / 4))}
.param adcw2 = {vdd * floor(code / 4)}

* supply and references
vdd     vdd     0  {vdd}
iref    vdd     iref_pin  100u
vth     vth_src 0  1.0
rth     vth_src vth_pin   100
vtune   vtune_src 0  {vtune}
rtune   vtune_src vtune_pin 1k

* logic pins through 50 ohm
ven     en_src    0  pwl(0 {en_low * vdd} {en_on} {en_low * vdd} {en_on + edge} {vdd})
ren     en_src    en_pin    50
vrst    rst_src   0  pwl(0 0 200p 0 {200p + edge} {vdd})
rrst    rst_src   rst_pin   50
vtest   test_src  0  pwl(0 0 {test_on} 0 {test_on + edge} {vdd})
rtest   test_src  test_pin  50
va0     a0_src    0  {adcw0}
ra0     a0_src    a0_pin    50
va1     a1_src    0  {adcw1}
ra1     a1_src    a1_pin    50
va2     a2_src    0  {adcw2}
ra2     a2_src    a2_pin    50
vclk    clk_src   0  pulse(0 {vdd} 2.5n {edge} {edge} {5n - edge} 10n)
rclk    clk_src   clk_pin   50

* macro
xdut vdd 0 vtune_pin iref_pin vth_pin en_pin a0_pin a1_pin a2_pin test_pin
+ clk_pin rst_pin outp outn so vco12 inoise={tank_inoise}

* doubler input and tester load
xloadp outp 0 cparasitic c=40f
xloadn outn 0 cparasitic c=40f
xloads so   0 cparasitic c=20f
