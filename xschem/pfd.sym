v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 140 80 140 {}
L 4 -80 -20 -80 140 {}
L 4 80 -20 80 140 {}
B 5 -82.5 7.5 -77.5 12.5 {name=REF dir=in}
L 4 -80 10 -70 10 {}
T {REF} -66 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=DIV dir=in}
L 4 -80 30 -70 30 {}
T {DIV} -66 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=HOLD dir=in}
L 4 -80 50 -70 50 {}
T {HOLD} -66 44 0 0 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=UP dir=out}
T {UP} 66 4 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=UPB dir=out}
T {UPB} 66 24 0 1 0.15 0.15 {}
B 5 77.5 47.5 82.5 52.5 {name=DN dir=out}
T {DN} 66 44 0 1 0.15 0.15 {}
B 5 77.5 67.5 82.5 72.5 {name=DNB dir=out}
T {DNB} 66 64 0 1 0.15 0.15 {}
B 5 77.5 87.5 82.5 92.5 {name=VDD dir=inout}
T {VDD} 66 84 0 1 0.15 0.15 {}
B 5 77.5 107.5 82.5 112.5 {name=VSS dir=inout}
T {VSS} 66 104 0 1 0.15 0.15 {}
T {@symname} -30 -40 0 0 0.2 0.2 {}
T {@name} -30 145 0 0 0.2 0.2 {}
