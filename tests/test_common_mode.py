# ==============================================================================
# test_common_mode.py : crossings and the common-mode operating point
# ==============================================================================

import pytest

from benches import common_mode, spice


@pytest.fixture(autouse=True)
def clean_environment(monkeypatch):
    for key in ("CORNER", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                *common_mode.OVERRIDES):
        monkeypatch.delenv(key, raising=False)


def crossing(name):
    return next(entry for entry in common_mode.CROSSINGS if entry[0] == name)


def test_crossing_overrides_the_locked_corner():
    common_mode.set_crossing(*crossing("ss_cold_hv_rlow")[1:])
    corner = spice.current_corner()
    assert corner["process"] == "ss"
    assert corner["vdd"] == pytest.approx(0.735)
    assert corner["temp"] == pytest.approx(-20)
    assert corner["params"]["rfac"] == pytest.approx(0.8)
    assert corner["params"]["cfac"] == pytest.approx(0.9)


def test_locked_corner_after_a_crossing_drops_the_overrides():
    common_mode.set_crossing(*crossing("ff_hot_lv_rhigh")[1:])
    common_mode.set_crossing(*crossing("ff_hot")[1:])
    corner = spice.current_corner()
    assert corner["vdd"] == pytest.approx(0.735)
    assert corner["params"]["rfac"] == pytest.approx(0.8)


def test_names_are_unique():
    names = [entry[0] for entry in common_mode.CROSSINGS]
    assert len(names) == len(set(names))


@pytest.mark.parametrize("value, inside", [(0.349, False), (0.35, True), (0.62, True),
                                           (0.621, False), (0.48, True)])
def test_range_edges(value, inside):
    assert common_mode.within(value) == inside


def test_missing_measure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name="deck": "adc_common = 0.47\n")
    with pytest.raises(spice.SimulationError):
        common_mode.operating_point(tmp_path, "tt")


def test_values_in_measure_order(monkeypatch, tmp_path):
    log = "ladder_mid = 4.9e-01\nadc_common = 4.7e-01\n"
    monkeypatch.setattr(spice, "run", lambda deck, folder, name="deck": log)
    assert common_mode.operating_point(tmp_path, "tt") == pytest.approx([0.47, 0.49])
