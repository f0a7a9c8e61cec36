# Loops: offset settling restarted by an alternating lf_gain

## 1. Cause

The offset loop counts its settling afresh after every lf_gain step, because each step moves the low-pass path's offset at the ADC input. With the gm-C filter and the steered transconductor the cursor-2 null fell between two codes at every corner, and lf_gain alternated between them every 256 words, its fastest update in training. The offset loop needs 16 updates of 64 words on two adjacent codes, so its count never completed, and the alternating low-pass offset moved it over three codes besides. In the model stage of the lane bench training ended in adapt_fail after 19,727 words at ss_cold (lf_gain 6 and 7, offset 30 to 32) and at ff_hot (lf_gain 8 and 9), with every other loop on two adjacent codes.

## 2. Fix

In training lf_gain holds once it has settled on two adjacent codes, so its last change comes before the offset loop settles, as the sequence requires. In run it adapts again at the slow rate. On the plants saved by the same model-stage runs training now ends in run at all five corners, within 9,141 words.
