# ADC: comparator decision slower than 60 ps

## 1. Cause

The comparator with varactor trim decided 1 mV in 74.6 to 102.6 ps at the slow corners, over input common modes of 0.35 to 0.62 V (comparator bench, schematic). A waveform of its decision deck at ss_hot, 0.41 V and code 32 split the 86 ps from ckc's 50 % point to q's as follows: the integrating nodes fell by 0.25 V at 22 ps, the latch outputs were 0.1 V apart at 53 ps and vdd/2 apart at 61 ps, the set inverters crossed at 64 ps, and q fell at 74 ps and rose at 86 ps. Three parts made it slow.

1. The 6-fin tail discharged integrating nodes that carried 15 and 19 fins of varactor gate.
2. The NOR SR latch raised q only after qb had fallen, through a stacked pull-up, 22 ps after the set inverter.
3. The latch outputs sank together to about 0.38 V before the lvt PMOS pair conducted, so regeneration started late.

## 2. Attempts

Each step below was added to the one before it on the same deck (ss_hot, 0.41 V, 1 mV either side of the code-32 threshold, seven comparators on one clock buffer). The time is the slower of the two polarities.

| step | q after ckc, 50 % to 50 % (ps) |
|---|---|
| cell as built | 86.0 |
| varactors removed, bits 2 to 0 on a one-fin auxiliary pair, tail 10 fins | 72.6 |
| each SR output driven from both sides at once, a minimum inverter pair holding the state | 62.1 |
| clk_buf's comparator driver 20 fins and input stage 6 fins, against 12 and 3 | 61.1 |
| tail 14 fins | 59.1 |
| output and integrating-node reset devices 1 fin, against 2 | 56.9 |
| latch PMOS 2 fins, against 3 | 55.5 |
| latch NMOS 5 fins, against 4 | 56.7, too little to keep |
| tail 18 fins, instead of the resets and the latch PMOS | 57.3, no gain over 14 fins kept |
| SR pull-up 6 fins, pull-down 4 and inverters 3, against 4, 3 and 2 | 57.3, slower: their gates load the set inverters |
| an NMOS from vdd to q on setl, to start q's rise one gate earlier | 57.1, no gain |
| latch pairs of super-low-threshold devices | 51.8 |
| set inverters and SR stage of the same devices | 48.2 |
| input side of the same devices | 45.9, not kept |

Bits 2 to 0 were first set from a DAC of vdd alone, which the note on the trim DAC's common mode describes. The integrating-node resets stayed at 2 fins, which gave 56.9 ps as 1 fin did. The input side stayed lvt, since the budget was met without it and its weights keep the ratio to the signal pair that the trim was sized on.

## 3. Fix

The cell as built has a 14-fin tail, no varactors, bits 2 to 0 on a one-fin auxiliary pair, 1-fin output resets, a 2-fin latch PMOS, super-low-threshold latch pairs, set inverters and SR stage, and each SR output driven from both sides. clk_buf's driver has 20 fins for the comparators' 140 fins of clock pin. The comparator bench's figures at every corner are in the datasheet, section 5.3.
