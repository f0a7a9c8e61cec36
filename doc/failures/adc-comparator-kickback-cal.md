# ADC: kickback in cal over 2 mV at ff_cold on the faster comparator

## 1. Cause

On the comparator with the 14-fin tail, the auxiliary-pair trim and the super-low-threshold latch, the kickback bench at ff_cold (`make kickback CORNER=ff_cold`, schematic, trim 32, no mismatch) moved a tap pair by 2.27 mV in cal against the 2 mV budget, and by 1.40 mV in mission. The other four locked corners gave 0.55 to 1.67 mV in either mode (comparator bench). The move grows from the middle pair (0.04 mV in cal) to the outer pairs (2.23 and 2.27 mV), which fits the common part of the kick meeting the unequal resistances above refp[k] and refn[k], as the note on the ladder's kickback describes for cal.

## 2. Attempt

The table gives the one change tried, on a scratch copy of the cell, in the same bench at ff_cold.

| change | mission (mV) | cal (mV) |
|---|---|---|
| cell as built, tail 14 fins | 1.40 | 2.27 |
| tail 10 fins | 1.38 | 2.22 |

The tail's size barely moves the kick, so the cell keeps its 14 fins. No fix has been found. The miss stands in the pending list with its best figure.
