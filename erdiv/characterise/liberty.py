# ==========================================================================
# liberty.py   Liberty text of the characterised cells
# ==========================================================================

import re
from pathlib import Path

import numpy
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from .plan import CLOCK_SLEWS, DATA_SLEWS

GENERATOR = "erdiv.characterise.library"

# the kit's units and thresholds
TIME_SCALE     = 1e9       # ns
CAP_SCALE      = 1e12      # pF
ENERGY_SCALE   = 1e12      # pJ, that is pF times V squared
LEAKAGE_SCALE  = 1e12      # pW

CORNER_NAMES = {"tt": "tt_{volts}V_{temp}C", "ss": "ss_{volts}V_{temp}C"}


class LibertyError(Exception):
    pass


# ==========================================================================
# Names and numbers
# ==========================================================================

def library_name(corner):
    """erdiv_tt_1p20V_25C and the like, from a corner of the limits."""
    if isinstance(corner, str):
        raise LibertyError(f"library_name needs a corner with vdd and temp, got {corner!r}")
    volts = f"{corner.vdd:.2f}".replace(".", "p")
    temp = f"{corner.temp:g}".replace("-", "m")
    return f"erdiv_{corner.name}_{volts}V_{temp}C"


def number(value):
    value = float(value)
    if not numpy.isfinite(value):
        raise LibertyError(f"a figure that is not finite: {value!r}")
    return f"{value:.6g}"


def quoted(text):
    return EscapedString(text)


def row_text(values):
    return ", ".join(number(value) for value in values)


def table(group_name, template, index_1, index_2, values):
    values = numpy.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise LibertyError(f"{group_name}: table of {values.shape} for an index of "
                           f"{len(index_1)} x {len(index_2)}")
    return Group(group_name, [template], attributes=[
        Attribute("index_1", [quoted(row_text(index_1))]),
        Attribute("index_2", [quoted(row_text(index_2))]),
        Attribute("values", [quoted(row_text(row)) for row in values]),
    ])


def scalar(group_name, value):
    return Group(group_name, ["scalar"], attributes=[Attribute("values", [quoted(number(value))])])


# ==========================================================================
# Cells
# ==========================================================================

def lef_area(path, cell):
    """Width times height of a macro's SIZE in a LEF file, in um2."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no LEF abstract for {cell}")
    text = path.read_text(errors="replace")
    macro = re.search(rf"(?ms)^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text)
    if not macro:
        raise LibertyError(f"{path}: no MACRO {cell}")
    size = re.search(r"SIZE\s+([-+0-9.eE]+)\s+BY\s+([-+0-9.eE]+)\s*;", macro.group(1))
    if not size:
        raise LibertyError(f"{path}: MACRO {cell} has no SIZE")
    return float(size.group(1)) * float(size.group(2))


def templates(figures):
    cell_plan = figures["plan"]
    name = cell_plan.cell
    slews, loads = [number(value) for value in cell_plan.slews], [number(value) for value in cell_plan.loads]
    delay = Group("lu_table_template", [f"{name}_delay"], attributes=[
        Attribute("variable_1", "input_net_transition"),
        Attribute("variable_2", "total_output_net_capacitance"),
        Attribute("index_1", [quoted(", ".join(slews))]),
        Attribute("index_2", [quoted(", ".join(loads))]),
    ])
    energy = Group("power_lut_template", [f"{name}_energy"], attributes=[
        Attribute("variable_1", "input_transition_time"),
        Attribute("variable_2", "total_output_net_capacitance"),
        Attribute("index_1", [quoted(", ".join(slews))]),
        Attribute("index_2", [quoted(", ".join(loads))]),
    ])
    found = [delay, energy]
    kinds = {check.kind for check in cell_plan.checks}
    if kinds & {"setup", "hold"}:
        found.append(Group("lu_table_template", [f"{name}_constraint"], attributes=[
            Attribute("variable_1", "constrained_pin_transition"),
            Attribute("variable_2", "related_pin_transition"),
            Attribute("index_1", [quoted(row_text(DATA_SLEWS))]),
            Attribute("index_2", [quoted(row_text(CLOCK_SLEWS))]),
        ]))
    if kinds & {"high", "low"}:
        found.append(Group("lu_table_template", [f"{name}_pulse"], attributes=[
            Attribute("variable_1", "constrained_pin_transition"),
            Attribute("index_1", [quoted(row_text(CLOCK_SLEWS))]),
        ]))
    return found


def constraint(group_name, template, values):
    """A setup, hold or pulse width table in ns on the constraint grid."""
    values = numpy.asarray(values, dtype=float) * TIME_SCALE
    if values.ndim == 2:
        return table(group_name, template, DATA_SLEWS, CLOCK_SLEWS, values)
    if values.shape != (len(CLOCK_SLEWS),):
        raise LibertyError(f"{group_name}: a pulse width table of {values.shape} for {len(CLOCK_SLEWS)} slews")
    return Group(group_name, [template], attributes=[
        Attribute("index_1", [quoted(row_text(CLOCK_SLEWS))]),
        Attribute("values", [quoted(row_text(values))]),
    ])


def check_timings(cell_plan, pin, checks):
    """Setup and hold of a data pin, or the pulse widths of the clock, as timing groups.

    A pulse width holds for either stored level, so each is the greater of the two.
    """
    name, groups = cell_plan.cell, []
    for kind, timing_type in (("setup", "setup_rising"), ("hold", "hold_rising")):
        if (kind, pin, "rise") not in checks:
            continue
        groups.append(Group("timing", [], attributes=[
            Attribute("related_pin", quoted(cell_plan.clock)),
            Attribute("timing_type", timing_type),
        ], groups=[constraint("rise_constraint", f"{name}_constraint", checks[(kind, pin, "rise")]),
                   constraint("fall_constraint", f"{name}_constraint", checks[(kind, pin, "fall")])]))
    if ("high", pin, "rise") in checks:
        high = numpy.maximum(checks[("high", pin, "rise")], checks[("high", pin, "fall")])
        low = numpy.maximum(checks[("low", pin, "rise")], checks[("low", pin, "fall")])
        groups.append(Group("timing", [], attributes=[
            Attribute("related_pin", quoted(pin)),
            Attribute("timing_type", "min_pulse_width"),
        ], groups=[constraint("rise_constraint", f"{name}_pulse", high),
                   constraint("fall_constraint", f"{name}_pulse", low)]))
    return groups


def input_pin(cell_plan, pin, figures, checks=None):
    rise, fall = figures["rise_capacitance"] * CAP_SCALE, figures["fall_capacitance"] * CAP_SCALE
    attributes = [Attribute("clock", "true")] if cell_plan.flop and pin == cell_plan.clock else []
    group = Group("pin", [pin], attributes=attributes + [
        Attribute("direction", "input"),
        Attribute("capacitance", number((rise + fall) / 2)),
        Attribute("rise_capacitance", number(rise)),
        Attribute("fall_capacitance", number(fall)),
        Attribute("max_transition", number(cell_plan.limits.get(pin, max(cell_plan.slews)))),
    ], groups=check_timings(cell_plan, pin, checks or {}))
    for when, energy in figures["energy"].items():
        power = Group("internal_power", [], groups=[
            scalar("rise_power", energy["rise"] * ENERGY_SCALE),
            scalar("fall_power", energy["fall"] * ENERGY_SCALE),
        ])
        if when:
            power.attributes.append(Attribute("when", quoted(when)))
        group.groups.append(power)
    return group


def capacitance_limit(loads, slews, limit):
    """Largest load at which no transition table exceeds `limit`.

    `slews` holds the output transition tables (rows by input slew, columns by
    load). Each row is read by straight lines between its loads, and the least
    crossing of any row is the limit; a row that never reaches `limit` allows
    the last load, and one over it at the first load allows none.
    """
    loads = numpy.asarray(loads, dtype=float)
    if not numpy.all(numpy.isfinite(loads)) or not numpy.isfinite(limit):
        raise LibertyError(f"loads and limit must be finite, got {loads.tolist()} and {limit!r}")
    if loads.ndim != 1 or len(loads) < 2 or numpy.any(numpy.diff(loads) <= 0):
        raise LibertyError(f"loads must rise along the index, got {loads.tolist()}")
    if not slews:
        raise LibertyError("no transition table to read a capacitance limit from")
    found = float(loads[-1])
    for table_values in slews:
        table_values = numpy.asarray(table_values, dtype=float)
        if table_values.ndim != 2 or table_values.shape[1] != len(loads):
            raise LibertyError(f"a transition table of {table_values.shape} for {len(loads)} loads")
        if not numpy.all(numpy.isfinite(table_values)):
            raise LibertyError("a transition table holds a value that is not finite")
        for row in table_values:
            over = numpy.nonzero(row > limit)[0]
            if over.size == 0:
                continue
            first = int(over[0])
            if first == 0:
                raise LibertyError(f"the output slew {row[0]:.4g} exceeds {limit:.4g} at the first load")
            low, high = row[first - 1], row[first]
            crossing = loads[first - 1] + (limit - low) * (loads[first] - loads[first - 1]) / (high - low)
            found = min(found, float(crossing))
    return found


def output_pin(figures):
    cell_plan, arcs = figures["plan"], figures["arcs"]
    name = cell_plan.cell
    slews, loads = cell_plan.slews, cell_plan.loads
    groups = []
    for arc in cell_plan.arcs:
        edge_type = "rising_edge" if cell_plan.flop and arc.related == cell_plan.clock else "combinational"
        timing = Group("timing", [], attributes=[
            Attribute("related_pin", quoted(arc.related)),
            Attribute("timing_sense", arc.sense),
            Attribute("timing_type", edge_type),
        ])
        for edge in arc.edges:
            found = arcs[(arc.related, edge)]
            timing.groups.append(table(f"cell_{edge}", f"{name}_delay", slews, loads, found["delay"] * TIME_SCALE))
            timing.groups.append(table(f"{edge}_transition", f"{name}_delay", slews, loads,
                                       found["slew"] * TIME_SCALE))
        groups.append(timing)
    for arc in cell_plan.arcs:
        power = Group("internal_power", [], attributes=[Attribute("related_pin", quoted(arc.related))])
        for edge in arc.edges:
            found = arcs[(arc.related, edge)]
            power.groups.append(table(f"{edge}_power", f"{name}_energy", slews, loads,
                                      found["energy"] * ENERGY_SCALE))
        groups.append(power)
    transitions = [arcs[(arc.related, edge)]["slew"] * TIME_SCALE for arc in cell_plan.arcs for edge in arc.edges]
    limit = capacitance_limit(loads, transitions, max(slews))
    return Group("pin", [cell_plan.output], attributes=[
        Attribute("direction", "output"),
        Attribute("function", quoted(cell_plan.function)),
        Attribute("max_capacitance", number(numpy.floor(limit * 1e4) / 1e4)),
        Attribute("max_transition", number(max(slews))),
    ], groups=groups)


def cell_group(figures, lef_folder):
    cell_plan = figures["plan"]
    name = cell_plan.cell
    area = lef_area(Path(lef_folder) / f"{name}.lef", name)
    states = figures["leakage"]
    if not states:
        raise LibertyError(f"{name}: no leakage state")
    group = Group("cell", [name], attributes=[
        Attribute("area", number(area)),
        Attribute("cell_leakage_power", number(numpy.mean(list(states.values())) * LEAKAGE_SCALE)),
    ])
    for when, watts in states.items():
        group.groups.append(Group("leakage_power", [], attributes=[
            Attribute("value", number(watts * LEAKAGE_SCALE)), Attribute("when", quoted(when))]))
    if cell_plan.storage:
        storage = cell_plan.storage
        group.groups.append(Group("latch", [quoted(name) for name in storage["names"]], attributes=[
            Attribute(key, quoted(storage[key])) for key in ("enable", "data_in", "preset", "clear")
            if key in storage]))
    if cell_plan.flop:
        flop = cell_plan.flop
        group.groups.append(Group("ff", [quoted(name) for name in flop["names"]], attributes=[
            Attribute("clocked_on", quoted(flop["clocked_on"])),
            Attribute("next_state", quoted(flop["next_state"]))]))
    for pin in cell_plan.inputs:
        group.groups.append(input_pin(cell_plan, pin, figures["pins"][pin], figures.get("checks")))
    group.groups.append(output_pin(figures))
    return group


# ==========================================================================
# Library
# ==========================================================================

def library_group(corner, all_figures, lef_folder):
    name = library_name(corner)
    group = Group("library", [name], attributes=[
        Attribute("delay_model", "table_lookup"),
        Attribute("capacitive_load_unit", ["1", "pf"]),
        Attribute("current_unit", quoted("1uA")),
        Attribute("leakage_power_unit", quoted("1pW")),
        Attribute("pulling_resistance_unit", quoted("1kohm")),
        Attribute("time_unit", quoted("1ns")),
        Attribute("voltage_unit", quoted("1V")),
        Attribute("default_cell_leakage_power", "0"),
        Attribute("default_fanout_load", "1"),
        Attribute("default_inout_pin_cap", "0"),
        Attribute("default_input_pin_cap", "0"),
        Attribute("default_output_pin_cap", "0"),
        Attribute("default_leakage_power_density", "0"),
        Attribute("input_threshold_pct_fall", "50"),
        Attribute("input_threshold_pct_rise", "50"),
        Attribute("output_threshold_pct_fall", "50"),
        Attribute("output_threshold_pct_rise", "50"),
        Attribute("slew_derate_from_library", "1"),
        Attribute("slew_lower_threshold_pct_fall", "20"),
        Attribute("slew_lower_threshold_pct_rise", "20"),
        Attribute("slew_upper_threshold_pct_fall", "80"),
        Attribute("slew_upper_threshold_pct_rise", "80"),
        Attribute("nom_process", "1"),
        Attribute("nom_temperature", number(corner.temp)),
        Attribute("nom_voltage", number(corner.vdd)),
        Attribute("default_operating_conditions", name),
    ])
    group.groups.append(Group("operating_conditions", [name], attributes=[
        Attribute("process", "1"), Attribute("temperature", number(corner.temp)),
        Attribute("voltage", number(corner.vdd))]))
    for figures in all_figures:
        group.groups += templates(figures)
    for figures in all_figures:
        group.groups.append(cell_group(figures, lef_folder))
    return group


def text(corner, all_figures, lef_folder):
    body = str(library_group(corner, all_figures, lef_folder))
    head = (f"/* generated by {GENERATOR} from the netlists of signoff extract, "
            f"corner {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C) */")
    return head + "\n" + body + "\n"


def write(path, corner, all_figures, lef_folder="build/lef"):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(corner, all_figures, lef_folder))
    return path


# ==========================================================================
# Reading
# ==========================================================================

def read(path):
    """The library group of a Liberty file, read with liberty-parser."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no Liberty file")
    try:
        return parse_liberty(path.read_text(errors="replace"))
    except Exception as error:
        raise LibertyError(f"{path}: cannot read it as Liberty ({error})") from None
