v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MOS junction areas are left at 0, so the PDK subcircuit computes them from w and ng.} 40 -200 0 0 0.25 0.25 {}
T {C40 to C47 are wire loads.} 40 -170 0 0 0.25 0.25 {}
T {CORE AND START-UP} 40 -120 0 0 0.4 0.4 {}
T {weak pull-up, start-up sense: L 16 um keeps it well under M21 at ff -40 C, where M23 otherwise leaks into PG} 400 -30 0 0 0.2 0.2 {}
T {mirror gate filter} 860 -30 0 0 0.2 0.2 {}
T {off: mirrors held off} 1020 -30 0 0 0.2 0.2 {}
T {PMOS diode, L 2 um for mirror accuracy} 1240 -30 0 0 0.2 0.2 {}
T {M21 sinks up to Ip and pulls SX low once running} 400 540 0 0 0.2 0.2 {}
T {start-up kick into the PMOS diode} 980 540 0 0 0.2 0.2 {}
T {M1: PTAT core diode, weak to moderate inversion, 5 um fingers hold NG up when hot} 1440 540 0 0 0.2 0.2 {}
T {M2: K = 8, R1 carries the gate-source difference, about 80 mV at 25 C} 1200 560 0 0 0.2 0.2 {}
T {R1: 12 kohm, Ip about 7 uA, proportional to T / R} 1200 580 0 0 0.2 0.2 {}
T {CTAT SUM AND OUTPUT MIRRORS} 40 620 0 0 0.4 0.4 {}
T {Ip into M6} 260 670 0 0 0.2 0.2 {}
T {sum diode, 25 uA} 560 670 0 0 0.2 0.2 {}
T {100 uA from the core, PTAT: the coil loses Q when hot. M10 feeds VBVAR and M33 passes it on to IB_VCO.} 1160 670 0 0 0.2 0.2 {}
T {50 uA each, I R of rppd flat} 1560 670 0 0 0.2 0.2 {}
T {M6: its VGS at Ip falls by about 0.7 mV/K} 220 1240 0 0 0.2 0.2 {}
T {M7: follower closes the loop, B stays 0.7 V below VDD at tt -40 C} 560 1240 0 0 0.2 0.2 {}
T {R7: 15.1 kohm, the CTAT half of the sum} 560 1260 0 0 0.2 0.2 {}
T {M8: PTAT half, finger width set at tt so that the sum times R is flat over temperature} 780 1280 0 0 0.2 0.2 {}
T {VARACTOR BIAS AND LADDER} 40 1320 0 0 0.4 0.4 {}
T {5 uA of the sum: a flat offset} 260 1375 0 0 0.2 0.2 {}
T {R30: 23 kohm like R36, so VX = VMID + VGS + R30 I(M15) less a PTAT drop, at a tenth of the current} 580 1375 0 0 0.2 0.2 {}
T {ladder switch} 1560 1375 0 0 0.2 0.2 {}
T {ladder 24 units of 650 ohm: VLO 9, VMID 12, VHI 15} 1660 1560 0 0 0.2 0.2 {}
T {M30: threshold replica at the varactor's L, weak inversion, about -0.56 mV/K} 440 2020 0 0 0.2 0.2 {}
T {M32 shifts VX down and M33 shifts it back up at nearly the same current density, so VBVAR follows VX with under 1 kohm of source resistance. M33 runs on IB_VCO and costs no supply current. L 0.5 um keeps their gate capacitance small.} 700 2060 0 0 0.2 0.2 {}
T {M36: PTAT sink, steepens VX to the varactor's slope} 980 1700 0 0 0.2 0.2 {}
T {C2 holds M33's gate, so VBVAR stays resistive up to 100 MHz. A larger C2 delays VBVAR at enable.} 700 1680 0 0 0.2 0.2 {}
T {off: VBVAR and VY at VDD} 1160 1560 0 0 0.2 0.2 {}
N 80 220 180 220 {lab=EN}
N 180 170 180 220 {lab=EN}
N 180 220 180 270 {lab=EN}
N 220 0 220 140 {lab=VDD}
N 220 170 240 170 {lab=VDD}
N 240 0 240 170 {lab=VDD}
N 220 200 220 220 {lab=ENB}
N 220 220 220 240 {lab=ENB}
N 220 300 220 520 {lab=VSS}
N 220 270 240 270 {lab=VSS}
N 240 270 240 520 {lab=VSS}
N 220 220 340 220 {lab=ENB}
N 340 80 340 220 {lab=ENB}
N 340 80 400 80 {lab=ENB}
N 440 0 440 50 {lab=VDD}
N 440 80 460 80 {lab=VDD}
N 460 0 460 80 {lab=VDD}
N 440 110 440 170 {lab=SX}
N 440 170 440 230 {lab=SX}
N 440 290 440 520 {lab=VSS}
N 440 260 460 260 {lab=VSS}
N 460 260 460 520 {lab=VSS}
N 440 170 640 170 {lab=SX}
N 640 170 640 230 {lab=SX}
N 640 290 640 520 {lab=VSS}
N 640 260 660 260 {lab=VSS}
N 660 260 660 520 {lab=VSS}
N 640 170 780 170 {lab=SX}
N 780 170 780 200 {lab=SX}
N 780 260 780 520 {lab=VSS}
N 780 170 1040 170 {lab=SX}
N 1040 170 1040 260 {lab=SX}
N 1080 290 1080 520 {lab=VSS}
N 1080 260 1100 260 {lab=VSS}
N 1100 260 1100 520 {lab=VSS}
N 1080 0 1080 50 {lab=VDD}
N 1080 80 1100 80 {lab=VDD}
N 1100 0 1100 80 {lab=VDD}
N 1080 110 1080 140 {lab=PG}
N 1080 140 1080 230 {lab=PG}
N 920 0 920 50 {lab=VDD}
N 920 140 1080 140 {lab=PG}
N 920 110 920 140 {lab=PG}
N 1080 140 1180 140 {lab=PG}
N 1180 140 1280 140 {lab=PG}
N 1180 140 1180 170 {lab=PG}
N 1180 230 1180 520 {lab=VSS}
N 1280 0 1280 50 {lab=VDD}
N 1480 0 1480 50 {lab=VDD}
N 1280 80 1260 80 {lab=VDD}
N 1260 0 1260 80 {lab=VDD}
N 1480 80 1500 80 {lab=VDD}
N 1500 0 1500 80 {lab=VDD}
N 1320 80 1360 80 {lab=PG}
N 1360 80 1440 80 {lab=PG}
N 1280 110 1280 140 {lab=PG}
N 1280 140 1280 230 {lab=PG}
N 1280 140 1360 140 {lab=PG}
N 1360 80 1360 140 {lab=PG}
N 1480 110 1480 190 {lab=NG}
N 1480 190 1480 230 {lab=NG}
N 1480 190 1400 190 {lab=NG}
N 1400 190 1400 260 {lab=NG}
N 1320 260 1400 260 {lab=NG}
N 1400 260 1440 260 {lab=NG}
N 1480 290 1480 520 {lab=VSS}
N 1480 260 1500 260 {lab=VSS}
N 1500 260 1500 520 {lab=VSS}
N 1280 290 1280 300 {lab=RS}
N 1280 300 1280 390 {lab=RS}
N 1280 300 1380 300 {lab=RS}
N 1380 360 1380 520 {lab=VSS}
N 1280 450 1280 520 {lab=VSS}
N 1280 260 1260 260 {lab=VSS}
N 1260 260 1260 520 {lab=VSS}
N 1480 190 1680 190 {lab=NG}
N 1680 190 1680 230 {lab=NG}
N 1680 290 1680 520 {lab=VSS}
N 1680 260 1700 260 {lab=VSS}
N 1700 260 1700 520 {lab=VSS}
N 1680 190 1820 190 {lab=NG}
N 1820 190 1820 220 {lab=NG}
N 1820 280 1820 520 {lab=VSS}
N 160 0 220 0 {lab=VDD}
N 220 0 240 0 {lab=VDD}
N 240 0 440 0 {lab=VDD}
N 440 0 460 0 {lab=VDD}
N 460 0 920 0 {lab=VDD}
N 920 0 1080 0 {lab=VDD}
N 1080 0 1100 0 {lab=VDD}
N 1100 0 1260 0 {lab=VDD}
N 1260 0 1280 0 {lab=VDD}
N 1280 0 1480 0 {lab=VDD}
N 1480 0 1500 0 {lab=VDD}
N 160 520 220 520 {lab=VSS}
N 220 520 240 520 {lab=VSS}
N 240 520 440 520 {lab=VSS}
N 440 520 460 520 {lab=VSS}
N 460 520 640 520 {lab=VSS}
N 640 520 660 520 {lab=VSS}
N 660 520 780 520 {lab=VSS}
N 780 520 1080 520 {lab=VSS}
N 1080 520 1100 520 {lab=VSS}
N 1100 520 1180 520 {lab=VSS}
N 1180 520 1260 520 {lab=VSS}
N 1260 520 1280 520 {lab=VSS}
N 1280 520 1380 520 {lab=VSS}
N 1380 520 1480 520 {lab=VSS}
N 1480 520 1500 520 {lab=VSS}
N 1500 520 1680 520 {lab=VSS}
N 1680 520 1700 520 {lab=VSS}
N 1700 520 1820 520 {lab=VSS}
N 320 700 320 750 {lab=VDD}
N 320 780 340 780 {lab=VDD}
N 340 700 340 780 {lab=VDD}
N 320 810 320 870 {lab=B}
N 320 870 320 920 {lab=B}
N 320 920 320 950 {lab=B}
N 320 870 220 870 {lab=B}
N 220 870 120 870 {lab=B}
N 120 870 120 900 {lab=B}
N 220 870 220 900 {lab=B}
N 220 960 220 1220 {lab=VSS}
N 120 960 120 1220 {lab=VSS}
N 120 930 140 930 {lab=VSS}
N 140 930 140 1220 {lab=VSS}
N 320 1010 320 1220 {lab=VSS}
N 320 980 300 980 {lab=VSS}
N 300 980 300 1220 {lab=VSS}
N 320 920 580 920 {lab=B}
N 360 980 480 980 {lab=A}
N 480 980 620 980 {lab=A}
N 480 980 480 1010 {lab=A}
N 480 1070 480 1220 {lab=VSS}
N 620 700 620 750 {lab=VDD}
N 620 780 640 780 {lab=VDD}
N 640 700 640 780 {lab=VDD}
N 580 780 580 840 {lab=SG}
N 580 840 620 840 {lab=SG}
N 620 810 620 840 {lab=SG}
N 620 840 620 890 {lab=SG}
N 620 950 620 980 {lab=A}
N 620 980 620 1010 {lab=A}
N 620 1070 620 1220 {lab=VSS}
N 620 920 640 920 {lab=VSS}
N 640 920 640 1220 {lab=VSS}
N 620 840 820 840 {lab=SG}
N 820 700 820 750 {lab=VDD}
N 820 780 840 780 {lab=VDD}
N 840 700 840 780 {lab=VDD}
N 820 810 820 840 {lab=SG}
N 820 840 820 890 {lab=SG}
N 820 950 820 1220 {lab=VSS}
N 820 920 840 920 {lab=VSS}
N 840 920 840 1220 {lab=VSS}
N 820 840 960 840 {lab=SG}
N 960 840 960 870 {lab=SG}
N 960 930 960 1220 {lab=VSS}
N 1220 700 1220 750 {lab=VDD}
N 1220 780 1240 780 {lab=VDD}
N 1240 700 1240 780 {lab=VDD}
N 1220 810 1220 840 {lab=VBVAR}
N 1420 700 1420 750 {lab=VDD}
N 1420 780 1440 780 {lab=VDD}
N 1440 700 1440 780 {lab=VDD}
N 1420 810 1420 860 {lab=IB_BUF}
N 1420 860 1460 860 {lab=IB_BUF}
N 1620 700 1620 750 {lab=VDD}
N 1620 780 1640 780 {lab=VDD}
N 1640 700 1640 780 {lab=VDD}
N 1620 810 1620 860 {lab=IB_DIV}
N 1620 860 1660 860 {lab=IB_DIV}
N 1820 700 1820 750 {lab=VDD}
N 1820 780 1840 780 {lab=VDD}
N 1840 700 1840 780 {lab=VDD}
N 1820 810 1820 860 {lab=IB_RET}
N 1820 860 1860 860 {lab=IB_RET}
N 2020 700 2020 750 {lab=VDD}
N 2020 780 2040 780 {lab=VDD}
N 2040 700 2040 780 {lab=VDD}
N 2020 810 2020 860 {lab=IB_CP}
N 2020 860 2060 860 {lab=IB_CP}
N 260 700 320 700 {lab=VDD}
N 320 700 340 700 {lab=VDD}
N 340 700 620 700 {lab=VDD}
N 620 700 640 700 {lab=VDD}
N 640 700 820 700 {lab=VDD}
N 820 700 840 700 {lab=VDD}
N 840 700 1220 700 {lab=VDD}
N 1220 700 1240 700 {lab=VDD}
N 1240 700 1420 700 {lab=VDD}
N 1420 700 1440 700 {lab=VDD}
N 1440 700 1620 700 {lab=VDD}
N 1620 700 1640 700 {lab=VDD}
N 1640 700 1820 700 {lab=VDD}
N 1820 700 1840 700 {lab=VDD}
N 1840 700 2020 700 {lab=VDD}
N 2020 700 2040 700 {lab=VDD}
N 60 1220 120 1220 {lab=VSS}
N 120 1220 140 1220 {lab=VSS}
N 140 1220 220 1220 {lab=VSS}
N 220 1220 300 1220 {lab=VSS}
N 300 1220 320 1220 {lab=VSS}
N 320 1220 480 1220 {lab=VSS}
N 480 1220 620 1220 {lab=VSS}
N 620 1220 640 1220 {lab=VSS}
N 640 1220 820 1220 {lab=VSS}
N 820 1220 840 1220 {lab=VSS}
N 840 1220 960 1220 {lab=VSS}
N 320 1400 320 1450 {lab=VDD}
N 320 1480 340 1480 {lab=VDD}
N 340 1400 340 1480 {lab=VDD}
N 320 1510 320 1660 {lab=VS}
N 320 1660 420 1660 {lab=VS}
N 420 1660 540 1660 {lab=VS}
N 420 1660 420 1690 {lab=VS}
N 420 1750 420 2000 {lab=VSS}
N 540 1400 540 1450 {lab=VDD}
N 540 1510 540 1530 {lab=VX}
N 540 1550 540 1570 {lab=VY}
N 540 1600 560 1600 {lab=VSS}
N 560 1600 560 2000 {lab=VSS}
N 540 1630 540 1660 {lab=VS}
N 540 1660 540 1690 {lab=VS}
N 540 1750 540 2000 {lab=VSS}
N 1600 1400 1600 1450 {lab=VDD}
N 1600 1480 1620 1480 {lab=VDD}
N 1620 1400 1620 1480 {lab=VDD}
N 1600 1510 1600 1540 {lab=LT}
N 1600 1600 1600 1630 {lab=LM}
N 1600 1690 1600 1705 {lab=VHI}
N 1600 1705 1600 1720 {lab=VHI}
N 1600 1705 1720 1705 {lab=VHI}
N 1600 1780 1600 1795 {lab=VMID}
N 1600 1795 1600 1810 {lab=VMID}
N 1600 1795 1720 1795 {lab=VMID}
N 1600 1870 1600 1885 {lab=VLO}
N 1600 1885 1600 1900 {lab=VLO}
N 1600 1885 1720 1885 {lab=VLO}
N 1600 1960 1600 2000 {lab=VSS}
N 260 1400 320 1400 {lab=VDD}
N 320 1400 340 1400 {lab=VDD}
N 340 1400 540 1400 {lab=VDD}
N 540 1400 1200 1400 {lab=VDD}
N 1200 1400 1220 1400 {lab=VDD}
N 1220 1400 1320 1400 {lab=VDD}
N 1320 1400 1340 1400 {lab=VDD}
N 1340 1400 1600 1400 {lab=VDD}
N 1600 1400 1620 1400 {lab=VDD}
N 380 2000 420 2000 {lab=VSS}
N 420 2000 540 2000 {lab=VSS}
N 540 2000 560 2000 {lab=VSS}
N 560 2000 900 2000 {lab=VSS}
N 900 2000 1060 2000 {lab=VSS}
N 900 1650 900 2000 {lab=VSS}
N 920 1450 940 1450 {lab=VX}
N 940 1450 940 1480 {lab=VX}
N 920 1480 940 1480 {lab=VX}
N 920 1430 920 1450 {lab=VX}
N 880 1480 880 1540 {lab=VY}
N 880 1540 920 1540 {lab=VY}
N 920 1510 920 1540 {lab=VY}
N 1060 1450 1080 1450 {lab=VBVAR}
N 1080 1450 1080 1480 {lab=VBVAR}
N 1060 1480 1080 1480 {lab=VBVAR}
N 1060 1430 1060 1450 {lab=VBVAR}
N 1060 1510 1060 1540 {lab=IB_VCO}
N 1200 1400 1200 1450 {lab=VDD}
N 1200 1480 1220 1480 {lab=VDD}
N 1220 1400 1220 1480 {lab=VDD}
N 1320 1400 1320 1450 {lab=VDD}
N 1320 1480 1340 1480 {lab=VDD}
N 1340 1400 1340 1480 {lab=VDD}
N 1060 1650 1060 2000 {lab=VSS}
N 1060 1620 1080 1620 {lab=VSS}
N 1080 1620 1080 2000 {lab=VSS}
N 1060 2000 1080 2000 {lab=VSS}
N 1080 2000 1600 2000 {lab=VSS}
C {ipin.sym} 80 220 0 0 {name=p1 lab=EN}
C {opin.sym} 1260 860 0 0 {name=p2 lab=IB_VCO}
C {opin.sym} 1460 860 0 0 {name=p3 lab=IB_BUF}
C {opin.sym} 1660 860 0 0 {name=p4 lab=IB_DIV}
C {opin.sym} 1860 860 0 0 {name=p5 lab=IB_RET}
C {opin.sym} 2060 860 0 0 {name=p6 lab=IB_CP}
C {opin.sym} 1720 1795 0 0 {name=p7 lab=VMID}
C {opin.sym} 1720 1885 0 0 {name=p8 lab=VLO}
C {opin.sym} 1720 1705 0 0 {name=p9 lab=VHI}
C {opin.sym} 700 1540 0 0 {name=p10 lab=VBVAR}
C {iopin.sym} 160 0 0 1 {name=p11 lab=VDD}
C {iopin.sym} 160 520 0 1 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 170 0 0 {name=M28P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 270 0 0 {name=M28N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 290 220 0 0 {name=l1 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 80 0 0 {name=M20 l=16u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=M21 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 260 0 0 {name=l2 sig_type=std_logic lab=NG}
C {lab_wire.sym} 540 170 0 0 {name=l3 sig_type=std_logic lab=SX}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 260 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 260 0 0 {name=l4 sig_type=std_logic lab=ENB}
C {sg13g2_pr/cap_cpara.sym} 780 230 0 0 {name=C43 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 260 0 0 {name=M23 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 80 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 80 0 0 {name=l5 sig_type=std_logic lab=EN}
C {lab_wire.sym} 1020 140 0 0 {name=l6 sig_type=std_logic lab=PG}
C {sg13g2_pr/cap_cmim.sym} 920 80 2 1 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1180 200 0 0 {name=C41 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 80 0 1 {name=M4 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 80 0 0 {name=M3 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 1 {name=M2 l=1u w=5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 260 0 0 {name=M1 l=1u w=5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1280 420 0 0 {name=R1 w=1u l=46.28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1330 300 0 0 {name=l7 sig_type=std_logic lab=RS}
C {sg13g2_pr/cap_cpara.sym} 1380 330 0 0 {name=C42 model=cparasitic C=1f spiceprefix=X}
C {lab_wire.sym} 1580 190 0 0 {name=l8 sig_type=std_logic lab=NG}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 260 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 260 0 0 {name=l9 sig_type=std_logic lab=ENB}
C {sg13g2_pr/cap_cpara.sym} 1820 250 0 0 {name=C40 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 780 0 0 {name=M5 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 780 0 0 {name=l10 sig_type=std_logic lab=PG}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 930 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 930 0 0 {name=l11 sig_type=std_logic lab=ENB}
C {sg13g2_pr/cap_cpara.sym} 220 930 0 0 {name=C45 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 980 0 1 {name=M6 l=1u w=10u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 450 920 0 0 {name=l12 sig_type=std_logic lab=B}
C {lab_wire.sym} 420 980 0 0 {name=l13 sig_type=std_logic lab=A}
C {sg13g2_pr/cap_cpara.sym} 480 1040 0 0 {name=C44 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 780 0 0 {name=M9 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 920 0 0 {name=M7 l=1u w=10u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 620 1040 0 0 {name=R7 w=1u l=58.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 720 840 0 0 {name=l14 sig_type=std_logic lab=SG}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 780 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 780 0 0 {name=l15 sig_type=std_logic lab=EN}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 920 0 0 {name=M8 l=1u w=4.92u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 920 0 0 {name=l16 sig_type=std_logic lab=NG}
C {sg13g2_pr/cap_cpara.sym} 960 900 0 0 {name=C46 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=M10 l=2u w=7.85u ng=1 m=15 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 780 0 0 {name=l17 sig_type=std_logic lab=PG}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 780 0 0 {name=M11 l=2u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 780 0 0 {name=l18 sig_type=std_logic lab=SG}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 780 0 0 {name=M12 l=2u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 780 0 0 {name=l19 sig_type=std_logic lab=SG}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 780 0 0 {name=M13 l=2u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 780 0 0 {name=l20 sig_type=std_logic lab=SG}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 780 0 0 {name=M14 l=2u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 780 0 0 {name=l21 sig_type=std_logic lab=SG}
C {lab_pin.sym} 260 700 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 1220 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1480 0 0 {name=M15 l=2u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1480 0 0 {name=l24 sig_type=std_logic lab=SG}
C {lab_wire.sym} 370 1660 0 0 {name=l25 sig_type=std_logic lab=VS}
C {sg13g2_pr/cap_cpara.sym} 420 1720 0 0 {name=C47 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 540 1480 0 0 {name=R30 w=1u l=88.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1600 0 0 {name=M30 l=1u w=10u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1600 0 0 {name=l26 sig_type=std_logic lab=VMID}
C {sg13g2_pr/rppd.sym} 540 1720 0 0 {name=R36 w=1u l=88.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 1480 0 0 {name=M31 l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 1480 0 0 {name=l27 sig_type=std_logic lab=ENB}
C {sg13g2_pr/rppd.sym} 1600 1570 0 1 {name=R31 w=0.5u l=4.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1600 1532 0 1 {name=l28 sig_type=std_logic lab=LT}
C {sg13g2_pr/rppd.sym} 1600 1660 0 1 {name=R32 w=0.5u l=5.98u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1600 1615 0 1 {name=l29 sig_type=std_logic lab=LM}
C {sg13g2_pr/rppd.sym} 1600 1750 0 1 {name=R33 w=0.5u l=3.48u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1600 1840 0 1 {name=R34 w=0.5u l=3.48u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1600 1930 0 1 {name=R35 w=0.5u l=10.98u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1400 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 2000 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 840 0 0 {name=l32 sig_type=std_logic lab=VBVAR}
C {lab_pin.sym} 540 1530 0 0 {name=l33 sig_type=std_logic lab=VX}
C {lab_pin.sym} 540 1550 0 0 {name=l34 sig_type=std_logic lab=VY}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1480 0 0 {name=M32 l=0.5u w=10u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1430 0 0 {name=l35 sig_type=std_logic lab=VX}
C {lab_wire.sym} 900 1540 0 0 {name=l36 sig_type=std_logic lab=VY}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1480 0 0 {name=M33 l=0.5u w=10u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1480 0 0 {name=l37 sig_type=std_logic lab=VY}
C {lab_pin.sym} 1060 1430 0 0 {name=l38 sig_type=std_logic lab=VBVAR}
C {lab_pin.sym} 1060 1540 0 0 {name=l39 sig_type=std_logic lab=IB_VCO}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1480 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1480 0 0 {name=l40 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1200 1510 0 0 {name=l41 sig_type=std_logic lab=VY}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1480 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1480 0 0 {name=l42 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1320 1510 0 0 {name=l43 sig_type=std_logic lab=VBVAR}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1620 0 0 {name=M36 l=1u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1620 0 0 {name=l44 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1060 1590 0 0 {name=l45 sig_type=std_logic lab=VY}
C {sg13g2_pr/cap_cmim.sym} 900 1620 0 0 {name=C2 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 900 1590 0 0 {name=l46 sig_type=std_logic lab=VY}
