import importlib.util
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from basalt import cell as cells
from basalt import generate, place, repair
from basalt.layout import LAYERS
from basalt.template import BasaltError, nm, template

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("rings", REPO / "benches" / "rings.py")
rings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rings)

RULES = template()
COLUMN = nm(RULES.site.width) * RULES.tap.sites
PITCH = nm(RULES.tap.pitch)
BETWEEN = PITCH - COLUMN


def placed(case="wide_chain", rules=RULES, folder=None):
    cell = cells.load("hb_case", folder or CASES / case, rules)
    return cell, place.place(cell, rules)


def rules_with_tap(tmp_path, **settings):
    text = (REPO / "tech" / "template.toml").read_text()
    for key, value in settings.items():
        old = f"{key} = {getattr(RULES.tap, key)!r}"
        assert text.count(old) == 1, old
        text = text.replace(old, f"{key} = {value!r}")
    path = tmp_path / "template.toml"
    path.write_text(text)
    return template(path)


# where a cell gets tap columns

def test_cell_just_past_the_widest_untapped_width_gets_columns_at_its_edges_and_every_pitch():
    cell, placement = placed()
    widest = nm(RULES.tap.widest_untapped_cell)
    assert widest < placement.cell_width < widest + nm(RULES.site.width)
    drawn = place.with_taps(placement, cell, RULES)
    assert drawn.taps[:2] == [0, PITCH] and drawn.taps[-1] == drawn.cell_width - COLUMN
    assert drawn.lead == COLUMN + (placement.cell_width - placement.width) // 2 // 5 * 5


def test_cell_just_under_the_widest_untapped_width_gets_none(tmp_path):
    cell, placement = placed()
    rules = rules_with_tap(tmp_path, widest_untapped_cell=placement.cell_width / 1000)
    drawn = place.with_taps(placement, cell, rules)
    assert drawn is placement and drawn.taps == []


def test_cell_past_the_width_without_tap_columns_stops_with_its_name(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASES / "wide_chain", folder)
    toml = folder / "hb_case.toml"
    toml.write_text(toml.read_text().replace("tap_columns = true\n", ""))
    cell, placement = placed(folder=folder)
    with pytest.raises(BasaltError, match=r"hb_case: placed 23.04 um wide, past the widest untapped cell of 23 um, and its "
                                          r"description allows no tap columns"):
        place.with_taps(placement, cell, RULES)


@pytest.mark.parametrize("pitch", [24.0, 4.8, 3.84])
def test_no_two_columns_stand_further_apart_than_the_gap_between_taps(tmp_path, pitch):
    rules = rules_with_tap(tmp_path, pitch=pitch)
    cell, placement = placed(rules=rules)
    drawn = place.tapped(placement, cell, rules)
    gaps = [right - (left + COLUMN) for left, right in zip(drawn.taps, drawn.taps[1:])]
    assert max(gaps) <= nm(pitch) - COLUMN
    assert len(drawn.taps) >= 2 + placement.cell_width // nm(pitch) - 1
    assert all(left % nm(pitch) == 0 for left in drawn.taps[:-1])

    # no tap position of a block falls inside a column, where half of its strap pair would miss the cell
    positions = range(0, drawn.cell_width + 1, nm(pitch))
    assert not [left for left in drawn.taps for at in positions if left < at < left + COLUMN]


def test_columns_only_move_stacks_apart():
    cell, placement = placed()
    drawn = place.tapped(placement, cell, RULES)
    before = place.starts(placement, cell, place.Geometry(RULES))
    after = place.starts(drawn, cell, place.Geometry(RULES))
    moved = [after[index] - before[index] for index in placement.order]
    assert min(moved) == drawn.lead
    assert moved == sorted(moved)


def test_widening_at_a_boundary_that_a_column_split_adds_a_site_there():
    cell, placement = placed()
    drawn = place.tapped(placement, cell, RULES)
    split = [boundary for boundary, done in enumerate(drawn.split) if done and placement.shared[boundary]]
    assert split
    boundary = split[0]
    left, right = placement.order[boundary], placement.order[boundary + 1]
    geometry = place.Geometry(RULES)

    def gap(one):
        at = place.starts(one, cell, geometry)
        return at[right] - at[left]

    after = place.tapped(place.widen_drawn(placement, drawn, cell, RULES, boundary), cell, RULES)
    assert gap(after) == gap(drawn) + nm(RULES.site.width)
    assert after.cell_width == drawn.cell_width + nm(RULES.site.width)


def test_widening_elsewhere_is_the_plain_one():
    cell, placement = placed()
    drawn = place.tapped(placement, cell, RULES)
    boundary = next(b for b, shared in enumerate(placement.shared) if shared and not drawn.split[b])
    assert place.widen_drawn(placement, drawn, cell, RULES, boundary) == place.widen(placement, cell, RULES, boundary)


def test_stack_too_wide_for_the_pitch_stops_with_the_cell_named(tmp_path):
    # a tap pitch of 2.88 um leaves 0.96 um between two columns and their clearance, less than one inverter with its sides
    rules = rules_with_tap(tmp_path, pitch=2.88)
    cell, placement = placed(rules=rules)
    with pytest.raises(BasaltError, match=r"hb_case: stack 0 needs 1.17 um with its sides, more than the 0.96 um between two "
                                          r"tap columns and their clearance, so the cell cannot keep the tap pitch"):
        place.tapped(placement, cell, rules)


# the drawn wide cell

@pytest.fixture(scope="module")
def wide(tmp_path_factory):
    """The case drawn after one widening, at the boundary that its inner column split, before it routes."""
    out = tmp_path_factory.mktemp("wide")
    cell, placement = placed()
    drawn = place.tapped(placement, cell, RULES)
    boundary = next(b for b, done in enumerate(drawn.split) if done and placement.shared[b])
    real = repair.sweep
    calls = []

    def sweep(*arguments, **keywords):
        calls.append(boundary)
        if len(calls) == 1:
            return repair.Sweep([repair.Window(PITCH - COLUMN, PITCH + 2 * COLUMN, ["N28"], "INFEASIBLE")], "full", boundary)
        return real(*arguments, **keywords)

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(repair, "sweep", sweep)
        cell, drawing = generate.write("hb_case", out, RULES, CASES / "wide_chain")
    return cell, drawing, out


def test_widening_line_gives_the_drawn_width(wide):
    _, drawing, out = wide
    report = (out / "gds" / "hb_case.routing.txt").read_text()
    widths = re.findall(r"^(attempt |widening boundary \d+ |routed_)width_um ([\d.]+)", report, re.M)
    kinds = [kind.strip(" _").split()[0] for kind, _ in widths]
    assert kinds[:3] == ["attempt", "widening", "attempt"] and kinds[-1] == "routed"
    for (kind, width), (_, following) in zip(widths, widths[1:]):
        if kind.startswith("widening"):
            assert width == following
    assert nm(float(widths[-1][1])) == drawing.width


def boxes(drawing, layer, net=None):
    return [shape.box for shape in drawing.on(layer) if net is None or shape.net == net]


def test_drawn_columns_stand_in_their_sites_with_no_metal2(wide):
    _, drawing, out = wide
    report = (out / "gds" / "hb_case.placement.txt").read_text()
    lefts = [nm(float(value)) for value in next(line for line in report.splitlines() if line.startswith("tap_columns_um")).split()[1:]]
    assert lefts[:2] == [0, PITCH] and lefts[2] == drawing.width - COLUMN
    assert len(lefts) == 3
    low, high = RULES.bars.nm("vss")[1], RULES.bars.nm("middle_ptap")[0]
    for left in lefts:
        centre = left + COLUMN // 2
        assert any(box.left < centre < box.right and box.bottom <= low and box.top >= high for box in boxes(drawing, "Activ"))
        assert not [box for box in boxes(drawing, "Metal2") if box.right > left and box.left < left + COLUMN]


def test_inner_column_keeps_its_clearance_from_every_stack(wide):
    cell, drawing, _ = wide
    clearance = nm(RULES.site.width) * RULES.tap.column_clearance + nm(RULES.cells.activ_to_side)
    rows = (RULES.nmos.nm("activ"), RULES.pmos.nm("activ"))
    devices = [box for box in boxes(drawing, "Activ") if any(low <= box.bottom and box.top <= high for low, high in rows)]
    assert devices
    left = PITCH
    assert min(min(abs(box.right - left), abs(box.left - (left + COLUMN))) for box in devices
               if box.right <= left or box.left >= left + COLUMN) >= clearance
    assert not [box for box in devices if box.right > left and box.left < left + COLUMN]


def test_wide_cell_keeps_its_metal2_clear_of_every_column_site(wide):
    _, drawing, _ = wide
    spacing = nm(RULES.rules.metal2_space)
    sites = [shape.box for shape in drawing.keepouts]
    assert [box.left for box in sites] == [0, PITCH, drawing.width - COLUMN]
    for site in sites:
        assert all(box.right + spacing <= site.left or box.left >= site.right + spacing for box in boxes(drawing, "Metal2"))


def without_middle_column(source, target):
    """A copy whose middle tap column is cut off between the bars, where the GDS holds it merged with them."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    activ = layout.layer(*LAYERS["Activ"])
    bars = RULES.bars
    cut = db.Region()
    cut.insert(db.Box(PITCH, bars.nm("vss")[1], PITCH + COLUMN, bars.nm("middle_ptap")[0]))
    cut.insert(db.Box(PITCH, bars.nm("middle_ntap")[1], PITCH + COLUMN, bars.nm("vdd")[0]))
    kept = db.Region(top.begin_shapes_rec(activ)) - cut
    top.shapes(activ).clear()
    top.shapes(activ).insert(kept)
    layout.write(str(target))
    return target


def test_rings_deck_passes_the_wide_cell_and_fails_it_without_its_middle_column(wide, tmp_path, capsys):
    _, _, out = wide
    gds = out / "gds" / "hb_case.gds"
    netlist = CASES / "wide_chain" / "hb_case.spice"
    assert rings.main(["hb_case", "--gds", str(gds), "--netlist", str(netlist)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(figures["ring_violations"]) == 0
    assert float(figures["longest_ring_um"]) == (PITCH - nm(RULES.tap.column_width)) / 1000

    cut = without_middle_column(gds, tmp_path / "cut.gds")
    assert rings.main(["hb_case", "--gds", str(cut), "--netlist", str(netlist)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(figures["ring_violations"]) > 0
