# ==============================================================================
# plot_training.py : trained codes against word clocks
# ==============================================================================
# Run as python3 -m model.plot_training RESULT.json FILE.png from the project
# root, RESULT.json being the result file of a loop run or a file that holds
# its trace as a list of entries under "trace".

import argparse
import io
import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

from model.rtl_loop import STATES, LoopError, result_of

PHASE_COLOURS = {1: "#f2e6d9", 2: "#e6f0e0", 3: "#e3ebf5", 5: "#f5dcdc"}


def columns(trace):
    """Trace entries as arrays by name; an empty or partial trace fails."""
    if not trace:
        raise ValueError("the result holds no trace")
    names = ["word", "state", "pk_gain", "lf_gain", "offset", "level", "dfe_tap", "ffe_pre",
             "ffe_post"]
    try:
        table = {name: np.array([entry[name] for entry in trace], dtype=float) for name in names}
        table["trim"] = np.array([[entry[f"trim{k}"] for k in range(14)] for entry in trace],
                                 dtype=float)
    except (KeyError, TypeError) as error:
        raise ValueError(f"trace entry without {error}") from error
    return table


def shade_phases(axes, word, state):
    """Background bands for trim, offset cal, adaptation and fail."""
    start = 0
    for n in range(1, len(word) + 1):
        if n == len(word) or state[n] != state[start]:
            colour = PHASE_COLOURS.get(int(state[start]))
            if colour:
                axes.axvspan(word[start], word[min(n, len(word) - 1)], color=colour, linewidth=0)
            start = n


def trace_of(data):
    """The trace of a loop run's result file, or of a file that holds it alone."""
    if "trace_columns" in data:
        return result_of(data).trace
    if not isinstance(data.get("trace"), list):
        raise ValueError("no trace in the file")
    return data["trace"]


def plot(trace, path, title="training"):
    """Codes against word clocks from a trace, as a small PNG."""
    table = columns(trace)
    word = table["word"]
    figure, panels = plt.subplots(3, 1, figsize=(6.0, 5.4), dpi=80, sharex=True)

    # gains
    axes = panels[0]
    shade_phases(axes, word, table["state"])
    axes.step(word, table["pk_gain"], where="post", label="pk_gain")
    axes.step(word, table["lf_gain"], where="post", label="lf_gain")
    axes.set_ylabel("code")
    axes.set_ylim(-0.5, 15.5)

    # offset DAC and trims
    axes = panels[1]
    shade_phases(axes, word, table["state"])
    axes.fill_between(word, table["trim"].min(axis=1), table["trim"].max(axis=1), step="post",
                      color="tab:grey", alpha=0.4, linewidth=0, label="trim (14)")
    axes.step(word, table["offset"], where="post", color="tab:green", label="offset")
    axes.set_ylabel("code")
    axes.set_ylim(-1, 64)

    # level and taps
    axes = panels[2]
    shade_phases(axes, word, table["state"])
    for name in ("level", "dfe_tap", "ffe_pre", "ffe_post"):
        axes.step(word, table[name], where="post", label=name)
    axes.set_ylabel("code")
    axes.set_xlabel("word clocks from reset release")

    for axes in panels:
        axes.legend(fontsize=7, loc="center right", ncol=2)
        axes.tick_params(labelsize=7)
    labels = ", ".join(f"{STATES[state]}" for state in PHASE_COLOURS)
    panels[0].set_title(f"{title} (bands: {labels})", fontsize=9)
    figure.tight_layout()

    # a 64-colour palette keeps the file small
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="trained codes against word clocks")
    parser.add_argument("result", help="result.json of a loop run, or a file with its trace")
    parser.add_argument("output", help="PNG file")
    parser.add_argument("--title", help="title, by default the file's corner")
    args = parser.parse_args(argv)
    try:
        with open(args.result) as handle:
            data = json.load(handle)
        title = args.title or f"training at {data.get('corner', 'an unnamed plant')}"
        plot(trace_of(data), args.output, title)
    except (OSError, json.JSONDecodeError, KeyError, ValueError, LoopError) as error:
        print(f"plot_training: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
