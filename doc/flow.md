# Logic through the stock OpenROAD flow

The logic's synthesisable top, `sikor_logic` with the sources listed in `rtl/rtl.mk`, is taken from RTL to a routed layout by the stock OpenROAD-flow-scripts flow of the kit (platform ihp-sg13g2, installed in `$FLOW_HOME`). The d_cosim wrapper and the testbenches are not part of it. The flow only estimates the logic's timing and power for the synthesizer. Nothing from it is placed in the transistor-level decks.

`make flow` runs `flow/run.sh`, which cleans and runs the installed flow up to `finish` with one worker (NUM_CORES=1), times the routed design in its own OpenROAD sessions and prints four figures:

| Figure | Read from |
|---|---|
| flow.setup_slack_ns | worst setup slack, slow and fast Liberty corners, each in its own session |
| flow.hold_slack_ns | worst hold slack, the same sessions |
| flow.violations | violations left by detailed route, plus the max slew, max capacitance and max fanout violators of the worse corner for each rule |
| flow.power_mw | total power at typ_1p20V_25C with the activity of a locked loop |

The ORFS work folder (results, logs, reports, objects) is `build/flow`, and the figure reports are in `build/flow/reports/ihp-sg13g2/sikor_logic/base/figures`. `make lvs` is left out because it fails as installed. A missing, empty or unreadable report makes the script exit non-zero and print no figure. The sign-off bench `flow` runs `make -s flow`.

## Clocks

| Clock | Port | Period (ns) | Rising edge (ns) | Registers |
|---|---|---|---|---|
| ph0 | ph0 | 10.0 | 0 | sequencer, register block, counter windows, lock detector history, reset synchronizer |
| div | div | 8.333 | 0 | modulator, divider-edge count, watchdog |
| stb | stb | 10.0 | 3.20 | lock detector's strobe samples (up_late, dn_late, dn_early_seen) |
| up | up | 10.0 | 0.40 | dn_early, the early-divider-edge flop |

The div period is the shortest divider cycle, 21 periods at 2.52 GHz. stb and up both follow the reference edge on ph0 by a fixed delay, so they are timed as one family with ph0. stb is placed at its earliest, 3.2 ns, and up at the slow PFD's latency, which is the tight case for dn_early into dn_early_seen. The strobe can also come as late as 3.7 ns, so an inter-clock setup uncertainty of 0.5 ns is added from stb to ph0. Every clock further has 0.10 ns of setup and 0.05 ns of hold uncertainty.

## Crossings

ph0 and div are asynchronous. Each crossing below gets a `set_max_delay -ignore_clock_latency` bound and `set_false_path -hold`, and every other path between the two clocks stays timed, so a crossing that the RTL gains later shows up as a failing synchronous path.

| From | To | Bound (ns) | Why it is safe |
|---|---|---|---|
| Gray count (div) | counter.gray_meta (ph0) | 4.0 | two-flop synchronizer on a count of which one bit changes a cycle, with the bits kept within one divider cycle of each other |
| watchdog.ref_lost (div) | watchdog.lost_meta (ph0) | 4.0 | two-flop synchronizer |
| watchdog.ref_lost (div) | lock, hold_pfd, off_en, status | 6.0 | the analog blocks take it at once by design |
| watchdog.ref_lost (div) | dn_early's clear (up) | 4.0 | an asynchronous clear |
| toggle, ref_lost_seen, hold_held, run (ph0) | first stage of the div synchronizers | 4.0 | two-flop synchronizers |
| frac_held, int25_held, captured (ph0) | modulator (div) and p | 8.0 | changed only while the modulator is frozen or before its first edge |

The inputs en, stby, frac, int25, man, man_band and man_trim are asynchronous to every clock. They get an 8.0 ns bound and no hold check, because each is synchronized, sampled while it is held, or only switches outputs. up and dn as data are sampled at any phase on purpose, so their paths to the stb and up flops are bounded at 1.0 ns with no hold check.

## Ports

Every input is driven by sg13g2_buf_4 and every output carries 10 fF. p must settle 2 ns before the next divider edge, so that the divider can load the next modulus. The analog controls and the status are given 2 ns before the next ph0 edge, which also keeps hold_pfd's release from the falling ph0 edge well ahead of the next reference edge.

## Corners and derate

Both Liberty corners of the platform are loaded in the flow (CORNERS = slow fast), so that repair works on slow_1p08V_125C and fast_1p32V_m40C at once. The SDC sets a 5 % derate on cells and nets (early 0.95, late 1.05). The final figures time each corner in its own session on the routed layout with the flow's extracted SPEF. The platform has one extraction rule set, so both corners use the same parasitics.

## Settings

| Variable | Value | Reason |
|---|---|---|
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast, the platform's sg13g2_stdcell Liberty | the flow repairs only one corner otherwise |
| HOLD_SLACK_MARGIN | 0.05 ns | hold margin against the difference between the flow and the final sessions |
| SETUP_SLACK_MARGIN | 0.10 ns | margin for the parasitics that change between global and detailed route |
| CTS_CLUSTER_SIZE | 8 | the Liberty fanout limit of 8 binds the tree's leaves too |
| CTS_BUF_DISTANCE | 20 um | buffers along the root's run, for the same limit; at 100 um the divider tree's root drove 16 cluster buffers |
| CTS_BUF_LIST | sg13g2_buf_2, sg13g2_buf_4 | the default tree of sg13g2_buf_16 took about half of the logic's power |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | with the tracks above, routing takes about a third of the time |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | decap cells break the routing rules when placed before detailed route |
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| SYNTH_ARGS | -booth | the one-cycle trim path (count_mid to trim) closes at the slow corner only with Booth multipliers |

The port budgets count from the clock port, not from the mean clock arrival, so SKIP_CTS_REPAIR_TIMING and POST_CTS_TCL are left at their defaults. The tree latency (about 0.5 ns) then counts against every output budget.

## Power

The power session redefines div at 10 ns, because the divider runs at the reference rate in lock. The register outputs get the toggle rates of a locked loop, counted from the RTL:

- sequencer.timer, counter.left and counter.edges count in binary, so bit k toggles 2^-k times a cycle,
- the Gray count and its two synchronizer stages toggle bit k 2^-(k+1) times a cycle,
- the modulator's state bits toggle 0.5 times a cycle,
- the watchdog's toggle and its synchronizer 0.5, beat 1.0, and the idle count as a binary count from 0.5,
- dn pulses once a period, and up is a clock,
- every other register and input holds.

## Results

The figures below come from a whole run of the flow with the settings of `flow/config.mk` and the constraints of `flow/sikor_logic.sdc` as committed (ORFS `make ... finish` with NUM_CORES=1 in a scratch work folder, then the report sessions of `flow/report.tcl` and `flow/figures.py` exactly as `flow/run.sh` calls them). The flow bench in the whole CI run of commit 0037704 printed the same four figures, in 41 minutes of one core.

| Figure | Value | Limit | Corner |
|---|---|---|---|
| setup_slack_ns | 0.5348 | at least 0 | slow (fast 0.8099) |
| hold_slack_ns | 0.0622 | at least 0 | fast (slow 0.2145) |
| violations | 0 | 0 | no routing violation, no max slew, capacitance or fanout violator |
| power_mw | 3.2561 | at most 3 | typ |

The design holds 342 flip-flops and about 4,800 cells (fill aside) in a core of 144,426 um2 (40 % utilization). The flip-flops take 1.90 mW of the power even with their data held, the clock network 0.74 mW and the rest of the logic 0.62 mW. The open power row and what was tried are in the failures notes of the flow.

The whole run took 2,352 s of wall time and 2,304 s of CPU time on one core, while other jobs loaded the machine, and detailed route took most of it. The bench is allowed 60 minutes.

The critical setup path is the trim arithmetic in the ph0 domain (sequencer.count_mid to sequencer.trim), which is a true one-cycle path. It needs Booth multipliers to close at the slow corner.
