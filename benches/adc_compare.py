# ==============================================================================
# adc_compare.py : latch readout against bisection, seed by seed
# ==============================================================================
# Run as python3 -m benches.adc_compare [--corner NAME] after make adc-bench
# and make adc-bisection at that corner; each leaves rows.json in its seeds'
# folders under build/benches/.

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from benches import spice


class CompareError(RuntimeError):
    pass


def seed_rows(folder):
    """seed: rows of one method's run folder."""
    found = {}
    for path in sorted(Path(folder).glob("seed*/rows.json")):
        rows = json.loads(path.read_text())["rows"]
        if rows:
            found[rows[0]["seed"]] = rows
    if not found:
        raise CompareError(f"no seed rows under {folder}")
    return found


def compare(latch, bisection):
    """Agreement of two runs over the seeds that both hold."""
    seeds = sorted(set(latch) & set(bisection))
    if not seeds:
        raise CompareError("the two runs share no seed")
    same_code, other_code = [], 0
    for seed in seeds:
        for mine, theirs in zip(latch[seed], bisection[seed]):
            if (mine["slice"], mine["k"]) != (theirs["slice"], theirs["k"]):
                raise CompareError(f"seed {seed}: rows in different order")
            if mine["code"] == theirs["code"]:
                same_code.append(mine["threshold"] - theirs["threshold"])
            else:
                other_code += 1
    differences = np.array(same_code)

    def worst(rows):
        return max(abs(row["error"]) for seed in seeds for row in rows[seed]) * 1e3

    return {
        "seeds":                 len(seeds),
        "comparators":           14 * len(seeds),
        "same_code":             len(same_code),
        "other_code":            other_code,
        "threshold_mean_mv":     float(differences.mean() * 1e3) if len(same_code) else float("nan"),
        "threshold_rms_mv":      float(np.sqrt(np.mean(differences ** 2)) * 1e3)
                                 if len(same_code) else float("nan"),
        "threshold_worst_mv":    float(np.abs(differences).max() * 1e3)
                                 if len(same_code) else float("nan"),
        "latch_trimmed_mv":      worst(latch),
        "bisection_trimmed_mv":  worst(bisection),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="ADC bench: latch readout against bisection")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--settle", type=int, help="the latch run's hold, when not the bench's")
    args = parser.parse_args(argv)
    base = spice.work_dir(f"adc_{args.corner}"
                          + (f"_settle{args.settle}" if args.settle is not None else ""))
    try:
        figures = compare(seed_rows(base),
                          seed_rows(base.parent / f"adc_{args.corner}_bisection"))
    except CompareError as error:
        print(f"adc_compare: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
