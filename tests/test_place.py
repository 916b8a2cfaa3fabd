# ==========================================================================
# test_place.py   folding, row orders and placement determinism
# ==========================================================================

import pytest

from erdiv.circuits.domino import and2
from erdiv.netlist import Device
from erdiv.place import Finger, breaks, fold, placements, row_orders

LIMIT = 0.54


def device(width, name="MN", kind="nmos"):
    return Device(name, kind, "d", "g", "s", width, 0.13)


def nanometres(width):
    value = width * 1000
    assert abs(value - round(value)) < 1e-6, f"{width} is not a whole number of nanometres"
    return int(round(value))


def on_grid(width):
    return nanometres(width) % 5 == 0


# ==========================================================================
# Folding
# ==========================================================================

def test_fold_splits_into_two_fingers():
    fingers = fold(device(0.75), LIMIT)
    assert len(fingers) == 2
    assert sum(nanometres(f.width) for f in fingers) == 750
    assert all(on_grid(f.width) for f in fingers)
    assert all(f.width <= LIMIT for f in fingers)


def test_fold_keeps_terminals():
    fingers = fold(device(0.75), LIMIT)
    assert {(f.device, f.kind, f.left, f.gate, f.right) for f in fingers} == {("MN", "nmos", "d", "g", "s")}


@pytest.mark.parametrize("width, count", [(0.54, 1), (0.545, 2), (1.08, 2), (1.085, 3)])
def test_fold_at_limit(width, count):
    fingers = fold(device(width), LIMIT)
    assert len(fingers) == count
    assert sum(nanometres(f.width) for f in fingers) == nanometres(width)
    assert all(on_grid(f.width) for f in fingers)


def test_fold_keeps_every_finger_within_limit():
    over = []
    for step in range(30, 1001):
        width = round(step * 0.005, 4)
        fingers = fold(device(width), LIMIT)
        if max(f.width for f in fingers) > LIMIT + 1e-9:
            over.append((width, [f.width for f in fingers]))
    assert over == []


# ==========================================================================
# Row orders
# ==========================================================================

def series_stack():
    return [
        Finger("MN_a",    "nmos", "dyn", "A",   "s1",  0.45),
        Finger("MN_b",    "nmos", "s1",  "B",   "s2",  0.45),
        Finger("MN_foot", "nmos", "s2",  "CLK", "VSS", 0.45),
    ]


def test_series_stack_has_no_breaks():
    orders = row_orders(series_stack())
    assert orders
    assert all(breaks(order) == 0 for order in orders)
    assert all(sorted(f.device for f in order) == ["MN_a", "MN_b", "MN_foot"] for order in orders)


def test_unjoined_devices_need_one_break():
    fingers = [Finger("M1", "nmos", "a", "g1", "b", 0.3), Finger("M2", "nmos", "c", "g2", "d", 0.3)]
    orders = row_orders(fingers)
    assert orders
    assert all(breaks(order) == 1 for order in orders)


def test_row_orders_deterministic():
    assert row_orders(series_stack()) == row_orders(series_stack())


def test_placements_deterministic(template):
    first = placements(and2(), template)
    second = placements(and2(), template)
    assert first
    assert first == second
