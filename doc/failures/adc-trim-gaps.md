# ADC: trim gaps at the bit-3 steps

## 1. Cause

The binary trim of adc_cmp steered reference weights for bits 5 to 3 and grounded capacitors of 0.095, 0.062 and 0.04 fF on the integrating nodes for bits 2 to 0. A capacitor's switch, when off, left it in series with the switch junction and the wire load of the node between them, so each capacitor was smaller than one wire load and moved the threshold only by what the series path left of it. Bits 2 to 0 gave 1.1 to 4.9 mV at tt against 21 mV for bit 3, and the threshold jumped by 9.75 to 16.1 mV at every change of bit 3 over the corners. With the wire loads doubled, the lower bits summed to about 13 mV against bit 3's 24 mV. A binary trim has no margin for weights that drift apart: any bit heavier than the lower bits' sum plus bit 0 leaves a gap, and the capacitor steps and the current steps drift apart over the corners by a factor of two.

## 2. Fix

The trim is redundant. Bits 5 to 3 still steer reference weights (4, 2 and 1 fins, each with a switch of its own size or smaller), and bits 2 to 0 are NMOS varactors of 4 to 6 fins on the integrating nodes, their source and drain driven by the static bit lines, so no wire load sits in series with a trim element. Bits 1 and 0 are the difference between two varactors of at least 4 fins, and an 11-fin varactor on dl balances the mean load of those on dr. The weights are sub-binary and sized against ss_cold, where the varactor steps are smallest against the current steps. The reference pair went from 2 to 3 fins, because the weaker switches had lowered the reference gain to 0.68.

The comparator bench (no mismatch) then gives the largest gap between the 64 reachable thresholds below. Each threshold is known to within 0.5 mV, so a gap to within 1 mV.

| corner | gap, cwire 0.15 fF (mV) | gap, cwire 0.30 fF (mV) | range, cwire 0.15 fF (mV) |
|---|---|---|---|
| tt | 3.25 | 3.63 | 62.94 |
| ss_hot | 5.13 | 6.63 | 65.31 |
| ss_cold | 4.37 | 5.25 | 55.44 |
| ff_cold | 4.75 | not run | 58.94 |
| ff_hot | 4.50 | 4.75 | 70.81 |

The condition on the weights holds at tt, ff_cold and ff_hot. At ss_cold and ss_hot bit 4 exceeds the lower bits' sum plus bit 0 by 1.5 and 2.2 mV (3.2 and 4.3 mV with the wire loads doubled), because the varactor steps there are smallest against the current steps. That excess is the 6.63 mV gap at ss_hot with cwire 0.30 fF, which is still open. Bit 4 cannot shrink without shrinking the range, which at ss_cold is already 4.46 sigma of the raw offset. On the simulated maps the search ends at most 3.3 mV from the balance.
