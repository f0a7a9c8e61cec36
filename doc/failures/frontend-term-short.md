# Front end: input short without a supply

## 1. Cause

rx_term has no vdd port. An NMOS short across the pads, gated by zero_en,
sees only vdd - vcm (0.1 to 0.15 V) of gate drive at the slow corners, which
leaves it tens of kilohms wide and useless against the 100-ohm termination.

## 2. Fix

A 64-fin PMOS carries the short. Its gate comes from an inverter supplied from
vcm, so zero_en high gives the PMOS the full vcm as gate drive and zero_en low
turns it off with zero gate drive. The inverter draws leakage only, which the
vcm bias can supply. A 16-fin NMOS in parallel helps at the fast corners.
