import argparse
import sys
from pathlib import Path

from . import cell as cells
from . import layout, place, route, views
from .template import ROOT, BasaltError, nm, template


def build(name, rules, folder=None, width_conflicts=None, cut_conflicts=None):
    """Every view of one cell, in memory: {relative path: text or the drawing}."""
    cell = cells.load(name, folder, rules)
    height = nm(rules.site.height)
    placement = None
    if cell.kind == "logic":
        placement = place.place(cell, rules, width_conflicts, cut_conflicts)
        width = placement.cell_width
    else:
        width = cell.sites * nm(rules.site.width)
    drawing = layout.Drawing(name, width, height)
    layout.frame(drawing, rules)
    if cell.kind == "tap":
        layout.tap_columns(drawing, rules, width // 2)
    if cell.kind == "logic":
        layout.devices(drawing, cell, placement, rules)
        access = route.route(drawing, cell, rules)
        for pin, (_, x, y) in sorted(access.items()):
            drawing.labels.append(("Metal1.text", pin, x, y))
        drawing.access = access

        # storage nodes are labelled for the benches that probe them after extraction, and the gates of the hold
        # devices for the spacing measurement, which finds the diffusion behind each of them by its gate net
        devices = {device.name: device for device in cell.schematic.devices}
        gates = [devices[name].gate for name in cell.description.get("hold_devices", [])]
        for node in dict.fromkeys([*cell.storage, *(gate for gate in gates if gate not in cell.pins)]):
            pieces = sorted((shape.box for shape in drawing.on("Metal1") if shape.net == node),
                            key=lambda box: (-(box.right - box.left) * (box.top - box.bottom), box.left, box.bottom))
            if not pieces:
                raise BasaltError(f"{name}: net {node} has no Metal1 to carry its label")
            drawing.labels.append(("Metal1.text", node, (pieces[0].left + pieces[0].right) // 2, (pieces[0].bottom + pieces[0].top) // 2))
    command = f"python -m basalt.generate {name}"
    flop = rules.cells.reference_flop
    reference = (flop, views.kit_area(flop)) if cell.description.get("ff") else None
    return cell, drawing, {
        f"lef/{name}.lef": views.lef(drawing, cell, rules, command),
        f"cdl/{name}.cdl": views.cdl(cell, command),
        f"gds/{name}.placement.txt": views.placement_report(cell, placement, drawing, command, reference),
        f"lef/{rules.site.name}.lef": views.site_lef(rules, "python -m basalt.generate"),
    }


def write(name, out, rules, folder=None, width_conflicts=None, cut_conflicts=None):
    cell, drawing, texts = build(name, rules, folder, width_conflicts, cut_conflicts)
    out = Path(out)
    for relative, text in texts.items():
        target = out / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
    views.gds(drawing, cell, out / "gds" / f"{name}.gds")
    return cell, drawing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m basalt.generate")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default=str(ROOT / "build"))
    parser.add_argument("--cells-folder", default=None)
    parser.add_argument("--template", default=None)
    parser.add_argument("--width-conflicts", type=int, default=None)
    parser.add_argument("--cut-conflicts", type=int, default=None)
    args = parser.parse_args(argv)
    try:
        rules = template(args.template)
        for name in args.cells:
            write(name, args.out, rules, args.cells_folder, args.width_conflicts, args.cut_conflicts)
            print(f"generated {name}")
    except BasaltError as error:
        print(f"basalt.generate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
