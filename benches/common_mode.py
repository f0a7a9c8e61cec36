# ==============================================================================
# common_mode.py : ADC input and ladder common mode over crossings
# ==============================================================================
# Run as python3 -m benches.common_mode from the project root. Each operating
# point is the lane's own deck at the start codes, and a crossing takes its
# process from a locked corner and overrides supply, temperature, rfac and cfac.

import os
import sys

from benches import lane, spice
from channel.transmitter import transmitter_lines

CM_RANGE = (0.35, 0.62)        # V, the comparator's characterised input common mode

# name, locked corner giving the process, vdd, temperature, rfac, cfac
CROSSINGS = [
    ("tt",              "tt",      None,  None, None, None),
    ("ss_hot",          "ss_hot",  None,  None, None, None),
    ("ss_cold",         "ss_cold", None,  None, None, None),
    ("ff_cold",         "ff_cold", None,  None, None, None),
    ("ff_hot",          "ff_hot",  None,  None, None, None),
    ("ss_cold_rlow",    "ss_cold", 0.665, -20,  0.8,  0.9),
    ("ss_cold_hv",      "ss_cold", 0.735, -20,  1.2,  1.1),
    ("ss_cold_hv_rlow", "ss_cold", 0.735, -20,  0.8,  0.9),
    ("ss_hot_rlow",     "ss_hot",  0.665, 105,  0.8,  0.9),
    ("ss_hot_hv",       "ss_hot",  0.735, 105,  1.2,  1.1),
    ("ss_hot_hv_rlow",  "ss_hot",  0.735, 105,  0.8,  0.9),
    ("ff_hot_lv",       "ff_hot",  0.665, 105,  0.8,  0.9),
    ("ff_hot_lv_rhigh", "ff_hot",  0.665, 105,  1.2,  1.1),
]
OVERRIDES = ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_RFAC", "SIGNOFF_CFAC")


class BenchError(RuntimeError):
    pass


def set_crossing(base, vdd, temp, rfac, cfac):
    """Environment of one crossing, as signoff would set it."""
    os.environ["CORNER"] = base
    os.environ.pop("SIGNOFF_CORNER", None)
    for key, value in zip(OVERRIDES, (vdd, temp, rfac, cfac)):
        if value is None:
            os.environ.pop(key, None)
        else:
            os.environ[key] = f"{value:g}"


def operating_point(folder, name):
    """ADC input and ladder midpoint common mode (V) of the lane deck's operating point."""
    body = (transmitter_lines([0], "txp", "txn") + "Xch  txp txn padp padn  channel\n"
            + lane.supplies(["afe", "s0", "s1"]) + lane.afe_line(lane.START, "vdd_afe")
            + lane.slices_lines([lane.TRIM_START] * lane.TRIMS))
    control = ("op\n"
               "let adc_common = (v(adp)+v(adn))/2\n"
               "let ladder_mid = (v(refp3)+v(refn3))/2\n"
               "print adc_common ladder_mid")
    log = spice.run(lane.deck(f"common mode at {name}", body, control, None), folder, name)
    return spice.require(spice.measures(log), ["adc_common", "ladder_mid"], name)


def within(value, bounds=CM_RANGE):
    return bounds[0] <= value <= bounds[1]


def main():
    if os.environ.get("SIGNOFF_HEADER"):
        print("common_mode: a signoff header fixes the corner; run this bench by hand",
              file=sys.stderr)
        return 1
    folder = spice.work_dir("common_mode")
    outside = 0
    print(f"{'crossing':<16} {'process':<7} {'vdd':>6} {'temp':>5} {'rfac':>5} {'cfac':>5} "
          f"{'adc_cm':>7} {'ladder':>7}")
    try:
        for name, base, vdd, temp, rfac, cfac in CROSSINGS:
            set_crossing(base, vdd, temp, rfac, cfac)
            corner = spice.current_corner()
            common, middle = operating_point(folder, name)
            params = corner["params"]
            print(f"{name:<16} {corner['process']:<7} {corner['vdd']:>6.3f} {corner['temp']:>5g} "
                  f"{params['rfac']:>5.2f} {params['cfac']:>5.2f} {common:>7.4f} {middle:>7.4f}")
            outside += (not within(common)) + (not within(middle))
    except (spice.SimulationError, lane.BenchError) as error:
        print(f"common_mode: {error}", file=sys.stderr)
        return 1
    print(f"cm_outside = {outside}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 1 if outside else 0


if __name__ == "__main__":
    sys.exit(main())
