v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 500 0 0 {name=p1 lab=CLK}
C {ipin.sym} 0 40 0 0 {name=p2 lab=RST}
C {opin.sym} 4900 245 0 0 {name=p3 lab=Q3}
C {opin.sym} 3700 245 0 0 {name=p4 lab=Q2}
C {opin.sym} 2500 245 0 0 {name=p5 lab=Q1}
C {opin.sym} 1300 245 0 0 {name=p6 lab=Q0}
C {iopin.sym} 0 0 0 1 {name=p7 lab=DVDD}
C {iopin.sym} 0 800 0 1 {name=p8 lab=VSS}
N 0 0 4940 0 {}
N 0 800 4940 800 {}
N 0 40 4280 40 {}
N 0 500 200 500 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MP01 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 100 330 100 {}
N 330 100 330 50 {}
N 330 50 320 50 {}
N 320 70 320 0 {}
N 320 130 320 160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 190 0 0 {name=MP02 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l1 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 360 0 0 {name=MN01 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 360 330 360 {}
N 330 360 330 410 {}
N 330 410 320 410 {}
N 320 220 320 330 {}
N 320 390 320 800 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 100 0 0 {name=MP03 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 100 750 100 {}
N 750 100 750 50 {}
N 750 50 740 50 {}
N 740 70 740 0 {}
N 740 130 740 160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 190 0 0 {name=MP04 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l2 sig_type=std_logic lab=DVDD}
N 740 220 740 270 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 300 0 0 {name=MN02 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 300 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 740 330 740 360 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 390 0 0 {name=MN03 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 390 750 390 {}
N 750 390 750 440 {}
N 750 440 740 440 {}
N 740 420 740 800 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 360 0 1 {name=MN04 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 245 840 245 {}
N 840 245 840 330 {}
N 840 390 840 800 {}
N 840 360 830 360 {}
N 830 360 830 410 {}
N 830 410 840 410 {}
N 880 360 900 360 {}
C {lab_pin.sym} 900 360 0 1 {name=l4 sig_type=std_logic lab=RST}
N 700 100 680 100 {}
N 680 100 680 40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 190 0 0 {name=MP05 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1020 190 1030 190 {}
N 1030 190 1030 140 {}
N 1030 140 1020 140 {}
N 1020 160 1020 0 {}
N 1020 220 1020 270 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MN05 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 300 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 1020 330 1020 360 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 390 0 0 {name=MN06 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 390 1030 390 {}
N 1030 390 1030 440 {}
N 1030 440 1020 440 {}
N 1020 420 1020 800 {}
N 980 190 960 190 {}
N 960 190 960 300 {}
N 960 300 980 300 {}
N 840 245 960 245 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 190 0 0 {name=MP06 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 190 1230 190 {}
N 1230 190 1230 140 {}
N 1230 140 1220 140 {}
N 1220 160 1220 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MN07 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 300 1230 300 {}
N 1230 300 1230 350 {}
N 1230 350 1220 350 {}
N 1220 330 1220 800 {}
N 1220 220 1220 270 {}
N 1180 190 1160 190 {}
N 1160 190 1160 300 {}
N 1160 300 1180 300 {}
N 1020 245 1160 245 {}
N 1220 245 1300 245 {}
C {lab_wire.sym} 320 145 0 0 {name=l6 sig_type=std_logic lab=TOP0}
C {lab_wire.sym} 380 300 0 0 {name=l7 sig_type=std_logic lab=SAMPLE0}
C {lab_wire.sym} 740 145 0 0 {name=l8 sig_type=std_logic lab=GUARD0}
C {lab_wire.sym} 880 245 0 0 {name=l9 sig_type=std_logic lab=EVAL0}
C {lab_wire.sym} 740 345 0 0 {name=l10 sig_type=std_logic lab=FOOT0}
C {lab_wire.sym} 1020 345 0 0 {name=l11 sig_type=std_logic lab=LATCH0}
C {lab_wire.sym} 1130 245 0 0 {name=l12 sig_type=std_logic lab=STATE0}
C {sg13g2_pr/cap_cpara.sym} 400 330 0 0 {name=CS0 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 400 360 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 275 0 0 {name=CE0 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 900 305 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1050 275 0 0 {name=CT0 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1050 305 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 320 300 700 300 {}
N 200 500 940 500 {}
N 280 190 240 190 {}
N 240 190 240 500 {}
N 700 190 480 190 {}
N 480 190 480 500 {}
N 700 390 680 390 {}
N 680 390 680 500 {}
N 980 390 940 390 {}
N 940 390 940 500 {}
N 1080 245 1080 500 {}
N 1080 450 260 450 {}
N 280 100 260 100 {}
N 260 100 260 450 {}
N 280 360 260 360 {}
N 1080 500 1400 500 {}
T {input stage, samples the inverse of state} 240 -90 0 0 0.2 0.2 {}
T {while the clock is low} 240 -65 0 0 0.2 0.2 {}
T {blocks the precharge during reset} 760 75 0 0 0.2 0.2 {}
T {static reset, forces state high} 890 400 0 0 0.2 0.2 {}
T {output buffer, q is the inverse of state} 1160 340 0 0 0.2 0.2 {}
T {wire estimates} 380 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=MP11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1520 100 1530 100 {}
N 1530 100 1530 50 {}
N 1530 50 1520 50 {}
N 1520 70 1520 0 {}
N 1520 130 1520 160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 190 0 0 {name=MP12 l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 1 {name=l18 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 360 0 0 {name=MN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 360 1530 360 {}
N 1530 360 1530 410 {}
N 1530 410 1520 410 {}
N 1520 220 1520 330 {}
N 1520 390 1520 800 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 100 0 0 {name=MP13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1940 100 1950 100 {}
N 1950 100 1950 50 {}
N 1950 50 1940 50 {}
N 1940 70 1940 0 {}
N 1940 130 1940 160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 190 0 0 {name=MP14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 190 0 1 {name=l19 sig_type=std_logic lab=DVDD}
N 1940 220 1940 270 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 300 0 0 {name=MN12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 1940 330 1940 360 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 390 0 0 {name=MN13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1940 390 1950 390 {}
N 1950 390 1950 440 {}
N 1950 440 1940 440 {}
N 1940 420 1940 800 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 360 0 1 {name=MN14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1940 245 2040 245 {}
N 2040 245 2040 330 {}
N 2040 390 2040 800 {}
N 2040 360 2030 360 {}
N 2030 360 2030 410 {}
N 2030 410 2040 410 {}
N 2080 360 2100 360 {}
C {lab_pin.sym} 2100 360 0 1 {name=l21 sig_type=std_logic lab=RST}
N 1900 100 1880 100 {}
N 1880 100 1880 40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 190 0 0 {name=MP15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2220 190 2230 190 {}
N 2230 190 2230 140 {}
N 2230 140 2220 140 {}
N 2220 160 2220 0 {}
N 2220 220 2220 270 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 300 0 0 {name=MN15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 300 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 2220 330 2220 360 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 390 0 0 {name=MN16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2220 390 2230 390 {}
N 2230 390 2230 440 {}
N 2230 440 2220 440 {}
N 2220 420 2220 800 {}
N 2180 190 2160 190 {}
N 2160 190 2160 300 {}
N 2160 300 2180 300 {}
N 2040 245 2160 245 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 190 0 0 {name=MP16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 190 2430 190 {}
N 2430 190 2430 140 {}
N 2430 140 2420 140 {}
N 2420 160 2420 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MN17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 300 2430 300 {}
N 2430 300 2430 350 {}
N 2430 350 2420 350 {}
N 2420 330 2420 800 {}
N 2420 220 2420 270 {}
N 2380 190 2360 190 {}
N 2360 190 2360 300 {}
N 2360 300 2380 300 {}
N 2220 245 2360 245 {}
N 2420 245 2500 245 {}
C {lab_wire.sym} 1520 145 0 0 {name=l23 sig_type=std_logic lab=TOP1}
C {lab_wire.sym} 1580 300 0 0 {name=l24 sig_type=std_logic lab=SAMPLE1}
C {lab_wire.sym} 1940 145 0 0 {name=l25 sig_type=std_logic lab=GUARD1}
C {lab_wire.sym} 2080 245 0 0 {name=l26 sig_type=std_logic lab=EVAL1}
C {lab_wire.sym} 1940 345 0 0 {name=l27 sig_type=std_logic lab=FOOT1}
C {lab_wire.sym} 2220 345 0 0 {name=l28 sig_type=std_logic lab=LATCH1}
C {lab_wire.sym} 2330 245 0 0 {name=l29 sig_type=std_logic lab=STATE1}
C {sg13g2_pr/cap_cpara.sym} 1600 330 0 0 {name=CS1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1600 360 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 275 0 0 {name=CE1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2100 305 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2250 275 0 0 {name=CT1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2250 305 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 1520 300 1900 300 {}
N 1400 500 2140 500 {}
N 1480 190 1440 190 {}
N 1440 190 1440 500 {}
N 1900 190 1680 190 {}
N 1680 190 1680 500 {}
N 1900 390 1880 390 {}
N 1880 390 1880 500 {}
N 2180 390 2140 390 {}
N 2140 390 2140 500 {}
N 2280 245 2280 500 {}
N 2280 450 1460 450 {}
N 1480 100 1460 100 {}
N 1460 100 1460 450 {}
N 1480 360 1460 360 {}
N 2280 500 2600 500 {}
T {clocked by state0, and so on down the chain} 1440 -90 0 0 0.2 0.2 {}
T {clocked input pmos at twice the minimum length, so its leak} 1440 -65 0 0 0.2 0.2 {}
T {cannot lift a low sample while this clock is held high} 1440 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 100 0 0 {name=MP21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2720 100 2730 100 {}
N 2730 100 2730 50 {}
N 2730 50 2720 50 {}
N 2720 70 2720 0 {}
N 2720 130 2720 160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 190 0 0 {name=MP22 l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 190 0 1 {name=l35 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 360 0 0 {name=MN21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 360 2730 360 {}
N 2730 360 2730 410 {}
N 2730 410 2720 410 {}
N 2720 220 2720 330 {}
N 2720 390 2720 800 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 100 0 0 {name=MP23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3140 100 3150 100 {}
N 3150 100 3150 50 {}
N 3150 50 3140 50 {}
N 3140 70 3140 0 {}
N 3140 130 3140 160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 190 0 0 {name=MP24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 190 0 1 {name=l36 sig_type=std_logic lab=DVDD}
N 3140 220 3140 270 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 300 0 0 {name=MN22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 300 0 1 {name=l37 sig_type=std_logic lab=VSS}
N 3140 330 3140 360 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 390 0 0 {name=MN23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3140 390 3150 390 {}
N 3150 390 3150 440 {}
N 3150 440 3140 440 {}
N 3140 420 3140 800 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 360 0 1 {name=MN24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3140 245 3240 245 {}
N 3240 245 3240 330 {}
N 3240 390 3240 800 {}
N 3240 360 3230 360 {}
N 3230 360 3230 410 {}
N 3230 410 3240 410 {}
N 3280 360 3300 360 {}
C {lab_pin.sym} 3300 360 0 1 {name=l38 sig_type=std_logic lab=RST}
N 3100 100 3080 100 {}
N 3080 100 3080 40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 190 0 0 {name=MP25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3420 190 3430 190 {}
N 3430 190 3430 140 {}
N 3430 140 3420 140 {}
N 3420 160 3420 0 {}
N 3420 220 3420 270 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 300 0 0 {name=MN25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 300 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 3420 330 3420 360 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 390 0 0 {name=MN26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3420 390 3430 390 {}
N 3430 390 3430 440 {}
N 3430 440 3420 440 {}
N 3420 420 3420 800 {}
N 3380 190 3360 190 {}
N 3360 190 3360 300 {}
N 3360 300 3380 300 {}
N 3240 245 3360 245 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 190 0 0 {name=MP26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3620 190 3630 190 {}
N 3630 190 3630 140 {}
N 3630 140 3620 140 {}
N 3620 160 3620 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 300 0 0 {name=MN27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3620 300 3630 300 {}
N 3630 300 3630 350 {}
N 3630 350 3620 350 {}
N 3620 330 3620 800 {}
N 3620 220 3620 270 {}
N 3580 190 3560 190 {}
N 3560 190 3560 300 {}
N 3560 300 3580 300 {}
N 3420 245 3560 245 {}
N 3620 245 3700 245 {}
C {lab_wire.sym} 2720 145 0 0 {name=l40 sig_type=std_logic lab=TOP2}
C {lab_wire.sym} 2780 300 0 0 {name=l41 sig_type=std_logic lab=SAMPLE2}
C {lab_wire.sym} 3140 145 0 0 {name=l42 sig_type=std_logic lab=GUARD2}
C {lab_wire.sym} 3280 245 0 0 {name=l43 sig_type=std_logic lab=EVAL2}
C {lab_wire.sym} 3140 345 0 0 {name=l44 sig_type=std_logic lab=FOOT2}
C {lab_wire.sym} 3420 345 0 0 {name=l45 sig_type=std_logic lab=LATCH2}
C {lab_wire.sym} 3530 245 0 0 {name=l46 sig_type=std_logic lab=STATE2}
C {sg13g2_pr/cap_cpara.sym} 2800 330 0 0 {name=CS2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2800 360 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3300 275 0 0 {name=CE2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3300 305 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3450 275 0 0 {name=CT2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3450 305 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 2720 300 3100 300 {}
N 2600 500 3340 500 {}
N 2680 190 2640 190 {}
N 2640 190 2640 500 {}
N 3100 190 2880 190 {}
N 2880 190 2880 500 {}
N 3100 390 3080 390 {}
N 3080 390 3080 500 {}
N 3380 390 3340 390 {}
N 3340 390 3340 500 {}
N 3480 245 3480 500 {}
N 3480 450 2660 450 {}
N 2680 100 2660 100 {}
N 2660 100 2660 450 {}
N 2680 360 2660 360 {}
N 3480 500 3800 500 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 100 0 0 {name=MP31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3920 100 3930 100 {}
N 3930 100 3930 50 {}
N 3930 50 3920 50 {}
N 3920 70 3920 0 {}
N 3920 130 3920 160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 190 0 0 {name=MP32 l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 190 0 1 {name=l52 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 360 0 0 {name=MN31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3920 360 3930 360 {}
N 3930 360 3930 410 {}
N 3930 410 3920 410 {}
N 3920 220 3920 330 {}
N 3920 390 3920 800 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 100 0 0 {name=MP33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4340 100 4350 100 {}
N 4350 100 4350 50 {}
N 4350 50 4340 50 {}
N 4340 70 4340 0 {}
N 4340 130 4340 160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 190 0 0 {name=MP34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 190 0 1 {name=l53 sig_type=std_logic lab=DVDD}
N 4340 220 4340 270 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 300 0 0 {name=MN32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 300 0 1 {name=l54 sig_type=std_logic lab=VSS}
N 4340 330 4340 360 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 390 0 0 {name=MN33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4340 390 4350 390 {}
N 4350 390 4350 440 {}
N 4350 440 4340 440 {}
N 4340 420 4340 800 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 360 0 1 {name=MN34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4340 245 4440 245 {}
N 4440 245 4440 330 {}
N 4440 390 4440 800 {}
N 4440 360 4430 360 {}
N 4430 360 4430 410 {}
N 4430 410 4440 410 {}
N 4480 360 4500 360 {}
C {lab_pin.sym} 4500 360 0 1 {name=l55 sig_type=std_logic lab=RST}
N 4300 100 4280 100 {}
N 4280 100 4280 40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 190 0 0 {name=MP35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4620 190 4630 190 {}
N 4630 190 4630 140 {}
N 4630 140 4620 140 {}
N 4620 160 4620 0 {}
N 4620 220 4620 270 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 300 0 0 {name=MN35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 300 0 1 {name=l56 sig_type=std_logic lab=VSS}
N 4620 330 4620 360 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 390 0 0 {name=MN36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4620 390 4630 390 {}
N 4630 390 4630 440 {}
N 4630 440 4620 440 {}
N 4620 420 4620 800 {}
N 4580 190 4560 190 {}
N 4560 190 4560 300 {}
N 4560 300 4580 300 {}
N 4440 245 4560 245 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 190 0 0 {name=MP36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4820 190 4830 190 {}
N 4830 190 4830 140 {}
N 4830 140 4820 140 {}
N 4820 160 4820 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 300 0 0 {name=MN37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4820 300 4830 300 {}
N 4830 300 4830 350 {}
N 4830 350 4820 350 {}
N 4820 330 4820 800 {}
N 4820 220 4820 270 {}
N 4780 190 4760 190 {}
N 4760 190 4760 300 {}
N 4760 300 4780 300 {}
N 4620 245 4760 245 {}
N 4820 245 4900 245 {}
C {lab_wire.sym} 3920 145 0 0 {name=l57 sig_type=std_logic lab=TOP3}
C {lab_wire.sym} 3980 300 0 0 {name=l58 sig_type=std_logic lab=SAMPLE3}
C {lab_wire.sym} 4340 145 0 0 {name=l59 sig_type=std_logic lab=GUARD3}
C {lab_wire.sym} 4480 245 0 0 {name=l60 sig_type=std_logic lab=EVAL3}
C {lab_wire.sym} 4340 345 0 0 {name=l61 sig_type=std_logic lab=FOOT3}
C {lab_wire.sym} 4620 345 0 0 {name=l62 sig_type=std_logic lab=LATCH3}
C {lab_wire.sym} 4730 245 0 0 {name=l63 sig_type=std_logic lab=STATE3}
C {sg13g2_pr/cap_cpara.sym} 4000 330 0 0 {name=CS3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 4000 360 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4500 275 0 0 {name=CE3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 4500 305 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4650 275 0 0 {name=CT3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4650 305 0 1 {name=l68 sig_type=std_logic lab=VSS}
N 3920 300 4300 300 {}
N 3800 500 4540 500 {}
N 3880 190 3840 190 {}
N 3840 190 3840 500 {}
N 4300 190 4080 190 {}
N 4080 190 4080 500 {}
N 4300 390 4280 390 {}
N 4280 390 4280 500 {}
N 4580 390 4540 390 {}
N 4540 390 4540 500 {}
N 4680 245 4680 450 {}
N 4680 450 3860 450 {}
N 3880 100 3860 100 {}
N 3860 100 3860 450 {}
N 3880 360 3860 360 {}
T {minimum length for 1.2 GHz at ss_cold and dvdd 1.08 V} 200 860 0 0 0.2 0.2 {}
T {pmos at twice the nmos width for similar rise and fall} 200 885 0 0 0.2 0.2 {}
