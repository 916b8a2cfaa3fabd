# ==========================================================================
# spice.py   corners, ngspice runs and waveform files
# ==========================================================================

import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT    = Path(__file__).resolve().parents[2]
LIMITS  = ROOT / "signoff" / "erdiv.limits.toml"
MODELS  = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI    = "ihp-sg13g2/libs.tech/ngspice/osdi"

# ngspice lines that void a run
FATAL   = re.compile(r"^\s*(error|fatal)|could not find a valid modelname|"
                     r"timestep too small|singular matrix|no such vector|"
                     r"simulation\(s\) aborted|unknown subckt|can't find model|"
                     r"not a valid \S+ instance line", re.I | re.M)


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float


# --------------------------------------------------------------------------
# corners of the specification
# --------------------------------------------------------------------------

def corners(path=LIMITS):
    """The corners that the locked limits name, by name."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no limits file to read the corners from")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path}: {error}") from None
    found = {}
    for entry in table.get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"],
                                          float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise SpiceError(f"{path}: corner {entry.get('name', '?')} lacks {error}") from None
    if not found:
        raise SpiceError(f"{path}: names no corner")
    return found


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / MODELS / "cornerMOSlv.lib").is_file():
        raise SpiceError(f"{root / MODELS}: the kit's ngspice models are missing (PDK_ROOT)")
    return root


def header(corner):
    """Model, temperature and supply lines of a deck at one corner."""
    folder = pdk_root() / MODELS
    return "\n".join([
        f".lib {folder}/cornerMOSlv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]) + "\n"


def spiceinit():
    """Start-up lines: one thread, and the kit's compiled device models."""
    folder = pdk_root() / OSDI
    models = sorted(folder.glob("*.osdi"))
    if not models:
        raise SpiceError(f"{folder}: no compiled device models")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck"] +
                     [f"osdi {path}" for path in models]) + "\n"


# --------------------------------------------------------------------------
# one run
# --------------------------------------------------------------------------

def run(folder, deck, name="run"):
    """Run one deck in its own folder; any ngspice error voids the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SpiceError(f"{folder / name}.sp: ngspice exit {done.returncode}; see {name}.log")
    fatal = FATAL.search(log)
    if fatal:
        raise SpiceError(f"{folder / name}.sp: {fatal.group(0).strip()}; see {name}.log")
    return log


# --------------------------------------------------------------------------
# waveform files from wrdata
# --------------------------------------------------------------------------

def read_waves(path, names):
    """Columns of an ngspice wrdata file (one scale, vector names on top)."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no waveform file")
    lines = path.read_text().split("\n")
    heading = lines[0].split() if lines else []
    if not heading or heading[0] != "time":
        raise SpiceError(f"{path}: first line is not a heading that starts with time")
    missing = [name for name in names if name not in heading]
    if missing:
        raise SpiceError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(heading):
            raise SpiceError(f"{path}:{number}: {len(words)} values under {len(heading)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SpiceError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(rows) < 2:
        raise SpiceError(f"{path}: fewer than two time points")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise SpiceError(f"{path}: a value that is not finite")
    steps = numpy.diff(table[:, 0])
    if numpy.any(steps < 0):
        raise SpiceError(f"{path}: time runs backwards")

    # ngspice may print a breakpoint twice; the later sample stands
    table = table[numpy.concatenate([steps > 0, [True]])]
    return {name: table[:, heading.index(name)] for name in ["time"] + list(names)}
