# Front end: cursor-2 null outside the lf_gain range

## 1. Cause

With lf_gain adapting on cursor 2, its null must lie two codes inside the range at every corner at the pk_gain that the AGC picks there. On the first lane's cells (fc 2, a linear model of the ADC-input pulse from ac runs through the channel) the nulls at the AGC's pk_gain lay at 7.2 units (ff_cold, pk_gain 3) to about 20 units (ss_hot, pk_gain 2), a spread of 2.7, while codes 2 to 13 spanned 6 to 17 units, a ratio of 2.8. Two effects add up from cold to hot.

1. The low-pass gain per unit at the summing node fell to 0.54 of tt at ss_hot and rose to 1.39 at ff_cold. The filter, its second stage and the transconductor were all gm stages at constant current.
2. The peaking path's gain at the top of the band falls with gm, so the AGC adds slices at hot, and each slice adds low-frequency gain and cursor 2 that the low-pass path must cancel.

Two ways of flattening the gain over temperature were tried on the new filter, each on the ac model at all five corners. A bias current that rises with temperature (the difference of two devices' gate voltages across a resistor) for the filter's gain stages left their gain at ss_hot at 0.74 of tt, as the larger current raised the drop on their loads and their output conductance at 105 C. The same bias for the transconductor, with 12-fin units in weak inversion, lifted its gain at ss_hot from 0.80 to 0.90 of ss_cold, but the larger gates loaded the filter's output, delayed the low-pass pulse and left 11.8 mV of residual ISI at tt.

## 2. Fix

The transconductor's range became 1 to 16 units of 3 fins (one always on, lfg adding 1, 2, 4 and 8) instead of 4 to 19, so codes 2 to 13 spanned 3 to 14 units, a ratio of 4.7. On the gm-C filter at fc 3 that still left the null at ss_hot above the range: the logic trained to lf_gain 15 at pk_gain 4 with cursor 2 at +0.8 mV and 6.2 mV of residual ISI. The nulls at the pk_gain that the AGC picked, from the model stage's pulses, lay at 4.8 units (ff_cold) to 16.1 units (ss_hot).

The units then grew to 4 fins and the always-on part to half a unit, so the gain runs from 0.5 to 15.5 units of 4/3 the former size and a null of U former units lies at code 0.75 U - 0.5. In the model stage of the lane bench the logic now trains lf_gain to 3 at ff_cold, 6 at ss_cold, 7 at tt and ff_hot and 12 at ss_hot, every one at least two codes inside the range. The price is a coarse step at the low codes: at ff_cold one code moves cursor 2 by about 3 mV.
