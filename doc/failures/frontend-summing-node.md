# Front end: peaking gain lost on the summing node

## 1. Cause

The first summer put everything on one node: a 320-ohm load, PMOS bleed
sources, the offset DAC's switches, both paths' drains and the comparators.
At tt the peaking path reached only 0.85 at 4 GHz (code 4) against the 2.5
the channel needs, and its boost was 2.7 dB. Two effects were found with an
injected-current sweep of the node and a sweep with the node ac-shorted:

1. The node's impedance was 146 ohm, not 320. ASAP7 devices at l = 20n have
   an intrinsic gain of only 4 to 6, so every current source on the node (bleed,
   DAC, low-pass transconductor) shunted the load.
2. The peaking tails sat at 0.12 V, where their output resistance (6 k for 18
   fins) shunts Rs / 2 and takes most of the degeneration, and with it the
   boost.

## 2. Fix

The offset DAC moved behind an ac-coupled (0.8 MHz) pseudo-differential
output stage in ctle_sum, whose devices are mirrors of nb and whose load also
sets the ADC's common mode. The termination common mode was raised to a
replica of the peaking device on 0.18 V, where the tails reach 15 k. The
peaking gain at 4 GHz then rose to 2.9 and the boost to 7.3 dB at tt, which
proved to be more gain than the channel needs (135 mV main cursor against
60 mV). The PMOS bleed was then removed and the summing load lowered to
155 ohm, which also halves the summing node's swing and with it the
compression of the peaking pairs.
