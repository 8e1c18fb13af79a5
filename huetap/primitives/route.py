# ----------------------------------------------------------------------
# route.py    Grid router and Manhattan wires shared by the blocks
# ----------------------------------------------------------------------

import heapq
import math

import klayout.db as db

from huetap.primitives.contacts import landing, via_stack

ROUTING = ("metal1", "metal2")
BLOCKED = "#"
ATTEMPTS = 8


# ----------------------------------------------------------------------
# Net shapes
# ----------------------------------------------------------------------

class RoutingError(Exception):

    def __init__(self, net, message):
        super().__init__(f"net {net}: {message}")
        self.net = net


def up(value, pitch):
    return -(-value // pitch) * pitch


class Nets:
    """Metal of each net by terminal, a terminal being metal joined in place."""

    def __init__(self):
        self.terminals = {}

    def add(self, net, shapes):
        """One terminal: its metal by layer, joined through its own cuts."""
        self.terminals.setdefault(net, []).append({layer: region.dup() for layer, region in shapes.items()})

    def region(self, net, layer):
        result = db.Region()
        for terminal in self.terminals.get(net, []):
            result += terminal.get(layer, db.Region())
        return result

    def joined(self, net):
        """Terminals of a net, with those that touch on one layer merged."""
        groups = [dict(terminal) for terminal in self.terminals.get(net, [])]
        merging = True
        while merging:
            merging = False
            for first in range(len(groups)):
                for second in range(first + 1, len(groups)):
                    one, other = groups[first], groups[second]
                    if any(not one[layer].interacting(other[layer]).is_empty()
                           for layer in one if layer in other):
                        for layer, region in other.items():
                            one[layer] = one.get(layer, db.Region()) + region
                        del groups[second]
                        merging = True
                        break
                if merging:
                    break
        return groups


# ----------------------------------------------------------------------
# Routing grid
# ----------------------------------------------------------------------

def via_pad(kit):
    """A via with its ends on both metals, grown to either metal's least area."""
    via  = kit.rule_dbu("via1.size")
    ends = [kit.rule_dbu(f"via1.{side}_end") for side in ("below", "above")]
    side = via + 2 * max(ends)
    for layer in ROUTING:
        if f"{layer}.min_area" in kit.rules:
            side = max(side, math.isqrt(math.ceil(kit.rule(f"{layer}.min_area") / kit.dbu_um ** 2)) + 1)
    return kit.snap_up(side)


def track_space(kit):
    """Metal space between tracks, at the wide-line value where a kit states one."""
    names = [f"{layer}.{rule}" for layer in ROUTING for rule in ("space", "wide_space")]
    return max(kit.rule_dbu(name) for name in names if name in kit.rules)


def track_pitch(kit):
    return via_pad(kit) + track_space(kit)


class Grid:
    """Two routing metals on a grid of via pads at their spacing.

    Every node is drawn as a full via pad, so that any two nodes of
    different nets on neighbouring points keep the metal spacing. Grid
    points lie on multiples of the pitch, as do the devices' origins.
    """

    def __init__(self, kit, area):
        self.kit   = kit
        self.pad   = via_pad(kit)
        self.pitch = track_pitch(kit)
        self.space = track_space(kit)
        self.width = max(kit.rule_dbu(f"{layer}.width") for layer in ROUTING)
        self.left    = area.left // self.pitch * self.pitch
        self.bottom  = area.bottom // self.pitch * self.pitch
        self.columns = (up(area.right, self.pitch) - self.left) // self.pitch + 1
        self.rows    = (up(area.top, self.pitch) - self.bottom) // self.pitch + 1
        self.state  = {layer: {} for layer in ROUTING}
        self.no_via = set()

        self.plain = db.Region()
        self.plain.merged_semantics = False
        for column in range(self.columns):
            for row in range(self.rows):
                self.plain.insert(self.footprint(column, row))
        self.grown = self.plain.sized(self.space - 1)
        self.grown.merged_semantics = False

    @property
    def area(self):
        return db.Box(self.left - self.pad // 2, self.bottom - self.pad // 2,
                      self.left + (self.columns - 1) * self.pitch + self.pad // 2,
                      self.bottom + (self.rows - 1) * self.pitch + self.pad // 2)

    def centre(self, column, row):
        return self.left + column * self.pitch, self.bottom + row * self.pitch

    def footprint(self, column, row):
        x, y = self.centre(column, row)
        half = self.pad // 2
        return db.Box(x - half, y - half, x + half, y + half)

    def _nodes(self, shapes):
        """Grid points of shapes that each lie round one point."""
        nodes = set()
        for polygon in shapes.each():
            centre = polygon.bbox().center()
            nodes.add((round((centre.x - self.left) / self.pitch), round((centre.y - self.bottom) / self.pitch)))
        return nodes

    def _mark(self, layer, node, net):
        current = self.state[layer].get(node)
        if current is None or current == net:
            self.state[layer][node] = net
        else:
            self.state[layer][node] = BLOCKED

    # ------------------------------------------------------------------
    # Obstacles
    # ------------------------------------------------------------------

    def block(self, layer, region, net=None):
        """Nodes near a shape serve only its net, and only where they touch it.

        A node touches a shape when they overlap by a full metal width both
        ways. A node near its own net's metal but not touching it is blocked,
        because the gap or the thin neck between them fails the metal rules.
        """
        if region.is_empty():
            return set()
        near  = self._nodes(self.grown.interacting(region))
        touch = set()
        if net:
            overlap = (self.plain & region).sized(-(self.width // 2) + 1)
            touch = self._nodes(overlap)
        for node in near:
            self._mark(layer, node, net if node in touch else BLOCKED)
        return touch

    def keep_out(self, region, distance):
        reach = self.plain.sized(distance)
        reach.merged_semantics = False
        for node in self._nodes(reach.interacting(region)):
            for layer in ROUTING:
                self.state[layer][node] = BLOCKED

    def block_vias(self, cuts):
        size  = self.kit.rule_dbu("via1.size")
        space = self.kit.rule_dbu("via1.space")
        boxes = db.Region()
        boxes.merged_semantics = False
        for column in range(self.columns):
            for row in range(self.rows):
                x, y = self.centre(column, row)
                boxes.insert(db.Box(x - size // 2 - space + 1, y - size // 2 - space + 1,
                                    x + size // 2 + space - 1, y + size // 2 + space - 1))
        self.no_via = self._nodes(boxes.interacting(cuts))

    # ------------------------------------------------------------------
    # Search
    # ------------------------------------------------------------------

    def free(self, layer, node, net):
        column, row = node
        if not (0 <= column < self.columns and 0 <= row < self.rows):
            return False
        return self.state[layer].get(node) in (None, net)

    def _steps(self, net, layer, node):
        column, row = node
        across = layer == "metal1"
        for dc, dr in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            step = (column + dc, row + dr)
            if self.free(layer, step, net):
                yield (layer, step), 1 if (dc != 0) == across else 3
        other = ROUTING[1 - ROUTING.index(layer)]
        if node not in self.no_via and self.free(other, node, net):
            yield (other, node), 4

    def _search(self, net, sources, targets):
        queue = [(0, key) for key in sources]
        heapq.heapify(queue)
        cost = {key: 0 for key in sources}
        back = {}
        while queue:
            spent, key = heapq.heappop(queue)
            if spent > cost[key]:
                continue
            if key in targets:
                path = [key]
                while key in back:
                    key = back[key]
                    path.append(key)
                return path[::-1]
            for step, price in self._steps(net, *key):
                total = spent + price
                if total < cost.get(step, total + 1):
                    cost[step] = total
                    back[step] = key
                    heapq.heappush(queue, (total, step))
        return None

    def route(self, net, terminals):
        """Join terminals (sets of (layer, node)) of one net; returns the paths."""
        for index, terminal in enumerate(terminals):
            if not terminal:
                raise RoutingError(net, f"terminal {index} has no free grid point")
        joined = set(terminals[0])
        rest = [set(terminal) for terminal in terminals[1:]]
        paths = []
        while rest:
            path = self._search(net, joined, set().union(*rest))
            if path is None:
                places = ", ".join(self._place(terminal) for terminal in rest)
                raise RoutingError(net, f"no path to the terminals at {places}")
            for layer, node in path:
                self.state[layer][node] = net
            joined.update(path)
            rest = [terminal for terminal in rest if not terminal & set(path)]
            paths.append(path)
        return paths

    def save(self):
        return {layer: dict(state) for layer, state in self.state.items()}

    def restore(self, saved):
        self.state = {layer: dict(state) for layer, state in saved.items()}

    def _place(self, terminal):
        layer, node = min(terminal)
        x, y = self.centre(*node)
        return f"({x * self.kit.dbu_um:.3f}, {y * self.kit.dbu_um:.3f}) um on {layer}"

    def draw(self, part, path):
        cut = self.kit.rule_dbu("via1.size")
        for layer, node in path:
            part.box(layer, self.footprint(*node))
        for (layer, node), (next_layer, next_node) in zip(path, path[1:]):
            if layer == next_layer:
                part.box(layer, self.footprint(*node) + self.footprint(*next_node))
            else:
                x, y = self.centre(*node)
                part.box("via1", db.Box(x - cut // 2, y - cut // 2, x + cut // 2, y + cut // 2))

    def side(self, name):
        if name == "top":
            return {(column, self.rows - 1) for column in range(self.columns)}
        if name == "right":
            return {(self.columns - 1, row) for row in range(self.rows)}
        if name == "left":
            return {(0, row) for row in range(self.rows)}
        return {(column, 0) for column in range(self.columns)}



def _reach(grid, net, groups, touches, sides):
    """Free grid points on each terminal of a net, and on its cell edge."""
    reach = [{(layer, node) for layer in ROUTING for node in touches[(net, index, layer)]
              if grid.state[layer].get(node) == net}
             for index, _ in enumerate(groups)]
    if net in sides:
        reach.append({("metal2", node) for node in grid.side(sides[net])
                      if grid.free("metal2", node, net)})
    return reach


def route_nets(grid, terminals, touches, order, sides):
    """Paths of every net in order; a net that finds no way goes first on the next try.

    Terminals are each net's joined metal (Nets.joined), touches the grid
    points that Grid.block found on each, and sides the cell edge on which
    a net leaves as a port.
    """
    order = list(order)
    blank = grid.save()
    failure = None
    for _ in range(ATTEMPTS):
        grid.restore(blank)
        try:
            return {net: grid.route(net, _reach(grid, net, terminals[net], touches, sides))
                    for net in order}
        except RoutingError as error:
            failure = error
            order.remove(error.net)
            order.insert(0, error.net)
    raise failure


# ----------------------------------------------------------------------
# Manhattan wires
# ----------------------------------------------------------------------

class Wires:
    """Manhattan wires of one width and via stacks on one part, in dbu."""

    def __init__(self, kit, part, width):
        self.kit   = kit
        self.part  = part
        self.width = width
        self.via   = max(landing(kit, cut) for _, cut in kit.metals[1:])

    def wire(self, layer, points):
        half = self.width // 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise ValueError(f"wire segment ({x0}, {y0}) to ({x1}, {y1}) is not Manhattan")
            box = db.Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
            self.part.box(layer, box)

    def stack(self, x, y, bottom, top):
        half = self.via // 2
        box = db.Box(x - half, y - half, x - half + self.via, y - half + self.via)
        return via_stack(self.kit, self.part, box, bottom, top)
