# ==============================================================================
# pulse.py : lane response built from simulated pulse responses
# ==============================================================================

import numpy as np


class Pulse:
    """Pulse responses at the ADC input, both polarities, for one set of codes.

    time is measured from the start of the pulsed bit at the transmitter. rise is
    the response to a single 1 in 0s, fall to a single 0 in 1s, each minus its
    steady background, and offset is the background itself.
    """

    def __init__(self, time, rise, fall, offset, ui):
        self.time = np.asarray(time, dtype=float)
        self.rise = np.asarray(rise, dtype=float)
        self.fall = np.asarray(fall, dtype=float)
        self.offset = float(offset)
        self.ui = float(ui)
        if not (self.time.shape == self.rise.shape == self.fall.shape) or self.time.ndim != 1:
            raise ValueError("pulse arrays differ in shape")
        if np.any(np.diff(self.time) <= 0):
            raise ValueError("pulse time must rise")
        self.step = self.time[1] - self.time[0]

    def main_cursor_time(self):
        """Time of the largest difference between the two polarities."""
        return float(self.time[np.argmax(self.rise - self.fall)])

    def cursors(self, phase):
        """Per-bit contributions sampled at phase + k UI.

        A bit k UI before the sample adds one[k] when it is 1 and zero[k] when it
        is 0. Half of each pulse is used, so that the steady backgrounds cancel.
        """
        first = int(np.ceil((self.time[0] - phase) / self.ui))
        last = int(np.floor((self.time[-1] - phase) / self.ui))
        if first > 0 or last < 1:
            raise ValueError(f"phase {phase:.3e} s lies outside the simulated pulse")
        index = np.arange(first, last + 1)
        when = phase + index * self.ui
        rise_slope = np.gradient(self.rise, self.time)
        fall_slope = np.gradient(self.fall, self.time)
        return {
            "index":      index,
            "one":        0.5 * np.interp(when, self.time, self.rise),
            "zero":       0.5 * np.interp(when, self.time, self.fall),
            "one_slope":  0.5 * np.interp(when, self.time, rise_slope),
            "zero_slope": 0.5 * np.interp(when, self.time, fall_slope),
        }


def sample_voltages(bits, cursors, offset):
    """v[n] = offset + sum over k of (b[n-k] ? one[k] : zero[k]), and its slope.

    Returns (n, v, slope) for every n whose cursors all fall inside bits.
    """
    bits = np.asarray(bits, dtype=float)
    index = cursors["index"]
    first, last = index[0], index[-1]
    samples = np.arange(last, len(bits) + first)
    if samples.size == 0:
        raise ValueError("bit stream shorter than the pulse")

    def superpose(one, zero):
        # full convolution entry m holds sum_i b[m-i] c[i], with i = k - first
        full = np.convolve(bits, one - zero)
        return full[samples - first] + zero.sum()

    voltage = offset + superpose(cursors["one"], cursors["zero"])
    slope = superpose(cursors["one_slope"], cursors["zero_slope"])
    return samples, voltage, slope


# ------------------------------------------------------------------------------
# Record length
# ------------------------------------------------------------------------------

SUM_LIMIT  = 0.1e-3       # V, cursor sum of the small pulse
LAST_LIMIT = 5e-6         # V, its last cursor


class RecordTooShort(ValueError):
    pass


def record_cursors(time, response, phase, ui):
    """response(phase + k ui) for every k whose instant lies inside the record."""
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    if time.shape != response.shape or time.size < 3:
        raise ValueError("record and time axis differ, or the record is empty")
    first = int(np.ceil((time[0] - phase) / ui))
    last = int(np.floor((time[-1] - phase) / ui))
    if last - first < 2:
        raise ValueError(f"phase {phase:.3e} s leaves fewer than three cursors in the record")
    return np.interp(phase + np.arange(first, last + 1) * ui, time, response)


def check_record(time, response, phase, ui):
    """Cursor sum and last cursor of a small pulse; raise when the record is too short.

    On a pulse small enough for the front end to be linear, the channel's dc
    block makes the cursors sum to zero, so a record that has not reached
    |sum| <= SUM_LIMIT with |last cursor| < LAST_LIMIT has cut its tail off.
    """
    cursors = record_cursors(time, response, phase, ui)
    total, last = float(cursors.sum()), float(cursors[-1])
    if abs(total) > SUM_LIMIT or abs(last) >= LAST_LIMIT:
        raise RecordTooShort(f"record too short: cursor sum {total * 1e3:.3f} mV, "
                             f"last cursor {last * 1e6:.2f} uV")
    return total, last


# ------------------------------------------------------------------------------
# Pulses over the two gain codes
# ------------------------------------------------------------------------------

def combine(weights_and_pulses):
    """sum of w p over (w, p), on the first pulse's time axis."""
    (_, first), *_ = weights_and_pulses
    for _, pulse in weights_and_pulses:
        if pulse.time.shape != first.time.shape or not np.allclose(pulse.time, first.time):
            raise ValueError("pulses to combine lie on different time axes")
    total = lambda name: sum(weight * getattr(pulse, name) for weight, pulse in weights_and_pulses)
    return Pulse(first.time, total("rise"), total("fall"), total("offset"), first.ui)


class AffinePulses:
    """p(pk, lf) = base + (pk - pk0) per_pk + (lf - lf0) per_lf.

    The peaking path's gain is a count of identical slices and the low-pass
    path's a count of identical units, both summed as currents, so the pulse
    moves by a fixed amount for every code step of either. base is a simulated
    pulse at codes (pk0, lf0); per_pk and per_lf are pulses of one code step.
    """

    def __init__(self, base, codes, per_pk, per_lf):
        self.base = base
        self.codes = (int(codes[0]), int(codes[1]))
        self.per_pk = per_pk
        self.per_lf = per_lf

    @classmethod
    def from_anchors(cls, base_codes, base, pk_codes, pk_pulse, lf_codes, lf_pulse):
        """Steps from two more simulated pulses, one code apart or more on each axis."""
        pk_span = pk_codes[0] - base_codes[0]
        lf_span = lf_codes[1] - base_codes[1]
        if pk_codes[1] != base_codes[1] or lf_codes[0] != base_codes[0] or not pk_span or not lf_span:
            raise ValueError("anchors must differ from the base along one axis each")
        per_pk = combine([(1 / pk_span, pk_pulse), (-1 / pk_span, base)])
        per_lf = combine([(1 / lf_span, lf_pulse), (-1 / lf_span, base)])
        return cls(base, base_codes, per_pk, per_lf)

    def rebased(self, codes, pulse):
        """The same steps around a pulse simulated at other codes."""
        return AffinePulses(pulse, codes, self.per_pk, self.per_lf)

    def __call__(self, pk, lf):
        pk_steps = pk - self.codes[0]
        lf_steps = lf - self.codes[1]
        return combine([(1.0, self.base), (pk_steps, self.per_pk), (lf_steps, self.per_lf)])
