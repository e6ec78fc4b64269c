import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from basalt import cell as cells
from basalt import generate, place, repair, views
from basalt.template import BasaltError, template

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def route_case(case, rules):
    cell = cells.load("hb_case", CASES / case, rules)
    placement = place.place(cell, rules)
    report = views.RoutingReport(cell)
    drawing, routed = generate.route_cell(cell, rules, placement, report)
    return cell, placement, routed, drawing, report.text("test")


def test_full_window_widens_by_one_site_and_the_next_attempt_routes():
    cell, placement, routed, drawing, report = route_case("inverter_pair_pins_ordered", template())
    assert "INFEASIBLE" in report
    assert re.search(r"^sweep full$", report, re.M)
    assert routed.cell_width == placement.cell_width + 480 == drawing.width
    assert routed.order == placement.order
    assert routed.flips == placement.flips
    assert re.search(r"^widening boundary 0 width_um 2.4$", report, re.M)
    assert report.rstrip().endswith("routed_width_um 2.4\nwidenings 1\nreplacements 0")


def test_sweep_left_with_a_clash_places_again_with_the_room_lowered_under_its_window(monkeypatch):
    real_place = place.place
    calls = []

    def placed(cell, rules, width_conflicts=None, room_conflicts=None, lowered=None, proved=None, spacing_um=None):
        calls.append((lowered, proved))
        return real_place(cell, rules, width_conflicts, room_conflicts, lowered, proved, spacing_um)

    window = repair.Window(960, 2880, ["OUT"], "INFEASIBLE")
    monkeypatch.setattr(repair, "sweep", lambda *arguments, **keywords: repair.Sweep([window], "conflict"))
    monkeypatch.setattr(place, "place", placed)
    rules = template()
    cell = cells.load("hb_case", CASES / "c2mos_before_resize", rules)
    placement = place.place(cell, rules)
    under = place.columns_within(placement, cell, rules, 960, 2880)
    assert under

    # every sweep ends with the same clash, so the placements run out or the room lowered there changes nothing
    with pytest.raises(BasaltError, match=r"nets still clash last in the window from 0\.96 to 2\.88 um \(nets OUT\)"):
        generate.route_cell(cell, rules, placement, views.RoutingReport(cell))
    crossing = {(i, k): (count, room) for i, k, count, room in placement.room}
    assert set(calls[1][0]) == under
    assert all(room - calls[1][0][key] < count for key, (count, room) in crossing.items() if key in under)


def test_cell_in_listed_order_is_not_placed_again(monkeypatch):
    monkeypatch.setattr(repair, "sweep", lambda *arguments, **keywords: repair.Sweep([], "conflict"))
    with pytest.raises(BasaltError, match="hb_case: nets still clash, and a cell that keeps its listed order cannot be placed again"):
        route_case("inverter_chain_ordered", template())


@pytest.mark.xfail(strict=False, reason="a window is proved full only for the routing kept on its left; with three rounds "
                   "of negotiation the C2MOS flop as it was before its resize is widened to 10.08 um though it routes at 9.6 um "
                   "(listed miss)")
def test_full_proof_frees_the_kept_left_before_widening(rules_with):
    # with three rounds of negotiation the sweep meets a window whose kept left leaves no room, while the cell
    # routes at its placed width; the case keeps the order that the placer gave before the routing room
    rules = rules_with(rounds=3, patience=3)
    _, placement, routed, _, report = route_case("c2mos_before_resize_listed", rules)
    assert routed.cell_width == placement.cell_width, report


def test_conflict_limit_too_low_fails_with_the_window_named(rules_with):
    rules = rules_with(window_conflicts=0)
    with pytest.raises(BasaltError, match=r"hb_case: the window from [\d.]+ to [\d.]+ um \(nets [A-Z, ]+\) ended UNKNOWN after \d+ conflicts \(limit 0\)"):
        route_case("inverter_chain_ordered", rules)


def test_cell_clean_after_negotiation_calls_no_window_solve(monkeypatch):
    def refused(*arguments, **keywords):
        raise AssertionError("a window solve on a cell with no clash")

    monkeypatch.setattr(repair, "solve_window", refused)
    _, _, _, _, report = route_case("nand2", template())
    assert "window" not in report


def test_widening_past_the_widest_untapped_cell_stops_with_the_cell_named(rules_with):
    rules = rules_with(widest_untapped_cell=2.0)
    with pytest.raises(BasaltError, match=r"hb_case: a widening at boundary 0 would make the cell 2.4 um wide, past the widest untapped cell of 2 um"):
        route_case("inverter_pair_pins_ordered", rules)


def test_widenings_spent_fail_with_the_window_named(rules_with):
    rules = rules_with(widenings=0)
    with pytest.raises(BasaltError, match=r"hb_case: the window from [\d.]+ to [\d.]+ um \(nets [A-Z, ]+\) is proved full, and all 0 widenings are spent"):
        route_case("inverter_pair_pins_ordered", rules)


def generate_case(case, out, hash_seed):
    environment = {**os.environ, "PYTHONHASHSEED": hash_seed}
    result = subprocess.run([sys.executable, "-m", "basalt.generate", "hb_case", "--cells-folder", str(CASES / case), "--out", str(out)],
                            cwd=REPO, env=environment, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr


def test_window_solve_repeats_under_two_hash_seeds(tmp_path):
    for seed in ("1", "2"):
        generate_case("inverter_chain_ordered", tmp_path / seed, seed)
    report = (tmp_path / "1" / "gds" / "hb_case.routing.txt").read_text()
    assert "window" in report
    for view in ("lef/hb_case.lef", "gds/hb_case.routing.txt", "gds/hb_case.placement.txt"):
        assert (tmp_path / "1" / view).read_bytes() == (tmp_path / "2" / view).read_bytes(), view
