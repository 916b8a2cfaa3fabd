# ==========================================================================
# verilog.py   Verilog models of footed Domino and DOE cells
# ==========================================================================

import argparse
import re
import sys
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

def domino_model(cell, inputs, pulldown, clock="CLK", output="X"):
    """Return the Verilog model of a footed Domino cell."""
    _check_name("cell", cell)
    _check_inputs(inputs)
    _check_pins(inputs, ("clock", clock, "the clock"), ("output", output, "the output"))
    function = _expression(_pulldown_tokens(pulldown, inputs))

    ports   = ", ".join([output, *inputs, clock])
    listed  = ", ".join([*inputs, clock])
    i1      = INDENT

    lines = [
        f"// generated by {GENERATOR} for {cell}",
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
              output="Y"):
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
        f"// generated by {GENERATOR} for {cell}",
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
        "endmodule",
        "",
        "`endcelldefine",
    ]
    return "\n".join(lines) + "\n"


WRITERS = {
    "domino": domino_model,
    "doe":    doe_model,
}


def cell_model(cell, kind, **terms):
    """Return the model of a cell, written by the writer of its kind."""
    if kind not in WRITERS:
        raise ValueError(
            f"kind: no model writer for {kind!r} "
            f"(known: {', '.join(sorted(WRITERS))})")
    return WRITERS[kind](cell, **terms)


def write_model(path, text):
    """Write a model's text, creating the parent folders."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ==========================================================================
# Command line
# ==========================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=f"python -m {GENERATOR}",
        description="Write the Verilog model of a Domino or DOE cell.")
    cells = registry()
    parser.add_argument("cell", help="cell name, one of " + ", ".join(sorted(cells)))
    parser.add_argument("folder", help="folder for CELL.v")
    arguments = parser.parse_args(argv)

    if arguments.cell not in cells:
        parser.error(f"no circuit definition known for {arguments.cell!r}")

    # the model's terms come from the cell's circuit definition
    text = cell_model(arguments.cell, **cells[arguments.cell]().model)
    path = write_model(Path(arguments.folder) / f"{arguments.cell}.v", text)
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
