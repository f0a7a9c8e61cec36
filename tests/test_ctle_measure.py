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


def test_boost_sign_catches_swapped_gains():
    figures = ctle.boost_figures([1.0, 1.0], [2.0, 2.0])
    assert figures["peak_boost_db"] == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("high, low", [([1.0, 2.0], [1.0]), ([0.0], [1.0]), ([], []),
                                       ([1.0], [np.nan])])
def test_boost_rejects_bad_input(high, low):
    with pytest.raises(ValueError):
        ctle.boost_figures(high, low)


def shelved_peaking(freq):
    """A peaking stage behind a shelf that falls 3 dB between dc and 1 MHz."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    shelf = (1 + s / (2 * np.pi * 1.4e6)) / (1 + s / (2 * np.pi * 0.3e6))
    peaking = (1 + s / (2 * np.pi * 0.43e9)) / (1 + s / (2 * np.pi * 2.3e9))
    return np.abs(2.5 * shelf * peaking)


def test_boost_reference_is_dc_not_a_slope_at_1_mhz():
    freq = np.array([0.0, 1e6, 2e9, 4e9])
    gain = shelved_peaking(freq)
    assert gain[1] < gain[0] / 10 ** (2 / 20)
    dc, high = ctle.dc_and_high(freq, gain)
    assert dc == pytest.approx(2.5)
    assert high == pytest.approx(gain[3])
    boost = ctle.boost_figures([high], [dc])["peak_boost_db"]
    assert boost == pytest.approx(20 * np.log10(gain[3] / 2.5), abs=1e-9)
    assert boost < 20 * np.log10(gain[3] / gain[1]) - 2


@pytest.mark.parametrize("freq", [[1e6, 2e9, 4e9], [0.0, 2e9, 3.9e9], [0.0, 4e9, 2e9],
                                  [0.0]])
def test_dc_and_high_rejects_a_sweep_without_both_points(freq):
    with pytest.raises(ValueError):
        ctle.dc_and_high(freq, np.ones(len(freq)))


def test_span_is_largest_over_smallest():
    assert ctle.span_db([2.0, 1.0, 4.0]) == pytest.approx(12.04, abs=0.01)
    with pytest.raises(ValueError):
        ctle.span_db([1.0])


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
# Leak of live data through the offset-cal zero
# ------------------------------------------------------------------------------

def test_largest_move_known_answer():
    time = np.arange(0, 2e-9, 1e-12)
    wave = 0.004 + 0.0007 * np.sin(2 * np.pi * 4e9 * time) * (time >= 1e-9)
    assert ctle.largest_move(time, wave, 0.2e-9, 1e-9) == pytest.approx(0.0007, rel=1e-3)


def test_largest_move_takes_the_worst_sign_in_either_order():
    time = np.arange(0, 2e-9, 1e-12)
    bump = np.exp(-((time - 1.3e-9) / 30e-12) ** 2)
    dip = np.exp(-((time - 1.7e-9) / 30e-12) ** 2)
    for wave in (0.002 * bump - 0.005 * dip, 0.005 * bump - 0.002 * dip):
        assert ctle.largest_move(time, 0.1 + wave, 0.2e-9, 1e-9) == pytest.approx(0.005, rel=1e-3)


def test_largest_move_is_against_the_quiet_mean_not_zero():
    time = np.arange(0, 2e-9, 1e-12)
    wave = np.where(time < 1e-9, 0.030 + 0.001 * np.sign(np.sin(2 * np.pi * 10e9 * time)), 0.030)
    assert ctle.largest_move(time, wave, 0.0, 1e-9) == pytest.approx(0.0, abs=2e-5)
    wave = np.where(time < 1e-9, 0.029, 0.030)
    assert ctle.largest_move(time, wave, 0.0, 1e-9) == pytest.approx(0.001)


def test_largest_move_leaves_out_the_start_before_the_quiet_span():
    time = np.arange(0, 2e-9, 1e-12)
    wave = 0.002 * np.exp(-((time - 0.1e-9) / 20e-12) ** 2)
    assert ctle.largest_move(time, wave, 0.5e-9, 1e-9) == pytest.approx(0.0, abs=1e-9)
    assert ctle.largest_move(time, wave, 0.0, 0.03e-9) == pytest.approx(0.002, rel=1e-3)


@pytest.mark.parametrize("damage", ["short", "mismatch", "nan", "reversed", "no quiet span",
                                    "no live span"])
def test_largest_move_rejects_garbled_records(damage):
    time = np.arange(0, 2e-9, 1e-12)
    wave = 0.001 * np.sin(2 * np.pi * 4e9 * time)
    quiet_from, quiet_to = 0.2e-9, 1e-9
    if damage == "short":
        time, wave = time[:2], wave[:2]
    elif damage == "mismatch":
        wave = wave[:-1]
    elif damage == "nan":
        wave = wave.copy()
        wave[1500] = np.nan
    elif damage == "reversed":
        time = time[::-1]
    elif damage == "no quiet span":
        quiet_from = 0.9999e-9
    elif damage == "no live span":
        quiet_from, quiet_to = 0.2e-9, 5e-9
    with pytest.raises(ValueError):
        ctle.largest_move(time, wave, quiet_from, quiet_to)


def test_quiet_span_ends_before_the_first_edge_reaches_the_pads():
    # first edge starts 10 ps before the boundary of bit 3, at 465 ps
    expected = 0.465e-9 + ctle.PAD_DELAY - ctle.QUIET_GUARD
    assert ctle.quiet_end([1, 1, 1, 0, 1]) == pytest.approx(expected, abs=1e-15)
    assert ctle.quiet_end([0, 0, 0, 1, 0]) == pytest.approx(expected, abs=1e-15)
    assert ctle.quiet_end([1, 0]) < ctle.quiet_end([1, 1, 1, 1, 0])


@pytest.mark.parametrize("bits", [[1, 1, 1, 1], [0], []])
def test_quiet_span_needs_an_edge(bits):
    with pytest.raises(ValueError):
        ctle.quiet_end(bits)


def test_zero_decks_set_zero_en_and_drive_the_whole_front_end():
    bits = [1, 0, 1, 1]
    high = ctle.tran_deck("t", bits, 1.0, ctle.CTLE_IN, ctle.CTLE_IN,
                          (2, 3, 7, 32, 1), 1e-9)
    low = ctle.tran_deck("t", bits, 1.0, ctle.CTLE_IN, ctle.CTLE_IN,
                         (2, 3, 7, 32, 0), 1e-9)
    assert "Vzero  zero_en  0  {vdd}" in high and "Vzero  zero_en  0  0" in low
    assert "Xafe" in high and "Xchannel" in high


# ------------------------------------------------------------------------------
# Pad capacitance
# ------------------------------------------------------------------------------

def pad_current(capacitance, resistance, freq, voltage=1.0):
    """Differential current into two pads, each R || C to ground, at voltage V."""
    side = 1 / resistance + 2j * np.pi * freq * capacitance
    return side * voltage / 2


def test_pad_capacitance_known_answer():
    current = pad_current(180e-15, 50.0, 4e9)
    assert ctle.pad_capacitance(current, 1.0, 4e9) == pytest.approx(180e-15, rel=1e-9)


def test_pad_capacitance_scales_with_the_voltage_and_keeps_its_sign():
    current = pad_current(150e-15, 50.0, 4e9, voltage=0.2 - 0.1j)
    assert ctle.pad_capacitance(current, 0.2 - 0.1j, 4e9) == pytest.approx(150e-15, rel=1e-9)
    inductive = 1 / (2j * np.pi * 4e9 * 1e-9) / 2
    assert ctle.pad_capacitance(inductive, 1.0, 4e9) < 0


@pytest.mark.parametrize("current, voltage, freq", [(1e-3j, 0.0, 4e9), (np.nan, 1.0, 4e9),
                                                    (1e-3j, 1.0, 0.0), (1e-3j, np.inf, 4e9)])
def test_pad_capacitance_rejects_bad_input(current, voltage, freq):
    with pytest.raises(ValueError):
        ctle.pad_capacitance(current, voltage, freq)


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
    assert deck.count("ac lin 3 0 4e+09") == 8
    assert "ac lin 1" not in deck
    assert ("wrdata pk_code5.txt mag((v(sump)-v(sumn))/(v(padp)-v(padn))) "
            "mag((v(outp)-v(outn))/(v(padp)-v(padn)))") in deck


def test_pk_deck_source_returns_to_vcm_without_a_dc_block():
    deck = ctle.pk_deck()
    assert "Vsp  srcp  vcm  dc 0 ac 0.5" in deck and "Vsn  srcn  vcm  dc 0 ac -0.5" in deck
    assert "Cbp" not in deck and "Cbn" not in deck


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


# ------------------------------------------------------------------------------
# Summing-node headroom and start-up
# ------------------------------------------------------------------------------

def test_headroom_known_margins_and_worst_in_either_order():
    names = ["a", "b"]
    for vds, vdsat in (([0.30, 0.25], [0.10, 0.15]), ([0.25, 0.30], [0.15, 0.10])):
        rows, worst = ctle.headroom_rows(names, vds, vdsat, [50e-6, 50e-6], [10, 10])
        assert worst == pytest.approx(0.05)
        assert sorted(round(row[3], 6) for row in rows) == [0.05, 0.15]


def test_headroom_leaves_off_devices_out_of_the_worst():
    rows, worst = ctle.headroom_rows(["on", "off"], [0.30, 0.0], [0.10, 0.07],
                                     [40e-6, 1e-9], [8, 8])
    assert worst == pytest.approx(0.15)
    assert [row[4] for row in rows] == [True, False]


def test_headroom_sign_catches_a_device_in_triode():
    _, worst = ctle.headroom_rows(["a"], [0.10], [0.12], [20e-6], [4])
    assert worst == pytest.approx(-0.07)


@pytest.mark.parametrize("vds, vdsat, ids, nfins", [
    ([0.3], [0.1], [1e-5, 1e-5], [4]), ([], [], [], []), ([np.nan], [0.1], [1e-5], [4]),
    ([0.3], [0.1], [1e-12], [4]), ([0.3], [0.1], [1e-5], [0])])
def test_headroom_rejects_bad_input(vds, vdsat, ids, nfins):
    with pytest.raises(ValueError):
        ctle.headroom_rows(["a"] * len(vds), vds, vdsat, ids, nfins)


CELL_TEXT = """
.subckt pair inp inn sump sumn bias vss
Nap  sumn inp s vss nmos_lvt l=20n nfin=4
Nan  sump inn s vss nmos_lvt l=20n nfin=4
Nt   s    bias vss vss nmos_lvt l=20n nfin=2
.ends pair
.subckt load sump sumn vdd
Rp   vdd sump 100
.ends load
"""


def test_summing_devices_maps_ports_and_keeps_inner_nodes():
    instances = "Xa  inp inn sump sumn nb 0  pair\nXl  sump sumn vdd  load\nXb  i1 i2 n1 n2 nb 0  pair\n"
    found = ctle.summing_devices(instances, CELL_TEXT)
    assert found == [("xa.nap", "sumn", "xa.s", 4), ("xa.nan", "sump", "xa.s", 4)]


def test_summing_devices_fails_without_any():
    with pytest.raises(ValueError):
        ctle.summing_devices("Xb  i1 i2 n1 n2 nb 0  pair\n", CELL_TEXT)
    with pytest.raises(ValueError):
        ctle.summing_devices("Xa  inp inn sump sumn 0  pair\n", CELL_TEXT)


def test_summing_devices_of_the_front_end_cover_both_paths():
    found = ctle.summing_devices(ctle.front_end_lines(ctle.CTLE_IN, ctle.CTLE_IN),
                                 "\n".join((ROOT / "analog" / f"{cell}.sp").read_text()
                                           for cell in ctle.FRONT_END))
    names = [device for device, *_ in found]
    assert "xpk.nb0p" in names and "xvga.nv8n" in names
    assert all(drain in ctle.SUMMING or source in ctle.SUMMING for _, drain, source, _ in found)


def test_startup_deck_ramps_from_zero_and_starts_uic():
    deck = ctle.startup_deck()
    assert "PWL(0 0 " in deck and " uic" in deck
    assert "save @n.xbias.nngm[ids]" in deck


def test_afe_nodesets_keep_the_front_end_nodes(tmp_path):
    (tmp_path / "afe_op.txt").write_text("xafe.vcm outp n.xafe.xpk.nb0p#dbody xafe.sump\n"
                                         "0.5 0.47 0.1 0.41\n")
    lines = ctle.afe_nodesets(tmp_path).splitlines()
    assert lines == [".nodeset v(xafe.vcm)=0.5", ".nodeset v(xafe.sump)=0.41"]


@pytest.mark.parametrize("text", [None, "xafe.vcm outp\n0.5\n", "outp\n0.5\n", "xafe.a\nx\n"])
def test_afe_nodesets_fail_on_missing_or_garbled_file(tmp_path, text):
    if text is not None:
        (tmp_path / "afe_op.txt").write_text(text)
    with pytest.raises(Exception):
        ctle.afe_nodesets(tmp_path)
