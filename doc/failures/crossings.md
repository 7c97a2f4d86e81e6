# Crossing-corner failures

Each entry below failed in `make crossings` (schematic). Hand runs used the same case headers and cells as that run's folders, with the changes named in each entry, and none of them edits a cell or a bench.

## Pump reference current times R1 bows at fast MOS with slow passives

At fast_mos_slow_passives the vco bench's bias sweep gave icp_r1_spread_pct = 7.67 against the project row bias_icp_r1 (at most 5 %). Icp R1 was 264.5 mV at -40 C, 245.5 mV at 25 C and 259.8 mV at 125 C. At ff_cold, which differs only in rppd and cap_cmim at bcs, the same sweep gives 4.73 %.

A hand run put 0 V meters into a copy of the bias cell, in series with its R1, R7, M7 and M8, and swept -40 to 125 C as the bench does. The table gives M8's current over the current in the cell's R1, and M8's share of Icp times the filter-like rppd that the bench reads:

| Case | I(M8)/I(R1) at -40 C | at 25 C | at 125 C | 2 I(M8) R1 filter at -40, 0, 25 C (mV) |
|---|---|---|---|---|
| tt | 1.87 | 1.87 | 1.91 | 93.8, 109.3, 119.8 |
| ff_cold | 2.08 | 2.04 | 2.06 | 111.2, 126.2, 137.4 |
| fast_mos_slow_passives | 2.36 | 2.13 | 2.18 | 129.7, 131.7, 141.9 |

- Cause: the PTAT share that M8 mirrors from the beta multiplier is 1.5 times the R1 current by size, but the two mirrors in its path work with unequal drains. M3's drain sits at NG (0.23 V at ff_cold and -40 C) while its diode M4 has 0.49 V across it, and M8's drain sits at SG (0.57 V) while its diode M1 has 0.23 V. The 1 um devices run in weak inversion at about 5 uA, so drain-induced barrier lowering sets the ratio, and that effect grows as kT/q falls and as the current falls. With rppd at wcs the current is lowest, and from 0 to -40 C the ratio rises by about 10 %. The PTAT part then stays flat where it should fall, and the CTAT part (VGS of M6 over R7) is no longer cancelled. The rise towards 125 C is seen at ff_cold as well and comes from the curvature of the two parts.
- Proposed fix (bias, M1, M3, M4 and M8): give each mirror equal drain voltages, with a cascode on M3 and M8 or with the mirrors at a longer channel, and then set M8's share again at tt. This reworks the bias cell at every corner, so it is not done here and stays open. The case needs rppd at wcs with ff MOS, which no sign-off corner gives, so the crossing run holds it until the fix.

## Divider bench does not reach its operating point at fast MOS and 125 C

At fast_hot_low the divider bench stopped before its first transient point: ngspice gave "Transient op failed, timestep too small" for the 2.52 GHz deck, and the bench exited 1 with no figure. With rshunt 1e8 and the transient fallback for the operating point (Divider bench failures) the bench now runs there, and a hand run read retime_margin 65.3 ps, the setup side at 2.52 GHz, against 80.

Hand runs of that deck with only a 40 ps transient:

| Change | Operating point |
|---|---|
| none | fails |
| vdd 1.26 V | fails |
| itl1 = 1000, 100 gmin and 100 source steps | fails |
| PFD load replaced by 5 fF | fails |
| 25 C | converges |
| rshunt = 1e9 in place of 1e10 | converges |

- Cause: the TSPC cells' dynamic nodes have no DC path but rshunt, and at 125 C the fast process's leakage makes the 1e10 ohm shunt too weak to condition the matrix. The circuit itself has an operating point.
- Fix made in the divider bench: rshunt = 1e9. It converged on the bias and vcobuf of that day, but the whole `make crossings` run on the present bias and vcobuf (commit 21e1c09) stopped at the same operating point again, so the case stays open.
- Original proposal: rshunt = 1e9. A shunt of 1 Gohm draws about 1 nA and gives a 5 fF node a 5 us time constant, far beyond a clock period. The whole bench with rshunt = 1e9 (a driver that swaps the option in every deck) gave margin_ps = 124.5 at slow_mos_fast_passives, against 124.3 with 1e10, so the option does not move the figures.

## Retiming setup margin at fast MOS, 125 C and low supply

With rshunt = 1e9 the divider bench ran at fast_hot_low, counted every cycle right at both frequencies and had no runt, but retime_margin missed:

| Run (schematic, rshunt = 1e9) | margin_ps | Setup at 2.52 GHz (ps) | Hold at 2.52 GHz (ps) | clock_to_q_ps |
|---|---|---|---|---|
| fast_hot_low (ff, bcs, 1.14 V, 125 C) | 60.2 | 60.2 | 109.1 | 57.7 |
| ff, bcs, 1.26 V, 125 C | 92.4 | 92.4 | 109.1 | 62.4 |
| slow_mos_fast_passives | 124.5 | 124.5 | 129.0 | 64.8 |

In the replay runs at zero extra data delay the data crosses 233 ps before the latch clock edge at fast_hot_low, as at fast_mos_slow_passives. The flip-flop's clock-to-Q then pushes out gradually, from 60.2 ps to 66.4 ps (10.3 %) at 79.4 ps of extra delay, where at fast_mos_slow_passives it goes from 81.0 ps to 82.7 ps (2 %). The four clock buffers delay the latch clock by 126 ps at fast_hot_low and by 139 ps at fast_mos_slow_passives.

- Cause: at the low supply the fast process leaves the master latch of retime_cml slow to resolve a late input at 125 C, so its clock-to-Q grows with the data delay well before the edge. The same process and temperature at 1.26 V keep 92.4 ps. The cause inside the latch (tail headroom or regeneration) was not studied further.
- Proposed fix (retime_cml): more setup margin at the low supply, for example a stronger master data pair or a longer sampling-edge delay in the clock buffers. A later edge takes margin from hold, which is 109.1 ps at fast_hot_low and 99.2 ps at tt and 125 C, so the fix needs the divider bench at every corner and both temperature ends. It stays open.
- Project row: the case is ff_cold at 125 C and 1.14 V, which a divider row can give through the sign-off configuration with corners = ["ff_cold"] and at = {temp = 125, vdd = 1.14}. Only the tank's common mode in the bench (from vcc) then differs from fast_hot_low. The row needs the bench's rshunt fix first, and it fails until the retiming is mended.
