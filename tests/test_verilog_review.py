# ==========================================================================
# test_verilog_review.py   Domino AND2 model in three review cases
# ==========================================================================

import re
import sys
from pathlib import Path

import pytest


# ==========================================================================
# Files and tools
# ==========================================================================

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
CELL      = "erdiv_domino_and2_p5k1_1"
MODEL     = ROOT / "verilog" / f"{CELL}.v"
RACE      = CASES / "review_same_step_race_tb.v"
UNKNOWN   = CASES / "review_unknown_inputs_tb.v"
PRECHARGE = CASES / "review_zero_time_precharge_tb.v"

sys.path.insert(0, str(ROOT))
from erdiv.characterise import chain                    # noqa: E402
from erdiv.characterise.chain import ChainError         # noqa: E402

class ReviewOutputError(Exception):
    pass


def _tool(name):
    try:
        return chain.tool(name)
    except ChainError as error:
        pytest.fail(str(error), pytrace=False)


def _simulate(folder, *sources):
    try:
        return chain.simulate(folder, *sources)
    except ChainError as error:
        pytest.fail(str(error), pytrace=False)


# ==========================================================================
# Bench output
# ==========================================================================

CHECK = re.compile(r"check ([a-z_]+) ([01xz])")


def _parse(text, names):
    """Return {name: value} for exactly the named checks, in bench order."""
    values = {}
    done   = False

    for number, line in enumerate(text.splitlines(), 1):
        match = CHECK.fullmatch(line)
        if done:
            raise ReviewOutputError(f"line {number} after done: {line!r}")

        if line == "done":
            done = True
        elif match is None:
            raise ReviewOutputError(f"line {number} not understood: {line!r}")
        elif match.group(1) not in names:
            raise ReviewOutputError(f"line {number} names no check: {line!r}")
        elif match.group(1) in values:
            raise ReviewOutputError(f"line {number} repeats: {line!r}")
        else:
            values[match.group(1)] = match.group(2)

    if not done:
        raise ReviewOutputError("bench output ends before done")
    missing = [name for name in names if name not in values]
    if missing:
        raise ReviewOutputError(f"no line for {missing}")
    if list(values) != list(names):
        raise ReviewOutputError(f"checks out of order: {list(values)}")
    return values


def _bench(folder, bench, names):
    return _parse(_simulate(folder, bench, MODEL), names)


# ==========================================================================
# Same-step race
# ==========================================================================

# X before the rise and 1 ps after it
RACE_EXPECTED = {
    "blocking_clock_first_before":    "0",
    "blocking_clock_first_after":     "1",
    "blocking_input_first_before":    "0",
    "blocking_input_first_after":     "1",
    "nonblocking_clock_first_before": "0",
    "nonblocking_clock_first_after":  "1",
    "nonblocking_input_first_before": "0",
    "nonblocking_input_first_after":  "1",
}


def test_same_step_rise_discharges_in_every_order(tmp_path):
    assert _bench(tmp_path, RACE, RACE_EXPECTED) == RACE_EXPECTED


# ==========================================================================
# Unknown inputs
# ==========================================================================

UNKNOWN_EXPECTED = {
    "a_x_precharged_before":       "0",
    "a_x_precharged":              "0",
    "a_x_discharged_before":       "1",
    "a_x_discharged":              "1",
    "a_z_precharged_before":       "0",
    "a_z_precharged":              "0",
    "a_z_discharged_before":       "1",
    "a_z_discharged":              "1",
    "clock_x_pulldown_off_before": "0",
    "clock_x_pulldown_off":        "0",
    "clock_x_pulldown_on_before":  "0",
    "clock_x_pulldown_on":         "x",
}


def test_unknown_inputs_give_known_output_where_circuit_does(tmp_path):
    assert _bench(tmp_path, UNKNOWN, UNKNOWN_EXPECTED) == UNKNOWN_EXPECTED


# ==========================================================================
# Zero-time precharge
# ==========================================================================

PRECHARGE_EXPECTED = {
    "evaluated":       "1",
    "inputs_low":      "1",
    "short_precharge": "x",
    "evaluated_again": "1",
    "long_precharge":  "0",
}


def test_full_precharge_and_setup_around_short_pulse(tmp_path):
    values = _bench(tmp_path, PRECHARGE, PRECHARGE_EXPECTED)
    del values["short_precharge"]

    expected = dict(PRECHARGE_EXPECTED)
    del expected["short_precharge"]
    assert values == expected


def test_short_precharge_leaves_output_unknown(tmp_path):
    values = _bench(tmp_path, PRECHARGE, PRECHARGE_EXPECTED)
    assert values["short_precharge"] == "x"


# ==========================================================================
# Bench output on made-up text
# ==========================================================================

def _text(values):
    lines = [f"check {name} {value}" for name, value in values.items()]
    return "\n".join(lines + ["done"]) + "\n"


def test_parse_reads_every_value():
    values = {"first": "0", "second": "1", "third": "x", "fourth": "z"}
    assert _parse(_text(values), values) == values


@pytest.mark.parametrize("damage", [
    "garbled line",
    "bad value",
    "trailing space",
    "unknown name",
    "repeated line",
    "missing line",
    "missing done",
    "line after done",
    "out of order",
    "empty",
])
def test_parse_rejects_bad_output(damage):
    lines = _text(PRECHARGE_EXPECTED).splitlines()

    if damage == "garbled line":
        lines.insert(2, "check short precharge 0")
    elif damage == "bad value":
        lines[2] = "check short_precharge 2"
    elif damage == "trailing space":
        lines[2] = "check short_precharge 0 "
    elif damage == "unknown name":
        lines.insert(2, "check medium_precharge 0")
    elif damage == "repeated line":
        lines.insert(3, lines[2])
    elif damage == "missing line":
        del lines[2]
    elif damage == "missing done":
        lines.remove("done")
    elif damage == "line after done":
        lines.append(lines[0])
    elif damage == "out of order":
        lines[1], lines[2] = lines[2], lines[1]
    else:
        lines = []

    with pytest.raises(ReviewOutputError):
        _parse("\n".join(lines) + "\n", PRECHARGE_EXPECTED)


# ==========================================================================
# Tool failures
# ==========================================================================

@pytest.mark.parametrize("name", ["iverilog", "vvp"])
def test_missing_tool_fails(monkeypatch, tmp_path, name):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match=f"{name} not found"):
        _tool(name)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="file not found"):
        _simulate(tmp_path, CASES / "review_nocase_tb.v", MODEL)


def test_message_on_stderr_fails(tmp_path):
    bench = tmp_path / "stderr_tb.v"
    bench.write_text(
        "module stderr_tb;\n"
        "    initial begin\n"
        "        $fdisplay(32'h8000_0002, \"warning\");\n"
        "        $display(\"done\");\n"
        "        $finish(0);\n"
        "    end\n"
        "endmodule\n")

    with pytest.raises(pytest.fail.Exception, match="vvp exited 0"):
        _simulate(tmp_path, bench)


def test_hung_simulation_fails(monkeypatch, tmp_path):
    bench = tmp_path / "hung_tb.v"
    bench.write_text(
        "module hung_tb;\n"
        "    always #1;\n"
        "endmodule\n")

    monkeypatch.setattr(chain, "TIMEOUT", 2)
    with pytest.raises(pytest.fail.Exception, match="vvp ran past 2 s"):
        _simulate(tmp_path, bench)
