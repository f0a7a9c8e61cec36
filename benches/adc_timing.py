# ==============================================================================
# adc_timing.py : clock path from bench edge to decision instant
# ==============================================================================
# Run as python3 -m benches.adc_timing from the project root; the lane bench
# imports clock_path_delay.

import argparse
import os
import sys

from benches import spice

PERIOD      = 250e-12    # s, 4 GHz phase clock
EDGE        = 15e-12     # s, bench clock ramp, 0 to 100 %
SOURCE_OHMS = 50         # bench clock source impedance
FIRST_EDGE  = 100e-12    # s, start of the bench clock's first rising ramp
MAX_STEP    = 1e-12      # s, largest transient step
PER_BUFFER  = 7          # comparators on one clk_buf, as in a slice
CM_NOMINAL  = 0.47       # V, input and reference common mode
MID_CODE    = 32         # trim code 100000
SHUNT_OHMS  = "1e9"      # the operating point at -20 C needs a shunt on every node

STEP_AMPLITUDE = 0.040   # V differential, one LSB either side of the threshold
STEP_RAMP      = 1e-12   # s, data step 0 to 100 %
SEARCH_WINDOW  = (-40e-12, 160e-12)  # s, first bracket around the bench edge
SEARCH_ROUNDS  = 4       # each round cuts the bracket by PER_BUFFER + 1


class TimingError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck parts shared with the comparator bench
# ------------------------------------------------------------------------------

def edge_start(cycle):
    """Start of the bench clock's rising ramp in a cycle."""
    return FIRST_EDGE + cycle * PERIOD


def edge_middle(cycle):
    """50 % point of the bench source's ideal rising edge."""
    return edge_start(cycle) + EDGE / 2


def summer_ladder_text():
    """Summer, bias and ladder under rx_afe's instance names, for a bench's Xafe.

    The ADC and kickback benches drive the comparators from the summer's
    output stage and the real ladder at the lane's instance paths, so that
    one mismatch draw serves them and the lane.
    """
    taps = " ".join(f"{{side}}{k}" for k in range(6, -1, -1))
    refp, refn = taps.format(side="refp"), taps.format(side="refn")
    return "\n".join([
        f".subckt bench_summer_ladder sump sumn outp outn {refp} {refn}",
        "+ os5 os4 os3 os2 os1 os0 iref vdd vss",
        "Xsum  sump sumn outp outn os5 os4 os3 os2 os1 os0 nb vdd vss  ctle_sum",
        "Xbias iref nb ngm vcm ib vdd vss  bias",
        f"Xlad  {refp} {refn} outp outn ib vdd vss  adc_ladder",
        ".ends bench_summer_ladder",
    ]) + "\n"


def support_text():
    """Gate loads: a flip-flop data pin on q/qb, sixteen clock pins on ckd."""
    # junction areas as in the cells
    return "\n".join([
        ".subckt bench_gate_load in vdd vss",
        "Nn  out in vss vss nmos_lvt l=20n nfin=2   asej=1836a  adej=1836a  psej=136n  pdej=136n",
        "Np  out in vdd vdd pmos_lvt l=20n nfin=2   asej=1836a  adej=1836a  psej=136n  pdej=136n",
        "Cw  out vss {cwire}",
        ".ends bench_gate_load",
        ".subckt bench_clock_load in vdd vss",
        "Nn  out in vss vss nmos_lvt l=20n nfin=32  asej=29376a adej=29376a psej=2176n pdej=2176n",
        "Np  out in vdd vdd pmos_lvt l=20n nfin=32  asej=29376a adej=29376a psej=2176n pdej=2176n",
        "Cw  out vss {cwire}",
        ".ends bench_clock_load",
    ]) + "\n"


def deck_head(title, corner=None, slice_parent=False):
    """Title, corner header, cells, bench loads, supplies and options."""
    parts = [
        title,
        spice.header_text(corner),
        spice.cells_text(["adc_cmp", "clk_buf"]),
    ]
    if slice_parent:
        parts.append(f".include {spice.ROOT / 'analog' / 'adc_slice.sp'}")
    parts += [
        support_text(),
        "Vcmp   vcmp   0  {vdd}",
        "Vbuf   vbuf   0  {vdd}",
        "Vload  vload  0  {vdd}",
        "Vhigh  logic1 0  {vdd}",
        f".option rshunt={SHUNT_OHMS}",
    ]
    return "\n".join(parts) + "\n"


def clock_lines(tag):
    """Bench clock through 50 ohm into one clk_buf; ckd carries its load."""
    high = PERIOD / 2 - EDGE
    return "\n".join([
        f"Vck{tag}  cks{tag} 0 PULSE(0 {{vdd}} {FIRST_EDGE:.4e} {EDGE:.4e} {EDGE:.4e} "
        f"{high:.4e} {PERIOD:.4e})",
        f"Rck{tag}  cks{tag} ck{tag} {SOURCE_OHMS}",
        f"Xbuf{tag} ck{tag} ckc{tag} ckd{tag} vbuf 0 clk_buf",
        f"Xdes{tag} ckd{tag} vload 0 bench_clock_load",
    ]) + "\n"


def code_nodes(code):
    """Trim bits trim5..trim0 as static nodes."""
    if not 0 <= code <= 63:
        raise ValueError(f"trim code {code} outside 0..63")
    return " ".join("logic1" if code >> bit & 1 else "0" for bit in range(5, -1, -1))


def comparator_lines(name, vip, vin, vrp, vrn, clk, code, cal="0"):
    """One comparator with gate loads on q and qb."""
    return "\n".join([
        f"X{name} {vip} {vin} {vrp} {vrn} {clk} q{name} qb{name} {code_nodes(code)} "
        f"{cal} vcmp 0 adc_cmp",
        f"Xlq{name} q{name} vload 0 bench_gate_load",
        f"Xlb{name} qb{name} vload 0 bench_gate_load",
    ]) + "\n"


def pwl(points):
    """PWL source text from (time, value) pairs."""
    return "PWL(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in points) + ")"


def differential_sources(name, cm, points):
    """vip and vin about cm from (time, differential value) pairs."""
    return "\n".join([
        f"Vip{name} vip{name} 0 " + pwl([(t, cm + v / 2) for t, v in points]),
        f"Vin{name} vin{name} 0 " + pwl([(t, cm - v / 2) for t, v in points]),
    ]) + "\n"


def transient_line(stop):
    return f".tran {MAX_STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e}\n"


# ------------------------------------------------------------------------------
# Clock-path delay
# ------------------------------------------------------------------------------

def step_deck(arrivals, corner=None):
    """One slice of comparators; comparator i sees its data step at arrivals[i]."""
    text = deck_head("adc clock path: data step against the decision instant", corner)
    text += clock_lines("0")
    text += f"Vref  vref 0 {CM_NOMINAL}\n"
    for index, arrival in enumerate(arrivals):
        name = f"s{index}"
        start = arrival - STEP_RAMP / 2
        points = [(0, -STEP_AMPLITUDE), (start, -STEP_AMPLITUDE),
                  (start + STEP_RAMP, STEP_AMPLITUDE)]
        text += differential_sources(name, CM_NOMINAL, points)
        text += comparator_lines(name, f"vip{name}", f"vin{name}", "vref", "vref", "ckc0",
                                 MID_CODE)
    before = edge_start(1) - 10e-12
    after = edge_start(2) - 10e-12
    for index in range(len(arrivals)):
        text += f".meas tran before_s{index} find v(qs{index}) at={before:.4e}\n"
        text += f".meas tran after_s{index} find v(qs{index}) at={after:.4e}\n"
    text += transient_line(edge_start(2))
    return text + ".end\n"


def next_bracket(times, decisions, low, high):
    """Bracket of the flip from decisions that are 1 for early steps, 0 for late."""
    if any(later and not earlier for earlier, later in zip(decisions, decisions[1:])):
        raise TimingError(f"decisions not monotonic in step time: {decisions}")
    for time, decided in zip(times, decisions):
        if not decided:
            return low, time
        low = time
    return low, high


def clock_path_delay(folder, corner=None, rounds=SEARCH_ROUNDS):
    """Seconds from the bench clock's 50 % point to the comparator's decision instant."""
    vdd = (corner or spice.current_corner())["vdd"]
    low = edge_middle(1) + SEARCH_WINDOW[0]
    high = edge_middle(1) + SEARCH_WINDOW[1]
    for round_index in range(rounds):
        times = [low + (high - low) * (i + 1) / (PER_BUFFER + 1) for i in range(PER_BUFFER)]
        name = f"clock_path_{round_index}"
        log = spice.run(step_deck(times, corner), folder, name)
        values = spice.measures(log)
        names = [f"before_s{i}" for i in range(PER_BUFFER)]
        names += [f"after_s{i}" for i in range(PER_BUFFER)]
        levels = spice.require(values, names, name)
        before, after = levels[:PER_BUFFER], levels[PER_BUFFER:]
        if any(level > vdd / 2 for level in before):
            raise TimingError(f"{name}: a comparator did not decide 0 before the step")
        decisions = [level > vdd / 2 for level in after]
        if round_index == 0 and (not decisions[0] or decisions[-1]):
            raise TimingError(f"{name}: the decision instant is outside the search window")
        low, high = next_bracket(times, decisions, low, high)
    return (low + high) / 2 - edge_middle(1)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="clock-path delay at one corner")
    parser.add_argument("--corner", help="corner name when not run by signoff")
    args = parser.parse_args(argv)
    if args.corner:
        os.environ["CORNER"] = args.corner
    corner = spice.current_corner()
    folder = spice.work_dir(f"adc_timing_{corner['name']}")
    try:
        delay = clock_path_delay(folder, corner)
    except (spice.SimulationError, TimingError) as error:
        print(f"adc_timing: {error}", file=sys.stderr)
        return 1
    print(f"clock_path_ps = {delay * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
