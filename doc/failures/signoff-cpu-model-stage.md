# Sign-off: the whole run over 200 CPU minutes on the 1/R-tracking front end

## 1. Cause

The clean-clone .ci/run of the present cells took 18,759 CPU s (313 CPU minutes) against the 200 that a two-core machine allows, where the run before the 1/R-tracking front end and the faster comparator took about 153. It ran on 8 cores beside three crossed runs. The model stage cost 650 to 1,150 CPU s a corner there, against 358 to 492 on the earlier front end, and it ran three times a corner: in the model bench, in the lane bench before its transient, and in the fault lf_bit_order, whose row eye_equalised reran the model bench at all five corners (4,727 CPU s). The fault ctle_degeneration reran the whole ctle bench with its transients at two corners (1,559 CPU s). Quiet single runs later gave 465 to 546 CPU s for the model stage, so much of the rise came from the shared machine.

## 2. Fix

The ctle bench is split into an ac part (low-pass gain and corner, peaking boost, operating point, start-up, summing-node margin) and a transient part (compression, the offset-cal zero and the lf_gain step). Both circuit faults now rerun the ac part alone. lf_gain's bits wired in reverse are caught by the row lf_gain_monotonic, which the fault turns with 7 reversals in 8 steps at ss_hot, and no longer by the model's eye. The lane bench leaves the tenth-amplitude record rule to the model bench.

Two cheaper model stages were tried and not taken. A largest step of 30 ps in the pulse's tail cut its CPU by 40 % but left an offset of 3 µV at the seam, about 0.2 mV in a sum over 100 cursors. The fine part of the pulse at 8 ps moved cursor 1 by 0.16 mV.

`make cpu-time` runs the whole sign-off pinned to two cores. On a clean clone of the split benches it took 8,332 CPU s (139 CPU minutes) and 4,192 s wall. The later clean-clone .ci/run pinned to two cores, with the new loops and their fault, took 6,034 CPU s (101 CPU minutes) and 3,112 s wall, with the benches' CPU in the datasheet's section 11.
