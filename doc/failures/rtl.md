# Modulus logic failures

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
