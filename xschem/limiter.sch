v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MT1 l=0.5u w=60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=TAIL1}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=VSS}
T {150 ua from vbn} 320 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MT2 l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 580 200 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 620 230 0 1 {name=l7 lab=TAIL1}
C {lab_pin.sym} 620 200 0 1 {name=l8 lab=VSS}
T {series switch keeps vbn free of switching charge} 720 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l9 lab=DRAIN_P}
C {lab_pin.sym} 980 200 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 1020 230 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 1020 200 0 1 {name=l12 lab=VSS}
T {switched fully by 0.3 v} 1120 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l13 lab=DRAIN_N}
C {lab_pin.sym} 1380 200 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 1420 230 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 1420 200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=MP1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l17 lab=AVDD}
C {lab_pin.sym} 1780 200 0 0 {name=l18 lab=DRAIN_P}
C {lab_pin.sym} 1820 230 0 1 {name=l19 lab=DRAIN_P}
C {lab_pin.sym} 1820 200 0 1 {name=l20 lab=AVDD}
T {low swing load, pole well above 1.2 ghz} 1920 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 200 0 0 {name=MP2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l21 lab=AVDD}
C {lab_pin.sym} 2180 200 0 0 {name=l22 lab=DRAIN_N}
C {lab_pin.sym} 2220 230 0 1 {name=l23 lab=DRAIN_N}
C {lab_pin.sym} 2220 200 0 1 {name=l24 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 450 0 0 {name=MP6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l25 lab=AVDD}
C {lab_pin.sym} 180 450 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 220 480 0 1 {name=l27 lab=DRAIN_P}
C {lab_pin.sym} 220 450 0 1 {name=l28 lab=AVDD}
T {parks both loads at avdd while en is low, so the mirrors are off} 320 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 450 0 0 {name=MP7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l29 lab=AVDD}
C {lab_pin.sym} 580 450 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 620 480 0 1 {name=l31 lab=DRAIN_N}
C {lab_pin.sym} 620 450 0 1 {name=l32 lab=AVDD}
C {sg13g2_pr/cap_cpara.sym} 1000 450 0 0 {name=CP1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 420 0 1 {name=l33 lab=DRAIN_P}
C {lab_pin.sym} 1000 480 0 1 {name=l34 lab=VSS}
T {wire to the mirror} 1100 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 450 0 0 {name=CP2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 420 0 1 {name=l35 lab=DRAIN_N}
C {lab_pin.sym} 1400 480 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 450 0 0 {name=MP3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 420 0 1 {name=l37 lab=AVDD}
C {lab_pin.sym} 1780 450 0 0 {name=l38 lab=DRAIN_P}
C {lab_pin.sym} 1820 480 0 1 {name=l39 lab=MIRROR}
C {lab_pin.sym} 1820 450 0 1 {name=l40 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 450 0 0 {name=MN3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 420 0 1 {name=l41 lab=MIRROR}
C {lab_pin.sym} 2180 450 0 0 {name=l42 lab=MIRROR}
C {lab_pin.sym} 2220 480 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2220 450 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 700 0 0 {name=MP4 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l45 lab=AVDD}
C {lab_pin.sym} 180 700 0 0 {name=l46 lab=DRAIN_N}
C {lab_pin.sym} 220 730 0 1 {name=l47 lab=SWING}
C {lab_pin.sym} 220 700 0 1 {name=l48 lab=AVDD}
T {twice the pair current into swing} 320 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 700 0 0 {name=MN4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l49 lab=SWING}
C {lab_pin.sym} 580 700 0 0 {name=l50 lab=MIRROR}
C {lab_pin.sym} 620 730 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 620 700 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 700 0 0 {name=MP5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l53 lab=AVDD}
C {lab_pin.sym} 980 700 0 0 {name=l54 lab=EN}
C {lab_pin.sym} 1020 730 0 1 {name=l55 lab=SWING}
C {lab_pin.sym} 1020 700 0 1 {name=l56 lab=AVDD}
T {parks swing high while en is low} 1120 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 700 0 0 {name=RF1 w=0.5u l=7.6u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 670 0 1 {name=l57 lab=SLICE}
C {lab_pin.sym} 1400 730 0 1 {name=l58 lab=FEED}
T {about 20 kohm, weaker than the 300 ua of swing} 1500 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 700 0 0 {name=MF1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l59 lab=FEED}
C {lab_pin.sym} 1780 700 0 0 {name=l60 lab=EN}
C {lab_pin.sym} 1820 730 0 1 {name=l61 lab=SWING}
C {lab_pin.sym} 1820 700 0 1 {name=l62 lab=VSS}
T {no feedback current while en is low} 1920 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 700 0 0 {name=MS1 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 670 0 1 {name=l63 lab=SLICE}
C {lab_pin.sym} 2180 700 0 0 {name=l64 lab=SWING}
C {lab_pin.sym} 2220 730 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 2220 700 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 950 0 0 {name=MS2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 920 0 1 {name=l67 lab=AVDD}
C {lab_pin.sym} 180 950 0 0 {name=l68 lab=SWING}
C {lab_pin.sym} 220 980 0 1 {name=l69 lab=SLICE}
C {lab_pin.sym} 220 950 0 1 {name=l70 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 950 0 0 {name=MS3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 920 0 1 {name=l71 lab=SLICE_N}
C {lab_pin.sym} 580 950 0 0 {name=l72 lab=SLICE}
C {lab_pin.sym} 620 980 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 620 950 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 950 0 0 {name=MS4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 920 0 1 {name=l75 lab=AVDD}
C {lab_pin.sym} 980 950 0 0 {name=l76 lab=SLICE}
C {lab_pin.sym} 1020 980 0 1 {name=l77 lab=SLICE_N}
C {lab_pin.sym} 1020 950 0 1 {name=l78 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 950 0 0 {name=MD1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 920 0 1 {name=l79 lab=SHIFT_N}
C {lab_pin.sym} 1380 950 0 0 {name=l80 lab=SLICE}
C {lab_pin.sym} 1420 980 0 1 {name=l81 lab=GATE}
C {lab_pin.sym} 1420 950 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 950 0 0 {name=MD2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 920 0 1 {name=l83 lab=GATE}
C {lab_pin.sym} 1780 950 0 0 {name=l84 lab=CNT_EN}
C {lab_pin.sym} 1820 980 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 1820 950 0 1 {name=l86 lab=VSS}
T {with cnt_en low the latch rests with clk low} 1920 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 950 0 0 {name=MD3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 920 0 1 {name=l87 lab=SHIFT}
C {lab_pin.sym} 2180 950 0 0 {name=l88 lab=SLICE_N}
C {lab_pin.sym} 2220 980 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 2220 950 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MD4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l91 lab=DVDD}
C {lab_pin.sym} 180 1200 0 0 {name=l92 lab=SHIFT}
C {lab_pin.sym} 220 1230 0 1 {name=l93 lab=SHIFT_N}
C {lab_pin.sym} 220 1200 0 1 {name=l94 lab=DVDD}
T {weak, must lose to the hv pull-downs} 320 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MD5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l95 lab=DVDD}
C {lab_pin.sym} 580 1200 0 0 {name=l96 lab=SHIFT_N}
C {lab_pin.sym} 620 1230 0 1 {name=l97 lab=SHIFT}
C {lab_pin.sym} 620 1200 0 1 {name=l98 lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MD6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l99 lab=DVDD}
C {lab_pin.sym} 980 1200 0 0 {name=l100 lab=SHIFT_N}
C {lab_pin.sym} 1020 1230 0 1 {name=l101 lab=CLK}
C {lab_pin.sym} 1020 1200 0 1 {name=l102 lab=DVDD}
T {drives the first divider stage} 1120 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MD7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l103 lab=CLK}
C {lab_pin.sym} 1380 1200 0 0 {name=l104 lab=SHIFT_N}
C {lab_pin.sym} 1420 1230 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 1420 1200 0 1 {name=l106 lab=VSS}
C {ipin.sym} 0 -760 0 0 {name=p1 lab=INP}
C {ipin.sym} 0 -720 0 0 {name=p2 lab=INN}
C {ipin.sym} 0 -680 0 0 {name=p3 lab=EN}
C {ipin.sym} 0 -640 0 0 {name=p4 lab=CNT_EN}
C {ipin.sym} 0 -600 0 0 {name=p5 lab=VBN}
C {opin.sym} 0 -560 0 0 {name=p6 lab=CLK}
C {iopin.sym} 0 -520 0 0 {name=p7 lab=AVDD}
C {iopin.sym} 0 -480 0 0 {name=p8 lab=DVDD}
C {iopin.sym} 0 -440 0 0 {name=p9 lab=VSS}
