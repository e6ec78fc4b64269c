import dataclasses

from . import layout, route
from .cell import SUPPLIES
from .place import Geometry, Placement, contacted_nets, inner_width
from .template import nm

LEFT, RIGHT = -1, 1


@dataclasses.dataclass(frozen=True)
class Column:
    """One terminal column of a stack, as drawn alone and unflipped."""

    offset: int  # nm from the left edge of the stack's first gate
    kind: str  # "gate" or "diffusion"
    terminals: frozenset  # signal nets with Metal1 here
    tracks: int  # Metal1 tracks free for a net without a terminal here
    rows: int  # Metal2 rows that the stack's joins leave open here
    reopened: tuple  # Metal2 rows more when the join of the left or the right end column moves into a site
    joins: tuple  # nets whose lower and upper strips a Metal2 join ties here


@dataclasses.dataclass(frozen=True)
class Via:
    """A gate net's way to a Metal2 column: in the stack itself, or through one of its sides."""

    net: str
    column: int  # index of the gate column
    inside: bool  # a column of the stack away from every other net's join, the end columns aside
    ends: tuple  # sides whose end column takes it, if that side shares no diffusion
    sides: tuple  # sides that Metal1 leaves the stack by, into a gap between stacks


@dataclasses.dataclass(frozen=True)
class StackRoom:
    columns: tuple  # left to right, unflipped
    vias: tuple
    slots: int  # Metal2 columns that the terminal columns hold, a Metal2 pitch apart

    @property
    def needs(self):
        return sum(len(column.joins) for column in self.columns) + len(self.vias)


@dataclasses.dataclass(frozen=True)
class GapRoom:
    """What one drawn empty site offers between two stacks."""

    tracks: int
    columns: int


def alone(cell, index, rules):
    """The stack drawn by itself, unflipped, with a site of room on both sides. Returns the drawing and the x of
    its first gate's left edge."""
    geometry = Geometry(rules)
    inner = inner_width(cell.stacks[index], geometry, contacted_nets(cell))
    width = inner + 2 * (geometry.side + geometry.end)
    cell_width = -(-(width + 2 * geometry.site) // geometry.site) * geometry.site
    placement = Placement([index], [False] * len(cell.stacks), [], width, cell_width, [], {}, {},
                          [inner if k == index else 0 for k in range(len(cell.stacks))])
    drawing = layout.Drawing(cell.name, cell_width, nm(rules.site.height))
    layout.frame(drawing, rules)
    layout.devices(drawing, cell, placement, rules)
    return drawing, layout.snap((cell_width - width) // 2) + geometry.side + geometry.end


class Reader:
    """Metal1 and Metal2 room read from a drawing."""

    def __init__(self, drawing, rules):
        self.drawing = drawing
        self.grid = route.Grid(drawing, rules)
        self.metal1 = drawing.on("Metal1")
        self.pitch = self.grid.width_of["Metal2"] + self.grid.spacing["Metal2"]
        self.middle = (self.grid.m1_tracks[0] + self.grid.m1_tracks[-1]) // 2

    def clear(self, x, y, net=None):
        """Whether a Metal1 track wire at (x, y) keeps M1.b from every drawn shape of another net."""
        half = self.grid.m1_half
        wire = layout.Box(x - half, y - half, x + half, y + half)
        return all((net is not None and shape.net == net) or wire.distance(shape.box) >= self.grid.spacing["Metal1"]
                   for shape in self.metal1)

    def tracks(self, x):
        return sum(1 for y in self.grid.m1_tracks if self.clear(x, y))

    def join_rows(self, shapes, net):
        """The Metal2 rows that a join of the net's lower and upper strips covers, from the highest track of the
        lower strip to the lowest track of the upper one."""
        boxes = [shape.box for shape in shapes if shape.net == net]
        low = max(y for box in boxes if box.top < self.middle for y in self.grid.m1_tracks if box.bottom <= y <= box.top)
        high = min(y for box in boxes if box.bottom > self.middle for y in self.grid.m1_tracks if box.bottom <= y <= box.top)
        return {y for y in self.grid.m2_rows if low <= y <= high}


def measure(cell, index, rules):
    """The room of one stack, read from its drawing."""
    drawing, start = alone(cell, index, rules)
    reader = Reader(drawing, rules)
    grid, pitch = reader.grid, reader.pitch
    site = nm(rules.site.width)
    gates = [shape.box for shape in drawing.on("GatPoly")]

    # terminal columns, each a narrow Metal1 shape
    found = {}
    for shape in reader.metal1:
        if shape.box.right - shape.box.left == 2 * grid.m1_half:
            found.setdefault(shape.box.left + grid.m1_half, []).append(shape)
    places = sorted(found)
    kinds, terminals, joins, closed = [], [], [], []
    for x in places:
        shapes = found[x]
        kinds.append("gate" if any(box.left <= x <= box.right for box in gates) else "diffusion")
        nets = sorted({shape.net for shape in shapes if shape.net not in SUPPLIES})
        terminals.append(frozenset(nets))
        tied = ()
        if kinds[-1] == "diffusion":
            tied = tuple(net for net in nets if any(shape.net == net and shape.box.top < reader.middle for shape in shapes)
                         and any(shape.net == net and shape.box.bottom > reader.middle for shape in shapes))
        joins.append(tied)
        closed.append(set().union(*(reader.join_rows(shapes, net) for net in tied)))

    # Metal2 rows open at each column, with and without the join of each end column
    def open_rows(k, moved=()):
        rows = set()
        for other, x in enumerate(places):
            if abs(x - places[k]) < pitch and other not in moved:
                rows |= closed[other]
        return len(grid.m2_rows) - len(rows)

    ends = (0, len(places) - 1)
    columns = []
    for k, x in enumerate(places):
        rows = open_rows(k)
        reopened = tuple(open_rows(k, (end,)) - rows for end in ends)
        columns.append(Column(x - start, kinds[k], terminals[k], reader.tracks(x), rows, reopened, joins[k]))

    # a gate net's way to a Metal2 column
    def away(k, net):
        return all(abs(places[other] - places[k]) >= pitch for other in range(len(places)) if joins[other] and net not in joins[other])

    vias = []
    for k, x in enumerate(places):
        if kinds[k] != "gate":
            continue
        for net in sorted(terminals[k]):
            boxes = [shape.box for shape in found[x] if shape.net == net]
            levels = [y for y in grid.m1_tracks if any(box.bottom <= y <= box.top for box in boxes)]
            inside, by_end, by_side = away(k, net), [], []
            for side in (LEFT, RIGHT):
                reach = list(levels)
                path = sorted((other for other in range(len(places)) if (places[other] - x) * side > 0), key=lambda other: abs(places[other] - x))
                for other in path:
                    reach = [y for y in reach if reader.clear(places[other], y, net)]
                    if not reach:
                        break
                    if away(other, net):
                        if other in ends:
                            by_end.append(side)
                        else:
                            inside = True
                else:
                    outside = places[0] - site if side == LEFT else places[-1] + site
                    if any(reader.clear(outside, y, net) for y in reach):
                        by_side.append(side)
            vias.append(Via(net, k, inside, tuple(by_end), tuple(by_side)))
    return StackRoom(tuple(columns), tuple(vias), slots(columns, places, pitch))


def slots(columns, places, pitch):
    """The most Metal2 columns that the terminal columns hold a pitch apart. A split gate holds two, one over
    each half."""
    weights = [2 if column.kind == "gate" and len(column.terminals) == 2 else 1 for column in columns]
    best = [0] * (len(columns) + 1)
    for k in range(len(columns)):
        previous = k
        while previous > 0 and places[k] - places[previous - 1] < pitch:
            previous -= 1
        best[k + 1] = max(best[k], best[previous] + weights[k])
    return best[-1]


def gap(rules):
    """The room of one drawn empty site, read from a drawing of the frame alone."""
    site = nm(rules.site.width)
    drawing = layout.Drawing("gap", 3 * site, nm(rules.site.height))
    layout.frame(drawing, rules)
    reader = Reader(drawing, rules)
    inside = [x for x in reader.grid.m2_columns if site <= x < 2 * site]
    return GapRoom(min(reader.tracks(x) for x in inside), len(inside))


def stack_rooms(cell, rules):
    """The room of every stack, measured once for each kind of stack."""
    measured, rooms = {}, []
    for stack in cell.stacks:
        key = stack.signature()
        if key not in measured:
            measured[key] = measure(cell, stack.index, rules)
        rooms.append(measured[key])
    return rooms
