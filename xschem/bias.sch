v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 520 0 0 {name=p1 lab=IBIAS}
C {ipin.sym} 40 960 0 0 {name=p2 lab=OSC_EN}
C {ipin.sym} 40 1120 0 0 {name=p3 lab=DRV_EN}
C {opin.sym} 960 640 0 0 {name=p4 lab=VBN_OSC}
C {opin.sym} 1460 640 0 0 {name=p5 lab=VBN_DRV}
C {opin.sym} 1840 560 0 0 {name=p6 lab=VBN_DLY}
C {opin.sym} 2240 560 0 0 {name=p7 lab=VBN_LIM}
C {iopin.sym} 40 100 0 1 {name=p8 lab=AVDD}
C {iopin.sym} 40 860 0 1 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 620 0 1 {name=MR l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 620 0 0 {name=MN l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 100 680 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 260 0 1 {name=MP l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 440 470 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 460 300 0 1 {name=l1 sig_type=std_logic lab=BIAS_P}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 260 0 0 {name=MPO l=2u w=32u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 260 0 0 {name=MPD l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 260 0 0 {name=MPL l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 260 0 0 {name=MPM l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 620 0 0 {name=MDO l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 700 450 0 0 {name=R1 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 395 0 1 {name=l2 sig_type=std_logic lab=DIODE_OSC}
C {lab_pin.sym} 740 495 0 1 {name=l3 sig_type=std_logic lab=FILTER_OSC}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 540 0 0 {name=MS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 540 0 1 {name=MT1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 920 540 0 0 {name=RB1 w=0.5u l=370u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 710 540 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 790 540 0 0 {name=l5 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 660 540 0 0 {name=l6 sig_type=std_logic lab=OSC_EN_N}
C {lab_pin.sym} 840 540 0 1 {name=l7 sig_type=std_logic lab=OSC_EN}
C {sg13g2_pr/cap_cmim.sym} 700 700 0 0 {name=C1 model=cap_cmim w=164u l=164u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 620 0 0 {name=MDD l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1200 450 0 0 {name=R2 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 395 0 1 {name=l8 sig_type=std_logic lab=DIODE_DRV}
C {lab_pin.sym} 1240 495 0 1 {name=l9 sig_type=std_logic lab=FILTER_DRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 540 0 0 {name=MS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 540 0 1 {name=MT2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1420 540 0 0 {name=RB2 w=0.5u l=370u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1210 540 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1290 540 0 0 {name=l11 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1160 540 0 0 {name=l12 sig_type=std_logic lab=DRV_EN_N}
C {lab_pin.sym} 1340 540 0 1 {name=l13 sig_type=std_logic lab=DRV_EN}
C {sg13g2_pr/cap_cmim.sym} 1200 700 0 0 {name=C2 model=cap_cmim w=142u l=142u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 620 0 0 {name=MDL l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1700 450 0 0 {name=R3 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 395 0 1 {name=l14 sig_type=std_logic lab=DIODE_DLY}
C {sg13g2_pr/cap_cmim.sym} 1700 700 0 0 {name=C3 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 620 0 0 {name=MDM l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2100 450 0 0 {name=R4 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 395 0 1 {name=l15 sig_type=std_logic lab=DIODE_LIM}
C {sg13g2_pr/cap_cmim.sym} 2100 700 0 0 {name=C4 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 920 0 0 {name=MIOP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=MION l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 890 0 1 {name=l16 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 1030 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 960 0 1 {name=l18 sig_type=std_logic lab=OSC_EN_N}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1080 0 0 {name=MIDP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1160 0 0 {name=MIDN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1050 0 1 {name=l19 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 1190 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1120 0 1 {name=l21 sig_type=std_logic lab=DRV_EN_N}
N 40 100 2260 100 {}
N 40 860 2260 860 {}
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
N 580 230 580 100 {}
N 580 260 590 260 {}
N 590 260 590 215 {}
N 590 215 580 215 {}
N 540 260 540 190 {}
N 1080 230 1080 100 {}
N 1080 260 1090 260 {}
N 1090 260 1090 215 {}
N 1090 215 1080 215 {}
N 1040 260 1040 190 {}
N 1580 230 1580 100 {}
N 1580 260 1590 260 {}
N 1590 260 1590 215 {}
N 1590 215 1580 215 {}
N 1540 260 1540 190 {}
N 1980 230 1980 100 {}
N 1980 260 1990 260 {}
N 1990 260 1990 215 {}
N 1990 215 1980 215 {}
N 1940 260 1940 190 {}
N 420 190 540 190 {}
N 540 190 1040 190 {}
N 1040 190 1540 190 {}
N 1540 190 1940 190 {}
N 580 290 580 590 {}
N 540 620 540 560 {}
N 540 560 580 560 {}
N 580 650 580 860 {}
N 580 620 590 620 {}
N 590 620 590 665 {}
N 590 665 580 665 {}
N 580 420 700 420 {}
N 640 420 640 395 {}
N 700 495 740 495 {}
N 700 480 700 510 {}
N 700 510 800 510 {}
N 700 570 800 570 {}
N 800 510 920 510 {}
N 800 570 920 570 {}
N 700 540 710 540 {}
N 800 540 790 540 {}
N 700 570 700 670 {}
N 700 730 700 860 {}
N 700 640 960 640 {}
N 1080 290 1080 590 {}
N 1040 620 1040 560 {}
N 1040 560 1080 560 {}
N 1080 650 1080 860 {}
N 1080 620 1090 620 {}
N 1090 620 1090 665 {}
N 1090 665 1080 665 {}
N 1080 420 1200 420 {}
N 1140 420 1140 395 {}
N 1200 495 1240 495 {}
N 1200 480 1200 510 {}
N 1200 510 1300 510 {}
N 1200 570 1300 570 {}
N 1300 510 1420 510 {}
N 1300 570 1420 570 {}
N 1200 540 1210 540 {}
N 1300 540 1290 540 {}
N 1200 570 1200 670 {}
N 1200 730 1200 860 {}
N 1200 640 1460 640 {}
N 1580 290 1580 590 {}
N 1540 620 1540 560 {}
N 1540 560 1580 560 {}
N 1580 650 1580 860 {}
N 1580 620 1590 620 {}
N 1590 620 1590 665 {}
N 1590 665 1580 665 {}
N 1580 420 1700 420 {}
N 1640 420 1640 395 {}
N 1700 480 1700 670 {}
N 1700 730 1700 860 {}
N 1700 560 1840 560 {}
N 1980 290 1980 590 {}
N 1940 620 1940 560 {}
N 1940 560 1980 560 {}
N 1980 650 1980 860 {}
N 1980 620 1990 620 {}
N 1990 620 1990 665 {}
N 1990 665 1980 665 {}
N 1980 420 2100 420 {}
N 2040 420 2040 395 {}
N 2100 480 2100 670 {}
N 2100 730 2100 860 {}
N 2100 560 2240 560 {}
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
T {ibias diode, 8 um2: sets} 60 700 0 0 0.2 0.2 {}
T {the matching of every line} 60 715 0 0 0.2 0.2 {}
T {l 4u keeps the copy} 330 680 0 0 0.2 0.2 {}
T {accurate with its drain} 330 695 0 0 0.2 0.2 {}
T {at the pmos gate} 330 710 0 0 0.2 0.2 {}
T {1.25 ua a finger} 200 300 0 0 0.2 0.2 {}
T {20 ua} 590 300 0 0 0.2 0.2 {}
T {5 ua} 1090 300 0 0 0.2 0.2 {}
T {2.5 ua} 1590 300 0 0 0.2 0.2 {}
T {2.5 ua} 1990 300 0 0 0.2 0.2 {}
T {10 um finger and l} 720 330 0 0 0.2 0.2 {}
T {of the osc tails} 720 345 0 0 0.2 0.2 {}
T {40 pf: pulse mean within 0.4 mv} 740 740 0 0 0.2 0.2 {}
T {of the window at ff_cold} 740 755 0 0 0.2 0.2 {}
T {opens while osc_en is high} 880 480 0 0 0.2 0.2 {}
T {bleed, 1 mohm} 940 590 0 0 0.2 0.2 {}
T {2 um fingers at 5 ua,} 1220 330 0 0 0.2 0.2 {}
T {as the driver tail units} 1220 345 0 0 0.2 0.2 {}
T {30 pf holds the tail} 1240 740 0 0 0.2 0.2 {}
T {gates through a burst} 1240 755 0 0 0.2 0.2 {}
T {opens while drv_en is high} 1380 480 0 0 0.2 0.2 {}
T {bleed, 1 mohm} 1440 590 0 0 0.2 0.2 {}
T {2 um finger, as the} 1720 330 0 0 0.2 0.2 {}
T {sequencer sources} 1720 345 0 0 0.2 0.2 {}
T {2 um finger, as the} 2120 330 0 0 0.2 0.2 {}
T {limiter tail} 2120 345 0 0 0.2 0.2 {}
