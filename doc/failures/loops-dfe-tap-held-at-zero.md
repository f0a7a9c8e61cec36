# Loops: DFE tap held at zero from lf_gain 0

## 1. Cause

Training started from lf_gain 0 on the tt corner plant ended with pk_gain 7, dfe_tap 0 and ffe_post -32 in the first version of rx_adapt (logic bench, tt, seeds 1 to 10). At the start the tap is 0, so the decision after a 1 is taken at comparator 3. With lf_gain 0 the 0-level samples after a 1 sit about 9 mV below comparator 3 at pk_gain 0, so most of them were decided as falls. The sign-sign votes on the level and the tap balance on those wrong decisions: the level ran down to about 20 and the tap stayed within a few codes of zero, and every loop that waits for the tap then trained on wrong decisions.

## 2. Fix

The first 512 words of adaptation acquire the dicode shape: the level takes the votes of the transitions with no dead zone, and the tap follows -level, step by step (h1 = -h0 of the first-order response). The tap reaches -32 within 32 words, where the 0-level samples are decided right, and the loops then run with their dead zones. From lf_gain 0 and 15 the tt plant now trains to the same lf_gain with dfe_tap -48 or -49.
