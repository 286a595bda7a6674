v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 120 1390 0 0 {name=p1 lab=CODE4}
C {ipin.sym} 120 1170 0 0 {name=p2 lab=CODE3}
C {ipin.sym} 120 950 0 0 {name=p3 lab=CODE2}
C {ipin.sym} 120 730 0 0 {name=p4 lab=CODE1}
C {ipin.sym} 120 510 0 0 {name=p5 lab=CODE0}
C {ipin.sym} 120 1410 0 0 {name=p6 lab=CODE4_N}
C {ipin.sym} 120 1190 0 0 {name=p7 lab=CODE3_N}
C {ipin.sym} 120 970 0 0 {name=p8 lab=CODE2_N}
C {ipin.sym} 120 750 0 0 {name=p9 lab=CODE1_N}
C {ipin.sym} 120 530 0 0 {name=p10 lab=CODE0_N}
C {opin.sym} 4900 1480 0 0 {name=p11 lab=VTUNE}
C {iopin.sym} 120 240 0 1 {name=p12 lab=AVDD}
C {iopin.sym} 120 1600 0 1 {name=p13 lab=VSS}
C {sg13g2_pr/rppd.sym} 4960 300 0 0 {name=R0 model=rppd w=0.5u l=405u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4770 240 3 0 {name=R1 model=rppd w=0.5u l=3.06u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4630 240 3 0 {name=R2 model=rppd w=0.5u l=3.06u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4490 240 3 0 {name=R3 model=rppd w=0.5u l=3.06u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4350 240 3 0 {name=R4 model=rppd w=0.5u l=3.06u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4210 240 3 0 {name=R5 model=rppd w=0.5u l=3.06u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4070 240 3 0 {name=R6 model=rppd w=0.5u l=3.06u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3930 240 3 0 {name=R7 model=rppd w=0.5u l=3.06u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3790 240 3 0 {name=R8 model=rppd w=0.5u l=3.06u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3650 240 3 0 {name=R9 model=rppd w=0.5u l=3.06u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3510 240 3 0 {name=R10 model=rppd w=0.5u l=3.06u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3370 240 3 0 {name=R11 model=rppd w=0.5u l=3.06u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3230 240 3 0 {name=R12 model=rppd w=0.5u l=3.06u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3090 240 3 0 {name=R13 model=rppd w=0.5u l=3.06u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2950 240 3 0 {name=R14 model=rppd w=0.5u l=3.06u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2810 240 3 0 {name=R15 model=rppd w=0.5u l=3.06u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2670 240 3 0 {name=R16 model=rppd w=0.5u l=3.06u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2530 240 3 0 {name=R17 model=rppd w=0.5u l=3.06u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2390 240 3 0 {name=R18 model=rppd w=0.5u l=3.06u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2250 240 3 0 {name=R19 model=rppd w=0.5u l=3.06u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2110 240 3 0 {name=R20 model=rppd w=0.5u l=3.06u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1970 240 3 0 {name=R21 model=rppd w=0.5u l=3.06u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1830 240 3 0 {name=R22 model=rppd w=0.5u l=3.06u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1690 240 3 0 {name=R23 model=rppd w=0.5u l=3.06u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1550 240 3 0 {name=R24 model=rppd w=0.5u l=3.06u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1410 240 3 0 {name=R25 model=rppd w=0.5u l=3.06u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1270 240 3 0 {name=R26 model=rppd w=0.5u l=3.06u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1130 240 3 0 {name=R27 model=rppd w=0.5u l=3.06u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 990 240 3 0 {name=R28 model=rppd w=0.5u l=3.06u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 850 240 3 0 {name=R29 model=rppd w=0.5u l=3.06u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 710 240 3 0 {name=R30 model=rppd w=0.5u l=3.06u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 570 240 3 0 {name=R31 model=rppd w=0.5u l=3.06u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 440 240 3 0 {name=R32 model=rppd w=0.5u l=10.1u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4820 460 0 0 {name=MS0_0_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4680 460 0 0 {name=MS0_0_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4540 460 0 0 {name=MS0_1_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 460 0 0 {name=MS0_1_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4260 460 0 0 {name=MS0_2_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4120 460 0 0 {name=MS0_2_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3980 460 0 0 {name=MS0_3_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 460 0 0 {name=MS0_3_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 460 0 0 {name=MS0_4_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3560 460 0 0 {name=MS0_4_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3420 460 0 0 {name=MS0_5_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3280 460 0 0 {name=MS0_5_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 460 0 0 {name=MS0_6_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 460 0 0 {name=MS0_6_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 460 0 0 {name=MS0_7_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 460 0 0 {name=MS0_7_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 460 0 0 {name=MS0_8_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 460 0 0 {name=MS0_8_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 460 0 0 {name=MS0_9_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 460 0 0 {name=MS0_9_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 460 0 0 {name=MS0_10_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 460 0 0 {name=MS0_10_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 460 0 0 {name=MS0_11_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 460 0 0 {name=MS0_11_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 460 0 0 {name=MS0_12_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 460 0 0 {name=MS0_12_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 460 0 0 {name=MS0_13_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 460 0 0 {name=MS0_13_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 460 0 0 {name=MS0_14_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 460 0 0 {name=MS0_14_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 460 0 0 {name=MS0_15_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 460 0 0 {name=MS0_15_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4750 680 0 0 {name=MS1_0_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4470 680 0 0 {name=MS1_0_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4190 680 0 0 {name=MS1_1_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3910 680 0 0 {name=MS1_1_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3630 680 0 0 {name=MS1_2_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3350 680 0 0 {name=MS1_2_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3070 680 0 0 {name=MS1_3_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2790 680 0 0 {name=MS1_3_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2510 680 0 0 {name=MS1_4_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2230 680 0 0 {name=MS1_4_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1950 680 0 0 {name=MS1_5_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1670 680 0 0 {name=MS1_5_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1390 680 0 0 {name=MS1_6_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1110 680 0 0 {name=MS1_6_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 830 680 0 0 {name=MS1_7_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 680 0 0 {name=MS1_7_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4610 900 0 0 {name=MS2_0_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4050 900 0 0 {name=MS2_0_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3490 900 0 0 {name=MS2_1_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2930 900 0 0 {name=MS2_1_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2370 900 0 0 {name=MS2_2_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1810 900 0 0 {name=MS2_2_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 900 0 0 {name=MS2_3_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 690 900 0 0 {name=MS2_3_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4330 1120 0 0 {name=MS3_0_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3210 1120 0 0 {name=MS3_0_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2090 1120 0 0 {name=MS3_1_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 970 1120 0 0 {name=MS3_1_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3770 1340 0 0 {name=MS4_0_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1530 1340 0 0 {name=MS4_0_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4820 1530 0 0 {name=CP1 model=cparasitic C=10f spiceprefix=X}
C {lab_wire.sym} 4840 320 0 0 {name=l1 sig_type=std_logic lab=T0}
C {lab_wire.sym} 4700 320 0 0 {name=l2 sig_type=std_logic lab=T1}
C {lab_wire.sym} 4770 600 0 0 {name=l3 sig_type=std_logic lab=N1_0}
C {lab_wire.sym} 4560 320 0 0 {name=l4 sig_type=std_logic lab=T2}
C {lab_wire.sym} 4420 320 0 0 {name=l5 sig_type=std_logic lab=T3}
C {lab_wire.sym} 4490 600 0 0 {name=l6 sig_type=std_logic lab=N1_1}
C {lab_wire.sym} 4280 320 0 0 {name=l7 sig_type=std_logic lab=T4}
C {lab_wire.sym} 4140 320 0 0 {name=l8 sig_type=std_logic lab=T5}
C {lab_wire.sym} 4210 600 0 0 {name=l9 sig_type=std_logic lab=N1_2}
C {lab_wire.sym} 4000 320 0 0 {name=l10 sig_type=std_logic lab=T6}
C {lab_wire.sym} 3860 320 0 0 {name=l11 sig_type=std_logic lab=T7}
C {lab_wire.sym} 3930 600 0 0 {name=l12 sig_type=std_logic lab=N1_3}
C {lab_wire.sym} 3720 320 0 0 {name=l13 sig_type=std_logic lab=T8}
C {lab_wire.sym} 3580 320 0 0 {name=l14 sig_type=std_logic lab=T9}
C {lab_wire.sym} 3650 600 0 0 {name=l15 sig_type=std_logic lab=N1_4}
C {lab_wire.sym} 3440 320 0 0 {name=l16 sig_type=std_logic lab=T10}
C {lab_wire.sym} 3300 320 0 0 {name=l17 sig_type=std_logic lab=T11}
C {lab_wire.sym} 3370 600 0 0 {name=l18 sig_type=std_logic lab=N1_5}
C {lab_wire.sym} 3160 320 0 0 {name=l19 sig_type=std_logic lab=T12}
C {lab_wire.sym} 3020 320 0 0 {name=l20 sig_type=std_logic lab=T13}
C {lab_wire.sym} 3090 600 0 0 {name=l21 sig_type=std_logic lab=N1_6}
C {lab_wire.sym} 2880 320 0 0 {name=l22 sig_type=std_logic lab=T14}
C {lab_wire.sym} 2740 320 0 0 {name=l23 sig_type=std_logic lab=T15}
C {lab_wire.sym} 2810 600 0 0 {name=l24 sig_type=std_logic lab=N1_7}
C {lab_wire.sym} 2600 320 0 0 {name=l25 sig_type=std_logic lab=T16}
C {lab_wire.sym} 2460 320 0 0 {name=l26 sig_type=std_logic lab=T17}
C {lab_wire.sym} 2530 600 0 0 {name=l27 sig_type=std_logic lab=N1_8}
C {lab_wire.sym} 2320 320 0 0 {name=l28 sig_type=std_logic lab=T18}
C {lab_wire.sym} 2180 320 0 0 {name=l29 sig_type=std_logic lab=T19}
C {lab_wire.sym} 2250 600 0 0 {name=l30 sig_type=std_logic lab=N1_9}
C {lab_wire.sym} 2040 320 0 0 {name=l31 sig_type=std_logic lab=T20}
C {lab_wire.sym} 1900 320 0 0 {name=l32 sig_type=std_logic lab=T21}
C {lab_wire.sym} 1970 600 0 0 {name=l33 sig_type=std_logic lab=N1_10}
C {lab_wire.sym} 1760 320 0 0 {name=l34 sig_type=std_logic lab=T22}
C {lab_wire.sym} 1620 320 0 0 {name=l35 sig_type=std_logic lab=T23}
C {lab_wire.sym} 1690 600 0 0 {name=l36 sig_type=std_logic lab=N1_11}
C {lab_wire.sym} 1480 320 0 0 {name=l37 sig_type=std_logic lab=T24}
C {lab_wire.sym} 1340 320 0 0 {name=l38 sig_type=std_logic lab=T25}
C {lab_wire.sym} 1410 600 0 0 {name=l39 sig_type=std_logic lab=N1_12}
C {lab_wire.sym} 1200 320 0 0 {name=l40 sig_type=std_logic lab=T26}
C {lab_wire.sym} 1060 320 0 0 {name=l41 sig_type=std_logic lab=T27}
C {lab_wire.sym} 1130 600 0 0 {name=l42 sig_type=std_logic lab=N1_13}
C {lab_wire.sym} 920 320 0 0 {name=l43 sig_type=std_logic lab=T28}
C {lab_wire.sym} 780 320 0 0 {name=l44 sig_type=std_logic lab=T29}
C {lab_wire.sym} 850 600 0 0 {name=l45 sig_type=std_logic lab=N1_14}
C {lab_wire.sym} 640 320 0 0 {name=l46 sig_type=std_logic lab=T30}
C {lab_wire.sym} 500 320 0 0 {name=l47 sig_type=std_logic lab=T31}
C {lab_wire.sym} 570 600 0 0 {name=l48 sig_type=std_logic lab=N1_15}
C {lab_wire.sym} 4630 820 0 0 {name=l49 sig_type=std_logic lab=N2_0}
C {lab_wire.sym} 4070 820 0 0 {name=l50 sig_type=std_logic lab=N2_1}
C {lab_wire.sym} 3510 820 0 0 {name=l51 sig_type=std_logic lab=N2_2}
C {lab_wire.sym} 2950 820 0 0 {name=l52 sig_type=std_logic lab=N2_3}
C {lab_wire.sym} 2390 820 0 0 {name=l53 sig_type=std_logic lab=N2_4}
C {lab_wire.sym} 1830 820 0 0 {name=l54 sig_type=std_logic lab=N2_5}
C {lab_wire.sym} 1270 820 0 0 {name=l55 sig_type=std_logic lab=N2_6}
C {lab_wire.sym} 710 820 0 0 {name=l56 sig_type=std_logic lab=N2_7}
C {lab_wire.sym} 4350 1040 0 0 {name=l57 sig_type=std_logic lab=N3_0}
C {lab_wire.sym} 3230 1040 0 0 {name=l58 sig_type=std_logic lab=N3_1}
C {lab_wire.sym} 2110 1040 0 0 {name=l59 sig_type=std_logic lab=N3_2}
C {lab_wire.sym} 990 1040 0 0 {name=l60 sig_type=std_logic lab=N3_3}
C {lab_wire.sym} 3790 1260 0 0 {name=l61 sig_type=std_logic lab=N4_0}
C {lab_wire.sym} 1550 1260 0 0 {name=l62 sig_type=std_logic lab=N4_1}
N 120 240 410 240 {}
N 470 240 540 240 {}
N 600 240 680 240 {}
N 740 240 820 240 {}
N 880 240 960 240 {}
N 1020 240 1100 240 {}
N 1160 240 1240 240 {}
N 1300 240 1380 240 {}
N 1440 240 1520 240 {}
N 1580 240 1660 240 {}
N 1720 240 1800 240 {}
N 1860 240 1940 240 {}
N 2000 240 2080 240 {}
N 2140 240 2220 240 {}
N 2280 240 2360 240 {}
N 2420 240 2500 240 {}
N 2560 240 2640 240 {}
N 2700 240 2780 240 {}
N 2840 240 2920 240 {}
N 2980 240 3060 240 {}
N 3120 240 3200 240 {}
N 3260 240 3340 240 {}
N 3400 240 3480 240 {}
N 3540 240 3620 240 {}
N 3680 240 3760 240 {}
N 3820 240 3900 240 {}
N 3960 240 4040 240 {}
N 4100 240 4180 240 {}
N 4240 240 4320 240 {}
N 4380 240 4460 240 {}
N 4520 240 4600 240 {}
N 4660 240 4740 240 {}
N 4800 240 4960 240 {}
N 4960 240 4960 270 {}
N 4960 330 4960 1600 {}
N 240 240 240 1290 {}
N 4840 240 4840 430 {}
N 4840 460 4850 460 {}
N 4850 460 4850 410 {}
N 4800 460 4790 460 {}
N 4790 460 4790 510 {}
N 4700 240 4700 430 {}
N 4700 460 4710 460 {}
N 4710 460 4710 410 {}
N 4660 460 4650 460 {}
N 4650 460 4650 530 {}
N 4840 490 4840 560 {}
N 4700 490 4700 560 {}
N 4700 560 4840 560 {}
N 4560 240 4560 430 {}
N 4560 460 4570 460 {}
N 4570 460 4570 410 {}
N 4520 460 4510 460 {}
N 4510 460 4510 510 {}
N 4420 240 4420 430 {}
N 4420 460 4430 460 {}
N 4430 460 4430 410 {}
N 4380 460 4370 460 {}
N 4370 460 4370 530 {}
N 4560 490 4560 560 {}
N 4420 490 4420 560 {}
N 4420 560 4560 560 {}
N 4280 240 4280 430 {}
N 4280 460 4290 460 {}
N 4290 460 4290 410 {}
N 4240 460 4230 460 {}
N 4230 460 4230 510 {}
N 4140 240 4140 430 {}
N 4140 460 4150 460 {}
N 4150 460 4150 410 {}
N 4100 460 4090 460 {}
N 4090 460 4090 530 {}
N 4280 490 4280 560 {}
N 4140 490 4140 560 {}
N 4140 560 4280 560 {}
N 4000 240 4000 430 {}
N 4000 460 4010 460 {}
N 4010 460 4010 410 {}
N 3960 460 3950 460 {}
N 3950 460 3950 510 {}
N 3860 240 3860 430 {}
N 3860 460 3870 460 {}
N 3870 460 3870 410 {}
N 3820 460 3810 460 {}
N 3810 460 3810 530 {}
N 4000 490 4000 560 {}
N 3860 490 3860 560 {}
N 3860 560 4000 560 {}
N 3720 240 3720 430 {}
N 3720 460 3730 460 {}
N 3730 460 3730 410 {}
N 3680 460 3670 460 {}
N 3670 460 3670 510 {}
N 3580 240 3580 430 {}
N 3580 460 3590 460 {}
N 3590 460 3590 410 {}
N 3540 460 3530 460 {}
N 3530 460 3530 530 {}
N 3720 490 3720 560 {}
N 3580 490 3580 560 {}
N 3580 560 3720 560 {}
N 3440 240 3440 430 {}
N 3440 460 3450 460 {}
N 3450 460 3450 410 {}
N 3400 460 3390 460 {}
N 3390 460 3390 510 {}
N 3300 240 3300 430 {}
N 3300 460 3310 460 {}
N 3310 460 3310 410 {}
N 3260 460 3250 460 {}
N 3250 460 3250 530 {}
N 3440 490 3440 560 {}
N 3300 490 3300 560 {}
N 3300 560 3440 560 {}
N 3160 240 3160 430 {}
N 3160 460 3170 460 {}
N 3170 460 3170 410 {}
N 3120 460 3110 460 {}
N 3110 460 3110 510 {}
N 3020 240 3020 430 {}
N 3020 460 3030 460 {}
N 3030 460 3030 410 {}
N 2980 460 2970 460 {}
N 2970 460 2970 530 {}
N 3160 490 3160 560 {}
N 3020 490 3020 560 {}
N 3020 560 3160 560 {}
N 2880 240 2880 430 {}
N 2880 460 2890 460 {}
N 2890 460 2890 410 {}
N 2840 460 2830 460 {}
N 2830 460 2830 510 {}
N 2740 240 2740 430 {}
N 2740 460 2750 460 {}
N 2750 460 2750 410 {}
N 2700 460 2690 460 {}
N 2690 460 2690 530 {}
N 2880 490 2880 560 {}
N 2740 490 2740 560 {}
N 2740 560 2880 560 {}
N 2600 240 2600 430 {}
N 2600 460 2610 460 {}
N 2610 460 2610 410 {}
N 2560 460 2550 460 {}
N 2550 460 2550 510 {}
N 2460 240 2460 430 {}
N 2460 460 2470 460 {}
N 2470 460 2470 410 {}
N 2420 460 2410 460 {}
N 2410 460 2410 530 {}
N 2600 490 2600 560 {}
N 2460 490 2460 560 {}
N 2460 560 2600 560 {}
N 2320 240 2320 430 {}
N 2320 460 2330 460 {}
N 2330 460 2330 410 {}
N 2280 460 2270 460 {}
N 2270 460 2270 510 {}
N 2180 240 2180 430 {}
N 2180 460 2190 460 {}
N 2190 460 2190 410 {}
N 2140 460 2130 460 {}
N 2130 460 2130 530 {}
N 2320 490 2320 560 {}
N 2180 490 2180 560 {}
N 2180 560 2320 560 {}
N 2040 240 2040 430 {}
N 2040 460 2050 460 {}
N 2050 460 2050 410 {}
N 2000 460 1990 460 {}
N 1990 460 1990 510 {}
N 1900 240 1900 430 {}
N 1900 460 1910 460 {}
N 1910 460 1910 410 {}
N 1860 460 1850 460 {}
N 1850 460 1850 530 {}
N 2040 490 2040 560 {}
N 1900 490 1900 560 {}
N 1900 560 2040 560 {}
N 1760 240 1760 430 {}
N 1760 460 1770 460 {}
N 1770 460 1770 410 {}
N 1720 460 1710 460 {}
N 1710 460 1710 510 {}
N 1620 240 1620 430 {}
N 1620 460 1630 460 {}
N 1630 460 1630 410 {}
N 1580 460 1570 460 {}
N 1570 460 1570 530 {}
N 1760 490 1760 560 {}
N 1620 490 1620 560 {}
N 1620 560 1760 560 {}
N 1480 240 1480 430 {}
N 1480 460 1490 460 {}
N 1490 460 1490 410 {}
N 1440 460 1430 460 {}
N 1430 460 1430 510 {}
N 1340 240 1340 430 {}
N 1340 460 1350 460 {}
N 1350 460 1350 410 {}
N 1300 460 1290 460 {}
N 1290 460 1290 530 {}
N 1480 490 1480 560 {}
N 1340 490 1340 560 {}
N 1340 560 1480 560 {}
N 1200 240 1200 430 {}
N 1200 460 1210 460 {}
N 1210 460 1210 410 {}
N 1160 460 1150 460 {}
N 1150 460 1150 510 {}
N 1060 240 1060 430 {}
N 1060 460 1070 460 {}
N 1070 460 1070 410 {}
N 1020 460 1010 460 {}
N 1010 460 1010 530 {}
N 1200 490 1200 560 {}
N 1060 490 1060 560 {}
N 1060 560 1200 560 {}
N 920 240 920 430 {}
N 920 460 930 460 {}
N 930 460 930 410 {}
N 880 460 870 460 {}
N 870 460 870 510 {}
N 780 240 780 430 {}
N 780 460 790 460 {}
N 790 460 790 410 {}
N 740 460 730 460 {}
N 730 460 730 530 {}
N 920 490 920 560 {}
N 780 490 780 560 {}
N 780 560 920 560 {}
N 640 240 640 430 {}
N 640 460 650 460 {}
N 650 460 650 410 {}
N 600 460 590 460 {}
N 590 460 590 510 {}
N 500 240 500 430 {}
N 500 460 510 460 {}
N 510 460 510 410 {}
N 460 460 450 460 {}
N 450 460 450 530 {}
N 640 490 640 560 {}
N 500 490 500 560 {}
N 500 560 640 560 {}
N 240 410 4850 410 {}
N 120 510 4790 510 {}
N 120 530 4650 530 {}
N 4770 560 4770 650 {}
N 4770 680 4780 680 {}
N 4780 680 4780 630 {}
N 4730 680 4720 680 {}
N 4720 680 4720 730 {}
N 4490 560 4490 650 {}
N 4490 680 4500 680 {}
N 4500 680 4500 630 {}
N 4450 680 4440 680 {}
N 4440 680 4440 750 {}
N 4770 710 4770 780 {}
N 4490 710 4490 780 {}
N 4490 780 4770 780 {}
N 4210 560 4210 650 {}
N 4210 680 4220 680 {}
N 4220 680 4220 630 {}
N 4170 680 4160 680 {}
N 4160 680 4160 730 {}
N 3930 560 3930 650 {}
N 3930 680 3940 680 {}
N 3940 680 3940 630 {}
N 3890 680 3880 680 {}
N 3880 680 3880 750 {}
N 4210 710 4210 780 {}
N 3930 710 3930 780 {}
N 3930 780 4210 780 {}
N 3650 560 3650 650 {}
N 3650 680 3660 680 {}
N 3660 680 3660 630 {}
N 3610 680 3600 680 {}
N 3600 680 3600 730 {}
N 3370 560 3370 650 {}
N 3370 680 3380 680 {}
N 3380 680 3380 630 {}
N 3330 680 3320 680 {}
N 3320 680 3320 750 {}
N 3650 710 3650 780 {}
N 3370 710 3370 780 {}
N 3370 780 3650 780 {}
N 3090 560 3090 650 {}
N 3090 680 3100 680 {}
N 3100 680 3100 630 {}
N 3050 680 3040 680 {}
N 3040 680 3040 730 {}
N 2810 560 2810 650 {}
N 2810 680 2820 680 {}
N 2820 680 2820 630 {}
N 2770 680 2760 680 {}
N 2760 680 2760 750 {}
N 3090 710 3090 780 {}
N 2810 710 2810 780 {}
N 2810 780 3090 780 {}
N 2530 560 2530 650 {}
N 2530 680 2540 680 {}
N 2540 680 2540 630 {}
N 2490 680 2480 680 {}
N 2480 680 2480 730 {}
N 2250 560 2250 650 {}
N 2250 680 2260 680 {}
N 2260 680 2260 630 {}
N 2210 680 2200 680 {}
N 2200 680 2200 750 {}
N 2530 710 2530 780 {}
N 2250 710 2250 780 {}
N 2250 780 2530 780 {}
N 1970 560 1970 650 {}
N 1970 680 1980 680 {}
N 1980 680 1980 630 {}
N 1930 680 1920 680 {}
N 1920 680 1920 730 {}
N 1690 560 1690 650 {}
N 1690 680 1700 680 {}
N 1700 680 1700 630 {}
N 1650 680 1640 680 {}
N 1640 680 1640 750 {}
N 1970 710 1970 780 {}
N 1690 710 1690 780 {}
N 1690 780 1970 780 {}
N 1410 560 1410 650 {}
N 1410 680 1420 680 {}
N 1420 680 1420 630 {}
N 1370 680 1360 680 {}
N 1360 680 1360 730 {}
N 1130 560 1130 650 {}
N 1130 680 1140 680 {}
N 1140 680 1140 630 {}
N 1090 680 1080 680 {}
N 1080 680 1080 750 {}
N 1410 710 1410 780 {}
N 1130 710 1130 780 {}
N 1130 780 1410 780 {}
N 850 560 850 650 {}
N 850 680 860 680 {}
N 860 680 860 630 {}
N 810 680 800 680 {}
N 800 680 800 730 {}
N 570 560 570 650 {}
N 570 680 580 680 {}
N 580 680 580 630 {}
N 530 680 520 680 {}
N 520 680 520 750 {}
N 850 710 850 780 {}
N 570 710 570 780 {}
N 570 780 850 780 {}
N 240 630 4780 630 {}
N 120 730 4720 730 {}
N 120 750 4440 750 {}
N 4630 780 4630 870 {}
N 4630 900 4640 900 {}
N 4640 900 4640 850 {}
N 4590 900 4580 900 {}
N 4580 900 4580 950 {}
N 4070 780 4070 870 {}
N 4070 900 4080 900 {}
N 4080 900 4080 850 {}
N 4030 900 4020 900 {}
N 4020 900 4020 970 {}
N 4630 930 4630 1000 {}
N 4070 930 4070 1000 {}
N 4070 1000 4630 1000 {}
N 3510 780 3510 870 {}
N 3510 900 3520 900 {}
N 3520 900 3520 850 {}
N 3470 900 3460 900 {}
N 3460 900 3460 950 {}
N 2950 780 2950 870 {}
N 2950 900 2960 900 {}
N 2960 900 2960 850 {}
N 2910 900 2900 900 {}
N 2900 900 2900 970 {}
N 3510 930 3510 1000 {}
N 2950 930 2950 1000 {}
N 2950 1000 3510 1000 {}
N 2390 780 2390 870 {}
N 2390 900 2400 900 {}
N 2400 900 2400 850 {}
N 2350 900 2340 900 {}
N 2340 900 2340 950 {}
N 1830 780 1830 870 {}
N 1830 900 1840 900 {}
N 1840 900 1840 850 {}
N 1790 900 1780 900 {}
N 1780 900 1780 970 {}
N 2390 930 2390 1000 {}
N 1830 930 1830 1000 {}
N 1830 1000 2390 1000 {}
N 1270 780 1270 870 {}
N 1270 900 1280 900 {}
N 1280 900 1280 850 {}
N 1230 900 1220 900 {}
N 1220 900 1220 950 {}
N 710 780 710 870 {}
N 710 900 720 900 {}
N 720 900 720 850 {}
N 670 900 660 900 {}
N 660 900 660 970 {}
N 1270 930 1270 1000 {}
N 710 930 710 1000 {}
N 710 1000 1270 1000 {}
N 240 850 4640 850 {}
N 120 950 4580 950 {}
N 120 970 4020 970 {}
N 4350 1000 4350 1090 {}
N 4350 1120 4360 1120 {}
N 4360 1120 4360 1070 {}
N 4310 1120 4300 1120 {}
N 4300 1120 4300 1170 {}
N 3230 1000 3230 1090 {}
N 3230 1120 3240 1120 {}
N 3240 1120 3240 1070 {}
N 3190 1120 3180 1120 {}
N 3180 1120 3180 1190 {}
N 4350 1150 4350 1220 {}
N 3230 1150 3230 1220 {}
N 3230 1220 4350 1220 {}
N 2110 1000 2110 1090 {}
N 2110 1120 2120 1120 {}
N 2120 1120 2120 1070 {}
N 2070 1120 2060 1120 {}
N 2060 1120 2060 1170 {}
N 990 1000 990 1090 {}
N 990 1120 1000 1120 {}
N 1000 1120 1000 1070 {}
N 950 1120 940 1120 {}
N 940 1120 940 1190 {}
N 2110 1150 2110 1220 {}
N 990 1150 990 1220 {}
N 990 1220 2110 1220 {}
N 240 1070 4360 1070 {}
N 120 1170 4300 1170 {}
N 120 1190 3180 1190 {}
N 3790 1220 3790 1310 {}
N 3790 1340 3800 1340 {}
N 3800 1340 3800 1290 {}
N 3750 1340 3740 1340 {}
N 3740 1340 3740 1390 {}
N 1550 1220 1550 1310 {}
N 1550 1340 1560 1340 {}
N 1560 1340 1560 1290 {}
N 1510 1340 1500 1340 {}
N 1500 1340 1500 1410 {}
N 3790 1370 3790 1440 {}
N 1550 1370 1550 1440 {}
N 1550 1440 3790 1440 {}
N 240 1290 3800 1290 {}
N 120 1390 3740 1390 {}
N 120 1410 1500 1410 {}
N 2670 1440 2670 1480 {}
N 2670 1480 4900 1480 {}
N 4820 1480 4820 1500 {}
N 4820 1560 4820 1600 {}
N 120 1600 4960 1600 {}
T {5.4 kohm, top of the} 260 260 0 0 0.2 0.2 {}
T {window at 0.98 AVDD} 260 275 0 0 0.2 0.2 {}
T {1.7 kohm,} 4715 260 0 0 0.2 0.2 {}
T {one code step} 4715 275 0 0 0.2 0.2 {}
T {210 kohm, bottom of the} 4980 350 0 0 0.2 0.2 {}
T {window at 0.78 AVDD} 4980 365 0 0 0.2 0.2 {}
T {tree switch, leakage well} 4830 580 0 0 0.2 0.2 {}
T {under a code step} 4830 595 0 0 0.2 0.2 {}
T {wire load estimate} 4840 1570 0 0 0.2 0.2 {}
