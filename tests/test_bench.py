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
                    r"(?P<width>[0-9]+\.[0-9]{2}|none) um")

# a gate longer than a lane holds cannot be placed
UNPLACEABLE = """* bench_long_gate, a netlist the generator must refuse
.subckt bench_long_gate A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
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
    folder = case_folder(tmp_path, ("bench_domino_and2", AND2.read_text()), ("bench_long_gate", UNPLACEABLE))
    results = bench.run(folder, tmp_path / "build")
    lines = (tmp_path / "build" / bench.REPORT).read_text().splitlines()
    assert lines[0].startswith("#")
    assert len(lines) == 3
    parsed = [LINE.fullmatch(line) for line in lines[1:]]
    assert all(parsed), lines
    assert [m.group("name") for m in parsed] == ["bench_domino_and2", "bench_long_gate"]
    assert parsed[1].group("width") == "none"
    assert "error" in results[1] and "error" not in results[0]


def test_width_against_drawn_boundary(tmp_path, template, kit_layers):
    # second measurement: the width of the prBoundary in the GDS that the benchmark wrote
    result = bench.run_case(AND2, tmp_path, template)
    layout = kdb.Layout()
    layout.read(str(tmp_path / "bench" / "gds" / "bench_domino_and2.gds"))
    index = layout.find_layer(*kit_layers["prBoundary.boundary"])
    boundary = layout.top_cell().dbbox_per_layer(index)
    assert result["width"] == pytest.approx(boundary.width(), abs=1e-6)
    assert (tmp_path / "bench" / "lef" / "bench_domino_and2.lef").is_file()


def test_candidates_against_generator(tmp_path, template):
    result = bench.run_case(AND2, tmp_path, template)
    again = cell.generate(read_spice(AND2), template)
    assert result["candidates"] == again.candidates >= 1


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
    result = {"name": name, "seconds": seconds, "candidates": 3, "width": 4.32, "window": "1.26-2.52"}
    assert f", {state} its " in bench.verdict(result)


def test_verdict_of_undrawn_case():
    result = {"name": "bench_x", "seconds": 1.0, "error": "net n: channel short of tracks"}
    assert bench.verdict(result) == "bench_x: not drawn (net n: channel short of tracks)"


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
