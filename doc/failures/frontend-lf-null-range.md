# Front end: cursor-2 null outside the lf_gain range

## 1. Cause

With lf_gain adapting on cursor 2, its null must lie two codes inside the range at every corner at the pk_gain that the AGC picks there. On the first lane's cells (fc 2, a linear model of the ADC-input pulse from ac runs through the channel) the nulls at the AGC's pk_gain lay at 7.2 units (ff_cold, pk_gain 3) to about 20 units (ss_hot, pk_gain 2), a spread of 2.7, while codes 2 to 13 spanned 6 to 17 units, a ratio of 2.8. Two effects add up from cold to hot.

1. The low-pass gain per unit at the summing node fell to 0.54 of tt at ss_hot and rose to 1.39 at ff_cold. The filter, its second stage and the transconductor were all gm stages at constant current.
2. The peaking path's gain at the top of the band falls with gm, so the AGC adds slices at hot, and each slice adds low-frequency gain and cursor 2 that the low-pass path must cancel.

Two ways of flattening the gain over temperature were tried on the new filter, each on the ac model at all five corners. A bias current that rises with temperature (the difference of two devices' gate voltages across a resistor) for the filter's gain stages left their gain at ss_hot at 0.74 of tt, as the larger current raised the drop on their loads and their output conductance at 105 C. The same bias for the transconductor, with 12-fin units in weak inversion, lifted its gain at ss_hot from 0.80 to 0.90 of ss_cold, but the larger gates loaded the filter's output, delayed the low-pass pulse and left 11.8 mV of residual ISI at tt.

## 2. Fix

The transconductor's range became 1 to 16 units (one always on, lfg adding 1, 2, 4 and 8) instead of 4 to 19, so codes 2 to 13 span 3 to 14 units, a ratio of 4.7, and the path's gain was set to centre the nulls in it. The gain range is 24 dB in 15 equal steps. The price is a coarse step at the low codes: at ff_cold, where the null lies near 4.6 units, one code moves cursor 2 by 3.2 mV.
