v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 220 160 0 0 {name=p1 lab=REF}
C {ipin.sym} 220 860 0 0 {name=p2 lab=DIV}
C {ipin.sym} 560 1770 0 0 {name=p3 lab=HOLD}
C {opin.sym} 2360 200 0 0 {name=p4 lab=UP}
C {opin.sym} 2020 260 0 0 {name=p5 lab=UPB}
C {opin.sym} 2360 900 0 0 {name=p6 lab=DN}
C {opin.sym} 2020 960 0 0 {name=p7 lab=DNB}
C {iopin.sym} 2360 0 0 0 {name=p8 lab=VDD}
C {iopin.sym} 2360 520 0 0 {name=p9 lab=VSS}
T {MOS junction areas (as, ad, ps, pd) are left at 0, so the PDK model computes them from w and ng.} 0 -230 0 0 0.25 0.25 {}
T {Wire loads are cparasitic estimates of 1 to 5 fF by route length.} 0 -200 0 0 0.25 0.25 {}
T {UP FLOP, CLOCKED BY REF} 140 -100 0 0 0.4 0.4 {}
N 320 0 2360 0 {}
N 320 520 2360 520 {}
N 140 60 280 60 {}
N 140 60 140 320 {}
N 140 320 280 320 {}
C {lab_pin.sym} 140 60 0 0 {name=l1 sig_type=std_logic lab=RST}
N 220 160 280 160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 60 0 0 {name=MPU1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 160 0 0 {name=MPU2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 320 0 0 {name=MNU1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 0 320 30 {}
N 320 60 340 60 {}
N 340 60 340 30 {}
N 340 30 320 30 {}
N 320 90 320 130 {}
N 320 160 380 160 {}
C {lab_pin.sym} 380 160 2 0 {name=l2 sig_type=std_logic lab=VDD}
N 320 110 460 110 {}
C {lab_wire.sym} 400 110 0 0 {name=l3 sig_type=std_logic lab=AU_P}
C {sg13g2_pr/cap_cpara.sym} 460 140 0 0 {name=CAU_P model=cparasitic C=1f spiceprefix=X}
N 460 170 460 190 {}
C {lab_pin.sym} 460 190 0 0 {name=l4 sig_type=std_logic lab=VSS}
N 320 190 320 290 {}
N 320 240 440 240 {}
N 440 240 580 240 {}
C {lab_wire.sym} 400 240 0 0 {name=l5 sig_type=std_logic lab=AU}
N 320 350 320 520 {}
N 320 320 340 320 {}
N 340 320 340 520 {}
N 440 240 440 460 {}
C {sg13g2_pr/cap_cpara.sym} 440 490 0 0 {name=CAU model=cparasitic C=2f spiceprefix=X}
N 580 60 580 240 {}
N 580 240 580 320 {}
N 580 60 620 60 {}
N 580 320 620 320 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 60 0 0 {name=MPUBA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 60 0 0 {name=MPUBB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 320 0 0 {name=MNUBA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 420 0 0 {name=MNUBB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 660 0 660 30 {}
N 660 60 680 60 {}
N 680 60 680 30 {}
N 680 30 660 30 {}
N 880 0 880 30 {}
N 880 60 900 60 {}
N 900 60 900 30 {}
N 900 30 880 30 {}
N 810 60 840 60 {}
C {lab_pin.sym} 810 60 0 0 {name=l6 sig_type=std_logic lab=REF}
N 660 90 660 290 {}
N 880 90 880 140 {}
N 660 140 800 140 {}
N 800 140 880 140 {}
N 880 140 990 140 {}
C {lab_wire.sym} 760 140 0 0 {name=l7 sig_type=std_logic lab=BU}
N 660 350 660 390 {}
C {lab_wire.sym} 660 370 0 0 {name=l8 sig_type=std_logic lab=BU_S}
N 660 450 660 520 {}
N 590 420 620 420 {}
C {lab_pin.sym} 590 420 0 0 {name=l9 sig_type=std_logic lab=REF}
N 660 320 680 320 {}
N 660 420 680 420 {}
N 680 320 680 520 {}
N 800 140 800 460 {}
C {sg13g2_pr/cap_cpara.sym} 800 490 0 0 {name=CBU model=cparasitic C=2f spiceprefix=X}
N 990 60 990 140 {}
N 990 140 990 420 {}
N 990 60 1080 60 {}
N 990 420 1080 420 {}
N 1050 320 1080 320 {}
C {lab_pin.sym} 1050 320 0 0 {name=l10 sig_type=std_logic lab=REF}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 60 0 0 {name=MPU3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 320 0 0 {name=MNU3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 420 0 0 {name=MNU4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 0 1120 30 {}
N 1120 60 1140 60 {}
N 1140 60 1140 30 {}
N 1140 30 1120 30 {}
N 1120 90 1120 200 {}
N 1120 200 1120 290 {}
N 1120 350 1120 390 {}
C {lab_wire.sym} 1120 370 0 0 {name=l11 sig_type=std_logic lab=QU_S}
N 1120 450 1120 520 {}
N 1120 320 1140 320 {}
N 1120 420 1140 420 {}
N 1140 320 1140 520 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 320 0 0 {name=MNU5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1270 320 1300 320 {}
C {lab_pin.sym} 1270 320 0 0 {name=l12 sig_type=std_logic lab=RST}
N 1340 200 1340 290 {}
N 1340 350 1340 520 {}
N 1340 320 1360 320 {}
N 1360 320 1360 520 {}
N 1120 200 1340 200 {}
N 1340 200 1560 200 {}
C {lab_wire.sym} 1230 200 0 0 {name=l13 sig_type=std_logic lab=QU}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 60 0 0 {name=MPUK l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 320 0 0 {name=MNUK l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1490 60 1520 60 {}
C {lab_pin.sym} 1490 60 0 0 {name=l14 sig_type=std_logic lab=UPB}
N 1490 320 1520 320 {}
C {lab_pin.sym} 1490 320 0 0 {name=l15 sig_type=std_logic lab=UPB}
N 1560 0 1560 30 {}
N 1560 60 1580 60 {}
N 1580 60 1580 30 {}
N 1580 30 1560 30 {}
N 1560 90 1560 200 {}
N 1560 200 1560 290 {}
N 1560 350 1560 520 {}
N 1560 320 1580 320 {}
N 1580 320 1580 520 {}
N 1560 200 1680 200 {}
N 1680 200 1760 200 {}
N 1680 200 1680 460 {}
C {sg13g2_pr/cap_cpara.sym} 1680 490 0 0 {name=CQU model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 60 0 0 {name=MPUOB l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 320 0 0 {name=MNUOB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1760 60 1780 60 {}
N 1760 320 1780 320 {}
N 1760 60 1760 200 {}
N 1760 200 1760 320 {}
N 1820 0 1820 30 {}
N 1820 60 1840 60 {}
N 1840 60 1840 30 {}
N 1840 30 1820 30 {}
N 1820 90 1820 200 {}
N 1820 200 1820 290 {}
N 1820 350 1820 520 {}
N 1820 320 1840 320 {}
N 1840 320 1840 520 {}
N 1820 200 1940 200 {}
N 1940 200 2000 200 {}
N 2000 200 2120 200 {}
N 1940 200 1940 460 {}
C {sg13g2_pr/cap_cpara.sym} 1940 490 0 0 {name=CUPB model=cparasitic C=5f spiceprefix=X}
N 2000 200 2000 260 {}
N 2000 260 2020 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 60 0 0 {name=MPUO l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 320 0 0 {name=MNUO l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 60 2140 60 {}
N 2120 320 2140 320 {}
N 2120 60 2120 200 {}
N 2120 200 2120 320 {}
N 2180 0 2180 30 {}
N 2180 60 2200 60 {}
N 2200 60 2200 30 {}
N 2200 30 2180 30 {}
N 2180 90 2180 200 {}
N 2180 200 2180 290 {}
N 2180 350 2180 520 {}
N 2180 320 2200 320 {}
N 2200 320 2200 520 {}
N 2180 200 2300 200 {}
N 2300 200 2360 200 {}
N 2300 200 2300 460 {}
C {sg13g2_pr/cap_cpara.sym} 2300 490 0 0 {name=CUP model=cparasitic C=5f spiceprefix=X}
T {MPU1, MPU2, MNU1: A charges
only with RST and the clock
both low} 160 540 0 0 0.2 0.2 {}
T {MPUBA, MPUBB, MNUBA, MNUBB:
B = NAND(A, clock), falls on
the clock edge} 560 540 0 0 0.2 0.2 {}
T {MPU3, MNU3, MNU4: C sets when
B falls and holds after the
clock falls} 960 540 0 0 0.2 0.2 {}
T {MNU5: RST clears C directly,
because a 0.4 ns divider pulse
has ended before the
reference edge} 1240 540 0 0 0.2 0.2 {}
T {MPUK, MNUK: weak keeper
over the 10 ns clock-low hold} 1480 540 0 0 0.2 0.2 {}
T {MPUOB, MNUOB: UPB drives
the pump's 64 um hv switch
gate (L 0.4 um)} 1720 540 0 0 0.2 0.2 {}
T {MPUO, MNUO: UP drives the
reset NAND, the pump's 32 um
dummy and its leakage drain
(hv, L 0.4 um)} 2100 540 0 0 0.2 0.2 {}
T {DN FLOP, CLOCKED BY DIV} 140 610 0 0 0.4 0.4 {}
N 320 700 2360 700 {}
N 320 1220 2360 1220 {}
C {lab_pin.sym} 320 700 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1220 0 0 {name=l17 sig_type=std_logic lab=VSS}
N 140 760 280 760 {}
N 140 760 140 1020 {}
N 140 1020 280 1020 {}
C {lab_pin.sym} 140 760 0 0 {name=l18 sig_type=std_logic lab=RST}
N 220 860 280 860 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 760 0 0 {name=MPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 860 0 0 {name=MPD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1020 0 0 {name=MND1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 700 320 730 {}
N 320 760 340 760 {}
N 340 760 340 730 {}
N 340 730 320 730 {}
N 320 790 320 830 {}
N 320 860 380 860 {}
C {lab_pin.sym} 380 860 2 0 {name=l19 sig_type=std_logic lab=VDD}
N 320 810 460 810 {}
C {lab_wire.sym} 400 810 0 0 {name=l20 sig_type=std_logic lab=AD_P}
C {sg13g2_pr/cap_cpara.sym} 460 840 0 0 {name=CAD_P model=cparasitic C=1f spiceprefix=X}
N 460 870 460 890 {}
C {lab_pin.sym} 460 890 0 0 {name=l21 sig_type=std_logic lab=VSS}
N 320 890 320 990 {}
N 320 940 440 940 {}
N 440 940 580 940 {}
C {lab_wire.sym} 400 940 0 0 {name=l22 sig_type=std_logic lab=AD}
N 320 1050 320 1220 {}
N 320 1020 340 1020 {}
N 340 1020 340 1220 {}
N 440 940 440 1160 {}
C {sg13g2_pr/cap_cpara.sym} 440 1190 0 0 {name=CAD model=cparasitic C=2f spiceprefix=X}
N 580 760 580 940 {}
N 580 940 580 1020 {}
N 580 760 620 760 {}
N 580 1020 620 1020 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 760 0 0 {name=MPDBA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 760 0 0 {name=MPDBB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1020 0 0 {name=MNDBA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1120 0 0 {name=MNDBB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 660 700 660 730 {}
N 660 760 680 760 {}
N 680 760 680 730 {}
N 680 730 660 730 {}
N 880 700 880 730 {}
N 880 760 900 760 {}
N 900 760 900 730 {}
N 900 730 880 730 {}
N 810 760 840 760 {}
C {lab_pin.sym} 810 760 0 0 {name=l23 sig_type=std_logic lab=DIV}
N 660 790 660 990 {}
N 880 790 880 840 {}
N 660 840 800 840 {}
N 800 840 880 840 {}
N 880 840 990 840 {}
C {lab_wire.sym} 760 840 0 0 {name=l24 sig_type=std_logic lab=BD}
N 660 1050 660 1090 {}
C {lab_wire.sym} 660 1070 0 0 {name=l25 sig_type=std_logic lab=BD_S}
N 660 1150 660 1220 {}
N 590 1120 620 1120 {}
C {lab_pin.sym} 590 1120 0 0 {name=l26 sig_type=std_logic lab=DIV}
N 660 1020 680 1020 {}
N 660 1120 680 1120 {}
N 680 1020 680 1220 {}
N 800 840 800 1160 {}
C {sg13g2_pr/cap_cpara.sym} 800 1190 0 0 {name=CBD model=cparasitic C=2f spiceprefix=X}
N 990 760 990 840 {}
N 990 840 990 1120 {}
N 990 760 1080 760 {}
N 990 1120 1080 1120 {}
N 1050 1020 1080 1020 {}
C {lab_pin.sym} 1050 1020 0 0 {name=l27 sig_type=std_logic lab=DIV}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 760 0 0 {name=MPD3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1020 0 0 {name=MND3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1120 0 0 {name=MND4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 700 1120 730 {}
N 1120 760 1140 760 {}
N 1140 760 1140 730 {}
N 1140 730 1120 730 {}
N 1120 790 1120 900 {}
N 1120 900 1120 990 {}
N 1120 1050 1120 1090 {}
C {lab_wire.sym} 1120 1070 0 0 {name=l28 sig_type=std_logic lab=QD_S}
N 1120 1150 1120 1220 {}
N 1120 1020 1140 1020 {}
N 1120 1120 1140 1120 {}
N 1140 1020 1140 1220 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1020 0 0 {name=MND5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1270 1020 1300 1020 {}
C {lab_pin.sym} 1270 1020 0 0 {name=l29 sig_type=std_logic lab=RST}
N 1340 900 1340 990 {}
N 1340 1050 1340 1220 {}
N 1340 1020 1360 1020 {}
N 1360 1020 1360 1220 {}
N 1120 900 1340 900 {}
N 1340 900 1560 900 {}
C {lab_wire.sym} 1230 900 0 0 {name=l30 sig_type=std_logic lab=QD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 760 0 0 {name=MPDK l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1020 0 0 {name=MNDK l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1490 760 1520 760 {}
C {lab_pin.sym} 1490 760 0 0 {name=l31 sig_type=std_logic lab=DNB}
N 1490 1020 1520 1020 {}
C {lab_pin.sym} 1490 1020 0 0 {name=l32 sig_type=std_logic lab=DNB}
N 1560 700 1560 730 {}
N 1560 760 1580 760 {}
N 1580 760 1580 730 {}
N 1580 730 1560 730 {}
N 1560 790 1560 900 {}
N 1560 900 1560 990 {}
N 1560 1050 1560 1220 {}
N 1560 1020 1580 1020 {}
N 1580 1020 1580 1220 {}
N 1560 900 1680 900 {}
N 1680 900 1760 900 {}
N 1680 900 1680 1160 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1190 0 0 {name=CQD model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 760 0 0 {name=MPDOB l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1020 0 0 {name=MNDOB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1760 760 1780 760 {}
N 1760 1020 1780 1020 {}
N 1760 760 1760 900 {}
N 1760 900 1760 1020 {}
N 1820 700 1820 730 {}
N 1820 760 1840 760 {}
N 1840 760 1840 730 {}
N 1840 730 1820 730 {}
N 1820 790 1820 900 {}
N 1820 900 1820 990 {}
N 1820 1050 1820 1220 {}
N 1820 1020 1840 1020 {}
N 1840 1020 1840 1220 {}
N 1820 900 1940 900 {}
N 1940 900 2000 900 {}
N 2000 900 2120 900 {}
N 1940 900 1940 1160 {}
C {sg13g2_pr/cap_cpara.sym} 1940 1190 0 0 {name=CDNB model=cparasitic C=5f spiceprefix=X}
N 2000 900 2000 960 {}
N 2000 960 2020 960 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 760 0 0 {name=MPDO l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1020 0 0 {name=MNDO l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 760 2140 760 {}
N 2120 1020 2140 1020 {}
N 2120 760 2120 900 {}
N 2120 900 2120 1020 {}
N 2180 700 2180 730 {}
N 2180 760 2200 760 {}
N 2200 760 2200 730 {}
N 2200 730 2180 730 {}
N 2180 790 2180 900 {}
N 2180 900 2180 990 {}
N 2180 1050 2180 1220 {}
N 2180 1020 2200 1020 {}
N 2200 1020 2200 1220 {}
N 2180 900 2300 900 {}
N 2300 900 2360 900 {}
N 2300 900 2300 1160 {}
C {sg13g2_pr/cap_cpara.sym} 2300 1190 0 0 {name=CDN model=cparasitic C=5f spiceprefix=X}
T {MPD1, MPD2, MND1: A charges
only with RST and the clock
both low} 160 1240 0 0 0.2 0.2 {}
T {MPDBA, MPDBB, MNDBA, MNDBB:
B = NAND(A, clock), falls on
the clock edge} 560 1240 0 0 0.2 0.2 {}
T {MPD3, MND3, MND4: C sets when
B falls and holds after the
clock falls} 960 1240 0 0 0.2 0.2 {}
T {MND5: RST clears C directly,
because a 0.4 ns divider pulse
has ended before the
reference edge} 1240 1240 0 0 0.2 0.2 {}
T {MPDK, MNDK: weak keeper
over the 10 ns clock-low hold} 1480 1240 0 0 0.2 0.2 {}
T {MPDOB, MNDOB: DNB drives
the 16 um DN dummy} 1720 1240 0 0 0.2 0.2 {}
T {MPDO, MNDO: DN drives the
reset NAND and the 32 um
DN switch} 2100 1240 0 0 0.2 0.2 {}
T {RESET} 140 1310 0 0 0.4 0.4 {}
N 320 1400 1280 1400 {}
N 320 1920 1160 1920 {}
C {lab_pin.sym} 320 1400 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1920 0 0 {name=l34 sig_type=std_logic lab=VSS}
N 200 1460 240 1460 {}
C {lab_pin.sym} 200 1460 0 0 {name=l35 sig_type=std_logic lab=UP}
N 240 1460 280 1460 {}
N 240 1460 240 1720 {}
N 240 1720 280 1720 {}
N 250 1820 280 1820 {}
C {lab_pin.sym} 250 1820 0 0 {name=l36 sig_type=std_logic lab=DN}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1460 0 0 {name=MPRNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 1460 0 0 {name=MPRNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1720 0 0 {name=MNRNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1820 0 0 {name=MNRNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 490 1460 520 1460 {}
C {lab_pin.sym} 490 1460 0 0 {name=l37 sig_type=std_logic lab=DN}
N 320 1400 320 1430 {}
N 320 1460 340 1460 {}
N 340 1460 340 1430 {}
N 340 1430 320 1430 {}
N 560 1400 560 1430 {}
N 560 1460 580 1460 {}
N 580 1460 580 1430 {}
N 580 1430 560 1430 {}
N 320 1490 320 1600 {}
N 320 1600 320 1690 {}
N 560 1490 560 1600 {}
N 320 1600 440 1600 {}
N 440 1600 560 1600 {}
N 560 1600 920 1600 {}
C {lab_wire.sym} 520 1600 0 0 {name=l38 sig_type=std_logic lab=RX}
N 320 1750 320 1790 {}
C {lab_wire.sym} 320 1770 0 0 {name=l39 sig_type=std_logic lab=RX_S}
N 320 1850 320 1920 {}
N 320 1720 340 1720 {}
N 320 1820 340 1820 {}
N 340 1720 340 1920 {}
N 440 1600 440 1860 {}
C {sg13g2_pr/cap_cpara.sym} 440 1890 0 0 {name=CRX model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1720 0 0 {name=MPHB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1820 0 0 {name=MNHB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 560 1770 620 1770 {}
N 620 1720 660 1720 {}
N 620 1820 660 1820 {}
N 620 1720 620 1770 {}
N 620 1770 620 1820 {}
N 700 1690 700 1660 {}
C {lab_pin.sym} 700 1660 0 0 {name=l40 sig_type=std_logic lab=VDD}
N 700 1720 720 1720 {}
N 720 1720 720 1690 {}
N 720 1690 700 1690 {}
N 700 1750 700 1790 {}
N 700 1850 700 1920 {}
N 700 1820 720 1820 {}
N 720 1820 720 1920 {}
N 700 1770 820 1770 {}
N 820 1770 960 1770 {}
N 960 1770 960 1820 {}
N 960 1820 980 1820 {}
C {lab_wire.sym} 900 1770 0 0 {name=l41 sig_type=std_logic lab=HOLDB}
N 820 1770 820 1860 {}
C {sg13g2_pr/cap_cpara.sym} 820 1890 0 0 {name=CHOLDB model=cparasitic C=2f spiceprefix=X}
N 920 1460 980 1460 {}
N 920 1720 980 1720 {}
N 920 1460 920 1600 {}
N 920 1600 920 1720 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1460 0 0 {name=MPRSA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1460 0 0 {name=MPRSB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1720 0 0 {name=MNRSA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1820 0 0 {name=MNRSB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 1400 1020 1430 {}
N 1020 1460 1040 1460 {}
N 1040 1460 1040 1430 {}
N 1040 1430 1020 1430 {}
N 1260 1400 1260 1430 {}
N 1260 1460 1280 1460 {}
N 1280 1460 1280 1430 {}
N 1280 1430 1260 1430 {}
N 1190 1460 1220 1460 {}
C {lab_pin.sym} 1190 1460 0 0 {name=l42 sig_type=std_logic lab=HOLDB}
N 1020 1490 1020 1600 {}
N 1020 1600 1020 1690 {}
N 1260 1490 1260 1600 {}
N 1020 1750 1020 1790 {}
C {lab_wire.sym} 1020 1770 0 0 {name=l43 sig_type=std_logic lab=RST_S}
N 1020 1850 1020 1920 {}
N 1020 1720 1040 1720 {}
N 1020 1820 1040 1820 {}
N 1040 1720 1040 1920 {}
N 1020 1600 1160 1600 {}
N 1160 1600 1260 1600 {}
N 1260 1600 1360 1600 {}
C {lab_pin.sym} 1360 1600 2 0 {name=l44 sig_type=std_logic lab=RST}
N 1160 1600 1160 1860 {}
C {sg13g2_pr/cap_cpara.sym} 1160 1890 0 0 {name=CRST model=cparasitic C=3f spiceprefix=X}
T {MPRNA, MPRNB, MNRNA, MNRNB:
reset when UP and DN are
both high} 160 1940 0 0 0.2 0.2 {}
T {MPRSA, MPRSB, MNRSA, MNRSB: HOLD keeps both flops in reset.
The gates from DN back to DN give about 300 ps of reset at tt,
with no separate delay.} 760 1940 0 0 0.2 0.2 {}
