v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 -80 110 80 110 {}
L 4 -80 -110 -80 110 {}
L 4 80 -110 80 110 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=TP dir=in}
T {TP} -70 -96 0 0 0.15 0.15 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=TN dir=in}
T {TN} -70 -76 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=IB_BUF dir=in}
T {IB_BUF} -70 -56 0 0 0.15 0.15 {}
B 5 77.5 -92.5 82.5 -87.5 {name=DIVP dir=out}
T {DIVP} 70 -96 0 1 0.15 0.15 {}
B 5 77.5 -72.5 82.5 -67.5 {name=DIVN dir=out}
T {DIVN} 70 -76 0 1 0.15 0.15 {}
B 5 77.5 -52.5 82.5 -47.5 {name=OUTP dir=out}
T {OUTP} 70 -56 0 1 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=OUTN dir=out}
T {OUTN} 70 -36 0 1 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VDD dir=inout}
T {VDD} -70 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VSS dir=inout}
T {VSS} -70 -16 0 0 0.15 0.15 {}
T {@symname} -30 115 0 0 0.2 0.2 {}
T {@name} -30 -130 0 0 0.2 0.2 {}
