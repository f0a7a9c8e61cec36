# ==============================================================================
# test_model_pulse.py : lane response from pulse responses
# ==============================================================================

import numpy as np
import pytest

from model.pulse import AffinePulses, Pulse, RecordTooShort, check_record, sample_voltages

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


# ------------------------------------------------------------------------------
# Record length
# ------------------------------------------------------------------------------

def dc_blocked(stop):
    """A pulse of zero area whose tail decays with 2 ns: 12 mV, then -12 mV spread out."""
    time = np.arange(0, stop, 1e-12)
    main = 0.012 * triangle(time, 500e-12, UI)
    tail = np.where(time > 625e-12, np.exp(-(time - 625e-12) / 2e-9), 0.0)
    instants = 500e-12 + UI * np.arange(1, 400)
    tail *= -0.012 / np.interp(instants, time, tail, right=0.0).sum()
    return time, main + tail


def test_long_record_passes():
    time, response = dc_blocked(40e-9)
    total, last = check_record(time, response, 500e-12, UI)
    assert abs(total) < 0.02e-3 and abs(last) < 5e-6


@pytest.mark.parametrize("stop", [4e-9, 8e-9])
def test_short_record_is_refused(stop):
    time, response = dc_blocked(stop)
    with pytest.raises(RecordTooShort):
        check_record(time, response, 500e-12, UI)


def test_record_whose_sum_stays_off_zero_is_refused():
    time, response = dc_blocked(40e-9)
    with pytest.raises(RecordTooShort):
        check_record(time, response + 0.3e-3 * triangle(time, 1.5e-9, UI), 500e-12, UI)


def test_garbled_record_fails():
    time, response = dc_blocked(40e-9)
    with pytest.raises(ValueError):
        check_record(time, response[:-5], 500e-12, UI)


# ------------------------------------------------------------------------------
# Pulses over the two gain codes
# ------------------------------------------------------------------------------

TIME = np.arange(0, 2e-9, 1e-12)
PEAK = 0.01 * triangle(TIME, 500e-12, UI)              # one peaking slice
SLOW = 0.002 * triangle(TIME, 700e-12, 4 * UI)          # one low-pass unit


def exact(pk, lf):
    """A front end whose pulse is (4 + pk) slices plus (4 + lf) units, offset by lf."""
    rise = (4 + pk) * PEAK + (4 + lf) * SLOW
    return Pulse(TIME, rise, -0.9 * rise, 0.001 * lf, UI)


def library():
    return AffinePulses.from_anchors((1, 4), exact(1, 4), (6, 4), exact(6, 4),
                                     (1, 12), exact(1, 12))


@pytest.mark.parametrize("pk, lf", [(3, 9), (0, 0), (7, 15), (6, 2), (1, 4)])
def test_affine_pulses_between_below_and_above_the_anchors(pk, lf):
    got = library()(pk, lf)
    want = exact(pk, lf)
    assert np.allclose(got.rise, want.rise, atol=1e-12)
    assert np.allclose(got.fall, want.fall, atol=1e-12)
    assert got.offset == pytest.approx(want.offset, abs=1e-12)


def test_affine_pulses_keep_each_axis_apart():
    # a swapped axis or a weight read from the wrong anchor moves the main cursor
    got = library()(7, 0)
    assert got.rise.max() == pytest.approx(exact(7, 0).rise.max(), rel=1e-9)
    assert got.rise.max() != pytest.approx(exact(0, 7).rise.max(), rel=1e-3)


def test_rebased_library_is_exact_at_its_new_base():
    measured = Pulse(TIME, exact(5, 9).rise * 1.02, exact(5, 9).fall, 0.003, UI)
    moved = library().rebased((5, 9), measured)
    assert np.allclose(moved(5, 9).rise, measured.rise)
    assert np.allclose(moved(6, 9).rise - moved(5, 9).rise, exact(6, 9).rise - exact(5, 9).rise)


def test_anchors_on_one_axis_only_fail():
    with pytest.raises(ValueError):
        AffinePulses.from_anchors((1, 4), exact(1, 4), (6, 5), exact(6, 5), (1, 12), exact(1, 12))
