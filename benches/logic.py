# ==============================================================================
# logic.py : rx_top's loops closed around the plant
# ==============================================================================
# Run as python3 -m benches.logic from the project root.

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from benches import spice
from model import dsp, rtl_loop
from model.eye import statistical_eye
from model.link import equalised_cursors as ffe_cursors, eye_pattern, per_sample
from model.plant import Plant, PlantError
from model.pulse import sample_voltages

JOBS          = 2           # simulators at once
PATTERN       = "prbs7"     # the plant's data, which the RTL's checker follows
TRAIN_WORDS   = 20_000      # the specification's training limit
EYE_MIN       = 1.5         # LSB
ISI_MAX       = 5e-3        # V, residual ISI after FFE and DFE
NULL_SPAN     = 1.0         # codes between trained lf_gain and the plant's null
ISI_ABOVE     = 0.5e-3      # V, residual ISI above the plant's best at the trained pk_gain
LF_SPREAD     = 2           # codes between the trainings from lf_gain 0 and 15
SEEDS         = range(1, 11)
LONG_WORDS    = 100_000
FOLLOW_WORDS  = 40_000      # run after the hot plant replaces the cold one
FAIL_WORDS    = 512         # words watched in the fail state
EYE_BITS      = eye_pattern()
CASES         = spice.ROOT / "tests" / "cases" / "logic"
CROSSING      = "ss_hot_lv_rlow"

# Plants made from the corner plants, by cursor scale
WEAK_SCALE    = 0.5         # tt: signal at pk_gain 0, outer codes rare at pk_gain 7
STRONG_SCALE  = 1.6         # ss_cold: outer codes frequent at pk_gain 0

# Words of the silence cases
SILENT_WORDS  = 30_000      # silence from reset
LATE_WORDS    = 6_500       # silence before a late start
STOP_WORDS    = 25_000      # a stop in run
DETECT_WORDS  = 256         # from a stop to codes that must be held
RETURN_WORDS  = 20_000      # run after the data returns
PAUSE_AT      = 500         # manual pause inside trim, and its length
PAUSE_WORDS   = 20
JUMP_BITS     = 5           # a phase jump of the data in run
JUMP_AT       = 1_000       # run word of the jump, and of the restart
RESTART_AT    = 3_000
CHECKER_WORDS = 4_000       # run words of the checker on random data

# Register addresses and control values
CONTROL, STATUS = 0x00, 0x01
PRBS_REGISTERS = {"prbs_errors_low": 0x30, "prbs_errors_high": 0x31, "prbs_bits_low": 0x32,
                  "prbs_bits_high": 0x33, "prbs_lock": 0x34}
CODE_REGISTERS = {"pk_gain": 0x10, "lf_corner": 0x11, "lf_gain": 0x12, "offset": 0x14,
                  "level": 0x15, "dfe_tap": 0x16, "ffe_pre": 0x17, "ffe_post": 0x18}
MANUAL      = rtl_loop.MANUAL | rtl_loop.RUN_LOOPS
CLEAR_ERROR = 0x0008
HELD        = ("pk_gain", "lf_gain", "offset", "level", "dfe_tap", "ffe_pre", "ffe_post",
               "cal_en", "zero_en") + tuple(f"trim{k}" for k in range(14))


class BenchError(RuntimeError):
    pass


@dataclass
class Case:
    name:    str
    passed:  bool
    figures: str


# ------------------------------------------------------------------------------
# Plants
# ------------------------------------------------------------------------------

def corner_plant(name, offset=None, offset_per_lf=None):
    """A corner's plant from the model stage, with its offset changed if asked."""
    path = CASES / f"{name}.json"
    if not path.exists():
        raise BenchError(f"missing corner plant {path} (make logic-cases)")
    table = Plant.load(path).to_dict()
    if offset is not None:
        table["offset"]["volts"] = offset
    if offset_per_lf is not None:
        table["offset"]["per_lf_gain"] = offset_per_lf
    return Plant(table)


def silent_plant():
    """No data at the ADC input: the tt plant's offset, noise and comparators alone."""
    return corner_plant("tt").scaled(0.0, "the tt plant with every cursor at zero: no data")


def with_comparators(plant, thresholds=None, mission_error=None):
    table = plant.to_dict()
    if thresholds is not None:
        table["comparators"]["thresholds"] = list(thresholds)
    if mission_error is not None:
        table["comparators"]["mission_error"] = list(mission_error)
    return Plant(table)


# ------------------------------------------------------------------------------
# Figures at given codes
# ------------------------------------------------------------------------------

def eye_at(plant, codes):
    """Statistical eye after FFE and DFE in LSB, each sample against its slice."""
    cursors = plant.cursors(codes["pk_gain"], codes["lf_gain"])
    offset = plant.offset(codes["offset"], codes["lf_gain"])
    samples, voltage, slope = sample_voltages(EYE_BITS, cursors, offset)
    rows = plant.comparator_thresholds(codes["trim"]).reshape(2, dsp.COMPARATORS)
    taps = (codes["ffe_pre"], codes["ffe_post"], codes["dfe_tap"])
    eye, _, _ = statistical_eye(voltage, slope, EYE_BITS[samples], per_sample(rows, samples),
                                plant.noise, plant.jitter, taps)
    return eye


def equalised_cursors(plant, codes):
    """Cursor 2 and the residual ISI (every cursor but 0 and 1) after the FFE, V.

    A cursor's swing for symbols of +-1 is half of g[k] after the FFE. Cursor 2
    is the mean of the two slices', which the lf_gain loop nulls over both
    slices' samples, and the residual ISI is the larger of the two.
    """
    pair = plant.cursors(codes["pk_gain"], codes["lf_gain"])
    taps = (codes["ffe_pre"], codes["ffe_post"], 0)
    cursor2, residual = [], []
    for side, cursors in enumerate(pair):
        index, _, equalised = ffe_cursors(cursors, taps, pair[1 - side])
        rest = (index != 0) & (index != 1)
        cursor2.append(float(equalised[index == 2][0] / 2))
        residual.append(float(np.abs(equalised[rest]).sum() / 2))
    return (cursor2[0] + cursor2[1]) / 2, max(residual)


def plant_optimum(plant, pk_gain):
    """The plant's cursor-2 null in lf_gain (fractional) and its best residual ISI (V).

    Both are taken at the given pk_gain with ffe_post 0, the null at the -1 tap
    that zeroes cursor -1 best, and the ISI at the best lf_gain and -1 tap.
    A null beyond the range is the end code.
    """
    codes = {"pk_gain": pk_gain, "ffe_post": 0}
    table = {(lf, pre): equalised_cursors(plant, dict(codes, lf_gain=lf, ffe_pre=pre))
             for lf in range(16) for pre in range(-32, 32)}
    best = min(residual for _, residual in table.values())
    cursor2 = []
    for lf in range(16):
        pre = min(range(-32, 32), key=lambda pre: table[(lf, pre)][1])
        cursor2.append(table[(lf, pre)][0])
    null = 0.0 if cursor2[0] <= 0 else 15.0
    for lf in range(15):
        if cursor2[lf] > 0 >= cursor2[lf + 1] or cursor2[lf] < 0 <= cursor2[lf + 1]:
            null = lf + cursor2[lf] / (cursor2[lf] - cursor2[lf + 1])
            break
    return null, best


def loops_judged(plant, codes):
    """The loops against the plant's own optimum at the trained pk_gain."""
    null, best = plant_optimum(plant, codes["pk_gain"])
    _, residual = equalised_cursors(plant, codes)
    eye = eye_at(plant, codes)
    passed = (abs(codes["lf_gain"] - null) <= NULL_SPAN and residual - best <= ISI_ABOVE
              and eye >= EYE_MIN)
    return passed, (f"lf_gain {codes['lf_gain']} null {null:.2f} isi_mv {residual * 1e3:.2f} "
                    f"best_mv {best * 1e3:.2f} eye_lsb {eye:.3f}")


def codes_at(entry):
    """Codes of a trace entry in the form eye_at takes."""
    codes = {name: entry[name] for name in ("pk_gain", "lf_gain", "offset", "level", "dfe_tap",
                                            "ffe_pre", "ffe_post")}
    codes["trim"] = [entry[f"trim{k}"] for k in range(14)]
    return codes


def run_entries(result):
    return [entry for entry in result.trace
            if result.entered_run is not None and entry["word"] >= result.entered_run]


def held_after(result, word, last=None):
    """Codes that changed in the trace after word (up to last), by name."""
    rows = [entry for entry in result.trace
            if entry["word"] >= word and (last is None or entry["word"] <= last)]
    return sorted({name for name in HELD for a, b in zip(rows, rows[1:]) if a[name] != b[name]})


def trained_ok(result):
    return (result.status["state"] == "run" and result.train_words <= TRAIN_WORDS
            and not any(result.status[flag] for flag in ("trim_fail", "offset_fail", "adapt_fail")))


def code_text(codes):
    return (f"pk_gain {codes['pk_gain']} lf_gain {codes['lf_gain']} offset {codes['offset']} "
            f"level {codes['level']} dfe_tap {codes['dfe_tap']} ffe_pre {codes['ffe_pre']} "
            f"ffe_post {codes['ffe_post']}")


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def training_and_offset(folder):
    """Training from reset at tt, then a long run that watches the offset code.

    An eye of 1.5 LSB or more leaves no error in the run's bits at the plant's
    noise, so any error there is a miss of the logic.
    """
    plant = corner_plant("tt")
    result = rtl_loop.train(plant, folder / "training", seed=1, run_words=LONG_WORDS,
                            trace_every=256, pattern=PATTERN)
    cases = []
    if result.entered_run is None:
        return [Case("training", False, f"state {result.status['state']} "
                                        f"train_words {result.train_words}"),
                Case("offset_drift", False, "no run"), Case("checker_run", False, "no run")]
    trained = codes_at(next(entry for entry in result.trace if entry["word"] >= result.entered_run))
    eye = eye_at(plant, trained)
    cases.append(Case("training", trained_ok(result) and eye >= EYE_MIN and result.run_errors == 0,
                      f"train_words {result.train_words} eye_lsb {eye:.3f} {code_text(trained)} "
                      f"run_errors {result.run_errors} of {result.run_bits}"))

    # the RTL's checker over the run, against the bench's own count
    lock, errors, bits = checker_registers(result)
    cases.append(Case("checker_run", lock == 1 and errors == result.run_errors and bits > 0,
                      f"lock {lock} errors {errors} bits {bits}; bench errors {result.run_errors} "
                      f"of {result.run_bits}"))

    # offset code over the long run
    visited = result.visited("offset", since=result.entered_run)
    codes = [value for _, value in visited]
    reference = trained["offset"]
    worst = max(abs(code - reference) for code in codes)
    cases.append(Case("offset_drift", worst <= 1,
                      f"trained {reference} visited {sorted(set(codes))} changes "
                      f"{len(visited) - 1} over {result.words - result.entered_run} words"))
    return cases


def checker_registers(result):
    """The RTL checker's lock, errors and bits as last read."""
    registers = result.registers
    errors = registers["prbs_errors_low"] + (registers["prbs_errors_high"] << 16)
    bits = registers["prbs_bits_low"] + (registers["prbs_bits_high"] << 16)
    return registers["prbs_lock"], errors, bits


def lf_starts(folder, seed):
    """Training from lf_gain 0 and 15 with one noise seed.

    The first case judges the lane against the residual-ISI limit, which the
    front end sets; the second judges the loops against the plant's own
    optimum at the trained pk_gain.
    """
    plant = corner_plant("tt")
    results = {start: rtl_loop.train(plant, folder / f"lf_start_{start}_seed_{seed}", seed=seed,
                                     lf_start=start, run_words=64, pattern=PATTERN)
               for start in (0, 15)}
    passed, parts = True, []
    loops_passed, loops_parts = True, []
    for start, result in results.items():
        codes = result.codes
        cursor2, residual = equalised_cursors(plant, codes)
        inside = 0 < codes["lf_gain"] < 15
        passed &= trained_ok(result) and residual <= ISI_MAX and not (inside and codes["ffe_post"])
        parts.append(f"from {start}: lf_gain {codes['lf_gain']} ffe_post {codes['ffe_post']} "
                     f"cursor2_mv {cursor2 * 1e3:.2f} isi_mv {residual * 1e3:.2f} "
                     f"train_words {result.train_words}")
        judged, text = loops_judged(plant, codes)
        loops_passed &= trained_ok(result) and judged
        loops_parts.append(f"from {start}: pk_gain {codes['pk_gain']} {text}")
    passed &= abs(results[0].codes["lf_gain"] - results[15].codes["lf_gain"]) <= LF_SPREAD
    return [Case(f"lf_start_seed_{seed}", passed, ", ".join(parts)),
            Case(f"loops_seed_{seed}", loops_passed, ", ".join(loops_parts))]


def fail_case(result, flag):
    """Fail state with its flag, every code held, no hang."""
    if result.entered_fail is None:
        return False, f"state {result.status['state']}, never failed"
    moved = held_after(result, result.entered_fail + 2)
    passed = result.status["state"] == "fail" and result.status[flag] == 1 and not moved
    return passed, (f"state {result.status['state']} {flag} {result.status[flag]} "
                    f"fail at word {result.entered_fail} codes moved {moved or 'none'}")


def trim_beyond_range(folder):
    """Comparator 9 (slice 1, k = 2) sits 120 mV above its tap, beyond the trim."""
    plant = corner_plant("tt")
    thresholds = plant.thresholds.copy()
    thresholds[9] = plant.taps[2] + 0.120
    plant = with_comparators(plant, thresholds=thresholds)
    result = rtl_loop.train(plant, folder / "trim_fail", seed=1, trace_every=16,
                            fail_words=FAIL_WORDS)
    passed, text = fail_case(result, "trim_fail")
    mask = result.status["trim_fail_mask"]
    return [Case("trim_fail", passed and mask == 1 << 9, f"{text} mask 0x{mask:04x}")]


def offset_beyond_range(folder):
    """A CTLE offset of +200 mV, beyond the reach of the offset DAC."""
    plant = corner_plant("tt", offset=0.200)
    result = rtl_loop.train(plant, folder / "offset_fail", seed=1, trace_every=16,
                            fail_words=FAIL_WORDS)
    passed, text = fail_case(result, "offset_fail")
    return [Case("offset_fail", passed, text)]


def low_pass_offset(folder, per_code):
    """Offset that moves with lf_gain, trained from lf_gain 0."""
    plant = corner_plant("tt", offset_per_lf=per_code)
    name = f"lf_offset_{'plus' if per_code > 0 else 'minus'}"
    result = rtl_loop.train(plant, folder / name, seed=2, lf_start=0, run_words=64)
    eye = eye_at(plant, result.codes)
    return [Case(name, trained_ok(result) and eye >= EYE_MIN,
                 f"per_lf_gain_mv {per_code * 1e3:+.1f} train_words {result.train_words} "
                 f"eye_lsb {eye:.3f} {code_text(result.codes)}")]


def temperature_swing(folder):
    """Trained at -20 C, then the 105 C plant swapped in while running."""
    cold, hot = corner_plant("ss_cold"), corner_plant("ss_hot")
    job = {"plants": {"cold": cold, "hot": hot}, "plant": "cold", "seed": 3,
           "max_words": TRAIN_WORDS + rtl_loop.HANG_WORDS, "run_words": FOLLOW_WORDS,
           "trace_every": 256, "events": [{"run_word": 64, "swap": "hot"}]}
    result = rtl_loop.run(job, folder / "temperature")
    if result.entered_run is None:
        return [Case("temperature", False, f"state {result.status['state']}, never trained")]
    trained = codes_at(next(entry for entry in result.trace if entry["word"] >= result.entered_run))
    eye_cold = eye_at(cold, trained)
    eye_swapped = eye_at(hot, trained)
    eye_hot = eye_at(hot, result.codes)
    passed = trained_ok(result) and eye_hot >= EYE_MIN
    return [Case("temperature", passed,
                 f"eye_lsb cold {eye_cold:.3f} hot at cold codes {eye_swapped:.3f} "
                 f"hot after {FOLLOW_WORDS} words {eye_hot:.3f}; cold {code_text(trained)}; "
                 f"hot {code_text(result.codes)}")]


def agc_in_run(folder, name, plant):
    """Trained, then a long run with the slow loops: every pk_gain code and its eye."""
    result = rtl_loop.train(plant, folder / name, seed=4, run_words=LONG_WORDS, trace_every=256)
    if result.entered_run is None:
        return [Case(name, False, f"state {result.status['state']}, never trained")]
    eyes = {}
    for entry in run_entries(result):
        codes = codes_at(entry)
        key = tuple(codes[field] for field in ("pk_gain", "lf_gain", "offset", "dfe_tap", "ffe_pre",
                                               "ffe_post")) + tuple(codes["trim"])
        if key not in eyes:
            eyes[key] = (codes["pk_gain"], eye_at(plant, codes))
    worst = {}
    for pk_gain, eye in eyes.values():
        worst[pk_gain] = min(eye, worst.get(pk_gain, eye))
    training_path = [value for _, value in result.visited("pk_gain")]
    passed = trained_ok(result) and min(worst.values()) >= EYE_MIN and result.run_errors == 0
    visited = " ".join(f"pk_gain {code} eye_lsb {eye:.3f}" for code, eye in sorted(worst.items()))
    return [Case(name, passed, f"{visited}; codes from reset {training_path}; "
                               f"run_errors {result.run_errors} of {result.run_bits}")]


def gain_short(folder):
    """A plant too weak for pk_gain 7: fail with gain_short, codes held."""
    plant = corner_plant("tt").scaled(WEAK_SCALE)
    result = rtl_loop.train(plant, folder / "gain_short", seed=7, trace_every=16,
                            fail_words=FAIL_WORDS, pattern=PATTERN)
    passed, text = fail_case(result, "gain_short")
    return [Case("gain_short", passed and result.codes["pk_gain"] == 7,
                 f"cursors x{WEAK_SCALE:g}: {text} pk_gain {result.codes['pk_gain']}")]


def crossing(folder):
    """The plant of the least front-end gain: it trains, or fails with a flag."""
    plant = corner_plant(CROSSING)
    result = rtl_loop.train(plant, folder / "crossing", seed=8, fail_words=FAIL_WORDS,
                            pattern=PATTERN)
    flags = [name for name in ("trim_fail", "offset_fail", "adapt_fail", "gain_short")
             if result.status[name]]
    if result.status["state"] == "run":
        eye = eye_at(plant, result.codes)
        passed = trained_ok(result) and eye >= EYE_MIN
        text = f"run, train_words {result.train_words} eye_lsb {eye:.3f}"
    else:
        passed = result.status["state"] == "fail" and bool(flags)
        text = f"{result.status['state']} with {', '.join(flags) or 'no flag'}"
    return [Case("crossing", passed, f"{CROSSING}: {text} {code_text(result.codes)}")]


def needs_no_gain(folder):
    """A plant whose outer codes are frequent at pk_gain 0 trains to run there."""
    plant = corner_plant("ss_cold").scaled(STRONG_SCALE)
    result = rtl_loop.train(plant, folder / "pk_gain_0", seed=9, pattern=PATTERN)
    eye = eye_at(plant, result.codes)
    return [Case("pk_gain_0", trained_ok(result) and result.codes["pk_gain"] == 0
                 and eye >= EYE_MIN,
                 f"ss_cold cursors x{STRONG_SCALE:g}: state {result.status['state']} "
                 f"train_words {result.train_words} eye_lsb {eye:.3f} {code_text(result.codes)}")]


def silence(folder):
    """No data from reset: no fail, the signal flag set, adaptation waiting."""
    job = {"plants": {"silent": silent_plant()}, "plant": "silent", "seed": 10,
           "pattern": PATTERN, "max_words": SILENT_WORDS + rtl_loop.HANG_WORDS,
           "words": SILENT_WORDS, "trace_every": 256}
    result = rtl_loop.run(job, folder / "silence")
    status = result.status
    passed = status["state"] == "adapt" and status["no_signal"] == 1 and result.entered_fail is None
    return [Case("silence", passed, f"state {status['state']} no_signal {status['no_signal']} "
                                    f"after {result.words} words {code_text(result.codes)}")]


def late_start(folder):
    """Silence, then data from word LATE_WORDS on: it trains without a restart."""
    plant = corner_plant("tt")
    result = rtl_loop.train(silent_plant(), folder / "late_start", seed=11,
                            max_words=LATE_WORDS + TRAIN_WORDS, run_words=2048,
                            events=[{"word": LATE_WORDS, "swap": "data"}],
                            plants={"data": plant}, pattern=PATTERN)
    if result.entered_run is None:
        return [Case("late_start", False, f"state {result.status['state']} after {result.words}")]
    words = result.entered_run - LATE_WORDS
    eye = eye_at(plant, result.codes)
    lock, errors, bits = checker_registers(result)
    passed = (result.status["state"] == "run" and words <= TRAIN_WORDS and eye >= EYE_MIN
              and lock == 1 and errors == 0)
    return [Case("late_start", passed,
                 f"data at word {LATE_WORDS}, run at {result.entered_run} ({words} words on) "
                 f"eye_lsb {eye:.3f} checker lock {lock} errors {errors} bits {bits}")]


def stop_and_return(folder):
    """A trained lane whose data stops for STOP_WORDS: codes held, the eye back."""
    plant = corner_plant("tt")
    stop, back = 64, 64 + STOP_WORDS
    events = [{"run_word": stop, "swap": "silent"}, {"run_word": back, "swap": "plant"}]
    result = rtl_loop.train(plant, folder / "stop_return", seed=12, trace_every=64,
                            run_words=back + RETURN_WORDS, events=events,
                            plants={"silent": silent_plant()}, pattern=PATTERN)
    if result.entered_run is None:
        return [Case("stop_return", False, f"state {result.status['state']}, never trained")]
    start = result.entered_run
    before = codes_at(next(entry for entry in result.trace if entry["word"] >= start + stop))
    moved = held_after(result, start + stop + DETECT_WORDS, start + back)
    eye = eye_at(plant, result.codes)
    status = result.status
    passed = (not moved and status["state"] == "run" and not status["eye_lost"]
              and not status["no_signal"] and eye >= EYE_MIN)
    return [Case("stop_return", passed,
                 f"codes moved while silent {moved or 'none'}; eye_lsb before {eye_at(plant, before):.3f} "
                 f"after {eye:.3f}; state {status['state']} eye_lost {status['eye_lost']} "
                 f"events 0x{result.registers['events']:04x}")]


def pause_in_trim(folder):
    """A manual pause inside trim: trims within one code of an unpaused run."""
    plant = corner_plant("tt")
    pause = [{"word": PAUSE_AT, "write": [CONTROL, MANUAL]},
             {"word": PAUSE_AT + PAUSE_WORDS, "write": [CONTROL, rtl_loop.RUN_LOOPS]}]
    plain = rtl_loop.train(plant, folder / "unpaused", seed=13, pattern=PATTERN)
    paused = rtl_loop.train(plant, folder / "paused", seed=13, events=pause, pattern=PATTERN)
    apart = max(abs(a - b) for a, b in zip(plain.codes["trim"], paused.codes["trim"]))
    passed = trained_ok(plain) and trained_ok(paused) and apart <= 1
    return [Case("pause_in_trim", passed,
                 f"pause of {PAUSE_WORDS} words at word {PAUSE_AT}: trims at most {apart} codes "
                 f"from the unpaused run; states {plain.status['state']} and "
                 f"{paused.status['state']}")]


def checker_random(folder):
    """The checker on PRBS31 data, which no PRBS7 predicts: no lock in run."""
    plant = corner_plant("tt")
    result = rtl_loop.train(plant, folder / "checker_random", seed=14,
                            run_words=CHECKER_WORDS, pattern="prbs31")
    if result.entered_run is None:
        return [Case("checker_random", False, f"state {result.status['state']}, never trained")]
    locks = [word for word, value in result.visited("prbs_lock", since=result.entered_run)
             if value == 1]
    lock, errors, bits = checker_registers(result)
    return [Case("checker_random", not locks and lock == 0,
                 f"lock {lock} locked at {locks or 'no word'} over {CHECKER_WORDS} run words, "
                 f"bits {bits}")]


def checker_jump(folder):
    """Lock in run, a phase jump drops and regains it, a restart clears it."""
    plant = corner_plant("tt")
    reads = [{"run_word": RESTART_AT + 8, "read": address}
             for address in PRBS_REGISTERS.values()]
    events = [{"run_word": JUMP_AT, "jump": JUMP_BITS},
              {"run_word": RESTART_AT - 8, "read": 0x30},
              {"run_word": RESTART_AT, "write": [CONTROL, rtl_loop.RUN_LOOPS | rtl_loop.RESTART]}]
    result = rtl_loop.train(plant, folder / "checker_jump", seed=15, run_words=RESTART_AT + 64,
                            events=events + reads, pattern=PATTERN)
    if result.entered_run is None:
        return [Case("checker_jump", False, f"state {result.status['state']}, never trained")]
    start = result.entered_run
    changes = result.visited("prbs_lock", since=start)
    locked = [word - start for word, value in changes if value == 1]
    dropped = [word - start for word, value in changes if value == 0]
    after_jump = [word for word in dropped if JUMP_AT <= word < RESTART_AT]
    relocked = [word for word in locked if after_jump and word > after_jump[0]]
    cleared = [value for _, value in result.reads[-len(PRBS_REGISTERS):]]
    errors_before = result.reads[0][1] if result.reads else None
    passed = (bool(locked) and locked[0] < JUMP_AT and bool(after_jump) and bool(relocked)
              and relocked[0] < RESTART_AT and cleared == [0] * len(PRBS_REGISTERS))
    return [Case("checker_jump", passed,
                 f"lock at run word {locked[:1] or 'none'}, jump of {JUMP_BITS} bits at {JUMP_AT}: "
                 f"dropped at {after_jump[:1] or 'none'} regained at {relocked[:1] or 'none'}; "
                 f"errors before restart {errors_before}; after restart {cleared}")]


def equaliser_match(folder):
    """Decisions of the RTL in manual mode against the model's equaliser, bit for bit."""
    taps = {"ffe_pre": 3, "ffe_post": -4, "dfe_tap": -50}
    events = [{"word": rtl_loop.FIRST_WRITE, "write": [CONTROL, MANUAL]}]
    events += [{"word": rtl_loop.FIRST_WRITE, "write": [CODE_REGISTERS[name], value & 0xFFFF]}
               for name, value in taps.items()]
    job = {"plants": {"tt": corner_plant("tt")}, "plant": "tt", "seed": 5, "max_words": 3000,
           "words": 2600, "events": events, "record": {"word": 400, "words": 2000}}
    result = rtl_loop.run(job, folder / "equaliser")
    codes = np.array([int(c) for c in result.record["codes"]])
    decided = np.array([int(c) for c in result.record["decisions"]], dtype=np.uint8)
    reference = dsp.equalise(codes, taps["ffe_pre"], taps["ffe_post"], taps["dfe_tap"])

    # reference[i] decides sample i + 1; the RTL's decisions trail by a fixed lag
    settle, span = 64, reference.size - 512
    best = min(range(0, 257), key=lambda lag: np.count_nonzero(
        reference[settle:span] != decided[settle + lag:span + lag]))
    mismatches = int(np.count_nonzero(reference[settle:span] != decided[settle + best:span + best]))
    return [Case("equaliser", mismatches == 0,
                 f"ffe_pre {taps['ffe_pre']} ffe_post {taps['ffe_post']} dfe_tap {taps['dfe_tap']} "
                 f"bits {span - settle} mismatches {mismatches} lag {best}")]


# Writes that don't fit, each refused with write_error set
BAD_WRITES = [
    ("pk_gain 8",              0x10, 8),
    ("lf_corner 4",            0x11, 4),
    ("lf_gain 16",             0x12, 16),
    ("lf_start 16",            0x13, 16),
    ("offset 64",              0x14, 64),
    ("level 0",                0x15, 0),
    ("level 128",              0x15, 128),
    ("dfe_tap +1",             0x16, 1),
    ("dfe_tap -129",           0x16, -129 & 0xFFFF),
    ("ffe_pre 32",             0x17, 32),
    ("ffe_post -33",           0x18, -33 & 0xFFFF),
    ("trim13 64",              0x2D, 64),
    ("reserved 0x05",          0x05, 1),
    ("reserved 0x2e",          0x2E, 1),
    ("status, read-only",      0x01, 0),
    ("prbs_errors, read-only", 0x30, 0),
]
NO_REGISTER = (0x01, 0x05, 0x2E, 0x30)

# Writes in range, with the value read back (signed fields sign-extended)
GOOD_WRITES = [
    ("lf_corner 1",            0x11, 1,              1),
    ("dfe_tap -128",           0x16, -128 & 0xFFFF,  -128),
    ("ffe_pre -32",            0x17, -32 & 0xFFFF,   -32),
]


def register_writes(folder):
    """Writes out of range refused and flagged, writes in range taken."""
    plan = [(label, address, value, None) for label, address, value in BAD_WRITES] + GOOD_WRITES
    word, events = 16, [{"word": rtl_loop.FIRST_WRITE, "write": [CONTROL, MANUAL]}]
    for _, address, value, _ in plan:
        steps = [{"read": address}, {"write": [address, value]}, {"read": STATUS},
                 {"read": address}, {"write": [CONTROL, MANUAL | CLEAR_ERROR]}, {"read": STATUS}]
        for step in steps:
            events.append(dict(step, word=word))
            word += 4
    job = {"plants": {"tt": corner_plant("tt")}, "plant": "tt", "seed": 6,
           "max_words": word + 256, "words": word + 16, "events": events}
    result = rtl_loop.run(job, folder / "writes")
    reads = result.reads
    if len(reads) != 4 * len(plan):
        raise BenchError(f"writes: {len(reads)} reads returned, expected {4 * len(plan)}")
    missed = []
    for n, (label, address, value, expected) in enumerate(plan):
        (_, before), (_, status), (_, after), (_, cleared) = reads[4 * n:4 * n + 4]
        refused = expected is None
        if address in NO_REGISTER:
            kept = True
        else:
            kept = after == before if refused else after == expected
        if bool(status >> 6 & 1) != refused or not kept or cleared >> 6 & 1:
            missed.append(label)
    return [Case("register_writes", not missed,
                 f"{len(BAD_WRITES)} refused writes, {len(GOOD_WRITES)} taken, "
                 f"missed {missed or 'none'}")]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def jobs(folder):
    """Every job as (names of its cases, call), in the order printed."""
    errors = [0.0] * 14
    errors[6] = errors[13] = -0.008
    tt_low_six = with_comparators(corner_plant("tt"), mission_error=errors)
    work = [(("training", "offset_drift", "checker_run"), lambda: training_and_offset(folder))]
    work += [((f"lf_start_seed_{seed}", f"loops_seed_{seed}"),
              lambda seed=seed: lf_starts(folder, seed)) for seed in SEEDS]
    work += [("gain_short", lambda: gain_short(folder)),
             ("crossing", lambda: crossing(folder)),
             ("pk_gain_0", lambda: needs_no_gain(folder)),
             ("silence", lambda: silence(folder)),
             ("late_start", lambda: late_start(folder)),
             ("stop_return", lambda: stop_and_return(folder)),
             ("pause_in_trim", lambda: pause_in_trim(folder)),
             ("checker_random", lambda: checker_random(folder)),
             ("checker_jump", lambda: checker_jump(folder))]
    work += [("trim_fail", lambda: trim_beyond_range(folder)),
             ("offset_fail", lambda: offset_beyond_range(folder)),
             ("lf_offset_plus", lambda: low_pass_offset(folder, 0.004)),
             ("lf_offset_minus", lambda: low_pass_offset(folder, -0.004)),
             ("temperature", lambda: temperature_swing(folder)),
             ("agc_ss_hot", lambda: agc_in_run(folder, "agc_ss_hot", corner_plant("ss_hot"))),
             ("agc_tt_comparator6", lambda: agc_in_run(folder, "agc_tt_comparator6", tt_low_six)),
             ("equaliser", lambda: equaliser_match(folder)),
             ("register_writes", lambda: register_writes(folder))]
    return [((names,) if isinstance(names, str) else names, call) for names, call in work]


def attempt(names, call):
    """A job's case lines; a run that neither trains nor fails misses every case of it."""
    try:
        return call()
    except rtl_loop.LoopTimeout as error:
        return [Case(name, False, f"hung: {error}") for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench: the loops closed around the plant")
    parser.add_argument("--case", metavar="NAME",
                        help="run one case with the others of its job; the exit status is then its result")
    args = parser.parse_args(argv)
    folder = spice.work_dir("logic")
    try:
        work = jobs(folder)
        if args.case:
            work = [job for job in work if args.case in job[0]]
            if not work:
                raise BenchError(f"no case named {args.case}")
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            results = list(pool.map(lambda job: attempt(*job), work))
    except (rtl_loop.LoopError, PlantError, BenchError, ValueError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    cases = [case for group in results for case in group]
    failures = sum(not case.passed for case in cases)
    for case in cases:
        print(f"{case.name:<22} {'pass' if case.passed else 'miss'}  {case.figures}")
    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    if args.case:
        return 0 if all(case.passed for case in cases if case.name == args.case) else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
