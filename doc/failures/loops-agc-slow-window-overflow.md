# Loops: the AGC's rare-code test overflowed in run's long windows

## 1. Cause

The AGC's window tests multiplied the window's sums into 19 bits, sized for the 128-word training window. In run the window is 2,048 words, 32,768 samples, and the count of raw outer codes times 64 overflowed, so a window full of outer codes could read as one where they are rare and the AGC stepped at once. Trained on the ss_hot plant with PRBS31 data (logic bench, case agc_ss_hot), pk_gain climbed from 5 to 6 at word 30,809 and to 7 at word 73,817 of a 100,000-word run, and lf_gain followed to 15. The eye stayed at 2.0 LSB, so the case passed, but the outer level sat two codes above the AGC's own rule.

## 2. Fix

The products are 24 bits wide, and every window test compares against the samples of the window in use, 2,048 in training and 32,768 in run. The same run now stays at pk_gain 5 with lf_gain on 12 and 13. Training itself never reaches a run window, so the trainings of the model stage are unchanged.
