# Front end: peaking gain at 4 GHz deaf to the tail current

## 1. Cause

With resistors at 0.8 the peaking path's 4 GHz gain in LSB fell to 0.81 of its value at rfac 1.0, and with 1.2 it rose to 1.19 (ss devices, 105 C, 0.665 V, pk_gain 4, an ideal tail current scaled as 1/rfac, the cells of the corners round). The first plan fed the tails a 1/R-tracking current so that gm would cancel the summer's load. It could not, for two reasons measured on the same deck.

1. The pairs ran at 10 uA a fin, where an nmos_lvt fin's gm saturates at ss_hot: 67 uS at 10 uA, 68.5 uS at 15 uA, against 89 uS at tt. Scaling the current 1.25, 1.5 and 2 times at rfac 1.0 left the 4 GHz gain at the summing node at 0.667, 0.670 and 0.648 V/V with the low-pass path removed, and lowered it (0.62 to 0.42) with the path in place, as its cascodes went into triode.
2. At 4 GHz the pair is degenerated mainly by Cs, about 1/(2 w Cs), which scales with cfac and not with rfac, so its gain there follows the summer's load times Cs. Pairs at 5 uA a fin with twice the fins (gm no longer saturated) gave 0.795 and 0.776 for a current scaled as 1/rfac and 1/rfac^2, and compressed by 5.8 % at ss_hot.

## 2. Fix

The degeneration is Rs || (Rz + Cs): above a shelf from 0.36 to 1.9 GHz it is Rs || Rz, a resistor, so the 4 GHz gain is a ratio of resistors times gm (Rs || Rz) / 2 / (1 + gm (Rs || Rz) / 2), whose small gm term the 1/R-tracking tails keep near its value. The pairs run at 5 uA a fin with 18 fins a slice. With Rs 9.6 k and Rz 3.2 k the ratios were 0.942 and 1.024, but the boost at ss_hot was 5.74 dB; Rs 12 k and Rz 2.8 k give 6.69 dB at ss_hot with ratios 0.964 and 1.021 and 3.46 % compression (ideal tail current, cfac 0.9 and 1.1 with the rfac ends).
