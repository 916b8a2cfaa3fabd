# ==========================================================================
# sizing.py   sizing sweep of the Domino AND2 on extracted cells
# ==========================================================================

import argparse
import datetime
import hashlib
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from .. import cell, devices, netlist
from ..circuits.domino import footed_and2
from ..errors import KitError, ParameterError, PlaceError, RouteError
from . import hold, measure, spice

ROOT      = Path(__file__).resolve().parents[2]
CELL      = "erdiv_domino_and2_p5k1_1"
PRECHARGE = 5
KEEPER    = 1
KIT_CELL  = "sg13g2_and2_1"
KIT_LEF   = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
DOC       = ROOT / "doc" / "sizing.rst"
COMMAND   = "python -m erdiv.characterise.sizing"

# grid of fixed multiples: pull-down and foot, output PMOS, output NMOS
PULLDOWNS = (3, 4, 5, 6, 7, 8, 9, 10, 11, 12)
OUT_PMOS  = (4, 6, 8, 10, 12, 14, 16)
OUT_NMOS  = (2, 3, 4)

# bench: 50 ps from 10 to 90%, so 62.5 ps rail to rail
RAMP      = 62.5e-12
PERIOD    = 4e-9
FIRST     = 1e-9
STOP      = 9e-9
STEP      = 2e-12
LOAD      = 5e-15
WIRE      = 2e-15
CIN_AT    = 2e-9

# hold: precharge, park CLK high, one input at the noise level for 20 us
NOISE     = hold.NOISE
PARK_AT   = hold.PARK_AT
HOLD      = hold.HOLD
HOLD_STEP = hold.HOLD_STEP
HELD      = hold.HELD


@dataclass
class Point:
    pulldown: int
    out_p:    int
    out_n:    int
    status:   str = "planned"
    reason:   str = ""
    figures:  dict = field(default_factory=dict)

    @property
    def name(self):
        return f"erdiv_sizing_and2_d{self.pulldown}p{self.out_p}n{self.out_n}"


class SizingError(Exception):
    pass


# ==========================================================================
# Points
# ==========================================================================

def grid():
    return [Point(d, p, n) for d in PULLDOWNS for p in OUT_PMOS for n in OUT_NMOS]


def circuit(point):
    return footed_and2(point.name, PRECHARGE, KEEPER, point.pulldown, point.out_p,
                       point.out_n, origin="erdiv.characterise.sizing")


def library_schematic(point):
    """The library cell's schematic as its circuit definition writes it at this point."""
    return netlist.to_spice(footed_and2(CELL, PRECHARGE, KEEPER, point.pulldown,
                                        point.out_p, point.out_n))


def schematic_hash(text):
    return hashlib.sha256(text.encode()).hexdigest()


# ==========================================================================
# Decks
# ==========================================================================

def pulse(vdd):
    high = PERIOD / 2 - RAMP
    return f"pulse(0 {vdd:g} {FIRST:g} {RAMP:g} {RAMP:g} {high:g} {PERIOD:g})"


def deck(title, corner, netlist_path, lines, vectors, stop, step, tmax=None):
    """A transient deck that writes the named vectors to wave.txt."""
    limit = f" 0 {tmax:g}" if tmax else ""
    return "\n".join([
        f"* {title} at {corner.name}",
        spice.header(corner).rstrip("\n"),
        f".include {netlist_path}",
        *lines,
        f".tran {step:g} {stop:g}{limit}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "run",
        f"wrdata wave.txt {' '.join(vectors)}",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


POINT_VECTORS = ["v(clk)", "v(xdut.dyn)", "v(x)", "v(x5)", "i(vdut)", "v(a)", "i(va)", "i(vclkd)"]


def point_deck(name, netlist_path, corner):
    """Chain-loaded stage, a stage into 5 fF, and the input capacitance of A.

    The chain-loaded stage has a clock source of its own, so that its CLK pin's
    charge can be read.
    """
    vdd = corner.vdd
    return deck(f"{name} sizing point, delays, energy and input capacitance", corner, netlist_path, [
        "Vdd   vdd   0 {vdd}",
        "Vdut  vdut  0 {vdd}",
        "Vfive vfive 0 {vdd}",
        f"Vclk  clk   0 {pulse(vdd)}",
        f"Vclkd clkd  0 {pulse(vdd)}",
        f"Xdut  vdd vdd clkd x vdut  0 {name}",
        f"Xnext x   vdd 0   xn vdd   0 {name}",
        f"Cwire x 0 {WIRE:g}",
        f"Xfive vdd vdd clk x5 vfive 0 {name}",
        f"Cfive x5 0 {LOAD:g}",
        f"Va    a 0 pwl(0 0 {CIN_AT:g} 0 {CIN_AT + RAMP:g} {vdd:g})",
        f"Xcin  a vdd 0 xc vdd 0 {name}",
    ], POINT_VECTORS, STOP, STEP)


KIT_VECTORS = ["v(a)", "v(x)"]


def kit_deck(netlist_path, corner):
    vdd = corner.vdd
    return deck(f"{KIT_CELL} from A with B high into 5 fF", corner, netlist_path, [
        "Vdd  vdd 0 {vdd}",
        f"Va   a   0 {pulse(vdd)}",
        f"Xkit x a vdd vdd 0 {KIT_CELL}",
        f"Cx   x 0 {LOAD:g}",
    ], KIT_VECTORS, STOP, STEP)


HOLD_VECTORS = ["v(clk)", "v(xa)", "v(xb)"]


def hold_deck(name, netlist_path, corner):
    """Precharge, park CLK high, and hold A (then B) at the noise level."""
    vdd = corner.vdd
    return deck(f"{name} hold, one input at {NOISE:g} V for 20 us", corner, netlist_path, [
        "Vdd   vdd   0 {vdd}",
        f"Vclk  clk   0 pwl(0 0 {PARK_AT:g} 0 {PARK_AT + RAMP:g} {vdd:g})",
        f"Vn    noise 0 {NOISE:g}",
        f"Xa    noise vdd clk xa vdd 0 {name}",
        f"Xb    vdd noise clk xb vdd 0 {name}",
    ], HOLD_VECTORS, PARK_AT + RAMP + HOLD, 10e-12, HOLD_STEP)


NOISE_VECTORS = ["v(noise)", "v(xa)", "v(xb)"]


def noise_deck(name, netlist_path, corner):
    """Precharge, park CLK high, and ramp A (then B) from 0 V to VDD over 20 us."""
    vdd = corner.vdd
    start = PARK_AT + RAMP
    return deck(f"{name} noise margin, one input ramped over 20 us", corner, netlist_path, [
        "Vdd   vdd   0 {vdd}",
        f"Vclk  clk   0 pwl(0 0 {PARK_AT:g} 0 {start:g} {vdd:g})",
        f"Vn    noise 0 pwl(0 0 {start:g} 0 {start + HOLD:g} {vdd:g})",
        f"Xa    noise vdd clk xa vdd 0 {name}",
        f"Xb    vdd noise clk xb vdd 0 {name}",
    ], NOISE_VECTORS, start + HOLD, 10e-12, HOLD_STEP)


# ==========================================================================
# Measurements
# ==========================================================================

def point_figures(waves, vdd):
    """The four delays, CLK to X into 5 fF, energy per cycle and input capacitance."""
    time = waves["time"]
    after = FIRST + PERIOD / 2
    figures = measure.criteria(time, waves["v(clk)"], waves["v(xdut.dyn)"], waves["v(x)"], vdd, after)
    figures["clk_x"] = measure.delay(time, waves["v(clk)"], vdd / 2, "rise",
                                     waves["v(x5)"], vdd / 2, "rise", after)
    rise = measure.crossing(time, waves["v(clk)"], vdd / 2, "rise", after)
    start = rise - PERIOD / 8
    figures["energy"] = vdd * measure.charge(time, waves["i(vdut)"], start, start + PERIOD)
    figures["cin_clk"] = measure.charge(time, waves["i(vclkd)"], start, rise + PERIOD / 4) / vdd

    # a CMOS clock driver draws the pin's charge from its supply once a cycle
    figures["clock_energy"] = figures["cin_clk"] * vdd * vdd
    figures["cin_a"] = measure.charge(time, waves["i(va)"], CIN_AT - PERIOD / 8,
                                      CIN_AT + PERIOD / 4) / vdd
    figures["period"] = shortest_period(figures)
    return figures


def bounds(figures):
    """The five bounds on the period T of a three-phase pipeline from one stage's delays."""
    return {
        "RST 1": 3 * figures["out_e"],
        "RST 2": 3 * figures["nod_e"],
        "RST 3": 2 * figures["out_p"],
        "RST 4": 2 * figures["nod_p"],
        "RST 5": 6 * (figures["nod_e"] - figures["out_p"]),
    }


def shortest_period(figures):
    """The largest bound; one at or below zero is not binding."""
    binding = [value for value in bounds(figures).values() if value > 0]
    if not binding:
        raise measure.MeasureError("no bound on the period is above zero")
    return max(binding)


def kit_figures(waves, vdd):
    time = waves["time"]
    after = FIRST + PERIOD / 2
    return {
        "a_x_rise": measure.delay(time, waves["v(a)"], vdd / 2, "rise", waves["v(x)"], vdd / 2, "rise", after),
        "a_x_fall": measure.delay(time, waves["v(a)"], vdd / 2, "fall", waves["v(x)"], vdd / 2, "fall", after),
    }


def hold_figures(waves, vdd):
    """The output that moves furthest from VSS once CLK is parked high."""
    name, deviation, holds = hold.verdict(waves["time"], {"xa": waves["v(xa)"], "xb": waves["v(xb)"]},
                                          {"xa": 0.0, "xb": 0.0}, PARK_AT + RAMP / 2,
                                          PARK_AT + RAMP + HOLD, vdd)
    return {"hold_output": {"xa": "X with A held", "xb": "X with B held"}[name], "hold_worst": deviation,
            "holds": holds}


def noise_figures(waves, vdd):
    """The lowest input level at which an output leaves 10% of VDD, with the clock parked high."""
    time, start = waves["time"], PARK_AT + RAMP
    if time[-1] < start + HOLD - 1e-15:
        raise measure.MeasureError(f"the run stops at {time[-1]:.4g} s, before the 20 us ramp ends")
    levels = {}
    for name in ("xa", "xb"):
        try:
            moment = measure.crossing(time, waves[f"v({name})"], HELD * vdd, "rise", start)
        except measure.MeasureError:
            raise measure.MeasureError(f"{name} stays within 10% of VSS with its input at VDD; "
                                       f"the cell does not evaluate") from None
        levels[name] = float(numpy.interp(moment, time, waves["v(noise)"]))
    name = min(sorted(levels), key=lambda key: levels[key])
    return {"noise": levels[name], "noise_input": {"xa": "A", "xb": "B"}[name]}


# ==========================================================================
# Choice
# ==========================================================================

def choose(points, kit_delay):
    """Smallest area that is as fast as the kit's cell and holds; else the fastest that holds.

    Returns the point and whether it meets the rule. A sweep in which no point
    holds has nothing to offer, so it fails.
    """
    measured = [point for point in points if point.status == "measured"]
    if not measured:
        raise SizingError("no point was measured")
    holding = [point for point in measured if point.figures["holds"]]
    meeting = [point for point in holding if point.figures["clk_x"] <= kit_delay]
    if meeting:
        best = min(meeting, key=lambda point: (point.figures["area"], point.figures["clk_x"], point.name))
        return best, True
    if not holding:
        raise SizingError("no measured point holds its output at the slow corner")
    best = min(holding, key=lambda point: (point.figures["clk_x"], point.figures["area"], point.name))
    return best, False


# ==========================================================================
# One point, in a worker
# ==========================================================================

TEMPLATE = None


def start_worker():
    global TEMPLATE
    TEMPLATE = devices.build_template()


def extract(config, name):
    """A fresh netlist from signoff extract, because one from an older drawing may lie in its place."""
    path = ROOT / "build" / "extracted" / f"{name}.spice"
    path.unlink(missing_ok=True)
    done = subprocess.run(["signoff", "extract", str(config), name], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not path.is_file():
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise SizingError(f"signoff extract gave no netlist for {name}: {' | '.join(tail)}")
    return path


def run_point(point, build, config, tt, ss):
    folder = build / "runs" / point.name
    schematic = netlist.write_spice(circuit(point), build / "cells" / f"{point.name}.spice")
    try:
        layout = cell.build(schematic, build / "gds" / f"{point.name}.gds", TEMPLATE)
    except (PlaceError, RouteError) as error:
        point.status, point.reason = "not drawn", str(error)
        return point
    point.figures["area"] = layout.width * layout.height
    point.figures["width"] = layout.width
    path = extract(config, point.name)
    spice.run(folder / "tt", point_deck(point.name, path, tt), "point")
    point.figures.update(point_figures(spice.read_waves(folder / "tt" / "wave.txt", POINT_VECTORS), tt.vdd))
    spice.run(folder / "ss", hold_deck(point.name, path, ss), "hold")
    point.figures.update(hold_figures(spice.read_waves(folder / "ss" / "wave.txt", HOLD_VECTORS), ss.vdd))
    spice.run(folder / "noise", noise_deck(point.name, path, ss), "noise")
    point.figures.update(noise_figures(spice.read_waves(folder / "noise" / "wave.txt", NOISE_VECTORS), ss.vdd))
    point.status = "measured"
    return point


def run_kit(build, config, tt):
    path = extract(config, KIT_CELL)
    folder = build / "runs" / KIT_CELL
    spice.run(folder, kit_deck(path, tt), "kit")
    figures = kit_figures(spice.read_waves(folder / "wave.txt", KIT_VECTORS), tt.vdd)
    figures["area"] = kit_area()
    return figures


def kit_area():
    path = spice.pdk_root() / KIT_LEF
    match = re.search(rf"MACRO {KIT_CELL}\s.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", path.read_text(), re.S)
    if not match:
        raise SizingError(f"{path}: no SIZE for {KIT_CELL}")
    return float(match.group(1)) * float(match.group(2))


def write_config(build, points):
    names = ", ".join(f'"{point.name}"' for point in points)
    path = build / "sizing.toml"
    path.write_text("\n".join([
        "# sizing.toml, generated by " + COMMAND,
        'kind = "cells"',
        'kit  = "ihp-sg13g2"',
        "[library]",
        f"cells     = [{names}]",
        f'layout    = "{build.relative_to(ROOT)}/gds/{{cell}}.gds"',
        f'schematic = "{build.relative_to(ROOT)}/cells/{{cell}}.spice"',
    ]) + "\n")
    return path


# ==========================================================================
# Report
# ==========================================================================

def ps(value):
    return f"{value * 1e12:.1f}"


def point_row(point, chosen):
    mark = "chosen" if point is chosen else ""
    if point.status != "measured":
        return [str(point.pulldown), str(point.out_p), str(point.out_n)] + ["--"] * 14 + [point.status]
    figures = point.figures
    return [str(point.pulldown), str(point.out_p), str(point.out_n),
            ps(figures["nod_e"]), ps(figures["out_e"]), ps(figures["nod_p"]), ps(figures["out_p"]),
            ps(figures["period"]), ps(figures["clk_x"]), f"{figures['energy'] * 1e15:.1f}",
            f"{figures['clock_energy'] * 1e15:.1f}", f"{figures['cin_a'] * 1e15:.2f}",
            f"{figures['cin_clk'] * 1e15:.2f}", f"{figures['area']:.2f}", f"{figures['width']:.2f}",
            f"{figures['hold_worst'] * 1e3:.1f}", f"{figures['noise'] * 1e3:.0f}",
            mark or ("holds" if figures["holds"] else "does not hold")]


def table(headings, rows):
    widths = [max(len(cell_text) for cell_text in column) for column in zip(headings, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(headings, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def report(points, kit, chosen, meets, run, corners):
    tt, ss = corners
    figures = chosen.figures
    fastest = min((point for point in points if point.status == "measured"),
                  key=lambda point: (point.figures["period"], point.figures["area"], point.name))
    shortest = dict(fastest.figures, pulldown=fastest.pulldown, out_p=fastest.out_p, out_n=fastest.out_n)
    ratio = figures["clk_x"] / kit["a_x_rise"]
    text = library_schematic(chosen)
    headings = ["Pull-down", "Out P", "Out N", "NOD_E ps", "OUT_E ps", "NOD_P ps", "OUT_P ps", "T ps",
                "CLK-X ps", "Energy fJ", "Clock fJ", "Cin A fF", "Cin CLK fF", "Area um2", "Width um",
                "Hold mV", "Noise mV", "Verdict"]
    drawn_out = [point for point in points if point.status != "measured"]
    lines = [
        f".. generated by {COMMAND} (make sizing); edit the generator, not this file",
        "",
        "Sizing of the Domino AND2",
        "=========================",
        "",
        "1 Sweep",
        "-------",
        "",
        f"The footed Domino AND2 at precharge {PRECHARGE} and keeper {KEEPER} was drawn by the generator at every "
        f"point of a grid of fixed multiples: the series pull-down devices and the foot together, and the output "
        f"inverter's PMOS and NMOS. Each drawn point was extracted by ``signoff extract`` and simulated with "
        f"ngspice, one thread a run, at {tt.name} ({tt.vdd:g} V, {tt.temp:g} C) for the delays, energy and input "
        f"capacitance, and at {ss.name} ({ss.vdd:g} V, {ss.temp:g} C) for the hold bench. Every clock and input "
        f"edge takes 50 ps from 10 to 90%.",
        "",
        "The four delays follow the study's criteria. NOD_E and OUT_E run from 50% of the rising clock to 10% of "
        "the falling dynamic node and 90% of the rising output, and NOD_P and OUT_P from 50% of the falling clock "
        "to 90% of the rising node and 10% of the falling output. They are measured with A and B high and the "
        "chain load on X, which is a second copy of the point in precharge (CLK low, B high) with its A on X, "
        "plus 2 fF of wire. CLK-X runs from 50% of the rising clock to 50% of the rising output of a copy loaded "
        "by 5 fF alone. Energy is the charge drawn from the chain-loaded copy's VDD over one 4 ns clock period in "
        "which the node discharges and precharges, times VDD. Cin CLK is the charge into the same copy's CLK "
        "over its rising edge (from a clock source of its own) divided by VDD, and Clock fJ is that charge times "
        "VDD, which a CMOS clock driver draws from its supply once a cycle. Cin A is the charge into A over its rising edge divided by VDD, in the chain load's state. "
        "T is the shortest period of a three-phase pipeline of such stages, the largest of the study's five "
        "bounds (3 OUT_E, 3 NOD_E, 2 OUT_P, 2 NOD_P and 6 (NOD_E - OUT_P)). Area is the drawn width times the "
        "cell height.",
        "",
        f"The hold bench precharges the point, parks CLK high, and holds A (with B high) or B (with A high) at "
        f"{NOISE:g} V for 20 us. Hold mV is the furthest that either output moves from VSS after the clock is "
        f"parked, and a point holds when that stays within {HELD * 100:.0f}% of VDD ({HELD * ss.vdd * 1e3:.0f} mV). "
        f"At the chosen point that figure comes from the clock edge coupling onto X as CLK parks, and the keeper "
        f"holds X near VSS for the rest of the 20 us (Design Review, finding 33). Noise mV gives the keeper's "
        f"margin instead. With CLK parked high, A (with B "
        f"high) or B (with A high) is ramped from 0 V to VDD over 20 us at {ss.name}, and the lower of the two "
        f"input levels at which X leaves {HELD * 100:.0f}% of VDD is given.",
        "",
        f"The run: ``make sizing`` on {run['date']}, generator and limits of commit {run['commit']}, "
        f"{run['workers']} workers, "
        f"{run['ngspice']}. Table 1 lists every point of the grid.",
        "",
        ".. table:: Table 1. Every point of the sweep",
        "",
    ]
    body = table(headings, [point_row(point, chosen) for point in points])
    lines += ["   " + line for line in body.split("\n")]
    lines += [""]
    if drawn_out:
        lines += ["Points that the generator did not draw are listed with their reason, which is the error that "
                  "the generator gave.", ""]
        lines += [f"- d{point.pulldown} p{point.out_p} n{point.out_n}: {point.reason}" for point in drawn_out]
        lines += [""]
    verdict = ("meets the rule" if meets else
               "is the closest point, because no point met the rule; the miss stays open in signoff/pending")
    lines += [
        "2 Chosen point",
        "--------------",
        "",
        f"The chosen point is the smallest area whose CLK-X delay into 5 fF is at most the kit's {KIT_CELL} delay "
        f"from A (B high, rising output, 5 fF) in the same run, and whose keeper holds at {ss.name}. Ties go to "
        f"the faster point. Where no point meets this, the fastest point that holds is chosen. The chosen point "
        f"{verdict}. Table 2 puts it beside {KIT_CELL}.",
        "",
        f".. table:: Table 2. Chosen point beside {KIT_CELL} at {tt.name}",
        "",
    ]
    compare = table(["Cell", "Multiples (pull-down, out P, out N)", "Delay ps", "Area um2"], [
        [CELL, f"{chosen.pulldown}, {chosen.out_p}, {chosen.out_n}", ps(figures["clk_x"]), f"{figures['area']:.2f}"],
        [KIT_CELL, "--", ps(kit["a_x_rise"]), f"{kit['area']:.2f}"],
    ])
    lines += ["   " + line for line in compare.split("\n")]
    lines += [
        "",
        f"The delay of {CELL} is CLK to X, and that of {KIT_CELL} is A to X (its falling output takes "
        f"{ps(kit['a_x_fall'])} ps). The ratio is {ratio:.2f}. At {ss.name} the chosen point's output moved "
        f"{figures['hold_worst'] * 1e3:.1f} mV at worst, on {figures['hold_output']}, and its noise margin is "
        f"{figures['noise'] * 1e3:.0f} mV on {figures['noise_input']}. The rule does not look at the pipeline "
        f"period T, which is {ps(figures['period'])} ps at the chosen point, while the shortest T of the sweep "
        f"is {ps(shortest['period'])} ps at pull-down {shortest['pulldown']}, output {shortest['out_p']} and "
        f"{shortest['out_n']}, {shortest['area']:.2f} um2.",
        "",
        f"Schematic hash (SHA-256) of {CELL} at the chosen point: ``{schematic_hash(text)}``",
        "",
    ]
    return "\n".join(lines)


# ==========================================================================
# Sweep
# ==========================================================================

def run_info(workers):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                                "erdiv", "signoff/erdiv.limits.toml"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "unknown", ""
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    found = re.search(r"ngspice-\d+", version)
    return {"date": datetime.date.today().isoformat(),
            "commit": commit + (" with local changes to the generator or the limits" if dirty else ""),
            "workers": workers, "ngspice": found.group(0) if found else "ngspice"}


def sweep(build, workers, points=None, doc=DOC):
    build = Path(build).resolve() / "sizing"
    build.mkdir(parents=True, exist_ok=True)
    table_corners = spice.corners()
    try:
        tt, ss = table_corners["tt"], table_corners["ss"]
    except KeyError as error:
        raise SizingError(f"the limits name no corner {error}") from None
    points = points or grid()
    config = write_config(build, points)
    kit = run_kit(build, config, tt)
    print(f"{KIT_CELL}: A to X rise {ps(kit['a_x_rise'])} ps, fall {ps(kit['a_x_fall'])} ps, "
          f"area {kit['area']:.2f} um2", flush=True)
    done = []
    with ProcessPoolExecutor(max_workers=workers, initializer=start_worker) as pool:
        futures = [pool.submit(run_point, point, build, config, tt, ss) for point in points]
        for future in futures:
            point = future.result()
            done.append(point)
            if point.status == "measured":
                figures = point.figures
                print(f"{point.name}: CLK-X {ps(figures['clk_x'])} ps, T {ps(figures['period'])} ps, "
                      f"area {figures['area']:.2f} um2, hold {figures['hold_worst'] * 1e3:.1f} mV, "
                      f"noise {figures['noise'] * 1e3:.0f} mV", flush=True)
            else:
                print(f"{point.name}: {point.status} ({point.reason})", flush=True)
    chosen, meets = choose(done, kit["a_x_rise"])
    Path(doc).write_text(report(done, kit, chosen, meets, run_info(workers), (tt, ss)))
    print(f"chosen {chosen.name}: CLK-X {ps(chosen.figures['clk_x'])} ps against {ps(kit['a_x_rise'])} ps, "
          f"area {chosen.figures['area']:.2f} um2, {'meets' if meets else 'misses'} the rule; wrote {doc}")
    return chosen, meets


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--build", default="build")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--doc", default=str(DOC))
    args = parser.parse_args(argv)
    try:
        sweep(args.build, max(1, args.jobs), doc=args.doc)
    except (SizingError, spice.SpiceError, measure.MeasureError, KitError, ParameterError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
