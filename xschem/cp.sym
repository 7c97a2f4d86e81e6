v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 360 80 360 {}
L 4 -80 -20 -80 360 {}
L 4 80 -20 80 360 {}
B 5 -82.5 7.5 -77.5 12.5 {name=UP dir=in}
L 4 -80 10 -70 10 {}
T {UP} -66 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=UPB dir=in}
L 4 -80 30 -70 30 {}
T {UPB} -66 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=DN dir=in}
L 4 -80 50 -70 50 {}
T {DN} -66 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=DNB dir=in}
L 4 -80 70 -70 70 {}
T {DNB} -66 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=GATE dir=in}
L 4 -80 90 -70 90 {}
T {GATE} -66 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=OFFEN dir=in}
L 4 -80 110 -70 110 {}
T {OFFEN} -66 104 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=T0 dir=in}
L 4 -80 130 -70 130 {}
T {T0} -66 124 0 0 0.15 0.15 {}
B 5 -82.5 147.5 -77.5 152.5 {name=T1 dir=in}
L 4 -80 150 -70 150 {}
T {T1} -66 144 0 0 0.15 0.15 {}
B 5 -82.5 167.5 -77.5 172.5 {name=T2 dir=in}
L 4 -80 170 -70 170 {}
T {T2} -66 164 0 0 0.15 0.15 {}
B 5 -82.5 187.5 -77.5 192.5 {name=T3 dir=in}
L 4 -80 190 -70 190 {}
T {T3} -66 184 0 0 0.15 0.15 {}
B 5 -82.5 207.5 -77.5 212.5 {name=PLO dir=in}
L 4 -80 210 -70 210 {}
T {PLO} -66 204 0 0 0.15 0.15 {}
B 5 -82.5 227.5 -77.5 232.5 {name=PMID dir=in}
L 4 -80 230 -70 230 {}
T {PMID} -66 224 0 0 0.15 0.15 {}
B 5 -82.5 247.5 -77.5 252.5 {name=PHI dir=in}
L 4 -80 250 -70 250 {}
T {PHI} -66 244 0 0 0.15 0.15 {}
B 5 -82.5 267.5 -77.5 272.5 {name=VLO dir=in}
L 4 -80 270 -70 270 {}
T {VLO} -66 264 0 0 0.15 0.15 {}
B 5 -82.5 287.5 -77.5 292.5 {name=VMID dir=in}
L 4 -80 290 -70 290 {}
T {VMID} -66 284 0 0 0.15 0.15 {}
B 5 -82.5 307.5 -77.5 312.5 {name=VHI dir=in}
L 4 -80 310 -70 310 {}
T {VHI} -66 304 0 0 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=OUT dir=inout}
T {OUT} 66 4 0 1 0.15 0.15 {}
B 5 -82.5 327.5 -77.5 332.5 {name=IB dir=in}
L 4 -80 330 -70 330 {}
T {IB} -66 324 0 0 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=VCC dir=inout}
T {VCC} 66 24 0 1 0.15 0.15 {}
B 5 77.5 47.5 82.5 52.5 {name=VDD dir=inout}
T {VDD} 66 44 0 1 0.15 0.15 {}
B 5 77.5 67.5 82.5 72.5 {name=VSS dir=inout}
T {VSS} 66 64 0 1 0.15 0.15 {}
T {@symname} -30 -40 0 0 0.2 0.2 {}
T {@name} -30 365 0 0 0.2 0.2 {}
