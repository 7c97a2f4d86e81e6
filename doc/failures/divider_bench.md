# Divider bench failures

Each entry below stopped or slowed the divider bench itself rather than the design. Hand runs used the headers that `signoff sim` and bench/crossings.py write, with the cells of build/netlist, and the bench's own deck functions.

## Operating point at 125 C

At tt and 125 C the bench stopped before its first transient point with "Transient op failed, timestep too small ... trouble with node p2" (2.52 GHz deck, rshunt = 1e9). The same stop had kept fast_hot_low open (see crossings.md).

We ran both decks of the bench with a 0.2 ns transient:

| Case | rshunt = 1e9 | 1e8 | 1e7 |
|---|---|---|---|
| tt, -40 C | converges | converges | converges |
| tt, 125 C | fails | converges | converges |
| ss_hot | converges | converges | converges |
| ff_cold | converges | converges | converges |
| fast_hot_low | fails | fails | converges |

At fast_hot_low, 5e7 and 3e7 failed as well and 2e7 converged. With rshunt = 1e8 the operating point also failed with gmin at 1e-10 or 1e-11, itl1 = 1000, pivrel = 1e-6, without gmin or source stepping, with KLU, with fixed P levels in place of the modulus logic, and from nodesets taken from the 1e7 solution.

- Cause: the first Newton solve turns to NaN within three iterations. It converges with the first CML cell, the CK1 converter, or the second and third TSPC cells left out, and still fails with only the third TSPC cell left out. KLU reported a singular matrix at the internal noise node of a PSP103 device, whose conductance is 1/mig in the kit's model. Which device gives the NaN was not found.
- A shunt of 1e7 converges everywhere but is not kept. It raised IB_RET by 4 % and moved the ss_hot setup margin by 8 ps (table below).
- Fix: rshunt = 1e8, and ngspice's last fallback for the operating point (`optran`) is a transient from zero in 10 ps steps over 10 ns. Its default of 100 ns steps over 10 us fails there as well. At tt and 125 C the forced fallback gave the operating point of the direct solve within 24 uV on one dynamic node, and the same IB_RET. At fast_hot_low and at ff_cold with 125 C the fallback is taken and costs about a minute per deck.

| ss_hot, 2.52 GHz, 20 steps a period | rshunt = 1e9 | 1e8 | 1e7 |
|---|---|---|---|
| IB_RET (uA) | 44.61 | 44.77 | 46.34 |
| Setup margin (ps) | 86.3 | 87.1 | 94.3 |

## Run time over its CI share

One tt run of the bench took about 10.4 core-minutes in a loaded sign-off run, where CI allows about 4. The CPU time of the same deck swings by a factor of two with the load on the shared machine, so we compared the old and new bench back to back.

Almost all of the time is in ngspice. In an old tt run the two divider runs took 193 s and the four replays 65 s, while each operating point took about a second. In the divider runs, model evaluation (284 PSP103 transistors and 49 r3_cmc resistors) takes 88 % of the time, at about four Newton iterations a step, and the steps are set by the truncation error near 20 a period.

- Cause in the replays: the replayed clock and data were PWL sources on a 9.9 ps grid. ngspice sets a breakpoint at every PWL corner and restarts with a tenth of the step after each one, so a 2 ns replay took 1009 steps where the 5 ps step limit asks for about 400.
- Fix in the replays: B sources with `pwl(time, ...)` on the same grid, which set no breakpoints, and a step limit of a fortieth of a period. The replay then takes 208 steps.
- Fix in the divider runs: reltol = 2e-3 and 16 steps a period in place of 1e-3 and 20. The looser tolerance removes most rejected steps and about 15 % of the iterations, and the longer step removes 19 % of the steps. At 12 steps a period DIV moved by 5 ps, so longer steps are not used.

Back to back at tt on the shared machine (load average 3 to 6):

| Bench | Divider runs (s) | Replays (s) | Whole run (core-min) |
|---|---|---|---|
| Before | 193 to 212 | 65 to 67 | 4.4 to 4.8 |
| After | 155 to 160 | 19 to 24 | 3.1 |

## Figures before and after

From `signoff sim` (schematic, every count right and no runt in every run). Before is the bench of commit 0558d9d, run by hand at ss_hot and ff_cold. fast_hot_low is a hand run with the header that bench/crossings.py writes.

| Case | margin_ps before | after | Setup and hold at 2.52 GHz after (ps) | div_delay_ps before | after |
|---|---|---|---|---|---|
| tt | 137.5 | 137.5 | 140.3, 137.5 | 318.1 | 319.7 |
| tt, -40 C | 138.9 | 138.9 | 147.9, 138.9 | 322.6 | 324.5 |
| tt, 125 C | no figure | 108.0 | 108.0, 109.1 | | 317.8 |
| ss_hot | 85.9 | 86.9 | 86.9, 109.1 | 359.3 | 360.6 |
| ff_cold | 141.6 | 141.7 | 148.4, 141.7 | 282.8 | 284.6 |
| ff_cold, 125 C | | 102.8 | 102.8, 109.1 | | 284.8 |
| fast_hot_low | no figure | 65.3 | 65.3, 109.1 | | 288.2 |

- The margins move by at most 1 ps, and the setup margins at 2.40 GHz by up to 3 ps, which never set margin_ps. The divider delay grows by about 2 ps with the longer steps.
- fast_hot_low misses the 80 ps of retime_margin by 15 ps on setup, as described in crossings.md. With rshunt = 1e7 it read 75.5 ps, because of the larger bias currents.

## Models missing in a run at 125 C

A `signoff sim` of the divider bench at tt failed once in its 125 C run with ngspice's "Unable to find definition of model ... res_rppd", while the same deck ran by hand.

- Cause: the bench runs its two frequencies in two threads in one folder, and `spice.run` rewrote `.spiceinit` before every deck. An ngspice that started while the other thread had just truncated the file loaded no models.
- Fix: `spice.write_spiceinit` writes the file only when its text differs, through a temporary file and a rename, so a reader sees the old file or the new one whole. bench/crossings.py uses the same helper. The failure was not reproduced on purpose after the fix; the whole CI run of 0037704 ran the divider bench at five corners and temperatures without it.

## Open items

- At 3.1 core-minutes a run the bench meets its CI share on this machine at a load average up to about 6, but a run under heavier load, like the 10.4-minute one, would still exceed it. The divider runs are now 85 % of the time.
- Not tried: stopping each divider run two periods after its last judged edge with `stop when` (about 4 % of a run), and the bias cell or the PFD replaced by stand-ins (about 10 % each), which would change what the bench simulates.
- fast_hot_low and ff_cold at 125 C still reach their operating point only through the transient fallback. The kit carries PSP 103.6.0, and IHP-Open-PDK pull request 931 moves it to 103.8.2 for convergence problems. We have not checked whether that removes the NaN.
