# ==============================================================================
# test_model_prbs.py : PRBS generators
# ==============================================================================

import numpy as np
import pytest

from model.prbs import prbs7, prbs31, prbs_order


def test_prbs7_period_is_127():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    windows = {tuple(bits[k:k + 7]) for k in range(127)}
    assert len(windows) == 127
    assert (0,) * 7 not in windows


def test_prbs7_polynomial_and_seed():
    bits = prbs7(200)
    assert list(bits[:7]) == [1] * 7
    for n in range(7, 200):
        assert bits[n] == bits[n - 6] ^ bits[n - 7]
    assert bits[7] == 0
    assert bits[:127].sum() == 64


def test_prbs7_other_seed_msb_first():
    bits = prbs7(10, seed=0b1000000)
    assert list(bits[:7]) == [1, 0, 0, 0, 0, 0, 0]


@pytest.mark.parametrize("seed", [0, 128, -1])
def test_prbs7_bad_seed_fails(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)


def test_prbs31_recurrence():
    bits = prbs31(5000)
    for n in range(31, 5000):
        assert bits[n] == bits[n - 28] ^ bits[n - 31]
    assert abs(bits[100:].mean() - 0.5) < 0.05


def test_prbs11_period():
    bits = prbs_order(2 * 2047, 11, 9)
    assert np.array_equal(bits[:2047], bits[2047:])
    assert bits[:2047].sum() == 1024
