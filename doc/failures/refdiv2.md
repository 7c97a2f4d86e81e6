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

## GATE moved by its wire load

The first cut drove GATE straight from the transmission-gate mux. Design review entry D17 found a window of 48.1 to 48.7 % of the period, and 30 fF more on GATE moved its edges by up to 77 ps at ss_hot.

- Cause: the pump's offset logic and the wire loaded the latch node through two pass devices, so every femtofarad slowed both edges.
- Fix: the mux now drives only an RC delay, and two inverters (1/1 um, then 4/8 um) drive GATE. In the check deck at tt, 50 fF on GATE instead of 20 fF moves both edges by 27 ps and the width by 1 ps.

## Window centred on PH0, not on the pump pulse

ph270 is high from 2.5 ns before to 2.5 ns after the PH0 edge, but the PFD's UP rises 0.29 ns (tt) to 0.40 ns (ss_hot) after PH0, so the mean 1.25 ns pulse is centred near 0.9 ns (design review entry D12). A centre offset of 0.09 of the period cuts the gating gain from 9.2 to about 4.8 dB.

- Cause: the window was taken from the phases without any allowance for the PFD's latency.
- Fix: the selected phase passes through 20 kohm and a cap_cmim before the buffer, which delays GATE by about 0.85 ns at tt. The delay was set so that the centroid of the offset current meets the centroid of the pump's own current at tt, because that is what sets the cancellation at the reference frequency. The spur bench reads the offset between them as window_offset_pct (table below).

We chose an RC of kit passives over a chain of gates. In a hand deck, a 16-inverter chain took 440 ps at ff_cold and 873 ps at ss_hot (2.0 times), while the RC stages take 1.6 times. The strobe below has exactly a factor of 2 to work in, so a gate chain would leave it no margin.

## Window narrowed by the delay stage

The first delay (42 fF, first inverter 0.5/1.2 um) gave a window of 4.69 ns (46.9 %) centred 1.11 ns after PH0 in the check deck at tt, against 4.89 ns for PH270 itself.

- Cause: the inverter after the RC tripped at 0.63 V, so the slow RC edge crossed it later on the rise than on the fall.
- Fix: a 1/1 um inverter trips at 0.58 V, a little under vdd/2, which widens the window back towards half a period, and the capacitor is now 4.2 um square. The check deck gives a window of 4.92 to 4.97 ns (49.2 to 49.7 %) at tt, ss_hot and ff_cold.

## Strobe late with the first delay

STB is PH90 through 20 kohm, a cap_cmim and two inverters, and it must rise between 3.25 and 4.0 ns after the compared PH0 edge at every corner. With a 6.7 um capacitor the check deck gave 3.96 ns at tt, which leaves no room for ss_hot.

- Cause: the capacitor was sized for 1.5 ns after PH90 on top of the 2.5 ns from PH0 to PH90.
- Fix: a 5.5 um capacitor, about 1.1 ns after PH90 at tt. The spur bench reads 3.60 ns (tt), 3.89 ns (ss_hot) and 3.37 ns (ff_cold), so the margins are 0.11 ns to the late limit and 0.12 ns to the early one.

## Timing of the current cell

Spur bench hand runs (schematic), GATE loaded by the pump's offset logic and 20 fF, STB by 10 fF, PH0 by the PFD and 10 fF. Times are from the PH0 edge at vdd/2.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| GATE width (% of 10 ns) | 49.68 | 49.40 | 49.85 |
| GATE centre (ns) | 0.859 | 1.098 | 0.672 |
| STB rise (ns) | 3.599 | 3.893 | 3.369 |
| offset window against pump pulse (% of 10 ns) | -0.46 | +0.87 | -1.63 |

The check deck (PH0 on 15 fF, no PFD) gives STB at 3.62, 3.93 and 3.38 ns and a phase spacing of 2.481 to 2.519 ns. The cell draws 0.18 mA (ss_hot) to 0.32 mA (ff_cold).

## Open item

EN low removes the supply of both latches and pulls every latch node low. When EN rises each pair resolves from that state, so the first pulse on PH180 and PH270 can be short (1.0 to 2.0 ns at tt, ss_hot and ff_cold). GATE follows them. The PFD is held in reset and the offset is off at that time, so we have left it as it is.

In a simulation the latches start from whatever operating point the solver finds, so two decks can see PH0 on different REFIN edges. A bench that places divider edges from another run's PH0 must set the latch nodes with .ic (the spur bench does).
