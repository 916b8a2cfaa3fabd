# ==========================================================================
# test_kit.py   drawn cell frame against the kit's standard cells
# ==========================================================================

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from erdiv.cell import write_gds
from erdiv.devices import build_template
from erdiv.errors import KitError
from erdiv.kit import read_frame


# ==========================================================================
# Kit files and readers
# ==========================================================================

KIT         = "ihp-sg13g2"
LIBRARY     = "libs.ref/sg13g2_stdcell"
CELL_LEF    = f"{LIBRARY}/lef/sg13g2_stdcell.lef"
TECH_LEF    = f"{LIBRARY}/lef/sg13g2_tech.lef"
KIT_GDS     = f"{LIBRARY}/gds/sg13g2_stdcell.gds"
LAYER_FILE  = "libs.tech/klayout/tech/sg13g2.lyp"
REFERENCE   = "sg13g2_inv_1"
SITE        = "CoreSite"
AND2        = "erdiv_domino_and2_p5k1_1"
RAILS       = ("VDD", "VSS")
SIGNALS     = ("A", "B", "CLK", "X")


class FrameReadError(Exception):
    pass


def nm(value):
    return int(round(float(value) * 1000))


def lef_block(text, opener, name, path):
    lines = text.splitlines()
    for start, line in enumerate(lines):
        if re.fullmatch(rf"\s*{opener}\s+{name}\s*", line):
            for end in range(start + 1, len(lines)):
                if re.fullmatch(rf"\s*END\s+{name}\s*", lines[end]):
                    return lines[start + 1:end]
            raise FrameReadError(f"{path}: {opener} {name} has no END")
    raise FrameReadError(f"{path}: no {opener} {name}")


def lef_statement(lines, key, path, pattern=r"([-0-9.]+)"):
    found = [re.fullmatch(rf"\s*{key}\s+{pattern}\s*;\s*", line) for line in lines]
    found = [match for match in found if match]
    if len(found) != 1:
        raise FrameReadError(f"{path}: expected one {key} statement, found {len(found)}")
    return found[0].groups()


def lef_pin_rects(lines, pin, path):
    body = []
    for start, line in enumerate(lines):
        if re.fullmatch(rf"\s*PIN\s+{pin}\s*", line):
            for end in range(start + 1, len(lines)):
                if re.fullmatch(rf"\s*END\s+{pin}\s*", lines[end]):
                    body = lines[start + 1:end]
                    break
    rects = []
    for line in body:
        match = re.fullmatch(r"\s*RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s*;\s*", line)
        if match:
            rects.append(tuple(nm(v) for v in match.groups()))
    if not rects:
        raise FrameReadError(f"{path}: PIN {pin} of the reference cell has no RECT")
    return rects


# ==========================================================================
# Frame measurement
# ==========================================================================

def shapes_of(layout, top, table, name):
    index = layout.find_layer(*table[name])
    if index is None:
        return []
    boxes = []
    for shape in top.shapes(index).each():
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            box = shape.dbbox()
            boxes.append((nm(box.left), nm(box.bottom), nm(box.right), nm(box.top)))
    return sorted(set(boxes), key=lambda b: (b[1], b[0], b[3], b[2]))


def labels_of(layout, top, table):
    index = layout.find_layer(*table["Metal1.text"])
    if index is None:
        return []
    return [(shape.text_string, nm(shape.text_dpos.x), nm(shape.text_dpos.y))
            for shape in top.shapes(index).each() if shape.is_text()]


def inside(x, y, box):
    return box[0] <= x <= box[2] and box[1] <= y <= box[3]


# Values are in nanometres with edges taken from the cell boundary, so that
# cells of any width compare with the kit's reference cell.
def measure(gds, name, table, site_width):
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(name)
    if top is None:
        raise FrameReadError(f"{gds}: no cell {name}")

    boundaries = shapes_of(layout, top, table, "prBoundary.boundary")
    if len(boundaries) != 1:
        raise FrameReadError(f"{gds}: {name} has {len(boundaries)} boundary shapes")
    x0, y0, x1, y1 = boundaries[0]
    width = x1 - x0
    labels = labels_of(layout, top, table)

    # rails: the Metal1 pin under each rail label
    rails = {}
    for net in RAILS:
        points = [(x, y) for text, x, y in labels if text == net]
        found = {box for box in shapes_of(layout, top, table, "Metal1.pin")
                 for x, y in points if inside(x, y, box)}
        if len(points) != 1 or len(found) != 1:
            raise FrameReadError(f"{gds}: {name} has {len(points)} {net} labels on "
                               f"{len(found)} Metal1 pin shapes")
        box = found.pop()
        rails[net] = (box[1], box[3], x0 - box[0], box[2] - x1)

    # well and implant edges and overhangs
    wells = [(b[1], b[3], x0 - b[0], b[2] - x1) for b in shapes_of(layout, top, table, "NWell.drawing")]
    implants = [(b[1], b[3], x0 - b[0], b[2] - x1) for b in shapes_of(layout, top, table, "pSD.drawing")]

    # tie diffusion across the cell and its contacts
    ties = [b for b in shapes_of(layout, top, table, "Activ.drawing") if b[0] <= x0 and b[2] >= x1]
    contacts = shapes_of(layout, top, table, "Cont.drawing")
    tie_contacts = []
    for tie in ties:
        xs = {(c[0] - x0) % site_width for c in contacts
              if tie[1] <= (c[1] + c[3]) / 2 <= tie[3]}
        tie_contacts.append(tuple(sorted(xs)))

    return {
        "origin":       (x0, y0),
        "height":       y1 - y0,
        "width":        width,
        "VDD rail":     rails["VDD"],
        "VSS rail":     rails["VSS"],
        "NWell":        wells,
        "pSD":          implants,
        "tie Activ":    [(b[1], b[3], x0 - b[0], b[2] - x1) for b in ties],
        "tie contacts": tie_contacts,
        "labels":       labels,
        "pins":         shapes_of(layout, top, table, "Metal1.pin"),
    }


def read_kit(kit_folder, table):
    cell_path = kit_folder / CELL_LEF
    cell_text = cell_path.read_text()
    site = lef_block(cell_text, "SITE", SITE, cell_path)
    site_width, site_height = (nm(v) for v in lef_statement(site, "SIZE", cell_path,
                                                              r"([-0-9.]+)\s+BY\s+([-0-9.]+)"))
    macro = lef_block(cell_text, "MACRO", REFERENCE, cell_path)
    macro_width, _ = (nm(v) for v in lef_statement(macro, "SIZE", cell_path,
                                                    r"([-0-9.]+)\s+BY\s+([-0-9.]+)"))
    lef_rails = {}
    for net in RAILS:
        full = [r for r in lef_pin_rects(macro, net, cell_path) if r[0] <= 0 and r[2] >= macro_width]
        if len(full) != 1:
            raise FrameReadError(f"{cell_path}: PIN {net} of {REFERENCE} has {len(full)} full-width rects")
        rect = full[0]
        lef_rails[net] = (rect[1], rect[3], -rect[0], rect[2] - macro_width)

    tech_path = kit_folder / TECH_LEF
    tech_text = tech_path.read_text()
    grid = {}
    for layer in ("Metal1", "Metal2"):
        block = lef_block(tech_text, "LAYER", layer, tech_path)
        grid[layer] = tuple(nm(lef_statement(block, key, tech_path)[0]) for key in ("PITCH", "OFFSET"))

    reference = measure(kit_folder / KIT_GDS, REFERENCE, table, site_width)
    return {"table": table, "site width": site_width, "site height": site_height,
            "LEF rails": lef_rails, "grid": grid, "reference": reference}


FRAME_KEYS = ("VDD rail", "VSS rail", "NWell", "pSD", "tie Activ", "tie contacts")


def frame_differences(kit, cell):
    found = []
    if cell["origin"] != (0, 0):
        found.append(f"origin {cell['origin']} is not (0, 0)")
    if cell["height"] != kit["site height"]:
        found.append(f"height {cell['height']} nm, site height {kit['site height']} nm")
    if cell["width"] <= 0 or cell["width"] % kit["site width"]:
        found.append(f"width {cell['width']} nm is not a whole number of {kit['site width']} nm sites")
    for key in FRAME_KEYS:
        if cell[key] != kit["reference"][key]:
            found.append(f"{key}: cell {cell[key]}, {REFERENCE} {kit['reference'][key]}")
    for net in RAILS:
        if cell[f"{net} rail"] != kit["LEF rails"][net]:
            found.append(f"{net} rail: cell {cell[net + ' rail']}, kit LEF {kit['LEF rails'][net]}")
    return found


def stray_labels(cell, signals=SIGNALS):
    """Signal labels that are missing, doubled or on no Metal1 pin. A user's block routes
    on the platform's stock tracks, so a label need not lie on a grid crossing."""
    found = []
    for net in signals:
        points = [(x, y) for text, x, y in cell["labels"] if text == net]
        if len(points) != 1:
            found.append(f"{net}: {len(points)} labels")
            continue
        x, y = points[0]
        if not any(inside(x, y, pin) for pin in cell["pins"]):
            found.append(f"{net}: label at ({x}, {y}) nm is on no Metal1 pin")
    return found


@pytest.fixture(scope="module")
def kit(kit_folder, kit_layers):
    return read_kit(kit_folder, kit_layers)


@pytest.fixture(scope="module")
def and2_frame(kit, and2_gds):
    return measure(and2_gds, AND2, kit["table"], kit["site width"])


# ==========================================================================
# Frame of the drawn AND2
# ==========================================================================

def test_kit_rails_agree_between_lef_and_gds(kit):
    for net in RAILS:
        assert kit["reference"][f"{net} rail"] == kit["LEF rails"][net]


def test_frame_matches_kit(kit, and2_frame):
    assert frame_differences(kit, and2_frame) == []


def test_frame_keeps_tie_contacts(kit, and2_frame):
    assert len(and2_frame["tie contacts"]) == 2
    assert all(and2_frame["tie contacts"])


def test_signal_labels_on_pins(and2_frame):
    assert stray_labels(and2_frame) == []


# ==========================================================================
# The comparison catches a changed frame
# ==========================================================================

def damaged_copy(gds, target, table, layer, select, dx=0, dy=0, label=None):
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(AND2)
    index = layout.find_layer(*table[layer])
    moved = 0
    for shape in list(top.shapes(index).each()):
        if shape.is_text() and shape.text_string == label:
            shape.transform(kdb.Trans(dx, dy))
            moved += 1
        elif not shape.is_text() and label is None and select(shape.bbox()):
            shape.transform(kdb.Trans(dx, dy))
            moved += 1
    assert moved == 1, f"{moved} shapes moved on {layer}"
    layout.write(str(target))
    return target


MOVES = {
    "rail_moved":        ("Metal1.pin",    lambda box: box.bottom > 3000, 0, 10, "VDD rail"),
    "nwell_moved":       ("NWell.drawing", lambda box: True,              5, 0,  "NWell"),
    "psd_moved":         ("pSD.drawing",   lambda box: box.bottom > 1000, 0, -5, "pSD"),
    "tie_contact_moved": ("Cont.drawing",  lambda box: box.bottom < 0 and box.left < 480, 5, 0, "tie contacts"),
}


@pytest.mark.parametrize("case", list(MOVES))
def test_comparison_catches_moved_shape(kit, and2_gds, tmp_path, case):
    layer, select, dx, dy, part = MOVES[case]
    table = kit["table"]
    copy = damaged_copy(and2_gds, tmp_path / "moved.gds", table, layer, select, dx, dy)
    found = frame_differences(kit, measure(copy, AND2, table, kit["site width"]))
    assert any(line.startswith(part) for line in found), found


def test_comparison_catches_moved_label(kit, and2_gds, tmp_path):
    table = kit["table"]
    copy = damaged_copy(and2_gds, tmp_path / "label.gds", table, "Metal1.text",
                        None, dx=-20000, label="B")
    found = stray_labels(measure(copy, AND2, table, kit["site width"]))
    assert len(found) == 1
    assert re.fullmatch(r"B: label at \(-?\d+, -?\d+\) nm is on no Metal1 pin", found[0]), found


def test_comparison_catches_missing_label(and2_frame):
    found = stray_labels(and2_frame, signals=SIGNALS + ("Q",))
    assert found == ["Q: 0 labels"]


def test_comparison_catches_width_and_height(kit, and2_frame):
    narrow = dict(and2_frame, width=and2_frame["width"] - 5)
    tall = dict(and2_frame, height=and2_frame["height"] + 5)
    assert any(line.startswith("width") for line in frame_differences(kit, narrow))
    assert any(line.startswith("height") for line in frame_differences(kit, tall))


def test_measure_fails_without_boundary(kit, and2_gds, tmp_path):
    layout = kdb.Layout()
    layout.read(str(and2_gds))
    layout.cell(AND2).shapes(layout.find_layer(*kit["table"]["prBoundary.boundary"])).clear()
    layout.write(str(tmp_path / "open.gds"))
    with pytest.raises(FrameReadError, match="boundary"):
        measure(tmp_path / "open.gds", AND2, kit["table"], kit["site width"])


def test_lef_reader_fails_on_missing_block(tmp_path):
    with pytest.raises(FrameReadError, match="no SITE CoreSite"):
        lef_block("VERSION 5.8 ;\nEND LIBRARY\n", "SITE", SITE, tmp_path / "short.lef")


# ==========================================================================
# Missing and damaged kit
# ==========================================================================

def test_no_kit_names_missing_path(kit_folder):
    missing = kit_folder.parent / "nokit"
    with pytest.raises(KitError) as caught:
        read_frame(kit="nokit")
    assert str(missing) in str(caught.value)


def test_empty_pdk_root_names_missing_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError) as caught:
        read_frame()
    assert str(tmp_path / KIT) in str(caught.value)


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        read_frame()


# kit of symbolic links with one file replaced
def linked_kit(root, kit_folder, relative, damage):
    parts = Path(relative).parts
    source, folder = kit_folder, root / KIT
    folder.mkdir()
    for depth, part in enumerate(parts):
        for entry in source.iterdir():
            if entry.name != part:
                (folder / entry.name).symlink_to(entry)
        if depth == len(parts) - 1:
            (folder / part).write_bytes(damage((source / part).read_bytes()))
        else:
            source, folder = source / part, folder / part
            folder.mkdir()
    return root / KIT / relative


def replace_line(pattern, line):
    def damage(data):
        text, count = re.subn(pattern, line, data.decode(), count=1, flags=re.M)
        assert count == 1, pattern
        return text.encode()
    return damage


DAMAGE = {
    "cell_lef_text":            (CELL_LEF, lambda data: b"this is not a LEF file\n"),
    "cell_lef_binary":          (CELL_LEF, lambda data: bytes(range(256)) * 4),
    "cell_lef_empty":           (CELL_LEF, lambda data: b""),
    "tech_lef_text":            (TECH_LEF, lambda data: b"LAYER Metal1\nEND Metal1\n"),
    "site_size_without_height": (CELL_LEF, replace_line(r"^(\s*SIZE\s+0\.48) BY 3\.78 ;", r"\1 ;")),
    "site_size_garbled_number": (CELL_LEF, replace_line(r"^(\s*SIZE\s+)0\.48 BY", r"\g<1>0.4.8 BY")),
    "kit_gds_text":             (KIT_GDS,  lambda data: b"not a stream file\n" * 8),
    "layer_file_text":          (LAYER_FILE, lambda data: b"<layer-properties>\n</layer-properties>\n"),
}


def test_linked_kit_reads_like_kit(tmp_path, kit_folder, monkeypatch):
    linked_kit(tmp_path, kit_folder, CELL_LEF, lambda data: data)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert read_frame() == read_frame(root=kit_folder.parent)


@pytest.mark.parametrize("case", list(DAMAGE))
def test_damaged_kit_raises_kit_error(tmp_path, kit_folder, monkeypatch, case):
    relative, damage = DAMAGE[case]
    damaged = linked_kit(tmp_path, kit_folder, relative, damage)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError) as caught:
        read_frame()
    assert str(damaged) in str(caught.value)


# ==========================================================================
# Kit given by folder
# ==========================================================================

def test_template_from_root_writes_gds(kit_folder, and2_layout, monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    template = build_template(root=kit_folder.parent)
    path = write_gds(and2_layout, template, tmp_path / f"{AND2}.gds")
    assert path.stat().st_size > 0
