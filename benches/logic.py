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
TRAIN_WORDS   = 20_000      # the specification's training limit
EYE_MIN       = 1.5         # LSB
ISI_MAX       = 5e-3        # V, residual ISI after FFE and DFE
LF_SPREAD     = 2           # codes between the trainings from lf_gain 0 and 15
SEEDS         = range(1, 11)
LONG_WORDS    = 100_000
FOLLOW_WORDS  = 40_000      # run after the hot plant replaces the cold one
FAIL_WORDS    = 512         # words watched in the fail state
EYE_BITS      = eye_pattern()
CASES         = spice.ROOT / "tests" / "cases" / "logic"

# Register addresses and control values
CONTROL, STATUS = 0x00, 0x01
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

    A cursor's swing for symbols of +-1 is half of g[k] after the FFE.
    """
    cursors = plant.cursors(codes["pk_gain"], codes["lf_gain"])
    index, _, equalised = ffe_cursors(cursors, (codes["ffe_pre"], codes["ffe_post"], 0))
    rest = (index != 0) & (index != 1)
    return float(equalised[index == 2][0] / 2), float(np.abs(equalised[rest]).sum() / 2)


def codes_at(entry):
    """Codes of a trace entry in the form eye_at takes."""
    codes = {name: entry[name] for name in ("pk_gain", "lf_gain", "offset", "level", "dfe_tap",
                                            "ffe_pre", "ffe_post")}
    codes["trim"] = [entry[f"trim{k}"] for k in range(14)]
    return codes


def run_entries(result):
    return [entry for entry in result.trace
            if result.entered_run is not None and entry["word"] >= result.entered_run]


def held_after(result, word):
    """Codes that changed in the trace after word, by name."""
    rows = [entry for entry in result.trace if entry["word"] >= word]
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
                            trace_every=256)
    cases = []
    if result.entered_run is None:
        return [Case("training", False, f"state {result.status['state']} "
                                        f"train_words {result.train_words}"),
                Case("offset_drift", False, "no run")]
    trained = codes_at(next(entry for entry in result.trace if entry["word"] >= result.entered_run))
    eye = eye_at(plant, trained)
    cases.append(Case("training", trained_ok(result) and eye >= EYE_MIN and result.run_errors == 0,
                      f"train_words {result.train_words} eye_lsb {eye:.3f} {code_text(trained)} "
                      f"run_errors {result.run_errors} of {result.run_bits}"))

    # offset code over the long run
    visited = result.visited("offset", since=result.entered_run)
    codes = [value for _, value in visited]
    reference = trained["offset"]
    worst = max(abs(code - reference) for code in codes)
    cases.append(Case("offset_drift", worst <= 1,
                      f"trained {reference} visited {sorted(set(codes))} changes "
                      f"{len(visited) - 1} over {result.words - result.entered_run} words"))
    return cases


def lf_starts(folder, seed):
    """Training from lf_gain 0 and 15 with one noise seed."""
    plant = corner_plant("tt")
    results = {start: rtl_loop.train(plant, folder / f"lf_start_{start}_seed_{seed}", seed=seed,
                                     lf_start=start, run_words=64)
               for start in (0, 15)}
    passed, parts = True, []
    for start, result in results.items():
        codes = result.codes
        cursor2, residual = equalised_cursors(plant, codes)
        inside = 0 < codes["lf_gain"] < 15
        passed &= trained_ok(result) and residual <= ISI_MAX and not (inside and codes["ffe_post"])
        parts.append(f"from {start}: lf_gain {codes['lf_gain']} ffe_post {codes['ffe_post']} "
                     f"cursor2_mv {cursor2 * 1e3:.2f} isi_mv {residual * 1e3:.2f} "
                     f"train_words {result.train_words}")
    passed &= abs(results[0].codes["lf_gain"] - results[15].codes["lf_gain"]) <= LF_SPREAD
    return [Case(f"lf_start_seed_{seed}", passed, ", ".join(parts))]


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
    """Every case as (name, call), in the order printed."""
    errors = [0.0] * 14
    errors[6] = errors[13] = -0.008
    tt_low_six = with_comparators(corner_plant("tt"), mission_error=errors)
    work = [("training", lambda: training_and_offset(folder))]
    work += [(f"lf_start_seed_{seed}", lambda seed=seed: lf_starts(folder, seed)) for seed in SEEDS]
    work += [("trim_fail", lambda: trim_beyond_range(folder)),
             ("offset_fail", lambda: offset_beyond_range(folder)),
             ("lf_offset_plus", lambda: low_pass_offset(folder, 0.004)),
             ("lf_offset_minus", lambda: low_pass_offset(folder, -0.004)),
             ("temperature", lambda: temperature_swing(folder)),
             ("agc_ss_hot", lambda: agc_in_run(folder, "agc_ss_hot", corner_plant("ss_hot"))),
             ("agc_tt_comparator6", lambda: agc_in_run(folder, "agc_tt_comparator6", tt_low_six)),
             ("equaliser", lambda: equaliser_match(folder)),
             ("register_writes", lambda: register_writes(folder))]
    return work


def attempt(name, call):
    """A case's lines; a run that neither trains nor fails is a miss of its own."""
    try:
        return call()
    except rtl_loop.LoopTimeout as error:
        return [Case(name, False, f"hung: {error}")]


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench: the loops closed around the plant")
    parser.add_argument("--case", metavar="NAME",
                        help="run one case alone; the exit status is then its result")
    args = parser.parse_args(argv)
    folder = spice.work_dir("logic")
    try:
        work = jobs(folder)
        if args.case:
            work = [job for job in work if job[0] == args.case]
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
    return 1 if args.case and failures else 0


if __name__ == "__main__":
    sys.exit(main())
