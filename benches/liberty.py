# ==============================================================================
# liberty.py : setup tables of a flip-flop from a Liberty file
# ==============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
DATA_AXIS  = "constrained_pin_transition"
CLOCK_AXIS = "related_pin_transition"

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[^\s(){}:;,"]+|[(){}:;,]')


class LibertyError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Group tree
# ------------------------------------------------------------------------------

@dataclass
class Group:
    kind:       str
    args:       list
    attributes: dict
    groups:     list

    def find(self, kind, name=None):
        """Child groups of a kind, and of a first argument when name is given."""
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.args[:1] == [name])]

    def value(self, name):
        """A simple attribute's value, failing when it is absent."""
        if name not in self.attributes:
            raise LibertyError(f"{self.kind} {' '.join(self.args)}: no {name}")
        return self.attributes[name]


def unquote(text):
    return text[1:-1] if text.startswith('"') else text


def parse(text):
    """The file's top group (library) as a tree of groups and attributes."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    tokens = TOKEN.findall(text)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise LibertyError("the file ends inside a group")
        token = tokens[position]
        if expected is not None and token != expected:
            raise LibertyError(f"expected {expected!r}, found {token!r} (token {position})")
        position += 1
        return token

    def arguments():
        values = []
        take("(")
        while tokens[position] != ")":
            token = take()
            if token in "{}:;":
                raise LibertyError(f"unexpected {token!r} in an argument list (token {position})")
            if token != ",":
                values.append(unquote(token))
        take(")")
        return values

    def body(kind, args):
        group = Group(kind, args, {}, [])
        take("{")
        while tokens[position] != "}":
            name = take()
            if tokens[position] == ":":
                take(":")
                group.attributes[name] = unquote(take())
                # some cells of the kit end a simple attribute at the line's end
                if tokens[position] == ";":
                    take(";")
            elif tokens[position] == "(":
                values = arguments()
                if tokens[position] == "{":
                    group.groups.append(body(name, values))
                else:
                    take(";")
                    group.attributes.setdefault(name, []).append(values)
            else:
                raise LibertyError(f"statement {name!r} has neither ':' nor '(' "
                                   f"(token {position})")
            if position >= len(tokens):
                raise LibertyError("the file ends inside a group")
        take("}")
        return group

    try:
        if take() != "library":
            raise LibertyError("the file does not start with a library group")
        top = body("library", arguments())
    except IndexError:
        raise LibertyError("the file ends inside a group") from None
    if position != len(tokens):
        raise LibertyError(f"text after the library group (token {position})")
    return top


# ------------------------------------------------------------------------------
# Constraint tables
# ------------------------------------------------------------------------------

def numbers(values, where):
    try:
        return np.array([float(item) for value in values for item in value.split(",")])
    except ValueError:
        raise LibertyError(f"{where}: a value is not a number") from None


@dataclass
class Table:
    """Constraint (s) against data and clock slews (s), linear between points."""
    data_slews:  np.ndarray
    clock_slews: np.ndarray
    values:      np.ndarray

    def at(self, data_slew, clock_slew):
        """Bilinear interpolation, extended linearly past the table's edges as timers do."""
        def weights(axis, slew):
            upper = int(np.clip(np.searchsorted(axis, slew), 1, axis.size - 1))
            fraction = (slew - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
            return upper - 1, upper, fraction
        low_d, high_d, frac_d = weights(self.data_slews, data_slew)
        low_c, high_c, frac_c = weights(self.clock_slews, clock_slew)
        rows = self.values[[low_d, high_d]]
        across = rows[:, low_c] + frac_c * (rows[:, high_c] - rows[:, low_c])
        return float(across[0] + frac_d * (across[1] - across[0]))


def constraint_table(group, templates, unit):
    """A rise_constraint or fall_constraint group as a Table in seconds."""
    where = f"{group.kind} ({', '.join(group.args)})"
    if not group.args or group.args[0] not in templates:
        raise LibertyError(f"{where}: unknown template")
    template = templates[group.args[0]]
    axes = [template.value("variable_1"), template.value("variable_2")]
    if sorted(axes) != sorted([DATA_AXIS, CLOCK_AXIS]):
        raise LibertyError(f"{where}: template axes {axes} are not the two slews")
    index = {}
    for number, variable in ((1, axes[0]), (2, axes[1])):
        name = f"index_{number}"
        given = group.attributes.get(name) or template.attributes.get(name)
        if not given or len(given) != 1:
            raise LibertyError(f"{where}: no single {name}")
        index[variable] = numbers(given[0], where) * unit
    if "values" not in group.attributes or len(group.attributes["values"]) != 1:
        raise LibertyError(f"{where}: no single values table")
    rows = group.attributes["values"][0]
    table = np.array([numbers([row], where) for row in rows], dtype=object)
    shape = (index[axes[0]].size, index[axes[1]].size)
    if table.shape[0] != shape[0] or any(row.size != shape[1] for row in table):
        raise LibertyError(f"{where}: values are not {shape[0]} rows of {shape[1]}")
    values = np.vstack(list(table)).astype(float) * unit
    if axes[0] == CLOCK_AXIS:
        values = values.T
    for slews in index.values():
        if slews.size < 2 or np.any(np.diff(slews) <= 0):
            raise LibertyError(f"{where}: an index does not rise")
    return Table(index[DATA_AXIS], index[CLOCK_AXIS], values)


@dataclass
class Setup:
    """Setup time of a data pin to the clock's rising edge, by the data's direction."""
    library: str
    cell:    str
    rise:    Table
    fall:    Table

    def at(self, data_rises, data_slew, clock_slew):
        table = self.rise if data_rises else self.fall
        return table.at(data_slew, clock_slew)


def setup_rising(path, cell, pin="D", clock="CLK"):
    """The unconditional setup_rising tables of pin against clock in one cell."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"missing Liberty file {path}")
    top = parse(path.read_text(errors="strict"))
    unit_name = unquote(top.value("time_unit")).replace(" ", "")
    if unit_name not in TIME_UNITS:
        raise LibertyError(f"{path.name}: time_unit {unit_name} not known")
    templates = {group.args[0]: group for group in top.find("lu_table_template") if group.args}
    cells = top.find("cell", cell)
    if len(cells) != 1:
        raise LibertyError(f"{path.name}: {len(cells)} cells named {cell}")
    pins = cells[0].find("pin", pin)
    if len(pins) != 1:
        raise LibertyError(f"{path.name}: {cell} has {len(pins)} pins named {pin}")
    arcs = [group for group in pins[0].find("timing")
            if unquote(group.attributes.get("timing_type", "")) == "setup_rising"
            and unquote(group.attributes.get("related_pin", "")) == clock
            and "when" not in group.attributes]
    if len(arcs) != 1:
        raise LibertyError(f"{path.name}: {cell}/{pin} has {len(arcs)} unconditional "
                           f"setup_rising arcs to {clock}")
    tables = {}
    for kind in ("rise_constraint", "fall_constraint"):
        found = arcs[0].find(kind)
        if len(found) != 1:
            raise LibertyError(f"{path.name}: {cell}/{pin} setup has {len(found)} {kind}")
        tables[kind] = constraint_table(found[0], templates, TIME_UNITS[unit_name])
    return Setup(top.args[0] if top.args else path.name, cell,
                 tables["rise_constraint"], tables["fall_constraint"])
