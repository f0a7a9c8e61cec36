# ==============================================================================
# test_rtl_build.py : RTL lint and synthesis check
# ==============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STAT = ROOT / "build" / "rtl" / "synth_stat.txt"
LOG  = ROOT / "build" / "rtl" / "synth.log"


def make(target):
    return subprocess.run(["make", "-s", "-f", "mk/rtl.mk", target], cwd=ROOT,
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def synthesis():
    return make("rtl-synth")


def test_lint_is_clean():
    result = make("rtl-lint")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "%Warning" not in result.stdout + result.stderr


def test_synthesis_succeeds(synthesis):
    assert synthesis.returncode == 0, synthesis.stdout + synthesis.stderr
    cells = re.search(r"^rtl_cells = (\d+)$", synthesis.stdout, re.MULTILINE)
    flops = re.search(r"^rtl_flops = (\d+)$", synthesis.stdout, re.MULTILINE)
    assert cells and int(cells.group(1)) > 0
    assert flops and 0 < int(flops.group(1)) < int(cells.group(1))


def test_every_flop_has_an_asynchronous_reset_and_no_latch(synthesis):
    assert synthesis.returncode == 0, synthesis.stdout + synthesis.stderr
    types = re.findall(r"^\s+\d+\s+(\$\S+)$", STAT.read_text(), re.MULTILINE)
    storage = [name for name in types if "DFF" in name or "LATCH" in name]
    assert storage
    assert all(re.fullmatch(r"\$_DFFE?_P[PN][01]P?_", name) for name in storage), storage


def test_synthesis_check_finds_no_loop(synthesis):
    assert synthesis.returncode == 0, synthesis.stdout + synthesis.stderr
    reports = re.findall(r"Found and reported (\d+) problems", LOG.read_text())
    assert reports and all(count == "0" for count in reports)
