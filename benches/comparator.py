# ==============================================================================
# comparator.py : comparator and clock buffer figures at one corner
# ==============================================================================
# Run as python3 -m benches.comparator [--corner NAME] from the project root.

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from benches import adc_timing as timing
from benches import kickback, mismatch, spice

# The search stops at 0.38 mV between levels because a finer round sees the
# comparator's memory of its previous decision (0.1 to 0.2 mV at ff_hot) as a
# decision that is not monotonic in the input.
CODES         = 64
BITS          = 6
CM_POINTS     = (0.35, 0.385, 0.47, 0.56, 0.62)  # V, input common modes characterised
CM_RANGE      = (CM_POINTS[0], CM_POINTS[-1])    # V, input common mode to hold at every corner
ADC_CM_RANGE  = (0.385, 0.56)         # V, the ADC input's common mode over every corner
SEARCH_SPAN   = (-0.192, 0.192)       # V, first threshold bracket
SEARCH_LEVELS = 3                     # levels a round, so a round cuts a bracket by 4
SEARCH_ROUNDS = 5                     # 384 mV / 4**5 = 0.38 mV between the last levels
MAP_SPAN      = 0.008                 # V, bracket either side of a code's predicted threshold
MAP_ROUNDS    = 2                     # 16 mV / 4**2 = 1 mV between the last levels
DECISION_MV   = 1.0                   # overdrive of the decision-time test
LARGE_MV      = 200.0                 # input of the slice power test, beyond every tap
LADDER_STEP   = 0.020                 # V, refp[k] = mid + (k - 3) x 20 mV
POWER_CYCLES  = (2, 6)                # cycles averaged for supply power


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Threshold search
# ------------------------------------------------------------------------------

@dataclass
class Probe:
    """One comparator of the threshold search, one of its devices shifted or none."""
    label: str
    code: int
    cm: float
    reference: float = 0.0            # vrp - vrn
    device: str = ""                  # device name inside adc_cmp
    shift: float = 0.0                # V, that device's delvtrand


def cm_label(cm):
    return f"cm{cm * 1000:.0f}"


def first_probes():
    """Code 0, each bit alone and code 63, the mid code at every common mode, the outer taps."""
    codes = [0] + [1 << bit for bit in range(BITS)] + [CODES - 1]
    found = [Probe(f"code{code}", code, timing.CM_NOMINAL) for code in codes]
    for cm in CM_POINTS:
        if cm != timing.CM_NOMINAL:
            found.append(Probe(f"{cm_label(cm)}_code{timing.MID_CODE}", timing.MID_CODE, cm))
    for reference in (-0.120, 0.120):
        found.append(Probe(f"ref{reference * 1000:+.0f}", timing.MID_CODE, timing.CM_NOMINAL,
                           reference))
    return found


def mid_code_threshold(found, cm):
    """Threshold at the mid code and a common mode, from the first probes."""
    if cm == timing.CM_NOMINAL:
        return found[f"code{timing.MID_CODE}"]
    return found[f"{cm_label(cm)}_code{timing.MID_CODE}"]


def predicted_map(found):
    """Every code's threshold as code 0's plus the steps of its bits alone."""
    base = found["code0"]
    steps = [found[f"code{1 << bit}"] - base for bit in range(BITS)]
    return [base + sum(steps[bit] for bit in range(BITS) if code >> bit & 1)
            for code in range(CODES)]


def cycle_level_points(levels):
    """Input (time, value) pairs: level n held through the sampling edge of cycle n."""
    points = []
    for cycle, level in enumerate(levels):
        change = timing.edge_start(cycle) - timing.PERIOD / 2
        if cycle == 0:
            points.append((0.0, level))
        else:
            points += [(change, levels[cycle - 1]), (change + 5e-12, level)]
    return points


def search_deck(probe_list, level_table, corner=None):
    """Comparators on as many clock buffers as needed, each stepping through its levels."""
    text = timing.deck_head("adc comparator thresholds: level steps per cycle", corner)
    buffers = -(-len(probe_list) // timing.PER_BUFFER)
    for tag in range(buffers):
        text += timing.clock_lines(str(tag))
    cycles = len(level_table[0])
    for index, (probe, levels) in enumerate(zip(probe_list, level_table)):
        name = f"p{index}"
        clock = f"ckc{index // timing.PER_BUFFER}"
        text += timing.differential_sources(name, probe.cm, cycle_level_points(levels))
        text += f"Vrp{name} vrp{name} 0 {probe.cm + probe.reference / 2:.6f}\n"
        text += f"Vrn{name} vrn{name} 0 {probe.cm - probe.reference / 2:.6f}\n"
        text += timing.comparator_lines(name, f"vip{name}", f"vin{name}", f"vrp{name}",
                                        f"vrn{name}", clock, probe.code)
        for cycle in range(cycles):
            sample = timing.edge_start(cycle + 1) - 10e-12
            text += f".meas tran d_{name}_{cycle} find v(q{name}) at={sample:.4e}\n"
    # fill the last buffer to a slice's load
    for spare in range(len(probe_list), buffers * timing.PER_BUFFER):
        text += idle_lines(f"x{spare}", f"ckc{spare // timing.PER_BUFFER}")
    text += timing.transient_line(timing.edge_start(cycles) + 10e-12)
    shifted = [(index, probe) for index, probe in enumerate(probe_list) if probe.device]
    if shifted:
        text += ".control\n"
        text += "".join(f"alter @n.xp{index}.{probe.device.lower()}[delvtrand] = {probe.shift:.6e}\n"
                        for index, probe in shifted)
        text += "run\n.endc\n"
    return text + ".end\n"


def refine(levels, decisions, low, high):
    """New bracket from ascending levels and their decisions (1 above the threshold)."""
    if any(earlier and not later for earlier, later in zip(decisions, decisions[1:])):
        raise BenchError(f"decisions not monotonic in input: {decisions}")
    for level, decided in zip(levels, decisions):
        if decided:
            return low, level
        low = level
    return low, high


def search(folder, probe_list, corner=None, rounds=SEARCH_ROUNDS, tag="thresholds",
           spans=None):
    """Bracket search of every probe's input threshold (vip - vin at the flip, V).

    spans gives each probe its first bracket (SEARCH_SPAN by default). Returns
    the thresholds and, for each probe, whether it ended at an edge of its first
    bracket, where the threshold lies outside it.
    """
    vdd = (corner or spice.current_corner())["vdd"]
    spans = list(spans) if spans is not None else [SEARCH_SPAN] * len(probe_list)
    if len(spans) != len(probe_list):
        raise BenchError("one first bracket a probe")
    brackets = list(spans)
    for round_index in range(rounds):
        level_table = []
        for low, high in brackets:
            step = (high - low) / (SEARCH_LEVELS + 1)
            levels = [low + step * (i + 1) for i in range(SEARCH_LEVELS)]
            level_table.append([levels[0]] + levels)
        name = f"{tag}_{round_index}"
        log = spice.run(search_deck(probe_list, level_table, corner), folder, name)
        values = spice.measures(log)
        updated = []
        for index, (levels, bracket) in enumerate(zip(level_table, brackets)):
            names = [f"d_p{index}_{cycle}" for cycle in range(1, len(levels))]
            decided = [level > vdd / 2 for level in spice.require(values, names, name)]
            try:
                updated.append(refine(levels[1:], decided, *bracket))
            except BenchError as error:
                raise BenchError(f"{name}, {probe_list[index].label}: {error}") from None
        brackets = updated
    outside = [low == span[0] or high == span[1] for (low, high), span in zip(brackets, spans)]
    return [(low + high) / 2 for low, high in brackets], outside


def thresholds(folder, probe_list, corner=None, rounds=SEARCH_ROUNDS, tag="thresholds",
               spans=None):
    """Input threshold (vip - vin at the flip, V) of every probe, by bracket search.

    spans gives each probe its first bracket (SEARCH_SPAN by default); a
    threshold found at a bracket's edge lies outside it and fails.
    """
    spans = list(spans) if spans is not None else [SEARCH_SPAN] * len(probe_list)
    found, outside = search(folder, probe_list, corner, rounds, tag, spans)
    for probe, span, missed in zip(probe_list, spans, outside):
        if missed:
            raise BenchError(f"{probe.label}: threshold outside "
                             f"{span[0] * 1e3:.0f}..{span[1] * 1e3:.0f} mV")
    return found


def trim_map(folder, found, corner=None):
    """Thresholds of all 64 codes (V), bracketed around their predicted values.

    A code whose threshold lies outside its bracket is searched again from the
    full first bracket.
    """
    predicted = predicted_map(found)
    probe_list = [Probe(f"code{code}", code, timing.CM_NOMINAL) for code in range(CODES)]
    spans = [(value - MAP_SPAN, value + MAP_SPAN) for value in predicted]
    values, outside = search(folder, probe_list, corner, MAP_ROUNDS, "map", spans)
    missed = [code for code in range(CODES) if outside[code]]
    if missed:
        again = thresholds(folder, [probe_list[code] for code in missed], corner,
                           SEARCH_ROUNDS, "map_wide")
        for code, value in zip(missed, again):
            values[code] = value
    return values, len(missed)


# ------------------------------------------------------------------------------
# Trim map figures
# ------------------------------------------------------------------------------

def bit_steps(code_thresholds, bit):
    """Threshold rise (V) when the bit is set, at every code that has it clear."""
    return [code_thresholds[code | 1 << bit] - code_thresholds[code]
            for code in range(CODES) if not code >> bit & 1]


def trim_figures(code_thresholds):
    """Gap, range, reversals, bit weights and zero code from thresholds by code (V)."""
    if len(code_thresholds) != CODES:
        raise BenchError(f"trim map has {len(code_thresholds)} codes, not {CODES}")
    ordered = sorted(code_thresholds)
    gaps = [upper - lower for lower, upper in zip(ordered, ordered[1:])]
    steps = {bit: bit_steps(code_thresholds, bit) for bit in range(BITS)}
    zero_code = min(range(CODES), key=lambda code: abs(code_thresholds[code]))
    figures = {
        "trim_gap_mv":       max(gaps) * 1e3,
        "trim_low_mv":       ordered[0] * 1e3,
        "trim_high_mv":      ordered[-1] * 1e3,
        "trim_range_mv":     min(-ordered[0], ordered[-1]) * 1e3,
        "trim_reversals":    sum(1 for bit in steps for step in steps[bit] if step < 0),
        "cmp_offset_mv":     (ordered[0] + ordered[-1]) / 2 * 1e3,
        "trim_zero_code":    zero_code,
        "trim_residual_mv":  code_thresholds[zero_code] * 1e3,
    }
    weights = [sum(steps[bit]) / len(steps[bit]) for bit in range(BITS)]
    for bit in range(BITS):
        figures[f"trim_bit{bit}_mv"] = weights[bit] * 1e3
    figures["trim_overlap_mv"] = overlap_excess(weights) * 1e3
    return figures


def overlap_excess(weights):
    """Largest excess (V) of a bit's weight over the lower bits' sum plus bit 0.

    The logic's search ends on the nearer code only while no weight exceeds that
    sum, so a positive excess misses the rule.
    """
    return max(weights[bit] - sum(weights[:bit]) - weights[0] for bit in range(1, len(weights)))


# ------------------------------------------------------------------------------
# The logic's trim search on a map
# ------------------------------------------------------------------------------

# rx_search counts the samples that ask for a higher code against a balance of
# half the samples of a step. The votes here are their expected count for
# Gaussian comparator noise of SEARCH_NOISE.
SEARCH_SAMPLES = 1024
SEARCH_NOISE   = 1e-3                 # V rms, input-referred comparator noise


def votes(code_thresholds, code, offset):
    """Expected samples asking for a higher code: the threshold lies below the balance."""
    balance = -offset
    below = 0.5 * math.erfc((code_thresholds[code] - balance) / (SEARCH_NOISE * math.sqrt(2)))
    return round(SEARCH_SAMPLES * below)


def search_code(code_thresholds, offset):
    """rx_search's rule: six trial steps, then the nearer of two neighbouring codes.

    offset is the comparator's own threshold shift, so code c balances where
    code_thresholds[c] + offset is zero. Returns (code, fail).
    """
    half = SEARCH_SAMPLES // 2
    code = CODES // 2
    last_count, last_kept = 0, False
    for step in range(BITS):
        position = BITS - 1 - step
        total = votes(code_thresholds, code, offset)
        keep = total > half
        if not keep:
            code &= ~(1 << position)
        if position:
            code |= 1 << (position - 1)
        if step == BITS - 1:
            last_count, last_kept = total, keep
            if keep and code != CODES - 1:
                code += 1
    total = votes(code_thresholds, code, offset)
    if last_kept:
        if code == CODES - 1:
            return code, True
        if code != 0 and abs(last_count - half) <= abs(total - half):
            code -= 1
    else:
        if code == 0 and total < half:
            return code, True
        if code != CODES - 1 and abs(total - half) > abs(last_count - half):
            code += 1
    return code, False


def search_residual(code_thresholds, step=0.1e-3):
    """Worst |threshold + offset| (V) that the search leaves, over offsets inside the range.

    Offsets run in steps over the range's inner part, one bit 0 step from
    either end, where the search cannot fail.
    """
    ordered = sorted(code_thresholds)
    margin = max(bit_steps(code_thresholds, 0))
    offsets = []
    offset = -ordered[-1] + margin
    while offset <= -ordered[0] - margin:
        offsets.append(offset)
        offset += step
    if not offsets:
        raise BenchError("trim range narrower than two bit 0 steps")
    worst = 0.0
    for offset in offsets:
        code, fail = search_code(code_thresholds, offset)
        if fail:
            raise BenchError(f"the search fails at an offset of {offset * 1e3:.2f} mV, "
                             "inside the range")
        worst = max(worst, abs(code_thresholds[code] + offset))
    return worst


# ------------------------------------------------------------------------------
# Decision time, 1 mV either side of the threshold
# ------------------------------------------------------------------------------

DECISION_CYCLES = 5
PRESET_MV       = 20.0
VALID_FRACTION  = 0.1                 # an output within this part of vdd of its rail is valid


def alternating(center, overdrive, start_high, cycles, preset=None):
    """Levels that alternate about center; a preset level first, of the opposite sign."""
    sign = 1 if start_high else -1
    levels = [center + overdrive * sign * (-1) ** cycle for cycle in range(cycles)]
    if preset is not None:
        levels[0] = center + preset * sign
    return levels


def idle_lines(name, clock):
    """A comparator at its balance that only loads its clock buffer."""
    return (f"Vrf{name} vrf{name} 0 {timing.CM_NOMINAL}\n"
            + timing.comparator_lines(name, f"vrf{name}", f"vrf{name}", f"vrf{name}",
                                      f"vrf{name}", clock, timing.MID_CODE))


def decision_deck(centers, corner=None):
    """Comparators at code 32, seven a clock buffer; comparator i alternates about
    centers[i] = (cm, threshold)."""
    vdd = (corner or spice.current_corner())["vdd"]
    text = timing.deck_head("adc comparator decision time, 1 mV overdrive", corner)
    buffers = -(-len(centers) // timing.PER_BUFFER)
    for tag in range(buffers):
        text += timing.clock_lines(str(tag))
    for index, (cm, center) in enumerate(centers):
        name = f"p{index}"
        clock = f"ckc{index // timing.PER_BUFFER}"
        # the first decision after the operating point is not trusted at 1 mV, so a
        # 20 mV preset sets q before the measured cycles
        levels = alternating(center, DECISION_MV * 1e-3, index % 2 == 0, DECISION_CYCLES,
                             preset=PRESET_MV * 1e-3)
        text += timing.differential_sources(name, cm, cycle_level_points(levels))
        text += f"Vref{name} vref{name} 0 {cm:.6f}\n"
        text += timing.comparator_lines(name, f"vip{name}", f"vin{name}", f"vref{name}",
                                        f"vref{name}", clock, timing.MID_CODE)
        for cycle in range(1, DECISION_CYCLES):
            start = timing.edge_start(cycle)
            text += f".meas tran tq_{name}_{cycle} when v(q{name})={vdd / 2:.4f} cross=1 td={start:.4e}\n"
            for index_level, (output, level) in enumerate(valid_levels(name, vdd)):
                text += (f".meas tran tv_{name}_{cycle}_{index_level} when v({output})={level:.4f} "
                         f"cross=1 td={start:.4e}\n")
    # fill the last buffer to a slice's load
    for spare in range(len(centers), buffers * timing.PER_BUFFER):
        text += idle_lines(f"x{spare}", f"ckc{spare // timing.PER_BUFFER}")
    # every buffer carries the same load from the same source, so ckc0 times them all
    for cycle in range(1, DECISION_CYCLES):
        text += (f".meas tran tc_{cycle} when v(ckc0)={vdd / 2:.4f} rise=1 "
                 f"td={timing.edge_start(cycle):.4e}\n")
    text += timing.transient_line(timing.edge_start(DECISION_CYCLES))
    return text + ".end\n"


def valid_levels(name, vdd):
    """(node, level) pairs whose last crossing makes both outputs valid logic levels."""
    return [(f"{output}{name}", fraction * vdd) for output in ("q", "qb")
            for fraction in (VALID_FRACTION, 1 - VALID_FRACTION)]


def decision_times(folder, centers, corner=None):
    """Worst clock-to-q and output-valid times (s) of each comparator, over cycles.

    Both run from ckc's 50 % point: clock-to-q to q's 50 % point, output valid
    to the instant when q and qb have both come within VALID_FRACTION of vdd
    of their rails, the last of their 10 % and 90 % crossings.
    """
    log = spice.run(decision_deck(centers, corner), folder, "decision")
    values = spice.measures(log)
    decision = [0.0] * len(centers)
    valid = [0.0] * len(centers)
    for cycle in range(1, DECISION_CYCLES):
        clock, = spice.require(values, [f"tc_{cycle}"], "decision")
        for index in range(len(centers)):
            name = f"p{index}"
            crossing, = spice.require(values, [f"tq_{name}_{cycle}"], "decision")
            levels = spice.require(values, [f"tv_{name}_{cycle}_{level}" for level in range(4)],
                                   "decision")
            delay, settled = crossing - clock, max(levels) - clock
            if not 0 < delay <= settled < timing.PERIOD:
                raise BenchError(f"decision: q crossed {delay * 1e12:.1f} ps and settled "
                                 f"{settled * 1e12:.1f} ps after the clock")
            decision[index] = max(decision[index], delay)
            valid[index] = max(valid[index], settled)
    return decision, valid


def decision_time(folder, centers, corner=None):
    """Worst clock-to-q and output-valid times (s) over comparators and cycles."""
    decision, valid = decision_times(folder, centers, corner)
    return max(decision), max(valid)


# ------------------------------------------------------------------------------
# Slice power and hold, every comparator toggling
# ------------------------------------------------------------------------------

SLICE_CYCLES = 7
HOLD_PROBES  = (0, 3, 6)


def ladder_lines(cm):
    lines = []
    for k in range(7):
        lines.append(f"Vrefp{k} refp{k} 0 {cm + (k - 3) * LADDER_STEP:.6f}")
        lines.append(f"Vrefn{k} refn{k} 0 {cm - (k - 3) * LADDER_STEP:.6f}")
    return "\n".join(lines) + "\n"


def slice_deck(code, corner=None):
    """adc_slice on one clk_buf, input alternating beyond every tap."""
    vdd = (corner or spice.current_corner())["vdd"]
    cm = timing.CM_NOMINAL
    text = timing.deck_head("adc slice power and hold, every output toggling", corner,
                            slice_parent=True)
    text += timing.clock_lines("0")
    text += ladder_lines(cm)
    levels = alternating(0.0, LARGE_MV * 1e-3, True, SLICE_CYCLES)
    text += timing.differential_sources("s", cm, cycle_level_points(levels))
    refs = " ".join(f"refp{k}" for k in range(6, -1, -1)) + " " + \
        " ".join(f"refn{k}" for k in range(6, -1, -1))
    outputs = " ".join(f"q{k}" for k in range(6, -1, -1)) + " " + \
        " ".join(f"qb{k}" for k in range(6, -1, -1))
    trims = " ".join(timing.code_nodes(code) for _ in range(7))
    text += f"Xslice vips vins {refs} ckc0 {outputs} {trims} 0 vcmp 0 adc_slice\n"
    for k in range(7):
        text += f"Xlq{k} q{k} vload 0 bench_gate_load\n"
        text += f"Xlb{k} qb{k} vload 0 bench_gate_load\n"
    start, stop = (timing.edge_start(cycle) for cycle in POWER_CYCLES)
    # an avg measure prints its window on the same line, so a param copies it
    for supply in ("cmp", "buf"):
        text += f".meas tran i{supply}_avg avg i(V{supply}) from={start:.4e} to={stop:.4e}\n"
        text += f".meas tran i{supply} param='i{supply}_avg'\n"
    for cycle in range(1, SLICE_CYCLES):
        text += (f".meas tran tc_{cycle} when v(ckc0)={vdd / 2:.4f} rise=1 "
                 f"td={timing.edge_start(cycle):.4e}\n")
        for k in HOLD_PROBES:
            text += (f".meas tran tq_{k}_{cycle} when v(q{k})={vdd / 2:.4f} cross=1 "
                     f"td={timing.edge_start(cycle):.4e}\n")
    text += timing.transient_line(timing.edge_start(SLICE_CYCLES))
    return text + ".end\n"


def slice_figures(folder, code, corner=None):
    """Comparator and clock buffer power (W) and the shortest clock-to-q (s)."""
    vdd = (corner or spice.current_corner())["vdd"]
    log = spice.run(slice_deck(code, corner), folder, "slice")
    values = spice.measures(log)
    icmp, ibuf = spice.require(values, ["icmp", "ibuf"], "slice")
    shortest = timing.PERIOD
    for cycle in range(1, SLICE_CYCLES):
        clock, = spice.require(values, [f"tc_{cycle}"], "slice")
        names = [f"tq_{k}_{cycle}" for k in HOLD_PROBES]
        for crossing in spice.require(values, names, "slice"):
            shortest = min(shortest, crossing - clock)
    return {
        "cmp_power_uw":    -icmp * vdd / 7 * 1e6,
        "clkbuf_power_uw": -ibuf * vdd * 1e6,
        "cmp_hold_ps":     shortest * 1e12,
    }


# ------------------------------------------------------------------------------
# Calibration switches
# ------------------------------------------------------------------------------

def cal_deck(codes, corner=None):
    """cal_en = 1 with the signal inputs far off: each decision follows its own threshold."""
    cm = timing.CM_NOMINAL
    text = timing.deck_head("adc comparator cal switches", corner)
    text += timing.clock_lines("0")
    text += f"Vref vref 0 {cm}\n"
    text += timing.differential_sources("far", cm, [(0.0, -LARGE_MV * 1e-3)])
    for index, code in enumerate(codes):
        name = f"p{index}"
        text += timing.comparator_lines(name, "vipfar", "vinfar", "vref", "vref", "ckc0", code,
                                        cal="logic1")
        text += f".meas tran d_{name} find v(q{name}) at={timing.edge_start(2) - 10e-12:.4e}\n"
    text += timing.transient_line(timing.edge_start(2))
    return text + ".end\n"


def cal_failures(folder, code_thresholds, corner=None):
    """Codes around zero whose cal decision disagrees with the sign of their threshold."""
    vdd = (corner or spice.current_corner())["vdd"]
    zero = min(range(CODES), key=lambda code: abs(code_thresholds[code]))
    low = min(max(zero - 3, 0), CODES - timing.PER_BUFFER)
    codes = list(range(low, low + timing.PER_BUFFER))
    log = spice.run(cal_deck(codes, corner), folder, "cal")
    values = spice.measures(log)
    decided = spice.require(values, [f"d_p{i}" for i in range(len(codes))], "cal")
    failures = 0
    for code, level in zip(codes, decided):
        threshold = code_thresholds[code]
        if abs(threshold) < 0.5e-3:
            continue
        if (level > vdd / 2) != (threshold < 0):
            failures += 1
    return failures


# ------------------------------------------------------------------------------
# Raw offset from device sensitivities
# ------------------------------------------------------------------------------

# Each device's threshold shift at the mid code is searched with that device's
# delvtrand at SENSITIVITY_SHIFT, beside an unshifted comparator in the same
# decks, and the raw offset's variance is the sum of each sensitivity times
# the mismatch draw's sigma for the device's fins, squared.
SENSITIVITY_SHIFT  = 20e-3            # V
SENSITIVITY_SPAN   = 0.025            # V, bracket either side of the unshifted threshold
SENSITIVITY_ROUNDS = 4                # 50 mV / 4**4 = 0.2 mV between the last levels
ANALOG_NODES       = {"dl", "dr", "outl", "outr", "tail", "sigp", "sign", "auxl", "auxr",
                      "w5l", "w5r", "w4l", "w4r", "w3l", "w3r"}


def comparator_devices():
    """Devices of adc_cmp with a drain, gate or source on an analog node, by their
    names in the cell, with their fin counts.

    The others drive the static trim lines, the cal gates' control and the SR
    stage behind the set inverters; in a run over every device at ff_hot none
    of them moved the threshold at the search's resolution.
    """
    inside, found = False, {}
    try:
        lines = spice.logical_lines(spice.cells_text(["adc_cmp"]))
    except ValueError as error:
        raise BenchError(f"comparator devices: {error}") from None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == "adc_cmp"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("n"):
            if len(words) < 6 or not ANALOG_NODES & {node.lower() for node in words[1:4]}:
                continue
            try:
                found[keyword] = mismatch.fins(words, keyword)
            except mismatch.MismatchError as error:
                raise BenchError(f"comparator devices: {error}") from None
    if not found:
        raise BenchError("comparator devices: adc_cmp holds no device on its analog nodes")
    return found


def offset_shares(sensitivities, fins):
    """Each device's share of the raw offset's variance (V^2), from its
    sensitivity (threshold shift over its own threshold shift) and fin count."""
    missing = sorted(set(fins) - set(sensitivities))
    if missing:
        raise BenchError(f"no sensitivity for {', '.join(missing)}")
    return {name: (sensitivities[name] * mismatch.SIGMA_ONE_FIN) ** 2 / fins[name]
            for name in fins}


def offset_sigma(folder, center, corner=None):
    """Raw offset sigma (V) at the mid code and nominal common mode, and the
    shares of its variance by device (V^2); center is the unshifted threshold."""
    fins = comparator_devices()
    probes = [Probe("unshifted", timing.MID_CODE, timing.CM_NOMINAL)]
    probes += [Probe(f"shift_{name}", timing.MID_CODE, timing.CM_NOMINAL, device=name,
                     shift=SENSITIVITY_SHIFT) for name in fins]
    spans = [(center - SENSITIVITY_SPAN, center + SENSITIVITY_SPAN)] * len(probes)
    found = thresholds(folder, probes, corner, SENSITIVITY_ROUNDS, "sensitivity", spans)
    sensitivities = {name: (value - found[0]) / SENSITIVITY_SHIFT
                     for name, value in zip(fins, found[1:])}
    shares = offset_shares(sensitivities, fins)
    return math.sqrt(sum(shares.values())), shares


def write_shares(path, shares):
    """Variance shares by device, largest first, headed by the bench that wrote them."""
    lines = ["# raw offset variance by device, written by python3 -m benches.comparator",
             "# device  share_mv2"]
    lines += [f"{name:<10} {share * 1e6:8.3f}"
              for name, share in sorted(shares.items(), key=lambda item: -item[1])]
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def write_map(path, code_thresholds, corner):
    """Thresholds by code, headed by the command that wrote them."""
    params = corner["params"]
    lines = [
        "# trim map written by python3 -m benches.comparator --map, no mismatch",
        f"# corner {corner['name']}, {corner['process']} devices, vdd {corner['vdd']} V, "
        f"{corner['temp']} C, cwire {params.get('cwire', 0.0):.3g} F",
        "# code  threshold_mv",
    ]
    lines += [f"{code:4d}  {value * 1e3:8.2f}" for code, value in enumerate(code_thresholds)]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_map(path):
    """Thresholds by code (V) from a map file; a missing or garbled line fails."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            code, value = int(words[0]), float(words[1])
        except (IndexError, ValueError):
            raise BenchError(f"{path}, line {number}: not a code and a threshold") from None
        if len(words) != 2 or not 0 <= code < CODES or code in values:
            raise BenchError(f"{path}, line {number}: not a code and a threshold")
        values[code] = value * 1e-3
    if sorted(values) != list(range(CODES)):
        raise BenchError(f"{path}: {len(values)} codes, not {CODES}")
    return [values[code] for code in range(CODES)]


def common_mode_figures(folder, found, corner=None):
    """Threshold shift at the mid code against CM_NOMINAL and decision time, by common mode."""
    centers = []
    for cm in CM_POINTS:
        centers += [(cm, mid_code_threshold(found, cm))] * 2
    delays, valid = decision_times(folder, centers, corner)
    middle = mid_code_threshold(found, timing.CM_NOMINAL)
    figures = {}
    for index, cm in enumerate(CM_POINTS):
        figures[f"cmp_shift_{cm_label(cm)}_mv"] = (mid_code_threshold(found, cm) - middle) * 1e3
        figures[f"cmp_decision_{cm_label(cm)}_ps"] = max(delays[2 * index:2 * index + 2]) * 1e12
    shifts = [figures[f"cmp_shift_{cm_label(cm)}_mv"] for cm in CM_POINTS]
    figures["cmp_offset_cm_shift_mv"] = max(shifts) - min(shifts)
    figures["cmp_decision_ps"] = max(delays) * 1e12
    figures["cmp_decision_adc_cm_ps"] = max(
        figures[f"cmp_decision_{cm_label(cm)}_ps"] for cm in CM_POINTS
        if ADC_CM_RANGE[0] <= cm <= ADC_CM_RANGE[1])
    figures["cmp_valid_ps"] = max(valid) * 1e12
    return figures


def run_bench(corner, folder, map_path=None, part="all"):
    """Figures of one part: all, trim (the 64-code map alone) or common_mode."""
    probe_list = first_probes()
    if part == "common_mode":
        probe_list = [probe for probe in probe_list if probe.code == timing.MID_CODE
                      and not probe.reference]
    elif part == "trim":
        probe_list = [probe for probe in probe_list if probe.cm == timing.CM_NOMINAL
                      and not probe.reference]
    found = dict(zip((probe.label for probe in probe_list),
                     thresholds(folder, probe_list, corner)))
    figures = {}
    if part != "trim":
        figures.update(common_mode_figures(folder, found, corner))
    if part == "common_mode":
        return figures

    code_thresholds, wide = trim_map(folder, found, corner)
    figures.update(trim_figures(code_thresholds))
    figures["trim_wide_searches"] = wide
    figures["trim_search_residual_mv"] = search_residual(code_thresholds) * 1e3
    if map_path:
        write_map(map_path, code_thresholds, corner)
    if part == "trim":
        return figures
    mid = timing.MID_CODE
    errors = [found[f"ref{ref:+.0f}"] - ref * 1e-3 - found[f"code{mid}"] for ref in (-120, 120)]
    figures["cmp_ref_error_mv"] = max(errors, key=abs) * 1e3

    sigma, shares = offset_sigma(folder, found[f"code{mid}"], corner)
    write_shares(folder / "offset_shares.txt", shares)
    figures["cmp_offset_sigma_mv"] = sigma * 1e3
    figures["trim_range_sigmas"] = figures["trim_range_mv"] / figures["cmp_offset_sigma_mv"]

    figures.update(slice_figures(folder, figures["trim_zero_code"], corner))
    figures["cal_failures"] = cal_failures(folder, code_thresholds, corner)
    delay = timing.clock_path_delay(folder, corner)
    figures["clock_path_ps"] = delay * 1e12
    figures.update(kickback.kickback_figures(folder, delay=delay))
    return figures


COMMON_MODE_ORDER = [name for cm in CM_POINTS
                     for name in (f"cmp_shift_{cm_label(cm)}_mv", f"cmp_decision_{cm_label(cm)}_ps")]
COMMON_MODE_ORDER += ["cmp_offset_cm_shift_mv", "cmp_valid_ps", "cmp_decision_adc_cm_ps",
                      "cmp_decision_ps"]

TRIM_ORDER = [
    "trim_gap_mv", "trim_low_mv", "trim_high_mv", "trim_range_mv", "trim_reversals",
    "trim_overlap_mv", "trim_search_residual_mv", *(f"trim_bit{bit}_mv" for bit in range(BITS)),
    "trim_zero_code", "trim_residual_mv", "trim_wide_searches", "cmp_offset_mv",
]

FIGURE_ORDER = [
    "cmp_decision_adc_cm_ps", "cmp_decision_ps", "cmp_valid_ps", "cmp_hold_ps", "trim_gap_mv", "trim_low_mv",
    "trim_high_mv", "trim_range_mv", "cmp_offset_sigma_mv", "trim_range_sigmas",
    "trim_reversals", "trim_overlap_mv", "trim_search_residual_mv",
    *(f"trim_bit{bit}_mv" for bit in range(BITS)),
    "trim_zero_code", "trim_residual_mv", "trim_wide_searches", "cmp_offset_mv",
    "cmp_offset_cm_shift_mv", "cmp_ref_error_mv", "cal_failures", "kickback_mission_mv",
    "kickback_cal_mv", "cmp_power_uw", "clkbuf_power_uw", "clock_path_ps",
]
FIGURE_ORDER += [name for name in COMMON_MODE_ORDER if name not in FIGURE_ORDER]


def main(argv=None):
    parser = argparse.ArgumentParser(description="comparator and clock buffer figures")
    parser.add_argument("--corner", help="corner name when not run by signoff")
    parser.add_argument("--map", help="write the trim code map to this file")
    parser.add_argument("--part", choices=("all", "trim", "common_mode"), default="all",
                        help="trim: the 64-code map alone; common_mode: threshold shift and "
                             "decision time over common mode alone")
    args = parser.parse_args(argv)
    if args.corner:
        os.environ["CORNER"] = args.corner
    corner = spice.current_corner()
    folder = spice.work_dir(f"comparator_{corner['name']}")
    try:
        figures = run_bench(corner, folder, args.map, args.part)
    except (spice.SimulationError, timing.TimingError, kickback.BenchError, BenchError) as error:
        print(f"comparator: {error}", file=sys.stderr)
        return 1
    order = {"all": FIGURE_ORDER, "trim": TRIM_ORDER, "common_mode": COMMON_MODE_ORDER}
    for name in order[args.part]:
        value = figures[name]
        text = f"{value:d}" if isinstance(value, int) else f"{value:.2f}"
        print(f"{name} = {text}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    if figures.get("cal_failures"):
        print("comparator: cal_en decisions disagree with the trim map", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
