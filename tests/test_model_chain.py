# ==========================================================================
# test_model_chain.py   model chain command and its planted fault
# ==========================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from erdiv.characterise import chain
from erdiv.characterise.chain import (
    STAGES, ChainError, ChainOutputError, chain_verdict)


# ==========================================================================
# Files and tools
# ==========================================================================

ROOT     = Path(__file__).resolve().parents[1]
CELL     = "erdiv_domino_and2_p5k1_1"
MODEL    = Path("verilog") / f"{CELL}.v"
FOIL     = ROOT / "tests" / "cases" / "chain_combinational_and2.v"
PATCH    = ROOT / "tests" / "faults" / "combinational_domino_model.patch"
COMMAND  = [sys.executable, "-m", chain.COMMAND]
FIGURE   = re.compile(r"([a-z_]+) = (-?\d+)")

# guard against a hung tool, never a pass
TIMEOUT  = 300

# left out of every copy of the tree
SKIPPED  = shutil.ignore_patterns(
    "build", ".git", "__pycache__", ".pytest_cache")


def _environment(**changes):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    environment.update(changes)
    return environment


def _chain(*arguments, root=ROOT, **changes):
    return subprocess.run(
        [*COMMAND, *map(str, arguments)], cwd=root, capture_output=True,
        text=True, timeout=TIMEOUT, env=_environment(**changes))


def _figures(result):
    """Return {name: value} of a run that must have exited 0."""
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.fullmatch(line)
        assert match, f"line not understood: {line!r}"
        assert match.group(1) not in figures, f"repeated: {line!r}"
        figures[match.group(1)] = int(match.group(2))
    return figures


def _fails(result, message):
    assert result.returncode != 0
    assert "propagates" not in result.stdout
    assert message in result.stderr, result.stderr


def _copy_tree(folder):
    target = folder / "tree"
    shutil.copytree(ROOT, target, ignore=SKIPPED)
    return target


def _patch(folder, *options):
    tool = shutil.which("patch")
    if tool is None:
        pytest.fail("patch not found on PATH; this test cannot pass "
                    "without it", pytrace=False)
    return subprocess.run(
        [tool, "-p1", "--batch", *options, "-i", str(PATCH)], cwd=folder,
        capture_output=True, text=True, timeout=TIMEOUT)


# ==========================================================================
# Command on real models
# ==========================================================================

def test_clean_model_propagates():
    figures = _figures(_chain(MODEL))
    assert figures == {"propagates": 1, "first_losing_stage": 0}


def test_combinational_foil_loses_data_and_exits_zero():
    result  = _chain(FOIL)
    figures = _figures(result)

    assert figures == {"propagates": 0, "first_losing_stage": 2}
    assert f"stage {STAGES} lost bits" in result.stderr


def test_run_stays_in_signoff_folder(tmp_path):
    folder  = tmp_path / "run"
    figures = _figures(_chain(MODEL, SIGNOFF_DIR=str(folder)))

    assert figures["propagates"] == 1
    assert (folder / "simulation.vvp").is_file()
    samples = (folder / chain.SAMPLES).read_text()
    assert samples.startswith("pattern ")
    assert samples.splitlines()[-1] == "done"


# ==========================================================================
# Command when the chain cannot run
# ==========================================================================

def test_missing_model_fails(tmp_path):
    missing = tmp_path / "nomodel.v"
    _fails(_chain(missing), f"file not found: {missing}")


def test_missing_bench_fails(tmp_path):
    missing = tmp_path / "nobench.v"
    _fails(_chain(MODEL, "--bench", missing), f"file not found: {missing}")


def test_model_that_does_not_compile_fails(tmp_path):
    model = tmp_path / f"{CELL}.v"
    model.write_text(
        f"module {CELL} (X, A, B, CLK);\n"
        "    output X;\n"
        "    input  A, B, CLK;\n"
        "    assign X = A & ;\n"
        "endmodule\n")
    _fails(_chain(model), "iverilog exited")


def test_model_without_the_cell_fails(tmp_path):
    model = tmp_path / "other.v"
    model.write_text(
        "module erdiv_other_1 (X, A);\n"
        "    output X;\n"
        "    input  A;\n"
        "    assign X = A;\n"
        "endmodule\n")
    _fails(_chain(model), "iverilog exited")


def test_missing_simulator_fails(tmp_path):
    _fails(_chain(MODEL, PATH=str(tmp_path)), "iverilog not found")


# each fake vvp stands in for the simulator after a real compile
FAKE_VVP = {
    "garbled line":   ("echo 'pattern 1010'; echo 'sample 1 one 1'; "
                       "echo done", "line 2 not understood"),
    "ends early":     ("echo 'pattern 1010'; echo 'sample 1 0 1'",
                       "ends before done"),
    "empty":          ("true", "no pattern line"),
    "stderr text":    ("echo 'pattern 1010'; echo 'VCD warning' >&2",
                       "vvp exited 0"),
    "non-zero exit":  ("echo 'pattern 1010'; exit 3", "vvp exited 3"),
}


@pytest.mark.parametrize("case", sorted(FAKE_VVP))
def test_bad_simulator_output_fails(tmp_path, case):
    script, message = FAKE_VVP[case]
    fake = tmp_path / "bin"
    fake.mkdir()
    vvp  = fake / "vvp"
    vvp.write_text(f"#!/bin/sh\n{script}\n")
    vvp.chmod(0o755)

    path = f"{fake}{os.pathsep}{os.environ.get('PATH', '')}"
    _fails(_chain(MODEL, PATH=path), message)


def test_hung_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(chain, "TIMEOUT", 0.5)
    hang = [sys.executable, "-c", "import time; time.sleep(30)"]
    with pytest.raises(ChainError, match="ran past"):
        chain.run(hang, tmp_path)


# ==========================================================================
# Verdict on made-up output
# ==========================================================================

PATTERN = "1011001110001111"


def _output(pattern, lost=(), order=1):
    """Return ideal bench output with each (stage, bit) of lost flipped."""
    windows = len(pattern) + 3
    samples = []
    for stage in range(1, STAGES + 1):
        latency = (stage - 1) // 3
        for window in range(windows):
            bit   = window - latency
            value = pattern[bit] if 0 <= bit < len(pattern) else "0"
            if (stage, bit) in lost:
                value = "1" if value == "0" else "0"
            samples.append(f"sample {stage} {window} {value}")
    lines = [f"pattern {pattern}", *samples[::order], "done"]
    return "\n".join(lines) + "\n"


def test_verdict_of_ideal_output():
    verdict = chain_verdict(_output(PATTERN))
    assert verdict.propagates
    assert verdict.first_losing_stage == 0
    assert verdict.losses == []


def test_verdict_one_bit_lost_at_last_stage():
    verdict = chain_verdict(_output(PATTERN, {(STAGES, 4)}))
    assert not verdict.propagates
    assert verdict.first_losing_stage == STAGES
    assert verdict.losses == [(4, "0", "1")]


@pytest.mark.parametrize("lost", [
    {(4, 3), (7, 9)},
    {(7, 3), (4, 9)},
])
@pytest.mark.parametrize("order", [1, -1])
def test_verdict_picks_earliest_losing_stage(lost, order):
    verdict = chain_verdict(_output(PATTERN, lost, order))
    assert verdict.propagates
    assert verdict.first_losing_stage == 4


def test_verdict_inner_loss_with_last_stage_intact():
    verdict = chain_verdict(_output(PATTERN, {(5, 0)}))
    assert verdict.propagates
    assert verdict.first_losing_stage == 5


@pytest.mark.parametrize("pattern", ["0000", "1111"])
def test_verdict_rejects_pattern_of_one_value(pattern):
    with pytest.raises(ChainOutputError, match="lacks a 0 or a 1"):
        chain_verdict(_output(pattern))


def test_verdict_rejects_missing_inner_sample():
    text = _output(PATTERN)
    line = "sample 5 3 1\n"
    assert line in text
    with pytest.raises(ChainOutputError, match="stage 5 window 3"):
        chain_verdict(text.replace(line, ""))


# ==========================================================================
# Planted fault
# ==========================================================================

def test_patch_says_deliberate_test_bug():
    first = PATCH.read_text().splitlines()[0]
    assert first.startswith("deliberate test bug")


def test_patch_applies_to_copy_of_tree(tmp_path):
    result = _patch(_copy_tree(tmp_path), "--dry-run")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "erdiv/characterise/verilog.py" in result.stdout


def test_patched_generator_model_loses_data(tmp_path):
    tree   = _copy_tree(tmp_path)
    result = _patch(tree)
    assert result.returncode == 0, result.stdout + result.stderr

    subprocess.run(
        [sys.executable, "-m", "erdiv.characterise.verilog", CELL, "verilog"],
        cwd=tree, check=True, capture_output=True, timeout=TIMEOUT)
    assert (tree / MODEL).read_text() != (ROOT / MODEL).read_text()

    figures = _figures(_chain(MODEL, root=tree))
    assert figures == {"propagates": 0, "first_losing_stage": 2}
