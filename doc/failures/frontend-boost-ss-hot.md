# Front end: peaking boost short at ss_hot

## 1. Cause

With Rs 9.6 k and Cs 11 fF a slice (zero at 1.5 GHz) the boost was 6.8 dB at
tt and 7.1 dB at ss_cold but 5.6 dB at ss_hot, where gm and the tails' output
resistance are lowest. A first attempt raised Rs to 13 k and cut Cs to 8.2 fF
to keep the same nominal zero, and the boost fell to 5.2 dB. The tails' output
resistance sits in parallel with Rs, so the effective degeneration grew little
while the smaller Cs moved the real zero up and bypassed less of it at 4 GHz.

## 2. Fix

Cs went up to 16 fF at Rs 9.6 k, which puts the zero near 1 GHz. A pk-only
sweep at ss_hot gave 7.0 dB worst over the pkg codes (8.0 dB with Rs 13 k and
Cs 16.4 fF, which was not taken because it lowers the dc gain that the AGC
codes were centred on).
