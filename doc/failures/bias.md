# Bias failures

The bias cell has a PTAT core (M1, M2 and R1, K = 8, in weak to moderate inversion), whose current Ip is the gate-source difference over R1. A replica of the core diode (M6) puts its own gate-source voltage across R7, and a follower (M7) closes that loop. The CTAT current VGS/R7 and 1.5 Ip meet in one PMOS diode (M9), so the sum times any rppd is flat over temperature to first order and does not follow the resistor corner. IB_CP, IB_DIV, IB_RET and IB_BUF are mirrored from that diode. IB_VCO comes from the core alone and rises with temperature, because the coil loses Q when hot.

VBVAR is VMID plus the gate-source voltage of a threshold replica and a flat offset. M30 (30 fingers of 10 um by 1 um, the varactor's L) has its gate on VMID and R36 in its source, and its drain current comes from VDD through R30. R30 and R36 are equal (2.3 kohm), so VBVAR = VMID + VGS(M30) + R30 I(M15), where M15 feeds two units of the sum current (about 50 uA) into R36. The offset, about 0.12 V, is an I R of rppd and follows neither temperature nor the resistor corner. M30 runs in weak inversion, where its VGS falls by 0.5 to 0.6 mV/K, and it moves with the lv_nmos corner, so the varactor's steep region stays on vmid (oscillator notes). VBVAR sits at VDD while the cell is off.

Figures below come from the vco bench's bias sweep (`signoff sim signoff/sikor.toml vco` at each corner: a DC sweep of -40 to 125 C on the corner's process and supply, each output in a diode like its block's input, and an rppd like the filter's R1), schematic. The tt columns at -40 and 125 C and the supply current come from a hand run of the same sweep.

| Output | tt, 25 C | tt, -40 C | tt, 125 C | ss_hot, 125 C | ff_cold, -40 C |
|---|---|---|---|---|---|
| IB_CP (uA) | 50.0 | 50.9 | 49.6 | 44.8 | 55.6 |
| IB_DIV, IB_RET (uA) | 49.8 | 50.8 | 49.4 | 44.6 | 55.4 |
| IB_BUF (uA) | 49.7 | 50.6 | 49.2 | 44.3 | 55.3 |
| IB_VCO (uA) | 99.9 | 79.4 | 134.3 | 114.5 | 95.2 |
| IB_CP times R1 (V) | 0.2485 | 0.2510 | 0.2513 | 0.2492 | 0.2469 |
| VMID (V) | 0.600 | 0.600 | 0.600 | 0.570 | 0.630 |
| VLO, VHI (V) | 0.450, 0.750 | 0.449, 0.750 | 0.451, 0.750 | 0.428, 0.712 | 0.471, 0.788 |
| VBVAR (V) | 0.967 | 1.004 | 0.911 | 0.902 | 1.008 |
| supply current (uA) | 576 | 542 | 635 | 544 | 635 |

Over -40 to 125 C, IB_CP times R1 spreads by 1.2 % on tt, 3.4 % on ss_hot's process and supply and 4.7 % on ff_cold's, and VBVAR falls by 0.563, 0.604 and 0.515 mV/K. VMID, VLO and VHI are fractions of VDD, so at ss_hot and ff_cold the steps to VLO and VHI are 0.142 and 0.159 V.

## Beta multiplier gave 7 uA

A transient of bias alone (EN rising at 1 ns) gave 7.3 uA on IB_BUF at tt, and the current hardly moved when the source resistor was changed.

- Cause: the drain of M2 was drawn to its own net instead of the PMOS diode, so the loop was open and the current came from the start-up device alone.
- Fix: M2 drain on PG. The same run then gave 54 uA on IB_BUF and 109 uA on IB_VCO at tt.

## Icp R1 rose 1.8 times from -40 to 125 C

A hand DC sweep of the first-cut bias, with loads and R1 as in the bench's bias sweep, gave IB_CP times R1 of 0.210 V at -40 C and 0.373 V at 125 C at tt, 1.77 times. The ss and ff process gave 1.72 and 1.81 times. The CML references did the same, which took the first divider cell's swing down to 0.21 V at tt and -40 C.

- Cause: the beta multiplier ran in strong inversion, where I R is proportional to 1/(mobility R). I R rose as mobility fell with temperature, and it followed the resistor corner.
- Fix: the PTAT core and the CTAT sum described above. IB_CP times R1 now stays within 1.2 % over -40 to 125 C at tt, and the three corners agree within 1 % at their own temperatures. With the pump's netlist of the same day at trim code 8 and its output held at 0.6 V, a hand DC sweep gave Icp R1 of 1.972, 1.945 and 1.956 V at -40, 25 and 125 C at tt (1.905 to 1.975 V on ss, 1.956 to 2.026 V on ff).
- The MOS corner still moves the CTAT half. That part of the error is absorbed by icp_trim at calibration, and it does not drift with temperature afterwards.

## Sum rose 15 % at the fast corner when hot

The first sizing of the new core used a core diode of 8 units (10 um by 1 um each). A hand DC sweep on ff models gave a sum that rose by 15.6 % between 25 and 125 C, while tt stayed within 4 %.

- Cause: at ff and 125 C the core's gate voltage NG fell to 80 mV, under four thermal voltages, so the diode M1 left saturation while its copies (M2, M8) did not. The PTAT half then grew faster than the temperature.
- Fix: a core diode of 2 units, which keeps NG above 0.13 V. The spread over -40 to 125 C is now 4.7 % on ff and 3.4 % on ss.

## VMID fell when VBVAR shared the ladder switch

With the VBVAR branch hung from the ladder's top node LT, VMID read 0.597 V at tt instead of 0.600 V (hand DC sweep).

- Cause: the VBVAR branch drew about 47 uA through the ladder switch M31, which dropped a few millivolts across it.
- Fix: R30 goes to VDD directly. VBVAR then sits at VDD while the cell is off, which stays within 1.32 V.

## VBVAR too slow for the oscillator bench

With R30 at 3.8 kohm, VBVAR dipped by 23 mV when the oscillator started in the bench deck (hand run, tt, band 9, 0.7 V) and came back with a time constant of about 30 oscillator cycles, which moved the frequency by up to 300 ppm at 30 cycles (see the oscillator notes).

- Cause: as the oscillation grows, the varactors' mean charge changes, and it returns through the oscillator's gate feed and VBVAR's source resistance.
- Fix: R30 at 2.3 kohm with a 70 uA sink (same drop), and the oscillator's gate feed cut to 500 ohm. The bench's transient points also take the bias cell's outputs at its operating point as sources.

## Start-up

A hand transient of bias alone, once with EN rising at 1 ns and once with VDD ramping with EN tied to VDD, at tt (-40, 25 and 125 C), ss (-40 and 125 C) and ff (-40 and 125 C), brought IB_CP within 1 % of its DC value in 250 to 380 ns in every case, and every output to its value in the DC sweep. Trap leaves a point-to-point ringing of about 1.5 % in the currents read through the 0 V meters at the 2 ns step, so those runs judge the mean of each pair of samples.

## VBVAR followed VDD

With VBVAR at VDD less a PTAT drop (R30 with a 70 uA PTAT sink), the bias sweep read 1.048 V at tt and 25 C, 1.122 V at ff_cold and 0.957 V at ss_hot, and the model bench at ff_cold found the channel at 34 MHz/V (oscillator notes).

- Cause: VBVAR moved with the whole of VDD and not with the varactor's threshold, so at ff_cold the varactor's steep region sat 0.1 V above vmid.
- Fix: the threshold replica and flat offset described above. The same sweep now gives the VBVAR row of the table. The branch draws VS/R36, about 150 uA at tt against 70 uA before, because R30 must stay at 2.3 kohm for the oscillator's control port. A hand transient of the cell alone, with EN rising at 1 ns and 3 pF on VBVAR, brought VBVAR within 5 mV of its DC value in 212 to 252 ns on every process at -40 and 125 C.
