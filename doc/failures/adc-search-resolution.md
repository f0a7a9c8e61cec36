# ADC: threshold search finer than the comparator's memory

## 1. Cause

The first threshold search of the comparator bench ran six rounds of three levels, so its last round stepped the input by 0.09 mV. At ff_hot, 18 of the 70 comparators in that round decided 0, 1, 0 (or 1, 0, 1) on rising levels, and the bench stopped on a decision that was not monotonic in the input. The decisions alternated with the previous cycle's, which shows a memory of the last decision of about 0.1 to 0.2 mV. At tt and ss_cold the same search stayed monotonic.

## 2. Fix

The search runs five rounds, so the last levels are 0.38 mV apart and a threshold is known to within 0.19 mV. That is far below the 3 mV trim step and the 2 mVrms noise the eye budget assumes. A memory larger than the level spacing still stops the bench, as the 2 mV hysteresis of the first SR latch would have.
