# ==========================================================================
# decks.py   timelines and ngspice decks of the characteriser
# ==========================================================================

from dataclasses import dataclass
from pathlib import Path

from .hold import instance

# timeline, in seconds
SETTLE_START = 0.2e-9      # before the first edge
LEAD_WINDOW  = 1.0e-9      # after each edge at the quick slew
BASE_WINDOW  = 0.4e-9      # after a measured edge, plus the load's share
LOAD_OHMS    = 40e3        # window per farad of load
HOLD_WINDOW  = 10e-6       # leakage: clock parked, inputs steady
END_MARGIN   = 1e-12       # runs go this far past their last window
STEP_CAP     = 20e-12      # largest time step while edges are measured

# slower corners get longer windows
CORNER_SCALE = {"tt": 1.0, "ff": 1.0, "ss": 1.5, "sf": 1.25, "fs": 1.25}

# the slew index is 20 to 80%, so a straight ramp lasts slew / 0.6
SLEW_SHARE   = 0.6

OPTIONS      = ".option method=gear reltol=1e-4 chgtol=1e-16 trtol=1"


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class Window:
    event:  object
    start:  float
    end:    float
    slew:   float


@dataclass(frozen=True)
class Timeline:
    sources: dict          # pin -> ((time, level), ...)
    windows: tuple         # Window for each edge after the lead
    end:     float


def ramp(slew):
    """Length of a straight input ramp with the given 20 to 80% slew."""
    if slew <= 0:
        raise DeckError(f"slew must be positive, got {slew!r}")
    return slew / SLEW_SHARE


def window(slew, load, scale):
    """Time left after a measured edge starts: its ramp and the output's settling."""
    return ramp(slew) + (BASE_WINDOW + LOAD_OHMS * load) * scale


def timeline(start, lead, events, slew, load, quick, scale, hold=0.0):
    """Input waves of one run: lead edges at the quick slew, then the measured edges."""
    levels = dict(start)
    sources = {pin: [(0.0, level)] for pin, level in levels.items()}
    windows = []
    now = SETTLE_START

    def edge(event, edge_slew, length):
        if event.pin not in levels:
            raise DeckError(f"edge on {event.pin}, which has no start level")
        if levels[event.pin] == event.level:
            raise DeckError(f"edge on {event.pin} to {event.level}, where it already is")
        rise = ramp(edge_slew)
        sources[event.pin] += [(now, levels[event.pin]), (now + rise, event.level)]
        levels[event.pin] = event.level
        return Window(event, now, now + length, edge_slew)

    for event in lead:
        windows.append(edge(event, quick, ramp(quick) + LEAD_WINDOW * scale))
        now = windows[-1].end
    measured = []
    for event in events:
        measured.append(edge(event, slew, window(slew, load, scale)))
        now = measured[-1].end
    end = now + hold
    return Timeline({pin: tuple(points) for pin, points in sources.items()}, tuple(measured), end)


# ==========================================================================
# Deck text
# ==========================================================================

def node(pin):
    return pin.lower()


def pwl(points, vdd):
    return " ".join(f"{time:.6g} {level * vdd:.6g}" for time, level in points)


def step_limit(item):
    """Largest time step: a tenth of the fastest input edge, and never over STEP_CAP.

    Crossings are read by straight lines between samples. ngspice's truncation
    error control (trtol=1 in OPTIONS, against 7 by default) adds the samples
    that an output edge needs, where a fixed small step would slow every run.
    """
    if item.windows:
        edge = min(ramp(win.slew) for win in item.windows)
        return max(0.2e-12, min(edge / 10, STEP_CAP))
    return STEP_CAP


def deck(title, header_lines, netlist_path, cell, ports, inputs, output, items, files, hold_step=None,
         initial=(), step=None, nodes=()):
    """One ngspice session that runs every item in turn and writes each one's waves.

    `items` are (Timeline, load, vdd) triples; each writes its inputs, its
    output and the supply and input currents to its own file. `initial`
    holds (inner net, level) pairs that every run starts from, `step`
    replaces the largest time step of every run, and `nodes` names inner
    nets whose voltages the wave files hold too.
    """
    if len(items) != len(files):
        raise DeckError("one wave file is needed for each run")
    if not items:
        raise DeckError("a deck needs at least one run")
    nets = {pin: node(pin) for pin in inputs}
    nets.update({output: node(output), "VDD": "vdd", "VSS": "0"})
    lines = [
        f"* {title}",
        *header_lines,
        f".include {Path(netlist_path).resolve()}",
        "vvdd vdd 0 {vdd}",
    ]
    lines += [f"v{node(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in inputs]
    lines += [instance("dut", cell, ports, nets), f"cload {node(output)} 0 1f", OPTIONS]
    lines += [f".ic v(xdut.{net})={level * items[0][2]:g}" for net, level in initial]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    probes = " ".join(columns(inputs, output, nodes))
    for (line, load, volts), name in zip(items, files):
        missing = [pin for pin in inputs if pin not in line.sources]
        if missing:
            raise DeckError(f"{cell}: no wave for input {', '.join(missing)}")
        lines += [f"alter @v{node(pin)}[pwl] = [ {pwl(line.sources[pin], volts)} ]" for pin in inputs]
        lines.append(f"alter cload = {load:.6g}")
        limit = step or step_limit(line)
        if hold_step and not line.windows:
            limit = hold_step
        lines += [f"tran {limit / 10:.6g} {line.end + END_MARGIN:.12g} 0 {limit:.6g}",
                  f"wrdata {name} {probes}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def columns(inputs, output, nodes=()):
    """Vector names that each wave file holds."""
    return [f"v({node(pin)})" for pin in inputs] + [f"v({node(output)})", "i(vvdd)"] + \
           [f"i(v{node(pin)})" for pin in inputs] + [inner(net) for net in nodes]


def inner(net):
    """The vector of an inner net of the cell under test."""
    return f"v(xdut.{net})"
