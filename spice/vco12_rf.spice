* ------------------------------------------------------------------------------
* vco12_rf.spice  analog part of vco12, tank to comparator
* ------------------------------------------------------------------------------

.subckt vco12_rf VDD VSS VTUNE IREF VTH EN CLK TEST
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 OUTP OUTN CMP
+ params: inoise=-1

* tank line and strip groups
xtank TP TN VDD VSS S1P S2P S3P S4P S5P S6P S7P S1N S2N S3N S4N S5N S6N S7N
+ tank_line inoise={inoise}

* strip switch gate drivers
xdrv0 G0 THERM0 VDD VSS sg13g2_buf_1
xdrv1 G1 THERM1 VDD VSS sg13g2_buf_1
xdrv2 G2 THERM2 VDD VSS sg13g2_buf_1
xdrv3 G3 THERM3 VDD VSS sg13g2_buf_1
xdrv4 G4 THERM4 VDD VSS sg13g2_buf_1
xdrv5 G5 THERM5 VDD VSS sg13g2_buf_1
xdrv6 G6 THERM6 VDD VSS sg13g2_buf_1

* core and its passives
xcore VDD VSS TP TN SP SN VGP VGN PW IREF EN G0 G1 G2 G3 G4 G5 G6
+ S1P S2P S3P S4P S5P S6P S7P S1N S2N S3N S4N S5N S6N S7N vco_core
xpass VDD VSS TP TN SP SN VGP VGN PW IREF VTUNE
+ S1P S2P S3P S4P S5P S6P S7P S1N S2N S3N S4N S5N S6N S7N core_passives

* output buffer into the doubler
xbuf VDD VSS TP TN OUTP OUTN IREF EN cml_buffer

* amplitude self-test
xdet VDD VSS TP TN VTH DET REF peak_detector
xcmp VDD VSS DET REF CLK TEST CMP strongarm

* wire loads of the routes from the core to the line and the strips
xcwtp  TP   VSS cparasitic C=4f
xcwtn  TN   VSS cparasitic C=4f
xcwref IREF VSS cparasitic C=3f
xcw1p  S1P  VSS cparasitic C=1f
xcw2p  S2P  VSS cparasitic C=1f
xcw3p  S3P  VSS cparasitic C=1f
xcw4p  S4P  VSS cparasitic C=1f
xcw5p  S5P  VSS cparasitic C=1f
xcw6p  S6P  VSS cparasitic C=1f
xcw7p  S7P  VSS cparasitic C=1f
xcw1n  S1N  VSS cparasitic C=1f
xcw2n  S2N  VSS cparasitic C=1f
xcw3n  S3N  VSS cparasitic C=1f
xcw4n  S4N  VSS cparasitic C=1f
xcw5n  S5N  VSS cparasitic C=1f
xcw6n  S6N  VSS cparasitic C=1f
xcw7n  S7N  VSS cparasitic C=1f

* wire loads of the routes between the blocks
* The top level is not drawn, so no extraction holds these routes.
xcwbp  TP   VSS cparasitic C=3f
xcwbn  TN   VSS cparasitic C=3f
xcwdp  TP   VSS cparasitic C=2f
xcwdn  TN   VSS cparasitic C=2f
xcwop  OUTP VSS cparasitic C=4f
xcwon  OUTN VSS cparasitic C=4f
xcwnb  IREF VSS cparasitic C=3f
xcwen  EN   VSS cparasitic C=2f
xcwdet DET  VSS cparasitic C=5f
xcwrd  REF  VSS cparasitic C=5f
xcwvth VTH  VSS cparasitic C=3f
xcwclk CLK  VSS cparasitic C=5f
xcwtst TEST VSS cparasitic C=5f
xcwcmp CMP  VSS cparasitic C=3f

.ends vco12_rf
