import pytest

from basalt import cell as cells
from basalt import views
from basalt.template import ROOT, BasaltError


def test_area_of_a_drawn_cell_by_hand():
    assert views.lef_area(ROOT / "lef" / "hb_inv_x2.lef", "hb_inv_x2") == pytest.approx(1.92 * 5.04)


def test_area_of_the_kit_flop():
    assert views.kit_area("sg13g2_dfrbp_1") == pytest.approx(13.92 * 3.78)


def test_macro_missing_from_a_lef_fails():
    with pytest.raises(BasaltError, match="has no MACRO nokit_cell with a SIZE"):
        views.lef_area(ROOT / "lef" / "hb_inv_x2.lef", "nokit_cell")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(BasaltError, match="is missing"):
        views.lef_area(tmp_path / "none.lef", "hb_inv_x2")


def test_library_lists_the_configured_cells(tmp_path):
    assert "hb_inv_x2" in cells.library()
    empty = tmp_path / "empty.toml"
    empty.write_text("[library]\ncells = []\n")
    with pytest.raises(BasaltError, match="lists no \\[library\\] cells"):
        cells.library(empty)


def test_device_study_quotes_the_committed_size_of_the_c2mos_flop():
    report = dict(line.split()[:2] for line in (ROOT / "doc" / "runs" / "hb_dff_c2mos_x1.placement.txt").read_text().splitlines()
                  if line.startswith(("width_um", "area_um2")))
    text = " ".join((ROOT / "doc" / "device_study.rst").read_text().split())
    assert f"{float(report['width_um']):.2f} um by 5.04 um, {float(report['area_um2']):.2f} um2" in text
