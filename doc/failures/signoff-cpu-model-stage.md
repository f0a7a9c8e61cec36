# Sign-off: the whole run over 200 CPU minutes on the 1/R-tracking front end

## 1. Cause

The clean-clone .ci/run of the present cells took 18,759 CPU s (313 CPU minutes) against the 200 that a two-core machine allows, where the run before the 1/R-tracking front end and the faster comparator took about 153. The model stage rose from 358 to 492 CPU s a corner to 650 to 1,150, and it runs three times a corner: in the model bench, in the lane bench before its transient, and in the fault lf_bit_order, whose row eye_equalised runs the model bench at all five corners (4,727 CPU s). The lane transient rose from 259 to 271 CPU s to 453 to 486. Which part of the model stage's block simulations grew most was not measured in that run.

## 2. Still open

Nothing was changed for this. The plan's answer to the same budget (design review, findings C12 and G3) is to move the bit-order fault onto the ctle bench's short ac part (row lf_gain_monotonic) and to make the model stage cheaper. The fault is caught at tt alone today (eye 0 LSB), so running it at one corner would save about 3,800 CPU s by itself. The miss stands in signoff/pending as signoff-cpu.
