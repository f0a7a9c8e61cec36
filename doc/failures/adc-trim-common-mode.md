# ADC: comparator trim lost between cal and mission common modes

## 1. Cause

The ADC bench trims the fourteen comparators by the logic's rule in cal mode and then searches each one's threshold in mission mode, driven from the summer's output stage with the real ladder. On seed 1 at tt the trimmed thresholds missed their taps by +27 mV at comparator 0 and -30 mV at comparator 6, and by about a fifth of the tap at every comparator, in both slices. The ADC input's common mode sat at 0.483 V and the ladder's midpoint at 0.466 V. In cal both input pairs of a comparator sit at the ladder's common mode, so the trim nulls the offset and the reference-pair gain error there, but in mission the signal pair sits 17 mV higher.

The signal pair (6 fins) and the reference side (2 fins and the bit-5 to bit-3 weights) share one tail node, and the signal pair sets its voltage. A higher signal common mode lifts the tail, takes gate drive from the reference devices and lowers the reference side's gain, which moves every threshold in proportion to its tap. One mismatch-free comparator at code 32 on ideal sources, with the reference pair at 0.466 V, gave the thresholds below.

| tap (mV) | signal pair at 0.466 V | at 0.483 V | at 0.500 V |
|---|---|---|---|
| -138 | -110.8 mV | -94.7 mV | -81.2 mV |
| 0 | 5.8 mV | 4.4 mV | |
| +142 | 128.4 mV | 108.6 mV | |

The outer thresholds move by about 1 mV for each mV between the two common modes. The seeds of the bench follow the same rule: seed 3, with the input 33.5 mV above the ladder, left comparator 6 of slice 1 at -41.2 mV, and seed 4, with the input 30.3 mV below it, left the same comparator at +30.6 mV. Without mismatch the gap is -7 mV at tt (section 4.6 of the datasheet), and the seed's draw on the bias mirrors, which set the summer's 0.4 mA and the ladder's 0.2 mA separately, took it to +17 mV.

## 2. Fix

The ladder's sinks now take their gate from a two-stage servo that holds the strings' midpoint on the ADC input's common mode, sensed by two 50 kΩ resistors from the summer's outputs. Without mismatch the two common modes agree within 2 mV at every locked and crossed corner (`make common-mode`), and over seeds 1 to 10 at tt within 4.20 mV, the servo's own offset (`make adc-bench`, common_gap_mv). On seeds 1 and 2 at tt the worst trimmed error fell from 59.85 to 14.46 mV, and the rest came from the cal switches (see the note on them).
