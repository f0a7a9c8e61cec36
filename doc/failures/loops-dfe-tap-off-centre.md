# Loops: DFE tap held off the centre of the 3-bit eye

## 1. Cause

The DFE tap adapted by sign-sign LMS on the 0 level, which settles it midway between the medians of the clouds of z, while the eye of the 3-bit decisions is set by their inner edges. At ss_hot the AGC holds the transitions on the outer threshold, where they read code 6 or 7 (y 80 or 112), and the 0 level reads code 3 or 4 (y -16 or 16). The tap settled at -57 to -63, where the lowest 1 after a rise lies 17 to 23 above the threshold, and the statistical eye at the trained codes was 0.94 to 1.06 LSB (logic bench, agc_ss_hot and temperature). The runs showed no bit error, as the eye is a 1e-12 estimate.

## 2. Fix

The DFE tap centres the threshold between the inner edges. Over each tap interval rx_adapt keeps the lowest y of the 1s and the highest y of the 0s after a 0 and after a 1, and steps the tap while the two lowest 1s, or the two highest 0s, lie 2 or more apart in z, which one tap step changes by 2. A cloud that never read the code across its comparator (an outer comparator for the transitions, comparator 3 for the 0 level) is taken to reach that code, because its 1e-12 tail is too rare to show in training. Centring on the edges seen alone put the tap at -64 at ss_cold, where the transitions read code 7 only and code 6 lies in their tail, with an eye of 1.0 LSB.

The error that the other loops vote with keeps its own cursor 1, the model tap, adapted by the former LMS rule. With the error taken at the DFE tap instead, ffe_post ran to 3 at ss_hot and the eye fell to 0.75 LSB. While its vote lies within half its dead zone, the model tap moves toward the DFE tap. The former rest, the nearest odd multiple of 16 anywhere in the dead zone, repels the tap from multiples of 32: in the model stage at ss_cold the tap wandered over five codes before the first AGC step, and training ended in adapt_fail with the former rx_adapt as well. A rest toward the DFE tap over the whole dead zone let it wander over eight codes there.

The tap now trains to -48 at tt, at ss_cold and at ss_hot with ffe_post 0, and at ss_hot to -45 or -46 with ffe_post 1 and to -42 with ffe_post 2, within one code of the best for the eye. The eye at the trained codes is 2.0 LSB at tt and ss_cold and at least 1.5 LSB at ss_hot, and training from reset on the corner plants ends within 9,600 words from lf_start 0, 8 and 15 (logic bench and its corner plants, seeds 1 and 2).

In the model stage of the lane bench the eye at the trained codes is now 2.0 LSB at each of the five corners, with dfe_tap -48, where the former rx_adapt gave 1.06 LSB with dfe_tap -63 at ss_hot, ff_cold and ff_hot and ended in adapt_fail at ss_cold.
