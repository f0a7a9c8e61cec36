# ==============================================================================
# row_check.py : one sign-off row judged on a bench command
# ==============================================================================
# Run from the project root as
#   python3 -m benches.row_check ROW [--corner NAME ...] -- COMMAND ...
# COMMAND runs once at each corner of the row, or at the named ones, with the
# corner's locked values: every SIGNOFF_ variable of the caller is dropped and
# SIGNOFF_CORNER and SIGNOFF_DIR are set afresh. Each value that the command
# prints under the row's figure is judged against the row's limits in the
# sign-off configuration. The last line reads "ROW pass", "ROW miss" or
# "ROW error", the exit status 0, 1 or 2. A command that fails, or prints no
# value of the figure or a garbled one, is an error, never a pass or a miss.

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "lane.toml"
WIDTH  = 22                 # row names padded as in the logic bench's lines

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class RowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def read_config(path):
    """Rows and corner names of a configuration and the file it includes.

    The include is named from the project root, as signoff reads it.
    """
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        rows = list(config.get("spec", []))
        corners = [corner["name"] for corner in config.get("corner", [])]
        if "include" in config:
            with open(ROOT / config["include"], "rb") as handle:
                included = tomllib.load(handle)
            rows += included.get("spec", [])
            corners += [corner["name"] for corner in included.get("corner", [])]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise RowError(f"configuration {path}: {error}") from None
    return rows, corners


def find_row(rows, corners, name):
    """One row with its figure split into bench and name, and its corners."""
    found = [row for row in rows if row.get("name") == name]
    if len(found) != 1:
        raise RowError(f"{len(found)} rows named {name}")
    row = dict(found[0])
    bench, _, figure = row.get("figure", "").partition(".")
    if not bench or not figure:
        raise RowError(f"row {name}: figure {row.get('figure')!r} is not BENCH.NAME")
    if "min" not in row and "max" not in row:
        raise RowError(f"row {name} has no limit")
    row["bench"], row["figure_name"] = bench, figure
    row["corners"] = list(row.get("corners", corners))
    if not row["corners"]:
        raise RowError(f"row {name} has no corner")
    return row


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

def figure_values(text, name):
    """Every value printed as 'name = number' in a command's output."""
    values = []
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1).lower() == name.lower():
            try:
                values.append(float(match.group(2)))
            except ValueError:
                raise RowError(f"{name}: garbled value {match.group(2)!r}") from None
    if not values:
        raise RowError(f"the command printed no value of {name}")
    return values


def holds(row, value):
    """A value against the row's limits; a lone max met only by a negative fails."""
    if not math.isfinite(value):
        return False
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    if "max" in row and "min" not in row and value < 0:
        return False
    return True


def limit_text(row):
    parts = [f"{key} {row[key]:g}" for key in ("min", "max") if key in row]
    return " ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def verdict(outcomes):
    """miss if any value misses, else error if any corner could not be judged."""
    if any(outcome == "miss" for outcome in outcomes):
        return "miss"
    if any(outcome == "error" for outcome in outcomes) or not outcomes:
        return "error"
    return "pass"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def corner_environment(corner, folder):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_") and key != "CORNER"}
    environment["SIGNOFF_CORNER"] = corner
    environment["SIGNOFF_DIR"] = str(folder)
    return environment


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_corner(row, corner, command, base):
    """One corner: the command's output echoed as comments, and its outcome."""
    folder = Path(base) / row["name"] / corner
    folder.mkdir(parents=True, exist_ok=True)
    before = children_cpu()
    done = subprocess.run(command, cwd=ROOT, env=corner_environment(corner, folder),
                          capture_output=True, text=True)
    cpu = children_cpu() - before
    for line in done.stdout.splitlines():
        print(f"# {corner}: {line}")
    sys.stderr.write(done.stderr)
    head = f"{row['name']:<{WIDTH}} {corner:<8}"
    if done.returncode != 0:
        print(f"{head} error: the command exited with {done.returncode} ({cpu:.1f} CPU s)")
        return "error"
    try:
        values = figure_values(done.stdout, row["figure_name"])
    except RowError as error:
        print(f"{head} error: {error} ({cpu:.1f} CPU s)")
        return "error"
    outcome = "pass" if all(holds(row, value) for value in values) else "miss"
    shown = ", ".join(f"{value:.4g}" for value in values)
    print(f"{head} {row['figure']} = {shown} against {limit_text(row)}: {outcome} "
          f"({cpu:.1f} CPU s)")
    return outcome


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if "--" not in argv:
        print("row_check: give the bench command after --", file=sys.stderr)
        return 2
    split = argv.index("--")
    own, command = argv[:split], argv[split + 1:]
    parser = argparse.ArgumentParser(description="judge one sign-off row on a bench command")
    parser.add_argument("row")
    parser.add_argument("--corner", action="append", metavar="NAME",
                        help="a corner of the row to run; all of the row's when not given")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--folder", default=str(ROOT / "build" / "rows"),
                        help="run folders, one a row and corner")
    args = parser.parse_args(own)
    if not command:
        parser.error("no bench command after --")

    try:
        row = find_row(*read_config(args.config), args.row)
        corners = args.corner or row["corners"]
        unknown = set(corners) - set(row["corners"])
        if unknown:
            raise RowError(f"row {row['name']} is not judged at {', '.join(sorted(unknown))}")
    except RowError as error:
        print(f"{args.row:<{WIDTH}} error: {error}")
        return 2

    outcomes = [run_corner(row, corner, command, args.folder) for corner in corners]
    result = verdict(outcomes)
    print(f"{row['name']:<{WIDTH}} {result}  {limit_text(row)} at {', '.join(corners)}")
    print(f"cpu_s = {children_cpu():.1f}")
    return {"pass": 0, "miss": 1}.get(result, 2)


if __name__ == "__main__":
    sys.exit(main())
