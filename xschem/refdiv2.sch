v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Junction areas are left at 0, so the kit MOS model computes as, ad, ps and pd from w and ng (pre-layout).} 80 -820 0 0 0.25 0.25 {}
T {Wire loads are cparasitic estimates, 1 to 5 fF by route length.} 80 -790 0 0 0.25 0.25 {}
T {RECEIVER} 80 -720 0 0 0.4 0.4 {}
T {XR is biased at the trip point of a replica inverter, not by feedback from YR, so a sine is squared at its mean for any vdd/2 offset of the trip point.} 80 -670 0 0 0.25 0.25 {}
T {replica: same as the receiver} 180 -500 0 0 0.2 0.2 {}
T {replica decoupling} 440 -225 0 0 0.2 0.2 {}
T {bias: 20 k, settles in 14 ns} 760 -390 0 0 0.2 0.2 {}
T {coupling: 0.34 pF} 215 -45 0 0 0.2 0.2 {}
T {halves the swing, so XR stays inside the rails} 300 250 0 0 0.2 0.2 {}
T {receiver} 880 250 0 0 0.2 0.2 {}
T {Schmitt: about 0.1 V each side, holds R when REFIN is idle} 1160 250 0 0 0.2 0.2 {}
T {master clock} 1620 250 0 0 0.2 0.2 {}
T {MASTER LATCH} 600 290 0 0 0.4 0.4 {}
T {Cross-coupled pair set through an nmos stack while RB is high. The master copies the slave
and the slave takes the inverse of the master. The latch nodes are the phase ports.} 600 330 0 0 0.25 0.25 {}
T {keeper: the pmos sets the rise of each phase} 900 980 0 0 0.2 0.2 {}
T {data: overpowers the 4 um keeper pmos} 1160 1000 0 0 0.2 0.2 {}
T {EN low: pair unpowered, both sides pulled low} 1560 980 0 0 0.2 0.2 {}
T {SLAVE LATCH} 2200 290 0 0 0.4 0.4 {}
T {Same as the master, set while R is high.} 2200 330 0 0 0.25 0.25 {}
T {narrow: delays the slave by the RB inverter} 2760 980 0 0 0.2 0.2 {}
T {PHASE SELECT} 80 1130 0 0 0.4 0.4 {}
T {Transmission-gate tree on the latch nodes. PS0 picks the master or the slave and PS1 the polarity.} 80 1170 0 0 0.25 0.25 {}
T {TG 2 / 4 um: drives only the delay resistor} 1100 1640 0 0 0.2 0.2 {}
T {GATE DELAY AND BUFFER} 80 1880 0 0 0.4 0.4 {}
T {The window is delayed by about 0.85 ns at tt, so that the centre of the offset current meets that of the
mean pump pulse, which the PFD starts about 0.3 ns after PH0. An RC of kit passives sets the delay, because
it spreads less over the corners than a gate chain (1.6 against 2.0 from ff_cold to ss_hot) and delays both
edges alike.} 80 1920 0 0 0.25 0.25 {}
T {delay: 20 k} 1360 1876 0 0 0.2 0.2 {}
T {delay: 27 fF, beside the resistor's and the inverter's own} 1400 2140 0 0 0.2 0.2 {}
T {trip point a little under vdd/2, which widens the window back to half a period} 1660 2160 0 0 0.2 0.2 {}
T {buffer: pump offset logic and 20 fF of wire} 1960 2180 0 0 0.2 0.2 {}
T {STROBE} 80 2300 0 0 0.4 0.4 {}
T {PH90 through an RC and two inverters. STB rises about
0.9 ns after PH90 (3.4 ns after PH0 at tt). Both ends of its
window move with the PFD's DN latency and reset, so the
delay is set to the window's centre at each corner.} 80 2340 0 0 0.25 0.25 {}
T {delay: 20 k} 615 2436 0 0 0.2 0.2 {}
T {delay: 35 fF} 680 2700 0 0 0.2 0.2 {}
T {lock detector clock} 1240 2700 0 0 0.2 0.2 {}
N 240 -460 320 -460 {lab=VDD}
N 320 -460 340 -460 {lab=VDD}
N 320 -460 320 -430 {lab=VDD}
N 320 -400 340 -400 {lab=VDD}
N 340 -460 340 -400 {lab=VDD}
N 280 -400 280 -350 {lab=VM}
N 280 -350 280 -300 {lab=VM}
N 280 -350 320 -350 {lab=VM}
N 320 -370 320 -350 {lab=VM}
N 320 -350 320 -330 {lab=VM}
N 320 -350 480 -350 {lab=VM}
N 480 -350 620 -350 {lab=VM}
N 620 -350 740 -350 {lab=VM}
N 740 -350 740 -320 {lab=VM}
N 480 -350 480 -320 {lab=VM}
N 620 -350 620 -320 {lab=VM}
N 320 -270 320 -240 {lab=VSS}
N 320 -300 340 -300 {lab=VSS}
N 340 -300 340 -240 {lab=VSS}
N 480 -260 480 -240 {lab=VSS}
N 620 -260 620 -240 {lab=VSS}
N 240 -240 320 -240 {lab=VSS}
N 320 -240 340 -240 {lab=VSS}
N 340 -240 480 -240 {lab=VSS}
N 480 -240 620 -240 {lab=VSS}
N 740 -260 740 50 {lab=XR}
N 80 -10 200 -10 {lab=REFIN}
N 200 50 330 50 {lab=XR}
N 330 50 480 50 {lab=XR}
N 480 50 740 50 {lab=XR}
N 740 50 880 50 {lab=XR}
N 330 50 330 80 {lab=XR}
N 330 140 330 230 {lab=VSS}
N 480 50 480 80 {lab=XR}
N 480 140 480 230 {lab=VSS}
N 920 -130 920 -30 {lab=VDD}
N 920 0 940 0 {lab=VDD}
N 940 -130 940 0 {lab=VDD}
N 880 0 880 50 {lab=XR}
N 880 50 880 100 {lab=XR}
N 920 30 920 50 {lab=YR}
N 920 50 920 70 {lab=YR}
N 920 130 920 230 {lab=VSS}
N 920 100 940 100 {lab=VSS}
N 940 100 940 230 {lab=VSS}
N 920 50 1060 50 {lab=YR}
N 1060 50 1180 50 {lab=YR}
N 1060 50 1060 80 {lab=YR}
N 1060 140 1060 230 {lab=VSS}
N 1180 -80 1180 0 {lab=YR}
N 1180 0 1180 50 {lab=YR}
N 1180 50 1180 100 {lab=YR}
N 1180 100 1180 180 {lab=YR}
N 1220 -130 1220 -110 {lab=VDD}
N 1220 -80 1240 -80 {lab=VDD}
N 1240 -130 1240 -80 {lab=VDD}
N 1220 0 1240 0 {lab=VDD}
N 1240 -80 1240 0 {lab=VDD}
N 1220 -50 1220 -40 {lab=ZP}
N 1220 -40 1220 -30 {lab=ZP}
N 1220 -40 1380 -40 {lab=ZP}
N 1220 30 1220 50 {lab=R}
N 1220 50 1220 70 {lab=R}
N 1220 50 1340 50 {lab=R}
N 1220 130 1220 140 {lab=ZN}
N 1220 140 1220 150 {lab=ZN}
N 1220 140 1380 140 {lab=ZN}
N 1220 210 1220 230 {lab=VSS}
N 1220 180 1240 180 {lab=VSS}
N 1240 180 1240 230 {lab=VSS}
N 1220 100 1240 100 {lab=VSS}
N 1240 100 1240 180 {lab=VSS}
N 1340 -10 1340 50 {lab=R}
N 1340 50 1340 110 {lab=R}
N 1380 -10 1400 -10 {lab=VDD}
N 1400 -130 1400 -10 {lab=VDD}
N 1380 110 1400 110 {lab=VSS}
N 1400 110 1400 230 {lab=VSS}
N 1380 20 1380 30 {lab=VSS}
N 1380 70 1380 80 {lab=VDD}
N 1340 50 1500 50 {lab=R}
N 1500 50 1620 50 {lab=R}
N 1500 50 1500 80 {lab=R}
N 1500 140 1500 230 {lab=VSS}
N 1660 -130 1660 -30 {lab=VDD}
N 1660 0 1680 0 {lab=VDD}
N 1680 -130 1680 0 {lab=VDD}
N 1620 0 1620 50 {lab=R}
N 1620 50 1620 100 {lab=R}
N 1660 30 1660 50 {lab=RB}
N 1660 50 1660 70 {lab=RB}
N 1660 130 1660 230 {lab=VSS}
N 1660 100 1680 100 {lab=VSS}
N 1680 100 1680 230 {lab=VSS}
N 1660 50 1800 50 {lab=RB}
N 1800 50 1800 80 {lab=RB}
N 1800 140 1800 230 {lab=VSS}
N 860 -130 920 -130 {lab=VDD}
N 920 -130 940 -130 {lab=VDD}
N 940 -130 1220 -130 {lab=VDD}
N 1220 -130 1240 -130 {lab=VDD}
N 1240 -130 1400 -130 {lab=VDD}
N 1400 -130 1660 -130 {lab=VDD}
N 1660 -130 1680 -130 {lab=VDD}
N 280 230 330 230 {lab=VSS}
N 330 230 480 230 {lab=VSS}
N 480 230 920 230 {lab=VSS}
N 920 230 940 230 {lab=VSS}
N 940 230 1060 230 {lab=VSS}
N 1060 230 1220 230 {lab=VSS}
N 1220 230 1240 230 {lab=VSS}
N 1240 230 1400 230 {lab=VSS}
N 1400 230 1500 230 {lab=VSS}
N 1500 230 1660 230 {lab=VSS}
N 1660 230 1680 230 {lab=VSS}
N 1680 230 1800 230 {lab=VSS}
N 80 650 180 650 {lab=EN}
N 180 600 180 650 {lab=EN}
N 180 650 180 700 {lab=EN}
N 220 420 220 570 {lab=VDD}
N 220 600 240 600 {lab=VDD}
N 240 420 240 600 {lab=VDD}
N 220 630 220 650 {lab=ENB}
N 220 650 220 670 {lab=ENB}
N 220 730 220 960 {lab=VSS}
N 220 700 240 700 {lab=VSS}
N 240 700 240 960 {lab=VSS}
N 220 650 360 650 {lab=ENB}
N 360 650 360 680 {lab=ENB}
N 360 740 360 960 {lab=VSS}
N 600 650 660 650 {lab=PH90}
N 660 650 660 680 {lab=PH90}
N 660 740 660 960 {lab=VSS}
N 660 650 820 650 {lab=PH90}
N 820 650 820 700 {lab=PH90}
N 820 760 820 960 {lab=VSS}
N 820 730 840 730 {lab=VSS}
N 840 730 840 960 {lab=VSS}
N 820 650 1000 650 {lab=PH90}
N 1000 620 1000 650 {lab=PH90}
N 1000 650 1000 700 {lab=PH90}
N 1040 590 1040 670 {lab=PH270}
N 1040 670 1040 730 {lab=PH270}
N 1000 590 980 590 {lab=VDD}
N 980 420 980 590 {lab=VDD}
N 1000 760 1000 960 {lab=VSS}
N 980 730 1000 730 {lab=VSS}
N 980 730 980 960 {lab=VSS}
N 1000 530 1000 560 {lab=MH}
N 1000 530 1260 530 {lab=MH}
N 1260 510 1260 530 {lab=MH}
N 1260 530 1380 530 {lab=MH}
N 1380 530 1520 530 {lab=MH}
N 1520 530 1520 560 {lab=MH}
N 1260 420 1260 450 {lab=VDD}
N 1260 480 1280 480 {lab=VDD}
N 1280 420 1280 480 {lab=VDD}
N 1380 530 1380 560 {lab=MH}
N 1520 620 1520 670 {lab=PH270}
N 1520 670 1520 700 {lab=PH270}
N 1480 590 1480 650 {lab=PH90}
N 1480 650 1480 730 {lab=PH90}
N 1520 590 1540 590 {lab=VDD}
N 1540 420 1540 590 {lab=VDD}
N 1520 760 1520 960 {lab=VSS}
N 1520 730 1540 730 {lab=VSS}
N 1540 730 1540 960 {lab=VSS}
N 1000 650 1160 650 {lab=PH90}
N 1160 650 1480 650 {lab=PH90}
N 1040 670 1360 670 {lab=PH270}
N 1360 670 1520 670 {lab=PH270}
N 1160 650 1160 730 {lab=PH90}
N 1160 760 1180 760 {lab=VSS}
N 1180 760 1180 805 {lab=VSS}
N 1360 670 1360 730 {lab=PH270}
N 1360 760 1340 760 {lab=VSS}
N 1340 760 1340 805 {lab=VSS}
N 1160 790 1160 840 {lab=MC}
N 1160 840 1260 840 {lab=MC}
N 1260 840 1360 840 {lab=MC}
N 1360 840 1360 790 {lab=MC}
N 1360 840 1420 840 {lab=MC}
N 1420 840 1420 870 {lab=MC}
N 1420 930 1420 960 {lab=VSS}
N 1260 840 1260 870 {lab=MC}
N 1260 930 1260 960 {lab=VSS}
N 1260 900 1280 900 {lab=VSS}
N 1280 900 1280 960 {lab=VSS}
N 1520 670 1700 670 {lab=PH270}
N 1700 670 1700 700 {lab=PH270}
N 1700 760 1700 960 {lab=VSS}
N 1700 730 1680 730 {lab=VSS}
N 1680 730 1680 960 {lab=VSS}
N 1700 670 1860 670 {lab=PH270}
N 1860 670 1860 700 {lab=PH270}
N 1860 760 1860 960 {lab=VSS}
N 1860 670 1940 670 {lab=PH270}
N 2200 650 2260 650 {lab=PH0}
N 2260 650 2260 680 {lab=PH0}
N 2260 740 2260 960 {lab=VSS}
N 2260 650 2420 650 {lab=PH0}
N 2420 650 2420 700 {lab=PH0}
N 2420 760 2420 960 {lab=VSS}
N 2420 730 2440 730 {lab=VSS}
N 2440 730 2440 960 {lab=VSS}
N 2420 650 2600 650 {lab=PH0}
N 2600 620 2600 650 {lab=PH0}
N 2600 650 2600 700 {lab=PH0}
N 2640 590 2640 670 {lab=PH180}
N 2640 670 2640 730 {lab=PH180}
N 2600 590 2580 590 {lab=VDD}
N 2580 420 2580 590 {lab=VDD}
N 2600 760 2600 960 {lab=VSS}
N 2580 730 2600 730 {lab=VSS}
N 2580 730 2580 960 {lab=VSS}
N 2600 530 2600 560 {lab=SH}
N 2600 530 2860 530 {lab=SH}
N 2860 510 2860 530 {lab=SH}
N 2860 530 2980 530 {lab=SH}
N 2980 530 3120 530 {lab=SH}
N 3120 530 3120 560 {lab=SH}
N 2860 420 2860 450 {lab=VDD}
N 2860 480 2880 480 {lab=VDD}
N 2880 420 2880 480 {lab=VDD}
N 2980 530 2980 560 {lab=SH}
N 3120 620 3120 670 {lab=PH180}
N 3120 670 3120 700 {lab=PH180}
N 3080 590 3080 650 {lab=PH0}
N 3080 650 3080 730 {lab=PH0}
N 3120 590 3140 590 {lab=VDD}
N 3140 420 3140 590 {lab=VDD}
N 3120 760 3120 960 {lab=VSS}
N 3120 730 3140 730 {lab=VSS}
N 3140 730 3140 960 {lab=VSS}
N 2600 650 2760 650 {lab=PH0}
N 2760 650 3080 650 {lab=PH0}
N 2640 670 2960 670 {lab=PH180}
N 2960 670 3120 670 {lab=PH180}
N 2760 650 2760 730 {lab=PH0}
N 2760 760 2780 760 {lab=VSS}
N 2780 760 2780 805 {lab=VSS}
N 2960 670 2960 730 {lab=PH180}
N 2960 760 2940 760 {lab=VSS}
N 2940 760 2940 805 {lab=VSS}
N 2760 790 2760 840 {lab=SC}
N 2760 840 2860 840 {lab=SC}
N 2860 840 2960 840 {lab=SC}
N 2960 840 2960 790 {lab=SC}
N 2960 840 3020 840 {lab=SC}
N 3020 840 3020 870 {lab=SC}
N 3020 930 3020 960 {lab=VSS}
N 2860 840 2860 870 {lab=SC}
N 2860 930 2860 960 {lab=VSS}
N 2860 900 2880 900 {lab=VSS}
N 2880 900 2880 960 {lab=VSS}
N 3120 670 3300 670 {lab=PH180}
N 3300 670 3300 700 {lab=PH180}
N 3300 760 3300 960 {lab=VSS}
N 3300 730 3280 730 {lab=VSS}
N 3280 730 3280 960 {lab=VSS}
N 3300 670 3460 670 {lab=PH180}
N 3460 670 3460 700 {lab=PH180}
N 3460 760 3460 960 {lab=VSS}
N 3460 670 3540 670 {lab=PH180}
N 160 420 220 420 {lab=VDD}
N 220 420 240 420 {lab=VDD}
N 240 420 980 420 {lab=VDD}
N 980 420 1260 420 {lab=VDD}
N 1260 420 1280 420 {lab=VDD}
N 1280 420 1540 420 {lab=VDD}
N 1540 420 2580 420 {lab=VDD}
N 2580 420 2860 420 {lab=VDD}
N 2860 420 2880 420 {lab=VDD}
N 2880 420 3140 420 {lab=VDD}
N 160 960 220 960 {lab=VSS}
N 220 960 240 960 {lab=VSS}
N 240 960 360 960 {lab=VSS}
N 360 960 660 960 {lab=VSS}
N 660 960 820 960 {lab=VSS}
N 820 960 840 960 {lab=VSS}
N 840 960 980 960 {lab=VSS}
N 980 960 1000 960 {lab=VSS}
N 1000 960 1260 960 {lab=VSS}
N 1260 960 1280 960 {lab=VSS}
N 1280 960 1420 960 {lab=VSS}
N 1420 960 1520 960 {lab=VSS}
N 1520 960 1540 960 {lab=VSS}
N 1540 960 1680 960 {lab=VSS}
N 1680 960 1700 960 {lab=VSS}
N 1700 960 1860 960 {lab=VSS}
N 1860 960 2260 960 {lab=VSS}
N 2260 960 2420 960 {lab=VSS}
N 2420 960 2440 960 {lab=VSS}
N 2440 960 2580 960 {lab=VSS}
N 2580 960 2600 960 {lab=VSS}
N 2600 960 2860 960 {lab=VSS}
N 2860 960 2880 960 {lab=VSS}
N 2880 960 3020 960 {lab=VSS}
N 3020 960 3120 960 {lab=VSS}
N 3120 960 3140 960 {lab=VSS}
N 3140 960 3280 960 {lab=VSS}
N 3280 960 3300 960 {lab=VSS}
N 3300 960 3460 960 {lab=VSS}
N 80 1380 180 1380 {lab=PS0}
N 180 1330 180 1380 {lab=PS0}
N 180 1380 180 1430 {lab=PS0}
N 220 1260 220 1300 {lab=VDD}
N 220 1330 240 1330 {lab=VDD}
N 240 1260 240 1330 {lab=VDD}
N 220 1360 220 1380 {lab=PS0B}
N 220 1380 220 1400 {lab=PS0B}
N 220 1460 220 1500 {lab=VSS}
N 220 1430 240 1430 {lab=VSS}
N 240 1430 240 1500 {lab=VSS}
N 220 1380 340 1380 {lab=PS0B}
N 340 1380 340 1410 {lab=PS0B}
N 340 1470 340 1500 {lab=VSS}
N 160 1260 220 1260 {lab=VDD}
N 220 1260 240 1260 {lab=VDD}
N 160 1500 220 1500 {lab=VSS}
N 220 1500 240 1500 {lab=VSS}
N 240 1500 340 1500 {lab=VSS}
N 80 1680 180 1680 {lab=PS1}
N 180 1630 180 1680 {lab=PS1}
N 180 1680 180 1730 {lab=PS1}
N 220 1560 220 1600 {lab=VDD}
N 220 1630 240 1630 {lab=VDD}
N 240 1560 240 1630 {lab=VDD}
N 220 1660 220 1680 {lab=PS1B}
N 220 1680 220 1700 {lab=PS1B}
N 220 1760 220 1800 {lab=VSS}
N 220 1730 240 1730 {lab=VSS}
N 240 1730 240 1800 {lab=VSS}
N 220 1680 340 1680 {lab=PS1B}
N 340 1680 340 1710 {lab=PS1B}
N 340 1770 340 1800 {lab=VSS}
N 160 1560 220 1560 {lab=VDD}
N 220 1560 240 1560 {lab=VDD}
N 160 1800 220 1800 {lab=VSS}
N 220 1800 240 1800 {lab=VSS}
N 240 1800 340 1800 {lab=VSS}
N 680 1290 680 1330 {lab=PH0}
N 580 1350 580 1330 {lab=PH0}
N 580 1330 680 1330 {lab=PH0}
N 680 1330 780 1330 {lab=PH0}
N 780 1330 780 1350 {lab=PH0}
N 580 1410 580 1430 {lab=LO}
N 580 1430 680 1430 {lab=LO}
N 680 1430 780 1430 {lab=LO}
N 780 1410 780 1430 {lab=LO}
N 680 1430 680 1480 {lab=LO}
N 580 1380 560 1380 {lab=VSS}
N 560 1380 560 1425 {lab=VSS}
N 780 1380 800 1380 {lab=VDD}
N 800 1380 800 1335 {lab=VDD}
N 1120 1290 1120 1330 {lab=PH90}
N 1020 1350 1020 1330 {lab=PH90}
N 1020 1330 1120 1330 {lab=PH90}
N 1120 1330 1220 1330 {lab=PH90}
N 1220 1330 1220 1350 {lab=PH90}
N 1020 1410 1020 1430 {lab=LO}
N 1020 1430 1120 1430 {lab=LO}
N 1120 1430 1220 1430 {lab=LO}
N 1220 1410 1220 1430 {lab=LO}
N 1120 1430 1120 1480 {lab=LO}
N 1020 1380 1000 1380 {lab=VSS}
N 1000 1380 1000 1425 {lab=VSS}
N 1220 1380 1240 1380 {lab=VDD}
N 1240 1380 1240 1335 {lab=VDD}
N 1560 1290 1560 1330 {lab=PH180}
N 1460 1350 1460 1330 {lab=PH180}
N 1460 1330 1560 1330 {lab=PH180}
N 1560 1330 1660 1330 {lab=PH180}
N 1660 1330 1660 1350 {lab=PH180}
N 1460 1410 1460 1430 {lab=HI}
N 1460 1430 1560 1430 {lab=HI}
N 1560 1430 1660 1430 {lab=HI}
N 1660 1410 1660 1430 {lab=HI}
N 1560 1430 1560 1480 {lab=HI}
N 1460 1380 1440 1380 {lab=VSS}
N 1440 1380 1440 1425 {lab=VSS}
N 1660 1380 1680 1380 {lab=VDD}
N 1680 1380 1680 1335 {lab=VDD}
N 2000 1290 2000 1330 {lab=PH270}
N 1900 1350 1900 1330 {lab=PH270}
N 1900 1330 2000 1330 {lab=PH270}
N 2000 1330 2100 1330 {lab=PH270}
N 2100 1330 2100 1350 {lab=PH270}
N 1900 1410 1900 1430 {lab=HI}
N 1900 1430 2000 1430 {lab=HI}
N 2000 1430 2100 1430 {lab=HI}
N 2100 1410 2100 1430 {lab=HI}
N 2000 1430 2000 1480 {lab=HI}
N 1900 1380 1880 1380 {lab=VSS}
N 1880 1380 1880 1425 {lab=VSS}
N 2100 1380 2120 1380 {lab=VDD}
N 2120 1380 2120 1335 {lab=VDD}
N 680 1480 900 1480 {lab=LO}
N 900 1480 1060 1480 {lab=LO}
N 1060 1480 1120 1480 {lab=LO}
N 1060 1480 1060 1500 {lab=LO}
N 1560 1480 1780 1480 {lab=HI}
N 1780 1480 1940 1480 {lab=HI}
N 1940 1480 2000 1480 {lab=HI}
N 1940 1480 1940 1500 {lab=HI}
N 900 1480 900 1590 {lab=LO}
N 800 1610 800 1590 {lab=LO}
N 800 1590 900 1590 {lab=LO}
N 900 1590 1000 1590 {lab=LO}
N 1000 1590 1000 1610 {lab=LO}
N 800 1670 800 1690 {lab=SEL}
N 800 1690 900 1690 {lab=SEL}
N 900 1690 1000 1690 {lab=SEL}
N 1000 1670 1000 1690 {lab=SEL}
N 900 1690 900 1740 {lab=SEL}
N 800 1640 780 1640 {lab=VSS}
N 780 1640 780 1685 {lab=VSS}
N 1000 1640 1020 1640 {lab=VDD}
N 1020 1640 1020 1595 {lab=VDD}
N 1780 1480 1780 1590 {lab=HI}
N 1680 1610 1680 1590 {lab=HI}
N 1680 1590 1780 1590 {lab=HI}
N 1780 1590 1880 1590 {lab=HI}
N 1880 1590 1880 1610 {lab=HI}
N 1680 1670 1680 1690 {lab=SEL}
N 1680 1690 1780 1690 {lab=SEL}
N 1780 1690 1880 1690 {lab=SEL}
N 1880 1670 1880 1690 {lab=SEL}
N 1780 1690 1780 1740 {lab=SEL}
N 1680 1640 1660 1640 {lab=VSS}
N 1660 1640 1660 1685 {lab=VSS}
N 1880 1640 1900 1640 {lab=VDD}
N 1900 1640 1900 1595 {lab=VDD}
N 900 1740 1200 1740 {lab=SEL}
N 1200 1740 1340 1740 {lab=SEL}
N 1340 1740 1780 1740 {lab=SEL}
N 1200 1740 1200 1770 {lab=SEL}
N 1200 1830 1200 2120 {lab=VSS}
N 1340 1740 1340 1800 {lab=SEL}
N 1340 1860 1340 2010 {lab=GD}
N 1340 2010 1440 2010 {lab=GD}
N 1440 2010 1440 2040 {lab=GD}
N 1440 2100 1440 2120 {lab=VSS}
N 1440 2010 1580 2010 {lab=GD}
N 1580 2010 1580 2040 {lab=GD}
N 1580 2100 1580 2120 {lab=VSS}
N 1580 2010 1680 2010 {lab=GD}
N 1680 1960 1680 2010 {lab=GD}
N 1680 2010 1680 2060 {lab=GD}
N 1720 1900 1720 1930 {lab=VDD}
N 1720 1960 1740 1960 {lab=VDD}
N 1740 1900 1740 1960 {lab=VDD}
N 1720 1990 1720 2010 {lab=GDB}
N 1720 2010 1720 2030 {lab=GDB}
N 1720 2090 1720 2120 {lab=VSS}
N 1720 2060 1740 2060 {lab=VSS}
N 1740 2060 1740 2120 {lab=VSS}
N 1720 2010 1860 2010 {lab=GDB}
N 1860 2010 1860 2040 {lab=GDB}
N 1860 2100 1860 2120 {lab=VSS}
N 1860 2010 1980 2010 {lab=GDB}
N 1980 1960 1980 2010 {lab=GDB}
N 1980 2010 1980 2060 {lab=GDB}
N 2020 1900 2020 1930 {lab=VDD}
N 2020 1960 2040 1960 {lab=VDD}
N 2040 1900 2040 1960 {lab=VDD}
N 2020 1990 2020 2010 {lab=GATE}
N 2020 2010 2020 2030 {lab=GATE}
N 2020 2090 2020 2120 {lab=VSS}
N 2020 2060 2040 2060 {lab=VSS}
N 2040 2060 2040 2120 {lab=VSS}
N 2020 2010 2160 2010 {lab=GATE}
N 2160 2010 2160 2040 {lab=GATE}
N 2160 2100 2160 2120 {lab=VSS}
N 2160 2010 2260 2010 {lab=GATE}
N 1640 1900 1720 1900 {lab=VDD}
N 1720 1900 1740 1900 {lab=VDD}
N 1740 1900 2020 1900 {lab=VDD}
N 2020 1900 2040 1900 {lab=VDD}
N 1160 2120 1200 2120 {lab=VSS}
N 1200 2120 1440 2120 {lab=VSS}
N 1440 2120 1580 2120 {lab=VSS}
N 1580 2120 1720 2120 {lab=VSS}
N 1720 2120 1740 2120 {lab=VSS}
N 1740 2120 1860 2120 {lab=VSS}
N 1860 2120 2020 2120 {lab=VSS}
N 2020 2120 2040 2120 {lab=VSS}
N 2040 2120 2160 2120 {lab=VSS}
N 600 2330 600 2360 {lab=PH90}
N 600 2420 600 2570 {lab=SD}
N 600 2570 700 2570 {lab=SD}
N 700 2570 700 2600 {lab=SD}
N 700 2660 700 2680 {lab=VSS}
N 700 2570 840 2570 {lab=SD}
N 840 2570 840 2600 {lab=SD}
N 840 2660 840 2680 {lab=VSS}
N 840 2570 940 2570 {lab=SD}
N 940 2520 940 2570 {lab=SD}
N 940 2570 940 2620 {lab=SD}
N 980 2460 980 2490 {lab=VDD}
N 980 2520 1000 2520 {lab=VDD}
N 1000 2460 1000 2520 {lab=VDD}
N 980 2550 980 2570 {lab=SDB}
N 980 2570 980 2590 {lab=SDB}
N 980 2650 980 2680 {lab=VSS}
N 980 2620 1000 2620 {lab=VSS}
N 1000 2620 1000 2680 {lab=VSS}
N 980 2570 1120 2570 {lab=SDB}
N 1120 2570 1120 2600 {lab=SDB}
N 1120 2660 1120 2680 {lab=VSS}
N 1120 2570 1240 2570 {lab=SDB}
N 1240 2520 1240 2570 {lab=SDB}
N 1240 2570 1240 2620 {lab=SDB}
N 1280 2460 1280 2490 {lab=VDD}
N 1280 2520 1300 2520 {lab=VDD}
N 1300 2460 1300 2520 {lab=VDD}
N 1280 2550 1280 2570 {lab=STB}
N 1280 2570 1280 2590 {lab=STB}
N 1280 2650 1280 2680 {lab=VSS}
N 1280 2620 1300 2620 {lab=VSS}
N 1300 2620 1300 2680 {lab=VSS}
N 1280 2570 1420 2570 {lab=STB}
N 1420 2570 1420 2600 {lab=STB}
N 1420 2660 1420 2680 {lab=VSS}
N 1420 2570 1520 2570 {lab=STB}
N 900 2460 980 2460 {lab=VDD}
N 980 2460 1000 2460 {lab=VDD}
N 1000 2460 1280 2460 {lab=VDD}
N 1280 2460 1300 2460 {lab=VDD}
N 660 2680 700 2680 {lab=VSS}
N 700 2680 840 2680 {lab=VSS}
N 840 2680 980 2680 {lab=VSS}
N 980 2680 1000 2680 {lab=VSS}
N 1000 2680 1120 2680 {lab=VSS}
N 1120 2680 1280 2680 {lab=VSS}
N 1280 2680 1300 2680 {lab=VSS}
N 1300 2680 1420 2680 {lab=VSS}
C {ipin.sym} 80 -10 0 0 {name=p0 lab=REFIN}
C {ipin.sym} 80 650 0 0 {name=p1 lab=EN}
C {ipin.sym} 80 1380 0 0 {name=p2 lab=PS0}
C {ipin.sym} 80 1680 0 0 {name=p3 lab=PS1}
C {opin.sym} 2200 650 0 1 {name=p4 lab=PH0}
C {opin.sym} 600 650 0 1 {name=p5 lab=PH90}
C {opin.sym} 3540 670 0 0 {name=p6 lab=PH180}
C {opin.sym} 1940 670 0 0 {name=p7 lab=PH270}
C {opin.sym} 2260 2010 0 0 {name=p8 lab=GATE}
C {opin.sym} 1520 2570 0 0 {name=p9 lab=STB}
C {iopin.sym} 240 -460 0 1 {name=p10 lab=VDD}
C {iopin.sym} 240 -240 0 1 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=M2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 -290 0 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 620 -290 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 740 -290 0 0 {name=R1 w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 420 -350 0 0 {name=l1 sig_type=std_logic lab=VM}
C {sg13g2_pr/cap_cmim.sym} 200 20 0 0 {name=C1 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 330 110 0 0 {name=C2 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 110 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_wire.sym} 640 50 0 0 {name=l2 sig_type=std_logic lab=XR}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1060 110 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_wire.sym} 1000 50 0 0 {name=l3 sig_type=std_logic lab=YR}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -80 0 0 {name=M5 l=0.13u w=3.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M6 l=0.13u w=3.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M7 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 180 0 0 {name=M8 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1300 -40 0 0 {name=l4 sig_type=std_logic lab=ZP}
C {lab_wire.sym} 1300 140 0 0 {name=l5 sig_type=std_logic lab=ZN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -10 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 110 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 70 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1500 110 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_wire.sym} 1460 50 0 0 {name=l8 sig_type=std_logic lab=R}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 0 0 0 {name=M12 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 100 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1800 110 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_wire.sym} 1760 50 0 0 {name=l9 sig_type=std_logic lab=RB}
C {lab_pin.sym} 860 -130 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 230 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 710 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_wire.sym} 300 650 0 0 {name=l12 sig_type=std_logic lab=ENB}
C {sg13g2_pr/cap_cpara.sym} 660 710 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 730 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 730 0 0 {name=l13 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 590 0 1 {name=M19 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 730 0 1 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 480 0 0 {name=M22 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 480 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {lab_wire.sym} 1140 530 0 0 {name=l15 sig_type=std_logic lab=MH}
C {sg13g2_pr/cap_cpara.sym} 1380 590 0 0 {name=CW8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1380 620 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 590 0 0 {name=M21 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 730 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 760 0 0 {name=M15 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 760 0 0 {name=l17 sig_type=std_logic lab=PH180}
C {lab_pin.sym} 1180 805 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 760 0 1 {name=M16 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 760 0 1 {name=l19 sig_type=std_logic lab=PH0}
C {lab_pin.sym} 1340 805 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1210 840 0 0 {name=l21 sig_type=std_logic lab=MC}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 900 0 0 {name=M17 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 900 0 0 {name=l22 sig_type=std_logic lab=RB}
C {sg13g2_pr/cap_cpara.sym} 1420 900 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 730 0 1 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 730 0 1 {name=l23 sig_type=std_logic lab=ENB}
C {sg13g2_pr/cap_cpara.sym} 1860 730 0 0 {name=CW10 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2260 710 0 0 {name=CW13 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 730 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 730 0 0 {name=l24 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 590 0 1 {name=M29 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 730 0 1 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 480 0 0 {name=M32 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 480 0 0 {name=l25 sig_type=std_logic lab=ENB}
C {lab_wire.sym} 2740 530 0 0 {name=l26 sig_type=std_logic lab=SH}
C {sg13g2_pr/cap_cpara.sym} 2980 590 0 0 {name=CW12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2980 620 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 590 0 0 {name=M31 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 730 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 760 0 0 {name=M25 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 760 0 0 {name=l28 sig_type=std_logic lab=PH90}
C {lab_pin.sym} 2780 805 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 760 0 1 {name=M26 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 760 0 1 {name=l30 sig_type=std_logic lab=PH270}
C {lab_pin.sym} 2940 805 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2810 840 0 0 {name=l32 sig_type=std_logic lab=SC}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 900 0 0 {name=M27 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 900 0 0 {name=l33 sig_type=std_logic lab=R}
C {sg13g2_pr/cap_cpara.sym} 3020 900 0 0 {name=CW11 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 730 0 1 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 730 0 1 {name=l34 sig_type=std_logic lab=ENB}
C {sg13g2_pr/cap_cpara.sym} 3460 730 0 0 {name=CW14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 160 420 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 960 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1330 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1430 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 340 1440 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
C {lab_wire.sym} 300 1380 0 0 {name=l37 sig_type=std_logic lab=PS0B}
C {lab_pin.sym} 160 1260 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 1500 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1630 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1730 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 340 1740 0 0 {name=CW16 model=cparasitic C=2f spiceprefix=X}
C {lab_wire.sym} 300 1680 0 0 {name=l40 sig_type=std_logic lab=PS1B}
C {lab_pin.sym} 160 1560 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 1800 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 1290 0 0 {name=l43 sig_type=std_logic lab=PH0}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1380 2 0 {name=M39 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1380 0 0 {name=M40 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1380 0 1 {name=l44 sig_type=std_logic lab=PS0B}
C {lab_pin.sym} 740 1380 0 0 {name=l45 sig_type=std_logic lab=PS0}
C {lab_pin.sym} 560 1425 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1335 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 1290 0 0 {name=l48 sig_type=std_logic lab=PH90}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1380 2 0 {name=M41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1380 0 0 {name=M42 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1380 0 1 {name=l49 sig_type=std_logic lab=PS0}
C {lab_pin.sym} 1180 1380 0 0 {name=l50 sig_type=std_logic lab=PS0B}
C {lab_pin.sym} 1000 1425 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 1335 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 1290 0 0 {name=l53 sig_type=std_logic lab=PH180}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1380 2 0 {name=M43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 1380 0 0 {name=M44 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1380 0 1 {name=l54 sig_type=std_logic lab=PS0B}
C {lab_pin.sym} 1620 1380 0 0 {name=l55 sig_type=std_logic lab=PS0}
C {lab_pin.sym} 1440 1425 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 1335 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 1290 0 0 {name=l58 sig_type=std_logic lab=PH270}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1380 2 0 {name=M45 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1380 0 0 {name=M46 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1380 0 1 {name=l59 sig_type=std_logic lab=PS0}
C {lab_pin.sym} 2060 1380 0 0 {name=l60 sig_type=std_logic lab=PS0B}
C {lab_pin.sym} 1880 1425 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1335 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 780 1480 0 0 {name=l63 sig_type=std_logic lab=LO}
C {sg13g2_pr/cap_cpara.sym} 1060 1530 0 0 {name=CW17 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1060 1560 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1660 1480 0 0 {name=l65 sig_type=std_logic lab=HI}
C {sg13g2_pr/cap_cpara.sym} 1940 1530 0 0 {name=CW18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1940 1560 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1640 2 0 {name=M47 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1640 0 0 {name=M48 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 1640 0 1 {name=l67 sig_type=std_logic lab=PS1B}
C {lab_pin.sym} 960 1640 0 0 {name=l68 sig_type=std_logic lab=PS1}
C {lab_pin.sym} 780 1685 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1595 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1640 2 0 {name=M49 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 1640 0 0 {name=M50 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1640 0 1 {name=l71 sig_type=std_logic lab=PS1}
C {lab_pin.sym} 1840 1640 0 0 {name=l72 sig_type=std_logic lab=PS1B}
C {lab_pin.sym} 1660 1685 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 1595 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1100 1740 0 0 {name=l75 sig_type=std_logic lab=SEL}
C {sg13g2_pr/cap_cpara.sym} 1200 1800 0 0 {name=CW19 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1340 1830 0 0 {name=R2 w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1440 2070 0 0 {name=C4 model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 1400 2010 0 0 {name=l76 sig_type=std_logic lab=GD}
C {sg13g2_pr/cap_cpara.sym} 1580 2070 0 0 {name=CW20 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1960 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2060 0 0 {name=M51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1800 2010 0 0 {name=l77 sig_type=std_logic lab=GDB}
C {sg13g2_pr/cap_cpara.sym} 1860 2070 0 0 {name=CW21 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1960 0 0 {name=M54 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2060 0 0 {name=M53 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2160 2070 0 0 {name=CW22 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1640 1900 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 2120 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 2330 0 0 {name=l80 sig_type=std_logic lab=PH90}
C {sg13g2_pr/rppd.sym} 600 2390 0 0 {name=R3 w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 700 2630 0 0 {name=C5 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 650 2570 0 0 {name=l81 sig_type=std_logic lab=SD}
C {sg13g2_pr/cap_cpara.sym} 840 2630 0 0 {name=CW23 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2520 0 0 {name=M56 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2620 0 0 {name=M55 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1060 2570 0 0 {name=l82 sig_type=std_logic lab=SDB}
C {sg13g2_pr/cap_cpara.sym} 1120 2630 0 0 {name=CW24 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2520 0 0 {name=M58 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2620 0 0 {name=M57 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1420 2630 0 0 {name=CW25 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 2460 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 2680 0 0 {name=l84 sig_type=std_logic lab=VSS}
