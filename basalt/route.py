import heapq
import itertools

from .layout import Box, Shape
from .template import BasaltError, nm

SUPPLIES = ("VDD", "VSS")


class Grid:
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
        self.columns = sorted({shape.box.left + self.m1_half for shape in drawing.on("Metal1")
                               if shape.net not in SUPPLIES and shape.box.right - shape.box.left == 2 * self.m1_half} | set(self.m2_columns))

    def via_shapes(self, x, y):
        return [("Via1", Box(x - self.via_half, y - self.via_half, x + self.via_half, y + self.via_half)),
                ("Metal1", Box(x - self.pad1[0], y - self.pad1[1], x + self.pad1[0], y + self.pad1[1])),
                ("Metal2", Box(x - self.pad2[0], y - self.pad2[1], x + self.pad2[0], y + self.pad2[1]))]


class Router:
    """A maze router on the Metal1 and Metal2 tracks, with every step checked against the drawn metal.
    Metal1 runs horizontally on its tracks, Metal2 both ways."""

    def __init__(self, drawing, rules, cell):
        self.drawing = drawing
        self.cell = cell
        self.grid = Grid(drawing, rules)
        self.shapes = [shape for shape in drawing.shapes if shape.layer in ("Metal1", "Metal2", "Via1")]
        self.reserved = []

    def legal(self, layer, box, net):
        for shape in self.shapes:
            if shape.layer == layer and shape.net != net and box.distance(shape.box) < self.grid.spacing[layer]:
                return False
        return 0 <= box.left and box.right <= self.grid.width

    def node_shape(self, node):
        layer, x, y = node
        half = self.grid.m1_half if layer == "Metal1" else self.grid.m2_half
        return [(layer, Box(x - half, y - half, x + half, y + half))]

    def step_shapes(self, a, b):
        g = self.grid
        if a[0] != b[0]:
            return g.via_shapes(a[1], a[2])
        if a[0] == "Metal1":
            left, right = sorted((a[1], b[1]))
            return [("Metal1", Box(left - g.m1_half, a[2] - g.m1_half, right + g.m1_half, a[2] + g.m1_half))]

        # a Metal2 wire runs past its end nodes by the via's endcap, so a via there is enclosed
        if a[1] == b[1]:
            low, high = sorted((a[2], b[2]))
            return [("Metal2", Box(a[1] - g.m2_half, low - g.pad2[1], a[1] + g.m2_half, high + g.pad2[1]))]
        left, right = sorted((a[1], b[1]))
        return [("Metal2", Box(left - g.pad2[1], a[2] - g.m2_half, right + g.pad2[1], a[2] + g.m2_half))]

    def neighbours(self, node):
        layer, x, y = node
        g = self.grid
        if layer == "Metal1":
            k = g.columns.index(x)
            for other in (k - 1, k + 1):
                if 0 <= other < len(g.columns):
                    yield ("Metal1", g.columns[other], y), abs(g.columns[other] - x)
            if x in g.m2_columns:
                yield ("Metal2", x, y), 600
        else:
            k = g.m2_rows.index(y)
            for other in (k - 1, k + 1):
                if 0 <= other < len(g.m2_rows):
                    yield ("Metal2", x, g.m2_rows[other]), 2 * abs(g.m2_rows[other] - y)
            k = g.m2_columns.index(x)
            for other in (k - 1, k + 1):
                if 0 <= other < len(g.m2_columns):
                    yield ("Metal2", g.m2_columns[other], y), 3 * abs(g.m2_columns[other] - x)
            if y in g.m1_tracks:
                yield ("Metal1", x, y), 600

    def access(self, net):
        """Groups of touching Metal1 shapes of a net, each with the track nodes that reach it."""
        pieces = [shape.box for shape in self.shapes if shape.net == net and shape.layer == "Metal1"]
        groups = []
        for box in pieces:
            joined = [group for group in groups if any(box.touches(other) for other in group)]
            merged = [box] + [other for group in joined for other in group]
            groups = [group for group in groups if group not in joined] + [merged]
        found = []
        for group in groups:
            nodes = set()
            for box, x, y in itertools.product(group, self.grid.columns, self.grid.m1_tracks):
                if box.left <= x <= box.right and box.bottom <= y <= box.top and self.fits(("Metal1", x, y), net):
                    nodes.add(("Metal1", x, y))
            found.append(nodes)
        return found

    def fits(self, node, net):
        return all(self.legal(layer, box, net) for layer, box in self.node_shape(node))

    def search(self, net, sources, targets):
        queue = [(0, node) for node in sorted(sources)]
        heapq.heapify(queue)
        came = {node: None for node in sources}
        cost = {node: 0 for node in sources}
        while queue:
            spent, node = heapq.heappop(queue)
            if spent > cost[node]:
                continue
            if node in targets:
                path = [node]
                while came[path[-1]] is not None:
                    path.append(came[path[-1]])
                return path[::-1]
            for other, step in self.neighbours(node):
                total = spent + step
                if total >= cost.get(other, float("inf")):
                    continue
                if not self.fits(other, net) or not all(self.legal(layer, box, net) for layer, box in self.step_shapes(node, other)):
                    continue
                cost[other], came[other] = total, node
                heapq.heappush(queue, (total, other))
        return None

    def commit(self, net, path):
        for node in path:
            for layer, box in self.node_shape(node):
                self.shapes.append(Shape(layer, box, net))
        for a, b in zip(path, path[1:]):
            for layer, box in self.step_shapes(a, b):
                self.shapes.append(Shape(layer, box, net))

    def connect(self, net):
        groups = self.access(net)
        if any(not group for group in groups):
            raise BasaltError(f"{self.cell.name}: net {net} has a terminal that no free track reaches")
        tree = set(groups[0])
        left = groups[1:]
        while left:
            targets = set().union(*left)
            path = self.search(net, tree, targets)
            if path is None:
                return False
            self.commit(net, path)
            tree |= set(path)
            reached = [group for group in left if path[-1] in group]
            for group in reached:
                tree |= group
            left = [group for group in left if group not in reached]
        return True

    def pin_access(self, net):
        """Reach a Metal2 track crossing where a Via1 and its Metal1 and Metal2 pads fit, and draw the Metal1 pad."""
        g = self.grid
        tree = set().union(*self.access(net))
        targets = set()
        for x, y in itertools.product(g.m2_columns, g.m1_tracks):
            via, pad1, pad2 = g.via_shapes(x, y)

            # in-cell Metal2 is under OBS, the pin's own too, so the block's via keeps clear of all of it
            if self.legal(*pad1, net) and self.legal(*via, None) and self.legal(*pad2, None):
                targets.add(("Metal1", x, y))
        path = self.search(net, tree, targets) if targets else None
        if path is None:
            return self.own_metal2(net)
        self.commit(net, path)
        x, y = path[-1][1], path[-1][2]
        via, pad1, pad2 = g.via_shapes(x, y)
        self.shapes.append(Shape(*pad1, net))

        # the block's via and its Metal2 pad are kept free, though not drawn
        self.reserved += [Shape(*via, net), Shape(*pad2, net)]
        self.shapes += self.reserved[-2:]
        return ("Metal1", x, y)

    def own_metal2(self, net):
        """A pin boxed in by other nets' Metal1 is reached on its own in-cell Metal2, which the LEF then gives as pin."""
        vias = sorted((shape.box.left + self.grid.via_half, shape.box.bottom + self.grid.via_half)
                      for shape in self.shapes if shape.layer == "Via1" and shape.net == net)
        return ("Metal2", *vias[0]) if vias else False


def route(drawing, cell, rules):
    """Wire every net and give each pin its access point. A net that fails is taken first in the next attempt,
    so there are at most as many attempts as nets."""
    nets = sorted({shape.net for shape in drawing.on("Metal1") if shape.net and shape.net not in SUPPLIES} | set(cell.pins))
    order = sorted(nets, key=lambda net: (-sum(1 for s in drawing.on("Metal1") if s.net == net), net))
    first = []
    while True:
        router = Router(drawing, rules, cell)
        access, failed = {}, None

        # nets that failed before are wired and given their pin access ahead of the rest
        rest = [net for net in order if net not in first]
        steps = [step for net in first for step in ((net, "connect"), (net, "access"))]
        steps += [(net, "connect") for net in rest] + [(net, "access") for net in rest]
        for net, what in steps:
            if what == "connect" and not router.connect(net):
                failed = net
                break
            if what == "access" and net in cell.pins:
                access[net] = router.pin_access(net)
                if not access[net]:
                    failed = net
                    break
        if failed is None:
            kept = [shape for shape in router.shapes if not any(shape is other for other in router.reserved)]
            drawing.shapes = [shape for shape in drawing.shapes if shape.layer not in ("Metal1", "Metal2", "Via1")] + kept
            return access
        if failed in first:
            raise BasaltError(f"{cell.name}: net {failed} cannot be routed on the Metal1 and Metal2 tracks")
        first.append(failed)
