v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MOS junction areas (as, ad, ps, pd) are left at 0, and the model computes them from w and ng.} -1560 -260 0 0 0.3 0.3 {}
T {P is latched while MODIN is high, so it holds from before the last count until after the swallow.} -1560 -220 0 0 0.3 0.3 {}
T {IB_DIV is a voltage over an rppd resistor in the bias cell, so the I R drop of the tails on the rppd loads holds over temperature and the resistor corner.} -1560 -180 0 0 0.3 0.3 {}
C {ipin.sym} -1560 300 0 0 {name=p1 lab=CKP}
C {ipin.sym} -1560 480 0 0 {name=p2 lab=CKN}
C {ipin.sym} -1560 900 0 0 {name=p3 lab=P}
C {ipin.sym} -1560 1000 0 0 {name=p4 lab=MODIN}
C {opin.sym} 3300 190 0 0 {name=p5 lab=OUTP}
C {opin.sym} 3300 150 0 0 {name=p6 lab=OUTN}
C {opin.sym} 3300 1090 0 0 {name=p7 lab=MODOUTP}
C {opin.sym} 3300 1050 0 0 {name=p8 lab=MODOUTN}
C {iopin.sym} -1560 620 0 1 {name=p9 lab=IB_DIV}
C {iopin.sym} -1560 1400 0 1 {name=p10 lab=VDD}
C {iopin.sym} -1560 1440 0 1 {name=p11 lab=VSS}

T {Clock bias and AC coupling} -1560 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -1400 90 0 0 {name=RBIASTOP w=0.5e-6 l=38.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1400 60 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} -1400 190 0 0 {name=RBIASBOTTOM w=0.5e-6 l=76.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1400 220 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {20 kohm over 40 kohm:
clock bias at 2/3 of VDD} -1560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -1200 170 0 0 {name=CCKBIAS model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -1200 200 0 0 {name=l3 sig_type=std_logic lab=VSS}
N -1400 120 -1400 140 {}
N -1400 140 -1400 160 {}
N -1400 140 -1200 140 {}
N -1200 140 -860 140 {}
N -860 140 -360 140 {}
C {lab_wire.sym} -1000 140 0 0 {name=l4 sig_type=std_logic lab=CKBIAS}

C {sg13g2_pr/cap_cmim.sym} -1000 330 0 0 {name=CAC_CKP_GATE model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {keeps the clock pair saturated:
a DC-coupled clock left the on
device in triode} -1180 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -860 170 0 0 {name=RCKP_GATE w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {10 kohm: corner well below
the divider output rate} -845 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -720 410 0 0 {name=CCKP_GATE model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -720 440 0 0 {name=l5 sig_type=std_logic lab=VSS}
N -1560 300 -1000 300 {}
N -1000 360 -1000 380 {}
N -860 200 -860 380 {}
N -1000 380 -860 380 {}
N -860 380 -720 380 {}
C {lab_wire.sym} -760 380 0 0 {name=l6 sig_type=std_logic lab=CKP_GATE}

C {sg13g2_pr/cap_cmim.sym} -500 330 0 0 {name=CAC_CKN_GATE model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -360 170 0 0 {name=RCKN_GATE w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} -220 410 0 0 {name=CCKN_GATE model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -220 440 0 0 {name=l7 sig_type=std_logic lab=VSS}
N -1560 480 -600 480 {}
N -600 480 -600 300 {}
N -600 300 -500 300 {}
N -500 360 -500 380 {}
N -360 200 -360 380 {}
N -500 380 -360 380 {}
N -360 380 -220 380 {}
C {lab_wire.sym} -260 380 0 0 {name=l8 sig_type=std_logic lab=CKN_GATE}

T {Tail bias} -1560 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1380 700 0 0 {name=MBIAS l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bias diode, about 0.47 V at 50 uA} -1260 690 0 0 0.2 0.2 {}
N -1560 620 -1360 620 {}
N -1360 620 -1360 650 {}
N -1360 650 -1360 670 {}
N -1400 700 -1420 700 {}
N -1420 700 -1420 650 {}
N -1420 650 -1360 650 {}
N -1360 700 -1360 730 {}
N -1360 730 -1360 750 {}
C {lab_pin.sym} -1360 750 0 0 {name=l9 sig_type=std_logic lab=VSS}

T {MODIN inverter and P latch} -1560 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 1100 0 0 {name=MPMODIN l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 1200 0 0 {name=MNMODIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the 20 um steal gate of L3 fast,
so a late MODIN still clears
before L3 opens} -1080 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -1000 1180 0 0 {name=CMODINB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -1000 1210 0 0 {name=l10 sig_type=std_logic lab=VSS}
N -1560 1000 -1240 1000 {}
N -1240 1000 -720 1000 {}
N -1240 1000 -1240 1100 {}
N -1240 1100 -1240 1200 {}
N -1240 1100 -1220 1100 {}
N -1240 1200 -1220 1200 {}
N -1180 1100 -1180 1070 {}
N -1180 1070 -1180 1050 {}
C {lab_pin.sym} -1180 1050 0 0 {name=l11 sig_type=std_logic lab=VDD}
N -1180 1200 -1180 1230 {}
N -1180 1230 -1180 1250 {}
C {lab_pin.sym} -1180 1250 0 0 {name=l12 sig_type=std_logic lab=VSS}
N -1180 1130 -1180 1150 {}
N -1180 1170 -1180 1150 {}
N -1180 1150 -1000 1150 {}
N -1000 1150 -720 1150 {}
C {lab_wire.sym} -860 1150 0 0 {name=l13 sig_type=std_logic lab=MODINB}

C {sg13g2_pr/sg13_lv_pmos.sym} -700 900 0 0 {name=MPPLATCHD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 1000 0 0 {name=MPPLATCHE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 1150 0 0 {name=MNPLATCHE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 1250 0 0 {name=MNPLATCHD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {P latch, open while
the enable (MODIN) is low} -580 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -540 1105 0 0 {name=CPLATCHB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -540 1135 0 0 {name=l14 sig_type=std_logic lab=VSS}
N -1560 900 -780 900 {}
N -780 900 -720 900 {}
N -780 900 -780 1250 {}
N -780 1250 -720 1250 {}
N -680 900 -680 870 {}
N -680 870 -680 850 {}
C {lab_pin.sym} -680 850 0 0 {name=l15 sig_type=std_logic lab=VDD}
N -680 930 -680 970 {}
C {lab_wire.sym} -680 960 0 0 {name=l16 sig_type=std_logic lab=PLATCH_UP}
C {lab_pin.sym} -680 1000 0 1 {name=l17 sig_type=std_logic lab=VDD}
N -680 1030 -680 1075 {}
N -680 1075 -680 1120 {}
N -680 1075 -540 1075 {}
C {lab_wire.sym} -600 1075 0 0 {name=l18 sig_type=std_logic lab=PLATCHB}
C {lab_pin.sym} -680 1150 0 1 {name=l19 sig_type=std_logic lab=VSS}
N -680 1180 -680 1220 {}
C {lab_wire.sym} -680 1210 0 1 {name=l20 sig_type=std_logic lab=PLATCH_DOWN}
N -680 1250 -680 1280 {}
N -680 1280 -680 1300 {}
C {lab_pin.sym} -680 1300 0 0 {name=l21 sig_type=std_logic lab=VSS}

T {L1 and L2: state, next state is not (state or swallow)} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 340 90 0 0 {name=RL1N w=1e-6 l=4.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 60 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1260 90 0 0 {name=RL1P w=1e-6 l=4.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 60 0 0 {name=l102 sig_type=std_logic lab=VDD}
T {loads: rppd 1u x 4.5u, about 1.25 kohm,
0.5 V swing at 0.4 mA, which the
first cell needs at ss_hot} 60 46 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=ML1SD l=0.13u w=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 300 0 0 {name=l103 sig_type=std_logic lab=SWALLOWP}
C {lab_pin.sym} 120 300 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {dummy, half width, D and S on the
other output: the overlap and junction
load of the steal gate land on both sides alike} 20 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 300 0 1 {name=ML1DP l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 1 {name=l105 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 340 300 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=ML1DN l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l107 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 620 300 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {data pair: wide, switches
fully on a 0.4 V input} 400 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 300 0 0 {name=ML1S l=0.13u w=30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 300 0 0 {name=l109 sig_type=std_logic lab=SWALLOWP}
C {lab_pin.sym} 860 300 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {steal: 3 x the data device,
forces a low} 880 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 300 0 1 {name=ML1HP l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 300 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 300 0 0 {name=ML1HN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 300 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {hold pair: loop gain
above 1 at ss_hot} 1370 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 180 0 0 {name=CNEXTN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 210 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 740 220 0 0 {name=CNEXTP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 740 250 0 0 {name=l114 sig_type=std_logic lab=VSS}
N 120 150 230 150 {}
N 230 150 340 150 {}
N 340 150 500 150 {}
N 500 150 1060 150 {}
N 120 270 120 150 {}
N 120 330 120 350 {}
N 120 350 230 350 {}
N 230 350 230 150 {}
N 340 120 340 150 {}
N 340 270 340 150 {}
N 1060 270 1060 250 {}
N 1060 250 1060 150 {}
C {lab_wire.sym} 700 150 0 0 {name=l115 sig_type=std_logic lab=NEXTN}
N 620 190 740 190 {}
N 740 190 860 190 {}
N 860 190 1260 190 {}
N 620 270 620 190 {}
N 860 270 860 190 {}
N 1260 270 1260 260 {}
N 1260 260 1260 190 {}
N 1260 120 1260 190 {}
C {lab_wire.sym} 980 190 0 0 {name=l116 sig_type=std_logic lab=NEXTP}
N 1100 300 1120 300 {}
N 1120 300 1120 260 {}
N 1120 260 1260 260 {}
N 1220 300 1200 300 {}
N 1200 300 1200 250 {}
N 1200 250 1060 250 {}
C {sg13g2_pr/cap_cpara.sym} 760 410 0 0 {name=CL1_SAMPLE model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 760 440 0 0 {name=l117 sig_type=std_logic lab=VSS}
N 340 330 340 380 {}
N 620 330 620 380 {}
N 860 330 860 380 {}
N 340 380 620 380 {}
N 620 380 760 380 {}
N 760 380 860 380 {}
N 620 470 620 380 {}
C {lab_wire.sym} 560 380 0 0 {name=l118 sig_type=std_logic lab=L1_SAMPLE}
C {sg13g2_pr/cap_cpara.sym} 1240 410 0 0 {name=CL1_HOLD model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1240 440 0 0 {name=l119 sig_type=std_logic lab=VSS}
N 1060 330 1060 380 {}
N 1260 330 1260 380 {}
N 1060 380 1160 380 {}
N 1160 380 1240 380 {}
N 1240 380 1260 380 {}
N 1160 470 1160 380 {}
C {lab_wire.sym} 1140 380 0 0 {name=l120 sig_type=std_logic lab=L1_HOLD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=ML1CS l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l121 sig_type=std_logic lab=CKN_GATE}
C {lab_pin.sym} 620 500 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {clock pair: wide, so the tail
keeps about 0.2 V} 720 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 500 0 1 {name=ML1CH l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 500 0 1 {name=l123 sig_type=std_logic lab=CKP_GATE}
C {lab_pin.sym} 1160 500 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 610 0 0 {name=CL1_TAIL model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1040 640 0 0 {name=l125 sig_type=std_logic lab=VSS}
N 620 530 620 580 {}
N 1160 530 1160 580 {}
N 620 580 900 580 {}
N 900 580 1040 580 {}
N 1040 580 1160 580 {}
N 900 650 900 580 {}
C {lab_wire.sym} 780 580 0 0 {name=l126 sig_type=std_logic lab=L1_TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 680 0 0 {name=ML1T l=0.5u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 680 0 0 {name=l127 sig_type=std_logic lab=IB_DIV}
N 900 680 900 710 {}
N 900 710 900 730 {}
C {lab_pin.sym} 900 730 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {tail: 8 x the diode, 0.4 mA} 1000 680 0 0 0.2 0.2 {}

T {L2} 1600 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1940 90 0 0 {name=RL2N w=1e-6 l=4.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1940 60 0 0 {name=l201 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 2860 90 0 0 {name=RL2P w=1e-6 l=4.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2860 60 0 0 {name=l202 sig_type=std_logic lab=VDD}
T {loads: rppd 1u x 4.5u, about 1.25 kohm,
0.5 V swing at 0.4 mA, which the
first cell needs at ss_hot} 1660 46 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 300 0 1 {name=ML2DP l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 300 0 1 {name=l203 sig_type=std_logic lab=NEXTP}
C {lab_pin.sym} 1940 300 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 300 0 0 {name=ML2DN l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 300 0 0 {name=l205 sig_type=std_logic lab=NEXTN}
C {lab_pin.sym} 2220 300 0 1 {name=l206 sig_type=std_logic lab=VSS}
T {data pair: wide, switches
fully on a 0.4 V input} 2000 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 300 0 1 {name=ML2HP l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 300 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 300 0 0 {name=ML2HN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 300 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {hold pair: loop gain
above 1 at ss_hot} 2970 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 180 0 0 {name=COUTN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 210 0 0 {name=l209 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2340 220 0 0 {name=COUTP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2340 250 0 0 {name=l210 sig_type=std_logic lab=VSS}
N 1940 150 2100 150 {}
N 2100 150 2660 150 {}
N 2660 150 3300 150 {}
C {lab_wire.sym} 2300 150 0 0 {name=l223 sig_type=std_logic lab=OUTN}
N 1940 120 1940 150 {}
N 1940 270 1940 150 {}
N 2660 270 2660 250 {}
N 2660 250 2660 150 {}
N 2220 190 2340 190 {}
N 2340 190 2860 190 {}
N 2860 190 3300 190 {}
C {lab_wire.sym} 2580 190 0 0 {name=l224 sig_type=std_logic lab=OUTP}
N 2220 270 2220 190 {}
N 2860 270 2860 260 {}
N 2860 260 2860 190 {}
N 2860 120 2860 190 {}
N 2700 300 2720 300 {}
N 2720 300 2720 260 {}
N 2720 260 2860 260 {}
N 2820 300 2800 300 {}
N 2800 300 2800 250 {}
N 2800 250 2660 250 {}
C {sg13g2_pr/cap_cpara.sym} 2360 410 0 0 {name=CL2_SAMPLE model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2360 440 0 0 {name=l211 sig_type=std_logic lab=VSS}
N 1940 330 1940 380 {}
N 2220 330 2220 380 {}
N 1940 380 2220 380 {}
N 2220 380 2360 380 {}
N 2220 470 2220 380 {}
C {lab_wire.sym} 2160 380 0 0 {name=l212 sig_type=std_logic lab=L2_SAMPLE}
C {sg13g2_pr/cap_cpara.sym} 2840 410 0 0 {name=CL2_HOLD model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2840 440 0 0 {name=l213 sig_type=std_logic lab=VSS}
N 2660 330 2660 380 {}
N 2860 330 2860 380 {}
N 2660 380 2760 380 {}
N 2760 380 2840 380 {}
N 2840 380 2860 380 {}
N 2760 470 2760 380 {}
C {lab_wire.sym} 2740 380 0 0 {name=l214 sig_type=std_logic lab=L2_HOLD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 500 0 0 {name=ML2CS l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 500 0 0 {name=l215 sig_type=std_logic lab=CKP_GATE}
C {lab_pin.sym} 2220 500 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {clock pair: wide, so the tail
keeps about 0.2 V} 2320 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 500 0 1 {name=ML2CH l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2800 500 0 1 {name=l217 sig_type=std_logic lab=CKN_GATE}
C {lab_pin.sym} 2760 500 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2640 610 0 0 {name=CL2_TAIL model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2640 640 0 0 {name=l219 sig_type=std_logic lab=VSS}
N 2220 530 2220 580 {}
N 2760 530 2760 580 {}
N 2220 580 2500 580 {}
N 2500 580 2640 580 {}
N 2640 580 2760 580 {}
N 2500 650 2500 580 {}
C {lab_wire.sym} 2380 580 0 0 {name=l220 sig_type=std_logic lab=L2_TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 680 0 0 {name=ML2T l=0.5u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 680 0 0 {name=l221 sig_type=std_logic lab=IB_DIV}
N 2500 680 2500 710 {}
N 2500 710 2500 730 {}
C {lab_pin.sym} 2500 730 0 0 {name=l222 sig_type=std_logic lab=VSS}
T {tail: 8 x the diode, 0.4 mA} 2600 680 0 0 0.2 0.2 {}

T {L4: swallow, from the modulus output and P} 0 840 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 340 990 0 0 {name=RL4N w=1e-6 l=4.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 960 0 0 {name=l401 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1260 990 0 0 {name=RL4P w=1e-6 l=4.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 960 0 0 {name=l402 sig_type=std_logic lab=VDD}
T {loads: rppd 1u x 4.5u, about 1.25 kohm,
0.5 V swing at 0.4 mA, which the
first cell needs at ss_hot} 60 946 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1200 0 0 {name=ML4SD l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1200 0 0 {name=l403 sig_type=std_logic lab=PLATCHB}
C {lab_pin.sym} 120 1200 0 1 {name=l404 sig_type=std_logic lab=VSS}
T {dummy, half width, D and S on the
other output: the overlap and junction
load of the steal gate land on both sides alike} 20 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1200 0 1 {name=ML4DP l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 1200 400 1200 {}
N 400 1200 400 1240 {}
C {lab_pin.sym} 400 1240 0 1 {name=l405 sig_type=std_logic lab=MODOUTP}
C {lab_pin.sym} 340 1200 0 0 {name=l406 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=ML4DN l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1200 0 0 {name=l407 sig_type=std_logic lab=MODOUTN}
C {lab_pin.sym} 620 1200 0 1 {name=l408 sig_type=std_logic lab=VSS}
T {data pair: wide, switches
fully on a 0.4 V input} 400 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=ML4S l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1200 0 0 {name=l409 sig_type=std_logic lab=PLATCHB}
C {lab_pin.sym} 860 1200 0 1 {name=l410 sig_type=std_logic lab=VSS}
T {steal: 2 x the data device,
forces a low} 880 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1200 0 1 {name=ML4HP l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1200 0 0 {name=l411 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1200 0 0 {name=ML4HN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1200 0 1 {name=l412 sig_type=std_logic lab=VSS}
T {hold pair: loop gain
above 1 at ss_hot} 1370 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1080 0 0 {name=CSWALLOWN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 1110 0 0 {name=l413 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 740 1120 0 0 {name=CSWALLOWP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 740 1150 0 0 {name=l414 sig_type=std_logic lab=VSS}
N 120 1050 230 1050 {}
N 230 1050 340 1050 {}
N 340 1050 500 1050 {}
N 500 1050 1060 1050 {}
N 120 1170 120 1050 {}
N 120 1230 120 1250 {}
N 120 1250 230 1250 {}
N 230 1250 230 1050 {}
N 340 1020 340 1050 {}
N 340 1170 340 1050 {}
N 1060 1170 1060 1150 {}
N 1060 1150 1060 1050 {}
C {lab_wire.sym} 700 1050 0 0 {name=l415 sig_type=std_logic lab=SWALLOWN}
N 620 1090 740 1090 {}
N 740 1090 860 1090 {}
N 860 1090 1260 1090 {}
N 620 1170 620 1090 {}
N 860 1170 860 1090 {}
N 1260 1170 1260 1160 {}
N 1260 1160 1260 1090 {}
N 1260 1020 1260 1090 {}
C {lab_wire.sym} 980 1090 0 0 {name=l416 sig_type=std_logic lab=SWALLOWP}
N 1100 1200 1120 1200 {}
N 1120 1200 1120 1160 {}
N 1120 1160 1260 1160 {}
N 1220 1200 1200 1200 {}
N 1200 1200 1200 1150 {}
N 1200 1150 1060 1150 {}
C {sg13g2_pr/cap_cpara.sym} 760 1310 0 0 {name=CL4_SAMPLE model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 760 1340 0 0 {name=l417 sig_type=std_logic lab=VSS}
N 340 1230 340 1280 {}
N 620 1230 620 1280 {}
N 860 1230 860 1280 {}
N 340 1280 620 1280 {}
N 620 1280 760 1280 {}
N 760 1280 860 1280 {}
N 620 1370 620 1280 {}
C {lab_wire.sym} 560 1280 0 0 {name=l418 sig_type=std_logic lab=L4_SAMPLE}
C {sg13g2_pr/cap_cpara.sym} 1240 1310 0 0 {name=CL4_HOLD model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1240 1340 0 0 {name=l419 sig_type=std_logic lab=VSS}
N 1060 1230 1060 1280 {}
N 1260 1230 1260 1280 {}
N 1060 1280 1160 1280 {}
N 1160 1280 1240 1280 {}
N 1240 1280 1260 1280 {}
N 1160 1370 1160 1280 {}
C {lab_wire.sym} 1140 1280 0 0 {name=l420 sig_type=std_logic lab=L4_HOLD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=ML4CS l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1400 0 0 {name=l421 sig_type=std_logic lab=CKP_GATE}
C {lab_pin.sym} 620 1400 0 1 {name=l422 sig_type=std_logic lab=VSS}
T {clock pair: wide, so the tail
keeps about 0.2 V} 720 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1400 0 1 {name=ML4CH l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1400 0 1 {name=l423 sig_type=std_logic lab=CKN_GATE}
C {lab_pin.sym} 1160 1400 0 0 {name=l424 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 1510 0 0 {name=CL4_TAIL model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1040 1540 0 0 {name=l425 sig_type=std_logic lab=VSS}
N 620 1430 620 1480 {}
N 1160 1430 1160 1480 {}
N 620 1480 900 1480 {}
N 900 1480 1040 1480 {}
N 1040 1480 1160 1480 {}
N 900 1550 900 1480 {}
C {lab_wire.sym} 780 1480 0 0 {name=l426 sig_type=std_logic lab=L4_TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1580 0 0 {name=ML4T l=0.5u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1580 0 0 {name=l427 sig_type=std_logic lab=IB_DIV}
N 900 1580 900 1610 {}
N 900 1610 900 1630 {}
C {lab_pin.sym} 900 1630 0 0 {name=l428 sig_type=std_logic lab=VSS}
T {tail: 8 x the diode, 0.4 mA} 1000 1580 0 0 0.2 0.2 {}

T {L3: modulus output, from MODIN and the state} 1600 840 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1940 990 0 0 {name=RL3N w=1e-6 l=4.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1940 960 0 0 {name=l301 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 2860 990 0 0 {name=RL3P w=1e-6 l=4.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2860 960 0 0 {name=l302 sig_type=std_logic lab=VDD}
T {loads: rppd 1u x 4.5u, about 1.25 kohm,
0.5 V swing at 0.4 mA, which the
first cell needs at ss_hot} 1660 946 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1200 0 0 {name=ML3SD l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1200 0 0 {name=l303 sig_type=std_logic lab=MODINB}
C {lab_pin.sym} 1720 1200 0 1 {name=l304 sig_type=std_logic lab=VSS}
T {dummy, half width, D and S on the
other output: the overlap and junction
load of the steal gate land on both sides alike} 1620 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 1200 0 1 {name=ML3DP l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1200 0 1 {name=l305 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1940 1200 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1200 0 0 {name=ML3DN l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1200 0 0 {name=l307 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2220 1200 0 1 {name=l308 sig_type=std_logic lab=VSS}
T {data pair: wide, switches
fully on a 0.4 V input} 2000 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 1200 0 0 {name=ML3S l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1200 0 0 {name=l309 sig_type=std_logic lab=MODINB}
C {lab_pin.sym} 2460 1200 0 1 {name=l310 sig_type=std_logic lab=VSS}
T {steal: 2 x the data device,
forces a low} 2480 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 1200 0 1 {name=ML3HP l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 1200 0 0 {name=l311 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 1200 0 0 {name=ML3HN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 1200 0 1 {name=l312 sig_type=std_logic lab=VSS}
T {hold pair: loop gain
above 1 at ss_hot} 2970 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1080 0 0 {name=CMODOUTN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 1110 0 0 {name=l313 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2340 1120 0 0 {name=CMODOUTP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2340 1150 0 0 {name=l314 sig_type=std_logic lab=VSS}
N 1720 1050 1830 1050 {}
N 1830 1050 1940 1050 {}
N 1940 1050 2100 1050 {}
N 2100 1050 2660 1050 {}
N 2660 1050 3300 1050 {}
C {lab_wire.sym} 2300 1050 0 0 {name=l327 sig_type=std_logic lab=MODOUTN}
N 1720 1170 1720 1050 {}
N 1720 1230 1720 1250 {}
N 1720 1250 1830 1250 {}
N 1830 1250 1830 1050 {}
N 1940 1020 1940 1050 {}
N 1940 1170 1940 1050 {}
N 2660 1170 2660 1150 {}
N 2660 1150 2660 1050 {}
N 2220 1090 2340 1090 {}
N 2340 1090 2460 1090 {}
N 2460 1090 2860 1090 {}
N 2860 1090 3300 1090 {}
C {lab_wire.sym} 2580 1090 0 0 {name=l328 sig_type=std_logic lab=MODOUTP}
N 2220 1170 2220 1090 {}
N 2460 1170 2460 1090 {}
N 2860 1170 2860 1160 {}
N 2860 1160 2860 1090 {}
N 2860 1020 2860 1090 {}
N 2700 1200 2720 1200 {}
N 2720 1200 2720 1160 {}
N 2720 1160 2860 1160 {}
N 2820 1200 2800 1200 {}
N 2800 1200 2800 1150 {}
N 2800 1150 2660 1150 {}
C {sg13g2_pr/cap_cpara.sym} 2360 1310 0 0 {name=CL3_SAMPLE model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2360 1340 0 0 {name=l315 sig_type=std_logic lab=VSS}
N 1940 1230 1940 1280 {}
N 2220 1230 2220 1280 {}
N 2460 1230 2460 1280 {}
N 1940 1280 2220 1280 {}
N 2220 1280 2360 1280 {}
N 2360 1280 2460 1280 {}
N 2220 1370 2220 1280 {}
C {lab_wire.sym} 2160 1280 0 0 {name=l316 sig_type=std_logic lab=L3_SAMPLE}
C {sg13g2_pr/cap_cpara.sym} 2840 1310 0 0 {name=CL3_HOLD model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2840 1340 0 0 {name=l317 sig_type=std_logic lab=VSS}
N 2660 1230 2660 1280 {}
N 2860 1230 2860 1280 {}
N 2660 1280 2760 1280 {}
N 2760 1280 2840 1280 {}
N 2840 1280 2860 1280 {}
N 2760 1370 2760 1280 {}
C {lab_wire.sym} 2740 1280 0 0 {name=l318 sig_type=std_logic lab=L3_HOLD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1400 0 0 {name=ML3CS l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1400 0 0 {name=l319 sig_type=std_logic lab=CKN_GATE}
C {lab_pin.sym} 2220 1400 0 1 {name=l320 sig_type=std_logic lab=VSS}
T {clock pair: wide, so the tail
keeps about 0.2 V} 2320 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 1400 0 1 {name=ML3CH l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2800 1400 0 1 {name=l321 sig_type=std_logic lab=CKP_GATE}
C {lab_pin.sym} 2760 1400 0 0 {name=l322 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2640 1510 0 0 {name=CL3_TAIL model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2640 1540 0 0 {name=l323 sig_type=std_logic lab=VSS}
N 2220 1430 2220 1480 {}
N 2760 1430 2760 1480 {}
N 2220 1480 2500 1480 {}
N 2500 1480 2640 1480 {}
N 2640 1480 2760 1480 {}
N 2500 1550 2500 1480 {}
C {lab_wire.sym} 2380 1480 0 0 {name=l324 sig_type=std_logic lab=L3_TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 1580 0 0 {name=ML3T l=0.5u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 1580 0 0 {name=l325 sig_type=std_logic lab=IB_DIV}
N 2500 1580 2500 1610 {}
N 2500 1610 2500 1630 {}
C {lab_pin.sym} 2500 1630 0 0 {name=l326 sig_type=std_logic lab=VSS}
T {tail: 8 x the diode, 0.4 mA} 2600 1580 0 0 0.2 0.2 {}
