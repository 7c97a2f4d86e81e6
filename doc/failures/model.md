# Model bench failures

Each entry below failed in a hand run of `python3 -m bench.model` (tt, schematic) or of one of its decks, unless it names another run. The bench measures the blocks at the corner and feeds the phase-domain model, so its figures are schematic measurements and the rows it prints are model figures.

## Negative delays read as 7 ns UP pulses

The first pump run gave a net charge of +1.6 to +2.0 pC a period for divider delays of -3 to -1.15 ns, where about -1.7 to -1.0 pC was expected.

- Cause: the first divider edge of the sweep came with the release of the PFD hold and was lost. The PFD then paired each reference edge with the divider edge of the next period, so a delay of -3 ns was taken as UP for 7 ns. Both pairings are steady states of a tri-state detector.
- Fix: two lead-in periods at the 1.25 ns operating point let the detector leave its hold with UP leading, and one more period at the first delay keeps the 4 ns jump out of the measured periods. A negative delay is then always DN first.

## refdiv2 alone starts in the other divider state

The schedule was first taken from a deck that held refdiv2 alone. In the pump run PH0 then rose 5 ns away from where that deck had put it, so every measured delay was off by half a period.

- Cause: the /2 settles in either state at the operating point, and the two decks differ in load.
- Fix: the probe is the pump deck itself, cut to 12 ns with the detector held. It shares the operating point with the pump run and costs about 7 s, mostly for that operating point.

## OUT pulled through R1 by a held delay

With OUT on the filter and C1's plate held at vctrl, a delay held for a period or two drives its mean current through R1. At -3 ns that is about -170 uA, which moves OUT by about -0.85 V, so the pump runs far from the control voltage where the curve is wanted.

- Fix: OUT is held at vctrl by the sense source. In lock C1 holds it within a few mV while the modulator moves the delay every period. The ripple of up to about 0.1 V that C2 carries during a pulse is not in the curve.

## Time step of the pump run

With a 10 ps step the pump run took 39,500 points and about 200 s of wall time with the machine shared. A 40 ps step gave 11,800 points, charges within 3 fC of the 10 ps run across -3 to +3 ns, Icp within 0.5 % and the PFD latency within 4 ps, so the bench uses 40 ps.

## Control port fit to 30 MHz

The vco bench's `control_port` fits a series R and C over 1 to 30 MHz and rejects a miss above 5 %. At band 8 and 0.526 V it missed by 6.5 %, and the model bench stopped.

- Cause: the port's rppd is a distributed RC, so its resistance falls from 2.83 to 2.55 kohm between 1 and 30 MHz.
- Fix: the model bench fits the same port deck over 1 to 10 MHz, up to the filter's third pole, where the miss was 1.8 %.
- Since the oscillator's redesign the vco bench's `control_port` fits 1 to 20 MHz, where its worst miss over 0.3 to 0.9 V is 3.4 % (oscillator notes). The model bench and the spur bench now both take the port from it at their own band and control voltage, so every bench sees the same port, and the model bench's own fit is gone. The runs below read 1.19 kohm and 2.80 pF at tt, 1.16 kohm and 2.41 pF at ss_hot and 1.16 kohm and 2.74 pF at ff_cold.

## Two sets of filter values fit the response

The fit of R1, C1, C2, R3 and C3 to the filter's transimpedance, with the port's R and C held, returned R3 7479 ohm, C3 0.66 pF and C2 3.3 pF with a miss under 0.01 %. The filter held R3 2484 ohm, C3 1.0 pF and C2 6.5 pF.

- Cause: the response fixes the poles, the zero and the gain, and for a low R3 the equations have two real solutions. A fit started from the first cut's values (R3 8 kohm, C3 2.2 pF) found the other one.
- Fix: the fit starts from values read from the filter's rppd and cap_cmim geometry, with each device's value taken from an rppd and cap_cmim calibration at the corner. The fit then lands within 0.1 % of them.

## Strobe tied low

refdiv2's new STB pin is the lock detector's strobe, an output. The first deck with it tied STB to a 0 V source, which shorted the strobe's driver. STB now carries a 5 fF load.

## UPB is a port of the PFD

The pump run wrote `v(xpfd.upb)` for the edge-noise slews, and ngspice stopped its write with "no writable vector found". UPB is a port of pfd, so its node is the deck's `upb`. The path list now names nets by their deck names, and the bench checks every inner node against the cell before the first run.

## Tuning model for the temperature ramp

The model's ramp evaluates the tuning at any band, at 0 V and at vdd, and at any temperature. Three forms failed before the present one.

- A cubic in the control voltage, fitted to the corner's points, turned over outside 0.30 to 0.90 V, and the model stopped with "band 7 does not tune upward at 5.0 C" (hand run, tt).
- At ff_cold band 4 tunes by only 2.7 MHz from 0.30 to 0.45 V and by 32 MHz from 0.60 to 0.90 V (hand run of the bench, ff_cold). A monotone cubic through the points then had a zero slope at 0.30 V, and the straight continuation below it reached no lower frequency, so the model stopped with "band 4 does not tune upward at -40.0 C". The continuation now takes the slope of the outer pair of points.
- The temperature ends first took three points (0.30, 0.60 and 0.90 V). A quadratic shift of the corner's curve through them and a monotone cubic through them alone gave the hot end's bandwidth as 1.76 and 1.41 MHz from the same runs (tt), because the varactor's curve changes its shape with temperature. A shift of the corner's curve along the control voltage missed the end points by up to 0.16 %. Each end now takes the same four control voltages as the corner.

At each temperature 1/f^2 of the chosen band is now a monotone cubic through its four points, other bands differ by the bank's step measured at the corner, and temperatures in between are interpolated linearly in 1/f^2.

## Pump flicker weighted by the share, not its square

The first full run printed jitter_pump_estimate_ps 2.53 and jitter_ps 2.85 (hand run, tt, model). The pump's noise above the white level was added in proportion to each source's share of the period, as white noise is. Noise slower than the period moves the whole pulse's charge at once, so it charges the filter in proportion to the square of the share. With that weighting the same runs give 1.16 ps from the pump and 1.76 ps in all. The flicker of the pump's bias is shared by UP, DN and the offset and partly cancels in lock; the estimate does not take that cancellation.

## Run time over the budget

The first full hand run took 7.9 core-minutes at tt against about 5. It simulated 17 oscillator points (about 11 s each), 17 delays in the pump run, 24 kicks 4 cycles apart, and the seven edge-noise copies in one deck, whose noise analyses each solved all seven copies.

- Fix: each temperature end takes the chosen band alone, at the corner's four control voltages, and the bank's step comes from the corner, since capacitance that temperature adds is the same on every band. The pump run sweeps 13 delays, the ISF uses 20 kicks 3 cycles apart, and each edge-noise node has a deck of its own. The oscillator's restart time is read from the unkicked ISF run. With three points at each end the next run took 4.4 core-minutes and 3.0 minutes of wall time at tt with the machine shared. With four, `signoff sim signoff/sikor.toml model` took 3.5, 3.4 and 3.7 core-minutes (2.5, 2.2 and 3.4 minutes of wall time) at tt, ss_hot and ff_cold, one corner at a time on a shared machine.

## Gain read across the varactor's bend at ff_cold

The first `signoff sim signoff/sikor.toml model --corner ff_cold` on the redesigned oscillator printed kvco_mhz_per_v 46.96 at 0.460 V on band 4. Hand runs of the same deck at 0.43, 0.46 and 0.49 V gave 2.43232, 2.43315 and 2.43426 GHz, which is 32 MHz/V at 0.46 V, and the model's monotone cubic through the bench's points gave 35.6 MHz/V.

- Cause: the gain came from a cubic through 0.30, 0.45, 0.60 and 0.90 V. At ff_cold the band tunes by 17.7 MHz/V from 0.30 to 0.45 V and by 108 MHz/V from 0.60 to 0.90 V, so no curve through points 0.15 V apart fixes the slope near the bend.
- Fix: the bench measures a pair 30 mV either side of the operating point, at the corner and at each ramp end, and takes the control voltage and gain from a parabola through the three nearest points (points within 15 mV of each other count once, and a pair point that close to a measured one is not run). The same run now reads 34.2 MHz/V at 0.465 V. The pair adds one or two oscillator points a temperature, about 6 s each.

## Search and calibration at 0.60 V at every corner

The bench searched at 0.60 V, and the model calibrated at 0.45, 0.60 and 0.75 V and searched at 0.60 V in its ramp, at every corner. The bias cell's ladder divides vdd (bias notes), so the logic presets to 0.4275, 0.57 and 0.7125 V at ss_hot and to 0.4725, 0.63 and 0.7875 V at ff_cold.

- Fix: the model takes vlo, vmid and vhi as 3/8, 1/2 and 5/8 of vdd (`search.presets`), and the bench searches and measures at them. The pump noise deck's operating point prints the bias cell's own vlo, vmid and vhi, and the bench fails when one is more than 5 mV from the model's.
- With this and the gain pair, ramp_headroom_mv at ff_cold went from -177.6 to -97.9 mV (runs below, model).

## Relock phases stopped short of a whole period

relock_us took the worst of 24 first divider delays from -0.95 to +0.95 of a period. On the tt run below the relock time still rose toward the end of that range: 7.92 us at -0.95, 7.97 us at -0.97, 8.03 us at -0.99 and 8.06 us at -1.0 of a period (model).

- Cause: when hold_pfd is released on a ph0 edge, the PFD misses that reference edge, and a divider edge that follows it closely gives DN for almost a whole period. That is the largest start error, and the grid left it out.
- Fix: 49 delays from -1 to +1 period in steps of 1/24, both ends kept. relock_us at tt is now 8.06 us, against the specification's 8 us (miss).
- The criterion itself holds. Each period's mean frequency with the modulator left out is the loop's own frequency, and the output's mean frequency over a window that averages the modulator's noise converges to it. On the same tt record, with the modulator in and the pump curve replaced by a quadratic fit, a 2 us Hann-weighted mean frequency, read at the window's centre, leaves 1 ppm for the last time at 8.07 us over the same 49 delays, against 8.06 us per period without the modulator (model). That window leaves 0.14 ppm peak of the modulator's noise in lock. A 1 us window leaves 0.9 ppm and reads 8.17 us.

## Pump table kinks fold the modulator's noise (open)

With the measured pump curve as it is, the same windowed mean does not settle: a 2 us Hann-weighted mean frequency in lock at tt wanders by 1.5 ppm peak, against 0.10 ppm with a straight line or 0.14 ppm with a quadratic fit through the one-sided span (model, tt run below).

- Cause: the model interpolates the 13 measured charges linearly, 0.5 ns apart. The table's own noise (a quadratic fit leaves residues of 0.1 to 1.6 fC, within the 3 fC of the 40 ps time step) turns into slope steps of up to 2 % at every table point, and those fold the modulator's noise into the loop band. The same kinks give jitter_quantization_estimate_ps 1.23 and frac_spur_dbc -56.1 at tt, where a quadratic fit gives 1.10 ps and -62.9 dBc.
- Fix: not made. The pump curve's interpolation is in the time-domain model (`PumpCurve`), which needs a smooth curve through the table (a fit whose order the pump's real bends need, or a denser and more accurate table). relock_us leaves the modulator out and does not depend on it.

## Figures on the redesigned oscillator

`PATH=/work/main/build/venv/bin:$PATH signoff sim signoff/sikor.toml model --corner X`, one corner at a time on a shared machine, schematic blocks and model rows.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, vctrl_v (V) | 8, 0.563 | 11, 0.742 | 4, 0.465 |
| kvco_mhz_per_v at vctrl_v | 107.6 | 82.7 | 34.2 |
| kvco_estimate_mhz_per_v, trim_code | 98.3, 8 | 99.6, 9 | 64.4, 15 |
| port_r_kohm, port_c_pf | 1.192, 2.803 | 1.156, 2.411 | 1.160, 2.735 |
| jitter_ps (at most 2) | 1.77 | 1.50 | 0.84 |
| bw_mhz (1.5 to 2.5), worst of corner, -40 and 125 C | 2.29 | 1.57 | 0.78 (miss) |
| peaking_db (at most 2) | 1.56 | 1.44 | 2.92 (miss) |
| ramp_headroom_mv (at least 0) | 71.6 | 54.0 | -97.9 (miss) |
| relock_us (at most 8) | 8.06 (miss) | 6.96 | 15.84 (miss) |
| frac_spur_dbc (stretch, at most -45) | -56.1 | -67.5 | -64.8 |
| ngspice core-minutes, wall minutes | 3.6, 2.0 | 3.0, 1.7 | 4.0, 2.3 |

Every miss at ff_cold comes from the oscillator. Band 4 at -40 C tunes by only 15.6 MHz from 0.30 V to vmid (0.63 V) and by 29 MHz from vmid to 0.90 V, and the gain at the operating point is 34 MHz/V (29 MHz/V at 0.36 V and 125 C in a hand run). The varactor's steep region sits in the upper half of the window at ff_cold, where VBVAR is 1.122 V against 1.048 V at tt (bias notes). With icp_trim at its top code, which gives 1.35 times the pump current of code 8, the loop reaches 0.78 to 0.91 MHz and peaks by 2.7 to 2.9 dB, and relock is slow for the same reason. The ramp's worst case is band 7 searched at -40 C for 2.510 GHz, which needs 0.202 V at 125 C, because the lower half of the window cannot cover half a band step plus a count of the 512-period search (about 4.8 MHz). The mend we see for all four rows is a varactor bias that keeps its temperature slope but follows vmid and the lv_nmos threshold rather than vdd, so that the steep region stays centred on vmid at every corner. A wider trim range alone would help bandwidth and peaking but not the ramp.

The tt relock miss is the settling tail after a DN pulse of almost a whole period. With the first divider edge within half a period of the reference edge the same model relocks within 6.51 us, and from the operating point in 0.78 us, where only the 20 ppm that standby's leak leaves remains. A restart that places the divider's first edge near the reference edge (the divider held until hold_pfd is released, for example), or a higher filter zero at its cost in peaking, would give back the margin.

## Reference path lost on the extracted pump

The first whole CI run with the drawn pump (commit 6397c3e) ended SIGNOFF FAIL: the model bench stopped at tt and ss_hot with "up does not switch ahead of the UP rise", so every model row and the filter fault had no figure.

- Cause: the reference-path noise walks back from each UP rise, and takes every node's edge at the middle of that node's swing. The UP rise itself was taken at vdd / 2. With the extracted pump on UP, its swing ran from -20 to 1226 mV at tt, so the middle lay 3 mV above vdd / 2 and UP crossed it a fraction of a picosecond after the rise that the walk started from.
- Fix: the UP rise is taken at the middle of UP's own swing. A test holds a pulse whose middle lies above vdd / 2. Hand runs of the model bench then passed at all three corners, and so did the next whole CI run (3d4eea8).

## Calibration preset on the far side of vmid (attempt 1 of 3)

The bench simulated the chosen band at 0.30 V, vmid, the preset on the channel's side, 0.90 V and the gain pair, and the model read the other preset from a monotone cubic through those points. Where the varactor bends between vmid and 0.30 or 0.90 V, that cubic misses the count, and at ff_cold it gave code 8 where the measured counts give 6 (doc/failures/rtl.md, attempt 2 of calibration-curve). The bench now simulates both presets at the corner's temperature (`tuning_volts` in `bench/model.py`). The ramp's ends keep their four points, because only the corner's curve feeds the calibration.

The runs were hand runs of the bench with one ngspice run at a time (`/work/runs/calib/model_one.py`). They used the header that signoff writes, the extracted pump of `build/signoff/cp.extract.cp` and the other cells from `build/netlist`, all copied to `/work/runs/calib/inputs` first, and they wrote to `/work/runs/calib/model_<before|after>_<corner>`. "Before" restores the old set of points. At ss_hot and ff_cold the bench ran without its noise runs, so those corners have no jitter or relock figure.

| Figure | tt before | tt after | ff_cold before | ff_cold after | ss_hot after |
|---|---|---|---|---|---|
| kvco_estimate_mhz_per_v, trim_code | 112.48, 6 | 110.91, 6 | 97.56, 8 | 103.54, 6 | 85.70, 13 |
| bw_mhz (1.5 to 2.5) | 1.642 | 1.642 | 1.575 | 1.419 (miss) | 2.428 |
| bw_corner_mhz, bw_cold_mhz, bw_hot_mhz | 1.806, 2.036, 1.642 | 1.805, 2.036, 1.642 | 2.027, 2.107, 1.575 | 1.827, 1.843, 1.419 | 1.869, 2.428, 1.887 |
| peaking_db (at most 2) | 1.621 | 1.621 | 1.829 | 1.941 | 1.475 |
| ramp_headroom_mv | 53.8 | 53.8 | 71.5 | 71.5 | 79.6 |
| jitter_ps | 1.734 | 1.733 | | | |
| relock_us | 6.75 | 6.75 | | | |
| frac_spur_dbc | -58.21 | -58.21 | | | |
| CPU minutes, wall minutes of the whole run | 5.1, 5.3 | 4.8, 4.9 | 3.3, 3.4 | 2.8, 2.9 | 3.0, 3.0 |

At tt the code and every row figure stay as they were and match the README's (jitter_ps 1.733 against 1.734). The extra point costs about 6 s of one run, less than the spread between runs on the shared machine. At ff_cold the bench now picks code 6, and the hot end of the ramp reads 1.419 MHz, below the row's 1.5 MHz. The earlier 1.575 MHz came from a code that the logic would not pick, so the row bandwidth now fails at ff_cold. At ss_hot the code is 13, and the README's 2.345 MHz (CI run of 3d4eea8) becomes 2.428 MHz at the cold end. Its ramp headroom reads 79.6 mV against the README's 71.1 mV, because the corner's curve, which the ramp also takes, now passes through the far preset. ss_hot before the change was not run by hand here.

The change stays. The miss at ff_cold belongs to the calibration and to the ramp (doc/failures/rtl.md, calibration-curve and bandwidth-channels), and the item for the preset is closed.
