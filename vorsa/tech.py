# ----------------------------------------------------------------------
# tech.py               Kit layers and layout rules
# ----------------------------------------------------------------------
import json
import os
import re
from pathlib import Path

from .errors import VorsaError
from .files import read_text

KIT = "ihp-sg13g2"

# ----------------------------------------------------------------------
# Layout rules used by the generators
# ----------------------------------------------------------------------
# Rule names and values from the kit's layout rules. The .dig and
# .digibnd variants hold inside DigiBnd, which every cell carries.
RULES = {
    "Act.b":         0.21,   # Activ space
    "Cnt.a":         0.16,   # Cont size
    "Cnt.b":         0.18,   # Cont space
    "Cnt.c":         0.07,   # Activ enclosure of Cont
    "Cnt.c.digibnd": 0.05,   # Activ enclosure of Cont inside DigiBnd
    "Cnt.f":         0.11,   # Cont on Activ to GatPoly space
    "EXTB.b":        0.31,   # EXTBlock space
    "EXTB.c":        0.31,   # EXTBlock space to pSD
    "Gat.a3":        0.45,   # 3.3 V NFET length
    "Gat.a4":        0.40,   # 3.3 V PFET length
    "LU.a":          20.0,   # P+Activ in NWell to an NWell tie, max
    "M1.a":          0.16,   # Metal1 width
    "M1.b":          0.18,   # Metal1 space
    "M1.c1":         0.05,   # Metal1 endcap enclosure of Cont
    "M1.d":          0.09,   # Metal1 area, um2
    "M2.a":          0.20,   # Metal2 width
    "M2.b":          0.21,   # Metal2 space
    "M2.c1":         0.05,   # Metal2 endcap enclosure of Via1
    "M2.d":          0.144,  # Metal2 area, um2
    "M3.a":          0.20,   # Metal3 width
    "M3.b":          0.21,   # Metal3 space
    "M3.d":          0.144,  # Metal3 area, um2
    "NW.a":          0.62,   # NWell width
    "NW.b1":         1.80,   # PWell between NWells of different nets
    "NW.c1.dig":     0.31,   # NWell enclosure of HV P+Activ
    "NW.d1.dig":     0.31,   # NWell space to HV N+Activ
    "NW.e1.dig":     0.24,   # NWell enclosure of HV NWell tie
    "pSD.b":         0.31,   # pSD space
    "pSD.c":         0.18,   # pSD enclosure of P+Activ
    "pSD.d1":        0.03,   # pSD space to N+Activ in NWell
    "pSD.i1":        0.40,   # pSD enclosure of HV PFET gate
    "pSD.j1":        0.40,   # pSD space to HV NFET gate
    "Rppd.b":        0.18,   # pSD enclosure of rppd GatPoly
    "Rppd.d":        0.18,   # EXTBlock enclosure of rppd GatPoly
    "Rppd.e":        0.50,   # rppd body (SalBlock) length
    "TGO.a":         0.27,   # ThickGateOx extension over Activ
    "V1.a":          0.19,   # Via1 size
    "V1.b":          0.22,   # Via1 space
    "V1.c":          0.01,   # Metal1 enclosure of Via1
    "V1.c1":         0.05,   # Metal1 endcap enclosure of Via1
}

# rppd at typical, from the kit's resistor model: sheet resistance, the
# width gained in processing, and the two contact heads together
RPPD_SHEET_OHM = 260.0
RPPD_WIDTH_BIAS_UM = 0.012
RPPD_HEADS_OHM_UM = 70.0

# Layer name in the kit's KLayout properties, and our short name
LAYER_NAMES = {
    "Activ":       "Activ.drawing",
    "GatPoly":     "GatPoly.drawing",
    "Cont":        "Cont.drawing",
    "NWell":       "NWell.drawing",
    "pSD":         "pSD.drawing",
    "nSD":         "nSD.drawing",
    "ThickGateOx": "ThickGateOx.drawing",
    "DigiBnd":     "DigiBnd.drawing",
    "EXTBlock":    "EXTBlock.drawing",
    "HeatRes":     "HeatRes.drawing",
    "PolyRes":     "PolyRes.drawing",
    "SalBlock":    "SalBlock.drawing",
    "Metal1":      "Metal1.drawing",
    "Metal1.pin":  "Metal1.pin",
    "Metal1.text": "Metal1.text",
    "Via1":        "Via1.drawing",
    "Metal2":      "Metal2.drawing",
    "Metal2.pin":  "Metal2.pin",
    "Metal2.text": "Metal2.text",
    "Via2":        "Via2.drawing",
    "Metal3":      "Metal3.drawing",
    "Metal3.pin":  "Metal3.pin",
    "Metal3.text": "Metal3.text",
    "prBoundary":  "prBoundary.boundary",
}


def rule(name):
    try:
        return RULES[name]
    except KeyError:
        raise VorsaError(f"no layout rule {name} in vorsa/tech.py") from None


def rppd_kohm(w_um, l_um):
    return (RPPD_SHEET_OHM * l_um / (w_um + RPPD_WIDTH_BIAS_UM) + RPPD_HEADS_OHM_UM / w_um) / 1000


def rppd_length_um(kohm, w_um, grid):
    """Body length of an rppd of w_um for kohm, on the grid."""
    body = 1000 * kohm - RPPD_HEADS_OHM_UM / w_um
    if body <= 0:
        raise VorsaError(f"an rppd {w_um} um wide cannot be as low as {kohm} kohm")
    length = round(round(body * (w_um + RPPD_WIDTH_BIAS_UM) / RPPD_SHEET_OHM / grid) * grid, 6)
    if length < rule("Rppd.e"):
        raise VorsaError(f"an rppd {w_um} um wide for {kohm} kohm is {length} um long, "
                         f"under Rppd.e ({rule('Rppd.e')} um)")
    return length


def kit_root(kit=KIT):
    if kit != KIT:
        raise VorsaError(f"kit {kit!r} is not supported; vorsa builds on {KIT} only")
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise VorsaError("PDK_ROOT is not set")
    root = Path(base) / kit
    if not root.is_dir():
        raise VorsaError(f"kit {kit} not found under PDK_ROOT ({base})")
    return root


def kit_file(relative, kit=KIT):
    path = kit_root(kit) / relative
    if not path.exists():
        raise VorsaError(f"kit file {path} not found")
    return path


def layer_properties_path(kit=KIT):
    return kit_file("libs.tech/klayout/tech/sg13g2.lyp", kit)


def read_layer_properties(path):
    """Map 'Name.purpose' to (layer, datatype) from a KLayout .lyp file."""
    text = read_text(path, " (layer properties)")
    entries = {}
    blocks = re.findall(r"<properties>(.*?)</properties>", text, re.S)
    for block in blocks:
        name = re.search(r"<name>\s*([^<]*?)\s*</name>", block)
        source = re.search(r"<source>\s*([^<]*?)\s*</source>", block)
        if not name or not source or not name.group(1):
            continue
        numbers = re.fullmatch(r"(\d+)/(\d+)(?:@\d+)?", source.group(1))
        if not numbers:
            raise VorsaError(f"layer properties {path}: unreadable source {source.group(1)!r} for {name.group(1)}")
        entries[name.group(1)] = (int(numbers.group(1)), int(numbers.group(2)))
    if not entries:
        raise VorsaError(f"layer properties {path}: no layers found")
    return entries


def layers(path=None, kit=KIT):
    """Our layer names mapped to (layer, datatype)."""
    entries = read_layer_properties(path or layer_properties_path(kit))
    table = {}
    for short, full in LAYER_NAMES.items():
        if full not in entries:
            raise VorsaError(f"layer {full} missing from the kit's layer properties")
        table[short] = entries[full]
    return table


RULE_TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
RULE_DECK = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"
DECK_RULE = re.compile(r'output\("([^"]+)",\s*"[^"]*=\s*([0-9.]+)"\)')


def kit_rule_values(kit=KIT, table=None, deck=None):
    """Rule values of the kit's DRC deck, keyed like 'NW.c1.dig'.

    The deck's table holds most of them; Metal2 to Metal5 share its Mn rules, and
    the thick-oxide rules inside DigiBnd are stated only in the messages of the
    maximal deck, whose value follows the last '='."""
    table = Path(table) if table else kit_file(RULE_TABLE, kit)
    deck = Path(deck) if deck else kit_file(RULE_DECK, kit)
    try:
        rules = json.loads(read_text(table))["drc_rules"]
        values = {key.replace("_", "."): float(value) for key, value in rules.items()
                  if isinstance(value, (int, float))}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise VorsaError(f"{table}: unreadable rule table ({error})") from None
    for key in list(values):
        if key.startswith("Mn."):
            for metal in range(2, 6):
                values.setdefault(f"M{metal}.{key[3:]}", values[key])
    for name, value in DECK_RULE.findall(read_text(deck)):
        values.setdefault(name, float(value))
    return values
