# ==============================================================================
# test_loop_dfe_tap.py : DFE tap centred on the eye of 3-bit decisions
# ==============================================================================

import subprocess
from pathlib import Path

import pytest

from benches.logic import eye_at
from model import rtl_loop
from model.plant import Plant
from tests.test_loop_bench import synthetic_plant

ROOT     = Path(__file__).resolve().parents[1]
CENTRE   = -48                    # threshold midway between y 16 and y 80
EYE_MIN  = 1.9                    # LSB, 2.0 at the centre and 1.94 one code off


@pytest.fixture(scope="module", autouse=True)
def simulator():
    subprocess.run(["make", "-s", "rtl-loop"], cwd=ROOT, check=True)
    assert rtl_loop.SIMULATOR.exists()


def plant(outer, zero):
    """First-order lane with its transitions at outer volts and a repeated 1 at zero volts.

    The samples are (h0 s[n] + h1 s[n-1]) / 2, so h0 = outer + zero and
    h1 = zero - outer.
    """
    table = synthetic_plant(f"test: transitions at {outer * 1e3:.0f} mV, "
                            f"0 level at {zero * 1e3:+.0f} mV",
                            level=outer + zero, level_per_pk=0.0, null=9, cursor2_per_lf=0.003,
                            precursor=0.0)
    cursor1 = table["cursors"]["index"].index(1)
    table["cursors"]["one"][cursor1] = (zero - outer) / 2
    table["cursors"]["zero"][cursor1] = (outer - zero) / 2
    return table


# Each lane has a 1e-12 tail that training doesn't show, and each case fails
# under another tap rule (RTL trained with seed 1):
#   transitions 1 mV above the outer threshold read codes 6 and 7, a repeated
#   1 at -10 mV reads code 3: LMS on the 0 level holds the tap at -64;
#   a repeated 1 at +10 mV reads code 4, its tail reaching code 3: centring
#   on the edges seen in training holds it at -44;
#   transitions at 135 mV read code 7, their tail reaching code 6: centring
#   on the edges seen in training holds it at -64.
@pytest.mark.parametrize("outer, zero", [(0.121, -0.010), (0.121, 0.010), (0.135, 0.0)])
def test_tap_centres_the_eye(tmp_path, outer, zero):
    lane = Plant(plant(outer, zero))
    result = rtl_loop.train(lane, tmp_path, seed=1)
    assert result.status["state"] == "run"
    assert result.train_words <= 20000
    assert abs(result.codes["dfe_tap"] - CENTRE) <= 1
    assert eye_at(lane, result.codes) >= EYE_MIN
    assert result.run_errors == 0 and result.run_bits > 0
