# Loops: AGC lifted the level past the outer threshold

## 1. Cause

The AGC stepped up while more than one transition in eight read inside the outer thresholds. Early in training lf_gain is far from its null, the ISI spreads the outer samples by 15 to 20 mV, and the AGC stepped on that spread: at ss_hot it ran to pk_gain 4 (outer level 167 mV against a 146 mV threshold), where the lf_gain null lies beyond code 15, and the eye at the trained codes was 1.0 LSB.

## 2. Fix

The AGC judges its windows only after lf_gain has first reached its null or an end, and steps up while more than half of the transitions read inside, which puts the outer level onto the outer threshold. The AGC picks pk_gain 2 at tt, 1 at ss_cold and 3 at ss_hot.
