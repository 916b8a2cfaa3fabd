# ==========================================================================
# divider.py   TSPC divide-by-2 beside the kit flip-flop
# ==========================================================================

import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import hold, liberty, measure, spice

COMMAND     = "python -m erdiv.characterise.divider"
KIT_CELL    = "sg13g2_dfrbp_1"
KIT_NETLIST = spice.ROOT / "build" / "extracted" / f"{KIT_CELL}.spice"
KIT_WRITER  = f"signoff extract signoff/erdiv.toml {KIT_CELL}"

# bench: one ideal clock and 5 fF on each Q
LOAD        = 5e-15
RAMP        = 31e-12        # clock 0 to 100%, or a quarter period if less
WARMUP      = 4             # input cycles before the judged ones
CYCLES      = 8             # output cycles judged
POINTS      = 50            # largest time step, per input period

# rates: ten listed, a factor of root 2 apart, so every gap takes five steps
LOWEST      = 0.5e9
LISTED      = 10
RATES       = tuple(LOWEST * 2 ** (k / 2) for k in range(LISTED))
STEPS       = 5
RESOLUTION  = 0.02

# energy and the clock slew limit
ENERGY_RATE = 1e9
BEYOND      = 1.3
SLEW_SHARE  = 0.6           # 20 to 80% of a straight ramp
SLEW_RAMPS  = 4             # period in ramps at a slow clock

# verdict
SWING       = 0.1           # output must pass 10% and 90% of VDD
SPREAD      = 0.25          # rising output edges 2T apart, within T/4 each way
CLOCK_SLACK = 0.01          # clock edges a period apart, within 1%


class DividerError(Exception):
    pass


@dataclass(frozen=True)
class Verdict:
    divides: bool
    reason:  str


@dataclass(frozen=True)
class Divider:
    label:   str
    name:    str
    netlist: Path
    ports:   tuple
    nets:    dict
    start:   tuple = ()


@dataclass
class Search:
    listed:   dict
    maximum:  float
    divides:  bool
    hole:     bool
    judged:   list = field(default_factory=list)


# ==========================================================================
# Waveform checks
# ==========================================================================

def checked(time, *signals):
    """Equal-length, finite arrays, with time never running backwards."""
    arrays = [numpy.asarray(values, dtype=float) for values in (time,) + signals]
    if any(array.ndim != 1 for array in arrays):
        raise DividerError("waveforms must be one-dimensional")
    lengths = {len(array) for array in arrays}
    if len(lengths) != 1:
        raise DividerError(f"waveforms of unequal length ({', '.join(str(len(array)) for array in arrays)} points)")
    if len(arrays[0]) < 2:
        raise DividerError("fewer than two time points")
    if not all(numpy.all(numpy.isfinite(array)) for array in arrays):
        raise DividerError("a waveform value that is not finite")
    if numpy.any(numpy.diff(arrays[0]) < 0):
        raise DividerError("time runs backwards")
    return arrays


def positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise DividerError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise DividerError(f"{name} must be a positive number, got {value!r}")
    return value


def crossings(time, values, level):
    """Every crossing of level as (time, +1 rising or -1 falling, sample before it)."""
    high = values >= level
    found = []
    for index in numpy.nonzero(high[1:] != high[:-1])[0]:
        t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
        at = float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
        found.append((at, 1 if high[index + 1] else -1, int(index)))
    return found


def rising_edges(time, clock, vdd):
    return [at for at, sense, _ in crossings(time, clock, 0.5 * vdd) if sense > 0]


def judged_edges(time, clock, vdd, period, cycles):
    """The last 2 * cycles + 1 rising clock edges, a period apart."""
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise DividerError(f"cycles must be a whole number of 1 or more, got {cycles!r}")
    edges = rising_edges(time, clock, vdd)
    needed = 2 * cycles + 1
    if len(edges) < needed:
        raise DividerError(f"the run holds {len(edges)} rising clock edges, and {cycles} output cycles "
                           f"need {needed}")
    edges = edges[-needed:]
    spacing = numpy.diff(edges)
    if numpy.any(numpy.abs(spacing - period) > CLOCK_SLACK * period):
        raise DividerError(f"rising clock edges {numpy.min(spacing):.4g} to {numpy.max(spacing):.4g} s apart, "
                           f"not the period of {period:.4g} s")
    return edges


# ==========================================================================
# Divide verdict
# ==========================================================================

def divides(time, clock, output, vdd, period, cycles):
    """Whether the output toggles once per input cycle, in full swings, over its last `cycles` cycles.

    Output edges are its 50% crossings. Each of the last 2 * cycles clock
    periods, from one rising clock edge to the next, must hold exactly one.
    Each such edge must start beyond 10% (or 90%) of VDD since the edge
    before it, and pass 90% (or 10%) before the edge after it. Rising output
    edges must be two periods apart, within a quarter period.
    """
    vdd = positive("vdd", vdd)
    period = positive("period", period)
    time, clock, output = checked(time, clock, output)
    edges = judged_edges(time, clock, vdd, period, cycles)
    found = crossings(time, output, 0.5 * vdd)

    # one output edge in each clock period
    judged = []
    for number, (start, stop) in enumerate(zip(edges[:-1], edges[1:]), 1):
        inside = [k for k, (at, _, _) in enumerate(found) if start <= at < stop]
        if len(inside) != 1:
            what = "no output edge" if not inside else f"{len(inside)} output edges"
            return Verdict(False, f"{what} in judged input cycle {number} ({start:.4g} to {stop:.4g} s)")
        judged.append(inside[0])

    # full swing on both sides of each edge
    low, high = SWING * vdd, (1 - SWING) * vdd
    for k in judged:
        at, sense, index = found[k]
        before = output[found[k - 1][2] + 1:index + 1] if k > 0 else output[:index + 1]
        after = output[index + 1:found[k + 1][2] + 1] if k + 1 < len(found) else output[index + 1:]
        start_ok = numpy.min(before) <= low if sense > 0 else numpy.max(before) >= high
        end_ok = numpy.max(after) >= high if sense > 0 else numpy.min(after) <= low
        if not (start_ok and end_ok):
            edge = "rising" if sense > 0 else "falling"
            return Verdict(False, f"the {edge} output edge at {at:.4g} s does not swing past "
                                  f"{SWING:.0%} and {1 - SWING:.0%} of VDD")

    # rising output edges two periods apart
    rises = [found[k][0] for k in judged if found[k][1] > 0]
    for first, second in zip(rises[:-1], rises[1:]):
        if abs(second - first - 2 * period) > SPREAD * period:
            return Verdict(False, f"rising output edges at {first:.4g} and {second:.4g} s are "
                                  f"{(second - first) / period:.3f} periods apart, not 2")
    return Verdict(True, f"{len(judged)} output edges in {len(judged)} input cycles, full swing")


# ==========================================================================
# Rate search
# ==========================================================================

def listed_maximum(answers):
    """From (rate, divides) pairs in any order: the highest rate with every lower one
    dividing, the first rate that fails, and whether a higher rate divides after a failure."""
    pairs = []
    for rate, answer in answers:
        if not isinstance(answer, bool):
            raise DividerError(f"the answer at {rate!r} is {answer!r}, not true or false")
        pairs.append((positive("rate", rate), answer))
    if not pairs:
        raise DividerError("no listed rate")
    pairs.sort()
    rates = [rate for rate, _ in pairs]
    if len(set(rates)) != len(rates):
        raise DividerError("a rate is listed twice")
    good, first_failure = None, None
    for rate, answer in pairs:
        if first_failure is None and answer:
            good = rate
        elif first_failure is None:
            first_failure = rate
    hole = first_failure is not None and any(answer for rate, answer in pairs if rate > first_failure)
    return good, first_failure, hole


def bisect(passing, failing, judge, steps, resolution=RESOLUTION):
    """Log-scale bisection between a passing and a failing rate, in either order.

    Stops once the two are within `resolution` of each other, and fails when
    `steps` judgements have not brought them there. Returns both ends and the
    rates judged.
    """
    passing, failing = positive("passing rate", passing), positive("failing rate", failing)
    if passing == failing:
        raise DividerError(f"the passing and failing rates are both {passing:.6g}")
    judged = []
    while max(passing, failing) / min(passing, failing) > 1 + resolution:
        if len(judged) == steps:
            raise DividerError(f"{steps} steps leave {passing:.6g} and {failing:.6g}, "
                               f"more than {resolution:.0%} apart")
        middle = math.sqrt(passing * failing)
        answer = judge(middle)
        if not isinstance(answer, bool):
            raise DividerError(f"the answer at {middle:.6g} is {answer!r}, not true or false")
        judged.append((middle, answer))
        if answer:
            passing = middle
        else:
            failing = middle
    return passing, failing, judged


def search(answers, judge, steps=STEPS):
    """Maximum rate: the listed answers, then bisection above the highest good listed rate."""
    listed = dict(answers)
    good, first_failure, hole = listed_maximum(answers)
    if first_failure is None:
        raise DividerError(f"it divides at every listed rate up to {max(listed) / 1e9:.4g} GHz, "
                           f"so the list must reach higher")
    if good is None:
        return Search(listed, 0.0, False, hole)
    maximum, _, judged = bisect(good, first_failure, judge, steps)
    return Search(listed, maximum, not hole, hole, judged)


def rate_ratio(maximum, kit_maximum):
    kit_maximum = positive("kit maximum rate", kit_maximum)
    if not math.isfinite(maximum) or maximum < 0:
        raise DividerError(f"maximum rate {maximum!r} is not a rate")
    return maximum / kit_maximum


# ==========================================================================
# Clock slew limit from the Liberty
# ==========================================================================

TIME_UNITS = {"1ns": 1e-9, "100ps": 1e-10, "10ps": 1e-11, "1ps": 1e-12}


def max_transition(path, cell, pin="CLK"):
    """The max_transition of one pin in a Liberty file, in seconds."""
    library = liberty.read(path)
    unit = str(library["time_unit"] or "").strip('"')
    if unit not in TIME_UNITS:
        raise DividerError(f"{path}: time_unit {unit or 'missing'}, not one of {', '.join(TIME_UNITS)}")
    for edge in ("rise", "fall"):
        for name, expected in ((f"slew_lower_threshold_pct_{edge}", 20.0), (f"slew_upper_threshold_pct_{edge}", 80.0)):
            stated = library[name]
            if stated is not None and not same_number(stated, expected):
                raise DividerError(f"{path}: {name} is {stated}, and the bench's slews run from 20 to 80%")
    cells = library.get_groups("cell", cell)
    if len(cells) != 1:
        raise DividerError(f"{path}: {len(cells)} cells named {cell}")
    pins = cells[0].get_groups("pin", pin)
    if len(pins) != 1:
        raise DividerError(f"{path}: {cell} has {len(pins)} pins named {pin}")
    value = pins[0]["max_transition"]
    if value is None:
        raise DividerError(f"{path}: pin {pin} of {cell} states no max_transition")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise DividerError(f"{path}: max_transition {value!r} of {cell} pin {pin} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise DividerError(f"{path}: max_transition {value!r} of {cell} pin {pin} is not a positive time")
    return value * TIME_UNITS[unit]


def same_number(stated, expected):
    try:
        return math.isclose(float(stated), expected)
    except (TypeError, ValueError):
        return False


def corner_liberty(corner):
    return spice.ROOT / "lib" / f"{liberty.library_name(corner)}.lib"


# ==========================================================================
# Dividers and decks
# ==========================================================================

def tspc(name, netlist, vdd):
    """The cell with its state net n3 started high, as signoff's start key has it."""
    ports = tuple(hold.subckt_ports(netlist, name))
    nets = {"CLK": "clk", "Q": "q_tspc", "VDD": "vdd_tspc", "VSS": "0"}
    return Divider("tspc", name, Path(netlist), ports, nets, (f".ic v(xtspc.n3)={vdd:g}",))


def kit(netlist=KIT_NETLIST):
    """sg13g2_dfrbp_1 with Q_N fed to D and RESET_B held at VDD."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise DividerError(f"{netlist}: no netlist of {KIT_CELL} (write it with `{KIT_WRITER}`)")
    ports = tuple(hold.subckt_ports(netlist, KIT_CELL))
    nets = {"Q": "q_kit", "Q_N": "qn_kit", "CLK": "clk", "D": "qn_kit", "RESET_B": "vdd_kit",
            "VDD": "vdd_kit", "VSS": "0"}
    return Divider("kit", KIT_CELL, netlist, ports, nets)


def clock_ramp(rate):
    return min(RAMP, 0.25 / rate)


def output(divider):
    return f"v(q_{divider.label})"


def supply(divider):
    return f"i(vdd_{divider.label})"


def vectors(members):
    return ["v(clk)"] + [name for divider in members for name in (output(divider), supply(divider))]


def stop_time(period):
    return (WARMUP + 2 * CYCLES + 1) * period


def deck(members, rate, ramp, header_lines, waves):
    """Every divider on one ideal clock, each with its own supply and 5 fF on Q."""
    period = 1.0 / rate
    if not 0 < ramp <= period / 4:
        raise DividerError(f"a clock ramp of {ramp:.4g} s does not fit a quarter of {period:.4g} s")
    names = " and ".join(divider.name for divider in members)
    lines = [
        f"* {names} dividing {rate / 1e9:.4f} GHz",
        *header_lines,
    ]
    lines += [f".include {divider.netlist.resolve()}" for divider in members]
    lines.append(f"Vclk clk 0 pulse(0 {{vdd}} {period / 2:.6g} {ramp:.6g} {ramp:.6g} "
                 f"{period / 2 - ramp:.6g} {period:.6g})")
    for divider in members:
        lines += [
            f"Vdd_{divider.label} vdd_{divider.label} 0 {{vdd}}",
            hold.instance(divider.label, divider.name, divider.ports, divider.nets),
            f"Cload_{divider.label} q_{divider.label} 0 {LOAD:g}",
            *divider.start,
        ]
    lines += [
        f".tran {period / POINTS / 4:.6g} {stop_time(period):.6g} 0 {period / POINTS:.6g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "run",
        f"wrdata {waves} {' '.join(vectors(members))}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ==========================================================================
# Energy
# ==========================================================================

def energy(time, clock, current, vdd, period, cycles=CYCLES):
    """Supply charge times VDD over the judged whole output cycles, per input cycle.

    The 5 fF load is charged from the cell's own supply, so its CV2 (half of
    it per input cycle) is in the figure. The clock's charge comes from the
    ideal source and is not.
    """
    time, clock, current = checked(time, clock, current)
    edges = judged_edges(time, clock, positive("vdd", vdd), positive("period", period), cycles)
    return measure.charge(time, current, edges[0], edges[-1]) * vdd / (2 * cycles)


# ==========================================================================
# Bench
# ==========================================================================

class Bench:
    """ngspice runs of one corner, counted, in one folder."""

    def __init__(self, folder, header_lines, vdd):
        self.folder = Path(folder)
        self.header_lines = list(header_lines)
        self.vdd = vdd
        self.runs = 0

    def simulate(self, members, rate, ramp, tag):
        name = f"{tag}_{rate / 1e6:.0f}MHz"
        waves = f"{name}.txt"
        self.folder.mkdir(parents=True, exist_ok=True)

        # a wave file left by an earlier run must never stand in for this one
        (self.folder / waves).unlink(missing_ok=True)
        self.runs += 1
        spice.run(self.folder, deck(members, rate, ramp, self.header_lines, waves), name)
        return spice.read_waves(self.folder / waves, vectors(members))

    def judge(self, divider, waves, rate, note=""):
        verdict = divides(waves["time"], waves["v(clk)"], waves[output(divider)], self.vdd, 1.0 / rate, CYCLES)
        print(f"{divider.name} at {rate / 1e9:.4f} GHz{note}: "
              f"{'divides' if verdict.divides else 'fails'}, {verdict.reason}", flush=True)
        return verdict.divides

    def listed(self, members):
        """Every listed rate with all dividers in one deck; the waves at the energy rate are kept."""
        answers = {divider.label: [] for divider in members}
        kept = None
        for rate in RATES:
            waves = self.simulate(members, rate, clock_ramp(rate), "listed")
            for divider in members:
                answers[divider.label].append((rate, self.judge(divider, waves, rate)))
            if math.isclose(rate, ENERGY_RATE):
                kept = waves
        return answers, kept

    def bisected(self, divider, answers):
        def judge(rate):
            return self.judge(divider, self.simulate([divider], rate, clock_ramp(rate), divider.label), rate)
        return search(answers, judge)

    def slow_clock(self, divider, slew, tag):
        """One run with the clock's 20 to 80% time at `slew` and a period of four ramps."""
        ramp = slew / SLEW_SHARE
        rate = 1.0 / (SLEW_RAMPS * ramp)
        waves = self.simulate([divider], rate, ramp, tag)
        return self.judge(divider, waves, rate, f", clock slew {slew * 1e9:.4g} ns (20 to 80%)")


def measure_corner(bench, divider, kit_divider, slew_limit):
    """Every figure of one corner."""
    answers, kept = bench.listed([divider, kit_divider])
    found = bench.bisected(divider, answers[divider.label])
    kit_found = bench.bisected(kit_divider, answers[kit_divider.label])
    if kit_found.maximum <= 0:
        raise DividerError(f"{KIT_CELL} fails at the lowest listed rate, {RATES[0] / 1e9:g} GHz, "
                           f"so the bench has no reference")
    figures = {
        "divides":          int(found.divides),
        "rate_ratio":       rate_ratio(found.maximum, kit_found.maximum),
        "max_rate_ghz":     found.maximum / 1e9,
        "kit_max_rate_ghz": kit_found.maximum / 1e9,
        "kit_divides":      int(kit_found.divides),
    }

    # energy at a rate below both maxima, both dividers dividing
    if kept is None:
        raise DividerError(f"the energy rate {ENERGY_RATE / 1e9:g} GHz is not a listed rate")
    for search_result, name in ((found, divider.name), (kit_found, KIT_CELL)):
        if not search_result.listed.get(ENERGY_RATE, False) or search_result.maximum <= ENERGY_RATE:
            raise DividerError(f"{name} does not divide past {ENERGY_RATE / 1e9:g} GHz, so its energy "
                               f"there is not measured")
    period = 1.0 / ENERGY_RATE
    for key, member in (("energy_fj", divider), ("kit_energy_fj", kit_divider)):
        figures[key] = energy(kept["time"], kept["v(clk)"], kept[supply(member)], bench.vdd, period) * 1e15

    # the stated clock slew limit, and 30% past it
    figures["max_transition_ns"] = slew_limit * 1e9
    figures["max_transition_divides"] = int(bench.slow_clock(divider, slew_limit, "slew_limit"))
    figures["beyond_max_transition_divides"] = int(bench.slow_clock(divider, BEYOND * slew_limit, "slew_beyond"))
    figures["runs"] = bench.runs
    return figures


# ==========================================================================
# Command line
# ==========================================================================

FORMATS = {
    "divides": "{:d}", "rate_ratio": "{:.4f}", "max_rate_ghz": "{:.4f}", "kit_max_rate_ghz": "{:.4f}",
    "kit_divides": "{:d}", "energy_fj": "{:.3f}", "kit_energy_fj": "{:.3f}", "max_transition_ns": "{:.4f}",
    "max_transition_divides": "{:d}", "beyond_max_transition_divides": "{:d}", "runs": "{:d}",
}


def liberty_path(args):
    """The --liberty file, else the committed Liberty of the corner."""
    if args.liberty:
        return Path(args.liberty)
    name = args.corner or os.environ.get("SIGNOFF_CORNER")
    if not name:
        raise DividerError("no Liberty: give --liberty or --corner, or run under signoff (SIGNOFF_CORNER)")
    table = spice.corners()
    if name not in table:
        raise DividerError(f"no corner {name} in the limits; known: {', '.join(sorted(table))}")
    return corner_liberty(table[name])


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("cell")
    parser.add_argument("--netlist")
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--header")
    choice.add_argument("--corner")
    parser.add_argument("--folder")
    parser.add_argument("--liberty")
    parser.add_argument("--kit-netlist", default=str(KIT_NETLIST))
    args = parser.parse_args(argv)
    try:
        slew_limit = max_transition(liberty_path(args), args.cell)
        netlist_path, header_lines, vdd, folder = hold.settings(args)
        divider = tspc(args.cell, netlist_path, vdd)
        kit_divider = kit(args.kit_netlist)
        bench = Bench(folder, header_lines, vdd)
        figures = measure_corner(bench, divider, kit_divider, slew_limit)
    except (DividerError, hold.HoldError, spice.SpiceError, measure.MeasureError,
            liberty.LibertyError) as error:
        print(f"divider: {error}", file=sys.stderr)
        return 1
    for name, form in FORMATS.items():
        print(f"{name} = {form.format(figures[name])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
