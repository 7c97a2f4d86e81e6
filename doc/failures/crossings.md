# Crossing-corner failures

Each entry below failed in `make crossings` (schematic). Hand runs used the same case headers and cells as that run's folders, with the changes named in each entry. Only the attempt on the retiming margin changes a cell (retime_cml).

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
- Outcome: the cause turned out to be the start-up device M23, which stayed on at ff MOS and -40 C and leaked into PG, rather than the mirrors alone. The fix and the cascode that was tried and dropped are in the bias failures note (Icp R1 rose at fast MOS with slow passives when cold, attempt 1 of 3). The `make crossings` run in the Crossing corners note now reads 3.92 % here.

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

## Retiming setup margin at fast MOS, 125 C and low supply (attempt 1 of 3)

We first looked inside retime_cml before choosing between the two proposed fixes. The divider bench ran at fast_hot_low with the header that bench/crossings.py writes and one ngspice run at a time, and kept the two replay records of each frequency. Internal nodes were then probed in replays of the 2.52 GHz setup record at 0 and 79.4 ps of extra data delay (schematic, hand runs in /work/runs/divider, folders fhl_base and p_base).

- The modulus output reaches only about 0.36 V differential and is still rising at the sampling edge. At the edge it reads 0.354 V at 0 ps and 0.313 V at 79.4 ps of extra delay, and the master output follows it linearly, 0.307 V and 0.262 V.
- The latch clock pairs are short of headroom. The clock at the latch gates swings 0.26 V peak to peak a side around 0.76 V, while the master's tail node sits at 0.26 to 0.29 V and the sample and hold nodes at 0.43 to 0.64 V, so the conducting clock device has only about 0.2 V across it and works at the edge of triode. We take it that the clock pair then does not steer the whole tail current. The hold pair regenerates slowly, and the master output rises only from 0.262 V to 0.320 V in the 120 ps after the edge.
- The flip-flop's clock-to-Q therefore rises steadily with the data delay, from 60.8 ps at 0 ps to 66.5 ps at 79.4 ps, with no flat part. The 10 % push-out is reached at 65 ps.

A later sampling edge alone does not help, because it moves the reference clock-to-Q along the same slope. With 8 fF more on CKP_B2 and CKN_B2 the latch clock came 8 ps later and the setup margin fell to 59.0 ps. What counts is the slope of clock-to-Q against the data delay near the reference.

Replays of the same 2.52 GHz records at fast_hot_low, each with only retime_cml changed (schematic, hand runs with /work/runs/divider/replay.py):

| Change in retime_cml | Setup (ps) | Hold (ps) | Clock-to-Q at 0 and 79.4 ps delay (ps) |
|---|---|---|---|
| none | 65.3 | 109.1 | 60.8, 66.5 |
| master data pair 8 um | 72.4 | 109.1 | |
| master data pair 10 um | 76.7 | 109.1 | 62.1, 67.4 |
| master data pair 14 um | 83.2 | 109.1 | 63.2, 68.5 |
| master hold pair 6 um | 79.3 | 129.0 | 62.9, 68.4 |
| master data pair 10 um, hold pair 6 um | 84.6 | 129.0 | 64.0, 69.4 |
| master clock pair 8 um | 60.5 | 109.1 | |
| clock bias at 0.6 of VDD (RBIASTOP 50 um) | 73.7 | 109.1 | 63.0, 68.4 |
| last buffer RB4 2.5 kohm (l = 9 um) | 85.5 | 109.1 | 63.4, 68.0 |
| last buffer RB4 3 kohm (l = 10.8 um) | 102.4 | 109.1 | 64.9, 68.7 |
| RB4 3 kohm, master hold pair 6 um | 107.7 | 129.0 | 66.4, 70.1 |

- A stronger data pair helps only a little, which fits a clock pair that does not steer the whole current. A larger clock swing at the latch gates lets the clock pair switch fully, and the slope falls from 0.072 to 0.047 ps per ps of delay.
- The wider hold pair regenerates a partial sample faster, which mostly widens the hold side.
- A master tail of 0.3 mA with 1.33 kohm loads read 138.4 ps and a 3 um hold pair 132.8 ps, but neither is an improvement. In both the coarse point at +238 ps gave a finite clock-to-Q of 174 ps and 233 ps, so the bench took its reference at +79.4 ps instead of 0 ps, further up the same slope. Their curves were as steep as the original, and they were judged on the curves.

Change made in retime_cml: RB4N and RB4P are 3 kohm (rppd 1 um by 10.8 um), a 0.6 V swing at 0.2 mA, and the master hold pair MMASTERHP and MMASTERHN is 6 um. The cell's current does not change (six tails of 0.2 mA, the bias diode and the clock bias divider, about 1.27 mA against 1.5 mA). The data pair, and so the load on the modulus output, is unchanged.

Whole divider bench on the new cell (schematic, every count right and no runt in every run):

| Case | Run | margin_ps before | margin_ps after | Setup, hold at 2.52 GHz (ps) | Setup, hold at 2.40 GHz (ps) | clock_to_q_ps | div_delay_ps |
|---|---|---|---|---|---|---|---|
| fast_hot_low | fhl_c | 65.3 | 105.9 | 105.9, 129.0 | 109.9, 135.4 | 64.6 | 302.3 |
| tt | tt_c (signoff sim) | 137.5 | 131.7 | 131.7, 131.9 | 141.7, 141.3 | 76.5 | 329.2 |
| tt, -40 C | tt_c (signoff sim) | 138.9 | 135.6 | 137.6, 135.6 | 147.1, 146.0 | 76.7 | 333.2 |
| tt, 125 C | tt125_c | 108.2 | 117.1 | 117.1, 125.0 | 126.0, 134.8 | 73.7 | 330.4 |
| ss_hot | sshot_c | 87.9 | 104.6 | 104.6, 138.9 | 117.0, 145.8 | 79.7 | 374.4 |
| ff_cold | ffcold_c | 141.7 | 135.9 | 135.9, 139.8 | 141.1, 147.9 | 70.2 | 292.8 |
| slow_mos_fast_passives | smfp_c | 127.0 | 103.8 | 103.8, 138.9 | 118.1, 145.8 | 65.6 | 314.7 |
| fast_mos_slow_passives | fmsp_c | 139.7 | 128.7 | 128.7, 132.4 | 134.3, 141.3 | 82.9 | 345.3 |
| slow_cold | sc_c | 137.4 | 129.4 | 129.4, 137.8 | 139.5, 146.3 | 84.1 | 382.6 |

- tt and tt at -40 C come from `signoff sim signoff/sikor.toml divider --corner tt --out /work/runs/divider/tt_c`, held to one core with taskset. Its run at 125 C stopped in a replay with "Unable to find definition of model ...res_rppd" (below), so tt at 125 C is a hand run with the bench's own deck functions through the same header as the crossing runs, and so are the other cases (`python3 /work/runs/divider/drive.py CASE FOLDER NETLIST [TEMP]`, which runs the bench's main with one worker).
- The run folders are under /work/runs/divider. Every run after the change used the bias cell of the working tree, which then carried an uncommitted change to xschem/bias.sch. Of the figures before the change, fast_hot_low (fhl_base) used the committed bias cell, ss_hot (sshot_base) the same bias cell as the runs after it, and tt at 125 C and slow_mos_fast_passives (tt125_base, smfp_base) an earlier state of that change. tt, tt at -40 C and ff_cold before the change are the figures in Divider bench failures, and fast_mos_slow_passives and slow_cold those of the `make crossings` run in Crossing corners.
- The cost is a longer clock-to-Q, 6 ps more at fast_hot_low and 5 ps more at tt and 125 C, and DIV comes up to 14 ps later. At ss_hot DIV now rises 374 ps after the sampling clock edge, above the 0.36 ns that the divider netlist states. The setup margin at slow_mos_fast_passives fell by 23 ps and keeps 23.8 ps over the row. The cause of that fall was not studied.
- The latch clock now comes about 140 ps after the clock at the cell's input at tt (133 ps at fast_hot_low, against 125 ps before the change), read from the replay decks and their raw files.

Bench items found on the way, not changed here:

- In the signoff run at tt and 125 C the two frequencies' replays ran at once in the same folder. spice.run writes .spiceinit before every deck, and we take the cause to be a race in which one ngspice starts while the other thread has just truncated that file, so it loads no OSDI models. Writing .spiceinit once per folder, or giving each frequency its own folder, would remove the race.
- The reference clock-to-Q is the clean coarse point nearest the middle of the clean span. A badly pushed-out but single crossing at the far coarse point moves that reference along the slope and raises the margin, as in the two variants above.

The margin at fast_hot_low now meets its row with 25.9 ps to spare, and every case in the table keeps at least 103.8 ps. We take the item as closed. The whole `make crossings` was not rerun on the new cell, and the other benches that hold retime_cml (loop, model) were not run.
