# ==============================================================================
# test_rtl_build.py : RTL lint and synthesis check
# ==============================================================================

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def make(target):
    return subprocess.run(["make", "-s", "-f", "mk/rtl.mk", target], cwd=ROOT,
                          capture_output=True, text=True)


def test_lint_is_clean():
    result = make("rtl-lint")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "%Warning" not in result.stdout + result.stderr


def test_synthesis_succeeds():
    result = make("rtl-synth")
    assert result.returncode == 0, result.stdout + result.stderr
    cells = re.search(r"^rtl_cells = (\d+)$", result.stdout, re.MULTILINE)
    assert cells and int(cells.group(1)) > 0
