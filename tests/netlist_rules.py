# ==============================================================================
# netlist_rules.py : rules every analog cell and parent must keep
# ==============================================================================

import re
import tomllib
from pathlib import Path

from benches.spice import logical_lines

ROOT    = Path(__file__).resolve().parent.parent
PARENTS = ["adc_slice", "rx_afe"]

# Element letters that may not appear in a cell: controlled and behavioural
# sources, ideal switches, XSPICE models, and ideal independent sources.
FORBIDDEN = {
    "a": "XSPICE model",
    "b": "behavioural source",
    "e": "voltage-controlled voltage source",
    "f": "current-controlled current source",
    "g": "voltage-controlled current source",
    "h": "current-controlled voltage source",
    "s": "ideal voltage-controlled switch",
    "w": "ideal current-controlled switch",
    "v": "ideal voltage source",
    "i": "ideal current source",
    "m": "MOSFET not on the OSDI models (ASAP7 devices start with N)",
}
GROUNDS = {"vss", "0", "gnd"}

# The ASAP7 cards set bulkmod = 1 with no default junction area, so a device
# without asej, adej, psej and pdej has no junction capacitance at all. Each
# fin carries the 27 nm fin pitch by the 34 nm between gates on either side.
FIN_JUNCTION = {
    "asej": 918e-18,     # m2, 27 nm x 34 nm
    "adej": 918e-18,     # m2
    "psej": 68e-9,       # m, 2 x 34 nm
    "pdej": 68e-9,       # m
}
JUNCTION_TOLERANCE = 0.01

SCALE_SUFFIXES = {
    "meg": 1e6, "mil": 25.4e-6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?")


def listed_cells():
    """Leaf cells of the lane configuration."""
    with open(ROOT / "signoff" / "lane.toml", "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def subcircuits(text):
    """Map of subcircuit name to (ports, element lines)."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise ValueError(f"nested .subckt in {current[0]}")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif keyword == ".ends":
            if not current:
                raise ValueError(".ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
        elif not keyword.startswith("."):
            raise ValueError(f"element outside a subcircuit: {line}")
    if current:
        raise ValueError(f"unterminated .subckt {current[0]}")
    return found


def spice_number(text):
    """A SPICE number with its scale suffix, as a float."""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE_SUFFIXES.get(match.group(2), 1.0)


def device_parameters(words):
    """Instance parameters of an N line, by lower-case name, as written."""
    found = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise ValueError(f"{words[0]}: unparsed parameter {word!r}")
        found[key.lower()] = value
    return found


def element_nodes(words):
    """Nodes of one element line, by its letter."""
    letter = words[0][0].lower()
    if letter in "rcl":
        return words[1:3]
    if letter == "n":
        return words[1:5]
    if letter == "x":
        return [word for word in words[1:-1] if "=" not in word]
    return words[1:3]


# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

def junction_violations(words):
    """Junction areas and perimeters of one N line against nfin times the estimate."""
    device = words[0]
    try:
        parameters = device_parameters(words)
    except ValueError as error:
        return [str(error)]
    try:
        nfin = int(parameters["nfin"])
    except (KeyError, ValueError):
        return [f"{device} has no whole nfin"]
    if nfin < 1:
        return [f"{device} has no whole nfin"]

    missing = [key for key in FIN_JUNCTION if key not in parameters]
    problems = []
    if missing:
        problems.append(f"{device} lacks junction {', '.join(missing)}")
    for key, per_fin in FIN_JUNCTION.items():
        if key not in parameters:
            continue
        expected = nfin * per_fin
        try:
            value = spice_number(parameters[key])
        except ValueError:
            problems.append(f"{device} {key}={parameters[key]} is not a number")
            continue
        if abs(value - expected) > JUNCTION_TOLERANCE * expected:
            problems.append(f"{device} {key}={parameters[key]} is not {nfin} fins "
                            f"x {per_fin:g} = {expected:.4g}")
    return problems


def violations(path, leaf=True):
    """Every broken rule of one cell file, as readable strings."""
    text = Path(path).read_text()
    circuits = subcircuits(text)
    if not circuits:
        return [f"{path}: no subcircuit"]
    problems = []
    for name, (ports, lines) in circuits.items():
        nets = set()
        loaded = set()
        for line in lines:
            words = line.split()
            if words[0].startswith("."):
                if words[0].lower() in (".include", ".lib", ".model"):
                    problems.append(f"{name}: {words[0]} inside a cell")
                continue
            letter = words[0][0].lower()
            if letter in FORBIDDEN:
                problems.append(f"{name}: {words[0]} is forbidden, {FORBIDDEN[letter]}")
                continue
            if letter == "n":
                problems += [f"{name}: {problem}" for problem in junction_violations(words)]
            value = " ".join(words[3:]).lower()
            if letter == "r" and "rfac" not in value:
                problems.append(f"{name}: {words[0]} has no rfac")
            if letter == "c":
                if "cwire" in value:
                    loaded.update(node.lower() for node in words[1:3])
                elif "cfac" not in value:
                    problems.append(f"{name}: {words[0]} has no cfac")
            nets.update(node.lower() for node in element_nodes(words))
        if leaf:
            for net in sorted(nets - GROUNDS - loaded):
                problems.append(f"{name}: net {net} has no cwire capacitor")
    return problems
