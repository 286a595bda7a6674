v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=DVDD}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=A}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=A_N}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=DVDD}
T {input inverter on dvdd} 320 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l5 lab=A_N}
C {lab_pin.sym} 580 200 0 0 {name=l6 lab=A}
C {lab_pin.sym} 620 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=M3 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l9 lab=Y_N}
C {lab_pin.sym} 980 200 0 0 {name=l10 lab=A}
C {lab_pin.sym} 1020 230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l12 lab=VSS}
T {wide, gate sees only dvdd} 1120 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=M4 l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l13 lab=Y}
C {lab_pin.sym} 1380 200 0 0 {name=l14 lab=A_N}
C {lab_pin.sym} 1420 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1420 200 0 1 {name=l16 lab=VSS}
T {wide, gate sees only dvdd} 1520 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=M5 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l17 lab=AVDD}
C {lab_pin.sym} 1780 200 0 0 {name=l18 lab=Y}
C {lab_pin.sym} 1820 230 0 1 {name=l19 lab=Y_N}
C {lab_pin.sym} 1820 200 0 1 {name=l20 lab=AVDD}
T {weak, must lose to the pull-down} 1920 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 200 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l21 lab=AVDD}
C {lab_pin.sym} 2180 200 0 0 {name=l22 lab=Y_N}
C {lab_pin.sym} 2220 230 0 1 {name=l23 lab=Y}
C {lab_pin.sym} 2220 200 0 1 {name=l24 lab=AVDD}
T {weak, must lose to the pull-down} 2320 140 0 0 0.2 0.2 {}
C {ipin.sym} 0 -640 0 0 {name=p1 lab=A}
C {opin.sym} 0 -600 0 0 {name=p2 lab=Y}
C {opin.sym} 0 -560 0 0 {name=p3 lab=Y_N}
C {iopin.sym} 0 -520 0 0 {name=p4 lab=DVDD}
C {iopin.sym} 0 -480 0 0 {name=p5 lab=AVDD}
C {iopin.sym} 0 -440 0 0 {name=p6 lab=VSS}
