# Lane: the -1 FFE tap ran away while the DFE tap was still at zero

## 1. Cause

With the DFE tap at its reset value of zero, the decisions on the dicode's 0 level are random, while those on its transitions are right. The -1 tap's sign-sign vote correlates the error of a transition with the next decision, which is then mostly another transition of the opposite sign, so the vote is biased negative and the tap climbed to +11 in the model. The DFE tap then never passed -3, and training ended with 2765 errors in 9600 bits.

## 2. Fix

Both FFE taps wait, like the +1 tap, until lf_gain and the DFE tap have had their settling words. On every stand-in, synthetic and transistor pulse set tried at tt since, the first training pass has taken the DFE tap from zero to between -32 and -75 with the -1 tap within one step of zero.
