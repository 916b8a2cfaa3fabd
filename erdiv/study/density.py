# ==========================================================================
# density.py   cell area and AND2 delay beside the kit's cells
# ==========================================================================

import re
import time
from pathlib import Path

from ..characterise import sizing, spice
from ..kit import kit_file, read_text
from ..netlist import read_spice
from .report import ROOT, StudyError, run_info, run_section, sha256, shown, table

CELLS      = ["erdiv_domino_and2_p5k1_1", "erdiv_doe_nand2_p5k1_1", "erdiv_tspc_dff_1", "erdiv_tspc_div2_1"]
KIT_CELLS  = ["sg13g2_and2_1", "sg13g2_nand2_1", "sg13g2_dfrbp_1"]
KIT_CDL    = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
KIT_LEF    = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
STATIC_OR8 = 29.03          # um2, the best static OR8 of kit cells
LIMIT      = 2.9            # um2 per um of gate width, the kit's densest cells
DOC        = ROOT / "doc" / "study" / "density.rst"
COMMAND    = "python -m erdiv.study.density"
TITLE      = "Table 3."


# ==========================================================================
# Areas and gate widths
# ==========================================================================

def lef_size(text, name, where):
    """Width and height of a macro in LEF text."""
    match = re.search(rf"^MACRO\s+{name}\b(.*?)^END\s+{name}\b", text, re.S | re.M)
    if not match:
        raise StudyError(f"{where}: no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(1), re.M)
    if not size:
        raise StudyError(f"{where}: MACRO {name} has no SIZE")
    try:
        return float(size.group(1)), float(size.group(2))
    except ValueError as error:
        raise StudyError(f"{where}: MACRO {name} SIZE not understood: {size.group(0).strip()}") from error


def cdl_gate_width(text, name, where):
    """Total gate width in um of a subcircuit in CDL text, each device's w= times its m=."""
    match = re.search(rf"^\.SUBCKT\s+{name}\s.*?$(.*?)^\.ENDS", text, re.S | re.M | re.I)
    if not match:
        raise StudyError(f"{where}: no .SUBCKT {name}")
    body = match.group(1).replace("\n+", " ")
    total = 0.0
    devices = 0
    for line in body.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("M"):
            continue
        width = re.search(r"\bw=([0-9.]+)(u|n)\b", line, re.I)
        count = re.search(r"\bm=(\d+)\b", line, re.I)
        if not width:
            raise StudyError(f"{where}: {name}: device line without a width: {line.strip()}")
        scale = 1.0 if width.group(2).lower() == "u" else 1e-3
        total += float(width.group(1)) * scale * (int(count.group(1)) if count else 1)
        devices += 1
    if not devices:
        raise StudyError(f"{where}: {name} holds no device")
    return round(total, 4)


def entry(name, width, height, gates):
    area = width * height
    return {"name": name, "width": width, "area": area, "gate_width": gates, "density": area / gates}


def own_cells(build, root=ROOT):
    found = []
    for name in CELLS:
        lef = Path(build) / "lef" / f"{name}.lef"
        if not lef.is_file():
            raise StudyError(f"{lef}: no LEF; run make cells first")
        width, height = lef_size(lef.read_text(), name, lef)
        circuit = read_spice(Path(root) / "cells" / f"{name}.spice")
        found.append(entry(name, width, height, round(sum(d.width for d in circuit.devices), 4)))
    return found


def kit_cells(kit_root=None):
    cdl_path = kit_file(KIT_CDL, root=kit_root)
    lef_path = kit_file(KIT_LEF, root=kit_root)
    cdl, lef = read_text(cdl_path), read_text(lef_path)
    return [entry(name, *lef_size(lef, name, lef_path), cdl_gate_width(cdl, name, cdl_path))
            for name in KIT_CELLS]


# ==========================================================================
# Delay
# ==========================================================================

def delays(build, corner):
    """CLK to X of the Domino AND2 and A to X of sg13g2_and2_1, both into 5 fF, on their
    signoff extract netlists."""
    extracted = (Path(build) / "extracted").resolve()
    own = extracted / f"{CELLS[0]}.spice"
    kit = extracted / f"{sizing.KIT_CELL}.spice"
    for path in (own, kit):
        if not path.is_file():
            raise StudyError(f"{path}: no extracted netlist; run make extract first")
    folder = Path(build) / "runs" / "density"
    spice.run(folder / "own", sizing.point_deck(CELLS[0], own, corner), "point")
    point = sizing.point_figures(spice.read_waves(folder / "own" / "wave.txt", sizing.POINT_VECTORS), corner.vdd)
    spice.run(folder / "kit", sizing.kit_deck(kit, corner), "kit")
    kit_figures = sizing.kit_figures(spice.read_waves(folder / "kit" / "wave.txt", sizing.KIT_VECTORS), corner.vdd)
    return point["clk_x"], kit_figures["a_x_rise"], {shown(own): sha256(own), shown(kit): sha256(kit)}


# ==========================================================================
# Report
# ==========================================================================

def area_rows(own, kit):
    rows = []
    for item in own + kit:
        verdict = "" if item["name"] in KIT_CELLS else ("over" if item["density"] > LIMIT else "within")
        rows.append([item["name"], f"{item['width']:.2f}", f"{item['area']:.2f}", f"{item['gate_width']:.2f}",
                     f"{item['density']:.2f}", verdict])
    return rows


def write(own, kit, clk_x, a_x, hashes, run, doc=DOC):
    lines = [
        f".. generated by {COMMAND} from the built LEF, the schematics, the kit's LEF and CDL, "
        "and the extracted netlists; do not edit",
        "",
        "Cell Density Beside the Kit",
        "===========================",
        "",
        "1 Area",
        "------",
        "",
        "Table 1 gives each cell's width and area from its LEF, the total gate width of its "
        "schematic and the area it spends for each um of gate width, beside three kit cells "
        "whose area comes from the kit's LEF and whose gate width comes from the kit's CDL. "
        f"A cell over {LIMIT} um2 per um of gate width is marked over. The best static OR8 of "
        f"kit cells takes {STATIC_OR8:.2f} um2.",
        "",
        ".. table:: Table 1. Area and gate width",
        "",
        *table(["Cell", "Width (um)", "Area (um2)", "Gate width (um)", "um2 per um", "Limit"],
               area_rows(own, kit)),
        "",
        "2 Delay",
        "-------",
        "",
        f"Table 2 gives the delay from CLK to X of {CELLS[0]} and from A to X of "
        f"{sizing.KIT_CELL} with B high, each rising into 5 fF at tt (1.20 V, 25 C), on the "
        "netlists that ``signoff extract`` wrote for both, with the decks of the sizing sweep.",
        "",
        ".. table:: Table 2. Delay into 5 fF at tt",
        "",
        *table(["Cell", "Arc", "Delay (ps)"],
               [[CELLS[0], "CLK to X", f"{clk_x * 1e12:.1f}"],
                [sizing.KIT_CELL, "A to X", f"{a_x * 1e12:.1f}"]]),
        "",
        f"The ratio is {clk_x / a_x:.2f}.",
        "",
        *run_section(run, TITLE, "netlist", hashes),
    ]
    doc = Path(doc)
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text("\n".join(lines))
    return doc


def main(argv=None):
    import argparse
    import sys
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--build", default="build")
    parser.add_argument("--doc", default=str(DOC))
    args = parser.parse_args(argv)
    start = time.time()
    try:
        corner = spice.corners()["tt"]
        own = own_cells(args.build)
        kit = kit_cells()
        clk_x, a_x, hashes = delays(args.build, corner)
    except (StudyError, spice.SpiceError, OSError) as error:
        print(f"density: {error}", file=sys.stderr)
        return 1
    run = run_info(COMMAND, 1, 2, time.time() - start)
    path = write(own, kit, clk_x, a_x, hashes, run, args.doc)
    print(f"density: wrote {path}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
