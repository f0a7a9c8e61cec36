# ==============================================================================
# ctle.py : CTLE gain, peaking, compression and supply of the front end
# ==============================================================================
# Run as python3 -m benches.ctle [ac|transient] from the project root.
# The ac part holds the small-signal and operating-point decks, the transient
# part the PRBS7 runs (compression, zero_en, lf_gain settling), so that a
# check of the gain rows needs no transient. With no part, both run.
#
# Definitions (schematic, every block loaded by its next stage):
#   lf gain      |outp - outn| / |padp - padn| of the low-pass path, its
#                largest value over 1 MHz to 1 GHz (the passband between the
#                ac-coupling corner and the filter corner), with the peaking
#                path's inputs held at vcm; one value for every lfg code.
#   lf_range_db  gain of the highest code over the lowest.
#   lf_steps     code steps whose gain rises by more than STEP_MIN_DB.
#   lf_reversals code steps whose gain does not (15 - lf_steps).
#   lpf corner   the -3 dB corner of the same gain at each fc code: the first
#                frequency above the gain's peak where it falls to 1/sqrt(2)
#                of the peak, log-interpolated; lpf_corner_fc0_mhz to
#                lpf_corner_fc3_mhz, at lf code LFG_CODE.
#   boost        peaking path gain at 4 GHz over its own gain at dc, both at
#                the summing node, (sump - sumn) / (padp - padn), with the
#                low-pass path's inputs held at vcm and both slices as load;
#                peak_boost_db is the worst over all eight pkg codes. The ADC
#                input is no reference, since the sum reaches it through a
#                0.8 MHz coupling corner.
#   pk_range_4g_db  4 GHz gain at the ADC input of the highest pkg code over
#                the lowest.
#   compression  peaking path alone, driven through the channel by the bench
#                transmitter; its own output (the summing node) at the
#                instants of the small-signal extremes (one of each polarity),
#                at full swing against ten times the same at a tenth of the
#                swing, worst polarity. out_compression_pct is the same at the
#                ADC input, printed and not judged.
#   zero_leak_mv   whole rx_afe with zero_en high, driven through the channel
#                by the bench transmitter: the largest move of the ADC input
#                differential from its quiet value, at every instant from
#                QUIET_GUARD before the first edge can reach the pads to the
#                end, so at any sampling phase. The quiet value is the mean of
#                the same record from QUIET_FROM until then, while the
#                transmitter still holds its first bit (the couplers block its
#                dc). zero_open_mv is the same with zero_en low, for scale.
#   pad_cap_ff   capacitance of one pad at PAD_FREQ, rx_afe on the pads with
#                the ADC load: 2 Im(I / V) / (2 pi f) for the differential
#                current I into the pads and their voltage V.
#   afe_supply_ma  every front-end vdd current plus iref.
#   lf_settle_ns   after lf_gain steps from LFG_CODE to SETTLE_CODE (every bit
#                toggles), the time until the summing node and the units'
#                tail gates stay within SETTLE_BAND of their final voltage;
#                lf_gate_step_mv is the largest move of the units' shared
#                gates meanwhile.
#   sum_margin_mv  every device whose drain or source is on sump or sumn, at
#                the top codes (pkg 7, lfg 15): vds less its saturation
#                voltage less HEADROOM_MARGIN, the worst over the devices that
#                carry current (an off group's dump or tail draws none); the
#                table of every device is printed above the figures.
#   startup_error_pct  the bias cell with its termination load, supply and
#                iref ramped from 0 V over STARTUP_RAMP: the ngm diode's
#                current over the last tenth of STARTUP_STOP against the deck's operating
#                point; startup_ngm_ua is the settled current. A core that
#                has not started stops the bench.
# Block currents are the currents each block returns to vss, so a path's
# tail current counts in its own block although it flows through the
# summer's load.

import argparse
import sys
from pathlib import Path

import numpy as np

from benches import spice
from channel.netlist import channel_text
from channel.transmitter import SIDE_EMF, SOURCE_R, UI, edge_times
from model.prbs import prbs7

FRONT_END   = ["rx_pad", "rx_term", "ctle_pk", "ctle_lpf", "ctle_lfvga", "ctle_sum",
               "bias", "adc_ladder"]
ADC_CELLS   = ["adc_cmp"]
BLOCKS      = ["pad", "term", "pk", "lpf", "vga", "sum", "bias", "lad"]
CURRENT_OF  = {"pk": "ctle_pk_ma", "lpf": "ctle_lpf_ma", "vga": "ctle_lfvga_ma",
               "sum": "ctle_sum_ma", "bias": "bias_ma", "lad": "adc_ladder_ma"}
SERVO_HINT  = 0.35      # V, start of the ladder servo's output, 0.32 to 0.37 V over the corners

# lane codes: pk_gain of the first lane, the fc register's reset value, the
# lf_gain reset value at mid-range, offset DAC at mid-scale
PKG_CODE    = 2
FC_CODE     = 3
LFG_CODE    = 7
OS_CODE     = 32

IREF        = 20e-6
DC_BLOCK    = "1u"       # between the ac source and the pads
BOOST_FREQ  = 4e9
PAD_FREQ    = 4e9
LF_BAND     = (1e6, 1e9)
CORNER_BAND = (100e3, 10e9)
FC_CODES    = range(4)
STEP_MIN_DB = 0.05       # a smaller rise counts as a reversal
SETTLE_CODE = 8
SETTLE_AT   = 1e-9       # code step, after a settled start
SETTLE_STOP = 10e-9
SETTLE_BAND = 1e-3       # V
SETTLE_NODES = ["sump", "sumn", "xvga.tg1", "xvga.tg2", "xvga.tg4", "xvga.tg8"]
SUMMING     = ("sump", "sumn")
TOP_CODES   = (7, 15)    # pk_gain, lf_gain
HEADROOM_MARGIN = 0.05   # V above the saturation voltage
ON_PER_FIN  = 0.5e-6     # A a fin; less is an off device's leakage
STARTUP_RAMP = 1e-6
STARTUP_STOP = 4e-6
STARTUP_LIMIT = 2.0      # %, settled against operating point
SMALL_SCALE = 0.1
PRBS_BITS   = 24
CHANNEL_LAG = 2.0e-9     # channel delay (1.8 ns) with margin
PAD_DELAY   = 1.8e-9     # transmitter to pads
QUIET_FROM  = 0.5e-9     # the ADC load's latches settle from the operating point
QUIET_GUARD = 0.3e-9     # quiet span ends this long before data can arrive
CTLE_IN     = ("ctlep", "ctlen")

# With zero_en high and the ADC input still, Newton missed the default 1 pA
# current tolerance at most time steps at tt (11 iterations a step, four
# times the CPU). At 0.1 nA it takes two, and the figures agree within 2 uV.
ZERO_OPTION = ".option abstol=1e-10\n"


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def lf_figures(gains_db, step_min_db=STEP_MIN_DB):
    """Range, rising steps and reversals of the gain over codes 0 upward."""
    gains = np.asarray(gains_db, dtype=float)
    if gains.ndim != 1 or gains.size < 2 or not np.all(np.isfinite(gains)):
        raise ValueError("lf gains need two or more finite values in code order")
    steps = np.diff(gains)
    rising = int(np.sum(steps > step_min_db))
    return {"lf_range_db": float(gains[-1] - gains[0]),
            "lf_steps": rising,
            "lf_reversals": int(steps.size - rising)}


def sweep_arrays(freq, gain, least):
    """A sweep as arrays, one finite gain per frequency and least points or more."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < least:
        raise ValueError(f"a sweep needs one gain per frequency, {least} or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise ValueError("frequencies and gains must be finite")
    return freq, gain


def corner_hz(freq, gain):
    """-3 dB corner above the gain's peak, log-interpolated."""
    freq, gain = sweep_arrays(freq, gain, 3)
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0) or np.any(gain <= 0):
        raise ValueError("frequencies must rise and gains be positive magnitudes")
    peak = int(np.argmax(gain))
    level = gain[peak] / np.sqrt(2)
    below = np.nonzero(gain[peak:] <= level)[0]
    if below.size == 0:
        raise ValueError("the gain never falls 3 dB below its peak")
    upper = peak + int(below[0])
    lower = upper - 1
    span = np.log(gain[lower]) - np.log(gain[upper])
    weight = (np.log(gain[lower]) - np.log(level)) / span
    return float(np.exp(np.log(freq[lower]) + weight * (np.log(freq[upper]) - np.log(freq[lower]))))


def dc_and_high(freq, gain, high_hz=BOOST_FREQ):
    """Gain at dc and at high_hz from one ac sweep that holds both points."""
    freq, gain = sweep_arrays(freq, gain, 2)
    if freq[0] != 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("the sweep must start at dc and rise")
    high = np.nonzero(np.isclose(freq, high_hz, rtol=1e-9, atol=0))[0]
    if high.size != 1:
        raise ValueError(f"the sweep has no point at {high_hz:g} Hz")
    return float(gain[0]), float(gain[high[0]])


def boost_figures(gain_hf, gain_dc):
    """Worst boost (dB) over codes, high-frequency gain over dc gain."""
    high = np.asarray(gain_hf, dtype=float)
    low = np.asarray(gain_dc, dtype=float)
    if high.shape != low.shape or high.size == 0:
        raise ValueError("boost needs one high and one low gain per code")
    if np.any(high <= 0) or np.any(low <= 0) or not np.all(np.isfinite(high / low)):
        raise ValueError("gains must be positive magnitudes")
    return {"peak_boost_db": float(np.min(20 * np.log10(high / low)))}


def span_db(gains):
    """Largest gain over the smallest (dB)."""
    gains = np.asarray(gains, dtype=float)
    if gains.ndim != 1 or gains.size < 2 or np.any(gains <= 0) or not np.all(np.isfinite(gains)):
        raise ValueError("a span needs two or more positive finite gains")
    return float(20 * np.log10(gains.max() / gains.min()))


def compression_pct(time, large, small, ratio):
    """Worst shortfall (%) of the large response at the small one's extremes."""
    time = np.asarray(time, dtype=float)
    large = np.asarray(large, dtype=float)
    small = np.asarray(small, dtype=float)
    if not (time.size == large.size == small.size) or time.size < 3:
        raise ValueError("compression needs equal, non-trivial records")
    large = large - large[0]
    small = small - small[0]
    worst = None
    for index in (int(np.argmax(small)), int(np.argmin(small))):
        expected = ratio * small[index]
        if expected == 0:
            raise ValueError("small-signal response is flat")
        shortfall = 100 * (1 - large[index] / expected)
        worst = shortfall if worst is None else max(worst, shortfall)
    return float(worst)


def largest_move(time, wave, quiet_from, quiet_to):
    """Largest |wave - quiet| from quiet_to on, quiet the mean over [quiet_from, quiet_to)."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 3:
        raise ValueError("a move needs one value per instant, three or more")
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(wave)):
        raise ValueError("time must rise and the record be finite")
    quiet_span = (time >= quiet_from) & (time < quiet_to)
    live_span = time >= quiet_to
    if np.count_nonzero(quiet_span) < 2 or np.count_nonzero(live_span) < 2:
        raise ValueError("the quiet span and the span after it need two instants each")
    quiet = wave[quiet_span].mean()
    return float(np.max(np.abs(wave[live_span] - quiet)))


def pad_capacitance(current, voltage, freq):
    """Capacitance (F) of one pad from the differential current and voltage."""
    current = complex(current)
    voltage = complex(voltage)
    if not (np.isfinite(current) and np.isfinite(voltage)) or voltage == 0 or not freq > 0:
        raise ValueError("pad capacitance needs a finite current, a voltage and a frequency")
    return float((2 * current / voltage).imag / (2 * np.pi * freq))


def settle_time(time, waves, step_time, band):
    """Time after step_time until every wave stays within band of its last value."""
    time = np.asarray(time, dtype=float)
    waves = np.atleast_2d(np.asarray(waves, dtype=float))
    if waves.shape[1] != time.size or time.size < 3 or np.any(np.diff(time) <= 0):
        raise ValueError("settling needs rising time and one sample per instant")
    if not (time[0] < step_time < time[-1]) or not np.all(np.isfinite(waves)):
        raise ValueError("the step must lie inside a finite record")
    outside = np.abs(waves - waves[:, -1:]) > band
    if outside[:, -1].any():
        raise ValueError("a wave ends outside its band")
    last = np.nonzero(outside.any(axis=0))[0]
    if last.size == 0 or time[last[-1]] < step_time:
        return 0.0
    if last[-1] >= time.size - time.size // 10:
        raise ValueError("a wave is still moving in the last tenth of the record")
    return float(time[last[-1] + 1] - step_time)


def headroom_rows(names, vds, vdsat, ids, nfins, margin=HEADROOM_MARGIN, on_per_fin=ON_PER_FIN):
    """Rows (name, vds, vdsat, margin, on) and the worst margin of the devices that are on."""
    count = len(names)
    columns = [np.asarray(column, dtype=float) for column in (vds, vdsat, ids, nfins)]
    if count == 0 or any(column.shape != (count,) for column in columns):
        raise ValueError("headroom needs one vds, vdsat, current and fin count a device")
    if not all(np.all(np.isfinite(column)) for column in columns) or np.any(columns[3] < 1):
        raise ValueError("headroom values must be finite and every device a fin or more")
    vds, vdsat, ids, nfins = columns
    margins = vds - vdsat - margin
    on = np.abs(ids) >= on_per_fin * nfins
    if not on.any():
        raise ValueError("no device on the summing node carries current")
    rows = [(name, float(v), float(s), float(m), bool(o))
            for name, v, s, m, o in zip(names, vds, vdsat, margins, on)]
    return rows, float(margins[on].min())


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def subcircuit_devices(text):
    """Ports and N-device lines (name, drain, gate, source, nfin) of every subcircuit."""
    found, current = {}, None
    for line in spice.logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = found.setdefault(words[1], {"ports": words[2:], "devices": []})
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("n"):
            nfin = [word.split("=", 1)[1] for word in words if word.lower().startswith("nfin=")]
            if len(words) < 5 or len(nfin) != 1:
                raise ValueError(f"device line without four nodes and nfin: {line}")
            current["devices"].append((words[0].lower(), words[1], words[2], words[3], int(nfin[0])))
    return found


def summing_devices(instances, cells):
    """Devices whose drain or source is on a summing-node net, with their nodes' paths.

    instances are instance lines of the bench, cells the subcircuits' text.
    Returns (device path, drain path, source path, nfin) in instance order.
    """
    library = subcircuit_devices(cells)
    found = []
    for line in spice.logical_lines(instances):
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        name, nodes, cell = words[0].lower(), words[1:-1], words[-1]
        if cell not in library or not set(SUMMING) & set(nodes):
            continue
        ports = library[cell]["ports"]
        if len(ports) != len(nodes):
            raise ValueError(f"{name}: {len(nodes)} nodes for {len(ports)} ports of {cell}")
        outside = dict(zip(ports, nodes))
        path = lambda node: outside.get(node, f"{name}.{node}")
        for device, drain, _, source, nfin in library[cell]["devices"]:
            if path(drain) in SUMMING or path(source) in SUMMING:
                found.append((f"{name}.{device}", path(drain), path(source), nfin))
    if not found:
        raise ValueError("no device has its drain or source on the summing node")
    return found

def bits_of(code, width):
    return [(code >> bit) & 1 for bit in range(width - 1, -1, -1)]


def code_lines(pkg, fc, lfg, offset, zero=0):
    """Static code sources, one node a bit, MSB first."""
    lines = []
    for name, code, width in (("pkg", pkg, 3), ("fc", fc, 2), ("lfg", lfg, 4), ("os", offset, 6)):
        for bit, level in zip(range(width - 1, -1, -1), bits_of(code, width)):
            lines.append(f"V{name}{bit}  {name}{bit}  0  {'{vdd}' if level else '0'}")
    lines.append(f"Vzero  zero_en  0  {'{vdd}' if zero else '0'}")
    return "\n".join(lines) + "\n"


def alter_lines(name, code, width, vdd):
    return "\n".join(f"alter V{name}{bit} dc = {vdd if level else 0:g}"
                     for bit, level in zip(range(width - 1, -1, -1), bits_of(code, width)))


def adc_load_lines():
    """Two ADC slices on the summer's output."""
    if not (spice.ROOT / "analog" / "adc_slice.sp").exists():
        raise spice.SimulationError("analog/adc_slice.sp missing: the summer has no load")
    refs = " ".join(f"refp{k}" for k in range(6, -1, -1)) + " " + \
           " ".join(f"refn{k}" for k in range(6, -1, -1))
    lines = [f".include {spice.ROOT / 'analog' / 'adc_slice.sp'}",
             "* Two slices, every trim at mid-scale 100000. The clocks are held",
             "* high (deciding, latched): in reset the latch nodes float, the",
             "* operating point needs shunts and a transient runs ten times slower.",
             "Vddadc  vdd_adc  0  {vdd}",
             "Vclk  adc_clk  0  {vdd}",
             "Vcal  adc_cal  0  0"]
    for slice_index in (0, 1):
        outs = " ".join(f"q{slice_index}_{k}" for k in range(6, -1, -1)) + " " + \
               " ".join(f"qb{slice_index}_{k}" for k in range(6, -1, -1))
        trims = " ".join((["adc_trim1"] + ["adc_trim0"] * 5) * 7)
        lines.append(f"Xadc{slice_index}  outp outn {refs} adc_clk {outs} {trims} "
                     f"adc_cal vdd_adc 0  adc_slice")
    lines.append("Vtrim0  adc_trim0  0  0")
    lines.append("Vtrim1  adc_trim1  0  {vdd}")
    return "\n".join(lines) + "\n"


def servo_hint(ladder):
    """Start of the ladder servo's output for the operating point.

    A transient's operating point at ss_cold failed with the servo (gmin and
    source stepping both gave up) where a plain op converged, so every deck
    that holds the ladder starts the servo's output inside its range.
    """
    return f".nodeset v({ladder}.lg)={SERVO_HINT:g}"


def front_end_lines(pk_in, lf_in):
    """The front end as rx_afe holds it, with separate path inputs and a vss a block.

    CTLE_IN are rx_term's outputs, the CTLE inputs that rx_afe wires to both
    paths; vcm holds a path's inputs at rest.
    """
    pkp, pkn = pk_in
    lfp, lfn = lf_in
    lines = [
        "Xpadp  padp  vss_pad  rx_pad",
        "Xpadn  padn  vss_pad  rx_pad",
        "Xterm  padp  padn  ctlep  ctlen  vcm  zero_en  vss_term  rx_term",
        f"Xpk    {pkp} {pkn} sump sumn pkg2 pkg1 pkg0 ngm vdd vss_pk  ctle_pk",
        f"Xlpf   {lfp} {lfn} lpp lpn fc1 fc0 ngm vdd vss_lpf  ctle_lpf",
        "Xvga   lpp lpn sump sumn lfg3 lfg2 lfg1 lfg0 ngm vcm vdd vss_vga  ctle_lfvga",
        "Xsum   sump sumn outp outn os5 os4 os3 os2 os1 os0 nb vdd vss_sum  ctle_sum",
        "Xbias  iref nb ngm vcm ib vdd vss_bias  bias",
        "Xlad   " + " ".join(f"refp{k}" for k in range(6, -1, -1)) + " "
        + " ".join(f"refn{k}" for k in range(6, -1, -1)) + " outp outn ib vdd vss_lad  adc_ladder",
        servo_hint("xlad"),
    ]
    lines += [f"Vss{block}  vss_{block}  0  0" for block in BLOCKS]
    lines += ["Vdd    vdd   0  {vdd}",
              f"Iref   vdd   iref  {IREF:g}"]
    return "\n".join(lines) + "\n"


def afe_lines():
    """The whole front end as the lane holds it, the parent rx_afe."""
    refs = " ".join(f"refp{k}" for k in range(6, -1, -1)) + " " + \
           " ".join(f"refn{k}" for k in range(6, -1, -1))
    codes = "pkg2 pkg1 pkg0 fc1 fc0 lfg3 lfg2 lfg1 lfg0 os5 os4 os3 os2 os1 os0"
    return (f".include {spice.ROOT / 'analog' / 'rx_afe.sp'}\n"
            f"Xafe  padp padn outp outn {refs} {codes} zero_en iref vdd 0  rx_afe\n"
            + servo_hint("xafe.xlad") + "\n"
            "Vdd   vdd   0  {vdd}\n"
            f"Iref  vdd   iref  {IREF:g}\n")


def deck_head(title, klu=False):
    # As in the lane and ADC benches, a 1 G shunt on every node lets the
    # operating point converge at -20 C; without it the lf deck's op fails at
    # ss_cold after an fc step. KLU runs the operating points and ac sweeps
    # about three times faster than the sparse solver at tt, but the
    # compression transient three times slower.
    return "\n".join([title, spice.header_text(), spice.cells_text(FRONT_END + ADC_CELLS),
                      ".option rshunt=1e9" + (" klu" if klu else "")]) + "\n"


def ac_source_lines():
    """A 100-ohm differential ac source, dc-blocked onto the pads."""
    return ("Vsp  srcp  0  dc 0 ac 0.5\nVsn  srcn  0  dc 0 ac -0.5\n"
            f"Rsp  srcp  blkp  50\nRsn  srcn  blkn  50\n"
            f"Cbp  blkp  padp  {DC_BLOCK}\nCbn  blkn  padn  {DC_BLOCK}\n")


def vcm_source_lines():
    """A 100-ohm differential ac source returned to vcm, so a sweep can start at dc.

    The pads rest at vcm through the termination, so the source draws no dc
    current and leaves the operating point as it is.
    """
    return ("Vsp  srcp  vcm  dc 0 ac 0.5\nVsn  srcn  vcm  dc 0 ac -0.5\n"
            "Rsp  srcp  padp  50\nRsn  srcn  padn  50\n")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def lf_deck():
    """Low-pass path gain for every lfg code and its response at every fc code.

    The peaking inputs sit at vcm. Each fc sweep writes lpf_fc<code>.txt.
    """
    vdd = spice.current_corner()["vdd"]
    body = [".control"]
    for code in range(16):
        body += [alter_lines("lfg", code, 4, vdd),
                 f"ac dec 40 {LF_BAND[0]:g} {LF_BAND[1]:g}",
                 f"let lf_gain_{code} = vecmax(mag((v(outp)-v(outn))/(v(padp)-v(padn))))",
                 f"print lf_gain_{code}"]
    body.append(alter_lines("lfg", LFG_CODE, 4, vdd))
    for code in FC_CODES:
        body += [alter_lines("fc", code, 2, vdd),
                 f"ac dec 40 {CORNER_BAND[0]:g} {CORNER_BAND[1]:g}",
                 f"wrdata lpf_fc{code}.txt mag((v(outp)-v(outn))/(v(padp)-v(padn)))"]
    return (deck_head("ctle lf: low-pass path gain over lfg and fc codes", klu=True)
            + front_end_lines(("vcm", "vcm"), CTLE_IN)
            + ac_source_lines() + adc_load_lines()
            + code_lines(PKG_CODE, FC_CODE, 0, OS_CODE)
            + "\n".join(body + [".endc", ".end"]) + "\n")


def pk_deck():
    """Peaking path gain at dc and 4 GHz for every pkg code, low-pass inputs at vcm.

    Each code writes pk_code<code>.txt: the summing node's gain and the ADC
    input's, both over the pads, at dc, BOOST_FREQ / 2 and BOOST_FREQ.
    """
    vdd = spice.current_corner()["vdd"]
    # One sweep a code, so that each code solves one operating point. A linear
    # sweep of two points gives one in ngspice, so three put the ends at dc and
    # BOOST_FREQ.
    body = [".control"]
    for code in range(8):
        body += [alter_lines("pkg", code, 3, vdd),
                 f"ac lin 3 0 {BOOST_FREQ:g}",
                 f"wrdata {pk_file(code)} mag((v(sump)-v(sumn))/(v(padp)-v(padn))) "
                 "mag((v(outp)-v(outn))/(v(padp)-v(padn)))"]
    return (deck_head("ctle pk: peaking path boost over pkg codes", klu=True)
            + front_end_lines(CTLE_IN, ("vcm", "vcm"))
            + vcm_source_lines() + adc_load_lines()
            + code_lines(0, FC_CODE, LFG_CODE, OS_CODE)
            + "\n".join(body + [".endc", ".end"]) + "\n")


def pk_file(code):
    return f"pk_code{code}.txt"


def op_deck():
    """Operating point of the blocks one by one: the current each returns to vss."""
    body = [".control", "op"]
    for block in BLOCKS:
        body.append(f"let vss_{block}_ma = i(Vss{block})*1e3")
    body += ["print " + " ".join(f"vss_{block}_ma" for block in BLOCKS), ".endc", ".end"]
    return (deck_head("ctle op: block currents", klu=True)
            + front_end_lines(CTLE_IN, CTLE_IN)
            + ac_source_lines() + adc_load_lines()
            + code_lines(PKG_CODE, FC_CODE, LFG_CODE, OS_CODE)
            + "\n".join(body) + "\n")


def afe_op_deck():
    """Operating point of rx_afe: supply and common modes at the first-lane codes."""
    body = [".control", "op",
            "let afe_supply_ma = -i(Vdd)*1e3",
            "let out_cm_v = (v(outp)+v(outn))/2",
            "let ladder_mid_v = (v(refp3)+v(refn3))/2",
            "let vcm_v = v(xafe.vcm)",
            "let out_offset_mv = (v(outp)-v(outn))*1e3",
            "print afe_supply_ma out_cm_v ladder_mid_v vcm_v out_offset_mv",
            "set wr_singlescale", "set wr_vecnames", "wrdata afe_op.txt all",
            f"ac lin 1 {PAD_FREQ:g} {PAD_FREQ:g}",
            "let pad_current_re = real(-i(Vsp))", "let pad_current_im = imag(-i(Vsp))",
            "let pad_voltage_re = real(v(padp)-v(padn))",
            "let pad_voltage_im = imag(v(padp)-v(padn))",
            "print pad_current_re pad_current_im pad_voltage_re pad_voltage_im", ".endc", ".end"]
    return (deck_head("ctle afe op: supply and common modes", klu=True)
            + afe_lines() + ac_source_lines() + adc_load_lines()
            + code_lines(PKG_CODE, FC_CODE, LFG_CODE, OS_CODE)
            + "\n".join(body) + "\n")


def headroom_deck(devices):
    """Operating point at the top codes: each summing-node device's vds, vdsat and current."""
    body = [".control", "op"]
    for index, (device, drain, source, _) in enumerate(devices):
        body += [f"let hd{index}_vds = v({drain})-v({source})",
                 f"let hd{index}_sat = @n.{device}[vdssat]",
                 f"let hd{index}_ids = @n.{device}[ids]",
                 f"print hd{index}_vds hd{index}_sat hd{index}_ids"]
    return (deck_head("ctle headroom: summing node at the top codes", klu=True)
            + front_end_lines(CTLE_IN, CTLE_IN) + ac_source_lines() + adc_load_lines()
            + code_lines(TOP_CODES[0], FC_CODE, TOP_CODES[1], OS_CODE)
            + "\n".join(body + [".endc", ".end"]) + "\n")


def startup_deck():
    """The bias cell and the termination from a supply ramp; the ngm diode's current."""
    # The operating point takes each source's dc value.
    lines = ["Xbias  iref nb ngm vcm ib vdd 0  bias",
             "Xterm  vcm vcm ctlep ctlen vcm 0 0  rx_term",
             f"Vdd    vdd   0  dc {{vdd}} PWL(0 0 {STARTUP_RAMP:g} {{vdd}})",
             f"Iref   vdd   iref  dc {IREF:g} PWL(0 0 {STARTUP_RAMP:g} {IREF:g})"]
    # uic starts the transient from every node at 0 V, as a supply ramp does.
    body = [".control", "op", "let op_ngm = @n.xbias.nngm[ids]", "print op_ngm",
            "save @n.xbias.nngm[ids]",
            f"tran {STARTUP_STOP / 2000:g} {STARTUP_STOP:g} uic",
            "let ramp_ngm = @n.xbias.nngm[ids]",
            f"meas tran settled_ngm avg ramp_ngm from={0.9 * STARTUP_STOP:g} to={0.99 * STARTUP_STOP:g}",
            "print settled_ngm", ".endc", ".end"]
    return ("ctle startup: bias and termination from a supply ramp\n" + spice.header_text()
            + spice.cells_text(["bias", "rx_term"]) + "\n"
            + "\n".join(lines + body) + "\n")


def settle_deck():
    """Low-pass path with the pads at rest while lfg steps between two codes."""
    vdd = spice.current_corner()["vdd"]
    codes = code_lines(PKG_CODE, FC_CODE, 0, OS_CODE)
    edge = 20e-12
    for bit in range(4):
        before = vdd if (LFG_CODE >> bit) & 1 else 0
        after = vdd if (SETTLE_CODE >> bit) & 1 else 0
        codes = codes.replace(f"Vlfg{bit}  lfg{bit}  0  {{vdd}}\n", "").replace(
            f"Vlfg{bit}  lfg{bit}  0  0\n", "")
        codes += (f"Vlfg{bit}  lfg{bit}  0  PWL(0 {before:g} {SETTLE_AT:g} {before:g} "
                  f"{SETTLE_AT + edge:g} {after:g})\n")
    nodes = " ".join(f"v({node})" for node in SETTLE_NODES)
    body = [".control", f"tran 1p {SETTLE_STOP:g} 0 5p",
            f"wrdata settle.txt v(xvga.gp) v(xvga.gn) {nodes}", ".endc", ".end"]
    return (deck_head("ctle settle: lf_gain step, pads at rest")
            + front_end_lines(("vcm", "vcm"), CTLE_IN)
            + adc_load_lines() + codes
            + "\n".join(body) + "\n")


def transmitter_lines(bits, scale, node_p, node_n, name="tx"):
    """The bench transmitter with its swing scaled, 50 ohm a side."""
    points = edge_times(bits)
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        values = " ".join(f"{time:.6g} {sign * scale * SIDE_EMF * level:.6g}"
                          for time, level in points)
        lines.append(f"V{name}{side}  {name}_emf{side}  0  PWL({values})")
        lines.append(f"R{name}{side}  {name}_emf{side}  {name}_{side}  {SOURCE_R:g}")
    lines.append(f"Xchannel  {name}_p {name}_n {node_p} {node_n}  channel")
    return "\n".join(lines) + "\n"


def tran_deck(title, bits, scale, pk_in, lf_in, codes, stop, options=""):
    """Transient through the channel; whole rx_afe when both paths see the pads."""
    whole = pk_in == lf_in == CTLE_IN
    summing = "v(xafe.sump)-v(xafe.sumn)" if whole else "v(sump)-v(sumn)"
    body = [".control", f"tran 1p {stop:.6g} 0 2p",
            f"wrdata out.txt v(outp)-v(outn) v(padp)-v(padn) {summing}", ".endc", ".end"]
    return (deck_head(title) + options + channel_text()
            + (afe_lines() if whole else front_end_lines(pk_in, lf_in))
            + transmitter_lines(bits, scale, "padp", "padn")
            + adc_load_lines() + code_lines(*codes)
            + "\n".join(body) + "\n")


def afe_nodesets(folder):
    """.nodeset lines for rx_afe's inner nodes from an operating point's wrdata file.

    At ss_cold the zero decks' transient operating point failed after gmin and
    source stepping, so they start from the whole front end's own one.
    """
    path = Path(folder) / "afe_op.txt"
    if not path.exists():
        raise spice.SimulationError(f"{path} missing")
    lines = path.read_text().split("\n")
    names, values = lines[0].split(), lines[1].split() if len(lines) > 1 else []
    if not names or len(names) != len(values):
        raise spice.SimulationError(f"{path} garbled")
    try:
        found = [f".nodeset v({name})={float(value):.9g}" for name, value in zip(names, values)
                 if name.startswith("xafe.") and "#" not in name]
    except ValueError:
        raise spice.SimulationError(f"{path}: a value is not a number") from None
    if not found:
        raise spice.SimulationError(f"{path}: no node of rx_afe")
    return "\n".join(found) + "\n"


def read_record(folder):
    path = Path(folder) / "out.txt"
    if not path.exists():
        raise spice.SimulationError(f"{path} missing")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 6 or data.shape[0] < 10:
        raise spice.SimulationError(f"{path} garbled")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def run_deck(name, deck):
    return spice.run(deck, spice.work_dir(name), name)


def run_tran(name, deck):
    run_deck(name, deck)
    return read_record(spice.work_dir(name))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def measure_lf():
    log = run_deck("ctle_lf", lf_deck())
    values = spice.measures(log)
    gains = spice.require(values, [f"lf_gain_{code}" for code in range(16)], "ctle_lf")
    figures = lf_figures(20 * np.log10(gains))
    for code in FC_CODES:
        path = spice.work_dir("ctle_lf") / f"lpf_fc{code}.txt"
        if not path.exists():
            raise spice.SimulationError(f"{path} missing")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] < 2:
            raise spice.SimulationError(f"{path} garbled")
        figures[f"lpf_corner_fc{code}_mhz"] = corner_hz(data[:, 0], data[:, 1]) / 1e6
    return figures, gains


def measure_pk():
    folder = spice.work_dir("ctle_pk")
    for code in range(8):
        (folder / pk_file(code)).unlink(missing_ok=True)
    run_deck("ctle_pk", pk_deck())
    low, high, adc_high = [], [], []
    for code in range(8):
        path = folder / pk_file(code)
        if not path.exists():
            raise spice.SimulationError(f"{path} missing")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != 4:
            raise spice.SimulationError(f"{path} garbled")
        dc, hf = dc_and_high(data[:, 0], data[:, 1])
        _, adc_hf = dc_and_high(data[:, 2], data[:, 3])
        low.append(dc)
        high.append(hf)
        adc_high.append(adc_hf)
    figures = boost_figures(high, low)
    figures["pk_range_4g_db"] = span_db(adc_high)
    return figures, low, high, adc_high


def measure_op():
    log = run_deck("ctle_op", op_deck())
    names = [f"vss_{block}_ma" for block in BLOCKS]
    found = dict(zip(names, spice.require(spice.measures(log), names, "ctle_op")))
    figures = {CURRENT_OF[block]: found[f"vss_{block}_ma"] for block in CURRENT_OF}
    log = run_deck("ctle_afe_op", afe_op_deck())
    names = ["afe_supply_ma", "out_cm_v", "ladder_mid_v", "vcm_v", "out_offset_mv"]
    found = dict(zip(names, spice.require(spice.measures(log), names, "ctle_afe_op")))
    figures.update(found)
    figures["afe_supply_ma"] += IREF * 1e3
    names = ["pad_current_re", "pad_current_im", "pad_voltage_re", "pad_voltage_im"]
    current_re, current_im, voltage_re, voltage_im = spice.require(
        spice.measures(log), names, "ctle_afe_op")
    figures["pad_cap_ff"] = pad_capacitance(complex(current_re, current_im),
                                            complex(voltage_re, voltage_im), PAD_FREQ) * 1e15
    return figures


def measure_headroom():
    instances = front_end_lines(CTLE_IN, CTLE_IN)
    devices = summing_devices(instances, spice.cells_text(FRONT_END + ADC_CELLS))
    log = run_deck("ctle_headroom", headroom_deck(devices))
    values = spice.measures(log)
    columns = [spice.require(values, [f"hd{index}_{kind}" for index in range(len(devices))],
                             "ctle_headroom") for kind in ("vds", "sat", "ids")]
    return headroom_rows([device for device, *_ in devices], *columns,
                         [nfin for *_, nfin in devices])


def measure_startup():
    log = run_deck("ctle_startup", startup_deck())
    op_current, settled = spice.require(spice.measures(log), ["op_ngm", "settled_ngm"],
                                        "ctle_startup")
    if not op_current > 0:
        raise spice.SimulationError("ctle_startup: no current in the ngm diode at the operating point")
    error = abs(settled - op_current) / op_current * 100
    if error > STARTUP_LIMIT:
        raise spice.SimulationError(f"ctle_startup: the bias settled at {settled * 1e6:.2f} uA "
                                    f"after the supply ramp, against {op_current * 1e6:.2f} uA")
    return {"startup_ngm_ua": settled * 1e6, "startup_op_ua": op_current * 1e6,
            "startup_error_pct": error}


def measure_settle():
    run_deck("ctle_settle", settle_deck())
    path = spice.work_dir("ctle_settle") / "settle.txt"
    if not path.exists():
        raise spice.SimulationError(f"{path} missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * (2 + len(SETTLE_NODES)) or data.shape[0] < 10:
        raise spice.SimulationError(f"{path} garbled")
    time = data[:, 0]
    gates = data[:, 1:5:2].T
    settling = data[:, 5::2].T
    rest = gates[:, time < SETTLE_AT].mean(axis=1, keepdims=True)
    return {"lf_settle_ns": settle_time(time, settling, SETTLE_AT, SETTLE_BAND) * 1e9,
            "lf_gate_step_mv": float(np.abs(gates - rest).max() * 1e3)}


def measure_compression():
    bits = list(prbs7(PRBS_BITS))
    stop = 100e-12 + CHANNEL_LAG + PRBS_BITS * UI
    codes = (PKG_CODE, FC_CODE, LFG_CODE, OS_CODE)
    records = {}
    for tag, scale in (("full", 1.0), ("small", SMALL_SCALE)):
        records[tag] = run_tran(f"ctle_comp_{tag}",
                                tran_deck(f"ctle compression: peaking path, swing x{scale:g}",
                                          bits, scale, CTLE_IN, ("vcm", "vcm"),
                                          codes, stop))
    time, large, pad, summing = records["full"]
    small = np.interp(time, records["small"][0], records["small"][1])
    small_summing = np.interp(time, records["small"][0], records["small"][3])
    return {"pk_compression_pct": compression_pct(time, summing, small_summing, 1 / SMALL_SCALE),
            "out_compression_pct": compression_pct(time, large, small, 1 / SMALL_SCALE),
            "pad_peak_mv": float(np.max(np.abs(pad - pad[0])) * 1e3),
            "out_peak_mv": float(np.max(np.abs(large - large[0])) * 1e3)}


def quiet_end(bits):
    """End of the quiet span: QUIET_GUARD before the first edge can reach the pads."""
    points = edge_times(bits)
    if len(points) < 2:
        raise ValueError("the zero runs need a transmitter edge")
    end = points[1][0] + PAD_DELAY - QUIET_GUARD
    if end <= QUIET_FROM:
        raise ValueError("the first edge leaves no quiet span")
    return end


def measure_zero():
    nodesets = afe_nodesets(spice.work_dir("ctle_afe_op"))
    bits = list(prbs7(PRBS_BITS))
    stop = 100e-12 + CHANNEL_LAG + PRBS_BITS * UI
    arrival = quiet_end(bits)
    figures = {}
    for name, zero in (("zero_leak_mv", 1), ("zero_open_mv", 0)):
        codes = (PKG_CODE, FC_CODE, LFG_CODE, OS_CODE, zero)
        time, out, _, _ = run_tran(f"ctle_zero{zero}",
                                   tran_deck(f"ctle zero: whole front end, zero_en {zero}",
                                             bits, 1.0, CTLE_IN, CTLE_IN, codes, stop,
                                             ZERO_OPTION + nodesets))
        figures[name] = largest_move(time, out, QUIET_FROM, arrival) * 1e3
    return figures


def measure_ac():
    """Small-signal gains, operating point, start-up and headroom."""
    lf, lf_gains = measure_lf()
    pk, pk_low, pk_high, pk_adc_high = measure_pk()
    figures = dict(lf)
    figures.update(pk)
    figures.update(measure_op())
    figures.update(measure_startup())
    rows, worst = measure_headroom()
    figures["sum_margin_mv"] = worst * 1e3
    print(f"# summing node at pkg {TOP_CODES[0]} lfg {TOP_CODES[1]}: device, vds, vdsat, "
          "margin (V), on")
    for name, vds, vdsat, margin, on in rows:
        print(f"# {name:14s} {vds:7.3f} {vdsat:7.3f} {margin:7.3f}  {'on' if on else 'off'}")
    print("# lf gain by code (V/V): " + " ".join(f"{gain:.3f}" for gain in lf_gains))
    for label, gains in (("dc, summing node", pk_low), ("4 GHz, summing node", pk_high),
                         ("4 GHz, ADC input", pk_adc_high)):
        print(f"# pk gain at {label + ', by code:':30s} " + " ".join(f"{gain:.3f}" for gain in gains))
    return figures


def measure_transient():
    """Compression, zero_en leak and lf_gain settling."""
    figures = measure_compression()
    # the zero runs start from the front end's own operating point
    run_deck("ctle_afe_op", afe_op_deck())
    figures.update(measure_zero())
    figures.update(measure_settle())
    return figures


PARTS = {"ac": measure_ac, "transient": measure_transient}


def main(argv=None):
    parser = argparse.ArgumentParser(description="CTLE bench at one corner")
    parser.add_argument("part", nargs="?", choices=sorted(PARTS),
                        help="one part of the bench; both when left out")
    args = parser.parse_args(argv)

    corner = spice.current_corner()
    print(f"# corner {corner['name']}, codes pkg {PKG_CODE} fc {FC_CODE} "
          f"lfg {LFG_CODE} os {OS_CODE}, schematic")
    figures = {}
    try:
        for name in ([args.part] if args.part else ["ac", "transient"]):
            figures.update(PARTS[name]())
    except (spice.SimulationError, ValueError, OSError) as error:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        print(f"ctle: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
