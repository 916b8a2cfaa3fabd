# ==========================================================================
# kit.py   cell frame read from the kit's standard cells
# ==========================================================================

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import KitError

KIT_NAME      = "ihp-sg13g2"
LIBRARY       = "sg13g2_stdcell"
REFERENCE     = "sg13g2_inv_1"
SITE_NAME     = "CoreSite"


# --------------------------------------------------------------------------
# kit files
# --------------------------------------------------------------------------

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit cannot be found")
    return Path(root)


def kit_dir(kit=KIT_NAME, root=None):
    path = Path(root) if root else pdk_root()
    path = path / kit
    if not path.is_dir():
        raise KitError(f"kit {kit!r} not found: {path} is not a folder")
    return path


def kit_file(relative, kit=KIT_NAME, root=None):
    path = kit_dir(kit, root) / relative
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"kit file unreadable: {path}: {error}") from error


def stdcell_paths(kit=KIT_NAME, root=None):
    base = f"libs.ref/{LIBRARY}"
    return {
        "cell_lef": kit_file(f"{base}/lef/{LIBRARY}.lef", kit, root),
        "tech_lef": kit_file(f"{base}/lef/sg13g2_tech.lef", kit, root),
        "gds":      kit_file(f"{base}/gds/{LIBRARY}.gds", kit, root),
    }


# --------------------------------------------------------------------------
# layer map
# --------------------------------------------------------------------------

LAYER_FILE = "libs.tech/klayout/tech/sg13g2.lyp"


def read_layers(kit=KIT_NAME, root=None):
    """GDS layer and datatype of every named layer in the kit's layer properties."""
    path = kit_file(LAYER_FILE, kit, root)
    text = read_text(path)
    table = {}
    for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>([^<]+)</source>", text):
        match = re.fullmatch(r"\s*(\d+)/(\d+)\s*(@\d+)?\s*", source)
        if match:
            table[name.strip()] = (int(match.group(1)), int(match.group(2)))
    if "Activ.drawing" not in table or "Metal1.drawing" not in table:
        raise KitError(f"{path}: no layer table found")
    return table


def read_via(name, kit=KIT_NAME, root=None):
    """Rectangles of a via of the tech LEF, by layer, about its origin."""
    path = stdcell_paths(kit, root)["tech_lef"]
    text = read_text(path)
    match = re.search(rf"^\s*VIA\s+{name}\b.*?$(.*?)^\s*END\s+{name}\b", text, re.S | re.M | re.I)
    if not match:
        raise KitError(f"{path}: no VIA {name}")
    rects, layer = {}, None
    for line in match.group(1).splitlines():
        words = line.replace(";", " ").split()
        if words[:1] == ["LAYER"] and len(words) > 1:
            layer = words[1]
        elif words[:1] == ["RECT"] and layer:
            if len(words) != 5:
                raise KitError(f"{path}: VIA {name} RECT not understood: {line.strip()}")
            rects[layer] = tuple(_number(w, f"VIA {name} RECT", path) for w in words[1:])
    for layer in ("Metal1", "Via1", "Metal2"):
        if layer not in rects:
            raise KitError(f"{path}: VIA {name} has no {layer} RECT")
    return rects


# --------------------------------------------------------------------------
# frame
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Span:
    low:  float
    high: float

    @property
    def width(self):
        return self.high - self.low

    @property
    def centre(self):
        return (self.low + self.high) / 2


@dataclass(frozen=True)
class Frame:
    kit:              str
    grid:             float
    site_width:       float
    height:           float
    vss_rail:         Span
    vdd_rail:         Span
    nwell:            Span
    nwell_overhang:   float
    psd_tie:          Span
    psd_pmos:         Span
    psd_overhang:     float
    tie_vss:          Span
    tie_vdd:          Span
    tie_cont_offset:  float
    tie_cont_pitch:   float
    m1_pitch:         float
    m1_offset:        float
    m2_pitch:         float
    m2_offset:        float
    root:             str = field(default="", compare=False)

    @property
    def rail_width(self):
        return self.vss_rail.width

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 6)


def _number(text, what, path):
    try:
        return float(text)
    except (TypeError, ValueError) as error:
        raise KitError(f"{path}: {what} is not a number: {text!r}") from error


def _lef_value(text, block, key, path, pair=False):
    pattern = rf"^\s*(?:LAYER|SITE)\s+{block}\b(.*?)^\s*END\s+{block}\b"
    match = re.search(pattern, text, re.S | re.M)
    if not match:
        raise KitError(f"{path}: no block {block}")
    found = re.search(rf"^\s*{key}\s+(\S+)(?:\s+BY\s+(\S+))?\s*;", match.group(1), re.M)
    if not found:
        raise KitError(f"{path}: block {block} has no {key}")
    if pair:
        if found.group(2) is None:
            raise KitError(f"{path}: {block} {key} has no height")
        return (_number(found.group(1), f"{block} {key}", path),
                _number(found.group(2), f"{block} {key}", path))
    if found.group(2) is not None:
        raise KitError(f"{path}: {block} {key} is not a single value")
    return _number(found.group(1), f"{block} {key}", path)


def _cell_boxes(layout, cell, layers, name):
    index = layout.find_layer(*layers[name])
    if index is None:
        return []
    result = []
    for shape in cell.shapes(index).each():
        if shape.is_box() or shape.is_polygon():
            result.append(shape.dbbox())
    return result


def kit_cell(gds, name):
    """The kit's GDS read whole, and one of its cells."""
    import klayout.db as kdb
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise KitError(f"kit file unreadable: {gds}: {error}") from error
    cell = layout.cell(name)
    if cell is None:
        raise KitError(f"{gds}: no cell {name}")
    return layout, cell


def read_frame(kit=KIT_NAME, root=None):
    try:
        import klayout.db as kdb
    except ImportError as error:
        raise KitError("the klayout Python module is needed to read the kit's GDS") from error

    paths = stdcell_paths(kit, root)
    layers = read_layers(kit, root)

    # site, grid and pin tracks from the LEF files
    cell_lef = read_text(paths["cell_lef"])
    tech_lef = read_text(paths["tech_lef"])
    site_w, site_h = _lef_value(cell_lef, SITE_NAME, "SIZE", paths["cell_lef"], pair=True)
    grid = re.search(r"^\s*MANUFACTURINGGRID\s+(\S+)\s*;", tech_lef, re.M)
    if not grid:
        raise KitError(f"{paths['tech_lef']}: no MANUFACTURINGGRID")
    grid = _number(grid.group(1), "MANUFACTURINGGRID", paths["tech_lef"])
    m1_pitch = _lef_value(tech_lef, "Metal1", "PITCH", paths["tech_lef"])
    m1_offset = _lef_value(tech_lef, "Metal1", "OFFSET", paths["tech_lef"])
    m2_pitch = _lef_value(tech_lef, "Metal2", "PITCH", paths["tech_lef"])
    m2_offset = _lef_value(tech_lef, "Metal2", "OFFSET", paths["tech_lef"])

    # drawn frame from the reference cell's GDS
    layout, cell = kit_cell(paths["gds"], REFERENCE)
    width = float(site_w)
    height = float(site_h)
    boundary = cell.dbbox_per_layer(layout.find_layer(*layers["prBoundary.boundary"]))
    cell_width = boundary.width()

    def full_width(name):
        return sorted((box for box in _cell_boxes(layout, cell, layers, name)
                       if box.left <= 0 and box.right >= cell_width - 1e-6),
                      key=lambda box: box.bottom)

    rails = full_width("Metal1.pin")
    ties = full_width("Activ.drawing")
    wells = _cell_boxes(layout, cell, layers, "NWell.drawing")
    implants = sorted(_cell_boxes(layout, cell, layers, "pSD.drawing"), key=lambda box: box.bottom)
    if len(rails) != 2 or len(ties) != 2 or len(wells) != 1 or len(implants) != 2:
        raise KitError(f"{paths['gds']}: {REFERENCE} does not hold two rails, two ties, "
                       f"one NWell and two pSD shapes")

    # tie contacts: offset inside the site and pitch
    tie_low = Span(ties[0].bottom, ties[0].top)
    contacts = sorted({round(box.left, 4) for box in _cell_boxes(layout, cell, layers, "Cont.drawing")
                       if tie_low.low <= box.center().y <= tie_low.high})
    if len(contacts) < 2:
        raise KitError(f"{paths['gds']}: {REFERENCE} has fewer than two tie contacts")
    pitch = min(b - a for a, b in zip(contacts, contacts[1:]))

    well = wells[0]
    return Frame(
        kit=kit, root=str(root) if root else "", grid=grid,
        site_width=width, height=height,
        vss_rail=Span(rails[0].bottom, rails[0].top),
        vdd_rail=Span(rails[1].bottom, rails[1].top),
        nwell=Span(well.bottom, well.top), nwell_overhang=-well.left,
        psd_tie=Span(implants[0].bottom, implants[0].top),
        psd_pmos=Span(implants[1].bottom, implants[1].top),
        psd_overhang=-implants[1].left,
        tie_vss=tie_low, tie_vdd=Span(ties[1].bottom, ties[1].top),
        tie_cont_offset=round(contacts[0] % pitch, 4), tie_cont_pitch=round(pitch, 4),
        m1_pitch=float(m1_pitch), m1_offset=float(m1_offset),
        m2_pitch=float(m2_pitch), m2_offset=float(m2_offset),
    )


# --------------------------------------------------------------------------
# device rows
# --------------------------------------------------------------------------

ROW_CELL = "sg13g2_nand2_1"


@dataclass(frozen=True)
class Rows:
    nmos: Span
    pmos: Span


def read_rows(kit=KIT_NAME, root=None, name=ROW_CELL):
    """NMOS and PMOS diffusion rows of a kit logic cell, its ties left out."""
    try:
        import klayout.db  # noqa: F401
    except ImportError as error:
        raise KitError("the klayout Python module is needed to read the kit's GDS") from error
    paths = stdcell_paths(kit, root)
    layers = read_layers(kit, root)
    layout, cell = kit_cell(paths["gds"], name)
    frame = read_frame(kit, root)
    tie_low, tie_high = frame.tie_vss.high, frame.tie_vdd.low
    inner = [box for box in _cell_boxes(layout, cell, layers, "Activ.drawing")
             if box.bottom >= tie_low - 1e-6 and box.top <= tie_high + 1e-6]
    well = frame.nwell.low
    nmos = [box for box in inner if box.top <= well]
    pmos = [box for box in inner if box.bottom >= well]
    if not nmos or not pmos:
        raise KitError(f"{paths['gds']}: {name} has no NMOS and PMOS diffusion rows")
    return Rows(Span(round(min(b.bottom for b in nmos), 4), round(max(b.top for b in nmos), 4)),
                Span(round(min(b.bottom for b in pmos), 4), round(max(b.top for b in pmos), 4)))
