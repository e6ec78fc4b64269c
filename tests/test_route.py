import dataclasses

import pytest

from basalt import layout, route
from basalt.layout import Box
from basalt.template import BasaltError, template

WIDTH = 2880


@dataclasses.dataclass
class Case:
    name: str
    pins: dict
    storage: tuple = ()


def drawing_with(shapes):
    rules = template()
    drawing = layout.Drawing("hb_case", WIDTH, 5040)
    layout.frame(drawing, rules)
    for layer, box, net in shapes:
        drawing.add(layer, box, net)
    return drawing, rules


def strap(x, net, low=1490, high=3270):
    return ("Metal1", Box(x - 80, low, x + 80, high), net)


def test_two_straps_are_joined_and_given_an_access():
    drawing, rules = drawing_with([strap(705, "A"), strap(2175, "A")])
    access = route.route(drawing, Case("hb_case", {"A": {"direction": "input"}}), rules)
    assert access["A"][0] == "Metal1"

    pieces = route.region(shape.box for shape in drawing.on("Metal1") if shape.net == "A")
    assert pieces.count() == 1


def test_walled_terminal_names_its_net():
    wall = [("Metal1", Box(400, 1300, 1010, 3460), "W")]
    drawing, rules = drawing_with([strap(705, "A", 1600, 3160), *wall])
    with pytest.raises(BasaltError, match="net A has a terminal that no free track reaches"):
        route.route(drawing, Case("hb_case", {"A": {"direction": "input"}}), rules)


def test_net_cut_off_by_a_wall_names_its_net():
    walls = [("Metal1", Box(1360, 500, 1520, 4540), "W"), ("Metal2", Box(1340, 300, 1540, 4740), "W")]
    drawing, rules = drawing_with([strap(705, "A"), strap(2175, "A"), *walls])
    with pytest.raises(BasaltError, match="net A cannot be routed"):
        route.route(drawing, Case("hb_case", {}), rules)


def test_gap_within_one_net_is_filled():
    drawing, rules = drawing_with([("Metal1", Box(600, 1600, 1000, 1760), "A"), ("Metal1", Box(1100, 1600, 1500, 1760), "A")])
    route.close_gaps(drawing, route.Grid(drawing, rules), rules)
    assert route.region(shape.box for shape in drawing.on("Metal1") if shape.net == "A").count() == 1


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_two_nets_too_close_fail(order):
    first, second = order
    drawing, rules = drawing_with([("Metal1", Box(600, 1600, 1000, 1880), first), ("Metal1", Box(1175, 1600, 1575, 1880), second)])
    with pytest.raises(BasaltError, match="comes within 180 nm of another shape"):
        route.close_gaps(drawing, route.Grid(drawing, rules), rules)


def test_nets_just_at_spacing_pass():
    drawing, rules = drawing_with([("Metal1", Box(600, 1600, 1000, 1880), "A"), ("Metal1", Box(1180, 1600, 1580, 1880), "B")])
    route.close_gaps(drawing, route.Grid(drawing, rules), rules)


def test_small_piece_grows_to_the_least_area():
    drawing, rules = drawing_with([("Metal1", Box(600, 1600, 760, 1900), "A")])
    route.close_gaps(drawing, route.Grid(drawing, rules), rules)
    pieces = route.region(shape.box for shape in drawing.on("Metal1") if shape.net == "A")
    assert pieces.count() == 1
    assert 90000 <= pieces.area() < 90000 + 160 * 10


def test_piece_just_at_the_least_area_stays():
    drawing, rules = drawing_with([("Metal1", Box(600, 1600, 760, 2165), "A")])
    route.close_gaps(drawing, route.Grid(drawing, rules), rules)
    assert route.region(shape.box for shape in drawing.on("Metal1") if shape.net == "A").area() == 160 * 565


def test_small_piece_boxed_in_fails():
    walls = [("Metal1", Box(500, 1200, 860, 1420), "B"), ("Metal1", Box(500, 2080, 860, 2300), "B")]
    drawing, rules = drawing_with([("Metal1", Box(600, 1600, 760, 1900), "A"), *walls])
    with pytest.raises(BasaltError, match="a Metal1 piece of A .* is under the least area"):
        route.close_gaps(drawing, route.Grid(drawing, rules), rules)
