# ==========================================================================
# rules.py   layout rule values from the kit's DRC deck
# ==========================================================================

import json

from .errors import KitError
from .kit import KIT_NAME, kit_file, read_text

RULE_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# rules the generator draws to, by the layout rules document's names
USED = [
    "Act.a", "Act.b", "Act.c",
    "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Gat.e",
    "pSD.c", "pSD.d", "pSD.i", "pSD.j",
    "NW.c", "NW.d",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f",
    "M1.a", "M1.b", "M1.c1", "M1.d",
    "V1.a", "V1.b", "V1.c", "V1.c1",
    "M2.a", "M2.b", "M2.c", "M2.d",
]

# the deck's key for a rule whose Metal2 values are shared by Metal2 to Metal5
ALIASES = {"M2": "Mn"}


def read_rules(kit=KIT_NAME, root=None):
    path = kit_file(RULE_FILE, kit, root)
    try:
        table = json.loads(read_text(path))["drc_rules"]
    except (ValueError, KeyError) as error:
        raise KitError(f"{path}: no drc_rules table: {error}") from error
    rules = {}
    for name in USED:
        layer, letter = name.split(".")
        key = f"{ALIASES.get(layer, layer)}_{letter}"
        if key not in table:
            raise KitError(f"{path}: rule {name} ({key}) not found")
        rules[name] = float(table[key])
    return rules
