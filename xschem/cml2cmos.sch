v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 420 0 0 {name=p1 lab=INP}
C {ipin.sym} 100 200 0 0 {name=p2 lab=INN}
C {opin.sym} 1040 140 0 0 {name=p3 lab=OUT}
C {iopin.sym} 200 0 2 0 {name=p4 lab=VDD}
C {iopin.sym} 100 480 2 0 {name=p5 lab=VSS}
T {one mirror only: a single slow pole} 250 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 80 0 1 {name=MMIRROR l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 80 0 0 {name=MUP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 200 0 0 {name=MINN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 200 0 1 {name=MINP l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 450 320 0 0 {name=RTAIL w=1e-6 l=5.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 340 320 0 0 {name=CTAIL model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 200 120 1 0 {name=CMIRROR model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 780 200 0 0 {name=CSUM model=cparasitic C=1f spiceprefix=X}
T {one stage after the mirror, sized for the TSPC clock or the PFD} 700 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 80 0 0 {name=MPOUT l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 200 0 0 {name=MNOUT l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 200 0 300 0 {}
N 300 0 600 0 {}
N 600 0 940 0 {}
N 300 0 300 50 {}
N 300 50 300 80 {}
N 600 0 600 50 {}
N 600 50 600 80 {}
N 340 80 450 80 {}
N 450 80 560 80 {}
N 450 80 450 140 {}
N 300 110 300 120 {}
N 300 120 300 140 {}
N 300 140 300 170 {}
N 300 140 450 140 {}
N 230 120 300 120 {}
N 600 110 600 140 {}
N 600 140 600 170 {}
N 600 140 780 140 {}
N 780 140 860 140 {}
N 780 140 780 170 {}
N 780 230 780 250 {}
N 100 200 260 200 {}
N 300 200 350 200 {}
N 600 200 550 200 {}
N 300 230 300 260 {}
N 600 230 600 260 {}
N 300 260 340 260 {}
N 340 260 450 260 {}
N 450 260 600 260 {}
N 340 260 340 290 {}
N 340 350 340 370 {}
N 450 260 450 290 {}
N 450 350 450 370 {}
N 640 200 660 200 {}
N 660 200 660 420 {}
N 100 420 660 420 {}
N 860 80 900 80 {}
N 860 80 860 140 {}
N 860 140 860 200 {}
N 860 200 900 200 {}
N 940 0 940 50 {}
N 940 50 940 80 {}
N 940 110 940 140 {}
N 940 140 940 170 {}
N 940 140 1040 140 {}
N 940 200 940 230 {}
N 940 230 940 480 {}
N 100 480 940 480 {}
C {lab_wire.sym} 400 140 0 0 {name=l1 sig_type=std_logic lab=MIRROR}
C {lab_wire.sym} 720 140 0 0 {name=l2 sig_type=std_logic lab=SUM}
C {lab_wire.sym} 420 260 0 0 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 170 120 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 350 200 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 550 200 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 370 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 450 370 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 250 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {RTAIL about 1.4 kohm: 0.35 mA with the sources near 0.5 V} 100 445 0 0 0.2 0.2 {}
T {MOS junction areas (as, ad, ps, pd) are left at 0, so the kit's model computes them from w and ng.} 100 520 0 0 0.3 0.3 {}
T {CTAIL, CMIRROR and CSUM are wire load estimates (cparasitic).} 100 560 0 0 0.3 0.3 {}
