# ==========================================================================
# place.py   row placer: folding, Euler trails, column alignment
# ==========================================================================

import itertools
import math
from dataclasses import dataclass

from .devices import snap_down
from .errors import PlaceError

GRID          = 0.005
PART_COVERS   = 64        # trail covers built for one connected part
ROW_COVERS    = 64        # combinations of part covers in one row
ARRANGEMENTS  = 64        # orders and flips of one row cover's trails
PAIRED_ORDERS = 24        # orders of each row that placements pairs
PAIRS         = 20000     # row pairs whose channel density is measured
CHECKED       = 2000      # best of them whose columns are checked against the window
OTHER_RAIL    = {"pmos": "VSS", "nmos": "VDD"}
HUB           = ""        # virtual vertex, joined to every odd vertex


@dataclass(frozen=True)
class Finger:
    device: str
    kind:   str
    left:   str
    gate:   str
    right:  str
    width:  float
    length: float = 0.13

    def flipped(self):
        return Finger(self.device, self.kind, self.right, self.gate, self.left, self.width, self.length)


@dataclass(frozen=True)
class Lane:
    """What one row holds at one lane: a diffusion net or a gate finger."""
    diffusion: str = ""
    finger:    Finger = None


# --------------------------------------------------------------------------
# folding
# --------------------------------------------------------------------------

def fold(device, limit, longest=None):
    if longest is not None and device.length > longest + 1e-9:
        raise PlaceError(f"{device.name}: length {device.length} um is over the {longest} um "
                         f"that a gate lane holds")
    count = max(1, math.ceil(device.width / limit - 1e-6))
    share = snap_down(device.width / count)
    steps = int(round((device.width - share * count) / GRID))
    widths = [round(share + GRID, 4)] * steps + [share] * (count - steps)
    return [Finger(device.name, device.kind, device.drain, device.gate, device.source, w,
                   device.length) for w in widths]


# --------------------------------------------------------------------------
# row lanes
# --------------------------------------------------------------------------

def row_lanes(sequence):
    """Lanes of a row: diffusion, gate, diffusion, with an empty gate lane at a break."""
    if not sequence:
        return []
    lanes = [Lane(diffusion=sequence[0].left)]
    for previous, finger in zip((None,) + tuple(sequence[:-1]), sequence):
        if previous is not None and previous.right != finger.left:
            lanes += [Lane(), Lane(diffusion=finger.left)]
        lanes += [Lane(finger=finger), Lane(diffusion=finger.right)]
    return lanes


def breaks(sequence):
    return sum(1 for a, b in zip(sequence, sequence[1:]) if a.right != b.left)


def order_key(sequence):
    return tuple((f.left, f.gate, f.right, f.width, f.length) for f in sequence)


def mirrored(sequence):
    return tuple(f.flipped() for f in reversed(sequence))


def mirror_key(sequence):
    return tuple((f.right, f.gate, f.left, f.width, f.length) for f in reversed(sequence))


def canonical(sequence):
    """The order or its mirror, whichever sorts first."""
    if mirror_key(sequence) < order_key(sequence):
        return mirrored(sequence)
    return tuple(sequence)


# --------------------------------------------------------------------------
# diffusion graph: nets are vertices, fingers are edges
# --------------------------------------------------------------------------

def edge_key(finger):
    return (finger.gate, min(finger.left, finger.right), max(finger.left, finger.right),
            finger.width, finger.length, finger.device, finger.kind)


def parts(fingers):
    """Connected parts of the graph, each a sorted list of finger indices."""
    root = {}

    def find(net):
        while root.setdefault(net, net) != net:
            net = root[net]
        return net

    for finger in fingers:
        a, b = find(finger.left), find(finger.right)
        if a != b:
            root[max(a, b)] = min(a, b)
    groups = {}
    for index, finger in enumerate(fingers):
        groups.setdefault(find(finger.left), []).append(index)
    return sorted(groups.values())


def circuits(ends, labels, start):
    """Euler circuits from start as (edge, from vertex) steps, lowest choices first.

    A step never takes a bridge while another edge is left (Fleury), so
    every branch completes a circuit and n circuits cost polynomial time.
    Edges of one label between the same two nets are interchangeable, so
    only the first of them is tried.
    """
    incident = {}
    for index, (u, v) in enumerate(ends):
        incident.setdefault(u, []).append(index)
        if v != u:
            incident.setdefault(v, []).append(index)
    used = [False] * len(ends)
    steps = []

    def far(index, vertex):
        u, v = ends[index]
        return v if u == vertex else u

    def reaches(source, target, skip):
        seen, stack = {source}, [source]
        while stack:
            vertex = stack.pop()
            if vertex == target:
                return True
            for index in incident[vertex]:
                other = far(index, vertex)
                if not used[index] and index != skip and other not in seen:
                    seen.add(other)
                    stack.append(other)
        return False

    def choices(vertex):
        free = [index for index in incident[vertex] if not used[index]]
        first = {}
        for index in free:
            first.setdefault((labels[index], far(index, vertex)), index)
        options = [first[key] for key in sorted(first)]

        # every vertex is even at the hub, so no hub edge is a bridge
        if vertex == HUB:
            return options[:1]
        if len(free) == 1:
            return options
        return [index for index in options if reaches(far(index, vertex), vertex, index)]

    def walk(vertex):
        if len(steps) == len(ends):
            yield list(steps)
            return
        for index in choices(vertex):
            used[index] = True
            steps.append((index, vertex))
            yield from walk(far(index, vertex))
            steps.pop()
            used[index] = False

    return walk(start)


def oriented(finger, vertex):
    return finger if finger.left == vertex else finger.flipped()


def cuts(steps, fingers, closed):
    """Trail sets of one circuit: cut at the hub, or at each step of a closed trail."""
    if closed:
        for first in range(len(steps)):
            turn = steps[first:] + steps[:first]
            yield [tuple(oriented(fingers[index], vertex) for index, vertex in turn)]
        return
    trails, current = [], []
    for index, vertex in steps:
        if index < len(fingers):
            current.append(oriented(fingers[index], vertex))
        elif current:
            trails.append(tuple(current))
            current = []
    yield trails


def part_covers(fingers):
    """Least sets of trails that cover one connected part, at most PART_COVERS.

    Virtual edges join every odd vertex to a hub, and a circuit from the
    hub cut at those edges leaves one trail for each pair of odd vertices.
    """
    degree = {}
    for finger in fingers:
        for net in (finger.left, finger.right):
            degree[net] = degree.get(net, 0) + 1
    nets = sorted(degree)
    odd = [net for net in nets if degree[net] % 2]
    ends = [(f.left, f.right) for f in fingers] + [(HUB, net) for net in odd]
    labels = [(0, f.gate, f.width, f.length) for f in fingers] + [(1,)] * len(odd)

    covers, seen = [], set()
    for steps in itertools.islice(circuits(ends, labels, HUB if odd else nets[0]), PART_COVERS):
        for trails in cuts(steps, fingers, not odd):
            cover = tuple(sorted((canonical(trail) for trail in trails), key=order_key))
            key = tuple(order_key(trail) for trail in cover)
            if key in seen:
                continue
            seen.add(key)
            covers.append(cover)
            if len(covers) == PART_COVERS:
                return covers
    return covers


def arrangements(trails):
    """Orders and flips of a row's trails, one of each mirror pair, at most ARRANGEMENTS."""
    count = len(trails)
    reverse = [mirrored(trail) for trail in trails]

    def each():
        for order in itertools.permutations(range(count)):
            if count > 1 and order[0] > order[-1]:
                continue
            for flips in itertools.product((False, True), repeat=count):
                if count == 1 and flips[0]:
                    continue
                yield tuple(finger for index, flip in zip(order, flips)
                            for finger in (reverse[index] if flip else trails[index]))

    return list(itertools.islice(each(), ARRANGEMENTS))


def row_orders(fingers, keep=24):
    """Orders of a row with the fewest diffusion breaks, one of each mirror pair.

    The fewest breaks is one less than the count of trails, which is half
    the odd vertices of each connected part and at least one for each part.
    """
    if not fingers:
        return [()]
    ordered = sorted(fingers, key=edge_key)
    covers = [part_covers([ordered[index] for index in group]) for group in parts(ordered)]
    found = {}
    for choice in itertools.islice(itertools.product(*covers), ROW_COVERS):
        trails = [trail for cover in choice for trail in cover]
        for sequence in arrangements(trails):
            forward, backward = order_key(sequence), mirror_key(sequence)
            found.setdefault(min(forward, backward), (sequence, backward < forward))
    ranked = sorted(found, key=lambda key: (row_density(row_lanes(found[key][0])), key))
    kept = [found[key] for key in ranked[:keep]]
    return [mirrored(sequence) if flip else sequence for sequence, flip in kept]


def row_density(lanes):
    """The most channel nets of one row over any lane: gates, and diffusion nets
    contacted more than once or also driving a gate.

    Orders are kept least dense first, because a large row has more orders than
    the pairing takes, and the rest are never measured against the other row.
    """
    count, gates = {}, set()
    for lane in lanes:
        if lane.diffusion:
            count[lane.diffusion] = count.get(lane.diffusion, 0) + 1
        if lane.finger:
            gates.add(lane.finger.gate)
    levels = {}
    for net in set(count) | gates:
        if net in ("VDD", "VSS") or (net not in gates and count[net] < 2):
            continue
        where = [index for index, lane in enumerate(lanes)
                 if (lane.finger and lane.finger.gate == net) or lane.diffusion == net]
        levels[min(where)] = levels.get(min(where), 0) + 1
        levels[max(where) + 1] = levels.get(max(where) + 1, 0) - 1
    most = level = 0
    for lane in sorted(levels):
        level += levels[lane]
        most = max(most, level)
    return most


# --------------------------------------------------------------------------
# row pairs
# --------------------------------------------------------------------------

def shifts(upper, lower):
    """Even offsets of the lower row against the upper that keep the rows overlapping."""
    if not upper or not lower:
        return [0]
    return list(range(1 - lower, upper, 2))


def paired(top, bottom, shift):
    top_lanes = [Lane()] * max(-shift, 0) + list(top)
    bottom_lanes = [Lane()] * max(shift, 0) + list(bottom)
    width = max(len(top_lanes), len(bottom_lanes))
    return (top_lanes + [Lane()] * (width - len(top_lanes)),
            bottom_lanes + [Lane()] * (width - len(bottom_lanes)))


def split_columns(above, below, shift):
    """Columns whose PMOS and NMOS gates are different nets."""
    return sum(1 for index, gate in enumerate(above)
               if gate and 0 <= index - shift < len(below) and below[index - shift] not in ("", gate))


def row_terminals(lanes, contacted):
    """Per net of one row: lowest and highest terminal lane, diffusion terminals, gate lanes."""
    diffusion, gates = {}, {}
    for index, lane in enumerate(lanes):
        if lane.diffusion and contacted(lane.diffusion):
            diffusion.setdefault(lane.diffusion, []).append(index)
        if lane.finger:
            gates.setdefault(lane.finger.gate, []).append(index)
    found = {}
    for net in set(diffusion) | set(gates):
        every = diffusion.get(net, []) + gates.get(net, [])
        found[net] = (min(every), max(every), len(diffusion.get(net, [])), tuple(gates.get(net, [])))
    return found


def pair_density(upper, lower, shift, ports):
    """Channel density of two rows at a shift, from each row's terminal lanes."""
    top_offset, bottom_offset = max(-shift, 0), max(shift, 0)
    levels = {}
    for net in upper.keys() | lower.keys():
        top, bottom = upper.get(net), lower.get(net)
        if top and bottom:
            low = min(top[0] + top_offset, bottom[0] + bottom_offset)
            high = max(top[1] + top_offset, bottom[1] + bottom_offset)
            count = top[2] + bottom[2] + len(top[3]) + len(bottom[3])
            if count == 2 and not top[2] and not bottom[2] and top[3][0] + top_offset == bottom[3][0] + bottom_offset:
                count = 1
        else:
            row, offset = (top, top_offset) if top else (bottom, bottom_offset)
            low, high, count = row[0] + offset, row[1] + offset, row[2] + len(row[3])
        if count < 2 and net not in ports:
            continue
        levels[low] = levels.get(low, 0) + 1
        levels[high + 1] = levels.get(high + 1, 0) - 1
    most = level = 0
    for lane in sorted(levels):
        level += levels[lane]
        most = max(most, level)
    return most


def row_elements(lanes, contacted):
    """What each lane of a row brings into the channel: (net, is_gate), or None."""
    found = []
    for lane in lanes:
        if lane.finger:
            found.append((lane.finger.gate, True))
        elif lane.diffusion and contacted(lane.diffusion):
            found.append((lane.diffusion, False))
        else:
            found.append(None)
    return found


def column_tracks(upper, lower, shift):
    """Tracks that the columns alone need: where a top stub or gate faces a different bottom
    one, the top net's track lies above, two tracks above for two gate pads (a split column).
    A cycle can never route on one trunk a net, so it needs more than any window holds."""
    edges = {}
    for index, top in enumerate(upper):
        other = index - shift
        if top is None or not 0 <= other < len(lower) or lower[other] is None:
            continue
        bottom = lower[other]
        if bottom[0] != top[0]:
            gap = 2 if top[1] and bottom[1] else 1
            edges[(top[0], bottom[0])] = max(edges.get((top[0], bottom[0]), 0), gap)
    if not edges:
        return 1
    floor = {net: 0 for edge in edges for net in edge}
    for _ in range(len(floor)):
        changed = False
        for (high, low), gap in edges.items():
            if floor[high] < floor[low] + gap:
                floor[high] = floor[low] + gap
                changed = True
        if not changed:
            return max(floor.values()) + 1
    return math.inf


def placements(circuit, template, keep=24):
    """Pairs of PMOS and NMOS lanes: first those whose channel density and column chains
    fit the window's tracks, then the rest, each narrowest first, then least dense, then
    with fewest split columns.

    Each NMOS order is paired in mirror too, so that an inverter's PMOS and
    NMOS can share a gate column whichever end of its row each one lies at.
    """
    limits = {"pmos": template.pmos_finger_max, "nmos": template.nmos_finger_max}
    orders = {}
    for kind in ("pmos", "nmos"):
        fingers = [finger for device in circuit.devices if device.kind == kind
                   for finger in fold(device, limits[kind], template.longest_gate)]
        wrong = [f for f in fingers if OTHER_RAIL[kind] in (f.left, f.right)]
        if wrong:
            raise PlaceError(f"{circuit.name}: {wrong[0].device}: rail net in the wrong row "
                             f"({OTHER_RAIL[kind]} in the {kind} row)")
        orders[kind] = row_orders(fingers, PAIRED_ORDERS)
    if not orders["pmos"][0] and not orders["nmos"][0]:
        raise PlaceError(f"{circuit.name}: no devices to place")

    # rows
    tops = [row_lanes(order) for order in orders["pmos"]]
    bottoms, seen = [], set()
    for order in orders["nmos"]:
        for sequence in (order, mirrored(order)):
            if order_key(sequence) not in seen:
                seen.add(order_key(sequence))
                bottoms.append(row_lanes(sequence))

    # terminal lanes of each row, which do not depend on the shift
    ports = {port for port in circuit.ports if port not in ("VDD", "VSS")}
    gates = {lane.finger.gate for row in tops[:1] + bottoms[:1] for lane in row if lane.finger}
    count = {}
    for row in tops[:1] + bottoms[:1]:
        for lane in row:
            if lane.diffusion:
                count[lane.diffusion] = count.get(lane.diffusion, 0) + 1

    def contacted(net):
        return net not in ("VDD", "VSS") and (net in ports or net in gates or count[net] > 1)

    upper = [row_terminals(top, contacted) for top in tops]
    lower = [row_terminals(bottom, contacted) for bottom in bottoms]
    upper_gates = [[lane.finger.gate if lane.finger else "" for lane in top] for top in tops]
    lower_gates = [[lane.finger.gate if lane.finger else "" for lane in bottom] for bottom in bottoms]

    # every pair measured by channel density, at most PAIRS
    tracks = len(template.tracks)
    ranked, measured = [], 0
    for t, top in enumerate(tops):
        for b, bottom in enumerate(bottoms):
            for shift in shifts(len(top), len(bottom)):
                if measured >= PAIRS:
                    break
                measured += 1
                width = max(len(top) + max(-shift, 0), len(bottom) + max(shift, 0))
                dense = pair_density(upper[t], lower[b], shift, ports)
                split = split_columns(upper_gates[t], lower_gates[b], shift)
                ranked.append((dense > tracks, width, dense, split, t, b, shift))
    ranked.sort()

    # the best of them checked column by column, at most CHECKED
    upper_elements = [row_elements(top, contacted) for top in tops]
    lower_elements = [row_elements(bottom, contacted) for bottom in bottoms]
    fitting = []
    for entry in ranked[:CHECKED]:
        if len(fitting) >= keep:
            break
        dense, t, b, shift = entry[2], entry[4], entry[5], entry[6]
        if max(dense, column_tracks(upper_elements[t], lower_elements[b], shift)) <= tracks:
            fitting.append(entry)
    chosen = set(fitting)
    ordered = fitting + [entry for entry in ranked if entry not in chosen][:max(keep - len(fitting), 0)]
    return [paired(tops[t], bottoms[b], shift) for *_, t, b, shift in ordered[:keep]]
