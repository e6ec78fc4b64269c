import argparse
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

from .. import cell as cells
from ..layout import LAYERS
from ..place import node_pair_spacing
from ..template import ROOT, BasaltError, load_toml, nm, read_text, template

LIBRARY = ROOT / "signoff" / "hb.toml"
GDS = "build/gds/{cell}.gds"
REPORT = "build/gds/{cell}.placement.txt"

# nodes of each element of an extracted cell, after the element's name
NODES = {"m": 4, "r": 2, "c": 2, "l": 2, "d": 2}


@dataclasses.dataclass
class Trace:
    """The nets of one drawn cell, with its source and drain pieces, channels and NWell, in database units."""

    path: Path
    layout: db.Layout
    l2n: db.LayoutToNetlist
    nets: dict  # label: [net, ...]
    pieces: db.Region
    poly: db.Region
    channels: db.Region
    nwell: db.Region
    dbu: float

    def named(self, name):
        return self.nets.get(name, [])

    def on_nets(self, nets, layer):
        found = db.Region()
        for net in nets:
            found += self.l2n.shapes_of_net(net, layer, True)
        return found


def trace(path, name):
    path = Path(path)
    if not path.is_file():
        raise BasaltError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise BasaltError(f"{path} is no readable GDS: {error}") from None
    top = layout.cell(name)
    if top is None:
        raise BasaltError(f"{path} holds no cell {name}")
    top.flatten(True)

    # layers
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    activ = l2n.make_layer(layout.layer(*LAYERS["Activ"]), "activ")
    poly = l2n.make_layer(layout.layer(*LAYERS["GatPoly"]), "poly")
    contact = l2n.make_layer(layout.layer(*LAYERS["Cont"]), "contact")
    metal1 = l2n.make_layer(layout.layer(*LAYERS["Metal1"]), "metal1")
    labels = l2n.make_text_layer(layout.layer(*LAYERS["Metal1.text"]), "metal1_text")
    via1 = l2n.make_layer(layout.layer(*LAYERS["Via1"]), "via1")
    metal2 = l2n.make_layer(layout.layer(*LAYERS["Metal2"]), "metal2")
    nwell = l2n.make_layer(layout.layer(*LAYERS["NWell"]), "nwell")
    pieces = activ - poly
    l2n.register(pieces, "pieces")

    # connectivity
    for layer in (pieces, poly, contact, metal1, via1, metal2):
        l2n.connect(layer)
    for lower, upper in ((pieces, contact), (poly, contact), (contact, metal1), (metal1, via1), (via1, metal2)):
        l2n.connect(lower, upper)
    l2n.connect(metal1, labels)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(name)
    if circuit is None:
        raise BasaltError(f"{path}: the trace of {name} holds no circuit {name}")

    # a net that carries several labels is named by all of them, joined by commas
    nets = {}
    for net in circuit.each_net():
        for label in filter(None, net.name.split(",") if net.name else []):
            nets.setdefault(label, []).append(net)
    return Trace(path, layout, l2n, nets, pieces, poly, activ & poly, nwell, layout.dbu)


def boxes(region, where):
    found = []
    for polygon in region.each_merged():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise BasaltError(f"{where}: a source or drain piece at {piece.bbox()} is not Manhattan")
            found.append(piece.bbox())
    return found


def distance_nm(one, other, dbu, where):
    """Least Euclidean edge-to-edge distance between any box of one region and any of the other."""
    least = math.inf
    for first in boxes(one, where):
        for second in boxes(other, where):
            dx = max(0, second.left - first.right, first.left - second.right)
            dy = max(0, second.bottom - first.top, first.bottom - second.top)
            least = min(least, math.hypot(dx, dy))
    return round(least * dbu * 1000, 6)


def hold_devices(cell, node):
    named = set(cell.description.get("hold_devices", []))
    return [device for device in cell.schematic.devices if device.name in named and node in (device.drain, device.source)]


def drain_diffusion(found, cell, node):
    """The node's own source and drain pieces, and the piece beyond the channel of each of its hold devices."""
    nets = found.named(node)
    if not nets:
        raise BasaltError(f"{found.path}: {cell.name} node {node} has no label in the trace of the GDS")
    own = found.on_nets(nets, found.pieces)
    if own.is_empty():
        raise BasaltError(f"{found.path}: {cell.name} node {node} reaches no source or drain Activ in the trace")
    diffusion = own.dup()
    for device in hold_devices(cell, node):
        gates = found.named(device.gate)
        if not gates:
            raise BasaltError(f"{found.path}: the gate net {device.gate} of {node}'s hold device {device.name} has no label in the trace")
        channels = found.channels.interacting(own).overlapping(found.on_nets(gates, found.poly))
        channels = channels.inside(found.nwell) if device.kind == "p" else channels.outside(found.nwell)
        if channels.is_empty():
            row = "pMOS inside NWell" if device.kind == "p" else "nMOS outside NWell"
            raise BasaltError(f"{found.path}: no {row} channel of {device.gate} touches the diffusion of {node}, "
                              f"so its hold device {device.name} is not in the trace")
        diffusion += found.pieces.interacting(channels).not_interacting(own)
    return diffusion


def netlist_nets(path, name):
    """Net names of the subckt NAME in a SPICE netlist, in lower case."""
    path = Path(path)
    try:
        text = read_text(path)
    except OSError as error:
        raise BasaltError(f"the netlist {path} cannot be read: {error.strerror}") from None
    if not text.strip():
        raise BasaltError(f"the netlist {path} is empty")
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"\s\$(\s.*)?$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    found, inside = None, False
    for number, line in lines:
        words = re.sub(r"\s*=\s*", "=", line).split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            inside = words[1].lower() == name.lower()
            if inside:
                found = {word.lower() for word in words[2:] if "=" not in word}
        elif head == ".ends":
            inside = False
        elif inside:
            positional = [word for word in words if "=" not in word]
            if head[0] == "x" and len(positional) > 2:
                nodes = positional[1:-1]
            elif head[0] in NODES and len(positional) > NODES[head[0]]:
                nodes = positional[1:1 + NODES[head[0]]]
            else:
                raise BasaltError(f"{path}:{number}: cannot read '{line[:60]}' in the subckt {name}")
            found |= {node.lower() for node in nodes}
    if found is None:
        raise BasaltError(f"the netlist {path} has no subckt {name}")
    if not found:
        raise BasaltError(f"the subckt {name} of the netlist {path} has no nets")
    return found


def measure(gds, cell, netlist):
    """The measured spacing in nm of each sensitive pair, in the order of the description."""
    if not cell.sensitive_pairs:
        raise BasaltError(f"{cell.name} has no sensitive_pairs")
    nodes = list(dict.fromkeys(node for pair in cell.sensitive_pairs for node in pair))

    # spice names are blind to case, and an extracted netlist may write X as x
    named = netlist_nets(netlist, cell.name)
    missing = [node for node in nodes if node.lower() not in named]
    if missing:
        raise BasaltError(f"the netlist {netlist} lacks the sensitive nodes {', '.join(missing)} of {cell.name}")

    found = trace(gds, cell.name)
    diffusion = {node: drain_diffusion(found, cell, node) for node in nodes}
    return [(first, second, distance_nm(diffusion[first], diffusion[second], found.dbu, found.path))
            for first, second in cell.sensitive_pairs]


def predicted_spacings(path, name):
    """The placer's predicted spacing in nm of each pair of a placement report, by the pair's two nets."""
    path = Path(path)
    if not path.is_file():
        raise BasaltError(f"the placement report {path} is missing")
    found = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if words[:1] == ["cell"] and words[1:] != [name]:
            raise BasaltError(f"{path}:{number}: the report is of {' '.join(words[1:])}, not {name}")
        if words[:1] != ["pair"]:
            continue
        try:
            first, second, value = words[1:]
            found[frozenset((first, second))] = nm(float(value))
        except ValueError:
            raise BasaltError(f"{path}:{number}: cannot read '{line[:60]}' as pair NET NET um") from None
    return found


def on_grid(value, grid):
    return grid * math.floor(value / grid + 1e-9)


def model_error_nm(measured, predicted, grid, where):
    largest = 0
    for first, second, spacing in measured:
        key = frozenset((first, second))
        if key not in predicted:
            raise BasaltError(f"the placement report {where} has no pair {first} {second}")

        # the report prints to the nm, so the comparison is made there, and the difference is rounded up to the grid
        difference = abs(round(spacing) - predicted[key])
        largest = max(largest, grid * math.ceil(difference / grid))
    return largest


def keeps_pair_spacing(min_pair_um):
    """Whether a least pair spacing meets HR.1 of tech/hardening.toml."""
    return nm(min_pair_um) >= nm(node_pair_spacing())


def um(value_nm):
    return f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")


def figures(results, grid):
    """The name = value lines of the measured cells: (cell, measured, model error) each."""
    lines, least, error = [], math.inf, 0
    for name, measured, model_error in results:
        prefix = f"{name}_" if len(results) > 1 else ""
        for first, second, spacing in measured:
            spacing = on_grid(spacing, grid)
            least = min(least, spacing)
            lines.append(f"{prefix}pair_{first}_{second}_um = {um(spacing)}")
        error = max(error, model_error)
    return lines + [f"min_pair_um = {um(least)}", f"model_error_nm = {error}"]


def default_cells(folder):
    names = cells.library(LIBRARY)
    chosen = [name for name in names if load_toml(cells.source_paths(name, folder)[1]).get("sensitive_pairs")]
    if not chosen:
        raise BasaltError(f"no cell of the library in {LIBRARY.relative_to(ROOT)} has sensitive_pairs, so there is nothing to measure")
    return chosen


def run(names, gds, report, netlist, folder=None):
    rules = template()
    grid = nm(rules.grid)
    if not netlist:
        raise BasaltError("no netlist: give --netlist or set SIGNOFF_NETLIST")
    results = []
    for name in names or default_cells(folder):
        cell = cells.load(name, folder, rules)
        measured = measure(gds.format(cell=name), cell, netlist)
        where = report.format(cell=name)
        results.append((name, measured, model_error_nm(measured, predicted_spacings(where, name), grid, where)))
    return figures(results, grid)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m basalt.measure.spacing",
                                     description="HR.1 node-pair spacing, measured on the drawn GDS. With several cells, "
                                                 "each pair line starts with its cell, and min_pair_um and model_error_nm cover them all.")
    parser.add_argument("cells", nargs="*", help="cells to measure; the library's cells with sensitive_pairs if none")
    parser.add_argument("--gds", default=str(ROOT / GDS), help=f"GDS of each cell, default {GDS}")
    parser.add_argument("--report", default=str(ROOT / REPORT), help=f"placement report of each cell, default {REPORT}")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="extracted netlist, default $SIGNOFF_NETLIST")
    parser.add_argument("--cells-folder", default=None, help="folder of the schematics and descriptions, default cells")
    args = parser.parse_args(argv)
    try:
        lines = run(args.cells, args.gds, args.report, args.netlist, args.cells_folder)
    except BasaltError as error:
        print(f"basalt.measure.spacing: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
