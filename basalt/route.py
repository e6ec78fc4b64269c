import collections
import heapq
import itertools
import math

import klayout.db as db

from .cell import SUPPLIES
from .layout import Box, Shape
from .template import BasaltError, nm

ROUTED = ("Metal1", "Metal2", "Via1")
LAYERS = ("Metal1", "Metal2", "Via1")

# base costs in nm of wire; a via weighs like 0.6 um of Metal1
VIA_COST = 300
NODE_COST = 50
RISE_FACTOR = {"m1": 1, "m2": 1}
RUN_FACTOR = {"m1": 1, "m2": 1.5}

# negotiation schedule
FIRST_PRESSURE = 0.5
PRESSURE_GROWTH = 1.05
PRESSURE_CEILING = 20
HISTORY_STEP = 1.0
GROWTH_STEPS = 8
FOOTPRINT = 10
HELD_PENALTY = 1e6

BLOCKED = "-"
PIN = -1


class Components:
    """Union-find over track nodes."""

    def __init__(self):
        self.parent = {}

    def find(self, k):
        self.parent.setdefault(k, k)
        while self.parent[k] != k:
            self.parent[k] = self.parent[self.parent[k]]
            k = self.parent[k]
        return k

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a != b:
            self.parent[max(a, b)] = min(a, b)


class Grid:
    """Track positions and the shapes that each routing resource draws."""

    def __init__(self, drawing, rules, routed=()):
        r = rules.rules
        self.width = drawing.width
        pitch1, pitch2 = nm(rules.metal1.pitch), nm(rules.metal2.pitch)
        tracks = round(rules.site.height / rules.metal1.pitch)
        blocked = set(rules.metal1.blocked_tracks)
        self.m1_tracks = [nm(rules.metal1.offset) + pitch1 * j for j in range(1, tracks) if j not in blocked]
        self.m2_rows = [nm(rules.metal1.offset) + pitch1 * j for j in range(1, tracks)]
        self.m2_columns = [nm(rules.metal2.offset) + pitch2 * k for k in range(1, drawing.width // pitch2 + 1)
                           if 0 < nm(rules.metal2.offset) + pitch2 * k < drawing.width]
        self.m1_half = nm(r.metal1_width) // 2
        self.m2_half = nm(r.metal2_width) // 2
        self.via_half = nm(r.via1) // 2
        self.pad1 = (self.via_half + nm(r.metal1_via1_endcap), self.via_half + nm(r.metal1_via1_enclosure))
        self.pad2 = (self.via_half + nm(r.metal2_via1_endcap), self.m2_half)
        self.spacing = {"Metal1": nm(r.metal1_space), "Metal2": nm(r.metal2_space), "Via1": nm(r.via1_space)}
        self.width_of = {"Metal1": nm(r.metal1_width), "Metal2": nm(r.metal2_width), "Via1": nm(r.via1)}
        self.area = {"Metal1": round(r.metal1_min_area * 1e6), "Metal2": round(r.metal2_min_area * 1e6)}
        self.landing_half = 5 * -(-self.area["Metal2"] // (2 * self.m2_half) // 10)
        self.landing_side = nm(rules.pins.landing_side_clearance) - self.spacing["Metal2"]
        terminals = {shape.box.left + self.m1_half for shape in drawing.on("Metal1")
                     if (shape.net not in SUPPLIES or shape.net in routed) and shape.box.right - shape.box.left == 2 * self.m1_half}

        # in-cell Metal2 may also run over a terminal's own column, off the block's tracks
        self.columns = sorted(terminals | set(self.m2_columns))

    def via(self, x, y, turn=(False, False)):
        """A Via1 with its Metal1 pad long in x and its Metal2 pad long in y, or either pad turned."""
        one = self.pad1[::-1] if turn[0] else self.pad1
        two = self.pad2 if turn[1] else self.pad2[::-1]
        return [("Via1", Box(x - self.via_half, y - self.via_half, x + self.via_half, y + self.via_half)),
                ("Metal1", Box(x - one[0], y - one[1], x + one[0], y + one[1])),
                ("Metal2", Box(x - two[0], y - two[1], x + two[0], y + two[1]))]

    def shapes(self, resource):
        kind, *place = resource
        if kind == "m1":
            x, y = place
            return [("Metal1", Box(x - self.m1_half, y - self.m1_half, x + self.m1_half, y + self.m1_half))]
        if kind == "m1 run":
            left, right, y = place
            return [("Metal1", Box(left - self.m1_half, y - self.m1_half, right + self.m1_half, y + self.m1_half))]
        if kind == "m1 rise":
            x, low, high = place
            return [("Metal1", Box(x - self.m1_half, low - self.m1_half, x + self.m1_half, high + self.m1_half))]
        if kind == "m2":
            x, y = place
            return [("Metal2", Box(x - self.m2_half, y - self.m2_half, x + self.m2_half, y + self.m2_half))]
        if kind == "m2 run":
            left, right, y = place
            return [("Metal2", Box(left - self.m2_half, y - self.m2_half, right + self.m2_half, y + self.m2_half))]
        if kind == "m2 rise":
            x, low, high = place
            return [("Metal2", Box(x - self.m2_half, low - self.m2_half, x + self.m2_half, high + self.m2_half))]
        if kind == "via":
            x, y, turn_one, turn_two = place
            return self.via(x, y, (turn_one, turn_two))
        if kind == "landing":
            x, y = place
            return self.via(x, y, (False, True))[:2] + [("Metal2", self.landing(x, y))]
        raise BasaltError(f"unknown routing resource {resource}")

    def landing(self, x, y):
        return Box(x - self.m2_half, y - self.landing_half, x + self.m2_half, y + self.landing_half)

    def keepout(self, resource):
        """The shapes that other nets must keep their spacing from. A pin's landing keeps a wider clearance on its
        long sides, so that the block's Via2 pad, wider than the landing, still keeps M2.b."""
        shapes = self.shapes(resource)
        if resource[0] != "landing":
            return shapes
        box = shapes[-1][1]
        return shapes[:-1] + [("Metal2", Box(box.left - self.landing_side, box.bottom, box.right + self.landing_side, box.top))]


def box_distance(a, b):
    dx = max(0, b.left - a.right, a.left - b.right)
    dy = max(0, b.bottom - a.top, a.bottom - b.top)
    return dx, dy


def gap_fill(a, b):
    """The box that closes the gap between two boxes facing each other across x or y, or None where they only
    face corner to corner."""
    dx, dy = box_distance(a, b)
    if dx and not dy:
        low, high = max(a.bottom, b.bottom), min(a.top, b.top)
        if high <= low:
            return None
        return Box(min(a.right, b.right), low, max(a.left, b.left), high)
    if dy and not dx:
        left, right = max(a.left, b.left), min(a.right, b.right)
        if right <= left:
            return None
        return Box(left, min(a.top, b.top), right, max(a.bottom, b.bottom))
    return None


class Index:
    """Shapes of one layer in square buckets, for the pairs that come within spacing."""

    SIZE = 600

    def __init__(self):
        self.buckets = collections.defaultdict(list)

    def add(self, box, item):
        for key in self.keys(box, 0):
            self.buckets[key].append((box, item))

    def keys(self, box, margin):
        size = self.SIZE
        return itertools.product(range((box.left - margin) // size, (box.right + margin) // size + 1),
                                 range((box.bottom - margin) // size, (box.top + margin) // size + 1))

    def near(self, box, spacing):
        found = {}
        for key in self.keys(box, spacing):
            for other, item in self.buckets.get(key, ()):
                dx, dy = box_distance(box, other)
                if dx * dx + dy * dy < spacing * spacing:
                    found[id(other), item] = (other, item)
        return list(found.values())


class Graph:
    """Routing resources, the moves between track nodes, and the pairs of resources that nets may not hold together.

    Two nets may not hold resources that come within spacing of each other. One net may hold two resources that face
    each other across a gap under spacing, and the gap is filled when drawn, if the fill comes within spacing of
    nothing that the two resources do not already keep away. Every other close pair is barred even for one net, and
    so are two vias closer than V1.b."""

    def __init__(self, drawing, rules, pins, routed=()):
        # a supply in routed is a net like any other, because a gate takes it and must be joined to its rail
        self.routed = set(routed)
        self.grid = g = Grid(drawing, rules, self.routed)
        self.width = drawing.width
        self.drawn = [shape for shape in drawing.shapes if shape.layer in ROUTED]
        self.fixed = self.drawn + list(drawing.keepouts)
        self.pins = sorted(pins)
        self.build_resources()
        self.build_conflicts()

    def build_resources(self):
        g = self.grid
        found = set()
        edges = []
        for y in g.m1_tracks:
            for x in g.columns:
                found.add(("m1", x, y))
            for left, right in zip(g.columns, g.columns[1:]):
                edges.append((("m1", left, y), ("m1", right, y), ("m1 run", left, right, y), RUN_FACTOR["m1"] * (right - left)))
        for x in g.columns:
            for low, high in zip(g.m1_tracks, g.m1_tracks[1:]):
                edges.append((("m1", x, low), ("m1", x, high), ("m1 rise", x, low, high), RISE_FACTOR["m1"] * (high - low)))
            for y in g.m2_rows:
                found.add(("m2", x, y))
            for low, high in zip(g.m2_rows, g.m2_rows[1:]):
                edges.append((("m2", x, low), ("m2", x, high), ("m2 rise", x, low, high), RISE_FACTOR["m2"] * (high - low)))
            for y in g.m1_tracks:
                for turn in itertools.product((False, True), repeat=2):
                    edges.append((("m1", x, y), ("m2", x, y), ("via", x, y, *turn), VIA_COST))
                if x in g.m2_columns and self.pins:
                    edges.append((("m1", x, y), PIN, ("landing", x, y), VIA_COST))
        for y in g.m2_rows:
            for left, right in zip(g.columns, g.columns[1:]):
                edges.append((("m2", left, y), ("m2", right, y), ("m2 run", left, right, y), RUN_FACTOR["m2"] * (right - left)))
        found |= {edge[2] for edge in edges}
        self.resources = sorted(found)
        self.id = {resource: k for k, resource in enumerate(self.resources)}
        count = len(self.resources)
        self.base = [NODE_COST] * count
        self.is_node = [resource[0] in ("m1", "m2") for resource in self.resources]
        self.position = [(resource[1], resource[2]) if resource[0] in ("m1", "m2") else None for resource in self.resources]
        self.moves = collections.defaultdict(list)  # node: [(node, edge, base)]
        self.ends = {}
        for a, b, resource, base in edges:
            k = self.id[resource]
            self.base[k] = base
            ka = self.id[a]
            kb = PIN if b is PIN else self.id[b]
            self.ends[k] = (ka, kb)
            self.moves[ka].append((kb, k))
            if kb != PIN:
                self.moves[kb].append((ka, k))
        for node in self.moves:
            self.moves[node].sort()
        self.columns = [self.span(resource) for resource in self.resources]

    @staticmethod
    def span(resource):
        kind = resource[0]
        if kind in ("m1 run", "m2 run"):
            return resource[1], resource[2]
        return resource[1], resource[1]

    def build_conflicts(self):
        g = self.grid
        count = len(self.resources)
        shapes = [g.shapes(resource) for resource in self.resources]
        keepouts = [g.keepout(resource) for resource in self.resources]
        self.shapes = shapes
        index = {layer: Index() for layer in LAYERS}
        for k, found in enumerate(shapes):
            for layer, box in found:
                index[layer].add(box, k)
        fixed = {layer: Index() for layer in LAYERS}
        for number, shape in enumerate(self.fixed):
            fixed[shape.layer].add(shape.box, number)

        # owners from the drawn shapes: None for any net, a net, or BLOCKED
        self.owner = [None] * count
        facing = collections.defaultdict(list)
        for k in range(count):
            nets = set()
            for layer, box in keepouts[k]:
                margin = g.spacing[layer] // 2
                if box.left < margin or box.right > g.width - margin:
                    nets.add(BLOCKED)
                for other, number in fixed[layer].near(box, g.spacing[layer]):
                    net = self.fixed[number].net
                    nets.add(net if self.routes(net) else BLOCKED)
                    if any(box_distance(box, other)):
                        facing[k].append((layer, box, other))
            if len(nets) > 1 or BLOCKED in nets:
                self.owner[k] = BLOCKED
            elif nets:
                self.owner[k] = nets.pop()

        # pairs of resources within spacing, a landing's wider clearance included
        soft = [set() for _ in range(count)]
        for layer in LAYERS:
            spacing = g.spacing[layer]
            for k in range(count):
                for _, box in [shape for shape in keepouts[k] if shape[0] == layer]:
                    for _, j in index[layer].near(box, spacing):
                        if j != k:
                            soft[k].add(j)
                            soft[j].add(k)
        self.soft = [sorted(one) for one in soft]

        # a resource that shuts out many others costs more
        for k in range(count):
            self.base[k] += FOOTPRINT * len(self.soft[k])

        # the same pairs as drawn, for one net holding both
        close = {}
        for layer in LAYERS:
            spacing = g.spacing[layer]
            for k in range(count):
                for _, box in [shape for shape in shapes[k] if shape[0] == layer]:
                    for other, j in index[layer].near(box, spacing):
                        if j > k and (any(box_distance(box, other)) or (layer, k, j) not in close):
                            close[layer, k, j] = (box, other)

        hard = [set() for _ in range(count)]
        self.fills = {}
        for (layer, k, j), (box, other) in sorted(close.items()):
            if self.owner[k] == BLOCKED or self.owner[j] == BLOCKED:
                continue

            # two vias at different places may neither overlap, which merges their cuts, nor come within V1.b
            if layer == "Via1":
                if box != other:
                    hard[k].add(j)
                    hard[j].add(k)
                continue
            if not any(box_distance(box, other)):
                continue
            fill = gap_fill(box, other)
            if fill is None or not self.safe(fill, layer, (k, j), index, fixed, boxes=(box, other)):
                hard[k].add(j)
                hard[j].add(k)
                continue
            self.fills.setdefault((k, j), []).append((layer, fill))
        self.hard = [sorted(one) for one in hard]

        # a net may hold a resource that faces its own drawn shape across a gap only where the fill is safe
        self.fixed_fills = {}
        for k, entries in sorted(facing.items()):
            if self.owner[k] in (None, BLOCKED):
                continue
            for layer, box, other in entries:
                fill = gap_fill(box, other)
                if fill is None or not self.safe(fill, layer, (k,), index, fixed, self.owner[k], (box, other)):
                    self.owner[k] = BLOCKED
                    break
                self.fixed_fills.setdefault(k, []).append((layer, fill))

    def safe(self, fill, layer, holders, index, fixed, net=None, boxes=()):
        """Whether the fill leaves the two shapes it joins at least the layer's width and spacing, and everything
        within spacing of it is already kept away by the resources that make it."""
        g = self.grid
        spacing = g.spacing[layer]
        if fill.left < spacing // 2 or fill.right > g.width - spacing // 2:
            return False
        joined = region([*boxes, fill])
        if not joined.width_check(g.width_of[layer]).is_empty() or not joined.space_check(spacing).is_empty():
            return False
        kept = set(holders)
        for k in holders:
            kept.update(self.soft[k])
        for _, j in index[layer].near(fill, spacing):
            if j not in kept and (net is None or self.owner[j] != net):
                return False
        owners = {self.owner[k] for k in holders} | {net}
        for _, number in fixed[layer].near(fill, spacing):
            if self.fixed[number].net not in owners or self.fixed[number].net is None:
                return False
        return True

    def allowed(self, k, net):
        owner = self.owner[k]
        return owner is None or owner == net

    # terminals

    def terminals(self, net):
        """Groups of touching drawn Metal1 shapes of the net, each with the track nodes that reach it."""
        pieces = [shape.box for shape in self.fixed if shape.net == net and shape.layer == "Metal1"]
        groups = []
        for box in pieces:
            joined = [group for group in groups if any(box.touches(other) for other in group)]
            groups = [group for group in groups if group not in joined] + [[box] + [other for group in joined for other in group]]
        groups.sort(key=lambda group: min((box.left, box.bottom) for box in group))
        g = self.grid
        found = []
        for group in groups:
            nodes = sorted(self.id[("m1", x, y)] for box in group for x, y in itertools.product(g.columns, g.m1_tracks)
                           if box.left <= x <= box.right and box.bottom <= y <= box.top and self.allowed(self.id[("m1", x, y)], net))
            found.append(nodes)
        return found

    def nets(self, cell):
        return sorted({shape.net for shape in self.fixed if self.routes(shape.net)} | set(cell.pins))

    def routes(self, net):
        """Whether the router joins this net: every signal, and a supply only where a gate takes it."""
        return bool(net) and (net not in SUPPLIES or net in self.routed)

    def reach(self, start, edges):
        """The track nodes that the edges join to any of the start nodes."""
        reached, queue = set(), sorted(start)
        while queue:
            node = queue.pop()
            if node in reached:
                continue
            reached.add(node)
            for other, edge in self.moves.get(node, ()):
                if edge in edges and other != PIN and other not in reached:
                    queue.append(other)
        return reached


class Negotiation:
    """Negotiated congestion over the graph. Each net is routed by the cheapest path over the track nodes, every
    resource that two nets hold too close together gets dearer round by round, and routing ends when no two nets
    conflict, within a fixed count of rounds. Resources of a held part keep their nets and are never ripped up."""

    def __init__(self, graph, cell, rounds, held=None, patience=None):
        self.graph = graph
        self.cell = cell
        self.rounds = rounds
        self.patience = patience or rounds
        self.nets = graph.nets(cell)
        self.groups = {net: graph.terminals(net) for net in self.nets}
        for net, groups in self.groups.items():
            if any(not group for group in groups):
                raise BasaltError(f"{cell.name}: net {net} has a terminal that no free track reaches")
        count = len(graph.resources)
        self.history = [0.0] * count
        self.near = [dict() for _ in range(count)]
        self.barred = [dict() for _ in range(count)]
        self.routes = {net: set() for net in self.nets}
        self.held = {net: set() for net in self.nets}
        self.frozen = [dict() for _ in range(count)]
        self.frozen_hard = [0] * count
        if held:
            self.hold(held)
        self.short = {}
        self.pressure = FIRST_PRESSURE
        self.rounds_run = 0

    # occupancy

    def take(self, net, k):
        g = self.graph
        self.routes[net].add(k)
        for j in (k, *g.soft[k]):
            self.near[j][net] = self.near[j].get(net, 0) + 1
        for j in g.hard[k]:
            self.barred[j][net] = self.barred[j].get(net, 0) + 1

    def drop(self, net, k):
        g = self.graph
        self.routes[net].discard(k)
        for j in (k, *g.soft[k]):
            left = self.near[j][net] - 1
            if left:
                self.near[j][net] = left
            else:
                del self.near[j][net]
        for j in g.hard[k]:
            left = self.barred[j][net] - 1
            if left:
                self.barred[j][net] = left
            else:
                del self.barred[j][net]

    def rivals(self, k, net):
        """Other nets too close to resource k, and any net, this one too, that holds a resource barred beside it."""
        near = self.near[k]
        return len(near) - (net in near) + len(self.barred[k])

    def cost(self, k, net):
        if not self.graph.allowed(k, net):
            return None
        cost = self.graph.base[k] * (1 + self.history[k]) * (1 + self.pressure * self.rivals(k, net))
        frozen = self.frozen[k]
        if frozen and (len(frozen) > (net in frozen) or self.frozen_hard[k]):
            cost *= HELD_PENALTY
        return cost

    # one net

    def search(self, net, sources, targets):
        g = self.graph
        goal = [g.position[k] for k in targets if k != PIN]
        if goal:
            left, right = min(x for x, _ in goal), max(x for x, _ in goal)
            bottom, top = min(y for _, y in goal), max(y for _, y in goal)

            def estimate(k):
                x, y = g.position[k]
                return max(0, left - x, x - right) + max(0, bottom - y, y - top)
        else:
            def estimate(k):
                return 0
        best = {}
        came = {}
        queue = []
        for k in sorted(sources):
            best[k] = 0
            came[k] = None
            queue.append((estimate(k), 0, k))
        heapq.heapify(queue)
        targets = set(targets)
        while queue:
            _, spent, node = heapq.heappop(queue)
            if spent > best[node]:
                continue
            if node in targets:
                path = [node]
                while came[path[-1]] is not None:
                    previous, edge = came[path[-1]]
                    path += [edge, previous]
                return path[::-1]
            for other, edge in g.moves[node]:
                step = self.cost(edge, net)
                if step is None:
                    continue
                if other != PIN:
                    arrive = self.cost(other, net)
                    if arrive is None:
                        continue
                    step += arrive
                total = spent + step
                if total < best.get(other, math.inf):
                    best[other] = total
                    came[other] = (node, edge)
                    heapq.heappush(queue, (total + (estimate(other) if other != PIN else 0), total, other))
        return None

    def parts(self, net):
        """The net's terminal groups, and its landing where it is a pin, each joined within itself."""
        union = Components()
        parts = [list(group) for group in self.groups[net]] + ([[PIN]] if net in self.cell.pins else [])
        for group in parts:
            for k in group:
                union.find(k)
            for a, b in zip(group, group[1:]):
                union.join(a, b)
        return parts, union

    def route_net(self, net):
        """Join every part of the net to the first: its drawn terminals, its landing and what it holds already."""
        g = self.graph
        parts, union = self.parts(net)
        for k in sorted(self.held[net]):
            if g.is_node[k]:
                union.find(k)
            else:
                union.join(*g.ends[k])
        members = collections.defaultdict(set)
        for k in list(union.parent):
            members[union.find(k)].add(k)
        held_nodes = sorted(k for k in self.held[net] if g.is_node[k])
        start = union.find(held_nodes[0] if held_nodes else parts[0][0])
        tree = {k for k in members[start] if k != PIN}
        left = [nodes for root, nodes in sorted(members.items()) if root != start]
        found = []
        while left:
            wanted = set().union(*left)
            path = self.search(net, tree, wanted)
            if path is None:
                raise BasaltError(f"{self.cell.name}: net {net} cannot be routed on the Metal1 and Metal2 tracks")
            for k in path:
                if k != PIN and k not in self.routes[net]:
                    self.take(net, k)
                    found.append(k)
            tree |= {k for k in path if k != PIN and g.is_node[k]}
            reached = [nodes for nodes in left if path[-1] in nodes]
            for nodes in reached:
                tree |= {k for k in nodes if k != PIN}
            left = [nodes for nodes in left if nodes not in reached]
        self.grow(net)
        return found

    def pieces(self, net, layer):
        """Pieces of the net on a layer under the least area, each as the sorted track nodes inside it."""
        return [nodes for nodes, _ in small_pieces(self.graph, net, self.routes[net], layer)]

    def grow(self, net):
        """Lengthen each piece under the least area by the cheapest free wire off one of its nodes."""
        g = self.graph
        short = []
        for layer, kinds in (("Metal1", ("m1 run", "m1 rise")), ("Metal2", ("m2 run", "m2 rise"))):
            for _ in range(GROWTH_STEPS):
                small = self.pieces(net, layer)
                if not small:
                    break
                options = []
                for node in small[0]:
                    for other, edge in g.moves[node]:
                        if other == PIN or edge in self.routes[net] or g.resources[edge][0] not in kinds:
                            continue
                        step, arrive = self.cost(edge, net), self.cost(other, net)
                        if step is not None and arrive is not None:
                            options.append((step + arrive, edge, other))
                if not options:
                    short += small[0]
                    break
                _, edge, other = min(options)
                for k in (edge, other):
                    if k not in self.routes[net]:
                        self.take(net, k)
            else:
                short += [k for piece in self.pieces(net, layer) for k in piece]
        self.short[net] = sorted(set(short))

    def rip_up(self, net):
        for k in sorted(self.routes[net] - self.held[net]):
            self.drop(net, k)

    # all nets

    def clashes(self):
        """(net, resource) pairs whose resource has a rival."""
        found = {(net, k) for net in self.nets for k in self.routes[net] if self.rivals(k, net)}
        found |= {(net, k) for net, nodes in self.short.items() for k in nodes}
        found |= {(net, k) for net in self.nets for k in self.missing(net)}
        return sorted(found)

    def run(self):
        """Negotiate up to the round limit, or until the fewest clashes have not fallen for the patience in rounds, and
        keep the round with the fewest clashes, the earliest on a tie."""
        order = sorted(self.nets, key=lambda net: (-len(self.groups[net]), net))
        rerouted = order
        best = None
        for _ in range(self.rounds):
            self.rounds_run += 1
            for net in rerouted:
                self.rip_up(net)
                self.route_net(net)
            clashes = self.clashes()
            if best is None or len(clashes) < best[0]:
                best = (len(clashes), {net: sorted(resources) for net, resources in self.routes.items()}, dict(self.short))
                since = 0
            else:
                since += 1
            if not clashes or since >= self.patience:
                break
            for net, k in clashes:
                self.history[k] += HISTORY_STEP
            self.pressure = min(self.pressure * PRESSURE_GROWTH, PRESSURE_CEILING)
            troubled = {net for net, _ in clashes}
            for net, k in clashes:
                troubled |= set(self.near[k]) | set(self.barred[k])
            rerouted = [net for net in order if net in troubled]
        if best is not None and best[0] < len(self.clashes()):
            for net in self.nets:
                for k in sorted(self.routes[net]):
                    self.drop(net, k)
            for net, resources in best[1].items():
                for k in resources:
                    self.take(net, k)
            self.short = best[2]
        return self.clashes()

    def refresh(self):
        """Join again every net that a repair left in parts, and grow the pieces it left under the least area."""
        for net in self.nets:
            if self.missing(net):
                self.route_net(net)
            self.grow(net)

    def missing(self, net):
        """Track nodes of the parts of the net that its routes do not join to the first, its landing included."""
        g = self.graph
        parts, union = self.parts(net)
        for k in self.routes[net]:
            if not g.is_node[k]:
                union.join(*g.ends[k])
        first = union.find(parts[0][0])
        loose = [group for group in parts[1:] if union.find(group[0]) != first]
        where = sorted(k for group in loose for k in group if k != PIN)
        return where or ([parts[0][0]] if loose else [])

    def hold(self, routes, rest=None):
        """Keep these routes as they are and drop every other resource, so that a later run routes only the rest.
        A resource too close to a kept one of another net is made so dear that it is taken only where nothing else
        leads on."""
        g = self.graph
        self.frozen = [dict() for _ in range(len(g.resources))]
        self.frozen_hard = [0] * len(g.resources)
        for net in self.nets:
            for k in sorted(self.routes[net]):
                self.drop(net, k)
            self.held[net] = set(routes.get(net, ()))
            for k in sorted(self.held[net]):
                self.take(net, k)
                for j in (k, *g.soft[k]):
                    self.frozen[j][net] = 1
                for j in g.hard[k]:
                    self.frozen_hard[j] = 1
        for net, resources in sorted((rest or {}).items()):
            for k in sorted(set(resources) - self.routes[net]):
                self.take(net, k)
        for net in self.nets:
            self.prune(net)
        self.short = {}

    def prune(self, net):
        """Drop every resource of the net that no longer joins one of its terminals, as when a repair takes away
        the wire between a kept piece and the rest."""
        g = self.graph
        reached = g.reach({k for group in self.groups[net] for k in group}, self.routes[net])
        for k in sorted(self.routes[net]):
            ends = (k,) if g.is_node[k] else [end for end in g.ends[k] if end != PIN]
            if not any(end in reached for end in ends):
                self.drop(net, k)
                self.held[net].discard(k)


LAYER_KINDS = {"Metal1": ("m1", "m1 run", "m1 rise"), "Metal2": ("m2", "m2 run", "m2 rise")}


def small_pieces(graph, net, resources, layer):
    """Pieces of the net on a layer under the least area, as (track nodes, resources drawn on the layer) inside each."""
    boxes = [shape.box for shape in graph.fixed if shape.net == net and shape.layer == layer]
    boxes += [shape.box for shape in drawn_shapes(graph, {net: resources}) if shape.layer == layer]
    kind = "m1" if layer == "Metal1" else "m2"
    mine = sorted(k for k in resources if any(shape[0] == layer for shape in graph.shapes[k]))
    small = []
    for polygon in region(boxes).each():
        if polygon.area() >= graph.grid.area[layer]:
            continue
        inside = [k for k in mine if any(polygon.inside(db.Point((box.left + box.right) // 2, (box.bottom + box.top) // 2))
                                         for shape_layer, box in graph.shapes[k] if shape_layer == layer)]
        small.append(([k for k in inside if graph.resources[k][0] == kind], inside))
    return small


def region(boxes):
    found = db.Region()
    for box in boxes:
        found.insert(db.Box(box.left, box.bottom, box.right, box.top))
    return found.merged()


def drawn_shapes(graph, routes):
    """The shapes of the routes, with the fills of the gaps that one net holds on both sides."""
    shapes = []
    for net in sorted(routes):
        held = sorted(routes[net])
        members = set(held)
        for k in held:
            shapes += [Shape(layer, box, net) for layer, box in graph.shapes[k]]
            shapes += [Shape(layer, box, net) for layer, box in graph.fixed_fills.get(k, ())]
            for j in graph.soft[k]:
                if j > k and j in members:
                    shapes += [Shape(layer, box, net) for layer, box in graph.fills.get((k, j), ())]
    return shapes


def check(drawing, grid):
    """Hold every routed layer to the kit's spacing, notches included, and width, every Via1 cut to its one size, nets
    apart, and Metal1 and Metal2 to the least area."""
    for layer in ROUTED:
        nets = {net: region(shape.box for shape in drawing.on(layer) if shape.net == net) for net in {shape.net for shape in drawing.on(layer)}}
        everything = region(shape.box for shape in drawing.on(layer))
        trouble = everything.space_check(grid.spacing[layer])
        if not trouble.is_empty():
            where = next(trouble.each()).bbox().center()
            raise BasaltError(f"{drawing.name}: routed {layer} comes within {grid.spacing[layer]} nm of other {layer} at ({where.x / 1000:g}, {where.y / 1000:g}) um")
        narrow = everything.width_check(grid.width_of[layer])
        if not narrow.is_empty():
            where = next(narrow.each()).bbox().center()
            raise BasaltError(f"{drawing.name}: routed {layer} is narrower than {grid.width_of[layer]} nm at ({where.x / 1000:g}, {where.y / 1000:g}) um")
        if layer == "Via1":
            size = grid.width_of[layer]
            odd = [polygon for polygon in everything.each() if not polygon.is_box() or polygon.bbox().width() != size or polygon.bbox().height() != size]
            if odd:
                where = odd[0].bbox().center()
                raise BasaltError(f"{drawing.name}: a Via1 cut at ({where.x / 1000:g}, {where.y / 1000:g}) um is not {size} nm square")
        for keepout in (shape.box for shape in drawing.keepouts if shape.layer == layer):
            near = everything.interacting(region([keepout]).sized(grid.spacing[layer] - 1))
            if not near.is_empty():
                where = next(near.each()).bbox().center()
                raise BasaltError(f"{drawing.name}: routed {layer} at ({where.x / 1000:g}, {where.y / 1000:g}) um comes within "
                                  f"{grid.spacing[layer]} nm of a tap column's site")
        for net, mine in sorted(nets.items(), key=lambda item: str(item[0])):
            others = region(shape.box for shape in drawing.on(layer) if shape.net != net)
            touching = mine.interacting(others)
            if not touching.is_empty():
                where = next(touching.each()).bbox().center()
                raise BasaltError(f"{drawing.name}: routed {layer} of {net} touches another net at ({where.x / 1000:g}, {where.y / 1000:g}) um")
            if layer in grid.area:
                small = [polygon for polygon in mine.each() if polygon.area() < grid.area[layer]]
                if small:
                    where = small[0].bbox().center()
                    raise BasaltError(f"{drawing.name}: a {layer} piece of {net} at ({where.x / 1000:g}, {where.y / 1000:g}) um is under the least area")


def finish(drawing, graph, negotiation, cell):
    """Draw the routes, check them, and give each pin its landing. Returns {pin: (layer, x, y)} for the pin labels."""
    drawing.shapes = [shape for shape in drawing.shapes if shape.layer not in ROUTED] + graph.drawn
    drawing.shapes += drawn_shapes(graph, negotiation.routes)
    check(drawing, graph.grid)
    access = {}
    for net in sorted(cell.pins):
        landings = sorted(graph.resources[k] for k in negotiation.routes[net] if graph.resources[k][0] == "landing")
        if not landings:
            raise BasaltError(f"{cell.name}: pin {net} has no Metal2 landing")
        _, x, y = landings[0]
        access[net] = ("Metal2", x, y)
    check_landings(drawing, graph.grid, access)
    return access


def check_landings(drawing, grid, access):
    """Hold each pin's landing to the pin rule, as drawn. The landing is the pin's Metal2 on its block track, joined
    to a Via1 on the pin's Metal1, and it must keep M2.b to all other Metal2 with a Via2 pad 5 nm wider on each long
    side than the wire."""
    metal1 = {net: region(shape.box for shape in drawing.on("Metal1") if shape.net == net) for net in access}
    vias = {net: region(shape.box for shape in drawing.on("Via1") if shape.net == net) for net in access}
    metal2 = region(shape.box for shape in drawing.on("Metal2"))
    for pin, (_, x, y) in sorted(access.items()):
        where = f"{drawing.name}: pin {pin}"
        if x not in grid.m2_columns:
            raise BasaltError(f"{where} has its landing at x = {x / 1000:g} um, off the block's Metal2 tracks")
        point = db.Box(x - 1, y - 1, x + 1, y + 1)
        if vias[pin].interacting(db.Region(point)).is_empty():
            raise BasaltError(f"{where} has no Via1 at its landing ({x / 1000:g}, {y / 1000:g}) um")
        if metal1[pin].interacting(db.Region(point)).is_empty():
            raise BasaltError(f"{where} has no Metal1 under the Via1 of its landing")
        own = region(shape.box for shape in drawing.on("Metal2") if shape.net == pin)
        stripe = own & db.Region(db.Box(x - grid.m2_half, 0, x + grid.m2_half, 10 * drawing.height))
        pieces = [polygon for polygon in stripe.each() if polygon.bbox().overlaps(point)]
        if not pieces:
            raise BasaltError(f"{where} has no Metal2 on its track at its landing")
        box = pieces[0].bbox()
        if pieces[0].area() < grid.area["Metal2"]:
            raise BasaltError(f"{where} has {pieces[0].area() / 1e6:g} um2 of Metal2 on its track, under M2.d ({grid.area['Metal2'] / 1e6:g} um2)")
        pad = db.Region(db.Box(box.left - grid.landing_side, box.bottom, box.right + grid.landing_side, box.top))
        trouble = (metal2 + pad).merged().space_check(grid.spacing["Metal2"])
        if not trouble.is_empty():
            near = next(trouble.each()).bbox().center()
            raise BasaltError(f"{where}: other Metal2 comes within {(grid.spacing['Metal2'] + grid.landing_side) / 1000:g} um "
                              f"of the long side of its landing near ({near.x / 1000:g}, {near.y / 1000:g}) um")
