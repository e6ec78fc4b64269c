from pathlib import Path

import pytest

from basalt import datasheet, verilog
from basalt import cell as cells
from basalt import liberty_reader as liberty
from basalt.template import BasaltError, template

SMALL = Path(__file__).resolve().parent / "cases" / "liberty" / "small.lib"


@pytest.fixture(scope="module")
def library():
    return liberty.read(SMALL)


def cell_group(library, name):
    return next(group for group in library.all("cell") if group.names == [name])


def test_groups_and_attributes_are_read(library):
    inverter = cell_group(library, "hb_inv_x2")
    assert inverter.attributes["area"] == "9.6768"
    timing = inverter.one("pin", "Y").one("timing")
    assert liberty.table(library, timing.one("cell_rise"))[2] == [[0.01, 0.03], [0.05, 0.07]]


def test_interpolation_by_hand(library):
    rise = cell_group(library, "hb_inv_x2").one("pin", "Y").one("timing").one("cell_rise")
    point = {"input_net_transition": 0.105, "total_output_net_capacitance": 0.0055}
    assert liberty.at(library, rise, point) == pytest.approx(0.04)
    point = {"input_net_transition": 0.2, "total_output_net_capacitance": 0.001}
    assert liberty.at(library, rise, point) == pytest.approx(0.05)


def test_interpolation_follows_the_template_variables(library):
    timing = cell_group(library, "hb_inv_x2").one("pin", "Y").one("timing")
    point = {"input_net_transition": 0.2, "total_output_net_capacitance": 0.001}
    assert liberty.at(library, timing.one("cell_fall"), point) == pytest.approx(0.05)
    assert liberty.at(library, timing.one("cell_rise"), point) == pytest.approx(0.05)


def test_point_outside_the_grid_fails(library):
    rise = cell_group(library, "hb_inv_x2").one("pin", "Y").one("timing").one("cell_rise")
    with pytest.raises(BasaltError, match="outside its grid"):
        liberty.at(library, rise, {"input_net_transition": 0.21, "total_output_net_capacitance": 0.001})


@pytest.mark.parametrize("text, message", [
    ("library (x) { cell (a) { area : 1 ; }", "is not closed"),
    ("library (x) { } }", "closes that never opened"),
    ("cell (a) { }", "holds 0 library groups"),
    ("library (x) { area 1 ; }", "cannot read"),
])
def test_garbled_liberty_fails(text, message):
    with pytest.raises(BasaltError, match=message):
        liberty.parse(text, "case")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(BasaltError, match="is missing"):
        liberty.read(tmp_path / "none.lib")


def test_specify_of_the_flop(library):
    cell = cells.load("hb_dff_c2mos_x1", None, template())
    lines = verilog.specify(library, cell_group(library, "hb_dff_c2mos_x1"), cell)
    assert lines == ["(posedge CLK => (Q +: D)) = (0.16, 0.15);", "$hold(posedge CLK, D, -0.01);", "$setup(D, posedge CLK, 0.055);"]


def test_specify_of_the_inverter_takes_each_edge(library):
    cell = cells.load("hb_inv_x2", None, template())
    assert verilog.specify(library, cell_group(library, "hb_inv_x2"), cell) == ["(A => Y) = (0.07, 0.07);"]


def test_datasheet_figures_at_the_operating_point(library):
    found = datasheet.figures(library, "hb_dff_c2mos_x1")
    assert found["D capacitance (fF)"] == pytest.approx(1.5)

    # the fall table is the larger, 0.025 + 0.02 a + 0.01 b ns with a = b = (0.1 - 0.01) / 0.19
    share = 0.09 / 0.19
    assert found["D setup to CLK (ps)"] == pytest.approx(1000 * (0.025 + 0.02 * share + 0.01 * share))


def test_datasheet_refuses_an_unknown_time_unit(library):
    library.attributes["time_unit"] = "1fs"
    with pytest.raises(BasaltError, match="time_unit 1fs"):
        datasheet.figures(library, "hb_inv_x2")
    library.attributes["time_unit"] = '"1ns"'


POWER = """library (x) {
  lu_table_template (t2) { variable_1 : input_net_transition; index_1 ("0.1, 0.2"); }
  power_lut_template (t2) { variable_1 : input_transition_time; index_1 ("0.1, 0.3"); }
  cell (a) { pin (A) { internal_power () { rise_power (t2) { values ("1, 3"); } } } }
}"""


def test_power_table_takes_the_power_template():
    library = liberty.parse(POWER, "case")
    rise = library.one("cell", "a").one("pin", "A").one("internal_power").one("rise_power")
    assert liberty.at(library, rise, {"input_transition_time": 0.2}) == pytest.approx(2.0)
    with pytest.raises(BasaltError, match="no value given for input_transition_time"):
        liberty.at(library, rise, {"input_net_transition": 0.2})
