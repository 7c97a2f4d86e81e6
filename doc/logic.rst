Logic
=====

The logic is synthesisable SystemVerilog in ``rtl/``. The modulator exists now. The sequencer,
lock detector and watchdog described below are not built yet and stand in ``signoff/pending``.

Modulator
---------

A 12-bit MASH 1-1-1 runs on the retimed divider clock, so the modulus changes once per divider
cycle, right after the divider's output edge. Its output of -3 to +4 is added to 24 + int25, and
the divider receives P = N - 16 for ratios 21 to 29. A word above 25 + 819/4096 is clamped there
and flagged as range_err. In manual mode (man high at enable) the band and trim codes come from
man_band and man_trim and the offset is on from the start.

Sequencer rules
---------------

These rules are part of the sequencer's description and will be checked by its bench.

- Enable presets vctrl to vmid with band 1000, then runs the binary band search over 512-period
  counts and a fifth count that keeps the nearer of the last two bands.
- Lock needs 64 clean comparisons sampled at ph90 and a 512-period count within 1 of W. Loss of
  lock is 4 errors in 16 comparisons or a count outside that window.
- Standby entry clears lock and the lock detector's history and gates clk_out low before the
  oscillator stops. hold_pfd resets the PFD. At exit, clk_out opens only on a newly detected lock,
  and lol is not set before that lock.
- A relock counts as successful only after lock has held for 100 us. A loss of lock before then
  counts as a failed relock, and the lock output stays low until the 100 us have passed after a
  loss of lock. Two failed relocks start a full search.
- A watchdog on the divider clock samples a ph0-domain toggle flop through a two-flop
  synchronizer. Without a toggle for 64 of its cycles it sets ref_lost and lol, clears lock and
  turns the pump off.
