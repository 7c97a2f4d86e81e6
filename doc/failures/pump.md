# Detector and pump failures

Figures below come from the pump bench on the schematic at tt unless a run says otherwise. The bench holds the pump's output at 0.30, 0.60 and 0.90 V, sweeps the detector offset over nine points from 0.42 to 2.08 ns at each level, and reports the worst spread of the eight slopes as slope_var_pct.

## Gate coupling into the pump bias

The first cut gave 28.8 % (hand run of `python3 -m bench.pump`, schematic). The slopes fell from 347 uA at the short offsets to 257 uA at the long ones, and the UP current took about 2 ns to reach its final value.

With the switch in the source, the source of the UP device drops to about 0.92 V while the switch is off and steps back to 1.19 V at turn-on. That step reaches VBP through the gate-source capacitance of the 128 um device, and VBP rose by 96 mV at each turn-on. The diode that holds VBP carries only 50 uA, so it took nanoseconds to recover. VBN saw the same from the DN switch, with a 60 mV dip.

We placed MOS capacitors on VBP, VBN and VBNC. This brought the figure to 5.1 %.

## Memory in the bias lines

With 10 pF on each bias line the result depended on the order in which the offsets were run. Eight settling periods gave 2.2 % and three gave 5.1 %, and running the offsets in rising order gave 10.4 %. The capacitors had made the recovery of VBP and VBN about 20 ns long, so each period still carried part of the disturbance from earlier periods. In the loop the modulator moves the offset every period, so this memory would also show up there.

The UP, DN and offset devices now use L = 0.25 um at half the width, which cuts the coupled charge by four. The capacitors were reduced to 5 pF, which gives a recovery of about 5 ns.

## Reset pulse too long

The reset pulse (DN width at 0.42 ns offset) was 840 ps against about 200 ps. Two slow inverters (L = 0.5 um) sat in the reset path, and UP and DN each drive 32 um of pump gates, which slowed the gates that follow them. We removed the inverter pair and widened the flip-flop output stages. The pulse is now 296 ps at tt. The gates from DN back to DN set this delay, and no separate delay cell is used.

## OUT pulled away from vmid by R1

Holding one offset for several periods gives a net current of up to 35 uA into the filter. The charge lands on C1, but the same current also drops 170 mV across R1, so OUT ran from 0.43 to 0.74 V over the run and the pump currents changed with it. In rising order the slopes fell steadily from 467 to 381 uA (20 %).

The bench then alternated each offset with its mirror about 1.25 ns. It now holds OUT with a bench source at each level instead (see "Output levels" below).

## Pump current 10 % high

At code 8 the DC sweep gave 438 uA of UP current instead of 400 uA. The IB diode sits at 0.37 V, while the trim legs drain into VBP at 0.59 V, so the legs carry about 10 % more than the diode even at L = 1 um. The diode was given 22 units instead of 20, which gave 404 uA. The pump fed from VCC brought this back in a larger form (see "Trim legs in weak inversion").

## Floating resistor body in the filter

The rppd instances first took the kit symbol's default body, sub!, which the netlist keeps as a node of its own inside lpf. Every operating point then warned of a singular matrix at xlpf.sub!, and a deck that also held refdiv2 failed to find its operating point. The bodies of R1 and R3 now connect to VSS.

## VMID pulled down during the preset

A run with refdiv2 in place of the bench's GATE source gave 12.1 % with OUT at 0.25 V throughout (hand run, schematic, tt). In that deck GATE was already high at the operating point, and OFFEN was tied high, so the offset sink drew 100 uA through the closed preset switch. VMID is a tap on the bias cell's resistor ladder and fell to 0.22 V. C1 then charged to that level through the preset, and R1 C1 (630 ns) is far longer than the run.

The pump now turns the offset off itself while any preset is closed, and the bench no longer presets the filter.

## UP current moved with the control voltage

The first cut's UP source had no cascode, because only 0.24 V is left above OUT = 0.90 V at ss_hot from VDD. A DC sweep of the schematic with the switches held on gave the UP current 4.5 to 5.2 % high at 0.30 V and 7.6 to 10.1 % low at 0.90 V against its value at 0.60 V, over the three corners. The detector's operating point moved from 1.15 ns at 0.30 V to 1.46 ns at 0.90 V.

The UP stack is now fed from VCC through an sg13_hv_pmos switch, which UPB drives directly, and the UP source has a cascode in its own well. The reference copies the stack, with a replica switch and a cascode whose drain holds the diode, so that the source device sees the same drain voltage as in the output stack. The static sweep of the pump bench now gives an UP spread of 0.95, 1.08 and 0.94 % over 0.30 to 0.90 V at tt, ss_hot and ff_cold (hand runs of the bench's static deck, schematic).

## Off leakage of the high-voltage switch

With UPB at vdd, the hv switch is left with 0.3 V of gate drive, and its subthreshold current flowed through the UP stack into OUT. A hand DC sweep of the schematic gave 106 nA into OUT at 0.60 V at ss_hot, 4.9 nA at tt and 1.0 nA at ff_cold. Sizing cannot help, because the off current of the device times its on resistance is nearly fixed (about 24 uA ohm at ss_hot for any length).

A 2 um hv PMOS from the switch's drain to VSS, gated by UP, now takes that current while UP is low. The drain then sits at about 0.73 V, below VBP, so the UP source is off. The static deck gives 0.69 nA at tt, 1.00 nA at ss_hot and 0.01 nA at ff_cold out of the filter at 0.60 V (schematic).

## DN stack out of saturation at 0.30 V

With the first sizes of the new pump (DN units of 4/0.25 um and the old quarter-width cascode bias), the DN current fell by 5.8 % at 0.30 V at ss_hot (hand DC sweep, schematic). The cascode's source sat near 0.2 V and the cascode left saturation. The cascode units are now 16/0.25 um, the sink units 8/0.5 um for output resistance, and the cascode bias diode 2/0.25 um. The DN and offset spreads are 2.8, 3.8 and 2.3 % at tt, ss_hot and ff_cold (bench static deck, schematic).

## Trim legs in weak inversion

Fed from VCC, VBP sits near 0.84 V at tt, and the trim legs of 1/1 um drained into it 0.5 V above the diode. The units ran in weak inversion at 2.5 uA, where drain-induced barrier lowering has an exponential effect, and the legs carried 23 % more than the diode. With 50 uA of IB the UP current read 469 uA, and it moved by 2.6 % for 75 mV of VCC. Longer units alone did not cure it (18 % at 4/4 um). Units of 0.5/4 um run in strong inversion and carry 3 % more than the diode. With 21 diode units the static deck gives 391 uA at tt from 50.0 uA of IB_CP, and 0.9 % for 75 mV of VCC.

## Output levels

Holding the output through the filter lets OUT drift with the net charge and drop across R1, and the preset reaches only vlo to vhi. The bench therefore holds OUT with a source that steps through 0.30, 0.60 and 0.90 V in one run. The step's displacement charge lands in the period that holds it, so the first period at each level is not measured.

## Time step of the bench

At a maximum step of 50 and 100 ps, slope_var_pct at 0.60 V read 6.2 and 3.6 % where 10 ps gave 0.3 % (hand runs, tt, schematic). The charge in the UP turn-on and pulse-end regions moved by 2 to 4 fC with the placement of the time points, against 76 fC between adjacent offsets. Extra breakpoints every 10 ps around the UP and DN edges, with 100 ps elsewhere, gave 9.6 %, because the offset's edges fell between them. Tighter tolerances (reltol 1e-4 or trtol 1) at 50 ps cost as much as a 10 ps step. The bench runs at 20 ps, which read 0.8 % against 0.3 % at 10 ps then. On the present schematic the same pair reads 1.439 % against 0.624 % at 0.60 V, and moving the grid by a few picoseconds moves the figure by about 0.5 percentage points (Pump bench cost, Placement noise at 20 ps).

## DN tail into the next period

At ss_hot with OUT at 0.90 V the first slope (0.42 to 0.63 ns) read 321 uA against about 338 uA for the others, 5.6 % in all (sign-off sim of the pump bench, schematic). The PFD's timing was linear within 3 ps. Sense sources in each branch (hand run, ss_hot, 0.90 V) showed the UP charge rising by 68.4 fC a step, as it should, while the DN charge per period moved by about 2 fC a step, and by 5.6 fC less for the first offset. When the DN switch opens, its source and the cascode's source charge up through devices that are by then in weak inversion, so the DN current keeps a tail of tens of uA for over a nanosecond and a few uA well into the next period. Each period's charge therefore depended on the offset before it. With the offsets run mirrored about 1.25 ns, every low offset followed a high one except the first, which followed the middle one.

Larger capacitors on VBP, VBN, VBNC or VBPC, and RC filters between VBP and its NMOS-side copies, did not change the figure. The bench now runs the offsets in rising order after a lead period one step below the range, so that every offset follows the one a step below it and the tail adds the same share to every slope. The same run then read 1.0 %, and the sign-off sim at ss_hot 1.6 % (worst at 0.30 V). In the loop the tail becomes intersymbol interference, which was not measured apart from the within-period part: in the sense run the DN charge moved by about 2 fC for each 0.21 ns step, against 68 fC from the UP pulse.

## Start-up of the bench

The first level measured in a run read 5 % where the others read about 1 %, whichever level came first (hand runs at tt with the levels in both orders). Two things settled over the first 50 to 80 ns:

- refdiv2's receiver couples REFIN through a capacitor to a node biased through about 20 kohm. REFIN started low at the operating point, so the receiver's bias moved for about 100 ns and the PH0 period read 10.009 ns at first. REFIN now sits at vdd / 2 until just before its first edge, which leaves 1.4 ps in the first period.
- The bias lines move by 1 to 6 mV at the first UP and DN pulses after the PFD's release, and recover over about 50 ns. The offset current was 1.3 % low over the first periods. The bench enables the offset from the start and runs five periods before the first measured one. That does not settle it fully: about 0.5 percentage points of the 0.30 V figure at tt is still start-up (Pump bench cost, Fewer start periods).

## refdiv2 in the other phase

The bench takes the time of PH0's first edge from a short run of refdiv2 alone and places the divider edges from it. After the top level's wire loads were added to the bench, PH0 in the main run came 5 ns away from the phase run's, and the bench stopped with no divider edge after a reference edge (sign-off sim at tt, schematic). refdiv2's receiver is AC-coupled, so at the operating point its input sits at the trip point and the receiver, and with it the /2 stage, can start in either state. REFIN now drops low before EN rises, and EN rises before the first clock edge, so that both runs start from the same state. The bench also checks every compared PH0 edge against the phase run within 1 ns.

## Open items

- Icp at code 8 follows IB_CP, which the bias cell gives as 44.8 uA at ss_hot and 55.6 uA at ff_cold, so the static deck reads 342 and 446 uA there.
- The DN tail above gives each period a memory of the one before. The static slope does not show it, and no bench measures its effect on the loop's noise yet.
- With the pump off, OUT above 0.80 V at ss_hot conducts backwards through the UP cascode and source into the leakage drain: the static deck gives 31 nA out of the filter at 0.90 V, against 1.0 nA at 0.60 V.
- A loop that rails high pumps OUT towards VCC. The DN and offset cascodes, whose bulk is VSS, and the preset switches would then see more than 1.32 V. In normal operation at ff_cold (OUT 0.30 to 0.90 V, every switch state and preset, and the bench's transient at 0.30 and 0.90 V) the analog devices see at most 1.07 V (MPUC, drain to source) and the logic gates 1.29 V while they switch (hand checks of the schematic).

## Operating point after the UP turn-on delay (attempt 1 of 3)

The loop balances at an offset of 1.45 to 1.52 ns, not the 1.25 ns of the plan, because the UP current starts about 0.2 ns after UP rises while the gated offset charge is fixed at a quarter of Icp for 5 ns. The modulator's swing of -+0.83 ns then reaches about 0.65 to 2.31 ns of offset, or 0.98 to 2.64 ns of UP pulse with the 0.33 ns reset, beyond the 0.42 to 2.08 ns that the pump rows cover. Moving the balance back would need a smaller offset current, which the architecture fixes at a quarter of Icp, or a faster UP turn-on through the 64 um hv switch.

As this attempt we measured whether the pump stays linear over the wider swing. The cp bench's deck at tt on the extracted pump (the run folder of a `signoff sim signoff/cp.toml cp` run) was rerun by hand with nine UP widths from 0.42 to 2.64 ns in steps of 0.2775 ns:

| Output level (V) | 0.30 | 0.60 | 0.90 |
|---|---|---|---|
| slope variation, 0.42 to 2.64 ns (%) | 1.80 | 1.62 | 1.63 |
| slope variation, 0.42 to 2.08 ns, same netlist (%) | 0.84 | 0.68 | 0.66 |
| mean slope, 0.42 to 2.64 ns (uA) | 386.4 | 384.7 | 382.3 |

The wider swing doubles the spread but leaves it far inside the 10 % limit, so the shifted balance costs no linearity. The balance itself still differs from the plan, and the item stays open until the model or the offset accounts for it.

## Output leakage with the pump off (attempt 1 of 3)

With the pump off, OUT leaks 31 nA at 0.90 V at ss_hot and 170 to 212 nA at fast MOS, 125 C and low supply (make crossings, schematic). In lock the loop cancels a leak with a longer UP pulse, so a leak acts as a small continuous sink beside the pulses, like the bench sink of the spur bench's ungated run at a far smaller current. That run at tt on the extracted pump (signoff sim of the spur bench) read 3003 uV of ripple from a 50.3 uA continuous sink and its pulse, and 1207 uV gated.

Scaled by hand from those two figures to 212 nA, the ripple from the leak is 12.7 uV. Added in phase to the gated ripple it raises the reference spur by 0.09 dB. The extra UP charge is 2.1 fC a period, which moves the balance by 5.5 ps. Neither reaches a row, so we close the item on this estimate. It was not simulated at the crossing corner.

## Memory of the DN tail measured (attempt 1 of 3)

The cp bench holds each UP width for two periods and measures the second, so the DN tail from the width before never lands in a measured period. Its deck was rerun by hand at tt and ss_hot on the extracted pump (run folders of `signoff sim signoff/cp.toml cp`) with the first period after each width step measured as well. The difference between the two periods is the charge that the earlier width leaves behind. A hand script (outside the repository) read both periods' charges from the two runs' logs and gives it below in percent of the charge of the 0.2075 ns step itself:

| Corner | Level 0.30 V | Level 0.60 V | Level 0.90 V |
|---|---|---|---|
| tt | -0.37 to -0.09 % | -0.07 to 0.10 % | -0.04 to 0.13 % |
| ss_hot | -0.66 to -0.33 % | -0.16 to -0.03 % | 0.38 to 0.60 % |

The same difference with no width step (the first measured width) is 0.01 to 0.14 fC, against 78 fC a step. The memory is a fraction of a percent of each step's charge, nearly the same for every width at one level, so in the loop it acts as a small linear filter on the pulse sequence. The part that changes with the width, which could fold the modulator's noise, is at most 0.33 percentage points. We close the item on this measurement. ff_cold was not run.

## Stress in a railed loop (attempt 1 of 3)

When the oscillator cannot reach the channel, the detector gives long UP pulses every period and the sequencer keeps the loop closed through two relock attempts before it starts a new search, so OUT can sit at its upper rail for tens of microseconds. We measured where that rail lies and which devices it stresses, on the extracted pump at ff_cold (vcc 1.575 V, vdd 1.26 V, the cp bench's netlist, hand runs). A DC sweep of OUT with UP held on and the offset off gave 401 uA at 1.0 V, 180 uA at 1.50 V and zero at 1.574 V, so a railed loop takes OUT to VCC.

At OUT = 1.57 V a hand script (outside the repository) took every 1.2 V device's gate-source, gate-drain and drain-source voltage from ngspice's `print all` of the operating point and the extracted netlist's device lines. Only the NMOS halves of the three preset switches exceed 1.32 V: their gates sit at 0 V with OUT on one side, 1.57 V across the oxide. The DN and offset cascodes see 0.95 and 1.00 V drain to source (NCD at 0.63 V, NCO at 0.57 V), the PMOS halves of the presets 0.31 V, and every other device at most vdd.

The item stays open. The next attempt is on the three preset NMOS devices: a thick-oxide device there needs a check of its on-resistance at vhi, or the sequencer must open the loop sooner once the count shows it railed.

## Stress in a railed loop (attempt 2 of 3)

Thick-oxide NMOS halves were tried first, in a hand deck of one preset pair alone (run folder /work/runs/pump/study, tg_*.sp and cas_*.sp). With its gate at vdd an sg13_hv_nmos of 2/0.45 um is barely on at the lower levels. Beside the 2/0.25 um PMOS half the pair read 24.0 kohm at vlo and 13.6 kohm at vmid at tt, and 38.7 kohm at vlo at ss_hot with 4/0.45 um, against 1.18, 2.18 and 2.12 kohm for the present pair. We dropped it.

The three NMOS halves now share one cascode, MNSPC (four 2/0.25 um fingers, gate at VDD), between OUT and their common drain NPRE. In normal operation the cascode is on and NPRE follows OUT. With OUT at VCC the cascode turns off as NPRE approaches VDD, so the switches' gates see NPRE instead of OUT, and the cascode itself sees only OUT less VDD from gate to drain. The PMOS halves stay on OUT.

The check of attempt 1 was repeated with a hand operating-point deck: the pump at code 8 with UP held on, DN, GATE and OFFEN low, every preset open and OUT held at VCC (run folder /work/runs/pump/stress, a script there takes every 1.2 V device's gate-source, gate-drain and drain-source voltage from `print all`). With UP off the deck gave the same figures at ff_cold.

| Corner | NPRE, schematic (V) | NPRE, extracted (V) | Largest on any other 1.2 V device (V) |
|---|---|---|---|
| tt (vcc 1.5) | 1.197 | 1.206 | 1.20 |
| ss_hot (vcc 1.425) | 1.227 | 1.235 | 1.14 |
| ff_cold (vcc 1.575) | 1.176 | 1.184 | 1.26 |

The NPRE column is the gate-to-drain voltage of the three switches. The largest figure on the other devices is vdd across the preset and offset logic. MNSPC sees at most 0.40 V from drain to source and 0.32 V from gate to drain. As in attempt 1, junctions are not counted: MNSPC, MNCD and MNCO still have OUT on a drain over a VSS bulk. Before the change the same deck at ff_cold gave 1.575 V on the three switches. At hot corners NPRE ends above VDD, because the cascode's subthreshold current still exceeds the off current of the three switches, whose gates sit 0.45 to 0.75 V below their sources. At the crossing fast_hot_low (doc/crossings.md) the extracted pump gave 1.283 V. At fast MOS, 125 C, vdd 1.26 V and vcc 1.575 V, which is neither a sign-off corner nor one of the crossings but lies inside the specification's ranges, it gave 1.387 V, which is over the limit.

The cascode costs some on-resistance and settling. The resistances below are for one pair with and without MNSPC. The settling figure is OUT 2 us after a step of the preset source from 0.45 to 0.60 V through the loop filter, the sequencer's CAL_SETTLE before a calibration count (hand decks, study/cas_*.sp).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| on-resistance at vlo, before / after (kohm) | 1.18 / 1.47 | 2.12 / 2.64 | 0.73 / 0.92 |
| on-resistance at vmid, before / after (kohm) | 2.18 / 2.62 | 3.95 / 4.63 | 1.18 / 1.43 |
| on-resistance at vhi, before / after (kohm) | 4.00 / 4.20 | 5.54 / 5.68 | 2.15 / 2.39 |
| OUT short of 0.60 V after 2 us, before / after (mV) | 6.7 / 8.4 | 16.5 / 19.8 | 2.1 / 2.8 |

The cascode's gate current flows from VDD into the filter while the presets are open. It is 0.17 nA at tt and 0.61 nA at ff_cold with OUT at 0.30 V, and 0.02 and 0.08 nA at 0.60 V. At ss_hot the junctions dominate and the off current is 0.10 nA at 0.60 V with or without the cascode. This is far below the 212 nA leak that was closed above.

The layout follows (doc/failures/layout.md, Preset cascode). `signoff run signoff/cp.toml` ended SIGNOFF PASS (run folder /work/runs/pump/signoff_cp), and the cp bench on the extracted pump read:

| Corner | tt | ss_hot | ff_cold |
|---|---|---|---|
| slope_var_pct, extracted (%) | 1.151 | 0.903 | 0.806 |

The same deck at tt on the extraction of the layout before the change read 1.150 % (run folder /work/runs/pump/old_ext_tt, the old cp.tcl drawn and extracted in /work/runs/pump/oldlayout). On the schematic at ff_cold the bench read 1.832 % before and after (`signoff sim signoff/cp.toml cp --corner ff_cold --schematic`, run folders base_sch_ff and new_sch_ff).

We adopted the change. The item stays open for fast MOS at 125 C with the high supply. A thick-oxide cascode with its gate at VCC held NPRE to 1.27 to 1.29 V there in the study deck (4 to 8 um wide), but it gave 2.24 kohm at vlo at tt and 7.12 kohm at vmid at ss_hot with 8 um, and it needs an hv NMOS group in the layout. That is the next attempt.

## Operating point after the UP turn-on delay (attempt 2 of 3)

Attempt 1 measured the pump over the wider swing at tt only. This attempt covers the other two corners and the two places where the spread of UP pulses reaches another block's rule, all on the pump with MNSPC.

The cp bench's deck from the sign-off run above was rerun by hand at ss_hot and ff_cold on the extracted pump, with nine UP widths from 0.42 to 2.64 ns in steps of 0.2775 ns (run folders /work/runs/pump/wide_ss_hot and wide_ff_cold). The 0.42 to 2.08 ns figures are from the sign-off run on the same netlist.

| Corner and level | ss_hot 0.30 V | ss_hot 0.60 V | ss_hot 0.90 V | ff_cold 0.30 V | ff_cold 0.60 V | ff_cold 0.90 V |
|---|---|---|---|---|---|---|
| slope variation, 0.42 to 2.64 ns (%) | 1.79 | 1.42 | 1.13 | 1.78 | 1.78 | 1.81 |
| slope variation, 0.42 to 2.08 ns (%) | 0.90 | 0.70 | 0.56 | 0.81 | 0.69 | 0.72 |
| mean slope, 0.42 to 2.64 ns (uA) | 378.0 | 376.3 | 374.0 | 395.9 | 394.2 | 391.7 |

As at tt, the wider swing doubles the spread and leaves it far inside the 10 % limit.

For the timing, the pump bench ran at each corner on the extracted pump (`signoff sim signoff/sikor.toml pump --corner CORNER --samples 0 -j 1`, run folders /work/runs/pump/pumpbench_CORNER). The working tree then also held uncommitted changes to the bias cell and refdiv2. As a bound, the largest UP pulse in lock ends at the sum of the PFD latency, the operating point, its shift over the three levels, the modulator's 0.83 ns and the reset width. The strobe times are STB from the spur bench (doc/failures/refdiv2.md, Timing of the current cell).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| pump_slope_pvt (%) | 1.755 | 1.042 | 1.441 |
| op_point_ns + op_shift_ns | 1.508 | 1.573 | 1.475 |
| pfd_latency_ns | 0.290 | 0.408 | 0.210 |
| reset_width_ns | 0.329 | 0.471 | 0.238 |
| largest UP pulse end (ns) | 2.957 | 3.281 | 2.753 |
| STB rise (ns) | 3.599 | 3.893 | 3.369 |
| STB after the pulse end (ns) | 0.642 | 0.612 | 0.616 |

The strobe comes at least 0.61 ns after the largest pulse ends, so the 0.3 ns rule holds at every corner with the shifted balance. The lower end of the strobe's window moves from 3.25 ns to 3.58 ns at ss_hot. The reference spur needs no new run, because the spur bench holds its loop at the balance that it measures (doc/failures/spur.md, Balance outside the trial delays at ss_hot), and the model bench takes the operating point from the pump's own transfer curve.

Nothing that the specification checks moves with the later balance, so we close the item on these runs. The loop itself was not run, and mismatch samples of the pump bench were not run.

## cp bench run time and start-up drift

The first cp bench ran each of the 27 width and level pairs in a transient of its own and measured the third period. It took 3 minutes at tt on the schematic and 7.3 minutes on the extracted pump (hand runs of `signoff sim signoff/cp.toml cp`).

- Cause: 27 operating points and 27 start-ups, each 38 ns long, for 27 measured periods.
- Fix: one transient a level, the widths changed between pulses by altering the sources. With five settling periods the tt figure read 1.45 % against 0.80 % from separate runs, because the bias lines were still drifting by about 1 fC a period when the sweep began. Eight settling periods read 0.62 %, and the bench takes 1.7 minutes on the schematic and 6.5 on the extracted pump at tt.

## No start-up path in the pump's own bias

With the bias cell and the extracted pump started from en low and no initial condition (UP held on, OUT held at 0.60 V, code 8, offset off, presets open), the UP current reached half its final value long after the 500 ns that the enable step gives the bias. In hand decks of the same circuit outside the repository, the bias cell's own IB_CP was at half its value after 31 to 68 ns.

| Condition | tt | ss_hot | ff_cold | ss, -40 C, vdd 1.14 V, vcc 1.425 V |
|---|---|---|---|---|
| before (ns) | 6406 | 1152 | 21710 | 699548 |
| with MPSU (ns) | 149 | 213 | 109 | 187 |
| final UP current (uA) | 391 | 344 | 441 | 364 |

The figures are the startup bench's (`signoff sim signoff/sikor.toml startup`, extracted pump, bias schematic), run on the pump of d9827fd and on the pump with MPSU.

- Cause: VBPC, the cascode bias of MPRC, MPC2 and MPC3, is the diode MPBC fed by MNC4 and MNB4, whose gates VBNC and VBN are made by MPC3 and MPC2 from VBPC. This loop has a zero-current state and had no start-up device. With en low it rests there (VBPC at 1.23 V and VBN at 0.04 V at ss, -40 C, hand operating point of the schematic), and after en rises only leakage moves it, which takes longest with slow and cold silicon. Every other bench starts from an operating point with en high, where the solver lands on the on state, so none of them showed it.
- Fix: MPSU, a 1u/0.5u PMOS with its body at VCC, from VBPC to VSS with its gate on VBP. In the zero state the DAC pulls VBP to VSS, so MPSU conducts and pulls VBPC down, which starts MPC2 and MPC3. Once the loop is up VBP sits 0.11 to 0.21 V above VBPC and MPSU is off. Hand decks outside the repository, copies of the startup deck on the schematic netlist with a 0 V meter in MPSU's drain, run at code 8 (the three corners, ss at -40 C, ff at 125 C with both supplies) and at code 0 (ss_hot, ff_cold, ss at -40 C, ff at 125 C) gave a kick of 5.5 to 21 uA, and their operating points an off current of 0.04 pA at ss, -40 C up to 0.17 nA at ff, 125 C, against 26 to 55 uA in the reference. With en low VBP sits above VBPC (1.27 against 1.23 V at ss, -40 C), so MPSU is off and the disabled pump draws nothing more.
- The UP current overshoots to 1.5 to 3.4 times its final value as the loop starts, while VBP comes back from VSS, and is within 1 % of it 300 to 490 ns after en (483 and 486 ns at ss, -40 C). These figures were read afterwards from the raw files of the same schematic runs by a hand script outside the repository (bench.spice.read_raw, the last sample more than 1 % from the value at 3 us). In normal mode the PFD is held then, so no pulse carries it.
- Layout: MPSU is one island in the VCC well of the UP row, past the right dummy. DRC is clean, LVS matches 72 devices and 21 ports, and the area stays at 8425 um2 (`signoff run signoff/cp.toml --only drc,lvs,pex`).

The rows pump_startup (three corners) and pump_startup_cold (ss_hot process and supply at -40 C) now hold the time to 500 ns.

In the whole CI run of e8954b9 every row that held before held again at its corners. cp_slope read 1.154, 0.911 and 0.887 % (0.806 % at ff_cold before), pump_slope_pvt 1.762, 1.051 and 1.440 %, ref_spur -63.42, -66.31 and -60.57 dBc, and the listed bandwidth miss at ff_cold stayed at 1.376 MHz.
