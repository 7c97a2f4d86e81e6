# Logic failures

## Ratio over one 4096-cycle window

The first RTL testbench required the sum of the ratio over 4096 cycles after reset to equal 4096 (24 + int25) + frac exactly. It held for frac 0 and 2048 and missed by one count for frac 1, 1365, 4095 and 819 (int25 1).

The first accumulator is back at its start after 4096 cycles for every word. Over those cycles it visits each value of its residue class once, and for an odd word their sum is 2048 modulo 4096, so the second accumulator, and with it the third, needs 8192 cycles to return. A single window therefore keeps the end terms of the cancellation network, which are the change in the second-stage carry and in the first difference of the third-stage carry.

We changed the testbench to require:

- the sum over 8192 cycles (two windows) to be exact for every word,
- each window to be within one count, and exact for an even word,
- the running sum to stay within 2 counts of its ideal on every cycle.

A NumPy model of the same equations, run outside the project over all 4096 words from reset, returned every state bit to zero after 8192 cycles, gave the exact sum over 8192 cycles, and put the first window 0 or 1 count high. The `make rtl` bench now passes 71 checks with none failed.

Over any run of consecutive cycles the error of the summed ratio is the first accumulator's change divided by 4096 (under 1 count), the change in the second carry (at most 1) and the change in the third carry's first difference (at most 2). It is therefore under 4 counts, and the cosim test uses that bound. From reset the first and last terms start at zero, so the running error stays within 2 counts.

## Unknown-output check in Icarus

Every "outputs known" check failed in the first run of `make rtl`, although the modulus was correct. Icarus 13 returns 1 from `$isunknown` when its argument is a concatenation of known signals. The testbench now gathers the outputs on a 14-bit vector and tests that.

## Missing cosim model

A deck whose d_cosim model names a .vvp file that does not exist never finishes. libvvp prints "Unable to open input file", d_cosim warns of mismatched input and output counts (24/0 and 14/0), and the transient was still running after 60 s. The test therefore runs `make cosim` first, checks that the model exists, passes a 30 s limit to the run, and fails when the log contains "mismatched". The same warning catches a deck whose bit list no longer matches the vectors.

## Clock through an adc_bridge with a dead band

With in_low 0.3 V, in_high 0.9 V and 0.5 ns clock edges, the divider clock reached the logic as 0, x, 1, and Verilog counts both steps as rising edges. The modulator advanced twice in each cycle, so the deck read every second output (mean ratio 24.385, worst window error 28 counts). Both thresholds are now 0.6 V, and every deck that clocks the logic through an adc_bridge must do the same.

## Output vector wider than 32 bits in d_cosim

With the 38-bit output vector of the sequencer's top, both cosim tests of `python3 -m pytest -q tests/test_rtl.py` ran past their 30 s limit, and a hand run of `tests/cases/cosim_mash.sp` did not finish 10 ns of transient in 30 s. The same model ran correctly in an Icarus testbench. Test tops that changed a given number of output bits at once showed that six bits pass and seven or more hang, wherever they sit in the vector.

The Icarus shim of ngspice keeps one 32-bit word a port, and its output loop starts at the mask `1 << (bits - 1)`. For 38 bits the shift wraps, changed bits above the mask are never cleared, and the loop never ends. The output vector is now declared as two ports, bits 37:32 and 31:0. d_cosim lays ports end to end, so a netlist still lists the same 38 nodes in the same order. No port of a cosim top may be wider than 32 bits.

## Manual mode closed the vmid preset

In the first run of the logic bench's manual case, off_en stayed low after the PFD release and preset_mid stayed high. The preset register resets to vmid for the automatic start, and the manual path never opened it, so the offset was blocked behind a closed preset. The preset outputs are now held open in manual mode from enable, and the manual start clears the register.

## Calibration on an S-shaped tuning curve

A hand run of the logic bench with seed 11, at a time when the bench's tuning curve lost 30 % of its gain at both ends of the window, gave trim 14 in the case "between bands, slow PFD" (gain 0.70 of nominal, crossing about 0.2 V from vmid). The code should have been 15, the end of the table, because the ideal code was 16.5. The bandwidth landed 8.8 % below its target. A three-point parabola cannot see a cubic term, and on a symmetric curve it gives the secant: 5 % high at a crossing 0.15 V from vmid and 12 % high at 0.2 V. The bench's curve now follows the first cut's figures (100 MHz/V at vmid, 70 MHz/V at 0.9 V), and an S-shaped case with the crossing 0.1 V from vmid stays in. The logic is unchanged. Whether the calibration holds at ss_hot, where the crossing can lie 0.17 to 0.2 V from vmid, depends on the shape of the real curve, and that needs the gain at more than three points from the vco bench. This is open.

## Gray decoder in Icarus

In the first timing runs of the logic bench, the divider-edge counter alone took about 50 us of CPU a comparison period in Icarus (1.04 s for 200 us of simulated time), more than the rest of the design. It decoded its Gray count in a loop, first inside an `always_comb` block and then in a function, and Icarus evaluates either form slowly. One continuous assignment a bit (`now[i] = ^gray_sync[WIDTH-1:i]`) took the counter to 0.23 s for the same run. The lock detector now keeps its error count in a register instead of calling `$countones` on every change, for the same reason. The whole logic bench takes 1.5 to 2 minutes on the shared machine.

## Watchdog toggle could be missed, and the search started before the bias settled

- Cause: the watchdog's reference toggle changed on every ph0 edge, so each level lasted 10 ns, shorter than the slowest divider cycle (13.2 ns). With a divider near 100 MHz the modulator's early and late edges could miss it for long runs (up to 1630 cycles at frac 2048 in a script outside the repository that used `model/mash.py`), and a limit of 8 cycles then tripped in a hand run of the logic bench's reference-lost case. Separately, the sequencer began the band search 100 ns after enable, while the bias cell settles in 250 to 380 ns.
- Fix: the toggle changes on every second ph0 edge, the watchdog trips after 8 divider cycles once the PFD is released and 64 while it is held, and the sequencer waits 500 ns (BIAS_SETTLE) after enable. The logic bench checks both (doc/logic.rst, Verification).

## Calibration on the measured tuning curves (attempt 2 of 3)

The section "Calibration on an S-shaped tuning curve" above is attempt 1. This attempt measured the schematic oscillator with its coil, buffer and loads at tt, ss_hot and ff_cold. The vco bench ran first (`signoff sim signoff/sikor.toml vco --corner ss_hot,ff_cold --out /tmp/calib_vco`, and `--corner tt` separately), and its figures matched the README. A script outside the repository then reused the bench's header, netlist and `tune` batches:

- every band at the corner's own vmid from the bias cell (tt 0.600 V, ss_hot 0.570 V, ff_cold 0.630 V),
- the logic's band search (`model/search.py`, 512-period counts at five count phases) on channels from 2.40 to 2.52 GHz in 0.1 MHz steps,
- the bands that the search uses for the two end channels, the bands with the crossing furthest from vmid on either side, and the loop bench's band, each at 13 control voltages from 0.30 to 0.90 V in 0.05 V steps and at vlo and vhi. These were bands 6 to 11 at tt, 10, 11 and 14 at ss_hot, and 2, 3 and 6 at ff_cold.

The true gain is the slope of a cubic spline through those points. A spline through every second point moves the slope by at most 1.8 % at tt and 5.6 % at ff_cold where the crossings lie, so the 0.05 V grid leaves about 1 %. The read gain is G from the counts at vlo, vmid and vhi, taken as the logic takes them (whole counts at count phases 0, 0.5 and 0.999), and the codes come from `trim_for_counts`, which matches `sikor_trim.sv`. The bandwidth is the model's loop (`loop_at` in `model/top.py`) at the corner's temperature, with the filter and pump current from a model bench run at that corner (it gave the README's figures again), the current scaled to the code, and the measured gain and channel ratio.

The curve is S-shaped at every corner, not only at ss_hot. On the loop bench's band the gain peaks between 0.50 and 0.60 V (111 MHz/V at tt, 101 at ss_hot, 111 at ff_cold) and falls to 54, 34 and 69 MHz/V at 0.90 V and to 33, 56 and 21 MHz/V at 0.30 V. Between 2.40 and 2.52 GHz the band step is 24 to 36 MHz, and the fifth search count resolves 4.8 MHz, so the search puts crossings up to 0.17 V below and 0.20 V above vmid at tt, 0.19 V below and 0.25 V above at ss_hot, and 0.13 V below and 0.18 V above at ff_cold.

| Corner | Channel (GHz) | Band | Crossing from vmid (V) | True gain (MHz/V) | Parabola (MHz/V) | Misread (%) | Code from true gain | Code picked | Bandwidth (MHz) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.4000, end | 6 | +0.140 | 86.1 | 91.1 | +5.9 | 11 | 9, 10 | 1.70 to 1.78 |
| tt | 2.4551 | 9 | -0.173 | 96.4 | 117.9 | +22.3 | 9 | 5 | 1.51 |
| tt | 2.4323 | 7 | +0.202 | 76.9 | 90.5 | +17.6 | 14 | 9 to 11 | 1.50 to 1.64 |
| tt | 2.5200, end | 11 | -0.138 | 115.0 | 123.3 | +7.2 | 6 | 5 | 1.75 |
| tt | 2.4333, loop bench | 8 | -0.110 | 109.3 | 111.0 | +1.6 | 6 | 6 | 1.82 |
| ss_hot | 2.4000, end | 10 | +0.088 | 86.1 | 85.9 | -0.2 | 11 | 12 | 1.88 |
| ss_hot | 2.4034 | 11 | -0.191 | 86.8 | 108.6 | +25.1 | 11 | 7, 8 | 1.51 to 1.59 |
| ss_hot | 2.4421 | 11 | +0.247 | 57.2 | 77.7 | +35.9 | 15 | 14, 15 | 1.34 to 1.39 |
| ss_hot | 2.5200, end | 14 | -0.045 | 109.3 | 107.3 | -1.8 | 7 | 8, 9 | 1.89 to 1.98 |
| ss_hot | 2.4333, loop bench | 11 | +0.123 | 82.7 | 85.7 | +3.6 | 12 | 12, 13 | 1.79 to 1.86 |
| ff_cold | 2.4000, end | 2 | -0.055 | 108.6 | 104.1 | -4.1 | 6 | 6 | 1.86 |
| ff_cold | 2.4154 | 3 | -0.133 | 101.1 | 108.8 | +7.6 | 8 | 5, 6 | 1.62 to 1.72 |
| ff_cold | 2.4480 | 3 | +0.178 | 88.5 | 100.2 | +13.2 | 11 | 7 | 1.57 |
| ff_cold | 2.5200, end | 6 | +0.075 | 113.2 | 111.8 | -1.3 | 6 | 5, 6 | 1.74 to 1.84 |
| ff_cold | 2.4333, loop bench | 3 | +0.031 | 108.1 | 104.1 | -3.6 | 7 | 6 | 1.81 |

The code from the true gain uses the table in counts per 0.15 V. The code picked also carries the preset ladder, whose step follows vdd (0.142 V at ss_hot, 0.159 V at ff_cold), and that moves it by about one code on its own.

We conclude that the misread is not within what the bandwidth rows allow:

- At the furthest crossing above vmid the parabola reads 13 to 36 % high, and at the furthest below it 8 to 25 % high, at every corner. The code falls 2 to 5 steps below the one that the true gain would give, except where code 15 caps both. Attempt 1 expected 5 to 12 % at ss_hot only.
- At the corner's own temperature these crossings give 1.34 to 1.72 MHz, down to 1.50 MHz at tt and 1.34 MHz at ss_hot. The temperature ramp takes about another 9 % off at tt (1.797 to 1.634 MHz on the loop bench's channel).
- At ss_hot 0.25 V above vmid the true gain is 57 MHz/V, below the table's last threshold (75.5 MHz/V), so even code 15 gives only 1.39 MHz. The trim range is short there as well.
- The model bench simulates 0.30 V, vmid, the preset on the channel's side, 0.90 V and a pair about the crossing, and interpolates the other preset. On this curve that misses at ff_cold, where it reads 97.6 MHz/V and code 8 on the loop bench's channel while the measured counts give 104.1 MHz/V and code 6. With code 6 the model gives 1.814 MHz at ff_cold and 1.411 MHz with 1.95 dB of peaking at the hot end of the ramp. The bandwidth row's figure at ff_cold (1.566 MHz) therefore comes from a code that the logic would not pick.

Nothing in the logic, benches or limits was changed, and the item stays open. For attempt 3 we propose a fourth count at vmid -+ 2 steps on the crossing's side, which the sign of W - Cmid against A gives. The gain is then the slope of the cubic through the four counts where it meets W. On the same curves this reads -4.6 to +2.1 % wherever the fourth preset lies inside 0.30 to 0.90 V (every tt case, ss_hot above vmid, ff_cold below vmid). Its tap would sit at 0.25 or 0.75 of vdd, which is 0.285 V at ss_hot and 0.945 V at ff_cold, outside the window measured here, so attempt 3 must measure the curve there first. The fourth count adds about 84 us. A parabola through the three counts nearest the crossing was also tried and reads up to 13.5 % low below vmid, so it is not enough. Separately, the 57 MHz/V crossing at ss_hot needs either codes beyond 540 uA or a search that keeps crossings nearer vmid, and the model bench should simulate both presets.

## Calibration on the measured tuning curves (attempt 3 of 3)

Attempt 2 proposed a fourth count at vmid -+ 2 ladder steps on the crossing's side, and the gain as the slope of the cubic through the four counts where it meets W. Its taps at 0.25 and 0.75 of vdd lie at 0.285 V at ss_hot and 0.945 V at ff_cold, outside the window measured there, so this attempt measured the curves again over a wider range before judging the scheme.

The runs were made by scripts in `/work/runs/calib` that call the vco bench's `run_batch`, one ngspice run at a time, on the schematic oscillator with its coil, buffer and loads. The header holds the kit's corner libraries as signoff writes them (tt, ss_hot at 125 C and 1.14 V, ff_cold at -40 C and 1.26 V), and the cells are the netlists of the committed schematics, copied to `/work/runs/calib/inputs`. A first pass at tt and ff_cold read its cells from `build/netlist` while a reworked bias cell was being built there, so it was discarded. We ran:

- every band at the corner's vmid,
- bands 6 to 11 at tt, 10, 11 and 14 at ss_hot and 2, 3 and 6 at ff_cold, at 0.25 to 0.95 V in 0.05 V steps and at 0.25, 0.375, 0.5, 0.625 and 0.75 of vdd.

That is 258 points at 5.6 to 6.7 s each (`curves/<corner>` in that folder). On the channels of attempt 2's table the true gain agrees with it within 0.5 MHz/V. The analysis (`analyse.py` and `table.py` there) follows attempt 2, with the search at five count phases over 2.40 to 2.52 GHz in 0.1 MHz steps and the calibration counts at phases 0, 0.5 and 0.999. The bandwidth is `loop_at` at the corner's temperature, with the pump and filter from a hand run of the model bench at the same corner (`model_after_<corner>`, doc/failures/model.md). Only channels whose band is among those measured were taken. Every curve still rises at the new taps: band 11 at ss_hot tunes by 53 MHz/V at 0.285 V, and band 3 at ff_cold by 56 MHz/V at 0.945 V.

Over every channel taken, with the code that each scheme picks:

| Corner | Crossings from vmid (V) | Parabola misread (%) | Cubic misread (%) | Bandwidth, code from true gain (MHz) | Bandwidth, parabola (MHz) | Bandwidth, cubic (MHz) |
|---|---|---|---|---|---|---|
| tt | -0.173 to +0.203 | -4.7 to +24.7 | -5.9 to +5.2 | 1.81 to 1.91 | 1.51 to 1.99 | 1.73 to 2.01 |
| ss_hot | -0.191 to +0.247 | -3.5 to +39.8 | -6.0 to +4.6 | 1.40 to 1.85 | 1.36 to 2.00 | 1.40 to 2.03 |
| ff_cold | -0.134 to +0.178 | -5.8 to +17.1 | -5.2 to +6.6 | 1.83 to 1.94 | 1.57 to 1.93 | 1.65 to 1.93 |

On the channels of attempt 2's table (ranges over the three count phases):

| Corner | Channel (GHz) | Band | Crossing from vmid (V) | True gain (MHz/V) | Parabola (MHz/V) | Cubic (MHz/V) | Fourth tap (V) | Code from true gain | Code, parabola | Code, cubic | Bandwidth, true / parabola / cubic (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.4000 | 6 | +0.139 | 86.2 | 89.5 to 93.3 | 85.4 to 88.0 | 0.900 | 11 | 9, 10 | 10, 11 | 1.87 / 1.71 to 1.79 / 1.79 to 1.87 |
| tt | 2.4551 | 9 | -0.173 | 96.9 | 116.8 to 117.0 | 91.5 to 92.6 | 0.300 | 9 | 5 | 10 | 1.88 / 1.52 / 1.96 |
| tt | 2.4323 | 7 | +0.202 | 76.7 | 88.8 to 94.3 | 76.4 to 77.2 | 0.900 | 14 | 9 to 11 | 14 | 1.86 / 1.51 to 1.65 / 1.86 |
| tt | 2.5200 | 11 | -0.139 | 114.6 | 122.4 to 122.5 | 109.6 to 110.3 | 0.300 | 6 | 5 | 7 | 1.85 / 1.75 / 1.95 |
| tt | 2.4333 | 8 | -0.111 | 108.8 | 110.9 to 111.6 | 105.8 to 106.3 | 0.300 | 6 | 6 | 7 | 1.82 / 1.82 / 1.92 |
| ss_hot | 2.4000 | 10 | +0.088 | 85.9 | 85.0 to 87.4 | 84.8 to 87.3 | 0.855 | 11 | 12 | 12, 13 | 1.81 / 1.88 / 1.88 to 1.96 |
| ss_hot | 2.4034 | 11 | -0.191 | 86.9 | 105.4 to 110.6 | 83.7 to 85.7 | 0.285 | 11 | 7, 8 | 12, 13 | 1.83 / 1.52 to 1.60 / 1.90 to 1.98 |
| ss_hot | 2.4421 | 11 | +0.247 | 57.3 | 73.1 to 78.3 | 57.4 to 58.5 | 0.855 | 15 | 15 | 15 | 1.40 / 1.40 / 1.40 |
| ss_hot | 2.5200 | 14 | -0.045 | 109.2 | 106.3 to 107.8 | 109.4 to 111.7 | 0.285 | 7 | 8, 9 | 8 | 1.81 / 1.90 to 1.99 / 1.90 |
| ss_hot | 2.4333 | 11 | +0.123 | 82.9 | 85.7 to 86.0 | 82.6 to 83.2 | 0.855 | 12 | 13 | 13, 14 | 1.80 / 1.87 / 1.87 to 1.94 |
| ff_cold | 2.4000 | 2 | -0.055 | 108.6 | 103.7 to 105.3 | 110.2 to 112.4 | 0.315 | 6 | 6 | 5 | 1.87 / 1.87 / 1.76 |
| ff_cold | 2.4154 | 3 | -0.134 | 101.2 | 108.1 to 111.3 | 96.0 to 98.8 | 0.315 | 8 | 5, 6 | 7, 8 | 1.92 / 1.63 to 1.73 / 1.82 to 1.92 |
| ff_cold | 2.4480 | 3 | +0.177 | 88.3 | 99.0 to 103.2 | 89.2 to 90.6 | 0.945 | 11 | 7 | 9, 10 | 1.90 / 1.57 / 1.74 to 1.82 |
| ff_cold | 2.5200 | 6 | +0.074 | 113.2 | 111.4 to 113.4 | 112.7 to 115.0 | 0.945 | 6 | 5, 6 | 5, 6 | 1.85 / 1.75 to 1.85 / 1.75 to 1.85 |
| ff_cold | 2.4333 | 3 | +0.030 | 108.1 | 103.5 to 104.9 | 106.4 to 108.5 | 0.945 | 7 | 6 | 6 | 1.93 / 1.83 / 1.83 |

We conclude that the fourth count cures the misread but does not hold the bandwidth on its own:

- The cubic reads the gain within -6.0 to +6.6 % at every corner, the new taps included, where the parabola reads up to 39.8 % high. The far crossings get their codes back (2.4551 GHz at tt moves from code 5 and 1.52 MHz to code 10 and 1.96 MHz).
- The cubic's codes still give 1.65 to 2.03 MHz at the corner's temperature wherever code 15 is not reached, outside 2.0 MHz within 10 %. Three errors add up. The code from the true gain already gives 1.77 to 1.94 MHz wherever it stays below 15, so the table is centred about 7 % low. The ladder step follows vdd (0.1425 V at ss_hot, 0.1575 V at ff_cold), which changes the counts a step by -5 and +5 % and the code by about one. The cubic's own spread is about 6 %, from the whole counts (about 50 a step) and the curve's terms above the cubic.
- At ss_hot the true gain above vmid falls so far that codes from the true gain or the cubic reach 15 on crossings from 0.13 V above vmid, and at 0.25 V (57 MHz/V) code 15 gives only 1.40 MHz. The trim range is short there whatever the scheme.
- The temperature ramp after the calibration takes more than any of these. On the loop bench's channel at ff_cold the model bench picks code 6, which the measured counts give, and reads 1.827 MHz at -40 C and 1.419 MHz at the hot end (doc/failures/model.md).

Two schemes that need no new tap were tried on the same data. A fixed cubic share, with the parabola's gain scaled by 1 - k (3 u^2 - 1) for the crossing u in ladder steps, fitted at each corner on its own (k = 0.033 to 0.044), still left a spread of 6 to 15 %, because the shape differs between bands. A search that keeps the crossing nearer vmid cannot do better than the present one, which already keeps the nearer band, since the band step (24 to 36 MHz) and the gain set the crossing's distance.

The fourth count needs two more ladder taps in the bias cell (its ladder R32 to R35 gives VHI, VMID and VLO only), two more preset switches in the drawn pump and a fourth preset output of the logic. Those blocks were not changed in this attempt, so the logic, `sikor_trim.sv` and `trim_for_counts` stay as they were and no cells were added. The item stays open after its third attempt. Its remaining parts are the fourth tap, a table centred on 2.0 MHz with a ladder step that does not follow vdd, codes beyond 540 uA for ss_hot, and the loss over the ramp, which the row bandwidth-channels follows.

## Bandwidth on the far channels (attempt 1 of 3)

The model bench takes the bandwidth on the loop bench's channel alone (2.4333 GHz), where the crossing lies within 0.125 V of vmid at every corner. This attempt took the bandwidth on the channels with the furthest crossings, with the logic's present calibration (the three-count parabola), from the measured curves of attempt 3 of calibration-curve above and hand runs of the model bench (doc/failures/model.md). These figures are model figures at the corner's own temperature.

| Corner | Channel (GHz) | Crossing from vmid (V) | Code picked | Bandwidth (MHz) | Bandwidth, loop bench's channel, corner / cold / hot (MHz) |
|---|---|---|---|---|---|
| tt | 2.4551 | -0.173 | 5 | 1.52 | 1.805 / 2.036 / 1.642 |
| tt | 2.4323 | +0.202 | 9 to 11 | 1.51 to 1.65 | |
| ss_hot | 2.4034 | -0.191 | 7, 8 | 1.52 to 1.60 | 1.869 / 2.428 / 1.887 |
| ss_hot | 2.4421 | +0.247 | 15 | 1.40 | |
| ff_cold | 2.4154 | -0.134 | 5, 6 | 1.63 to 1.73 | 1.827 / 1.843 / 1.419 |
| ff_cold | 2.4480 | +0.177 | 7 | 1.57 | |

Over every channel of those runs the parabola's codes give 1.51 to 1.99 MHz at tt, 1.36 to 2.00 MHz at ss_hot and 1.57 to 1.93 MHz at ff_cold. On the loop bench's channel the ramp with band and trim fixed then moves the bandwidth by -9 % at tt, +30 % at ss_hot and -22 % at ff_cold, and on the far channels it was not run. The row bandwidth (1.5 to 2.5 MHz) is therefore missed on far channels at ss_hot at the corner's temperature, and at tt and ff_cold if the far channels lose as much over the ramp as the loop bench's channel, while the loop bench's channel alone shows only ff_cold below 1.5 MHz.

The model bench should take more channels, at least the furthest crossing on either side of vmid at each corner. Finding them needs every band at vmid (about 12 more oscillator points), and each channel needs its band at the four control voltages and the gain pair at the corner and at both ramp ends (about 18 points). At 5.6 s a point that is about 4.5 core-minutes a corner for two channels, with the pump and filter of the loop bench's channel reused, against 4.8 core-minutes for the whole bench at tt with one run at a time (doc/failures/model.md). With the CI time over its budget (row ci-time), a cheaper form takes the two channels at the corner's temperature only, for about 2.3 core-minutes a corner, and misses their ramp. Neither was built. The item stays open. The CI time no longer stands against the full form, because the whole CI run of b793f65 took 124.7 CPU-minutes (CI failures, CI time measured in CPU time).

## Lock on a standing late error (attempt 1 of 3)

The lock detector strobe comes 3.4 to 3.9 ns after the reference edge, while a divider edge held 3 ns late could lock once the strobe is later than about 3.6 ns (doc/logic.rst, Lock detector). This attempt asked what it takes for the loop to hold such an error for the 64 clean comparisons that lock needs.

A divider edge 3 ns late gives an UP pulse 1.5 ns longer than at the balance, which is about 590 fC a period more than the window's charge takes away. The figures are from the whole CI run of commit 3d4eea8 at tt on the extracted pump (pump bench: balance 1.48 ns and 383 uA; model bench: 108 MHz/V), the 146 pF of C1 (doc/model.rst), and the pump's largest off leakage of 0.21 uA at a crossing corner (make crossings, schematic), and the arithmetic was done by hand. On C1 the extra charge is 4 mV a period, or 0.43 MHz a period, and the loop's 2 MHz bandwidth pulls the error in within a few hundred nanoseconds. To hold it for 640 ns, something must supply about 59 uA without pause. No normal operation does that, so only a broken loop can lock this way.

The item stays open, because the logic bench can still lock on a held 3 ns error with the strobe at 3.89 ns and a broken pump of that kind is not ruled out. The next attempt is a strobe taken from ph90 through a shorter delay, whose spread over the corners fits the window.
