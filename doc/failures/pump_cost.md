# Pump bench cost

A run of the pump bench at tt takes 95 to 145 s of CPU on the shared development machine, depending on the load from other jobs (schematic, `--samples 0`). The static and phase decks take 1.5 and 2.7 s of it. The rest is the pump transient, which covers 35 periods of 10 ns in 19225 accepted points and 57036 Newton iterations. Device evaluation takes 91 of its 102 s of analysis time in a run with `rusage`. 87 % of the points sit at the 20 ps largest step, and a point costs three iterations on average. Split into 0.5 ns slices, a period costs 56 to 132 iterations per slice, so even its quiet half is not cheap.

We tried to bring the run down to a third of this. Nothing that held the figures did, and the bench still runs at 20 ps with five start periods. Figures below are hand runs of the bench's own decks at tt on the schematic unless a row says otherwise.

## Larger largest step

| Largest step | Iterations | 0.30 V (%) | 0.60 V (%) | 0.90 V (%) |
|---|---|---|---|---|
| 10 ps | about twice 20 ps | 1.504 | 0.624 | 0.756 |
| 20 ps | 57036 | 1.989 | 1.439 | 1.445 |
| 25 ps | 49916 | 2.209 | 1.957 | 1.975 |
| 30 ps | 43311 | 1.855 | 1.279 | 1.766 |
| 40 ps | 39331 | 5.392 | 4.495 | 4.674 |
| 100 ps | 31399 | 9.368 | 10.505 | 10.421 |

At 20 ps the grid restarts from the source breakpoints and then runs at the limit, so every period samples the gate edges, the UP rise and the pulse end at the same phase. Their trapezoid errors (about 0.2 fC each against a 10 ps run) are then common to all offsets and drop out of the slopes. The exception is a pulse end that falls on refdiv2's switching 2.25 ns after PH0, where the finer steps of that event change its error by 0.35 fC (the offset at 1.86 ns at tt).

From 40 ps the truncation error limits the step in more places, and the grid phase then depends on the run's history. The charge error per period moves between 1 and 4.5 fC from offset to offset. 30 ps looked usable at tt but read 2.276, 1.959 and 1.951 % at ss_hot against 1.628, 1.180 and 0.869 % at 20 ps and 1.320, 0.942 and 0.642 % at 10 ps, so it was dropped.

## Placement noise at 20 ps

Moving every divider edge by a few picoseconds moves the figures by as much as the step changes above. With the first PH0 edge taken 2 ps early, or 5 or 11 ps late, slope_var_pct read 1.512, 1.984 and 2.172 % at tt against 1.989 %. A change to the bench that moves the time grid therefore cannot be judged to better than about 0.5 percentage points from one run.

## Other ways of setting the step

None of these beat a fixed 20 ps:

- Tighter truncation control with a larger limit (trtol 2 at 50 ps, trtol 1 at 100 ps) took 53109 and 61481 iterations, with 3000 to 4400 rejected points.
- Gear integration at 40 ps took 50258 iterations and read 3.667 %.
- Breakpoints from a dummy PWL source ahead of the gate edges, the UP rise and the pulse end, at 40 ps, read 4.183 %. The grid still drifts between a breakpoint and the event.
- A charge meter (a CCCS copy of the sense current into 20 fF and 1 kohm) at 50 and 100 ps did not tighten the steps where the charge was lost and read 6.8 and 9.7 %.
- ngspice has one largest step for a whole run. A capacitor driven by a 6 GHz sine would hold the step near 20 ps in the busy half of each period only, but in a test deck it rejected 31 % of its points (4 % with three phases), and its grid is not tied to the breakpoints. It was not tried on the bench.

## Fewer start periods

The 0.60 and 0.90 V charges did not change by more than 0.01 fC with two or ten start periods, but the first level did. With two start periods slope_var_030_pct read 3.769 %, and with ten 1.502 %, against 1.989 % with five. The first offsets at 0.30 V still carry the bias lines' recovery from the PFD's release, 0.64 fC at 0.42 ns with five start periods. The run therefore keeps five, and the 0.30 V figure at tt includes about 0.5 percentage points of this start-up.

## Saved vectors

The pump deck now saves only the seven vectors that the bench reads. The raw file is unchanged to the byte and the CPU time is unchanged within the machine's run-to-run spread (plus or minus 4 %), but ngspice's peak memory falls from 156 to 34 MB.

## Replaying refdiv2

The pump transient now runs without refdiv2. A B source replays each of its outputs PH0 (net ref) and GATE behind a resistor near refdiv2's own output resistance, into the same PFD, pump and wire capacitances as before. The resistors are 640 ohm on ref and 250 ohm on gate, from 50 uA steps into PH0 and GATE while high (their state when the PFD resets) in a scratch run at tt (build/pump_replay/rout).

The phase run now loads refdiv2 as the pump run does. It holds the PFD (released at 8 ns, DIV 1.25 ns after each REFIN rise), the pump and its bias with OUT at 0.60 V, and the wires, and it records the current into ref and gate through 0 V sources. The replay repeats one period of this run, starting 3.5 ns before its second PH0 rise after 8 ns, where both nets are flat. Its voltage is the recorded net plus the recorded current times the resistor, so the net follows the phase run, and the resistor takes the PFD's kickback at the reset, which moves with the offset. The step between the ends of the period is a few microvolts and is spread over it.

Two effects of the change were not intended:

- The first PH0 edge now comes from the loaded run and lies 12 ps later than before (11.349 against 11.337 ns at tt). The divider edges follow it, so the measured offsets read 0.420 to 2.080 ns instead of 0.409 to 2.069 ns, and every charge at tt is about 4.1 fC higher. This is a placement change of the kind described above.
- B sources set no breakpoints. Without REFIN's source the grid's phase at the replayed edges followed the divider's edges and moved with the offset. That version read 1.497, 1.418 and 2.439 % at tt, ss_hot and ff_cold, with jagged slopes at ff_cold. The deck therefore keeps a PWL source with REFIN's corners that drives only a 1 kohm resistor, so that the grid restarts before each replayed edge as it did with refdiv2.

CPU figures are user time of ngspice or of the whole `signoff sim ... --samples 0 -j 1` run under /usr/bin/time, on the shared machine with 7 to 11 ngspice jobs on 8 cores. The refdiv2 row at tt is a hand run (build/pump_replay/orig_tt) of the pump deck that signoff had written for tt with the previous bench. Its figures and those at ss_hot and ff_cold are the previous bench's signoff figures. All figures come from the schematic.

| Bench | Corner | Pump transient (s) | Whole run (s) | 0.30 V (%) | 0.60 V (%) | 0.90 V (%) |
|---|---|---|---|---|---|---|
| refdiv2 | tt | 136.9 | not run | 1.989 | 1.439 | 1.445 |
| refdiv2 | ss_hot | not run | not run | 1.628 | 1.180 | 0.869 |
| refdiv2 | ff_cold | not run | not run | 1.229 (worst level) | | |
| replay, no REFIN corners | tt | 84.8 | 102.4 | 1.497 | 0.553 | 0.809 |
| replay, no REFIN corners | ss_hot | 80.8 | 97.4 | 1.418 | 0.852 | 0.664 |
| replay, no REFIN corners | ff_cold | 78.9 | 96.5 | 2.439 | 2.165 | 2.129 |
| replay | tt | 90.8 | 104.8 | 1.861 | 1.024 | 1.192 |
| replay | ss_hot | 94.5 | 109.9 | 1.230 | 1.055 | 0.644 |
| replay | ff_cold | 90.9 | 105.5 | 1.503 | 1.116 | 1.139 |

The replay rows come from build/pump_replay/replay_CORNER and build/pump_replay/grid_CORNER. With REFIN's corners the worst figure moves by -0.13, -0.40 and +0.27 percentage points at the three corners, inside the placement noise. The smaller figures at tt come mostly from the slope at 1.86 ns, whose kink from refdiv2's switching at the pulse end is gone (386.2 against 383.9 uA at 0.30 V, rounded). The other figures (icp_ua, offset_ua, op_point_ns, gate_width_ns, pfd_latency_ns) agree to 0.2 uA and 2 ps at tt.

Over the 20 mismatch samples at tt (build/pump_replay/grid_samples, `--samples 20 -j 4`) the worst figure is 2.266 % (sample 6) against 2.124 % (sample 5) before. Sample by sample the figure moves by -0.51 to +0.87 percentage points, with a mean of -0.03, so one sample moves by more than the placement noise. The pump transient took 92.1 s on average and at most 105.8 s in these runs.

The pump transient falls by a third, but the phase run grows from 2.7 s to 12.6 to 14.1 s, because it now simulates the PFD, pump and bias for 28 ns from their operating point. The whole run therefore falls by about a quarter (from about 140 s, the transient plus the 4 s of the other decks, to 105 s). Without refdiv2 the PFD and pump still need about 90 s at 20 ps.

## Merged fingers in the extraction (attempt 3 of 3)

We count the step and schedule trials above as attempt 1 on this item and the replay of refdiv2 as attempt 2. The drawn pump then doubled the bench, because signoff's extraction keeps every finger as a device (204 against 70 in the schematic). The benches now simulate the project's own extraction with the fingers merged (doc/failures/layout.md, Merged extraction for the benches). Two pump bench runs at tt side by side on the shared machine (`signoff sim ... pump --corner tt --samples 0 -j 1`, extracted, layout of commit bfaf7de) took 110 s with the merged netlist and 219 s with signoff's, and read pump_slope_pvt 1.636 and 1.657 %.

A run now costs about 1.8 core-minutes, as on the schematic, against the 0.8 that the CI budget leaves it. What remains is the PFD and pump at a 20 ps step, which attempt 1 showed cannot be relaxed without moving the slopes by more than the placement noise. We see no further cut that keeps the figures, so the item stays open as out of reach at about 1.8 core-minutes a run.

## Open items

- The pump bench costs about 1.7 core-minutes a run at tt here with the replay, against the 0.8 core-minutes that the CI budget leaves it. The transient without refdiv2 is still the PFD and pump at 20 ps. A phase run with an equivalent load in place of the whole PFD, pump and bias would save up to 10 s of it.
