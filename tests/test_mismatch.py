# ==============================================================================
# test_mismatch.py : shared mismatch draw and its deck lines
# ==============================================================================

import numpy as np
import pytest

from benches import mismatch

DECK = """deck title
.subckt pair a b vss
Nleft   a  a  vss vss nmos_lvt l=20n nfin=4
Nright  b  a  vss vss nmos_lvt
+ l=20n nfin=1   $ continued line
Rload   a  b  1k
.ends pair
.subckt twin a vss
Xone  a b vss  pair
Xtwo  a c vss  pair
.ends twin
Xtop  n1 0  twin
Nsolo n2 n2 0 0 pmos_lvt l=20n nfin=2
.control
noise v(n1) Vin dec 10 1 1g
.endc
.end
"""


def test_device_names_follow_ngspice():
    found = mismatch.devices(DECK)
    assert found == {"n.xtop.xone.nleft": 4, "n.xtop.xone.nright": 1,
                     "n.xtop.xtwo.nleft": 4, "n.xtop.xtwo.nright": 1, "nsolo": 2}


def test_same_seed_repeats_and_seeds_differ():
    found = mismatch.devices(DECK)
    assert mismatch.draw(3, found) == mismatch.draw(3, found)
    assert mismatch.draw(3, found) != mismatch.draw(4, found)


def test_value_does_not_depend_on_the_deck():
    alone = mismatch.draw(5, {"n.xtop.xone.nleft": 4})
    assert alone["n.xtop.xone.nleft"] == mismatch.draw(5, mismatch.devices(DECK))["n.xtop.xone.nleft"]


def test_sigma_scales_with_fins():
    one = np.array([mismatch.value(1, f"n.x{k}", 1) for k in range(4000)])
    four = np.array([mismatch.value(1, f"n.x{k}", 4) for k in range(4000)])
    assert one.std() == pytest.approx(15e-3, rel=0.05)
    assert four.std() == pytest.approx(7.5e-3, rel=0.05)


def test_keys_unique():
    with pytest.raises(mismatch.MismatchError, match="twice"):
        mismatch.devices(DECK.replace("Nsolo n2", "Nleft n2").replace(
            "Xtop  n1 0  twin", "Xtop  n1 0  twin\nNleft n3 n3 0 0 nmos_lvt nfin=1"))
    lane = mismatch.devices(mismatch.lane_text())
    assert len(lane) == len(set(lane))
    assert sum(key.startswith("n.xs1.xc6.") for key in lane) > 0


def test_include_round_trip(tmp_path):
    values = mismatch.draw(2, mismatch.devices(DECK))
    path = tmp_path / "draw.inc"
    mismatch.write_include(path, 2, values)
    read = mismatch.read_include(path)
    assert read.keys() == values.keys()
    assert all(abs(read[key] - values[key]) < 1e-9 for key in values)
    lines = mismatch.control_lines(path, DECK).splitlines()
    assert lines[0].startswith("alter @n.xtop.xone.nleft[delvtrand] = ")
    assert len(lines) == 5


def test_missing_device_fails(tmp_path):
    path = tmp_path / "draw.inc"
    mismatch.write_include(path, 2, mismatch.draw(2, mismatch.devices(DECK)))
    grown = DECK.replace("Nsolo", "Nextra n2 n2 0 0 nmos_lvt l=20n nfin=1\nNsolo")
    with pytest.raises(mismatch.MismatchError, match="nextra"):
        mismatch.control_lines(path, grown)


def test_garbled_include_and_hidden_devices_fail(tmp_path):
    path = tmp_path / "draw.inc"
    path.write_text("alter @n.x1.n1[delvtrand] = 1e-3\nnot an alter line\n")
    with pytest.raises(mismatch.MismatchError, match="not an alter line"):
        mismatch.read_include(path)
    with pytest.raises(mismatch.MismatchError, match="out of sight"):
        mismatch.devices(DECK.replace(".end\n", ".include cells.sp\n.end\n"))
    with pytest.raises(mismatch.MismatchError, match="no nfin"):
        mismatch.devices("title\nN1 a a 0 0 nmos_lvt l=20n\n")


def test_bench_loads_are_exempt():
    deck = DECK + ".subckt bench_gate_load in vdd vss\nNg in in vss vss nmos_lvt nfin=1\n.ends\n"
    deck = deck.replace("Nsolo", "Xload n1 vdd 0 bench_gate_load\nNsolo")
    assert "n.xload.ng" not in mismatch.devices(deck, mismatch.BENCH_LOADS)
    assert "n.xload.ng" in mismatch.devices(deck)
