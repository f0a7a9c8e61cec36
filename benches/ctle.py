# ==============================================================================
# ctle.py : CTLE gain, peaking, compression and supply of the front end
# ==============================================================================
# Run as python3 -m benches.ctle [--pulse] from the project root.
#
# Definitions (schematic, every block loaded by its next stage):
#   lf gain      |outp - outn| / |padp - padn| of the low-pass path, its
#                largest value over 1 MHz to 1 GHz (the passband between the
#                ac-coupling corner and the filter corner), with the peaking
#                path's inputs held at vcm; one value for every lfg code.
#   lf_range_db  gain of the highest code over the lowest.
#   lf_steps     code steps whose gain rises by more than STEP_MIN_DB.
#   lf_reversals code steps whose gain does not (15 - lf_steps).
#   boost        peaking path gain at 4 GHz over its own gain at 1 MHz, with
#                the low-pass path's inputs held at vcm; peak_boost_db is the
#                worst over all eight pkg codes.
#   pk_range_4g_db  4 GHz gain of the highest pkg code over the lowest.
#   compression  peaking path alone, driven through the channel by the bench
#                transmitter; its own output (the summing node) at the
#                instants of the small-signal extremes (one of each polarity),
#                at full swing against ten times the same at a tenth of the
#                swing, worst polarity. out_compression_pct is the same at the
#                ADC input, printed and not judged.
#   afe_supply_ma  every front-end vdd current plus iref.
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

# first-lane codes
PKG_CODE    = 2
FC_CODE     = 2
LFG_CODE    = 5
OS_CODE     = 32

IREF        = 20e-6
DC_BLOCK    = "1u"       # between the ac source and the pads
BOOST_FREQ  = 4e9
DC_FREQ     = 1e6
LF_BAND     = (1e6, 1e9)
STEP_MIN_DB = 0.05       # a smaller rise counts as a reversal
SMALL_SCALE = 0.1
PRBS_BITS   = 24
PULSE_LEAD  = 4          # bits before the isolated pulse, from a settled start
PULSE_TAIL  = 12
CHANNEL_LAG = 2.0e-9     # channel delay (1.8 ns) with margin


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


def boost_figures(gain_hf, gain_dc):
    """Worst boost (dB) over codes and the span of the high-frequency gain."""
    high = np.asarray(gain_hf, dtype=float)
    low = np.asarray(gain_dc, dtype=float)
    if high.shape != low.shape or high.size == 0:
        raise ValueError("boost needs one high and one low gain per code")
    if np.any(high <= 0) or np.any(low <= 0) or not np.all(np.isfinite(high / low)):
        raise ValueError("gains must be positive magnitudes")
    boost = 20 * np.log10(high / low)
    return {"peak_boost_db": float(boost.min()),
            "pk_range_4g_db": float(20 * np.log10(high.max() / high.min()))}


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


def pulse_cursors(time, positive, negative, ui=UI, before=1, after=4):
    """Cursors (V) of h = (positive - negative) / 4, sampled at its peak."""
    time = np.asarray(time, dtype=float)
    response = (np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)) / 4
    if response.size != time.size or time.size < 3:
        raise ValueError("pulse records must match their time axis")
    peak = int(np.argmax(response))
    instants = time[peak] + ui * np.arange(-before, after + 1)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError("record too short for the cursors asked")
    return np.interp(instants, time, response)


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def bits_of(code, width):
    return [(code >> bit) & 1 for bit in range(width - 1, -1, -1)]


def code_lines(pkg, fc, lfg, offset):
    """Static code sources, one node a bit, MSB first."""
    lines = []
    for name, code, width in (("pkg", pkg, 3), ("fc", fc, 2), ("lfg", lfg, 4), ("os", offset, 6)):
        for bit, level in zip(range(width - 1, -1, -1), bits_of(code, width)):
            lines.append(f"V{name}{bit}  {name}{bit}  0  {'{vdd}' if level else '0'}")
    lines.append("Vzero  zero_en  0  0")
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


def front_end_lines(pk_in, lf_in):
    """The front end as rx_afe holds it, with separate path inputs and a vss a block."""
    pkp, pkn = pk_in
    lfp, lfn = lf_in
    lines = [
        "Xpadp  padp  vss_pad  rx_pad",
        "Xpadn  padn  vss_pad  rx_pad",
        "Xterm  padp  padn  vcm  zero_en  vss_term  rx_term",
        f"Xpk    {pkp} {pkn} sump sumn pkg2 pkg1 pkg0 nb vdd vss_pk  ctle_pk",
        f"Xlpf   {lfp} {lfn} lpp lpn fc1 fc0 nb vdd vss_lpf  ctle_lpf",
        "Xvga   lpp lpn sump sumn lfg3 lfg2 lfg1 lfg0 nb vdd vss_vga  ctle_lfvga",
        "Xsum   sump sumn outp outn os5 os4 os3 os2 os1 os0 nb vdd vss_sum  ctle_sum",
        "Xbias  iref nb vcm ib vdd vss_bias  bias",
        "Xlad   " + " ".join(f"refp{k}" for k in range(6, -1, -1)) + " "
        + " ".join(f"refn{k}" for k in range(6, -1, -1)) + " ib vdd vss_lad  adc_ladder",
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
            "Vdd   vdd   0  {vdd}\n"
            f"Iref  vdd   iref  {IREF:g}\n")


def deck_head(title):
    return "\n".join([title, spice.header_text(), spice.cells_text(FRONT_END + ADC_CELLS)]) + "\n"


def ac_source_lines():
    """A 100-ohm differential ac source, dc-blocked onto the pads."""
    return ("Vsp  srcp  0  dc 0 ac 0.5\nVsn  srcn  0  dc 0 ac -0.5\n"
            f"Rsp  srcp  blkp  50\nRsn  srcn  blkn  50\n"
            f"Cbp  blkp  padp  {DC_BLOCK}\nCbn  blkn  padn  {DC_BLOCK}\n")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def lf_deck():
    """Low-pass path gain for every lfg code, peaking inputs at vcm."""
    vdd = spice.current_corner()["vdd"]
    body = [".control"]
    for code in range(16):
        body += [alter_lines("lfg", code, 4, vdd),
                 f"ac dec 40 {LF_BAND[0]:g} {LF_BAND[1]:g}",
                 f"let lf_gain_{code} = vecmax(mag((v(outp)-v(outn))/(v(padp)-v(padn))))",
                 f"print lf_gain_{code}"]
    return (deck_head("ctle lf: low-pass path gain over lfg codes")
            + front_end_lines(("vcm", "vcm"), ("padp", "padn"))
            + ac_source_lines() + adc_load_lines()
            + code_lines(PKG_CODE, FC_CODE, 0, OS_CODE)
            + "\n".join(body + [".endc", ".end"]) + "\n")


def pk_deck():
    """Peaking path gain at 1 MHz and 4 GHz for every pkg code, low-pass inputs at vcm."""
    vdd = spice.current_corner()["vdd"]
    body = [".control"]
    for code in range(8):
        body += [alter_lines("pkg", code, 3, vdd),
                 f"ac lin 1 {DC_FREQ:g} {DC_FREQ:g}",
                 f"let pk_dc_{code} = mag((v(outp)-v(outn))/(v(padp)-v(padn)))",
                 f"print pk_dc_{code}",
                 f"ac lin 1 {BOOST_FREQ:g} {BOOST_FREQ:g}",
                 f"let pk_hf_{code} = mag((v(outp)-v(outn))/(v(padp)-v(padn)))",
                 f"print pk_hf_{code}"]
    return (deck_head("ctle pk: peaking path boost over pkg codes")
            + front_end_lines(("padp", "padn"), ("vcm", "vcm"))
            + ac_source_lines() + adc_load_lines()
            + code_lines(0, FC_CODE, LFG_CODE, OS_CODE)
            + "\n".join(body + [".endc", ".end"]) + "\n")


def op_deck():
    """Operating point of the blocks one by one: the current each returns to vss."""
    body = [".control", "op"]
    for block in BLOCKS:
        body.append(f"let vss_{block}_ma = i(Vss{block})*1e3")
    body += ["print " + " ".join(f"vss_{block}_ma" for block in BLOCKS), ".endc", ".end"]
    return (deck_head("ctle op: block currents")
            + front_end_lines(("padp", "padn"), ("padp", "padn"))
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
            "print afe_supply_ma out_cm_v ladder_mid_v vcm_v out_offset_mv", ".endc", ".end"]
    return (deck_head("ctle afe op: supply and common modes")
            + afe_lines() + ac_source_lines() + adc_load_lines()
            + code_lines(PKG_CODE, FC_CODE, LFG_CODE, OS_CODE)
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


def tran_deck(title, bits, scale, pk_in, lf_in, codes, stop):
    """Transient through the channel; whole rx_afe when both paths see the pads."""
    whole = pk_in == lf_in == ("padp", "padn")
    summing = "v(xafe.sump)-v(xafe.sumn)" if whole else "v(sump)-v(sumn)"
    body = [".control", f"tran 1p {stop:.6g} 0 2p",
            f"wrdata out.txt v(outp)-v(outn) v(padp)-v(padn) {summing}", ".endc", ".end"]
    return (deck_head(title) + channel_text()
            + (afe_lines() if whole else front_end_lines(pk_in, lf_in))
            + transmitter_lines(bits, scale, "padp", "padn")
            + adc_load_lines() + code_lines(*codes)
            + "\n".join(body) + "\n")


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
    return lf_figures(20 * np.log10(gains)), gains


def measure_pk():
    log = run_deck("ctle_pk", pk_deck())
    values = spice.measures(log)
    low = spice.require(values, [f"pk_dc_{code}" for code in range(8)], "ctle_pk")
    high = spice.require(values, [f"pk_hf_{code}" for code in range(8)], "ctle_pk")
    return boost_figures(high, low), low, high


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
    return figures


def measure_compression():
    bits = list(prbs7(PRBS_BITS))
    stop = 100e-12 + CHANNEL_LAG + PRBS_BITS * UI
    codes = (PKG_CODE, FC_CODE, LFG_CODE, OS_CODE)
    records = {}
    for tag, scale in (("full", 1.0), ("small", SMALL_SCALE)):
        records[tag] = run_tran(f"ctle_comp_{tag}",
                                tran_deck(f"ctle compression: peaking path, swing x{scale:g}",
                                          bits, scale, ("padp", "padn"), ("vcm", "vcm"),
                                          codes, stop))
    time, large, pad, summing = records["full"]
    small = np.interp(time, records["small"][0], records["small"][1])
    small_summing = np.interp(time, records["small"][0], records["small"][3])
    return {"pk_compression_pct": compression_pct(time, summing, small_summing, 1 / SMALL_SCALE),
            "out_compression_pct": compression_pct(time, large, small, 1 / SMALL_SCALE),
            "pad_peak_mv": float(np.max(np.abs(pad - pad[0])) * 1e3),
            "out_peak_mv": float(np.max(np.abs(large - large[0])) * 1e3)}


def measure_pulse(lfg_codes):
    """ADC-input pulse response of the whole front end through the channel."""
    results = {}
    stop = 100e-12 + CHANNEL_LAG + (PULSE_LEAD + 1 + PULSE_TAIL) * UI
    for lfg in lfg_codes:
        codes = (PKG_CODE, FC_CODE, lfg, OS_CODE)
        records = []
        for tag, lead in (("pos", 0), ("neg", 1)):
            bits = [lead] * PULSE_LEAD + [1 - lead] + [lead] * PULSE_TAIL
            records.append(run_tran(f"ctle_pulse_{lfg}_{tag}",
                                    tran_deck(f"ctle pulse: lfg {lfg}, {tag}", bits, 1.0,
                                              ("padp", "padn"), ("padp", "padn"), codes, stop)))
        time = records[0][0]
        negative = np.interp(time, records[1][0], records[1][1])
        results[lfg] = pulse_cursors(time, records[0][1], negative) * 1e3
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pulse", nargs="*", type=int, metavar="LFG",
                        help="also print the ADC-input pulse response at these lfg codes")
    args = parser.parse_args(argv)

    corner = spice.current_corner()
    print(f"# corner {corner['name']}, codes pkg {PKG_CODE} fc {FC_CODE} "
          f"lfg {LFG_CODE} os {OS_CODE}, schematic")
    figures = {}
    try:
        lf, lf_gains = measure_lf()
        pk, pk_low, pk_high = measure_pk()
        figures.update(lf)
        figures.update(pk)
        figures.update(measure_compression())
        figures.update(measure_op())
        print("# lf gain by code (V/V): " + " ".join(f"{gain:.3f}" for gain in lf_gains))
        print("# pk gain 1 MHz by code: " + " ".join(f"{gain:.3f}" for gain in pk_low))
        print("# pk gain 4 GHz by code: " + " ".join(f"{gain:.3f}" for gain in pk_high))
        if args.pulse is not None:
            for lfg, cursors in measure_pulse(args.pulse or [LFG_CODE]).items():
                print(f"# pulse lfg {lfg}: h-1 h0 h1 h2 h3 h4 (mV) = "
                      + " ".join(f"{value:.1f}" for value in cursors))
    except (spice.SimulationError, ValueError, OSError) as error:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        print(f"ctle: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
