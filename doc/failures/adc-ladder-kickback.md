# ADC: undecoupled ladder taps carried the comparators' kickback

## 1. Cause

The ladder taps had only the comparators' gates and their wire loads on them, so the charge that each clock edge pulls through the reference devices moved a tap by the current times its 0.7 to 1.3 k. The kickback bench (both slices clocked through clk_buf at 4 GHz, driven from the summer's output stage with every comparator flipping at every decision) measured the moves below at the decision instants. In mission the inputs at ±230 mV steer each comparator hard to one side, so its integrating nodes fall at different rates and the reference devices carry that difference onto refp[k] and refn[k]. Even the middle pair, with equal resistance on both sides, moved by 10.7 mV at tt. In cal the signal pair sits on the taps and the comparators are near balance, so the kick is mostly common and the unequal resistance above refp[k] and refn[k] turns it into a difference, largest on the outer pairs.

The table gives the largest move of a tap pair's difference over both slices' decisions, trim code 32, no mismatch.

| corner | mission | cal |
|---|---|---|
| tt | 11.95 mV | 2.12 mV |
| ss_cold | 13.31 mV | 1.73 mV |
| ff_hot | 12.02 mV | 3.19 mV |

## 2. Fix

Every tap has 100 fF × cfac to vss. A capacitor across each pair alone (100 fF) left 1.16 mV in mission and 2.06 mV in cal at tt, because the common kick then still meets unequal resistances. Capacitors to vss take both parts, and the move falls as 1/C (1.14, 0.59 and 0.29 mV in mission at 50, 100 and 200 fF at tt). At 100 fF the same bench gives the figures below, inside the 2 mV budget at the decision instant; with seed 1's mismatch ff_hot gives 0.86 and 1.09 mV.

| corner | mission | cal |
|---|---|---|
| tt | 0.59 mV | 0.70 mV |
| ss_cold | 0.48 mV | 0.49 mV |
| ff_hot | 0.84 mV | 1.10 mV |
