# ==========================================================================
# hold.py   hold bench of the dynamic cells with the clock parked
# ==========================================================================

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import measure, spice

COMMAND   = "python -m erdiv.characterise.hold"

# bench: 50 ps from 10 to 90%, so 62.5 ps rail to rail
NOISE     = 0.25
PARK_AT   = 2e-9
RAMP      = 62.5e-12
LAG       = 100e-12
HOLD      = 20e-6
STEP      = 10e-12
HOLD_STEP = 2e-9
HELD      = 0.10
SETTLE    = 1e-9
WAVES     = "wave.txt"
DECK      = "hold"


class HoldError(Exception):
    pass


@dataclass(frozen=True)
class HoldCell:
    ports:   tuple
    clocks:  tuple
    inputs:  tuple
    outputs: dict
    settle:  float


# ==========================================================================
# Cells
# ==========================================================================

# Clocks rise in the order given, LAG apart. An output that changes state as
# the last clock parks (the DOE Y rises with CLKD) is judged from SETTLE after
# that edge, while the Domino X is judged from the middle of the clock edge, so
# that the edge's coupling onto X counts.
CELLS = {
    "erdiv_domino_and2_p5k1_1": HoldCell(
        ports=("A", "B", "CLK", "X", "VDD", "VSS"), clocks=("CLK",),
        inputs=("A", "B"), outputs={"X": "VSS"}, settle=0.0),
    "erdiv_doe_nand2_p5k1_1": HoldCell(
        ports=("A", "B", "CLK", "CLKD", "Y", "VDD", "VSS"), clocks=("CLK", "CLKD"),
        inputs=("A", "B"), outputs={"Y": "VDD"}, settle=SETTLE),
}


def cell_of(name):
    if name not in CELLS:
        raise HoldError(f"no hold bench for cell {name}; known: {', '.join(sorted(CELLS))}")
    return CELLS[name]


def probe(output, held):
    """Net of an output in the copy whose input `held` sits at the noise level."""
    return f"{output}_{held}".lower()


# ==========================================================================
# Timing
# ==========================================================================

def parked(cell):
    """Time at which the last clock reaches VDD."""
    return PARK_AT + LAG * (len(cell.clocks) - 1) + RAMP


def judged_from(cell):
    """Middle of the last clock edge, plus the cell's settling time."""
    return parked(cell) - RAMP / 2 + cell.settle


def stop(cell):
    return parked(cell) + HOLD


# ==========================================================================
# Netlist ports and instances
# ==========================================================================

def netlist_lines(path):
    """Lines of a netlist file with continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise HoldError(f"{path}: no netlist")
    lines = []
    for line in path.read_text(errors="replace").split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_ports(path, name):
    """Ports of one .subckt in a netlist file, in the file's own order."""
    lines = netlist_lines(path)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            if not ports:
                raise HoldError(f"{path}: .subckt {name} has no ports")
            return ports
    raise HoldError(f"{path}: no .subckt {name}")


def instance(label, name, ports, nets):
    """One instance line with its nets in the order of the netlist's own ports."""
    given = {port.upper(): net for port, net in nets.items()}
    found = {port.upper() for port in ports}
    missing = sorted(set(given) - found)
    if missing:
        raise HoldError(f"{name}: the netlist lacks port {', '.join(missing)}")
    unknown = [port for port in ports if port.upper() not in given]
    if unknown:
        raise HoldError(f"{name}: the bench has no net for port {', '.join(unknown)}")
    return f"X{label} {' '.join(given[port.upper()] for port in ports)} {name}"


# ==========================================================================
# Deck
# ==========================================================================

def clock_source(clock, index):
    start = PARK_AT + LAG * index
    return f"V{clock.lower():<5} {clock.lower():<5} 0 pwl(0 0 {start:g} 0 {start + RAMP:g} {{vdd}})"


def vectors(cell):
    return [f"v({clock.lower()})" for clock in cell.clocks] + \
           [f"v({probe(output, held)})" for held in cell.inputs for output in cell.outputs]


def deck(name, cell, netlist_path, header_lines, ports, probes=()):
    """Precharge, park every clock high, and hold each off input at the noise level.

    Gear integration is used because trapezoidal steps of up to 2 ns ring by
    about 20 mV on a settled output (seen on the DOE Y at ss).
    """
    lines = [
        f"* {name} hold, each off input at {NOISE:g} V for 20 us",
        *header_lines,
        f".include {netlist_path}",
        "Vdd   vdd   0 {vdd}",
        f"Vn    noise 0 {NOISE:g}",
    ]
    lines += [clock_source(clock, index) for index, clock in enumerate(cell.clocks)]
    for held in cell.inputs:
        nets = {port: "vdd" for port in cell.inputs}
        nets[held] = "noise"
        nets.update({clock: clock.lower() for clock in cell.clocks})
        nets.update({output: probe(output, held) for output in cell.outputs})
        nets.update({"VDD": "vdd", "VSS": "0"})
        extra = set(nets) - {port.upper() for port in cell.ports}
        if extra:
            raise HoldError(f"{name}: the hold table names {', '.join(sorted(extra))} outside the cell's ports")
        lines.append(instance(held.lower(), name, ports, nets))
    lines += [
        ".option method=gear",
        f".tran {STEP:g} {stop(cell):g} 0 {HOLD_STEP:g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "run",
        f"wrdata {WAVES} {' '.join(vectors(cell) + list(probes))}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ==========================================================================
# Verdict
# ==========================================================================

def verdict(time, outputs, rails, start, end, vdd):
    """Worst output from `start` on, its deviation, and whether it stays within HELD of VDD."""
    time = numpy.asarray(time)
    if time[-1] < end - 1e-15:
        raise measure.MeasureError(f"the run stops at {time[-1]:.4g} s, before the 20 us hold ends "
                                   f"at {end:.4g} s")
    name, deviation = measure.worst_deviation(time, outputs, rails, start)
    return name, deviation, deviation <= HELD * vdd


def figures(waves, cell, vdd):
    """holds, the worst deviation in volts, and the output and input it belongs to."""
    levels = {"VSS": 0.0, "VDD": vdd}
    outputs, rails, labels = {}, {}, {}
    for held in cell.inputs:
        for output, rail in cell.outputs.items():
            key = probe(output, held)
            outputs[key] = waves[f"v({key})"]
            rails[key] = levels[rail]
            labels[key] = (output, held)
    key, deviation, holds = verdict(waves["time"], outputs, rails, judged_from(cell), stop(cell), vdd)
    output, held = labels[key]
    return {"holds": holds, "worst": deviation, "output": output, "input": held}


def describe(name, cell, result):
    """The plain line that names the worst output and its held input."""
    others = [port for port in cell.inputs if port != result["input"]]
    rest = f", {' and '.join(others)} at VDD" if others else ""
    return (f"worst: {result['output']} of {name} moved {result['worst'] * 1e3:.2f} mV from "
            f"{cell.outputs[result['output']]} with {result['input']} held at {NOISE:g} V{rest}")


# ==========================================================================
# One run
# ==========================================================================

def header_vdd(path):
    """The supply of a header file, from its .param vdd line."""
    path = Path(path)
    if not path.is_file():
        raise HoldError(f"{path}: no header")
    found = re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", path.read_text(errors="replace"))
    if not found:
        raise HoldError(f"{path}: no .param vdd line")
    try:
        return float(found[-1])
    except ValueError:
        raise HoldError(f"{path}: vdd {found[-1]!r} is not a number") from None


def run(name, netlist_path, header_lines, vdd, folder):
    """Write and run the deck in `folder`, then judge its waves."""
    cell = cell_of(name)
    ports = subckt_ports(netlist_path, name)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # a wave file left by an earlier run must never stand in for this one
    (folder / WAVES).unlink(missing_ok=True)
    text = deck(name, cell, Path(netlist_path).resolve(), header_lines, ports)
    spice.run(folder, text, DECK)
    waves = spice.read_waves(folder / WAVES, vectors(cell))
    return figures(waves, cell, vdd)


def settings(args):
    """Netlist, header lines, VDD and folder from the options, else from signoff's variables."""
    netlist_path = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not netlist_path:
        raise HoldError("no netlist: give --netlist or run under signoff (SIGNOFF_NETLIST)")
    if not folder:
        raise HoldError("no run folder: give --folder or run under signoff (SIGNOFF_DIR)")
    if args.corner:
        table = spice.corners()
        if args.corner not in table:
            raise HoldError(f"no corner {args.corner} in the limits; known: {', '.join(sorted(table))}")
        corner = table[args.corner]
        return netlist_path, spice.header(corner).rstrip("\n").split("\n"), corner.vdd, folder
    header = args.header or os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise HoldError("no header: give --header or --corner, or run under signoff (SIGNOFF_HEADER)")
    vdd = header_vdd(header)
    told = os.environ.get("SIGNOFF_VDD") if not args.header else None
    if told is not None:
        try:
            agrees = abs(float(told) - vdd) < 1e-9
        except ValueError:
            raise HoldError(f"SIGNOFF_VDD {told!r} is not a number") from None
        if not agrees:
            raise HoldError(f"SIGNOFF_VDD {told} differs from the header's vdd {vdd:g}")
    return netlist_path, [f".include {Path(header).resolve()}"], vdd, folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("cell")
    parser.add_argument("--netlist")
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--header")
    choice.add_argument("--corner")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    try:
        cell = cell_of(args.cell)
        netlist_path, header_lines, vdd, folder = settings(args)
        result = run(args.cell, netlist_path, header_lines, vdd, folder)
    except (HoldError, spice.SpiceError, measure.MeasureError) as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1
    print(f"holds = {int(result['holds'])}")
    print(f"worst_mv = {result['worst'] * 1e3:.3f}")
    print(describe(args.cell, cell, result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
