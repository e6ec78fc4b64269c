import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from basalt import liberty_reader
from benches import cell_chain
from flow import build_block, merge_gds, taps

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "flow"
PROJECT_LEFS = sorted((REPO / "lef").glob("*.lef"))
WIDE_LEF = CASES / "hb_wide_x1.lef.txt"
BLOCK = "hb_sr8_c2mos"
KIT = {"PDK": "ihp-sg13g2", "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("block") / BLOCK
    done = subprocess.run([sys.executable, "-m", "flow.build_block", BLOCK, "--out", str(out)], cwd=REPO,
                          env={**os.environ, **KIT}, capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stdout + done.stderr
    return out


def test_block_routes_clean(built):
    report = dict(line.split(maxsplit=1) for line in (built / "route.txt").read_text().splitlines())
    assert report["block"] == BLOCK
    assert report["route_iterations"] == "10"
    assert report["violations"] == "0"


def test_block_taps(built):
    report = taps.check(built / f"{BLOCK}.def")
    assert report.faults == []
    assert len(report.rows) == 3
    offsets = {tuple(row.x + x for x in row.taps) for row in report.rows}
    assert len(offsets) == 1
    for row in report.rows:
        assert row.taps[0] == 0 and row.taps[-1] + report.tap_width == row.width
        assert all(start - end <= report.room for end, start in row.gaps(report.tap_width))


def test_block_gds_pins(built):
    layout = db.Layout()
    layout.read(str(built / f"{BLOCK}.gds"))
    top = layout.top_cell()
    assert top.name == BLOCK
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            labels[shape.text_string] = (info.layer, info.datatype, shape.text.trans.disp)
    assert set(labels) == {"D", "CLK", "Q", "VDD", "VSS"}
    for name, (layer, datatype, place) in labels.items():
        assert datatype == 25, name
        pins = db.Region(top.shapes(layout.layer(layer, 2)))
        drawn = db.Region(top.begin_shapes_rec(layout.layer(layer, 0)))
        spot = db.Region(db.Box(place, place).enlarged(1, 1))
        assert not (pins & spot).is_empty(), f"{name} has no pin shape on {layer}/2"
        assert not (drawn & spot).is_empty(), f"{name} has no drawn metal on {layer}/0"
    assert not any(layout.cell(index).is_ghost_cell() for index in top.called_cells())


def test_block_schematic(built):
    text = (built / f"{BLOCK}.spice").read_text()
    assert re.search(rf"^\.SUBCKT {BLOCK} D CLK Q VDD VSS$", text, re.M)
    instances = re.findall(r"^X\S+ (.*) (\S+)$", text, re.M)
    assert sorted(cell for _, cell in instances) == ["hb_dff_c2mos_x1"] * 8 + ["hb_inv_x2"] * 2
    assert all(nets.split()[-2:] == ["VDD", "VSS"] for nets, _ in instances)
    assert not re.search(r"^V", text, re.M)
    assert re.search(r"^\.subckt hb_dff_c2mos_x1 D CLK Q VDD VSS$", (built / "cells.spice").read_text(), re.M)


def test_block_timing(built):
    text = (built / "timing.txt").read_text()
    slacks = dict(re.findall(r"^worst slack (max|min) (\S+)$", text, re.M))
    assert set(slacks) == {"max", "min"}
    assert float(slacks["max"]) >= 0
    assert float(slacks["min"]) >= 0


def test_block_timing_covers_its_data_input(built):
    text = (built / "timing.txt").read_text()
    assert re.findall(r"^paths from input (\S+)$", text, re.M) == ["D"]


# a block without a port D, at a utilisation above the least density's margin

COUNTER = "hb_johnson12"


@pytest.fixture(scope="module")
def counter(tmp_path_factory):
    out = tmp_path_factory.mktemp("counter") / COUNTER
    done = subprocess.run([sys.executable, "-m", "flow.build_block", COUNTER, "--netlist", str(CASES / f"{COUNTER}.v"),
                           "--sdc", str(CASES / f"{COUNTER}.sdc"), "--out", str(out)], cwd=REPO,
                          env={**os.environ, **KIT, "ROWS": "5", "UTILISATION": "0.70"}, capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stdout + done.stderr
    return out


def test_block_without_d_is_timed(counter):
    text = (counter / "timing.txt").read_text()
    assert not re.search(r"^paths from input", text, re.M)
    slacks = dict(re.findall(r"^worst slack (max|min) (\S+)$", text, re.M))
    assert set(slacks) == {"max", "min"}
    assert min(float(value) for value in slacks.values()) >= 0


def test_density_follows_the_utilisation(counter):
    log = (counter / "openroad.log").read_text()
    density, utilisation = map(float, re.search(r"^placement density (\S+) for a utilisation of (\S+) ", log, re.M).groups())
    assert utilisation > 0.70
    assert density == pytest.approx(utilisation + 0.05, abs=0.01)
    assert "GPL-0302" not in log


def test_density_below_the_utilisation_fails(tmp_path):
    environment = {**os.environ, **KIT, "BLOCK": COUNTER, "NETLIST": str(CASES / f"{COUNTER}.v"), "ROWS": "5",
                   "UTILISATION": "0.70", "PLACE_DENSITY": "0.70", "OUT": str(tmp_path)}
    done = subprocess.run(["openroad", "-exit", "-no_init", str(REPO / "flow" / "block.tcl")], cwd=tmp_path,
                          env=environment, capture_output=True, text=True, timeout=300)
    assert done.returncode == 1, done.stdout + done.stderr
    assert re.search(r"^FLOW FAIL: PLACE_DENSITY 0\.70 is below the utilisation of 0\.748 of the core less its taps",
                     done.stdout, re.M), done.stdout


def test_missing_block_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "flow.build_block", COUNTER, "--netlist", str(tmp_path / "absent.v"),
                           "--sdc", str(CASES / f"{COUNTER}.sdc"), "--out", str(tmp_path / "out")], cwd=REPO,
                          env={**os.environ, **KIT}, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert re.search(r"^sources: FAIL .*absent\.v missing$", done.stdout, re.M), done.stdout


def test_taps_pass():
    report = taps.check(CASES / "taps_24um.def.txt")
    assert report.faults == []
    assert [row.taps for row in report.rows] == [[0, 24000, 48000]] * 3


FAULTS = [
    pytest.param("taps_48um_middle_row", r"ROW_1 has a gap of 47\.04 um between taps from x 5\.76 to 52\.80, more than 23\.04 um",
                 id="taps_48um_apart"),
    pytest.param("taps_other_x", r"^ROW_1 has its taps at other x than ROW_0$", id="taps_other_x"),
    pytest.param("wide_cell", r"^wide0 \(hb_wide_x1\) is 23\.52 um wide, wider than the 23\.04 um between taps", id="wide_cell"),
    pytest.param("no_end_tap", r"^ROW_0 has no hb_tap at its right end, x 52\.80$", id="no_end_tap"),
]


@pytest.mark.parametrize("case, fault", FAULTS)
def test_taps_fail(case, fault):
    report = taps.check(CASES / f"{case}.def.txt", PROJECT_LEFS + [WIDE_LEF])
    assert any(re.search(fault, line) for line in report.faults), report.faults
    assert list(report.lines())[-1].startswith("taps: FAIL")


REFUSED = [
    pytest.param("absent.def.txt", PROJECT_LEFS, r"absent\.def\.txt is missing", id="missing_def"),
    pytest.param("taps_24um.def.txt", [CASES / "absent.lef.txt"], r"absent\.lef\.txt is missing", id="missing_lef"),
    pytest.param("garbled_place.def.txt", PROJECT_LEFS, r"cannot read the place of stage1", id="garbled_place"),
    pytest.param("truncated.def.txt", PROJECT_LEFS, r"COMPONENTS has no END", id="truncated"),
    pytest.param("wide_cell.def.txt", PROJECT_LEFS, r"wide0 is a hb_wide_x1, which no LEF gives", id="unknown_cell"),
]


@pytest.mark.parametrize("case, lefs, message", REFUSED)
def test_taps_refuse(case, lefs, message):
    with pytest.raises(taps.TapError, match=message):
        taps.check(CASES / case, lefs)


@pytest.mark.parametrize("case, status", [("taps_24um", 0), ("taps_48um_middle_row", 1), ("absent", 2)])
def test_taps_exit_status(case, status):
    done = subprocess.run([sys.executable, "-m", "flow.taps", str(CASES / f"{case}.def.txt")], cwd=REPO,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == status, done.stdout + done.stderr


def test_flow_refuses_wide_cell(tmp_path):
    environment = {**os.environ, **KIT, "BLOCK": "hb_wide_block", "NETLIST": str(CASES / "hb_wide_block.v"),
                   "LEFS": str(WIDE_LEF), "ROWS": "1", "OUT": str(tmp_path)}
    done = subprocess.run(["openroad", "-exit", "-no_init", str(REPO / "flow" / "block.tcl")], cwd=tmp_path,
                          env=environment, capture_output=True, text=True, timeout=300)
    assert done.returncode == 1, done.stdout + done.stderr
    assert re.search(r"^FLOW FAIL: hb_wide_x1 is 23\.52 um wide and does not fit the widest row gap of 23\.04 um",
                     done.stdout, re.M), done.stdout


def test_merge_refuses_missing_def(tmp_path):
    with pytest.raises(merge_gds.MergeError, match=r"absent\.def is missing"):
        merge_gds.merge(tmp_path / "absent.def", tmp_path / "absent.gds")


@pytest.mark.parametrize("case, message", [("truncated", r"Unexpected end of file"), ("garbled_place", r"line=21")])
def test_merge_refuses_garbled_def(tmp_path, case, message):
    shutil.copy(CASES / f"{case}.def.txt", tmp_path / f"{case}.def")
    with pytest.raises(merge_gds.MergeError, match=rf"cannot read .*{case}\.def: .*{message}"):
        merge_gds.merge(tmp_path / f"{case}.def", tmp_path / f"{case}.gds")


def test_merge_refuses_missing_cell_gds(built, tmp_path):
    for name in ("hb_tap", "hb_fill1", "hb_fill2", "hb_fill4"):
        shutil.copy(REPO / "build" / "gds" / f"{name}.gds", tmp_path)
    with pytest.raises(merge_gds.MergeError, match=r"no layout for hb_dff_c2mos_x1, hb_inv_x2 in"):
        merge_gds.merge(built / f"{BLOCK}.def", tmp_path / f"{BLOCK}.gds", gds_folder=tmp_path)


# schematics of the blocks

@pytest.mark.parametrize("block, cells", [
    ("hb_sr8_dice", ["hb_dff_dice_x1"] * 8 + ["hb_inv_x2"] * 2),
    ("hb_showcase", ["hb_dff_c2mos_x1"] * 2 + ["hb_dff_dice_x1"] * 2 + ["hb_inv_x2"] * 2),
])
def test_schematic_keeps_instance_names(tmp_path, block, cells):
    build_block.write_schematic(block, tmp_path)
    text = (tmp_path / f"{block}.spice").read_text()
    instances = dict((name, line.split()[-1]) for name, line in re.findall(r"^X(\S+) (.*)$", text, re.M))
    assert sorted(instances.values()) == sorted(cells)
    assert {"clock0", "clock1", "stage0"} <= set(instances)
    assert re.search(r"^Xstage0 D clock_buffered q0 VDD VSS ", text, re.M)


def test_unmatched_yosys_instance_fails():
    placed = [("hb_inv_x2", "clock0", ("CLK", "clock_n", "VDD", "VSS"))]
    with pytest.raises(build_block.FlowError, match=r"'X0 CLK other VDD VSS hb_inv_x2' matches no instance"):
        build_block.name_instances("X0 CLK other VDD VSS hb_inv_x2\n", placed)


def test_instance_yosys_left_out_fails():
    placed = [("hb_inv_x2", "clock0", ("CLK", "clock_n", "VDD", "VSS")), ("hb_inv_x2", "clock1", ("clock_n", "clock", "VDD", "VSS"))]
    with pytest.raises(build_block.FlowError, match="Yosys wrote no instance for clock1"):
        build_block.name_instances("X0 CLK clock_n VDD VSS hb_inv_x2\n", placed)


def test_flow_refuses_too_few_gaps(tmp_path):
    environment = {**os.environ, **KIT, "BLOCK": "hb_sr8_dice", "UTILISATION": "0.90", "OUT": str(tmp_path)}
    done = subprocess.run(["openroad", "-exit", "-no_init", str(REPO / "flow" / "block.tcl")], cwd=tmp_path,
                          env=environment, capture_output=True, text=True, timeout=300)
    assert done.returncode == 1, done.stdout + done.stderr
    assert re.search(r"^FLOW FAIL: 8 cells are wider than half the room between taps and each needs a gap of its own, "
                     r"but only 6 of the 12 row gaps hold a cell of 22\.56 um", done.stdout, re.M), done.stdout


# block constraints against the typical liberty

DRIVERS = {"hb_sr8_c2mos": "hb_dff_c2mos_x1", "hb_showcase": "hb_dff_c2mos_x1", "hb_sr8_dice": "hb_dff_dice_x1"}
NUMBER = r"(-?[0-9.]+)"


def liberty_constraints(library, flop):
    quick = {"input_net_transition": 0.01, "total_output_net_capacitance": 0.001}
    typical = {"input_net_transition": 0.1, "total_output_net_capacitance": 0.015}
    slews = {"related_pin_transition": 0.1, "constrained_pin_transition": 0.1}
    both = ("rise_constraint", "fall_constraint")
    return {
        "-min": min(cell_chain.arc(library, flop, "Q", "rising_edge", (table,), quick) for table in ("cell_rise", "cell_fall")),
        "-max": cell_chain.arc(library, flop, "Q", "rising_edge", ("cell_rise", "cell_fall"), typical),
        "load": float(library.one("cell", flop).one("pin", "D").attributes["capacitance"]),
        "output -max": cell_chain.arc(library, flop, "D", "setup_rising", both, slews),
        "output -min": -cell_chain.arc(library, flop, "D", "hold_rising", both, slews),
    }


def stated_constraints(text):
    return {
        "-min": float(re.search(rf"set_input_delay -clock clock -min {NUMBER}", text)[1]),
        "-max": float(re.search(rf"set_input_delay -clock clock -max {NUMBER}", text)[1]),
        "load": float(re.search(rf"set_load {NUMBER}", text)[1]),
        "output -max": float(re.search(rf"set_output_delay -clock clock -max {NUMBER}", text)[1]),
        "output -min": float(re.search(rf"set_output_delay -clock clock -min {NUMBER}", text)[1]),
    }


@pytest.mark.parametrize("block", DRIVERS)
def test_block_constraints_follow_the_typical_liberty(block):
    library = liberty_reader.read(REPO / "lib" / "hb_sg13g2_typ_1p20V_25C.lib")
    expected = liberty_constraints(library, DRIVERS[block])
    text = (REPO / "flow" / f"{block}.sdc").read_text()
    assert f"-lib_cell {DRIVERS[block]} -pin Q" in text
    found = stated_constraints(text)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=0.0001 if name == "load" else 0.001), name
