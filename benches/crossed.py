# ==============================================================================
# crossed.py : block benches at the crossed corners
# ==============================================================================
# Run from the project root as python3 -m benches.crossed run [--bench NAME]
# [--crossing NAME] [--cpus LIST], or python3 -m benches.crossed table. The
# sign-off bench crossed runs python3 -m benches.crossed gain.
#
# Each run is one bench at one crossing, in its own folder under
# build/crossed/CROSSING/BENCH, with the crossing's values in SIGNOFF_PROCESS,
# _VDD, _TEMP, _RFAC, _CFAC, _CWIRE and its name in SIGNOFF_CORNER. The runs
# go bench by bench, cheapest first, and the table is written after each one.

import argparse
import json
import os
import resource
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from benches import ctle, spice
from benches.comparator import CM_RANGE

ROOT        = spice.ROOT
CONFIG_FILE = ROOT / "signoff" / "lane.toml"
BUILD       = ROOT / "build" / "crossed"
TABLE_FILE  = BUILD / "crossed.md"
REPORT_FILE = ROOT / "build" / "signoff" / "lane" / "report.json"


class CrossedError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Crossing:
    name:    str
    process: str
    vdd:     float
    temp:    float
    rfac:    float
    cfac:    float
    base:    str           # locked corner of the same devices and temperature
    reason:  str
    cwire:   float = 0.15e-15

    def environment(self):
        return {"SIGNOFF_CORNER":  self.name,
                "SIGNOFF_PROCESS": self.process,
                "SIGNOFF_VDD":     f"{self.vdd:g}",
                "SIGNOFF_TEMP":    f"{self.temp:g}",
                "SIGNOFF_RFAC":    f"{self.rfac:g}",
                "SIGNOFF_CFAC":    f"{self.cfac:g}",
                "SIGNOFF_CWIRE":   f"{self.cwire:g}"}


# rlow is rfac 0.8 with cfac 0.9, rhigh is rfac 1.2 with cfac 1.1. The locked
# ss_cold and ss_hot are ss_*_lv_rhigh, and ff_hot is ff_hot_hv_rlow.
CROSSINGS = [
    Crossing("ss_cold_hv_rhigh", "ss", 0.735, -20, 1.2, 1.1, "ss_cold",
             "slow devices on the high supply, passives at their own end"),
    Crossing("ss_cold_hv_rlow",  "ss", 0.735, -20, 0.8, 0.9, "ss_cold",
             "highest ADC common mode: high supply, load resistors low"),
    Crossing("ss_hot_hv_rlow",   "ss", 0.735, 105, 0.8, 0.9, "ss_hot",
             "the same at 105 C"),
    Crossing("ss_hot_lv_rlow",   "ss", 0.665, 105, 0.8, 0.9, "ss_hot",
             "least front-end gain: slow hot devices, low supply, load resistors low"),
    Crossing("ff_hot_lv_rlow",   "ff", 0.665, 105, 0.8, 0.9, "ff_hot",
             "fast devices on the low supply, passives at their own end"),
    Crossing("ff_hot_lv_rhigh",  "ff", 0.665, 105, 1.2, 1.1, "ff_hot",
             "lowest ADC common mode: low supply, load resistors high"),
]


def crossing_named(name):
    for crossing in CROSSINGS:
        if crossing.name == name:
            return crossing
    raise CrossedError(f"no crossing named {name}")


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Bench:
    name:    str           # the prefix of its figures in the rows
    command: tuple
    about:   str


# Cheapest first. The model stage runs whole, long run included, because
# its million bits cost under a CPU second against ten minutes of simulation.
BENCHES = [
    Bench("adc_timing", ("python3", "-m", "benches.adc_timing"),
          "clock path, bench edge to decision instant"),
    Bench("ctle",       ("python3", "-m", "benches.ctle"),
          "front end: gain, boost, compression, supply, common mode"),
    Bench("model",      ("python3", "-m", "benches.lane", "--stage", "model"),
          "model stage: block simulations, training, eye, long run"),
    Bench("comparator", ("python3", "-m", "benches.comparator"),
          "comparator and clock buffer on ideal sources, and the ladder taps kicked by both "
          "clocked slices"),
]


def bench_named(name):
    for bench in BENCHES:
        if bench.name == name:
            return bench
    raise CrossedError(f"no bench named {name}")


# ------------------------------------------------------------------------------
# Rows and budgets
# ------------------------------------------------------------------------------

@dataclass
class Limit:
    figure:  str           # bench.figure
    minimum: float = None
    maximum: float = None
    source:  str = ""      # row name, or the budget's reason
    row:     bool = True
    stretch: bool = False
    corners: list = field(default_factory=list)

    def text(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}"
        if self.minimum is not None:
            return f">= {self.minimum:g}"
        return f"<= {self.maximum:g}"

    def met(self, value):
        if self.minimum is not None and value < self.minimum:
            return False
        return self.maximum is None or value <= self.maximum


# Budgets of the architecture that no row holds
BUDGETS = [
    Limit("ctle.out_cm_v", *CM_RANGE, "comparator common mode (architecture 4)", row=False),
    Limit("ctle.ladder_mid_v", *CM_RANGE, "comparator common mode (architecture 4)", row=False),
    Limit("comparator.cmp_decision_adc_cm_ps", None, 60, "1 mV decision at the ADC common mode "
          "(architecture 4)", row=False),
    Limit("comparator.cmp_decision_ps",     None, 60, "1 mV decision over the characterised "
          "common mode", row=False),
    Limit("comparator.cmp_valid_ps",        None, 80, "SR latch output valid (architecture 4)",
          row=False),
    Limit("comparator.trim_gap_mv",         None, 6, "largest trim gap (architecture 4)",
          row=False),
    Limit("comparator.trim_overlap_mv",     None, 0,
          "each bit at most the lower bits' sum plus bit 0 (architecture 3)", row=False),
    Limit("comparator.trim_reversals",      None, 0, "no bit lowers the threshold", row=False),
    Limit("comparator.trim_range_sigmas",   4.5, None, "trim range in raw offset sigma "
          "(architecture 3)", row=False),
    Limit("comparator.cmp_power_uw",        None, 40, "comparator at 4 GHz (architecture 3)",
          row=False),
    Limit("comparator.cal_failures",        None, 0, "cal decisions against the trim map",
          row=False),
    Limit("comparator.kickback_mission_mv", None, 2, "kickback at the decision (architecture 4)",
          row=False),
    Limit("comparator.kickback_cal_mv",     None, 2, "kickback at the decision (architecture 4)",
          row=False),
    Limit("model.noise_gain", None, 1.5, "front-end noise gain (architecture 4)", row=False),
    Limit("model.tail_mv", None, 35, "tail T at 1e-12 (architecture 4)", row=False),
    Limit("model.common_mode_v", *CM_RANGE, "comparator common mode (architecture 4)", row=False),
    Limit("model.ladder_mid_v", *CM_RANGE, "comparator common mode (architecture 4)", row=False),
    Limit("model.lf_gain", 2, 13, "lf_gain null two codes inside the range (architecture 6)",
          row=False),
]


def load_config(path=CONFIG_FILE):
    """The sign-off configuration with its included limits: benches and rows."""
    path = Path(path)
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    rows = []
    included = config.get("include")
    if included:
        with open(ROOT / included, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    rows += config.get("spec", [])
    if not rows:
        raise CrossedError(f"{path}: no [[spec]] rows")
    return config.get("bench", []), rows


def row_limits(rows):
    """A Limit for every row with a min or max."""
    limits = []
    for row in rows:
        if "figure" not in row or "name" not in row:
            raise CrossedError(f"row without name or figure: {row}")
        if "min" not in row and "max" not in row:
            continue
        limits.append(Limit(row["figure"], row.get("min"), row.get("max"), row["name"],
                            row=True, stretch=bool(row.get("stretch")),
                            corners=list(row.get("corners", []))))
    return limits


def limits_for(bench_name, limits):
    return [limit for limit in limits if limit.figure.split(".", 1)[0] == bench_name]


def judge(limit, value, base=None):
    """Verdict of one figure: met, miss, or a miss that holds nothing."""
    if value is None:
        return "missing"
    if limit.met(value):
        return "met"
    if limit.stretch:
        return "miss (stretch)"
    if limit.row and limit.corners and base not in limit.corners:
        return "miss (row not held there)"
    return "miss"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def figures_of(text):
    """Every 'name = number' line of a bench's output, names as printed."""
    return spice.measures(text)


def bench_environment(extra):
    """This environment without sign-off's netlist and header, plus extra."""
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_") and key != "CORNER"}
    environment.update(extra)
    return environment


def run_command(command, folder, extra_environment, cpus=None):
    """One bench command in folder; its figures, exit code, error line and CPU."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = bench_environment(dict(extra_environment, SIGNOFF_DIR=str(folder / "work")))
    prefix = ["taskset", "-c", cpus] if cpus else []
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "stdout.txt", "w") as out, open(folder / "stderr.txt", "w") as err:
        code = subprocess.run(prefix + list(command), cwd=ROOT, env=environment,
                              stdout=out, stderr=err).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    stdout = (folder / "stdout.txt").read_text()
    stderr = (folder / "stderr.txt").read_text().strip().splitlines()
    result = {"command": " ".join(command), "returncode": code, "cpu_s": round(cpu, 1),
              "figures": figures_of(stdout),
              "error": (stderr[-1] if stderr else "no message") if code else ""}
    return result


def run_one(bench, crossing, cpus=None):
    folder = BUILD / crossing.name / bench.name
    print(f"crossed: {bench.name} at {crossing.name}", flush=True)
    result = run_command(bench.command, folder, crossing.environment(), cpus)
    result.update(bench=bench.name, crossing=crossing.name)
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    state = "ran" if result["returncode"] == 0 else f"failed: {result['error']}"
    print(f"crossed: {bench.name} at {crossing.name} {state}, {result['cpu_s']} CPU s",
          flush=True)
    return result


def load_results(build=BUILD):
    """Every stored run, keyed by (bench, crossing)."""
    results = {}
    for path in sorted(Path(build).glob("*/*/result.json")):
        result = json.loads(path.read_text())
        for key in ("bench", "crossing", "returncode", "figures", "cpu_s"):
            if key not in result:
                raise CrossedError(f"{path}: no {key}")
        results[(result["bench"], result["crossing"])] = result
    return results


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def value_text(value):
    if value is None:
        return ""
    if float(value).is_integer() and abs(value) < 1e7:
        return f"{int(value)}"
    return f"{value:.4g}"


def bench_verdict(result, limits, crossing):
    """Failed, or the misses of one run against its bench's limits."""
    if result is None:
        return "not run", []
    if result["returncode"] != 0:
        return f"failed: {result['error']}", []
    misses = []
    for limit in limits:
        name = limit.figure.split(".", 1)[1]
        verdict = judge(limit, result["figures"].get(name), crossing.base)
        if verdict != "met":
            misses.append((limit, verdict))
    binding = [limit.figure for limit, verdict in misses
               if verdict in ("miss", "missing")]
    return ("ran" if not binding else "misses " + ", ".join(binding)), misses


def reference_figures(report_path, benches=BENCHES, crossings=CROSSINGS):
    """Figures of the locked corners alike from a sign-off report's run folders."""
    folder = Path(report_path).parent / "spec"
    found = {}
    for bench in benches:
        for corner in dict.fromkeys(crossing.base for crossing in crossings):
            log = folder / bench.name / corner / "command.log"
            if log.exists():
                found[(bench.name, corner)] = figures_of(log.read_text())
    return found


def write_table(results, limits, path=TABLE_FILE, crossings=CROSSINGS, benches=BENCHES,
                reference=None):
    """The crossings, the state of every run and every figure by bench.

    reference holds figures of the locked corners, by (bench, corner), shown
    beside the crossings for comparison.
    """
    reference = reference or {}
    lines = ["# Crossed corners", "",
             "Written by python3 -m benches.crossed from the runs under build/crossed.", "",
             "## 1. Crossings", "",
             "The crossings below pair the specification's ranges at their ends.", "",
             "| crossing | devices | vdd (V) | temp (C) | rfac | cfac | cwire (fF) | "
             "locked corner alike | reason |",
             "|---|---|---|---|---|---|---|---|---|"]
    for crossing in crossings:
        lines.append(f"| {crossing.name} | {crossing.process} | {crossing.vdd:g} | "
                     f"{crossing.temp:g} | {crossing.rfac:g} | {crossing.cfac:g} | "
                     f"{crossing.cwire * 1e15:g} | {crossing.base} | {crossing.reason} |")
    lines += ["", "## 2. Runs", "",
              "Each run's state and CPU seconds are given below. A run that failed "
              "prints its last error line; a miss names each figure outside a binding "
              "row or budget.", "",
              "| bench | " + " | ".join(crossing.name for crossing in crossings) + " |",
              "|---|" + "---|" * len(crossings)]
    failures = 0
    for bench in benches:
        cells = []
        bench_limits = limits_for(bench.name, limits)
        for crossing in crossings:
            result = results.get((bench.name, crossing.name))
            state, _ = bench_verdict(result, bench_limits, crossing)
            if state != "ran" and state != "not run":
                failures += 1
            cpu = f", {result['cpu_s']:.0f} s" if result else ""
            cells.append(state.replace("|", "/") + cpu)
        lines.append(f"| {bench.name} | " + " | ".join(cells) + " |")

    for index, bench in enumerate(benches, 3):
        bench_limits = limits_for(bench.name, limits)
        runs = [results.get((bench.name, crossing.name)) for crossing in crossings]
        names = []
        for result in runs:
            for name in (result or {}).get("figures", {}):
                if name not in names:
                    names.append(name)
        for limit in bench_limits:
            name = limit.figure.split(".", 1)[1]
            if name not in names:
                names.append(name)
        bases = [corner for corner in dict.fromkeys(c.base for c in crossings)
                 if (bench.name, corner) in reference]
        lines += ["", f"## {index}. {bench.name}", "",
                  f"Figures of {bench.about} ({' '.join(bench.command)}). A limit comes "
                  "from a row of the sign-off configuration or a budget of the architecture; "
                  "a miss is marked beside its value."
                  + (" The locked corners alike are shown last, from the sign-off run, "
                     "so that a miss already there is told from one the crossing brings."
                     if bases else ""), "",
                  "| figure | limit | from | " + " | ".join(c.name for c in crossings)
                  + "".join(f" | {corner} (locked)" for corner in bases) + " |",
                  "|---|---|---|" + "---|" * (len(crossings) + len(bases))]
        for name in names:
            held = [limit for limit in bench_limits if limit.figure.split(".", 1)[1] == name]
            limit_text = "; ".join(limit.text() for limit in held)
            source = "; ".join(limit.source for limit in held)
            cells = []
            for crossing, result in zip(crossings, runs):
                if result is None:
                    cells.append("")
                    continue
                value = result["figures"].get(name)
                marks = [judge(limit, value, crossing.base) for limit in held]
                marks = [mark for mark in marks if mark != "met"]
                if result["returncode"] != 0 and value is None:
                    marks = ["failed"]
                cells.append(" ".join([value_text(value)] + marks).strip())
            for corner in bases:
                value = reference[(bench.name, corner)].get(name)
                marks = [judge(limit, value, corner) for limit in held] if value is not None else []
                marks = [mark for mark in marks if mark != "met"]
                cells.append(" ".join([value_text(value)] + marks).strip())
            lines.append(f"| {name} | {limit_text} | {source} | " + " | ".join(cells) + " |")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return failures


# ------------------------------------------------------------------------------
# Front-end gain over the resistor spread (sign-off bench crossed)
# ------------------------------------------------------------------------------
# Slow devices at 105 C and 0.665 V, where the resistors at 0.8 closed the eye,
# with the resistors and capacitors at each end against their middle. Gains
# are pads to ADC input over the ladder's LSB from the same operating point,
# both paths driven, at fixed codes.

GAIN_DEVICES  = ("ss", 0.665, 105)
GAIN_SPREAD   = [("r10", 1.0, 1.0), ("rlow", 0.8, 0.9), ("rhigh", 1.2, 1.1)]
GAIN_CODES    = (7, 3, 15, 32)     # pk_gain, lf_corner, lf_gain, offset: the top codes
HF_FREQ       = 4e9
PLATEAU_BAND  = (1e6, 100e6)       # below the peaking shelf, above the ac couplings
GAIN_SWEEP    = (100e3, 10e9)


def spread_corner(rfac, cfac, base="ss_hot"):
    """The slow hot devices on the low supply with rfac and cfac set."""
    locked = spice.corner_table()[base]
    process, vdd, temp = GAIN_DEVICES
    params = dict(locked.get("params", {}), rfac=rfac, cfac=cfac)
    return {"name": f"ss_hot_lv_r{rfac:g}", "process": process, "vdd": vdd, "temp": temp,
            "params": params}


def gain_in_lsb(freq, gain, lsb, hf=HF_FREQ, band=PLATEAU_BAND):
    """Gain at hf and the largest gain over band, each over lsb (1/V per LSB)."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 3:
        raise ValueError("gains need one value per frequency, three or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must rise and gains be finite")
    if not lsb > 0 or np.any(gain < 0):
        raise ValueError("the LSB must be positive and gains magnitudes")
    if not freq[0] <= band[0] < band[1] <= freq[-1] or not freq[0] <= hf <= freq[-1]:
        raise ValueError("the sweep does not cover the band and the high frequency")
    inside = (freq >= band[0]) & (freq <= band[1])
    high = float(np.exp(np.interp(np.log(hf), np.log(freq), np.log(np.maximum(gain, 1e-30)))))
    return high / lsb, float(gain[inside].max()) / lsb


def spread_ratios(gains):
    """Each end's gains over the middle's: {name: (hf ratio, plateau ratio)}."""
    if "r10" not in gains or len(gains) < 2:
        raise ValueError("the ratios need the middle and one end or more")
    hf_mid, plateau_mid = gains["r10"]
    if not (hf_mid > 0 and plateau_mid > 0):
        raise ValueError("the middle's gains must be positive")
    return {name: (hf / hf_mid, plateau / plateau_mid)
            for name, (hf, plateau) in gains.items() if name != "r10"}


def gain_deck(corner, devices):
    """Operating point (LSB, summing node) and the front end's gain sweep."""
    head = "\n".join(["crossed gain: front end over the resistor spread",
                      spice.header_text(corner, own=True),
                      spice.cells_text(ctle.FRONT_END + ctle.ADC_CELLS),
                      ".option rshunt=1e9 klu"]) + "\n"
    body = [".control", "op",
            "let lsb = ((v(refp6)-v(refn6))-(v(refp0)-v(refn0)))/6",
            "let sum_v = (v(sump)+v(sumn))/2",
            "let vsr_v = v(xbias.vsr)",
            "print lsb sum_v vsr_v"]
    for index, (device, drain, source, _) in enumerate(devices):
        body += [f"let hd{index}_vds = v({drain})-v({source})",
                 f"let hd{index}_sat = @n.{device}[vdssat]",
                 f"let hd{index}_ids = @n.{device}[ids]",
                 f"print hd{index}_vds hd{index}_sat hd{index}_ids"]
    body += [f"ac dec 40 {GAIN_SWEEP[0]:g} {GAIN_SWEEP[1]:g}",
             "wrdata gain.txt mag((v(outp)-v(outn))/(v(padp)-v(padn)))", ".endc", ".end"]
    return (head + ctle.front_end_lines(ctle.CTLE_IN, ctle.CTLE_IN) + ctle.ac_source_lines()
            + ctle.adc_load_lines() + ctle.code_lines(*GAIN_CODES) + "\n".join(body) + "\n")


def gain_main():
    """The sign-off bench crossed: gain ratios over the resistor spread."""
    instances = ctle.front_end_lines(ctle.CTLE_IN, ctle.CTLE_IN)
    devices = ctle.summing_devices(instances, spice.cells_text(ctle.FRONT_END + ctle.ADC_CELLS))
    gains, figures = {}, {}
    print(f"# ss devices, 0.665 V, 105 C; codes pk_gain {GAIN_CODES[0]}, lf_corner "
          f"{GAIN_CODES[1]}, lf_gain {GAIN_CODES[2]}, offset {GAIN_CODES[3]}; schematic")
    try:
        for name, rfac, cfac in GAIN_SPREAD:
            corner = spread_corner(rfac, cfac)
            folder = spice.work_dir(f"crossed_gain_{name}")
            log = spice.run(gain_deck(corner, devices), folder, "gain")
            values = spice.measures(log)
            lsb, sum_v, vsr_v = spice.require(values, ["lsb", "sum_v", "vsr_v"], "gain")
            columns = [spice.require(values, [f"hd{index}_{kind}" for index in range(len(devices))],
                                     "gain") for kind in ("vds", "sat", "ids")]
            rows, worst = ctle.headroom_rows([device for device, *_ in devices], *columns,
                                             [nfin for *_, nfin in devices])
            path = folder / "gain.txt"
            if not path.exists():
                raise spice.SimulationError(f"{path} missing")
            data = np.loadtxt(path, ndmin=2)
            if data.shape[1] < 2:
                raise spice.SimulationError(f"{path} garbled")
            gains[name] = gain_in_lsb(data[:, 0], data[:, 1], lsb)
            figures.update({f"lsb_{name}_mv": lsb * 1e3,
                            f"hf_lsb_{name}": gains[name][0],
                            f"plateau_lsb_{name}": gains[name][1],
                            f"sum_{name}_v": sum_v, f"vsr_{name}_v": vsr_v,
                            f"sum_margin_{name}_mv": worst * 1e3})
            print(f"# rfac {rfac:g}, cfac {cfac:g}: summing-node devices, vds, vdsat, margin (V), on")
            for device, vds, vdsat, margin, on in rows:
                print(f"# {device:14s} {vds:7.3f} {vdsat:7.3f} {margin:7.3f}  {'on' if on else 'off'}")
        for name, (hf, plateau) in spread_ratios(gains).items():
            figures[f"hf_ratio_{name}"] = hf
            figures[f"plateau_ratio_{name}"] = plateau
    except (spice.SimulationError, ValueError, OSError) as error:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        print(f"crossed gain: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="block benches at the crossed corners")
    parser.add_argument("action", choices=["run", "table", "list", "gain"])
    parser.add_argument("--bench", action="append", help="bench name, repeatable")
    parser.add_argument("--crossing", action="append", help="crossing name, repeatable")
    parser.add_argument("--cpus", help="taskset CPU list for every run (one core: 3)")
    parser.add_argument("--report", default=str(REPORT_FILE),
                        help="sign-off report.json whose locked corners are shown alongside")
    args = parser.parse_args(argv)
    if args.action == "gain":
        return gain_main()
    try:
        benches = [bench_named(name) for name in args.bench] if args.bench else BENCHES
        crossings = ([crossing_named(name) for name in args.crossing]
                     if args.crossing else CROSSINGS)
        if args.action == "list":
            for crossing in crossings:
                print(f"{crossing.name:18s} {crossing.process} {crossing.vdd:g} V "
                      f"{crossing.temp:g} C rfac {crossing.rfac:g} cfac {crossing.cfac:g}")
            return 0
        _, rows = load_config()
        limits = row_limits(rows) + BUDGETS
        reference = reference_figures(args.report)
        if args.action == "run":
            for bench in benches:
                for crossing in crossings:
                    run_one(bench, crossing, args.cpus)
                    write_table(load_results(), limits, reference=reference)
        failures = write_table(load_results(), limits, reference=reference)
    except (CrossedError, OSError, tomllib.TOMLDecodeError, json.JSONDecodeError) as error:
        print(f"crossed: {error}", file=sys.stderr)
        return 1
    print(f"crossed: {TABLE_FILE.relative_to(ROOT)} written, {failures} runs failed or missed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
