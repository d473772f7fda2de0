v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* cml_buffer.sch  AC-coupled CML output buffer
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p100 lab=VDD}
C {devices/iopin.sym} -400 -760 0 0 {name=p101 lab=VSS}
C {devices/ipin.sym} -400 -720 0 0 {name=p102 lab=INP}
C {devices/ipin.sym} -400 -680 0 0 {name=p103 lab=INN}
C {devices/opin.sym} -400 -640 0 0 {name=p104 lab=OUTP}
C {devices/opin.sym} -400 -600 0 0 {name=p105 lab=OUTN}
C {devices/ipin.sym} -400 -560 0 0 {name=p106 lab=NBIAS}
C {devices/ipin.sym} -400 -520 0 0 {name=p107 lab=EN}
T {input coupling and gate bias} 140 -790 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 200 -700 0 0 {name=C1 w=3.4e-6 l=3.4e-6}
C {devices/lab_pin.sym} 200 -730 0 0 {name=l1 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 200 -670 0 0 {name=l2 sig_type=std_logic lab=GP}
T {18 fF, passes about half the tank swing, gate peak held under the stress limit at 1.32 V} 140 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -700 0 0 {name=C2 w=3.4e-6 l=3.4e-6}
C {devices/lab_pin.sym} 600 -730 0 0 {name=l3 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 600 -670 0 0 {name=l4 sig_type=std_logic lab=GN}
T {matches C1} 540 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -700 0 0 {name=R1 w=0.5e-6 l=2e-6 body=VSS}
C {devices/lab_pin.sym} 1000 -730 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 -670 0 0 {name=l6 sig_type=std_logic lab=VB}
T {divider top, gates at 0.89 VDD} 940 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -700 0 0 {name=R2 w=0.5e-6 l=18e-6 body=VSS}
C {devices/lab_pin.sym} 1400 -730 0 0 {name=l7 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1400 -670 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {divider bottom, 0.1 mA} 1340 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -700 0 0 {name=R3 w=0.5e-6 l=20e-6 body=VSS}
C {devices/lab_pin.sym} 1800 -730 0 0 {name=l9 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1800 -670 0 0 {name=l10 sig_type=std_logic lab=GP}
T {10 kohm feed, corner near 0.5 GHz} 1740 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 -700 0 0 {name=R4 w=0.5e-6 l=20e-6 body=VSS}
C {devices/lab_pin.sym} 2200 -730 0 0 {name=l11 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 2200 -670 0 0 {name=l12 sig_type=std_logic lab=GN}
T {matches R3} 2140 -640 0 0 0.2 0.2 {}
T {pair, loads and tail} 140 -490 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=M1 w=12u l=0.13u ng=6 model=sg13_lv_nmos}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l13 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l14 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l15 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {12 um, gate near 10 fF; 2 um fingers halve the drawn row wiring} 140 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=M2 w=12u l=0.13u ng=6 model=sg13_lv_nmos}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l17 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l18 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l19 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {matches M1} 540 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -400 0 0 {name=R5 w=2e-6 l=1.6e-6 body=VSS}
C {devices/lab_pin.sym} 1000 -430 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 -370 0 0 {name=l22 sig_type=std_logic lab=OUTN}
T {243 ohm, 2 um wide for 3 mA} 940 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -400 0 0 {name=R6 w=2e-6 l=1.6e-6 body=VSS}
C {devices/lab_pin.sym} 1400 -430 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 -370 0 0 {name=l24 sig_type=std_logic lab=OUTP}
T {matches R5} 1340 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -400 0 0 {name=M3 w=80u l=0.13u ng=40 model=sg13_lv_nmos}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l25 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l26 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l27 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {enable, 11 ohm, 35 mV at 3 mA} 1740 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -400 0 0 {name=M4 w=8u l=0.5u ng=4 m=30 model=sg13_lv_nmos}
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l29 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l30 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 2220 -370 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 -400 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {30:1 from the core diode, 3 mA} 2140 -340 0 0 0.2 0.2 {}
