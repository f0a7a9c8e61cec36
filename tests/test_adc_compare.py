# ==============================================================================
# test_adc_compare.py : latch readout against bisection
# ==============================================================================

import json

import pytest

from benches import adc_compare


def write_run(folder, seed, thresholds, codes, taps=0.0):
    rows = [{"seed": seed, "slice": j // 7, "k": j % 7, "code": code, "threshold": threshold,
             "error": threshold - taps} for j, (threshold, code) in enumerate(zip(thresholds,
                                                                                 codes))]
    (folder / f"seed{seed}").mkdir(parents=True)
    (folder / f"seed{seed}" / "rows.json").write_text(json.dumps({"rows": rows}))


def test_compare_counts_codes_and_threshold_differences(tmp_path):
    latch, bisection = tmp_path / "latch", tmp_path / "bisection"
    write_run(latch, 1, [0.001] * 14, [32] * 13 + [33])
    write_run(bisection, 1, [0.0005] * 14, [32] * 14)
    write_run(bisection, 2, [0.0] * 14, [32] * 14)
    figures = adc_compare.compare(adc_compare.seed_rows(latch), adc_compare.seed_rows(bisection))
    assert figures["seeds"] == 1
    assert (figures["same_code"], figures["other_code"]) == (13, 1)
    assert figures["threshold_mean_mv"] == pytest.approx(0.5)
    assert figures["threshold_worst_mv"] == pytest.approx(0.5)
    assert figures["latch_trimmed_mv"] == pytest.approx(1.0)


def test_compare_without_shared_seeds_fails(tmp_path):
    latch, bisection = tmp_path / "latch", tmp_path / "bisection"
    write_run(latch, 1, [0.0] * 14, [32] * 14)
    write_run(bisection, 2, [0.0] * 14, [32] * 14)
    with pytest.raises(adc_compare.CompareError, match="no seed"):
        adc_compare.compare(adc_compare.seed_rows(latch), adc_compare.seed_rows(bisection))
    with pytest.raises(adc_compare.CompareError, match="no seed rows"):
        adc_compare.seed_rows(tmp_path / "empty")
