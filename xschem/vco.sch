v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 500 0 0 {name=p1 lab=VCTRL}
C {ipin.sym} 3300 1640 0 0 {name=p2 lab=B3}
C {ipin.sym} 2200 1640 0 0 {name=p3 lab=B2}
C {ipin.sym} 1100 1640 0 0 {name=p4 lab=B1}
C {ipin.sym} 0 1640 0 0 {name=p5 lab=B0}
C {ipin.sym} 100 970 0 0 {name=p6 lab=EN}
C {ipin.sym} 620 980 0 0 {name=p7 lab=IB_VCO}
C {ipin.sym} 100 540 0 0 {name=p8 lab=VBVAR}
C {iopin.sym} 2700 40 0 0 {name=p9 lab=TP}
C {iopin.sym} 2700 80 0 0 {name=p10 lab=TN}
C {iopin.sym} 1700 820 2 0 {name=p11 lab=VCC}
C {iopin.sym} 100 820 2 0 {name=p12 lab=VDD}
C {iopin.sym} 100 1160 2 0 {name=p13 lab=VSS}
T {The coil is placed outside this cell (cell coil, tap at VCC).} 2740 130 0 0 0.2 0.2 {}
N 400 40 1300 40 {}
N 1300 40 1620 40 {}
N 1620 40 2080 40 {}
N 2080 40 2480 40 {}
N 2480 40 2700 40 {}
N 880 80 1460 80 {}
N 1460 80 1760 80 {}
N 1760 80 1920 80 {}
N 1920 80 2360 80 {}
N 2360 80 2700 80 {}
C {lab_wire.sym} 1100 40 0 0 {name=l1 sig_type=std_logic lab=TP}
C {lab_wire.sym} 1100 80 0 0 {name=l2 sig_type=std_logic lab=TN}
T {VARACTORS} 100 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 400 190 0 0 {name=C5 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 880 190 0 0 {name=C6 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {varactor coupling 1 pF} 440 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 420 300 0 1 {name=M7 l=1u w=10u ng=2 m=3 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 860 300 0 0 {name=M8 l=1u w=10u ng=2 m=3 model=sg13_lv_nmos spiceprefix=X rfmode=1}
T {MOS varactors, gate at VBVAR and channel at VCTRL} 460 225 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 440 2 1 {name=R5 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 880 440 2 1 {name=R6 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C7 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 720 400 2 1 {name=R7 w=0.5u l=1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 260 420 0 0 {name=C61 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1020 420 0 0 {name=C62 model=cparasitic C=2f spiceprefix=X}
N 400 160 400 40 {}
N 880 160 880 80 {}
N 400 220 400 240 {}
N 400 240 400 270 {}
N 260 240 400 240 {}
N 260 240 260 360 {}
N 260 360 400 360 {}
N 400 330 400 360 {}
N 400 360 400 410 {}
N 260 360 260 390 {}
N 260 450 260 470 {}
N 400 300 350 300 {}
N 880 220 880 240 {}
N 880 240 880 270 {}
N 880 240 1020 240 {}
N 1020 240 1020 360 {}
N 880 360 1020 360 {}
N 880 330 880 360 {}
N 880 360 880 410 {}
N 1020 360 1020 390 {}
N 1020 450 1020 470 {}
N 880 300 930 300 {}
N 440 300 600 300 {}
N 600 300 720 300 {}
N 720 300 840 300 {}
N 600 300 600 370 {}
N 720 300 720 370 {}
N 600 430 600 460 {}
N 400 470 400 500 {}
N 880 470 880 500 {}
N 100 500 400 500 {}
N 400 500 880 500 {}
N 720 430 720 540 {}
N 100 540 720 540 {}
C {lab_pin.sym} 350 300 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 930 300 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 470 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 470 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 460 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 260 300 0 0 {name=l8 sig_type=std_logic lab=VP}
C {lab_wire.sym} 1020 300 0 0 {name=l9 sig_type=std_logic lab=VN}
C {lab_wire.sym} 660 300 0 0 {name=l10 sig_type=std_logic lab=VG}
T {R5, R6 2 kohm, so the channel bias settles in 4 ns after a start or band change} 100 570 0 0 0.2 0.2 {}
T {R7 500 ohm keeps the VBVAR port close to a series R and C} 100 595 0 0 0.2 0.2 {}
T {C7 decouples VG, a virtual ground} 100 620 0 0 0.2 0.2 {}
T {TANK CAPACITANCE} 1240 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1300 190 0 0 {name=C8 model=cap_cmim w=51u l=51u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1460 190 0 0 {name=C9 model=cap_cmim w=51u l=51u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1620 190 0 0 {name=C50 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1760 190 0 0 {name=C51 model=cparasitic C=5f spiceprefix=X}
N 1300 160 1300 40 {}
N 1460 160 1460 80 {}
N 1620 160 1620 40 {}
N 1760 160 1760 80 {}
N 1300 220 1300 260 {}
N 1460 220 1460 260 {}
N 1620 220 1620 260 {}
N 1760 220 1760 260 {}
N 1260 260 1300 260 {}
N 1300 260 1460 260 {}
N 1460 260 1620 260 {}
N 1620 260 1760 260 {}
C {lab_pin.sym} 1260 260 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {fixed tank capacitance 3.9 pF} 1280 280 0 0 0.2 0.2 {}
T {wire loads} 1620 280 0 0 0.2 0.2 {}
T {CORE} 1900 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1920 190 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2480 190 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {base coupling 150 fF,
swing about 0.8
of the tank} 1945 228 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2060 300 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 2380 300 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
T {pair Nx 4, ikf 9 mA above the tail peak} 2100 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 360 2 1 {name=R1 w=0.5u l=3.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2480 360 2 1 {name=R2 w=0.5u l=3.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {base feed 2 kohm} 1860 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 420 0 0 {name=M2 l=0.5u w=10u ng=1 m=60 model=sg13_lv_nmos spiceprefix=X}
T {tail, 60 x the AGC output} 2140 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2320 420 0 0 {name=C54 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1800 340 0 0 {name=C52 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2640 340 0 0 {name=C53 model=cparasitic C=2f spiceprefix=X}
N 1920 160 1920 80 {}
N 1920 220 1920 280 {}
N 1920 280 1920 300 {}
N 1800 280 1920 280 {}
N 1800 280 1800 310 {}
N 1800 370 1800 400 {}
N 1920 300 2040 300 {}
N 1920 300 1920 330 {}
N 1920 390 1920 420 {}
N 2080 270 2080 40 {}
N 2080 300 2140 300 {}
N 2360 270 2360 80 {}
N 2360 300 2300 300 {}
N 2080 330 2080 360 {}
N 2360 330 2360 360 {}
N 2080 360 2220 360 {}
N 2220 360 2320 360 {}
N 2320 360 2360 360 {}
N 2220 360 2220 390 {}
N 2220 420 2220 450 {}
N 2220 450 2220 480 {}
N 2320 360 2320 390 {}
N 2320 450 2320 480 {}
N 2220 480 2320 480 {}
N 2140 420 2180 420 {}
N 2480 160 2480 40 {}
N 2480 220 2480 280 {}
N 2480 280 2480 300 {}
N 2480 280 2640 280 {}
N 2640 280 2640 310 {}
N 2640 370 2640 400 {}
N 2400 300 2480 300 {}
N 2480 300 2480 330 {}
N 2480 390 2480 420 {}
C {lab_wire.sym} 2000 300 0 0 {name=l12 sig_type=std_logic lab=BP}
C {lab_wire.sym} 2440 300 0 0 {name=l13 sig_type=std_logic lab=BN}
C {lab_wire.sym} 2160 360 0 0 {name=l14 sig_type=std_logic lab=EM}
C {lab_pin.sym} 1920 420 0 0 {name=l15 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2480 420 0 1 {name=l16 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2140 300 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 300 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 420 0 0 {name=l19 sig_type=std_logic lab=TG}
C {lab_pin.sym} 2220 480 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 400 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 400 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {ENABLE} 100 740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 900 0 0 {name=M5P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1040 0 0 {name=M5N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1040 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the tail off} 420 1180 0 0 0.2 0.2 {}
N 100 820 280 820 {}
N 280 820 280 870 {}
N 280 870 280 900 {}
N 280 1040 280 1070 {}
N 280 1070 280 1160 {}
N 100 970 200 970 {}
N 200 900 240 900 {}
N 200 900 200 970 {}
N 200 970 200 1040 {}
N 200 1040 240 1040 {}
N 280 930 280 970 {}
N 280 970 280 1010 {}
N 280 970 380 970 {}
N 380 970 380 1040 {}
N 380 1040 420 1040 {}
N 460 1040 460 1070 {}
N 460 1070 460 1160 {}
N 460 1010 460 980 {}
C {lab_wire.sym} 340 970 0 0 {name=l23 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 460 980 0 1 {name=l24 sig_type=std_logic lab=TG}
N 100 1160 280 1160 {}
N 280 1160 460 1160 {}
N 460 1160 720 1160 {}
N 720 1160 880 1160 {}
N 880 1160 970 1160 {}
N 970 1160 1200 1160 {}
N 1200 1160 1360 1160 {}
N 1360 1160 1480 1160 {}
N 1480 1160 1800 1160 {}
N 1800 1160 1960 1160 {}
N 1960 1160 2160 1160 {}
N 2160 1160 2300 1160 {}
N 2300 1160 2580 1160 {}
N 2580 1160 2800 1160 {}
N 2800 1160 3030 1160 {}
N 3030 1160 3120 1160 {}
N 3120 1160 3280 1160 {}
N 3280 1160 3420 1160 {}
N 3420 1160 3520 1160 {}
N 3520 1160 3680 1160 {}
T {TAIL BIAS} 560 740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1040 0 1 {name=M1 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 1040 0 0 {name=M46 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {IB_VCO diode, 100 uA} 640 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 1 {name=M47 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 900 0 0 {name=M45 l=1u w=8u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
T {tail diode fed 2 x IB_VCO} 1100 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 970 1040 0 0 {name=C58 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1040 0 0 {name=M3 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail diode} 1160 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 1040 0 0 {name=C4 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {tail gate filter} 1330 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1480 1040 0 0 {name=C63 model=cparasitic C=2f spiceprefix=X}
N 620 980 720 980 {}
N 720 980 720 1010 {}
N 720 980 800 980 {}
N 800 980 800 1040 {}
N 760 1040 800 1040 {}
N 800 1040 840 1040 {}
N 720 1040 720 1070 {}
N 720 1070 720 1160 {}
N 880 1040 880 1070 {}
N 880 1070 880 1160 {}
N 280 820 880 820 {}
N 880 820 880 870 {}
N 880 870 880 900 {}
N 880 930 880 970 {}
N 880 970 880 1010 {}
N 880 970 970 970 {}
N 970 970 970 900 {}
N 920 900 970 900 {}
N 970 900 1020 900 {}
N 880 820 1060 820 {}
N 1060 820 1060 870 {}
N 1060 870 1060 900 {}
N 970 970 970 1010 {}
N 970 1070 970 1160 {}
N 1060 930 1060 980 {}
N 1060 980 1140 980 {}
N 1140 980 1200 980 {}
N 1200 980 1200 1010 {}
N 1140 980 1140 1040 {}
N 1140 1040 1160 1040 {}
N 1200 1040 1200 1070 {}
N 1200 1070 1200 1160 {}
N 1200 980 1360 980 {}
N 1360 980 1360 1010 {}
N 1360 1070 1360 1160 {}
N 1360 980 1480 980 {}
N 1480 980 1480 1010 {}
N 1480 1070 1480 1160 {}
C {lab_wire.sym} 930 970 0 0 {name=l25 sig_type=std_logic lab=PH}
C {lab_wire.sym} 1300 980 0 0 {name=l26 sig_type=std_logic lab=TG}
T {BASE BIAS} 1640 740 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1800 880 0 0 {name=R3 w=1u l=5.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {replica feed about 0.2 mA} 1930 860 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1780 1000 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
T {VB tracks the pair's VBE} 1560 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1110 0 0 {name=R4 w=1u l=7.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {ER sets the tail headroom, about 0.4 V} 1550 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1960 1000 0 0 {name=C3 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
T {VB decoupling 2.4 pF} 1990 1040 0 0 0.2 0.2 {}
N 1700 820 1800 820 {}
N 1800 820 1800 850 {}
N 1800 910 1800 940 {}
N 1800 940 1800 970 {}
N 1800 940 1960 940 {}
N 1960 940 1960 970 {}
N 1740 970 1800 970 {}
N 1740 970 1740 1000 {}
N 1740 1000 1760 1000 {}
N 1800 1000 1860 1000 {}
N 1800 1030 1800 1080 {}
N 1800 1140 1800 1160 {}
N 1960 1030 1960 1160 {}
C {lab_wire.sym} 1900 940 0 0 {name=l27 sig_type=std_logic lab=VB}
C {lab_wire.sym} 1800 1060 0 0 {name=l28 sig_type=std_logic lab=ER}
C {lab_pin.sym} 1860 1000 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {AMPLITUDE CONTROL} 2160 740 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 2400 900 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2720 900 0 1 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
T {peak detector on the bases} 2420 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2160 1020 0 0 {name=C55 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2300 1020 0 0 {name=C40 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {peak hold} 2310 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2580 1020 0 0 {name=R40 w=0.5u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2580 1120 0 0 {name=R41 w=0.5u l=29u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {PKL = 0.66 PK, also the detector load} 2480 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 1110 0 0 {name=C56 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 980 0 0 {name=M42 l=0.5u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 980 0 1 {name=M43 l=0.5u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {AGC pair, large swing steals tail current} 2900 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3010 1100 0 0 {name=M41 l=1u w=22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {AGC pair tail 2.2 x IB_VCO} 2940 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3120 1100 0 0 {name=C57 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 3300 900 0 1 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
T {reference VBE at the detector's current} 3200 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3280 1080 0 0 {name=R44 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 3420 1080 0 0 {name=C60 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3440 840 0 0 {name=R42 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3600 840 0 0 {name=R43 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {base common mode, after the feed drop} 3440 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3520 960 0 0 {name=C41 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3680 960 0 0 {name=C59 model=cparasitic C=1f spiceprefix=X}
N 1800 820 2420 820 {}
N 2420 820 2700 820 {}
N 2700 820 3280 820 {}
N 2420 820 2420 870 {}
N 2700 820 2700 870 {}
N 3280 820 3280 870 {}
N 2340 900 2380 900 {}
N 2420 900 2480 900 {}
N 2700 900 2640 900 {}
N 2740 900 2780 900 {}
N 2160 960 2300 960 {}
N 2300 960 2420 960 {}
N 2420 960 2580 960 {}
N 2580 960 2700 960 {}
N 2420 930 2420 960 {}
N 2700 930 2700 960 {}
N 2160 960 2160 990 {}
N 2300 960 2300 990 {}
N 2580 960 2580 990 {}
N 2160 1050 2160 1160 {}
N 2300 1050 2300 1160 {}
N 2580 1050 2580 1070 {}
N 2580 1070 2580 1090 {}
N 2580 1070 2800 1070 {}
N 2800 1070 2800 1080 {}
N 2800 1070 2860 1070 {}
N 2860 1070 2860 980 {}
N 2860 980 2880 980 {}
N 2580 1150 2580 1160 {}
N 2800 1140 2800 1160 {}
N 2920 980 2970 980 {}
N 2920 950 2920 900 {}
N 3140 980 3090 980 {}
N 3140 950 3140 880 {}
N 2920 1010 2920 1030 {}
N 3140 1010 3140 1030 {}
N 2920 1030 3030 1030 {}
N 3030 1030 3120 1030 {}
N 3120 1030 3140 1030 {}
N 3030 1030 3030 1070 {}
N 3120 1030 3120 1070 {}
N 3030 1100 3030 1130 {}
N 3030 1130 3030 1160 {}
N 2950 1100 2990 1100 {}
N 3120 1130 3120 1160 {}
N 3280 900 3230 900 {}
N 3280 930 3280 980 {}
N 3280 980 3280 1020 {}
N 3280 1020 3280 1050 {}
N 3180 980 3280 980 {}
N 3280 1020 3420 1020 {}
N 3420 1020 3420 1050 {}
N 3280 1110 3280 1160 {}
N 3420 1110 3420 1160 {}
N 3320 900 3440 900 {}
N 3440 900 3520 900 {}
N 3520 900 3600 900 {}
N 3600 900 3680 900 {}
N 3440 870 3440 900 {}
N 3600 870 3600 900 {}
N 3520 900 3520 930 {}
N 3680 900 3680 930 {}
N 3520 990 3520 1160 {}
N 3680 990 3680 1160 {}
C {lab_pin.sym} 2340 900 0 0 {name=l30 sig_type=std_logic lab=BP}
C {lab_pin.sym} 2480 900 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 900 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 900 0 1 {name=l33 sig_type=std_logic lab=BN}
C {lab_wire.sym} 2520 960 0 0 {name=l34 sig_type=std_logic lab=PK}
C {lab_wire.sym} 2720 1070 0 0 {name=l35 sig_type=std_logic lab=PKL}
C {lab_pin.sym} 2970 980 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 900 0 0 {name=l37 sig_type=std_logic lab=TG}
C {lab_pin.sym} 3090 980 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3140 880 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 2990 1030 0 0 {name=l40 sig_type=std_logic lab=NS}
C {lab_pin.sym} 2950 1100 0 0 {name=l41 sig_type=std_logic lab=IB_VCO}
C {lab_pin.sym} 3230 900 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3240 980 0 0 {name=l43 sig_type=std_logic lab=ERB}
C {lab_pin.sym} 3440 810 0 0 {name=l44 sig_type=std_logic lab=BP}
C {lab_pin.sym} 3600 810 0 0 {name=l45 sig_type=std_logic lab=BN}
C {lab_wire.sym} 3400 900 0 0 {name=l46 sig_type=std_logic lab=BCM}
T {BANK BIT 0} 0 1540 0 0 0.3 0.3 {}
T {bank of 150 fF units, 2^k per bit, B high takes them out} 300 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1760 0 0 {name=M11P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1900 0 0 {name=M11N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1830 0 0 {name=M10 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch Coff about 0.17 of the unit} 250 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 1700 0 0 {name=C10 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 600 1700 0 0 {name=R10 w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 1820 0 0 {name=R11 w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 760 1700 0 0 {name=R12 w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 760 2020 0 0 {name=R13 w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {off bias VDD/2, reverse biased and within 1.32 V} 420 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1700 0 0 {name=C11 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 0 1640 140 1640 {}
N 140 1640 600 1640 {}
N 600 1640 760 1640 {}
N 140 1640 140 1760 {}
N 140 1760 140 1900 {}
N 140 1760 180 1760 {}
N 140 1900 180 1900 {}
N 220 1700 220 1730 {}
N 220 1730 220 1760 {}
N 220 1900 220 1930 {}
N 220 1930 220 2080 {}
N 220 1790 220 1830 {}
N 220 1830 220 1870 {}
N 220 1830 360 1830 {}
N 400 1830 450 1830 {}
N 400 1800 400 1760 {}
N 400 1760 480 1760 {}
N 480 1760 600 1760 {}
N 480 1730 480 1760 {}
N 600 1640 600 1670 {}
N 600 1730 600 1760 {}
N 600 1760 600 1790 {}
N 600 1850 600 1880 {}
N 400 1860 400 1960 {}
N 400 1960 760 1960 {}
N 760 1640 760 1670 {}
N 760 1730 760 1760 {}
N 760 1760 760 1960 {}
N 760 1960 760 1990 {}
N 760 2050 760 2080 {}
N 760 1760 960 1760 {}
N 960 1730 960 1760 {}
N 180 2080 220 2080 {}
N 220 2080 760 2080 {}
C {lab_pin.sym} 220 1700 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 320 1830 0 0 {name=l48 sig_type=std_logic lab=B0B}
C {lab_pin.sym} 450 1830 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 1670 0 0 {name=l50 sig_type=std_logic lab=TP}
C {lab_wire.sym} 450 1760 0 0 {name=l51 sig_type=std_logic lab=Y0P}
C {lab_pin.sym} 600 1880 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 560 1960 0 0 {name=l53 sig_type=std_logic lab=Y0N}
C {lab_pin.sym} 960 1670 0 0 {name=l54 sig_type=std_logic lab=TN}
C {lab_pin.sym} 180 2080 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {BANK BIT 1} 1100 1540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1760 0 0 {name=M15P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1900 0 0 {name=M15N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1830 0 0 {name=M14 l=0.13u w=40u ng=8 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1580 1700 0 0 {name=C12 model=cap_cmim w=10u l=10u m=2 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1700 1700 0 0 {name=R14 w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1700 1820 0 0 {name=R15 w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1860 1700 0 0 {name=R16 w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1860 2020 0 0 {name=R17 w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2060 1700 0 0 {name=C13 model=cap_cmim w=10u l=10u m=2 spiceprefix=X}
N 1100 1640 1240 1640 {}
N 1240 1640 1700 1640 {}
N 1700 1640 1860 1640 {}
N 1240 1640 1240 1760 {}
N 1240 1760 1240 1900 {}
N 1240 1760 1280 1760 {}
N 1240 1900 1280 1900 {}
N 1320 1700 1320 1730 {}
N 1320 1730 1320 1760 {}
N 1320 1900 1320 1930 {}
N 1320 1930 1320 2080 {}
N 1320 1790 1320 1830 {}
N 1320 1830 1320 1870 {}
N 1320 1830 1460 1830 {}
N 1500 1830 1550 1830 {}
N 1500 1800 1500 1760 {}
N 1500 1760 1580 1760 {}
N 1580 1760 1700 1760 {}
N 1580 1730 1580 1760 {}
N 1700 1640 1700 1670 {}
N 1700 1730 1700 1760 {}
N 1700 1760 1700 1790 {}
N 1700 1850 1700 1880 {}
N 1500 1860 1500 1960 {}
N 1500 1960 1860 1960 {}
N 1860 1640 1860 1670 {}
N 1860 1730 1860 1760 {}
N 1860 1760 1860 1960 {}
N 1860 1960 1860 1990 {}
N 1860 2050 1860 2080 {}
N 1860 1760 2060 1760 {}
N 2060 1730 2060 1760 {}
N 1280 2080 1320 2080 {}
N 1320 2080 1860 2080 {}
C {lab_pin.sym} 1320 1700 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1420 1830 0 0 {name=l57 sig_type=std_logic lab=B1B}
C {lab_pin.sym} 1550 1830 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 1670 0 0 {name=l59 sig_type=std_logic lab=TP}
C {lab_wire.sym} 1550 1760 0 0 {name=l60 sig_type=std_logic lab=Y1P}
C {lab_pin.sym} 1700 1880 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1660 1960 0 0 {name=l62 sig_type=std_logic lab=Y1N}
C {lab_pin.sym} 2060 1670 0 0 {name=l63 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1280 2080 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {BANK BIT 2} 2200 1540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1760 0 0 {name=M19P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1900 0 0 {name=M19N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 1830 0 0 {name=M18 l=0.13u w=40u ng=8 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2680 1700 0 0 {name=C14 model=cap_cmim w=10u l=10u m=4 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2800 1700 0 0 {name=R18 w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2800 1820 0 0 {name=R19 w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2960 1700 0 0 {name=R20 w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2960 2020 0 0 {name=R21 w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3160 1700 0 0 {name=C15 model=cap_cmim w=10u l=10u m=4 spiceprefix=X}
N 2200 1640 2340 1640 {}
N 2340 1640 2800 1640 {}
N 2800 1640 2960 1640 {}
N 2340 1640 2340 1760 {}
N 2340 1760 2340 1900 {}
N 2340 1760 2380 1760 {}
N 2340 1900 2380 1900 {}
N 2420 1700 2420 1730 {}
N 2420 1730 2420 1760 {}
N 2420 1900 2420 1930 {}
N 2420 1930 2420 2080 {}
N 2420 1790 2420 1830 {}
N 2420 1830 2420 1870 {}
N 2420 1830 2560 1830 {}
N 2600 1830 2650 1830 {}
N 2600 1800 2600 1760 {}
N 2600 1760 2680 1760 {}
N 2680 1760 2800 1760 {}
N 2680 1730 2680 1760 {}
N 2800 1640 2800 1670 {}
N 2800 1730 2800 1760 {}
N 2800 1760 2800 1790 {}
N 2800 1850 2800 1880 {}
N 2600 1860 2600 1960 {}
N 2600 1960 2960 1960 {}
N 2960 1640 2960 1670 {}
N 2960 1730 2960 1760 {}
N 2960 1760 2960 1960 {}
N 2960 1960 2960 1990 {}
N 2960 2050 2960 2080 {}
N 2960 1760 3160 1760 {}
N 3160 1730 3160 1760 {}
N 2380 2080 2420 2080 {}
N 2420 2080 2960 2080 {}
C {lab_pin.sym} 2420 1700 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 2520 1830 0 0 {name=l66 sig_type=std_logic lab=B2B}
C {lab_pin.sym} 2650 1830 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 1670 0 0 {name=l68 sig_type=std_logic lab=TP}
C {lab_wire.sym} 2650 1760 0 0 {name=l69 sig_type=std_logic lab=Y2P}
C {lab_pin.sym} 2800 1880 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2760 1960 0 0 {name=l71 sig_type=std_logic lab=Y2N}
C {lab_pin.sym} 3160 1670 0 0 {name=l72 sig_type=std_logic lab=TN}
C {lab_pin.sym} 2380 2080 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {BANK BIT 3} 3300 1540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1760 0 0 {name=M23P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1900 0 0 {name=M23N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 1830 0 0 {name=M22 l=0.13u w=40u ng=8 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3780 1700 0 0 {name=C16 model=cap_cmim w=10u l=10u m=8 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3900 1700 0 0 {name=R22 w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3900 1820 0 0 {name=R23 w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4060 1700 0 0 {name=R24 w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4060 2020 0 0 {name=R25 w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 4260 1700 0 0 {name=C17 model=cap_cmim w=10u l=10u m=8 spiceprefix=X}
N 3300 1640 3440 1640 {}
N 3440 1640 3900 1640 {}
N 3900 1640 4060 1640 {}
N 3440 1640 3440 1760 {}
N 3440 1760 3440 1900 {}
N 3440 1760 3480 1760 {}
N 3440 1900 3480 1900 {}
N 3520 1700 3520 1730 {}
N 3520 1730 3520 1760 {}
N 3520 1900 3520 1930 {}
N 3520 1930 3520 2080 {}
N 3520 1790 3520 1830 {}
N 3520 1830 3520 1870 {}
N 3520 1830 3660 1830 {}
N 3700 1830 3750 1830 {}
N 3700 1800 3700 1760 {}
N 3700 1760 3780 1760 {}
N 3780 1760 3900 1760 {}
N 3780 1730 3780 1760 {}
N 3900 1640 3900 1670 {}
N 3900 1730 3900 1760 {}
N 3900 1760 3900 1790 {}
N 3900 1850 3900 1880 {}
N 3700 1860 3700 1960 {}
N 3700 1960 4060 1960 {}
N 4060 1640 4060 1670 {}
N 4060 1730 4060 1760 {}
N 4060 1760 4060 1960 {}
N 4060 1960 4060 1990 {}
N 4060 2050 4060 2080 {}
N 4060 1760 4260 1760 {}
N 4260 1730 4260 1760 {}
N 3480 2080 3520 2080 {}
N 3520 2080 4060 2080 {}
C {lab_pin.sym} 3520 1700 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 3620 1830 0 0 {name=l75 sig_type=std_logic lab=B3B}
C {lab_pin.sym} 3750 1830 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3780 1670 0 0 {name=l77 sig_type=std_logic lab=TP}
C {lab_wire.sym} 3750 1760 0 0 {name=l78 sig_type=std_logic lab=Y3P}
C {lab_pin.sym} 3900 1880 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3860 1960 0 0 {name=l80 sig_type=std_logic lab=Y3N}
C {lab_pin.sym} 4260 1670 0 0 {name=l81 sig_type=std_logic lab=TN}
C {lab_pin.sym} 3480 2080 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {MOS junction areas are left at 0, so the PDK subcircuit computes them from w and ng.} 0 2200 0 0 0.3 0.3 {}
T {C50 to C63 are wire load estimates (cparasitic).} 0 2240 0 0 0.3 0.3 {}
