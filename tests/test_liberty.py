# ==========================================================================
# test_liberty.py   tests of the Liberty writer and the path delays
# ==========================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest
from liberty.parser import parse_liberty

from erdiv.characterise import liberty
from erdiv.characterise.liberty import LibertyError
from erdiv.characterise.spice import Corner
from erdiv.characterise.verilog import Timing, _specify_lines, liberty_timing
from erdiv.circuits import registry


# ==========================================================================
# Files
# ==========================================================================

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases" / "liberty"
TYPICAL   = ROOT / "lib" / "erdiv_tt_1p20V_25C.lib"
SLOW      = ROOT / "lib" / "erdiv_ss_1p08V_125C.lib"
LIBERTY   = [TYPICAL, SLOW]
DOMINO    = "erdiv_domino_and2_p5k1_1"
DOE       = "erdiv_doe_nand2_p5k1_1"
CELLS     = [DOMINO, DOE]

# index, in pF and ns
LOADS     = [0.001, 0.01, 0.04]
LIMIT     = 0.4
TIGHT     = 1e-12
NAN       = float("nan")
INF       = float("inf")


def text_of(value):
    """An attribute as plain text, without the quotes of a Liberty string."""
    return str(value).strip('"')


# ==========================================================================
# Capacitance limit
# ==========================================================================

# crossings by hand: 0.01 + (0.4 - 0.2) * 0.03 / 0.4 and 0.001 + (0.4 - 0.1) * 0.009 / 0.4
LATE_ROW       = [0.1, 0.2, 0.6]
LATE_CROSSING  = 0.025
EARLY_ROW      = [0.1, 0.5, 0.7]
EARLY_CROSSING = 0.00775


def test_capacitance_limit_interpolates_between_loads():
    assert liberty.capacitance_limit(LOADS, [[LATE_ROW]], LIMIT) == pytest.approx(LATE_CROSSING, abs=TIGHT)


@pytest.mark.parametrize("offset", [-1e-9, 1e-9], ids=["under", "over"])
def test_capacitance_limit_at_a_grid_load(offset):
    """A limit either side of the table's value at the middle load crosses at that load."""
    found = liberty.capacitance_limit(LOADS, [[[0.1, 0.4, 0.6]]], 0.4 + offset)
    assert found == pytest.approx(0.01, abs=1e-9)
    assert (found < 0.01) if offset < 0 else (found > 0.01)


@pytest.mark.parametrize("rows", [[LATE_ROW, EARLY_ROW], [EARLY_ROW, LATE_ROW]], ids=["late-first", "early-first"])
def test_capacitance_limit_least_of_two_rows(rows):
    assert liberty.capacitance_limit(LOADS, [rows], LIMIT) == pytest.approx(EARLY_CROSSING, abs=TIGHT)


@pytest.mark.parametrize("rows", [[LATE_ROW, EARLY_ROW], [EARLY_ROW, LATE_ROW]], ids=["late-first", "early-first"])
def test_capacitance_limit_least_of_two_tables(rows):
    tables = [[row] for row in rows]
    assert liberty.capacitance_limit(LOADS, tables, LIMIT) == pytest.approx(EARLY_CROSSING, abs=TIGHT)


def test_capacitance_limit_row_never_over_allows_last_load():
    assert liberty.capacitance_limit(LOADS, [[[0.1, 0.2, 0.3]]], LIMIT) == LOADS[-1]


def test_capacitance_limit_over_at_first_load():
    with pytest.raises(LibertyError):
        liberty.capacitance_limit(LOADS, [[[0.1, 0.2, 0.3], [0.5, 0.6, 0.7]]], LIMIT)


@pytest.mark.parametrize("loads", [
    [0.04, 0.01, 0.001],
    [0.001, 0.01, 0.01],
    [0.01],
    [],
], ids=["falling", "flat", "one", "none"])
def test_capacitance_limit_loads_must_rise(loads):
    with pytest.raises(LibertyError):
        liberty.capacitance_limit(loads, [[[0.1] * len(loads)]], LIMIT)


@pytest.mark.parametrize("loads, tables, limit", [
    (LOADS,               [[[0.1, NAN, 0.3]]], LIMIT),
    (LOADS,               [[[0.1, INF, 0.3]]], LIMIT),
    ([0.001, NAN, 0.04],  [[[0.1, 0.2, 0.3]]], LIMIT),
    ([0.001, 0.01, INF],  [[[0.1, 0.2, 0.3]]], LIMIT),
    (LOADS,               [[[0.1, 0.2, 0.3]]], NAN),
    (LOADS,               [[[0.1, 0.2, 0.3]]], INF),
], ids=["table-nan", "table-inf", "load-nan", "load-inf", "limit-nan", "limit-inf"])
def test_capacitance_limit_not_finite(loads, tables, limit):
    with pytest.raises(LibertyError):
        liberty.capacitance_limit(loads, tables, limit)


def test_capacitance_limit_no_table():
    with pytest.raises(LibertyError):
        liberty.capacitance_limit(LOADS, [], LIMIT)


# ==========================================================================
# Names and numbers
# ==========================================================================

@pytest.mark.parametrize("value", [NAN, INF, -INF], ids=["nan", "inf", "minus-inf"])
def test_number_not_finite(value):
    with pytest.raises(LibertyError):
        liberty.number(value)


def test_table_shape_against_index():
    with pytest.raises(LibertyError):
        liberty.table("cell_rise", "case_delay", [0.01, 0.1], LOADS, [[0.1, 0.2], [0.3, 0.4]])


@pytest.mark.parametrize("corner, name", [
    (Corner("tt", "tt", 1.2, 25.0),   "erdiv_tt_1p20V_25C"),
    (Corner("ss", "ss", 1.08, 125.0), "erdiv_ss_1p08V_125C"),
    (Corner("ff", "ff", 1.32, -40.0), "erdiv_ff_1p32V_m40C"),
], ids=["tt", "ss", "cold"])
def test_library_name(corner, name):
    assert liberty.library_name(corner) == name


def test_library_name_of_a_string():
    with pytest.raises(LibertyError):
        liberty.library_name("tt")


# ==========================================================================
# LEF area
# ==========================================================================

# 2.4 um by 3.78 um
CASE_LEF = """\
VERSION 5.8 ;
MACRO case_plain
  CLASS CORE ;
  FOREIGN case_plain 0 0 ;
END case_plain
MACRO case_and2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
END case_and2
END LIBRARY
"""


@pytest.fixture
def case_lef(tmp_path):
    path = tmp_path / "case.lef"
    path.write_text(CASE_LEF)
    return path


def test_lef_area_of_a_macro(case_lef):
    assert liberty.lef_area(case_lef, "case_and2") == pytest.approx(9.072, abs=1e-9)


def test_lef_area_missing_file(tmp_path):
    with pytest.raises(LibertyError):
        liberty.lef_area(tmp_path / "absent.lef", "case_and2")


def test_lef_area_missing_macro(case_lef):
    with pytest.raises(LibertyError):
        liberty.lef_area(case_lef, "case_or2")


def test_lef_area_macro_without_size(case_lef):
    """The SIZE of the next macro must not be taken for this one."""
    with pytest.raises(LibertyError):
        liberty.lef_area(case_lef, "case_plain")


# ==========================================================================
# Committed Liberty
# ==========================================================================

def committed_cells(path):
    library = liberty.read(path)
    return {str(cell.args[0]): cell for cell in library.get_groups("cell")}


def committed_lef_area(cell):
    text = (ROOT / "lef" / f"{cell}.lef").read_text()
    size = re.search(rf"(?s)MACRO\s+{cell}\s.*?SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text)
    assert size, f"lef/{cell}.lef: no SIZE"
    return float(size.group(1)) * float(size.group(2))


def output_of(cell):
    outputs = [pin for pin in cell.get_groups("pin") if str(pin["direction"]) == "output"]
    assert len(outputs) == 1
    return outputs[0]


def transition_tables(pin):
    return [table for timing in pin.get_groups("timing") for table in timing.groups
            if table.group_name.endswith("_transition")]


@pytest.mark.parametrize("path", LIBERTY, ids=lambda path: path.stem)
def test_committed_cells(path):
    assert sorted(committed_cells(path)) == sorted(registry())


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("path", LIBERTY, ids=lambda path: path.stem)
def test_committed_area_matches_lef(path, cell):
    area = float(committed_cells(path)[cell]["area"])
    assert area == pytest.approx(committed_lef_area(cell), rel=1e-3, abs=0)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("path", LIBERTY, ids=lambda path: path.stem)
def test_committed_inputs_have_capacitance(path, cell):
    inputs = [pin for pin in committed_cells(path)[cell].get_groups("pin") if str(pin["direction"]) == "input"]
    assert inputs
    for pin in inputs:
        assert float(pin["capacitance"]) > 0, f"{cell} {pin.args[0]}"


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("path", LIBERTY, ids=lambda path: path.stem)
def test_committed_output_limits_against_index(path, cell):
    pin = output_of(committed_cells(path)[cell])
    tables = transition_tables(pin)
    assert tables
    for table in tables:
        slews, loads = table.get_array("index_1")[0], table.get_array("index_2")[0]
        assert float(pin["max_capacitance"]) <= loads[-1]
        assert float(pin["max_transition"]) == pytest.approx(slews[-1], abs=TIGHT)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("path", LIBERTY, ids=lambda path: path.stem)
def test_committed_transition_within_limit_at_max_capacitance(path, cell):
    """Every transition row, read by straight lines at max_capacitance, stays within max_transition."""
    pin = output_of(committed_cells(path)[cell])
    capacitance, transition = float(pin["max_capacitance"]), float(pin["max_transition"])
    for table in transition_tables(pin):
        loads = table.get_array("index_2")[0]
        for row in table.get_array("values"):
            found = numpy.interp(capacitance, loads, row)
            assert found <= transition + TIGHT, (
                f"{cell} {table.group_name}: {found:.4g} ns at {capacitance:g} pF, over {transition:g} ns")


@pytest.mark.parametrize("path", LIBERTY, ids=lambda path: path.stem)
def test_committed_doe_latch_and_combinational_arcs(path):
    cell = committed_cells(path)[DOE]
    latches = cell.get_groups("latch")
    assert len(latches) == 1
    assert text_of(latches[0]["enable"]) == "!CLK|(A&B)"
    assert text_of(latches[0]["data_in"]) == "!CLK"
    assert "preset" not in latches[0] and "clear" not in latches[0]
    kinds = {text_of(timing["related_pin"]): text_of(timing["timing_type"])
             for timing in output_of(cell).get_groups("timing")}
    assert kinds == {"CLKD": "combinational", "A": "combinational", "B": "combinational"}


# ==========================================================================
# OpenSTA on a small chain
# ==========================================================================

@pytest.mark.parametrize("path", LIBERTY, ids=lambda path: path.stem)
def test_opensta_times_doe_input_and_reports_power(path, tmp_path):
    """OpenSTA times B to Y of a DOE stage and finishes its power report.

    A latch with preset and clear and no enable made report_power crash, and
    clear arcs hid the input paths from the timer.
    """
    tool = shutil.which("sta")
    if tool is None:
        pytest.fail("sta (OpenSTA) is not on PATH", pytrace=False)
    cases = ROOT / "tests" / "cases" / "liberty"
    environment = dict(os.environ, ERDIV_LIBERTY=str(path), ERDIV_CASES=str(cases))
    done = subprocess.run([tool, "-no_splash", "-exit", str(cases / "sta_chain.tcl")], cwd=tmp_path,
                          env=environment, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert "sta_chain done" in log
    assert "No paths found" not in log
    assert re.search(r"doe3/Y \(erdiv_doe_nand2_p5k1_1\)", log), log[-2000:]
    assert re.search(r"^Total\s+\S+", log, re.M), log[-2000:]
    assert not re.search(r"^(Warning|Error)", log, re.M), log[-2000:]


@pytest.mark.parametrize("garble", ["truncated", "unbalanced"])
def test_read_garbled(tmp_path, garble):
    text = TYPICAL.read_text()
    text = text[:len(text) // 2] if garble == "truncated" else text.rstrip()[:-1]
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    with pytest.raises(LibertyError):
        liberty.read(path)


def test_read_missing_file(tmp_path):
    with pytest.raises(LibertyError):
        liberty.read(tmp_path / "absent.lib")


# ==========================================================================
# Path delays from Liberty
# ==========================================================================

def middle_delays(path, cell, related):
    """cell_rise and cell_fall at [2][2], read with liberty-parser alone."""
    library = parse_liberty(Path(path).read_text())
    pin = output_of(library.get_groups("cell", cell)[0])
    timing = [group for group in pin.get_groups("timing") if text_of(group["related_pin"]) == related]
    assert len(timing) == 1
    return tuple(float(table.get_array("values")[2][2])
                 for edge in ("rise", "fall") for table in timing[0].get_groups(f"cell_{edge}"))


def paths_of(timing):
    return {(related, output): delays for related, output, delays in timing.paths}


def test_liberty_timing_domino_clock_arc():
    paths = paths_of(liberty_timing(TYPICAL, DOMINO))
    expect = middle_delays(TYPICAL, DOMINO, "CLK")
    assert len(expect) == 2
    assert paths[("CLK", "X")] == pytest.approx(expect, abs=TIGHT)


def test_liberty_timing_domino_data_arc():
    paths = paths_of(liberty_timing(TYPICAL, DOMINO))
    expect = middle_delays(TYPICAL, DOMINO, "A")
    assert len(expect) == 1
    assert paths[("A", "X")] == pytest.approx(expect, abs=TIGHT)


def test_liberty_timing_source():
    source = liberty_timing(TYPICAL, DOMINO).source
    assert "erdiv_tt_1p20V_25C" in source
    assert "slew 0.1 ns" in source and "load 0.01 pF" in source


def test_liberty_timing_small_case():
    timing = liberty_timing(CASES / "timing_base.lib", "case_and2")
    assert timing.paths == (("CLK", "X", (0.22, 0.25)), ("A", "X", (0.52,)))


@pytest.mark.parametrize("file, cell", [
    ("timing_base.lib",          "case_or2"),
    ("timing_two_cells.lib",     "case_and2"),
    ("timing_no_delay.lib",      "case_and2"),
    ("timing_middle_points.lib", "case_and2"),
    ("absent.lib",               "case_and2"),
], ids=["missing-cell", "two-cells", "no-delay-table", "middle-points", "missing-file"])
def test_liberty_timing_fails(file, cell):
    with pytest.raises(LibertyError):
        liberty_timing(CASES / file, cell)


# ==========================================================================
# Specify block
# ==========================================================================

PINS = ["A", "B", "CLK"]


@pytest.mark.parametrize("path", [
    ("Y",   "X", (0.1,)),
    ("CLK", "Y", (0.1,)),
    ("CLK", "X", (0.0,)),
    ("CLK", "X", (0.1, -0.1)),
], ids=["from-non-input", "to-non-output", "zero", "negative"])
def test_specify_lines_rejects(path):
    with pytest.raises(ValueError):
        _specify_lines(Timing("case", (path,)), PINS, "X")


def test_specify_lines_three_decimals():
    lines = _specify_lines(Timing("case", (("CLK", "X", (0.13412, 0.22088)),)), PINS, "X")
    assert "(CLK => X) = (0.134, 0.221);" in [line.strip() for line in lines]


# ==========================================================================
# Committed Verilog models
# ==========================================================================

SPECIFY_PATH = re.compile(r"^\s*\((\w+) => (\w+)\) = \(([^)]*)\);", re.MULTILINE)


@pytest.mark.parametrize("cell", CELLS)
def test_committed_model_delays_match_liberty(cell):
    text = (ROOT / "verilog" / f"{cell}.v").read_text()
    found = [(related, output, tuple(value.strip() for value in values.split(",")))
             for related, output, values in SPECIFY_PATH.findall(text)]
    expect = [(related, output, tuple(f"{delay:.3f}" for delay in delays))
              for related, output, delays in liberty_timing(TYPICAL, cell).paths]
    assert found == expect


# ==========================================================================
# Planted fault: swapped clock edges
# ==========================================================================

SWAP_PATCH = ROOT / "tests" / "faults" / "swapped_clock_edges.patch"

SWAP_PROBE = """
import numpy
from erdiv.characterise import liberty, plan

cell = plan.plan_of("erdiv_domino_and2_p5k1_1")
shape = (len(cell.slews), len(cell.loads))
arcs = {}
for number, arc in enumerate(cell.arcs):
    for side, edge in enumerate(arc.edges):
        value = 1e-10 * (1 + number + 10 * side)
        arcs[(arc.related, edge)] = {"delay": numpy.full(shape, value), "slew": numpy.full(shape, 1e-11),
                                     "energy": numpy.full(shape, 1e-15)}
pin = liberty.output_pin({"plan": cell, "arcs": arcs})
for timing in pin.get_groups("timing"):
    for edge in ("rise", "fall"):
        for group in timing.get_groups("cell_" + edge):
            print(timing["related_pin"].value, edge, group.get_array("values")[0][0])
"""


def written_delays(tree):
    done = subprocess.run([sys.executable, "-c", SWAP_PROBE], cwd=tree, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stderr[-2000:]
    return {(related, edge): float(value) for related, edge, value in
            (line.split() for line in done.stdout.split("\n") if line.strip())}


def test_swapped_edges_patch_says_deliberate_test_bug():
    assert SWAP_PATCH.read_text().splitlines()[0].startswith("deliberate test bug")


def test_swapped_edges_patch_swaps_only_two_edge_arcs(tmp_path):
    tool = shutil.which("patch")
    if tool is None:
        pytest.fail("patch not found on PATH", pytrace=False)
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "erdiv", tree / "erdiv", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "signoff", tree / "signoff")
    clean = written_delays(tree)
    done = subprocess.run([tool, "-p1", "--batch", "-i", str(SWAP_PATCH)], cwd=tree, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    swapped = written_delays(tree)

    # clock arc exchanged, data arcs as before
    assert clean[("CLK", "rise")] != clean[("CLK", "fall")]
    assert swapped[("CLK", "rise")] == clean[("CLK", "fall")]
    assert swapped[("CLK", "fall")] == clean[("CLK", "rise")]
    assert swapped[("A", "rise")] == clean[("A", "rise")]
    assert swapped[("B", "rise")] == clean[("B", "rise")]
