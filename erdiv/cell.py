# ==========================================================================
# cell.py   cell assembly: frame, rows, gates, grid routing and pins
# ==========================================================================

import bisect
import math
from dataclasses import dataclass, field
from pathlib import Path

from . import devices as dev
from .devices import span
from .errors import PlaceError, RouteError
from .kit import read_layers
from .netlist import read_spice
from .place import placements, staged, stretched
from .route import PASSES, UPPER, VIA, WIRE, Grid, Terminal, route

DRAWN = {
    "Activ": "Activ.drawing", "GatPoly": "GatPoly.drawing", "Cont": "Cont.drawing",
    "Metal1": "Metal1.drawing", "Via1": "Via1.drawing", "Metal2": "Metal2.drawing",
    "pSD": "pSD.drawing", "NWell": "NWell.drawing",
    "Metal1.pin": "Metal1.pin", "Metal1.text": "Metal1.text",
    "prBoundary": "prBoundary.boundary",
}
SPACING = {"Metal1": "M1.b", "Metal2": "M2.b", "Via1": "V1.b", "GatPoly": "Gat.b", "Cont": "Cnt.b",
           "Activ": "Act.b"}
RAILS = {"nmos": "VSS", "pmos": "VDD"}

# at most this many placements are routed for one cell, each stretched at most
# STRETCHES times by STRETCH on both sides of one diffusion lane
PLACEMENTS_ROUTED = 6
STRETCHES         = 8
STRETCH           = 0.085

# a cell of more devices (the prescaler, the adder) is to be split into stages by its
# circuit definition, so one placement is routed once and its failure reported
LARGE             = 20
# other nets' Metal2 keeps this far, centre to centre, from a pin's Via1 site: half the
# 0.42 um pitch of the platform's Metal2 tracks for a jog either way, the Metal2 width
# and M2.b, so that OpenROAD reaches the pin at every offset of those tracks
SITE_CLEARANCE = 0.62


@dataclass
class Layout:
    name:       str
    width:      float
    height:     float
    shapes:     list
    labels:     list
    placement:  object = None
    template:   object = None
    routes:     dict = field(default_factory=dict)
    passes:     int = 0
    candidates: int = 0
    sites:      dict = field(default_factory=dict)

    @property
    def metal2(self):
        return sum(1 for s in self.shapes if s.layer == "Metal2")


# --------------------------------------------------------------------------
# diffusion and gates
# --------------------------------------------------------------------------

def finger_height(template, row, lane, side, contacted):
    """Diffusion height at a contact lane: the shorter finger beside it, so that no diffusion
    stands beside the poly of the shorter one, but at least a contact's least diffusion."""
    widths = [row[j].finger.width for j in (lane - 1, lane + 1) if 0 <= j < len(row) and row[j].finger]
    return max(min(widths, default=template.contact_row), template.contact_row)


def contact_range(template, row, lane, side, contacted):
    """Lowest and highest contact centre on a diffusion lane."""
    height = finger_height(template, row, lane, side, contacted)
    low, high = template.band(side, height)
    return round(low + template.contact_half, 4), round(high - template.contact_half, 4)


def activ_shapes(template, placement):
    shapes = []
    xs = placement.xs
    for side, row in placement.rows():
        for index, lane in enumerate(row):
            if lane.finger:
                low, high = template.band(side, lane.finger.width)
                reach = lane.finger.length / 2 + template.rules["Act.c"]
                shapes.append(span("Activ", min(xs[index - 1], xs[index] - reach), low,
                                   max(xs[index + 1], xs[index] + reach), high))
            elif lane.diffusion and (index, side) in placement.contacted:
                height = finger_height(template, row, index, side, placement.contacted)
                low, high = template.band(side, height)
                half = template.contact_half
                shapes.append(span("Activ", xs[index] - half, low, xs[index] + half, high,
                                   placement.contacted[(index, side)]))
    return shapes


def pad_metal(template, pad, pin, gate_x):
    """Metal1 of a gate pad: the kit's input pin size for a port, else the contact with
    its endcaps along x."""
    r = template.rules
    if pin:
        half_x = max(0.145, r["M1.a"] / 2)
        return (pad.x - half_x, pad.y - 0.215, pad.x + half_x, pad.y + 0.215)
    half = r["Cnt.a"] / 2
    if abs(pad.x - gate_x) > 1e-6:
        return (pad.x - half, pad.y - half - r["M1.c1"], pad.x + half, pad.y + half + r["M1.c1"])
    return (pad.x - half - r["M1.c1"], pad.y - half, pad.x + half + r["M1.c1"], pad.y + half)


def pad_metals(template, placement, pins, others):
    """Metal1 of every pad: the least one, but for each port the pin size on the one pad
    of its net that stands farthest from the Metal1 of other nets."""
    metals = [pad_metal(template, pad, False, placement.xs[pad.lane]) for pad in placement.pads]
    limit = template.rules["M1.b"] - 1e-6
    for net in sorted(pins):
        best = None
        for index, pad in enumerate(placement.pads):
            if pad.net != net:
                continue
            big = span("Metal1", *pad_metal(template, pad, True, placement.xs[pad.lane]), pad.net)
            rivals = [s for s in others if s.layer == "Metal1" and s.net != net]
            rivals += [span("Metal1", *metal, other.net) for metal, other in zip(metals, placement.pads)
                       if other.net != net]
            room = min((0.0 if big.touches(o) else big.spaced(o) for o in rivals), default=10.0)
            if room >= limit and (best is None or room > best[0] + 1e-9):
                best = (room, index, big)
        if best is not None:
            _, index, big = best
            metals[index] = (big.x0, big.y0, big.x1, big.y1)
    return metals


def gate_shapes(template, placement, metals):
    r = template.rules
    xs = placement.xs
    shapes = []
    reach = {}
    for pad in placement.pads:
        reach.setdefault((pad.lane, pad.rows), []).append(pad.y)
    for net, left, right, row in placement.bridges:
        for lane in (left, right):
            reach.setdefault((lane, "both"), []).append(row)
    for index in range(1, placement.lanes, 2):
        upper, lower = placement.top[index].finger, placement.bottom[index].finger
        if not upper and not lower:
            continue
        x = xs[index]
        if upper and lower and upper.gate != lower.gate:
            low = template.nmos_low - r["Gat.c"]
            y_low = max(reach[(index, "nmos")] + [template.nmos_low + lower.width + r["Gat.c"]])
            shapes.append(span("GatPoly", x - lower.length / 2, low, x + lower.length / 2, y_low, lower.gate))
            high = template.pmos_high + r["Gat.c"]
            y_high = min(reach[(index, "pmos")] + [template.pmos_high - upper.width - r["Gat.c"]])
            shapes.append(span("GatPoly", x - upper.length / 2, y_high, x + upper.length / 2, high, upper.gate))
            continue
        if upper and lower and abs(upper.length - lower.length) > 1e-9:
            raise RouteError(upper.gate, 0, 0, f"net {upper.gate}: one poly line for two gate lengths")
        finger = upper or lower
        ys = list(reach.get((index, "both"), []))
        if lower:
            ys += [template.nmos_low - r["Gat.c"], template.nmos_low + lower.width + r["Gat.c"]]
        if upper:
            ys += [template.pmos_high - upper.width - r["Gat.c"], template.pmos_high + r["Gat.c"]]
        half = finger.length / 2
        for net, left, right, row in placement.bridges:
            if index in (left, right):
                half_bridge = r["Gat.a"] / 2
                ys += [row - half_bridge, row + half_bridge]
        shapes.append(span("GatPoly", x - half, min(ys), x + half, max(ys), finger.gate))
    for net, left, right, row in placement.bridges:
        half = r["Gat.a"] / 2
        length = max(f.length for lane in (left, right) for f in
                     (placement.top[lane].finger, placement.bottom[lane].finger) if f) / 2
        shapes.append(span("GatPoly", xs[left] - length, row - half,
                           xs[right] + length, row + half, net))
    for pad, metal in zip(placement.pads, metals):
        shapes += dev.gate_pad(template, pad.x, pad.y, pad.net, metal)
    return shapes


def rail_lanes(template, placement):
    """Each rail's diffusion lanes: x, row side, net and the range of contact centres."""
    for (lane, side), net in sorted(placement.contacted.items()):
        if net != RAILS[side]:
            continue
        row = placement.top if side == "pmos" else placement.bottom
        low, high = contact_range(template, row, lane, side, placement.contacted)
        yield placement.xs[lane], side, net, low, high


def rail_contacts(template, placement):
    """Rail contacts at the row edge, each strapped to its rail."""
    frame = template.frame
    r = template.rules
    shapes = []
    for x, side, net, low, high in rail_lanes(template, placement):
        y = low if side == "nmos" else high
        shapes.append(dev.box("Cont", x, y, r["Cnt.a"] / 2, r["Cnt.a"] / 2, net))
        cap = r["Cnt.a"] / 2 + r["M1.c1"]
        if side == "nmos":
            shapes.append(span("Metal1", x - r["M1.a"] / 2, frame.vss_rail.centre, x + r["M1.a"] / 2, y + cap, net))
        else:
            shapes.append(span("Metal1", x - r["M1.a"] / 2, y - cap, x + r["M1.a"] / 2, frame.vdd_rail.centre, net))
    return shapes


def frame_shapes(template, width, pmos):
    frame = template.frame
    shapes = [
        span("Metal1", 0, frame.vss_rail.low, width, frame.vss_rail.high, "VSS"),
        span("Metal1", 0, frame.vdd_rail.low, width, frame.vdd_rail.high, "VDD"),
        span("Metal1.pin", 0, frame.vss_rail.low, width, frame.vss_rail.high, "VSS"),
        span("Metal1.pin", 0, frame.vdd_rail.low, width, frame.vdd_rail.high, "VDD"),
        span("NWell", -frame.nwell_overhang, frame.nwell.low, width + frame.nwell_overhang, frame.nwell.high),
        span("prBoundary", 0, 0, width, frame.height),
    ]
    if pmos:
        shapes.append(span("pSD", -frame.psd_overhang, frame.psd_pmos.low,
                           width + frame.psd_overhang, frame.psd_pmos.high))
    shapes += dev.tie_row(template, width, frame.tie_vss, "VSS", implant=True)
    shapes += dev.tie_row(template, width, frame.tie_vdd, "VDD", implant=False)
    return shapes


# --------------------------------------------------------------------------
# routing grid and terminals
# --------------------------------------------------------------------------

def build_grid(template, placement):
    frame = template.frame
    used = [i for i in range(placement.lanes) if placement.top[i].diffusion or placement.bottom[i].diffusion
            or placement.top[i].finger or placement.bottom[i].finger]
    lanes = sorted({placement.xs[i] for i in used} | {pad.x for pad in placement.pads})
    margin = template.rules["M2.b"] / 2 + template.rules["M2.a"] / 2
    columns = []
    x = frame.m2_offset
    while x <= placement.width - margin + 1e-9:
        if x >= margin - 1e-9:
            columns.append(round(x, 4))
        x += frame.m2_pitch
    xs = sorted(set(lanes) | set(columns))
    merged = xs

    def nearest(x):
        return min(range(len(merged)), key=lambda i: abs(merged[i] - x))

    vertical = {nearest(x) for x in lanes}
    upper = {nearest(x) for x in columns}
    return Grid(merged, list(template.rows), vertical, upper), nearest


def terminals(template, placement, grid, nearest, pad_metals):
    found = {}
    for (lane, side), net in sorted(placement.contacted.items()):
        if net == RAILS[side]:
            continue
        row = placement.top if side == "pmos" else placement.bottom
        low, high = contact_range(template, row, lane, side, placement.contacted)
        column = nearest(placement.xs[lane])
        nodes = tuple((column, j) for j, y in enumerate(grid.ys) if low - 1e-9 <= y <= high + 1e-9)
        found.setdefault(net, []).append(Terminal(net, nodes, False, "diffusion", lane, side))
    for pad, metal in zip(placement.pads, pad_metals):
        x0, y0, x1, y1 = metal
        nodes = tuple((i, j) for i, x in enumerate(grid.xs) for j, y in enumerate(grid.ys)
                      if x0 - 1e-9 <= x <= x1 + 1e-9 and y0 - 1e-9 <= y <= y1 + 1e-9)
        found.setdefault(pad.net, []).append(Terminal(pad.net, nodes, True, "gate", pad.lane, pad.rows))
    return found


# --------------------------------------------------------------------------
# wiring
# --------------------------------------------------------------------------

def wire_shapes(template, grid, routes):
    r = template.rules
    shapes = []
    for net, routed in sorted(routes.items()):
        for kind, i, j in sorted(routed.uses):
            x, y = grid.point(i, j)
            if kind == WIRE:
                shapes.append(dev.box("Metal1", x, y, r["M1.a"] / 2, r["M1.a"] / 2, net))
            elif kind == UPPER:
                shapes.append(dev.box("Metal2", x, y, r["M2.a"] / 2, r["M2.a"] / 2, net))
            else:
                shapes += dev.via1(template, x, y, net, along="y")
        for a, b in sorted(routed.edges):
            (xa, ya), (xb, yb) = grid.point(a[1], a[2]), grid.point(b[1], b[2])
            layer, half = ("Metal1", r["M1.a"] / 2) if a[0] == 0 else ("Metal2", r["M2.a"] / 2)
            shapes.append(span(layer, min(xa, xb) - half, min(ya, yb) - half,
                               max(xa, xb) + half, max(ya, yb) + half, net))
    return shapes


def clear_of(template, rect, shapes):
    limit = template.rules[SPACING[rect.layer]] - 1e-6
    for other in shapes:
        if other.layer != rect.layer or other.net == rect.net:
            continue
        if rect.touches(other) or rect.spaced(other) < limit:
            return False
    return True


def diffusion_contacts(template, placement, grid, terminals_by_net, routes, metal):
    """Contacts of each signal diffusion where its route reaches it, then more along the
    lane while their strap clears other nets' Metal1."""
    r = template.rules
    pitch = r["Cnt.a"] + r["Cnt.b"]
    cap = r["Cnt.a"] / 2 + r["M1.c1"]
    shapes = []
    for net, found in sorted(terminals_by_net.items()):
        routed = routes.get(net)
        for terminal in found:
            if terminal.kind != "diffusion":
                continue
            row = placement.top if terminal.side == "pmos" else placement.bottom
            low, high = contact_range(template, row, terminal.lane, terminal.side, placement.contacted)
            x = placement.xs[terminal.lane]
            reached = sorted(grid.ys[j] for i, j in terminal.nodes
                             if routed and (WIRE, i, j) in routed.uses)
            if not reached:
                raise RouteError(net, 0, 0, f"net {net}: diffusion at lane {terminal.lane} not reached")
            chosen = [reached[0]]
            for y in reached[1:]:
                if y - chosen[-1] >= pitch - 1e-9:
                    chosen.append(y)
            if reached[-1] - reached[0] > 1e-9:
                half = r["M1.a"] / 2
                shapes.append(span("Metal1", x - half, reached[0] - half, x + half, reached[-1] + half, net))
            for direction in (-1, 1):
                while True:
                    y = round((chosen[0] if direction < 0 else chosen[-1]) + direction * pitch, 4)
                    if not low - 1e-9 <= y <= high + 1e-9:
                        break
                    lo, hi = min(chosen + [y]), max(chosen + [y])
                    strap = span("Metal1", x - r["M1.a"] / 2, lo - cap, x + r["M1.a"] / 2, hi + cap, net)
                    if not clear_of(template, strap, metal):
                        break
                    chosen = sorted(chosen + [y])
            for y in chosen:
                shapes.append(dev.box("Cont", x, y, r["Cnt.a"] / 2, r["Cnt.a"] / 2, net))
            if len(chosen) > 1:
                strap = span("Metal1", x - r["M1.a"] / 2, chosen[0] - cap, x + r["M1.a"] / 2,
                             chosen[-1] + cap, net)
                if clear_of(template, strap, metal):
                    shapes.append(strap)
                    continue
            for y in chosen:
                half = r["Cnt.a"] / 2
                along_y = span("Metal1", x - half, y - cap, x + half, y + cap, net)
                along_x = span("Metal1", x - cap, y - half, x + cap, y + half, net)
                shapes.append(along_y if clear_of(template, along_y, metal) else along_x)
    return shapes


def extend_rails(template, placement, metal):
    """More rail contacts up each rail strap while it clears other nets' Metal1."""
    frame = template.frame
    r = template.rules
    pitch = r["Cnt.a"] + r["Cnt.b"]
    cap = r["Cnt.a"] / 2 + r["M1.c1"]
    shapes = []
    for x, side, net, low, high in rail_lanes(template, placement):
        if side == "nmos":
            y, step, limit = low, pitch, high
        else:
            y, step, limit = high, -pitch, low
        while True:
            following = round(y + step, 4)
            if (following - limit) * (1 if step > 0 else -1) > 1e-9:
                break
            if side == "nmos":
                strap = span("Metal1", x - r["M1.a"] / 2, frame.vss_rail.centre, x + r["M1.a"] / 2, following + cap, net)
            else:
                strap = span("Metal1", x - r["M1.a"] / 2, following - cap, x + r["M1.a"] / 2, frame.vdd_rail.centre, net)
            if not clear_of(template, strap, metal):
                break
            shapes += [strap, dev.box("Cont", x, following, r["Cnt.a"] / 2, r["Cnt.a"] / 2, net)]
            y = following
    return shapes


def fill_notches(template, shapes, layer="Metal1", rounds=3):
    """Same-net pieces closer than the spacing rule, filled with the box around both where
    that box clears other nets, so that no notch is left between them."""
    limit = template.rules[SPACING[layer]] - 1e-6
    items = [s for s in shapes if s.layer == layer and s.net]
    added = []
    for _ in range(rounds):
        every = items + added
        ordered = sorted(every, key=lambda rect: rect.x0)
        starts = [rect.x0 for rect in ordered]
        widest = max((rect.x1 - rect.x0 for rect in ordered), default=0.0)
        found = []
        for index, a in enumerate(ordered):
            for b in ordered[index + 1:]:
                if b.x0 > a.x1 + limit:
                    break
                if a.net != b.net or a.touches(b) or a.spaced(b) >= limit:
                    continue
                fill = gap_fill(layer, a, b)
                if any(f.x0 <= fill.x0 and f.y0 <= fill.y0 and f.x1 >= fill.x1 and f.y1 >= fill.y1 for f in found):
                    continue
                low = bisect.bisect_left(starts, fill.x0 - limit - widest)
                high = bisect.bisect_right(starts, fill.x1 + limit)
                if clear_of(template, fill, ordered[low:high] + found):
                    found.append(fill)
        if not found:
            break
        added += found
    return added


def gap_fill(layer, a, b):
    """The gap between two rectangles over the span they share, or the box around both
    where they share none."""
    y0, y1 = max(a.y0, b.y0), min(a.y1, b.y1)
    if y1 - y0 > 1e-9:
        return span(layer, min(a.x1, b.x1), y0, max(a.x0, b.x0), y1, a.net)
    x0, x1 = max(a.x0, b.x0), min(a.x1, b.x1)
    if x1 - x0 > 1e-9:
        return span(layer, x0, min(a.y1, b.y1), x1, max(a.y0, b.y0), a.net)
    return span(layer, min(a.x0, b.x0), min(a.y0, b.y0), max(a.x1, b.x1), max(a.y1, b.y1), a.net)


# --------------------------------------------------------------------------
# own spacing and area check
# --------------------------------------------------------------------------

def clashes(template, shapes):
    """Pairs of shapes on one layer closer than the layer's spacing rule."""
    found = []
    by_layer = {}
    for shape in shapes:
        if shape.layer in SPACING and shape.layer != "Activ":
            by_layer.setdefault(shape.layer, []).append(shape)
    for layer, items in by_layer.items():
        limit = template.rules[SPACING[layer]] - 1e-6
        piece = pieces(items)
        for a, b in _near_pairs(items, limit):
            if a.touches(b):
                if a.net and b.net and a.net != b.net:
                    found.append((layer, a, b, 0.0))
                continue
            if a.net and a.net == b.net and piece[id(a)] == piece[id(b)]:
                continue
            gap = a.spaced(b)
            if gap < limit:
                found.append((layer, a, b, gap))
    return found


def pieces(items):
    """Which merged piece each rectangle belongs to: rectangles of one net that touch."""
    root = {id(item): id(item) for item in items}

    def find(key):
        while root[key] != key:
            root[key] = root[root[key]]
            key = root[key]
        return key

    for a, b in _near_pairs(items, 0.0):
        if a.net and a.net == b.net and a.touches(b):
            root[find(id(a))] = find(id(b))
    return {id(item): find(id(item)) for item in items}


def _near_pairs(items, limit):
    """Pairs whose x ranges come within the limit, by a sweep over sorted left edges."""
    ordered = sorted(items, key=lambda rect: rect.x0)
    for i, first in enumerate(ordered):
        for second in ordered[i + 1:]:
            if second.x0 > first.x1 + limit:
                break
            yield first, second


def grow_small(template, shapes):
    """Metal1 pieces under M1.d lengthened up or down, or sideways, where that clears other nets."""
    import gdstk
    area = template.rules["M1.d"]
    metal = [s for s in shapes if s.layer == "Metal1"]
    added = []
    for polygon in small_metal(template, shapes):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        inside = [s for s in metal if s.net and s.x0 >= x0 - 1e-6 and s.x1 <= x1 + 1e-6
                  and s.y0 >= y0 - 1e-6 and s.y1 <= y1 + 1e-6]
        if not inside:
            continue
        net = inside[0].net
        width, height = x1 - x0, y1 - y0
        grow_y = dev.snap_up(max(area / max(width, 1e-6) - height, 0.0) + 0.01)
        grow_x = dev.snap_up(max(area / max(height, 1e-6) - width, 0.0) + 0.01)
        options = [(x0, y0, x1, y1 + grow_y), (x0, y0 - grow_y, x1, y1),
                   (x0, y0 - grow_y / 2, x1, y1 + grow_y / 2),
                   (x0, y0, x1 + grow_x, y1), (x0 - grow_x, y0, x1, y1)]
        for option in options:
            rect = span("Metal1", *option, net)
            if clear_of(template, rect, metal + added):
                added.append(rect)
                break
    return added


def small_metal(template, shapes):
    """Metal1 pieces under the area rule M1.d."""
    import gdstk
    rects = [gdstk.rectangle((s.x0, s.y0), (s.x1, s.y1)) for s in shapes if s.layer == "Metal1"]
    merged = gdstk.boolean(rects, [], "or")
    return [polygon for polygon in merged if polygon.area() < template.rules["M1.d"] - 1e-9]


# --------------------------------------------------------------------------
# pin access
# --------------------------------------------------------------------------

def pin_sites(template, shapes, net):
    """Points on a pin's Metal1 where a Via1 (Via1_YY or Via1_XX) lands with its Metal1 clear
    of other nets' Metal1 by M1.b, and the cell's Metal2 of other nets keeps SITE_CLEARANCE
    from it, centre to centre."""
    r = template.rules
    grid = template.frame.grid
    own = [s for s in shapes if s.layer == "Metal1" and s.net == net]
    others = [s for s in shapes if s.layer == "Metal1" and s.net != net]
    upper = [s for s in shapes if s.layer == "Metal2" and s.net != net]
    points = set()
    for s in own:
        for x in (s.x0, (s.x0 + s.x1) / 2, s.x1):
            for y in (s.y0, (s.y0 + s.y1) / 2, s.y1):
                points.add((dev.snap(x, grid), dev.snap(y, grid)))
    others = sorted(others, key=lambda s: s.x0)
    starts = [s.x0 for s in others]
    widest = max((s.x1 - s.x0 for s in others), default=0.0)
    sites = []
    for x, y in sorted(points, key=lambda p: (p[1], p[0])):
        if not template.frame.vss_rail.high < y < template.frame.vdd_rail.low:
            continue
        for via in (template.pin_via, template.side_via):
            x0, y0, x1, y1 = via["Metal1"]
            pad = dev.Rect("Metal1", round(x + x0, 4), round(y + y0, 4), round(x + x1, 4), round(y + y1, 4), net)
            if not any(pad.touches(s) for s in own):
                continue
            low = bisect.bisect_left(starts, pad.x0 - r["M1.b"] - widest)
            high = bisect.bisect_right(starts, pad.x1 + r["M1.b"])
            if not all(not pad.touches(o) and pad.spaced(o) >= r["M1.b"] - 1e-6 for o in others[low:high]):
                continue
            if any(abs((s.x0 + s.x1) / 2 - x) < SITE_CLEARANCE - 1e-6 and s.y0 < y + 0.5 and s.y1 > y - 0.5
                   for s in upper):
                continue
            sites.append((x, y))
            break
    return sites


# --------------------------------------------------------------------------
# assembly
# --------------------------------------------------------------------------

def draw(template, circuit, placement, passes=PASSES):
    frame = template.frame
    ports = [p for p in circuit.ports if p not in ("VDD", "VSS")]
    pins = set(ports)
    width = placement.width
    pmos = any(lane.finger for lane in placement.top)
    fixed = frame_shapes(template, width, pmos) + activ_shapes(template, placement)
    fixed += rail_contacts(template, placement)
    metals = pad_metals(template, placement, pins, fixed)
    fixed += gate_shapes(template, placement, metals)
    grid, nearest = build_grid(template, placement)
    found = terminals(template, placement, grid, nearest, metals)
    routable = {net: items for net, items in found.items() if len(items) > 1}
    blocking = [s for s in fixed if s.layer in ("Metal1", "Metal2") and s.net]
    routes, count = route(template, grid, routable, blocking, passes)
    shapes = fixed + wire_shapes(template, grid, routes)
    metal = [s for s in shapes if s.layer == "Metal1"]
    shapes += diffusion_contacts(template, placement, grid, found, routes, metal)
    metal = [s for s in shapes if s.layer == "Metal1"]
    shapes += extend_rails(template, placement, metal)
    shapes += fill_notches(template, shapes)
    shapes += grow_small(template, shapes)

    # pins and labels
    labels = [("VSS", width / 2, frame.vss_rail.centre), ("VDD", width / 2, frame.vdd_rail.centre)]
    sites = {}
    for net in ports:
        own = [s for s in shapes if s.layer == "Metal1" and s.net == net]
        if not own:
            raise RouteError(net, 0, 0, f"port {net} has no terminal")
        shapes += [span("Metal1.pin", s.x0, s.y0, s.x1, s.y1, net) for s in own]
        sites[net] = pin_sites(template, shapes, net)
        pads = [p for p in placement.pads if p.net == net]
        if pads:
            labels.append((net, pads[0].x, pads[0].y))
        else:
            first = min(own, key=lambda s: (s.y0, s.x0))
            labels.append((net, round((first.x0 + first.x1) / 2, 4), round((first.y0 + first.y1) / 2, 4)))
    return Layout(circuit.name, width, frame.height, shapes, labels, placement, template, routes, count,
                  sites=sites)


def problems(template, layout):
    """The first fault of the own check, with the point where it lies."""
    found = clashes(template, layout.shapes)
    if found:
        layer, first, second, gap = found[0]
        return (f"{layer} of {first.net or 'fixed'} and {second.net or 'fixed'} {gap:.3f} um apart at "
                f"({first.x0:.3f}, {first.y0:.3f})"), (first.x1 + second.x0) / 2
    small = small_metal(template, layout.shapes)
    if small:
        (x0, y0), (x1, _) = small[0].bounding_box()
        return f"Metal1 piece of {small[0].area():.4f} um2 under M1.d at ({x0:.3f}, {y0:.3f})", (x0 + x1) / 2
    blocked = [net for net, sites in layout.sites.items() if not sites]
    if blocked:
        pads = [p.x for p in layout.placement.pads if p.net == blocked[0]] or [layout.width / 2]
        return f"pins {', '.join(blocked)} without a clear Via1 site", pads[0]
    return "", None


def generate(circuit, template):
    """Narrowest clean layout: each placement is routed, and where the route or the own
    check fails, the diffusion lane nearest the fault is moved away from its gates by a
    stretch and the placement is routed again, at most STRETCHES times. A cell of more
    than LARGE devices has one placement routed once."""
    ports = {p for p in circuit.ports if p not in ("VDD", "VSS")}
    large = len(circuit.devices) > LARGE
    found = placements(circuit, template, keep=PLACEMENTS_ROUTED) + staged(circuit, template)
    found.sort(key=lambda p: (p.width, p.split, p.extent))
    found = found[:1 if large else PLACEMENTS_ROUTED]
    stretches = 0 if large else STRETCHES
    reasons, tried, best = [], 0, None
    for start in found:
        current = start
        for _ in range(stretches + 1):
            if current is None or (best is not None and current.width >= best.width - 1e-9):
                break
            tried += 1
            try:
                layout = draw(template, circuit, current)
                problem, where = problems(template, layout)
            except RouteError as error:
                problem = str(error)
                where = error.points[0][0] if error.points else current.width / 2
            if not problem:
                layout.candidates = tried
                best = layout
                break
            reasons.append(problem)
            current = stretched(template, current, ports, where, STRETCH)
        if best is not None and best.width <= start.width + 1e-9:
            break
    if best is None:
        raise PlaceError(f"{circuit.name}: none of {tried} placements draws clean, the first with "
                         f"{reasons[0] if reasons else 'no reason'}")
    best.candidates = tried
    return best


def report(layout, gate_width=None):
    """One line of the track report."""
    site = layout.template.frame.site_width
    area = layout.width * layout.height
    line = (f"{layout.name}: width {layout.width:.2f} um ({round(layout.width / site)} sites), "
            f"area {area:.2f} um2, grid passes {layout.passes}, Metal2 pieces {layout.metal2}, "
            f"split columns {layout.placement.split}, candidates {layout.candidates}")
    if gate_width:
        line += f", gate width {gate_width:.2f} um, {area / gate_width:.2f} um2 per um of gate width"
    return line


def gate_width(circuit):
    return round(sum(d.width for d in circuit.devices), 4)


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
