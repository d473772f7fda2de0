v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* vco_core.sch  Colpitts pair, varactors, tail and strip switches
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
C {devices/iopin.sym} -600 -130 0 0 {name=p10 lab=NBIAS}
C {devices/ipin.sym} -600 -100 0 0 {name=p11 lab=EN}
C {devices/ipin.sym} -600 -70 0 0 {name=p12 lab=THERM0}
C {devices/ipin.sym} -600 -40 0 0 {name=p13 lab=THERM1}
C {devices/ipin.sym} -600 -10 0 0 {name=p14 lab=THERM2}
C {devices/ipin.sym} -600 20 0 0 {name=p15 lab=THERM3}
C {devices/ipin.sym} -600 50 0 0 {name=p16 lab=THERM4}
C {devices/ipin.sym} -600 80 0 0 {name=p17 lab=THERM5}
C {devices/ipin.sym} -600 110 0 0 {name=p18 lab=THERM6}
C {devices/iopin.sym} -600 140 0 0 {name=p19 lab=S1P}
C {devices/iopin.sym} -600 170 0 0 {name=p20 lab=S2P}
C {devices/iopin.sym} -600 200 0 0 {name=p21 lab=S3P}
C {devices/iopin.sym} -600 230 0 0 {name=p22 lab=S4P}
C {devices/iopin.sym} -600 260 0 0 {name=p23 lab=S5P}
C {devices/iopin.sym} -600 290 0 0 {name=p24 lab=S6P}
C {devices/iopin.sym} -600 320 0 0 {name=p25 lab=S7P}
C {devices/iopin.sym} -600 350 0 0 {name=p26 lab=S1N}
C {devices/iopin.sym} -600 380 0 0 {name=p27 lab=S2N}
C {devices/iopin.sym} -600 410 0 0 {name=p28 lab=S3N}
C {devices/iopin.sym} -600 440 0 0 {name=p29 lab=S4N}
C {devices/iopin.sym} -600 470 0 0 {name=p30 lab=S5N}
C {devices/iopin.sym} -600 500 0 0 {name=p31 lab=S6N}
C {devices/iopin.sym} -600 530 0 0 {name=p32 lab=S7N}
T {cross-coupled pair in its isolated p-well} -200 -560 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -450 0 0 {name=M1 l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 -480 0 1 {name=l1 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} -120 -450 0 0 {name=l2 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} -80 -420 0 1 {name=l3 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} -80 -450 0 1 {name=l4 sig_type=std_logic lab=PW}
T {2 x 24 fingers ABBA, width for start-up gm at slow_hot} -55 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -450 0 0 {name=M2 l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -480 0 1 {name=l5 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l6 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l7 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l8 sig_type=std_logic lab=PW}
T {2 x 24 fingers ABBA, matches M1} 445 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 900 -450 0 0 {name=D1 model=isolbox l=60.98u w=7.96u spiceprefix=X}
C {devices/lab_pin.sym} 900 -510 0 1 {name=l9 sig_type=std_logic lab=PW}
C {devices/lab_pin.sym} 900 -450 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 -390 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {well of M1 and M2 with dummies, ring at VDD} 930 -455 0 0 0.2 0.2 {}
T {varactors} -200 -300 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -200 0 0 {name=MV1 l=0.5u w=184u ng=92 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 -230 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l13 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} -80 -170 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 -200 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {4 x 23 fingers, ABBA in two rows, 0.29 to 1.15 pF over VTUNE} -55 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MV2 l=0.5u w=184u ng=92 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l17 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {matches MV1} 445 -190 0 0 0.2 0.2 {}
T {tail mirror and enable switches} -200 -50 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 50 0 0 {name=MB0 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 20 0 1 {name=l20 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} -120 50 0 0 {name=l21 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} -80 80 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 50 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {diode, 100 uA from IREF, stays biased with EN low} -55 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 50 0 0 {name=MT1 l=0.5u w=8u ng=4 m=20 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 20 0 1 {name=l24 sig_type=std_logic lab=TLP}
C {devices/lab_pin.sym} 380 50 0 0 {name=l25 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 420 80 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 50 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {20:1 mirror, 2.0 mA tail, more runs into the stress limit at ss, bcs, 1.32 V, -40 C} 445 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 50 0 0 {name=MT2 l=0.5u w=8u ng=4 m=20 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 20 0 1 {name=l28 sig_type=std_logic lab=TLN}
C {devices/lab_pin.sym} 880 50 0 0 {name=l29 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 920 80 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 50 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {20:1 mirror, 2.0 mA tail} 945 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=ME1 l=0.13u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 1 {name=l32 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 380 250 0 0 {name=l33 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 420 280 0 1 {name=l34 sig_type=std_logic lab=TLP}
C {devices/lab_pin.sym} 420 250 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {enable, its overlap and junctions load the source node beside the varactor} 445 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=ME2 l=0.13u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 1 {name=l36 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 880 250 0 0 {name=l37 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 920 280 0 1 {name=l38 sig_type=std_logic lab=TLN}
C {devices/lab_pin.sym} 920 250 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {matches ME1} 945 260 0 0 0.2 0.2 {}
T {strip switches, switch k joins the halves of group k} -200 400 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 500 0 0 {name=MS1 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 470 0 1 {name=l40 sig_type=std_logic lab=S1P}
C {devices/lab_pin.sym} -120 500 0 0 {name=l41 sig_type=std_logic lab=THERM0}
C {devices/lab_pin.sym} -80 530 0 1 {name=l42 sig_type=std_logic lab=S1N}
C {devices/lab_pin.sym} -80 500 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {17.5 ohm on, strip branch Q near 40, low loss for start-up at ADCW 7} -55 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 500 0 0 {name=MS2 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 250 470 0 1 {name=l44 sig_type=std_logic lab=S2P}
C {devices/lab_pin.sym} 210 500 0 0 {name=l45 sig_type=std_logic lab=THERM1}
C {devices/lab_pin.sym} 250 530 0 1 {name=l46 sig_type=std_logic lab=S2N}
C {devices/lab_pin.sym} 250 500 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {equal groups, equal switches} 275 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 500 0 0 {name=MS3 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 470 0 1 {name=l48 sig_type=std_logic lab=S3P}
C {devices/lab_pin.sym} 540 500 0 0 {name=l49 sig_type=std_logic lab=THERM2}
C {devices/lab_pin.sym} 580 530 0 1 {name=l50 sig_type=std_logic lab=S3N}
C {devices/lab_pin.sym} 580 500 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 500 0 0 {name=MS4 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 910 470 0 1 {name=l52 sig_type=std_logic lab=S4P}
C {devices/lab_pin.sym} 870 500 0 0 {name=l53 sig_type=std_logic lab=THERM3}
C {devices/lab_pin.sym} 910 530 0 1 {name=l54 sig_type=std_logic lab=S4N}
C {devices/lab_pin.sym} 910 500 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 500 0 0 {name=MS5 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 470 0 1 {name=l56 sig_type=std_logic lab=S5P}
C {devices/lab_pin.sym} 1200 500 0 0 {name=l57 sig_type=std_logic lab=THERM4}
C {devices/lab_pin.sym} 1240 530 0 1 {name=l58 sig_type=std_logic lab=S5N}
C {devices/lab_pin.sym} 1240 500 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 500 0 0 {name=MS6 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1570 470 0 1 {name=l60 sig_type=std_logic lab=S6P}
C {devices/lab_pin.sym} 1530 500 0 0 {name=l61 sig_type=std_logic lab=THERM5}
C {devices/lab_pin.sym} 1570 530 0 1 {name=l62 sig_type=std_logic lab=S6N}
C {devices/lab_pin.sym} 1570 500 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 500 0 0 {name=MS7 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 470 0 1 {name=l64 sig_type=std_logic lab=S7P}
C {devices/lab_pin.sym} 1860 500 0 0 {name=l65 sig_type=std_logic lab=THERM6}
C {devices/lab_pin.sym} 1900 530 0 1 {name=l66 sig_type=std_logic lab=S7N}
C {devices/lab_pin.sym} 1900 500 0 1 {name=l67 sig_type=std_logic lab=VSS}
