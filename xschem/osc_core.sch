v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 -200 0 0 {name=p1 lab=OSC_EN}
C {ipin.sym} 40 -170 0 0 {name=p2 lab=HOLD}
C {ipin.sym} 40 -140 0 0 {name=p3 lab=EQ}
C {ipin.sym} 40 -110 0 0 {name=p4 lab=INJ_P}
C {ipin.sym} 40 -80 0 0 {name=p5 lab=INJ_N}
C {ipin.sym} 40 -50 0 0 {name=p6 lab=WELL_HOLD}
C {ipin.sym} 40 -20 0 0 {name=p7 lab=BAND1}
C {ipin.sym} 40 10 0 0 {name=p8 lab=BAND0}
C {ipin.sym} 40 40 0 0 {name=p9 lab=VTUNE}
C {ipin.sym} 40 70 0 0 {name=p10 lab=VBN}
C {opin.sym} 40 100 0 0 {name=p11 lab=OUTP}
C {opin.sym} 40 130 0 0 {name=p12 lab=OUTN}
C {iopin.sym} 40 160 0 0 {name=p13 lab=AVDD}
C {iopin.sym} 40 190 0 0 {name=p14 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M1 l=0.45u w=60u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l15 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 180 200 0 0 {name=l16 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 220 230 0 1 {name=l17 sig_type=std_logic lab=SP}
C {lab_pin.sym} 220 200 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {pair at 12 uA/um, near weak inversion, so gm0 is about 3 gmR} 140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 200 0 0 {name=M2 l=0.45u w=60u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l19 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 440 200 0 0 {name=l20 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 480 230 0 1 {name=l21 sig_type=std_logic lab=SN}
C {lab_pin.sym} 480 200 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {pair, matched to M1} 400 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=M3 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l23 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 700 200 0 0 {name=l24 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 230 0 1 {name=l25 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 740 200 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {diode load at 90 uA/um, strong inversion, sets swing and gmR} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 200 0 0 {name=M4 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l27 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 960 200 0 0 {name=l28 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1000 230 0 1 {name=l29 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1000 200 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {diode load} 920 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 200 0 0 {name=M5 l=0.5u w=280u ng=28 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 170 0 1 {name=l31 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1220 200 0 0 {name=l32 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1260 230 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 200 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {tail 0.7 mA, 140x the bias diode} 1180 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=M6 l=0.5u w=280u ng=28 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l35 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1480 200 0 0 {name=l36 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1520 230 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {tail 0.7 mA} 1440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 360 0 0 {name=M7 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l39 sig_type=std_logic lab=SP}
C {lab_pin.sym} 180 360 0 0 {name=l40 sig_type=std_logic lab=OSC_EN}
C {lab_pin.sym} 220 390 0 1 {name=l41 sig_type=std_logic lab=TP}
C {lab_pin.sym} 220 360 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {series tail switch, under 20 mV drop} 140 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 360 0 0 {name=M8 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 330 0 1 {name=l43 sig_type=std_logic lab=SN}
C {lab_pin.sym} 440 360 0 0 {name=l44 sig_type=std_logic lab=OSC_EN}
C {lab_pin.sym} 480 390 0 1 {name=l45 sig_type=std_logic lab=TN}
C {lab_pin.sym} 480 360 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {series tail switch} 400 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 360 0 0 {name=C1 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=l47 sig_type=std_logic lab=SP}
C {lab_pin.sym} 720 390 0 1 {name=l48 sig_type=std_logic lab=SN}
T {timing cap, small so the varactors dominate} 660 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 360 0 0 {name=C2 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 980 330 0 1 {name=l49 sig_type=std_logic lab=SN}
C {lab_pin.sym} 980 390 0 1 {name=l50 sig_type=std_logic lab=SP}
T {half B, turned so bottom plates share} 920 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 360 0 0 {name=MV1 l=0.5u w=240u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 390 0 1 {name=l51 sig_type=std_logic lab=W}
C {lab_pin.sym} 1220 360 0 0 {name=l52 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1260 330 0 1 {name=l53 sig_type=std_logic lab=W}
C {lab_pin.sym} 1260 360 0 1 {name=l54 sig_type=std_logic lab=W}
T {varactor, 20 um fingers: narrower ones lose C-V at 750 MHz} 1180 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 360 0 0 {name=MV2 l=0.5u w=240u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 390 0 1 {name=l55 sig_type=std_logic lab=W}
C {lab_pin.sym} 1480 360 0 0 {name=l56 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1520 330 0 1 {name=l57 sig_type=std_logic lab=W}
C {lab_pin.sym} 1520 360 0 1 {name=l58 sig_type=std_logic lab=W}
T {varactor} 1440 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 520 0 0 {name=R1 model=rhigh w=0.5u l=36u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 200 490 0 1 {name=l59 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 200 550 0 1 {name=l60 sig_type=std_logic lab=WF}
T {about 100 kohm, well recovery under 200 ns} 140 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 520 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 550 0 1 {name=l61 sig_type=std_logic lab=W}
C {lab_pin.sym} 440 520 0 0 {name=l62 sig_type=std_logic lab=WELL_HOLD}
C {lab_pin.sym} 480 490 0 1 {name=l63 sig_type=std_logic lab=WF}
C {lab_pin.sym} 480 520 0 1 {name=l64 sig_type=std_logic lab=AVDD}
T {well switch, open while running} 400 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 520 0 0 {name=M10 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 550 0 1 {name=l65 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 700 520 0 0 {name=l66 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 740 490 0 1 {name=l67 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 520 0 1 {name=l68 sig_type=std_logic lab=AVDD}
T {pull-up} 660 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 520 0 0 {name=M11 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 550 0 1 {name=l69 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 960 520 0 0 {name=l70 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1000 490 0 1 {name=l71 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1000 520 0 1 {name=l72 sig_type=std_logic lab=AVDD}
T {pull-up} 920 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 520 0 0 {name=M12 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 550 0 1 {name=l73 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1220 520 0 0 {name=l74 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1260 490 0 1 {name=l75 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1260 520 0 1 {name=l76 sig_type=std_logic lab=AVDD}
T {pull-up, recharges SP in 1 ns} 1180 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 520 0 0 {name=M13 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 550 0 1 {name=l77 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1480 520 0 0 {name=l78 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1520 490 0 1 {name=l79 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1520 520 0 1 {name=l80 sig_type=std_logic lab=AVDD}
T {pull-up} 1440 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 680 0 0 {name=M14 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 710 0 1 {name=l81 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 180 680 0 0 {name=l82 sig_type=std_logic lab=EQ}
C {lab_pin.sym} 220 650 0 1 {name=l83 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 220 680 0 1 {name=l84 sig_type=std_logic lab=AVDD}
T {equaliser, kills the release tail} 140 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 680 0 0 {name=M15 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 650 0 1 {name=l85 sig_type=std_logic lab=SN}
C {lab_pin.sym} 440 680 0 0 {name=l86 sig_type=std_logic lab=INJ_P}
C {lab_pin.sym} 480 710 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 680 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {injection, sets the side for a positive pulse} 400 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 680 0 0 {name=M16 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 650 0 1 {name=l89 sig_type=std_logic lab=SP}
C {lab_pin.sym} 700 680 0 0 {name=l90 sig_type=std_logic lab=INJ_N}
C {lab_pin.sym} 740 710 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 680 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {injection for a negative pulse} 660 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 680 0 0 {name=M24 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 650 0 1 {name=l93 sig_type=std_logic lab=SP}
C {lab_pin.sym} 960 680 0 0 {name=l94 sig_type=std_logic lab=INJ_P}
C {lab_pin.sym} 1000 710 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 680 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {pre-drops the other side, so the first half-cycle is not stretched} 920 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 680 0 0 {name=M25 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 650 0 1 {name=l97 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1220 680 0 0 {name=l98 sig_type=std_logic lab=INJ_N}
C {lab_pin.sym} 1260 710 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 680 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {pre-drops the other side, so the first half-cycle is not stretched} 1180 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 680 0 0 {name=C3 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 650 0 1 {name=l101 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1500 710 0 1 {name=l102 sig_type=std_logic lab=X0}
T {band 0 unit} 1440 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 840 0 0 {name=C4 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 810 0 1 {name=l103 sig_type=std_logic lab=Y0}
C {lab_pin.sym} 200 870 0 1 {name=l104 sig_type=std_logic lab=SN}
T {band 0 unit} 140 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 840 0 0 {name=M17 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 810 0 1 {name=l105 sig_type=std_logic lab=X0}
C {lab_pin.sym} 440 840 0 0 {name=l106 sig_type=std_logic lab=BAND0}
C {lab_pin.sym} 480 870 0 1 {name=l107 sig_type=std_logic lab=Y0}
C {lab_pin.sym} 480 840 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {band switch} 400 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 840 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 870 0 1 {name=l109 sig_type=std_logic lab=X0}
C {lab_pin.sym} 700 840 0 0 {name=l110 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 740 810 0 1 {name=l111 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 840 0 1 {name=l112 sig_type=std_logic lab=AVDD}
T {band node pull-up} 660 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 840 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 870 0 1 {name=l113 sig_type=std_logic lab=Y0}
C {lab_pin.sym} 960 840 0 0 {name=l114 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1000 810 0 1 {name=l115 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1000 840 0 1 {name=l116 sig_type=std_logic lab=AVDD}
T {band node pull-up} 920 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 840 0 0 {name=C5 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1240 810 0 1 {name=l117 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1240 870 0 1 {name=l118 sig_type=std_logic lab=X1}
T {band 1, two units} 1180 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 840 0 0 {name=C6 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 810 0 1 {name=l119 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1500 870 0 1 {name=l120 sig_type=std_logic lab=X1}
C {sg13g2_pr/cap_cmim.sym} 200 1000 0 0 {name=C7 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 970 0 1 {name=l121 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 200 1030 0 1 {name=l122 sig_type=std_logic lab=SN}
C {sg13g2_pr/cap_cmim.sym} 460 1000 0 0 {name=C8 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 460 970 0 1 {name=l123 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 460 1030 0 1 {name=l124 sig_type=std_logic lab=SN}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1000 0 0 {name=M20 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 970 0 1 {name=l125 sig_type=std_logic lab=X1}
C {lab_pin.sym} 700 1000 0 0 {name=l126 sig_type=std_logic lab=BAND1}
C {lab_pin.sym} 740 1030 0 1 {name=l127 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 740 1000 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {band switch} 660 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1000 0 0 {name=M21 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 970 0 1 {name=l129 sig_type=std_logic lab=X1}
C {lab_pin.sym} 960 1000 0 0 {name=l130 sig_type=std_logic lab=BAND1}
C {lab_pin.sym} 1000 1030 0 1 {name=l131 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 1000 1000 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1000 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1030 0 1 {name=l133 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1220 1000 0 0 {name=l134 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1260 970 0 1 {name=l135 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1260 1000 0 1 {name=l136 sig_type=std_logic lab=AVDD}
T {band node pull-up} 1180 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1000 0 0 {name=M23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 1 {name=l137 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 1480 1000 0 0 {name=l138 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1520 970 0 1 {name=l139 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1520 1000 0 1 {name=l140 sig_type=std_logic lab=AVDD}
T {band node pull-up} 1440 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1160 0 0 {name=CP1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 200 1130 0 1 {name=l141 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 200 1190 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {wire load estimate} 140 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 1160 0 0 {name=CP2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 460 1130 0 1 {name=l143 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 460 1190 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {wire load estimate} 400 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 1160 0 0 {name=CP3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 1130 0 1 {name=l145 sig_type=std_logic lab=SP}
C {lab_pin.sym} 720 1190 0 1 {name=l146 sig_type=std_logic lab=VSS}
T {wire load estimate} 660 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 980 1160 0 0 {name=CP4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 980 1130 0 1 {name=l147 sig_type=std_logic lab=SN}
C {lab_pin.sym} 980 1190 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {wire load estimate} 920 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1240 1160 0 0 {name=CP5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1240 1130 0 1 {name=l149 sig_type=std_logic lab=W}
C {lab_pin.sym} 1240 1190 0 1 {name=l150 sig_type=std_logic lab=VSS}
T {wire load estimate} 1180 1200 0 0 0.2 0.2 {}
