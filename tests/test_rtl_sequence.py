# ==============================================================================
# test_rtl_sequence.py : phases, time-outs, pause, signal and restart of rx_seq
# ==============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
BENCH = ROOT / "build" / "rtl" / "rx_seq_tb"

ADAPT, RUN, FAIL = 3, 4, 5

# time-outs of rx_seq, in words of their phase
TRIM_WATCHDOG   = 1536
OFFSET_WATCHDOG = 1536
ADAPT_TIMEOUT   = 17500
EYE_LOSS_WORDS  = 4096


@pytest.fixture(scope="module")
def figures():
    subprocess.run(["make", "-s", "-f", "mk/rtl.mk", "rtl-benches"], cwd=ROOT, check=True)
    result = subprocess.run([str(BENCH)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if line.startswith("- "):
            continue
        match = re.fullmatch(r"(\w+) = (\d+)", line)
        assert match, f"unparsed testbench line: {line}"
        values[match[1]] = match[2]
    return values


def case(figures, name):
    """state, words in trim, offset and adapt, and the flags adapt/offset/trim."""
    keys = ("state", "trim_words", "offset_words", "adapt_words", "flags")
    return tuple(figures[f"{name}_{key}"] if key == "flags" else int(figures[f"{name}_{key}"])
                 for key in keys)


# ------------------------------------------------------------------------------
# Time-outs
# ------------------------------------------------------------------------------

def test_trim_watchdog(figures):
    assert case(figures, "trim_hang") == (FAIL, TRIM_WATCHDOG, 0, 0, "001")
    assert int(figures["trim_hang_cal_words"]) == TRIM_WATCHDOG


def test_offset_watchdog(figures):
    assert case(figures, "offset_hang") == (FAIL, 101, OFFSET_WATCHDOG, 0, "010")
    assert int(figures["offset_hang_zero_words"]) == OFFSET_WATCHDOG


def test_adaptation_time_out(figures):
    assert case(figures, "adapt_timeout") == (FAIL, 101, 101, ADAPT_TIMEOUT, "100")


def test_adaptation_waits_for_the_offset_loop(figures):
    assert case(figures, "offset_unsettled") == (FAIL, 101, 101, ADAPT_TIMEOUT, "100")


def test_budget_from_reset_by_construction():
    # reset word, trim and offset cal as built (one word each to hand over),
    # then the whole adaptation time-out
    assert 1 + (7 * 144 + 1) + (128 + 6 * 32 + 7 * 128 + 1) + ADAPT_TIMEOUT <= 20000


# ------------------------------------------------------------------------------
# Normal sequence and failures reported by the blocks
# ------------------------------------------------------------------------------

def test_trained_sequence(figures):
    assert case(figures, "trained") == (RUN, 101, 101, 301, "000")
    assert int(figures["trained_train_words"]) == 1 + 101 + 101 + 301
    assert (figures["trained_cal_words"], figures["trained_zero_words"]) == ("101", "101")
    assert (figures["trained_loops"], figures["trained_slow"]) == ("1", "1")
    assert figures["trained_loops_off"] == "0"


def test_trim_failure_ends_at_once(figures):
    assert case(figures, "trim_fail") == (FAIL, 51, 0, 0, "001")


def test_offset_failure_ends_at_once(figures):
    assert case(figures, "offset_fail") == (FAIL, 51, 61, 0, "010")


# ------------------------------------------------------------------------------
# Manual mode and restart
# ------------------------------------------------------------------------------

def test_leaving_manual_mode_restarts_the_paused_phase(figures):
    # paused at word 200 of trim for 1,000 words, then a whole watchdog again
    assert case(figures, "trim_paused") == (FAIL, 200 + 1000 + TRIM_WATCHDOG, 0, 0, "001")
    assert int(figures["trim_paused_cal_words"]) == 200 + TRIM_WATCHDOG
    assert figures["trim_paused_paused_cal"] == "0"
    assert figures["trim_paused_trim_starts"] == "1"


# ------------------------------------------------------------------------------
# Signal, gain_short and loss of eye
# ------------------------------------------------------------------------------

def test_adaptation_waits_for_signal(figures):
    # No signal for the first 10,000 words of the case, 3 of them before its
    # restart ends and 1 in reset, then the whole time-out with signal.
    state, trim, offset, adapt, flags = case(figures, "silent")
    assert (state, flags) == (FAIL, "100")
    assert adapt - ADAPT_TIMEOUT == 10000 - 3 - 1 - trim - offset


def test_gain_short_fails_with_its_own_flag(figures):
    assert case(figures, "short") == (FAIL, 101, 61, 1, "000")
    assert figures["short_gain_failed"] == "1"


def test_trained_sequence_enters_run_once(figures):
    assert figures["trained_run_entries"] == "1"


def test_loss_of_eye_restarts_training(figures):
    # 5,000 silent words with the outer level low count for nothing; then
    # EYE_LOSS_WORDS words with signal restart training
    assert figures["eye_state"] == str(RUN)
    assert figures["eye_silent_state"] == str(RUN)
    assert figures["eye_before_state"] == str(RUN)
    assert figures["eye_after_state"] == "0"
    assert (figures["eye_lost"], figures["eye_restarts"]) == ("1", "1")


def test_register_restart_clears_eye_lost(figures):
    assert (figures["eye_again_state"], figures["eye_again_lost"]) == (str(RUN), "0")


def test_restart_leaves_fail_and_clears_the_flags(figures):
    assert (figures["restart_state"], figures["restart_flags"]) == ("1", "000")
