# scl_tie constant logic levels
from .. import stick as sk
from .core import default_core, moved, place
from .rails import add_rails, sized, snap

PORTS = ["HI", "LO", "VDD", "VSS", "VBN", "VBP"]
DEFAULTS = {}
RANGES = {}


def build(rules, name="scl_tie", layers=None, **params):
    sized("scl_tie", DEFAULTS, RANGES, params, rules.grid)
    r = rules
    core = default_core(r, name)

    # Steer the tail into LO for good: the A_N device's gate on HI, the A device's gate on its own source
    nets = {"A": "TAIL", "A_N": "HI", "Y": "LO", "Y_N": "HI"}
    cell = sk.Stick(name, core.sites, PORTS)
    add_rails(cell)
    place(cell, moved(core, 0.0, nets, keep_pins=("Y", "Y_N")))
    pins = dict(core.pins)
    tail = [b for n, b in core.wires if n == "TAIL" and b[3] > b[1] + 1.0][0]
    upper = [s for s in core.strips if s.items and s.items[-1] == "Y_N"][0]
    sk.Compiler(rules=r, layers={}).place_strip(upper)
    _, hx0, hx1 = upper.columns[-1]

    # Join the A gate to the tail node, and the A_N gate up to HI
    a = pins["A"]
    cell.wire("TAIL", (tail[0], a[1], a[0], a[3]))
    a_n = pins["A_N"]
    cell.wire("HI", (hx0, a_n[1], hx1, snap(upper.y + r.Cnt_c + r.Cnt_a)))
    return cell
