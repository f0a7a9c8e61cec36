# ==============================================================================
# transmitter.py : bench NRZ transmitter as SPICE lines
# ==============================================================================

import numpy as np

UI        = 125e-12
EDGE      = 20e-12
DELAY     = 100e-12  # s, start of bit 0
SIDE_EMF  = 0.5      # V a side around the common mode, so +-1.0 V differential
SOURCE_R  = 50.0     # ohm a side, 100 ohm differential
PER_LINE  = 4        # PWL points on one netlist line


def edge_times(bits, ui=UI, edge=EDGE, delay=DELAY):
    """Breakpoints (time, level) of the differential EMF, level +1 or -1.

    Bit k holds from delay + k*ui to delay + (k+1)*ui. Each edge is linear and
    centred on the bit boundary, so its 50 % point lands on the boundary.
    """
    if len(bits) == 0:
        raise ValueError("transmitter needs at least one bit")
    if any(int(bit) not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")
    if edge <= 0 or edge >= ui:
        raise ValueError("edge must be positive and shorter than one UI")
    if delay < edge / 2:
        raise ValueError("delay must leave room for half an edge")

    levels = [1 if int(bit) else -1 for bit in bits]
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            boundary = delay + index * ui
            points.append((boundary - edge / 2, levels[index - 1]))
            points.append((boundary + edge / 2, levels[index]))
    return points


def emf(bits, time, ui=UI, edge=EDGE, delay=DELAY):
    """Differential EMF (p - n) at the given times, in volts."""
    points = edge_times(bits, ui, edge, delay)
    times = np.array([point[0] for point in points])
    levels = np.array([point[1] for point in points], dtype=float)
    return 2 * SIDE_EMF * np.interp(time, times, levels)


def pwl_lines(points, sign, common, scale=1.0):
    """Continuation lines of one side's PWL source."""
    values = [f"{time:.10g} {common + sign * scale * SIDE_EMF * level:.6g}"
              for time, level in points]
    return ["+ " + "  ".join(values[start:start + PER_LINE])
            for start in range(0, len(values), PER_LINE)]


def transmitter_lines(bits, node_p, node_n, ui=UI, edge=EDGE, delay=DELAY,
                      common=0.0, name="tx", scale=1.0):
    """SPICE lines of the transmitter driving node_p and node_n.

    Two PWL sources swing 0.5 V a side around common (1.0 V differential EMF
    for a 1, -1.0 V for a 0) behind 50 ohm a side, so a matched 100-ohm load
    sees 1.0 Vppd. scale sets a smaller swing for linear probes. The EMF
    nodes are <name>_emfp and <name>_emfn.
    """
    points = edge_times(bits, ui, edge, delay)
    emf_p, emf_n = f"{name}_emfp", f"{name}_emfn"
    lines = [f"* transmitter {name}: {len(bits)} bits, UI {ui:.4g} s, edges {edge:.4g} s"]
    lines.append(f"V{name}p  {emf_p}  0  PWL(")
    lines += pwl_lines(points, +1, common, scale)
    lines.append("+ )")
    lines.append(f"V{name}n  {emf_n}  0  PWL(")
    lines += pwl_lines(points, -1, common, scale)
    lines.append("+ )")
    lines.append(f"R{name}p  {emf_p}  {node_p}  {SOURCE_R:g}")
    lines.append(f"R{name}n  {emf_n}  {node_n}  {SOURCE_R:g}")
    return "\n".join(lines) + "\n"
