v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 100 -60 2 0 {name=p1 lab=P}
C {iopin.sym} 1000 -60 0 0 {name=p2 lab=N}
C {iopin.sym} 100 200 2 0 {name=p3 lab=CT}
C {iopin.sym} 100 420 2 0 {name=p4 lab=VSS}
C {ind.sym} 300 0 0 0 {name=L1 value=0.8n m=1}
T {half winding, 1.6 nH across} 360 -10 0 0 0.2 0.2 {}
C {res.sym} 300 100 0 0 {name=R1 value="1.08 tc1=3.9e-3" m=1}
T {copper loss, Q 11 at 2.46 GHz} 420 95 0 0 0.2 0.2 {}
C {ind.sym} 700 0 0 0 {name=L2 value=0.8n m=1}
T {half winding} 590 10 0 0 0.2 0.2 {}
C {res.sym} 700 100 0 0 {name=R2 value="1.08 tc1=3.9e-3" m=1}
T {copper loss} 590 120 0 0 0.2 0.2 {}
C {capa.sym} 200 0 0 0 {name=C1 value=60f m=1}
T {oxide under the turns} 40 -10 0 0 0.2 0.2 {}
C {res.sym} 200 100 0 0 {name=R3 value=400 m=1}
T {substrate} 100 90 0 0 0.2 0.2 {}
C {capa.sym} 900 0 0 0 {name=C2 value=60f m=1}
T {oxide under the turns} 950 -10 0 0 0.2 0.2 {}
C {res.sym} 900 100 0 0 {name=R4 value=400 m=1}
T {substrate} 950 90 0 0 0.2 0.2 {}
C {capa.sym} 500 260 0 0 {name=C3 value=40f m=1}
T {oxide at the tap} 550 245 0 0 0.2 0.2 {}
C {res.sym} 500 360 0 0 {name=R5 value=400 m=1}
T {substrate} 550 355 0 0 0.2 0.2 {}
N 100 -60 200 -60 {}
N 200 -60 300 -60 {}
N 300 -60 300 -30 {}
N 200 -60 200 -30 {}
N 300 30 300 70 {}
N 200 30 200 70 {}
N 200 130 200 150 {}
N 700 -60 800 -60 {}
N 800 -60 900 -60 {}
N 900 -60 1000 -60 {}
N 700 -60 700 -30 {}
N 900 -60 900 -30 {}
N 700 30 700 70 {}
N 900 30 900 70 {}
N 900 130 900 150 {}
N 100 200 300 200 {}
N 300 200 500 200 {}
N 500 200 700 200 {}
N 300 130 300 200 {}
N 700 130 700 200 {}
N 500 200 500 230 {}
N 500 290 500 330 {}
N 500 390 500 420 {}
N 100 420 500 420 {}
C {lab_wire.sym} 300 50 0 0 {name=l1 sig_type=std_logic lab=np}
C {lab_wire.sym} 700 50 0 0 {name=l2 sig_type=std_logic lab=nn}
C {lab_wire.sym} 200 50 0 0 {name=l3 sig_type=std_logic lab=sp}
C {lab_wire.sym} 900 50 0 0 {name=l4 sig_type=std_logic lab=sn}
C {lab_wire.sym} 500 310 0 0 {name=l5 sig_type=std_logic lab=sc}
C {lab_pin.sym} 200 150 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 150 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {The PDK has no inductor model, so this cell alone is built of plain L, R and C elements.} 100 480 0 0 0.3 0.3 {}
T {Series resistance carries copper's temperature coefficient (tc1 3.9e-3 per K).} 100 520 0 0 0.3 0.3 {}
