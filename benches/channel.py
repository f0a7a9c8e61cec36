# ==============================================================================
# channel.py : channel loss, slope and pulse check, loss plot
# ==============================================================================
# Run as python3 -m benches.channel [--plot FILE] from the project root.

import argparse
import sys

import numpy as np

from benches import spice
from channel.netlist import channel_text
from channel.transmitter import transmitter_lines
from model import spectrum

SAMPLES   = 8192         # pulse record, one period for the inverse FFT
STEP      = 1e-12        # s, record step and largest time step
TERMINATE = 50           # ohm a side
PAD       = "150f"       # a side at the receive end
DEVICES   = {"channel": "channel", "line": "stripline", "coupler": "coupler"}
PLOT_BAND = (10e6, 20e9)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def load_lines(tag, node_p, node_n):
    return "\n".join([
        f"Rl{tag}p  {node_p}  0  {TERMINATE}",
        f"Rl{tag}n  {node_n}  0  {TERMINATE}",
        f"Cl{tag}p  {node_p}  0  {PAD}",
        f"Cl{tag}n  {node_n}  0  {PAD}",
    ]) + "\n"


def ac_deck(bins):
    """Each device between ac sources and loads, with SDD21 = 2 (vop - von) / EMF."""
    parts = ["channel ac: SDD21 of channel, line and coupler", channel_text()]
    for tag, subckt in DEVICES.items():
        parts.append(f"* {tag}\n"
                     f"Vs{tag}p  s{tag}p  0  dc 0 ac 0.5\n"
                     f"Vs{tag}n  s{tag}n  0  dc 0 ac -0.5\n"
                     f"Rs{tag}p  s{tag}p  i{tag}p  {TERMINATE}\n"
                     f"Rs{tag}n  s{tag}n  i{tag}n  {TERMINATE}\n"
                     f"X{tag}  i{tag}p i{tag}n o{tag}p o{tag}n  {subckt}\n"
                     + load_lines(tag, f"o{tag}p", f"o{tag}n"))
    sdd21 = " ".join(f"sdd21_{tag}" for tag in DEVICES)
    lets = "\n".join(f"let sdd21_{tag} = 2*(v(o{tag}p)-v(o{tag}n))" for tag in DEVICES)
    parts.append(f""".control
set wr_singlescale
set wr_vecnames
ac dec 100 {PLOT_BAND[0]:g} {PLOT_BAND[1]:g}
{lets}
wrdata sweep.txt {sdd21}
ac lin {bins.size - 1} {bins[1]:.12g} {bins[-1]:.12g}
let sdd21_channel = 2*(v(ochannelp)-v(ochanneln))
wrdata bins.txt sdd21_channel
.endc
.end
""")
    return "\n".join(parts)


def pulse_deck():
    """One-UI pulse of the bench transmitter through the channel."""
    transmitter = transmitter_lines([0, 1, 0], "txp", "txn")
    stop = SAMPLES * STEP
    return "\n".join([
        "channel tran: one-UI pulse",
        channel_text(),
        transmitter,
        "Xchannel  txp txn rxp rxn  channel",
        load_lines("rx", "rxp", "rxn"),
        f""".control
set wr_singlescale
set wr_vecnames
tran {STEP:g} {stop:g} 0 {STEP:g}
linearize
let emf = v(tx_emfp)-v(tx_emfn)
let rx = v(rxp)-v(rxn)
wrdata pulse.txt emf rx
.endc
.end
"""])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(sweep, bins, pulse):
    frequency = sweep["frequency"]
    loss = spectrum.loss_db(frequency, sweep["sdd21_channel"], 4e9)
    line_loss = spectrum.loss_db(frequency, sweep["sdd21_line"], 4e9)
    slope = spectrum.slope_db_per_decade(frequency, sweep["sdd21_coupler"], 100e6, 1e9)

    # The wave into a matched load is half the EMF, and the channel blocks dc.
    wave = pulse["emf"][:SAMPLES] / 2
    transfer = np.concatenate([[0.0], bins["sdd21_channel"]])
    expected = spectrum.pulse_from_transfer(wave, transfer)
    error = spectrum.error_percent(expected, pulse["rx"][:SAMPLES])
    return {
        "loss_4g_db": loss,
        "line_loss_4g_db": line_loss,
        "coupler_slope_db_dec": slope,
        "pulse_err_pct": error,
    }


def plot(sweep, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    frequency = sweep["frequency"] / 1e9
    for tag, label in [("channel", "channel"), ("line", "10-inch line"), ("coupler", "one coupler")]:
        gain = 20 * np.log10(np.abs(sweep[f"sdd21_{tag}"]))
        axes.semilogx(frequency, gain, label=label)
        at_4g = -spectrum.loss_db(sweep["frequency"], sweep[f"sdd21_{tag}"], 4e9)
        axes.plot([4.0], [at_4g], "k.", markersize=6)
        axes.annotate(f"{at_4g:.1f} dB", (4.0, at_4g), textcoords="offset points",
                      xytext=(5, 3), fontsize=7)
    axes.axvline(4.0, color="0.6", linewidth=0.8, linestyle=":")
    axes.set_xlim(PLOT_BAND[0] / 1e9, PLOT_BAND[1] / 1e9)
    ticks = [0.01, 0.1, 1, 4, 10, 20]
    axes.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axes.set_ylim(-60, 5)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|SDD21| (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="channel loss, coupler slope and pulse check")
    parser.add_argument("--plot", help="write the |SDD21| plot to this PNG")
    arguments = parser.parse_args()

    # The channel uses no listed cell, but signoff requires the netlist to be read.
    spice.cells_text([])

    folder = spice.work_dir("channel")
    for name in ("sweep.txt", "bins.txt", "pulse.txt"):
        (folder / name).unlink(missing_ok=True)
    bins = spectrum.transfer_bins(SAMPLES, STEP)
    try:
        spice.run(ac_deck(bins), folder, "channel_ac")
        spice.run(pulse_deck(), folder, "channel_pulse")
        sweep = spectrum.read_wrdata(folder / "sweep.txt")
        binned = spectrum.read_wrdata(folder / "bins.txt")
        pulse = spectrum.read_wrdata(folder / "pulse.txt")
        if not np.allclose(binned["frequency"], bins[1:], rtol=1e-6):
            raise spectrum.DataError("ac bins do not match the pulse record")
        if pulse["time"].size < SAMPLES or \
                not np.allclose(pulse["time"][:SAMPLES], np.arange(SAMPLES) * STEP, atol=STEP / 100):
            raise spectrum.DataError("pulse record is not on the FFT grid")
        values = figures(sweep, binned, pulse)
        if arguments.plot:
            plot(sweep, arguments.plot)
    except (spice.SimulationError, spectrum.DataError) as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"channel: vector {error} missing", file=sys.stderr)
        return 1

    for name, value in values.items():
        if not np.isfinite(value):
            print(f"channel: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
