# Loops: AGC lifted the level past the outer threshold

## 1. Cause

The AGC stepped up while more than one transition in eight read inside the outer thresholds. Early in training lf_gain is far from its null, the ISI spreads the outer samples by 15 to 20 mV, and the AGC stepped on that spread: at ss_hot it ran to pk_gain 4 (outer level 167 mV against a 146 mV threshold), where the lf_gain null lies beyond code 15, and the eye at the trained codes was 1.0 LSB.

## 2. Fix

The AGC judges its windows only after lf_gain has first reached its null or an end, and steps up while more than half of the transitions read inside, which puts the outer level onto the outer threshold. The AGC picks pk_gain 2 at tt, 1 at ss_cold and 3 at ss_hot.

## 3. Cause after that fix

The AGC waited only for lf_gain's first arrival. Trained from reset on the model stage's saved plant at tt, lf_gain fell from 8 to 3 at pk_gain 0 and reversed at word 5045, and the AGC then stepped from 0 to 4 in four consecutive windows, words 5173 to 5557. Each pk_gain step raises the lf_gain null by about 0.8 code, and lf_gain, at 256 words a step, lagged below it. Below its null the outer level is lower and cursor 2 positive, so more than half of the transitions read inside at pk_gain 3, where with lf_gain at its null a third or fewer do. The outer level ended at 152.8 mV against a 129.1 mV outer threshold, with 7.7 mV of residual ISI.

## 4. Second fix

Every AGC step clears lf_gain's arrival, so the AGC judges its next window only once lf_gain has again had an interval without a step, or has reversed a step taken after the AGC's. The lf_gain interval in which the AGC stepped sums votes at both gains and counts for neither. Trained from reset with seed 1 on the five saved corner plants, the AGC now stops at the lowest pk_gain at which, with lf_gain at its null, no more than half of the transitions read inside. At tt that is pk_gain 3, with an outer level of 133.6 mV and 5.8 mV of residual ISI, and training ends after 8,485 words. The other four corners keep their pk_gain, and training ends within 10,677 words at all five.

The outer level still lies anywhere between the outer threshold and one pk_gain step above it. A step is 19 mV at tt and 25 mV at ss_cold, where pk_gain 1 leaves the level 3 mV under the threshold and pk_gain 2 puts it 22 mV over.
