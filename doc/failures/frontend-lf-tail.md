# Front end: tail beyond cursor 2 deaf to lf_gain

## 1. Cause

In the first lane the tail over cursors 3 to 10 hardly moved with lf_gain at ss_hot (+8.1, +7.2 and +6.2 mV at codes 1, 9 and 15). Pulses through the channel, taken apart by feeding the two paths separately, showed three parts.

1. The peaking path alone carries a cursor 3 of +6.5 mV at tt (pk_gain 2), the broad end of the channel's doubly differentiated pulse. Only the low-pass path can pull it down.
2. The low-pass path's own pulse has negative cursors 3 and 4 followed by a slow positive tail with the filter's time constant (about 1.3 ns at fc 2). Its sum beyond cursor 2 stays near zero, so more lf_gain moves cursors 3 and 4 down and the slow tail up by about the same amount, and the sum over a record of 36 UI barely follows the code.
3. The filter's input pair (6 fins, 120 uA, no degeneration) saturated on the pad's 150 mV peak. Its compressed current no longer summed to zero and the filter integrated the error into the slow tail: at tt and lf_gain 15 the transient pulse's tail from cursor 5 on was about 3.5 times the tail of the same circuit's linear (ac) response.

At ss_hot the whole path had lost 46 % of its tt gain per unit (first stage, second stage and transconductor all at constant current and 105 C), so the code range ended before cursor 2 reached zero and the tail stayed the peaking path's.

Headroom was checked at ss_hot and is not the cause: the filter's tail node stood at 0.14 V and its input pair had 0.26 V from drain to source.

## 2. Fix

The filter's input pair is degenerated (0.45 V across Rd at 60 uA) with its devices at 2.5 uA a fin, which lifts the sources for the tails. A pulse at full amplitude and one at a tenth, scaled up, then end in the same tail: from cursor 5 on the difference at the ADC input fell from +1.8 mV with Rd at 6 k to 0.0 mV with 8 k at tt, and stayed within 0.1 mV at ss_hot and ff_cold with 8 k. With the 7.5 k taken, for gain, it was +0.35 mV at tt (lf_gain 6) and +0.17 mV at ss_hot (lf_gain 12), but +1.6 mV at ss_cold (lf_gain 6): there the pair ran short of drain headroom on the pad's peak (0.665 V supply, vcm 0.61 V). The loads went from 48 fins a side at 1.25 uA a fin to 96 at half the density, whose lower vsg lifts the filter nodes, and the ss_cold figure fell to +0.43 mV. The lane's fc moves to code 3 (50 MHz): in the first lane's front end, with the null found on its linear (ac) response, the ISI beyond cursor 1 fell from 4.6 mV at fc 2 to 3.6 mV at fc 3 at tt, and from 5.0 to 3.4 mV at ff_hot. A zero near 2.6 GHz in the filter lines the low-pass pulse's cursors 3 and 4 up with the peaking path's. The gain that a unit gives still falls from cold to hot, and the lf_gain range is centred on the null with that spread. In the model stage of the lane bench, with 100-UI records, the residual ISI at the trained codes is 8.6 mV at tt (pk_gain 4, lf_gain 7), 5.4 mV at ss_cold and ss_hot, 4.7 mV at ff_cold and 3.8 mV at ff_hot, and at ss_hot the logic now finds the null at lf_gain 12. At tt cursor 2 is -1.5 mV, cursors 3 and 4 are -1.8 mV each and the slow tail beyond cursor 12 adds 2.0 mV, so the budget of 5 mV is still missed there. The lf_gain sweep at tt on the current cells (85-UI records) gave, at pk_gain 2 and the codes either side of the null, 5.08 and 5.44 mV at fc 3 against 6.14 and 5.61 mV at fc 2, and 5.41 and 6.88 mV at pk_gain 3 with fc 3, so a faster filter doesn't lower the floor. The residual ISI grows with the level that the AGC sets.

## 3. Still open

With the logic's codes the residual ISI in the model stage of the lane bench is 7.0 mV at tt, 6.3 at ss_hot, 5.4 at ss_cold, 4.7 at ff_cold and 3.8 at ff_hot. The cursors at the trained codes show why no single filter zero serves: cursor 3 is -1.5 mV at tt (pk_gain 3, lf_gain 6) but +3.65 mV at ss_hot (pk_gain 4, lf_gain 11) and -0.26 mV at ss_cold, so a zero that lifts tt's cursors 3 and 4 lifts ss_hot's cursor 3 further. Past cursor 12 the 50 MHz pole leaves a positive tail of 1.2 to 1.7 mV at every corner, a third of the budget before any cursor near the main one. The attempts so far are the filter's zero (150 to 330 ohm), its degeneration (6 to 8 kohm) and load density, fc 2 against fc 3, and the AGC's level, which moved tt from 8.6 to 7.0 mV.
