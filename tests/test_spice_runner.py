# ==============================================================================
# test_spice_runner.py : log checks and measure parsing of the runner
# ==============================================================================

import pytest

from benches import spice


def test_measures_parse_name_value_lines():
    log = "gain_db = 12.5\n  delay = -3.1e-12\nnot a measure\nid = 1.5e-05 extra\n"
    assert spice.measures(log) == {"gain_db": 12.5, "delay": -3.1e-12}


def test_require_returns_in_order():
    values = {"a": 1.0, "b": 2.0}
    assert spice.require(values, ["b", "a"], "deck") == [2.0, 1.0]


def test_require_fails_on_missing_measure():
    with pytest.raises(spice.SimulationError):
        spice.require({"a": 1.0}, ["a", "b"], "deck")


@pytest.mark.parametrize("line", [
    "Error: no such vector vout",
    "doAnalyses: TRAN:  Timestep too small",
    "Warning: source stepping failed",
    "Error: operating point could not be found",
    "Error: measure  tdelay  : out of interval",
    "Unknown model type bsimcmg_va - ignored",
])
def test_fatal_lines_fail(line):
    with pytest.raises(spice.SimulationError):
        spice.check_log("Circuit: deck\n" + line + "\n", "deck")


def test_recovered_gmin_stepping_passes():
    spice.check_log("Warning: True gmin stepping failed\nNote: Starting source stepping\n", "deck")


def test_corner_table_holds_the_five_corners():
    assert sorted(spice.corner_table()) == ["ff_cold", "ff_hot", "ss_cold", "ss_hot", "tt"]


def test_spiceinit_is_never_seen_half_written(tmp_path):
    from concurrent.futures import ThreadPoolExecutor

    def write_and_read(_):
        spice.write_spiceinit(tmp_path)
        return (tmp_path / ".spiceinit").read_text()

    with ThreadPoolExecutor(max_workers=8) as pool:
        texts = set(pool.map(write_and_read, range(200)))
    assert len(texts) == 1 and "osdi" in texts.pop()
    assert sorted(path.name for path in tmp_path.iterdir()) == [".spiceinit"]
