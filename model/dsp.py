# ==============================================================================
# dsp.py : ADC encoding, FFE and loop-unrolled DFE of the logic
# ==============================================================================

import numpy as np

COMPARATORS = 7
MAIN_TAP    = 16
PRE_RANGE   = (-32, 31)
POST_RANGE  = (-32, 31)
DFE_RANGE   = (-128, 127)


# ------------------------------------------------------------------------------
# ADC
# ------------------------------------------------------------------------------

def quantise(voltage, thresholds):
    """code[n] = number of comparators whose threshold lies below the input.

    thresholds holds 7 values, or a row of 7 for every sample.
    """
    voltage = np.asarray(voltage, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape not in ((COMPARATORS,), voltage.shape + (COMPARATORS,)):
        raise ValueError(f"expected {COMPARATORS} thresholds, got {thresholds.shape}")
    return (voltage[..., None] > thresholds).sum(axis=-1)


def encode(thermometer):
    """code[n] = number of slice outputs high, so a bubble costs no more than one LSB."""
    thermometer = np.asarray(thermometer)
    if thermometer.ndim != 2 or thermometer.shape[1] != COMPARATORS:
        raise ValueError(f"thermometer words must be n x {COMPARATORS}")
    if not np.isin(thermometer, (0, 1)).all():
        raise ValueError("thermometer bits must be 0 or 1")
    return thermometer.sum(axis=1)


def symbols(code):
    """x[n] = 2 code[n] - 7, odd integers in half-LSB units."""
    code = np.asarray(code, dtype=int)
    if ((code < 0) | (code > COMPARATORS)).any():
        raise ValueError("code outside 0..7")
    return 2 * code - COMPARATORS


# ------------------------------------------------------------------------------
# Equaliser
# ------------------------------------------------------------------------------

def check_range(name, value, limits):
    if not (limits[0] <= value <= limits[1]) or int(value) != value:
        raise ValueError(f"{name} = {value} outside {limits[0]}..{limits[1]}")


def ffe(x, ffe_pre, ffe_post):
    """y[n] = 16 x[n] + ffe_pre x[n+1] + ffe_post x[n-1], for n = 1 .. N-2."""
    check_range("ffe_pre", ffe_pre, PRE_RANGE)
    check_range("ffe_post", ffe_post, POST_RANGE)
    x = np.asarray(x, dtype=int)
    return MAIN_TAP * x[1:-1] + ffe_pre * x[2:] + ffe_post * x[:-2]


def dfe(y, dfe_tap, previous=0):
    """d[n] = d[n-1] ? (y - dfe_tap >= 0) : (y + dfe_tap >= 0), unrolled as in the logic."""
    check_range("dfe_tap", dfe_tap, DFE_RANGE)
    y = np.asarray(y, dtype=int)
    high = y - dfe_tap >= 0
    low = y + dfe_tap >= 0

    # Where both hypotheses agree the decision is known; elsewhere it copies the
    # previous decision (high=1, low=0) or inverts it (high=0, low=1).
    known = high == low
    invert = (~known) & low
    anchor_index = np.where(known, np.arange(len(y)), -1)
    anchor_index = np.maximum.accumulate(anchor_index)
    anchor_value = np.where(anchor_index >= 0, high[np.maximum(anchor_index, 0)], bool(previous))
    flips = np.cumsum(invert)
    flips_at_anchor = np.where(anchor_index >= 0, flips[np.maximum(anchor_index, 0)], 0)
    parity = (flips - flips_at_anchor) & 1
    return (anchor_value ^ parity.astype(bool)).astype(np.uint8)


def dfe_reference(y, dfe_tap, previous=0):
    """The same decisions, one at a time."""
    decisions = []
    last = previous
    for value in y:
        sign = 1 if last else -1
        last = 1 if value - dfe_tap * sign >= 0 else 0
        decisions.append(last)
    return np.array(decisions, dtype=np.uint8)


def equalise(code, ffe_pre, ffe_post, dfe_tap):
    """Decisions for samples 1 .. N-2 of a code stream."""
    return dfe(ffe(symbols(code), ffe_pre, ffe_post), dfe_tap)
