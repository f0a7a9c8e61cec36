# ==============================================================================
# test_loop_bench.py : figures of the logic bench
# ==============================================================================

import numpy as np
import pytest

from benches.logic import equalised_cursors, eye_at, held_after
from model.plant import FORMAT, Plant
from model.rtl_loop import result_of
from tests.test_loop_api import raw_result
from tests.test_plant import per_slice

DICODE = dict(level=0.12, level_per_pk=0.0, null=9, precursor=0.0, noise=1e-3, jitter=0.0)
CODES  = dict(pk_gain=2, lf_gain=9, offset=32, trim=[32] * 14, ffe_pre=0, ffe_post=0, dfe_tap=-48)


def synthetic_plant(source, level=0.092, level_per_pk=0.010, null=9.0, cursor2_per_lf=0.0028,
                    precursor=0.004, noise=2.5e-3, jitter=2.5e-12):
    """A first-order lane: h0 = level, h1 = -level, cursor 2 zero at lf_gain null.

    Cursors are the pulse h[k] (one - zero) at the anchor codes pk_gain 2 and
    lf_gain 8, comparators at their ladder taps.
    """
    index = np.arange(-2, 16)
    anchor = np.zeros(index.size)
    anchor[index == -1] = precursor
    anchor[index == 0] = level + 2 * level_per_pk
    anchor[index == 1] = -(level + 2 * level_per_pk)
    anchor[index == 2] = cursor2_per_lf * (null - 8)
    per_pk = level_per_pk * ((index == 0).astype(float) - (index == 1))
    per_lf = -cursor2_per_lf * (index == 2).astype(float)
    slope = 0.4e9 * (index == 1) - 0.2e9 * (index == 0)
    taps = [(k - 3) * 0.040 for k in range(7)]
    half = lambda values: {"one": list(values / 2), "zero": list(-values / 2)}
    flat = [0.0] * index.size
    return {
        "format": FORMAT, "source": source, "ui_s": 125e-12, "phase_s": 1.8e-9,
        "slice_delay_s": [0.0, 0.0], "noise_v": noise, "jitter_s": jitter,
        "cursors": dict(
            {"pk_gain": 2, "lf_gain": 8, "index": index.tolist()}, **half(anchor),
            one_slope=list(slope / 2), zero_slope=list(-slope / 2),
            per_pk_gain=dict(half(per_pk), one_slope=flat, zero_slope=flat),
            per_lf_gain=dict(half(per_lf), one_slope=flat, zero_slope=flat)),
        "offset": {"volts": 0.0, "offset_code": 32, "lf_gain": 8, "per_offset_code": 0.005,
                   "per_lf_gain": 0.0},
        "comparators": {"taps": taps, "thresholds": taps + taps, "code": 32,
                        "transfer": [0.003 * (code - 32) for code in range(64)],
                        "mission_error": [0.0] * 14},
    }


def clean(**changes):
    return synthetic_plant("test: clean dicode", **dict(DICODE, **changes))


# ------------------------------------------------------------------------------
# Synthetic plant
# ------------------------------------------------------------------------------

def test_synthetic_cursor2_crosses_zero_at_its_null():
    plant = Plant(clean(cursor2_per_lf=0.003, null=9))
    pulse = lambda lf: plant.cursors(2, lf)[0]["one"] - plant.cursors(2, lf)[0]["zero"]
    index = list(plant.index)
    assert pulse(9)[index.index(2)] == pytest.approx(0.0)
    assert pulse(7)[index.index(2)] == pytest.approx(0.006)
    assert pulse(12)[index.index(2)] == pytest.approx(-0.009)


def test_synthetic_level_follows_pk_gain():
    plant = Plant(clean(level=0.092, level_per_pk=0.010))
    for pk_gain, level in ((0, 0.092), (3, 0.122)):
        cursors, _ = plant.cursors(pk_gain, 9)
        index = list(plant.index)
        assert cursors["one"][index.index(0)] - cursors["zero"][index.index(0)] == pytest.approx(level)
        assert cursors["one"][index.index(1)] - cursors["zero"][index.index(1)] == pytest.approx(-level)


# ------------------------------------------------------------------------------
# Equalised cursors
# ------------------------------------------------------------------------------

def test_equalised_cursors_of_both_ffe_taps():
    # h[-1] = 4, h0 = 100, h1 = -100, h2 = 6 mV, no tail
    plant = Plant(clean(level=0.100, precursor=0.004, cursor2_per_lf=0.003, null=11))
    codes = dict(CODES, ffe_pre=-2, ffe_post=3)
    cursor2, residual = equalised_cursors(plant, codes)
    g2 = 0.006 + 3 / 16 * -0.100
    g_minus1 = 0.004 - 2 / 16 * 0.100
    g_minus2 = -2 / 16 * 0.004
    g3 = 3 / 16 * 0.006
    assert cursor2 == pytest.approx(g2 / 2)
    assert residual == pytest.approx((abs(g2) + abs(g_minus1) + abs(g_minus2) + abs(g3)) / 2)


def test_equalised_cursors_with_the_taps_swapped_differ():
    plant = Plant(clean(level=0.100, precursor=0.004, cursor2_per_lf=0.003, null=11))
    first = equalised_cursors(plant, dict(CODES, ffe_pre=-2, ffe_post=3))
    second = equalised_cursors(plant, dict(CODES, ffe_pre=3, ffe_post=-2))
    assert abs(first[0] - second[0]) > 0.01


# ------------------------------------------------------------------------------
# Eye of both slices
# ------------------------------------------------------------------------------

def test_eye_of_a_clean_dicode():
    assert eye_at(Plant(clean()), CODES) == pytest.approx(2.0)


@pytest.mark.parametrize("comparator", [2, 9])
def test_each_slice_counts_in_the_eye(comparator):
    # comparator 2 of either slice moved into the 0-level cloud costs one LSB
    table = clean()
    table["comparators"]["thresholds"][comparator] = -0.002
    assert eye_at(Plant(table), CODES) == pytest.approx(1.0)


def test_eye_falls_with_a_missing_dfe_tap():
    assert eye_at(Plant(clean()), dict(CODES, dfe_tap=0)) <= 0


# ------------------------------------------------------------------------------
# Each slice at its own instant
# ------------------------------------------------------------------------------

def skewed(level=0.110, cursor2=0.004):
    """The clean dicode at h0 = 100 mV, slice 1 sampling 2 ps late at h0 = level.

    Slice 1's cursor 2 is cursor2 at every code, slice 0's is zero at lf_gain 9.
    """
    table = per_slice(clean(level=0.100), [0.0, 2e-12])
    cursors = table["cursors"]
    index = cursors["index"]
    for name, sign in (("one", 1), ("zero", -1)):
        cursors[name][1][index.index(0)] = sign * level / 2
        cursors[name][1][index.index(2)] += sign * cursor2 / 2
    return table


def test_equalised_cursors_of_two_slices():
    # Each slice's FFE takes its neighbours from the other slice:
    # slice 0 g[-1] = -2 x 110 / 16, g[2] = 3 x -100 / 16, g[3] = 3 x 4 / 16 mV
    # slice 1 g[-1] = -2 x 100 / 16, g[2] = 4 + 3 x -100 / 16, g[3] = 0 mV
    plant = Plant(skewed())
    cursor2, residual = equalised_cursors(plant, dict(CODES, ffe_pre=-2, ffe_post=3))
    assert cursor2 == pytest.approx((-0.01875 - 0.01475) / 2 / 2, abs=1e-12)
    assert residual == pytest.approx((0.01375 + 0.01875 + 0.00075) / 2, abs=1e-12)


def test_eye_takes_slice_1_from_its_own_cursors():
    assert eye_at(Plant(skewed(level=0.100, cursor2=0.0)), CODES) == pytest.approx(2.0)
    assert eye_at(Plant(skewed(level=0.040, cursor2=0.0)), CODES) < 1.5


def test_zero_slice_delays_leave_the_logic_figures_as_before():
    # float.hex values from the logic bench's figures before slices carried
    # their own delays, on the tt case then stored as format 1
    from benches.logic import plant_optimum
    from pathlib import Path
    plant = Plant.load(Path(__file__).parent / "cases" / "logic" / "tt.json")
    codes = dict(CODES, pk_gain=3, lf_gain=8, ffe_pre=-3, ffe_post=2)
    assert float(eye_at(plant, codes)).hex() == "0x1.5000000000000p+0"
    assert [value.hex() for value in equalised_cursors(plant, codes)] == [
        "-0x1.0f089537c75acp-7", "0x1.9ddd758065a6dp-6"]
    assert [float(value).hex() for value in plant_optimum(plant, 3)] == [
        "0x1.f08ffc8b32164p+2", "0x1.59a9ce3b8ee01p-8"]


# ------------------------------------------------------------------------------
# Codes held
# ------------------------------------------------------------------------------

def test_codes_held_after_a_word():
    result = result_of(raw_result())
    assert set(held_after(result, 0)) >= {"pk_gain", "lf_gain", "level", "dfe_tap", "trim0"}
    assert held_after(result, 448) == []


# ------------------------------------------------------------------------------
# One case alone
# ------------------------------------------------------------------------------

def test_unknown_case_fails(tmp_path, monkeypatch, capsys):
    from benches import logic
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["--case", "no_such_case"]) == 1
    assert "no case named no_such_case" in capsys.readouterr().err


def test_register_writes_alone_pass(tmp_path, monkeypatch, capsys):
    from benches import logic
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["--case", "register_writes"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("register_writes") and " pass " in lines[0]
    assert "failures = 0" in lines and "cases = 1" in lines
