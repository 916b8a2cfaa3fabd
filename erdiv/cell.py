# ==========================================================================
# cell.py   cell assembly: frame, rows, channel and pins
# ==========================================================================

import math
from dataclasses import dataclass
from pathlib import Path

from . import devices as dev
from .devices import span, snap
from .errors import PlaceError, RouteError
from .layers import read_layers
from .netlist import read_spice
from .place import placements
from .route import assign, channel_terminals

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

def channel_shapes(template, channel, route, top, bottom, xs, rows):
    r = template.rules
    tracks = template.tracks
    half = r["M1.a"] / 2
    shapes = []
    m2 = {(net, t.lane, t.side) for net, t in route.m2}
    for net, terminals in channel.nets.items():
        y = tracks[route.tracks[net]]
        low, high = route.spans[net]
        shapes.append(span("Metal1", xs[low] - half, y - half, xs[high] + half, y + half, net))
        for terminal in terminals:
            x = xs[terminal.lane]
            if terminal.side in ("top", "bottom"):
                column = column_of(rows[terminal.side], x)
                contacts = [s for s in rows[terminal.side] if s.layer == "Cont"
                            and abs((s.x0 + s.x1) / 2 - x) < 1e-6]
                edge = column[0].y1 if terminal.side == "bottom" else column[0].y0
                if (net, terminal.lane, terminal.side) in m2:
                    nearest = max(contacts, key=lambda c: c.y1) if terminal.side == "bottom" \
                        else min(contacts, key=lambda c: c.y0)
                    yc = (nearest.y0 + nearest.y1) / 2
                    shapes += dev.via1(template, x, yc, net, along="x", landing=True)
                    shapes += dev.via1(template, x, y, net, along="x")
                    shapes.append(span("Metal2", x - r["M2.a"] / 2, yc, x + r["M2.a"] / 2, y, net))
                else:
                    shapes.append(span("Metal1", x - half, edge, x + half, y, net))
            else:
                shapes += dev.gate_contact(template, x, y, net)
    return shapes


def gate_shapes(template, top, bottom, xs, channel, route):
    r = template.rules
    tracks = template.tracks
    shapes = []
    pads = {}
    for net, terminals in channel.nets.items():
        for terminal in terminals:
            if terminal.side.startswith("gate"):
                pads[(terminal.lane, terminal.side)] = tracks[route.tracks[net]]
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
    r = template.rules
    edge = r["Cnt.a"] / 2 + r["Cnt.c"] + r["Act.b"] / 2
    return snap(max(edge, r["M1.b"] / 2 + r["M1.a"] / 2)), edge


def cell_width(template, lanes):
    origin, edge = lane_origin(template)
    last = origin + (lanes - 1) * template.lane_pitch
    site = template.frame.site_width
    return round(math.ceil((last + edge - 1e-6) / site) * site, 4)


def place_origin(template, lowest, slack, route):
    """Shift the lanes so that Metal2 keeps off the block's Metal2 columns, else centre them."""
    frame = template.frame
    r = template.rules
    reach = r["V1.a"] / 2 + r["V1.c1"]
    lanes = sorted({terminal.lane for _, terminal in route.m2})
    steps = int(round(slack / frame.grid))
    best = None
    for step in range(steps + 1):
        origin = round(lowest + step * frame.grid, 4)
        clearance = min((_column_distance(frame, origin + lane * template.lane_pitch) - reach
                         for lane in lanes), default=0.0)
        score = (min(clearance, 0.0), -abs(step - steps / 2))
        if best is None or score > best[0]:
            best = (score, origin)
    return best[1]


def _column_distance(frame, x):
    offset = (x - frame.m2_offset) % frame.m2_pitch
    return min(offset, frame.m2_pitch - offset)


def draw(template, top, bottom, channel, route, name, ports):
    r = template.rules
    frame = template.frame
    origin, edge = lane_origin(template)
    xs = lane_xs(template, len(top), origin)
    width = cell_width(template, len(top))
    origin = place_origin(template, origin, width - (xs[-1] + edge), route)
    xs = lane_xs(template, len(top), origin)
    width = round(width, 4)
    rows = {"top": row_shapes(template, top, "top", xs, channel.contacted),
            "bottom": row_shapes(template, bottom, "bottom", xs, channel.contacted)}
    if any(lane.finger for lane in top):
        rows["top"].append(span("pSD", -frame.psd_overhang, frame.psd_pmos.low,
                                width + frame.psd_overhang, frame.psd_pmos.high))
    shapes = frame_shapes(template, width) + rows["top"] + rows["bottom"]
    shapes += rail_shapes(template, channel.rails, rows, xs)
    shapes += channel_shapes(template, channel, route, top, bottom, xs, rows)
    shapes += gate_shapes(template, top, bottom, xs, channel, route)
    labels = [("VSS", width / 2, frame.vss_rail.centre), ("VDD", width / 2, frame.vdd_rail.centre)]
    for net in ports:
        if net in ("VDD", "VSS"):
            continue
        if net not in channel.nets:
            raise RouteError(net, 0, len(template.tracks), f"port {net} has no terminal")
        y = template.tracks[route.tracks[net]]
        low, high = route.spans[net]
        x0, x1 = xs[low] - r["M1.a"] / 2, xs[high] + r["M1.a"] / 2
        column = math.ceil((x0 - frame.m2_offset) / frame.m2_pitch - 1e-9) * frame.m2_pitch + frame.m2_offset
        if column > x1 + 1e-9:
            raise RouteError(net, 0, len(template.tracks), f"pin {net} covers no Metal2 column")
        shapes.append(span("Metal1.pin", x0, y - r["M1.a"] / 2, x1, y + r["M1.a"] / 2, net))
        labels.append((net, round(column, 4), y))
    return Layout(name, width, frame.height, shapes, labels, route, len(top), top, bottom)


def generate(circuit, template):
    """Best clean layout over the placer's candidates: narrowest, fewest crossings, fewest tracks."""
    ports = [p for p in circuit.ports if p not in ("VDD", "VSS")]
    best = None
    failure = None
    candidates = sorted(placements(circuit, template), key=lambda pair: len(pair[0]))
    for top, bottom in candidates:
        if best is not None and cell_width(template, len(top)) > best[0][0]:
            break
        try:
            channel = channel_terminals(top, bottom, ports)
            routes = assign(channel, ports, len(template.tracks))
        except RouteError as error:
            failure = failure or error
            continue
        for route in routes:
            try:
                layout = draw(template, top, bottom, channel, route, circuit.name, circuit.ports)
            except RouteError as error:
                failure = failure or error
                continue
            if clashes(template, layout.shapes):
                continue
            score = (layout.width, len(route.m2), route.used, len(top))
            if best is None or score < best[0]:
                best = (score, layout)
            break
    if best is None:
        if failure:
            raise failure
        raise PlaceError(f"{circuit.name}: no placement routes without a spacing clash")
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
