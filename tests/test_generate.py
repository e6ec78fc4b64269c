import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from basalt import cell as cells
from basalt import generate, place
from basalt.template import BasaltError, nm, template

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LIBRARY = sorted(tomllib.loads((REPO / "signoff" / "hb.toml").read_text())["library"]["cells"])
VIEWS = ("lef/*.lef", "cdl/*.cdl")
REPEATED = (*VIEWS, "gds/*.placement.txt", "gds/*.routing.txt")
COMMITTED = sorted(path.relative_to(REPO).as_posix() for pattern in VIEWS for path in REPO.glob(pattern))

def stage_stopped(stage, limit):
    return rf"placement {stage} stage ended (FEASIBLE|UNKNOWN) after \d+ conflicts \(limit {limit}\); only OPTIMAL is accepted"


REFUSED = [
    pytest.param("unknown_model", {}, r"hb_case\.spice:2: unknown device model 'nokit_nmos'", id="unknown_model"),
    pytest.param("unknown_pin", {}, r"pin B is not a port of the schematic hb_case\.spice", id="unknown_pin"),
    pytest.param("finger_past_limit", {}, r"XN0 has a finger 0\.925 um wide; the template allows 0\.92 um", id="finger_past_limit"),
    pytest.param("short_line", {}, r"hb_case\.spice:2: a MOS device needs drain, gate, source, body and model", id="short_line"),
    pytest.param("micro_sign", {}, r"hb_case\.spice:2: cannot read the size '0\.64µ'", id="micro_sign"),
    pytest.param("latin1_micro_sign", {}, r"hb_case\.spice is not UTF-8 text: byte 0xb5", id="latin1_micro_sign"),
    pytest.param("stack_unknown_device", {}, r"stack 0 names XN9, which the schematic lacks", id="stack_unknown_device"),
    pytest.param("device_in_no_stack", {}, r"XN1, XP1 stands in no stack", id="device_in_no_stack"),
    pytest.param("missing_spice", {}, r"hb_case\.spice is missing", id="missing_spice"),
    pytest.param("pin_not_table", {}, r"pin A must be a table", id="pin_not_table"),
    pytest.param("conflict_limit", {"width_conflicts": 0}, stage_stopped("width", 0), id="width_conflicts_0"),
    pytest.param("conflict_limit", {"width_conflicts": 1}, stage_stopped("width", 1), id="width_conflicts_1"),
    pytest.param("conflict_limit", {"room_conflicts": 0}, stage_stopped("room", 0), id="room_conflicts_0"),
    pytest.param("conflict_limit", {"room_conflicts": 1}, stage_stopped("room", 1), id="room_conflicts_1"),
]


def run_generate(*arguments, hash_seed="0"):
    environment = {**os.environ, "PYTHONHASHSEED": hash_seed, "PYTHONIOENCODING": "utf-8"}
    return subprocess.run([sys.executable, "-m", "basalt.generate", *map(str, arguments)], cwd=REPO, env=environment,
                          capture_output=True, encoding="utf-8", timeout=300)


def options(limits):
    return [part for key, value in limits.items() for part in (f"--{key.replace('_', '-')}", value)]


def fresh_folder(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    return out


def files(folder, patterns=("**/*",)):
    return sorted({path.relative_to(folder).as_posix() for pattern in patterns for path in folder.glob(pattern) if path.is_file()})


def layout_difference(first, second):
    """Layers of the two top cells whose shapes XOR to something or whose texts differ."""
    layouts = [db.Layout(), db.Layout()]
    for layout, path in zip(layouts, (first, second)):
        layout.read(str(path))
    assert layouts[0].dbu == layouts[1].dbu
    tops = [layout.top_cell() for layout in layouts]
    assert tops[0].name == tops[1].name

    keys = sorted({(info.layer, info.datatype) for layout in layouts for info in map(layout.get_info, layout.layer_indexes())})
    assert keys
    differing = []
    for key in keys:
        indexes = [layout.layer(*key) for layout in layouts]
        regions = [db.Region(top.begin_shapes_rec(index)) for top, index in zip(tops, indexes)]
        texts = [sorted((shape.text.string, shape.text.x, shape.text.y) for shape in top.shapes(index).each(db.Shapes.STexts))
                 for top, index in zip(tops, indexes)]
        if not (regions[0] ^ regions[1]).is_empty() or texts[0] != texts[1]:
            differing.append(key)
    return differing


# refused inputs

@pytest.mark.parametrize(("case", "limits", "message"), REFUSED)
def test_refused_in_process(case, limits, message, tmp_path):
    rules = template()
    with pytest.raises(BasaltError, match=message):
        generate.build("hb_case", rules, CASES / case, **limits)

    out = fresh_folder(tmp_path)
    with pytest.raises(BasaltError, match=message):
        generate.write("hb_case", out, rules, CASES / case, **limits)
    assert list(out.rglob("*")) == []


@pytest.mark.parametrize(("case", "limits", "message"), REFUSED)
def test_refused_on_command_line(case, limits, message, tmp_path):
    out = fresh_folder(tmp_path)
    result = run_generate("hb_case", "--cells-folder", CASES / case, "--out", out, *options(limits))
    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    assert result.stderr.startswith("basalt.generate: ")
    assert re.search(message, result.stderr), result.stderr
    assert result.stdout == ""
    assert list(out.rglob("*")) == []


# finger width

def test_finger_at_limit_builds(tmp_path):
    rules = template()
    cell, drawing = generate.write("hb_case", tmp_path, rules, CASES / "finger_at_limit")
    assert cell.schematic.devices[0].width == rules.nmos.max_finger_width

    bottom = nm(rules.nmos.activ[0])
    heights = {shape.box.top - shape.box.bottom for shape in drawing.on("Activ") if shape.box.bottom == bottom}
    assert heights == {nm(rules.nmos.max_finger_width)}

    assert files(tmp_path) == ["cdl/hb_case.cdl", "gds/hb_case.gds", "gds/hb_case.placement.txt", "gds/hb_case.routing.txt",
                               "lef/hb_case.lef", f"lef/{rules.site.name}.lef"]
    assert "w=0.92u" in (tmp_path / "cdl" / "hb_case.cdl").read_text()


def test_finger_at_limit_builds_on_command_line(tmp_path):
    result = run_generate("hb_case", "--cells-folder", CASES / "finger_at_limit", "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    assert re.fullmatch(r"generated hb_case in \d+ s\n", result.stdout)
    assert (tmp_path / "gds" / "hb_case.gds").is_file()


# placement

def test_conflict_case_optimal_at_template_limits():
    rules = template()
    cell = cells.load("hb_case", CASES / "conflict_limit", rules)
    assert len(cell.stacks) == 7

    placement = place.place(cell, rules)
    assert placement.status == {"width": "OPTIMAL", "room": "OPTIMAL"}


@pytest.mark.parametrize(("folder", "first"), [(None, "XN0"), (CASES / "inv_x2_reversed", "XN1")], ids=["cells", "reversed"])
def test_inverter_stacks_share_diffusion(folder, first):
    rules = template()
    cell = cells.load("hb_inv_x2", folder, rules)
    assert cell.stacks[0].nmos.devices[0].name == first

    placement = place.place(cell, rules)
    assert placement.shared == [True]
    assert placement.status == {"width": "OPTIMAL", "room": "OPTIMAL"}


# AN and Y of inverter_chain cannot both be routed at 1.92 um, so it takes one widening
@pytest.mark.parametrize(("case", "width"), [("inverter_chain", "2.4"), ("nand2", "1.92")])
def test_logic_cell_routes(case, width, tmp_path):
    generate.write("hb_case", tmp_path, template(), CASES / case)
    assert (tmp_path / "gds" / "hb_case.gds").is_file()
    report = (tmp_path / "gds" / "hb_case.routing.txt").read_text()
    assert re.findall(r"^sweep (\S+)", report, re.M)[-1] == "routed"
    assert re.findall(r"^routed_width_um (\S+)$", report, re.M) == [width]
    assert re.findall(r"^attempt width_um (\S+)", report, re.M)[-1] == width
    assert f"SIZE {float(width):g} BY 5.04" in (tmp_path / "lef" / "hb_case.lef").read_text()


# library builds

@pytest.fixture(scope="module")
def library(tmp_path_factory):
    # the two runs get different hash seeds, so that an order taken from a set shows up as a difference
    folders, runs = [], []
    for seed in ("1", "2"):
        out = tmp_path_factory.mktemp(f"library_seed{seed}")
        environment = {**os.environ, "PYTHONHASHSEED": seed, "PYTHONIOENCODING": "utf-8"}
        runs.append(subprocess.Popen([sys.executable, "-m", "basalt.generate", *LIBRARY, "--out", str(out)], cwd=REPO,
                                     env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, encoding="utf-8"))
        folders.append(out)
    for run in runs:
        _, error = run.communicate(timeout=900)
        assert run.returncode == 0, error
    return folders


def test_library_views_repeat(library):
    first, second = library
    names = files(first, REPEATED)
    assert names == files(second, REPEATED)
    assert {f"lef/{name}.lef" for name in LIBRARY} <= set(names)
    for name in names:
        assert (first / name).read_bytes() == (second / name).read_bytes(), name


@pytest.mark.parametrize("name", LIBRARY)
def test_library_layout_repeats(library, name):
    first, second = library
    assert layout_difference(first / "gds" / f"{name}.gds", second / "gds" / f"{name}.gds") == []


def test_committed_views_are_the_built_ones(library):
    assert COMMITTED == files(library[0], VIEWS)


@pytest.mark.parametrize("view", COMMITTED)
def test_committed_view_matches_build(library, view):
    assert (REPO / view).read_text() == (library[0] / view).read_text()


# tie columns of fill cells

def middle_bar_contacts(path):
    """Contacts on the Activ of each middle bar, which a tie column joins to the bar."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    activ = db.Region(top.begin_shapes_rec(layout.layer(1, 0))).merged()
    contacts = db.Region(top.begin_shapes_rec(layout.layer(6, 0)))
    bars = template().bars
    counts = []
    for low, high in (bars.nm("middle_ptap"), bars.nm("middle_ntap")):
        bar = activ.interacting(db.Region(db.Box(0, low, 100000, high)))
        counts.append(contacts.interacting(bar).count())
    return counts


def test_fill_cell_with_tie_column_contacts_both_middle_bars(tmp_path):
    generate.write("hb_fill4", tmp_path, template())
    generate.write("hb_fill2", tmp_path, template())
    assert all(count > 0 for count in middle_bar_contacts(tmp_path / "gds" / "hb_fill4.gds"))
    assert middle_bar_contacts(tmp_path / "gds" / "hb_fill2.gds") == [0, 0]


def test_tie_column_on_a_logic_cell_is_refused(tmp_path):
    for suffix in ("spice", "toml"):
        text = (REPO / "cells" / f"hb_inv_x2.{suffix}").read_text()
        (tmp_path / f"hb_inv_x2.{suffix}").write_text(("tie_column = true\n" if suffix == "toml" else "") + text)
    with pytest.raises(BasaltError, match="tie_column is a key of fill cells, not of a logic cell"):
        cells.load("hb_inv_x2", tmp_path, template())
