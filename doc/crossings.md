# Crossing corners

The sign-off corners move every device the same way. ss_hot puts slow MOS, slow passives and slow HBTs together with the low supply and 125 C, and ff_cold puts the fast ones together with the high supply and -40 C. The specification's ranges also allow a slow process in the cold, a fast process in the heat at the low supply, and passives that sit at the other end from the transistors. Before the corners count as closed, the shortest bench of every block runs once at four such crossings, outside CI.

## Cases

| Case | MOS (lv, hv) | rppd, cap_cmim | HBT | vdd (V) | vcc (V) | Temperature (C) |
|---|---|---|---|---|---|---|
| slow_cold | ss | wcs | wcs | 1.14 | 1.425 | -40 |
| fast_hot_low | ff | bcs | bcs | 1.14 | 1.425 | 125 |
| fast_mos_slow_passives | ff | wcs | bcs | 1.26 | 1.575 | -40 |
| slow_mos_fast_passives | ss | bcs | wcs | 1.14 | 1.425 | 125 |

The diodes follow the MOS corner. Supplies and temperatures are the ends of the ranges that the sign-off corners in the locked limits span, and each case is a header of the kit's corner libraries written like the hand-run header, with every section checked in its library before a run starts.

The four cases cover the three crossings as follows:

- Slow and cold is slow_cold. It is ss_hot moved to -40 C, where thresholds are highest, so CMOS and TSPC logic at the low supply have the least overdrive, and the coil's copper loss is lowest, so the oscillator's amplitude loop works hardest. The slow sign-off corner is always hot.
- Fast and hot at low supply is fast_hot_low. It is ff_cold moved to 125 C and the low supply, so the fast process meets the smallest headroom and the largest leakage, and fast cap_cmim raises the bands while heat lowers the coil's Q.
- Passives against transistors takes two cases, one each way. fast_mos_slow_passives is ff_cold with rppd and cap_cmim at wcs, and slow_mos_fast_passives is ss_hot with rppd and cap_cmim at bcs. Each therefore differs from a sign-off corner in the passives alone, so a change in a figure belongs to the passives. The HBT corner stays with the MOS corner, so that only the passives move. These cases move the filter, the CML loads, the bias resistors and the tank's MIM caps against the devices that they load or set.

## Running

`make crossings` runs `bench/crossings.py`, which takes the bench list, the cells of each bench and the netlist pattern from the project's sign-off configuration. Every bench runs through its own command with the SIGNOFF_* variables set to the case, in its own folder `build/crossings/CASE/BENCH`, with the cells concatenated from `build/netlist/` as sign-off gives them. The coil's deck has no corner row, so it runs at tt only. At most three ngspice runs go at once (vco and divider keep two each), longest bench first.

| Bench | Cells | Rows judged |
|---|---|---|
| coil | coil | coil_q, at tt |
| vco | vco, coil, vcobuf, bias | freq_low, freq_high, band_overlap, and the project rows bias_icp_r1 and vco_drift |
| divider | vcobuf, div23_cml, div23_tspc, retime_cml, cml2cmos, pfd, bias | retime_margin |
| pump | pfd, cp, lpf, bias, refdiv2 | pump_slope_pvt |
| outbuf | outbuf | out_swing, out_duty |

Limits are read from the locked limits and from the project's own rows in the sign-off configuration. A row that holds at tt only, a mismatch row (pump_slope) and a row that sets its own temperature (retime_margin_temp) judge no crossing. A run fails when its bench exits non-zero, when a row's figure is not printed, or when a figure misses its row. The script prints the tables below and writes them into the Results section, keeps every run's log and figures in its folder and in `build/crossings/results.json`, and exits non-zero on any failure.

## Results

Figures from the schematic, 2026-12-20, commit 21e1c09, from `make crossings` (17 of 17 planned runs, 15.2 min of wall time and 37.2 core-minutes, up to 3 ngspice runs at once).

| Bench | slow_cold | fast_hot_low | fast_mos_slow_passives | slow_mos_fast_passives | tt |
|---|---|---|---|---|---|
| vco | passed, exit 0, 2.2 min | passed, exit 0, 2.0 min | failed, exit 0, 2.4 min | passed, exit 0, 2.4 min |  |
| divider | passed, exit 0, 1.9 min | failed, exit 1, 30 s | passed, exit 0, 2.2 min | passed, exit 0, 1.7 min |  |
| pump | passed, exit 0, 1.9 min | passed, exit 0, 1.9 min | passed, exit 0, 1.8 min | passed, exit 0, 2.1 min |  |
| outbuf | passed, exit 0, 3 s | passed, exit 0, 3 s | passed, exit 0, 3 s | passed, exit 0, 3 s |  |
| coil |  |  |  |  | passed, exit 0, 0 s |

| Row | Limit | slow_cold | fast_hot_low | fast_mos_slow_passives | slow_mos_fast_passives | tt |
|---|---|---|---|---|---|---|
| freq_low, vco.f_min_ghz | at most 2.4 GHz | 2.1373 | 2.3636 | 2.1320 | 2.3648 |  |
| freq_high, vco.f_max_ghz | at least 2.52 GHz | 2.5657 | 2.8157 | 2.5600 | 2.8117 |  |
| band_overlap, vco.overlap_min_pct | at least 20 % | 58.7 | 53.4 | 57.2 | 46.2 |  |
| coil_q, coil.q | 10 to 12 |  |  |  |  | 10.9463 |
| retime_margin, divider.margin_ps | at least 80 ps | 137.4 | not printed | 139.7 | 124.6 |  |
| pump_slope_pvt, pump.slope_var_pct | at most 10 % | 1.520 | 1.389 | 1.077 | 1.556 |  |
| out_swing, outbuf.swing_pct | at least 90 % | 100.458 | 99.654 | 99.933 | 100.398 |  |
| out_duty, outbuf.duty_pct | 45 to 55 % | 49.736 | 49.179 | 49.192 | 50.185 |  |
| bias_icp_r1 (project row), vco.icp_r1_spread_pct | at most 5 % | 3.38 | 3.72 | 7.68, missed | 3.59 |  |
| vco_drift (project row), vco.drift_ppm_per_k | -15 to 15 ppm/K | -4.8 | 0.7 | -3.9 | 9.0 |  |
| vco.amplitude_min_v, printed only | | 0.303 | 0.368 | 0.339 | 0.403 |  |
| vco.gain_mhz_per_v, printed only | | 117.1 | 85.3 | 124.9 | 80.1 |  |
| divider.worst_count_error, printed only | | 0 | not printed | 0 | 0 |  |
| divider.runts, printed only | | 0 | not printed | 0 | 0 |  |
| pump.icp_ua, printed only | | 356.77 | 398.08 | 381.41 | 403.37 |  |
| pump.op_point_ns, printed only | | 1.4623 | 1.5235 | 1.4762 | 1.4795 |  |
| outbuf.current_ma, printed only | | 3.449 | 3.763 | 4.097 | 3.427 |  |

Failures in these runs:

- vco at fast_mos_slow_passives: bias_icp_r1: 7.68 against at most 5 %
- divider at fast_hot_low: exit 1: divider bench failed: build/crossings/fast_hot_low/divider/divider_2520.sp: ngspice failed (exit 1); Error: Transient op failed, timestep too small; retime_margin: divider.margin_ps not printed

## Failures

Every block kept working at slow_cold, fast_mos_slow_passives and slow_mos_fast_passives, and every locked row that these benches serve was met there. Two runs failed, and both failures stay open. The divider's has two layers, because its bench stops before the first point and a hand run past that stop then misses retime_margin. The figures below are from the run above or from the hand runs in Crossing-corner failures, all on the schematic.

| Case | Bench | Failure | Cause | Proposed fix |
|---|---|---|---|---|
| fast_mos_slow_passives | vco | bias_icp_r1 (project row), 7.67 % against 5 % | the bias cell's PTAT mirrors (M3 to M4, M8 to M1) work with unequal drains in weak inversion, so their ratio rises by about 10 % from 0 to -40 C when rppd is at wcs | bias: equal drain voltages for M3 and M8 (cascodes or longer channels), then M8's share set again at tt |
| fast_hot_low | divider | no operating point, so no figure | the TSPC cells' dynamic nodes are ill-conditioned at 125 C on the fast process; rshunt = 1e9 let a hand run on the earlier bias and vcobuf converge, and the bench now carries it, but the run above, on the present bias and vcobuf, still stops at the operating point | divider bench: find an operating point that converges there (for example a short ramp of the supply), then judge retime_margin |
| fast_hot_low | divider, with rshunt = 1e9 (hand run on the earlier bias and vcobuf) | retime_margin, 60.2 ps against 80 ps | the master latch of retime_cml resolves a late input slowly at 1.14 V on the fast process at 125 C (92.4 ps at 1.26 V) | retime_cml: a stronger master data pair or a later sampling edge, checked against hold (109.1 ps there) at every corner |

The bias case needs rppd at wcs with ff MOS, which no sign-off corner gives, so `make crossings` holds it. The retiming case is ff_cold at 125 C and 1.14 V, which a project row of the divider can hold with at = {temp = 125, vdd = 1.14} on ff_cold once the bench's operating point converges there.

Figures that met their rows with little to spare, or that no row holds:

- freq_high is 2.5479 GHz at fast_mos_slow_passives, 1.1 % above its limit, because wcs cap_cmim lowers every band.
- The least oscillator amplitude is 0.304 V a side at slow_cold, where the divider bench assumes 0.3 V from the tank.
- The pump's output leakage with every switch off is 170 nA at fast_hot_low and up to 212 nA over the control range, against 0.05 nA and 83 nA at slow_mos_fast_passives, also at 125 C. No row holds it, and it will add to the reference spur.

A first whole run of the same tree took 15.8 min of wall time and 39.5 core-minutes and printed the same figures.
