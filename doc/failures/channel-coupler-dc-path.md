# Channel: coupler termination pulled the receiver's common mode

## 1. Cause

The coupled line's far end was terminated with 50 ohm straight to ground. At the receive end that line is the receiver's input, so at dc its 50 ohm to ground sat in parallel with the receiver's 50 ohm to vcm. An operating point with the receiver terminated to 0.35 V put the pads at 0.175 V and drew 7 mA from vcm.

## 2. Fix

The coupled line's termination goes to ground through 10 nF. The pads now sit at the receiver's vcm (0.35 V in the same run, no dc current), and the loss figures are unchanged. The driven line keeps its dc path to ground, which also fixes the motherboard line's dc level between the couplers.
