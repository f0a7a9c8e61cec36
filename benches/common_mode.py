# ==============================================================================
# common_mode.py : ADC input and ladder common mode over crossings
# ==============================================================================
# Run as python3 -m benches.common_mode [--step] from the project root. Each
# operating point is the lane's own deck at the start codes, and a crossing
# takes its process from a locked corner and overrides supply, temperature,
# rfac and cfac. --step instead pulls both ADC inputs down by a current step
# at the locked corners and follows the ladder servo's gap.

import argparse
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

# Servo step: 10 uA more into both summer outputs lowers the ADC input's
# common mode by about 5 mV; the gap is read from the step to its end.
STEP_CURRENT = 10e-6     # A, into each output
STEP_AT      = 2e-9      # s
STEP_EDGE    = 20e-12    # s
STEP_STOP    = 12e-9     # s
SETTLE_AFTER = 2e-9      # s, the gap is judged from here on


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


def lane_body():
    """The lane deck's circuit at the start codes, the transmitter at rest."""
    return (transmitter_lines([0], "txp", "txn") + "Xch  txp txn padp padn  channel\n"
            + lane.supplies(["afe", "s0", "s1"]) + lane.afe_line(lane.START, "vdd_afe")
            + lane.slices_lines([lane.TRIM_START] * lane.TRIMS))


def operating_point(folder, name):
    """ADC input and ladder midpoint common mode (V) of the lane deck's operating point."""
    body = lane_body()
    control = ("op\n"
               "let adc_common = (v(adp)+v(adn))/2\n"
               "let ladder_mid = (v(refp3)+v(refn3))/2\n"
               "print adc_common ladder_mid")
    log = spice.run(lane.deck(f"common mode at {name}", body, control, None), folder, name)
    return spice.require(spice.measures(log), ["adc_common", "ladder_mid"], name)


def step_response(folder, name):
    """Gap (ADC input less ladder midpoint common mode, V) at rest, its worst
    after the step, and its worst from SETTLE_AFTER past the step to the end."""
    pulse = f"pulse(0 {STEP_CURRENT:g} {STEP_AT:g} {STEP_EDGE:g} {STEP_EDGE:g} 1 2)"
    body = lane_body() + f"Istp adp 0 {pulse}\nIstn adn 0 {pulse}\n"
    settled = STEP_AT + SETTLE_AFTER
    control = (f"tran 5p {STEP_STOP:g}\n"
               "let gap = (v(adp)+v(adn))/2 - (v(refp3)+v(refn3))/2\n"
               f"meas tran gap_rest find gap at={STEP_AT * 0.95:g}\n"
               f"meas tran most_high max gap from={STEP_AT:g} to={STEP_STOP:g}\n"
               f"meas tran most_low min gap from={STEP_AT:g} to={STEP_STOP:g}\n"
               f"meas tran later_high max gap from={settled:g} to={STEP_STOP:g}\n"
               f"meas tran later_low min gap from={settled:g} to={STEP_STOP:g}\n"
               # a max or min measure also prints its instant, so echo the bare values
               "echo gap_high = $&most_high\n"
               "echo gap_low = $&most_low\n"
               "echo late_high = $&later_high\n"
               "echo late_low = $&later_low")
    log = spice.run(lane.deck(f"servo step at {name}", body, control, None), folder, f"step_{name}")
    rest, high, low, late_high, late_low = spice.require(
        spice.measures(log), ["gap_rest", "gap_high", "gap_low", "late_high", "late_low"], name)
    return rest, max(high - rest, rest - low), max(late_high - rest, rest - late_low)


def step_main(folder):
    """Servo step at the locked corners, with the worst gap left 2 ns after it."""
    print(f"{'corner':<8} {'gap_mv':>7} {'peak_mv':>8} {'late_mv':>8}")
    worst_late = 0.0
    for name, base, *_ in CROSSINGS[:5]:
        set_crossing(base, None, None, None, None)
        rest, peak, late = step_response(folder, name)
        worst_late = max(worst_late, late)
        print(f"{name:<8} {rest * 1e3:>7.2f} {peak * 1e3:>8.2f} {late * 1e3:>8.2f}")
    print(f"servo_late_mv = {worst_late * 1e3:.2f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


def within(value, bounds=CM_RANGE):
    return bounds[0] <= value <= bounds[1]


def main():
    if os.environ.get("SIGNOFF_HEADER"):
        print("common_mode: a signoff header fixes the corner; run this bench by hand",
              file=sys.stderr)
        return 1
    parser = argparse.ArgumentParser(description="ADC input and ladder common mode")
    parser.add_argument("--step", action="store_true", help="the ladder servo's step response")
    args = parser.parse_args()
    folder = spice.work_dir("common_mode")
    if args.step:
        try:
            return step_main(folder)
        except (spice.SimulationError, lane.BenchError) as error:
            print(f"common_mode: {error}", file=sys.stderr)
            return 1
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
