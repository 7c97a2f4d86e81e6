# Logic flow failures

## Channel word bound against the modulator

The first constraints bounded the asynchronous inputs at 5 ns. After clock tree synthesis the flow reported 15 setup misses down to -2.52 ns at the slow corner, all from the frac pins into the modulator's accumulators and y. Until the first ph0 edge after enable has captured them, the pins reach the modulator directly, through the three cascaded 12-bit adders of the MASH. Those adders take about 7.3 ns at the slow corner, which the divider's own 8.333 ns period allows. The repair inserted 115 buffers and still missed by 1.54 ns.

The bound on the inputs and on the captured word (frac_held, int25_held, captured) is now 8.0 ns, just under the shortest divider cycle. The word changes only while the modulator is frozen or before its first divider edge, so the bound only needs to keep the path within one divider cycle.

## Clock tree of sg13g2_buf_16

With the stock tree settings and CTS_CLUSTER_SIZE 8, the tree builder inferred sg13g2_buf_16 for all 87 of its buffers. A power session at typ_1p20V_25C on the tree-built design (placement parasitics, locked-loop activity) gave 4.46 mW, of which the clock network took 1.69 mW and the flip-flops 1.91 mW. A cluster of eight flip-flops needs no such driver. With CTS_BUF_LIST set to sg13g2_buf_2 and sg13g2_buf_4 the same session on the next run gave 2.97 mW, with 0.58 mW in the clock network.

The 342 flip-flops alone take about 1.9 mW at typical, about 5.5 uW each at 100 MHz even when their data holds (the Liberty's clock-pin energy), so the logic's power stays close to its 3 mW limit whatever the data does.

## Trim path at the slow corner (attempt 1 of 3)

The trim table's arithmetic (two squares, a product and fifteen compares) lies on a one-cycle ph0 path. count_mid is written on the edge that ends the last calibration count, and trim takes trim_code on the next edge in CAL_TRIM, so no multicycle exception applies. With yosys's default multipliers the flow met it by 0.10 ns after clock tree synthesis and missed it by 1.16 ns after global route, and the repair after global route left -0.602 ns at the slow corner on sequencer.trim (run in /work/runs/flow/run1, stopped during detailed route).

We set SYNTH_ARGS to -booth, so that yosys builds the products with Booth encoding. The synthesized area went from 58,482 to 59,660 um2. On the routed design the worst setup slack is now 0.5348 ns at the slow corner and 0.8099 ns at the fast one (run in /work/runs/flow/attempt1, `SYNTH_ARGS=-booth` with the settings of `flow/config.mk`, then `flow/report.tcl` by hand at each corner). The item is closed, but the path has little room. A register stage in the trim arithmetic or one more cycle in CAL_TRIM would remove it from the flow's critical paths, and that is a change to the RTL.

## Report session crash

The first figure sessions read the rule counts with sta::max_slew_violation_count and its siblings, as the flow's own metrics do. On the routed design of /work/runs/flow/attempt1 the fanout count stopped OpenROAD with a segmentation fault in sta::CheckFanouts::check, and the script exited with status 1 and printed no figure. `report_check_types -max_fanout -violators` lists the same check without the crash, so every rule is now counted from the violators that it lists.

## Power at the typical corner (attempts 1 and 2 of 3)

After the smaller clock buffers (above) the routed design of /work/runs/flow/attempt1 draws 3.0994 mW at typ_1p20V_25C with the locked-loop activity, against a limit of 3 mW. The flip-flops take 1.898 mW, the clock network 0.665 mW and the rest of the logic 0.537 mW. The item stays open. A second attempt would try a tree of sg13g2_buf_2 alone, and anything more has to come from the RTL (fewer flip-flops clocked at 100 MHz in lock, or clock gating of the calibration registers).

Attempt 2 was the divider tree with buffers every 20 um, which the fanout limit needs (below). The routed design then draws 3.2561 mW at typ: 1.898 mW in the flip-flops, 0.736 mW in the clock network and 0.622 mW in the rest. The buffers that clear the fanout violation cost about 0.07 mW, and the rest of the rise came with the new placement. The item stays open, and the next attempt is in the RTL: the calibration arithmetic and the search registers hold their values in lock, so a clock gate on them, or fewer of them, is where the 0.26 mW can come from.

## Fanout of the divider clock's root (attempts 1 to 3 of 3)

The routed design of /work/runs/flow/attempt1 has no violation left by detailed route, and no max slew or max capacitance violation, but clkbuf_0_div drives 16 loads against the Liberty limit of 8. The divider tree has 96 sinks in 16 clusters of up to 8, and the H-tree's upper branches are shorter than the 100 um of CTS_BUF_DISTANCE, so no buffer is placed between the root and the cluster buffers.

A second run rebuilt only the tree on the placed design of attempt 1, with CTS_BUF_DISTANCE at 20 um (`make -C $FLOW_HOME ... CTS_BUF_DISTANCE=20 clean_cts cts` in /work/runs/flow/attempt2). The divider tree then had a path depth of 5 in place of 2, and at the slow corner with placement parasitics no max fanout, slew or capacitance violator was left (attempt 1's tree at the same stage: clkbuf_0_div at 16). Setup slack at that stage was 0.12 ns against 0.13 ns and hold slack 0.21 ns against 0.22 ns. The extra buffers cost power, 2.9876 mW against 2.9183 mW at typ on the same stage, and the routed figure of attempt 1 was 0.18 mW above its tree-stage figure. This setting was not taken through routing, because a full run takes about 40 minutes, so it is not adopted and the item stays open.

As attempt 3 the whole flow ran with CTS_BUF_DISTANCE at 20 um and the present constraints, and the report sessions of `flow/report.tcl` read the routed design (scratch work folder outside the repository, 2,352 s of wall time on one core). No max fanout, slew or capacitance violator and no routing violation was left, and the slacks were unchanged (0.5348 ns setup at slow, 0.0622 ns hold at fast). The setting is adopted and the item is closed. Power rose to 3.2561 mW (Power at the typical corner, attempt 2).

## Bench time-out

The bench was first entered with minutes = 40, from the 40 minutes of wall time of the run in /work/runs/flow/attempt1. `signoff sim signoff/sikor.toml flow --out /work/runs/flow/sim` with the adopted settings stopped it after 40 minutes in detailed route, so no row was measured. Its routing had given the same violation counts as attempt 1 up to that point (1469, 796 and 601 after the first three iterations). The machine was shared with other runs, and detailed route alone took 32.5 minutes of attempt 1. The bench now has minutes = 60, and `signoff sim` was not run again with it.
