# Loops: DFE tap held on repeating decisions from lf_gain 15

## 1. Cause

Trained on the tt corner plant from lf_gain 15, six noise seeds in ten ended in run at pk_gain 0, lf_gain 15, ffe_post 8 and a DFE tap near -63, with 125 mV of residual ISI and 97 errors in the 512 bits of the run that followed (seed 1). At pk_gain 0 and lf_gain 15 the transitions lie about 110 mV out, so they read codes 6 and 7 in nearly equal numbers. The acquisition's outer level then wanders between y 80 and 111 by the noise, and the taps, which follow the dicode guess of half the outer level, leave it between -40 and -56. The plant's cursor 1 is -21 in the same units.

The ADC codes put y on odd multiples of 16, so every tap between -16 and -48 makes the same decisions, and so does every tap between -48 and -80. In the first band the decisions are right and the edge rule centres the tap at -32. In the second the decisions repeat the last bit, a third of them are wrong, and the edges of the wrongly sorted clouds balance again at -64. In the seed 1 run the taps left the acquisition at -55 and the edges took the DFE tap to -64. The decisions then toggled on 19 % of the bits instead of half. With them lf_gain's vote on cursor 2 turned from -1967 during the acquisition to between +173 and +594 an interval, asking for more low-pass gain at code 15. lf_gain rested at the end, the +1 FFE tap took the vote over and ran to 8, and the AGC, which saw only 31 % of the transitions inside ±120 mV, stayed at pk_gain 0.

## 2. Fix

PRBS data toggles on half its bits. Over each tap interval the logic now counts the decisions that toggle, and while fewer than 3 in 8 do so a tap beyond one code (-32) steps toward zero whatever the edges say. Within one code the edges keep the tap. A first version without that limit moved the ff_hot plant from lf_gain 0 into a wrong state (pk_gain 7, lf_gain 0, ISI 57 mV), because at pk_gain 0 and lf_gain 0 there the signal is below one LSB, no tap decides well, and the edge rule's tap of -32 still gives lf_gain's vote its sign.

Two rules on lf_gain changed with it. The +1 FFE tap adapts only while lf_gain rests at an end, on the side of zero that continues lf_gain beyond that end, and returns to zero once lf_gain's vote points inward. Once settled in training, lf_gain turns back only where its vote is stronger than the one that brought it, so it holds on the code of the pair with the weaker vote, never on an end whose vote points inward.

The results below are from the Verilated RTL on the tt corner plant. The ten noise seeds of the logic bench were run from lf_gain 0 and from lf_gain 15.

| start | pk_gain | lf_gain | dfe_tap | ffe_post | cursor 2 | train_words |
|---|---|---|---|---|---|---|
| lf_gain 0 | 4 | 7 | -48 | 0 | -1.08 mV | 7,253 to 7,685 |
| lf_gain 15 | 4 | 7 | -48 | 0 | -1.08 mV | 9,397 to 10,165 |
