# Bias failures

## Beta multiplier gave 7 uA

A transient of bias alone (EN rising at 1 ns) gave 7.3 uA on IB_BUF at tt, and the current hardly moved when the source resistor was changed.

- Cause: the drain of M2 was drawn to its own net instead of the PMOS diode, so the loop was open and the current came from the start-up device alone.
- Fix: M2 drain on PG. The same run then gave 54 uA on IB_BUF and 109 uA on IB_VCO at tt.
