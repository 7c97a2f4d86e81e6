v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=P dir=inout}
T {P} -70 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=N dir=inout}
T {N} -70 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CT dir=inout}
T {CT} -70 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
T {VSS} -70 14 0 0 0.15 0.15 {}
T {@symname} -30 65 0 0 0.2 0.2 {}
T {@name} -30 -80 0 0 0.2 0.2 {}
