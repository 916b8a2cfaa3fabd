# ==========================================================================
# test_route.py   channel tracks, density, stubs and split gates
# ==========================================================================

import re

import pytest

from erdiv import devices
from erdiv.cell import clashes
from erdiv.circuits import registry
from erdiv.devices import Rect
from erdiv.errors import RouteError
from erdiv.place import Finger, Lane
from erdiv.route import (SEARCH_LIMIT, Channel, Route, Terminal, assign, break_cycles, channel_terminals, crowded,
                         constraint_graph, cyclic_trunks, density, jog_spans, lower_bound, report, respan, respan_chain,
                         search_order,
                         stub_blocked)

REPORT = re.compile(
    r"(?P<name>\S+): window (?P<low>[0-9.]+)-(?P<high>[0-9.]+) um, "
    r"finger limit NMOS (?P<nmos>[0-9.]+) um PMOS (?P<pmos>[0-9.]+) um, "
    r"tracks needed (?P<needed>\d+), channel density (?P<density>\d+), used (?P<used>\d+), "
    r"available (?P<available>\d+), Metal2 crossings (?P<crossings>\d+), "
    r"doglegs (?P<doglegs>\d+), width (?P<width>[0-9.]+) um")


def report_problems(line, pitch=0.42):
    match = REPORT.fullmatch(line)
    if not match:
        raise ValueError(f"track report line not understood: {line!r}")
    needed, dense, used, available = (int(match.group(key))
                                      for key in ("needed", "density", "used", "available"))
    window = round((float(match.group("high")) - float(match.group("low"))) / pitch) + 1
    problems = []
    if needed > available:
        problems.append(f"{needed} tracks needed, {available} available")
    if dense > needed:
        problems.append(f"channel density {dense} over the {needed} tracks needed")
    if used > available:
        problems.append(f"{used} tracks used, {available} available")
    if window != available:
        problems.append(f"window of {window} tracks, {available} available")
    return problems


def signal_ports(name):
    return [port for port in registry()[name]().ports if port not in ("VDD", "VSS")]


# ==========================================================================
# Track report of every cell
# ==========================================================================

def test_every_cell_generated(layouts):
    assert sorted(layouts) == sorted(registry())


def test_track_report_every_cell(layouts, template):
    windows = {w.window: w for w in devices.windows(template)}
    for name, layout in sorted(layouts.items()):
        line = report(name, layout.route, layout.template, layout.width)
        print(line)
        assert report_problems(line) == []
        window = windows[layout.template.window]
        assert layout.route.available == len(window.tracks)
        assert layout.route.used == len(set(layout.route.tracks.values()))
        match = REPORT.fullmatch(line)
        assert float(match.group("nmos")) == pytest.approx(window.nmos_finger_max)
        assert float(match.group("pmos")) == pytest.approx(window.pmos_finger_max)


def test_fingers_within_window_limits(layouts):
    for name, layout in sorted(layouts.items()):
        for lanes, limit in ((layout.top, layout.template.pmos_finger_max),
                             (layout.bottom, layout.template.nmos_finger_max)):
            widths = [lane.finger.width for lane in lanes if lane.finger]
            assert widths and max(widths) <= limit + 1e-9, (name, widths, limit)


@pytest.mark.parametrize("needed, used, available, count", [
    (3, 3, 3, 0),
    (4, 3, 3, 1),
    (3, 4, 3, 1),
    (4, 4, 3, 2),
])
def test_report_check_limits(template, needed, used, available, count):
    window = devices.windows(template)[1]
    assert len(window.tracks) == 3
    route = Route({}, {}, [], needed, used, available)
    assert len(report_problems(report("cell", route, window, 3.36))) == count


@pytest.mark.parametrize("needed, dense, count", [(3, 3, 0), (3, 4, 1), (4, 3, 0)])
def test_report_check_density_within_needed(template, needed, dense, count):
    window = devices.windows(template)[1]
    route = Route({}, {}, [], needed, 3, 3, density=dense)
    problems = report_problems(report("cell", route, window, 3.36))
    assert len([p for p in problems if p.startswith("channel density")]) == count


def test_lower_bound_of_graph():
    assert lower_bound(crossed_channel(), 2, False) is None
    assert lower_bound(break_cycles(crossed_channel(), limit=1), 2, False) == 3
    assert lower_bound(crossed_channel(), 2, True) == 2


def test_report_check_window_against_available(template):
    window = devices.windows(template)[0]
    route = Route({}, {}, [], 3, 3, 3)
    assert report_problems(report("cell", route, window, 3.36)) == ["window of 4 tracks, 3 available"]


def test_report_check_rejects_garbled_line(template):
    line = report("cell", Route({}, {}, [], 4, 4, 4), devices.windows(template)[0], 4.32)
    with pytest.raises(ValueError, match="not understood"):
        report_problems(line.replace("tracks needed 4", "tracks needed four"))
    with pytest.raises(ValueError, match="not understood"):
        report_problems(line.replace(", width 4.32 um", ""))


# ==========================================================================
# Track windows
# ==========================================================================

# hand calculation from the rules: a row edge sits 0.24 um from its outer track
# (half a 0.16 um wire, 0.18 um spacing, less 0.02 um of contact inset), within
# the NMOS row 0.48 to 1.44 um and the PMOS row 2.34 to 3.30 um
WINDOWS = [
    ((1.26, 1.68, 2.10, 2.52), 0.54, 0.54),
    ((1.26, 1.68, 2.10),       0.54, 0.96),
    ((1.68, 2.10, 2.52),       0.96, 0.54),
    ((1.68, 2.10),             0.96, 0.96),
]


def test_windows_and_finger_limits(template):
    found = [(w.tracks, w.nmos_finger_max, w.pmos_finger_max) for w in devices.windows(template)]
    assert len(found) == len(WINDOWS)
    for (tracks, nmos, pmos), (want_tracks, want_nmos, want_pmos) in zip(found, WINDOWS):
        assert tracks == pytest.approx(want_tracks)
        assert nmos == pytest.approx(want_nmos)
        assert pmos == pytest.approx(want_pmos)


@pytest.mark.parametrize("row, track, fits", [
    ("NMOS", 1.02,  True),
    ("NMOS", 1.015, False),
    ("PMOS", 2.76,  True),
    ("PMOS", 2.765, False),
])
def test_window_row_limits(template, row, track, fits):
    # a one-track window at a row's limit leaves it a finger of one contact row
    if fits:
        found = devices.window(template, (track,))
        limit = found.nmos_finger_max if row == "NMOS" else found.pmos_finger_max
        assert limit == pytest.approx(template.contact_row)
    else:
        with pytest.raises(ValueError, match=f"no {row} row"):
            devices.window(template, (track,))


def test_window_needs_a_track(template):
    with pytest.raises(ValueError, match="at least one track"):
        devices.window(template, ())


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
    with pytest.raises(RouteError, match="split gates") as caught:
        assign(channel, [upper, lower, "Y"], 2)
    assert caught.value.needed == 3 and caught.value.available == 2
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


# ==========================================================================
# Vertical constraints and doglegs
# ==========================================================================

def crossed_channel():
    """a must lie over b at lane 2 and under it at lane 6: a constraint cycle."""
    return Channel(7, nets={
        "a": [Terminal(2, "top"), Terminal(6, "bottom")],
        "b": [Terminal(0, "bottom"), Terminal(6, "top")],
    })


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_constraint_graph_edges(order):
    channel = Channel(5, nets={
        "hi": [Terminal(1, "top"), Terminal(3, "gate")],
        "lo": [Terminal(0, "gate"), Terminal(2, "bottom"), Terminal(4, "gate")],
    })
    if order == "ba":
        channel.nets = dict(reversed(list(channel.nets.items())))
    spans = {n: (min(t.lane for t in ts), max(t.lane for t in ts)) for n, ts in channel.nets.items()}
    assert constraint_graph(channel, spans) == {("hi", "lo"): 1}


def test_constraint_graph_split_gate_gap():
    channel = Channel(3, nets={"p": [Terminal(1, "gate_top")], "n": [Terminal(1, "gate_bottom")]},
                      split=[(1, "n", "p")])
    spans = {"p": (1, 1), "n": (1, 1)}
    assert constraint_graph(channel, spans) == {("p", "n"): 2}


def test_cycle_found_and_broken_by_one_dogleg():
    channel = crossed_channel()
    spans = {n: (min(t.lane for t in ts), max(t.lane for t in ts)) for n, ts in channel.nets.items()}
    assert cyclic_trunks(sorted(channel.nets), constraint_graph(channel, spans)) == {"a", "b"}
    assert break_cycles(channel, limit=0) is None
    split = break_cycles(channel, limit=1)
    assert split is not None and len(split.jogs) == 1
    assert cyclic_trunks(sorted(split.nets), constraint_graph(split, jog_spans(split))) == set()


def test_dogleg_routes_cycle_without_crossing():
    routes = assign(crossed_channel(), [], 3)
    assert routes
    for route in routes:
        assert route.m2 == [] and len(route.jogs) == 1
        net, lane, left, right = route.jogs[0]
        assert route.channel.net_of(left) == route.channel.net_of(right) == net
        other = "a" if net == "b" else "b"
        low, high = sorted((route.tracks[left], route.tracks[right]))
        assert low < route.tracks[other] < high


def test_cycle_in_two_tracks_takes_a_crossing():
    routes = assign(crossed_channel(), [], 2)
    assert routes
    assert all(route.jogs == [] and route.m2 for route in routes)
    assert len(routes[0].m2) == 1
    assert [len(route.m2) for route in routes] == sorted(len(route.m2) for route in routes)


def test_cycle_in_one_track_names_net():
    with pytest.raises(RouteError) as caught:
        assign(crossed_channel(), [], 1)
    assert caught.value.net in ("a", "b")
    assert caught.value.needed == 2 and caught.value.available == 1


@pytest.mark.parametrize("limit, gives_up", [(3, True), (SEARCH_LIMIT, False)])
def test_search_bounded_by_count(short_channel, limit, gives_up):
    if gives_up:
        with pytest.raises(RouteError, match=f"gave up after {limit} steps"):
            assign(short_channel, [], 5, limit=limit)
    else:
        assert assign(short_channel, [], 5, limit=limit)


@pytest.mark.parametrize("reverse", [False, True])
def test_search_order_left_edge_within_level(reverse):
    names = ["c", "b", "a"] if reverse else ["a", "b", "c"]
    spans = {"a": (4, 6), "b": (0, 2), "c": (1, 9)}
    edges = {("a", "c"): 1}
    assert search_order(names, edges, spans) == ["b", "c", "a"]


# ==========================================================================
# Pins moved to their other side
# ==========================================================================

def pin_row():
    """Three one-lane input pins on gate lanes 1, 3 and 5, and a net n on a lower track."""
    channel = Channel(8, nets={
        "P": [Terminal(1, "gate")], "Q": [Terminal(3, "gate")], "R": [Terminal(5, "gate")],
        "n": [Terminal(0, "bottom"), Terminal(2, "bottom"), Terminal(6, "bottom")],
    })
    tracks = {"P": 1, "Q": 1, "R": 1, "n": 0}
    spans = {"P": (1, 2), "Q": (3, 4), "R": (5, 6), "n": (0, 6)}
    return Route(tracks, spans, [], 2, 2, 2, channel)


def test_respan_to_a_free_side():
    moved = respan(pin_row(), "R", (4, 5))
    assert moved is None
    route = pin_row()
    route.spans["R"] = (5, 6)
    moved = respan(route, "P", (0, 1))
    assert moved is not None and moved.spans["P"] == (0, 1) and route.spans["P"] == (1, 2)


def test_respan_counts_crossings_again():
    # with n over the pins, its stubs cross the pins that cover lanes 0, 2 and 6
    route = pin_row()
    route.tracks = {"P": 0, "Q": 0, "R": 0, "n": 1}
    assert respan(route, "P", (1, 2)).m2 == [("n", Terminal(2, "bottom")), ("n", Terminal(6, "bottom"))]
    assert respan(route, "P", (0, 1)).m2 == [("n", Terminal(0, "bottom")), ("n", Terminal(6, "bottom"))]


@pytest.mark.parametrize("depth, moves", [(0, False), (1, False), (2, True)])
def test_respan_chain_depth(depth, moves):
    # R to (4, 5) must push Q to (2, 3) and then P to (0, 1)
    route = pin_row()
    moved = respan_chain(route, "R", (4, 5), ["P", "Q", "R"], depth)
    if moves:
        assert moved.spans == {"P": (0, 1), "Q": (2, 3), "R": (4, 5), "n": (0, 6)}
    else:
        assert moved is None


@pytest.mark.parametrize("pins_high, track", [(False, 0), (True, 2)])
def test_pins_high_tries_top_track_first(pins_high, track):
    channel = Channel(6, nets={"P": [Terminal(3, "gate")],
                               "n": [Terminal(0, "bottom"), Terminal(2, "top")]})
    found = [route.tracks["P"] for route in assign(channel, ["P"], 3, pins_high=pins_high)]
    assert track in found
    assert (max(found) if pins_high else min(found)) == track


# ==========================================================================
# Crowded Metal2 crossings
# ==========================================================================

def crossing(lane, side="bottom"):
    return ("n", Terminal(lane, side))


@pytest.mark.parametrize("stubs, expected", [
    ([], 0),
    ([crossing(4)], 0),
    ([crossing(2), crossing(4)], 1),
    ([crossing(4), crossing(2)], 1),
    ([crossing(2), crossing(5)], 0),
    ([crossing(2), crossing(6)], 0),
    ([crossing(2), crossing(4, "top")], 0),
    ([crossing(2, "top"), crossing(4, "top")], 1),
    ([crossing(2), crossing(4), crossing(6)], 2),
    ([crossing(6), crossing(2), crossing(4)], 2),
])
def test_crowded_crossings(stubs, expected):
    assert crowded(stubs) == expected


def test_doe_nand2_draws_in_four_tracks(layouts):
    layout = layouts["erdiv_doe_nand2_p5k1_1"]
    assert layout.route.used <= 4
    assert layout.route.available == 4
    assert crowded(layout.route.m2) == 0
