# ==============================================================================
# test_netlist_rules.py : listed cells and parents keep the netlist rules
# ==============================================================================

from pathlib import Path

import pytest

from benches.adc_timing import support_text
from tests.netlist_rules import PARENTS, ROOT, listed_cells, spice_number, violations

CASES = ROOT / "tests" / "cases" / "netlist_rules"


# ------------------------------------------------------------------------------
# Product cells
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", listed_cells())
def test_leaf_cell_rules(cell):
    path = ROOT / "analog" / f"{cell}.sp"
    assert path.exists(), f"{path} is missing"
    assert violations(path, leaf=True) == []


@pytest.mark.parametrize("parent", PARENTS)
def test_parent_rules(parent):
    path = ROOT / "analog" / f"{parent}.sp"
    assert path.exists(), f"{path} is missing"
    assert violations(path, leaf=False) == []


def test_parents_are_not_listed():
    assert not set(PARENTS) & set(listed_cells())


def test_bench_loads_keep_the_rules(tmp_path):
    path = tmp_path / "bench_loads.sp"
    path.write_text(support_text())
    assert violations(path, leaf=False) == []


# ------------------------------------------------------------------------------
# Planted cases
# ------------------------------------------------------------------------------

def test_clean_case_passes():
    assert violations(CASES / "clean.sp") == []


@pytest.mark.parametrize("case, expected", [
    ("vcvs.sp",           "E1 is forbidden, voltage-controlled voltage source"),
    ("behavioural.sp",    "B1 is forbidden, behavioural source"),
    ("switch.sp",         "S1 is forbidden, ideal voltage-controlled switch"),
    ("xspice.sp",         "A1 is forbidden, XSPICE model"),
    ("no_rfac.sp",        "R1 has no rfac"),
    ("no_cfac.sp",        "C1 has no cfac"),
    ("no_cwire.sp",       "net mid has no cwire capacitor"),
    ("mosfet.sp",         "M1 is forbidden, MOSFET not on the OSDI models"),
    ("no_junction.sp",    "N1 lacks junction asej, adej, psej, pdej"),
    ("no_junction.sp",    "N2 lacks junction pdej"),
    ("wrong_junction.sp", "N1 asej=3672a is not 8 fins"),
    ("wrong_junction.sp", "N2 psej=139n is not 2 fins"),
    ("wrong_junction.sp", "N4 adej=918x is not a number"),
    ("no_nfin.sp",        "N1 has no whole nfin"),
])
def test_planted_case_is_caught(case, expected):
    found = violations(CASES / case)
    assert any(expected in problem for problem in found), found


def test_junction_within_tolerance_passes():
    found = violations(CASES / "wrong_junction.sp")
    assert len(found) == 3, found
    assert not any(": N3 " in problem for problem in found), found


@pytest.mark.parametrize("text, value", [
    ("918a",      9.18e-16),
    ("68n",       6.8e-8),
    ("3.672e-15", 3.672e-15),
    ("0.27u",     2.7e-7),
    ("2.5MEG",    2.5e6),
    ("1m",        1e-3),
    ("-4k",       -4e3),
])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["918x", "", "a", "1e", "1.2.3"])
def test_spice_number_refuses_garbled(text):
    with pytest.raises(ValueError):
        spice_number(text)


def test_garbled_file_fails():
    with pytest.raises(ValueError):
        violations(CASES / "garbled.sp")


def test_empty_file_is_a_violation():
    assert violations(CASES / "empty.sp") != []
