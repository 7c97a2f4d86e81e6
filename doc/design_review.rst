Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each finding below came with a failing case worked step by step or in NumPy, and the plan was changed
to remove it. No limit was eased. A second reading of the plan later added the findings S1 to S4,
and a review of the first cut and of the first loop run added D1 to D23.

Status words: *covered* means the named test or run exists and passes in CI, *open* means the part
that carries the test exists but the test does not pass yet or is not written, and *not built* means
the part itself does not exist yet. Every open or not built entry stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 27 20 7

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - A band search over 32 divider cycles resolves only 3 % (about four band steps), and a
       calibration over 256 periods at +-0.1 V reads the oscillator gain anywhere from half to
       1.5 times its value, so f-3dB lands between 1.0 and 3.8 MHz.
     - serious
     - Counts run at the channel's ratio with the modulator on, over 512 periods for the search and
       8192 periods at vmid +-0.15 V for calibration, each window opened on a ph0 edge.
     - Logic bench: target on and between bands, random start phase, gain +-30 %. Model cold start
       at each corner.
     - covered (logic bench: on and between bands, gain +-30 %, random start phase; model bench
       prints the post-search control voltage)
   * - R2
     - A binary search stops on one side of the crossing, so vctrl can sit a whole band step from
       vmid. After a search at 125 C the cold end of a ramp then needs 80 mV more than the window.
     - serious
     - A fifth count keeps the nearer of the last two bands. Oscillator drift at fixed code and vctrl
       below 40 ppm/K.
     - Row temp_ramp (model, both end channels). The vco bench prints the drift.
     - covered (row temp_ramp, model, and row vco_drift, vco bench, at every corner)
   * - R3
     - At ff_cold the filter's upper poles rise 23 %, so quantization jitter alone reaches 1.73 ps and
       the budget passes 2.0 ps.
     - serious
     - Third pole near 9 MHz (R3 8 kohm, C3 2.2 pF) and calibration that holds f-3dB within 10 %.
     - Row jitter at ff_cold (model). Sweep of RC +-10 % against trim +-8 % as a make target.
     - covered (row jitter, model estimate, at every corner; the RC against trim sweep is `python3 -m
       model.sweep`, outside CI)
   * - R4
     - Retiming the end of the TSPC chain puts the data edge up to 1 ns after the oscillator edge,
       and a temperature ramp moves it by 0.27 ns against a 0.40 ns period. At some corner the
       retimed edge jumps a whole period and the pulse leaves its 0.42 to 2.08 ns range.
     - serious
     - retime_cml samples the first cell's modulus output, one CML delay after an oscillator edge.
       Margin at least 80 ps at every corner and both temperature ends.
     - Row retime_margin from the divider bench at every corner. Hand runs of the same bench at
       -40 and 125 C with typical models.
     - covered (rows retime_margin at every corner and retime_margin_temp at tt, -40 and 125 C); open
       at ff MOS, 125 C and 1.14 V, a crossing outside the sign-off corners (doc/crossings.md)
   * - R5
     - A reference that stops after lock freezes the ph0 logic with lock high, while every divider
       edge sets dn and the filter drains at 2.5 V/us.
     - serious
     - A watchdog on the divider clock sets ref_lost and lol, clears lock and turns the pump off.
     - Logic bench: reference stops after lock and returns 20 us later.
     - covered (logic bench: the reference lost after lock and back 20 us later)
   * - R6
     - Sampling up and dn at ph180 passes any frequency error under 1.56 %, so lock was declared with
       920 ppm left.
     - moderate
     - Sample at ph90. Lock also needs a 512-period count within 1 of W. With the offset on, a dn
       pulse longer than the reset delay is an error. The loop bench takes lock time from the phase
       error, not from the flag.
     - Logic bench: open loop 0.4 % off and a standing 3 ns error must not lock. Row lock_typ.
     - covered by the logic bench (open loop 0.4 % off and a standing 3 ns error) and row
       lock_typ from the phase error; open for the strobe at fast MOS with slow passives
       (signoff/pending, strobe-window)
   * - R7
     - In standby the divider stops while ph0 runs, so up latches high, lol sets in every standby
       and the stale up dumps about 10 pC at exit.
     - moderate
     - hold_pfd resets the PFD and the lock detector is frozen from standby entry to the end of the
       exit freeze. hold_pfd is released on a ph0 edge.
     - Logic bench standby cycle. Row relock (model).
     - covered (logic bench standby cycle; row relock, model)
   * - R8
     - A watchdog that samples ph0 with the divider clock sees a constant level in lock and would set
       search_fail.
     - moderate
     - The watchdog samples a ph0-domain toggle flop through a two-flop synchronizer. The toggle
       changes on every second ph0 edge, because a level of one ph0 period is shorter than the
       slowest divider cycle and a modulated divider near 100 MHz could miss it for many cycles.
     - Logic bench: 1000 locked periods with search_fail and ref_lost low.
     - covered (logic bench: 1000 locked periods, the reference lost after lock with ref_lost
       within 12 divider cycles; the planted watchdog fault is caught)
   * - R9
     - After a 40 MHz channel change in standby the railed loop regains lock every 2.5 us, so no
       relock fails and no search starts.
     - moderate
     - The count check fails a railed loop's relock, two failed relocks start a full search, and a
       changed channel word in standby forces a search at exit.
     - Logic bench: railed 0.4 % short, and a 40 MHz change in standby.
     - covered (logic bench: railed 0.4 % short and a 40 MHz change in standby)
   * - R10
     - The whole transistor loop has about 400 devices, and settling plus a separate phase step
       needed 0.7 million steps, 22 to 45 minutes a corner.
     - moderate
     - One run from the bench's own settled vctrl and codes with the offset on and a 1 ns phase
       error gives lock, channel, power and the step response. A 200 ns run is timed first.
     - Row lock_typ. Wall times in the README.
     - covered: the two-run scheme gives every loop row in CI, the settling run to lock at each
       corner; run times in the README
   * - S1
     - The frequency rows were read at the ends of the control window while the search counts at
       vmid. At ff_cold a lowest band reaching 2.392 GHz at 0.30 V gives about 2.422 GHz at vmid, so
       every band counts above W for the 2.400 GHz channel and search_fail is set.
     - serious
     - f_min_ghz and f_max_ghz are taken at vmid, so the bands must reach 2.40 and 2.52 GHz there.
       The temperature ramp runs on both end channels and reports the worse.
     - vco bench (rows freq_low and freq_high) at every corner. Row temp_ramp (model).
     - covered (rows freq_low and freq_high at vmid; row temp_ramp on both end channels and the worst
       channel between bands)
   * - S2
     - Freezing the lock detector in standby leaves lock high while the oscillator is stopped, and
       clk_out can open on the stale flag before the loop has relocked.
     - serious
     - Standby entry clears lock and the detector's history and gates clk_out before the oscillator
       stops. After exit clk_out opens only on a new lock, and lol is not set before it.
     - Logic bench standby cycle expecting lock low in standby and no clk_out before the new lock.
     - covered (logic bench standby cycle)
   * - S3
     - The divider bench at ratios 21 and 29 never makes the first TSPC cell divide by 3, and a fixed
       ratio never tests a late modulus bit.
     - moderate
     - The divider bench runs at 2.52 GHz with a modulus that changes every cycle and visits every
       ratio from 21 to 29, checks every output cycle's length and takes the worst margin.
     - divider bench, row retime_margin.
     - covered
   * - S4
     - A railed loop 1.5 MHz slow passes the 512-period count within one and regains lock for about
       90 comparisons after each cycle slip, so relock never fails and lock pulses on an unlocked
       clock.
     - moderate
     - A relock counts as successful only after lock has held for 100 us, an earlier loss counts as
       a failed relock, and the lock output stays low until then.
     - Logic bench: railed 1.5 MHz slow, expecting two failed relocks and a full search.
     - covered (logic bench: railed 1.5 MHz slow, two failed relocks, then a search)
   * - D1
     - The lock measurement aligned its ideal clock with the run's own last edges, so an open loop
       near the channel read as locked.
     - serious
     - The loop's phase error is measured against the reference: each compared edge's delay less the
       modulator's accumulated phase. No lock time when the error has not moved by half the preset or
       when the final mean delay is more than 0.15 ns from the predicted operating point.
     - tests/test_lock.py (standing 1 ns error, 25 ppm drift, known settle); rows lock_typ and lock.
     - covered
   * - D2
     - The channel error was taken over the last 1 us whatever the lock time.
     - serious
     - It is the slope of the phase error from lock to the end, and a run with less than 1 us after
       lock has no lock time.
     - tests/test_lock.py; row channel.
     - covered
   * - D3
     - The README quoted loop figures computed after the CI run from its waveforms.
     - serious
     - Every figure names the run that printed it; a figure computed afterwards says so, with its
       command.
     - README, read at every review.
     - covered
   * - D4
     - A missing cell made a bench use an ideal stand-in, so CI's pump bench ran on an ideal GATE.
     - serious
     - A missing cell is an error, and the pump bench always takes REF and GATE from refdiv2 and
       prints the window's width and centre.
     - pump bench at every corner.
     - covered
   * - D5
     - The leaf schematics are devices joined only by labels, written by generator scripts.
     - moderate
     - Redraw in xschem with wires, delete the generator, compare every netlist before and after.
     - A netlist comparison of every cell (doc/schematics.md).
     - covered
   * - D6
     - CI installed Python packages into the system Python, which Debian refuses.
     - serious
     - The packages go into a virtual environment under build/, first on PATH.
     - .ci/run on a fresh clone with an empty HOME.
     - covered
   * - D7
     - The modulator tests passed a first-order accumulator and a MASH 1-1.
     - moderate
     - The modulator bench compares every cycle with a separate model of the MASH 1-1-1.
     - tb_mash in the logic bench; a planted first-order slip is caught (hand run).
     - covered
   * - D8
     - retime_margin did not subtract the flop's own setup time, so 50 to 64 ps read as 116.
     - serious
     - The margin is the extra data delay, later and earlier, at which clock-to-Q pushes out by 10 %.
       The retiming clock is buffered and the latches halved.
     - Rows retime_margin and retime_margin_temp.
     - covered
   * - D9
     - out_swing was the global maximum less the minimum, so overshoot counted.
     - cosmetic
     - The worst per-cycle settled high less settled low.
     - Row out_swing.
     - covered
   * - D10
     - The oscillator's control port was left out of the filter design, so peaking was 2.52 dB at tt.
     - serious
     - R3 2.5 kohm and C3 1.0 pF with C1 146 pF and C2 6.5 pF, sized with the measured port (about
       2.7 pF behind 1.2 kohm); the model and the settling run include the port.
     - Rows bandwidth, peaking and model_match at every corner.
     - covered
   * - D11
     - Searched cold just below a band midpoint and heated, the loop needed 0.97 V at ss_hot.
     - serious
     - The varactor bias follows vmid plus a threshold, so it falls about 0.55 mV/K and tracks the
       MOS corner; the drift is within 15 ppm/K.
     - Rows temp_ramp and vco_drift at every corner.
     - covered
   * - D12
     - The largest legal UP pulse ends about 2.95 ns after the reference edge, after the ph90 strobe.
     - serious
     - refdiv2 gives a strobe STB about 3.2 to 3.7 ns after the edge, dn is also sampled on up's
       rising edge, and GATE is delayed to centre on the mean pulse.
     - Logic bench (slow PFD, strobe at 3.42 and 3.67 ns; a standing 3 ns late error with the
       slow and the fast PFD at their strobe times); pump bench prints latency and reset; spur
       bench gating_gain and the strobe's delay.
     - covered at tt, ss_hot and ff_cold; open at fast MOS with slow passives (strobe-window in
       signoff/pending)
   * - D13
     - The UP source had no cascode, so the operating point moved 0.3 ns over vctrl.
     - serious
     - Cascoded UP and DN; the pump bench holds the output at 0.30, 0.60 and 0.90 V and takes the
       worst.
     - Rows pump_slope and pump_slope_pvt.
     - covered
   * - D14
     - Icp R1 rose 1.7 times from -40 to 125 C.
     - moderate
     - Icp from a PTAT core and a CTAT current over rppd, so Icp R1 is flat within 5 %.
     - Row bias_icp_r1 (vco bench); bandwidth and peaking at both temperature ends (model).
     - covered at the sign-off corners; open at fast MOS with slow passives and -40 C
       (bias-mirror-cold)
   * - D15
     - The pump could preset only to vmid, so the calibration at vmid -+ 0.15 V could not run.
     - serious
     - A three-way preset to vlo, vmid and vhi, with the offset off while a preset is closed.
     - Logic bench calibration cases; model cold start.
     - covered
   * - D16
     - At tt and -40 C the first CML cell's swing fell to 0.21 V and a ratio-29 cycle miscounted.
     - serious
     - CML tails from currents that track rppd, 0.5 V of swing, and a half-size dummy beside every
       steal device.
     - Row retime_margin_temp at -40 and 125 C; the divider bench fails on a runt or a miscount.
     - covered
   * - D17
     - No wire loads at the top level, an unbuffered GATE mux, and codes from an ideal bridge.
     - moderate
     - Wire loads on the top-level nets, a buffer after the mux, and every code through a kit
       inverter.
     - pump and loop benches.
     - covered
   * - D18
     - A cascoded UP stack from VDD has 0.24 V of headroom at ss_hot.
     - serious
     - The UP stack is fed from VCC through an sg13_hv_pmos switch driven by the 1.2 V logic.
     - Pump bench at 0.30 and 0.90 V at ss_hot.
     - covered
   * - D19
     - A behavioural oscillator reading vctrl directly drops the port from the third pole.
     - serious
     - The settling run's oscillator reads a node behind a kit rppd and cap_cmim sized to the port
       measured at the corner.
     - Rows lock_correction and model_match.
     - covered
   * - D20
     - A settling run with waveforms at the oscillator's rate needs 427k points.
     - moderate
     - Only a phase node in divider periods and divider edges; a 200 ns run was timed first (README).
     - Wall times in the README.
     - covered; the settling runs to lock at three corners take about 45 CPU-minutes of CI
   * - D21
     - The calibration's secant over vmid -+ 0.15 V misses the local gain by up to 15 %.
     - moderate
     - A third count at vmid and a parabola through the three.
     - Logic bench calibration cases with a curved tuning.
     - covered; open for an S-shaped tuning (calibration-curve)
   * - D22
     - The reference-based error keeps an offset from where the sum starts, and a pairing one period
       off adds up to 1.6 ns.
     - moderate
     - Each ratio is paired with the period it set; the final mean raw delay must lie within 0.15 ns
       of the operating point from the pump's measured transfer curve.
     - tests/test_lock.py (pairing one period off fails); rows lock_typ and lock.
     - covered
   * - D23
     - Sampled at 3.25 ns or later, a dn pulse from an early divider edge has already ended.
     - moderate
     - dn is also sampled on up's rising edge.
     - Logic bench: an early divider edge after offset enable.
     - covered
   * - D24
     - The pump's cascode bias loop had no start-up path, so from en low its UP current took
       700 us to reach half at ss, -40 C.
     - moderate
     - Start-up MPSU pulls VBPC down while VBP sits low.
     - Rows pump_startup and pump_startup_cold (startup bench).
     - covered
