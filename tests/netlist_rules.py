# ==============================================================================
# netlist_rules.py : rules every analog cell and parent must keep
# ==============================================================================

import re
import tomllib
from pathlib import Path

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


def listed_cells():
    """Leaf cells of the lane configuration."""
    with open(ROOT / "signoff" / "lane.toml", "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


# ------------------------------------------------------------------------------
# Parsing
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
