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

## Open items

- The pump bench costs 1.6 to 2.4 core-minutes a run at tt here, against the 0.8 core-minutes that the CI budget leaves it. Reaching that needs a change to what the bench simulates, for example PH0 and GATE replayed from the phase run in place of refdiv2 (58 of the 199 transistors and most of the small steps), and has not been tried.
