# ==============================================================================
# rtl_loop.py : Verilated rx_top trained around a plant
# ==============================================================================

import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

from model.plant import Plant

ROOT        = Path(__file__).resolve().parents[1]
SIMULATOR   = ROOT / "build" / "rtl" / "loop" / "rx_loop_tb"
TEST        = "tb.loop_test"
HANG_WORDS  = 256           # words past the budget before a run counts as hung
FIRST_WRITE = 8             # first word with the core out of reset, with margin
STATES      = {0: "reset", 1: "trim", 2: "offset", 3: "adapt", 4: "run", 5: "fail"}

# Control register values
RUN_LOOPS   = 0x0004
RESTART     = 0x0002
MANUAL      = 0x0001


class LoopError(RuntimeError):
    """The simulator crashed, failed or returned no result."""


class LoopTimeout(LoopError):
    """The sequence reached neither run nor fail within its words."""


@dataclass
class Result:
    codes:        dict
    status:       dict
    train_words:  int
    trace:        list
    events:       list
    run_errors:   int | None
    run_bits:     int
    entered_run:  int | None
    entered_fail: int | None
    end:          str
    words:        int
    cpu_s:        float
    registers:    dict
    reads:        list = field(default_factory=list)
    record:       dict = field(default_factory=dict)

    def visited(self, name, since=0):
        """Codes of a port in the order visited from word since, with the word of each."""
        values = []
        for word, event, value in self.events:
            if event != name:
                continue
            if word <= since:
                values = [(since, value)]
            else:
                values.append((word, value))
        return values


def plant_table(plant):
    """A plant, a path to one or its table, checked, as a table."""
    if isinstance(plant, Plant):
        return plant.to_dict()
    if isinstance(plant, (str, Path)):
        return Plant.load(plant).to_dict()
    return Plant(plant).to_dict()


def status_fields(value):
    return {"state":       STATES.get(value & 7, f"code {value & 7}"),
            "trim_fail":   (value >> 3) & 1,
            "offset_fail": (value >> 4) & 1,
            "adapt_fail":  (value >> 5) & 1,
            "write_error": (value >> 6) & 1,
            "gain_short":  (value >> 7) & 1,
            "no_signal":   (value >> 8) & 1,
            "eye_lost":    (value >> 9) & 1}


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def run(job, folder):
    """Run one job in its own folder and return its Result.

    job holds "plants" (name to plant, path or table), "plant" (the first),
    "seed", "max_words" (to reach run or fail), and optionally "pattern"
    ("prbs31", the default, or "prbs7"), "words", "run_words", "fail_words",
    "events" (each at "word" or "run_word", with "write": [address, value],
    "read": address, "swap": plant name, "jump": bits, or "restart": true),
    "trace_every" and "record" ({"word" or "run_word", "words"}). A run that crashes,
    returns nothing or reaches max_words in neither run nor fail raises.
    """
    from cocotb_tools.runner import get_results, get_runner

    if not SIMULATOR.exists():
        raise LoopError(f"{SIMULATOR} is not built (make rtl-loop)")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    job = dict(job, plants={name: plant_table(plant) for name, plant in job["plants"].items()})
    if job["plant"] not in job["plants"]:
        raise LoopError(f"no plant named {job['plant']}")
    job_path, result_path, log_path = folder / "job.json", folder / "result.json", folder / "sim.log"
    job_path.write_text(json.dumps(job))
    result_path.unlink(missing_ok=True)

    # The simulator's Python imports the test and the model from the project root
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner = get_runner("verilator")
    try:
        results = runner.test(test_module=TEST, hdl_toplevel="rx_loop_tb",
                              hdl_toplevel_lang="verilog", build_dir=SIMULATOR.parent,
                              test_dir=folder, results_xml=str(folder / "results.xml"),
                              extra_env={"LOOP_JOB": str(job_path), "LOOP_RESULT": str(result_path)},
                              log_file=log_path)
        tests, failed = get_results(Path(results))
    except (RuntimeError, SystemExit) as error:
        raise LoopError(f"{folder.name}: simulator failed ({error})\n{tail(log_path)}") from error
    if tests != 1 or failed:
        raise LoopError(f"{folder.name}: the loop test failed\n{tail(log_path)}")
    if not result_path.exists():
        raise LoopError(f"{folder.name}: no result written\n{tail(log_path)}")
    raw = json.loads(result_path.read_text())
    if not raw.get("complete"):
        raise LoopError(f"{folder.name}: incomplete result")
    if raw["end"] == "timeout":
        raise LoopTimeout(f"{folder.name}: neither run nor fail after {raw['words']} words")
    return result_of(raw)


def result_of(raw):
    registers = raw["registers"]
    missing = [name for name, value in registers.items() if value is None]
    if missing:
        raise LoopError(f"registers not read: {', '.join(missing)}")
    ports = raw["ports"]
    codes = {name: ports[name] for name in ("pk_gain", "lf_corner", "lf_gain", "offset")}
    codes["trim"] = ports["trim"]
    codes.update({name: registers[name] for name in ("level", "dfe_tap", "ffe_pre", "ffe_post")})
    status = status_fields(registers["status"])
    status["trim_fail_mask"] = registers["trim_fail_mask"]
    columns = raw["trace_columns"]
    trace = [dict(zip(columns, row)) for row in raw["trace"]]
    return Result(codes=codes, status=status, train_words=registers["train_words"], trace=trace,
                  events=raw["events"], run_errors=raw["run_errors"], run_bits=raw["run_bits"],
                  entered_run=raw["entered_run"], entered_fail=raw["entered_fail"],
                  end=raw["end"], words=raw["words"], cpu_s=raw["cpu_s"],
                  registers=registers, reads=raw["reads"], record=raw.get("record", {}))


def tail(path, lines=30):
    path = Path(path)
    if not path.exists():
        return "(no simulator log)"
    return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])


# ------------------------------------------------------------------------------
# Training from reset
# ------------------------------------------------------------------------------

def train(plant, folder, seed, lf_start=None, max_words=20000, trace_every=64, run_words=64,
          events=(), fail_words=256, pattern="prbs31", plants=None):
    """Train from reset release (from a restart when lf_start is given).

    A given lf_start is written and the sequence restarted from trim, so
    train_words counts from that restart. The run ends run_words after entering
    run or fail_words after entering fail. plants names further plants that
    events may swap in.
    """
    schedule = list(events)
    if lf_start is not None:
        schedule = [{"word": FIRST_WRITE, "write": [0x13, lf_start]},
                    {"word": FIRST_WRITE, "write": [0x00, RUN_LOOPS | RESTART], "restart": True}]
        schedule += list(events)
    job = {"plants": dict(plants or {}, plant=plant), "plant": "plant", "seed": seed,
           "pattern": pattern, "max_words": max_words + HANG_WORDS, "run_words": run_words,
           "fail_words": fail_words, "trace_every": trace_every, "events": schedule}
    return run(job, folder)
