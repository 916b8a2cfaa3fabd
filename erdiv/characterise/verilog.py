# ==========================================================================
# verilog.py   Verilog models of footed Domino and DOE cells
# ==========================================================================

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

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

# nets inside every model
DISCHARGE = "discharge"
DYNAMIC   = "dynamic"
INTERNAL  = (DISCHARGE, DYNAMIC)

INDENT = "    "
RULE   = "// " + "=" * 74


# ==========================================================================
# Input checks
# ==========================================================================

def _check_name(parameter, name):
    if not isinstance(name, str) or not name:
        raise ValueError(f"{parameter}: empty or not a string ({name!r})")
    if not IDENTIFIER.match(name):
        raise ValueError(f"{parameter}: {name!r} is not a Verilog identifier")
    if name in KEYWORDS:
        raise ValueError(f"{parameter}: {name!r} is a Verilog keyword")
    if name in INTERNAL:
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


def _check_pins(inputs, *pins):
    """Clock and output names: each a valid name, no input, and none the same as an earlier one."""
    earlier = []
    for parameter, name, role in pins:
        _check_name(parameter, name)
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
# Path delays from the typical Liberty
# ==========================================================================

@dataclass(frozen=True)
class Timing:
    """Path delays in ns, each (related, output, delays), read at one stated point."""
    source: str
    paths:  tuple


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


WRITERS = {
    "domino": domino_model,
    "doe":    doe_model,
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
        description="Write the Verilog model of a Domino or DOE cell.")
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
        timing = liberty_timing(liberty, arguments.cell)
        text = cell_model(arguments.cell, timing=timing, **cells[arguments.cell]().model)
    except (LibertyError, SpiceError, ValueError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    path = write_model(Path(arguments.folder) / f"{arguments.cell}.v", text)
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
