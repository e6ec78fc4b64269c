import dataclasses
from pathlib import Path

from . import schematic
from .template import ROOT, BasaltError, load_toml

KINDS = ("logic", "tap", "fill")
SUPPLIES = ("VDD", "VSS")
DIRECTIONS = ("input", "output")


@dataclasses.dataclass
class Chain:
    """Series devices of one row, left to right, with the nets between them."""

    devices: list
    nets: list  # len(devices) + 1, the diffusion nets from left to right

    def flipped(self):
        return Chain(self.devices[::-1], self.nets[::-1])


@dataclasses.dataclass
class Stack:
    index: int
    nmos: Chain
    pmos: Chain
    space_after: int = 0  # empty sites after the stack, in a cell that keeps its listed order

    @property
    def columns(self):
        return len(self.nmos.devices)

    def ends(self, flip):
        """(left nets, right nets) as (nMOS net, pMOS net) pairs."""
        n, p = (self.nmos.flipped(), self.pmos.flipped()) if flip else (self.nmos, self.pmos)
        return (n.nets[0], p.nets[0]), (n.nets[-1], p.nets[-1])

    def widths(self):
        return (self.nmos.devices[0].width, self.pmos.devices[0].width)

    def nets(self):
        found = set(self.nmos.nets) | set(self.pmos.nets)
        found |= {device.gate for device in self.nmos.devices + self.pmos.devices}
        return found - set(SUPPLIES)

    def signature(self):
        return (tuple(self.nmos.nets), tuple(self.pmos.nets),
                tuple((d.gate, d.width, d.length) for d in self.nmos.devices),
                tuple((d.gate, d.width, d.length) for d in self.pmos.devices))


@dataclasses.dataclass
class Cell:
    name: str
    kind: str
    schematic: schematic.Schematic
    pins: dict  # name: {"direction": ..., "function": ...}
    stacks: list
    sites: int
    storage: list
    sensitive_pairs: list  # [net, net] as the description lists them
    description: dict
    drain_nets: dict = dataclasses.field(default_factory=dict)  # node: the nets of its drain diffusion (HR.1)

    @property
    def gate_supplies(self):
        """Supplies that some gate takes, which the router joins to their rails like any other net."""
        return sorted({device.gate for device in self.schematic.devices} & set(SUPPLIES))


def library(path=ROOT / "signoff" / "hb.toml"):
    """The [library] cells of the sign-off configuration."""
    names = load_toml(path).get("library", {}).get("cells")
    if not names:
        raise BasaltError(f"{path} lists no [library] cells")
    return names


def source_paths(name, folder=None):
    folder = Path(folder or ROOT / "cells")
    return folder / f"{name}.spice", folder / f"{name}.toml"


def load(name, folder=None, template=None):
    from .template import template as load_template

    rules = template or load_template()
    spice, toml = source_paths(name, folder)
    circuit = schematic.read(spice, name)
    description = load_toml(toml)
    unknown = set(description) - {"kind", "sites", "pins", "stack", "storage", "sensitive_pairs", "hold_devices", "ff", "ordered", "tie_column", "tap_columns",
                                     "neighbour_pairs"}
    if unknown:
        raise BasaltError(f"{toml}: unknown keys {', '.join(sorted(unknown))}")
    kind = description.get("kind")
    if kind not in KINDS:
        raise BasaltError(f"{toml}: kind must be one of {', '.join(KINDS)}, not {kind!r}")
    if "tie_column" in description and kind != "fill":
        raise BasaltError(f"{toml}: tie_column is a key of fill cells, not of a {kind} cell")
    for supply in SUPPLIES:
        if supply not in circuit.ports:
            raise BasaltError(f"{spice}: {name} has no port {supply}")
    pins = description.get("pins", {})
    if not isinstance(pins, dict):
        raise BasaltError(f"{toml}: [pins] must be a table of pins")
    for pin, settings in pins.items():
        if not isinstance(settings, dict):
            raise BasaltError(f"{toml}: pin {pin} must be a table such as {{ direction = \"input\" }}")
        if pin not in circuit.ports:
            raise BasaltError(f"{toml}: pin {pin} is not a port of the schematic {spice.name}")
        if settings.get("direction") not in DIRECTIONS:
            raise BasaltError(f"{toml}: pin {pin} needs a direction, one of {', '.join(DIRECTIONS)}")
    for port in circuit.ports:
        if port not in pins and port not in SUPPLIES:
            raise BasaltError(f"{toml}: the schematic's port {port} has no pin entry")
    if not isinstance(description.get("tap_columns", False), bool) or ("tap_columns" in description and kind != "logic"):
        raise BasaltError(f"{toml}: tap_columns is true or false, and only a logic cell may carry tap columns of its own")
    ordered = description.get("ordered", False)
    if not isinstance(ordered, bool):
        raise BasaltError(f"{toml}: ordered must be true or false")
    if not ordered and any(entry.get("space_after") for entry in description.get("stack", [])):
        raise BasaltError(f"{toml}: space_after needs ordered = true, since the placer may move the stacks")
    flop = description.get("ff")
    if flop is not None:
        if not isinstance(flop, dict) or set(flop) != {"state", "next_state", "clocked_on"}:
            raise BasaltError(f"{toml}: [ff] needs state, next_state and clocked_on")
        for key in ("next_state", "clocked_on"):
            if flop[key] not in pins or pins[flop[key]]["direction"] != "input":
                raise BasaltError(f"{toml}: [ff] {key} {flop[key]} is not an input pin")
    storage = description.get("storage", [])
    for node in storage:
        if node not in circuit.nets():
            raise BasaltError(f"{toml}: storage node {node} is no net of the schematic")
    if kind == "logic":
        if not circuit.devices:
            raise BasaltError(f"{spice}: a logic cell needs devices")
        stacks = make_stacks(circuit, description.get("stack", []), toml, rules)
        sites = 0
    else:
        if circuit.devices or description.get("stack"):
            raise BasaltError(f"{toml}: a {kind} cell holds no devices")
        sites = description.get("sites")
        if not isinstance(sites, int) or sites < 1:
            raise BasaltError(f"{toml}: a {kind} cell needs a whole number of sites")
        stacks = []
    pairs = sensitive_pairs(description.get("sensitive_pairs", []), circuit, stacks, toml)
    neighbours = description.get("neighbour_pairs", [])
    if not isinstance(neighbours, list) or any(not isinstance(pair, list) or len(pair) != 2 or pair[0] == pair[1]
                                               or any(node not in storage for node in pair) for pair in neighbours):
        raise BasaltError(f"{toml}: neighbour_pairs lists two storage nodes a pair, its node at 1 and its node at 0, "
                          f"not {neighbours!r}")
    drains = drain_nets(pairs, description.get("hold_devices", []), circuit, toml)
    return Cell(name, kind, circuit, pins, stacks, sites, storage, pairs, description, drains)


def drain_nets(pairs, hold_devices, circuit, where):
    """The nets of each sensitive node's drain diffusion: the node, and the diffusion behind each of its hold devices,
    the clock devices that conduct while the latch holds."""
    devices = {device.name: device for device in circuit.devices}
    if not isinstance(hold_devices, list) or any(name not in devices for name in hold_devices):
        raise BasaltError(f"{where}: hold_devices must list devices of the schematic, and {hold_devices!r} does not")
    nodes = {net for pair in pairs for net in pair}
    found = {node: {node} for node in sorted(nodes)}
    for name in hold_devices:
        device = devices[name]
        ends = [net for net in (device.drain, device.source) if net in nodes]
        if len(ends) != 1:
            raise BasaltError(f"{where}: hold device {name} joins no sensitive node to a diffusion of its own")
        other = device.source if device.drain == ends[0] else device.drain
        found[ends[0]].add(other)
    return found


def sensitive_pairs(pairs, circuit, stacks, where):
    if not isinstance(pairs, list):
        raise BasaltError(f"{where}: sensitive_pairs must be a list of net pairs, such as [[\"A0\", \"A2\"]]")
    diffusion = {net for stack in stacks for net in stack.nmos.nets + stack.pmos.nets}
    for pair in pairs:
        if not isinstance(pair, list) or len(pair) != 2 or not all(isinstance(net, str) for net in pair):
            raise BasaltError(f"{where}: a sensitive pair is two net names, such as [\"A0\", \"A2\"], not {pair!r}")
        first, second = pair
        if first == second:
            raise BasaltError(f"{where}: the sensitive pair {first}, {second} names one net twice")
        for net in pair:
            if net not in circuit.nets():
                raise BasaltError(f"{where}: {net} of the sensitive pair {first}, {second} is no net of the schematic")
            if net not in diffusion:
                raise BasaltError(f"{where}: {net} of the sensitive pair {first}, {second} has no source or drain diffusion in {circuit.name}")
    return [list(pair) for pair in pairs]


def make_stacks(circuit, entries, where, rules):
    devices = {device.name: device for device in circuit.devices}
    used = []
    stacks = []
    if not entries:
        raise BasaltError(f"{where}: a logic cell lists its stacks")
    for index, entry in enumerate(entries):
        unknown = set(entry) - {"nmos", "pmos", "space_after"}
        if unknown:
            raise BasaltError(f"{where}: stack {index} has unknown keys {', '.join(sorted(unknown))}")
        space = entry.get("space_after", 0)
        if not isinstance(space, int) or isinstance(space, bool) or space < 0:
            raise BasaltError(f"{where}: stack {index} needs a whole number of sites in space_after, not {space!r}")
        rows = {}
        for row, model in (("nmos", rules.nmos.model), ("pmos", rules.pmos.model)):
            names = entry.get(row, [])
            if not names:
                raise BasaltError(f"{where}: stack {index} has no {row} devices")
            for name in names:
                if name not in devices:
                    raise BasaltError(f"{where}: stack {index} names {name}, which the schematic lacks")
                if devices[name].model != model:
                    raise BasaltError(f"{where}: {name} is a {devices[name].model}, not a {model}")
                used.append(name)
            rows[row] = chain([devices[name] for name in names], where, index)
        if len(rows["nmos"].devices) != len(rows["pmos"].devices):
            raise BasaltError(f"{where}: stack {index} has {len(rows['nmos'].devices)} nMOS and {len(rows['pmos'].devices)} pMOS columns")
        stacks.append(Stack(index, rows["nmos"], rows["pmos"], space))
    twice = {name for name in used if used.count(name) > 1}
    if twice:
        raise BasaltError(f"{where}: {', '.join(sorted(twice))} stands in more than one stack")
    missing = [name for name in devices if name not in used]
    if missing:
        raise BasaltError(f"{where}: {', '.join(missing)} stands in no stack")
    for device in circuit.devices:
        check_size(device, rules, where)
    return stacks


def check_size(device, rules, where):
    row = rules.nmos if device.kind == "n" else rules.pmos
    supply = "VSS" if device.kind == "n" else "VDD"
    if device.body != supply:
        raise BasaltError(f"{where}: the body of {device.name} is {device.body}, not {supply}")
    if device.width > row.max_finger_width + 1e-9:
        raise BasaltError(f"{where}: {device.name} has a finger {device.width:g} um wide; the template allows {row.max_finger_width:g} um")
    if device.width < rules.rules.activ_width or device.length < rules.gate.min_length - 1e-9 or device.length > rules.gate.max_length + 1e-9:
        raise BasaltError(f"{where}: {device.name} is {device.width:g} by {device.length:g} um, outside the template's sizes")
    # a gate length on twice the grid keeps the gate's centre on the grid
    for value, step in ((device.width, rules.grid), (device.length, 2 * rules.grid)):
        if abs(value / step - round(value / step)) > 1e-6:
            raise BasaltError(f"{where}: {device.name} has a size off the {step:g} um grid")


def chain(devices, where, index):
    """Order the diffusion nets of a series chain, trying the first device both ways."""
    first = devices[0]
    for start, middle in ((first.source, first.drain), (first.drain, first.source)):
        nets = [start, middle]
        for device in devices[1:]:
            if device.source == nets[-1]:
                nets.append(device.drain)
            elif device.drain == nets[-1]:
                nets.append(device.source)
            else:
                break
        else:
            widths = {device.width for device in devices}
            if len(widths) > 1:
                raise BasaltError(f"{where}: stack {index} mixes finger widths in one row")
            return Chain(list(devices), nets)
    raise BasaltError(f"{where}: the devices {', '.join(d.name for d in devices)} of stack {index} are not a series chain")
