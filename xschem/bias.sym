v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 80 -140 80 140 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=EN dir=in}
T {EN} -70 -126 0 0 0.15 0.15 {}
B 5 77.5 -122.5 82.5 -117.5 {name=IB_VCO dir=out}
T {IB_VCO} 70 -126 0 1 0.15 0.15 {}
B 5 77.5 -102.5 82.5 -97.5 {name=IB_BUF dir=out}
T {IB_BUF} 70 -106 0 1 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=IB_DIV dir=out}
T {IB_DIV} 70 -86 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=IB_RET dir=out}
T {IB_RET} 70 -66 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=IB_CP dir=out}
T {IB_CP} 70 -46 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VMID dir=out}
T {VMID} 70 -26 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=VLO dir=out}
T {VLO} 70 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=VHI dir=out}
T {VHI} 70 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=VBVAR dir=out}
T {VBVAR} 70 34 0 1 0.15 0.15 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=VDD dir=inout}
T {VDD} -70 -106 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VSS dir=inout}
T {VSS} -70 -86 0 0 0.15 0.15 {}
T {@symname} -30 145 0 0 0.2 0.2 {}
T {@name} -30 -160 0 0 0.2 0.2 {}
