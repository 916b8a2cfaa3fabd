# ==========================================================================
# test_lef.py   LEF abstracts of the drawn AND2 and an NMOS pair
# ==========================================================================

import re

import gdstk
import klayout.db as kdb
import pytest

from erdiv.errors import KitError
from erdiv.kit import read_layers
from erdiv.lef import write_lef

AND2       = "erdiv_domino_and2_p5k1_1"
DIRECTIONS = {"A": "INPUT", "B": "INPUT", "CLK": "INPUT", "X": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
USES       = {"VDD": "POWER", "VSS": "GROUND"}


def nm(value):
    return int(round(float(value) * 1000))


# ==========================================================================
# LEF reader
# ==========================================================================

HEADER = re.compile(r"(VERSION .*|BUSBITCHARS .*|DIVIDERCHAR .*|END LIBRARY)")
RECT   = re.compile(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;")


# A line outside the statements below fails the read, so that a changed
# writer cannot drop pins or obstructions unseen.
def read_lef(text):
    macro = None
    pin = None
    layer = None
    place = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        words = line.rstrip(";").split()
        if not line or line.startswith("#") or (macro is None and HEADER.fullmatch(line)):
            continue

        # macro frame
        if macro is None and words[0] == "MACRO" and len(words) == 2:
            macro = {"name": words[1], "statements": {}, "pins": {}, "obs": {}}
        elif macro is None:
            raise ValueError(f"line {number} not understood: {raw!r}")
        elif line == f"END {macro['name']}":
            if pin or place:
                raise ValueError(f"line {number}: macro ends inside a block")
            return macro

        # pins
        elif words[0] == "PIN" and len(words) == 2 and pin is None and place is None:
            pin = macro["pins"].setdefault(words[1], {"name": words[1], "rects": {}})
        elif pin and line == f"END {pin['name']}":
            pin, place = None, None
        elif pin and words[0] in ("DIRECTION", "USE", "SHAPE") and len(words) == 2:
            pin[words[0]] = words[1]
        elif pin and place is None and line == "ANTENNAMODEL OXIDE1 ;":
            pin["ANTENNAMODEL"] = "OXIDE1"
        elif pin and place is None and words[0] in ("ANTENNAGATEAREA", "ANTENNADIFFAREA") \
                and words[2:] == ["LAYER", "Metal1"]:
            pin[words[0]] = float(words[1])
        elif pin and line == "PORT":
            place, layer = pin["rects"], None
        elif place is not None and line == "END":
            place = None

        # obstructions
        elif pin is None and line == "OBS":
            place, layer = macro["obs"], None
        elif place is not None and words[0] == "LAYER" and len(words) == 2:
            layer = words[1]
            place.setdefault(layer, [])
        elif place is not None and layer and RECT.fullmatch(line):
            place[layer].append(tuple(nm(v) for v in RECT.fullmatch(line).groups()))

        # macro statements
        elif pin is None and place is None and words[0] in (
                "CLASS", "ORIGIN", "FOREIGN", "SIZE", "SYMMETRY", "SITE"):
            macro["statements"][words[0]] = " ".join(words[1:])
        else:
            raise ValueError(f"line {number} not understood: {raw!r}")
    raise ValueError("no complete MACRO")


def gds_regions(gds, name, layers):
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(name)
    if top is None:
        raise ValueError(f"{gds}: no cell {name}")
    scale = kdb.ICplxTrans(layout.dbu * 1000)

    def region(layer):
        index = layout.find_layer(*layers[layer])
        if index is None:
            return kdb.Region()
        return kdb.Region(top.begin_shapes_rec(index)).transformed(scale).merged()

    return {layer: region(layer) for layer in ("prBoundary.boundary", "Metal1.drawing", "Metal2.drawing")}


def region_of(rects):
    region = kdb.Region()
    for rect in rects:
        region.insert(kdb.Box(*rect))
    return region.merged()


def coverage_problems(macro, regions):
    problems = []
    metal1 = regions["Metal1.drawing"]
    pins_metal1 = kdb.Region()
    for name, pin in sorted(macro["pins"].items()):
        if set(pin["rects"]) != {"Metal1"}:
            problems.append(f"PIN {name} has layers {sorted(pin['rects'])}")
        for layer, rects in pin["rects"].items():
            for rect in rects:
                if layer != "Metal1" or not (region_of([rect]) - metal1).is_empty():
                    problems.append(f"PIN {name} rect {rect} is not on Metal1")
        pins_metal1 += region_of(pin["rects"].get("Metal1", []))
    for layer, region in (("Metal1", metal1), ("Metal2", regions["Metal2.drawing"])):
        covers = region_of(macro["obs"].get(layer, []))
        if layer == "Metal1":
            covers += pins_metal1
        uncovered = region - covers
        if not uncovered.is_empty():
            problems.append(f"{layer} not covered by PIN or OBS: {uncovered.bbox()}")
    return problems


@pytest.fixture(scope="module")
def and2_lef(and2_gds, and2_schematic, tmp_path_factory):
    path = tmp_path_factory.mktemp("lef") / f"{AND2}.lef"
    write_lef(and2_gds, and2_schematic, path)
    return path


@pytest.fixture(scope="module")
def macro(and2_lef):
    return read_lef(and2_lef.read_text())


@pytest.fixture(scope="module")
def regions(and2_gds, kit_layers):
    return gds_regions(and2_gds, AND2, kit_layers)


# ==========================================================================
# Abstract of the drawn AND2
# ==========================================================================

def test_first_line_names_generator(and2_lef):
    assert re.match(r"# \S+ abstract, generated by erdiv\.lef\b", and2_lef.read_text())


def test_macro_statements(macro, regions):
    box = regions["prBoundary.boundary"].bbox()
    statements = macro["statements"]
    assert macro["name"] == AND2
    assert statements["CLASS"] == "CORE"
    assert statements["SITE"] == "CoreSite"
    assert statements["SYMMETRY"] == "X Y"
    assert (box.left, box.bottom) == (0, 0)
    width, height = re.fullmatch(r"(\S+) BY (\S+)", statements["SIZE"]).groups()
    assert (nm(width), nm(height)) == (box.width(), box.height())


def test_pin_directions_and_uses(macro):
    pins = macro["pins"]
    assert sorted(pins) == sorted(DIRECTIONS)
    for name, direction in DIRECTIONS.items():
        assert pins[name].get("DIRECTION") == direction, name
        assert pins[name].get("USE") == USES.get(name, "SIGNAL"), name
    for name in USES:
        assert pins[name].get("SHAPE") == "ABUTMENT", name


def test_pins_on_metal1_and_metal_covered(macro, regions):
    assert not regions["Metal1.drawing"].is_empty()
    assert not regions["Metal2.drawing"].is_empty()
    assert coverage_problems(macro, regions) == []


# the schematic's W times L over the devices whose gate is the pin
@pytest.mark.parametrize("name", ["A", "B", "CLK", "X"])
def test_gate_area_matches_schematic(macro, and2_schematic, name):
    devices = re.findall(r"^X\S+ \S+ (\S+) .* w=(\S+)u l=(\S+)u", and2_schematic.read_text(), re.M)
    expected = sum(float(w) * float(l) for gate, w, l in devices if gate == name)
    assert expected > 0
    assert macro["pins"][name]["ANTENNAGATEAREA"] == pytest.approx(expected, abs=1e-3)
    assert macro["pins"][name]["ANTENNAMODEL"] == "OXIDE1"


def test_antenna_lines_in_kit_order(and2_lef):
    text = and2_lef.read_text()
    block = text[text.index("  PIN X"):text.index("  END X")].splitlines()
    start = block.index("    USE SIGNAL ;") + 1
    pattern = [r"    ANTENNADIFFAREA [0-9.]+ LAYER Metal1 ;", r"    ANTENNAMODEL OXIDE1 ;",
               r"      ANTENNAGATEAREA [0-9.]+ LAYER Metal1 ;", r"    PORT"]
    assert all(re.fullmatch(expected, line) for expected, line in zip(pattern, block[start:start + 4])), block


# ==========================================================================
# Antenna areas of a drawn NMOS pair
# ==========================================================================

# offset, gate width and gate length of each NMOS, unequal gate areas
PAIR     = ((0.0, 1.0, 0.13), (3.0, 0.5, 0.2))
GATE_END = 0.6
ACTIV    = 1.5


def box(cell, layers, layer, x, corners):
    x0, y0, x1, y1 = corners
    cell.add(gdstk.rectangle((x + x0, y0), (x + x1, y1), layer=layers[layer][0], datatype=layers[layer][1]))


def label(cell, layers, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layers["Metal1.text"][0], texttype=layers["Metal1.text"][1]))


# Two NMOS whose gate pads join through Via1 and Metal2; the label A sits
# on the first pad only, so the second gate counts only through Metal2.
def draw_pair(folder, floating=False):
    layers = read_layers()
    cell = gdstk.Cell("pair")
    for x, width, length in PAIR:
        box(cell, layers, "Activ.drawing", x, (0, 1.0, ACTIV, 1.0 + width))
        box(cell, layers, "GatPoly.drawing", x, (GATE_END, 0.8, GATE_END + length, 3.4))
        box(cell, layers, "GatPoly.drawing", x, (0.5, 3.0, 0.9, 3.4))
        for corners in ((0.62, 3.12, 0.78, 3.28), (0.2, 1.1, 0.36, 1.26), (1.1, 1.1, 1.26, 1.26)):
            box(cell, layers, "Cont.drawing", x, corners)
        for corners in ((0.45, 2.95, 0.95, 3.45), (0.1, 1.05, 0.5, 1.45), (1.0, 1.05, 1.4, 1.45)):
            box(cell, layers, "Metal1.drawing", x, corners)
        box(cell, layers, "Via1.drawing", x, (0.6, 3.1, 0.8, 3.3))
    box(cell, layers, "Metal2.drawing", 0, (0.45, 3.0, 3.95, 3.4))
    box(cell, layers, "Metal1.drawing", 0, (0, 3.6, 5, 3.9))
    box(cell, layers, "prBoundary.boundary", 0, (0, 0, 5, 4))
    for text, x, y in (("A", 0.7, 3.2), ("Y", 1.2, 1.25), ("VSS", 0.3, 1.25), ("VDD", 2.5, 3.75)):
        label(cell, layers, text, x, y)
    ports = "A Y VDD VSS"
    if floating:
        box(cell, layers, "Metal1.drawing", 0, (2.0, 2.0, 2.4, 2.4))
        label(cell, layers, "C", 2.2, 2.2)
        ports = "A Y C VDD VSS"

    library = gdstk.Library()
    library.add(cell)
    library.write_gds(folder / "pair.gds")
    (folder / "pair.spice").write_text(
        f".subckt pair {ports}\n"
        "XMN_one Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n"
        "XMN_two n2 A VSS VSS sg13_lv_nmos w=0.5u l=0.2u ng=1 m=1\n.ends\n")
    return folder / "pair.gds", folder / "pair.spice"


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair")
    gds, schematic = draw_pair(folder)
    return read_lef(write_lef(gds, schematic, folder / "pair.lef").read_text())["pins"]


def test_drain_diffusion_of_output(pair):
    _, width, length = PAIR[0]
    assert pair["Y"]["ANTENNADIFFAREA"] == pytest.approx((ACTIV - GATE_END - length) * width, abs=1e-4)
    assert "ANTENNAGATEAREA" not in pair["Y"] and "ANTENNAMODEL" not in pair["Y"]
    assert "ANTENNADIFFAREA" not in pair["A"]


def test_both_gates_on_one_net_count(pair):
    areas = [width * length for _, width, length in PAIR]
    assert areas[0] != areas[1]
    assert pair["A"]["ANTENNAGATEAREA"] == pytest.approx(sum(areas), abs=1e-4)


def test_pin_without_gate_or_diffusion_raises(tmp_path):
    gds, schematic = draw_pair(tmp_path, floating=True)
    with pytest.raises(ValueError, match=r"pin C of pair reaches no gate and no diffusion"):
        write_lef(gds, schematic, tmp_path / "pair.lef")


LYP = "libs.tech/klayout/tech/sg13g2.lyp"


@pytest.mark.parametrize("damage", ["garbled", "missing", "nokit"])
def test_bad_layer_table_raises(kit_folder, tmp_path, damage):
    gds, schematic = draw_pair(tmp_path)
    table = (kit_folder / LYP).read_text()
    if damage == "garbled":
        table = re.sub(r"(<name>GatPoly\.drawing</name>\s*<source>)[^<]*", r"\1GatPoly", table)
    elif damage == "missing":
        table = table.replace("<name>Via1.drawing</name>", "<name>Via1.unused</name>")
    lyp = tmp_path / "kits" / "ihp-sg13g2" / LYP
    lyp.parent.mkdir(parents=True)
    lyp.write_text(table)
    kit = "nokit" if damage == "nokit" else "ihp-sg13g2"
    message = {"garbled": "GatPoly.drawing", "missing": "Via1.drawing", "nokit": "nokit"}[damage]
    with pytest.raises(KitError, match=re.escape(message)):
        write_lef(gds, schematic, tmp_path / "pair.lef", kit=kit, root=tmp_path / "kits")


# ==========================================================================
# The checks catch a damaged abstract
# ==========================================================================

def drop_line(text, pattern):
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if re.fullmatch(pattern, line.strip()))
    return "\n".join(lines[:index] + lines[index + 1:])


def test_coverage_catches_missing_obstruction(and2_lef, regions):
    text = and2_lef.read_text()
    for layer in ("Metal1", "Metal2"):
        body = text[text.index("  OBS"):]
        body = body[body.index(f"LAYER {layer} ;"):]
        rect = next(line.strip() for line in body.splitlines() if line.strip().startswith("RECT"))
        problems = coverage_problems(read_lef(drop_line(text, re.escape(rect))), regions)
        assert any(line.startswith(f"{layer} not covered") for line in problems), problems


def test_coverage_catches_pin_off_metal1(and2_lef, regions):
    text = and2_lef.read_text()
    width = re.search(r"RECT 0 3\.56 ([0-9.]+) 4 ;", text).group(1)
    moved = text.replace(f"RECT 0 3.56 {width} 4 ;", f"RECT 0 3.56 {width} 4.005 ;")
    assert moved != text
    problems = coverage_problems(read_lef(moved), regions)
    assert problems == [f"PIN VDD rect (0, 3560, {nm(width)}, 4005) is not on Metal1"]


@pytest.mark.parametrize("damage", ["unknown statement", "no end"])
def test_reader_rejects_damaged_lef(and2_lef, damage):
    text = and2_lef.read_text()
    if damage == "unknown statement":
        text = text.replace("  SITE CoreSite ;", "  SITE CoreSite ;\n  SITES CoreSite ;")
    else:
        text = text[:text.index(f"END {AND2}")]
    with pytest.raises(ValueError):
        read_lef(text)


# ==========================================================================
# Missing port label
# ==========================================================================

def test_missing_label_raises(and2_gds, and2_schematic, kit_layers, tmp_path):
    layout = kdb.Layout()
    layout.read(str(and2_gds))
    shapes = layout.cell(AND2).shapes(layout.find_layer(*kit_layers["Metal1.text"]))
    labels = [shape for shape in shapes.each() if shape.is_text() and shape.text_string == "B"]
    assert len(labels) == 1
    shapes.erase(labels[0])
    layout.write(str(tmp_path / "unlabelled.gds"))

    target = tmp_path / "unlabelled.lef"
    with pytest.raises(ValueError, match=r"\bB\b.*label"):
        write_lef(tmp_path / "unlabelled.gds", and2_schematic, target)
    assert not target.exists()
