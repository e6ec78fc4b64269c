import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from basalt.template import hardening
from flow import build_block, merge_gds, taps

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "flow"
WIDE_CASE = REPO / "tests" / "cases" / "wide_chain_long"
PROJECT_LEFS = sorted((REPO / "lef").glob("*.lef"))
TAPPED_LEF = CASES / "hb_tapped_x1.lef.txt"
TAPPED_REPORT = CASES / "hb_tapped_x1.placement.txt"
KIT = {"PDK": "ihp-sg13g2", "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
BLOCK = "hb_wide_chain"
SITE = 480
PITCH = 24000
COLUMN = 960
WIDE = 28320

spec = importlib.util.spec_from_file_location("rings", REPO / "benches" / "rings.py")
rings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rings)


def run_flow(out, **settings):
    out.mkdir(parents=True, exist_ok=True)
    return subprocess.run(["openroad", "-exit", "-no_init", str(REPO / "flow" / "block.tcl")], cwd=out,
                          env={**os.environ, **KIT, **settings, "OUT": str(out)}, capture_output=True, text=True, timeout=900)


def component(def_path, name):
    _, rows, components = taps.read_def(def_path)
    found = next(entry for entry in components if entry[0] == name)
    row = next(row for row in rows if row.y == found[3])
    return row, found


def straps(def_path):
    """Each Metal4 stripe of SPECIALNETS as (left, bottom, right, top)."""
    text = Path(def_path).read_text()
    found = []
    for width, x1, y1, x2, y2 in re.findall(r"Metal4 (\d+) \+ SHAPE STRIPE \( (\d+) (\d+) \) \( (\d+|\*) (\d+|\*) \)", text):
        width, x1, y1 = int(width), int(x1), int(y1)
        x2 = x1 if x2 == "*" else int(x2)
        y2 = y1 if y2 == "*" else int(y2)
        assert x1 == x2, "a Metal4 stripe that is not vertical"
        found.append((x1 - width // 2, min(y1, y2), x1 + width // 2, max(y1, y2)))
    return found


def edited(tmp_path, source, old, new, name=None):
    text = source.read_text()
    assert text.count(old) == 1
    path = tmp_path / (name or source.name)
    path.write_text(text.replace(old, new))
    return path


# the wide case cell, generated once

@pytest.fixture(scope="module")
def library(tmp_path_factory):
    out = tmp_path_factory.mktemp("library")
    command = [sys.executable, "-m", "basalt.generate", "hb_case", "--cells-folder", str(WIDE_CASE), "--out", str(out)]
    done = subprocess.run(command, cwd=REPO, env={**os.environ, **KIT}, capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stdout + done.stderr
    assert re.search(r"^tap_columns_um 0 24 27\.36$", (out / "gds" / "hb_case.placement.txt").read_text(), re.M)
    return out


@pytest.fixture(scope="module")
def built(library, tmp_path_factory):
    out = tmp_path_factory.mktemp("block") / BLOCK
    done = run_flow(out, BLOCK=BLOCK, NETLIST=str(CASES / f"{BLOCK}.v"), LEFS=str(library / "lef" / "hb_case.lef"),
                    REPORTS=str(library / "gds"))
    (out / "openroad.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr
    return out


def check_built(built, library, reports=None):
    return taps.check(built / f"{BLOCK}.def", PROJECT_LEFS + [library / "lef" / "hb_case.lef"],
                      reports=reports or [library / "gds"])


def test_wide_block_routes_clean(built):
    report = dict(line.split(maxsplit=1) for line in (built / "route.txt").read_text().splitlines())
    assert report["violations"] == "0"
    log = (built / "openroad.log").read_text()
    assert re.search(r"^placement density \S+ for a utilisation of \S+ of the core less its taps and self-tapped cells$",
                     log, re.M), log


def test_wide_cell_stands_on_a_tap_position(built):
    row, (_, master, x, _, orient) = component(built / f"{BLOCK}.def", "wide0")
    assert master == "hb_case"
    assert (x - row.x) % PITCH == 0
    assert orient in ("N", "FS")
    log = (built / "openroad.log").read_text()
    assert re.search(rf"^wide0 \(hb_case\) in row 0 at x = core origin \+ {(x - row.x) / 1000:.2f} um, in place of the taps at "
                     r"\{0\.00 24\.00\} um$", log, re.M), log


def test_every_strap_over_the_wide_cell_lands_on_a_column(built):
    _, (_, _, x, y, _) = component(built / f"{BLOCK}.def", "wide0")
    columns = [x + offset for offset in (0, 24000, 27360)]
    over = [strap for strap in straps(built / f"{BLOCK}.def")
            if strap[0] < x + WIDE and x < strap[2] and strap[1] < y + 5040 and y < strap[3]]
    for left, _, right, _ in over:
        assert any(column <= left and right <= column + COLUMN for column in columns), (left, right)
    # VDD and VSS over each of the two columns on the pitch
    assert sorted(left - x for left, _, _, _ in over) == [140, 620, 24140, 24620]


def test_no_tap_cell_overlaps_the_wide_cell(built):
    _, (_, _, x, y, _) = component(built / f"{BLOCK}.def", "wide0")
    _, _, components = taps.read_def(built / f"{BLOCK}.def")
    tap_cells = [(left, bottom) for _, master, left, bottom, _ in components if master == "hb_tap"]
    assert tap_cells
    assert not [left for left, bottom in tap_cells if bottom == y and left < x + WIDE and x < left + COLUMN]


def test_taps_pass_on_the_wide_block(built, library):
    report = check_built(built, library)
    assert report.faults == []
    row, (_, _, x, _, _) = component(built / f"{BLOCK}.def", "wide0")
    wide_row = next(one for one in report.rows if one.name == row.name)
    assert wide_row.columns == [x - row.x, x - row.x + 24000, x - row.x + 27360]


def test_taps_fail_with_the_wide_cell_one_site_off_the_pitch(built, library, tmp_path):
    _, (_, _, x, y, orient) = component(built / f"{BLOCK}.def", "wide0")
    moved = edited(tmp_path, built / f"{BLOCK}.def", f"wide0 hb_case + FIXED ( {x} {y} ) {orient} ;",
                   f"wide0 hb_case + FIXED ( {x + SITE} {y} ) {orient} ;", "moved.def.txt")
    report = taps.check(moved, PROJECT_LEFS + [library / "lef" / "hb_case.lef"], reports=[library / "gds"])
    fault = rf"^wide0 \(hb_case\) has its left edge at x {(x + SITE) / 1000:.2f}, off the 24\.00 um tap pitch"
    assert any(re.search(fault, line) for line in report.faults), report.faults


def test_taps_fail_when_the_wide_cell_lacks_a_column(built, library, tmp_path):
    edited(tmp_path, library / "gds" / "hb_case.placement.txt", "tap_columns_um 0 24 27.36", "tap_columns_um 0 27.36")
    report = check_built(built, library, reports=[tmp_path])
    assert any(re.search(r"^hb_case has tap columns at 0\.00 27\.36 um by .*, where its width of 28\.32 um needs them at "
                         r"0\.00 24\.00 27\.36 um$", line) for line in report.faults), report.faults
    assert any(re.search(r"has a gap of 26\.40 um between taps", line) for line in report.faults), report.faults


def test_taps_fail_when_the_wide_cell_has_no_report(built, library, tmp_path):
    report = check_built(built, library, reports=[tmp_path])
    fault = r"^wide0 \(hb_case\) is 28\.32 um wide, .* and carries no tap columns of its own \(no hb_case\.placement\.txt"
    assert any(re.search(fault, line) for line in report.faults), report.faults


# the rings around the wide cell

def netlist_of(out):
    cells = build_block.subcircuits()
    case = WIDE_CASE / "hb_case.spice"
    cells["hb_case"] = (case, re.search(r"^\.subckt hb_case ([^\n]*)", case.read_text(), re.M)[1].split())
    placed = build_block.verilog_instances((CASES / f"{BLOCK}.v").read_text(), cells)
    lines = [path.read_text() for path in sorted({path for path, _ in cells.values()})]
    lines += [f".subckt {BLOCK} D CLK Q VDD VSS", *(f"X{name} {' '.join(nets)} {cell}" for cell, name, nets in placed),
              ".ends", ""]
    out.write_text("\n".join(lines))
    return out


def test_rings_hold_around_the_wide_cell(built, library, tmp_path, capsys):
    lefs, gds = tmp_path / "lef", tmp_path / "gds"
    lefs.mkdir()
    gds.mkdir()
    for path in [*PROJECT_LEFS, library / "lef" / "hb_case.lef"]:
        shutil.copy(path, lefs)
    for path in [*sorted((REPO / "build" / "gds").glob("hb_*.gds")), library / "gds" / "hb_case.gds"]:
        shutil.copy(path, gds)
    merge_gds.merge(built / f"{BLOCK}.def", tmp_path / f"{BLOCK}.gds", lefs, gds)
    netlist = netlist_of(tmp_path / f"{BLOCK}.spice")

    status = rings.main([BLOCK, "--gds", str(tmp_path / f"{BLOCK}.gds"), "--netlist", str(netlist)])
    captured = capsys.readouterr()
    assert status == 0, captured.err
    figures = {name: float(value) for name, value in (line.split(" = ") for line in captured.out.splitlines())}
    assert figures["enclosed_channels"] == figures["netlist_transistors"] == 60 + 2 * 26 + 2 * 4
    assert figures["open_regions"] == 0
    assert figures["longest_ring_um"] <= {rule["name"]: rule["value"] for rule in hardening().rule}["HR.3"]
    assert figures["ring_violations"] == 0


# the tap check on a drawn DEF with a self-tapped cell

def check_tapped(def_path, reports=(CASES,)):
    return taps.check(def_path, PROJECT_LEFS + [TAPPED_LEF], reports=list(reports))


def faults_of(report):
    assert list(report.lines())[-1].startswith("taps: FAIL")
    return report.faults


def test_tapped_cell_on_the_pitch_passes():
    report = check_tapped(CASES / "tapped_cell.def.txt")
    assert report.faults == []
    assert report.rows[0].taps == [0, 72000]
    assert report.rows[0].columns == [24000, 48000, 50400]
    assert list(report.lines())[0] == ("ROW_0 y 5.04: taps at x 4.80 76.80; tap columns at x 28.80 52.80 55.20; "
                                       "gaps 23.04 23.04 1.44 20.64")


@pytest.mark.parametrize("x", [28320, 29280])
def test_tapped_cell_one_site_off_the_pitch_fails(tmp_path, x):
    moved = edited(tmp_path, CASES / "tapped_cell.def.txt", "FIXED ( 28800 5040 ) N ;\n    - stage0",
                   f"FIXED ( {x} 5040 ) N ;\n    - stage0")
    fault = (rf"^tapped0 \(hb_tapped_x1\) has its left edge at x {x / 1000:.2f}, off the 24\.00 um tap pitch "
             r"from the row's left end at x 4\.80$")
    assert any(re.search(fault, line) for line in faults_of(check_tapped(moved)))


def test_tapped_cell_mirrored_in_x_fails(tmp_path):
    mirrored = edited(tmp_path, CASES / "tapped_cell.def.txt", "FIXED ( 28800 5040 ) N ;\n    - stage0",
                      "FIXED ( 28800 5040 ) FN ;\n    - stage0")
    faults = faults_of(check_tapped(mirrored))
    assert "tapped0 (hb_tapped_x1) is placed FN, mirrored in x, which moves its tap columns off the tap pitch" in faults
    assert any(re.search(r"^ROW_1 has its taps at other x than ROW_0$", line) for line in faults)


def test_tap_cell_over_a_tapped_cell_fails(tmp_path):
    doubled = edited(tmp_path, CASES / "tapped_cell.def.txt", "    - tap_0_150",
                     "    - tap_0_50 hb_tap + FIXED ( 28800 5040 ) N ;\n    - tap_0_150")
    assert "ROW_0 has an hb_tap at x 28.80 over tapped0 (hb_tapped_x1)" in faults_of(check_tapped(doubled))


@pytest.mark.parametrize("listed, needed", [
    pytest.param("0 26.4", "0.00 26.40", id="middle_missing"),
    pytest.param("0 24 26.88", "0.00 24.00 26.88", id="right_off"),
    pytest.param("0 12 24 26.4", "0.00 12.00 24.00 26.40", id="one_too_many"),
])
def test_tapped_cell_with_other_columns_than_the_rule_fails(tmp_path, listed, needed):
    edited(tmp_path, TAPPED_REPORT, "tap_columns_um 0 24 26.4", f"tap_columns_um {listed}")
    faults = faults_of(check_tapped(CASES / "tapped_cell.def.txt", [tmp_path]))
    assert any(re.search(rf"^hb_tapped_x1 has tap columns at {re.escape(needed)} um by .*, where its width of 27\.36 um needs them "
                         r"at 0\.00 24\.00 26\.40 um$", line) for line in faults), faults


def test_tapped_cell_report_of_another_width_fails(tmp_path):
    edited(tmp_path, TAPPED_REPORT, "\nwidth_um 27.36", "\nwidth_um 27.84")
    faults = faults_of(check_tapped(CASES / "tapped_cell.def.txt", [tmp_path]))
    assert any(re.search(r"hb_tapped_x1\.placement\.txt gives hb_tapped_x1 a width of 27\.84 um, its LEF 27\.36 um$", line)
               for line in faults), faults


@pytest.mark.parametrize("report, reason", [
    pytest.param(None, r"no hb_tapped_x1\.placement\.txt in ", id="no_report"),
    pytest.param("cell hb_tapped_x1\nwidth_um 27.36\n", r"its placement report .* lists none", id="no_columns"),
])
def test_tapped_cell_without_listed_columns_fails(tmp_path, report, reason):
    if report:
        (tmp_path / "hb_tapped_x1.placement.txt").write_text(report)
    faults = faults_of(check_tapped(CASES / "tapped_cell.def.txt", [tmp_path]))
    assert any(re.search(rf"^tapped0 \(hb_tapped_x1\) is 27\.36 um wide, wider than the 23\.04 um between taps, and carries no tap "
                         rf"columns of its own \({reason}", line) for line in faults), faults


@pytest.mark.parametrize("old, new, message", [
    pytest.param("tap_columns_um 0 24 26.4", "tap_columns_um 0 24 x", r"cannot read '0 24 x' as tap columns", id="garbled"),
    pytest.param("tap_columns_um 0 24 26.4", "tap_columns_um", r"tap_columns_um lists no column", id="empty"),
    pytest.param("\nwidth_um 27.36\n", "\n", r"expected one width_um line", id="no_width"),
])
def test_tapped_cell_garbled_report_is_refused(tmp_path, old, new, message):
    edited(tmp_path, TAPPED_REPORT, old, new)
    with pytest.raises(taps.TapError, match=message):
        check_tapped(CASES / "tapped_cell.def.txt", [tmp_path])


def test_cell_outside_every_row_fails(tmp_path):
    outside = edited(tmp_path, CASES / "tapped_cell.def.txt", "PLACED ( 15360 15120 ) N", "PLACED ( 15360 20160 ) N")
    assert "clock0 (hb_inv_x2) stands in no row, at x 15.36 y 20.16" in faults_of(check_tapped(outside))


# flow refusals, which stop before placement

def test_flow_refuses_a_self_tapped_cell_with_no_room(tmp_path):
    done = run_flow(tmp_path, BLOCK="hb_tapped_pair", NETLIST=str(CASES / "hb_tapped_pair.v"), LEFS=str(TAPPED_LEF),
                    REPORTS=str(CASES), ROWS="1", UTILISATION="0.90")
    assert done.returncode == 1, done.stdout + done.stderr
    assert re.search(r"^tapped0 \(hb_tapped_x1\) in row 0 at x = core origin \+ 0\.00 um, "
                     r"in place of the taps at \{0\.00 24\.00\} um$", done.stdout, re.M), done.stdout
    assert re.search(r"^FLOW FAIL: tapped1 \(hb_tapped_x1, 27\.36 um wide\) has no tap position clear of the other self-tapped "
                     r"cells and within the core rows of 73\.44 um", done.stdout, re.M), done.stdout


@pytest.mark.parametrize("narrow, wide", [("tapped0", "tapped1"), ("tapped1", "tapped0")])
def test_flow_places_the_wider_self_tapped_cell_first(tmp_path, narrow, wide):
    netlist = (CASES / "hb_tapped_unequal.v").read_text()
    netlist = re.sub(r"hb_tapped_x1 tapped0 \(\);\n  hb_tapped_x2 tapped1 \(\);",
                     f"hb_tapped_x1 {narrow} ();\n  hb_tapped_x2 {wide} ();", netlist)
    (tmp_path / "hb_tapped_unequal.v").write_text(netlist)
    done = run_flow(tmp_path / "out", BLOCK="hb_tapped_unequal", NETLIST=str(tmp_path / "hb_tapped_unequal.v"),
                    LEFS=f"{TAPPED_LEF} {CASES / 'hb_tapped_x2.lef.txt'}", REPORTS=str(CASES), ROWS="1", UTILISATION="0.90")
    assert done.returncode == 1, done.stdout + done.stderr
    assert re.search(rf"^{wide} \(hb_tapped_x2\) in row 0 at x = core origin \+ 0\.00 um, in place of the taps at "
                     r"\{0\.00 24\.00 48\.00\} um$", done.stdout, re.M), done.stdout
    assert re.search(rf"^FLOW FAIL: {narrow} \(hb_tapped_x1, 27\.36 um wide\) has no tap position", done.stdout, re.M), done.stdout


@pytest.mark.parametrize("listed, message", [
    pytest.param("0 26.4", r"hb_tapped_x1 is 27\.36 um wide with tap columns at \{0 26\.4\} um, so the strap at 24\.00 um from its "
                 r"left edge would miss them", id="middle_missing"),
    pytest.param("0 24 x", r"cannot read the tap columns '0 24 x' of hb_tapped_x1 in ", id="garbled"),
])
def test_flow_refuses_columns_that_miss_a_strap(tmp_path, listed, message):
    reports = tmp_path / "reports"
    reports.mkdir()
    edited(reports, TAPPED_REPORT, "tap_columns_um 0 24 26.4", f"tap_columns_um {listed}")
    done = run_flow(tmp_path / "out", BLOCK="hb_tapped_pair", NETLIST=str(CASES / "hb_tapped_pair.v"), LEFS=str(TAPPED_LEF),
                    REPORTS=str(reports), ROWS="1", UTILISATION="0.50")
    assert done.returncode == 1, done.stdout + done.stderr
    assert re.search(rf"^FLOW FAIL: {message}", done.stdout, re.M), done.stdout
