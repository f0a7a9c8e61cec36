# Front end: offset-cal short let live data through

## 1. Cause

The offset-cal short sat across the pads, a 64-fin PMOS and a 16-fin NMOS of
132 to 161 ohm, and the CTLE inputs hung on the pads. Against the channel's
100-ohm source the pads kept about 75 % of a live module's signal. With the
bench transmitter sending PRBS7 and zero_en high, the ADC input moved by
94.9 mV at ss_hot, against 115.6 mV with zero_en low (ctle bench, zero runs,
old cell), so comparator 3's balance during offset cal followed the data.

## 2. Fix

rx_term now sits between the pads and the CTLE inputs. The pads stay
terminated in every mode, and two 64-fin PMOS switches gated by zero_en carry
them to the CTLE inputs in mission mode. In offset cal the switches open, a
64-fin PMOS shorts the CTLE inputs together and two 8-fin PMOS hold them at
vcm. An off switch passes about 0.1 aF a fin at 4 GHz, so what still leaks
is its subthreshold current into the short: 0.004 mV at ss_hot in the same
run.

The switches add about 0.12 fF a fin to each pad. At ss_hot a pad measured
172.6 fF at 4 GHz with the old short, 188.2 fF with 128-fin switches and 180.3
fF with 64-fin ones (pad_cap_ff), so the smaller switch was taken. Its 165 to
210 ohm and the CTLE inputs put a pole near 70 GHz. At ss_hot the boost moved
from 6.74 to 6.78 dB and the peaking compression from 3.60 to 3.86 % (3.74 %
with the 128-fin switches).
