# ==============================================================================
# eye.py : eye height at the ADC input and the statistical eye
# ==============================================================================

import numpy as np
from scipy.special import ndtr

from model.dsp import COMPARATORS, MAIN_TAP

Y_PER_LSB = 2 * MAIN_TAP      # y counts 16 per half LSB
Q_1E12    = 7.034             # Gaussian tail at 1e-12


# ------------------------------------------------------------------------------
# Eye at the ADC input
# ------------------------------------------------------------------------------

def adc_eye_height(voltage, bits, previous):
    """Smallest gap between the 1s and 0s, split by the previous bit as the DFE sees it."""
    voltage = np.asarray(voltage, dtype=float)
    bits = np.asarray(bits)
    previous = np.asarray(previous)
    if not (voltage.shape == bits.shape == previous.shape) or voltage.ndim != 1:
        raise ValueError("samples, bits and previous bits differ in shape")
    if not (np.isin(bits, (0, 1)).all() and np.isin(previous, (0, 1)).all()):
        raise ValueError("bits must be 0 or 1")
    heights = []
    for before in (0, 1):
        ones = voltage[(previous == before) & (bits == 1)]
        zeros = voltage[(previous == before) & (bits == 0)]
        if ones.size == 0 or zeros.size == 0:
            raise ValueError(f"no 1 or no 0 after a {before}: pattern too short")
        heights.append(ones.min() - zeros.max())
    return float(min(heights))


# ------------------------------------------------------------------------------
# Statistical eye after FFE and DFE
# ------------------------------------------------------------------------------

def code_probabilities(voltage, sigma, thresholds):
    """P(code = c) for a Gaussian input around each voltage, c = 0..7.

    thresholds holds the 7 comparator thresholds, or one row of them for
    every sample (each slice has its own comparators).
    """
    voltage = np.asarray(voltage, dtype=float)
    edges = np.sort(np.asarray(thresholds, dtype=float), axis=-1)
    if edges.shape not in ((COMPARATORS,), (len(voltage), COMPARATORS)):
        raise ValueError(f"expected {COMPARATORS} thresholds, or a row of them a sample")
    edges = np.broadcast_to(edges, (len(voltage), COMPARATORS))
    sigma = np.broadcast_to(np.maximum(np.asarray(sigma, dtype=float), 1e-9), voltage.shape)
    below = ndtr((edges - voltage[:, None]) / sigma[:, None])
    upper = np.concatenate([below, np.ones((len(voltage), 1))], axis=1)
    lower = np.concatenate([np.zeros((len(voltage), 1)), below], axis=1)
    return np.clip(upper - lower, 0.0, 1.0)


def statistical_eye(voltage, slope, bits, thresholds, noise, jitter, taps, ber=1e-12):
    """Eye after FFE and DFE in LSB, with both tails held below ber.

    voltage, slope and bits are aligned sample by sample. Noise and jitter are
    Gaussian and independent from sample to sample; jitter enters through the
    slope. taps = (ffe_pre, ffe_post, dfe_tap). Returns (eye_lsb, lowest 1 and
    highest 0 of z = y - dfe_tap s[n-1], in y units).
    """
    ffe_pre, ffe_post, dfe_tap = taps
    voltage = np.asarray(voltage, dtype=float)
    bits = np.asarray(bits, dtype=int)
    sigma = np.sqrt(noise ** 2 + (np.asarray(slope) * jitter) ** 2)
    prob = code_probabilities(voltage, sigma, thresholds)

    # every (x[n-1], x[n], x[n+1]) combination and its FFE output
    x = 2 * np.arange(COMPARATORS + 1) - COMPARATORS
    before, now, after = np.meshgrid(x, x, x, indexing="ij")
    y = (MAIN_TAP * now + ffe_pre * after + ffe_post * before).ravel()
    order = np.argsort(y, kind="stable")
    y_sorted = y[order]

    centre = np.arange(1, len(voltage) - 1)
    joint = (prob[centre - 1][:, :, None, None] * prob[centre][:, None, :, None]
             * prob[centre + 1][:, None, None, :]).reshape(len(centre), -1)[:, order]
    shift = -dfe_tap * (2 * bits[centre - 1] - 1)

    # lowest y of a 1 above its ber tail, highest y of a 0 below it
    from_bottom = np.cumsum(joint, axis=1)
    from_top = np.cumsum(joint[:, ::-1], axis=1)[:, ::-1]
    lowest = y_sorted[np.argmax(from_bottom > ber, axis=1)] + shift
    highest = y_sorted[len(y_sorted) - 1 - np.argmax(from_top[:, ::-1] > ber, axis=1)] + shift

    ones = bits[centre] == 1
    if ones.all() or not ones.any():
        raise ValueError("pattern holds no 1 or no 0")
    low_one = lowest[ones].min()
    high_zero = highest[~ones].max()
    gap = (low_one - high_zero) / Y_PER_LSB
    if high_zero < 0 <= low_one:
        return float(gap), int(low_one), int(high_zero)

    # the decision threshold at 0 is not inside the gap: closed
    return float(min(gap, 0.0)), int(low_one), int(high_zero)


def open_range(phases, eyes, best):
    """Width of the run of phases with an open eye that holds index best."""
    eyes = np.asarray(eyes)
    if eyes[best] <= 0:
        return 0.0
    left = best
    while left > 0 and eyes[left - 1] > 0:
        left -= 1
    right = best
    while right < len(eyes) - 1 and eyes[right + 1] > 0:
        right += 1
    step = phases[1] - phases[0]
    return float(phases[right] - phases[left] + step)


def best_phase(eyes, margins):
    """Index of the largest open eye; among equal eyes, the largest margin.

    The statistical eye moves in whole steps of y, so many phases share it;
    margins (the noiseless eye at the ADC input) then pick the phase. When no
    phase is open, the depth of the overlap says little and the margin alone
    picks it.
    """
    eyes = np.asarray(eyes)
    margins = np.asarray(margins, dtype=float)
    if eyes.shape != margins.shape or eyes.size == 0:
        raise ValueError("eyes and margins differ in shape")
    if eyes.max() <= 0:
        return int(np.argmax(margins))
    candidates = np.flatnonzero(eyes == eyes.max())
    return int(candidates[np.argmax(margins[candidates])])
