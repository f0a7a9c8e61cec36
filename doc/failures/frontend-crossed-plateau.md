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

## 2. Still open

Nothing was changed for this. Holding the plateau ratio needs gain stages whose gm follows their current, as at 0.31 µA a fin, and units degenerated far enough that gm Rd / 2 is large at the slow hot corner, each at a speed that keeps the low-pass pulse lined up with the peaking path's.
