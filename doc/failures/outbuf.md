# Output buffer failures

Each entry below failed in a schematic run of outbuf. Swing and duty come from hand runs of bench/outbuf.py (2.52 GHz CML sine through 200 ohm a side, 0.5 pF on CLKOUT). Enable timing comes from the same deck with EN stepped through 1 kohm at times unrelated to the clock.

## Final stage too weak with single-finger devices

The first chain ended in a 30/60 um inverter and gave swing_pct 84.5 and duty_pct 32.0 at tt. Widening the last stage to 40/100 um raised the swing to 101 % but CLKOUT still rose in 99 ps against 48 ps falling, and the duty stayed at 46 %.

- Cause: every device was drawn with ng=1. A DC check at tt gave 6.2 mA from a 100 um PMOS with one finger against 20.5 mA with 20 fingers, so the pull-up was a third of the intended size.
- Fix: no finger is wider than 5 um in either cell. The same sizes then gave 52 % duty at tt.

## Runt pulses at enable and disable

With a single transparent-low latch between the enable flop and the output NAND, EN falling at ss_hot cut the last pulse to 71 ps and 146 ps in two cases. Before EN first rose, the start from the operating point also let a 7 ps pulse through.

- Cause: the enable flop's output moved about 170 ps after its clock at ss_hot, because its transmission gates were clocked by partial-swing nodes and fought 0.3 um keepers. The new level therefore reached the gate while CK was high. At start-up the latch states were undefined.
- Fix: EN is cleared into the synchronizer while low, a second flop in the CK domain (master open while CK is high, slave open while CK is low) drives the NAND so that its input only changes while CK is low, the keepers are a quarter of the data path, and CKB and SCKB are taken from the chain instead of extra inverters. After the fix every pulse is 194.8 to 200.1 ps wide at tt, ss_hot and ff_cold, including the first and last around each EN edge, and CLKOUT stays below 0.1 mV while EN is low.

## No output at the slow and cold crossing

At ss, -40 C and 1.14 V CLKOUT stayed between 0.98 and 1.19 V and the bench raised on too few periods.

- Cause: the inverter after the self-biased stage drove the CK inverter and the gating clocks directly. Its output swung only 0.27 to 0.82 V at 2.52 GHz, so the rest of the chain never switched fully.
- Fix: a lightly loaded gain stage (YA, 3/6 um) sits between YP and the clock drivers, and the INN side got the same stage. The crossing then gives swing_pct 107.3 and duty_pct 50.2.

## Duty cycle at the edge after the gain stage

Adding the gain stage moved the duty to 48.4 % at tt, 48.2 % at ss_hot and 48.4 % at ff_cold, and earlier sizes of the same chain had reached 55.0 % at ss_hot.

- Cause: the duty is set by the rise and fall balance of the NAND and D1, and each change in front of them shifts it by 1 to 5 %.
- Fix: NAND 8/9 um and D1 4.5/10 um, which gave 49.2 to 50.2 % at the three corners and at the four crossings (slow and cold, fast and hot at 1.14 V, and both passive extremes against the transistor corners).

## No margin on input swing at the slow and cold crossing

With the cell above, a CML swing of 0.3 V peak to peak a side (instead of 0.4 V) stopped CLKOUT at ss, -40 C and 1.14 V. A cross-coupled inverter pair between YP and YN made it worse, and the crossing then failed at 0.4 V too.

- Cause: an inverter biased at its own trip point has little overdrive at 1.14 V and -40 C. The self-biased stage gained only 1.6 at 2.52 GHz while driving a 3/6 um stage.
- Fix: the self-biased stages are 6/12 um and the next stages 2/4 um, so each drives a third of its own size. The crossing now works down to 0.3 V and the other corners down to 0.2 V. The input is about 37 fF in parallel with 1.7 kohm at 2.52 GHz (tt, small signal), against 21 fF before. The final cell gives 48.9 to 49.6 % duty and at least 104 % swing at the three corners and the four crossings.

## Enable taken one period late at ss_hot

With the synchronizer reduced to one flop (master inverter 1/2 um) and the INN chain replaced by a dummy capacitor, an EN rise at ss_hot reached the slave only 30 ps before it opened. The slave node had not crossed far enough when the slave closed, the keeper pulled it back, and G rose one period later. The first pulse was 191 ps wide against 195 ps.

- Cause: the master stage was too weak to settle the slave node within half a period at ss_hot. The short first pulse came from the NAND, whose internal node stayed charged while G was low because CK drove the upper device.
- Fix: master transmission gate and inverter 2/4 um, and CK on the NAND device next to VSS. Every pulse is then 193.9 to 200.5 ps wide at tt, ss_hot and ff_cold, also with EN stepped at eight points 50 ps apart across the period at ss_hot and ff_cold.

## Swing read from the overshoot

The first bench gave swing_pct 105.4 (tt), 104.8 (ss_hot) and 104.8 (ff_cold), above the supply (design review entry D9).

- Cause: the figure was the global maximum less the minimum after settling, which counts the bump that the next input edge couples onto CLKOUT through the final stage's gate-drain capacitance.
- Fix: each half cycle between crossings of vdd/2 gives a settled level, the median over its middle half, and swing_pct is the worst high less low of any cycle. Hand runs of bench/outbuf.py now give 99.7 % (tt), 100.4 % (ss_hot) and 99.9 % (ff_cold), with duty_pct 49.5, 50.2 and 49.2. The old figure is still printed as peak_to_peak_pct.

At ss_hot the settled level reads a little above vdd, because at 2.52 GHz the coupled bump of the next edge reaches the middle of the half cycle.
