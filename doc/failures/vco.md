# Oscillator failures

Each entry below failed in a schematic run of vco with coil, bias and, from the band plan on, vcobuf. Hand runs used a deck like the bench's, at one band and control voltage.

The vco bench (`signoff sim signoff/sikor.toml vco` at each corner, two workers, schematic) now gives:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| f_min_ghz | 2.2390 | 2.1374 | 2.3556 |
| f_max_ghz | 2.6790 | 2.5636 | 2.8063 |
| overlap_min_pct | 61.4 | 40.0 | 75.3 |
| gain_mhz_per_v | 110.2 | 96.5 | 112.0 |
| drift_ppm_per_k | -0.5 | -4.8 | 5.4 |
| amplitude_min_v | 0.353 | 0.312 | 0.382 |
| vbc_max_v, vce_max_v | 0.416, 1.369 | 0.374, 1.378 | 0.442, 1.399 |
| port_r_kohm, port_c_pf | 1.141, 2.621 | 1.204, 2.675 | 1.104, 2.572 |
| vbvar_v, vbvar_slope_mv_per_k | 0.9673, -0.563 | 0.9015, -0.604 | 1.0081, -0.515 |
| simulator time (core-minutes), wall time (minutes) | 3.98, 2.1 | 3.79, 2.0 | 4.88, 2.5 |

## No oscillation at ss_hot with a divider-fed base bias

The first cut fed the bases through 5 kohm from a resistor divider on VCC (VB about 1.07 V). At ss_hot, band 8 and 0.6 V the tank reached only 0.006 V per side after 15 ns, and the tail node sat at 0.11 V.

- Cause: the pair's base current through the divider and the feed resistors pulled the base bias down by about 0.2 V, so the tail NMOS had 0.1 V across it and ran in triode. The divider also put VB at a fixed fraction of VCC while the pair's VBE falls by 2 mV/K.
- Fix: an HBT replica (Q3, diode-connected, on R4 to VSS) sets VB to one VBE above ER, about 0.4 V, and the feeds were cut to 2 kohm. The tail then keeps about 0.3 V at every corner.

## Amplitude too large at ff_cold with a fixed tail current

With the tail mirrored straight from IB_VCO the amplitude per side was 0.21 V at ss_hot, 0.39 V at tt and 0.64 V at ff_cold (band 8, 0.6 V). At ff_cold the base-collector junction reached 0.73 V forward.

- Cause: copper loss changes the coil's Q by a factor of 1.87 between -40 and 125 C. The bias current rises with temperature at a fixed process but falls back at the slow corner, because rppd is 10 % high there, so the tail barely changed between ss_hot and ff_cold.
- Fix: an amplitude loop. Q4 and Q5 detect the peak of the base swing on PK, an NMOS pair (M42, M43) compares it with a reference, and M42 steals current from the tail diode when the swing is too large. The entries below give the reference its final form.

## PMOS comparator starved at ss_hot

The amplitude loop first used a PMOS pair fed from VDD. At ss_hot it could not deliver its full current, the tail stayed at 5 mA and the amplitude at 0.23 V.

- Cause: at 1.14 V and 125 C the pair and its tail needed about 0.76 V of source-gate voltage each, which left the PMOS tail in triode.
- Fix: the NMOS pair above, with the tail diode fed from a fixed PMOS mirror (M45, now 2 x IB_VCO).

## Start-up overshoot and ringing

With a 2.4 pF filter on the tail gate and the full PMOS mirror current, the amplitude overshot to 0.77 V at ff_cold and rang for about 20 ns.

- Cause: the tail diode discharges its own gate capacitance slowly once the pair steals its current, so the loop lagged the tank envelope.
- Fix: tail gate filter cut to 0.6 pF and the peak hold to 0.15 pF. The amplitude now settles within about 15 ns, and the bench waits 60 cycles before it measures.

## Amplitude ran away at 125 C on the fast process

The drift runs of the ff_cold bench (ff devices, vcc 1.575 V, 125 C) gave 0.80 V per side, VBC 0.65 V and VCE 1.92 V with 15.7 mA in the pair.

- Cause: the reference was the replica's emitter plus an IR drop set by IB_VCO, which is 1.7 times nominal there. The pair's base current through the 2 kohm feeds also pulls the base DC down, and PK with it, so a larger tail current made the loop ask for still more.
- Fix: the reference is now Q6, an emitter follower on the bases' own common mode (BCM) at the detector's current, and the threshold is a resistor ratio (PKL is 0.66 of PK). The same run gives 0.54 V, VBC 0.51 V and VCE 1.44 V.

## High-gain amplitude loop rang

A variant that drove the PMOS feed of the tail diode from the pair, with the pair in weak inversion, held the amplitude within 10 % across corners but rang with a 13 ns period at ff_cold on the highest band.

- Cause: the 9:1 PMOS mirror and the tail's 3 pF of gate capacitance added poles close to the loop's crossover, and degeneration that damped it also left ss_hot short of current.
- Fix: the variant was dropped in favour of the current-stealing pair, which settles within about 15 ns.

## Low start-up loop gain on the lowest band

With a capacitive divider at each base (swing about 0.6 of the tank), the small-signal loop gain at ss_hot was 3.0 on band 8 and 2.4 on the lowest band, against the 3 that is needed.

- Cause: the lowest band puts the whole bank and its switch resistance on the tank, and the divider cut the pair's drive.
- Fix: the base dividers were removed (swing about 0.8 of the tank) and the amplitude threshold was set again. Loop gain is now 3.2 on band 0 and 4.3 on band 8 at ss_hot, and 4.5 on band 0 at tt (AC run of the tank admittance with EN high and low).

## Band plan missed 2.40 GHz at ff_cold

The first bank covered 2.31 to 2.81 GHz at 0.6 V and tt.

- Cause: cap_cmim is 10 % low at ff_cold, which moves the whole plan up by about 4.7 %, so the lowest band would have sat near 2.42 GHz.
- Fix: more fixed capacitance and a bank that covers 2.24 to 2.68 GHz at tt. Band steps are about 30 MHz, wider than the 20 MHz of the plan, because the plan must also reach the corners.

## Gain too high at the middle of the window

With 4 varactor fingers of 10 um by 1 um on each side, the gain at 0.6 V on the band nearest 2.46 GHz was 141 MHz/V in the tt bench run.

- Cause: the varactor's C-V step is centred close to vmid with VBVAR at 1.0 V, so the slope peaks there.
- Fix: 3 fingers a side, which gave 113 MHz/V, and 105 MHz/V once the amplitude loop was final.

## Frequency still moving after 30 ns

At band 8 the frequency fell by 1 MHz between 16 ns and 49 ns.

- Cause: 10 kohm feeds to the varactor channels and to its gate node, and a 2.6 kohm unit ladder in bias, gave time constants of 13 to 27 ns against the rectified shifts that follow start-up.
- Fix: 5 kohm channel feeds, a 2 kohm gate feed and a 650 ohm ladder unit. The frequency now settles to 0.2 MHz within 20 ns.

## Device names reused

A netlist of vco stopped with "device already exists" after the amplitude loop was added, because its new devices reused the names of bank resistors and switches. They were renumbered.

## Drift of -20 to -29 ppm/K with a fixed varactor bias

The first cut held VBVAR at 20/24 of VDD. The vco bench of the CI run of commit db3c85b (schematic) gave a drift at fixed band and control voltage of -20.6 ppm/K at tt, -29.0 at ss_hot and -8.4 at ff_cold, from its -40 and 125 C runs. Searched cold and heated, the loop would have needed 0.97 V at ss_hot.

- Cause: at a fixed gate-to-channel voltage the varactor's capacitance rises with temperature, which agrees with its threshold falling by about 0.7 mV/K. Hand runs with VBVAR forced 50 mV either side, at -40 and 125 C on each corner's process and supplies, gave a drift-free slope of -0.56 mV/K at tt, -0.78 at ss and -0.26 at ff. No single slope zeroes all three, and one between -0.37 and -0.72 mV/K holds all three under 15 ppm/K.
- Fix: VBVAR is VDD less a PTAT drop (bias cell, R30), -0.44 to -0.48 mV/K. The vco bench then gave 0.7, -9.3 and 11.3 ppm/K at tt, ss_hot and ff_cold. That bias later cost the gain at ff_cold, and the entry on it below gives its successor.

## Frequency still moving at the end of the run

With the new bias, 100-cycle runs at tt showed the points at and above vmid still moving by 30 ppm between cycles 60 and 100. A run cut to 50 cycles would have been 200 to 300 ppm off, and the gain up to 4 % off. A hand run at tt, band 9, 0.7 V, with the mean of inner nodes over every 5 cycles, showed VBVAR 23 mV low at cycle 5 and recovering over about 30 cycles, with VG following, and the varactor channels' common mode 3 mV off at cycle 30.

- Cause: as the oscillation grows, the varactors' mean charge changes, and it flows back through the 5 kohm channel feeds (R5, R6) and through the 2 kohm gate feed (R7) and VBVAR's 3.8 kohm source, with time constants of 10 to 15 ns.
- Fix: channel feeds 2 kohm and gate feed 500 ohm, and VBVAR's source 2.3 kohm. The bench's transient points take the bias cell's outputs from an operating point of the whole deck at each temperature as sources, which gives the same steady state because no DC current flows into VBVAR and IB_VCO and IB_BUF feed diodes. The hand run then settles within 10 ppm from cycle 40 at tt. With the sources and with the bias cell itself, the frequency over cycles 100 to 140 agreed within 3 ppm (hand runs at 0.6 V, tt band 9 and ff_cold band 15).

## Control port not a series R and C

After the channel feeds went to 2 kohm, the series R and C fitted to the impedance into VCTRL over 1 to 30 MHz missed it by 7.7 % at tt and 10.0 % at ff_cold, at band 9 and 0.6 V (hand .ac runs). R fell from 1.33 kohm at 1 MHz to 1.10 kohm at 30 MHz.

- Cause: the varactors' common-mode current returns through VG. Its path to ground is the gate feed and VBVAR's source resistance (5.8 kohm in all) in parallel with C7, and it turns from resistive to capacitive inside the band.
- Fix: gate feed 500 ohm and VBVAR's source 2.3 kohm, which brought the miss at 0.6 V to 3.7 % at tt, 2.4 % at ss_hot and 4.8 % at ff_cold. Below 0.6 V the varactors take more of the port's charge, and over 1 to 30 MHz the miss still reached 5.3 % at tt and 6.3 % at ff_cold at 0.3 V. The bench therefore fits over 1 to 20 MHz, twice the filter's third pole, where the worst miss over 0.3 to 0.9 V is 3.4 % (ff_cold, 0.3 V).
- A 0.3 pF C7 instead of 1.35 pF kept the miss under 4.4 % over 1 to 30 MHz, but the tt bench run then stopped with "timestep too small" at the start of a point (node of C5), and at ff_cold the overlap moved by 4 points. C7 stayed at 1.35 pF.
- The port does not depend on the band at the operating point. Over 0.3 to 0.9 V it runs from 1.23 kohm and 2.92 pF to 1.04 kohm and 2.13 pF at tt, from 1.30 kohm and 3.06 pF to 1.15 kohm and 2.33 pF at ss_hot, and from 1.19 kohm and 2.77 pF to 0.94 kohm and 1.93 pF at ff_cold, where the first cut had about 2.7 pF behind 2.7 kohm.
- The bench's figure is small-signal, at the operating point without oscillation. A hand transient at tt, band 9 and 0.6 V that stepped VCTRL by 10 mV after 60 cycles and integrated the extra current over the next 60 to 100 cycles gave 2.55 pF while oscillating, 7 % below the 2.75 pF of the .ac run.

## Amplitude loop rings at ff_cold (open)

At ff_cold on band 15 the amplitude overshoots to 0.79 V a side at start-up and rings with a period of about 8 ns before it settles at 0.41 V (hand run from the bench's deck). The frequency follows, by about 40 ppm at cycle 40 on the upper bands. A tail gate filter of 1.2 or 0.3 pF, or a peak hold of 0.3 or 0.05 pF, changed the ringing by less than a third.

- Cause: not yet found. The tail diode drives about 3 pF of tail gates, and the reference on BCM has its own 6 ns filter, so the loop has several poles within a factor of three.
- The bench therefore measures from cycle 42. Its figures at 52 cycles stay within 0.03 % of a 100-cycle run in frequency, 0.2 points in overlap, 0.5 % in gain and 0.7 ppm/K in drift at every corner (hand reference runs of 100 cycles, schematic).

## Divider branch of vcobuf at 0.25 V a side at ss_hot

The divider bench found 0.34 V peak to peak a side from the divider branch unloaded at ss_hot and 0.25 V with the divider connected, against the 0.4 V of the CML interface (divider notes). Hand runs of vcobuf driven from a 0.3 V-a-side tank sine through 50 ohm at 2.52 GHz, with div23_cml and retime_cml on the divider branch and 20 fF on the output branch, gave 0.24 V at ss_hot, and vcobuf drew 1.25 mA where its mirrors set 2.1 mA.

- Cause: VGB at 0.63 of VDD left the tails about 0.1 V, so they ran in triode, and the 8 um pair at 1.2 mA needed more gate swing than the coupling caps passed. A lower load resistance gave less swing, not more, so the load capacitance was not the limit.
- Fix: VGB at 0.72 of VDD (0.86 V at tt), the divider branch at 1.8 mA with a 16 um pair, and the output branch at 0.6 mA into 700 ohm. The same hand runs now give the swings below, within the 2.5 mA budget.
- The divider's clock now swings about 1.6 times as far at tt and ff_cold, so the divider bench must be run again on it.

| Hand run, 2.52 GHz, divider connected | ss_hot | tt | ff_cold |
|---|---|---|---|
| DIVP, tank 0.3 V a side (V peak to peak) | 0.43 | 0.48 | 0.49 |
| DIVP, tank 0.4 V a side (V peak to peak) | 0.50 | 0.54 | 0.56 |
| OUTP, tank 0.3 to 0.4 V a side (V peak to peak) | 0.35 to 0.39 | 0.37 to 0.40 | 0.37 to 0.40 |
| vcobuf supply (mA) | 1.72 to 1.78 | 2.10 to 2.14 | 2.44 to 2.46 |

## Gain of 34 MHz/V at ff_cold with a varactor bias that followed VDD

With VBVAR at VDD less a PTAT drop, `signoff sim signoff/sikor.toml model --corner ff_cold` (schematic blocks, model rows) missed four rows: bw_mhz 0.78, peaking_db 2.92, ramp_headroom_mv -97.9 and relock_us 15.84. The search kept band 4, which at -40 C tuned by only 15.6 MHz from 0.30 V to vmid (0.63 V) and by 29 MHz from vmid to 0.90 V, so the channel sat at 0.465 V with a gain of 34 MHz/V. At tt and ss_hot the same rows were met, with 107.6 and 82.7 MHz/V at the channel.

- Cause: the varactor's steep region lies where VBVAR less the control voltage is close to the lv_nmos threshold, so VBVAR must follow vmid and the threshold. It followed VDD instead and read 1.122 V at ff_cold against 1.048 V at tt, while vmid rose by only 30 mV and the fast threshold is about 40 mV lower. Hand runs of the bench's deck with VBVAR forced to 1.05 V (bands 8, 11 and 4, 0.10 to 1.10 V, -40, 25 and 125 C on each corner's process and supplies) showed that the tuning curve moves along the control voltage by 0.9 of any change in VBVAR. The VBVAR that gives the most gain over vmid +- 0.15 V hardly depends on the process at these corners' supplies: 1.01 to 1.02 V at -40 C, 0.99 to 1.00 V at 25 C and 0.95 to 0.97 V at 125 C. VBVAR was therefore 112 mV too high at ff_cold and 60 mV too high at tt, and about right at ss_hot.
- Fix: VBVAR is VMID plus the gate-source voltage of a threshold replica and a flat offset (bias notes). The replica (M30) has the varactor's L and moves with the lv_nmos corner. It runs in weak inversion, so that VBVAR falls by 0.52 to 0.60 mV/K, the slope that the drift needs. VBVAR now reads 0.967 V at tt, 0.902 V at ss_hot and 1.008 V at ff_cold, and the vco bench gives the table above.
- VBVAR's source stays at 2.3 kohm. A 2.9 kohm source took the port's worst miss over 1 to 20 MHz to 4.3 % at tt and 4.7 % at ff_cold at 0.3 V, against 3.4 and 3.7 % with 2.3 kohm (hand .ac runs). The bias cell's supply current therefore rises by 85 uA at tt.

`signoff sim signoff/sikor.toml model` with the new bias, one corner at a time on a shared machine, gave the figures below (schematic blocks, model rows). The gain at the ramp's other end is the parabola through the bench's own points at that temperature.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, vctrl_v (V) | 8, 0.489 | 11, 0.693 | 3, 0.660 |
| kvco_mhz_per_v at vctrl_v | 107.7 | 82.9 | 107.7 |
| gain at the channel at the ramp's other ends (MHz/V) | 119.2 at -40 C, 93.8 at 125 C | 107.1 at -40 C | 80.5 at 125 C |
| kvco_estimate_mhz_per_v, trim_code | 112.5, 6 | 88.8, 12 | 97.6, 8 |
| bw_mhz (1.5 to 2.5) | 1.63 | 2.34 | 1.57 |
| peaking_db (at most 2) | 1.62 | 1.42 | 1.83 |
| ramp_headroom_mv (at least 0) | 53.8 | 71.1 | 71.5 |
| relock_us (at most 8) | 6.74 | 7.29 | 5.16 |
| jitter_ps (at most 2) | 1.73 | 1.47 | 1.74 |
| frac_spur_dbc (stretch, at most -45) | -60.4 | -64.8 | -62.4 |
| wall minutes | 2.4 | 1.9 | 2.3 |

The lowest bandwidth at tt and ff_cold, and the highest at ss_hot, are those of the ramp's far end, where the trim taken at the corner no longer fits the gain. Hand runs of the bench's deck with the bias cell (60 mV secants, on the bands that the model kept) give the gain near vmid below. The lowest, 71.5 MHz/V, is on the fast process at 125 C and 0.15 V above vmid. The crossings read 87 MHz/V at vmid and 75 to 86 MHz/V at vmid +- 0.15 V on the fast process at 1.14 V and 125 C, and 116 and 96 to 99 MHz/V on the slow process at 1.26 V and -40 C (hand runs, 50 mV grid).

| Gain (MHz/V) at vmid - 0.15 V, vmid, vmid + 0.15 V | -40 C | 25 C | 125 C |
|---|---|---|---|
| tt process, 1.2 V, band 8 | 103, 120, 99 | 101, 108, 90 | 91, 92, 78 |
| ss process, 1.14 V, band 11 | 108, 118, 95 | 106, 111, 88 | 96, 97, 78 |
| ff process, 1.26 V, band 3 | 95, 110, 94 | 91, 98, 84 | 81, 82, 72 |
