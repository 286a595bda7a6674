v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 200 1220 0 0 {name=p1 lab=CODE4}
C {ipin.sym} 200 1120 0 0 {name=p2 lab=CODE3}
C {ipin.sym} 200 1020 0 0 {name=p3 lab=CODE2}
C {ipin.sym} 200 920 0 0 {name=p4 lab=CODE1}
C {ipin.sym} 200 820 0 0 {name=p5 lab=CODE0}
C {ipin.sym} 200 280 0 0 {name=p6 lab=CODE4_N}
C {ipin.sym} 200 380 0 0 {name=p7 lab=CODE3_N}
C {ipin.sym} 200 480 0 0 {name=p8 lab=CODE2_N}
C {ipin.sym} 200 580 0 0 {name=p9 lab=CODE1_N}
C {ipin.sym} 200 680 0 0 {name=p10 lab=CODE0_N}
C {opin.sym} 1240 750 0 0 {name=p11 lab=VTUNE}
C {iopin.sym} 200 100 0 1 {name=p12 lab=AVDD}
C {iopin.sym} 200 1450 0 1 {name=p13 lab=VSS}
C {sg13g2_pr/rppd.sym} 900 180 0 0 {name=RTOP model=rppd w=0.5u l=6.165u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 900 280 0 0 {name=RA4 model=rppd w=0.5u l=55.045u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 280 0 0 {name=MA4 l=0.45u w=6.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 280 0 1 {name=lb_a4 sig_type=std_logic lab=AVDD}
C {lab_wire.sym} 840 250 0 0 {name=la4 sig_type=std_logic lab=A4}
C {sg13g2_pr/rppd.sym} 900 380 0 0 {name=RA3 model=rppd w=0.5u l=27.49u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 380 0 0 {name=MA3 l=0.45u w=12.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 380 0 1 {name=lb_a3 sig_type=std_logic lab=AVDD}
C {lab_wire.sym} 840 350 0 0 {name=la3 sig_type=std_logic lab=A3}
C {sg13g2_pr/rppd.sym} 900 480 0 0 {name=RA2 model=rppd w=0.5u l=13.64u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 480 0 0 {name=MA2 l=0.45u w=25u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 480 0 1 {name=lb_a2 sig_type=std_logic lab=AVDD}
C {lab_wire.sym} 840 450 0 0 {name=la2 sig_type=std_logic lab=A2}
C {sg13g2_pr/rppd.sym} 900 580 0 0 {name=RA1 model=rppd w=0.5u l=6.685u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 580 0 0 {name=MA1 l=0.45u w=50u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 580 0 1 {name=lb_a1 sig_type=std_logic lab=AVDD}
C {lab_wire.sym} 840 550 0 0 {name=la1 sig_type=std_logic lab=A1}
C {sg13g2_pr/rppd.sym} 900 680 0 0 {name=RA0 model=rppd w=0.5u l=3.2u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 680 0 0 {name=MA0 l=0.45u w=100u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 680 0 1 {name=lb_a0 sig_type=std_logic lab=AVDD}
C {lab_wire.sym} 840 650 0 0 {name=la0 sig_type=std_logic lab=A0}
C {sg13g2_pr/rppd.sym} 900 820 0 0 {name=RB0 model=rppd w=0.5u l=3.2u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 820 0 0 {name=MB0 l=0.45u w=100u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 820 0 1 {name=lb_b0 sig_type=std_logic lab=AVDD}
C {lab_wire.sym} 840 850 0 0 {name=lb0 sig_type=std_logic lab=B0}
C {sg13g2_pr/rppd.sym} 900 920 0 0 {name=RB1 model=rppd w=0.5u l=6.685u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 920 0 0 {name=MB1 l=0.45u w=50u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 920 0 1 {name=lb_b1 sig_type=std_logic lab=AVDD}
C {lab_wire.sym} 840 950 0 0 {name=lb1 sig_type=std_logic lab=B1}
C {sg13g2_pr/rppd.sym} 900 1020 0 0 {name=RB2 model=rppd w=0.5u l=13.64u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1020 0 0 {name=MB2 l=0.45u w=25u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1020 0 1 {name=lb_b2 sig_type=std_logic lab=AVDD}
C {lab_wire.sym} 840 1050 0 0 {name=lb2 sig_type=std_logic lab=B2}
C {sg13g2_pr/rppd.sym} 900 1120 0 0 {name=RB3 model=rppd w=0.5u l=27.49u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1120 0 0 {name=MB3 l=0.45u w=12.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1120 0 1 {name=lb_b3 sig_type=std_logic lab=AVDD}
C {lab_wire.sym} 840 1150 0 0 {name=lb3 sig_type=std_logic lab=B3}
C {sg13g2_pr/rppd.sym} 900 1220 0 0 {name=RB4 model=rppd w=0.5u l=55.045u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1220 0 0 {name=MB4 l=0.45u w=6.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1220 0 1 {name=lb_b4 sig_type=std_logic lab=AVDD}
C {lab_wire.sym} 840 1250 0 0 {name=lb4 sig_type=std_logic lab=B4}
C {sg13g2_pr/rppd.sym} 900 1340 0 0 {name=R0 model=rppd w=0.5u l=399.45u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1120 780 0 0 {name=CP1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1120 810 0 0 {name=lvss sig_type=std_logic lab=VSS}
T {top of the window at 0.98 AVDD} 940 155 0 0 0.2 0.2 {}
T {less the switches' rest resistance} 940 170 0 0 0.2 0.2 {}
T {tail: about 9.5 uA, bottom} 940 1315 0 0 0.2 0.2 {}
T {of the window at 0.78 AVDD} 940 1330 0 0 0.2 0.2 {}
T {segment k is 2^k code steps, lengthened} 940 455 0 0 0.2 0.2 {}
T {for the contact heads and the switch} 940 470 0 0 0.2 0.2 {}
T {fingers inverse to the segment,} 260 220 0 0 0.2 0.2 {}
T {so every switch rests near 5 %} 260 235 0 0 0.2 0.2 {}
T {of the segment it shorts} 260 250 0 0 0.2 0.2 {}
N 900 100 900 150 {}
N 900 210 900 250 {}
N 740 250 900 250 {}
N 740 310 900 310 {}
N 900 310 900 350 {}
N 740 350 900 350 {}
N 740 410 900 410 {}
N 900 410 900 450 {}
N 740 450 900 450 {}
N 740 510 900 510 {}
N 900 510 900 550 {}
N 740 550 900 550 {}
N 740 610 900 610 {}
N 900 610 900 650 {}
N 740 650 900 650 {}
N 740 710 900 710 {}
N 900 710 900 750 {}
N 900 750 1240 750 {}
N 900 750 900 790 {}
N 740 790 900 790 {}
N 740 850 900 850 {}
N 900 850 900 890 {}
N 740 890 900 890 {}
N 740 950 900 950 {}
N 900 950 900 990 {}
N 740 990 900 990 {}
N 740 1050 900 1050 {}
N 900 1050 900 1090 {}
N 740 1090 900 1090 {}
N 740 1150 900 1150 {}
N 900 1150 900 1190 {}
N 740 1190 900 1190 {}
N 740 1250 900 1250 {}
N 900 1250 900 1310 {}
N 900 1370 900 1450 {}
N 200 100 900 100 {}
N 200 1450 900 1450 {}
N 200 1220 700 1220 {}
N 200 1120 700 1120 {}
N 200 1020 700 1020 {}
N 200 920 700 920 {}
N 200 820 700 820 {}
N 200 280 700 280 {}
N 200 380 700 380 {}
N 200 480 700 480 {}
N 200 580 700 580 {}
N 200 680 700 680 {}
