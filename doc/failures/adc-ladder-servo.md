# ADC: the ladder servo's loop and operating point

## 1. Cause

The first two-stage servo of the ladder's midpoint had its Miller capacitor straight from the sinks' gate to the first stage's output. The second stage runs at 10 µA, so the capacitor's right-half-plane zero sat near 45 MHz, below the loop's crossover, and a 10 µA common-mode step on the summer's outputs rang up to ±100 mV at about 80 MHz without settling (scratch transient at tt, ss_cold and ff_hot). A 1 pF capacitor from the sinks' gate to vss made it worse, since it put the second stage's pole below the crossover too.

With the loop mended, the transient of the ctle bench's compression and settling decks found no operating point at ss_cold: gmin and source stepping both gave up, where a plain op of the same deck converged. The first clean-clone sign-off run of the round stopped there.

## 2. Fix

The Miller capacitor has 10 kΩ × rfac in series, which moves the zero into the left half plane, and the gate carries no capacitor but its wire load. The same step now settles to within 1.21 mV of rest 2 ns after it at every locked corner (`make servo-step`). Every deck of the ctle bench that holds the ladder gives the sinks' gate a node set of 0.35 V, inside its 0.32 to 0.37 V over the corners, and the bench then ran at ss_cold and in the second clean-clone run.
