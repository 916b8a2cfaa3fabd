# ==========================================================================
# library.py   characterisation runs and the Liberty files they give
# ==========================================================================

import argparse
import multiprocessing
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import decks, liberty, measure, plan, sequential, spice, steady
from .hold import HoldError, subckt_ports

GENERATOR = "erdiv.characterise.library"

# a measured edge must start and end within this share of VDD of its rails
RAIL_SHARE = 0.1


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Job:
    kind:    str           # "arc", "toggle", "leak" or "check"
    cell:    str
    corner:  str
    name:    str
    netlist: str
    folder:  str


# ==========================================================================
# Timelines of each job
# ==========================================================================

def corner_scale(corner):
    if corner.process not in decks.CORNER_SCALE:
        raise CharacteriseError(f"no window scale for process {corner.process!r}")
    return decks.CORNER_SCALE[corner.process]


def arc_items(cell_plan, run, corner):
    """(Timeline, load, vdd) for every slew and load of the cell's index, slew first."""
    items = []
    for slew in cell_plan.slews:
        for load in cell_plan.loads:
            line = decks.timeline(run.start, run.lead, run.events, slew * 1e-9, load * 1e-12,
                                  plan.QUICK * 1e-9, corner_scale(corner))
            items.append((line, load * 1e-12, corner.vdd))
    return items


def toggle_items(cell_plan, corner):
    items = []
    for toggle in cell_plan.toggles:
        events = (plan.Event(toggle.pin, 1), plan.Event(toggle.pin, 0))
        line = decks.timeline(toggle.start, toggle.lead, events, plan.QUICK * 1e-9,
                              cell_plan.loads[0] * 1e-12, plan.QUICK * 1e-9, corner_scale(corner))
        items.append((line, cell_plan.loads[0] * 1e-12, corner.vdd))
    return items


def leak_items(cell_plan, corner):
    items = []
    for state in cell_plan.states:
        line = decks.timeline(state.start, state.lead, (), plan.QUICK * 1e-9, cell_plan.loads[0] * 1e-12,
                              plan.QUICK * 1e-9, corner_scale(corner), hold=cell_plan.parked)
        items.append((line, cell_plan.loads[0] * 1e-12, corner.vdd))
    return items


def items_of(job, cell_plan, corner):
    if job.kind == "arc":
        runs = {run.name: run for run in cell_plan.runs()}
        if job.name not in runs:
            raise CharacteriseError(f"{job.cell}: no run {job.name}")
        return arc_items(cell_plan, runs[job.name], corner)
    if job.kind == "toggle":
        return toggle_items(cell_plan, corner)
    if job.kind == "leak":
        return leak_items(cell_plan, corner)
    raise CharacteriseError(f"unknown job kind {job.kind!r}")


# ==========================================================================
# Measurements of one run
# ==========================================================================

def rail(level, vdd):
    return vdd if level else 0.0


def edge_figures(waves, window, output, vdd, load):
    """Delay, slew and supply energy of one measured edge."""
    event = window.event
    time = waves["time"]
    source, target = waves[f"v({decks.node(event.pin)})"], waves[f"v({decks.node(output)})"]
    before, after = (0, 1) if event.edge == "rise" else (1, 0)
    tolerance = RAIL_SHARE * vdd
    if not measure.settled(time, target, rail(before, vdd), window.start, tolerance):
        raise measure.MeasureError(f"{output} is not at its starting rail when {event.pin} moves at "
                                   f"{window.start:.4g} s")
    if not measure.settled(time, target, rail(after, vdd), window.end, tolerance):
        raise measure.MeasureError(f"{output} has not settled {event.edge} by {window.end:.4g} s "
                                   f"after {event.pin} moved")
    source_edge = "rise" if event.level else "fall"
    delay = measure.edge_delay(time, source, target, vdd, source_edge, event.edge, window.start)
    slew = measure.transition(time, target, vdd, event.edge, window.start)
    energy = vdd * measure.charge(time, waves["i(vvdd)"], window.start, window.end)
    if event.edge == "rise":
        energy -= load * vdd * vdd
    return {"delay": delay, "slew": slew, "energy": energy}


def quiet_figures(waves, window, pin, output, vdd):
    """Charge from the pin's source and energy from the supply over an edge that moves no output."""
    time = waves["time"]
    target = waves[f"v({decks.node(output)})"]
    level = float(numpy.interp(window.start, time, target))
    if not measure.settled(time, target, level, window.end, RAIL_SHARE * vdd):
        raise measure.MeasureError(f"{output} moves when {pin} toggles at {window.start:.4g} s")
    charge = measure.charge(time, waves[f"i(v{decks.node(pin)})"], window.start, window.end)
    energy = vdd * measure.charge(time, waves["i(vvdd)"], window.start, window.end)
    return {"capacitance": abs(charge) / vdd, "energy": energy}


def toggle_figures(waves, window, cell_plan, vdd):
    """A toggle's figures; the divider's clock moves Q at its rise, so that
    edge gives its capacitance only, and its energy goes to the clock arc."""
    pin = window.event.pin
    if cell_plan.flop and cell_plan.flop["next_state"] not in cell_plan.inputs and window.event.level == 1:
        time = waves["time"]
        charge = measure.charge(time, waves[f"i(v{decks.node(pin)})"], window.start, window.end)
        return {"capacitance": abs(charge) / vdd, "energy": 0.0}
    return quiet_figures(waves, window, pin, cell_plan.output, vdd)


def written_output(waves, state, output, vdd, parked_at):
    """A state that names the output level must have written it when the clock parks.

    A TSPC node floats with the clock parked and may lose the state later,
    and the steady figure is then that of the state the cell reaches.
    """
    levels = {part.lstrip("!"): 0 if part.startswith("!") else 1 for part in state.when.split("&")}
    if output not in levels:
        return
    level = float(numpy.interp(parked_at, waves["time"], waves[f"v({decks.node(output)})"]))
    if not steady.holds(level, levels[output], vdd, RAIL_SHARE):
        raise measure.MeasureError(f"state {state.when}: {output} is at {level:.3f} V when the clock parks, "
                                   f"so the state was not written")


def parked_levels(line, inputs, vdd):
    """DC level of every input at the end of a timeline."""
    return {decks.node(pin): line.sources[pin][-1][1] * vdd for pin in inputs}


def end_voltages(waves, vectors):
    return {vector: float(waves[vector][-1]) for vector in vectors}


def steady_figure(job, cell_plan, corner, index, line, waves, nets):
    """Standby power at the steady state, from the node voltages at the end of the park."""
    vdd = corner.vdd
    ports = subckt_ports(job.netlist, job.cell)
    bench = {pin: decks.node(pin) for pin in cell_plan.inputs}
    bench.update({cell_plan.output: decks.node(cell_plan.output), "VDD": "vdd", "VSS": "0"})
    vectors = [f"v({decks.node(cell_plan.output)})"] + [steady.inner_vector(net) for net in nets]
    header = spice.header(corner).rstrip("\n").split("\n")
    power, _ = steady.operating_point(Path(job.folder) / f"steady{index}", header, job.netlist, job.cell, ports,
                                      bench, parked_levels(line, cell_plan.inputs, vdd),
                                      end_voltages(waves, vectors), vdd,
                                      f"{job.cell} steady state {index} at {job.corner}")
    return power


# ==========================================================================
# One job, in a worker
# ==========================================================================

def work(job):
    """Write, run and measure one deck; every failure is raised with the job's name."""
    corner = spice.corners()[job.corner]
    cell_plan = plan.plan_of(job.cell)
    if job.kind == "check":
        checks = {check.name: check for check in cell_plan.checks}
        if job.name not in checks:
            raise CharacteriseError(f"{job.cell}: no check {job.name}")
        return list(sequential.search(cell_plan, checks[job.name], corner, job.netlist, Path(job.folder),
                                      corner_scale(corner)))
    items = items_of(job, cell_plan, corner)
    folder = Path(job.folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = [f"wave{index}.txt" for index in range(len(items))]
    for name in files:
        (folder / name).unlink(missing_ok=True)
    ports = subckt_ports(job.netlist, job.cell)
    title = f"{job.cell} {job.kind} {job.name} at {job.corner}"
    header = spice.header(corner).rstrip("\n").split("\n")
    hold_step = cell_plan.parked / 50 if job.kind == "leak" else None
    nets = steady.inner_nets(job.netlist, job.cell) if job.kind == "leak" else []
    text = decks.deck(title, header, job.netlist, job.cell, ports, cell_plan.inputs, cell_plan.output,
                      items, files, hold_step, cell_plan.initial, nodes=nets)
    spice.run(folder, text, "deck")
    names = decks.columns(cell_plan.inputs, cell_plan.output, nets)
    found = []
    for index, ((line, load, vdd), name) in enumerate(zip(items, files)):
        waves = spice.read_waves(folder / name, names)
        if waves["time"][-1] < line.end * (1 - 1e-9):
            raise measure.MeasureError(f"{folder / name}: the run stops at {waves['time'][-1]:.4g} s, "
                                       f"before {line.end:.4g} s")
        if job.kind == "arc":
            found.append([edge_figures(waves, window, cell_plan.output, vdd, load) for window in line.windows])
        elif job.kind == "toggle":
            found.append([toggle_figures(waves, window, cell_plan, vdd) for window in line.windows])
        else:
            state = cell_plan.states[index]
            written_output(waves, state, cell_plan.output, vdd, line.end - cell_plan.parked)
            found.append(steady_figure(job, cell_plan, corner, index, line, waves, nets))
    return found


def guarded(job):
    try:
        return job, work(job), None
    except (CharacteriseError, decks.DeckError, HoldError, liberty.LibertyError, measure.MeasureError,
            plan.PlanError, sequential.CheckError, spice.SpiceError, steady.SteadyError) as error:
        return job, None, f"{job.cell} {job.kind} {job.name} at {job.corner}: {error}"


# ==========================================================================
# Jobs of a library
# ==========================================================================

def jobs_of(cells, corners, extracted, build):
    jobs = []
    for corner in corners:
        for cell in cells:
            netlist = Path(extracted) / f"{cell}.spice"
            if not netlist.is_file():
                raise CharacteriseError(f"{netlist}: no extracted netlist; run signoff extract first")
            cell_plan = plan.plan_of(cell)
            folder = Path(build) / "characterise" / corner / cell
            jobs += [Job("arc", cell, corner, run.name, str(netlist), str(folder / run.name))
                     for run in cell_plan.runs()]
            jobs.append(Job("toggle", cell, corner, "toggle", str(netlist), str(folder / "toggle")))
            jobs.append(Job("leak", cell, corner, "leak", str(netlist), str(folder / "leak")))
            jobs += [Job("check", cell, corner, check.name, str(netlist), str(folder / check.name))
                     for check in cell_plan.checks]
    return jobs


def run_jobs(jobs, workers):
    """Every job's figures by job; every failed job is named in one error at the end."""
    results, failures = {}, []
    if workers == 1:
        outcomes = map(guarded, jobs)
    else:
        pool = multiprocessing.get_context("spawn").Pool(workers)
        outcomes = pool.imap_unordered(guarded, jobs)
    try:
        for job, found, error in outcomes:
            if error:
                failures.append(error)
            else:
                results[job] = found
    finally:
        if workers != 1:
            pool.terminate()
            pool.join()
    if failures:
        raise CharacteriseError("; ".join(sorted(failures)))
    return results


# ==========================================================================
# Tables
# ==========================================================================

def worst_state(states):
    """The side state whose delay is greatest; ties go to the first name."""
    if not states:
        raise CharacteriseError("no side state to choose from")
    for name, figures in states.items():
        if not all(numpy.isfinite(figures.get(key, numpy.nan)) for key in ("delay", "slew", "energy")):
            raise CharacteriseError(f"side state {name} has no finite delay, slew and energy")
    return min(sorted(states), key=lambda name: -states[name]["delay"])


def arc_tables(cell_plan, figures_of_run):
    """Delay, slew and energy tables of each arc and output edge, from the worst side state at each point."""
    shape = (len(cell_plan.slews), len(cell_plan.loads))
    tables = {}
    for arc in cell_plan.arcs:
        for edge in arc.edges:
            table = {key: numpy.zeros(shape) for key in ("delay", "slew", "energy")}
            chosen = numpy.empty(shape, dtype=object)

            # position of this edge among each run's measured edges; each run
            # of a split arc shows one edge, and the runs that show it count
            positions = {}
            for run in arc.runs:
                edges = [event for event in run.events if event.output]
                index = [position for position, event in enumerate(edges)
                         if event.pin == arc.related and event.edge == edge]
                if not index and arc.split:
                    continue
                if len(index) != 1:
                    raise CharacteriseError(f"{cell_plan.cell}: run {run.name} does not show "
                                            f"{arc.related} to {arc.output} {edge} once")
                positions[run.name] = index[0]
            if not positions:
                raise CharacteriseError(f"{cell_plan.cell}: no run shows {arc.related} to {arc.output} {edge}")

            for row in range(shape[0]):
                for column in range(shape[1]):
                    states = {name: figures_of_run[name][row * shape[1] + column][position]
                              for name, position in positions.items()}
                    name = worst_state(states)
                    chosen[row, column] = name
                    for key in table:
                        table[key][row, column] = states[name][key]
            tables[(arc.related, edge)] = {**table, "state": chosen}
    return tables


def pin_figures(cell_plan, toggles):
    """Capacitance of each input, rising and falling, and its quiet energy under each condition.

    A pin toggled under several conditions takes the mean of their capacitances.
    """
    found = {}
    for toggle, (rise, fall) in zip(cell_plan.toggles, toggles):
        entry = found.setdefault(toggle.pin, {"rise_capacitance": [], "fall_capacitance": [], "energy": {}})
        entry["rise_capacitance"].append(rise["capacitance"])
        entry["fall_capacitance"].append(fall["capacitance"])
        if toggle.when in entry["energy"]:
            raise CharacteriseError(f"{cell_plan.cell}: input {toggle.pin} toggled twice when {toggle.when or '1'}")
        entry["energy"][toggle.when] = {"rise": rise["energy"], "fall": fall["energy"]}
    missing = [pin for pin in cell_plan.inputs if pin not in found]
    if missing:
        raise CharacteriseError(f"{cell_plan.cell}: no toggle of input {', '.join(missing)}")
    for entry in found.values():
        for key in ("rise_capacitance", "fall_capacitance"):
            entry[key] = float(numpy.mean(entry[key]))
    return found


def leakage(cell_plan, watts):
    if len(watts) != len(cell_plan.states):
        raise CharacteriseError(f"{cell_plan.cell}: {len(watts)} leakage figures for {len(cell_plan.states)} states")
    return {state.when: value for state, value in zip(cell_plan.states, watts)}


def cell_figures(cell, corner, results):
    """Everything the Liberty writer needs of one cell at one corner."""
    cell_plan = plan.plan_of(cell)
    by_run, toggles, watts, checks = {}, None, None, {}
    for job, found in results.items():
        if job.cell != cell or job.corner != corner:
            continue
        if job.kind == "arc":
            by_run[job.name] = found
        elif job.kind == "check":
            checks[job.name] = found
        elif job.kind == "toggle":
            toggles = found
        else:
            watts = found
    missing = [run.name for run in cell_plan.runs() if run.name not in by_run]
    missing += [check.name for check in cell_plan.checks if check.name not in checks]
    if missing or toggles is None or watts is None:
        raise CharacteriseError(f"{cell} at {corner}: runs missing ({', '.join(missing) or 'toggle or leak'})")
    tables = {(check.kind, check.pin, check.edge): sequential.table(check, checks[check.name])
              for check in cell_plan.checks}
    return {"plan": cell_plan, "arcs": arc_tables(cell_plan, by_run), "pins": pin_figures(cell_plan, toggles),
            "leakage": leakage(cell_plan, watts), "checks": tables}


# ==========================================================================
# Command line
# ==========================================================================

def library_path(folder, corner):
    return Path(folder) / f"{liberty.library_name(corner)}.lib"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--build", default="build")
    parser.add_argument("--extracted", default=None)
    parser.add_argument("--corner", action="append")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)) or 1)
    args = parser.parse_args(argv)
    try:
        from ..circuits import registry
        cells = args.cells or sorted(registry())
        table = spice.corners()
        corners = args.corner or sorted(table)
        unknown = [name for name in corners if name not in table]
        if unknown:
            raise CharacteriseError(f"no corner {', '.join(unknown)} in the limits; known: {', '.join(sorted(table))}")
        if args.jobs < 1:
            raise CharacteriseError(f"-j must be 1 or more, got {args.jobs}")
        build = Path(args.build)
        extracted = Path(args.extracted) if args.extracted else build / "extracted"
        jobs = jobs_of(cells, corners, extracted, build)
        points = sum(plan.plan_of(cell).points() for cell in cells) * len(corners)
        start = time.time()
        results = run_jobs(jobs, args.jobs)
        seconds = time.time() - start
        for corner in corners:
            figures = [cell_figures(cell, corner, results) for cell in cells]
            path = library_path(build / "lib", table[corner])
            liberty.write(path, table[corner], figures, build / "lef")
            print(f"wrote {path}")
        for cell in cells:
            print(f"characterise: {cell} {plan.plan_of(cell).points()} delay points a corner")
        print(f"characterise: {len(jobs)} decks, {points} delay points, {len(corners)} corners, "
              f"{seconds:.1f} s wall on {args.jobs} workers")
    except (CharacteriseError, liberty.LibertyError, plan.PlanError, spice.SpiceError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
