# ==========================================================================
# cell.py   cell assembly: frame, rows, channel and pins
# ==========================================================================

import math
from dataclasses import dataclass, field
from pathlib import Path

from . import devices as dev
from .devices import span, snap
from .errors import PlaceError, RouteError
from .kit import read_layers
from .netlist import read_spice
from .place import placements
from .route import assign, channel_terminals, respan_chain, span_choices

DRAWN = {
    "Activ": "Activ.drawing", "GatPoly": "GatPoly.drawing", "Cont": "Cont.drawing",
    "Metal1": "Metal1.drawing", "Via1": "Via1.drawing", "Metal2": "Metal2.drawing",
    "pSD": "pSD.drawing", "NWell": "NWell.drawing",
    "Metal1.pin": "Metal1.pin", "Metal1.text": "Metal1.text",
    "prBoundary": "prBoundary.boundary",
}
SPACING = {"Metal1": "M1.b", "Metal2": "M2.b", "Via1": "V1.b", "GatPoly": "Gat.b", "Cont": "Cnt.b"}


@dataclass
class Layout:
    name:      str
    width:     float
    height:    float
    shapes:    list
    labels:    list
    route:     object
    lanes:     int
    top:       list
    bottom:    list
    template:  object = None
    channel:   object = None
    blocked:   list = field(default_factory=list)
    candidates: int = 0


# --------------------------------------------------------------------------
# rows
# --------------------------------------------------------------------------

def row_shapes(template, lanes, side, xs, contacted):
    shapes = []
    count = len(lanes)
    for index, lane in enumerate(lanes):
        x = xs[index]
        if lane.finger:
            half_gate = lane.finger.length / 2
            left = xs[index - 1] if index > 0 and lanes[index - 1].diffusion else x - half_gate
            right = xs[index + 1] if index + 1 < count and lanes[index + 1].diffusion else x + half_gate
            shapes.append(dev.gate_activ(template, side, left, right, lane.finger.width))
        elif lane.diffusion and (index, side) in contacted:
            widths = [lanes[j].finger.width for j in (index - 1, index + 1)
                      if 0 <= j < count and lanes[j].finger]
            shapes += dev.contacted_diffusion(template, side, x, max(widths), lane.diffusion)
    return shapes


def column_of(shapes, x, layer="Metal1"):
    return [s for s in shapes if s.layer == layer and abs((s.x0 + s.x1) / 2 - x) < 1e-6]


# --------------------------------------------------------------------------
# channel
# --------------------------------------------------------------------------

def column_x(frame, x):
    """Centreline of the block's Metal2 column nearest to x."""
    return round(frame.m2_offset + round((x - frame.m2_offset) / frame.m2_pitch) * frame.m2_pitch, 4)


def landing_via(template, x, X, yc, net):
    """Via1 on a contact column at the Metal2 column X, bridged in Metal1 from the lane at x."""
    r = template.rules
    half = r["M1.a"] / 2
    via = dev.via1(template, X, yc, net, along="x")
    pad = via[1]
    column = (x - half, x + half)
    overlap = max(0.0, min(column[1], pad.x1) - max(column[0], pad.x0))
    contact_metal = 2 * half * (r["Cnt.a"] + 2 * r["M1.c1"])
    area = (pad.x1 - pad.x0) * (pad.y1 - pad.y0) + contact_metal - overlap * (pad.y1 - pad.y0)
    if area < r["M1.d"]:
        via = dev.via1(template, X, yc, net, along="x", landing=True)
    shapes = list(via)
    if abs(X - x) > 1e-6:
        shapes.append(span("Metal1", x, yc - half, X, yc + half, net))
    return shapes


def channel_shapes(template, channel, route, xs, rows, columns):
    r = template.rules
    tracks = template.tracks
    half = r["M1.a"] / 2
    shapes = []
    m2 = {(trunk, t.lane, t.side) for trunk, t in route.m2}
    reach = {trunk: [xs[low] - half, xs[high] + half] for trunk, (low, high) in route.spans.items()}

    def stretch(trunk, X):
        reach[trunk][0] = min(reach[trunk][0], X - half)
        reach[trunk][1] = max(reach[trunk][1], X + half)

    # terminals: diffusion stubs, Metal2 crossings and gate pads
    for trunk, terminals in channel.nets.items():
        net = channel.net_of(trunk)
        y = tracks[route.tracks[trunk]]
        for terminal in terminals:
            x = xs[terminal.lane]
            if terminal.side in ("top", "bottom"):
                column = column_of(rows[terminal.side], x)
                contacts = [s for s in rows[terminal.side] if s.layer == "Cont"
                            and abs((s.x0 + s.x1) / 2 - x) < 1e-6]
                edge = column[0].y1 if terminal.side == "bottom" else column[0].y0
                if (trunk, terminal.lane, terminal.side) in m2:
                    nearest = max(contacts, key=lambda c: c.y1) if terminal.side == "bottom" \
                        else min(contacts, key=lambda c: c.y0)
                    yc = (nearest.y0 + nearest.y1) / 2
                    X = columns[terminal.lane]
                    shapes += landing_via(template, x, X, yc, net)
                    shapes += dev.via1(template, X, y, net, along="x")
                    shapes.append(span("Metal2", X - r["M2.a"] / 2, yc, X + r["M2.a"] / 2, y, net))
                    stretch(trunk, X)
                else:
                    shapes.append(span("Metal1", x - half, edge, x + half, y, net))
            else:
                shapes += dev.gate_contact(template, x, y, net)

    # doglegs: two trunks of one net joined in Metal2
    for net, lane, left, right in channel.jogs:
        low, high = tracks[route.tracks[left]], tracks[route.tracks[right]]
        if abs(low - high) < 1e-6:
            continue
        X = columns[lane]
        shapes += dev.via1(template, X, low, net, along="x") + dev.via1(template, X, high, net, along="x")
        shapes.append(span("Metal2", X - r["M2.a"] / 2, low, X + r["M2.a"] / 2, high, net))
        stretch(left, X)
        stretch(right, X)

    # trunks
    for trunk, (x0, x1) in reach.items():
        y = tracks[route.tracks[trunk]]
        shapes.append(span("Metal1", x0, y - half, x1, y + half, channel.net_of(trunk)))
    return shapes, reach


def gate_shapes(template, top, bottom, xs, channel, route):
    r = template.rules
    tracks = template.tracks
    shapes = []
    pads = {}
    for trunk, terminals in channel.nets.items():
        for terminal in terminals:
            if terminal.side.startswith("gate"):
                pads[(terminal.lane, terminal.side)] = tracks[route.tracks[trunk]]
    for index in range(len(xs)):
        upper, lower = top[index].finger, bottom[index].finger
        if not upper and not lower:
            continue
        x = xs[index]
        if upper and lower and upper.gate != lower.gate:
            y_low = dev.row_band(template, "bottom", lower.width)[0] - r["Gat.c"]
            half = lower.length / 2
            shapes.append(span("GatPoly", x - half, y_low, x + half, pads[(index, "gate_bottom")], lower.gate))
            y_high = dev.row_band(template, "top", upper.width)[1] + r["Gat.c"]
            half = upper.length / 2
            shapes.append(span("GatPoly", x - half, pads[(index, "gate_top")], x + half, y_high, upper.gate))
            continue
        if upper and lower and abs(upper.length - lower.length) > 1e-9:
            raise RouteError(upper.gate, 0, 0, f"net {upper.gate}: one poly line for two gate lengths")
        half = (upper or lower).length / 2
        pad = pads.get((index, "gate"))
        ys = [pad] if pad is not None else []
        if lower:
            ys += [dev.row_band(template, "bottom", lower.width)[0] - r["Gat.c"],
                   dev.row_band(template, "bottom", lower.width)[1] + r["Gat.c"]]
        if upper:
            ys += [dev.row_band(template, "top", upper.width)[0] - r["Gat.c"],
                   dev.row_band(template, "top", upper.width)[1] + r["Gat.c"]]
        net = (upper or lower).gate
        shapes.append(span("GatPoly", x - half, min(ys), x + half, max(ys), net))
    return shapes


def rail_shapes(template, rails, rows, xs):
    frame = template.frame
    half = template.rules["M1.a"] / 2
    shapes = []
    for index, side, net in rails:
        x = xs[index]
        column = column_of(rows[side], x)[0]
        if side == "bottom":
            shapes.append(span("Metal1", x - half, frame.vss_rail.centre, x + half, column.y1, net))
        else:
            shapes.append(span("Metal1", x - half, column.y0, x + half, frame.vdd_rail.centre, net))
    return shapes


def frame_shapes(template, width):
    frame = template.frame
    shapes = [
        span("Metal1", 0, frame.vss_rail.low, width, frame.vss_rail.high, "VSS"),
        span("Metal1", 0, frame.vdd_rail.low, width, frame.vdd_rail.high, "VDD"),
        span("Metal1.pin", 0, frame.vss_rail.low, width, frame.vss_rail.high, "VSS"),
        span("Metal1.pin", 0, frame.vdd_rail.low, width, frame.vdd_rail.high, "VDD"),
        span("NWell", -frame.nwell_overhang, frame.nwell.low, width + frame.nwell_overhang, frame.nwell.high),
        span("prBoundary", 0, 0, width, frame.height),
    ]
    shapes += dev.tie_row(template, width, frame.tie_vss, "VSS", implant=True)
    shapes += dev.tie_row(template, width, frame.tie_vdd, "VDD", implant=False)
    return shapes


# --------------------------------------------------------------------------
# own spacing check of the router's output
# --------------------------------------------------------------------------

def clashes(template, shapes):
    """Pairs of shapes on one layer closer than the layer's spacing rule."""
    found = []
    by_layer = {}
    for shape in shapes:
        if shape.layer in SPACING:
            by_layer.setdefault(shape.layer, []).append(shape)
    for layer, items in by_layer.items():
        limit = template.rules[SPACING[layer]] - 1e-6
        for a, b in _near_pairs(items, limit):
            if a.touches(b):
                if a.net and b.net and a.net != b.net:
                    found.append((layer, a, b, 0.0))
                continue
            gap = a.spaced(b)
            if gap < limit:
                found.append((layer, a, b, gap))
    return found


def _near_pairs(items, limit):
    """Pairs whose x ranges come within the limit, by a sweep over sorted left edges."""
    ordered = sorted(items, key=lambda rect: rect.x0)
    for i, first in enumerate(ordered):
        for second in ordered[i + 1:]:
            if second.x0 > first.x1 + limit:
                break
            yield first, second


# --------------------------------------------------------------------------
# assembly
# --------------------------------------------------------------------------

def lane_xs(template, lanes, origin):
    return [round(origin + index * template.lane_pitch, 4) for index in range(lanes)]


def lane_origin(template):
    """First lane and the margin past the last: half Act.b to a neighbour's Activ, and pSD.c
    inside the pSD that runs past the cell side."""
    r = template.rules
    side = max(r["Act.b"] / 2, r["pSD.c"] - template.frame.psd_overhang)
    edge = r["Cnt.a"] / 2 + r["Cnt.c"] + side
    return snap(max(edge, r["M1.b"] / 2 + r["M1.a"] / 2)), edge


def cell_width(template, lanes):
    origin, edge = lane_origin(template)
    last = origin + (lanes - 1) * template.lane_pitch
    site = template.frame.site_width
    return round(math.ceil((last + edge - 1e-6) / site) * site, 4)


def metal2_lanes(route):
    """Lanes that carry Metal2: crossing stubs and doglegs."""
    return sorted({terminal.lane for _, terminal in route.m2} | {lane for _, lane, _, _ in route.jogs})


def place_origins(template, lowest, slack, lanes):
    """Lane origins within the slack, those that bring Metal2 lanes nearest their columns first."""
    frame = template.frame
    steps = int(round(slack / frame.grid))
    scored = []
    for step in range(steps + 1):
        origin = round(lowest + step * frame.grid, 4)
        offsets = [abs(column_x(frame, x) - x)
                   for x in (origin + lane * template.lane_pitch for lane in lanes)]
        scored.append((round(sum(offsets), 4), abs(step - steps / 2), origin))
    return [origin for _, _, origin in sorted(scored)]


# --------------------------------------------------------------------------
# pin access
# --------------------------------------------------------------------------

def connected(shapes, seed):
    """Shapes joined to the seed through touching shapes of the list."""
    found, frontier = [seed], [seed]
    rest = [s for s in shapes if s is not seed]
    while frontier:
        current = frontier.pop()
        joined = [s for s in rest if s.touches(current)]
        rest = [s for s in rest if not s.touches(current)]
        found += joined
        frontier += joined
    return found


def grid_lines(start, pitch, low, high):
    """Grid positions start + k pitch from low to high."""
    first = math.ceil((low - start) / pitch - 1e-9)
    last = math.floor((high - start) / pitch + 1e-9)
    return [round(start + k * pitch, 4) for k in range(first, last + 1)]


def pin_sites(template, shapes, net, seed, width):
    """Grid crossings on a pin's Metal1 where a Via1_YY or a Via1_XX clears every other net's
    Metal2 by M2.b and every other net's Metal1 by M1.b."""
    frame = template.frame
    metal1 = [s for s in shapes if s.layer == "Metal1" and s.net == net]
    pin = connected(metal1, seed)
    crossings = set()
    for s in pin:
        xs = grid_lines(frame.m2_offset, frame.m2_pitch, max(s.x0, 0.0), min(s.x1, width))
        ys = grid_lines(frame.m1_offset, frame.m1_pitch, s.y0, s.y1)
        crossings.update((x, y) for x in xs for y in ys
                         if frame.vss_rail.high < y < frame.vdd_rail.low)
    vias = [via for via in (template.pin_via, template.side_via) if via]
    sites = []
    for x, y in sorted(crossings, key=lambda site: (site[1], site[0])):
        if any(all(pad_clear(template, shapes, net, via, layer, x, y) for layer in ("Metal2", "Metal1"))
               for via in vias):
            sites.append((x, y))
    return sites


def pad_clear(template, shapes, net, via, layer, x, y):
    """Whether a via's pad on `layer` at (x, y) clears every other net's shapes on it."""
    rule = {"Metal1": "M1.b", "Metal2": "M2.b"}[layer]
    limit = template.rules[rule] - 1e-6
    x0, y0, x1, y1 = via[layer]
    pad = dev.Rect(layer, round(x + x0, 4), round(y + y0, 4), round(x + x1, 4), round(y + y1, 4), net)
    others = [s for s in shapes if s.layer == layer and s.net != net]
    return all(not pad.touches(other) and pad.spaced(other) >= limit for other in others)


# --------------------------------------------------------------------------
# assembly
# --------------------------------------------------------------------------

def fixed_shapes(template, top, bottom, channel, xs, width):
    """Shapes that the route does not change: frame, rows and rail stubs."""
    frame = template.frame
    rows = {"top": row_shapes(template, top, "top", xs, channel.contacted),
            "bottom": row_shapes(template, bottom, "bottom", xs, channel.contacted)}
    if any(lane.finger for lane in top):
        rows["top"].append(span("pSD", -frame.psd_overhang, frame.psd_pmos.low,
                                width + frame.psd_overhang, frame.psd_pmos.high))
    shapes = frame_shapes(template, width) + rows["top"] + rows["bottom"]
    shapes += rail_shapes(template, channel.rails, rows, xs)
    return rows, shapes


def draw(template, top, bottom, route, name, ports, origin=None, cache=None):
    r = template.rules
    frame = template.frame
    channel = route.channel
    width = cell_width(template, len(top))
    if origin is None:
        origin = origins(template, len(top), route)[0]
    xs = lane_xs(template, len(top), origin)
    columns = {lane: column_x(frame, xs[lane]) for lane in metal2_lanes(route)}
    key = (id(top), id(bottom), origin)
    if cache is None or key not in cache:
        found = fixed_shapes(template, top, bottom, channel, xs, width)
        if cache is None:
            cache = {}
        cache[key] = found
    rows, fixed = cache[key]
    shapes = list(fixed)
    wiring, reach = channel_shapes(template, channel, route, xs, rows, columns)
    shapes += wiring
    shapes += gate_shapes(template, top, bottom, xs, channel, route)
    labels = [("VSS", width / 2, frame.vss_rail.centre), ("VDD", width / 2, frame.vdd_rail.centre)]
    blocked = []
    for net in ports:
        if net in ("VDD", "VSS"):
            continue
        if net not in channel.nets:
            raise RouteError(net, 0, len(template.tracks), f"port {net} has no terminal")
        y = template.tracks[route.tracks[net]]
        x0, x1 = reach[net]
        pin = span("Metal1", x0, y - r["M1.a"] / 2, x1, y + r["M1.a"] / 2, net)
        sites = [site for site in pin_sites(template, shapes, net, pin, width)
                 if x0 - 1e-9 <= site[0] <= x1 + 1e-9 and abs(site[1] - y) < 1e-6]
        if not sites:
            blocked.append(net)
            sites = [(column_x(frame, (x0 + x1) / 2), y)]
        shapes.append(span("Metal1.pin", x0, y - r["M1.a"] / 2, x1, y + r["M1.a"] / 2, net))
        labels.append((net, sites[0][0], sites[0][1]))
    return Layout(name, width, frame.height, shapes, labels, route, len(top), top, bottom,
                  template, channel, blocked)


# at most this many track assignments, and lane origins for each, are drawn for one placement
ROUTES_DRAWN    = 3
ORIGINS_DRAWN   = 2
PIN_RETRY_STEPS = 2500      # search steps of the second routing with pins high


def origins(template, lanes, route):
    lowest, edge = lane_origin(template)
    width = cell_width(template, lanes)
    slack = width - (lowest + (lanes - 1) * template.lane_pitch + edge)
    return place_origins(template, lowest, slack, metal2_lanes(route))


def free_pins(template, top, bottom, circuit, origin, layout, cache=None):
    """Move each blocked pin of one lane to its other side, with the pins in its way,
    where that clears it and blocks no other pin."""
    ports = [p for p in circuit.ports if p not in ("VDD", "VSS")]
    for net in list(layout.blocked):
        current = layout.route
        for choice in span_choices(net, current.channel.nets[net], ports, current.channel.lanes):
            moved = respan_chain(current, net, choice, ports) if choice != current.spans[net] else None
            if moved is None:
                continue
            trial = draw(template, top, bottom, moved, circuit.name, circuit.ports, origin, cache)
            if net not in trial.blocked and set(trial.blocked) <= set(layout.blocked):
                layout = trial
                break
    return layout


def draw_routes(template, top, bottom, routes, circuit):
    """The first clean drawing of a placement's routes, the count drawn, and why others failed."""
    tried, reasons, cache = 0, [], {}
    for route in routes[:ROUTES_DRAWN]:
        for origin in origins(template, len(top), route)[:ORIGINS_DRAWN]:
            tried += 1
            try:
                trial = draw(template, top, bottom, route, circuit.name, circuit.ports, origin, cache)
            except RouteError as error:
                reasons.append(str(error))
                continue
            if trial.blocked:
                trial = free_pins(template, top, bottom, circuit, origin, trial, cache)
            if trial.blocked:
                reasons.append(f"pins {', '.join(trial.blocked)} without a clear Via1 site")
                continue
            found = clashes(template, trial.shapes)
            if found:
                layer, first, second, gap = found[0]
                reasons.append(f"{layer} of {first.net} and {second.net} {gap:.3f} um apart")
                continue
            return trial, tried, reasons
    return None, tried, reasons


def generate(circuit, template):
    """Narrowest clean layout over every track window, placement and track assignment."""
    ports = [p for p in circuit.ports if p not in ("VDD", "VSS")]
    candidates = []
    failure = None
    for index, window in enumerate(dev.windows(template)):
        try:
            pairs = placements(circuit, window)
        except PlaceError as error:
            failure = failure or error
            continue
        for order, (top, bottom) in enumerate(pairs):
            candidates.append((cell_width(window, len(top)), index, order, window, top, bottom))
    candidates.sort(key=lambda c: c[:3])
    best = None
    tried = 0
    rejected = []
    for width, index, order, window, top, bottom in candidates:
        if best is not None and width > best[0][0] + 1e-9:
            break
        try:
            channel = channel_terminals(top, bottom, ports)
            routes = assign(channel, ports, len(window.tracks))
        except RouteError as error:
            failure = failure or RouteError(error.net, error.needed, error.available,
                                            f"{error} in window {window.window} um")
            continue
        layout, count, reasons = draw_routes(window, top, bottom, routes, circuit)
        tried += count
        if layout is None and any(reason.startswith("pins") for reason in reasons):
            try:
                routes = assign(channel, ports, len(window.tracks), pins_high=True, limit=PIN_RETRY_STEPS)
            except RouteError as error:
                routes = []
                reasons.append(str(error))
            layout, count, more = draw_routes(window, top, bottom, routes, circuit)
            tried += count
            reasons += more
        rejected += reasons
        if layout is None:
            continue
        route = layout.route
        score = (width, len(route.m2) + len(route.jogs), route.used, index, order)
        if best is None or score < best[0]:
            best = (score, layout)
    if best is None:
        if rejected:
            raise PlaceError(f"{circuit.name}: none of {tried} drawn candidates is clean, "
                             f"the first with {rejected[0]}")
        if failure:
            raise failure
        raise PlaceError(f"{circuit.name}: no candidate to draw")
    best[1].candidates = tried
    return best[1]


# --------------------------------------------------------------------------
# output
# --------------------------------------------------------------------------

def write_gds(layout, template, path):
    import gdstk
    table = read_layers(template.frame.kit, template.frame.root or None)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(layout.name)
    for layer in sorted({s.layer for s in layout.shapes}):
        number, datatype = table[DRAWN[layer]]
        rects = [gdstk.rectangle((s.x0, s.y0), (s.x1, s.y1)) for s in layout.shapes if s.layer == layer]
        merged = gdstk.boolean(rects, [], "or", layer=number, datatype=datatype)
        cell.add(*merged)
    number, datatype = table[DRAWN["Metal1.text"]]
    for text, x, y in layout.labels:
        cell.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path


def build(schematic, gds_path, template=None):
    template = template or dev.build_template()
    circuit = read_spice(schematic)
    layout = generate(circuit, template)
    write_gds(layout, template, gds_path)
    return layout
