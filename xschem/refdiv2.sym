v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=REFIN dir=in}
T {REFIN} -75 -76 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=EN dir=in}
T {EN} -75 -56 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=PS0 dir=in}
T {PS0} -75 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=PS1 dir=in}
T {PS1} -75 -16 0 0 0.15 0.15 {}
B 5 77.5 -72.5 82.5 -67.5 {name=PH0 dir=out}
T {PH0} 75 -76 0 1 0.15 0.15 {}
B 5 77.5 -52.5 82.5 -47.5 {name=PH90 dir=out}
T {PH90} 75 -56 0 1 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=PH180 dir=out}
T {PH180} 75 -36 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=PH270 dir=out}
T {PH270} 75 -16 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=GATE dir=out}
T {GATE} 75 4 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=STB dir=out}
T {STB} 75 24 0 1 0.15 0.15 {}
B 5 -22.5 -92.5 -17.5 -87.5 {name=VDD dir=inout}
T {VDD} -30 -85 0 0 0.15 0.15 {}
B 5 17.5 87.5 22.5 92.5 {name=VSS dir=inout}
T {VSS} 10 70 0 0 0.15 0.15 {}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} -30 10 0 0 0.2 0.2 {}
