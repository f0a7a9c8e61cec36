# ==============================================================================
# test_crossed.py : crossed corners, corner overrides and the wire-load sweep
# ==============================================================================

import json
import sys

import numpy as np
import pytest

from benches import crossed, spice, wireload

CORNER_VARIABLES = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                    "SIGNOFF_RFAC", "SIGNOFF_CFAC", "SIGNOFF_CWIRE", "SIGNOFF_HEADER", "CORNER"]


@pytest.fixture
def clean_environment(monkeypatch):
    for name in CORNER_VARIABLES:
        monkeypatch.delenv(name, raising=False)
    return monkeypatch


# ------------------------------------------------------------------------------
# Corner overrides
# ------------------------------------------------------------------------------

def test_crossing_reaches_the_deck_header(clean_environment):
    crossing = crossed.crossing_named("ff_hot_lv_rhigh")
    for name, value in crossing.environment().items():
        clean_environment.setenv(name, value)
    corner = spice.current_corner()
    assert (corner["name"], corner["process"], corner["vdd"], corner["temp"]) == \
        ("ff_hot_lv_rhigh", "ff", 0.665, 105.0)
    assert corner["params"] == {"rfac": 1.2, "cfac": 1.1, "cwire": 0.15e-15}
    header = spice.header_text()
    assert "7nm_FF.pm" in header and ".param vdd=0.665" in header
    assert ".temp 105.0" in header and ".param rfac=1.2" in header


def test_process_overrides_a_locked_corner(clean_environment):
    clean_environment.setenv("SIGNOFF_CORNER", "ss_cold")
    clean_environment.setenv("SIGNOFF_PROCESS", "ff")
    clean_environment.setenv("SIGNOFF_CWIRE", "3e-16")
    corner = spice.current_corner()
    assert corner["process"] == "ff" and corner["temp"] == -20
    assert corner["params"]["cwire"] == 3e-16 and corner["params"]["rfac"] == 1.2


def test_locked_corner_without_overrides_is_unchanged(clean_environment):
    clean_environment.setenv("SIGNOFF_CORNER", "ff_hot")
    assert spice.current_corner() == dict(spice.corner_table()["ff_hot"])


def test_crossing_with_a_value_missing_fails(clean_environment):
    crossing = crossed.crossing_named("ss_cold_hv_rlow")
    for name, value in crossing.environment().items():
        if name != "SIGNOFF_CFAC":
            clean_environment.setenv(name, value)
    with pytest.raises(KeyError, match="SIGNOFF_CFAC"):
        spice.current_corner()


def test_unknown_process_fails(clean_environment):
    clean_environment.setenv("SIGNOFF_CORNER", "tt")
    clean_environment.setenv("SIGNOFF_PROCESS", "sf")
    with pytest.raises(KeyError):
        spice.current_corner()


# ------------------------------------------------------------------------------
# Crossing table
# ------------------------------------------------------------------------------

def test_crossing_names_say_their_values():
    locked = spice.corner_table()
    names = [crossing.name for crossing in crossed.CROSSINGS]
    assert len(names) == len(set(names))
    for crossing in crossed.CROSSINGS:
        process, temperature, supply, passives = crossing.name.split("_")
        assert process == crossing.process
        assert crossing.temp == {"cold": -20, "hot": 105}[temperature]
        assert crossing.vdd == {"lv": 0.665, "hv": 0.735}[supply]
        assert (crossing.rfac, crossing.cfac) == {"rlow": (0.8, 0.9), "rhigh": (1.2, 1.1)}[passives]
        base = locked[crossing.base]
        assert (base["process"], base["temp"]) == (crossing.process, crossing.temp)
        same = [corner for corner in locked.values()
                if (corner["process"], corner["vdd"], corner["temp"], corner["params"]["rfac"])
                == (crossing.process, crossing.vdd, crossing.temp, crossing.rfac)]
        assert not same, f"{crossing.name} is a locked corner"


def test_crossings_cover_each_pairing_of_the_brief():
    keys = {(c.process, c.temp, c.vdd) for c in crossed.CROSSINGS}
    assert ("ss", -20, 0.735) in keys and ("ss", 105, 0.735) in keys
    assert ("ff", 105, 0.665) in keys
    opposite = {(c.process, c.rfac) for c in crossed.CROSSINGS}
    assert ("ss", 0.8) in opposite and ("ff", 1.2) in opposite


# ------------------------------------------------------------------------------
# Limits and judgement
# ------------------------------------------------------------------------------

def test_judge_known_answers():
    lower = crossed.Limit("ctle.peak_boost_db", 6, None, "peaking_boost", corners=["ss_hot"])
    assert crossed.judge(lower, 6.2, "ss_hot") == "met"
    assert crossed.judge(lower, 5.9, "ss_hot") == "miss"
    assert crossed.judge(lower, 5.9, "ff_hot") == "miss (row not held there)"
    assert crossed.judge(lower, None, "ss_hot") == "missing"
    band = crossed.Limit("model.level_mv", 110, 130, "level", row=False)
    assert [crossed.judge(band, v) for v in (109, 120, 131)] == ["miss", "met", "miss"]
    stretch = crossed.Limit("model.margin_ui", 0.55, None, "timing_margin", stretch=True)
    assert crossed.judge(stretch, 0.3) == "miss (stretch)"


def test_rows_come_from_both_files(tmp_path, monkeypatch):
    limits_file = tmp_path / "limits.toml"
    limits_file.write_text('[[spec]]\nname = "a"\nfigure = "ctle.x"\nmin = 1\n')
    config = tmp_path / "lane.toml"
    config.write_text(f'include = "{limits_file}"\n[[bench]]\nname = "ctle"\ncommand = "c"\n'
                      '[[spec]]\nname = "b"\nfigure = "model.y"\nmax = 2\nstretch = true\n'
                      '[[spec]]\nname = "c"\nfigure = "model.z"\n')
    benches, rows = crossed.load_config(config)
    limits = crossed.row_limits(rows)
    assert [bench["name"] for bench in benches] == ["ctle"]
    assert [(limit.source, limit.minimum, limit.maximum, limit.stretch) for limit in limits] == \
        [("a", 1, None, False), ("b", None, 2, True)]


def test_row_without_figure_fails():
    with pytest.raises(crossed.CrossedError):
        crossed.row_limits([{"name": "a", "min": 1}])


def test_the_real_configuration_loads():
    _, rows = crossed.load_config()
    figures = {limit.figure for limit in crossed.row_limits(rows)}
    assert {"ctle.peak_boost_db", "model.eye_lsb", "lane.errors"} <= figures


def test_bench_verdict_names_failures_and_misses():
    crossing = crossed.crossing_named("ss_hot_lv_rlow")
    limits = [crossed.Limit("ctle.peak_boost_db", 6, None, "peaking_boost"),
              crossed.Limit("ctle.lf_steps", 8, None, "lf_gain_steps")]
    failed = {"returncode": 1, "error": "ctle: op failed", "figures": {}, "cpu_s": 3}
    assert crossed.bench_verdict(failed, limits, crossing)[0] == "failed: ctle: op failed"
    low = {"returncode": 0, "error": "", "figures": {"peak_boost_db": 5.5}, "cpu_s": 3}
    state, misses = crossed.bench_verdict(low, limits, crossing)
    assert state == "misses ctle.peak_boost_db, ctle.lf_steps"
    assert [verdict for _, verdict in misses] == ["miss", "missing"]
    assert crossed.bench_verdict(None, limits, crossing)[0] == "not run"


# ------------------------------------------------------------------------------
# Runs and table
# ------------------------------------------------------------------------------

def test_run_command_parses_figures_and_clears_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nonexistent")
    script = ("import os, sys; print('gain_db = 6.5'); print('# note'); "
              "print('header = ' + str(int('SIGNOFF_HEADER' in os.environ))); "
              "print('dir = ' + str(int(os.environ['SIGNOFF_DIR'].endswith('work')))); "
              "print('corner_' + os.environ['SIGNOFF_CORNER'] + ' = 1')")
    result = crossed.run_command((sys.executable, "-c", script), tmp_path,
                                 {"SIGNOFF_CORNER": "x"})
    assert result["returncode"] == 0 and result["error"] == ""
    assert result["figures"] == {"gain_db": 6.5, "header": 0.0, "dir": 1.0, "corner_x": 1.0}


def test_run_command_keeps_the_failure(tmp_path):
    script = "import sys; print('a = 1'); print('bench: op failed', file=sys.stderr); sys.exit(1)"
    result = crossed.run_command((sys.executable, "-c", script), tmp_path, {})
    assert result["returncode"] == 1 and result["error"] == "bench: op failed"


def test_table_marks_misses_and_failures(tmp_path):
    crossing = crossed.CROSSINGS[0]
    bench = crossed.Bench("ctle", ("python3", "-m", "benches.ctle"), "front end")
    limits = [crossed.Limit("ctle.peak_boost_db", 6, None, "peaking_boost")]
    results = {("ctle", crossing.name): {"returncode": 0, "error": "", "cpu_s": 300.0,
                                         "figures": {"peak_boost_db": 5.25}}}
    path = tmp_path / "table.md"
    assert crossed.write_table(results, limits, path, [crossing], [bench]) == 1
    text = path.read_text()
    assert "| peak_boost_db | >= 6 | peaking_boost | 5.25 miss |" in text
    assert "misses ctle.peak_boost_db, 300 s" in text
    results[("ctle", crossing.name)]["figures"]["peak_boost_db"] = 6.5
    assert crossed.write_table(results, limits, path, [crossing], [bench]) == 0


def test_garbled_result_fails(tmp_path):
    folder = tmp_path / "ss_cold_hv_rlow" / "ctle"
    folder.mkdir(parents=True)
    (folder / "result.json").write_text(json.dumps({"bench": "ctle", "figures": {}}))
    with pytest.raises(crossed.CrossedError):
        crossed.load_results(tmp_path)


# ------------------------------------------------------------------------------
# Wire-load sweep
# ------------------------------------------------------------------------------

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]


def test_bench_corners_from_rows():
    rows = [{"name": "a", "figure": "ctle.x", "corners": ["ss_cold"]},
            {"name": "b", "figure": "ctle.y", "corners": ["ss_hot"]},
            {"name": "c", "figure": "lane.x", "corners": ["tt"]},
            {"name": "d", "figure": "lane.y"}]
    assert wireload.bench_corners("ctle", rows, CORNERS) == ["ss_hot", "ss_cold"]
    assert wireload.bench_corners("lane", rows, CORNERS) == CORNERS
    assert wireload.bench_corners("adc", rows, CORNERS) == CORNERS
    with pytest.raises(wireload.WireLoadError):
        wireload.bench_corners("ctle", [{"name": "e", "figure": "ctle.z",
                                         "corners": ["hot"]}], CORNERS)


def test_plan_leaves_out_benches_without_corners():
    benches = [{"name": "channel", "command": "c", "no_corners": "board"},
               {"name": "ctle", "command": "d"}]
    rows = [{"name": "a", "figure": "ctle.x", "corners": ["ss_hot", "ss_cold"]}]
    assert [(bench["name"], corner) for bench, corner in wireload.plan(benches, rows, CORNERS)] \
        == [("ctle", "ss_hot"), ("ctle", "ss_cold")]
    with pytest.raises(wireload.WireLoadError):
        wireload.plan(benches[:1], rows, CORNERS)


def test_real_plan_runs_ctle_at_its_rows_corners():
    benches, rows = crossed.load_config()
    runs = wireload.plan(benches, rows, CORNERS)
    named = {corner for row in rows if row["figure"].startswith("ctle.")
             for corner in row.get("corners", CORNERS)}
    ctle = [corner for bench, corner in runs if bench["name"] == "ctle"]
    assert {"ss_hot", "ss_cold"} <= set(ctle) and set(ctle) == named
    assert [corner for bench, corner in runs if bench["name"] == "model"] == CORNERS
    assert not [bench for bench, _ in runs if bench["name"] in ("channel", "logic", "reset")]


def test_stale_report_is_found(tmp_path):
    cell = tmp_path / "analog" / "cell.sp"
    cell.parent.mkdir()
    cell.write_text("* cell\n")
    import hashlib
    digest = hashlib.sha256(cell.read_bytes()).hexdigest()
    assert wireload.stale_inputs({"inputs": {"analog/cell.sp": digest}}, tmp_path) == []
    cell.write_text("* cell, changed\n")
    assert wireload.stale_inputs({"inputs": {"analog/cell.sp": digest}}, tmp_path) == \
        ["analog/cell.sp"]
    with pytest.raises(wireload.WireLoadError):
        wireload.stale_inputs({}, tmp_path)


def test_report_figures_and_cpu(tmp_path):
    report = tmp_path / "report.json"
    log = tmp_path / "spec" / "lane" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("eye_lsb = 2\nmodel_cpu_s = 700\nerrors = 0\nlane_cpu_s = 300\n")
    figures = wireload.report_figures(report, "lane", "tt")
    assert figures["eye_lsb"] == 2 and wireload.run_cpu(figures) == 1000
    assert wireload.run_cpu({"cpu_s": 316.0, "model_cpu_s": 5.0}) == 316.0
    assert wireload.report_figures(report, "lane", "ss_hot") is None


def test_missing_or_garbled_report(tmp_path):
    assert wireload.load_report(tmp_path / "none.json")[0] is None
    garbled = tmp_path / "report.json"
    garbled.write_text("{ not json")
    with pytest.raises(json.JSONDecodeError):
        wireload.load_report(garbled)


def test_moved_known_answers():
    assert wireload.moved_text(6.74, 6.5) == "-0.24 (-3.6 %)"
    assert wireload.moved_text(6.5, 6.74) == "+0.24 (+3.7 %)"
    assert wireload.moved_text(0, 1) == "+1"
    assert wireload.moved_text(None, 1) == ""


def test_wireload_table_marks_a_doubled_miss(tmp_path, monkeypatch):
    monkeypatch.setattr(wireload, "BUILD", tmp_path)
    bench = {"name": "ctle", "command": "python3 -m benches.ctle"}
    for cwire, boost in ((wireload.CWIRE, 6.74), (wireload.DOUBLED, 5.9)):
        folder = wireload.run_folder("ctle", "ss_hot", cwire)
        folder.mkdir(parents=True)
        (folder / "result.json").write_text(json.dumps(
            {"returncode": 0, "figures": {"peak_boost_db": boost}, "cpu_s": 300.0}))
    limits = [crossed.Limit("ctle.peak_boost_db", 6, None, "peaking_boost",
                            corners=["ss_hot", "ss_cold"])]
    path = tmp_path / "wireload.md"
    assert wireload.write_table([(bench, "ss_hot")], limits, tmp_path / "none.json", None,
                                "no sign-off report", path) == 1
    assert "| peak_boost_db | >= 6 | ss_hot | 6.74 | 5.9 miss | -0.84 (-12.5 %) |" in \
        path.read_text()


def test_locked_corners_shown_beside_the_crossings(tmp_path):
    log = tmp_path / "spec" / "ctle" / "ss_hot" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("# corner ss_hot\npeak_boost_db = 6.74082\ncpu_s = 316.2\n")
    bench = crossed.Bench("ctle", ("python3", "-m", "benches.ctle"), "front end")
    crossing = crossed.crossing_named("ss_hot_lv_rlow")
    reference = crossed.reference_figures(tmp_path / "report.json", [bench], [crossing])
    assert reference == {("ctle", "ss_hot"): {"peak_boost_db": 6.74082, "cpu_s": 316.2}}
    limits = [crossed.Limit("ctle.peak_boost_db", 6, None, "peaking_boost")]
    results = {("ctle", crossing.name): {"returncode": 0, "error": "", "cpu_s": 300.0,
                                         "figures": {"peak_boost_db": 6.1}}}
    path = tmp_path / "table.md"
    crossed.write_table(results, limits, path, [crossing], [bench], reference)
    text = path.read_text()
    assert "| ss_hot_lv_rlow | ss_hot (locked) |" in text
    assert "| peak_boost_db | >= 6 | peaking_boost | 6.1 | 6.741 |" in text


def test_a_miss_at_the_locked_corner_is_marked_too(tmp_path):
    bench = crossed.Bench("model", ("python3", "-m", "benches.lane"), "model")
    crossing = crossed.crossing_named("ss_cold_hv_rlow")
    limits = [crossed.Limit("model.noise_gain", None, 1.5, "noise gain", row=False)]
    results = {("model", crossing.name): {"returncode": 0, "error": "", "cpu_s": 1.0,
                                          "figures": {"noise_gain": 1.25}}}
    reference = {("model", "ss_cold"): {"noise_gain": 2.5}}
    path = tmp_path / "table.md"
    crossed.write_table(results, limits, path, [crossing], [bench], reference)
    assert "| noise_gain | <= 1.5 | noise gain | 1.25 | 2.5 miss |" in path.read_text()


# ------------------------------------------------------------------------------
# Front-end gain over the resistor spread (sign-off bench crossed)
# ------------------------------------------------------------------------------

def two_pole(freq, low, high, corner):
    """A response that sits at low below the corner and rises to high above it."""
    return low + (high - low) / (1 + (corner / freq) ** 2)


def test_gain_in_lsb_known_answer():
    freq = np.logspace(5, 10, 201)
    gain = two_pole(freq, 4.0, 1.0, 1e9) * (freq < 3e8) + two_pole(freq, 0.5, 2.0, 1e9) * (freq >= 3e8)
    high, plateau = crossed.gain_in_lsb(freq, gain, 0.040)
    assert high == pytest.approx(two_pole(4e9, 0.5, 2.0, 1e9) / 0.040, rel=1e-3)
    assert plateau == pytest.approx(gain[(freq >= 1e6) & (freq <= 100e6)].max() / 0.040)


def test_gain_in_lsb_halves_with_twice_the_lsb():
    freq = np.logspace(5, 10, 101)
    gain = np.linspace(1.0, 3.0, 101)
    one = crossed.gain_in_lsb(freq, gain, 0.02)
    two = crossed.gain_in_lsb(freq, gain, 0.04)
    assert one[0] == pytest.approx(2 * two[0]) and one[1] == pytest.approx(2 * two[1])


@pytest.mark.parametrize("damage", ["short", "nan", "falling", "lsb", "band"])
def test_gain_in_lsb_rejects_bad_input(damage):
    freq = np.logspace(5, 10, 101)
    gain = np.ones(101)
    lsb = 0.04
    if damage == "short":
        freq, gain = freq[:2], gain[:2]
    elif damage == "nan":
        gain[5] = np.nan
    elif damage == "falling":
        freq = freq[::-1]
    elif damage == "lsb":
        lsb = 0.0
    else:
        freq = np.logspace(7, 10, 101)
    with pytest.raises(ValueError):
        crossed.gain_in_lsb(freq, gain, lsb)


def test_spread_ratios_over_the_middle_in_either_order():
    gains = {"r10": (20.0, 1000.0), "rlow": (18.0, 900.0), "rhigh": (22.0, 1150.0)}
    ratios = crossed.spread_ratios(gains)
    assert ratios["rlow"] == pytest.approx((0.9, 0.9))
    assert ratios["rhigh"] == pytest.approx((1.1, 1.15))
    swapped = crossed.spread_ratios({"rhigh": gains["rhigh"], "r10": gains["r10"],
                                     "rlow": gains["rlow"]})
    assert swapped == ratios


@pytest.mark.parametrize("gains", [{"rlow": (1.0, 1.0)}, {"r10": (1.0, 1.0)},
                                   {"r10": (0.0, 1.0), "rlow": (1.0, 1.0)}])
def test_spread_ratios_rejects_bad_input(gains):
    with pytest.raises(ValueError):
        crossed.spread_ratios(gains)


def test_spread_corner_sets_the_slow_hot_devices_and_the_passives():
    corner = crossed.spread_corner(0.8, 0.9)
    assert (corner["process"], corner["vdd"], corner["temp"]) == ("ss", 0.665, 105)
    assert corner["params"]["rfac"] == 0.8 and corner["params"]["cfac"] == 0.9
    header = spice.header_text(corner, own=True)
    assert "7nm_SS.pm" in header and ".param rfac=0.8" in header


def test_spread_header_ignores_signoff_header(clean_environment, tmp_path):
    given = tmp_path / "header.sp"
    given.write_text("* tt\n.param rfac=1.0\n")
    clean_environment.setenv("SIGNOFF_HEADER", str(given))
    header = spice.header_text(crossed.spread_corner(1.2, 1.1), own=True)
    assert ".param rfac=1.2" in header and ".param cfac=1.1" in header
    assert spice.header_text() == given.read_text()


def test_gain_deck_reads_taps_summing_node_and_sweeps():
    devices = [("xpk.nb0p", "sumn", "xpk.s0p", 72)]
    deck = crossed.gain_deck(crossed.spread_corner(1.0, 1.0), devices)
    assert "let lsb = ((v(refp6)-v(refn6))-(v(refp0)-v(refn0)))/6" in deck
    assert "let hd0_sat = @n.xpk.nb0p[vdssat]" in deck
    assert "wrdata gain.txt" in deck and "7nm_SS.pm" in deck
