# ==============================================================================
# test_rtl_fault.py : the planted DFE select fault is caught
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "dfe_select.patch"

# tests that must fail on the faulty copy
CATCHERS = ["tests/test_rtl_harness.py::test_random_codes_match_equations",
            "tests/test_rtl_core.py::test_loops_see_aligned_words"]


def test_patch_says_what_it_is_and_changes_one_line():
    text = PATCH.read_text()
    assert text.startswith("Deliberate test bug")
    files = re.findall(r"^\+\+\+ b/(\S+)", text, re.MULTILINE)
    removed = [line for line in text.splitlines() if line.startswith("-") and not line.startswith("---")]
    added = [line for line in text.splitlines() if line.startswith("+") and not line.startswith("+++")]
    assert files == ["rtl/rx_dfe.sv"]
    assert removed == ["-    selected = decisions[15];"]
    assert added == ["+    selected = decisions[14];"]


def test_fault_applies_and_is_caught(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__",
                                                              ".pytest_cache"))
    applied = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    for test in CATCHERS:
        result = subprocess.run(["python3", "-m", "pytest", "-q", "-p", "no:cacheprovider", test],
                                cwd=copy, capture_output=True, text=True)
        summary = result.stdout.strip().splitlines()[-1] if result.stdout.strip() else ""
        assert result.returncode == 1, f"{test}: {summary or result.stderr}"
        assert re.search(r"\d+ failed", summary), f"{test}: {summary}"


def test_design_is_clean_of_the_fault():
    assert "selected = decisions[15];" in (ROOT / "rtl" / "rx_dfe.sv").read_text()
