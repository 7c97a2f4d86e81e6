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

Every figure below is from the schematic (no block is drawn yet), at the corner named, from one
`bash .ci/run` on a fresh clone of commit db3c85b, which runs `signoff run signoff/sikor.toml` on
eight cores. The closed loop is the whole transistor deck with the modulator in Icarus through
d_cosim. Limits are the specification's.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| freq_low, lowest band at vmid (GHz) | at most 2.40 | 2.2385 | 2.1358 | 2.3538 | vco bench, schematic |
| freq_high, highest band at vmid (GHz) | at least 2.52 | 2.6784 | 2.5617 | 2.8030 | vco bench, schematic |
| band_overlap (% of a step) | at least 20 | 54.8 | 39.7 | 64.1 | vco bench, schematic |
| oscillator gain at vmid (MHz/V), printed only | | 105.3 | 97.9 | 105.3 | vco bench, schematic |
| drift at fixed code and vctrl (ppm/K), printed only | | -20.6 | -29.0 | -8.4 | vco bench, -40 and 125 C runs, schematic |
| coil_q at 2.46 GHz | 10 to 12 | 10.95 | | | coil bench |
| retime_margin (ps) | at least 80 | 116.5 | 112.2 | 122.0 | divider bench, ratios 21 to 29, schematic |
| pump_slope_pvt (%) | at most 10 | 2.24 | 1.88 | 3.19 | pump bench, schematic |
| pump_slope, 20 mismatch samples (%) | at most 10 | worst 4.35 | | | pump bench, schematic |
| out_swing (% of vdd) | at least 90 | 105.4 | 104.8 | 104.8 | outbuf bench, schematic |
| out_duty (%) | 45 to 55 | 49.5 | 50.2 | 49.2 | outbuf bench, schematic |
| lock_typ, settling of a 1 ns preset error (us) | at most 5 | not measured: the edge error still moves 12.6 ps about its final-window mean at the end of the 1.6 us run | | | loop bench, whole transistor loop |
| channel, over the last 1 us (ppm) | at most 10 | 85.8, the settling tail is still inside the window | not run | not run | loop bench, whole transistor loop |
| power, both supplies over the last 1 us (mW) | at most 50 | 20.7 (computed afterwards by the bench's own code from that run's waveforms, because the bench stopped before printing it) | | | loop bench, whole transistor loop |
| initial error after release (ns) | | 0.926 | | | loop bench, whole transistor loop |

Rows of the specification that no bench serves yet, and the parts not built, are listed in
`signoff/pending`, which CI prints.

## Loop bench

The loop bench runs on a fractional channel, N = 24 + 1365/4096 (2.4333 GHz), in manual mode,
with the band and trim from the pins and the offset enabled when the PFD hold drops, 80 ns after
enable. At its corner it first measures what the model needs (band search at vmid, tuning on the
chosen band, pump curve, control port and filter) through the model bench's own decks. The whole
transistor loop runs at about 3 s of CPU time a simulated ns, so two runs share the work:

- Ten comparison periods of the whole transistor deck, with the modulator in Icarus through
  d_cosim. A held pass of the same deck (105 ns) gives the divider's edges and the deck's own
  frequency, the filter is preset to the control voltage that gives the channel on that deck, and
  the reference is delayed so that the first compared divider edge arrives 1 ns after the pump's
  operating point. This run gives count_errors (divider periods whose length differs from the
  modulator's ratio), the control-voltage change and power_mw.
- The settling run: bias, refdiv2, pfd, cp and lpf as transistors with the logic through d_cosim,
  and a behavioural oscillator and divider (`bench/standin.sp`) fitted at the corner to the
  tuning and the divider delay, with the control port drawn as a kit rppd and cap_cmim. It starts
  from the same preset error, aligned within 5 ps by short passes.

The settling run's length follows the model's lock time at the corner, plus the 1 us channel
window and 1 us, because the run at tt locked 0.5 us later than the model. It costs about 9
minutes a simulated microsecond after the release, about 36 minutes a corner to lock. signoff
runs the benches one or two at a time, and CI's 120 minutes on two cores cannot hold that on top
of the rest, so in CI the settling run stops after 0.3 us at every corner. There it serves
lock_count, lock_correction and model_match, while lock_typ, lock and channel stay on the pending
list. `make loop-lock` runs the settling run to lock at the three corners outside CI (Loop to
lock, below).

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
Verilog, the IHP SG13G2 kit in `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a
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
| loop at the three corners to lock, outside CI | `make loop-lock` |
| whole transistor loop settling at tt, outside CI | `make loop-whole` |
| block benches at the crossing corners, outside CI | `make crossings` |
| full sign-off, as CI | `bash .ci/run` |
| rewrite the leaf schematics from their scripts | `make schematics` |

The leaf schematics in `xschem/` are generated by the scripts in `xschem/generate/` and say so.
The levels above them (`spice/divider.sp`, `spice/sikor.sp`) are hand-written SPICE.

## Plots

The plots in `doc/plots/` are written by `bench/plot_tuning.py` and `bench/plot_lock.py` from a
bench's run folder, and each names its run in its title.

![Tuning of the 16 bands at tt](doc/plots/tuning_tt.png)

![Lock transient of the whole transistor loop at tt](doc/plots/lock_tt.png)

## Bench wall times

Wall times of the sign-off run above, with eight benches running at once on eight cores, so each
bench shares the machine.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| coil | under 1 s | | |
| vco | 7.3 min | 7.4 min | 8.3 min |
| divider | 5.8 min | 5.7 min | 6.1 min |
| pump | 1.8 min, and 1.8 to 3.9 min for each of the 20 mismatch samples | 1.8 min | 1.6 min |
| outbuf | 3 s | 3 s | 2 s |
| loop | 78 min | not run | not run |

The whole CI run took 93 minutes. A 200 ns stretch of the loop alone takes about 8 to 9 minutes
(2.3 to 2.7 s of wall time per simulated ns).

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one block a file, and their generator scripts |
| `spice/` | divider and top level |
| `rtl/` | modulator, PFD hold, d_cosim top, RTL testbench |
| `bench/` | block and loop benches, measurement code |
| `signoff/` | sign-off configuration, the locked limits copy, the pending list |
| `tests/` | tests of the measurement code and the logic, planted faults, test cases |
| `doc/` | design review, logic notes, design failures with cause and fix |
