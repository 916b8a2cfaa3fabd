# ==========================================================================
# devices.py   kit rows, column pitches, MOS, contact and via primitives
# ==========================================================================

import math
from dataclasses import dataclass

from .kit import read_frame, read_rows, read_via
from .rules import read_rules


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


def snap_up(value, grid=0.005):
    return round(math.ceil(value / grid - 1e-6) * grid, 4)


def snap_down(value, grid=0.005):
    return round(math.floor(value / grid + 1e-6) * grid, 4)


# --------------------------------------------------------------------------
# template: rows, pitches and the routing grid's rows
# --------------------------------------------------------------------------

# the routing grid's rows are this far apart, half the Metal1 pitch
ROW_STEP = 0.17


@dataclass(frozen=True)
class Template:
    frame:      object
    rules:      dict
    nmos_low:   float
    nmos_high:  float
    pmos_low:   float
    pmos_high:  float
    pin_via:    dict
    side_via:   dict

    # contact and pads
    @property
    def contact_half(self):
        """Contact centre to the edge of its diffusion."""
        return round(self.rules["Cnt.a"] / 2 + self.rules["Cnt.c"], 4)

    @property
    def contact_row(self):
        """Least diffusion height that holds a contact."""
        return round(2 * self.contact_half, 4)

    @property
    def pad_half(self):
        """Half the poly pad around a gate contact."""
        return round(self.rules["Cnt.a"] / 2 + self.rules["Cnt.d"], 4)

    @property
    def pad_clear(self):
        """Gate contact centre to the nearest diffusion."""
        return round(self.rules["Cnt.a"] / 2 + self.rules["Cnt.e"], 4)

    # pitches
    def contact_pitch(self, length):
        """Gate centre to the centre of a contact beside it."""
        return round(length / 2 + self.rules["Cnt.f"] + self.rules["Cnt.a"] / 2, 4)

    def poly_pitch(self, left, right):
        """Gate centre to gate centre with uncontacted diffusion between."""
        return round(left / 2 + self.rules["Gat.b"] + right / 2, 4)

    @property
    def break_half(self):
        """Contact centre to the middle of a diffusion break."""
        return round(self.contact_half + self.rules["Act.b"] / 2, 4)

    @property
    def edge(self):
        """Outermost contact centre to the cell side: half Act.b to a neighbour's diffusion,
        and pSD.c inside the pSD that runs past the side."""
        r = self.rules
        side = max(r["Act.b"] / 2, r["pSD.c"] - self.frame.psd_overhang)
        return snap_up(self.contact_half + side)

    @property
    def nmos_finger_max(self):
        return round(self.nmos_high - self.nmos_low, 4)

    @property
    def pmos_finger_max(self):
        return round(self.pmos_high - self.pmos_low, 4)

    def band(self, side, width):
        """Vertical extent of a finger: NMOS on the row floor, PMOS under the row ceiling."""
        if side == "nmos":
            return self.nmos_low, round(self.nmos_low + width, 4)
        return round(self.pmos_high - width, 4), self.pmos_high

    # routing grid rows
    @property
    def rows(self):
        """Rows of the routing grid: up from the lowest NMOS contact to the gap, down from
        the highest PMOS contact to the gap, so that a contact of the narrowest finger of
        each row lies on one."""
        low = round(self.nmos_low + self.contact_half, 4)
        high = round(self.pmos_high - self.contact_half, 4)
        middle = (self.nmos_high + self.pmos_low) / 2
        found = []
        y = low
        while y <= middle + 0.1 + 1e-9:
            found.append(round(y, 4))
            y += ROW_STEP
        top = []
        y = high
        while y > found[-1] + self.rules["M1.a"] + 0.5 * ROW_STEP - 1e-9:
            top.append(round(y, 4))
            y -= ROW_STEP
        # rows past the contacts, where Metal1 still clears the rails
        r = self.rules
        lowest = self.frame.vss_rail.high + r["M1.b"] + r["M1.a"] / 2
        highest = self.frame.vdd_rail.low - r["M1.b"] - r["M1.a"] / 2
        below, above = [], []
        y = low - ROW_STEP
        while y >= lowest - 1e-9:
            below.append(round(y, 4))
            y -= ROW_STEP
        y = high + ROW_STEP
        while y <= highest + 1e-9:
            above.append(round(y, 4))
            y += ROW_STEP
        return tuple(sorted(below) + found + sorted(top) + above)

    @property
    def pad_rows(self):
        """Rows of the grid on which a gate contact clears both full rows."""
        return tuple(y for y in self.rows
                     if self.nmos_high + self.pad_clear - 1e-9 <= y <= self.pmos_low - self.pad_clear + 1e-9)


def build_template(kit="ihp-sg13g2", root=None):
    frame = read_frame(kit, root)
    rules = read_rules(kit, root)
    rows = read_rows(kit, root)
    return Template(frame, rules, rows.nmos.low, rows.nmos.high, rows.pmos.low, rows.pmos.high,
                    read_via("Via1_YY", kit, root), read_via("Via1_XX", kit, root))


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

    @property
    def area(self):
        return (self.x1 - self.x0) * (self.y1 - self.y0)


def box(layer, x, y, half_x, half_y, net=""):
    return Rect(layer, snap(x - half_x), snap(y - half_y), snap(x + half_x), snap(y + half_y), net)


def span(layer, x0, y0, x1, y1, net=""):
    return Rect(layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)), net)


# --------------------------------------------------------------------------
# primitives
# --------------------------------------------------------------------------

def gate_pad(template, x, y, net, metal=None):
    """Poly pad and contact, with a Metal1 pad given as (x0, y0, x1, y1) or the least one."""
    r = template.rules
    half = r["Cnt.a"] / 2
    shapes = [box("GatPoly", x, y, template.pad_half, template.pad_half, net),
              box("Cont", x, y, half, half, net)]
    if metal is None:
        shapes.append(box("Metal1", x, y, half, half + r["M1.c1"], net))
    else:
        shapes.append(span("Metal1", *metal, net))
    return shapes


def via1(template, x, y, net, along="x"):
    """Via1 with its kit pads: Via1_XX (long in x) or Via1_YY (long in y)."""
    via = template.side_via if along == "x" else template.pin_via
    shapes = []
    for layer in ("Via1", "Metal1", "Metal2"):
        x0, y0, x1, y1 = via[layer]
        shapes.append(span(layer, x + x0, y + y0, x + x1, y + y1, net))
    return shapes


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
