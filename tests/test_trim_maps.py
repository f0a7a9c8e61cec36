# ==============================================================================
# test_trim_maps.py : the logic's trim search on the simulated trim maps
# ==============================================================================
# The maps in tests/cases/trim_maps are written by the comparator bench
# (python3 -m benches.comparator --corner NAME --map FILE, SIGNOFF_CWIRE=0.30e-15
# for the doubled wire loads), one for each locked corner and wire load.

from pathlib import Path

import pytest

from benches import comparator
from benches import spice

MAPS    = Path(__file__).resolve().parent / "cases" / "trim_maps"
CORNERS = sorted(spice.corner_table())
WIRES   = ("cwire15", "cwire30")
GAP_MAX = 6e-3           # V, the architecture's largest trim gap


# Listed misses of the present design, none on the present maps. A listed case
# stays in and runs; a listed case that starts to pass fails, so that the list
# follows the design.
MISSES = {}


def cases(check):
    """Every corner and wire load, the listed misses marked as expected to fail."""
    found = []
    for corner in CORNERS:
        for wire in WIRES:
            reason = MISSES.get((check, corner, wire))
            marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
            found.append(pytest.param(corner, wire, marks=marks, id=f"{corner}-{wire}"))
    return found


def load(corner, wire):
    return comparator.read_map(MAPS / f"{corner}_{wire}.txt")


@pytest.mark.parametrize(("corner", "wire"), cases("gap"))
def test_no_gap_over_6_mv(corner, wire):
    figures = comparator.trim_figures(load(corner, wire))
    assert figures["trim_gap_mv"] <= GAP_MAX * 1e3


@pytest.mark.parametrize(("corner", "wire"), cases("search"))
def test_search_converges_inside_the_range(corner, wire):
    thresholds = load(corner, wire)
    bit_0 = max(comparator.bit_steps(thresholds, 0))
    # the search ends within bit 0 of the balance, plus the map's 0.5 mV of resolution
    assert comparator.search_residual(thresholds) <= bit_0 + 0.5e-3


@pytest.mark.parametrize(("corner", "wire"), cases("reversals"))
def test_every_bit_raises_the_threshold(corner, wire):
    assert comparator.trim_figures(load(corner, wire))["trim_reversals"] == 0


@pytest.mark.parametrize(("corner", "wire"), cases("overlap"))
def test_weights_overlap(corner, wire):
    """Each bit at most the lower bits' sum plus bit 0, from the bits' mean steps."""
    figures = comparator.trim_figures(load(corner, wire))
    weights = [figures[f"trim_bit{bit}_mv"] for bit in range(comparator.BITS)]
    for bit in range(1, comparator.BITS):
        assert weights[bit] <= sum(weights[:bit]) + weights[0] + 0.5
