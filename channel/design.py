# ==============================================================================
# design.py : element values of the coupler and the stripline
# ==============================================================================
# Run as python3 -m channel.design from the project root. It prints the values
# that channel/coupler.sp and channel/stripline.sp carry.

import numpy as np
from scipy.optimize import nnls

IMPEDANCE = 50.0                # ohm a side, 100 ohm differential
NEPER_DB  = 20.0 / np.log(10.0)

# coupler
COUPLING         = 0.8075        # backward coupling, (Z0e - Z0o) / (Z0e + Z0o)
QUARTER_WAVE     = 6e9          # Hz
COUPLER_SECTIONS = 8
COUPLER_LOSS_DB  = 0.15         # dB at 4 GHz along one line
COUPLER_CORNER   = 4e9          # Hz, one loss cell

# stripline
LINE_DELAY    = 1.69e-9         # s, 10 inches at er = 4.0
LINE_SECTIONS = 10
SECTION_DELAY = 2e-12           # s, base L and C of one ladder section
SKIN_DB       = 3.88            # dB at 4 GHz, grows as sqrt(f)
DIELECTRIC_DB = 4.85            # dB at 4 GHz, grows as f
LINE_CORNERS  = np.array([0.1e9, 0.6e9, 3.6e9, 21.6e9])
FIT_BAND      = (30e6, 40e9)


def line_loss_neper(frequency):
    """Target line loss with the delay taken out."""
    ratio = frequency / 4e9
    return (SKIN_DB * np.sqrt(ratio) + DIELECTRIC_DB * ratio) / NEPER_DB


def line_cells():
    """Series R || L cells whose resistance carries the whole line loss.

    Each shunt R - C cell is the dual of a series cell (R' = Z0^2 / R,
    C' = L / Z0^2), so the ladder stays at Z0 at every frequency, its
    propagation constant is Z / Z0 and Re Z / Z0 is the loss in nepers.
    """
    frequency = np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 400)
    target = IMPEDANCE * line_loss_neper(frequency)
    ratio = frequency[:, None] / LINE_CORNERS[None, :]
    basis = ratio**2 / (1.0 + ratio**2)
    resistance, _ = nnls(basis / target[:, None], np.ones_like(target))
    return resistance, resistance / (2 * np.pi * LINE_CORNERS)


def coupler_values():
    """Per-section L, mutual K, C to ground and mutual C, loss cell."""
    delay = 1 / (4 * QUARTER_WAVE) / COUPLER_SECTIONS
    even = IMPEDANCE * np.sqrt((1 + COUPLING) / (1 - COUPLING))
    odd = IMPEDANCE * np.sqrt((1 - COUPLING) / (1 + COUPLING))
    cell_r = 2 * IMPEDANCE * COUPLER_LOSS_DB / NEPER_DB / COUPLER_SECTIONS
    cell_l = cell_r / (2 * np.pi * COUPLER_CORNER)
    return {
        "section delay": delay,
        "Z0e": even,
        "Z0o": odd,
        "L": (even + odd) / 2 * delay,
        "K": COUPLING,
        "Cg": delay / even,
        "Cm": (delay / odd - delay / even) / 2,
        "Rs": cell_r,
        "Ls": cell_l,
        "Rd": IMPEDANCE**2 / cell_r,
        "Cd": cell_l / IMPEDANCE**2,
    }


def main():
    print("* coupler, one section")
    for name, value in coupler_values().items():
        print(f"{name:14s} {value:.5g}")

    resistance, inductance = line_cells()
    print("* stripline, one section")
    print(f"{'Lb':14s} {IMPEDANCE * SECTION_DELAY:.5g}")
    print(f"{'Cb':14s} {SECTION_DELAY / IMPEDANCE:.5g}")
    print(f"{'T TD':14s} {LINE_DELAY - LINE_SECTIONS * SECTION_DELAY:.5g}")
    for index, (r_total, l_total) in enumerate(zip(resistance, inductance), start=1):
        r_cell, l_cell = r_total / LINE_SECTIONS, l_total / LINE_SECTIONS
        print(f"Rc{index} Lc{index}        {r_cell:.5g}  {l_cell:.5g}")
        print(f"Rd{index} Cd{index}        {IMPEDANCE**2 / r_cell:.5g}  {l_cell / IMPEDANCE**2:.5g}")


if __name__ == "__main__":
    main()
