# scl_buf_1 SCL buffer
import math

import klayout.db as db

from .. import stick as sk
from .. import tech
from .rails import (BIAS_OFFSET, BIAS_WIDTH, ISLAND_MARGIN, add_rails, nearest_track, rail_tie, sized, snap,
                    tie_size)

PORTS = ["A", "A_N", "Y", "Y_N", "VDD", "VSS", "VBN", "VBP"]
DEFAULTS = {
    "w_tail": 0.5, "l_tail": 5.335, "tail_segments": 3,
    "w_pair": 0.5, "l_pair": 0.5, "pair_segments": 4,
    "w_load": 0.7, "l_load": 1.4,
}

# Accepted ranges, with the rule behind each lower bound; the pair stops at the band's two rows of 1 um
RANGES = {
    "w_tail": (0.30, 4.0, "Cnt.c"), "l_tail": (0.13, 8.0, "Gat.a"), "tail_segments": (1, 4, None),
    "w_pair": (0.30, 2.0, "Cnt.c"), "l_pair": (0.13, 8.0, "Gat.a"), "pair_segments": (1, 4, None),
    "w_load": (0.30, 4.0, "Cnt.c"), "l_load": (0.13, 8.0, "Gat.a"),
}

# Widest finger of each device kind (um)
NMOS_FINGER = 1.0
PMOS_FINGER = 0.8

NMOS_BOTTOM = 1.35


def fingers(width, limit, grid=0.005):
    """Parallel fingers of a device: their count, and each finger's width rounded half up to the grid"""
    count = math.ceil(width / limit - 1e-9)
    steps = round(width / grid)
    return count, round((2 * steps + count) // (2 * count) * grid, 3)


def build(rules, name="scl_buf_1", layers=None, **params):
    """The compact floorplan where the compiler accepts it, else the spread one"""
    sizes = sized("scl_buf_1", DEFAULTS, RANGES, params, rules.grid)
    counts = [fingers(sizes[key], limit)[0] for key, limit in
              (("w_tail", NMOS_FINGER), ("w_pair", NMOS_FINGER), ("w_load", PMOS_FINGER))]
    if counts == [1, 1, 1]:
        try:
            diagram = compact(rules, name=name, **sizes)
            sk.Compiler(rules, layers or tech.load_layers()).compile(diagram, scratch_layout())
            return compact(rules, name=name, **sizes)
        except sk.StickError:
            pass
    return spread(rules, name=name, **sizes)


def scratch_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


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


def tie_sites(sites):
    """First sites of the rail ties that split a row cell into parts no wider than the space between tap columns"""
    count = max(0, math.ceil((sites - tech.TAP_GAP) / tech.TAP_PITCH))
    free = sites - count * tech.TAP_SITES
    parts = [free // (count + 1) + (1 if k < free % (count + 1) else 0) for k in range(count + 1)]
    return [sum(parts[:k + 1]) + k * tech.TAP_SITES for k in range(count)]


def frame(r):
    """The compiler, island edge, Via1 half, Via1 pad half sizes and pin height of both floorplans"""
    compiler = sk.Compiler(rules=r, layers={})
    return compiler, r.NW_b1 / 2, r.V1_a / 2, compiler.via_pad(), max(r.V1_a + 2 * r.V1_c1, r.Cnt_a + 2 * r.M1_c1)


def compact(rules, w_tail=0.5, l_tail=5.335, tail_segments=3, w_pair=0.5, l_pair=0.5, pair_segments=4,
            w_load=0.7, l_load=1.4, name="scl_buf_1"):
    r = rules
    height = tech.ROW_HEIGHT
    compiler, edge, via_half, (pad_x, pad_y), pin_height = frame(r)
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

    # Tie the substrate on the VSS rail where the cell is wider than the space between two tap columns
    for start in tie_sites(sites):
        cell.ties.append(rail_tie(r, round(start * tech.SITE_WIDTH, 3), tech.TAP_SITES))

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


def load_items(net, count, tie_first, length):
    """A load's fingers from its butted tie: the output, then VDD and the output in turn between gates"""
    items = [net]
    for k in range(count):
        items.append(sk.Gate("VBP", length))
        items.append("VDD" if k % 2 == 0 else net)
    return ([sk.ButtedTie()] + items) if tie_first else (items[::-1] + [sk.ButtedTie()])


def load_groups(compiler, r, net, count, length, width, y):
    """Split a load's fingers into strips whose P+ lies within LU.a of their own butted tie"""
    most = 1
    while most < count:
        probe = sk.Strip("pmos", 0, y, width, load_items(net, most + 1, True, length))
        compiler.place_strip(probe)
        if probe.right - probe.butts[0][3] > r.LU_a - r.NW_e:
            break
        most += 1
    groups = math.ceil(count / most)
    return [count // groups + (1 if k < count % groups else 0) for k in range(groups)]


def place_island(compiler, r, net, sizes, length, width, y, anchor, leftward):
    """Place a load's strips from one island edge, the first with its tie and drain at that edge"""
    strips = []
    x = anchor
    for k, size in enumerate(sizes):
        # Face ties with ties and P+ with P+, the first tie at the island's edge
        tie_first = (k % 2 == 0) != leftward
        strip = sk.Strip("pmos", 0, y, width, load_items(net, size, tie_first, length), well=net)
        compiler.place_strip(strip)
        start = x - strip.right if leftward else x
        strip = sk.Strip("pmos", snap(start), y, width, load_items(net, size, tie_first, length), well=net)
        compiler.place_strip(strip)
        strips.append(strip)
        x = snap(start - r.Act_b) if leftward else snap(strip.right + r.Act_b)
    return strips


def island_box(r, strips, bottom, top):
    """The island around a load's strips, NW.e past its ties and NW.c past its P+"""
    low = min(strip.x - (r.NW_e if strip.butts and strip.butts[0][4] == "left" else r.NW_c) for strip in strips)
    high = max(strip.right + (r.NW_e if strip.butts and strip.butts[-1][4] == "right" else r.NW_c)
               for strip in strips)
    low, high = snap(low), snap(high)
    return (low, bottom, high, top)


def tail_plan(compiler, r, count, width, length, segments, height):
    """Rows per chain, chains per column, columns and strip length of the tail with the least width"""
    best = None
    for rows in [k for k in range(1, segments + 1) if segments % k == 0]:
        per = segments // rows
        probe = sk.Strip("nmos", 0, 0, width, ["a"] + [sk.Gate("VBN", length) for _ in range(per)] + ["b"])
        compiler.place_strip(probe)
        strip_length = probe.right
        if rows == 1:
            stack = int((height + r.Act_b) // (width + r.Act_b) + 1e-9)
            if stack < 1:
                continue
            columns = math.ceil(count / stack)
        else:
            if rows * width + (rows - 1) * r.Act_b > height + 1e-9:
                continue
            stack = 1
            columns = count
        total = columns * strip_length + (columns - 1) * r.Act_b
        if best is None or total < best[0] - 1e-9:
            best = (total, rows, stack, columns, strip_length)
    if best is None:
        raise sk.StickError(f"NW.d: a tail finger of {width} um does not fit the {height:.3f} um band below the islands")
    return best


def spread(rules, w_tail=0.5, l_tail=5.335, tail_segments=3, w_pair=0.5, l_pair=0.5, pair_segments=4,
           w_load=0.7, l_load=1.4, name="scl_buf_1"):
    r = rules
    height = tech.ROW_HEIGHT
    compiler, edge, via_half, (pad_x, pad_y), pin_height = frame(r)
    column_inset = r.Cnt_c - r.M1_c1
    tail_count, tail_width = fingers(w_tail, NMOS_FINGER)
    pair_count, pair_width = fingers(w_pair, NMOS_FINGER)
    load_count, load_width = fingers(w_load, PMOS_FINGER)

    # Stack the islands under the VBP rail, the band under them, and one Metal1 track between
    island_top = snap(height - edge - ISLAND_MARGIN)
    load_y = snap(island_top - r.NW_c - load_width)
    island_bottom = snap(load_y - r.NW_c)
    band_top = snap(island_bottom - r.NW_d)
    run_y0 = snap(band_top - column_inset + r.M1_b)
    run_y1 = snap(run_y0 + pin_height)
    if run_y1 + r.M1_b > load_y + column_inset + 1e-9:
        raise sk.StickError(f"M1.b: the track under the islands has no room at y={run_y0}")

    # Put the input pins over the VBN rail, and the pair and tail above them
    vbn_top = BIAS_OFFSET + BIAS_WIDTH / 2
    pin_y0 = snap(vbn_top + r.M1_b)
    pin_y1 = snap(pin_y0 + pin_height)
    contact_y = snap((pin_y0 + pin_y1) / 2)
    bar_half = r.Cnt_a / 2 + r.Cnt_d
    pair_bottom = compiler.snap_up(max(pin_y1 + r.M1_b - column_inset, contact_y + r.Cnt_a / 2 + r.Cnt_e,
                                       contact_y + bar_half + r.Gat_d))
    tail_bottom = compiler.snap_up(max(vbn_top + r.M1_b - column_inset, BIAS_OFFSET + r.Cnt_a / 2 + r.Cnt_e,
                                       BIAS_OFFSET + bar_half + r.Gat_d))
    pair_pitch = snap(pair_width + r.Act_b)
    if pair_bottom + pair_count * pair_pitch - r.Act_b > band_top + 1e-9:
        raise sk.StickError(f"NW.d: {pair_count} rows of the input pair, {pair_width} um each, reach within "
                            f"{r.NW_d} um of the islands")

    # Size each pair half and the tail
    def pair_strip(x, y, gate, output, left):
        gates = [sk.Gate(gate, l_pair) for _ in range(pair_segments)]
        items = [output] + gates + ["TAIL"] if left else ["TAIL"] + gates + [output]
        strip = sk.Strip("nmos", x, y, pair_width, items)
        compiler.place_strip(strip)
        return strip

    half_length = pair_strip(0, pair_bottom, "A", "Y_N", True).right
    _, tail_rows, tail_stack, tail_columns, strip_length = tail_plan(
        compiler, r, tail_count, tail_width, l_tail, tail_segments, band_top - tail_bottom)

    # Place the left island's loads, the first drain beside the tie at the island's edge
    sizes = load_groups(compiler, r, "Y_N", load_count, l_load, load_width, load_y)
    left_strips = place_island(compiler, r, "Y_N", sizes, l_load, load_width, load_y, snap(edge + r.NW_e), False)
    left_box = island_box(r, left_strips, island_bottom, island_top)
    _, drain_x0, drain_x1 = left_strips[0].columns[0]

    # Start the A half so that its TAIL column clears the Y_N track to the drain
    tail_column_left = half_length - r.Cnt_c - r.Cnt_a - r.M1_c1
    x_a = compiler.snap_up(max(r.Act_b / 2, drain_x1 + r.M1_c1 + r.M1_b - tail_column_left))

    # Lay the NMOS blocks out, with a substrate tie where two ties would stand more than 2 LU.b apart
    tie_length, tie_height = tie_size(compiler, r)
    budget = 2 * (r.LU_b - 1.0)
    lengths = [half_length] + [strip_length] * tail_columns + [half_length]
    starts, ties = [], []
    last_tie = 0.0
    x = x_a
    for k, length in enumerate(lengths):
        if k > 0:
            if x + r.Act_b + length - last_tie > budget:
                ties.append(x + r.Act_b)
                last_tie = x + r.Act_b + tie_length / 2
                x = snap(x + r.Act_b + tie_length)
            x = snap(x + r.Act_b)
        starts.append(x)
        x = snap(x + length)
    x_an = starts[-1]

    # Widen to the A_N half, the right island's drain beyond its TAIL column, and two islands apart
    probes = place_island(compiler, r, "Y", sizes, l_load, load_width, load_y, 0.0, True)
    probe_box = island_box(r, probes, island_bottom, island_top)
    _, probe_x0, _ = probes[0].columns[-1]
    an_tail_right = x_an + r.Cnt_c + r.Cnt_a + r.M1_c1
    span = max(x + r.Act_b / 2,
               an_tail_right + r.M1_b + r.M1_c1 - probe_x0 + r.NW_e + edge,
               left_box[2] + r.NW_b1 - probe_box[0] + r.NW_e + edge)
    sites = math.ceil(span / tech.SITE_WIDTH - 1e-9)
    if sites * tech.SITE_WIDTH - last_tie > budget:
        ties.append(x + r.Act_b)
        span = max(span, x + 2 * r.Act_b + tie_length + r.Act_b / 2)
        sites = math.ceil(span / tech.SITE_WIDTH - 1e-9)
    cell = sk.Stick(name, sites, PORTS)
    width = cell.width
    add_rails(cell)

    # Place the right island's loads against the right edge
    right_strips = place_island(compiler, r, "Y", sizes, l_load, load_width, load_y, snap(width - edge - r.NW_e),
                                True)
    right_box = island_box(r, right_strips, island_bottom, island_top)
    vbp_y = snap(height - BIAS_OFFSET)
    loads = {"Y_N": left_strips, "Y": right_strips}
    for strips in loads.values():
        for strip in strips:
            for item in strip.items:
                if isinstance(item, sk.Gate):
                    item.contact = vbp_y
            cell.strips.append(strip)
    cell.island("Y_N", left_box)
    cell.island("Y", right_box)

    # Join each load's outputs over the strips, and lift VDD to its rail on Metal2
    load_rows = compiler.contact_rows(load_y, load_y + load_width)
    vdd_via = compiler.snap_up(max(load_rows[0] + r.Cnt_a / 2, run_y1 + r.M1_b + pad_y))
    edge_via = snap(r.Mn_b / 2 + r.Vn_c + via_half)
    join_y0 = snap(load_y + load_width - column_inset + r.M1_b)
    join_y1 = snap(join_y0 + r.M1_a)
    for net, strips in loads.items():
        columns = sorted((x0, x1, column_net) for strip in strips for column_net, x0, x1 in strip.columns)
        outputs = [(x0, x1) for x0, x1, column_net in columns if column_net == net]
        if len(outputs) > 1:
            cell.wire(net, (outputs[0][0] - r.M1_c1, join_y0, outputs[-1][1] + r.M1_c1, join_y1))
            for x0, x1 in outputs:
                cell.wire(net, (x0 - r.M1_c1, load_rows[-1], x1 + r.M1_c1, join_y1))
        for x0, x1, column_net in columns:
            if column_net == "VDD":
                cell.jumper("VDD", snap((x0 + x1) / 2), vdd_via, snap(height - edge_via))

    # Place the pair halves, their rows stacked and their gates joined on a bar over the pins
    halves = {}
    for gate, output, x, left in (("A", "Y_N", x_a, True), ("A_N", "Y", x_an, False)):
        rows = [pair_strip(x, snap(pair_bottom + k * pair_pitch), gate, output, left) for k in range(pair_count)]
        cell.strips.extend(rows)
        halves[gate] = rows
        cell.bar(gate, rows[0].gates[0][1], rows[0].gates[-1][2], contact_y)

        # Lift both end columns to the track under the islands
        low = compiler.contact_rows(pair_bottom, pair_bottom + pair_width)[0] - r.M1_c1
        for column in (0, -1):
            net, x0, x1 = rows[0].columns[column]
            cell.wire(net, (x0 - r.M1_c1, low, x1 + r.M1_c1, run_y1))

    # Place the tail in columns between the halves, each a stack of chains or one folded chain
    tail_pitch = snap(tail_width + r.Act_b)
    tail_low = compiler.contact_rows(tail_bottom, tail_bottom + tail_width)
    vss_via = compiler.snap_up(max(tail_low[0] + r.Cnt_a / 2, vbn_top + r.M1_b + pad_y))
    chain = 0
    per = tail_segments // tail_rows
    for column in range(tail_columns):
        x = starts[1 + column]
        if tail_rows == 1:
            stacked = min(tail_stack, tail_count - chain)
            strips = []
            for k in range(stacked):
                items = ["TAIL"] + [sk.Gate("VBN", l_tail) for _ in range(per)] + ["VSS"]
                strips.append(cell.strip("nmos", x, snap(tail_bottom + k * tail_pitch), tail_width, items))
                compiler.place_strip(strips[-1])
            chain += stacked
            top_rows = compiler.contact_rows(strips[-1].y, strips[-1].y + tail_width)
            _, tx0, tx1 = strips[0].columns[0]
            cell.wire("TAIL", (tx0 - r.M1_c1, tail_low[0] - r.M1_c1, tx1 + r.M1_c1, run_y1))
            _, vx0, vx1 = strips[0].columns[-1]
            cell.wire("VSS", (vx0 - r.M1_c1, tail_low[0] - r.M1_c1, vx1 + r.M1_c1,
                              top_rows[-1] + r.Cnt_a + r.M1_c1))
            bottom, vss_column = strips[0], -1
        else:
            nets = ["TAIL"] + [f"TAIL{column + 1}_{k}" for k in range(1, tail_rows)] + ["VSS"]
            strips = []
            for k in range(tail_rows):
                ends = (nets[k], nets[k + 1]) if k % 2 == 0 else (nets[k + 1], nets[k])
                items = [ends[0]] + [sk.Gate("VBN", l_tail) for _ in range(per)] + [ends[1]]
                y = snap(tail_bottom + (tail_rows - 1 - k) * tail_pitch)
                strips.append(cell.strip("nmos", x, y, tail_width, items))
                compiler.place_strip(strips[-1])
            chain += 1

            # Join the chain's strips at alternate ends, from the top down
            for k in range(tail_rows - 1):
                side = -1 if k % 2 == 0 else 0
                upper, lower = strips[k], strips[k + 1]
                _, x0, x1 = upper.columns[side]
                low_rows = compiler.contact_rows(lower.y, lower.y + tail_width)
                high_rows = compiler.contact_rows(upper.y, upper.y + tail_width)
                cell.wire(nets[k + 1], (x0 - r.M1_c1, low_rows[0] - r.M1_c1, x1 + r.M1_c1,
                                        high_rows[-1] + r.Cnt_a + r.M1_c1))
            top_rows = compiler.contact_rows(strips[0].y, strips[0].y + tail_width)
            _, tx0, tx1 = strips[0].columns[0]
            cell.wire("TAIL", (tx0 - r.M1_c1, top_rows[0] - r.M1_c1, tx1 + r.M1_c1, run_y1))
            bottom = strips[-1]
            vss_column = -1 if (tail_rows - 1) % 2 == 0 else 0

        # Take VSS down to its rail on Metal2, and VBN from a bar on its rail
        _, vx0, vx1 = bottom.columns[vss_column]
        cell.jumper("VSS", snap((vx0 + vx1) / 2), edge_via, vss_via)
        cell.bar("VBN", bottom.gates[0][1], bottom.gates[-1][2], BIAS_OFFSET)

    # Tie the substrate between blocks, each tie taken down to VSS on Metal2
    for tie_x in ties:
        tie_x = snap(tie_x)
        cell.tie("ptap", (tie_x, tail_bottom, snap(tie_x + tie_length), snap(tail_bottom + tie_height)), "VSS",
                 contacts=2)
        cell.jumper("VSS", snap(tie_x + tie_length / 2), edge_via, vss_via)

    # Run TAIL between the halves on the track under the islands
    _, a_x0, _ = halves["A"][0].columns[-1]
    _, _, an_x1 = halves["A_N"][0].columns[0]
    cell.wire("TAIL", (a_x0 - r.M1_c1, run_y0, an_x1 + r.M1_c1, run_y1))

    # Take each output along the track to its load's drain, with its pin on a Metal2 track
    reach = via_half + r.V1_c
    least = compiler.snap_up(r.M1_d / pin_height)
    for net, half, side, strip, limit in (("Y_N", halves["A"][0], 0, left_strips[0],
                                           (r.M1_b / 2, a_x0 - r.M1_c1 - r.M1_b)),
                                          ("Y", halves["A_N"][0], -1, right_strips[0],
                                           (an_x1 + r.M1_c1 + r.M1_b, width - r.M1_b / 2))):
        _, ox0, ox1 = half.columns[side]
        _, dx0, dx1 = strip.columns[0 if side == 0 else -1]
        cell.wire(net, (dx0 - r.M1_c1, run_y0, dx1 + r.M1_c1, load_rows[-1] + r.Cnt_a + r.M1_c1))
        x0, x1 = min(ox0, dx0) - r.M1_c1, max(ox1, dx1) + r.M1_c1
        x0, x1 = pin_span(x0, x1, limit, reach, least, net)
        cell.pin(net, (x0, run_y0, x1, run_y1))

    # Cover each half's bar contacts with its pin, reaching a Metal2 track short of the next block
    reserve = min(column_inset, r.Cnt_c + r.Cnt_a / 2 - pad_x) - r.M1_b
    after_a = min([tie for tie in ties if tie < starts[1]] + [starts[1]])
    before_an = max([tie + tie_length for tie in ties if starts[-2] < tie < starts[-1]] +
                    [starts[-2] + lengths[-2]])
    beyond_an = min([tie for tie in ties if tie > starts[-1]] + [width + r.M1_b / 2 - reserve])
    limits = {"A": (r.M1_b / 2, snap(after_a + reserve)), "A_N": (snap(before_an - reserve), snap(beyond_an + reserve))}
    for gate in ("A", "A_N"):
        rows = halves[gate]
        centre = (rows[0].gates[0][1] + rows[0].gates[-1][2]) / 2
        pad = r.Cnt_a + 2 * r.Cnt_d
        bx0 = min(rows[0].gates[0][1], centre - pad / 2)
        bx1 = max(rows[0].gates[-1][2], centre + pad / 2)
        x0, x1 = pin_span(bx0 + r.Cnt_d - r.M1_c1, bx1 - r.Cnt_d + r.M1_c1, limits[gate], reach, least, gate)
        cell.pin(gate, (x0, pin_y0, x1, pin_y1))
    return cell


def pin_span(x0, x1, limit, reach, least, net):
    """Grow a pin's span to hold a Via1 on the nearest Metal2 track inside its limits, and the least area"""
    low, high = limit
    centre = (x0 + x1) / 2
    tracks = []
    track = nearest_track(low + reach)
    while track + reach <= high + 1e-9:
        if track - reach >= low - 1e-9:
            tracks.append(track)
        track = snap(track + tech.SITE_WIDTH)
    if not tracks:
        raise sk.StickError(f"V1.c: pin {net} holds no Via1 on a Metal2 track between x={low:.3f} and {high:.3f}")
    track = min(tracks, key=lambda t: abs(t - centre))
    x0, x1 = min(x0, track - reach), max(x1, track + reach)
    if x1 - x0 < least:
        grow = least - (x1 - x0)
        x0 = max(low, x0 - grow)
        x1 = max(x1, x0 + least)
    return snap(x0), snap(x1)
