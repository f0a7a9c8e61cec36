# ==============================================================================
# test_adc_comparator.py : threshold search and comparator figures
# ==============================================================================

import re

import numpy as np
import pytest

from benches import adc_timing as timing
from benches import comparator
from benches import spice

CORNER = spice.corner_table()["tt"]
VDD    = CORNER["vdd"]


# ------------------------------------------------------------------------------
# Fake ngspice: comparators with known thresholds
# ------------------------------------------------------------------------------

def differential_inputs(deck):
    """Map of probe index to (times, vip - vin) from the deck's PWL sources."""
    sources = {}
    for side, index, body in re.findall(r"^Vi(p|n)p(\d+) \S+ 0 PWL\(([^)]*)\)", deck,
                                        re.MULTILINE):
        numbers = [float(word) for word in body.split()]
        sources[(side, int(index))] = (np.array(numbers[0::2]), np.array(numbers[1::2]))
    inputs = {}
    for (side, index), (times, values) in sources.items():
        if side == "p":
            _, negative = sources[("n", index)]
            inputs[index] = (times, values - negative)
    return inputs


def fake_search_run(known, drop=None):
    """q = 1 in a cycle when the input at its sampling edge is above known[index]."""
    def run(deck, folder, name="deck"):
        inputs = differential_inputs(deck)
        lines = []
        for index, cycle in re.findall(r"^\.meas tran d_p(\d+)_(\d+) ", deck, re.MULTILINE):
            times, values = inputs[int(index)]
            level = np.interp(timing.edge_start(int(cycle)), times, values)
            decided = level > known[int(index)]
            label = f"d_p{index}_{cycle}"
            if label != drop:
                lines.append(f"{label} = {VDD if decided else 1e-5:.6e}")
        return "\n".join(lines)
    return run


def probe_list(count):
    return [comparator.Probe(f"p{i}", i, timing.CM_NOMINAL) for i in range(count)]


# ------------------------------------------------------------------------------
# Threshold search
# ------------------------------------------------------------------------------

def test_search_finds_known_thresholds(monkeypatch, tmp_path):
    known = [-0.1502, -0.0031, 0.0, 0.0127, 0.0893, 0.1811, -0.0444]
    monkeypatch.setattr(spice, "run", fake_search_run(known))
    found = comparator.thresholds(tmp_path, probe_list(len(known)), CORNER)
    assert found == pytest.approx(known, abs=0.2e-3)


def test_threshold_outside_span_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", fake_search_run([0.0, 0.25]))
    with pytest.raises(comparator.BenchError):
        comparator.thresholds(tmp_path, probe_list(2), CORNER)


def test_missing_decision_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", fake_search_run([0.0, 0.01], drop="d_p1_2"))
    with pytest.raises(spice.SimulationError):
        comparator.thresholds(tmp_path, probe_list(2), CORNER)


def test_refine_keeps_the_flip():
    levels = [0.1, 0.2, 0.3]
    assert comparator.refine(levels, [False, True, True], 0.0, 0.4) == (0.1, 0.2)
    assert comparator.refine(levels, [False] * 3, 0.0, 0.4) == (0.3, 0.4)
    assert comparator.refine(levels, [True] * 3, 0.0, 0.4) == (0.0, 0.1)


def test_refine_rejects_a_drop():
    with pytest.raises(comparator.BenchError):
        comparator.refine([0.1, 0.2, 0.3], [True, False, True], 0.0, 0.4)


# ------------------------------------------------------------------------------
# Trim map figures
# ------------------------------------------------------------------------------

def linear_map(step, offset):
    return [offset + (code - 31.5) * step for code in range(comparator.CODES)]


def weighted_map(weights, base):
    """Thresholds of an additive trim: base plus the weights of the set bits (V)."""
    return [base + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
            for code in range(comparator.CODES)]


def test_trim_figures_of_a_linear_map():
    figures = comparator.trim_figures(linear_map(3e-3, 1e-3))
    assert figures["trim_gap_mv"] == pytest.approx(3.0)
    assert figures["trim_low_mv"] == pytest.approx(-31.5 * 3.0 + 1.0)
    assert figures["trim_high_mv"] == pytest.approx(31.5 * 3.0 + 1.0)
    assert figures["trim_range_mv"] == pytest.approx(31.5 * 3.0 - 1.0)
    assert figures["cmp_offset_mv"] == pytest.approx(1.0)
    assert figures["trim_reversals"] == 0
    assert figures["trim_zero_code"] == 31
    assert figures["trim_residual_mv"] == pytest.approx(-0.5)
    for bit in range(6):
        assert figures[f"trim_bit{bit}_mv"] == pytest.approx(3.0 * 2 ** bit)


def test_sub_binary_weights_close_the_gaps():
    weights = [3e-3, 5.5e-3, 10e-3, 18e-3, 33e-3, 60e-3]
    figures = comparator.trim_figures(weighted_map(weights, -0.06))
    assert figures["trim_gap_mv"] <= 3.0 + 1e-9
    assert figures["trim_high_mv"] - figures["trim_low_mv"] == pytest.approx(129.5)
    assert figures["trim_bit2_mv"] == pytest.approx(10.0)


def test_a_heavy_bit_leaves_its_gap():
    # bit 5 is 9 mV more than the lower bits' sum plus bit 0
    weights = [3e-3, 5e-3, 9e-3, 16e-3, 30e-3, 75e-3]
    figures = comparator.trim_figures(weighted_map(weights, -0.07))
    assert figures["trim_gap_mv"] == pytest.approx(75 - (3 + 5 + 9 + 16 + 30))


@pytest.mark.parametrize("where", [3, 40])
def test_gap_is_found_anywhere_in_the_order(where):
    thresholds = linear_map(3e-3, 0.0)
    for code in range(where + 1, comparator.CODES):
        thresholds[code] += 5e-3
    assert comparator.trim_figures(thresholds)["trim_gap_mv"] == pytest.approx(8.0)


@pytest.mark.parametrize("code", [6, 56])
def test_a_reversed_step_is_counted(code):
    thresholds = linear_map(3e-3, 0.0)
    # setting bit 0 on this code lowers the threshold by 1 mV; every other step
    # into or out of code + 1 still rises
    thresholds[code + 1] = thresholds[code] - 1e-3
    assert comparator.trim_figures(thresholds)["trim_reversals"] == 1


@pytest.mark.parametrize("shift", [0.02, -0.02])
def test_range_is_the_shorter_side(shift):
    figures = comparator.trim_figures(linear_map(3e-3, shift))
    assert figures["trim_range_mv"] == pytest.approx(94.5 - 20)


def test_short_map_fails():
    with pytest.raises(comparator.BenchError):
        comparator.trim_figures(linear_map(3e-3, 0.0)[:-1])


def test_predicted_map_adds_the_bits():
    weights = [3e-3, 6e-3, 10e-3, 16e-3, 35e-3, 72e-3]
    found = {"code0": -0.07}
    found.update({f"code{1 << bit}": -0.07 + weight for bit, weight in enumerate(weights)})
    assert comparator.predicted_map(found) == pytest.approx(weighted_map(weights, -0.07))


# ------------------------------------------------------------------------------
# The logic's search on a map
# ------------------------------------------------------------------------------

def test_binary_search_lands_on_the_nearer_code():
    thresholds = linear_map(3e-3, 0.0)
    # balance at -offset = 10.6 mV: code 35 sits at 10.5 mV
    code, fail = comparator.search_code(thresholds, -10.6e-3)
    assert (code, fail) == (35, False)
    code, fail = comparator.search_code(thresholds, 10.6e-3)
    assert (code, fail) == (28, False)


def test_sub_binary_search_ends_within_bit_0():
    weights = [3e-3, 5.5e-3, 10e-3, 18e-3, 33e-3, 60e-3]
    thresholds = weighted_map(weights, -0.065)
    assert comparator.search_residual(thresholds) <= 3e-3 + 1e-9


def test_search_residual_grows_with_a_heavy_bit():
    # bit 5 is 9 mV over the lower bits' sum plus bit 0, so offsets inside that
    # hole end 4.5 mV or more from the balance
    weights = [3e-3, 5e-3, 9e-3, 16e-3, 30e-3, 75e-3]
    thresholds = weighted_map(weights, -0.07)
    assert comparator.search_residual(thresholds) >= 4.4e-3


@pytest.mark.parametrize("offset", [0.2, -0.2])
def test_search_beyond_the_range_fails(offset):
    code, fail = comparator.search_code(linear_map(3e-3, 0.0), offset)
    assert fail


# ------------------------------------------------------------------------------
# Map files
# ------------------------------------------------------------------------------

def test_map_file_round_trip(tmp_path):
    thresholds = linear_map(2.5e-3, 0.004)
    path = tmp_path / "map.txt"
    comparator.write_map(path, thresholds, CORNER)
    assert comparator.read_map(path) == pytest.approx(thresholds, abs=0.006e-3)
    assert "written by" in path.read_text().splitlines()[0]


@pytest.mark.parametrize("damage", ["drop", "garble", "repeat"])
def test_damaged_map_file_fails(tmp_path, damage):
    path = tmp_path / "map.txt"
    comparator.write_map(path, linear_map(2.5e-3, 0.0), CORNER)
    lines = path.read_text().splitlines()
    if damage == "drop":
        del lines[10]
    elif damage == "garble":
        lines[10] = "  7  1.5x"
    else:
        lines[10] = lines[11]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(comparator.BenchError):
        comparator.read_map(path)


def test_missing_map_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        comparator.read_map(tmp_path / "none.txt")


# ------------------------------------------------------------------------------
# The 64-code search around predicted thresholds
# ------------------------------------------------------------------------------

def probe_codes(deck):
    """Map of probe index to the trim code on its comparator line."""
    codes = {}
    for index, nodes in re.findall(r"^Xp(\d+) (?:\S+ ){7}((?:\S+ ){6})", deck, re.MULTILINE):
        bits = ["1" if node == "logic1" else "0" for node in nodes.split()]
        codes[int(index)] = int("".join(bits), 2)
    return codes


def fake_code_run(by_code):
    """q = 1 when the input at the sampling edge is above the threshold of the probe's code."""
    def run(deck, folder, name="deck"):
        inputs = differential_inputs(deck)
        codes = probe_codes(deck)
        lines = []
        for index, cycle in re.findall(r"^\.meas tran d_p(\d+)_(\d+) ", deck, re.MULTILINE):
            times, values = inputs[int(index)]
            level = np.interp(timing.edge_start(int(cycle)), times, values)
            decided = level > by_code[codes[int(index)]]
            lines.append(f"d_p{index}_{cycle} = {VDD if decided else 1e-5:.6e}")
        return "\n".join(lines)
    return run


def test_trim_map_searches_a_missed_code_again(monkeypatch, tmp_path):
    weights = [3e-3, 6e-3, 10e-3, 16e-3, 35e-3, 72e-3]
    by_code = weighted_map(weights, -0.07)
    by_code[45] += 0.02       # far from the sum of its bits
    monkeypatch.setattr(spice, "run", fake_code_run(by_code))
    found = {"code0": by_code[0]}
    found.update({f"code{1 << bit}": by_code[1 << bit] for bit in range(6)})
    values, wide = comparator.trim_map(tmp_path, found, CORNER)
    assert wide == 1
    assert values == pytest.approx(by_code, abs=0.6e-3)


# ------------------------------------------------------------------------------
# Decision time and slice power from logs
# ------------------------------------------------------------------------------

def decision_log(delays, settle=None, drop=None):
    """Crossings of q at 50 % and of q and qb at 10 % and 90 %.

    settle(index, cycle) gives the last of those crossings after q's 50 %
    point, 8 ps by default; the other three fall between the two.
    """
    settle = settle or (lambda index, cycle: 8e-12)
    lines = []
    for cycle in range(1, comparator.DECISION_CYCLES):
        edge = timing.edge_start(cycle) + 20e-12
        lines.append(f"tc_{cycle} = {edge:.6e}")
        for index, delay in enumerate(delays):
            crossing = edge + delay(cycle)
            lines.append(f"tq_p{index}_{cycle} = {crossing:.6e}")
            last = settle(index, cycle)
            for level, after in enumerate((0.2 * last, last, 0.5 * last, 0.7 * last)):
                name = f"tv_p{index}_{cycle}_{level}"
                if name != drop:
                    lines.append(f"{name} = {crossing + after:.6e}")
    return "\n".join(lines)


@pytest.mark.parametrize("slow", [0, 6])
def test_decision_time_is_the_worst(monkeypatch, tmp_path, slow):
    delays = [lambda cycle: 30e-12] * 7
    delays[slow] = lambda cycle: 30e-12 + (12e-12 if cycle == 3 else 0.0)
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: decision_log(delays))
    centers = [(timing.CM_NOMINAL, 0.0)] * 7
    decision, valid = comparator.decision_time(tmp_path, centers, CORNER)
    assert decision == pytest.approx(42e-12)
    assert valid == pytest.approx(50e-12)


@pytest.mark.parametrize(("slow", "cycle"), [(0, 4), (6, 1)])
def test_valid_time_is_the_last_crossing_of_the_worst(monkeypatch, tmp_path, slow, cycle):
    # one comparator settles 20 ps after its 50 % point in one cycle, every
    # other output 8 ps after it
    delays = [lambda c: 30e-12] * 7

    def settle(index, c):
        return 20e-12 if (index, c) == (slow, cycle) else 8e-12

    monkeypatch.setattr(spice, "run",
                        lambda deck, folder, name: decision_log(delays, settle))
    centers = [(timing.CM_NOMINAL, 0.0)] * 7
    decision, valid = comparator.decision_time(tmp_path, centers, CORNER)
    assert decision == pytest.approx(30e-12)
    assert valid == pytest.approx(50e-12)


@pytest.mark.parametrize("slow_cm", [comparator.ADC_CM_RANGE[0], comparator.ADC_CM_RANGE[1]])
def test_decision_at_the_adc_common_mode_skips_the_outer_points(monkeypatch, tmp_path, slow_cm):
    # 80 ps at the outermost points, 50 ps at one end of the ADC range, 40 ps elsewhere
    def times(folder, centers, corner=None):
        delays = []
        for cm, _ in centers:
            if cm in (comparator.CM_POINTS[0], comparator.CM_POINTS[-1]):
                delays.append(80e-12)
            else:
                delays.append(50e-12 if cm == slow_cm else 40e-12)
        return delays, [delay + 5e-12 for delay in delays]

    monkeypatch.setattr(comparator, "decision_times", times)
    found = {"code32": 0.0}
    found.update({f"{comparator.cm_label(cm)}_code32": 0.0 for cm in comparator.CM_POINTS})
    figures = comparator.common_mode_figures(tmp_path, found, CORNER)
    assert figures["cmp_decision_ps"] == pytest.approx(80.0)
    assert figures["cmp_decision_adc_cm_ps"] == pytest.approx(50.0)
    assert figures[f"cmp_decision_{comparator.cm_label(slow_cm)}_ps"] == pytest.approx(50.0)


def test_decision_deck_measures_both_outputs_at_10_and_90_percent():
    deck = comparator.decision_deck([(timing.CM_NOMINAL, 0.0)], CORNER)
    levels = re.findall(r"^\.meas tran tv_p0_1_\d when v\((\w+)\)=(\S+) ", deck, re.MULTILINE)
    assert sorted(levels) == sorted([("qp0", f"{0.1 * VDD:.4f}"), ("qp0", f"{0.9 * VDD:.4f}"),
                                     ("qbp0", f"{0.1 * VDD:.4f}"), ("qbp0", f"{0.9 * VDD:.4f}")])


def test_missing_valid_crossing_fails(monkeypatch, tmp_path):
    delays = [lambda cycle: 30e-12] * 7
    monkeypatch.setattr(spice, "run",
                        lambda deck, folder, name: decision_log(delays, drop="tv_p3_2_1"))
    with pytest.raises(spice.SimulationError):
        comparator.decision_time(tmp_path, [(timing.CM_NOMINAL, 0.0)] * 7, CORNER)


def test_decision_times_over_two_buffers(monkeypatch, tmp_path):
    delays = [lambda cycle, k=k: (30 + k) * 1e-12 for k in range(10)]
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        return decision_log(delays)

    monkeypatch.setattr(spice, "run", run)
    centers = [(timing.CM_NOMINAL, 0.0)] * 10
    worst, valid = comparator.decision_times(tmp_path, centers, CORNER)
    assert worst == pytest.approx([(30 + k) * 1e-12 for k in range(10)])
    assert valid == pytest.approx([(38 + k) * 1e-12 for k in range(10)])
    assert len(re.findall(r"^Xbuf", decks[0], re.MULTILINE)) == 2
    assert len(re.findall(r"^X\S+ .* adc_cmp$", decks[0], re.MULTILINE)) == 14


def test_decision_before_clock_fails(monkeypatch, tmp_path):
    delays = [lambda cycle: -5e-12] + [lambda cycle: 30e-12] * 6
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: decision_log(delays))
    with pytest.raises(comparator.BenchError):
        comparator.decision_time(tmp_path, [(timing.CM_NOMINAL, 0.0)] * 7, CORNER)


def test_output_settled_before_its_50_percent_point_fails(monkeypatch, tmp_path):
    delays = [lambda cycle: 30e-12] * 7
    monkeypatch.setattr(spice, "run", lambda deck, folder, name:
                        decision_log(delays, lambda index, cycle: -4e-12))
    with pytest.raises(comparator.BenchError):
        comparator.decision_time(tmp_path, [(timing.CM_NOMINAL, 0.0)] * 7, CORNER)


def slice_log(icmp, ibuf, shortest_cycle):
    lines = [f"icmp = {icmp:.6e}", f"ibuf = {ibuf:.6e}"]
    for cycle in range(1, comparator.SLICE_CYCLES):
        edge = timing.edge_start(cycle) + 20e-12
        lines.append(f"tc_{cycle} = {edge:.6e}")
        for k in comparator.HOLD_PROBES:
            delay = 25e-12 if cycle == shortest_cycle and k == 3 else 35e-12
            lines.append(f"tq_{k}_{cycle} = {edge + delay:.6e}")
    return "\n".join(lines)


@pytest.mark.parametrize("shortest_cycle", [1, 6])
def test_slice_power_and_hold(monkeypatch, tmp_path, shortest_cycle):
    log = slice_log(-70e-6, -500e-6, shortest_cycle)
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: log)
    figures = comparator.slice_figures(tmp_path, 31, CORNER)
    assert figures["cmp_power_uw"] == pytest.approx(70e-6 * VDD / 7 * 1e6)
    assert figures["clkbuf_power_uw"] == pytest.approx(500e-6 * VDD * 1e6)
    assert figures["cmp_hold_ps"] == pytest.approx(25.0)


def test_garbled_slice_log_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "icmp = 1.0e-05\nibuf = x")
    with pytest.raises(spice.SimulationError):
        comparator.slice_figures(tmp_path, 31, CORNER)


# ------------------------------------------------------------------------------
# Calibration check
# ------------------------------------------------------------------------------

def test_cal_check_counts_wrong_signs(monkeypatch, tmp_path):
    thresholds = linear_map(3e-3, 0.0)
    wrong = {2}

    def run(deck, folder, name="deck"):
        lines = []
        for index, code in enumerate(range(28, 35)):
            decided = thresholds[code] < 0
            if index in wrong:
                decided = not decided
            lines.append(f"d_p{index} = {VDD if decided else 1e-5:.6e}")
        return "\n".join(lines)

    monkeypatch.setattr(spice, "run", run)
    assert comparator.cal_failures(tmp_path, thresholds, CORNER) == 1


# ------------------------------------------------------------------------------
# Weight overlap
# ------------------------------------------------------------------------------

def test_overlapping_weights_have_no_excess():
    weights = [3e-3, 5.5e-3, 10e-3, 18e-3, 33e-3, 60e-3]
    assert comparator.overlap_excess(weights) <= 0


@pytest.mark.parametrize("heavy", [2, 5])
def test_overlap_excess_names_the_heaviest_bit(heavy):
    # binary weights meet the rule exactly; one bit 4 mV heavier exceeds it by
    # 4 mV wherever it sits, and lowers no bit above it under the rule
    weights = [3e-3 * 2 ** bit for bit in range(6)]
    weights[heavy] += 4e-3
    assert comparator.overlap_excess(weights) == pytest.approx(4e-3)


def test_trim_figures_print_the_overlap():
    weights = [3e-3, 5e-3, 9e-3, 16e-3, 30e-3, 75e-3]
    figures = comparator.trim_figures(weighted_map(weights, -0.07))
    assert figures["trim_overlap_mv"] == pytest.approx(75 - (3 + 5 + 9 + 16 + 30) - 3)


# ------------------------------------------------------------------------------
# Raw offset from device sensitivities
# ------------------------------------------------------------------------------

def test_offset_shares_scale_with_fins():
    shares = comparator.offset_shares({"a": 1.0, "b": -0.5}, {"a": 4, "b": 1})
    sigma = comparator.mismatch.SIGMA_ONE_FIN
    assert shares["a"] == pytest.approx(sigma ** 2 / 4)
    assert shares["b"] == pytest.approx(0.25 * sigma ** 2)


def test_offset_shares_need_every_device():
    with pytest.raises(comparator.BenchError):
        comparator.offset_shares({"a": 1.0}, {"a": 4, "b": 1})


def test_search_deck_shifts_only_the_named_devices():
    probes = [comparator.Probe("plain", 32, timing.CM_NOMINAL),
              comparator.Probe("shifted", 32, timing.CM_NOMINAL, device="Nsigl", shift=0.02)]
    deck = comparator.search_deck(probes, [[0.0, 0.0]] * 2, CORNER)
    assert re.findall(r"^alter (\S+) = (\S+)$", deck, re.MULTILINE) == [
        ("@n.xp1.nsigl[delvtrand]", "2.000000e-02")]
    assert deck.index(".control") > deck.index(".tran")
    assert "\nrun\n" in deck


def fake_sensitivity_run(sensitivity, base):
    """q = 1 when the input is above base plus the shifted device's sensitivity times its shift."""
    def run(deck, folder, name="deck"):
        shifted = {int(index): (device, float(volts)) for index, device, volts in
                   re.findall(r"^alter @n\.xp(\d+)\.(\w+)\[delvtrand\] = (\S+)$", deck,
                              re.MULTILINE)}
        inputs = differential_inputs(deck)
        lines = []
        for index, cycle in re.findall(r"^\.meas tran d_p(\d+)_(\d+) ", deck, re.MULTILINE):
            device, volts = shifted.get(int(index), (None, 0.0))
            known = base + (sensitivity[device] * volts if device else 0.0)
            times, values = inputs[int(index)]
            level = np.interp(timing.edge_start(int(cycle)), times, values)
            lines.append(f"d_p{index}_{cycle} = {VDD if level > known else 1e-5:.6e}")
        return "\n".join(lines)
    return run


def test_offset_sigma_sums_the_devices(monkeypatch, tmp_path):
    fins = {"nsigl": 6, "nsigr": 6, "nlatl": 4, "nlatr": 4, "ntail": 14}
    sensitivity = {"nsigl": -1.0, "nsigr": 1.0, "nlatl": -0.6, "nlatr": 0.6, "ntail": 0.0}
    monkeypatch.setattr(comparator, "comparator_devices", lambda: fins)
    monkeypatch.setattr(spice, "run", fake_sensitivity_run(sensitivity, 2e-3))
    sigma, shares = comparator.offset_sigma(tmp_path, 2e-3, CORNER)
    one_fin = comparator.mismatch.SIGMA_ONE_FIN
    expected = np.sqrt(2 * one_fin ** 2 / 6 + 2 * 0.36 * one_fin ** 2 / 4)
    assert sigma == pytest.approx(expected, rel=0.02)
    assert shares["ntail"] == pytest.approx(0.0, abs=1e-8)
    assert shares["nlatl"] == pytest.approx(0.36 * one_fin ** 2 / 4, rel=0.05)


def test_comparator_devices_of_the_cell():
    fins = comparator.comparator_devices()
    assert fins["nsigl"] == fins["nsigr"] == 6
    for name in ("ntail", "nrefl", "nauxr", "nlatl", "nlapr", "nrsdl", "nbufln", "nsigpn"):
        assert name in fins
    for name in ("ninv5n", "nbuf0p", "nqup", "nholdqn", "ncalinvn"):
        assert name not in fins
    assert all(count >= 1 for count in fins.values())


def test_comparator_devices_without_the_cell_fail(monkeypatch):
    monkeypatch.setattr(spice, "cells_text", lambda cells: ".subckt other a b\nN1 a b a a nmos_lvt "
                        "l=20n nfin=1\n.ends other\n")
    with pytest.raises(comparator.BenchError):
        comparator.comparator_devices()
