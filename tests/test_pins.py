# ==========================================================================
# test_pins.py   Metal2 on column centrelines and pin access
# ==========================================================================

from pathlib import Path

import pytest

from erdiv.cell import clashes, column_x, generate, lane_origin, pin_sites, place_origins
from erdiv.devices import Rect
from erdiv.netlist import read_spice

CASES = Path(__file__).resolve().parent / "cases" / "bench"

SIGNAL_LAYERS = ("Metal1", "Metal2")


def signal_ports(layout):
    return [label for label in layout.labels if label[0] not in ("VDD", "VSS")]


# ==========================================================================
# Every cell
# ==========================================================================

def test_metal2_on_column_centrelines(layouts):
    for name, layout in sorted(layouts.items()):
        frame = layout.template.frame
        for shape in layout.shapes:
            if shape.layer != "Metal2":
                continue
            centre = round((shape.x0 + shape.x1) / 2, 4)
            assert centre == pytest.approx(column_x(frame, centre), abs=1e-6), (name, shape)


def test_every_pin_keeps_a_clear_site(layouts):
    for name, layout in sorted(layouts.items()):
        assert layout.blocked == [], name
        for net, x, y in signal_ports(layout):
            seed = next(s for s in layout.shapes if s.layer == "Metal1.pin" and s.net == net)
            seed = Rect("Metal1", seed.x0, seed.y0, seed.x1, seed.y1, net)
            sites = pin_sites(layout.template, layout.shapes, net, seed, layout.width)
            assert sites, f"{name}: pin {net} has no clear Via1 site"
            assert (x, y) in sites, f"{name}: label {net} at ({x}, {y}) is not on a clear site"


# ==========================================================================
# Clearance of a pin's Via1 from other nets' Metal2
# ==========================================================================

TRACK  = 1.26
COLUMN = 0.48


def lone_pin(net="P"):
    """A pin over exactly one crossing of the block grid."""
    return Rect("Metal1", COLUMN - 0.08, TRACK - 0.08, COLUMN + 0.08, TRACK + 0.08, net)


def metal2_above(gap, net="Q"):
    """Metal2 in the pin's column, its lower edge gap um above the Metal2 of a Via1_XX,
    the via whose Metal2 is narrower in y."""
    low = round(TRACK + 0.1 + gap, 4)
    return Rect("Metal2", COLUMN - 0.1, low, COLUMN + 0.1, low + 1.0, net)


def test_pin_vias_of_the_platform(template):
    assert template.pin_via["Metal1"] == (-0.105, -0.145, 0.105, 0.145)
    assert template.pin_via["Metal2"] == (-0.1, -0.145, 0.1, 0.145)
    assert template.side_via["Metal1"] == (-0.145, -0.105, 0.145, 0.105)
    assert template.side_via["Metal2"] == (-0.145, -0.1, 0.145, 0.1)


@pytest.mark.parametrize("gap, clear", [(0.21, True), (0.205, False)], ids=["at_M2.b", "past_M2.b"])
@pytest.mark.parametrize("order", ["pin_first", "metal2_first"])
def test_site_clearance_limit(template, gap, clear, order):
    assert template.rules["M2.b"] == 0.21
    pin = lone_pin()
    shapes = [pin, metal2_above(gap)]
    if order == "metal2_first":
        shapes.reverse()
    sites = pin_sites(template, shapes, "P", pin, 4.32)
    assert sites == ([(COLUMN, TRACK)] if clear else [])


@pytest.mark.parametrize("offset, clear", [(0.48, True), (0.0, False)], ids=["next_column", "same_column"])
def test_site_clearance_beside(template, offset, clear):
    pin = lone_pin()
    other = Rect("Metal2", COLUMN + offset - 0.1, 0.5, COLUMN + offset + 0.1, 3.0, "Q")
    sites = pin_sites(template, [other, pin], "P", pin, 4.32)
    assert sites == ([(COLUMN, TRACK)] if clear else [])


# Metal1 of another net beside the pin's via: in x the Via1_YY pad is the
# narrower (0.105 um from the centre), in y the Via1_XX pad (0.105 um)
@pytest.mark.parametrize("gap, clear", [(0.18, True), (0.175, False)], ids=["at_M1.b", "past_M1.b"])
@pytest.mark.parametrize("side", ["beside", "above"])
@pytest.mark.parametrize("order", ["pin_first", "metal1_first"])
def test_site_metal1_clearance_limit(template, gap, clear, side, order):
    assert template.rules["M1.b"] == 0.18
    pin = lone_pin()
    if side == "beside":
        edge = round(COLUMN - 0.105 - gap, 4)
        other = Rect("Metal1", edge - 0.5, TRACK - 0.08, edge, TRACK + 0.08, "Q")
    else:
        edge = round(TRACK + 0.105 + gap, 4)
        other = Rect("Metal1", COLUMN - 0.08, edge, COLUMN + 0.08, edge + 0.5, "Q")
    shapes = [pin, other] if order == "pin_first" else [other, pin]
    assert pin_sites(template, shapes, "P", pin, 4.32) == ([(COLUMN, TRACK)] if clear else [])


def test_site_metal1_blocked_both_ways(template):
    pin = lone_pin()
    beside = Rect("Metal1", COLUMN - 0.105 - 0.175 - 0.5, TRACK - 0.08, COLUMN - 0.105 - 0.175, TRACK + 0.08, "Q")
    above = Rect("Metal1", COLUMN - 0.08, TRACK + 0.105 + 0.175, COLUMN + 0.08, TRACK + 0.8, "R")
    assert pin_sites(template, [pin, beside], "P", pin, 4.32) == []
    assert pin_sites(template, [pin, above], "P", pin, 4.32) == []
    assert pin_sites(template, [pin, beside, above], "P", pin, 4.32) == []


def test_own_metal2_does_not_block(template):
    pin = lone_pin()
    assert pin_sites(template, [pin, metal2_above(0.0, net="P")], "P", pin, 4.32) == [(COLUMN, TRACK)]


def test_pin_off_the_grid_has_no_site(template):
    pin = Rect("Metal1", 0.6, TRACK - 0.08, 0.9, TRACK + 0.08, "P")
    assert pin_sites(template, [pin], "P", pin, 4.32) == []
    off_row = Rect("Metal1", 0.4, 1.4, 1.2, 1.56, "P")
    assert pin_sites(template, [off_row], "P", off_row, 4.32) == []


def test_site_through_joined_metal1(template):
    seed = Rect("Metal1", 0.6, TRACK - 0.08, 0.9, TRACK + 0.08, "P")
    stub = Rect("Metal1", 0.82, TRACK - 0.08, 1.04, 2.2, "P")
    far = Rect("Metal1", 2.8, TRACK - 0.08, 3.0, TRACK + 0.08, "P")
    sites = pin_sites(template, [seed, stub, far], "P", seed, 4.32)
    assert sites == [(0.96, TRACK), (0.96, 1.68), (0.96, 2.10)]


# ==========================================================================
# Lane origin
# ==========================================================================

@pytest.mark.parametrize("lanes", [[2, 7], [7, 2]], ids=["low_first", "high_first"])
def test_origin_brings_metal2_lanes_to_columns(template, lanes):
    # hand calculation: lanes 2 and 7 are 1.70 um apart, 0.22 um short of four
    # column pitches, so their offsets add to at least 0.22 um. That holds for
    # origins of 0.33 to 0.50 um and 0.76 to 0.81 um, and 0.50 um is the one
    # nearest the middle of the slack (0.57 um).
    assert template.lane_pitch == 0.34 and template.frame.m2_pitch == 0.48
    best = place_origins(template, 0.33, 0.48, lanes)[0]
    offsets = [abs(column_x(template.frame, best + lane * 0.34) - (best + lane * 0.34)) for lane in lanes]
    assert best == pytest.approx(0.50)
    assert sum(offsets) == pytest.approx(0.22)


def test_lane_origin_hand_calculation(template):
    # half a contact (0.08), its Activ enclosure (0.07) and 0.11 um more, so that
    # the pSD running 0.07 um past the cell side encloses the Activ by pSD.c (0.18)
    origin, edge = lane_origin(template)
    assert template.frame.psd_overhang == pytest.approx(0.07)
    assert edge == pytest.approx(0.26)
    assert origin == pytest.approx(0.26)


# ==========================================================================
# A case that needs its pins freed
# ==========================================================================

def test_or8_case_draws_with_every_pin_clear(template):
    # the OR8's Metal2 crossings rise between its eight input pins, so it draws
    # only where pins are moved to their free side or routed from the top track
    circuit = read_spice(CASES / "bench_domino_or8.spice")
    layout = generate(circuit, template)
    assert layout.blocked == []
    assert clashes(layout.template, layout.shapes) == []
    for shape in layout.shapes:
        if shape.layer == "Metal2":
            centre = round((shape.x0 + shape.x1) / 2, 4)
            assert centre == pytest.approx(column_x(template.frame, centre), abs=1e-6)
    for net, x, y in signal_ports(layout):
        seed = next(s for s in layout.shapes if s.layer == "Metal1.pin" and s.net == net)
        seed = Rect("Metal1", seed.x0, seed.y0, seed.x1, seed.y1, net)
        assert (x, y) in pin_sites(layout.template, layout.shapes, net, seed, layout.width), net
