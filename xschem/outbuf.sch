v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Junction areas (as, ad, ps, pd) are left at 0, so the PDK model computes them from w and ng (pre-layout).} 20 -300 0 0 0.25 0.25 {}
T {Wire loads are cparasitic estimates, 1 to 5 fF by route length.} 20 -270 0 0 0.25 0.25 {}
T {INPUT STAGE} 20 -220 0 0 0.4 0.4 {}
C {ipin.sym} 20 20 0 0 {name=p0 lab=INP}
C {ipin.sym} 20 100 0 0 {name=p1 lab=INN}
C {ipin.sym} 20 520 0 0 {name=p2 lab=EN}
C {opin.sym} 2800 520 0 0 {name=p3 lab=CLKOUT}
C {iopin.sym} 620 0 0 1 {name=p4 lab=VDD}
C {iopin.sym} 40 160 0 1 {name=p5 lab=VSS}

N 20 100 100 100 {}
C {sg13g2_pr/cap_cmim.sym} 100 130 0 0 {name=C2 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
T {dummy: 38 fF, the INP load
at 2.52 GHz} 20 180 0 0 0.2 0.2 {}
N 20 20 200 20 {}
C {sg13g2_pr/cap_cmim.sym} 200 50 0 0 {name=C1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
T {coupling: 0.22 pF,
6x the inverter input} 100 -60 0 0 0.2 0.2 {}
N 200 80 240 80 {}
N 240 80 310 80 {}
N 310 80 340 80 {}
N 240 80 240 100 {}
C {sg13g2_pr/cap_cpara.sym} 240 130 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}

N 310 80 310 -120 {}
C {lab_wire.sym} 310 -40 0 0 {name=l1 sig_type=std_logic lab=XP}
N 310 -120 480 -120 {}
N 480 -120 480 -90 {}
C {sg13g2_pr/rppd.sym} 480 -60 0 0 {name=R1 w=0.5e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {self bias: 15.6 k} 500 -140 0 0 0.2 0.2 {}
N 480 -30 480 80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 30 0 0 {name=M2 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 130 0 0 {name=M1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 340 30 340 80 {}
N 340 80 340 130 {}
N 380 60 380 80 {}
N 380 80 380 100 {}
N 380 30 380 0 {}
N 380 0 380 -20 {}
C {lab_pin.sym} 380 -20 0 0 {name=l2 sig_type=std_logic lab=VDD}
N 380 130 380 160 {}
T {self-biased: trip
point near vdd/2} 300 180 0 0 0.2 0.2 {}
N 380 80 480 80 {}
N 480 80 520 80 {}
N 520 80 660 80 {}
C {lab_wire.sym} 650 80 0 0 {name=l3 sig_type=std_logic lab=YP}
N 520 80 520 100 {}
C {sg13g2_pr/cap_cpara.sym} 520 130 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}

C {sg13g2_pr/sg13_lv_pmos.sym} 680 30 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 130 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 660 30 660 80 {}
N 660 80 660 130 {}
N 700 60 700 80 {}
N 700 80 700 100 {}
N 700 30 700 0 {}
N 700 130 700 160 {}
T {light load, gain for
the small swing} 620 180 0 0 0.2 0.2 {}
N 700 80 800 80 {}
N 800 80 920 80 {}
C {lab_wire.sym} 910 80 0 0 {name=l4 sig_type=std_logic lab=YA}
N 800 80 800 100 {}
C {sg13g2_pr/cap_cpara.sym} 800 130 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}

C {sg13g2_pr/sg13_lv_pmos.sym} 940 30 0 0 {name=M6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 130 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 30 920 80 {}
N 920 80 920 130 {}
N 960 60 960 80 {}
N 960 80 960 100 {}
N 960 30 960 0 {}
N 960 130 960 160 {}
N 960 80 1060 80 {}
N 1060 80 1180 80 {}
C {lab_wire.sym} 1170 80 0 0 {name=l5 sig_type=std_logic lab=CKB}
N 1060 80 1060 100 {}
C {sg13g2_pr/cap_cpara.sym} 1060 130 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 30 0 0 {name=M8 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 130 0 0 {name=M7 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 30 1180 80 {}
N 1180 80 1180 130 {}
N 1220 60 1220 80 {}
N 1220 80 1220 100 {}
N 1220 30 1220 0 {}
N 1220 130 1220 160 {}
N 1220 80 1320 80 {}
N 1320 80 1440 80 {}
C {lab_pin.sym} 1440 80 0 1 {name=l6 sig_type=std_logic lab=CK}
N 1320 80 1320 100 {}
C {sg13g2_pr/cap_cpara.sym} 1320 130 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}

N 620 0 700 0 {}
N 700 0 960 0 {}
N 960 0 1220 0 {}
N 40 160 100 160 {}
N 100 160 240 160 {}
N 240 160 380 160 {}
N 380 160 520 160 {}
N 520 160 700 160 {}
N 700 160 800 160 {}
N 800 160 960 160 {}
N 960 160 1060 160 {}
N 1060 160 1220 160 {}
N 1220 160 1320 160 {}

T {GATING FLOP} 20 280 0 0 0.4 0.4 {}
T {EN is taken on the fall of CK, so G only changes while CK is low and no runt pulse reaches CLKOUT.
The master has half a period to settle an asynchronous EN.} 20 320 0 0 0.25 0.25 {}
N 20 520 100 520 {}
N 100 520 100 400 {}
N 100 400 220 400 {}
N 220 400 220 440 {}
N 100 520 100 640 {}
N 100 640 220 640 {}
N 220 640 220 600 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 470 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 570 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 470 0 0 {name=l7 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 180 570 0 0 {name=l8 sig_type=std_logic lab=CK}
C {lab_pin.sym} 220 470 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 570 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {master, open
while CK high} 120 660 0 0 0.2 0.2 {}
N 220 500 220 520 {}
N 220 520 220 540 {}
N 220 520 320 520 {}
N 320 520 440 520 {}
N 440 520 540 520 {}
C {lab_wire.sym} 430 520 0 0 {name=l11 sig_type=std_logic lab=M1}
N 320 520 320 540 {}
C {sg13g2_pr/cap_cpara.sym} 320 570 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 320 600 0 1 {name=l12 sig_type=std_logic lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 560 470 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 570 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 470 540 520 {}
N 540 520 540 570 {}
N 580 500 580 520 {}
N 580 520 580 540 {}
N 580 470 580 440 {}
N 580 440 580 420 {}
C {lab_pin.sym} 580 420 0 0 {name=l13 sig_type=std_logic lab=VDD}
N 580 570 580 600 {}
N 580 600 580 620 {}
C {lab_pin.sym} 580 620 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 700 0 1 {name=M14 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 800 0 1 {name=M13 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 700 580 750 {}
N 580 750 580 800 {}
N 540 730 540 750 {}
N 540 750 540 770 {}
N 540 700 540 670 {}
N 540 670 540 650 {}
C {lab_pin.sym} 540 650 0 0 {name=l15 sig_type=std_logic lab=VDD}
N 540 800 540 830 {}
N 540 830 540 850 {}
C {lab_pin.sym} 540 850 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {keeper: long and weak,
the gate overrides it} 440 880 0 0 0.2 0.2 {}
N 440 520 440 750 {}
N 440 750 540 750 {}
N 580 520 680 520 {}
N 680 520 680 750 {}
N 680 750 580 750 {}
N 680 520 720 520 {}
N 720 520 840 520 {}
C {lab_wire.sym} 830 520 0 0 {name=l17 sig_type=std_logic lab=M2}
N 720 520 720 540 {}
C {sg13g2_pr/cap_cpara.sym} 720 570 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 720 600 0 1 {name=l18 sig_type=std_logic lab=VSS}

N 840 520 840 400 {}
N 840 400 960 400 {}
N 960 400 960 440 {}
N 840 520 840 640 {}
N 840 640 960 640 {}
N 960 640 960 600 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 470 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 570 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l19 sig_type=std_logic lab=CK}
C {lab_pin.sym} 920 570 0 0 {name=l20 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 960 470 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 570 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {slave, open
while CK low} 860 660 0 0 0.2 0.2 {}
N 960 500 960 520 {}
N 960 520 960 540 {}
N 960 520 1060 520 {}
N 1060 520 1180 520 {}
N 1180 520 1280 520 {}
C {lab_wire.sym} 1170 520 0 0 {name=l23 sig_type=std_logic lab=S1}
N 1060 520 1060 540 {}
C {sg13g2_pr/cap_cpara.sym} 1060 570 0 0 {name=CW8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1060 600 0 1 {name=l24 sig_type=std_logic lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1300 470 0 0 {name=M18 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 570 0 0 {name=M17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the gate input} 1240 380 0 0 0.2 0.2 {}
N 1280 470 1280 520 {}
N 1280 520 1280 570 {}
N 1320 500 1320 520 {}
N 1320 520 1320 540 {}
N 1320 470 1320 440 {}
N 1320 440 1320 420 {}
C {lab_pin.sym} 1320 420 0 0 {name=l25 sig_type=std_logic lab=VDD}
N 1320 570 1320 600 {}
N 1320 600 1320 620 {}
C {lab_pin.sym} 1320 620 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 700 0 1 {name=M20 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 1 {name=M19 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 700 1320 750 {}
N 1320 750 1320 800 {}
N 1280 730 1280 750 {}
N 1280 750 1280 770 {}
N 1280 700 1280 670 {}
N 1280 670 1280 650 {}
C {lab_pin.sym} 1280 650 0 0 {name=l27 sig_type=std_logic lab=VDD}
N 1280 800 1280 830 {}
N 1280 830 1280 850 {}
C {lab_pin.sym} 1280 850 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {keeper: long and weak,
the gate overrides it} 1180 880 0 0 0.2 0.2 {}
N 1180 520 1180 750 {}
N 1180 750 1280 750 {}
N 1320 520 1420 520 {}
N 1420 520 1420 750 {}
N 1420 750 1320 750 {}
N 1420 520 1460 520 {}
N 1460 520 1580 520 {}
C {lab_wire.sym} 1570 520 0 0 {name=l29 sig_type=std_logic lab=G}
N 1460 520 1460 540 {}
C {sg13g2_pr/cap_cpara.sym} 1460 570 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1460 600 0 1 {name=l30 sig_type=std_logic lab=VSS}

T {OUTPUT CHAIN} 1560 280 0 0 0.4 0.4 {}
T {NAND and D1 sizes set the duty cycle. Retune them together after any change in the chain.} 1560 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 470 0 0 {name=M23 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 570 0 0 {name=M21 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 670 0 0 {name=M22 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 470 0 0 {name=M24 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580 470 1580 520 {}
N 1580 520 1580 570 {}
C {lab_pin.sym} 1580 670 0 0 {name=l31 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1740 470 0 0 {name=l32 sig_type=std_logic lab=CK}
N 1620 440 1700 440 {}
N 1700 440 1780 440 {}
N 1700 440 1700 420 {}
C {lab_pin.sym} 1700 420 0 0 {name=l33 sig_type=std_logic lab=VDD}
N 1620 470 1620 440 {}
N 1780 470 1780 440 {}
N 1620 500 1620 520 {}
N 1620 520 1620 540 {}
N 1620 520 1780 520 {}
N 1780 500 1780 520 {}
C {lab_pin.sym} 1620 570 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 1620 600 1620 640 {}
C {lab_wire.sym} 1620 630 0 0 {name=l35 sig_type=std_logic lab=NB_n}
N 1620 670 1620 700 {}
N 1620 700 1620 720 {}
C {lab_pin.sym} 1620 720 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {gate: series nmos doubled,
CK next to VSS so the
first pulse is full} 1560 740 0 0 0.2 0.2 {}
N 1780 520 1900 520 {}
N 1900 520 2020 520 {}
C {lab_wire.sym} 2010 520 0 0 {name=l37 sig_type=std_logic lab=NB}
N 1900 520 1900 540 {}
C {sg13g2_pr/cap_cpara.sym} 1900 570 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}

C {sg13g2_pr/sg13_lv_pmos.sym} 2040 470 0 0 {name=M26 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 570 0 0 {name=M25 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 470 2020 520 {}
N 2020 520 2020 570 {}
N 2060 500 2060 520 {}
N 2060 520 2060 540 {}
N 2060 470 2060 440 {}
N 2060 570 2060 600 {}
N 2060 520 2160 520 {}
N 2160 520 2280 520 {}
C {lab_wire.sym} 2270 520 0 0 {name=l38 sig_type=std_logic lab=D1}
N 2160 520 2160 540 {}
C {sg13g2_pr/cap_cpara.sym} 2160 570 0 0 {name=CW11 model=cparasitic C=3f spiceprefix=X}

C {sg13g2_pr/sg13_lv_pmos.sym} 2300 470 0 0 {name=M28 l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 570 0 0 {name=M27 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2280 470 2280 520 {}
N 2280 520 2280 570 {}
N 2320 500 2320 520 {}
N 2320 520 2320 540 {}
N 2320 470 2320 440 {}
N 2320 570 2320 600 {}
T {taper about 3} 2280 620 0 0 0.2 0.2 {}
N 2320 520 2420 520 {}
N 2420 520 2540 520 {}
C {lab_wire.sym} 2530 520 0 0 {name=l39 sig_type=std_logic lab=D2}
N 2420 520 2420 540 {}
C {sg13g2_pr/cap_cpara.sym} 2420 570 0 0 {name=CW12 model=cparasitic C=4f spiceprefix=X}

C {sg13g2_pr/sg13_lv_pmos.sym} 2560 470 0 0 {name=M30 l=0.13u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 570 0 0 {name=M29 l=0.13u w=44u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2540 470 2540 520 {}
N 2540 520 2540 570 {}
N 2580 500 2580 520 {}
N 2580 520 2580 540 {}
N 2580 470 2580 440 {}
N 2580 570 2580 600 {}
T {final: about 18 mA peak
into 0.5 pF} 2540 620 0 0 0.2 0.2 {}
N 2580 520 2680 520 {}
N 2680 520 2800 520 {}
N 2680 520 2680 540 {}
C {sg13g2_pr/cap_cpara.sym} 2680 570 0 0 {name=CW13 model=cparasitic C=5f spiceprefix=X}

N 1960 440 2060 440 {}
N 2060 440 2320 440 {}
N 2320 440 2580 440 {}
C {lab_pin.sym} 1960 440 0 0 {name=l40 sig_type=std_logic lab=VDD}
N 1900 600 2060 600 {}
N 2060 600 2160 600 {}
N 2160 600 2320 600 {}
N 2320 600 2420 600 {}
N 2420 600 2580 600 {}
N 2580 600 2680 600 {}
C {lab_pin.sym} 1900 600 0 0 {name=l41 sig_type=std_logic lab=VSS}
