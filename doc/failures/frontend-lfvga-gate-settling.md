# Front end: lf_gain units switched through their gates

## 1. Cause

Each switched group of ctle_lfvga had its own coupling capacitor and bias resistor, and a code change moved the group's gate between vss and nb through the resistor. A one-unit group settled with 1.6 Mohm x 100 fF = 160 ns, longer than one lf_gain update of the logic (256 words, 512 ns, is the fastest it may update). A group that was off also held its coupling capacitor's far end at vss through a one-fin switch, so the filter's output saw a load that changed with the code: at code 0 every switched capacitor (1.5 pF a side) hung on it, at code 15 none.

## 2. Fix

All units share one pair of gates, ac-coupled and biased at every code, and a code change steers currents instead. Each unit's drain reaches the summing node through a cascode on its own side; a unit that is off also opens a switch of the cascode's size to the other side, so its current splits evenly between sump and sumn and its signal cancels. No gate moves and the summing node keeps its current. The CTLE bench steps lf_gain from 7 to 8, where every bit toggles, and prints the settling of the units' drain nodes and the largest move of the shared gates (lf_settle_ns, lf_gate_step_mv).
