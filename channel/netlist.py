# ==============================================================================
# netlist.py : subcircuit text of the board channel
# ==============================================================================

from pathlib import Path

FOLDER = Path(__file__).resolve().parent
FILES  = ["coupler.sp", "stripline.sp", "channel.sp"]


def channel_text():
    """Subcircuits coupler, stripline and channel, ready to paste in a deck."""
    return "\n".join((FOLDER / name).read_text() for name in FILES)
