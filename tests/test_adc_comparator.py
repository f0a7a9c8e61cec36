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


def test_trim_figures_of_a_linear_map():
    figures = comparator.trim_figures(linear_map(3e-3, 1e-3))
    assert figures["trim_step_mv"] == pytest.approx(3.0)
    assert figures["trim_step_mean_mv"] == pytest.approx(3.0)
    assert figures["cmp_offset_mv"] == pytest.approx(1.0)
    assert figures["trim_range_mv"] == pytest.approx(31.5 * 3.0 - 1.0)
    assert figures["trim_zero_code"] == 31
    assert figures["trim_residual_mv"] == pytest.approx(-0.5)


@pytest.mark.parametrize("narrow", [5, 50])
def test_smallest_step_is_found_anywhere(narrow):
    thresholds = linear_map(3e-3, 0.0)
    for code in range(narrow + 1, comparator.CODES):
        thresholds[code] -= 2e-3
    figures = comparator.trim_figures(thresholds)
    assert figures["trim_step_mv"] == pytest.approx(1.0)
    assert figures["trim_step_max_mv"] == pytest.approx(3.0)


@pytest.mark.parametrize("shift", [0.02, -0.02])
def test_range_is_the_shorter_side(shift):
    figures = comparator.trim_figures(linear_map(3e-3, shift))
    assert figures["trim_range_mv"] == pytest.approx(94.5 - 20)


def test_short_map_fails():
    with pytest.raises(comparator.BenchError):
        comparator.trim_figures(linear_map(3e-3, 0.0)[:-1])


# ------------------------------------------------------------------------------
# Decision time and slice power from logs
# ------------------------------------------------------------------------------

def decision_log(delays, clock=None):
    lines = []
    for cycle in range(1, comparator.DECISION_CYCLES):
        edge = timing.edge_start(cycle) + 20e-12
        lines.append(f"tc_{cycle} = {edge:.6e}")
        for index, delay in enumerate(delays):
            lines.append(f"tq_p{index}_{cycle} = {edge + delay(cycle):.6e}")
    return "\n".join(lines)


@pytest.mark.parametrize("slow", [0, 6])
def test_decision_time_is_the_worst(monkeypatch, tmp_path, slow):
    delays = [lambda cycle: 30e-12] * 7
    delays[slow] = lambda cycle: 30e-12 + (12e-12 if cycle == 3 else 0.0)
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: decision_log(delays))
    centers = [(timing.CM_NOMINAL, 0.0)] * 7
    assert comparator.decision_time(tmp_path, centers, CORNER) == pytest.approx(42e-12)


def test_decision_before_clock_fails(monkeypatch, tmp_path):
    delays = [lambda cycle: -5e-12] + [lambda cycle: 30e-12] * 6
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: decision_log(delays))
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
