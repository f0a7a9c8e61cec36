# ==============================================================================
# plant.py : analog lane as the logic sees it
# ==============================================================================

import json
from pathlib import Path

import numpy as np

from model.dsp import COMPARATORS
from model.prbs import prbs7, prbs31

FORMAT      = "noachian-rx plant 2"
WORD        = 16
SLICES      = 2
TRIM_CODES  = 64
LEAD        = 256           # bits sent before sample 0, longest cursor history
ARRAYS      = ("one", "zero", "one_slope", "zero_slope")
PATTERNS    = {"prbs7": prbs7, "prbs31": prbs31}
CODE_RANGES = {"pk_gain": (0, 7), "lf_gain": (0, 15), "offset": (0, 63), "trim": (0, 63)}


class PlantError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Parameter checks
# ------------------------------------------------------------------------------

def keys_of(table, expected, where):
    if not isinstance(table, dict):
        raise PlantError(f"{where}: not a table")
    missing = set(expected) - set(table)
    extra = set(table) - set(expected)
    if missing:
        raise PlantError(f"{where}: missing {', '.join(sorted(missing))}")
    if extra:
        raise PlantError(f"{where}: unknown {', '.join(sorted(extra))}")


def number(table, key, where):
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise PlantError(f"{where}.{key}: not a number")
    return float(value)


def code(table, key, where, limits):
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int) or not limits[0] <= value <= limits[1]:
        raise PlantError(f"{where}.{key}: not a code in {limits[0]}..{limits[1]}")
    return value


def array(table, key, where, length):
    values = table[key]
    if not isinstance(values, list) or len(values) != length:
        raise PlantError(f"{where}.{key}: expected {length} values")
    try:
        result = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise PlantError(f"{where}.{key}: not every value is a number") from None
    if result.ndim != 1 or not np.all(np.isfinite(result)):
        raise PlantError(f"{where}.{key}: not every value is a number")
    return result


def slice_rows(table, key, where, length, shared):
    """Cursor array of each slice, 2 x length.

    A plant gives one list that both slices share, or one for each slice. Only
    a plant whose slices sample at the same instant (shared) may share one.
    """
    values = table[key]
    if isinstance(values, list) and values and all(isinstance(row, list) for row in values):
        rows = np.array([array({key: row}, key, where, length) for row in values])
        if len(rows) != SLICES:
            raise PlantError(f"{where}.{key}: expected {length} values or {SLICES} lists of "
                             f"{length}")
        return rows
    if not shared:
        raise PlantError(f"{where}.{key}: the slices sample at different instants, so each "
                         f"needs its own list")
    return np.tile(array(table, key, where, length), (SLICES, 1))


def transfer_table(values):
    """Threshold against trim code of each comparator, 14 x 64.

    A plant gives one transfer of 64 values that every comparator shares, or
    one for each of the 14 comparators.
    """
    where = "comparators.transfer"
    count = SLICES * COMPARATORS
    if not isinstance(values, list) or not values:
        raise PlantError(f"{where}: not a list")
    if all(isinstance(row, list) for row in values):
        if len(values) != count or any(len(row) != TRIM_CODES for row in values):
            raise PlantError(f"{where}: expected {TRIM_CODES} values or {count} lists of "
                             f"{TRIM_CODES}")
    elif any(isinstance(row, list) for row in values) or len(values) != TRIM_CODES:
        raise PlantError(f"{where}: expected {TRIM_CODES} values or {count} lists of {TRIM_CODES}")
    try:
        table = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise PlantError(f"{where}: not every value is a number") from None
    if not np.all(np.isfinite(table)):
        raise PlantError(f"{where}: not every value is a number")
    return table if table.ndim == 2 else np.tile(table, (count, 1))


def check_code(name, value):
    low, high = CODE_RANGES[name]
    if not low <= value <= high:
        raise PlantError(f"{name} = {value} outside {low}..{high}")


# ------------------------------------------------------------------------------
# Plant parameters
# ------------------------------------------------------------------------------

class Plant:
    """Cursors, offset and comparators of one lane at one corner."""

    def __init__(self, table):
        keys_of(table, ("format", "source", "ui_s", "phase_s", "slice_delay_s", "noise_v",
                        "jitter_s", "cursors", "offset", "comparators"), "plant")
        if table["format"] != FORMAT:
            raise PlantError(f"plant: format is {table['format']!r}, expected {FORMAT!r}")
        if not isinstance(table["source"], str):
            raise PlantError("plant.source: not text")
        self.source = table["source"]
        self.ui = number(table, "ui_s", "plant")
        self.phase = number(table, "phase_s", "plant")
        self.noise = number(table, "noise_v", "plant")
        self.jitter = number(table, "jitter_s", "plant")
        if self.noise < 0 or self.jitter < 0:
            raise PlantError("plant: negative noise or jitter")
        if self.ui <= 0:
            raise PlantError("plant.ui_s: not above zero")

        # slice s samples at phase_s + slice_delay_s[s]
        self.slice_delay = array(table, "slice_delay_s", "plant", SLICES)
        if np.any(np.abs(self.slice_delay) >= self.ui):
            raise PlantError("plant.slice_delay_s: a delay of one UI or more")
        shared = self.slice_delay[0] == self.slice_delay[1]

        # cursors
        cursors = table["cursors"]
        keys_of(cursors, ("pk_gain", "lf_gain", "index") + ARRAYS + ("per_pk_gain", "per_lf_gain"),
                "cursors")
        self.pk_anchor = code(cursors, "pk_gain", "cursors", CODE_RANGES["pk_gain"])
        self.lf_anchor = code(cursors, "lf_gain", "cursors", CODE_RANGES["lf_gain"])
        index = cursors["index"]
        if (not isinstance(index, list) or not index
                or not all(isinstance(k, int) and not isinstance(k, bool) for k in index)):
            raise PlantError("cursors.index: not a list of whole numbers")
        self.index = np.array(index)
        if np.any(np.diff(self.index) != 1) or not self.index[0] <= 0 <= self.index[-1]:
            raise PlantError("cursors.index: not consecutive through cursor 0")
        if self.index[0] < -LEAD or self.index[-1] > LEAD:
            raise PlantError(f"cursors.index: reaches beyond {LEAD} UI")
        length = len(self.index)
        self.anchor = {name: slice_rows(cursors, name, "cursors", length, shared)
                       for name in ARRAYS}
        self.per_code = {}
        for axis in ("per_pk_gain", "per_lf_gain"):
            keys_of(cursors[axis], ARRAYS, f"cursors.{axis}")
            self.per_code[axis] = {name: slice_rows(cursors[axis], name, f"cursors.{axis}",
                                                    length, shared)
                                   for name in ARRAYS}

        # offset at the ADC input
        offset = table["offset"]
        keys_of(offset, ("volts", "offset_code", "lf_gain", "per_offset_code", "per_lf_gain"),
                "offset")
        self.offset_volts = number(offset, "volts", "offset")
        self.offset_code = code(offset, "offset_code", "offset", CODE_RANGES["offset"])
        self.offset_lf_gain = code(offset, "lf_gain", "offset", CODE_RANGES["lf_gain"])
        self.per_offset_code = number(offset, "per_offset_code", "offset")
        self.offset_per_lf_gain = number(offset, "per_lf_gain", "offset")

        # comparators
        comparators = table["comparators"]
        keys_of(comparators, ("taps", "thresholds", "code", "transfer", "mission_error"),
                "comparators")
        self.taps = array(comparators, "taps", "comparators", COMPARATORS)
        self.thresholds = array(comparators, "thresholds", "comparators", SLICES * COMPARATORS)
        self.trim_code = code(comparators, "code", "comparators", CODE_RANGES["trim"])
        self.transfer = transfer_table(comparators["transfer"])
        self.mission_error = array(comparators, "mission_error", "comparators",
                                   SLICES * COMPARATORS)

    # --------------------------------------------------------------------------
    # Values at given codes
    # --------------------------------------------------------------------------

    def cursors(self, pk_gain, lf_gain):
        """Cursor arrays of slice 0 and slice 1 at (pk_gain, lf_gain).

        Both are affine about the anchor codes. Slice s's cursors are sampled
        at phase_s + slice_delay_s[s].
        """
        check_code("pk_gain", pk_gain)
        check_code("lf_gain", lf_gain)
        pk_steps = pk_gain - self.pk_anchor
        lf_steps = lf_gain - self.lf_anchor
        values = {name: (self.anchor[name] + pk_steps * self.per_code["per_pk_gain"][name]
                         + lf_steps * self.per_code["per_lf_gain"][name])
                  for name in ARRAYS}
        return tuple(dict({"index": self.index}, **{name: values[name][side] for name in ARRAYS})
                     for side in range(SLICES))

    def offset(self, offset_code, lf_gain):
        """Offset at the ADC input, V."""
        check_code("offset", offset_code)
        check_code("lf_gain", lf_gain)
        return (self.offset_volts + (offset_code - self.offset_code) * self.per_offset_code
                + (lf_gain - self.offset_lf_gain) * self.offset_per_lf_gain)

    def comparator_thresholds(self, trim, mission=True):
        """Thresholds of comparators 0..13 at their trim codes, V."""
        trim = np.asarray(trim, dtype=int)
        if trim.shape != (SLICES * COMPARATORS,):
            raise PlantError(f"expected {SLICES * COMPARATORS} trim codes")
        if np.any((trim < 0) | (trim >= TRIM_CODES)):
            raise PlantError("trim code outside 0..63")
        rows = np.arange(SLICES * COMPARATORS)
        thresholds = (self.thresholds + self.transfer[rows, trim]
                      - self.transfer[rows, self.trim_code])
        return thresholds + self.mission_error if mission else thresholds

    # --------------------------------------------------------------------------
    # JSON
    # --------------------------------------------------------------------------

    def to_dict(self):
        per_axis = lambda axis: {name: self.rows_list(self.per_code[axis][name])
                                 for name in ARRAYS}
        return {
            "format":        FORMAT,
            "source":        self.source,
            "ui_s":          self.ui,
            "phase_s":       self.phase,
            "slice_delay_s": self.slice_delay.tolist(),
            "noise_v":       self.noise,
            "jitter_s":      self.jitter,
            "cursors": dict(
                {"pk_gain": self.pk_anchor, "lf_gain": self.lf_anchor,
                 "index": self.index.tolist()},
                **{name: self.rows_list(self.anchor[name]) for name in ARRAYS},
                per_pk_gain=per_axis("per_pk_gain"), per_lf_gain=per_axis("per_lf_gain")),
            "offset": {"volts": self.offset_volts, "offset_code": self.offset_code,
                       "lf_gain": self.offset_lf_gain, "per_offset_code": self.per_offset_code,
                       "per_lf_gain": self.offset_per_lf_gain},
            "comparators": {"taps": self.taps.tolist(), "thresholds": self.thresholds.tolist(),
                            "code": self.trim_code, "transfer": self.transfer_list(),
                            "mission_error": self.mission_error.tolist()},
        }

    def rows_list(self, rows):
        """One list when the slices sample together and agree, else one a slice."""
        if self.slice_delay[0] == self.slice_delay[1] and np.all(rows[0] == rows[1]):
            return rows[0].tolist()
        return rows.tolist()

    def transfer_list(self):
        """One list of 64 when every comparator shares the transfer, else 14 of them."""
        if np.all(self.transfer == self.transfer[0]):
            return self.transfer[0].tolist()
        return self.transfer.tolist()

    def scaled(self, factor, source=None):
        """The same plant with every cursor, and its change per code, times factor."""
        table = self.to_dict()
        cursors = table["cursors"]
        for name in ARRAYS:
            cursors[name] = self.rows_list(self.anchor[name] * factor)
            for axis in ("per_pk_gain", "per_lf_gain"):
                cursors[axis][name] = self.rows_list(self.per_code[axis][name] * factor)
        table["source"] = source or f"{self.source}; cursors times {factor:g}"
        return Plant(table)

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            table = json.loads(Path(path).read_text())
        except json.JSONDecodeError as error:
            raise PlantError(f"{path}: {error}") from error
        return cls(table)


# ------------------------------------------------------------------------------
# Plant in operation
# ------------------------------------------------------------------------------

class PlantRun:
    """Thermometer words from the codes that the logic drives, word by word.

    Sample n of the run decides on bit LEAD + n of a PRBS31 or PRBS7 stream;
    even samples go to slice 0 (ck0), odd ones to slice 1, each with its own
    cursors and comparators. The plant may be swapped while running: the data
    and the noise go on. A jump skips bits of the stream from the next word
    on, history included.
    """

    def __init__(self, plant, seed, pattern="prbs31"):
        if pattern not in PATTERNS:
            raise PlantError(f"no pattern {pattern!r}")
        self.plant = plant
        self.rng = np.random.default_rng(seed)
        self.pattern = PATTERNS[pattern]
        self.bits = self.pattern(LEAD + 64 * WORD)
        self.samples = 0
        self.skipped = 0
        self.cache = {}

    def swap(self, plant):
        self.plant = plant
        self.cache = {}

    def jump(self, bits):
        self.skipped += bits

    @property
    def sent(self):
        """Bits decided on so far, one a sample, as if no jump was made."""
        return self.bits[LEAD:LEAD + self.samples]

    def cached(self, key, make):
        if key not in self.cache:
            self.cache[key] = make()
        return self.cache[key]

    def word(self, pk_gain, lf_gain, offset, trim, cal_en=0, zero_en=0):
        """16 samples x 7 comparators (q0..q6) at the given codes, as 0 and 1."""
        plant = self.plant
        first = self.samples
        self.samples += WORD
        if cal_en:
            thresholds = self.cached(("cal", tuple(trim)), lambda: self.per_sample(
                plant.comparator_thresholds(trim, mission=False)))
            taps = np.tile(plant.taps, (WORD, 1))
            noise = plant.noise * self.rng.standard_normal((WORD, COMPARATORS))
            return (taps + noise > thresholds).astype(np.uint8)

        thresholds = self.cached(("mission", tuple(trim)), lambda: self.per_sample(
            plant.comparator_thresholds(trim)))
        level = self.cached(("offset", offset, lf_gain), lambda: plant.offset(offset, lf_gain))
        voltage = level + plant.noise * self.rng.standard_normal(WORD)
        if not zero_en:
            signal, slope = self.data(pk_gain, lf_gain, first)
            voltage += signal + slope * plant.jitter * self.rng.standard_normal(WORD)
        return (voltage[:, None] > thresholds).astype(np.uint8)

    def per_sample(self, thresholds):
        return np.tile(thresholds.reshape(SLICES, COMPARATORS), (WORD // SLICES, 1))

    def data(self, pk_gain, lf_gain, first):
        """Sum over the cursors of the bits around samples first .. first + 15.

        Even samples of the word take slice 0's cursors, odd ones slice 1's.
        """
        def weights():
            rows = [(cursors["one"] - cursors["zero"], cursors["zero"].sum(),
                     cursors["one_slope"] - cursors["zero_slope"], cursors["zero_slope"].sum())
                    for cursors in self.plant.cursors(pk_gain, lf_gain)]
            shared = all(np.array_equal(even, odd) for even, odd in zip(*rows))
            return rows[:1] if shared else rows
        rows = self.cached(("cursors", pk_gain, lf_gain), weights)
        index = self.plant.index
        first += self.skipped
        stop = LEAD + first + WORD - index[0]
        while stop > len(self.bits):
            self.bits = self.pattern(2 * len(self.bits))
        window = self.bits[LEAD + first - index[-1]:stop].astype(float)
        signal, slope = np.empty(WORD), np.empty(WORD)
        for side, (step, base, slope_step, slope_base) in enumerate(rows):
            signal[side::len(rows)] = (np.convolve(window, step, "valid") + base)[side::len(rows)]
            slope[side::len(rows)] = (np.convolve(window, slope_step, "valid")
                                      + slope_base)[side::len(rows)]
        return signal, slope
