# ==============================================================================
# test_loop_training.py : RTL training on a plant with a known lf_gain null
# ==============================================================================

import subprocess
from pathlib import Path

import pytest

from model import rtl_loop
from tests.test_plant import per_slice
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
# Slices at their own instants
# ------------------------------------------------------------------------------

SKEW_CURSOR2 = 0.018              # V, slice 1's cursor 2 above slice 0's at every code


def skewed_plant():
    """The first-order lane with slice 1 sampling 3 ps late, its cursor 2 higher.

    The lf_gain loop nulls the two slices' mean cursor 2, which crosses zero at
    NULL + SKEW_CURSOR2 / 2 / 0.003 = 12.
    """
    table = per_slice(plant(), [0.0, 3e-12])
    cursors = table["cursors"]
    index = cursors["index"]
    for name, sign in (("one", 1), ("zero", -1)):
        cursors[name][1][index.index(2)] += sign * SKEW_CURSOR2 / 2
    return table


@pytest.mark.parametrize("start", [0, 15])
def test_training_nulls_the_mean_cursor2_of_both_slices(tmp_path, start):
    from benches.logic import eye_at, plant_optimum
    from model.plant import Plant
    lane = Plant(skewed_plant())
    result = rtl_loop.train(lane, tmp_path, seed=1, lf_start=start)
    null, _ = plant_optimum(lane, result.codes["pk_gain"])
    assert null == pytest.approx(12.0)
    assert result.status["state"] == "run"
    assert abs(result.codes["lf_gain"] - null) <= 1
    assert eye_at(lane, result.codes) >= 1.5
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
