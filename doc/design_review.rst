Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each finding below came with a failing case worked by hand or in NumPy, and the plan was changed
to remove it. No limit was eased. A second reading of the plan later added the findings S1 to S4.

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
     - not built
   * - R2
     - A binary search stops on one side of the crossing, so vctrl can sit a whole band step from
       vmid. After a search at 125 C the cold end of a ramp then needs 80 mV more than the window.
     - serious
     - A fifth count keeps the nearer of the last two bands. Oscillator drift at fixed code and vctrl
       below 40 ppm/K.
     - Row temp_ramp (model, both end channels). The vco bench prints the drift.
     - not built (ramp); drift printed
   * - R3
     - At ff_cold the filter's upper poles rise 23 %, so quantization jitter alone reaches 1.73 ps and
       the budget passes 2.0 ps.
     - serious
     - Third pole near 9 MHz (R3 8 kohm, C3 2.2 pF) and calibration that holds f-3dB within 10 %.
     - Row jitter at ff_cold (model). Sweep of RC +-10 % against trim +-8 % as a make target.
     - not built
   * - R4
     - Retiming the end of the TSPC chain puts the data edge up to 1 ns after the oscillator edge,
       and a temperature ramp moves it by 0.27 ns against a 0.40 ns period. At some corner the
       retimed edge jumps a whole period and the pulse leaves its 0.42 to 2.08 ns range.
     - serious
     - retime_cml samples the first cell's modulus output, one CML delay after an oscillator edge.
       Margin at least 80 ps at every corner and both temperature ends.
     - Row retime_margin from the divider bench at every corner. Hand runs of the same bench at
       -40 and 125 C with typical models.
     - covered at the three corners (CI) and at 125 C (hand run); open at -40 C, where one ratio-29 cycle
       miscounts
   * - R5
     - A reference that stops after lock freezes the ph0 logic with lock high, while every divider
       edge sets dn and the filter drains at 2.5 V/us.
     - serious
     - A watchdog on the divider clock sets ref_lost and lol, clears lock and turns the pump off.
     - Logic bench: reference stops after lock and returns 20 us later.
     - not built
   * - R6
     - Sampling up and dn at ph180 passes any frequency error under 1.56 %, so lock was declared with
       920 ppm left.
     - moderate
     - Sample at ph90. Lock also needs a 512-period count within 1 of W. With the offset on, a dn
       pulse longer than the reset delay is an error. The loop bench takes lock time from the phase
       error, not from the flag.
     - Logic bench: open loop 0.4 % off and a standing 3 ns error must not lock. Row lock_typ.
     - not built (logic); lock_typ open
   * - R7
     - In standby the divider stops while ph0 runs, so up latches high, lol sets in every standby
       and the stale up dumps about 10 pC at exit.
     - moderate
     - hold_pfd resets the PFD and the lock detector is frozen from standby entry to the end of the
       exit freeze. hold_pfd is released on a ph0 edge.
     - Logic bench standby cycle. Row relock (model).
     - not built
   * - R8
     - A watchdog that samples ph0 with the divider clock sees a constant level in lock and would set
       search_fail.
     - moderate
     - The watchdog samples a ph0-domain toggle flop through a two-flop synchronizer.
     - Logic bench: 1000 locked periods with search_fail and ref_lost low.
     - not built
   * - R9
     - After a 40 MHz channel change in standby the railed loop regains lock every 2.5 us, so no
       relock fails and no search starts.
     - moderate
     - The count check fails a railed loop's relock, two failed relocks start a full search, and a
       changed channel word in standby forces a search at exit.
     - Logic bench: railed 0.4 % short, and a 40 MHz change in standby.
     - not built
   * - R10
     - The whole transistor loop has about 400 devices, and settling plus a separate phase step
       needed 0.7 million steps, 22 to 45 minutes a corner.
     - moderate
     - One run from the bench's own settled vctrl and codes with the offset on and a 1 ns phase
       error gives lock, channel, power and the step response. A 200 ns run is timed first.
     - Row lock_typ. Wall times in the README.
     - open: the 1.6 us run at tt ends before the edge error settles, and the run took 78 minutes
   * - S1
     - The frequency rows were read at the ends of the control window while the search counts at
       vmid. At ff_cold a lowest band reaching 2.392 GHz at 0.30 V gives about 2.422 GHz at vmid, so
       every band counts above W for the 2.400 GHz channel and search_fail is set.
     - serious
     - f_min_ghz and f_max_ghz are taken at vmid, so the bands must reach 2.40 and 2.52 GHz there.
       The temperature ramp runs on both end channels and reports the worse.
     - vco bench (rows freq_low and freq_high) at every corner. Row temp_ramp (model).
     - covered (vco); not built (ramp)
   * - S2
     - Freezing the lock detector in standby leaves lock high while the oscillator is stopped, and
       clk_out can open on the stale flag before the loop has relocked.
     - serious
     - Standby entry clears lock and the detector's history and gates clk_out before the oscillator
       stops. After exit clk_out opens only on a new lock, and lol is not set before it.
     - Logic bench standby cycle expecting lock low in standby and no clk_out before the new lock.
     - not built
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
     - not built
