# Oscillator failures

Each entry below failed in a schematic run of vco with coil, bias and, from the band plan on, vcobuf. Hand runs used a deck like the bench's, at one band and control voltage.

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
