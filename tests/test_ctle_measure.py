# ==============================================================================
# test_ctle_measure.py : measurement code of the CTLE bench
# ==============================================================================


import numpy as np
import pytest

from benches import ctle
from benches.spice import ROOT
from tests.netlist_rules import subcircuits



# ------------------------------------------------------------------------------
# Low-pass path gain steps
# ------------------------------------------------------------------------------

def test_lf_figures_even_steps():
    figures = ctle.lf_figures(np.arange(16) * 0.8)
    assert figures["lf_range_db"] == pytest.approx(12.0)
    assert figures["lf_steps"] == 15
    assert figures["lf_reversals"] == 0


def test_lf_figures_counts_a_reversal_and_a_flat_step():
    gains = list(np.arange(16) * 1.0)
    gains[7] = gains[6] - 0.5
    gains[12] = gains[11] + 0.01
    figures = ctle.lf_figures(gains)
    assert figures["lf_reversals"] == 2
    assert figures["lf_steps"] == 13


def test_lf_figures_range_is_last_over_first():
    magnitudes = np.linspace(1.0, 4.0, 16)
    figures = ctle.lf_figures(20 * np.log10(magnitudes))
    assert figures["lf_range_db"] == pytest.approx(12.04, abs=0.01)
    falling = ctle.lf_figures(20 * np.log10(magnitudes[::-1]))
    assert falling["lf_range_db"] == pytest.approx(-12.04, abs=0.01)
    assert falling["lf_steps"] == 0


@pytest.mark.parametrize("gains", [[1.0], [], [1.0, np.nan, 2.0], [[1.0, 2.0]]])
def test_lf_figures_rejects_bad_input(gains):
    with pytest.raises(ValueError):
        ctle.lf_figures(gains)


# ------------------------------------------------------------------------------
# Peaking boost
# ------------------------------------------------------------------------------

def test_boost_takes_the_worst_code_in_either_order():
    for high in ([2.0, 4.0], [4.0, 2.0]):
        figures = ctle.boost_figures(high, [1.0, 1.0])
        assert figures["peak_boost_db"] == pytest.approx(6.02, abs=0.01)
        assert figures["pk_range_4g_db"] == pytest.approx(6.02, abs=0.01)


def test_boost_sign_catches_swapped_gains():
    figures = ctle.boost_figures([1.0, 1.0], [2.0, 2.0])
    assert figures["peak_boost_db"] == pytest.approx(-6.02, abs=0.01)
    assert figures["pk_range_4g_db"] == pytest.approx(0.0)


@pytest.mark.parametrize("high, low", [([1.0, 2.0], [1.0]), ([0.0], [1.0]), ([], []),
                                       ([1.0], [np.nan])])
def test_boost_rejects_bad_input(high, low):
    with pytest.raises(ValueError):
        ctle.boost_figures(high, low)


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------

def pulse_pair():
    time = np.arange(0, 2e-9, 1e-12)
    small = 0.01 * (np.exp(-((time - 0.5e-9) / 60e-12) ** 2)
                    - 1.3 * np.exp(-((time - 0.65e-9) / 60e-12) ** 2))
    return time, small


def test_compression_known_shortfall():
    time, small = pulse_pair()
    large = 10 * small * 0.97
    assert ctle.compression_pct(time, large, small, 10) == pytest.approx(3.0, abs=1e-6)


def test_compression_worst_polarity_in_either_order():
    time, small = pulse_pair()
    for squeezed in (small > 0, small < 0):
        large = np.where(squeezed, 10 * small * 0.95, 10 * small * 0.99)
        assert ctle.compression_pct(time, large, small, 10) == pytest.approx(5.0, abs=1e-6)


def test_compression_removes_the_starting_offset():
    time, small = pulse_pair()
    large = 10 * small * 0.98 + 0.05
    assert ctle.compression_pct(time, large, small + 0.002, 10) == pytest.approx(2.0, abs=1e-6)


def test_compression_rejects_bad_input():
    time, small = pulse_pair()
    with pytest.raises(ValueError):
        ctle.compression_pct(time, small[:-1], small, 10)
    with pytest.raises(ValueError):
        ctle.compression_pct(time, small, np.zeros_like(small), 10)


# ------------------------------------------------------------------------------
# Low-pass corner
# ------------------------------------------------------------------------------

def first_order(corner, coupling=None, points_per_decade=40):
    """|H| of a first-order low-pass, behind a first-order high-pass if given."""
    freq = np.logspace(5, 10, 5 * points_per_decade + 1)
    response = 20.0 / (1 + 1j * freq / corner)
    if coupling is not None:
        response *= (1j * freq / coupling) / (1 + 1j * freq / coupling)
    return freq, np.abs(response)


@pytest.mark.parametrize("corner", [50e6, 400e6])
def test_corner_of_a_first_order_response(corner):
    freq, gain = first_order(corner)
    assert ctle.corner_hz(freq, gain) == pytest.approx(corner, rel=0.005)


def test_corner_above_an_ac_coupling():
    freq, gain = first_order(50e6, coupling=0.4e6)
    assert ctle.corner_hz(freq, gain) == pytest.approx(50e6, rel=0.02)


def test_corner_is_taken_above_the_peak_not_below():
    # The coupling lowers the peak, so the -3 dB point lies a little above the
    # low-pass pole: 103.92 MHz for poles at 2 and 100 MHz, solved from |H|.
    # The coupling's own -3 dB point, below the peak, must not be found.
    freq, gain = first_order(100e6, coupling=2e6)
    assert ctle.corner_hz(freq, gain) == pytest.approx(103.92e6, rel=0.005)


def test_corner_rejects_a_flat_record():
    freq = np.logspace(5, 10, 201)
    with pytest.raises(ValueError):
        ctle.corner_hz(freq, np.full(freq.size, 3.0))


@pytest.mark.parametrize("damage", ["reversed", "nan", "short", "negative", "mismatch"])
def test_corner_rejects_garbled_records(damage):
    freq, gain = first_order(50e6)
    if damage == "reversed":
        freq = freq[::-1]
    elif damage == "nan":
        gain = gain.copy()
        gain[40] = np.nan
    elif damage == "short":
        freq, gain = freq[:2], gain[:2]
    elif damage == "negative":
        gain = -gain
    elif damage == "mismatch":
        gain = gain[:-1]
    with pytest.raises(ValueError):
        ctle.corner_hz(freq, gain)


# ------------------------------------------------------------------------------
# Settling of a code step
# ------------------------------------------------------------------------------

def exponential_steps(taus, step=1e-9, stop=10e-9, size=0.05):
    """Waves that jump by size at step and settle with the given time constants."""
    time = np.arange(0.0, stop, 1e-12)
    after = np.clip(time - step, 0.0, None)
    waves = [0.3 + np.where(time < step, 0.0, size * np.exp(-after / tau)) for tau in taus]
    return time, np.array(waves)


def test_settling_of_an_exponential():
    # 50 mV to within 1 mV takes tau ln 50
    time, waves = exponential_steps([100e-12])
    assert ctle.settle_time(time, waves, 1e-9, 1e-3) == pytest.approx(100e-12 * np.log(50), abs=2e-12)


def test_settling_takes_the_slowest_wave_in_either_order():
    time, waves = exponential_steps([50e-12, 200e-12])
    expected = 200e-12 * np.log(50)
    assert ctle.settle_time(time, waves, 1e-9, 1e-3) == pytest.approx(expected, abs=2e-12)
    assert ctle.settle_time(time, waves[::-1], 1e-9, 1e-3) == pytest.approx(expected, abs=2e-12)


def test_settling_of_a_still_wave_is_zero():
    time, waves = exponential_steps([100e-12], size=0.0)
    assert ctle.settle_time(time, waves, 1e-9, 1e-3) == 0.0


@pytest.mark.parametrize("damage", ["late", "short", "step outside", "nan"])
def test_settling_rejects_bad_records(damage):
    time, waves = exponential_steps([100e-12])
    step = 1e-9
    if damage == "late":
        waves = waves + 0.002 * (time > 9.5e-9)
    elif damage == "short":
        waves = waves[:, :-1]
    elif damage == "step outside":
        step = 11e-9
    elif damage == "nan":
        waves = waves.copy()
        waves[0, 500] = np.nan
    with pytest.raises(ValueError):
        ctle.settle_time(time, waves, step, 1e-3)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_lf_deck_sweeps_every_fc_code():
    deck = ctle.lf_deck()
    for code in ctle.FC_CODES:
        assert f"wrdata lpf_fc{code}.txt" in deck
    assert deck.count("let lf_gain_") == 16


def test_pk_deck_takes_both_gains_of_a_code_from_one_sweep():
    deck = ctle.pk_deck()
    assert deck.count("ac lin 3 1e+06 4e+09") == 8
    assert "ac lin 1" not in deck
    assert "let pk_dc_5 = pk_gain_5[0]" in deck
    assert "let pk_hf_5 = pk_gain_5[2]" in deck


def test_code_lines_msb_first():
    lines = ctle.code_lines(4, 1, 9, 32)
    assert "Vpkg2  pkg2  0  {vdd}" in lines
    assert "Vpkg0  pkg0  0  0" in lines
    assert "Vfc0  fc0  0  {vdd}" in lines
    assert "Vlfg3  lfg3  0  {vdd}" in lines and "Vlfg0  lfg0  0  {vdd}" in lines
    assert "Vos5  os5  0  {vdd}" in lines and "Vos0  os0  0  0" in lines


def test_alter_lines_use_the_corner_supply():
    lines = ctle.alter_lines("lfg", 5, 4, 0.665).splitlines()
    assert lines == ["alter Vlfg3 dc = 0", "alter Vlfg2 dc = 0.665",
                     "alter Vlfg1 dc = 0", "alter Vlfg0 dc = 0.665"]


def test_front_end_instances_match_cell_ports():
    ports = {}
    for cell in ctle.FRONT_END:
        for name, (cell_ports, _) in subcircuits((ROOT / "analog" / f"{cell}.sp").read_text()).items():
            ports[name] = cell_ports
    for line in ctle.front_end_lines(("padp", "padn"), ("vcm", "vcm")).splitlines():
        if line.startswith("X"):
            words = line.split()
            assert len(words) - 2 == len(ports[words[-1]]), line


def test_read_record_fails_on_missing_or_garbled_file(tmp_path):
    with pytest.raises(Exception):
        ctle.read_record(tmp_path)
    (tmp_path / "out.txt").write_text("1 2 3 4\n5 6 7 8\n")
    with pytest.raises(Exception):
        ctle.read_record(tmp_path)


def test_afe_instance_matches_parent_ports():
    parent = subcircuits((ROOT / "analog" / "rx_afe.sp").read_text())["rx_afe"][0]
    line = next(line for line in ctle.afe_lines().splitlines() if line.startswith("Xafe"))
    assert len(line.split()) - 2 == len(parent)
