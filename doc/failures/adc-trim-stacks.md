# ADC: stacked trim devices did not move the threshold

## 1. Cause

The first trim of adc_cmp steered all six bits as reference devices, the three smallest made from stacks of two, four and eight single-fin devices to reach an eighth of a fin. The StrongARM's integrating nodes fall from vdd to about 0.27 V within 8 ps of the clock edge at tt, and the internal nodes of a stack cannot follow in that time. In the threshold search codes 0, 1, 2 and 4 gave the same threshold within 1 mV, while bits 3 to 5 moved it by 29, 48 and 93 mV.

## 2. Fix

Bits 2 to 0 are capacitors on dl and dr (0.095, 0.062 and 0.04 fF), each grounded by a single-fin switch when its bit is set on dl and when it is clear on dr. Bits 5 to 3 stay as single-device weights with their switches at the tail end. The tail was reduced from 16 to 6 fins so that the integration lasts longer and the current bits act closer to their dc ratio. The threshold search then gives steps of 2.8, 5.0 and 11 mV for bits 0 to 2 at tt.
