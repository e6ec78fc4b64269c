import dataclasses
import itertools
import math

from ortools.sat.python import cp_model

from .template import BasaltError, hardening, nm


class Geometry:
    """Column widths in nm, the same numbers for the solver and the drawing."""

    def __init__(self, rules):
        r = rules.rules
        self.contact = nm(r.contact)
        self.end = nm(r.activ_contact_enclosure + r.contact + r.contact_to_gate)
        self.contacted = nm(2 * r.contact_to_gate + r.contact)
        self.gate_space = nm(r.gate_space)
        self.pad = nm(rules.gate.pad)
        self.activ_space = nm(r.activ_space)
        self.side = nm(rules.cells.activ_to_side)
        self.site = nm(rules.site.width)
        self.break_gap = 2 * self.end + self.activ_space

    def overhang(self, length):
        return max(0, (self.pad - length) // 2)

    def gap(self, left, right, contacted):
        spacing = self.gate_space + self.overhang(left) + self.overhang(right)
        return max(self.contacted, spacing) if contacted else spacing

    def shared_gap(self, left, right):
        return self.gap(left, right, True)


def column_lengths(stack, flip=False):
    lengths = [nm(max(n.length, p.length)) for n, p in zip(stack.nmos.devices, stack.pmos.devices)]
    return lengths[::-1] if flip else lengths


def contacted_nets(cell):
    """Nets whose diffusion needs a contact: any net but a chain's private inner node."""
    uses = {}
    for device in cell.schematic.devices:
        for role, net in (("d", device.drain), ("g", device.gate), ("s", device.source)):
            uses.setdefault(net, []).append((device.name, role))
    private = set()
    for stack in cell.stacks:
        for row in (stack.nmos, stack.pmos):
            for k, net in enumerate(row.nets[1:-1], 1):
                pair = {row.devices[k - 1].name, row.devices[k].name}
                if net not in cell.schematic.ports and {name for name, _ in uses[net]} == pair and all(role != "g" for _, role in uses[net]):
                    private.add(net)
    return set(uses) - private


@dataclasses.dataclass(frozen=True)
class Diffusion:
    """Source or drain Activ of one row of a stack, left and right from the left edge of its first gate, unflipped."""

    stack: int
    row: str
    net: str
    bottom: int
    top: int
    left: int
    right: int

    def edges(self, start, flip, inner):
        """Left and right Activ edges of the placed diffusion, for numbers or for solver variables alike."""
        mirror = inner - self.left - self.right
        return start + self.left + mirror * flip, start + self.right + mirror * flip


def diffusions(stack, geometry, contacted, rules):
    lengths = column_lengths(stack)

    # end spans reach end past the outer gates, so the two spans of a shared diffusion overlap and cover it whole
    spans = [(-geometry.end, 0)]
    x = lengths[0]
    for k in range(1, len(lengths)):
        needs = stack.nmos.nets[k] in contacted or stack.pmos.nets[k] in contacted
        gap = geometry.gap(lengths[k - 1], lengths[k], needs)
        spans.append((x, x + gap))
        x += gap + lengths[k]
    spans.append((x, x + geometry.end))

    bottom, top = nm(rules.nmos.activ[0]), nm(rules.pmos.activ[1])
    rows = (("n", stack.nmos, bottom, bottom + nm(stack.nmos.devices[0].width)),
            ("p", stack.pmos, top - nm(stack.pmos.devices[0].width), top))
    return [Diffusion(stack.index, row, chain.nets[k], low, high, left, right)
            for k, (left, right) in enumerate(spans) for row, chain, low, high in rows]


def vertical_apart(one, other):
    return max(0, other.bottom - one.top, one.bottom - other.top)


def horizontal_need(one, other, spacing):
    """Least edge-to-edge x distance that keeps the two diffusions spacing apart, 0 when their rows already do."""
    square = spacing ** 2 - vertical_apart(one, other) ** 2
    if square <= 0:
        return 0
    root = math.isqrt(square)
    return root if root * root == square else root + 1


def node_pair_spacing():
    for rule in hardening().rule:
        if rule.get("name") == "HR.1":
            return rule["value"]
    raise BasaltError("tech/hardening.toml has no rule HR.1")


def inner_width(stack, geometry, contacted):
    lengths = column_lengths(stack)
    width = sum(lengths)
    for k in range(1, len(lengths)):
        needs = stack.nmos.nets[k] in contacted or stack.pmos.nets[k] in contacted
        width += geometry.gap(lengths[k - 1], lengths[k], needs)
    return width


@dataclasses.dataclass
class Placement:
    order: list  # stack indices, left to right
    flips: list  # per stack index
    shared: list  # per boundary between neighbours
    width: int  # nm, before rounding to sites
    cell_width: int
    cuts: list  # nets crossing each boundary
    conflicts: dict  # stage: conflicts
    status: dict
    inner: list = dataclasses.field(default_factory=list)  # nm per stack index
    pairs: list = dataclasses.field(default_factory=list)  # (net, net, predicted nm) per sensitive pair
    limits: dict = dataclasses.field(default_factory=dict)  # stage: conflict limit
    inserted: list = dataclasses.field(default_factory=list)  # nm of empty space at each boundary, sites and widenings
    sites: list = dataclasses.field(default_factory=list)  # empty sites that the solver chose at each boundary
    room: list = dataclasses.field(default_factory=list)  # (stack, column, nets crossing, room) per placed column
    largest: int = 0  # the largest overuse of room at any column, negative where every column has room to spare
    lowered: dict = dataclasses.field(default_factory=dict)  # (stack, column): room taken away there by re-placements
    proved: dict = dataclasses.field(default_factory=dict)  # (left stack, right stack): sites that a window proved
    unreached: list = dataclasses.field(default_factory=list)  # (stack, column, net) of gate nets with no Metal2 column
    offsets: dict = dataclasses.field(default_factory=dict)  # (stack, column): nm from the stack's first gate, unflipped
    widened: list = dataclasses.field(default_factory=list)  # sites that widenings added at each boundary
    split: list = dataclasses.field(default_factory=list)  # boundaries whose shared diffusion a widening split
    lead: int = 0  # nm before the first stack's side, where a tap column stands
    taps: list = dataclasses.field(default_factory=list)  # left x in nm of each tap column of a wide cell

    def __post_init__(self):
        boundaries = max(0, len(self.order) - 1)
        if not self.inserted:
            self.inserted = [0] * boundaries
        if not self.sites:
            self.sites = [0] * boundaries
        if not self.widened:
            self.widened = [0] * boundaries
        if not self.split:
            self.split = [False] * boundaries


def can_share(left, left_flip, right, right_flip):
    _, facing = left.ends(left_flip)
    other, _ = right.ends(right_flip)
    return facing == other and left.widths() == right.widths()


def solve(model, limit, seed, workers, stage, infeasible, cell_name):
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = workers
    solver.parameters.random_seed = seed
    solver.parameters.max_number_of_conflicts = limit
    solver.parameters.log_search_progress = False
    status = solver.Solve(model)
    name = solver.StatusName(status)
    if status != cp_model.OPTIMAL:
        reason = f"; {infeasible}" if status == cp_model.INFEASIBLE else ""
        raise BasaltError(f"{cell_name}: placement {stage} stage ended {name} after {solver.NumConflicts()} conflicts (limit {limit}); only OPTIMAL is accepted{reason}")
    return solver, name


def literal(model, condition, name):
    """A Boolean equal to the conjunction of the given literals."""
    found = model.NewBoolVar(name)
    model.AddBoolAnd(condition).OnlyEnforceIf(found)
    model.AddBoolOr([one.Not() for one in condition] + [found])
    return found


class Order:
    """Order, flips and shared diffusions of the stacks in one row."""

    def __init__(self, model, cell, geometry):
        stacks = cell.stacks
        self.model = model
        self.before = {}
        self.count = count = len(stacks)
        self.position = [model.NewIntVar(0, count - 1, f"position_{i}") for i in range(count)]
        self.flip = [model.NewBoolVar(f"flip_{i}") for i in range(count)]
        self.first, self.last = [], []
        self.next_to, self.shared, self.sharing = {}, {}, {}
        model.AddAllDifferent(self.position)
        arcs = []
        for i in range(count):
            first = model.NewBoolVar(f"first_{i}")
            last = model.NewBoolVar(f"last_{i}")
            self.first.append(first)
            self.last.append(last)
            arcs += [(0, i + 1, first), (i + 1, 0, last)]
            model.Add(self.position[i] == 0).OnlyEnforceIf(first)
            model.Add(self.position[i] == count - 1).OnlyEnforceIf(last)
        if count == 1:
            arcs.append((1, 1, model.NewConstant(0)))
        for i, j in itertools.permutations(range(count), 2):
            next_to = model.NewBoolVar(f"next_{i}_{j}")
            self.next_to[i, j] = next_to
            arcs.append((i + 1, j + 1, next_to))
            model.Add(self.position[j] == self.position[i] + 1).OnlyEnforceIf(next_to)
            allowed = [(a, b) for a in (0, 1) for b in (0, 1) if can_share(stacks[i], a, stacks[j], b)]
            if not allowed:
                continue
            share = model.NewBoolVar(f"share_{i}_{j}")
            self.shared[i, j] = share
            self.sharing[i, j] = allowed
            model.AddImplication(share, next_to)
            for a, b in itertools.product((0, 1), repeat=2):
                if (a, b) not in allowed:
                    model.AddBoolOr([share.Not(), self.flip[i] if a == 0 else self.flip[i].Not(), self.flip[j] if b == 0 else self.flip[j].Not()])
        model.AddCircuit(arcs)

        # a cell that keeps its listed order leaves the solver the flips and shared diffusions only
        if cell.description.get("ordered"):
            for stack in stacks:
                model.Add(self.position[stack.index] == stack.index)

        # identical stacks keep their source order
        for i, j in itertools.combinations(range(count), 2):
            if stacks[i].signature() == stacks[j].signature():
                model.Add(self.position[i] < self.position[j])

        # a row read from right to left, every stack flipped, is the same placement, so one of the two is kept
        signatures = [stack.signature() for stack in stacks]
        unique = [i for i in range(count) if signatures.count(signatures[i]) == 1]
        if len(unique) >= 2 and not cell.description.get("ordered"):
            model.Add(self.position[unique[0]] < self.position[unique[1]])

        # a side of a stack that shares its diffusion, and one at the cell's edge
        self.shared_side, self.closed_side = {}, {}
        for i in range(count):
            left = [self.shared[j, i] for j in range(count) if (j, i) in self.shared]
            right = [self.shared[i, j] for j in range(count) if (i, j) in self.shared]
            for side, sharing, edge in ((-1, left, self.first[i]), (1, right, self.last[i])):
                shared = model.NewBoolVar(f"shared_side_{i}_{side}")
                model.AddMaxEquality(shared, sharing or [model.NewConstant(0)])
                closed = model.NewBoolVar(f"closed_side_{i}_{side}")
                model.AddMaxEquality(closed, [shared, edge])
                self.shared_side[i, side] = shared
                self.closed_side[i, side] = closed

    def precedes(self, i, j):
        """The literal that is true where stack i stands left of stack j."""
        if i > j:
            return self.precedes(j, i).Not()
        if (i, j) not in self.before:
            literal = self.model.NewBoolVar(f"precedes_{i}_{j}")
            self.model.Add(self.position[i] < self.position[j]).OnlyEnforceIf(literal)
            self.model.Add(self.position[i] > self.position[j]).OnlyEnforceIf(literal.Not())
            self.before[i, j] = literal
        return self.before[i, j]

    def unshared(self, i, j):
        return [self.next_to[i, j]] + ([self.shared[i, j].Not()] if (i, j) in self.shared else [])

    def placed_side(self, i, side):
        """The literal that is true where the stack's unflipped side faces the given side of the row."""
        return self.flip[i].Not() if side == 1 else self.flip[i]


class Sites:
    """Empty sites that the solver may insert at a boundary that shares no diffusion. A pair of stacks that a
    window proved short of room keeps its least sites, and shares no diffusion, while the two stand side by side
    in either order."""

    def __init__(self, model, order, geometry, most, proved):
        self.most = most
        self.count = {}
        for (i, j), next_to in order.next_to.items():
            key = (i, j) if (i, j) in proved else (j, i)
            least = proved.get(key)
            sites = model.NewIntVar(0, max(most, least or 0), f"sites_{i}_{j}")
            model.Add(sites == 0).OnlyEnforceIf(next_to.Not())
            if (i, j) in order.shared:
                model.Add(sites == 0).OnlyEnforceIf(order.shared[i, j])
                if least is not None:
                    model.Add(order.shared[i, j] == 0)
            if least:
                model.Add(sites >= least).OnlyEnforceIf(next_to)
            self.count[i, j] = sites
        self.width = geometry.site * sum(self.count.values())
        self.total_most = sum(max(most, proved.get((i, j), proved.get((j, i), 0))) for i, j in self.count)

    def beside(self, i, side):
        """The sites at one side of stack i, in the row's terms."""
        pairs = [(j, k) for j, k in self.count if (k == i if side < 0 else j == i)]
        return sum(self.count[pair] for pair in pairs)


def node_pairs(model, cell, order, sites, geometry, contacted, inner, rules, spacing_um):
    """HR.1: the drain diffusions of each sensitive pair kept apart, in nm from the geometry the drawing uses.
    Returns the start of each stack and the diffusions of each sensitive node."""
    stacks, count = cell.stacks, order.count
    pairs = sorted({tuple(sorted(pair)) for pair in cell.sensitive_pairs})
    spacing = nm(node_pair_spacing() if spacing_um is None else spacing_um)
    start = geometry.side + geometry.end
    most = start + sum(inner) + count * geometry.break_gap + geometry.site * sites.total_most
    x = [model.NewIntVar(start, most, f"x_{i}") for i in range(count)]
    for i in range(count):
        model.Add(x[i] == start).OnlyEnforceIf(order.first[i])
    for (i, j), next_to in order.next_to.items():
        model.Add(x[j] == x[i] + inner[i] + geometry.break_gap + geometry.site * sites.count[i, j]).OnlyEnforceIf(order.unshared(i, j))
        for left_flip, right_flip in order.sharing.get((i, j), []):
            gap = geometry.shared_gap(column_lengths(stacks[i], left_flip)[-1], column_lengths(stacks[j], right_flip)[0])
            model.Add(x[j] == x[i] + inner[i] + gap).OnlyEnforceIf([order.shared[i, j], order.flip[i] if left_flip else order.flip[i].Not(),
                                                                    order.flip[j] if right_flip else order.flip[j].Not()])
    found = [one for stack in stacks for one in diffusions(stack, geometry, contacted, rules)]
    by_net = {net: [one for one in found if one.net in cell.drain_nets.get(net, {net})] for pair in pairs for net in pair}
    for a, b in pairs:
        for number, (one, other) in enumerate(itertools.product(by_net[a], by_net[b])):
            need = horizontal_need(one, other, spacing)
            if need == 0:
                continue

            # a flip mirrors a whole stack, so two diffusions of one stack keep their distance
            if one.stack == other.stack:
                if max(other.left - one.right, one.left - other.right) < need:
                    model.AddBoolOr([])
                continue

            one_left, one_right = one.edges(x[one.stack], order.flip[one.stack], inner[one.stack])
            other_left, other_right = other.edges(x[other.stack], order.flip[other.stack], inner[other.stack])
            before = model.NewBoolVar(f"left_{a}_{b}_{number}")
            model.Add(one_right + need <= other_left).OnlyEnforceIf(before)
            model.Add(other_right + need <= one_left).OnlyEnforceIf(before.Not())
    reason = f"no order keeps the diffusions of {', '.join(f'{a} and {b}' for a, b in pairs)} {spacing / 1000:g} um apart (HR.1)" if pairs else ""
    return x, by_net, pairs, reason


class Room:
    """Routing room at the terminal columns of the row. A net that spans a column and has no terminal within a
    Metal2 pitch of it in that stack takes a Metal1 track or a Metal2 row there. A gate net reaches a Metal2 column
    in its own stack, or by a side that shares no diffusion. The crossing count is held only at the active columns;
    the placer adds every column that a solution overfills and solves again."""

    # stage two seeks at most this much room to spare at a column
    MARGIN = 2

    def __init__(self, model, order, sites, rooms, lowered, pitch, hard, active):
        count = order.count
        self.largest = model.NewIntVar(-self.MARGIN, 100, "largest_overuse")
        if hard:
            model.Add(self.largest <= 0)
        members, nets = terminals(rooms)

        # a net has a terminal left of a stack where one of its other stacks stands before it; only the way that
        # forces a net to cross is needed, since the solver never gains by letting a net cross where it need not
        before, after = {}, {}

        def sides(net, i):
            if (net, i) not in before:
                before[net, i] = model.NewBoolVar(f"before_{net}_{i}")
                after[net, i] = model.NewBoolVar(f"after_{net}_{i}")
                for j in sorted(members[net] - {i}):
                    model.AddImplication(order.precedes(j, i), before[net, i])
                    model.AddImplication(order.precedes(i, j), after[net, i])
            return before[net, i], after[net, i]

        # a site beside an end column lets that column's join move into it, which opens Metal2 rows; one site
        # takes one join, so two joins that face each other across a boundary need a site each
        beside = {}

        def row_move(i, row_side):
            if (i, row_side) not in beside:
                beside[i, row_side] = model.NewBoolVar(f"moved_{i}_{row_side}")
                model.Add(sites.beside(i, row_side) >= 1).OnlyEnforceIf(beside[i, row_side])
            return beside[i, row_side]

        moved = {}

        def move(i, side):
            if (i, side) not in moved:
                moved[i, side] = model.NewBoolVar(f"reopened_{i}_{side}")
                model.AddImplication(moved[i, side], row_move(i, side)).OnlyEnforceIf(order.flip[i].Not())
                model.AddImplication(moved[i, side], row_move(i, -side)).OnlyEnforceIf(order.flip[i])
            return moved[i, side]

        # horizontal room at the active columns
        passing = {}
        for i, k in sorted(active):
            stack_room = rooms[i]
            column = stack_room.columns[k]
            near = near_terminals(stack_room, pitch)[k]
            spans = []
            for net in nets:
                if net in near:
                    continue
                earlier, later = sides(net, i)
                if i not in members[net]:
                    if (net, i) not in passing:
                        passing[net, i] = model.NewBoolVar(f"pass_{net}_{i}")
                        model.AddBoolOr([earlier.Not(), later.Not(), passing[net, i]])
                    spans.append(passing[net, i])
                    continue
                left = any(net in other.terminals for other in stack_room.columns[:k])
                right = any(net in other.terminals for other in stack_room.columns[k + 1:])
                span = model.NewBoolVar(f"span_{net}_{i}_{k}")
                for flip, (on_left, on_right) in ((order.flip[i].Not(), (left, right)), (order.flip[i], (right, left))):
                    clause = [flip.Not(), span]
                    if not on_left:
                        clause.append(earlier.Not())
                    if not on_right:
                        clause.append(later.Not())
                    model.AddBoolOr(clause)
                spans.append(span)
            supply = column.tracks + column.rows - lowered.get((i, k), 0)
            reopened = [(rows, move(i, side)) for rows, side in zip(column.reopened, (-1, 1)) if rows]
            model.Add(sum(spans) <= supply + sum(rows * literal for rows, literal in reopened) + self.largest)

        for (i, j), count_there in sorted(sites.count.items()):
            if (i, 1) in beside and (j, -1) in beside:
                model.Add(beside[i, 1] + beside[j, -1] <= count_there).OnlyEnforceIf(order.next_to[i, j])

        # vertical room: every gate net reaches a Metal2 column
        self.reached = {}
        for i, stack_room in enumerate(rooms):
            for via in stack_room.vias:
                if via.inside:
                    continue
                ways = []
                for kind, sides, closing in (("end", via.ends, order.shared_side), ("side", via.sides, order.closed_side)):
                    for side in sides:
                        for flip in (0, 1):
                            row_side = side if flip == 0 else -side
                            way = model.NewBoolVar(f"{kind}_{via.net}_{i}_{via.column}_{side}_{flip}")
                            model.AddImplication(way, order.flip[i] if flip else order.flip[i].Not())
                            model.AddImplication(way, closing[i, row_side].Not())
                            ways.append(way)
                reached = model.NewBoolVar(f"reached_{via.net}_{i}_{via.column}")
                model.AddBoolOr(ways + [reached.Not()])
                if hard:
                    model.Add(reached == 1)
                self.reached[i, via.column, via.net] = reached


def terminals(rooms):
    """The stacks that hold a terminal of each net, and the nets with more than one terminal column."""
    members, columns = {}, {}
    for i, stack_room in enumerate(rooms):
        for column in stack_room.columns:
            for net in column.terminals:
                members.setdefault(net, set()).add(i)
                columns[net] = columns.get(net, 0) + 1
    return members, sorted(net for net, found in columns.items() if found > 1)


def unreached_vias(rooms, placed, flips, shared):
    """(stack, column, net) of every gate net that reaches no Metal2 column in a placement, by the rule that Room holds."""
    found = []
    last = len(placed) - 1
    for p, i in enumerate(placed):
        shared_on = {-1: p > 0 and shared[p - 1], 1: p < last and shared[p]}
        closed_on = {-1: p == 0 or shared_on[-1], 1: p == last or shared_on[1]}
        for via in rooms[i].vias:
            if via.inside:
                continue
            row = [side if not flips[i] else -side for side in via.ends], [side if not flips[i] else -side for side in via.sides]
            if not any(not shared_on[side] for side in row[0]) and not any(not closed_on[side] for side in row[1]):
                found.append((i, via.column, via.net))
    return found


def column_use(rooms, placed, flips, sites, lowered, pitch):
    """{(stack, column): (nets crossing, room)} of a placement, by the rule that Room holds."""
    members, nets = terminals(rooms)
    at = {i: p for p, i in enumerate(placed)}
    crossing, base, reopen = {}, {}, {}
    for p, i in enumerate(placed):
        stack_room = rooms[i]
        near = near_terminals(stack_room, pitch)
        columns = stack_room.columns
        for k, column in enumerate(columns):
            count = 0
            for net in nets:
                if net in near[k]:
                    continue
                inside_left = any(net in other.terminals for other in (columns[:k] if not flips[i] else columns[k + 1:]))
                inside_right = any(net in other.terminals for other in (columns[k + 1:] if not flips[i] else columns[:k]))
                earlier = inside_left or any(at[j] < p for j in members[net] - {i})
                later = inside_right or any(at[j] > p for j in members[net] - {i})
                count += earlier and later
            crossing[i, k] = count
            base[i, k] = column.tracks + column.rows - lowered.get((i, k), 0)
            for rows, side in zip(column.reopened, (-1, 1)):
                if rows:
                    reopen.setdefault((i, side if not flips[i] else -side), []).append((k, rows))

    # each site takes one join; where one site faces two, the join that leaves the smaller overuse moves
    moved = set()
    for boundary, count in enumerate(sites):
        left, right = (placed[boundary], 1), (placed[boundary + 1], -1)
        wanting = [end for end in (left, right) if end in reopen]
        if count >= len(wanting):
            moved.update(wanting)
        elif count == 1:
            def overuse_if(end):
                return max(crossing[i, k] - base[i, k] - (rows if (i, side) == end else 0)
                           for i, side in wanting for k, rows in reopen[i, side])
            moved.add(min(wanting, key=lambda end: (overuse_if(end), wanting.index(end))))
    use = {}
    for (i, k), count in crossing.items():
        room = base[i, k] + sum(rows for side in (-1, 1) if (i, side) in moved for kk, rows in reopen.get((i, side), ()) if kk == k)
        use[i, k] = (count, room)
    return use


def near_terminals(stack_room, pitch):
    """The nets with a terminal within a Metal2 pitch of each column of the stack. Such a net reaches the column
    on its own terminal's Metal1 or on the Metal2 of its own join."""
    found = []
    for column in stack_room.columns:
        nets = set()
        for other in stack_room.columns:
            if abs(other.offset - column.offset) < pitch:
                nets |= other.terminals
        found.append(nets)
    return found


def place(cell, rules, width_conflicts=None, room_conflicts=None, lowered=None, proved=None, spacing_um=None):
    from . import room

    geometry = Geometry(rules)
    stacks = cell.stacks
    count = len(stacks)
    contacted = contacted_nets(cell)
    inner = [inner_width(stack, geometry, contacted) for stack in stacks]
    settings = rules.placement
    width_conflicts = settings.width_conflicts if width_conflicts is None else width_conflicts
    room_conflicts = settings.room_conflicts if room_conflicts is None else room_conflicts
    proved = dict(proved or {})
    lowered = dict(lowered or {})
    ordered = bool(cell.description.get("ordered"))
    rooms = room.stack_rooms(cell, rules)
    pitch = nm(rules.rules.metal2_width + rules.rules.metal2_space)
    saving = {(i, j): geometry.break_gap - geometry.shared_gap(column_lengths(stacks[i])[-1], column_lengths(stacks[j])[0])
              for i, j in itertools.permutations(range(count), 2)}

    def build(active, least):
        model = cp_model.CpModel()
        order = Order(model, cell, geometry)
        sites = Sites(model, order, geometry, 0 if ordered else settings.sites_per_boundary, proved)
        x, by_net, pairs, reason = node_pairs(model, cell, order, sites, geometry, contacted, inner, rules, spacing_um)
        crossing = Room(model, order, sites, rooms, lowered, pitch, not ordered, active)
        if not ordered:
            reason += f"{'; or ' if reason else ''}no order gives every column its routing room and every gate a Metal2 column"
        breaks = sum(geometry.break_gap * next_to for next_to in order.next_to.values())
        width = 2 * (geometry.side + geometry.end) + sum(inner) + breaks - sum(saving[key] * order.shared[key] for key in order.shared) + sites.width
        model.Add(width >= least)
        return model, order, sites, x, by_net, pairs, reason, crossing, width

    def solution(solver, order, sites):
        placed = sorted(range(count), key=lambda i: solver.Value(order.position[i]))
        flips = [bool(solver.Value(one)) for one in order.flip]
        chosen = [solver.Value(sites.count[a, b]) for a, b in zip(placed, placed[1:])]
        return placed, flips, chosen, column_use(rooms, placed, flips, chosen, lowered, pitch)

    # stage one, the width
    # each solve holds the room only at the columns that earlier solves overfilled, and its width bounds the
    # next from below, so the first solution that fills no column beyond its room has the least width
    active, least, conflicts = set(), 0, {"width": 0, "room": 0}
    limits = {"width": width_conflicts, "room": room_conflicts}

    def budget(stage, rounds):
        left = limits[stage] - conflicts[stage]
        if rounds and left <= 0:
            raise BasaltError(f"{cell.name}: placement {stage} stage spent its {limits[stage]} conflicts in {rounds} solves "
                              "and still overfills a column; only OPTIMAL is accepted")
        return left

    for round_number in range(settings.room_rounds):
        model, order, sites, x, by_net, pairs, reason, crossing, width = build(active, least)
        model.Minimize(width)
        solver, first_status = solve(model, budget("width", round_number), settings.seed, settings.workers, "width", reason, cell.name)
        least = round(solver.ObjectiveValue())
        conflicts["width"] += solver.NumConflicts()
        use = solution(solver, order, sites)[-1]
        over = {key for key, (crossing_count, room_there) in use.items() if crossing_count > room_there}
        if ordered or not over:
            break
        active |= over
    else:
        raise BasaltError(f"{cell.name}: placement width stage still overfills {len(over)} columns after {settings.room_rounds} solves")

    # stage two, the largest overuse of room at that width, in rounds the same way
    for round_number in range(settings.room_rounds):
        model, order, sites, x, by_net, pairs, reason, crossing, width = build(active, least)
        model.Add(width <= least)
        model.Minimize(crossing.largest)
        solver, second_status = solve(model, budget("room", round_number), settings.seed, settings.workers, "room",
                                      "at the least width no order keeps the room of stage one", cell.name)
        conflicts["room"] += solver.NumConflicts()
        placed, flips, chosen, use = solution(solver, order, sites)
        over = {key for key, (crossing_count, room_there) in use.items() if crossing_count - room_there > solver.Value(crossing.largest)}
        if not over:
            break
        active |= over
    else:
        raise BasaltError(f"{cell.name}: placement room stage still leaves {len(over)} columns past its largest overuse "
                          f"after {settings.room_rounds} solves")
    largest = max([crossing_count - room_there for crossing_count, room_there in use.values()] + [-Room.MARGIN])

    shared_at = [bool((key := (a, b)) in order.shared and solver.Value(order.shared[key])) for a, b in zip(placed, placed[1:])]
    predicted = {}
    if pairs:
        starts_at = [solver.Value(one) for one in x]
        for a, b in pairs:
            predicted[a, b] = min(distance(one, other, starts_at, flips, inner) for one, other in itertools.product(by_net[a], by_net[b]))
    cell_width = -(-least // geometry.site) * geometry.site
    placement = Placement(placed, flips, shared_at, least, cell_width, boundary_cuts(rooms, placed), conflicts,
                          {"width": first_status, "room": second_status}, inner,
                          [(a, b, predicted[tuple(sorted((a, b)))]) for a, b in cell.sensitive_pairs],
                          {"width": width_conflicts, "room": room_conflicts}, [geometry.site * one for one in chosen], chosen,
                          [(i, k, crossing_count, room_there) for (i, k), (crossing_count, room_there) in use.items()], largest,
                          lowered, proved, unreached_vias(rooms, placed, flips, shared_at),
                          {(i, k): column.offset for i, stack_room in enumerate(rooms) for k, column in enumerate(stack_room.columns)})
    for boundary, index in enumerate(placed[:-1]):
        for _ in range(stacks[index].space_after):
            placement = widen(placement, cell, rules, boundary)
    return placement


def boundary_cuts(rooms, placed):
    """Signal nets with terminals on both sides of each boundary."""
    nets = [set().union(*(column.terminals for column in rooms[i].columns)) for i in placed]
    return [len(set().union(*nets[:k + 1]) & set().union(*nets[k + 1:])) for k in range(len(placed) - 1)]


def starts(placement, cell, geometry):
    """The left edge of each stack's first gate, by stack index, as the drawing places it before centring."""
    found = [0] * len(cell.stacks)
    x = placement.lead + geometry.side + geometry.end
    for place, index in enumerate(placement.order):
        if place > 0:
            previous = placement.order[place - 1]
            if placement.shared[place - 1]:
                x += geometry.shared_gap(column_lengths(cell.stacks[previous], placement.flips[previous])[-1],
                                         column_lengths(cell.stacks[index], placement.flips[index])[0])
            else:
                x += geometry.break_gap + placement.inserted[place - 1]
        found[index] = x
        x += placement.inner[index]
    return found


def widen(placement, cell, rules, boundary):
    """The same order and flips with one site more, inserted at the boundary after the given place. A shared diffusion
    there is split, so no distance between two nodes shrinks."""
    geometry = Geometry(rules)
    shared = list(placement.shared)
    inserted = list(placement.inserted)
    widened = list(placement.widened)
    split = list(placement.split)
    width = placement.width
    if shared[boundary]:
        left, right = placement.order[boundary], placement.order[boundary + 1]
        shared[boundary] = False
        split[boundary] = True
        width += geometry.break_gap - geometry.shared_gap(column_lengths(cell.stacks[left], placement.flips[left])[-1],
                                                          column_lengths(cell.stacks[right], placement.flips[right])[0])
    else:
        inserted[boundary] += geometry.site
        widened[boundary] += 1
        width += geometry.site
    cell_width = max(placement.cell_width + geometry.site, -(-width // geometry.site) * geometry.site)
    result = dataclasses.replace(placement, shared=shared, inserted=inserted, width=width, cell_width=cell_width, widened=widened,
                                 split=split)
    result.pairs = predicted_pairs(result, cell, rules)
    return result


def widen_drawn(placement, drawn, cell, rules, boundary):
    """One widening of the placement without tap columns, as the drawing sees it. Where a column has already split
    the boundary's shared diffusion, a split alone would leave the drawing as it was, so a site goes in as well."""
    widened = widen(placement, cell, rules, boundary)
    if placement.shared[boundary] and drawn.split[boundary] and not placement.split[boundary]:
        widened = widen(widened, cell, rules, boundary)
    return widened


def with_taps(placement, cell, rules):
    """The placement as drawn: with tap columns where it is wider than the widest untapped cell, else as it is."""
    widest = nm(rules.tap.widest_untapped_cell)
    if placement.cell_width <= widest:
        return placement
    if not cell.description.get("tap_columns"):
        raise BasaltError(f"{cell.name}: placed {placement.cell_width / 1000:g} um wide, past the widest untapped cell "
                          f"of {widest / 1000:g} um, and its description allows no tap columns")
    return tapped(placement, cell, rules)


def tapped(placement, cell, rules):
    """The placement with tap columns at the cell's left edge, every tap pitch from it and at its right edge, the
    inner columns with empty sites beside them. A stack that would come too close to an inner column starts beyond
    it, with the sites of its boundary after the column, and a shared diffusion there is split. Distances only grow,
    so HR.1 still holds."""
    geometry = Geometry(rules)
    column = geometry.site * rules.tap.sites
    clear = geometry.site * rules.tap.column_clearance
    pitch = nm(rules.tap.pitch)
    shared, inserted, split = list(placement.shared), list(placement.inserted), list(placement.split)
    taps, target = [0], pitch

    # the row keeps the offset from the block's Metal2 tracks that it has when drawn without columns, and every
    # stack moved past a column moves by whole sites, so the router meets the same grid
    lead = column + (placement.cell_width - placement.width) // 2 // 5 * 5
    x = lead + geometry.side + geometry.end
    room = pitch - column - 2 * clear
    for place_number, index in enumerate(placement.order):
        reach = 2 * (geometry.end + geometry.side) + placement.inner[index]
        if reach > room:
            raise BasaltError(f"{cell.name}: stack {index} needs {reach / 1000:g} um with its sides, more than the "
                              f"{room / 1000:g} um between two tap columns and their clearance, so the cell cannot keep the tap pitch")
        if place_number > 0:
            boundary = place_number - 1
            previous = placement.order[boundary]
            end_of_previous = x
            if shared[boundary]:
                x += geometry.shared_gap(column_lengths(cell.stacks[previous], placement.flips[previous])[-1],
                                         column_lengths(cell.stacks[index], placement.flips[index])[0])
            else:
                x += geometry.break_gap + inserted[boundary]
            if x + placement.inner[index] + geometry.end + geometry.side > target - clear:
                if shared[boundary]:
                    shared[boundary], split[boundary] = False, True
                    x = end_of_previous + geometry.break_gap + inserted[boundary]
                past = target + column + clear + geometry.side + geometry.end - (end_of_previous + geometry.break_gap)
                moved = -(-past // geometry.site) * geometry.site
                x += moved
                inserted[boundary] += moved
                taps.append(target)
                target += pitch
        x += placement.inner[index]

    # the right column starts on the next tap position where it would otherwise stand across it
    right = -(-(x + geometry.end + geometry.side) // geometry.site) * geometry.site
    if right < target < right + column:
        right = target
    taps.append(right)
    result = dataclasses.replace(placement, shared=shared, inserted=inserted, split=split, width=right + column,
                                 cell_width=right + column, lead=lead, taps=taps)
    result.pairs = predicted_pairs(result, cell, rules)
    return result


def proved_sites(placement):
    """Every pair of neighbours that a widening parted or gave a site, with its sites so far, as a least gap for a
    new placement. A pair that a widening only split keeps no shared diffusion and no least site."""
    proved = dict(placement.proved)
    for boundary, (left, right) in enumerate(zip(placement.order, placement.order[1:])):
        if placement.widened[boundary] or placement.split[boundary]:
            count = placement.sites[boundary] + placement.widened[boundary]
            key = (left, right) if (right, left) not in proved else (right, left)
            proved[key] = max(proved.get(key, 0), count)
    return proved


def columns_within(placement, cell, rules, left, right):
    """The (stack, column) pairs whose drawn x lies from left to right, in nm."""
    geometry = Geometry(rules)
    shift = (placement.cell_width - placement.width) // 2 // 5 * 5
    at = starts(placement, cell, geometry)
    found = set()
    for (i, k), offset in placement.offsets.items():
        x = shift + at[i] + (placement.inner[i] - offset if placement.flips[i] else offset)
        if left <= x <= right:
            found.add((i, k))
    return frozenset(found)


def predicted_pairs(placement, cell, rules):
    geometry = Geometry(rules)
    contacted = contacted_nets(cell)
    found = [one for stack in cell.stacks for one in diffusions(stack, geometry, contacted, rules)]
    at = starts(placement, cell, geometry)
    pairs = []
    for a, b in cell.sensitive_pairs:
        mine = [one for one in found if one.net in cell.drain_nets.get(a, {a})]
        theirs = [one for one in found if one.net in cell.drain_nets.get(b, {b})]
        pairs.append((a, b, min(distance(one, other, at, placement.flips, placement.inner) for one, other in itertools.product(mine, theirs))))
    return pairs


def distance(one, other, starts, flips, inner):
    """Edge-to-edge distance of two placed diffusions in nm."""
    one_left, one_right = one.edges(starts[one.stack], flips[one.stack], inner[one.stack])
    other_left, other_right = other.edges(starts[other.stack], flips[other.stack], inner[other.stack])
    return math.hypot(max(0, other_left - one_right, one_left - other_right), vertical_apart(one, other))
