# ==============================================================================
# test_model_bits.py : bit alignment, error count and capture file
# ==============================================================================

import numpy as np
import pytest

from model.bits import align, read_capture, write_capture
from model.prbs import prbs7


def test_align_finds_a_known_lag():
    sent = prbs7(220)
    received = np.concatenate([np.zeros(5, dtype=np.uint8), sent])[:200]
    assert align(sent, received, (40, 167), max_lag=20) == (5, 0, 127)


def test_align_finds_a_negative_lag():
    sent = prbs7(220)
    received = sent[3:]
    assert align(sent, received, (40, 167), max_lag=20) == (-3, 0, 127)


def test_align_counts_a_planted_error():
    sent = prbs7(220)
    received = sent.copy()
    received[100] ^= 1
    received[10] ^= 1      # outside the window
    assert align(sent, received, (40, 167), max_lag=8) == (0, 1, 127)


def test_align_accepts_the_harness_string():
    sent = prbs7(200)
    text = "".join(str(b) for b in sent)
    assert align(sent, text, (20, 147), max_lag=4)[:2] == (0, 0)


def test_align_fails_on_too_short_input():
    sent = prbs7(220)
    with pytest.raises(ValueError):
        align(sent, sent[:100], (40, 167), max_lag=8)
    with pytest.raises(ValueError):
        align(sent, sent, (40, 50), max_lag=8)


def test_align_fails_on_garbled_input():
    sent = prbs7(220)
    with pytest.raises(ValueError):
        align(sent, "0101x" * 50, (40, 167), max_lag=8)
    with pytest.raises(ValueError):
        align(sent, "", (40, 167), max_lag=8)
    inverted = 1 - sent
    with pytest.raises(ValueError):
        align(sent, inverted, (40, 167), max_lag=8)


def test_capture_round_trip(tmp_path):
    rng = np.random.default_rng(3)
    codes = rng.integers(0, 8, size=16)
    samples = (np.arange(7)[None, :] < codes[:, None]).astype(np.uint8)
    path = tmp_path / "capture.txt"
    write_capture(path, samples[0::2], samples[1::2], comments=["test"])
    lines = path.read_text().splitlines()
    assert lines[0] == "# test"
    first = "".join(str(b) for b in samples[0][::-1]) + " " + "".join(str(b) for b in samples[1][::-1])
    assert lines[1] == first
    assert np.array_equal(read_capture(path), samples)


def test_capture_q6_is_the_first_character(tmp_path):
    only_q0 = np.array([[1, 0, 0, 0, 0, 0, 0]])
    path = tmp_path / "capture.txt"
    write_capture(path, only_q0, only_q0)
    assert path.read_text().strip() == "0000001 0000001"


def test_capture_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("0001111 000111\n")
    with pytest.raises(ValueError):
        read_capture(path)
    path.write_text("# only a comment\n")
    with pytest.raises(ValueError):
        read_capture(path)
