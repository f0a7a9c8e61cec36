# ==============================================================================
# test_netlist_rules.py : listed cells and parents keep the netlist rules
# ==============================================================================

from pathlib import Path

import pytest

from tests.netlist_rules import PARENTS, ROOT, listed_cells, violations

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


# ------------------------------------------------------------------------------
# Planted cases
# ------------------------------------------------------------------------------

def test_clean_case_passes():
    assert violations(CASES / "clean.sp") == []


@pytest.mark.parametrize("case, expected", [
    ("vcvs.sp",        "E1 is forbidden, voltage-controlled voltage source"),
    ("behavioural.sp", "B1 is forbidden, behavioural source"),
    ("switch.sp",      "S1 is forbidden, ideal voltage-controlled switch"),
    ("xspice.sp",      "A1 is forbidden, XSPICE model"),
    ("no_rfac.sp",     "R1 has no rfac"),
    ("no_cfac.sp",     "C1 has no cfac"),
    ("no_cwire.sp",    "net mid has no cwire capacitor"),
    ("mosfet.sp",      "M1 is forbidden, MOSFET not on the OSDI models"),
])
def test_planted_case_is_caught(case, expected):
    found = violations(CASES / case)
    assert any(expected in problem for problem in found), found


def test_garbled_file_fails():
    with pytest.raises(ValueError):
        violations(CASES / "garbled.sp")


def test_empty_file_is_a_violation():
    assert violations(CASES / "empty.sp") != []
