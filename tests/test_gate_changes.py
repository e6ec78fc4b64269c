from pathlib import Path

import pytest

from basalt import generate
from basalt.template import template

CASES = Path(__file__).resolve().parent / "cases"


# hb_dff_c2mos_x1 with the gate net of one device changed, and the seed 20261221 draw on hb_dff_dice_x1, each a copy
# of the schematic; the cases that take longer than the generation budget stand in signoff/pending
@pytest.mark.parametrize("case", ["c2mos_gate_2", "c2mos_gate_3", "dice_gate_3", "dice_gate_5"])
def test_gate_change_routes(case, tmp_path):
    generate.write("hb_case", tmp_path, template(), CASES / case)
    assert (tmp_path / "gds" / "hb_case.gds").is_file()
    assert "\nsweep routed\n" in (tmp_path / "gds" / "hb_case.routing.txt").read_text()
