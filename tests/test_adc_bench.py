# ==============================================================================
# test_adc_bench.py : trim rule, threshold search and schedule of the ADC bench
# ==============================================================================

import numpy as np
import pytest

from benches import adc, mismatch, spice

TAPS = [(k - 3) * 0.040 for k in range(7)]


# ------------------------------------------------------------------------------
# Synthetic comparators behind the rig interface
# ------------------------------------------------------------------------------

class SyntheticRig:
    """Comparators whose thresholds are set: q = 1 when the input (mission) or
    the own tap (cal) lies above threshold(s, k, code, cal)."""

    def __init__(self, threshold, gain=-380.0, offset=0.004, taps=TAPS):
        self.threshold = threshold
        self.gain, self.offset, self.taps = gain, offset, list(taps)
        self.time = 0.0
        self.codes = [[adc.START_CODE] * 7 for _ in range(2)]
        self.cal = True
        self.currents = [(0.0, 0.0)]
        self.q = [[False] * 7 for _ in range(2)]
        self.distance = [[0.0] * 7 for _ in range(2)]
        self.sampled = []

    def __enter__(self):
        return self

    def __exit__(self, *args):
        return False

    def level(self, time):
        return self.offset + self.gain * self.current_at(time)

    def advance(self, time):
        assert time > self.time
        for s in range(2):
            cycle = 0
            while adc.edge(s, cycle) <= time:
                when = adc.edge(s, cycle)
                if when > self.time:
                    for k in range(7):
                        value = self.taps[k] if self.cal else self.level(when)
                        distance = value - self.threshold(s, k, self.codes[s][k], self.cal)
                        self.q[s][k] = distance > 0
                        self.distance[s][k] = distance
                cycle += 1
        self.time = time

    def decisions(self, s):
        return list(self.q[s])

    def latch(self, s, ks, edge_time):
        """outr - outl growing from the input's distance past the threshold,
        with an early imbalance of the latch's own that fades as it regenerates."""
        times = adc.latch_times()
        growth = LATCH_GAIN * np.exp((times - LATCH_START) / LATCH_TAU)
        readings = {}
        for k in ks:
            distance = self.distance[s][k]
            early = LATCH_IMBALANCE * np.exp(-(times - LATCH_START) / LATCH_TAU)
            readings[k] = 0.7 * np.tanh((growth * distance + early) / 0.7)
        return readings

    def clock_delays(self, s, edges):
        return [24e-12 + 0.2e-12 * s for _ in edges]

    def sample(self, s, time):
        self.sampled.append((s, time))
        return self.level(time), list(self.taps)

    def set_codes(self, s, codes):
        self.codes[s] = list(codes)

    def set_cal(self, cal):
        self.cal = cal

    def set_current(self, current):
        self.currents.append((self.time, current))

    def current_at(self, time):
        return [current for when, current in self.currents if when <= time][-1]


STEP = 0.003

# Synthetic latch: 1 V/V at 40 ps, e-folding every 3 ps, with an early
# imbalance of 2 mV that fades at the same rate
LATCH_GAIN      = 1.0
LATCH_START     = 40e-12
LATCH_TAU       = 3e-12
LATCH_IMBALANCE = 0.002


def linear(offsets, cal_shift=0.0, step=STEP):
    """Threshold = tap + offset + (code - 31.5) x step; cal is cal_shift lower."""
    def threshold(s, k, code, cal):
        value = TAPS[k] + offsets[s][k] + (code - 31.5) * step
        return value - cal_shift if cal else value
    return threshold


def run(threshold, **rig_options):
    rig = SyntheticRig(threshold, **rig_options)
    units, info = adc.measure_seed(1, None, None, rig=rig)
    return units, info["cycles"]


# ------------------------------------------------------------------------------
# Trim rule
# ------------------------------------------------------------------------------

def trim_for(balance):
    """The logic's search against a comparator balanced between two codes."""
    search = adc.TrimSearch()
    for _ in range(adc.SAR_STEPS):
        search.vote(search.code < balance)
    return search


@pytest.mark.parametrize("balance", [0.5, 9.5, 31.5, 32.5, 40.5, 62.5])
def test_trim_ends_beside_the_balance(balance):
    lower, upper = trim_for(balance).candidates()
    assert (lower, upper) == (int(balance), int(balance) + 1)


def test_trim_first_trial_is_mid_scale():
    search = adc.TrimSearch()
    assert search.code == 32
    search.vote(False)
    assert search.code == 16
    search.vote(True)
    assert search.code == 24


def test_trim_top_fails_and_bottom_reaches_zero():
    assert trim_for(70).failed_high()
    assert trim_for(70).candidates() == (63, None)
    assert trim_for(-5).candidates() == (0, 1)
    assert not trim_for(-5).failed_high()


def test_nearer_code_in_both_orders():
    assert adc.nearer_code((10, -0.0020), (11, 0.0010), 0.0) == (11, 0.0010)
    assert adc.nearer_code((10, -0.0010), (11, 0.0020), 0.0) == (10, -0.0010)
    assert adc.nearer_code((10, 0.0390), (11, 0.0420), 0.040) == (10, 0.0390)
    assert adc.nearer_code((10, 0.0370), (11, 0.0405), 0.040) == (11, 0.0405)


def test_nearer_code_on_a_falling_trim_and_a_tie():
    assert adc.nearer_code((10, 0.002), (11, -0.001), 0.0) == (11, -0.001)
    assert adc.nearer_code((10, -0.001), (11, -0.004), 0.0) == (10, -0.001)
    assert adc.nearer_code((10, -0.002), (11, 0.002), 0.0) == (10, -0.002)


def test_summary_counts_trim_reversals():
    rows = [{"error": 0.004, "raw": -0.030, "decision": 0.002, "gap": -0.002, "failed": False},
            {"error": -0.006, "raw": 0.020, "decision": -0.005, "gap": float("nan"),
             "failed": False},
            {"error": 0.001, "raw": 0.001, "decision": 0.001, "gap": 0.003, "failed": False}]
    assert adc.summary(rows, 1)["trim_reversals"] == 1


# ------------------------------------------------------------------------------
# Threshold search
# ------------------------------------------------------------------------------

def walk(search, threshold):
    while not search.done():
        level = search.level()
        search.record(level, level > threshold)
    return search


@pytest.mark.parametrize("threshold", [-0.0213, -0.0031, -0.0004, 0.0006, 0.0027, 0.0388])
def test_guided_search_finds_a_set_threshold(threshold):
    search = walk(adc.GuidedSearch(0, 0.0, "test", -0.100, 0.100), threshold)
    assert search.value() == pytest.approx(threshold, abs=adc.RESOLUTION / 2)
    assert search.high - search.low <= adc.RESOLUTION


def test_guided_search_costs_two_decisions_near_its_guess():
    for threshold in (-0.0007, 0.0007):
        assert walk(adc.GuidedSearch(0, 0.0, "test", -0.1, 0.1), threshold).decisions == 2
    assert walk(adc.GuidedSearch(0, 0.0, "test", -0.1, 0.1), 0.0012).decisions == 3
    assert walk(adc.GuidedSearch(0, 0.0, "test", -0.1, 0.1), 0.0300).decisions <= 14


def test_guided_search_starts_from_a_given_edge():
    # a guess beyond a known 1 is skipped: the walk starts below the edge
    search = adc.GuidedSearch(0, 0.005, "test", -0.1, 0.1, high=0.002)
    assert search.level() == pytest.approx(0.002 - adc.STRIDE * adc.RESOLUTION)
    assert walk(search, 0.0013).value() == pytest.approx(0.0013, abs=adc.RESOLUTION / 2)
    search = adc.GuidedSearch(0, -0.005, "test", -0.1, 0.1, low=-0.002)
    assert search.level() == pytest.approx(-0.002 + adc.STRIDE * adc.RESOLUTION)


@pytest.mark.parametrize("threshold", [-0.080, 0.080])
def test_guided_search_fails_beyond_its_limits(threshold):
    with pytest.raises(adc.BenchError, match="bracket limit"):
        walk(adc.GuidedSearch(0, 0.0, "test", -0.050, 0.050), threshold)


def test_guided_search_refuses_contradicting_decisions():
    search = adc.GuidedSearch(0, 0.0, "test", -0.1, 0.1)
    search.record(0.0, False)
    with pytest.raises(adc.BenchError, match="below a 0"):
        search.record(-0.005, True)
    search = adc.GuidedSearch(0, 0.0, "test", -0.1, 0.1)
    search.record(0.0, True)
    with pytest.raises(adc.BenchError, match="above a 1"):
        search.record(0.005, False)
    with pytest.raises(adc.BenchError, match="before it closed"):
        search.value()


def test_guided_search_stops_after_its_decisions():
    # decisions that never close the bracket: the drive keeps missing below it
    search = adc.GuidedSearch(0, 0.0, "test", -0.1, 0.1, max_decisions=6)
    search.record(0.0, True)
    with pytest.raises(adc.BenchError, match="6 decisions"):
        for _ in range(5):
            search.record(0.001, True)


def test_cal_offset_from_votes_on_a_falling_step():
    # votes bound the offset between curve[29] and curve[30] below the tap; a
    # curve that falls from 28 to 29 takes the bound from its values, not codes
    curve = np.array([(code - 31.5) * 0.003 for code in range(64)])
    trials = [(32, False), (16, True), (24, True), (28, True), (30, False), (29, True)]
    assert adc.cal_offset(trials, 0.010, curve) == pytest.approx(0.010 + 0.0060)
    curve[28] = curve[29] + 0.001
    assert adc.cal_offset(trials, 0.0, curve) == pytest.approx(-0.5 * (curve[28] + curve[30]))
    assert adc.cal_offset(trials, 0.0, curve) == pytest.approx(0.0055)


# ------------------------------------------------------------------------------
# Whole seed on synthetic comparators
# ------------------------------------------------------------------------------

OFFSETS = [[0.011, -0.004, 0.0026, -0.0183, 0.007, 0.0004, -0.0214],
           [-0.0093, 0.016, -0.0012, 0.0043, -0.0077, 0.019, 0.0034]]


def test_seed_finds_codes_and_thresholds():
    threshold = linear(OFFSETS)
    units, cycles = run(threshold)
    for unit in units:
        s, k = unit.slice_index, unit.k
        best = min(abs(threshold(s, k, code, False) - TAPS[k]) for code in range(64))
        assert abs(threshold(s, k, unit.code, False) - TAPS[k]) <= best + adc.RESOLUTION
        assert unit.threshold == pytest.approx(threshold(s, k, unit.code, False),
                                               abs=adc.RESOLUTION / 2)
        assert unit.tap == pytest.approx(TAPS[k])
    assert cycles < 100


def test_seed_trims_in_cal_and_judges_in_mission():
    # cal sits 2 mV below mission: the trim ends a code lower than mission alone would
    threshold = linear(OFFSETS, cal_shift=0.002)
    units, _ = run(threshold)
    for unit in units:
        s, k = unit.slice_index, unit.k
        cal_balance = min(code for code in range(64)
                          if threshold(s, k, code, True) > TAPS[k])
        assert unit.code in (cal_balance - 1, cal_balance), unit.label
        assert unit.threshold == pytest.approx(threshold(s, k, unit.code, False),
                                               abs=adc.RESOLUTION / 2)


def test_seed_rows_count_errors_against_taps_and_comparator_three():
    threshold = linear(OFFSETS)
    units, _ = run(threshold)
    transfer = np.array([(code - 31.5) * STEP for code in range(64)])
    rows = adc.seed_rows(1, units, transfer)
    for row, unit in zip(rows, units):
        s, k = unit.slice_index, unit.k
        expected = threshold(s, k, unit.code, False) - TAPS[k]
        assert row["error"] == pytest.approx(expected, abs=adc.RESOLUTION / 2)
        reference = threshold(s, 3, units[7 * s + 3].code, False)
        assert row["decision"] == pytest.approx(expected - (reference - TAPS[3]),
                                                abs=adc.RESOLUTION)
        assert row["raw"] == pytest.approx(OFFSETS[s][k] + 0.5 * STEP, abs=adc.RESOLUTION / 2)
        if len(unit.thresholds) == 2:
            assert row["gap"] == pytest.approx(STEP, abs=adc.RESOLUTION)
        else:
            assert np.isnan(row["gap"])


@pytest.mark.parametrize("shift", [-0.031, 0.043])
def test_seed_follows_a_mission_threshold_far_from_cal(shift):
    def threshold(s, k, code, cal):
        value = linear(OFFSETS)(s, k, code, cal)
        return value + (shift if (s, k) == (1, 4) and not cal else 0.0)
    units, _ = run(threshold)
    unit = units[7 + 4]
    assert unit.threshold - TAPS[4] == pytest.approx(threshold(1, 4, unit.code, False) - TAPS[4],
                                                     abs=adc.RESOLUTION / 2)
    assert abs(unit.threshold - TAPS[4]) > abs(shift) - STEP - adc.RESOLUTION


def test_seed_fails_when_a_threshold_leaves_the_limits():
    def threshold(s, k, code, cal):
        value = linear(OFFSETS)(s, k, code, cal)
        return value + (0.300 if (s, k) == (1, 4) and not cal else 0.0)
    with pytest.raises(adc.BenchError, match="s1 c4.*bracket limit"):
        run(threshold)


def test_seed_marks_a_comparator_out_of_range():
    offsets = [row[:] for row in OFFSETS]
    offsets[0][2] = -0.150
    units, _ = run(linear(offsets))
    failed = [unit.label for unit in units if unit.failed]
    assert failed == ["s0 c2"]


def test_seed_cycles_stay_near_three_decisions_a_comparator():
    # 7 trim cycles, then per comparator two or three decisions for the first
    # code and one for the other in most cases; 46 cycles on these offsets
    units, cycles = run(linear(OFFSETS))
    assert 40 <= cycles <= 52
    assert sum(unit.decisions for unit in units) <= 14 * 5


def test_seed_searches_the_other_code_only_when_it_may_be_nearer():
    # s0 c3 sits 0.3 mV below its tap at code 31 and 2.7 mV above at 32: one
    # edge test settles code 31. s1 c3 sits 0.3 mV above at code 32 and 2.7 mV
    # below at 31: code 31, searched first, leaves code 32 inside its interval.
    offsets = [row[:] for row in OFFSETS]
    offsets[0][3] = -0.0003 + 0.5 * STEP
    offsets[1][3] = 0.0003 - 0.5 * STEP
    units, _ = run(linear(offsets))
    assert sorted(units[3].thresholds) == [31]
    assert units[3].threshold == pytest.approx(-0.0003, abs=adc.RESOLUTION / 2)
    assert sorted(units[10].thresholds) == [31, 32]
    assert units[10].code == 32
    assert units[10].threshold == pytest.approx(0.0003, abs=adc.RESOLUTION / 2)


def plan_run(plan, threshold_of, tap, trials, shift=0.0):
    """Drive one comparator's plan against a threshold function of the code."""
    unit = adc.Comparator(0, 3)
    for code, up in trials:
        unit.trim.vote(up)
    unit.cal_taps = [tap]
    lockstep = adc.Lockstep()
    if shift:
        lockstep.learn(tap, shift)
    for search in plan(unit, lockstep):
        while not search.done():
            level = search.level()
            search.record(level, level > threshold_of(search.code))
    return unit


def test_plan_keeps_the_nearer_code_across_a_falling_step():
    # codes 31 and 32 straddle a carry where the threshold falls by 4.4 mV;
    # the tap lies nearer code 32's threshold, which sits below code 31's
    curve = np.array([(code - 31.5) * STEP for code in range(64)])
    curve[32:] -= 0.0074
    thresholds = {31: 0.0030, 32: -0.0014}
    trials = [(32, False), (16, True), (24, True), (28, True), (30, True), (31, True)]
    unit = plan_run(adc.candidate_plan(curve), lambda code: thresholds[code], 0.0, trials)
    assert unit.trim.candidates() == (31, 32)
    assert unit.code == 32
    assert unit.threshold == pytest.approx(-0.0014, abs=adc.RESOLUTION / 2)


@pytest.mark.parametrize("lower, upper, kept", [(-0.0021, 0.0009, 31), (-0.0009, 0.0021, 30),
                                                (0.0015, 0.0045, 30), (-0.0047, -0.0017, 31)])
def test_plan_keeps_the_nearer_of_two_codes(lower, upper, kept):
    curve = np.array([(code - 31.5) * STEP for code in range(64)])
    thresholds = {30: lower, 31: upper}
    trials = [(32, False), (16, True), (24, True), (28, True), (30, True), (31, False)]
    unit = plan_run(adc.candidate_plan(curve), lambda code: thresholds[code], 0.0, trials)
    assert unit.trim.candidates() == (30, 31)
    assert unit.code == kept
    assert unit.threshold == pytest.approx(thresholds[kept], abs=adc.RESOLUTION / 2)


def test_check_plan_searches_only_its_comparators_at_code_32_to_a_tenth():
    thresholds = {32: 0.00723}
    unit = adc.Comparator(0, 3, code=32, guess=0.0, tap_samples=[0.0])
    for search in adc.check_plan()(unit, adc.Lockstep()):
        while not search.done():
            level = search.level()
            search.record(level, level > thresholds[search.code])
    assert unit.threshold == pytest.approx(0.00723, abs=adc.CHECK_RESOLUTION / 2)
    unit = adc.Comparator(0, 3, code=32, guess=0.0, tap_samples=[0.0])
    assert list(adc.check_plan(comparators=(0,))(unit, adc.Lockstep())) == []
    assert unit.thresholds == {}


def test_step_check_runs_at_the_start_code_with_no_trim():
    rig = SyntheticRig(linear(OFFSETS))
    units, _ = adc.measure_seed(1, None, None, plans=adc.check_plan(), rig=rig,
                                trim=adc.start_program)
    for unit in units:
        assert unit.code == adc.START_CODE and unit.trim.step == 0
        if unit.k in adc.CHECK_COMPARATORS:
            expected = linear(OFFSETS)(unit.slice_index, unit.k, 32, False)
            assert unit.threshold == pytest.approx(expected, abs=adc.CHECK_RESOLUTION / 2)


def test_step_differences_in_both_orders_and_on_garbled_runs():
    one = {(0, 3): (30, 0.0012), (1, 0): (33, -0.1101)}
    two = {(0, 3): (30, 0.0010), (1, 0): (33, -0.1098)}
    assert adc.step_differences(one, two)[(1, 0)] == pytest.approx(0.0003)
    assert adc.worst(list(adc.step_differences(two, one).values())) == pytest.approx(-0.0003)
    with pytest.raises(adc.BenchError, match="code 33 at one step and 34"):
        adc.step_differences(one, {(0, 3): (30, 0.0010), (1, 0): (34, -0.1098)})
    with pytest.raises(adc.BenchError, match="different comparators"):
        adc.step_differences(one, {(0, 3): (30, 0.0010)})


def test_summary_picks_the_worst_in_either_order():
    rows = [{"error": 0.004, "raw": -0.030, "decision": 0.002, "gap": 0.003, "failed": False},
            {"error": -0.006, "raw": 0.020, "decision": -0.005, "gap": 0.005, "failed": False}]
    for ordered in (rows, rows[::-1]):
        figures = adc.summary(ordered, 1)
        assert figures["offset_trimmed_mv"] == pytest.approx(6.0)
        assert figures["offset_raw_mv"] == pytest.approx(30.0)
        assert figures["decision_error_mv"] == pytest.approx(5.0)
        assert figures["trim_gap_mv"] == pytest.approx(5.0)


def test_transfer_from_steps():
    transfer = adc.transfer_from_steps(-0.090, [0.001, 0.002, 0.004, 0.008, 0.016, 0.032])
    assert transfer[0] == pytest.approx(-0.090)
    assert transfer[63] == pytest.approx(-0.090 + 0.063)
    assert transfer[32] - transfer[31] == pytest.approx(0.032 - 0.031)
    with pytest.raises(adc.BenchError):
        adc.transfer_from_steps(0.0, [0.001] * 5)


def fake_comparator_runs(monkeypatch, thresholds):
    """Threshold searches against set thresholds by code; returns the runs made."""
    runs = []

    def deck(probe_list, level_table, corner=None):
        return probe_list, level_table

    def run(text, folder, name):
        probe_list, level_table = text
        runs.append(name)
        return "\n".join(f"d_p{index}_{cycle} = {0.7 if levels[cycle] > thresholds[probe.code] else 0.0}"
                         for index, (probe, levels) in enumerate(zip(probe_list, level_table))
                         for cycle in range(1, len(levels)))

    monkeypatch.setattr(adc.comparator, "search_deck", deck)
    monkeypatch.setattr(adc.comparator.spice, "run", run)
    return runs


@pytest.mark.parametrize("zero", [-0.0612, -0.140, 0.020])
def test_corner_transfer_finds_a_trim_range_far_from_the_nominal_step(tmp_path, monkeypatch, zero):
    steps = [0.0035, 0.0061, 0.0110, 0.0122, 0.0309, 0.0598]
    truth = adc.transfer_from_steps(zero, steps)
    runs = fake_comparator_runs(monkeypatch, truth)
    found = adc.corner_transfer(tmp_path, CORNER)
    resolution = 2 * adc.TRANSFER_SPAN / 4 ** adc.TRANSFER_ROUNDS
    assert resolution <= 0.32e-3
    assert len(runs) == adc.TRANSFER_ROUNDS
    for code in adc.TRANSFER_CODES:
        assert abs(found[code] - truth[code]) <= resolution / 2


def test_corner_transfer_fails_on_a_threshold_outside_its_bracket(tmp_path, monkeypatch):
    fake_comparator_runs(monkeypatch, adc.transfer_from_steps(-adc.TRANSFER_SPAN - 0.005,
                                                              [0.003 * 2 ** bit for bit in range(6)]))
    with pytest.raises(adc.BenchError, match="code0: threshold outside"):
        adc.corner_transfer(tmp_path, CORNER)


# ------------------------------------------------------------------------------
# Deck and mismatch
# ------------------------------------------------------------------------------

CORNER = spice.corner_table()["tt"]


def test_deck_carries_the_lane_instance_paths(tmp_path):
    include = mismatch.lane_include(3, tmp_path)
    text = adc.circuit_text(dict(CORNER, params=dict(CORNER["params"])))
    lines = mismatch.control_lines(include, text)
    for key in ("n.xafe.xsum.nop", "n.xafe.xlad.nps", "n.xafe.xbias.nref",
                "n.xs0.xc3.nsigl", "n.xs1.xc6.nrefr", "n.xc0.ncmp_n", "n.xc1.nin_p"):
        assert f"alter @{key}[delvtrand]" in lines
    assert len(lines.splitlines()) == len(mismatch.devices(text, mismatch.BENCH_LOADS))


def test_deck_with_a_device_missing_from_the_draw_fails(tmp_path):
    include = mismatch.lane_include(3, tmp_path)
    text = adc.circuit_text(dict(CORNER, params=dict(CORNER["params"])))
    text = text.replace("Xs1   adp adn", "Xs9   adp adn")
    with pytest.raises(mismatch.MismatchError, match="missing"):
        mismatch.control_lines(include, text)


def test_deck_takes_its_solver_and_saves_only_the_read_nodes():
    corner = dict(CORNER, params=dict(CORNER["params"]))
    text = adc.circuit_text(corner)
    assert ".option method=gear rshunt=1e9 klu" in text
    saved = next(line for line in text.splitlines() if line.startswith(".save"))
    for node in ("v(adp)", "v(adn)", "v(refp0)", "v(refn6)", "v(s0_q0)", "v(s1_q6)"):
        assert node in saved.split()
    for node in ("v(xs0.xc0.outl)", "v(xs1.xc6.outr)", "v(ckc0)", "v(ckc1)"):
        assert node in saved.split()
    assert len(saved.split()) == 1 + 2 + 14 + 14 + 28 + 2
    assert "klu" not in adc.circuit_text(corner, solver="")


def test_process_cpu_seconds_of_this_process_and_of_none():
    import os
    assert 0.0 < adc.process_cpu_seconds(os.getpid()) < 1e5
    with pytest.raises(FileNotFoundError):
        adc.process_cpu_seconds(2 ** 22 + 7)


def test_pause_lines_pass_and_real_failures_do_not():
    first = [" Reference value :  3.72800e-111 : condition met: stop  when time > 5.5e-11",
             "doAnalyses: Too many iterations without convergence", "",
             "tran simulation interrupted"]
    spice.check_log("\n".join(adc.unpaused(first)), "test")
    later = ["2 : condition met: stop  when time > 1.8e-10", "doAnalyses: pause requested", "",
             "simulation interrupted"]
    spice.check_log("\n".join(adc.unpaused(later)), "test")
    real = [" Reference value :  3.72800e-11", "doAnalyses: Too many iterations without convergence"]
    with pytest.raises(spice.SimulationError):
        spice.check_log("\n".join(adc.unpaused(real)), "test")
    with pytest.raises(spice.SimulationError):
        spice.check_log("\n".join(adc.unpaused(["Error: no such device or model name"])), "test")


# ------------------------------------------------------------------------------
# Characterisation for the model stage
# ------------------------------------------------------------------------------

def own_step(s, k):
    return 0.0025 + 0.0001 * (7 * s + k)


def own_linear(offsets, cal_shift=0.0):
    def threshold(s, k, code, cal):
        value = TAPS[k] + offsets[s][k] + (code - 31.5) * own_step(s, k)
        return value - cal_shift if cal else value
    return threshold


def test_characterise_moves_the_corner_transfer_onto_each_comparator():
    threshold = linear(OFFSETS, cal_shift=0.0015)
    transfer = adc.nominal_transfer()
    found = adc.characterise(1, None, None, transfer=transfer, rig=SyntheticRig(threshold),
                             nominal_delays=[0.0, 0.0])
    assert found["transfer"].shape == (14, 64)
    assert found["slice_delays"] == pytest.approx([24e-12, 24.2e-12])
    assert list(found["code"]) == [adc.START_CODE] * 14
    assert list(found["cal"]) == [0.0] * 14
    for j in range(14):
        s, k = divmod(j, 7)
        for code in (0, 31, 32, 45, 63):
            assert found["transfer"][j][code] == pytest.approx(threshold(s, k, code, False),
                                                               abs=0.3e-3)
    comparators = adc.plant_comparators(found)
    from model.plant import Plant
    from tests.test_plant import table
    plant = Plant(table(**{f"comparators__{key}": value for key, value in comparators.items()}))
    trims = [20 + j for j in range(14)]
    for j, value in enumerate(plant.comparator_thresholds(trims)):
        s, k = divmod(j, 7)
        assert value == pytest.approx(threshold(s, k, trims[j], False), abs=0.3e-3)


def test_seed_with_a_reference_gain_error_in_mission():
    # mission thresholds 15 % of the tap nearer zero than cal, as a reference
    # pair whose gain moves with the common mode would leave them
    def threshold(s, k, code, cal):
        value = linear(OFFSETS)(s, k, code, True)
        return value if cal else value - 0.15 * TAPS[k]
    units, cycles = run(threshold)
    for unit in units:
        s, k = unit.slice_index, unit.k
        assert unit.threshold == pytest.approx(threshold(s, k, unit.code, False),
                                               abs=adc.RESOLUTION / 2)
    assert cycles < 120


# ------------------------------------------------------------------------------
# Input drive
# ------------------------------------------------------------------------------

def test_drive_places_levels_inside_a_narrow_bracket():
    # a bent, drifting transfer: the level misses by less than 0.1 mV once a
    # point lies near it
    def level_of(current, time):
        return 0.004 - 380.0 * current + 9.0e4 * current ** 2 + 2e-5 * time
    drive = adc.Drive()
    for time, current in enumerate(adc.CAL_CURRENTS):
        drive.add(current, level_of(current, time))
    misses = []
    for time, wanted in enumerate([-0.1834, -0.1837, -0.0412, -0.0409, 0.1371, 0.1366], 20):
        for repeat in range(3):
            current = drive.current(wanted)
            measured = level_of(current, time)
            drive.add(current, measured)
        misses.append(abs(measured - wanted))
    assert max(misses) < 1e-4


def test_drive_with_no_point_uses_the_guess():
    drive = adc.Drive()
    assert drive.current(0.040) == pytest.approx(0.040 / adc.CURRENT_GUESS)


# ------------------------------------------------------------------------------
# Latch readout
# ------------------------------------------------------------------------------

def latch_point(level, threshold, growth=1.0):
    times = adc.latch_times()
    trace = 0.7 * np.tanh(growth * np.exp((times - 40e-12) / 3e-12) * (level - threshold) / 0.7)
    return (level, level > threshold, trace)


@pytest.mark.parametrize("low, high", [(-0.004, 0.001), (-0.0005, 0.0052), (-0.002, 0.002)])
def test_crossing_interpolates_two_readings_in_either_order(low, high):
    first, second = latch_point(low, 0.0), latch_point(high, 0.0)
    limit = adc.LATCH_LIMIT * 0.7
    assert adc.crossing(first, second, limit) == pytest.approx(0.0, abs=20e-6)
    assert adc.crossing(second, first, limit) == pytest.approx(0.0, abs=20e-6)


def test_crossing_refuses_one_sided_or_saturated_pairs():
    limit = adc.LATCH_LIMIT * 0.7
    with pytest.raises(adc.BenchError, match="same way"):
        adc.crossing(latch_point(0.001, 0.0), latch_point(0.002, 0.0), limit)
    with pytest.raises(adc.BenchError, match="unsaturated"):
        adc.crossing(latch_point(-0.2, 0.0, 1e4), latch_point(0.2, 0.0, 1e4), limit)


def test_nearer_reading_at_a_shared_instant_and_by_saturation():
    limit = adc.LATCH_LIMIT * 0.7
    assert adc.nearer_reading(latch_point(0.003, 0.0)[2], latch_point(-0.001, 0.0)[2], limit) == 1
    assert adc.nearer_reading(latch_point(0.001, 0.0)[2], latch_point(-0.001, 0.0)[2], limit) == 0
    early = np.array([0.2, 0.3, 0.6, 0.7])
    late = np.array([-0.05, -0.15, -0.4, -0.7])
    assert adc.nearer_reading(early, late, 0.1) == 1
    assert adc.nearer_reading(late, early, 0.1) == 0


# with no gain learned, the walk doubles its stride up to 16 mV, so a threshold
# 80 mV off takes eight decisions to straddle and two to narrow the pair
@pytest.mark.parametrize("threshold, guess, most", [(0.0123, 0.0, 6), (-0.0071, 0.0, 6),
                                                    (0.0005, 0.0, 6), (0.080, 0.0, 10)])
def test_latch_search_straddles_and_interpolates(threshold, guess, most):
    gain = adc.LatchGain(adc.LATCH_LIMIT * 0.7)
    search = adc.LatchSearch(32, guess, "c", -0.25, 0.25, gain)
    while not search.done():
        level = search.level()
        search.record(*latch_point(level, threshold))
    assert search.value() == pytest.approx(threshold, abs=0.1e-3)
    assert search.decisions <= most


def test_latch_search_fails_beyond_its_limits():
    gain = adc.LatchGain(adc.LATCH_LIMIT * 0.7)
    search = adc.LatchSearch(32, 0.0, "s1 c4", -0.02, 0.02, gain)
    with pytest.raises(adc.BenchError, match="s1 c4.*bracket limit"):
        while not search.done():
            search.record(*latch_point(search.level(), 0.05))


def run_latch(threshold, transfer=None):
    rig = SyntheticRig(threshold)
    transfer = adc.nominal_transfer() if transfer is None else transfer
    units, info = adc.latch_seed(1, None, None, transfer, rig=rig)
    return units, info["cycles"]


def test_latch_seed_trims_to_the_nearer_code_and_finds_mission_thresholds():
    threshold = linear(OFFSETS, cal_shift=0.002)
    units, cycles = run_latch(threshold)
    for unit in units:
        s, k = unit.slice_index, unit.k
        distances = {code: abs(threshold(s, k, code, True) - TAPS[k])
                     for code in unit.trim.candidates() if code is not None}
        assert distances[unit.code] == min(distances.values()), unit.label
        assert unit.cal_threshold == pytest.approx(threshold(s, k, unit.code, True), abs=0.3e-3)
        assert unit.threshold == pytest.approx(threshold(s, k, unit.code, False), abs=0.3e-3)
    # the synthetic comparators settle at once; the bench still holds before
    # the three trials that move bits 2 to 0, the seventh cycle and mission
    assert cycles <= 40 + 5 * adc.SETTLE_CYCLES


def test_a_trial_moving_bits_two_to_zero_is_held_first():
    request = adc.Request(True, [32, 36, 40, 32, 32, 32, 32])
    assert len(list(adc.settled(request, [32, 32, 40, 32, 32, 32, 32], 5))) == 5
    assert len(list(adc.settled(request, [32, 36, 48, 32, 32, 32, 32], 5))) == 0
    assert len(list(adc.settled(request, None, 5))) == 0


def test_latch_seed_marks_a_comparator_out_of_range():
    offsets = [row[:] for row in OFFSETS]
    offsets[0][2] = -0.150
    units, _ = run_latch(linear(offsets))
    assert [unit.label for unit in units if unit.failed] == ["s0 c2"]
