# SIKOR datasheet

SIKOR is a delta-sigma fractional-N clock synthesizer for 2.40 to 2.52 GHz in IHP SG13G2, built to clock the fabric of a network switch chip. It takes a 200 MHz reference, halves it to a 100 MHz comparison clock and drives a rail-to-rail clock into a 0.5 pF clock spine. A MASH 1-1-1 modulator sets the divide ratio N = 24 + int25 + frac/4096 in steps of 24.414 kHz.

The loop uses gated-offset linearization ("Dynamic Current-Matching Charge Pump and Gated-Offset Linearization Technique for Delta-Sigma Fractional-N PLLs", T.-H. Lin, C.-L. Ti, Y.-H. Liu, IEEE TCAS-I, 2009, section III.B). Once the loop has locked, an offset sink of a quarter of the pump current is switched on for a 50 % window built from the reference's quadrature phases. The pump then works one-sided around a mean UP pulse of 1.25 ns, which the modulator swings between 0.42 and 2.08 ns, clear of the detector's nonlinear region around zero phase. Because the window is centred on the reference edge, its charge cancels most of the pulse's charge and the reference spur stays low.

The analog blocks are transistor-level xschem schematics, except the charge pump, which is drawn in Magic and simulated from its extracted layout. The logic is synthesisable SystemVerilog.

## Block diagram

```
 ref_in ──>[refdiv2: receiver, /2]── ph0 ─────────────────>[pfd]<── div
 (50 ohm)        │ ph90, ph180, ph270                        │ up, dn
                 └──>[phase mux]── gate ──┐                  v
                                          └───────>[cp + gated offset sink]
                                                             │
                                                           [lpf]
                                                             │ vctrl
                                                             v
 clk_out <──[outbuf]<──[vcobuf]<─────────[vco + coil: 4-bit bank, varactor]
                          │
                          └──>[div23_cml]──>[div23_tspc x3]    ratio 16 + P[3:0]
                                   │ mod
                                   └──>[retime_cml, VCO clock]──>[cml2cmos]──> div

 [bias]  beta multiplier: Icp and block currents over rppd, vmid, vlo, vhi, varactor bias
 logic   MASH 1-1-1 -> P[3:0], sequencer (band search, Icp calibration, offset enable,
         standby), lock detector, reference watchdog, status register
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| ref_in | in | 0 to VDD in the benches, AC-coupled inside | 200 MHz reference from a 50 ohm source |
| en | in | 1.2 V CMOS | low turns every block off and resets every register |
| stby | in | 1.2 V CMOS | high enters standby, low leaves it |
| frac[11:0] | in | 1.2 V CMOS | fraction of the channel word |
| int25 | in | 1.2 V CMOS | adds 1 to the integer part of N |
| man | in | 1.2 V CMOS | manual mode, sampled at enable |
| man_band[3:0], man_trim[3:0] | in | 1.2 V CMOS | band and pump-current codes in manual mode |
| clk_out | out | rail to rail, 0 to VDD | output clock into a 0.5 pF spine |
| lock | out | 1.2 V CMOS | lock flag |
| status[15:0] | out | 1.2 V CMOS | status register |
| VDD | supply | 1.2 V +-5 % | CMOS supply |
| VCC | supply | 1.5 V +-5 % | oscillator HBTs and the pump's UP stack |
| VSS | supply | 0 V | ground |

The operating range is -40 to 125 C. The benches give ref_in 50 to 100 ps edges. In the transistor decks the digital pins reach the logic through the co-simulation bridges, whose threshold is VDD/2, so no input buffer of the logic has been simulated as transistors.

The channel word sets the output frequency as

f_out = 100 MHz x (24 + int25 + frac/4096)

from 2.400 GHz (word 0) to 2.51999 GHz (int25 high, frac 819). A higher word is clamped to 25 + 819/4096 and sets range_err. frac and int25 are sampled at enable and at standby exit only.

## Status register

| Bits | Field | Meaning |
|---|---|---|
| 15:12 | band | oscillator band in use |
| 11:8 | icp_trim | pump-current code in use, Icp = 240 + 20 x code uA |
| 7:5 | state | sequencer state (below) |
| 4 | lol | loss of lock or of the reference since enable, sticky until en falls |
| 3 | search_fail | no band brings the count through its target, or no reference before the first lock |
| 2 | ref_lost | the watchdog sees no reference now |
| 1 | range_err | the channel word is above 25 + 819/4096 and has been clamped |
| 0 | offset_on | the offset sink is enabled |

The register reads 0x8800 in reset (band and icp_trim at 1000).

| state | Name | Meaning |
|---|---|---|
| 0 | enable | bias settling, vctrl preset to vmid, PFD held, and the hold of manual mode |
| 1 | search | band search |
| 2 | calibration | three counts for the pump current |
| 3 | acquire | loop closed, offset off, or manual mode before lock |
| 4 | offset | offset on, waiting for lock with the offset rules |
| 5 | locked | lock and clk_out on, also in manual mode |
| 6 | relock | after a loss of lock, or after the standby exit until lock |
| 7 | standby | standby entry, standby, and the freeze at the exit |

## Operation

### Normal mode

Normal mode is entered by raising en with man low. The sequencer runs on the 100 MHz comparison clock (ph0), and every count below is taken with the divider at the channel's ratio and the modulator running, so a count over W comparison periods equals W exactly when the oscillator is on frequency.

| Step | What happens | Duration |
|---|---|---|
| enable | bias, pump and oscillator start, vctrl preset to vmid, band 1000, word and mode captured | 500 ns for the bias and the pump |
| search | four binary steps of 512-period counts, then a fifth count that keeps the nearer of the last two bands | about 26 us |
| calibration | 8192-period counts with vctrl preset to vlo, vhi and vmid (vmid -+ 0.15 V), a parabola through them gives the oscillator gain, and icp_trim is read from a table that aims at a 2.0 MHz bandwidth | about 252 us |
| acquire | presets open, the PFD is released on a falling ph0 edge, the offset is off | until lock |
| offset | off_en rises, the lock detector is frozen for the offset settling time, then lock is found again with the offset rules | 5 us and a lock |
| locked | lock rises and clk_out starts | |

The durations follow from the RTL's counts and timers at their defaults. From en low the pump's UP current reaches half its final value 109 to 213 ns after en at the three corners and 187 ns at ss, -40 C, vdd 1.14 V (rows pump_startup and pump_startup_cold, startup bench in the sign-off run of e8954b9, extracted pump, bias schematic). The 5 us offset settling time is a stand-in (OFFSET_SETTLE) until the model's figure replaces it.

Lock is declared after 64 clean comparisons in a row and a 512-period count within 1 of W. Loss of lock is 4 errors in 16 comparisons or a count outside W +- 1. Once the offset is on, dn still high when up rises is also an error, which a legal divider edge never gives. clk_out stays low until the first lock.

If the reference is missing at enable, search_fail, ref_lost and lol are set and the PFD stays held, and the start goes on normally when the reference arrives. search_fail is also set, with the sequencer waiting in state 1, when the channel lies above the top band or below the lowest one.

To change the channel, the new word is applied before en rises or during standby.

### Standby

Standby is requested by raising stby. It is seen through a two-flop synchronizer, and then:

1. lock and clk_out go low,
2. four ph0 periods later the modulator and the lock detector freeze, the PFD is held in reset and the offset and presets open,
3. four ph0 periods later the oscillator stops, and vctrl is held on C1 with the pump off.

The bias stays on and the codes, word and modulator state are kept. When stby falls, the oscillator restarts and the word is sampled again. The modulator stays frozen for 32 comparison periods while the runt cycles of the restart pass, and the PFD is then released on a falling ph0 edge with the offset already on. lock and clk_out return on the first lock after the exit, and a normal exit never sets lol. The model gives 5.16 to 7.29 us from the exit to 1 ppm after 100 us of standby (Results).

A standby entered before calibration has finished, or a changed word, starts a full search at the exit.

### Manual mode

With man high when en rises, search, calibration and presets are skipped. band and icp_trim follow man_band and man_trim. The PFD is held for eight ph0 periods and released on the falling ph0 edge after the eighth rising edge, and the offset and clk_out are enabled on that same edge. Note that clk_out therefore runs before lock, and vctrl starts from wherever the filter stands, because nothing presets it. The lock detector runs with the offset rules and drives lock. Standby works as in normal mode, except that clk_out starts again with the release at the exit. Manual mode is meant for characterization, and the loop bench uses it.

### Loss of lock and relock

A loss of lock sets lol, drops lock and moves to relock, while clk_out keeps running. A relock succeeds when lock returns within 20 us and then holds for 100 us, and lock stays low until those 100 us have passed. Two failed attempts in a row start a full search from band 1000 with clk_out stopped and the offset off, so a loop that has railed gets a new band.

A watchdog on the divider clock checks the reference. With no reference for 8 divider cycles while the PFD runs (64 while it is held), it sets ref_lost and lol, drops lock, holds the PFD and switches the offset off, so the filter is not drained. Before the first lock this also sets search_fail. When the reference returns the loop relocks from the kept codes, or starts over when calibration had not finished.

en low resets everything at any time, including lol.

## Results

The figures below were printed by the whole sign-off run (`bash .ci/run`) of commit fced870, in which every bench that contains the charge pump simulates its extracted layout and every other block is a schematic. Exceptions name their run. Limits are the specification's. Model figures are estimates from the phase-domain model, fed by that corner's block benches with the extracted pump.

| Row, figure | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| freq_low, lowest band at vmid (GHz) | at most 2.40 | 2.2390 | 2.1367 | 2.3567 | vco bench, schematic |
| freq_high, highest band at vmid (GHz) | at least 2.52 | 2.6791 | 2.5626 | 2.8081 | vco bench, schematic |
| band_overlap (%) | at least 20 | 61.4 | 40.9 | 77.3 | vco bench, schematic |
| coil_q, at 2.46 GHz | 10 to 12 | 10.95 | | | coil bench, pi model |
| vco_drift (ppm/K), project row | -15 to 15 | 0.1 | -3.8 | 4.9 | vco bench at -40 and 125 C, schematic |
| bias_icp_r1 (%), project row | at most 5 | 1.33 | 2.63 | 3.95 | vco bench, schematic |
| retime_margin (ps) | at least 80 | 131.7 | 104.6 | 135.9 | divider bench, schematic |
| retime_margin_temp (ps), project row | at least 80 | 135.6 at -40 C, 117.1 at 125 C | | | divider bench, schematic |
| pump_slope_pvt (%) | at most 10 | 1.762 | 1.051 | 1.440 | pump bench, extracted pump |
| pump_startup, en to half the UP current (ns) | at most 500 | 149.4 | 213.1 | 108.8 | startup bench, extracted pump |
| pump_startup_cold, at ss, -40 C, vdd 1.14 V (ns) | at most 500 | 186.8 | | | startup bench, extracted pump |
| pump_slope (%), 20 mismatch samples | at most 10 | 1.250 to 2.249 | | | pump bench, extracted pump |
| cp_slope (%), drawn pump alone | at most 10 | 1.154 | 0.911 | 0.887 | cp bench (signoff/cp.toml), extracted |
| ref_spur (dBc) | at most -45 | -63.42 | -66.31 | -60.57 | spur bench, extracted pump |
| gating_gain (dB), stretch | at least 6 | 8.03 | 6.88 | 8.49 | spur bench, extracted pump |
| jitter (ps rms, 10 kHz to 50 MHz), estimate | at most 2.0 | 1.713 | 1.468 | 1.798 | model |
| bandwidth (MHz) | 1.5 to 2.5 | 1.622 | 2.411 | 1.376, missed | model |
| peaking (dB) | at most 2.0 | 1.628 | 1.464 | 1.975 | model |
| temp_ramp, least headroom (mV) | at least 0 | 53.5 | 88.7 | 52.3 | model |
| relock (us) | at most 8 | 6.74 | 7.27 | 5.21 | model |
| frac_spur (dBc), stretch | at most -45 | -62.00 | -65.18 | -57.77 | model |
| lock_count | at most 0 | 0 | 0 | 0 | loop bench, transistor run, extracted pump |
| lock_correction | 0.5 to 2.0 | 0.986 | 1.009 | 1.019 | loop bench, transistor and settling runs, extracted pump |
| model_match (%) | at most 20 | 5.81 | 2.57 | 2.55 | loop bench, settling run to lock against the model, extracted pump |
| lock_typ, lock (us) | at most 5 | 1.990 | 2.640 | 4.070 | loop bench, settling run, extracted pump (below) |
| channel (ppm) | at most 10 | 0.563 | 0.038 | 2.780 | loop bench, settling run, extracted pump |
| power (mW) | at most 50 | 21.06 | | | loop bench, transistor run, extracted pump |
| out_swing (% of VDD) | at least 90 | 99.66 | 100.42 | 99.93 | outbuf bench, schematic |
| out_duty (%) | 45 to 55 | 49.52 | 50.21 | 49.17 | outbuf bench, schematic |
| logic_failures | at most 0 | 0 | | | logic bench, RTL in Icarus |
| flow_setup, flow.setup_slack_ns (ns) | at least 0 | 0.5348 | | | flow bench, routed logic, slow library corner |
| flow_hold, flow.hold_slack_ns (ns) | at least 0 | 0.0622 | | | flow bench, routed logic, fast library corner |
| flow_violations, flow.violations | at most 0 | 0 | | | flow bench, routed logic |
| logic_power, flow.power_mw (mW) | at most 3 | 3.2561, missed | | | flow bench, typical library corner, locked-loop activity |
| total_power_mw, power + flow.power_mw (mW) | at most 50 | 24.316 | | | goal |

The range of the 20 pump samples is the least and greatest of their rows in that run's build/signoff/sikor/spec/values.csv, read afterwards. The bandwidth at ff_cold is taken at the hot end of the temperature ramp after a calibration at -40 C, and it misses because the calibration picks too low a pump current there (Known limitations). The logic power misses by 0.26 mW, most of it on the clock pins of its 342 flip-flops.

The lock time is the last time the phase error leaves +-10 ps of its final mean, and it is not repeatable to better than about 2 us: the sign-off run of b793f65, with the same decks in the same folder, read 1.960 us and 0.428 ppm at ff_cold against 4.070 us and 2.780 ppm here. Every such run so far has locked within the 5 us limit.

### Gated against ungated offset

The spur bench runs refdiv2, the PFD, the pump and the filter in their locked steady state at an integer ratio, twice from the same operating point, once with the gated offset and once with a steady sink of the same average current, and converts each ripple on vctrl into a spur with the oscillator gain measured at the corner.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ref_spur_dbc, offset gated (dBc) | -63.42 | -66.31 | -60.57 |
| ungated_spur_dbc, steady offset of equal average current (dBc) | -55.39 | -59.43 | -52.09 |
| gating_gain_db (dB) | 8.03 | 6.88 | 8.49 |

Every figure is from the spur bench on the extracted pump in the sign-off run of e8954b9, which prints all three.

### Plots

![Tuning of the 16 bands at tt](plots/tuning_tt.png)

Tuning of the 16 bands at tt, from a `signoff sim` run of the vco bench at commit 1776cc3 (schematic). The vco, coil and vcobuf netlists are the same in 0037704, because the sheets redrawn since were compared equal to their former netlists (doc/schematics.md), but the bias cell has been reworked since, which moves VBVAR by up to 14 mV at the corners and by under 2 mV at tt, so the plot is not redrawn.

![Lock transient of the settling run at tt](plots/lock_tt.png)

Settling run at tt from the loop bench to lock (`SIKOR_LOOP_FULL=1`, a switch since removed) at commit 1776cc3, with the schematic pump and the behavioural oscillator and divider. This run locked at 2.16 us, against 1.990 us in the sign-off run of fced870 in the table above.

![Phase noise by source at tt](plots/phase_noise_tt.png)

Phase noise by source at tt, a model estimate from a `signoff sim` run of the model bench at commit 1776cc3, before the pump was drawn. Its title reads "hand run" because that run set no run name. The device sources come from .noise and the impulse sensitivity function, because the kit's devices are silent in transient noise.

![Layout of the charge pump](plots/cp_layout.png)

The charge pump as drawn by `layout/cp.tcl` and plotted by `make layout-plot` (`layout/plot.py`), from the layout of commit e8954b9, which holds the preset cascode MNSPC and the start-up device MPSU (drawn layout, no simulation). The CI run of signoff/cp.toml on that layout found no DRC violation and an LVS match of 72 devices and 21 ports.

## Area

The charge pump is the one drawn block. Its layout covers 8425 um2 (85.3 x 98.8 um, cp.area_um2 in the sign-off run of e8954b9). Every other block is an estimate from its schematic netlist, made by `layout/area_estimate.py` with these rules:

- a MOS device covers its finger width times the gate lengths plus a 0.5 um contacted diffusion strip beside each finger and one more at the end,
- an rppd covers w times l plus a 1 um contact head at each end,
- a cap_cmim covers w times l,
- an npn13G2 covers 40 um2 plus 10 um2 an emitter,
- the coil is taken as an octagonal spiral of two 10 um turns spaced 2.1 um, sized by the current-sheet expression of Mohan et al. ("Simple Accurate Expressions for Planar Spiral Inductances", IEEE JSSC, 1999) for the 1.6 nH of the coil netlist, which gives 219 um across, and a 50 um keep-out on each side.

For wiring and spacing we multiply the MOS, rppd and HBT area by 3.2, the ratio of the drawn pump (8425 um2) to its own schematic devices by the same rules (2606 um2), because the other blocks would be drawn the same way with a guard ring around every group. MIM arrays pack closer and get 1.2. Estimated wire loads (cparasitic) are not devices and are left out.

| Block | Copies | Area (um2) | Source |
|---|---|---|---|
| lpf | 1 | 122728 | estimate, 102187 um2 of MIM (C1 alone 97200) |
| coil | 1 | 101876 | estimate, 319 um square with the keep-out |
| vco | 1 | 25633 | estimate |
| cp | 1 | 8425 | drawn, 8338 by the estimate's rules |
| bias | 1 | 7158 | estimate |
| div23_cml | 1 | 3308 | estimate |
| retime_cml | 1 | 1980 | estimate |
| vcobuf | 1 | 1770 | estimate |
| refdiv2 | 1 | 1584 | estimate |
| outbuf | 1 | 1054 | estimate |
| div23_tspc | 3 | 678 | estimate, all three |
| pfd | 1 | 337 | estimate |
| cml2cmos | 2 | 241 | estimate, both |
| sum | | 276770 | about 0.28 mm2 |

The sum leaves out the logic, whose area comes from the OpenROAD flow, and the wiring between blocks. The filter's C1 and the coil make up four fifths of it. The table was printed by `make area` (`python3 -m layout.area_estimate --drawn cp=8425`) on the schematic netlists of commit e8954b9.

## Known limitations

These items are open on the project's pending list (`signoff/pending`), and the failure notes in `doc/failures/` give their runs:

- The three-count calibration reads the oscillator gain up to 25 % high at tt, 40 % at ss_hot and 17 % at ff_cold where the band search leaves the crossing 0.13 to 0.25 V from vmid, and the trim table sits about 7 % low. With both calibration presets simulated, the model's bandwidth at ff_cold falls to 1.376 MHz at the hot end of the temperature ramp, below the 1.5 MHz limit, and on the far channels the corner's own bandwidth falls to 1.51 MHz at tt and 1.36 MHz at ss_hot.
- With the loop railed at VCC, the shared cascode MNSPC keeps the preset switches within 1.32 V at every sign-off corner (1.18 to 1.24 V) and at fast MOS, 125 C and low supply (1.28 V), but at fast MOS, 125 C and 1.26 V it reaches 1.39 V (extracted pump).
- The lock strobe lies inside its window at the three sign-off corners, but its RC delay follows the passives while the window follows the PFD, so at fast MOS with slow passives it comes at about 3.48 ns, where a standing 3 ns late error could lock. Holding such an error takes about 59 uA of outside current, so only a broken loop can do it.
- The bias cell draws 417 to 485 uA at the sign-off corners, but up to 561 uA with fast MOS at 125 C, over its 0.5 mA budget.
- The lock time moves by about 2 us between runs of the same decks (Results).
