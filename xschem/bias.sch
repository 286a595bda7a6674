v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {reference diode, 5 ua} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l5 lab=IBIAS}
C {lab_pin.sym} 600 30 0 1 {name=l6 lab=VBN_OSC}
T {20 kohm, isolates the lines} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C1 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l7 lab=VBN_OSC}
C {lab_pin.sym} 1000 30 0 1 {name=l8 lab=VSS}
T {5.4 pf, holds the line through a kick} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 250 0 0 {name=R2 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 220 0 1 {name=l9 lab=IBIAS}
C {lab_pin.sym} 200 280 0 1 {name=l10 lab=VBN_DRV}
C {sg13g2_pr/cap_cmim.sym} 600 250 0 0 {name=C2 model=cap_cmim w=85u l=85u m=1 spiceprefix=X}
C {lab_pin.sym} 600 220 0 1 {name=l11 lab=VBN_DRV}
C {lab_pin.sym} 600 280 0 1 {name=l12 lab=VSS}
T {11 pf, the driver tail is 1 mm wide} 660 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 250 0 0 {name=R3 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 220 0 1 {name=l13 lab=IBIAS}
C {lab_pin.sym} 1000 280 0 1 {name=l14 lab=VBN_DLY}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=C3 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 200 470 0 1 {name=l15 lab=VBN_DLY}
C {lab_pin.sym} 200 530 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=R4 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 470 0 1 {name=l17 lab=IBIAS}
C {lab_pin.sym} 600 530 0 1 {name=l18 lab=VBN_LIM}
C {sg13g2_pr/cap_cmim.sym} 1000 500 0 0 {name=C4 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 470 0 1 {name=l19 lab=VBN_LIM}
C {lab_pin.sym} 1000 530 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 750 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 720 0 1 {name=l21 lab=IBIAS}
C {lab_pin.sym} 200 780 0 1 {name=l22 lab=VSS}
T {wire load estimate} 260 790 0 0 0.2 0.2 {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=IBIAS}
C {opin.sym} 0 -360 0 0 {name=p2 lab=VBN_OSC}
C {opin.sym} 0 -320 0 0 {name=p3 lab=VBN_DRV}
C {opin.sym} 0 -280 0 0 {name=p4 lab=VBN_DLY}
C {opin.sym} 0 -240 0 0 {name=p5 lab=VBN_LIM}
C {iopin.sym} 0 -200 0 0 {name=p6 lab=AVDD}
C {iopin.sym} 0 -160 0 0 {name=p7 lab=VSS}
