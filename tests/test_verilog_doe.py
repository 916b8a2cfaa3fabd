# ==========================================================================
# test_verilog_doe.py   DOE NAND2 Verilog model and its three-phase chain
# ==========================================================================

import itertools
import re
import subprocess
import sys
from collections import deque
from pathlib import Path

import pytest

from erdiv.characterise import chain
from erdiv.characterise.chain import (
    STAGES, ChainOutputError, chain_verdict, parse_chain)
from erdiv.characterise.verilog import (
    DYNAMIC, GENERATOR, cell_model, doe_model, domino_model,
    liberty_timing, typical_liberty, write_model)
from erdiv.circuits import registry
from tests.test_verilog_chain import _run, _simulate, _tool


# ==========================================================================
# Files and tools
# ==========================================================================

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
CELL      = "erdiv_doe_nand2_p5k1_1"
MODEL     = ROOT / "verilog" / f"{CELL}.v"
BENCH     = chain.DOE_BENCH
FOIL      = CASES / "chain_combinational_doe_nand2.v"
TOP       = "model_chain_doe_nand2"

# guard against a hung tool, never a pass
TIMEOUT   = 300


# ==========================================================================
# Chain on three phases
# ==========================================================================

def test_chain_propagates_pattern(tmp_path):
    output  = _simulate(tmp_path, BENCH, MODEL)
    verdict = chain_verdict(output)
    _, samples, inverting = parse_chain(output)

    assert inverting
    assert len(verdict.pattern) == 32
    assert verdict.losses == [], (
        f"stage {STAGES} lost bits {verdict.losses}; first losing stage "
        f"{verdict.first_losing_stage}")
    assert verdict.propagates and verdict.first_losing_stage == 0
    assert set(samples.values()) == {"0", "1"}


def test_combinational_foil_loses_data_from_stage_two(tmp_path):
    output  = _simulate(tmp_path, BENCH, FOIL)
    verdict = chain_verdict(output)
    pattern, samples, inverting = parse_chain(output)

    assert not verdict.propagates
    assert verdict.first_losing_stage == 2

    # stage 2 reads its fallen input as 0 and gives 1 for every 0 bit
    zeros = [bit for bit, value in enumerate(pattern) if value == "0"]
    lost  = chain.stage_losses(pattern, samples, 2, inverting)
    assert lost == [(bit, "0", "1") for bit in zeros]
    assert chain.stage_losses(pattern, samples, 1, inverting) == []


def test_clkd_falling_one_delta_after_clk_gives_unknown_not_false(tmp_path):
    output  = _simulate(tmp_path, BENCH, MODEL,
                        parameters={f"{TOP}.LATE_FALL": 1})
    verdict = chain_verdict(output)
    pattern, samples, inverting = parse_chain(output)

    # stage 1 keeps every bit, and every later loss is unknown
    assert verdict.first_losing_stage == 2
    for stage in range(1, STAGES + 1):
        losses = chain.stage_losses(pattern, samples, stage, inverting)
        assert {sampled for _, _, sampled in losses} <= {"x"}, (stage, losses)


def test_clkd_falling_one_delta_after_clk_propagates(tmp_path):
    output  = _simulate(tmp_path, BENCH, MODEL,
                        parameters={f"{TOP}.LATE_FALL": 1})
    verdict = chain_verdict(output)
    assert verdict.losses == [], (
        f"first losing stage {verdict.first_losing_stage}, stage {STAGES} "
        f"lost {len(verdict.losses)} bits, first {verdict.losses[:3]}")


def test_chain_command_runs_doe_bench():
    result = subprocess.run(
        [sys.executable, "-m", chain.COMMAND, str(MODEL), "--bench",
         str(BENCH)],
        cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "propagates = 1", "first_losing_stage = 0"]


def test_bench_parameter_that_does_not_exist_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="exited"):
        _simulate(tmp_path, BENCH, MODEL,
                  parameters={f"{TOP}.NO_SUCH_PARAMETER": 1})


# ==========================================================================
# Inverting verdict on made-up output
# ==========================================================================

PATTERN = "1011001110001111"


def _output(pattern, lost=(), order=1, polarity="polarity inverting"):
    """Return ideal DOE chain output with each (stage, bit) of lost flipped."""
    windows = len(pattern) + 3
    samples = []
    for stage in range(1, STAGES + 1):
        latency = (stage - 1) // 3
        for window in range(windows):
            bit   = window - latency
            value = pattern[bit] if 0 <= bit < len(pattern) else "0"
            if stage % 2 == 1:
                value = "1" if value == "0" else "0"
            if (stage, bit) in lost:
                value = "1" if value == "0" else "0"
            samples.append(f"sample {stage} {window} {value}")
    header = [f"pattern {pattern}", *([polarity] if polarity else [])]
    return "\n".join([*header, *samples[::order], "done"]) + "\n"


def test_inverting_ideal_output_passes():
    verdict = chain_verdict(_output(PATTERN))
    assert verdict.propagates
    assert verdict.first_losing_stage == 0


def test_ideal_inverting_output_fails_as_buffering():
    verdict = chain_verdict(_output(PATTERN, polarity=None))
    assert verdict.first_losing_stage == 1

    stated = chain_verdict(_output(PATTERN, polarity="polarity buffering"))
    assert stated.first_losing_stage == 1


@pytest.mark.parametrize("stage, expected", [(STAGES - 1, "1"), (STAGES, "0")])
def test_loss_at_odd_and_even_stage(stage, expected):
    # bit 4 is 0, so odd stages carry 1 and even stages 0
    assert PATTERN[4] == "0"
    text    = _output(PATTERN, {(stage, 4)})
    pattern, samples, inverting = parse_chain(text)

    losses = chain.stage_losses(pattern, samples, stage, inverting)
    assert losses == [(4, expected, "0" if expected == "1" else "1")]
    assert chain_verdict(text).first_losing_stage == stage


def test_window_before_fill_ignored_and_first_after_judged():
    text   = _output(PATTERN)
    before = f"sample {STAGES} 2 0"
    after  = f"sample {STAGES} 3 {PATTERN[0]}"
    assert before in text and after in text

    assert chain_verdict(text.replace(before, f"sample {STAGES} 2 1")).propagates

    flipped = text.replace(after, f"sample {STAGES} 3 0")
    assert chain_verdict(flipped).losses == [(0, "1", "0")]


@pytest.mark.parametrize("lost", [{(3, 2), (8, 9)}, {(8, 2), (3, 9)}])
@pytest.mark.parametrize("order", [1, -1])
def test_earliest_losing_stage_in_either_order(lost, order):
    verdict = chain_verdict(_output(PATTERN, lost, order))
    assert verdict.propagates
    assert verdict.first_losing_stage == 3


@pytest.mark.parametrize("damage", [
    "polarity sideways",
    "polarity",
    "polarity inverting now",
    "repeated",
])
def test_bad_polarity_line_fails(damage):
    text = _output(PATTERN)
    if damage == "repeated":
        bad = text.replace("polarity inverting\n",
                           "polarity inverting\npolarity inverting\n")
    else:
        bad = text.replace("polarity inverting", damage)
    assert bad != text
    with pytest.raises(ChainOutputError, match="not understood"):
        chain_verdict(bad)


# ==========================================================================
# Model behaviour in Icarus
# ==========================================================================

PINS   = ("CLK", "CLKD", "A", "B")
INPUTS = ("A", "B")


def _drive(folder, steps):
    """Apply each step's ordered assignments in one time step, read 1 ns on.

    Each read is Y followed by the model's dynamic node.
    """
    model = write_model(folder / f"{CELL}.v",
                        doe_model(CELL, ["A", "B"], "A & B"))
    lines = [
        f"// generated by {Path(__file__).name}",
        "`timescale 1ns/1ps",
        "module directed_tb;",
        f"    reg  {', '.join(PINS)};",
        "    wire Y;",
        f"    {CELL} gate ({', '.join(f'.{n}({n})' for n in ('Y', *PINS))});",
        "    initial begin",
    ]
    for index, (assignments, _) in enumerate(steps):
        lines.append("        #1;")
        for pin, value in assignments:
            lines.append(f"        {pin} = 1'b{value};")
        lines.append(f"        #1 $display(\"step {index} %b%b\", Y, "
                     f"gate.{DYNAMIC});")
    lines += ["        $finish(0);", "    end", "endmodule", ""]

    bench = folder / "directed_tb.v"
    bench.write_text("\n".join(lines))
    output = _simulate(folder, bench, model)

    read = []
    for line in output.splitlines():
        match = re.fullmatch(r"step (\d+) ([01xz]{2})", line)
        if not match or int(match.group(1)) != len(read):
            pytest.fail(f"directed bench line not understood: {line!r}")
        read.append(match.group(2))
    assert len(read) == len(steps), output
    return read


def _vectors(steps):
    """Turn steps of "CLK CLKD A B" words into whole-vector assignments."""
    return [(list(zip(PINS, vector)), expected) for vector, expected in steps]


def _check(folder, steps):
    read     = [value[0] for value in _drive(folder, _vectors(steps))]
    expected = [value for _, value in steps]
    assert read == expected, [
        (index, vector, want, got)
        for index, ((vector, want), got) in enumerate(zip(steps, read))
        if want != got]


# steps are "CLK CLKD A B" and the expected Y
def test_output_unknown_in_illegal_state(tmp_path):
    _check(tmp_path, [
        # from precharge, every input state
        ("0000", "0"), ("0100", "x"), ("0000", "0"),
        ("0001", "0"), ("0101", "x"), ("0001", "0"),
        ("0010", "0"), ("0110", "x"), ("0010", "0"),
        ("0011", "0"), ("0111", "x"), ("0011", "0"),

        # CLK falls under a high CLKD after a discharge
        ("1011", "0"), ("1111", "0"), ("0111", "x"), ("0011", "0"),

        # and after an evaluation that kept the node high
        ("0001", "0"), ("1001", "0"), ("1101", "1"), ("0101", "x"),
        ("0001", "0"),
    ])


def test_gated_by_delayed_clock(tmp_path):
    _check(tmp_path, [
        ("0000", "0"), ("1000", "0"), ("1100", "1"), ("1000", "0"),
        ("1011", "0"), ("1111", "0"), ("1011", "0"), ("0011", "0"),
    ])


def test_unknown_clocks_and_inputs(tmp_path):
    _check(tmp_path, [
        # unknown CLKD: 0 over a low node, unknown otherwise
        ("0000", "0"), ("0x00", "x"), ("0z00", "x"), ("0000", "0"),
        ("1000", "0"), ("1x00", "x"), ("1z00", "x"), ("1000", "0"),
        ("1011", "0"), ("1x11", "0"), ("1z11", "0"), ("1000", "0"),
        ("0000", "0"),

        # unknown CLK: 0 under a low CLKD, unknown under a high one, and
        # the node kept only where precharge and hold agree
        ("x000", "0"), ("x011", "0"), ("0000", "0"), ("1000", "0"),
        ("1100", "1"), ("x100", "x"), ("1100", "1"), ("1000", "0"),
        ("x011", "0"), ("x010", "0"), ("1010", "0"), ("1110", "x"),
        ("0000", "0"),

        # unknown input while evaluating, and after a discharge
        ("1001", "0"), ("1101", "1"), ("11x1", "x"), ("0001", "0"),
        ("1000", "0"), ("1100", "1"), ("11x0", "1"), ("0000", "0"),
        ("1011", "0"), ("1111", "0"), ("11x1", "0"), ("11xx", "0"),
        ("0000", "0"),
    ])


# ==========================================================================
# Truth table through every legal state
# ==========================================================================

def _legal(vector):
    return vector["CLK"] == 1 or vector["CLKD"] == 0


def _node(vector, node):
    if vector["CLK"] == 0:
        return 1
    if vector["A"] and vector["B"]:
        return 0
    return node


def _output_of(vector, node):
    if vector["CLKD"] == 0 or node == 0:
        return "0"
    return str(node) if vector["CLK"] == 1 else "x"


def _apply(vector, node, assignments):
    """Return the state after one step's edges, taken in the order given.

    Input edges next to each other meet in the pull-down at once, so a
    zero-width overlap of A and B discharges nothing, as in the circuit.
    """
    for index, (pin, value) in enumerate(assignments):
        vector = dict(vector, **{pin: value})
        following = assignments[index + 1:index + 2]
        if pin in INPUTS and following and following[0][0] in INPUTS:
            continue
        node = _node(vector, node)
    return vector, node


def _key(vector, node):
    return (tuple(vector[pin] for pin in PINS), node)


def _flip(vector, pin):
    return dict(vector, **{pin: 1 - vector[pin]})


def _path(start, target):
    """Return the pins to flip, one a step through legal states, start to target."""
    seen  = {_key(*start): []}
    queue = deque([start])
    while queue:
        vector, node = queue.popleft()
        if _key(vector, node) == _key(*target):
            return seen[_key(vector, node)]
        for pin in PINS:
            after = _flip(vector, pin)
            if not _legal(after):
                continue
            state = (after, _node(after, node))
            if _key(*state) not in seen:
                seen[_key(*state)] = seen[_key(vector, node)] + [pin]
                queue.append(state)
    raise AssertionError(f"{target} not reachable from {start}")


def _walk():
    """Return steps that take every ordered pair of edges from every state."""
    start = ({pin: 0 for pin in PINS}, 1)

    # reachable legal states
    states = {_key(*start): start}
    queue  = deque([start])
    while queue:
        vector, node = queue.popleft()
        for pin in PINS:
            after = _flip(vector, pin)
            state = (after, _node(after, node))
            if _legal(after) and _key(*state) not in states:
                states[_key(*state)] = state
                queue.append(state)

    steps   = [([(pin, 0) for pin in PINS], "01")]
    current = start

    def step(assignments):
        nonlocal current
        current = _apply(*current, assignments)
        steps.append((assignments, _output_of(*current) + str(current[1])))

    pairs = list(itertools.permutations(PINS, 2))
    for key in sorted(states):
        for first, second in pairs:
            vector, _ = states[key]
            middle    = _flip(vector, first)
            target    = _flip(middle, second)
            if not _legal(target):
                continue

            # both edges in one time step, in this order
            for pin in _path(current, states[key]):
                step([(pin, 1 - current[0][pin])])
            step([(first, middle[first]), (second, target[second])])

            # the same edges a step apart, through a legal middle state
            if _legal(middle):
                for pin in _path(current, states[key]):
                    step([(pin, 1 - current[0][pin])])
                step([(first, middle[first])])
                step([(second, target[second])])

    return states, steps


def test_walk_covers_every_legal_state():
    states, steps = _walk()
    vectors = {vector for vector, _ in states}

    legal = {vector for vector in itertools.product((0, 1), repeat=4)
             if vector[0] == 1 or vector[1] == 0}
    assert vectors == legal and len(legal) == 12

    # a high node with the pull-down on is never reached under a high CLK
    assert len(states) == 18
    assert {expected for _, expected in steps} == {"00", "01", "11"}


def test_only_clock_rise_against_falling_input_depends_on_order():
    states, _ = _walk()
    races     = set()
    for vector, node in states.values():
        for first, second in itertools.combinations(PINS, 2):
            target = _flip(_flip(vector, first), second)
            if not _legal(target):
                continue
            forward  = [(first, target[first]), (second, target[second])]
            backward = forward[::-1]
            if _apply(vector, node, forward) != _apply(vector, node, backward):
                races.add((_key(vector, node), first, second))

    # a hold race in the circuit too, which the model settles by edge order
    precharged = ((0, 0, 1, 1), 1)
    assert races == {(precharged, "CLK", "A"), (precharged, "CLK", "B")}


def test_truth_table_in_both_orders_of_edges(tmp_path):
    _, steps = _walk()
    read     = _drive(tmp_path, steps)
    misses   = [(index, steps[index][0], steps[index][1], value)
                for index, value in enumerate(read)
                if value != steps[index][1]]
    assert misses == [], f"{len(misses)} of {len(steps)} steps: {misses[:5]}"


# ==========================================================================
# Writer output
# ==========================================================================

def test_committed_model_matches_writer():
    timing = liberty_timing(typical_liberty(), CELL)
    assert MODEL.read_text() == doe_model(CELL, ["A", "B"], "A & B", timing=timing)


def test_first_line_names_generator():
    first = MODEL.read_text().splitlines()[0]
    assert first.startswith(f"// generated by {GENERATOR} for {CELL}, with path delays from erdiv_tt_1p20V_25C")


def test_node_process_shared_with_domino_model():
    doe    = doe_model(CELL, ["A", "B"], "A & B")
    domino = domino_model("erdiv_domino_and2_p5k1_1", ["A", "B"], "A & B")
    start  = "    // dynamic node\n"
    end    = "            dynamic = 1'bx;\n\n"

    block = doe[doe.index(start):doe.index(end) + len(end)]
    assert block.count("always") == 1
    assert block in domino


def test_circuit_model_terms_write_committed_model():
    from erdiv.circuits import doe

    circuit = doe.CELLS[CELL]()
    timing = liberty_timing(typical_liberty(), CELL)
    assert cell_model(CELL, timing=timing, **circuit.model) == MODEL.read_text()


def test_model_reads_in_yosys_and_verilog_2001(tmp_path):
    yosys    = _tool("yosys")
    iverilog = _tool("iverilog")

    for reader in ("read_verilog", "read_slang"):
        script = f"{reader} {MODEL}; hierarchy -top {CELL}; proc"
        result = subprocess.run(
            [yosys, "-q", "-p", script], cwd=tmp_path, capture_output=True,
            text=True, timeout=TIMEOUT)
        assert result.returncode == 0, f"{reader}: {result.stderr}"
    _run([iverilog, "-g2001", "-o", str(tmp_path / "model.vvp"), str(MODEL)],
         tmp_path)


@pytest.mark.parametrize("cell", sorted(registry()))
def test_command_line_writes_committed_model(tmp_path, cell):
    folder = tmp_path / "verilog"
    subprocess.run(
        [sys.executable, "-m", GENERATOR, cell, str(folder)],
        cwd=ROOT, check=True, capture_output=True, timeout=TIMEOUT)
    committed = ROOT / "verilog" / f"{cell}.v"
    assert (folder / f"{cell}.v").read_text() == committed.read_text()


def test_kind_picks_writer():
    assert registry()[CELL]().model["kind"] == "doe"
    assert "CLKD" in cell_model(CELL, "doe", inputs=["A", "B"],
                                pulldown="A & B")
    assert "CLKD" not in cell_model(CELL, "domino", inputs=["A", "B"],
                                    pulldown="A & B")

    with pytest.raises(ValueError, match=r"^kind: no model writer for 'dome'"):
        cell_model(CELL, "dome", inputs=["A", "B"], pulldown="A & B")


# ==========================================================================
# Writer input checks
# ==========================================================================

GOOD = dict(cell=CELL, inputs=["A", "B"], pulldown="A & B",
            clock="CLK", delayed="CLKD", output="Y")


@pytest.mark.parametrize("parameter, value", [
    ("cell",     "2nand"),
    ("inputs",   ["A", "A"]),
    ("pulldown", "A | C"),
    ("pulldown", "A"),
    ("clock",    "B"),
    ("clock",    "wire"),
    ("delayed",  ""),
    ("delayed",  None),
    ("delayed",  "CLK D"),
    ("delayed",  "CLK"),
    ("delayed",  "A"),
    ("delayed",  "dynamic"),
    ("delayed",  "discharge"),
    ("delayed",  "output"),
    ("output",   "CLKD"),
    ("output",   "CLK"),
    ("output",   "B"),
    ("output",   "1Y"),
])
def test_bad_input_names_parameter(parameter, value):
    arguments = dict(GOOD, **{parameter: value})
    with pytest.raises(ValueError, match=rf"^{parameter}:"):
        doe_model(**arguments)


def test_own_pin_names():
    text = doe_model("erdiv_test_doe", ["I0", "I1"], "I0 & I1",
                     clock="PHI", delayed="PHID", output="Z")
    assert "module erdiv_test_doe (Z, I0, I1, PHI, PHID);" in text
    assert "assign Z = (PHID === 1'b0 || dynamic === 1'b0)" in text
