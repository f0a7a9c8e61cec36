# ==============================================================================
# test_kickback.py : tap move and flip counts against known answers
# ==============================================================================

import numpy as np
import pytest

from benches import adc_timing, kickback
from benches import spice
from benches.kickback import BenchError, flips, largest_move

TIME = np.linspace(0.0, 1e-9, 1001)


def tap_record(kicks):
    """Two tap pairs at +40 and -40 mV; kicks holds (tap, time, volts) steps."""
    taps = np.column_stack([np.full(TIME.size, 0.040), np.full(TIME.size, -0.040)])
    for tap, start, volts in kicks:
        taps[TIME >= start, tap] += volts
    return taps


# ------------------------------------------------------------------------------
# Largest move
# ------------------------------------------------------------------------------

STILL = tap_record([])


def test_known_move_and_its_tap():
    taps = tap_record([(1, 400e-12, -0.0031)])
    worst, per_tap = largest_move(TIME, taps, [300e-12, 500e-12], TIME, STILL)
    assert worst == pytest.approx(0.0031, rel=1e-6)
    assert per_tap[0] == pytest.approx(0.0, abs=1e-12)
    assert per_tap[1] == pytest.approx(0.0031, rel=1e-6)


def test_move_only_at_the_instants():
    # a 20 mV spike between the instants is not a move at a decision
    taps = tap_record([(0, 400e-12, 0.020), (0, 420e-12, -0.020), (0, 600e-12, 0.0012)])
    worst, _ = largest_move(TIME, taps, [300e-12, 500e-12, 700e-12], TIME, STILL)
    assert worst == pytest.approx(0.0012, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.0025, -0.0011), (-0.0011, 0.0025)])
def test_worst_of_unequal_moves_in_either_order(first, second):
    taps = tap_record([(0, 400e-12, first), (1, 400e-12, second)])
    worst, per_tap = largest_move(TIME, taps, [500e-12], TIME, STILL)
    assert worst == pytest.approx(0.0025, rel=1e-6)
    assert per_tap.tolist() == pytest.approx([abs(first), abs(second)], rel=1e-6)


def test_drift_of_the_still_deck_is_no_move():
    # both decks drift by 5 mV; the clocked one kicks 0.8 mV on top
    drift = [(0, 200e-12, -0.005)]
    taps = tap_record(drift + [(0, 450e-12, 0.0008)])
    worst, _ = largest_move(TIME, taps, [300e-12, 500e-12], TIME, tap_record(drift))
    assert worst == pytest.approx(0.0008, rel=1e-6)


def test_still_record_on_its_own_time_grid():
    # the still deck steps on another grid; its values are interpolated
    still_time = np.linspace(0.0, 1e-9, 377)
    still = np.column_stack([np.full(still_time.size, 0.040), np.full(still_time.size, -0.040)])
    taps = tap_record([(1, 400e-12, 0.0017)])
    worst, _ = largest_move(TIME, taps, [500e-12], still_time, still)
    assert worst == pytest.approx(0.0017, rel=1e-6)


def test_instant_outside_a_record_fails():
    with pytest.raises(BenchError):
        largest_move(TIME, tap_record([]), [1.2e-9], TIME, STILL)
    with pytest.raises(BenchError):
        largest_move(TIME, tap_record([]), [900e-12], TIME[:500], STILL[:500])


def test_garbled_record_fails():
    taps = tap_record([])
    with pytest.raises(BenchError):
        largest_move(TIME[:-1], taps, [500e-12], TIME, STILL)
    with pytest.raises(BenchError):
        largest_move(TIME[::-1], taps, [500e-12], TIME, STILL)
    with pytest.raises(BenchError):
        largest_move(TIME, taps, [], TIME, STILL)
    with pytest.raises(BenchError):
        largest_move(TIME, taps, [500e-12], TIME, STILL[:, :1])


# ------------------------------------------------------------------------------
# Decisions and flips
# ------------------------------------------------------------------------------

def test_flips_counts_each_comparator():
    decided = np.array([[1, 0, 1], [0, 0, 1], [1, 0, 0]], dtype=bool)
    assert flips(decided).tolist() == [2, 0, 1]


def test_output_between_levels_fails():
    outputs = np.column_stack([np.full(TIME.size, 0.70), np.full(TIME.size, 0.35)])
    with pytest.raises(BenchError):
        kickback.decisions(TIME, outputs, [300e-12], 0.70)


def test_decisions_read_at_retiming():
    # output rises 60 ps after the instant and falls again a UI and a half later
    outputs = np.where((TIME >= 360e-12) & (TIME < 490e-12), 0.70, 0.0)[:, None]
    assert kickback.decisions(TIME, outputs, [300e-12], 0.70).tolist() == [[True]]
    assert kickback.decisions(TIME, outputs, [200e-12], 0.70).tolist() == [[False]]


def test_decision_past_the_record_fails():
    outputs = np.zeros((TIME.size, 1))
    with pytest.raises(BenchError):
        kickback.decisions(TIME, outputs, [950e-12], 0.70)


# ------------------------------------------------------------------------------
# Simulator output and deck
# ------------------------------------------------------------------------------

def test_missing_output_fails(tmp_path):
    with pytest.raises(BenchError):
        kickback.load(tmp_path / "absent.txt", 3)


def test_garbled_output_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time a b\n" + "\n".join("0 1 2" for _ in range(20)) + "\n0 1\n")
    with pytest.raises(BenchError):
        kickback.load(path, 3)


def test_deck_holds_the_lane_instance_paths(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text = kickback.deck("cal", [32] * 14, 30e-12)
    for line in ("Xafe ", "Xs0 ", "Xs1 ", "Xc0 ", "Xc1 "):
        assert f"\n{line}" in text
    for name in ("Xsum ", "Xbias ", "Xlad "):
        assert f"\n{name}" in adc_timing.summer_ladder_text()
    # cal mode ties both slices' cal_en high
    assert text.count("+ hi vdd 0  adc_slice") == 2
    assert spice.current_corner()["name"] in text.splitlines()[1]


def test_still_deck_holds_both_clocks_low(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    clocked = kickback.deck("mission", [32] * 14, 30e-12)
    still = kickback.deck("mission", [32] * 14, 30e-12, clocked=False)
    assert clocked.count("PULSE(") == 2
    assert "PULSE(" not in still
    assert "\nVck0  cks0 0  0\n" in still and "\nVck1  cks1 0  0\n" in still
    assert "kickback_mission_still.txt" in still


def test_wrong_trim_count_fails():
    with pytest.raises(BenchError):
        kickback.body_text("mission", [32] * 13, 30e-12)


# ------------------------------------------------------------------------------
# Mismatch draw
# ------------------------------------------------------------------------------

def test_draw_covers_every_device_of_the_deck(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    text = kickback.deck("mission", [32] * 14, 30e-12)
    lines = kickback.mismatch_control(1, tmp_path, text)
    assert any(line.startswith("alter @n.xafe.xlad.nps[delvtrand]") for line in lines)
    assert any(line.startswith("alter @n.xs1.xc6.nsigl[delvtrand]") for line in lines)
    assert not any(".xls0" in line or ".xdes" in line for line in lines)


def test_device_missing_from_the_draw_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    from benches import mismatch
    partial = tmp_path / "partial.inc"
    mismatch.write_include(partial, 1, {"n.xafe.xlad.nps": 0.001})
    monkeypatch.setattr(mismatch, "lane_include", lambda seed, folder: partial)
    text = kickback.deck("mission", [32] * 14, 30e-12)
    with pytest.raises(BenchError):
        kickback.mismatch_control(1, tmp_path, text)
