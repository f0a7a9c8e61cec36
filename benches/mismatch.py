# ==============================================================================
# mismatch.py : shared threshold mismatch keyed by instance path
# ==============================================================================
# Every device of the lane gets a delvtrand value from the seed and its own
# instance path, so a device keeps its offset in every deck that holds it,
# whatever the deck's order. One include a seed holds the whole lane; a deck
# takes the lines of its own devices and fails on a device the draw lacks.

import hashlib
import re
from pathlib import Path

import numpy as np

from benches import spice

SIGMA_ONE_FIN = 15e-3          # V, delvtrand sigma of a one-fin device
INCLUDE_NAME  = "mismatch_seed{seed}.inc"

# top instances of the lane deck, in the order of its netlist
LANE_INSTANCES = [("xafe", "rx_afe"), ("xs0", "adc_slice"), ("xs1", "adc_slice"),
                  ("xc0", "clk_buf"), ("xc1", "clk_buf")]
LANE_CELLS     = ["rx_pad", "rx_term", "ctle_pk", "ctle_lpf", "ctle_lfvga", "ctle_sum",
                  "bias", "adc_ladder", "adc_cmp", "clk_buf"]
LANE_PARENTS   = ["rx_afe", "adc_slice"]

# Bench loads that stand for the deserialiser's pins carry no mismatch: they
# are not part of the IP, and no figure turns on their threshold.
BENCH_LOADS = ("bench_clock_load", "bench_gate_load")

ALTER_LINE = re.compile(r"^alter\s+@(\S+)\[delvtrand\]\s*=\s*(\S+)$")


class MismatchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist walk
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined and comments dropped, lower case."""
    try:
        return [line.lower() for line in spice.logical_lines(text)]
    except ValueError as error:
        raise MismatchError(str(error)) from None


def parse(text):
    """Subcircuit bodies and top-level lines of a deck; its first line is the title."""
    subcircuits, top, current, control = {}, [], None, False
    for line in logical_lines("\n".join(text.splitlines()[1:])):
        words = line.split()
        if words[0] == ".control":
            control = True
        elif words[0] == ".endc":
            control = False
        elif control or words[0] == ".end":
            continue
        elif words[0] == ".subckt":
            if current is not None:
                raise MismatchError(f"nested .subckt {words[1]}")
            current = words[1]
            if current in subcircuits:
                raise MismatchError(f"subcircuit {current} defined twice")
            subcircuits[current] = []
        elif words[0] == ".ends":
            if current is None:
                raise MismatchError(".ends with no .subckt")
            current = None
        elif words[0] in (".include", ".inc", ".lib"):
            target = Path(words[1].strip("'\""))
            if spice.PDK_ROOT not in target.parents:
                raise MismatchError(f"devices inside {target} are out of sight of the draw")
        elif current is None:
            top.append(line)
        else:
            subcircuits[current].append(line)
    if current is not None:
        raise MismatchError(f"subcircuit {current} has no .ends")
    return subcircuits, top


def fins(words, name):
    for word in words:
        if word.startswith("nfin="):
            try:
                return int(word.split("=", 1)[1])
            except ValueError:
                raise MismatchError(f"{name}: nfin is not a whole number: {word}") from None
    raise MismatchError(f"{name}: no nfin")


def subcircuit_of(words):
    """Subcircuit name of an X line: its last word that is not a parameter."""
    names = [word for word in words[1:] if "=" not in word]
    if not names:
        raise MismatchError(f"{words[0]}: no subcircuit name")
    return names[-1]


def walk(lines, subcircuits, path, found, stack, exempt):
    for line in lines:
        words = line.split()
        name = words[0]
        if name.startswith("n"):
            key = ".".join(["n"] + path + [name]) if path else name
            if key in found:
                raise MismatchError(f"device {key} appears twice")
            found[key] = fins(words, key)
        elif name.startswith("x"):
            child = subcircuit_of(words)
            if child not in subcircuits:
                raise MismatchError(f"{name}: unknown subcircuit {child}")
            if child in stack:
                raise MismatchError(f"{name}: subcircuit {child} instantiates itself")
            if child not in exempt:
                walk(subcircuits[child], subcircuits, path + [name], found, stack + [child],
                     exempt)


def devices(text, exempt=()):
    """Every N device of a deck (title line first) as its ngspice name and fin count.

    Devices inside a subcircuit named in exempt are left out.
    """
    subcircuits, top = parse(text)
    found = {}
    walk(top, subcircuits, [], found, [], set(exempt))
    return found


# ------------------------------------------------------------------------------
# Draw
# ------------------------------------------------------------------------------

def value(seed, key, nfin):
    """delvtrand of one device: sigma / sqrt(nfin) times a normal drawn from seed and key."""
    digest = hashlib.sha256(f"noachian-rx mismatch {seed} {key}".encode()).digest()
    normal = np.random.default_rng(int.from_bytes(digest[:8], "big")).standard_normal()
    return SIGMA_ONE_FIN / np.sqrt(nfin) * float(normal)


def draw(seed, found):
    return {key: value(seed, key, nfin) for key, nfin in sorted(found.items())}


def write_include(path, seed, values):
    lines = [f"* mismatch seed {seed}: delvtrand of every lane device, sigma "
             f"{SIGMA_ONE_FIN * 1e3:g} mV / sqrt(nfin)",
             "* written by benches/mismatch.py; a deck takes the lines of its own devices"]
    lines += [f"alter @{key}[delvtrand] = {volts:.6e}" for key, volts in sorted(values.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def read_include(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        match = ALTER_LINE.match(line.strip())
        if not match:
            raise MismatchError(f"{path}:{number}: not an alter line: {line}")
        key = match.group(1)
        if key in values:
            raise MismatchError(f"{path}:{number}: {key} drawn twice")
        values[key] = float(match.group(2))
    if not values:
        raise MismatchError(f"{path}: no device drawn")
    return values


# ------------------------------------------------------------------------------
# Lane include and deck lines
# ------------------------------------------------------------------------------

def lane_library():
    """Cells (from signoff or analog/) and parents, as the lane deck holds them."""
    parents = "\n".join((spice.ROOT / "analog" / f"{name}.sp").read_text()
                        for name in LANE_PARENTS)
    return spice.cells_text(LANE_CELLS) + "\n" + parents


def lane_text(library=None):
    """A deck of the lane's top instances; ports play no part in the walk."""
    instances = "\n".join(f"{name} {cell}" for name, cell in LANE_INSTANCES)
    return "lane devices\n" + (library or lane_library()) + "\n" + instances + "\n"


def lane_include(seed, folder, library=None):
    """The seed's include over every lane device, written into folder."""
    path = Path(folder) / INCLUDE_NAME.format(seed=seed)
    write_include(path, seed, draw(seed, devices(lane_text(library))))
    return path


def deck_values(include_path, deck_text, exempt=BENCH_LOADS):
    """Drawn values of the deck's devices; fails on a device the draw lacks."""
    drawn = read_include(include_path)
    found = devices(deck_text, exempt)
    missing = sorted(set(found) - set(drawn))
    if missing:
        shown = ", ".join(missing[:5]) + (" ..." if len(missing) > 5 else "")
        raise MismatchError(f"{len(missing)} device(s) of the deck missing from "
                            f"{Path(include_path).name}: {shown}")
    return {key: drawn[key] for key in sorted(found)}


def control_lines(include_path, deck_text, exempt=BENCH_LOADS):
    """alter lines for every device of the deck, for its .control block."""
    values = deck_values(include_path, deck_text, exempt)
    return "\n".join(f"alter @{key}[delvtrand] = {volts:.6e}"
                     for key, volts in values.items()) + "\n"
