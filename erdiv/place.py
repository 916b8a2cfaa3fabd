# ==========================================================================
# place.py   row placer: folding, Euler trails, column alignment
# ==========================================================================

import itertools
import math
from dataclasses import dataclass, field

from .devices import snap_down
from .errors import PlaceError

GRID          = 0.005
PART_COVERS   = 64        # trail covers built for one connected part
ROW_COVERS    = 64        # combinations of part covers in one row
ARRANGEMENTS  = 64        # orders and flips of one row cover's trails
PAIRED_ORDERS = 24        # orders of each row that placements pairs
PAIRS         = 20000     # row pairs whose channel density is measured
CHECKED       = 120       # best of them laid out in columns
OTHER_RAIL    = {"pmos": "VSS", "nmos": "VDD"}
HUB           = ""        # virtual vertex, joined to every odd vertex
PAD_PENALTY   = 0.001     # um of width a pad costs that leans on a through column
ROW_PENALTY   = 0.5   # um of width a pad costs off its net's row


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


# --------------------------------------------------------------------------
# columns: lane positions, gate pads and poly bridges
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Pad:
    net:  str
    lane: int
    x:    float         # contact centre
    y:    float
    rows: str           # rows whose gate it serves: both, pmos or nmos


@dataclass
class Placement:
    top:       list
    bottom:    list
    xs:        list
    contacted: dict     # (lane, row) -> diffusion net
    pads:      list
    bridges:   list     # (net, left lane, right lane)
    width:     float
    split:     int
    density:   int = 0
    extent:    float = 0.0
    extra:     dict = field(default_factory=dict)

    @property
    def lanes(self):
        return len(self.top)

    def rows(self):
        return (("pmos", self.top), ("nmos", self.bottom))


def gate_of(lane):
    return lane.finger.gate if lane.finger else ""


def length_of(*lanes):
    return max([lane.finger.length for lane in lanes if lane.finger], default=0.0)


def column_kind(top, bottom, index):
    upper, lower = gate_of(top[index]), gate_of(bottom[index])
    if upper and lower and upper != lower:
        return "split"
    if upper or lower:
        return "single"
    return "none"


def junction_options(template, top, bottom, index, contacted, extra=0.0):
    """Distances (left gate to diffusion, diffusion to right gate) at a diffusion lane,
    the narrow one first: a contact column, a break, or uncontacted diffusion between
    two gates at the poly pitch or widened to the contact pitch."""
    left = length_of(top[index - 1], bottom[index - 1]) if index > 0 else 0.0
    right = length_of(top[index + 1], bottom[index + 1]) if index + 1 < len(top) else 0.0
    present = [row[index].diffusion for row in (top, bottom)]
    if not any(present):
        return [(0.0, 0.0)]
    end = False
    for row in (top, bottom):
        if row[index].diffusion:
            for other in (index - 1, index + 1):
                if not (0 <= other < len(row)) or not row[other].finger:
                    end = True
    touched = any((index, side) in contacted for side in ("pmos", "nmos"))
    a = (template.contact_pitch(left) if left else template.break_half) + extra
    b = (template.contact_pitch(right) if right else template.break_half) + extra

    # a contact beside a finger narrower than its diffusion keeps Gat.d from that gate
    for side, row in (("pmos", top), ("nmos", bottom)):
        if (index, side) not in contacted:
            continue
        for other, is_left in ((index - 1, True), (index + 1, False)):
            if 0 <= other < len(row) and row[other].finger and row[other].finger.width < template.contact_row - 1e-9:
                need = round(template.contact_half + template.rules["Gat.d"] + row[other].finger.length / 2, 4)
                if is_left:
                    a = max(a, need + extra)
                else:
                    b = max(b, need + extra)
    if touched or end or not left or not right or extra:
        return [(a, b)]
    half = template.poly_pitch(left, right) / 2
    return [(half, half), (a, b)]


def near_heights(template, top, bottom, index, contacted):
    """Heights of the NMOS and PMOS diffusion beside a gate column: its fingers and its
    neighbours', and a contact's least diffusion on the lanes between."""
    found = []
    for side, row in (("nmos", bottom), ("pmos", top)):
        widths = [row[j].finger.width for j in (index - 2, index, index + 2)
                  if 0 <= j < len(row) and row[j].finger]
        if any((j, side) in contacted for j in (index - 1, index + 1)):
            widths.append(template.contact_row)
        found.append(max(widths, default=0.0))
    return found


def pad_rows_at(template, top, bottom, index, contacted):
    """Grid rows on which a gate contact of this column clears the diffusion beside it."""
    nmos, pmos = near_heights(template, top, bottom, index, contacted)
    low = template.nmos_low + nmos + template.pad_clear
    high = template.pmos_high - pmos - template.pad_clear
    return [y for y in template.rows if low - 1e-9 <= y <= high + 1e-9]


def lane_options(template, top, bottom, index, contacted, group, pad_row, preferred=None):
    """Choices at one gate column, each (net, pad, poly rectangles about the gate centre
    in the gap): a split column has a pad for each row's gate, a gate of a bridged group
    has its pad on the pad row or none, and a lone gate has one pad on the pad row, the
    lowest row, or the first row a second pad row above it."""
    r = template.rules
    kind = column_kind(top, bottom, index)
    if kind == "none":
        return [(None, None, ())]
    upper, lower = top[index].finger, bottom[index].finger
    half_pad = template.pad_half
    nmos_top = template.nmos_low + lower.width if lower else None
    pmos_bottom = template.pmos_high - upper.width if upper else None
    rows = pad_rows_at(template, top, bottom, index, contacted)

    if kind == "split":
        if not rows:
            return []
        low = rows[0]
        highs = [y for y in rows if y - low >= 2 * half_pad + r["Gat.b"] - 1e-9]
        if not highs:
            return []
        high = highs[0]
        lh, uh = lower.length / 2, upper.length / 2
        rects = ((-lh, nmos_top, lh, low), (-half_pad, low - half_pad, half_pad, low + half_pad),
                 (-uh, high, uh, pmos_bottom), (-half_pad, high - half_pad, half_pad, high + half_pad))
        return [("", (("nmos", 0.0, low), ("pmos", 0.0, high)), rects)]

    net = (upper or lower).gate
    half = max(f.length for f in (upper, lower) if f) / 2
    push = round(half_pad - half, 4)
    bridge = r["Gat.a"] / 2
    if group and preferred and net in preferred:
        pad_row = preferred[net]
    if group:
        candidates = [pad_row] if pad_row in rows else []
    else:
        candidates = []
        wanted = [preferred[net]] if preferred and net in preferred else []
        for y in (wanted + [pad_row] + rows[:1] + [y for y in rows if rows and y - rows[0] >= 2 * half_pad
                                                       + r["Gat.b"] - 1e-9][:1]):
            if y in rows and y not in candidates:
                candidates.append(y)

    def line(low, high):
        return (-half, low, half, high)

    found = []
    if group:
        low = nmos_top if lower else pad_row - bridge
        high = pmos_bottom if upper else pad_row + bridge
        found.append((net, None, (line(low, high),)))
    for y in candidates:
        for offset in (0.0, -push, push):
            pad = (offset - half_pad, y - half_pad, offset + half_pad, y + half_pad)
            low = nmos_top if lower else y - half_pad
            high = pmos_bottom if upper else y + half_pad
            if group:
                low, high = min(low, pad_row - bridge), max(high, pad_row + bridge)
            found.append((net, (("both", offset, y),), (line(low, high), pad)))
    return found


def clear(template, left, right, distance):
    """Whether two columns' poly in the gap keeps Gat.b at this distance."""
    limit = template.rules["Gat.b"] - 1e-6
    for a in left:
        for b in right:
            dx = max(b[0] + distance - a[2], a[0] - b[2] - distance, 0.0)
            dy = max(b[1] - a[3], a[1] - b[3], 0.0)
            if dx * dx + dy * dy < limit * limit:
                return False
    return True


def columns(template, top, bottom, contacted, pad_row=None, extra=None):
    """Lane positions with the least width that gives every gate a pad: a group of
    neighbouring gates of one net is bridged in poly on the pad row and takes one pad,
    a pad may be pushed to either side so that its edge meets its gate's edge or moved
    to a second row, and uncontacted diffusion stays at the poly pitch only where the
    poly beside it keeps Gat.b."""
    pad_row = pad_row if pad_row is not None else template.pad_rows[0]
    count = len(top)
    gates = list(range(1, count, 2))
    kinds = {g: column_kind(top, bottom, g) for g in gates}
    nets = {g: gate_of(top[g]) or gate_of(bottom[g]) for g in gates}

    def joined(a, b):
        return kinds.get(a) == "single" and kinds.get(b) == "single" and nets[a] == nets[b]

    grouped = {g: joined(g - 2, g) or joined(g, g + 2) for g in gates}

    # one pad row for each net with several lone pads, so that one straight wire joins them
    lone = {}
    for g in gates:
        if kinds[g] == "single" and not joined(g - 2, g):
            lone.setdefault(nets[g], []).append(g)
    preferred = {}
    spacing = template.rules["M1.a"] + template.rules["M1.b"]
    taken = []
    for net in sorted((n for n in lone if len(lone[n]) > 1), key=lambda n: (-len(lone[n]), n)):
        common = None
        for g in gates:
            if kinds[g] == "single" and nets[g] == net and not top[g].finger:
                rows_here = set(pad_rows_at(template, top, bottom, g, contacted))
                common = rows_here if common is None else common & rows_here
        for y in sorted(common or ()):
            if all(abs(y - other) >= spacing - 1e-9 for other in taken):
                preferred[net] = y
                taken.append(y)
                break
    choices = {g: lane_options(template, top, bottom, g, contacted, grouped[g], pad_row, preferred)
               for g in gates}
    if any(not choices[g] for g in gates):
        return None
    extra = extra or {}
    options = {d: junction_options(template, top, bottom, d, contacted, extra.get(d, 0.0))
               for d in range(0, count, 2)}

    # contact columns whose net must cross the gap: it has diffusion in both rows
    rows_of = {}
    for (d, side), net in contacted.items():
        if net not in ("VDD", "VSS"):
            rows_of.setdefault(net, set()).add(side)
    crossing = {}
    for (d, side), net in contacted.items():
        if net in rows_of and len(rows_of[net]) == 2:
            both = contacted.get((d, "pmos")) == contacted.get((d, "nmos"))
            crossing[d] = max(crossing.get(d, 0), 2 if both else 1)

    def penalty(g, pads):
        """Pads beside a crossing column that are not pushed away from it, and pads off
        their net's row."""
        cost = 0.0
        for rows, offset, y in pads or ():
            if nets[g] in preferred and not top[g].finger and abs(y - preferred[nets[g]]) > 1e-9:
                cost += ROW_PENALTY
            if offset <= 1e-9:
                cost += PAD_PENALTY * crossing.get(g - 1, 0)
            if offset >= -1e-9:
                cost += PAD_PENALTY * crossing.get(g + 1, 0)
        return cost

    # dynamic programme over gate columns: state (choice at the last column, pad placed)
    states = {(None, True): (0.0, ())}
    for g in gates:
        junction = options[g - 1]
        following = {}
        for (last, placed), (width, path) in states.items():
            same = joined(g - 2, g)
            for index, (net, pads, rects) in enumerate(choices[g]):
                if not same and not placed:
                    continue
                if same and placed and pads is not None:
                    continue
                for choice, (a, b) in enumerate(junction):
                    if not same and last is not None and \
                            not clear(template, choices[g - 2][last][2], rects, a + b):
                        continue
                    done = kinds[g] != "single" or pads is not None or (same and placed)
                    key = (index if rects else None, done)
                    total = width + a + b + penalty(g, pads)
                    if key not in following or total < following[key][0] - 1e-9:
                        following[key] = (total, path + ((g, choice, index),))
        states = following
        if not states:
            return None
    finals = [(width, path) for (last, placed), (width, path) in states.items() if placed]
    if not finals:
        return None
    width, path = min(finals, key=lambda item: item[0])

    # positions from the chosen junctions
    chosen = {g - 1: choice for g, choice, _ in path}
    xs = [0.0] * count
    for d in range(0, count, 2):
        a, b = options[d][chosen.get(d, 0)]
        if d > 0:
            xs[d] = round(xs[d - 1] + a, 4)
        if d + 1 < count:
            xs[d + 1] = round(xs[d] + b, 4)

    # pads and bridges
    pads, bridges = [], []
    for g, choice, index in path:
        net, chosen_pads, _ = choices[g][index]
        for rows, offset, y in chosen_pads or ():
            lane_net = gate_of(bottom[g]) if rows == "nmos" else gate_of(top[g]) if rows == "pmos" else net
            pads.append(Pad(lane_net, g, round(xs[g] + offset, 4), y, rows))
        if joined(g - 2, g):
            bridges.append((net, g - 2, g, preferred.get(net, pad_row)))
    return xs, pads, bridges, sum(1 for g in gates if kinds[g] == "split")


def shifted(xs, top, bottom, template):
    """Positions moved so that the first diffusion lies its edge from the cell side, and
    the cell's width in whole sites."""
    used = [i for i in range(len(xs)) if top[i].diffusion or bottom[i].diffusion
            or top[i].finger or bottom[i].finger]
    origin = template.edge - xs[used[0]]
    moved = [round(x + origin, 4) for x in xs]
    site = template.frame.site_width
    width = round(math.ceil((moved[used[-1]] + template.edge - 1e-6) / site) * site, 4)
    return moved, width


# --------------------------------------------------------------------------
# placements
# --------------------------------------------------------------------------

def contacted_lanes(top, bottom, ports):
    """Diffusion lanes that take contacts: rails, ports, gate nets and nets met twice."""
    gates = {lane.finger.gate for row in (top, bottom) for lane in row if lane.finger}
    count = {}
    for row in (top, bottom):
        for lane in row:
            if lane.diffusion:
                count[lane.diffusion] = count.get(lane.diffusion, 0) + 1
    found = {}
    for side, row in (("pmos", top), ("nmos", bottom)):
        for index, lane in enumerate(row):
            net = lane.diffusion
            if net and (net in ("VDD", "VSS") or net in ports or net in gates or count[net] > 1):
                found[(index, side)] = net
    return found


def placement(template, top, bottom, ports, density=0, extra=None):
    contacted = contacted_lanes(top, bottom, ports)
    found = columns(template, top, bottom, contacted, extra=extra)
    if found is None:
        return None
    xs, pads, bridges, split = found
    moved, width = shifted(xs, top, bottom, template)
    offset = moved[0] - xs[0]
    pads = [Pad(p.net, p.lane, round(p.x + offset, 4), p.y, p.rows) for p in pads]
    used = [i for i in range(len(top)) if top[i].diffusion or bottom[i].diffusion]
    return Placement(list(top), list(bottom), moved, contacted, pads, bridges, width, split, density,
                     moved[used[-1]], dict(extra or {}))


def stretched(template, found, ports, x, step):
    """The placement with the diffusion lane nearest to x moved away from its gates by a
    further step on each side, so that a routing column opens beside it."""
    lanes = [d for d in range(0, found.lanes, 2) if found.top[d].diffusion or found.bottom[d].diffusion]
    d = min(lanes, key=lambda lane: (abs(found.xs[lane] - x), lane))
    extra = dict(found.extra)
    extra[d] = round(extra.get(d, 0.0) + step, 4)
    return placement(template, found.top, found.bottom, ports, found.density, extra)


def placements(circuit, template, keep=24):
    """Row pairs, those without split columns first, then narrowest in whole sites,
    then by width and channel density.

    Pairs are first ranked by split columns, lane count and density, and the best
    CHECKED of them are laid out in columns. Each NMOS order is paired in mirror too, so that an
    inverter's PMOS and NMOS can share a gate column at either end of its row.
    """
    limits = {"pmos": template.pmos_finger_max, "nmos": template.nmos_finger_max}
    orders = {}
    for kind in ("pmos", "nmos"):
        fingers = [finger for device in circuit.devices if device.kind == kind
                   for finger in fold(device, limits[kind])]
        wrong = [f for f in fingers if OTHER_RAIL[kind] in (f.left, f.right)]
        if wrong:
            raise PlaceError(f"{circuit.name}: {wrong[0].device}: rail net in the wrong row "
                             f"({OTHER_RAIL[kind]} in the {kind} row)")
        orders[kind] = row_orders(fingers, PAIRED_ORDERS)
    if not orders["pmos"][0] and not orders["nmos"][0]:
        raise PlaceError(f"{circuit.name}: no devices to place")

    tops = [row_lanes(order) for order in orders["pmos"]]
    bottoms, seen = [], set()
    for order in orders["nmos"]:
        for sequence in (order, mirrored(order)):
            if order_key(sequence) not in seen:
                seen.add(order_key(sequence))
                bottoms.append(row_lanes(sequence))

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

    ranked, measured = [], 0
    for t, top in enumerate(tops):
        for b, bottom in enumerate(bottoms):
            for shift in shifts(len(top), len(bottom)):
                if measured >= PAIRS:
                    break
                measured += 1
                lanes = max(len(top) + max(-shift, 0), len(bottom) + max(shift, 0))
                split = split_columns(upper_gates[t], lower_gates[b], shift)
                dense = pair_density(upper[t], lower[b], shift, ports)
                ranked.append((split, lanes, dense, t, b, shift))
    ranked.sort()

    laid = []
    for split, _, dense, t, b, shift in ranked[:CHECKED]:
        top, bottom = paired(tops[t], bottoms[b], shift)
        found = placement(template, top, bottom, ports, dense)
        if found is not None:
            laid.append((found.width, found.extent, found.split, dense, t, b, shift,
                         found))
    if not laid:
        raise PlaceError(f"{circuit.name}: no row pair gives every gate a pad")
    laid.sort(key=lambda item: (item[2],) + item[:2] + item[3:7])
    return [item[-1] for item in laid[:keep]]


# --------------------------------------------------------------------------
# stages: groups of devices joined by signal diffusion, placed side by side
# --------------------------------------------------------------------------

STAGE_PAIRS = 2           # placements of each stage combined


def stages(circuit):
    """Devices grouped by the signal nets on their diffusion, in an order that keeps
    stages that share a net side by side."""
    root = {}

    def find(key):
        while root.setdefault(key, key) != key:
            key = root[key]
        return key

    for device in circuit.devices:
        find(device.name)
        for net in (device.drain, device.source):
            if net not in ("VDD", "VSS"):
                a, b = find(device.name), find("net:" + net)
                if a != b:
                    root[max(a, b)] = min(a, b)
    groups = {}
    for device in circuit.devices:
        groups.setdefault(find(device.name), []).append(device)
    found = sorted(groups.values(), key=lambda group: (-len(group), group[0].name))

    def nets(group):
        return {net for d in group for net in (d.drain, d.gate, d.source)} - {"VDD", "VSS"}

    ordered = [found.pop(0)]
    while found:
        last = nets(ordered[-1])
        following = max(found, key=lambda group: (len(nets(group) & last), len(group)))
        found.remove(following)
        ordered.append(following)
    return ordered


def staged(circuit, template, keep=4):
    """Placements of the stages side by side in the same two rows, a diffusion break
    between each two, laid out in columns as one cell."""
    from .netlist import Circuit
    ports = {port for port in circuit.ports if port not in ("VDD", "VSS")}
    groups = stages(circuit)
    if len(groups) < 2:
        return []
    options = []
    for index, group in enumerate(groups):
        part = Circuit(f"{circuit.name}_stage{index}", list(circuit.ports), list(group))
        try:
            options.append(placements(part, template, keep=STAGE_PAIRS))
        except PlaceError:
            return []
    found = []
    for choice in itertools.islice(itertools.product(*options), keep * 4):
        top, bottom = [], []
        for number, piece in enumerate(choice):
            if number:
                shared = all(not a.diffusion or not b.diffusion or a.diffusion == b.diffusion
                             for a, b in ((top[-1], piece.top[0]), (bottom[-1], piece.bottom[0])))
                if shared:
                    top[-1] = top[-1] if top[-1].diffusion else piece.top[0]
                    bottom[-1] = bottom[-1] if bottom[-1].diffusion else piece.bottom[0]
                    top += piece.top[1:]
                    bottom += piece.bottom[1:]
                    continue
                top.append(Lane())
                bottom.append(Lane())
            top += piece.top
            bottom += piece.bottom
        laid = placement(template, top, bottom, ports, max(p.density for p in choice))
        if laid is not None:
            found.append(laid)
    found.sort(key=lambda p: (p.width, p.split, p.extent))
    return found[:keep]
