# ==========================================================================
# devices.py   MOS, contact, tie and via primitives on the lane grid
# ==========================================================================

import math
from dataclasses import dataclass, replace

from .kit import read_frame, read_via
from .rules import read_rules


# a row must hold a finger of this many minimum widths for a track to be used
ROW_FINGERS = 3
MIN_WIDTH   = 0.15


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


def snap_up(value, grid=0.005):
    return round(math.ceil(value / grid - 1e-6) * grid, 4)


def snap_down(value, grid=0.005):
    return round(math.floor(value / grid + 1e-6) * grid, 4)


# --------------------------------------------------------------------------
# template: rows, lanes and channel tracks derived from frame and rules
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Template:
    frame:           object
    rules:           dict
    lane_pitch:      float
    nmos_bottom:     float
    nmos_top_max:    float
    pmos_top:        float
    pmos_bottom_min: float
    tracks:          tuple
    contact_row:     float
    nmos_ceiling:    float
    pmos_floor:      float
    pin_via:         dict
    side_via:        dict = None      # Via1_XX, the pad that is narrow in y

    @property
    def longest_gate(self):
        """Gate length that keeps Cnt.f to the contacts of the lanes beside it."""
        r = self.rules
        return snap_down(2 * (self.lane_pitch - r["Cnt.a"] / 2 - r["Cnt.f"]))

    @property
    def nmos_finger_max(self):
        return round(self.nmos_top_max - self.nmos_bottom, 4)

    @property
    def pmos_finger_max(self):
        return round(self.pmos_top - self.pmos_bottom_min, 4)

    @property
    def window(self):
        return f"{self.tracks[0]:.2f}-{self.tracks[-1]:.2f}"


# a row edge keeps clear of the outermost channel track
def nmos_limit(rules, track):
    r = rules
    inset = r["Cnt.c"] - r["M1.c1"]
    pad_half = r["Cnt.a"] / 2 + r["Cnt.d"]
    return min(track - r["M1.a"] / 2 - r["M1.b"] + inset,
               track - pad_half - r["Gat.d"], track - r["Cnt.a"] / 2 - r["Cnt.e"])


def pmos_limit(rules, track):
    r = rules
    inset = r["Cnt.c"] - r["M1.c1"]
    pad_half = r["Cnt.a"] / 2 + r["Cnt.d"]
    return max(track + r["M1.a"] / 2 + r["M1.b"] - inset,
               track + pad_half + r["Gat.d"], track + r["Cnt.a"] / 2 + r["Cnt.e"])


def build_template(kit="ihp-sg13g2", root=None):
    """Template of the widest channel: every Metal1 pin row that fits between the rows."""
    frame = read_frame(kit, root)
    rules = read_rules(kit, root)
    r = rules
    cont_half = r["Cnt.a"] / 2
    contact_m1_inset = r["Cnt.c"] - r["M1.c1"]

    # lanes alternate diffusion and gate; a lane holds a vertical Metal1 wire
    lane_pitch = snap_up(r["M1.a"] + r["M1.b"])
    lane_pitch = max(lane_pitch, snap_up(r["Gat.a"] / 2 + r["Cnt.f"] + cont_half))

    # NMOS row sits on the substrate tie, PMOS row under the well tie
    nmos_bottom = snap_up(max(
        frame.tie_vss.high + r["Act.b"],
        frame.psd_tie.high + r["pSD.d"],
        frame.psd_tie.high + r["pSD.j"],
        frame.vss_rail.high + r["M1.b"] - contact_m1_inset,
        frame.tie_vss.high + r["Gat.d"] + r["Gat.c"]))
    pmos_top = snap_down(min(
        frame.tie_vdd.low - r["Act.b"],
        frame.psd_pmos.high - r["pSD.i"],
        frame.psd_pmos.high - r["pSD.c"],
        frame.vdd_rail.low - r["M1.b"] + contact_m1_inset,
        frame.tie_vdd.low - r["Gat.d"] - r["Gat.c"]))
    nmos_ceiling = min(frame.nwell.low - r["NW.d"], frame.psd_pmos.low - r["pSD.j"])
    pmos_floor = max(frame.nwell.low + r["NW.c"], frame.psd_pmos.low + r["pSD.c"])

    # a track is a Metal1 pin row with a finger of ROW_FINGERS minimum widths on each side
    minimum_finger = 2 * r["Cnt.c"] + r["Cnt.a"]
    finger = ROW_FINGERS * MIN_WIDTH - 1e-6
    tracks = []
    index = math.ceil((nmos_bottom - frame.m1_offset) / frame.m1_pitch)
    while True:
        y = round(frame.m1_offset + index * frame.m1_pitch, 4)
        if y > frame.height:
            break
        if nmos_limit(r, y) >= nmos_bottom + finger and pmos_limit(r, y) <= pmos_top - finger:
            tracks.append(y)
        index += 1
    if not tracks:
        raise ValueError("no channel track fits between the rows")
    pin_via = read_via("Via1_YY", kit, root)
    side_via = read_via("Via1_XX", kit, root)
    template = Template(frame, rules, lane_pitch, nmos_bottom, 0.0, pmos_top, 0.0, (), minimum_finger,
                        nmos_ceiling, pmos_floor, pin_via, side_via)
    return window(template, tracks)


def window(template, tracks):
    """The template narrowed to a run of channel tracks, with each row's finger limit."""
    tracks = tuple(tracks)
    if not tracks:
        raise ValueError("a track window needs at least one track")
    r = template.rules
    nmos_top_max = snap_down(min(nmos_limit(r, tracks[0]), template.nmos_ceiling))
    pmos_bottom_min = snap_up(max(pmos_limit(r, tracks[-1]), template.pmos_floor))
    if nmos_top_max - template.nmos_bottom < template.contact_row - 1e-9:
        raise ValueError(f"window {tracks[0]:.2f}-{tracks[-1]:.2f} leaves no NMOS row")
    if template.pmos_top - pmos_bottom_min < template.contact_row - 1e-9:
        raise ValueError(f"window {tracks[0]:.2f}-{tracks[-1]:.2f} leaves no PMOS row")
    return replace(template, tracks=tracks, nmos_top_max=nmos_top_max, pmos_bottom_min=pmos_bottom_min)


def windows(template):
    """Candidate windows: every track, less the top, less the bottom, less both."""
    tracks = template.tracks
    runs = [tracks, tracks[:-1], tracks[1:], tracks[1:-1]]
    found = []
    for run in runs:
        if len(run) >= 2 and run not in [w.tracks for w in found]:
            found.append(window(template, run))
    return found


# --------------------------------------------------------------------------
# shapes: rectangles by layer and net
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Rect:
    layer: str
    x0:    float
    y0:    float
    x1:    float
    y1:    float
    net:   str = ""

    def spaced(self, other):
        dx = max(other.x0 - self.x1, self.x0 - other.x1, 0.0)
        dy = max(other.y0 - self.y1, self.y0 - other.y1, 0.0)
        return math.hypot(dx, dy)

    def touches(self, other):
        return (self.x0 <= other.x1 + 1e-9 and other.x0 <= self.x1 + 1e-9
                and self.y0 <= other.y1 + 1e-9 and other.y0 <= self.y1 + 1e-9)


def box(layer, x, y, half_x, half_y, net=""):
    return Rect(layer, snap(x - half_x), snap(y - half_y), snap(x + half_x), snap(y + half_y), net)


def span(layer, x0, y0, x1, y1, net=""):
    return Rect(layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)), net)


# --------------------------------------------------------------------------
# primitives
# --------------------------------------------------------------------------

def row_band(template, side, width):
    """Vertical extent of a device: NMOS on the row floor, PMOS under the row ceiling."""
    if side == "bottom":
        return template.nmos_bottom, round(template.nmos_bottom + width, 4)
    return round(template.pmos_top - width, 4), template.pmos_top


def gate_activ(template, side, left, right, width):
    """Activ of one MOS finger, from the diffusion lane on its left to the one on its right."""
    low, high = row_band(template, side, width)
    return span("Activ", left, low, right, high)


def contacted_diffusion(template, side, x, width, net):
    """Source or drain with its contacts, at least one contact high."""
    r = template.rules
    half = r["Cnt.a"] / 2 + r["Cnt.c"]
    low, high = row_band(template, side, max(width, template.contact_row))
    return [span("Activ", x - half, low, x + half, high)] + contact_column(template, x, low, high, net)


def contact_column(template, x, low, high, net):
    """Contacts up a diffusion region from low to high, with their Metal1."""
    r = template.rules
    size, gap, inset = r["Cnt.a"], r["Cnt.b"], r["Cnt.c"]
    count = max(1, int((high - low - 2 * inset - size) / (size + gap) + 1e-6) + 1)
    shapes = []
    y = low + inset
    for _ in range(count):
        shapes.append(span("Cont", x - size / 2, y, x + size / 2, y + size, net))
        y += size + gap
    top = low + inset + count * size + (count - 1) * gap
    shapes.append(span("Metal1", x - r["M1.a"] / 2, low + inset - r["M1.c1"],
                       x + r["M1.a"] / 2, top + r["M1.c1"], net))
    return shapes


def gate_contact(template, x, y, net):
    """Poly pad, contact and Metal1 with endcaps along the lane."""
    r = template.rules
    half = r["Cnt.a"] / 2
    return [
        box("GatPoly", x, y, half + r["Cnt.d"], half + r["Cnt.d"], net),
        box("Cont", x, y, half, half, net),
        box("Metal1", x, y, r["M1.a"] / 2, half + r["M1.c1"], net),
    ]


def via1(template, x, y, net, along="y", landing=False):
    """Via1 with Metal1 and Metal2 enclosure, endcaps along the given axis.

    A landing pad on a lone contact is stretched along the axis to the Metal1 area rule.
    """
    r = template.rules
    half = r["V1.a"] / 2
    side = half + r["V1.c"]
    cap = half + r["V1.c1"]
    if landing:
        cap = max(cap, snap_up(r["M1.d"] / (2 * side) / 2))
    m2_side = max(half + r["M2.c"], r["M2.a"] / 2)
    m2_cap = half + r["V1.c1"]
    if along == "y":
        return [box("Via1", x, y, half, half, net), box("Metal1", x, y, side, cap, net),
                box("Metal2", x, y, m2_side, m2_cap, net)]
    return [box("Via1", x, y, half, half, net), box("Metal1", x, y, cap, side, net),
            box("Metal2", x, y, m2_cap, m2_side, net)]


def tie_row(template, width, span_y, net, implant):
    """Tie diffusion under a rail, contacts placed as the kit's cells place them."""
    frame = template.frame
    r = template.rules
    shapes = [span("Activ", 0, span_y.low, width, span_y.high, net)]
    if implant:
        shapes.append(span("pSD", -frame.psd_overhang, frame.psd_tie.low,
                           width + frame.psd_overhang, frame.psd_tie.high))
    x = frame.tie_cont_offset
    while x + r["Cnt.a"] <= width + 1e-9:
        shapes.append(span("Cont", x, span_y.centre - r["Cnt.a"] / 2, x + r["Cnt.a"],
                           span_y.centre + r["Cnt.a"] / 2, net))
        x += frame.tie_cont_pitch
    return shapes
