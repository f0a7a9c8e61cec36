# ==============================================================================
# lane.py : model and transistor lane benches
# ==============================================================================
# Run from the project root as python3 -m benches.lane --stage model|lane
# [--standin [CELL,...]].

import argparse
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import adc_timing, ctle, spice
from channel.netlist import channel_text
from channel.transmitter import UI, transmitter_lines
from model.bits import align, write_capture
from model.energy import energy_per_bit
from model.eye import adc_eye_height
from model.link import NOMINAL_THRESHOLDS, Impairments, levels, long_run, phase_sweep
from model.prbs import prbs7
from model.pulse import Pulse, sample_voltages
from model.train import Codes, Schedule, train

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
SEED         = 1
LONG_BITS    = 1_000_000
JOBS         = 2            # ngspice runs at once, one thread each
LF_ANCHOR    = 4            # simulated lf_gain codes lie this far from the start
CLOCK_ROUNDS = 3            # bracket rounds of the clock-path search, 0.4 ps

# Pulse runs: bits before the pulsed bit and after it
PULSE_LEAD   = 4
PULSE_TAIL   = 36
TIME_STEP    = 1e-12        # record step of the pulses

# Largest time steps of the pulse and lane runs. A run that ngspice aborts for
# a time step too small is repeated once at the second value.
PULSE_STEPS  = (5e-12, 2e-12)
LANE_STEPS   = (3e-12, 1.5e-12)

# Lane run: settling preamble, one PRBS7 period, trailer for the logic's latency
PREAMBLE     = 32
PERIOD       = 127
TRAILER      = 17
CAPTURE_SKIP = 16           # first bits left out of the capture file
CLOCK_EDGE   = 15e-12
CLOCK_R      = 50

# First-lane codes: the front end's recommended peaking gain, low-pass corner,
# offset DAC and lf_gain (where training starts), and the trim nearest zero.
FIRST_LANE = {"pkg": ctle.PKG_CODE, "fc": ctle.FC_CODE, "os": ctle.OS_CODE,
              "lf_start": ctle.LFG_CODE, "trim": adc_timing.ZERO_CODE}

# The stand-in comparator samples about 7 ps after its bench clock edge, and the
# ADC bench's timing function serves the transistor cells only.
STANDIN_CLOCK_PATH = 7e-12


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


def afe_line(codes, supply):
    return (f"Xafe  padp padn adp adn {bus('refp')} {bus('refn')}\n"
            f"+ {code_nodes(codes['pkg'], 3)} {code_nodes(codes['fc'], 2)} "
            f"{code_nodes(codes['lfg'], 4)} {code_nodes(codes['os'], 6)}\n"
            f"+ 0 iref {supply} 0  rx_afe\n")


def slice_line(name, clock, supply, trim):
    trims = " ".join(code_nodes(trim, 6) for _ in range(7))
    return (f"X{name}  adp adn {bus('refp')} {bus('refn')} {clock}\n"
            f"+ {bus(name + '_q')} {bus(name + '_qb')}\n"
            f"+ {trims}\n"
            f"+ 0 {supply} 0  adc_slice\n")


def supplies(names):
    lines = ["Vhi   hi   0  {vdd}", "Vref  vref 0  {vdd}", f"Iref  vref iref {IREF:g}"]
    lines += [f"V{name}  vdd_{name} 0  {{vdd}}" for name in names]
    return "\n".join(lines) + "\n"


def deck(title, body, control, standin):
    # As in the ADC bench, a 1 G shunt on every node lets the cold operating
    # point converge.
    return "\n".join([title, spice.header_text(), library_text(standin), channel_text(),
                      adc_timing.support_text(), body, ".option rshunt=1e9",
                      ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
                      control, ".endc", ".end", ""])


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
            print(f"{name}: time step too small, repeated with {controls[index + 1].split()[1]} s",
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


# ------------------------------------------------------------------------------
# Block simulations for the model
# ------------------------------------------------------------------------------

def pulse_run(codes, polarity, folder, standin):
    """ADC-input response to one bit against its steady background.

    polarity 1 sends a single 1 in 0s, polarity 0 a single 0 in 1s. Both slices
    load the summer with their clocks held low (reset).
    """
    other = 1 - polarity
    bits = [other] * PULSE_LEAD + [polarity] + [other] * PULSE_TAIL
    start = TX_DELAY + PULSE_LEAD * UI
    stop = TX_DELAY + len(bits) * UI
    body = (transmitter_lines(bits, "txp", "txn") + "Xch  txp txn padp padn  channel\n"
            + supplies(["afe", "s0", "s1"]) + afe_line(codes, "vdd_afe")
            + slice_line("s0", "0", "vdd_s0", codes["trim"])
            + slice_line("s1", "0", "vdd_s1", codes["trim"]))
    name = f"pulse_lfg{codes['lfg']}_{'rise' if polarity else 'fall'}"
    controls = [f"tran {step:g} {stop:g} 0 {step:g}\nwrdata {name}.txt v(adp)-v(adn)"
                for step in PULSE_STEPS]
    run_with_retry(lambda control: deck(f"lane model: {name}", body, control, standin),
                   controls, folder, name)
    data = load(folder / f"{name}.txt", 2)
    time, voltage = data[:, 0], data[:, 1]

    # The channel blocks dc, so the background before the pulse is the steady one
    before = (time > start - 200e-12) & (time <= start)
    if not before.any():
        raise BenchError(f"{name}: no samples before the pulse")
    background = float(voltage[before].mean())
    grid = np.arange(0.0, stop - start, TIME_STEP)
    return grid, np.interp(start + grid, time, voltage) - background, background


class PulseLibrary:
    """Pulses by lf_gain code.

    Codes that were simulated are returned as they are. Any other code is
    interpolated linearly between the two nearest simulated codes (extrapolated
    beyond them), because the low-pass path's gain steps are equal units of
    current into the summer: at tt the interpolation is within 1.4 mV of a
    simulated pulse over seven codes.
    """

    def __init__(self, codes, folder, standin):
        self.codes = dict(codes)
        self.folder = folder
        self.standin = standin
        self.pulses = {}

    def simulate(self, lf_codes):
        wanted = sorted({code for code in lf_codes if code not in self.pulses})
        jobs = [(code, polarity) for code in wanted for polarity in (1, 0)]
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            results = list(pool.map(
                lambda job: pulse_run(dict(self.codes, lfg=job[0]), job[1], self.folder, self.standin),
                jobs))
        for code in wanted:
            grid, rise, background_rise = results[jobs.index((code, 1))]
            _, fall, background_fall = results[jobs.index((code, 0))]
            offset = 0.5 * (background_rise + background_fall)
            self.pulses[code] = Pulse(grid, rise, fall, offset, UI)

    def __call__(self, code):
        if code in self.pulses:
            return self.pulses[code]
        known = sorted(self.pulses)
        if len(known) < 2:
            raise BenchError("interpolation in lf_gain needs two simulated codes")
        below = [c for c in known if c < code]
        above = [c for c in known if c > code]
        if below and above:
            low, high = below[-1], above[0]
        elif above:
            low, high = above[0], above[1]
        else:
            low, high = below[-2], below[-1]
        weight = (code - low) / (high - low)
        a, b = self.pulses[low], self.pulses[high]
        blend = lambda x, y: (1 - weight) * x + weight * y
        return Pulse(a.time, blend(a.rise, b.rise), blend(a.fall, b.fall),
                     blend(a.offset, b.offset), UI)


def static_run(codes, folder, standin):
    """Ladder thresholds (op), ADC-input offset, and the front end's noise gain."""
    body = (transmitter_lines([0], "txp", "txn") + "Xch  txp txn rxp padn  channel\n"
            + "Vinj  rxp padp  dc 0 ac 1\n"
            + supplies(["afe", "s0", "s1"]) + afe_line(codes, "vdd_afe")
            + slice_line("s0", "0", "vdd_s0", codes["trim"])
            + slice_line("s1", "0", "vdd_s1", codes["trim"]))
    thresholds = "\n".join(f"let threshold{k} = v(refp{k})-v(refn{k})" for k in range(7))
    prints = " ".join(f"threshold{k}" for k in range(7))
    control = (".options sparse\n"
               "op\n"
               f"{thresholds}\n"
               "let adc_offset = v(adp)-v(adn)\n"
               "let adc_common = (v(adp)+v(adn))/2\n"
               "let ladder_mid = (v(refp3)+v(refn3))/2\n"
               f"print {prints} adc_offset adc_common ladder_mid\n"
               "ac dec 20 10e6 20e9\n"
               "let gain = mag((v(adp)-v(adn))/(v(padp)-v(padn)))\n"
               "wrdata gain.txt gain\n"
               "noise v(adp,adn) Vinj dec 20 10e6 20e9\n"
               "setplot noise1\n"
               "wrdata noise.txt onoise_spectrum")
    log = spice.run(deck("lane model: thresholds and noise gain", body, control, standin),
                    folder, "static")
    names = [f"threshold{k}" for k in range(7)] + ["adc_offset", "adc_common", "ladder_mid"]
    values = spice.require(spice.measures(log), names, "static")
    gain = load(folder / "gain.txt", 2)
    noise = load(folder / "noise.txt", 2)
    return {"thresholds": np.array(values[:7]), "offset": values[7], "common": values[8],
            "ladder_mid": values[9],
            "noise_gain": noise_gain(gain[:, 0], gain[:, 1], noise[:, 0], noise[:, 1])}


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


def clock_path(folder, standin):
    """Bench clock edge to decision instant, from the ADC bench's timing function."""
    if standin == "all" or (standin and {"adc_cmp", "clk_buf"} & standin):
        return STANDIN_CLOCK_PATH
    return adc_timing.clock_path_delay(folder, rounds=CLOCK_ROUNDS)


# ------------------------------------------------------------------------------
# Model stage
# ------------------------------------------------------------------------------

def model_stage(folder, standin, long=True):
    codes = {key: FIRST_LANE[key] for key in ("pkg", "fc", "os", "trim")}
    static = static_run(dict(codes, lfg=FIRST_LANE["lf_start"]), folder, standin)
    delay = clock_path(folder, standin)
    impairments = Impairments(PAD_NOISE * static["noise_gain"], JITTER)
    thresholds = static["thresholds"]

    # two lf_gain codes four steps either side of the start, clipped to the range
    library = PulseLibrary(codes, folder, standin)
    start = FIRST_LANE["lf_start"]
    anchors = [max(start - LF_ANCHOR, 0), min(start + LF_ANCHOR, 15)]
    if anchors[0] == 0:
        anchors[1] = 2 * LF_ANCHOR
    if anchors[1] == 15:
        anchors[0] = 15 - 2 * LF_ANCHOR
    library.simulate(anchors)

    # Train at the main cursor, sweep the phase, train again there. The second
    # pass can lose its way when no phase is open, so the pass with the larger
    # eye (then margin) is kept.
    phase = library(start).main_cursor_time()
    passes = []
    for seed in (SEED, SEED + 1):
        start_codes = passes[-1][0] if passes else Codes(lf_gain=start)
        trained, errors = train(library, phase, thresholds, impairments, start_codes,
                                Schedule(), seed)
        phases, eyes, margins, best, _ = phase_sweep(library(trained.lf_gain), thresholds,
                                                     impairments, trained.taps())
        passes.append((trained, errors, (eyes[best], margins[best])))
        phase = float(phases[best])
    trained, train_errors, _ = max(passes, key=lambda entry: entry[2])

    # the trained code itself is simulated for the eye, the noise gain and the lane
    library.simulate([trained.lf_gain])
    pulse = library(trained.lf_gain)
    if trained.lf_gain != start:
        static = static_run(dict(codes, lfg=trained.lf_gain), folder, standin)
        impairments = Impairments(PAD_NOISE * static["noise_gain"], JITTER)
    phases, eyes, _, best, width = phase_sweep(pulse, thresholds, impairments, trained.taps())
    phase = float(phases[best])
    budget = levels(pulse, phase, thresholds, impairments)

    figures = {
        "eye_lsb":        float(eyes[best]),
        "margin_ui":      width / UI,
        "phase_ps":       phase * 1e12,
        "clock_path_ps":  delay * 1e12,
        "noise_gain":     static["noise_gain"],
        "noise_mv":       impairments.noise * 1e3,
        "level_mv":       budget["level"] * 1e3,
        "isi_mv":         budget["isi"] * 1e3,
        "tail_mv":        budget["tail"] * 1e3,
        "offset_mv":      pulse.offset * 1e3,
        "common_mode_v":  static["common"],
        "ladder_mid_v":   static["ladder_mid"],
        "threshold_error_mv": float(np.abs(thresholds - NOMINAL_THRESHOLDS).max() * 1e3),
        "lf_gain":        trained.lf_gain,
        "dfe_tap":        trained.dfe_tap,
        "ffe_pre":        trained.ffe_pre,
        "ffe_post":       trained.ffe_post,
        "train_errors":   train_errors,
        "lf_codes_simulated": len(library.pulses),
    }
    if long:
        errors, compared = long_run(pulse, phase, thresholds, impairments, trained.taps(),
                                    LONG_BITS, SEED)
        figures["long_errors"] = errors
        figures["long_bits"] = compared
    state = {"codes": dict(codes, lfg=trained.lf_gain), "trained": trained, "pulse": pulse,
             "phase": phase, "delay": delay, "thresholds": thresholds, "cpu": cpu_seconds()}
    return figures, state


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
            + slice_line("s0", "ckc0", "vdd_s0", state["codes"]["trim"])
            + slice_line("s1", "ckc1", "vdd_s1", state["codes"]["trim"]))
    supplies_measured = ("afe", "s0", "s1", "c0", "c1")
    outputs = (["v(adp)-v(adn)"]
               + [f"v(s0_q{k})" for k in range(7)] + [f"v(s1_q{k})" for k in range(7)]
               + [f"i(V{name})" for name in supplies_measured])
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
            "bits":   bits}


def capture(waves, state, vdd):
    """Slice outputs at the retiming instants, 125 ps after each decision."""
    bits = waves["bits"]
    decide = TX_DELAY + state["phase"] + np.arange(len(bits)) * UI
    retime = decide + UI
    if retime[-1] > waves["time"][-1]:
        raise BenchError("the run ends before the last retiming instant")
    samples = []
    for n, instant in enumerate(retime):
        slice_q = waves["q0"] if n % 2 == 0 else waves["q1"]
        levels_now = np.array([np.interp(instant, waves["time"], slice_q[:, k]) for k in range(7)])
        if np.any(np.abs(levels_now - vdd / 2) < 0.2 * vdd):
            raise BenchError(f"bit {n}: a slice output is between levels at its retiming instant")
        samples.append((levels_now > vdd / 2).astype(np.uint8))
    return np.array(samples)


def run_harness(capture_path, trained):
    if not HARNESS.exists():
        raise BenchError(f"{HARNESS} is not built (make rtl-harness)")
    result = subprocess.run([str(HARNESS), "--capture", str(capture_path),
                             "--ffe-pre", str(trained.ffe_pre), "--ffe-post", str(trained.ffe_post),
                             "--dfe-tap", str(trained.dfe_tap)],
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


def lane_stage(folder, standin, state):
    vdd = spice.current_corner()["vdd"]
    waves = lane_run(state, folder, standin)
    bits = waves["bits"]
    samples = capture(waves, state, vdd)

    # capture file from the first settled bit, an even number of samples
    skip = CAPTURE_SKIP
    count = (len(bits) - skip) // 2 * 2
    kept = samples[skip:skip + count]
    capture_path = folder / "lane_capture.txt"
    write_capture(capture_path, kept[0::2], kept[1::2],
                  comments=[f"lane bench, bits {skip} to {skip + count - 1} of a PRBS7 run",
                            f"ffe_pre {state['trained'].ffe_pre} ffe_post {state['trained'].ffe_post} "
                            f"dfe_tap {state['trained'].dfe_tap}"])
    harness = run_harness(capture_path, state["trained"])

    # bench comparison over the PRBS7 period
    window = (PREAMBLE - skip, PREAMBLE - skip + PERIOD)
    lag, errors, compared = align(bits[skip:skip + count], harness["decisions"], window, max_lag=48)

    # eye at the ADC input, transistors against the model on the same pattern
    pattern = np.arange(PREAMBLE, PREAMBLE + PERIOD)
    decide = TX_DELAY + state["phase"] + pattern * UI
    lane_voltage = np.interp(decide, waves["time"], waves["adc"])
    lane_eye = adc_eye_height(lane_voltage, bits[pattern], bits[pattern - 1])
    samples_n, model_voltage, _ = sample_voltages(bits, state["pulse"].cursors(state["phase"]),
                                                  state["pulse"].offset)
    model_at = np.interp(pattern, samples_n, model_voltage)
    if pattern[0] < samples_n[0]:
        raise BenchError("preamble shorter than the model pulse")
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

def cpu_seconds():
    """CPU time of this bench and the simulators it ran."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def main():
    parser = argparse.ArgumentParser(description="model and lane benches")
    parser.add_argument("--stage", choices=["model", "lane"], required=True)
    parser.add_argument("--standin", nargs="?", const="all", default=None,
                        help="stand-ins for every cell, or for a comma-separated list")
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
        figures, state = model_stage(folder, standin, long=args.stage == "model")
        figures["model_cpu_s"] = cpu_seconds()
        report(figures)
        if args.stage == "lane":
            figures = lane_stage(folder, standin, state)
            figures["lane_cpu_s"] = cpu_seconds() - state["cpu"]
            report(figures)
            if figures["prbs_lock"] != 1 or figures["prbs_bits"] < PERIOD:
                raise BenchError(f"the logic's PRBS checker (lock {figures['prbs_lock']}) checked "
                                 f"{figures['prbs_bits']} bits, fewer than one period")
            if "eye_err_pct" not in figures:
                raise BenchError("the transistor eye at the ADC input is closed: no eye_err_pct")
    except (spice.SimulationError, adc_timing.TimingError, BenchError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        return 1
    return 0


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()


if __name__ == "__main__":
    sys.exit(main())
