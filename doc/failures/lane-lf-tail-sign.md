# Lane: lf_gain loop trained away from the channel

## 1. Cause

The model's lf_gain loop took a positive tail (cursors 3 to 10 of the equalised output) as too much low-frequency gain and stepped the code down. The channel's couplers differentiate twice and the low-pass path integrates once, so the low-pass path's own pulse is a differentiated one whose tail is negative, and more lf_gain pulls the tail down. Simulated pulses of the stand-in front end show it: the tail sum over cursors 3 to 10 is +6.1 mV at code 4, -2.3 mV at code 8 and -14.1 mV at code 12. The loop ran to code 15 with 27 mV of residual ISI.

## 2. Fix

The loop steps lf_gain up on a positive tail vote. The same sign holds for the logic's loop. A dead zone of two sigmas of random votes over 64 words keeps the code from a random walk on a weak tail.
