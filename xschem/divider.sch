v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MP01 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=DVDD}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=STATE0}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=TOP0}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=DVDD}
T {input stage, samples the inverse of state} 320 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MP02 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l5 lab=TOP0}
C {lab_pin.sym} 580 200 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 620 230 0 1 {name=l7 lab=SAMPLE0}
C {lab_pin.sym} 620 200 0 1 {name=l8 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MN01 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l9 lab=SAMPLE0}
C {lab_pin.sym} 980 200 0 0 {name=l10 lab=STATE0}
C {lab_pin.sym} 1020 230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MP03 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l13 lab=DVDD}
C {lab_pin.sym} 1380 200 0 0 {name=l14 lab=RST}
C {lab_pin.sym} 1420 230 0 1 {name=l15 lab=GUARD0}
C {lab_pin.sym} 1420 200 0 1 {name=l16 lab=DVDD}
T {blocks the precharge during reset} 1520 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MP04 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l17 lab=GUARD0}
C {lab_pin.sym} 1780 200 0 0 {name=l18 lab=CLK}
C {lab_pin.sym} 1820 230 0 1 {name=l19 lab=EVAL0}
C {lab_pin.sym} 1820 200 0 1 {name=l20 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=MN02 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l21 lab=EVAL0}
C {lab_pin.sym} 2180 200 0 0 {name=l22 lab=SAMPLE0}
C {lab_pin.sym} 2220 230 0 1 {name=l23 lab=FOOT0}
C {lab_pin.sym} 2220 200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 450 0 0 {name=MN03 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l25 lab=FOOT0}
C {lab_pin.sym} 180 450 0 0 {name=l26 lab=CLK}
C {lab_pin.sym} 220 480 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 220 450 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=MN04 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l29 lab=EVAL0}
C {lab_pin.sym} 580 450 0 0 {name=l30 lab=RST}
C {lab_pin.sym} 620 480 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 450 0 1 {name=l32 lab=VSS}
T {static reset, forces state high} 720 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 450 0 0 {name=MP05 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 420 0 1 {name=l33 lab=DVDD}
C {lab_pin.sym} 980 450 0 0 {name=l34 lab=EVAL0}
C {lab_pin.sym} 1020 480 0 1 {name=l35 lab=STATE0}
C {lab_pin.sym} 1020 450 0 1 {name=l36 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 450 0 0 {name=MN05 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 420 0 1 {name=l37 lab=STATE0}
C {lab_pin.sym} 1380 450 0 0 {name=l38 lab=EVAL0}
C {lab_pin.sym} 1420 480 0 1 {name=l39 lab=LATCH0}
C {lab_pin.sym} 1420 450 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 450 0 0 {name=MN06 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 420 0 1 {name=l41 lab=LATCH0}
C {lab_pin.sym} 1780 450 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 1820 480 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1820 450 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 450 0 0 {name=MP06 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 420 0 1 {name=l45 lab=DVDD}
C {lab_pin.sym} 2180 450 0 0 {name=l46 lab=STATE0}
C {lab_pin.sym} 2220 480 0 1 {name=l47 lab=Q0}
C {lab_pin.sym} 2220 450 0 1 {name=l48 lab=DVDD}
T {output buffer, q is the inverse of state} 2320 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MN07 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l49 lab=Q0}
C {lab_pin.sym} 180 700 0 0 {name=l50 lab=STATE0}
C {lab_pin.sym} 220 730 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 220 700 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 700 0 0 {name=MP11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l53 lab=DVDD}
C {lab_pin.sym} 580 700 0 0 {name=l54 lab=STATE1}
C {lab_pin.sym} 620 730 0 1 {name=l55 lab=TOP1}
C {lab_pin.sym} 620 700 0 1 {name=l56 lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 700 0 0 {name=MP12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l57 lab=TOP1}
C {lab_pin.sym} 980 700 0 0 {name=l58 lab=STATE0}
C {lab_pin.sym} 1020 730 0 1 {name=l59 lab=SAMPLE1}
C {lab_pin.sym} 1020 700 0 1 {name=l60 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=MN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l61 lab=SAMPLE1}
C {lab_pin.sym} 1380 700 0 0 {name=l62 lab=STATE1}
C {lab_pin.sym} 1420 730 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1420 700 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 700 0 0 {name=MP13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l65 lab=DVDD}
C {lab_pin.sym} 1780 700 0 0 {name=l66 lab=RST}
C {lab_pin.sym} 1820 730 0 1 {name=l67 lab=GUARD1}
C {lab_pin.sym} 1820 700 0 1 {name=l68 lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 700 0 0 {name=MP14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 670 0 1 {name=l69 lab=GUARD1}
C {lab_pin.sym} 2180 700 0 0 {name=l70 lab=STATE0}
C {lab_pin.sym} 2220 730 0 1 {name=l71 lab=EVAL1}
C {lab_pin.sym} 2220 700 0 1 {name=l72 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 950 0 0 {name=MN12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 920 0 1 {name=l73 lab=EVAL1}
C {lab_pin.sym} 180 950 0 0 {name=l74 lab=SAMPLE1}
C {lab_pin.sym} 220 980 0 1 {name=l75 lab=FOOT1}
C {lab_pin.sym} 220 950 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 950 0 0 {name=MN13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 920 0 1 {name=l77 lab=FOOT1}
C {lab_pin.sym} 580 950 0 0 {name=l78 lab=STATE0}
C {lab_pin.sym} 620 980 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 620 950 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 950 0 0 {name=MN14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 920 0 1 {name=l81 lab=EVAL1}
C {lab_pin.sym} 980 950 0 0 {name=l82 lab=RST}
C {lab_pin.sym} 1020 980 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1020 950 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 950 0 0 {name=MP15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 920 0 1 {name=l85 lab=DVDD}
C {lab_pin.sym} 1380 950 0 0 {name=l86 lab=EVAL1}
C {lab_pin.sym} 1420 980 0 1 {name=l87 lab=STATE1}
C {lab_pin.sym} 1420 950 0 1 {name=l88 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 950 0 0 {name=MN15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 920 0 1 {name=l89 lab=STATE1}
C {lab_pin.sym} 1780 950 0 0 {name=l90 lab=EVAL1}
C {lab_pin.sym} 1820 980 0 1 {name=l91 lab=LATCH1}
C {lab_pin.sym} 1820 950 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 950 0 0 {name=MN16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 920 0 1 {name=l93 lab=LATCH1}
C {lab_pin.sym} 2180 950 0 0 {name=l94 lab=STATE0}
C {lab_pin.sym} 2220 980 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2220 950 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MP16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l97 lab=DVDD}
C {lab_pin.sym} 180 1200 0 0 {name=l98 lab=STATE1}
C {lab_pin.sym} 220 1230 0 1 {name=l99 lab=Q1}
C {lab_pin.sym} 220 1200 0 1 {name=l100 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MN17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l101 lab=Q1}
C {lab_pin.sym} 580 1200 0 0 {name=l102 lab=STATE1}
C {lab_pin.sym} 620 1230 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 620 1200 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MP21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l105 lab=DVDD}
C {lab_pin.sym} 980 1200 0 0 {name=l106 lab=STATE2}
C {lab_pin.sym} 1020 1230 0 1 {name=l107 lab=TOP2}
C {lab_pin.sym} 1020 1200 0 1 {name=l108 lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MP22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l109 lab=TOP2}
C {lab_pin.sym} 1380 1200 0 0 {name=l110 lab=STATE1}
C {lab_pin.sym} 1420 1230 0 1 {name=l111 lab=SAMPLE2}
C {lab_pin.sym} 1420 1200 0 1 {name=l112 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MN21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l113 lab=SAMPLE2}
C {lab_pin.sym} 1780 1200 0 0 {name=l114 lab=STATE2}
C {lab_pin.sym} 1820 1230 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1820 1200 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1200 0 0 {name=MP23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 1 {name=l117 lab=DVDD}
C {lab_pin.sym} 2180 1200 0 0 {name=l118 lab=RST}
C {lab_pin.sym} 2220 1230 0 1 {name=l119 lab=GUARD2}
C {lab_pin.sym} 2220 1200 0 1 {name=l120 lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1450 0 0 {name=MP24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1420 0 1 {name=l121 lab=GUARD2}
C {lab_pin.sym} 180 1450 0 0 {name=l122 lab=STATE1}
C {lab_pin.sym} 220 1480 0 1 {name=l123 lab=EVAL2}
C {lab_pin.sym} 220 1450 0 1 {name=l124 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1450 0 0 {name=MN22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1420 0 1 {name=l125 lab=EVAL2}
C {lab_pin.sym} 580 1450 0 0 {name=l126 lab=SAMPLE2}
C {lab_pin.sym} 620 1480 0 1 {name=l127 lab=FOOT2}
C {lab_pin.sym} 620 1450 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1450 0 0 {name=MN23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1420 0 1 {name=l129 lab=FOOT2}
C {lab_pin.sym} 980 1450 0 0 {name=l130 lab=STATE1}
C {lab_pin.sym} 1020 1480 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1020 1450 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1450 0 0 {name=MN24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1420 0 1 {name=l133 lab=EVAL2}
C {lab_pin.sym} 1380 1450 0 0 {name=l134 lab=RST}
C {lab_pin.sym} 1420 1480 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1420 1450 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1450 0 0 {name=MP25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1420 0 1 {name=l137 lab=DVDD}
C {lab_pin.sym} 1780 1450 0 0 {name=l138 lab=EVAL2}
C {lab_pin.sym} 1820 1480 0 1 {name=l139 lab=STATE2}
C {lab_pin.sym} 1820 1450 0 1 {name=l140 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1450 0 0 {name=MN25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1420 0 1 {name=l141 lab=STATE2}
C {lab_pin.sym} 2180 1450 0 0 {name=l142 lab=EVAL2}
C {lab_pin.sym} 2220 1480 0 1 {name=l143 lab=LATCH2}
C {lab_pin.sym} 2220 1450 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1700 0 0 {name=MN26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1670 0 1 {name=l145 lab=LATCH2}
C {lab_pin.sym} 180 1700 0 0 {name=l146 lab=STATE1}
C {lab_pin.sym} 220 1730 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 220 1700 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1700 0 0 {name=MP26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1670 0 1 {name=l149 lab=DVDD}
C {lab_pin.sym} 580 1700 0 0 {name=l150 lab=STATE2}
C {lab_pin.sym} 620 1730 0 1 {name=l151 lab=Q2}
C {lab_pin.sym} 620 1700 0 1 {name=l152 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1700 0 0 {name=MN27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1670 0 1 {name=l153 lab=Q2}
C {lab_pin.sym} 980 1700 0 0 {name=l154 lab=STATE2}
C {lab_pin.sym} 1020 1730 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 1020 1700 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1700 0 0 {name=MP31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1670 0 1 {name=l157 lab=DVDD}
C {lab_pin.sym} 1380 1700 0 0 {name=l158 lab=STATE3}
C {lab_pin.sym} 1420 1730 0 1 {name=l159 lab=TOP3}
C {lab_pin.sym} 1420 1700 0 1 {name=l160 lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1700 0 0 {name=MP32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1670 0 1 {name=l161 lab=TOP3}
C {lab_pin.sym} 1780 1700 0 0 {name=l162 lab=STATE2}
C {lab_pin.sym} 1820 1730 0 1 {name=l163 lab=SAMPLE3}
C {lab_pin.sym} 1820 1700 0 1 {name=l164 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1700 0 0 {name=MN31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1670 0 1 {name=l165 lab=SAMPLE3}
C {lab_pin.sym} 2180 1700 0 0 {name=l166 lab=STATE3}
C {lab_pin.sym} 2220 1730 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 2220 1700 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1950 0 0 {name=MP33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1920 0 1 {name=l169 lab=DVDD}
C {lab_pin.sym} 180 1950 0 0 {name=l170 lab=RST}
C {lab_pin.sym} 220 1980 0 1 {name=l171 lab=GUARD3}
C {lab_pin.sym} 220 1950 0 1 {name=l172 lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1950 0 0 {name=MP34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1920 0 1 {name=l173 lab=GUARD3}
C {lab_pin.sym} 580 1950 0 0 {name=l174 lab=STATE2}
C {lab_pin.sym} 620 1980 0 1 {name=l175 lab=EVAL3}
C {lab_pin.sym} 620 1950 0 1 {name=l176 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1950 0 0 {name=MN32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1920 0 1 {name=l177 lab=EVAL3}
C {lab_pin.sym} 980 1950 0 0 {name=l178 lab=SAMPLE3}
C {lab_pin.sym} 1020 1980 0 1 {name=l179 lab=FOOT3}
C {lab_pin.sym} 1020 1950 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1950 0 0 {name=MN33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1920 0 1 {name=l181 lab=FOOT3}
C {lab_pin.sym} 1380 1950 0 0 {name=l182 lab=STATE2}
C {lab_pin.sym} 1420 1980 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1420 1950 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1950 0 0 {name=MN34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1920 0 1 {name=l185 lab=EVAL3}
C {lab_pin.sym} 1780 1950 0 0 {name=l186 lab=RST}
C {lab_pin.sym} 1820 1980 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 1820 1950 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1950 0 0 {name=MP35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1920 0 1 {name=l189 lab=DVDD}
C {lab_pin.sym} 2180 1950 0 0 {name=l190 lab=EVAL3}
C {lab_pin.sym} 2220 1980 0 1 {name=l191 lab=STATE3}
C {lab_pin.sym} 2220 1950 0 1 {name=l192 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2200 0 0 {name=MN35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2170 0 1 {name=l193 lab=STATE3}
C {lab_pin.sym} 180 2200 0 0 {name=l194 lab=EVAL3}
C {lab_pin.sym} 220 2230 0 1 {name=l195 lab=LATCH3}
C {lab_pin.sym} 220 2200 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2200 0 0 {name=MN36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2170 0 1 {name=l197 lab=LATCH3}
C {lab_pin.sym} 580 2200 0 0 {name=l198 lab=STATE2}
C {lab_pin.sym} 620 2230 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 620 2200 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2200 0 0 {name=MP36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2170 0 1 {name=l201 lab=DVDD}
C {lab_pin.sym} 980 2200 0 0 {name=l202 lab=STATE3}
C {lab_pin.sym} 1020 2230 0 1 {name=l203 lab=Q3}
C {lab_pin.sym} 1020 2200 0 1 {name=l204 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2200 0 0 {name=MN37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2170 0 1 {name=l205 lab=Q3}
C {lab_pin.sym} 1380 2200 0 0 {name=l206 lab=STATE3}
C {lab_pin.sym} 1420 2230 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1420 2200 0 1 {name=l208 lab=VSS}
C {ipin.sym} 0 -720 0 0 {name=p1 lab=CLK}
C {ipin.sym} 0 -680 0 0 {name=p2 lab=RST}
C {opin.sym} 0 -640 0 0 {name=p3 lab=Q3}
C {opin.sym} 0 -600 0 0 {name=p4 lab=Q2}
C {opin.sym} 0 -560 0 0 {name=p5 lab=Q1}
C {opin.sym} 0 -520 0 0 {name=p6 lab=Q0}
C {iopin.sym} 0 -480 0 0 {name=p7 lab=DVDD}
C {iopin.sym} 0 -440 0 0 {name=p8 lab=VSS}
