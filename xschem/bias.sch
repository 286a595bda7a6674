v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 520 0 0 {name=p1 lab=IBIAS}
C {ipin.sym} 40 960 0 0 {name=p2 lab=OSC_EN}
C {ipin.sym} 40 1120 0 0 {name=p3 lab=DRV_EN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 620 0 1 {name=MR l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 620 0 0 {name=MN l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 100 680 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 260 0 1 {name=MP l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 440 470 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 460 300 0 1 {name=lr1 sig_type=std_logic lab=BIAS_P}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 920 0 0 {name=MIOP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=MION l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 890 0 1 {name=lr16 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 1030 0 1 {name=lr17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 960 0 1 {name=lr18 sig_type=std_logic lab=OSC_EN_N}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1080 0 0 {name=MIDP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1160 0 0 {name=MIDN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1050 0 1 {name=lr19 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 1190 0 1 {name=lr20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1120 0 1 {name=lr21 sig_type=std_logic lab=DRV_EN_N}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 260 0 0 {name=MPO l=2u w=30u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 630 305 0 1 {name=l1 sig_type=std_logic lab=CASC_OSC}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 380 0 0 {name=MCO l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 380 0 0 {name=l2 sig_type=std_logic lab=TAP_OSC}
C {lab_pin.sym} 615 380 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 570 500 0 0 {name=l4 sig_type=std_logic lab=DIODE_OSC}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 620 0 1 {name=MDO l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 320 0 0 {name=MFO l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 715 320 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 720 0 0 {name=MSO l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 720 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 740 395 0 1 {name=l7 sig_type=std_logic lab=LINE_OSC}
C {sg13g2_pr/rppd.sym} 800 450 0 0 {name=R1 w=0.5u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 495 0 1 {name=l8 sig_type=std_logic lab=FILTER_OSC}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 540 0 0 {name=MS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 810 540 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 540 0 0 {name=l10 sig_type=std_logic lab=OSC_EN_N}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 540 0 1 {name=MT1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 890 540 0 0 {name=l11 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 940 540 0 1 {name=l12 sig_type=std_logic lab=OSC_EN}
C {sg13g2_pr/rhigh.sym} 1020 540 0 0 {name=RB1 w=0.5u l=370u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 800 700 0 0 {name=C1 model=cap_cmim w=164u l=164u m=1 spiceprefix=X}
C {opin.sym} 1060 640 0 0 {name=p4 lab=VBN_OSC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 260 0 0 {name=MPD l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1190 305 0 1 {name=l13 sig_type=std_logic lab=CASC_DRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 380 0 0 {name=MCD l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 380 0 0 {name=l14 sig_type=std_logic lab=TAP_DRV}
C {lab_pin.sym} 1175 380 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1130 500 0 0 {name=l16 sig_type=std_logic lab=DIODE_DRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 620 0 1 {name=MDD l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 320 0 0 {name=MFD l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1275 320 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 720 0 0 {name=MSD l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 720 0 0 {name=l18 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1300 395 0 1 {name=l19 sig_type=std_logic lab=LINE_DRV}
C {sg13g2_pr/rppd.sym} 1360 450 0 0 {name=R2 w=0.5u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 495 0 1 {name=l20 sig_type=std_logic lab=FILTER_DRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 540 0 0 {name=MS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 540 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 540 0 0 {name=l22 sig_type=std_logic lab=DRV_EN_N}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 540 0 1 {name=MT2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1450 540 0 0 {name=l23 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1500 540 0 1 {name=l24 sig_type=std_logic lab=DRV_EN}
C {sg13g2_pr/rhigh.sym} 1580 540 0 0 {name=RB2 w=0.5u l=370u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1360 700 0 0 {name=C2 model=cap_cmim w=156u l=156u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1440 700 0 0 {name=C2B model=cap_cmim w=156u l=156u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1520 700 0 0 {name=C2C model=cap_cmim w=156u l=156u m=1 spiceprefix=X}
C {opin.sym} 1620 640 0 0 {name=p5 lab=VBN_DRV}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 260 0 0 {name=MPL l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1750 305 0 1 {name=l25 sig_type=std_logic lab=CASC_DLY}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 380 0 0 {name=MCL l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 380 0 0 {name=l26 sig_type=std_logic lab=TAP_DLY}
C {lab_pin.sym} 1735 380 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1690 500 0 0 {name=l28 sig_type=std_logic lab=DIODE_DLY}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 620 0 1 {name=MDL l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 320 0 0 {name=MFL l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1835 320 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 720 0 0 {name=MSL l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 720 0 0 {name=l30 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1860 395 0 1 {name=l31 sig_type=std_logic lab=LINE_DLY}
C {sg13g2_pr/rppd.sym} 1920 450 0 0 {name=R3 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1920 700 0 0 {name=C3 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {opin.sym} 2060 560 0 0 {name=p6 lab=VBN_DLY}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 260 0 0 {name=MPM l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 620 0 0 {name=MDM l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 395 0 1 {name=l32 sig_type=std_logic lab=DIODE_LIM}
C {sg13g2_pr/rppd.sym} 2280 450 0 0 {name=R4 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2280 700 0 0 {name=C4 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {opin.sym} 2420 560 0 0 {name=p7 lab=VBN_LIM}
C {sg13g2_pr/rppd.sym} 2520 170 0 0 {name=RS1 w=0.5u l=1160u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2560 220 0 1 {name=l33 sig_type=std_logic lab=TAP_OSC}
C {sg13g2_pr/rppd.sym} 2520 270 0 0 {name=RS2 w=0.5u l=130u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2560 320 0 1 {name=l34 sig_type=std_logic lab=TAP_DLY}
C {sg13g2_pr/rppd.sym} 2520 370 0 0 {name=RS3 w=0.5u l=340u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2560 420 0 1 {name=l35 sig_type=std_logic lab=TAP_DRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 620 0 0 {name=MNS l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 620 0 0 {name=l36 sig_type=std_logic lab=IBIAS}
C {iopin.sym} 40 100 0 1 {name=p8 lab=AVDD}
C {iopin.sym} 40 860 0 1 {name=p9 lab=VSS}
N 40 520 180 520 {}
N 180 520 180 590 {}
N 220 620 300 620 {}
N 180 560 260 560 {}
N 260 560 260 620 {}
N 180 650 180 860 {}
N 340 650 340 860 {}
N 180 620 170 620 {}
N 170 620 170 665 {}
N 170 665 180 665 {}
N 340 620 350 620 {}
N 350 620 350 665 {}
N 350 665 340 665 {}
N 100 520 100 650 {}
N 100 710 100 860 {}
N 340 590 340 290 {}
N 340 230 340 100 {}
N 340 260 330 260 {}
N 330 260 330 215 {}
N 330 215 340 215 {}
N 340 330 420 330 {}
N 420 330 420 190 {}
N 380 260 380 190 {}
N 380 190 420 190 {}
N 340 400 440 400 {}
N 440 400 440 440 {}
N 440 500 440 860 {}
N 420 300 460 300 {}
N 220 950 220 970 {}
N 180 920 180 1000 {}
N 40 960 180 960 {}
N 220 920 230 920 {}
N 230 920 230 890 {}
N 230 890 220 890 {}
N 220 1000 230 1000 {}
N 230 1000 230 1030 {}
N 230 1030 220 1030 {}
N 220 960 280 960 {}
N 220 1110 220 1130 {}
N 180 1080 180 1160 {}
N 40 1120 180 1120 {}
N 220 1080 230 1080 {}
N 230 1080 230 1050 {}
N 230 1050 220 1050 {}
N 220 1160 230 1160 {}
N 230 1160 230 1190 {}
N 230 1190 220 1190 {}
N 220 1120 280 1120 {}
N 40 100 2600 100 {}
N 40 860 2600 860 {}
N 600 230 600 100 {}
N 600 260 610 260 {}
N 610 260 610 215 {}
N 610 215 600 215 {}
N 560 260 560 190 {}
N 600 290 600 320 {}
N 600 320 600 350 {}
N 600 320 630 320 {}
N 630 320 660 320 {}
N 630 320 630 305 {}
N 560 380 540 380 {}
N 600 380 615 380 {}
N 600 410 600 500 {}
N 600 500 600 590 {}
N 600 500 570 500 {}
N 600 650 600 860 {}
N 600 620 590 620 {}
N 590 620 590 665 {}
N 590 665 600 665 {}
N 700 290 700 100 {}
N 700 320 715 320 {}
N 700 350 700 420 {}
N 700 420 700 620 {}
N 700 620 700 690 {}
N 640 620 700 620 {}
N 660 720 640 720 {}
N 700 750 700 860 {}
N 700 720 710 720 {}
N 710 720 710 765 {}
N 710 765 700 765 {}
N 700 420 740 420 {}
N 740 420 800 420 {}
N 740 420 740 395 {}
N 800 495 840 495 {}
N 800 480 800 510 {}
N 800 510 900 510 {}
N 800 570 900 570 {}
N 900 510 1020 510 {}
N 900 570 1020 570 {}
N 800 540 810 540 {}
N 900 540 890 540 {}
N 800 570 800 670 {}
N 800 730 800 860 {}
N 800 640 1060 640 {}
N 1160 230 1160 100 {}
N 1160 260 1170 260 {}
N 1170 260 1170 215 {}
N 1170 215 1160 215 {}
N 1120 260 1120 190 {}
N 1160 290 1160 320 {}
N 1160 320 1160 350 {}
N 1160 320 1190 320 {}
N 1190 320 1220 320 {}
N 1190 320 1190 305 {}
N 1120 380 1100 380 {}
N 1160 380 1175 380 {}
N 1160 410 1160 500 {}
N 1160 500 1160 590 {}
N 1160 500 1130 500 {}
N 1160 650 1160 860 {}
N 1160 620 1150 620 {}
N 1150 620 1150 665 {}
N 1150 665 1160 665 {}
N 1260 290 1260 100 {}
N 1260 320 1275 320 {}
N 1260 350 1260 420 {}
N 1260 420 1260 620 {}
N 1260 620 1260 690 {}
N 1200 620 1260 620 {}
N 1220 720 1200 720 {}
N 1260 750 1260 860 {}
N 1260 720 1270 720 {}
N 1270 720 1270 765 {}
N 1270 765 1260 765 {}
N 1260 420 1300 420 {}
N 1300 420 1360 420 {}
N 1300 420 1300 395 {}
N 1360 495 1400 495 {}
N 1360 480 1360 510 {}
N 1360 510 1460 510 {}
N 1360 570 1460 570 {}
N 1460 510 1580 510 {}
N 1460 570 1580 570 {}
N 1360 540 1370 540 {}
N 1460 540 1450 540 {}
N 1360 570 1360 670 {}
N 1360 730 1360 860 {}
N 1360 640 1620 640 {}
N 1440 640 1440 670 {}
N 1440 730 1440 860 {}
N 1520 640 1520 670 {}
N 1520 730 1520 860 {}
N 1720 230 1720 100 {}
N 1720 260 1730 260 {}
N 1730 260 1730 215 {}
N 1730 215 1720 215 {}
N 1680 260 1680 190 {}
N 1720 290 1720 320 {}
N 1720 320 1720 350 {}
N 1720 320 1750 320 {}
N 1750 320 1780 320 {}
N 1750 320 1750 305 {}
N 1680 380 1660 380 {}
N 1720 380 1735 380 {}
N 1720 410 1720 500 {}
N 1720 500 1720 590 {}
N 1720 500 1690 500 {}
N 1720 650 1720 860 {}
N 1720 620 1710 620 {}
N 1710 620 1710 665 {}
N 1710 665 1720 665 {}
N 1820 290 1820 100 {}
N 1820 320 1835 320 {}
N 1820 350 1820 420 {}
N 1820 420 1820 620 {}
N 1820 620 1820 690 {}
N 1760 620 1820 620 {}
N 1780 720 1760 720 {}
N 1820 750 1820 860 {}
N 1820 720 1830 720 {}
N 1830 720 1830 765 {}
N 1830 765 1820 765 {}
N 1820 420 1860 420 {}
N 1860 420 1920 420 {}
N 1860 420 1860 395 {}
N 1920 480 1920 670 {}
N 1920 730 1920 860 {}
N 1920 560 2060 560 {}
N 2160 230 2160 100 {}
N 2160 260 2170 260 {}
N 2170 260 2170 215 {}
N 2170 215 2160 215 {}
N 2120 260 2120 190 {}
N 2160 290 2160 420 {}
N 2160 420 2160 560 {}
N 2160 560 2160 590 {}
N 2120 620 2120 560 {}
N 2120 560 2160 560 {}
N 2160 650 2160 860 {}
N 2160 620 2170 620 {}
N 2170 620 2170 665 {}
N 2170 665 2160 665 {}
N 2160 420 2220 420 {}
N 2220 420 2280 420 {}
N 2220 420 2220 395 {}
N 2280 480 2280 670 {}
N 2280 730 2280 860 {}
N 2280 560 2420 560 {}
N 420 190 560 190 {}
N 560 190 1120 190 {}
N 1120 190 1680 190 {}
N 1680 190 2120 190 {}
N 2520 100 2520 140 {}
N 2520 200 2520 220 {}
N 2520 220 2520 240 {}
N 2520 220 2560 220 {}
N 2520 300 2520 320 {}
N 2520 320 2520 340 {}
N 2520 320 2560 320 {}
N 2520 400 2520 420 {}
N 2520 420 2520 590 {}
N 2520 420 2560 420 {}
N 2480 620 2460 620 {}
N 2520 650 2520 860 {}
N 2520 620 2530 620 {}
N 2530 620 2530 665 {}
N 2530 665 2520 665 {}
T {18.75 ua: tails at 562.5 ua} 370 250 0 0 0.2 0.2 {}
T {keeps the tail margin at ss_hot} 370 265 0 0 0.2 0.2 {}
T {cascode holds the diode drain} 420 440 0 0 0.2 0.2 {}
T {at the tails' running level} 420 455 0 0 0.2 0.2 {}
T {10 um finger and l} 630 600 0 0 0.2 0.2 {}
T {of the osc tails} 630 615 0 0 0.2 0.2 {}
T {8 um follower and 10 um filter:} 720 250 0 0 0.2 0.2 {}
T {held lines settle in 11 us at ss_cold} 720 265 0 0 0.2 0.2 {}
T {about 0.6 ua} 720 770 0 0 0.2 0.2 {}
T {40 pf: pulse mean within 0.4 mv} 840 740 0 0 0.2 0.2 {}
T {of the window at ff_cold} 840 755 0 0 0.2 0.2 {}
T {opens while osc_en is high} 980 480 0 0 0.2 0.2 {}
T {bleed, 1 mohm} 1040 590 0 0 0.2 0.2 {}
T {5 ua} 1060 250 0 0 0.2 0.2 {}
T {drain at the units' level} 980 440 0 0 0.2 0.2 {}
T {2 um fingers at 5 ua,} 1190 600 0 0 0.2 0.2 {}
T {as the driver tail units} 1190 615 0 0 0.2 0.2 {}
T {3 x 36.5 pf: the drain kick} 1380 770 0 0 0.2 0.2 {}
T {of a bit stays under 0.3 mv} 1380 785 0 0 0.2 0.2 {}
T {opens while drv_en is high} 1540 480 0 0 0.2 0.2 {}
T {bleed, 1 mohm} 1600 590 0 0 0.2 0.2 {}
T {2.5 ua} 1620 250 0 0 0.2 0.2 {}
T {drain amid the sources' levels} 1540 440 0 0 0.2 0.2 {}
T {2 um x 2 um finger, as the} 1750 600 0 0 0.2 0.2 {}
T {sequencer sources} 1750 615 0 0 0.2 0.2 {}
T {2.5 ua} 2170 300 0 0 0.2 0.2 {}
T {2 um x 2 um finger, as the} 2300 330 0 0 0.2 0.2 {}
T {limiter tail} 2300 345 0 0 0.2 0.2 {}
T {1.25 ua: taps follow avdd} 2570 480 0 0 0.2 0.2 {}
T {and the rppd loads} 2570 495 0 0 0.2 0.2 {}
T {ibias diode, 8 um2: sets} 60 700 0 0 0.2 0.2 {}
T {the matching of every line} 60 715 0 0 0.2 0.2 {}
T {l 4u keeps the copy} 330 680 0 0 0.2 0.2 {}
T {accurate with its drain} 330 695 0 0 0.2 0.2 {}
T {at the pmos gate} 330 710 0 0 0.2 0.2 {}
T {1.25 ua a finger} 200 300 0 0 0.2 0.2 {}
