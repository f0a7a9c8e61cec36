# ==============================================================================
# test_loop_lf_gain.py : lf_gain's start, hold and end rules in the RTL
# ==============================================================================

import subprocess
from pathlib import Path

import pytest

from model import rtl_loop
from model.plant import Plant
from tests.test_loop_bench import synthetic_plant

ROOT         = Path(__file__).resolve().parents[1]
LEVEL        = 0.130                # V, h0 of the first-order lane
CURSOR2_STEP = 0.003                # V of h2 a code of lf_gain


@pytest.fixture(scope="module", autouse=True)
def simulator():
    subprocess.run(["make", "-s", "rtl-loop"], cwd=ROOT, check=True)
    assert rtl_loop.SIMULATOR.exists()


def lane(null):
    """First-order lane at a fixed level, cursor 2 falling 3 mV a code to zero at null."""
    return synthetic_plant(f"test: first-order lane, cursor 2 zero at lf_gain {null}",
                           level=LEVEL, level_per_pk=0.0, null=null,
                           cursor2_per_lf=CURSOR2_STEP, precursor=0.0)


# ------------------------------------------------------------------------------
# Hold on the weaker code of a pair
# ------------------------------------------------------------------------------

# Cursor 2 is +0.9 mV at lf_gain 8 and -2.1 mV at 9, so 8 has the weaker vote.
@pytest.mark.parametrize("seed", [1, 2, 3])
def test_hold_on_the_weaker_code(tmp_path, seed):
    result = rtl_loop.train(Plant(lane(8.3)), tmp_path, seed=seed, lf_start=15)
    assert result.status["state"] == "run"
    assert result.codes["lf_gain"] == 8
    assert result.codes["ffe_post"] == 0


# Cursor 2 is +1.8 mV at lf_gain 14 and -1.2 mV at 15: 15 has the weaker vote,
# but a hold never rests on an end whose vote points inward.
def test_no_hold_at_an_end(tmp_path):
    result = rtl_loop.train(Plant(lane(14.6)), tmp_path, seed=1, lf_start=0)
    assert result.status["state"] == "run"
    assert result.codes["lf_gain"] == 14
    assert result.codes["ffe_post"] == 0


# ------------------------------------------------------------------------------
# Start from lf_gain 15
# ------------------------------------------------------------------------------

# On the tt corner plant at pk_gain 0 and lf_gain 15 the acquisition leaves the
# taps between -40 and -56 by the noise seed. Beyond -48 the decisions repeat
# the last bit, the edges hold the tap at -64 and lf_gain's vote points
# outward; seeds 1 and 2 went there. Trained from reset the lane ends at
# lf_gain 8, pk_gain 3 and a tap of -48.
@pytest.mark.parametrize("seed", [1, 2])
def test_start_from_fifteen(tmp_path, seed):
    plant = Plant.load(ROOT / "tests" / "cases" / "logic" / "tt.json")
    result = rtl_loop.train(plant, tmp_path, seed=seed, lf_start=15)
    assert result.status["state"] == "run"
    assert result.train_words <= 20000
    assert abs(result.codes["lf_gain"] - 8) <= 1 and result.codes["pk_gain"] == 3
    assert result.codes["dfe_tap"] == -48 and result.codes["ffe_post"] == 0
    assert result.run_errors == 0 and result.run_bits > 0
