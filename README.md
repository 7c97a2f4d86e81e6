# SIKOR

SIKOR is a 2.40 to 2.52 GHz delta-sigma fractional-N clock synthesizer for the fabric clock of a
network switch chip, designed at transistor level in IHP SG13G2. A 200 MHz reference is halved to
a 100 MHz comparison clock, and a MASH 1-1-1 modulator sets a four-cell 2/3 divider to ratios 21
to 29 around N = 24 + int25 + frac/4096.

The loop uses gated-offset linearization. After lock, an offset sink of a quarter of the pump
current flows during a 50 % window taken from the reference's quadrature phases (ph270 by
default, high from 2.5 ns before to 2.5 ns after the reference edge). The pump then works
one-sided, with a mean UP pulse of 1.25 ns that stays within 0.42 to 2.08 ns under the
modulator's swing, clear of the detector's zero crossing, while the window's charge cancels most
of the pulse's charge near the reference edge and keeps the reference spur low. The technique is
described in "Dynamic Current-Matching Charge Pump and Gated-Offset Linearization Technique for
Delta-Sigma Fractional-N PLLs" (T.-H. Lin, C.-L. Ti, Y.-H. Liu, IEEE TCAS-I, 2009), section III.B.

```
 ref_in ──[refdiv2: receiver, /2]──ph0──────────────────┐
 (50 ohm)        │ ph90 ph180 ph270                      v
                 └──> phase mux ──gate──┐   div ──>[pfd]──up/dn──>[cp + gated offset]──[lpf]──vctrl──┐
                                        └──────────────────────────^                               │
 clk_out <──[outbuf]<──[vcobuf]<──[vco + coil, 4-bit bank, varactor]<──────────────────────────────┘
                          │
                          └──>[div23_cml]<──>[div23_tspc x3]       (2/3 chain, modulus P[3:0])
                                   └─mod─>[retime_cml @ VCO]─>[cml2cmos]──> div
 logic (SystemVerilog): MASH 1-1-1 -> P[3:0]; sequencer: band search, Icp calibration and trim,
   offset enable, lock detect, watchdog, standby; manual mode (codes from pins)
 [bias]: PTAT and CTAT over rppd -> block currents, vmid, vmid +- 0.15 V, varactor bias
```

## Results

The charge pump is drawn, and every bench that holds it simulates its extracted netlist
(extracted pump below); the other blocks are schematics. Every figure was printed by the whole
`bash .ci/run` of commit fced870 (Run time), which runs each row at its own corners and the 20
pump samples.
Limits are the specification's; the model's figures are estimates from measured block figures,
as the note Phase-domain model says. doc/datasheet.md gives the same results for an integrator.
The range of the 20 pump samples is the least and greatest of their rows in that run's
build/signoff/sikor/spec/values.csv, read afterwards.

| Row | Limit | tt | ss_hot | ff_cold | Figure, netlist |
|---|---|---|---|---|---|
| freq_low (GHz) | at most 2.4 | 2.2390 | 2.1367 | 2.3567 | vco bench, schematic |
| freq_high (GHz) | at least 2.52 | 2.6791 | 2.5626 | 2.8081 | vco bench, schematic |
| band_overlap (%) | at least 20 | 61.4 | 40.9 | 77.3 | vco bench, schematic |
| coil_q | 10 to 12 | 10.95 | | | coil bench |
| retime_margin (ps) | at least 80 | 131.7 | 104.6 | 135.9 | divider bench, schematic |
| retime_margin_temp (ps), project row | at least 80 | -40 C: 135.6, 125 C: 117.1 | | | divider bench, schematic |
| ref_spur (dBc) | at most -45 | -63.42 | -66.31 | -60.57 | spur bench, extracted pump |
| ungated spur (dBc), printed only | | -55.39 | -59.43 | -52.09 | spur bench, steady offset of equal average current, extracted pump |
| gating_gain (dB), stretch | at least 6 | 8.03 | 6.88 | 8.49 | spur bench, extracted pump |
| pump_slope (%), 20 samples | at most 10 | 1.250 to 2.249 | | | pump bench, extracted pump |
| pump_slope_pvt (%) | at most 10 | 1.762 | 1.051 | 1.440 | pump bench, extracted pump |
| pump_startup (ns), project row | at most 500 | 149.4 | 213.1 | 108.8 | startup bench, extracted pump, from en low |
| pump_startup_cold (ns), project row | at most 500 | ss, -40 C, 1.14 V: 186.8 | | | startup bench, extracted pump, from en low |
| cp_slope (%), drawn pump alone | at most 10 | 1.154 | 0.911 | 0.887 | cp bench (signoff/cp.toml), extracted |
| jitter (ps), estimate | at most 2.0 | 1.713 | 1.468 | 1.798 | model, from block runs with the extracted pump |
| bandwidth (MHz) | 1.5 to 2.5 | 1.622 | 2.411 | 1.376, missed (pending) | model, from block runs with the extracted pump |
| bandwidth_typ (MHz), project row for the filter fault | 1.5 to 2.5 | 1.622 | | | model |
| peaking (dB) | at most 2.0 | 1.628 | 1.464 | 1.975 | model |
| temp_ramp (mV) | at least 0 | 53.5 | 88.7 | 52.3 | model |
| relock (us) | at most 8 | 6.74 | 7.27 | 5.21 | model |
| frac_spur (dBc), stretch | at most -45 | -62.00 | -65.18 | -57.77 | model |
| lock_typ (us) | at most 5 | 1.990 | | | loop bench, settling run, extracted pump |
| lock (us) | at most 5 | 1.990 | 2.640 | 4.070 | loop bench, settling run, extracted pump |
| lock_count | at most 0 | 0 | 0 | 0 | loop bench, transistor run, extracted pump |
| lock_correction | 0.5 to 2.0 | 0.986 | 1.009 | 1.019 | loop bench, transistor and settling runs, extracted pump |
| channel (ppm) | at most 10 | 0.563 | 0.038 | 2.780 | loop bench, settling run, extracted pump |
| model_match (%) | at most 20 | 5.81 | 2.57 | 2.55 | loop bench against the model, settling run to lock, extracted pump |
| power (mW) | at most 50 | 21.06 | | | loop bench, transistor run, extracted pump |
| out_swing (%) | at least 90 | 99.66 | 100.42 | 99.93 | outbuf bench, schematic |
| out_duty (%) | 45 to 55 | 49.52 | 50.21 | 49.17 | outbuf bench, schematic |
| bias_icp_r1 (%), project row | at most 5 | 1.33 | 2.63 | 3.95 | vco bench, schematic |
| vco_drift (ppm/K), project row | -15 to 15 | 0.1 | -3.8 | 4.9 | vco bench, -40 and 125 C runs |
| logic_failures | at most 0 | 0 | | | logic bench (Icarus) |
| flow_setup (ns) | at least 0 | 0.5348 at the slow library corner (fast 0.8099) | | | flow bench, routed logic |
| flow_hold (ns) | at least 0 | 0.0622 at the fast library corner (slow 0.2145) | | | flow bench, routed logic |
| flow_violations | at most 0 | 0 | | | flow bench, routed logic |
| logic_power (mW) | at most 3 | 3.2561, missed (pending) | | | flow bench, typical library corner, locked-loop activity |
| total_power_mw, goal | at most 50 | 24.32 | | | power + logic_power |

Rows of the specification that no bench serves yet,
the parts not built, and every open design item are listed in `signoff/pending`, which CI prints.

## Drawn charge pump

The charge pump with its gated offset sink (cp) is the drawn block. `layout/cp.tcl` draws it in
Magic (`make layout` writes `build/layout/cp.gds`) as a stack of rows, each a line of diffusion
strips inside their own guard ring: a ptap ring around every NMOS group, an ntap ring in every
N-well, and a well of its own for the hv switch, each cascode and the logic. The UP source MPUP is
split in two halves about its reference MPREF and the copies MPM2 and MPM3, and the DN source MNDN
in two halves about the offset sink MNOF, the reference MNREF and MNB4, with dummies at both ends
of each array. The start-up device MPSU, which takes the cascode bias loop out of its
zero-current state after enable, sits in the UP array's well past its right dummy. Every net runs on a Metal2 track in its row, and a Metal3 line joins a net's
tracks across rows. The design failures met on the way are in doc/failures/layout.md.

`signoff/cp.toml` signs off the pump alone: the kit's KLayout DRC deck, an LVS match against the
schematic, extraction of capacitance, and the cp bench (`bench/cp.sp`), which drives UP, UPB, DN,
DNB and GATE through kit inverters, holds OUT at 0.30, 0.60 and 0.90 V with the offset gated, and
takes the spread of the eight slopes of pumped charge across UP widths of 0.42 to 2.08 ns. In
`signoff/sikor.toml` cp has its layout, so the pump, spur, loop and model benches simulate the
extracted pump, and its schematic no longer carries estimated wire loads. The netlist that they
simulate is the project's own extraction (`extracted` in both configurations): `make layout` reads
the drawn GDS back into Magic, extracts capacitance, and `layout/merge_parallel.py` folds each
device's fingers into one device with m fingers, drops shorted dummies, and gives a finger whose
drain and source are one net the smaller of its two junction areas (doc/failures/layout.md).
signoff matches that netlist against the schematic before any bench uses it. signoff's own
extraction keeps every finger (204 devices against 70), and the pump bench took twice as long on
it (Run time).

| Figure | tt | ss_hot | ff_cold | Run, netlist |
|---|---|---|---|---|
| cp_slope (%), at most 10 | 1.154 | 0.911 | 0.887 | cp bench in the CI run of e8954b9, merged extraction |
| cp_slope (%), at most 10 | 1.151 | 0.903 | 0.806 | cp bench in the CI run of 0037704, merged extraction, before MPSU |
| cp_slope (%), at most 10 | 0.837 | 0.743 | 1.013 | cp bench in the CI run of 3d4eea8, signoff's extraction, before the preset cascode |
| cp_slope (%), schematic | 0.617 | 0.666 | 1.832 | cp bench, hand run of `signoff sim signoff/cp.toml cp --schematic`, before the preset cascode |
| drc, lvs | no violation, 72 devices and 21 ports match | | | CI run of e8954b9 |
| cp.area_um2 | 8425 (85.3 x 98.8 um) | | | CI run of e8954b9 |
| wiring (fF) | 962 | | | CI run of e8954b9 |

The benches that hold the pump gave these figures on the extracted pump, beside the schematic's from the whole CI run of commit eb9525a. Between 3d4eea8 and e8954b9 the extraction was merged and the bias cell, retime_cml, the refdiv2 strobe, the pump's preset cascode and its start-up device changed as well (doc/failures), so that pair of runs does not isolate the extraction:

| Row | Limit | tt | ss_hot | ff_cold | Run, netlist |
|---|---|---|---|---|---|
| pump_slope_pvt (%) | at most 10 | 1.762 | 1.051 | 1.440 | pump bench in the CI run of e8954b9, merged extraction |
| pump_slope_pvt (%) | at most 10 | 1.657 | 1.087 | 1.607 | pump bench in the CI run of 3d4eea8, signoff's extraction |
| pump_slope_pvt (%) | at most 10 | 1.861 | 1.230 | 1.503 | pump bench in the CI run of eb9525a, schematic |
| pump_slope (%), 20 samples | at most 10 | 1.250 to 2.249 | | | pump bench in the CI run of e8954b9, merged extraction |
| pump_slope (%), 20 samples | at most 10 | 1.212 to 2.051 | | | pump bench in the CI run of 3d4eea8, signoff's extraction |
| pump_slope (%), 20 samples | at most 10 | 1.291 to 2.266 | | | eb9525a, schematic |
| ref_spur (dBc) | at most -45 | -63.42 | -66.31 | -60.57 | spur bench in the CI run of e8954b9, merged extraction |
| ref_spur (dBc) | at most -45 | -63.28 | -66.51 | -60.57 | spur bench in the CI run of 3d4eea8, signoff's extraction |
| ref_spur (dBc) | at most -45 | -63.67 | -67.56 | -60.55 | eb9525a, schematic |
| gating_gain (dB), stretch | at least 6 | 8.03 | 6.88 | 8.49 | spur bench in the CI run of e8954b9, merged extraction |
| gating_gain (dB), stretch | at least 6 | 7.92 | 6.82 | 8.37 | spur bench in the CI run of 3d4eea8, signoff's extraction |
| gating_gain (dB), stretch | at least 6 | 8.22 | 7.78 | 8.27 | eb9525a, schematic |
| lock_count | at most 0 | 0 | 0 | 0 | loop bench in the CI run of 3d4eea8, transistor run, signoff's extraction |
| lock_correction | 0.5 to 2.0 | 0.986 | 1.010 | 1.019 | loop bench in the CI run of e8954b9, merged extraction |
| lock_correction | 0.5 to 2.0 | 0.986 | 1.008 | 1.008 | loop bench in the CI run of 3d4eea8, signoff's extraction |
| lock_correction | 0.5 to 2.0 | 0.986 | 0.999 | 1.007 | eb9525a, schematic |
| model_match (%) | at most 20 | 1.55 | 5.15 | 1.07 | loop bench in the CI run of e8954b9 against the model, merged extraction |
| model_match (%) | at most 20 | 0.89 | 3.72 | 1.44 | loop bench in the CI run of 3d4eea8 against the model, signoff's extraction |
| model_match (%) | at most 20 | 1.06 | 4.18 | 1.32 | eb9525a, schematic |
| power (mW) | at most 50 | 21.06 | | | loop bench in the CI run of e8954b9, transistor run, merged extraction |
| power (mW) | at most 50 | 21.18 | | | loop bench in the CI run of 3d4eea8, transistor run, signoff's extraction |

Magic's extraction gives the two dummy switches MNDD and MHDU, whose source and drain are one net,
a junction area equal to that net's Metal1 area (40.6 and 31.9 um2). The merge gives them their
drawn junctions instead. On the merged extraction of 0037704 cp_slope read 1.151 % at tt against 0.837 % on
signoff's extraction of the former layout, and the former layout extracted the same way read
1.150 % (a hand run of the cp bench), so the preset cascode added for the railed stress moved it
by nothing that shows.

![Layout of cp at commit e8954b9, make layout-plot from build/layout/cp.gds, 85.3 x 98.8 um](doc/plots/cp_layout.png)

## Loop bench

The loop bench runs on a fractional channel, N = 24 + 1365/4096 (2.4333 GHz), in manual mode,
with the band and trim from the pins and the offset enabled when the PFD hold drops, 80 ns after
enable. At its corner it first measures what the model needs (band search at vmid, tuning on the
chosen band, pump curve, control port and filter) through the model bench's own decks. The whole
transistor loop runs at about 3 s of CPU time a simulated ns, so two runs share the work:

- Ten comparison periods of the whole transistor deck, with the modulator in Icarus through
  d_cosim. A held pass of the same deck (105 ns) gives the divider's edges and the deck's own
  frequency, within 2 MHz of the vco bench's tuning, the filter is preset to the control voltage
  that gives the channel on that deck, and the reference is delayed so that the first compared
  divider edge arrives 1 ns after the pump's operating point. The whole deck integrates by the
  trapezoidal rule at 40 steps an oscillator cycle, as the vco bench does at 50. This run gives
  count_errors (divider periods whose length differs from the modulator's ratio), the
  control-voltage change and power_mw.
- The settling run: bias, refdiv2, pfd, cp and lpf as transistors with the logic through d_cosim,
  and a behavioural oscillator and divider (`bench/standin.sp`) fitted at the corner to the
  tuning and the divider delay, with the control port drawn as a kit rppd and cap_cmim. It starts
  from the same preset error, aligned within 5 ps by short passes.

The two runs share only the held pass, so they run side by side after it.

The settling run's length follows the model's lock time at the corner, plus the 1 us channel
window and 3 us, because a run at ff_cold locked 2.34 us after the model's lock (the note Loop
bench failures), and it runs to lock at every corner in CI. The loop bench at the three corners
took 56.4 CPU-minutes with the former 2 us margin (Run time).

- lock_us is the last time that the divider edge's delay after its reference edge, less the
  modulator's accumulated phase and averaged over each comparison period, leaves +-10 ps of its
  mean over the last 0.5 us. A run whose error has not moved by half the preset, whose mean delay
  over the last 1 us is more than 0.15 ns from the operating point, or that ends less than 1 us
  after lock, has no lock time.
- freq_error_ppm is the least-squares slope of that error from lock to the end of the run.
- correction_ratio is the control-voltage change over the ten periods of the transistor run
  against that of the settling run, each per unit of its own initial error.
- step_error_pct is the largest distance between the model's step response and the settling
  run's error, as a share of the step.
- power_mw is the mean power of both supplies over the ten periods of the transistor run.

## Running

The tools the project needs are on the machine image: ngspice 45 with d_cosim, xschem, Icarus
Verilog, Magic, netgen and KLayout (its Python module, for the layout plot), OpenROAD-flow-scripts
with Yosys and OpenROAD in `$FLOW_HOME`, the IHP SG13G2 kit in `$PDK_ROOT`, and `signoff`, the
project's sign-off command. Only a
last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every
failure is on the pending list (`signoff/pending`). Python packages are listed in
`requirements.txt` and go into a virtual environment under `build/`.

| Task | Command |
|---|---|
| build netlists, cosim model, RTL benches | `make` |
| run the tests | `make test` |
| run the loop at typical | `signoff sim signoff/sikor.toml loop --corner tt` |
| run one block bench | `signoff sim signoff/sikor.toml vco --corner tt` |
| run the logic bench | `make -s logic-bench` |
| loop bench at the three corners, as CI runs it | `make loop-lock` |
| whole transistor loop settling at tt, outside CI | `make loop-whole` |
| block benches at the crossing corners, outside CI | `make crossings` |
| divider counts at the top of each corner's tuning, outside CI | `make divider-range` |
| draw the charge pump's layout and extract it into build/layout | `make layout` |
| the logic through the kit's OpenROAD flow, as the flow bench runs it | `make flow` |
| block areas, the pump drawn and the rest estimated | `make area` |
| sign off the drawn pump alone | `signoff run signoff/cp.toml` |
| full sign-off, as CI | `bash .ci/run` |

The leaf schematics in `xschem/` are drawn in xschem and are the sources (doc/schematics.md).
The levels above them (`spice/divider.sp`, `spice/sikor.sp`) are hand-written SPICE. The charge
pump is also drawn in Magic by `layout/cp.tcl`.

## Loop to lock

The loop bench runs the settling run to lock at every corner in CI, and `make loop-lock` runs the
same bench at the three corners by hand. These figures were printed by the loop bench in the
whole CI runs of commits b793f65 and fced870, which differ only in a docstring (extracted pump,
the rest schematic, behavioural oscillator and divider in the settling run). The model's lock time sets each run's length.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| model_lock_us (model) | 1.980 | 2.650 | 1.710 |
| settling run (us) | 5.98 | 6.65 | 5.71 |
| lock_us, fced870 | 1.990 | 2.640 | 4.070 |
| lock_us, b793f65 | 2.110 | 2.640 | 1.960 |
| freq_error_ppm, fced870 | 0.563 | 0.038 | 2.780 |
| freq_error_ppm, b793f65 | 0.735 | 0.359 | 0.428 |
| step_error_pct, fced870 | 5.81 | 2.57 | 2.55 |
| step_error_pct, b793f65 | 5.00 | 2.53 | 2.43 |
| count_errors | 0 | 0 | 0 |
| correction_ratio, fced870 | 0.986 | 1.009 | 1.019 |
| power_mw | 21.06 | 20.98 | 22.42 |
| band, after the search | 8 | 11 | 3 |
| loop_wall_min of b793f65, wall time with the rest of CI beside it | 18.7 | 18.0 | 19.1 |

The settling run is not repeatable: the two CI runs, in the same folder with the same decks,
read 1.960 and 4.070 us at ff_cold, and a `signoff sim` of the same code there read 4.040 us. The
rows that do not use the settling run are equal in the two CI runs (lock-time-spread on the
pending list, note Loop bench failures).

## Divider across the tuning

During the band search and the calibration presets the oscillator can run at any band, up to
band 15 at the 0.9 V end of the control window (2.712 GHz at tt, 2.588 GHz at ss_hot and 2.848 GHz
at ff_cold in the vco bench). `make divider-range` runs the divider bench's ratio sequence (21 to
29) there and about 2 % above, with P written at the latest time that the divider allows, and
fails on a miscount, a runt or a P latch that closes too early. Hand runs of the same commands on
the working tree of the commit that added the target (schematic, the bench's hand-run corners):

| Corner | Oscillator (GHz) | Count errors | Runts | First P latch after DIV (ns) |
|---|---|---|---|---|
| tt | 2.72, 2.80 | 0, 0 | 0, 0 | 3.040, 2.965 |
| ss_hot | 2.60, 2.65 | 0, 0 | 0, 0 | 3.384, 3.332 |
| ff_cold | 2.85, 2.90 | 0, 0 | 0, 0 | 2.778, 2.735 |

## Plots

The plots in `doc/plots/` are written by `bench/plot_tuning.py`, `bench/plot_lock.py` and the model
bench from a run folder, and by `layout/plot.py` from the built layout (`make layout-plot`), and
each names its run in its title. The layout plot is in Drawn charge pump.

![Tuning of the 16 bands at tt, from a signoff sim run of the vco bench named in its title (schematic)](doc/plots/tuning_tt.png)

![Lock transient of the settling run at tt: transistor core with behavioural oscillator and divider, the loop bench to lock (SIKOR_LOOP_FULL=1, a switch since removed) at commit 1776cc3, locked at 2.16 us](doc/plots/lock_tt.png)

![Phase noise by source at tt, model estimate from a signoff sim run of the model bench at commit 1776cc3, before the pump was drawn, titled hand run because that run set no run name](doc/plots/phase_noise_tt.png)

## Run time

CI runs `signoff run -j N` on each configuration, with N the machine's cores, and signoff runs
that many benches at a time, each ngspice run on one thread (the vco, divider, model and loop
benches start two runs at a time of their own). Until commit 1705cc1 `.ci/run` took N from
`nproc` after it had set OMP_NUM_THREADS=1, which nproc follows, so CI ran every bench on one core
and timed out (the note CI failures).

Whole `bash .ci/run` runs on fresh clones with an empty HOME on this machine, which other runs
shared, held to the cores named with `taskset`:

| Commit | Cores | Wall time (min) | CPU time (min) | Result |
|---|---|---|---|---|
| 1705cc1 | 2 | 105 | 185 | SIGNOFF OPEN |
| eb9525a | 2 | 94 | 173 | SIGNOFF OPEN |
| 6397c3e | 4 | 76 | 246 | SIGNOFF FAIL: the model bench stopped at tt and ss_hot on the extracted pump (fixed in 3d4eea8) |
| 3d4eea8 | 4 | 79 | 258 | cp SIGNOFF PASS, sikor SIGNOFF OPEN, 4 of 4 faults caught |
| 0037704 | 4 | 76 | 213 | cp SIGNOFF PASS, sikor SIGNOFF OPEN (5 rows pending), 4 of 4 faults caught |
| e8954b9 | 8, no taskset | 21.3 | 79.5 | cp SIGNOFF PASS, sikor SIGNOFF OPEN (28 of 33 rows, the 5 others pending), 4 of 4 faults caught |
| b793f65 | 8, no taskset | 26.8 | 124.7 | cp SIGNOFF PASS, sikor SIGNOFF OPEN (31 of 33 rows, bandwidth and logic_power pending), 4 of 4 faults caught; settling run to lock at every corner |
| fced870 | 8, no taskset | 28.2 | 131.6 | as b793f65 |

The runs of e8954b9 and b793f65 had the machine's eight cores to themselves but for one pytest run of 17 seconds beside the first, and `time` gave 78.5 and 123.4 minutes of user time and 0.9 and 1.3 of system time. b793f65 differs from e8954b9 in the settling run to lock at every corner, which added 45 CPU-minutes. Its startup bench adds four runs of about 3 core-seconds each (`time` of a `signoff sim` of that bench alone gave 13.3 s of user time for the four). The CPU time of the earlier runs was taken beside other runs on a shared machine, and the gap to 213 minutes was not studied.

In the run of 0037704 the build and tests took about 4 minutes, signoff/cp.toml 4 minutes, the
spec check of signoff/sikor.toml 65 minutes and its faults 5. Each bench's wall time a run there,
with four runs at once, beside the run of 3d4eea8:

| Bench | Wall time a run, 0037704 (min) | Wall time a run, 3d4eea8 (min) | Runs in CI |
|---|---|---|---|
| cp (signoff/cp.toml) | 3.0 | 5.7 | 3 |
| coil | 0.01 | 0.01 | 1 |
| vco | 5.5 | 5.4 | 3 |
| divider | 2.6 | 2.8 | 5: three corners, tt at -40 and 125 C |
| pump | 1.7 | 3.6 | 23: three corners and 20 samples |
| outbuf | 0.1 | 0.05 | 3 |
| spur | 2.5 | 3.6 | 3 |
| model | 3.8 | 5.0 | 3 |
| logic | 1.7 | 2.0 | 1 |
| flow | 41.1 | | 1 |
| loop, as in CI | 20.7 | 26.1 | 3 |
| faults: layout, pump, model, logic | 5 minutes together | 8 minutes together | 1, 3, 1, 1 |

The times a run were worked out afterwards by a hand script outside the repository, from the
file times in each run folder of the clone's build/signoff (first file to last file written). The vco, divider, model and loop benches
run two ngspice runs at once of their own, so their core time is up to twice their wall time.

The drawn pump had raised the CPU time from 173 to 258 minutes, most of it in the pump bench,
because signoff's extraction keeps every finger as a device. With the fingers merged
(Drawn charge pump) the pump bench runs as fast as on the schematic, and the loop, spur, model and
cp benches gain too. The flow bench then adds about 40 minutes of one core, most of it detailed
route. The 213 CPU-minutes of 0037704 and the per-bench times above were taken beside other runs,
and the per-bench times are wall times. Measured with `time` on an otherwise idle machine, the
whole runs of b793f65 and fced870, with the settling run to lock at every corner, take 124.7 and 131.6 CPU-minutes,
inside the 150 core-minutes that a two-core CI machine allows in its 120 minutes (note CI
failures, CI time measured in CPU time).

Outside CI, the former hand runs to lock of eb9525a took 45 to 62 minutes of wall time a corner, the crossing
corners 37 core-minutes (`make crossings`, note Crossing corners), and `make divider-range` about
8 core-minutes. The whole transistor loop at tt (`make loop-whole`, a 3.5 us run of the whole
transistor deck) had used 3 hours 20 minutes of CPU on one core without finishing when it was
stopped, so it gives no lock time. At about 3 s a simulated ns it needs about 3 hours for the
settling alone.

## Release check

`signoff run --release` applies the release bars, under which an open item fails. It ran once
on each configuration on the tree of commit 0037704 (the working tree of this checkout, four cores
each, beside the CI run):

- signoff/cp.toml ended SIGNOFF PASS: DRC clean, LVS with 71 devices and 21 ports, cp_slope at
  most 1.151 %, and the layout fault caught.
- signoff/sikor.toml ended SIGNOFF FAIL after 71 minutes, because its spec check holds five rows
  that are open on the pending list: bandwidth (1.376 MHz at ff_cold against 1.5), lock_typ, lock
  and channel (no lock in the 0.3 us settling run), and logic_power (3.2561 mW against 3). Its other
  26 rows, the goal (total power 24.316 mW) and its three faults passed. No row carries an
  out_of_reach record, so none of them may stand at a release.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one block a file, drawn in xschem |
| `layout/` | the charge pump's Magic script, its extraction with merged fingers, the layout plot, the area estimate |
| `flow/` | the logic through the kit's stock OpenROAD flow: configuration, constraints, report script |
| `spice/` | divider and top level, with the logic through d_cosim |
| `rtl/` | modulator, sequencer, lock detector, watchdog, d_cosim top, RTL testbenches |
| `model/` | phase-domain model: linear loop, time-domain step, noise, spurs, band search |
| `bench/` | block, spur, model, loop and crossing-corner benches, measurement code, stand-ins |
| `signoff/` | sign-off configurations (the whole design, and the drawn pump alone), the locked limits copies, the pending list |
| `tests/` | tests of the measurement code, the model and the logic, planted faults, test cases |
| `doc/` | datasheet, design review, logic, model and flow notes, schematic redraw, crossing corners, design failures with cause and fix |
