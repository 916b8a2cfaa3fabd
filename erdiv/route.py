# ==========================================================================
# route.py   grid router over the whole cell
# ==========================================================================

import bisect
import heapq
import random
import math
from dataclasses import dataclass, field

from .errors import RouteError

PASSES        = 20         # negotiated-congestion passes before the router gives up
PRESENT_START = 2.0         # cost of sharing a point with another net, first pass
PRESENT_GROWTH = 1.5       # its growth at each pass
HISTORY_STEP  = 1.0        # cost added to a point at each pass in which it was shared
METAL2_COST   = 3.0         # Metal2 length weighs this much more than Metal1
VIA_COST      = 2.0         # a Via1, in um of Metal1
BEND_COST     = 0.05        # a turn, in um of Metal1
RESERVE       = 0.5   # cost of a point beside another net's terminal
SEED          = 1           # the order in which shared nets are routed again
WIRE, VIA, UPPER = 0, 1, 2  # kinds of use: Metal1 point, Via1, Metal2 point


@dataclass(frozen=True)
class Terminal:
    net:    str
    nodes:  tuple           # Metal1 points (column, row) that reach it
    joined: bool = False    # its points are one piece of metal already
    kind:   str = "diffusion"
    lane:   int = -1
    side:   str = ""


@dataclass
class Grid:
    xs:       list          # Metal1 columns
    ys:       list          # rows
    vertical: set           # columns on which Metal1 may run vertically
    upper:    set           # columns that carry Metal2

    def point(self, i, j):
        return self.xs[i], self.ys[j]


@dataclass
class Routed:
    net:   str
    uses:  set = field(default_factory=set)     # (kind, i, j)
    edges: set = field(default_factory=set)     # ((layer, i, j), (layer, i, j))


# --------------------------------------------------------------------------
# footprints and conflicts
# --------------------------------------------------------------------------

def footprint(template, grid, kind, i, j):
    """(layer, x0, y0, x1, y1) of one use."""
    x, y = grid.point(i, j)
    r = template.rules
    if kind == WIRE:
        h = r["M1.a"] / 2
        return ("Metal1", x - h, y - h, x + h, y + h)
    if kind == UPPER:
        h = r["M2.a"] / 2
        return ("Metal2", x - h, y - h, x + h, y + h)
    x0, y0, x1, y1 = template.pin_via["Metal1"]
    return ("Metal1", x + x0, y + y0, x + x1, y + y1)


def via_upper(template, grid, i, j):
    x, y = grid.point(i, j)
    x0, y0, x1, y1 = template.pin_via["Metal2"]
    return ("Metal2", x + x0, y + y0, x + x1, y + y1)


def gap(a, b):
    dx = max(b[1] - a[3], a[1] - b[3], 0.0)
    dy = max(b[2] - a[4], a[2] - b[4], 0.0)
    return math.hypot(dx, dy)


def overlaps(a, b):
    return a[1] < b[3] - 1e-9 and b[1] < a[3] - 1e-9 and a[2] < b[4] - 1e-9 and b[2] < a[4] - 1e-9


SPACE = {"Metal1": "M1.b", "Metal2": "M2.b"}


def conflicts(template, grid):
    """For every use, the uses of other nets that would break a spacing rule beside it:
    a point that a net takes blocks every same-layer point too close for other nets."""
    uses = [(WIRE, i, j) for i in range(len(grid.xs)) for j in range(len(grid.ys))]
    uses += [(kind, i, j) for kind in (VIA, UPPER) for i in sorted(grid.upper) for j in range(len(grid.ys))]
    shapes = {}
    for use in uses:
        found = [footprint(template, grid, *use)]
        if use[0] == VIA:
            found.append(via_upper(template, grid, use[1], use[2]))
        shapes[use] = found
    by_column = {}
    for use in uses:
        by_column.setdefault(use[1], []).append(use)
    reach = 0.7
    found = {use: [] for use in uses}
    columns = sorted(by_column)
    for a_index, column in enumerate(columns):
        near = [c for c in columns[a_index:] if grid.xs[c] - grid.xs[column] <= reach]
        for use in by_column[column]:
            for other_column in near:
                for other in by_column[other_column]:
                    if other <= use and other_column == column:
                        continue
                    if clash_of(template, shapes[use], shapes[other]):
                        found[use].append(other)
                        found[other].append(use)
    return found, shapes


def too_close(template, a, b):
    """Two footprints of one layer that overlap or break its spacing rule."""
    return a[0] == b[0] and (overlaps(a, b) or gap(a, b) < template.rules[SPACE[a[0]]] - 1e-6)


def clash_of(template, first, second):
    return any(too_close(template, a, b) for a in first for b in second)


def blocked_by(template, shapes, fixed):
    """For every use, the nets of fixed shapes beside it, and the net whose shape it lies on."""
    near, under = {}, {}
    reach = 1.0               # um, past every spacing rule of the layers
    ordered = sorted(fixed, key=lambda shape: shape.x0)
    starts = [shape.x0 for shape in ordered]
    widest = max((shape.x1 - shape.x0 for shape in ordered), default=0.0)
    for use, rects in shapes.items():
        for rect in rects:
            low = bisect.bisect_left(starts, rect[1] - reach - widest)
            high = bisect.bisect_right(starts, rect[3] + reach)
            for shape in ordered[low:high]:
                if shape.layer != rect[0]:
                    continue
                other = (shape.layer, shape.x0, shape.y0, shape.x1, shape.y1)
                if overlaps(rect, other):
                    under.setdefault(use, set()).add(shape.net)
                    near.setdefault(use, set()).add(shape.net)
                elif gap(rect, other) < template.rules[SPACE[rect[0]]] - 1e-6:
                    near.setdefault(use, set()).add(shape.net)
    return near, under


def edge_rect(template, grid, a, b):
    layer = "Metal1" if a[0] == 0 else "Metal2"
    h = (template.rules["M1.a"] if a[0] == 0 else template.rules["M2.a"]) / 2
    (xa, ya), (xb, yb) = grid.point(a[1], a[2]), grid.point(b[1], b[2])
    return (layer, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)


# --------------------------------------------------------------------------
# router
# --------------------------------------------------------------------------

class Router:
    """Nets routed one at a time over the grid, cheapest first; points shared with
    another net cost more at each pass, and the nets that share them are ripped up and
    routed again with that cost (negotiated congestion, after PathFinder)."""

    def __init__(self, template, grid, terminals, fixed, passes=PASSES):
        self.template = template
        self.grid = grid
        self.terminals = terminals
        self.fixed = fixed
        self.passes = passes
        self.conflict, self.shapes = conflicts(template, grid)
        self.near, self.under = blocked_by(template, self.shapes, fixed)
        self.edge_cache = {}
        self.reserved = {}
        for net, found in terminals.items():
            for terminal in found:
                for i, j in terminal.nodes:
                    use = (WIRE, i, j)
                    self.reserved.setdefault(use, set()).add(net)
                    for neighbour in self.conflict[use]:
                        self.reserved.setdefault(neighbour, set()).add(net)
        self.history = {}
        self.present = PRESENT_START
        self.users = {}
        self.routes = {}

    # costs
    def allowed(self, use, net):
        nets = self.near.get(use)
        return not nets or nets <= {net}

    def edge_allowed(self, a, b, net):
        key = (a, b, net)
        if key not in self.edge_cache:
            rect = edge_rect(self.template, self.grid, a, b)
            ok = True
            for shape in self.fixed:
                if shape.net == net or shape.layer != rect[0]:
                    continue
                if too_close(self.template, rect, (shape.layer, shape.x0, shape.y0, shape.x1, shape.y1)):
                    ok = False
                    break
            self.edge_cache[key] = ok
        return self.edge_cache[key]

    def shared(self, use, net):
        count = sum(1 for other in self.users.get(use, ()) if other != net)
        for neighbour in self.conflict[use]:
            count += sum(1 for other in self.users.get(neighbour, ()) if other != net)
        return count

    def cost(self, use, net):
        others = self.reserved.get(use)
        reserve = RESERVE * sum(1 for other in others if other != net) if others else 0.0
        return self.history.get(use, 0.0) + self.present * self.shared(use, net) + reserve

    # one net
    def connect(self, net, tree, targets):
        """Cheapest path from the tree to any target point, as a list of states."""
        grid = self.grid
        ny = len(grid.ys)
        best = {}
        heap = []
        for state in tree:
            best[state] = 0.0
            heapq.heappush(heap, (0.0, state, None, None))
        parent = {}
        while heap:
            cost, state, before, direction = heapq.heappop(heap)
            if cost > best.get(state, math.inf) + 1e-12:
                continue
            if state[0] == 0 and (state[1], state[2]) in targets and state not in tree:
                path = [state]
                while path[-1] in parent:
                    path.append(parent[path[-1]])
                return path[::-1]
            layer, i, j = state
            moves = []
            if layer == 0:
                for di in (-1, 1):
                    if 0 <= i + di < len(grid.xs):
                        moves.append(((0, i + di, j), "h"))
                if i in grid.vertical:
                    for dj in (-1, 1):
                        if 0 <= j + dj < ny:
                            moves.append(((0, i, j + dj), "v"))
                if i in grid.upper:
                    moves.append(((1, i, j), "via"))
            else:
                for dj in (-1, 1):
                    if 0 <= j + dj < ny:
                        moves.append(((1, i, j + dj), "v"))
                moves.append(((0, i, j), "via"))
            for following, way in moves:
                use = (WIRE if following[0] == 0 else UPPER, following[1], following[2])
                if not self.allowed(use, net):
                    continue
                if way == "via":
                    via = (VIA, i, j)
                    if not self.allowed(via, net):
                        continue
                    step = VIA_COST + self.cost(via, net)
                else:
                    if not self.edge_allowed(min(state, following), max(state, following), net):
                        continue
                    (xa, ya), (xb, yb) = grid.point(i, j), grid.point(following[1], following[2])
                    length = abs(xa - xb) + abs(ya - yb)
                    step = length * (METAL2_COST if layer == 1 else 1.0)
                    if direction and way != direction and direction != "via":
                        step += BEND_COST
                step += self.cost(use, net)
                total = cost + step
                if total < best.get(following, math.inf) - 1e-12:
                    best[following] = total
                    parent[following] = state
                    heapq.heappush(heap, (total, following, state, way))
        return None

    def route_net(self, net):
        terminals = sorted(self.terminals[net], key=lambda t: (not t.joined, len(t.nodes), t.nodes))
        routed = Routed(net)
        first = terminals[0]
        tree = {(0, i, j) for i, j in first.nodes if self.allowed((WIRE, i, j), net)}
        if not tree:
            return None, first
        pending = terminals[1:]
        if not first.joined:
            seeds = set(tree)
        else:
            seeds = None
            for node in tree:
                routed.uses.add((WIRE, node[1], node[2]))
        while pending:
            inside = [t for t in pending if any((0, i, j) in tree for i, j in t.nodes)]
            if inside:
                for terminal in inside:
                    if terminal.joined:
                        for i, j in terminal.nodes:
                            tree.add((0, i, j))
                            routed.uses.add((WIRE, i, j))
                pending = [t for t in pending if t not in inside]
                continue
            targets = {}
            for index, terminal in enumerate(pending):
                for node in terminal.nodes:
                    targets.setdefault(node, index)
            path = self.connect(net, tree, targets)
            if path is None:
                return None, pending[0]
            reached = pending[targets[(path[-1][1], path[-1][2])]]
            if seeds is not None:
                tree = {path[0]}
                routed.uses.add((WIRE, path[0][1], path[0][2]))
                seeds = None
            for a, b in zip(path, path[1:]):
                if a[0] != b[0]:
                    routed.uses.add((VIA, a[1], a[2]))
                else:
                    routed.edges.add((min(a, b), max(a, b)))
                routed.uses.add((WIRE if b[0] == 0 else UPPER, b[1], b[2]))
                tree.add(b)
            if reached.joined:
                for i, j in reached.nodes:
                    tree.add((0, i, j))
                    routed.uses.add((WIRE, i, j))
            pending = [t for t in pending if t is not reached]
        if seeds is not None:
            node = min(seeds)
            routed.uses.add((WIRE, node[1], node[2]))
        return routed, None

    def occupy(self, routed, sign):
        for use in routed.uses:
            holders = self.users.setdefault(use, [])
            if sign > 0:
                holders.append(routed.net)
            else:
                holders.remove(routed.net)

    def overused(self):
        found = {}
        for use, holders in self.users.items():
            for net in holders:
                if self.shared(use, net):
                    found.setdefault(net, set()).add(use)
        return found

    def run(self):
        if self.passes < 1:
            raise RouteError("", 0, 0, f"the router needs at least one pass, not {self.passes}")
        nets = sorted(self.terminals, key=lambda n: (self.span(n), n))
        order = random.Random(SEED)
        for attempt in range(self.passes):
            for net in nets:
                if net in self.routes:
                    self.occupy(self.routes.pop(net), -1)
                routed, stuck = self.route_net(net)
                if routed is None:
                    raise RouteError(net, 0, 0, self.blocked_message(net, stuck),
                                     [self.grid.point(i, j) for i, j in stuck.nodes[:1]])
                self.routes[net] = routed
                self.occupy(routed, +1)
            shared = self.overused()
            if not shared:
                return self.routes, attempt + 1
            for uses in shared.values():
                for use in uses:
                    self.history[use] = self.history.get(use, 0.0) + HISTORY_STEP
            self.present *= PRESENT_GROWTH
            nets = sorted(shared, key=lambda n: (self.span(n), n))
            order.shuffle(nets)
            nets += sorted((n for n in self.terminals if n not in shared), key=lambda n: (self.span(n), n))
        shared = self.overused()
        net = sorted(shared)[0]
        points = sorted(shared[net])[:6]
        where = ", ".join(f"({self.grid.xs[i]:.3f}, {self.grid.ys[j]:.3f})" for _, i, j in points)
        raise RouteError(net, 0, 0, f"net {net}: no route clear of other nets after {self.passes} passes; "
                                    f"shared grid points {where}",
                         [self.grid.point(i, j) for _, i, j in points])

    def span(self, net):
        xs = [self.grid.xs[i] for t in self.terminals[net] for i, _ in t.nodes]
        return max(xs) - min(xs) if xs else 0.0

    def blocked_message(self, net, terminal):
        points = ", ".join(f"({self.grid.xs[i]:.3f}, {self.grid.ys[j]:.3f})" for i, j in terminal.nodes[:6])
        return (f"net {net}: no path to its {terminal.kind} terminal at lane {terminal.lane}; "
                f"every way from the grid points {points or 'none'} is blocked")


def route(template, grid, terminals, fixed, passes=PASSES):
    return Router(template, grid, terminals, fixed, passes).run()
