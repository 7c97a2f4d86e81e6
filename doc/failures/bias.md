# Bias failures

The bias cell has a PTAT core (M1, M2 and R1, K = 8, in weak to moderate inversion), whose current Ip is the gate-source difference over R1. A replica of the core diode (M6) puts its own gate-source voltage across R7, and a follower (M7) closes that loop. The CTAT current VGS/R7 and 1.5 Ip meet in one PMOS diode (M9), so the sum times any rppd is flat over temperature to first order and does not follow the resistor corner. IB_CP, IB_DIV, IB_RET and IB_BUF are mirrored from that diode. IB_VCO comes from the core alone and rises with temperature, because the coil loses Q when hot.

VBVAR is VMID plus the gate-source voltage of a threshold replica and a flat offset. M30 (30 fingers of 10 um by 1 um, the varactor's L) has its gate on VMID and R36 in its source, and its drain current comes from VDD through R30. R30 and R36 are equal (2.3 kohm), so VBVAR = VMID + VGS(M30) + R30 I(M15), where M15 feeds two units of the sum current (about 50 uA) into R36. The offset, about 0.12 V, is an I R of rppd and follows neither temperature nor the resistor corner. M30 runs in weak inversion, where its VGS falls by 0.5 to 0.6 mV/K, and it moves with the lv_nmos corner, so the varactor's steep region stays on vmid (oscillator notes). VBVAR sits at VDD while the cell is off.

Figures below come from the vco bench's bias sweep (`signoff sim signoff/sikor.toml vco` at each corner: a DC sweep of -40 to 125 C on the corner's process and supply, each output in a diode like its block's input, and an rppd like the filter's R1), schematic. The tt columns at -40 and 125 C and the supply current come from a hand run of the same sweep.

| Output | tt, 25 C | tt, -40 C | tt, 125 C | ss_hot, 125 C | ff_cold, -40 C |
|---|---|---|---|---|---|
| IB_CP (uA) | 50.0 | 50.9 | 49.6 | 44.8 | 55.6 |
| IB_DIV, IB_RET (uA) | 49.8 | 50.8 | 49.4 | 44.6 | 55.4 |
| IB_BUF (uA) | 49.7 | 50.6 | 49.2 | 44.3 | 55.3 |
| IB_VCO (uA) | 99.9 | 79.4 | 134.3 | 114.5 | 95.2 |
| IB_CP times R1 (V) | 0.2485 | 0.2510 | 0.2513 | 0.2492 | 0.2469 |
| VMID (V) | 0.600 | 0.600 | 0.600 | 0.570 | 0.630 |
| VLO, VHI (V) | 0.450, 0.750 | 0.449, 0.750 | 0.451, 0.750 | 0.428, 0.712 | 0.471, 0.788 |
| VBVAR (V) | 0.967 | 1.004 | 0.911 | 0.902 | 1.008 |
| supply current (uA) | 576 | 542 | 635 | 544 | 635 |

Over -40 to 125 C, IB_CP times R1 spreads by 1.2 % on tt, 3.4 % on ss_hot's process and supply and 4.7 % on ff_cold's, and VBVAR falls by 0.563, 0.604 and 0.515 mV/K. VMID, VLO and VHI are fractions of VDD, so at ss_hot and ff_cold the steps to VLO and VHI are 0.142 and 0.159 V.

## Beta multiplier gave 7 uA

A transient of bias alone (EN rising at 1 ns) gave 7.3 uA on IB_BUF at tt, and the current hardly moved when the source resistor was changed.

- Cause: the drain of M2 was drawn to its own net instead of the PMOS diode, so the loop was open and the current came from the start-up device alone.
- Fix: M2 drain on PG. The same run then gave 54 uA on IB_BUF and 109 uA on IB_VCO at tt.

## Icp R1 rose 1.8 times from -40 to 125 C

A hand DC sweep of the first-cut bias, with loads and R1 as in the bench's bias sweep, gave IB_CP times R1 of 0.210 V at -40 C and 0.373 V at 125 C at tt, 1.77 times. The ss and ff process gave 1.72 and 1.81 times. The CML references did the same, which took the first divider cell's swing down to 0.21 V at tt and -40 C.

- Cause: the beta multiplier ran in strong inversion, where I R is proportional to 1/(mobility R). I R rose as mobility fell with temperature, and it followed the resistor corner.
- Fix: the PTAT core and the CTAT sum described above. IB_CP times R1 now stays within 1.2 % over -40 to 125 C at tt, and the three corners agree within 1 % at their own temperatures. With the pump's netlist of the same day at trim code 8 and its output held at 0.6 V, a hand DC sweep gave Icp R1 of 1.972, 1.945 and 1.956 V at -40, 25 and 125 C at tt (1.905 to 1.975 V on ss, 1.956 to 2.026 V on ff).
- The MOS corner still moves the CTAT half. That part of the error is absorbed by icp_trim at calibration, and it does not drift with temperature afterwards.

## Sum rose 15 % at the fast corner when hot

The first sizing of the new core used a core diode of 8 units (10 um by 1 um each). A hand DC sweep on ff models gave a sum that rose by 15.6 % between 25 and 125 C, while tt stayed within 4 %.

- Cause: at ff and 125 C the core's gate voltage NG fell to 80 mV, under four thermal voltages, so the diode M1 left saturation while its copies (M2, M8) did not. The PTAT half then grew faster than the temperature.
- Fix: a core diode of 2 units, which keeps NG above 0.13 V. The spread over -40 to 125 C is now 4.7 % on ff and 3.4 % on ss.

## VMID fell when VBVAR shared the ladder switch

With the VBVAR branch hung from the ladder's top node LT, VMID read 0.597 V at tt instead of 0.600 V (hand DC sweep).

- Cause: the VBVAR branch drew about 47 uA through the ladder switch M31, which dropped a few millivolts across it.
- Fix: R30 goes to VDD directly. VBVAR then sits at VDD while the cell is off, which stays within 1.32 V.

## VBVAR too slow for the oscillator bench

With R30 at 3.8 kohm, VBVAR dipped by 23 mV when the oscillator started in the bench deck (hand run, tt, band 9, 0.7 V) and came back with a time constant of about 30 oscillator cycles, which moved the frequency by up to 300 ppm at 30 cycles (see the oscillator notes).

- Cause: as the oscillation grows, the varactors' mean charge changes, and it returns through the oscillator's gate feed and VBVAR's source resistance.
- Fix: R30 at 2.3 kohm with a 70 uA sink (same drop), and the oscillator's gate feed cut to 500 ohm. The bench's transient points also take the bias cell's outputs at its operating point as sources.

## Start-up

A hand transient of bias alone, once with EN rising at 1 ns and once with VDD ramping with EN tied to VDD, at tt (-40, 25 and 125 C), ss (-40 and 125 C) and ff (-40 and 125 C), brought IB_CP within 1 % of its DC value in 250 to 380 ns in every case, and every output to its value in the DC sweep. Trap leaves a point-to-point ringing of about 1.5 % in the currents read through the 0 V meters at the 2 ns step, so those runs judge the mean of each pair of samples.

## VBVAR followed VDD

With VBVAR at VDD less a PTAT drop (R30 with a 70 uA PTAT sink), the bias sweep read 1.048 V at tt and 25 C, 1.122 V at ff_cold and 0.957 V at ss_hot, and the model bench at ff_cold found the channel at 34 MHz/V (oscillator notes).

- Cause: VBVAR moved with the whole of VDD and not with the varactor's threshold, so at ff_cold the varactor's steep region sat 0.1 V above vmid.
- Fix: the threshold replica and flat offset described above. The same sweep now gives the VBVAR row of the table. The branch draws VS/R36, about 150 uA at tt against 70 uA before, because R30 must stay at 2.3 kohm for the oscillator's control port. A hand transient of the cell alone, with EN rising at 1 ns and 3 pF on VBVAR, brought VBVAR within 5 mV of its DC value in 212 to 252 ns on every process at -40 and 125 C.

## Icp R1 rose at fast MOS with slow passives when cold (attempt 1 of 3)

The crossing run gave bias_icp_r1 = 7.68 % at fast_mos_slow_passives (ff MOS, rppd and cap_cmim at wcs, 1.26 V), with Icp R1 at 264.5 mV at -40 C against 245.5 mV at 25 C. The crossing notes put it down to drain-induced barrier lowering in M8 and M3, whose drains sit far from their diodes' (M1, M4).

We first tried the fix proposed there. An NMOS diode like M1 was placed on top of M1, and a cascode like M8 on M8 with its gate on that diode, so that M8's drain sits at NG as M1's does. M8 had to grow to 4 units of 9 um to keep Icp R1 flat at tt. The rise below 0 C at fast_mos_slow_passives stayed, and once the start-up fix below was in, the cascode gave spreads of 1.8, 4.0, 2.7 and 2.8 % (tt, ss_hot, ff_cold, fast_mos_slow_passives). It also took away the drain-induced part of M8's share, which had kept the corners together, so Icp R1 at each corner's own temperature read 0.2375, 0.2460, 0.2253 and 0.2206 V. That is 11 % apart against 7 % before, which would move the pump current at the corners, so we dropped it.

- Cause: the start-up device M23 was still on when cold. Meters in M23's drain and in R1 (hand run, fast_mos_slow_passives models) showed SX at 0.27 V and 0.64 uA through M23 at -40 C, which is 12.5 % of the 5.08 uA in R1. It fell to 0.06 uA at 0 C and 0.01 uA at 20 C. The weak pull-up M20 gave 3.1 uA on ff models when cold, more than M21 (half of M1, about 2.5 uA) can sink, so SX rose until M23 conducted. M4 then carried the leak on top of M2's current, and M3 copied it into M1 and from there into M8. The PTAT half rose where it should fall. At tt and -40 C M20 gave 2.5 uA against half of the 5.10 uA in R1 for M21, so SX sat at 0.21 V and the leak was 12 nA.
- Fix: M20 at 16 um length (0.7 to 1.5 uA), which alone took the case to 6.06 %. The rest was a rise above 85 C at fast MOS, where NG fell to 0.124 V at 125 C, close to the edge of M1's saturation. The core NMOS (M1, M2 and M8) now have 5 um fingers at the same counts, which lifts NG by 35 to 65 mV (0.184 V at 125 C in the same case). M8 is 3 fingers of 4.92 um and R7 is 58.3 um (15.1 kohm), which brings IB_CP and its flatness at tt back. M21 keeps 10 um, now equal to M1, so it sinks all of Ip.
- Nothing in the mirrors was changed. I(M8)/I(R1) still depends on the process through M8's drain voltage, and that is what keeps the corners within 3.5 % of each other.

Runs: hand DC sweeps of the vco bench's own bias deck (`bench.vco.bias_deck`, -40 to 125 C, each corner's process and supply), schematic netlist, one ngspice run at a time. The fast_mos_slow_passives header was written by `bench.crossings.header`. Folders under /work/runs/bias: crossing_all (every crossing case, old and new netlist), probe_orig (meters in M23, R1, M7 and M8), s4_w=9u_l=1u_ng=1_m=4 (cascode), s3_A (start-up alone) and l05 (final netlist at the sign-off corners).

| Case | icp_r1_spread_pct, before | after | Icp R1 at its own temperature (V), before | after |
|---|---|---|---|---|
| tt | 1.20 | 1.33 | 0.2485 | 0.2483 |
| ss_hot | 3.38 | 2.63 | 0.2492 | 0.2504 |
| ff_cold | 4.73 | 3.95 | 0.2469 | 0.2441 |
| slow_cold | 3.38 | 2.63 | 0.2575 | 0.2566 |
| fast_hot_low | 3.72 | 2.90 | 0.2388 | 0.2373 |
| fast_mos_slow_passives | 7.68 | 3.92 | 0.2645 | 0.2421 |
| slow_mos_fast_passives | 3.59 | 2.28 | 0.2495 | 0.2539 |

The vco bench at tt (`signoff sim signoff/sikor.toml vco --corner tt --out /work/runs/bias/vco_tt`, schematic) gave icp_r1_spread_pct = 1.33 with the change. The crossing run itself (`make crossings`) was not repeated, so its results table still holds the old figure. The row is met in the hand runs and can close once that run confirms it. The start-up transients are in the next entry.

## Supply current over the 0.5 mA budget (attempt 1 of 3)

With meters in every VDD branch (hand DC sweep of the bias deck, tt, 125 C, schematic, /work/runs/bias/orig_branches), the 635 uA split as follows:

| Branch | Current (uA) |
|---|---|
| IB_VCO (M10) | 134.2 |
| IB_BUF, IB_DIV, IB_RET, IB_CP (M11 to M14) | 197.6 |
| VBVAR branch (M15 and R30) | 172.8 |
| ladder (M31) | 77.5 |
| core, start-up and sum diode (M20, M3, M4, M5, M9) | 52.8 |

The outputs take 332 uA and cannot shrink. The VBVAR branch carried VS/R36 because R30 had to stay at 2.3 kohm for the oscillator's control port. The ladder sets the source resistance of VMID, VLO and VHI into the pump's preset switches, so we left it alone.

The VBVAR branch was rebuilt at a tenth of the current. R30 and R36 are 23 kohm, M30 has 3 fingers and M15 gives 5 uA, so the chain's top node VX has the old VBVAR's form at the same current density in M30. A matched PMOS pair brings VX out: M32 is a diode between VX and VY in the chain, and M33 is a follower from VY to VBVAR. Both have their bulks on their sources. M33's current is IB_VCO itself. M10 now feeds VBVAR, and M33's drain is the IB_VCO output, so the follower costs no supply current and acts as M10's cascode. M36 (NMOS on NG, 1.4 um) sinks a PTAT current through M32 and R30. It restores the VBVAR slope, which fell to -0.47 mV/K without it because M30's drain now sits a PMOS gate-source voltage below VX instead of at VBVAR and because M33's PTAT current rises faster than M32's. M34 and M35 hold VBVAR and VY at VDD while the cell is off, so M33 is off and IB_VCO carries no current. C2 (cap_cmim, 30 um square) holds M33's gate. Without it, and with a first pair at 1 um length, VBVAR's source impedance rose from 0.61 kohm at 1 MHz to 2.6 kohm at 10 MHz with a 44 degree phase, because M33's gate capacitance coupled the source to VY. The 0.5 um pair alone still reached 1.0 kohm at 10 MHz and 2.8 kohm at 100 MHz.

Figures from hand DC sweeps of the bias deck with a meter on VDD, schematic (/work/runs/bias/orig and /work/runs/bias/l05 for the final netlist):

| Output | tt, 25 C | tt, -40 C | tt, 125 C | ss_hot, 125 C | ff_cold, -40 C |
|---|---|---|---|---|---|
| supply current, before (uA) | 575.5 | 541.9 | 635.0 | 543.5 | 635.4 |
| supply current, after (uA) | 440.7 | 416.5 | 485.1 | 421.8 | 471.7 |
| IB_CP (uA) | 49.96 | 50.70 | 49.67 | 44.98 | 54.93 |
| IB_DIV (uA) | 49.81 | 50.55 | 49.51 | 44.80 | 54.79 |
| IB_BUF (uA) | 49.64 | 50.39 | 49.30 | 44.54 | 54.65 |
| IB_VCO (uA) | 99.97 | 77.90 | 137.09 | 113.65 | 93.57 |
| VMID (V) | 0.600 | 0.600 | 0.600 | 0.570 | 0.630 |
| VBVAR (V) | 0.9668 | 1.0038 | 0.9095 | 0.9120 | 0.9953 |

VLO and VHI did not move. VBVAR falls by 0.573, 0.614 and 0.525 mV/K on tt, ss_hot and ff_cold (0.563, 0.604 and 0.515 before). M10 now has only VDD less VBVAR across it, 0.13 V on ss at -40 C, so IB_VCO there is 62.4 uA against 66.8 uA before. Elsewhere IB_VCO moves by 2.1 % or less (-1.9 % at tt and -40 C, +2.1 % at tt and 125 C). The follower's offset follows the ratio of IB_VCO to M32's current, which is not the same at every corner. Over -40 to 125 C VBVAR therefore reads 10 to 12 mV higher than before on ss_hot's process and supply, 12 to 14 mV lower on ff_cold's and 15 to 21 mV lower at fast_mos_slow_passives, while tt stays within 1.5 mV.

The vco bench at tt with the change (`signoff sim signoff/sikor.toml vco --corner tt --out /work/runs/bias/vco_tt`, schematic, pinned to one core) met every row:

| Figure | before (vco notes) | after |
|---|---|---|
| f_min_ghz, f_max_ghz | 2.2390, 2.6790 | 2.2390, 2.6791 |
| overlap_min_pct | 61.4 | 61.4 |
| gain_mhz_per_v | 110.2 | 110.1 |
| drift_ppm_per_k | -0.5 | 0.1 |
| amplitude_min_v | 0.353 | 0.349 |
| vbc_max_v, vce_max_v | 0.416, 1.369 | 0.416, 1.373 |
| port_r_kohm, port_c_pf | 1.141, 2.621 | 1.084, 2.629 |
| vbvar_v, vbvar_slope_mv_per_k | 0.9673, -0.563 | 0.9668, -0.573 |

Other checks, all hand runs on the schematic netlist:

- VBVAR's source impedance (an AC current into VBVAR, /work/runs/bias/offac_l05_30u) stays within 543 to 813 ohm from 0.1 to 100 MHz at tt, 603 to 830 ohm at ss_hot and 478 to 761 ohm at ff_cold, with at most 13 degrees of phase. Before it was 2.25 kohm at tt. C2 at 40 um square flattened it further but slowed VBVAR at enable by another 100 to 180 ns, so 30 um was kept.
- Start-up (/work/runs/bias/startup_l05_30u, against startup_orig for the old netlist in the same deck): EN rising at 1 ns with 3 pF on VBVAR brought IB_CP within 1 % of its DC value in 272 to 472 ns (282 to 382 ns before) and VBVAR within 5 mV in 218 to 422 ns (216 to 264 ns before), at tt (-40, 25 and 125 C), ss and ff (-40 and 125 C). A VDD ramp of 1 us with EN on VDD settled IB_CP, IB_VCO and VBVAR within 149 ns of the ramp's end. Each reached its value in the DC sweep.
- Off (EN low): supply 116 nA at tt and 1.37 uA at ss_hot (379 nA and 4.15 uA before). IB_VCO leaks 0.8 nA at tt and 43 nA at ss_hot, against 0.24 and 18 nA before.
- Outside the sign-off corners the budget is still exceeded: 503 uA at ff and 25 C, 561 uA at ff and 125 C, 525 uA at fast_hot_low and 516 uA at slow_mos_fast_passives. The ladder (75 to 92 uA) is now the largest branch after the outputs.

The other benches that hold the bias cell met their rows at tt with the change (`signoff sim signoff/sikor.toml BENCH --corner tt --samples 0 -j 1`, folders /work/runs/bias/BENCH_tt, extracted pump where one exists):

| Bench | Figures |
|---|---|
| pump | slope_var_pct 1.755 %, icp_ua 382.22 |
| divider | retime_margin 131.7 ps, retime_margin_temp 117.1 ps (125 C) |
| spur | ref_spur -63.41 dBc, gating_gain 8.03 dB |
| model | jitter 1.714 ps, bandwidth 1.622 MHz, peaking 1.628 dB, temp_ramp 53.5 mV, relock 6.74 us, frac_spur -61.99 dBc |
| loop | lock_count 0, lock_correction 0.987, model_match 1.78 %, power 21.06 mW (0.3 us settling run, so no lock_us or freq_error_ppm, as in CI at the time) |

The row is met at tt from -40 to 125 C and at ss_hot and ff_cold. Not run: every bench at ss_hot and ff_cold (VBVAR moved by 10 to 14 mV there, and IB_VCO fell at ss when cold), the 20 pump samples, and the crossing run.
