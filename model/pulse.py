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
