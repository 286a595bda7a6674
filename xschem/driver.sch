v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MI1p l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=EN_N}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=DRV_EN}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=AVDD}
T {enable complement for divider switch} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MI1n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=EN_N}
C {lab_pin.sym} 620 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l7 lab=DRV_EN}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MI2p l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 1020 30 0 1 {name=l10 lab=LOAD_N}
C {lab_pin.sym} 980 0 0 0 {name=l11 lab=LOAD}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=AVDD}
T {load complement for sink switches} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MI2n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l13 lab=LOAD_N}
C {lab_pin.sym} 1420 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1380 0 0 0 {name=l15 lab=LOAD}
C {lab_pin.sym} 1420 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MA0pa l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l17 lab=AVDD}
C {lab_pin.sym} 1820 30 0 1 {name=l18 lab=E0_N}
C {lab_pin.sym} 1780 0 0 0 {name=l19 lab=DRV_EN}
C {lab_pin.sym} 1820 0 0 1 {name=l20 lab=AVDD}
T {unit 1 enable} 1860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 0 0 0 {name=MA0pb l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l21 lab=AVDD}
C {lab_pin.sym} 2220 30 0 1 {name=l22 lab=E0_N}
C {lab_pin.sym} 2180 0 0 0 {name=l23 lab=G0}
C {lab_pin.sym} 2220 0 0 1 {name=l24 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 250 0 0 {name=MA0na l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l25 lab=E0_N}
C {lab_pin.sym} 220 280 0 1 {name=l26 lab=ma0_x}
C {lab_pin.sym} 180 250 0 0 {name=l27 lab=DRV_EN}
C {lab_pin.sym} 220 250 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=MA0nb l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l29 lab=ma0_x}
C {lab_pin.sym} 620 280 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 580 250 0 0 {name=l31 lab=G0}
C {lab_pin.sym} 620 250 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 250 0 0 {name=MB0p l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l33 lab=AVDD}
C {lab_pin.sym} 1020 280 0 1 {name=l34 lab=E0}
C {lab_pin.sym} 980 250 0 0 {name=l35 lab=E0_N}
C {lab_pin.sym} 1020 250 0 1 {name=l36 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 250 0 0 {name=MB0n l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 220 0 1 {name=l37 lab=E0}
C {lab_pin.sym} 1420 280 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1380 250 0 0 {name=l39 lab=E0_N}
C {lab_pin.sym} 1420 250 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 250 0 0 {name=MA1pa l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l41 lab=AVDD}
C {lab_pin.sym} 1820 280 0 1 {name=l42 lab=E1_N}
C {lab_pin.sym} 1780 250 0 0 {name=l43 lab=DRV_EN}
C {lab_pin.sym} 1820 250 0 1 {name=l44 lab=AVDD}
T {unit 2 enable} 1860 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 250 0 0 {name=MA1pb l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 220 0 1 {name=l45 lab=AVDD}
C {lab_pin.sym} 2220 280 0 1 {name=l46 lab=E1_N}
C {lab_pin.sym} 2180 250 0 0 {name=l47 lab=G1}
C {lab_pin.sym} 2220 250 0 1 {name=l48 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 500 0 0 {name=MA1na l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l49 lab=E1_N}
C {lab_pin.sym} 220 530 0 1 {name=l50 lab=ma1_x}
C {lab_pin.sym} 180 500 0 0 {name=l51 lab=DRV_EN}
C {lab_pin.sym} 220 500 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=MA1nb l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l53 lab=ma1_x}
C {lab_pin.sym} 620 530 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 580 500 0 0 {name=l55 lab=G1}
C {lab_pin.sym} 620 500 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 500 0 0 {name=MB1p l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l57 lab=AVDD}
C {lab_pin.sym} 1020 530 0 1 {name=l58 lab=E1}
C {lab_pin.sym} 980 500 0 0 {name=l59 lab=E1_N}
C {lab_pin.sym} 1020 500 0 1 {name=l60 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 500 0 0 {name=MB1n l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l61 lab=E1}
C {lab_pin.sym} 1420 530 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1380 500 0 0 {name=l63 lab=E1_N}
C {lab_pin.sym} 1420 500 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 500 0 0 {name=MA2pa l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l65 lab=AVDD}
C {lab_pin.sym} 1820 530 0 1 {name=l66 lab=E2_N}
C {lab_pin.sym} 1780 500 0 0 {name=l67 lab=DRV_EN}
C {lab_pin.sym} 1820 500 0 1 {name=l68 lab=AVDD}
T {unit 4 enable} 1860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 500 0 0 {name=MA2pb l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 470 0 1 {name=l69 lab=AVDD}
C {lab_pin.sym} 2220 530 0 1 {name=l70 lab=E2_N}
C {lab_pin.sym} 2180 500 0 0 {name=l71 lab=G2}
C {lab_pin.sym} 2220 500 0 1 {name=l72 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 750 0 0 {name=MA2na l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 720 0 1 {name=l73 lab=E2_N}
C {lab_pin.sym} 220 780 0 1 {name=l74 lab=ma2_x}
C {lab_pin.sym} 180 750 0 0 {name=l75 lab=DRV_EN}
C {lab_pin.sym} 220 750 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 750 0 0 {name=MA2nb l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l77 lab=ma2_x}
C {lab_pin.sym} 620 780 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 580 750 0 0 {name=l79 lab=G2}
C {lab_pin.sym} 620 750 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 750 0 0 {name=MB2p l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 720 0 1 {name=l81 lab=AVDD}
C {lab_pin.sym} 1020 780 0 1 {name=l82 lab=E2}
C {lab_pin.sym} 980 750 0 0 {name=l83 lab=E2_N}
C {lab_pin.sym} 1020 750 0 1 {name=l84 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 750 0 0 {name=MB2n l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 720 0 1 {name=l85 lab=E2}
C {lab_pin.sym} 1420 780 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1380 750 0 0 {name=l87 lab=E2_N}
C {lab_pin.sym} 1420 750 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 750 0 0 {name=MT0 l=0.5u w=134u ng=67 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 720 0 1 {name=l89 lab=T0}
C {lab_pin.sym} 1820 780 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1780 750 0 0 {name=l91 lab=VBN}
C {lab_pin.sym} 1820 750 0 1 {name=l92 lab=VSS}
T {unit, 2.5 ua per um} 1860 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 750 0 0 {name=MS0 l=0.45u w=30u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 720 0 1 {name=l93 lab=TAIL}
C {lab_pin.sym} 2220 780 0 1 {name=l94 lab=T0}
C {lab_pin.sym} 2180 750 0 0 {name=l95 lab=DRV_EN}
C {lab_pin.sym} 2220 750 0 1 {name=l96 lab=VSS}
T {series switch, vbn sees no step} 2260 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=MT1 l=0.5u w=134u ng=67 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l97 lab=T1}
C {lab_pin.sym} 220 1030 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 180 1000 0 0 {name=l99 lab=VBN}
C {lab_pin.sym} 220 1000 0 1 {name=l100 lab=VSS}
T {1 unit} 260 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MS1 l=0.45u w=30u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l101 lab=TAIL}
C {lab_pin.sym} 620 1030 0 1 {name=l102 lab=T1}
C {lab_pin.sym} 580 1000 0 0 {name=l103 lab=E0}
C {lab_pin.sym} 620 1000 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1000 0 0 {name=MT2 l=0.5u w=134u ng=67 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l105 lab=T2}
C {lab_pin.sym} 1020 1030 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 980 1000 0 0 {name=l107 lab=VBN}
C {lab_pin.sym} 1020 1000 0 1 {name=l108 lab=VSS}
T {2 units} 1060 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1000 0 0 {name=MS2 l=0.45u w=30u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l109 lab=TAIL}
C {lab_pin.sym} 1420 1030 0 1 {name=l110 lab=T2}
C {lab_pin.sym} 1380 1000 0 0 {name=l111 lab=E1}
C {lab_pin.sym} 1420 1000 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1000 0 0 {name=MT3 l=0.5u w=134u ng=67 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l113 lab=T3}
C {lab_pin.sym} 1820 1030 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 1780 1000 0 0 {name=l115 lab=VBN}
C {lab_pin.sym} 1820 1000 0 1 {name=l116 lab=VSS}
T {4 units} 1860 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1000 0 0 {name=MS3 l=0.45u w=30u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 970 0 1 {name=l117 lab=TAIL}
C {lab_pin.sym} 2220 1030 0 1 {name=l118 lab=T3}
C {lab_pin.sym} 2180 1000 0 0 {name=l119 lab=E2}
C {lab_pin.sym} 2220 1000 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1250 0 0 {name=M1 l=0.45u w=36u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1220 0 1 {name=l121 lab=DA}
C {lab_pin.sym} 220 1280 0 1 {name=l122 lab=TAIL}
C {lab_pin.sym} 180 1250 0 0 {name=l123 lab=INP}
C {lab_pin.sym} 220 1250 0 1 {name=l124 lab=VSS}
T {pair, switched by the oscillator} 260 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1250 0 0 {name=M2 l=0.45u w=36u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1220 0 1 {name=l125 lab=DB}
C {lab_pin.sym} 620 1280 0 1 {name=l126 lab=TAIL}
C {lab_pin.sym} 580 1250 0 0 {name=l127 lab=INN}
C {lab_pin.sym} 620 1250 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1250 0 0 {name=MPA l=0.4u w=90u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1220 0 1 {name=l129 lab=AVDD}
C {lab_pin.sym} 1020 1280 0 1 {name=l130 lab=DA}
C {lab_pin.sym} 980 1250 0 0 {name=l131 lab=DA}
C {lab_pin.sym} 1020 1250 0 1 {name=l132 lab=AVDD}
T {diode, high overdrive} 1060 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1250 0 0 {name=MPAO l=0.4u w=204u ng=17 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1220 0 1 {name=l133 lab=AVDD}
C {lab_pin.sym} 1420 1280 0 1 {name=l134 lab=PA}
C {lab_pin.sym} 1380 1250 0 0 {name=l135 lab=DA}
C {lab_pin.sym} 1420 1250 0 1 {name=l136 lab=AVDD}
T {source mirror x2.27, peak 3 mA with margin} 1460 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1250 0 0 {name=MPAS l=0.4u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1220 0 1 {name=l137 lab=PA}
C {lab_pin.sym} 1820 1280 0 1 {name=l138 lab=ANTP}
C {lab_pin.sym} 1780 1250 0 0 {name=l139 lab=LOAD}
C {lab_pin.sym} 1820 1250 0 1 {name=l140 lab=AVDD}
T {off while load} 1860 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1250 0 0 {name=MPAC l=0.4u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1220 0 1 {name=l141 lab=AVDD}
C {lab_pin.sym} 2220 1280 0 1 {name=l142 lab=NA}
C {lab_pin.sym} 2180 1250 0 0 {name=l143 lab=DA}
C {lab_pin.sym} 2220 1250 0 1 {name=l144 lab=AVDD}
T {copy for the sink diode} 2260 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1500 0 0 {name=MPAR l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l145 lab=AVDD}
C {lab_pin.sym} 220 1530 0 1 {name=l146 lab=DA}
C {lab_pin.sym} 180 1500 0 0 {name=l147 lab=DRV_EN}
C {lab_pin.sym} 220 1500 0 1 {name=l148 lab=AVDD}
T {ends the pulse cleanly} 260 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1500 0 0 {name=MPB l=0.4u w=90u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l149 lab=AVDD}
C {lab_pin.sym} 620 1530 0 1 {name=l150 lab=DB}
C {lab_pin.sym} 580 1500 0 0 {name=l151 lab=DB}
C {lab_pin.sym} 620 1500 0 1 {name=l152 lab=AVDD}
T {diode, high overdrive} 660 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1500 0 0 {name=MPBO l=0.4u w=204u ng=17 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 1 {name=l153 lab=AVDD}
C {lab_pin.sym} 1020 1530 0 1 {name=l154 lab=PB}
C {lab_pin.sym} 980 1500 0 0 {name=l155 lab=DB}
C {lab_pin.sym} 1020 1500 0 1 {name=l156 lab=AVDD}
T {source mirror x2.27, peak 3 mA with margin} 1060 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1500 0 0 {name=MPBS l=0.4u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 1 {name=l157 lab=PB}
C {lab_pin.sym} 1420 1530 0 1 {name=l158 lab=ANTN}
C {lab_pin.sym} 1380 1500 0 0 {name=l159 lab=LOAD}
C {lab_pin.sym} 1420 1500 0 1 {name=l160 lab=AVDD}
T {off while load} 1460 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1500 0 0 {name=MPBC l=0.4u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 1 {name=l161 lab=AVDD}
C {lab_pin.sym} 1820 1530 0 1 {name=l162 lab=NB}
C {lab_pin.sym} 1780 1500 0 0 {name=l163 lab=DB}
C {lab_pin.sym} 1820 1500 0 1 {name=l164 lab=AVDD}
T {copy for the sink diode} 1860 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1500 0 0 {name=MPBR l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1470 0 1 {name=l165 lab=AVDD}
C {lab_pin.sym} 2220 1530 0 1 {name=l166 lab=DB}
C {lab_pin.sym} 2180 1500 0 0 {name=l167 lab=DRV_EN}
C {lab_pin.sym} 2220 1500 0 1 {name=l168 lab=AVDD}
T {ends the pulse cleanly} 2260 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1750 0 0 {name=MNA l=0.45u w=15u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1720 0 1 {name=l169 lab=NA}
C {lab_pin.sym} 220 1780 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 180 1750 0 0 {name=l171 lab=NA}
C {lab_pin.sym} 220 1750 0 1 {name=l172 lab=VSS}
T {sink diode} 260 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1750 0 0 {name=MNAO l=0.45u w=51u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1720 0 1 {name=l173 lab=QA}
C {lab_pin.sym} 620 1780 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 580 1750 0 0 {name=l175 lab=NA}
C {lab_pin.sym} 620 1750 0 1 {name=l176 lab=VSS}
T {sink mirror x3.4, matches the source side} 660 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1750 0 0 {name=MNAS l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1720 0 1 {name=l177 lab=ANTN}
C {lab_pin.sym} 1020 1780 0 1 {name=l178 lab=QA}
C {lab_pin.sym} 980 1750 0 0 {name=l179 lab=LOAD_N}
C {lab_pin.sym} 1020 1750 0 1 {name=l180 lab=VSS}
T {off while load} 1060 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1750 0 0 {name=MNAR l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1720 0 1 {name=l181 lab=NA}
C {lab_pin.sym} 1420 1780 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 1380 1750 0 0 {name=l183 lab=EN_N}
C {lab_pin.sym} 1420 1750 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1750 0 0 {name=MNB l=0.45u w=15u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1720 0 1 {name=l185 lab=NB}
C {lab_pin.sym} 1820 1780 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 1780 1750 0 0 {name=l187 lab=NB}
C {lab_pin.sym} 1820 1750 0 1 {name=l188 lab=VSS}
T {sink diode} 1860 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1750 0 0 {name=MNBO l=0.45u w=51u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1720 0 1 {name=l189 lab=QB}
C {lab_pin.sym} 2220 1780 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 2180 1750 0 0 {name=l191 lab=NB}
C {lab_pin.sym} 2220 1750 0 1 {name=l192 lab=VSS}
T {sink mirror x3.4, matches the source side} 2260 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2000 0 0 {name=MNBS l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 1 {name=l193 lab=ANTP}
C {lab_pin.sym} 220 2030 0 1 {name=l194 lab=QB}
C {lab_pin.sym} 180 2000 0 0 {name=l195 lab=LOAD_N}
C {lab_pin.sym} 220 2000 0 1 {name=l196 lab=VSS}
T {off while load} 260 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2000 0 0 {name=MNBR l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1970 0 1 {name=l197 lab=NB}
C {lab_pin.sym} 620 2030 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 580 2000 0 0 {name=l199 lab=EN_N}
C {lab_pin.sym} 620 2000 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 2000 0 0 {name=RCP w=1u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1970 0 1 {name=l201 lab=ANTP}
C {lab_pin.sym} 1000 2030 0 1 {name=l202 lab=MID}
T {common-mode resistors} 1060 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 2000 0 0 {name=RCN w=1u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1970 0 1 {name=l203 lab=ANTN}
C {lab_pin.sym} 1400 2030 0 1 {name=l204 lab=MID}
C {sg13g2_pr/cap_cmim.sym} 1800 2000 0 0 {name=CM model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1970 0 1 {name=l205 lab=MID}
C {lab_pin.sym} 1800 2030 0 1 {name=l206 lab=VSS}
T {mid-rail decoupling} 1860 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 2000 0 0 {name=MMP l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1970 0 1 {name=l207 lab=AVDD}
C {lab_pin.sym} 2220 2030 0 1 {name=l208 lab=RT}
C {lab_pin.sym} 2180 2000 0 0 {name=l209 lab=EN_N}
C {lab_pin.sym} 2220 2000 0 1 {name=l210 lab=AVDD}
T {divider on only with drv_en} 2260 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 2250 0 0 {name=RDT w=1u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2220 0 1 {name=l211 lab=RT}
C {lab_pin.sym} 200 2280 0 1 {name=l212 lab=MID}
T {mid-rail divider, set low for the pmos headroom} 260 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 2250 0 0 {name=RDB w=1u l=11u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2220 0 1 {name=l213 lab=MID}
C {lab_pin.sym} 600 2280 0 1 {name=l214 lab=RB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2250 0 0 {name=MMN l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2220 0 1 {name=l215 lab=RB}
C {lab_pin.sym} 1020 2280 0 1 {name=l216 lab=VSS}
C {lab_pin.sym} 980 2250 0 0 {name=l217 lab=DRV_EN}
C {lab_pin.sym} 1020 2250 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 2250 0 0 {name=CWDA model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 2220 0 1 {name=l219 lab=DA}
C {lab_pin.sym} 1400 2280 0 1 {name=l220 lab=VSS}
T {wire load estimate} 1460 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 2250 0 0 {name=CWDB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 2220 0 1 {name=l221 lab=DB}
C {lab_pin.sym} 1800 2280 0 1 {name=l222 lab=VSS}
T {wire load estimate} 1860 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 2250 0 0 {name=CWNA model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2200 2220 0 1 {name=l223 lab=NA}
C {lab_pin.sym} 2200 2280 0 1 {name=l224 lab=VSS}
T {wire load estimate} 2260 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 2500 0 0 {name=CWNB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 2470 0 1 {name=l225 lab=NB}
C {lab_pin.sym} 200 2530 0 1 {name=l226 lab=VSS}
T {wire load estimate} 260 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 2500 0 0 {name=CWTAIL model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 2470 0 1 {name=l227 lab=TAIL}
C {lab_pin.sym} 600 2530 0 1 {name=l228 lab=VSS}
T {wire load estimate} 660 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2500 0 0 {name=CWANTP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 2470 0 1 {name=l229 lab=ANTP}
C {lab_pin.sym} 1000 2530 0 1 {name=l230 lab=VSS}
T {wire load estimate} 1060 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 2500 0 0 {name=CWANTN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 2470 0 1 {name=l231 lab=ANTN}
C {lab_pin.sym} 1400 2530 0 1 {name=l232 lab=VSS}
T {wire load estimate} 1460 2540 0 0 0.2 0.2 {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} 0 -360 0 0 {name=p2 lab=INN}
C {ipin.sym} 0 -320 0 0 {name=p3 lab=DRV_EN}
C {ipin.sym} 0 -280 0 0 {name=p4 lab=LOAD}
C {ipin.sym} 0 -240 0 0 {name=p5 lab=G2}
C {ipin.sym} 0 -200 0 0 {name=p6 lab=G1}
C {ipin.sym} 0 -160 0 0 {name=p7 lab=G0}
C {ipin.sym} 0 -120 0 0 {name=p8 lab=VBN}
C {opin.sym} 0 -80 0 0 {name=p9 lab=ANTP}
C {opin.sym} 0 -40 0 0 {name=p10 lab=ANTN}
C {iopin.sym} 0 0 0 0 {name=p11 lab=AVDD}
C {iopin.sym} 0 40 0 0 {name=p12 lab=VSS}
