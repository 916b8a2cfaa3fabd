# ==========================================================================
# test_lef.py   LEF abstract of the drawn AND2 against its GDS
# ==========================================================================

import re

import klayout.db as kdb
import pytest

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
