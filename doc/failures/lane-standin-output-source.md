# Lane: stand-in comparator outputs stalled the time step

## 1. Cause

Once the lane bench loaded every slice output with a flip-flop's input inverter, as the ADC bench does, the stand-in lane aborted at 17.6 ns with a time step too small at the branch of the stand-in comparator's qb source. The behavioural sources drove the transistor gates with no impedance between them.

## 2. Fix

The stand-in comparator drives q and qb through 200 ohm. A bench run that ngspice aborts for a time step too small is now recognised from its log as well as its message, so the lane bench repeats it once at the smaller step.
