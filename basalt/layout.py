import dataclasses
import math

from .place import Geometry, column_lengths, contacted_nets
from .template import BasaltError, nm

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "pSD": (14, 0), "Via1": (19, 0), "NWell": (31, 0), "prBoundary": (189, 4),
}


@dataclasses.dataclass(frozen=True)
class Box:
    left: int
    bottom: int
    right: int
    top: int

    def __post_init__(self):
        if self.left >= self.right or self.bottom >= self.top:
            raise BasaltError(f"an empty box {self}")

    def distance(self, other):
        dx = max(0, other.left - self.right, self.left - other.right)
        dy = max(0, other.bottom - self.top, self.bottom - other.top)
        return math.hypot(dx, dy)

    def overlaps(self, other):
        return self.left < other.right and other.left < self.right and self.bottom < other.top and other.bottom < self.top

    def touches(self, other):
        return self.left <= other.right and other.left <= self.right and self.bottom <= other.top and other.bottom <= self.top


@dataclasses.dataclass
class Shape:
    layer: str
    box: Box
    net: str = None


@dataclasses.dataclass
class Column:
    """A gate column as drawn: its centre, gate length and nets."""

    x: int
    length: int
    gate_n: str
    gate_p: str


@dataclasses.dataclass
class Drawing:
    name: str
    width: int
    height: int
    shapes: list = dataclasses.field(default_factory=list)
    labels: list = dataclasses.field(default_factory=list)  # (layer, text, x, y)
    access: dict = dataclasses.field(default_factory=dict)  # pin: (layer, x, y)
    boundaries: list = dataclasses.field(default_factory=list)  # x of the gap between each two neighbouring stacks
    keepouts: list = dataclasses.field(default_factory=list)  # shapes that the router keeps clear of, never drawn

    def add(self, layer, box, net=None):
        self.shapes.append(Shape(layer, box, net))

    def on(self, layer):
        return [shape for shape in self.shapes if shape.layer == layer]


def snap(value, grid=5):
    return int(math.floor(value / grid)) * grid


def frame(drawing, rules):
    """Rails, the four guard bars, wells and implants across the whole width."""
    width, height = drawing.width, drawing.height
    bars = rules.bars
    half = nm(rules.rails.width) // 2
    drawing.add("prBoundary", Box(0, 0, width, height))
    for net, y in (("VSS", nm(rules.rails.vss_y)), ("VDD", nm(rules.rails.vdd_y))):
        drawing.add("Metal1", Box(0, y - half, width, y + half), net)
    for key in ("vss", "vdd", "middle_ptap", "middle_ntap"):
        low, high = bars.nm(key)
        drawing.add("Activ", Box(0, low, width, high))
    past, enclosure = nm(bars.psd_past_side), nm(bars.psd_enclosure)
    for key in ("vss", "middle_ptap"):
        low, high = bars.nm(key)
        drawing.add("pSD", Box(-past, low - enclosure, width + past, high + enclosure))
    well = rules.nwell
    drawing.add("NWell", Box(-nm(well.past_side), nm(well.bottom), width + nm(well.past_side), bars.nm("vdd")[1] + nm(well.enclosure)))
    contact, pitch = nm(rules.rules.contact), nm(bars.contact_pitch)
    for net, y in (("VSS", nm(rules.rails.vss_y)), ("VDD", nm(rules.rails.vdd_y))):
        for k in range(width // pitch):
            x = pitch * k + pitch // 2
            drawing.add("Cont", Box(x - contact // 2, y - contact // 2, x + contact // 2, y + contact // 2), net)
    drawing.labels += [("Metal1.text", "VSS", width // 2, nm(rules.rails.vss_y)), ("Metal1.text", "VDD", width // 2, nm(rules.rails.vdd_y))]


def tap_columns(drawing, rules, x, near_rails=False):
    """A ptap column from the VSS bar to the middle ptap bar and an ntap column from the middle ntap bar to the VDD bar,
    centred on x. With near_rails only the contact next to each rail is drawn, so that Metal1 tracks cross the column."""
    half = nm(rules.tap.column_width) // 2
    bars, r = rules.bars, rules.rules
    contact, space = nm(r.contact), nm(r.contact_space)
    enclosure, endcap = nm(r.activ_contact_enclosure), nm(r.metal1_contact_endcap)
    pitch = contact + space
    low_p = bars.nm("vss")[1]
    high_p = bars.nm("middle_ptap")[0]
    low_n = bars.nm("middle_ntap")[1]
    high_n = bars.nm("vdd")[0]
    drawing.add("Activ", Box(x - half, low_p, x + half, high_p))
    drawing.add("Activ", Box(x - half, low_n, x + half, high_n))
    psd = nm(bars.psd_enclosure)
    drawing.add("pSD", Box(x - half - psd, bars.nm("vss")[1], x + half + psd, bars.nm("middle_ptap")[0]))
    rail_vss, rail_vdd = nm(rules.rails.vss_y), nm(rules.rails.vdd_y)
    top_p = bars.nm("middle_ptap")[1] - enclosure
    centres = [rail_vss + pitch * k for k in range(1, 40) if rail_vss + pitch * k + contact // 2 <= top_p][:1 if near_rails else None]
    for y in centres:
        drawing.add("Cont", Box(x - contact // 2, y - contact // 2, x + contact // 2, y + contact // 2), "VSS")
    drawing.add("Metal1", Box(x - contact // 2, rail_vss, x + contact // 2, centres[-1] + contact // 2 + endcap), "VSS")
    bottom_n = bars.nm("middle_ntap")[1]
    centres = [rail_vdd - pitch * k for k in range(1, 40) if rail_vdd - pitch * k - contact // 2 >= bottom_n][:1 if near_rails else None]
    for y in centres:
        drawing.add("Cont", Box(x - contact // 2, y - contact // 2, x + contact // 2, y + contact // 2), "VDD")
    drawing.add("Metal1", Box(x - contact // 2, centres[-1] - contact // 2 - endcap, x + contact // 2, rail_vdd), "VDD")


def own_taps(drawing, placement, rules):
    """The tap columns of a wide cell, with Metal2 kept out of their sites, where the block's strap vias land."""
    width = nm(rules.site.width) * rules.tap.sites
    for left in placement.taps:
        tap_columns(drawing, rules, left + width // 2, near_rails=True)
        drawing.keepouts.append(Shape("Metal2", Box(left, 0, left + width, drawing.height)))


def contact_span(low, high, contact, space):
    """Centres of as many contacts as fit in [low, high], centred on the grid."""
    count = (high - low + space) // (contact + space)
    if count < 1:
        return []
    used = count * contact + (count - 1) * space
    start = low + snap((high - low - used) // 2)
    return [start + contact // 2 + k * (contact + space) for k in range(count)]


def devices(drawing, cell, placement, rules):
    """Activ, gates, contacts and the Metal1 of each terminal, from the solved order."""
    geometry = Geometry(rules)
    r = rules.rules
    contacted = contacted_nets(cell)
    contact, space = nm(r.contact), nm(r.contact_space)
    half = contact // 2
    endcap = nm(r.metal1_contact_endcap)
    m1_half = nm(r.metal1_width) // 2
    pad = nm(rules.gate.pad)
    poly_enclosure = nm(r.poly_contact_enclosure)
    edges = {"n": nm(rules.nmos.activ[0]), "p": nm(rules.pmos.activ[1])}
    n_contact_y = nm(rules.nmos.gate_contact_band[0] + r.poly_contact_to_activ) + half
    p_contact_y = nm(rules.pmos.gate_contact_band[1] - r.poly_contact_to_activ) - half
    strap_low, strap_high = n_contact_y - half - endcap, p_contact_y + half + endcap

    # a gate stub reaches the nearest Metal1 track towards the middle bars, so the router can take it
    pitch, offset = nm(rules.metal1.pitch), nm(rules.metal1.offset)
    n_stub_top = max(n_contact_y + half + endcap, offset + pitch * -(-(n_contact_y - offset) // pitch) + m1_half)
    p_stub_bottom = min(p_contact_y - half - endcap, offset + pitch * ((p_contact_y - offset) // pitch) - m1_half)

    # columns left to right
    x = snap((placement.cell_width - placement.width) // 2) + placement.lead + geometry.side + geometry.end
    columns, diffusions = [], []  # diffusions: (x, {row: net}, {row: width})
    for place, index in enumerate(placement.order):
        stack = cell.stacks[index]
        flip = placement.flips[index]
        chains = {"n": stack.nmos.flipped() if flip else stack.nmos, "p": stack.pmos.flipped() if flip else stack.pmos}
        widths = {"n": nm(stack.nmos.devices[0].width), "p": nm(stack.pmos.devices[0].width)}
        lengths = column_lengths(stack, flip)

        def nets(k):
            return {row: chain.nets[k] for row, chain in chains.items()}

        if place > 0 and placement.shared[place - 1]:
            drawing.boundaries.append(x - gap // 2)
        if place == 0 or not placement.shared[place - 1]:
            if place > 0:
                x += geometry.break_gap + placement.inserted[place - 1]
                drawing.boundaries.append(x - (geometry.break_gap + placement.inserted[place - 1]) // 2)
            left = x - geometry.end
            diffusions.append((left + nm(r.activ_contact_enclosure) + half, nets(0), widths))
        for k, length in enumerate(lengths):
            if k > 0:
                needs = any(net in contacted for net in nets(k).values())
                gap = geometry.gap(lengths[k - 1], length, needs)
                if needs:
                    diffusions.append((x + gap // 2, nets(k), widths))
                x += gap
            columns.append(Column(x + length // 2, length, chains["n"].devices[k].gate, chains["p"].devices[k].gate))
            x += length
        if place < len(placement.order) - 1 and placement.shared[place]:
            following = cell.stacks[placement.order[place + 1]]
            gap = geometry.shared_gap(lengths[-1], column_lengths(following, placement.flips[following.index])[0])
            diffusions.append((x + gap // 2, nets(-1), widths))
            right = x + gap
            x += gap
        else:
            diffusions.append((x + nm(r.contact_to_gate) + half, nets(-1), widths))
            right = x + geometry.end
        for row, edge in edges.items():
            low, high = (edge, edge + widths[row]) if row == "n" else (edge - widths[row], edge)
            drawing.add("Activ", Box(left, low, right, high))
        if place < len(placement.order) - 1 and placement.shared[place]:
            left = right - gap
    right_column = geometry.site * rules.tap.sites if placement.taps else 0
    if x + geometry.end + geometry.side + right_column > placement.cell_width:
        raise BasaltError(f"{cell.name}: the drawn columns need {x + geometry.end + geometry.side + right_column} nm, "
                          f"more than the {placement.cell_width} nm placed")

    # the pMOS pSD stops at each tap column, as it stops at the side of an abutting hb_tap
    low, high = rules.psd.nm("pmos")
    edges_x = [0]
    for left in placement.taps:
        edges_x += [left, left + geometry.site * rules.tap.sites]
    edges_x.append(drawing.width)
    for start, stop in zip(edges_x[::2], edges_x[1::2]):
        if start < stop:
            drawing.add("pSD", Box(start, low, stop, high))

    # gates, each with a contact in both bands
    for column in columns:
        low_n = edges["n"] - nm(r.gate_endcap)
        high_p = edges["p"] + nm(r.gate_endcap)
        for low, high, centre in ((low_n, n_contact_y + half + poly_enclosure, n_contact_y), (p_contact_y - half - poly_enclosure, high_p, p_contact_y)):
            drawing.add("GatPoly", Box(column.x - column.length // 2, low, column.x - column.length // 2 + column.length, high))
            wide = max(pad, column.length)
            drawing.add("GatPoly", Box(column.x - wide // 2, centre - half - poly_enclosure, column.x - wide // 2 + wide, centre + half + poly_enclosure))
        drawing.add("Cont", Box(column.x - half, n_contact_y - half, column.x + half, n_contact_y + half), column.gate_n)
        drawing.add("Cont", Box(column.x - half, p_contact_y - half, column.x + half, p_contact_y + half), column.gate_p)
        if column.gate_n == column.gate_p:
            drawing.add("Metal1", Box(column.x - m1_half, strap_low, column.x + m1_half, strap_high), column.gate_n)
        else:
            drawing.add("Metal1", Box(column.x - m1_half, strap_low, column.x + m1_half, n_stub_top), column.gate_n)
            drawing.add("Metal1", Box(column.x - m1_half, p_stub_bottom, column.x + m1_half, strap_high), column.gate_p)

    # diffusion contacts, kept clear of the neighbouring gate straps
    shortest = 5 * math.ceil(rules.rules.metal1_min_area * 1e6 / (2 * m1_half) / 5)
    blocked = set(rules.metal1.blocked_tracks)
    tracks = [offset + pitch * j for j in range(1, round(rules.site.height / rules.metal1.pitch)) if j not in blocked]
    spacing = nm(r.metal1_space)
    rail_half = nm(rules.rails.width) // 2
    for centre, nets, widths in diffusions:
        dx = max(0, min(abs(column.x - centre) for column in columns) - 2 * m1_half)
        dy = 0 if dx >= spacing else 5 * math.ceil(math.sqrt(spacing ** 2 - dx ** 2) / 5)
        for row, net in nets.items():
            if net not in contacted:
                continue
            enclosure = nm(r.activ_contact_enclosure)
            if row == "n":
                low, high = edges["n"] + enclosure, min(edges["n"] + widths["n"] - enclosure, strap_low - dy - endcap)
                if net != "VSS":
                    low = max(low, nm(rules.rails.vss_y) + rail_half + spacing + endcap)
            else:
                low, high = max(edges["p"] - widths["p"] + enclosure, strap_high + dy + endcap), edges["p"] - enclosure
                if net != "VDD":
                    high = min(high, nm(rules.rails.vdd_y) - rail_half - spacing - endcap)
            centres = contact_span(low, high, contact, space)
            if not centres:
                raise BasaltError(f"{cell.name}: no contact fits the {row}MOS diffusion of {net} at x = {centre / 1000:g} um")
            for y in centres:
                drawing.add("Cont", Box(centre - half, y - half, centre + half, y + half), net)
            bottom = nm(rules.rails.vss_y) if net == "VSS" and row == "n" else centres[0] - half - endcap
            top = nm(rules.rails.vdd_y) if net == "VDD" and row == "p" else centres[-1] + half + endcap

            # a strip over a narrow finger reaches on to the next track towards the middle bars, and to M1.d
            if not any(bottom <= y <= top for y in tracks):
                if row == "n":
                    top = min(y for y in tracks if y > top) + m1_half
                else:
                    bottom = max(y for y in tracks if y < bottom) - m1_half
            if top - bottom < shortest:
                if row == "n":
                    top = bottom + shortest
                else:
                    bottom = top - shortest
            drawing.add("Metal1", Box(centre - m1_half, bottom, centre + m1_half, top), net)
