# ==========================================================================
# verilog.py   Verilog models of Domino, DOE and TSPC cells
# ==========================================================================

import argparse
import math
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import numpy

from ..circuits import registry


# ==========================================================================
# Names
# ==========================================================================

GENERATOR  = "erdiv.characterise.verilog"
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*\Z")
TOKEN      = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_$]*)|([&|()]))")

# IEEE 1364-2005 reserved words
KEYWORDS = frozenset("""
    always and assign automatic begin buf bufif0 bufif1 case casex casez cell
    cmos config deassign default defparam design disable edge else end endcase
    endconfig endfunction endgenerate endmodule endprimitive endspecify
    endtable endtask event for force forever fork function generate genvar
    highz0 highz1 if ifnone incdir include initial inout input instance
    integer join large liblist library localparam macromodule medium module
    nand negedge nmos nor noshowcancelled not notif0 notif1 or output
    parameter pmos posedge primitive pull0 pull1 pulldown pullup
    pulsestyle_ondetect pulsestyle_onevent rcmos real realtime reg release
    repeat rnmos rpmos rtran rtranif0 rtranif1 scalared showcancelled signed
    small specify specparam strong0 strong1 supply0 supply1 table task time
    tran tranif0 tranif1 tri tri0 tri1 triand trior trireg unsigned use uwire
    vectored wait wand weak0 weak1 while wire wor xnor xor
""".split())

# nets inside every Domino and DOE model
DISCHARGE = "discharge"
DYNAMIC   = "dynamic"
INTERNAL  = (DISCHARGE, DYNAMIC)

# nets, times and limits inside the TSPC models
DATA          = "data"
LAST_CLOCK    = "last_clock"
NOTIFIER      = "notifier"
DATA_TIME     = "data_time"
CLOCK_TIME    = "clock_time"
SETUP_TIME    = "setup_time"
HOLD_TIME     = "hold_time"
DATA_LAG      = "data_lag"
LAGGED_SETUP  = "lagged_setup"
LAGGED_HOLD   = "lagged_hold"
TSPC_INTERNAL = (DATA, LAST_CLOCK, NOTIFIER, DATA_TIME, CLOCK_TIME, SETUP_TIME,
                 HOLD_TIME, DATA_LAG, LAGGED_SETUP, LAGGED_HOLD)

INDENT = "    "
RULE   = "// " + "=" * 74


# ==========================================================================
# Input checks
# ==========================================================================

def _check_name(parameter, name, internal=INTERNAL):
    if not isinstance(name, str) or not name:
        raise ValueError(f"{parameter}: empty or not a string ({name!r})")
    if not IDENTIFIER.match(name):
        raise ValueError(f"{parameter}: {name!r} is not a Verilog identifier")
    if name in KEYWORDS:
        raise ValueError(f"{parameter}: {name!r} is a Verilog keyword")
    if name in internal:
        raise ValueError(f"{parameter}: {name!r} is a net inside the model")


def _check_inputs(inputs):
    if isinstance(inputs, str) or not isinstance(inputs, (list, tuple)):
        raise ValueError(f"inputs: expected a list of names, got {inputs!r}")
    if not inputs:
        raise ValueError("inputs: the cell has no inputs")

    for name in inputs:
        _check_name("inputs", name)

    repeated = sorted({name for name in inputs if inputs.count(name) > 1})
    if repeated:
        raise ValueError(f"inputs: {', '.join(repeated)} given more than once")


def _check_pins(inputs, *pins, internal=INTERNAL):
    """Clock and output names: each a valid name, no input, and none the same as an earlier one."""
    earlier = []
    for parameter, name, role in pins:
        _check_name(parameter, name, internal)
        if name in inputs:
            raise ValueError(f"{parameter}: {name!r} is also an input")
        for other, other_role in earlier:
            if name == other:
                raise ValueError(f"{parameter}: {name!r} is also {other_role}")
        earlier.append((name, role))


def _pulldown_tokens(pulldown, inputs):
    if not isinstance(pulldown, str) or not pulldown.strip():
        raise ValueError(f"pulldown: empty expression ({pulldown!r})")

    # tokens
    text     = pulldown.rstrip()
    tokens   = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            rest = text[position:].strip()
            raise ValueError(
                f"pulldown: cannot read {rest!r} in {pulldown!r}; only input "
                f"names, &, | and parentheses form an NMOS pull-down network")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()

    # grammar of operands and operators
    want_operand = True
    depth        = 0
    for token in tokens:
        if want_operand and token == "(":
            depth += 1
        elif want_operand and IDENTIFIER.match(token):
            want_operand = False
        elif not want_operand and token in ("&", "|"):
            want_operand = True
        elif not want_operand and token == ")" and depth > 0:
            depth -= 1
        else:
            raise ValueError(f"pulldown: unexpected {token!r} in {pulldown!r}")
    if want_operand or depth:
        raise ValueError(f"pulldown: {pulldown!r} ends early")

    # signals against the port list
    names   = [token for token in tokens if IDENTIFIER.match(token)]
    unknown = sorted(set(names) - set(inputs))
    if unknown:
        raise ValueError(
            f"pulldown: {', '.join(unknown)} not among inputs "
            f"({', '.join(inputs)})")
    unused = [name for name in inputs if name not in names]
    if unused:
        raise ValueError(
            f"pulldown: {pulldown!r} leaves input {', '.join(unused)} unused")

    return tokens


def _expression(tokens):
    text = ""
    for token in tokens:
        if token in ("&", "|"):
            text += f" {token} "
        else:
            text += token
    return text


# ==========================================================================
# Model text
# ==========================================================================

def domino_model(cell, inputs, pulldown, clock="CLK", output="X", timing=None):
    """Return the Verilog model of a footed Domino cell, with path delays if `timing` is given."""
    _check_name("cell", cell)
    _check_inputs(inputs)
    _check_pins(inputs, ("clock", clock, "the clock"), ("output", output, "the output"))
    function = _expression(_pulldown_tokens(pulldown, inputs))

    ports   = ", ".join([output, *inputs, clock])
    listed  = ", ".join([*inputs, clock])
    i1      = INDENT

    lines = [
        _first_line(cell, timing),
        RULE,
        f"// {cell}.v   footed Domino model with a held dynamic node",
        RULE,
        "`timescale 1ns/1ps",
        "`celldefine",
        "",
        f"module {cell} ({ports});",
        "",
        f"{i1}output {output};",
        f"{i1}input  {listed};",
        "",
        f"{i1}wire   {DISCHARGE};",
        f"{i1}reg    {DYNAMIC};",
        "",
        f"{i1}// pull-down network",
        f"{i1}assign {DISCHARGE} = {function};",
        "",
        *_node_lines(clock),
        "",
        f"{i1}// output inverter",
        f"{i1}assign {output} = ~{DYNAMIC};",
        "",
        *_specify_lines(timing, [*inputs, clock], output),
        "endmodule",
        "",
        "`endcelldefine",
    ]
    return "\n".join(lines) + "\n"


def _node_lines(clock):
    """Return the held dynamic node process of every model."""
    i1, i2, i3, i4 = (INDENT * depth for depth in (1, 2, 3, 4))
    return [
        f"{i1}// dynamic node",
        f"{i1}// An unknown clock or pull-down makes the node unknown unless",
        f"{i1}// every outcome agrees, so no false 0 or 1 reaches the output.",
        f"{i1}always @({clock} or {DISCHARGE})",
        f"{i2}if ({clock} === 1'b0)",
        f"{i3}{DYNAMIC} = 1'b1;",
        f"{i2}else if ({clock} === 1'b1) begin",
        f"{i3}if ({DISCHARGE} === 1'b1)",
        f"{i4}{DYNAMIC} = 1'b0;",
        f"{i3}else if ({DISCHARGE} !== 1'b0 && {DYNAMIC} !== 1'b0)",
        f"{i4}{DYNAMIC} = 1'bx;",
        f"{i2}end",
        f"{i2}else if ({DISCHARGE} !== 1'b0 || {DYNAMIC} !== 1'b1)",
        f"{i3}{DYNAMIC} = 1'bx;",
    ]


def doe_model(cell, inputs, pulldown, clock="CLK", delayed="CLKD",
              output="Y", timing=None):
    """Return the Verilog model of a DOE cell, gated by its delayed clock."""
    _check_name("cell", cell)
    _check_inputs(inputs)
    _check_pins(inputs, ("clock", clock, "the clock"), ("delayed", delayed, "the delayed clock"),
                ("output", output, "the output"))
    function = _expression(_pulldown_tokens(pulldown, inputs))

    ports  = ", ".join([output, *inputs, clock, delayed])
    listed = ", ".join([*inputs, clock, delayed])
    i1     = INDENT

    # output conditions, aligned on their question marks
    low    = f"({delayed} === 1'b0 || {DYNAMIC} === 1'b0)"
    legal  = f"({delayed} === 1'b1 && {clock} === 1'b1)"
    width  = max(len(low), len(legal))
    gap    = " " * len(f"{i1}assign {output} = ")

    lines = [
        _first_line(cell, timing),
        RULE,
        f"// {cell}.v   DOE model with a held dynamic node",
        RULE,
        "`timescale 1ns/1ps",
        "`celldefine",
        "",
        f"module {cell} ({ports});",
        "",
        f"{i1}output {output};",
        f"{i1}input  {listed};",
        "",
        f"{i1}wire   {DISCHARGE};",
        f"{i1}reg    {DYNAMIC};",
        "",
        f"{i1}// pull-down network",
        f"{i1}assign {DISCHARGE} = {function};",
        "",
        *_node_lines(clock),
        "",
        f"{i1}// NAND of node and delayed clock, then output inverter",
        f"{i1}// {delayed} high with {clock} low is outside the legal states, so",
        f"{i1}// {output} is unknown there. A low node or a low {delayed} gives 0",
        f"{i1}// whatever the other pins do.",
        f"{i1}assign {output} = {low.ljust(width)} ? 1'b0 :",
        f"{gap}{legal.ljust(width)} ? {DYNAMIC} :",
        f"{gap}{' ' * width}   1'bx;",
        "",
        *_specify_lines(timing, [*inputs, delayed], output),
        "endmodule",
        "",
        "`endcelldefine",
    ]
    return "\n".join(lines) + "\n"


# ==========================================================================
# TSPC flip-flop and divider
# ==========================================================================

def _ns(picoseconds):
    return f"{picoseconds / 1000:.3f}"


def _clocked_delays(timing, clock, output):
    """The delays of the one path of a clocked model, from its clock to its output."""
    if len(timing.paths) != 1:
        raise ValueError(f"timing: a clocked model has one path ({clock} => {output}), "
                         f"got {len(timing.paths)}")
    related, target, delays = timing.paths[0]
    if (related, target) != (clock, output):
        raise ValueError(f"timing: no path ({related} => {target}) in a model clocked by "
                         f"{clock} with output {output}")
    if (not delays or len(delays) > 2
            or any(not isinstance(delay, float) or not delay > 0 for delay in delays)):
        raise ValueError(f"timing: ({related} => {target}) needs one or two positive delays, "
                         f"got {delays!r}")
    return delays


def _limits(timing, data, clock):
    """Setup and hold of the data pin against the clock, in whole ps."""
    found = {}
    for kind, pin, related, value in timing.checks:
        if kind not in ("setup", "hold") or (pin, related) != (data, clock):
            raise ValueError(f"timing: no {kind} of {pin} to {related} in a model with "
                             f"data {data} and clock {clock}")
        if kind in found:
            raise ValueError(f"timing: {kind} of {pin} given more than once")
        if not isinstance(value, float) or not math.isfinite(value):
            raise ValueError(f"timing: {kind} of {pin} needs a finite time in ns, got {value!r}")
        found[kind] = round(value * 1000)

    missing = [kind for kind in ("setup", "hold") if kind not in found]
    if missing:
        raise ValueError(f"timing: no {' or '.join(missing)} of {data} to {clock}")

    setup, hold = found["setup"], found["hold"]
    if setup < 0:
        raise ValueError(f"timing: a setup below zero ({setup} ps) would take {data} after "
                         f"the {clock} edge, and the model takes it at the edge or before")
    if setup + hold <= 0:
        raise ValueError(f"timing: setup {setup} ps and hold {hold} ps leave no window")
    return setup, hold


def _specparam_lines(values):
    width = max(len(name) for name, _ in values)
    return [f"{INDENT}specparam {name.ljust(width)} = {_ns(value):>6};" for name, value in values]


def _toggle(depth):
    return f"{INDENT * depth}{NOTIFIER} = ({NOTIFIER} === 1'b0) ? 1'b1 : 1'b0;"


def _note(depth, text):
    """Comment lines of plain sentences, wrapped inside the rules."""
    lead = INDENT * depth + "// "
    return textwrap.wrap(text, width=len(RULE), initial_indent=lead, subsequent_indent=lead)


def tspc_dff_model(cell, data="D", clock="CLK", output="Q", state="n3", timing=None):
    """Return the Verilog model of a rising-edge TSPC flip-flop, with its limits if `timing` is given."""
    _check_name("cell", cell)
    _check_pins([], ("data", data, "the data input"), ("clock", clock, "the clock"),
                ("output", output, "the output"), ("state", state, "the state"),
                internal=TSPC_INTERNAL)
    i1, i2, i3, i4 = (INDENT * depth for depth in (1, 2, 3, 4))

    lines = [
        _first_line(cell, timing),
        RULE,
        f"// {cell}.v   rising-edge TSPC flip-flop model",
        RULE,
        "`timescale 1ns/1ps",
        "`celldefine",
        "",
        f"module {cell} ({output}, {data}, {clock});",
        "",
        f"{i1}output   {output};",
        f"{i1}input    {data}, {clock};",
        "",
    ]

    # untimed model
    if timing is None:
        lines += [
            f"{i1}reg      {state}, {DATA}, {LAST_CLOCK};",
            "",
            f"{i1}// data as the model takes it",
            *_note(1, f"The nonblocking copy gives a {clock} edge in the same time step "
                      f"the earlier {data}."),
            f"{i1}always @({data})",
            f"{i2}{DATA} <= {data};",
            "",
        ]
        edge_checks = []

    # timed model
    else:
        delays = _clocked_delays(timing, clock, output)
        setup, hold = _limits(timing, data, clock)
        lag = max(0, -hold)
        limits = _specparam_lines([
            (SETUP_TIME,   setup),
            (HOLD_TIME,    hold),
            (DATA_LAG,     lag),
            (LAGGED_SETUP, setup - lag),
            (LAGGED_HOLD,  hold + lag),
        ])
        lines += [
            f"{i1}reg      {state}, {DATA}, {LAST_CLOCK}, {NOTIFIER};",
            f"{i1}realtime {DATA_TIME}, {CLOCK_TIME};",
            "",
            f"{i1}// setup and hold in ns",
            *_note(1, "Each is the larger of its rise and fall constraint in Liberty, read "
                      "between the table points at the slews that the first line gives."),
            *limits[:2],
            "",
            f"{i1}// the same window on the lagged data",
            *limits[2:],
            "",
            f"{i1}// lagged data",
            *_note(1, f"{data} is taken late by the hold below zero, so a change that the "
                      f"hold allows just before the edge is not captured. The nonblocking "
                      f"copy also gives a {clock} edge in the same time step the earlier "
                      f"{data}."),
            f"{i1}always @({data})",
            f"{i2}{DATA} <= #({DATA_LAG}) {data};",
            "",
            f"{i1}// hold check",
            f"{i1}always @({DATA}) begin",
            f"{i2}{DATA_TIME} = $realtime;",
            f"{i2}if ($realtime - {CLOCK_TIME} < {LAGGED_HOLD})",
            _toggle(3),
            f"{i1}end",
            "",
        ]
        edge_checks = [
            "",
            f"{i3}// edge time and setup check",
            f"{i3}{CLOCK_TIME} = $realtime;",
            f"{i3}if ($realtime - {DATA_TIME} < {LAGGED_SETUP})",
            _toggle(4),
        ]

    lines += [
        f"{i1}// clock level at power-up",
        *_note(1, f"A {clock} set by its declaration gives no event, so its level is read "
                  f"after the first processes of time zero."),
        f"{i1}initial",
        f"{i2}#0 {LAST_CLOCK} = {clock};",
        "",
        f"{i1}// clock edges",
        *_note(1, f"A change to or from x or z may be a rising edge, so {state} keeps its "
                  f"value there only where the data agrees with it."),
        f"{i1}always @({clock}) begin",
        f"{i2}if ({LAST_CLOCK} !== 1'b1 && {clock} !== 1'b0) begin",
        f"{i3}if ({LAST_CLOCK} === 1'b0 && {clock} === 1'b1)",
        f"{i4}{state} = ~{DATA};",
        f"{i3}else if ({state} !== ~{DATA})",
        f"{i4}{state} = 1'bx;",
        *edge_checks,
        f"{i2}end",
        f"{i2}{LAST_CLOCK} = {clock};",
        f"{i1}end",
        "",
    ]

    if timing is not None:
        lines += [
            f"{i1}// timing violation",
            f"{i1}always @({NOTIFIER})",
            f"{i2}{state} = 1'bx;",
            "",
        ]

    lines += [
        f"{i1}// output inverter",
        f"{i1}not ({output}, {state});",
        "",
    ]

    if timing is not None:
        values = ", ".join(f"{delay:.3f}" for delay in delays)
        lines += [
            f"{i1}// path delay and timing check",
            f"{i1}specify",
            f"{i2}(posedge {clock} => ({output} +: {data})) = ({values});",
            f"{i2}$setuphold(posedge {clock}, {data}, {SETUP_TIME}, {HOLD_TIME}, {NOTIFIER});",
            f"{i1}endspecify",
            "",
        ]

    lines += ["endmodule", "", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def tspc_div2_model(cell, clock="CLK", output="Q", state="n3", timing=None):
    """Return the Verilog model of a TSPC divide-by-2 that starts at Q = 0."""
    _check_name("cell", cell)
    _check_pins([], ("clock", clock, "the clock"), ("output", output, "the output"),
                ("state", state, "the state"), internal=TSPC_INTERNAL)
    if timing is not None:
        delays = _clocked_delays(timing, clock, output)
        if timing.checks:
            raise ValueError(f"timing: the divider has no data pin, so it takes no setup or "
                             f"hold, got {timing.checks!r}")
    i1, i2, i3 = (INDENT * depth for depth in (1, 2, 3))

    lines = [
        _first_line(cell, timing),
        RULE,
        f"// {cell}.v   TSPC divide-by-2 model",
        RULE,
        "`timescale 1ns/1ps",
        "`celldefine",
        "",
        f"module {cell} ({output}, {clock});",
        "",
        f"{i1}output   {output};",
        f"{i1}input    {clock};",
        "",
        f"{i1}reg      {state}, {LAST_CLOCK};",
        "",
        f"{i1}// power-up state",
        *_note(1, f"{state} holds the inverse of {output} and starts high, as the circuit "
                  f"is started, so {output} starts at 0. A {clock} set by its declaration "
                  f"gives no event, so its level is read after the first processes of "
                  f"time zero."),
        f"{i1}initial begin",
        f"{i2}{state} = 1'b1;",
        f"{i2}#0 {LAST_CLOCK} = {clock};",
        f"{i1}end",
        "",
        f"{i1}// clock edges",
        *_note(1, f"A change to or from x or z may be a rising edge, and toggling and "
                  f"holding never agree, so {state} becomes unknown. It stays unknown "
                  f"through later edges because the cell has no reset. The first change "
                  f"at time zero from the x held before any assignment is power-up."),
        f"{i1}always @({clock}) begin",
        f"{i2}if ({LAST_CLOCK} === 1'b0 && {clock} === 1'b1)",
        f"{i3}{state} = ~{state};",
        f"{i2}else if ({LAST_CLOCK} !== 1'b1 && {clock} !== 1'b0",
        f"{i2}         && ($time != 0 || {LAST_CLOCK} !== 1'bx))",
        f"{i3}{state} = 1'bx;",
        f"{i2}{LAST_CLOCK} = {clock};",
        f"{i1}end",
        "",
        f"{i1}// output inverter",
        f"{i1}not ({output}, {state});",
        "",
    ]

    if timing is not None:
        values = ", ".join(f"{delay:.3f}" for delay in delays)
        lines += [
            f"{i1}// path delay",
            f"{i1}specify",
            f"{i2}(posedge {clock} => ({output} +: {state})) = ({values});",
            f"{i1}endspecify",
            "",
        ]

    lines += ["endmodule", "", "`endcelldefine"]
    return "\n".join(lines) + "\n"


# ==========================================================================
# Path delays from the typical Liberty
# ==========================================================================

@dataclass(frozen=True)
class Timing:
    """Path delays in ns, each (related, output, delays), and timing checks,
    each (kind, pin, related, ns), read at one stated point."""
    source: str
    paths:  tuple
    checks: tuple = ()


def _first_line(cell, timing):
    line = f"// generated by {GENERATOR} for {cell}"
    return line if timing is None else f"{line}, with path delays from {timing.source}"


def _specify_lines(timing, inputs, output):
    """The specify block; every path ends on the output and starts on an input."""
    if timing is None:
        return []
    i1, i2 = INDENT, INDENT * 2
    lines = [f"{i1}// path delays", f"{i1}specify"]
    for related, target, delays in timing.paths:
        if related not in inputs or target != output:
            raise ValueError(f"timing: no path ({related} => {target}) in a model of "
                             f"inputs {', '.join(inputs)} and output {output}")
        if not delays or any(not isinstance(delay, float) or not delay > 0 for delay in delays):
            raise ValueError(f"timing: ({related} => {target}) needs positive delays, got {delays!r}")
        values = ", ".join(f"{delay:.3f}" for delay in delays)
        lines.append(f"{i2}({related} => {target}) = ({values});")
    return lines + [f"{i1}endspecify", ""]


def middle(values):
    return len(values) // 2


def liberty_timing(path, cell):
    """Delays of every arc of a cell at the middle of its slew and load indexes.

    A path with a rise and a fall table gives (rise, fall); a path with one
    table gives that delay alone, which Verilog applies to both edges.
    """
    from .liberty import LibertyError, read
    library = read(path)
    cells = library.get_groups("cell", cell)
    if len(cells) != 1:
        raise LibertyError(f"{path}: {len(cells)} cells named {cell}")
    outputs = [pin for pin in cells[0].get_groups("pin") if str(pin["direction"]) == "output"]
    if len(outputs) != 1:
        raise LibertyError(f"{path}: {cell} has {len(outputs)} outputs, and the writer knows one")
    output = str(outputs[0].args[0])
    paths, point = [], None
    for timing in outputs[0].get_groups("timing"):
        related = str(timing["related_pin"]).strip('"')
        delays = []
        for edge in ("rise", "fall"):
            found = timing.get_groups(f"cell_{edge}")
            if not found:
                continue
            slews, loads = found[0].get_array("index_1")[0], found[0].get_array("index_2")[0]
            values = found[0].get_array("values")
            if values.shape != (len(slews), len(loads)):
                raise LibertyError(f"{path}: {cell} {related} to {output} cell_{edge} is {values.shape}, "
                                   f"not {len(slews)} x {len(loads)}")
            here = (float(slews[middle(slews)]), float(loads[middle(loads)]))
            if point is None:
                point = here
            elif here != point:
                raise LibertyError(f"{path}: {cell} tables differ in their middle point ({here} against {point})")
            delays.append(float(values[middle(slews), middle(loads)]))
        if not delays:
            raise LibertyError(f"{path}: {cell} {related} to {output} has no cell_rise or cell_fall")
        paths.append((related, output, tuple(delays)))
    if not paths:
        raise LibertyError(f"{path}: {cell} has no timing arc")
    name = str(library.args[0])
    source = f"{name} at input slew {point[0]:g} ns and load {point[1]:g} pF"
    return Timing(source, tuple(paths))


# ==========================================================================
# Clocked arcs from the typical Liberty
# ==========================================================================

CHECK_TYPES = {"setup_rising": "setup", "hold_rising": "hold"}
PULSE_TYPES = ("min_pulse_width",)
CONSTRAINT  = ("constrained_pin_transition", "related_pin_transition")


def _numbers(group, key, where):
    """A numeric attribute of a group as a 2-D array of finite values."""
    from .liberty import LibertyError
    if group[key] is None:
        raise LibertyError(f"{where} has no {key}")
    try:
        values = numpy.asarray(group.get_array(key), dtype=float)
    except (AttributeError, TypeError, ValueError) as error:
        raise LibertyError(f"{where}: cannot read {key} as numbers ({error})") from None
    if values.ndim != 2 or values.size == 0:
        raise LibertyError(f"{where}: {key} is empty")
    if not numpy.all(numpy.isfinite(values)):
        raise LibertyError(f"{where}: {key} holds a value that is not a finite number")
    return values


def _index(group, key, where):
    from .liberty import LibertyError
    values = _numbers(group, key, where)
    if values.shape[0] != 1 or values.shape[1] < 2 or numpy.any(numpy.diff(values[0]) <= 0):
        raise LibertyError(f"{where}: {key} must be one row of at least two rising values, "
                           f"got {values.tolist()}")
    return values[0]


def _values(group, index_1, index_2, where):
    from .liberty import LibertyError
    values = _numbers(group, "values", where)
    if values.shape != (len(index_1), len(index_2)):
        raise LibertyError(f"{where} is {values.shape[0]} x {values.shape[1]}, "
                           f"not {len(index_1)} x {len(index_2)}")
    return values


def _delay_table(timing, edge, where):
    from .liberty import LibertyError
    found = timing.get_groups(f"cell_{edge}")
    if len(found) != 1:
        raise LibertyError(f"{where} has {len(found)} cell_{edge} tables, not one")
    where = f"{where} cell_{edge}"
    slews, loads = _index(found[0], "index_1", where), _index(found[0], "index_2", where)
    return slews, loads, _values(found[0], slews, loads, where)


def _constraint_table(library, timing, edge, where):
    """A constraint table with the index of its template, which a table may leave out."""
    from .liberty import LibertyError
    found = timing.get_groups(f"{edge}_constraint")
    if len(found) != 1:
        raise LibertyError(f"{where} has {len(found)} {edge}_constraint tables, not one")
    table, where = found[0], f"{where} {edge}_constraint"

    # template
    name = str(table.args[0]) if table.args else ""
    templates = library.get_groups("lu_table_template", name)
    if len(templates) != 1:
        raise LibertyError(f"{where} names template {name!r}, and the library has "
                           f"{len(templates)} of that name")
    variables = tuple(str(templates[0][key]) for key in ("variable_1", "variable_2"))
    if variables != CONSTRAINT:
        raise LibertyError(f"{where}: template {name} has variables {', '.join(variables)}, "
                           f"not {', '.join(CONSTRAINT)}")

    # index against the template
    indexes = []
    for key in ("index_1", "index_2"):
        expected = _index(templates[0], key, f"template {name}")
        if table[key] is None:
            indexes.append(expected)
            continue
        index = _index(table, key, where)
        if not numpy.array_equal(index, expected):
            raise LibertyError(f"{where}: {key} {index.tolist()} differs from that of "
                               f"template {name}, {expected.tolist()}")
        indexes.append(index)

    return (*indexes, _values(table, *indexes, where))


def interpolate(index_1, index_2, values, x, y, where="table"):
    """Bilinear value of a table at x on index_1 and y on index_2, inside its index."""
    from .liberty import LibertyError
    spans = []
    for index, at, key in ((index_1, x, "index_1"), (index_2, y, "index_2")):
        if not index[0] <= at <= index[-1]:
            raise LibertyError(f"{where}: {at:g} lies outside {key} "
                               f"({index[0]:g} to {index[-1]:g})")
        upper = min(max(int(numpy.searchsorted(index, at, side="right")), 1), len(index) - 1)
        share = (at - index[upper - 1]) / (index[upper] - index[upper - 1])
        spans.append((upper - 1, upper, share))

    (row, next_row, down), (column, next_column, across) = spans
    return float((1 - down) * (1 - across) * values[row, column]
                 + down * (1 - across) * values[next_row, column]
                 + (1 - down) * across * values[row, next_column]
                 + down * across * values[next_row, next_column])


def liberty_clocked_timing(path, cell):
    """Edge delays of a clocked cell at the middle of its delay index, with its setup and hold.

    Setup and hold are read between the table points at the middle slew of
    the delay index on both pins, and each is the larger of its rise and
    fall constraint. Pulse widths are left out.
    """
    from .liberty import LibertyError, read
    library = read(path)
    cells = library.get_groups("cell", cell)
    if len(cells) != 1:
        raise LibertyError(f"{path}: {len(cells)} cells named {cell}")
    pins = cells[0].get_groups("pin")
    outputs = [pin for pin in pins if str(pin["direction"]) == "output"]
    if len(outputs) != 1:
        raise LibertyError(f"{path}: {cell} has {len(outputs)} outputs, and the writer knows one")
    output = str(outputs[0].args[0])

    # edge delays
    paths, point = [], None
    for timing in outputs[0].get_groups("timing"):
        related = str(timing["related_pin"]).strip('"')
        kind = str(timing["timing_type"])
        where = f"{path}: {cell} {related} to {output}"
        if kind != "rising_edge":
            raise LibertyError(f"{where} is {kind}, and the clocked writers know rising_edge alone")
        delays = []
        for edge in ("rise", "fall"):
            slews, loads, values = _delay_table(timing, edge, where)
            here = (float(slews[middle(slews)]), float(loads[middle(loads)]))
            if point is None:
                point = here
            elif here != point:
                raise LibertyError(f"{path}: {cell} tables differ in their middle point "
                                   f"({here} against {point})")
            delays.append(float(values[middle(slews), middle(loads)]))
        paths.append((related, output, tuple(delays)))
    if not paths:
        raise LibertyError(f"{path}: {cell} has no timing arc")

    # setup and hold
    slew   = point[0]
    checks = []
    for pin in pins:
        if str(pin["direction"]) != "input":
            continue
        name = str(pin.args[0])
        seen = set()
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            kind = str(timing["timing_type"])
            where = f"{path}: {cell} {kind} of {name} to {related}"
            if kind in PULSE_TYPES:
                continue
            if kind not in CHECK_TYPES:
                raise LibertyError(f"{where}: the clocked writers know "
                                   f"{', '.join([*CHECK_TYPES, *PULSE_TYPES])} alone")
            if (kind, related) in seen:
                raise LibertyError(f"{where} is given twice")
            seen.add((kind, related))
            limits = [interpolate(*_constraint_table(library, timing, edge, where), slew, slew,
                                  f"{where} {edge}_constraint")
                      for edge in ("rise", "fall")]
            checks.append((CHECK_TYPES[kind], name, related, max(limits)))

    name = str(library.args[0])
    source = f"{name} at input slew {point[0]:g} ns and load {point[1]:g} pF"
    if checks:
        named = " and ".join(dict.fromkeys(pin for _, data, related, _ in checks
                                           for pin in (data, related)))
        source += (f", and setup and hold at {slew:g} ns slew on {named}, each the larger "
                   f"of its rise and fall constraint")
    return Timing(source, tuple(paths), tuple(checks))


# ==========================================================================
# Writers and readers by kind
# ==========================================================================

WRITERS = {
    "domino":    domino_model,
    "doe":       doe_model,
    "tspc_dff":  tspc_dff_model,
    "tspc_div2": tspc_div2_model,
}

# every other kind takes liberty_timing
READERS = {
    "tspc_dff":  liberty_clocked_timing,
    "tspc_div2": liberty_clocked_timing,
}


def cell_model(cell, kind, timing=None, **terms):
    """Return the model of a cell, written by the writer of its kind."""
    if kind not in WRITERS:
        raise ValueError(
            f"kind: no model writer for {kind!r} "
            f"(known: {', '.join(sorted(WRITERS))})")
    return WRITERS[kind](cell, timing=timing, **terms)


def write_model(path, text):
    """Write a model's text, creating the parent folders."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ==========================================================================
# Command line
# ==========================================================================

def typical_liberty():
    """The committed Liberty of the typical corner of the limits."""
    from .liberty import library_name
    from .spice import ROOT, corners
    return ROOT / "lib" / f"{library_name(corners()['tt'])}.lib"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=f"python -m {GENERATOR}",
        description="Write the Verilog model of a Domino, DOE or TSPC cell.")
    cells = registry()
    parser.add_argument("cell", help="cell name, one of " + ", ".join(sorted(cells)))
    parser.add_argument("folder", help="folder for CELL.v")
    parser.add_argument("--liberty", help="typical Liberty for the path delays "
                        "(default: the committed one of the tt corner)")
    arguments = parser.parse_args(argv)

    if arguments.cell not in cells:
        parser.error(f"no circuit definition known for {arguments.cell!r}")

    # the model's terms come from the cell's circuit definition, its delays from Liberty
    from .liberty import LibertyError
    from .spice import SpiceError
    try:
        liberty = Path(arguments.liberty) if arguments.liberty else typical_liberty()
        terms = cells[arguments.cell]().model
        reader = READERS.get(terms.get("kind"), liberty_timing)
        timing = reader(liberty, arguments.cell)
        text = cell_model(arguments.cell, timing=timing, **terms)
    except (LibertyError, SpiceError, ValueError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    path = write_model(Path(arguments.folder) / f"{arguments.cell}.v", text)
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
