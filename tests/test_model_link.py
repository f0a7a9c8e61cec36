# ==============================================================================
# test_model_link.py : levels, phase sweep and long run of the lane
# ==============================================================================

import numpy as np
import pytest

from model.link import (Impairments, NOMINAL_THRESHOLDS, equalised_cursors, eye_at, levels,
                        long_run, per_sample, phase_sweep)
from model.pulse import Pulse

UI      = 125e-12
TIME    = np.arange(0, 6e-9, 1e-12)
BEST_LF = 9


def bump(centre):
    return np.exp(-0.5 * ((TIME - centre) / 35e-12) ** 2)


def synthetic(code):
    """Dicode pulse whose tail over cursors 2 and on falls with code, zero at 9."""
    start = 1e-9
    rise = 0.12 * (bump(start) - 0.95 * bump(start + UI))
    tail = np.where(TIME > start + 2 * UI, np.exp(-(TIME - start - 2 * UI) / 1e-9), 0.0)
    rise = rise - (code - BEST_LF) * 0.003 * tail
    return Pulse(TIME, rise, -rise, 0.002, UI)


IMPAIRMENTS = Impairments(2.6e-3, 2.5e-12)


def test_long_run_counts_errors_of_a_wrong_tap():
    pulse = synthetic(BEST_LF)
    phase = pulse.main_cursor_time()
    good = long_run(pulse, phase, NOMINAL_THRESHOLDS, IMPAIRMENTS, (0, 0, -48), 20000, 1)
    bad = long_run(pulse, phase, NOMINAL_THRESHOLDS, IMPAIRMENTS, (0, 0, 0), 20000, 1)
    assert good[0] == 0 and good[1] > 19000
    assert bad[0] > 1000


def test_long_run_starts_its_dfe_from_the_bit_sent():
    # With cursors to 256 the first decision falls on PRBS31's run of 24 ones
    # at bits 254 to 277; a DFE started at 0 copies its error through the run.
    time = np.arange(0, 10e-9, 1e-12)
    rise = 0.12 * (np.exp(-0.5 * ((time - 1e-9) / 35e-12) ** 2)
                   - 0.95 * np.exp(-0.5 * ((time - 1e-9 - UI) / 35e-12) ** 2))
    rise += np.where(time > 2e-9, 1e-4 * np.exp(-(time - 2e-9) / 3e-9), 0.0)
    pulse = Pulse(time, rise, -rise, 0.0, UI).with_remainder()
    assert pulse.cursors(1e-9)["index"][-1] == 256
    errors, compared = long_run(pulse, 1e-9, NOMINAL_THRESHOLDS, Impairments(1e-4, 0.0),
                                (0, 0, -48), 2000, 1)
    assert errors == 0 and compared == 2062


def test_levels_of_the_synthetic_dicode():
    pulse = synthetic(BEST_LF)
    budget = levels(pulse, pulse.main_cursor_time(), NOMINAL_THRESHOLDS, IMPAIRMENTS)
    # transition level (h0 - h1) = (120 + 114) / 2 mV at the main cursor
    assert budget["level"] == pytest.approx(0.117, abs=0.002)
    assert budget["isi"] < 0.002
    assert budget["tail"] == pytest.approx(7.034 * budget["sigma"] + budget["isi"], abs=1e-6)


def test_phase_sweep_opens_around_the_main_cursor():
    pulse = synthetic(BEST_LF)
    phases, eyes, _, best, width = phase_sweep(pulse, NOMINAL_THRESHOLDS, IMPAIRMENTS, (0, 0, -48))
    assert eyes[best] == pytest.approx(2.0)
    assert abs(phases[best] - pulse.main_cursor_time()) < 30e-12
    assert 0.1 * UI < width < UI



# ------------------------------------------------------------------------------
# Cursors after the FFE
# ------------------------------------------------------------------------------

def cursor_pulse(values):
    """A pulse whose swing h[k] at 1 ns + k UI is values[k], linear between."""
    rise = np.zeros_like(TIME)
    for k, value in values.items():
        rise += value * np.clip(1 - np.abs(TIME - 1e-9 - k * UI) / UI, 0, None)
    return Pulse(TIME, rise, -rise, 0.0, UI)


def test_equalised_cursors_take_each_tap_on_its_own_side():
    # h[-1] 12.5 mV and h[1] -50 mV; ffe_pre -2 cancels h[-1] with h[0] 100 mV,
    # ffe_post +4 moves h[2] by 4 h[1] / 16 = -12.5 mV from +20 mV to +7.5 mV
    pulse = cursor_pulse({-1: 0.0125, 0: 0.1, 1: -0.05, 2: 0.02})
    index, swing, equalised = equalised_cursors(pulse.cursors(1e-9), (-2, 4, 0))
    at = dict(zip(index, equalised))
    assert at[-1] == pytest.approx(0.0, abs=1e-9)
    assert at[2] == pytest.approx(0.0075, abs=1e-9)
    assert at[1] == pytest.approx(-0.05 + (-2 * 0.02 + 4 * 0.1) / 16, abs=1e-9)
    swapped = dict(zip(index, equalised_cursors(pulse.cursors(1e-9), (4, -2, 0))[2]))
    assert swapped[-1] == pytest.approx(0.0125 + 4 * 0.1 / 16, abs=1e-9)


def test_residual_isi_counts_after_the_ffe():
    pulse = cursor_pulse({-1: 0.0125, 0: 0.1, 1: -0.05, 2: 0.02, 3: -0.004})
    quiet = Impairments(1e-4, 0.0)
    raw = levels(pulse, 1e-9, NOMINAL_THRESHOLDS, quiet)
    equalised = levels(pulse, 1e-9, NOMINAL_THRESHOLDS, quiet, (-2, 4, 0))
    # After the FFE (ffe_pre -2, ffe_post +4): g[-2] = -2 x 12.5 / 16 = -1.5625,
    # g[-1] = 0, g[2] = 20 + (-2 x -4 + 4 x -50) / 16 = 8, g[3] = -4 + 4 x 20 / 16
    # = 1 and g[4] = 4 x -4 / 16 = -1 mV, each counted at half its swing
    assert raw["isi"] == pytest.approx((0.0125 + 0.02 + 0.004) / 2, abs=1e-9)
    assert equalised["isi"] == pytest.approx((1.5625 + 8 + 1 + 1) / 2 * 1e-3, abs=1e-9)
    assert equalised["cursor2"] == pytest.approx(0.008, abs=1e-9)


def test_slow_tail_counts_the_cursors_past_12_only():
    # cursor 12 lies outside the slow tail, 13 and 20 inside; the FFE's post tap
    # moves g[13] by 4 h[12] / 16 = -0.5 mV from +1.5 to +1.0 mV, and adds
    # g[14] = 4 h[13] / 16 = +0.375 mV and g[21] = 4 h[20] / 16 = -0.25 mV
    pulse = cursor_pulse({0: 0.1, 1: -0.05, 12: -0.002, 13: 0.0015, 20: -0.001})
    quiet = Impairments(1e-4, 0.0)
    raw = levels(pulse, 1e-9, NOMINAL_THRESHOLDS, quiet)
    equalised = levels(pulse, 1e-9, NOMINAL_THRESHOLDS, quiet, (0, 4, 0))
    assert raw["slow_tail"] == pytest.approx((0.0015 + 0.001) / 2, abs=1e-9)
    assert equalised["slow_tail"] == pytest.approx((1.0 + 0.375 + 1.0 + 0.25) / 2 * 1e-3, abs=1e-9)
    assert raw["isi"] == pytest.approx(raw["slow_tail"] + 0.001, abs=1e-9)


def test_slow_tail_holds_the_remainder_past_the_record():
    # a tail of -0.2 mV exp(-t / 8 ns) from 1 ns + 13 UI, cut at 12 ns
    time = np.arange(0, 12e-9, 1e-12)
    start = 1e-9 + 13 * UI
    lobe = 0.1 * bump(1e-9) - 0.05 * bump(1e-9 + UI)
    tail = np.where(time > start - 10e-12, -0.2e-3 * np.exp(-(time - start) / 8e-9), 0.0)
    rise = np.concatenate([lobe, np.zeros(time.size - TIME.size)]) + tail
    pulse = Pulse(time, rise, -rise, 0.0, UI).with_remainder()
    quiet = Impairments(1e-4, 0.0)
    whole = 0.2e-3 * np.exp(-np.arange(20000) * UI / 8e-9).sum()
    assert levels(pulse, 1e-9, NOMINAL_THRESHOLDS, quiet)["slow_tail"] == pytest.approx(
        whole / 2, rel=5e-3)
    assert levels(pulse.without_remainder(), 1e-9, NOMINAL_THRESHOLDS,
                  quiet)["slow_tail"] < 0.75 * whole / 2


def test_threshold_rows_of_each_slice():
    rows = np.vstack([NOMINAL_THRESHOLDS, NOMINAL_THRESHOLDS + 0.005])
    picked = per_sample(rows, np.array([4, 5, 6]))
    assert np.allclose(picked[1], NOMINAL_THRESHOLDS + 0.005)
    assert np.allclose(picked[0], NOMINAL_THRESHOLDS)
    with pytest.raises(ValueError):
        per_sample(np.zeros((3, 7)), np.array([0, 1]))


def test_tail_counts_the_worse_slice_against_its_taps():
    pulse = cursor_pulse({0: 0.1, 1: -0.1})
    quiet = Impairments(1e-4, 0.0)
    rows = np.vstack([NOMINAL_THRESHOLDS, NOMINAL_THRESHOLDS])
    rows[1, 4] += 0.006
    budget = levels(pulse, 1e-9, rows, quiet, taps_v=NOMINAL_THRESHOLDS)
    assert budget["tail"] == pytest.approx(7.034 * budget["sigma"] + budget["isi"] + 0.006, abs=1e-9)


def test_long_run_reads_each_slice_with_its_own_thresholds():
    # slice 1's comparators 100 mV high: its 0-level samples after a 1 read as 0s
    pulse = synthetic(BEST_LF)
    phase = pulse.main_cursor_time()
    rows = np.vstack([NOMINAL_THRESHOLDS, NOMINAL_THRESHOLDS])
    good = long_run(pulse, phase, rows, IMPAIRMENTS, (0, 0, -48), 20000, 1)
    rows[1] += 0.100
    bad = long_run(pulse, phase, rows, IMPAIRMENTS, (0, 0, -48), 20000, 1)
    assert good[0] == 0
    assert bad[0] > 100


# ------------------------------------------------------------------------------
# Each slice at its own instant
# ------------------------------------------------------------------------------

SKEW_ROWS = np.vstack([NOMINAL_THRESHOLDS, NOMINAL_THRESHOLDS + 0.004])
SKEW_TAPS = (-1, 2, -48)


def test_zero_slice_delays_leave_every_figure_as_before():
    # Digests and float.hex values from the model before slices carried their
    # own delays, on the synthetic dicode at its best lf_gain. The sweep is
    # digested at ten significant digits, since the last bits of its vector
    # maths differ between processors.
    from hashlib import sha256
    pulse = synthetic(BEST_LF)
    impairments = Impairments(3e-3, 3e-12)
    phases, eyes, margins, best, width = phase_sweep(pulse, SKEW_ROWS, impairments, SKEW_TAPS,
                                                     slice_delay=(0.0, 0.0))
    text = ",".join(f"{value:.9e}" for values in (phases, eyes, margins)
                    for value in np.asarray(values, dtype=float))
    digest = sha256(text.encode()).hexdigest()[:16]
    assert (digest, best, float(width).hex()) == ("031484ce1b598fdb", 50, "0x1.8bd2fdda89100p-36")
    phase = float(phases[best])
    budget = levels(pulse, phase, SKEW_ROWS, impairments, SKEW_TAPS, slice_delay=(0.0, 0.0))
    assert {name: float(value).hex() for name, value in budget.items()} == {
        "level":     "0x1.de6aeb2c38104p-4",
        "isi":       "0x1.642caced70133p-7",
        "slow_tail": "0x0.0p+0",
        "sigma":     "0x1.898a57c8c2875p-9",
        "cursor2":   "-0x1.d874de45ac84cp-7",
        "tail":      "0x1.26d2634bc74c7p-5"}
    assert long_run(pulse, phase + 25e-12, SKEW_ROWS, impairments, SKEW_TAPS, 20000, 1,
                    (0.0, 0.0)) == (671, 20062)


def test_one_skew_on_both_slices_is_a_move_of_the_phase():
    pulse = synthetic(BEST_LF)
    phase = pulse.main_cursor_time()
    skew = 12e-12
    assert eye_at(pulse, phase, SKEW_ROWS, IMPAIRMENTS, SKEW_TAPS, slice_delay=(skew, skew)) \
        == eye_at(pulse, phase + skew, SKEW_ROWS, IMPAIRMENTS, SKEW_TAPS)
    assert long_run(pulse, phase, SKEW_ROWS, IMPAIRMENTS, SKEW_TAPS, 5000, 2, (skew, skew)) \
        == long_run(pulse, phase + skew, SKEW_ROWS, IMPAIRMENTS, SKEW_TAPS, 5000, 2)


def test_ffe_takes_its_neighbours_from_the_other_slice():
    pulse = synthetic(BEST_LF)
    phase = pulse.main_cursor_time()
    own, other = pulse.slice_cursors(phase, (0.0, 20e-12))
    index, swing, equalised = equalised_cursors(own, (-3, 5, 0), other)
    neighbour = other["one"] - other["zero"]
    padded = np.concatenate([[0.0], neighbour, [0.0]])
    assert equalised == pytest.approx(swing + (-3 * padded[2:] + 5 * padded[:-2]) / 16, abs=1e-15)
    assert not np.allclose(equalised, equalised_cursors(own, (-3, 5, 0))[2], atol=1e-6)
    with pytest.raises(ValueError):
        equalised_cursors(own, (-3, 5, 0), dict(other, index=other["index"] + 1))


def test_levels_report_the_worse_slice():
    # Without FFE taps each slice's figures are those of its own instant alone
    pulse = synthetic(BEST_LF)
    phase = pulse.main_cursor_time()
    skew = 30e-12
    quiet = Impairments(1e-4, 0.0)
    early = levels(pulse, phase, SKEW_ROWS, quiet)
    late = levels(pulse, phase + skew, SKEW_ROWS, quiet)
    both = levels(pulse, phase, SKEW_ROWS, quiet, slice_delay=(0.0, skew))
    assert late["level"] < early["level"] and late["isi"] > early["isi"]
    assert both["level"] == min(early["level"], late["level"])
    assert both["isi"] == max(early["isi"], late["isi"])
    assert abs(both["cursor2"]) == max(abs(early["cursor2"]), abs(late["cursor2"]))
    assert both["tail"] == pytest.approx(7.034 * both["sigma"] + both["isi"] + 0.004, abs=1e-6)


def test_long_run_counts_errors_of_a_slice_sampling_late():
    pulse = synthetic(BEST_LF)
    phase = pulse.main_cursor_time()
    good = long_run(pulse, phase, SKEW_ROWS, IMPAIRMENTS, (0, 0, -48), 20000, 1)
    late = long_run(pulse, phase, SKEW_ROWS, IMPAIRMENTS, (0, 0, -48), 20000, 1, (0.0, 0.4 * UI))
    early = long_run(pulse, phase, SKEW_ROWS, IMPAIRMENTS, (0, 0, -48), 20000, 1, (0.4 * UI, 0.0))
    assert good[0] == 0
    assert late[0] > 100 and early[0] > 100


def test_phase_sweep_narrows_with_a_skew_between_the_slices():
    pulse = synthetic(BEST_LF)
    _, _, _, _, aligned_width = phase_sweep(pulse, NOMINAL_THRESHOLDS, IMPAIRMENTS, (0, 0, -48),
                                            step=5e-12)
    _, _, _, _, skewed_width = phase_sweep(pulse, NOMINAL_THRESHOLDS, IMPAIRMENTS, (0, 0, -48),
                                           step=5e-12, slice_delay=(0.0, 10e-12))
    assert skewed_width == pytest.approx(aligned_width - 10e-12, abs=5e-12)
