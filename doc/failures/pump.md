# Detector and pump failures

Figures below come from the pump bench on the schematic at tt unless a run says otherwise. The bench sweeps the detector offset over nine points from 0.42 to 2.08 ns and reports the spread of the eight slopes as slope_var_pct.

## Gate coupling into the pump bias

The first cut gave 28.8 % (hand run of `python3 -m bench.pump`, schematic). The slopes fell from 347 uA at the short offsets to 257 uA at the long ones, and the UP current took about 2 ns to reach its final value.

With the switch in the source, the source of the UP device drops to about 0.92 V while the switch is off and steps back to 1.19 V at turn-on. That step reaches VBP through the gate-source capacitance of the 128 um device, and VBP rose by 96 mV at each turn-on. The diode that holds VBP carries only 50 uA, so it took nanoseconds to recover. VBN saw the same from the DN switch, with a 60 mV dip.

We placed MOS capacitors on VBP, VBN and VBNC. This brought the figure to 5.1 %.

## Memory in the bias lines

With 10 pF on each bias line the result depended on the order in which the offsets were run. Eight settling periods gave 2.2 % and three gave 5.1 %, and running the offsets in rising order gave 10.4 %. The capacitors had made the recovery of VBP and VBN about 20 ns long, so each period still carried part of the disturbance from earlier periods. In the loop the modulator moves the offset every period, so this memory would also show up there.

The UP, DN and offset devices now use L = 0.25 um at half the width, which cuts the coupled charge by four. The capacitors were reduced to 5 pF, which gives a recovery of about 5 ns.

## Reset pulse too long

The reset pulse (DN width at 0.42 ns offset) was 840 ps against about 200 ps. Two slow inverters (L = 0.5 um) sat in the reset path, and UP and DN each drive 32 um of pump gates, which slowed the gates that follow them. We removed the inverter pair and widened the flip-flop output stages. The pulse is now 296 ps at tt. The gates from DN back to DN set this delay, and no separate delay cell is used.

## OUT pulled away from vmid by R1

Holding one offset for several periods gives a net current of up to 35 uA into the filter. The charge lands on C1, but the same current also drops 170 mV across R1, so OUT ran from 0.43 to 0.74 V over the run and the pump currents changed with it. In rising order the slopes fell steadily from 467 to 381 uA (20 %).

The bench now alternates each offset with its mirror about 1.25 ns (0.42 with 2.08 ns, and so on) period by period, much as the modulator moves it in the locked loop. The mean net current is then close to zero, and OUT stays near vmid apart from its ripple.

## Pump current 10 % high

At code 8 the DC sweep gave 438 uA of UP current instead of 400 uA. The IB diode sits at 0.37 V, while the trim legs drain into VBP at 0.59 V, so the legs carry about 10 % more than the diode even at L = 1 um. The diode now has 22 units instead of 20. The DC sweep then gives 404 uA of UP current, 414 uA of DN current and 103 uA of offset current at OUT = 0.6 V.

## Floating resistor body in the filter

The rppd instances first took the kit symbol's default body, sub!, which the netlist keeps as a node of its own inside lpf. Every operating point then warned of a singular matrix at xlpf.sub!, and a deck that also held refdiv2 failed to find its operating point. The bodies of R1 and R3 now connect to VSS.

## VMID pulled down during the preset

A run with refdiv2 in place of the bench's GATE source gave 12.1 % with OUT at 0.25 V throughout (hand run, schematic, tt). In that deck GATE was already high at the operating point, and OFFEN was tied high, so the offset sink drew 100 uA through the closed preset switch. VMID is a tap on the bias cell's resistor ladder and fell to 0.22 V. C1 then charged to that level through the preset, and R1 C1 (630 ns) is far longer than the run.

The bench now holds the detector with HOLD and keeps OFFEN low until the preset opens. With that change the refdiv2 run gave 3.7 %, and the bench checks that OUT stays within 0.45 to 0.75 V while it measures.

## Open items

- The UP source has no cascode, because at ss_hot only 0.24 V is left above OUT = 0.9 V. The currents therefore miss the 5 % target over OUT 0.30 to 0.90 V. The DC sweep of the schematic with the switches held on gives, against the value at 0.6 V:

| Corner | UP at 0.3 V | UP at 0.9 V | DN and offset at 0.3 V | DN and offset at 0.9 V |
|---|---|---|---|---|
| tt | +4.9 % | -8.0 % | -3.7 % | +2.0 % |
| ss_hot | +4.5 % | -10.1 % | -5.2 % | +2.1 % |
| ff_cold | +5.2 % | -7.6 % | -3.2 % | +1.8 % |

- The signoff bench drives REF and GATE (ph270) from bench sources. With `--refdiv2` it takes both from refdiv2, driven at 200 MHz through 50 ohm, but a run then takes about 4.5 minutes instead of 1.6.
