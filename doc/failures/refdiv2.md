# Reference divider failures

Each entry below failed in a schematic run of refdiv2 from a hand check deck. The deck drives REFIN through 50 ohm with a 0 to 1.2 V, 200 MHz pulse with 100 ps edges, or with a 0.8 Vpp sine, and loads PH0 with 15 fF and the other outputs with 10 fF. Spacing is taken between successive rising edges of PH0, PH90, PH180 and PH270 at vdd/2, and must be 2.5 ns within 50 ps.

## Phase spacing out of limit with a small receiver

The first cut (receiver inverters 1/2 um) gave a spacing of 2.445 to 2.553 ns with the pulse at tt.

- Cause: R rose 42 ps sooner after a REFIN rising edge than it fell after a falling edge. The master moves on the fall of R and the slave on its rise, so the whole difference appears between PH0 and PH90.
- Fix: larger receiver stages and a Schmitt ratio of 2.2/3.8 um, which balance the rise and fall delays of R for both inputs.

## Input node above the supply

With the pulse, the self-biased input node XR swung from 0.01 to 1.41 V, above the 1.32 V that a 1.2 V device may see.

- Cause: the full 1.2 V step was coupled onto a node that sits near 0.6 V.
- Fix: a second 0.34 pF capacitor from XR to VSS halves the swing. XR now stays within 0.33 to 1.21 V at ff_cold.

## Duty of the squared sine set by the trip point

With the swing halved and XR still biased by a resistor from YR, the pulse spacing became 2.404 to 2.593 ns, and the sine case depended on where the inverter's trip point sat against vdd/2.

- Cause: feedback from YR holds the mean of YR, not the crossing point, at the bias. A sine is then squared with a duty of about trip point over vdd, and the square input settled with a 60 ns time constant, longer than the check.
- Fix: XR is biased through 20 kohm from a replica inverter with its input tied to its output, which settles in about 14 ns. A replica of 1/2 um still gave 2.393 to 2.607 ns with the sine, because its trip point differed from the 4/8 um receiver. The replica is now the same size.

## GATE late against PH270

GATE lagged PH270 by 181 ps at tt, which moves the gating window off its place about the PH0 edge.

- Cause: the mux (NAND, NAND, NOR, inverter) added four stages after the phase ports.
- Fix: the mux taps the PHxC nodes and has two stages, as does the path from PHxC to each port. GATE now follows the selected phase within 40 ps on either edge at every corner and crossing.

## Divider clocked by a small idle signal

Without hysteresis, a 20 mVpp, 200 MHz signal on REFIN gave seven PH0 edges in 70 ns at tt. With no reference the receiver rests at its trip point, so noise could clock the divider and hide a missing reference from the watchdog.

- Cause: the receiver chain has high gain at its rest point and no hysteresis.
- Fix: the second receiver stage is a Schmitt trigger with thresholds about 0.1 V either side of the replica voltage (0.515 and 0.718 V at tt). A 20 mVpp signal now gives no edge at tt and ff_cold, and one settling edge on PH90 at ss_hot. A 60 mVpp signal is squared normally.

## Master phases late with one clock inverter

The divider was reworked into two cross-coupled latches set through nmos stacks, with the phase ports taken from the latch nodes, to cut the cell to 50 devices. Its first run gave a spacing of 2.448 to 2.555 ns with the pulse at tt.

- Cause: the master is clocked by RB, which is R through one inverter. RB rose 42 ps after R fell, and that delay appeared between PH0 and PH90.
- Fix: the slave's clock device is 8 um against 16 um in the master, which slows the slave by about the same amount. The spacing is now 2.480 to 2.521 ns at tt, ss_hot and ff_cold with both inputs, and the phase duty is 48.4 to 49.3 %.

## Open item

EN low removes the supply of both latches and pulls every latch node low. When EN rises each pair resolves from that state, so the first pulse on PH180 and PH270 can be short (1.0 to 2.0 ns at tt, ss_hot and ff_cold). GATE follows them. The PFD is held in reset and the offset is off at that time, so we have left it as it is.

GATE now comes from the latch nodes through two transmission gates. It lags the selected phase by 51 to 126 ps on the rise and 42 to 86 ps on the fall (ff_cold to ss_hot), which moves the edges of the gating window by at most 1.3 % of the period.
