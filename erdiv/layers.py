# ==========================================================================
# layers.py   GDS layer numbers from the kit's layer properties
# ==========================================================================

import re

from .errors import KitError
from .kit import KIT_NAME, kit_file, read_text

LAYER_FILE = "libs.tech/klayout/tech/sg13g2.lyp"


def read_layers(kit=KIT_NAME, root=None):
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
