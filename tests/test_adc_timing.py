# ==============================================================================
# test_adc_timing.py : clock-path search against known decision instants
# ==============================================================================

import re

import numpy as np
import pytest

from benches import adc_timing as timing
from benches import spice

CORNER = spice.corner_table()["tt"]


# ------------------------------------------------------------------------------
# Fake ngspice: a comparator whose decision instant is known
# ------------------------------------------------------------------------------

def pwl_sources(deck):
    """Map of source name to (times, values) of every PWL line."""
    sources = {}
    for name, body in re.findall(r"^(V\w+) \S+ 0 PWL\(([^)]*)\)", deck, re.MULTILINE):
        numbers = [float(word) for word in body.split()]
        sources[name] = (np.array(numbers[0::2]), np.array(numbers[1::2]))
    return sources


def step_arrivals(deck):
    """Time at which each comparator's differential input crosses zero."""
    sources = pwl_sources(deck)
    arrivals = {}
    for name, (times, values) in sources.items():
        if name.startswith("Vips"):
            index = name[len("Vips"):]
            _, negative = sources[f"Vins{index}"]
            difference = values - negative
            rising = np.nonzero(np.diff(np.sign(difference)) > 0)[0][0]
            t0, t1 = times[rising], times[rising + 1]
            d0, d1 = difference[rising], difference[rising + 1]
            arrivals[index] = t0 - d0 * (t1 - t0) / (d1 - d0)
    return arrivals


def fake_run(instant, garble=None):
    """spice.run stand-in: q = 1 after the step if it arrived before the instant."""
    def run(deck, folder, name="deck"):
        lines = []
        for index, arrival in step_arrivals(deck).items():
            decided = arrival < timing.edge_middle(1) + instant
            lines.append(f"before_s{index} = 1.0e-05")
            lines.append(f"after_s{index} = {0.7 if decided else 1.0e-05:.6e}")
        if garble:
            lines = [line for line in lines if not line.startswith(garble)]
        return "\n".join(lines)
    return run


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("instant", [31.7e-12, 58.2e-12, 102.9e-12])
def test_search_finds_known_instant(monkeypatch, tmp_path, instant):
    monkeypatch.setattr(spice, "run", fake_run(instant))
    found = timing.clock_path_delay(tmp_path, CORNER)
    assert found == pytest.approx(instant, abs=0.1e-12)


def test_instant_outside_window_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", fake_run(400e-12))
    with pytest.raises(timing.TimingError):
        timing.clock_path_delay(tmp_path, CORNER)


def test_missing_measure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", fake_run(50e-12, garble="after_s3"))
    with pytest.raises(spice.SimulationError):
        timing.clock_path_delay(tmp_path, CORNER)


def test_bracket_follows_early_ones():
    times = [1.0, 2.0, 3.0, 4.0]
    assert timing.next_bracket(times, [True, True, False, False], 0.0, 5.0) == (2.0, 3.0)
    assert timing.next_bracket(times, [True] * 4, 0.0, 5.0) == (4.0, 5.0)
    assert timing.next_bracket(times, [False] * 4, 0.0, 5.0) == (0.0, 1.0)


def test_bracket_rejects_late_one():
    with pytest.raises(timing.TimingError):
        timing.next_bracket([1.0, 2.0, 3.0], [False, True, False], 0.0, 4.0)


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def test_edge_reference_is_middle_of_ideal_ramp():
    assert timing.edge_middle(2) == pytest.approx(timing.FIRST_EDGE + 2 * timing.PERIOD + 7.5e-12)


def test_code_bits_are_msb_first():
    assert timing.code_nodes(32) == "logic1 0 0 0 0 0"
    assert timing.code_nodes(1) == "0 0 0 0 0 logic1"


@pytest.mark.parametrize("code", [-1, 64])
def test_code_out_of_range_fails(code):
    with pytest.raises(ValueError):
        timing.code_nodes(code)


def test_warned_operating_point_fails():
    log = "Warning: source stepping failed\nNote: Transient op started\nafter_s0 = 0.7"
    with pytest.raises(spice.SimulationError):
        spice.check_log(log, "deck")
