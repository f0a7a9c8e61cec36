# ==============================================================================
# test_rtl_core.py : registers, trim and offset cal of rx_top
# ==============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
BENCH = ROOT / "build" / "rtl" / "rx_top_tb"

# script operations of the testbench
WRITE, READ, IDLE, REACH, SHOW, SET, CHECK = 1, 2, 3, 4, 5, 6, 7
OFFSET_BALANCE, OUTER_LEVEL, GAIN_STEP = 14, 15, 16

# status.state
RESET, TRIM, OFFSET, ADAPT, RUN, FAIL = range(6)

# register map
CONTROL, STATUS, TRAIN_WORDS, TRIM_FAIL_MASK = 0x00, 0x01, 0x02, 0x03
PK_GAIN, LF_CORNER, LF_GAIN, LF_START = 0x10, 0x11, 0x12, 0x13
OFFSET_CODE, LEVEL, DFE_TAP, FFE_PRE, FFE_POST = 0x14, 0x15, 0x16, 0x17, 0x18
TRIM0 = 0x20
ERRORS_LOW, ERRORS_HIGH, BITS_LOW, BITS_HIGH, LOCK = 0x30, 0x31, 0x32, 0x33, 0x34

MANUAL, RESTART, RUN_LOOPS, CLEAR_ERROR = 0x1, 0x2, 0x4, 0x8
WRITE_ERROR = 0x40

# The status reads no signal from reset until a window of data in adapt, run
# or fail shows signal.
NO_SIGNAL = 0x100

# Phase lengths from reset release, in words: 2 for the word reset's
# synchroniser and 1 in reset, then trim 7 x (16 + 128) + 1 and offset cal
# 128 + 6 x 32 + 7 x 128 + 1.
TRIM_ENDS   = 3 + 1009
OFFSET_ENDS = TRIM_ENDS + 1217


@pytest.fixture(scope="module", autouse=True)
def bench():
    subprocess.run(["make", "-s", "-f", "mk/rtl.mk", "rtl-benches"], cwd=ROOT, check=True)
    assert BENCH.exists()


# ------------------------------------------------------------------------------
# Script and its output
# ------------------------------------------------------------------------------

def run(tmp_path, operations):
    """Run (operation, a, b) lines; returns the reads, states reached, shows and totals."""
    script = tmp_path / "script.txt"
    script.write_text("".join(f"{op} {a} {b}\n" for op, a, b in operations))
    result = subprocess.run([str(BENCH), f"+script={script}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    reads, reached, shows, totals, words = [], [], [], {}, None
    for line in result.stdout.splitlines():
        if line.startswith("- "):
            continue
        if match := re.fullmatch(r"read (\d+) = (\d+)", line):
            reads.append((int(match[1]), int(match[2])))
        elif match := re.fullmatch(r"reached (\d+) = (\d+|none)", line):
            reached.append(None if match[2] == "none" else int(match[2]))
        elif match := re.fullmatch(r"(\w+) = (\d+)", line):
            if match[1] == "words":
                words = int(match[2])
            elif match[1] in ("checked", "mismatches"):
                totals[match[1]] = int(match[2])
            else:
                if match[1] == "trim0":
                    shows.append({})
                shows[-1][match[1]] = int(match[2])
        else:
            raise AssertionError(f"unparsed testbench line: {line}")
    assert words is not None, "the script did not run to its end"
    return reads, reached, shows, totals


def signed(value):
    return value - 0x10000 if value & 0x8000 else value


def word(value):
    return value & 0xFFFF


def balances(codes=(), offset=None):
    """Set lines for comparator balance codes {index: code} and the offset DAC's."""
    lines = [(SET, j, round(10 * code)) for j, code in dict(codes).items()]
    if offset is not None:
        lines.append((SET, OFFSET_BALANCE, round(10 * offset)))
    return lines


# ------------------------------------------------------------------------------
# Registers
# ------------------------------------------------------------------------------

RESET_VALUES = {
    CONTROL: 0x0004, TRIM_FAIL_MASK: 0, PK_GAIN: 0, LF_CORNER: 3, LF_GAIN: 8,
    LF_START: 8, OFFSET_CODE: 32, LEVEL: 32, DFE_TAP: 0, FFE_PRE: 0, FFE_POST: 0,
    **{TRIM0 + j: 32 for j in range(14)},
    ERRORS_LOW: 0, ERRORS_HIGH: 0, BITS_LOW: 0, BITS_HIGH: 0, LOCK: 0,
    0x04: 0, 0x19: 0, 0x2E: 0, 0xFF: 0,
}


def test_reset_values(tmp_path):
    # every read falls inside the trim's first step, where the trims sit at 32
    reads, *_ = run(tmp_path, [(READ, address, 0) for address in RESET_VALUES]
                      + [(READ, STATUS, 0)])
    assert dict(reads[:-1]) == RESET_VALUES
    assert reads[-1] == (STATUS, TRIM | NO_SIGNAL)


IN_RANGE = [
    (PK_GAIN, 7), (PK_GAIN, 0), (LF_CORNER, 0), (LF_CORNER, 3), (LF_GAIN, 15), (LF_GAIN, 0),
    (LF_START, 15), (LF_START, 0), (OFFSET_CODE, 63), (OFFSET_CODE, 0), (LEVEL, 1), (LEVEL, 127),
    (DFE_TAP, -128), (DFE_TAP, 0), (DFE_TAP, -1), (FFE_PRE, -32), (FFE_PRE, 31),
    (FFE_POST, -32), (FFE_POST, 31), (TRIM0, 63), (TRIM0 + 13, 0), (TRIM0 + 7, 1),
]


def test_writes_in_range_are_taken(tmp_path):
    operations = [(WRITE, CONTROL, MANUAL | RUN_LOOPS)]
    for address, value in IN_RANGE:
        operations += [(WRITE, address, word(value)), (READ, address, 0), (READ, STATUS, 0)]
    reads, *_ = run(tmp_path, operations)
    for (address, value), index in zip(IN_RANGE, range(0, 2 * len(IN_RANGE), 2)):
        assert reads[index] == (address, word(value)), hex(address)
        assert reads[index + 1][1] & WRITE_ERROR == 0, hex(address)


def test_manual_codes_drive_the_outputs(tmp_path):
    codes = {PK_GAIN: 5, LF_CORNER: 1, LF_GAIN: 3, OFFSET_CODE: 17,
             **{TRIM0 + j: 2 * j + 5 for j in range(14)}}
    operations = [(WRITE, CONTROL, MANUAL | RUN_LOOPS)]
    operations += [(WRITE, address, value) for address, value in codes.items()]
    _, _, shows, _ = run(tmp_path, operations + [(SHOW, 0, 0)])
    show = shows[0]
    assert (show["pk_gain"], show["lf_corner"], show["lf_gain"], show["offset"]) == (5, 1, 3, 17)
    assert [show[f"trim{j}"] for j in range(14)] == [2 * j + 5 for j in range(14)]
    assert (show["cal_en"], show["zero_en"]) == (0, 0)


# Each refused write: address, data, and what the address reads before and after
OUT_OF_RANGE = [
    (PK_GAIN, 8), (LF_CORNER, 4), (LF_GAIN, 16), (LF_START, 0x0010), (OFFSET_CODE, 64),
    (LEVEL, 0), (LEVEL, 128), (DFE_TAP, 1), (DFE_TAP, 0x007F), (DFE_TAP, word(-129)),
    (DFE_TAP, 0x0080), (FFE_PRE, 32), (FFE_PRE, word(-33)), (FFE_POST, 0x0020),
    (FFE_POST, 0x8000), (TRIM0, 64), (TRIM0 + 13, 0xFFFF), (CONTROL, 0x0010),
    (CONTROL, 0x8001),
]
RESERVED = [0x04, 0x0F, 0x19, 0x1F, 0x2E, 0x2F, 0x35, 0x80, 0xFF]
READ_ONLY = [STATUS, TRAIN_WORDS, TRIM_FAIL_MASK, ERRORS_LOW, ERRORS_HIGH, BITS_LOW,
             BITS_HIGH, LOCK]


@pytest.mark.parametrize("address, data", OUT_OF_RANGE
                         + [(address, 0x0001) for address in RESERVED]
                         + [(address, 0x0000) for address in READ_ONLY])
def test_write_out_of_range_is_refused_and_flagged(tmp_path, address, data):
    # manual mode holds every code still, and a write of a different code
    # beforehand shows that the refused one left it unchanged
    operations = [(WRITE, CONTROL, MANUAL | RUN_LOOPS)]
    if address in (PK_GAIN, LF_CORNER, LF_GAIN, LF_START, OFFSET_CODE, LEVEL, FFE_PRE,
                   FFE_POST, TRIM0, TRIM0 + 13):
        operations.append((WRITE, address, 1))
    if address == DFE_TAP:
        operations.append((WRITE, address, word(-5)))
    operations += [
        (READ, address, 0),
        (READ, STATUS, 0),
        (WRITE, address, data),
        (READ, address, 0),
        (READ, STATUS, 0),
        (WRITE, CONTROL, MANUAL | RUN_LOOPS | CLEAR_ERROR),
        (READ, STATUS, 0),
        (READ, CONTROL, 0),
    ]
    reads, *_ = run(tmp_path, operations)
    before, status_before, after, status_after, status_cleared, control = (v for _, v in reads)
    assert status_before & WRITE_ERROR == 0
    assert status_after & WRITE_ERROR
    assert status_cleared & WRITE_ERROR == 0
    assert control == MANUAL | RUN_LOOPS
    if address not in (STATUS, TRAIN_WORDS):
        assert after == before
    if address == STATUS:
        assert after & ~WRITE_ERROR == before
    if address == TRAIN_WORDS:
        assert after > before


def test_write_error_stays_until_cleared(tmp_path):
    reads, *_ = run(tmp_path, [
        (WRITE, PK_GAIN, 9),
        (WRITE, PK_GAIN, 3),                   # a good write leaves the flag
        (WRITE, CONTROL, MANUAL | RUN_LOOPS),
        (READ, STATUS, 0),
        (WRITE, CONTROL, 0x0010 | CLEAR_ERROR),   # refused, so it clears nothing
        (READ, STATUS, 0),
        (IDLE, 100, 0),
        (READ, STATUS, 0),
        (WRITE, CONTROL, MANUAL | RUN_LOOPS | CLEAR_ERROR),
        (READ, STATUS, 0),
        (READ, PK_GAIN, 0),
    ])
    flags = [value & WRITE_ERROR for address, value in reads if address == STATUS]
    assert flags == [WRITE_ERROR, WRITE_ERROR, WRITE_ERROR, 0]
    assert reads[-1] == (PK_GAIN, 3)


def test_restart_and_bits_that_read_zero(tmp_path):
    reads, reached, *_ = run(tmp_path, [
        (REACH, OFFSET, 2000),
        (WRITE, LF_START, 15),
        (WRITE, CONTROL, RESTART | RUN_LOOPS | CLEAR_ERROR),
        (READ, CONTROL, 0),
        (READ, STATUS, 0),
        (READ, TRAIN_WORDS, 0),
        (READ, LF_GAIN, 0),
        (WRITE, LF_START, 0),
        (WRITE, CONTROL, RESTART | RUN_LOOPS),
        (READ, LF_GAIN, 0),
    ])
    assert reached == [TRIM_ENDS]
    assert reads[0] == (CONTROL, RUN_LOOPS)
    assert reads[1] == (STATUS, TRIM | NO_SIGNAL)
    assert reads[2][1] <= 3
    assert reads[3] == (LF_GAIN, 15)
    assert reads[4] == (LF_GAIN, 0)


def test_manual_mode_pauses_and_hands_over(tmp_path):
    codes = {PK_GAIN: 6, LF_GAIN: 11, OFFSET_CODE: 9, LEVEL: 50, DFE_TAP: word(-40),
             FFE_PRE: word(-3), FFE_POST: 2, TRIM0 + 4: 44}
    operations = [(IDLE, 200, 0), (WRITE, CONTROL, MANUAL | RUN_LOOPS)]
    operations += [(WRITE, address, value) for address, value in codes.items()]
    operations += [(SHOW, 0, 0), (REACH, OFFSET, 2000), (WRITE, CONTROL, RUN_LOOPS)]
    operations += [(READ, address, 0) for address in codes]
    operations += [(SHOW, 0, 0), (REACH, OFFSET, 2000)]
    reads, reached, shows, _ = run(tmp_path, operations)

    # paused in trim with cal_en low; afterwards the loops start from the
    # register codes, and the trim search starts again from its first step
    assert (shows[0]["cal_en"], shows[0]["zero_en"]) == (0, 0)
    assert reached[0] is None
    assert dict(reads) == {**codes, TRIM0 + 4: 32}
    assert shows[1]["cal_en"] == 1
    assert reached[1] is not None


def test_loops_see_aligned_words(tmp_path):
    # dicode data with the taps held in manual mode; the testbench checks every
    # word that rx_adapt and rx_offset get against the FFE and DFE equations
    _, _, _, totals = run(tmp_path, [
        (SET, OUTER_LEVEL, 124),
        (WRITE, CONTROL, MANUAL | RUN_LOOPS),
        (WRITE, FFE_PRE, word(-10)), (WRITE, FFE_POST, 7), (WRITE, DFE_TAP, word(-48)),
        (IDLE, 10, 0), (CHECK, 1, 0), (IDLE, 1000, 0), (CHECK, 0, 0)])
    assert totals == {"checked": 16 * 1001, "mismatches": 0}


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

# Balance code of each comparator (tenths allowed) and the code that the search
# must keep: the nearer of the two codes around the balance, the lower one on a
# tie. With the testbench's dither the votes tie from .4 to .6 of a step.
TRIM_CASES = {
    0: (0.0, 0), 1: (20.3, 20), 2: (20.7, 21), 3: (63.0, 63), 4: (32.0, 32),
    5: (0.5, 0), 6: (1.0, 1), 7: (0.1, 0), 8: (62.6, 62), 9: (62.0, 62),
    10: (31.4, 31), 11: (15.5, 15), 12: (50.0, 50), 13: (33.7, 34),
}


def test_trim_finds_the_nearer_code(tmp_path):
    codes = {j: balance for j, (balance, _) in TRIM_CASES.items()}
    reads, reached, shows, _ = run(tmp_path, balances(codes) + [
        (REACH, OFFSET, 2000), (SHOW, 0, 0), (READ, TRIM_FAIL_MASK, 0), (READ, STATUS, 0)])
    assert reached == [TRIM_ENDS]
    assert [shows[0][f"trim{j}"] for j in range(14)] == [code for _, code in TRIM_CASES.values()]
    assert reads == [(TRIM_FAIL_MASK, 0), (STATUS, OFFSET | NO_SIGNAL)]


@pytest.mark.parametrize("failing", [
    {3: 64.0, 9: -1.0},               # a whole step beyond either end
    {4: 63.5, 6: -0.4},               # less than a step beyond
    {13: 80.0},
    {0: -20.0},
])
def test_trim_beyond_its_range_fails_and_holds(tmp_path, failing):
    reads, reached, shows, _ = run(tmp_path, balances(failing) + [
        (REACH, FAIL, 3000), (SHOW, 0, 0), (READ, STATUS, 0), (READ, TRIM_FAIL_MASK, 0),
        (IDLE, 1000, 0), (SHOW, 0, 0), (READ, STATUS, 0)])
    assert reached == [TRIM_ENDS]
    mask = sum(1 << j for j in failing)
    assert reads[0] == (STATUS, FAIL | 0x08 | NO_SIGNAL)
    assert reads[1] == (TRIM_FAIL_MASK, mask)
    assert reads[2] == (STATUS, FAIL | 0x08 | NO_SIGNAL)
    assert shows[0] == shows[1]
    for j, balance in failing.items():
        assert shows[0][f"trim{j}"] == (63 if balance > 32 else 0)
    assert all(shows[0][f"trim{j}"] == 32 for j in range(14) if j not in failing)
    assert (shows[0]["cal_en"], shows[0]["zero_en"], shows[0]["failed"]) == (0, 0, 1)
    assert shows[0]["offset"] == 32


# ------------------------------------------------------------------------------
# Offset cal
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("balance, code", [
    (21.0, 21), (0.0, 0), (63.0, 63), (40.3, 40), (40.7, 41), (10.5, 10),
])
def test_offset_cal_finds_the_nearer_code(tmp_path, balance, code):
    reads, reached, shows, _ = run(tmp_path, balances(offset=balance) + [
        (REACH, ADAPT, 3000), (SHOW, 0, 0), (READ, OFFSET_CODE, 0)])
    assert reached == [OFFSET_ENDS]
    assert shows[0]["offset"] == code
    assert reads == [(OFFSET_CODE, code)]


@pytest.mark.parametrize("balance, code", [(-1.0, 0), (64.0, 63), (-0.4, 0), (90.0, 63)])
def test_offset_beyond_the_dac_fails_and_holds(tmp_path, balance, code):
    reads, reached, shows, _ = run(tmp_path, balances(offset=balance) + [
        (REACH, FAIL, 3000), (SHOW, 0, 0), (READ, STATUS, 0), (IDLE, 1000, 0), (SHOW, 0, 0)])
    assert reached == [OFFSET_ENDS]
    assert reads == [(STATUS, FAIL | 0x10 | NO_SIGNAL)]
    assert shows[0] == shows[1]
    assert shows[0]["offset"] == code
    assert (shows[0]["zero_en"], shows[0]["failed"]) == (0, 1)


# ------------------------------------------------------------------------------
# Training on a synthetic dicode lane
# ------------------------------------------------------------------------------

def test_training_on_a_clean_dicode_lane(tmp_path):
    # Outer level 100 mV + 8 mV a pk_gain code: code 3 (124 mV) is the lowest
    # whose outer samples all clear the +-120 mV thresholds.
    reads, reached, shows, _ = run(tmp_path, [
        (SET, OUTER_LEVEL, 100), (SET, GAIN_STEP, 8),
        (REACH, RUN, 20000), (READ, TRAIN_WORDS, 0), (READ, DFE_TAP, 0), (SHOW, 0, 0),
        (IDLE, 2000, 0), (SHOW, 0, 0)])
    assert reached[0] is not None
    assert reads[0][1] < 20000
    assert -52 <= signed(reads[1][1]) <= -44
    assert shows[0]["pk_gain"] == 3

    # the checker starts afresh on entering run, locks within 3 words and
    # counts every bit after its 7 seed bits, the 2,000 words apart within 4
    assert (shows[0]["prbs_lock"], shows[0]["prbs_errors"], shows[0]["prbs_bits"]) == (0, 0, 0)
    assert shows[1]["prbs_lock"] == 1
    assert shows[1]["prbs_errors"] == 0
    assert abs(shows[1]["prbs_bits"] - 2000 * 16) <= 4 * 16
