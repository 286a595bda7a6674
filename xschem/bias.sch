v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 200 0 0 {name=p1 lab=IBIAS}
C {opin.sym} 980 380 0 0 {name=p2 lab=VBN_OSC}
C {opin.sym} 1430 380 0 0 {name=p3 lab=VBN_DRV}
C {opin.sym} 1880 380 0 0 {name=p4 lab=VBN_DLY}
C {opin.sym} 2330 380 0 0 {name=p5 lab=VBN_LIM}
C {iopin.sym} 100 0 0 1 {name=p6 lab=AVDD}
C {iopin.sym} 100 600 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 320 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 800 290 0 0 {name=R1 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 800 470 0 0 {name=C1 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1250 290 0 0 {name=R2 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1250 470 0 0 {name=C2 model=cap_cmim w=85u l=85u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1700 290 0 0 {name=R3 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1700 470 0 0 {name=C3 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2150 290 0 0 {name=R4 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2150 470 0 0 {name=C4 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 520 320 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
N 320 290 320 200 {}
N 280 320 260 320 {}
N 260 320 260 250 {}
N 260 250 320 250 {}
N 320 350 320 600 {}
N 320 320 330 320 {}
N 330 320 330 370 {}
N 330 370 320 370 {}
N 520 290 520 200 {}
N 520 350 520 600 {}
N 800 200 800 260 {}
N 800 320 800 440 {}
N 800 500 800 600 {}
N 800 380 980 380 {}
N 1250 200 1250 260 {}
N 1250 320 1250 440 {}
N 1250 500 1250 600 {}
N 1250 380 1430 380 {}
N 1700 200 1700 260 {}
N 1700 320 1700 440 {}
N 1700 500 1700 600 {}
N 1700 380 1880 380 {}
N 2150 200 2150 260 {}
N 2150 320 2150 440 {}
N 2150 500 2150 600 {}
N 2150 380 2330 380 {}
N 100 200 2150 200 {}
N 100 600 2150 600 {}
T {reference diode, 5 ua} 340 365 0 0 0.2 0.2 {}
T {wire load estimate} 540 370 0 0 0.2 0.2 {}
T {20 kohm, isolates the lines} 820 215 0 0 0.2 0.2 {}
T {5.4 pf, holds the line} 820 540 0 0 0.2 0.2 {}
T {through a kick} 820 555 0 0 0.2 0.2 {}
T {11 pf, the driver tail} 1270 540 0 0 0.2 0.2 {}
T {is 1 mm wide} 1270 555 0 0 0.2 0.2 {}
