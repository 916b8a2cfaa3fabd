# ==========================================================================
# test_sizing.py   sizing choice, hold verdict, ngspice runs and hashes
# ==========================================================================

import hashlib
import itertools
import math
import re
from pathlib import Path

import numpy
import pytest

from erdiv.characterise import measure, sizing, spice
from erdiv.characterise.sizing import CELL, Point, SizingError, choose, hold_figures

ROOT       = Path(__file__).resolve().parents[1]
WAVES      = ROOT / "tests" / "cases" / "waves"
CYCLE      = WAVES / "domino_cycle_wrdata.txt"
SCHEMATIC  = ROOT / "cells" / f"{CELL}.spice"
SIZING_DOC = ROOT / "doc" / "sizing.rst"
LIMITS     = ROOT / "signoff" / "erdiv.limits.toml"
CONFIG     = ROOT / "signoff" / "erdiv.toml"
GDS        = ROOT / "build" / "gds" / f"{CELL}.gds"

HASH_LINE  = re.compile(rf"Schematic hash \(SHA-256\) of {re.escape(CELL)} at the chosen point: "
                        r"``(?P<hash>[0-9a-f]{64})``")


# ==========================================================================
# Hold verdict
# ==========================================================================

VDD_SS    = 1.08
PARKED    = sizing.PARK_AT + sizing.RAMP
HOLD_END  = PARKED + sizing.HOLD
LABELS    = {"xa": "X with A held", "xb": "X with B held"}


def hold_waves(peaks, stop=HOLD_END, early=0.0):
    """CLK parked high at PARK_AT, each output peaking at 5 us; `early` is X before the park."""
    corners = [0.0, 1e-9, sizing.PARK_AT, PARKED, 1e-6, 5e-6, 10e-6, 15e-6]
    time = numpy.array([t for t in corners if t < stop] + [stop])
    clock = numpy.where(time >= PARKED, VDD_SS, 0.0)
    waves = {"time": time, "v(clk)": clock}
    for name in ("xa", "xb"):
        values = numpy.where(time == 5e-6, peaks[name], 0.0)
        values[time == 1e-9] = early
        waves[f"v({name})"] = values
    return waves


@pytest.mark.parametrize("fraction, holds", [(0.0999, True), (0.1001, False)], ids=["just-under", "just-over"])
@pytest.mark.parametrize("worse", ["xa", "xb"])
def test_hold_verdict(worse, fraction, holds):
    other = "xb" if worse == "xa" else "xa"
    peaks = {worse: fraction * VDD_SS, other: 0.05 * VDD_SS}
    figures = hold_figures(hold_waves(peaks), VDD_SS)
    assert figures["holds"] is holds
    assert figures["hold_output"] == LABELS[worse]
    assert figures["hold_worst"] == pytest.approx(fraction * VDD_SS, abs=1e-12)


def test_hold_ignores_precharge():
    figures = hold_figures(hold_waves({"xa": 0.02, "xb": 0.01}, early=0.5 * VDD_SS), VDD_SS)
    assert figures["holds"] is True
    assert figures["hold_worst"] == pytest.approx(0.02, abs=1e-12)


@pytest.mark.parametrize("stop", [10e-6, HOLD_END - 1e-12], ids=["half-hold", "one-ps-short"])
def test_hold_short_run_raises(stop):
    with pytest.raises(measure.MeasureError):
        hold_figures(hold_waves({"xa": 0.01, "xb": 0.01}, stop=stop), VDD_SS)


# ==========================================================================
# Choice of the point
# ==========================================================================

KIT_DELAY = 200e-12


def measured(pulldown, area, clk_x, holds=True, status="measured"):
    return Point(pulldown, 6, 2, status, "", {"area": area, "clk_x": clk_x, "holds": holds})


def orders(points):
    return [list(order) for order in itertools.permutations(points)]


@pytest.mark.parametrize("order", [0, 1], ids=["given", "reversed"])
def test_choose_smallest_area_among_meeting(order):
    faster = measured(8, area=12.0, clk_x=150e-12)
    smaller = measured(4, area=10.0, clk_x=190e-12)
    assert choose(orders([faster, smaller])[order], KIT_DELAY) == (smaller, True)


@pytest.mark.parametrize("order", [0, 1], ids=["given", "reversed"])
def test_choose_equal_area_takes_faster(order):
    slower = measured(4, area=10.0, clk_x=190e-12)
    faster = measured(5, area=10.0, clk_x=180e-12)
    assert choose(orders([slower, faster])[order], KIT_DELAY) == (faster, True)


@pytest.mark.parametrize("order", [0, 1], ids=["given", "reversed"])
def test_choose_never_takes_point_that_does_not_hold(order):
    leaky = measured(3, area=8.0, clk_x=150e-12, holds=False)
    held = measured(6, area=11.0, clk_x=190e-12)
    assert choose(orders([leaky, held])[order], KIT_DELAY) == (held, True)


@pytest.mark.parametrize("order", range(6))
def test_choose_none_meets_takes_fastest_holding(order):
    slow = measured(4, area=10.0, clk_x=250e-12)
    fast = measured(9, area=12.0, clk_x=230e-12)
    leaky = measured(3, area=8.0, clk_x=210e-12, holds=False)
    assert choose(orders([slow, fast, leaky])[order], KIT_DELAY) == (fast, False)


@pytest.mark.parametrize("over, meets", [(0.0, True), (1e-15, False)], ids=["at-limit", "one-fs-over"])
def test_choose_delay_limit_single_point(over, meets):
    point = measured(4, area=10.0, clk_x=KIT_DELAY + over)
    assert choose([point], KIT_DELAY) == (point, meets)


@pytest.mark.parametrize("order", [0, 1], ids=["given", "reversed"])
@pytest.mark.parametrize("over", [0.0, 1e-15], ids=["at-limit", "one-fs-over"])
def test_choose_delay_limit_against_larger_point(over, order):
    edge = measured(4, area=10.0, clk_x=KIT_DELAY + over)
    larger = measured(8, area=12.0, clk_x=150e-12)
    expected = edge if over == 0.0 else larger
    assert choose(orders([edge, larger])[order], KIT_DELAY) == (expected, True)


@pytest.mark.parametrize("order", [0, 1], ids=["given", "reversed"])
def test_choose_without_holding_point_raises(order):
    leaky = measured(3, area=8.0, clk_x=150e-12, holds=False)
    leakier = measured(6, area=11.0, clk_x=250e-12, holds=False)
    with pytest.raises(SizingError, match="holds"):
        choose(orders([leaky, leakier])[order], KIT_DELAY)


def test_choose_ignores_points_not_measured():
    undrawn = measured(3, area=1.0, clk_x=1e-12, status="not drawn")
    point = measured(4, area=10.0, clk_x=190e-12)
    assert choose([undrawn, point], KIT_DELAY) == (point, True)


@pytest.mark.parametrize("points", [
    [],
    [Point(3, 6, 2), Point(4, 6, 2, "not drawn", "no route")],
], ids=["empty", "none-measured"])
def test_choose_without_measured_point_raises(points):
    with pytest.raises(SizingError):
        choose(points, KIT_DELAY)


# ==========================================================================
# Waveform files
# ==========================================================================

CYCLE_NAMES = ["v(clk)", "v(xdut.dyn)", "v(x)"]


def test_read_waves_good_file():
    """domino_cycle_wrdata.txt is one hand-written Domino cycle in wrdata form (the reader forbids comments)."""
    waves = spice.read_waves(CYCLE, CYCLE_NAMES)
    assert list(waves) == ["time"] + CYCLE_NAMES
    assert len(waves["time"]) == 12
    assert waves["time"][4] == pytest.approx(1.5e-9, abs=1e-21)
    assert waves["v(xdut.dyn)"][3] == pytest.approx(0.9)
    assert waves["v(x)"][9] == pytest.approx(0.96)
    assert waves["v(clk)"][7] == 0.0
    assert list(spice.read_waves(CYCLE, ["v(x)"])) == ["time", "v(x)"]


def test_read_waves_good_file_criteria():
    waves = spice.read_waves(CYCLE, CYCLE_NAMES)

    # clock 50% at 1.05 and 3.05 ns, the file's corners give the rest
    found = measure.criteria(waves["time"], waves["v(clk)"], waves["v(xdut.dyn)"], waves["v(x)"], 1.2)
    hand = {"nod_e": 0.41e-9, "out_e": 0.51e-9, "nod_p": 0.23e-9, "out_p": 0.60e-9}
    for name, value in hand.items():
        assert found[name] == pytest.approx(value, abs=1e-15), name


def test_read_waves_repeated_breakpoint_keeps_later(tmp_path):
    (tmp_path / "wave.txt").write_text(" time v(x)\n 0 0\n 1e-9 0.2\n 1e-9 0.4\n 2e-9 1\n")
    waves = spice.read_waves(tmp_path / "wave.txt", ["v(x)"])
    assert list(waves["time"]) == [0.0, 1e-9, 2e-9]
    assert list(waves["v(x)"]) == [0.0, 0.4, 1.0]


HEADING = " time v(clk) v(x)\n"
DAMAGED = {
    "text-in-number": (HEADING + " 0 0 0\n 1e-9 abc 0.5\n 2e-9 1 1\n", ["v(x)"]),
    "short-row":      (HEADING + " 0 0 0\n 1e-9 0.5\n 2e-9 1 1\n", ["v(x)"]),
    "long-row":       (HEADING + " 0 0 0\n 1e-9 0.5 0.5 0.5\n 2e-9 1 1\n", ["v(x)"]),
    "missing-column": (HEADING + " 0 0 0\n 1e-9 0.5 0.5\n 2e-9 1 1\n", ["v(y)"]),
    "backwards-time": (HEADING + " 0 0 0\n 2e-9 1 1\n 1e-9 0.5 0.5\n", ["v(x)"]),
    "not-finite":     (HEADING + " 0 0 0\n 1e-9 nan 0.5\n 2e-9 1 1\n", ["v(x)"]),
    "no-heading":     (" 0 0 0\n 1e-9 0.5 0.5\n 2e-9 1 1\n", ["v(x)"]),
    "one-point":      (HEADING + " 0 0 0\n", ["v(x)"]),
    "empty":          ("", ["v(x)"]),
}


@pytest.mark.parametrize("case", list(DAMAGED))
def test_read_waves_damaged_file_raises(case, tmp_path):
    text, names = DAMAGED[case]
    (tmp_path / "wave.txt").write_text(text)
    with pytest.raises(spice.SpiceError):
        spice.read_waves(tmp_path / "wave.txt", names)


def test_read_waves_missing_file_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="no waveform file"):
        spice.read_waves(tmp_path / "wave.txt", ["v(x)"])


# ==========================================================================
# Corners and ngspice runs
# ==========================================================================

def test_corners_from_limits():
    found = spice.corners(LIMITS)
    assert (found["tt"].process, found["tt"].vdd, found["tt"].temp) == ("tt", 1.2, 25.0)
    assert (found["ss"].process, found["ss"].vdd, found["ss"].temp) == ("ss", 1.08, 125.0)


BAD_LIMITS = {
    "no-corner":     'kind = "cells"\nkit  = "ihp-sg13g2"\n',
    "garbled":       '[[corner]\nname = "tt"\n',
    "corner-no-vdd": '[[corner]]\nname    = "tt"\nprocess = "tt"\ntemp    = 25\n',
}


@pytest.mark.parametrize("case", list(BAD_LIMITS))
def test_corners_bad_limits_raise(case, tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(BAD_LIMITS[case])
    with pytest.raises(spice.SpiceError):
        spice.corners(path)


def test_corners_missing_file_raises(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.corners(tmp_path / "limits.toml")


# each deck's title line says what is wrong with it
BAD_DECKS = {
    "broken-expression":  "* deck with a broken expression\nV1 a 0 1\nR1 a 0 {2*}\n.op\n.end\n",
    "unknown-subcircuit": "* deck calling an unknown subcircuit\nV1 a 0 1\nX1 a 0 no_such_cell\n.op\n.end\n",
    "resistor-no-value":  "* deck with a resistor line missing its value\nV1 a 0 1\nR1 a 0\nR2 a 0 1k\n.op\n.end\n",
}


@pytest.mark.parametrize("case", list(BAD_DECKS))
def test_run_bad_deck_raises(case, tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path / case, BAD_DECKS[case], "deck")


def test_run_good_deck(tmp_path):
    log = spice.run(tmp_path / "good", "* one resistor across one volt\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n", "deck")
    assert "num_threads=1" in (tmp_path / "good" / ".spiceinit").read_text()
    assert (tmp_path / "good" / "deck.log").read_text() == log


# ==========================================================================
# Schematic hash in the sizing report
# ==========================================================================

def report_hashes(text):
    return [match.group("hash") for match in map(HASH_LINE.fullmatch, text.splitlines()) if match]


def test_sizing_report_hash_matches_cell():
    if not SIZING_DOC.is_file():
        pytest.fail(f"{SIZING_DOC} missing; make sizing writes it", pytrace=False)
    found = report_hashes(SIZING_DOC.read_text())
    if len(found) != 1:
        pytest.fail(f"{SIZING_DOC}: expected one schematic hash line for {CELL}, found {len(found)}", pytrace=False)
    assert found[0] == hashlib.sha256(SCHEMATIC.read_bytes()).hexdigest(), \
        f"{SCHEMATIC} is not the schematic that {SIZING_DOC} chose"


GOOD_HASH = hashlib.sha256(b"schematic").hexdigest()
PREFIX    = f"Schematic hash (SHA-256) of {CELL} at the chosen point: "
GARBLED   = {
    "short-hash":    f"{PREFIX}``{GOOD_HASH[:-1]}``",
    "long-hash":     f"{PREFIX}``{GOOD_HASH}0``",
    "not-hex":       f"{PREFIX}``{GOOD_HASH[:-1]}g``",
    "upper-case":    f"{PREFIX}``{GOOD_HASH.upper()}``",
    "no-quotes":     f"{PREFIX}{GOOD_HASH}",
    "other-cell":    f"Schematic hash (SHA-256) of erdiv_domino_and2_p3k1_1 at the chosen point: ``{GOOD_HASH}``",
    "trailing-text": f"{PREFIX}``{GOOD_HASH}`` (old)",
}


def test_hash_line_reads_good_line():
    assert report_hashes(f"text\n{PREFIX}``{GOOD_HASH}``\n") == [GOOD_HASH]
    assert report_hashes(f"{PREFIX}``{sizing.schematic_hash('schematic')}``") == [GOOD_HASH]


@pytest.mark.parametrize("case", list(GARBLED))
def test_hash_line_rejects_garbled_line(case):
    assert report_hashes(GARBLED[case]) == []


# ==========================================================================
# Node discharge against a hand estimate
# ==========================================================================

EPSILON_OXIDE = 3.9 * 8.854e-12
OXIDE         = {"sg13_lv_nmos": 2.2404e-9, "sg13_lv_pmos": 1.9704e-9}

# bottom (F/m2) and sidewall (F/m) junction capacitance
JUNCTION      = {"sg13_lv_nmos": (0.97636e-3, 2.5279e-11), "sg13_lv_pmos": (0.86306e-3, 3.1915e-11)}
SCALE         = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
DEVICE        = re.compile(r"X\S+\s+(?P<drain>\S+)\s+(?P<gate>\S+)\s+(?P<source>\S+)\s+\S+\s+"
                           r"(?P<model>sg13_lv_[np]mos)\s+(?P<parameters>.*)")
WIRING        = re.compile(r"(Cw\S*)\s+(\S+)\s+(\S+)\s+(\S+)")


def value(text):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text)
    if not match:
        pytest.fail(f"not a SPICE number: {text}", pytrace=False)
    return float(match.group(1)) * SCALE[match.group(2)]


@pytest.fixture(scope="module")
def library_netlist():
    return extracted_netlist()


def extracted_netlist():
    """The library cell as just drawn, extracted afresh by the sweep's own step."""
    if not GDS.is_file():
        pytest.fail(f"{GDS} missing; make cells writes it", pytrace=False)
    try:
        return sizing.extract(CONFIG, CELL)
    except SizingError as error:
        pytest.fail(str(error), pytrace=False)


def node_capacitance(text, node="dyn", wired=True):
    wiring, gates, junctions = 0.0, 0.0, 0.0
    devices = 0
    for line in text.splitlines():
        wire = WIRING.fullmatch(line.strip())
        if wire and node in (wire.group(2), wire.group(3)):
            wiring += value(wire.group(4))
        device = DEVICE.fullmatch(line.strip())
        if not device:
            continue
        model = device.group("model")
        parameters = {key: value(number) for key, number in re.findall(r"(\w+)=(\S+)", device.group("parameters"))}
        bottom, side = JUNCTION[model]
        if device.group("gate") == node:
            gates += EPSILON_OXIDE / OXIDE[model] * parameters["w"] * parameters["l"]
            devices += 1
        for terminal, area, perimeter in (("drain", "ad", "pd"), ("source", "as", "ps")):
            if device.group(terminal) == node:
                junctions += parameters[area] * bottom + parameters[perimeter] * side
                devices += 1
    if (wired and wiring == 0.0) or devices == 0:
        pytest.fail(f"the extracted netlist shows no wiring or device on {node}", pytrace=False)
    return wiring + gates + junctions, (wiring, gates, junctions)


def inner_nodes(text):
    """The stack's inner nets of every chain, found by the gates beside them: between A and
    B, and between B and the foot's CLK. The extraction names uncontacted nets by place."""
    ends = {}
    for line in text.splitlines():
        device = DEVICE.fullmatch(line.strip())
        if device and device.group("model") == "sg13_lv_nmos":
            for terminal in ("drain", "source"):
                ends.setdefault(device.group(terminal), set()).add(device.group("gate"))
    first = sorted(net for net, gates in ends.items() if gates == {"A", "B"})
    second = sorted(net for net, gates in ends.items() if gates == {"B", "CLK"})
    if not first or len(first) != len(second):
        pytest.fail(f"the extracted netlist shows {len(first)} nodes between A and B and {len(second)} "
                    "between B and CLK", pytrace=False)
    return first + second


def node_current(text, corner, folder):
    """Net discharge current of the node at VDD and at VDD/2, stack on and keeper fighting,
    and the levels of the stack's inner nodes after a precharge with A and B high."""
    ported, count = re.subn(rf"^(\.subckt\s+{CELL}\s.*)$", r"\1 dyn", text, count=1, flags=re.M | re.I)
    if count != 1:
        pytest.fail(f"the extracted netlist has no .subckt {CELL} line", pytrace=False)
    deck = (f"* {CELL} dynamic node current with A, B and CLK high and X held low\n"
            + spice.header(corner)
            + ported + "\n"
            + "\n".join([
                "Vdd   vdd  0 {vdd}",
                "Vin   in   0 {vdd}",
                "Vx    x    0 0",
                f"Vhigh high 0 {corner.vdd:g}",
                f"Vhalf half 0 {corner.vdd / 2:g}",
                f"Xhigh in in in x vdd 0 high {CELL}",
                f"Xhalf in in in x vdd 0 half {CELL}",
                f"Xpre  in in 0  x vdd 0 high {CELL}",
                ".control",
                "op",
                "print i(vhigh) i(vhalf) " + " ".join(f"v(xpre.{node})" for node in inner_nodes(text)),
                "quit",
                ".endc",
                ".end",
            ]) + "\n")
    log = spice.run(folder, deck, "current")
    currents = []
    for source in ("vhigh", "vhalf"):
        match = re.search(rf"^i\({source}\)\s*=\s*(\S+)", log, re.M)
        if not match:
            pytest.fail(f"{folder}: no current through {source} in the log", pytrace=False)

        # the source feeds what the node loses, so its current is negative
        currents.append(-float(match.group(1)))
    levels = []
    for node in inner_nodes(text):
        match = re.search(rf"^v\(xpre\.{node}\)\s*=\s*(\S+)", log, re.M)
        if not match:
            pytest.fail(f"{folder}: no level of {node} in the log", pytrace=False)
        levels.append(float(match.group(1)))
    return currents, levels


def test_node_discharge_against_hand_estimate(tmp_path, library_netlist, library_point):
    text = library_netlist.read_text()
    tt = spice.corners(LIMITS)["tt"]
    simulated = library_point[0]["nod_e"]

    # hand estimate: the node's charge and the stack's inner charge over the mean
    # current, from the moment the clock is fully high (half its ramp after 50%)
    capacitance, parts = node_capacitance(text)
    currents, levels = node_current(text, tt, tmp_path / "current")
    assert all(current > 0 for current in currents), currents
    inner = sum(node_capacitance(text, node, wired=False)[0] * level
                for node, level in zip(inner_nodes(text), levels))
    current = sum(currents) / 2
    estimate = (capacitance * 0.9 * tt.vdd + inner) / current + sizing.RAMP / 2

    print(f"node: wiring {parts[0] * 1e15:.3f} fF, gates {parts[1] * 1e15:.3f} fF, junctions {parts[2] * 1e15:.3f} fF, "
          f"total {capacitance * 1e15:.3f} fF")
    print(f"current at VDD {currents[0] * 1e6:.2f} uA, at VDD/2 {currents[1] * 1e6:.2f} uA, mean {current * 1e6:.2f} uA")
    print(f"inner nodes at {', '.join(f'{level:.3f}' for level in levels)} V hold {inner * 1e15:.3f} fC")
    print(f"NOD_E simulated {simulated * 1e12:.1f} ps, estimate {estimate * 1e12:.1f} ps, "
          f"ratio {simulated / estimate:.3f}")
    assert 0.75 < simulated / estimate < 1.33


# ==========================================================================
# Figures against ngspice's own measurements of the same run
# ==========================================================================

def measured_lines(corner):
    """.meas cards for the second evaluation and precharge of the point deck."""
    half, low, high = corner.vdd / 2, 0.1 * corner.vdd, 0.9 * corner.vdd
    start = sizing.FIRST + sizing.PERIOD + sizing.RAMP / 2 - sizing.PERIOD / 8
    return [
        f".meas tran clk_x trig v(clk) val={half:g} rise=2 targ v(x5) val={half:g} rise=2",
        f".meas tran nod_e trig v(clk) val={half:g} rise=2 targ v(xdut.dyn) val={low:g} fall=2",
        f".meas tran out_e trig v(clk) val={half:g} rise=2 targ v(x) val={high:g} rise=2",
        f".meas tran nod_p trig v(clk) val={half:g} fall=2 targ v(xdut.dyn) val={high:g} rise=2",
        f".meas tran out_p trig v(clk) val={half:g} fall=2 targ v(x) val={low:g} fall=2",
        f".meas tran supply integ i(vdut) from={start:g} to={start + sizing.PERIOD:g}",
        f".meas tran input integ i(va) from={sizing.CIN_AT - sizing.PERIOD / 8:g} "
        f"to={sizing.CIN_AT + sizing.PERIOD / 4:g}",
        f".meas tran clock integ i(vclkd) from={start:g} to={start + sizing.PERIOD / 8 + sizing.PERIOD / 4:g}",
    ]


@pytest.fixture(scope="module")
def library_point(tmp_path_factory, library_netlist):
    """One run of the sweep's point deck on the library cell, with ngspice's own measures added."""
    tt = spice.corners(LIMITS)["tt"]
    folder = tmp_path_factory.mktemp("point")
    deck = sizing.point_deck(CELL, library_netlist, tt)
    deck = deck.replace(".control\n", "\n".join(measured_lines(tt)) + "\n.control\n", 1)
    log = spice.run(folder, deck, "point")
    return sizing.point_figures(spice.read_waves(folder / "wave.txt", sizing.POINT_VECTORS), tt.vdd), log


def test_point_figures_match_ngspice_measures(library_point):
    tt = spice.corners(LIMITS)["tt"]
    ours, log = library_point

    theirs = {}
    for name in ("clk_x", "nod_e", "out_e", "nod_p", "out_p", "supply", "input", "clock"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if not match:
            pytest.fail(f"ngspice printed no measure {name}", pytrace=False)
        theirs[name] = float(match.group(1))
    theirs["energy"] = -theirs.pop("supply") * tt.vdd
    theirs["cin_a"] = -theirs.pop("input") / tt.vdd
    theirs["cin_clk"] = -theirs.pop("clock") / tt.vdd

    for name, value in theirs.items():
        print(f"{name}: ours {ours[name]:.5g}, ngspice {value:.5g}")
        assert ours[name] == pytest.approx(value, rel=0.01), name


# ==========================================================================
# Energy and input capacitance by other means
# ==========================================================================

def test_energy_against_hand_estimate(tmp_path, library_netlist, library_point):
    """Charge drawn per cycle: the node, the stack's inner nodes and the output with its load."""
    tt = spice.corners(LIMITS)["tt"]
    text = library_netlist.read_text()
    figures = library_point[0]
    node, _ = node_capacitance(text)
    output, _ = node_capacitance(text, "X")
    _, levels = node_current(text, tt, tmp_path / "current")
    inner = sum(node_capacitance(text, name, wired=False)[0] * level
                for name, level in zip(inner_nodes(text), levels))
    load = figures["cin_a"] + sizing.WIRE
    estimate = tt.vdd * ((node + output + load) * tt.vdd + inner)
    print(f"energy simulated {figures['energy'] * 1e15:.2f} fJ, estimate {estimate * 1e15:.2f} fJ, "
          f"ratio {figures['energy'] / estimate:.3f}")
    assert 0.75 < figures["energy"] / estimate < 1.33


def test_input_capacitance_against_time_constant(tmp_path, library_netlist, library_point):
    """A second simulation: A charged through 100 kOhm reaches half of VDD after R C ln 2."""
    tt = spice.corners(LIMITS)["tt"]
    resistance = 100e3
    figures = library_point[0]
    deck = (f"* {CELL} input A charged through a resistor\n"
            + spice.header(tt)
            + f".include {library_netlist}\n"
            + "\n".join([
                "Vdd  vdd 0 {vdd}",
                f"Vs   s   0 pwl(0 0 1n 0 1.001n {tt.vdd:g})",
                f"Rs   s   a {resistance:g}",
                f"Xcin a vdd 0 xc vdd 0 {CELL}",
                f".meas tran half trig v(s) val={tt.vdd / 2:g} rise=1 targ v(a) val={tt.vdd / 2:g} rise=1",
                ".tran 1p 3n",
                ".control",
                "run",
                "quit",
                ".endc",
                ".end",
            ]) + "\n")
    log = spice.run(tmp_path / "rc", deck, "rc")
    match = re.search(r"^half\s*=\s*(\S+)", log, re.M)
    if not match:
        pytest.fail("ngspice printed no measure half", pytrace=False)
    capacitance = float(match.group(1)) / (resistance * math.log(2))
    print(f"Cin A by charge {figures['cin_a'] * 1e15:.3f} fF, by time constant {capacitance * 1e15:.3f} fF, "
          f"ratio {figures['cin_a'] / capacitance:.3f}")
    assert 0.75 < figures["cin_a"] / capacitance < 1.33


def test_clock_capacitance_against_hand_estimate(library_netlist, library_point):
    """The gates on CLK (foot and precharge device) at full oxide capacitance, and CLK's wiring."""
    tt = spice.corners(LIMITS)["tt"]
    estimate, parts = node_capacitance(library_netlist.read_text(), "CLK")
    measured = library_point[0]["cin_clk"]
    print(f"Cin CLK simulated {measured * 1e15:.3f} fF, estimate {estimate * 1e15:.3f} fF "
          f"(wiring {parts[0] * 1e15:.3f}, gates {parts[1] * 1e15:.3f}, junctions {parts[2] * 1e15:.3f}), "
          f"ratio {measured / estimate:.3f}")
    assert parts[2] == 0.0
    assert 0.75 < measured / estimate < 1.33
    assert library_point[0]["clock_energy"] == pytest.approx(measured * tt.vdd ** 2, rel=1e-9)


# ==========================================================================
# Pipeline period from the five bounds
# ==========================================================================

def delays(nod_e, out_e, nod_p, out_p):
    return {"nod_e": nod_e * 1e-12, "out_e": out_e * 1e-12, "nod_p": nod_p * 1e-12, "out_p": out_p * 1e-12}


@pytest.mark.parametrize("figures, period", [
    (delays(100, 120, 50, 60), 360e-12),
    (delays(130, 120, 50, 110), 390e-12),
    (delays(100, 120, 50, 190), 380e-12),
    (delays(100, 120, 190, 60), 380e-12),
    (delays(200, 10, 10, 10), 1140e-12),
], ids=["rst1", "rst2", "rst3", "rst4", "rst5"])
def test_shortest_period_takes_largest_bound(figures, period):
    assert sizing.shortest_period(figures) == pytest.approx(period, rel=1e-12)


def test_shortest_period_skips_bound_at_or_below_zero():
    figures = delays(100, 120, 50, 100)
    assert sizing.bounds(figures)["RST 5"] == pytest.approx(0.0, abs=1e-24)
    assert sizing.shortest_period(figures) == pytest.approx(360e-12, rel=1e-12)


def test_shortest_period_without_binding_bound_raises():
    with pytest.raises(measure.MeasureError):
        sizing.shortest_period(delays(-1, 0, 0, 0))


# ==========================================================================
# Noise margin with the clock parked
# ==========================================================================

def noise_waves(cross_a, cross_b, vdd=1.08, stop=None):
    """An input ramp over the hold and two outputs that step to VDD at the given input levels."""
    start = sizing.PARK_AT + sizing.RAMP
    stop = stop or start + sizing.HOLD
    time = numpy.linspace(0.0, stop, 20001)
    noise = numpy.clip((time - start) / sizing.HOLD, 0.0, 1.0) * vdd
    waves = {"time": time, "v(noise)": noise}
    for name, level in (("xa", cross_a), ("xb", cross_b)):
        waves[f"v({name})"] = numpy.where(noise >= level, vdd, 0.0) if level is not None else 0.0 * time
    return waves


@pytest.mark.parametrize("cross_a, cross_b, level, name", [
    (0.60, 0.50, 0.50, "B"),
    (0.50, 0.60, 0.50, "A"),
], ids=["b-lower", "a-lower"])
def test_noise_margin_takes_lower_input(cross_a, cross_b, level, name):
    figures = sizing.noise_figures(noise_waves(cross_a, cross_b), 1.08)
    assert figures["noise_input"] == name
    assert figures["noise"] == pytest.approx(level, abs=2e-3)


def test_noise_margin_output_that_never_leaves_raises():
    with pytest.raises(measure.MeasureError, match="does not evaluate"):
        sizing.noise_figures(noise_waves(0.5, None), 1.08)


def test_noise_margin_short_run_raises():
    short = sizing.PARK_AT + sizing.RAMP + sizing.HOLD / 2
    with pytest.raises(measure.MeasureError, match="before the 20 us ramp ends"):
        sizing.noise_figures(noise_waves(0.1, 0.2, stop=short), 1.08)
