v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MOS junction areas (as, ad, ps, pd) are left at 0, and the model computes them from w and ng.} -400 -300 0 0 0.3 0.3 {}
T {OUT rises when the state falls, so the next cell counts on that edge.} -400 -260 0 0 0.3 0.3 {}
T {P is latched while MODOUT is high, so it holds through the swallow decision.} -400 -220 0 0 0.3 0.3 {}
C {ipin.sym} -400 440 0 0 {name=p1 lab=CK}
C {ipin.sym} -400 820 0 0 {name=p2 lab=P}
C {ipin.sym} -400 100 0 0 {name=p3 lab=MODIN}
C {opin.sym} 2900 700 0 0 {name=p4 lab=OUT}
C {opin.sym} 2900 100 0 0 {name=p5 lab=MODOUT}
C {iopin.sym} -400 1120 0 1 {name=p6 lab=VDD}
C {iopin.sym} -400 1160 0 1 {name=p7 lab=VSS}

T {MODIN inverter} -300 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 40 0 0 {name=MPMODIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 160 0 0 {name=MNMODIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -40 160 0 0 {name=CMODINB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -40 190 0 0 {name=l1 sig_type=std_logic lab=VSS}
N -400 100 -270 100 {}
N -270 40 -270 100 {}
N -270 100 -270 160 {}
N -270 40 -220 40 {}
N -270 160 -220 160 {}
N -180 40 -180 10 {}
N -180 10 -180 -10 {}
C {lab_pin.sym} -180 -10 0 0 {name=l2 sig_type=std_logic lab=VDD}
N -180 160 -180 190 {}
N -180 190 -180 210 {}
C {lab_pin.sym} -180 210 0 0 {name=l3 sig_type=std_logic lab=VSS}
N -180 70 -180 100 {}
N -180 130 -180 100 {}
N -180 100 -40 100 {}
N -40 100 70 100 {}
N -40 100 -40 130 {}
C {lab_wire.sym} -60 100 0 0 {name=l4 sig_type=std_logic lab=MODINB}

T {DMOD: MODIN and state} 140 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 40 0 0 {name=MPNOR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 0 0 {name=MPNOR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 160 0 0 {name=l5 sig_type=std_logic lab=STATEB}
C {lab_pin.sym} 220 160 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 280 0 0 {name=MNNOR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 280 0 0 {name=MNNOR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 280 0 0 {name=l7 sig_type=std_logic lab=STATEB}
C {sg13g2_pr/cap_cpara.sym} 360 130 0 0 {name=CNOR_MID model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 360 160 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 580 280 0 0 {name=CDMOD model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 580 310 0 0 {name=l9 sig_type=std_logic lab=VSS}
N 70 40 70 100 {}
N 70 100 70 280 {}
N 70 40 180 40 {}
N 70 280 180 280 {}
N 220 40 220 10 {}
N 220 10 220 -10 {}
C {lab_pin.sym} 220 -10 0 0 {name=l10 sig_type=std_logic lab=VDD}
N 220 70 220 100 {}
N 220 100 220 130 {}
N 220 100 360 100 {}
C {lab_wire.sym} 340 100 0 0 {name=l11 sig_type=std_logic lab=NOR_MID}
N 220 190 220 220 {}
N 220 220 220 250 {}
N 220 220 440 220 {}
N 440 220 440 250 {}
N 220 280 220 310 {}
N 220 310 220 330 {}
C {lab_pin.sym} 220 330 0 0 {name=l12 sig_type=std_logic lab=VSS}
N 440 280 440 310 {}
N 440 310 440 330 {}
C {lab_pin.sym} 440 330 0 0 {name=l13 sig_type=std_logic lab=VSS}
N 440 220 580 220 {}
N 580 220 730 220 {}
N 580 220 580 250 {}
C {lab_wire.sym} 680 220 0 0 {name=l14 sig_type=std_logic lab=DMOD}

T {FMOD: 9T TSPC flip-flop, inverting} 730 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 40 0 0 {name=MPFMOD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 160 0 0 {name=MPFMOD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 160 0 0 {name=l15 sig_type=std_logic lab=CK}
C {lab_pin.sym} 820 160 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 280 0 0 {name=MNFMOD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 950 130 0 0 {name=CFMOD_N1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 950 160 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 950 280 0 0 {name=CFMOD_X model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 950 310 0 0 {name=l18 sig_type=std_logic lab=VSS}
N 730 40 730 220 {}
N 730 220 730 280 {}
N 730 40 780 40 {}
N 730 280 780 280 {}
N 820 40 820 10 {}
N 820 10 820 -10 {}
C {lab_pin.sym} 820 -10 0 0 {name=l19 sig_type=std_logic lab=VDD}
N 820 70 820 100 {}
N 820 100 820 130 {}
N 820 100 950 100 {}
C {lab_wire.sym} 930 100 0 0 {name=l20 sig_type=std_logic lab=FMOD_N1}
N 820 190 820 220 {}
N 820 220 820 250 {}
N 820 220 950 220 {}
N 950 220 1060 220 {}
N 1060 220 1060 160 {}
N 1060 160 1100 160 {}
N 950 220 950 250 {}
C {lab_wire.sym} 1040 220 0 0 {name=l21 sig_type=std_logic lab=FMOD_X}
N 820 280 820 310 {}
N 820 310 820 330 {}
C {lab_pin.sym} 820 330 0 0 {name=l22 sig_type=std_logic lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1120 40 0 0 {name=MPFMOD3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 40 0 0 {name=l23 sig_type=std_logic lab=CK}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 160 0 0 {name=MNFMOD2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 160 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 280 0 0 {name=MNFMOD3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 280 0 0 {name=l25 sig_type=std_logic lab=CK}
C {sg13g2_pr/cap_cpara.sym} 1270 160 0 0 {name=CFMOD_Y model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1270 190 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 250 0 0 {name=CFMOD_N2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1300 280 0 0 {name=l27 sig_type=std_logic lab=VSS}
N 1140 40 1140 10 {}
N 1140 10 1140 -10 {}
C {lab_pin.sym} 1140 -10 0 0 {name=l28 sig_type=std_logic lab=VDD}
N 1140 70 1140 100 {}
N 1140 100 1140 130 {}
N 1140 100 1270 100 {}
N 1270 100 1410 100 {}
N 1270 100 1270 130 {}
C {lab_wire.sym} 1250 100 0 0 {name=l29 sig_type=std_logic lab=FMOD_Y}
N 1140 190 1140 220 {}
N 1140 220 1140 250 {}
N 1140 220 1300 220 {}
C {lab_wire.sym} 1250 220 0 0 {name=l30 sig_type=std_logic lab=FMOD_N2}
N 1140 280 1140 310 {}
N 1140 310 1140 330 {}
C {lab_pin.sym} 1140 330 0 0 {name=l31 sig_type=std_logic lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1480 40 0 0 {name=MPFMOD4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 160 0 0 {name=MNFMOD4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 160 0 0 {name=l32 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1500 160 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 280 0 0 {name=MNFMOD5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1630 250 0 0 {name=CFMOD_N3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1630 280 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1780 160 0 0 {name=CMODOUTB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1780 190 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 1410 40 1410 100 {}
N 1410 100 1410 280 {}
N 1410 40 1460 40 {}
N 1410 280 1460 280 {}
N 1500 40 1500 10 {}
N 1500 10 1500 -10 {}
C {lab_pin.sym} 1500 -10 0 0 {name=l36 sig_type=std_logic lab=VDD}
N 1500 70 1500 100 {}
N 1500 100 1500 130 {}
N 1500 100 1780 100 {}
N 1780 100 1870 100 {}
N 1780 100 1780 130 {}
C {lab_wire.sym} 1700 100 0 0 {name=l37 sig_type=std_logic lab=MODOUTB}
N 1500 190 1500 220 {}
N 1500 220 1500 250 {}
N 1500 220 1630 220 {}
C {lab_wire.sym} 1610 220 0 0 {name=l38 sig_type=std_logic lab=FMOD_N3}
N 1500 280 1500 310 {}
N 1500 310 1500 330 {}
C {lab_pin.sym} 1500 330 0 0 {name=l39 sig_type=std_logic lab=VSS}

T {MODOUT driver} 1850 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 40 0 0 {name=MPMODOUT l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 160 0 0 {name=MNMODOUT l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2100 160 0 0 {name=CMODOUT model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 190 0 0 {name=l40 sig_type=std_logic lab=VSS}
N 1870 40 1870 100 {}
N 1870 100 1870 160 {}
N 1870 40 1920 40 {}
N 1870 160 1920 160 {}
N 1960 40 1960 10 {}
N 1960 10 1960 -10 {}
C {lab_pin.sym} 1960 -10 0 0 {name=l41 sig_type=std_logic lab=VDD}
N 1960 160 1960 190 {}
N 1960 190 1960 210 {}
C {lab_pin.sym} 1960 210 0 0 {name=l42 sig_type=std_logic lab=VSS}
N 1960 70 1960 100 {}
N 1960 130 1960 100 {}
N 1960 100 2100 100 {}
N 2100 100 2900 100 {}
N 2100 100 2100 130 {}
C {lab_wire.sym} 2080 100 0 0 {name=l43 sig_type=std_logic lab=MODOUT}

T {P latch, open while the enable (MODOUT) is low} -360 540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 640 0 0 {name=MPPLATCHD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 760 0 0 {name=MPPLATCHE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 760 0 0 {name=l44 sig_type=std_logic lab=MODOUT}
C {lab_pin.sym} -180 760 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 880 0 0 {name=MNPLATCHE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 880 0 0 {name=l46 sig_type=std_logic lab=MODOUTB}
C {lab_pin.sym} -180 880 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1000 0 0 {name=MNPLATCHD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -40 880 0 0 {name=CPLATCHB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -40 910 0 0 {name=l48 sig_type=std_logic lab=VSS}
N -400 820 -340 820 {}
N -340 640 -340 820 {}
N -340 820 -340 1000 {}
N -340 640 -220 640 {}
N -340 1000 -220 1000 {}
N -180 640 -180 610 {}
N -180 610 -180 590 {}
C {lab_pin.sym} -180 590 0 0 {name=l49 sig_type=std_logic lab=VDD}
N -180 670 -180 730 {}
C {lab_wire.sym} -180 700 0 1 {name=l50 sig_type=std_logic lab=PLATCH_UP}
N -180 790 -180 820 {}
N -180 820 -180 850 {}
N -180 820 -40 820 {}
N -40 820 90 820 {}
N -40 820 -40 850 {}
C {lab_wire.sym} -60 820 0 0 {name=l51 sig_type=std_logic lab=PLATCHB}
N -180 910 -180 970 {}
C {lab_wire.sym} -180 940 0 1 {name=l52 sig_type=std_logic lab=PLATCH_DOWN}
N -180 1000 -180 1030 {}
N -180 1030 -180 1050 {}
C {lab_pin.sym} -180 1050 0 0 {name=l53 sig_type=std_logic lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 160 760 0 0 {name=MPPLATCH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 880 0 0 {name=MNPLATCH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 320 880 0 0 {name=CPLATCH model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 320 910 0 0 {name=l54 sig_type=std_logic lab=VSS}
N 90 760 90 820 {}
N 90 820 90 880 {}
N 90 760 140 760 {}
N 90 880 140 880 {}
N 180 760 180 730 {}
N 180 730 180 710 {}
C {lab_pin.sym} 180 710 0 0 {name=l55 sig_type=std_logic lab=VDD}
N 180 880 180 910 {}
N 180 910 180 930 {}
C {lab_pin.sym} 180 930 0 0 {name=l56 sig_type=std_logic lab=VSS}
N 180 790 180 820 {}
N 180 850 180 820 {}
N 180 820 320 820 {}
N 320 820 410 820 {}
N 320 820 320 850 {}
C {lab_wire.sym} 390 820 0 0 {name=l57 sig_type=std_logic lab=PLATCH}

T {Next state: not (state or (MODOUT and P))} 400 540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 640 0 0 {name=MPAOI1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 640 0 0 {name=l58 sig_type=std_logic lab=STATE}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 760 0 0 {name=MPAOI3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 760 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 880 0 0 {name=MNAOI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 880 0 0 {name=l60 sig_type=std_logic lab=MODOUT}
C {lab_pin.sym} 580 880 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1000 0 0 {name=MNAOI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 760 0 0 {name=MPAOI2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 760 0 0 {name=l62 sig_type=std_logic lab=MODOUT}
C {lab_pin.sym} 840 760 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 880 0 0 {name=MNAOI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 880 0 0 {name=l64 sig_type=std_logic lab=STATE}
C {sg13g2_pr/cap_cpara.sym} 970 730 0 0 {name=CAOI_TOP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 970 760 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 970 880 0 0 {name=CDSTATE model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 970 910 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 710 970 0 0 {name=CAOI_MID model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 710 1000 0 0 {name=l67 sig_type=std_logic lab=VSS}
N 410 760 410 820 {}
N 410 820 410 1000 {}
N 410 760 540 760 {}
N 410 1000 540 1000 {}
N 580 640 580 610 {}
N 580 610 580 590 {}
C {lab_pin.sym} 580 590 0 0 {name=l68 sig_type=std_logic lab=VDD}
N 580 670 580 700 {}
N 580 700 580 730 {}
N 580 700 840 700 {}
N 840 700 840 730 {}
N 840 700 970 700 {}
C {lab_wire.sym} 720 700 0 0 {name=l69 sig_type=std_logic lab=AOI_TOP}
N 580 790 580 820 {}
N 580 820 580 850 {}
N 840 790 840 820 {}
N 840 820 840 850 {}
N 580 820 840 820 {}
N 840 820 970 820 {}
N 970 820 1070 820 {}
N 970 820 970 850 {}
C {lab_wire.sym} 1050 820 0 0 {name=l70 sig_type=std_logic lab=DSTATE}
N 580 910 580 940 {}
N 580 940 580 970 {}
N 580 940 710 940 {}
C {lab_wire.sym} 690 940 0 0 {name=l71 sig_type=std_logic lab=AOI_MID}
N 580 1000 580 1030 {}
N 580 1030 580 1050 {}
C {lab_pin.sym} 580 1050 0 0 {name=l72 sig_type=std_logic lab=VSS}
N 840 880 840 910 {}
N 840 910 840 930 {}
C {lab_pin.sym} 840 930 0 0 {name=l73 sig_type=std_logic lab=VSS}

T {STATE: 9T TSPC flip-flop, inverting} 1070 540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 640 0 0 {name=MPFSTATE1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 760 0 0 {name=MPFSTATE2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 760 0 0 {name=l74 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1160 760 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 880 0 0 {name=MNFSTATE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1290 730 0 0 {name=CFSTATE_N1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1290 760 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1290 880 0 0 {name=CFSTATE_X model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1290 910 0 0 {name=l77 sig_type=std_logic lab=VSS}
N 1070 640 1070 820 {}
N 1070 820 1070 880 {}
N 1070 640 1120 640 {}
N 1070 880 1120 880 {}
N 1160 640 1160 610 {}
N 1160 610 1160 590 {}
C {lab_pin.sym} 1160 590 0 0 {name=l78 sig_type=std_logic lab=VDD}
N 1160 670 1160 700 {}
N 1160 700 1160 730 {}
N 1160 700 1290 700 {}
C {lab_wire.sym} 1270 700 0 0 {name=l79 sig_type=std_logic lab=FSTATE_N1}
N 1160 790 1160 820 {}
N 1160 820 1160 850 {}
N 1160 820 1290 820 {}
N 1290 820 1400 820 {}
N 1400 820 1400 760 {}
N 1400 760 1440 760 {}
N 1290 820 1290 850 {}
C {lab_wire.sym} 1380 820 0 0 {name=l80 sig_type=std_logic lab=FSTATE_X}
N 1160 880 1160 910 {}
N 1160 910 1160 930 {}
C {lab_pin.sym} 1160 930 0 0 {name=l81 sig_type=std_logic lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1460 640 0 0 {name=MPFSTATE3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 640 0 0 {name=l82 sig_type=std_logic lab=CK}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 760 0 0 {name=MNFSTATE2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 760 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 880 0 0 {name=MNFSTATE3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 880 0 0 {name=l84 sig_type=std_logic lab=CK}
C {sg13g2_pr/cap_cpara.sym} 1610 760 0 0 {name=CFSTATE_Y model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1610 790 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1640 850 0 0 {name=CFSTATE_N2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1640 880 0 0 {name=l86 sig_type=std_logic lab=VSS}
N 1480 640 1480 610 {}
N 1480 610 1480 590 {}
C {lab_pin.sym} 1480 590 0 0 {name=l87 sig_type=std_logic lab=VDD}
N 1480 670 1480 700 {}
N 1480 700 1480 730 {}
N 1480 700 1610 700 {}
N 1610 700 1750 700 {}
N 1610 700 1610 730 {}
C {lab_wire.sym} 1590 700 0 0 {name=l88 sig_type=std_logic lab=FSTATE_Y}
N 1480 790 1480 820 {}
N 1480 820 1480 850 {}
N 1480 820 1640 820 {}
C {lab_wire.sym} 1590 820 0 0 {name=l89 sig_type=std_logic lab=FSTATE_N2}
N 1480 880 1480 910 {}
N 1480 910 1480 930 {}
C {lab_pin.sym} 1480 930 0 0 {name=l90 sig_type=std_logic lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1820 640 0 0 {name=MPFSTATE4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 760 0 0 {name=MNFSTATE4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 760 0 0 {name=l91 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1840 760 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 880 0 0 {name=MNFSTATE5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1970 850 0 0 {name=CFSTATE_N3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1970 880 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2120 760 0 0 {name=CSTATEB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2120 790 0 0 {name=l94 sig_type=std_logic lab=VSS}
N 1750 640 1750 700 {}
N 1750 700 1750 880 {}
N 1750 640 1800 640 {}
N 1750 880 1800 880 {}
N 1840 640 1840 610 {}
N 1840 610 1840 590 {}
C {lab_pin.sym} 1840 590 0 0 {name=l95 sig_type=std_logic lab=VDD}
N 1840 670 1840 700 {}
N 1840 700 1840 730 {}
N 1840 700 2120 700 {}
N 2120 700 2210 700 {}
N 2120 700 2120 730 {}
C {lab_wire.sym} 2040 700 0 0 {name=l96 sig_type=std_logic lab=STATEB}
N 1840 790 1840 820 {}
N 1840 820 1840 850 {}
N 1840 820 1970 820 {}
C {lab_wire.sym} 1950 820 0 0 {name=l97 sig_type=std_logic lab=FSTATE_N3}
N 1840 880 1840 910 {}
N 1840 910 1840 930 {}
C {lab_pin.sym} 1840 930 0 0 {name=l98 sig_type=std_logic lab=VSS}

T {STATE and OUT drivers} 2200 540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 640 0 0 {name=MPSTATE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 760 0 0 {name=MNSTATE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2440 760 0 0 {name=CSTATE model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2440 790 0 0 {name=l99 sig_type=std_logic lab=VSS}
N 2210 640 2210 700 {}
N 2210 700 2210 760 {}
N 2210 640 2260 640 {}
N 2210 760 2260 760 {}
N 2300 640 2300 610 {}
N 2300 610 2300 590 {}
C {lab_pin.sym} 2300 590 0 0 {name=l100 sig_type=std_logic lab=VDD}
N 2300 760 2300 790 {}
N 2300 790 2300 810 {}
C {lab_pin.sym} 2300 810 0 0 {name=l101 sig_type=std_logic lab=VSS}
N 2300 670 2300 700 {}
N 2300 730 2300 700 {}
N 2300 700 2440 700 {}
N 2440 700 2530 700 {}
N 2440 700 2440 730 {}
C {lab_wire.sym} 2420 700 0 0 {name=l102 sig_type=std_logic lab=STATE}

C {sg13g2_pr/sg13_lv_pmos.sym} 2600 640 0 0 {name=MPOUT l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the next cell's clock} 2720 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 760 0 0 {name=MNOUT l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2530 640 2530 700 {}
N 2530 700 2530 760 {}
N 2530 640 2580 640 {}
N 2530 760 2580 760 {}
N 2620 640 2620 610 {}
N 2620 610 2620 590 {}
C {lab_pin.sym} 2620 590 0 0 {name=l103 sig_type=std_logic lab=VDD}
N 2620 760 2620 790 {}
N 2620 790 2620 810 {}
C {lab_pin.sym} 2620 810 0 0 {name=l104 sig_type=std_logic lab=VSS}
N 2620 670 2620 700 {}
N 2620 730 2620 700 {}
N 2620 700 2900 700 {}
