# ==========================================================================
# test_verilog_chain.py   Domino Verilog writer and three-phase chain
# ==========================================================================

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from erdiv.characterise import chain
from erdiv.characterise.chain import (
    STAGES, ChainError, ChainOutputError, chain_losses, first_losing_stage)
from erdiv.characterise.verilog import (
    GENERATOR, domino_model, liberty_timing, typical_liberty, write_model,
)


# ==========================================================================
# Files and tools
# ==========================================================================

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
CELL      = "erdiv_domino_and2_p5k1_1"
MODEL     = ROOT / "verilog" / f"{CELL}.v"
BENCH     = chain.BENCH
FOIL      = CASES / "chain_combinational_and2.v"

# guard against a hung tool, never a pass
TIMEOUT   = 300

PACKAGES  = {
    "iverilog": "Icarus Verilog",
    "vvp":      "Icarus Verilog",
    "yosys":    "Yosys",
}


def _tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(
            f"{name} not found on PATH; this test needs {PACKAGES[name]} "
            f"and cannot pass without it", pytrace=False)
    return path


def _run(command, folder):
    try:
        return chain.run(command, folder)
    except ChainError as error:
        pytest.fail(str(error), pytrace=False)


def _simulate(folder, *sources, parameters=None):
    _tool("iverilog")
    _tool("vvp")
    try:
        return chain.simulate(folder, *sources, parameters=parameters)
    except ChainError as error:
        pytest.fail(str(error), pytrace=False)


# ==========================================================================
# Made-up bench output
# ==========================================================================

def _ideal_output(pattern, windows):
    lines = [f"pattern {pattern}"]
    for stage in range(1, STAGES + 1):
        latency = (stage - 1) // 3
        for window in range(windows):
            bit   = window - latency
            value = pattern[bit] if 0 <= bit < len(pattern) else "0"
            lines.append(f"sample {stage} {window} {value}")
    lines.append("done")
    return "\n".join(lines) + "\n"


# ==========================================================================
# Chain on three phases
# ==========================================================================

def test_chain_propagates_pattern(tmp_path):
    output = _simulate(tmp_path, BENCH, MODEL)
    pattern, losses, samples = chain_losses(output)

    assert len(pattern) == 32
    assert "0" in pattern and "1" in pattern
    assert losses == [], (
        f"stage {STAGES} lost bits {losses}; first losing stage "
        f"{first_losing_stage(pattern, samples)}")


def test_combinational_foil_loses_ones(tmp_path):
    output = _simulate(tmp_path, BENCH, FOIL)
    pattern, losses, samples = chain_losses(output)

    ones = [bit for bit, value in enumerate(pattern) if value == "1"]
    assert losses, "the bench did not detect the combinational model"
    assert [bit for bit, _, _ in losses] == ones
    assert all(sampled == "0" for _, _, sampled in losses)
    assert first_losing_stage(pattern, samples) == 2


# ==========================================================================
# Chain verdict on made-up output
# ==========================================================================

PATTERN = "1011001110001111"


def test_verdict_ideal_output_passes():
    _, losses, _ = chain_losses(_ideal_output(PATTERN, len(PATTERN) + 3))
    assert losses == []


def test_verdict_ignores_window_before_fill_and_checks_first_after():
    text = _ideal_output(PATTERN, len(PATTERN) + 3)

    before = text.replace(f"sample {STAGES} 2 0", f"sample {STAGES} 2 1")
    assert before != text
    assert chain_losses(before)[1] == []

    after = text.replace(f"sample {STAGES} 3 1", f"sample {STAGES} 3 0")
    assert after != text
    assert chain_losses(after)[1] == [(0, "1", "0")]


def test_verdict_catches_last_bit_and_unknown():
    last   = len(PATTERN) - 1 + 3
    text   = _ideal_output(PATTERN, len(PATTERN) + 3)
    line   = f"sample {STAGES} {last} {PATTERN[-1]}"
    assert line in text

    flipped = text.replace(line, f"sample {STAGES} {last} 0")
    assert chain_losses(flipped)[1] == [(len(PATTERN) - 1, "1", "0")]

    unknown = text.replace(line, f"sample {STAGES} {last} x")
    assert chain_losses(unknown)[1] == [(len(PATTERN) - 1, "1", "x")]


@pytest.mark.parametrize("damage", [
    "garbled line",
    "missing sample",
    "missing done",
    "missing pattern",
    "repeated sample",
    "line after done",
    "empty",
])
def test_verdict_rejects_bad_output(damage):
    text  = _ideal_output(PATTERN, len(PATTERN) + 3)
    lines = text.splitlines()
    last  = f"sample {STAGES} {len(PATTERN) + 2} {PATTERN[-1]}"

    if damage == "garbled line":
        lines.insert(5, "sample 3 x 1")
    elif damage == "missing sample":
        lines.remove(last)
    elif damage == "missing done":
        lines.remove("done")
    elif damage == "missing pattern":
        lines.pop(0)
    elif damage == "repeated sample":
        lines.insert(-1, last)
    elif damage == "line after done":
        lines.append("sample 1 0 1")
    else:
        lines = []

    with pytest.raises(ChainOutputError):
        chain_losses("\n".join(lines) + "\n")


# ==========================================================================
# Model behaviour in Icarus
# ==========================================================================

def _drive(folder, text, cell, output, names, steps):
    """Apply each step's values, then read the output one ns later."""
    model = write_model(folder / f"{cell}.v", text)
    width = len(names)

    lines = [
        f"// generated by {Path(__file__).name}",
        "`timescale 1ns/1ps",
        "module directed_tb;",
        f"    reg  {', '.join(names)};",
        f"    wire {output};",
        f"    {cell} gate ({', '.join(f'.{n}({n})' for n in (output, *names))});",
        "    initial begin",
    ]
    for index, (values, _) in enumerate(steps):
        assert len(values) == width
        lines.append(f"        #1 {{{', '.join(names)}}} = {width}'b{values};")
        lines.append(f"        #1 $display(\"step {index} %b\", {output});")
    lines += ["        $finish(0);", "    end", "endmodule", ""]

    bench = folder / "directed_tb.v"
    bench.write_text("\n".join(lines))
    output_text = _simulate(folder, bench, model)

    read = []
    for line in output_text.splitlines():
        match = re.fullmatch(r"step (\d+) ([01xz])", line)
        if not match or int(match.group(1)) != len(read):
            pytest.fail(f"directed bench line not understood: {line!r}")
        read.append(match.group(2))
    assert len(read) == len(steps), output_text
    return read


def _and2(folder, steps):
    text = domino_model(CELL, ["A", "B"], "A & B")
    return _drive(folder, text, CELL, "X", ("CLK", "A", "B"), steps)


def _check(folder, steps):
    read     = _and2(folder, steps)
    expected = [value for _, value in steps]
    assert read == expected, list(zip([v for v, _ in steps], expected, read))


# steps are "CLK A B" and the expected X
def test_precharge_holds_output_low(tmp_path):
    _check(tmp_path, [
        ("000", "0"), ("001", "0"), ("010", "0"), ("011", "0"),
        ("111", "1"), ("011", "0"),
    ])


def test_evaluate_with_both_inputs_high(tmp_path):
    _check(tmp_path, [
        ("011", "0"), ("111", "1"),
        ("010", "0"), ("110", "0"), ("111", "1"),
    ])


def test_discharged_node_holds_until_clock_falls(tmp_path):
    _check(tmp_path, [
        ("000", "0"), ("100", "0"), ("110", "0"), ("111", "1"),
        ("101", "1"), ("100", "1"), ("100", "1"), ("000", "0"),
    ])


def test_unknown_clock_or_input(tmp_path):
    _check(tmp_path, [
        # unknown clock
        ("000", "0"), ("x00", "0"), ("x11", "x"), ("011", "0"),
        ("z00", "0"), ("z11", "x"), ("000", "0"),

        # unknown input while evaluating, A and then B
        ("0x1", "0"), ("1x1", "x"), ("000", "0"), ("1x0", "0"),
        ("000", "0"), ("11x", "x"), ("000", "0"), ("10x", "0"),

        # unknown after discharge
        ("011", "0"), ("111", "1"), ("1x1", "1"), ("1xx", "1"),
        ("100", "1"), ("x00", "x"), ("000", "0"),
    ])


def test_or_and_pulldown_with_own_pin_names(tmp_path):
    text = domino_model("erdiv_test_ao", ["A0", "A1", "A2"], "A0 | A1 & A2",
                        clock="PHI", output="Z")
    steps = [
        ("0111", "0"), ("1000", "0"), ("1100", "1"), ("0000", "0"),
        ("1010", "0"), ("1011", "1"), ("0000", "0"), ("1001", "0"),
    ]
    read = _drive(tmp_path, text, "erdiv_test_ao", "Z",
                  ("PHI", "A0", "A1", "A2"), steps)
    assert read == [value for _, value in steps]


# ==========================================================================
# Writer output
# ==========================================================================

def test_committed_model_matches_writer():
    timing = liberty_timing(typical_liberty(), CELL)
    assert MODEL.read_text() == domino_model(CELL, ["A", "B"], "A & B", timing=timing)


def test_first_line_names_generator():
    first = domino_model(CELL, ["A", "B"], "A & B").splitlines()[0]
    assert first.startswith(f"// generated by {GENERATOR}")


def test_model_reads_in_yosys_and_verilog_2001(tmp_path):
    yosys    = _tool("yosys")
    iverilog = _tool("iverilog")
    script   = f"read_verilog {MODEL}; hierarchy -top {CELL}; proc"

    subprocess.run([yosys, "-q", "-p", script], cwd=tmp_path, check=True,
                   capture_output=True, timeout=TIMEOUT)
    _run([iverilog, "-g2001", "-o", str(tmp_path / "model.vvp"), str(MODEL)],
         tmp_path)


def test_write_model_creates_folders(tmp_path):
    path = write_model(tmp_path / "a" / "b" / "cell.v", "module m;\n")
    assert path.read_text() == "module m;\n"


def test_command_line_writes_committed_model(tmp_path):
    folder = tmp_path / "verilog"
    subprocess.run(
        [sys.executable, "-m", GENERATOR, CELL, str(folder)],
        cwd=ROOT, check=True, capture_output=True, timeout=TIMEOUT)
    assert (folder / f"{CELL}.v").read_text() == MODEL.read_text()


def test_command_line_rejects_unknown_cell(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", GENERATOR, "erdiv_nocell_1", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode != 0
    assert "erdiv_nocell_1" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_missing_iverilog_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="iverilog not found"):
        _tool("iverilog")


# ==========================================================================
# Writer input checks
# ==========================================================================

GOOD = dict(cell=CELL, inputs=["A", "B"], pulldown="A & B",
            clock="CLK", output="X")


@pytest.mark.parametrize("parameter, value", [
    ("cell",     ""),
    ("cell",     "2and"),
    ("cell",     "module"),
    ("inputs",   []),
    ("inputs",   "AB"),
    ("inputs",   ["A", "B-1"]),
    ("inputs",   ["A", "A"]),
    ("inputs",   ["A", "input"]),
    ("inputs",   ["A", "dynamic"]),
    ("pulldown", ""),
    ("pulldown", "A & C"),
    ("pulldown", "A & & B"),
    ("pulldown", "A & B)"),
    ("pulldown", "(A & B"),
    ("pulldown", "~A & B"),
    ("pulldown", "A"),
    ("clock",    "A"),
    ("clock",    ""),
    ("clock",    "discharge"),
    ("output",   "B"),
    ("output",   "CLK"),
    ("output",   "X Y"),
])
def test_bad_input_names_parameter(parameter, value):
    arguments = dict(GOOD, **{parameter: value})
    with pytest.raises(ValueError, match=rf"^{parameter}:"):
        domino_model(**arguments)
