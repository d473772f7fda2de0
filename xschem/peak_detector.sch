v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* peak_detector.sch  npn peak detector with replica reference
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p100 lab=VDD}
C {devices/iopin.sym} -400 -760 0 0 {name=p101 lab=VSS}
C {devices/ipin.sym} -400 -720 0 0 {name=p102 lab=TP}
C {devices/ipin.sym} -400 -680 0 0 {name=p103 lab=TN}
C {devices/ipin.sym} -400 -640 0 0 {name=p104 lab=VTH}
C {devices/opin.sym} -400 -600 0 0 {name=p105 lab=DET}
C {devices/opin.sym} -400 -560 0 0 {name=p106 lab=REF}
T {base coupling and bias} 140 -790 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 200 -700 0 0 {name=C1 w=6.2e-6 l=6.2e-6}
C {devices/lab_pin.sym} 200 -730 0 0 {name=l1 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 200 -670 0 0 {name=l2 sig_type=std_logic lab=B1}
T {59 fF, k near 0.89 with the base load} 140 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -700 0 0 {name=C2 w=6.2e-6 l=6.2e-6}
C {devices/lab_pin.sym} 600 -730 0 0 {name=l3 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 600 -670 0 0 {name=l4 sig_type=std_logic lab=B2}
T {matches C1} 540 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -700 0 0 {name=R1 w=0.5e-6 l=100e-6 m=25 body=VSS}
C {devices/lab_pin.sym} 1000 -730 0 0 {name=l5 sig_type=std_logic lab=VTH}
C {devices/lab_pin.sym} 1000 -670 0 0 {name=l6 sig_type=std_logic lab=TAP}
T {25 equal units in parallel} 940 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -700 0 0 {name=R2 w=0.5e-6 l=100e-6 m=3 body=VSS}
C {devices/lab_pin.sym} 1400 -730 0 0 {name=l7 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 1400 -670 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {3 equal units, tap at 0.893 VTH, margins balanced at slow_hot} 1340 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -700 0 0 {name=R3 w=0.5e-6 l=40e-6 body=VSS}
C {devices/lab_pin.sym} 1800 -730 0 0 {name=l9 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 1800 -670 0 0 {name=l10 sig_type=std_logic lab=B1}
T {21 kohm, far above the 220 ohm of C1} 1740 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 -700 0 0 {name=R4 w=0.5e-6 l=40e-6 body=VSS}
C {devices/lab_pin.sym} 2200 -730 0 0 {name=l11 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 2200 -670 0 0 {name=l12 sig_type=std_logic lab=B2}
T {matches R3} 2140 -640 0 0 0.2 0.2 {}
T {peak followers and replica} 140 -490 0 0 0.3 0.3 {layer=4}
T {Q3 alone carries what Q1 and Q2 share, so REF sits VT ln 2 lower. This offsets the peak follower conduction loss and centres the threshold between the weakest running and the stopped state.} 140 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -400 0 0 {name=Q1 model=npn13G2 Nx=1}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l14 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l15 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {smallest emitter, least base load} 140 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -400 0 0 {name=Q2 model=npn13G2 Nx=1}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l18 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l19 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {matches Q1} 540 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 -400 0 0 {name=Q3 model=npn13G2 Nx=1}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l22 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l23 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {replica, one device at twice the density} 940 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -400 0 0 {name=R5 w=0.5e-6 l=40e-6 body=VSS}
C {devices/lab_pin.sym} 1400 -430 0 0 {name=l25 sig_type=std_logic lab=VTH}
C {devices/lab_pin.sym} 1400 -370 0 0 {name=l26 sig_type=std_logic lab=B3}
T {equal to R3} 1340 -340 0 0 0.2 0.2 {}
T {emitter sinks and hold} 140 -190 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=R6 w=0.5e-6 l=80e-6 body=VSS}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l27 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {42 kohm, 2 ns with the hold cap} 140 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=R7 w=0.5e-6 l=80e-6 body=VSS}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l29 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {matches R6} 540 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -100 0 0 {name=C3 w=5e-6 l=5e-6}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=l31 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 1000 -70 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {38 fF hold} 940 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -100 0 0 {name=C4 w=5e-6 l=5e-6}
C {devices/lab_pin.sym} 1400 -130 0 0 {name=l33 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 1400 -70 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {matches C3, absorbs kickback} 1340 -40 0 0 0.2 0.2 {}
