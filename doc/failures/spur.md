# Spur bench failures

The spur bench runs refdiv2, the PFD, the pump and the filter in their locked steady state at an integer ratio. A held run with the pump output at 0.6 V finds the gated sink's mean current and the divider delay at which the net charge per period is zero. Two runs into the filter and a stand-in of the oscillator's control port then give the ripple at the tuning node, once with the gated offset and once with a steady sink of the same mean current. The oscillator gain comes from the vco bench's own decks at the corner. Each entry below failed in a hand run of `python3 -m bench.spur CORNER` on the schematic netlists.

## PH0 a period away from the run that found it

The first version found PH0's edges in a short run of refdiv2 alone and placed the divider edges of the held run from them. At tt the held run stopped with "held run: no single PH0 edge near 5.6354e-08 s".

- Cause: REFIN starts at mid-supply, where the receiver's Schmitt stage and both latches can rest in either state. The solver picks one, and a deck with other devices or another time step can pick the other, so PH0 rises on the other REFIN edge, 5 ns away.
- Fix: every run sets the four phase ports with .ic to the state just before a PH0 rise, so PH0 rises on the same REFIN edges in every deck. The separate run is gone, the held run's PH0 edges place the divider in the filter runs, and a filter run fails when its divider does not follow PH0 by the balance delay within 5 ps.

## Ripple still settling at the end of the run

With seven periods into the filter the ungated ripple read 548.2 uV, against 552.7 uV after 16 periods in a longer hand run at tt (0.07 dB). The gated ripple moved from 212.8 to 215.6 uV over the same runs.

- Cause: the filter starts flat at 0.6 V, and its 25 ns modes (C2 with R1, R3 and C3 with the port) carry the start into the first periods.
- Fix: eight periods, the fit over the last four, and a check that the fit one period earlier agrees within 5 %. The fit takes an offset, a slope and six harmonics, so the slow drift of C1 stays out of the fundamental.

## Balance outside the trial delays at ss_hot

The held run first tried 1.10 and 1.40 ns about the 1.25 ns operating point. At ss_hot it stopped with "balance at 1.531 ns lies far outside the trials".

- Cause: the pump balances 0.2 to 0.3 ns later than 1.25 ns at every corner (1.48 ns at tt, 1.52 ns at ss_hot, 1.46 ns at ff_cold), partly because the mean gated sink is 0.133 to 0.135 of the pump current rather than 0.125. PH0 also comes later after REFIN at ss_hot than the bench's guess.
- Fix: trials at 1.25 and 1.65 ns. The measured delays are used for the fit, so the guess only has to keep the balance near the trials.

## Control port of the first cut

The bench first drew the port as the first cut's 2.7 kohm and 2.7 pF at every corner, because `bench.vco.control_port`, then fitted over 1 to 30 MHz, missed the port by 5.5 % at the top channel's band (band 10 at tt).

- Fix: the vco bench now fits 1 to 20 MHz, and the redesigned oscillator's port (about 2.75 pF behind 1.2 kohm) meets it. The bench takes R and C from `bench.vco.control_port` on the band that it judges, at 0.6 V, and draws them as a kit rppd and cap_cmim sized at the corner, as before.

## Figures on the redesigned oscillator

`PATH=/work/main/build/venv/bin:$PATH signoff sim signoff/sikor.toml spur --corner X`, one corner at a time on a shared machine, schematic.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band at 0.6 V, kvco_mhz_per_v | 10, 114.2 | 14, 106.3 | 6, 101.6 |
| port_r_kohm, port_c_pf | 1.179, 2.763 | 1.235, 2.807 | 1.137, 2.680 |
| ref_spur_dbc (at most -45) | -64.1 | -67.4 | -62.0 |
| gating_gain_db (stretch, at least 6) | 8.2 | 7.8 | 8.3 |
| ungated_spur_dbc | -55.9 | -59.6 | -53.7 |
| balance_delay_ns | 1.476 | 1.518 | 1.452 |
| wall minutes, CPU minutes of the whole bench | 1.0, 1.6 | 1.1, 1.6 | 1.1, 1.7 |

## Open items

- The ungated run's net charge is -7 fC a period at tt, against -2 fC gated, because the gated sink's mean is taken with the PFD held. That is about 18 ps of divider delay, or 0.1 dB on the ungated spur.
