# ==============================================================================
# test_loop_training.py : RTL training on a plant with a known lf_gain null
# ==============================================================================

import subprocess
from pathlib import Path

import pytest

from model import rtl_loop
from tests.test_loop_bench import synthetic_plant

ROOT      = Path(__file__).resolve().parents[1]
NULL      = 9
LEVEL     = 0.130                 # V, outer level at every pk_gain code
DICODE    = -52                   # h1 = -65 mV: 3.25 half-LSB units x 16
TAP_SPAN  = 12


@pytest.fixture(scope="module", autouse=True)
def simulator():
    subprocess.run(["make", "-s", "rtl-loop"], cwd=ROOT, check=True)
    assert rtl_loop.SIMULATOR.exists()


def plant():
    """First-order lane at a fixed level, cursor 2 falling 3 mV a code to zero at 9."""
    return synthetic_plant(f"test: first-order lane, cursor 2 zero at lf_gain {NULL}",
                           level=LEVEL, level_per_pk=0.0, null=NULL, cursor2_per_lf=0.003,
                           precursor=0.0)


@pytest.mark.parametrize("start", [0, 15])
def test_training_finds_the_null(tmp_path, start):
    result = rtl_loop.train(plant(), tmp_path, seed=1, lf_start=start)
    assert result.status["state"] == "run"
    assert result.train_words <= 20000
    assert abs(result.codes["lf_gain"] - NULL) <= 2
    assert abs(result.codes["dfe_tap"] - DICODE) <= TAP_SPAN
    assert result.codes["ffe_post"] == 0
    assert result.run_errors == 0 and result.run_bits > 0


# ------------------------------------------------------------------------------
# Model tap near a comparator
# ------------------------------------------------------------------------------

# The ff_hot plant of the model stage's first pass, saved when its training
# ended in fail: cursor 1 matches the main cursor at pk_gain 6, so the 0 level
# sits near comparator 3 and the model tap cycled from -48 to -51 while every
# other loop had settled. Settled on groups of four codes, it trains to run.
def test_model_tap_near_a_comparator(tmp_path):
    plant = ROOT / "tests" / "cases" / "loops" / "ff_hot_model_tap.json"
    result = rtl_loop.train(plant, tmp_path, seed=1)
    assert result.status["state"] == "run"
    assert result.train_words <= 20000
    assert result.codes["pk_gain"] == 6 and result.codes["dfe_tap"] == -48
