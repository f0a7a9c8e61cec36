# ==============================================================================
# test_model_train.py : sign-sign training and the long run
# ==============================================================================

import numpy as np
import pytest

from model.link import Impairments, NOMINAL_THRESHOLDS, levels, long_run, phase_sweep
from model.pulse import Pulse
from model.train import Codes, Schedule, train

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


@pytest.mark.parametrize("start", [2, 15])
def test_training_finds_the_low_frequency_gain(start):
    phase = synthetic(BEST_LF).main_cursor_time()
    codes, _ = train(synthetic, phase, NOMINAL_THRESHOLDS, IMPAIRMENTS, Codes(lf_gain=start),
                     Schedule(), seed=1)
    assert abs(codes.lf_gain - BEST_LF) <= 1
    assert -64 < codes.dfe_tap < -16
    assert abs(codes.ffe_pre) <= 2 and abs(codes.ffe_post) <= 3


def test_training_repeats_with_its_seed():
    phase = synthetic(BEST_LF).main_cursor_time()
    first = train(synthetic, phase, NOMINAL_THRESHOLDS, IMPAIRMENTS, Codes(lf_gain=5), Schedule(), 3)
    second = train(synthetic, phase, NOMINAL_THRESHOLDS, IMPAIRMENTS, Codes(lf_gain=5), Schedule(), 3)
    assert first == second


def test_long_run_counts_errors_of_a_wrong_tap():
    pulse = synthetic(BEST_LF)
    phase = pulse.main_cursor_time()
    good = long_run(pulse, phase, NOMINAL_THRESHOLDS, IMPAIRMENTS, (0, 0, -48), 20000, 1)
    bad = long_run(pulse, phase, NOMINAL_THRESHOLDS, IMPAIRMENTS, (0, 0, 0), 20000, 1)
    assert good[0] == 0 and good[1] > 19000
    assert bad[0] > 1000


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


def test_dfe_tap_never_trains_positive():
    phase = synthetic(BEST_LF).main_cursor_time()
    schedule = Schedule(settle_words=300, post_words=0)
    codes, _ = train(synthetic, phase, NOMINAL_THRESHOLDS, IMPAIRMENTS,
                     Codes(lf_gain=BEST_LF, dfe_tap=40), schedule, seed=4)
    assert max(entry[2] for entry in schedule.history) <= 0
    assert codes.dfe_tap < -16
