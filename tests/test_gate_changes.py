from pathlib import Path

import pytest

from basalt import generate
from basalt.template import BasaltError, nm, template

CASES = Path(__file__).resolve().parent / "cases"


# hb_dff_c2mos_x1 with the gate net of one device changed, and the seed 20261221 draw on hb_dff_dice_x1, each a copy
# of the schematic; the cases that take longer than the generation budget stand in signoff/pending
@pytest.mark.parametrize("case", ["c2mos_gate_2", "c2mos_gate_3", "dice_gate_3", "dice_gate_5"])
def test_gate_change_routes(case, tmp_path):
    generate.write("hb_case", tmp_path, template(), CASES / case)
    assert (tmp_path / "gds" / "hb_case.gds").is_file()
    assert "\nsweep routed\n" in (tmp_path / "gds" / "hb_case.routing.txt").read_text()


# the seed 2026122104 draw that moved a gate of hb_dff_c2mos_x1 onto VSS

def joined(shapes):
    """Components of touching shapes, with Via1 joining Metal1 to Metal2."""
    parent = list(range(len(shapes)))

    def find(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    for a, one in enumerate(shapes):
        for b in range(a):
            other = shapes[b]
            layers = {one.layer, other.layer}
            if (one.layer == other.layer or layers in ({"Via1", "Metal1"}, {"Via1", "Metal2"})) and one.box.touches(other.box):
                parent[find(a)] = find(b)
    return [find(k) for k in range(len(shapes))]


@pytest.mark.parametrize("case", ["c2mos_gate_vss_1", "c2mos_gate_vss_2", "c2mos_gate_vss_3"])
def test_gate_on_a_supply_is_joined_to_its_rail(case, tmp_path):
    rules = template()
    _, drawing = generate.write("hb_case", tmp_path, rules, CASES / case)
    bands = [rules.nmos.gate_contact_band, rules.pmos.gate_contact_band]
    gates = [shape.box for shape in drawing.on("Cont") if shape.net == "VSS"
             and any(nm(low) <= (shape.box.bottom + shape.box.top) // 2 <= nm(high) for low, high in bands)]
    assert len(gates) == 1
    shapes = [shape for shape in drawing.shapes if shape.net == "VSS" and shape.layer in ("Metal1", "Via1", "Metal2")]
    component = joined(shapes)
    rail = next(k for k, shape in enumerate(shapes) if shape.layer == "Metal1" and shape.box.left == 0 and shape.box.right == drawing.width)
    over_gate = [k for k, shape in enumerate(shapes) if shape.layer == "Metal1" and shape.box.touches(gates[0])]
    assert over_gate and all(component[k] == component[rail] for k in over_gate)


def test_gate_on_a_supply_without_its_diffusion_is_refused_before_drawing(tmp_path):
    with pytest.raises(BasaltError, match=r"hb_case: XP0 takes VDD on its gate, and the cell has no VDD diffusion for the router "
                                          r"to join it to"):
        generate.write("hb_case", tmp_path, template(), CASES / "gate_on_vdd_without_diffusion")
    assert not (tmp_path / "gds").exists()
