# ==============================================================================
# pulse.py : lane response built from simulated pulse responses
# ==============================================================================

from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar

from model.plant import ARRAYS, LEAD, SLICES

# Remainder past the record's end: the late tail's window, the largest rms
# misfit against the window's rms, and the slowest decay that the window can
# tell. Cursors past the record run to HORIZON, the plant's longest history,
# and the last of them carries the exponential's sum from there on.
TAIL_WINDOW = 48          # UI
FIT_LIMIT   = 0.05
TAU_LIMIT   = 240         # UI
HORIZON     = LEAD

# A tail whose window stays under TAIL_FLOOR rms may decay too slowly, or too
# unevenly, for one exponential: the front end's ac couplings leave a few uV
# that fade over thousands of UI. Such a tail is continued from its level at
# the record's end at the slowest decay the window resolves.
TAIL_FLOOR  = 10e-6       # V

# Slice 0 and slice 1 both at the lane's phase
NO_DELAY    = (0.0, 0.0)  # s


class RecordTooShort(ValueError):
    pass


class TailRefused(ValueError):
    pass


@dataclass(frozen=True)
class Exponential:
    """rise exp(-(t - end) / tau) past the rise record's end, fall likewise."""
    rise: float
    fall: float
    tau:  float


class Pulse:
    """Pulse responses at the ADC input, both polarities, for one set of codes.

    time is measured from the start of the pulsed bit at the transmitter. rise is
    the response to a single 1 in 0s, fall to a single 0 in 1s, each minus its
    steady background, and offset is the background itself. remainder holds the
    exponentials that continue both records past their end.
    """

    def __init__(self, time, rise, fall, offset, ui, remainder=()):
        self.time = np.asarray(time, dtype=float)
        self.rise = np.asarray(rise, dtype=float)
        self.fall = np.asarray(fall, dtype=float)
        self.offset = float(offset)
        self.ui = float(ui)
        self.remainder = tuple(remainder)
        if not (self.time.shape == self.rise.shape == self.fall.shape) or self.time.ndim != 1:
            raise ValueError("pulse arrays differ in shape")
        if np.any(np.diff(self.time) <= 0):
            raise ValueError("pulse time must rise")
        self.step = self.time[1] - self.time[0]

    def with_remainder(self, window=TAIL_WINDOW):
        """The same records with each one's fitted exponential past its end."""
        rise_amplitude, rise_tau = fit_or_floor(self.time, self.rise, self.ui, window)
        fall_amplitude, fall_tau = fit_or_floor(self.time, self.fall, self.ui, window)
        return Pulse(self.time, self.rise, self.fall, self.offset, self.ui,
                     (Exponential(rise_amplitude, 0.0, rise_tau),
                      Exponential(0.0, fall_amplitude, fall_tau)))

    def without_remainder(self):
        return Pulse(self.time, self.rise, self.fall, self.offset, self.ui)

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
        cursors = {
            "index":      index,
            "one":        0.5 * np.interp(when, self.time, self.rise),
            "zero":       0.5 * np.interp(when, self.time, self.fall),
            "one_slope":  0.5 * np.interp(when, self.time, rise_slope),
            "zero_slope": 0.5 * np.interp(when, self.time, fall_slope),
        }
        if not self.remainder:
            return cursors
        if last >= HORIZON:
            raise ValueError(f"the record reaches past cursor {HORIZON}")
        extra = np.arange(last + 1, HORIZON + 1)
        past = {name: np.zeros(extra.size) for name in ("one", "zero", "one_slope", "zero_slope")}
        for term in self.remainder:
            weight = remainder_weights(phase + extra * self.ui - self.time[-1], term.tau, self.ui)
            past["one"] += 0.5 * term.rise * weight
            past["zero"] += 0.5 * term.fall * weight
            past["one_slope"] -= 0.5 * term.rise * weight / term.tau
            past["zero_slope"] -= 0.5 * term.fall * weight / term.tau
        cursors["index"] = np.concatenate([index, extra])
        for name, values in past.items():
            cursors[name] = np.concatenate([cursors[name], values])
        return cursors

    def slice_cursors(self, phase, slice_delay=NO_DELAY):
        """Cursors of slice 0 at phase + slice_delay[0] and slice 1 at phase + slice_delay[1].

        Both lie on one index. Slices that sample together share one set.
        """
        first, second = (float(delay) for delay in slice_delay)
        if first == second:
            cursors = self.cursors(phase + first)
            return cursors, cursors
        return aligned(self.cursors(phase + first), self.cursors(phase + second))


def aligned(first, second):
    """Two cursor sets on the index that spans both, zero where a set has no cursor."""
    if np.array_equal(first["index"], second["index"]):
        return first, second
    index = np.arange(min(first["index"][0], second["index"][0]),
                      max(first["index"][-1], second["index"][-1]) + 1)
    result = []
    for cursors in (first, second):
        start = int(cursors["index"][0] - index[0])
        widened = {"index": index}
        for name in ARRAYS:
            widened[name] = np.zeros(index.size)
            widened[name][start:start + cursors[name].size] = cursors[name]
        result.append(widened)
    return tuple(result)


def sample_voltages(bits, cursors, offset):
    """v[n] = offset + sum over k of (b[n-k] ? one[k] : zero[k]), and its slope.

    cursors is one set for every sample, or one set a slice (slice 0, slice 1),
    slice 0 forming the even samples n and slice 1 the odd ones. Returns
    (n, v, slope) for every n whose cursors all fall inside bits.
    """
    bits = np.asarray(bits, dtype=float)
    if isinstance(cursors, dict):
        cursors = (cursors, cursors)
    if len(cursors) != SLICES:
        raise ValueError(f"expected one cursor set or {SLICES}, got {len(cursors)}")
    even, odd = aligned(*cursors)
    index = even["index"]
    first, last = index[0], index[-1]
    samples = np.arange(last, len(bits) + first)
    if samples.size == 0:
        raise ValueError("bit stream shorter than the pulse")

    def superpose(one, zero):
        # full convolution entry m holds sum_i b[m-i] c[i], with i = k - first
        full = np.convolve(bits, one - zero)
        return full[samples - first] + zero.sum()

    voltage = offset + superpose(even["one"], even["zero"])
    slope = superpose(even["one_slope"], even["zero_slope"])
    if odd is not even:
        own = samples % 2 == 1
        voltage[own] = (offset + superpose(odd["one"], odd["zero"]))[own]
        slope[own] = superpose(odd["one_slope"], odd["zero_slope"])[own]
    return samples, voltage, slope


# ------------------------------------------------------------------------------
# Remainder past the record's end
# ------------------------------------------------------------------------------

def remainder_weights(delay, tau, ui):
    """exp(-delay / tau) at each cursor past the end; the last also sums all beyond it."""
    weight = np.exp(-np.asarray(delay, dtype=float) / tau)
    weight[-1] /= 1 - np.exp(-ui / tau)
    return weight


def fit_tail(time, response, ui, window=TAIL_WINDOW):
    """Amplitude at the record's end and time constant of its last window UI.

    Fits a exp(-(t - end) / tau) by least squares. Raises TailRefused when the
    fit leaves an rms misfit over FIT_LIMIT of the window's rms, or when the
    tail grows or decays slower than TAU_LIMIT UI.
    """
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    if time.shape != response.shape or time.ndim != 1 or not np.all(np.isfinite(response)):
        raise ValueError("record and time axis differ, or the record is not finite")
    span = window * ui
    if time[-1] - time[0] < span:
        raise RecordTooShort(f"record of {(time[-1] - time[0]) / ui:.1f} UI is shorter than "
                             f"the {window}-UI tail window")
    inside = time >= time[-1] - span
    delay = time[inside] - time[-1]
    values = response[inside]
    scale = np.sqrt(np.mean(values ** 2))
    if scale == 0:
        raise TailRefused("the record's tail is zero over the window")

    def misfit(rate):
        shape = np.exp(-rate * delay)
        amplitude = values @ shape / (shape @ shape)
        return np.sqrt(np.mean((values - amplitude * shape) ** 2)) / scale, amplitude

    # coarse grid of decay rates, growth included, then a bounded refinement
    rates = np.linspace(-1 / span, 1 / ui, 401)
    best = int(np.argmin([misfit(rate)[0] for rate in rates]))
    low, high = rates[max(best - 1, 0)], rates[min(best + 1, rates.size - 1)]
    rate = minimize_scalar(lambda value: misfit(value)[0], bounds=(low, high),
                           method="bounded", options={"xatol": 1e-6 / ui}).x
    error, amplitude = misfit(rate)
    if rate * TAU_LIMIT * ui <= 1:
        raise TailRefused(f"the tail does not decay: time constant "
                          f"{'infinite' if rate <= 0 else f'{1 / rate / ui:.0f} UI'} "
                          f"against {TAU_LIMIT} UI")
    if error > FIT_LIMIT:
        raise TailRefused(f"one exponential fits the last {window} UI with a misfit of "
                          f"{error * 100:.1f} % against {FIT_LIMIT * 100:.0f} %")
    return float(amplitude), float(1 / rate)


def fit_or_floor(time, response, ui, window=TAIL_WINDOW, floor=TAIL_FLOOR):
    """fit_tail, or for a refused tail under floor rms, its end level at TAU_LIMIT."""
    try:
        return fit_tail(time, response, ui, window)
    except TailRefused:
        time = np.asarray(time, dtype=float)
        response = np.asarray(response, dtype=float)
        values = response[time >= time[-1] - window * ui]
        if np.sqrt(np.mean(values ** 2)) > floor:
            raise
        return float(values[-1]), TAU_LIMIT * ui


def remainder_sum(amplitude, tau, first_delay, ui):
    """Sum of a exp(-(d + k ui) / tau) over k >= 0, the cursors past the end."""
    return amplitude * np.exp(-first_delay / tau) / (1 - np.exp(-ui / tau))


# ------------------------------------------------------------------------------
# Record length
# ------------------------------------------------------------------------------

SUM_LIMIT  = 0.1e-3       # V, cursor sum of the small pulse
LAST_LIMIT = 5e-6         # V, its last cursor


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


def check_record(time, response, phase, ui, floor=TAIL_FLOOR):
    """Cursor sum with the remainder, and last cursor, of a small pulse.

    On a pulse small enough for the front end to be linear, the channel's dc
    block makes the cursors sum to zero, the remainder past the record's end
    included. A record whose sum is not within SUM_LIMIT, or whose last cursor
    is not under LAST_LIMIT, has cut its tail off or fitted it wrongly, and is
    refused. A tail that the fit refuses raises TailRefused unless it stays
    under floor rms, the floor scaled to the pulse as fit_or_floor's.
    """
    cursors = record_cursors(time, response, phase, ui)
    amplitude, tau = fit_or_floor(time, response, ui, floor=floor)
    end = float(np.asarray(time)[-1])
    first_delay = phase + (np.floor((end - phase) / ui) + 1) * ui - end
    total = float(cursors.sum() + remainder_sum(amplitude, tau, first_delay, ui))
    last = float(cursors[-1])
    if abs(total) > SUM_LIMIT or abs(last) >= LAST_LIMIT:
        raise RecordTooShort(f"record too short: cursor sum {total * 1e3:.3f} mV with the "
                             f"remainder, last cursor {last * 1e6:.2f} uV")
    return total, last


# ------------------------------------------------------------------------------
# Pulses over the two gain codes
# ------------------------------------------------------------------------------

def combine(weights_and_pulses):
    """sum of w p over (w, p), on the first pulse's time axis, remainders included."""
    (_, first), *_ = weights_and_pulses
    for _, pulse in weights_and_pulses:
        if pulse.time.shape != first.time.shape or not np.allclose(pulse.time, first.time):
            raise ValueError("pulses to combine lie on different time axes")
    total = lambda name: sum(weight * getattr(pulse, name) for weight, pulse in weights_and_pulses)
    remainder = [Exponential(weight * term.rise, weight * term.fall, term.tau)
                 for weight, pulse in weights_and_pulses if weight for term in pulse.remainder]
    return Pulse(first.time, total("rise"), total("fall"), total("offset"), first.ui, remainder)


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
