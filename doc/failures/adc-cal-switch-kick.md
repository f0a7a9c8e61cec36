# ADC: cal switches too weak for the gate's kick

## 1. Cause

With the ladder's servo holding the two common modes within 1.8 mV, the ADC bench at tt (seeds 1 and 2, schematic) still left every trimmed threshold about 7 % short of its tap: +6 to +14 mV at comparator 0 and -8 to -11 mV at comparator 6, 14.46 mV at worst. In cal the signal pair's gates reached the taps through one-fin switches, in mission through two-fin switches from the summer's output. The cell's comment called the cal switches static, but the gates are not at rest during a decision: the falling tail and drains kick them through the pair's own capacitances, and behind the weaker switch the kick held on for longer. The gates sat at a different common mode in cal than in mission at the decision instant, so the trim carried the same error that a common-mode gap makes.

## 2. Fix

The cal switches have two fins, as the signal switches do, so a gate sees the same source in both modes. On the same two seeds the worst trimmed error fell to 3.06 mV and the decision error to 2.97 mV (`python3 -m benches.adc --corner tt --seeds 2`, 1 ps largest step).
