# Lane: phase sweep on a closed eye sent training astray

## 1. Cause

With a first-cut front end whose outer level was 290 mV against the 120 mV target, the statistical eye after FFE and DFE was closed at every phase of the sweep. The sweep then took the phase with the least negative overlap, which lay at the edge of the swept range, 110 ps before the main cursor, where the overlap is shallow only because little signal is there. Training again at that phase ran the DFE tap to +5 and ffe_pre to +27, and 7660 of 48000 training decisions were wrong. In a later run the second pass ended at ffe_pre +12 and ffe_post -12, and the long run made 336701 errors in 1000146 bits.

## 2. Fix

Among phases that share the largest open eye, the one with the largest noiseless ADC-input eye (split by the previous bit) is taken, and when no phase is open that eye alone picks the phase. Both training passes are kept with their own sweeps, and the pass with the larger eye, then margin, is used. The next model run at tt (make model CORNER=tt, on a front end revised in between) kept the pass with DFE tap -64 and ffe_post -6, with no errors in 1000146 long-run bits. The closed-eye case itself was not run again.
