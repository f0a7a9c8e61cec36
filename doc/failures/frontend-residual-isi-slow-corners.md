# Front end: residual ISI at the slow corners on the 1/R-tracking bias

## 1. Cause

On the cells of the 1/R-tracking bias the model stage (schematic, no mismatch) leaves 11.3 mV of residual ISI at ss_hot, 7.7 mV at ss_cold and 5.1 to 5.5 mV at tt, ff_cold and ff_hot against 5. At ss_hot it trains to pk_gain 5 and lf_gain 12, where cursor 3 is +5.9 mV and the slow tail past cursor 12 is 3.0 mV.

Two effects add up at ss_hot. The slices that pk_gain adds carry a slow pulse at the ss corners: from the model stage's pulses, one pk_gain step adds +1.47 mV to cursor 2 and +1.94 mV to cursor 3 at ss_hot (+2.34 and +2.54 mV at ss_cold), against +2.36 and +1.82 mV at tt. One lf_gain step moves cursors 2 and 3 by -1.05 and -0.94 mV at ss_hot, so at the cursor-2 null cursor 3 keeps most of what the slices added. And the AGC needs more slices when hot: the signal in LSB carries the gm over current of the summer's output stage, since the ladder's step copies that stage's drop, and its gm over current falls with temperature. The AGC settles at pk_gain 2 and 3 at -20 C and tt but at 5 and 6 at 105 C. A step of lf_gain also adds 0.25 mV to the slow tail at ss_hot against 0.06 mV at tt, so the larger lf_gain that more slices need lengthens the tail.

## 2. Attempts

Each attempt was screened at ss_hot on pulses of the lane bench's model stage at its three anchor codes (pk_gain 0 and lf_gain 8, pk_gain 7, lf_gain 15), schematic, with every other code by superposition. At each pk_gain the screen took lf_gain at the cursor-2 null and the AGC's code as the lowest pk_gain whose outer level reaches the outer tap. On the cells as they stand it gives pk_gain 5, lf_gain 12 and 11.39 mV, against 11.31 mV from the model stage.

| attempt | AGC's codes | residual ISI (mV) | cursor 3 (mV) | slow tail (mV) |
|---|---|---|---|---|
| cells as they stand | 5, 12 | 11.39 | +5.90 | 3.01 |
| every peaking Cs 15 % lower, the shelf's zero higher | 5, 13 | 11.23 | +4.15 | 3.27 |
| lf_corner 2 instead of 3, the filter's pole twice as fast | 5, 10 | 12.89 | +8.13 | 1.74 |
| every peaking Rz 25 % lower, a higher top of the shelf | 4, 15 | 10.96 | +1.77 | 3.73 |

None reaches 5 mV, and the last puts lf_gain on the end of its range. The faster pole halves the slow tail but leaves more of cursor 3. On the cells as they stand the screen gives 5.9 mV at pk_gain 1 and 6.4 mV at pk_gain 0, so most of the excess at ss_hot comes with the slices that the AGC adds for the output stage's loss of gain when hot.

## 3. Still open

The cells are kept as they stand. Meeting 5 mV at ss_hot needs a signal in LSB that does not fall with temperature, so that the AGC stays near pk_gain 1, and a peaking slice whose cursor 3 stays below its cursor 2 at the ss corners.
