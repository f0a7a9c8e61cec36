# ADC: no operating point at -20 C with several comparators

## 1. Cause

At -20 C (ss_cold, and tt models at the same temperature) the operating point of a deck holding three or more adc_cmp instances failed. Gmin and source stepping both gave up, and every node of the deck read nan. One or two comparators converged, and removing any single section of the cell (trim, SR latch, bit inverters) did not help. At that temperature the off devices leak so little that the nodes behind them (the trim capacitors' switch nodes, the stack of an unselected weight, the tail in reset) are held only by gmin, and ngspice's default sparse solver loses them while stepping.

## 2. Fix

Every deck of the comparator benches sets `.option rshunt=1e9`, a 1 Gohm shunt from each node to ground. It draws under 1 nA a node, which leaves supply power and thresholds unchanged at the resolution of the benches. The KLU solver (`.option klu`) also converges the same deck without the shunt. A deck that holds these comparators at -20 C needs one of the two.
