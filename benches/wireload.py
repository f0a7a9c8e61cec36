# ==============================================================================
# wireload.py : sign-off benches with wire loads doubled
# ==============================================================================
# Run from the project root as python3 -m benches.wireload run|table|plan
# [--bench NAME] [--corner NAME] [--cpus LIST] [--report FILE].
#
# Every bench of the sign-off configuration that simulates a corner runs at
# cwire = 0.30 fF at the corners its rows name (all five for a row without
# corners). The 0.15 fF figures come from the last sign-off run's report when
# it holds the bench at that corner and its cells are unchanged since, else
# from a run of this target at 0.15 fF.

import argparse
import hashlib
import json
import sys
from pathlib import Path

from benches import crossed, spice

ROOT        = spice.ROOT
BUILD       = ROOT / "build" / "wireload"
TABLE_FILE  = BUILD / "wireload.md"
REPORT_FILE = ROOT / "build" / "signoff" / "lane" / "report.json"
CWIRE       = 0.15e-15
DOUBLED     = 0.30e-15


class WireLoadError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

def bench_corners(bench_name, rows, corner_names):
    """Corners of a bench's rows, in table order; every corner if one row has none."""
    chosen = set()
    own = [row for row in rows if row.get("figure", "").split(".", 1)[0] == bench_name]
    if not own:
        return list(corner_names)
    for row in own:
        corners = row.get("corners")
        if not corners:
            return list(corner_names)
        unknown = set(corners) - set(corner_names)
        if unknown:
            raise WireLoadError(f"row {row['name']} names unknown corners {sorted(unknown)}")
        chosen.update(corners)
    return [name for name in corner_names if name in chosen]


def plan(benches, rows, corner_names):
    """(bench entry, corner) for every run of the sweep."""
    runs = []
    for bench in benches:
        if "name" not in bench or "command" not in bench:
            raise WireLoadError(f"bench entry without name or command: {bench}")
        if "no_corners" in bench:
            continue
        for corner in bench_corners(bench["name"], rows, corner_names):
            runs.append((bench, corner))
    if not runs:
        raise WireLoadError("no bench of the configuration simulates a corner")
    return runs


# ------------------------------------------------------------------------------
# Figures at 0.15 fF
# ------------------------------------------------------------------------------

def stale_inputs(report, root=ROOT):
    """Inputs of the report whose file has changed or gone since."""
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise WireLoadError("the sign-off report lists no inputs")
    stale = []
    for name, digest in inputs.items():
        path = Path(root) / name
        if not path.exists() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            stale.append(name)
    return stale


def report_figures(report_path, bench_name, corner):
    """A bench's printed figures at a corner from the report's run folders, or None."""
    log = Path(report_path).parent / "spec" / bench_name / corner / "command.log"
    if not log.exists():
        return None
    figures = spice.measures(log.read_text())
    return figures or None


def run_cpu(figures):
    """CPU seconds a bench printed: cpu_s, or the model and lane stages'."""
    if "cpu_s" in figures:
        return figures["cpu_s"]
    if "model_cpu_s" in figures:
        return figures["model_cpu_s"] + figures.get("lane_cpu_s", 0.0)
    return None


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_folder(bench_name, corner, cwire):
    return BUILD / bench_name / corner / ("doubled" if cwire == DOUBLED else "base")


def run_one(bench, corner, cwire, cpus=None):
    folder = run_folder(bench["name"], corner, cwire)
    command = bench["command"].split()
    print(f"wireload: {bench['name']} at {corner}, cwire {cwire * 1e15:g} fF", flush=True)
    result = crossed.run_command(command, folder, {"SIGNOFF_CORNER": corner,
                                                   "SIGNOFF_CWIRE": f"{cwire:g}"}, cpus)
    result.update(bench=bench["name"], corner=corner, cwire=cwire, source="this target")
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    state = "ran" if result["returncode"] == 0 else f"failed: {result['error']}"
    print(f"wireload: {bench['name']} at {corner} {state}, {result['cpu_s']} CPU s", flush=True)
    return result


def stored(bench_name, corner, cwire):
    path = run_folder(bench_name, corner, cwire) / "result.json"
    if not path.exists():
        return None
    result = json.loads(path.read_text())
    for key in ("returncode", "figures", "cpu_s"):
        if key not in result:
            raise WireLoadError(f"{path}: no {key}")
    return result


def baseline(bench_name, corner, report_path, report):
    """Figures at 0.15 fF: from the report when it is current, else a stored run."""
    if report is not None:
        figures = report_figures(report_path, bench_name, corner)
        if figures is not None:
            return {"returncode": 0, "figures": figures, "cpu_s": run_cpu(figures),
                    "error": "", "source": "sign-off report"}
    return stored(bench_name, corner, CWIRE)


def load_report(report_path):
    """The report when it exists and its cells are unchanged, else None."""
    path = Path(report_path)
    if not path.exists():
        return None, "no sign-off report"
    report = json.loads(path.read_text())
    stale = stale_inputs(report)
    if stale:
        return None, f"sign-off report older than {', '.join(stale)}"
    return report, "sign-off report"


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def moved_text(base, doubled):
    if base is None or doubled is None:
        return ""
    delta = doubled - base
    text = f"{delta:+.3g}"
    if base != 0:
        text += f" ({100 * delta / abs(base):+.1f} %)"
    return text


def state_of(result):
    if result is None:
        return "not run"
    if result["returncode"] != 0:
        return f"failed: {result['error']}".replace("|", "/")
    return "ran"


def write_table(runs, limits, report_path, report, note, path=TABLE_FILE):
    """Each figure at 0.15 and 0.30 fF, how far it moved, and the state of every run."""
    lines = ["# Wire loads doubled", "",
             "Written by python3 -m benches.wireload from the runs under build/wireload. "
             f"Figures at 0.15 fF come from the {note} where it holds the run, else from "
             "this target's own run at 0.15 fF.", "",
             "## 1. Runs", "",
             "Each run at 0.30 fF and its 0.15 fF reference are listed below with their "
             "CPU seconds.", "",
             "| bench | corner | 0.15 fF | CPU s | 0.30 fF | CPU s |",
             "|---|---|---|---|---|---|"]
    failures = 0
    pairs = []
    for bench, corner in runs:
        base = baseline(bench["name"], corner, report_path, report)
        doubled = stored(bench["name"], corner, DOUBLED)
        pairs.append((bench, corner, base, doubled))
        if doubled is not None and doubled["returncode"] != 0:
            failures += 1
        base_state = state_of(base) if base is None or base.get("source") != "sign-off report" \
            else "sign-off report"
        lines.append(f"| {bench['name']} | {corner} | {base_state} | "
                     f"{value(base and base['cpu_s'])} | {state_of(doubled)} | "
                     f"{value(doubled and doubled['cpu_s'])} |")

    section = 2
    for bench_name in dict.fromkeys(bench["name"] for bench, _ in runs):
        own = [pair for pair in pairs if pair[0]["name"] == bench_name]
        bench_limits = crossed.limits_for(bench_name, limits)
        names = []
        for _, _, base, doubled in own:
            for result in (base, doubled):
                for name in (result or {}).get("figures", {}):
                    if name not in names:
                        names.append(name)
        lines += ["", f"## {section}. {bench_name}", "",
                  "Each figure at 0.15 fF and at 0.30 fF and its move are given below; a miss "
                  "at 0.30 fF against a row of the sign-off configuration is marked.", "",
                  "| figure | limit | corner | 0.15 fF | 0.30 fF | moved |",
                  "|---|---|---|---|---|---|"]
        section += 1
        for name in names:
            held = [limit for limit in bench_limits if limit.figure.split(".", 1)[1] == name]
            limit_text = "; ".join(limit.text() for limit in held)
            for _, corner, base, doubled in own:
                before = (base or {}).get("figures", {}).get(name)
                after = (doubled or {}).get("figures", {}).get(name)
                if before is None and after is None:
                    continue
                marks = []
                if doubled is not None and doubled["returncode"] == 0:
                    marks = [crossed.judge(limit, after, corner) for limit in held
                             if not limit.corners or corner in limit.corners]
                    marks = [mark for mark in marks if mark != "met"]
                    failures += any(mark in ("miss", "missing") for mark in marks)
                lines.append(f"| {name} | {limit_text} | {corner} | {value(before)} | "
                             f"{' '.join([value(after)] + marks).strip()} | "
                             f"{moved_text(before, after)} |")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return failures


def value(number):
    return crossed.value_text(number) if number is not None else ""


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="sign-off benches with wire loads doubled")
    parser.add_argument("action", choices=["run", "table", "plan"])
    parser.add_argument("--bench", action="append", help="bench name, repeatable")
    parser.add_argument("--corner", action="append", help="corner name, repeatable")
    parser.add_argument("--cpus", help="taskset CPU list for every run")
    parser.add_argument("--report", default=str(REPORT_FILE), help="sign-off report.json")
    args = parser.parse_args(argv)
    try:
        benches, rows = crossed.load_config()
        runs = plan(benches, rows, list(spice.corner_table()))
        if args.bench:
            unknown = set(args.bench) - {bench["name"] for bench, _ in runs}
            if unknown:
                raise WireLoadError(f"no bench with corners named {', '.join(sorted(unknown))}")
            runs = [(bench, corner) for bench, corner in runs if bench["name"] in args.bench]
        if args.corner:
            runs = [(bench, corner) for bench, corner in runs if corner in args.corner]
            if not runs:
                raise WireLoadError("no run left at the named corners")
        report, note = load_report(args.report)
        limits = crossed.row_limits(rows)

        # The estimate takes each run's CPU from the report even when the
        # report is stale, and counts it twice where the 0.15 fF run is needed.
        if args.action == "plan":
            total = 0.0
            unknown = 0
            for bench, corner in runs:
                needed = baseline(bench["name"], corner, args.report, report) is None
                printed = report_figures(args.report, bench["name"], corner) \
                    if Path(args.report).exists() else None
                cpu = run_cpu(printed) if printed else None
                unknown += cpu is None
                total += (cpu or 0.0) * (2 if needed else 1)
                print(f"{bench['name']:8s} {corner:8s} {value(cpu) or 'unknown':>8s} CPU s a run"
                      + (", 0.15 fF run needed" if needed else ""))
            print(f"runs = {len(runs)}")
            print(f"cpu_estimate_s = {total:.0f}")
            print(f"# {note}; {unknown} runs of unknown CPU count nothing")
            return 0

        if args.action == "run":
            for bench, corner in runs:
                if baseline(bench["name"], corner, args.report, report) is None:
                    run_one(bench, corner, CWIRE, args.cpus)
                run_one(bench, corner, DOUBLED, args.cpus)
                write_table(runs, limits, args.report, report, note)
        failures = write_table(runs, limits, args.report, report, note)
    except (WireLoadError, crossed.CrossedError, OSError, json.JSONDecodeError) as error:
        print(f"wireload: {error}", file=sys.stderr)
        return 1
    print(f"wireload: {TABLE_FILE.relative_to(ROOT)} written, {failures} runs failed or missed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
