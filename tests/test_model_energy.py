# ==============================================================================
# test_model_energy.py : supply power and energy per bit
# ==============================================================================

import numpy as np
import pytest

from model.energy import average_current, energy_per_bit


def test_constant_current_energy():
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, 1e-3)
    energy, powers = energy_per_bit({"afe": (time, current)}, 0.7, 8e9, 1e-9, 9e-9)
    assert powers["afe"] == pytest.approx(0.7e-3)
    assert energy == pytest.approx(0.7e-3 / 8e9)


def test_reference_current_is_counted():
    time = np.linspace(0, 10e-9, 11)
    energy, powers = energy_per_bit({"afe": (time, np.zeros_like(time))}, 0.7, 8e9, 1e-9, 9e-9,
                                    extra_current=20e-6)
    assert powers["iref"] == pytest.approx(14e-6)
    assert energy == pytest.approx(14e-6 / 8e9)


def test_supplies_add():
    time = np.linspace(0, 10e-9, 11)
    supplies = {"a": (time, np.full_like(time, 1e-3)), "b": (time, np.full_like(time, 3e-3))}
    energy, _ = energy_per_bit(supplies, 0.5, 1e9, 0, 10e-9)
    assert energy == pytest.approx(2e-3 / 1e9)


def test_average_of_a_pulse_train_uses_the_window():
    time = np.array([0, 1, 1.001, 2, 2.001, 4]) * 1e-9
    current = np.array([2, 2, 0, 0, 2, 2]) * 1e-3
    assert average_current(time, current, 0, 1e-9) == pytest.approx(2e-3)
    assert average_current(time, current, 1.001e-9, 2e-9) == pytest.approx(0.0)
    assert average_current(time, current, 0, 4e-9) == pytest.approx(1.5e-3, rel=1e-3)


def test_wrong_sign_or_window_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        energy_per_bit({"afe": (time, -np.ones_like(time))}, 0.7, 8e9, 1e-9, 9e-9)
    with pytest.raises(ValueError):
        energy_per_bit({"afe": (time, np.ones_like(time))}, 0.7, 8e9, 1e-9, 11e-9)
    with pytest.raises(ValueError):
        energy_per_bit({}, 0.7, 8e9, 1e-9, 9e-9)
