# ==============================================================================
# lf_sweep.py : cursor-2 null of lf_gain at the AGC's pk_gain
# ==============================================================================
# Run as python3 -m benches.lf_sweep [--codes LFG ...] from the project root,
# with CORNER set. The pulses are those of the lane bench's model stage: the
# bench transmitter through the channel, pads and rx_afe to the ADC input,
# both slices loading it with their clocks held low.
#
# Definitions:
#   cursor k      c_k = (one_k - zero_k) / 2 at phase + k UI (model/pulse.py),
#                 so a sample is the offset plus the sum of c_k s_k, s = +-1.
#   phase         the instant within half a UI of the main cursor time that
#                 maximises c_0 less the sum of |c_k| over k = -1 and k >= 2,
#                 found for each pulse on its own.
#   outer         c_0 - c_1, the transition sample that the AGC holds at
#                 120 mV or more.
#   tail          the sum of c_k over k >= 3, to the end of the record.
#   residual ISI  the sum of |c_k| over k >= 2 (the FFE takes cursor -1 and
#                 the DFE cursor 1).
#   null          the lf_gain code where c_2 crosses zero, linear between the
#                 two simulated codes either side.
#   AGC pk_gain   the lowest pk_gain code whose outer level at its own null is
#                 120 mV or more.
#   truncation    the model's record rule (model/pulse.py check_record) on
#                 the lane bench's pulse at a tenth of the bench amplitude, at
#                 the AGC's pk_gain and the lf_gain code nearest the null.

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import ctle, lane, spice
from channel.transmitter import UI
from model.pulse import Pulse, RecordTooShort

JOBS         = 2            # ngspice runs at once, one thread each
SWEEP_CODES  = (1, 5, 9, 13)
SCREEN_CODE  = 9            # lf_gain code of the first pass over pk_gain
PK_CODES     = range(8)
LF_CODES     = range(16)
OUTER_MIN    = 0.120        # V, the AGC's target
PHASE_STEP   = 1e-12


class SweepError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def cursor_vector(pulse, phase):
    """Cursors c_k from k = -1 to the end of the record, with their indices."""
    cursors = pulse.cursors(phase)
    index = cursors["index"]
    if index[0] > -1 or index[-1] < 4:
        raise SweepError("record too short for cursors -1 to 4")
    keep = index >= -1
    return index[keep], (cursors["one"] - cursors["zero"])[keep] / 2


def phase_score(index, values):
    """c_0 less the sum of |c_k| over k = -1 and k >= 2."""
    return values[index == 0][0] - np.abs(values[(index == -1) | (index >= 2)]).sum()


def best_phase(pulse, step=PHASE_STEP):
    """Phase within half a UI of the main cursor time with the best score."""
    centre = pulse.main_cursor_time()
    phases = centre + np.arange(-pulse.ui / 2, pulse.ui / 2 + step / 2, step)
    scores = [phase_score(*cursor_vector(pulse, phase)) for phase in phases]
    return float(phases[int(np.argmax(scores))])


def pulse_figures(pulse):
    """Phase, cursors -1 to 4, outer level, tail and residual ISI of one pulse."""
    phase = best_phase(pulse)
    index, values = cursor_vector(pulse, phase)
    cursor = {int(k): float(v) for k, v in zip(index, values) if k <= 4}
    return {"phase": phase,
            "cursor": cursor,
            "outer": cursor[0] - cursor[1],
            "tail": float(values[index >= 3].sum()),
            "isi": float(np.abs(values[index >= 2]).sum()),
            "sum": float(values.sum())}


def null_code(codes, cursor2):
    """Code where cursor 2 crosses zero going down, linear between codes.

    Returns None when cursor 2 keeps one sign over the codes given.
    """
    codes = np.asarray(codes, dtype=float)
    cursor2 = np.asarray(cursor2, dtype=float)
    if codes.ndim != 1 or codes.shape != cursor2.shape or codes.size < 2:
        raise ValueError("a null needs one cursor 2 per code, two or more")
    if not np.all(np.isfinite(cursor2)) or np.any(np.diff(codes) <= 0):
        raise ValueError("codes must rise and cursors be finite")
    for low in range(codes.size - 1):
        if cursor2[low] > 0 >= cursor2[low + 1]:
            weight = cursor2[low] / (cursor2[low] - cursor2[low + 1])
            return float(codes[low] + weight * (codes[low + 1] - codes[low]))
    return None


def neighbours(null):
    """The two lf_gain codes either side of a null, inside the range."""
    below = min(int(np.floor(null)), LF_CODES[-1] - 1)
    return [below, below + 1]


def value_at(codes, values, code):
    """A figure linear between the simulated codes either side of code."""
    codes = np.asarray(codes, dtype=float)
    if not codes[0] <= code <= codes[-1]:
        raise ValueError(f"code {code:.2f} outside the simulated {codes[0]:g} to {codes[-1]:g}")
    return float(np.interp(code, codes, values))


def agc_code(outer_at_null):
    """Lowest pk_gain code whose outer level at its null is OUTER_MIN or more.

    outer_at_null maps pk_gain codes to their outer level (V) at the null, or
    None where the null lies outside the lf_gain range.
    """
    passing = [code for code, outer in outer_at_null.items()
               if outer is not None and outer >= OUTER_MIN]
    return min(passing) if passing else None


# ------------------------------------------------------------------------------
# Pulse runs
# ------------------------------------------------------------------------------

class Sweeper:
    """Pulses by (pk_gain, lf_gain, scale), simulated on demand, JOBS at a time."""

    def __init__(self, folder):
        self.folder = folder
        self.base = {"lf_corner": ctle.FC_CODE, "offset": ctle.OS_CODE}
        self.figures = {}
        self.runs = 0

    def need(self, points):
        wanted = sorted({point for point in points if point not in self.figures})
        jobs = [(point, polarity) for point in wanted for polarity in (1, 0)]
        if not jobs:
            return
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            results = list(pool.map(
                lambda job: lane.pulse_run(dict(self.base, pk_gain=job[0][0], lf_gain=job[0][1]),
                                           job[1], self.folder, None, scale=job[0][2]), jobs))
        self.runs += len(jobs)
        for point in wanted:
            grid, rise, background_rise = results[jobs.index((point, 1))]
            _, fall, background_fall = results[jobs.index((point, 0))]
            pulse = Pulse(grid, rise, fall, 0.5 * (background_rise + background_fall), UI)
            self.figures[point] = pulse_figures(pulse)

    def __call__(self, pkg, lfg, scale=1.0):
        self.need([(pkg, lfg, scale)])
        return self.figures[(pkg, lfg, scale)]

    def sweep(self, pkg, codes):
        """Null and the outer level at it, refined on the two codes either side."""
        self.need([(pkg, code, 1.0) for code in codes])
        codes = sorted(codes)
        cursor2 = [self.figures[(pkg, code, 1.0)]["cursor"][2] for code in codes]
        null = null_code(codes, cursor2)
        if null is None:
            return None, None
        # Cursor 2 is not quite linear in the code, so the pair either side of
        # the interpolated null may miss it: walk toward the sign change.
        side = neighbours(null)
        for _ in LF_CODES:
            self.need([(pkg, code, 1.0) for code in side])
            pair = [self.figures[(pkg, code, 1.0)]["cursor"][2] for code in side]
            null = null_code(side, pair)
            if null is not None:
                break
            below = side[0] + (1 if pair[1] > 0 else -1)
            if below < LF_CODES[0] or below + 1 > LF_CODES[-1]:
                raise SweepError(f"cursor 2 changes sign in the sweep at pk_gain {pkg} "
                                 f"but not between any two adjacent codes")
            side = [below, below + 1]
        else:
            raise SweepError(f"no pair of adjacent codes brackets the null at pk_gain {pkg}")
        outer = value_at(side, [self.figures[(pkg, code, 1.0)]["outer"] for code in side], null)
        return null, outer


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def sweep_codes(sweeper, pkg, codes):
    """Sweep, widened to both ends of the range when the null lies outside."""
    null, outer = sweeper.sweep(pkg, codes)
    if null is None:
        null, outer = sweeper.sweep(pkg, sorted(set(codes) | {LF_CODES[0], LF_CODES[-1]}))
    return null, outer


def find_agc(sweeper, codes):
    """AGC pk_gain and its null."""
    # first pass at one lf_gain code, upward from pk_gain 0 as the AGC starts
    pkg = PK_CODES[-1]
    for code in PK_CODES:
        if sweeper(code, SCREEN_CODE)["outer"] >= OUTER_MIN:
            pkg = code
            break

    outer_at_null = {}
    swept = {}
    for _ in range(len(PK_CODES)):
        null, outer = sweep_codes(sweeper, pkg, codes)
        if null is None:
            ends = [sweeper(pkg, code)["cursor"][2] * 1e3 for code in (LF_CODES[0], LF_CODES[-1])]
            raise SweepError(f"cursor 2 keeps one sign over lf_gain codes 0 to 15 at pk_gain "
                             f"{pkg}: {ends[0]:.2f} and {ends[1]:.2f} mV")
        outer_at_null[pkg] = outer
        swept[pkg] = null
        if outer < OUTER_MIN:
            if pkg == PK_CODES[-1]:
                break
            pkg += 1
            continue
        # one step down when the code below clears the target near this null
        below = pkg - 1
        if below < PK_CODES[0] or below in outer_at_null:
            break
        nearest = int(round(null))
        if sweeper(below, nearest)["outer"] < OUTER_MIN:
            break
        pkg = below

    chosen = agc_code(outer_at_null)
    if chosen is None:
        raise SweepError("no pk_gain code reaches an outer level of 120 mV at its null")
    return chosen, swept[chosen]


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def row(pkg, code, figures):
    cursors = " ".join(f"{figures['cursor'][k] * 1e3:7.2f}" for k in range(-1, 5))
    return (f"# {pkg:3d} {code:3d}  {cursors}  {figures['outer'] * 1e3:6.1f}"
            f"  {figures['tail'] * 1e3:6.2f}  {figures['isi'] * 1e3:5.2f}"
            f"  {figures['phase'] * 1e12:7.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="cursor-2 null of lf_gain at one corner")
    parser.add_argument("--codes", nargs="+", type=int, default=list(SWEEP_CODES),
                        metavar="LFG", help="lf_gain codes of the sweep")
    args = parser.parse_args(argv)
    if any(code not in LF_CODES for code in args.codes) or len(set(args.codes)) < 2:
        parser.error("two or more lf_gain codes from 0 to 15")

    corner = spice.current_corner()
    folder = spice.work_dir(f"lf_sweep_{corner['name']}")
    sweeper = Sweeper(folder)
    print(f"# corner {corner['name']}, fc {ctle.FC_CODE}, os {ctle.OS_CODE}, "
          f"record {lane.PULSE_LEAD + 1 + lane.PULSE_TAIL} UI, schematic")
    try:
        pkg, null = find_agc(sweeper, sorted(set(args.codes)))

        # the codes either side of the null, where the loop settles
        below, above = neighbours(null)
        nearest = int(round(null))
        small_sum, small_last, small_even = lane.record_check(
            dict(sweeper.base, pk_gain=pkg, lf_gain=nearest), folder, None)

        print("# pkg lfg   c-1 (mV)      c0      c1      c2      c3      c4   outer    tail"
              "    ISI  phase (ps)")
        for (row_pkg, code, scale) in sorted(sweeper.figures):
            if scale == 1.0:
                print(row(row_pkg, code, sweeper.figures[(row_pkg, code, scale)]))

        full = sweeper.figures[(pkg, nearest, 1.0)]
        figures = {
            "pk_gain":              pkg,
            "lf_null_code":         null,
            "lf_code_below":        below,
            "lf_code_above":        above,
            "cursor2_below_mv":     sweeper.figures[(pkg, below, 1.0)]["cursor"][2] * 1e3,
            "cursor2_above_mv":     sweeper.figures[(pkg, above, 1.0)]["cursor"][2] * 1e3,
            "isi_below_mv":         sweeper.figures[(pkg, below, 1.0)]["isi"] * 1e3,
            "isi_above_mv":         sweeper.figures[(pkg, above, 1.0)]["isi"] * 1e3,
            "isi_nearest_mv":       full["isi"] * 1e3,
            "tail_nearest_mv":      full["tail"] * 1e3,
            "outer_mv":             value_at([below, above],
                                             [sweeper.figures[(pkg, code, 1.0)]["outer"]
                                              for code in (below, above)], null) * 1e3,
            "record_ui":            lane.PULSE_LEAD + 1 + lane.PULSE_TAIL,
            "small_sum_mv":         small_sum * 1e3,
            "small_last_uv":        small_last * 1e6,
            "small_even_mv":        small_even * 1e3,
            "full_sum_mv":          full["sum"] * 1e3,
            "pulse_runs":           sweeper.runs,
            "cpu_s":                spice.cpu_seconds(),
            "pulse_cpu_s":          spice.cpu_seconds() / max(sweeper.runs, 1),
        }
    except (spice.SimulationError, lane.BenchError, SweepError, RecordTooShort, ValueError) as error:
        print(f"lf_sweep: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
