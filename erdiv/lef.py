# ==========================================================================
# lef.py   LEF abstract written from the drawn GDS
# ==========================================================================

from pathlib import Path

from .errors import KitError
from .kit import SITE_NAME
from .kit import read_layers
from .netlist import read_spice

POWER          = {"VDD": "POWER", "VSS": "GROUND"}
ANTENNA_LAYERS = ("Activ.drawing", "GatPoly.drawing", "Cont.drawing",
                  "Metal1.drawing", "Via1.drawing", "Metal2.drawing")
FRAME_LAYERS   = ("prBoundary.boundary", "Metal1.text")
AREA_DIGITS    = 4


# --------------------------------------------------------------------------
# pin directions
# --------------------------------------------------------------------------

def directions(circuit):
    driven = {net for d in circuit.devices for net in (d.drain, d.source)}
    result = {}
    for port in circuit.ports:
        if port in POWER:
            result[port] = "INOUT"
        else:
            result[port] = "OUTPUT" if port in driven else "INPUT"
    return result


# --------------------------------------------------------------------------
# antenna areas
# --------------------------------------------------------------------------

def antenna_areas(layout, cell, table, pins):
    """Gate and diffusion area in um2 on the net of each pin's Metal1."""
    import klayout.db as kdb
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))

    def layer(name):
        index = layout.find_layer(*table[name])
        return extractor.make_layer(index, name) if index is not None else extractor.make_layer(name)

    activ, poly, cont, metal1, via1, metal2 = (layer(name) for name in ANTENNA_LAYERS)
    diffusion = activ - poly
    extractor.register(diffusion, "diffusion")

    # conductors and their contacts
    for conductor in (diffusion, poly, cont, metal1, via1, metal2):
        extractor.connect(conductor)
    for lower, upper in ((diffusion, cont), (poly, cont), (cont, metal1), (metal1, via1), (via1, metal2)):
        extractor.connect(lower, upper)
    extractor.extract_netlist()

    # gate and diffusion shapes of each pin's nets
    index = layout.find_layer(*table["Activ.drawing"])
    activ_shapes = kdb.Region(cell.begin_shapes_rec(index)) if index is not None else kdb.Region()
    top = extractor.netlist().circuit_by_name(cell.name)
    nets = [(net, extractor.shapes_of_net(net, metal1, True)) for net in top.each_net()]
    scale = layout.dbu ** 2
    areas = {}
    for port, shapes in pins.items():
        gates = kdb.Region()
        diffusions = kdb.Region()
        for net, metal in nets:
            if not metal.interacting(shapes).is_empty():
                gates += extractor.shapes_of_net(net, poly, True) & activ_shapes
                diffusions += extractor.shapes_of_net(net, diffusion, True)
        areas[port] = (gates.area() * scale, diffusions.area() * scale)
    return areas


# --------------------------------------------------------------------------
# abstract
# --------------------------------------------------------------------------

def _rects(region, dbu):
    import klayout.db as kdb
    rects = []
    for polygon in region.each_merged():
        for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            bbox = piece.bbox()
            rects.append((bbox.left * dbu, bbox.bottom * dbu, bbox.right * dbu, bbox.top * dbu))
    return sorted(rects, key=lambda r: (r[1], r[0], r[3], r[2]))


def _fmt(value, digits=3):
    text = f"{value:.{digits}f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def abstract(gds, schematic, kit="ihp-sg13g2", root=None):
    import klayout.db as kdb
    circuit = read_spice(schematic)
    table = read_layers(kit, root)
    missing = [name for name in ANTENNA_LAYERS + FRAME_LAYERS if name not in table]
    if missing:
        raise KitError(f"kit {kit} layer table lacks {', '.join(missing)}")
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(circuit.name)
    if cell is None:
        raise ValueError(f"{gds}: no cell {circuit.name}")
    dbu = layout.dbu

    def region(name):
        index = layout.find_layer(*table[name])
        return kdb.Region(cell.begin_shapes_rec(index)) if index is not None else kdb.Region()

    metal1 = region("Metal1.drawing").merged()
    metal2 = region("Metal2.drawing").merged()
    boundary = region("prBoundary.boundary").bbox()
    labels = {}
    text_index = layout.find_layer(*table["Metal1.text"])
    for shape in cell.shapes(text_index).each():
        if shape.is_text():
            labels.setdefault(shape.text_string, []).append(shape.text.trans.disp)

    pins = {}
    for port in circuit.ports:
        if port not in labels:
            raise ValueError(f"{gds}: port {port} has no label")
        found = kdb.Region()
        for point in labels[port]:
            probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            found += metal1.interacting(probe)
        if found.is_empty():
            raise ValueError(f"{gds}: label {port} is not on Metal1")
        pins[port] = found.merged()

    signals = {port: shapes for port, shapes in pins.items() if port not in POWER}
    antennas = antenna_areas(layout, cell, table, signals)
    for port, (gate, diffusion) in antennas.items():
        if gate <= 0 and diffusion <= 0:
            raise ValueError(f"{gds}: pin {port} of {circuit.name} reaches no gate and no diffusion")

    used = kdb.Region()
    for shapes in pins.values():
        used += shapes
    obstruction = metal1 - used
    return (circuit, boundary.width() * dbu, boundary.height() * dbu, pins, obstruction, metal2, dbu,
            antennas)


# --------------------------------------------------------------------------
# LEF text
# --------------------------------------------------------------------------

def antenna_lines(gate, diffusion):
    """Antenna statements of one signal pin, in the kit's order."""
    lines = []
    if diffusion > 0:
        lines.append(f"    ANTENNADIFFAREA {_fmt(diffusion, AREA_DIGITS)} LAYER Metal1 ;")
    if gate > 0:
        lines += ["    ANTENNAMODEL OXIDE1 ;",
                  f"      ANTENNAGATEAREA {_fmt(gate, AREA_DIGITS)} LAYER Metal1 ;"]
    return lines


def write_lef(gds, schematic, path, kit="ihp-sg13g2", root=None):
    circuit, width, height, pins, obstruction, metal2, dbu, antennas = abstract(gds, schematic, kit, root)
    kinds = directions(circuit)
    name = circuit.name
    lines = [
        f"# {name} abstract, generated by erdiv.lef from its drawn GDS",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {_fmt(width)} BY {_fmt(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE_NAME} ;",
    ]
    for port in circuit.ports:
        lines += [f"  PIN {port}", f"    DIRECTION {kinds[port]} ;",
                  f"    USE {POWER.get(port, 'SIGNAL')} ;"]
        if port in POWER:
            lines.append("    SHAPE ABUTMENT ;")
        else:
            lines += antenna_lines(*antennas[port])
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        RECT {' '.join(_fmt(v) for v in rect)} ;" for rect in _rects(pins[port], dbu)]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for layer, region in (("Metal1", obstruction), ("Metal2", metal2)):
        rects = _rects(region, dbu)
        if rects:
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      RECT {' '.join(_fmt(v) for v in rect)} ;" for rect in rects]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path
