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
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
T {INP} -75 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INN dir=in}
T {INN} -75 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN dir=in}
T {EN} -75 -6 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=CLKOUT dir=out}
T {CLKOUT} 75 -46 0 1 0.15 0.15 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VDD dir=inout}
T {VDD} -30 -55 0 0 0.15 0.15 {}
B 5 17.5 57.5 22.5 62.5 {name=VSS dir=inout}
T {VSS} 10 40 0 0 0.15 0.15 {}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} -30 10 0 0 0.2 0.2 {}
