# ==========================================================================
# leakage.py   standby leakage of every cell with its clock parked
# ==========================================================================

import itertools
import sys
import time as clock_time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from ..characterise import decks, hold, measure, spice, steady
from . import report as report_text
from .report import StudyError, run_info, sha256, shown, start_worker, table

COMMAND    = "python -m erdiv.study.leakage"
ROOT       = spice.ROOT
DOC        = ROOT / "doc" / "study" / "leakage.rst"
EXTRACTED  = ROOT / "build" / "extracted"
HASH_TABLE = "Table 6."

# corners: the typical corner of the limits, and the fast process at 125 C
CORNERS    = (spice.Corner("tt", "tt", 1.20, 25.0), spice.Corner("ff", "ff", 1.32, 125.0))

# scan: every process of the kit's models over temperature, at the fast corner's supply
SCAN_PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SCAN_TEMPS     = (-40.0, 0.0, 25.0, 85.0, 125.0)
SCAN_VDD       = 1.32

# timeline, in seconds
FIRST      = 0.2e-9         # first written edge
EDGE       = 20e-12         # written edges, 0 to 100%
SPACING    = 1e-9           # from one written edge to the next, and to the park
PARK       = 10e-6          # the transient reading
AVERAGE    = 1e-6           # the transient reading is the mean over this last part
LONG       = 5e-3           # the long park
LONG_MEAN  = 0.5e-3         # its figure is the mean over this last part
STEP       = PARK / 50      # largest time step of the park
LONG_STEP  = LONG / 1000

LOAD       = 1e-15          # on every output
SHARE      = steady.SETTLE_SHARE
RUNS       = 3              # ngspice runs a state: park, operating point, long park


# ==========================================================================
# Cells and their states
# ==========================================================================

@dataclass(frozen=True)
class State:
    """A standby state: the levels it is named by, and the edges that write it."""
    when:    str
    stored:  str
    start:   tuple              # ((input, level), ...) at time zero
    edges:   tuple              # ((input, level), ...) in order
    outputs: tuple              # ((output, level), ...) once written


@dataclass(frozen=True)
class StudyCell:
    name:    str
    kit:     bool
    inputs:  tuple
    outputs: tuple
    storage: tuple              # inner nets that hold the stored state
    states:  tuple
    initial: tuple = ()         # ((inner net, level), ...) at power-up


def when_text(levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in levels)


def vectors(pins):
    for values in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, values))


def static_states(inputs, output, function):
    return tuple(State(when_text(levels.items()), "none", tuple(levels.items()), (),
                       ((output, function(levels)),)) for levels in vectors(inputs))


def domino_states(inputs, clock, output):
    """Precharge with every input state, then evaluation with the node held high or discharged.

    A discharged node stays low once the inputs fall, so every input state
    follows a discharge.
    """
    found = []
    for levels in vectors(inputs):
        found.append(State(when_text([*levels.items(), (clock, 0)]), "precharged",
                           tuple({**levels, clock: 0}.items()), (), ((output, 0),)))
    low = {pin: 0 for pin in inputs}
    for levels in vectors(inputs):
        if not all(levels.values()):
            found.append(State(when_text([*levels.items(), (clock, 1)]), "node high",
                               tuple({**levels, clock: 0}.items()), ((clock, 1),), ((output, 0),)))
    for levels in vectors(inputs):
        edges = ((clock, 1),) + tuple((pin, 1) for pin in inputs) + \
                tuple((pin, 0) for pin in inputs if not levels[pin])
        found.append(State(when_text([*levels.items(), (clock, 1)]), "node low",
                           tuple({**low, clock: 0}.items()), edges, ((output, 1),)))
    return tuple(found)


def doe_states(inputs, clock, delayed, output):
    """Precharge, then evaluation with CLKD low and high, the node held high or discharged."""
    found = []
    for levels in vectors(inputs):
        found.append(State(when_text([*levels.items(), (clock, 0), (delayed, 0)]), "precharged",
                           tuple({**levels, clock: 0, delayed: 0}.items()), (), ((output, 0),)))
    low = {pin: 0 for pin in inputs}
    for delayed_level in (0, 1):
        lead = ((clock, 1),) + (((delayed, 1),) if delayed_level else ())
        for levels in vectors(inputs):
            if not all(levels.values()):
                found.append(State(when_text([*levels.items(), (clock, 1), (delayed, delayed_level)]),
                                   "node high", tuple({**levels, clock: 0, delayed: 0}.items()), lead,
                                   ((output, delayed_level),)))
        for levels in vectors(inputs):
            edges = lead + tuple((pin, 1) for pin in inputs) + \
                    tuple((pin, 0) for pin in inputs if not levels[pin])
            found.append(State(when_text([*levels.items(), (clock, 1), (delayed, delayed_level)]),
                               "node low", tuple({**low, clock: 0, delayed: 0}.items()), edges, ((output, 0),)))
    return tuple(found)


def flop_states(data, clock, output):
    """The clock parked each way with every data level and stored level."""
    found = []
    for clock_level, level, stored in itertools.product((0, 1), repeat=3):
        edges = ((clock, 1),) + (() if clock_level else ((clock, 0),))
        edges += ((data, level),) if level != stored else ()
        found.append(State(when_text([(clock, clock_level), (data, level), (output, stored)]), f"{output} {stored}",
                           ((data, stored), (clock, 0)), edges, ((output, stored),)))
    return tuple(found)


def divider_states(clock, output):
    """The clock parked each way with either stored level, from Q low at power-up."""
    rises = {(0, 0): 0, (1, 1): 1, (0, 1): 1, (1, 0): 2}
    found = []
    for (clock_level, stored), count in rises.items():
        edges = []
        for _ in range(count):
            edges += [(clock, 1), (clock, 0)]
        if clock_level:
            edges = edges[:-1]
        found.append(State(when_text([(clock, clock_level), (output, stored)]), f"{output} {stored}",
                           ((clock, 0),), tuple(edges), ((output, stored),)))
    return tuple(found)


def reset_flop_states():
    """sg13g2_dfrbp_1: every clock, data and stored level with RESET_B high, and reset held."""
    found = []
    for clock_level, level, stored in itertools.product((0, 1), repeat=3):
        edges = (("RESET_B", 1), ("CLK", 1)) + (() if clock_level else (("CLK", 0),))
        edges += (("D", level),) if level != stored else ()
        found.append(State(when_text([("CLK", clock_level), ("D", level), ("RESET_B", 1), ("Q", stored),
                                      ("Q_N", 1 - stored)]), f"Q {stored}",
                           (("D", stored), ("CLK", 0), ("RESET_B", 0)), edges,
                           (("Q", stored), ("Q_N", 1 - stored))))
    for clock_level, level in itertools.product((0, 1), repeat=2):
        edges = (("CLK", 1),) if clock_level else ()
        found.append(State(when_text([("CLK", clock_level), ("D", level), ("RESET_B", 0), ("Q", 0), ("Q_N", 1)]),
                           "reset", (("D", level), ("CLK", 0), ("RESET_B", 0)), edges, (("Q", 0), ("Q_N", 1))))
    return tuple(found)


CELLS = (
    StudyCell("erdiv_domino_and2_p5k1_1", False, ("A", "B", "CLK"), ("X",), ("dyn",),
              domino_states(("A", "B"), "CLK", "X")),
    StudyCell("erdiv_doe_nand2_p5k1_1", False, ("A", "B", "CLK", "CLKD"), ("Y",), ("dyn", "fb"),
              doe_states(("A", "B"), "CLK", "CLKD", "Y")),
    StudyCell("erdiv_tspc_dff_1", False, ("D", "CLK"), ("Q",), ("n1", "n2", "n3"), flop_states("D", "CLK", "Q")),
    StudyCell("erdiv_tspc_div2_1", False, ("CLK",), ("Q",), ("n1", "n2", "n3"), divider_states("CLK", "Q"),
              initial=(("n3", 1),)),
    StudyCell("sg13g2_dfrbp_1", True, ("D", "CLK", "RESET_B"), ("Q", "Q_N"), (), reset_flop_states()),
    StudyCell("sg13g2_and2_1", True, ("A", "B"), ("X",), (),
              static_states(("A", "B"), "X", lambda levels: levels["A"] & levels["B"])),
)


def cell_named(name):
    for cell in CELLS:
        if cell.name == name:
            return cell
    raise StudyError(f"no study cell {name}; known: {', '.join(cell.name for cell in CELLS)}")


def checked_states(cell):
    """The cell's states, each named once, each writing only its own inputs."""
    seen = set()
    for state in cell.states:
        key = (state.when, state.stored)
        if key in seen:
            raise StudyError(f"{cell.name}: state {state.when} ({state.stored}) is listed twice")
        seen.add(key)
        pins = [pin for pin, _ in state.start]
        if sorted(pins) != sorted(cell.inputs):
            raise StudyError(f"{cell.name}: state {state.when} starts {', '.join(pins) or 'no input'}, "
                             f"not every input ({', '.join(cell.inputs)})")
        if sorted(pin for pin, _ in state.outputs) != sorted(cell.outputs):
            raise StudyError(f"{cell.name}: state {state.when} does not name every output level")
    return cell.states


# ==========================================================================
# Decks
# ==========================================================================

def sources(state, vdd):
    """PWL corners of every input, as (time, volts), and the time at which the clock parks."""
    levels = dict(state.start)
    points = {pin: [(0.0, level * vdd)] for pin, level in levels.items()}
    now = FIRST
    for pin, level in state.edges:
        if pin not in levels:
            raise StudyError(f"state {state.when}: edge on {pin}, which has no start level")
        if levels[pin] == level:
            raise StudyError(f"state {state.when}: edge on {pin} to {level}, where it already is")
        points[pin] += [(now, levels[pin] * vdd), (now + EDGE, level * vdd)]
        levels[pin] = level
        now += SPACING
    return points, now, levels


def bench_nets(cell):
    nets = {pin: decks.node(pin) for pin in cell.inputs + cell.outputs}
    nets.update({"VDD": "vdd", "VSS": "0"})
    return nets


def probes(cell, nets):
    return [f"v({decks.node(pin)})" for pin in cell.outputs] + ["i(vvdd)"] + \
           [f"v({decks.node(pin)})" for pin in cell.inputs] + [f"i(v{decks.node(pin)})" for pin in cell.inputs] + \
           [steady.inner_vector(net) for net in nets]


def park_deck(cell, state, corner, netlist, ports, nets, length, step, wave):
    """One state written and parked for `length`; the supply and every net go to `wave`."""
    points, parked_at, _ = sources(state, corner.vdd)
    lines = [f"* {cell.name} {state.when} ({state.stored}) parked {length:g} s at {corner.name}",
             *spice.header(corner).rstrip("\n").split("\n"),
             f".include {Path(netlist).resolve()}",
             f"vvdd vdd 0 {corner.vdd:g}"]
    for pin in cell.inputs:
        corners = " ".join(f"{time:.10g} {volts:g}" for time, volts in points[pin])
        lines.append(f"v{decks.node(pin)} {decks.node(pin)} 0 pwl({corners})")
    lines.append(hold.instance("dut", cell.name, ports, bench_nets(cell)))
    lines += [f"c{decks.node(pin)} {decks.node(pin)} 0 {LOAD:g}" for pin in cell.outputs]
    lines += [f".ic {steady.inner_vector(net)}={level * corner.vdd:g}" for net, level in cell.initial]
    lines += [decks.OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"tran {step / 10:.6g} {parked_at + length + decks.END_MARGIN:.12g} 0 {step:.6g}",
              f"wrdata {wave} {' '.join(probes(cell, nets))}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", parked_at


# ==========================================================================
# One state
# ==========================================================================

@dataclass
class Reading:
    cell:       str
    corner:     str
    when:       str
    stored:     str
    parked:     float           # W, mean over the last microsecond of the park
    steady:     float           # W, at the operating point
    long:       float | None    # W, mean over the end of the long park
    settle:     float | None    # s from the park to within SHARE of the steady figure
    lost_after: float | None    # s from the park until an output left its level
    output_held: bool           # every output at its written level at the steady state
    moved:      tuple           # (net, written level, steady volts) of storage that left its level
    runs:       int


def power(cell, waves, vdd):
    """Power that the supply and the input sources deliver, at every sample."""
    return steady.standby_power(waves, {decks.node(pin): waves[f"v({decks.node(pin)})"] for pin in cell.inputs}, vdd)


def written_levels(cell, state, waves, parked_at, vdd, nets):
    """Level of each output and storage net when the clock parks; an output off its level fails."""
    at = {name: float(numpy.interp(parked_at, waves["time"], values)) for name, values in waves.items()}
    for pin, level in state.outputs:
        volts = at[f"v({decks.node(pin)})"]
        if not steady.holds(volts, level, vdd, SHARE):
            raise StudyError(f"{cell.name} {state.when}: {pin} is at {volts:.3f} V when the clock parks, "
                             f"so the state was not written")
    written = {}
    for net in cell.storage:
        if net not in nets:
            raise StudyError(f"{cell.name}: no storage net {net} in the extracted netlist")
        # an input edge can couple a node past its rail, which still counts as that rail
        volts = at[steady.inner_vector(net)]
        if volts <= SHARE * vdd:
            written[net] = 0
        elif volts >= (1 - SHARE) * vdd:
            written[net] = 1
    return written


def steady_levels(state, written, volts, vdd):
    """Whether every output holds its level at the steady state, and the storage nets that left theirs."""
    output_held = all(steady.holds(volts[f"v({decks.node(pin)})"], level, vdd, SHARE) for pin, level in state.outputs)
    moved = tuple((net, level, volts[steady.inner_vector(net)]) for net, level in written.items()
                  if not steady.holds(volts[steady.inner_vector(net)], level, vdd, SHARE))
    return output_held, moved


def lost_time(cell, state, waves, parked_at, vdd):
    """Time from the park until an output first leaves its written level, or None."""
    time = waves["time"]
    first = None
    for pin, level in state.outputs:
        values = waves[f"v({decks.node(pin)})"]
        outside = (time >= parked_at) & (numpy.abs(values - level * vdd) > SHARE * vdd)
        if numpy.any(outside):
            at = float(time[numpy.nonzero(outside)[0][0]] - parked_at)
            first = at if first is None else min(first, at)
    return first


def joined(short, long, cut):
    """The short park's finer samples up to `cut`, then the long park's."""
    early, late = short["time"] <= cut, long["time"] > cut
    return {name: numpy.concatenate([short[name][early], long[name][late]]) for name in short}


def checked_run(folder, text, wave, names, end):
    spice.run(folder, text, "deck")
    waves = spice.read_waves(folder / wave, names)
    if waves["time"][-1] < end * (1 - 1e-9):
        raise StudyError(f"{folder / wave}: the run stops at {waves['time'][-1]:.4g} s, before {end:.4g} s")
    return waves


def read_state(cell, state, corner, netlist, folder, long=True):
    """Both readings of one state, the operating point's levels and, with `long`, the long park."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise StudyError(f"{netlist}: no extracted netlist of {cell.name}; run make extract")
    folder = Path(folder)
    ports = hold.subckt_ports(netlist, cell.name)
    nets = steady.inner_nets(netlist, cell.name)
    names = probes(cell, nets)
    vdd = corner.vdd

    # transient reading after the park
    text, parked_at = park_deck(cell, state, corner, netlist, ports, nets, PARK, STEP, "wave.txt")
    short = checked_run(folder / "park", text, "wave.txt", names, parked_at + PARK)
    written = written_levels(cell, state, short, parked_at, vdd, nets)
    end = parked_at + PARK
    parked = measure.mean_between(short["time"], power(cell, short, vdd), end - AVERAGE, end)

    # steady state from the end of the park
    _, _, levels = sources(state, vdd)
    start = {f"v({decks.node(pin)})": float(short[f"v({decks.node(pin)})"][-1]) for pin in cell.outputs}
    start.update({steady.inner_vector(net): float(short[steady.inner_vector(net)][-1]) for net in nets})
    driven = {decks.node(pin): level * vdd for pin, level in levels.items()}
    figure, volts = steady.operating_point(folder / "steady", spice.header(corner).rstrip("\n").split("\n"),
                                           netlist, cell.name, ports, bench_nets(cell), driven, start, vdd,
                                           f"{cell.name} {state.when} steady state at {corner.name}")
    output_held, moved = steady_levels(state, written, volts, vdd)
    if figure <= 0:
        raise StudyError(f"{cell.name} {state.when} at {corner.name}: a steady power of {figure:.4g} W")

    # long park: settling time, and the check of the steady figure
    long_figure = settle = lost_after = None
    runs = 2
    if long:
        text, parked_at = park_deck(cell, state, corner, netlist, ports, nets, LONG, LONG_STEP, "wave.txt")
        waves = checked_run(folder / "long", text, "wave.txt", names, parked_at + LONG)
        end = parked_at + LONG
        long_figure = measure.mean_between(waves["time"], power(cell, waves, vdd), end - LONG_MEAN, end)
        waves = joined(short, waves, parked_at + PARK)
        supply = power(cell, waves, vdd)
        settle = steady.settle_time(waves["time"], supply, figure, parked_at, SHARE)
        lost_after = lost_time(cell, state, waves, parked_at, vdd)
        runs = RUNS
    return Reading(cell.name, corner.name, state.when, state.stored, parked, figure, long_figure, settle,
                   lost_after, output_held, moved, runs)


def read_job(job):
    cell_name, corner, state_index, netlist, folder, long = job
    cell = cell_named(cell_name)
    return read_state(cell, cell.states[state_index], corner, netlist, folder, long)


# ==========================================================================
# Report
# ==========================================================================

def power_text(watts):
    if watts is None:
        return "not run"
    for scale, unit in ((1e-6, "uW"), (1e-9, "nW")):
        if abs(watts) >= scale:
            return f"{watts / scale:.4g} {unit}"
    return f"{watts * 1e12:.4g} pW"


def time_text(seconds, limit=LONG):
    if seconds is None:
        return f"over {limit * 1e3:g} ms"
    if seconds < 1e-6:
        return "under 1 us"
    if seconds < 1e-3:
        return f"{seconds * 1e6:.3g} us"
    return f"{seconds * 1e3:.3g} ms"


def lost_text(reading):
    if reading.long is None:
        return "not run"
    return "held" if reading.lost_after is None else time_text(reading.lost_after)


def held_text(reading):
    parts = [] if reading.output_held else ["output lost"]
    parts += [f"{net} {volts:.2f} V" for net, _, volts in reading.moved]
    return "yes" if not parts else "no: " + ", ".join(parts)


def extremes(readings):
    """Least and greatest steady entry of each cell at each corner, as Readings."""
    found = {}
    for reading in readings:
        found.setdefault((reading.cell, reading.corner), []).append(reading)
    picked = {}
    for key, group in found.items():
        named = {f"{reading.when} ({reading.stored})": reading for reading in group}
        if len(named) != len(group):
            raise StudyError(f"{key[0]} at {key[1]}: a state is read twice")
        least, greatest = steady.least_and_greatest((name, reading.steady) for name, reading in named.items())
        picked[key] = (named[least[0]], named[greatest[0]])
    return picked


def scan_corners():
    return [spice.Corner(f"{process} {temp:g} C", process, SCAN_VDD, temp)
            for process in SCAN_PROCESSES for temp in SCAN_TEMPS]


def scan_rows(scan):
    """Greatest steady entry of each cell on each process, one column for each temperature."""
    picked = extremes(scan)
    rows = []
    for cell in CELLS:
        for process in SCAN_PROCESSES:
            row = [cell.name, process]
            for temp in SCAN_TEMPS:
                key = (cell.name, f"{process} {temp:g} C")
                if key not in picked:
                    raise StudyError(f"{cell.name}: no scan reading on {process} at {temp:g} C")
                row.append(power_text(picked[key][1].steady))
            rows.append(row)
    return rows


def scan_worst(scan):
    """The greatest steady entry of each cell over the whole scan, as a Reading."""
    picked = extremes(scan)
    found = {}
    for cell in CELLS:
        entries = [(corner, greatest) for (name, corner), (_, greatest) in picked.items() if name == cell.name]
        if not entries:
            raise StudyError(f"{cell.name}: no scan reading")
        _, worst = steady.least_and_greatest((corner, greatest.steady) for corner, greatest in entries)
        found[cell.name] = dict(entries)[worst[0]]
    return found


def long_gap(readings):
    """The largest distance of the long park's figure from the steady one, as a share, and its reading."""
    checked = [(f"{reading.cell} {reading.corner} {reading.when} ({reading.stored})", reading)
               for reading in readings if reading.long is not None]
    if not checked:
        raise StudyError("no state has a long park")
    _, greatest = steady.least_and_greatest((name, abs(reading.long / reading.steady - 1)) for name, reading in checked)
    return greatest[1], dict(checked)[greatest[0]]


def report(readings, run, hashes, scan):
    """The study's tables, as reStructuredText."""
    readings = list(readings)
    by_corner = {corner.name: [reading for reading in readings if reading.corner == corner.name]
                 for corner in CORNERS}
    state_tables = []
    for number, corner in enumerate(CORNERS, 1):
        rows = [[reading.cell, reading.when, reading.stored, power_text(reading.parked), power_text(reading.steady),
                 time_text(reading.settle), lost_text(reading), held_text(reading)] for reading in by_corner[corner.name]]
        state_tables += [
            f".. table:: Table {number}. Standby states at {corner.name} {corner.vdd:.2f} V {corner.temp:g} C",
            "",
            *table(["Cell", "State", "Stored", "After 10 us", "Steady", "Within 10% after", "Output lost after",
                    "Held at steady state"], rows),
            "",
        ]
    checks = [[reading.cell, reading.corner, reading.when, power_text(reading.steady), power_text(reading.long),
               f"{reading.long / reading.steady:.3f}", lost_text(reading)]
              for reading in readings if reading.cell.startswith("erdiv_tspc") and reading.long is not None]
    extreme_rows = [[cell, corner, f"{least.when} ({least.stored})", power_text(least.steady),
                     f"{greatest.when} ({greatest.stored})", power_text(greatest.steady)]
                    for (cell, corner), (least, greatest) in extremes(readings).items()]
    corners = " and ".join(f"{corner.name} at {corner.vdd:.2f} V and {corner.temp:g} C" for corner in CORNERS)
    others = [reading for reading in readings if not reading.cell.startswith("erdiv_tspc")]
    gap, farthest = long_gap(others)
    temps = ", ".join(f"{temp:g}" for temp in SCAN_TEMPS[:-1]) + f" and {SCAN_TEMPS[-1]:g} C"
    worst = [f"{name} {power_text(reading.steady)} ({reading.when}, {reading.stored}, {reading.corner})"
             for name, reading in scan_worst(scan).items()]
    lines = [
        f".. generated by {COMMAND}; edit the generator, not this file",
        "",
        "Standby Leakage",
        "===============",
        "",
        "1 Bench",
        "-------",
        "",
        "Standby leakage is the power that a cell draws while its clock is parked, in every input state and every "
        "stored state. Every drawn ERDIV cell and the kit's sg13g2_dfrbp_1 and sg13g2_and2_1 were simulated with "
        f"ngspice on the netlists that signoff extract wrote, at {corners}. Each output carries "
        f"{LOAD * 1e15:g} fF. Each state is written with input and clock edges of {EDGE * 1e12:g} ps, "
        f"{SPACING * 1e9:g} ns apart, and the clock is then parked. The run fails where an output is more than "
        f"{SHARE:.0%} of VDD from its state's level when the clock parks.",
        "",
        f"Each state is read twice. The first reading is the mean standby power over the last "
        f"{AVERAGE * 1e6:g} us of a park of {PARK * 1e6:g} us, by a transient with Gear integration and a largest "
        f"time step of {STEP * 1e9:g} ns. The second is the steady state, a DC operating point whose inner nets "
        "and outputs start (.nodeset) from their voltages at the end of that transient, with every input at its "
        "parked level. The steady figure is what the cell draws once parked for an unbounded time, and it is "
        "the standby figure. Each state is also parked for "
        f"{LONG * 1e3:g} ms in a second transient with a largest time step of {LONG_STEP * 1e6:g} us. That run "
        f"gives the time after which the supply power stays within {SHARE:.0%} of the steady figure, and the "
        "time at which an output first leaves its level. Every figure is the power that the supply and the input "
        "sources deliver, so an input held high adds the gate leakage of its devices, as in the kit's Liberty.",
        "",
        f"A level holds at the steady state when it lies within {SHARE:.0%} of VDD of its rail. The table "
        "judges every output, and every storage net (the dynamic node dyn of the Domino and DOE cells, the "
        "DOE's feedback net fb, and n1, n2 and n3 of the TSPC cells) that was at a rail when the clock parked.",
        "",
        "2 Results",
        "---------",
        "",
        "Tables 1 and 2 give every state of every cell at each corner. A state is named by its pin levels, and "
        "the stored column tells whether the dynamic node was precharged, held high in evaluation or "
        "discharged, or which level the flip-flop holds. The output is lost at the first sample of the long "
        "park at which an output lies more than 10% of VDD from its level.",
        "",
        *state_tables,
        f"Table 3 compares the steady figure of every TSPC state with the mean standby power over the last "
        f"{LONG_MEAN * 1e3:g} ms of the {LONG * 1e3:g} ms park, and gives the time after which Q left its level "
        "where it did.",
        "",
        ".. table:: Table 3. TSPC steady figures against the long park",
        "",
        *table(["Cell", "Corner", "State", "Steady", f"{LONG * 1e3:g} ms park", "Ratio", "Q lost after"], checks),
        "",
        f"Over every state of the Domino, DOE and kit cells at both corners, the long park's figure lies at most "
        f"{gap * 100:.2g}% from the steady one ({farthest.cell}, {farthest.when}, {farthest.stored}, at "
        f"{farthest.corner}).",
        "",
        "Table 4 gives the least and greatest steady entry of each cell at each corner.",
        "",
        ".. table:: Table 4. Least and greatest standby entry",
        "",
        *table(["Cell", "Corner", "Least state", "Least", "Greatest state", "Greatest"], extreme_rows),
        "",
        "A floating TSPC node settles where the leakage into it balances the leakage out of it, and that "
        "balance moves with temperature, so the TSPC cells need not draw most at 125 C. Every state of every "
        f"cell was therefore also taken to its steady state on the {', '.join(SCAN_PROCESSES)} models at "
        f"{temps}, all at {SCAN_VDD:.2f} V, by the same 10 us park and DC operating point, without the long park. "
        "Table 5 gives the greatest steady entry of each cell on each process at each temperature.",
        "",
        f".. table:: Table 5. Greatest standby entry at {SCAN_VDD:.2f} V over process and temperature",
        "",
        *table(["Cell", "Process"] + [f"{temp:g} C" for temp in SCAN_TEMPS], scan_rows(scan)),
        "",
        "The greatest entry of each cell over the whole scan is " + "; ".join(worst) + ".",
        "",
        *report_text.run_section(run, HASH_TABLE, "extracted netlist", hashes),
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
    paths = {cell.name: extracted / f"{cell.name}.spice" for cell in CELLS}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise StudyError(f"no extracted netlist: {', '.join(missing)}; run make extract")
    hashes = {shown(path): sha256(path) for path in paths.values()}

    jobs = []
    for corners, long in ((CORNERS, True), (scan_corners(), False)):
        for corner in corners:
            for cell in CELLS:
                for index, state in enumerate(checked_states(cell)):
                    place = Path(folder) / corner.name.replace(" ", "_") / cell.name / f"state{index}"
                    jobs.append((cell.name, corner, index, str(paths[cell.name]), str(place), long))
    most = sum(RUNS if job[-1] else RUNS - 1 for job in jobs)
    print(f"{len(jobs)} states at {workers} at a time, {most} ngspice runs", flush=True)

    started = clock_time.monotonic()
    with ProcessPoolExecutor(max_workers=workers, initializer=start_worker) as pool:
        found = list(pool.map(read_job, jobs))
    seconds = clock_time.monotonic() - started

    named = {corner.name for corner in CORNERS}
    readings = [reading for reading in found if reading.corner in named]
    scan = [reading for reading in found if reading.corner not in named]
    runs = sum(reading.runs for reading in found)
    if runs != most:
        raise StudyError(f"{runs} ngspice runs, where the jobs make {most}")
    Path(doc).parent.mkdir(parents=True, exist_ok=True)
    Path(doc).write_text(report(readings, run_info(command, workers, runs, seconds), hashes, scan))
    for name, reading in scan_worst(scan).items():
        print(f"{name}: greatest over the scan {power_text(reading.steady)} ({reading.when}, {reading.stored}, "
              f"{reading.corner})")
    for (cell, corner), (least, greatest) in extremes(readings).items():
        print(f"{cell} at {corner}: least {power_text(least.steady)} ({least.when}, {least.stored}), "
              f"greatest {power_text(greatest.steady)} ({greatest.when}, {greatest.stored})")
    print(f"{runs} ngspice runs in {seconds:.0f} s; wrote {doc}")
    return readings


def main(argv=None):
    return report_text.command_line(argv, COMMAND, "leakage", study, EXTRACTED, DOC,
                                    (hold.HoldError, measure.MeasureError, spice.SpiceError, steady.SteadyError))


if __name__ == "__main__":
    sys.exit(main())
