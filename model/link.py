# ==============================================================================
# link.py : phase sweep, levels and long run of the modelled lane
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from model import dsp
from model.eye import Q_1E12, adc_eye_height, best_phase, open_range, statistical_eye
from model.prbs import prbs31, prbs_order
from model.pulse import NO_DELAY, sample_voltages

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


def eye_at(pulse, phase, thresholds, impairments, taps, bits=None, slice_delay=NO_DELAY):
    """Statistical eye in LSB and the noiseless ADC-input eye in V at one phase.

    Slice s samples at phase + slice_delay[s], here and in every function below.
    """
    bits = eye_pattern() if bits is None else bits
    samples, voltage, slope = sample_voltages(bits, pulse.slice_cursors(phase, slice_delay),
                                              pulse.offset)
    eye, _, _ = statistical_eye(voltage, slope, bits[samples], per_sample(thresholds, samples),
                                impairments.noise, impairments.jitter, taps)
    return eye, adc_eye_height(voltage[1:], bits[samples][1:], bits[samples - 1][1:])


def phase_sweep(pulse, thresholds, impairments, taps, step=2.5e-12, slice_delay=NO_DELAY):
    """Eye over two UI around the main cursor.

    Returns (phases, eyes, margins, best index, open width): eyes in LSB after
    FFE and DFE, margins the noiseless ADC-input eye in V.
    """
    centre = pulse.main_cursor_time()
    phases = centre + np.arange(-pulse.ui, pulse.ui, step)
    bits = eye_pattern()
    results = [eye_at(pulse, phase, thresholds, impairments, taps, bits, slice_delay)
               for phase in phases]
    eyes = np.array([eye for eye, _ in results])
    margins = np.array([margin for _, margin in results])
    best = best_phase(eyes, margins)
    return phases, eyes, margins, best, open_range(phases, eyes, best)


def equalised_cursors(cursors, taps, neighbours=None):
    """Cursors h[k] of the ADC input and g[k] after the FFE, in V.

    h[k] = one[k] - zero[k] is the swing of a bit k UI before the sample, and
    g[k] = h[k] + (ffe_pre n[k+1] + ffe_post n[k-1]) / 16, the FFE's main tap
    being 16. n is the swing of the neighbouring samples' cursors, which the
    other slice takes (neighbours, on the same index), or h itself.
    """
    ffe_pre, ffe_post, _ = taps
    index = cursors["index"]
    swing = cursors["one"] - cursors["zero"]
    if neighbours is not None and not np.array_equal(neighbours["index"], index):
        raise ValueError("a slice's cursors and its neighbours' lie on different indices")
    other = swing if neighbours is None else neighbours["one"] - neighbours["zero"]
    padded = np.concatenate([[0.0], other, [0.0]])
    after, before = padded[2:], padded[:-2]
    return index, swing, swing + (ffe_pre * after + ffe_post * before) / dsp.MAIN_TAP


def levels(pulse, phase, thresholds, impairments, taps=(0, 0, 0), taps_v=NOMINAL_THRESHOLDS,
           slice_delay=NO_DELAY):
    """Outer level, residual ISI and the 1e-12 tail T at the ADC input, in V.

    The outer level is the mean transition sample, (h[0] - h[1]) / 2. Residual
    ISI is the peak sum of every cursor after the FFE but 0 and 1 (the DFE
    takes cursor 1), half of each swing, and the slow tail its share past
    cursor SLOW_TAIL_FROM. sigma is the rms of noise and of jitter through the
    steepest slope of the slice's own samples over one PRBS11 period.

    Each figure is taken for both slices, each slice with its own cursors and
    its neighbours' in the FFE, and the worse of the two is reported: the
    smaller level, the larger residual ISI, slow tail and sigma, and cursor 2
    of the larger magnitude. T adds 7.03 times that sigma, that residual ISI and
    the worst inner-threshold error of either slice against its ladder tap
    (taps_v), so it bounds each slice's own tail.
    """
    pair = pulse.slice_cursors(phase, slice_delay)
    bits = eye_pattern()
    samples, _, slope = sample_voltages(bits, pair, pulse.offset)
    figures = []
    for side, cursors in enumerate(pair):
        index, swing, equalised = equalised_cursors(cursors, taps, pair[1 - side])
        cursor2 = equalised[index == 2]
        figures.append({
            "level":     float(swing[index == 0][0] - swing[index == 1][0]) / 2,
            "isi":       float(np.abs(equalised[(index != 0) & (index != 1)]).sum() / 2),
            "slow_tail": float(np.abs(equalised[index > SLOW_TAIL_FROM]).sum() / 2),
            "slope":     np.abs(slope[samples % 2 == side]).max(),
            "cursor2":   float(cursor2[0]) if cursor2.size else 0.0})
    worse = lambda name: max(figure[name] for figure in figures)
    outer = min(figure["level"] for figure in figures)
    residual = worse("isi")
    cursor2 = max((figure["cursor2"] for figure in figures), key=abs)
    sigma = np.sqrt(impairments.noise ** 2 + (worse("slope") * impairments.jitter) ** 2)
    rows = np.atleast_2d(np.asarray(thresholds, dtype=float))
    inner = np.abs(rows - np.asarray(taps_v))[:, [1, 2, 4, 5]].max()
    return {"level": outer, "isi": residual, "slow_tail": worse("slow_tail"),
            "sigma": float(sigma), "cursor2": cursor2,
            "tail": Q_1E12 * float(sigma) + residual + float(inner)}


def long_run(pulse, phase, thresholds, impairments, taps, count, seed, slice_delay=NO_DELAY):
    """Errors of the trained lane over count PRBS31 bits with noise and jitter."""
    rng = np.random.default_rng(seed)
    cursors = pulse.slice_cursors(phase, slice_delay)
    index = cursors[0]["index"]
    bits = prbs31(count + 80 + int(index[-1] - index[0]))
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
