# Model: the tenth-amplitude record refused for the front end's even-order product

## 1. Cause

With the lane seed's mismatch on, the model stage's record rule refused the tenth-amplitude pulse at ss_cold and at tt. Its cursors summed to +0.556 mV and +0.223 mV with the remainder against the rule's 0.1 mV. Both figures come from record_check at the start codes after static_run, with the seed-1 include from mismatch.lane_include (schematic block simulations, CORNER=ss_cold and tt). Past its main lobe the record held a slow tail of 2 to 4 µV that faded with a time constant of about 130 UI.

Each candidate cause was run against that record at ss_cold, seed 1. The results are given below.

| run | cursor sum of the record, no remainder (mV) |
|---|---|
| rise pulse, a single 1 in 0s, as the rule took it | +0.233 |
| fall pulse, a single 0 in 1s | +0.443 |
| half their sum, the even part | +0.338 |
| half their difference, the odd part | -0.105 |
| the same deck with the transmitter at zero, the drift alone | -0.011 |
| rise pulse with its tail run at a largest step of 5 ps, not 15 ps | +0.198 |
| rise pulse at 0.05, 0.1 and 0.2 of the bench amplitude | +0.065, +0.233, +0.827 |

The pulse runs' background equals the static run's ADC-input offset (-4.958 mV), so the nodesets and the draw give the pulse decks the static run's operating point, and a run with no pulse barely drifts. The sum grows near the square of the amplitude and keeps its sign for both polarities. It is the front end's even-order product of the pulse, which arises behind the channel's dc block and passes the low-pass path as a slow tail. With the draw, vcm falls from 0.473 to 0.423 V at ss_cold, the low-pass pair's tail node from 0.209 to 0.158 V and the lf_gain stage's tail nodes from 0.130 to 0.076 to 0.080 V, so those stages stand off their balance. Without mismatch the even part sums to +0.007 mV at ss_cold.

## 2. Fix

record_check runs the tenth-amplitude pulse in both polarities, two runs at once, and judges the record rule on half their difference, the linear pulse. That part keeps none of the even-order product and none of any drift common to both runs. Half their sum is printed as small_even_mv. The rule and its limits are unchanged. A test feeds record_check a dc-free pulse with a 2 µV even tail that the rise alone fails.

The committed record_check gave the sums below (record_check after static_run at the start codes, schematic, with and without the seed-1 include). The rise-alone column is the former rule on the rise pulse of the same decks.

| corner, mismatch | rise alone (mV) | odd part (mV) | last cursor (µV) | even part (mV) |
|---|---|---|---|---|
| ss_cold, seed 1 | +0.556, refused | -0.082 | 0.09 | +0.338 |
| tt, seed 1 | +0.223, refused | +0.004 | 0.47 | +0.150 |
| ss_cold, none | +0.074 | +0.034 | 0.27 | +0.007 |
| tt, none | +0.018 | +0.023 | 0.39 | -0.002 |

The whole model stage then ran through at ss_cold with seed 1 (python3 -m benches.lane --stage model --mismatch 1 --skip-long-run, CORNER=ss_cold) and printed the same small_sum_mv, small_last_uv and small_even_mv. It trained to an eye of 1.06 LSB, which this fix does not address.

The second pulse doubles the record check's CPU: both polarities took 59 CPU s at ss_cold and 68 at tt, where the rise alone had taken about 23 at ss_cold. The operating point's move with the draw, and the even-order product it brings at the bench amplitude, are left to the front end.
