v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* strongarm.sch  PMOS-input StrongARM comparator with NOR latch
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
C {devices/ipin.sym} -400 -640 0 0 {name=p104 lab=CLK}
C {devices/ipin.sym} -400 -600 0 0 {name=p105 lab=EN}
C {devices/opin.sym} -400 -560 0 0 {name=p106 lab=OUT}
T {clock gate, RST high while CLK or EN is low} 140 -790 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -700 0 0 {name=M1 w=1u l=0.13u ng=1 model=sg13_lv_pmos}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l1 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 220 -730 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {NAND of CLK and EN} 140 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -700 0 0 {name=M2 w=1u l=0.13u ng=1 model=sg13_lv_pmos}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l5 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l6 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 620 -730 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {NAND} 540 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -700 0 0 {name=M3 w=1u l=0.13u ng=1 model=sg13_lv_nmos}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l9 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l10 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l11 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {NAND, stacked} 940 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -700 0 0 {name=M4 w=1u l=0.13u ng=1 model=sg13_lv_nmos}
C {devices/lab_pin.sym} 1420 -730 0 1 {name=l13 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l14 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1420 -670 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -700 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {NAND, stacked} 1340 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -700 0 0 {name=M5 w=1u l=0.13u ng=1 model=sg13_lv_pmos}
C {devices/lab_pin.sym} 1820 -670 0 1 {name=l17 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l18 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 1820 -730 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 -700 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {buffer} 1740 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -700 0 0 {name=M6 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos}
C {devices/lab_pin.sym} 2220 -730 0 1 {name=l21 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 2180 -700 0 0 {name=l22 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 2220 -670 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 -700 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {buffer} 2140 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=M7 w=4u l=0.13u ng=2 model=sg13_lv_pmos}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l25 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l26 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {drives the tail and four resets} 140 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=M8 w=2u l=0.13u ng=1 model=sg13_lv_nmos}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l29 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l30 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {drives the tail and four resets} 540 -340 0 0 0.2 0.2 {}
T {PMOS-input StrongARM, LP high when INP is above INN} 140 -190 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M9 w=4u l=0.26u ng=2 model=sg13_lv_pmos}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l33 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l34 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {tail, 1.7 ns decision at 1 mV} 140 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M10 w=8u l=0.5u ng=4 model=sg13_lv_pmos}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l37 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l38 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l39 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {4 um2, 1.1 mV sigma each} 540 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=M11 w=8u l=0.5u ng=4 model=sg13_lv_pmos}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l41 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l42 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l43 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {matches M10} 940 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=M12 w=2u l=0.26u ng=1 model=sg13_lv_pmos}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l45 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l46 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l47 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {latch, 0.52 um2} 1340 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=M13 w=2u l=0.26u ng=1 model=sg13_lv_pmos}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l49 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l50 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l51 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {matches M12} 1740 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -100 0 0 {name=M14 w=2u l=0.26u ng=1 model=sg13_lv_nmos}
C {devices/lab_pin.sym} 2220 -130 0 1 {name=l53 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l54 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 2220 -70 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 -100 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {latch, 0.52 um2} 2140 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M15 w=2u l=0.26u ng=1 model=sg13_lv_nmos}
C {devices/lab_pin.sym} 220 170 0 1 {name=l57 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 180 200 0 0 {name=l58 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 220 230 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {matches M14} 140 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M16 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos}
C {devices/lab_pin.sym} 620 170 0 1 {name=l61 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 580 200 0 0 {name=l62 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 620 230 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {reset, outputs rest low} 540 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M17 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l65 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 980 200 0 0 {name=l66 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {reset} 940 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M18 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l69 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l70 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {reset, clears the last decision} 1340 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M19 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l73 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l74 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {reset} 1740 260 0 0 0.2 0.2 {}
T {isolation buffers} 140 410 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=M20 w=1u l=0.13u ng=1 model=sg13_lv_pmos}
C {devices/lab_pin.sym} 220 530 0 1 {name=l77 sig_type=std_logic lab=LPB}
C {devices/lab_pin.sym} 180 500 0 0 {name=l78 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 220 470 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 500 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {keeps latch state off LP} 140 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M21 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos}
C {devices/lab_pin.sym} 620 470 0 1 {name=l81 sig_type=std_logic lab=LPB}
C {devices/lab_pin.sym} 580 500 0 0 {name=l82 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 620 530 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 500 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {minimum} 540 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=M22 w=1u l=0.13u ng=1 model=sg13_lv_pmos}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l85 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 980 500 0 0 {name=l86 sig_type=std_logic lab=LPB}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {minimum} 940 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=M23 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l89 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l90 sig_type=std_logic lab=LPB}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {minimum} 1340 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=M24 w=1u l=0.13u ng=1 model=sg13_lv_pmos}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l93 sig_type=std_logic lab=LNB}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l94 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {keeps latch state off LN} 1740 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 500 0 0 {name=M25 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos}
C {devices/lab_pin.sym} 2220 470 0 1 {name=l97 sig_type=std_logic lab=LNB}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l98 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 2220 530 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 500 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {minimum} 2140 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=M26 w=1u l=0.13u ng=1 model=sg13_lv_pmos}
C {devices/lab_pin.sym} 220 830 0 1 {name=l101 sig_type=std_logic lab=CLR}
C {devices/lab_pin.sym} 180 800 0 0 {name=l102 sig_type=std_logic lab=LNB}
C {devices/lab_pin.sym} 220 770 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 800 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {minimum} 140 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M27 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos}
C {devices/lab_pin.sym} 620 770 0 1 {name=l105 sig_type=std_logic lab=CLR}
C {devices/lab_pin.sym} 580 800 0 0 {name=l106 sig_type=std_logic lab=LNB}
C {devices/lab_pin.sym} 620 830 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 800 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {minimum} 540 860 0 0 0.2 0.2 {}
T {NOR SR latch and output} 140 1010 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=M28 w=1u l=0.13u ng=1 model=sg13_lv_pmos}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l109 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l110 sig_type=std_logic lab=CLR}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {NOR, holds while SET and CLR rest low} 140 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=M29 w=1u l=0.13u ng=1 model=sg13_lv_pmos}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l113 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l114 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l115 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {NOR} 540 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1100 0 0 {name=M30 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos}
C {devices/lab_pin.sym} 1020 1070 0 1 {name=l117 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l118 sig_type=std_logic lab=CLR}
C {devices/lab_pin.sym} 1020 1130 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1100 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {NOR} 940 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1100 0 0 {name=M31 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos}
C {devices/lab_pin.sym} 1420 1070 0 1 {name=l121 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l122 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1420 1130 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1100 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {NOR} 1340 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1100 0 0 {name=M32 w=1u l=0.13u ng=1 model=sg13_lv_pmos}
C {devices/lab_pin.sym} 1820 1130 0 1 {name=l125 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l126 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 1100 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {NOR} 1740 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1100 0 0 {name=M33 w=1u l=0.13u ng=1 model=sg13_lv_pmos}
C {devices/lab_pin.sym} 2220 1130 0 1 {name=l129 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2180 1100 0 0 {name=l130 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2220 1070 0 1 {name=l131 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 2220 1100 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {NOR} 2140 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=M34 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l133 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l134 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {NOR} 140 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=M35 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos}
C {devices/lab_pin.sym} 620 1370 0 1 {name=l137 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l138 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 620 1430 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1400 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {NOR} 540 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=M36 w=1u l=0.13u ng=1 model=sg13_lv_pmos}
C {devices/lab_pin.sym} 1020 1430 0 1 {name=l141 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l142 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1020 1370 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 1400 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {output, follows Q} 940 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=M37 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos}
C {devices/lab_pin.sym} 1420 1370 0 1 {name=l145 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l146 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1400 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {output} 1340 1460 0 0 0.2 0.2 {}
