# Front end: closed eye with slow hot devices and low resistors

## 1. Cause

The model stage at the crossing ss_hot_lv_rlow (ss devices, 0.665 V, 105 C, rfac 0.8, cfac 0.9) trained to pk_gain 0 and lf_gain 8, its start codes, and left an eye of -0.625 LSB with 495,441 errors in the 1,000,082 bits of the long run (run: make crossed). The training trace shows that pk_gain and lf_gain never moved, and the sequencer still ended in run. The same bench at the locked ss_hot (rfac 1.2, cfac 1.1) trains to pk_gain 4 with a 2 LSB eye.

The front end's gain falls faster with rfac than the ladder's taps do. Its currents come from iref and do not move with rfac, and the signal crosses two resistor loads in series, the summer's 155 ohm and its output stage's 500 ohm, each scaled by rfac, while the degeneration of the peaking pair takes back only part of it. The ladder's taps are one resistor string times a current, so they scale with rfac once. The ctle bench at the two conditions gives the figures below.

| figure | ss_hot (rfac 1.2) | ss_hot_lv_rlow (rfac 0.8) | ratio |
|---|---|---|---|
| peaking path gain at 1 MHz, pk_gain 0 | 0.272 | 0.139 | 0.51 |
| peaking path gain at 4 GHz, pk_gain 0 | 0.603 | 0.298 | 0.49 |
| peaking path gain at 4 GHz, pk_gain 7 | 1.614 | 0.817 | 0.51 |
| low-pass path gain, lf_gain 0 | 0.627 | 0.268 | 0.43 |
| outer ladder tap (model stage, mV) | 146.2 | 100.5 | 0.69 |

In LSB the signal at ss_hot_lv_rlow is therefore about 0.7 of that at ss_hot. At pk_gain 0 the outer level was 33.7 mV, at the inner tap of 33.5 mV, and the AGC, which steps only once the tap loops have acquired and lf_gain has arrived, never took a step. Scaled by the simulated pulses at pk_gain 7 (2.63 times those at pk_gain 0), the outer level could reach about 89 mV, still under the outer tap. The higher supply does not rescue it. At ss_hot_hv_rlow (0.735 V) the AGC ran to pk_gain 7, its top, with the outer level at 94.8 mV, and the eye is 1 LSB after 17,845 word clocks of training. At ss_cold_hv_rlow (the same passives at -20 C and 0.735 V) the AGC stopped at pk_gain 6 with a 2 LSB eye, so the slow hot devices are the margin that runs out.

## 2. Still open

Two changes are needed and neither is made here. The front end's swing must follow rfac once, as the ladder does: for example an output stage in ctle_sum whose gain is a ratio of resistors, which leaves the summer's load as the only rfac term, or a ladder current that follows the front end's. And the logic must not leave adaptation for run while the outer level sits below the inner taps: the AGC needs a way to step up that does not wait on loops which can't settle while the eye is closed.
