v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 80 80 80 {}
L 4 -80 -20 -80 80 {}
L 4 80 -20 80 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CK dir=in}
T {CK} -75 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=P dir=in}
T {P} -75 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=MODIN dir=in}
T {MODIN} -75 34 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
T {OUT} 75 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=MODOUT dir=out}
T {MODOUT} 75 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=VDD dir=inout}
T {VDD} 75 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=VSS dir=inout}
T {VSS} 75 54 0 1 0.15 0.15 {}
T {@symname} -30 85 0 0 0.2 0.2 {}
T {@name} -30 -40 0 0 0.2 0.2 {}
