# ==========================================================================
# test_leakage_study.py   standby leakage table of the study
# ==========================================================================

import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
import pytest

from erdiv.characterise import liberty, spice, steady
from erdiv.study import leakage
from erdiv.study.report import StudyError

ROOT       = Path(__file__).resolve().parents[1]
EXTRACT    = ROOT / "build" / "extracted"
LONG_DECK  = ROOT / "tests" / "cases" / "characterise" / "tspc_long_park.sp"
START_DECK = ROOT / "tests" / "cases" / "characterise" / "div2_start_park.sp"
KIT_TYP    = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
TT         = leakage.CORNERS[0]
VDD        = 1.2
KIT_FACTOR = 1.35          # signoff's own bound on leakage against ngspice
AGREEMENT  = 0.02          # the study's steady figure against the separate deck


# ==========================================================================
# States of each cell
# ==========================================================================

@pytest.mark.parametrize("name, count", [
    ("erdiv_domino_and2_p5k1_1", 11), ("erdiv_doe_nand2_p5k1_1", 18), ("erdiv_tspc_dff_1", 8),
    ("erdiv_tspc_div2_1", 4), ("sg13g2_dfrbp_1", 12), ("sg13g2_and2_1", 4)])
def test_state_count(name, count):
    assert len(leakage.checked_states(leakage.cell_named(name))) == count


def test_every_clocked_cell_parks_both_ways():
    for cell in leakage.CELLS:
        if "CLK" not in cell.inputs:
            continue
        parked = {bool(re.search(r"(^|&)CLK(&|$)", state.when)) for state in cell.states}
        assert parked == {False, True}, cell.name


def test_every_drawn_cell_is_in_the_table():
    from erdiv.circuits import registry
    assert set(registry()) <= {cell.name for cell in leakage.CELLS}


def test_state_listed_twice_fails():
    cell = leakage.cell_named("sg13g2_and2_1")
    twice = leakage.StudyCell(cell.name, True, cell.inputs, cell.outputs, (), cell.states + cell.states[:1])
    with pytest.raises(StudyError, match="listed twice"):
        leakage.checked_states(twice)


def test_state_without_every_input_fails():
    cell = leakage.cell_named("sg13g2_and2_1")
    state = leakage.State("A", "none", (("A", 1),), (), (("X", 0),))
    with pytest.raises(StudyError, match="not every input"):
        leakage.checked_states(leakage.StudyCell(cell.name, True, cell.inputs, cell.outputs, (), (state,)))


def test_edge_to_the_level_it_has_fails():
    state = leakage.State("CLK", "none", (("CLK", 1),), (("CLK", 1),), ())
    with pytest.raises(StudyError, match="already is"):
        leakage.sources(state, VDD)


def test_unknown_cell_fails():
    with pytest.raises(StudyError, match="no study cell nokit_and2_1"):
        leakage.cell_named("nokit_and2_1")


# ==========================================================================
# Least and greatest entries
# ==========================================================================

def reading(when, watts, cell="erdiv_tspc_div2_1", corner="tt"):
    return leakage.Reading(cell, corner, when, "Q 0", watts, watts, None, None, None, True, (), 2)


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_least_and_greatest_in_both_orders(order):
    readings = [reading("!CLK&!Q", 30.9e-9), reading("CLK&Q", 6.47e-6), reading("CLK&!Q", 88e-12)][::order]
    least, greatest = leakage.extremes(readings)[("erdiv_tspc_div2_1", "tt")]
    assert (least.when, greatest.when) == ("CLK&!Q", "CLK&Q")


def test_extremes_kept_apart_by_cell_and_corner():
    readings = [reading("A", 1e-12), reading("B", 2e-12), reading("A", 5e-12, corner="ff"),
                reading("B", 3e-12, corner="ff")]
    picked = leakage.extremes(readings)
    assert [entry.when for entry in picked[("erdiv_tspc_div2_1", "tt")]] == ["A", "B"]
    assert [entry.when for entry in picked[("erdiv_tspc_div2_1", "ff")]] == ["B", "A"]


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_scan_worst_over_corners_in_both_orders(order):
    scan = []
    for cell in leakage.CELLS:
        scan += [reading("A", 1e-12, cell.name, "tt 25 C"), reading("B", 3e-12, cell.name, "fs -40 C"),
                 reading("C", 2e-12, cell.name, "ff 125 C")]
    worst = leakage.scan_worst(scan[::order])
    assert {(reading.when, reading.corner) for reading in worst.values()} == {("B", "fs -40 C")}


def test_scan_rows_need_every_corner():
    scan = [reading("A", 1e-12, cell.name, corner.name) for cell in leakage.CELLS
            for corner in leakage.scan_corners()]
    assert len(leakage.scan_rows(scan)) == len(leakage.CELLS) * len(leakage.SCAN_PROCESSES)
    with pytest.raises(StudyError, match="no scan reading"):
        leakage.scan_rows(scan[1:])


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_long_gap_in_both_orders(order):
    near = leakage.Reading("sg13g2_and2_1", "tt", "A&B", "none", 1e-12, 100e-12, 101e-12, 0.0, None, True, (), 3)
    far = leakage.Reading("sg13g2_and2_1", "tt", "!A&B", "none", 1e-12, 100e-12, 96e-12, 0.0, None, True, (), 3)
    gap, farthest = leakage.long_gap([near, far][::order])
    assert farthest.when == "!A&B"
    assert gap == pytest.approx(0.04)


def test_scan_covers_the_cold_fast_nmos_corner():
    corners = {(corner.process, corner.temp, corner.vdd) for corner in leakage.scan_corners()}
    assert ("fs", -40.0, 1.32) in corners
    assert len(corners) == 25


def test_long_gap_without_a_long_park_fails():
    with pytest.raises(StudyError, match="no state has a long park"):
        leakage.long_gap([reading("A", 1e-12)])


def test_state_read_twice_fails():
    with pytest.raises(StudyError, match="read twice"):
        leakage.extremes([reading("A", 1e-12), reading("A", 2e-12)])


def test_no_finite_figure_fails():
    with pytest.raises(steady.SteadyError, match="no finite figure"):
        leakage.extremes([reading("A", float("nan")), reading("B", 2e-12)])


# ==========================================================================
# Levels held and written
# ==========================================================================

FLOP = leakage.cell_named("erdiv_tspc_dff_1")


@pytest.mark.parametrize("level, volts, held", [
    (0, 0.119, True), (0, 0.121, False), (1, 1.081, True), (1, 1.079, False)],
    ids=["low-inside", "low-past", "high-inside", "high-past"])
def test_output_at_steady_state_limit(level, volts, held):
    state = leakage.State(f"CLK&D&{'Q' if level else '!Q'}", f"Q {level}", (), (), (("Q", level),))
    output_held, moved = leakage.steady_levels(state, {"n3": 1 - level},
                                               {"v(q)": volts, "v(xdut.n3)": (1 - level) * VDD}, VDD)
    assert output_held is held
    assert moved == ()


@pytest.mark.parametrize("volts, moved", [(1.081, False), (1.079, True)], ids=["inside", "past"])
def test_storage_net_at_steady_state_limit(volts, moved):
    state = leakage.State("!CLK&!D&!Q", "Q 0", (), (), (("Q", 0),))
    _, found = leakage.steady_levels(state, {"n3": 1}, {"v(q)": 0.0, "v(xdut.n3)": volts}, VDD)
    assert bool(found) is moved


def park_waves(q_volts, n3_volts):
    time = numpy.linspace(0.0, 2e-9, 21)
    return {"time": time, "v(q)": numpy.full(time.size, q_volts), "i(vvdd)": numpy.zeros(time.size),
            "v(xdut.n1)": numpy.zeros(time.size), "v(xdut.n2)": numpy.full(time.size, VDD),
            "v(xdut.n3)": numpy.full(time.size, n3_volts)}


@pytest.mark.parametrize("volts, written", [(0.119, True), (0.121, False)], ids=["inside", "past"])
def test_state_written_limit(volts, written):
    state = leakage.State("!CLK&!D&!Q", "Q 0", (), (), (("Q", 0),))
    nets = ["n1", "n2", "n3", "s1"]
    if written:
        found = leakage.written_levels(FLOP, state, park_waves(volts, VDD), 1e-9, VDD, nets)
        assert found == {"n1": 0, "n2": 1, "n3": 1}
    else:
        with pytest.raises(StudyError, match="not written"):
            leakage.written_levels(FLOP, state, park_waves(volts, VDD), 1e-9, VDD, nets)


def test_storage_net_between_rails_is_not_judged():
    state = leakage.State("!CLK&!D&!Q", "Q 0", (), (), (("Q", 0),))
    found = leakage.written_levels(FLOP, state, park_waves(0.0, 0.6), 1e-9, VDD, ["n1", "n2", "n3"])
    assert "n3" not in found


def test_storage_net_missing_from_the_netlist_fails():
    state = leakage.State("!CLK&!D&!Q", "Q 0", (), (), (("Q", 0),))
    with pytest.raises(StudyError, match="no storage net n3"):
        leakage.written_levels(FLOP, state, park_waves(0.0, VDD), 1e-9, VDD, ["n1", "n2"])


@pytest.mark.parametrize("volts, lost", [(1.081, False), (1.079, True)], ids=["inside", "past"])
def test_output_lost_time_limit(volts, lost):
    state = leakage.State("CLK&!D&Q", "Q 1", (), (), (("Q", 1),))
    time = numpy.array([0.0, 1e-6, 2e-6])
    waves = {"time": time, "v(q)": numpy.array([1.2, 1.2, volts])}
    found = leakage.lost_time(FLOP, state, waves, 0.0, VDD)
    assert (found == pytest.approx(2e-6)) if lost else found is None


def test_output_lost_time():
    state = leakage.State("CLK&!D&Q", "Q 1", (), (), (("Q", 1),))
    time = numpy.array([0.0, 1e-6, 2e-6, 3e-6, 4e-6])
    waves = {"time": time, "v(q)": numpy.array([0.0, 1.2, 1.15, 1.07, 0.2])}
    assert leakage.lost_time(FLOP, state, waves, 1e-6, VDD) == pytest.approx(2e-6)
    waves["v(q)"] = numpy.array([0.0, 1.2, 1.15, 1.09, 1.1])
    assert leakage.lost_time(FLOP, state, waves, 1e-6, VDD) is None


# ==========================================================================
# Missing and garbled input
# ==========================================================================

def test_missing_netlist_fails(tmp_path):
    cell = leakage.cell_named("erdiv_tspc_div2_1")
    with pytest.raises(StudyError, match="no extracted netlist of erdiv_tspc_div2_1"):
        leakage.read_state(cell, cell.states[0], TT, tmp_path / "erdiv_tspc_div2_1.spice", tmp_path / "run")


def test_study_without_a_netlist_fails(tmp_path):
    with pytest.raises(StudyError, match="no extracted netlist"):
        leakage.study(tmp_path / "run", 1, extracted=tmp_path, doc=tmp_path / "leakage.rst")
    assert not (tmp_path / "leakage.rst").exists()


def extracted(cell):
    path = EXTRACT / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path}: no extracted netlist; run make extract", pytrace=False)
    return path


def test_garbled_waveform_fails(tmp_path, monkeypatch):
    netlist = extracted("erdiv_tspc_div2_1")

    cell = leakage.cell_named("erdiv_tspc_div2_1")
    names = leakage.probes(cell, steady.inner_nets(netlist, cell.name))

    def garbled(folder, text, name="run"):
        Path(folder).mkdir(parents=True, exist_ok=True)
        rows = ["time " + " ".join(names), " ".join(["0"] * (len(names) + 1)),
                "1e-9 x1 " + " ".join(["0"] * (len(names) - 1))]
        (Path(folder) / "wave.txt").write_text("\n".join(rows) + "\n")
        return ""

    monkeypatch.setattr(spice, "run", garbled)
    with pytest.raises(spice.SpiceError, match="not a number"):
        leakage.read_state(cell, cell.states[0], TT, netlist, tmp_path)


def test_garbled_operating_point_fails(tmp_path, monkeypatch):
    netlist = extracted("erdiv_tspc_div2_1")
    real = spice.run

    def garbled(folder, text, name="run"):
        log = real(folder, text, name)
        return re.sub(r"^(i\(vvdd\)\s*=\s*)\S+", r"\1-6.0e-1x", log, flags=re.M) if name == "steady" else log

    monkeypatch.setattr(spice, "run", garbled)
    cell = leakage.cell_named("erdiv_tspc_div2_1")
    with pytest.raises(steady.SteadyError, match="not a number"):
        leakage.read_state(cell, cell.states[0], TT, netlist, tmp_path, long=False)


# ==========================================================================
# Second sources: the kit's Liberty, and a deck written apart
# ==========================================================================

def kit_leakage(cell):
    """The kit's typical leakage of a cell, as {frozenset of (pin, level)}: pW."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / KIT_TYP
    if not path.is_file():
        pytest.fail(f"{path}: the kit's typical Liberty is missing", pytrace=False)
    text = path.read_text(errors="replace")
    start = text.find(f"cell ({cell})")
    if start < 0:
        pytest.fail(f"{path}: no cell {cell}", pytrace=False)
    end = text.find("\n  cell (", start + 1)
    group = liberty.parse_liberty(text[start:end if end > 0 else len(text)])
    found = {}
    for entry in group.get_groups("leakage_power"):
        when = str(entry["when"]).strip('"').replace("*", "&")
        levels = frozenset((part.lstrip("!"), 0 if part.startswith("!") else 1) for part in when.split("&"))
        found[levels] = float(entry["value"])
    if not found:
        pytest.fail(f"{path}: no leakage_power of {cell}", pytrace=False)
    return found


def state_levels(when):
    return frozenset((part.lstrip("!"), 0 if part.startswith("!") else 1) for part in when.split("&"))


@pytest.fixture(scope="module")
def kit_readings(tmp_path_factory):
    """Steady figures of every state of both kit cells at tt."""
    folder = tmp_path_factory.mktemp("kit_leakage")
    jobs = []
    for name in ("sg13g2_dfrbp_1", "sg13g2_and2_1"):
        cell = leakage.cell_named(name)
        netlist = extracted(name)
        jobs += [(cell, state, netlist, folder / name / f"state{index}") for index, state in enumerate(cell.states)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = list(pool.map(lambda job: leakage.read_state(job[0], job[1], TT, job[2], job[3], long=False), jobs))
    return {(reading.cell, state_levels(reading.when)): reading for reading in found}


@pytest.mark.parametrize("name", ["sg13g2_dfrbp_1", "sg13g2_and2_1"])
def test_kit_cell_against_the_kit_liberty(kit_readings, name):
    table = kit_leakage(name)
    for levels, kit_pw in sorted(table.items(), key=lambda item: sorted(item[0])):
        key = (name, levels)
        assert key in kit_readings, f"{name}: no study state for the kit's {sorted(levels)}"
        ours = kit_readings[key].steady * 1e12
        ratio = ours / kit_pw
        print(f"{name} {kit_readings[key].when}: study {ours:.1f} pW, kit {kit_pw:.1f} pW, ratio {ratio:.3f}")
        assert 1 / KIT_FACTOR <= ratio <= KIT_FACTOR


def hand_figures(folder, deck, netlist, files, names):
    """Figures that a deck written apart from the study prints, run beside the netlist and `files`."""
    folder.mkdir()
    (folder / "corner.spice").write_text(spice.header(spice.corners()["tt"]))
    shutil.copy(netlist, folder / "cell.spice")
    for name, text in files.items():
        (folder / name).write_text(text)
    log = spice.run(folder, deck.read_text(), "hand")
    found = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
        assert match, f"no {name} in the log of {deck.name}"
        found[name] = float(match.group(1))
    return found


@pytest.fixture(scope="module")
def divider_start(tmp_path_factory):
    """The divider parked with CLK low and Q low at tt: the study's readings and the separate decks'."""
    netlist = extracted("erdiv_tspc_div2_1")
    cell = leakage.cell_named("erdiv_tspc_div2_1")
    state = [state for state in cell.states if state.when == "!CLK&!Q"][0]
    folder = tmp_path_factory.mktemp("divider_start")
    ours = leakage.read_state(cell, state, TT, netlist, folder / "study")
    bench = "\n".join([
        "* the divider from power-up, CLK low throughout",
        "vclk clk 0 0",
        "xdut clk q vdd 0 erdiv_tspc_div2_1",
        "cload q 0 1f",
        ".ic v(xdut.n3)={vdd}",
        ".param park_at=1n",
        ""])
    found = hand_figures(folder / "long", LONG_DECK, netlist, {"bench.spice": bench}, ("leak_watts",))
    found.update(hand_figures(folder / "start", START_DECK, netlist,
                              {"level.spice": f".param level={ours.steady:.6g}\n"}, ("park_watts", "settle")))
    return ours, found


def test_divider_steady_figure_against_a_separate_deck(divider_start):
    ours, found = divider_start
    reference = found["leak_watts"]
    print(f"!CLK&!Q at tt: study {ours.steady * 1e9:.3f} nW, separate 5 ms deck {reference * 1e9:.3f} nW")
    assert abs(ours.steady - reference) <= AGREEMENT * reference


def test_divider_transient_reading_is_far_from_steady(divider_start):
    ours, _ = divider_start
    assert ours.parked < 0.1 * ours.steady


def test_divider_ten_microsecond_reading_against_a_separate_deck(divider_start):
    ours, found = divider_start
    print(f"!CLK&!Q at tt after 10 us: study {ours.parked * 1e12:.2f} pW, separate deck "
          f"{found['park_watts'] * 1e12:.2f} pW")
    assert abs(ours.parked - found["park_watts"]) <= 0.05 * found["park_watts"]


def test_divider_settling_time_against_a_separate_deck(divider_start):
    ours, found = divider_start
    start = leakage.FIRST
    print(f"!CLK&!Q at tt: study settles after {ours.settle * 1e6:.1f} us, separate deck reaches 90% "
          f"{(found['settle'] - start) * 1e6:.1f} us after the park")
    assert ours.settle == pytest.approx(found["settle"] - start, rel=0.05)


# ==========================================================================
# The written table
# ==========================================================================

def test_table_hashes_match_the_netlists():
    found = leakage.read_hashes(leakage.DOC)
    expected = {f"build/extracted/{cell.name}.spice" for cell in leakage.CELLS}
    assert set(found) == expected
    for name, digest in found.items():
        path = ROOT / name
        if not path.is_file():
            pytest.fail(f"{path}: no extracted netlist; run make extract", pytrace=False)
        assert leakage.sha256(path) == digest, f"{name} changed since the leakage study ran; run make leakage"


def test_table_names_its_run():
    text = leakage.DOC.read_text()
    assert text.startswith(f".. generated by {leakage.COMMAND}")
    assert re.search(r"The study ran as ``python -m erdiv\.study\.leakage[^`]*`` on \S", text)


def test_power_text_units():
    assert leakage.power_text(6.466e-6) == "6.466 uW"
    assert leakage.power_text(30.89e-9) == "30.89 nW"
    assert leakage.power_text(124.3e-12) == "124.3 pW"
