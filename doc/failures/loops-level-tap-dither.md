# Loops: level and DFE tap never settled on two codes

## 1. Cause

With a 3-bit ADC the equalised output z takes values 32 apart, so the votes of the level and the DFE tap are constant over whole ranges of both codes and flip at their edges. When both loops voted on every sample and stepped on the same word, they chased each other around those edges over three or more codes of each (level 63 to 65, tap -48 to -50 on a synthetic first-order plant), the settling counts restarted, and adaptation timed out at 17,000 words in runs whose codes were already right.

## 2. Fix

The level loop votes on the transitions only and adapts the outer level of z against the outer threshold; the level is the outer level less the tap's magnitude, so it moves with every tap step. The tap votes on the 0-level samples only and updates half an interval after the level. Inside its dead zone the tap moves to the nearest ADC code value, which centres the quantised eye. A settling count, once reached, holds until the next pk_gain step. Training from reset at tt now ends in 6,837 to 9,717 words, trim and offset cal included (logic bench, lf_gain starts 8, 0 and 15).
