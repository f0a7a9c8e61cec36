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
import functools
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
# (the step check below, seed 1, at tt) code-32 thresholds moved by up to
# 0.48 mV at 2 ps, where the two runs' searches took 70 and 65 cycles and so
# different decision histories; an earlier check after a trim gave 0.16 mV at
# 2 ps, 0.23 mV at 3 ps and 1.0 mV at 5 ps. The 5 ps error grows with the
# input level, and a tighter truncation tolerance at 5 ps leaves it.
MAX_STEP      = 2e-12
SOLVER        = "klu"

# Every search stays within LIMIT about the tap.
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

# Latch readout: outr - outl of a comparator's StrongARM latch, read on a
# grid of instants after its slice's bench edge. While its magnitude stays
# under LATCH_LIMIT of the supply it is near linear in the input's distance
# from the threshold; later instants follow the final decision more closely
# (at tt the zero crossing moved from 3.0 to 1.4 mV between 34 and 42 ps and
# then stood), so an interpolation takes the latest instant that both of its
# readings leave unsaturated.
LATCH_FIRST   = 20e-12            # s after the bench edge starts
LATCH_LAST    = 110e-12
LATCH_STEP    = 2e-12
LATCH_LIMIT   = 0.3               # part of vdd
LATCH_FLOOR   = 1e-3              # V, readings below this carry no sign
ESTIMATE_LEVEL = 10e-3            # V, reading from which one decision estimates its threshold
FIRST_STRIDE  = 2e-3              # V, walk from the prediction before a gain is known
BEYOND        = 0.8e-3            # V, least distance of a placed level past the estimate
SPREAD        = 0.5               # part of the estimated distance added past the estimate
MAX_JUMP      = 40e-3             # V, an estimate farther from its reading is not taken
MAX_STRIDE    = 16e-3             # V, largest step of a walk without one
REFINE_GAP    = 6e-3              # V, wider straddling pairs take one more decision
LATCH_DECISIONS = 16              # a latch search not interpolated by then fails
NOMINAL_VDD   = 0.70              # V, supply of a rig run with no corner

# Trim bits 2 to 0 drive the auxiliary pair's gates through a resistor DAC
# with a 2 ns time constant (about 1 Mohm and 2 fF), so a code that moves them
# takes some 40 cycles to settle within 1 %: at tt a step from code 32 to 39
# read 3.6 mV at once and 21.3 mV after 40 cycles. The logic waits 16 words
# before it votes. The ADC bench holds as long before each such decision.
LOW_BITS      = 0b000111
SETTLE_CYCLES = 40
DRIVE_SWEEP   = tuple(np.linspace(0.16, -0.16, 11))   # V, levels that refresh the drive's map
CAL_SPAN      = 4e-3              # V, a cal threshold from one reading lies this near its tap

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
# Latch readout
# ------------------------------------------------------------------------------

def latch_times():
    """Instants of the latch grid after a slice's bench edge, s."""
    return np.arange(LATCH_FIRST, LATCH_LAST + LATCH_STEP / 2, LATCH_STEP)


def crossing_instant(first, second, limit):
    """Latest grid index where two readings of differing decisions both lie
    under limit and already carry their decisions' signs, or None."""
    (_, high_a, trace_a), (_, high_b, trace_b) = first, second
    trace_a, trace_b = np.asarray(trace_a), np.asarray(trace_b)
    sign_a, sign_b = (1 if high_a else -1), (1 if high_b else -1)
    usable = ((np.abs(trace_a) <= limit) & (np.abs(trace_b) <= limit)
              & (np.sign(trace_a) == sign_a) & (np.sign(trace_b) == sign_b)
              & (np.abs(trace_a - trace_b) >= LATCH_FLOOR))
    return int(np.flatnonzero(usable)[-1]) if usable.any() else None


def crossing(first, second, limit, label="latch"):
    """Level where the latch difference is zero, between two decisions.

    first and second are (level, decided_high, trace); the decisions must
    differ. The interpolation stands at the latest instant where both readings
    lie under limit and already carry their decisions' signs.
    """
    (level_a, high_a, trace_a), (level_b, high_b, trace_b) = first, second
    if high_a == high_b:
        raise BenchError(f"{label}: both decisions fell the same way")
    i = crossing_instant(first, second, limit)
    if i is None:
        raise BenchError(f"{label}: no instant with both latch readings unsaturated")
    return float(level_a + (level_b - level_a) * trace_a[i] / (trace_a[i] - trace_b[i]))


class LatchGain:
    """Latch difference per volt of input on the grid, learned from pairs that
    straddled a threshold; it places the second decision of the next search."""

    def __init__(self, limit):
        self.limit = limit
        self.gains = []

    def learn(self, first, second):
        (level_a, _, trace_a), (level_b, _, trace_b) = first, second
        if level_a == level_b:
            return
        trace_a, trace_b = np.asarray(trace_a), np.asarray(trace_b)
        gain = (trace_b - trace_a) / (level_b - level_a)
        valid = (np.abs(trace_a) <= self.limit) & (np.abs(trace_b) <= self.limit) & (gain > 0)
        self.gains.append(np.where(valid, gain, np.nan))

    def estimate(self, level, trace, decided_high=None):
        """Threshold from one decision's reading, or None before any gain is known."""
        if not self.gains:
            return None
        stack = np.array(self.gains)
        known = np.isfinite(stack).any(axis=0)
        if not known.any():
            return None
        gain = np.full(stack.shape[1], np.nan)
        gain[known] = np.nanmedian(stack[:, known], axis=0)
        trace = np.asarray(trace)
        usable = known & (np.abs(trace) <= self.limit) & (np.abs(trace) >= LATCH_FLOOR)
        if decided_high is not None:
            usable &= np.sign(trace) == (1 if decided_high else -1)
        # the first instant past ESTIMATE_LEVEL, where the reading has left the
        # latch's own early imbalance and the gain still holds over many mV
        strong = usable & (np.abs(trace) >= ESTIMATE_LEVEL)
        if strong.any():
            i = int(np.flatnonzero(strong)[0])
            return float(level - trace[i] / gain[i])
        if not usable.any():
            return None
        i = int(np.flatnonzero(usable)[-1])
        return float(level - trace[i] / gain[i])


class LatchSearch:
    """Threshold of one comparator at one code from about two decisions.

    The first decision is taken at the prediction. Each next one is placed
    past the threshold that the last two readings, or the last reading and
    the learned gain, estimate, or a doubling stride away when no estimate
    stands. Once two decisions differ, a pair wider than REFINE_GAP takes
    decisions between until it is narrower, and the nearest pair either side
    is interpolated at the latch.
    """

    latch = True

    def __init__(self, code, guess, label, floor, ceiling, gain):
        if not floor < ceiling:
            raise BenchError(f"{label}: empty range {floor * 1e3:.2f}..{ceiling * 1e3:.2f} mV")
        self.code, self.label, self.gain = code, label, gain
        self.guess = min(max(guess, floor), ceiling)
        self.floor, self.ceiling = floor, ceiling
        self.points = []                  # (level, decided_high, trace)

    @property
    def decisions(self):
        return len(self.points)

    def edges(self):
        """(highest level decided 0, lowest decided 1), as points or None."""
        low = [point for point in self.points if not point[1]]
        high = [point for point in self.points if point[1]]
        return (max(low, key=lambda point: point[0]) if low else None,
                min(high, key=lambda point: point[0]) if high else None)

    def level(self):
        if not self.points:
            return self.guess
        low, high = self.edges()
        if low is not None and high is not None:
            # straddled too widely: the next decision at the interpolated
            # level, kept inside the bracket, or halfway without one
            if crossing_instant(low, high, self.gain.limit) is None:
                return 0.5 * (low[0] + high[0])
            # halfway between the interpolation and the middle, so that the
            # bracket shrinks by a quarter at least
            middle = 0.5 * (low[0] + high[0])
            return 0.5 * (crossing(low, high, self.gain.limit, self.label) + middle)
        level, decided, trace = self.points[-1]
        side = -1 if decided else 1
        stride = min(FIRST_STRIDE * 2 ** (len(self.points) - 1), MAX_STRIDE)
        estimate = self.extrapolate()
        if estimate is None:
            estimate = self.gain.estimate(level, trace, decided)
        if estimate is not None and abs(estimate - level) > MAX_JUMP:
            estimate = None               # a reading far under the pooled gain's range
        if estimate is not None and (estimate - level) * side > 0:
            target = estimate + side * (BEYOND + SPREAD * abs(estimate - level))
        else:
            target = level + side * stride
        return min(max(target, self.floor), self.ceiling)

    def extrapolate(self):
        """Threshold from the last two decisions when they fell the same way.

        Their readings at one instant cancel the comparator's own early
        imbalance, which a single reading with the pooled gain carries.
        """
        if len(self.points) < 2:
            return None
        (level_a, high_a, trace_a), (level_b, high_b, trace_b) = self.points[-2:]
        if high_a != high_b or level_a == level_b:
            return None
        sign = 1 if high_a else -1
        usable = ((np.abs(trace_a) <= self.gain.limit) & (np.abs(trace_b) <= self.gain.limit)
                  & (np.sign(trace_a) == sign) & (np.sign(trace_b) == sign)
                  & (np.abs(trace_a - trace_b) >= LATCH_FLOOR))
        strong = usable & (np.minimum(np.abs(trace_a), np.abs(trace_b)) >= ESTIMATE_LEVEL)
        chosen = strong if strong.any() else usable
        if not chosen.any():
            return None
        i = int(np.flatnonzero(chosen)[0])
        slope = (trace_b[i] - trace_a[i]) / (level_b - level_a)
        if slope <= 0:
            return None
        return float(level_b - trace_b[i] / slope)

    def record(self, level, decided_high, trace):
        if trace is None:
            raise BenchError(f"{self.label}: a decision without its latch reading")
        self.points.append((level, bool(decided_high), np.asarray(trace)))
        low, high = self.edges()
        if low is not None and high is not None and high[0] < low[0] - NON_MONOTONIC:
            raise BenchError(f"{self.label}: decided 1 at {high[0] * 1e3:.2f} mV, below "
                             f"a 0 at {low[0] * 1e3:.2f} mV")
        if not self.done():
            if (high is None and level >= self.ceiling) or (low is None and level <= self.floor):
                raise BenchError(f"{self.label}: threshold beyond the bracket limit "
                                 f"({self.floor * 1e3:.2f}..{self.ceiling * 1e3:.2f} mV)")
            if len(self.points) >= LATCH_DECISIONS:
                raise BenchError(f"{self.label}: {len(self.points)} decisions left no "
                                 "interpolation")

    def done(self):
        low, high = self.edges()
        if low is None or high is None:
            return False
        gap = high[0] - low[0]
        return gap <= RESOLUTION or (gap <= REFINE_GAP and crossing_instant(
            low, high, self.gain.limit) is not None)

    def value(self):
        if not self.done():
            raise BenchError(f"{self.label}: search read before it straddled")
        low, high = self.edges()
        if crossing_instant(low, high, self.gain.limit) is None:
            # Within the resolution the latch's own early imbalance may hold
            # both readings on one side until one saturates; the midpoint stands.
            return 0.5 * (low[0] + high[0])
        self.gain.learn(low, high)
        return crossing(low, high, self.gain.limit, self.label)


# ------------------------------------------------------------------------------
# Requests and results of one slice in one cycle
# ------------------------------------------------------------------------------

@dataclass
class Request:
    cal: bool
    codes: list                       # trim code of comparators 0..6
    level: float = None               # wanted ADC input, V; None holds the drive
    read: list = field(default_factory=list)   # comparators whose latch is read


@dataclass
class Result:
    decisions: list                   # q of comparators 0..6 as booleans
    level: float                      # ADC input just after the slice's bench clock edge
    taps: list                        # refp[k] - refn[k] at the same instant
    latch: dict = field(default_factory=dict)  # k: outr - outl on the latch grid, V


def trim_program(units):
    """Cal mode: the logic's trim of a slice's seven comparators."""
    for _ in range(SAR_STEPS):
        result = yield Request(True, [unit.trim.code for unit in units])
        for unit, decided, tap in zip(units, result.decisions, result.taps):
            unit.trim.vote(decided)
            unit.cal_taps.append(tap)


def nearer_reading(first, second, limit):
    """Which of two latch readings lies nearer zero: 0 or 1, the first on a tie.

    They are compared at the latest instant where both lie under limit; with
    no such instant, the one that leaves the limit later is nearer.
    """
    first, second = np.abs(np.asarray(first)), np.abs(np.asarray(second))
    both = (first <= limit) & (second <= limit)
    if both.any():
        i = int(np.flatnonzero(both)[-1])
        return 1 if second[i] < first[i] else 0
    def leaves(trace):
        over = np.flatnonzero(trace > limit)
        return int(over[0]) if over.size else len(trace)
    return 1 if leaves(second) > leaves(first) else 0


def settled(request, applied, cycles):
    """Hold requests before a decision whose trim moved bits 2 to 0 of any
    comparator, so that the resistor DAC of those bits settles."""
    if applied is not None and any((old ^ new) & LOW_BITS
                                   for old, new in zip(applied, request.codes)):
        for _ in range(cycles):
            yield Request(request.cal, list(request.codes), request.level)


def latch_trim_program(units, gain, curve, settle=0):
    """Cal mode: the logic's successive approximation and its last step.

    Six trials vote as rx_search does. A seventh cycle tries each comparator's
    other candidate, and the candidate whose latch difference lies nearer zero
    is kept. The two readings also place the cal threshold between the codes,
    a code's step taken from the corner's transfer. A trial that moves bits 2
    to 0 is held settle cycles first, as the logic waits before it votes, and
    so is the kept code before mission.
    """
    everyone = list(range(COMPARATORS))
    readings = [{} for _ in units]        # code: (decided_high, trace)
    applied = None
    for step in range(SAR_STEPS):
        last = step == SAR_STEPS - 1
        codes = [unit.trim.code for unit in units]
        request = Request(True, codes, read=everyone if last else [])
        yield from settled(request, applied, settle)
        applied = codes
        result = yield request
        for k, unit in enumerate(units):
            unit.trim.vote(result.decisions[k])
            unit.cal_taps.append(result.taps[k])
            if last:
                readings[k][codes[k]] = (bool(result.decisions[k]), result.latch[k])

    # the other candidate
    tried = [next(iter(reading)) for reading in readings]
    others = []
    for unit, code in zip(units, tried):
        lower, upper = unit.trim.candidates()
        others.append(upper if code == lower else lower)
    codes = [other if other is not None else code for other, code in zip(others, tried)]
    request = Request(True, codes, read=everyone)
    yield from settled(request, applied, settle)
    applied = codes
    result = yield request
    for k, unit in enumerate(units):
        unit.cal_taps.append(result.taps[k])
        if others[k] is not None:
            readings[k][others[k]] = (bool(result.decisions[k]), result.latch[k])

    # the logic's last step
    limit = gain.limit

    def near_tap(tap, estimate, span):
        """A cal threshold from one reading, within span of the tap that the
        trim's votes bracket it by."""
        if estimate is None:
            return tap
        return tap + min(max(estimate, -span), span)
    for unit, reading in zip(units, readings):
        tap = float(np.mean(unit.cal_taps))
        unit.cal_readings = reading
        if len(reading) == 1:
            (code, (high, trace)), = reading.items()
            unit.code, unit.failed = code, True
            estimate = gain.estimate(0.0, trace, high)
            unit.cal_threshold = near_tap(tap, estimate, CAL_SPAN)
            continue
        lower, upper = sorted(reading)
        low, high = reading[lower], reading[upper]
        unit.code = (lower, upper)[nearer_reading(low[1], high[1], limit)]
        if low[0] == high[0]:
            # both codes on one side: the trim stands at an end of its range,
            # or a vote fell the other way on a reading near zero
            unit.failed = (lower == 0 and not low[0]) or (upper == CODES - 1 and high[0])
            estimate = gain.estimate(0.0, reading[unit.code][1], reading[unit.code][0])
            unit.cal_threshold = near_tap(tap, estimate, CAL_SPAN)
            continue
        # Pseudo levels: code lower at 0, code upper at -step, as the input
        # stands against the threshold. The trim is sub-binary, so the step
        # between neighbouring codes may be negative.
        step = curve[upper] - curve[lower]
        first, second = (0.0, low[0], low[1]), (-step, high[0], high[1])
        if abs(step) < LATCH_FLOOR or crossing_instant(first, second, limit) is None:
            estimate = gain.estimate(0.0, reading[unit.code][1], reading[unit.code][0])
            unit.cal_threshold = near_tap(tap, estimate, max(abs(step), CAL_SPAN))
            continue
        gain.learn(first, second)
        at_lower = tap + crossing(first, second, limit, f"{unit.label} cal")
        unit.cal_threshold = at_lower + (step if unit.code == upper else 0.0)

    # The kept codes settle before mission, and the drive's map is taken
    # afresh in the hold's last cycles: over a long trim the summer's ac
    # coupling drifts the levels of the first cycles' currents by tens of mV.
    for unit in units:
        unit.guess = unit.cal_threshold
    kept = [unit.code for unit in units]
    holds = list(settled(Request(True, kept), applied, settle))
    if settle:
        holds = holds[:max(0, len(holds) - len(DRIVE_SWEEP))]
        holds += [Request(True, kept, level) for level in DRIVE_SWEEP]
    for request in holds:
        yield request


def start_program(units):
    """Mission at the start code, which the operating point has settled, with
    no trim: one cycle samples the taps, and each tap is the first guess."""
    for unit in units:
        unit.code = START_CODE
    result = yield Request(False, [START_CODE] * COMPARATORS)
    for unit, tap in zip(units, result.taps):
        unit.tap_samples.append(tap)
        unit.guess = unit.tap


def latch_plan(gain):
    """Plan for one comparator: its mission threshold at its code from about
    two latch readings, first placed at its guess."""
    def plan(unit, lockstep):
        tap = unit.tap
        predicted = unit.guess + lockstep.shift(tap)
        search = LatchSearch(unit.code, predicted, f"{unit.label} code {unit.code}",
                             tap - LIMIT, tap + LIMIT, gain)
        yield search
        unit.thresholds[unit.code] = search.value()
        lockstep.learn(tap, unit.thresholds[unit.code] - unit.guess)
    return plan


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
    cal_threshold: float = None                       # V, at code, from the cal readings
    guess: float = None                               # V, first mission level
    cal_readings: dict = field(default_factory=dict)  # code: (decided_high, latch trace)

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


def check_plan(comparators=CHECK_COMPARATORS):
    """Step check: the listed comparators' thresholds at START_CODE to
    CHECK_RESOLUTION, in mission with no trim, so that no code moves and the
    trim DAC stays settled from the operating point."""
    def plan(unit, lockstep):
        if unit.k not in comparators:
            return
        tap = unit.tap
        found = GuidedSearch(START_CODE, unit.guess + lockstep.shift(tap),
                             f"{unit.label} code {START_CODE}", tap - LIMIT, tap + LIMIT,
                             resolution=CHECK_RESOLUTION, max_decisions=CHECK_DECISIONS)
        yield found
        unit.thresholds[START_CODE] = found.value()
        lockstep.learn(tap, unit.thresholds[START_CODE] - unit.guess)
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
    codes = [unit.code if unit.code is not None else unit.trim.candidates()[0]
             for unit in units]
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
            read = [k] if getattr(search, "latch", False) else []
            result = yield Request(False, list(codes), aim, read)
            miss = result.level - aim
            if abs(miss) > DRIFT_LIMIT:
                miss = 0.0
            unit.decisions += 1
            unit.tap_samples.append(result.taps[k])
            if read:
                search.record(result.level, result.decisions[k], result.latch.get(k))
            else:
                search.record(result.level, result.decisions[k])
            if search.done():
                search = next(plan, None)
        codes[k] = unit.code
        lockstep.finished[slice_index] = done

        # wait for the other slice, holding the input near its levels
        while lockstep.finished[other] < done:
            yield Request(False, list(codes), lockstep.level[other])


def seed_program(slice_index, units, plans, lockstep, trim=trim_program):
    yield from trim(units)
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
                    read = requests[s].read
                    latch = rig.latch(s, read, edge(s, cycle - 1)) if read else {}
                    try:
                        requests[s] = programs[s].send(Result(rig.decisions(s), level, taps,
                                                              latch))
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
    saved += [f"xs{s}.xc{k}.{side}" for s in range(SLICES) for k in range(COMPARATORS)
              for side in ("outl", "outr")]
    saved += [f"ckc{s}" for s in range(SLICES)]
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

    def latch(self, s, ks, edge_time):
        """outr - outl of the listed comparators on the latch grid after an edge."""
        times = edge_time + latch_times()
        if times[-1] >= self.time:
            raise BenchError(f"adc: latch grid of slice {s} runs past the stop")
        lines, names = [], []
        for k in ks:
            node = f"xs{s}.xc{k}"
            lines.append(f"let latch{k} = v({node}.outr) - v({node}.outl)")
            for i, when in enumerate(times):
                names.append(f"l{k}_{i}")
                lines.append(f"meas tran l{k}_{i} find latch{k} at={when:.6e}")
        values = spice.require(self.values(lines), names, "adc")
        per = len(times)
        return {k: np.array(values[j * per:(j + 1) * per]) for j, k in enumerate(ks)}

    def clock_delays(self, s, edges):
        """Bench edge start to the slice's clk_buf output crossing half the supply, s."""
        names = [f"ck{i}" for i in range(len(edges))]
        lines = [f"meas tran ck{i} when v(ckc{s})={self.vdd / 2:.4f} rise=1 td={when:.6e}"
                 for i, when in enumerate(edges)]
        values = spice.require(self.values(lines), names, "adc")
        return [value - when for value, when in zip(values, edges)]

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
STOP_CYCLES    = 400
DELAY_CYCLES   = 4                # last whole cycles whose clock delays are averaged
NOMINAL_CYCLES = 5                # cycles of the rig without mismatch for its clock delays


def measure_seed(seed, corner, folder, plans=candidate_searches, rig=None,
                 max_step=MAX_STEP, solver=SOLVER, trim=trim_program):
    """Trim and thresholds of the 14 comparators of one seed.

    Returns the comparators in order 7 s + k and the cycles run with the
    median common modes of the ADC input and the ladder, and each slice's
    clock delay over its last cycles where the rig measures it.
    """
    units = [[Comparator(s, k) for k in range(COMPARATORS)] for s in range(SLICES)]
    lockstep = Lockstep()
    programs = [seed_program(s, units[s], plans, lockstep, trim) for s in range(SLICES)]
    if rig is None:
        Path(folder).mkdir(parents=True, exist_ok=True)
        include = mismatch.lane_include(seed, folder)
        rig = SpiceRig(folder, corner, include, edge(0, STOP_CYCLES), max_step, solver)
    delays = None
    with rig:
        cycles = run_schedule(rig, programs)
        if hasattr(rig, "clock_delays"):
            delays = [float(np.mean(rig.clock_delays(s, [edge(s, cycle) for cycle in
                                                         range(cycles - DELAY_CYCLES - 1,
                                                               cycles - 1)])))
                      for s in range(SLICES)]
    commons = np.array(getattr(rig, "commons", []) or [(np.nan, np.nan)])
    info = {"cycles": cycles, "input_common": float(np.median(commons[:, 0])),
            "ladder_common": float(np.median(commons[:, 1])),
            "cpu_s": float(getattr(rig, "cpu", float("nan"))), "clock_delays": delays}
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

def nominal_clock_delays(corner, folder):
    """Each slice's clk_buf delay on the rig without mismatch, s."""
    rig = SpiceRig(folder, corner, None, edge(0, NOMINAL_CYCLES + 1))
    with rig:
        for cycle in range(NOMINAL_CYCLES):
            for s in range(SLICES):
                rig.advance(edge(s, cycle) - SETUP)
        return [float(np.mean(rig.clock_delays(s, [edge(s, cycle) for cycle in
                                                   range(1, NOMINAL_CYCLES - 1)])))
                for s in range(SLICES)]


def characterise(seed, corner, folder, transfer=None, rig=None, nominal_delays=None):
    """The 14 comparators of one seed and its two clock paths, as the model
    stage needs them.

    Each comparator's mission threshold is found at the start code, where the
    operating point leaves every trim DAC settled, so no code moves. Returns,
    in comparator order 7 s + k: taps (simulated, V), transfer (14 x 64, the
    corner's mismatch-free transfer moved onto each comparator's threshold at
    the start code), cal (cal threshold less mission threshold, taken as zero:
    the cal threshold is not characterised) and code (the start code); and
    slice_delays, each slice's clk_buf delay with the draw less the delay
    without it (s).
    """
    if transfer is None:
        transfer = corner_transfer(Path(folder) / "transfer", corner)
    units, info = start_seed(seed, corner, folder, rig=rig)
    if nominal_delays is None:
        nominal_delays = nominal_clock_delays(corner, Path(folder) / "nominal")
    if info["clock_delays"] is None:
        raise BenchError("the rig measured no clock delay")
    return {"taps":     np.array([unit.tap for unit in units]),
            "transfer": np.array([transfer - transfer[unit.code] + unit.threshold
                                  for unit in units]),
            "cal":      np.zeros(len(units)),
            "code":     np.array([unit.code for unit in units]),
            "slice_delays": [float(mine - nominal) for mine, nominal
                             in zip(info["clock_delays"], nominal_delays)],
            "cycles":   info["cycles"], "cpu_s": info["cpu_s"]}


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
    figures = {
        "offset_trimmed_mv": abs(worst([row["error"] for row in rows])) * 1e3,
        "offset_raw_mv":     abs(worst([row["raw"] for row in rows])) * 1e3,
        "decision_error_mv": abs(worst([row["decision"] for row in rows])) * 1e3,
        "trim_failures":     sum(row["failed"] for row in rows),
        "seeds":             seeds,
    }
    gaps = [row["gap"] for row in rows if np.isfinite(row["gap"])]
    if gaps:
        figures["trim_gap_mv"] = max(gaps) * 1e3
        figures["trim_reversals"] = sum(gap < 0 for gap in gaps)
    return figures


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

def latch_seed(seed, corner, folder, transfer, rig=None, settle=SETTLE_CYCLES):
    """Trim and mission thresholds of one seed from the latch readout."""
    vdd = corner["vdd"] if corner else NOMINAL_VDD
    gain = LatchGain(LATCH_LIMIT * vdd)
    return measure_seed(seed, corner, folder, plans=latch_plan(gain), rig=rig,
                        trim=functools.partial(latch_trim_program, gain=gain, curve=transfer,
                                               settle=settle))


def start_seed(seed, corner, folder, rig=None):
    """Mission thresholds of one seed at the start code, with no trim."""
    vdd = corner["vdd"] if corner else NOMINAL_VDD
    return measure_seed(seed, corner, folder, plans=latch_plan(LatchGain(LATCH_LIMIT * vdd)),
                        rig=rig, trim=start_program)


def run_seed(seed, corner, folder, transfer, method="latch", settle=SETTLE_CYCLES):
    """One seed's rows and run figures, also written to the seed's folder."""
    if method == "latch":
        units, info = latch_seed(seed, corner, folder, transfer, settle=settle)
    else:
        units, info = measure_seed(seed, corner, folder, plans=candidate_plan(transfer))
    rows = seed_rows(seed, units, transfer)
    (Path(folder) / "rows.json").write_text(json.dumps({"rows": rows, "info": info}, indent=1))
    return rows, info


# ------------------------------------------------------------------------------
# Step check
# ------------------------------------------------------------------------------

def check_thresholds(seed, corner, folder, transfer, max_step, solver):
    """(slice, k): (code, threshold) of the step check's comparators."""
    units, info = measure_seed(seed, corner, folder, plans=check_plan(),
                               max_step=max_step, solver=solver, trim=start_program)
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
    parser.add_argument("--method", choices=["latch", "bisection"], default="latch",
                        help="mission thresholds from the latch readout or by bisection")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    parser.add_argument("--settle", type=int, default=SETTLE_CYCLES,
                        help="cycles held before a trim decision that moves bits 2 to 0")
    parser.add_argument("--step-check", action="store_true",
                        help="thresholds of the first seed at the bench's step and at 1 ps")
    args = parser.parse_args(argv)
    if args.corner:
        os.environ["CORNER"] = args.corner
    corner = spice.current_corner()
    folder = spice.work_dir(f"adc_{corner['name']}"
                            + ("_bisection" if args.method == "bisection" else "")
                            + (f"_settle{args.settle}" if args.settle != SETTLE_CYCLES else ""))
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
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {pool.submit(run_seed, seed, corner, folder / f"seed{seed}", transfer,
                            args.method, args.settle): seed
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
