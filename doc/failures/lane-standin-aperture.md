# Lane: stand-in comparator sampled over the whole evaluate phase

## 1. Cause

The first behavioural comparator of the stand-in lane took the input current into its decision node for as long as its clock was high. A code near a threshold regenerated slowly, so the node kept integrating the input while the next bit arrived, and the captured codes were a smoothed copy of the ADC input (7 read as 6, 0 as 1). The stand-in lane made 21 errors in 127 bits, and the logic's PRBS checker never locked, while the ADC-input eye at the same phase was 131 mV.

## 2. Fix

The stand-in takes the input only during a window of about 4 ps after its clock rises (the clock against a copy delayed by a 5 ps RC), then regenerates from the stored imbalance. Its codes now equal the ADC input quantised at the sampling instants, and the stand-in lane runs error-free with the checker locked.
