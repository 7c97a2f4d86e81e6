# Closed-loop failures

Each entry below failed in a whole transistor loop run at tt on the schematic, with the modulator in Icarus through d_cosim.

## PFD followed the divider pulse

The first loop runs pumped vctrl away from the channel whatever the phase. UP stayed high for the whole 5 ns that ph0 was high, and DN only as long as DIV was high (about 0.4 ns).

- Cause: the PFD's second stage was precharged by its own clock input, so its output was the AND of the clock level and the first stage. The pump bench drove REF and DIV with 50 % square waves, where this is harmless, but the retimed divider output is one oscillator period wide, and when DIV led the reference its pulse ended before the reset could take both flops down.
- Fix: a third TSPC stage on each side holds the state while the clock is low, a weak keeper holds it over the 10 ns period, and RST clears it directly. A hand deck with a 0.35 ns DIV pulse leading and lagging REF by 1.5 ns now gives DN from the divider edge to the reference edge plus the reset, at tt, ss_hot and ff_cold. The pump bench gave 2.24 % at tt afterwards.

## Operating point did not converge

Two of four starts of the loop deck stopped with "Transient op failed, timestep too small" at the oscillator pair.

- Cause: the deck computes its operating point with EN low, where the bias is off and many nodes are held only by junction leakage.
- Fix: `rshunt=1e10` in the loop deck. The operating point then converges in about 3 s. The shunts leak 0.1 nA at 1 V, which moves C1 by under 1 mV in 1 ms.

## Lock time not reached within the run (open, attempt 1 of 3)

The sign-off run of commit db3c85b settled the 0.93 ns preset error through an undershoot of -310 ps at 0.4 us, then approached the final value slowly. At the end of the 1.6 us run the period-averaged edge error still moved 12.6 ps about its mean over the last 0.5 us, so the bench found no lock time. The channel error over the last 1 us read 85.8 ppm because that window still held the tail.

- Cause: with R1 C1 at 630 ns the loop has a slow pole near the filter zero, and its residue for a phase step is about the ratio of the zero to the crossover frequency, 0.15 to 0.2 of the step. That tail needs about 1.8 us to fall under 10 ps. The preset also started about 9 mV above the control voltage that the loop settled to (0.4889 V from the vco bench's decks against about 0.480 V in the loop), a frequency error near 1 MHz that adds to the undershoot.
- Next attempt: take the preset from the oscillator's frequency in the held start-up pass of the loop deck itself, and run long enough for the tail. At 47 minutes a simulated us, a 2.6 us run does not fit in CI's two hours, so the run must become faster or move to a make target with recorded results.
