# ==========================================================================
# test_lowest_rate.py   lowest clock rate study: verdict, search, table
# ==========================================================================

import hashlib
from pathlib import Path

import numpy
import pytest

from erdiv.characterise import divider, hold, spice
from erdiv.study import lowest_rate

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "divider"
VDD     = 1.2
PERIOD  = 1e-6
CYCLES  = lowest_rate.CYCLES
PERIODS = lowest_rate.WARMUP + 2 * CYCLES + 1
DELAY   = 0.2e-6       # clock to output
RAMP    = 0.01e-6      # clock, data and output edges
STEP    = 2e-9


# ==========================================================================
# Waveforms
# ==========================================================================

def waves(first_toggle=1, droop=0.0):
    """Clock, D low then toggling at every falling clock edge, and a Q that
    toggles from each rising edge on from `first_toggle`. Q drifts by `droop`
    towards the other rail over each period, and holds it from the next edge."""
    stop = PERIODS * PERIOD
    time = numpy.arange(0.0, stop + STEP / 2, STEP)
    rises = [PERIOD / 2 + k * PERIOD for k in range(PERIODS)]
    clock_points, data_points = [(0.0, 0.0)], [(0.0, 0.0)]
    for k, at in enumerate(rises):
        clock_points += [(at, 0.0), (at + RAMP, VDD), (at + PERIOD / 2, VDD), (at + PERIOD / 2 + RAMP, 0.0)]
        fall = at + PERIOD / 2
        data_points += [(fall, VDD * (k % 2)), (fall + RAMP, VDD * ((k + 1) % 2))]
    output_points, high = [(0.0, 0.0)], False
    for at in rises[first_toggle:]:
        high = not high
        start = at + DELAY
        output_points += [(start, output_points[-1][1]), (start + RAMP, VDD if high else 0.0),
                          (at + PERIOD, VDD - droop if high else droop)]
    data = numpy.interp(time, *zip(*data_points))
    clock = numpy.interp(time, *zip(*clock_points))
    output = numpy.interp(time, *zip(*output_points))
    return time, clock, data, output


def judge(time, clock, data, output, use_data=True):
    return lowest_rate.works(time, clock, data if use_data else None, output, VDD, PERIOD)


# ==========================================================================
# Verdict
# ==========================================================================

def test_flip_flop_following_d_works():
    result = judge(*waves())
    assert result.divides, result.reason


def test_flip_flop_one_cycle_off_fails():
    result = judge(*waves(first_toggle=0))
    assert not result.divides
    assert "D was" in result.reason


def test_divider_in_either_phase_works():
    for first_toggle in (0, 1):
        assert judge(*waves(first_toggle=first_toggle), use_data=False).divides


@pytest.mark.parametrize("offset, works", [(-1e-3, True), (1e-3, False)], ids=["just-inside", "just-past"])
@pytest.mark.parametrize("use_data", [True, False], ids=["flip-flop", "divider"])
def test_held_level_at_the_limit(offset, works, use_data):
    result = judge(*waves(droop=0.1 * VDD + offset), use_data=use_data)
    assert result.divides is works
    if not works:
        assert "inside 10% to 90% of VDD" in result.reason


def test_missing_edge_fails_before_the_held_check():
    time, clock, data, output = waves()
    output = numpy.where(time > PERIOD / 2 + 5 * PERIOD, output[numpy.searchsorted(time, 5.4 * PERIOD)], output)
    result = judge(time, clock, data, output)
    assert not result.divides and "no output edge" in result.reason


def test_garbled_data_fails():
    time, clock, data, output = waves()
    with pytest.raises(divider.DividerError, match="unequal length"):
        judge(time, clock, data[:-1], output)


# ==========================================================================
# Search
# ==========================================================================

def working_above(limit):
    return lambda rate: rate >= limit


def test_lowest_rate_by_bisection():
    lowest, below, working, failing, runs = lowest_rate.lowest_rate(lowest_rate.RATES, working_above(1.4e6))
    assert (below, working, failing) == (False, 10e6, 1e6)
    assert 1.4e6 <= lowest <= 1.4e6 * 1.02
    assert runs == 3 + lowest_rate.STEPS


def test_working_at_every_listed_rate_is_a_bound():
    assert lowest_rate.lowest_rate(lowest_rate.RATES, working_above(0.0)) == (10e3, True, 10e3, None, 5)


def test_failing_at_the_highest_rate_fails():
    with pytest.raises(lowest_rate.StudyError, match="highest listed rate"):
        lowest_rate.lowest_rate(lowest_rate.RATES, working_above(1e9))


@pytest.mark.parametrize("rates", [(), (10e3, 100e3), (1e6, 1e6)], ids=["empty", "rising", "twice"])
def test_garbled_rate_list_fails(rates):
    with pytest.raises(lowest_rate.StudyError, match="going down"):
        lowest_rate.lowest_rate(rates, working_above(0.0))


def test_decade_takes_exactly_the_fixed_steps():
    assert 10 ** (0.5 ** lowest_rate.STEPS) <= 1.02 < 10 ** (0.5 ** (lowest_rate.STEPS - 1))


# ==========================================================================
# Corners and deck
# ==========================================================================

def test_five_processes_at_125_c():
    found = {corner.process: (corner.vdd, corner.temp) for corner in lowest_rate.corners()}
    assert found == {"tt": (1.2, 125.0), "ss": (1.08, 125.0), "ff": (1.2, 125.0), "sf": (1.2, 125.0),
                     "fs": (1.2, 125.0)}


def test_flip_flop_deck_drives_d_at_half_the_clock_rate():
    cell = lowest_rate.CELLS[1]
    ports = ["D", "CLK", "Q", "VDD", "VSS"]
    text = lowest_rate.deck(cell, CASES / "tspc_ports.spice", ports, lowest_rate.corners()[3], 1e6, "wave.txt")
    lines = text.splitlines()
    assert "mos_sf" in lines[1]
    assert "Vclk clk 0 pulse(0 {vdd} 5e-07 5e-11 5e-11 4.9995e-07 1e-06)" in lines
    assert "Vd d 0 pulse(0 {vdd} 1e-06 5e-11 5e-11 9.9995e-07 2e-06)" in lines
    assert "Xcell d clk q vdd 0 erdiv_tspc_dff_1" in lines
    assert ".ic v(xcell.n3)=1.2" in lines


def test_flip_flop_works_at_10_mhz(tmp_path):
    """One ngspice run of the extracted flip-flop at tt, 125 C."""
    path = lowest_rate.EXTRACTED / "erdiv_tspc_dff_1.spice"
    if not path.is_file():
        pytest.fail(f"no extracted netlist: {path} (make extract)", pytrace=False)
    cell, corner = lowest_rate.CELLS[1], lowest_rate.corners()[0]
    ports = hold.subckt_ports(path, cell.name)
    spice.run(tmp_path, lowest_rate.deck(cell, path, ports, corner, 10e6, "wave.txt"), "run")
    found = spice.read_waves(tmp_path / "wave.txt", lowest_rate.vectors(cell))
    verdict = lowest_rate.works(found["time"], found["v(clk)"], found["v(d)"], found["v(q)"], corner.vdd, 1e-7)
    assert verdict.divides, verdict.reason
    assert "follows D" in verdict.reason


# ==========================================================================
# Worst corner
# ==========================================================================

def result(corner, lowest, cell="erdiv_tspc_div2_1"):
    return lowest_rate.Result(cell, corner, VDD, lowest, False, 10e6, 1e6, 10)


@pytest.mark.parametrize("order", [1, -1], ids=["ff-first", "ff-last"])
def test_worst_corner_in_both_orders(order):
    results = [result("ff", 1.36e6), result("tt", 217e3), result("ss", 30.5e3)][::order]
    assert lowest_rate.worst(results).corner == "ff"


@pytest.mark.parametrize("order", [1, -1], ids=["sf-first", "sf-last"])
def test_worst_corner_tie_goes_to_the_earlier_process(order):
    results = [result("sf", 500e3), result("fs", 500e3)][::order]
    assert lowest_rate.worst(results).corner == "sf"


@pytest.mark.parametrize("results, message", [
    ([], "no result"), ([result("nokit", 1e6)], "not one of"), ([result("tt", 0.0)], "positive"),
])
def test_garbled_results_fail(results, message):
    with pytest.raises((lowest_rate.StudyError, divider.DividerError), match=message):
        lowest_rate.worst(results)


# ==========================================================================
# Table
# ==========================================================================

def schematic_hashes():
    return {f"cells/{cell.name}.spice": hashlib.sha256((ROOT / "cells" / f"{cell.name}.spice").read_bytes()).hexdigest()
            for cell in lowest_rate.CELLS}


def test_study_table_matches_the_current_schematics():
    """A study run on older schematics is stale, and must be run again (make study)."""
    found = lowest_rate.read_hashes(lowest_rate.DOC)
    for name, digest in schematic_hashes().items():
        assert found.get(name) == digest, f"{name} changed since the study ran; run it again"


def written_table(tmp_path):
    results = [result(corner.name, 1e6 / (index + 1), cell.name)
               for cell in lowest_rate.CELLS for index, corner in enumerate(lowest_rate.corners())]
    run = {"command": lowest_rate.COMMAND, "date": "the date", "cores": 2, "workers": 2, "ngspice": "ngspice",
           "runs": 100, "seconds": 30.0}
    hashes = {"cells/a.spice": "0" * 64, "cells/b.spice": "f" * 64}
    path = tmp_path / "lowest_rate.rst"
    path.write_text(lowest_rate.report(results, run, hashes))
    return path, hashes


def test_written_table_reads_back(tmp_path):
    path, hashes = written_table(tmp_path)
    assert path.read_text().split("\n")[0].startswith(f".. generated by {lowest_rate.COMMAND}")
    assert lowest_rate.read_hashes(path) == hashes


@pytest.mark.parametrize("old, new, message", [
    (".. generated by", ".. written by", "first line"),
    ("0" * 64, "0" * 63, "not a file and a SHA-256"),
    ("cells/b.spice", "cells/a.spice", "listed twice"),
    (".. table:: Table 3.", ".. table:: Table 4.", "0 hash tables"),
], ids=["no-generator", "short-hash", "twice", "no-hash-table"])
def test_garbled_table_fails(tmp_path, old, new, message):
    path, _ = written_table(tmp_path)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(lowest_rate.StudyError, match=message):
        lowest_rate.read_hashes(path)


def test_table_without_a_closing_rule_fails(tmp_path):
    path, _ = written_table(tmp_path)
    lines = path.read_text().rstrip("\n").split("\n")
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(lowest_rate.StudyError, match="no closing rule"):
        lowest_rate.read_hashes(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(lowest_rate.StudyError, match="no study table"):
        lowest_rate.read_hashes(tmp_path / "lowest_rate.rst")
