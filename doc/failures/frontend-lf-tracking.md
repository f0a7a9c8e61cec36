# Front end: low-pass gain over rfac with a 1/R-tracking current

## 1. Cause

The low-pass path's plateau gain in LSB must hold within 15 % over rfac 0.8 to 1.2 (ss devices, 105 C, 0.665 V). It multiplies several transconductances by resistors, so the gm of each stage must follow the current that the constant-gm core gives. The attempts below ran on the ac plateau at 5 MHz, pk inputs at vcm, lf_gain 8.

1. The filter's old stages and transconductor at 5 uA a fin on the constant-gm current: 0.68 and 1.32. The transconductor's units ran in triode (vds 0.131 V against vdsat 0.166 V at rfac 0.8) and at velocity saturation, so its gain followed rfac to the power 1.4.
2. Gain stages at 1.25 uA a fin and a transconductor of 12-fin units at 1 uA a fin behind cascodes: 0.78 and 1.19. The stages' gm followed only the 0.6 power of the current, and the copies of the core current drifted 2 % for each 0.2 of rfac as the mirrors' drains moved apart.
3. Stages at 0.31 uA a fin, wide-swing cascodes on every PMOS of the core and its outputs, and the ngm diode's drain held at vsr: 0.84 and 1.14. The transconductor, still at 1 uA a fin, followed rfac to the power 0.55, and in weak inversion it could not carry the low-pass path's signal current, about 130 uA a side at lf_gain 8, without cutting off.

## 2. Fix

The transconductor is made of degenerated slices like the peaking path's, a 4-fin pair at 5 uA a fin with Rd 10 k between its tails, whose gain is about 2 / Rd and so a ratio of resistors with the summer's load. With the stages at 0.31 uA a fin the plateau ratios are 0.951 and 1.041, and on the crossed bench at the top codes 0.938 and 1.050.
