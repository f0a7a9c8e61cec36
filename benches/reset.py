# ==============================================================================
# reset.py : unknown rx_top output bits after reset, in Icarus
# ==============================================================================
# Run as python3 -m benches.reset from the project root.

import re
import subprocess
import sys

from benches import spice

ROOT      = spice.ROOT
TESTBENCH = ROOT / "tb" / "rx_reset_tb.sv"
MAKEFILE  = ROOT / "mk" / "rtl.mk"
FIGURES   = ("unknown_bits", "checked_bits")


class ResetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Sources and runs
# ------------------------------------------------------------------------------

def rtl_sources():
    """The RTL source list of mk/rtl.mk, so that the test reads the same design."""
    text = MAKEFILE.read_text()
    match = re.search(r"^RTL_SOURCES\s*:=((?:[^\n]*\\\n)*[^\n]*)$", text, re.MULTILINE)
    if not match:
        raise ResetError(f"no RTL_SOURCES in {MAKEFILE}")
    sources = match.group(1).replace("\\\n", " ").split()
    if not sources or any(not (ROOT / source).is_file() for source in sources):
        raise ResetError(f"RTL_SOURCES in {MAKEFILE} names a missing file")
    return [str(ROOT / source) for source in sources]


def compile_bench(folder):
    image = folder / "rx_reset_tb.vvp"
    image.unlink(missing_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-s", "rx_reset_tb", "-o", str(image),
                             str(TESTBENCH)] + rtl_sources(), capture_output=True, text=True)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.exists():
        raise ResetError(f"iverilog failed:\n{result.stderr.strip()}")
    return image


def simulate(image, plusargs=()):
    result = subprocess.run(["vvp", "-n", str(image)] + list(plusargs), capture_output=True,
                            text=True)
    if result.returncode != 0:
        raise ResetError(f"vvp failed:\n{result.stderr.strip()}")
    return result.stdout


def parse_figures(text):
    """unknown_bits and checked_bits, each once, from the testbench's output."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        if match.group(1) in values:
            raise ResetError(f"{match.group(1)} printed twice")
        values[match.group(1)] = int(match.group(2))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise ResetError(f"the testbench printed no {', '.join(missing)}")
    if values["checked_bits"] == 0 or values["unknown_bits"] > values["checked_bits"]:
        raise ResetError(f"unknown_bits {values['unknown_bits']} of checked_bits "
                         f"{values['checked_bits']} can't be")
    return values


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    folder = spice.work_dir("reset")
    try:
        figures = parse_figures(simulate(compile_bench(folder)))
    except (ResetError, OSError) as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {spice.cpu_seconds():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
