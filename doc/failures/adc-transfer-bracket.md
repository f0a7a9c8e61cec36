# ADC: corner transfer bracketed by the nominal trim step

## 1. Cause

corner_transfer, which serves the ADC bench and the model stage, searched the mismatch-free comparator's thresholds at codes 0, 1, 2, 4, 8, 16 and 32 from a first bracket of ±40 mV about a nominal 3 mV a code. The model stage's searches on the outer taps took ±40 mV about a nominal reference gain. The trim is redundant and sub-binary, and its range shrinks with cold and with wire load, so at ss_cold with cwire 0.30 fF code 0 lay at -61.2 mV, 6.7 mV inside the bracket's upper edge of -54.5 mV. A corner whose range is 7 mV narrower would put code 0 outside and stop the model stage. On the present cells this run found code 0 inside its bracket, so the stop itself was not seen here.

## 2. Fix

Every code starts from the same bracket of ±160 mV about zero, which holds the trim's reach at every corner and wire load the comparator bench has mapped. The tap searches take the same half-width about their nominal prediction. Both searches run five rounds instead of four, so the last levels stay 0.31 mV apart (320 mV / 4⁵ against 80 mV / 4⁴). A threshold outside its bracket still fails by name. A test runs the real search against comparators whose code 0 lies at -61.2, -140 and +20 mV, and one at -165 mV that must fail.

The thresholds below come from adc.corner_transfer on a scratch folder (schematic, no mismatch, CORNER=ss_cold with SIGNOFF_CWIRE=3e-16, and CORNER=tt), before and after the change.

| codes searched | 0 | 1 | 2 | 4 | 8 | 16 | 32 |
|---|---|---|---|---|---|---|---|
| ss_cold, 0.30 fF, before (mV) | -61.219 | -57.906 | -55.219 | -50.156 | -49.094 | -30.406 | -1.781 |
| ss_cold, 0.30 fF, after (mV) | -61.406 | -57.969 | -55.156 | -50.156 | -49.219 | -30.469 | -1.719 |
| tt, 0.15 fF, before (mV) | -75.281 | -71.656 | -68.344 | -62.656 | -58.469 | -36.656 | -3.031 |
| tt, 0.15 fF, after (mV) | -75.469 | -71.406 | -68.281 | -62.656 | -58.281 | -36.719 | -2.969 |

Every searched threshold moved by 0.25 mV or less, inside the 0.31 mV bracket. A code built from several bits carries each of their errors, so code 63 moved by 1.44 mV at tt. That sum of errors comes from building the transfer out of single-bit steps and was in the former search too. The model stage's outer-tap thresholds at ss_cold with cwire 0.30 fF moved from -118.286 and +114.098 mV to -118.223 and +114.161 mV (lane.shared_comparator after static_run, no mismatch).

The whole model stage without mismatch then ran through at ss_cold with cwire 0.30 fF (python3 -m benches.lane --stage model --skip-long-run, CORNER=ss_cold, SIGNOFF_CWIRE=3e-16) to an eye of 2.0 LSB in 494 CPU s, on the shared machine.

Each search run costs 8.6 to 10.6 CPU s on the shared machine, so the fifth round adds about 10 CPU s to the transfer and 10 more to the tap searches. The no-mismatch model stage's comparator part went from 8 runs and 74 CPU s to 10 runs and 97 CPU s in the lane.shared_comparator runs at ss_cold above.
