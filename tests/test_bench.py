# ==========================================================================
# test_bench.py   generator benchmark report and its verdicts
# ==========================================================================

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from erdiv import bench, cell
from erdiv.netlist import read_spice

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "bench"
AND2   = CASES / "bench_domino_and2.spice"
LINE   = re.compile(r"(?P<name>\S+) (?P<seconds>[0-9]+\.[0-9]{2}) s (?P<candidates>\d+) candidates "
                    r"(?P<width>[0-9]+\.[0-9]{2}|none) um"
                    r"( (?P<sites>\d+) sites (?P<area>[0-9]+\.[0-9]{2}) um2 (?P<gates>[0-9]+\.[0-9]{2}) um "
                    r"(?P<density>[0-9]+\.[0-9]{2}) um2/um)?")
REPORT = re.compile(r"(?P<name>\S+): width (?P<width>[0-9.]+) um \((?P<sites>\d+) sites\), "
                    r"area (?P<area>[0-9.]+) um2, grid passes (?P<passes>\d+), Metal2 pieces \d+, "
                    r"split columns \d+, candidates (?P<candidates>\d+), gate width (?P<gates>[0-9.]+) um, "
                    r"(?P<density>[0-9.]+) um2 per um of gate width")

# an NMOS on the VDD rail cannot be placed
UNPLACEABLE = """* bench_wrong_rail, a netlist the generator must refuse
.subckt bench_wrong_rail A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN Y A VDD VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
"""


def fake_clock(monkeypatch, *readings):
    values = iter(readings)
    monkeypatch.setattr(bench.time, "perf_counter", lambda: next(values))


def case_folder(tmp_path, *texts):
    folder = tmp_path / "cases"
    folder.mkdir()
    for name, text in texts:
        (folder / f"{name}.spice").write_text(text)
    return folder


# ==========================================================================
# Report
# ==========================================================================

def test_report_lines(tmp_path):
    folder = case_folder(tmp_path, ("bench_domino_and2", AND2.read_text()), ("bench_wrong_rail", UNPLACEABLE))
    results = bench.run(folder, tmp_path / "build")
    lines = (tmp_path / "build" / bench.REPORT).read_text().splitlines()
    assert lines[0].startswith("#")
    assert len(lines) == 3
    parsed = [LINE.fullmatch(line) for line in lines[1:]]
    assert all(parsed), lines
    assert [m.group("name") for m in parsed] == ["bench_domino_and2", "bench_wrong_rail"]
    assert parsed[0].group("sites") and parsed[1].group("sites") is None
    assert parsed[1].group("width") == "none"
    assert "error" in results[1] and "error" not in results[0]
    assert "rail net in the wrong row" in results[1]["error"]


def test_width_against_drawn_boundary(tmp_path, template, kit_layers):
    # second measurement: the width of the prBoundary in the GDS that the benchmark wrote
    result = bench.run_case(AND2, tmp_path, template)
    layout = kdb.Layout()
    layout.read(str(tmp_path / "bench" / "gds" / "bench_domino_and2.gds"))
    index = layout.find_layer(*kit_layers["prBoundary.boundary"])
    boundary = layout.top_cell().dbbox_per_layer(index)
    assert result["width"] == pytest.approx(boundary.width(), abs=1e-6)
    assert (tmp_path / "bench" / "lef" / "bench_domino_and2.lef").is_file()


def test_figures_against_generator(tmp_path, template):
    result = bench.run_case(AND2, tmp_path, template)
    circuit = read_spice(AND2)
    again = cell.generate(circuit, template)
    assert result["candidates"] == again.candidates >= 1
    line = REPORT.fullmatch(cell.report(again, cell.gate_width(circuit)))
    assert line, cell.report(again, cell.gate_width(circuit))
    assert int(line.group("passes")) >= 1
    figures = LINE.fullmatch(bench.case_line(result))
    for key in ("width", "sites", "area", "gates", "density"):
        assert figures.group(key) == line.group(key), key


def test_seconds_from_clock(tmp_path, template, monkeypatch):
    # the clock reads 100.0 before and 101.5 after, so the case took 1.50 s, not 1500
    fake_clock(monkeypatch, 100.0, 101.5)
    result = bench.run_case(AND2, tmp_path, template)
    assert bench.case_line(result).startswith("bench_domino_and2 1.50 s ")


# ==========================================================================
# Verdicts against the time limits
# ==========================================================================

@pytest.mark.parametrize("name, seconds, state", [
    ("bench_domino_or8",       9.99,  "within"),
    ("bench_domino_or8",       10.0,  "over"),
    ("bench_tspc_prescaler23", 59.99, "within"),
    ("bench_tspc_prescaler23", 60.0,  "over"),
    ("bench_doe_adder",        10.5,  "within"),
])
def test_verdict_limits(name, seconds, state):
    result = {"name": name, "seconds": seconds, "candidates": 3, "width": 4.32, "sites": 9, "area": 16.33,
              "gate_width": 5.1, "density": 3.2}
    assert f", {state} its " in bench.verdict(result)


def test_verdict_of_undrawn_case():
    error = "net n: no route clear of other nets after 20 passes"
    result = {"name": "bench_x", "seconds": 1.0, "error": error}
    assert bench.verdict(result) == f"bench_x: not drawn ({error})"


# ==========================================================================
# Bad input
# ==========================================================================

def test_garbled_netlist_fails(tmp_path, capsys):
    folder = case_folder(tmp_path, ("bench_bad", AND2.read_text().replace("w=0.45u", "w=wide")))
    assert bench.main(["--cases", str(folder), "--build", str(tmp_path / "build")]) == 1
    assert "w=wide is not a size" in capsys.readouterr().err
    assert not (tmp_path / "build" / bench.REPORT).exists()


def test_empty_case_folder_fails(tmp_path, capsys):
    folder = tmp_path / "empty"
    folder.mkdir()
    assert bench.main(["--cases", str(folder), "--build", str(tmp_path / "build")]) == 1
    assert "no benchmark netlists" in capsys.readouterr().err


def test_case_files_present():
    names = sorted(path.stem for path in CASES.glob("*.spice"))
    assert names == ["bench_doe_adder", "bench_doe_nand2", "bench_doe_nor8", "bench_domino_and2",
                     "bench_domino_or8", "bench_tspc_dff", "bench_tspc_prescaler23"]
