v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -760 0 0 {name=p1 lab=INP}
C {ipin.sym} 0 -720 0 0 {name=p2 lab=INN}
C {ipin.sym} 0 -680 0 0 {name=p3 lab=EN}
C {ipin.sym} 0 -640 0 0 {name=p4 lab=CNT_EN}
C {ipin.sym} 0 -600 0 0 {name=p5 lab=VBN}
C {opin.sym} 0 -560 0 0 {name=p6 lab=CLK}
C {iopin.sym} 0 -520 0 0 {name=p7 lab=AVDD}
C {iopin.sym} 0 -480 0 0 {name=p8 lab=DVDD}
C {iopin.sym} 0 -440 0 0 {name=p9 lab=VSS}
N -100 0 3060 0 {}
C {lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=AVDD}
N -100 900 3060 900 {}
C {lab_pin.sym} -100 900 0 0 {name=l2 sig_type=std_logic lab=VSS}
N 2300 60 3060 60 {}
C {lab_pin.sym} 2300 60 0 0 {name=l3 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 160 0 0 {name=MP6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 160 230 160 {}
N 230 160 230 0 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 160 0 0 {name=MP1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 380 160 390 160 {}
N 390 160 390 0 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 160 0 0 {name=MP2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 160 630 160 {}
N 630 160 630 0 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 160 0 0 {name=MP7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 780 160 790 160 {}
N 790 160 790 0 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 440 0 0 {name=MN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 380 440 390 440 {}
N 390 440 390 900 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 440 0 0 {name=MN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 440 630 440 {}
N 630 440 630 900 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 600 0 0 {name=MT2 l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 480 600 490 600 {}
N 490 600 490 900 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 720 0 0 {name=MT1 l=2u w=62u ng=31 m=1 model=sg13_hv_nmos spiceprefix=X}
N 480 720 490 720 {}
N 490 720 490 900 {}
N 220 130 220 0 {}
N 380 130 380 0 {}
N 620 130 620 0 {}
N 780 130 780 0 {}
N 380 190 380 410 {}
N 620 190 620 410 {}
N 340 160 340 230 {}
N 340 230 380 230 {}
N 580 160 580 230 {}
N 580 230 620 230 {}
N 220 190 220 260 {}
N 220 260 380 260 {}
N 780 190 780 300 {}
N 780 300 620 300 {}
N 380 470 380 520 {}
N 380 520 620 520 {}
N 620 520 620 470 {}
N 480 570 480 520 {}
C {lab_wire.sym} 540 520 0 0 {name=l4 sig_type=std_logic lab=TAIL}
N 480 630 480 690 {}
C {lab_wire.sym} 480 650 0 0 {name=l5 sig_type=std_logic lab=TAIL1}
N 480 750 480 900 {}
N 340 440 310 440 {}
C {lab_pin.sym} 310 440 0 0 {name=l6 sig_type=std_logic lab=INP}
N 580 440 550 440 {}
C {lab_pin.sym} 550 440 0 0 {name=l7 sig_type=std_logic lab=INN}
N 180 160 150 160 {}
C {lab_pin.sym} 150 160 0 0 {name=l8 sig_type=std_logic lab=EN}
N 740 160 720 160 {}
C {lab_pin.sym} 720 160 0 0 {name=l9 sig_type=std_logic lab=EN}
N 440 600 410 600 {}
C {lab_pin.sym} 410 600 0 0 {name=l10 sig_type=std_logic lab=EN}
N 440 720 410 720 {}
C {lab_pin.sym} 410 720 0 0 {name=l11 sig_type=std_logic lab=VBN}
T {low swing load, pole well above 1.2 ghz} 330 60 0 0 0.2 0.2 {}
T {parks both loads at avdd while en is low, so the mirrors are off} 60 -60 0 0 0.2 0.2 {}
T {switched fully by 0.3 v} 300 480 0 0 0.2 0.2 {}
T {series switch keeps vbn free of switching charge} 640 590 0 0 0.2 0.2 {}
T {75 ua from vbn, in the diode's 2 um x 2 um fingers} 640 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 160 0 0 {name=MP3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1020 160 1030 160 {}
N 1030 160 1030 0 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 440 0 0 {name=MN3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 440 1030 440 {}
N 1030 440 1030 900 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 160 0 0 {name=MP4 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1320 160 1330 160 {}
N 1330 160 1330 0 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 440 0 0 {name=MN4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 440 1330 440 {}
N 1330 440 1330 900 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 160 0 0 {name=MP5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1480 160 1490 160 {}
N 1490 160 1490 0 {}
N 1020 130 1020 0 {}
N 1320 130 1320 0 {}
N 1480 130 1480 0 {}
N 1020 470 1020 900 {}
N 1320 470 1320 900 {}
N 380 260 940 260 {}
N 940 260 940 160 {}
N 940 160 980 160 {}
C {lab_wire.sym} 440 260 0 0 {name=l12 sig_type=std_logic lab=DRAIN_P}
N 620 300 1240 300 {}
N 1240 300 1240 160 {}
N 1240 160 1280 160 {}
C {lab_wire.sym} 680 300 0 0 {name=l13 sig_type=std_logic lab=DRAIN_N}
N 1020 190 1020 410 {}
N 980 440 980 380 {}
N 980 380 1020 380 {}
N 1020 380 1260 380 {}
N 1260 380 1260 440 {}
N 1260 440 1280 440 {}
C {lab_wire.sym} 1100 380 0 0 {name=l14 sig_type=std_logic lab=MIRROR}
N 1320 190 1320 410 {}
N 1480 190 1480 250 {}
N 1480 250 1320 250 {}
C {sg13g2_pr/cap_cpara.sym} 860 620 0 0 {name=CP1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1140 620 0 0 {name=CP2 model=cparasitic C=2f spiceprefix=X}
N 860 590 860 260 {}
N 1140 590 1140 300 {}
N 860 650 860 900 {}
N 1140 650 1140 900 {}
T {wire to the mirror} 880 680 0 0 0.2 0.2 {}
T {twice the pair current into swing} 1330 100 0 0 0.2 0.2 {}
T {parks swing high while en is low} 1380 -40 0 0 0.2 0.2 {}
N 1440 160 1420 160 {}
C {lab_pin.sym} 1420 160 0 0 {name=l15 sig_type=std_logic lab=EN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 160 0 0 {name=MS2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1780 160 1790 160 {}
N 1790 160 1790 0 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 440 0 0 {name=MS1 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1780 440 1790 440 {}
N 1790 440 1790 900 {}
N 1780 130 1780 0 {}
N 1780 470 1780 900 {}
N 1780 190 1780 410 {}
N 1740 160 1740 440 {}
N 1320 340 1740 340 {}
C {lab_wire.sym} 1400 340 0 0 {name=l16 sig_type=std_logic lab=SWING}
C {sg13g2_pr/rhigh.sym} 1900 600 0 0 {name=RF1 w=0.5u l=7.6u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 700 0 0 {name=MF1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1900 700 1910 700 {}
N 1910 700 1910 900 {}
N 1780 300 1900 300 {}
N 1900 300 1900 570 {}
N 1900 630 1900 670 {}
C {lab_wire.sym} 1900 650 0 0 {name=l17 sig_type=std_logic lab=FEED}
N 1900 730 1900 800 {}
N 1900 800 1660 800 {}
N 1660 800 1660 340 {}
N 1860 700 1830 700 {}
C {lab_pin.sym} 1830 700 0 0 {name=l18 sig_type=std_logic lab=EN}
T {about 20 kohm, weaker than the 300 ua of swing} 1940 560 0 0 0.2 0.2 {}
T {no feedback current while en is low} 1940 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 160 0 0 {name=MS4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2120 160 2130 160 {}
N 2130 160 2130 0 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 440 0 0 {name=MS3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2120 440 2130 440 {}
N 2130 440 2130 900 {}
N 2120 130 2120 0 {}
N 2120 470 2120 900 {}
N 2120 190 2120 410 {}
N 2080 160 2080 440 {}
N 1780 340 2080 340 {}
C {lab_wire.sym} 1960 340 0 0 {name=l19 sig_type=std_logic lab=SLICE}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 200 0 1 {name=MD4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 200 2410 200 {}
N 2410 200 2410 60 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 200 0 0 {name=MD5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2700 200 2710 200 {}
N 2710 200 2710 60 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 460 0 0 {name=MD1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2420 460 2430 460 {}
N 2430 460 2430 900 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 580 0 0 {name=MD2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2420 580 2430 580 {}
N 2430 580 2430 900 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2680 460 0 0 {name=MD3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2700 460 2710 460 {}
N 2710 460 2710 900 {}
N 2420 170 2420 60 {}
N 2700 170 2700 60 {}
N 2420 230 2420 430 {}
N 2700 230 2700 430 {}
N 2420 490 2420 550 {}
C {lab_wire.sym} 2420 510 0 0 {name=l20 sig_type=std_logic lab=GATE}
N 2420 610 2420 900 {}
N 2700 490 2700 900 {}
N 2460 200 2500 200 {}
N 2500 200 2620 260 {}
N 2620 260 2700 260 {}
N 2660 200 2620 200 {}
N 2620 200 2500 260 {}
N 2500 260 2420 260 {}
C {lab_wire.sym} 2420 300 0 0 {name=l21 sig_type=std_logic lab=SHIFT_N}
C {lab_wire.sym} 2700 300 0 0 {name=l22 sig_type=std_logic lab=SHIFT}
N 2080 340 2340 340 {}
N 2340 340 2340 460 {}
N 2340 460 2380 460 {}
N 2120 380 2620 380 {}
N 2620 380 2620 460 {}
N 2620 460 2660 460 {}
C {lab_wire.sym} 2200 380 0 0 {name=l23 sig_type=std_logic lab=SLICE_N}
N 2380 580 2350 580 {}
C {lab_pin.sym} 2350 580 0 0 {name=l24 sig_type=std_logic lab=CNT_EN}
T {weak, must lose to the hv pull-downs} 2360 100 0 0 0.2 0.2 {}
T {with cnt_en low the latch rests with clk low} 2500 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 200 0 0 {name=MD6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2920 200 2930 200 {}
N 2930 200 2930 60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 460 0 0 {name=MD7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2920 460 2930 460 {}
N 2930 460 2930 900 {}
N 2920 170 2920 60 {}
N 2920 490 2920 900 {}
N 2920 230 2920 430 {}
N 2880 200 2880 460 {}
N 2420 330 2880 330 {}
N 2920 300 3000 300 {}
C {lab_pin.sym} 3000 300 0 1 {name=l25 sig_type=std_logic lab=CLK}
T {drives the first divider stage} 2940 130 0 0 0.2 0.2 {}
