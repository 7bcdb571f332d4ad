# scl_buf_1 SCL buffer
import math

from .. import stick as sk
from .. import tech
from .rails import BIAS_OFFSET, ISLAND_MARGIN, add_rails, nearest_track, snap

PORTS = ["A", "A_N", "Y", "Y_N", "VDD", "VSS", "VBN", "VBP"]
DEFAULTS = {
    "w_tail": 0.5, "l_tail": 5.335, "tail_segments": 3,
    "w_pair": 1.0, "l_pair": 1.0,
    "w_load": 1.0, "l_load": 2.0,
}

NMOS_BOTTOM = 1.35
TAIL_WIRE = (0.95, 1.15)
PIN_HALF = 0.15


def tail_nets(segments):
    """Left and right contact nets of each tail segment, from the bottom up"""
    if segments < 1:
        raise sk.StickError(f"tail_segments: {segments} segments, and the tail needs one at least")
    chain = ["TAIL"] + [f"TAIL{k}" for k in range(1, segments)] + ["VSS"]
    return [(chain[k + 1], chain[k]) if k % 2 == 0 else (chain[k], chain[k + 1]) for k in range(segments)]


def build(rules, w_tail=0.5, l_tail=5.335, tail_segments=3, w_pair=1.0, l_pair=1.0, w_load=1.0, l_load=2.0,
          name="scl_buf_1"):
    r = rules
    height = tech.ROW_HEIGHT
    compiler = sk.Compiler(rules=r, layers={})
    edge = r.NW_b1 / 2
    via_half = r.V1_a / 2
    pad_x, pad_y = compiler.via_pad()
    nets = tail_nets(tail_segments)

    # Size the islands, each load's drain butted to its ntap
    left = sk.Strip("pmos", snap(edge + r.NW_c), 0, w_load,
                    ["VDD", sk.Gate("VBP", l_load), "Y_N", sk.ButtedTie()])
    compiler.place_strip(left)
    implant = left.butts[0][3]
    island_right = snap(max(left.right + r.NW_e, implant + r.NW_c))
    island_width = round(island_right - edge, 3)

    # Stack the tail segments in the band, half a space from the left edge on Activ, Metal1 and Metal2
    column_centre = r.Cnt_c + r.Cnt_a / 2
    tail_x = compiler.snap_up(max(r.Act_b / 2, r.M1_b / 2 + pad_x - column_centre,
                                  r.Mn_b / 2 + via_half + r.Vn_c1 - column_centre))
    segments = []
    for k, (left_net, right_net) in enumerate(nets):
        y = snap(NMOS_BOTTOM + k * (w_tail + r.Act_b))
        gate = sk.Gate("VBN", l_tail, contact=BIAS_OFFSET if k == 0 else None)
        segment = sk.Strip("nmos", tail_x, y, w_tail, [left_net, gate, right_net])
        compiler.place_strip(segment)
        segments.append(segment)
    tail_right = segments[0].right

    # Keep the Y_N pin, part of a wide net, clear of the tail's right columns and of the VSS pad
    vss_right = tail_segments % 2 == 0
    tail_metal = tail_right - r.Cnt_c
    if vss_right:
        tail_metal = max(tail_metal, tail_right - column_centre + pad_x)
    track = nearest_track(tail_right)
    while track - PIN_HALF < tail_metal + r.M1_e - 1e-9 or track - column_centre < tail_right + r.Act_b - 1e-9:
        track = snap(track + tech.SITE_WIDTH)
    pair_x = snap(track - column_centre)
    contact_y = snap(NMOS_BOTTOM + w_pair + r.Cnt_e + r.Cnt_a / 2)
    pair = sk.Strip("nmos", pair_x, NMOS_BOTTOM, w_pair,
                    ["Y_N", sk.Gate("A", l_pair, contact=contact_y), "TAIL",
                     sk.Gate("A_N", l_pair, contact=contact_y), "Y"])
    compiler.place_strip(pair)

    # Widen the cell until the right load's VDD pad clears the Y_N pin
    y_n_pin_right = snap(max(pair.columns[0][2], track + PIN_HALF))
    island_x = y_n_pin_right + r.M1_e - (r.NW_c + column_centre - pad_x)
    span = max(2 * island_width + r.NW_b1 + 2 * edge, island_x + island_width + edge)
    sites = math.ceil(span / tech.SITE_WIDTH - 1e-9)
    cell = sk.Stick(name, sites, PORTS)
    width = cell.width
    add_rails(cell)

    # Place the islands and their loads, the right one a copy of the left
    island_top = snap(height - edge - ISLAND_MARGIN)
    load_y = snap(island_top - r.NW_c - w_load)
    island_bottom = snap(load_y - r.NW_c)
    vbp_y = snap(height - BIAS_OFFSET)
    shift = snap(width - edge - island_right)
    loads = {}
    for net, x in (("Y_N", left.x), ("Y", snap(left.x + shift))):
        loads[net] = cell.strip("pmos", x, load_y, w_load,
                                ["VDD", sk.Gate("VBP", l_load, contact=vbp_y), net, sk.ButtedTie()], well=net)
        compiler.place_strip(loads[net])
    cell.island("Y_N", (edge, island_bottom, island_right, island_top))
    cell.island("Y", (snap(edge + shift), island_bottom, snap(island_right + shift), island_top))

    # Add the tail segments and the pair
    for segment in segments:
        cell.strips.append(segment)
    cell.strips.append(pair)

    # Join the segments at alternate ends
    tail_rows = [compiler.contact_rows(segment.y, segment.y + w_tail) for segment in segments]
    for k in range(1, tail_segments):
        side = 0 if k % 2 else -1
        _, x0, x1 = segments[k].columns[side]
        cell.wire(nets[k][side], (x0, tail_rows[k - 1][0] - r.M1_c1, x1, tail_rows[k][-1] + r.Cnt_a + r.M1_c1))

    # Join the tail to the pair below both strips
    pair_rows = compiler.contact_rows(NMOS_BOTTOM, NMOS_BOTTOM + w_pair)
    _, tx0, tx1 = segments[0].columns[1]
    _, px0, px1 = pair.columns[1]
    cell.wire("TAIL", (tx0, TAIL_WIRE[0], tx1, tail_rows[0][0]))
    cell.wire("TAIL", (px0, TAIL_WIRE[0], px1, pair_rows[0]))
    cell.wire("TAIL", (tx0, TAIL_WIRE[0], px1, TAIL_WIRE[1]))

    # Bring VSS and VDD across the bias rails on Metal2
    _, sx0, sx1 = segments[-1].columns[-1 if vss_right else 0]
    edge_via = snap(r.Mn_b / 2 + r.Vn_c + via_half)
    cell.jumper("VSS", snap((sx0 + sx1) / 2), edge_via, snap(tail_rows[-1][0] + r.Cnt_a / 2))
    load_rows = compiler.contact_rows(load_y, load_y + w_load)
    load_mid = snap(load_rows[0] + r.Cnt_a / 2)
    for strip in loads.values():
        _, x0, x1 = strip.columns[0]
        cell.jumper("VDD", snap((x0 + x1) / 2), load_mid, snap(height - edge_via))

    # Wire each output from its pin to its load's drain and tie
    wire_y0 = snap(load_rows[0] - r.M1_c1)
    wire_y1 = snap(load_rows[-1] + r.Cnt_a + r.M1_c1)
    for net, column in (("Y_N", pair.columns[0]), ("Y", pair.columns[-1])):
        strip = loads[net]
        track = nearest_track((column[1] + column[2]) / 2)
        pin = (min(column[1], snap(track - PIN_HALF)), snap(pair_rows[0] - r.M1_c1),
               max(column[2], snap(track + PIN_HALF)), wire_y1)
        cell.pin(net, pin)
        xs = [strip.columns[-1][1], strip.butts[0][2], pin[0], pin[2]]
        cell.wire(net, (min(xs), wire_y0, max(xs), wire_y1))

    # Pins on the gate contacts, one wide spacing below the wires and VDD pads
    pin_top = snap(min(wire_y0, load_mid - pad_y) - r.M1_e)
    for gate, x0, x1 in pair.gates:
        cx = snap((x0 + x1) / 2)
        track = nearest_track(cx)
        reach = via_half + r.V1_c
        pin = (snap(min(cx - r.Cnt_a / 2, track - reach)), snap(contact_y - r.Cnt_a / 2 - r.M1_c1),
               snap(max(cx + r.Cnt_a / 2, track + reach)), pin_top)
        cell.pin(gate.net, pin)
    return cell
