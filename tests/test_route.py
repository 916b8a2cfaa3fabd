# ==========================================================================
# test_route.py   channel tracks, density, stubs and split gates
# ==========================================================================

import re

import pytest

from erdiv.cell import clashes
from erdiv.circuits import registry
from erdiv.devices import Rect
from erdiv.errors import RouteError
from erdiv.place import Finger, Lane
from erdiv.route import Route, Terminal, assign, channel_terminals, density, report, stub_blocked

REPORT = re.compile(
    r"(?P<name>\S+): tracks needed (?P<needed>\d+) \(channel density\), "
    r"used (?P<used>\d+), available (?P<available>\d+), Metal2 crossings (?P<crossings>\d+)")


def report_problems(line):
    match = REPORT.fullmatch(line)
    if not match:
        raise ValueError(f"track report line not understood: {line!r}")
    needed, used, available = (int(match.group(key)) for key in ("needed", "used", "available"))
    problems = []
    if needed > available:
        problems.append(f"{needed} tracks needed, {available} available")
    if used > available:
        problems.append(f"{used} tracks used, {available} available")
    return problems


def signal_ports(name):
    return [port for port in registry()[name]().ports if port not in ("VDD", "VSS")]


# ==========================================================================
# Track report of every cell
# ==========================================================================

def test_every_cell_generated(layouts):
    assert sorted(layouts) == sorted(registry())


def test_track_report_every_cell(layouts, template):
    for name, layout in sorted(layouts.items()):
        line = report(name, layout.route)
        print(line)
        assert report_problems(line) == []
        assert layout.route.available == len(template.tracks)
        assert layout.route.used == len(set(layout.route.tracks.values()))


@pytest.mark.parametrize("needed, used, available, count", [
    (4, 4, 4, 0),
    (5, 4, 4, 1),
    (4, 5, 4, 1),
    (5, 5, 4, 2),
])
def test_report_check_limits(needed, used, available, count):
    route = Route({}, {}, [], needed, used, available)
    assert len(report_problems(report("cell", route))) == count


def test_report_check_rejects_garbled_line():
    with pytest.raises(ValueError, match="not understood"):
        report_problems("cell: tracks needed four, used 4, available 4, Metal2 crossings 0")


# ==========================================================================
# Channel short of tracks
# ==========================================================================

NETS = ["n0", "n1", "n2", "n3", "n4"]


def finger(kind, left, gate, right):
    return Finger(f"M{gate}", kind, left, gate, right, 0.3)


# five nets whose trunks all cross lanes 8 to 10
def staggered_rows():
    def row(kind, prefix):
        lanes = [Lane(diffusion=NETS[0])]
        for index, (left, right) in enumerate(zip(NETS, NETS[1:]), 1):
            lanes += [Lane(finger=finger(kind, left, f"{prefix}{index}", right)), Lane(diffusion=right)]
        return lanes

    top = row("pmos", "t") + [Lane()] * 10
    bottom = [Lane()] * 10 + row("nmos", "b")
    return top, bottom


@pytest.fixture
def short_channel():
    top, bottom = staggered_rows()
    channel = channel_terminals(top, bottom, [])
    assert sorted(channel.nets) == NETS
    spans = {net: (min(t.lane for t in ts), max(t.lane for t in ts)) for net, ts in channel.nets.items()}
    assert density(spans) == 5
    return channel


def test_five_tracks_route_five_nets(short_channel):
    routes = assign(short_channel, [], 5)
    assert routes
    assert all(route.used == 5 and route.needed == 5 for route in routes)


@pytest.mark.parametrize("available", [4, 0])
def test_short_channel_raises_route_error(short_channel, available):
    with pytest.raises(RouteError) as caught:
        assign(short_channel, [], available)
    error = caught.value
    assert error.net in NETS
    assert error.needed == 5
    assert error.available == available
    assert f"net {error.net}" in str(error)
    assert f"5 needed, {available} available" in str(error)


# ==========================================================================
# Channel density
# ==========================================================================

@pytest.mark.parametrize("spans, expected", [
    ({},                                                      0),
    ({"a": (0, 3)},                                           1),
    ({"a": (4, 6)},                                           1),
    ({"a": (0, 5), "b": (1, 2)},                              2),
    ({"b": (1, 2), "a": (0, 5)},                              2),
    ({"a": (0, 2), "b": (2, 4)},                              2),
    ({"a": (0, 1), "b": (2, 3)},                              1),
    ({"a": (0, 6), "b": (1, 3), "c": (2, 5), "d": (5, 6)},    3),
    ({"d": (5, 6), "c": (2, 5), "b": (1, 3), "a": (0, 6)},    3),
    ({"a": (0, 2), "b": (3, 5), "c": (6, 8), "d": (1, 7)},    2),
])
def test_density_hand_count(spans, expected):
    assert density(spans) == expected


# ==========================================================================
# Stubs crossing other trunks
# ==========================================================================

SPANS = {"low": (0, 4), "high": (0, 4), "away": (6, 8)}


@pytest.mark.parametrize("tracks", [
    {"low": 0, "high": 2, "away": 1},
    {"away": 1, "high": 2, "low": 0},
], ids=["low_first", "high_first"])
def test_bottom_stub_blocked_by_lower_trunk(tracks):
    assert stub_blocked("high", Terminal(2, "bottom"), tracks, SPANS)
    assert not stub_blocked("low", Terminal(2, "bottom"), tracks, SPANS)
    assert stub_blocked("high", Terminal(4, "bottom"), tracks, SPANS)


@pytest.mark.parametrize("tracks", [
    {"low": 0, "high": 2, "away": 1},
    {"away": 1, "high": 2, "low": 0},
], ids=["low_first", "high_first"])
def test_top_stub_blocked_by_higher_trunk(tracks):
    assert stub_blocked("low", Terminal(2, "top"), tracks, SPANS)
    assert not stub_blocked("high", Terminal(2, "top"), tracks, SPANS)
    assert stub_blocked("low", Terminal(0, "top"), tracks, SPANS)


def test_stub_beside_trunk_not_blocked():
    tracks = {"away": 0, "high": 2}
    spans = {"away": (3, 8), "high": (0, 2)}
    assert not stub_blocked("high", Terminal(2, "bottom"), tracks, spans)
    assert stub_blocked("high", Terminal(3, "bottom"), tracks, dict(spans, high=(0, 3)))


# ==========================================================================
# Split gates
# ==========================================================================

def split_channel(upper, lower):
    top = [Lane(diffusion="VDD"), Lane(finger=Finger("MP", "pmos", "VDD", upper, "Y", 0.3)), Lane(diffusion="Y")]
    bottom = [Lane(diffusion="VSS"), Lane(finger=Finger("MN", "nmos", "VSS", lower, "Y", 0.3)), Lane(diffusion="Y")]
    channel = channel_terminals(top, bottom, [upper, lower, "Y"])
    assert channel.split == [(1, lower, upper)]
    return channel


def split_gaps(channel, routes):
    return [route.tracks[upper] - route.tracks[lower]
            for route in routes for _, lower, upper in channel.split]


@pytest.mark.parametrize("upper, lower", [("P", "N"), ("N", "P")])
def test_split_gate_tracks_two_apart(upper, lower):
    channel = split_channel(upper, lower)
    routes = assign(channel, [upper, lower, "Y"], 4)
    assert routes
    assert min(split_gaps(channel, routes)) >= 2


@pytest.mark.parametrize("upper, lower", [("P", "N"), ("N", "P")])
def test_split_gate_needs_three_tracks(upper, lower):
    channel = split_channel(upper, lower)
    with pytest.raises(RouteError):
        assign(channel, [upper, lower, "Y"], 2)
    routes = assign(channel, [upper, lower, "Y"], 3)
    assert split_gaps(channel, routes) == [2] * len(routes)


def test_split_gates_in_every_cell(layouts):
    for name, layout in sorted(layouts.items()):
        channel = channel_terminals(layout.top, layout.bottom, signal_ports(name))
        for _, lower, upper in channel.split:
            gap = layout.route.tracks[upper] - layout.route.tracks[lower]
            assert gap >= 2, f"{name}: {lower} and {upper} tracks {gap} apart"


# ==========================================================================
# Own spacing check
# ==========================================================================

def metal1(x0, x1, net):
    return Rect("Metal1", x0, 1.0, x1, 2.0, net)


@pytest.mark.parametrize("gap, reported", [(0.17, True), (0.18, False), (0.0, True)],
                         ids=["gap_0.17", "gap_0.18", "touching"])
@pytest.mark.parametrize("order", ["left_first", "right_first"])
def test_clashes_metal1_spacing(template, gap, reported, order):
    assert template.rules["M1.b"] == 0.18
    left = metal1(1.0, 1.16, "a")
    right = metal1(round(1.16 + gap, 4), round(1.32 + gap, 4), "b")
    shapes = [left, right] if order == "left_first" else [right, left]
    found = clashes(template, shapes)
    assert len(found) == (1 if reported else 0), found
    if reported:
        layer, first, second, distance = found[0]
        assert layer == "Metal1"
        assert {first.net, second.net} == {"a", "b"}
        assert distance == pytest.approx(gap)


@pytest.mark.parametrize("order", ["lower_first", "upper_first"])
def test_clashes_vertical_gap(template, order):
    lower = Rect("Metal1", 1.0, 1.0, 2.0, 1.16, "a")
    upper = Rect("Metal1", 1.0, 1.33, 2.0, 1.49, "b")
    shapes = [lower, upper] if order == "lower_first" else [upper, lower]
    assert len(clashes(template, shapes)) == 1
    clear = Rect("Metal1", 1.0, 1.34, 2.0, 1.5, "b")
    assert clashes(template, [lower, clear]) == [] and clashes(template, [clear, lower]) == []


def test_clashes_overlap_of_different_nets(template):
    found = clashes(template, [metal1(1.0, 1.3, "a"), metal1(1.2, 1.5, "b")])
    assert len(found) == 1 and found[0][3] == 0.0


def test_no_clashes_in_generated_cells(layouts, template):
    for name, layout in sorted(layouts.items()):
        assert clashes(template, layout.shapes) == [], name
