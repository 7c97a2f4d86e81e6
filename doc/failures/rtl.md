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
