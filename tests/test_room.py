import os
import subprocess
import sys
from pathlib import Path

import pytest
from ortools.sat.python import cp_model

from basalt import cell as cells
from basalt import place, room, route
from basalt.template import nm, template

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# stacks of the landed flops, one of each kind: a strap gate with an output join, split gates beside a join,
# and a strap gate away from any join
KINDS = [
    pytest.param("hb_dff_c2mos_x1", 0, id="inverter_strap_and_join"),
    pytest.param("hb_dff_c2mos_x1", 5, id="clocked_split_and_strap"),
    pytest.param("hb_dff_dice_x1", 1, id="latch_split_gates"),
    pytest.param("hb_dff_dice_x1", 14, id="guard_gate_two_straps"),
]


def loaded(name, folder=None):
    rules = template()
    return cells.load(name, folder, rules), rules


def router_view(cell, index, rules):
    """The router's own graph of the stack drawn alone, and the x of its first gate's left edge."""
    drawing, start = room.alone(cell, index, rules)
    return route.Graph(drawing, rules, cell.pins), start


def both_views(name, index):
    cell, rules = loaded(name)
    graph, start = router_view(cell, index, rules)
    return cell, rules, room.measure(cell, index, rules), graph, start


# room of each stack kind against the router's reading of the same drawing

@pytest.mark.parametrize("name, index", KINDS)
def test_metal1_tracks_are_the_routers_free_nodes(name, index):
    cell, rules, measured, graph, start = both_views(name, index)
    grid = graph.grid
    checked = 0
    for column in measured.columns:
        x = start + column.offset
        if x not in grid.columns:
            continue
        free = sum(1 for y in grid.m1_tracks if graph.owner[graph.id[("m1", x, y)]] is None)
        assert column.tracks == free, column
        checked += 1
    assert checked >= 2


@pytest.mark.parametrize("name, index", KINDS)
def test_metal2_rows_are_those_a_join_leaves_the_router(name, index):
    cell, rules, measured, graph, start = both_views(name, index)
    grid = graph.grid

    # the join as the router would draw it, a Metal2 rise over every row between its two vias
    joins = []
    for column in measured.columns:
        for net in column.joins:
            x = start + column.offset
            reader = room.Reader(room.alone(cell, index, rules)[0], rules)
            shapes = [shape for shape in reader.metal1 if shape.box.left + grid.m1_half == x]
            rows = sorted(reader.join_rows(shapes, net))
            joins += [graph.id[("m2 rise", x, low, high)] for low, high in zip(rows, rows[1:])]
    for column in measured.columns:
        x = start + column.offset
        if x not in grid.columns:
            continue
        closed = {y for y in grid.m2_rows if any(join in graph.soft[graph.id[("m2", x, y)]] or
                                                   graph.id[("m2", x, y)] in (graph.ends[join]) for join in joins)}
        assert column.rows == len(grid.m2_rows) - len(closed), column


def test_gap_offers_every_free_track_and_one_metal2_column():
    rules = template()
    found = room.gap(rules)
    assert found.tracks == len(range(1, round(rules.site.height / rules.metal1.pitch))) - len(rules.metal1.blocked_tracks)
    assert found.columns == 1


def test_inverter_strap_leaves_three_rows_beside_its_join():
    # the output join of an inverter runs from track 0.84 to 3.78 um, which leaves rows 0.42, 4.20 and 4.62 um
    cell, rules = loaded("hb_dff_c2mos_x1")
    strap = room.measure(cell, 0, rules).columns[1]
    assert strap.kind == "gate" and strap.terminals == {"OF"}
    assert (strap.tracks, strap.rows) == (0, 3)


# crossing counts of a placed row

def crossing_by_hand(placement, cell, rules, rooms, pitch):
    """Nets with terminals on both sides of each column's drawn x, less those with a terminal within a Metal2
    pitch in the same stack, counted from the placed x of every column."""
    geometry = place.Geometry(rules)
    at = place.starts(placement, cell, geometry)
    placed = {}
    for i, stack_room in enumerate(rooms):
        for k, column in enumerate(stack_room.columns):
            offset = placement.inner[i] - column.offset if placement.flips[i] else column.offset
            placed[i, k] = at[i] + offset
    counts = {}
    for (i, k), x in placed.items():
        near = set().union(*(other.terminals for j, other in enumerate(rooms[i].columns) if abs(placed[i, j] - x) < pitch))
        nets = {net for column in rooms[i].columns for net in column.terminals} | {net for stack_room in rooms for column in stack_room.columns for net in column.terminals}
        count = 0
        for net in sorted(nets - near):
            xs = [placed[j, m] for (j, m) in placed if net in rooms[j].columns[m].terminals]
            count += len(xs) > 1 and min(xs) < x < max(xs)
        counts[i, k] = count
    return counts


@pytest.mark.parametrize("name", ["hb_dff_c2mos_x1", "hb_dff_dice_x1"])
def test_crossing_counts_agree_with_the_drawn_x(name):
    cell, rules = loaded(name)
    placement = place.place(cell, rules)
    rooms = room.stack_rooms(cell, rules)
    pitch = nm(rules.rules.metal2_width + rules.rules.metal2_space)
    by_hand = crossing_by_hand(placement, cell, rules, rooms, pitch)
    counted = {(i, k): crossing for i, k, crossing, _ in placement.room}
    assert counted == by_hand

    # some of the counted nets cross a column of a stack that holds one of their terminals
    members, _ = place.terminals(rooms)
    inside = 0
    for (i, k), count in counted.items():
        column = rooms[i].columns[k]
        if count and any(i in members[net] for net in members if net not in column.terminals):
            inside += 1
    assert inside


def test_listed_c2mos_order_is_flagged_between_0_48_and_2_88_um():
    cell, rules = loaded("hb_dff_c2mos_x1")
    assert cell.description["ordered"]
    placement = place.place(cell, rules)
    assert placement.unreached
    flagged = {(i, k) for i, k, _ in placement.unreached}
    assert flagged & place.columns_within(placement, cell, rules, nm(0.48), nm(2.88))
    assert not flagged - place.columns_within(placement, cell, rules, nm(0.48), nm(2.88))


# sites

def two_stack_model(name, folder=None):
    cell, rules = loaded(name, folder)
    model = cp_model.CpModel()
    geometry = place.Geometry(rules)
    order = place.Order(model, cell, geometry)
    sites = place.Sites(model, order, geometry, rules.placement.sites_per_boundary, {})
    return model, order, sites


def solved(model):
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    return solver.StatusName(solver.Solve(model))


def test_site_is_refused_at_a_shared_boundary():
    model, order, sites = two_stack_model("hb_case", CASES / "inverter_chain")
    shared = [key for key in order.shared]
    assert shared
    model.Add(order.shared[shared[0]] == 1)
    model.Add(sites.count[shared[0]] >= 1)
    assert solved(model) == "INFEASIBLE"


def test_site_opens_rows_at_the_end_column_beside_it():
    cell, rules = loaded("hb_dff_c2mos_x1")
    rooms = room.stack_rooms(cell, rules)
    pitch = nm(rules.rules.metal2_width + rules.rules.metal2_space)
    placed, flips = list(range(len(rooms))), [False] * len(rooms)
    join = next(k for k, column in enumerate(rooms[0].columns) if column.joins)
    without = place.column_use(rooms, placed, flips, [0] * (len(rooms) - 1), {}, pitch)
    with_site = place.column_use(rooms, placed, flips, [1] + [0] * (len(rooms) - 2), {}, pitch)
    assert with_site[0, join][1] == without[0, join][1] + rooms[0].columns[join].reopened[1]
    assert rooms[0].columns[join].reopened[1] > 0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_replacement_keeps_a_proved_site(order):
    # two inverters of unequal widths stand side by side and never share a diffusion, and a site proved between
    # them holds whichever stands on the left
    cell, rules = loaded("hb_case", CASES / "inverter_pair_unequal")
    first = place.place(cell, rules)
    assert first.sites == [0] and first.shared == [False]
    again = place.place(cell, rules, proved={order: 1})
    assert again.sites == [1]
    assert again.cell_width == first.cell_width + nm(rules.site.width)


def test_replacement_keeps_a_split_apart():
    cell, rules = loaded("hb_dff_c2mos_x1")
    cell.description["ordered"] = False
    for stack in cell.stacks:
        stack.space_after = 0
    first = place.place(cell, rules)
    pair = next((a, b) for boundary, (a, b) in enumerate(zip(first.order, first.order[1:])) if first.shared[boundary])
    again = place.place(cell, rules, proved={pair: 0})
    for boundary, (a, b) in enumerate(zip(again.order, again.order[1:])):
        if {a, b} == set(pair):
            assert not again.shared[boundary]


def test_one_site_moves_one_of_two_facing_joins():
    # the Q inverter with its join on the right faces the OF inverter turned, with its join on the left
    cell, rules = loaded("hb_dff_c2mos_x1")
    rooms = room.stack_rooms(cell, rules)
    pitch = nm(rules.rules.metal2_width + rules.rules.metal2_space)
    placed = list(range(len(rooms)))
    flips = [False, True] + [False] * (len(rooms) - 2)
    left_join = next(k for k, column in enumerate(rooms[0].columns) if column.joins)
    right_join = next(k for k, column in enumerate(rooms[1].columns) if column.joins)
    one = place.column_use(rooms, placed, flips, [1] + [0] * (len(rooms) - 2), {}, pitch)
    two = place.column_use(rooms, placed, flips, [2] + [0] * (len(rooms) - 2), {}, pitch)
    none = place.column_use(rooms, placed, flips, [0] * (len(rooms) - 1), {}, pitch)
    opened_one = (one[0, left_join][1] > none[0, left_join][1]) + (one[1, right_join][1] > none[1, right_join][1])
    opened_two = (two[0, left_join][1] > none[0, left_join][1]) + (two[1, right_join][1] > none[1, right_join][1])
    assert (opened_one, opened_two) == (1, 2)


def test_node_pairs_hold_with_sites():
    cell, rules = loaded("hb_case", CASES / "dice_latch")
    placement = place.place(cell, rules, spacing_um=2.0, proved={(0, 1): 1, (1, 0): 1, (2, 3): 1, (3, 2): 1})
    assert sum(placement.sites) >= 1
    assert all(predicted >= nm(2.0) for _, _, predicted in placement.pairs)
    assert placement.pairs == place.predicted_pairs(placement, cell, rules)


# the same source places the same under two hash seeds

PLACE_FLOP = ("import sys; from basalt import cell, place, views, layout; from basalt.template import template, nm; rules = template(); "
              "c = cell.load(sys.argv[1], None, rules); p = place.place(c, rules); "
              "print(views.placement_report(c, p, layout.Drawing(c.name, p.cell_width, nm(rules.site.height)), 'test'))")


@pytest.mark.parametrize("name", ["hb_dff_c2mos_x1", "hb_dff_dice_x1"])
def test_flop_places_the_same_under_two_hash_seeds(name):
    printed = []
    for seed in ("1", "2"):
        done = subprocess.run([sys.executable, "-c", PLACE_FLOP, name], cwd=REPO, env={**os.environ, "PYTHONHASHSEED": seed},
                              capture_output=True, encoding="utf-8", timeout=600)
        assert done.returncode == 0, done.stderr
        printed.append(done.stdout)
    assert printed[0] == printed[1]
    assert "stack column crossing room" in printed[0]
