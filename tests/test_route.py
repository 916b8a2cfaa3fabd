# ==========================================================================
# test_route.py   grid router: conflicts, blocking, negotiation
# ==========================================================================

import pytest

from erdiv.devices import Rect
from erdiv.errors import RouteError
from erdiv.route import UPPER, VIA, WIRE, Grid, Router, Terminal, blocked_by, conflicts, route

X0    = 0.5
Y0    = 1.0
PITCH = 0.48        # Metal2 column pitch, far enough for no conflict in x


def terminal(net, *nodes):
    return Terminal(net, tuple(nodes))


def columns(count):
    return [round(X0 + i * PITCH, 4) for i in range(count)]


def rows(count, step):
    return [round(Y0 + j * step, 4) for j in range(count)]


def clean(template, grid, routes):
    """Pairs of nets whose uses are the same point or break a spacing rule."""
    conflict, _ = conflicts(template, grid)
    found = []
    nets = sorted(routes)
    for a in nets:
        for b in nets:
            if a < b:
                for use in routes[a].uses:
                    if use in routes[b].uses or set(conflict[use]) & routes[b].uses:
                        found.append((a, b, use))
    return found


# ==========================================================================
# Conflicts between grid points
# ==========================================================================

@pytest.mark.parametrize("dx, clash", [(0.255, True), (0.34, False), (0.339, True)])
def test_conflict_in_x(template, dx, clash):
    grid = Grid([X0, round(X0 + dx, 4)], [Y0], set(), set())
    found, _ = conflicts(template, grid)
    assert ((WIRE, 1, 0) in found[(WIRE, 0, 0)]) == clash
    assert ((WIRE, 0, 0) in found[(WIRE, 1, 0)]) == clash


@pytest.mark.parametrize("dy, clash", [(0.34, False), (0.339, True), (0.17, True)])
def test_conflict_in_y(template, dy, clash):
    grid = Grid([X0], [Y0, round(Y0 + dy, 4)], {0}, set())
    found, _ = conflicts(template, grid)
    assert ((WIRE, 0, 1) in found[(WIRE, 0, 0)]) == clash


def test_conflicts_by_layer(template):
    # a Metal2 point never conflicts with a Metal1 point of the same place
    grid = Grid([X0], [Y0], {0}, {0})
    found, shapes = conflicts(template, grid)
    assert (UPPER, 0, 0) not in found[(WIRE, 0, 0)]
    assert (VIA, 0, 0) in found[(WIRE, 0, 0)]
    assert [rect[0] for rect in shapes[(VIA, 0, 0)]] == ["Metal1", "Metal2"]


# ==========================================================================
# Fixed shapes
# ==========================================================================

def metal_beside(gap, net="B"):
    """Metal1 of a net right of the grid point's Metal1 square, gap um from it."""
    edge = round(X0 + 0.08 + gap, 4)
    return Rect("Metal1", edge, Y0 - 0.2, edge + 0.3, Y0 + 0.2, net)


@pytest.mark.parametrize("gap, blocked", [(0.175, True), (0.18, False), (0.185, False)],
                         ids=["inside", "at_M1.b", "past"])
def test_fixed_metal_blocks_other_nets(template, gap, blocked):
    assert template.rules["M1.b"] == 0.18
    grid = Grid([X0], [Y0], {0}, set())
    fixed = [metal_beside(gap)]
    _, shapes = conflicts(template, grid)
    near, under = blocked_by(template, shapes, fixed)
    assert near.get((WIRE, 0, 0), set()) == ({"B"} if blocked else set())
    assert under == {}
    router = Router(template, grid, {}, fixed)
    assert router.allowed((WIRE, 0, 0), "A") == (not blocked)
    assert router.allowed((WIRE, 0, 0), "B")


def test_point_on_fixed_metal(template):
    grid = Grid([X0], [Y0], {0}, set())
    fixed = [Rect("Metal1", X0 - 0.1, Y0 - 0.1, X0 + 0.1, Y0 + 0.1, "B")]
    _, shapes = conflicts(template, grid)
    _, under = blocked_by(template, shapes, fixed)
    assert under == {(WIRE, 0, 0): {"B"}}
    router = Router(template, grid, {}, fixed)
    assert not router.allowed((WIRE, 0, 0), "A")
    assert router.allowed((WIRE, 0, 0), "B")


# ==========================================================================
# Crossing nets
# ==========================================================================

def crossing(upper):
    """Net A along the middle row from the left column to the right, net B up the
    middle column from the bottom row to the top: in Metal1 alone they must cross."""
    grid = Grid(columns(5), rows(5, 0.51), set(range(5)), upper)
    nets = {"A": [terminal("A", (0, 2)), terminal("A", (4, 2))],
            "B": [terminal("B", (2, 0)), terminal("B", (2, 4))]}
    return grid, nets


def test_crossing_nets_take_metal2(template):
    grid, nets = crossing({2})
    routes, passes = route(template, grid, nets, [])
    assert clean(template, grid, routes) == []
    assert any(kind == UPPER for net in routes.values() for kind, _, _ in net.uses)


def test_crossing_nets_without_metal2_fail(template):
    grid, nets = crossing(set())
    with pytest.raises(RouteError, match="no route clear of other nets after 4 passes") as caught:
        route(template, grid, nets, [], passes=4)
    assert caught.value.points
    assert set(caught.value.points) <= {grid.point(i, j) for i in range(5) for j in range(5)}


def test_joined_terminal_taken_whole(template):
    # a gate pad's Metal1 covers three grid points, already one piece
    grid = Grid(columns(4), rows(3, 0.34), set(range(4)), set())
    pad = Terminal("A", ((1, 2), (2, 2), (3, 2)), True)
    routes, _ = route(template, grid, {"A": [pad, terminal("A", (0, 0))]}, [])
    assert {(WIRE, i, j) for i, j in pad.nodes} <= routes["A"].uses
    assert (WIRE, 0, 0) in routes["A"].uses


# ==========================================================================
# Blocked terminal
# ==========================================================================

def ring(x, y, inner, net="W"):
    """Four Metal1 bars of a net around a point, inner um from it, 0.2 um wide."""
    outer = round(inner + 0.2, 4)
    return [Rect("Metal1", x - outer, y - outer, x + outer, y - inner, net),
            Rect("Metal1", x - outer, y + inner, x + outer, y + outer, net),
            Rect("Metal1", x - outer, y - inner, x - inner, y + inner, net),
            Rect("Metal1", x + inner, y - inner, x + outer, y + inner, net)]


# the router grows its tree from the left terminal, the first by its nodes

@pytest.mark.parametrize("enclosed, inner", [
    (0, 0.2),
    (4, 0.2),
    (4, 0.3),
    (0, 0.3),
], ids=["left_point_blocked", "right_point_blocked", "right_point_free", "left_point_free"])
def test_enclosed_terminal_names_net(template, enclosed, inner):
    grid = Grid(columns(5), rows(5, 0.34), set(range(5)), set())
    x, y = grid.point(enclosed, 2)
    fixed = ring(x, y, inner)
    nets = {"A": [terminal("A", (0, 2)), terminal("A", (4, 2))]}
    router = Router(template, grid, nets, fixed)
    assert router.allowed((WIRE, enclosed, 2), "A") == (inner >= 0.26)
    assert router.allowed((WIRE, 4 - enclosed, 2), "A")
    with pytest.raises(RouteError, match="net A") as caught:
        route(template, grid, nets, fixed)
    assert caught.value.net == "A"
    assert caught.value.points == [(x, y)]


# ==========================================================================
# Negotiation
# ==========================================================================

def detour():
    """Net B rises on the middle column through net A's only way; it can climb over A
    in Metal2 instead, at a cost that the first pass does not pay."""
    grid = Grid(columns(5), rows(3, 0.51), {2}, {2})
    nets = {"A": [terminal("A", (0, 1)), terminal("A", (4, 1))],
            "B": [terminal("B", (2, 0)), terminal("B", (2, 2))]}
    return grid, nets


def test_negotiation_needs_more_than_one_pass(template):
    grid, nets = detour()
    routes, passes = route(template, grid, nets, [])
    assert passes > 1
    assert clean(template, grid, routes) == []
    assert (UPPER, 2, 1) in routes["B"].uses


def test_pass_count_honoured(template):
    grid, nets = detour()
    _, passes = route(template, grid, nets, [])
    with pytest.raises(RouteError, match=f"after {passes - 1} passes"):
        route(template, grid, nets, [], passes=passes - 1)
    assert route(template, grid, nets, [], passes=passes)[1] == passes


def test_no_pass_raises_route_error(template):
    grid, nets = detour()
    with pytest.raises(RouteError):
        route(template, grid, nets, [], passes=0)


def test_router_deterministic(template):
    grid, nets = detour()
    first, _ = route(template, grid, nets, [])
    again, _ = route(template, grid, nets, [])
    assert sorted(first) == sorted(again)
    assert all((first[n].uses, first[n].edges) == (again[n].uses, again[n].edges) for n in first)
