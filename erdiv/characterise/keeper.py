# ==========================================================================
# keeper.py   hold bench on a Magic extraction of the drawn cell
# ==========================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import hold, measure, spice

ROOT      = Path(__file__).resolve().parents[2]
SCRIPT    = ROOT / "erdiv" / "magic" / "extract.tcl"
RCFILE    = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
COMMAND   = "python -m erdiv.characterise.keeper"
CORNERS   = ("tt", "ss")
FINISHED  = re.compile(r"^EXTRACT FINISHED$", re.M)
FAILED    = re.compile(r"^EXTRACT FAILED: (.*)$", re.M)
DEVICE    = re.compile(r"^X\S+\s+(?:\S+\s+){4}sg13_(?:lv|hv)_[np]mos\b", re.M | re.I)

# exit codes
LOST      = 1
BROKEN    = 2


class KeeperError(Exception):
    pass


# ==========================================================================
# Extraction
# ==========================================================================

def extract(cell, gds, folder):
    """A flat ngspice netlist of the drawn cell from Magic, in its own folder."""
    gds, folder = Path(gds).resolve(), Path(folder)
    if not gds.is_file():
        raise KeeperError(f"{gds}: no layout; make cells writes it")
    if not SCRIPT.is_file():
        raise KeeperError(f"{SCRIPT}: no extraction script")
    rcfile = spice.pdk_root() / RCFILE
    if not rcfile.is_file():
        raise KeeperError(f"{rcfile}: no Magic start-up file in the kit")
    if shutil.which("magic") is None:
        raise KeeperError("magic is not on PATH")

    # a netlist or .ext file from an earlier run must never stand in for this one
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    netlist = folder / f"{cell}.spice"
    environment = dict(os.environ, HOME=str(folder), ERDIV_GDS=str(gds), ERDIV_CELL=cell,
                       ERDIV_NETLIST=str(netlist))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)],
                          cwd=folder, env=environment, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (folder / "magic.log").write_text(log)
    failed = FAILED.search(log)
    if failed:
        raise KeeperError(f"Magic: {failed.group(1).strip()}; see {folder / 'magic.log'}")
    if done.returncode != 0 or not FINISHED.search(log):
        raise KeeperError(f"Magic stopped early (exit {done.returncode}); see {folder / 'magic.log'}")
    if not netlist.is_file() or not netlist.read_text(errors="replace").strip():
        raise KeeperError(f"Magic wrote no netlist {netlist}")
    if not DEVICE.search(netlist.read_text(errors="replace")):
        raise KeeperError(f"{netlist}: no MOS device of the kit")
    hold.subckt_ports(netlist, cell)
    return netlist


# ==========================================================================
# Hold at each corner
# ==========================================================================

def check(cell, gds, folder):
    """Extract, then run the hold bench at tt and ss: {corner: hold figures}."""
    bench = hold.cell_of(cell)
    table = spice.corners()
    missing = [name for name in CORNERS if name not in table]
    if missing:
        raise KeeperError(f"the limits name no corner {', '.join(missing)}")
    netlist = extract(cell, gds, Path(folder) / "magic")
    results = {}
    for name in CORNERS:
        corner = table[name]
        header = spice.header(corner).rstrip("\n").split("\n")
        results[name] = hold.run(cell, netlist, header, corner.vdd, Path(folder) / name)
    return bench, results


def lost_lines(cell, bench, results):
    """One line for each corner at which an output left its rail."""
    lines = []
    for name, result in results.items():
        if result["holds"]:
            continue
        others = [port for port in bench.inputs if port != result["input"]]
        rest = f", {' and '.join(others)} at VDD" if others else ""
        lines.append(f"hold lost: {result['output']} moved {result['worst'] * 1e3:.1f} mV from "
                     f"{bench.outputs[result['output']]} at {name} with {result['input']} held at "
                     f"{hold.NOISE:g} V{rest} ({cell}, Magic extraction)")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("cell")
    parser.add_argument("--gds", help="layout (default build/gds/CELL.gds)")
    parser.add_argument("--folder", help="run folder (default build/keeper/CELL)")
    args = parser.parse_args(argv)
    gds = Path(args.gds) if args.gds else ROOT / "build" / "gds" / f"{args.cell}.gds"
    folder = Path(args.folder) if args.folder else ROOT / "build" / "keeper" / args.cell
    try:
        bench, results = check(args.cell, gds, folder)
    except (KeeperError, hold.HoldError, spice.SpiceError, measure.MeasureError) as error:
        print(f"keeper: {error}", file=sys.stderr)
        return BROKEN
    for name, result in results.items():
        print(f"holds_{name} = {int(result['holds'])}")
        print(f"worst_mv_{name} = {result['worst'] * 1e3:.3f}")
        print(f"{name} {hold.describe(args.cell, bench, result)}")
    lines = lost_lines(args.cell, bench, results)
    for line in lines:
        print(line)
    return LOST if lines else 0


if __name__ == "__main__":
    sys.exit(main())
