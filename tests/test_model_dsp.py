# ==============================================================================
# test_model_dsp.py : ADC encoding, FFE and DFE equations
# ==============================================================================

import numpy as np
import pytest

from model import dsp

THRESHOLDS = np.array([-0.120, -0.080, -0.040, 0.0, 0.040, 0.080, 0.120])


def test_quantise_counts_thresholds_below():
    codes = dsp.quantise([-0.2, -0.1, -0.01, 0.01, 0.05, 0.119, 0.121], THRESHOLDS)
    assert list(codes) == [0, 1, 3, 4, 5, 6, 7]


def test_quantise_needs_seven_thresholds():
    with pytest.raises(ValueError):
        dsp.quantise([0.0], THRESHOLDS[:6])


def test_encode_counts_ones_with_a_bubble():
    words = np.array([[1, 1, 1, 0, 0, 0, 0], [1, 0, 1, 0, 0, 0, 0], [0] * 7, [1] * 7])
    assert list(dsp.encode(words)) == [3, 2, 0, 7]


def test_encode_rejects_garbled_words():
    with pytest.raises(ValueError):
        dsp.encode(np.array([[1, 2, 0, 0, 0, 0, 0]]))
    with pytest.raises(ValueError):
        dsp.encode(np.array([[1, 1, 0, 0, 0, 0]]))


def test_symbols_are_half_lsb_odd_integers():
    assert list(dsp.symbols([0, 3, 4, 7])) == [-7, -1, 1, 7]
    with pytest.raises(ValueError):
        dsp.symbols([8])


def test_ffe_hand_worked():
    # y[1] = 16*3 + 2*5 + (-4)*1 = 54; y[2] = 16*5 + 2*(-7) + (-4)*3 = 54
    assert list(dsp.ffe([1, 3, 5, -7], 2, -4)) == [54, 54]


def test_ffe_tap_order_is_not_swapped():
    x = [7, -1, -1]
    assert list(dsp.ffe(x, 1, 0)) == [-16 - 1]
    assert list(dsp.ffe(x, 0, 1)) == [-16 + 7]


def test_ffe_rejects_taps_out_of_range():
    with pytest.raises(ValueError):
        dsp.ffe([1, 1, 1], 32, 0)
    with pytest.raises(ValueError):
        dsp.ffe([1, 1, 1], 0, -33)


def test_dfe_hand_worked():
    # previous 0: y + tap >= 0; previous 1: y - tap >= 0, tap = -48
    y = [60, 10, -40, -60, 50]
    # d0: prev 0 -> 60-48=12>=0 -> 1; d1: prev 1 -> 10+48>=0 -> 1;
    # d2: -40+48>=0 -> 1; d3: -60+48<0 -> 0; d4: prev 0 -> 50-48>=0 -> 1
    assert list(dsp.dfe(y, -48)) == [1, 1, 1, 0, 1]
    assert list(dsp.dfe_reference(y, -48)) == [1, 1, 1, 0, 1]


def test_dfe_unrolled_matches_sequential():
    rng = np.random.default_rng(5)
    for _ in range(100):
        y = rng.integers(-150, 150, size=40)
        tap = int(rng.integers(-128, 128))
        previous = int(rng.integers(0, 2))
        assert np.array_equal(dsp.dfe(y, tap, previous), dsp.dfe_reference(y, tap, previous))


def test_dicode_decoded_with_the_nominal_tap():
    # levels 0 and +-120 mV of the dicode response, h1 = -60 mV gives dfe_tap = -48
    rng = np.random.default_rng(2)
    bits = rng.integers(0, 2, size=400)
    symbols = 2 * bits - 1
    voltage = 0.060 * symbols[1:] - 0.060 * symbols[:-1] + 0.005
    code = dsp.quantise(voltage, THRESHOLDS)
    decisions = dsp.equalise(code, 0, 0, -48)
    assert np.array_equal(decisions[1:], bits[2:-1][1:])
    wrong = dsp.equalise(code, 0, 0, 48)
    assert np.count_nonzero(wrong != bits[2:-1]) > 50
