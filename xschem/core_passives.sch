v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* core_passives.sch  feedback caps, varactor and tail bias, strip returns
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -600 -340 0 0 {name=p3 lab=TP}
C {devices/iopin.sym} -600 -310 0 0 {name=p4 lab=TN}
C {devices/iopin.sym} -600 -280 0 0 {name=p5 lab=SP}
C {devices/iopin.sym} -600 -250 0 0 {name=p6 lab=SN}
C {devices/iopin.sym} -600 -220 0 0 {name=p7 lab=VGP}
C {devices/iopin.sym} -600 -190 0 0 {name=p8 lab=VGN}
C {devices/iopin.sym} -600 -160 0 0 {name=p9 lab=PW}
C {devices/ipin.sym} -600 -130 0 0 {name=p10 lab=VTUNE}
C {devices/iopin.sym} -600 -100 0 0 {name=p11 lab=S1P}
C {devices/iopin.sym} -600 -70 0 0 {name=p12 lab=S2P}
C {devices/iopin.sym} -600 -40 0 0 {name=p13 lab=S3P}
C {devices/iopin.sym} -600 -10 0 0 {name=p14 lab=S4P}
C {devices/iopin.sym} -600 20 0 0 {name=p15 lab=S5P}
C {devices/iopin.sym} -600 50 0 0 {name=p16 lab=S6P}
C {devices/iopin.sym} -600 80 0 0 {name=p17 lab=S7P}
C {devices/iopin.sym} -600 110 0 0 {name=p18 lab=S1N}
C {devices/iopin.sym} -600 140 0 0 {name=p19 lab=S2N}
C {devices/iopin.sym} -600 170 0 0 {name=p20 lab=S3N}
C {devices/iopin.sym} -600 200 0 0 {name=p21 lab=S4N}
C {devices/iopin.sym} -600 230 0 0 {name=p22 lab=S5N}
C {devices/iopin.sym} -600 260 0 0 {name=p23 lab=S6N}
C {devices/iopin.sym} -600 290 0 0 {name=p24 lab=S7N}
C {devices/iopin.sym} -600 320 0 0 {name=p25 lab=NBIAS}
T {Colpitts feedback and varactor coupling} -200 -560 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cmim.sym} -100 -450 0 0 {name=C1A model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 -480 0 1 {name=l1 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} -100 -420 0 1 {name=l2 sig_type=std_logic lab=SP}
T {C1 of M1, 0.255 pF, larger gives the varactor more pull and slows start-up} -70 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -450 0 0 {name=C1B model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -480 0 1 {name=l3 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 300 -420 0 1 {name=l4 sig_type=std_logic lab=SN}
T {C1 of M2} 330 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -450 0 0 {name=CCA model=cap_cmim w=44u l=44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -480 0 1 {name=l5 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 700 -420 0 1 {name=l6 sig_type=std_logic lab=VGP}
T {2.9 pF, about 2.4 times the largest varactor} 730 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -450 0 0 {name=CCB model=cap_cmim w=44u l=44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -480 0 1 {name=l7 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1100 -420 0 1 {name=l8 sig_type=std_logic lab=VGN}
T {matches CCA} 1130 -455 0 0 0.2 0.2 {}
T {varactor and well bias} -200 -300 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rppd.sym} -100 -200 0 0 {name=RVA w=1u l=6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -100 -230 0 1 {name=l9 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} -100 -170 0 1 {name=l10 sig_type=std_logic lab=VGP}
T {1.6 kohm, 5 ns to settle behind CCA} -70 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=RVB w=1u l=6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -230 0 1 {name=l11 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 300 -170 0 1 {name=l12 sig_type=std_logic lab=VGN}
T {matches RVA} 330 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -200 0 0 {name=RWA w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -230 0 1 {name=l13 sig_type=std_logic lab=PW}
C {devices/lab_pin.sym} 700 -170 0 1 {name=l14 sig_type=std_logic lab=SP}
T {10 kohm, well at the source mid-point} 730 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -200 0 0 {name=RWB w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 -230 0 1 {name=l15 sig_type=std_logic lab=PW}
C {devices/lab_pin.sym} 1100 -170 0 1 {name=l16 sig_type=std_logic lab=SN}
T {matches RWA} 1130 -205 0 0 0.2 0.2 {}
T {strip returns to VSS} -200 -50 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rppd.sym} -100 50 0 0 {name=R1P w=0.5u l=70u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -100 20 0 1 {name=l17 sig_type=std_logic lab=S1P}
C {devices/lab_pin.sym} -100 80 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {36 kohm, holds a floating half at VSS} -70 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 250 0 0 {name=R1N w=0.5u l=70u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -100 220 0 1 {name=l19 sig_type=std_logic lab=S1N}
C {devices/lab_pin.sym} -100 280 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 150 50 0 0 {name=R2P w=0.5u l=70u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 150 20 0 1 {name=l21 sig_type=std_logic lab=S2P}
C {devices/lab_pin.sym} 150 80 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 150 250 0 0 {name=R2N w=0.5u l=70u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 150 220 0 1 {name=l23 sig_type=std_logic lab=S2N}
C {devices/lab_pin.sym} 150 280 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 50 0 0 {name=R3P w=0.5u l=70u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 20 0 1 {name=l25 sig_type=std_logic lab=S3P}
C {devices/lab_pin.sym} 400 80 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 250 0 0 {name=R3N w=0.5u l=70u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 220 0 1 {name=l27 sig_type=std_logic lab=S3N}
C {devices/lab_pin.sym} 400 280 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 650 50 0 0 {name=R4P w=0.5u l=70u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 650 20 0 1 {name=l29 sig_type=std_logic lab=S4P}
C {devices/lab_pin.sym} 650 80 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 650 250 0 0 {name=R4N w=0.5u l=70u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 650 220 0 1 {name=l31 sig_type=std_logic lab=S4N}
C {devices/lab_pin.sym} 650 280 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 900 50 0 0 {name=R5P w=0.5u l=70u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 20 0 1 {name=l33 sig_type=std_logic lab=S5P}
C {devices/lab_pin.sym} 900 80 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 900 250 0 0 {name=R5N w=0.5u l=70u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 220 0 1 {name=l35 sig_type=std_logic lab=S5N}
C {devices/lab_pin.sym} 900 280 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1150 50 0 0 {name=R6P w=0.5u l=70u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1150 20 0 1 {name=l37 sig_type=std_logic lab=S6P}
C {devices/lab_pin.sym} 1150 80 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1150 250 0 0 {name=R6N w=0.5u l=70u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1150 220 0 1 {name=l39 sig_type=std_logic lab=S6N}
C {devices/lab_pin.sym} 1150 280 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1400 50 0 0 {name=R7P w=0.5u l=70u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 20 0 1 {name=l41 sig_type=std_logic lab=S7P}
C {devices/lab_pin.sym} 1400 80 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1400 250 0 0 {name=R7N w=0.5u l=70u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 220 0 1 {name=l43 sig_type=std_logic lab=S7N}
C {devices/lab_pin.sym} 1400 280 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {wire loads} -200 400 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cpara.sym} -100 500 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -100 470 0 1 {name=l45 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} -100 530 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {varactor gate, 2 fF} -70 495 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 500 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 470 0 1 {name=l47 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 200 530 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {2 fF} 230 495 0 0 0.2 0.2 {}
T {tail bias decoupling} -200 650 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cmim.sym} -100 750 0 0 {name=CB1 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 720 0 1 {name=l49 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} -100 780 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {7.4 pF, with CB2 holds NBIAS when EN rises and the tails leave triode} -70 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 750 0 0 {name=CB2 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 720 0 1 {name=l51 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 300 780 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {matches CB1, a MIM device is at most 75 um square} 330 745 0 0 0.2 0.2 {}
