# scl_buf_1 SCL buffer
import math

from .. import stick as sk
from .. import tech
from .rails import BIAS_OFFSET, ISLAND_MARGIN, add_rails, nearest_track, snap

PORTS = ["A", "A_N", "Y", "Y_N", "VDD", "VSS", "VBN", "VBP"]
DEFAULTS = {
    "w_tail": 0.5, "l_tail": 5.335, "tail_segments": 3,
    "w_pair": 0.5, "l_pair": 0.5, "pair_segments": 4,
    "w_load": 0.7, "l_load": 1.4,
}

NMOS_BOTTOM = 1.35


def tail_nets(segments):
    """Left and right contact nets of each tail segment, from the bottom up"""
    if segments < 1:
        raise sk.StickError(f"tail_segments: {segments} segments, and the tail needs one at least")
    chain = ["TAIL"] + [f"TAIL{k}" for k in range(1, segments)] + ["VSS"]
    return [(chain[k + 1], chain[k]) if k % 2 == 0 else (chain[k], chain[k + 1]) for k in range(segments)]


def pair_items(gate, output, segments, length, contact):
    """One input device as series segments on one diffusion, from TAIL to its output"""
    if segments < 1:
        raise sk.StickError(f"pair_segments: {segments} segments, and each input device needs one at least")
    return ["TAIL"] + [sk.Gate(gate, length, contact=contact) for _ in range(segments)] + [output]


def build(rules, w_tail=0.5, l_tail=5.335, tail_segments=3, w_pair=0.5, l_pair=0.5, pair_segments=4,
          w_load=0.7, l_load=1.4, name="scl_buf_1"):
    r = rules
    height = tech.ROW_HEIGHT
    compiler = sk.Compiler(rules=r, layers={})
    edge = r.NW_b1 / 2
    via_half = r.V1_a / 2
    pad_x, pad_y = compiler.via_pad()
    pin_height = max(r.V1_a + 2 * r.V1_c1, r.Cnt_a + 2 * r.M1_c1)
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
    tail_rows = [compiler.contact_rows(segment.y, segment.y + w_tail) for segment in segments]

    # Find the band's top under the islands
    island_top = snap(height - edge - ISLAND_MARGIN)
    load_y = snap(island_top - r.NW_c - w_load)
    island_bottom = snap(load_y - r.NW_c)

    # Stack the pair's gate contacts between its two strips, pins at least one metal space apart
    pair_rows = compiler.contact_rows(NMOS_BOTTOM, NMOS_BOTTOM + w_pair)
    column_low = pair_rows[0] - r.M1_c1 - NMOS_BOTTOM
    column_high = pair_rows[-1] + r.Cnt_a + r.M1_c1 - NMOS_BOTTOM
    lower_pin = compiler.snap_up(max(NMOS_BOTTOM + column_high + r.M1_b,
                                     NMOS_BOTTOM + w_pair + r.Cnt_e - r.M1_c1))
    lower_contact = snap(lower_pin + r.M1_c1 + r.Cnt_a / 2)
    lowest_contact = compiler.snap_up(max(lower_contact + r.Cnt_a + 2 * r.Cnt_d + r.Gat_b,
                                          lower_pin + pin_height + r.M1_b + r.M1_c1 + r.Cnt_a / 2))
    lowest_pin = snap(lowest_contact - r.Cnt_a / 2 - r.M1_c1)
    lowest_y = compiler.snap_up(max(lowest_contact + r.Cnt_a / 2 + r.Cnt_e,
                                    lowest_pin + pin_height + r.M1_b - column_low))

    # Raise the upper strip and its contacts to the band's top, which moves the A pin away from A_N
    upper_y = max(lowest_y, snap(island_bottom - r.NW_d - w_pair))
    upper_contact = snap(min(upper_y - r.Cnt_e - r.Cnt_a / 2,
                             upper_y + column_low - r.M1_b - pin_height + r.M1_c1 + r.Cnt_a / 2))
    upper_pin = snap(upper_contact - r.Cnt_a / 2 - r.M1_c1)

    # Put A above, its strip one diffusion space right of the tail
    upper = sk.Strip("nmos", snap(tail_right + r.Act_b), upper_y, w_pair,
                     pair_items("A", "Y_N", pair_segments, l_pair, upper_contact))
    compiler.place_strip(upper)
    strip_length = round(upper.right - upper.x, 3)

    # Widen the cell until Y rises past the upper strip's Y_N column, one wide spacing clear
    shift = r.Cnt_a + r.M1_e
    span = max(2 * island_width + r.NW_b1 + 2 * edge, upper.right + shift + r.Act_b / 2)
    sites = math.ceil(span / tech.SITE_WIDTH - 1e-9)
    cell = sk.Stick(name, sites, PORTS)
    width = cell.width
    add_rails(cell)

    # Put A_N below, against the right edge
    lower = sk.Strip("nmos", snap(width - r.Act_b / 2 - strip_length), NMOS_BOTTOM, w_pair,
                     pair_items("A_N", "Y", pair_segments, l_pair, lower_contact))
    compiler.place_strip(lower)

    # Place the islands and their loads, the right one a copy of the left
    vbp_y = snap(height - BIAS_OFFSET)
    island_shift = snap(width - edge - island_right)
    loads = {}
    for net, x in (("Y_N", left.x), ("Y", snap(left.x + island_shift))):
        loads[net] = cell.strip("pmos", x, load_y, w_load,
                                ["VDD", sk.Gate("VBP", l_load, contact=vbp_y), net, sk.ButtedTie()], well=net)
        compiler.place_strip(loads[net])
    cell.island("Y_N", (edge, island_bottom, island_right, island_top))
    cell.island("Y", (snap(edge + island_shift), island_bottom, snap(island_right + island_shift), island_top))

    # Add the tail segments and the pair
    for segment in segments:
        cell.strips.append(segment)
    cell.strips.append(lower)
    cell.strips.append(upper)

    # Join the segments at alternate ends
    for k in range(1, tail_segments):
        side = 0 if k % 2 else -1
        _, x0, x1 = segments[k].columns[side]
        cell.wire(nets[k][side], (x0, tail_rows[k - 1][0] - r.M1_c1, x1, tail_rows[k][-1] + r.Cnt_a + r.M1_c1))

    # Join the tail to the lower strip along its contacts, and rise to the upper strip
    bottom = snap(NMOS_BOTTOM + column_low)
    _, tx0, _ = segments[0].columns[-1]
    _, _, lx1 = lower.columns[0]
    _, ux0, ux1 = upper.columns[0]
    cell.wire("TAIL", (tx0, bottom, lx1, snap(NMOS_BOTTOM + column_high)))
    cell.wire("TAIL", (ux0, bottom, ux1, snap(upper_y + column_high)))

    # Bring VSS and VDD across the bias rails on Metal2
    vss_right = tail_segments % 2 == 0
    _, sx0, sx1 = segments[-1].columns[-1 if vss_right else 0]
    edge_via = snap(r.Mn_b / 2 + r.Vn_c + via_half)
    vss_via = snap(tail_rows[-1][0] + r.Cnt_a / 2)
    cell.jumper("VSS", snap((sx0 + sx1) / 2), edge_via, vss_via)
    load_rows = compiler.contact_rows(load_y, load_y + w_load)
    load_mid = snap(load_rows[0] + r.Cnt_a / 2)
    for strip in loads.values():
        _, x0, x1 = strip.columns[0]
        cell.jumper("VDD", snap((x0 + x1) / 2), load_mid, snap(height - edge_via))

    # Run Y up the right edge to its load's drain and tie
    wire_y0 = snap(load_rows[0] - r.M1_c1)
    wire_y1 = snap(load_rows[-1] + r.Cnt_a + r.M1_c1)
    _, yx0, yx1 = lower.columns[-1]
    cell.wire("Y", (yx0, bottom, yx1, wire_y1))
    cell.pin("Y", (loads["Y"].columns[-1][1], wire_y0, yx1, wire_y1))

    # Run Y_N over the tail, one wide spacing above its top row, to the left load's drain and tie
    below = [tail_rows[-1][-1] + r.Cnt_a + r.M1_c1, upper_y + column_high]
    if vss_right:
        below.append(vss_via + pad_y)
    run_y = compiler.snap_up(max(below) + r.M1_e)
    _, nx0, nx1 = upper.columns[-1]
    cell.wire("Y_N", (nx0, snap(upper_y + column_low), nx1, snap(run_y + pin_height)))
    drain_x0 = loads["Y_N"].columns[-1][1]
    cell.wire("Y_N", (drain_x0, run_y, loads["Y_N"].butts[0][2], wire_y1))
    cell.pin("Y_N", (drain_x0, run_y, nx1, snap(run_y + pin_height)))

    # Join each device's gate contacts with its pin, clear of TAIL on the left and the output on the right
    reach = via_half + r.V1_c
    least = compiler.snap_up(r.M1_d / pin_height)
    left_limit = ux1 + r.M1_b
    for strip, low in ((upper, upper_pin), (lower, lower_pin)):
        contacts = [snap((x0 + x1) / 2 - r.Cnt_a / 2, r.grid) for _, x0, x1 in strip.gates]
        x0, x1 = contacts[0] - r.M1_c1, contacts[-1] + r.Cnt_a + r.M1_c1
        right_limit = strip.columns[-1][1] - r.M1_e

        # Reach the nearest track with room for a Via1, then grow to the least area
        centre = (x0 + x1) / 2
        track = nearest_track(left_limit + reach)
        tracks = []
        while track + reach <= right_limit + 1e-9:
            if track - reach >= left_limit - 1e-9:
                tracks.append(track)
            track = snap(track + tech.SITE_WIDTH)
        if tracks:
            track = min(tracks, key=lambda t: abs(t - centre))
            x0, x1 = min(x0, track - reach), max(x1, track + reach)
        x0 = max(min(x0, x1 - least), left_limit)
        x1 = max(x1, x0 + least)
        cell.pin(strip.gates[0][0].net, (snap(x0), low, snap(x1), snap(low + pin_height)))
    return cell
