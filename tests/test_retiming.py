# ==============================================================================
# test_retiming.py : retiming slack of the slice outputs
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from benches import liberty, retiming

CASE = Path(__file__).parent / "cases" / "liberty" / "flop.lib"
PS   = 1e-12
UI   = 125 * PS
VDD  = 0.7
TIME = np.arange(0, 1400 * PS, 0.25 * PS)

# Comparator clocks rise at 100 ps + 125 ps n, alternating slices, with 20 ps
# ramps (16 ps from 10 to 90 %). ckd0 lags ckc0 by 20 ps and ckd1 leads ckc1
# by 4 ps, so slice 0's retiming edge lies 121 ps after its clock and slice 1's
# 145 ps after. Decisions fall 10 ps after their clock.
CLOCK_RAMP = 20 * PS
CLOCK_AT   = 100 * PS
SKEW       = (20 * PS, -4 * PS)
BITS       = 8
DECIDE     = CLOCK_AT + 10 * PS + UI * np.arange(BITS)
LATCH_RAMP = 25 * PS            # 20 ps from 10 to 90 %
TRAIL      = 5 * PS             # the complement settles this much after q


def ramps(transitions, start, ramp):
    """Piecewise-linear levels, each transition (middle, level) a ramp of the given length."""
    points = [(TIME[0], start)]
    level = start
    for middle, new in sorted(transitions):
        points += [(middle - ramp / 2, level), (middle + ramp / 2, new)]
        level = new
    points.append((TIME[-1], level))
    times, levels = zip(*points)
    return np.interp(TIME, times, levels)


def clock(shift):
    edges = [(shift + 250 * PS * m, VDD) for m in range(6)]
    edges += [(shift + 125 * PS + 250 * PS * m, 0.0) for m in range(6)]
    return ramps(edges, 0.0, CLOCK_RAMP)


def lane(changes, adc=None):
    """Waveforms of a lane whose latches change at (bit, comparator, delay after clock, to_high)."""
    waves = {"time": TIME,
             "adc":  np.full(TIME.size, 0.5) if adc is None else adc,
             "ckc0": clock(CLOCK_AT), "ckc1": clock(CLOCK_AT + UI),
             "ckd0": clock(CLOCK_AT + SKEW[0]), "ckd1": clock(CLOCK_AT + UI + SKEW[1])}
    for s in (0, 1):
        q, qb = np.zeros((TIME.size, 7)), np.zeros((TIME.size, 7))
        for k in range(7):
            mine = [(CLOCK_AT + n * UI + delay, high) for n, kk, delay, high in changes
                    if n % 2 == s and kk == k]
            q[:, k] = ramps([(t, VDD if high else 0.0) for t, high in mine], 0.0, LATCH_RAMP)
            qb[:, k] = ramps([(t + TRAIL, 0.0 if high else VDD) for t, high in mine], VDD,
                             LATCH_RAMP)
        waves[f"q{s}"], waves[f"qb{s}"] = q, qb
    return waves


def setup():
    """The case library: rise 10 + data / 10 - clock / 20 ps, fall 8 ps less."""
    return liberty.setup_rising(CASE, "DFFTEST")


def run(waves, thresholds=None, first=0):
    rows = np.zeros((2, 7)) if thresholds is None else thresholds
    return retiming.retiming(waves, DECIDE, rows, setup(), VDD, UI, first=first)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_crossings_in_each_direction():
    wave = clock(CLOCK_AT)
    rising = retiming.crossings(TIME, wave, VDD / 2, True)
    falling = retiming.crossings(TIME, wave, VDD / 2, False)
    assert rising[:3] == pytest.approx(CLOCK_AT + np.array([0, 250, 500]) * PS, abs=1e-15)
    assert falling[:2] == pytest.approx(CLOCK_AT + np.array([125, 375]) * PS, abs=1e-15)


def test_transition_time_of_a_ramp():
    wave = clock(CLOCK_AT)
    assert retiming.transition_time(TIME, wave, CLOCK_AT, VDD, True) == pytest.approx(16 * PS)
    assert retiming.transition_time(TIME, wave, CLOCK_AT + UI, VDD, False) == pytest.approx(16 * PS)
    with pytest.raises(retiming.RetimingError):
        retiming.transition_time(TIME, np.full(TIME.size, 0.3), CLOCK_AT, VDD, True)


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_slack_of_known_edges():
    # bit 2 (slice 0): q rises 70 ps after its clock, qb falls 75 ps after;
    # bit 3 (slice 1): q, set on bit 1, falls 80 ps after, qb rises 85 ps after
    found = run(lane([(1, 1, 70 * PS, True), (2, 4, 70 * PS, True), (3, 1, 80 * PS, False)]),
                first=2)
    assert list(found.bit) == [2, 3] and list(found.comparator) == [4, 1]
    assert found.valid == pytest.approx([75 * PS, 85 * PS], abs=1e-15)
    assert found.edge_gap == pytest.approx([121 * PS, 145 * PS], abs=1e-15)
    assert found.clock_slew == pytest.approx([16 * PS, 16 * PS])
    assert found.data_slew == pytest.approx([20 * PS, 20 * PS])
    # setup at 20 ps of data and 16 ps of clock: 11.2 ps rising, 3.2 ps falling
    assert found.setup == pytest.approx([11.2 * PS, 3.2 * PS])
    assert found.slack == pytest.approx([(121 - 11.2 - 75) * PS, (145 - 3.2 - 85) * PS])
    figures = found.figures()
    assert figures["retiming_slack_ps"] == pytest.approx(121 - 11.2 - 75)
    assert figures["latch_valid_ps"] == pytest.approx(85)
    assert figures["retiming_edge_ps"] == pytest.approx(121)


@pytest.mark.parametrize("late_bit", [2, 3])
def test_worst_slack_is_found_in_either_slice(late_bit):
    other = 5 - late_bit
    found = run(lane([(late_bit, 0, 100 * PS, True), (other, 0, 60 * PS, True)]))
    worst = found.slack[list(found.bit).index(late_bit)]
    assert found.figures()["retiming_slack_ps"] == pytest.approx(worst / PS)
    assert found.slack.min() == worst


def test_capture_reads_before_each_retiming_edge():
    found = run(lane([(2, 4, 70 * PS, True), (3, 1, 80 * PS, False)]), first=2)
    edges = CLOCK_AT + UI * np.arange(2, BITS) + np.where(np.arange(2, BITS) % 2, 145, 121) * PS
    assert found.capture == pytest.approx(edges - 11.2 * PS, abs=1e-15)


def test_decisions_near_their_threshold_are_counted_apart():
    # bit 4 lies 0.5 mV from comparator 6's threshold and settles last; bit 2
    # lies 3 mV from comparator 2's
    adc = np.interp(TIME, DECIDE, [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0])
    thresholds = np.full((2, 7), 0.040)
    thresholds[0, 6] = 0.0005
    thresholds[0, 2] = -0.003
    found = run(lane([(4, 6, 110 * PS, True), (2, 2, 70 * PS, True)], adc), thresholds)
    figures = found.figures()
    assert figures["retiming_slack_ps"] == pytest.approx(121 - 11.2 - 75)
    assert figures["retiming_slack_all_ps"] == pytest.approx(121 - 11.2 - 115)
    # comparator 6 of slice 0 is near on bits 0, 2, 4 and 6, changed or not
    assert figures["retiming_near"] == 4
    assert figures["retiming_events"] == 1


def test_a_late_output_gives_a_negative_slack():
    found = run(lane([(2, 3, 125 * PS, True)]))
    assert found.figures()["retiming_slack_ps"] == pytest.approx(121 - 11.2 - 130)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_waveform_fails():
    waves = lane([(2, 4, 70 * PS, True)])
    del waves["ckd1"]
    with pytest.raises(retiming.RetimingError):
        run(waves)


def test_garbled_waveforms_fail():
    waves = lane([(2, 4, 70 * PS, True)])
    waves["qb0"] = waves["qb0"][:-10]
    with pytest.raises(retiming.RetimingError):
        run(waves)
    with pytest.raises(retiming.RetimingError):
        run(lane([(2, 4, 70 * PS, True)]), thresholds=np.zeros(7))


def test_a_decision_without_its_clock_fails():
    waves = lane([(2, 4, 70 * PS, True)])
    waves["ckc1"] = np.zeros(TIME.size)
    with pytest.raises(retiming.RetimingError):
        run(waves)


def test_a_run_that_ends_early_fails():
    waves = lane([(2, 4, 70 * PS, True)])
    short = TIME < DECIDE[-1] + 100 * PS
    with pytest.raises(retiming.RetimingError):
        run({name: value[short] for name, value in waves.items()})


def test_a_run_with_no_change_fails():
    with pytest.raises(retiming.RetimingError):
        run(lane([]))


def test_library_of_each_process(tmp_path):
    assert retiming.library_path("ss", tmp_path).name == "asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib"
    assert retiming.library_path("ff", tmp_path).name == "asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib"
    with pytest.raises(retiming.RetimingError):
        retiming.library_path("xx", tmp_path)
    with pytest.raises(retiming.RetimingError):
        retiming.flip_flop_setup("tt", tmp_path)
