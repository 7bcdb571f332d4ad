# scl_sfbuf_1 SCL buffer with source-follower outputs
import math

from .. import stick as sk
from .. import tech
from . import buf_1
from .core import default_core, moved, place
from .rails import BIAS_OFFSET, add_rails, sized, snap, tie_size

PORTS = ["A", "A_N", "Y", "Y_N", "VDD", "VSS", "VBN", "VBP"]
DEFAULTS = {"sink_ratio": 1, "w_follow": 0.5, "l_follow": 0.5}

# Accepted ranges; the sink takes the tail's own segments, so its ratio is a whole number of chains
RANGES = {"sink_ratio": (1, 4, None), "w_follow": (0.30, 1.0, "Cnt.c"), "l_follow": (0.13, 4.0, "Gat.a")}

# Sink segments, as the tail's
SINK_WIDTH = 0.5
SINK_LENGTH = 5.335
SINK_SEGMENTS = 3


def build(rules, name="scl_sfbuf_1", layers=None, **params):
    return draw(rules, name=name, **sized("scl_sfbuf_1", DEFAULTS, RANGES, params, rules.grid))


def sink_stack(compiler, r, out, chain, x):
    """One sink chain as three stacked segments, VSS at the bottom left and the output at the top right"""
    low = f"{out}S{chain}_1"
    high = f"{out}S{chain}_2"
    ends = [("VSS", low), (high, low), (high, out)]
    strips = []
    for k, (left, right) in enumerate(ends):
        y = snap(buf_1.NMOS_BOTTOM + k * (SINK_WIDTH + r.Act_b))
        gate = sk.Gate("VBN", SINK_LENGTH, contact=BIAS_OFFSET if k == 0 else None)
        strip = sk.Strip("nmos", x, y, SINK_WIDTH, [left, gate, right])
        compiler.place_strip(strip)
        strips.append(strip)
    return strips


def place_block(cell, block, origin, mirror):
    """Add a block drawn from x = 0 outwards, moved to origin, or mirrored about it; its gate contact's y and x"""
    strips, wires, jumpers, ties, pins, (gate_pad, gate_x1) = block

    def span(x0, x1):
        return (snap(origin - x1), snap(origin - x0)) if mirror else (snap(origin + x0), snap(origin + x1))

    for strip in strips:
        items = [sk.Gate(i.net, i.length, contact=i.contact) if isinstance(i, sk.Gate) else i for i in strip.items]
        x0, _ = span(strip.x, strip.right)
        cell.strips.append(sk.Strip(strip.kind, x0, strip.y, strip.width, items[::-1] if mirror else items))
    for net, (x0, y0, x1, y1) in wires:
        x0, x1 = span(x0, x1)
        cell.wire(net, (x0, y0, x1, y1))
    for net, x, y0, y1 in jumpers:
        cell.jumper(net, span(x, x)[0], y0, y1)
    for tie in ties:
        x0, y0, x1, y1 = tie.box
        x0, x1 = span(x0, x1)
        cell.tie("ptap", (x0, y0, x1, y1), tie.net, contacts=tie.contacts)
    for net, (x0, y0, x1, y1) in pins:
        x0, x1 = span(x0, x1)
        cell.pin(net, (x0, y0, x1, y1))
    return gate_pad, gate_x1


def draw(rules, sink_ratio=1, w_follow=0.5, l_follow=0.5, name="scl_sfbuf_1"):
    r = rules
    compiler = sk.Compiler(rules=r, layers={})
    height = tech.ROW_HEIGHT
    via_half = r.V1_a / 2
    pad_x, pad_y = compiler.via_pad()
    pin_height = max(r.V1_a + 2 * r.V1_c1, r.Cnt_a + 2 * r.M1_c1)
    edge_via = snap(r.Mn_b / 2 + r.Vn_c + via_half)
    column_inset = r.Cnt_c - r.M1_c1
    core = default_core(r, name)
    core_width = core.width

    # Size one stack, its rows and a substrate tie
    probe = sink_stack(compiler, r, "Y", 1, 0.0)
    stack_length = probe[0].right
    top_rows = compiler.contact_rows(probe[-1].y, probe[-1].y + SINK_WIDTH)
    tie_length, tie_height = tie_size(compiler, r)

    # Place the stacks outwards from the core, with a tie where the cell would span more than 2 LU.b
    budget = 2 * (r.LU_b - 1.0)
    start = snap(r.Act_b / 2)

    def layout(tie_after):
        xs, ties = [], []
        x = start
        for k in range(sink_ratio):
            if k == tie_after:
                ties.append(x)
                x = snap(x + tie_length + r.Act_b)
            xs.append(x)
            x = snap(x + stack_length + r.Act_b)
        return xs, ties, snap(x - r.Act_b)

    plan = None
    for tie_after in [None] + list(range(sink_ratio - 1, 0, -1)):
        xs, ties, right = layout(tie_after)
        sites = math.ceil((right + r.Act_b / 2) / tech.SITE_WIDTH - 1e-9)
        block_width = round(sites * tech.SITE_WIDTH, 3)
        span = 2 * block_width + core_width
        if not ties and span <= budget:
            plan = (xs, ties, sites)
            break
        if ties:
            outer = block_width - ties[0]
            if outer <= budget and span - 2 * outer <= budget:
                plan = (xs, ties, sites)
                break
    if plan is None:
        raise sk.StickError(f"LU.b: no tie place keeps the ties of a {sink_ratio}-chain sink within {budget} um")
    xs, ties, block_sites = plan
    block_width = round(block_sites * tech.SITE_WIDTH, 3)

    # Join every output column above the stacks on one track, which is the pin
    join_y0 = snap(top_rows[-1] + r.Cnt_a + r.M1_c1 + r.M1_b)
    join_y1 = snap(join_y0 + pin_height)

    # Raise the follower clear of the track, its lowest contact taking the VDD jumper
    rows = compiler.contact_rows(0.0, w_follow)
    lowest = min(rows[0] - r.M1_c1, rows[0] + r.Cnt_a / 2 - pad_y)
    stack_top = snap(buf_1.NMOS_BOTTOM + SINK_SEGMENTS * SINK_WIDTH + (SINK_SEGMENTS - 1) * r.Act_b)
    follow_y = compiler.snap_up(max(join_y1 + r.M1_b - lowest, stack_top + 2 * r.Gat_c + r.Gat_b))
    follow_rows = [snap(follow_y + row) for row in rows]
    column_top = max(follow_rows[-1] + r.Cnt_a + r.M1_c1, follow_rows[0] + r.Cnt_a / 2 + pad_y)
    gate_y = compiler.snap_up(max(follow_y + w_follow + r.Cnt_e + r.Cnt_a / 2, column_top + r.M1_b + r.Cnt_a / 2))
    if gate_y + r.Cnt_a / 2 + r.M1_b > height - BIAS_OFFSET - 0.1 + 1e-9:
        raise sk.StickError(f"M1.b: the follower's gate contact at y={gate_y} comes too near the VBP rail")

    def draw_block(out, gate_net):
        """The block of one output in the frame of the right block, x = 0 at the core's edge"""
        strips, wires, jumpers, tie_list, pins = [], [], [], [], []
        outs = []
        for chain, x in enumerate(xs, 1):
            stack = sink_stack(compiler, r, out, chain, x)
            strips.extend(stack)

            # Join the segments at alternate ends
            low_rows = compiler.contact_rows(stack[0].y, stack[0].y + SINK_WIDTH)
            mid_rows = compiler.contact_rows(stack[1].y, stack[1].y + SINK_WIDTH)
            high_rows = compiler.contact_rows(stack[2].y, stack[2].y + SINK_WIDTH)
            _, x0, x1 = stack[0].columns[-1]
            wires.append((stack[0].items[-1], (x0, low_rows[0] - r.M1_c1, x1, mid_rows[-1] + r.Cnt_a + r.M1_c1)))
            _, x0, x1 = stack[1].columns[0]
            wires.append((stack[1].items[0], (x0, mid_rows[0] - r.M1_c1, x1, high_rows[-1] + r.Cnt_a + r.M1_c1)))

            # Take VSS down to its rail, and the output up to the track
            _, x0, x1 = stack[0].columns[0]
            jumpers.append(("VSS", snap((x0 + x1) / 2), edge_via, snap(low_rows[0] + r.Cnt_a / 2)))
            _, x0, x1 = stack[2].columns[-1]
            wires.append((out, (x0, high_rows[0] - r.M1_c1, x1, join_y1)))
            outs.append((x0, x1))

        # Tie the substrate between stacks
        for tie_x in ties:
            y0 = buf_1.NMOS_BOTTOM
            tie_list.append(sk.Tie("ptap", (tie_x, y0, snap(tie_x + tie_length), snap(y0 + tie_height)), "VSS",
                                   contacts=2))
            jumpers.append(("VSS", snap(tie_x + tie_length / 2), edge_via, snap(y0 + tie_height / 2)))

        # Place the follower over the stacks, VDD towards the core and the output outwards
        follower = sk.Strip("nmos", start, follow_y, w_follow,
                            ["VDD", sk.Gate(gate_net, l_follow, contact=gate_y), out])
        compiler.place_strip(follower)
        strips.append(follower)
        _, vx0, vx1 = follower.columns[0]
        jumpers.append(("VDD", snap((vx0 + vx1) / 2), snap(follow_rows[0] + r.Cnt_a / 2), snap(height - edge_via)))
        _, ox0, ox1 = follower.columns[-1]
        wires.append((out, (ox0, join_y0, ox1, follow_rows[-1] + r.Cnt_a + r.M1_c1)))
        outs.append((ox0, ox1))

        # Run the output track over every output column, and make it the pin
        reach = via_half + r.V1_c
        x0 = min(x for x, _ in outs)
        x1 = max(x for _, x in outs)
        x0, x1 = buf_1.pin_span(x0, x1, (r.M1_b / 2, block_width - r.M1_b / 2), reach,
                                compiler.snap_up(r.M1_d / pin_height), out)
        pins.append((out, (x0, join_y0, x1, join_y1)))
        gate_pad = snap(gate_y - r.Cnt_a / 2)
        gx = follower.gates[0]
        gate_x1 = snap((gx[1] + gx[2]) / 2 + r.Cnt_a / 2 + r.M1_c1)
        return strips, wires, jumpers, tie_list, pins, (gate_pad, gate_x1)

    cell = sk.Stick(name, 2 * block_sites + core.sites, PORTS)
    width = cell.width
    add_rails(cell)

    # Place the core between the blocks, its outputs renamed to inner nets
    place(cell, moved(core, block_width, {"Y": "YC", "Y_N": "YC_N"}, keep_pins=("A", "A_N")))
    core_x = block_width

    # Place the right block, Y's follower gate on YC from the core's right edge
    right_x = snap(core_x + core_width)
    gate_pad, gate_x1 = place_block(cell, draw_block("Y", "YC"), right_x, mirror=False)
    yc = [b for n, b in core.wires if n == "Y"][0]
    cell.wire("YC", (snap(core_x + yc[0]), yc[1], snap(core_x + yc[2]), max(yc[3], snap(gate_pad + r.Cnt_a))))
    cell.wire("YC", (snap(core_x + yc[0]), gate_pad, snap(right_x + gate_x1), snap(gate_pad + r.Cnt_a)))

    # Mirror the block to the left for Y_N, its follower gate on YC_N
    gate_pad, gate_x1 = place_block(cell, draw_block("Y_N", "YC_N"), block_width, mirror=True)

    # Bring YC_N from the core's run over the tail's left column, then up to the follower's gate
    run = [b for n, b in core.pins if n == "Y_N"][0]
    lane_x0 = snap(core_x + core.strips[2].x + r.Cnt_c)
    lane_x1 = snap(lane_x0 + r.Cnt_a)
    cell.wire("YC_N", (lane_x0, run[1], snap(core_x + run[0]), run[3]))
    cell.wire("YC_N", (lane_x0, run[1], lane_x1, snap(gate_pad + r.Cnt_a)))
    cell.wire("YC_N", (snap(block_width - gate_x1), gate_pad, lane_x1, snap(gate_pad + r.Cnt_a)))
    return cell
