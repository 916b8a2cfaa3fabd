# ==========================================================================
# test_tspc_leakage.py   steady leakage of the TSPC cells against long parks
# ==========================================================================

import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
import pytest

from erdiv.characterise import decks, liberty, library, measure, plan, spice
from erdiv.circuits import registry

ROOT      = Path(__file__).resolve().parents[1]
LONG_DECK = ROOT / "tests" / "cases" / "characterise" / "tspc_long_park.sp"
EXTRACT   = ROOT / "build" / "extracted"
LIBRARIES = {"tt": ROOT / "lib" / "erdiv_tt_1p20V_25C.lib",
             "ss": ROOT / "lib" / "erdiv_ss_1p08V_125C.lib"}
DFF       = "erdiv_tspc_dff_1"
DIV2      = "erdiv_tspc_div2_1"
CORNERS   = ("tt", "ss")
VDD       = 1.2
SHARE     = 0.1            # a level holds within this share of VDD
EDGE      = 20e-12         # every written edge
GAP       = 2e-9           # between written edges
PARK_READ = 50e-9          # Q read this long after the last edge
WORKERS   = 2              # ngspice runs at once

# Liberty against the long park ran from 0.99994 to 1.00002 over every
# state at tt and ss, so 0.1% leaves a margin of more than ten times.
AGREEMENT = 0.001


# ==========================================================================
# A state must be written when the clock parks
# ==========================================================================

def parked_waves(level, parked_at, later):
    """Q at `level` until after the park starts, then at `later` by the end."""
    time = numpy.linspace(0.0, 12e-6, 121)
    volts = numpy.where(time <= parked_at + 1e-6, level, later)
    return {"time": time, "v(q)": volts}


@pytest.mark.parametrize("level, written", [(0.119, True), (0.121, False)], ids=["inside", "past"])
def test_low_state_written_limit(level, written):
    state = plan.State("!CLK&!Q", (("CLK", 0),), ())
    waves = parked_waves(level, 2e-6, VDD)
    if written:
        library.written_output(waves, state, "Q", VDD, 2e-6)
    else:
        with pytest.raises(measure.MeasureError, match="not written"):
            library.written_output(waves, state, "Q", VDD, 2e-6)


@pytest.mark.parametrize("level, written", [(1.081, True), (1.079, False)], ids=["inside", "past"])
def test_high_state_written_limit(level, written):
    state = plan.State("CLK&Q", (("CLK", 0),), ())
    waves = parked_waves(level, 2e-6, 0.0)
    if written:
        library.written_output(waves, state, "Q", VDD, 2e-6)
    else:
        with pytest.raises(measure.MeasureError, match="not written"):
            library.written_output(waves, state, "Q", VDD, 2e-6)


def test_state_is_judged_when_the_clock_parks_not_at_the_end():
    state = plan.State("CLK&Q", (("CLK", 0),), ())
    with pytest.raises(measure.MeasureError, match="not written"):
        library.written_output(parked_waves(0.0, 2e-6, VDD), state, "Q", VDD, 2e-6)


def test_state_without_the_output_is_not_judged():
    state = plan.State("!A&B&CLK", (("CLK", 0),), ())
    waves = {"time": numpy.linspace(0.0, 12e-6, 121), "v(x)": numpy.full(121, 0.6)}
    library.written_output(waves, state, "X", VDD, 2e-6)


def test_every_cell_parks_ten_microseconds():
    for cell in sorted(registry()):
        assert plan.plan_of(cell).parked == decks.HOLD_WINDOW == 10e-6, cell


# ==========================================================================
# How each Liberty state is written
# ==========================================================================

# D starts at the stored level and a rising CLK stores it. CLK then falls
# where the state has it low, and D moves to the state's level last.
FLOP_WRITES = {
    "!CLK&!D&!Q": ({"D": 0, "CLK": 0}, (("CLK", 1), ("CLK", 0))),
    "!CLK&D&!Q":  ({"D": 0, "CLK": 0}, (("CLK", 1), ("CLK", 0), ("D", 1))),
    "!CLK&!D&Q":  ({"D": 1, "CLK": 0}, (("CLK", 1), ("CLK", 0), ("D", 0))),
    "!CLK&D&Q":   ({"D": 1, "CLK": 0}, (("CLK", 1), ("CLK", 0))),
    "CLK&!D&!Q":  ({"D": 0, "CLK": 0}, (("CLK", 1),)),
    "CLK&D&!Q":   ({"D": 0, "CLK": 0}, (("CLK", 1), ("D", 1))),
    "CLK&!D&Q":   ({"D": 1, "CLK": 0}, (("CLK", 1), ("D", 0))),
    "CLK&D&Q":    ({"D": 1, "CLK": 0}, (("CLK", 1),)),
}

# the divider starts with Q low, and Q toggles at each rising CLK
DIVIDER_WRITES = {
    "!CLK&!Q":    ({"CLK": 0}, ()),
    "CLK&Q":      ({"CLK": 0}, (("CLK", 1),)),
    "!CLK&Q":     ({"CLK": 0}, (("CLK", 1), ("CLK", 0))),
    "CLK&!Q":     ({"CLK": 0}, (("CLK", 1), ("CLK", 0), ("CLK", 1))),
}

# ports in netlist order, the writes, and any start condition
BENCHES = {
    DFF:  {"ports": ("D", "CLK", "Q", "VDD", "VSS"), "writes": FLOP_WRITES,    "start": ""},
    DIV2: {"ports": ("CLK", "Q", "VDD", "VSS"),      "writes": DIVIDER_WRITES, "start": ".ic v(xdut.n3)={vdd}"},
}

# states whose Q the long park loses
LOST = {
    DFF:  {"!CLK&!D&Q", "!CLK&D&Q", "CLK&D&!Q", "CLK&!D&Q"},
    DIV2: {"!CLK&Q", "CLK&!Q"},
}


def q_level(when):
    levels = {part.lstrip("!"): 0 if part.startswith("!") else 1 for part in when.split("&")}
    return levels["Q"]


def near(volts, level, vdd):
    return abs(volts - level * vdd) <= SHARE * vdd


def netlist_ports(path, cell):
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", path.read_text(), re.M | re.I)
    assert match, f"{path}: no .subckt {cell}"
    return tuple(word.upper() for word in match.group(1).split())


def bench(cell, when, vdd):
    """Sources, instance, load and start of one state's long park, and each source's mean current."""
    levels, edges = BENCHES[cell]["writes"][when]
    points = {pin: [(0.0, level)] for pin, level in levels.items()}
    now = 0.0
    for pin, level in edges:
        now += GAP
        points[pin] += [(now, points[pin][-1][1]), (now + EDGE, level)]
    park_at = (now + EDGE if edges else 0.0) + PARK_READ

    nets = {port: "0" if port == "VSS" else port.lower() for port in BENCHES[cell]["ports"]}
    lines = [f"* {cell} written to {when}", f".param park_at={park_at:.6g}"]
    for pin, wave in points.items():
        text = " ".join(f"{time:.6g} {level * vdd:.6g}" for time, level in wave)
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({text})")
    lines += [f"xdut {' '.join(nets[port] for port in BENCHES[cell]['ports'])} {cell}", "cload q 0 1f"]
    if BENCHES[cell]["start"]:
        lines.append(BENCHES[cell]["start"])
    lines += [f".meas tran i_{pin.lower()} avg i(v{pin.lower()}) from={{average_from}} to={{park_end}}"
              for pin in points]
    return "\n".join(lines) + "\n"


def parked_inputs(cell, when):
    """Level of every input once the state is written."""
    levels, edges = BENCHES[cell]["writes"][when]
    return {**levels, **dict(edges)}


@pytest.mark.parametrize("volts, level, held", [(0.119, 0, True), (0.121, 0, False),
                                                (1.081, 1, True), (1.079, 1, False)],
                         ids=["low_inside", "low_past", "high_inside", "high_past"])
def test_near_at_the_band_edge(volts, level, held):
    assert near(volts, level, VDD) == held


def test_written_edges_keep_their_gap():
    text = bench(DFF, "!CLK&D&!Q", VDD)
    assert "vclk clk 0 pwl(0 0 2e-09 0 2.02e-09 1.2 4e-09 1.2 4.02e-09 0)" in text
    assert "vd d 0 pwl(0 0 6e-09 0 6.02e-09 1.2)" in text
    assert ".param park_at=5.602e-08" in text
    assert ".ic" not in text
    assert ".param park_at=5e-08" in bench(DIV2, "!CLK&!Q", VDD)
    assert ".meas tran i_d avg i(vd) from={average_from} to={park_end}" in text


def test_parked_inputs_take_the_last_edge():
    assert parked_inputs(DFF, "!CLK&D&!Q") == {"D": 1, "CLK": 0}
    assert parked_inputs(DIV2, "CLK&!Q") == {"CLK": 1}
    assert parked_inputs(DIV2, "!CLK&!Q") == {"CLK": 0}


# ==========================================================================
# Long parks of every state
# ==========================================================================

def figure(log, name):
    """One measured figure of a log; a missing, repeated or garbled one fails."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if len(found) != 1:
        raise ValueError(f"the long park printed {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"the long park printed {name} = {found[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"the long park printed {name} = {value}")
    return value


@pytest.mark.parametrize("log", ["q_end = 1.2\n", "leak_watts = 1e-9\nleak_watts = 2e-9\n",
                                 "leak_watts = 1.2e-x\n", "leak_watts = nan\n"],
                         ids=["missing", "twice", "garbled", "nan"])
def test_figure_refuses_a_bad_log(log):
    with pytest.raises(ValueError):
        figure(log, "leak_watts")


def park(folder, corner, cell, when, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(spice.header(corner))
    shutil.copy(netlist, folder / "cell.spice")
    (folder / "bench.spice").write_text(bench(cell, when, corner.vdd))
    log = spice.run(folder, LONG_DECK.read_text(), "park")
    found = {name: figure(log, name) for name in ("leak_watts", "q_park", "q_end")}

    # A source that holds an input high feeds the gate leakage of its devices.
    # The Liberty counts that power, which is 12% of CLK&!D&!Q at tt.
    found["input_watts"] = sum(-figure(log, f"i_{pin.lower()}") * level * corner.vdd
                               for pin, level in parked_inputs(cell, when).items())
    return found


@pytest.fixture(scope="module")
def long_parks(tmp_path_factory):
    """Supply and input power over the last 0.5 ms of a 5 ms park, and Q, by (cell, corner, when)."""
    table = spice.corners()
    missing = [name for name in CORNERS if name not in table]
    if missing:
        pytest.fail(f"no corner {', '.join(missing)} in the limits", pytrace=False)
    runs = []
    for cell in BENCHES:
        netlist = EXTRACT / f"{cell}.spice"
        if not netlist.is_file():
            pytest.fail(f"{netlist}: no extracted netlist; run signoff extract signoff/erdiv.toml", pytrace=False)
        ports = netlist_ports(netlist, cell)
        assert ports == BENCHES[cell]["ports"], f"{cell}: ports {ports} in the netlist"
        for name in CORNERS:
            for index, when in enumerate(BENCHES[cell]["writes"]):
                folder = tmp_path_factory.mktemp(f"{cell}_{name}_{index}")
                runs.append(((cell, name, when), (folder, table[name], cell, when, netlist)))
    with ThreadPoolExecutor(WORKERS) as pool:
        found = pool.map(lambda run: park(*run[1]), runs)
        return {key: figures for (key, _), figures in zip(runs, found)}


def test_states_are_written(long_parks):
    table = spice.corners()
    for (cell, name, when), figures in sorted(long_parks.items()):
        assert near(figures["q_park"], q_level(when), table[name].vdd), \
            f"{cell} {when} at {name}: Q at {figures['q_park']:.3f} V when the clock parks"


# ==========================================================================
# Liberty against the long park
# ==========================================================================

def agrees(table, reference, tolerance=AGREEMENT):
    """Whether a table figure lies within `tolerance` of the reference, relative to the reference."""
    if not (math.isfinite(table) and math.isfinite(reference)):
        raise ValueError(f"a figure that is not finite: {table!r} against {reference!r}")
    if reference <= 0:
        raise ValueError(f"the reference must be positive, got {reference!r}")
    return abs(table - reference) <= tolerance * reference


def committed_leakage(corner, cell):
    """Leakage of each state in the committed Liberty, in watts, by when."""
    groups = liberty.read(LIBRARIES[corner]).get_groups("cell", cell)
    assert len(groups) == 1, f"{LIBRARIES[corner]}: no cell {cell}"
    found = {}
    for group in groups[0].get_groups("leakage_power"):
        when = str(group["when"]).strip('"')
        assert when not in found, f"{cell} at {corner}: state {when} twice"
        found[when] = float(group["value"]) / liberty.LEAKAGE_SCALE
    return found


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", [DFF, DIV2])
def test_liberty_state_against_long_transient(long_parks, cell, corner):
    committed = committed_leakage(corner, cell)
    assert set(committed) == set(BENCHES[cell]["writes"])
    failed = []
    for when, watts in committed.items():
        figures = long_parks[(cell, corner, when)]
        reference = figures["leak_watts"] + figures["input_watts"]
        print(f"{cell} {when} at {corner}: Liberty {watts * 1e12:.5g} pW, long park {reference * 1e12:.5g} pW "
              f"of which inputs {figures['input_watts'] * 1e12:.3g} pW, ratio {watts / reference:.5f}, "
              f"supply alone {watts / figures['leak_watts']:.5f}")
        if not agrees(watts, reference):
            failed.append(when)
    assert not failed, f"{cell} at {corner}: Liberty off the long park in {', '.join(failed)}"


def test_agreement_rejects_twice_and_just_past(long_parks):
    reference = long_parks[(DIV2, "tt", "!CLK&!Q")]["leak_watts"]
    assert agrees(reference, reference)
    assert not agrees(2 * reference, reference)
    assert not agrees(reference * (1 + AGREEMENT) * 1.001, reference)
    assert not agrees(reference * (1 - AGREEMENT) * 0.999, reference)
    assert agrees(reference * (1 + AGREEMENT) * 0.999, reference)
    assert agrees(reference * (1 - AGREEMENT) * 1.001, reference)
    for table, against in ((math.nan, reference), (reference, math.nan), (reference, 0.0), (reference, -reference)):
        with pytest.raises(ValueError):
            agrees(table, against)


# ==========================================================================
# States that the long park loses
# ==========================================================================

@pytest.mark.parametrize("corner", CORNERS)
def test_lost_states(long_parks, corner):
    vdd = spice.corners()[corner].vdd
    for cell in BENCHES:
        lost = set()
        for when in BENCHES[cell]["writes"]:
            q_end = long_parks[(cell, corner, when)]["q_end"]
            if not near(q_end, q_level(when), vdd):
                lost.add(when)
                print(f"{cell} {when} at {corner}: Q at {q_end:.3f} V after 5 ms")
        assert lost == LOST[cell], f"{cell} at {corner}"
