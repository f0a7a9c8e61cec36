# Lane: transistor lane aborted at a 5 ps time step

## 1. Cause

The first transistor lane run allowed ngspice a largest time step of 5 ps, which the pulse runs (slices held in reset) had used without trouble. With the clocks running, ngspice aborted at 2.1 to 2.8 ns with a time step too small at the channel node between the stripline and the receive coupler, in both the trapezoidal and the Gear method.

## 2. Fix

The lane runs at a largest step of 3 ps. At tt it gives the same decisions, ADC-input eye (113.6 against 113.7 mV) and energy as a 2 ps run in 1.95 instead of 2.9 CPU seconds a bit. A pulse or lane run that still aborts for a time step too small is repeated once at 2 ps (pulse) or 1.5 ps (lane), and the lane bench prints the step it used.
