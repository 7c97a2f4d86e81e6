v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 100 0 2 0 {name=p1 lab=CP}
C {iopin.sym} 880 0 0 0 {name=p2 lab=VCTRL}
C {iopin.sym} 100 260 2 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 80 0 0 {name=R1 w=1e-6 l=18.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 200 180 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=108 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 340 190 0 0 {name=CNZ model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 440 60 0 0 {name=C2 model=cap_cmim w=29.4e-6 l=29.4e-6 m=5 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 600 0 3 0 {name=R3 w=1e-6 l=9.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 760 60 0 0 {name=C3 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
N 100 0 200 0 {}
N 200 0 440 0 {}
N 440 0 570 0 {}
N 200 0 200 50 {}
N 200 110 200 130 {}
N 200 130 200 150 {}
N 200 130 340 130 {}
N 340 130 340 160 {}
N 440 0 440 30 {}
N 630 0 760 0 {}
N 760 0 880 0 {}
N 760 0 760 30 {}
N 100 260 200 260 {}
N 200 260 340 260 {}
N 340 260 440 260 {}
N 440 260 760 260 {}
N 200 210 200 260 {}
N 340 220 340 260 {}
N 440 90 440 260 {}
N 760 90 760 260 {}
C {lab_wire.sym} 290 130 0 0 {name=l1 sig_type=std_logic lab=NZ}
T {R1 4.9 kohm (260 ohm/sq x 18.6 sq + 70 ohm heads): 2.0 MHz at 400 uA and 100 MHz/V} 100 300 0 0 0.2 0.2 {}
T {C1 146 pF, 108 units of 1.355 pF: zero at 222 kHz keeps peaking under 2 dB with the port} 100 325 0 0 0.2 0.2 {}
T {CNZ wire load on NZ, a cparasitic estimate} 100 350 0 0 0.2 0.2 {}
T {C2 6.5 pF, 5 units of 1.30 pF: pole near 3 MHz holds the modulator's jitter} 100 375 0 0 0.2 0.2 {}
T {R3 2.5 kohm (9.1 sq): with C3 and the port's 2.7 pF behind 2.7 kohm, pole at 18 MHz} 100 400 0 0 0.2 0.2 {}
T {C3 1.0 pF: a larger R3 C3 would stack on the port's pole and cost phase margin} 100 425 0 0 0.2 0.2 {}
