# ==========================================================================
# lowest_rate.py   lowest clock rate of the TSPC cells at 125 C
# ==========================================================================

import argparse
import hashlib
import os
import re
import subprocess
import sys
import time as clock_time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from ..characterise import divider, hold, measure, spice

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
POINTS     = 50             # largest time step, per input period
SWING      = divider.SWING
HASH_TABLE = "Table 3."


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    data: str = ""           # data input driven with 0101..., if any


CELLS = (Cell("erdiv_tspc_div2_1"), Cell("erdiv_tspc_dff_1", "D"))


@dataclass
class Result:
    cell:     str
    corner:   str
    vdd:      float
    lowest:   float
    below:    bool
    working:  float
    failing:  float
    runs:     int


# ==========================================================================
# Corners
# ==========================================================================

def corners():
    return [spice.Corner(process, process, SLOW_VDD if process == "ss" else VDD, TEMP) for process in PROCESSES]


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
    """The result with the highest lowest rate; the earlier one in PROCESSES wins a tie."""
    results = list(results)
    if not results:
        raise StudyError("no result to pick the worst corner from")
    order = {process: index for index, process in enumerate(PROCESSES)}
    for result in results:
        if result.corner not in order:
            raise StudyError(f"corner {result.corner!r} is not one of {', '.join(PROCESSES)}")
        divider.positive(f"lowest rate of {result.cell} at {result.corner}", result.lowest)
    return max(results, key=lambda result: (result.lowest, -order[result.corner]))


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


def deck(cell, netlist, ports, corner, rate, waves):
    """One cell on fast clock edges, D toggling at every falling clock edge.

    Gear integration is used because trapezoidal steps of microseconds ring
    on settled nodes, as in the hold bench.
    """
    period = 1.0 / rate
    lines = [
        f"* {cell.name} at {rate / 1e6:.6g} MHz, {corner.process} {corner.vdd:g} V {corner.temp:g} C",
        spice.header(corner).rstrip("\n"),
        f".include {Path(netlist).resolve()}",
        "Vdd vdd 0 {vdd}",
        f"Vclk clk 0 pulse(0 {{vdd}} {period / 2:.6g} {RAMP:.6g} {RAMP:.6g} {period / 2 - RAMP:.6g} {period:.6g})",
    ]
    if cell.data:
        lines.append(f"Vd d 0 pulse(0 {{vdd}} {period:.6g} {RAMP:.6g} {RAMP:.6g} {period - RAMP:.6g} "
                     f"{2 * period:.6g})")
    lines += [
        hold.instance("cell", cell.name, ports, nets(cell)),
        f"Cload q 0 {LOAD:g}",
        f".ic v(xcell.n3)={corner.vdd:g}",
        ".option method=gear",
        f".tran {period / POINTS / 4:.6g} {(WARMUP + 2 * CYCLES + 1) * period:.6g} 0 {period / POINTS:.6g}",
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


# ==========================================================================
# One cell at one corner
# ==========================================================================

def rate_text(rate):
    if rate >= 1e6:
        return f"{rate / 1e6:.3g} MHz"
    return f"{rate / 1e3:.3g} kHz"


def study_one(cell, corner, netlist, folder):
    """Search of one cell at one corner, in its own folder."""
    folder = Path(folder) / f"{cell.name}_{corner.name}"
    folder.mkdir(parents=True, exist_ok=True)
    ports = hold.subckt_ports(netlist, cell.name)

    def judge(rate):
        name = f"rate_{rate:.0f}"
        waves = f"{name}.txt"
        (folder / waves).unlink(missing_ok=True)
        spice.run(folder, deck(cell, netlist, ports, corner, rate, waves), name)
        found = spice.read_waves(folder / waves, vectors(cell))
        verdict = works(found["time"], found["v(clk)"], found.get("v(d)"), found["v(q)"], corner.vdd, 1.0 / rate)
        print(f"{cell.name} {corner.name} at {rate_text(rate)}: "
              f"{'works' if verdict.divides else 'fails'}, {verdict.reason}", flush=True)
        return verdict.divides

    lowest, below, working, failing, runs = lowest_rate(RATES, judge)
    return Result(cell.name, corner.name, corner.vdd, lowest, below, working, failing, runs)


def start_worker():
    os.environ["OMP_NUM_THREADS"] = "1"


# ==========================================================================
# Table
# ==========================================================================

def shown(path):
    """A path as the table gives it, from the project's root where it lies inside."""
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def sha256(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no file to hash")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def table(headings, rows):
    widths = [max(len(text) for text in column) for column in zip(headings, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(headings, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return ["   " + line for line in lines + [rule]]


def result_text(result):
    return f"below {rate_text(result.lowest)}" if result.below else rate_text(result.lowest)


def report(results, run, hashes):
    """The study's table, as reStructuredText."""
    rows = [[result.cell, result.corner, f"{result.vdd:.2f}", rate_text(result.working),
             rate_text(result.failing) if result.failing else "none", result_text(result), str(result.runs)]
            for result in results]
    worst_rows = []
    for cell in CELLS:
        picked = worst(result for result in results if result.cell == cell.name)
        worst_rows.append([cell.name, picked.corner, result_text(picked)])
    listed = ", ".join(rate_text(rate) for rate in RATES)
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
        f"The clock is an ideal source with edges of {RAMP * 1e12:.0f} ps from 0 to 100% and a 50% duty cycle, "
        f"and each Q carries {LOAD * 1e15:g} fF. The state net n3 starts at VDD.",
        "",
        f"Each run lasts {WARMUP + 2 * CYCLES + 1} input periods, and the last {2 * CYCLES} whole periods "
        f"({CYCLES} output cycles) are judged. The divider works when its Q has exactly one 50% crossing in every "
        f"judged period, each crossing swings past 10% and 90% of VDD, and rising crossings are two periods "
        f"apart within a quarter period. Q must also lie past 10% or 90% of VDD at every judged rising clock "
        f"edge. The flip-flop's D toggles at every falling clock edge, with the same edges as the clock. It "
        f"works when its Q meets the same rules and stands at the level that D had at the rising clock edge "
        f"one period before.",
        "",
        f"The listed rates ({listed}) are run going down until one fails. The lowest rate is then found by "
        f"bisection on a log scale between the last working and the first failing listed rate, in {STEPS} "
        f"steps, which brings the two within 2%. The table gives the lowest rate at which the cell was seen to "
        f"work. A cell that works at every listed rate is given as below the last one.",
        "",
        "2 Results",
        "---------",
        "",
        "Table 1 gives the lowest rate of each cell at each corner.",
        "",
        ".. table:: Table 1. Lowest clock rate at 125 C",
        "",
        *table(["Cell", "Corner", "VDD V", "Last working listed", "First failing listed", "Lowest rate", "Runs"],
               rows),
        "",
        "The worst corner of a cell is the one with the highest lowest rate. Table 2 gives it for each cell, and "
        "these are the published figures.",
        "",
        ".. table:: Table 2. Worst corner of each cell",
        "",
        *table(["Cell", "Worst corner", "Lowest rate"], worst_rows),
        "",
        "3 Run",
        "-----",
        "",
        f"The study ran as ``{run['command']}`` on {run['date']}, on a machine of {run['cores']} cores with "
        f"{run['workers']} ngspice runs at a time, {run['ngspice']}. It took {run['runs']} ngspice runs and "
        f"{run['seconds']:.0f} s. Table 3 gives the SHA-256 of each schematic and extracted netlist it used.",
        "",
        f".. table:: {HASH_TABLE} Files of the run",
        "",
        *table(["File", "SHA-256"], [[name, digest] for name, digest in hashes.items()]),
        "",
    ]
    return "\n".join(lines)


def read_hashes(path):
    """File and SHA-256 of each row of the hash table in a written study."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no study table")
    lines = path.read_text(errors="replace").split("\n")
    if not lines[0].startswith(f".. generated by {COMMAND}"):
        raise StudyError(f"{path}: the first line does not name {COMMAND} as its generator")
    starts = [number for number, line in enumerate(lines) if line.startswith(f".. table:: {HASH_TABLE}")]
    if len(starts) != 1:
        raise StudyError(f"{path}: {len(starts)} hash tables")
    body = [line for line in lines[starts[0] + 1:] if line.strip()]
    rule = re.compile(r"^\s+=+\s+=+\s*$")
    if len(body) < 4 or not rule.match(body[0]) or not rule.match(body[2]):
        raise StudyError(f"{path}: the hash table has no heading between rules")
    hashes = {}
    for line in body[3:]:
        if rule.match(line):
            break
        match = re.fullmatch(r"\s+(\S+)\s+([0-9a-f]{64})\s*", line)
        if not match:
            raise StudyError(f"{path}: hash table row {line.strip()!r} is not a file and a SHA-256")
        if match.group(1) in hashes:
            raise StudyError(f"{path}: {match.group(1)} is listed twice")
        hashes[match.group(1)] = match.group(2)
    else:
        raise StudyError(f"{path}: the hash table has no closing rule")
    if not hashes:
        raise StudyError(f"{path}: the hash table has no row")
    return hashes


# ==========================================================================
# Run
# ==========================================================================

def run_info(command, workers, runs, seconds):
    try:
        date = subprocess.run(["date"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise StudyError(f"date: {error}") from None
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    found = re.search(r"ngspice-\d+", version)
    return {"command": command, "date": date, "cores": os.cpu_count(), "workers": workers,
            "ngspice": found.group(0) if found else "ngspice", "runs": runs, "seconds": seconds}


def study(folder, workers, extracted=EXTRACTED, doc=DOC, command=COMMAND):
    extracted = Path(extracted).resolve()
    paths = [base / f"{cell.name}.spice" for cell in CELLS for base in (SCHEMATICS, extracted)]
    hashes = {shown(path): sha256(path) for path in paths}

    started = clock_time.monotonic()
    jobs = [(cell, corner) for cell in CELLS for corner in corners()]
    with ProcessPoolExecutor(max_workers=workers, initializer=start_worker) as pool:
        futures = [pool.submit(study_one, cell, corner, extracted / f"{cell.name}.spice", folder)
                   for cell, corner in jobs]
        results = [future.result() for future in futures]
    seconds = clock_time.monotonic() - started

    runs = sum(result.runs for result in results)
    Path(doc).parent.mkdir(parents=True, exist_ok=True)
    Path(doc).write_text(report(results, run_info(command, workers, runs, seconds), hashes))
    for result in results:
        print(f"{result.cell} {result.corner}: lowest rate {result_text(result)} in {result.runs} runs")
    for cell in CELLS:
        picked = worst(result for result in results if result.cell == cell.name)
        print(f"{cell.name}: worst corner {picked.corner}, {result_text(picked)}")
    print(f"{runs} ngspice runs in {seconds:.0f} s; wrote {doc}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--folder", default=str(ROOT / "build" / "study" / "lowest_rate"))
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--doc", default=str(DOC))
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    try:
        command = " ".join([COMMAND] + list(sys.argv[1:] if argv is None else argv))
        study(args.folder, args.jobs, args.extracted, args.doc, command)
    except (StudyError, divider.DividerError, hold.HoldError, spice.SpiceError, measure.MeasureError) as error:
        print(f"lowest_rate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
