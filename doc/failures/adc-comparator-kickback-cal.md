# ADC: kickback in cal over 2 mV at ff_cold on the faster comparator

## 1. Cause

On the comparator with the 14-fin tail, the auxiliary-pair trim and the super-low-threshold latch, the kickback bench at ff_cold (`make kickback CORNER=ff_cold`, schematic, trim 32, no mismatch) moved a tap pair by 2.27 mV in cal against the 2 mV budget, and by 1.40 mV in mission. The other four locked corners gave 0.55 to 1.67 mV in either mode (comparator bench). The move grows in proportion to |k - 3|, from the middle pair (0.04 mV in cal) to the outer pairs (2.23 and 2.27 mV).

When the clocks start, the comparators draw their gates' charge from every tap, and in cal both input pairs of all fourteen sit on the taps. In the bench's cal deck at ff_cold, rerun with each tap's voltage saved, the strings' common mode fell by about 4 mV and recovered over about a nanosecond. The common part of the kick then moves each pair's difference in two ways, both through the unequal resistances above refp[k] and refn[k]. Directly, the tap lower in its string recovers later. Through the servo, which lowers the sinks' current to lift the common mode, every pair's difference changes by the current's change times the resistance between the two taps. A scratch copy of the ladder with 1 µF on the sinks' gate, which holds the servo still for the bench's nanosecond, left 0.94 mV of the opposite sign on the outer pairs, so the servo's part is about 3 mV and the direct part cancels a third of it.

## 2. Attempts

The table gives each change tried in the same bench at ff_cold, on a scratch copy of the cell unless said otherwise. The tap capacitors are the ladder's Cdp and Cdn, the Miller capacitor its Ccm.

| change | mission (mV) | cal (mV) |
|---|---|---|
| cell as built, tail 14 fins, 100 fF × cfac on every tap | 1.40 | 2.27 |
| tail 10 fins | 1.38 | 2.22 |
| 150 fF × cfac on the outer pairs alone, refp0, refn0, refp6 and refn6 | 1.30 | 2.001 |
| Miller capacitor of 2 pF × cfac in place of 1 pF | 1.39 | 2.25 |
| 100 fF × cfac a tap, the servo on a 64-fin PMOS from vdd to the strings' shared top, 310 Ω × rfac from there to each string, the sinks on ib | 0.68 | 1.21 |
| 150 fF × cfac on every tap, in the cell (`make kickback CORNER=ff_cold`) | 1.21 | 1.76 |

The tail's size barely moves the kick. Capacitance on the outer pairs alone leaves the common mode of the inner taps to carry the kick into the servo, and still misses the budget. A larger Miller capacitor barely slows the servo at these speeds, probably because above 1/(2π × 10 kΩ × 1 pF), about 16 MHz, it is a short and the 10 kΩ in series with it sets the coupling of the two stages.

The fifth row moves the servo's correction from the strings' current to their shared top, so that it lifts every tap alike and the pairs' differences follow the sinks' mirrored current alone. It removes the servo's part of the move, and with seed 3's mismatch it gave 0.97 mV in mission and 1.35 mV in cal. Its servo is slower and weaker, though. On the same scratch copy the step of the datasheet's section 4.5 left up to 3.75 mV 2 ns after it, the two common modes differed by up to 6.5 mV at ss devices, 0.665 V, 105 °C and rfac 0.8 (`make servo-step` and `make common-mode`), and the LSB would follow the ib mirror instead of the summer's drop. With 510 Ω from the top the servo ran out of range, and the common modes differed by up to 32 mV. It was not taken.

## 3. Fix

Every tap carries 150 fF × cfac to vss, which lowers the common-mode kick and with it both parts of the move. It meets the budget at ff_cold (last row above) and at the other four locked corners (datasheet, section 4.5). A tap's time constant with the resistance above it grows by half, to about one 250 ps cycle of a phase at rfac 1.2 and cfac 1.1, and the servo's step settles as before (`make servo-step`, same section).

With mismatch the margin is thin: at ff_cold seed 3 moves a pair by more than 2 mV in cal (datasheet, section 4.5), against 3.32 mV with 100 fF a tap, and the miss stands in the pending list.
