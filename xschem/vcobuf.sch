v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 200 0 0 {name=p1 lab=TP}
C {ipin.sym} 100 460 0 0 {name=p2 lab=TN}
C {ipin.sym} 100 680 0 0 {name=p3 lab=IB_BUF}
C {opin.sym} 1740 110 0 0 {name=p4 lab=DIVP}
C {opin.sym} 1540 140 0 0 {name=p5 lab=DIVN}
C {opin.sym} 1740 710 0 0 {name=p6 lab=OUTP}
C {opin.sym} 1540 740 0 0 {name=p7 lab=OUTN}
C {iopin.sym} 1000 0 2 0 {name=p8 lab=VDD}
C {iopin.sym} 100 820 2 0 {name=p9 lab=VSS}
T {GATE BIAS} 100 100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 200 200 3 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 460 3 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {tank coupling 100 fF} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 260 2 1 {name=R1 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=R2 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {gate feed 20 kohm} 420 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 270 0 0 {name=R3 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {VGB 0.86 V, so the tails keep
their headroom at ss_hot} 720 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 390 0 0 {name=R4 w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 820 360 0 0 {name=C3 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 300 260 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 300 520 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
N 100 200 170 200 {}
N 230 200 300 200 {}
N 300 200 400 200 {}
N 400 200 1060 200 {}
N 300 200 300 230 {}
N 300 290 300 310 {}
N 400 200 400 230 {}
N 400 290 400 330 {}
N 400 330 400 370 {}
N 400 330 600 330 {}
N 600 330 820 330 {}
N 600 300 600 330 {}
N 600 330 600 360 {}
N 820 390 820 410 {}
N 400 430 400 460 {}
N 100 460 170 460 {}
N 230 460 300 460 {}
N 300 460 400 460 {}
N 400 460 1440 460 {}
N 1440 460 1440 200 {}
N 1340 200 1440 200 {}
N 300 460 300 490 {}
N 300 550 300 570 {}
C {lab_wire.sym} 270 200 0 0 {name=l1 sig_type=std_logic lab=GP}
C {lab_wire.sym} 270 460 0 0 {name=l2 sig_type=std_logic lab=GN}
C {lab_wire.sym} 520 330 0 0 {name=l3 sig_type=std_logic lab=VGB}
C {lab_pin.sym} 600 240 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 420 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 410 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 310 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 570 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 740 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {IB_BUF diode, 50 uA} 240 840 0 0 0.2 0.2 {}
N 100 680 240 680 {}
N 240 680 300 680 {}
N 300 680 300 710 {}
N 240 680 240 740 {}
N 240 740 260 740 {}
N 300 740 300 770 {}
N 300 770 300 820 {}
N 100 820 300 820 {}
T {DIVIDER BRANCH} 1000 -100 0 0 0.3 0.3 {}
T {load 350 ohm, drives the divider's coupling caps} 1000 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 60 0 0 {name=R5 w=2u l=2.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1300 60 0 0 {name=R6 w=2u l=2.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 200 0 0 {name=M2 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 200 0 1 {name=M3 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 320 0 0 {name=M4 l=0.5u w=2u ng=1 m=36 model=sg13_lv_nmos spiceprefix=X}
T {divider branch 1.8 mA, wide pair for the small ss_hot tank swing} 1000 395 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1340 320 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1480 200 0 0 {name=C15 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1640 170 0 0 {name=C14 model=cparasitic C=3f spiceprefix=X}
N 1000 0 1100 0 {}
N 1100 0 1300 0 {}
N 1100 0 1100 30 {}
N 1300 0 1300 30 {}
N 1300 90 1300 110 {}
N 1300 110 1300 170 {}
N 1300 110 1640 110 {}
N 1640 110 1740 110 {}
N 1100 90 1100 140 {}
N 1100 140 1100 170 {}
N 1100 140 1480 140 {}
N 1480 140 1540 140 {}
N 1100 200 1150 200 {}
N 1300 200 1250 200 {}
N 1100 230 1100 260 {}
N 1300 230 1300 260 {}
N 1100 260 1200 260 {}
N 1200 260 1300 260 {}
N 1300 260 1340 260 {}
N 1200 260 1200 290 {}
N 1200 320 1200 350 {}
N 1200 350 1200 370 {}
N 1120 320 1160 320 {}
N 1340 260 1340 290 {}
N 1340 350 1340 370 {}
N 1480 140 1480 170 {}
N 1480 230 1480 250 {}
N 1640 110 1640 140 {}
N 1640 200 1640 220 {}
C {lab_pin.sym} 1150 200 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1250 200 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1260 260 0 0 {name=l11 sig_type=std_logic lab=SD}
C {lab_pin.sym} 1200 370 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 320 0 0 {name=l13 sig_type=std_logic lab=IB_BUF}
C {lab_pin.sym} 1340 370 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 250 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 220 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {OUTPUT BRANCH} 1000 500 0 0 0.3 0.3 {}
T {load 700 ohm, 0.4 V swing} 1000 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 660 0 0 {name=R7 w=2u l=4.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1300 660 0 0 {name=R8 w=2u l=4.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 800 0 0 {name=M5 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 800 0 1 {name=M6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 920 0 0 {name=M7 l=0.5u w=2u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
T {output branch 0.6 mA into the light outbuf input} 1000 995 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1340 920 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1480 800 0 0 {name=C17 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1640 770 0 0 {name=C16 model=cparasitic C=3f spiceprefix=X}
N 1000 600 1100 600 {}
N 1100 600 1300 600 {}
N 1100 600 1100 630 {}
N 1300 600 1300 630 {}
N 1300 690 1300 710 {}
N 1300 710 1300 770 {}
N 1300 710 1640 710 {}
N 1640 710 1740 710 {}
N 1100 690 1100 740 {}
N 1100 740 1100 770 {}
N 1100 740 1480 740 {}
N 1480 740 1540 740 {}
N 1100 800 1150 800 {}
N 1300 800 1250 800 {}
N 1020 800 1060 800 {}
N 1340 800 1380 800 {}
N 1100 830 1100 860 {}
N 1300 830 1300 860 {}
N 1100 860 1200 860 {}
N 1200 860 1300 860 {}
N 1300 860 1340 860 {}
N 1200 860 1200 890 {}
N 1200 920 1200 950 {}
N 1200 950 1200 970 {}
N 1120 920 1160 920 {}
N 1340 860 1340 890 {}
N 1340 950 1340 970 {}
N 1480 740 1480 770 {}
N 1480 830 1480 850 {}
N 1640 710 1640 740 {}
N 1640 800 1640 820 {}
C {lab_pin.sym} 1000 600 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 800 0 0 {name=l18 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1380 800 0 1 {name=l19 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1150 800 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1250 800 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1260 860 0 0 {name=l22 sig_type=std_logic lab=SO}
C {lab_pin.sym} 1200 970 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 920 0 0 {name=l24 sig_type=std_logic lab=IB_BUF}
C {lab_pin.sym} 1340 970 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 850 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 820 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {MOS junction areas are left at 0, so the PDK subcircuit computes them from w and ng.} 100 1080 0 0 0.3 0.3 {}
T {C10 to C17 are wire load estimates (cparasitic).} 100 1120 0 0 0.3 0.3 {}
