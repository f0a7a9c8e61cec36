# ==============================================================================
# test_rtl_prbs.py : PRBS checker lock, drop, clear and counters in Icarus
# ==============================================================================

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    image = tmp_path_factory.mktemp("prbs") / "saturation.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
                    "tb/rx_prbs_saturation_tb.sv", "rtl/rx_prbs.sv"], cwd=ROOT, check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    return dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)


def test_random_bits_never_lock(figures):
    # 400 words of a 32-bit LFSR's bits
    assert (figures["random_lock_words"], figures["random_bits"]) == ("0", "0")


def test_lock_after_32_good_bits(figures):
    # 7 bits seed the state and 32 more are predicted: word 3, not word 2
    assert (figures["two_words_lock"], figures["three_words_lock"]) == ("0", "1")


def test_counters_saturate(figures):
    # 6-bit counters: clean words saturate the bit count at 63, then one error
    # every other word (4 in 128 bits) keeps lock and saturates the error count
    assert (figures["clean_lock"], figures["clean_errors"], figures["clean_bits"]) == ("1", "0", "63")
    assert (figures["sparse_lock"], figures["sparse_errors"]) == ("1", "63")
    assert figures["wrapped"] == "0"


def test_clear_resets_lock_and_counters(figures):
    assert figures["cleared"] == "0 0 0"


def test_phase_jump_drops_lock_and_regains_it(figures):
    assert (figures["before_jump_lock"], figures["jump_lock"], figures["after_jump_lock"]) == \
        ("1", "0", "1")
    assert int(figures["jump_errors"]) >= 8


def test_inverted_bits_drop_lock_for_good(figures):
    assert figures["inverted_lock"] == "0"
