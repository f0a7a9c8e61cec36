# ==============================================================================
# test_loop_agc.py : AGC on raw codes, judged with lf_gain at its null
# ==============================================================================

import subprocess
from pathlib import Path

import pytest

from model import rtl_loop
from model.plant import Plant
from tests.test_loop_bench import synthetic_plant

ROOT        = Path(__file__).resolve().parents[1]
LEVEL       = 0.089               # V, outer level at pk_gain 0 and lf_gain 8
PK_STEP     = 0.012               # V of outer level a pk_gain code
LF_STEP     = 0.003               # V of outer level an lf_gain code
NULL_START  = 3                   # lf_gain null at pk_gain 0
NULL_STEP   = 2                   # lf_gain codes the null moves a pk_gain code
CURSOR2     = 0.004               # V of cursor 2 an lf_gain code from the null
PK_GAIN     = 3                   # lowest code whose outer level clears 120 mV at its null


def null_of(pk_gain):
    return NULL_START + NULL_STEP * pk_gain


def outer_of(pk_gain, lf_gain):
    return LEVEL + PK_STEP * pk_gain + LF_STEP * (lf_gain - 8)


def plant():
    """First-order lane whose lf_gain null and outer level rise with pk_gain.

    At its null the outer level is 110 mV at pk_gain 2 and 128 mV at 3, so an
    AGC that judges with lf_gain at the null stops at 3. With lf_gain lagging
    three codes below the null at pk_gain 3 it reads 119 mV and steps on.
    """
    table = synthetic_plant("test: lf_gain null and outer level rising with pk_gain",
                            level=LEVEL, level_per_pk=PK_STEP, null=null_of(2),
                            cursor2_per_lf=CURSOR2, precursor=0.0)
    cursors = table["cursors"]
    index = cursors["index"]
    per_pk, per_lf = cursors["per_pk_gain"], cursors["per_lf_gain"]
    for name, sign in (("one", 1), ("zero", -1)):
        per_pk[name][index.index(2)] = sign * CURSOR2 * NULL_STEP / 2
        per_lf[name][index.index(0)] = sign * LF_STEP / 2
        per_lf[name][index.index(1)] = -sign * LF_STEP / 2
    return table


@pytest.fixture(scope="module")
def simulator():
    subprocess.run(["make", "-s", "rtl-loop"], cwd=ROOT, check=True)
    assert rtl_loop.SIMULATOR.exists()


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pk_gain, lf_gain", [(2, 7), (3, 9), (3, 6), (0, 12)])
def test_plant_outer_level(pk_gain, lf_gain):
    lane = Plant(plant())
    cursors, _ = lane.cursors(pk_gain, lf_gain)
    swing = cursors["one"] - cursors["zero"]
    index = list(lane.index)
    outer = (swing[index.index(0)] - swing[index.index(1)]) / 2
    assert outer == pytest.approx(outer_of(pk_gain, lf_gain))


@pytest.mark.parametrize("pk_gain", [0, 2, 3, 5])
def test_plant_cursor2_crosses_zero_at_the_null(pk_gain):
    lane = Plant(plant())
    index = list(lane.index)
    cursor2 = lambda lf_gain: (lane.cursors(pk_gain, lf_gain)[0]["one"]
                               - lane.cursors(pk_gain, lf_gain)[0]["zero"])[index.index(2)]
    assert cursor2(null_of(pk_gain)) == pytest.approx(0.0, abs=1e-12)
    assert cursor2(null_of(pk_gain) - 1) == pytest.approx(CURSOR2)
    assert cursor2(null_of(pk_gain) + 2) == pytest.approx(-2 * CURSOR2)


def test_plant_levels_around_the_threshold():
    assert outer_of(2, null_of(2)) == pytest.approx(0.110)
    assert outer_of(3, null_of(3)) == pytest.approx(0.128)
    assert outer_of(3, null_of(3) - 3) == pytest.approx(0.119)


# ------------------------------------------------------------------------------
# Training
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("seed", [1, 2])
def test_agc_stops_at_the_lowest_code_at_its_null(simulator, tmp_path, seed):
    result = rtl_loop.train(plant(), tmp_path, seed=seed)
    assert result.status["state"] == "run"
    assert result.train_words <= 20000
    assert result.codes["pk_gain"] == PK_GAIN
    assert abs(result.codes["lf_gain"] - null_of(PK_GAIN)) <= 1
    assert result.run_errors == 0 and result.run_bits > 0


def test_agc_steps_at_once_while_outer_codes_are_rare(simulator, tmp_path):
    # Below 120 mV at every code up to 3, with 2.5 mV of noise, the outer codes
    # stay rare, so the AGC waits for no other loop and steps on consecutive
    # windows of 128 words.
    result = rtl_loop.train(plant(), tmp_path, seed=1)
    steps = [word for word, _ in result.visited("pk_gain")[1:]]
    assert len(steps) == PK_GAIN
    assert [after - before for before, after in zip(steps, steps[1:])] == [128] * (PK_GAIN - 1)
