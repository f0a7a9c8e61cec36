# ==============================================================================
# test_spectrum.py : channel measurements and bench transmitter
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from channel import transmitter
from model import spectrum

CASES = Path(__file__).resolve().parent / "cases"


def high_pass(frequency, corner):
    ratio = 1j * frequency / corner
    return ratio / (1 + ratio)


# ------------------------------------------------------------------------------
# Loss and slope
# ------------------------------------------------------------------------------

def test_high_pass_slope_and_loss():
    frequency = np.logspace(7, 10.5, 351)
    transfer = high_pass(frequency, 10e9)
    expected = 20 - 10 * np.log10(1.01 / 1.0001)
    assert spectrum.slope_db_per_decade(frequency, transfer, 100e6, 1e9) == pytest.approx(expected, abs=0.01)
    assert spectrum.loss_db(frequency, transfer, 10e9) == pytest.approx(3.0103, abs=0.005)
    assert spectrum.loss_db(frequency, transfer, 1e9) == pytest.approx(20.043, abs=0.005)


def test_amplitude_factor_two_is_seen():
    frequency = np.logspace(7, 10.5, 351)
    transfer = high_pass(frequency, 10e9)
    assert spectrum.loss_db(frequency, transfer / 2, 4e9) - spectrum.loss_db(frequency, transfer, 4e9) \
        == pytest.approx(6.0206, abs=0.001)


def test_falling_response_gives_negative_slope():
    frequency = np.logspace(7, 10.5, 351)
    low_pass = 1 / (1 + 1j * frequency / 10e6)
    assert spectrum.slope_db_per_decade(frequency, low_pass, 1e9, 10e9) == pytest.approx(-20, abs=0.01)


def test_slope_needs_ordered_frequencies():
    frequency = np.logspace(7, 10.5, 351)
    with pytest.raises(spectrum.DataError):
        spectrum.slope_db_per_decade(frequency, high_pass(frequency, 10e9), 1e9, 100e6)


def test_frequency_outside_sweep_fails():
    frequency = np.logspace(8, 10, 201)
    with pytest.raises(spectrum.DataError):
        spectrum.loss_db(frequency, high_pass(frequency, 10e9), 50e9)
    with pytest.raises(spectrum.DataError):
        spectrum.loss_db(frequency, high_pass(frequency, 10e9), 10e6)


def test_zero_or_unsorted_transfer_fails():
    frequency = np.logspace(8, 10, 201)
    transfer = high_pass(frequency, 10e9)
    with pytest.raises(spectrum.DataError):
        spectrum.loss_db(frequency, np.where(frequency > 3e9, 0, transfer), 4e9)
    with pytest.raises(spectrum.DataError):
        spectrum.loss_db(frequency[::-1], transfer, 4e9)


# ------------------------------------------------------------------------------
# Pulse against the inverse FFT
# ------------------------------------------------------------------------------

def trapezoid(count, step, start, width, edge):
    time = np.arange(count) * step
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - width) / edge, 0, 1)
    return rise - fall


def test_delay_transfer_shifts_the_pulse():
    count, step = 1024, 1e-12
    stimulus = trapezoid(count, step, 100e-12, 125e-12, 20e-12)
    frequency = spectrum.transfer_bins(count, step)
    delayed = spectrum.pulse_from_transfer(stimulus, np.exp(-2j * np.pi * frequency * 300e-12))
    assert np.allclose(delayed, np.roll(stimulus, 300), atol=1e-9)
    assert spectrum.error_percent(delayed, np.roll(stimulus, 300)) < 1e-6


def test_shifted_edge_sign_and_amplitude_are_caught():
    count, step = 1024, 1e-12
    stimulus = trapezoid(count, step, 100e-12, 125e-12, 20e-12)
    frequency = spectrum.transfer_bins(count, step)
    expected = spectrum.pulse_from_transfer(stimulus, high_pass(frequency, 2e9))
    assert spectrum.error_percent(expected, -expected) == pytest.approx(200, abs=0.01)
    assert spectrum.error_percent(expected, 2 * expected) == pytest.approx(50, abs=0.01)
    assert spectrum.error_percent(expected, np.roll(expected, 10)) > 20


def test_error_takes_the_largest_difference_either_way():
    reference = np.zeros(100)
    early = reference.copy()
    early[[0, 1]] = [-1.0, 0.02]
    late = reference.copy()
    late[[98, 99]] = [0.02, -1.0]
    assert spectrum.error_percent(reference, early) == pytest.approx(100)
    assert spectrum.error_percent(reference, late) == pytest.approx(100)
    peak_first = np.array([2.0, -1.0, 0.0])
    peak_last = np.array([0.0, -1.0, -2.0])
    assert spectrum.error_percent(peak_first * 0.9, peak_first) == pytest.approx(10)
    assert spectrum.error_percent(peak_last * 0.9, peak_last) == pytest.approx(10)


def test_pulse_inputs_must_match():
    with pytest.raises(spectrum.DataError):
        spectrum.pulse_from_transfer(np.ones(64), np.ones(32))
    with pytest.raises(spectrum.DataError):
        spectrum.error_percent(np.ones(10), np.ones(11))
    with pytest.raises(spectrum.DataError):
        spectrum.error_percent(np.ones(10), np.zeros(10))


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def test_ngspice_ac_file_reads_as_complex():
    vectors = spectrum.read_wrdata(CASES / "spectrum_wrdata_ac.txt")
    frequency = vectors["frequency"]
    assert list(frequency) == [1e9, 2e9, 3e9]
    low_pass = 1 / (1 + 2j * np.pi * frequency * 50 * 1e-12)
    assert np.allclose(vectors["v(a)"], low_pass, rtol=1e-6)
    assert np.allclose(vectors["v(in)"], 1)


def test_real_columns_stay_real(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(" time  v(rx)  v(tx)\n 0 0.5 -0.5\n 1e-12 0.25 0.5\n")
    vectors = spectrum.read_wrdata(path)
    assert list(vectors["v(rx)"]) == [0.5, 0.25]
    assert list(vectors["v(tx)"]) == [-0.5, 0.5]


@pytest.mark.parametrize("text", [
    "",
    " time v(rx)\n",
    " time v(rx)\n 0 0.5\n 1e-12 nan\n",
    " time v(rx)\n 0 0.5\n 1e-12 0.3 0.1\n",
    " time v(rx)\n 0 0.5\n 1e-12 0.3x\n",
    "Error: no such vector rx\n",
])
def test_garbled_or_empty_file_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(spectrum.DataError):
        spectrum.read_wrdata(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(spectrum.DataError):
        spectrum.read_wrdata(tmp_path / "absent.txt")


# ------------------------------------------------------------------------------
# Bench transmitter
# ------------------------------------------------------------------------------

def test_transmitter_polarity_and_edges():
    delay, ui, edge = 100e-12, 125e-12, 20e-12
    bits = [0, 1, 1, 0]
    time = np.array([0, delay + 125e-12 - 10e-12, delay + 125e-12, delay + 190e-12,
                     delay + 375e-12, delay + 400e-12])
    assert np.allclose(transmitter.emf(bits, time, ui, edge, delay), [-1, -1, 0, 1, 0, -1])


def test_transmitter_lines_hold_both_sides():
    text = transmitter.transmitter_lines([0, 1, 0], "txp", "txn", common=0.3)
    assert "Vtxp  tx_emfp  0  PWL(" in text
    assert "+ 0 -0.2  2.15e-10 -0.2  2.35e-10 0.8  3.4e-10 0.8" in text
    assert "+ 0 0.8  2.15e-10 0.8  2.35e-10 -0.2  3.4e-10 -0.2" in text
    assert "Rtxp  tx_emfp  txp  50" in text and "Rtxn  tx_emfn  txn  50" in text


@pytest.mark.parametrize("bits, arguments", [
    ([], {}),
    ([0, 2, 1], {}),
    ([0, 1], {"delay": 5e-12}),
    ([0, 1], {"edge": 200e-12}),
])
def test_transmitter_refuses_bad_input(bits, arguments):
    with pytest.raises(ValueError):
        transmitter.transmitter_lines(bits, "txp", "txn", **arguments)
