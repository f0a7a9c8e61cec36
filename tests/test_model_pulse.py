# ==============================================================================
# test_model_pulse.py : lane response from pulse responses
# ==============================================================================

import numpy as np
import pytest

from model.pulse import (HORIZON, TAU_LIMIT, AffinePulses, Pulse, RecordTooShort, TailRefused,
                         check_record, fit_or_floor, fit_tail, sample_voltages)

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
# Each slice at its own instant
# ------------------------------------------------------------------------------

def skewed_pulse():
    """An asymmetric pulse whose cursors all change with the sampling instant."""
    time = np.arange(0, 2e-9, 1e-12)
    rise = (0.12 * triangle(time, 500e-12, 1.5 * UI) - 0.05 * triangle(time, 640e-12, 2 * UI)
            + 0.01 * triangle(time, 900e-12, 3 * UI))
    return Pulse(time, rise, -0.8 * rise, 0.003, UI)


BITS = np.random.default_rng(4).integers(0, 2, 400)


@pytest.mark.parametrize("skew", [7e-12, -10e-12, 40e-12])
def test_skew_on_slice_1_samples_the_odd_samples_at_phase_plus_skew(skew):
    # -10 ps moves slice 1's first cursor from -4 to -3, so the two sets widen to one index
    pulse = skewed_pulse()
    samples, voltage, slope = sample_voltages(BITS, pulse.slice_cursors(500e-12, (0.0, skew)),
                                              pulse.offset)
    for side, phase in ((0, 500e-12), (1, 500e-12 + skew)):
        alone_n, alone, alone_slope = sample_voltages(BITS, pulse.cursors(phase), pulse.offset)
        own = samples % 2 == side
        at = np.searchsorted(alone_n, samples[own])
        assert np.array_equal(alone_n[at], samples[own])
        assert voltage[own] == pytest.approx(alone[at], abs=1e-12)
        assert slope[own] == pytest.approx(alone_slope[at], rel=1e-9, abs=1e-3)


def test_skew_on_both_slices_is_a_move_of_the_phase():
    pulse = skewed_pulse()
    both = sample_voltages(BITS, pulse.slice_cursors(500e-12, (9e-12, 9e-12)), pulse.offset)
    moved = sample_voltages(BITS, pulse.cursors(500e-12 + 9e-12), pulse.offset)
    for got, expected in zip(both, moved):
        assert np.array_equal(got, expected)


def test_slices_widen_to_one_index_with_zeros():
    pulse = skewed_pulse()
    early, late = pulse.slice_cursors(500e-12, (0.0, -10e-12))
    assert early["index"][0] == -4 and np.array_equal(early["index"], late["index"])
    assert late["one"][0] == 0.0 and late["zero_slope"][0] == 0.0
    alone = pulse.cursors(500e-12 + -10e-12)
    assert alone["index"][0] == -3
    assert np.array_equal(late["one"][1:1 + alone["one"].size], alone["one"])


def test_zero_skew_gives_one_shared_set():
    pulse = skewed_pulse()
    first, second = pulse.slice_cursors(500e-12)
    assert first is second
    assert all(np.array_equal(first[name], pulse.cursors(500e-12)[name]) for name in first)


def test_three_cursor_sets_fail():
    cursors = skewed_pulse().cursors(500e-12)
    with pytest.raises(ValueError):
        sample_voltages(BITS, (cursors, cursors, cursors), 0.0)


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


def slow_dc_blocked(stop, tau=8e-9, main=1.2e-3):
    """A zero-area pulse whose tail decays with tau: the main lobe, then -main spread out."""
    time = np.arange(0, stop, 1e-12)
    lobe = main * triangle(time, 500e-12, UI)
    instants = 500e-12 + UI * np.arange(1, 20000)
    tail = -main / np.exp(-(instants - 625e-12) / tau).sum()
    # from 600 ps, so that cursor 1 at 625 ps takes the tail's first value
    return time, lobe + np.where(time > 600e-12, tail * np.exp(-(time - 625e-12) / tau), 0.0)


def test_record_cut_short_is_kept_whole_by_its_remainder():
    # 15 ns of a 64-UI tail: the record alone sums to +0.2 mV, the remainder takes it back
    time, response = slow_dc_blocked(15e-9)
    cursors = np.interp(500e-12 + UI * np.arange(0, 115), time, response)
    assert cursors.sum() > 0.15e-3
    total, last = check_record(time, response, 500e-12, UI)
    assert abs(total) < 0.01e-3 and abs(last) < 5e-6


# ------------------------------------------------------------------------------
# Remainder past the record's end
# ------------------------------------------------------------------------------

def exponential_pulse(stop, tau, amplitude=-0.2e-3, start=2e-9):
    """A main lobe, then amplitude exp(-(t - start) / tau) from start on."""
    time = np.arange(0, stop, 1e-12)
    lobe = 0.1 * triangle(time, 500e-12, UI)
    tail = np.where(time >= start, amplitude * np.exp(-(time - start) / tau), 0.0)
    return time, lobe + tail


@pytest.mark.parametrize("tau", [3e-9, 12.5e-9, 25e-9])
def test_fit_gives_back_the_tail(tau):
    time, response = exponential_pulse(15e-9, tau)
    amplitude, fitted = fit_tail(time, response, UI)
    assert fitted == pytest.approx(tau, rel=1e-3)
    assert amplitude == pytest.approx(-0.2e-3 * np.exp(-(time[-1] - 2e-9) / tau), rel=1e-3)


@pytest.mark.parametrize("tau", [3e-9, 12.5e-9, 25e-9])
def test_remainder_cursors_give_back_the_cut_tail(tau):
    # the same pulse simulated ten times longer holds the cursors that the remainder must give
    time, response = exponential_pulse(15e-9, tau)
    pulse = Pulse(time, response, -0.5 * response, 0.0, UI).with_remainder()
    cursors = pulse.cursors(500e-12)
    index = cursors["index"]
    past = index > np.floor((time[-1] - 500e-12) / UI)
    assert index[-1] == HORIZON and past.sum() > 100
    instants = 500e-12 + index[past] * UI
    exact = -0.2e-3 * np.exp(-(instants - 2e-9) / tau)
    assert np.allclose(2 * cursors["one"][past][:-1], exact[:-1], rtol=2e-3, atol=0)
    assert np.allclose(-4 * cursors["zero"][past][:-1], exact[:-1], rtol=2e-3, atol=0)
    assert np.allclose(2 * cursors["one_slope"][past][:-1], -exact[:-1] / tau, rtol=2e-3, atol=0)
    # the last cursor carries everything from the horizon on
    beyond = -0.2e-3 * np.exp(-(instants[-1] + UI * np.arange(20000) - 2e-9) / tau).sum()
    assert 2 * cursors["one"][past][-1] == pytest.approx(beyond, rel=2e-3)
    whole = -0.2e-3 * np.exp(-(500e-12 + UI * np.arange(15, 20000) - 2e-9) / tau).sum()
    assert 2 * cursors["one"][index >= 15].sum() == pytest.approx(whole, rel=2e-3)


def test_pulse_without_remainder_ends_with_its_record():
    time, response = exponential_pulse(15e-9, 12.5e-9)
    pulse = Pulse(time, response, -response, 0.0, UI)
    assert pulse.cursors(500e-12)["index"][-1] == 115
    assert pulse.with_remainder().without_remainder().cursors(500e-12)["index"][-1] == 115


@pytest.mark.parametrize("tail", [
    lambda t: np.full_like(t, -20e-6),                             # flat
    lambda t: -20e-6 * np.exp((t - 15e-9) / 20e-9),                 # growing
    lambda t: -20e-6 * np.exp(-(t - 15e-9) / 60e-9),                # 480 UI, too slow to tell
])
def test_tail_that_does_not_decay_is_refused(tail):
    time = np.arange(0, 15e-9, 1e-12)
    response = 0.1 * triangle(time, 500e-12, UI) + np.where(time > 2e-9, tail(time), 0.0)
    with pytest.raises(TailRefused):
        fit_tail(time, response, UI)
    with pytest.raises(TailRefused):
        Pulse(time, response, -response, 0.0, UI).with_remainder()


def test_tail_of_two_exponentials_is_refused():
    # the sum crosses zero inside the window: -30 uV at 9 ns, +10 uV at 15 ns
    time = np.arange(0, 15e-9, 1e-12)
    response = (-60e-6 * np.exp(-(time - 9e-9) / 3e-9) + 30e-6 * np.exp(-(time - 9e-9) / 12e-9))
    with pytest.raises(TailRefused):
        fit_tail(time, response, UI)


def test_garbled_tail_fails():
    time, response = exponential_pulse(15e-9, 12.5e-9)
    broken = response.copy()
    broken[-100] = np.nan
    with pytest.raises(ValueError):
        fit_tail(time, broken, UI)
    with pytest.raises(ValueError):
        fit_tail(time, response[:-3], UI)
    with pytest.raises(RecordTooShort):
        fit_tail(time[:4000], response[:4000], UI)
    with pytest.raises(TailRefused):
        fit_tail(time, np.where(time > 5e-9, 0.0, response), UI)


def test_remainders_combine_with_their_pulses():
    time, slow = exponential_pulse(15e-9, 12.5e-9)
    _, fast = exponential_pulse(15e-9, 3e-9, amplitude=0.3e-3)
    one = Pulse(time, slow, -slow, 0.0, UI).with_remainder()
    two = Pulse(time, fast, -fast, 0.0, UI).with_remainder()
    both = Pulse(time, 3 * slow - fast, -(3 * slow - fast), 0.0, UI)
    got = AffinePulses(one, (0, 0), two, two)(-1, 0).cursors(500e-12)
    # one pulse minus the other: its remainder is the difference of the two exponentials
    instants = 500e-12 + got["index"][-10:-1] * UI
    exact = (-0.2e-3 * np.exp(-(instants - 2e-9) / 12.5e-9)
             - 0.3e-3 * np.exp(-(instants - 2e-9) / 3e-9))
    assert np.allclose(2 * got["one"][-10:-1], exact, rtol=2e-3, atol=0)
    assert both.cursors(500e-12)["index"][-1] < got["index"][-1]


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


@pytest.mark.parametrize("level", [3e-6, -4e-6])
def test_slow_tail_under_the_floor_continues_at_the_slowest_decay(level):
    time = np.arange(0, 15e-9, 1e-12)
    response = 0.1 * triangle(time, 500e-12, UI) + np.where(time > 2e-9, level, 0.0)
    with pytest.raises(TailRefused):
        fit_tail(time, response, UI)
    amplitude, tau = fit_or_floor(time, response, UI)
    assert amplitude == pytest.approx(level)
    assert tau == pytest.approx(TAU_LIMIT * UI)
    pulse = Pulse(time, response, -response, 0.0, UI).with_remainder()
    assert pulse.remainder[0].rise == pytest.approx(level)
    assert pulse.remainder[1].fall == pytest.approx(-level)


def test_two_exponentials_under_the_floor_are_continued_not_refused():
    time = np.arange(0, 15e-9, 1e-12)
    response = (-6e-6 * np.exp(-(time - 9e-9) / 3e-9) + 3e-6 * np.exp(-(time - 9e-9) / 12e-9))
    amplitude, tau = fit_or_floor(time, response, UI)
    assert amplitude == pytest.approx(response[-1])
    assert tau == pytest.approx(TAU_LIMIT * UI)


@pytest.mark.parametrize("level, refused", [(0.3e-6, False), (3e-6, True)])
def test_small_pulse_floor_scales_with_the_pulse(level, refused):
    # a tenth-amplitude record gets a tenth of the floor
    time, response = slow_dc_blocked(15e-9, main=0.12e-3)
    response = response + np.where(time > 2e-9, level, 0.0)
    if refused:
        with pytest.raises(TailRefused):
            check_record(time, response, 500e-12, UI, floor=1e-6)
    else:
        check_record(time, response, 500e-12, UI, floor=1e-6)
