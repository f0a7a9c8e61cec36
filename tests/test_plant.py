# ==============================================================================
# test_plant.py : analog lane as the logic sees it
# ==============================================================================

import copy
import json

import numpy as np
import pytest

from model.plant import FORMAT, LEAD, Plant, PlantError, PlantRun

NOMINAL = [(k - 3) * 0.040 for k in range(7)]
MIDDLE  = [32] * 14


def table(**changes):
    """A clean dicode plant: v = offset + 0.1 (s[n] - s[n-1]) / 2 at the anchor codes."""
    plant = {
        "format":        FORMAT,
        "source":        "test: clean dicode",
        "ui_s":          125e-12,
        "phase_s":       1.795e-9,
        "slice_delay_s": [0.0, 0.0],
        "noise_v":       0.0,
        "jitter_s":      0.0,
        "cursors": {
            "pk_gain": 2, "lf_gain": 8, "index": [0, 1],
            "one": [0.05, -0.05], "zero": [-0.05, 0.05],
            "one_slope": [0.0, 0.0], "zero_slope": [0.0, 0.0],
            "per_pk_gain": {"one": [0.01, 0.002], "zero": [-0.01, -0.002],
                            "one_slope": [0.0, 0.0], "zero_slope": [0.0, 0.0]},
            "per_lf_gain": {"one": [0.0005, -0.003], "zero": [-0.0007, 0.004],
                            "one_slope": [0.0, 0.0], "zero_slope": [0.0, 0.0]},
        },
        "offset": {"volts": 0.005, "offset_code": 32, "lf_gain": 8,
                   "per_offset_code": 0.005, "per_lf_gain": 0.0},
        "comparators": {
            "taps": NOMINAL,
            "thresholds": NOMINAL + NOMINAL,
            "code": 32,
            "transfer": [0.003 * (t - 32) for t in range(64)],
            "mission_error": [0.0] * 14,
        },
    }
    for path, value in changes.items():
        place = plant
        keys = path.split("__")
        for key in keys[:-1]:
            place = place[key]
        place[keys[-1]] = value
    return plant


def per_slice(table, delays):
    """The table with every cursor array as two equal lists, one a slice, at
    the slices' delays; the callers then set slice 1's own cursors."""
    table["slice_delay_s"] = list(delays)
    cursors = table["cursors"]
    for place in (cursors, cursors["per_pk_gain"], cursors["per_lf_gain"]):
        for name in ("one", "zero", "one_slope", "zero_slope"):
            place[name] = [list(place[name]), list(place[name])]
    return table


def thermometer(voltage, thresholds):
    return np.array([[int(v > t) for t in thresholds] for v in voltage], dtype=np.uint8)


# ------------------------------------------------------------------------------
# Cursors and offset at the codes
# ------------------------------------------------------------------------------

def test_cursors_above_and_below_the_anchor():
    plant = Plant(table())
    for above in plant.cursors(pk_gain=4, lf_gain=5):
        assert above["one"] == pytest.approx([0.05 + 2 * 0.01 - 3 * 0.0005,
                                              -0.05 + 2 * 0.002 + 3 * 0.003])
        assert above["zero"] == pytest.approx([-0.05 - 2 * 0.01 + 3 * 0.0007,
                                               0.05 - 2 * 0.002 - 3 * 0.004])
    for below in plant.cursors(pk_gain=0, lf_gain=11):
        assert below["one"] == pytest.approx([0.05 - 2 * 0.01 + 3 * 0.0005,
                                              -0.05 - 2 * 0.002 - 3 * 0.003])
        assert below["zero"] == pytest.approx([-0.05 + 2 * 0.01 - 3 * 0.0007,
                                               0.05 + 2 * 0.002 + 3 * 0.004])


def test_offset_follows_both_codes():
    plant = Plant(table(offset__per_lf_gain=-0.002))
    assert plant.offset(34, 8) == pytest.approx(0.015)
    assert plant.offset(32, 11) == pytest.approx(-0.001)
    assert plant.offset(30, 5) == pytest.approx(0.001)


def test_code_outside_its_range_fails():
    plant = Plant(table())
    with pytest.raises(PlantError):
        plant.cursors(8, 8)
    with pytest.raises(PlantError):
        plant.offset(64, 8)


# ------------------------------------------------------------------------------
# Words in the three modes
# ------------------------------------------------------------------------------

def test_mission_word_of_a_clean_dicode():
    # Comparator 3 of slice 1 sits 10 mV high, so a swapped slice fails
    thresholds = NOMINAL + NOMINAL[:3] + [0.010] + NOMINAL[4:]
    run = PlantRun(Plant(table(comparators__thresholds=thresholds)), seed=1)
    words = np.concatenate([run.word(2, 8, 32, MIDDLE) for _ in range(16)])
    bits = run.bits[LEAD - 1:LEAD + 256].astype(int)
    step = bits[1:] - bits[:-1]

    # levels -95, +5 and +105 mV against thresholds -120 .. +120 mV
    expected = {(-1, 0): [1, 0, 0, 0, 0, 0, 0], (0, 0): [1, 1, 1, 1, 0, 0, 0],
                (1, 0):  [1, 1, 1, 1, 1, 1, 0], (-1, 1): [1, 0, 0, 0, 0, 0, 0],
                (0, 1):  [1, 1, 1, 0, 0, 0, 0], (1, 1):  [1, 1, 1, 1, 1, 1, 0]}
    for n in range(256):
        assert list(words[n]) == expected[(step[n], n % 2)], n
    assert {(step[n], n % 2) for n in range(256)} == set(expected)


def test_mission_error_moves_the_mission_threshold():
    errors = [0.0] * 14
    errors[3] = 0.008
    run = PlantRun(Plant(table(comparators__mission_error=errors)), seed=1)
    words = np.concatenate([run.word(2, 8, 32, MIDDLE) for _ in range(8)])
    bits = run.sent.astype(int)
    previous = np.concatenate([[run.bits[LEAD - 1]], bits[:-1]])
    zero_level = bits == previous
    even = np.arange(len(bits)) % 2 == 0
    assert not words[zero_level & even, 3].any()
    assert words[zero_level & ~even, 3].all()


def test_cal_toggles_where_the_transfer_crosses_the_tap():
    # comparator 2 of slice 1 sits 10.5 mV above its tap at code 32
    thresholds = NOMINAL + NOMINAL
    thresholds[9] += 0.0105
    errors = [0.0] * 14
    errors[9] = -0.05
    plant = Plant(table(comparators__thresholds=thresholds, comparators__mission_error=errors))
    run = PlantRun(plant, seed=1)
    decided = []
    for trim in range(64):
        word = run.word(2, 8, 32, [trim] * 14, cal_en=1)
        decided.append(int(word[1, 2]))
        assert (word[1::2, 2] == word[1, 2]).all()
    assert decided == [1] * 29 + [0] * 35


def test_zero_mode_holds_the_data_off():
    plant = Plant(table(cursors__one=[0.5, -0.5], cursors__zero=[-0.5, 0.5],
                        offset__volts=0.002))
    run = PlantRun(plant, seed=1)
    for offset in range(25, 40):
        word = run.word(2, 8, offset, MIDDLE, zero_en=1)
        assert (word[:, 3] == int(offset >= 32)).all()
        assert not word[:, 4].any() and word[:, 2].all()


def test_noise_repeats_with_its_seed():
    plant = Plant(table(noise_v=0.02, jitter_s=2.5e-12))
    first, second = PlantRun(plant, seed=7), PlantRun(plant, seed=7)
    for _ in range(5):
        assert (first.word(2, 8, 32, MIDDLE) == second.word(2, 8, 32, MIDDLE)).all()
    third = PlantRun(plant, seed=8)
    assert any((first.word(2, 8, 32, MIDDLE) != third.word(2, 8, 32, MIDDLE)).any()
               for _ in range(5))


def test_swap_keeps_the_data_running():
    run = PlantRun(Plant(table()), seed=1)
    run.word(2, 8, 32, MIDDLE)
    run.swap(Plant(table(offset__volts=0.3)))
    assert run.word(2, 8, 32, MIDDLE)[:, :6].all()
    assert len(run.sent) == 32


# ------------------------------------------------------------------------------
# JSON
# ------------------------------------------------------------------------------

def test_json_round_trip(tmp_path):
    plant = Plant(table(noise_v=0.0025, comparators__mission_error=[0.001 * k for k in range(14)]))
    path = tmp_path / "plant.json"
    plant.save(path)
    again = Plant.load(path)
    assert again.to_dict() == plant.to_dict()
    assert json.loads(path.read_text()) == table(
        noise_v=0.0025, comparators__mission_error=[0.001 * k for k in range(14)])


def test_missing_key_fails():
    broken = table()
    del broken["offset"]["per_lf_gain"]
    with pytest.raises(PlantError, match="per_lf_gain"):
        Plant(broken)


def test_wrong_array_length_fails():
    with pytest.raises(PlantError, match="transfer"):
        Plant(table(comparators__transfer=[0.0] * 63))
    with pytest.raises(PlantError, match="one_slope"):
        Plant(table(cursors__per_lf_gain__one_slope=[0.0]))


def test_wrong_format_line_fails():
    with pytest.raises(PlantError, match="format"):
        Plant(table(format="noachian-rx plant 1"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "plant.json"
    path.write_text('{"format": "noachian-rx plant 2", ')
    with pytest.raises(PlantError):
        Plant.load(path)
    broken = copy.deepcopy(table())
    broken["cursors"]["index"] = [0, 2]
    with pytest.raises(PlantError, match="index"):
        Plant(broken)


# ------------------------------------------------------------------------------
# One transfer for each comparator
# ------------------------------------------------------------------------------

def own_transfers():
    """Comparator j steps 0.003 + 0.0001 j a code, and comparator 9 falls by 0.004 at code 40."""
    rows = [[(0.003 + 0.0001 * j) * (t - 32) for t in range(64)] for j in range(14)]
    rows[9] = [value - (0.004 if t >= 40 else 0.0) for t, value in enumerate(rows[9])]
    return rows


def test_each_comparator_follows_its_own_transfer():
    plant = Plant(table(comparators__transfer=own_transfers()))
    trims = [32 + j for j in range(14)]
    thresholds = plant.comparator_thresholds(trims, mission=False)
    expected = np.array(NOMINAL + NOMINAL) + np.array(
        [(0.003 + 0.0001 * j) * j for j in range(14)])
    expected[9] -= 0.004
    assert thresholds == pytest.approx(expected, abs=1e-12)

    # swapping two comparators' rows moves both thresholds
    swapped = own_transfers()
    swapped[2], swapped[12] = swapped[12], swapped[2]
    moved = Plant(table(comparators__transfer=swapped)).comparator_thresholds(trims, mission=False)
    assert moved[2] != pytest.approx(thresholds[2])
    assert moved[12] != pytest.approx(thresholds[12])


def test_shared_and_own_transfers_agree_when_equal():
    shared = Plant(table())
    own = Plant(table(comparators__transfer=[[0.003 * (t - 32) for t in range(64)]] * 14))
    trims = [5, 63, 0, 31, 32, 33, 17, 48, 2, 61, 40, 9, 26, 55]
    assert own.comparator_thresholds(trims) == pytest.approx(shared.comparator_thresholds(trims))


def test_cal_follows_a_comparators_own_transfer():
    # comparator 9 sits 10.5 mV above its tap at code 32 and alone steps 6 mV a
    # code, so it crosses at code 30, where the shared step would cross at 28
    thresholds = NOMINAL + NOMINAL
    thresholds[9] += 0.0105
    rows = [[0.003 * (t - 32) for t in range(64)] for _ in range(14)]
    rows[9] = [0.006 * (t - 32) for t in range(64)]
    run = PlantRun(Plant(table(comparators__transfer=rows, comparators__thresholds=thresholds)),
                   seed=1)
    decided = [int(run.word(2, 8, 32, [trim] * 14, cal_en=1)[1, 2]) for trim in range(64)]
    assert decided == [1] * 31 + [0] * 33


def test_transfer_shape_round_trips(tmp_path):
    for transfer in ([0.003 * (t - 32) for t in range(64)], own_transfers()):
        plant = Plant(table(comparators__transfer=transfer))
        path = tmp_path / "plant.json"
        plant.save(path)
        assert np.allclose(json.loads(path.read_text())["comparators"]["transfer"], transfer)
        assert np.array_equal(Plant.load(path).transfer, plant.transfer)


@pytest.mark.parametrize("transfer", [
    [[0.0] * 64] * 13,
    [[0.0] * 64] * 13 + [[0.0] * 63],
    [[0.0] * 64] * 13 + [0.0],
    [[0.0] * 64] * 13 + [["a"] * 64],
    [[0.0] * 64] * 13 + [[float("nan")] * 64],
    [],
    "flat",
])
def test_garbled_transfer_table_fails(transfer):
    with pytest.raises(PlantError, match="transfer"):
        Plant(table(comparators__transfer=transfer))


def test_stored_logic_plants_still_load():
    from pathlib import Path
    stored = sorted(Path(__file__).parent.glob("cases/logic/*.json"))
    assert stored
    for path in stored:
        plant = Plant.load(path)
        assert plant.transfer.shape == (14, 64)
        assert np.allclose(json.loads(path.read_text())["comparators"]["transfer"],
                           plant.to_dict()["comparators"]["transfer"])


# ------------------------------------------------------------------------------
# Each slice's own sampling instant
# ------------------------------------------------------------------------------

def skewed(delay=2e-12, main=0.07):
    """The clean dicode with slice 1 sampling delay late, its main swing 2 main."""
    plant = table(slice_delay_s=[0.0, delay])
    cursors = plant["cursors"]
    for place in (cursors, cursors["per_pk_gain"], cursors["per_lf_gain"]):
        for name in ("one", "zero", "one_slope", "zero_slope"):
            place[name] = [list(place[name]), list(place[name])]
    cursors["one"][1] = [main, -0.05]
    cursors["zero"][1] = [-main, 0.05]
    return plant


def test_each_slice_samples_with_its_own_cursors():
    run = PlantRun(Plant(skewed(main=0.07)), seed=1)
    signal = np.concatenate([run.data(2, 8, 16 * word)[0] for word in range(16)])
    bits = run.bits[LEAD - 1:LEAD + 256].astype(float)
    now, before = bits[1:], bits[:-1]
    main = np.where(np.arange(256) % 2 == 0, 0.05, 0.07)
    assert np.allclose(signal, main * (2 * now - 1) - 0.05 * (2 * before - 1), atol=1e-12)


def test_each_slice_decides_with_its_own_cursors():
    # a 1 after a 0 reaches 105 mV in slice 0 and 75 mV in slice 1, whose main
    # swing is 2 x 0.02 V, under comparator 5's 80 mV
    run = PlantRun(Plant(skewed(main=0.02)), seed=1)
    words = np.concatenate([run.word(2, 8, 32, MIDDLE) for _ in range(16)])
    bits = run.bits[LEAD - 1:LEAD + 256].astype(int)
    rising = (bits[1:] == 1) & (bits[:-1] == 0)
    odd = np.arange(256) % 2 == 1
    assert words[rising & ~odd, 5].all()
    assert not words[rising & odd, 5].any() and words[rising & odd, 4].all()


def test_skewed_plant_round_trips_with_a_list_for_each_slice(tmp_path):
    plant = Plant(skewed())
    path = tmp_path / "plant.json"
    plant.save(path)
    written = json.loads(path.read_text())
    assert written["slice_delay_s"] == [0.0, 2e-12]
    assert written["cursors"]["one"] == [[0.05, -0.05], [0.07, -0.05]]
    assert written["cursors"]["per_pk_gain"]["one"] == [[0.01, 0.002], [0.01, 0.002]]
    assert Plant.load(path).to_dict() == plant.to_dict()


def test_slices_sampling_together_share_one_list():
    plant = table(slice_delay_s=[1e-12, 1e-12])
    plant["cursors"]["one"] = [[0.05, -0.05], [0.05, -0.05]]
    written = Plant(plant).to_dict()
    assert written["cursors"]["one"] == [0.05, -0.05]
    assert written["slice_delay_s"] == [1e-12, 1e-12]


def test_skewed_slices_sharing_one_list_fail():
    with pytest.raises(PlantError, match="own list"):
        Plant(table(slice_delay_s=[0.0, 2e-12]))
    broken = skewed()
    broken["cursors"]["per_lf_gain"]["zero_slope"] = [0.0, 0.0]
    with pytest.raises(PlantError, match="per_lf_gain.zero_slope"):
        Plant(broken)


@pytest.mark.parametrize("delay", [[0.0], [0.0, 0.0, 0.0], [0.0, 125e-12], [-130e-12, 0.0],
                                   [float("nan"), 0.0], [0.0, "late"], 0.0])
def test_garbled_slice_delay_fails(delay):
    with pytest.raises(PlantError, match="slice_delay_s"):
        Plant(table(slice_delay_s=delay))


def test_plant_without_slice_delays_fails():
    broken = table()
    del broken["slice_delay_s"]
    with pytest.raises(PlantError, match="slice_delay_s"):
        Plant(broken)


def test_scaled_skewed_plant_keeps_a_list_for_each_slice():
    silent = Plant(skewed()).scaled(0.0)
    assert silent.to_dict()["cursors"]["one"] == [[0.0, 0.0], [0.0, 0.0]]
    assert Plant(silent.to_dict()).slice_delay.tolist() == [0.0, 2e-12]


def test_zero_slice_delays_leave_the_stored_plant_words_as_before():
    # Digest and count of these words from the plant before slices carried
    # their own delays, on the tt case then stored as format 1
    from hashlib import sha256
    from pathlib import Path
    plant = Plant.load(Path(__file__).parent / "cases" / "logic" / "tt.json")
    assert plant.slice_delay.tolist() == [0.0, 0.0]
    run = PlantRun(plant, seed=3)
    words = np.concatenate([run.word(3, 8, 32, [30] * 14) for _ in range(64)]
                           + [run.word(5, 11, 33, [34] * 14) for _ in range(64)])
    digest = sha256(np.ascontiguousarray(words, dtype=float).tobytes()).hexdigest()[:16]
    assert (digest, int(words.sum())) == ("9bbd2bd1f6238b42", 7500)


# ------------------------------------------------------------------------------
# Scaled plants, PRBS7 data and jumps
# ------------------------------------------------------------------------------

def test_scaled_plant_scales_every_cursor_and_its_change_per_code():
    plant = Plant(table())
    half = plant.scaled(0.5)
    for pk_gain, lf_gain in ((0, 0), (2, 8), (7, 15)):
        for name in ("one", "zero", "one_slope", "zero_slope"):
            for side in (0, 1):
                assert np.allclose(half.cursors(pk_gain, lf_gain)[side][name],
                                   0.5 * plant.cursors(pk_gain, lf_gain)[side][name])
    assert half.offset(40, 3) == plant.offset(40, 3)
    assert "times 0.5" in half.source


def test_silent_plant_sends_no_data():
    run = PlantRun(Plant(table()).scaled(0.0), seed=1)
    words = np.concatenate([run.word(2, 8, 32, MIDDLE) for _ in range(8)])
    assert words[:, 0].all() and not words[:, 4:].any()


def test_prbs7_data_and_a_jump():
    run = PlantRun(Plant(table()), seed=1, pattern="prbs7")
    assert list(run.bits[:127]) == list(run.bits[127:254])
    first = run.word(2, 8, 32, MIDDLE)
    run.jump(5)
    second = run.word(2, 8, 32, MIDDLE)
    again = PlantRun(Plant(table()), seed=1, pattern="prbs7")
    again.word(2, 8, 32, MIDDLE)
    again.samples += 5
    assert (second == again.word(2, 8, 32, MIDDLE)).all()
    assert first.shape == second.shape


def test_unknown_pattern_is_refused():
    with pytest.raises(PlantError):
        PlantRun(Plant(table()), seed=1, pattern="prbs9")
