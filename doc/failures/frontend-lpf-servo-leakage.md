# Front end: filter's servo node pulled down by gate leakage

## 1. Cause

The filter's PMOS loads are diodes at dc through a servo: the gates of the loads that fc leaves as current sources sit on a node q, fed from the filter node through a resistor and held at ac ground by a capacitor. The first servo used 8 Mohm and 200 fF. The ASAP7 cards model gate tunnelling, and the leakage of the 45 load fins on q, a few nA, dropped about 50 mV across the resistor at every corner that was checked (tt, ss_cold, ss_hot). The loads on q then drew most of the current and the three diode fins at fc 3 carried 1.2 uA instead of about 3.6 uA (tt). At ss_cold the fc 3 corner fell to 28 MHz while fc 0 stayed at 348 MHz. The same deck's operating point failed at ss_cold after the step from fc 0 to fc 1, with every node at NaN.

## 2. Fix

The servo is 200 kohm with 4 pF (0.8 us instead of 1.6 us; its 200 kHz corner stays far below the band), so the same leakage drops about 1 mV across it. With the loads at 96 fins a side, the corners at ss_cold are 361, 184, 88 and 42 MHz for fc 0 to 3 (CTLE bench, schematic). The CTLE bench's decks carry a 1 Gohm shunt on every node, as the lane and ADC benches do, and the operating point converges at ss_cold.
