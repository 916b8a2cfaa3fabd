# ==========================================================================
# sequential.py   setup, hold and pulse widths by bisection
# ==========================================================================

from dataclasses import dataclass

import numpy

from . import decks, measure, plan, spice
from .hold import subckt_ports

# search bounds and steps, in seconds
BOUNDS = {
    "setup": (-0.6e-9, 1.5e-9),     # data edge before the clock edge, 50% to 50%
    "hold":  (-0.6e-9, 1.5e-9),     # data edge after the clock edge
    "high":  (None, 1.0e-9),        # clock pulse, 50% to 50%, from no pulse at all
    "low":   (None, 1.0e-9),
}
STEPS       = 9                     # bisection steps after both bounds are tried
CHECK_LOAD  = 0.004e-12             # output load while a check runs
LEAD        = 0.5e-9                # after each lead edge
AFTER       = 1.0e-9                # judged this long after the last edge ends
MAX_STEP    = 20e-12                # largest time step of a trial
RAIL_SHARE  = 0.1                   # Q's level against its rail
NODE_SHARE  = 0.25                  # an inner node's, below the threshold of what it drives
PUSH_OUT    = 0.1                   # clock to Q at most 10% over the settled trial's


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    """One grid point of a check: the slews of the constrained and related edges."""
    constrained: float
    related:     float


def bounds(check, points):
    """Search bounds at each point; a pulse starts from minus its ramp, which is no pulse."""
    low, high = BOUNDS[check.kind]
    if low is None:
        low = [-decks.ramp(point.related * 1e-9) for point in points]
    return numpy.broadcast_to(numpy.asarray(low, dtype=float), (len(points),)), high


def grid(check):
    """Grid points of a check, rows by the constrained pin's slew (ns)."""
    if check.kind in ("setup", "hold"):
        return [Point(data, clock) for data in plan.DATA_SLEWS for clock in plan.CLOCK_SLEWS]
    if check.kind in ("high", "low"):
        return [Point(clock, clock) for clock in plan.CLOCK_SLEWS]
    raise CheckError(f"unknown check kind {check.kind!r}")


# ==========================================================================
# Timeline of one trial
# ==========================================================================

def _edge(points, time, low, high, slew):
    """A straight edge from low to high whose 50% crossing is at `time`."""
    length = decks.ramp(slew)
    points += [(time - length / 2, low), (time + length / 2, high)]


def _pulse(points, at, width, first, slew):
    """A pulse of `width` between its 50% crossings, with straight edges of `slew`.

    A pulse shorter than its ramp never reaches the far rail: its two edges
    meet at a peak of 0.5 + width / (2 ramp) of the swing, so a width of
    minus the ramp is no pulse at all.
    """
    length = decks.ramp(slew)
    far = 1 - first
    if width >= length:
        points += [(at - length / 2, first), (at + length / 2, far),
                   (at + width - length / 2, far), (at + width + length / 2, first)]
        return
    share = 0.5 + width / (2 * length)
    if share <= 0:
        return
    peak = first + (far - first) * share
    points += [(at - length / 2, first), (at + width / 2, peak), (at + width + length / 2, first)]


def _leads(cell_plan, check):
    """Start levels, lead edges and the level Q must reach, for one check.

    The lead stores the opposite of the level under test, so that a trial
    that works shows an output edge. The divider starts with Q low.
    """
    clock = cell_plan.clock
    data = next((pin for pin in cell_plan.inputs if pin != clock), None)
    level = 1 if check.edge == "rise" else 0
    if data is None:
        if check.kind not in ("high", "low"):
            raise CheckError(f"{cell_plan.cell}: a {check.kind} check needs a data pin")
        cycles = {("high", 1): 0, ("high", 0): 1, ("low", 1): 1, ("low", 0): 0}[(check.kind, level)]
        lead = [(clock, 1), (clock, 0)] * cycles
        if check.kind == "low":
            lead.append((clock, 1))
        return {clock: 0}, lead, level
    if check.kind == "setup":
        return {data: 1 - level, clock: 0}, [(clock, 1), (clock, 0)], level
    if check.kind == "hold":
        # the data edge of this sense comes after the clock, so the stored level is its start
        return {data: level, clock: 0}, [(clock, 1), (clock, 0), (data, 1 - level)], 1 - level
    if check.kind == "high":
        return {data: 1 - level, clock: 0}, [(clock, 1), (clock, 0), (data, level)], level
    if check.kind == "low":
        return {data: 1 - level, clock: 0}, [(clock, 1), (data, level)], level
    raise CheckError(f"unknown check kind {check.kind!r}")


def trial(cell_plan, check, point, offset, scale):
    """Input waves of one trial at one offset, the level Q must reach, and the 50%
    crossing of the rising clock edge that takes that level in."""
    clock = cell_plan.clock
    start, lead, target = _leads(cell_plan, check)
    quick = plan.QUICK * 1e-9
    related, constrained = point.related * 1e-9, point.constrained * 1e-9
    sources = {pin: [(0.0, level)] for pin, level in start.items()}
    levels = dict(start)

    # lead edges at the quick slew
    now = decks.SETTLE_START
    for pin, level in lead:
        sources[pin] += [(now, levels[pin]), (now + decks.ramp(quick), level)]
        levels[pin] = level
        now += decks.ramp(quick) + LEAD * scale

    # the edges under test, the clock edge at `at`
    low, high = BOUNDS[check.kind]
    reach = max(abs(low or 0.0), abs(high))
    windows = []
    if check.kind in ("setup", "hold"):
        data = check.pin
        at = now + reach + (decks.ramp(constrained) + decks.ramp(related)) / 2
        moved = at - offset if check.kind == "setup" else at + offset
        _edge(sources[data], moved, levels[data], 1 - levels[data], constrained)
        _edge(sources[clock], at, 0, 1, related)
        windows.append(decks.Window(plan.Event(data, 1 - levels[data]), moved - decks.ramp(constrained) / 2,
                                    moved + decks.ramp(constrained) / 2, constrained))
        last = max(moved + decks.ramp(constrained) / 2, at + decks.ramp(related) / 2)
        capture = at
    else:
        first = levels[clock]
        if (check.kind == "high") != (first == 0):
            raise CheckError(f"{cell_plan.cell}: a {check.kind} pulse from a clock at {first}")
        at = now + decks.ramp(related) / 2
        _pulse(sources[clock], at, offset, first, related)
        last = at + max(offset, 0.0) + decks.ramp(related) / 2
        capture = at if check.kind == "high" else at + offset
    windows.append(decks.Window(plan.Event(clock, 1), at - decks.ramp(related) / 2,
                                at + decks.ramp(related) / 2, related))
    end = last + (AFTER + decks.LOAD_OHMS * CHECK_LOAD) * scale
    for pin, points in sources.items():
        if any(later[0] < earlier[0] for earlier, later in zip(points, points[1:])):
            raise CheckError(f"{cell_plan.cell}: {pin} edges overlap in a {check.kind} trial")
    line = decks.Timeline({pin: tuple(points) for pin, points in sources.items()}, tuple(windows), end)
    return line, target, capture


# ==========================================================================
# Verdict and search
# ==========================================================================

def passes(waves, output, target, end, vdd):
    """Whether the output sits within 10% of VDD of the target rail at the end."""
    time = waves["time"]
    values = waves[f"v({decks.node(output)})"]
    if time[-1] < end * (1 - 1e-9):
        raise measure.MeasureError(f"the run stops at {time[-1]:.4g} s, before {end:.4g} s")
    level = float(numpy.interp(end, time, values))
    if not numpy.isfinite(level):
        raise measure.MeasureError(f"{output} is not finite at {end:.4g} s")
    return abs(level - target * vdd) <= RAIL_SHARE * vdd


def nodes_settled(waves, nodes, end, vdd):
    """Whether every inner storage node sits within 25% of VDD of one rail at the end.

    A node left nearer the middle turns on the device it drives, and Q then
    drifts over the next nanoseconds while the clock holds.
    """
    for net in nodes:
        name = decks.inner(net)
        if name not in waves:
            raise measure.MeasureError(f"no wave of inner net {net}")
        level = float(numpy.interp(end, waves["time"], waves[name]))
        if not numpy.isfinite(level):
            raise measure.MeasureError(f"inner net {net} is not finite at {end:.4g} s")
        if NODE_SHARE * vdd < level < (1 - NODE_SHARE) * vdd:
            return False
    return True


def capture_delay(waves, output, target, capture, vdd):
    """From the capturing clock edge to the output's last 50% crossing toward its target,
    or None where it never crosses after the edge."""
    time = waves["time"]
    values = waves[f"v({decks.node(output)})"]
    after = time >= capture
    high = values >= vdd / 2
    steps = numpy.nonzero((high[1:] != high[:-1]) & after[1:] & (high[1:] == bool(target)))[0]
    if steps.size == 0:
        return None
    index = int(steps[-1])
    t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
    return float(t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0)) - capture


def judge(level_ok, delay, reference):
    """A trial works when Q ends at its level with every storage node at a rail
    and, against the settled trial's delay, is pushed out by no more than PUSH_OUT."""
    if not level_ok or delay is None:
        return False
    return reference is None or delay <= reference * (1 + PUSH_OUT)


def bisect(count, low, high, verdicts, steps=STEPS):
    """The least passing value at each of `count` points.

    `verdicts` takes one value a point and gives one boolean a point. The
    low bound must fail and the high bound pass at every point, and the
    high bound runs first, so that it can serve as the settled reference;
    each step halves every interval, so the answer is within
    (high - low) / 2**steps.
    """
    def run(values):
        found = list(verdicts(list(values)))
        if len(found) != count:
            raise CheckError(f"{len(found)} verdicts for {count} trials")
        return found

    lows = numpy.array(numpy.broadcast_to(numpy.asarray(low, dtype=float), (count,)))
    highs = numpy.array(numpy.broadcast_to(numpy.asarray(high, dtype=float), (count,)))
    settled = run(highs)
    for index, (good, bad) in enumerate(zip(settled, run(lows))):
        if bad:
            raise CheckError(f"point {index}: passes at the low bound {lows[index]:.4g}")
        if not good:
            raise CheckError(f"point {index}: fails at the high bound {highs[index]:.4g}")
    for _ in range(steps):
        middle = (lows + highs) / 2
        for index, ok in enumerate(run(middle)):
            if ok:
                highs[index] = middle[index]
            else:
                lows[index] = middle[index]
    return highs


# ==========================================================================
# One check at one corner
# ==========================================================================

def search(cell_plan, check, corner, netlist_path, folder, scale):
    """The least working value of one check at every grid point, in seconds."""
    points = grid(check)
    ports = subckt_ports(netlist_path, cell_plan.cell)
    header = spice.header(corner).rstrip("\n").split("\n")
    low, high = bounds(check, points)
    steps = iter(range(STEPS + 2))

    references = []

    def verdicts(offsets):
        index = next(steps)
        trials = [trial(cell_plan, check, point, offset, scale) for point, offset in zip(points, offsets)]
        items = [(line, CHECK_LOAD, corner.vdd) for line, _, _ in trials]
        files = [f"wave{number}.txt" for number in range(len(items))]
        step_folder = folder / f"step{index:02d}"
        title = f"{cell_plan.cell} {check.kind} {check.pin} {check.edge} step {index} at {corner.name}"
        text = decks.deck(title, header, netlist_path, cell_plan.cell, ports, cell_plan.inputs,
                          cell_plan.output, items, files, initial=cell_plan.initial, step=MAX_STEP,
                          nodes=cell_plan.nodes)
        spice.run(step_folder, text, "deck")
        names = decks.columns(cell_plan.inputs, cell_plan.output, cell_plan.nodes)
        found = []
        for number, ((line, target, capture), name) in enumerate(zip(trials, files)):
            waves = spice.read_waves(step_folder / name, names)
            level_ok = passes(waves, cell_plan.output, target, line.end, corner.vdd) and \
                nodes_settled(waves, cell_plan.nodes, line.end, corner.vdd)
            delay = capture_delay(waves, cell_plan.output, target, capture, corner.vdd)
            if len(references) < len(trials):
                references.append(delay)
                found.append(judge(level_ok, delay, None))
            else:
                found.append(judge(level_ok, delay, references[number]))
        return found

    return bisect(len(points), low, high, verdicts, STEPS)


def table(check, values):
    """A check's values as its Liberty table: 4 x 4 for setup and hold, 4 for a pulse."""
    values = numpy.asarray(values, dtype=float)
    if check.kind in ("setup", "hold"):
        shape = (len(plan.DATA_SLEWS), len(plan.CLOCK_SLEWS))
    else:
        shape = (len(plan.CLOCK_SLEWS),)
    if values.size != int(numpy.prod(shape)):
        raise CheckError(f"{check.kind} {check.pin} {check.edge}: {values.size} values for a grid of {shape}")
    return values.reshape(shape)
