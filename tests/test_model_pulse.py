# ==============================================================================
# test_model_pulse.py : lane response from pulse responses
# ==============================================================================

import numpy as np
import pytest

from model.pulse import Pulse, sample_voltages

UI = 125e-12


def triangle(time, centre, width):
    return np.clip(1 - np.abs(time - centre) / width, 0, None)


def make_pulse(offset=0.0, fall_scale=1.0):
    time = np.arange(0, 2e-9, 1e-12)
    rise = 0.12 * triangle(time, 500e-12, UI) - 0.12 * triangle(time, 500e-12 + UI, UI)
    return Pulse(time, rise, -fall_scale * rise, offset, UI)


def test_linear_pulse_gives_dicode_levels():
    pulse = make_pulse(offset=0.002)
    bits = np.array([0, 0, 0, 0, 1, 1, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0])
    samples, voltage, _ = sample_voltages(bits, pulse.cursors(500e-12), pulse.offset)
    for n, value in zip(samples, voltage):
        expected = 0.002 + 0.06 * ((2 * bits[n] - 1) - (2 * bits[n - 1] - 1))
        assert value == pytest.approx(expected, abs=1e-9)


def test_fall_polarity_is_used_for_zeros():
    pulse = make_pulse(fall_scale=0.5)
    cursors = pulse.cursors(500e-12)
    main = list(cursors["index"]).index(0)
    assert cursors["one"][main] == pytest.approx(0.06)
    assert cursors["zero"][main] == pytest.approx(-0.03)


def test_slope_of_a_ramp():
    time = np.arange(0, 2e-9, 1e-12)
    rise = np.where((time > 400e-12) & (time < 600e-12), (time - 400e-12) * 1e9, 0.0)
    pulse = Pulse(time, rise, -rise, 0.0, UI)
    cursors = pulse.cursors(500e-12)
    main = list(cursors["index"]).index(0)
    assert cursors["one_slope"][main] == pytest.approx(0.5e9, rel=1e-6)


def test_phase_outside_the_pulse_fails():
    pulse = make_pulse()
    with pytest.raises(ValueError):
        pulse.cursors(-1e-9)


def test_mismatched_arrays_fail():
    with pytest.raises(ValueError):
        Pulse(np.arange(10.0), np.zeros(9), np.zeros(10), 0.0, UI)
