import collections
import heapq
import itertools

import klayout.db as db

from .layout import Box, Shape
from .template import BasaltError, nm

SUPPLIES = ("VDD", "VSS")
ROUTED = ("Metal1", "Metal2", "Via1")

# the cost of entering a track node, in nm of wire, so that a conflict on a node weighs like one on a wire
NODE_COST = 200
HISTORY_STEP = 1.0
PRESSURE_GROWTH = 1.6
PRESSURE_CEILING = 1e9


class Grid:
    """Track positions and the shapes that each routing resource draws."""

    def __init__(self, drawing, rules):
        r = rules.rules
        self.width = drawing.width
        pitch1, pitch2 = nm(rules.metal1.pitch), nm(rules.metal2.pitch)
        tracks = round(rules.site.height / rules.metal1.pitch)
        blocked = set(rules.metal1.blocked_tracks)
        self.m1_tracks = [nm(rules.metal1.offset) + pitch1 * j for j in range(1, tracks) if j not in blocked]
        self.m2_columns = [nm(rules.metal2.offset) + pitch2 * k for k in range(1, drawing.width // pitch2) if 0 < pitch2 * k < drawing.width]
        self.m2_rows = [nm(rules.metal1.offset) + pitch1 * j for j in range(1, tracks)]
        self.m1_half = nm(r.metal1_width) // 2
        self.m2_half = nm(r.metal2_width) // 2
        self.via_half = nm(r.via1) // 2
        self.pad1 = (self.via_half + nm(r.metal1_via1_endcap), self.via_half + nm(r.metal1_via1_enclosure))
        self.pad2 = (self.m2_half, self.via_half + nm(r.metal2_via1_endcap))
        self.spacing = {"Metal1": nm(r.metal1_space), "Metal2": nm(r.metal2_space), "Via1": nm(r.via1_space)}
        terminals = {shape.box.left + self.m1_half for shape in drawing.on("Metal1")
                     if shape.net not in SUPPLIES and shape.box.right - shape.box.left == 2 * self.m1_half}

        # in-cell Metal2 is under OBS, so it may also run over a terminal's own column, off the block's tracks
        self.columns = sorted(terminals | set(self.m2_columns))

    def via(self, x, y, turn=(False, False)):
        """A Via1 with its Metal1 pad long in x and its Metal2 pad long in y, or either pad turned."""
        one = self.pad1[::-1] if turn[0] else self.pad1
        two = self.pad2[::-1] if turn[1] else self.pad2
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
            return [("Metal1", Box(x - self.m1_half, low, x + self.m1_half, high))]
        if kind == "m2":
            x, y = place
            return [("Metal2", Box(x - self.m2_half, y - self.m2_half, x + self.m2_half, y + self.m2_half))]

        if kind == "m2 rise":
            x, low, high = place
            return [("Metal2", Box(x - self.m2_half, low, x + self.m2_half, high))]
        if kind == "m2 run":
            left, right, y = place
            return [("Metal2", Box(left, y - self.m2_half, right, y + self.m2_half))]
        if kind == "via":
            x, y, turn_one, turn_two = place
            return self.via(x, y, (turn_one, turn_two))

        # a pin's access point: its Metal1 pad is drawn, and the block's via and Metal2 pad are only kept free
        if kind == "access":
            return self.via(*place)
        raise BasaltError(f"unknown routing resource {resource}")


class Router:
    """Negotiated congestion on the Metal1 and Metal2 tracks, each layer in both directions. Each net is routed by Dijkstra over the track
    nodes, every resource that two nets would share or bring within spacing gets dearer round by round, and
    routing ends when no two nets conflict, within a fixed count of rounds."""

    def __init__(self, drawing, rules, cell):
        self.drawing = drawing
        self.cell = cell
        self.grid = Grid(drawing, rules)
        self.rounds = rules.routing.rounds
        self.fixed = [shape for shape in drawing.shapes if shape.layer in ROUTED]
        self.nets = sorted({shape.net for shape in self.fixed if shape.net and shape.net not in SUPPLIES} | set(cell.pins))
        self.build()

    # resources and their conflicts

    def build(self):
        g = self.grid
        self.moves = collections.defaultdict(list)  # node: [(node, resource, length)]
        resources = set()
        for y in g.m1_tracks:
            for x in g.columns:
                resources.add(("m1", x, y))
            for left, right in zip(g.columns, g.columns[1:]):
                run = ("m1 run", left, right, y)
                resources.add(run)
                self.link(("m1", left, y), ("m1", right, y), run, right - left)

        # metal1 rises let a gate stub or a diffusion strip reach the next track
        for x in g.columns:
            for low, high in zip(g.m1_tracks, g.m1_tracks[1:]):
                rise = ("m1 rise", x, low, high)
                resources.add(rise)
                self.link(("m1", x, low), ("m1", x, high), rise, 2 * (high - low))
        for x in g.columns:
            for y in g.m2_rows:
                resources.add(("m2", x, y))
            for low, high in zip(g.m2_rows, g.m2_rows[1:]):
                rise = ("m2 rise", x, low, high)
                resources.add(rise)
                self.link(("m2", x, low), ("m2", x, high), rise, 2 * (high - low))
            for y in g.m1_tracks:
                for turn in itertools.product((False, True), repeat=2):
                    via = ("via", x, y, *turn)
                    resources.add(via)
                    self.link(("m1", x, y), ("m2", x, y), via, 600)
                if x in g.m2_columns:
                    resources.add(("access", x, y))
        for y in g.m2_rows:
            for left, right in zip(g.columns, g.columns[1:]):
                run = ("m2 run", left, right, y)
                resources.add(run)
                self.link(("m2", left, y), ("m2", right, y), run, 3 * (right - left))
        self.resources = sorted(resources)
        self.owners = {resource: self.fixed_nets(resource) for resource in self.resources}
        self.conflicts = self.find_conflicts()

    def link(self, a, b, resource, length):
        self.moves[a].append((b, resource, length))
        self.moves[b].append((a, resource, length))

    def fixed_nets(self, resource):
        """Nets of drawn shapes within spacing of the resource, or None where it leaves the cell's inside."""
        g = self.grid
        nets = set()
        for layer, box in g.shapes(resource):
            margin = g.spacing[layer] // 2
            if box.left < margin or box.right > g.width - margin:
                return None
            nets |= {shape.net for shape in self.fixed if shape.layer == layer and box.distance(shape.box) < g.spacing[layer]}
        return nets

    def find_conflicts(self):
        """Pairs of resources that two different nets may not hold together. Some pairs are barred for one net
        too: an access point's reserved via and Metal2 pad against every in-cell Metal2, which is all under
        OBS, and two vias closer than V1.b, which no fill can mend."""
        g = self.grid
        buckets = collections.defaultdict(list)
        size = 1000
        for resource in self.resources:
            for layer, box in g.shapes(resource):
                for bx in range((box.left - 300) // size, (box.right + 300) // size + 1):
                    buckets[layer, bx].append((resource, box))
        found = collections.defaultdict(set)
        hard = collections.defaultdict(set)
        for (layer, _), members in buckets.items():
            for (a, box_a), (b, box_b) in itertools.combinations(members, 2):
                if a == b or box_a.distance(box_b) >= g.spacing[layer]:
                    continue
                found[a].add(b)
                found[b].add(a)
                reserved = "access" in (a[0], b[0]) and a[0] != b[0] and layer in ("Metal2", "Via1")
                if reserved or (layer == "Via1" and box_a != box_b):
                    hard[a].add(b)
                    hard[b].add(a)
        self.hard = hard
        return found

    def allowed(self, resource, net):
        owners = self.owners[resource]
        return owners is not None and owners <= {net}

    # one net

    def terminals(self, net):
        """Groups of touching drawn Metal1 shapes of the net, each with the track nodes that reach it."""
        pieces = [shape.box for shape in self.fixed if shape.net == net and shape.layer == "Metal1"]
        groups = []
        for box in pieces:
            joined = [group for group in groups if any(box.touches(other) for other in group)]
            groups = [group for group in groups if group not in joined] + [[box] + [other for group in joined for other in group]]
        found = []
        for group in groups:
            nodes = {("m1", x, y) for box in group for x, y in itertools.product(self.grid.columns, self.grid.m1_tracks)
                     if box.left <= x <= box.right and box.bottom <= y <= box.top and self.allowed(("m1", x, y), net)}
            found.append(nodes)
        return found

    def cost(self, resource, net, length):
        if not self.allowed(resource, net):
            return None
        return length * (1 + self.history[resource]) * (1 + self.pressure * len(self.rivals(resource, net)))

    def rivals(self, resource, net):
        """Nets that hold the resource or one within spacing of it, and any net, this one too, behind a hard conflict."""
        others = {holder for other in self.conflicts[resource] | {resource} for holder in self.held[other] if holder != net}
        return others | {holder for other in self.hard[resource] for holder in self.held[other]}

    def search(self, net, sources, targets):
        queue = [(0, node) for node in sorted(sources)]
        heapq.heapify(queue)
        best = {node: 0 for node in sources}
        came = {node: None for node in sources}
        while queue:
            spent, node = heapq.heappop(queue)
            if spent > best[node]:
                continue
            if node in targets:
                path, resources = [node], []
                while came[path[-1]] is not None:
                    previous, resource = came[path[-1]]
                    resources.append(resource)
                    path.append(previous)
                return path[::-1], resources[::-1]
            for other, resource, length in self.moves[node]:
                step = self.cost(resource, net, length)
                arrive = self.cost(other, net, NODE_COST)
                if step is None or arrive is None:
                    continue
                total = spent + step + arrive
                if total < best.get(other, float("inf")):
                    best[other], came[other] = total, (node, resource)
                    heapq.heappush(queue, (total, other))
        return None

    def route_net(self, net):
        groups = self.terminals(net)
        if any(not group for group in groups):
            raise BasaltError(f"{self.cell.name}: net {net} has a terminal that no free track reaches")
        used = set()
        tree = set(groups[0]) if groups else set()
        left = groups[1:]
        while left:
            found = self.search(net, tree, set().union(*left))
            if found is None:
                return None
            path, resources = found
            used |= set(path) | set(resources)
            for resource in (*path, *resources):
                self.held[resource].add(net)
            tree |= set(path)
            reached = [group for group in left if path[-1] in group]
            tree |= set().union(*reached)
            left = [group for group in left if group not in reached]
        used |= tree
        if net in self.cell.pins and not any(resource[0].startswith("m2") for resource in used):
            spots = {("m1", x, y): ("access", x, y) for x, y in itertools.product(self.grid.m2_columns, self.grid.m1_tracks)
                     if self.cost(("access", x, y), net, 1) is not None}
            found = self.search(net, tree, set(spots)) if spots else None
            if found is None:
                return None
            path, resources = found
            used |= set(path) | set(resources) | {spots[path[-1]]}
        return used

    # all nets

    def run(self):
        self.history = collections.defaultdict(float)
        self.held = collections.defaultdict(set)
        self.pressure = 0.5
        routes = {}
        for _ in range(self.rounds):
            for net in self.nets:
                for resource in routes.pop(net, ()):
                    self.held[resource].discard(net)
                found = self.route_net(net)
                if found is None:
                    raise BasaltError(f"{self.cell.name}: net {net} cannot be routed on the Metal1 and Metal2 tracks")
                routes[net] = found
                for resource in found:
                    self.held[resource].add(net)
            clashes = self.clashes(routes)
            if not clashes:
                return routes
            for resource in clashes:
                self.history[resource] += HISTORY_STEP
            self.pressure = min(self.pressure * PRESSURE_GROWTH, PRESSURE_CEILING)
        nets = sorted({net for resource in self.clashes(routes) for net in self.held[resource]})
        raise BasaltError(f"{self.cell.name}: nets {', '.join(nets)} still conflict after {self.rounds} rounds of routing")

    def clashes(self, routes):
        found = set()
        for net, used in routes.items():
            found |= {resource for resource in used if self.rivals(resource, net)}
        return found


def route(drawing, cell, rules):
    """Route every net of the cell and give each pin its access. Returns {pin: (layer, x, y)} for the pin labels."""
    router = Router(drawing, rules, cell)
    routes = router.run()
    g = router.grid
    drawn, access = [], {}
    for net in sorted(routes):
        for resource in sorted(routes[net]):
            shapes = g.shapes(resource)
            if resource[0] == "access":
                shapes = [shape for shape in shapes if shape[0] == "Metal1"]
                access[net] = ("Metal1", resource[1], resource[2])
            drawn += [Shape(layer, box, net) for layer, box in shapes]
        if net in cell.pins and net not in access:
            vias = sorted((resource[1], resource[2]) for resource in routes[net] if resource[0] == "via")
            access[net] = ("Metal2", *vias[0])
    drawing.shapes = [shape for shape in drawing.shapes if shape.layer not in ROUTED] + router.fixed + drawn
    close_gaps(drawing, g, rules)
    return access


def region(boxes):
    found = db.Region()
    for box in boxes:
        found.insert(db.Box(box.left, box.bottom, box.right, box.top))
    return found.merged()


def close_gaps(drawing, grid, rules):
    """Fill the notches and narrow gaps between pieces of one net, then hold every layer to its spacing and area.
    A via pad that stands a little wider than the wire under it leaves such gaps beside a strap of its own net."""
    for layer in ("Metal1", "Metal2"):
        for net in sorted({shape.net for shape in drawing.on(layer) if shape.net}):
            pieces = region(shape.box for shape in drawing.on(layer) if shape.net == net)
            for pair in pieces.space_check(grid.spacing[layer]).each():
                box = pair.bbox()
                if box.width() and box.height():
                    drawing.add(layer, Box(5 * (box.left // 5), 5 * (box.bottom // 5), -5 * (-box.right // 5), -5 * (-box.top // 5)), net)
    areas = {"Metal1": round(rules.rules.metal1_min_area * 1e6), "Metal2": round(rules.rules.metal2_min_area * 1e6)}
    for layer, least in areas.items():
        grow_small_pieces(drawing, grid, layer, least)
    for layer in ROUTED:
        nets = {net: region(shape.box for shape in drawing.on(layer) if shape.net == net) for net in {shape.net for shape in drawing.on(layer)}}
        for net, mine in sorted(nets.items(), key=lambda item: str(item[0])):
            others = region(shape.box for shape in drawing.on(layer) if shape.net != net)
            trouble = mine.separation_check(others, grid.spacing[layer]) if layer != "Via1" else mine.space_check(grid.spacing[layer])
            if not trouble.is_empty() or not mine.interacting(others).is_empty():
                where = next(trouble.each()).bbox().center() if not trouble.is_empty() else next(mine.interacting(others).each()).bbox().center()
                raise BasaltError(f"{drawing.name}: routed {layer} of {net} comes within {grid.spacing[layer]} nm of another shape at ({where.x / 1000:g}, {where.y / 1000:g}) um")
            small = [polygon for polygon in mine.each() if layer in areas and polygon.area() < areas[layer]]
            if small:
                where = small[0].bbox().center()
                raise BasaltError(f"{drawing.name}: a {layer} piece of {net} at ({where.x / 1000:g}, {where.y / 1000:g}) um is under the least area")


def grow_small_pieces(drawing, grid, layer, least):
    """Lengthen each piece under the least area along its longer side, where the other nets leave room."""
    for net in sorted({shape.net for shape in drawing.on(layer) if shape.net}):
        for polygon in region(shape.box for shape in drawing.on(layer) if shape.net == net).each():
            if polygon.area() >= least:
                continue
            box = polygon.bbox()
            tall = box.height() >= box.width()
            across = box.width() if tall else box.height()
            more = 5 * -(-((least - polygon.area()) // across + 1) // 5)
            options = ([Box(box.left, box.top, box.right, box.top + more), Box(box.left, box.bottom - more, box.right, box.bottom)] if tall
                       else [Box(box.right, box.bottom, box.right + more, box.top), Box(box.left - more, box.bottom, box.left, box.top)])
            others = [shape.box for shape in drawing.on(layer) if shape.net != net]
            margin = grid.spacing[layer] // 2
            for extra in options:
                if margin <= extra.left and extra.right <= grid.width - margin and all(extra.distance(other) >= grid.spacing[layer] for other in others):
                    drawing.add(layer, extra, net)
                    break

