* ------------------------------------------------------------------------------
* vco12.spice  macro top level with the self-test sequencer
* ------------------------------------------------------------------------------

.subckt vco12 VDD VSS VTUNE IREF VTH EN ADCW0 ADCW1 ADCW2 TEST CLK RST_N
+ OUTP OUTN SO
+ params: inoise=-1

* ------------------------------------------------------------------ oscillator

xrf VDD VSS VTUNE IREF VTH EN clk_in test_in
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 OUTP OUTN CMP vco12_rf
+ inoise={inoise}

* ------------------------------------------------------------------ logic pins

xclk   clk_in   CLK   VDD VSS sg13g2_buf_1
xtest  test_in  TEST  VDD VSS sg13g2_buf_1
xreset reset_in RST_N VDD VSS sg13g2_buf_1
xadcw0 adcw0_in ADCW0 VDD VSS sg13g2_buf_1
xadcw1 adcw1_in ADCW1 VDD VSS sg13g2_buf_1
xadcw2 adcw2_in ADCW2 VDD VSS sg13g2_buf_1
xso    SO       so_out VDD VSS sg13g2_buf_1

* ------------------------------------------------------------------ sequencer inputs
* The bridges into the sequencer load nothing, so its gate inputs and
* routes stand here: about 2.5 fF a gate input (the kit's Liberty) and
* 2 fF of route. RST_N gates the clear and the eight outputs, CLK enters
* the clock tree at one buffer, and each ADCW bit reaches about three
* decoder gates.
xcwreset reset_in VSS cparasitic C=25f
xcwclkin clk_in   VSS cparasitic C=5f
xcwtest  test_in  VSS cparasitic C=5f
xcwadcw0 adcw0_in VSS cparasitic C=10f
xcwadcw1 adcw1_in VSS cparasitic C=10f
xcwadcw2 adcw2_in VSS cparasitic C=10f

* ------------------------------------------------------------------ sequencer

* Element 0 of each vector is the most significant bit of the module port.
ainputs [clk_in reset_in test_in CMP adcw2_in adcw1_in adcw0_in]
+ [clk_d reset_d test_d cmp_d adcw2_d adcw1_d adcw0_d] logic_in
asequencer [clk_d reset_d test_d cmp_d adcw2_d adcw1_d adcw0_d]
+ [so_d therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d therm0_d] selftest
aoutputs [so_d therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d therm0_d]
+ [so_out THERM6 THERM5 THERM4 THERM3 THERM2 THERM1 THERM0] logic_out

* Bridges would add 1 ns by default. The input cells carry the real delay,
* and the sequencer delay stands for its flops' clock-to-output time.
.model logic_in  adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50p t_fall=50p
* scripts/logic.tcl builds the image. The sign-off tool expands $ROOT and
* runs a copy of the image beside the deck, which plain ngspice does not.
.model selftest  d_cosim simulation="ivlng" delay=200p
+ sim_args=["$ROOT/build/logic/selftest_cosim.vvp"]

.ends vco12
