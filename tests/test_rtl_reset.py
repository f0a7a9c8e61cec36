# ==============================================================================
# test_rtl_reset.py : reset bench and its parser
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches import reset

ROOT = Path(__file__).resolve().parents[1]

# rx_top output bits without reg_rdata, the loops' flops checked by name, and
# the two counts of the testbench
OUTPUT_BITS  = 1 + 3 + 2 + 4 + 6 + 84 + 1 + 1 + 1 + 1 + 16 + 32 + 32 + 1
LOOP_BITS    = 5 + 10 + 2 + 1 + 1 + 8 + 5 + 13 + 1 + 1 + 1 + 16 + 16 + 9 + 4 + 1 + 2 + 1 + 1 + 1 + 8 + 8
CHECKED_BITS = 64 * (OUTPUT_BITS + 16 + LOOP_BITS) + 256 * 16


def run_bench(env=None):
    return subprocess.run([sys.executable, "-m", "benches.reset"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def test_every_output_bit_is_known_after_reset():
    result = run_bench()
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"unknown_bits", "checked_bits", "cpu_s"}
    assert (int(figures["unknown_bits"]), int(figures["checked_bits"])) == (0, CHECKED_BITS)
    assert float(figures["cpu_s"]) > 0


def test_count_of_set_vectors(tmp_path):
    image = reset.compile_bench(tmp_path)
    assert reset.parse_figures(reset.simulate(image, ["+self_test"])) == \
        {"unknown_bits": 10, "checked_bits": 24}


def test_outputs_without_reset_are_unknown(tmp_path):
    image = reset.compile_bench(tmp_path)
    figures = reset.parse_figures(reset.simulate(image, ["+skip_reset"]))
    assert figures["checked_bits"] == CHECKED_BITS
    assert figures["unknown_bits"] > CHECKED_BITS // 2


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

def test_parser_reads_both_figures_among_other_lines():
    text = "VCD info: nothing\nunknown_bits = 3\nchecked_bits = 40\nrx_reset_tb.sv:135: $finish called\n"
    assert reset.parse_figures(text) == {"unknown_bits": 3, "checked_bits": 40}


@pytest.mark.parametrize("text", [
    "",
    "garbage\n",
    "unknown_bits = 0\n",
    "checked_bits = 100\n",
    "unknown_bits = x\nchecked_bits = 100\n",
    "unknown_bits = 0\nchecked_bits = 0\n",
    "unknown_bits = 101\nchecked_bits = 100\n",
    "unknown_bits = 0\nunknown_bits = 0\nchecked_bits = 100\n",
    "unknown_bits = -1\nchecked_bits = 100\n",
])
def test_parser_refuses_garbled_output(text):
    with pytest.raises(reset.ResetError):
        reset.parse_figures(text)


def test_bench_fails_on_output_it_cannot_parse(tmp_path):
    fake = tmp_path / "vvp"
    fake.write_text("#!/bin/sh\necho 'unknown_bits = 0'\necho 'checked bits: 12'\n")
    fake.chmod(0o755)
    env = dict(os.environ, PATH=f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    result = run_bench(env)
    assert result.returncode != 0
    assert "unknown_bits" not in result.stdout


def test_bench_fails_without_icarus(tmp_path):
    python = tmp_path / "python3"
    python.symlink_to(sys.executable)
    result = subprocess.run([str(python), "-m", "benches.reset"], cwd=ROOT,
                            env=dict(os.environ, PATH=str(tmp_path)), capture_output=True, text=True)
    assert shutil.which("iverilog", path=str(tmp_path)) is None
    assert result.returncode != 0
    assert "unknown_bits" not in result.stdout


def test_bench_fails_on_a_broken_testbench(tmp_path, monkeypatch):
    broken = tmp_path / "rx_reset_tb.sv"
    broken.write_text(re.sub(r"endmodule", "", reset.TESTBENCH.read_text()))
    monkeypatch.setattr(reset, "TESTBENCH", broken)
    with pytest.raises(reset.ResetError):
        reset.compile_bench(tmp_path)
