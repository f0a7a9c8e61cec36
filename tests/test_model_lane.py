# ==============================================================================
# test_model_lane.py : lane bench measurements
# ==============================================================================

import numpy as np
import pytest

from benches import lane
from model.pulse import TAIL_FLOOR, RecordTooShort, TailRefused, check_record, record_cursors


def test_noise_gain_of_a_flat_gain():
    freq = np.logspace(7, 10, 61)
    gain = np.full_like(freq, 2.0)
    density = np.full_like(freq, 1e-8)
    assert lane.noise_gain(freq, gain, freq, density) == pytest.approx(2.0)


def test_noise_gain_weights_by_the_output_noise():
    # Output noise only above 1 GHz, where the gain is 3: the ratio is 3.
    freq = np.logspace(7, 10, 301)
    gain = np.where(freq > 1e9, 3.0, 1.0)
    density = np.where(freq > 1.05e9, 1e-8, 0.0)
    assert lane.noise_gain(freq, gain, freq, density) == pytest.approx(3.0, rel=1e-3)


def test_noise_gain_interpolates_onto_the_noise_sweep():
    freq = np.logspace(7, 10, 61)
    noise_freq = freq * (1 + 1e-4)
    noise_freq[-1] = freq[-1]
    assert lane.noise_gain(freq, np.full(61, 1.5), noise_freq, np.full(61, 1e-8)) == pytest.approx(1.5)


def test_noise_gain_fails_on_bad_input():
    freq = np.logspace(7, 10, 61)
    with pytest.raises(lane.BenchError):
        lane.noise_gain(freq, np.zeros(61), freq, np.full(61, 1e-8))
    with pytest.raises(lane.BenchError):
        lane.noise_gain(freq, np.ones(61), freq * 10, np.full(61, 1e-8))


def waves_for(codes, vdd=0.7, middle=False):
    """Slice outputs holding each bit's thermometer code from its decision on."""
    count = len(codes)
    decide = lane.TX_DELAY + np.arange(count) * lane.UI
    time = np.arange(0, decide[-1] + 3 * lane.UI, 1e-12)
    q0 = np.zeros((time.size, 7))
    q1 = np.zeros((time.size, 7))
    for n, code in enumerate(codes):
        target = q0 if n % 2 == 0 else q1
        held = (time >= decide[n] + 40e-12)
        level = (np.arange(7) < code) * vdd
        if middle and n == 3:
            level = np.full(7, vdd / 2)
        target[held] = level
    return {"time": time, "q0": q0, "q1": q1, "bits": np.zeros(count, dtype=int)}, decide + 100e-12


def test_capture_reads_each_slice_at_its_retiming_instant():
    codes = [0, 7, 3, 4, 6, 1, 5, 2]
    waves, instants = waves_for(codes)
    samples = lane.capture(waves, instants, 0, 0.7)
    assert list(samples.sum(axis=1)) == codes
    assert list(samples[2]) == [1, 1, 1, 0, 0, 0, 0]


def test_capture_from_a_later_bit_reads_its_own_slice():
    codes = [0, 7, 3, 4, 6, 1, 5, 2]
    waves, instants = waves_for(codes)
    assert list(lane.capture(waves, instants[3:], 3, 0.7).sum(axis=1)) == codes[3:]


def test_capture_fails_on_an_output_between_levels():
    waves, instants = waves_for([0, 7, 3, 4, 6, 1], middle=True)
    with pytest.raises(lane.BenchError):
        lane.capture(waves, instants, 0, 0.7)


# ------------------------------------------------------------------------------
# Joined pulse records
# ------------------------------------------------------------------------------

def rows(times, offset):
    times = np.asarray(times, dtype=float)
    return np.column_stack([times, times * 1e12 + offset])


def test_join_takes_fine_rows_before_the_seam_and_coarse_rows_after():
    fine = rows(np.arange(0, 31) * 1e-12, 0.0)
    coarse = rows(np.arange(0, 101, 5) * 1e-12, 100.0)
    joined = lane.join_records(fine, coarse, 30e-12)
    assert np.allclose(joined[:, 0], np.r_[np.arange(0, 30), np.arange(30, 101, 5)] * 1e-12)
    assert np.all(joined[joined[:, 0] < 30e-12, 1] < 50)
    assert np.all(joined[joined[:, 0] >= 30e-12, 1] > 50)
    assert joined[30, 1] == pytest.approx(130.0)


def test_join_refuses_records_in_the_wrong_order():
    fine = rows(np.arange(0, 31) * 1e-12, 0.0)
    coarse = rows(np.arange(0, 101, 5) * 1e-12, 100.0)
    with pytest.raises(lane.BenchError):
        lane.join_records(coarse[:4], fine, 30e-12)
    with pytest.raises(lane.BenchError):
        lane.join_records(fine, coarse[:6], 30e-12)


def test_join_refuses_a_short_or_garbled_record():
    fine = rows(np.arange(0, 31) * 1e-12, 0.0)
    coarse = rows(np.arange(0, 101, 5) * 1e-12, 100.0)
    with pytest.raises(lane.BenchError):
        lane.join_records(fine[:20], coarse, 30e-12)
    with pytest.raises(lane.BenchError):
        lane.join_records(fine[:, :1], coarse, 30e-12)
    with pytest.raises(lane.BenchError):
        lane.join_records(fine[::-1], coarse, 30e-12)


# ------------------------------------------------------------------------------
# Nodesets from an operating point
# ------------------------------------------------------------------------------

def test_polarity_parts_drop_an_even_product_and_a_common_drift():
    grid = np.arange(400) * 1e-12
    linear = np.exp(-grid / 50e-12) - np.exp(-grid / 100e-12)
    product = 0.3 * linear ** 2 + 2e-6
    drift = 1e-6 * grid / grid[-1]
    rise = linear + product + drift
    fall = -linear + product + drift
    common, odd, even = lane.polarity_parts(grid, rise, grid[:300], fall[:300])
    assert common.size == 300
    assert np.allclose(odd, linear[:300], rtol=0, atol=1e-15)
    assert np.allclose(even, product[:300] + drift[:300], rtol=0, atol=1e-15)


def test_polarity_parts_refuse_other_time_axes():
    grid = np.arange(10) * 1e-12
    with pytest.raises(lane.BenchError):
        lane.polarity_parts(grid, np.zeros(10), grid + 1e-12, np.zeros(10))
    with pytest.raises(lane.BenchError):
        lane.polarity_parts(grid, np.zeros(9), grid, np.zeros(10))


def test_record_check_judges_the_odd_part_and_reports_the_even_one(tmp_path, monkeypatch):
    grid = np.arange(0, 125 * lane.UI, lane.TIME_STEP)
    lobe = np.exp(-0.5 * ((grid - 2e-9) / 30e-12) ** 2)
    after = grid > 2.1e-9
    tail = np.where(after, np.exp(-(grid - 2.1e-9) / (5 * lane.UI)), 0.0)
    phase = float(grid[np.argmax(lobe)])
    cursor_sum = lambda record: record_cursors(grid, record, phase, lane.UI).sum()
    linear = 1e-3 * (lobe - cursor_sum(lobe) / cursor_sum(tail) * tail)
    product = np.where(after, 2e-6, 0.0)

    # a slow even product of 2 uV: the rise alone is refused
    with pytest.raises((RecordTooShort, TailRefused)):
        check_record(grid, linear + product, phase, lane.UI, floor=TAIL_FLOOR * lane.SMALL_SCALE)

    def fake_pulse_run(codes, polarity, folder, standin, scale=1.0, tail=True, nodesets=""):
        assert scale == lane.SMALL_SCALE
        return grid, (linear if polarity else -linear) + product, 0.0

    monkeypatch.setattr(lane, "pulse_run", fake_pulse_run)
    total, last, even = lane.record_check(dict(lane.START), tmp_path, None)
    assert abs(total) < 1e-9 and abs(last) < 1e-9
    assert even == pytest.approx(cursor_sum(product))


def test_nodesets_take_node_voltages_and_leave_branches_out(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" adp  vdd#branch  xafe.vcm  n.xs0.xc3.nqp1#t\n"
                    " 0.479  -1.5e-3  0.61  0.2\n")
    assert lane.nodeset_lines(path).splitlines() == [".nodeset v(adp)=0.479",
                                                    ".nodeset v(xafe.vcm)=0.61"]


def test_nodesets_keep_each_value_with_its_own_node(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" b  a\n 0.2  0.7\n")
    assert lane.nodeset_lines(path).splitlines() == [".nodeset v(b)=0.2", ".nodeset v(a)=0.7"]


def test_nodesets_refuse_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(lane.BenchError):
        lane.nodeset_lines(tmp_path / "absent.txt")
    path = tmp_path / "op.txt"
    for text in (" adp  adn\n 0.479\n", " adp\n 0.479\n 0.480\n", " adp\n high\n",
                 " vdd#branch\n 1e-3\n"):
        path.write_text(text)
        with pytest.raises(lane.BenchError):
            lane.nodeset_lines(path)


def test_an_aborted_tail_runs_the_whole_record_at_the_pulse_step(tmp_path, monkeypatch):
    calls = []

    def fake_run(text, folder, name):
        control = text.split(".control")[1].splitlines()
        tran = next(line for line in control if line.startswith("tran "))
        calls.append((name, tran.split()[4]))
        if name.endswith("_tail") and float(tran.split()[4]) > 5e-12:
            raise lane.spice.SimulationError(f"{name}: timestep too small")
        times = np.arange(0, float(tran.split()[2]) + 1e-15, 5e-12)
        output = next(line for line in control if line.startswith("wrdata")).split()[1]
        np.savetxt(tmp_path / output, np.column_stack([times, np.zeros_like(times)]),
                   header="time v", comments="")
        return ""

    monkeypatch.setattr(lane.spice, "run", fake_run)
    lane.pulse_run(dict(lane.START), 1, tmp_path, None)
    assert calls == [("pulse_pk0_lf8_rise", "5e-12"), ("pulse_pk0_lf8_rise_tail", "1.5e-11"),
                     ("pulse_pk0_lf8_rise_tail", "1.2e-11"), ("pulse_pk0_lf8_rise_tail", "5e-12")]


def test_a_tail_at_the_second_step_is_joined(tmp_path, monkeypatch):
    def fake_run(text, folder, name):
        control = text.split(".control")[1].splitlines()
        tran = next(line for line in control if line.startswith("tran "))
        largest = float(tran.split()[4])
        if name.endswith("_tail") and largest > 12.5e-12:
            raise lane.spice.SimulationError(f"{name}: timestep too small")
        times = np.arange(0, float(tran.split()[2]) + 1e-15, 5e-12)
        level = 1.0 if name.endswith("_tail") else 0.0
        output = next(line for line in control if line.startswith("wrdata")).split()[1]
        np.savetxt(tmp_path / output, np.column_stack([times, np.full_like(times, level)]),
                   header="time v", comments="")
        return ""

    monkeypatch.setattr(lane.spice, "run", fake_run)
    grid, rise, _ = lane.pulse_run(dict(lane.START), 1, tmp_path, None)
    seam = lane.FINE_UI * lane.UI
    assert np.all(rise[grid < seam - 10e-12] == 0.0)
    assert np.all(rise[grid > seam + 5e-12] == 1.0)


# ------------------------------------------------------------------------------
# Fall pulses with the rise pulse's tail
# ------------------------------------------------------------------------------

def test_mirrored_tail_keeps_the_lobe_then_turns_the_rise_over():
    grid = np.arange(10) * 1e-12
    rise = np.arange(10, dtype=float) + 1.0
    fall = lane.mirrored_tail(grid, rise, grid[:4], np.array([-5.0, -6.0, -7.0, -8.0]))
    assert list(fall) == [-5.0, -6.0, -7.0, -8.0, -5.0, -6.0, -7.0, -8.0, -9.0, -10.0]
    assert list(rise) == list(np.arange(10, dtype=float) + 1.0)


def test_mirrored_tail_takes_a_whole_fall_record_as_it_is():
    grid = np.arange(10) * 1e-12
    fall = np.linspace(-1.0, 1.0, 10)
    assert np.array_equal(lane.mirrored_tail(grid, np.ones(10), grid, fall), fall)


def test_mirrored_tail_refuses_records_that_do_not_line_up():
    grid = np.arange(10) * 1e-12
    rise = np.ones(10)
    with pytest.raises(lane.BenchError):
        lane.mirrored_tail(grid, rise, grid[1:5], np.zeros(4))
    with pytest.raises(lane.BenchError):
        lane.mirrored_tail(grid[:5], rise[:5], grid[:5] * 2, np.zeros(5))
    with pytest.raises(lane.BenchError):
        lane.mirrored_tail(grid[:5], rise[:5], np.arange(6) * 1e-12, np.zeros(6))
    with pytest.raises(lane.BenchError):
        lane.mirrored_tail(grid, rise[:9], grid[:4], np.zeros(4))
    with pytest.raises(lane.BenchError):
        lane.mirrored_tail(grid, rise, grid[:0], np.zeros(0))


def test_a_fall_pulse_runs_its_lobe_alone_and_ends_as_the_negative_rise(tmp_path, monkeypatch):
    calls = []

    def fake_run(text, folder, name):
        control = text.split(".control")[1].splitlines()
        tran = next(line for line in control if line.startswith("tran "))
        calls.append((name, ".nodeset v(adp)=0.479" in text))
        times = np.arange(0, float(tran.split()[2]) + 1e-15, 5e-12)
        start = lane.TX_DELAY + lane.PULSE_LEAD * lane.UI
        # the tail run decays with 10 ns, so that the pulse carries its remainder
        if "fall" in name:
            level = np.full_like(times, -3.0)
        elif name.endswith("_tail"):
            level = 2.0 * np.exp(-(times - start) / 10e-9)
        else:
            level = np.full_like(times, 1.0)
        values = np.where(times > start, level, 0.0)
        output = next(line for line in control if line.startswith("wrdata")).split()[1]
        np.savetxt(tmp_path / output, np.column_stack([times, values]),
                   header="time v", comments="")
        return ""

    monkeypatch.setattr(lane.spice, "run", fake_run)
    pulse, = lane.simulate_pulses([dict(lane.START)], tmp_path, None,
                                  nodesets=".nodeset v(adp)=0.479\n")
    assert sorted(calls) == [("pulse_pk0_lf8_fall", True), ("pulse_pk0_lf8_rise", True),
                             ("pulse_pk0_lf8_rise_tail", True)]
    seam = lane.FINE_UI * lane.UI
    lobe = (pulse.time > 10e-12) & (pulse.time < seam - 10e-12)
    tail = pulse.time > seam + 10e-12
    decay = 2.0 * np.exp(-pulse.time[tail] / 10e-9)
    assert np.all(pulse.rise[lobe] == 1.0) and np.allclose(pulse.rise[tail], decay, rtol=1e-3)
    assert np.all(pulse.fall[lobe] == -3.0) and np.array_equal(pulse.fall[tail], -pulse.rise[tail])
    rise_term, fall_term = pulse.remainder
    assert rise_term.tau == pytest.approx(10e-9, rel=1e-3)
    assert rise_term.rise == pytest.approx(2.0 * np.exp(-pulse.time[-1] / 10e-9), rel=1e-3)
    assert fall_term.fall == pytest.approx(-rise_term.rise, rel=1e-6)


# ------------------------------------------------------------------------------
# Each slice's own instant in the plant
# ------------------------------------------------------------------------------

def skewed_library():
    """Affine pulses at codes (0, 8) whose cursors all change with the instant."""
    from model.pulse import AffinePulses, Pulse
    time = np.arange(0, 3e-9, 1e-12)
    shape = lambda centre, width: np.clip(1 - np.abs(time - centre) / width, 0, None)
    rise = 0.12 * shape(1e-9, 1.5 * lane.UI) - 0.05 * shape(1.14e-9, 2 * lane.UI)
    pulse = lambda scale: Pulse(time, scale * rise, -0.8 * scale * rise, 0.003, lane.UI)
    return AffinePulses(pulse(1.0), (0, 8), pulse(0.05), pulse(-0.02))


def skewed_plant(slice_delay):
    from model.link import Impairments
    from model.plant import Plant
    from tests.test_plant import table
    return Plant(lane.plant_dict(skewed_library(), 1e-9, Impairments(0.0, 0.0), 0.004,
                                 table()["comparators"], "test: skewed slices", slice_delay))


@pytest.mark.parametrize("skew", [6e-12, -25e-12])
def test_plant_skewed_on_slice_1_samples_the_odd_samples_at_phase_plus_skew(skew):
    from model.plant import PlantRun
    runs = [PlantRun(skewed_plant(delay), seed=1)
            for delay in ((0.0, skew), (0.0, 0.0), (skew, skew))]
    for first in range(0, 160, 16):
        (signal, slope), at_phase, at_skew = (run.data(3, 5, first) for run in runs)
        assert signal[0::2] == pytest.approx(at_phase[0][0::2], abs=1e-12)
        assert signal[1::2] == pytest.approx(at_skew[0][1::2], abs=1e-12)
        assert slope[1::2] == pytest.approx(at_skew[1][1::2], rel=1e-9, abs=1e-3)
        assert not np.allclose(signal[1::2], at_phase[0][1::2], atol=1e-6)


def test_plant_writes_each_slices_cursors_and_delay():
    library = skewed_library()
    plant = skewed_plant((0.0, 6e-12))
    assert plant.slice_delay.tolist() == [0.0, 6e-12]
    assert plant.to_dict()["format"] == "noachian-rx plant 2"
    early, late = plant.cursors(0, 8)
    assert np.array_equal(early["one"], library.base.cursors(1e-9)["one"])
    assert np.array_equal(late["zero"], library.base.cursors(1e-9 + 6e-12)["zero"])
    shared = skewed_plant((0.0, 0.0)).to_dict()
    assert shared["slice_delay_s"] == [0.0, 0.0]
    assert np.ndim(shared["cursors"]["one"]) == 1


@pytest.mark.parametrize("values", [[0.0], [0.0, 0.0, 0.0], [0.0, lane.UI], [float("inf"), 0.0]])
def test_slice_delays_outside_one_ui_stop_the_bench(values):
    with pytest.raises(lane.BenchError, match="slice delays"):
        lane.checked_slice_delays(values)


def test_slice_delays_pass_two_values_within_a_unit_interval():
    assert lane.checked_slice_delays([1e-12, -2e-12]) == [1e-12, -2e-12]
