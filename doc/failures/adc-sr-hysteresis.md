# ADC: SR latch load gave the comparator a memory

## 1. Cause

The first SR latch was a NAND pair driven directly by the latch outputs outl and outr. The charge that a NAND input draws during regeneration depends on the state the SR latch holds, so the previous decision loaded one side more than the other. A comparator held 2 mV on either side of its threshold repeated whichever decision it had made first, and the bracket search settled on the same threshold for codes 32 to 35 and 40.

## 2. Fix

An inverter buffers each latch output, and the SR latch is a NOR pair driven by the inverters. Both inverter outputs are low through reset whatever the stored state, so the latch outputs see the same load on both sides. The same test then follows the input in every cycle.
