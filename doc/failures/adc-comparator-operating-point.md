# ADC: no operating point at -20 C with the super-low-threshold latch

## 1. Cause

With the latch pairs, set inverters and SR stage on super-low-threshold devices, three of the comparator bench's decks at ss_cold found no operating point: gmin stepping, source stepping and the transient start all failed and every node read nan, though the 1 Gohm shunt of every node was in place. The decks that failed held the outer-tap probes (vrp and vrn 120 mV apart). One such probe alone failed, and so did two of them on one clock buffer. The failure came and went with changes that leave the operating point itself alone: KLU passed one deck and failed another, and so did a start value for q and qb, lvt holding devices and lvt SR drivers. With the latch pairs on lvt devices, or with the 1-fin output resets at 2 fins, most of the decks passed. In reset the outputs are held only by the reset devices against the latch pairs, and when the homotopy pulls the integrating nodes down, the strong latch pairs take the outputs with them into a latched state.

## 2. Fix

The output resets have 2 fins, and the cell starts the operating point from its reset state with q = 0 (a .nodeset of the outputs, the integrating nodes, the set and drive nodes and q and qb). Every ss_cold deck that had failed then found its operating point. The reset at 2 fins costs about 2 ps of decision time in the deck of the note on the decision time.
