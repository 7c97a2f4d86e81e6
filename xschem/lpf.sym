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
B 5 77.5 7.5 82.5 12.5 {name=CP dir=inout}
T {CP} 66 4 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=VCTRL dir=inout}
T {VCTRL} 66 24 0 1 0.15 0.15 {}
B 5 77.5 47.5 82.5 52.5 {name=VSS dir=inout}
T {VSS} 66 44 0 1 0.15 0.15 {}
T {@symname} -30 -40 0 0 0.2 0.2 {}
T {@name} -30 85 0 0 0.2 0.2 {}
