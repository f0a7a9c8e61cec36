# ADC: trim DAC blind to the input common mode

## 1. Cause

The first resistor DAC for trim bits 2 to 0 divided vdd alone: the auxiliary pair's gates sat at 0.67 vdd whatever the input's common mode, and the bits moved them apart by ratios of vdd. The pair's gain against the signal pair then followed the gap between the two common modes. At ss_hot the three bits summed to 26.9 mV at an input common mode of 0.39 V, 13.2 mV at 0.47 V and 6.8 mV at 0.56 V, while bit 3 stayed at 15.6 to 16.6 mV (comparator bench's threshold search, each bit set alone from code 0). At 0.56 V bit 4 would have exceeded bits 3 to 0 by 14.7 mV, a gap in the trim, and the ADC's common mode reaches 0.56 V at slow cold devices on the high supply with low resistors.

## 2. Fix

Each DAC node senses the input's common mode through 2.2 Mohm from vip and from vin, and the bits' resistors of 20, 36 and 64 Mohm move it by ratios of vdd, so the auxiliary pair's gates sit near the signal pair's. In a trial with steps about a tenth larger than the cell's, bits 2 to 0 summed 25.4 mV at 0.39 V at ss_hot and 25.4 mV at 0.47 V at tt. The threshold after a +20 mV decision and after a -20 mV decision agreed within 0.1 mV at tt and ss_hot, with and without the 2 fF filters, so the sensed nodes keep no memory of a decision. The sensing loads the summer's outputs by 2.2 Mohm a comparator, differentially, against their own 1 kohm.
