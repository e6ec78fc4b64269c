import argparse
import sys
import time
from pathlib import Path

from . import cell as cells
from . import layout, place, repair, route, views
from .template import ROOT, BasaltError, nm, template


def route_cell(cell, rules, placement, report):
    """Route the placed cell, widening it where a window is proved full and placing it again where a sweep ends with
    a conflict, each a bounded number of times. Returns the drawing and the placement it was routed on."""
    settings = rules.routing
    height = nm(rules.site.height)
    widest = nm(rules.tap.widest_untapped_cell)
    taps_allowed = bool(cell.description.get("tap_columns"))
    widenings = replacements = 0
    while True:
        # a cell past the widest untapped width is drawn with tap columns of its own, and widenings and
        # re-placements work on the placement without them
        drawn = place.with_taps(placement, cell, rules)
        drawing = layout.Drawing(cell.name, drawn.cell_width, height)
        layout.frame(drawing, rules)
        layout.devices(drawing, cell, drawn, rules)
        layout.own_taps(drawing, drawn, rules)
        graph = route.Graph(drawing, rules, cell.pins, cell.gate_supplies)
        negotiation = route.Negotiation(graph, cell, settings.rounds, patience=settings.patience)
        negotiation.run()
        report.attempt(drawn, negotiation)
        result = repair.sweep(negotiation, drawing.boundaries, placement.cuts, settings.window_conflicts,
                              [nm(size) for size in settings.window_sizes], nm(settings.window_margin), settings.windows,
                              settings.rounds_after_window, settings.seed)
        report.sweep(result)
        if result.outcome == "routed":
            drawing.access = route.finish(drawing, graph, negotiation, cell)
            report.done(drawn)
            return drawing, drawn
        if result.outcome == "full":
            widenings += 1
            window = result.windows[-1]
            if widenings > settings.widenings:
                raise BasaltError(f"{cell.name}: the window from {window.left / 1000:g} to {window.right / 1000:g} um (nets "
                                  f"{', '.join(window.nets)}) is proved full, and all {settings.widenings} widenings are spent")
            widened = place.widen_drawn(placement, drawn, cell, rules, result.boundary)
            if widened.cell_width > widest and not taps_allowed:
                raise BasaltError(f"{cell.name}: a widening at boundary {result.boundary} would make the cell "
                                  f"{widened.cell_width / 1000:g} um wide, past the widest untapped cell of {widest / 1000:g} um")
            report.widen(result.boundary, place.with_taps(widened, cell, rules))
            placement = widened
        else:
            replacements += 1
            window = result.windows[-1] if result.windows else None
            where = (f" last in the window from {window.left / 1000:g} to {window.right / 1000:g} um (nets {', '.join(window.nets)})"
                     if window else "")
            if cell.description.get("ordered"):
                raise BasaltError(f"{cell.name}: nets still clash{where}, and a cell that keeps its listed order cannot be placed again")
            if replacements > settings.replacements or window is None:
                raise BasaltError(f"{cell.name}: nets still clash{where} after {settings.replacements} placements with the room lowered")
            # each column under the window gets one track less than the nets that crossed it there, so that the new
            # placement must move a net off it
            under = place.columns_within(drawn, cell, rules, window.left, window.right)
            lowered = dict(placement.lowered)
            for i, k, crossing, room in placement.room:
                if (i, k) in under:
                    lowered[i, k] = lowered.get((i, k), 0) + max(1, room - crossing + 1)
            try:
                again = place.place(cell, rules, placement.limits["width"], placement.limits["room"], lowered, place.proved_sites(placement))
            except BasaltError as error:
                raise BasaltError(f"{cell.name}: nets still clash{where}, and placing the stacks again with the room lowered "
                                  f"under that window failed: {error}") from None
            if (again.order, again.flips, again.shared, again.sites) == (placement.order, placement.flips, placement.shared, placement.sites):
                raise BasaltError(f"{cell.name}: nets still clash{where}, and the room lowered under that window gives the same placement")
            placement = again
            report.replace(place.with_taps(placement, cell, rules))


def build(name, rules, folder=None, width_conflicts=None, room_conflicts=None):
    """Every view of one cell, in memory: {relative path: text or the drawing}."""
    cell = cells.load(name, folder, rules)
    height = nm(rules.site.height)
    placement = None
    report = views.RoutingReport(cell)
    if cell.kind == "logic":
        # a gate on a supply is routed to a diffusion of that supply, so the cell must hold one
        for device in cell.schematic.devices:
            if device.gate in cell.gate_supplies and not any(device.gate in (other.drain, other.source) for other in cell.schematic.devices):
                raise BasaltError(f"{name}: {device.name} takes {device.gate} on its gate, and the cell has no {device.gate} "
                                  "diffusion for the router to join it to")
        placement = place.place(cell, rules, width_conflicts, room_conflicts)
        drawing, placement = route_cell(cell, rules, placement, report)
        for pin, (_, x, y) in sorted(drawing.access.items()):
            drawing.labels.append(("Metal1.text", pin, x, y))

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
    else:
        drawing = layout.Drawing(name, cell.sites * nm(rules.site.width), height)
        layout.frame(drawing, rules)
        if cell.kind == "tap" or cell.description.get("tie_column") is True:
            layout.tap_columns(drawing, rules, drawing.width // 2)
    command = f"python -m basalt.generate {name}"
    flop = rules.cells.reference_flop
    reference = (flop, views.kit_area(flop)) if cell.description.get("ff") else None
    texts = {
        f"lef/{name}.lef": views.lef(drawing, cell, rules, command),
        f"cdl/{name}.cdl": views.cdl(cell, command),
        f"gds/{name}.placement.txt": views.placement_report(cell, placement, drawing, command, reference),
        f"lef/{rules.site.name}.lef": views.site_lef(rules, "python -m basalt.generate"),
    }
    if cell.kind == "logic":
        texts[f"gds/{name}.routing.txt"] = report.text(command)
    return cell, drawing, texts


def write(name, out, rules, folder=None, width_conflicts=None, room_conflicts=None):
    cell, drawing, texts = build(name, rules, folder, width_conflicts, room_conflicts)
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
    parser.add_argument("--room-conflicts", type=int, default=None)
    args = parser.parse_args(argv)
    try:
        rules = template(args.template)
        for name in args.cells:
            began = time.monotonic()
            write(name, args.out, rules, args.cells_folder, args.width_conflicts, args.room_conflicts)
            print(f"generated {name} in {time.monotonic() - began:.0f} s")
    except BasaltError as error:
        print(f"basalt.generate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
