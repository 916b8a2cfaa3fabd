# ==========================================================================
# route.py   channel router between the PMOS and NMOS rows
# ==========================================================================

from dataclasses import dataclass, field, replace

from .errors import RouteError

RAIL_OF       = {"top": "VDD", "bottom": "VSS"}
SEARCH_LIMIT  = 20000          # search steps for one channel
SOLUTIONS     = 48             # assignments found for one channel, before the best are drawn
FIRST_FOUND   = 6              # after this many, a search whose assignments all have crowded
MORE_STEPS    = 5000           # Metal2 crossings goes on for this many more steps
DOGLEGS       = 3              # trunks split to break constraint cycles
DOGLEG_TRIALS = 8              # splits tried for each dogleg
HARD_SHARE    = 10             # the search without crossings gets this fraction of the steps


@dataclass(frozen=True)
class Terminal:
    lane: int
    side: str           # top, bottom: diffusion; gate, gate_top, gate_bottom: poly


@dataclass
class Channel:
    """Terminals of every trunk that the channel must join."""
    lanes:     int
    nets:      dict = field(default_factory=dict)
    contacted: set = field(default_factory=set)
    rails:     list = field(default_factory=list)
    split:     list = field(default_factory=list)
    owner:     dict = field(default_factory=dict)
    jogs:      list = field(default_factory=list)

    def net_of(self, trunk):
        return self.owner.get(trunk, trunk)


@dataclass
class Route:
    tracks:    dict
    spans:     dict
    m2:        list
    needed:    int
    used:      int
    available: int
    channel:   Channel = None
    steps:     int = 0
    density:   int = 0

    @property
    def jogs(self):
        return self.channel.jogs if self.channel else []


# --------------------------------------------------------------------------
# terminals
# --------------------------------------------------------------------------

def channel_terminals(top, bottom, ports):
    """Nets and their terminals from the two rows' lanes."""
    lanes = len(top)
    count = {}
    gates = set()
    for row in (top, bottom):
        for lane in row:
            if lane.diffusion:
                count[lane.diffusion] = count.get(lane.diffusion, 0) + 1
            if lane.finger:
                gates.add(lane.finger.gate)
    channel = Channel(lanes)

    def add(net, terminal):
        channel.nets.setdefault(net, []).append(terminal)

    for index in range(lanes):
        for side, row in (("top", top), ("bottom", bottom)):
            net = row[index].diffusion
            if not net:
                continue
            if net in RAIL_OF.values():
                if net != RAIL_OF[side]:
                    raise RouteError(net, 0, 0, f"net {net}: rail net in the wrong row")
                channel.rails.append((index, side, net))
                channel.contacted.add((index, side))
                continue
            if net in ports or net in gates or count[net] > 1:
                channel.contacted.add((index, side))
                add(net, Terminal(index, side))
        upper = top[index].finger.gate if top[index].finger else ""
        lower = bottom[index].finger.gate if bottom[index].finger else ""
        if upper and lower and upper != lower:
            add(lower, Terminal(index, "gate_bottom"))
            add(upper, Terminal(index, "gate_top"))
            channel.split.append((index, lower, upper))
        elif upper or lower:
            add(upper or lower, Terminal(index, "gate"))
    for net in list(channel.nets):
        if len(channel.nets[net]) < 2 and net not in ports:
            del channel.nets[net]
    return channel


def base_span(terminals):
    lanes = [t.lane for t in terminals]
    return min(lanes), max(lanes)


def density(spans):
    """Channel density: the most trunks over any one lane."""
    if not spans:
        return 0
    last = max(high for _, high in spans.values())
    return max(sum(1 for low, high in spans.values() if low <= lane <= high)
               for lane in range(last + 1))


def span_choices(net, terminals, ports, lanes):
    low, high = base_span(terminals)
    if net in ports and low == high:
        options = [(low - 1, high), (low, high + 1)]
        return [(a, b) for a, b in options if a >= 0 and b < lanes] or [(low, high)]
    return [(low, high)]


# --------------------------------------------------------------------------
# vertical constraints
# --------------------------------------------------------------------------

def apart(span, other):
    """Two trunk spans on one track keep at least a lane between them."""
    return span[1] + 1 <= other[0] or other[1] + 1 <= span[0]


class Constraints:
    """Which trunk must lie above which, with each trunk's stub lanes looked up once.

    Stubs must clear every trunk that passes their lane; with column set, only stubs
    that face each other in one lane are counted, which no Metal2 crossing can mend.
    """

    def __init__(self, channel, column):
        self.column = column
        self.net = {n: channel.net_of(n) for n in channel.nets}
        self.tops = {n: sorted({t.lane for t in ts if t.side == "top"}) for n, ts in channel.nets.items()}
        self.bottoms = {n: sorted({t.lane for t in ts if t.side == "bottom"})
                        for n, ts in channel.nets.items()}
        self.faces = {}
        self.known = {}
        if column:
            for a in channel.nets:
                for b in channel.nets:
                    if a != b and self.net[a] != self.net[b] and set(self.tops[a]) & set(self.bottoms[b]):
                        self.faces[(a, b)] = True

    def above(self, upper, lower, upper_span, lower_span):
        if self.column:
            return (upper, lower) in self.faces
        key = (upper, lower, upper_span, lower_span)
        found = self.known.get(key)
        if found is None:
            found = self.net[upper] != self.net[lower] and (
                any(lower_span[0] <= lane <= lower_span[1] for lane in self.tops[upper])
                or any(upper_span[0] <= lane <= upper_span[1] for lane in self.bottoms[lower]))
            self.known[key] = found
        return found


def split_pairs(channel, minimum_split):
    """Trunks of the lower and upper gate at each split column, with the gap they keep."""
    pairs = []
    for lane, _, _ in channel.split:
        lower = [n for n, ts in channel.nets.items() if Terminal(lane, "gate_bottom") in ts]
        upper = [n for n, ts in channel.nets.items() if Terminal(lane, "gate_top") in ts]
        if lower and upper:
            pairs.append((lower[0], upper[0], minimum_split))
    return pairs


def constraint_graph(channel, spans, minimum_split=2, column=False):
    """Edges (upper, lower, gap) between trunks: stubs that must not cross, and split gates."""
    names = sorted(channel.nets)
    rule = Constraints(channel, column)
    edges = {}
    for a in names:
        for b in names:
            if a != b and rule.above(a, b, spans[a], spans[b]):
                edges[(a, b)] = 1
    for lower, upper, gap in split_pairs(channel, minimum_split):
        edges[(upper, lower)] = max(edges.get((upper, lower), 0), gap)
    return edges


def heights(names, edges):
    """Tracks each trunk needs below it (floor) and above it (ceiling) in an acyclic graph."""
    floor = {n: 0 for n in names}
    ceiling = {n: 0 for n in names}
    for _ in range(len(names)):
        for (upper, lower), gap in sorted(edges.items()):
            floor[upper] = max(floor[upper], floor[lower] + gap)
            ceiling[lower] = max(ceiling[lower], ceiling[upper] + gap)
    return floor, ceiling


def dogleg(channel, trunk, lane):
    """Split a trunk at a lane into a left and a right trunk joined by a jog."""
    terminals = channel.nets[trunk]
    left = [t for t in terminals if t.lane < lane]
    right = [t for t in terminals if t.lane > lane]
    net = channel.net_of(trunk)
    count = sum(1 for n in channel.nets if channel.net_of(n) == net)
    left_name, right_name = f"{trunk}", f"{net}~{count}"
    nets = dict(channel.nets)
    nets[left_name] = left
    nets[right_name] = right
    owner = dict(channel.owner)
    owner[right_name] = net
    return replace(channel, nets=nets, owner=owner,
                   jogs=channel.jogs + [(net, lane, left_name, right_name)])


def jog_spans(channel):
    """Spans of every trunk, stretched to the lanes of its jogs."""
    spans = {n: base_span(ts) for n, ts in channel.nets.items()}
    for _, lane, left, right in channel.jogs:
        spans[left] = (min(spans[left][0], lane), max(spans[left][1], lane))
        spans[right] = (min(spans[right][0], lane), max(spans[right][1], lane))
    return spans


def cyclic_trunks(names, edges):
    """Trunks that lie on a cycle of the constraint graph."""
    below = {n: [b for (a, b) in edges if a == n] for n in names}
    found = set()
    for start in names:
        seen, stack = set(), list(below[start])
        while stack:
            n = stack.pop()
            if n == start:
                found.add(start)
                break
            if n not in seen:
                seen.add(n)
                stack.extend(below[n])
    return found


def dogleg_options(channel, trunks):
    """Lanes between two terminals of each trunk, at which it may be split."""
    options = []
    for trunk in sorted(trunks):
        lanes = sorted({t.lane for t in channel.nets[trunk]})
        for a, b in zip(lanes, lanes[1:]):
            if b - a >= 2:
                options.append((trunk, (a + b) // 2))
    return options


def break_cycles(channel, minimum_split=2, limit=DOGLEGS, column=False):
    """Dogleg trunks on constraint cycles until the graph is acyclic, within a count."""
    while True:
        edges = constraint_graph(channel, jog_spans(channel), minimum_split, column)
        cyclic = cyclic_trunks(sorted(channel.nets), edges)
        if not cyclic:
            return channel
        if len(channel.jogs) >= limit:
            return None
        best = None
        for trunk, lane in dogleg_options(channel, cyclic)[:DOGLEG_TRIALS]:
            trial = dogleg(channel, trunk, lane)
            left = cyclic_trunks(sorted(trial.nets),
                                 constraint_graph(trial, jog_spans(trial), minimum_split, column))
            if best is None or len(left) < best[0]:
                best = (len(left), trial)
        if best is None or best[0] >= len(cyclic):
            return None
        channel = best[1]


# --------------------------------------------------------------------------
# track assignment
# --------------------------------------------------------------------------

def stub_blocked(net, terminal, tracks, spans, channel=None):
    """A diffusion stub crosses another net's trunk on its way to its own."""
    own = tracks[net]
    for other, track in tracks.items():
        if other == net or (channel and channel.net_of(other) == channel.net_of(net)):
            continue
        low, high = spans[other]
        if not low <= terminal.lane <= high:
            continue
        if terminal.side == "bottom" and track < own:
            return True
        if terminal.side == "top" and track > own:
            return True
    return False


def search_order(names, edges, spans):
    """Trunks bottom-up in the constraint graph, left edge first within a level."""
    floor, _ = heights(names, edges)
    return sorted(names, key=lambda n: (floor[n], spans[n][0], -(spans[n][1] - spans[n][0]), n))


def search(channel, ports, available, minimum_split, hard, limit, pins_high=False):
    """Bounded depth-first track assignment. Hard keeps every stub clear of other trunks;
    otherwise only facing stubs are kept apart, and a stub that crosses a trunk is counted
    as a Metal2 crossing."""
    spans0 = jog_spans(channel)
    names = sorted(channel.nets)
    edges = constraint_graph(channel, spans0, minimum_split, column=not hard)
    order = search_order(names, edges, spans0)
    _, ceiling = heights(names, edges)
    choices = {}
    for n in names:
        fixed = any(jog_trunk == n for _, _, a, b in channel.jogs for jog_trunk in (a, b))
        choices[n] = [spans0[n]] if fixed else span_choices(channel.net_of(n), channel.nets[n],
                                                            ports, channel.lanes)
    pairs = split_pairs(channel, minimum_split)
    rule = Constraints(channel, not hard)

    # with pins_high, a pin of one lane is tried from the top track down, away from Metal2
    # crossings that rise from the NMOS row and would block its Via1 sites
    tracks_order = {}
    for n in names:
        tracks = list(range(available - ceiling[n]))
        single = n in ports and base_span(channel.nets[n])[0] == base_span(channel.nets[n])[1]
        tracks_order[n] = tracks[::-1] if single and pins_high else tracks
    solutions = []
    deepest = [0, order[0] if order else ""]
    steps = [0]
    found_at = [0]
    clear = [False]

    def legal_tracks(net, span, tracks, spans):
        """Tracks left to a trunk on a span, given the trunks already placed."""
        low, high, taken = 0, available - 1, set()
        for other, other_track in tracks.items():
            if rule.net[other] != rule.net[net] and not apart(span, spans[other]):
                taken.add(other_track)
            if rule.above(net, other, span, spans[other]):
                low = max(low, other_track + 1)
            if rule.above(other, net, spans[other], span):
                high = min(high, other_track - 1)
        for lower, upper, gap in pairs:
            if net == lower and upper in tracks:
                high = min(high, tracks[upper] - gap)
            if net == upper and lower in tracks:
                low = max(low, tracks[lower] + gap)
        return [track for track in tracks_order[net] if low <= track <= high and track not in taken]

    def visit(depth, tracks, spans):
        steps[0] += 1
        if steps[0] > limit or len(solutions) >= SOLUTIONS:
            return
        if len(solutions) >= FIRST_FOUND and (clear[0] or steps[0] > found_at[0] + MORE_STEPS):
            return
        if depth > deepest[0]:
            deepest[0] = depth
            deepest[1] = order[depth] if depth < len(order) else ""
        if depth == len(order):
            stubs = [(n, t) for n in order for t in channel.nets[n]
                     if t.side in ("top", "bottom") and stub_blocked(n, t, tracks, spans, channel)]
            used = len(set(tracks.values()))
            if len(solutions) + 1 == FIRST_FOUND:
                found_at[0] = steps[0]
            clear[0] = clear[0] or not crowded(stubs)
            solutions.append((len(stubs), max(tracks.values(), default=-1), sum(tracks.values()),
                              dict(tracks), dict(spans), stubs, used))
            return
        net = order[depth]
        for span in choices[net]:
            for track in legal_tracks(net, span, tracks, spans):
                tracks[net], spans[net] = track, span
                visit(depth + 1, tracks, spans)
                del tracks[net], spans[net]

    visit(0, {}, {})
    return solutions, channel.net_of(deepest[1]), steps[0]


def crowded(stubs):
    """Metal2 crossings from one row two lanes apart. Their landing vias lie on the
    0.48 um Metal2 columns, off the 0.34 um lanes, and the Metal1 that bridges them
    rarely clears the neighbour's, so such assignments are drawn last."""
    lanes = {}
    for _, terminal in stubs:
        lanes.setdefault(terminal.side, set()).add(terminal.lane)
    return sum(1 for side in lanes.values() for lane in side if lane + 2 in side)


def lower_bound(channel, minimum_split, column):
    """Tracks the constraint graph needs at least: its longest path, or None with a cycle."""
    names = list(channel.nets)
    edges = constraint_graph(channel, jog_spans(channel), minimum_split, column)
    if cyclic_trunks(sorted(names), edges):
        return None
    floor, _ = heights(names, edges)
    return max(floor.values(), default=-1) + 1


def assign(channel, ports, available, minimum_split=2, limit=SEARCH_LIMIT, pins_high=False):
    """Track assignments, best first: stubs clear of other trunks where the constraint
    graph allows (with doglegs on its cycles), else Metal2 crossings."""
    dense = density({n: base_span(ts) for n, ts in channel.nets.items()})
    solutions, steps, deepest, needed = [], 0, "", dense
    routed = break_cycles(channel, minimum_split)
    if routed is not None:
        solutions, deepest, steps = search(routed, ports, available, minimum_split, True,
                                            limit // HARD_SHARE, pins_high)
        needed = max(dense, lower_bound(routed, minimum_split, False))
    gave_up = False
    if not solutions:
        routed = break_cycles(channel, minimum_split, column=True) or channel
        solutions, deepest_soft, more = search(routed, ports, available, minimum_split, False, limit,
                                              pins_high)
        steps += more
        gave_up = more > limit
        deepest = deepest or deepest_soft
        bound = lower_bound(routed, minimum_split, True)
        needed = max(dense, bound) if bound is not None else available + 1
    if not solutions:
        name = deepest or next(iter(sorted(channel.nets)), "?")
        if gave_up:
            raise RouteError(name, max(needed, available), available,
                             f"net {name}: track search gave up after {limit} steps "
                             f"(channel density {dense}, {available} tracks available)")
        if dense > available:
            raise RouteError(name, dense, available)
        raise RouteError(name, max(needed, available + 1), available,
                         f"net {name}: no track assignment keeps split gates and facing stubs apart "
                         f"in {available} tracks (channel density {dense})")
    solutions.sort(key=lambda s: (crowded(s[5]), s[0], s[1], s[2], sorted(s[3].items())))
    return [Route(s[3], s[4], s[5], needed, s[6], available, routed, steps, dense) for s in solutions]


def respan(route, trunk, span):
    """The route with one trunk moved to another span on its track, with its Metal2
    crossings counted again, or None where the span meets another trunk on the track."""
    channel = route.channel
    track = route.tracks[trunk]
    for other, other_track in route.tracks.items():
        if other_track == track and channel.net_of(other) != channel.net_of(trunk) \
                and not apart(span, route.spans[other]):
            return None
    spans = dict(route.spans)
    spans[trunk] = span
    m2 = [(n, t) for n in sorted(channel.nets) for t in channel.nets[n]
          if t.side in ("top", "bottom") and stub_blocked(n, t, route.tracks, spans, channel)]
    return replace(route, spans=spans, m2=m2)


def respan_chain(route, trunk, span, ports, depth=8):
    """respan, moving pins of one lane that stand in the way to their other side first,
    at most depth of them."""
    moved = respan(route, trunk, span)
    if moved is not None or depth == 0:
        return moved
    channel = route.channel
    track = route.tracks[trunk]
    blocking = [other for other, other_track in route.tracks.items()
                if other_track == track and channel.net_of(other) != channel.net_of(trunk)
                and not apart(span, route.spans[other])]
    if len(blocking) != 1:
        return None
    other = blocking[0]
    choices = [s for s in span_choices(channel.net_of(other), channel.nets[other], ports, channel.lanes)
               if s != route.spans[other]]
    for choice in choices:
        cleared = respan_chain(route, other, choice, ports, depth - 1)
        if cleared is not None:
            moved = respan(cleared, trunk, span)
            if moved is not None:
                return moved
    return None


def report(name, route, template=None, width=None):
    """One line of the track report."""
    head = f"{name}:"
    if template is not None:
        head += (f" window {template.window} um, finger limit NMOS {template.nmos_finger_max:.2f} um"
                 f" PMOS {template.pmos_finger_max:.2f} um,")
    line = (f"{head} tracks needed {route.needed}, channel density {route.density}, used {route.used}, "
            f"available {route.available}, Metal2 crossings {len(route.m2)}, doglegs {len(route.jogs)}")
    if width is not None:
        line += f", width {width:.2f} um"
    return line
