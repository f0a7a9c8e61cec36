# Lane: DFE tap trained to the wrong sign

## 1. Cause

With the front end's first-lane codes moved to pkg 3 and fc 2, the stand-in lane's pulse was a clean dicode (cursors +111 and -117 mV, residual ISI 2.3 mV), yet training from a DFE tap of zero ran the tap to +32 within 200 words. With the tap on the wrong side, a decision after a correct one is inverted on the 0 level, and the sign-sign votes taken on those decisions balance there, so the loop settled on a second, inverted solution. The FFE taps then ran to +24 and -27 once enabled, the model eye was -18.9 LSB and the long run got half its bits wrong.

## 2. Fix

The DFE tap is held at or below zero in the model's training, because h1 of the first-order response is negative by design. From zero the tap then trains to -46 to -49 on the same pulses and the stand-in eye is 2 LSB. The logic's adaptation loop needs the same bound (or a negative reset value).
