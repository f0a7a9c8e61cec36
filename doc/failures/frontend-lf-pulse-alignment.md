# Front end: gm-C low-pass pulse behind the peaking pulse

## 1. Cause

The first gm-C filter had its capacitor straight across the filter nodes, so the low-pass path was a clean integrator above its corner: -99 degrees at 1 GHz and -110 degrees at 2 GHz at the cell's output (fc 3, tt). The first lane's resistor-loaded filter reached only -75 degrees there, because its switched capacitors sat behind switch resistances that put a zero near 2 to 3 GHz. The later low-pass pulse moved its weight from cursor 1 into cursors 3 and 4: its cursor 3 grew from 0.4 to 0.9 times its cursor 2, against about 0.4 in the peaking path's pulse. At the cursor-2 null the residual ISI beyond cursor 1 was then 21.1 mV at tt, cursor 3 alone -10.4 mV, on the front end's linear (ac) response through the channel.

## 2. Fix

Rz in series with the filter capacitor puts a zero near 2.6 GHz. On the linear response at the null, 150 ohm left cursor 3 at -1.3 mV and 300 ohm at +2.4 mV at tt (filter capacitor 350 fF). The zero moves with rfac and cfac while the peaking path's pulse broadens at the hot, slow corner, so no single value serves every corner: at 330 ohm ss_hot kept +3.3 mV of cursor 3 against 0.7 mV at tt, at 220 ohm tt went to -1.7 mV against 1.1 mV at ss_hot. 270 ohm with the 225 fF capacitor was taken between them.
