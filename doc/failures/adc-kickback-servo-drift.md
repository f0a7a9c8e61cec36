# ADC: kickback bench read the ladder servo's drift as kickback

## 1. Cause

The kickback bench took each tap pair's quiet value once, at the first bench clock edge, and read the move at every later decision instant against it. After the ladder gained its common-mode servo the bench gave 4.71 mV in mission and 3.52 mV in cal at ff_hot, against the 2 mV budget. The stimulus starts at 20 ps and lowers the ADC input's common mode by about 9 mV within 80 ps (0.529 to 0.520 V). The servo follows with more string current, which widens the outer tap pair from -112.6 mV to -118.0 mV by 480 ps and lets it back to -115.4 mV by 950 ps. The same deck with both bench clocks held low drifts the same way (-117.4 mV at 480 ps), so the move came from the stimulus and the servo and not from the comparators, and the earlier cell gave the same drift in the same deck.

## 2. Fix

The bench runs each mode twice, with the clocks running and with both held low, and a move is the difference between the two decks' tap pairs at each decision instant. The kickback figures in the datasheet come from this bench.
