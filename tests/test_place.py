# ==========================================================================
# test_place.py   folding, row orders, gate columns and kit rows
# ==========================================================================

import itertools
import os
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import pytest

from erdiv import kit, place
from erdiv.circuits import MIN_LENGTH, width
from erdiv.circuits.domino import and2
from erdiv.devices import Rect
from erdiv.errors import KitError, PlaceError
from erdiv.netlist import Circuit, Device
from erdiv.place import (Finger, Lane, breaks, columns, contacted_lanes, fold, placements, row_lanes,
                         row_orders)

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
    found = placements(circuit, template, keep=10**6)
    assert len({mirror_key(row_fingers(laid.bottom)) for laid in found}) == count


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


def aligned(laid, upper, lower):
    """Columns where a finger of device upper stands over one of device lower."""
    return [index for index, (a, b) in enumerate(zip(laid.top, laid.bottom))
            if a.finger and b.finger and a.finger.device == upper and b.finger.device == lower]


def folded(circuit, template):
    limits = {"pmos": template.pmos_finger_max, "nmos": template.nmos_finger_max}
    return {kind: [f for d in circuit.devices if d.kind == kind for f in fold(d, limits[kind])]
            for kind in ("pmos", "nmos")}


def test_and2_aligns_output_inverter(template):
    assert any(aligned(laid, "MP_out", "MN_out") for laid in placements(and2(), template))


def test_inverter_aligned_in_one_column(template):
    laid = placements(case_circuit(case("inverter_both_rows")), template)[0]
    assert laid.lanes == 3
    assert aligned(laid, "MP", "MN") == [1]
    top, bottom = ([lane.diffusion for lane in row] for row in (laid.top, laid.bottom))
    assert top.index("X") == bottom.index("X")


def test_or8_places(template):
    circuit = domino_or8()
    found = placements(circuit, template)
    fingers = folded(circuit, template)
    assert len(fingers["nmos"]) == 11
    assert found
    for laid in found:
        assert len(laid.top) == len(laid.bottom) == len(laid.xs) >= 2 * 11 + 1
        assert terminals(row_fingers(laid.top)) == terminals(fingers["pmos"])
        assert terminals(row_fingers(laid.bottom)) == terminals(fingers["nmos"])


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


# ==========================================================================
# Gate columns
# ==========================================================================

POLY_PITCH    = 0.31
CONTACT_PITCH = 0.51


def series(kind, nets, gates, size):
    """Fingers of one series stack, nets from one end to the other."""
    return [Finger(f"M{gate}", kind, left, gate, right, size)
            for left, gate, right in zip(nets, gates, nets[1:])]


def nmos_only(nets, gates, size=0.5):
    bottom = row_lanes(series("nmos", nets, gates, size))
    return [Lane()] * len(bottom), bottom


def gate_pitches(xs):
    return [round(b - a, 4) for a, b in zip(xs[1::2], xs[3::2])]


def poly(template, top, bottom, xs, pads):
    """Poly of the gate columns: each pad's square and each gate line from its
    finger's diffusion past the endcap to its pads."""
    r = template.rules
    half = template.pad_half
    shapes = [Rect("GatPoly", p.x - half, p.y - half, p.x + half, p.y + half, p.net) for p in pads]
    for index in range(1, len(xs), 2):
        for side, row in (("nmos", bottom), ("pmos", top)):
            finger = row[index].finger
            if not finger:
                continue
            low, high = template.band(side, finger.width)
            ys = [low - r["Gat.c"], high + r["Gat.c"]]
            ys += [p.y + s * half for p in pads if p.lane == index and p.net == finger.gate for s in (-1, 1)]
            x = xs[index]
            shapes.append(Rect("GatPoly", x - finger.length / 2, min(ys), x + finger.length / 2, max(ys),
                               finger.gate))
    return shapes


def poly_faults(template, top, bottom, xs, pads):
    """Pairs of poly shapes of different nets closer than Gat.b."""
    limit = template.rules["Gat.b"] - 1e-6
    shapes = poly(template, top, bottom, xs, pads)
    return [(a, b) for i, a in enumerate(shapes) for b in shapes[i + 1:]
            if a.net != b.net and (a.touches(b) or a.spaced(b) < limit)]


def laid_columns(template, top, bottom, ports):
    found = columns(template, top, bottom, contacted_lanes(top, bottom, ports))
    assert found is not None
    xs, pads, _, _ = found
    assert poly_faults(template, top, bottom, xs, pads) == []
    return xs, pads


def test_pitches_of_the_template(template):
    assert template.poly_pitch(MIN_LENGTH, MIN_LENGTH) == POLY_PITCH
    assert 2 * template.contact_pitch(MIN_LENGTH) == CONTACT_PITCH


@pytest.mark.parametrize("ports, pitch", [({"A", "B", "dyn"}, POLY_PITCH),
                                          ({"A", "B", "dyn", "s1"}, CONTACT_PITCH)],
                         ids=["uncontacted", "contacted"])
def test_series_pair_pitch(template, ports, pitch):
    top, bottom = nmos_only(["dyn", "s1", "VSS"], "AB")
    xs, pads = laid_columns(template, top, bottom, ports)
    assert gate_pitches(xs) == [pitch]
    assert sorted(p.net for p in pads) == ["A", "B"]


def test_series_pair_pads_pushed_outward(template):
    top, bottom = nmos_only(["dyn", "s1", "VSS"], "AB")
    xs, pads = laid_columns(template, top, bottom, {"A", "B", "dyn"})
    push = round(template.pad_half - MIN_LENGTH / 2, 4)
    where = {p.net: round(p.x - xs[p.lane], 4) for p in pads}
    assert where == {"A": -push, "B": push}


def test_run_of_three_at_poly_pitch(template):
    top, bottom = nmos_only(["dyn", "s1", "s2", "VSS"], "ABC")
    xs, pads = laid_columns(template, top, bottom, {"A", "B", "C", "dyn"})
    assert gate_pitches(xs) == [POLY_PITCH, POLY_PITCH]
    assert len({p.y for p in pads}) >= 2


def test_run_of_three_widened_where_a_pad_cannot_fit(template):
    # fingers of 0.74 and 1.12 um leave the gap two rows 0.17 um apart, too close
    # for a middle pad on a second row
    bottom = row_lanes(series("nmos", ["dyn", "s1", "s2", "VSS"], "ABC", 0.74))
    top = row_lanes(series("pmos", ["VDD", "p1", "p2", "dyn"], "ABC", 1.12))
    xs, pads = laid_columns(template, top, bottom, {"A", "B", "C", "dyn"})
    assert sorted(gate_pitches(xs)) == [POLY_PITCH, CONTACT_PITCH]
    assert sorted(p.net for p in pads) == ["A", "B", "C"]


def split_column(nmos, pmos):
    top = row_lanes([Finger("MP", "pmos", "VDD", "P", "x", pmos)])
    bottom = row_lanes([Finger("MN", "nmos", "VSS", "N", "y", nmos)])
    return top, bottom


@pytest.mark.parametrize("nmos, pmos", [(0.3, 0.3), (0.74, 0.5), (0.5, 0.5)])
def test_split_column_pads_apart(template, nmos, pmos):
    top, bottom = split_column(nmos, pmos)
    _, pads = laid_columns(template, top, bottom, {"P", "N", "x", "y"})
    by_row = {p.rows: p for p in pads}
    assert sorted(by_row) == ["nmos", "pmos"]
    assert (by_row["nmos"].net, by_row["pmos"].net) == ("N", "P")
    limit = 2 * template.pad_half + template.rules["Gat.b"]
    assert by_row["pmos"].y - by_row["nmos"].y >= limit - 1e-9


def test_split_column_without_room(template):
    top, bottom = split_column(0.74, 1.12)
    assert columns(template, top, bottom, contacted_lanes(top, bottom, {"P", "N", "x", "y"})) is None


# ==========================================================================
# Contacted lanes
# ==========================================================================

def test_contacted_lanes():
    # n is met at lanes 2 and 8, m once between two gates
    bottom = row_lanes([Finger("M1", "nmos", "VSS", "A", "n", 0.3), Finger("M2", "nmos", "n", "B", "m", 0.3),
                        Finger("M3", "nmos", "m", "C", "Y", 0.3), Finger("M4", "nmos", "c", "D", "n", 0.3)])
    top = [Lane()] * len(bottom)
    assert [lane.diffusion for lane in bottom] == ["VSS", "", "n", "", "m", "", "Y", "", "c", "", "n"]
    found = contacted_lanes(top, bottom, {"Y"})
    assert found == {(0, "nmos"): "VSS", (2, "nmos"): "n", (6, "nmos"): "Y", (10, "nmos"): "n"}


def test_gate_net_on_diffusion_contacted():
    bottom = row_lanes([Finger("M1", "nmos", "VSS", "A", "g", 0.3), Finger("M2", "nmos", "g", "B", "Y", 0.3)])
    top = row_lanes([Finger("M3", "pmos", "VDD", "g", "Y", 0.3)])
    top += [Lane()] * (len(bottom) - len(top))
    assert contacted_lanes(top, bottom, set())[(2, "nmos")] == "g"


# ==========================================================================
# Kit rows
# ==========================================================================

def test_template_rows_from_the_kit(template):
    rows = kit.read_rows()
    assert (rows.nmos.low, rows.nmos.high) == (0.59, 1.33)
    assert (rows.pmos.low, rows.pmos.high) == (2.06, 3.18)
    assert (template.nmos_low, template.nmos_high) == (rows.nmos.low, rows.nmos.high)
    assert (template.pmos_low, template.pmos_high) == (rows.pmos.low, rows.pmos.high)
    assert (template.nmos_finger_max, template.pmos_finger_max) == (0.74, 1.12)


def test_rows_of_a_cell_not_in_the_kit(kit_folder):
    with pytest.raises(KitError, match="no cell sg13g2_nocell_1"):
        kit.read_rows(name="sg13g2_nocell_1")


def test_rows_of_a_kit_not_installed(kit_folder):
    with pytest.raises(KitError, match="nokit"):
        kit.read_rows(kit="nokit")
