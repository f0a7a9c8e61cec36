# ==============================================================================
# test_loop_api.py : loop runner, its result and the training plot
# ==============================================================================

import json

import numpy as np
import pytest

from model import rtl_loop
from model.plant import LEAD, PlantRun, Plant
from model.plot_training import columns, main as plot_main, plot
from tb.loop_test import run_errors, signed, trims_of, word_value
from tests.test_plant import table

TRACE_COLUMNS = (["word", "state", "pk_gain", "lf_corner", "lf_gain", "offset", "level", "dfe_tap",
                  "ffe_pre", "ffe_post", "cal_en", "zero_en"] + [f"trim{k}" for k in range(14)])


def raw_result(**changes):
    """A result file as the cocotb test writes it."""
    registers = {name: 0 for name in ("control", "status", "train_words", "trim_fail_mask",
                                      "pk_gain", "lf_corner", "lf_gain", "lf_start", "offset",
                                      "level", "dfe_tap", "ffe_pre", "ffe_post",
                                      "prbs_errors_low", "prbs_errors_high", "prbs_bits_low",
                                      "prbs_bits_high", "prbs_lock")}
    registers.update({f"trim{k}": 32 for k in range(14)})
    registers.update(status=0x24, train_words=7300, level=58, dfe_tap=-55)
    trace = [[64 * n, 1 if n < 4 else 4, min(n, 3), 2, 8 + min(n, 1), 32, 40 + n, -40 - n, 0, 0,
              0, 0] + [30 + n % 3] * 14 for n in range(8)]
    raw = {"complete": True, "end": "run_words", "words": 512, "entered_run": 256,
           "entered_fail": None, "registers": registers, "trace_columns": TRACE_COLUMNS,
           "trace": trace, "events": [[1, "pk_gain", 0], [300, "pk_gain", 2], [400, "pk_gain", 3]],
           "reads": [], "run_errors": 0, "run_bits": 4000, "cpu_s": 1.0,
           "ports": {"pk_gain": 3, "lf_corner": 2, "lf_gain": 9, "offset": 31, "cal_en": 0,
                     "zero_en": 0, "trained": 1, "failed": 0, "trim": [32] * 14}}
    raw.update(changes)
    return raw


# ------------------------------------------------------------------------------
# Result
# ------------------------------------------------------------------------------

def test_result_takes_codes_from_ports_and_registers():
    result = rtl_loop.result_of(raw_result())
    assert result.codes["lf_gain"] == 9 and result.codes["offset"] == 31
    assert result.codes["level"] == 58 and result.codes["dfe_tap"] == -55
    assert result.train_words == 7300
    assert result.trace[5]["lf_gain"] == 9 and result.trace[2]["trim13"] == 32


def test_status_fields():
    flags = {"gain_short": 0, "no_signal": 0, "eye_lost": 0}
    assert rtl_loop.status_fields(0x24) == dict(flags, state="run", trim_fail=0, offset_fail=0,
                                                adapt_fail=1, write_error=0)
    assert rtl_loop.status_fields(0x4D) == dict(flags, state="fail", trim_fail=1, offset_fail=0,
                                                adapt_fail=0, write_error=1)
    assert rtl_loop.status_fields(0x385) == {"state": "fail", "trim_fail": 0, "offset_fail": 0,
                                             "adapt_fail": 0, "write_error": 0, "gain_short": 1,
                                             "no_signal": 1, "eye_lost": 1}


def test_codes_visited_from_a_word():
    result = rtl_loop.result_of(raw_result())
    assert result.visited("pk_gain") == [(1, 0), (300, 2), (400, 3)]
    assert result.visited("pk_gain", since=350) == [(350, 2), (400, 3)]


def test_register_left_unread_fails():
    raw = raw_result()
    raw["registers"]["level"] = None
    with pytest.raises(rtl_loop.LoopError, match="level"):
        rtl_loop.result_of(raw)


def test_job_carries_each_slices_delay_and_cursors():
    from tests.test_plant import skewed
    plant = Plant(skewed())
    for given in (plant, skewed()):
        written = json.loads(json.dumps(rtl_loop.plant_table(given)))
        assert written["slice_delay_s"] == [0.0, 2e-12]
        assert written["cursors"]["one"] == [[0.05, -0.05], [0.07, -0.05]]
        assert Plant(written).to_dict() == plant.to_dict()


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(rtl_loop, "SIMULATOR", tmp_path / "absent")
    with pytest.raises(rtl_loop.LoopError, match="not built"):
        rtl_loop.run({"plants": {"a": table()}, "plant": "a", "seed": 1, "max_words": 10},
                     tmp_path / "run")


# ------------------------------------------------------------------------------
# Helpers of the cocotb test
# ------------------------------------------------------------------------------

def test_word_packing():
    thermometer = np.zeros((16, 7), dtype=np.uint8)
    thermometer[0, 0] = 1
    thermometer[1, 6] = 1
    thermometer[15, 6] = 1
    assert word_value(thermometer) == (1 << 0) | (1 << 13) | (1 << 111)


def test_register_fields():
    assert signed(0x16, 0xFF80) == -128 and signed(0x16, 0x007F) == 127
    assert signed(0x17, 0xFFE0) == -32 and signed(0x18, 0x001F) == 31
    assert signed(0x15, 0x0040) == 64
    assert trims_of(sum(code << (6 * k) for k, code in enumerate(range(14)))) == list(range(14))


def test_run_errors_after_alignment():
    run = PlantRun(Plant(table()), seed=1)
    for _ in range(400):
        run.word(2, 8, 32, [32] * 14)
    words, lag = 400, 37
    received = np.concatenate([np.zeros(lag, np.uint8), run.sent])[:16 * words].copy()
    flipped = [3000, 4100, 5999]
    received[flipped] ^= 1
    decisions = np.packbits(received.reshape(-1, 16)[:, ::-1], axis=1, bitorder="big")
    decisions = decisions.view(">u2").reshape(-1)
    figures = run_errors(run, decisions, entered_run=100, final_word=words)
    assert figures["lag"] == lag
    assert figures["run_errors"] == len(flipped)
    assert figures["run_bits"] == 16 * (words - 116) - 256


def test_run_errors_without_run():
    run = PlantRun(Plant(table()), seed=1)
    assert run_errors(run, np.zeros(10, np.uint16), None, 10)["run_errors"] is None


# ------------------------------------------------------------------------------
# Training plot
# ------------------------------------------------------------------------------

def test_plot_columns_and_file(tmp_path):
    result = rtl_loop.result_of(raw_result())
    table_of = columns(result.trace)
    assert list(table_of["lf_gain"]) == [8, 9, 9, 9, 9, 9, 9, 9]
    assert table_of["trim"].shape == (8, 14) and table_of["trim"][4, 0] == 31
    plot(result.trace, tmp_path / "training.png")
    assert (tmp_path / "training.png").read_bytes()[:4] == b"\x89PNG"


def test_plot_command_takes_both_files(tmp_path):
    result_file = tmp_path / "result.json"
    result_file.write_text(json.dumps(raw_result()))
    assert plot_main([str(result_file), str(tmp_path / "a.png")]) == 0
    trace_file = tmp_path / "training.json"
    trace = rtl_loop.result_of(raw_result()).trace
    trace_file.write_text(json.dumps({"corner": "tt", "codes": {}, "trace": trace}))
    assert plot_main([str(trace_file), str(tmp_path / "b.png")]) == 0
    assert (tmp_path / "b.png").read_bytes()[:4] == b"\x89PNG"


def test_plot_of_a_garbled_trace_fails():
    result = rtl_loop.result_of(raw_result())
    del result.trace[3]["offset"]
    with pytest.raises(ValueError, match="offset"):
        columns(result.trace)
    with pytest.raises(ValueError):
        columns([])


def test_plot_command_fails_on_a_missing_file(tmp_path):
    assert plot_main([str(tmp_path / "absent.json"), str(tmp_path / "out.png")]) == 1
    broken = tmp_path / "result.json"
    broken.write_text(json.dumps({"complete": True}))
    assert plot_main([str(broken), str(tmp_path / "out.png")]) == 1
