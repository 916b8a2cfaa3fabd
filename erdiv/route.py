# ==========================================================================
# route.py   channel router between the PMOS and NMOS rows
# ==========================================================================

from dataclasses import dataclass, field

from .errors import RouteError

RAIL_OF = {"top": "VDD", "bottom": "VSS"}
SEARCH_LIMIT = 200000


@dataclass(frozen=True)
class Terminal:
    lane: int
    side: str           # top, bottom: diffusion; gate, gate_top, gate_bottom: poly


@dataclass
class Channel:
    """Terminals of every net that the channel must join."""
    lanes:     int
    nets:      dict = field(default_factory=dict)
    contacted: set = field(default_factory=set)
    rails:     list = field(default_factory=list)
    split:     list = field(default_factory=list)


@dataclass
class Route:
    tracks:   dict
    spans:    dict
    m2:       list
    needed:   int
    used:     int
    available: int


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


# --------------------------------------------------------------------------
# track assignment
# --------------------------------------------------------------------------

def density(spans):
    """Channel density: the most trunks over any one lane."""
    if not spans:
        return 0
    last = max(high for _, high in spans.values())
    return max(sum(1 for low, high in spans.values() if low <= lane <= high)
               for lane in range(last + 1))


def span_choices(net, terminals, ports, lanes):
    lanes_used = sorted({t.lane for t in terminals})
    low, high = lanes_used[0], lanes_used[-1]
    if net in ports and low == high:
        options = [(low - 1, high), (low, high + 1)]
        return [(a, b) for a, b in options if a >= 0 and b < lanes] or [(low, high)]
    return [(low, high)]


def stub_blocked(net, terminal, tracks, spans):
    """A diffusion stub crosses another net's trunk on its way to its own."""
    own = tracks[net]
    for other, track in tracks.items():
        if other == net:
            continue
        low, high = spans[other]
        if not low <= terminal.lane <= high:
            continue
        if terminal.side == "bottom" and track < own:
            return True
        if terminal.side == "top" and track > own:
            return True
    return False


def assign(channel, ports, available, minimum_split=2):
    """Every track assignment that keeps trunks apart and split gates legal, best first."""
    names = sorted(channel.nets, key=lambda n: (-(max(t.lane for t in channel.nets[n])
                                                 - min(t.lane for t in channel.nets[n])), n))
    choices = {n: span_choices(n, channel.nets[n], ports, channel.lanes) for n in names}
    split_pairs = [(lower, upper) for _, lower, upper in channel.split]
    solutions = []
    deepest = [0, names[0] if names else ""]
    visited = [0]

    def legal(net, track, span, tracks, spans):
        for other, other_track in tracks.items():
            if other_track == track:
                low, high = spans[other]
                if not (span[1] + 1 <= low or high + 1 <= span[0]):
                    return False
        for lower, upper in split_pairs:
            if net == lower and upper in tracks and tracks[upper] - track < minimum_split:
                return False
            if net == upper and lower in tracks and track - tracks[lower] < minimum_split:
                return False
        return True

    def search(depth, tracks, spans):
        visited[0] += 1
        if visited[0] > SEARCH_LIMIT:
            return
        if depth > deepest[0]:
            deepest[0] = depth
            deepest[1] = names[depth] if depth < len(names) else ""
        if depth == len(names):
            stubs = [(n, t) for n in names for t in channel.nets[n]
                     if t.side in ("top", "bottom") and stub_blocked(n, t, tracks, spans)]
            used = len(set(tracks.values()))
            solutions.append((len(stubs), max(tracks.values(), default=-1), sum(tracks.values()),
                              dict(tracks), dict(spans), stubs, used))
            return
        net = names[depth]
        for span in choices[net]:
            for track in range(available):
                if legal(net, track, span, tracks, spans):
                    tracks[net], spans[net] = track, span
                    search(depth + 1, tracks, spans)
                    del tracks[net], spans[net]

    search(0, {}, {})
    if visited[0] > SEARCH_LIMIT:
        raise RouteError(deepest[1], available, available,
                         f"track search gave up after {SEARCH_LIMIT} steps at net {deepest[1]}")
    spans = {n: choices[n][0] for n in names}
    needed = density(spans)
    if not solutions:
        raise RouteError(deepest[1] or "?", max(needed, available + 1), available)
    solutions.sort(key=lambda s: (s[0], s[1], s[2], sorted(s[3].items())))
    return [Route(s[3], s[4], s[5], needed, s[6], available) for s in solutions]


def report(name, route):
    return (f"{name}: tracks needed {route.needed} (channel density), used {route.used}, "
            f"available {route.available}, Metal2 crossings {len(route.m2)}")
