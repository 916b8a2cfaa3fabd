# ==========================================================================
# lowest_rate.py   lowest clock rate of the TSPC cells at 125 C
# ==========================================================================

import sys
import time as clock_time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from ..characterise import divider, hold, measure, spice
from .report import StudyError, run_info, sha256, shown, start_worker, table
from . import report as report_text

COMMAND    = "python -m erdiv.study.lowest_rate"
ROOT       = spice.ROOT
DOC        = ROOT / "doc" / "study" / "lowest_rate.rst"
EXTRACTED  = ROOT / "build" / "extracted"
SCHEMATICS = ROOT / "cells"

# corners: every process of the kit's models at 125 C
PROCESSES  = ("tt", "ss", "ff", "sf", "fs")
TEMP       = 125.0
VDD        = 1.20
SLOW_VDD   = 1.08           # ss only, as the slow corner of the limits

# bench
RATES      = (100e6, 10e6, 1e6, 100e3, 10e3)
STEPS      = 7
RAMP       = 50e-12         # clock and D, 0 to 100%
LOAD       = divider.LOAD
WARMUP     = 2              # input cycles before the judged ones
CYCLES     = 3              # output cycles judged, so six input cycles
PERIODS    = WARMUP + 2 * CYCLES + 1
POINTS     = 50             # largest time step, per input period
SWING      = divider.SWING
EDGE_SLACK = 0.01           # step across an edge, beyond the edge time
HASH_TABLE = "Table 3."

# cases: CLK high share of the period, and how D moves
DUTIES     = (0.25, 0.50, 0.75)
PATTERNS   = ("fall", "rise")
DATA_DELAY = 0.2e-9         # D after the rising clock edge, 50% to 50%
PATTERN_TEXT = {
    "":     "none",
    "fall": "at falling CLK",
    "rise": "0.2 ns after rising CLK",
}


@dataclass(frozen=True)
class Cell:
    name: str
    data: str = ""           # data input driven with 0101..., if any


CELLS = (Cell("erdiv_tspc_div2_1"), Cell("erdiv_tspc_dff_1", "D"))


@dataclass(frozen=True)
class Case:
    cell:    Cell
    duty:    float           # CLK high share of the period
    pattern: str = ""        # how D moves, for a cell with a data input

    @property
    def name(self):
        return f"{self.cell.name}_high{self.duty * 100:.0f}" + (f"_{self.pattern}" if self.pattern else "")


@dataclass
class Result:
    cell:     str
    duty:     float
    pattern:  str
    corner:   str
    vdd:      float
    lowest:   float
    below:    bool
    working:  float
    failing:  float
    runs:     int


# ==========================================================================
# Corners and cases
# ==========================================================================

def corners():
    return [spice.Corner(process, process, SLOW_VDD if process == "ss" else VDD, TEMP) for process in PROCESSES]


def cases():
    return [Case(cell, duty, pattern) for cell in CELLS for duty in DUTIES
            for pattern in (PATTERNS if cell.data else ("",))]


def case_text(cell, duty, pattern):
    return f"{cell} with CLK high {duty:.0%} of the period and D {PATTERN_TEXT.get(pattern, repr(pattern))}"


def checked_cases(found):
    """The case list, each case once, holding every duty cycle and every data pattern of each cell."""
    found = list(found)
    seen = set()
    for case in found:
        key = (case.cell.name, case.duty, case.pattern)
        if key in seen:
            raise StudyError(f"{case_text(*key)} is listed twice")
        seen.add(key)
        if not 0 < case.duty < 1:
            raise StudyError(f"{case_text(*key)}: the duty cycle must lie between 0 and 1")
        allowed = PATTERNS if case.cell.data else ("",)
        if case.pattern not in allowed:
            raise StudyError(f"{case_text(*key)}: {case.cell.name} takes a data pattern of "
                             f"{' or '.join(repr(pattern) for pattern in allowed)}")
    for cell in CELLS:
        for duty in DUTIES:
            for pattern in PATTERNS if cell.data else ("",):
                if (cell.name, duty, pattern) not in seen:
                    raise StudyError(f"the case list lacks {case_text(cell.name, duty, pattern)}")
    return found


# ==========================================================================
# Verdict
# ==========================================================================

def works(time, clock, data, output, vdd, period, cycles=CYCLES):
    """The divider verdict, then the output held past 10% or 90% of VDD at each
    judged rising clock edge, and for a flip-flop at the level D had one edge before."""
    verdict = divider.divides(time, clock, output, vdd, period, cycles)
    if not verdict.divides:
        return verdict
    arrays = divider.checked(time, clock, output) if data is None else divider.checked(time, clock, output, data)
    time, clock, output = arrays[:3]
    edges = divider.judged_edges(time, clock, vdd, period, cycles)
    low, high = SWING * vdd, (1 - SWING) * vdd

    # held level just before each edge, which the edge then samples
    for number, at in enumerate(edges[1:], 1):
        level = float(numpy.interp(at, time, output))
        if low < level < high:
            return divider.Verdict(False, f"output at {level:.3f} V at the end of judged input cycle {number} "
                                          f"({at:.4g} s), inside {SWING:.0%} to {1 - SWING:.0%} of VDD")
        if data is not None:
            stored = float(numpy.interp(edges[number - 1], time, arrays[3])) >= 0.5 * vdd
            if (level >= high) != stored:
                return divider.Verdict(False, f"output {'high' if level >= high else 'low'} at the end of "
                                              f"judged input cycle {number}, and D was "
                                              f"{'high' if stored else 'low'} at its rising clock edge")
    return divider.Verdict(True, verdict.reason + ", held" + (", follows D" if data is not None else ""))


# ==========================================================================
# Search
# ==========================================================================

def lowest_rate(rates, judge, steps=STEPS):
    """Listed rates going down until one fails, then log-scale bisection below the last that works.

    Returns the lowest working rate, whether it is only a bound (every listed
    rate works), the last working and first failing listed rates, and the
    count of judgements.
    """
    rates = [divider.positive("rate", rate) for rate in rates]
    if not rates or any(lower >= higher for higher, lower in zip(rates[:-1], rates[1:])):
        raise StudyError("the rates must be listed going down, each once")
    working, failing, count = None, None, 0
    for rate in rates:
        answer = judge(rate)
        count += 1
        if not isinstance(answer, bool):
            raise StudyError(f"the answer at {rate:.6g} is {answer!r}, not true or false")
        if not answer:
            failing = rate
            break
        working = rate
    if working is None:
        raise StudyError(f"it fails at the highest listed rate, {rates[0]:.6g} Hz, so no lowest rate is found")
    if failing is None:
        return working, True, working, None, count
    lowest, _, judged = divider.bisect(working, failing, judge, steps)
    return lowest, False, working, failing, count + len(judged)


def worst(results):
    """The result with the highest lowest rate.

    A tie goes to the earlier corner in PROCESSES, then the earlier duty cycle
    in DUTIES, then the earlier data pattern in PATTERNS.
    """
    results = list(results)
    if not results:
        raise StudyError("no result to pick the worst case from")
    corner_order  = {process: index for index, process in enumerate(PROCESSES)}
    duty_order    = {duty: index for index, duty in enumerate(DUTIES)}
    pattern_order = {pattern: index for index, pattern in enumerate(("",) + PATTERNS)}
    for result in results:
        if result.corner not in corner_order:
            raise StudyError(f"corner {result.corner!r} is not one of {', '.join(PROCESSES)}")
        if result.duty not in duty_order:
            raise StudyError(f"duty cycle {result.duty!r} is not one of {', '.join(map(str, DUTIES))}")
        if result.pattern not in pattern_order:
            raise StudyError(f"data pattern {result.pattern!r} is not one of {', '.join(PATTERNS)} or none")
        divider.positive(f"lowest rate of {result.cell} at {result.corner}", result.lowest)
    return max(results, key=lambda result: (result.lowest, -corner_order[result.corner],
                                            -duty_order[result.duty], -pattern_order[result.pattern]))


# ==========================================================================
# Deck
# ==========================================================================

def nets(cell):
    found = {"CLK": "clk", "Q": "q", "VDD": "vdd", "VSS": "0"}
    if cell.data:
        found[cell.data] = "d"
    return found


def vectors(cell):
    return ["v(clk)", "v(q)"] + (["v(d)"] if cell.data else [])


def sources(case, period):
    """Corners of the CLK and D ramps over one run, as (time, share of VDD)."""
    cell = case.cell
    high = case.duty * period
    if min(high, period - high) <= RAMP:
        raise StudyError(f"{case.name} at a period of {period:.6g} s: a clock phase is no longer than the "
                         f"{RAMP:.3g} s edge")
    if case.pattern not in (PATTERNS if cell.data else ("",)):
        raise StudyError(f"{case.name}: no data pattern {case.pattern!r} for {cell.name}")
    clock, data = [(0.0, 0)], [(0.0, 0)]
    for k in range(PERIODS):
        rise = period / 2 + k * period
        clock += [(rise, 0), (rise + RAMP, 1), (rise + high, 1), (rise + high + RAMP, 0)]

    # D toggles once a period, from low
    if case.pattern:
        offset = high if case.pattern == "fall" else DATA_DELAY
        for k in range(PERIODS):
            start = period / 2 + offset + k * period
            data += [(start, k % 2), (start + RAMP, 1 - k % 2)]
    return clock, data


def pwl(name, node, points, vdd):
    pairs = [f"{time:.10g} {level * vdd:g}" for time, level in points]
    return ([f"{name} {node} 0 pwl("] + ["+ " + "  ".join(pairs[k:k + 4]) for k in range(0, len(pairs), 4)] +
            ["+ )"])


def deck(case, netlist, ports, corner, rate, waves):
    """One cell on fast clock edges, CLK high for the case's share of the period.

    CLK and D are piecewise-linear, because ngspice stepped over some rising
    edges of a PULSE source in one step of up to 24 ns. Gear integration is
    used because trapezoidal steps of microseconds ring on settled nodes, as
    in the hold bench.
    """
    cell = case.cell
    period = 1.0 / rate
    clock, data = sources(case, period)
    lines = [
        f"* {cell.name} at {rate / 1e6:.6g} MHz, CLK high {case.duty:.0%}, D {PATTERN_TEXT[case.pattern]}, "
        f"{corner.process} {corner.vdd:g} V {corner.temp:g} C",
        spice.header(corner).rstrip("\n"),
        f".include {Path(netlist).resolve()}",
        "Vdd vdd 0 {vdd}",
        *pwl("Vclk", "clk", clock, corner.vdd),
        *(pwl("Vd", "d", data, corner.vdd) if cell.data else []),
        hold.instance("cell", cell.name, ports, nets(cell)),
        f"Cload q 0 {LOAD:g}",
        f".ic v(xcell.n3)={corner.vdd:g}",
        # the default relative tolerance lets the step collapse on n2 of the flip-flop at fs
        ".option method=gear reltol=1e-4",
        f".tran {period / POINTS / 4:.6g} {PERIODS * period:.10g} 0 {period / POINTS:.6g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "run",
        f"wrdata {waves} {' '.join(vectors(cell))}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def stepped_over(time, values, vdd, ramp=RAMP):
    """Each 50% crossing that ngspice passed in one step longer than the edge, as (time, step)."""
    time, values = divider.checked(time, values)
    found = []
    for at, _, index in divider.crossings(time, values, 0.5 * divider.positive("vdd", vdd)):
        step = float(time[index + 1] - time[index])
        if step > ramp * (1 + EDGE_SLACK):
            found.append((at, step))
    return found


# ==========================================================================
# One cell at one corner
# ==========================================================================

def rate_text(rate):
    if rate >= 1e6:
        return f"{rate / 1e6:.3g} MHz"
    return f"{rate / 1e3:.3g} kHz"


def study_one(case, corner, netlist, folder):
    """Search of one case at one corner, in its own folder."""
    cell = case.cell
    folder = Path(folder) / f"{case.name}_{corner.name}"
    folder.mkdir(parents=True, exist_ok=True)
    ports = hold.subckt_ports(netlist, cell.name)

    def judge(rate):
        name = f"rate_{rate:.0f}"
        waves = f"{name}.txt"
        (folder / waves).unlink(missing_ok=True)
        spice.run(folder, deck(case, netlist, ports, corner, rate, waves), name)
        found = spice.read_waves(folder / waves, vectors(cell))

        # every input edge resolved
        for vector in [vector for vector in vectors(cell) if vector != "v(q)"]:
            passed = stepped_over(found["time"], found[vector], corner.vdd)
            if passed:
                at, step = passed[0]
                raise StudyError(f"{folder / name}.sp: ngspice passed the {vector} edge at {at:.6g} s "
                                 f"in one step of {step:.3g} s, longer than the {RAMP:.3g} s edge")

        verdict = works(found["time"], found["v(clk)"], found.get("v(d)"), found["v(q)"], corner.vdd, 1.0 / rate)
        print(f"{case.name} {corner.name} at {rate_text(rate)}: "
              f"{'works' if verdict.divides else 'fails'}, {verdict.reason}", flush=True)
        return verdict.divides

    lowest, below, working, failing, runs = lowest_rate(RATES, judge)
    return Result(cell.name, case.duty, case.pattern, corner.name, corner.vdd, lowest, below, working, failing,
                  runs)


# ==========================================================================
# Table
# ==========================================================================

def result_text(result):
    return f"below {rate_text(result.lowest)}" if result.below else rate_text(result.lowest)


def most_runs(count):
    """Ngspice runs that `count` searches can take at most."""
    return count * (len(RATES) + STEPS)


def published(results):
    """Worst case of each cell, then the worst case of each cell at each corner."""
    results = list(results)
    overall, by_corner = {}, {}
    for cell in CELLS:
        mine = [result for result in results if result.cell == cell.name]
        overall[cell.name] = worst(mine)
        for process in PROCESSES:
            at_corner = [result for result in mine if result.corner == process]
            if not at_corner:
                raise StudyError(f"no result of {cell.name} at {process}")
            by_corner[cell.name, process] = worst(at_corner)
    return overall, by_corner


def report(results, run, hashes):
    """The study's tables, as reStructuredText."""
    rows = [[result.cell, result.corner, f"{result.vdd:.2f}", f"{result.duty:.0%}", PATTERN_TEXT[result.pattern],
             rate_text(result.working), rate_text(result.failing) if result.failing else "none",
             result_text(result), str(result.runs)]
            for result in results]
    overall, by_corner = published(results)
    worst_rows = [[picked.cell, picked.corner, f"{picked.duty:.0%}", PATTERN_TEXT[picked.pattern],
                   result_text(picked), "yes" if picked is overall[picked.cell] else "no"]
                  for picked in by_corner.values()]
    named = [f"{result_text(picked)} for {name} (the {picked.corner} corner with CLK high {picked.duty:.0%} of "
             f"the period" + (f" and D {PATTERN_TEXT[picked.pattern]})" if picked.pattern else ")")
             for name, picked in overall.items()]
    listed = ", ".join(rate_text(rate) for rate in RATES)
    duties = ", ".join(f"{duty:.0%}" for duty in DUTIES[:-1]) + f" and {DUTIES[-1]:.0%}"
    count = len(checked_cases(cases())) * len(PROCESSES)
    lines = [
        f".. generated by {COMMAND}; edit the generator, not this file",
        "",
        "Lowest Clock Rate of the TSPC Cells",
        "===================================",
        "",
        "1 Bench",
        "-------",
        "",
        "A TSPC cell holds its state on dynamic nodes, so leakage sets a lowest clock rate. The extracted "
        "erdiv_tspc_div2_1 and erdiv_tspc_dff_1 were simulated with ngspice at 125 C on the five process corners "
        "of the kit's models (tt, ss, ff, sf and fs). VDD was 1.08 V at ss and 1.20 V at the other corners. "
        f"The clock is an ideal source with edges of {RAMP * 1e12:.0f} ps from 0 to 100%, and each Q carries "
        f"{LOAD * 1e15:g} fF. The state net n3 starts at VDD. CLK and D are piecewise-linear sources "
        "with a point at each end of every edge, so that ngspice places a time step on both. A run that "
        "passes any CLK or D edge in one step longer than the edge fails the study. Every run uses Gear "
        f"integration with a largest time step of 1/{POINTS} of the period.",
        "",
        "Each dynamic node of a TSPC cell floats in one clock phase. While CLK is high the first stage's node "
        "n1 can be pulled low by D (by n3 in the divider) and has no pull-up, and n2 is held high only by its "
        "own charge when n1 is low. While CLK is low n3 is held by its own charge alone. The lowest rate is set "
        "by the longest time a node floats, and a long high or low phase lengthens it. Every cell is run with "
        f"CLK high for {duties} of the period, measured between 50% crossings.",
        "",
        "A D that changes while CLK is high leaves n1 floating. After a rising clock edge that samples a high "
        "D, n1 is low and n2 floats high. When D then falls, n1 has no driver at all, and leakage through the "
        "clocked pull-up can raise it far enough to discharge n2. In a synchronous design D comes from logic "
        "clocked by the same edge, so it changes shortly after the rising clock edge. The flip-flop is "
        "therefore run with two data patterns. In the first, D toggles at every falling clock edge and is "
        f"steady while CLK is high. In the second, D toggles {DATA_DELAY * 1e9:g} ns after every rising clock "
        "edge, between 50% crossings. D toggles at half the clock rate and has the same edges as the clock in "
        "both. The divider needs no data pattern, because its first stage is driven from its own n3, which "
        "changes just after every rising clock edge. The supply is not varied in this study.",
        "",
        f"Each run lasts {PERIODS} input periods, and the last {2 * CYCLES} whole periods "
        f"({CYCLES} output cycles) are judged. The divider works when its Q has exactly one 50% crossing in every "
        f"judged period, each crossing swings past 10% and 90% of VDD, and rising crossings are two periods "
        f"apart within a quarter period. Q must also lie past 10% or 90% of VDD at every judged rising clock "
        f"edge. The flip-flop works when its Q meets the same rules and stands at the level that D had at the "
        f"rising clock edge one period before.",
        "",
        f"The listed rates ({listed}) are run going down until one fails. The lowest rate is then found by "
        f"bisection on a log scale between the last working and the first failing listed rate, in {STEPS} "
        f"steps, which brings the two within 2%. The tables give the lowest rate at which the cell was seen to "
        f"work. A case that works at every listed rate is given as below the last one. A case takes at most "
        f"{len(RATES) + STEPS} ngspice runs, so the {count} cases take at most {most_runs(count)}.",
        "",
        "2 Results",
        "---------",
        "",
        "Table 1 gives the lowest rate of each cell in every case at every corner.",
        "",
        ".. table:: Table 1. Lowest clock rate at 125 C",
        "",
        *table(["Cell", "Corner", "VDD V", "CLK high", "D", "Last working listed", "First failing listed",
                "Lowest rate", "Runs"], rows),
        "",
        "The worst case is the one with the highest lowest rate. Table 2 gives the worst case of each cell at "
        "each corner. The worst of these over all corners is the published figure of the cell.",
        "",
        ".. table:: Table 2. Worst case of each cell",
        "",
        *table(["Cell", "Corner", "CLK high", "D", "Lowest rate", "Published"], worst_rows),
        "",
        f"The published lowest clock rate is {named[0]}, and {named[1]}.",
        "",
        *report_text.run_section(run, HASH_TABLE, "schematic and extracted netlist", hashes),
    ]
    return "\n".join(lines)


def read_hashes(path):
    """File and SHA-256 of each row of the hash table in a written study."""
    return report_text.read_hashes(path, COMMAND, HASH_TABLE)


# ==========================================================================
# Run
# ==========================================================================

def study(folder, workers, extracted=EXTRACTED, doc=DOC, command=COMMAND):
    extracted = Path(extracted).resolve()
    paths = [base / f"{cell.name}.spice" for cell in CELLS for base in (SCHEMATICS, extracted)]
    hashes = {shown(path): sha256(path) for path in paths}

    # every case at every corner, in table order
    found = checked_cases(cases())
    jobs = [(case, corner) for cell in CELLS for corner in corners() for case in found if case.cell == cell]
    limit = most_runs(len(jobs))
    print(f"{len(jobs)} cases at {workers} at a time, at most {limit} ngspice runs", flush=True)

    started = clock_time.monotonic()
    with ProcessPoolExecutor(max_workers=workers, initializer=start_worker) as pool:
        futures = [pool.submit(study_one, case, corner, extracted / f"{case.cell.name}.spice", folder)
                   for case, corner in jobs]
        results = [future.result() for future in futures]
    seconds = clock_time.monotonic() - started

    runs = sum(result.runs for result in results)
    if runs > limit:
        raise StudyError(f"{runs} ngspice runs, more than the {limit} that {len(jobs)} searches can take")
    Path(doc).parent.mkdir(parents=True, exist_ok=True)
    Path(doc).write_text(report(results, run_info(command, workers, runs, seconds), hashes))

    # summary
    for result in results:
        print(f"{case_text(result.cell, result.duty, result.pattern)}, {result.corner}: "
              f"lowest rate {result_text(result)} in {result.runs} runs")
    overall, _ = published(results)
    for name, picked in overall.items():
        print(f"{name}: worst {case_text(picked.cell, picked.duty, picked.pattern)} at {picked.corner}, "
              f"{result_text(picked)}")
    print(f"{runs} ngspice runs of at most {limit}, in {seconds:.0f} s; wrote {doc}")
    return results


def main(argv=None):
    return report_text.command_line(argv, COMMAND, "lowest_rate", study, EXTRACTED, DOC,
                                    (divider.DividerError, hold.HoldError, spice.SpiceError, measure.MeasureError))


if __name__ == "__main__":
    sys.exit(main())
