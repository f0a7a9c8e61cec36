# ADC: no operating point at -20 C with the super-low-threshold latch

## 1. Cause

With the latch pairs, set inverters and SR stage on super-low-threshold devices, the comparator bench at ss_cold stopped twice on a deck with no operating point: gmin stepping, source stepping and the transient start all failed and every node read nan, though the 1 Gohm shunt of every node was in place. Rerun alone up to their first time step, the three first-round decks at ss_cold showed how fragile the start was. KLU, and a start value for q and qb alone, each let one deck pass and another fail. lvt devices in the SR stage's holding pair or drivers did not help. lvt latch pairs let the deck pass that failed most readily, and 2-fin output resets let two of the three pass. A likely reason is that in reset the outputs are held only by the reset devices against the strong latch pairs, so when the homotopy pulls the integrating nodes down the latch pairs can take the outputs with them into a latched state.

## 2. Fix

The output resets have 2 fins, and the cell starts the operating point from its reset state with q = 0 (a .nodeset of the outputs, the integrating nodes, the set and drive nodes and q and qb). All three decks then found their operating point. The reset at 2 fins costs about 2 ps of decision time in the deck of the note on the decision time.
