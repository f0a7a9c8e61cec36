# ==============================================================================
# test_circuit_faults.py : the planted circuit faults and their entries
# ==============================================================================
# The catches themselves rerun ngspice benches and are the sign-off run's
# faults check. These tests hold the patches and the entries to their form.

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
FAULTS = {
    "ctle_degeneration": {
        "file":    "analog/ctle_pk.sp",
        "removed": "-Cs4    s4p   z4    {84f*cfac}",
        "added":   "+Cs4    s4p   z4    {8.4f*cfac}",
        "row":     "peaking_boost",
    },
    "lf_bit_order": {
        "file":    "analog/ctle_lfvga.sp",
        "removed": "-.subckt ctle_lfvga lpp lpn sump sumn lfg3 lfg2 lfg1 lfg0 ngm vcm vdd vss",
        "added":   "+.subckt ctle_lfvga lpp lpn sump sumn lfg0 lfg1 lfg2 lfg3 ngm vcm vdd vss",
        "row":     "lf_gain_monotonic",
    },
}


def entries():
    with open(ROOT / "signoff" / "lane.toml", "rb") as handle:
        return {entry["name"]: entry for entry in tomllib.load(handle).get("fault", [])}


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_patch_says_what_it_is_and_changes_one_line(name):
    fault = FAULTS[name]
    text = (ROOT / "tests" / "faults" / f"{name}.patch").read_text()
    assert text.startswith("Deliberate test bug")
    files = re.findall(r"^\+\+\+ b/(\S+)", text, re.MULTILINE)
    removed = [line for line in text.splitlines() if line.startswith("-") and not line.startswith("---")]
    added = [line for line in text.splitlines() if line.startswith("+") and not line.startswith("+++")]
    assert files == [fault["file"]]
    assert removed == [fault["removed"]]
    assert added == [fault["added"]]


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_patch_applies_to_a_copy_and_design_is_clean(name, tmp_path):
    fault = FAULTS[name]
    design = (ROOT / fault["file"]).read_text()
    assert fault["removed"][1:] in design.splitlines()
    assert fault["added"][1:] not in design.splitlines()
    copy = tmp_path / fault["file"]
    copy.parent.mkdir(parents=True)
    shutil.copy(ROOT / fault["file"], copy)
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i",
                              str(ROOT / "tests" / "faults" / f"{name}.patch")],
                             cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert fault["added"][1:] in copy.read_text().splitlines()


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_entry_fails_its_row(name):
    entry = entries()[name]
    assert entry["patch"] == f"tests/faults/{name}.patch"
    assert entry["fails"] == f"spec:{FAULTS[name]['row']}"
