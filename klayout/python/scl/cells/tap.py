# scl_tap substrate tie
from .. import stick as sk
from .. import tech
from .rails import add_rails, snap

PORTS = ["VDD", "VSS", "VBN", "VBP"]
DEFAULTS = {"sites": 2}


def build(rules, sites=2):
    if sites < 2:
        raise sk.StickError(f"pSD.b: scl_tap needs 2 sites at least to keep its pSD {rules.pSD_b} um from a "
                            f"neighbouring tap's")
    cell = sk.Stick("scl_tap", sites, PORTS)
    add_rails(cell)
    width = cell.width
    # Keep pSD half a pSD space from each side, centred on the VSS rail
    x0 = snap(rules.pSD_b / 2 + rules.pSD_c1)
    implant_width = width - 2 * (x0 - rules.pSD_c1)
    half = max((rules.Cnt_a + 2 * rules.Cnt_c) / 2, rules.pSD_k / implant_width / 2 - rules.pSD_c1)
    half = snap(half + 0.0049)
    cell.tie("ptap", (x0, -half, snap(width - x0), half), "VSS", contacts=max(1, int((width - 2 * x0 - 2 * rules.Cnt_c + rules.Cnt_b) // (rules.Cnt_a + rules.Cnt_b))))
    return cell
