v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 100 80 100 {}
L 4 -80 -20 -80 100 {}
L 4 80 -20 80 100 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CKP dir=in}
T {CKP} -75 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=CKN dir=in}
T {CKN} -75 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=DP dir=in}
T {DP} -75 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=DN dir=in}
T {DN} -75 54 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=QP dir=out}
T {QP} 75 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=QN dir=out}
T {QN} 75 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=IB_RET dir=inout}
T {IB_RET} 75 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=VDD dir=inout}
T {VDD} 75 54 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=VSS dir=inout}
T {VSS} 75 74 0 1 0.15 0.15 {}
T {@symname} -30 105 0 0 0.2 0.2 {}
T {@name} -30 -40 0 0 0.2 0.2 {}
