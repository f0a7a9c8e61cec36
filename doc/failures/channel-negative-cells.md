# Channel: negative loss cells in the line fit

## 1. Cause

The first fit of the stripline's loss cells used plain least squares with six cells, their corners a factor of 4 apart from 100 MHz. Two cells came out negative (-2.4 ohm with -0.95 nH in the conductor set, -1.0 mS in the dielectric set). Neighbouring cells cancelled each other, so the fit was not passive and its values could not go into a netlist.

## 2. Fix

The fit in channel/design.py uses non-negative least squares with four cells, their corners a factor of 6 apart from 100 MHz to 21.6 GHz. Every cell value is positive, and the fit still follows the loss from 30 MHz to 40 GHz.
