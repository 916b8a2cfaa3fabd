# ==========================================================================
# steady.py   steady state of a parked cell by DC operating point
# ==========================================================================

import math
import re
from pathlib import Path

import numpy

from . import spice
from .hold import HoldError, instance, netlist_lines

# a reading is within this share of the steady figure once it has settled
SETTLE_SHARE = 0.1

OPTIONS      = ".option reltol=1e-4 abstol=1e-15 itl1=500"

# device and element lines of an extracted or schematic netlist: the nets
# that each one touches, by its first letter
NET_COUNTS   = {"c": 2, "r": 2, "d": 2, "m": 4, "v": 2, "i": 2}


class SteadyError(Exception):
    pass


# ==========================================================================
# Nets of a cell
# ==========================================================================

def subckt_body(path, cell):
    """Ports and body lines of one .subckt, continuation lines joined."""
    try:
        lines = netlist_lines(path)
    except HoldError as error:
        raise SteadyError(str(error)) from None
    body, ports = None, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) >= 2 and words[1].lower() == cell.lower():
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            body = []
        elif body is not None and words[0].lower() == ".ends":
            return ports, body
        elif body is not None:
            body.append(words)
    raise SteadyError(f"{path}: no complete .subckt {cell}")


def inner_nets(path, cell):
    """Every net of the cell that is not a port, in sorted order."""
    ports, body = subckt_body(path, cell)
    found = set()
    for words in body:
        letter = words[0][0].lower()
        if letter == "x":
            lowered = [word.lower() for word in words]
            if "params:" in lowered:
                words = words[:lowered.index("params:")]
            nets = [word for word in words[1:] if "=" not in word][:-1]
        elif letter in NET_COUNTS:
            nets = words[1:1 + NET_COUNTS[letter]]
        else:
            raise SteadyError(f"{path}: line {' '.join(words)!r} of {cell} is not a device this reader knows")
        found.update(nets)
    upper = {port.upper() for port in ports}
    return sorted(net for net in found if net.upper() not in upper and net != "0")


def inner_vector(net):
    return f"v(xdut.{net.lower()})"


# ==========================================================================
# DC operating point from a parked state
# ==========================================================================

def op_deck(title, header_lines, netlist, cell, ports, nets, levels, nodeset, vdd):
    """A deck whose operating point starts from the given node voltages.

    `nets` maps every port to a bench node, `levels` gives each driven
    node's DC voltage, and `nodeset` each free vector's starting voltage.
    The supply current and every free vector are printed.
    """
    lines = [f"* {title}", *header_lines, f".include {Path(netlist).resolve()}", f"vvdd vdd 0 {vdd:g}"]
    for node, volts in sorted(levels.items()):
        lines.append(f"v{node} {node} 0 {volts:g}")
    lines.append(instance("dut", cell, ports, nets))
    lines += [f".nodeset {vector}={volts:.9g}" for vector, volts in sorted(nodeset.items())]
    lines += [OPTIONS, ".control", "op"]
    lines += [f"print {vector}" for vector in supply_vectors(levels) + sorted(nodeset)]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_op(log, vectors):
    """The printed value of each vector; a missing or garbled one fails."""
    found = {}
    for vector in vectors:
        matches = re.findall(rf"^{re.escape(vector)}\s*=\s*(\S+)\s*$", log, re.M)
        if len(matches) != 1:
            raise SteadyError(f"the operating point printed {vector} {len(matches)} times, not once")
        try:
            value = float(matches[0])
        except ValueError:
            raise SteadyError(f"the operating point printed {vector} = {matches[0]!r}, not a number") from None
        if not math.isfinite(value):
            raise SteadyError(f"the operating point printed {vector} = {value}")
        found[vector] = value
    return found


def supply_vectors(levels):
    """Currents of the supply and of every driven input's source."""
    return ["i(vvdd)"] + [f"i(v{node})" for node in sorted(levels)]


def standby_power(currents, levels, vdd):
    """Power that the supply and the input sources deliver to the cell.

    An input held high feeds the gate leakage of its devices, and the kit's
    Liberty counts that power, so it is counted here too.
    """
    found = -currents["i(vvdd)"] * vdd
    for node, volts in levels.items():
        found -= currents[f"i(v{node})"] * volts
    return found


def operating_point(folder, header_lines, netlist, cell, ports, nets, levels, nodeset, vdd, title):
    """Standby power and the free vectors' voltages at the steady state."""
    text = op_deck(title, header_lines, netlist, cell, ports, nets, levels, nodeset, vdd)
    log = spice.run(folder, text, "steady")
    currents = supply_vectors(levels)
    values = read_op(log, currents + sorted(nodeset))
    power = standby_power({vector: values.pop(vector) for vector in currents}, levels, vdd)
    return power, values


# ==========================================================================
# Readings of a park
# ==========================================================================

def settle_time(time, power, steady, start, share=SETTLE_SHARE):
    """Time after `start` from which the power stays within `share` of the steady figure.

    None where the last sample is still outside.
    """
    time, power = numpy.asarray(time), numpy.asarray(power)
    if time.size < 2 or time.size != power.size:
        raise SteadyError("a settling time needs two or more samples of time and power")
    if not math.isfinite(steady) or steady <= 0:
        raise SteadyError(f"the steady figure must be positive, got {steady:.4g} W")
    if not numpy.all(numpy.isfinite(power)):
        raise SteadyError("a power sample that is not finite")
    inside = numpy.abs(power - steady) <= share * steady
    keep = time >= start
    if not numpy.any(keep):
        raise SteadyError(f"no sample after the park starts at {start:.4g} s")
    time, inside = time[keep], inside[keep]
    if not inside[-1]:
        return None
    outside = numpy.nonzero(~inside)[0]
    if outside.size == 0:
        return 0.0
    return float(time[outside[-1] + 1] - start)


def holds(volts, level, vdd, share=SETTLE_SHARE):
    """Whether a voltage lies within `share` of VDD of the rail of its logic level."""
    return abs(volts - (vdd if level else 0.0)) <= share * vdd


def least_and_greatest(entries):
    """The (name, figure) pairs of least and greatest figure; ties go to the first name."""
    entries = list(entries)
    if not entries:
        raise SteadyError("no entry to choose from")
    for name, figure in entries:
        if not math.isfinite(figure):
            raise SteadyError(f"entry {name} has no finite figure")
    ordered = sorted(entries, key=lambda entry: entry[0])
    least = min(ordered, key=lambda entry: entry[1])
    greatest = max(ordered, key=lambda entry: entry[1])
    return least, greatest
