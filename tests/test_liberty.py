# ==============================================================================
# test_liberty.py : setup tables read from a Liberty file
# ==============================================================================

from pathlib import Path

import pytest

from benches import liberty

CASE = Path(__file__).parent / "cases" / "liberty" / "flop.lib"
PS   = 1e-12


def rise(data, clock):
    """The case's unconditional rise table, in ps."""
    return 10 + data / 10 - clock / 20


def test_table_points_and_directions():
    setup = liberty.setup_rising(CASE, "DFFTEST")
    assert setup.library == "flop_test"
    assert setup.at(True, 10 * PS, 10 * PS) == pytest.approx(10.5 * PS)
    assert setup.at(True, 40 * PS, 40 * PS) == pytest.approx(12 * PS)
    assert setup.at(False, 40 * PS, 40 * PS) == pytest.approx(4 * PS)


@pytest.mark.parametrize("data, clock", [(15, 15), (30, 12), (12, 30), (40, 20), (20, 40)])
def test_interpolation_between_points_and_both_axes(data, clock):
    setup = liberty.setup_rising(CASE, "DFFTEST")
    assert setup.at(True, data * PS, clock * PS) == pytest.approx(rise(data, clock) * PS)
    assert setup.at(False, data * PS, clock * PS) == pytest.approx((rise(data, clock) - 8) * PS)


def test_extension_past_the_table_is_linear():
    setup = liberty.setup_rising(CASE, "DFFTEST")
    assert setup.at(True, 5 * PS, 80 * PS) == pytest.approx(rise(5, 80) * PS)
    assert setup.at(True, 60 * PS, 2 * PS) == pytest.approx(rise(60, 2) * PS)


def test_swapped_template_axes_transpose_the_table(tmp_path):
    text = CASE.read_text().replace(
        "variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;",
        "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;")
    path = tmp_path / "swapped.lib"
    path.write_text(text)
    swapped = liberty.setup_rising(path, "DFFTEST")
    # the data slew now indexes the columns: rise(d, c) is read as rise(c, d)
    assert swapped.at(True, 40 * PS, 10 * PS) == pytest.approx(rise(10, 40) * PS)
    assert swapped.at(True, 40 * PS, 10 * PS) != pytest.approx(rise(40, 10) * PS)


def test_time_unit_scales_the_table(tmp_path):
    path = tmp_path / "ns.lib"
    path.write_text(CASE.read_text().replace('time_unit : "1ps";', 'time_unit : "1ns";'))
    setup = liberty.setup_rising(path, "DFFTEST")
    assert setup.at(True, 20e-9, 20e-9) == pytest.approx(11e-9)


def test_missing_file_cell_or_arc_fails(tmp_path):
    with pytest.raises(liberty.LibertyError):
        liberty.setup_rising(tmp_path / "absent.lib", "DFFTEST")
    with pytest.raises(liberty.LibertyError):
        liberty.setup_rising(CASE, "DFFNONE")
    with pytest.raises(liberty.LibertyError):
        liberty.setup_rising(CASE, "INVTEST", pin="A")
    with pytest.raises(liberty.LibertyError):
        liberty.setup_rising(CASE, "DFFTEST", clock="CLKB")


@pytest.mark.parametrize("old, new", [
    ("        fall_constraint (constraint_template_3x3) {\n          values ( \\\n"
     "            \"2.5, 2, 1\"", "        fall_constraint (constraint_template_3x3) {\n"
     "          values ( \\\n            \"2.5, 2, x\""),
    ('"13.5, 13, 12"', '"13.5, 13"'),
    ('index_1 ("10, 20, 40");\n    index_2 ("10, 20, 40");',
     'index_1 ("10, 40, 20");\n    index_2 ("10, 20, 40");'),
    ('time_unit : "1ps";', 'time_unit : "1fortnight";'),
    ("  cell (DFFTEST) {", "  cell (DFFTEST) {{"),
    ("library (flop_test) {", "library (flop_test) "),
])
def test_garbled_file_fails(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(liberty.LibertyError):
        liberty.setup_rising(path, "DFFTEST")


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(CASE.read_text()[:-40])
    with pytest.raises(liberty.LibertyError):
        liberty.setup_rising(path, "DFFTEST")
