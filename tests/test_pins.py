# ==========================================================================
# test_pins.py   Metal2 on column centrelines and pin access
# ==========================================================================

from pathlib import Path

import pytest

from erdiv.cell import SITE_CLEARANCE, clashes, generate, pin_sites
from erdiv.devices import Rect
from erdiv.netlist import read_spice

CASES = Path(__file__).resolve().parent / "cases" / "bench"


def signal_ports(layout):
    return [label for label in layout.labels if label[0] not in ("VDD", "VSS")]


def column_x(frame, x):
    """The Metal2 column centreline nearest to x."""
    return round(frame.m2_offset + round((x - frame.m2_offset) / frame.m2_pitch) * frame.m2_pitch, 4)


def metal2_off_columns(layout):
    frame = layout.template.frame
    found = []
    for shape in layout.shapes:
        if shape.layer == "Metal2":
            centre = round((shape.x0 + shape.x1) / 2, 4)
            if abs(centre - column_x(frame, centre)) > 1e-6:
                found.append(shape)
    return found


def pins_without_access(layout):
    """Ports without a clear Via1 site, with a site list that the final shapes do not
    give again, or with a label off their pin."""
    found = []
    for net, x, y in signal_ports(layout):
        sites = pin_sites(layout.template, layout.shapes, net)
        pins = [s for s in layout.shapes if s.layer == "Metal1.pin" and s.net == net]
        if not sites or sites != layout.sites[net]:
            found.append((net, "sites"))
        if not any(s.x0 - 1e-6 <= x <= s.x1 + 1e-6 and s.y0 - 1e-6 <= y <= s.y1 + 1e-6 for s in pins):
            found.append((net, "label"))
    return found


# ==========================================================================
# Every cell
# ==========================================================================

def test_metal2_on_column_centrelines(layouts):
    for name, layout in sorted(layouts.items()):
        assert metal2_off_columns(layout) == [], name


def test_every_pin_keeps_a_clear_site(layouts):
    for name, layout in sorted(layouts.items()):
        assert sorted(layout.sites) == sorted(net for net, _, _ in signal_ports(layout)), name
        assert pins_without_access(layout) == [], name


# ==========================================================================
# Via1 landing against other nets' Metal1
# ==========================================================================

X     = 1.2
Y     = 1.6
LEFT  = round(X - 0.08, 4)
RIGHT = round(X + 0.08, 4)
LOW   = round(Y - 0.13, 4)
HIGH  = round(Y + 0.13, 4)


def gate_pad(net="P"):
    """The least Metal1 of a gate pad: 0.16 um wide, 0.26 um high."""
    return Rect("Metal1", X - 0.08, Y - 0.13, X + 0.08, Y + 0.13, net)


def test_pin_vias_of_the_platform(template):
    assert template.pin_via["Metal1"] == (-0.105, -0.145, 0.105, 0.145)
    assert template.pin_via["Metal2"] == (-0.1, -0.145, 0.1, 0.145)
    assert template.side_via["Metal1"] == (-0.145, -0.105, 0.145, 0.105)
    assert template.side_via["Metal2"] == (-0.145, -0.1, 0.145, 0.1)


# Metal1 of other nets on both sides of the pad, gap um from its edges: a Via1_YY
# centred on the pad reaches 0.025 um past each edge, so it clears them by gap - 0.025
@pytest.mark.parametrize("gap, clear", [(0.205, True), (0.2, False)], ids=["past_M1.b", "inside_M1.b"])
@pytest.mark.parametrize("order", ["pin_first", "metal1_first"])
def test_site_metal1_clearance_limit(template, gap, clear, order):
    assert template.rules["M1.b"] == 0.18
    pad = gate_pad()
    left = round(X - 0.08 - gap, 4)
    right = round(X + 0.08 + gap, 4)
    others = [Rect("Metal1", left - 0.3, Y - 1.0, left, Y + 1.0, "Q"),
              Rect("Metal1", right, Y - 1.0, right + 0.3, Y + 1.0, "R")]
    shapes = [pad] + others if order == "pin_first" else others + [pad]
    expected = [(X, LOW), (X, Y), (X, HIGH)] if clear else []
    assert pin_sites(template, shapes, "P") == expected


def test_lone_pad_sites(template):
    sites = pin_sites(template, [gate_pad()], "P")
    assert sorted(sites) == sorted((x, y) for x in (LEFT, X, RIGHT) for y in (LOW, Y, HIGH))


def test_pin_beside_the_rail_has_no_site(template):
    low = template.frame.vss_rail.high
    pin = Rect("Metal1", X - 0.08, low - 0.2, X + 0.08, low, "P")
    assert pin_sites(template, [pin], "P") == []


# ==========================================================================
# Cell Metal2 kept from a pin's Via1
# ==========================================================================

@pytest.mark.parametrize("short, columns", [(0.0, 3), (0.005, 2)], ids=["at_clearance", "inside"])
def test_site_clearance_from_metal2(template, short, columns):
    # Metal2 of another net right of the pad, centre to centre from its right edge
    centre = round(X + 0.08 + SITE_CLEARANCE - short, 4)
    other = Rect("Metal2", centre - 0.1, Y - 1.0, centre + 0.1, Y + 1.0, "Q")
    sites = pin_sites(template, [gate_pad(), other], "P")
    assert sorted({x for x, _ in sites}) == [LEFT, X, RIGHT][:columns]


def test_own_metal2_does_not_block(template):
    own = Rect("Metal2", X - 0.1, Y - 1.0, X + 0.1, Y + 1.0, "P")
    assert pin_sites(template, [gate_pad(), own], "P") == pin_sites(template, [gate_pad()], "P")


def test_lane_edge_hand_calculation(template):
    # half a contact (0.08), its Activ enclosure (0.07) and 0.11 um more, so that
    # the pSD running 0.07 um past the cell side encloses the Activ by pSD.c (0.18)
    assert template.frame.psd_overhang == pytest.approx(0.07)
    assert template.edge == pytest.approx(0.26)


# ==========================================================================
# A case with eight input pins
# ==========================================================================

def test_or8_case_draws_with_every_pin_clear(template):
    layout = generate(read_spice(CASES / "bench_domino_or8.spice"), template)
    assert clashes(layout.template, layout.shapes) == []
    assert metal2_off_columns(layout) == []
    assert pins_without_access(layout) == []
