v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 2240 160 0 0 {name=p1 lab=UP}
C {ipin.sym} 2810 60 0 0 {name=p2 lab=UPB}
C {ipin.sym} 2810 600 0 0 {name=p3 lab=DN}
C {ipin.sym} 2540 600 0 0 {name=p4 lab=DNB}
C {ipin.sym} 1420 960 0 0 {name=p5 lab=GATE}
C {ipin.sym} 1680 960 0 0 {name=p6 lab=OFFEN}
C {ipin.sym} 460 600 0 0 {name=p7 lab=T0}
C {ipin.sym} 680 600 0 0 {name=p8 lab=T1}
C {ipin.sym} 900 600 0 0 {name=p9 lab=T2}
C {ipin.sym} 1120 600 0 0 {name=p10 lab=T3}
C {ipin.sym} 240 960 0 0 {name=p11 lab=PLO}
C {ipin.sym} 240 1060 0 0 {name=p12 lab=PMID}
C {ipin.sym} 240 1160 0 0 {name=p13 lab=PHI}
C {ipin.sym} 2440 1180 0 0 {name=p14 lab=VLO}
C {ipin.sym} 3100 1180 0 0 {name=p15 lab=VMID}
C {ipin.sym} 3760 1180 0 0 {name=p16 lab=VHI}
C {iopin.sym} 3300 330 0 0 {name=p17 lab=OUT}
C {ipin.sym} 40 400 0 0 {name=p18 lab=IB}
C {iopin.sym} 3300 0 0 0 {name=p19 lab=VCC}
C {iopin.sym} 3700 900 0 0 {name=p20 lab=VDD}
C {iopin.sym} 3300 680 0 0 {name=p21 lab=VSS}
T {MOS junction areas (as, ad, ps, pd) are left at 0, so the PDK model computes them from w and ng.} 0 -420 0 0 0.25 0.25 {}
T {Icp = 20 uA x (12 + T3..T0): 400 uA at code 8, 20 uA (5 %) per LSB.} 0 -390 0 0 0.25 0.25 {}
T {Largest stress on a 1.2 V device at ff_cold (VCC 1.575 V, OUT 0.30 to 0.90 V): 1.07 V on MPUC, 1.29 V on the logic while it switches.} 0 -360 0 0 0.25 0.25 {}
T {With OUT at VCC (a railed loop) NPRE holds the preset NMOS halves to 1.18 V at ff_cold and 1.24 V at ss_hot.} 0 -330 0 0 0.25 0.25 {}
N 220 0 3300 0 {}
N 120 680 3300 680 {}
T {BIAS DECOUPLING} 120 -220 0 0 0.4 0.4 {}
T {MPCP: 5 pF MOS cap, small bounce from
the source steps, yet a 5 ns recovery
MPCC: MOS cap on VBPC, to VCC, the rail it follows
MNCN: MOS cap on VBN
MNCC: MOS cap on VBNC} 120 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 80 0 0 {name=MPCP l=10u w=10u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N 130 80 180 80 {}
C {lab_pin.sym} 130 80 0 0 {name=l1 sig_type=std_logic lab=VBP}
N 220 0 220 50 {}
N 220 110 220 130 {}
N 220 130 260 130 {}
N 260 0 260 130 {}
N 220 80 260 80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 80 0 0 {name=MPCC l=10u w=10u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 390 80 440 80 {}
C {lab_pin.sym} 390 80 0 0 {name=l2 sig_type=std_logic lab=VBPC}
N 480 0 480 50 {}
N 480 110 480 130 {}
N 480 130 520 130 {}
N 520 0 520 130 {}
N 480 80 520 80 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 180 0 0 {name=MNCN l=10u w=10u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 650 180 700 180 {}
C {lab_pin.sym} 650 180 0 0 {name=l3 sig_type=std_logic lab=VBN}
N 740 150 740 130 {}
N 740 130 780 130 {}
N 780 130 780 260 {}
N 740 210 740 260 {}
N 740 180 780 180 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 180 0 0 {name=MNCC l=10u w=10u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 910 180 960 180 {}
C {lab_pin.sym} 910 180 0 0 {name=l4 sig_type=std_logic lab=VBNC}
N 1000 150 1000 130 {}
N 1000 130 1040 130 {}
N 1040 130 1040 260 {}
N 1000 210 1000 260 {}
N 1000 180 1040 180 {}
N 680 260 1040 260 {}
C {lab_pin.sym} 680 260 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {START-UP} 1080 -220 0 0 0.4 0.4 {}
T {MPSU: start-up. The
cascode loop has a zero-
current state, where VBP
falls to VSS and MPSU pulls
VBPC down. Once up, VBP sits
0.11 V or more above VBPC,
so MPSU is off (below 1 nA).
1u/0.5u: a 5 to 21 uA kick} 1080 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 160 0 0 {name=MPSU l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1110 160 1160 160 {}
C {lab_pin.sym} 1110 160 0 0 {name=l90 sig_type=std_logic lab=VBP}
N 1200 70 1200 130 {}
C {lab_wire.sym} 1200 100 0 0 {name=l91 sig_type=std_logic lab=VBPC}
N 1200 190 1200 260 {}
N 1040 260 1200 260 {}
N 1200 160 1240 160 {}
N 1240 0 1240 160 {}
T {CURRENT DAC} 20 280 0 0 0.4 0.4 {}
T {MNIB: IB diode, 21 units of
0.5/4 um in strong inversion,
so the legs at VBP, 0.3 V
higher, carry only 3 % more} 60 700 0 0 0.2 0.2 {}
T {MNDB: base leg, 30 uA,
240 uA of Icp} 280 700 0 0 0.2 0.2 {}
T {MNDT0: T0, 1 unit,
20 uA of Icp} 480 700 0 0 0.2 0.2 {}
T {MNDT1: T1, 2 units,
40 uA of Icp} 700 700 0 0 0.2 0.2 {}
T {MNDT2: T2, 4 units,
80 uA of Icp} 920 700 0 0 0.2 0.2 {}
T {MNDT3: T3, 8 units,
160 uA of Icp} 1140 700 0 0 0.2 0.2 {}
N 40 400 140 400 {}
N 140 400 140 470 {}
N 140 400 180 400 {}
N 180 400 180 500 {}
N 180 400 500 400 {}
N 500 400 720 400 {}
N 720 400 940 400 {}
N 940 400 1160 400 {}
N 180 500 280 500 {}
N 320 330 540 330 {}
N 540 330 760 330 {}
N 760 330 980 330 {}
N 980 330 1200 330 {}
N 1200 330 1340 330 {}
N 1340 330 1420 330 {}
C {lab_wire.sym} 1290 330 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 500 0 1 {name=MNIB l=4u w=0.5u ng=1 m=21 model=sg13_lv_nmos spiceprefix=X}
N 140 530 140 680 {}
N 140 500 120 500 {}
N 120 500 120 680 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MNDB l=4u w=0.5u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
N 320 330 320 470 {}
N 320 530 320 680 {}
N 320 500 340 500 {}
N 340 500 340 680 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 500 0 0 {name=MNDT0 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MNST0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 400 500 500 {}
N 540 330 540 470 {}
N 540 530 540 570 {}
C {lab_wire.sym} 540 550 0 0 {name=l7 sig_type=std_logic lab=ST0}
N 540 630 540 680 {}
N 460 600 500 600 {}
N 540 500 560 500 {}
N 540 600 560 600 {}
N 560 500 560 680 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 500 0 0 {name=MNDT1 l=4u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 600 0 0 {name=MNST1 l=0.13u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 720 400 720 500 {}
N 760 330 760 470 {}
N 760 530 760 570 {}
C {lab_wire.sym} 760 550 0 0 {name=l8 sig_type=std_logic lab=ST1}
N 760 630 760 680 {}
N 680 600 720 600 {}
N 760 500 780 500 {}
N 760 600 780 600 {}
N 780 500 780 680 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 500 0 0 {name=MNDT2 l=4u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=MNST2 l=0.13u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 940 400 940 500 {}
N 980 330 980 470 {}
N 980 530 980 570 {}
C {lab_wire.sym} 980 550 0 0 {name=l9 sig_type=std_logic lab=ST2}
N 980 630 980 680 {}
N 900 600 940 600 {}
N 980 500 1000 500 {}
N 980 600 1000 600 {}
N 1000 500 1000 680 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 500 0 0 {name=MNDT3 l=4u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 600 0 0 {name=MNST3 l=0.13u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
N 1160 400 1160 500 {}
N 1200 330 1200 470 {}
N 1200 530 1200 570 {}
C {lab_wire.sym} 1200 550 0 0 {name=l10 sig_type=std_logic lab=ST3}
N 1200 630 1200 680 {}
N 1120 600 1160 600 {}
N 1200 500 1220 500 {}
N 1200 600 1220 600 {}
N 1220 500 1220 680 {}
T {REFERENCE AND CASCODE BIAS} 1340 -220 0 0 0.4 0.4 {}
T {MHR: replica of one UP switch
unit, always on
MPREF: PMOS reference,
Iref 50 uA at code 8
MPRC: reference cascode, diode
taken at its drain, so RC
copies UC of the UP stack} 1340 -150 0 0 0.2 0.2 {}
T {MPM2: Iref copy for
the NMOS side} 1560 -150 0 0 0.2 0.2 {}
T {MPM3: Iref copy for
the NMOS side} 1780 -150 0 0 0.2 0.2 {}
T {MPBC: quarter width, MPREF
keeps about 0.2 V across it
at every corner} 2000 -150 0 0 0.2 0.2 {}
T {MNRC, MNREF: reference stack
copies the DN stack at VBN
MNRS: replica of one DN
switch unit, always on} 1560 700 0 0 0.2 0.2 {}
T {MNBC: cascode bias, NCD sits
near 0.2 V, so the DN stack
holds to OUT = 0.30 V
at ss_hot} 1780 700 0 0 0.2 0.2 {}
T {MNC4: Iref sink for
the PMOS cascode bias} 2000 700 0 0 0.2 0.2 {}
N 1340 200 1340 330 {}
N 1340 200 1380 200 {}
N 1380 200 1600 200 {}
N 1600 200 1820 200 {}
N 1380 160 1380 200 {}
N 1600 160 1600 200 {}
N 1820 160 1820 200 {}
N 1380 260 1380 300 {}
N 1600 260 1600 300 {}
N 1820 260 1820 300 {}
N 2040 260 2040 300 {}
N 1380 300 1600 300 {}
N 1600 300 1820 300 {}
N 1820 300 2040 300 {}
N 2040 300 2080 300 {}
N 1600 350 1820 350 {}
N 1820 350 1860 350 {}
N 1860 350 2040 350 {}
N 1600 350 1600 400 {}
N 1820 350 1820 400 {}
N 2040 350 2040 400 {}
C {lab_wire.sym} 1740 350 0 0 {name=l11 sig_type=std_logic lab=VBNC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 60 0 0 {name=MHR l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 160 0 0 {name=MPREF l=0.25u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 260 0 0 {name=MPRC l=0.25u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1350 60 1380 60 {}
C {lab_pin.sym} 1350 60 0 0 {name=l12 sig_type=std_logic lab=VSS}
N 1420 0 1420 30 {}
N 1420 90 1420 130 {}
C {lab_wire.sym} 1420 110 0 0 {name=l13 sig_type=std_logic lab=SPR}
N 1420 190 1420 230 {}
C {lab_wire.sym} 1420 225 0 0 {name=l14 sig_type=std_logic lab=RC}
N 1420 290 1420 330 {}
N 1420 60 1440 60 {}
N 1420 160 1440 160 {}
N 1440 0 1440 160 {}
N 1420 260 1440 260 {}
N 1440 260 1440 230 {}
N 1440 230 1420 230 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 60 0 0 {name=MHR2 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 160 0 0 {name=MPM2 l=0.25u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 260 0 0 {name=MPC2 l=0.25u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 400 0 0 {name=MNRC l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 500 0 0 {name=MNREF l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 600 0 0 {name=MNRS l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1570 60 1600 60 {}
C {lab_pin.sym} 1570 60 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 1640 0 1640 30 {}
N 1640 90 1640 130 {}
C {lab_wire.sym} 1640 110 0 0 {name=l16 sig_type=std_logic lab=SPR2}
N 1640 190 1640 230 {}
C {lab_wire.sym} 1640 225 0 0 {name=l17 sig_type=std_logic lab=RC2}
N 1640 290 1640 370 {}
N 1560 320 1640 320 {}
C {lab_wire.sym} 1600 320 0 0 {name=l18 sig_type=std_logic lab=VBN}
N 1560 320 1560 500 {}
N 1560 500 1600 500 {}
N 1640 430 1640 470 {}
C {lab_wire.sym} 1640 450 0 0 {name=l19 sig_type=std_logic lab=NRC}
N 1640 530 1640 570 {}
C {lab_wire.sym} 1640 550 0 0 {name=l20 sig_type=std_logic lab=SNR}
N 1640 630 1640 680 {}
N 1560 600 1600 600 {}
C {lab_pin.sym} 1560 600 0 0 {name=l21 sig_type=std_logic lab=VDD}
N 1640 60 1660 60 {}
N 1640 160 1660 160 {}
N 1660 0 1660 160 {}
N 1640 260 1660 260 {}
N 1660 260 1660 230 {}
N 1660 230 1640 230 {}
N 1640 400 1660 400 {}
N 1640 500 1660 500 {}
N 1640 600 1660 600 {}
N 1660 400 1660 680 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 60 0 0 {name=MHR3 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 160 0 0 {name=MPM3 l=0.25u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 260 0 0 {name=MPC3 l=0.25u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 400 0 0 {name=MNBC l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1790 60 1820 60 {}
C {lab_pin.sym} 1790 60 0 0 {name=l22 sig_type=std_logic lab=VSS}
N 1860 0 1860 30 {}
N 1860 90 1860 130 {}
C {lab_wire.sym} 1860 110 0 0 {name=l23 sig_type=std_logic lab=SPR3}
N 1860 190 1860 230 {}
C {lab_wire.sym} 1860 225 0 0 {name=l24 sig_type=std_logic lab=RC3}
N 1860 290 1860 370 {}
N 1860 430 1860 680 {}
N 1860 60 1880 60 {}
N 1860 160 1880 160 {}
N 1880 0 1880 160 {}
N 1860 260 1880 260 {}
N 1880 260 1880 230 {}
N 1880 230 1860 230 {}
N 1860 400 1880 400 {}
N 1880 400 1880 680 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 60 0 0 {name=MHR4 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 260 0 0 {name=MPBC l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 400 0 0 {name=MNC4 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 500 0 0 {name=MNB4 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 600 0 0 {name=MNS4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2010 60 2040 60 {}
C {lab_pin.sym} 2010 60 0 0 {name=l25 sig_type=std_logic lab=VSS}
N 2080 0 2080 30 {}
N 2080 90 2080 230 {}
C {lab_wire.sym} 2080 160 0 0 {name=l26 sig_type=std_logic lab=SPR4}
N 2080 290 2080 370 {}
C {lab_wire.sym} 2080 330 0 0 {name=l27 sig_type=std_logic lab=VBPC}
N 2080 430 2080 470 {}
C {lab_wire.sym} 2080 450 0 0 {name=l28 sig_type=std_logic lab=N4}
N 2080 530 2080 570 {}
C {lab_wire.sym} 2080 550 0 0 {name=l29 sig_type=std_logic lab=S4}
N 2080 630 2080 680 {}
N 2000 500 2040 500 {}
C {lab_pin.sym} 2000 500 0 0 {name=l30 sig_type=std_logic lab=VBN}
N 2000 600 2040 600 {}
C {lab_pin.sym} 2000 600 0 0 {name=l31 sig_type=std_logic lab=VDD}
N 2080 60 2100 60 {}
N 2100 0 2100 60 {}
N 2080 260 2100 260 {}
N 2100 260 2100 230 {}
N 2100 230 2080 230 {}
N 2080 400 2100 400 {}
N 2080 500 2100 500 {}
N 2080 600 2100 600 {}
N 2100 400 2100 680 {}
T {UP AND DN OUTPUT STAGE} 2200 -220 0 0 0.4 0.4 {}
T {MHDU: half-size dummy,
cancels the switch
feedthrough} 2200 -150 0 0 0.2 0.2 {}
T {MHDV: drains the switch's
off leakage (about 100 nA
at ss_hot) to VSS
instead of OUT} 2480 -150 0 0 0.2 0.2 {}
T {MHSW: UP switch from VCC, 64 um,
UPB at VDD leaves 0.3 V of gate
drive, which is off
MPUP: UP source, 8 x Iref, short L
to cut the gate coupling
MPUC: UP cascode in its own well,
so its drain-bulk stays at
1.07 V or less} 2760 -150 0 0 0.2 0.2 {}
T {MNDD: half-size dummy} 2480 700 0 0 0.2 0.2 {}
T {MNCD: DN cascode, wide for
headroom at 0.30 V
MNDN: DN sink, 8 x Iref,
long L for output resistance
MNSW: DN switch in the
source, 32 um} 2760 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 160 0 0 {name=MHDU l=0.4u w=4u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
N 2240 160 2280 160 {}
N 2320 110 2320 130 {}
N 2320 190 2320 220 {}
N 2320 220 2500 220 {}
N 2500 220 2500 110 {}
N 2320 160 2380 160 {}
C {lab_pin.sym} 2380 160 2 0 {name=l32 sig_type=std_logic lab=VCC}
N 2320 110 2500 110 {}
N 2500 110 2620 110 {}
N 2620 110 2880 110 {}
C {lab_wire.sym} 2760 110 0 0 {name=l33 sig_type=std_logic lab=SU}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 160 0 0 {name=MHDV l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2550 160 2580 160 {}
C {lab_pin.sym} 2550 160 0 0 {name=l34 sig_type=std_logic lab=UP}
N 2620 110 2620 130 {}
N 2620 160 2700 160 {}
C {lab_pin.sym} 2700 160 2 0 {name=l35 sig_type=std_logic lab=VCC}
N 2620 190 2620 240 {}
C {lab_pin.sym} 2620 240 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 60 0 0 {name=MHSW l=0.4u w=8u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 160 0 0 {name=MPUP l=0.25u w=8u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 260 0 0 {name=MPUC l=0.25u w=8u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 400 0 0 {name=MNCD l=0.25u w=16u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 500 0 0 {name=MNDN l=0.5u w=8u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 600 0 0 {name=MNSW l=0.13u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
N 2810 60 2840 60 {}
N 2810 160 2840 160 {}
C {lab_pin.sym} 2810 160 0 0 {name=l37 sig_type=std_logic lab=VBP}
N 2810 260 2840 260 {}
C {lab_pin.sym} 2810 260 0 0 {name=l38 sig_type=std_logic lab=VBPC}
N 2810 400 2840 400 {}
C {lab_pin.sym} 2810 400 0 0 {name=l39 sig_type=std_logic lab=VBNC}
N 2810 500 2840 500 {}
C {lab_pin.sym} 2810 500 0 0 {name=l40 sig_type=std_logic lab=VBN}
N 2810 600 2840 600 {}
N 2880 0 2880 30 {}
N 2880 90 2880 130 {}
N 2880 190 2880 230 {}
C {lab_wire.sym} 2880 215 0 0 {name=l41 sig_type=std_logic lab=UC}
N 2880 290 2880 370 {}
N 2880 430 2880 470 {}
C {lab_wire.sym} 2880 450 0 0 {name=l42 sig_type=std_logic lab=NCD}
N 2880 530 2880 570 {}
N 2880 630 2880 680 {}
N 2880 60 2900 60 {}
N 2900 60 2900 30 {}
N 2900 30 2880 30 {}
N 2880 160 2900 160 {}
N 2900 60 2900 160 {}
N 2880 260 2900 260 {}
N 2900 260 2900 230 {}
N 2900 230 2880 230 {}
N 2880 400 2900 400 {}
N 2880 500 2900 500 {}
N 2880 600 2900 600 {}
N 2900 400 2900 680 {}
N 2880 330 3120 330 {}
N 3120 330 3300 330 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 600 0 0 {name=MNDD l=0.13u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
N 2540 600 2580 600 {}
N 2620 550 2620 570 {}
N 2620 630 2620 650 {}
N 2620 650 2740 650 {}
N 2740 650 2740 550 {}
N 2620 550 2740 550 {}
N 2740 550 2880 550 {}
C {lab_wire.sym} 2840 550 0 0 {name=l43 sig_type=std_logic lab=SD}
N 2620 600 2680 600 {}
C {lab_pin.sym} 2680 600 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {OFFSET SINK} 3060 240 0 0 0.4 0.4 {}
T {MNCO: offset cascode
MNOF: offset sink, 2 x Iref
= 0.25 Icp
MNSO: offset switch in
the source} 3040 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 400 0 0 {name=MNCO l=0.25u w=16u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 500 0 0 {name=MNOF l=0.5u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 600 0 0 {name=MNSO l=0.13u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 3050 400 3080 400 {}
C {lab_pin.sym} 3050 400 0 0 {name=l45 sig_type=std_logic lab=VBNC}
N 3050 500 3080 500 {}
C {lab_pin.sym} 3050 500 0 0 {name=l46 sig_type=std_logic lab=VBN}
N 3050 600 3080 600 {}
C {lab_pin.sym} 3050 600 0 0 {name=l47 sig_type=std_logic lab=GOFF}
N 3120 330 3120 370 {}
N 3120 430 3120 470 {}
C {lab_wire.sym} 3120 450 0 0 {name=l48 sig_type=std_logic lab=NCO}
N 3120 530 3120 570 {}
C {lab_wire.sym} 3120 550 0 0 {name=l49 sig_type=std_logic lab=SO}
N 3120 630 3120 680 {}
N 3120 400 3140 400 {}
N 3120 500 3140 500 {}
N 3120 600 3140 600 {}
N 3140 400 3140 680 {}
N 280 900 3700 900 {}
N 500 1420 3600 1420 {}
C {lab_pin.sym} 280 900 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 1420 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 680 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {OFFSET GATING} 200 820 0 0 0.4 0.4 {}
T {MPNL, MPNM, MPNH: NP high
while no preset is closed} 240 1440 0 0 0.2 0.2 {}
T {MNAG: GATE nearest the output,
as it switches} 1160 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 960 0 0 {name=MPNL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1060 0 0 {name=MPNM l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1160 0 0 {name=MPNH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 240 960 280 960 {}
N 240 1060 280 1060 {}
N 240 1160 280 1160 {}
N 320 900 320 930 {}
N 320 990 320 1030 {}
C {lab_wire.sym} 320 1010 0 0 {name=l53 sig_type=std_logic lab=NP_1}
N 320 1090 320 1130 {}
C {lab_wire.sym} 320 1110 0 0 {name=l54 sig_type=std_logic lab=NP_2}
N 320 1190 320 1250 {}
N 320 960 340 960 {}
N 320 1060 340 1060 {}
N 320 1160 340 1160 {}
N 340 900 340 1160 {}
N 320 1250 540 1250 {}
N 540 1250 760 1250 {}
N 760 1250 980 1250 {}
N 980 1250 1100 1250 {}
C {lab_wire.sym} 650 1250 0 0 {name=l55 sig_type=std_logic lab=NP}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1340 0 0 {name=MNNL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1340 0 0 {name=MNNM l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1340 0 0 {name=MNNH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 470 1340 500 1340 {}
C {lab_pin.sym} 470 1340 0 0 {name=l56 sig_type=std_logic lab=PLO}
N 690 1340 720 1340 {}
C {lab_pin.sym} 690 1340 0 0 {name=l57 sig_type=std_logic lab=PMID}
N 910 1340 940 1340 {}
C {lab_pin.sym} 910 1340 0 0 {name=l58 sig_type=std_logic lab=PHI}
N 540 1250 540 1310 {}
N 760 1250 760 1310 {}
N 980 1250 980 1310 {}
N 540 1370 540 1420 {}
N 760 1370 760 1420 {}
N 980 1370 980 1420 {}
N 540 1340 560 1340 {}
N 560 1340 560 1420 {}
N 760 1340 780 1340 {}
N 780 1340 780 1420 {}
N 980 1340 1000 1340 {}
N 1000 1340 1000 1420 {}
N 1100 960 1100 1250 {}
N 1100 1250 1100 1320 {}
N 1100 960 1220 960 {}
N 1100 1320 1220 1320 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 960 0 0 {name=MPAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 960 0 0 {name=MPAG l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 960 0 0 {name=MPAO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1120 0 0 {name=MNAG l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1220 0 0 {name=MNAO l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1320 0 0 {name=MNAN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1260 900 1260 930 {}
N 1260 960 1280 960 {}
N 1280 900 1280 960 {}
N 1260 990 1260 1030 {}
N 1260 1030 1260 1090 {}
N 1260 1150 1260 1190 {}
C {lab_wire.sym} 1260 1170 0 0 {name=l59 sig_type=std_logic lab=GOFFB_1}
N 1260 1250 1260 1290 {}
C {lab_wire.sym} 1260 1270 0 0 {name=l60 sig_type=std_logic lab=GOFFB_2}
N 1260 1350 1260 1420 {}
N 1260 1120 1280 1120 {}
N 1260 1220 1280 1220 {}
N 1260 1320 1280 1320 {}
N 1280 1120 1280 1420 {}
N 1190 1120 1220 1120 {}
C {lab_pin.sym} 1190 1120 0 0 {name=l61 sig_type=std_logic lab=GATE}
N 1190 1220 1220 1220 {}
C {lab_pin.sym} 1190 1220 0 0 {name=l62 sig_type=std_logic lab=OFFEN}
N 1420 960 1460 960 {}
N 1500 900 1500 930 {}
N 1500 990 1500 1030 {}
N 1500 960 1520 960 {}
N 1520 900 1520 960 {}
N 1680 960 1720 960 {}
N 1760 900 1760 930 {}
N 1760 990 1760 1030 {}
N 1760 960 1780 960 {}
N 1780 900 1780 960 {}
N 1260 1030 1500 1030 {}
N 1500 1030 1760 1030 {}
N 1760 1030 1860 1030 {}
C {lab_wire.sym} 1400 1030 0 0 {name=l63 sig_type=std_logic lab=GOFFB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 960 0 0 {name=MPGO l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1100 0 0 {name=MNGO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1860 960 1880 960 {}
N 1860 1100 1880 1100 {}
N 1860 960 1860 1030 {}
N 1860 1030 1860 1100 {}
N 1920 900 1920 930 {}
N 1920 990 1920 1030 {}
N 1920 1030 1920 1070 {}
N 1920 1130 1920 1420 {}
N 1920 960 1940 960 {}
N 1940 900 1940 960 {}
N 1920 1100 1940 1100 {}
N 1940 1100 1940 1420 {}
N 1920 1030 2000 1030 {}
C {lab_pin.sym} 2000 1030 2 0 {name=l64 sig_type=std_logic lab=GOFF}
T {PRESET SWITCHES} 2140 820 0 0 0.4 0.4 {}
T {MNSPLO, MPSPLO and the other two pairs: 1.5 to 4.2 kohm at tt,
up to 5.7 kohm at ss_hot (vlo, vmid, vhi), long L for low leakage} 2440 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 960 0 0 {name=MPIPLO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1100 0 0 {name=MNIPLO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2140 1030 2200 1030 {}
C {lab_pin.sym} 2140 1030 0 0 {name=l65 sig_type=std_logic lab=PLO}
N 2200 960 2220 960 {}
N 2200 1100 2220 1100 {}
N 2200 960 2200 1030 {}
N 2200 1030 2200 1100 {}
N 2260 900 2260 930 {}
N 2260 990 2260 1030 {}
N 2260 1030 2260 1070 {}
N 2260 1130 2260 1420 {}
N 2260 960 2280 960 {}
N 2280 900 2280 960 {}
N 2260 1100 2280 1100 {}
N 2280 1100 2280 1420 {}
N 2260 1030 2360 1030 {}
C {lab_wire.sym} 2340 1030 0 0 {name=l66 sig_type=std_logic lab=PLOB}
N 2360 1030 2360 1260 {}
N 2360 1260 2500 1260 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1100 0 0 {name=MNSPLO l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1260 0 0 {name=MPSPLO l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2470 1100 2500 1100 {}
C {lab_pin.sym} 2470 1100 0 0 {name=l67 sig_type=std_logic lab=PLO}
N 2540 1130 2540 1230 {}
N 2440 1180 2540 1180 {}
N 2540 1070 2540 1050 {}
C {lab_pin.sym} 2540 1050 0 0 {name=l83 sig_type=std_logic lab=NPRE}
N 2540 1290 2540 1310 {}
N 2540 1310 2660 1310 {}
N 2660 1180 2660 1310 {}
C {lab_pin.sym} 2660 1180 2 0 {name=l68 sig_type=std_logic lab=OUT}
N 2540 1100 2600 1100 {}
C {lab_pin.sym} 2600 1100 2 0 {name=l69 sig_type=std_logic lab=VSS}
N 2540 1260 2600 1260 {}
C {lab_pin.sym} 2600 1260 2 0 {name=l70 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 960 0 0 {name=MPIPMID l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1100 0 0 {name=MNIPMID l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2800 1030 2860 1030 {}
C {lab_pin.sym} 2800 1030 0 0 {name=l71 sig_type=std_logic lab=PMID}
N 2860 960 2880 960 {}
N 2860 1100 2880 1100 {}
N 2860 960 2860 1030 {}
N 2860 1030 2860 1100 {}
N 2920 900 2920 930 {}
N 2920 990 2920 1030 {}
N 2920 1030 2920 1070 {}
N 2920 1130 2920 1420 {}
N 2920 960 2940 960 {}
N 2940 900 2940 960 {}
N 2920 1100 2940 1100 {}
N 2940 1100 2940 1420 {}
N 2920 1030 3020 1030 {}
C {lab_wire.sym} 3000 1030 0 0 {name=l72 sig_type=std_logic lab=PMIDB}
N 3020 1030 3020 1260 {}
N 3020 1260 3160 1260 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 1100 0 0 {name=MNSPMID l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 1260 0 0 {name=MPSPMID l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3130 1100 3160 1100 {}
C {lab_pin.sym} 3130 1100 0 0 {name=l73 sig_type=std_logic lab=PMID}
N 3200 1130 3200 1230 {}
N 3100 1180 3200 1180 {}
N 3200 1070 3200 1050 {}
C {lab_pin.sym} 3200 1050 0 0 {name=l84 sig_type=std_logic lab=NPRE}
N 3200 1290 3200 1310 {}
N 3200 1310 3320 1310 {}
N 3320 1180 3320 1310 {}
C {lab_pin.sym} 3320 1180 2 0 {name=l74 sig_type=std_logic lab=OUT}
N 3200 1100 3260 1100 {}
C {lab_pin.sym} 3260 1100 2 0 {name=l75 sig_type=std_logic lab=VSS}
N 3200 1260 3260 1260 {}
C {lab_pin.sym} 3260 1260 2 0 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 960 0 0 {name=MPIPHI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 1100 0 0 {name=MNIPHI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3460 1030 3520 1030 {}
C {lab_pin.sym} 3460 1030 0 0 {name=l77 sig_type=std_logic lab=PHI}
N 3520 960 3540 960 {}
N 3520 1100 3540 1100 {}
N 3520 960 3520 1030 {}
N 3520 1030 3520 1100 {}
N 3580 900 3580 930 {}
N 3580 990 3580 1030 {}
N 3580 1030 3580 1070 {}
N 3580 1130 3580 1420 {}
N 3580 960 3600 960 {}
N 3600 900 3600 960 {}
N 3580 1100 3600 1100 {}
N 3600 1100 3600 1420 {}
N 3580 1030 3680 1030 {}
C {lab_wire.sym} 3660 1030 0 0 {name=l78 sig_type=std_logic lab=PHIB}
N 3680 1030 3680 1260 {}
N 3680 1260 3820 1260 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 1100 0 0 {name=MNSPHI l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 1260 0 0 {name=MPSPHI l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3790 1100 3820 1100 {}
C {lab_pin.sym} 3790 1100 0 0 {name=l79 sig_type=std_logic lab=PHI}
N 3860 1130 3860 1230 {}
N 3760 1180 3860 1180 {}
N 3860 1070 3860 1050 {}
C {lab_pin.sym} 3860 1050 0 0 {name=l85 sig_type=std_logic lab=NPRE}
N 3860 1290 3860 1310 {}
N 3860 1310 3980 1310 {}
N 3980 1180 3980 1310 {}
C {lab_pin.sym} 3980 1180 2 0 {name=l80 sig_type=std_logic lab=OUT}
N 3860 1100 3920 1100 {}
C {lab_pin.sym} 3920 1100 2 0 {name=l81 sig_type=std_logic lab=VSS}
N 3860 1260 3920 1260 {}
C {lab_pin.sym} 3920 1260 2 0 {name=l82 sig_type=std_logic lab=VDD}
T {MNSPC: shared cascode of the NMOS halves, gate at VDD.
A railed loop takes OUT to VCC, and NPRE then stops
near VDD, so no preset gate sees OUT across its oxide.} 4120 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1100 0 0 {name=MNSPC l=0.25u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 4150 1100 4180 1100 {}
C {lab_pin.sym} 4150 1100 0 0 {name=l86 sig_type=std_logic lab=VDD}
N 4220 1070 4220 1040 {}
C {lab_pin.sym} 4220 1040 2 0 {name=l87 sig_type=std_logic lab=OUT}
N 4220 1130 4220 1160 {}
C {lab_pin.sym} 4220 1160 2 0 {name=l88 sig_type=std_logic lab=NPRE}
N 4220 1100 4280 1100 {}
C {lab_pin.sym} 4280 1100 2 0 {name=l89 sig_type=std_logic lab=VSS}
