v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 480 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 510 0 0 {name=p2 lab=INN}
C {ipin.sym} -300 1000 0 0 {name=p3 lab=DRV_EN}
C {ipin.sym} -300 1040 0 0 {name=p4 lab=LOAD}
C {ipin.sym} -300 1080 0 0 {name=p5 lab=G2}
C {ipin.sym} -300 1120 0 0 {name=p6 lab=G1}
C {ipin.sym} -300 1160 0 0 {name=p7 lab=G0}
C {ipin.sym} -300 800 0 0 {name=p8 lab=VBN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MPAR_0 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 100 0 0 {name=MPAC_0 l=0.4u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 100 0 0 {name=MPAO_0 l=0.4u w=27u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 100 0 0 {name=MPA_0 l=0.4u w=9u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l1 sig_type=std_logic lab=DRV_EN}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 420 0 0 {name=M1_0 l=0.45u w=4.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 420 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 490 330 0 0 {name=CWDA0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 490 360 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 220 0 1 {name=l4 sig_type=std_logic lab=DA0}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 760 0 0 {name=MNAR_0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 760 0 0 {name=MNA_0 l=0.45u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 760 0 0 {name=MNAO_0 l=0.45u w=9u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 760 0 0 {name=l5 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 160 400 0 1 {name=l6 sig_type=std_logic lab=NA0}
C {sg13g2_pr/cap_cpara.sym} 210 560 0 0 {name=CWNA0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 210 590 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 100 0 1 {name=MPBR_0 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 100 0 1 {name=MPBC_0 l=0.4u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 100 0 1 {name=MPBO_0 l=0.4u w=27u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 100 0 1 {name=MPB_0 l=0.4u w=9u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 100 0 1 {name=l8 sig_type=std_logic lab=DRV_EN}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 420 0 1 {name=M2_0 l=0.45u w=4.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 420 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 770 330 0 0 {name=CWDB0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 770 360 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 220 0 0 {name=l11 sig_type=std_logic lab=DB0}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 760 0 1 {name=MNBR_0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 760 0 1 {name=MNB_0 l=0.45u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 760 0 1 {name=MNBO_0 l=0.45u w=9u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 760 0 1 {name=l12 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 1100 400 0 0 {name=l13 sig_type=std_logic lab=NB0}
C {sg13g2_pr/cap_cpara.sym} 1050 560 0 0 {name=CWNB0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1050 590 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 490 600 0 0 {name=CWTAIL0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 490 630 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 590 0 0 {name=MS0 l=0.45u w=30u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 700 0 0 {name=MT0 l=0.5u w=108u ng=54 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 620 0 1 {name=l16 sig_type=std_logic lab=T0}
C {lab_pin.sym} 680 590 0 0 {name=l17 sig_type=std_logic lab=DRV_EN}
C {lab_pin.sym} 720 590 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 530 540 0 1 {name=l19 sig_type=std_logic lab=TAIL0}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 100 0 0 {name=MPAR_1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 100 0 0 {name=MPAC_1 l=0.4u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 100 0 0 {name=MPAO_1 l=0.4u w=27u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 100 0 0 {name=MPA_1 l=0.4u w=9u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 100 0 0 {name=l20 sig_type=std_logic lab=E0}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 420 0 0 {name=M1_1 l=0.45u w=4.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 420 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2030 330 0 0 {name=CWDA1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2030 360 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 220 0 1 {name=l23 sig_type=std_logic lab=DA1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 760 0 0 {name=MNAR_1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 760 0 0 {name=MNA_1 l=0.45u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 760 0 0 {name=MNAO_1 l=0.45u w=9u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 760 0 0 {name=l24 sig_type=std_logic lab=E0_N}
C {lab_pin.sym} 1700 400 0 1 {name=l25 sig_type=std_logic lab=NA1}
C {sg13g2_pr/cap_cpara.sym} 1750 560 0 0 {name=CWNA1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1750 590 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 100 0 1 {name=MPBR_1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 100 0 1 {name=MPBC_1 l=0.4u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 100 0 1 {name=MPBO_1 l=0.4u w=27u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 100 0 1 {name=MPB_1 l=0.4u w=9u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 100 0 1 {name=l27 sig_type=std_logic lab=E0}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 420 0 1 {name=M2_1 l=0.45u w=4.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 420 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2310 330 0 0 {name=CWDB1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2310 360 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 220 0 0 {name=l30 sig_type=std_logic lab=DB1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 760 0 1 {name=MNBR_1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 760 0 1 {name=MNB_1 l=0.45u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 760 0 1 {name=MNBO_1 l=0.45u w=9u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 760 0 1 {name=l31 sig_type=std_logic lab=E0_N}
C {lab_pin.sym} 2640 400 0 0 {name=l32 sig_type=std_logic lab=NB1}
C {sg13g2_pr/cap_cpara.sym} 2590 560 0 0 {name=CWNB1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2590 590 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2030 600 0 0 {name=CWTAIL1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2030 630 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 590 0 0 {name=MS1 l=0.45u w=30u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 700 0 0 {name=MT1 l=0.5u w=108u ng=54 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 620 0 1 {name=l35 sig_type=std_logic lab=T1}
C {lab_pin.sym} 2220 590 0 0 {name=l36 sig_type=std_logic lab=E0}
C {lab_pin.sym} 2260 590 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2070 540 0 1 {name=l38 sig_type=std_logic lab=TAIL1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 100 0 0 {name=MPAR_2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3220 100 0 0 {name=MPAC_2 l=0.4u w=12u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 100 0 0 {name=MPAO_2 l=0.4u w=54u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 100 0 0 {name=MPA_2 l=0.4u w=18u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3060 100 0 0 {name=l39 sig_type=std_logic lab=E1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 420 0 0 {name=M1_2 l=0.45u w=9u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 420 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3570 330 0 0 {name=CWDA2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3570 360 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 220 0 1 {name=l42 sig_type=std_logic lab=DA2}
C {sg13g2_pr/sg13_hv_nmos.sym} 3080 760 0 0 {name=MNAR_2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3220 760 0 0 {name=MNA_2 l=0.45u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 760 0 0 {name=MNAO_2 l=0.45u w=18u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3060 760 0 0 {name=l43 sig_type=std_logic lab=E1_N}
C {lab_pin.sym} 3240 400 0 1 {name=l44 sig_type=std_logic lab=NA2}
C {sg13g2_pr/cap_cpara.sym} 3290 560 0 0 {name=CWNA2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3290 590 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4340 100 0 1 {name=MPBR_2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 100 0 1 {name=MPBC_2 l=0.4u w=12u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4060 100 0 1 {name=MPBO_2 l=0.4u w=54u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3920 100 0 1 {name=MPB_2 l=0.4u w=18u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4360 100 0 1 {name=l46 sig_type=std_logic lab=E1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3920 420 0 1 {name=M2_2 l=0.45u w=9u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3900 420 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3850 330 0 0 {name=CWDB2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3850 360 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3900 220 0 0 {name=l49 sig_type=std_logic lab=DB2}
C {sg13g2_pr/sg13_hv_nmos.sym} 4340 760 0 1 {name=MNBR_2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 760 0 1 {name=MNB_2 l=0.45u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4060 760 0 1 {name=MNBO_2 l=0.45u w=18u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4360 760 0 1 {name=l50 sig_type=std_logic lab=E1_N}
C {lab_pin.sym} 4180 400 0 0 {name=l51 sig_type=std_logic lab=NB2}
C {sg13g2_pr/cap_cpara.sym} 4130 560 0 0 {name=CWNB2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4130 590 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3570 600 0 0 {name=CWTAIL2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3570 630 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 590 0 0 {name=MS2[1:0] l=0.45u w=30u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 700 0 0 {name=MT2[1:0] l=0.5u w=108u ng=54 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3840 620 0 1 {name=l54 sig_type=std_logic lab=T2}
C {lab_pin.sym} 3760 590 0 0 {name=l55 sig_type=std_logic lab=E1}
C {lab_pin.sym} 3800 590 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3610 540 0 1 {name=l57 sig_type=std_logic lab=TAIL2}
C {sg13g2_pr/sg13_hv_pmos.sym} 4620 100 0 0 {name=MPAR_3 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4760 100 0 0 {name=MPAC_3 l=0.4u w=24u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 100 0 0 {name=MPAO_3 l=0.4u w=108u ng=36 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5040 100 0 0 {name=MPA_3 l=0.4u w=36u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4600 100 0 0 {name=l58 sig_type=std_logic lab=E2}
C {sg13g2_pr/sg13_hv_nmos.sym} 5040 420 0 0 {name=M1_3 l=0.45u w=18u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 420 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5110 330 0 0 {name=CWDA3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 5110 360 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5060 220 0 1 {name=l61 sig_type=std_logic lab=DA3}
C {sg13g2_pr/sg13_hv_nmos.sym} 4620 760 0 0 {name=MNAR_3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4760 760 0 0 {name=MNA_3 l=0.45u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 760 0 0 {name=MNAO_3 l=0.45u w=36u ng=36 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4600 760 0 0 {name=l62 sig_type=std_logic lab=E2_N}
C {lab_pin.sym} 4780 400 0 1 {name=l63 sig_type=std_logic lab=NA3}
C {sg13g2_pr/cap_cpara.sym} 4830 560 0 0 {name=CWNA3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4830 590 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 5880 100 0 1 {name=MPBR_3 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5740 100 0 1 {name=MPBC_3 l=0.4u w=24u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 100 0 1 {name=MPBO_3 l=0.4u w=108u ng=36 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5460 100 0 1 {name=MPB_3 l=0.4u w=36u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5900 100 0 1 {name=l65 sig_type=std_logic lab=E2}
C {sg13g2_pr/sg13_hv_nmos.sym} 5460 420 0 1 {name=M2_3 l=0.45u w=18u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5440 420 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5390 330 0 0 {name=CWDB3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 5390 360 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5440 220 0 0 {name=l68 sig_type=std_logic lab=DB3}
C {sg13g2_pr/sg13_hv_nmos.sym} 5880 760 0 1 {name=MNBR_3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5740 760 0 1 {name=MNB_3 l=0.45u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 760 0 1 {name=MNBO_3 l=0.45u w=36u ng=36 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5900 760 0 1 {name=l69 sig_type=std_logic lab=E2_N}
C {lab_pin.sym} 5720 400 0 0 {name=l70 sig_type=std_logic lab=NB3}
C {sg13g2_pr/cap_cpara.sym} 5670 560 0 0 {name=CWNB3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 5670 590 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5110 600 0 0 {name=CWTAIL3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 5110 630 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5320 590 0 0 {name=MS3[3:0] l=0.45u w=30u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5320 700 0 0 {name=MT3[3:0] l=0.5u w=108u ng=54 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5380 620 0 1 {name=l73 sig_type=std_logic lab=T3}
C {lab_pin.sym} 5300 590 0 0 {name=l74 sig_type=std_logic lab=E2}
C {lab_pin.sym} 5340 590 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5150 540 0 1 {name=l76 sig_type=std_logic lab=TAIL3}
C {sg13g2_pr/sg13_hv_pmos.sym} 6220 320 0 0 {name=MPAS l=0.4u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 6370 320 0 0 {name=MPBS l=0.4u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6370 560 0 0 {name=MNAS l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6220 560 0 0 {name=MNBS l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6200 320 0 0 {name=l77 sig_type=std_logic lab=LOAD}
C {lab_pin.sym} 6350 320 0 0 {name=l78 sig_type=std_logic lab=LOAD}
C {lab_pin.sym} 6350 560 0 0 {name=l79 sig_type=std_logic lab=LOAD_N}
C {lab_pin.sym} 6390 560 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6200 560 0 0 {name=l81 sig_type=std_logic lab=LOAD_N}
C {lab_pin.sym} 6240 560 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6180 250 0 1 {name=l83 sig_type=std_logic lab=PA}
C {lab_pin.sym} 6330 280 0 1 {name=l84 sig_type=std_logic lab=PB}
C {lab_pin.sym} 6160 660 0 1 {name=l85 sig_type=std_logic lab=QA}
C {lab_pin.sym} 6160 640 0 1 {name=l86 sig_type=std_logic lab=QB}
C {sg13g2_pr/rppd.sym} 6550 520 0 0 {name=RCP w=1u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 6650 520 0 0 {name=RCN w=1u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 6600 650 0 0 {name=CM model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 6730 580 0 1 {name=l87 sig_type=std_logic lab=MID}
C {sg13g2_pr/sg13_hv_pmos.sym} 6810 100 0 0 {name=MMP l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6790 100 0 0 {name=l88 sig_type=std_logic lab=EN_N}
C {sg13g2_pr/rppd.sym} 6830 250 0 0 {name=RDT w=1u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6870 180 0 1 {name=l89 sig_type=std_logic lab=RT}
C {sg13g2_pr/rppd.sym} 6830 650 0 0 {name=RDB w=1u l=11u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 6810 760 0 0 {name=MMN l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6870 700 0 1 {name=l90 sig_type=std_logic lab=RB}
C {lab_pin.sym} 6790 760 0 0 {name=l91 sig_type=std_logic lab=DRV_EN}
C {sg13g2_pr/cap_cpara.sym} 6980 520 0 0 {name=CWANTP model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 7050 550 0 0 {name=CWANTN model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 6000 200 0 0 {name=CWPA model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 6000 170 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 6060 330 0 0 {name=CWPB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 6060 360 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 6000 590 0 0 {name=CWQB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 6000 560 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 6060 710 0 0 {name=CWQA model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 6060 740 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {wire load estimates,} 5930 140 0 0 0.2 0.2 {}
T {buses span the slices} 5930 160 0 0 0.2 0.2 {}
T {off while load} 6270 300 0 0 0.2 0.2 {}
T {off while load} 6270 610 0 0 0.2 0.2 {}
T {common-mode resistors} 6510 400 0 0 0.2 0.2 {}
T {mid-rail decoupling} 6620 700 0 0 0.2 0.2 {}
T {divider on only with drv_en} 6880 60 0 0 0.2 0.2 {}
T {mid-rail divider, set low} 6880 240 0 0 0.2 0.2 {}
T {for the pmos headroom} 6880 260 0 0 0.2 0.2 {}
T {wire load estimates} 6940 600 0 0 0.2 0.2 {}
C {opin.sym} 7140 440 0 0 {name=p9 lab=ANTP}
C {opin.sym} 7140 470 0 0 {name=p10 lab=ANTN}
C {iopin.sym} -300 0 0 1 {name=p11 lab=AVDD}
C {iopin.sym} -300 860 0 1 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 1040 0 0 {name=MI1p l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 1250 0 0 {name=MI1n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 130 1140 0 1 {name=l96 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 0 1140 0 0 {name=l97 sig_type=std_logic lab=DRV_EN}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1040 0 0 {name=MI2p l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1250 0 0 {name=MI2n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 390 1140 0 1 {name=l98 sig_type=std_logic lab=LOAD_N}
C {lab_pin.sym} 260 1140 0 0 {name=l99 sig_type=std_logic lab=LOAD}
T {enable complement} 0 1350 0 0 0.2 0.2 {}
T {load complement} 260 1350 0 0 0.2 0.2 {}
T {enable of slice 1} 480 1350 0 0 0.2 0.2 {}
T {enable of slice 2} 1000 1350 0 0 0.2 0.2 {}
T {enable of slice 3} 1520 1350 0 0 0.2 0.2 {}
T {each gate sized for its tail switches, so every slice} 480 1390 0 0 0.2 0.2 {}
T {is on within 0.3 ns of drv_en at ss 70 c} 480 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 1040 0 0 {name=MA0pa l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 1040 0 0 {name=MA0pb l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 1170 0 0 {name=MA0na l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 1250 0 0 {name=MA0nb l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1210 0 1 {name=l100 sig_type=std_logic lab=ma0_x}
C {lab_pin.sym} 560 1170 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 1100 0 0 {name=l102 sig_type=std_logic lab=DRV_EN}
C {lab_pin.sym} 660 1040 0 0 {name=l103 sig_type=std_logic lab=G0}
C {lab_pin.sym} 520 1250 0 0 {name=l104 sig_type=std_logic lab=G0}
C {lab_pin.sym} 750 1110 0 1 {name=l105 sig_type=std_logic lab=E0_N}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1040 0 0 {name=MB0p l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1250 0 0 {name=MB0n l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 910 1140 0 1 {name=l106 sig_type=std_logic lab=E0}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 1040 0 0 {name=MA1pa l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1040 0 0 {name=MA1pb l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 1170 0 0 {name=MA1na l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 1250 0 0 {name=MA1nb l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1210 0 1 {name=l107 sig_type=std_logic lab=ma1_x}
C {lab_pin.sym} 1080 1170 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 1100 0 0 {name=l109 sig_type=std_logic lab=DRV_EN}
C {lab_pin.sym} 1180 1040 0 0 {name=l110 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1040 1250 0 0 {name=l111 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1270 1110 0 1 {name=l112 sig_type=std_logic lab=E1_N}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1040 0 0 {name=MB1p l=0.4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1250 0 0 {name=MB1n l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1430 1140 0 1 {name=l113 sig_type=std_logic lab=E1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 1040 0 0 {name=MA2pa l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 1040 0 0 {name=MA2pb l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 1170 0 0 {name=MA2na l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 1250 0 0 {name=MA2nb l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 1210 0 1 {name=l114 sig_type=std_logic lab=ma2_x}
C {lab_pin.sym} 1600 1170 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1100 0 0 {name=l116 sig_type=std_logic lab=DRV_EN}
C {lab_pin.sym} 1700 1040 0 0 {name=l117 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1560 1250 0 0 {name=l118 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1790 1110 0 1 {name=l119 sig_type=std_logic lab=E2_N}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 1040 0 0 {name=MB2p l=0.4u w=32u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 1250 0 0 {name=MB2n l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1950 1140 0 1 {name=l120 sig_type=std_logic lab=E2}
C {lab_pin.sym} -40 980 0 0 {name=l121 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -40 1330 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {slice 0: always-on unit} -40 -170 0 0 0.4 0.4 {}
T {slice 1: unit 1, G0} 1500 -170 0 0 0.4 0.4 {}
T {slice 2: two units, G1} 3040 -170 0 0 0.4 0.4 {}
T {slice 3: four units, G2} 4580 -170 0 0 0.4 0.4 {}
T {each slice switches with its own tail units, so the load on every diode node,} -300 -300 0 0 0.3 0.3 {}
T {and with it every pole, scales with the gain code} -300 -270 0 0 0.3 0.3 {}
T {pull-up,} -60 -60 0 0 0.2 0.2 {}
T {ends the pulse} -60 -40 0 0 0.2 0.2 {}
T {copy for the} 80 -60 0 0 0.2 0.2 {}
T {sink, x0.67} 80 -40 0 0 0.2 0.2 {}
T {source mirror} 220 -60 0 0 0.2 0.2 {}
T {x3} 220 -40 0 0 0.2 0.2 {}
T {diode, 3 um} 360 -60 0 0 0.2 0.2 {}
T {fingers throughout} 360 -40 0 0 0.2 0.2 {}
T {pair 4.5 um a unit, 36 um} 310 320 0 0 0.2 0.2 {}
T {at top gain: no more gate} 310 340 0 0 0.2 0.2 {}
T {load than the oscillator} 310 360 0 0 0.2 0.2 {}
T {drains can drive} 310 380 0 0 0.2 0.2 {}
T {tail unit 108 um, 2.5 ua per um,} 450 705 0 0 0.2 0.2 {}
T {series switch above it,} 450 725 0 0 0.2 0.2 {}
T {so vbn sees no step} 450 745 0 0 0.2 0.2 {}
T {pull-down} -60 880 0 0 0.2 0.2 {}
T {sink diode} 80 880 0 0 0.2 0.2 {}
T {sink mirror x4.5,} 220 880 0 0 0.2 0.2 {}
T {1 um fingers} 220 900 0 0 0.2 0.2 {}
N -300 0 20 0 {}
N -300 480 380 480 {}
N -300 510 880 510 {}
N -300 800 660 800 {}
N -300 860 20 860 {}
N -40 1330 80 1330 {}
N -40 980 80 980 {}
N 0 1140 20 1140 {}
N 100 100 100 180 {}
N 100 100 120 100 {}
N 100 1250 100 1330 {}
N 100 1330 340 1330 {}
N 100 180 240 180 {}
N 100 700 100 760 {}
N 100 700 160 700 {}
N 100 760 120 760 {}
N 100 980 100 1040 {}
N 100 980 340 980 {}
N 1000 100 1020 100 {}
N 1000 1100 1020 1100 {}
N 1000 760 1020 760 {}
N 1020 100 1020 180 {}
N 1020 1040 1020 1100 {}
N 1020 1040 1040 1040 {}
N 1020 1100 1020 1170 {}
N 1020 1170 1040 1170 {}
N 1020 180 1160 180 {}
N 1020 700 1020 760 {}
N 1020 700 1100 700 {}
N 1050 530 1100 530 {}
N 1080 0 1080 100 {}
N 1080 0 1100 0 {}
N 1080 100 1100 100 {}
N 1080 1040 1100 1040 {}
N 1080 1070 1080 1110 {}
N 1080 1110 1080 1140 {}
N 1080 1110 1220 1110 {}
N 1080 1200 1080 1210 {}
N 1080 1210 1080 1220 {}
N 1080 1210 1120 1210 {}
N 1080 1250 1100 1250 {}
N 1080 1280 1080 1330 {}
N 1080 1330 1100 1330 {}
N 1080 760 1080 860 {}
N 1080 760 1100 760 {}
N 1080 860 1100 860 {}
N 1080 980 1080 1010 {}
N 1080 980 1100 980 {}
N 1100 0 1100 70 {}
N 1100 0 1220 0 {}
N 1100 1250 1100 1330 {}
N 1100 130 1100 400 {}
N 1100 1330 1380 1330 {}
N 1100 400 1100 530 {}
N 1100 530 1100 700 {}
N 1100 700 1100 730 {}
N 1100 700 1160 700 {}
N 1100 790 1100 860 {}
N 1100 860 1220 860 {}
N 1100 980 1100 1040 {}
N 1100 980 1220 980 {}
N 1140 100 1160 100 {}
N 1140 760 1160 760 {}
N 1160 100 1160 180 {}
N 1160 180 1240 180 {}
N 1160 700 1160 760 {}
N 1160 700 1240 700 {}
N 1220 0 1220 100 {}
N 1220 0 1240 0 {}
N 1220 100 1240 100 {}
N 1220 1040 1240 1040 {}
N 1220 1070 1220 1110 {}
N 1220 1110 1270 1110 {}
N 1220 760 1220 860 {}
N 1220 760 1240 760 {}
N 1220 860 1240 860 {}
N 1220 980 1220 1010 {}
N 1220 980 1240 980 {}
N 1240 0 1240 70 {}
N 1240 0 1560 0 {}
N 1240 130 1240 180 {}
N 1240 700 1240 730 {}
N 1240 790 1240 860 {}
N 1240 860 1560 860 {}
N 1240 980 1240 1040 {}
N 1240 980 1380 980 {}
N 1270 1110 1320 1110 {}
N 1320 1040 1320 1110 {}
N 1320 1040 1340 1040 {}
N 1320 1110 1320 1250 {}
N 1320 1250 1340 1250 {}
N 1380 1040 1400 1040 {}
N 1380 1070 1380 1140 {}
N 1380 1140 1380 1220 {}
N 1380 1140 1430 1140 {}
N 1380 1250 1400 1250 {}
N 1380 1280 1380 1330 {}
N 1380 1330 1400 1330 {}
N 1380 980 1380 1010 {}
N 1380 980 1400 980 {}
N 1400 1250 1400 1330 {}
N 1400 1330 1600 1330 {}
N 1400 980 1400 1040 {}
N 1400 980 1600 980 {}
N 1520 1100 1540 1100 {}
N 1540 1040 1540 1100 {}
N 1540 1040 1560 1040 {}
N 1540 1100 1540 1170 {}
N 1540 1170 1560 1170 {}
N 1560 0 1560 70 {}
N 1560 0 1580 0 {}
N 1560 100 1580 100 {}
N 1560 130 1560 180 {}
N 1560 180 1640 180 {}
N 1560 700 1560 730 {}
N 1560 700 1640 700 {}
N 1560 760 1580 760 {}
N 1560 790 1560 860 {}
N 1560 860 1580 860 {}
N 1580 0 1580 100 {}
N 1580 0 1700 0 {}
N 1580 760 1580 860 {}
N 1580 860 1700 860 {}
N 160 0 160 70 {}
N 160 0 180 0 {}
N 160 100 180 100 {}
N 160 130 160 400 {}
N 160 400 160 530 {}
N 160 530 160 700 {}
N 160 530 210 530 {}
N 160 700 160 730 {}
N 160 700 240 700 {}
N 160 760 180 760 {}
N 160 790 160 860 {}
N 160 860 180 860 {}
N 1600 1040 1620 1040 {}
N 1600 1070 1600 1110 {}
N 1600 1110 1600 1140 {}
N 1600 1110 1740 1110 {}
N 1600 1200 1600 1210 {}
N 1600 1210 1600 1220 {}
N 1600 1210 1640 1210 {}
N 1600 1250 1620 1250 {}
N 1600 1280 1600 1330 {}
N 1600 1330 1620 1330 {}
N 1600 980 1600 1010 {}
N 1600 980 1620 980 {}
N 1620 1250 1620 1330 {}
N 1620 1330 1900 1330 {}
N 1620 980 1620 1040 {}
N 1620 980 1740 980 {}
N 1640 100 1640 180 {}
N 1640 100 1660 100 {}
N 1640 180 1780 180 {}
N 1640 700 1640 760 {}
N 1640 700 1700 700 {}
N 1640 760 1660 760 {}
N 1700 0 1700 70 {}
N 1700 0 1720 0 {}
N 1700 100 1720 100 {}
N 1700 130 1700 400 {}
N 1700 400 1700 530 {}
N 1700 530 1700 700 {}
N 1700 530 1750 530 {}
N 1700 700 1700 730 {}
N 1700 700 1780 700 {}
N 1700 760 1720 760 {}
N 1700 790 1700 860 {}
N 1700 860 1720 860 {}
N 1720 0 1720 100 {}
N 1720 0 1840 0 {}
N 1720 760 1720 860 {}
N 1720 860 1840 860 {}
N 1740 1040 1760 1040 {}
N 1740 1070 1740 1110 {}
N 1740 1110 1790 1110 {}
N 1740 980 1740 1010 {}
N 1740 980 1760 980 {}
N 1760 980 1760 1040 {}
N 1760 980 1900 980 {}
N 1780 100 1780 180 {}
N 1780 100 1800 100 {}
N 1780 180 1920 180 {}
N 1780 700 1780 760 {}
N 1780 760 1800 760 {}
N 1790 1110 1840 1110 {}
N 180 0 180 100 {}
N 180 0 300 0 {}
N 180 760 180 860 {}
N 180 860 300 860 {}
N 1840 0 1840 70 {}
N 1840 0 1860 0 {}
N 1840 100 1860 100 {}
N 1840 1040 1840 1110 {}
N 1840 1040 1860 1040 {}
N 1840 1110 1840 1250 {}
N 1840 1250 1860 1250 {}
N 1840 130 1840 250 {}
N 1840 250 3380 250 {}
N 1840 660 1840 730 {}
N 1840 660 3380 660 {}
N 1840 760 1860 760 {}
N 1840 790 1840 860 {}
N 1840 860 1860 860 {}
N 1860 0 1860 100 {}
N 1860 0 1980 0 {}
N 1860 760 1860 860 {}
N 1860 860 2260 860 {}
N 1900 1040 1920 1040 {}
N 1900 1070 1900 1140 {}
N 1900 1140 1900 1220 {}
N 1900 1140 1950 1140 {}
N 1900 1250 1920 1250 {}
N 1900 1280 1900 1330 {}
N 1900 1330 1920 1330 {}
N 1900 980 1900 1010 {}
N 1900 980 1920 980 {}
N 1920 100 1920 180 {}
N 1920 100 1940 100 {}
N 1920 1250 1920 1330 {}
N 1920 1330 1940 1330 {}
N 1920 180 1980 180 {}
N 1920 420 1920 480 {}
N 1920 420 1940 420 {}
N 1920 480 3460 480 {}
N 1920 980 1920 1040 {}
N 1920 980 1940 980 {}
N 1980 0 1980 70 {}
N 1980 0 2000 0 {}
N 1980 100 2000 100 {}
N 1980 130 1980 180 {}
N 1980 180 1980 220 {}
N 1980 220 1980 300 {}
N 1980 300 1980 390 {}
N 1980 300 2030 300 {}
N 1980 450 1980 540 {}
N 1980 540 2030 540 {}
N 20 0 20 70 {}
N 20 0 40 0 {}
N 20 100 40 100 {}
N 20 1040 20 1140 {}
N 20 1040 40 1040 {}
N 20 1140 20 1250 {}
N 20 1250 40 1250 {}
N 20 130 20 180 {}
N 20 180 100 180 {}
N 20 700 100 700 {}
N 20 700 20 730 {}
N 20 760 40 760 {}
N 20 790 20 860 {}
N 20 860 40 860 {}
N 2000 0 2000 100 {}
N 2000 0 2340 0 {}
N 2030 540 2030 570 {}
N 2030 540 2070 540 {}
N 2070 540 2260 540 {}
N 2200 700 2200 800 {}
N 2200 700 2220 700 {}
N 2200 800 3740 800 {}
N 2260 540 2260 560 {}
N 2260 540 2360 540 {}
N 2260 620 2260 670 {}
N 2260 620 2300 620 {}
N 2260 700 2280 700 {}
N 2260 730 2260 860 {}
N 2260 860 2280 860 {}
N 2280 700 2280 860 {}
N 2280 860 2480 860 {}
N 2310 300 2360 300 {}
N 2340 0 2340 100 {}
N 2340 0 2360 0 {}
N 2340 100 2360 100 {}
N 2360 0 2360 70 {}
N 2360 0 2480 0 {}
N 2360 130 2360 180 {}
N 2360 180 2360 220 {}
N 2360 180 2420 180 {}
N 2360 220 2360 300 {}
N 2360 300 2360 390 {}
N 2360 450 2360 540 {}
N 240 100 240 180 {}
N 240 100 260 100 {}
N 240 180 380 180 {}
N 240 700 240 760 {}
N 240 760 260 760 {}
N 2400 100 2420 100 {}
N 2400 420 2420 420 {}
N 2420 100 2420 180 {}
N 2420 180 2560 180 {}
N 2420 420 2420 510 {}
N 2420 510 3960 510 {}
N 2480 0 2480 100 {}
N 2480 0 2500 0 {}
N 2480 100 2500 100 {}
N 2480 760 2480 860 {}
N 2480 760 2500 760 {}
N 2480 860 2500 860 {}
N 2500 0 2500 70 {}
N 2500 0 2620 0 {}
N 2500 130 2500 280 {}
N 2500 280 4040 280 {}
N 2500 640 2500 730 {}
N 2500 640 4040 640 {}
N 2500 790 2500 860 {}
N 2500 860 2620 860 {}
N 2540 100 2560 100 {}
N 2540 760 2560 760 {}
N 2560 100 2560 180 {}
N 2560 180 2700 180 {}
N 2560 700 2560 760 {}
N 2560 700 2640 700 {}
N 2590 530 2640 530 {}
N 260 1140 280 1140 {}
N 2620 0 2620 100 {}
N 2620 0 2640 0 {}
N 2620 100 2640 100 {}
N 2620 760 2620 860 {}
N 2620 760 2640 760 {}
N 2620 860 2640 860 {}
N 2640 0 2640 70 {}
N 2640 0 2760 0 {}
N 2640 130 2640 400 {}
N 2640 400 2640 530 {}
N 2640 530 2640 700 {}
N 2640 700 2640 730 {}
N 2640 700 2700 700 {}
N 2640 790 2640 860 {}
N 2640 860 2760 860 {}
N 2680 100 2700 100 {}
N 2680 760 2700 760 {}
N 2700 100 2700 180 {}
N 2700 180 2780 180 {}
N 2700 700 2700 760 {}
N 2700 700 2780 700 {}
N 2760 0 2760 100 {}
N 2760 0 2780 0 {}
N 2760 100 2780 100 {}
N 2760 760 2760 860 {}
N 2760 760 2780 760 {}
N 2760 860 2780 860 {}
N 2780 0 2780 70 {}
N 2780 0 3100 0 {}
N 2780 130 2780 180 {}
N 2780 700 2780 730 {}
N 2780 790 2780 860 {}
N 2780 860 3100 860 {}
N 280 1040 280 1140 {}
N 280 1040 300 1040 {}
N 280 1140 280 1250 {}
N 280 1250 300 1250 {}
N 300 0 300 70 {}
N 300 0 320 0 {}
N 300 100 320 100 {}
N 300 130 300 250 {}
N 300 250 1840 250 {}
N 300 660 1840 660 {}
N 300 660 300 730 {}
N 300 760 320 760 {}
N 300 790 300 860 {}
N 300 860 320 860 {}
N 3100 0 3100 70 {}
N 3100 0 3120 0 {}
N 3100 100 3120 100 {}
N 3100 130 3100 180 {}
N 3100 180 3180 180 {}
N 3100 700 3100 730 {}
N 3100 700 3180 700 {}
N 3100 760 3120 760 {}
N 3100 790 3100 860 {}
N 3100 860 3120 860 {}
N 3120 0 3120 100 {}
N 3120 0 3240 0 {}
N 3120 760 3120 860 {}
N 3120 860 3240 860 {}
N 3180 100 3180 180 {}
N 3180 100 3200 100 {}
N 3180 180 3320 180 {}
N 3180 700 3180 760 {}
N 3180 700 3240 700 {}
N 3180 760 3200 760 {}
N 320 0 320 100 {}
N 320 0 440 0 {}
N 320 760 320 860 {}
N 320 860 720 860 {}
N 3240 0 3240 70 {}
N 3240 0 3260 0 {}
N 3240 100 3260 100 {}
N 3240 130 3240 400 {}
N 3240 400 3240 530 {}
N 3240 530 3240 700 {}
N 3240 530 3290 530 {}
N 3240 700 3240 730 {}
N 3240 700 3320 700 {}
N 3240 760 3260 760 {}
N 3240 790 3240 860 {}
N 3240 860 3260 860 {}
N 3260 0 3260 100 {}
N 3260 0 3380 0 {}
N 3260 760 3260 860 {}
N 3260 860 3380 860 {}
N 3320 100 3320 180 {}
N 3320 100 3340 100 {}
N 3320 180 3460 180 {}
N 3320 700 3320 760 {}
N 3320 760 3340 760 {}
N 3380 0 3380 70 {}
N 3380 0 3400 0 {}
N 3380 100 3400 100 {}
N 3380 130 3380 250 {}
N 3380 250 4920 250 {}
N 3380 660 3380 730 {}
N 3380 660 4920 660 {}
N 3380 760 3400 760 {}
N 3380 790 3380 860 {}
N 3380 860 3400 860 {}
N 340 1040 360 1040 {}
N 340 1070 340 1140 {}
N 340 1140 340 1220 {}
N 340 1140 390 1140 {}
N 340 1250 360 1250 {}
N 340 1280 340 1330 {}
N 340 1330 360 1330 {}
N 340 980 340 1010 {}
N 340 980 360 980 {}
N 3400 0 3400 100 {}
N 3400 0 3520 0 {}
N 3400 760 3400 860 {}
N 3400 860 3800 860 {}
N 3460 100 3460 180 {}
N 3460 100 3480 100 {}
N 3460 180 3520 180 {}
N 3460 420 3460 480 {}
N 3460 420 3480 420 {}
N 3460 480 5000 480 {}
N 3520 0 3520 70 {}
N 3520 0 3540 0 {}
N 3520 100 3540 100 {}
N 3520 130 3520 180 {}
N 3520 180 3520 220 {}
N 3520 220 3520 300 {}
N 3520 300 3520 390 {}
N 3520 300 3570 300 {}
N 3520 450 3520 540 {}
N 3520 540 3570 540 {}
N 3540 0 3540 100 {}
N 3540 0 3880 0 {}
N 3570 540 3570 570 {}
N 3570 540 3610 540 {}
N 360 1250 360 1330 {}
N 360 1330 560 1330 {}
N 360 980 360 1040 {}
N 360 980 560 980 {}
N 3610 540 3800 540 {}
N 3740 700 3740 800 {}
N 3740 700 3760 700 {}
N 3740 800 5280 800 {}
N 380 100 380 180 {}
N 380 100 400 100 {}
N 380 180 440 180 {}
N 380 420 380 480 {}
N 380 420 400 420 {}
N 380 480 1920 480 {}
N 3800 540 3800 560 {}
N 3800 540 3900 540 {}
N 3800 620 3800 670 {}
N 3800 620 3840 620 {}
N 3800 700 3820 700 {}
N 3800 730 3800 860 {}
N 3800 860 3820 860 {}
N 3820 700 3820 860 {}
N 3820 860 4020 860 {}
N 3850 300 3900 300 {}
N 3880 0 3880 100 {}
N 3880 0 3900 0 {}
N 3880 100 3900 100 {}
N 3900 0 3900 70 {}
N 3900 0 4020 0 {}
N 3900 130 3900 180 {}
N 3900 180 3900 220 {}
N 3900 180 3960 180 {}
N 3900 220 3900 300 {}
N 3900 300 3900 390 {}
N 3900 450 3900 540 {}
N 3940 100 3960 100 {}
N 3940 420 3960 420 {}
N 3960 100 3960 180 {}
N 3960 180 4100 180 {}
N 3960 420 3960 510 {}
N 3960 510 5500 510 {}
N 40 0 160 0 {}
N 40 0 40 100 {}
N 40 760 40 860 {}
N 40 860 160 860 {}
N 4020 0 4020 100 {}
N 4020 0 4040 0 {}
N 4020 100 4040 100 {}
N 4020 760 4020 860 {}
N 4020 760 4040 760 {}
N 4020 860 4040 860 {}
N 4040 0 4040 70 {}
N 4040 0 4160 0 {}
N 4040 130 4040 280 {}
N 4040 280 5580 280 {}
N 4040 640 4040 730 {}
N 4040 640 5580 640 {}
N 4040 790 4040 860 {}
N 4040 860 4160 860 {}
N 4080 100 4100 100 {}
N 4080 760 4100 760 {}
N 4100 100 4100 180 {}
N 4100 180 4240 180 {}
N 4100 700 4100 760 {}
N 4100 700 4180 700 {}
N 4130 530 4180 530 {}
N 4160 0 4160 100 {}
N 4160 0 4180 0 {}
N 4160 100 4180 100 {}
N 4160 760 4160 860 {}
N 4160 760 4180 760 {}
N 4160 860 4180 860 {}
N 4180 0 4180 70 {}
N 4180 0 4300 0 {}
N 4180 130 4180 400 {}
N 4180 400 4180 530 {}
N 4180 530 4180 700 {}
N 4180 700 4180 730 {}
N 4180 700 4240 700 {}
N 4180 790 4180 860 {}
N 4180 860 4300 860 {}
N 4220 100 4240 100 {}
N 4220 760 4240 760 {}
N 4240 100 4240 180 {}
N 4240 180 4320 180 {}
N 4240 700 4240 760 {}
N 4240 700 4320 700 {}
N 4300 0 4300 100 {}
N 4300 0 4320 0 {}
N 4300 100 4320 100 {}
N 4300 760 4300 860 {}
N 4300 760 4320 760 {}
N 4300 860 4320 860 {}
N 4320 0 4320 70 {}
N 4320 0 4640 0 {}
N 4320 130 4320 180 {}
N 4320 700 4320 730 {}
N 4320 790 4320 860 {}
N 4320 860 4640 860 {}
N 440 0 440 70 {}
N 440 0 460 0 {}
N 440 100 460 100 {}
N 440 130 440 180 {}
N 440 180 440 220 {}
N 440 220 440 300 {}
N 440 300 440 390 {}
N 440 300 490 300 {}
N 440 450 440 540 {}
N 440 540 490 540 {}
N 460 0 460 100 {}
N 460 0 800 0 {}
N 4640 0 4640 70 {}
N 4640 0 4660 0 {}
N 4640 100 4660 100 {}
N 4640 130 4640 180 {}
N 4640 180 4720 180 {}
N 4640 700 4640 730 {}
N 4640 700 4720 700 {}
N 4640 760 4660 760 {}
N 4640 790 4640 860 {}
N 4640 860 4660 860 {}
N 4660 0 4660 100 {}
N 4660 0 4780 0 {}
N 4660 760 4660 860 {}
N 4660 860 4780 860 {}
N 4720 100 4720 180 {}
N 4720 100 4740 100 {}
N 4720 180 4860 180 {}
N 4720 700 4720 760 {}
N 4720 700 4780 700 {}
N 4720 760 4740 760 {}
N 4780 0 4780 70 {}
N 4780 0 4800 0 {}
N 4780 100 4800 100 {}
N 4780 130 4780 400 {}
N 4780 400 4780 530 {}
N 4780 530 4780 700 {}
N 4780 530 4830 530 {}
N 4780 700 4780 730 {}
N 4780 700 4860 700 {}
N 4780 760 4800 760 {}
N 4780 790 4780 860 {}
N 4780 860 4800 860 {}
N 480 1100 500 1100 {}
N 4800 0 4800 100 {}
N 4800 0 4920 0 {}
N 4800 760 4800 860 {}
N 4800 860 4920 860 {}
N 4860 100 4860 180 {}
N 4860 100 4880 100 {}
N 4860 180 5000 180 {}
N 4860 700 4860 760 {}
N 4860 760 4880 760 {}
N 490 540 490 570 {}
N 490 540 530 540 {}
N 4920 0 4920 70 {}
N 4920 0 4940 0 {}
N 4920 100 4940 100 {}
N 4920 130 4920 250 {}
N 4920 250 6000 250 {}
N 4920 660 4920 730 {}
N 4920 660 6060 660 {}
N 4920 760 4940 760 {}
N 4920 790 4920 860 {}
N 4920 860 4940 860 {}
N 4940 0 4940 100 {}
N 4940 0 5060 0 {}
N 4940 760 4940 860 {}
N 4940 860 5340 860 {}
N 500 1040 500 1100 {}
N 500 1040 520 1040 {}
N 500 1100 500 1170 {}
N 500 1170 520 1170 {}
N 5000 100 5000 180 {}
N 5000 100 5020 100 {}
N 5000 180 5060 180 {}
N 5000 420 5000 480 {}
N 5000 420 5020 420 {}
N 5060 0 5060 70 {}
N 5060 0 5080 0 {}
N 5060 100 5080 100 {}
N 5060 130 5060 180 {}
N 5060 180 5060 220 {}
N 5060 220 5060 300 {}
N 5060 300 5060 390 {}
N 5060 300 5110 300 {}
N 5060 450 5060 540 {}
N 5060 540 5110 540 {}
N 5080 0 5080 100 {}
N 5080 0 5420 0 {}
N 5110 540 5110 570 {}
N 5110 540 5150 540 {}
N 5150 540 5340 540 {}
N 5280 700 5280 800 {}
N 5280 700 5300 700 {}
N 530 540 720 540 {}
N 5340 540 5340 560 {}
N 5340 540 5440 540 {}
N 5340 620 5340 670 {}
N 5340 620 5380 620 {}
N 5340 700 5360 700 {}
N 5340 730 5340 860 {}
N 5340 860 5360 860 {}
N 5360 700 5360 860 {}
N 5360 860 5560 860 {}
N 5390 300 5440 300 {}
N 5420 0 5420 100 {}
N 5420 0 5440 0 {}
N 5420 100 5440 100 {}
N 5440 0 5440 70 {}
N 5440 0 5560 0 {}
N 5440 130 5440 180 {}
N 5440 180 5440 220 {}
N 5440 180 5500 180 {}
N 5440 220 5440 300 {}
N 5440 300 5440 390 {}
N 5440 450 5440 540 {}
N 5480 100 5500 100 {}
N 5480 420 5500 420 {}
N 5500 100 5500 180 {}
N 5500 180 5640 180 {}
N 5500 420 5500 510 {}
N 5560 0 5560 100 {}
N 5560 0 5580 0 {}
N 5560 100 5580 100 {}
N 5560 760 5560 860 {}
N 5560 760 5580 760 {}
N 5560 860 5580 860 {}
N 5580 0 5580 70 {}
N 5580 0 5700 0 {}
N 5580 130 5580 280 {}
N 5580 280 6060 280 {}
N 5580 640 5580 730 {}
N 5580 640 6000 640 {}
N 5580 790 5580 860 {}
N 5580 860 5700 860 {}
N 560 1040 580 1040 {}
N 560 1070 560 1110 {}
N 560 1110 560 1140 {}
N 560 1110 700 1110 {}
N 560 1200 560 1210 {}
N 560 1210 560 1220 {}
N 560 1210 600 1210 {}
N 560 1250 580 1250 {}
N 560 1280 560 1330 {}
N 560 1330 580 1330 {}
N 560 980 560 1010 {}
N 560 980 580 980 {}
N 5620 100 5640 100 {}
N 5620 760 5640 760 {}
N 5640 100 5640 180 {}
N 5640 180 5780 180 {}
N 5640 700 5640 760 {}
N 5640 700 5720 700 {}
N 5670 530 5720 530 {}
N 5700 0 5700 100 {}
N 5700 0 5720 0 {}
N 5700 100 5720 100 {}
N 5700 760 5700 860 {}
N 5700 760 5720 760 {}
N 5700 860 5720 860 {}
N 5720 0 5720 70 {}
N 5720 0 5840 0 {}
N 5720 130 5720 400 {}
N 5720 400 5720 530 {}
N 5720 530 5720 700 {}
N 5720 700 5720 730 {}
N 5720 700 5780 700 {}
N 5720 790 5720 860 {}
N 5720 860 5840 860 {}
N 5760 100 5780 100 {}
N 5760 760 5780 760 {}
N 5780 100 5780 180 {}
N 5780 180 5860 180 {}
N 5780 700 5780 760 {}
N 5780 700 5860 700 {}
N 580 1250 580 1330 {}
N 580 1330 860 1330 {}
N 580 980 580 1040 {}
N 580 980 700 980 {}
N 5840 0 5840 100 {}
N 5840 0 5860 0 {}
N 5840 100 5860 100 {}
N 5840 760 5840 860 {}
N 5840 760 5860 760 {}
N 5840 860 5860 860 {}
N 5860 0 5860 70 {}
N 5860 0 6260 0 {}
N 5860 130 5860 180 {}
N 5860 700 5860 730 {}
N 5860 790 5860 860 {}
N 5860 860 6600 860 {}
N 6000 230 6000 250 {}
N 6000 250 6180 250 {}
N 6000 620 6000 640 {}
N 6000 640 6160 640 {}
N 6060 280 6060 300 {}
N 6060 280 6330 280 {}
N 6060 660 6060 680 {}
N 6060 660 6160 660 {}
N 6160 640 6240 640 {}
N 6160 660 6390 660 {}
N 6180 250 6240 250 {}
N 6240 250 6240 290 {}
N 6240 320 6260 320 {}
N 6240 350 6240 440 {}
N 6240 440 6240 530 {}
N 6240 440 6550 440 {}
N 6240 590 6240 640 {}
N 6260 0 6260 320 {}
N 6260 0 6410 0 {}
N 6330 280 6390 280 {}
N 6390 280 6390 290 {}
N 6390 320 6410 320 {}
N 6390 350 6390 470 {}
N 6390 470 6390 530 {}
N 6390 470 6650 470 {}
N 6390 590 6390 660 {}
N 6410 0 6410 320 {}
N 6410 0 6830 0 {}
N 6550 440 6550 490 {}
N 6550 440 6980 440 {}
N 6550 550 6550 580 {}
N 6550 580 6600 580 {}
N 660 700 660 800 {}
N 660 700 680 700 {}
N 660 800 2200 800 {}
N 6600 580 6600 620 {}
N 6600 580 6650 580 {}
N 6600 680 6600 860 {}
N 6600 860 6830 860 {}
N 6650 470 6650 490 {}
N 6650 470 7050 470 {}
N 6650 550 6650 580 {}
N 6650 580 6730 580 {}
N 6730 580 6830 580 {}
N 6830 0 6830 70 {}
N 6830 0 6850 0 {}
N 6830 100 6850 100 {}
N 6830 130 6830 180 {}
N 6830 180 6830 220 {}
N 6830 180 6870 180 {}
N 6830 280 6830 580 {}
N 6830 580 6830 620 {}
N 6830 680 6830 700 {}
N 6830 700 6830 730 {}
N 6830 700 6870 700 {}
N 6830 760 6850 760 {}
N 6830 790 6830 860 {}
N 6830 860 6850 860 {}
N 6850 0 6850 100 {}
N 6850 760 6850 860 {}
N 6850 860 6980 860 {}
N 6980 440 6980 490 {}
N 6980 440 7140 440 {}
N 6980 550 6980 860 {}
N 6980 860 7050 860 {}
N 700 1040 720 1040 {}
N 700 1070 700 1110 {}
N 700 1110 750 1110 {}
N 700 980 700 1010 {}
N 700 980 720 980 {}
N 7050 470 7050 520 {}
N 7050 470 7140 470 {}
N 7050 580 7050 860 {}
N 720 540 720 560 {}
N 720 540 820 540 {}
N 720 620 720 670 {}
N 720 620 760 620 {}
N 720 700 740 700 {}
N 720 730 720 860 {}
N 720 860 740 860 {}
N 720 980 720 1040 {}
N 720 980 860 980 {}
N 740 700 740 860 {}
N 740 860 940 860 {}
N 750 1110 800 1110 {}
N 770 300 820 300 {}
N 80 1040 100 1040 {}
N 80 1070 80 1140 {}
N 80 1140 130 1140 {}
N 80 1140 80 1220 {}
N 80 1250 100 1250 {}
N 80 1280 80 1330 {}
N 80 1330 100 1330 {}
N 80 980 100 980 {}
N 80 980 80 1010 {}
N 800 0 800 100 {}
N 800 0 820 0 {}
N 800 100 820 100 {}
N 800 1040 800 1110 {}
N 800 1040 820 1040 {}
N 800 1110 800 1250 {}
N 800 1250 820 1250 {}
N 820 0 820 70 {}
N 820 0 940 0 {}
N 820 130 820 180 {}
N 820 180 820 220 {}
N 820 180 880 180 {}
N 820 220 820 300 {}
N 820 300 820 390 {}
N 820 450 820 540 {}
N 860 100 880 100 {}
N 860 1040 880 1040 {}
N 860 1070 860 1140 {}
N 860 1140 860 1220 {}
N 860 1140 910 1140 {}
N 860 1250 880 1250 {}
N 860 1280 860 1330 {}
N 860 1330 880 1330 {}
N 860 420 880 420 {}
N 860 980 860 1010 {}
N 860 980 880 980 {}
N 880 100 880 180 {}
N 880 1250 880 1330 {}
N 880 1330 1080 1330 {}
N 880 180 1020 180 {}
N 880 420 880 510 {}
N 880 510 2420 510 {}
N 880 980 1080 980 {}
N 880 980 880 1040 {}
N 940 0 940 100 {}
N 940 0 960 0 {}
N 940 100 960 100 {}
N 940 760 940 860 {}
N 940 760 960 760 {}
N 940 860 960 860 {}
N 960 0 1080 0 {}
N 960 0 960 70 {}
N 960 130 960 280 {}
N 960 280 2500 280 {}
N 960 640 2500 640 {}
N 960 640 960 730 {}
N 960 790 960 860 {}
N 960 860 1080 860 {}
