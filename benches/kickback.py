# ==============================================================================
# kickback.py : ladder tap kickback at the decision instants
# ==============================================================================
# Run as python3 -m benches.kickback [--corner NAME] [--seed N] from the project
# root; the comparator bench calls kickback_figures.
#
# Comparator k decides on (vip - vin) - g (refp[k] - refn[k]), g the reference
# gain (0.83 to 0.93 of the signal pair's), so in mission a tap pair that moves
# by d at the decision instant moves the threshold by g d. In cal the input pair
# sits on the same taps, the trim balances (1 - g) times the cal-mode taps, and
# the trimmed threshold carries g dm + (1 - g) dc. Neither term exceeds the
# larger tap move, which is the figure printed here.
#
# A move is the clocked deck's tap difference less that of the same deck with
# both bench clocks held low. The stimulus lowers the ADC input's common mode
# by about 9 mV as it starts, and the ladder's servo follows it over the first
# nanosecond, which moves the outer taps by up to 5 mV with no comparator
# clocked; against a quiet value taken once, that drift read as kickback.

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from benches import adc_timing, spice
from channel.transmitter import UI

CELLS   = ["ctle_sum", "bias", "adc_ladder", "adc_cmp", "clk_buf"]
PARENTS = ["adc_slice"]
TAPS    = 7
TRIMS   = 14
OFFSET  = 32                   # offset DAC code of the logic after reset

# Stimulus: 1100 repeated at 8 Gb/s, so that every comparator of a slice flips
# at every one of its decisions. The summer's inputs stand where the drains of
# both paths meet; a bench source drives each through 1 k, far above the 155
# ohm load as the drains are, and rests at vdd through the operating point.
PATTERN      = [1, 1, 0, 0]
DRIVE_SIDE   = 0.34            # V a side, +-230 mV at the ADC input at tt
DRIVE_R      = 1000
EDGE         = 20e-12          # s, as the bench transmitter's
DATA_START   = 20e-12          # s, first bit boundary

# Clocks: bench edges through 50 ohm, ck180 one UI after ck0. The first
# decision leaves the data 1.5 UI to settle at the ADC input, and each decision
# falls half a UI after a bit boundary.
CLOCK_EDGE   = 15e-12
CLOCK_R      = 50
FIRST_DECIDE = DATA_START + 1.5 * UI
CYCLES       = 3               # decisions of each slice

# A 2 ps step moved the figure by under 0.1 mV against 1 ps at tt, for two
# thirds of the CPU time.
MAX_STEP     = 2e-12
RECORD_TAIL  = 5e-12           # s, past the last retiming instant
CLOCK_ROUNDS = 3               # bracket rounds of the clock-path search, 0.4 ps

MODES = {"mission": "0", "cal": "hi"}


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def bus(prefix, width=TAPS):
    return " ".join(f"{prefix}{k}" for k in range(width - 1, -1, -1))


def code_nodes(value, width):
    """Code pins MSB first, tied to the bench's logic-high node or to ground."""
    if not 0 <= value < 2 ** width:
        raise BenchError(f"code {value} does not fit {width} bits")
    return " ".join("hi" if value >> bit & 1 else "0" for bit in range(width - 1, -1, -1))


def library_text():
    """Cells, the slice parent and the bench's part of the front end."""
    parents = [spice.ROOT / "analog" / f"{name}.sp" for name in PARENTS]
    missing = [str(path) for path in parents if not path.exists()]
    if missing:
        raise BenchError(f"missing parent: {', '.join(missing)}")
    return "\n".join([spice.cells_text(CELLS), *(path.read_text() for path in parents),
                      adc_timing.summer_ladder_text()])


def decision_instants(delay, cycles=CYCLES):
    """Decision instants of slice 0 and slice 1, and the bench edge of ck0's first."""
    first_edge = FIRST_DECIDE - delay
    if first_edge < CLOCK_EDGE:
        raise BenchError(f"clock-path delay {delay * 1e12:.1f} ps leaves no room before "
                         "the first decision")
    slice0 = FIRST_DECIDE + 2 * UI * np.arange(cycles)
    return slice0, slice0 + UI, first_edge


def drive_lines(stop):
    """Summer drive: vdd through the operating point, then the pattern."""
    count = int(np.ceil((stop - DATA_START) / UI)) + 1
    levels = [1 if PATTERN[index % len(PATTERN)] else -1 for index in range(count)]
    points = [(0.0, 0), (DATA_START - EDGE / 2, 0), (DATA_START + EDGE / 2, levels[0])]
    for index in range(1, count):
        if levels[index] != levels[index - 1]:
            boundary = DATA_START + index * UI
            points += [(boundary - EDGE / 2, levels[index - 1]),
                       (boundary + EDGE / 2, levels[index])]
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        values = " ".join(f"{time:.6g} {{vdd{sign * DRIVE_SIDE * level:+.6g}}}"
                          for time, level in points)
        lines += [f"Vdrv{side}  drv{side} 0  PWL({values})",
                  f"Rdrv{side}  drv{side} sum{side}  {DRIVE_R}"]
    return lines


def body_text(mode, trims, delay, clocked=True):
    """Front end, ladder, both slices and clocks at the lane's instance names;
    with clocked False both bench clocks stay low and the comparators in reset."""
    if mode not in MODES:
        raise BenchError(f"unknown mode {mode}")
    if len(trims) != TRIMS:
        raise BenchError(f"the ADC needs {TRIMS} trim codes, got {len(trims)}")
    _, slice1, first_edge = decision_instants(delay)
    lines = [
        *drive_lines(slice1[-1] + UI + RECORD_TAIL),
        "Vhi   hi    0  {vdd}",
        "Vdd   vdd   0  {vdd}",
        "Vref  vref  0  {vdd}",
        "Iref  vref iref 20u",
        f"Xafe  sump sumn adp adn {bus('refp')} {bus('refn')}",
        f"+ {code_nodes(OFFSET, 6)} iref vdd 0  bench_summer_ladder",
    ]
    for index, (name, clock) in enumerate((("s0", "ckc0"), ("s1", "ckc1"))):
        codes = " ".join(code_nodes(trims[7 * index + k], 6) for k in range(6, -1, -1))
        lines += [f"X{name}  adp adn {bus('refp')} {bus('refn')} {clock}",
                  f"+ {bus(name + '_q')} {bus(name + '_qb')}",
                  f"+ {codes}",
                  f"+ {MODES[mode]} vdd 0  adc_slice"]
        lines += [f"Xl{name}{kind}{k}  {name}_{kind}{k} vdd 0  bench_gate_load"
                  for kind in ("q", "qb") for k in range(TAPS)]
    period = 2 * UI
    for index, shift in enumerate((0.0, UI)):
        start = first_edge + shift - CLOCK_EDGE / 2
        source = (f"PULSE(0 {{vdd}} {start:.6g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
                  f"{UI - CLOCK_EDGE:.6g} {period:.6g})" if clocked else "0")
        lines += [f"Vck{index}  cks{index} 0  {source}",
                  f"Rck{index}  cks{index} ck{index}  {CLOCK_R}",
                  f"Xc{index}  ck{index} ckc{index} ckd{index} vdd 0  clk_buf",
                  f"Xdes{index}  ckd{index} vdd 0  bench_clock_load"]
    return "\n".join(lines) + "\n"


def outputs():
    """Saved vectors: tap differentials, ADC input and every slice output."""
    names = [f"v(refp{k})-v(refn{k})" for k in range(TAPS)] + ["v(adp)-v(adn)"]
    names += [f"v(s{s}_q{k})" for s in (0, 1) for k in range(TAPS)]
    return names


def run_name(mode, clocked=True):
    return f"kickback_{mode}" if clocked else f"kickback_{mode}_still"


def deck(mode, trims, delay, mismatch_lines=(), clocked=True):
    slice0, slice1, _ = decision_instants(delay)
    stop = slice1[-1] + UI + RECORD_TAIL
    body = "\n".join([
        f"ladder kickback, {mode} mode" + ("" if clocked else ", clocks held low"),
        spice.header_text(),
        library_text(),
        adc_timing.support_text(),
        body_text(mode, trims, delay, clocked),
        ".option rshunt=1e9",
    ])
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
               *mismatch_lines,
               f"tran {MAX_STEP:g} {stop:.6g} 0 {MAX_STEP:g}",
               f"wrdata {run_name(mode, clocked)}.txt {' '.join(outputs())}",
               ".endc", ".end", ""]
    return body + "\n" + "\n".join(control)


def mismatch_control(seed, folder, text):
    """Alter lines of a seed's draw for every device of the deck."""
    from benches import mismatch
    try:
        include = mismatch.lane_include(seed, folder)
        return mismatch.control_lines(include, text).splitlines()
    except mismatch.MismatchError as error:
        raise BenchError(f"mismatch draw: {error}") from None


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def load(path, columns):
    """A wrdata file as an array, failing when it is missing, short or garbled."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"missing simulator output {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] != columns or data.shape[0] < 10:
        raise BenchError(f"{path}: expected {columns} columns of data, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: values that are not finite")
    return data


def largest_move(time, taps, instants, still_time, still_taps):
    """Largest |tap - still tap| (V) over instants and pairs, and each pair's own largest.

    taps holds one column a tap pair against time; still_taps the same pairs
    against still_time from the deck with its clocks held low.
    """
    moves = []
    for when, record in ((time, taps), (still_time, still_taps)):
        when = np.asarray(when, dtype=float)
        record = np.asarray(record, dtype=float)
        if record.ndim != 2 or record.shape[0] != when.size or when.size < 2:
            raise BenchError(f"tap record of shape {record.shape} against {when.size} times")
        if not np.all(np.diff(when) > 0):
            raise BenchError("tap record times do not rise")
        moves.append((when, record))
    (time, taps), (still_time, still_taps) = moves
    if taps.shape[1] != still_taps.shape[1]:
        raise BenchError(f"{taps.shape[1]} tap pairs against {still_taps.shape[1]} held still")
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise BenchError("no decision instants")
    for when in (time, still_time):
        if instants.min() < when[0] or instants.max() > when[-1]:
            raise BenchError("a decision instant lies outside a record")
    kicked = np.empty((instants.size, taps.shape[1]))
    for k in range(taps.shape[1]):
        kicked[:, k] = (np.interp(instants, time, taps[:, k])
                        - np.interp(instants, still_time, still_taps[:, k]))
    per_tap = np.abs(kicked).max(axis=0)
    return float(per_tap.max()), per_tap


def decisions(time, outputs_of_slice, instants, vdd):
    """Each comparator's decisions, read at the retiming instant a UI after each."""
    if np.max(instants) + UI > time[-1]:
        raise BenchError("the record ends before the last retiming instant")
    readings = np.array([[np.interp(instant + UI, time, outputs_of_slice[:, k])
                          for k in range(outputs_of_slice.shape[1])] for instant in instants])
    if np.any(np.abs(readings - vdd / 2) < 0.2 * vdd):
        raise BenchError("a slice output is between levels at its retiming instant")
    return readings > vdd / 2


def flips(decided):
    """Flips of each comparator over its decisions (rows are decisions)."""
    decided = np.asarray(decided, dtype=bool)
    return np.count_nonzero(decided[1:] != decided[:-1], axis=0)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(mode, folder, trims, delay, seed, clocked):
    """One transient's record: time, then every vector of outputs()."""
    text = deck(mode, trims, delay, clocked=clocked)
    if seed is not None:
        text = deck(mode, trims, delay, mismatch_control(seed, folder, text), clocked)
    name = run_name(mode, clocked)
    spice.run(text, folder, name)
    return load(Path(folder) / f"{name}.txt", 1 + len(outputs()))


def run_mode(mode, folder, trims, delay, seed=None):
    """A clocked and a still transient; largest tap move (V), per-tap moves and
    comparator flips."""
    data = simulate(mode, folder, trims, delay, seed, clocked=True)
    still = simulate(mode, folder, trims, delay, seed, clocked=False)
    time = data[:, 0]
    taps = data[:, 1:1 + TAPS]
    slice0, slice1, _ = decision_instants(delay)
    worst, per_tap = largest_move(time, taps, np.concatenate([slice0, slice1]),
                                  still[:, 0], still[:, 1:1 + TAPS])
    if mode == "cal":
        # near balance in cal, a decision may still be resolving at retiming
        return worst, per_tap, None
    vdd = spice.current_corner()["vdd"]
    column = 2 + TAPS
    decided = [decisions(time, data[:, column + 7 * s:column + 7 * s + 7], instants, vdd)
               for s, instants in enumerate((slice0, slice1))]
    return worst, per_tap, np.concatenate([flips(d) for d in decided])


def kickback_figures(folder, trims=None, delay=None, seed=None):
    """kickback_mission_mv and kickback_cal_mv with their per-tap detail.

    trims holds the 14 codes (slice 0 comparators 0 to 6, then slice 1), mid
    scale when None; delay is the clock-path delay (s), measured when None.
    """
    folder = Path(folder)
    trims = list(trims) if trims is not None else [adc_timing.MID_CODE] * TRIMS
    if delay is None:
        delay = adc_timing.clock_path_delay(folder, rounds=CLOCK_ROUNDS)
    figures = {"kickback_clock_path_ps": delay * 1e12}
    for mode in MODES:
        worst, per_tap, counts = run_mode(mode, folder, trims, delay, seed)
        figures[f"kickback_{mode}_mv"] = worst * 1e3
        for k, move in enumerate(per_tap):
            figures[f"kickback_{mode}_tap{k}_mv"] = move * 1e3
        if counts is not None:
            still = [f"s{index // 7}c{index % 7}" for index in np.flatnonzero(counts == 0)]
            if still:
                raise BenchError(f"mission: comparators that never flipped: {', '.join(still)}")
            figures["kickback_mission_flips_min"] = int(counts.min())
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="ladder kickback at one corner")
    parser.add_argument("--corner", help="corner name when not run by signoff")
    parser.add_argument("--seed", type=int, help="mismatch seed (none by default)")
    args = parser.parse_args(argv)
    if args.corner:
        os.environ["CORNER"] = args.corner
    corner = spice.current_corner()
    folder = spice.work_dir(f"kickback_{corner['name']}")
    try:
        figures = kickback_figures(folder, seed=args.seed)
    except (spice.SimulationError, adc_timing.TimingError, BenchError) as error:
        print(f"kickback: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
