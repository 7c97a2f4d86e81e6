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

Figures from the schematic, 2026-12-21, from `make crossings` on the working tree that became commit 0037704 (its cells, benches and netlists were as committed; the flow settings and notes changed afterwards) (17 of 17 planned runs, 17.7 min of wall time and 40.6 core-minutes, up to 3 ngspice runs at once).

| Bench | slow_cold | fast_hot_low | fast_mos_slow_passives | slow_mos_fast_passives | tt |
|---|---|---|---|---|---|
| vco | passed, exit 0, 2.7 min | passed, exit 0, 2.4 min | passed, exit 0, 2.5 min | passed, exit 0, 2.6 min |  |
| divider | passed, exit 0, 1.6 min | passed, exit 0, 2.6 min | passed, exit 0, 1.9 min | passed, exit 0, 1.4 min |  |
| pump | passed, exit 0, 1.7 min | passed, exit 0, 1.6 min | passed, exit 0, 1.5 min | passed, exit 0, 1.5 min |  |
| outbuf | passed, exit 0, 2 s | passed, exit 0, 2 s | passed, exit 0, 3 s | passed, exit 0, 2 s |  |
| coil |  |  |  |  | passed, exit 0, 0 s |

| Row | Limit | slow_cold | fast_hot_low | fast_mos_slow_passives | slow_mos_fast_passives | tt |
|---|---|---|---|---|---|---|
| freq_low, vco.f_min_ghz | at most 2.4 GHz | 2.1362 | 2.3640 | 2.1334 | 2.3637 |  |
| freq_high, vco.f_max_ghz | at least 2.52 GHz | 2.5642 | 2.8160 | 2.5619 | 2.8104 |  |
| band_overlap, vco.overlap_min_pct | at least 20 % | 60.4 | 52.2 | 62.7 | 48.3 |  |
| coil_q, coil.q | 10 to 12 |  |  |  |  | 10.9463 |
| retime_margin, divider.margin_ps | at least 80 ps | 129.4 | 105.9 | 128.7 | 103.8 |  |
| pump_slope_pvt, pump.slope_var_pct | at most 10 % | 1.350 | 1.252 | 1.873 | 1.353 |  |
| out_swing, outbuf.swing_pct | at least 90 % | 100.458 | 99.654 | 99.933 | 100.398 |  |
| out_duty, outbuf.duty_pct | 45 to 55 % | 49.736 | 49.179 | 49.192 | 50.185 |  |
| bias_icp_r1 (project row), vco.icp_r1_spread_pct | at most 5 % | 2.63 | 2.90 | 3.92 | 2.28 |  |
| vco_drift (project row), vco.drift_ppm_per_k | -15 to 15 ppm/K | -3.8 | 0.6 | -3.7 | 9.5 |  |
| vco.amplitude_min_v, printed only | | 0.288 | 0.368 | 0.319 | 0.381 |  |
| vco.gain_mhz_per_v, printed only | | 122.6 | 84.1 | 131.8 | 82.1 |  |
| divider.worst_count_error, printed only | | 0 | 0 | 0 | 0 |  |
| divider.runts, printed only | | 0 | 0 | 0 | 0 |  |
| pump.icp_ua, printed only | | 355.41 | 395.80 | 350.90 | 409.69 |  |
| pump.op_point_ns, printed only | | 1.4606 | 1.5220 | 1.4850 | 1.4747 |  |
| outbuf.current_ma, printed only | | 3.449 | 3.763 | 4.097 | 3.427 |  |

## Failures

Every block kept working at all four crossings, and every row that these benches serve was met there. The run before this one (commit 21e1c09) had two failures: bias_icp_r1 read 7.67 % at fast_mos_slow_passives, and the divider bench stopped at its operating point at fast_hot_low and, once a hand run got past it, read retime_margin 65.3 ps. Both were mended in the cells (bias and retime_cml) and the run above reads 3.92 % and 105.9 ps there. The causes, the fixes and the variants tried are in Crossing-corner failures, the bias failures and the divider failures.

Figures that met their rows with little to spare, or that no row holds:

- The least oscillator amplitude is 0.288 V a side at slow_cold, below the 0.3 V from the tank that the divider bench assumes. The divider bench itself passed there with the vcobuf and bias of this run, 129.4 ps of margin and no count error. IB_VCO fell from 66.8 to 62.4 uA in that case with the reworked bias cell (bias failures, Supply current over the 0.5 mA budget).
- freq_high is 2.5619 GHz at fast_mos_slow_passives, 1.7 % above its limit, because wcs cap_cmim lowers every band.
- The pump's output leakage with every switch off reached 170 to 212 nA at fast_hot_low in the run of 21e1c09. No row holds it, and the estimate in the pump failures (Output leakage with the pump off) puts its effect on the reference spur at 0.09 dB.

