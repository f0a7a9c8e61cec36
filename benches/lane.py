# ==============================================================================
# lane.py : model and transistor lane benches
# ==============================================================================
# Run from the project root as python3 -m benches.lane --stage model|lane
# [--standin [CELL,...]] [--save-plant FILE] [--skip-long-run].

import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import adc, adc_timing, comparator, mismatch, retiming, spice
from channel.netlist import channel_text
from channel.transmitter import UI, transmitter_lines
from model.bits import align, write_capture
from model.energy import energy_per_bit
from model.eye import adc_eye_height
from model import rtl_loop
from model.link import Impairments, levels, long_run, phase_sweep
from model.plant import ARRAYS, FORMAT as PLANT_FORMAT
from model.prbs import prbs7
from model.pulse import (NO_DELAY, TAIL_FLOOR, AffinePulses, Pulse, RecordTooShort, TailRefused,
                         check_record, record_cursors, sample_voltages)

ROOT     = spice.ROOT
STANDIN  = ROOT / "benches" / "standin"
CELLS    = ["rx_pad", "rx_term", "ctle_pk", "ctle_lpf", "ctle_lfvga", "ctle_sum",
            "bias", "adc_ladder", "adc_cmp", "clk_buf"]
PARENTS  = ["rx_afe", "adc_slice"]
HARNESS  = ROOT / "build" / "rtl" / "lane_harness"

BIT_RATE     = 1 / UI
TX_DELAY     = 100e-12      # transmitter's first bit boundary
IREF         = 20e-6
PAD_NOISE    = 2e-3         # V rms at the pad
JITTER       = 0.02 * UI    # s rms
SEED         = 1            # noise seed of the model's training and long run
LANE_SEED    = 1            # mismatch seed of every device in the lane
LONG_BITS    = 1_000_000
JOBS         = 2            # ngspice runs at once, one thread each
CLOCK_ROUNDS = 3            # bracket rounds of the clock-path search, 0.4 ps

# Codes of the logic after reset, where training starts, and the low-pass
# corner that the lf_corner register holds. The trims start at mid-scale.
START      = {"pk_gain": 0, "lf_corner": 3, "lf_gain": 8, "offset": 32}
TRIM_START = 32
TRIMS      = 14

# Pulses simulated for the model: the start codes and one more code on each
# gain axis, far apart so that compression averages out of the steps
PK_ANCHOR  = 7
LF_ANCHOR  = 15

# Pulse runs: bits before the pulsed bit and after it. The tail must reach the
# record rule of the model on a pulse at a tenth of the bench amplitude. The
# low-pass filter's corner of 42 to 52 MHz at fc 3 decays by 25 to 30 UI a
# neper, and 60 UI left sums of -0.13 to -0.18 mV at tt, ss_cold and ff_cold.
# 100 UI left -0.105 mV at the crossed corner of ss devices, 0.735 V, -20 C.
# Every record carries the exponential fitted to its last 48 UI past its end
# (model/pulse.py), so a slower pole needs no longer record while one
# exponential fits its tail.
PULSE_LEAD   = 4
PULSE_TAIL   = 120
SMALL_SCALE  = 0.1
TIME_STEP    = 1e-12        # record step of the pulses

# Offset DAC step: a second operating point this many codes above the start
OFFSET_PROBE = 16

# Comparator transfer: the ADC bench's corner transfer (code 0 and each trim
# bit set alone), and the start code on the ladder's outer taps at the ADC
# input's common mode. Each tap search takes the transfer's bracket and rounds
# about the threshold that the transfer and the nominal reference gain predict,
# so on the outer taps any gain from 0 to twice the nominal lies inside.
NOMINAL_GAIN    = 0.88

# Largest time steps of the pulse and lane runs. A run that ngspice aborts for
# a time step too small is repeated once at the second value, over the whole
# record.
PULSE_STEPS  = (5e-12, 2e-12)
LANE_STEPS   = (3e-12, 1.5e-12)

# A pulse record takes its first FINE_UI after the pulsed bit from a run at the
# pulse step and the rest from a second run at the first of TAIL_STEPS that
# ngspice completes. The tail is slow: from 24 UI on, a whole record at 15 ps
# lies within 0.01 mV of one at 2.5 ps at tt, and one at 12 ps within 0.012 mV
# at ff_cold, though 2 to 3 mV off in the main lobe. The joined record costs a
# quarter less than a whole one at 5 ps.
FINE_UI      = 24
TAIL_STEPS   = (15e-12, 12e-12)

# Lane run: settling preamble, one PRBS7 period, trailer for the logic's latency
PREAMBLE     = 32
PERIOD       = 127
TRAILER      = 17
CAPTURE_SKIP = 16           # first bits left out of the capture file
CLOCK_EDGE   = 15e-12
CLOCK_R      = 50

# The stand-in comparator samples about 7 ps after its bench clock edge, and the
# ADC bench's timing function serves the transistor cells only.
STANDIN_CLOCK_PATH = 7e-12

# The lane seed's mismatch include, once the bench has drawn it; every deck of
# the model and lane stages then carries it.
MISMATCH = {"include": None}


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist pieces
# ------------------------------------------------------------------------------

def bus(prefix, width=7):
    return " ".join(f"{prefix}{k}" for k in range(width - 1, -1, -1))


def code_nodes(value, width):
    """Code pins MSB first, tied to the bench's logic-high node or to ground."""
    if not 0 <= value < 2 ** width:
        raise BenchError(f"code {value} does not fit {width} bits")
    return " ".join("hi" if (value >> bit) & 1 else "0" for bit in range(width - 1, -1, -1))


def library_text(standin):
    """Cells and parents: the listed cells from signoff or analog/, or stand-ins.

    standin is None (every transistor cell), "all", or a set of cell names whose
    stand-ins replace the transistor cells.
    """
    if standin is None:
        cells = spice.cells_text(CELLS)
        parents = [ROOT / "analog" / f"{name}.sp" for name in PARENTS]
    else:
        if os.environ.get("SIGNOFF_NETLIST"):
            raise BenchError("stand-ins are not allowed in a sign-off run")
        chosen = set(CELLS) if standin == "all" else set(standin)
        cells = "\n".join(((STANDIN if cell in chosen else ROOT / "analog") / f"{cell}.sp")
                          .read_text() for cell in CELLS)
        # A parent not yet in analog/ is taken from the stand-ins, which hold the
        # same children on the same ports.
        parents = []
        for name in PARENTS:
            cell_parent = ROOT / "analog" / f"{name}.sp"
            if standin == "all" or not cell_parent.exists():
                parents.append(STANDIN / f"{name}.sp")
            else:
                parents.append(cell_parent)
    missing = [str(path) for path in parents if not path.exists()]
    if missing:
        raise BenchError(f"missing parent: {', '.join(missing)}")
    return cells + "\n" + "\n".join(path.read_text() for path in parents)


def afe_line(codes, supply, zero="0"):
    return (f"Xafe  padp padn adp adn {bus('refp')} {bus('refn')}\n"
            f"+ {code_nodes(codes['pk_gain'], 3)} {code_nodes(codes['lf_corner'], 2)} "
            f"{code_nodes(codes['lf_gain'], 4)} {code_nodes(codes['offset'], 6)}\n"
            f"+ {zero} iref {supply} 0  rx_afe\n")


def slice_line(name, clock, supply, trims):
    """One slice; trims holds comparator k's code at index k."""
    if len(trims) != 7:
        raise BenchError(f"slice {name} needs 7 trim codes, got {len(trims)}")
    codes = " ".join(code_nodes(trims[k], 6) for k in range(6, -1, -1))
    return (f"X{name}  adp adn {bus('refp')} {bus('refn')} {clock}\n"
            f"+ {bus(name + '_q')} {bus(name + '_qb')}\n"
            f"+ {codes}\n"
            f"+ 0 {supply} 0  adc_slice\n")


def slices_lines(trims, clocks=("0", "0")):
    """Both slices; trims[7 s + k] is comparator k of slice s."""
    if len(trims) != TRIMS:
        raise BenchError(f"the ADC needs {TRIMS} trim codes, got {len(trims)}")
    return (slice_line("s0", clocks[0], "vdd_s0", trims[:7])
            + slice_line("s1", clocks[1], "vdd_s1", trims[7:]))


def supplies(names):
    lines = ["Vhi   hi   0  {vdd}", "Vref  vref 0  {vdd}", f"Iref  vref iref {IREF:g}"]
    lines += [f"V{name}  vdd_{name} 0  {{vdd}}" for name in names]
    return "\n".join(lines) + "\n"


def deck(title, body, control, standin):
    # As in the ADC bench, a 1 G shunt on every node lets the cold operating
    # point converge. KLU takes a tenth off a transient against ngspice's
    # default sparse solver, with the same waveforms.
    circuit = "\n".join([title, spice.header_text(), library_text(standin), channel_text(),
                         adc_timing.support_text(), body, ".option rshunt=1e9 klu"])
    draw = mismatch.control_lines(MISMATCH["include"], circuit) if MISMATCH["include"] else ""
    return "\n".join([circuit, ".control", "set wr_singlescale", "set wr_vecnames",
                      "option numdgt=9", draw + control, ".endc", ".end", ""])


def run_with_retry(make_deck, controls, folder, name):
    """Run a deck; once more with the next control when the time step collapses.

    Returns the index of the control that ran.
    """
    for index, control in enumerate(controls):
        try:
            spice.run(make_deck(control), folder, name)
            return index
        except spice.SimulationError as error:
            log = Path(folder) / f"{name}.log"
            text = (str(error) + (log.read_text() if log.exists() else "")).lower()
            if "timestep too small" not in text or index == len(controls) - 1:
                raise
            largest = controls[index + 1].split()[4]
            print(f"{name}: time step too small, repeated with a largest step of {largest} s",
                  file=sys.stderr)
    raise BenchError(f"{name}: no control to run")


def load(path, columns):
    """A wrdata file as arrays, failing when it is missing or short."""
    if not Path(path).exists():
        raise BenchError(f"missing simulator output {path}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != columns or data.shape[0] < 10:
        raise BenchError(f"{path}: expected {columns} columns of data, got {data.shape}")
    return data


def code_tag(codes):
    return f"pk{codes['pk_gain']}_lf{codes['lf_gain']}"


# ------------------------------------------------------------------------------
# Block simulations for the model
# ------------------------------------------------------------------------------

def pulse_run(codes, polarity, folder, standin, scale=1.0, tail=True, nodesets=""):
    """ADC-input response to one bit against its steady background.

    polarity 1 sends a single 1 in 0s, polarity 0 a single 0 in 1s, at scale
    times the bench amplitude. Both slices load the summer with their clocks
    held low (reset). With tail False only the main lobe is simulated, and the
    response ends at the seam unless the lobe's run fell back to a whole record.
    nodesets, .nodeset lines of an operating point, start every run's own.
    """
    other = 1 - polarity
    bits = [other] * PULSE_LEAD + [polarity] + [other] * PULSE_TAIL
    start = TX_DELAY + PULSE_LEAD * UI
    stop = TX_DELAY + len(bits) * UI
    body = (transmitter_lines(bits, "txp", "txn", scale=scale)
            + "Xch  txp txn padp padn  channel\n"
            + supplies(["afe", "s0", "s1"]) + afe_line(codes, "vdd_afe")
            + slices_lines([TRIM_START] * TRIMS) + nodesets)
    name = (f"pulse_{code_tag(codes)}_{'rise' if polarity else 'fall'}"
            + ("" if scale == 1.0 else "_small"))
    # Main lobe and tail run as two decks. A second tran in the same ngspice
    # session ended 37 mV away from the tail of a session of its own at tt.
    # ngspice aborts a 15 ps tail at some codes at tt and ff_cold (at ff_cold
    # at 0.16 ns in the channel's delay line), so the tail steps down, and at
    # last runs whole at the pulse steps.
    seam = start + FINE_UI * UI
    make = lambda control: deck(f"lane model: {name}", body, control, standin)
    fine = [record_control(name, seam, PULSE_STEPS[0])]
    coarse = [record_control(f"{name}_tail", stop, PULSE_STEPS[0], largest)
              for largest in TAIL_STEPS]
    if run_with_retry(make, fine + whole_controls(name, stop, PULSE_STEPS[1:]),
                      folder, name) > 0 or not tail:
        data = load(folder / f"{name}.txt", 2)
        stop = min(stop, float(data[-1, 0]))
    elif run_with_retry(make, coarse + whole_controls(f"{name}_tail", stop, PULSE_STEPS),
                        folder, f"{name}_tail") >= len(coarse):
        data = load(folder / f"{name}_tail.txt", 2)
    else:
        data = join_records(load(folder / f"{name}.txt", 2),
                            load(folder / f"{name}_tail.txt", 2), seam)
    time, voltage = data[:, 0], data[:, 1]

    # The channel blocks dc, so the background before the pulse is the steady one
    before = (time > start - 200e-12) & (time <= start)
    if not before.any():
        raise BenchError(f"{name}: no samples before the pulse")
    background = float(voltage[before].mean())
    grid = np.arange(0.0, stop - start, TIME_STEP)
    return grid, np.interp(start + grid, time, voltage) - background, background


def record_control(file, stop, step, largest=None):
    """A transient to stop at a largest step, writing the ADC input to file.txt."""
    return (f"tran {step:g} {stop:g} 0 {largest or step:g}\n"
            f"wrdata {file}.txt v(adp)-v(adn)")


def whole_controls(file, stop, steps):
    """Whole records, one control a step."""
    return [record_control(file, stop, step) for step in steps]


def join_records(fine, coarse, seam):
    """Rows of fine before seam, then rows of coarse from seam on.

    Both are (time, value) rows of one circuit from time 0; fine must reach the
    seam and coarse run past it.
    """
    fine = np.asarray(fine, dtype=float)
    coarse = np.asarray(coarse, dtype=float)
    for label, rows in (("fine", fine), ("coarse", coarse)):
        if rows.ndim != 2 or rows.shape[1] != 2 or rows.shape[0] < 2:
            raise BenchError(f"{label} record: expected rows of time and value, got {rows.shape}")
        if np.any(np.diff(rows[:, 0]) <= 0):
            raise BenchError(f"{label} record: time does not rise")
    if fine[-1, 0] < seam * (1 - 1e-9) or coarse[-1, 0] <= seam or fine[0, 0] > 0 or coarse[0, 0] > 0:
        raise BenchError(f"records to join at {seam:.4g} s do not span it")
    return np.vstack([fine[fine[:, 0] < seam], coarse[coarse[:, 0] >= seam]])


def simulate_pulses(code_sets, folder, standin, nodesets=""):
    """Pulses (both polarities) at each set of codes, two ngspice runs at a time.

    The fall pulse is simulated over its main lobe only and takes the rise
    pulse's tail with its sign turned over. From the seam on, the two tails
    at tt summed to 0.007 mV or less at every instant, within the tail's own
    accuracy, and the tail session is the dearest run of a pulse. Each pulse
    carries the exponential fitted to its late tail past the record's end.
    """
    jobs = [(codes, polarity) for codes in code_sets for polarity in (1, 0)]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(lambda job: pulse_run(job[0], job[1], folder, standin,
                                                      tail=bool(job[1]), nodesets=nodesets),
                                jobs))
    pulses = []
    for index in range(len(code_sets)):
        grid, rise, background_rise = results[2 * index]
        lobe_grid, lobe, background_fall = results[2 * index + 1]
        fall = mirrored_tail(grid, rise, lobe_grid, lobe)
        pulses.append(Pulse(grid, rise, fall, 0.5 * (background_rise + background_fall), UI)
                      .with_remainder())
    return pulses


def mirrored_tail(grid, rise, lobe_grid, lobe):
    """The fall response on the rise's grid: its own record, then minus the rise.

    lobe_grid must be the start of grid, as pulse_run gives it.
    """
    grid, rise = np.asarray(grid, dtype=float), np.asarray(rise, dtype=float)
    lobe_grid, lobe = np.asarray(lobe_grid, dtype=float), np.asarray(lobe, dtype=float)
    if grid.shape != rise.shape or lobe_grid.shape != lobe.shape or grid.ndim != 1:
        raise BenchError("pulse records and their time axes differ in shape")
    if not 0 < lobe.size <= grid.size or not np.allclose(lobe_grid, grid[:lobe.size],
                                                          rtol=0, atol=1e-15):
        raise BenchError("the fall pulse's record is not the start of the rise's time axis")
    fall = -rise
    fall[:lobe.size] = lobe
    return fall


def polarity_parts(grid, rise, fall_grid, fall):
    """Odd and even parts of a rise and a fall pulse, on their common time axis.

    Both pulses stand on the same operating point, since the channel blocks dc,
    so (rise - fall) / 2 is the linear response and keeps none of the front
    end's even-order products, nor any drift common to the two runs, which
    (rise + fall) / 2 holds.
    """
    grid, rise = np.asarray(grid, dtype=float), np.asarray(rise, dtype=float)
    fall_grid, fall = np.asarray(fall_grid, dtype=float), np.asarray(fall, dtype=float)
    if grid.shape != rise.shape or fall_grid.shape != fall.shape or grid.ndim != 1:
        raise BenchError("pulse records and their time axes differ in shape")
    count = min(grid.size, fall_grid.size)
    if count < 2 or not np.allclose(grid[:count], fall_grid[:count], rtol=0, atol=1e-15):
        raise BenchError("the rise and fall pulses lie on different time axes")
    rise, fall = rise[:count], fall[:count]
    return grid[:count], 0.5 * (rise - fall), 0.5 * (rise + fall)


def record_check(codes, folder, standin, nodesets=""):
    """The record rule on tenth-amplitude pulses of both polarities.

    The rule judges the odd part, the linear pulse whose cursors a dc-blocked
    channel makes sum to zero. With mismatch the front end stands off its
    balance, and its even-order product of the pulse, a slow tail of a few uV,
    would read as a truncated record. Returns the odd part's cursor sum with
    its remainder, its last cursor, and the even part's cursor sum (V, V, V).
    """
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        (grid, rise, _), (fall_grid, fall, _) = pool.map(
            lambda polarity: pulse_run(codes, polarity, folder, standin, scale=SMALL_SCALE,
                                       nodesets=nodesets), (1, 0))
    grid, odd, even = polarity_parts(grid, rise, fall_grid, fall)
    phase = float(grid[np.argmax(odd)])
    total, last = check_record(grid, odd, phase, UI, floor=TAIL_FLOOR * SMALL_SCALE)
    return total, last, float(record_cursors(grid, even, phase, UI).sum())


def static_run(codes, folder, standin, name="static", nodesets=""):
    """Ladder taps (op), ADC-input offset and common mode, and the noise gain."""
    body = (transmitter_lines([0], "txp", "txn") + "Xch  txp txn rxp padn  channel\n"
            + "Vinj  rxp padp  dc 0 ac 1\n"
            + supplies(["afe", "s0", "s1"]) + afe_line(codes, "vdd_afe")
            + slices_lines([TRIM_START] * TRIMS))
    taps = "\n".join(f"let tap{k} = v(refp{k})-v(refn{k})" for k in range(7))
    prints = " ".join(f"tap{k}" for k in range(7))
    control = ("op\n"
               f"{taps}\n"
               "let adc_offset = v(adp)-v(adn)\n"
               "let adc_common = (v(adp)+v(adn))/2\n"
               "let ladder_mid = (v(refp3)+v(refn3))/2\n"
               f"print {prints} adc_offset adc_common ladder_mid\n"
               f"wrdata {name}_op.txt all\n"
               "ac dec 20 10e6 20e9\n"
               "let gain = mag((v(adp)-v(adn))/(v(padp)-v(padn)))\n"
               f"wrdata {name}_gain.txt gain")
    (folder / f"{name}_op.txt").unlink(missing_ok=True)
    log = spice.run(deck("lane model: taps, offset and gain", body + nodesets, control, standin),
                    folder, name)

    # ngspice has no noise analysis under KLU, and under the sparse solver the
    # operating point at the start codes took 28 s of gmin and source stepping.
    # Started from the first deck's operating point, it converges at once.
    control = (".options sparse\n"
               "noise v(adp,adn) Vinj dec 20 10e6 20e9\n"
               "setplot noise1\n"
               f"wrdata {name}_noise.txt onoise_spectrum")
    spice.run(deck("lane model: noise", body + nodeset_lines(folder / f"{name}_op.txt"),
                   control, standin), folder, f"{name}_noise")
    names = [f"tap{k}" for k in range(7)] + ["adc_offset", "adc_common", "ladder_mid"]
    values = spice.require(spice.measures(log), names, name)
    gain = load(folder / f"{name}_gain.txt", 2)
    noise = load(folder / f"{name}_noise.txt", 2)
    return {"taps": np.array(values[:7]), "offset": values[7], "common": values[8],
            "ladder_mid": values[9],
            "noise_gain": noise_gain(gain[:, 0], gain[:, 1], noise[:, 0], noise[:, 1])}


def nodeset_lines(path):
    """A .nodeset line for every node voltage of an operating point's wrdata file.

    Branch currents and device-internal nodes, whose names hold '#', are left out.
    """
    if not Path(path).exists():
        raise BenchError(f"missing operating point {path}")
    lines = Path(path).read_text().splitlines()
    if len(lines) != 2 or len(lines[0].split()) != len(lines[1].split()):
        raise BenchError(f"{path}: expected one row of values under their names")
    try:
        values = [float(value) for value in lines[1].split()]
    except ValueError:
        raise BenchError(f"{path}: a value is not a number") from None
    nodes = [f".nodeset v({node})={value:.9g}"
             for node, value in zip(lines[0].split(), values) if "#" not in node]
    if not nodes:
        raise BenchError(f"{path}: no node voltages")
    return "\n".join(nodes) + "\n"


def offset_run(codes, folder, standin, nodesets=""):
    """ADC-input offset (V) at the operating point, zero_en high."""
    body = (transmitter_lines([0], "txp", "txn") + "Xch  txp txn padp padn  channel\n"
            + supplies(["afe", "s0", "s1"]) + afe_line(codes, "vdd_afe", zero="hi")
            + slices_lines([TRIM_START] * TRIMS) + nodesets)
    name = f"offset_os{codes['offset']}"
    control = "op\nlet adc_offset = v(adp)-v(adn)\nprint adc_offset"
    log = spice.run(deck("lane model: offset DAC", body, control, standin), folder, name)
    return spice.require(spice.measures(log), ["adc_offset"], name)[0]


def noise_gain(gain_freq, gain, noise_freq, density):
    """ADC-input noise over the same noise referred to the pads.

    sqrt(integral of S_out) / sqrt(integral of S_out / |H|^2), H the pad-to-ADC
    gain interpolated onto the noise sweep, over the simulated band.
    """
    if noise_freq[0] < gain_freq[0] * 0.99 or noise_freq[-1] > gain_freq[-1] * 1.01:
        raise BenchError("noise sweep runs outside the ac sweep")
    if np.any(gain <= 0) or np.any(density < 0):
        raise BenchError("noise gain: a gain of zero or a negative density")
    gain_at = np.exp(np.interp(np.log(noise_freq), np.log(gain_freq), np.log(gain)))
    power = density ** 2
    output = np.trapezoid(power, noise_freq)
    referred = np.trapezoid(power / gain_at ** 2, noise_freq)
    return float(np.sqrt(output / referred))


def shared_comparator(folder, common_mode, taps, standin):
    """The plant's comparators from one mismatch-free comparator.

    The transfer over the 64 trim codes is code 0 plus the steps of the set
    bits, each bit measured alone (the ADC bench's corner transfer). The
    thresholds at TRIM_START are interpolated between the simulated outer
    taps and the transfer at TRIM_START. All 14 comparators share both.
    """
    if standin:
        raise BenchError("the comparator transfer needs the transistor comparator")
    try:
        transfer = adc.corner_transfer(folder / "transfer", spice.current_corner())
    except adc.BenchError as error:
        raise BenchError(f"comparator transfer: {error}") from None
    outer = (float(taps[0]), float(taps[6]))
    probes = [comparator.Probe(f"tap{k}", TRIM_START, common_mode, outer[i])
              for i, k in enumerate((0, 6))]
    spans = [(NOMINAL_GAIN * reference + transfer[TRIM_START] - adc.TRANSFER_SPAN,
              NOMINAL_GAIN * reference + transfer[TRIM_START] + adc.TRANSFER_SPAN)
             for reference in outer]
    try:
        found = comparator.thresholds(folder, probes, None, adc.TRANSFER_ROUNDS, "taps", spans)
    except comparator.BenchError as error:
        raise BenchError(f"comparator thresholds: {error}") from None
    references = np.array([outer[0], 0.0, outer[1]])
    if not np.all(np.diff(references) > 0):
        raise BenchError(f"ladder taps out of order: {outer}")
    thresholds = np.interp(taps, references, [found[0], transfer[TRIM_START], found[1]])
    return {"taps":          [float(value) for value in taps],
            "thresholds":    [float(value) for value in np.tile(thresholds, 2)],
            "code":          TRIM_START,
            "transfer":      [float(value) for value in transfer],
            "mission_error": [0.0] * TRIMS}


def clock_path(folder, standin):
    """Bench clock edge to decision instant, from the ADC bench's timing function."""
    if standin == "all" or (standin and {"adc_cmp", "clk_buf"} & standin):
        return STANDIN_CLOCK_PATH
    return adc_timing.clock_path_delay(folder, rounds=CLOCK_ROUNDS)


def checked_slice_delays(values):
    """Decision instants of slice 0 and slice 1 against the lane's phase, s."""
    values = [float(value) for value in values]
    if len(values) != 2 or not all(np.isfinite(value) and abs(value) < UI for value in values):
        raise BenchError(f"slice delays {values}: expected two values within one UI")
    return values


# ------------------------------------------------------------------------------
# The plant and the logic's training
# ------------------------------------------------------------------------------

def cursor_arrays(pulse, phase, slice_delay):
    """Each cursor array as one list that both slices share, or one list a slice."""
    first, second = pulse.slice_cursors(phase, slice_delay)
    if first is second:
        return {name: first[name].tolist() for name in ARRAYS}, first["index"].tolist()
    return {name: [first[name].tolist(), second[name].tolist()] for name in ARRAYS}, \
        first["index"].tolist()


def plant_dict(library, phase, impairments, offset_step, comparators, source,
               slice_delay=NO_DELAY):
    """The lane as the logic sees it, in the plant format of the loop bench.

    Slice s's cursors are sampled at phase + slice_delay[s].
    """
    base, index = cursor_arrays(library.base, phase, slice_delay)
    per_pk, index_pk = cursor_arrays(library.per_pk, phase, slice_delay)
    per_lf, index_lf = cursor_arrays(library.per_lf, phase, slice_delay)
    if not index == index_pk == index_lf:
        raise BenchError("pulse steps and base lie on different cursor spans")
    return {
        "format":        PLANT_FORMAT,
        "source":        source,
        "ui_s":          UI,
        "phase_s":       float(phase),
        "slice_delay_s": [float(value) for value in slice_delay],
        "noise_v":       float(impairments.noise),
        "jitter_s":      float(impairments.jitter),
        "cursors":       dict(pk_gain=library.codes[0], lf_gain=library.codes[1], index=index,
                              per_pk_gain=per_pk, per_lf_gain=per_lf, **base),
        "offset":        {"volts": float(library.base.offset), "offset_code": START["offset"],
                          "lf_gain": library.codes[1], "per_offset_code": float(offset_step),
                          "per_lf_gain": float(library.per_lf.offset)},
        "comparators":   comparators,
    }


def trimmed_thresholds(plant, trims):
    """Mission thresholds (V) of both slices at the trained trims, 2 x 7."""
    comparators = plant["comparators"]
    transfer = np.asarray(comparators["transfer"])
    if transfer.ndim == 1:
        transfer = np.tile(transfer, (TRIMS, 1))
    rows = np.arange(TRIMS)
    base = np.asarray(comparators["thresholds"]) + np.asarray(comparators["mission_error"])
    values = (base + transfer[rows, np.asarray(trims)]
              - transfer[rows, comparators["code"]])
    return values.reshape(2, 7)


def train_logic(plant, folder, seed):
    """The logic trained from reset around the plant; its codes and word count."""
    try:
        result = rtl_loop.train(plant, folder, seed=seed)
    except rtl_loop.LoopError as error:
        raise BenchError(f"training: {error}") from None
    if result.status["state"] != "run":
        flags = ", ".join(name for name in ("trim_fail", "offset_fail", "adapt_fail")
                          if result.status.get(name))
        raise BenchError(f"the logic's training ended in {result.status['state']} ({flags}) "
                         f"after {result.words} words")
    codes = dict(result.codes)
    if codes.get("lf_corner") != START["lf_corner"]:
        raise BenchError(f"the logic runs lf_corner {codes.get('lf_corner')}, the pulses "
                         f"were simulated at {START['lf_corner']}")
    if len(codes.get("trim", [])) != TRIMS:
        raise BenchError("the logic's result holds no 14 trim codes")
    return codes, result


def taps_of(codes):
    return (codes["ffe_pre"], codes["ffe_post"], codes["dfe_tap"])


def at_offset_code(pulse, code, offset_step):
    """A pulse simulated at the start's offset code, moved to another code."""
    offset = pulse.offset + (code - START["offset"]) * offset_step
    return Pulse(pulse.time, pulse.rise, pulse.fall, offset, pulse.ui, pulse.remainder)


# ------------------------------------------------------------------------------
# Model stage
# ------------------------------------------------------------------------------

def model_stage(folder, standin, mismatch_seed, long=True, plant_path=None, record_rule=True):
    """The model's figures at the corner, and the state that the lane stage takes on.

    With a mismatch seed, the ADC bench's rig characterises the seed's 14
    comparators and each slice's clock delay against the rig without the draw;
    every plant, eye, budget and long run then samples each slice at its own
    instant. Without one, both slices sample on the measured clock path.
    """
    corner = spice.current_corner()
    start = dict(START)
    pk_codes = dict(start, pk_gain=PK_ANCHOR)
    lf_codes = dict(start, lf_gain=LF_ANCHOR)

    # Operating point, thresholds, offset DAC and clock path. The start
    # codes' operating point seeds every later run's own: at tt a pulse's
    # took 1.4 s from scratch and 0.3 s from it, and landed within 4 nV.
    static = static_run(start, folder, standin)
    nodesets = nodeset_lines(folder / "static_op.txt")
    offset_low = offset_run(start, folder, standin, nodesets)
    offset_high = offset_run(dict(start, offset=start["offset"] + OFFSET_PROBE), folder, standin,
                             nodesets)
    offset_step = (offset_high - offset_low) / OFFSET_PROBE
    delay = clock_path(folder, standin)
    slice_delay = list(NO_DELAY)
    if mismatch_seed is None:
        comparators = shared_comparator(folder, static["common"], static["taps"], standin)
    elif standin:
        raise BenchError("the comparators' characterisation needs the transistor ADC")
    else:
        try:
            found = adc.characterise(mismatch_seed, corner, folder / "adc")
            comparators = adc.plant_comparators(found)
        except (adc.BenchError, mismatch.MismatchError) as error:
            raise BenchError(f"comparators: {error}") from None
        slice_delay = checked_slice_delays(found["slice_delays"])
        characterisation = {"adc_cycles": found["cycles"], "adc_cpu_s": found["cpu_s"]}

    # record rule on the tenth-amplitude pulses, then pulses at the start codes
    # and one step along each gain axis
    small = {}
    if record_rule:
        try:
            small_sum, small_last, small_even = record_check(start, folder, standin, nodesets)
        except (RecordTooShort, TailRefused) as error:
            raise BenchError(f"tenth-amplitude pulse: {error}") from None
        small = {"small_sum_mv": small_sum * 1e3, "small_last_uv": small_last * 1e6,
                 "small_even_mv": small_even * 1e3}
    base, pk_pulse, lf_pulse = simulate_pulses([start, pk_codes, lf_codes], folder, standin,
                                               nodesets)
    library = AffinePulses.from_anchors((start["pk_gain"], start["lf_gain"]), base,
                                        (PK_ANCHOR, start["lf_gain"]), pk_pulse,
                                        (start["pk_gain"], LF_ANCHOR), lf_pulse)
    impairments = Impairments(PAD_NOISE * static["noise_gain"], JITTER)
    source = (f"model stage at {corner['name']}, schematic block simulations, "
              + ("no mismatch" if mismatch_seed is None else f"mismatch seed {mismatch_seed}"))

    # Train at the main cursor, simulate the trained codes, sweep the phase and
    # train again there from reset. Each pass is judged with the noise gain at
    # its own codes, and the pass with the larger eye is kept.
    phase = base.main_cursor_time()
    simulated = {(start["pk_gain"], start["lf_gain"]): base}
    noise = {(start["pk_gain"], start["lf_gain"]): static["noise_gain"]}
    passes = []
    interpolation_error = 0.0
    for seed in (SEED, SEED + 1):
        plant = plant_dict(library, phase, impairments, offset_step, comparators, source,
                           slice_delay)
        if plant_path and not passes:
            # kept even when the training below fails, for the logic bench
            save_plant(plant, plant_path, corner["name"])
        codes, result = train_logic(plant, folder / f"train{seed}", seed)
        key = (codes["pk_gain"], codes["lf_gain"])
        trained = dict(start, pk_gain=key[0], lf_gain=key[1])
        if key not in simulated:
            estimate = library(*key)
            simulated[key], = simulate_pulses([trained], folder, standin, nodesets)
            interpolation_error = max(interpolation_error, float(np.abs(
                simulated[key].rise - estimate.rise).max()))
        if key not in noise:
            noise[key] = static_run(trained, folder, standin, name=f"static_{code_tag(trained)}",
                                    nodesets=nodesets)["noise_gain"]
        library = library.rebased(key, simulated[key])
        impairments = Impairments(PAD_NOISE * noise[key], JITTER)
        pulse = at_offset_code(simulated[key], codes["offset"], offset_step)
        rows = trimmed_thresholds(plant, codes["trim"])
        phases, eyes, margins, best, width = phase_sweep(pulse, rows, impairments, taps_of(codes),
                                                         slice_delay=slice_delay)
        passes.append({"codes": codes, "result": result, "plant": plant, "pulse": pulse,
                       "rows": rows, "impairments": impairments, "phase": float(phases[best]),
                       "eye": float(eyes[best]), "margin": float(margins[best]), "width": width})
        phase = float(phases[best])
    chosen = max(passes, key=lambda entry: (entry["eye"], entry["margin"]))
    codes, pulse, rows = chosen["codes"], chosen["pulse"], chosen["rows"]
    phase, impairments = chosen["phase"], chosen["impairments"]
    budget = levels(pulse, phase, rows, impairments, taps_of(codes), static["taps"], slice_delay)
    record_only = levels(pulse.without_remainder(), phase, rows, impairments, taps_of(codes),
                         static["taps"], slice_delay)
    full_sum = float(np.sum(pulse.cursors(phase)["one"] - pulse.cursors(phase)["zero"]))

    figures = {
        "eye_lsb":        chosen["eye"],
        "margin_ui":      chosen["width"] / UI,
        "train_words":    max(entry["result"].train_words for entry in passes),
        "phase_ps":       phase * 1e12,
        "clock_path_ps":  delay * 1e12,
        "slice_delay0_ps": slice_delay[0] * 1e12,
        "slice_delay1_ps": slice_delay[1] * 1e12,
        "noise_gain":     impairments.noise / PAD_NOISE,
        "noise_mv":       impairments.noise * 1e3,
        "level_mv":       budget["level"] * 1e3,
        "isi_mv":         budget["isi"] * 1e3,
        "isi_record_mv":  record_only["isi"] * 1e3,
        "tail_past12_mv": budget["slow_tail"] * 1e3,
        "tail_tau_ui":    max(term.tau for term in pulse.remainder) / UI,
        "cursor2_mv":     budget["cursor2"] * 1e3,
        "tail_mv":        budget["tail"] * 1e3,
        "offset_mv":      pulse.offset * 1e3,
        "offset_step_mv": offset_step * 1e3,
        "common_mode_v":  static["common"],
        "ladder_mid_v":   static["ladder_mid"],
        "trim_error_mv":  float(np.abs(rows - static["taps"]).max() * 1e3),
        "compression_mv": full_sum * 1e3,
        "interpolation_mv": interpolation_error * 1e3,
        "pk_gain":        codes["pk_gain"],
        "lf_corner":      codes["lf_corner"],
        "lf_gain":        codes["lf_gain"],
        "offset_code":    codes["offset"],
        "level":          codes["level"],
        "dfe_tap":        codes["dfe_tap"],
        "ffe_pre":        codes["ffe_pre"],
        "ffe_post":       codes["ffe_post"],
        "trim_low":       min(codes["trim"]),
        "trim_high":      max(codes["trim"]),
        "pulses_simulated": len(simulated),
    }
    figures.update(small)
    if mismatch_seed is not None:
        figures["mismatch_seed"] = mismatch_seed
        figures.update(characterisation)
    for index, entry in enumerate(passes, 1):
        figures[f"pass{index}_eye_lsb"] = entry["eye"]
        figures[f"pass{index}_train_words"] = entry["result"].train_words
    if long:
        errors, compared = long_run(pulse, phase, rows, impairments, taps_of(codes),
                                    LONG_BITS, SEED, slice_delay)
        figures["long_errors"] = errors
        figures["long_bits"] = compared
    if plant_path:
        save_plant(chosen["plant"], plant_path, corner["name"])
    (folder / "training.json").write_text(json.dumps(
        {"corner": corner["name"], "codes": codes, "trace": chosen["result"].trace}))
    state = {"codes": codes, "pulse": pulse, "phase": phase, "delay": delay,
             "slice_delay": slice_delay, "rows": rows,
             "adc_include": (None if mismatch_seed is None else
                             folder / "adc" / mismatch.INCLUDE_NAME.format(seed=mismatch_seed)),
             "cpu": spice.cpu_seconds()}
    return figures, state


def save_plant(plant, path, corner_name):
    """A corner's plant as a test input of the logic bench."""
    plant = dict(plant, source=f"{plant['source']}; written by python3 -m benches.lane "
                               f"--stage model --save-plant at {corner_name}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(plant, indent=1) + "\n")


# ------------------------------------------------------------------------------
# Lane stage
# ------------------------------------------------------------------------------

def lane_bits():
    return prbs7(PREAMBLE + PERIOD + TRAILER)


def lane_run(state, folder, standin):
    """The whole transistor lane over the PRBS7 run; returns its waveforms."""
    bits = lane_bits()
    phase, delay = state["phase"], state["delay"]

    # Bench edges (source 50 % points) lead the decisions by the clock-path
    # delay. ck0 samples the even bits, ck180 the odd ones.
    first_edge = TX_DELAY + phase - delay
    if first_edge < CLOCK_EDGE:
        raise BenchError("the first clock edge falls before the start of the run")
    period = 2 * UI
    clocks = []
    for name, shift in (("ck0", 0.0), ("ck180", UI)):
        start = first_edge + shift - CLOCK_EDGE / 2
        clocks.append(f"V{name}  {name}_src 0  PULSE(0 {{vdd}} {start:.6g} {CLOCK_EDGE:g} "
                      f"{CLOCK_EDGE:g} {UI - CLOCK_EDGE:.6g} {period:.6g})\n"
                      f"R{name}  {name}_src {name}  {CLOCK_R}\n")
    stop = TX_DELAY + phase + len(bits) * UI + 2 * UI
    body = (transmitter_lines(bits, "txp", "txn") + "Xch  txp txn padp padn  channel\n"
            + "".join(clocks)
            + supplies(["afe", "s0", "s1", "c0", "c1", "load"])
            + afe_line(state["codes"], "vdd_afe")
            + "Xc0  ck0 ckc0 ckd0 vdd_c0 0  clk_buf\n"
            + "Xc1  ck180 ckc1 ckd1 vdd_c1 0  clk_buf\n"
            # the deserialiser's clock and data pins, as the ADC bench loads them
            + "Xdes0  ckd0 vdd_load 0  bench_clock_load\n"
            + "Xdes1  ckd1 vdd_load 0  bench_clock_load\n"
            + "".join(f"Xl{name}{kind}{k}  {name}_{kind}{k} vdd_load 0  bench_gate_load\n"
                      for name in ("s0", "s1") for kind in ("q", "qb") for k in range(7))
            + slices_lines(state["codes"]["trim"], ("ckc0", "ckc1"))
            # Looser absolute tolerances than ngspice's defaults save a tenth of
            # the Newton iterations. At tt every captured code stayed and the ADC
            # input at the decisions moved by 0.012 mV.
            + ".option vntol=1e-5 abstol=1e-10\n")
    supplies_measured = ("afe", "s0", "s1", "c0", "c1")
    outputs = (["v(adp)-v(adn)"]
               + [f"v(s0_q{k})" for k in range(7)] + [f"v(s1_q{k})" for k in range(7)]
               + [f"i(V{name})" for name in supplies_measured]
               + ["v(ckc0)", "v(ckc1)", "v(ckd0)", "v(ckd1)"]
               + [f"v(s0_qb{k})" for k in range(7)] + [f"v(s1_qb{k})" for k in range(7)])
    controls = [f"tran {step:g} {stop:g} 0 {step:g}\nwrdata lane.txt {' '.join(outputs)}"
                for step in LANE_STEPS]
    step = run_with_retry(lambda control: deck("lane: PRBS7 through the transistor lane", body,
                                               control, standin),
                          controls, folder, "lane")
    data = load(folder / "lane.txt", 1 + len(outputs))
    return {"step":   LANE_STEPS[step],
            "time":   data[:, 0],
            "adc":    data[:, 1],
            "q0":     data[:, 2:9],
            "q1":     data[:, 9:16],
            "supply": {name: -data[:, 16 + i] for i, name in enumerate(supplies_measured)},
            "ckc0":   data[:, 21],
            "ckc1":   data[:, 22],
            "ckd0":   data[:, 23],
            "ckd1":   data[:, 24],
            "qb0":    data[:, 25:32],
            "qb1":    data[:, 32:39],
            "bits":   bits}


def capture(waves, instants, first, vdd):
    """Slice outputs of bits first on, each read at its own instant."""
    if instants[-1] > waves["time"][-1]:
        raise BenchError("the run ends before the last retiming instant")
    samples = []
    for n, instant in enumerate(instants, first):
        slice_q = waves["q0"] if n % 2 == 0 else waves["q1"]
        levels_now = np.array([np.interp(instant, waves["time"], slice_q[:, k]) for k in range(7)])
        if np.any(np.abs(levels_now - vdd / 2) < 0.2 * vdd):
            raise BenchError(f"bit {n}: a slice output is between levels at its retiming instant")
        samples.append((levels_now > vdd / 2).astype(np.uint8))
    return np.array(samples)


def run_harness(capture_path, codes):
    if not HARNESS.exists():
        raise BenchError(f"{HARNESS} is not built (make rtl-harness)")
    result = subprocess.run([str(HARNESS), "--capture", str(capture_path),
                             "--ffe-pre", str(codes["ffe_pre"]), "--ffe-post", str(codes["ffe_post"]),
                             "--dfe-tap", str(codes["dfe_tap"])],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"lane harness failed: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            key, value = line.split(" = ", 1)
            values[key.strip()] = value.strip()
    for key in ("decisions", "prbs_errors", "prbs_bits", "prbs_lock"):
        if key not in values:
            raise BenchError(f"lane harness printed no {key}")
    return values


def comparator_draw_differences(lane_deck, adc_include):
    """Comparator devices whose offset in the lane deck is not the one the model trained on."""
    lane = {}
    for line in Path(lane_deck).read_text().splitlines():
        match = mismatch.ALTER_LINE.match(line.strip())
        if match and match.group(1).startswith(("n.xs0.", "n.xs1.")):
            lane[match.group(1)] = float(match.group(2))
    trained = {key: value for key, value in mismatch.read_include(adc_include).items()
               if key.startswith(("n.xs0.", "n.xs1."))}
    if not lane:
        raise BenchError(f"{Path(lane_deck).name} carries no comparator mismatch")
    keys = set(lane) | set(trained)
    return len(keys), sum(1 for key in keys if lane.get(key) != trained.get(key))


def lane_stage(folder, standin, state, setup):
    vdd = spice.current_corner()["vdd"]
    waves = lane_run(state, folder, standin)
    checked, differing = (0, 0) if state["adc_include"] is None else \
        comparator_draw_differences(folder / "lane.sp", state["adc_include"])
    if differing:
        raise BenchError(f"{differing} of {checked} comparator devices carry other offsets in "
                         "the lane than in the model's characterisation")
    bits = waves["bits"]

    # retiming slack, from the first settled bit on, slice n % 2 deciding bit n
    # at its own instant
    skip = CAPTURE_SKIP
    sent = np.arange(len(bits))
    decisions = (TX_DELAY + state["phase"] + sent * UI
                 + np.asarray(state["slice_delay"])[sent % 2])
    timing = retiming.retiming(waves, decisions, state["rows"], setup, vdd, UI, first=skip)
    slack = timing.figures()
    if slack["retiming_slack_ps"] < 0:
        report(dict(slack, lane_cpu_s=spice.cpu_seconds() - state["cpu"]))
        raise BenchError(f"retiming slack {slack['retiming_slack_ps']:.1f} ps is below zero: a "
                         "slice output settles after its retiming edge less the setup time")

    # capture file from the first settled bit, an even number of samples
    samples = capture(waves, timing.capture, skip, vdd)
    count = (len(bits) - skip) // 2 * 2
    kept = samples[:count]
    capture_path = folder / "lane_capture.txt"
    write_capture(capture_path, kept[0::2], kept[1::2],
                  comments=[f"lane bench, bits {skip} to {skip + count - 1} of a PRBS7 run",
                            f"ffe_pre {state['codes']['ffe_pre']} ffe_post {state['codes']['ffe_post']} "
                            f"dfe_tap {state['codes']['dfe_tap']}"])
    harness = run_harness(capture_path, state["codes"])

    # bench comparison over the PRBS7 period
    window = (PREAMBLE - skip, PREAMBLE - skip + PERIOD)
    lag, errors, compared = align(bits[skip:skip + count], harness["decisions"], window, max_lag=48)

    # eye at the ADC input, transistors against the model on the same pattern
    pattern = np.arange(PREAMBLE, PREAMBLE + PERIOD)
    decide = decisions[pattern]
    lane_voltage = np.interp(decide, waves["time"], waves["adc"])
    lane_eye = adc_eye_height(lane_voltage, bits[pattern], bits[pattern - 1])
    # The transmitter holds the first bit's level from the operating point on,
    # so the model sees that bit repeated before the run. Bit n is sample
    # n + lead of the history, so an odd lead swaps the slices' parity.
    cursors = state["pulse"].slice_cursors(state["phase"], state["slice_delay"])
    lead = int(cursors[0]["index"][-1])
    history = np.concatenate([np.full(lead, bits[0]), bits])
    cursors = cursors if lead % 2 == 0 else cursors[::-1]
    samples_n, model_voltage, _ = sample_voltages(history, cursors, state["pulse"].offset)
    if pattern[0] + lead < samples_n[0] or pattern[-1] + lead > samples_n[-1]:
        raise BenchError("the lane's bits do not cover the model pulse")
    model_at = np.interp(pattern + lead, samples_n, model_voltage)
    model_eye = adc_eye_height(model_at, bits[pattern], bits[pattern - 1])

    # supply energy over the PRBS period
    start, stop = decide[0], decide[-1] + UI
    currents = {name: (waves["time"], current) for name, current in waves["supply"].items()}
    energy, powers = energy_per_bit(currents, vdd, BIT_RATE, start, stop, extra_current=IREF)

    figures = {
        "errors":         max(errors, int(harness["prbs_errors"])),
        "bits":           compared,
        "bench_errors":   errors,
        "prbs_errors":    int(harness["prbs_errors"]),
        "prbs_bits":      int(harness["prbs_bits"]),
        "prbs_lock":      int(harness["prbs_lock"]),
        "lag_bits":       lag,
        "bits_simulated": len(bits),
        "lane_step_ps":   waves["step"] * 1e12,
        "eye_lane_mv":    lane_eye * 1e3,
        "eye_model_mv":   model_eye * 1e3,
        "energy_pj_bit":  energy * 1e12,
    }
    figures.update(slack)
    if checked:
        figures["comparator_devices_checked"] = checked
        figures["comparator_devices_differing"] = differing
    for name, power in powers.items():
        figures[f"power_{name}_mw"] = power * 1e3

    # a closed transistor eye leaves the agreement without a reference
    if lane_eye > 0:
        figures["eye_err_pct"] = abs(model_eye - lane_eye) / lane_eye * 100
    np.savez_compressed(folder / "lane_adc.npz", time=waves["time"], adc=waves["adc"],
                        phase=state["phase"], tx_delay=TX_DELAY, ui=UI,
                        window=np.array([decide[0] - UI, decide[-1] + UI]))
    return figures


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="model and lane benches")
    parser.add_argument("--stage", choices=["model", "lane"], required=True)
    parser.add_argument("--standin", nargs="?", const="all", default=None,
                        help="stand-ins for every cell, or for a comma-separated list")
    parser.add_argument("--save-plant", metavar="FILE",
                        help="also write the corner's plant for the logic bench")
    parser.add_argument("--mismatch", nargs="?", type=int, const=LANE_SEED, default=None,
                        metavar="SEED", help="the seed's mismatch on every device, with the "
                        "14 comparators characterised on the ADC bench's rig")
    parser.add_argument("--skip-long-run", action="store_true",
                        help="model stage without the long run, for the eye and training rows")
    args = parser.parse_args()
    standin = args.standin
    if standin not in (None, "all"):
        standin = set(standin.split(","))
        unknown = standin - set(CELLS)
        if unknown:
            parser.error(f"no stand-in for {', '.join(sorted(unknown))}")

    corner = spice.current_corner()
    folder = spice.work_dir(f"lane_{args.stage}_{corner['name']}" + ("_standin" if standin else ""))
    try:
        # the flip-flop's Liberty first, so that a missing file stops the lane at once
        setup = retiming.flip_flop_setup(corner["process"]) if args.stage == "lane" else None
        if args.mismatch is not None and not standin:
            MISMATCH["include"] = mismatch.lane_include(args.mismatch, folder)
        # The lane bench leaves the record rule to the model bench, which
        # judges it on the same cells, and compares its model with the
        # transistors directly.
        figures, state = model_stage(folder, standin, args.mismatch,
                                     long=args.stage == "model" and not args.skip_long_run,
                                     plant_path=args.save_plant,
                                     record_rule=args.stage == "model")
        figures["model_cpu_s"] = spice.cpu_seconds()
        report(figures)
        if args.stage == "lane":
            figures = lane_stage(folder, standin, state, setup)
            figures["lane_cpu_s"] = spice.cpu_seconds() - state["cpu"]
            report(figures)
            if figures["prbs_lock"] != 1 or figures["prbs_bits"] < PERIOD:
                raise BenchError(f"the logic's PRBS checker (lock {figures['prbs_lock']}) checked "
                                 f"{figures['prbs_bits']} bits, fewer than one period")
            if "eye_err_pct" not in figures:
                raise BenchError("the transistor eye at the ADC input is closed: no eye_err_pct")
    except (spice.SimulationError, adc_timing.TimingError, BenchError, mismatch.MismatchError,
            retiming.RetimingError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        return 1
    return 0


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()


if __name__ == "__main__":
    sys.exit(main())
