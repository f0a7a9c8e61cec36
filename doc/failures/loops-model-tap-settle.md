# Loops: model tap cycling over four codes at ff_hot

## 1. Cause

The model stage at ff_hot (model stage of the lane bench, schematic, no mismatch, the cells of the 1/R-tracking bias) ended in fail with adapt_fail after 19,985 words. From word 11,300 on pk_gain stood at 6, lf_gain at 8, the DFE tap at -48, ffe_pre and ffe_post at 0, and the offset at 31 or 32. Every loop but the model tap had settled. A copy of the loop simulator with the adaptation's internal state made readable showed the model tap moving from -48 to -51 and back for the remaining 8,000 words, so its settling count never reached 16 updates on two adjacent codes.

The plant was not the cause. At pk_gain 6 and lf_gain 8 its residual ISI is 4.9 mV, cursor 1 is -59.9 mV against a main cursor of 59.2 mV, and the eye is open. With cursor 1 as large as the main cursor the 0 level sits within a few millivolts of comparator 3, where the 3-bit codes change their vote little over a few model tap steps (one step is 1/32 of an ADC code). The vote then pushed the tap below -48 while the rest toward the DFE tap pulled it back through the half dead zone, a cycle over three or four codes.

## 2. Fix

The model tap's settling count now runs on groups of four codes, an eighth of an ADC code, so two adjacent groups span at most a quarter. The model tap shapes only the loops' error, the DFE tap makes the decisions, and a spread of four steps moves the error by an eighth of an ADC code. Replayed on the same plants (the loop simulator alone, the model stage's training jobs), ff_hot reaches run after 12,341 words at pk_gain 6 and lf_gain 8, and tt, ss_hot and ff_cold train to the codes that they trained to before, in 7,605 to 9,717 words. The first pass's ff_hot plant, saved by the model stage when the earlier rule ended in fail, is kept as a test input: the earlier rule ends in fail on it after 19,727 words, the new one reaches run.
