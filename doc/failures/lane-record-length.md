# Lane bench: pulse records too short for the 50 MHz filter

## 1. Cause

The model stage's pulse records ran 60 UI past the pulsed bit, sized for the first lane's resistor-loaded filter at fc 2. With the gm-C filter at fc 3, whose corner of 42 to 52 MHz decays by 25 to 30 UI a neper, the tenth-amplitude pulse still summed to -0.13 mV at tt, -0.18 mV at ss_cold and -0.16 mV at ff_cold, against the record rule's 0.1 mV, and the bench stopped before training at those three corners.

## 2. Fix

The records run 100 UI past the pulsed bit. The sums are now -0.007 to -0.065 mV with the last cursor at 0.5 to 2.1 uV at the five corners (model stage of the lane bench).
