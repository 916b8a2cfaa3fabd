# ==========================================================================
# test_cell.py   own spacing check, notch fill and drawn cells
# ==========================================================================

import klayout.db as kdb
import pytest

from erdiv.cell import clashes, fill_notches, pieces, problems, small_metal
from erdiv.circuits import registry
from erdiv.devices import Rect

SPACE = {"Metal1": "M1.b", "Metal2": "M2.b", "GatPoly": "Gat.b"}


def metal(x0, y0, x1, y1, net="A"):
    return Rect("Metal1", x0, y0, x1, y1, net)


def space_faults(shapes, layer, limit):
    """Second measurement: KLayout's space check, notches included, on the merged layer."""
    region = kdb.Region()
    for s in shapes:
        if s.layer == layer:
            region.insert(kdb.Box(*(round(value * 1000) for value in (s.x0, s.y0, s.x1, s.y1))))
    region.merge()
    return region.space_check(round(limit * 1000), False, kdb.Metrics.Euclidian).count()


# ==========================================================================
# Own spacing check
# ==========================================================================

def test_joined_rectangles_are_one_piece(template):
    # two arms 0.17 um apart, both standing on one bar; the kit's M1.b counts the
    # notch between them, so the own check leaves it to fill_notches
    left, right, bar = metal(0.0, 0.2, 0.2, 1.0), metal(0.37, 0.2, 0.57, 1.0), metal(0.0, 0.0, 0.57, 0.2)
    found = pieces([left, right, bar])
    assert found[id(left)] == found[id(right)] == found[id(bar)]
    assert clashes(template, [left, right, bar]) == []
    assert space_faults([left, right, bar], "Metal1", 0.18) == 1


def test_unjoined_rectangles_of_one_net_clash(template):
    left, right = metal(0.0, 0.2, 0.2, 1.0), metal(0.37, 0.2, 0.57, 1.0)
    found = clashes(template, [left, right])
    assert [(layer, gap) for layer, _, _, gap in found] == [("Metal1", pytest.approx(0.17))]


@pytest.mark.parametrize("gap, clash", [(0.179, True), (0.18, False), (0.0, True)],
                         ids=["inside", "at_M1.b", "touching"])
@pytest.mark.parametrize("order", ["left_first", "right_first"])
def test_different_nets_spacing(template, gap, clash, order):
    assert template.rules["M1.b"] == 0.18
    shapes = [metal(0.0, 0.0, 0.2, 1.0, "A"), metal(round(0.2 + gap, 4), 0.0, 0.6, 1.0, "B")]
    if order == "right_first":
        shapes.reverse()
    assert bool(clashes(template, shapes)) == clash


def test_diagonal_gap_clash(template):
    # corners 0.12 um apart in x and y, 0.17 um apart in a straight line
    shapes = [metal(0.0, 0.0, 0.2, 0.2, "A"), metal(0.32, 0.32, 0.5, 0.5, "B")]
    assert [round(gap, 3) for _, _, _, gap in clashes(template, shapes)] == [0.17]


# ==========================================================================
# Notch fill
# ==========================================================================

def test_notch_filled(template):
    left, right = metal(0.0, 0.0, 0.3, 0.16), metal(0.4, 0.0, 0.7, 0.16)
    added = fill_notches(template, [left, right])
    assert set(added) == {metal(0.3, 0.0, 0.4, 0.16)}
    assert clashes(template, [left, right] + added) == []
    assert space_faults([left, right] + added, "Metal1", 0.18) == 0


@pytest.mark.parametrize("height, filled", [(0.17, False), (0.18, True)], ids=["inside", "at_M1.b"])
def test_notch_not_filled_beside_another_net(template, height, filled):
    # another net's Metal1 above the gap, height um over the top of the fill
    left, right = metal(0.0, 0.0, 0.3, 0.16), metal(0.4, 0.0, 0.7, 0.16)
    other = metal(0.27, round(0.16 + height, 4), 0.43, 0.6, "B")
    added = fill_notches(template, [left, right, other])
    assert set(added) == ({metal(0.3, 0.0, 0.4, 0.16)} if filled else set())


def test_notch_filled_once(template):
    assert len(fill_notches(template, [metal(0.0, 0.0, 0.3, 0.16), metal(0.4, 0.0, 0.7, 0.16)])) == 1


def test_notch_of_unnamed_shapes_not_filled(template):
    assert fill_notches(template, [metal(0.0, 0.0, 0.3, 0.16, ""), metal(0.4, 0.0, 0.7, 0.16, "")]) == []


# ==========================================================================
# Drawn cells
# ==========================================================================

def test_every_cell_generated(layouts):
    assert sorted(layouts) == sorted(registry())


def test_drawn_cells_pass_own_check(layouts, template):
    for name, layout in sorted(layouts.items()):
        assert clashes(template, layout.shapes) == [], name
        assert small_metal(template, layout.shapes) == [], name
        assert problems(template, layout) == ("", None), name


@pytest.mark.parametrize("layer", sorted(SPACE))
def test_drawn_cells_pass_kit_space_check(layouts, template, layer):
    for name, layout in sorted(layouts.items()):
        assert space_faults(layout.shapes, layer, template.rules[SPACE[layer]]) == 0, name


def test_every_net_routed(layouts):
    for name, layout in sorted(layouts.items()):
        assert layout.passes >= 1, name
        for net, routed in sorted(layout.routes.items()):
            assert routed.net == net and routed.uses, (name, net)
