v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -640 -700 0 0 {name=p1 lab=OSC_EN}
C {ipin.sym} -640 -660 0 0 {name=p2 lab=HOLD}
C {ipin.sym} -640 -620 0 0 {name=p3 lab=EQ}
C {ipin.sym} -640 -580 0 0 {name=p4 lab=INJ_P}
C {ipin.sym} -640 -540 0 0 {name=p5 lab=INJ_N}
C {ipin.sym} -640 -500 0 0 {name=p6 lab=WELL_HOLD}
C {ipin.sym} -640 -460 0 0 {name=p7 lab=BAND3}
C {ipin.sym} -640 -420 0 0 {name=p8 lab=BAND2}
C {ipin.sym} -640 -380 0 0 {name=p9 lab=BAND1}
C {ipin.sym} -640 -340 0 0 {name=p10 lab=BAND0}
C {ipin.sym} -640 -300 0 0 {name=p11 lab=VTUNE}
C {ipin.sym} -640 -260 0 0 {name=p12 lab=VBN}
C {opin.sym} -560 -220 0 0 {name=p13 lab=OUTP}
C {opin.sym} -560 -180 0 0 {name=p14 lab=OUTN}
C {iopin.sym} -640 -140 0 1 {name=p15 lab=AVDD}
C {iopin.sym} -640 -100 0 1 {name=p16 lab=VSS}
C {lab_pin.sym} -300 -760 0 0 {name=l16 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -300 640 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 100 -600 0 0 {name=R2 model=rppd w=6u l=14u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 700 -600 0 0 {name=R3 model=rppd w=6u l=14u m=1 b=0 body=VSS spiceprefix=X}
C {lab_wire.sym} 250 -660 0 0 {name=l200 sig_type=std_logic lab=VL}
C {sg13g2_pr/rppd.sym} 400 -720 0 0 {name=R4 model=rppd w=12u l=11.5u m=1 b=0 body=VSS spiceprefix=X}
T {common-mode drop, about 260 ohm, keeps the driver pair out of triode} 420 -745 0 0 0.2 0.2 {}
T {loads about 630 ohm, 2 I R sets the swing, f near 1/(8 R C)} 130 -645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -550 0 0 {name=M10 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -550 0 1 {name=M11 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -550 0 0 {name=l25 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 880 -550 0 1 {name=l26 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} -20 -550 0 1 {name=l27 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 820 -550 0 0 {name=l28 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -470 0 0 {name=M14 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {equaliser, ends the release} 420 -500 0 0 0.25 0.25 {}
C {lab_pin.sym} 360 -470 0 0 {name=l31 sig_type=std_logic lab=EQ}
C {lab_pin.sym} 430 -470 0 1 {name=l32 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 100 -420 0 0 {name=l33 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 700 -420 0 1 {name=l34 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -300 0 1 {name=M1 l=0.45u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -300 0 0 {name=M2 l=0.45u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pair near weak inversion, gm R well above 1} 240 -210 0 0 0.25 0.25 {}
C {lab_pin.sym} 70 -300 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 730 -300 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -190 0 0 {name=l45 sig_type=std_logic lab=SP}
C {lab_pin.sym} 700 -190 0 1 {name=l46 sig_type=std_logic lab=SN}
C {sg13g2_pr/cap_cmim.sym} 330 -200 0 0 {name=C1 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 470 -200 0 0 {name=C2 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
T {timing cap halves, bottom plates shared} 280 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -40 0 0 {name=MV1 l=0.5u w=240u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -40 0 1 {name=MV2 l=0.5u w=240u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
T {varactors, 20 um fingers} 320 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 0 0 0 {name=l53 sig_type=std_logic lab=W}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -50 0 0 {name=M12 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -50 0 1 {name=M13 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -80 0 0 {name=l56 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 840 -80 0 1 {name=l57 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -80 -50 0 0 {name=l58 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 880 -50 0 1 {name=l59 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} -10 -50 0 1 {name=l60 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 810 -50 0 0 {name=l61 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 130 0 0 {name=M16 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 130 0 1 {name=M15 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 130 0 0 {name=l64 sig_type=std_logic lab=INJ_N}
C {lab_pin.sym} 880 130 0 1 {name=l65 sig_type=std_logic lab=INJ_P}
C {lab_pin.sym} -10 130 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 810 130 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {injection to ground sets the first half-cycle} -300 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 160 0 0 {name=M24 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 160 0 1 {name=M25 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -220 160 0 0 {name=l71 sig_type=std_logic lab=INJ_P}
C {lab_pin.sym} 1020 160 0 1 {name=l72 sig_type=std_logic lab=INJ_N}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 280 0 0 {name=M30 l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 280 0 1 {name=M31 l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 220 0 0 {name=l75 sig_type=std_logic lab=CLP}
C {lab_pin.sym} 980 220 0 1 {name=l76 sig_type=std_logic lab=CLN}
C {lab_pin.sym} -150 160 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -150 280 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 950 160 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 950 280 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {clamps stop the other side's pre-drop} -760 340 0 0 0.2 0.2 {}
T {near the running level; pre-drop 40 um} -760 360 0 0 0.2 0.2 {}
T {and clamps 80 um reach it in the 0.3 ns} -760 380 0 0 0.2 0.2 {}
T {between hold and osc_en, so the first} -760 400 0 0 0.2 0.2 {}
T {lobe runs its normal length} -760 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -400 300 0 0 {name=R5 model=rhigh w=0.5u l=7u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1200 300 0 0 {name=R6 model=rhigh w=0.5u l=7u m=1 b=0 body=VSS spiceprefix=X}
T {clamp resets, about 20 kohm: CLP and CLN} -760 460 0 0 0.2 0.2 {}
T {back under 10 mV 11 ns after the injection,} -760 480 0 0 0.2 0.2 {}
T {under 50 uA while clamping} -760 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 250 0 1 {name=M7 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 250 0 0 {name=M8 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 350 0 1 {name=M5 l=0.5u w=300u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 350 0 0 {name=M6 l=0.5u w=300u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
T {series switches, under 20 mV} 220 200 0 0 0.2 0.2 {}
T {tails 0.75 mA, 150 times the bias diode} 220 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 250 0 0 {name=l92 sig_type=std_logic lab=OSC_EN}
C {lab_pin.sym} 400 350 0 0 {name=l93 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 100 300 0 0 {name=l94 sig_type=std_logic lab=TP}
C {lab_pin.sym} 700 300 0 1 {name=l95 sig_type=std_logic lab=TN}
C {lab_pin.sym} 70 250 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 70 350 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 730 250 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 730 350 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 1300 -560 0 0 {name=R1 model=rhigh w=0.5u l=36u m=1 b=0 body=VSS spiceprefix=X}
T {about 100 kohm, well recovery under 200 ns} 1330 -580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -620 0 0 {name=l102 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -460 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {well switch, open while running} 1330 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -520 0 1 {name=l105 sig_type=std_logic lab=WF}
C {lab_pin.sym} 1260 -460 0 0 {name=l106 sig_type=std_logic lab=WELL_HOLD}
C {lab_pin.sym} 1330 -460 0 1 {name=l107 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1300 -380 0 0 {name=l108 sig_type=std_logic lab=W}
C {lab_pin.sym} 1560 -700 0 0 {name=l111 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1560 -60 0 0 {name=l112 sig_type=std_logic lab=SN}
T {band units about 2.7 % of the base capacitance each} 1600 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -600 0 0 {name=CA0 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1600 -200 0 0 {name=CB0 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 -400 0 0 {name=MS0 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -400 0 0 {name=l117 sig_type=std_logic lab=BAND0}
C {lab_pin.sym} 1630 -400 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -580 0 1 {name=MX0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -280 0 1 {name=MY0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -610 0 0 {name=l121 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1680 -310 0 0 {name=l122 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1720 -580 0 1 {name=l123 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1720 -280 0 1 {name=l124 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1650 -580 0 0 {name=l125 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1650 -280 0 0 {name=l126 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1600 -480 0 1 {name=l127 sig_type=std_logic lab=X0}
C {lab_pin.sym} 1600 -320 0 1 {name=l128 sig_type=std_logic lab=Y0}
T {band 0, 1 unit} 1540 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1860 -600 0 0 {name=CA1[1:0] model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1860 -200 0 0 {name=CB1[1:0] model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 -400 0 0 {name=MS1[1:0] l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -400 0 0 {name=l133 sig_type=std_logic lab=BAND1}
C {lab_pin.sym} 1890 -400 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -580 0 1 {name=MX1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -280 0 1 {name=MY1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -610 0 0 {name=l137 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1940 -310 0 0 {name=l138 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1980 -580 0 1 {name=l139 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1980 -280 0 1 {name=l140 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1910 -580 0 0 {name=l141 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1910 -280 0 0 {name=l142 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1860 -480 0 1 {name=l143 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1860 -320 0 1 {name=l144 sig_type=std_logic lab=Y1}
T {band 1, 2 units} 1800 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2120 -600 0 0 {name=CA2[3:0] model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2120 -200 0 0 {name=CB2[3:0] model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -400 0 0 {name=MS2[3:0] l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -400 0 0 {name=l149 sig_type=std_logic lab=BAND2}
C {lab_pin.sym} 2150 -400 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 -580 0 1 {name=MX2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 -280 0 1 {name=MY2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 -610 0 0 {name=l153 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2200 -310 0 0 {name=l154 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2240 -580 0 1 {name=l155 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 2240 -280 0 1 {name=l156 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 2170 -580 0 0 {name=l157 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2170 -280 0 0 {name=l158 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2120 -480 0 1 {name=l159 sig_type=std_logic lab=X2}
C {lab_pin.sym} 2120 -320 0 1 {name=l160 sig_type=std_logic lab=Y2}
T {band 2, 4 units} 2060 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2380 -600 0 0 {name=CA3[7:0] model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2380 -200 0 0 {name=CB3[7:0] model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 -400 0 0 {name=MS3[7:0] l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 -400 0 0 {name=l165 sig_type=std_logic lab=BAND3}
C {lab_pin.sym} 2410 -400 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 -580 0 1 {name=MX3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 -280 0 1 {name=MY3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 -610 0 0 {name=l169 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2460 -310 0 0 {name=l170 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2500 -580 0 1 {name=l171 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 2500 -280 0 1 {name=l172 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 2430 -580 0 0 {name=l173 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2430 -280 0 0 {name=l174 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2380 -480 0 1 {name=l175 sig_type=std_logic lab=X3}
C {lab_pin.sym} 2380 -320 0 1 {name=l176 sig_type=std_logic lab=Y3}
T {band 3, 8 units} 2320 -150 0 0 0.2 0.2 {}
N 100 -660 700 -660 {}
N 400 -760 400 -750 {}
N 400 -690 400 -660 {}
N -300 -760 -40 -760 {}
N -40 -760 100 -760 {}
N 100 -760 700 -760 {}
N 700 -760 840 -760 {}
N 840 -760 1000 -760 {}
N -300 640 -180 640 {}
N -180 640 -40 640 {}
N -40 640 100 640 {}
N 100 640 700 640 {}
N 700 640 840 640 {}
N 840 640 980 640 {}
N 980 640 1000 640 {}
N 100 -660 100 -630 {}
N 700 -660 700 -630 {}
N -40 -580 -40 -760 {}
N -40 -520 100 -520 {}
N 840 -580 840 -760 {}
N 840 -520 700 -520 {}
N -40 -550 -20 -550 {}
N 840 -550 820 -550 {}
N 100 -500 400 -500 {}
N 400 -440 700 -440 {}
N 400 -470 430 -470 {}
N 100 -570 100 -520 {}
N 100 -520 100 -500 {}
N 100 -500 100 -420 {}
N 100 -420 100 -380 {}
N 100 -380 100 -330 {}
N 700 -570 700 -520 {}
N 700 -520 700 -440 {}
N 700 -440 700 -420 {}
N 700 -420 700 -380 {}
N 700 -380 700 -330 {}
N 100 -420 20 -420 {}
N 700 -420 780 -420 {}
N 100 -380 200 -380 {}
N 200 -380 600 -260 {}
N 600 -260 630 -260 {}
N 630 -260 630 -300 {}
N 630 -300 660 -300 {}
N 700 -380 600 -380 {}
N 600 -380 200 -260 {}
N 200 -260 170 -260 {}
N 170 -260 170 -300 {}
N 170 -300 140 -300 {}
N 100 -300 70 -300 {}
N 700 -300 730 -300 {}
N 100 -270 100 -230 {}
N 100 -230 100 -110 {}
N 100 -110 100 -40 {}
N 100 -40 100 -20 {}
N 100 -20 100 70 {}
N 100 70 100 100 {}
N 100 100 100 120 {}
N 100 120 100 220 {}
N 700 -270 700 -230 {}
N 700 -230 700 -150 {}
N 700 -150 700 -40 {}
N 700 -40 700 -20 {}
N 700 -20 700 70 {}
N 700 70 700 100 {}
N 700 100 700 120 {}
N 700 120 700 220 {}
N 100 -230 330 -230 {}
N 700 -230 470 -230 {}
N 330 -170 330 -150 {}
N 330 -150 700 -150 {}
N 470 -170 470 -110 {}
N 470 -110 100 -110 {}
N 100 -40 280 -40 {}
N 700 -40 520 -40 {}
N 320 -70 360 -70 {}
N 360 -70 360 -40 {}
N 360 -40 360 -10 {}
N 360 -10 320 -10 {}
N 320 -40 360 -40 {}
N 480 -70 440 -70 {}
N 440 -70 440 -40 {}
N 440 -40 440 -10 {}
N 440 -10 480 -10 {}
N 480 -40 440 -40 {}
N 360 -40 400 -40 {}
N 400 -40 440 -40 {}
N 400 -40 400 0 {}
N -40 -20 100 -20 {}
N 840 -20 700 -20 {}
N -40 -50 -10 -50 {}
N 840 -50 810 -50 {}
N -40 100 100 100 {}
N 840 100 700 100 {}
N -40 160 -40 640 {}
N 840 160 840 640 {}
N -40 130 -10 130 {}
N 840 130 810 130 {}
N -180 130 -180 70 {}
N -180 70 100 70 {}
N 980 130 980 70 {}
N 980 70 700 70 {}
N -180 190 -180 220 {}
N -180 220 -180 250 {}
N 980 190 980 220 {}
N 980 220 980 250 {}
N -220 280 -220 250 {}
N -220 250 -180 250 {}
N 1020 280 1020 250 {}
N 1020 250 980 250 {}
N -180 310 -180 640 {}
N 980 310 980 640 {}
N -180 160 -150 160 {}
N -180 280 -150 280 {}
N 980 160 950 160 {}
N 980 280 950 280 {}
N 100 120 220 120 {}
N 700 120 580 120 {}
N 140 250 400 250 {}
N 400 250 660 250 {}
N 140 350 400 350 {}
N 400 350 660 350 {}
N 100 280 100 300 {}
N 100 300 100 320 {}
N 700 280 700 300 {}
N 700 300 700 320 {}
N 100 380 100 640 {}
N 700 380 700 640 {}
N 100 250 70 250 {}
N 100 350 70 350 {}
N 700 250 730 250 {}
N 700 350 730 350 {}
N 1300 -590 1300 -620 {}
N 1300 -530 1300 -520 {}
N 1300 -520 1300 -490 {}
N 1300 -460 1330 -460 {}
N 1300 -430 1300 -400 {}
N 1300 -400 1300 -380 {}
N 1300 -400 1380 -400 {}
N 1560 -700 1600 -700 {}
N 1600 -700 1860 -700 {}
N 1860 -700 2120 -700 {}
N 2120 -700 2380 -700 {}
N 2380 -700 2640 -700 {}
N 1560 -60 1600 -60 {}
N 1600 -60 1860 -60 {}
N 1860 -60 2120 -60 {}
N 2120 -60 2380 -60 {}
N 2380 -60 2640 -60 {}
N 1600 -700 1600 -630 {}
N 1600 -570 1600 -550 {}
N 1600 -550 1600 -480 {}
N 1600 -480 1600 -430 {}
N 1600 -370 1600 -320 {}
N 1600 -320 1600 -250 {}
N 1600 -250 1600 -230 {}
N 1600 -170 1600 -60 {}
N 1600 -400 1630 -400 {}
N 1680 -550 1600 -550 {}
N 1680 -250 1600 -250 {}
N 1680 -580 1650 -580 {}
N 1680 -280 1650 -280 {}
N 1860 -700 1860 -630 {}
N 1860 -570 1860 -550 {}
N 1860 -550 1860 -480 {}
N 1860 -480 1860 -430 {}
N 1860 -370 1860 -320 {}
N 1860 -320 1860 -250 {}
N 1860 -250 1860 -230 {}
N 1860 -170 1860 -60 {}
N 1860 -400 1890 -400 {}
N 1940 -550 1860 -550 {}
N 1940 -250 1860 -250 {}
N 1940 -580 1910 -580 {}
N 1940 -280 1910 -280 {}
N 2120 -700 2120 -630 {}
N 2120 -570 2120 -550 {}
N 2120 -550 2120 -480 {}
N 2120 -480 2120 -430 {}
N 2120 -370 2120 -320 {}
N 2120 -320 2120 -250 {}
N 2120 -250 2120 -230 {}
N 2120 -170 2120 -60 {}
N 2120 -400 2150 -400 {}
N 2200 -550 2120 -550 {}
N 2200 -250 2120 -250 {}
N 2200 -580 2170 -580 {}
N 2200 -280 2170 -280 {}
N 2380 -700 2380 -630 {}
N 2380 -570 2380 -550 {}
N 2380 -550 2380 -480 {}
N 2380 -480 2380 -430 {}
N 2380 -370 2380 -320 {}
N 2380 -320 2380 -250 {}
N 2380 -250 2380 -230 {}
N 2380 -170 2380 -60 {}
N 2380 -400 2410 -400 {}
N 2460 -550 2380 -550 {}
N 2460 -250 2380 -250 {}
N 2460 -580 2430 -580 {}
N 2460 -280 2430 -280 {}
N -180 220 -400 220 {}
N -400 220 -400 270 {}
N -400 330 -400 640 {}
N -400 640 -300 640 {}
N 980 220 1200 220 {}
N 1200 220 1200 270 {}
N 1200 330 1200 640 {}
N 1000 640 1200 640 {}
