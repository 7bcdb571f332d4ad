# scl_tap substrate tie
from .. import stick as sk
from .. import tech
from .rails import add_rails, check_ranges, snap

PORTS = ["VDD", "VSS", "VBN", "VBP"]
DEFAULTS = {"sites": 2}

# Accepted range; two sites keep the pSD of abutted taps pSD.b apart
RANGES = {"sites": (2, 16, "pSD.b")}


def build(rules, sites=2, name="scl_tap"):
    check_ranges(RANGES, {"sites": sites}, rules.grid)
    cell = sk.Stick(name, sites, PORTS)
    add_rails(cell)
    width = cell.width
    # Keep pSD half a pSD space from each side, centred on the VSS rail
    x0 = snap(rules.pSD_b / 2 + rules.pSD_c1)
    implant_width = width - 2 * (x0 - rules.pSD_c1)
    half = max((rules.Cnt_a + 2 * rules.Cnt_c) / 2, rules.pSD_k / implant_width / 2 - rules.pSD_c1)
    half = snap(half + 0.0049)

    # Centre one contact on each inner site boundary, so that taps of any width agree across a shared rail
    cell.tie("ptap", (x0, -half, snap(width - x0), half), "VSS", contacts=sites - 1, pitch=tech.SITE_WIDTH)
    return cell
