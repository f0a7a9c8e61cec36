# ==============================================================================
# test_rtl_prbs.py : PRBS checker counters in Icarus
# ==============================================================================

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_counters_saturate(tmp_path):
    image = tmp_path / "saturation.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
                    "tb/rx_prbs_saturation_tb.sv", "rtl/rx_prbs.sv"], cwd=ROOT, check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)

    # 6-bit counters: 20 clean words saturate the bit count at 63, then 10
    # inverted words (16 errors each) saturate the error count
    assert figures == {"clean_lock": "1", "clean_errors": "0", "clean_bits": "63",
                       "inverted_errors": "63", "inverted_bits": "63", "wrapped": "0"}
