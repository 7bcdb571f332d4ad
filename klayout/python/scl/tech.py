# SG13G2 rules and layers
import json
import os
import re
from pathlib import Path

DBU = 0.001
ROW_HEIGHT = 6.30
SITE_WIDTH = 0.48

# Tap columns in sites: their pitch, a tap's width, and the space between two columns
# The pitch is the widest that keeps every point of N+Activ between two columns within LU.b of a tap, so a row
# cell wider than the space between two columns carries its own tie.
TAP_PITCH = 81
TAP_SITES = 2
TAP_GAP = TAP_PITCH - TAP_SITES


class TechError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise TechError(f"no ihp-sg13g2 kit under {root}")
    return kit


def rule_table_path():
    return kit_root() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def layer_map_path():
    return kit_root() / "libs.tech/klayout/tech/sg13g2.lyp"


def load_rules(path=None):
    path = Path(path) if path else rule_table_path()
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except FileNotFoundError:
        raise TechError(f"rule table {path} is missing")
    except (ValueError, KeyError) as err:
        raise TechError(f"rule table {path} is garbled: {err}")
    return Rules(table)


class Rules:
    """Rule values by the deck's own names (NW_b1, M1_e, ...), in um."""

    def __init__(self, table):
        self.table = table

    def __getitem__(self, name):
        try:
            value = self.table[name]
        except KeyError:
            raise TechError(f"rule {name} is not in the kit's rule table")
        if not isinstance(value, (int, float)):
            raise TechError(f"rule {name} has no number ({value!r})")
        return float(value)

    def __getattr__(self, name):
        if name.startswith("_") or name == "table":
            raise AttributeError(name)
        return self[name]


def load_layers(path=None):
    path = Path(path) if path else layer_map_path()
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TechError(f"layer map {path} is missing")
    layers = {}
    for name, source in re.findall(r"<name>([^<]*)</name>\s*<source>([^<]*)</source>", text):
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source.strip())
        if not match:
            raise TechError(f"layer map {path}: unreadable source {source!r} of {name}")
        layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
    if not layers:
        raise TechError(f"layer map {path} names no layer")
    return layers


# Layers the compiler draws, by the kit's names
DRAWN = [
    "Activ.drawing", "GatPoly.drawing", "Cont.drawing", "pSD.drawing", "NWell.drawing",
    "Metal1.drawing", "Metal1.pin", "Metal1.text", "Via1.drawing", "Metal2.drawing",
    "ThickGateOx.drawing", "prBoundary.boundary",
]


def layer(layers, name):
    try:
        return layers[name]
    except KeyError:
        raise TechError(f"layer {name} is not in the kit's layer map")
