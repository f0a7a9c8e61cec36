# ==============================================================================
# plot_eye.py : eye diagram of the ADC input from a lane run
# ==============================================================================
# Writes the eye diagram of the differential ADC input over the lane run's
# PRBS7 period, folded on two UI around the sampling instant. Run as
# python3 -m model.plot_eye RUN.npz FILE.png from the project root.

import argparse
import io
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

THRESHOLDS_MV = [-120, -80, -40, 0, 40, 80, 120]


def traces(time, voltage, first_sample, ui, window):
    """Two-UI traces centred on every sampling instant inside the window."""
    grid = np.linspace(-ui, ui, 201)
    start = first_sample + np.ceil((window[0] + ui - first_sample) / ui) * ui
    centres = np.arange(start, window[1] - ui, ui)
    if centres.size < 4:
        raise ValueError("the lane run holds fewer than 4 sampling instants")
    return grid, np.array([np.interp(centre + grid, time, voltage) for centre in centres])


def main(argv=None):
    parser = argparse.ArgumentParser(description="eye diagram of the ADC input")
    parser.add_argument("run", help="lane_adc.npz written by the lane bench")
    parser.add_argument("output", help="PNG file")
    parser.add_argument("--title", default="ADC input, transistor lane at tt, PRBS7")
    args = parser.parse_args(argv)

    try:
        data = np.load(args.run)
        time, voltage = data["time"], data["adc"]
        ui, phase, delay = float(data["ui"]), float(data["phase"]), float(data["tx_delay"])
        window = data["window"]
    except (OSError, KeyError) as error:
        print(f"plot_eye: {error}", file=sys.stderr)
        return 1
    grid, lines = traces(time, voltage, delay + phase, ui, window)

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=80)
    axes.plot(grid * 1e12, lines.T * 1e3, color="tab:blue", linewidth=0.4)
    for threshold in THRESHOLDS_MV:
        axes.axhline(threshold, color="grey", linewidth=0.6, linestyle=":")
    axes.axvline(0, color="tab:red", linewidth=1.0)
    axes.annotate("sampling instant", (0, 0.93), xycoords=("data", "axes fraction"),
                  xytext=(4, 0), textcoords="offset points", color="tab:red", fontsize=8)
    axes.set_xlabel("time from sampling instant (ps)")
    axes.set_ylabel("vip - vin (mV)")
    axes.set_title(args.title, fontsize=9)
    axes.set_xlim(grid[0] * 1e12, grid[-1] * 1e12)
    figure.tight_layout()

    # a 64-colour palette keeps the file small
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    image.save(args.output, optimize=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
