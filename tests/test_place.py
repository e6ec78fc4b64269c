import itertools
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from basalt import cell as cells
from basalt import layout, place, views
from basalt.template import BasaltError, hardening, nm, template

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# largest spacing in um that each case can meet without empty sites, to the nm
REACHABLE = [("dice_latch", 2.17), ("pair_diagonal", 2.272)]

PLACE_SCRIPT = ("import sys; from basalt import cell, place; from basalt.template import template; rules = template(); "
                "print(place.place(cell.load('hb_case', sys.argv[1], rules), rules, spacing_um=float(sys.argv[2])))")


def load(case, name="hb_case"):
    rules = template()
    return cells.load(name, None if case is None else CASES / case, rules), rules


def drawn(cell, placement, rules):
    drawing = layout.Drawing(cell.name, placement.cell_width, nm(rules.site.height))
    layout.frame(drawing, rules)
    layout.devices(drawing, cell, placement, rules)
    return drawing


def drawn_spacing(drawing, first, second):
    """Least edge-to-edge distance between the source and drain Activ pieces that hold contacts of the two nets."""
    pieces = []
    for polygon in (views.region(drawing, "Activ") - views.region(drawing, "GatPoly")).each():
        assert polygon.is_box()
        box = polygon.bbox()
        pieces.append(layout.Box(box.left, box.bottom, box.right, box.top))

    def holding(net):
        found = [piece for piece in pieces if any(shape.net == net and piece.overlaps(shape.box) for shape in drawing.on("Cont"))]
        assert found, net
        return found

    return min(one.distance(other) for one in holding(first) for other in holding(second))


def report(cell, placement, rules):
    drawing = layout.Drawing(cell.name, placement.cell_width, nm(rules.site.height))
    return views.placement_report(cell, placement, drawing, "test").splitlines()


# stages

def test_both_stages_end_optimal():
    cell, rules = load(None, "hb_dff_c2mos_x1")
    placement = place.place(cell, rules)
    assert placement.status == {"width": "OPTIMAL", "room": "OPTIMAL"}
    assert placement.largest <= 0 or cell.description.get("ordered")


def test_room_is_lowered_only_at_the_given_columns():
    cell, rules = load("inverter_chain")
    first = place.place(cell, rules)
    lowered = {key: 1 for key in sorted(first.offsets)[:2]}
    again = place.place(cell, rules, lowered=lowered)
    before = {(i, k): room for i, k, _, room in first.room}
    after = {(i, k): room for i, k, _, room in again.room}
    assert (again.order, again.flips, again.sites) == (first.order, first.flips, first.sites)
    assert {key for key in after if after[key] != before[key]} == set(lowered)
    assert all(after[key] == before[key] - 1 for key in lowered)
    assert again.lowered == lowered


# sensitive pairs in the description

@pytest.mark.parametrize(("case", "message"), [
    ("pair_same_net", r"the sensitive pair X, X names one net twice"),
    ("pair_gate_net", r"A of the sensitive pair X, A has no source or drain diffusion in hb_case"),
    ("pair_unknown_net", r"Q of the sensitive pair X, Q is no net of the schematic"),
    ("pair_of_one", r"a sensitive pair is two net names"),
])
def test_pair_refused(case, message):
    with pytest.raises(BasaltError, match=message):
        load(case)


# spacing

def test_impossible_spacing_refused():
    cell, rules = load("dice_latch")
    with pytest.raises(BasaltError, match=r"placement width stage ended INFEASIBLE .*no order keeps the diffusions of A0 and A2, A1 and A3 50 um apart \(HR\.1\)"):
        place.place(cell, rules, spacing_um=50)


def test_pair_in_one_stack_refused_at_hr1():
    cell, rules = load("pair_one_stack")
    value = next(rule["value"] for rule in hardening().rule if rule["name"] == "HR.1")
    with pytest.raises(BasaltError, match=rf"placement width stage ended INFEASIBLE .*S0 and Y {value:g} um apart \(HR\.1\)"):
        place.place(cell, rules)


def test_possible_spacing_met():
    cell, rules = load("dice_latch")
    placement = place.place(cell, rules, spacing_um=1.2)
    assert [(first, second) for first, second, _ in placement.pairs] == [("A0", "A2"), ("A1", "A3")]
    assert all(predicted >= 1200 for _, _, predicted in placement.pairs)


def without_sites(case, rules_with):
    cell, _ = load(case)
    return cell, rules_with(sites_per_boundary=0)


@pytest.mark.parametrize(("case", "reachable"), REACHABLE)
def test_reachable_spacing_places(case, reachable, rules_with):
    cell, rules = without_sites(case, rules_with)
    placement = place.place(cell, rules, spacing_um=reachable)
    assert min(predicted for _, _, predicted in placement.pairs) >= nm(reachable)


def test_reachable_spacing_is_the_best_drawn():
    # every order, flip and sharing of the two stacks, drawn in a wide cell whose centring leaves distances alone
    cell, rules = load("pair_diagonal")
    best = 0
    for order in itertools.permutations(range(len(cell.stacks))):
        for flips in itertools.product((False, True), repeat=len(cell.stacks)):
            for shared in itertools.product((False, True), repeat=len(cell.stacks) - 1):
                if all(place.can_share(cell.stacks[a], flips[a], cell.stacks[b], flips[b]) for a, b, joined in zip(order, order[1:], shared) if joined):
                    placement = place.Placement(list(order), list(flips), list(shared), 0, nm(10), [], {}, {})
                    best = max(best, drawn_spacing(drawn(cell, placement, rules), "X", "Y"))
    assert math.floor(best) == nm(dict(REACHABLE)["pair_diagonal"])


@pytest.mark.parametrize("step", [0.001, 0.01])
@pytest.mark.parametrize(("case", "reachable"), REACHABLE)
def test_past_reachable_spacing_refused(case, reachable, step, rules_with):
    cell, rules = without_sites(case, rules_with)
    with pytest.raises(BasaltError, match=r"placement width stage ended INFEASIBLE"):
        place.place(cell, rules, spacing_um=reachable + step)


@pytest.mark.parametrize(("case", "reachable"), REACHABLE)
def test_sites_reach_past_the_spacing_of_a_row_without_them(case, reachable):
    cell, rules = load(case)
    placement = place.place(cell, rules, spacing_um=reachable + 0.2)
    assert sum(placement.sites) >= 1
    assert min(predicted for _, _, predicted in placement.pairs) >= nm(reachable + 0.2)


def test_pair_order_gives_same_least_spacing(rules_with):
    cell, rules = without_sites("dice_latch", rules_with)
    turned, _ = load("dice_latch_reversed")
    # at 1.0 um the two pairs stand at different spacings, so the least of them is not simply the first
    first = place.place(cell, rules, spacing_um=1.0)
    second = place.place(turned, rules, spacing_um=1.0)
    assert len({predicted for _, _, predicted in first.pairs}) == 2
    assert [line for line in report(cell, first, rules) if line.startswith("min_pair_um")] == \
           [line for line in report(turned, second, rules) if line.startswith("min_pair_um")]


@pytest.mark.parametrize(("case", "spacing"), [("dice_latch", 1.2), ("dice_latch", 2.17), ("pair_diagonal", 2.0), ("pair_diagonal", 2.272)])
def test_predicted_spacing_is_drawn(case, spacing):
    cell, rules = load(case)
    placement = place.place(cell, rules, spacing_um=spacing)
    drawing = drawn(cell, placement, rules)
    for first, second, predicted in placement.pairs:
        assert abs(drawn_spacing(drawing, first, second) - predicted) <= 5, (first, second)


# report and repeat

def test_report_lists_inner_widths_and_pairs():
    cell, rules = load("dice_latch")
    placement = place.place(cell, rules, spacing_um=1.2)
    lines = report(cell, placement, rules)

    inner = lines.index("place stack inner_um")
    assert lines[inner + 1:inner + 5] == [f"{position} {index} 0.13" for position, index in enumerate(placement.order)]
    assert "boundary shared cut sites inserted_um" in lines
    assert f"largest_overuse {placement.largest}" in lines
    assert [line.split()[0] for line in lines if line.startswith("solver_")] == ["solver_width", "solver_room"]

    pairs = [line for line in lines if line.startswith("pair ")]
    assert pairs == [f"pair {first} {second} {views.um(predicted)}" for first, second, predicted in placement.pairs]
    assert lines[-1] == f"min_pair_um {views.um(min(predicted for _, _, predicted in placement.pairs))}"


def test_cell_without_pairs_reports_none():
    cell, rules = load(None, "hb_inv_x2")
    placement = place.place(cell, rules)
    assert placement.pairs == []
    assert not any(line.startswith(("pair ", "min_pair_um")) for line in report(cell, placement, rules))


def test_same_source_places_the_same():
    # the two runs get different hash seeds, so that an order taken from a set shows up as a difference
    printed = []
    for seed in ("1", "2"):
        environment = {**os.environ, "PYTHONHASHSEED": seed}
        result = subprocess.run([sys.executable, "-c", PLACE_SCRIPT, str(CASES / "dice_latch"), "1.2"], cwd=REPO, env=environment,
                                capture_output=True, encoding="utf-8", timeout=60)
        assert result.returncode == 0, result.stderr
        printed.append(result.stdout)
    assert printed[0] == printed[1]
    assert "A0" in printed[0]
