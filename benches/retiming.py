# ==============================================================================
# retiming.py : slice retiming slack in the transistor lane
# ==============================================================================
# rx_deser retimes slice 0 on ck180's rising edge and slice 1 on ck0's, which
# the lane drives from ckd1 and ckd0. The OpenROAD flow's asap7 platform loads
# the RVT NLDM libraries by default (config.mk, VT_LIST), and yosys's dfflibmap
# on their SEQ library maps every rx_deser register, each with an asynchronous
# reset, to DFFASRHQNx1. Its setup comes from the SEQ library of the lane's
# process, the kit's only three: TT at 0.70 V and 25 C, SS at 0.63 V and
# 100 C, FF at 0.77 V and 0 C.

import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import liberty

FLIP_FLOP = "DFFASRHQNx1_ASAP7_75t_R"
LIBRARY   = "platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_{corner}_nldm_220123.lib"
CORNERS   = {"tt": "TT", "ss": "SS", "ff": "FF"}
NEAR      = 1e-3          # V, decisions nearer their threshold are counted apart

WAVES     = ("time", "adc", "q0", "q1", "qb0", "qb1", "ckc0", "ckc1", "ckd0", "ckd1")

# Slews are measured between the library's own thresholds, 10 and 90 % of vdd
SLEW_LOW  = 0.1
SLEW_HIGH = 0.9


class RetimingError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Flip-flop setup
# ------------------------------------------------------------------------------

def library_path(process, flow_home=None):
    """The SEQ library of a process corner under the flow's asap7 platform."""
    flow_home = flow_home or os.environ.get("FLOW_HOME")
    if not flow_home:
        raise RetimingError("FLOW_HOME is not set: no Liberty for the retiming setup")
    if process not in CORNERS:
        raise RetimingError(f"no Liberty corner for process {process}")
    return Path(flow_home) / LIBRARY.format(corner=CORNERS[process])


def flip_flop_setup(process, flow_home=None):
    """Setup tables of the retiming flip-flop at a process corner."""
    try:
        return liberty.setup_rising(library_path(process, flow_home), FLIP_FLOP)
    except liberty.LibertyError as error:
        raise RetimingError(f"retiming setup: {error}") from None


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(time, wave, level, rising):
    """Times at which wave crosses level in one direction, linear between samples."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float) - level
    if time.shape != wave.shape or time.ndim != 1:
        raise RetimingError("waveform and time axis differ in shape")
    before, after = wave[:-1], wave[1:]
    found = (before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0)
    index = np.flatnonzero(found)
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def transition_time(time, wave, instant, vdd, rising):
    """10 to 90 % time of the edge that crosses the middle at instant."""
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
    start = crossings(time, wave, low if rising else high, rising)
    stop = crossings(time, wave, high if rising else low, rising)
    start, stop = start[start <= instant], stop[stop >= instant]
    if not start.size or not stop.size:
        raise RetimingError(f"the edge at {instant * 1e12:.1f} ps has no full swing")
    return float(stop[0] - start[-1])


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

@dataclass
class Retiming:
    """Retiming of the decisions from bit first on.

    Each event is one comparator output that changed after its clock: its bit,
    comparator, valid instant after the clock, setup, slack and distance of
    the input from the comparator's threshold. capture holds each bit's
    reading instant, its retiming edge less the largest setup of the run, and
    near counts the decisions, changed or not, nearer than NEAR to the
    threshold.
    """
    bit:         np.ndarray
    comparator:  np.ndarray
    valid:       np.ndarray
    setup:       np.ndarray
    slack:       np.ndarray
    distance:    np.ndarray
    edge_gap:    np.ndarray
    clock_slew:  np.ndarray
    data_slew:   np.ndarray
    capture:     np.ndarray
    near:        int

    def figures(self):
        """Worst slack at least NEAR from the threshold, and with the nearer ones."""
        far = self.distance >= NEAR
        if not far.any():
            raise RetimingError("no latch output changed on a decision at least "
                                f"{NEAR * 1e3:g} mV from its threshold")
        return {
            "retiming_slack_ps":     float(self.slack[far].min() * 1e12),
            "retiming_slack_all_ps": float(self.slack.min() * 1e12),
            "latch_valid_ps":        float(self.valid[far].max() * 1e12),
            "retiming_edge_ps":      float(self.edge_gap.min() * 1e12),
            "setup_ps":              float(self.setup.max() * 1e12),
            "ckd_slew_ps":           float(self.clock_slew.mean() * 1e12),
            "latch_slew_ps":         float(self.data_slew.max() * 1e12),
            "retiming_events":       int(far.sum()),
            "retiming_near":         self.near,
        }


def single_edge(edges, low, high, what):
    inside = edges[(edges > low) & (edges <= high)]
    if inside.size != 1:
        raise RetimingError(f"{inside.size} {what} edges between {low * 1e12:.1f} and "
                            f"{high * 1e12:.1f} ps")
    return float(inside[0])


def retiming(waves, decide, thresholds, setup, vdd, ui, first=0):
    """Slack of every latch output from its valid instant to its retiming edge less setup.

    waves holds time, adc and, for slice s, q{s} and qb{s} (samples x 7),
    ckc{s} and ckd{s}. decide holds the decision instants of every bit; bit n
    is slice n % 2's, clocked by the ckc{s} rising edge within half a UI of it
    and retimed by the next ckd rising edge of the other slice. thresholds is
    2 x 7. A latch output is valid at its last crossing of vdd / 2, q or qb,
    before the slice's next clock.
    """
    missing = [name for name in WAVES if name not in waves]
    if missing:
        raise RetimingError(f"no {', '.join(missing)} in the lane's waveforms")
    time = np.asarray(waves["time"], dtype=float)
    if any(np.shape(waves[name])[0] != time.size for name in WAVES[1:]):
        raise RetimingError("a waveform and the time axis differ in length")
    decide = np.asarray(decide, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (2, 7):
        raise RetimingError(f"thresholds must be 2 x 7, got {thresholds.shape}")
    middle = vdd / 2
    clock_edges = [crossings(time, waves[f"ckc{s}"], middle, True) for s in (0, 1)]
    retime_edges = [crossings(time, waves[f"ckd{s}"], middle, True) for s in (0, 1)]
    adc = np.interp(decide, time, waves["adc"])
    events = {name: [] for name in ("bit", "comparator", "valid", "data_slew", "rises",
                                    "edge", "clock", "clock_slew", "distance")}
    edges = []
    for n in range(first, decide.size):
        own = n % 2
        clock = single_edge(clock_edges[own], decide[n] - ui / 2, decide[n] + ui / 2,
                            f"ckc{own}")
        retime = single_edge(retime_edges[1 - own], clock, clock + 2 * ui, f"ckd{1 - own}")
        clock_slew = transition_time(time, waves[f"ckd{1 - own}"], retime, vdd, True)
        edges.append(retime)
        window = (time > clock) & (time <= clock + 2 * ui)
        span = time[window]
        if span[-1] < clock + 2 * ui - ui / 4:
            raise RetimingError(f"bit {n}: the run ends before the slice's next clock")
        for k in range(7):
            found = []
            for name in (f"q{own}", f"qb{own}"):
                wave = waves[name][window, k]
                for rising in (True, False):
                    found += [(instant, name, rising)
                              for instant in crossings(span, wave, middle, rising)]
            if not found:
                continue
            valid = max(found)[0]
            # the flip-flop's data pin is q: its last edge gives the direction and the slew
            instant, name, rising = max([entry for entry in found if entry[1] == f"q{own}"]
                                        or found)
            q_rises = rising if name == f"q{own}" else not rising
            slew = transition_time(time, waves[name][:, k], instant, vdd, rising)
            events["bit"].append(n)
            events["comparator"].append(k)
            events["valid"].append(valid)
            events["data_slew"].append(slew)
            events["rises"].append(q_rises)
            events["edge"].append(retime)
            events["clock"].append(clock)
            events["clock_slew"].append(clock_slew)
            events["distance"].append(abs(adc[n] - thresholds[own, k]))
    if not events["bit"]:
        raise RetimingError("no latch output changed over the run")
    values = {name: np.array(entries) for name, entries in events.items()}
    bits = np.arange(first, decide.size)
    near = int(np.count_nonzero(np.abs(adc[bits, None] - thresholds[bits % 2]) < NEAR))
    setups = np.array([setup.at(rises, data_slew, clock_slew) for rises, data_slew, clock_slew
                       in zip(values["rises"], values["data_slew"], values["clock_slew"])])
    return Retiming(
        bit=values["bit"],
        comparator=values["comparator"],
        valid=values["valid"] - values["clock"],
        setup=setups,
        slack=values["edge"] - setups - values["valid"],
        distance=values["distance"],
        edge_gap=values["edge"] - values["clock"],
        clock_slew=values["clock_slew"],
        data_slew=values["data_slew"],
        capture=np.array(edges) - setups.max(),
        near=near,
    )
