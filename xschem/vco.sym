v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -150 80 -150 {}
L 4 -80 150 80 150 {}
L 4 -80 -150 -80 150 {}
L 4 80 -150 80 150 {}
B 5 -82.5 -132.5 -77.5 -127.5 {name=VCTRL dir=in}
T {VCTRL} -70 -136 0 0 0.15 0.15 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=B3 dir=in}
T {B3} -70 -116 0 0 0.15 0.15 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=B2 dir=in}
T {B2} -70 -96 0 0 0.15 0.15 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=B1 dir=in}
T {B1} -70 -76 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=B0 dir=in}
T {B0} -70 -56 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=EN dir=in}
T {EN} -70 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=IB_VCO dir=in}
T {IB_VCO} -70 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VBVAR dir=in}
T {VBVAR} -70 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=TP dir=inout}
T {TP} -70 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=TN dir=inout}
T {TN} -70 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=VCC dir=inout}
T {VCC} -70 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=VDD dir=inout}
T {VDD} -70 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=VSS dir=inout}
T {VSS} -70 104 0 0 0.15 0.15 {}
T {@symname} -30 155 0 0 0.2 0.2 {}
T {@name} -30 -170 0 0 0.2 0.2 {}
