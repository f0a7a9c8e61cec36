# ==============================================================================
# adc.py : ADC thresholds and trim over fixed mismatch seeds
# ==============================================================================
# Run as python3 -m benches.adc [--corner NAME] [--seeds N] from the project root.
#
# Definitions (schematic, every device with its seed's delvtrand):
#   tap          refp[k] - refn[k] of the real ladder, simulated, 10 ps after
#                the sampling slice's bench clock edge starts, before clk_buf
#                moves; averaged over the comparator's own samples.
#   threshold    ADC input (adp - adn at the same instant) where a decision
#                flips, in mission mode with the kickback of both slices;
#                found to 1 mV by a walk from its prediction and bisection,
#                and only between levels that decisions have crossed on both
#                sides.
#   error        threshold - tap at the trimmed code (offset_trimmed_mv, the
#                worst magnitude over seeds and comparators).
#   decision error  (threshold - threshold of comparator 3 of the same slice)
#                - (tap - tap 3), the error as the codes see it
#                (decision_error_mv).
#   raw error    the error at code 32, derived from the trimmed code through
#                the corner's transfer (offset_raw_mv).
#   trim gap     threshold at the upper candidate code less the one at the
#                lower, where both were searched (trim_gap_mv, the largest).

import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from benches import adc_timing as timing
from benches import comparator, mismatch, spice

CELLS         = ["ctle_sum", "bias", "adc_ladder", "adc_cmp", "clk_buf"]
SLICES        = 2
COMPARATORS   = 7
CODES         = 64
START_CODE    = 32
SAR_STEPS     = 6
REFERENCE     = 3                 # comparator k = 3, the zero threshold
ORDER         = [3, 2, 4, 1, 5, 0, 6]   # mission searches, from the middle tap out
SEEDS         = 10
JOBS          = 2                 # ngspice runs at once, one thread each

PERIOD        = timing.PERIOD     # 4 GHz phase clock
EDGE          = timing.EDGE
FIRST_EDGE    = timing.FIRST_EDGE
SOURCE_OHMS   = timing.SOURCE_OHMS
IREF          = 20e-6
OFFSET_CODE   = 32                # summer's offset DAC at mid-scale
SUM_DROP      = 0.2               # V, summing-node drop that the two paths' current sets
SUM_OHMS      = 155               # summing load, times rfac

# The input and the trim codes of a slice change this long before the slice's
# bench clock edge, 55 ps after the other slice's edge: late enough for the
# other slice's decision to have regenerated, early enough for the summer's
# output (two poles, about 3 and 15 ps) to settle within 1 % of a step. The
# input and the taps are read a little after the bench edge, before clk_buf's
# output moves and kicks them.
SETUP         = 70e-12
READ_DELAY    = 10e-12

# Largest transient step with the KLU solver. Against a 1 ps run without KLU
# (the step check below, seed 1) code-32 thresholds move by up to 0.16 mV at
# 2 ps, 0.23 mV at 3 ps and 1.0 mV at 5 ps at tt, and by 0.01 mV at 2 ps and
# 0.39 mV at 5 ps at ss_cold. The 5 ps error grows with the input level, and
# a tighter truncation tolerance at 5 ps leaves it.
MAX_STEP      = 2e-12
SOLVER        = "klu"

# First bracket (V) about the tap of the characterisation's searches. Every
# search opens up to LIMIT about the tap when a threshold lies outside it.
BELOW         = 10e-3
ABOVE         = 6e-3
LIMIT         = 0.25
# A comparator remembers its last decision by 0.1 to 0.2 mV and the input is
# read 25 ps before the decision instant, so decisions may contradict a
# bracket by a few tenths of a mV; the search then closes on that edge.
RESOLUTION    = 1.0e-3            # bracket width where a search stops
MAX_DECISIONS = 24                # a search that has not converged by then fails
NON_MONOTONIC = 0.6e-3            # V, decisions contradicting a bracket by more fail

# A guided search walks from its predicted level by a stride that doubles
# after the second step. The stride is 0.8 of the resolution, so that the
# drive's misses of about 0.1 mV still leave a bracket within the resolution.
STRIDE        = 0.8               # part of the resolution
EDGE_MARGIN   = 0.1e-3            # V, an edge test's level beyond the edge

# Step check: thresholds of a few comparators at code 32, found to a tenth of
# the search resolution at two steps
CHECK_COMPARATORS = (3, 4, 5)
CHECK_RESOLUTION  = 0.1e-3
CHECK_DECISIONS   = 40
CHECK_TOLERANCE   = 0.2e-3        # V, largest difference between the two steps
REFERENCE_STEP    = 1e-12         # the step and sparse solver the bench ran at before

# Input drive: differential current into the summing nodes, calibrated on the
# fly from the measured ADC input; these levels run during the trim, when the
# comparators' signal inputs are on their taps.
CURRENT_GUESS = -400.0            # V/A, ADC input per differential current
CAL_CURRENTS  = tuple(current * 1e-3 for current in
                      (0.40, 0.32, 0.24, 0.16, 0.08, 0.0, -0.08, -0.16, -0.24, -0.32, -0.40))
FIT_WINDOW    = 0.06              # V, points nearer than this to a level fit it
FIT_POINTS    = 8                 # the latest of them
DRIFT_LIMIT   = 0.5e-3            # V, largest miss taken as drift
CURRENT_LIMIT = 1.0e-3

# Corner transfer for the raw error: seven comparators on one clock buffer at
# the codes that set each bit alone. Every code starts from the same bracket
# about zero, which holds the trim's reach at every corner and wire load the
# comparator bench has mapped with over 70 mV to spare, so no nominal step
# places it. A threshold outside the bracket fails.
TRANSFER_CODES  = [0, 1, 2, 4, 8, 16, 32]
TRANSFER_SPAN   = 0.160             # V, half the first bracket
TRANSFER_ROUNDS = 5                 # 320 mV / 4**5 = 0.31 mV between the last levels

# Trim step of the candidate plan's first predictions
NOMINAL_STEP    = 3e-3

# First bracket of a threshold with one trim bit turned over, about the
# corner's step of that bit
BIT_SPAN        = 0.3             # part of the step
BIT_SPAN_MIN    = 3e-3            # V


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Trim rule of the logic (rx_search)
# ------------------------------------------------------------------------------

class TrimSearch:
    """Successive approximation of one trim code, as rx_search runs it.

    A vote of 1 (the comparator decided 1 in cal) asks for a higher code.
    Steps 0 to 5 try bit 5 - step; after step 5 the last trial and the code it
    left behind are the two candidates, and the logic's step 6 keeps the one
    whose vote lies nearer the balance.
    """

    def __init__(self):
        self.code = START_CODE
        self.step = 0
        self.kept = False
        self.trials = []

    def vote(self, higher):
        if self.step >= SAR_STEPS:
            raise BenchError("trim: a vote after the last step")
        position = 5 - self.step
        self.trials.append((self.code, bool(higher)))
        if not higher:
            self.code &= ~(1 << position)
        if position:
            self.code |= 1 << (position - 1)
        elif higher and self.code != CODES - 1:
            self.code += 1
        self.kept = bool(higher)
        self.step += 1

    def candidates(self):
        """(lower, upper) codes of the last step; upper is None at the top."""
        if self.step != SAR_STEPS:
            raise BenchError("trim: candidates asked before the last step")
        last = self.trials[-1][0]
        if self.kept:
            return (last, None) if last == CODES - 1 else (last, last + 1)
        return self.code, self.code + 1

    def failed_high(self):
        """The top code still asks for more: the logic's trim fails."""
        return self.kept and self.trials[-1][0] == CODES - 1


def nearer_code(lower, upper, tap):
    """The logic's last step with distances taken from simulated thresholds.

    lower and upper are (code, threshold); a tie keeps the lower code, as the
    logic does. A trim that falls from one code to the next is judged the same
    way and counted by the caller.
    """
    (low_code, low_threshold), (high_code, high_threshold) = lower, upper
    if abs(high_threshold - tap) < abs(low_threshold - tap):
        return high_code, high_threshold
    return low_code, low_threshold


# ------------------------------------------------------------------------------
# Threshold search
# ------------------------------------------------------------------------------

class Search:
    """Bisection of one comparator's threshold at one code.

    The bracket's first edges are guesses. When the bisection closes on an edge
    that no decision has crossed, that side opens by the bracket's first width
    (doubling each time) up to its limit and the new edge is tried first, so a
    threshold outside the first bracket costs a few decisions, and one outside
    the limits fails rather than reading as an edge.
    """

    def __init__(self, code, low, high, label, floor=None, ceiling=None):
        if not low < high:
            raise BenchError(f"{label}: empty bracket {low * 1e3:.2f}..{high * 1e3:.2f} mV")
        self.code, self.low, self.high, self.label = code, low, high, label
        self.floor = low if floor is None else floor
        self.ceiling = high if ceiling is None else ceiling
        self.low_known = self.high_known = False
        self.opening = high - low
        self.probe = None
        self.decisions = 0

    def level(self):
        return 0.5 * (self.low + self.high) if self.probe is None else self.probe

    def record(self, level, decided_high):
        self.decisions += 1
        self.probe = None
        if decided_high:
            if level < self.low - NON_MONOTONIC:
                raise BenchError(f"{self.label}: decided 1 at {level * 1e3:.2f} mV, below "
                                 f"a 0 at {self.low * 1e3:.2f} mV")
            if level < self.high:
                self.high, self.high_known = max(level, self.low), True
        else:
            if level > self.high + NON_MONOTONIC:
                raise BenchError(f"{self.label}: decided 0 at {level * 1e3:.2f} mV, above "
                                 f"a 1 at {self.high * 1e3:.2f} mV")
            if level > self.low:
                self.low, self.low_known = min(level, self.high), True
        self.open_edge()
        if not self.done() and self.decisions >= MAX_DECISIONS:
            raise BenchError(f"{self.label}: {self.decisions} decisions left "
                             f"{self.low * 1e3:.2f}..{self.high * 1e3:.2f} mV")

    def open_edge(self):
        """Move an uncrossed edge outwards once the bracket has closed on it."""
        if self.high - self.low > RESOLUTION:
            return
        if not self.high_known and self.high < self.ceiling:
            self.high = self.probe = min(self.high + self.opening, self.ceiling)
        elif not self.low_known and self.low > self.floor:
            self.low = self.probe = max(self.low - self.opening, self.floor)
        else:
            return
        self.opening *= 2

    def done(self):
        return self.probe is None and self.high - self.low <= RESOLUTION

    def value(self):
        if not (self.low_known and self.high_known):
            edge = "lower" if not self.low_known else "upper"
            raise BenchError(f"{self.label}: threshold beyond the {edge} bracket limit "
                             f"({self.low * 1e3:.2f}..{self.high * 1e3:.2f} mV)")
        return self.level()


class GuidedSearch:
    """Threshold of one comparator at one code, walked from a predicted level.

    The first decision is taken at the prediction and the next ones a stride
    apart towards the threshold until a decision flips; the bracket then halves
    to the resolution. An edge that an earlier decision crossed may be given.
    A walk that passes the floor or the ceiling fails.
    """

    def __init__(self, code, guess, label, floor, ceiling, resolution=RESOLUTION,
                 low=None, high=None, max_decisions=MAX_DECISIONS):
        if not floor < ceiling:
            raise BenchError(f"{label}: empty range {floor * 1e3:.2f}..{ceiling * 1e3:.2f} mV")
        self.code, self.label = code, label
        self.guess = min(max(guess, floor), ceiling)
        self.floor, self.ceiling = floor, ceiling
        self.resolution, self.max_decisions = resolution, max_decisions
        self.low, self.high = low, high       # highest level decided 0, lowest decided 1
        self.steps = 0
        self.decisions = 0

    def level(self):
        low, high = self.low, self.high
        if low is not None and high is not None:
            return 0.5 * (low + high)
        if self.decisions == 0 and (low is None or self.guess > low) \
                and (high is None or self.guess < high):
            return self.guess
        stride = STRIDE * self.resolution * 2 ** max(0, self.steps - 1)
        if high is None:
            return min(low + stride, self.ceiling)
        return max(high - stride, self.floor)

    def record(self, level, decided_high):
        self.decisions += 1
        walking = self.low is None or self.high is None
        if decided_high:
            if self.low is not None and level < self.low - NON_MONOTONIC:
                raise BenchError(f"{self.label}: decided 1 at {level * 1e3:.2f} mV, below "
                                 f"a 0 at {self.low * 1e3:.2f} mV")
            if self.high is None or level < self.high:
                self.high = level if self.low is None else max(level, self.low)
        else:
            if self.high is not None and level > self.high + NON_MONOTONIC:
                raise BenchError(f"{self.label}: decided 0 at {level * 1e3:.2f} mV, above "
                                 f"a 1 at {self.high * 1e3:.2f} mV")
            if self.low is None or level > self.low:
                self.low = level if self.high is None else min(level, self.high)
        if walking and self.decisions > 1:
            self.steps += 1
        if self.high is None and self.low >= self.ceiling:
            raise BenchError(f"{self.label}: threshold beyond the upper bracket limit "
                             f"({self.ceiling * 1e3:.2f} mV)")
        if self.low is None and self.high <= self.floor:
            raise BenchError(f"{self.label}: threshold beyond the lower bracket limit "
                             f"({self.floor * 1e3:.2f} mV)")
        if not self.done() and self.decisions >= self.max_decisions:
            edges = [edge * 1e3 if edge is not None else float("nan")
                     for edge in (self.low, self.high)]
            raise BenchError(f"{self.label}: {self.decisions} decisions left "
                             f"{edges[0]:.2f}..{edges[1]:.2f} mV")

    def done(self):
        return (self.low is not None and self.high is not None
                and self.high - self.low <= self.resolution)

    def value(self):
        if not self.done():
            raise BenchError(f"{self.label}: search read before it closed")
        return 0.5 * (self.low + self.high)


class EdgeTest:
    """One decision of a comparator at one code: on which side of a level its
    threshold lies."""

    def __init__(self, code, target, label):
        self.code, self.target, self.label = code, target, label
        self.measured = self.decided_high = None

    def level(self):
        return self.target

    def record(self, level, decided_high):
        self.measured, self.decided_high = level, bool(decided_high)

    def done(self):
        return self.decided_high is not None


# ------------------------------------------------------------------------------
# Requests and results of one slice in one cycle
# ------------------------------------------------------------------------------

@dataclass
class Request:
    cal: bool
    codes: list                       # trim code of comparators 0..6
    level: float = None               # wanted ADC input, V; None holds the drive


@dataclass
class Result:
    decisions: list                   # q of comparators 0..6 as booleans
    level: float                      # ADC input just after the slice's bench clock edge
    taps: list                        # refp[k] - refn[k] at the same instant


def trim_program(units):
    """Cal mode: the logic's trim of a slice's seven comparators."""
    for _ in range(SAR_STEPS):
        result = yield Request(True, [unit.trim.code for unit in units])
        for unit, decided, tap in zip(units, result.decisions, result.taps):
            unit.trim.vote(decided)
            unit.cal_taps.append(tap)


@dataclass
class Comparator:
    """Findings of one comparator of one seed."""
    slice_index: int
    k: int
    trim: TrimSearch = field(default_factory=TrimSearch)
    cal_taps: list = field(default_factory=list)
    tap_samples: list = field(default_factory=list)
    thresholds: dict = field(default_factory=dict)    # code: V
    code: int = None
    failed: bool = False
    decisions: int = 0                                # mission decisions searched

    @property
    def label(self):
        return f"s{self.slice_index} c{self.k}"

    @property
    def tap(self):
        """Mean tap over the comparator's own mission samples, else over cal."""
        samples = self.tap_samples or self.cal_taps
        if not samples:
            raise BenchError(f"{self.label}: no tap sample")
        return float(np.mean(samples))

    @property
    def threshold(self):
        return self.thresholds[self.code]


def cal_offset(trials, tap, curve):
    """Comparator offset in cal against the corner's transfer, midway in the
    range the trim's votes allow: a vote for a higher code puts curve[code]
    plus the offset below the tap, a vote for a lower code above it."""
    higher = [curve[code] for code, up in trials if up]
    lower = [curve[code] for code, up in trials if not up]
    below = max(higher) if higher else curve[0]
    above = min(lower) if lower else curve[CODES - 1]
    return tap - 0.5 * (below + above)


def candidate_plan(curve):
    """Plan for one comparator: its two candidate codes, the one predicted
    nearer the tap searched first; the logic's last step then keeps the nearer.

    The other code's threshold is nearer only inside the interval about the tap
    that the first one's distance spans. When the corner's transfer puts it
    outside, one decision at the interval's edge on that side settles the
    choice; otherwise, or when that decision falls inside, it is searched too.
    """
    def plan(unit, lockstep):
        lower, upper = unit.trim.candidates()
        tap = unit.tap
        offset = cal_offset(unit.trim.trials, float(np.mean(unit.cal_taps)), curve)
        shift = lockstep.shift(tap)

        def predicted(code):
            return offset + curve[code] + shift

        def search(code, guess, low=None, high=None):
            return GuidedSearch(code, guess, f"{unit.label} code {code}", tap - LIMIT,
                                tap + LIMIT, low=low, high=high)

        def learn(code):
            lockstep.learn(tap, unit.thresholds[code] - offset - curve[code])

        first = lower
        if upper is not None and lower != 0 \
                and abs(predicted(upper) - tap) < abs(predicted(lower) - tap):
            first = upper
        found = search(first, predicted(first))
        yield found
        unit.thresholds[first] = found.value()
        unit.code = first
        learn(first)
        tap = unit.tap                    # now over the comparator's own mission samples
        if upper is None or (lower == 0 and unit.thresholds[0] > tap):
            unit.failed = True
            return

        # the other code, against the first one's distance from the tap
        other = upper if first == lower else lower
        distance = abs(unit.thresholds[first] - tap)
        guess = unit.thresholds[first] + curve[other] - curve[first]
        low = high = None
        if abs(guess - tap) >= distance:
            side = 1 if guess > tap else -1
            test = EdgeTest(other, tap + side * (distance + EDGE_MARGIN),
                            f"{unit.label} code {other}")
            yield test
            beyond = test.measured - tap if side > 0 else tap - test.measured
            if test.decided_high == (side < 0) and beyond >= distance:
                return
            if test.decided_high:
                high = test.measured
            else:
                low = test.measured
        second = search(other, guess, low, high)
        yield second
        unit.thresholds[other] = second.value()
        learn(other)
        unit.code, _ = nearer_code((lower, unit.thresholds[lower]),
                                   (upper, unit.thresholds[upper]), unit.tap)
    return plan


def candidate_searches(unit, lockstep):
    """The candidate plan on the nominal transfer of NOMINAL_STEP a code."""
    return candidate_plan(nominal_transfer())(unit, lockstep)


def nominal_transfer():
    return np.array([(code - 31.5) * NOMINAL_STEP for code in range(CODES)])


def check_plan(curve, comparators=CHECK_COMPARATORS):
    """Step check: every comparator at START_CODE in mission, whatever its
    trim, and the listed ones' thresholds there to CHECK_RESOLUTION.

    The code is fixed because a cal vote within microvolts of its balance may
    fall either way at two steps and move the trim by a code.
    """
    def plan(unit, lockstep):
        unit.code = START_CODE
        if unit.k not in comparators:
            return
        tap = unit.tap
        offset = cal_offset(unit.trim.trials, float(np.mean(unit.cal_taps)), curve)
        found = GuidedSearch(START_CODE, offset + curve[START_CODE] + lockstep.shift(tap),
                             f"{unit.label} code {START_CODE}", tap - LIMIT, tap + LIMIT,
                             resolution=CHECK_RESOLUTION, max_decisions=CHECK_DECISIONS)
        yield found
        unit.thresholds[START_CODE] = found.value()
        lockstep.learn(tap, unit.thresholds[START_CODE] - offset - curve[START_CODE])
    return plan


class Lockstep:
    """Holds both slices on the same comparator in mission mode, so that the
    shared input moves by a few mV from one half cycle to the next, and learns
    how far mission thresholds lie from their prediction to centre the next
    searches.
    """

    def __init__(self):
        self.finished = [0] * SLICES
        self.level = [None] * SLICES
        self.errors = []                  # (tap, threshold less its prediction)

    def learn(self, tap, error):
        self.errors.append((tap, error))

    def shift(self, tap):
        """Expected threshold less prediction at a tap, from the comparators done."""
        if not self.errors:
            return 0.0
        taps = np.array([point[0] for point in self.errors])
        errors = np.array([point[1] for point in self.errors])
        if np.ptp(taps) < 0.010:
            return float(errors.mean())
        slope, intercept = np.polyfit(taps, errors, 1)
        return float(intercept + slope * tap)


def mission_program(slice_index, units, plans, lockstep):
    """Mission mode: each comparator's searches in turn, from the middle tap out."""
    other = 1 - slice_index
    codes = [unit.trim.candidates()[0] for unit in units]
    for done, k in enumerate(ORDER, 1):
        unit = units[k]
        plan = plans(unit, lockstep)
        search = next(plan, None)

        # The summer's ac coupling drifts a held level by up to 0.07 mV a half
        # cycle, so each request is aimed off by the slice's last miss. A
        # larger miss (a clipped drive, a level far from every point) is not
        # drift and is not carried over.
        miss = 0.0
        while search is not None:
            codes[k] = search.code
            lockstep.level[slice_index] = search.level()
            aim = search.level() - miss
            result = yield Request(False, list(codes), aim)
            miss = result.level - aim
            if abs(miss) > DRIFT_LIMIT:
                miss = 0.0
            unit.decisions += 1
            unit.tap_samples.append(result.taps[k])
            search.record(result.level, result.decisions[k])
            if search.done():
                search = next(plan, None)
        codes[k] = unit.code
        lockstep.finished[slice_index] = done

        # wait for the other slice, holding the input near its levels
        while lockstep.finished[other] < done:
            yield Request(False, list(codes), lockstep.level[other])


def seed_program(slice_index, units, plans, lockstep):
    yield from trim_program(units)
    yield from mission_program(slice_index, units, plans, lockstep)


# ------------------------------------------------------------------------------
# Drive of the input: current into the summing nodes against measured level
# ------------------------------------------------------------------------------

class Drive:
    """Differential current for a wanted ADC input, from the points seen so far."""

    def __init__(self):
        self.points = []

    def add(self, current, level):
        self.points.append((current, level))

    def current(self, level):
        # the summer's ac coupling lets a held level drift, so recent points count
        near = [(i, v) for i, v in self.points if abs(v - level) < FIT_WINDOW][-FIT_POINTS:]
        points = near if len({i for i, _ in near}) >= 2 else self.points[-FIT_POINTS:]
        currents = np.array([i for i, _ in points])
        levels = np.array([v for _, v in points])
        spread = float(np.ptp(currents)) if len(points) else 0.0
        if spread > CURRENT_LIMIT * 1e-3:
            centred = currents - currents.mean()
            slope = float(np.dot(centred, levels - levels.mean()) / np.dot(centred, centred))
            intercept = float(levels.mean() - slope * currents.mean())
        elif len(points):
            slope, intercept = CURRENT_GUESS, levels[-1] - CURRENT_GUESS * currents[-1]
        else:
            slope, intercept = CURRENT_GUESS, 0.0
        if slope == 0:
            raise BenchError("input drive: the ADC input does not follow the summer's current")

        # A least-squares line misses a narrow bracket by its own error, again
        # and again; a step from the measured point nearest the wanted level
        # does not.
        if near:
            anchor_current, anchor_level = min(reversed(near), key=lambda p: abs(p[1] - level))
            current = anchor_current + (level - anchor_level) / slope
        else:
            current = (level - intercept) / slope
        return float(np.clip(current, -CURRENT_LIMIT, CURRENT_LIMIT))


# ------------------------------------------------------------------------------
# Schedule of one seed: both slices, half a cycle apart
# ------------------------------------------------------------------------------

def edge(slice_index, cycle):
    """Start of the bench clock's rising ramp of a slice in a cycle."""
    return FIRST_EDGE + cycle * PERIOD + slice_index * PERIOD / 2


def run_schedule(rig, programs):
    """Drive both slice programs on a rig until both end; returns the cycles run.

    At each slice's stop, SETUP before its clock edge, the slice's decisions of
    the cycle before are read with the input and taps at that cycle's edge, and
    its next request is applied. cal_en is one net: it changes at a slice-1
    stop once slice 0 has asked for the new mode, so slice 0 idles a cycle and
    the switch falls in its idle decision.
    """
    drive = Drive()
    calibration = list(CAL_CURRENTS)
    cal = True
    requests = [None] * SLICES
    applied = [False] * SLICES
    active = [True] * SLICES
    cycle = 0
    while any(active):
        for s in range(SLICES):
            rig.advance(edge(s, cycle) - SETUP)
            if not active[s]:
                continue

            # result of the cycle before
            if requests[s] is None:
                requests[s] = next(programs[s])
            else:
                level, taps = rig.sample(s, edge(s, cycle - 1) + READ_DELAY)
                drive.add(rig.current_at(edge(s, cycle - 1)), level)
                if applied[s]:
                    try:
                        requests[s] = programs[s].send(Result(rig.decisions(s), level, taps))
                    except StopIteration:
                        active[s] = False
                        continue
            request = requests[s]

            # cal_en
            if request.cal != cal:
                others_ready = all(not active[o] or requests[o] is None
                                   or requests[o].cal == request.cal
                                   for o in range(SLICES) if o != s)
                if (s == SLICES - 1 or not active[SLICES - 1]) and others_ready:
                    cal = request.cal
                    rig.set_cal(cal)
            applied[s] = request.cal == cal
            if not applied[s]:
                continue

            rig.set_codes(s, request.codes)
            if request.level is not None:
                rig.set_current(drive.current(request.level))
            elif calibration:
                rig.set_current(calibration.pop(0))
        cycle += 1
    return cycle


# ------------------------------------------------------------------------------
# ngspice rig
# ------------------------------------------------------------------------------

def bus(prefix, width=7):
    return " ".join(f"{prefix}{k}" for k in range(width - 1, -1, -1))


def trim_source(s, k, bit):
    return f"Vt{s}_{k}_{bit}"


def circuit_text(corner, solver=SOLVER):
    """The ADC deck: summer output stage, real ladder, two slices on clk_buf."""
    vdd = corner["vdd"]
    library = (spice.cells_text(CELLS) + "\n"
               + (spice.ROOT / "analog" / "adc_slice.sp").read_text())
    offset = " ".join("hi" if OFFSET_CODE >> bit & 1 else "0" for bit in range(5, -1, -1))
    lines = [
        "adc bench: 14 comparators on the summer and the ladder, both phases",
        spice.header_text(corner), library, timing.support_text(), timing.summer_ladder_text(),
        "Vafe   vdd_afe  0  {vdd}",
        "Vs0    vdd_s0   0  {vdd}",
        "Vs1    vdd_s1   0  {vdd}",
        "Vc0    vdd_c0   0  {vdd}",
        "Vc1    vdd_c1   0  {vdd}",
        "Vload  vload    0  {vdd}",
        "Vhi    hi       0  {vdd}",
        "Vref   vref     0  {vdd}",
        f"Iref   vref iref {IREF:g}",
        f"Vcal   cal      0  dc {vdd}",

        # the two paths' drain currents into the summing load
        f"Isp    sump 0  dc {{{SUM_DROP}/({SUM_OHMS}*rfac)}}",
        f"Isn    sumn 0  dc {{{SUM_DROP}/({SUM_OHMS}*rfac)}}",
        f"Xafe   sump sumn adp adn {bus('refp')} {bus('refn')} {offset} iref vdd_afe 0  "
        "bench_summer_ladder",
    ]
    for s in range(SLICES):
        start = FIRST_EDGE + s * PERIOD / 2
        lines += [
            f"Vck{s}  cks{s} 0  PULSE(0 {{vdd}} {start:.4e} {EDGE:.4e} {EDGE:.4e} "
            f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})",
            f"Rck{s}  cks{s} ck{s}  {SOURCE_OHMS}",
            f"Xc{s}   ck{s} ckc{s} ckd{s} vdd_c{s} 0  clk_buf",
            f"Xdes{s} ckd{s} vload 0  bench_clock_load",
        ]
        trims = " ".join(f"s{s}_t{k}_{bit}" for k in range(6, -1, -1) for bit in range(5, -1, -1))
        lines.append(f"Xs{s}   adp adn {bus('refp')} {bus('refn')} ckc{s} {bus(f's{s}_q')} "
                     f"{bus(f's{s}_qb')} {trims} cal vdd_s{s} 0  adc_slice")
        for k in range(COMPARATORS):
            lines.append(f"Xlq{s}{k} s{s}_q{k} vload 0  bench_gate_load")
            lines.append(f"Xlb{s}{k} s{s}_qb{k} vload 0  bench_gate_load")
            for bit in range(6):
                level = vdd if START_CODE >> bit & 1 else 0.0
                lines.append(f"{trim_source(s, k, bit)} s{s}_t{k}_{bit} 0  dc {level}")

    # saved nodes
    saved = ["adp", "adn"] + [f"{side}{k}" for side in ("refp", "refn")
                              for k in range(COMPARATORS)]
    saved += [f"s{s}_q{k}" for s in range(SLICES) for k in range(COMPARATORS)]
    lines.append(".save " + " ".join(f"v({node})" for node in saved))

    # Gear integration: the trapezoidal rule rang on the shunted nodes after
    # the operating point and took 5,000 iterations before the first clock edge.
    lines.append(f".option method=gear rshunt=1e9 {solver}".rstrip())
    return "\n".join(lines) + "\n.end\n"


# Lines that a paused transient prints and that are no failure. The first
# pause of a run, straight after the tran command, reports too many
# iterations although the run stands at its stop time and resumes.
PAUSE_LINES  = ("doanalyses: pause requested", "simulation interrupted",
                "tran simulation interrupted")
FIRST_PAUSE  = "doanalyses: too many iterations without convergence"
STOP_MET     = "condition met: stop"


def unpaused(lines):
    """Output lines less those that only report a pause at a stop condition."""
    kept, previous = [], ""
    for line in lines:
        lowered = line.strip().lower()
        if lowered in PAUSE_LINES or (lowered == FIRST_PAUSE and STOP_MET in previous):
            continue
        kept.append(line)
        if lowered:
            previous = lowered
    return kept


def process_cpu_seconds(pid):
    """User and system CPU seconds of a running process, from /proc."""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


class SpiceRig:
    """One interactive ngspice run of the ADC deck, paused at every stop."""

    MARK = "adc_bench_ready"

    def __init__(self, folder, corner, include, stop_time, max_step=MAX_STEP, solver=SOLVER):
        self.folder = Path(folder)
        self.corner = corner
        self.vdd = corner["vdd"]
        self.max_step = max_step
        self.text = circuit_text(corner, solver)
        self.draw = mismatch.control_lines(include, self.text) if include else ""
        self.log = []
        self.codes = [[START_CODE] * COMPARATORS for _ in range(SLICES)]
        self.currents = [(0.0, 0.0)]
        self.time = 0.0
        self.stop_time = stop_time
        self.process = None
        self.commons = []                 # (ADC input, ladder midpoint) common modes
        self.cpu = float("nan")           # ngspice's CPU seconds, read before it quits

    # session
    def __enter__(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        spice.write_spiceinit(self.folder)
        (self.folder / "adc.sp").write_text(self.text)
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, bufsize=1)
        self.command(["source adc.sp"] + self.draw.splitlines())
        return self

    def __exit__(self, kind, error, trace):
        if self.process and self.process.poll() is None:
            self.cpu = process_cpu_seconds(self.process.pid)
            try:
                output, _ = self.process.communicate("rusage all\nquit\n")
                self.log += output.splitlines()
            except BrokenPipeError:
                self.process.wait()
        (self.folder / "adc.log").write_text("\n".join(self.log) + "\n")
        return False

    def command(self, lines):
        """Send commands; return their output, failing on any ngspice error."""
        self.process.stdin.write("\n".join(lines) + f"\necho {self.MARK}\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log += output
                raise spice.SimulationError(f"adc: ngspice ended early, see "
                                            f"{self.folder / 'adc.log'}")
            if line.strip() == self.MARK:
                break
            output.append(line.rstrip("\n"))
        self.log += output
        spice.check_log("\n".join(unpaused(output)), "adc")
        return output

    def values(self, lines):
        found = spice.measures("\n".join(self.command(lines)))
        return found

    # time
    def advance(self, time):
        if time <= self.time:
            raise BenchError(f"adc: stop at {time * 1e12:.1f} ps is not after "
                             f"{self.time * 1e12:.1f} ps")
        if time > self.stop_time:
            raise BenchError("adc: the schedule runs past the transient's end")
        first = self.time == 0.0
        lines = ["delete all", f"stop when time > {time:.6e}"]
        lines.append(f"tran {self.max_step:.3e} {self.stop_time:.6e} 0 {self.max_step:.3e}"
                     if first else "resume")
        self.command(lines)
        self.time = time

    # readings
    def decisions(self, s):
        names = [f"d{k}" for k in range(COMPARATORS)]
        at = self.time - 0.5e-12
        found = self.values([f"meas tran d{k} find v(s{s}_q{k}) at={at:.6e}"
                             for k in range(COMPARATORS)])
        levels = spice.require(found, names, "adc")
        for level in levels:
            if 0.2 * self.vdd < level < 0.8 * self.vdd:
                raise BenchError(f"adc: slice {s} output at {level:.3f} V, between levels")
        return [level > self.vdd / 2 for level in levels]

    def sample(self, s, time):
        nodes = ["adp", "adn"] + [f"refp{k}" for k in range(COMPARATORS)] \
            + [f"refn{k}" for k in range(COMPARATORS)]
        found = self.values([f"meas tran v_{node} find v({node}) at={time:.6e}"
                             for node in nodes])
        values = dict(zip(nodes, spice.require(found, [f"v_{node}" for node in nodes], "adc")))
        taps = [values[f"refp{k}"] - values[f"refn{k}"] for k in range(COMPARATORS)]
        self.commons.append((0.5 * (values["adp"] + values["adn"]),
                             0.5 * (values[f"refp{REFERENCE}"] + values[f"refn{REFERENCE}"])))
        return values["adp"] - values["adn"], taps

    # settings
    def set_codes(self, s, codes):
        lines = []
        for k, code in enumerate(codes):
            if not 0 <= code < CODES:
                raise BenchError(f"trim code {code} outside 0..63")
            old = self.codes[s][k]
            for bit in range(6):
                if (old ^ code) >> bit & 1:
                    level = self.vdd if code >> bit & 1 else 0.0
                    lines.append(f"alter {trim_source(s, k, bit)} dc = {level}")
            self.codes[s][k] = code
        if lines:
            self.command(lines)

    def set_cal(self, cal):
        self.command([f"alter Vcal dc = {self.vdd if cal else 0.0}"])

    def set_current(self, current):
        if current == self.currents[-1][1]:
            return
        base = SUM_DROP / (SUM_OHMS * self.corner["params"].get("rfac", 1.0))
        self.command([f"alter Isp dc = {base + current / 2:.9e}",
                      f"alter Isn dc = {base - current / 2:.9e}"])
        self.currents.append((self.time, current))

    def current_at(self, time):
        return [current for when, current in self.currents if when <= time][-1]


# ------------------------------------------------------------------------------
# One seed
# ------------------------------------------------------------------------------

# A generous end for the transient: the schedule stops well before it
STOP_CYCLES = 400


def measure_seed(seed, corner, folder, plans=candidate_searches, rig=None,
                 max_step=MAX_STEP, solver=SOLVER):
    """Trim and thresholds of the 14 comparators of one seed.

    Returns the comparators in order 7 s + k and the cycles run with the
    median common modes of the ADC input and the ladder.
    """
    units = [[Comparator(s, k) for k in range(COMPARATORS)] for s in range(SLICES)]
    lockstep = Lockstep()
    programs = [seed_program(s, units[s], plans, lockstep) for s in range(SLICES)]
    if rig is None:
        Path(folder).mkdir(parents=True, exist_ok=True)
        include = mismatch.lane_include(seed, folder)
        rig = SpiceRig(folder, corner, include, edge(0, STOP_CYCLES), max_step, solver)
    with rig:
        cycles = run_schedule(rig, programs)
    commons = np.array(getattr(rig, "commons", []) or [(np.nan, np.nan)])
    info = {"cycles": cycles, "input_common": float(np.median(commons[:, 0])),
            "ladder_common": float(np.median(commons[:, 1])),
            "cpu_s": float(getattr(rig, "cpu", float("nan")))}
    return [unit for row in units for unit in row], info


def corner_transfer(folder, corner):
    """Threshold against trim code of one mismatch-free comparator (V, 64 codes).

    Every bit is measured alone from code 0, so the transfer is the code-0
    threshold plus the steps of the bits that are set.
    """
    probes = [comparator.Probe(f"code{code}", code, timing.CM_NOMINAL)
              for code in TRANSFER_CODES]
    spans = [(-TRANSFER_SPAN, TRANSFER_SPAN)] * len(TRANSFER_CODES)
    try:
        found = comparator.thresholds(folder, probes, corner, TRANSFER_ROUNDS, "transfer", spans)
    except comparator.BenchError as error:
        raise BenchError(f"corner transfer: {error}") from None
    at = dict(zip(TRANSFER_CODES, found))
    return transfer_from_steps(at[0], [at[1 << bit] - at[0] for bit in range(6)])


def transfer_from_steps(base, steps):
    """Thresholds of all 64 codes from the code-0 threshold and each bit's step."""
    if len(steps) != 6:
        raise BenchError(f"a transfer needs 6 bit steps, got {len(steps)}")
    return np.array([base + sum(steps[bit] for bit in range(6) if code >> bit & 1)
                     for code in range(CODES)])


# ------------------------------------------------------------------------------
# Characterisation of one seed for the model stage
# ------------------------------------------------------------------------------

def transfer_searches(weights):
    """Plan for one comparator: its threshold at the lower candidate code, then
    at that code with each bit turned over, bracketed by the corner's bit weights.
    """
    def plan(unit, lockstep):
        base, _ = unit.trim.candidates()
        tap = unit.tap
        shift = lockstep.shift(tap)
        first = Search(base, tap + shift - BELOW, tap + shift + ABOVE,
                       f"{unit.label} code {base}", tap - LIMIT, tap + LIMIT)
        yield first
        unit.thresholds[base] = first.value()
        lockstep.learn(tap, unit.thresholds[base] - tap)
        for bit in range(6):
            code = base ^ (1 << bit)
            sign = 1 if code > base else -1
            guess = unit.thresholds[base] + sign * weights[bit]
            half = max(BIT_SPAN_MIN, BIT_SPAN * weights[bit])
            search = Search(code, guess - half, guess + half, f"{unit.label} code {code}",
                            guess - LIMIT, guess + LIMIT)
            yield search
            unit.thresholds[code] = search.value()
        unit.code = base
    return plan


def unit_transfer(unit):
    """Threshold of all 64 codes from the steps measured about the unit's code."""
    base = unit.code
    steps = []
    for bit in range(6):
        code = base ^ (1 << bit)
        step = unit.thresholds[code] - unit.thresholds[base]
        steps.append(step if code > base else -step)
    zero = unit.thresholds[base] - sum(steps[bit] for bit in range(6) if base >> bit & 1)
    return transfer_from_steps(zero, steps)


def characterise(seed, corner, folder, weights=None, rig=None):
    """The 14 comparators of one seed as the model stage needs them.

    Returns, in comparator order 7 s + k: taps (simulated, V), transfer (14 x 64,
    mission thresholds against code, from per-bit steps measured about each
    comparator's own trim), cal (cal threshold less mission threshold, V, from
    the trim's votes, to within half the step between the nearest votes) and
    code (the lower candidate of the logic's trim).
    """
    if weights is None:
        corner_curve = corner_transfer(Path(folder) / "transfer", corner)
        weights = [corner_curve[1 << bit] - corner_curve[0] for bit in range(6)]
    units, info = measure_seed(seed, corner, folder, plans=transfer_searches(weights), rig=rig)
    transfer = np.array([unit_transfer(unit) for unit in units])
    cal = [cal_shift(unit.trim.trials, unit.tap, curve) for unit, curve in zip(units, transfer)]
    return {"taps": np.array([unit.tap for unit in units]), "transfer": transfer,
            "cal": np.array(cal), "code": np.array([unit.code for unit in units]),
            "cycles": info["cycles"]}


def cal_shift(trials, tap, curve):
    """Cal threshold less mission threshold (V), midway in the range the trim's votes allow.

    A vote for a higher code puts the cal threshold at that code below the tap,
    a vote for a lower one above it; the nearest votes either side bound the
    shift, and an end of the range stands in for a side with no vote.
    """
    higher = [code for code, up in trials if up]
    lower = [code for code, up in trials if not up]
    below = max(higher) if higher else 0
    above = min(lower) if lower else CODES - 1
    if below >= above:
        raise BenchError(f"trim votes out of order: higher at {below}, lower at {above}")
    return tap - 0.5 * (curve[below] + curve[above])


def plant_comparators(found, code=START_CODE):
    """The plant's comparators section from a characterisation."""
    transfer = found["transfer"]
    mission = transfer[:, code]
    taps = found["taps"].reshape(SLICES, COMPARATORS).mean(axis=0)
    return {"taps": [float(value) for value in taps],
            "thresholds": [float(value) for value in mission + found["cal"]],
            "code": code,
            "transfer": transfer.tolist(),
            "mission_error": [float(value) for value in -found["cal"]]}


def seed_rows(seed, units, transfer):
    """Figures of each comparator of a seed, in comparator order 0..13."""
    rows = []
    for unit in units:
        reference = units[unit.slice_index * COMPARATORS + REFERENCE]
        error = unit.threshold - unit.tap
        decision = (unit.threshold - reference.threshold) - (unit.tap - reference.tap)
        raw = error - (transfer[unit.code] - transfer[START_CODE])
        codes = sorted(unit.thresholds)
        gap = (unit.thresholds[codes[1]] - unit.thresholds[codes[0]]
               if len(codes) == 2 else float("nan"))
        rows.append({"seed": seed, "slice": unit.slice_index, "k": unit.k,
                     "code": int(unit.code), "tap": unit.tap, "threshold": unit.threshold,
                     "error": float(error), "decision": float(decision), "raw": float(raw),
                     "gap": float(gap), "decisions": unit.decisions,
                     "failed": bool(unit.failed)})
    return rows


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = [value for value in values if np.isfinite(value)]
    if not values:
        raise BenchError("no value to take the worst of")
    return max(values, key=abs)


def summary(rows, seeds):
    return {
        "offset_trimmed_mv": abs(worst([row["error"] for row in rows])) * 1e3,
        "offset_raw_mv":     abs(worst([row["raw"] for row in rows])) * 1e3,
        "decision_error_mv": abs(worst([row["decision"] for row in rows])) * 1e3,
        "trim_gap_mv":       max(row["gap"] for row in rows if np.isfinite(row["gap"])) * 1e3,
        "trim_failures":     sum(row["failed"] for row in rows),
        "trim_reversals":    sum(row["gap"] < 0 for row in rows if np.isfinite(row["gap"])),
        "seeds":             seeds,
    }


def print_rows(rows):
    print("seed slice k code   tap_mv  threshold_mv  error_mv  decision_mv  raw_mv  gap_mv"
          "  decisions")
    for row in rows:
        print(f"{row['seed']:4d} {row['slice']:5d} {row['k']:1d} {row['code']:4d} "
              f"{row['tap'] * 1e3:8.2f} {row['threshold'] * 1e3:13.2f} "
              f"{row['error'] * 1e3:9.2f} {row['decision'] * 1e3:12.2f} "
              f"{row['raw'] * 1e3:7.2f} {row['gap'] * 1e3:7.2f} {row['decisions']:10d}"
              + ("  trim failed" if row["failed"] else ""))
    sys.stdout.flush()


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_seed(seed, corner, folder, transfer):
    """One seed's rows and run figures, also written to the seed's folder."""
    units, info = measure_seed(seed, corner, folder, plans=candidate_plan(transfer))
    rows = seed_rows(seed, units, transfer)
    (Path(folder) / "rows.json").write_text(json.dumps({"rows": rows, "info": info}, indent=1))
    return rows, info


# ------------------------------------------------------------------------------
# Step check
# ------------------------------------------------------------------------------

def check_thresholds(seed, corner, folder, transfer, max_step, solver):
    """(slice, k): (code, threshold) of the step check's comparators."""
    units, info = measure_seed(seed, corner, folder, plans=check_plan(transfer),
                               max_step=max_step, solver=solver)
    return {(unit.slice_index, unit.k): (unit.code, unit.threshold)
            for unit in units if unit.k in CHECK_COMPARATORS}, info["cycles"]


def step_differences(reference, candidate):
    """Threshold differences (V) by comparator; codes that differ fail."""
    if set(reference) != set(candidate):
        raise BenchError("step check: the two runs hold different comparators")
    differences = {}
    for key in sorted(reference):
        (code, threshold), (other_code, other_threshold) = reference[key], candidate[key]
        if code != other_code:
            raise BenchError(f"step check: s{key[0]} c{key[1]} trimmed to code {code} at "
                             f"one step and {other_code} at the other")
        differences[key] = other_threshold - threshold
    return differences


def step_check(seed, corner, folder, transfer):
    """Thresholds at the bench's step and solver against the reference run."""
    runs = {"reference": (REFERENCE_STEP, ""), "bench": (MAX_STEP, SOLVER)}
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = {name: pool.submit(check_thresholds, seed, corner, folder / f"check_{name}",
                                  transfer, step, solver)
                for name, (step, solver) in runs.items()}
        found = {name: job.result() for name, job in jobs.items()}
    reference, candidate = found["reference"][0], found["bench"][0]
    differences = step_differences(reference, candidate)
    print(f"step check, seed {seed}: {REFERENCE_STEP * 1e12:g} ps sparse against "
          f"{MAX_STEP * 1e12:g} ps {SOLVER}")
    print("slice k code  reference_mv  bench_mv  difference_mv")
    for (s, k), difference in differences.items():
        code, threshold = reference[(s, k)]
        print(f"{s:5d} {k:1d} {code:4d} {threshold * 1e3:13.2f} "
              f"{candidate[(s, k)][1] * 1e3:9.2f} {difference * 1e3:14.3f}")
    return {"step_difference_mv": abs(worst(list(differences.values()))) * 1e3,
            "reference_cycles": found["reference"][1], "bench_cycles": found["bench"][1]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="ADC thresholds and trim over mismatch seeds")
    parser.add_argument("--corner", help="corner name when not run by signoff")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="number of seeds")
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--step-check", action="store_true",
                        help="thresholds of the first seed at the bench's step and at 1 ps")
    args = parser.parse_args(argv)
    if args.corner:
        os.environ["CORNER"] = args.corner
    corner = spice.current_corner()
    folder = spice.work_dir(f"adc_{corner['name']}")
    seeds = list(range(args.first_seed, args.first_seed + args.seeds))
    try:
        transfer = corner_transfer(folder / "transfer", corner)
    except (spice.SimulationError, BenchError) as error:
        print(f"adc: {error}", file=sys.stderr)
        return 1
    transfer_cpu = spice.cpu_seconds()

    if args.step_check:
        try:
            figures = step_check(args.first_seed, corner, folder, transfer)
        except (spice.SimulationError, mismatch.MismatchError, BenchError) as error:
            print(f"adc: {error}", file=sys.stderr)
            return 1
        figures["cpu_s"] = spice.cpu_seconds()
        for name, value in figures.items():
            print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.3f}")
        if figures["step_difference_mv"] > CHECK_TOLERANCE * 1e3:
            print(f"adc: thresholds moved by more than {CHECK_TOLERANCE * 1e3:.1f} mV "
                  f"with the step", file=sys.stderr)
            return 1
        return 0

    # Every seed runs to its end, so that one failing seed still leaves the
    # others' figures; the bench then fails.
    rows, infos, failures = [], [], []
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = {pool.submit(run_seed, seed, corner, folder / f"seed{seed}", transfer): seed
                for seed in seeds}
        for job in as_completed(jobs):
            seed = jobs[job]
            try:
                seed_table, info = job.result()
            except (spice.SimulationError, mismatch.MismatchError, BenchError) as error:
                failures.append(seed)
                print(f"adc: seed {seed}: {error}", file=sys.stderr)
                continue
            print_rows(seed_table)
            print(f"seed {seed}: ADC input common mode {info['input_common']:.4f} V, "
                  f"ladder midpoint {info['ladder_common']:.4f} V, {info['cycles']} cycles, "
                  f"{info['cpu_s']:.1f} CPU s in ngspice")
            sys.stdout.flush()
            rows += seed_table
            infos.append(info)
    if not rows:
        print("adc: no seed ran to its end", file=sys.stderr)
        return 1

    figures = summary(rows, len(infos))
    differences = [info["input_common"] - info["ladder_common"] for info in infos]
    figures["common_gap_mv"] = abs(worst(differences)) * 1e3
    figures["cycles_per_seed"] = max(info["cycles"] for info in infos)
    figures["failed_seeds"] = len(failures)
    cpu = spice.cpu_seconds()
    figures["cpu_s"] = cpu
    figures["cpu_s_transfer"] = transfer_cpu
    figures["cpu_s_per_seed"] = cpu / len(seeds)
    for name, value in figures.items():
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.2f}")
    if failures:
        print(f"adc: seeds {', '.join(map(str, sorted(failures)))} did not run to their end",
              file=sys.stderr)
        return 1
    if figures["trim_failures"]:
        print(f"adc: {figures['trim_failures']} comparator trim(s) failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
