# ==============================================================================
# test_row_check.py : one row judged on a bench command
# ==============================================================================

import math
import sys

import pytest

from benches import row_check
from benches.row_check import RowError

SAYS = "peaking_boost          miss"


def fake_bench(values):
    """A command printing the figure at each corner, from a table by corner."""
    script = ("import os, sys\n"
              f"values = {values!r}\n"
              "corner = os.environ['SIGNOFF_CORNER']\n"
              "if os.environ.get('SIGNOFF_HEADER') or os.environ.get('CORNER'):\n"
              "    sys.exit(3)\n"
              "print('# bench output')\n"
              "if corner in values:\n"
              "    print(f'peak_boost_db = {values[corner]}')\n")
    return [sys.executable, "-c", script]


def run(capsys, tmp_path, arguments):
    status = row_check.main(arguments[:1] + ["--folder", str(tmp_path)] + arguments[1:])
    return status, capsys.readouterr().out


# ------------------------------------------------------------------------------
# Figures and limits
# ------------------------------------------------------------------------------

def test_every_value_of_the_figure_is_read():
    text = "# corner\npeak_boost_db = 7.25\npk_range_4g_db = 8.6\n  peak_boost_db = 5.5 \n"
    assert row_check.figure_values(text, "peak_boost_db") == [7.25, 5.5]


def test_missing_or_garbled_figure_fails():
    with pytest.raises(RowError):
        row_check.figure_values("pk_range_4g_db = 8.6\n", "peak_boost_db")
    with pytest.raises(RowError):
        row_check.figure_values("peak_boost_db = 7..2\n", "peak_boost_db")


def test_min_and_max_limits():
    low = {"min": 6}
    assert row_check.holds(low, 7.0) and row_check.holds(low, 6.0)
    assert not row_check.holds(low, 5.9) and not row_check.holds(low, 3.0)
    assert not row_check.holds(low, math.nan)
    high = {"max": 20000}
    assert row_check.holds(high, 19999) and not row_check.holds(high, 40000)
    assert not row_check.holds(high, -1), "a lone max met only by a negative"
    both = {"min": -5, "max": 5}
    assert row_check.holds(both, -4) and not row_check.holds(both, -6)


def test_a_miss_anywhere_is_the_verdict_in_either_order():
    assert row_check.verdict(["pass", "miss"]) == "miss"
    assert row_check.verdict(["miss", "pass"]) == "miss"
    assert row_check.verdict(["error", "miss"]) == "miss"
    assert row_check.verdict(["pass", "error"]) == "error"
    assert row_check.verdict(["pass", "pass"]) == "pass"
    assert row_check.verdict([]) == "error"


# ------------------------------------------------------------------------------
# Rows of the configuration
# ------------------------------------------------------------------------------

def test_rows_of_the_sign_off_configuration():
    row = row_check.find_row(*row_check.read_config(row_check.CONFIG), "peaking_boost")
    assert (row["bench"], row["figure_name"]) == ("ctle", "peak_boost_db")
    assert row["min"] == 6 and row["corners"] == ["ss_hot", "ss_cold"]
    row = row_check.find_row(*row_check.read_config(row_check.CONFIG), "eye_equalised")
    assert row["corners"] == ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]


def test_unknown_row_or_configuration_fails(tmp_path):
    with pytest.raises(RowError):
        row_check.find_row(*row_check.read_config(row_check.CONFIG), "no_such_row")
    with pytest.raises(RowError):
        row_check.read_config(tmp_path / "missing.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = 1\n")
    with pytest.raises(RowError):
        row_check.read_config(garbled)


# ------------------------------------------------------------------------------
# Whole runs on a stand-in command
# ------------------------------------------------------------------------------

def test_pass_at_both_corners(capsys, tmp_path):
    status, out = run(capsys, tmp_path, ["peaking_boost", "--",
                                         *fake_bench({"ss_hot": 7.0, "ss_cold": 8.6})])
    assert status == 0
    assert "peaking_boost          pass" in out and SAYS not in out


@pytest.mark.parametrize("values", [{"ss_hot": 5.2, "ss_cold": 8.6},
                                    {"ss_hot": 8.6, "ss_cold": 5.2}])
def test_a_miss_at_either_corner(capsys, tmp_path, values):
    status, out = run(capsys, tmp_path, ["peaking_boost", "--", *fake_bench(values)])
    assert status == 1 and SAYS in out
    assert "ss_hot   ctle.peak_boost_db" in out and "ss_cold  ctle.peak_boost_db" in out


def test_one_named_corner(capsys, tmp_path):
    status, out = run(capsys, tmp_path, ["peaking_boost", "--corner", "ss_cold", "--",
                                         *fake_bench({"ss_hot": 5.2, "ss_cold": 8.6})])
    assert status == 0 and "ss_hot" not in out
    status, out = run(capsys, tmp_path, ["peaking_boost", "--corner", "tt", "--",
                                         *fake_bench({"tt": 8.6})])
    assert status == 2 and "not judged at tt" in out


def test_caller_corner_settings_are_dropped(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nowhere/header.sp")
    monkeypatch.setenv("CORNER", "tt")
    status, out = run(capsys, tmp_path, ["peaking_boost", "--",
                                         *fake_bench({"ss_hot": 7.0, "ss_cold": 8.6})])
    assert status == 0


def test_failed_or_silent_command_is_an_error_not_a_miss(capsys, tmp_path):
    status, out = run(capsys, tmp_path, ["peaking_boost", "--", sys.executable, "-c",
                                         "import sys; print('peak_boost_db = 1'); sys.exit(1)"])
    assert status == 2 and SAYS not in out
    status, out = run(capsys, tmp_path, ["peaking_boost", "--", *fake_bench({})])
    assert status == 2 and SAYS not in out and "printed no value" in out


def test_no_command_fails(capsys, tmp_path):
    assert row_check.main(["peaking_boost"]) == 2
    with pytest.raises(SystemExit):
        row_check.main(["peaking_boost", "--"])
