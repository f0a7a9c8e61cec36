# ==============================================================================
# test_model_eye.py : eye at the ADC input and the statistical eye
# ==============================================================================

import numpy as np
import pytest

from model.eye import adc_eye_height, best_phase, code_probabilities, open_range, statistical_eye
from model.link import NOMINAL_THRESHOLDS
from model.prbs import prbs_order


def two_level(ones, zeros, previous):
    voltage = np.concatenate([ones, zeros])
    bits = np.array([1] * len(ones) + [0] * len(zeros))
    return voltage, bits, np.asarray(previous)


def test_eye_of_a_two_level_signal():
    voltage = np.array([0.10, 0.11, -0.10, -0.09, 0.10, -0.10, 0.12, -0.08])
    bits = np.array([1, 1, 0, 0, 1, 0, 1, 0])
    previous = np.array([0, 1, 0, 1, 1, 0, 0, 1])
    # after 0: ones 0.10, 0.12; zeros -0.10, -0.10 -> 0.20
    # after 1: ones 0.11, 0.10; zeros -0.09, -0.08 -> 0.18
    assert adc_eye_height(voltage, bits, previous) == pytest.approx(0.18)


@pytest.mark.parametrize("worse_after", [0, 1])
def test_eye_picks_the_worse_branch_in_either_order(worse_after):
    other = 1 - worse_after
    voltage = np.array([0.12, -0.12, 0.05, -0.03])
    bits = np.array([1, 0, 1, 0])
    previous = np.array([other, other, worse_after, worse_after])
    assert adc_eye_height(voltage, bits, previous) == pytest.approx(0.08)


def test_eye_closed_is_negative():
    voltage = np.array([0.01, 0.02, -0.01, 0.03])
    bits = np.array([1, 0, 1, 0])
    previous = np.array([0, 0, 1, 1])
    assert adc_eye_height(voltage, bits, previous) == pytest.approx(-0.04)


def test_eye_fails_without_both_bits_after_each_bit():
    with pytest.raises(ValueError):
        adc_eye_height(np.array([0.1, -0.1]), np.array([1, 0]), np.array([0, 0]))
    with pytest.raises(ValueError):
        adc_eye_height(np.array([0.1, -0.1, 0.1]), np.array([1, 0]), np.array([0, 1]))


# ------------------------------------------------------------------------------
# Statistical eye
# ------------------------------------------------------------------------------

def dicode(bits, level=0.120, offset=0.0):
    symbols = 2 * bits.astype(int) - 1
    voltage = np.zeros(len(bits))
    voltage[1:] = level / 2 * (symbols[1:] - symbols[:-1])
    return voltage + offset


def test_statistical_eye_of_a_clean_dicode_is_two_lsb():
    bits = prbs_order(600, 9, 5)
    voltage = dicode(bits, offset=0.003)
    eye, low_one, high_zero = statistical_eye(voltage[1:], np.zeros(len(bits) - 1), bits[1:],
                                              NOMINAL_THRESHOLDS, 1e-3, 0.0, (0, 0, -48))
    assert eye == pytest.approx(2.0)
    assert (low_one, high_zero) == (32, -32)


def test_statistical_eye_loses_a_threshold_to_noise():
    # Levels 0 and +-110 mV, dfe_tap -40. Quiet: z of a 1 is 24 or 56 after a 1
    # and 40 after a 0, so the eye is 24 - (-24) = 48 = 1.5 LSB. At 4.8 mV rms
    # the 1e-12 tail (34 mV) takes the outer clouds across +-80 mV: 0.5 LSB.
    bits = prbs_order(600, 9, 5)
    voltage = dicode(bits, level=0.110)
    quiet = statistical_eye(voltage[1:], np.zeros(599), bits[1:], NOMINAL_THRESHOLDS,
                            1e-3, 0.0, (0, 0, -40))
    noisy = statistical_eye(voltage[1:], np.zeros(599), bits[1:], NOMINAL_THRESHOLDS,
                            4.8e-3, 0.0, (0, 0, -40))
    assert quiet == (pytest.approx(1.5), 24, -24)
    assert noisy == (pytest.approx(0.5), 8, -8)


def test_jitter_enters_through_the_slope():
    bits = prbs_order(600, 9, 5)
    voltage = dicode(bits, level=0.110)
    slope = np.full(599, 1.88e9)    # 4.7 mV rms at 2.5 ps rms
    flat = statistical_eye(voltage[1:], np.zeros(599), bits[1:], NOMINAL_THRESHOLDS,
                           1e-3, 2.5e-12, (0, 0, -40))[0]
    steep = statistical_eye(voltage[1:], slope, bits[1:], NOMINAL_THRESHOLDS,
                            1e-3, 2.5e-12, (0, 0, -40))[0]
    assert flat == pytest.approx(1.5)
    assert steep == pytest.approx(0.5)


def test_statistical_eye_with_a_wrong_tap_is_closed():
    bits = prbs_order(600, 9, 5)
    voltage = dicode(bits, offset=0.003)
    eye = statistical_eye(voltage[1:], np.zeros(599), bits[1:], NOMINAL_THRESHOLDS,
                          1e-3, 0.0, (0, 0, 0))[0]
    assert eye <= 0


def test_statistical_eye_needs_both_bits():
    ones = np.ones(50, dtype=np.uint8)
    with pytest.raises(ValueError):
        statistical_eye(np.zeros(50), np.zeros(50), ones, NOMINAL_THRESHOLDS, 1e-3, 0, (0, 0, 0))


def test_phase_choice_and_open_range():
    phases = np.arange(10) * 1.0
    eyes = np.array([0, 0.5, 1, 1, 1, 0.5, 1, 0, 0, 0.5])
    margins = np.array([0, 1, 2, 5, 3, 1, 4, 0, 0, 1.0])
    best = best_phase(eyes, margins)
    assert best == 3
    assert open_range(phases, eyes, best) == pytest.approx(6.0)
    assert best_phase(eyes[::-1], margins[::-1]) == 6


def test_phase_choice_when_every_phase_is_closed():
    eyes = np.array([-1.0, -2.0, -3.0, -2.0, -4.0])
    assert best_phase(eyes, np.array([-0.1, -0.05, 0.02, -0.01, -0.2])) == 2
    assert best_phase(eyes, np.array([-0.2, -0.01, 0.02, -0.05, -0.1])[::-1]) == 2


def test_ffe_taps_on_both_sides_and_their_swap():
    # v = 60 s[n] - 20 s[n-1] + 20 s[n+1] mV quantises to x = 3 s[n] - s[n-1] + s[n+1].
    # With ffe_pre -5, ffe_post +5 and dfe_tap -1, z = 58 s[n] + s[n+1] - 5 s[n+2]
    # - 5 s[n-2], so the eye is 2 (58 - 11) / 32 LSB. Swapped, s[n+1] carries 31
    # against 38 for s[n] and the eye closes.
    bits = prbs_order(800, 9, 5)
    s = 2 * bits.astype(int) - 1
    voltage = 0.060 * s[1:-1] - 0.020 * s[:-2] + 0.020 * s[2:]
    flat = np.zeros(len(voltage))
    right = statistical_eye(voltage, flat, bits[1:-1], NOMINAL_THRESHOLDS, 1e-4, 0.0, (-5, 5, -1))
    swapped = statistical_eye(voltage, flat, bits[1:-1], NOMINAL_THRESHOLDS, 1e-4, 0.0, (5, -5, -1))
    assert right == (pytest.approx(94 / 32), 47, -47)
    assert swapped[0] <= 0


def test_thresholds_a_sample_follow_each_slice():
    # slice 1's comparator 5 sits at +100 mV: odd samples at +90 mV read code 5, not 6
    voltage = np.array([0.09, 0.09, 0.09, 0.09])
    rows = np.tile(NOMINAL_THRESHOLDS, (4, 1))
    rows[1::2, 5] = 0.100
    codes = code_probabilities(voltage, np.full(4, 1e-4), rows).argmax(axis=1)
    assert list(codes) == [6, 5, 6, 5]
    with pytest.raises(ValueError):
        code_probabilities(voltage, np.full(4, 1e-4), rows[:3])
