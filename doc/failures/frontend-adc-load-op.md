# Front end: operating point with the ADC slices as load

## 1. Cause

With two adc_slice loads on the summer, clocks held low, the operating point
did not converge: gmin stepping and source stepping failed, yet ngspice went
on, printed a wrong point (vcm at 0.33 V instead of 0.52 V) and exited with 0.
Its log carries the failures as warnings, which the shared log check skips. The
comparators' latch nodes float while the clock is low.

## 2. Fix

The CTLE bench holds the slices' clocks high, so every comparator sits
latched with its tail on. The operating point then converges by gmin stepping
alone, and a transient runs about nine times faster than in reset with 10 G
shunts on every node (7.5 s against 67 s for 0.6 ns at tt). The bench also
fails on any log line that reports a failed operating point or failed source
stepping, warning or not.
