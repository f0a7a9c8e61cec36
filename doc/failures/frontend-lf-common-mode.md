# Front end: low-pass gain stages amplified the common mode

## 1. Cause

The first 12 MHz filter drove three pseudo-differential stages, each a gain of about 5, so they amplified a common-mode move as much as the signal. A step of lf_gain from 7 to 8 kicks ngm by about 1.6 mV as the tail gates switch, which moved the filter nodes' common mode by about 10 mV, and lpp and lpn swung from 0.46 V to 0.01 V and back (ctle bench settle deck at tt, lf_gate_step_mv 450 mV). Made differential pairs with one tail each and their gates at vcm, the stages then stood with only 0.09 to 0.11 V from drain to source at ss_hot, at the edge of saturation, and their gain followed rfac to the power 0.7.

## 2. Fix

Each stage is a differential pair on one tail from ngm, and its gates stand at gb, a replica of a stage's output common mode (5 uA on 33.4 k from vdd), so each pair's drain stands one gate-source voltage above its source. The common mode then moves by under 10 mV at lpp on the same step, the stages' drains sit 0.23 to 0.26 V above their sources at ss_hot, and their gain follows rfac to the power 0.12.
