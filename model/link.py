# ==============================================================================
# link.py : phase sweep, levels and long run of the modelled lane
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from model import dsp
from model.eye import Q_1E12, adc_eye_height, best_phase, open_range, statistical_eye
from model.prbs import prbs31, prbs_order
from model.pulse import sample_voltages

NOMINAL_THRESHOLDS = np.array([-0.120, -0.080, -0.040, 0.0, 0.040, 0.080, 0.120])
SLOW_TAIL_FROM     = 12     # cursors past this one make the slow tail


@dataclass
class Impairments:
    """Noise at the ADC input (V rms) and random jitter (s rms)."""
    noise:  float
    jitter: float


def per_sample(thresholds, samples):
    """Thresholds of the comparators that decide each sample.

    thresholds is one row of 7 for both slices, or two rows (slice 0, slice 1);
    slice 0 decides the even samples.
    """
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape == (dsp.COMPARATORS,):
        return np.broadcast_to(thresholds, (len(samples), dsp.COMPARATORS))
    if thresholds.shape == (2, dsp.COMPARATORS):
        return thresholds[np.asarray(samples) % 2]
    raise ValueError(f"thresholds must be 7 values or 2 x 7, got {thresholds.shape}")


def eye_pattern():
    """One PRBS11 period (every 11-bit pattern but all 0s), with a PRBS11 lead-in."""
    return prbs_order(2 * 2047, 11, 9)


def eye_at(pulse, phase, thresholds, impairments, taps, bits=None):
    """Statistical eye in LSB and the noiseless ADC-input eye in V at one phase."""
    bits = eye_pattern() if bits is None else bits
    samples, voltage, slope = sample_voltages(bits, pulse.cursors(phase), pulse.offset)
    eye, _, _ = statistical_eye(voltage, slope, bits[samples], per_sample(thresholds, samples),
                                impairments.noise, impairments.jitter, taps)
    return eye, adc_eye_height(voltage[1:], bits[samples][1:], bits[samples - 1][1:])


def phase_sweep(pulse, thresholds, impairments, taps, step=2.5e-12):
    """Eye over two UI around the main cursor.

    Returns (phases, eyes, margins, best index, open width): eyes in LSB after
    FFE and DFE, margins the noiseless ADC-input eye in V.
    """
    centre = pulse.main_cursor_time()
    phases = centre + np.arange(-pulse.ui, pulse.ui, step)
    bits = eye_pattern()
    results = [eye_at(pulse, phase, thresholds, impairments, taps, bits) for phase in phases]
    eyes = np.array([eye for eye, _ in results])
    margins = np.array([margin for _, margin in results])
    best = best_phase(eyes, margins)
    return phases, eyes, margins, best, open_range(phases, eyes, best)


def equalised_cursors(cursors, taps):
    """Cursors h[k] of the ADC input and g[k] after the FFE, in V.

    h[k] = one[k] - zero[k] is the swing of a bit k UI before the sample, and
    g[k] = h[k] + (ffe_pre h[k+1] + ffe_post h[k-1]) / 16, the FFE's main tap
    being 16.
    """
    ffe_pre, ffe_post, _ = taps
    index = cursors["index"]
    swing = cursors["one"] - cursors["zero"]
    padded = np.concatenate([[0.0], swing, [0.0]])
    after, before = padded[2:], padded[:-2]
    return index, swing, swing + (ffe_pre * after + ffe_post * before) / dsp.MAIN_TAP


def levels(pulse, phase, thresholds, impairments, taps=(0, 0, 0), taps_v=NOMINAL_THRESHOLDS):
    """Outer level, residual ISI and the 1e-12 tail T at the ADC input, in V.

    The outer level is the mean transition sample, (h[0] - h[1]) / 2. Residual
    ISI is the peak sum of every cursor after the FFE but 0 and 1 (the DFE
    takes cursor 1), half of each swing, and the slow tail its share past
    cursor SLOW_TAIL_FROM. T adds 7.03 sigma of noise and jitter and the worst
    inner-threshold error of either slice against its ladder tap (taps_v).
    """
    cursors = pulse.cursors(phase)
    index, swing, equalised = equalised_cursors(cursors, taps)
    outer = float(swing[index == 0][0] - swing[index == 1][0]) / 2
    residual = float(np.abs(equalised[(index != 0) & (index != 1)]).sum() / 2)
    slow_tail = float(np.abs(equalised[index > SLOW_TAIL_FROM]).sum() / 2)
    bits = eye_pattern()
    _, _, slope = sample_voltages(bits, cursors, pulse.offset)
    sigma = np.sqrt(impairments.noise ** 2 + (np.abs(slope).max() * impairments.jitter) ** 2)
    rows = np.atleast_2d(np.asarray(thresholds, dtype=float))
    inner = np.abs(rows - np.asarray(taps_v))[:, [1, 2, 4, 5]].max()
    cursor2 = equalised[index == 2]
    return {"level": outer, "isi": residual, "slow_tail": slow_tail, "sigma": float(sigma),
            "cursor2": float(cursor2[0]) if cursor2.size else 0.0,
            "tail": Q_1E12 * float(sigma) + residual + float(inner)}


def long_run(pulse, phase, thresholds, impairments, taps, count, seed):
    """Errors of the trained lane over count PRBS31 bits with noise and jitter."""
    rng = np.random.default_rng(seed)
    cursors = pulse.cursors(phase)
    bits = prbs31(count + 80 + int(cursors["index"][-1] - cursors["index"][0]))
    samples, voltage, slope = sample_voltages(bits, cursors, pulse.offset)
    voltage = (voltage + impairments.noise * rng.standard_normal(voltage.size)
               + slope * impairments.jitter * rng.standard_normal(voltage.size))
    code = dsp.quantise(voltage, per_sample(thresholds, samples))

    # The DFE starts from the bit sent before its first decision, as in a lane
    # already running. A wrong start copies itself through a run of equal bits,
    # and PRBS31 from its all-ones seed opens with runs of up to 31.
    ffe_pre, ffe_post, dfe_tap = taps
    decisions = dsp.dfe(dsp.ffe(dsp.symbols(code), ffe_pre, ffe_post), dfe_tap,
                        previous=bits[samples[0]])
    sent = bits[samples[1:-1]]

    # the first decisions depend on the FFE's and DFE's start-up values
    settle = 16
    errors = int(np.count_nonzero(decisions[settle:] != sent[settle:]))
    return errors, int(sent.size - settle)
