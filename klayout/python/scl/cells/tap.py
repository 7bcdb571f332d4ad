# scl_tap substrate tie
from .. import stick as sk
from .. import tech
from .rails import add_rails, check_ranges, rail_tie

PORTS = ["VDD", "VSS", "VBN", "VBP"]
DEFAULTS = {"sites": tech.TAP_SITES}

# Accepted range; two sites keep the pSD of abutted taps pSD.b apart
RANGES = {"sites": (2, 16, "pSD.b")}


def build(rules, sites=tech.TAP_SITES, name="scl_tap"):
    check_ranges(RANGES, {"sites": sites}, rules.grid)
    cell = sk.Stick(name, sites, PORTS)
    add_rails(cell)
    cell.ties.append(rail_tie(rules, 0.0, sites))
    return cell
