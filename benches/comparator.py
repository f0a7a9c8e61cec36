# ==============================================================================
# comparator.py : comparator and clock buffer figures at one corner
# ==============================================================================
# Run as python3 -m benches.comparator [--corner NAME] from the project root.

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from benches import adc_timing as timing
from benches import spice

# The search stops at 0.38 mV between levels because a finer round sees the
# comparator's memory of its previous decision (0.1 to 0.2 mV at ff_hot) as a
# decision that is not monotonic in the input.
CODES         = 64
CM_RANGE      = (0.40, 0.55)          # V, input common mode to hold at every corner
SEARCH_SPAN   = (-0.192, 0.192)       # V, first threshold bracket
SEARCH_LEVELS = 3                     # levels a round, so a round cuts a bracket by 4
SEARCH_ROUNDS = 5                     # 384 mV / 4**5 = 0.38 mV between the last levels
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
    """One comparator of the threshold search."""
    label: str
    code: int
    cm: float
    reference: float = 0.0            # vrp - vrn


def probes():
    """Every code at the middle common mode, then the corner cases."""
    found = [Probe(f"code{code}", code, timing.CM_NOMINAL) for code in range(CODES)]
    for cm in CM_RANGE:
        for code in (timing.MID_CODE - 1, timing.MID_CODE):
            found.append(Probe(f"cm{cm * 1000:.0f}_code{code}", code, cm))
    for reference in (-0.120, 0.120):
        found.append(Probe(f"ref{reference * 1000:+.0f}", timing.MID_CODE, timing.CM_NOMINAL,
                           reference))
    return found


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
        name = f"x{spare}"
        clock = f"ckc{spare // timing.PER_BUFFER}"
        text += f"Vrf{name} vrf{name} 0 {timing.CM_NOMINAL}\n"
        text += timing.comparator_lines(name, f"vrf{name}", f"vrf{name}", f"vrf{name}",
                                        f"vrf{name}", clock, timing.MID_CODE)
    text += timing.transient_line(timing.edge_start(cycles) + 10e-12)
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


def thresholds(folder, probe_list, corner=None, rounds=SEARCH_ROUNDS, tag="thresholds",
               spans=None):
    """Input threshold (vip - vin at the flip, V) of every probe, by bracket search.

    spans gives each probe its first bracket (SEARCH_SPAN by default); a
    threshold found at a bracket's edge lies outside it and fails.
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
    for probe, (low, high), span in zip(probe_list, brackets, spans):
        if low == span[0] or high == span[1]:
            raise BenchError(f"{probe.label}: threshold outside "
                             f"{span[0] * 1e3:.0f}..{span[1] * 1e3:.0f} mV")
    return [(low + high) / 2 for low, high in brackets]


def split_thresholds(folder, probe_list, corner=None):
    """The threshold search in two halves, one ngspice run each at a time."""
    half = -(-len(probe_list) // 2)
    halves = [probe_list[:half], probe_list[half:]]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(thresholds, folder, part, corner, SEARCH_ROUNDS, f"thresholds{i}")
                for i, part in enumerate(halves)]
        results = [job.result() for job in jobs]
    return dict(zip((probe.label for probe in probe_list), results[0] + results[1]))


# ------------------------------------------------------------------------------
# Trim map figures
# ------------------------------------------------------------------------------

def trim_figures(code_thresholds):
    """Step, range, mid-code offset and zero code from thresholds by code (V)."""
    if len(code_thresholds) != CODES:
        raise BenchError(f"trim map has {len(code_thresholds)} codes, not {CODES}")
    steps = [upper - lower for lower, upper in zip(code_thresholds, code_thresholds[1:])]
    zero_code = min(range(CODES), key=lambda code: abs(code_thresholds[code]))
    return {
        "trim_step_mv":      min(steps) * 1e3,
        "trim_step_max_mv":  max(steps) * 1e3,
        "trim_step_mean_mv": (code_thresholds[-1] - code_thresholds[0]) / (CODES - 1) * 1e3,
        "trim_range_mv":     min(-code_thresholds[0], code_thresholds[-1]) * 1e3,
        "cmp_offset_mv":     (code_thresholds[CODES // 2 - 1] + code_thresholds[CODES // 2]) / 2 * 1e3,
        "trim_zero_code":    zero_code,
        "trim_residual_mv":  code_thresholds[zero_code] * 1e3,
    }


# ------------------------------------------------------------------------------
# Decision time, 1 mV either side of the threshold
# ------------------------------------------------------------------------------

DECISION_CYCLES = 5
PRESET_MV       = 20.0


def alternating(center, overdrive, start_high, cycles, preset=None):
    """Levels that alternate about center; a preset level first, of the opposite sign."""
    sign = 1 if start_high else -1
    levels = [center + overdrive * sign * (-1) ** cycle for cycle in range(cycles)]
    if preset is not None:
        levels[0] = center + preset * sign
    return levels


def decision_deck(centers, corner=None):
    """One slice at code 32; comparator i alternates about centers[i] = (cm, threshold)."""
    vdd = (corner or spice.current_corner())["vdd"]
    text = timing.deck_head("adc comparator decision time, 1 mV overdrive", corner)
    text += timing.clock_lines("0")
    for index, (cm, center) in enumerate(centers):
        name = f"p{index}"
        # the first decision after the operating point is not trusted at 1 mV, so a
        # 20 mV preset sets q before the measured cycles
        levels = alternating(center, DECISION_MV * 1e-3, index % 2 == 0, DECISION_CYCLES,
                             preset=PRESET_MV * 1e-3)
        text += timing.differential_sources(name, cm, cycle_level_points(levels))
        text += f"Vref{name} vref{name} 0 {cm:.6f}\n"
        text += timing.comparator_lines(name, f"vip{name}", f"vin{name}", f"vref{name}",
                                        f"vref{name}", "ckc0", timing.MID_CODE)
        for cycle in range(1, DECISION_CYCLES):
            text += (f".meas tran tq_{name}_{cycle} when v(q{name})={vdd / 2:.4f} cross=1 "
                     f"td={timing.edge_start(cycle):.4e}\n")
    for cycle in range(1, DECISION_CYCLES):
        text += (f".meas tran tc_{cycle} when v(ckc0)={vdd / 2:.4f} rise=1 "
                 f"td={timing.edge_start(cycle):.4e}\n")
    text += timing.transient_line(timing.edge_start(DECISION_CYCLES))
    return text + ".end\n"


def decision_time(folder, centers, corner=None):
    """Worst clock-to-q (s) from ckc's 50 % point to q's, over comparators and cycles."""
    log = spice.run(decision_deck(centers, corner), folder, "decision")
    values = spice.measures(log)
    worst = 0.0
    for cycle in range(1, DECISION_CYCLES):
        clock, = spice.require(values, [f"tc_{cycle}"], "decision")
        names = [f"tq_p{index}_{cycle}" for index in range(len(centers))]
        for crossing in spice.require(values, names, "decision"):
            delay = crossing - clock
            if not 0 < delay < timing.PERIOD:
                raise BenchError(f"decision: q crossed {delay * 1e12:.1f} ps after the clock")
            worst = max(worst, delay)
    return worst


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
# Command line
# ------------------------------------------------------------------------------

def write_map(path, code_thresholds):
    lines = ["# code  threshold_mv"]
    lines += [f"{code:4d}  {value * 1e3:8.2f}" for code, value in enumerate(code_thresholds)]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_bench(corner, folder, map_path=None):
    found = split_thresholds(folder, probes(), corner)
    code_thresholds = [found[f"code{code}"] for code in range(CODES)]
    figures = trim_figures(code_thresholds)
    if map_path:
        write_map(map_path, code_thresholds)

    mid = timing.MID_CODE
    offsets = [figures["cmp_offset_mv"]]
    for cm in CM_RANGE:
        tag = f"cm{cm * 1000:.0f}"
        offsets.append((found[f"{tag}_code{mid - 1}"] + found[f"{tag}_code{mid}"]) / 2 * 1e3)
    figures["cmp_offset_cm_shift_mv"] = max(offsets) - min(offsets)
    errors = [found[f"ref{ref:+.0f}"] - ref * 1e-3 - found[f"code{mid}"] for ref in (-120, 120)]
    figures["cmp_ref_error_mv"] = max(errors, key=abs) * 1e3

    centers = []
    for cm, label in ((CM_RANGE[0], f"cm{CM_RANGE[0] * 1000:.0f}_code{mid}"),
                      (timing.CM_NOMINAL, f"code{mid}"),
                      (CM_RANGE[1], f"cm{CM_RANGE[1] * 1000:.0f}_code{mid}")):
        centers += [(cm, found[label]), (cm, found[label])]
    centers.append((timing.CM_NOMINAL, found[f"code{mid}"]))
    figures["cmp_decision_ps"] = decision_time(folder, centers, corner) * 1e12

    figures.update(slice_figures(folder, figures["trim_zero_code"], corner))
    figures["cal_failures"] = cal_failures(folder, code_thresholds, corner)
    figures["clock_path_ps"] = timing.clock_path_delay(folder, corner) * 1e12
    return figures


FIGURE_ORDER = [
    "cmp_decision_ps", "cmp_hold_ps", "trim_step_mv", "trim_step_max_mv", "trim_step_mean_mv",
    "trim_range_mv", "trim_zero_code", "trim_residual_mv", "cmp_offset_mv",
    "cmp_offset_cm_shift_mv", "cmp_ref_error_mv", "cal_failures", "cmp_power_uw",
    "clkbuf_power_uw", "clock_path_ps",
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="comparator and clock buffer figures")
    parser.add_argument("--corner", help="corner name when not run by signoff")
    parser.add_argument("--map", help="write the trim code map to this file")
    args = parser.parse_args(argv)
    if args.corner:
        os.environ["CORNER"] = args.corner
    corner = spice.current_corner()
    folder = spice.work_dir(f"comparator_{corner['name']}")
    try:
        figures = run_bench(corner, folder, args.map)
    except (spice.SimulationError, timing.TimingError, BenchError) as error:
        print(f"comparator: {error}", file=sys.stderr)
        return 1
    for name in FIGURE_ORDER:
        value = figures[name]
        text = f"{value:d}" if isinstance(value, int) else f"{value:.2f}"
        print(f"{name} = {text}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    if figures["cal_failures"]:
        print("comparator: cal_en decisions disagree with the trim map", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
