# ADC: junction areas shrink the trim and the reference gain

## 1. Cause

The comparator was sized with no junction areas, so the ASAP7 cards gave its devices no junction capacitance. With 918 nm2 and 68 nm a fin on each side, dl and dr each carry the junctions of 21 fins (signal, reference and weight devices, the latch pair and the reset device), which is large against the 0.04 to 0.095 fF trim capacitors. The comparator bench at tt then gave the bit steps below, against the steps the cell was sized for.

| bit | sized for (mV) | with junction areas (mV) |
|---|---|---|
| 5 | 96 | 82 |
| 4 | 48 | 42 |
| 3 | 24 | 21 |
| 2 | 12 | 4.9 |
| 1 | 6 | 2.4 |
| 0 | 3 | 1.1 |

Bits 2 to 0 together reach 8.4 mV against bit 3's 21 mV, so the threshold jumps by 12.75 mV at every change of bit 3 (9.75 mV at ss_cold, 16.1 mV at ff_hot). One of these jumps lies between codes 31 and 32, and the best code leaves -4.7 mV at tt with no mismatch. The trim range fell to 75.6 mV at tt and 67.3 mV at ss_cold. The reference gain fell from 0.93 to 0.85 of the signal pair's, so the threshold error at the ±120 mV taps before trim rose from 8.25 to 18.75 mV at tt. The decision time for 1 mV rose from 45 to 64 ps at tt and from 54 to 79 ps at ss_cold.

## 2. Fix

The trim was redrawn as a redundant trim with varactor bits and the reference pair went to 3 fins, as the note on the trim gaps at the bit-3 steps describes. The reference gain is 0.87 at ss_cold.
