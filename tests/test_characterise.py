# ==========================================================================
# test_characterise.py   tests of the characteriser's runs and tables
# ==========================================================================

import re
import shutil
from pathlib import Path

import numpy
import pytest

from erdiv.characterise import decks, library, measure, plan, spice

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases" / "characterise"
EXTRACT  = ROOT / "build" / "extracted"
DOMINO   = "erdiv_domino_and2_p5k1_1"
VDD      = 1.2
TIME     = numpy.linspace(0.0, 4e-9, 4001)
TIGHT    = 1e-15

# point of the separate deck, and agreement
HAND_SLEW  = 0.1
HAND_LOAD  = 0.01
AGREEMENT  = 0.02


def wave(corners, edge="rise", vdd=VDD):
    """Corners as (ns, fraction of VDD) on TIME; a falling wave mirrors the levels."""
    levels = [value if edge == "rise" else 1.0 - value for _, value in corners]
    times = [point * 1e-9 for point, _ in corners] + [TIME[-1]]
    return numpy.interp(TIME, times, [level * vdd for level in levels] + [levels[-1] * vdd])


def other(edge):
    return "fall" if edge == "rise" else "rise"


# ==========================================================================
# Delay between two edges
# ==========================================================================

# 50% at 1.1 and 1.4 ns
SOURCE = [(0.0, 0.0), (1.0, 0.0), (1.2, 1.0)]
TARGET = [(0.0, 0.0), (1.2, 0.0), (1.6, 1.0)]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_edge_delay_known_value(edge):
    found = measure.edge_delay(TIME, wave(SOURCE, edge), wave(TARGET, edge), VDD, edge, edge, 0.9e-9)
    assert found == pytest.approx(0.3e-9, abs=TIGHT)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_edge_delay_across_edges(edge):
    """A rising source may drive a falling target and the other way round."""
    found = measure.edge_delay(TIME, wave(SOURCE, other(edge)), wave(TARGET, edge), VDD, other(edge), edge, 0.9e-9)
    assert found == pytest.approx(0.3e-9, abs=TIGHT)


# end levels, 50% at 1.2 + 0.4 * 0.5 / 0.51 ns
@pytest.mark.parametrize("signal, swing, expect", [
    ("target", 0.49, None),
    ("target", 0.51, 1.2e-9 + 0.4e-9 * 0.5 / 0.51 - 1.1e-9),
    ("source", 0.49, None),
    ("source", 0.51, 1.4e-9 - (1.0e-9 + 0.2e-9 * 0.5 / 0.51)),
], ids=["target-49", "target-51", "source-49", "source-51"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_edge_delay_threshold(edge, signal, swing, expect):
    corners = {"source": list(SOURCE), "target": list(TARGET)}
    corners[signal][-1] = (corners[signal][-1][0], swing)
    source, target = wave(corners["source"], edge), wave(corners["target"], edge)
    if expect is None:
        with pytest.raises(measure.MeasureError):
            measure.edge_delay(TIME, source, target, VDD, edge, edge, 0.9e-9)
        return
    assert measure.edge_delay(TIME, source, target, VDD, edge, edge, 0.9e-9) == pytest.approx(expect, abs=TIGHT)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_edge_delay_swapped_target_edge_fails(edge):
    with pytest.raises(measure.MeasureError):
        measure.edge_delay(TIME, wave(SOURCE, edge), wave(TARGET, edge), VDD, edge, other(edge), 0.9e-9)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_edge_delay_swapped_source_edge_fails(edge):
    with pytest.raises(measure.MeasureError):
        measure.edge_delay(TIME, wave(SOURCE, edge), wave(TARGET, edge), VDD, other(edge), edge, 0.9e-9)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_edge_delay_output_leading_slow_input_is_negative(edge):
    # source 50% at 1.5 ns, target 50% at 1.25 ns
    slow = [(0.0, 0.0), (1.0, 0.0), (2.0, 1.0)]
    fast = [(0.0, 0.0), (1.2, 0.0), (1.3, 1.0)]
    found = measure.edge_delay(TIME, wave(slow, edge), wave(fast, edge), VDD, edge, edge, 0.9e-9)
    assert found == pytest.approx(-0.25e-9, abs=TIGHT)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_edge_delay_ignores_target_edge_before_start(edge):
    # target pulse before the start
    target = [(0.0, 0.0), (0.5, 0.0), (0.6, 1.0), (0.7, 1.0), (0.8, 0.0), (1.2, 0.0), (1.6, 1.0)]
    found = measure.edge_delay(TIME, wave(SOURCE, edge), wave(target, edge), VDD, edge, edge, 1.0e-9)
    assert found == pytest.approx(0.3e-9, abs=TIGHT)


# ==========================================================================
# Transition time
# ==========================================================================

# 0.4 ns rail to rail, so 0.24 ns from 20 to 80%
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_transition_known_value(edge):
    assert measure.transition(TIME, wave(TARGET, edge), VDD, edge, 0.9e-9) == pytest.approx(0.24e-9, abs=TIGHT)


# a swing of 0.81 of VDD from its 0.0 or 0.19 start gives 0.4 * 0.6 / 0.81 ns
@pytest.mark.parametrize("low, high, passes", [
    (0.0,  0.79, False),
    (0.0,  0.81, True),
    (0.21, 1.0,  False),
    (0.19, 1.0,  True),
], ids=["top-79", "top-81", "bottom-21", "bottom-19"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_transition_threshold(edge, low, high, passes):
    values = wave([(0.0, low), (1.2, low), (1.6, high)], edge)
    if not passes:
        with pytest.raises(measure.MeasureError):
            measure.transition(TIME, values, VDD, edge, 0.9e-9)
        return
    expect = 0.4e-9 * 0.6 / (high - low)
    assert measure.transition(TIME, values, VDD, edge, 0.9e-9) == pytest.approx(expect, abs=TIGHT)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_transition_swapped_edge_fails(edge):
    with pytest.raises(measure.MeasureError):
        measure.transition(TIME, wave(TARGET, edge), VDD, other(edge), 0.9e-9)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_transition_ignores_edge_before_start(edge):
    # quick pulse before the start
    values = [(0.0, 0.0), (0.5, 0.0), (0.6, 1.0), (0.7, 1.0), (0.8, 0.0), (1.2, 0.0), (1.6, 1.0)]
    assert measure.transition(TIME, wave(values, edge), VDD, edge, 1.0e-9) == pytest.approx(0.24e-9, abs=TIGHT)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_transition_of_ramp_sampled_at_its_corners(edge):
    """A straight ramp given by its two ends alone has both thresholds on one segment."""
    time = numpy.array([0.0, 1e-9, 2e-9, 3e-9])
    values = numpy.array([0.0, 0.0, VDD, VDD]) if edge == "rise" else numpy.array([VDD, VDD, 0.0, 0.0])
    assert measure.transition(time, values, VDD, edge, 0.0) == pytest.approx(0.6e-9, abs=TIGHT)


# ==========================================================================
# Figures of one measured edge
# ==========================================================================

LOAD = 10e-15


def edge_waves(edge, start_level=0.0, end_level=1.0):
    """CLK 50% at 1.1 ns, X from start_level to end_level over 1.2 to 1.6 ns, 0.3 pC from the supply meanwhile."""
    current = numpy.interp(TIME, [0.0, 1.2e-9, 1.3e-9, 1.5e-9, 1.6e-9], [0.0, 0.0, -1e-3, -1e-3, 0.0])
    return {
        "time":    TIME,
        "v(clk)":  wave(SOURCE, edge),
        "v(x)":    wave([(0.0, start_level), (1.2, start_level), (1.6, end_level)], edge),
        "i(vvdd)": current,
    }


def edge_window(edge):
    event = plan.Event("CLK", 1 if edge == "rise" else 0, "X", edge)
    return decks.Window(event, 1.0e-9, 3.0e-9, 0.12e-9)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_edge_figures_known_values(edge):
    found = library.edge_figures(edge_waves(edge), edge_window(edge), "X", VDD, LOAD)
    assert found["delay"] == pytest.approx(0.3e-9, abs=TIGHT)
    assert found["slew"] == pytest.approx(0.24e-9, abs=TIGHT)

    # supply energy less load share
    energy = VDD * 0.3e-12 - (LOAD * VDD * VDD if edge == "rise" else 0.0)
    assert found["energy"] == pytest.approx(energy, rel=1e-3, abs=0.0)


# rails within a tenth of VDD
@pytest.mark.parametrize("start_level, end_level, message", [
    (0.099, 1.0,   None),
    (0.101, 1.0,   "starting rail"),
    (0.0,   0.901, None),
    (0.0,   0.899, "has not settled"),
], ids=["start-9.9", "start-10.1", "end-90.1", "end-89.9"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_edge_figures_rails(edge, start_level, end_level, message):
    waves = edge_waves(edge, start_level, end_level)
    if message is None:
        found = library.edge_figures(waves, edge_window(edge), "X", VDD, LOAD)
        assert all(numpy.isfinite(value) for value in found.values())
        return
    with pytest.raises(measure.MeasureError, match=message):
        library.edge_figures(waves, edge_window(edge), "X", VDD, LOAD)


# ==========================================================================
# Wave files with the characteriser's columns
# ==========================================================================

def columns():
    domino = plan.plan_of(DOMINO)
    return decks.columns(domino.inputs, domino.output)


def wave_text(rows, heading=None):
    heading = heading or ["time"] + columns()
    return "\n".join([" ".join(heading)] + [" ".join(row) for row in rows]) + "\n"


def good_row(time):
    return [f"{time:.6e}"] + ["0.5"] * len(columns())


@pytest.mark.parametrize("case", ["short-row", "not-a-number", "not-finite", "backwards", "one-row", "no-supply"])
def test_damaged_wave_file_fails(tmp_path, case):
    rows = [good_row(0.0), good_row(1e-9), good_row(2e-9)]
    heading = None
    if case == "short-row":
        rows[1] = rows[1][:-1]
    elif case == "not-a-number":
        rows[1][2] = "0.5.1"
    elif case == "not-finite":
        rows[1][2] = "nan"
    elif case == "backwards":
        rows[2][0] = "0.5e-9"
    elif case == "one-row":
        rows = rows[:1]
    else:
        heading = ["time"] + [name for name in columns() if name != "i(vvdd)"]
        rows = [row[:-1] for row in rows]
    path = tmp_path / "wave0.txt"
    path.write_text(wave_text(rows, heading))
    with pytest.raises(spice.SpiceError):
        spice.read_waves(path, columns())


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no waveform file"):
        spice.read_waves(tmp_path / "wave0.txt", columns())


def test_repeated_breakpoint_keeps_later_sample(tmp_path):
    rows = [good_row(0.0), good_row(1e-9), good_row(1e-9), good_row(2e-9)]
    rows[2][1] = "0.9"
    path = tmp_path / "wave0.txt"
    path.write_text(wave_text(rows))
    waves = spice.read_waves(path, columns())
    assert list(waves["time"]) == [0.0, 1e-9, 2e-9]
    assert waves[columns()[0]][1] == 0.9


# ==========================================================================
# Failed jobs
# ==========================================================================

def clock_job(netlist, folder, cell=DOMINO):
    return library.Job("arc", cell, "tt", "CLK_A_B", str(netlist), str(folder))


def test_misspelt_model_fails_the_run(tmp_path):
    with pytest.raises(spice.SpiceError):
        library.work(clock_job(CASES / "misspelt_model.spice", tmp_path / "run"))


def test_run_jobs_names_the_failed_run(tmp_path):
    with pytest.raises(library.CharacteriseError, match=f"{DOMINO} arc CLK_A_B at tt"):
        library.run_jobs([clock_job(CASES / "misspelt_model.spice", tmp_path / "run")], 1)


@pytest.mark.parametrize("case", ["no-file", "no-subckt"])
def test_run_jobs_netlist_without_the_cell_fails(tmp_path, case):
    netlist = tmp_path / "cell.spice"
    if case == "no-subckt":
        netlist.write_text("* some other cell\n.subckt other_cell A Y VDD VSS\n.ends\n")
    with pytest.raises(library.CharacteriseError, match=f"{DOMINO} arc CLK_A_B at tt"):
        library.run_jobs([clock_job(netlist, tmp_path / "run")], 1)


def test_unknown_run_fails(tmp_path):
    job = library.Job("arc", DOMINO, "tt", "CLK_nA_B", str(CASES / "misspelt_model.spice"), str(tmp_path))
    with pytest.raises(library.CharacteriseError, match="no run CLK_nA_B"):
        library.work(job)


# ==========================================================================
# Worst side state
# ==========================================================================

def figures(delay, slew=1e-11, energy=1e-15):
    return {"delay": delay, "slew": slew, "energy": energy}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")], ids=["a-first", "b-first"])
@pytest.mark.parametrize("slower", ["a", "b"])
def test_worst_state_picks_slower(slower, order):
    delays = {slower: 0.21e-9, ("b" if slower == "a" else "a"): 0.20e-9}
    assert library.worst_state({name: figures(delays[name]) for name in order}) == slower


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")], ids=["a-first", "b-first"])
def test_worst_state_tie_goes_to_first_name(order):
    assert library.worst_state({name: figures(0.2e-9) for name in order}) == "a"


@pytest.mark.parametrize("key, value", [
    ("delay", numpy.nan), ("delay", numpy.inf), ("slew", numpy.nan), ("energy", -numpy.inf), ("energy", None),
], ids=["delay-nan", "delay-inf", "slew-nan", "energy-minus-inf", "energy-missing"])
def test_worst_state_non_finite_figure_fails(key, value):
    bad = figures(0.1e-9)
    if value is None:
        del bad[key]
    else:
        bad[key] = value
    with pytest.raises(library.CharacteriseError, match="side state b"):
        library.worst_state({"a": figures(0.2e-9), "b": bad})


def test_worst_state_empty_fails():
    with pytest.raises(library.CharacteriseError):
        library.worst_state({})


# ==========================================================================
# Arc tables
# ==========================================================================

SLEWS = (0.05, 0.2)
LOADS = (0.004, 0.02)

# slower state by edge and point
SLOWER = {
    "rise": [["p", "q"], ["q", "p"]],
    "fall": [["q", "p"], ["p", "q"]],
}


def clock_run(name):
    return plan.Run(name, (("A", 1), ("CLK", 0)), (),
                    (plan.Event("CLK", 1, "X", "rise"), plan.Event("CLK", 0, "X", "fall")))


def small_plan(order):
    arc = plan.Arc("CLK", "X", "positive_unate", ("rise", "fall"), tuple(clock_run(name) for name in order))
    return plan.Plan("hand_cell", ["A", "CLK"], "X", "CLK&A", SLEWS, LOADS, [arc])


def point_figures(name, edge, row, column):
    """Figures that name their own state, edge and point, with the slower delay where SLOWER says."""
    code = 1 + row * 2 + column + (10 if edge == "fall" else 0) + (100 if name == "q" else 0)
    delay = 0.3e-9 if SLOWER[edge][row][column] == name else 0.2e-9
    return {"delay": delay, "slew": code * 1e-12, "energy": code * 1e-15}


def small_figures():
    found = {}
    for name in ("p", "q"):
        found[name] = [[point_figures(name, edge, row, column) for edge in ("rise", "fall")]
                       for row in range(len(SLEWS)) for column in range(len(LOADS))]
    return found


@pytest.mark.parametrize("order", [("p", "q"), ("q", "p")], ids=["p-first", "q-first"])
def test_arc_tables_take_every_figure_from_the_slower_state(order):
    tables = library.arc_tables(small_plan(order), small_figures())
    assert set(tables) == {("CLK", "rise"), ("CLK", "fall")}
    for edge in ("rise", "fall"):
        table = tables[("CLK", edge)]
        for row in range(len(SLEWS)):
            for column in range(len(LOADS)):
                name = SLOWER[edge][row][column]
                expect = point_figures(name, edge, row, column)
                assert table["state"][row, column] == name
                for key in ("delay", "slew", "energy"):
                    assert table[key][row, column] == expect[key], (edge, row, column, key)


def test_arc_tables_run_without_the_edge_fails():
    cell_plan = small_plan(("p", "q"))
    short = plan.Run("q", (("A", 1), ("CLK", 0)), (), (plan.Event("CLK", 1, "X", "rise"),))
    cell_plan.arcs[0] = plan.Arc("CLK", "X", "positive_unate", ("rise", "fall"), (clock_run("p"), short))
    found = small_figures()
    found["q"] = [[point[0]] for point in found["q"]]
    with pytest.raises(library.CharacteriseError, match="run q"):
        library.arc_tables(cell_plan, found)


# ==========================================================================
# Timelines
# ==========================================================================

START  = (("A", 1), ("CLK", 0))
RISE   = plan.Event("CLK", 1, "X", "rise")
FALL   = plan.Event("CLK", 0, "X", "fall")
QUICK  = plan.QUICK * 1e-9


@pytest.mark.parametrize("slew", [0.0, -1e-12], ids=["zero", "negative"])
def test_timeline_slew_not_positive_fails(slew):
    with pytest.raises(decks.DeckError, match="slew"):
        decks.timeline(START, (), (RISE, FALL), slew, 1e-14, QUICK, 1.0)


def test_timeline_smallest_slew_passes():
    line = decks.timeline(START, (), (RISE, FALL), 1e-15, 1e-14, QUICK, 1.0)
    assert len(line.windows) == 2


def test_timeline_quick_slew_not_positive_fails():
    with pytest.raises(decks.DeckError, match="slew"):
        decks.timeline(START, (plan.Event("A", 0),), (RISE,), 1e-10, 1e-14, 0.0, 1.0)


def test_timeline_edge_to_present_level_fails():
    with pytest.raises(decks.DeckError, match="already"):
        decks.timeline(START, (), (FALL,), 1e-10, 1e-14, QUICK, 1.0)


def test_timeline_pin_without_start_level_fails():
    with pytest.raises(decks.DeckError, match="no start level"):
        decks.timeline(START, (), (plan.Event("B", 1, "X", "rise"),), 1e-10, 1e-14, QUICK, 1.0)


def test_timeline_ramp_has_the_asked_slew():
    line = decks.timeline(START, (plan.Event("A", 0), plan.Event("A", 1)), (RISE, FALL), 0.1e-9, 1e-14, QUICK, 1.0)
    times, levels = zip(*line.sources["CLK"])
    assert all(numpy.diff(times) >= 0)
    clock = numpy.interp(TIME, times, numpy.array(levels) * VDD)
    for window in line.windows:
        edge = window.event.edge
        assert measure.transition(TIME, clock, VDD, edge, window.start) == pytest.approx(0.1e-9, abs=1e-13)


@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_timeline_windows_grow_with_load(scale):
    lengths = []
    for load in plan.LOADS["domino"]:
        line = decks.timeline(START, (), (RISE, FALL), 0.1e-9, load * 1e-12, QUICK, scale)
        window = line.windows[0]
        lengths.append(window.end - window.start)
        assert window.end - window.start == pytest.approx(
            decks.ramp(0.1e-9) + (decks.BASE_WINDOW + decks.LOAD_OHMS * load * 1e-12) * scale, abs=TIGHT)
    assert all(numpy.diff(lengths) > 0)


# ==========================================================================
# Second simulation: a separate deck against the characteriser
# ==========================================================================

HAND_DECK = CASES / "hand_domino_clk_x.sp"

# port order of its instance line
HAND_PORTS = ["A", "B", "CLK", "X", "VDD", "VSS"]


def extracted(cell):
    path = EXTRACT / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path}: no extracted netlist; run signoff extract signoff/erdiv.toml", pytrace=False)
    return path


@pytest.fixture(scope="module")
def hand_figures(tmp_path_factory):
    """ngspice's own .meas results of the separate deck at tt."""
    netlist = extracted(DOMINO)
    assert library.subckt_ports(netlist, DOMINO) == HAND_PORTS
    folder = tmp_path_factory.mktemp("hand")
    (folder / "corner.spice").write_text(spice.header(spice.corners()["tt"]))
    shutil.copy(netlist, folder / "cell.spice")
    log = spice.run(folder, HAND_DECK.read_text(), "hand")
    found = {}
    for name in ("eval_delay", "eval_slew", "pre_delay", "pre_slew"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
        assert match, f"no {name} in the separate deck's log"
        found[name] = float(match.group(1))
    return found


@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    """The characteriser's CLK arc of the Domino AND2 at tt, run afresh."""
    netlist = extracted(DOMINO)
    domino = plan.plan_of(DOMINO)
    runs = [run.name for run in domino.arcs[0].runs]
    assert domino.arcs[0].related == "CLK" and runs == ["CLK_A_B"]
    folder = tmp_path_factory.mktemp("characterise")
    points = library.work(library.Job("arc", DOMINO, "tt", runs[0], str(netlist), str(folder)))
    return points[domino.slews.index(HAND_SLEW) * len(domino.loads) + domino.loads.index(HAND_LOAD)]


# evaluation first, then precharge
@pytest.mark.parametrize("phase, index", [("eval", 0), ("pre", 1)])
@pytest.mark.parametrize("figure", ["delay", "slew"])
def test_separate_deck_agrees(hand_figures, characterised, phase, index, figure):
    hand = hand_figures[f"{phase}_{figure}"]
    found = characterised[index][figure]
    print(f"{phase} {figure}: separate deck {hand * 1e12:.2f} ps, characteriser {found * 1e12:.2f} ps, "
          f"off by {100 * (found / hand - 1):+.2f}%")
    assert found == pytest.approx(hand, rel=AGREEMENT, abs=0.0)


# ==========================================================================
# Window scale of a corner
# ==========================================================================

def test_corner_scale_of_each_specified_corner():
    for corner in spice.corners().values():
        assert library.corner_scale(corner) >= 1.0


def test_corner_scale_of_an_unknown_process_fails():
    corner = spice.Corner("unknown", "xx", 1.2, 25.0)
    with pytest.raises(library.CharacteriseError, match="no window scale"):
        library.corner_scale(corner)
