# ==========================================================================
# test_lowest_rate.py   lowest clock rate study: verdict, search, table
# ==========================================================================

import hashlib
import re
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
LAG     = 0.02e-6      # D after the rising clock edge
RAMP    = 0.01e-6      # clock, data and output edges
STEP    = 2e-9


# ==========================================================================
# Waveforms
# ==========================================================================

def waves(first_toggle=1, droop=0.0, after_rise=False):
    """Clock, D low then toggling at every falling clock edge (or just after
    every rising one), and a Q that toggles from each rising edge on from
    `first_toggle`. Q drifts by `droop` towards the other rail over each
    period, and holds it from the next edge."""
    stop = PERIODS * PERIOD
    time = numpy.arange(0.0, stop + STEP / 2, STEP)
    rises = [PERIOD / 2 + k * PERIOD for k in range(PERIODS)]
    clock_points, data_points = [(0.0, 0.0)], [(0.0, 0.0)]
    for k, at in enumerate(rises):
        clock_points += [(at, 0.0), (at + RAMP, VDD), (at + PERIOD / 2, VDD), (at + PERIOD / 2 + RAMP, 0.0)]
        change = at + RAMP + LAG if after_rise else at + PERIOD / 2
        data_points += [(change, VDD * (k % 2)), (change + RAMP, VDD * ((k + 1) % 2))]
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


@pytest.mark.parametrize("first_toggle, works", [(1, True), (0, False)], ids=["follows", "one-cycle-off"])
def test_flip_flop_judged_on_d_before_it_changes_after_the_edge(first_toggle, works):
    result = judge(*waves(first_toggle=first_toggle, after_rise=True))
    assert result.divides is works, result.reason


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
# Corners, cases and deck
# ==========================================================================

def test_five_processes_at_125_c():
    found = {corner.process: (corner.vdd, corner.temp) for corner in lowest_rate.corners()}
    assert found == {"tt": (1.2, 125.0), "ss": (1.08, 125.0), "ff": (1.2, 125.0), "sf": (1.2, 125.0),
                     "fs": (1.2, 125.0)}


def case(duty, pattern="", cell=1):
    return lowest_rate.Case(lowest_rate.CELLS[cell], duty, pattern if cell else "")


def test_case_list_holds_every_duty_and_pattern():
    found = lowest_rate.checked_cases(lowest_rate.cases())
    keys = {(item.cell.name, item.duty, item.pattern) for item in found}
    assert len(found) == len(keys) == 9
    for duty in (0.25, 0.5, 0.75):
        assert ("erdiv_tspc_div2_1", duty, "") in keys
        for pattern in ("fall", "rise"):
            assert ("erdiv_tspc_dff_1", duty, pattern) in keys


@pytest.mark.parametrize("index", range(9), ids=[item.name for item in lowest_rate.cases()])
def test_case_list_without_any_one_case_fails(index):
    found = lowest_rate.cases()
    del found[index]
    with pytest.raises(lowest_rate.StudyError, match="lacks"):
        lowest_rate.checked_cases(found)


@pytest.mark.parametrize("extra, message", [
    (case(0.5, "rise"), "listed twice"),
    (lowest_rate.Case(lowest_rate.CELLS[0], 0.5, "rise"), "data pattern"),
    (case(0.5, "nokit"), "data pattern"),
    (case(1.0, "fall"), "between 0 and 1"),
], ids=["twice", "pattern-on-divider", "unknown-pattern", "full-duty"])
def test_garbled_case_list_fails(extra, message):
    with pytest.raises(lowest_rate.StudyError, match=message):
        lowest_rate.checked_cases(lowest_rate.cases() + [extra])


def pwl_lines(text, name):
    lines = text.splitlines()
    start = lines.index(f"{name} 0 pwl(")
    stop = lines.index("+ )", start)
    return lines[start + 1:stop]


@pytest.mark.parametrize("duty, pattern, clock, data", [
    (0.25, "rise", "+ 0 0  5e-07 0  5.0005e-07 1.2  7.5e-07 1.2", "+ 0 0  5.002e-07 0  5.0025e-07 1.2  1.5002e-06 1.2"),
    (0.5,  "fall", "+ 0 0  5e-07 0  5.0005e-07 1.2  1e-06 1.2",   "+ 0 0  1e-06 0  1.00005e-06 1.2  2e-06 1.2"),
    (0.75, "fall", "+ 0 0  5e-07 0  5.0005e-07 1.2  1.25e-06 1.2", "+ 0 0  1.25e-06 0  1.25005e-06 1.2  2.25e-06 1.2"),
], ids=["25-rise", "50-fall", "75-fall"])
def test_flip_flop_deck_duty_and_data_pattern(duty, pattern, clock, data):
    ports = ["D", "CLK", "Q", "VDD", "VSS"]
    text = lowest_rate.deck(case(duty, pattern), CASES / "tspc_ports.spice", ports, lowest_rate.corners()[3], 1e6,
                            "wave.txt")
    lines = text.splitlines()
    assert "mos_sf" in lines[1]
    assert pwl_lines(text, "Vclk clk")[0] == clock
    assert pwl_lines(text, "Vd d")[0] == data
    assert "Xcell d clk q vdd 0 erdiv_tspc_dff_1" in lines
    assert ".ic v(xcell.n3)=1.2" in lines


def test_sources_cover_the_run_with_one_edge_a_period_on_d():
    period = 1e-6
    clock, data = lowest_rate.sources(case(0.75, "rise"), period)
    rises = [time for (time, level), (_, after) in zip(clock[1:], clock[2:]) if (level, after) == (0, 1)]
    assert len(rises) == PERIODS and rises[0] == period / 2
    assert numpy.allclose(numpy.diff(rises), period)
    starts = [time for time, _ in data[1::2]]
    assert len(starts) == PERIODS and starts[0] == period / 2 + lowest_rate.DATA_DELAY
    assert numpy.allclose(numpy.diff(starts), period)
    assert [level for _, level in data[2::2]] == [(k + 1) % 2 for k in range(PERIODS)]
    assert all(b[0] > a[0] for a, b in zip(clock, clock[1:]))


def test_divider_deck_has_no_data_source():
    ports = ["VSS", "VDD", "CLK", "Q"]
    text = lowest_rate.deck(case(0.25, cell=0), CASES / "tspc_ports.spice", ports, lowest_rate.corners()[0], 1e6,
                            "wave.txt")
    assert "Vd d" not in text and "Xcell 0 vdd clk q erdiv_tspc_div2_1" in text


@pytest.mark.parametrize("duty", [0.25, 0.75], ids=["short-high", "short-low"])
@pytest.mark.parametrize("edges, fails", [(4.04, False), (3.96, True)], ids=["just-longer", "just-shorter"])
def test_clock_phase_against_the_edge_time(duty, edges, fails):
    """A period of four edges leaves a quarter-period phase exactly one edge long."""
    period = edges * lowest_rate.RAMP
    if fails:
        with pytest.raises(lowest_rate.StudyError, match="no longer than"):
            lowest_rate.sources(case(duty, "fall"), period)
    else:
        lowest_rate.sources(case(duty, "fall"), period)


def ramp_wave(step_across):
    """A 0 to VDD edge passed in one step of `step_across`."""
    time = numpy.array([0.0, 1e-9, 1e-9 + step_across, 2e-9])
    return time, numpy.array([0.0, 0.0, VDD, VDD])


@pytest.mark.parametrize("share, found", [(1.0, False), (1.009, False), (1.011, True), (20.0, True)],
                         ids=["edge", "just-inside", "just-past", "stepped-over"])
def test_stepped_over_edge(share, found):
    time, values = ramp_wave(share * lowest_rate.RAMP)
    passed = lowest_rate.stepped_over(time, values, VDD)
    assert bool(passed) is found
    if found:
        assert passed[0][1] == pytest.approx(share * lowest_rate.RAMP)


def test_stepped_over_garbled_wave_fails():
    time, values = ramp_wave(lowest_rate.RAMP)
    with pytest.raises(divider.DividerError, match="unequal length"):
        lowest_rate.stepped_over(time, values[:-1], VDD)


def test_flip_flop_works_at_10_mhz(tmp_path):
    """One ngspice run of the extracted flip-flop at tt, 125 C, D changing after each rising edge."""
    path = lowest_rate.EXTRACTED / "erdiv_tspc_dff_1.spice"
    if not path.is_file():
        pytest.fail(f"no extracted netlist: {path} (make extract)", pytrace=False)
    chosen, corner = case(0.75, "rise"), lowest_rate.corners()[0]
    ports = hold.subckt_ports(path, chosen.cell.name)
    spice.run(tmp_path, lowest_rate.deck(chosen, path, ports, corner, 10e6, "wave.txt"), "run")
    found = spice.read_waves(tmp_path / "wave.txt", lowest_rate.vectors(chosen.cell))
    for vector in ("v(clk)", "v(d)"):
        assert lowest_rate.stepped_over(found["time"], found[vector], corner.vdd) == []
    verdict = lowest_rate.works(found["time"], found["v(clk)"], found["v(d)"], found["v(q)"], corner.vdd, 1e-7)
    assert verdict.divides, verdict.reason
    assert "follows D" in verdict.reason


# ==========================================================================
# Worst case
# ==========================================================================

def result(corner, lowest, cell="erdiv_tspc_div2_1", duty=0.5, pattern=""):
    return lowest_rate.Result(cell, duty, pattern, corner, VDD, lowest, False, 10e6, 1e6, 10)


def flip_flop(corner, lowest, duty=0.5, pattern="fall"):
    return result(corner, lowest, "erdiv_tspc_dff_1", duty, pattern)


@pytest.mark.parametrize("order", [1, -1], ids=["ff-first", "ff-last"])
def test_worst_corner_in_both_orders(order):
    results = [result("ff", 1.36e6), result("tt", 217e3), result("ss", 30.5e3)][::order]
    assert lowest_rate.worst(results).corner == "ff"


@pytest.mark.parametrize("order", [1, -1], ids=["high-case-first", "high-case-last"])
def test_worst_case_at_one_corner_in_both_orders(order):
    results = [flip_flop("ff", 1.24e6), flip_flop("ff", 6.85e6, 0.75, "rise"), flip_flop("ff", 4.61e6, 0.5, "rise")]
    picked = lowest_rate.worst(results[::order])
    assert (picked.duty, picked.pattern, picked.lowest) == (0.75, "rise", 6.85e6)


@pytest.mark.parametrize("order", [1, -1], ids=["sf-first", "sf-last"])
def test_worst_across_cases_and_corners_in_both_orders(order):
    """The highest rate wins even when its corner and case both come later in the lists."""
    results = [flip_flop("tt", 1.22e6, 0.75, "rise"), flip_flop("sf", 2.37e6, 0.75, "rise"),
               flip_flop("ff", 1.84e6, 0.25, "fall")]
    picked = lowest_rate.worst(results[::order])
    assert (picked.corner, picked.duty, picked.pattern) == ("sf", 0.75, "rise")


@pytest.mark.parametrize("order", [1, -1], ids=["first", "last"])
@pytest.mark.parametrize("earlier, later", [
    (flip_flop("sf", 5e5), flip_flop("fs", 5e5)),
    (flip_flop("ff", 5e5, 0.25), flip_flop("ff", 5e5, 0.75)),
    (flip_flop("ff", 5e5, 0.5, "fall"), flip_flop("ff", 5e5, 0.5, "rise")),
], ids=["corner", "duty", "pattern"])
def test_worst_tie_goes_to_the_earlier_listed(order, earlier, later):
    assert lowest_rate.worst([earlier, later][::order]) is earlier


@pytest.mark.parametrize("results, message", [
    ([], "no result"), ([result("nokit", 1e6)], "not one of"), ([result("tt", 0.0)], "positive"),
    ([result("tt", 1e6, duty=0.4)], "duty cycle"), ([flip_flop("tt", 1e6, pattern="nokit")], "data pattern"),
], ids=["empty", "corner", "zero", "duty", "pattern"])
def test_garbled_results_fail(results, message):
    with pytest.raises((lowest_rate.StudyError, divider.DividerError), match=message):
        lowest_rate.worst(results)


def every_result(rate):
    """One result of each case at each corner, its rate given by `rate(case, corner index)`."""
    return [result(corner.name, rate(item, index), item.cell.name, item.duty, item.pattern)
            for item in lowest_rate.cases() for index, corner in enumerate(lowest_rate.corners())]


def test_published_is_the_worst_of_the_corner_worsts():
    def rate(item, index):
        return 1e5 * (index + 1) * (1 + item.duty) * (2 if item.pattern == "rise" else 1)
    overall, by_corner = lowest_rate.published(every_result(rate))
    picked = overall["erdiv_tspc_dff_1"]
    assert (picked.corner, picked.duty, picked.pattern) == ("fs", 0.75, "rise")
    assert overall["erdiv_tspc_div2_1"].duty == 0.75
    assert by_corner["erdiv_tspc_dff_1", "fs"] is picked
    assert {key[1] for key in by_corner} == set(lowest_rate.PROCESSES)


def test_published_without_a_corner_fails():
    results = [item for item in every_result(lambda item, index: 1e6) if item.corner != "sf"]
    with pytest.raises(lowest_rate.StudyError, match="no result of erdiv_tspc_div2_1 at sf"):
        lowest_rate.published(results)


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
    results = every_result(lambda item, index: 1e6 / (index + 1) * (2 if item.duty == 0.75 else 1))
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


def test_written_table_names_the_published_case(tmp_path):
    path, _ = written_table(tmp_path)
    text = path.read_text()
    assert ("2 MHz for erdiv_tspc_dff_1 (the tt corner with CLK high 75% of the period and D at falling CLK)"
            in text)
    assert text.count(" yes\n") == 2
    assert re.search(r"erdiv_tspc_dff_1\s+tt\s+75%\s+at falling CLK\s+2 MHz\s+yes\n", text)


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
