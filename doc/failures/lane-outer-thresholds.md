# Lane: errors at ss_hot from untrimmed outer thresholds

## 1. Cause

A lane run at ss_hot, on a front end that was still changing and with every trim at code 32, gave about 20 wrong codes in 160 and 12 PRBS errors in 99 checked bits. Fitting the captured comparator outputs against the ADC-input waveform at the model's phase put comparator 5 at about +122 mV against its tap at +97.5 mV, and the outer comparators at tt and ss_cold 10 to 45 mV outside their taps. The reference pair of adc_cmp has 0.93 of the signal pair's gain, so with cal_en low and no trim run each comparator decides away from its own tap, by more at the outer thresholds. The model uses the ladder's taps and did not see it.

## 2. Fix

The first lane sets every trim to code 31, the code nearest zero offset at tt, and runs on the final front end, whose outer level is lower. The run of signoff/lane.toml then gave no error at any corner. This is not yet the real fix: the reference gain error is removed only by the comparator trim in cal mode (rx_trim), and the model must take each comparator's own threshold from the adc bench. Both are pending.
