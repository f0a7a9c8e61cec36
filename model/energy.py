# ==============================================================================
# energy.py : supply power and energy per bit
# ==============================================================================

import numpy as np


def average_current(time, current, start, stop):
    """Mean of a current waveform over [start, stop], trapezoidal on its own points."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.ndim != 1 or time.size < 2:
        raise ValueError("current waveform needs matching time and value arrays")
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start:.3e}..{stop:.3e} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    return float(np.trapezoid(values, grid) / (stop - start))


def energy_per_bit(supply_currents, vdd, bit_rate, start, stop, extra_current=0.0):
    """Energy per bit in joules from every supply's drawn current.

    supply_currents maps a name to (time, current drawn from the supply, A).
    extra_current is a constant current taken from vdd (the bench reference).
    Returns (joules per bit, watts by supply).
    """
    if not supply_currents:
        raise ValueError("no supply currents")
    powers = {}
    for name, (time, current) in supply_currents.items():
        powers[name] = vdd * average_current(time, current, start, stop)
        if powers[name] < 0:
            raise ValueError(f"supply {name} delivers no power: check the current's sign")
    powers["iref"] = vdd * extra_current
    return sum(powers.values()) / bit_rate, powers
