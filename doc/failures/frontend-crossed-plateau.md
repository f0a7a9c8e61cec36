# Front end: low-pass plateau gain over rfac on the final sizes

## 1. Cause

The crossed bench (python3 -m benches.crossed gain, ss devices, 105 C, 0.665 V, top codes, schematic) gives the front end's gain in LSB on the low-frequency plateau at 0.785 of its value at rfac 1.0 with rfac 0.8 and cfac 0.9, and 1.160 with rfac 1.2 and cfac 1.1, against 0.85 to 1.15. The 4 GHz ratios stay inside at 0.941 and 1.046. The low-pass path lost its tracking when its gain stages moved from 0.31 to 0.62 µA a fin and its transconductor's units from Rd 10 kΩ to 5 kΩ (0.938 and 1.050 on this bench before, in the note "Front end: low-pass gain over rfac with a 1/R-tracking current"). At those sizes neither the stages' gain nor the units' follows the ratio of their resistors.

An ac run of the low-pass path alone, peaking inputs at vcm, on the same devices and codes shows where the ratio is lost. The table below gives each node's gain from the pads at 2 MHz, at rfac 0.8 over rfac 1.0. The ladder's LSB falls to 0.821 over the same spread.

| node | gain at rfac 1.0 (V/V) | rfac 0.8 over 1.0 | rfac 1.2 over 1.0 |
|---|---|---|---|
| filter nodes | 1.37 | 1.035 | 0.962 |
| first gain stage | 4.13 | 0.972 | 1.000 |
| second gain stage | 12.4 | 0.912 | 1.039 |
| filter output lpp, lpn | 53.5 | 0.860 | 1.077 |
| summing node | 18.7 | 0.784 | 1.153 |
| ADC input | 34.6 | 0.600 | 1.405 |

Each of the three gain stages loses about 6 % at rfac 0.8 and the transconductor another 9 %, so the summing node falls to 0.78 where the LSB's share of the spread would leave it at 1.0. The output stage then scales with rfac as the ladder does.

## 2. Attempts

Each attempt below ran on the crossed bench's deck at ss devices, 105 C and 0.665 V with the top codes (schematic), with the transconductor's gates also written out. Attempt 6 was rerun on the bench itself (python3 -m benches.crossed gain, 27 CPU s) and gave the same ratios. The ratios are the plateau and 4 GHz gains in LSB at rfac 0.8 and 1.2 over rfac 1.0. The plateau gain is the one at rfac 1.0 (today 936 LSB per volt), and the lag is the low-pass path's extra phase at 1 GHz at tt, taken at the transconductor's gates against today's cells.

| attempt | plateau 0.8 | plateau 1.2 | 4 GHz 0.8 | 4 GHz 1.2 | other figures |
|---|---|---|---|---|---|
| 1. units at twice the fins (2.5 µA a fin), Rd 7.5 kΩ a unit | 0.827 | 1.121 | 0.929 | 1.051 | plateau 962, lag 2.8°, 4 GHz gain at rfac 1.0 down 3 % from the larger drains on the summing node |
| 2. as 1, gain stages at 64 fins (0.31 µA a fin) | 0.917 | 1.052 | 0.870 | 1.077 | plateau 1454, lag 18.2° |
| 3. as 2, first two stages' loads 4.5 kΩ | 0.918 | 1.052 | 0.896 | 1.063 | plateau 1013, lag 13.5° |
| 4. as 3, Rz 100 Ω | 0.918 | 1.052 | 0.910 | 1.058 | plateau 1013, lag 4.8° |
| 5. units as today with Rd 10 kΩ, stages at 64 fins on 5.5 kΩ, Rz 100 Ω | 0.912 | 1.055 | 0.904 | 1.064 | plateau 1108, lag 6.2° |
| 6. as 5 with Rz 135 Ω | 0.912 | 1.055 | 0.914 | 1.060 | plateau 1108, lag 1.3° (2.4° at 2 GHz) |
| 7. as 5 with Rz 45 Ω, today's value | 0.912 | 1.055 | 0.891 | 1.068 | plateau 1108, lag 14.9° (23.5° at 2 GHz) |

The gain stages at 0.31 µA a fin follow their current with the 0.84 power at ss and 105 C, against about 0.7 at 0.62 µA. A unit's gm at 5 µA a fin follows only the cube root of its current there, so only a larger gm Rd / 2 brings its gain near 2 / Rd: 1.4 at tt with Rd 10 kΩ against 0.7 with 5 kΩ. Halving the units' density (attempt 1) tracked as well but put twice the drain fins on the summing node. The larger stage pairs slow the low-pass path, and a filter zero moved from near 5.7 GHz to near 2 GHz takes that lag back at 0.5 to 2 GHz.

Attempts 6 and 7 hold the ratios and went on to the block benches. On attempt 6 the ctle bench at ss_hot (make ctle CORNER=ss_hot, schematic, 708 CPU s against 644) kept every row, with the boost at 6.76 dB, 15 rising lf_gain steps and no reversal over 29.46 dB, peaking compression of 2.85 %, the offset-cal leak at 0.002 mV and the summing node's margin at 69.6 mV. The model stage at tt (make model CORNER=tt, model on schematic block simulations, 782 CPU s) trained to pk_gain 3 and lf_gain 8 in 9,141 words with a 2 LSB eye and no error in 1,000,062 bits, but the residual ISI rose from 5.27 to 7.24 mV, the noise gain from 1.36 to 1.64 and the tail T from 27.2 to 32.4 mV. The zero near 2 GHz triples the filter nodes' impedance above it, so the three stages likely carry more of the filter's own noise into the band. No run separated that cause. On attempt 7 the model stage at tt ended training in adapt_fail after 19,985 words.

## 3. Still open

The cells stay as they were, and the plateau ratios stay at 0.785 and 1.160. The best figures that hold the rows, 0.912 and 1.055, cost the model stage at tt its residual ISI and noise gain or its training. A fix needs gain stages that follow their current at the speed of today's 32-fin pairs, for example fewer stages of more gain each at 0.31 µA a fin, or a lag taken back without raising the filter's impedance at high frequencies. The units at Rd 10 kΩ track without changing the summing node and can go with either.
