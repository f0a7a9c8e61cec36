# Channel: line ladder mismatched once the delay was taken out

## 1. Cause

The first ladder of the stripline had its own conductor cells in series (fitted to the skin loss) and dielectric cells in shunt (fitted to a constant loss tangent), with the delay moved to a lossless line. Only 24 to 64 ps of base L and C were left in the ladder, so the cells' low-frequency inductance (about 25 nH) and capacitance (about 5 pF) set its impedance, which no longer matched 50 ohm. A two-port calculation of the ladder gave a worst return loss of only 11 to 15 dB up to 20 GHz, and its loss at 4 GHz was 0.7 to 1.2 dB above the line it modelled.

## 2. Fix

Each shunt cell is now the dual of a series cell (R' = 50^2 / R, C' = L / 50^2), so the series impedance over the shunt admittance is 50^2 at every frequency. The ladder stays matched and its loss in nepers is Re Z / 50, which is what the cells are fitted to. The ngspice ac run of the line alone gives a return loss better than 30 dB up to 20 GHz.
