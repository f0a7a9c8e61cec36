# ADC: trim decisions taken before the trim DAC settles

## 1. Cause

Trim bits 2 to 0 of adc_cmp set the gates of the auxiliary pair from a static resistor DAC, about 1 Mohm against 2 fF, a time constant near 2 ns. A code that moves those bits takes some 40 cycles of the 4 GHz phase clock to settle within 1 %. The ADC bench took one decision a trim step, as its plan of 7 cycles in cal asked, and the bisection that preceded it switched between candidate codes inside mission. Both read thresholds while the DAC still moved.

A short run of the ADC rig without mismatch at tt showed it (both slices, comparator 3, thresholds from the latch readout). At code 32, settled by the operating point, the threshold was -3.00 mV. Set to code 39, it read 3.58 mV at once and 21.33 mV after 40 cycles, against a transfer step of 24.3 mV. Back at code 32 after 40 cycles it read -3.13 mV.

With no mismatch at all, the one-decision trim left comparators at codes 31 and 39, seven codes from the balance, and mission errors of 2.4 to 17.2 mV. Errors were large on codes with bits 2 to 0 set and small on codes with them clear. Zero drive current during cal left them as they were (16.9 mV worst), so the drive is not the cause.

The logic waits 16 words, 256 cycles, before it votes on a trim step (rx_trim), so the lane's own trim is not affected. Only the benches' shortcut is.

## 2. Fix

The ADC bench holds each trim decision that moves bits 2 to 0 of any comparator for 40 cycles first, and holds the kept codes as long before mission (SETTLE_CYCLES). A seed then costs 229 to 235 cycles and 700 to 766 CPU s at tt, five seeds at once on the shared machine, against the plan's 80, and gives a worst trimmed error of 11.30 mV over ten seeds (make adc-bench CORNER=tt). So the bench stays outside the sign-off run, and the rows adc_offset_trimmed and adc_seeds stand in the pending list with these figures. A comparator 0 search then also needed the drive's map taken afresh before mission, since over the long trim the summer's ac coupling drifts the levels of the first cycles' currents, and up to 16 decisions.

The model and lane benches characterise the lane seed's comparators at the start code, which the operating point leaves settled, so no code moves. Each comparator's own threshold there, with the corner's mismatch-free transfer for the other codes, goes into the plant.

A trim DAC that settles within a cycle would let the bench keep its 7 cycles. That is a change of the comparator, not of the bench.
