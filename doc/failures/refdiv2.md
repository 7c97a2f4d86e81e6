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

Spur bench runs with the 4.8 um strobe capacitor (section below), on the extracted pump with every other cell as drawn in its schematic. GATE is loaded by the pump's offset logic and 20 fF, STB by 10 fF, PH0 by the PFD and 10 fF. Times are from the PH0 edge at vdd/2.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| GATE width (% of 10 ns) | 49.685 | 49.402 | 49.857 |
| GATE centre (ns) | 0.871 | 1.115 | 0.680 |
| STB rise (ns) | 3.415 | 3.669 | 3.222 |
| offset window against pump pulse (% of 10 ns) | +1.62 | +3.67 | -0.07 |

With the 5.5 um capacitor the check deck (PH0 on 15 fF, no PFD) gave STB at 3.62, 3.93 and 3.38 ns and a phase spacing of 2.481 to 2.519 ns, and the cell drew 0.18 mA (ss_hot) to 0.32 mA (ff_cold). The check deck was not rerun with 4.8 um.

## Open item

EN low removes the supply of both latches and pulls every latch node low. When EN rises each pair resolves from that state, so the first pulse on PH180 and PH270 can be short (1.0 to 2.0 ns at tt, ss_hot and ff_cold). GATE follows them. The PFD is held in reset and the offset is off at that time, so we have left it as it is.

In a simulation the latches start from whatever operating point the solver finds, so two decks can see PH0 on different REFIN edges. A bench that places divider edges from another run's PH0 must set the latch nodes with .ic (the spur bench does).

## Lock strobe from ph90 (attempt 2 of 3)

Attempt 1 is "Lock on a standing late error" in the logic failures (doc/failures/rtl.md). It found that a loop needs about 59 uA from outside to hold a 3 ns late error, and it left STB at 3.89 ns at ss_hot, later than the end of such an error's UP pulse there. This attempt keeps STB on PH90 through R3 and two inverters and shortens the delay so that STB falls inside its window at tt, ss_hot and ff_cold.

### Window at each corner

Both ends of the window follow the PFD, so we took them at each corner from the held run of the spur bench, where the divider edge is an ideal source at two known delays after PH0. A hand script (outside the repository) read from that run's waves the time from the divider edge to the fall of UP, called k below (DN's latency plus the reset pulse).

- Early end: the largest legal divider edge (the corner's balance_delay_ns plus the modulator's swing of 0.83 ns, doc/failures/pump.md) plus k, plus the 0.3 ns that the architecture requires (Logic and sequences, item 4).
- Late end: 3 ns plus k. A divider edge standing 3 ns after PH0 on an integer channel ends its UP pulse there, and a later strobe sees up and dn low in every comparison. With a fractional word the modulator spreads the edges, and a strobe up to 0.83 ns later still catches the latest of them, so the integer channel sets this end.

| Corner | balance_delay_ns | up_latency_ns | k (ns) | Largest legal UP end (ns) | Window for STB (ns) |
|---|---|---|---|---|---|
| tt | 1.479 | 0.287 | 0.606 | 2.915 | 3.215 to 3.606 |
| ss_hot | 1.518 | 0.404 | 0.848 | 3.196 | 3.496 to 3.848 |
| ff_cold | 1.422 | 0.206 | 0.445 | 2.697 | 2.997 to 3.445 |

Each balance is the larger of the two runs at that corner (below). The early end at ss_hot lies after the late end at ff_cold, so no fixed time serves every corner. The strobe must move with the PFD, and the window of 3.25 to 3.6 ns in doc/logic.rst (Lock detector) no longer holds now that the loop balances at 1.42 to 1.52 ns.

### Change and runs

C5 goes from 5.5 to 4.8 um square (46 to 35 fF). R3 and both inverters are unchanged. We sized it with a hand deck (outside the repository) that holds refdiv2 and the PFD alone, with REFIN at 200 MHz through 50 ohm and the spur bench's loads. At tt it read STB 3.62, 3.43, 3.36 and 3.24 ns for 5.5, 4.8, 4.5 and 4.0 um, and it reads 0.01 to 0.03 ns later than the spur bench at the same corner.

Every figure in the table below comes from `signoff sim signoff/sikor.toml spur --corner X --out /work/runs/strobe/FOLDER`, one corner at a time, with the extracted pump and every other cell from its schematic. The 5.5 um runs are base_tt, base_ss_hot and base_ff_cold, and the 4.8 um runs are new_tt, new_ss_hot and new_ff_cold.

| Figure | tt, 5.5 um | tt, 4.8 um | ss_hot, 5.5 um | ss_hot, 4.8 um | ff_cold, 5.5 um | ff_cold, 4.8 um |
|---|---|---|---|---|---|---|
| stb_delay_ns | 3.599 | 3.415 | 3.893 | 3.669 | 3.369 | 3.222 |
| after the early end (ns) | 0.384 | 0.200 | 0.397 | 0.173 | 0.372 | 0.225 |
| before the late end (ns) | 0.007 | 0.191 | -0.045 | 0.179 | 0.076 | 0.223 |
| gate_width_pct | 49.684 | 49.685 | 49.401 | 49.402 | 49.857 | 49.857 |
| gate_centre_ns | 0.870 | 0.871 | 1.114 | 1.115 | 0.680 | 0.680 |
| ref_spur_dbc (at most -45) | -63.28 | -63.41 | -66.46 | -66.30 | -60.80 | -60.57 |
| gating_gain_db (at least 6) | 7.92 | 8.03 | 6.78 | 6.87 | 8.49 | 8.48 |
| balance_delay_ns | 1.4794 | 1.4456 | 1.5181 | 1.4847 | 1.4213 | 1.4224 |

The pump and bias schematics and the pump layout in the checkout changed after base_tt and base_ss_hot had run, which moved the balance by 34 ps at both corners and the spur by a few tenths of a dB. To separate refdiv2 from those changes we reran the held deck of base_tt by hand with only C5 changed (/work/runs/strobe/held_48). It gave GATE 49.684 % wide and centred at 0.870 ns, balance 1.4794 ns and window_offset_pct 1.45, all as in base_tt, and STB 3.415 ns. The smaller capacitor therefore moves STB alone. GATE and PH0 do not move. The pump bench at tt after the change (`signoff sim signoff/sikor.toml pump --corner tt --samples 0 -j 1`, /work/runs/strobe/pump_tt) read slope_var_pct 1.755 (at most 10), gate_width_ns 4.960 and gate_centre_ns 0.876. The loop and model benches were not run. The model bench uses STB as a load only, and in CI the loop bench stops 0.3 us after the release, before the detector's 64 comparisons can end.

### Crossing corners

The same hand deck at the crossings of bench/crossings.py gives STB outside the window. The PFD contains no passives, so we took its window from the sign-off corner with the same devices, temperature and supply. The figures below are the hand deck's, shifted by its offset from the spur bench at that sign-off corner. The balance at the crossings was not measured.

| Case | 5.5 um | 4.8 um | Window (ns) |
|---|---|---|---|
| slow MOS, fast passives, 125 C, 1.14 V | 3.537 | 3.370 | 3.496 to 3.848 |
| fast MOS, slow passives, -40 C, 1.26 V | 3.685 | 3.484 | 2.997 to 3.445 |

At fast MOS with slow passives a standing 3 ns late error can still lock, by 0.04 ns with 4.8 um and by 0.24 ns with 5.5 um. At slow MOS with fast passives STB comes only 0.17 ns after the largest legal UP pulse. The RC delay follows rppd and cap_cmim (about 10 % each at the corners), while the window follows the MOS devices of the PFD, and half of the window's width (0.18 to 0.22 ns) cannot absorb that.

### Result

STB now lies inside its window at tt, ss_hot and ff_cold with at least 0.17 ns on either side, and the ref_spur and gating_gain rows hold at tt. The change is kept. The item stays open for the crossing corners, which no bench checks for this cell.

For attempt 3 we propose a delay made of gates, as the architecture suggests. The hand deck with R3 at 2 um, C5 at 1.2 um, the first inverter at 1.2/0.5 um with L 1.15 um and the second at 4/2 um with L 0.5 um put STB at 3.278 (tt), 3.735 (ss_hot) and 3.055 ns (ff_cold). It read 3.702 and 3.075 ns at the two crossings, within 0.035 ns of their sign-off corners. Its smallest margin is 0.06 ns (ff_cold, early end), so it needs a better fit before the spur bench, and its slower STB edge must be checked at the lock detector's flops.
