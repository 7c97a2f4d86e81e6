# Closed-loop failures

Each entry below failed in a whole transistor loop run at tt on the schematic, with the modulator in Icarus through d_cosim.

## PFD followed the divider pulse

The first loop runs pumped vctrl away from the channel whatever the phase. UP stayed high for the whole 5 ns that ph0 was high, and DN only as long as DIV was high (about 0.4 ns).

- Cause: the PFD's second stage was precharged by its own clock input, so its output was the AND of the clock level and the first stage. The pump bench drove REF and DIV with 50 % square waves, where this is harmless, but the retimed divider output is one oscillator period wide, and when DIV led the reference its pulse ended before the reset could take both flops down.
- Fix: a third TSPC stage on each side holds the state while the clock is low, a weak keeper holds it over the 10 ns period, and RST clears it directly. A hand deck with a 0.35 ns DIV pulse leading and lagging REF by 1.5 ns now gives DN from the divider edge to the reference edge plus the reset, at tt, ss_hot and ff_cold. The pump bench gave 2.24 % at tt afterwards.

## Operating point did not converge

Two of four starts of the loop deck stopped with "Transient op failed, timestep too small" at the oscillator pair.

- Cause: the deck computes its operating point with EN low, where the bias is off and many nodes are held only by junction leakage.
- Fix: `rshunt=1e10` in the loop deck. The operating point then converges in about 3 s. The shunts leak 0.1 nA at 1 V, which moves C1 by under 1 mV in 1 ms.

## Lock time not reached within the whole transistor run (attempt 1 of 3, closed by the two-run scheme)

The sign-off run of commit db3c85b settled the 0.93 ns preset error through an undershoot of -310 ps at 0.4 us, then approached the final value slowly. At the end of the 1.6 us run the period-averaged edge error still moved 12.6 ps about its mean over the last 0.5 us, so the bench found no lock time. The channel error over the last 1 us read 85.8 ppm because that window still held the tail.

- Cause: with R1 C1 at 630 ns the loop has a slow pole near the filter zero, and its residue for a phase step is about the ratio of the zero to the crossover frequency, 0.15 to 0.2 of the step. That tail needs about 1.8 us to fall under 10 ps. The preset also started about 9 mV above the control voltage that the loop settled to (0.4889 V from the vco bench's decks against about 0.480 V in the loop), a frequency error near 1 MHz that adds to the undershoot.
- Next attempt: take the preset from the oscillator's frequency in the held start-up pass of the loop deck itself, and run long enough for the tail. At 47 minutes a simulated us, a 2.6 us run does not fit in CI's two hours, so the run must become faster or move to a make target with recorded results.

The second attempt is the two-run scheme below: the settling run on the transistor core with a behavioural oscillator and divider lasts 3.5 us, and the lock time is measured against the reference. The whole transistor settling run of about 3.5 us is `make loop-whole`, outside CI.

## Settling run at 1.2 s a simulated ns

The first 200 ns of the settling deck (transistor core with the logic, behavioural oscillator and divider) took 236 s of wall time at tt on a machine with about ten other runs, with 21,318 time points. At that rate 3.5 us would take about 70 minutes a corner.

- Cause: most steps were edge clusters of the transistor core (median step 5 ps), and XSPICE devices make ngspice cut trtol from 7 to 1. Matrix load took 3.7 ms an iteration, and the 21 two-inverter code drivers added about 10 % of that.
- Fix: `set xtrtol=7`, gear order 2 with a largest step of 100 ps, one kit inverter for each code behind a bridge that gives the complement, and the drivers for blocks outside the core moved to the top cell. A 400 ns settling run then took about 2.5 minutes at tt with the machine shared, so 3.5 us costs about 20 core-minutes a corner.

## Logic stalled the transient

With the new sequencer the settling deck did not finish 40 ns in five minutes, with or without the oscillator running.

- Cause: the d_cosim top had an output port of 38 bits. ngspice's Icarus shim keeps 32 bits a port, and a wider port hangs on its first output change.
- Fix: the logic's top splits its outputs into ports of 6 and 32 bits (doc/failures/rtl.md). The deck's node list is unchanged.

## Transistor run started before the bias settled

The first ten-period transistor run at tt moved vctrl by -4.7 mV for a 0.8 ns late divider edge, the wrong sign. Its held pass read 2.4175 GHz while the oscillator's frequency still rose, and the preset taken from it overshot the channel by about 8 MHz.

- Cause: the bias cell takes 250 to 380 ns to settle from enable, while manual mode releases the PFD 80 ns after enable, so Icp and the oscillator's bias still moved through the run.
- Fix: both decks start the bias cell from its enabled operating point (an operating point of the same deck with EN held high), as they start the filter from its preset. The held pass then reads a steady frequency (within 1.5 MHz over 60 ns).

## Preset error of the transistor run off by 0.7 ns

With a correct preset the first compared edge came 0.33 ns late instead of 1 ns.

- Cause: the reference delay was chosen from the held pass's divider edges, but the corrected preset runs the oscillator about 15 MHz faster, which moves every later divider edge by the share of the time since the oscillator started.
- Fix: the held pass's edges are moved to the corrected frequency before the delay is chosen, and the preset is taken on the tuning curve moved by the held pass's offset, not from the local gain.

## Stand-in start did not converge

The settling run's short alignment passes moved the first compared edge by -55, +65 and -45 ps for changes of the stand-in's start of a few picoseconds.

- Causes: the start was a step function of time, which ngspice rounds to a time step, and the divider edge was a behavioural node with no truncation error, so the simulator stepped over it by up to 100 ps. A quadrature phase pair also carried a frequency error of the order of (omega h)^2/12, about 100 ppm at 50 ps steps.
- Fix: the phase is one integrator node in divider periods, started by a source whose corner is a breakpoint, and the edge passes through an RC of 30 ps that the step control follows. The alignment then converges within 1 ps in two passes.

## Whole transistor loop 0.6 % slower than the vco bench

At tt the held pass of the whole deck ran at 2.4183 GHz at 0.489 V on band 8, where the vco bench's tuning gives the channel, 2.4333 GHz, and at ss_hot 16 MHz below the vco bench, which took the channel off band 11 (next section).

- Cause: the integration method, not the load. The whole deck integrated by Gear order 2 at 40 steps an oscillator cycle, which damps the tank and lowers its frequency, while the vco bench integrates by the trapezoidal rule at 50 steps. The vco bench's own deck of band 8 at 0.4889 V (tt, schematic, hand runs of the deck that the loop bench wrote) read 2.43327 GHz by trapezoid at 50 steps a cycle, 2.43151 GHz by trapezoid at 40, 2.41816 GHz by Gear 2 at 40 and 2.43150 GHz by Gear 2 at 80. The first 30 ns of the whole deck at tt read 2.4171 GHz by Gear 2 and 2.4300 GHz by trapezoid, with 3103 and 3042 time points.
- Fix: the whole deck integrates by the trapezoidal rule. The settling deck keeps Gear 2 at its 100 ps steps, because its oscillator is a behavioural phase. The held pass then runs within 2 MHz of the vco bench's tuning at every corner (table), the band that the search chose at ss_hot reaches the channel, and the whole deck takes about 10 % less CPU time a ns. The first compared edge of the transistor run now lands within 11 ps of the 1 ns preset error, where it had landed 0.52 to 1.43 ns late, because the held pass's edges need only a small move to the corrected frequency.

| Loop bench, CI length, working tree after commit ae269bc | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, after the search | 8 | 11 | 3 |
| held pass (GHz) at the vco bench's control voltage | 2.43129 | 2.43103 | 2.43186 |
| control voltage for the channel, vco bench (V) | 0.4889 | 0.6933 | 0.6604 |
| whole-deck preset (V) | 0.5081 | 0.7216 | 0.6742 |
| transistor run's initial error (ns) | 0.989 | 1.009 | 0.994 |
| correction_ratio | 0.986 | 0.999 | 1.007 |


## Settling run stopped on a step too small

The first full settling run at tt (3.5 us from the first compared edge, lossless line in the stand-in for the divider delay) stopped at 3.223 us with ngspice's "timestep too small" (step 1.25e-22 s, the bias's oscillator output named as the trouble node), after 35 minutes on one core. Up to then it had locked: the period-averaged error moved from 1767 ps to 1279 ps at 0.3 us and crept back to 1453 ps, within 10 ps of that from about 1.9 us. These figures were computed afterwards from the run's settle/loop.raw (the partial waveforms that ngspice wrote) with `bench.loop.phase_record` in a hand script, not printed by the bench.

- Cause: not found. The deck had run 3.2 us of the same edges, so the trouble is an event that ngspice's step control met once.
- Fix tried: the divider delay is drawn from the stand-in's phase (the edge fires where the phase has moved on by delay f/N), with no transmission line. The line had copied every edge's breakpoints 349 ps later, and without it a 200 ns stretch has half the time points (4839 against 10222) and takes 17 % less CPU time (hand runs of the settling deck of that run, ngspice's own counts, tt, schematic). The settling run that followed at tt is in the README.

## Settling run too costly for CI at three corners

After the release the settling deck runs at 0.69 s of CPU time a simulated ns at tt (0.57 with the stand-in above; hand runs of 300 and 200 ns of the settling deck, `time` and ngspice's counts, schematic), three to four times more than its first 90 ns, because every comparison period carries about 30 transistor edges (reference receiver, quadrature phases, gate, PFD, pump). The whole deck runs at about 3 s a ns. The model puts the lock of a 1 ns step at about 2 us, set by the tail of the R1 C1 doublet that the peaking limit needs, so lock and the 1 us channel window need about 3.4 us, about 32 core-minutes a corner, and the two whole-deck runs 14 more.

- Cause: the settling run's cost is in the transistor core's edges, not in anything that the bench can drop. Tolerances were tried on a 200 ns stretch (hand runs of the same deck, edges compared afterwards from their raw files): xtrtol 15 and reltol 2e-3 saved 20 to 25 %, but moved divider edges by 14 to 30 ps and vctrl by up to 0.7 mV, as much as the effects that the run measures.
- Fix: the settling run's length follows the model's lock time at the corner (lock, the 1 us channel window and 1 us), and `make loop-lock` runs it that long at every corner outside CI. CI's 120 minutes on two cores hold the benches, the 20 pump samples, the faults and the loop's two runs at three corners, but not 36 more core-minutes a corner for lock. In CI the settling run stops after 0.3 us, which serves lock_count, lock_correction and model_match but not lock_typ, lock and channel.

## Settling run locked later than the model

With the length set to the model's lock (1.97 us at tt), the channel window and 0.4 us, the settling run at tt (3.37 us, new stand-in, `signoff sim` of the loop bench before commit c7fc673) gave no lock time: the bench printed that the error settled 0.87 us before the end, and step_error_pct 2.90. Computed afterwards from its settle/loop.raw with `bench.lock.lock_time` in a hand script, the error last left +-10 ps of the final mean at 2.49 us and crept from 1438 ps at 1.8 us to 1454 ps, and a small miss of the tail moves the crossing of a 10 ps band by half a microsecond.

- Fix: the margin past the model's lock and the channel window is 1 us.

The ss_hot run on band 12 (Channel off the band, below) then ended 0.66 us after its error last left +-10 ps, about 1.3 us after the model's lock of 2.35 us, so it too gave no lock time, and the margin became 2 us. With the whole deck by the trapezoidal rule ss_hot keeps band 11, and its run of 5.68 us locked at 2.710 us against the model's 2.680 us (`SIKOR_LOOP_FULL=1 signoff sim ... --corner ss_hot`, working tree between commits 1705cc1 and 7a28a90, schematic).

## Whole deck's operating point at ss_hot

At ss_hot the held pass stopped at its operating point, both for the bias cell's state and for the transient, on the oscillator's HBTs (timestep too small at the initial point).

- Cause: with rshunt 1e10 the cross-coupled pair's balanced operating point does not converge on the slow HBT models at 125 C.
- Fix: rshunt 1e8 in every loop deck. It leaks 10 nA a volt from each node, about 6 nA from vctrl, which moves the pump's balance by about 0.2 ps.

## Channel off the band in the whole deck at ss_hot

At ss_hot the held pass ran on band 11, which the vco bench's search chose at vmid, and the bench stopped: the band does not reach the channel in the whole deck, 16.0 MHz below the vco bench's tuning (loop bench hand run with `SIKOR_LOOP_FULL=1`, working tree before commit c7fc673, schematic).

- Cause: the whole deck ran below the vco bench (previous section), and at ss_hot band 11 holds the channel at 0.69 V with 83 MHz/V, so the whole deck would have needed more than the 0.9 V end of the control window.
- Fix: when the preset falls off the band, the bench measures the blocks again with the band search aimed at the channel plus that offset, and runs the held pass again. With the whole deck integrated by the trapezoidal rule, ss_hot keeps band 11 at a whole-deck preset of 0.722 V and the search is not repeated. The repeat stays for a band that ends within a few MHz of the channel.

## Lock rows in CI (attempt 3 of 3, closed by measuring CPU time)

lock_typ, lock and channel need the settling run to go on past lock and through the 1 us channel window, about 4 to 6 us a corner. Attempt 1 was the whole transistor run above, and attempt 2 the two-run scheme with the behavioural oscillator and divider, which locked at every corner outside CI (README, Loop to lock) but costs too much for CI (Settling run too costly for CI at three corners). As attempt 3 the benches now simulate the drawn pump with its parallel fingers merged (layout failures, Merged extraction for the benches), which halved the pump bench.

In a loop bench run at tt with the merged pump (`signoff sim signoff/sikor.toml loop --corner tt -j 1`, run folder outside the repository, before this session's bias, retiming and refdiv2 changes were complete), the settling deck's log gave 117 s of "Total analysis time" for its 389 ns of transient (the stop time of its tran line), about 0.30 s a simulated ns, and the whole transistor deck's log 556 s for 192 ns. The ratio and the core-minutes below were worked out by hand from those lines. Lock and its window at the three corners would therefore add about 4.2, 3.6 and 3.0 us of settling, about 20, 18 and 15 core-minutes, on top of the CI run that already exceeds the 150 core-minutes of the budget (README, Run time). We see no further cut in the settling deck that keeps its edges (tolerances in attempt 2 moved them by 14 to 30 ps), so the three rows stay pending, with their figures from `make loop-lock` outside CI.

## Lock rows in CI, measured in CPU time

The core-minutes in the attempt above came from ngspice's "Total analysis time" and from run folders' file times, which are wall time on a machine shared with other runs. Measured with `time` (user plus sys), the whole `bash .ci/run` of commit e8954b9 on eight cores took 79.5 CPU-minutes with the 0.3 us settling run, and the loop bench with the settling run to lock at the three corners (`signoff sim signoff/sikor.toml loop --corner tt,ss_hot,ff_cold -j 3` with the former SIKOR_LOOP_FULL=1, on e8954b9) took 56.4 CPU-minutes and 15.9 minutes of wall time, against about 23 CPU-minutes for the three short loop runs. The settling run to lock therefore fits in CI, and the bench now always runs it.

## Settling run short of its channel window at ff_cold

In that run tt locked at 2.830 us and ss_hot at 3.340 us, but ff_cold printed no lock time: its error settled 0.66 us before the end of its 4.71 us run, short of the 1 us channel window.

- Cause: at ff_cold the loop locked about 2.34 us after the model's 1.71 us, where the earlier runs had locked at most 1.3 us after it, and the run was the model's lock, the window and 2 us.
- Fix: the margin is 3 us and the longest run 7 us (the 5 us limit, the window and a microsecond). A `signoff sim` of the loop bench at ff_cold with the change locked at 4.04 us with a channel error of 0.573 ppm in a 5.71 us run, and took 23.0 CPU-minutes (user 22.6, sys 0.2) and 18.8 minutes of wall time.

The whole CI run of b793f65 then locked at 2.110, 2.640 and 1.960 us at tt, ss_hot and ff_cold, with 0.735, 0.359 and 0.428 ppm, in runs of 5.98, 6.65 and 5.71 us.

## Lock time not repeatable

Three runs of the same ff_cold settling deck read three lock times: 1.960 us in the whole CI run of b793f65, 4.040 us in the `signoff sim` above, and 4.070 us in the whole CI run of fced870, which differs from b793f65 only in a docstring and ran in the same folder. Their channel errors were 0.428, 0.573 and 2.780 ppm. The decks are equal but for file paths (compared with diff), and the CI runs of b793f65 and fced870 both took 163317 points against 163357 for the `signoff sim`. Every row that does not use the settling run is equal in the two CI runs.

- The phase error of the 571 compared edges differs between the `signoff sim` and the first CI run by up to 8 to 11 ps in each microsecond (worked out afterwards from both runs' settle/loop.raw with `bench.loop.phase_record` in a hand script). That is as large as the +-10 ps band, so the band's last exit moves by 2 us (Settling run locked later than the model). `bench.loop.settling_figures` on the raw files of the `signoff sim` and of the fced870 run gives back their printed lock times, so the spread is in the transients and not in the measurement.
- Cause: not found. The settling transient with the logic through d_cosim does not repeat from run to run, and file paths alone do not explain it.
- Every run so far meets the 5 us and 10 ppm limits. The item stays open as lock-time-spread. A lock criterion that about 10 ps of run-to-run difference cannot move by microseconds is not built, and neither is a search for the source of the difference. No attempt has been made yet.

## Divider delay wrapped at ss_hot (open)

In the whole CI run of commit 0037704 the loop bench printed divider_delay_ps = 6.3 at ss_hot, where it printed 355.8 and 308.6 ps at tt and ff_cold and the divider bench of the same run read div_delay_ps = 374.4 at ss_hot (schematic divider, extracted pump).

- Cause: `probe` in bench/loop.py takes the delay from the last divider edge before the release back to the oscillator edge just before it. Once the retiming delay exceeds one oscillator period (411 ps at 2.433 GHz), that edge is the next oscillator edge, and the delay wraps. The reworked retime_cml delays DIV by up to 14 ps more (Crossing-corner failures), which probably took ss_hot past the period; no kept run printed the loop bench's delay at ss_hot before that change. The wrapped delay feeds the settling run's stand-in divider, which therefore ran about one period short; model_match still read 5.01 % there.
- Proposed fix: take the launching oscillator edge from a window about the divider bench's delay instead of the nearest one before. It changes the settling run at ss_hot, so it needs a whole CI run, and it is not made yet (loop-divider-delay on the pending list).
