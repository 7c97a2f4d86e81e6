v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Junction areas (as, ad, ps, pd) are left at 0, so the PDK model computes them from w and ng.} 20 -620 0 0 0.25 0.25 {}
T {Four clock buffers delay the sampling edge by about 140 ps at tt. The modulus output changes one latch delay
after the falling clock edge, and this delay puts it midway between setup and hold.} 20 -580 0 0 0.25 0.25 {}
T {CLOCK INPUT} 20 -460 0 0 0.4 0.4 {}
T {CLOCK BUFFERS} 560 -460 0 0 0.4 0.4 {}
T {GATE COUPLING} 2880 -460 0 0 0.4 0.4 {}
T {BIAS} 20 300 0 0 0.4 0.4 {}
T {MASTER LATCH} 800 300 0 0 0.4 0.4 {}
T {SLAVE LATCH} 1800 300 0 0 0.4 0.4 {}
C {ipin.sym} 20 -90 0 0 {name=p1 lab=CKP}
C {ipin.sym} 20 -320 0 0 {name=p2 lab=CKN}
C {ipin.sym} 660 700 0 0 {name=p3 lab=DP}
C {ipin.sym} 660 380 0 0 {name=p4 lab=DN}
C {opin.sym} 3040 700 0 0 {name=p5 lab=QP}
C {opin.sym} 3040 540 0 0 {name=p6 lab=QN}
C {iopin.sym} 20 900 0 1 {name=p7 lab=IB_RET}
C {iopin.sym} 20 500 0 1 {name=p8 lab=VDD}
C {iopin.sym} 20 990 0 1 {name=p9 lab=VSS}

N 20 -320 120 -320 {}
N 20 -90 120 -90 {}
C {sg13g2_pr/cap_cmim.sym} 120 -290 0 0 {name=CAC_CKN_IN model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 120 -60 0 0 {name=CAC_CKP_IN model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {AC-coupled clock
buffer input} 20 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 -230 2 0 {name=RCKN_IN w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 320 -60 0 0 {name=RCKP_IN w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 320 -200 320 -150 {}
N 320 -150 320 -90 {}
C {lab_pin.sym} 320 -150 0 0 {name=l1 sig_type=std_logic lab=CKBIAS}
T {10 kohm: corner well
below the divider
output rate} 140 20 0 0 0.2 0.2 {}
N 120 -260 320 -260 {}
N 320 -260 930 -260 {}
C {lab_wire.sym} 440 -260 0 0 {name=l2 sig_type=std_logic lab=CKN_IN}
N 120 -30 120 0 {}
N 120 0 320 0 {}
N 320 -30 320 0 {}
N 320 0 440 0 {}
N 440 0 540 0 {}
C {lab_wire.sym} 520 0 0 0 {name=l3 sig_type=std_logic lab=CKP_IN}
N 440 0 440 140 {}
C {sg13g2_pr/cap_cpara.sym} 440 170 0 0 {name=CCKP_IN model=cparasitic C=3f spiceprefix=X}

N 100 200 440 200 {}
N 440 200 670 200 {}
N 670 200 800 200 {}
N 800 200 930 200 {}
N 930 200 1040 200 {}
N 1040 200 1270 200 {}
N 1270 200 1400 200 {}
N 1400 200 1530 200 {}
N 1530 200 1640 200 {}
N 1640 200 1870 200 {}
N 1870 200 2000 200 {}
N 2000 200 2130 200 {}
N 2130 200 2240 200 {}
N 2240 200 2470 200 {}
N 2470 200 2600 200 {}
N 2600 200 2730 200 {}
N 2730 200 2840 200 {}
N 2840 200 3200 200 {}
N 3200 200 3460 200 {}
C {lab_pin.sym} 100 200 0 0 {name=l4 sig_type=std_logic lab=VSS}

C {sg13g2_pr/rppd.sym} 580 -190 0 0 {name=RB1N w=1e-6 l=7.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 760 -190 0 0 {name=RB1P w=1e-6 l=7.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 580 -220 760 -220 {}
C {lab_pin.sym} 580 -220 0 0 {name=l5 sig_type=std_logic lab=VDD}
T {switches fully on
the weak clock
from vcobuf} 610 -120 0 0 0.2 0.2 {}
T {about 2 kohm,
0.4 V swing
at 0.2 mA} 610 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=MB1P l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 1 {name=MB1N l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
N 580 -160 580 -130 {}
N 580 -130 580 -30 {}
N 760 -160 760 -100 {}
N 760 -100 760 -30 {}
N 580 30 670 30 {}
N 670 30 760 30 {}
N 670 30 670 80 {}
N 670 80 670 140 {}
N 670 80 800 80 {}
N 800 80 800 140 {}
C {lab_wire.sym} 790 80 0 0 {name=l8 sig_type=std_logic lab=B1_TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 170 0 0 {name=MB1T l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 630 170 0 0 {name=l9 sig_type=std_logic lab=IB_RET}
N 670 170 670 200 {}
T {tail: 4 x the diode, 0.2 mA} 600 215 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 170 0 0 {name=CB1_TAIL model=cparasitic C=1f spiceprefix=X}
N 930 -260 930 0 {}
N 930 0 800 0 {}
N 930 0 930 140 {}
C {sg13g2_pr/cap_cpara.sym} 930 170 0 0 {name=CCKN_IN model=cparasitic C=3f spiceprefix=X}
N 760 -100 980 -100 {}
N 980 -100 980 0 {}
N 980 0 1040 0 {}
N 1040 0 1140 0 {}
C {lab_wire.sym} 1130 0 0 0 {name=l11 sig_type=std_logic lab=CKP_B1}
N 1040 0 1040 140 {}
C {sg13g2_pr/cap_cpara.sym} 1040 170 0 0 {name=CCKP_B1 model=cparasitic C=2f spiceprefix=X}
N 580 -130 500 -130 {}
N 500 -130 500 -300 {}
N 500 -300 1530 -300 {}
C {lab_wire.sym} 740 -300 0 0 {name=l12 sig_type=std_logic lab=CKN_B1}
N 1530 -300 1530 0 {}
N 1530 0 1400 0 {}
N 1530 0 1530 140 {}
C {sg13g2_pr/cap_cpara.sym} 1530 170 0 0 {name=CCKN_B1 model=cparasitic C=2f spiceprefix=X}

C {sg13g2_pr/rppd.sym} 1180 -190 0 0 {name=RB2N w=1e-6 l=7.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1360 -190 0 0 {name=RB2P w=1e-6 l=7.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1180 -220 1360 -220 {}
C {lab_pin.sym} 1180 -220 0 0 {name=l13 sig_type=std_logic lab=VDD}
T {same pair as the
first buffer} 1210 -120 0 0 0.2 0.2 {}
T {about 2 kohm,
0.4 V swing
at 0.2 mA} 1210 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=MB2P l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 0 0 1 {name=MB2N l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 1180 -160 1180 -130 {}
N 1180 -130 1180 -30 {}
N 1360 -160 1360 -100 {}
N 1360 -100 1360 -30 {}
N 1180 30 1270 30 {}
N 1270 30 1360 30 {}
N 1270 30 1270 80 {}
N 1270 80 1270 140 {}
N 1270 80 1400 80 {}
N 1400 80 1400 140 {}
C {lab_wire.sym} 1390 80 0 0 {name=l16 sig_type=std_logic lab=B2_TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 170 0 0 {name=MB2T l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 170 0 0 {name=l17 sig_type=std_logic lab=IB_RET}
N 1270 170 1270 200 {}
T {tail: 4 x the diode, 0.2 mA} 1200 215 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 170 0 0 {name=CB2_TAIL model=cparasitic C=1f spiceprefix=X}
N 1360 -100 1580 -100 {}
N 1580 -100 1580 0 {}
N 1580 0 1640 0 {}
N 1640 0 1740 0 {}
C {lab_wire.sym} 1730 0 0 0 {name=l19 sig_type=std_logic lab=CKP_B2}
N 1640 0 1640 140 {}
C {sg13g2_pr/cap_cpara.sym} 1640 170 0 0 {name=CCKP_B2 model=cparasitic C=2f spiceprefix=X}
N 1180 -130 1100 -130 {}
N 1100 -130 1100 -260 {}
N 1100 -260 2130 -260 {}
C {lab_wire.sym} 1340 -260 0 0 {name=l20 sig_type=std_logic lab=CKN_B2}
N 2130 -260 2130 0 {}
N 2130 0 2000 0 {}
N 2130 0 2130 140 {}
C {sg13g2_pr/cap_cpara.sym} 2130 170 0 0 {name=CCKN_B2 model=cparasitic C=2f spiceprefix=X}

C {sg13g2_pr/rppd.sym} 1780 -190 0 0 {name=RB3N w=1e-6 l=7.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1960 -190 0 0 {name=RB3P w=1e-6 l=7.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1780 -220 1960 -220 {}
C {lab_pin.sym} 1780 -220 0 0 {name=l21 sig_type=std_logic lab=VDD}
T {same pair as the
first buffer} 1810 -120 0 0 0.2 0.2 {}
T {about 2 kohm,
0.4 V swing
at 0.2 mA} 1810 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 0 0 0 {name=MB3P l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 0 0 1 {name=MB3N l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 0 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 1780 -160 1780 -130 {}
N 1780 -130 1780 -30 {}
N 1960 -160 1960 -100 {}
N 1960 -100 1960 -30 {}
N 1780 30 1870 30 {}
N 1870 30 1960 30 {}
N 1870 30 1870 80 {}
N 1870 80 1870 140 {}
N 1870 80 2000 80 {}
N 2000 80 2000 140 {}
C {lab_wire.sym} 1990 80 0 0 {name=l24 sig_type=std_logic lab=B3_TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 170 0 0 {name=MB3T l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1830 170 0 0 {name=l25 sig_type=std_logic lab=IB_RET}
N 1870 170 1870 200 {}
T {tail: 4 x the diode, 0.2 mA} 1800 215 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 170 0 0 {name=CB3_TAIL model=cparasitic C=1f spiceprefix=X}
N 1960 -100 2180 -100 {}
N 2180 -100 2180 0 {}
N 2180 0 2240 0 {}
N 2240 0 2340 0 {}
C {lab_wire.sym} 2330 0 0 0 {name=l27 sig_type=std_logic lab=CKP_B3}
N 2240 0 2240 140 {}
C {sg13g2_pr/cap_cpara.sym} 2240 170 0 0 {name=CCKP_B3 model=cparasitic C=2f spiceprefix=X}
N 1780 -130 1700 -130 {}
N 1700 -130 1700 -300 {}
N 1700 -300 2730 -300 {}
C {lab_wire.sym} 1940 -300 0 0 {name=l28 sig_type=std_logic lab=CKN_B3}
N 2730 -300 2730 0 {}
N 2730 0 2600 0 {}
N 2730 0 2730 140 {}
C {sg13g2_pr/cap_cpara.sym} 2730 170 0 0 {name=CCKN_B3 model=cparasitic C=2f spiceprefix=X}

C {sg13g2_pr/rppd.sym} 2380 -190 0 0 {name=RB4N w=1e-6 l=10.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2560 -190 0 0 {name=RB4P w=1e-6 l=10.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2380 -220 2560 -220 {}
C {lab_pin.sym} 2380 -220 0 0 {name=l29 sig_type=std_logic lab=VDD}
T {same pair as the
first buffer} 2410 -120 0 0 0.2 0.2 {}
T {about 3 kohm, 0.6 V swing
at 0.2 mA: the latch clock
pairs then switch fully at
ff, 125 C and 1.14 V} 2410 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 0 0 0 {name=MB4P l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 0 0 1 {name=MB4N l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 0 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2560 0 0 0 {name=l31 sig_type=std_logic lab=VSS}
N 2380 -160 2380 -130 {}
N 2380 -130 2380 -30 {}
N 2560 -160 2560 -100 {}
N 2560 -100 2560 -30 {}
N 2380 30 2470 30 {}
N 2470 30 2560 30 {}
N 2470 30 2470 80 {}
N 2470 80 2470 140 {}
N 2470 80 2600 80 {}
N 2600 80 2600 140 {}
C {lab_wire.sym} 2590 80 0 0 {name=l32 sig_type=std_logic lab=B4_TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 170 0 0 {name=MB4T l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2430 170 0 0 {name=l33 sig_type=std_logic lab=IB_RET}
N 2470 170 2470 200 {}
T {tail: 4 x the diode, 0.2 mA} 2400 215 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 170 0 0 {name=CB4_TAIL model=cparasitic C=1f spiceprefix=X}
N 2560 -100 2780 -100 {}
N 2780 -100 2780 0 {}
N 2780 0 2840 0 {}
N 2840 0 2960 0 {}
C {lab_wire.sym} 2940 0 0 0 {name=l35 sig_type=std_logic lab=CKP_B4}
N 2840 0 2840 140 {}
C {sg13g2_pr/cap_cpara.sym} 2840 170 0 0 {name=CCKP_B4 model=cparasitic C=2f spiceprefix=X}
N 2380 -130 2300 -130 {}
N 2300 -130 2300 -260 {}
N 2300 -260 2860 -260 {}
C {lab_wire.sym} 2540 -260 0 0 {name=l36 sig_type=std_logic lab=CKN_B4}
N 2860 -260 2960 -260 {}
N 2960 -260 2960 -200 {}
C {sg13g2_pr/cap_cpara.sym} 2860 -230 0 0 {name=CCKN_B4 model=cparasitic C=2f spiceprefix=X}
N 2860 -200 2860 -180 {}
C {lab_pin.sym} 2860 -180 0 0 {name=l37 sig_type=std_logic lab=VSS}

C {sg13g2_pr/cap_cmim.sym} 2960 -170 0 0 {name=CAC_CKN_GATE model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2960 30 0 0 {name=CAC_CKP_GATE model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {AC coupling keeps the clock pair
saturated. A DC-coupled clock left
the on device in triode.} 3120 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3100 -80 2 0 {name=RCKN_GATE w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3100 60 0 0 {name=RCKP_GATE w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {10 kohm: corner well below
the divider output rate} 3120 -190 0 0 0.2 0.2 {}
N 3100 -50 3100 -10 {}
N 3100 -10 3100 30 {}
C {lab_pin.sym} 3100 -10 0 1 {name=l38 sig_type=std_logic lab=CKBIAS}
N 2960 -140 2960 -110 {}
N 2960 -110 3100 -110 {}
N 3100 -110 3460 -110 {}
N 3460 -110 3460 140 {}
C {lab_pin.sym} 3460 -110 0 1 {name=l39 sig_type=std_logic lab=CKN_GATE}
C {sg13g2_pr/cap_cpara.sym} 3460 170 0 0 {name=CCKN_GATE model=cparasitic C=3f spiceprefix=X}
N 2960 60 2960 120 {}
N 2960 120 3100 120 {}
N 3100 90 3100 120 {}
N 3100 120 3200 120 {}
N 3200 120 3320 120 {}
C {lab_pin.sym} 3320 120 0 1 {name=l40 sig_type=std_logic lab=CKP_GATE}
N 3200 120 3200 140 {}
C {sg13g2_pr/cap_cpara.sym} 3200 170 0 0 {name=CCKP_GATE model=cparasitic C=3f spiceprefix=X}

N 20 500 300 500 {}
C {sg13g2_pr/rppd.sym} 300 530 0 0 {name=RBIASTOP w=0.5e-6 l=38.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {20 kohm over 40 kohm:
clock bias at 2/3 of VDD} 320 590 0 0 0.2 0.2 {}
N 300 560 300 730 {}
N 300 730 300 900 {}
N 300 730 520 730 {}
N 520 730 520 930 {}
C {lab_pin.sym} 520 730 0 1 {name=l41 sig_type=std_logic lab=CKBIAS}
C {sg13g2_pr/rppd.sym} 300 930 0 0 {name=RBIASBOTTOM w=0.5e-6 l=76.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 300 960 300 990 {}
C {sg13g2_pr/cap_cpara.sym} 520 960 0 0 {name=CCKBIAS model=cparasitic C=2f spiceprefix=X}
T {bias diode, about 0.47 V at 50 uA} 40 820 0 0 0.2 0.2 {}
N 20 900 80 900 {}
N 80 900 140 900 {}
N 140 900 140 930 {}
N 80 900 80 960 {}
N 80 960 100 960 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 960 0 0 {name=MBIAS l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 140 960 140 990 {}

N 20 990 140 990 {}
N 140 990 300 990 {}
N 300 990 520 990 {}
N 520 990 1010 990 {}
N 1010 990 1180 990 {}
N 1180 990 1300 990 {}
N 1300 990 1480 990 {}
N 1480 990 1640 990 {}
N 1640 990 2010 990 {}
N 2010 990 2180 990 {}
N 2180 990 2300 990 {}
N 2300 990 2480 990 {}
N 2480 990 2680 990 {}
N 2680 990 2800 990 {}

N 660 380 1520 380 {}
N 1520 380 1520 700 {}
N 1520 700 1460 700 {}
N 660 700 780 700 {}
T {data pair: half the
first cell's, a light
load on the modulus
output} 610 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 530 0 0 {name=RMASTERN w=1e-6 l=7.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1420 530 0 1 {name=RMASTERP w=1e-6 l=7.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {rppd 1u x 7.2u, about 2 kohm: 0.4 V swing at 0.2 mA} 840 472 0 0 0.2 0.2 {}
N 820 500 1420 500 {}
C {lab_pin.sym} 820 500 0 0 {name=l43 sig_type=std_logic lab=VDD}
T {hold pair: loop gain above 1
at ss_hot, and 6 um so that a late
sample regenerates at ff and 125 C} 1050 515 0 0 0.2 0.2 {}
N 820 560 820 580 {}
N 820 580 820 600 {}
N 820 600 820 670 {}
N 820 600 1000 600 {}
N 1000 600 1000 630 {}
N 1000 630 1000 670 {}
N 1420 560 1420 580 {}
N 1420 580 1420 600 {}
N 1420 600 1420 670 {}
N 1240 600 1420 600 {}
N 1240 600 1240 650 {}
N 1240 650 1240 670 {}
N 1040 700 1100 700 {}
N 1100 700 1100 650 {}
N 1100 650 1240 650 {}
N 1200 700 1140 700 {}
N 1140 700 1140 630 {}
N 1140 630 1000 630 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MMASTERDP l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 700 0 1 {name=MMASTERHP l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 700 0 0 {name=MMASTERHN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 700 0 1 {name=MMASTERDN l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 700 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 700 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 700 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 700 0 0 {name=l47 sig_type=std_logic lab=VSS}
N 820 580 740 580 {}
N 740 580 740 420 {}
N 740 420 2680 420 {}
C {lab_wire.sym} 1300 420 0 0 {name=l48 sig_type=std_logic lab=MIDN}
N 1420 580 1580 580 {}
N 1580 580 1580 700 {}
N 1580 700 1640 700 {}
N 1640 700 1780 700 {}
C {lab_wire.sym} 1760 700 0 0 {name=l49 sig_type=std_logic lab=MIDP}
N 1640 700 1640 930 {}
C {sg13g2_pr/cap_cpara.sym} 1640 960 0 0 {name=CMIDP model=cparasitic C=2f spiceprefix=X}
N 820 730 820 770 {}
N 820 770 900 770 {}
N 900 770 1420 770 {}
N 1420 770 1420 730 {}
N 1420 770 1480 770 {}
N 1480 770 1480 930 {}
N 900 770 900 820 {}
C {lab_wire.sym} 1410 770 0 0 {name=l50 sig_type=std_logic lab=MASTER_SAMPLE}
N 1000 730 1120 730 {}
N 1120 730 1240 730 {}
N 1120 730 1120 790 {}
N 1120 790 1120 820 {}
N 1120 790 1300 790 {}
N 1300 790 1300 930 {}
C {lab_wire.sym} 1300 900 0 0 {name=l51 sig_type=std_logic lab=MASTER_HOLD}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 850 0 0 {name=MMASTERCS l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 850 0 1 {name=MMASTERCH l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 850 0 0 {name=l52 sig_type=std_logic lab=CKN_GATE}
C {lab_pin.sym} 1160 850 0 1 {name=l53 sig_type=std_logic lab=CKP_GATE}
C {lab_pin.sym} 900 850 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 850 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {clock pair: half the
first cell's, a light
load on the last
clock buffer} 610 880 0 0 0.2 0.2 {}
N 900 880 1010 880 {}
N 1010 880 1120 880 {}
N 1010 880 1010 905 {}
N 1010 905 1010 930 {}
N 1010 905 1180 905 {}
N 1180 905 1180 930 {}
C {lab_wire.sym} 1170 905 0 0 {name=l56 sig_type=std_logic lab=MASTER_TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 990 960 0 0 {name=MMASTERT l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 960 0 0 {name=l57 sig_type=std_logic lab=IB_RET}
N 1010 960 1010 990 {}
T {tail: 4 x the diode, 0.2 mA} 880 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1180 960 0 0 {name=CMASTER_TAIL model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1300 960 0 0 {name=CMASTER_HOLD model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1480 960 0 0 {name=CMASTER_SAMPLE model=cparasitic C=1f spiceprefix=X}

C {sg13g2_pr/rppd.sym} 1820 530 0 0 {name=RSLAVEN w=1e-6 l=7.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2420 530 0 1 {name=RSLAVEP w=1e-6 l=7.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {rppd 1u x 7.2u, about 2 kohm: 0.4 V swing at 0.2 mA} 1840 472 0 0 0.2 0.2 {}
N 1820 500 2420 500 {}
C {lab_pin.sym} 1820 500 0 0 {name=l59 sig_type=std_logic lab=VDD}
T {hold pair: loop gain
above 1 at ss_hot} 2050 515 0 0 0.2 0.2 {}
N 1820 560 1820 580 {}
N 1820 580 1820 600 {}
N 1820 600 1820 670 {}
N 1820 600 2000 600 {}
N 2000 600 2000 630 {}
N 2000 630 2000 670 {}
N 2420 560 2420 580 {}
N 2420 580 2420 600 {}
N 2420 600 2420 670 {}
N 2240 600 2420 600 {}
N 2240 600 2240 650 {}
N 2240 650 2240 670 {}
N 2040 700 2100 700 {}
N 2100 700 2100 650 {}
N 2100 650 2240 650 {}
N 2200 700 2140 700 {}
N 2140 700 2140 630 {}
N 2140 630 2000 630 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=MSLAVEDP l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 700 0 1 {name=MSLAVEHP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 700 0 0 {name=MSLAVEHN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 700 0 1 {name=MSLAVEDN l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 700 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2000 700 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2240 700 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 700 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {data pair: half the
first cell's, a light
load on the master} 2500 720 0 0 0.2 0.2 {}
N 2680 420 2680 700 {}
N 2680 700 2460 700 {}
N 2680 700 2680 930 {}
C {sg13g2_pr/cap_cpara.sym} 2680 960 0 0 {name=CMIDN model=cparasitic C=2f spiceprefix=X}
N 1820 580 1740 580 {}
N 1740 580 1740 460 {}
N 1740 460 2860 460 {}
N 2860 460 2860 540 {}
N 2860 540 2900 540 {}
N 2900 540 3040 540 {}
C {sg13g2_pr/cap_cpara.sym} 2900 570 0 0 {name=CQN model=cparasitic C=2f spiceprefix=X}
N 2900 600 2900 620 {}
C {lab_pin.sym} 2900 620 0 0 {name=l64 sig_type=std_logic lab=VSS}
N 2420 580 2740 580 {}
N 2740 580 2740 700 {}
N 2740 700 2800 700 {}
N 2800 700 3040 700 {}
N 2800 700 2800 930 {}
C {sg13g2_pr/cap_cpara.sym} 2800 960 0 0 {name=CQP model=cparasitic C=2f spiceprefix=X}
N 1820 730 1820 770 {}
N 1820 770 1900 770 {}
N 1900 770 2420 770 {}
N 2420 770 2420 730 {}
N 2420 770 2480 770 {}
N 2480 770 2480 930 {}
N 1900 770 1900 820 {}
C {lab_wire.sym} 2410 770 0 0 {name=l65 sig_type=std_logic lab=SLAVE_SAMPLE}
N 2000 730 2120 730 {}
N 2120 730 2240 730 {}
N 2120 730 2120 790 {}
N 2120 790 2120 820 {}
N 2120 790 2300 790 {}
N 2300 790 2300 930 {}
C {lab_wire.sym} 2300 900 0 0 {name=l66 sig_type=std_logic lab=SLAVE_HOLD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 850 0 0 {name=MSLAVECS l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 850 0 1 {name=MSLAVECH l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 850 0 0 {name=l67 sig_type=std_logic lab=CKP_GATE}
C {lab_pin.sym} 2160 850 0 1 {name=l68 sig_type=std_logic lab=CKN_GATE}
C {lab_pin.sym} 1900 850 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 850 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {clock pair: half the
first cell's, a light
load on the last
clock buffer} 1700 878 0 0 0.2 0.2 {}
N 1900 880 2010 880 {}
N 2010 880 2120 880 {}
N 2010 880 2010 905 {}
N 2010 905 2010 930 {}
N 2010 905 2180 905 {}
N 2180 905 2180 930 {}
C {lab_wire.sym} 2170 905 0 0 {name=l71 sig_type=std_logic lab=SLAVE_TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1990 960 0 0 {name=MSLAVET l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 960 0 0 {name=l72 sig_type=std_logic lab=IB_RET}
N 2010 960 2010 990 {}
T {tail: 4 x the diode, 0.2 mA} 1880 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2180 960 0 0 {name=CSLAVE_TAIL model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2300 960 0 0 {name=CSLAVE_HOLD model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2480 960 0 0 {name=CSLAVE_SAMPLE model=cparasitic C=1f spiceprefix=X}
