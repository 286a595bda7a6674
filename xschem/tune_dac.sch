v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 -200 0 0 {name=p1 lab=CODE4}
C {ipin.sym} 40 -170 0 0 {name=p2 lab=CODE3}
C {ipin.sym} 40 -140 0 0 {name=p3 lab=CODE2}
C {ipin.sym} 40 -110 0 0 {name=p4 lab=CODE1}
C {ipin.sym} 40 -80 0 0 {name=p5 lab=CODE0}
C {ipin.sym} 40 -50 0 0 {name=p6 lab=CODE4_N}
C {ipin.sym} 40 -20 0 0 {name=p7 lab=CODE3_N}
C {ipin.sym} 40 10 0 0 {name=p8 lab=CODE2_N}
C {ipin.sym} 40 40 0 0 {name=p9 lab=CODE1_N}
C {ipin.sym} 40 70 0 0 {name=p10 lab=CODE0_N}
C {opin.sym} 40 100 0 0 {name=p11 lab=VTUNE}
C {iopin.sym} 40 130 0 0 {name=p12 lab=AVDD}
C {iopin.sym} 40 160 0 0 {name=p13 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R0 model=rppd w=0.5u l=375u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 200 170 0 1 {name=l14 sig_type=std_logic lab=T0}
C {lab_pin.sym} 200 230 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {195 kohm, bottom of the window at 0.78 AVDD} 140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 200 0 0 {name=R1 model=rppd w=0.5u l=2.83u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 460 170 0 1 {name=l16 sig_type=std_logic lab=T1}
C {lab_pin.sym} 460 230 0 1 {name=l17 sig_type=std_logic lab=T0}
T {1.6 kohm, one code step} 400 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=R2 model=rppd w=0.5u l=2.83u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l18 sig_type=std_logic lab=T2}
C {lab_pin.sym} 720 230 0 1 {name=l19 sig_type=std_logic lab=T1}
C {sg13g2_pr/rppd.sym} 980 200 0 0 {name=R3 model=rppd w=0.5u l=2.83u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l20 sig_type=std_logic lab=T3}
C {lab_pin.sym} 980 230 0 1 {name=l21 sig_type=std_logic lab=T2}
C {sg13g2_pr/rppd.sym} 1240 200 0 0 {name=R4 model=rppd w=0.5u l=2.83u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 1240 170 0 1 {name=l22 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1240 230 0 1 {name=l23 sig_type=std_logic lab=T3}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=R5 model=rppd w=0.5u l=2.83u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 1500 170 0 1 {name=l24 sig_type=std_logic lab=T5}
C {lab_pin.sym} 1500 230 0 1 {name=l25 sig_type=std_logic lab=T4}
C {sg13g2_pr/rppd.sym} 200 360 0 0 {name=R6 model=rppd w=0.5u l=2.83u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 200 330 0 1 {name=l26 sig_type=std_logic lab=T6}
C {lab_pin.sym} 200 390 0 1 {name=l27 sig_type=std_logic lab=T5}
C {sg13g2_pr/rppd.sym} 460 360 0 0 {name=R7 model=rppd w=0.5u l=2.83u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 460 330 0 1 {name=l28 sig_type=std_logic lab=T7}
C {lab_pin.sym} 460 390 0 1 {name=l29 sig_type=std_logic lab=T6}
C {sg13g2_pr/rppd.sym} 720 360 0 0 {name=R8 model=rppd w=0.5u l=2.83u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=l30 sig_type=std_logic lab=T8}
C {lab_pin.sym} 720 390 0 1 {name=l31 sig_type=std_logic lab=T7}
C {sg13g2_pr/rppd.sym} 980 360 0 0 {name=R9 model=rppd w=0.5u l=2.83u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 980 330 0 1 {name=l32 sig_type=std_logic lab=T9}
C {lab_pin.sym} 980 390 0 1 {name=l33 sig_type=std_logic lab=T8}
C {sg13g2_pr/rppd.sym} 1240 360 0 0 {name=R10 model=rppd w=0.5u l=2.83u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 1240 330 0 1 {name=l34 sig_type=std_logic lab=T10}
C {lab_pin.sym} 1240 390 0 1 {name=l35 sig_type=std_logic lab=T9}
C {sg13g2_pr/rppd.sym} 1500 360 0 0 {name=R11 model=rppd w=0.5u l=2.83u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 1500 330 0 1 {name=l36 sig_type=std_logic lab=T11}
C {lab_pin.sym} 1500 390 0 1 {name=l37 sig_type=std_logic lab=T10}
C {sg13g2_pr/rppd.sym} 200 520 0 0 {name=R12 model=rppd w=0.5u l=2.83u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 200 490 0 1 {name=l38 sig_type=std_logic lab=T12}
C {lab_pin.sym} 200 550 0 1 {name=l39 sig_type=std_logic lab=T11}
C {sg13g2_pr/rppd.sym} 460 520 0 0 {name=R13 model=rppd w=0.5u l=2.83u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 460 490 0 1 {name=l40 sig_type=std_logic lab=T13}
C {lab_pin.sym} 460 550 0 1 {name=l41 sig_type=std_logic lab=T12}
C {sg13g2_pr/rppd.sym} 720 520 0 0 {name=R14 model=rppd w=0.5u l=2.83u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 720 490 0 1 {name=l42 sig_type=std_logic lab=T14}
C {lab_pin.sym} 720 550 0 1 {name=l43 sig_type=std_logic lab=T13}
C {sg13g2_pr/rppd.sym} 980 520 0 0 {name=R15 model=rppd w=0.5u l=2.83u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l44 sig_type=std_logic lab=T15}
C {lab_pin.sym} 980 550 0 1 {name=l45 sig_type=std_logic lab=T14}
C {sg13g2_pr/rppd.sym} 1240 520 0 0 {name=R16 model=rppd w=0.5u l=2.83u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 1240 490 0 1 {name=l46 sig_type=std_logic lab=T16}
C {lab_pin.sym} 1240 550 0 1 {name=l47 sig_type=std_logic lab=T15}
C {sg13g2_pr/rppd.sym} 1500 520 0 0 {name=R17 model=rppd w=0.5u l=2.83u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 1500 490 0 1 {name=l48 sig_type=std_logic lab=T17}
C {lab_pin.sym} 1500 550 0 1 {name=l49 sig_type=std_logic lab=T16}
C {sg13g2_pr/rppd.sym} 200 680 0 0 {name=R18 model=rppd w=0.5u l=2.83u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 200 650 0 1 {name=l50 sig_type=std_logic lab=T18}
C {lab_pin.sym} 200 710 0 1 {name=l51 sig_type=std_logic lab=T17}
C {sg13g2_pr/rppd.sym} 460 680 0 0 {name=R19 model=rppd w=0.5u l=2.83u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 460 650 0 1 {name=l52 sig_type=std_logic lab=T19}
C {lab_pin.sym} 460 710 0 1 {name=l53 sig_type=std_logic lab=T18}
C {sg13g2_pr/rppd.sym} 720 680 0 0 {name=R20 model=rppd w=0.5u l=2.83u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 720 650 0 1 {name=l54 sig_type=std_logic lab=T20}
C {lab_pin.sym} 720 710 0 1 {name=l55 sig_type=std_logic lab=T19}
C {sg13g2_pr/rppd.sym} 980 680 0 0 {name=R21 model=rppd w=0.5u l=2.83u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 980 650 0 1 {name=l56 sig_type=std_logic lab=T21}
C {lab_pin.sym} 980 710 0 1 {name=l57 sig_type=std_logic lab=T20}
C {sg13g2_pr/rppd.sym} 1240 680 0 0 {name=R22 model=rppd w=0.5u l=2.83u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 1240 650 0 1 {name=l58 sig_type=std_logic lab=T22}
C {lab_pin.sym} 1240 710 0 1 {name=l59 sig_type=std_logic lab=T21}
C {sg13g2_pr/rppd.sym} 1500 680 0 0 {name=R23 model=rppd w=0.5u l=2.83u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 1500 650 0 1 {name=l60 sig_type=std_logic lab=T23}
C {lab_pin.sym} 1500 710 0 1 {name=l61 sig_type=std_logic lab=T22}
C {sg13g2_pr/rppd.sym} 200 840 0 0 {name=R24 model=rppd w=0.5u l=2.83u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 200 810 0 1 {name=l62 sig_type=std_logic lab=T24}
C {lab_pin.sym} 200 870 0 1 {name=l63 sig_type=std_logic lab=T23}
C {sg13g2_pr/rppd.sym} 460 840 0 0 {name=R25 model=rppd w=0.5u l=2.83u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 460 810 0 1 {name=l64 sig_type=std_logic lab=T25}
C {lab_pin.sym} 460 870 0 1 {name=l65 sig_type=std_logic lab=T24}
C {sg13g2_pr/rppd.sym} 720 840 0 0 {name=R26 model=rppd w=0.5u l=2.83u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 720 810 0 1 {name=l66 sig_type=std_logic lab=T26}
C {lab_pin.sym} 720 870 0 1 {name=l67 sig_type=std_logic lab=T25}
C {sg13g2_pr/rppd.sym} 980 840 0 0 {name=R27 model=rppd w=0.5u l=2.83u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 980 810 0 1 {name=l68 sig_type=std_logic lab=T27}
C {lab_pin.sym} 980 870 0 1 {name=l69 sig_type=std_logic lab=T26}
C {sg13g2_pr/rppd.sym} 1240 840 0 0 {name=R28 model=rppd w=0.5u l=2.83u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 1240 810 0 1 {name=l70 sig_type=std_logic lab=T28}
C {lab_pin.sym} 1240 870 0 1 {name=l71 sig_type=std_logic lab=T27}
C {sg13g2_pr/rppd.sym} 1500 840 0 0 {name=R29 model=rppd w=0.5u l=2.83u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 1500 810 0 1 {name=l72 sig_type=std_logic lab=T29}
C {lab_pin.sym} 1500 870 0 1 {name=l73 sig_type=std_logic lab=T28}
C {sg13g2_pr/rppd.sym} 200 1000 0 0 {name=R30 model=rppd w=0.5u l=2.83u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 200 970 0 1 {name=l74 sig_type=std_logic lab=T30}
C {lab_pin.sym} 200 1030 0 1 {name=l75 sig_type=std_logic lab=T29}
C {sg13g2_pr/rppd.sym} 460 1000 0 0 {name=R31 model=rppd w=0.5u l=2.83u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 460 970 0 1 {name=l76 sig_type=std_logic lab=T31}
C {lab_pin.sym} 460 1030 0 1 {name=l77 sig_type=std_logic lab=T30}
C {sg13g2_pr/rppd.sym} 720 1000 0 0 {name=R32 model=rppd w=0.5u l=9.35u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 720 970 0 1 {name=l78 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 720 1030 0 1 {name=l79 sig_type=std_logic lab=T31}
T {5 kohm, top of the window at 0.98 AVDD} 660 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1000 0 0 {name=MS0_0_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1030 0 1 {name=l80 sig_type=std_logic lab=N1_0}
C {lab_pin.sym} 960 1000 0 0 {name=l81 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 1000 970 0 1 {name=l82 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1000 1000 0 1 {name=l83 sig_type=std_logic lab=AVDD}
T {tree switch, leakage well under a code step} 920 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1000 0 0 {name=MS0_0_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1030 0 1 {name=l84 sig_type=std_logic lab=N1_0}
C {lab_pin.sym} 1220 1000 0 0 {name=l85 sig_type=std_logic lab=CODE0_N}
C {lab_pin.sym} 1260 970 0 1 {name=l86 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1260 1000 0 1 {name=l87 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1000 0 0 {name=MS0_1_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 1 {name=l88 sig_type=std_logic lab=N1_1}
C {lab_pin.sym} 1480 1000 0 0 {name=l89 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 1520 970 0 1 {name=l90 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1520 1000 0 1 {name=l91 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1160 0 0 {name=MS0_1_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1190 0 1 {name=l92 sig_type=std_logic lab=N1_1}
C {lab_pin.sym} 180 1160 0 0 {name=l93 sig_type=std_logic lab=CODE0_N}
C {lab_pin.sym} 220 1130 0 1 {name=l94 sig_type=std_logic lab=T3}
C {lab_pin.sym} 220 1160 0 1 {name=l95 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1160 0 0 {name=MS0_2_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1190 0 1 {name=l96 sig_type=std_logic lab=N1_2}
C {lab_pin.sym} 440 1160 0 0 {name=l97 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 480 1130 0 1 {name=l98 sig_type=std_logic lab=T4}
C {lab_pin.sym} 480 1160 0 1 {name=l99 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1160 0 0 {name=MS0_2_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1190 0 1 {name=l100 sig_type=std_logic lab=N1_2}
C {lab_pin.sym} 700 1160 0 0 {name=l101 sig_type=std_logic lab=CODE0_N}
C {lab_pin.sym} 740 1130 0 1 {name=l102 sig_type=std_logic lab=T5}
C {lab_pin.sym} 740 1160 0 1 {name=l103 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1160 0 0 {name=MS0_3_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1190 0 1 {name=l104 sig_type=std_logic lab=N1_3}
C {lab_pin.sym} 960 1160 0 0 {name=l105 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 1000 1130 0 1 {name=l106 sig_type=std_logic lab=T6}
C {lab_pin.sym} 1000 1160 0 1 {name=l107 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1160 0 0 {name=MS0_3_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1190 0 1 {name=l108 sig_type=std_logic lab=N1_3}
C {lab_pin.sym} 1220 1160 0 0 {name=l109 sig_type=std_logic lab=CODE0_N}
C {lab_pin.sym} 1260 1130 0 1 {name=l110 sig_type=std_logic lab=T7}
C {lab_pin.sym} 1260 1160 0 1 {name=l111 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1160 0 0 {name=MS0_4_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1190 0 1 {name=l112 sig_type=std_logic lab=N1_4}
C {lab_pin.sym} 1480 1160 0 0 {name=l113 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 1520 1130 0 1 {name=l114 sig_type=std_logic lab=T8}
C {lab_pin.sym} 1520 1160 0 1 {name=l115 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1320 0 0 {name=MS0_4_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1350 0 1 {name=l116 sig_type=std_logic lab=N1_4}
C {lab_pin.sym} 180 1320 0 0 {name=l117 sig_type=std_logic lab=CODE0_N}
C {lab_pin.sym} 220 1290 0 1 {name=l118 sig_type=std_logic lab=T9}
C {lab_pin.sym} 220 1320 0 1 {name=l119 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1320 0 0 {name=MS0_5_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1350 0 1 {name=l120 sig_type=std_logic lab=N1_5}
C {lab_pin.sym} 440 1320 0 0 {name=l121 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 480 1290 0 1 {name=l122 sig_type=std_logic lab=T10}
C {lab_pin.sym} 480 1320 0 1 {name=l123 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1320 0 0 {name=MS0_5_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1350 0 1 {name=l124 sig_type=std_logic lab=N1_5}
C {lab_pin.sym} 700 1320 0 0 {name=l125 sig_type=std_logic lab=CODE0_N}
C {lab_pin.sym} 740 1290 0 1 {name=l126 sig_type=std_logic lab=T11}
C {lab_pin.sym} 740 1320 0 1 {name=l127 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1320 0 0 {name=MS0_6_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1350 0 1 {name=l128 sig_type=std_logic lab=N1_6}
C {lab_pin.sym} 960 1320 0 0 {name=l129 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 1000 1290 0 1 {name=l130 sig_type=std_logic lab=T12}
C {lab_pin.sym} 1000 1320 0 1 {name=l131 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1320 0 0 {name=MS0_6_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1350 0 1 {name=l132 sig_type=std_logic lab=N1_6}
C {lab_pin.sym} 1220 1320 0 0 {name=l133 sig_type=std_logic lab=CODE0_N}
C {lab_pin.sym} 1260 1290 0 1 {name=l134 sig_type=std_logic lab=T13}
C {lab_pin.sym} 1260 1320 0 1 {name=l135 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1320 0 0 {name=MS0_7_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1350 0 1 {name=l136 sig_type=std_logic lab=N1_7}
C {lab_pin.sym} 1480 1320 0 0 {name=l137 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 1520 1290 0 1 {name=l138 sig_type=std_logic lab=T14}
C {lab_pin.sym} 1520 1320 0 1 {name=l139 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1480 0 0 {name=MS0_7_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1510 0 1 {name=l140 sig_type=std_logic lab=N1_7}
C {lab_pin.sym} 180 1480 0 0 {name=l141 sig_type=std_logic lab=CODE0_N}
C {lab_pin.sym} 220 1450 0 1 {name=l142 sig_type=std_logic lab=T15}
C {lab_pin.sym} 220 1480 0 1 {name=l143 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1480 0 0 {name=MS0_8_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1510 0 1 {name=l144 sig_type=std_logic lab=N1_8}
C {lab_pin.sym} 440 1480 0 0 {name=l145 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 480 1450 0 1 {name=l146 sig_type=std_logic lab=T16}
C {lab_pin.sym} 480 1480 0 1 {name=l147 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1480 0 0 {name=MS0_8_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1510 0 1 {name=l148 sig_type=std_logic lab=N1_8}
C {lab_pin.sym} 700 1480 0 0 {name=l149 sig_type=std_logic lab=CODE0_N}
C {lab_pin.sym} 740 1450 0 1 {name=l150 sig_type=std_logic lab=T17}
C {lab_pin.sym} 740 1480 0 1 {name=l151 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1480 0 0 {name=MS0_9_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1510 0 1 {name=l152 sig_type=std_logic lab=N1_9}
C {lab_pin.sym} 960 1480 0 0 {name=l153 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 1000 1450 0 1 {name=l154 sig_type=std_logic lab=T18}
C {lab_pin.sym} 1000 1480 0 1 {name=l155 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1480 0 0 {name=MS0_9_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1510 0 1 {name=l156 sig_type=std_logic lab=N1_9}
C {lab_pin.sym} 1220 1480 0 0 {name=l157 sig_type=std_logic lab=CODE0_N}
C {lab_pin.sym} 1260 1450 0 1 {name=l158 sig_type=std_logic lab=T19}
C {lab_pin.sym} 1260 1480 0 1 {name=l159 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1480 0 0 {name=MS0_10_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1510 0 1 {name=l160 sig_type=std_logic lab=N1_10}
C {lab_pin.sym} 1480 1480 0 0 {name=l161 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 1520 1450 0 1 {name=l162 sig_type=std_logic lab=T20}
C {lab_pin.sym} 1520 1480 0 1 {name=l163 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1640 0 0 {name=MS0_10_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1670 0 1 {name=l164 sig_type=std_logic lab=N1_10}
C {lab_pin.sym} 180 1640 0 0 {name=l165 sig_type=std_logic lab=CODE0_N}
C {lab_pin.sym} 220 1610 0 1 {name=l166 sig_type=std_logic lab=T21}
C {lab_pin.sym} 220 1640 0 1 {name=l167 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1640 0 0 {name=MS0_11_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1670 0 1 {name=l168 sig_type=std_logic lab=N1_11}
C {lab_pin.sym} 440 1640 0 0 {name=l169 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 480 1610 0 1 {name=l170 sig_type=std_logic lab=T22}
C {lab_pin.sym} 480 1640 0 1 {name=l171 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1640 0 0 {name=MS0_11_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1670 0 1 {name=l172 sig_type=std_logic lab=N1_11}
C {lab_pin.sym} 700 1640 0 0 {name=l173 sig_type=std_logic lab=CODE0_N}
C {lab_pin.sym} 740 1610 0 1 {name=l174 sig_type=std_logic lab=T23}
C {lab_pin.sym} 740 1640 0 1 {name=l175 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1640 0 0 {name=MS0_12_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1670 0 1 {name=l176 sig_type=std_logic lab=N1_12}
C {lab_pin.sym} 960 1640 0 0 {name=l177 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 1000 1610 0 1 {name=l178 sig_type=std_logic lab=T24}
C {lab_pin.sym} 1000 1640 0 1 {name=l179 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1640 0 0 {name=MS0_12_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1670 0 1 {name=l180 sig_type=std_logic lab=N1_12}
C {lab_pin.sym} 1220 1640 0 0 {name=l181 sig_type=std_logic lab=CODE0_N}
C {lab_pin.sym} 1260 1610 0 1 {name=l182 sig_type=std_logic lab=T25}
C {lab_pin.sym} 1260 1640 0 1 {name=l183 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1640 0 0 {name=MS0_13_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1670 0 1 {name=l184 sig_type=std_logic lab=N1_13}
C {lab_pin.sym} 1480 1640 0 0 {name=l185 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 1520 1610 0 1 {name=l186 sig_type=std_logic lab=T26}
C {lab_pin.sym} 1520 1640 0 1 {name=l187 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1800 0 0 {name=MS0_13_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1830 0 1 {name=l188 sig_type=std_logic lab=N1_13}
C {lab_pin.sym} 180 1800 0 0 {name=l189 sig_type=std_logic lab=CODE0_N}
C {lab_pin.sym} 220 1770 0 1 {name=l190 sig_type=std_logic lab=T27}
C {lab_pin.sym} 220 1800 0 1 {name=l191 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1800 0 0 {name=MS0_14_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1830 0 1 {name=l192 sig_type=std_logic lab=N1_14}
C {lab_pin.sym} 440 1800 0 0 {name=l193 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 480 1770 0 1 {name=l194 sig_type=std_logic lab=T28}
C {lab_pin.sym} 480 1800 0 1 {name=l195 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1800 0 0 {name=MS0_14_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1830 0 1 {name=l196 sig_type=std_logic lab=N1_14}
C {lab_pin.sym} 700 1800 0 0 {name=l197 sig_type=std_logic lab=CODE0_N}
C {lab_pin.sym} 740 1770 0 1 {name=l198 sig_type=std_logic lab=T29}
C {lab_pin.sym} 740 1800 0 1 {name=l199 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1800 0 0 {name=MS0_15_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1830 0 1 {name=l200 sig_type=std_logic lab=N1_15}
C {lab_pin.sym} 960 1800 0 0 {name=l201 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 1000 1770 0 1 {name=l202 sig_type=std_logic lab=T30}
C {lab_pin.sym} 1000 1800 0 1 {name=l203 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1800 0 0 {name=MS0_15_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1830 0 1 {name=l204 sig_type=std_logic lab=N1_15}
C {lab_pin.sym} 1220 1800 0 0 {name=l205 sig_type=std_logic lab=CODE0_N}
C {lab_pin.sym} 1260 1770 0 1 {name=l206 sig_type=std_logic lab=T31}
C {lab_pin.sym} 1260 1800 0 1 {name=l207 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1800 0 0 {name=MS1_0_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1830 0 1 {name=l208 sig_type=std_logic lab=N2_0}
C {lab_pin.sym} 1480 1800 0 0 {name=l209 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 1520 1770 0 1 {name=l210 sig_type=std_logic lab=N1_0}
C {lab_pin.sym} 1520 1800 0 1 {name=l211 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1960 0 0 {name=MS1_0_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1990 0 1 {name=l212 sig_type=std_logic lab=N2_0}
C {lab_pin.sym} 180 1960 0 0 {name=l213 sig_type=std_logic lab=CODE1_N}
C {lab_pin.sym} 220 1930 0 1 {name=l214 sig_type=std_logic lab=N1_1}
C {lab_pin.sym} 220 1960 0 1 {name=l215 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1960 0 0 {name=MS1_1_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1990 0 1 {name=l216 sig_type=std_logic lab=N2_1}
C {lab_pin.sym} 440 1960 0 0 {name=l217 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 480 1930 0 1 {name=l218 sig_type=std_logic lab=N1_2}
C {lab_pin.sym} 480 1960 0 1 {name=l219 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1960 0 0 {name=MS1_1_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1990 0 1 {name=l220 sig_type=std_logic lab=N2_1}
C {lab_pin.sym} 700 1960 0 0 {name=l221 sig_type=std_logic lab=CODE1_N}
C {lab_pin.sym} 740 1930 0 1 {name=l222 sig_type=std_logic lab=N1_3}
C {lab_pin.sym} 740 1960 0 1 {name=l223 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1960 0 0 {name=MS1_2_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1990 0 1 {name=l224 sig_type=std_logic lab=N2_2}
C {lab_pin.sym} 960 1960 0 0 {name=l225 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 1000 1930 0 1 {name=l226 sig_type=std_logic lab=N1_4}
C {lab_pin.sym} 1000 1960 0 1 {name=l227 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1960 0 0 {name=MS1_2_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1990 0 1 {name=l228 sig_type=std_logic lab=N2_2}
C {lab_pin.sym} 1220 1960 0 0 {name=l229 sig_type=std_logic lab=CODE1_N}
C {lab_pin.sym} 1260 1930 0 1 {name=l230 sig_type=std_logic lab=N1_5}
C {lab_pin.sym} 1260 1960 0 1 {name=l231 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1960 0 0 {name=MS1_3_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1990 0 1 {name=l232 sig_type=std_logic lab=N2_3}
C {lab_pin.sym} 1480 1960 0 0 {name=l233 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 1520 1930 0 1 {name=l234 sig_type=std_logic lab=N1_6}
C {lab_pin.sym} 1520 1960 0 1 {name=l235 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2120 0 0 {name=MS1_3_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2150 0 1 {name=l236 sig_type=std_logic lab=N2_3}
C {lab_pin.sym} 180 2120 0 0 {name=l237 sig_type=std_logic lab=CODE1_N}
C {lab_pin.sym} 220 2090 0 1 {name=l238 sig_type=std_logic lab=N1_7}
C {lab_pin.sym} 220 2120 0 1 {name=l239 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 2120 0 0 {name=MS1_4_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 2150 0 1 {name=l240 sig_type=std_logic lab=N2_4}
C {lab_pin.sym} 440 2120 0 0 {name=l241 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 480 2090 0 1 {name=l242 sig_type=std_logic lab=N1_8}
C {lab_pin.sym} 480 2120 0 1 {name=l243 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2120 0 0 {name=MS1_4_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2150 0 1 {name=l244 sig_type=std_logic lab=N2_4}
C {lab_pin.sym} 700 2120 0 0 {name=l245 sig_type=std_logic lab=CODE1_N}
C {lab_pin.sym} 740 2090 0 1 {name=l246 sig_type=std_logic lab=N1_9}
C {lab_pin.sym} 740 2120 0 1 {name=l247 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 2120 0 0 {name=MS1_5_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 2150 0 1 {name=l248 sig_type=std_logic lab=N2_5}
C {lab_pin.sym} 960 2120 0 0 {name=l249 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 1000 2090 0 1 {name=l250 sig_type=std_logic lab=N1_10}
C {lab_pin.sym} 1000 2120 0 1 {name=l251 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 2120 0 0 {name=MS1_5_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 2150 0 1 {name=l252 sig_type=std_logic lab=N2_5}
C {lab_pin.sym} 1220 2120 0 0 {name=l253 sig_type=std_logic lab=CODE1_N}
C {lab_pin.sym} 1260 2090 0 1 {name=l254 sig_type=std_logic lab=N1_11}
C {lab_pin.sym} 1260 2120 0 1 {name=l255 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2120 0 0 {name=MS1_6_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2150 0 1 {name=l256 sig_type=std_logic lab=N2_6}
C {lab_pin.sym} 1480 2120 0 0 {name=l257 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 1520 2090 0 1 {name=l258 sig_type=std_logic lab=N1_12}
C {lab_pin.sym} 1520 2120 0 1 {name=l259 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2280 0 0 {name=MS1_6_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2310 0 1 {name=l260 sig_type=std_logic lab=N2_6}
C {lab_pin.sym} 180 2280 0 0 {name=l261 sig_type=std_logic lab=CODE1_N}
C {lab_pin.sym} 220 2250 0 1 {name=l262 sig_type=std_logic lab=N1_13}
C {lab_pin.sym} 220 2280 0 1 {name=l263 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 2280 0 0 {name=MS1_7_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 2310 0 1 {name=l264 sig_type=std_logic lab=N2_7}
C {lab_pin.sym} 440 2280 0 0 {name=l265 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 480 2250 0 1 {name=l266 sig_type=std_logic lab=N1_14}
C {lab_pin.sym} 480 2280 0 1 {name=l267 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2280 0 0 {name=MS1_7_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2310 0 1 {name=l268 sig_type=std_logic lab=N2_7}
C {lab_pin.sym} 700 2280 0 0 {name=l269 sig_type=std_logic lab=CODE1_N}
C {lab_pin.sym} 740 2250 0 1 {name=l270 sig_type=std_logic lab=N1_15}
C {lab_pin.sym} 740 2280 0 1 {name=l271 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 2280 0 0 {name=MS2_0_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 2310 0 1 {name=l272 sig_type=std_logic lab=N3_0}
C {lab_pin.sym} 960 2280 0 0 {name=l273 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} 1000 2250 0 1 {name=l274 sig_type=std_logic lab=N2_0}
C {lab_pin.sym} 1000 2280 0 1 {name=l275 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 2280 0 0 {name=MS2_0_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 2310 0 1 {name=l276 sig_type=std_logic lab=N3_0}
C {lab_pin.sym} 1220 2280 0 0 {name=l277 sig_type=std_logic lab=CODE2_N}
C {lab_pin.sym} 1260 2250 0 1 {name=l278 sig_type=std_logic lab=N2_1}
C {lab_pin.sym} 1260 2280 0 1 {name=l279 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2280 0 0 {name=MS2_1_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2310 0 1 {name=l280 sig_type=std_logic lab=N3_1}
C {lab_pin.sym} 1480 2280 0 0 {name=l281 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} 1520 2250 0 1 {name=l282 sig_type=std_logic lab=N2_2}
C {lab_pin.sym} 1520 2280 0 1 {name=l283 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2440 0 0 {name=MS2_1_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2470 0 1 {name=l284 sig_type=std_logic lab=N3_1}
C {lab_pin.sym} 180 2440 0 0 {name=l285 sig_type=std_logic lab=CODE2_N}
C {lab_pin.sym} 220 2410 0 1 {name=l286 sig_type=std_logic lab=N2_3}
C {lab_pin.sym} 220 2440 0 1 {name=l287 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 2440 0 0 {name=MS2_2_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 2470 0 1 {name=l288 sig_type=std_logic lab=N3_2}
C {lab_pin.sym} 440 2440 0 0 {name=l289 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} 480 2410 0 1 {name=l290 sig_type=std_logic lab=N2_4}
C {lab_pin.sym} 480 2440 0 1 {name=l291 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2440 0 0 {name=MS2_2_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2470 0 1 {name=l292 sig_type=std_logic lab=N3_2}
C {lab_pin.sym} 700 2440 0 0 {name=l293 sig_type=std_logic lab=CODE2_N}
C {lab_pin.sym} 740 2410 0 1 {name=l294 sig_type=std_logic lab=N2_5}
C {lab_pin.sym} 740 2440 0 1 {name=l295 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 2440 0 0 {name=MS2_3_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 2470 0 1 {name=l296 sig_type=std_logic lab=N3_3}
C {lab_pin.sym} 960 2440 0 0 {name=l297 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} 1000 2410 0 1 {name=l298 sig_type=std_logic lab=N2_6}
C {lab_pin.sym} 1000 2440 0 1 {name=l299 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 2440 0 0 {name=MS2_3_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 2470 0 1 {name=l300 sig_type=std_logic lab=N3_3}
C {lab_pin.sym} 1220 2440 0 0 {name=l301 sig_type=std_logic lab=CODE2_N}
C {lab_pin.sym} 1260 2410 0 1 {name=l302 sig_type=std_logic lab=N2_7}
C {lab_pin.sym} 1260 2440 0 1 {name=l303 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2440 0 0 {name=MS3_0_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2470 0 1 {name=l304 sig_type=std_logic lab=N4_0}
C {lab_pin.sym} 1480 2440 0 0 {name=l305 sig_type=std_logic lab=CODE3}
C {lab_pin.sym} 1520 2410 0 1 {name=l306 sig_type=std_logic lab=N3_0}
C {lab_pin.sym} 1520 2440 0 1 {name=l307 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2600 0 0 {name=MS3_0_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2630 0 1 {name=l308 sig_type=std_logic lab=N4_0}
C {lab_pin.sym} 180 2600 0 0 {name=l309 sig_type=std_logic lab=CODE3_N}
C {lab_pin.sym} 220 2570 0 1 {name=l310 sig_type=std_logic lab=N3_1}
C {lab_pin.sym} 220 2600 0 1 {name=l311 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 2600 0 0 {name=MS3_1_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 2630 0 1 {name=l312 sig_type=std_logic lab=N4_1}
C {lab_pin.sym} 440 2600 0 0 {name=l313 sig_type=std_logic lab=CODE3}
C {lab_pin.sym} 480 2570 0 1 {name=l314 sig_type=std_logic lab=N3_2}
C {lab_pin.sym} 480 2600 0 1 {name=l315 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2600 0 0 {name=MS3_1_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2630 0 1 {name=l316 sig_type=std_logic lab=N4_1}
C {lab_pin.sym} 700 2600 0 0 {name=l317 sig_type=std_logic lab=CODE3_N}
C {lab_pin.sym} 740 2570 0 1 {name=l318 sig_type=std_logic lab=N3_3}
C {lab_pin.sym} 740 2600 0 1 {name=l319 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 2600 0 0 {name=MS4_0_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 2630 0 1 {name=l320 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 960 2600 0 0 {name=l321 sig_type=std_logic lab=CODE4}
C {lab_pin.sym} 1000 2570 0 1 {name=l322 sig_type=std_logic lab=N4_0}
C {lab_pin.sym} 1000 2600 0 1 {name=l323 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 2600 0 0 {name=MS4_0_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 2630 0 1 {name=l324 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1220 2600 0 0 {name=l325 sig_type=std_logic lab=CODE4_N}
C {lab_pin.sym} 1260 2570 0 1 {name=l326 sig_type=std_logic lab=N4_1}
C {lab_pin.sym} 1260 2600 0 1 {name=l327 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cpara.sym} 1500 2600 0 0 {name=CP1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 2570 0 1 {name=l328 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1500 2630 0 1 {name=l329 sig_type=std_logic lab=VSS}
T {wire load estimate} 1440 2640 0 0 0.2 0.2 {}
