# ==============================================================================
# test_loop_fault.py : the planted lf_gain vote fault is caught by the loops' check
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
PATCH  = ROOT / "tests" / "faults" / "lf_vote_sign.patch"
CLEAN  = "  assign next_lf          = sum_lf + 20'(vote_post);"
FAULTY = "  assign next_lf          = sum_lf - 20'(vote_post);"
CASE   = "loops_seed_1"


def test_patch_says_what_it_is_and_changes_one_line():
    text = PATCH.read_text()
    assert text.startswith("Deliberate test bug")
    files = re.findall(r"^\+\+\+ b/(\S+)", text, re.MULTILINE)
    removed = [line for line in text.splitlines() if line.startswith("-") and not line.startswith("---")]
    added = [line for line in text.splitlines() if line.startswith("+") and not line.startswith("+++")]
    assert files == ["rtl/rx_adapt.sv"]
    assert removed == ["-" + CLEAN]
    assert added == ["+" + FAULTY]


def test_design_is_clean_of_the_fault():
    assert CLEAN in (ROOT / "rtl" / "rx_adapt.sv").read_text()


def test_fault_applies_and_the_loops_case_misses(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__",
                                                              ".pytest_cache"))
    applied = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    built = subprocess.run(["make", "-s", "rtl-loop"], cwd=copy, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr

    result = subprocess.run(["python3", "-m", "benches.logic", "--case", CASE], cwd=copy,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path / "work")),
                            capture_output=True, text=True)
    assert result.returncode == 1, result.stdout + result.stderr
    assert re.search(rf"^{CASE}\s+miss ", result.stdout, re.MULTILINE), result.stdout
