# ==========================================================================
# chain.py   ten-stage model chain and its verdict
# ==========================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from collections import namedtuple
from pathlib import Path


# ==========================================================================
# Files and tools
# ==========================================================================

COMMAND   = "erdiv.characterise.chain"
ROOT      = Path(__file__).resolve().parents[2]
BENCH     = ROOT / "benches" / "model_chain_domino_and2.v"
DOE_BENCH = ROOT / "benches" / "model_chain_doe_nand2.v"
SAMPLES   = "model_chain_samples.txt"
STAGES    = 10

# guard against a hung tool, never a pass
TIMEOUT  = 300

PACKAGES = {
    "iverilog": "Icarus Verilog",
    "vvp":      "Icarus Verilog",
}

Verdict = namedtuple("Verdict", "propagates first_losing_stage pattern losses")

# stage polarity a bench may state; a bench that states none is buffering
POLARITIES = {"buffering": False, "inverting": True}


class ChainError(Exception):
    pass


class ChainOutputError(ChainError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ChainError(
            f"{name} not found on PATH; the chain needs {PACKAGES[name]}")
    return path


def run(command, folder):
    name = Path(command[0]).name
    try:
        result = subprocess.run(
            command, cwd=folder, capture_output=True, text=True,
            timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ChainError(f"{name} ran past {TIMEOUT} s") from None
    except OSError as error:
        raise ChainError(f"{name} could not start: {error}") from None

    # Icarus prints some faults and warnings with exit 0, so any text on
    # stderr fails the run.
    if result.returncode != 0 or result.stderr.strip():
        raise ChainError(
            f"{name} exited {result.returncode}\n"
            f"{result.stderr}{result.stdout}")
    return result.stdout


def simulate(folder, *sources, parameters=None):
    """Compile the sources in Icarus, run them and return the output."""
    files = [Path(source).resolve() for source in sources]
    for path in files:
        if not path.is_file():
            raise ChainError(f"file not found: {path}")

    iverilog = tool("iverilog")
    vvp      = tool("vvp")
    binary   = Path(folder).resolve() / "simulation.vvp"

    # top-level parameters, named as top.NAME
    overrides = [f"-P{name}={value}"
                 for name, value in (parameters or {}).items()]

    run([iverilog, "-g2005", *overrides, "-o", str(binary),
         *map(str, files)], folder)
    return run([vvp, "-n", str(binary)], folder)


# ==========================================================================
# Bench output
# ==========================================================================

def parse_chain(text):
    """Return the pattern, {(stage, window): value} and the stage polarity."""
    pattern  = None
    polarity = None
    samples  = {}
    done     = False

    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if done:
            raise ChainOutputError(f"line {number} after done: {line!r}")

        # pattern header
        if (len(fields) == 2 and fields[0] == "pattern" and pattern is None
                and re.fullmatch(r"[01]+", fields[1])):
            pattern = fields[1]

        # stage polarity, at most once
        elif (len(fields) == 2 and fields[0] == "polarity"
                and polarity is None and fields[1] in POLARITIES):
            polarity = fields[1]

        # one output sample
        elif (len(fields) == 4 and fields[0] == "sample"
                and fields[1].isdigit() and fields[2].isdigit()
                and fields[3] in ("0", "1", "x", "z")):
            key = (int(fields[1]), int(fields[2]))
            if key in samples:
                raise ChainOutputError(f"line {number} repeats {key}")
            samples[key] = fields[3]

        elif fields == ["done"]:
            done = True

        else:
            raise ChainOutputError(f"line {number} not understood: {line!r}")

    if pattern is None:
        raise ChainOutputError("no pattern line in the bench output")
    if not done:
        raise ChainOutputError("bench output ends before done")
    return pattern, samples, POLARITIES[polarity or "buffering"]


# ==========================================================================
# Verdict
# ==========================================================================

def stage_losses(pattern, samples, stage, inverting=False):
    """Return (bit, expected, sampled) for every bit the stage loses."""
    # each stage lags the last by a third of a period
    latency = (stage - 1) // 3

    # an inverting chain gives the pattern's complement at odd stages
    flipped = inverting and stage % 2 == 1

    losses = []
    for bit, value in enumerate(pattern):
        expected = {"0": "1", "1": "0"}[value] if flipped else value
        key = (stage, bit + latency)
        if key not in samples:
            raise ChainOutputError(
                f"no sample of stage {stage} window {key[1]}")
        if samples[key] != expected:
            losses.append((bit, expected, samples[key]))
    return losses


def first_losing_stage(pattern, samples, inverting=False):
    for stage in range(1, STAGES + 1):
        if stage_losses(pattern, samples, stage, inverting):
            return stage
    return None


def chain_losses(text):
    """Return the pattern, the last stage's losses and every sample."""
    pattern, samples, inverting = parse_chain(text)
    losses = stage_losses(pattern, samples, STAGES, inverting)
    return pattern, losses, samples


def chain_verdict(text):
    pattern, samples, inverting = parse_chain(text)
    losses = stage_losses(pattern, samples, STAGES, inverting)

    # a pattern of one value cannot show a lost bit
    if "0" not in pattern or "1" not in pattern:
        raise ChainOutputError(f"pattern {pattern} lacks a 0 or a 1")

    first = first_losing_stage(pattern, samples, inverting)
    return Verdict(not losses, first or 0, pattern, losses)


def run_chain(model, bench, folder):
    """Simulate the chain of the model in the folder and judge it."""
    text = simulate(folder, bench, model)
    (Path(folder) / SAMPLES).write_text(text)
    return chain_verdict(text)


# ==========================================================================
# Command line
# ==========================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=f"python -m {COMMAND}",
        description="Run the ten-stage three-phase chain of a Verilog model "
                    "and print whether the last stage carries the pattern.")
    parser.add_argument("model", help="Verilog model of the chained cell")
    parser.add_argument("--bench", default=str(BENCH),
                        help="chain testbench (default: %(default)s)")
    arguments = parser.parse_args(argv)

    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if folder:
            Path(folder).mkdir(parents=True, exist_ok=True)
            verdict = run_chain(arguments.model, arguments.bench, folder)
        else:
            with tempfile.TemporaryDirectory(prefix="erdiv_chain_") as folder:
                verdict = run_chain(arguments.model, arguments.bench, folder)
    except (ChainError, OSError) as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1

    print(f"propagates = {int(verdict.propagates)}")
    print(f"first_losing_stage = {verdict.first_losing_stage}")
    if verdict.losses:
        lost = ", ".join(f"{bit} ({sampled} for {expected})"
                         for bit, expected, sampled in verdict.losses)
        print(f"chain: stage {STAGES} lost bits {lost}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
