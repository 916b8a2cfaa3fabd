# ==========================================================================
# test_place.py   folding, Euler-trail row orders and row pairing
# ==========================================================================

import itertools
import math
import os
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import pytest

from erdiv import place
from erdiv.circuits import MIN_LENGTH, width
from erdiv.circuits.domino import and2
from erdiv.errors import PlaceError
from erdiv.netlist import Circuit, Device
from erdiv.devices import windows
from erdiv.place import Finger, breaks, column_tracks, fold, placements, row_orders
from erdiv.route import channel_terminals, constraint_graph, density

LIMIT          = 0.54
ROOT           = Path(__file__).resolve().parents[1]
ROWS           = ROOT / "tests" / "cases" / "rows"
ORACLE_FINGERS = 6
ROW_CASES      = ["folded", "inverter_both_rows", "odd_branch", "or8_nmos",
                  "series_stack", "two_parts", "unconnected"]
ORACLE_CASES   = ["folded", "inverter_both_rows", "odd_branch",
                  "series_stack", "two_parts", "unconnected"]


def device(width, name="MN", kind="nmos"):
    return Device(name, kind, "d", "g", "s", width, 0.13)


def nanometres(width):
    value = width * 1000
    assert abs(value - round(value)) < 1e-6, f"{width} is not a whole number of nanometres"
    return int(round(value))


def on_grid(width):
    return nanometres(width) % 5 == 0


# ==========================================================================
# Row cases
# ==========================================================================

class CaseError(ValueError):
    """A row case file is missing or not understood."""


@dataclass
class Case:
    name:    str
    fingers: list
    breaks:  int
    ports:   list

    def rows(self):
        return {kind: [f for f in self.fingers if f.kind == kind]
                for kind in ("pmos", "nmos") if any(f.kind == kind for f in self.fingers)}


def read_case(path):
    """Fingers (device kind left gate right width), a breaks line and an optional ports line."""
    path = Path(path)
    if not path.is_file():
        raise CaseError(f"row case not found: {path}")
    fingers, least, ports = [], None, []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()
        where = f"{path}:{number}"
        if words[0] == "breaks":
            if len(words) != 2 or not words[1].isdigit() or least is not None:
                raise CaseError(f"{where}: breaks needs one whole number, once: {line}")
            least = int(words[1])
        elif words[0] == "ports":
            if len(words) < 2 or ports:
                raise CaseError(f"{where}: ports needs at least one net, once: {line}")
            ports = words[1:]
        elif len(words) == 6 and words[1] in ("nmos", "pmos"):
            try:
                size = float(words[5])
            except ValueError:
                raise CaseError(f"{where}: width {words[5]} is not a number") from None
            if not size > 0:
                raise CaseError(f"{where}: width {words[5]} is not positive")
            fingers.append(Finger(words[0], words[1], words[2], words[3], words[4], size))
        else:
            raise CaseError(f"{where}: line not understood: {line}")
    if not fingers:
        raise CaseError(f"{path}: no fingers")
    if least is None:
        raise CaseError(f"{path}: no breaks line")
    return Case(path.stem, fingers, least, ports)


def case(name):
    return read_case(ROWS / f"{name}.txt")


def case_circuit(found):
    """A circuit of the case's devices, the fingers of each device merged again."""
    widths, first = {}, {}
    for finger in found.fingers:
        widths[finger.device] = round(widths.get(finger.device, 0) + finger.width, 4)
        first.setdefault(finger.device, finger)
    devices = [Device(name, f.kind, f.left, f.gate, f.right, widths[name], f.length)
               for name, f in first.items()]
    return Circuit(f"case_{found.name}", found.ports, devices)


def test_row_case_files_present():
    assert sorted(path.stem for path in ROWS.glob("*.txt")) == ROW_CASES


def test_missing_case_fails():
    with pytest.raises(CaseError, match="row case not found"):
        case("no_such_row")


@pytest.mark.parametrize("text, message", [
    ("breaks 0\nMN nmos a A\n",                 "line not understood"),
    ("breaks none\nMN nmos a A b 0.3\n",        "breaks needs one whole number"),
    ("breaks 0\nbreaks 1\nMN nmos a A b 0.3\n", "breaks needs one whole number"),
    ("breaks 0\nMN cmos a A b 0.3\n",           "line not understood"),
    ("breaks 0\nMN nmos a A b 0.3.0\n",         "is not a number"),
    ("breaks 0\nMN nmos a A b -0.3\n",          "is not positive"),
    ("breaks 0\nports\nMN nmos a A b 0.3\n",    "ports needs at least one net"),
    ("MN nmos a A b 0.3\n",                     "no breaks line"),
    ("# nothing here\nbreaks 0\n",              "no fingers"),
])
def test_garbled_case_fails(tmp_path, text, message):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(CaseError, match=message):
        read_case(path)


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

def key(sequence):
    return tuple((f.left, f.gate, f.right, f.width, f.length) for f in sequence)


def mirror_key(sequence):
    return min(key(sequence), key([f.flipped() for f in reversed(sequence)]))


def terminals(fingers):
    """Each finger as device, gate, width and its two diffusion nets in either order."""
    return Counter((f.device, f.kind, f.gate, f.width, frozenset(Counter((f.left, f.right)).items()))
                   for f in fingers)


def oracle(fingers):
    """Fewest breaks over every order and flip, and the orders that reach it, one of each mirror pair."""
    best, found = None, set()
    for order in itertools.permutations(fingers):
        for flips in itertools.product((False, True), repeat=len(fingers)):
            sequence = [f.flipped() if flip else f for f, flip in zip(order, flips)]
            count = breaks(sequence)
            if best is None or count < best:
                best, found = count, set()
            if count == best:
                found.add(mirror_key(sequence))
    return best, found


def parallel(count):
    return [Finger(f"M{i}", "nmos", "a", f"G{i:02d}", "b", 0.3) for i in range(count)]


def unjoined(count):
    return [Finger(f"M{i}", "nmos", f"d{i}", f"G{i}", f"s{i}", 0.3) for i in range(count)]


def test_oracle_cases_are_the_small_ones():
    small = [name for name in ROW_CASES
             if all(len(row) <= ORACLE_FINGERS for row in case(name).rows().values())]
    assert small == ORACLE_CASES


@pytest.mark.parametrize("name", ORACLE_CASES)
def test_oracle_agrees_on_breaks(name):
    for kind, fingers in case(name).rows().items():
        least, _ = oracle(fingers)
        assert least == case(name).breaks, f"{name} {kind}: the case's breaks line is wrong"
        assert {breaks(order) for order in row_orders(fingers)} == {least}, f"{name} {kind}"


@pytest.mark.parametrize("name", ORACLE_CASES)
def test_every_least_order_found_below_limits(name):
    for kind, fingers in case(name).rows().items():
        _, found = oracle(fingers)
        assert {mirror_key(order) for order in row_orders(fingers, keep=10**6)} == found, f"{name} {kind}"


@pytest.mark.parametrize("name", ROW_CASES)
def test_least_breaks(name):
    for kind, fingers in case(name).rows().items():
        orders = row_orders(fingers)
        assert orders, f"{name} {kind}"
        assert [breaks(order) for order in orders] == [case(name).breaks] * len(orders), f"{name} {kind}"


@pytest.mark.parametrize("name", ROW_CASES)
def test_orders_keep_every_finger(name):
    for kind, fingers in case(name).rows().items():
        for order in row_orders(fingers, keep=10**6):
            assert terminals(order) == terminals(fingers), f"{name} {kind}"


@pytest.mark.parametrize("name", ROW_CASES)
def test_row_orders_deterministic(name):
    for fingers in case(name).rows().values():
        first = row_orders(fingers)
        assert row_orders(fingers) == first
        assert row_orders(list(reversed(fingers))) == first
        assert row_orders([f.flipped() for f in fingers]) == first


def test_row_orders_independent_of_hash_seed():
    script = (
        "from pathlib import Path\n"
        "from erdiv.circuits.domino import and2\n"
        "from erdiv.devices import build_template\n"
        "from erdiv.place import placements, row_orders\n"
        "from tests.test_place import ROW_CASES, case\n"
        "for name in ROW_CASES:\n"
        "    for fingers in case(name).rows().values():\n"
        "        print(row_orders(fingers))\n"
        "print(placements(and2(), build_template()))\n"
    )
    outputs = []
    for seed in ("1", "2"):
        environment = dict(os.environ, PYTHONHASHSEED=seed)
        result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, env=environment,
                                capture_output=True, text=True, check=True)
        outputs.append(result.stdout)
    assert outputs[0]
    assert outputs[0] == outputs[1]


def test_empty_row_has_one_empty_order():
    assert row_orders([]) == [()]


# ==========================================================================
# Count limits
# ==========================================================================

def counted_circuits(monkeypatch):
    """Count the Euler circuits that the placer builds."""
    built = []
    original = place.circuits

    def counting(*arguments):
        for steps in original(*arguments):
            built.append(len(steps))
            yield steps

    monkeypatch.setattr(place, "circuits", counting)
    return built


def test_large_row_within_counts(monkeypatch):
    built = counted_circuits(monkeypatch)
    fingers = parallel(16)
    orders = row_orders(fingers, keep=10**6)
    assert 0 < len(built) <= place.PART_COVERS
    assert len(orders) == place.PART_COVERS
    assert all(breaks(order) == 0 and terminals(order) == terminals(fingers) for order in orders)
    assert len(row_orders(fingers)) == 24


@pytest.mark.parametrize("limit, count", [(5, 5), (6, 6), (7, 6)])
def test_part_covers_limit(monkeypatch, limit, count):
    # three parallel fingers make one trail in 3! = 6 orders
    monkeypatch.setattr(place, "PART_COVERS", limit)
    built = counted_circuits(monkeypatch)
    assert len(row_orders(parallel(3), keep=10**6)) == count
    assert len(built) <= limit


@pytest.mark.parametrize("limit, count", [(11, 44), (12, 48), (13, 48)])
def test_row_covers_limit(monkeypatch, limit, count):
    # 6 covers of three parallel fingers times 2 of a closed pair, 4 arrangements each
    monkeypatch.setattr(place, "ROW_COVERS", limit)
    loop = [Finger("MC", "nmos", "c", "C", "d", 0.3), Finger("MD", "nmos", "d", "D", "c", 0.3)]
    fingers = parallel(3) + loop
    orders = row_orders(fingers, keep=10**6)
    assert len(orders) == count
    assert {breaks(order) for order in orders} == {1}


@pytest.mark.parametrize("limit, count", [(23, 23), (24, 24), (25, 24)])
def test_arrangements_limit(monkeypatch, limit, count):
    # three unjoined fingers: 3! orders times 2^3 flips, halved for the mirror
    monkeypatch.setattr(place, "ARRANGEMENTS", limit)
    orders = row_orders(unjoined(3), keep=10**6)
    assert len(orders) == count
    assert {breaks(order) for order in orders} == {2}


@pytest.mark.parametrize("keep, count", [(1, 1), (23, 23), (24, 24), (25, 24)])
def test_row_orders_keep(monkeypatch, keep, count):
    monkeypatch.setattr(place, "ARRANGEMENTS", 24)
    assert len(row_orders(unjoined(3), keep=keep)) == count


def row_fingers(lanes):
    return [lane.finger for lane in lanes if lane.finger]


@pytest.mark.parametrize("limit, count", [(11, 11), (12, 12), (13, 12)])
def test_paired_orders_limit(monkeypatch, template, limit, count):
    # the odd branch row has 12 orders of one break
    monkeypatch.setattr(place, "PAIRED_ORDERS", limit)
    circuit = case_circuit(case("odd_branch"))
    circuit.devices.append(Device("MP", "pmos", "n", "A", "VDD", 0.3, MIN_LENGTH))
    pairs = placements(circuit, template, keep=10**6)
    assert len({mirror_key(row_fingers(bottom)) for _, bottom in pairs}) == count


@pytest.mark.parametrize("limit, count", [(5, 5), (6, 6), (7, 6)])
def test_pairs_limit(monkeypatch, template, limit, count):
    # one PMOS order, an NMOS order and its mirror, three shifts
    monkeypatch.setattr(place, "PAIRS", limit)
    measured = []
    original = place.pair_density

    def counting(*arguments):
        measured.append(1)
        return original(*arguments)

    monkeypatch.setattr(place, "pair_density", counting)
    assert len(placements(case_circuit(case("inverter_both_rows")), template, keep=10**6)) == count
    assert len(measured) == count


@pytest.mark.parametrize("keep, count", [(1, 1), (2, 2), (3, 3), (6, 6), (7, 6)])
def test_placements_keep(template, keep, count):
    # one PMOS order, an NMOS order and its mirror, three shifts
    assert len(placements(case_circuit(case("inverter_both_rows")), template, keep=keep)) == count


# ==========================================================================
# Placements
# ==========================================================================

def domino_or8():
    length = MIN_LENGTH
    inputs = [f"A{i}" for i in range(8)]
    circuit = Circuit("test_domino_or8", inputs + ["CLK", "X", "VDD", "VSS"])
    circuit.devices = [
        Device("MP_pre",  "pmos", "dyn", "CLK", "VDD", width(5), length),
        Device("MP_keep", "pmos", "dyn", "X",   "VDD", width(1), length),
    ] + [Device(f"MN_a{i}", "nmos", "dyn", net, "n1", width(3), length) for i, net in enumerate(inputs)] + [
        Device("MN_foot", "nmos", "n1",  "CLK", "VSS", width(6), length),
        Device("MP_out",  "pmos", "X",   "dyn", "VDD", width(6), length),
        Device("MN_out",  "nmos", "X",   "dyn", "VSS", width(2), length),
    ]
    return circuit


def aligned(pair, upper, lower):
    """Columns where a finger of device upper stands over one of device lower."""
    top, bottom = pair
    return [index for index, (a, b) in enumerate(zip(top, bottom))
            if a.finger and b.finger and a.finger.device == upper and b.finger.device == lower]


def folded(circuit, template):
    limits = {"pmos": template.pmos_finger_max, "nmos": template.nmos_finger_max}
    return {kind: [f for d in circuit.devices if d.kind == kind for f in fold(d, limits[kind])]
            for kind in ("pmos", "nmos")}


def test_and2_aligns_output_inverter(template):
    pairs = placements(and2(), template)
    assert any(aligned(pair, "MP_out", "MN_out") for pair in pairs)


def test_inverter_aligned_in_one_column(template):
    top, bottom = placements(case_circuit(case("inverter_both_rows")), template)[0]
    assert len(top) == 3
    assert aligned((top, bottom), "MP", "MN") == [1]
    assert [lane.diffusion for lane in top].index("X") == [lane.diffusion for lane in bottom].index("X")


def test_or8_places(template):
    circuit = domino_or8()
    pairs = placements(circuit, template)
    fingers = folded(circuit, template)
    assert len(fingers["nmos"]) == 11
    assert pairs
    for top, bottom in pairs:
        assert len(top) == len(bottom) >= 2 * 11 + 1
        assert terminals(row_fingers(top)) == terminals(fingers["pmos"])
        assert terminals(row_fingers(bottom)) == terminals(fingers["nmos"])


def chain_tracks(channel):
    """Tracks the columns need, by a longest path over the router's column constraints."""
    spans = {net: (min(t.lane for t in ts), max(t.lane for t in ts)) for net, ts in channel.nets.items()}
    edges = constraint_graph(channel, spans, column=True)
    floor = {net: 0 for net in channel.nets}
    for _ in range(len(floor) + 1):
        for (upper, lower), gap in edges.items():
            floor[upper] = max(floor[upper], floor[lower] + gap)
    return max(floor.values(), default=0) + 1


@pytest.mark.parametrize("window", [0, 3])
def test_placements_ranked(template, window):
    window = windows(template)[window]
    circuit = domino_or8()
    ports = [port for port in circuit.ports if port not in ("VDD", "VSS")]
    scores = []
    for top, bottom in placements(circuit, window):
        channel = channel_terminals(top, bottom, ports)
        spans = {net: (min(t.lane for t in ts), max(t.lane for t in ts)) for net, ts in channel.nets.items()}
        fits = max(density(spans), chain_tracks(channel)) <= len(window.tracks)
        scores.append((not fits, len(top), density(spans), len(channel.split)))
    assert scores == sorted(scores)


def elements(text):
    """Lane elements from a string: a capital letter is a gate, a small one a diffusion net."""
    return [None if c == "." else (c.lower(), c.isupper()) for c in text]


@pytest.mark.parametrize("reverse", [False, True])
def test_column_tracks_chain_and_cycle(reverse):
    # gate X two tracks over gate D in column 1, diffusion a over b in column 3
    above, below = elements(".X.a"), elements(".D.b")
    if reverse:
        above, below = above[::-1], below[::-1]
    assert column_tracks(above, below, 0) == 3
    # a chain: x over d by one and by two tracks, d over c by one, so c, d, x on tracks 0, 1, 3
    assert column_tracks(elements("xXd"), elements("dDc"), 0) == 4
    # d over c in one column and c over d in another can never route on one trunk each
    assert column_tracks(elements("d.c"), elements("c.d"), 0) == math.inf
    assert column_tracks(elements("x"), elements("x"), 0) == 1
    # the lower row one lane to the right puts b over b
    assert column_tracks(elements("ab"), elements("bc"), 0) == 3
    assert column_tracks(elements("ab"), elements("bc"), 1) == 1


def test_placements_deterministic(template):
    for circuit in (and2(), domino_or8()):
        first = placements(circuit, template)
        assert first
        assert placements(circuit, template) == first


def test_nothing_to_place(template):
    with pytest.raises(PlaceError, match="empty_cell"):
        placements(Circuit("empty_cell", ["A", "VDD", "VSS"]), template)


def test_rail_in_wrong_row(template):
    circuit = Circuit("wrong_rail", ["A", "X", "VDD", "VSS"],
                      [Device("MN", "nmos", "X", "A", "VDD", 0.3, MIN_LENGTH)])
    with pytest.raises(PlaceError, match="wrong_rail.*rail net in the wrong row"):
        placements(circuit, template)


# ==========================================================================
# Row density ranking
# ==========================================================================

def stack_finger(name, gate, left, right):
    return Finger(name, "nmos", left, gate, right, 0.5)


# a folded two-high stack, fingers of one gate grouped or spread
GROUPED = [stack_finger("MN_a", "A", "dyn", "s1"), stack_finger("MN_a", "A", "s1", "dyn"),
           stack_finger("MN_a", "A", "dyn", "s1"), stack_finger("MN_b", "B", "s1", "VSS")]
SPREAD  = [stack_finger("MN_b", "B", "VSS", "s1"), stack_finger("MN_a", "A", "s1", "dyn"),
           stack_finger("MN_a", "A", "dyn", "s1"), stack_finger("MN_a", "A", "s1", "dyn")]


@pytest.mark.parametrize("sequence, expected", [
    ((), 0),
    (GROUPED[:1], 1),                 # one gate; dyn and s1 each contacted once
    (GROUPED, 3),                     # A over lanes 1-5, dyn 0-4 and s1 2-6 all meet at lane 2 to 4
    (SPREAD, 3),
    (tuple(reversed([f.flipped() for f in GROUPED])), 3),
])
def test_row_density_hand_count(sequence, expected):
    assert place.row_density(place.row_lanes(sequence)) == expected


def test_row_density_ignores_rails_and_single_contacts():
    inverter = (Finger("MN", "nmos", "VSS", "in", "out", 0.3),)
    assert place.row_density(place.row_lanes(inverter)) == 1


def test_row_orders_least_dense_first():
    fingers = [finger for name, gate, d, s in (("MN_a", "A", "dyn", "s1"), ("MN_b", "B", "s1", "s2"),
                                               ("MN_f", "CLK", "s2", "VSS"))
               for finger in fold(Device(name, "nmos", d, gate, s, 1.5, 0.13), 0.54)]
    orders = row_orders(fingers, keep=10**6)
    densities = [place.row_density(place.row_lanes(order)) for order in orders]
    assert densities == sorted(densities)
    assert densities[0] < densities[-1]
    assert row_orders(fingers, keep=3) == orders[:3]
