v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -1040 0 0 {name=p1 lab=DIN}
C {ipin.sym} 0 -1000 0 0 {name=p2 lab=POL}
C {ipin.sym} 0 -960 0 0 {name=p3 lab=CAL}
C {ipin.sym} 0 -920 0 0 {name=p4 lab=TX_EN}
C {ipin.sym} 0 -880 0 0 {name=p5 lab=VBN_DLY}
C {opin.sym} 0 -840 0 0 {name=p6 lab=OSC_EN}
C {opin.sym} 0 -800 0 0 {name=p7 lab=HOLD}
C {opin.sym} 0 -760 0 0 {name=p8 lab=EQ}
C {opin.sym} 0 -720 0 0 {name=p9 lab=INJ_P}
C {opin.sym} 0 -680 0 0 {name=p10 lab=INJ_N}
C {opin.sym} 0 -640 0 0 {name=p11 lab=WELL_HOLD}
C {opin.sym} 0 -600 0 0 {name=p12 lab=DRV_EN}
C {opin.sym} 0 -560 0 0 {name=p13 lab=LOAD}
C {opin.sym} 0 -520 0 0 {name=p14 lab=CNT_EN}
C {iopin.sym} 0 -480 0 0 {name=p15 lab=AVDD}
C {iopin.sym} 0 -440 0 0 {name=p16 lab=VSS}
N -260 0 2420 0 {}
C {lab_pin.sym} -260 0 0 0 {name=l1 sig_type=std_logic lab=AVDD}
N -260 760 2420 760 {}
C {lab_pin.sym} -260 760 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 80 0 0 {name=MA5 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 80 230 80 {}
N 230 80 230 0 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 180 0 0 {name=MA7 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 180 230 180 {}
N 230 180 230 0 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 280 0 0 {name=MA8 l=0.45u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 280 230 280 {}
N 230 280 230 0 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 80 0 0 {name=MA6 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 460 80 470 80 {}
N 470 80 470 0 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 420 0 0 {name=MA1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 420 230 420 {}
N 230 420 230 760 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 520 0 0 {name=MA2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 520 230 520 {}
N 230 520 230 760 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 470 0 0 {name=MA3 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 460 470 470 470 {}
N 470 470 470 760 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 470 0 0 {name=MA4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 700 470 710 470 {}
N 710 470 710 760 {}
N 220 50 220 0 {}
N 460 50 460 0 {}
N 220 110 220 150 {}
N 460 110 460 130 {}
N 460 130 220 130 {}
C {lab_wire.sym} 340 130 0 0 {name=l3 sig_type=std_logic lab=GATE2}
N 220 210 220 250 {}
C {lab_wire.sym} 220 230 0 0 {name=l4 sig_type=std_logic lab=GATE3}
N 220 310 220 390 {}
N 460 440 460 340 {}
N 700 440 700 340 {}
N 220 450 220 490 {}
C {lab_wire.sym} 220 470 0 0 {name=l5 sig_type=std_logic lab=GATE1}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 660 0 0 {name=MD3 l=2u w=72u ng=36 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 660 230 660 {}
N 230 660 230 760 {}
N 220 550 220 630 {}
N 220 690 220 760 {}
N 220 590 700 590 {}
C {lab_wire.sym} 540 590 0 0 {name=l6 sig_type=std_logic lab=SOURCE1}
N 460 500 460 590 {}
N 700 500 700 590 {}
N 180 660 160 660 {}
C {lab_pin.sym} 160 660 0 0 {name=l7 sig_type=std_logic lab=VBN_DLY}
N 180 80 40 80 {}
N 40 80 40 420 {}
N 40 420 180 420 {}
N 40 250 20 250 {}
C {lab_pin.sym} 20 250 0 0 {name=l8 sig_type=std_logic lab=DIN}
N 180 180 150 180 {}
C {lab_pin.sym} 150 180 0 0 {name=l9 sig_type=std_logic lab=CAL}
N 180 280 150 280 {}
C {lab_pin.sym} 150 280 0 0 {name=l10 sig_type=std_logic lab=CNT_EN}
N 180 520 150 520 {}
C {lab_pin.sym} 150 520 0 0 {name=l11 sig_type=std_logic lab=TX_EN}
N 420 80 400 80 {}
C {lab_pin.sym} 400 80 0 0 {name=l12 sig_type=std_logic lab=TX_EN}
N 420 470 400 470 {}
C {lab_pin.sym} 400 470 0 0 {name=l13 sig_type=std_logic lab=CAL}
N 660 470 640 470 {}
C {lab_pin.sym} 640 470 0 0 {name=l14 sig_type=std_logic lab=CNT_EN}
T {three levels in series, wide for the fall edge} 180 -40 0 0 0.2 0.2 {}
T {din and tx_en in series} -50 460 0 0 0.2 0.2 {}
T {keeps the bit up until the count window ends} 520 300 0 0 0.2 0.2 {}
T {90 ua, in the diode's 2 um x 2 um fingers} 240 700 0 0 0.2 0.2 {}
T {narrow, spares the cnt_en load} 350 250 0 0 0.2 0.2 {}
T {narrow, a cal start is no faster than a bit} 460 520 0 0 0.2 0.2 {}
N 220 340 760 340 {}
C {lab_wire.sym} 720 340 0 0 {name=l15 sig_type=std_logic lab=BIT_N}
C {sg13g2_pr/cap_cpara.sym} 760 600 0 0 {name=CB1 model=cparasitic C=3f spiceprefix=X}
N 760 570 760 340 {}
N 760 630 760 760 {}
T {wire to the starved stage} 780 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 200 0 0 {name=MD8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 940 200 950 200 {}
N 950 200 950 0 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 480 0 0 {name=MD9 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 940 480 950 480 {}
N 950 480 950 760 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 620 0 0 {name=MD10 l=2u w=50u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X}
N 940 620 950 620 {}
N 950 620 950 760 {}
N 940 170 940 0 {}
N 940 650 940 760 {}
N 940 230 940 450 {}
N 900 200 900 480 {}
N 940 510 940 590 {}
C {lab_wire.sym} 940 550 0 0 {name=l16 sig_type=std_logic lab=SOURCE2}
N 900 620 880 620 {}
C {lab_pin.sym} 880 620 0 0 {name=l17 sig_type=std_logic lab=VBN_DLY}
T {62.5 ua, sized with md3 to even the two edges} 960 690 0 0 0.2 0.2 {}
N 760 340 900 340 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 200 0 0 {name=MD12 l=0.45u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1160 200 1170 200 {}
N 1170 200 1170 0 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 480 0 0 {name=MD11 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1160 480 1170 480 {}
N 1170 480 1170 760 {}
N 1160 170 1160 0 {}
N 1160 510 1160 760 {}
N 1160 230 1160 450 {}
N 1120 200 1120 480 {}
T {wide, drives 38 um of gates} 1190 130 0 0 0.2 0.2 {}
N 940 340 1120 340 {}
C {lab_wire.sym} 980 340 0 0 {name=l18 sig_type=std_logic lab=DELAY2}
C {sg13g2_pr/cap_cpara.sym} 1240 600 0 0 {name=CD1 model=cparasitic C=2f spiceprefix=X}
N 1240 570 1240 340 {}
N 1240 630 1240 760 {}
T {wire to the drivers} 1260 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 200 0 0 {name=MO2 l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1400 200 1410 200 {}
N 1410 200 1410 0 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 480 0 0 {name=MO1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 480 1410 480 {}
N 1410 480 1410 760 {}
N 1400 170 1400 0 {}
N 1400 510 1400 760 {}
N 1400 230 1400 450 {}
N 1360 200 1360 480 {}
T {200 ff of tail switches} 1430 540 0 0 0.2 0.2 {}
N 1160 340 1360 340 {}
C {lab_wire.sym} 1260 340 0 0 {name=l19 sig_type=std_logic lab=DELAY2_N}
N 1400 300 1460 300 {}
C {lab_pin.sym} 1460 300 0 1 {name=l20 sig_type=std_logic lab=OSC_EN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 200 0 0 {name=MO4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1640 200 1650 200 {}
N 1650 200 1650 0 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 480 0 0 {name=MO3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1640 480 1650 480 {}
N 1650 480 1650 760 {}
N 1640 170 1640 0 {}
N 1640 510 1640 760 {}
N 1640 230 1640 450 {}
N 1600 200 1600 480 {}
T {20 ff} 1670 540 0 0 0.2 0.2 {}
N 1360 340 1600 340 {}
N 1640 300 1700 300 {}
C {lab_pin.sym} 1700 300 0 1 {name=l21 sig_type=std_logic lab=EQ}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 200 0 0 {name=MH1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1880 200 1890 200 {}
N 1890 200 1890 0 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 480 0 0 {name=MH2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1880 480 1890 480 {}
N 1890 480 1890 760 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 620 0 0 {name=MH3 l=2u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1880 620 1890 620 {}
N 1890 620 1890 760 {}
N 1880 170 1880 0 {}
N 1880 650 1880 760 {}
N 1880 230 1880 450 {}
N 1840 200 1840 480 {}
N 1880 510 1880 590 {}
C {lab_wire.sym} 1880 550 0 0 {name=l22 sig_type=std_logic lab=SOURCE3}
N 1840 620 1820 620 {}
C {lab_pin.sym} 1820 620 0 0 {name=l23 sig_type=std_logic lab=VBN_DLY}
T {25 ua: delay3 ends hold and drv_en 1.1 to 1.6 ns after osc_en} 1900 690 0 0 0.2 0.2 {}
N 1600 340 1840 340 {}
N 1880 340 1940 340 {}
C {lab_pin.sym} 1940 340 0 1 {name=l24 sig_type=std_logic lab=DELAY3}
N -260 1000 2900 1000 {}
C {lab_pin.sym} -260 1000 0 0 {name=l25 sig_type=std_logic lab=AVDD}
N -260 1760 2900 1760 {}
C {lab_pin.sym} -260 1760 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1080 0 0 {name=MF5 l=0.45u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 1080 230 1080 {}
N 230 1080 230 1000 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1180 0 0 {name=MF7 l=0.45u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 1180 230 1180 {}
N 230 1180 230 1000 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1280 0 0 {name=MF8 l=0.45u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 1280 230 1280 {}
N 230 1280 230 1000 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 1080 0 0 {name=MF6 l=0.45u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 460 1080 470 1080 {}
N 470 1080 470 1000 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1420 0 0 {name=MF1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 1420 230 1420 {}
N 230 1420 230 1760 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1520 0 0 {name=MF2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 1520 230 1520 {}
N 230 1520 230 1760 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1470 0 0 {name=MF3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 460 1470 470 1470 {}
N 470 1470 470 1760 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 1470 0 0 {name=MF4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 700 1470 710 1470 {}
N 710 1470 710 1760 {}
N 220 1050 220 1000 {}
N 460 1050 460 1000 {}
N 220 1110 220 1150 {}
N 460 1110 460 1130 {}
N 460 1130 220 1130 {}
C {lab_wire.sym} 340 1130 0 0 {name=l27 sig_type=std_logic lab=GF2}
N 220 1210 220 1250 {}
C {lab_wire.sym} 220 1230 0 0 {name=l28 sig_type=std_logic lab=GF3}
N 220 1310 220 1390 {}
N 460 1440 460 1340 {}
N 700 1440 700 1340 {}
N 220 1450 220 1490 {}
C {lab_wire.sym} 220 1470 0 0 {name=l29 sig_type=std_logic lab=GF1}
N 220 1550 220 1760 {}
N 460 1500 460 1760 {}
N 700 1500 700 1760 {}
N 180 1080 40 1080 {}
N 40 1080 40 1420 {}
N 40 1420 180 1420 {}
N 40 1250 20 1250 {}
C {lab_pin.sym} 20 1250 0 0 {name=l30 sig_type=std_logic lab=DIN}
N 180 1180 150 1180 {}
C {lab_pin.sym} 150 1180 0 0 {name=l31 sig_type=std_logic lab=CAL}
N 180 1280 150 1280 {}
C {lab_pin.sym} 150 1280 0 0 {name=l32 sig_type=std_logic lab=CNT_EN}
N 180 1520 150 1520 {}
C {lab_pin.sym} 150 1520 0 0 {name=l33 sig_type=std_logic lab=TX_EN}
N 420 1080 400 1080 {}
C {lab_pin.sym} 400 1080 0 0 {name=l34 sig_type=std_logic lab=TX_EN}
N 420 1470 400 1470 {}
C {lab_pin.sym} 400 1470 0 0 {name=l35 sig_type=std_logic lab=CAL}
N 660 1470 640 1470 {}
C {lab_pin.sym} 640 1470 0 0 {name=l36 sig_type=std_logic lab=CNT_EN}
T {fast copy of the bit gate, unstarved} 180 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1200 0 0 {name=MF10 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 860 1200 870 1200 {}
N 870 1200 870 1000 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1480 0 0 {name=MF9 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 860 1480 870 1480 {}
N 870 1480 870 1760 {}
N 860 1170 860 1000 {}
N 860 1510 860 1760 {}
N 860 1230 860 1450 {}
N 820 1200 820 1480 {}
T {hold, drive and injection start with the bit} 890 1540 0 0 0.2 0.2 {}
N 220 1340 820 1340 {}
C {lab_wire.sym} 720 1340 0 0 {name=l37 sig_type=std_logic lab=BITF_N}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 1140 0 0 {name=MH6 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1180 1140 1190 1140 {}
N 1190 1140 1190 1000 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 1260 0 0 {name=MH7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1180 1260 1190 1260 {}
N 1190 1260 1190 1000 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 1480 0 0 {name=MH4 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1180 1480 1190 1480 {}
N 1190 1480 1190 1760 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1480 0 0 {name=MH5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1420 1480 1430 1480 {}
N 1430 1480 1430 1760 {}
N 1180 1110 1180 1000 {}
N 1180 1170 1180 1230 {}
C {lab_wire.sym} 1180 1200 0 0 {name=l38 sig_type=std_logic lab=HOLD1}
N 1180 1290 1180 1450 {}
N 1180 1510 1180 1760 {}
N 1420 1510 1420 1760 {}
N 1420 1450 1420 1340 {}
N 860 1340 1040 1340 {}
N 1140 1140 1040 1140 {}
N 1040 1140 1040 1480 {}
N 1040 1480 1140 1480 {}
C {lab_wire.sym} 920 1340 0 0 {name=l39 sig_type=std_logic lab=BITF}
N 1140 1260 1110 1260 {}
C {lab_pin.sym} 1110 1260 0 0 {name=l40 sig_type=std_logic lab=DELAY3}
N 1380 1480 1360 1480 {}
C {lab_pin.sym} 1360 1480 0 0 {name=l41 sig_type=std_logic lab=DELAY3}
T {nor of bit and delay3: wide on the fast bit, small on delay3} 1210 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1480 1600 0 0 {name=CH2 model=cparasitic C=3f spiceprefix=X}
N 1480 1570 1480 1340 {}
N 1480 1630 1480 1760 {}
T {wire to two drivers} 1500 1680 0 0 0.2 0.2 {}
N 1180 1340 1480 1340 {}
C {lab_wire.sym} 1320 1340 0 0 {name=l42 sig_type=std_logic lab=HOLD_N}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 1200 0 0 {name=MH9 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1660 1200 1670 1200 {}
N 1670 1200 1670 1000 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 1480 0 0 {name=MH8 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1660 1480 1670 1480 {}
N 1670 1480 1670 1760 {}
N 1660 1170 1660 1000 {}
N 1660 1510 1660 1760 {}
N 1660 1230 1660 1450 {}
N 1620 1200 1620 1480 {}
T {60 ff of pull-up gates, released before osc_en} 1690 1540 0 0 0.2 0.2 {}
N 1480 1340 1620 1340 {}
N 1660 1300 1720 1300 {}
C {lab_pin.sym} 1720 1300 0 1 {name=l43 sig_type=std_logic lab=HOLD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 1200 0 0 {name=MH11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1900 1200 1910 1200 {}
N 1910 1200 1910 1000 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 1480 0 0 {name=MH10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1900 1480 1910 1480 {}
N 1910 1480 1910 1760 {}
N 1900 1170 1900 1000 {}
N 1900 1510 1900 1760 {}
N 1900 1230 1900 1450 {}
N 1860 1200 1860 1480 {}
T {10 ff} 1930 1540 0 0 0.2 0.2 {}
N 1620 1340 1860 1340 {}
N 1900 1300 1960 1300 {}
C {lab_pin.sym} 1960 1300 0 1 {name=l44 sig_type=std_logic lab=WELL_HOLD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 1140 0 0 {name=MG1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2260 1140 2270 1140 {}
N 2270 1140 2270 1000 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 1260 0 0 {name=MG2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2260 1260 2270 1260 {}
N 2270 1260 2270 1000 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1480 0 0 {name=MG3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2260 1480 2270 1480 {}
N 2270 1480 2270 1760 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 1480 0 0 {name=MG4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2500 1480 2510 1480 {}
N 2510 1480 2510 1760 {}
N 2260 1110 2260 1000 {}
N 2260 1170 2260 1230 {}
C {lab_wire.sym} 2260 1200 0 0 {name=l90 sig_type=std_logic lab=DG1}
N 2260 1290 2260 1450 {}
N 2260 1510 2260 1760 {}
N 2500 1510 2500 1760 {}
N 2500 1450 2500 1340 {}
N 2220 1140 2120 1140 {}
N 2120 1140 2120 1400 {}
N 2120 1400 2120 1480 {}
N 2120 1480 2220 1480 {}
N 2060 1400 2120 1400 {}
C {lab_pin.sym} 2060 1400 0 0 {name=l91 sig_type=std_logic lab=BITF}
N 2220 1260 2190 1260 {}
C {lab_pin.sym} 2190 1260 0 0 {name=l92 sig_type=std_logic lab=DELAY3}
N 2460 1480 2440 1480 {}
C {lab_pin.sym} 2440 1480 0 0 {name=l93 sig_type=std_logic lab=DELAY3}
T {own nor for drv_en, so hold_n does not carry its load} 2160 1060 0 0 0.2 0.2 {}
N 2260 1340 2500 1340 {}
N 2500 1340 2700 1340 {}
C {lab_wire.sym} 2600 1340 0 0 {name=l94 sig_type=std_logic lab=DRVEN_N}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 1200 0 0 {name=MH13 l=0.45u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2740 1200 2750 1200 {}
N 2750 1200 2750 1000 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 1480 0 0 {name=MH12 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2740 1480 2750 1480 {}
N 2750 1480 2750 1760 {}
N 2740 1170 2740 1000 {}
N 2740 1510 2740 1760 {}
N 2740 1230 2740 1450 {}
N 2700 1200 2700 1480 {}
T {wide: 150 ff of tail switches and gain gates} 2560 1540 0 0 0.2 0.2 {}
T {in under 0.2 ns, ahead of osc_en} 2560 1570 0 0 0.2 0.2 {}
N 2740 1300 2800 1300 {}
C {lab_pin.sym} 2800 1300 0 1 {name=l45 sig_type=std_logic lab=DRV_EN}
N -260 2000 2420 2000 {}
C {lab_pin.sym} -260 2000 0 0 {name=l46 sig_type=std_logic lab=AVDD}
N -260 2760 2420 2760 {}
C {lab_pin.sym} -260 2760 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2200 0 0 {name=MI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 2200 130 2200 {}
N 130 2200 130 2000 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2480 0 0 {name=MI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 2480 130 2480 {}
N 130 2480 130 2760 {}
N 120 2170 120 2000 {}
N 120 2510 120 2760 {}
N 120 2230 120 2450 {}
N 80 2200 80 2480 {}
N 80 2340 40 2340 {}
C {lab_pin.sym} 40 2340 0 0 {name=l48 sig_type=std_logic lab=POL}
N 120 2340 180 2340 {}
C {lab_pin.sym} 180 2340 0 1 {name=l49 sig_type=std_logic lab=POL_N}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2080 0 0 {name=MI6 l=0.45u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 2080 530 2080 {}
N 530 2080 530 2000 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2180 0 0 {name=MI7 l=0.45u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 2180 530 2180 {}
N 530 2180 530 2000 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2280 0 0 {name=MI8 l=0.45u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 2280 530 2280 {}
N 530 2280 530 2000 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2480 0 0 {name=MI3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 520 2480 530 2480 {}
N 530 2480 530 2760 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2480 0 0 {name=MI4 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 720 2480 730 2480 {}
N 730 2480 730 2760 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2480 0 0 {name=MI5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 920 2480 930 2480 {}
N 930 2480 930 2760 {}
N 520 2050 520 2000 {}
N 520 2110 520 2150 {}
C {lab_wire.sym} 520 2130 0 0 {name=l50 sig_type=std_logic lab=INJ_P1}
N 520 2210 520 2250 {}
C {lab_wire.sym} 520 2230 0 0 {name=l51 sig_type=std_logic lab=INJ_P2}
N 520 2310 520 2450 {}
N 720 2450 720 2340 {}
N 920 2450 920 2340 {}
N 520 2340 1000 2340 {}
N 520 2510 520 2760 {}
N 720 2510 720 2760 {}
N 920 2510 920 2760 {}
N 480 2080 450 2080 {}
C {lab_pin.sym} 450 2080 0 0 {name=l54 sig_type=std_logic lab=POL_N}
N 420 2280 420 2480 {}
N 420 2480 480 2480 {}
N 420 2300 400 2300 {}
C {lab_pin.sym} 400 2300 0 0 {name=l52 sig_type=std_logic lab=BITF_N}
N 480 2180 450 2180 {}
C {lab_pin.sym} 450 2180 0 0 {name=l53 sig_type=std_logic lab=OSC_EN}
N 480 2280 420 2280 {}
N 680 2480 660 2480 {}
C {lab_pin.sym} 660 2480 0 0 {name=l55 sig_type=std_logic lab=OSC_EN}
N 880 2480 860 2480 {}
C {lab_pin.sym} 860 2480 0 0 {name=l56 sig_type=std_logic lab=POL_N}
C {lab_pin.sym} 1000 2340 0 1 {name=l57 sig_type=std_logic lab=INJ_P}
T {three pmos in series, polarity at the top so the inner nodes rest at avdd} 550 2020 0 0 0.2 0.2 {}
T {16 um, so the first lobe hardly moves with corner} 550 2040 0 0 0.2 0.2 {}
T {6 um pull-downs on osc_en end the injection} 550 2800 0 0 0.2 0.2 {}
T {as the tails start} 550 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2080 0 0 {name=MI12 l=0.45u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 2080 1230 2080 {}
N 1230 2080 1230 2000 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2180 0 0 {name=MI13 l=0.45u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 2180 1230 2180 {}
N 1230 2180 1230 2000 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2280 0 0 {name=MI14 l=0.45u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 2280 1230 2280 {}
N 1230 2280 1230 2000 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2480 0 0 {name=MI9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 2480 1230 2480 {}
N 1230 2480 1230 2760 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2480 0 0 {name=MI10 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1420 2480 1430 2480 {}
N 1430 2480 1430 2760 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2480 0 0 {name=MI11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1620 2480 1630 2480 {}
N 1630 2480 1630 2760 {}
N 1220 2050 1220 2000 {}
N 1220 2110 1220 2150 {}
C {lab_wire.sym} 1220 2130 0 0 {name=l58 sig_type=std_logic lab=INJ_N1}
N 1220 2210 1220 2250 {}
C {lab_wire.sym} 1220 2230 0 0 {name=l59 sig_type=std_logic lab=INJ_N2}
N 1220 2310 1220 2450 {}
N 1420 2450 1420 2340 {}
N 1620 2450 1620 2340 {}
N 1220 2340 1700 2340 {}
N 1220 2510 1220 2760 {}
N 1420 2510 1420 2760 {}
N 1620 2510 1620 2760 {}
N 1180 2080 1150 2080 {}
C {lab_pin.sym} 1150 2080 0 0 {name=l62 sig_type=std_logic lab=POL}
N 1120 2280 1120 2480 {}
N 1120 2480 1180 2480 {}
N 1120 2300 1100 2300 {}
C {lab_pin.sym} 1100 2300 0 0 {name=l60 sig_type=std_logic lab=BITF_N}
N 1180 2180 1150 2180 {}
C {lab_pin.sym} 1150 2180 0 0 {name=l61 sig_type=std_logic lab=OSC_EN}
N 1180 2280 1120 2280 {}
N 1380 2480 1360 2480 {}
C {lab_pin.sym} 1360 2480 0 0 {name=l63 sig_type=std_logic lab=OSC_EN}
N 1580 2480 1560 2480 {}
C {lab_pin.sym} 1560 2480 0 0 {name=l64 sig_type=std_logic lab=POL}
C {lab_pin.sym} 1700 2340 0 1 {name=l65 sig_type=std_logic lab=INJ_N}
N -260 3000 2420 3000 {}
C {lab_pin.sym} -260 3000 0 0 {name=l66 sig_type=std_logic lab=AVDD}
N -260 3760 2420 3760 {}
C {lab_pin.sym} -260 3760 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 3200 0 0 {name=ML2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 3200 130 3200 {}
N 130 3200 130 3000 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 3480 0 0 {name=ML1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 3480 130 3480 {}
N 130 3480 130 3760 {}
N 120 3170 120 3000 {}
N 120 3510 120 3760 {}
N 120 3230 120 3450 {}
N 80 3200 80 3480 {}
T {100 ff} 150 3540 0 0 0.2 0.2 {}
N 80 3340 40 3340 {}
C {lab_pin.sym} 40 3340 0 0 {name=l68 sig_type=std_logic lab=TX_EN}
N 120 3340 180 3340 {}
C {lab_pin.sym} 180 3340 0 1 {name=l69 sig_type=std_logic lab=LOAD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 3200 0 0 {name=MC1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 3200 490 3200 {}
N 490 3200 490 3000 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 3480 0 0 {name=MC2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 480 3480 490 3480 {}
N 490 3480 490 3760 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 3620 0 0 {name=MC3 l=2u w=6u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
N 480 3620 490 3620 {}
N 490 3620 490 3760 {}
N 480 3170 480 3000 {}
N 480 3650 480 3760 {}
N 480 3230 480 3450 {}
N 440 3200 440 3480 {}
N 480 3510 480 3590 {}
C {lab_wire.sym} 480 3550 0 0 {name=l70 sig_type=std_logic lab=SOURCE4}
N 440 3620 420 3620 {}
C {lab_pin.sym} 420 3620 0 0 {name=l71 sig_type=std_logic lab=VBN_DLY}
T {7.5 ua} 500 3690 0 0 0.2 0.2 {}
N 440 3340 400 3340 {}
C {lab_pin.sym} 400 3340 0 0 {name=l72 sig_type=std_logic lab=CAL}
C {sg13g2_pr/cap_cmim.sym} 580 3600 0 0 {name=CC1 model=cap_cmim w=2.4u l=2.4u m=1 spiceprefix=X}
N 580 3570 580 3340 {}
N 580 3630 580 3760 {}
T {sets about 1.3 ns with mc3} 600 3680 0 0 0.2 0.2 {}
N 480 3340 580 3340 {}
C {lab_wire.sym} 520 3340 0 0 {name=l73 sig_type=std_logic lab=DELAY4}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 3200 0 0 {name=MC5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 780 3200 790 3200 {}
N 790 3200 790 3000 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 3480 0 0 {name=MC4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 780 3480 790 3480 {}
N 790 3480 790 3760 {}
N 780 3170 780 3000 {}
N 780 3510 780 3760 {}
N 780 3230 780 3450 {}
N 740 3200 740 3480 {}
N 580 3340 740 3340 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 3200 0 0 {name=MC7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1000 3200 1010 3200 {}
N 1010 3200 1010 3000 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 3480 0 0 {name=MC6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1000 3480 1010 3480 {}
N 1010 3480 1010 3760 {}
N 1000 3170 1000 3000 {}
N 1000 3510 1000 3760 {}
N 1000 3230 1000 3450 {}
N 960 3200 960 3480 {}
N 780 3340 960 3340 {}
C {lab_wire.sym} 840 3340 0 0 {name=l74 sig_type=std_logic lab=DELAY4_N}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 3200 0 0 {name=MC8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 3200 1230 3200 {}
N 1230 3200 1230 3000 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3480 0 0 {name=MC9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 3480 1230 3480 {}
N 1230 3480 1230 3760 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3620 0 0 {name=MC10 l=2u w=6u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 3620 1230 3620 {}
N 1230 3620 1230 3760 {}
N 1220 3170 1220 3000 {}
N 1220 3650 1220 3760 {}
N 1220 3230 1220 3450 {}
N 1180 3200 1180 3480 {}
N 1220 3510 1220 3590 {}
C {lab_wire.sym} 1220 3550 0 0 {name=l75 sig_type=std_logic lab=SOURCE5}
N 1180 3620 1160 3620 {}
C {lab_pin.sym} 1160 3620 0 0 {name=l76 sig_type=std_logic lab=VBN_DLY}
T {7.5 ua, as mc3} 1240 3690 0 0 0.2 0.2 {}
N 1000 3340 1180 3340 {}
C {lab_wire.sym} 1060 3340 0 0 {name=l77 sig_type=std_logic lab=DELAY4_P}
C {sg13g2_pr/cap_cmim.sym} 1320 3600 0 0 {name=CC2 model=cap_cmim w=2.3u l=2.3u m=1 spiceprefix=X}
N 1320 3570 1320 3340 {}
N 1320 3630 1320 3760 {}
T {smaller than cc1, evens the window edges} 1340 3680 0 0 0.2 0.2 {}
N 1220 3340 1320 3340 {}
C {lab_wire.sym} 1260 3340 0 0 {name=l78 sig_type=std_logic lab=DELAY5}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 3200 0 0 {name=MC12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1520 3200 1530 3200 {}
N 1530 3200 1530 3000 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3480 0 0 {name=MC11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1520 3480 1530 3480 {}
N 1530 3480 1530 3760 {}
N 1520 3170 1520 3000 {}
N 1520 3510 1520 3760 {}
N 1520 3230 1520 3450 {}
N 1480 3200 1480 3480 {}
N 1320 3340 1480 3340 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 3200 0 0 {name=MC14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1740 3200 1750 3200 {}
N 1750 3200 1750 3000 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 3480 0 0 {name=MC13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1740 3480 1750 3480 {}
N 1750 3480 1750 3760 {}
N 1740 3170 1740 3000 {}
N 1740 3510 1740 3760 {}
N 1740 3230 1740 3450 {}
N 1700 3200 1700 3480 {}
T {limiter and the bit gate} 1770 3540 0 0 0.2 0.2 {}
N 1520 3340 1700 3340 {}
C {lab_wire.sym} 1580 3340 0 0 {name=l79 sig_type=std_logic lab=DELAY5_N}
C {sg13g2_pr/cap_cpara.sym} 1840 3600 0 0 {name=CC3 model=cparasitic C=5f spiceprefix=X}
N 1840 3570 1840 3340 {}
N 1840 3630 1840 3760 {}
T {wire to the limiter} 1860 3680 0 0 0.2 0.2 {}
N 1740 3340 1920 3340 {}
C {lab_pin.sym} 1920 3340 0 1 {name=l80 sig_type=std_logic lab=CNT_EN}
