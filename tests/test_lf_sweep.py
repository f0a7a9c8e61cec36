# ==============================================================================
# test_lf_sweep.py : measurement code of the lf_gain sweep
# ==============================================================================

import numpy as np
import pytest

from benches import lf_sweep
from model.pulse import Pulse

UI = 125e-12


# ------------------------------------------------------------------------------
# Synthetic pulses
# ------------------------------------------------------------------------------

def known_pulse(cursors, main=1.8e-9, width=25e-12, record=40):
    """Pulse whose cursors c_k at the main cursor time are the values given.

    cursors maps k to c_k. Each term is a narrow Gaussian, so the cursors fall
    on the peaks and the best phase is the main cursor time.
    """
    time = np.arange(0.0, main + record * UI, 1e-12)
    shape = np.zeros_like(time)
    for k, value in cursors.items():
        shape += value * np.exp(-((time - main - k * UI) / width) ** 2)
    return Pulse(time, 2 * shape, -2 * shape, 0.0, UI)


DICODE = {0: 0.060, 1: -0.065, 2: 0.004, 3: 0.002, 4: -0.001}


# ------------------------------------------------------------------------------
# Cursors, phase and figures
# ------------------------------------------------------------------------------

def test_cursors_of_a_known_pulse():
    figures = lf_sweep.pulse_figures(known_pulse(DICODE))
    assert figures["phase"] == pytest.approx(1.8e-9, abs=2e-12)
    for k, value in DICODE.items():
        assert figures["cursor"][k] == pytest.approx(value, abs=1e-4)
    assert figures["cursor"][-1] == pytest.approx(0.0, abs=1e-6)
    assert figures["outer"] == pytest.approx(0.125, abs=2e-4)
    assert figures["tail"] == pytest.approx(0.001, abs=1e-4)
    assert figures["isi"] == pytest.approx(0.007, abs=1e-4)
    assert figures["sum"] == pytest.approx(0.0, abs=2e-4)


def test_cursors_scale_with_the_pulse():
    single = lf_sweep.pulse_figures(known_pulse(DICODE))
    double = lf_sweep.pulse_figures(known_pulse({k: 2 * v for k, v in DICODE.items()}))
    assert double["outer"] == pytest.approx(2 * single["outer"], rel=1e-3)
    assert double["cursor"][2] == pytest.approx(2 * single["cursor"][2], rel=1e-2)


def test_best_phase_leaves_the_main_cursor_time_for_less_isi():
    # a wide pulse whose cursor 2 falls to zero 20 ps before the main cursor time
    time = np.arange(0.0, 8e-9, 1e-12)
    main = 1.8e-9
    shape = (0.06 * np.exp(-((time - main) / 60e-12) ** 2)
             + 0.01 * np.exp(-((time - main - 2 * UI - 20e-12) / 15e-12) ** 2))
    pulse = Pulse(time, 2 * shape, -2 * shape, 0.0, UI)
    assert pulse.main_cursor_time() == pytest.approx(main, abs=1e-12)
    phase = lf_sweep.best_phase(pulse)
    assert phase < main - 5e-12


def test_short_record_is_refused():
    pulse = known_pulse(DICODE, record=3)
    with pytest.raises(lf_sweep.SweepError):
        lf_sweep.pulse_figures(pulse)


# ------------------------------------------------------------------------------
# Null and interpolation
# ------------------------------------------------------------------------------

def test_null_between_sweep_codes():
    codes = [1, 5, 9, 13]
    cursor2 = [2.0 * (6.5 - code) for code in codes]
    assert lf_sweep.null_code(codes, cursor2) == pytest.approx(6.5)


def test_null_is_linear_between_the_codes_either_side():
    assert lf_sweep.null_code([4, 5], [1.5, -0.5]) == pytest.approx(4.75)
    assert lf_sweep.null_code([4, 5], [0.5, -1.5]) == pytest.approx(4.25)


@pytest.mark.parametrize("cursor2", [[3.0, 2.0, 1.0], [-1.0, -2.0, -3.0]])
def test_no_null_when_cursor_2_keeps_its_sign(cursor2):
    assert lf_sweep.null_code([0, 7, 15], cursor2) is None


def test_rising_cursor_2_is_no_null():
    # more lf_gain pulls cursor 2 down; a crossing the other way is not the null
    assert lf_sweep.null_code([0, 7, 15], [-2.0, 0.0, 2.0]) is None


@pytest.mark.parametrize("codes, cursor2", [([5, 1, 9], [1.0, 2.0, -1.0]),
                                            ([1, 5, 9], [1.0, np.nan, -1.0]),
                                            ([1, 5, 9], [1.0, -1.0]),
                                            ([1], [1.0])])
def test_null_rejects_garbled_input(codes, cursor2):
    with pytest.raises(ValueError):
        lf_sweep.null_code(codes, cursor2)


def test_value_at_interpolates_and_refuses_to_extrapolate():
    assert lf_sweep.value_at([1, 5, 9], [0.10, 0.12, 0.16], 7) == pytest.approx(0.14)
    with pytest.raises(ValueError):
        lf_sweep.value_at([1, 5, 9], [0.10, 0.12, 0.16], 10)


# ------------------------------------------------------------------------------
# AGC
# ------------------------------------------------------------------------------

def test_agc_takes_the_lowest_passing_code_in_either_order():
    levels = {0: 0.100, 1: 0.119, 2: 0.131, 3: 0.150}
    assert lf_sweep.agc_code(levels) == 2
    assert lf_sweep.agc_code(dict(reversed(list(levels.items())))) == 2


def test_agc_skips_codes_without_a_null_and_fails_without_a_pass():
    assert lf_sweep.agc_code({0: None, 1: 0.125}) == 1
    assert lf_sweep.agc_code({0: 0.110, 1: None}) is None


def test_neighbours_bracket_the_null_inside_the_range():
    assert lf_sweep.neighbours(4.67) == [4, 5]
    assert lf_sweep.neighbours(6.0) == [6, 7]
    assert lf_sweep.neighbours(15.0) == [14, 15]


# ------------------------------------------------------------------------------
# Search on a stand-in for the simulations
# ------------------------------------------------------------------------------

class KnownSweeper(lf_sweep.Sweeper):
    """Sweeper whose figures come from formulas instead of ngspice."""

    def __init__(self, cursor2, outer):
        super().__init__(folder=None)
        self.cursor2 = cursor2
        self.outer = outer

    def need(self, points):
        for pkg, code, scale in points:
            if (pkg, code, scale) not in self.figures:
                self.runs += 2
                self.figures[(pkg, code, scale)] = {
                    "cursor": {2: self.cursor2(pkg, code)}, "outer": self.outer(pkg, code)}


def bent_cursor2(pkg, code, offset=6.3):
    # zero at offset + pkg; curved, so a line from code 5 to 9 misses the pair 6, 7
    null = offset + pkg
    return (null - code) * (1 + 0.3 * code) * 1e-3


def test_sweep_walks_to_the_codes_either_side_of_a_curved_null():
    sweeper = KnownSweeper(bent_cursor2, lambda pkg, code: 0.13)
    null, outer = sweeper.sweep(0, [1, 5, 9, 13])
    assert null == pytest.approx(6 + 0.84 / 3.01, abs=1e-3)
    assert outer == pytest.approx(0.13)


def test_agc_search_steps_up_past_a_code_that_fails_at_its_null():
    # pk_gain 1 clears 120 mV at the screening code 9 (121.5 mV) but not at its
    # null near 7.3 (118.95 mV); pk_gain 2 clears it at its null near 8.3
    sweeper = KnownSweeper(bent_cursor2, lambda pkg, code: 0.100 + 0.008 * pkg + 0.0015 * code)
    pkg, null = lf_sweep.find_agc(sweeper, [1, 5, 9, 13])
    assert pkg == 2
    assert null == pytest.approx(8.3, abs=0.05)


def test_agc_search_steps_down_when_the_null_lies_above_the_screening_code():
    # the screening at code 9 stops at pk_gain 2 (123.5 mV), but pk_gain 1
    # clears 120 mV at its own null near 11.3 (121.95 mV)
    cursor2 = lambda pkg, code: bent_cursor2(pkg, code, offset=10.3)
    sweeper = KnownSweeper(cursor2, lambda pkg, code: 0.100 + 0.005 * pkg + 0.0015 * code)
    pkg, null = lf_sweep.find_agc(sweeper, [1, 5, 9, 13])
    assert pkg == 1
    assert null == pytest.approx(11.3, abs=0.05)


def test_agc_search_fails_when_no_code_reaches_the_level():
    sweeper = KnownSweeper(bent_cursor2, lambda pkg, code: 0.100)
    with pytest.raises(lf_sweep.SweepError):
        lf_sweep.find_agc(sweeper, [1, 5, 9, 13])
