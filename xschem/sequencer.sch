v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MA1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=BIT_N}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=DIN}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=GATE1}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=VSS}
T {din and tx_en in series} 320 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MA2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l5 lab=GATE1}
C {lab_pin.sym} 580 200 0 0 {name=l6 lab=TX_EN}
C {lab_pin.sym} 620 230 0 1 {name=l7 lab=SOURCE1}
C {lab_pin.sym} 620 200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MA3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l9 lab=BIT_N}
C {lab_pin.sym} 980 200 0 0 {name=l10 lab=CAL}
C {lab_pin.sym} 1020 230 0 1 {name=l11 lab=SOURCE1}
C {lab_pin.sym} 1020 200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MA4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l13 lab=BIT_N}
C {lab_pin.sym} 1380 200 0 0 {name=l14 lab=CNT_EN}
C {lab_pin.sym} 1420 230 0 1 {name=l15 lab=SOURCE1}
C {lab_pin.sym} 1420 200 0 1 {name=l16 lab=VSS}
T {keeps the bit up until the count window ends} 1520 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MD3 l=0.5u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l17 lab=SOURCE1}
C {lab_pin.sym} 1780 200 0 0 {name=l18 lab=VBN_DLY}
C {lab_pin.sym} 1820 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l20 lab=VSS}
T {200 ua from vbn_dly} 1920 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 200 0 0 {name=MA5 l=0.45u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l21 lab=AVDD}
C {lab_pin.sym} 2180 200 0 0 {name=l22 lab=DIN}
C {lab_pin.sym} 2220 230 0 1 {name=l23 lab=GATE2}
C {lab_pin.sym} 2220 200 0 1 {name=l24 lab=AVDD}
T {three levels in series, wide for the fall edge} 2320 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 450 0 0 {name=MA6 l=0.45u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l25 lab=AVDD}
C {lab_pin.sym} 180 450 0 0 {name=l26 lab=TX_EN}
C {lab_pin.sym} 220 480 0 1 {name=l27 lab=GATE2}
C {lab_pin.sym} 220 450 0 1 {name=l28 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 450 0 0 {name=MA7 l=0.45u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l29 lab=GATE2}
C {lab_pin.sym} 580 450 0 0 {name=l30 lab=CAL}
C {lab_pin.sym} 620 480 0 1 {name=l31 lab=GATE3}
C {lab_pin.sym} 620 450 0 1 {name=l32 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 450 0 0 {name=MA8 l=0.45u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 420 0 1 {name=l33 lab=GATE3}
C {lab_pin.sym} 980 450 0 0 {name=l34 lab=CNT_EN}
C {lab_pin.sym} 1020 480 0 1 {name=l35 lab=BIT_N}
C {lab_pin.sym} 1020 450 0 1 {name=l36 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 450 0 0 {name=MD4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 420 0 1 {name=l37 lab=BIT}
C {lab_pin.sym} 1380 450 0 0 {name=l38 lab=BIT_N}
C {lab_pin.sym} 1420 480 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1420 450 0 1 {name=l40 lab=VSS}
T {judges the starved fall, same as md11} 1520 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 450 0 0 {name=MD5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 420 0 1 {name=l41 lab=AVDD}
C {lab_pin.sym} 1780 450 0 0 {name=l42 lab=BIT_N}
C {lab_pin.sym} 1820 480 0 1 {name=l43 lab=BIT}
C {lab_pin.sym} 1820 450 0 1 {name=l44 lab=AVDD}
C {sg13g2_pr/cap_cpara.sym} 2200 450 0 0 {name=CB1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2200 420 0 1 {name=l45 lab=BIT}
C {lab_pin.sym} 2200 480 0 1 {name=l46 lab=VSS}
T {wire to the hold gate} 2300 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 700 0 0 {name=MD6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l47 lab=BIT_N2}
C {lab_pin.sym} 180 700 0 0 {name=l48 lab=BIT}
C {lab_pin.sym} 220 730 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 220 700 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 700 0 0 {name=MD7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l51 lab=AVDD}
C {lab_pin.sym} 580 700 0 0 {name=l52 lab=BIT}
C {lab_pin.sym} 620 730 0 1 {name=l53 lab=BIT_N2}
C {lab_pin.sym} 620 700 0 1 {name=l54 lab=AVDD}
C {sg13g2_pr/cap_cpara.sym} 1000 700 0 0 {name=CB2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 670 0 1 {name=l55 lab=BIT_N2}
C {lab_pin.sym} 1000 730 0 1 {name=l56 lab=VSS}
T {wire to the injection gates} 1100 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 700 0 0 {name=MD8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l57 lab=AVDD}
C {lab_pin.sym} 1380 700 0 0 {name=l58 lab=BIT_N2}
C {lab_pin.sym} 1420 730 0 1 {name=l59 lab=DELAY2}
C {lab_pin.sym} 1420 700 0 1 {name=l60 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 700 0 0 {name=MD9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l61 lab=DELAY2}
C {lab_pin.sym} 1780 700 0 0 {name=l62 lab=BIT_N2}
C {lab_pin.sym} 1820 730 0 1 {name=l63 lab=SOURCE2}
C {lab_pin.sym} 1820 700 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 700 0 0 {name=MD10 l=0.5u w=72u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 670 0 1 {name=l65 lab=SOURCE2}
C {lab_pin.sym} 2180 700 0 0 {name=l66 lab=VBN_DLY}
C {lab_pin.sym} 2220 730 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 2220 700 0 1 {name=l68 lab=VSS}
T {180 ua, sized with md3 to even the two edges} 2320 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 950 0 0 {name=MD11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 920 0 1 {name=l69 lab=DELAY2_N}
C {lab_pin.sym} 180 950 0 0 {name=l70 lab=DELAY2}
C {lab_pin.sym} 220 980 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 220 950 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 950 0 0 {name=MD12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 920 0 1 {name=l73 lab=AVDD}
C {lab_pin.sym} 580 950 0 0 {name=l74 lab=DELAY2}
C {lab_pin.sym} 620 980 0 1 {name=l75 lab=DELAY2_N}
C {lab_pin.sym} 620 950 0 1 {name=l76 lab=AVDD}
C {sg13g2_pr/cap_cpara.sym} 1000 950 0 0 {name=CD1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 920 0 1 {name=l77 lab=DELAY2_N}
C {lab_pin.sym} 1000 980 0 1 {name=l78 lab=VSS}
T {wire to the drivers} 1100 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 950 0 0 {name=MO1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 920 0 1 {name=l79 lab=OSC_EN}
C {lab_pin.sym} 1380 950 0 0 {name=l80 lab=DELAY2_N}
C {lab_pin.sym} 1420 980 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1420 950 0 1 {name=l82 lab=VSS}
T {60 ff of tail switches} 1520 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 950 0 0 {name=MO2 l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 920 0 1 {name=l83 lab=AVDD}
C {lab_pin.sym} 1780 950 0 0 {name=l84 lab=DELAY2_N}
C {lab_pin.sym} 1820 980 0 1 {name=l85 lab=OSC_EN}
C {lab_pin.sym} 1820 950 0 1 {name=l86 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 950 0 0 {name=MO3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 920 0 1 {name=l87 lab=EQ}
C {lab_pin.sym} 2180 950 0 0 {name=l88 lab=DELAY2_N}
C {lab_pin.sym} 2220 980 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 2220 950 0 1 {name=l90 lab=VSS}
T {20 ff} 2320 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1200 0 0 {name=MO4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l91 lab=AVDD}
C {lab_pin.sym} 180 1200 0 0 {name=l92 lab=DELAY2_N}
C {lab_pin.sym} 220 1230 0 1 {name=l93 lab=EQ}
C {lab_pin.sym} 220 1200 0 1 {name=l94 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=MI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l95 lab=POL_N}
C {lab_pin.sym} 580 1200 0 0 {name=l96 lab=POL}
C {lab_pin.sym} 620 1230 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 620 1200 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1200 0 0 {name=MI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l99 lab=AVDD}
C {lab_pin.sym} 980 1200 0 0 {name=l100 lab=POL}
C {lab_pin.sym} 1020 1230 0 1 {name=l101 lab=POL_N}
C {lab_pin.sym} 1020 1200 0 1 {name=l102 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1200 0 0 {name=MI3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l103 lab=INJ_P}
C {lab_pin.sym} 1380 1200 0 0 {name=l104 lab=BITF_N}
C {lab_pin.sym} 1420 1230 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 1420 1200 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1200 0 0 {name=MI4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l107 lab=INJ_P}
C {lab_pin.sym} 1780 1200 0 0 {name=l108 lab=OSC_EN}
C {lab_pin.sym} 1820 1230 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 1820 1200 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1200 0 0 {name=MI5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 1 {name=l111 lab=INJ_P}
C {lab_pin.sym} 2180 1200 0 0 {name=l112 lab=POL_N}
C {lab_pin.sym} 2220 1230 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 2220 1200 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1450 0 0 {name=MI6 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1420 0 1 {name=l115 lab=AVDD}
C {lab_pin.sym} 180 1450 0 0 {name=l116 lab=BITF_N}
C {lab_pin.sym} 220 1480 0 1 {name=l117 lab=INJ_P1}
C {lab_pin.sym} 220 1450 0 1 {name=l118 lab=AVDD}
T {three pmos in series} 320 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1450 0 0 {name=MI7 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1420 0 1 {name=l119 lab=INJ_P1}
C {lab_pin.sym} 580 1450 0 0 {name=l120 lab=OSC_EN}
C {lab_pin.sym} 620 1480 0 1 {name=l121 lab=INJ_P2}
C {lab_pin.sym} 620 1450 0 1 {name=l122 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1450 0 0 {name=MI8 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1420 0 1 {name=l123 lab=INJ_P2}
C {lab_pin.sym} 980 1450 0 0 {name=l124 lab=POL_N}
C {lab_pin.sym} 1020 1480 0 1 {name=l125 lab=INJ_P}
C {lab_pin.sym} 1020 1450 0 1 {name=l126 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1450 0 0 {name=MI9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1420 0 1 {name=l127 lab=INJ_N}
C {lab_pin.sym} 1380 1450 0 0 {name=l128 lab=BITF_N}
C {lab_pin.sym} 1420 1480 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 1420 1450 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1450 0 0 {name=MI10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1420 0 1 {name=l131 lab=INJ_N}
C {lab_pin.sym} 1780 1450 0 0 {name=l132 lab=OSC_EN}
C {lab_pin.sym} 1820 1480 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 1820 1450 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1450 0 0 {name=MI11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1420 0 1 {name=l135 lab=INJ_N}
C {lab_pin.sym} 2180 1450 0 0 {name=l136 lab=POL}
C {lab_pin.sym} 2220 1480 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 2220 1450 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1700 0 0 {name=MI12 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1670 0 1 {name=l139 lab=AVDD}
C {lab_pin.sym} 180 1700 0 0 {name=l140 lab=BITF_N}
C {lab_pin.sym} 220 1730 0 1 {name=l141 lab=INJ_N1}
C {lab_pin.sym} 220 1700 0 1 {name=l142 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1700 0 0 {name=MI13 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1670 0 1 {name=l143 lab=INJ_N1}
C {lab_pin.sym} 580 1700 0 0 {name=l144 lab=OSC_EN}
C {lab_pin.sym} 620 1730 0 1 {name=l145 lab=INJ_N2}
C {lab_pin.sym} 620 1700 0 1 {name=l146 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1700 0 0 {name=MI14 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1670 0 1 {name=l147 lab=INJ_N2}
C {lab_pin.sym} 980 1700 0 0 {name=l148 lab=POL}
C {lab_pin.sym} 1020 1730 0 1 {name=l149 lab=INJ_N}
C {lab_pin.sym} 1020 1700 0 1 {name=l150 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1700 0 0 {name=MH1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1670 0 1 {name=l151 lab=AVDD}
C {lab_pin.sym} 1380 1700 0 0 {name=l152 lab=DELAY2_N}
C {lab_pin.sym} 1420 1730 0 1 {name=l153 lab=DELAY3}
C {lab_pin.sym} 1420 1700 0 1 {name=l154 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1700 0 0 {name=MH2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1670 0 1 {name=l155 lab=DELAY3}
C {lab_pin.sym} 1780 1700 0 0 {name=l156 lab=DELAY2_N}
C {lab_pin.sym} 1820 1730 0 1 {name=l157 lab=SOURCE3}
C {lab_pin.sym} 1820 1700 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1700 0 0 {name=MH3 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1670 0 1 {name=l159 lab=SOURCE3}
C {lab_pin.sym} 2180 1700 0 0 {name=l160 lab=VBN_DLY}
C {lab_pin.sym} 2220 1730 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 2220 1700 0 1 {name=l162 lab=VSS}
T {25 ua, about 1 ns with the nor} 2320 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1950 0 0 {name=MH4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1920 0 1 {name=l163 lab=HOLD_N}
C {lab_pin.sym} 180 1950 0 0 {name=l164 lab=BITF}
C {lab_pin.sym} 220 1980 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 220 1950 0 1 {name=l166 lab=VSS}
T {nor of bit and delay3} 320 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1950 0 0 {name=MH5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1920 0 1 {name=l167 lab=HOLD_N}
C {lab_pin.sym} 580 1950 0 0 {name=l168 lab=DELAY3}
C {lab_pin.sym} 620 1980 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 620 1950 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1950 0 0 {name=MH6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1920 0 1 {name=l171 lab=AVDD}
C {lab_pin.sym} 980 1950 0 0 {name=l172 lab=BITF}
C {lab_pin.sym} 1020 1980 0 1 {name=l173 lab=HOLD1}
C {lab_pin.sym} 1020 1950 0 1 {name=l174 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1950 0 0 {name=MH7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1920 0 1 {name=l175 lab=HOLD1}
C {lab_pin.sym} 1380 1950 0 0 {name=l176 lab=DELAY3}
C {lab_pin.sym} 1420 1980 0 1 {name=l177 lab=HOLD_N}
C {lab_pin.sym} 1420 1950 0 1 {name=l178 lab=AVDD}
C {sg13g2_pr/cap_cpara.sym} 1800 1950 0 0 {name=CH2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 1920 0 1 {name=l179 lab=HOLD_N}
C {lab_pin.sym} 1800 1980 0 1 {name=l180 lab=VSS}
T {wire to three drivers} 1900 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1950 0 0 {name=MH8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1920 0 1 {name=l181 lab=HOLD}
C {lab_pin.sym} 2180 1950 0 0 {name=l182 lab=HOLD_N}
C {lab_pin.sym} 2220 1980 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 2220 1950 0 1 {name=l184 lab=VSS}
T {60 ff of pull-up gates} 2320 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2200 0 0 {name=MH9 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2170 0 1 {name=l185 lab=AVDD}
C {lab_pin.sym} 180 2200 0 0 {name=l186 lab=HOLD_N}
C {lab_pin.sym} 220 2230 0 1 {name=l187 lab=HOLD}
C {lab_pin.sym} 220 2200 0 1 {name=l188 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2200 0 0 {name=MH10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2170 0 1 {name=l189 lab=WELL_HOLD}
C {lab_pin.sym} 580 2200 0 0 {name=l190 lab=HOLD_N}
C {lab_pin.sym} 620 2230 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 620 2200 0 1 {name=l192 lab=VSS}
T {10 ff} 720 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2200 0 0 {name=MH11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2170 0 1 {name=l193 lab=AVDD}
C {lab_pin.sym} 980 2200 0 0 {name=l194 lab=HOLD_N}
C {lab_pin.sym} 1020 2230 0 1 {name=l195 lab=WELL_HOLD}
C {lab_pin.sym} 1020 2200 0 1 {name=l196 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2200 0 0 {name=MH12 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2170 0 1 {name=l197 lab=DRV_EN}
C {lab_pin.sym} 1380 2200 0 0 {name=l198 lab=HOLD_N}
C {lab_pin.sym} 1420 2230 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 1420 2200 0 1 {name=l200 lab=VSS}
T {150 ff of driver tail switches} 1520 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2200 0 0 {name=MH13 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2170 0 1 {name=l201 lab=AVDD}
C {lab_pin.sym} 1780 2200 0 0 {name=l202 lab=HOLD_N}
C {lab_pin.sym} 1820 2230 0 1 {name=l203 lab=DRV_EN}
C {lab_pin.sym} 1820 2200 0 1 {name=l204 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 2200 0 0 {name=ML1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2170 0 1 {name=l205 lab=LOAD}
C {lab_pin.sym} 2180 2200 0 0 {name=l206 lab=TX_EN}
C {lab_pin.sym} 2220 2230 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 2220 2200 0 1 {name=l208 lab=VSS}
T {100 ff} 2320 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2450 0 0 {name=ML2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2420 0 1 {name=l209 lab=AVDD}
C {lab_pin.sym} 180 2450 0 0 {name=l210 lab=TX_EN}
C {lab_pin.sym} 220 2480 0 1 {name=l211 lab=LOAD}
C {lab_pin.sym} 220 2450 0 1 {name=l212 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2450 0 0 {name=MC1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2420 0 1 {name=l213 lab=AVDD}
C {lab_pin.sym} 580 2450 0 0 {name=l214 lab=CAL}
C {lab_pin.sym} 620 2480 0 1 {name=l215 lab=DELAY4}
C {lab_pin.sym} 620 2450 0 1 {name=l216 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2450 0 0 {name=MC2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2420 0 1 {name=l217 lab=DELAY4}
C {lab_pin.sym} 980 2450 0 0 {name=l218 lab=CAL}
C {lab_pin.sym} 1020 2480 0 1 {name=l219 lab=SOURCE4}
C {lab_pin.sym} 1020 2450 0 1 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2450 0 0 {name=MC3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2420 0 1 {name=l221 lab=SOURCE4}
C {lab_pin.sym} 1380 2450 0 0 {name=l222 lab=VBN_DLY}
C {lab_pin.sym} 1420 2480 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 1420 2450 0 1 {name=l224 lab=VSS}
T {10 ua} 1520 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 2450 0 0 {name=CC1 model=cap_cmim w=2.4u l=2.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 2420 0 1 {name=l225 lab=DELAY4}
C {lab_pin.sym} 1800 2480 0 1 {name=l226 lab=VSS}
T {sets about 1.3 ns with mc3} 1900 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 2450 0 0 {name=MC4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2420 0 1 {name=l227 lab=DELAY4_N}
C {lab_pin.sym} 2180 2450 0 0 {name=l228 lab=DELAY4}
C {lab_pin.sym} 2220 2480 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 2220 2450 0 1 {name=l230 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2700 0 0 {name=MC5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2670 0 1 {name=l231 lab=AVDD}
C {lab_pin.sym} 180 2700 0 0 {name=l232 lab=DELAY4}
C {lab_pin.sym} 220 2730 0 1 {name=l233 lab=DELAY4_N}
C {lab_pin.sym} 220 2700 0 1 {name=l234 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2700 0 0 {name=MC6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2670 0 1 {name=l235 lab=DELAY4_P}
C {lab_pin.sym} 580 2700 0 0 {name=l236 lab=DELAY4_N}
C {lab_pin.sym} 620 2730 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 620 2700 0 1 {name=l238 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2700 0 0 {name=MC7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2670 0 1 {name=l239 lab=AVDD}
C {lab_pin.sym} 980 2700 0 0 {name=l240 lab=DELAY4_N}
C {lab_pin.sym} 1020 2730 0 1 {name=l241 lab=DELAY4_P}
C {lab_pin.sym} 1020 2700 0 1 {name=l242 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2700 0 0 {name=MC8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2670 0 1 {name=l243 lab=AVDD}
C {lab_pin.sym} 1380 2700 0 0 {name=l244 lab=DELAY4_P}
C {lab_pin.sym} 1420 2730 0 1 {name=l245 lab=DELAY5}
C {lab_pin.sym} 1420 2700 0 1 {name=l246 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2700 0 0 {name=MC9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2670 0 1 {name=l247 lab=DELAY5}
C {lab_pin.sym} 1780 2700 0 0 {name=l248 lab=DELAY4_P}
C {lab_pin.sym} 1820 2730 0 1 {name=l249 lab=SOURCE5}
C {lab_pin.sym} 1820 2700 0 1 {name=l250 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 2700 0 0 {name=MC10 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2670 0 1 {name=l251 lab=SOURCE5}
C {lab_pin.sym} 2180 2700 0 0 {name=l252 lab=VBN_DLY}
C {lab_pin.sym} 2220 2730 0 1 {name=l253 lab=VSS}
C {lab_pin.sym} 2220 2700 0 1 {name=l254 lab=VSS}
T {same as mc3} 2320 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 2950 0 0 {name=CC2 model=cap_cmim w=2.4u l=2.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 2920 0 1 {name=l255 lab=DELAY5}
C {lab_pin.sym} 200 2980 0 1 {name=l256 lab=VSS}
T {same as cc1} 300 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2950 0 0 {name=MC11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2920 0 1 {name=l257 lab=DELAY5_N}
C {lab_pin.sym} 580 2950 0 0 {name=l258 lab=DELAY5}
C {lab_pin.sym} 620 2980 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 620 2950 0 1 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2950 0 0 {name=MC12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2920 0 1 {name=l261 lab=AVDD}
C {lab_pin.sym} 980 2950 0 0 {name=l262 lab=DELAY5}
C {lab_pin.sym} 1020 2980 0 1 {name=l263 lab=DELAY5_N}
C {lab_pin.sym} 1020 2950 0 1 {name=l264 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2950 0 0 {name=MC13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2920 0 1 {name=l265 lab=CNT_EN}
C {lab_pin.sym} 1380 2950 0 0 {name=l266 lab=DELAY5_N}
C {lab_pin.sym} 1420 2980 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 1420 2950 0 1 {name=l268 lab=VSS}
T {limiter and the bit gate} 1520 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2950 0 0 {name=MC14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2920 0 1 {name=l269 lab=AVDD}
C {lab_pin.sym} 1780 2950 0 0 {name=l270 lab=DELAY5_N}
C {lab_pin.sym} 1820 2980 0 1 {name=l271 lab=CNT_EN}
C {lab_pin.sym} 1820 2950 0 1 {name=l272 lab=AVDD}
C {sg13g2_pr/cap_cpara.sym} 2200 2950 0 0 {name=CC3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2200 2920 0 1 {name=l273 lab=CNT_EN}
C {lab_pin.sym} 2200 2980 0 1 {name=l274 lab=VSS}
T {wire to the limiter} 2300 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 3400 0 0 {name=MF1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3370 0 1 {name=l901 sig_type=std_logic lab=BITF_N}
C {lab_pin.sym} 180 3400 0 0 {name=l902 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 220 3430 0 1 {name=l903 sig_type=std_logic lab=GF1}
C {lab_pin.sym} 220 3400 0 1 {name=l904 sig_type=std_logic lab=VSS}
T {fast copy of the bit gate, unstarved} 140 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 3400 0 0 {name=MF2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 3370 0 1 {name=l905 sig_type=std_logic lab=GF1}
C {lab_pin.sym} 440 3400 0 0 {name=l906 sig_type=std_logic lab=TX_EN}
C {lab_pin.sym} 480 3430 0 1 {name=l907 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 3400 0 1 {name=l908 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 3400 0 0 {name=MF3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 3370 0 1 {name=l909 sig_type=std_logic lab=BITF_N}
C {lab_pin.sym} 700 3400 0 0 {name=l910 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 740 3430 0 1 {name=l911 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 3400 0 1 {name=l912 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 3400 0 0 {name=MF4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 3370 0 1 {name=l913 sig_type=std_logic lab=BITF_N}
C {lab_pin.sym} 960 3400 0 0 {name=l914 sig_type=std_logic lab=CNT_EN}
C {lab_pin.sym} 1000 3430 0 1 {name=l915 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 3400 0 1 {name=l916 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 3400 0 0 {name=MF5 l=0.45u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 3430 0 1 {name=l917 sig_type=std_logic lab=GF2}
C {lab_pin.sym} 1220 3400 0 0 {name=l918 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 1260 3370 0 1 {name=l919 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1260 3400 0 1 {name=l920 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 3400 0 0 {name=MF6 l=0.45u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3430 0 1 {name=l921 sig_type=std_logic lab=GF2}
C {lab_pin.sym} 1480 3400 0 0 {name=l922 sig_type=std_logic lab=TX_EN}
C {lab_pin.sym} 1520 3370 0 1 {name=l923 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1520 3400 0 1 {name=l924 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 3560 0 0 {name=MF7 l=0.45u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3590 0 1 {name=l925 sig_type=std_logic lab=GF3}
C {lab_pin.sym} 180 3560 0 0 {name=l926 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 220 3530 0 1 {name=l927 sig_type=std_logic lab=GF2}
C {lab_pin.sym} 220 3560 0 1 {name=l928 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 3560 0 0 {name=MF8 l=0.45u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 3590 0 1 {name=l929 sig_type=std_logic lab=BITF_N}
C {lab_pin.sym} 440 3560 0 0 {name=l930 sig_type=std_logic lab=CNT_EN}
C {lab_pin.sym} 480 3530 0 1 {name=l931 sig_type=std_logic lab=GF3}
C {lab_pin.sym} 480 3560 0 1 {name=l932 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 3560 0 0 {name=MF9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 3530 0 1 {name=l933 sig_type=std_logic lab=BITF}
C {lab_pin.sym} 700 3560 0 0 {name=l934 sig_type=std_logic lab=BITF_N}
C {lab_pin.sym} 740 3590 0 1 {name=l935 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 3560 0 1 {name=l936 sig_type=std_logic lab=VSS}
T {hold, drive and injection start with the bit} 660 3600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 3560 0 0 {name=MF10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 3590 0 1 {name=l937 sig_type=std_logic lab=BITF}
C {lab_pin.sym} 960 3560 0 0 {name=l938 sig_type=std_logic lab=BITF_N}
C {lab_pin.sym} 1000 3530 0 1 {name=l939 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1000 3560 0 1 {name=l940 sig_type=std_logic lab=AVDD}
C {ipin.sym} 0 -1040 0 0 {name=p1 lab=DIN}
C {ipin.sym} 0 -1000 0 0 {name=p2 lab=POL}
C {ipin.sym} 0 -960 0 0 {name=p3 lab=CAL}
C {ipin.sym} 0 -920 0 0 {name=p4 lab=TX_EN}
C {ipin.sym} 0 -880 0 0 {name=p5 lab=VBN_DLY}
C {opin.sym} 0 -840 0 0 {name=p6 lab=OSC_EN}
C {opin.sym} 0 -800 0 0 {name=p7 lab=HOLD}
C {opin.sym} 0 -760 0 0 {name=p8 lab=EQ}
C {opin.sym} 0 -720 0 0 {name=p9 lab=INJ_P}
C {opin.sym} 0 -680 0 0 {name=p10 lab=INJ_N}
C {opin.sym} 0 -640 0 0 {name=p11 lab=WELL_HOLD}
C {opin.sym} 0 -600 0 0 {name=p12 lab=DRV_EN}
C {opin.sym} 0 -560 0 0 {name=p13 lab=LOAD}
C {opin.sym} 0 -520 0 0 {name=p14 lab=CNT_EN}
C {iopin.sym} 0 -480 0 0 {name=p15 lab=AVDD}
C {iopin.sym} 0 -440 0 0 {name=p16 lab=VSS}
