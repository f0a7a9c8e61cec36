# ==============================================================================
# spice.py : ngspice runs for the project's bench scripts
# ==============================================================================

import os
import re
import resource
import subprocess
import threading
import tomllib
from pathlib import Path

ROOT        = Path(__file__).resolve().parent.parent
LIMITS_FILE = ROOT / "signoff" / "lane.limits.toml"
PDK_ROOT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# Lines that mean ngspice gave up, though it may still exit with code 0
FATAL_PATTERNS = [
    r"^\s*error",
    r"timestep too small",
    r"simulation\(s\) aborted",
    r"doanalyses:",
    r"could not find",
    r"unknown subckt",
    r"no such vector",
    r"singular matrix",
    r"gmin stepping failed",
    r"source stepping failed",
    r"measure .* failed",
    r"fatal",
]

# Warnings that still mean a wrong operating point: ngspice falls back to a
# pseudo-transient start and can land a latch or a bias loop in the wrong state
FATAL_WARNINGS = [
    r"source stepping failed",
    r"operating point failed",
    r"operating point could not",
    r"unknown model type",
]


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def corner_table():
    """Corners of the locked limits file, by name."""
    with open(LIMITS_FILE, "rb") as handle:
        limits = tomllib.load(handle)
    return {corner["name"]: corner for corner in limits["corner"]}


CORNER_KEYS = ("process", "vdd", "temp", "rfac", "cfac", "cwire")


def current_corner(default="tt"):
    """The corner signoff set, or the named default when run by hand.

    SIGNOFF_PROCESS, _VDD, _TEMP, _RFAC, _CFAC and _CWIRE override the named
    corner's values. A name outside the locked table (a crossed corner) is
    taken only with all six given.
    """
    name = os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER") or default
    given = {key: os.environ.get("SIGNOFF_" + key.upper()) for key in CORNER_KEYS}
    table = corner_table()
    if name in table:
        corner = dict(table[name])
    else:
        missing = [f"SIGNOFF_{key.upper()}" for key in CORNER_KEYS if not given[key]]
        if missing:
            raise KeyError(f"corner {name} is not in {LIMITS_FILE.name} and "
                           f"{', '.join(missing)} not set")
        corner = {"name": name, "params": {}}
    params = dict(corner.get("params", {}))
    for key in ("rfac", "cfac", "cwire"):
        if given[key]:
            params[key] = float(given[key])
    if given["process"]:
        if given["process"] not in MODEL_FILES:
            raise KeyError(f"SIGNOFF_PROCESS {given['process']} is none of "
                           f"{', '.join(MODEL_FILES)}")
        corner["process"] = given["process"]
    if given["vdd"]:
        corner["vdd"] = float(given["vdd"])
    if given["temp"]:
        corner["temp"] = float(given["temp"])
    corner["params"] = params
    return corner


def header_text(corner=None, own=False):
    """Models, temperature and corner parameters, as signoff writes them.

    own builds the header from corner even where signoff supplies one, for a
    bench that sets its own conditions.
    """
    if os.environ.get("SIGNOFF_HEADER") and not own:
        return Path(os.environ["SIGNOFF_HEADER"]).read_text()
    corner = corner or current_corner()
    lines = [
        f"* {corner['name']}",
        f".include {PDK_ROOT}/asap7/models/ngspice/{MODEL_FILES[corner['process']]}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for key, value in corner["params"].items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def cells_text(cells):
    """Subcircuits of the listed cells, from signoff or from analog/."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "\n".join((ROOT / "analog" / f"{cell}.sp").read_text() for cell in cells)


# ------------------------------------------------------------------------------
# Netlist text
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def cpu_seconds():
    """CPU time of this bench and the simulators it ran."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def work_dir(name):
    """A run folder of its own, under $SIGNOFF_DIR or build/."""
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "benches")
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def write_spiceinit(folder):
    """Thread count and device models for every run in the folder."""
    osdi = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    text = f"set num_threads=1\nosdi {osdi}\n"
    path = folder / ".spiceinit"
    if path.exists() and path.read_text() == text:
        return

    # Replace the file in one step: a run started beside this one must never
    # read it half written, or ngspice starts without the OSDI models.
    temporary = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    temporary.write_text(text)
    os.replace(temporary, path)


def check_log(text, deck_name):
    """Raise on any line that shows ngspice failed."""
    for line in text.splitlines():
        lowered = line.lower()
        for pattern in FATAL_WARNINGS:
            if re.search(pattern, lowered):
                raise SimulationError(f"{deck_name}: {line.strip()}")
        if "warning" in lowered:
            continue
        for pattern in FATAL_PATTERNS:
            if re.search(pattern, lowered):
                raise SimulationError(f"{deck_name}: {line.strip()}")


def run(deck, folder, name="deck"):
    """Run one deck in batch mode; return its log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", deck_path.name],
        cwd=folder, capture_output=True, text=True,
    )
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {result.returncode}, see {log_path}")
    check_log(log, name)
    return log


def measures(log):
    """Every 'name = number' line of a log, as floats."""
    values = {}
    pattern = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")
    for line in log.splitlines():
        match = pattern.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return values


def require(values, names, deck_name):
    """Fail when a measure a bench needs is missing."""
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise SimulationError(f"{deck_name}: measures missing: {', '.join(missing)}")
    return [values[name.lower()] for name in names]
