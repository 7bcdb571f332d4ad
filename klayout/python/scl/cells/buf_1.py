# scl_buf_1 SCL buffer
import math

from .. import stick as sk
from .. import tech
from .rails import BIAS_OFFSET, ISLAND_MARGIN, add_rails, nearest_track, snap

PORTS = ["A", "A_N", "Y", "Y_N", "VDD", "VSS", "VBN", "VBP"]
DEFAULTS = {
    "w_tail": 2.0, "l_tail": 4.0,
    "w_pair": 1.0, "l_pair": 1.0,
    "w_load": 1.0, "l_load": 2.0,
}

NMOS_BOTTOM = 1.35
TAIL_WIRE = (0.95, 1.15)
PIN_HALF = 0.15


def build(rules, w_tail=2.0, l_tail=4.0, w_pair=1.0, l_pair=1.0, w_load=1.0, l_load=2.0,
          name="scl_buf_1"):
    r = rules
    height = tech.ROW_HEIGHT
    compiler = sk.Compiler(rules=r, layers={})
    edge = r.NW_b1 / 2
    via_half = r.V1_a / 2

    # Size the islands first, since they set the cell width
    load_left = sk.Strip("pmos", snap(edge + r.NW_c), 0, w_load,
                         ["VDD", sk.Gate("VBP", l_load), "Y_N"])
    compiler.place_strip(load_left)
    tie_size = snap(max(r.Cnt_a + 2 * r.Cnt_c, math.sqrt(r.Act_d)) + 0.005)
    tie_x = snap(load_left.right + r.pSD_c + r.pSD_d1)
    island_right = snap(tie_x + tie_size + r.NW_e)
    island_width = island_right - edge
    sites = math.ceil((2 * island_width + r.NW_b1 + 2 * edge) / tech.SITE_WIDTH - 1e-9)
    cell = sk.Stick(name, sites, PORTS)
    width = cell.width
    add_rails(cell)

    # Place the islands and their loads, mirrored about the centre
    island_top = snap(height - edge - ISLAND_MARGIN)
    load_y = snap(island_top - r.NW_c - w_load)
    island_bottom = snap(load_y - r.NW_c)
    vbp_y = snap(height - BIAS_OFFSET)
    left = cell.strip("pmos", load_left.x, load_y, w_load,
                      ["VDD", sk.Gate("VBP", l_load, contact=vbp_y), "Y_N"], well="Y_N")
    compiler.place_strip(left)
    right_x = snap(width - left.right)
    right = cell.strip("pmos", right_x, load_y, w_load,
                       ["Y", sk.Gate("VBP", l_load, contact=vbp_y), "VDD"], well="Y")
    compiler.place_strip(right)
    tie_y = snap(load_y + w_load / 2 - tie_size / 2)
    left_tie = (tie_x, tie_y, snap(tie_x + tie_size), snap(tie_y + tie_size))
    right_tie = (snap(width - left_tie[2]), tie_y, snap(width - left_tie[0]), snap(tie_y + tie_size))
    cell.tie("ntap", left_tie, "Y_N")
    cell.tie("ntap", right_tie, "Y")
    cell.island("Y_N", (edge, island_bottom, island_right, island_top))
    cell.island("Y", (snap(width - island_right), island_bottom, snap(width - edge), island_top))

    # Place the tail and the pair
    tail = cell.strip("nmos", 0.40, NMOS_BOTTOM, w_tail,
                      ["VSS", sk.Gate("VBN", l_tail, contact=BIAS_OFFSET), "TAIL"])
    compiler.place_strip(tail)
    contact_y = snap(NMOS_BOTTOM + w_pair + r.Cnt_e + r.Cnt_a / 2)
    # Keep the pair one track clear of the left island's tie
    pair = cell.strip("nmos", snap(tail.right + 2 * r.Act_b + tech.SITE_WIDTH), NMOS_BOTTOM, w_pair,
                      ["Y_N", sk.Gate("A", l_pair, contact=contact_y), "TAIL",
                       sk.Gate("A_N", l_pair, contact=contact_y), "Y"])
    compiler.place_strip(pair)

    # Join the tail to the pair below both strips
    tail_rows = compiler.contact_rows(NMOS_BOTTOM, NMOS_BOTTOM + w_tail)
    pair_rows = compiler.contact_rows(NMOS_BOTTOM, NMOS_BOTTOM + w_pair)
    _, tx0, tx1 = tail.columns[1]
    _, px0, px1 = pair.columns[1]
    cell.wire("TAIL", (tx0, TAIL_WIRE[0], tx1, tail_rows[0]))
    cell.wire("TAIL", (px0, TAIL_WIRE[0], px1, pair_rows[0]))
    cell.wire("TAIL", (tx0, TAIL_WIRE[0], px1, TAIL_WIRE[1]))

    # Bring VSS and VDD across the bias rails on Metal2
    _, sx0, sx1 = tail.columns[0]
    edge_via = snap(r.Mn_b / 2 + r.Vn_c + via_half)
    cell.jumper("VSS", snap((sx0 + sx1) / 2), edge_via, snap(tail_rows[0] + r.Cnt_a / 2))
    load_rows = compiler.contact_rows(load_y, load_y + w_load)
    load_mid = snap(load_rows[0] + r.Cnt_a / 2)
    for strip, index in ((left, 0), (right, -1)):
        _, x0, x1 = strip.columns[index]
        cell.jumper("VDD", snap((x0 + x1) / 2), load_mid, snap(height - edge_via))

    # Tie each island to its load's drain
    wire_y0 = snap(load_rows[0] - r.M1_c1)
    wire_y1 = snap(load_rows[-1] + r.Cnt_a + r.M1_c1)
    outputs = {"Y_N": (left, pair.columns[0], left_tie), "Y": (right, pair.columns[-1], right_tie)}
    for net, (strip, column, tie) in outputs.items():
        drain = strip.columns[-1] if net == "Y_N" else strip.columns[0]
        track = nearest_track((column[1] + column[2]) / 2)
        pin = (min(column[1], snap(track - PIN_HALF)), snap(pair_rows[0] - r.M1_c1),
               max(column[2], snap(track + PIN_HALF)), wire_y1)
        cell.pin(net, pin)
        xs = [drain[1], drain[2], pin[0], pin[2], tie[0], tie[2]]
        cell.wire(net, (min(xs), wire_y0, max(xs), wire_y1))

    # Pins on the gate contacts
    for gate, x0, x1 in pair.gates:
        cx = snap((x0 + x1) / 2)
        track = nearest_track(cx)
        reach = via_half + r.V1_c
        pin = (snap(min(cx - r.Cnt_a / 2, track - reach)), snap(contact_y - r.Cnt_a / 2 - r.M1_c1),
               snap(max(cx + r.Cnt_a / 2, track + reach)), snap(wire_y0 - r.M1_e))
        cell.pin(gate.net, pin)
    return cell
