# ==============================================================================
# test_rtl_harness.py : Verilated datapath against the DSP equations
# ==============================================================================

import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import dsp
from model.bits import write_capture
from model.prbs import prbs7

ROOT       = Path(__file__).resolve().parents[1]
HARNESS    = ROOT / "build" / "rtl" / "lane_harness"
THRESHOLDS = (np.arange(7) - 3) * 40.0    # mV, comparator k = 0..6
LEVEL      = 120.0                        # mV, dicode outer level
DICODE_TAP = -48                          # h1 = -60 mV in half-LSB units x 16
LOCK_RUN   = 32                           # bits in a row that lock the checker


@pytest.fixture(scope="module", autouse=True)
def harness():
    subprocess.run(["make", "-s", "-f", "mk/rtl.mk", "rtl-harness"], cwd=ROOT, check=True)
    assert HARNESS.exists()


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def run(tmp_path, thermometer, ffe_pre=0, ffe_post=0, dfe_tap=DICODE_TAP):
    """Write samples (n x 7, q0..q6, n even) as a capture and decode them."""
    path = tmp_path / "capture.txt"
    write_capture(path, thermometer[0::2], thermometer[1::2], comments=["test capture"])
    result = subprocess.run(
        [str(HARNESS), "--capture", str(path), "--ffe-pre", str(ffe_pre),
         "--ffe-post", str(ffe_post), "--dfe-tap", str(dfe_tap)],
        capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"decisions", "prbs_errors", "prbs_bits", "prbs_lock"}
    decisions = np.frombuffer(figures["decisions"].encode(), dtype=np.uint8) - ord("0")
    return decisions, int(figures["prbs_errors"]), int(figures["prbs_bits"]), int(figures["prbs_lock"])


def reference_decisions(thermometer, ffe_pre, ffe_post, dfe_tap, idle=8, after=None):
    """Decisions of the DSP equations for every line but the last.

    The harness drives code 0 before the data, so x = -7 there, and the last
    line only serves as the neighbour of the sample before it. The DFE state
    at the first sample is the settled decision on the idle level; an idle
    level on which the DFE toggles is refused, because the state would then
    depend on the length of the idle run. With after = -7 every sample is
    decided, the last one against code 0, as a harness that decides the last
    line would.
    """
    x = dsp.symbols(dsp.encode(thermometer))
    tail = [] if after is None else [after]
    padded = np.concatenate([np.full(idle, -7), x, tail])
    idle_y = dsp.MAIN_TAP * -7 + (ffe_pre + ffe_post) * -7
    settled = dsp.dfe_reference([idle_y] * 3, dfe_tap)
    if settled[1] != settled[2]:
        raise ValueError("the DFE toggles on the idle level")
    y = dsp.ffe(padded, ffe_pre, ffe_post)
    decisions = dsp.dfe_reference(y[idle - 2:], dfe_tap, previous=settled[2])[1:]
    return decisions if after is not None else decisions[:-1]


def reference_checker(decisions, previous):
    """The checker's rules: lock after LOCK_RUN predicted bits, then run free.

    No capture here holds 8 errors, so the drop of lock (test_rtl_prbs.py) never
    comes into it.
    """
    state = [previous] * 7               # state[0] is the newest bit
    run_length, locked, errors, bits = 0, False, 0, 0
    for bit in decisions:
        predicted = state[5] ^ state[6]
        if locked:
            errors += int(bit != predicted)
            bits += 1
            state = [predicted] + state[:6]
            continue
        run_length = run_length + 1 if any(state) and bit == predicted else 0
        state = [int(bit)] + state[:6]
        if run_length == LOCK_RUN:
            locked, bits = True, LOCK_RUN
    return errors, bits, int(locked)


def dicode_capture(bits, previous):
    """Slice outputs for levels 120 (b[n] - b[n-1]) mV, q = 1 above the threshold."""
    history = np.concatenate([[previous], bits]).astype(float)
    voltage = LEVEL * (history[1:] - history[:-1])
    return (voltage[:, None] > THRESHOLDS).astype(np.uint8)


def prbs_segment(count, last=None):
    """count PRBS7 bits starting right after a 0 (and ending on last), and that 0."""
    sequence = prbs7(count + 254)
    start = next(n for n in range(1, 128)
                 if sequence[n - 1] == 0 and last in (None, sequence[n + count - 1]))
    return sequence[start:start + count], 0


# ------------------------------------------------------------------------------
# PRBS7 through the dicode response
# ------------------------------------------------------------------------------

def test_dicode_levels_quantise_to_codes_6_3_0():
    codes = dsp.encode(dicode_capture(np.array([1, 1, 0, 0]), 0))
    assert list(codes) == [6, 3, 0, 3]


def test_prbs7_dicode_decodes_error_free(tmp_path):
    bits, previous = prbs_segment(254)            # 127 lines, not a whole word
    decisions, errors, checked, lock = run(tmp_path, dicode_capture(bits, previous))
    assert np.array_equal(decisions, bits[:-2])
    assert (errors, lock) == (0, 1)
    assert checked == reference_checker(decisions, 0)[1]
    assert checked >= len(decisions) - 7


def test_last_line_is_only_a_neighbour(tmp_path):
    # With ffe_pre = -10 every sample decides right against its true neighbour,
    # but a 0 decided against code 0 after the capture reads -64 + 70 and
    # turns to 1. The last line is not decided, so no false error is counted.
    bits, previous = prbs_segment(254, last=0)
    thermometer = dicode_capture(bits, previous)
    decided_last = reference_decisions(thermometer, -10, 0, DICODE_TAP, after=-7)
    assert decided_last[-1] != bits[-1]
    assert np.array_equal(decided_last[:-1], bits[:-1])

    decisions, errors, checked, lock = run(tmp_path, thermometer, ffe_pre=-10)
    assert np.array_equal(decisions, bits[:-2])
    assert (errors, lock) == (0, 1)
    assert checked == reference_checker(decisions, 0)[1]


def test_flipped_sample_before_a_one_gives_one_error(tmp_path):
    bits, previous = prbs_segment(254)
    thermometer = dicode_capture(bits, previous)

    # 0 after 0 (level 0) forced to code 7; the following 1 at +120 mV survives
    # the wrong feedback, so exactly one decision is wrong
    n = next(n for n in range(120, 250) if (bits[n - 1], bits[n], bits[n + 1]) == (0, 0, 1))
    thermometer[n] = 1
    decisions, errors, checked, lock = run(tmp_path, thermometer)
    assert list(np.flatnonzero(decisions != bits[:-2])) == [n]
    assert (errors, lock) == (1, 1)
    assert checked == reference_checker(decisions, 0)[1]


def test_flipped_sample_in_a_run_of_zeros_gives_a_burst(tmp_path):
    bits, previous = prbs_segment(254)
    thermometer = dicode_capture(bits, previous)

    # Forced to code 7 at the start of m zeros, each zero (y = -16) is decided
    # against a wrong +48, so all m are wrong until the next 1
    n = next(n for n in range(120, 240) if bits[n - 1] == 0 and bits[n:n + 4].sum() == 0)
    length = int(np.argmax(bits[n:] == 1))
    thermometer[n] = 1
    decisions, errors, _, lock = run(tmp_path, thermometer)
    assert length >= 4
    assert list(np.flatnonzero(decisions != bits[:-2])) == list(range(n, n + length))
    assert (errors, lock) == (length, 1)


def test_wrong_tap_sign_is_refused(tmp_path):
    # The register block takes no dfe_tap above 0, so the harness can't set +48
    bits, previous = prbs_segment(254)
    path = tmp_path / "capture.txt"
    thermometer = dicode_capture(bits, previous)
    write_capture(path, thermometer[0::2], thermometer[1::2])
    result = subprocess.run([str(HARNESS), "--capture", str(path), "--ffe-pre", "0",
                             "--ffe-post", "0", "--dfe-tap", str(-DICODE_TAP)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "decisions" not in result.stdout


# ------------------------------------------------------------------------------
# Random codes against the equations
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("seed, lines, ffe_pre, ffe_post, dfe_tap", [
    (1, 61,   5,  -7,  -30),
    (2, 64,  -9,  12,  -40),
    (3, 100, -32, -32, -127),
    (4, 37,  31,  31, -128),
    (5, 2,   -3,   9,  -20),
    (6, 65,  17,  -4,    0),
])
def test_random_codes_match_equations(tmp_path, seed, lines, ffe_pre, ffe_post, dfe_tap):
    rng = np.random.default_rng(seed)
    thermometer = rng.integers(0, 2, size=(2 * lines, 7)).astype(np.uint8)
    expected = reference_decisions(thermometer, ffe_pre, ffe_post, dfe_tap)
    decisions, *_ = run(tmp_path, thermometer, ffe_pre, ffe_post, dfe_tap)
    assert len(decisions) == 2 * (lines - 1)
    assert np.array_equal(decisions, expected)


def test_reference_refuses_a_toggling_idle_level():
    with pytest.raises(ValueError):
        reference_decisions(np.zeros((2, 7), dtype=np.uint8), -32, 31, 127)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

GOOD_LINE = "0001111 0000111\n"
GOOD_CAPTURE = GOOD_LINE + "0000011 0111111\n"


@pytest.mark.parametrize("text", [
    GOOD_LINE + "0001121 0000111\n",           # bad character
    GOOD_LINE + "000111 0000111\n",            # short string
    GOOD_LINE + "0001111\n",                   # one slice only
    GOOD_LINE + "0001111 0000111 0000011\n",   # extra field
    "# comments only\n",                       # no data lines
    "",                                        # empty file
    "# one line\n" + GOOD_LINE,                # nothing to decide
])
def test_garbled_capture_fails(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    result = subprocess.run([str(HARNESS), "--capture", str(path), "--ffe-pre", "0",
                             "--ffe-post", "0", "--dfe-tap", "0"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "decisions" not in result.stdout


def test_comments_and_blank_lines_are_skipped(tmp_path):
    rng = np.random.default_rng(6)
    thermometer = rng.integers(0, 2, size=(20, 7)).astype(np.uint8)
    decisions, *_ = run(tmp_path, thermometer, 4, -6, -24)

    plain = (tmp_path / "capture.txt").read_text().splitlines()
    spaced = tmp_path / "spaced.txt"
    spaced.write_text("\n".join([plain[0], ""] + plain[1:6] + ["# middle", "   "] + plain[6:]) + "\n")
    result = subprocess.run([str(HARNESS), "--capture", str(spaced), "--ffe-pre", "4",
                             "--ffe-post", "-6", "--dfe-tap", "-24"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "decisions = " + "".join(map(str, decisions))


def test_missing_capture_fails(tmp_path):
    result = subprocess.run([str(HARNESS), "--capture", str(tmp_path / "absent.txt"), "--ffe-pre", "0",
                             "--ffe-post", "0", "--dfe-tap", "0"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "decisions" not in result.stdout


def test_two_line_capture_decides_one_line(tmp_path):
    path = tmp_path / "capture.txt"
    path.write_text(GOOD_CAPTURE)
    result = subprocess.run([str(HARNESS), "--capture", str(path), "--ffe-pre", "0",
                             "--ffe-post", "0", "--dfe-tap", "0"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "decisions = 10"


@pytest.mark.parametrize("options", [
    ["--ffe-pre", "32", "--ffe-post", "0", "--dfe-tap", "0"],      # out of range
    ["--ffe-pre", "0", "--ffe-post", "-33", "--dfe-tap", "0"],
    ["--ffe-pre", "0", "--ffe-post", "0", "--dfe-tap", "-129"],
    ["--ffe-pre", "0", "--ffe-post", "0", "--dfe-tap", "1"],       # refused by the register
    ["--ffe-pre", "1.5", "--ffe-post", "0", "--dfe-tap", "0"],     # not an integer
    ["--ffe-pre", "0", "--ffe-post", "0"],                         # missing tap
    ["--ffe-pre", "0", "--ffe-post", "0", "--dfe-tap", "0", "--gain", "1"],
    ["--ffe-pre", "0", "--ffe-post", "0", "--dfe-tap"],
])
def test_bad_option_fails(tmp_path, options):
    path = tmp_path / "capture.txt"
    path.write_text(GOOD_CAPTURE)
    result = subprocess.run([str(HARNESS), "--capture", str(path)] + options,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "decisions" not in result.stdout
