v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 330 0 0 {name=p1 lab=A}
C {opin.sym} 1160 300 0 0 {name=p2 lab=Y}
C {opin.sym} 1160 380 0 0 {name=p3 lab=Y_N}
C {iopin.sym} 100 60 0 1 {name=p4 lab=DVDD}
C {iopin.sym} 100 0 0 1 {name=p5 lab=AVDD}
C {iopin.sym} 100 620 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 440 0 0 {name=M3 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 440 0 0 {name=M4 l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 150 0 1 {name=M5 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 150 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 400 330 0 0 {name=l1 sig_type=std_logic lab=A_N}
N 320 230 320 60 {}
N 320 260 330 260 {}
N 330 260 330 210 {}
N 330 210 320 210 {}
N 320 290 320 370 {}
N 320 430 320 620 {}
N 320 400 330 400 {}
N 330 400 330 450 {}
N 330 450 320 450 {}
N 280 260 260 260 {}
N 260 260 260 400 {}
N 260 400 280 400 {}
N 100 330 260 330 {}
N 700 120 700 0 {}
N 900 120 900 0 {}
N 700 150 690 150 {}
N 690 150 690 100 {}
N 690 100 700 100 {}
N 900 150 910 150 {}
N 910 150 910 100 {}
N 910 100 900 100 {}
N 700 180 700 410 {}
N 900 180 900 410 {}
N 700 470 700 620 {}
N 900 470 900 620 {}
N 700 440 710 440 {}
N 710 440 710 490 {}
N 710 490 700 490 {}
N 900 440 910 440 {}
N 910 440 910 490 {}
N 910 490 900 490 {}
N 200 330 200 560 {}
N 200 560 620 560 {}
N 620 560 620 440 {}
N 620 440 660 440 {}
N 320 330 820 330 {}
N 820 330 820 440 {}
N 820 440 860 440 {}
N 740 150 760 150 {}
N 760 150 760 240 {}
N 760 240 900 240 {}
N 860 150 840 150 {}
N 840 150 840 270 {}
N 840 270 700 270 {}
N 900 300 1160 300 {}
N 700 380 1160 380 {}
N 100 0 900 0 {}
N 100 60 320 60 {}
N 100 620 900 620 {}
T {input inverter on dvdd} 160 190 0 0 0.2 0.2 {}
T {weak, must lose to the pull-down} 470 40 0 0 0.2 0.2 {}
T {weak, must lose to the pull-down} 920 40 0 0 0.2 0.2 {}
T {wide, gate sees only dvdd} 540 530 0 0 0.2 0.2 {}
T {wide, gate sees only dvdd} 920 530 0 0 0.2 0.2 {}
