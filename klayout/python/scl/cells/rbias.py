# scl_rbias replica bias
import math

from .. import stick as sk
from .. import tech
from . import buf_1, tap
from .rails import BIAS_OFFSET, BIAS_WIDTH, ISLAND_MARGIN, add_rails, sized, snap, tie_size

PORTS = ["IREF", "IAMP", "VREF", "VBN", "VBP", "VDD", "VSS"]
DEFAULTS = {}
RANGES = {}

# Tail segments, as the gate's
TAIL_WIDTH = 0.5
TAIL_LENGTH = 5.335

# Width and length of one finger of each device other than the replicas (um), and the thick-oxide capacitors
# as finger width, length and count. A parallel device is drawn as fingers of the same total width: MND's six
# 0.5 um as one finger of 3.0 um, MPA2's eight 0.3 um as four of 0.6 um, MNT's six as six fingers of 0.5 um.
SIZES = {
    "pair": (1.0, 1.0),
    "mirror_n": (0.5, 2.0),
    "mirror_p": (0.3, 0.5),
    "out_p": (0.6, 0.5, 4),
    "diode": (3.0, 5.335),
    "lead": (0.5, 5.335),
    "pair2": (0.3, 0.3),
    "tail2": (0.3, 10.0),
    "pmos": (0.7, 1.4),
    "cx": (4.315, 15.02, 1),
    "cp": (4.675, 18.485, 1),
}


def build(rules, name="scl_rbias", layers=None, **params):
    sized("scl_rbias", DEFAULTS, RANGES, params, rules.grid)
    return Floorplan(rules, name).draw()


class Floorplan:
    """Seven blocks from left to right: the VBN replica, the lead resistor and the VBN diode, the capacitor MCX,
    OTA1's NMOS, OTA2 under the PMOS of both amplifiers, the VBP replica and the capacitor MCP"""

    def __init__(self, rules, name):
        r = self.r = rules
        self.name = name
        self.compiler = sk.Compiler(rules=r, layers={})
        self.via_half = r.V1_a / 2
        self.pad_x, self.pad_y = self.compiler.via_pad()
        self.tie = tie_size(self.compiler, r)
        self.m2_half = snap(r.V1_a / 2 + r.Vn_c1)
        self.pin_height = max(r.V1_a + 2 * r.V1_c1, r.Cnt_a + 2 * r.M1_c1)
        self.edge_via = snap(r.Mn_b / 2 + r.Vn_c + self.via_half)
        self.top_via = snap(tech.ROW_HEIGHT - self.edge_via)
        self.rows = [snap(buf_1.NMOS_BOTTOM + k * (TAIL_WIDTH + r.Act_b)) for k in range(3)]
        self.edge = r.NW_b1 / 2
        self.island_top = snap(tech.ROW_HEIGHT - self.edge - ISLAND_MARGIN)
        self.vbp_y = snap(tech.ROW_HEIGHT - BIAS_OFFSET)

        # Keep Metal1 in the band one space clear of both bias rails
        self.floor = snap(BIAS_OFFSET + BIAS_WIDTH / 2 + r.M1_b)
        self.ceiling = snap(tech.ROW_HEIGHT - BIAS_OFFSET - BIAS_WIDTH / 2 - r.M1_b)

        # Run IREF and VREF over the thick devices on one line under the VBP rail
        self.top_contact = snap(self.ceiling - r.Cnt_a / 2)
        self.top_line = (snap(self.ceiling - r.Cnt_a), self.ceiling)
        self.vbn_via = snap(BIAS_OFFSET + BIAS_WIDTH / 2 + self.via_half + r.V1_c)

        # Keep thick oxide TGO.b clear of a tap's tie across the VSS rail, and half of TGO.e from the row's edge,
        # so that a flipped copy of the cell in the next row keeps TGO.e
        tie_top = tap.build(r).ties[0].box[3]
        self.thick_floor = snap(max(r.TGO_e / 2, tie_top + r.TGO_b) + r.TGO_c)
        self.cell = None

    # Contact rows and column extents
    def contacts(self, strip):
        return self.compiler.contact_rows(strip.y, strip.y + strip.width)

    def row_centre(self, strip, index=0):
        return snap(self.contacts(strip)[index] + self.r.Cnt_a / 2)

    def column(self, strip, index):
        """(net, x0, x1, y0, y1) of a strip's contact column, its Metal1 extent"""
        rows = self.contacts(strip)
        net, x0, x1 = strip.columns[index]
        return net, x0, x1, snap(rows[0] - self.r.M1_c1), snap(rows[-1] + self.r.Cnt_a + self.r.M1_c1)

    def metal_span(self, width):
        """Bottom and top of the contact columns' Metal1 of a strip of this width at y = 0"""
        rows = self.compiler.contact_rows(0.0, width)
        return snap(rows[0] - self.r.M1_c1), snap(rows[-1] + self.r.Cnt_a + self.r.M1_c1)

    def lowest(self, width, via=False, rail_gate=False):
        """The lowest y of a strip whose columns, and a Via1 pad on its first row, clear the VBN rail"""
        r = self.r
        y = snap(BIAS_OFFSET)
        while True:
            first = self.compiler.contact_rows(y, y + width)[0]
            low = first - r.M1_c1
            if via:
                low = min(low, first + r.Cnt_a / 2 - self.pad_y)
            gate_clear = not rail_gate or y >= BIAS_OFFSET + r.Cnt_a / 2 + r.Cnt_e - 1e-9
            if low >= self.floor - 1e-9 and gate_clear:
                return y
            y = snap(y + r.grid)

    def centre(self, strip, index):
        _, x0, x1 = strip.columns[index]
        return snap((x0 + x1) / 2)

    def gate_pad(self, strip, index):
        """x0, x1 of the Metal1 over a gate's contact"""
        r = self.r
        _, x0, x1 = strip.gates[index]
        cx = round(round(((x0 + x1) / 2 - r.Cnt_a / 2) / r.grid) * r.grid, 3)
        return snap(cx - r.M1_c1), snap(cx + r.Cnt_a + r.M1_c1)

    def strip(self, kind, x, y, width, items, well=None, thick=False):
        strip = sk.Strip(kind, snap(x), snap(y), width, items, well=well, thick=thick)
        self.compiler.place_strip(strip)
        return strip

    def add(self, strip):
        self.cell.strips.append(strip)
        return strip

    def length(self, kind, width, items):
        return self.strip(kind, 0, 0, width, items).right

    def join(self, net, lower, upper, index):
        """Join the same column of two stacked strips"""
        _, x0, x1, y0, _ = self.column(lower, index)
        _, _, _, _, y1 = self.column(upper, index)
        self.cell.wire(net, (x0, y0, x1, y1))

    def stack(self, x, out, prefix, down, mirror=False, width=TAIL_WIDTH, length=TAIL_LENGTH, bottom=None):
        """Three stacked tail segments on VBN, from out to VSS

        down puts out at the bottom right and VSS at the top left, else VSS sits at the bottom left and out at the
        top right; mirror swaps left and right."""
        r = self.r
        bottom = buf_1.NMOS_BOTTOM if bottom is None else bottom
        # Number the inner nets from out towards VSS, as the schematic does
        low, high = f"{prefix}1", f"{prefix}2"
        ends = [(low, out), (low, high), ("VSS", high)] if down else [("VSS", high), (low, high), (low, out)]
        if mirror:
            ends = [(right, left) for left, right in ends]
        strips = []
        for k, (left, right) in enumerate(ends):
            gate = sk.Gate("VBN", length, contact=BIAS_OFFSET if k == 0 else None)
            y = snap(bottom + k * (width + r.Act_b))
            strips.append(self.add(self.strip("nmos", x, y, width, [left, gate, right])))

        # Join the segments at alternate ends
        first, second = (0, -1) if down else (-1, 0)
        if mirror:
            first, second = -1 - first, -1 - second
        for k, side in ((0, first), (1, second)):
            self.join(strips[k].columns[side][0], strips[k], strips[k + 1], side)

        # Take VSS down to its rail on Metal2
        vss = strips[2] if down else strips[0]
        side = -1 if mirror else 0
        self.cell.jumper("VSS", self.centre(vss, side), self.edge_via, self.row_centre(vss))
        return strips

    def substrate_tie(self, x, y):
        """A pSD tie at (x, y), taken down to VSS on Metal2; returns its right edge"""
        tie_length, tie_height = self.tie
        self.cell.tie("ptap", (x, y, snap(x + tie_length), snap(y + tie_height)), "VSS", contacts=2)
        self.cell.jumper("VSS", snap(x + tie_length / 2), self.edge_via, snap(y + tie_height / 2))
        return snap(x + tie_length)

    def draw(self):
        r = self.r
        self.cell = sk.Stick(self.name, 400, PORTS)
        add_rails(self.cell)
        x = self.replica_n(snap(r.Act_b / 2))
        x = self.lead_and_diode(snap(x + r.Act_b))
        x = self.capacitor_x(snap(x + r.TGO_b + r.TGO_c))
        x = self.ota1(x)
        x = self.ota2(x)
        x = self.replica_p(x)
        return self.capacitor_p(x)

    # Region A: the replica tail of VBN, and its input strip over it from TN to IREF
    def replica_n(self, x):
        r = self.r
        cell = self.cell
        mtn = self.stack(x, "TN", "TN", down=False, mirror=True)
        stack_top = snap(self.rows[2] + TAIL_WIDTH)
        upper_y = snap(stack_top + 2 * r.Gat_c + r.Gat_b)
        bar_half = r.Cnt_a / 2 + r.Cnt_d
        _, tx0, tx1, ty0, _ = self.column(mtn[2], 0)
        replica = self.add(self.strip("nmos", x, upper_y, TAIL_WIDTH,
                                      ["TN"] + [sk.Gate("VDD", 0.5) for _ in range(4)] + ["IREF"]))
        _, _, _, _, ny1 = self.column(replica, 0)
        cell.wire("TN", (tx0, ty0, tx1, ny1))
        bar_y = snap(upper_y + TAIL_WIDTH + r.Gat_d + bar_half)
        cell.bar("VDD", replica.gates[0][1], replica.gates[-1][2], bar_y)
        cell.jumper("VDD", snap((replica.gates[0][1] + replica.gates[-1][2]) / 2), bar_y, self.top_via)

        # Take IREF right from the replica's top on the line of its contacts
        row = self.contacts(replica)[0]
        self.iref_line = (snap(row), snap(row + r.Cnt_a))
        _, ix0, ix1, _, _ = self.column(replica, -1)
        self.iref_start = ix0

        # Put the IREF pin on that line over the stack, on a Metal2 track, one space under the VDD bar's metal
        reach = self.via_half + r.V1_c
        _, _, tn_x1, _, _ = self.column(replica, 0)
        x0, x1 = buf_1.pin_span(ix0, ix1, (snap(tn_x1 + r.M1_b), snap(mtn[2].right)), reach,
                                self.compiler.snap_up(r.M1_d / self.pin_height), "IREF")
        pin_top = snap(self.iref_line[0] + self.pin_height)
        if pin_top + r.M1_b > bar_y - r.Cnt_a / 2 + 1e-9:
            raise sk.StickError(f"M1.b: the IREF pin at y={pin_top} reaches the VDD bar at y={bar_y}")
        cell.pin("IREF", (x0, self.iref_line[0], x1, pin_top))
        return snap(max(mtn[2].right, replica.right))

    # Region B: the VBN diode MND under IREF's line, the lead resistor MRZ1 and MRZ2 over it
    def lead_and_diode(self, x):
        r = self.r
        cell = self.cell
        line = self.iref_line
        # Raise MND to one space under IREF's line, so that its gate meets the lead's over the line
        width, length = SIZES["diode"]
        _, high = self.metal_span(width)
        diode_y = self.compiler.snap_down(line[0] - r.M1_b - high)
        if diode_y < self.lowest(width, via=True, rail_gate=True) - 1e-9:
            raise sk.StickError(f"M1.b: MND, {width} um wide, does not fit under IREF's line at y={line[0]}")
        diode = self.add(self.strip("nmos", x, diode_y, width,
                                    ["VBN", sk.Gate("VBN", length, contact=BIAS_OFFSET), "VSS"]))
        _, x0, x1, _, top = self.column(diode, 0)
        if top + r.M1_b > line[0] + 1e-9:
            raise sk.StickError(f"M1.b: MND's columns, up to y={top}, reach IREF's line at y={line[0]}")
        cell.wire("VBN", (x0, BIAS_OFFSET, x1, top))

        # Stack the lead over IREF's line, CB at the top right beside MCX and CB1 joined on the left
        width, length = SIZES["lead"]
        low, _ = self.metal_span(width)
        row = self.compiler.contact_rows(0.0, width)[0]
        low = min(low, row + r.Cnt_a / 2 - self.pad_y)
        lead_y = self.compiler.snap_up(line[1] + r.M1_b - low)
        lower = self.add(self.strip("nmos", x, lead_y, width, ["CB1", sk.Gate("VBN", length), "VSS"]))
        upper = self.add(self.strip("nmos", x, snap(lead_y + width + r.Act_b), width,
                                    ["CB1", sk.Gate("VBN", length), "CB"]))
        _, _, _, _, top = self.column(upper, -1)
        if top > self.ceiling + 1e-9 or upper.y + width + r.Gat_c > self.vbp_y + 1e-9:
            raise sk.StickError(f"M1.b: the lead resistor's top, at y={top}, reaches the VBP rail")
        self.join("CB1", lower, upper, 0)

        # Take VSS of MND and MRZ2 down on one Metal2 jumper
        vss_x = self.centre(diode, -1)
        cell.jumper("VSS", vss_x, self.edge_via, self.row_centre(lower))
        cell.via("VSS", vss_x, self.row_centre(diode))
        self.cb_via = (self.centre(upper, -1), self.row_centre(upper))
        cell.via("CB", *self.cb_via)
        self.lead_right = upper.right
        return snap(max(diode.right, upper.right))

    # Region C: MCX in thick oxide over the band's height, its gates on a bar on IREF's top line
    def capacitor_x(self, x):
        r = self.r
        cell = self.cell
        width, length, count = SIZES["cx"]
        y = max(self.lowest(width), self.thick_floor)
        items = ["CB"]
        for _ in range(count):
            items += [sk.Gate("IREF", length), "CB"]
        cap = self.add(self.strip("nmos", x, y, width, items, thick=True))
        _, _, _, _, top = self.column(cap, 0)
        if y + width + r.Cnt_e > self.top_line[0] + 1e-9 or top + r.M1_b > self.top_line[0] + 1e-9:
            raise sk.StickError(f"Cnt.e: MCX, {width} um wide from y={y}, reaches its gate bar at "
                                f"y={self.top_contact}")
        cell.bar("IREF", cap.gates[0][1], cap.gates[-1][2], self.top_contact)

        # Join every CB column along the lowest row
        row = self.contacts(cap)[0]
        cell.wire("CB", (cap.columns[0][1], snap(row - r.M1_c1), cap.columns[-1][2], snap(row + r.Cnt_a + r.M1_c1)))

        # Bring CB over from the lead on Metal2, down to a via one space under the bar
        cx = self.centre(cap, 0)
        via_y = snap(min(self.cb_via[1], self.top_line[0] - r.M1_b - self.pad_y))
        lead_x, lead_y = self.cb_via
        cell.route("CB", (snap(lead_x - self.m2_half), snap(lead_y - self.m2_half), snap(cx + self.m2_half),
                          snap(lead_y + self.m2_half)))
        cell.route("CB", (snap(cx - self.m2_half), snap(via_y - self.m2_half), snap(cx + self.m2_half),
                          snap(lead_y + self.m2_half)))
        cell.via("CB", cx, via_y)

        # Raise IREF between the lead and MCX, clear of both columns' via pads, to the bar's line
        left = snap(self.lead_right - r.Cnt_c - r.Cnt_a / 2 + self.pad_x)
        right = snap(cx - self.pad_x)
        mid = snap((left + right) / 2)
        x0, x1 = snap(mid - r.Cnt_a / 2), snap(mid + r.Cnt_a / 2)
        if x0 - left < r.M1_b - 1e-9 or right - x1 < r.M1_b - 1e-9:
            raise sk.StickError(f"M1.b: no room for IREF between the lead at x={left} and MCX at x={right}")
        line = self.iref_line
        cell.wire("IREF", (self.iref_start, line[0], x1, line[1]))
        cell.wire("IREF", (x0, line[0], x1, self.top_line[1]))
        self.iref_rise = x0
        return cap.right

    # Region D: OTA1's thick pair beside MCX under IREF's top line, the tail MNT and the diode MIA below
    def ota1(self, cx_right):
        r = self.r
        cell = self.cell
        width, length = SIZES["pair"]
        low, high = self.metal_span(width)
        pair_y = self.compiler.snap_down(min(self.top_line[0] - r.Cnt_e - width, self.top_line[0] - r.M1_b - high))
        items = ["DA", sk.Gate("IREF", length, contact=self.top_contact), "SN",
                 sk.Gate("VREF", length, contact=self.top_contact), "DB",
                 sk.Gate("VREF", length, contact=self.top_contact), "SN"]
        pair = self.add(self.strip("nmos", snap(cx_right + r.Act_b), pair_y, width, items, thick=True))
        self.pair = pair

        # Join IREF to MCX's bar and to MNA's gate, and VREF across MNB's gates
        _, gx1 = self.gate_pad(pair, 0)
        cell.wire("IREF", (self.iref_rise, self.top_line[0], gx1, self.top_line[1]))
        vx0, _ = self.gate_pad(pair, 1)
        _, _, c3x1, _, _ = self.column(pair, 3)
        vref_x = snap(c3x1 + r.M1_b)
        self.vref_down = (vref_x, snap(vref_x + r.Cnt_a))
        cell.wire("VREF", (vx0, self.top_line[0], self.vref_down[1], self.top_line[1]))

        # Put the tail's rows over a bar of their IAMP gates, one oxide clearance right of MCX
        width, length = SIZES["mirror_n"]
        bar_y = snap(self.floor + r.Cnt_a / 2)
        low, high = self.metal_span(width)
        rows_y = self.compiler.snap_up(max(bar_y + r.Cnt_a / 2 + r.Cnt_e, bar_y + r.Cnt_a / 2 + r.M1_b - low))
        rows_x = snap(cx_right + r.TGO_c + r.TGO_b)
        tails = []
        for k in range(3):
            y = snap(rows_y + k * (width + r.Act_b))
            tails.append(self.add(self.strip("nmos", rows_x, y, width,
                                             ["SN", sk.Gate("IAMP", length), "VSS", sk.Gate("IAMP", length), "SN"])))
        top = tails[-1]
        if top.y + width + r.TGO_b + r.TGO_c > pair.y + 1e-9 or top.y + width + r.TGO_d + r.TGO_c > pair.y + 1e-9:
            raise sk.StickError(f"TGO.b: MNT's rows, up to y={top.y + width}, reach the thick pair at y={pair.y}")
        for index in range(3):
            self.join(tails[0].columns[index][0], tails[0], tails[-1], index)
        cell.jumper("VSS", self.centre(tails[0], 1), self.edge_via, self.row_centre(tails[0]))

        # Put MIA beside the rows, its gate on the same bar and its drain joined to the bar
        mia = self.add(self.strip("nmos", snap(tails[0].right + r.Act_b), rows_y, width,
                                  ["VSS", sk.Gate("IAMP", length), "IAMP"]))
        cell.bar("IAMP", tails[0].gates[0][1], mia.gates[0][2], bar_y)
        _, ax0, ax1, _, ay1 = self.column(mia, -1)
        bar_metal = (snap(bar_y - r.Cnt_a / 2), snap(bar_y + r.Cnt_a / 2))
        cell.wire("IAMP", (mia.gates[0][1], bar_metal[0], ax1, bar_metal[1]))
        cell.wire("IAMP", (ax0, bar_metal[0], ax1, ay1))
        cell.jumper("VSS", self.centre(mia, 0), self.edge_via, self.row_centre(mia))

        # Put the IAMP pin on MIA's drain, reaching over its gate to a Metal2 track
        reach = self.via_half + r.V1_c
        vss_pad = snap(self.centre(mia, 0) + self.pad_x)
        x0, x1 = buf_1.pin_span(ax0, ax1, (snap(vss_pad + r.M1_b), ax1), reach,
                                self.compiler.snap_up(r.M1_d / self.pin_height), "IAMP")
        _, _, _, py0, _ = self.column(mia, -1)
        cell.pin("IAMP", (x0, py0, x1, snap(py0 + self.pin_height)))

        # Join SN of the rows and the pair on a line between them
        _, _, _, _, rows_top = self.column(top, 0)
        sn = (snap(rows_top + r.M1_b), snap(rows_top + r.M1_b + r.Cnt_a))
        _, _, _, pair_bottom, _ = self.column(pair, 1)
        if sn[1] + r.M1_b > pair_bottom + 1e-9:
            raise sk.StickError(f"M1.b: SN's line at y={sn[1]} reaches the pair's columns at y={pair_bottom}")
        xs = []
        for strip, index, y0, y1 in ((top, 0, None, sn[1]), (top, -1, None, sn[1]), (pair, 1, sn[0], None),
                                     (pair, 3, sn[0], None)):
            _, x0, x1, cy0, cy1 = self.column(strip, index)
            cell.wire("SN", (x0, y0 if y0 is not None else cy0, x1, y1 if y1 is not None else cy1))
            xs += [x0, x1]
        cell.wire("SN", (min(xs), sn[0], max(xs), sn[1]))

        # Keep VREF's line, on which OTA2 takes it, one space over SN's
        self.vref_floor = snap(sn[1] + r.M1_b)

        # Tie the substrate over MIA, one pSD.j over its gate
        tie_length, _ = self.tie
        tie_x = self.clear_x(snap(mia.x + tie_length / 2), snap(mia.right - tie_length / 2), 0.0, tech.ROW_HEIGHT,
                             "the tie over MIA")
        self.substrate_tie(snap(tie_x - tie_length / 2), snap(mia.y + width + r.pSD_j + r.pSD_c1))
        return mia.right

    # Region E: OTA2's tail, its pair and the VBP replica's input strip over it, the PMOS of both amplifiers in
    # one VDD island over them
    def ota2(self, mia_right):
        r = self.r
        cell = self.cell
        pmos_width, pmos_length = SIZES["pmos"]
        width, length = SIZES["tail2"]
        pair_width, pair_length = SIZES["pair2"]
        mirror_width, mirror_length = SIZES["mirror_p"]
        out_width, out_length, out_count = SIZES["out_p"]
        strip_top = snap(self.island_top - r.NW_c)

        # Lift DA's gate contacts one space over the columns of the narrow MPA and MPB and their Via1 pads
        _, high = self.metal_span(mirror_width)
        rows = self.compiler.contact_rows(strip_top - mirror_width, strip_top)
        high = max(strip_top - mirror_width + high, rows[-1] + r.Cnt_a / 2 + self.pad_y)
        above = snap(max(strip_top + r.Cnt_e, high + r.M1_b) + r.Cnt_a / 2)
        if above + r.Cnt_a / 2 > self.ceiling + 1e-9:
            raise sk.StickError(f"M1.b: DA's gate contacts at y={above} reach the VBP rail")

        # Place the island's strips from its left edge, NW.d1 clear of the thick pair: MPA and MPB, then MPA2
        island_x = snap(self.pair.right + r.NW_d1)
        below_mirror = snap(strip_top - mirror_width - r.Cnt_e - r.Cnt_a / 2)
        mirror = self.add(self.strip("pmos", snap(island_x + r.NW_c), snap(strip_top - mirror_width), mirror_width,
                                     ["DA", sk.Gate("DA", mirror_length, contact=above), "VDD",
                                      sk.Gate("DB", mirror_length, contact=below_mirror), "DB"], well="VDD"))
        items = ["VBN"]
        for k in range(out_count):
            items += [sk.Gate("DA", out_length, contact=above), "VDD" if k % 2 == 0 else "VBN"]
        if items[-1] != "VBN":
            raise sk.StickError("MPA2: an odd finger count leaves a VDD column at the strip's end")
        out = self.add(self.strip("pmos", snap(mirror.right + r.Act_b), snap(strip_top - out_width), out_width,
                                  items, well="VDD"))

        # Put MPP3 beside MPA2, and OTA2's pair under it with its VBP column under MPP3's
        load_y = snap(strip_top - pmos_width)
        below = snap(load_y - r.Cnt_e - r.Cnt_a / 2)
        p2 = self.add(self.strip("pmos", snap(out.right + r.Act_b), load_y, pmos_width,
                                 ["VDD", sk.Gate("D2", pmos_length, contact=below), "VBP"], well="VDD"))
        tail_y = self.lowest(width, via=True, rail_gate=True)
        tail_top = snap(tail_y + 3 * width + 2 * r.Act_b)
        pair_y = snap(tail_top + 2 * r.Gat_c + r.Gat_b)

        # Lift the pair's gate contacts one space over the Via1 pads on its columns
        rows = self.compiler.contact_rows(pair_y, pair_y + pair_width)
        pad_top = rows[-1] + r.Cnt_a / 2 + self.pad_y
        contact = snap(max(pair_y + pair_width + r.Cnt_e, pad_top + r.M1_b) + r.Cnt_a / 2)
        items = ["VBP", sk.Gate("VREF", pair_length, contact=contact), "S2",
                 sk.Gate("R", pair_length, contact=contact), "D2"]
        probe = self.strip("nmos", 0, pair_y, pair_width, items)
        pair = self.add(self.strip("nmos", snap(p2.columns[-1][1] - probe.columns[0][1]), pair_y, pair_width,
                                   items))
        _, dx0, _ = pair.columns[-1]
        p3 = self.add(self.strip("pmos", snap(dx0 - r.Cnt_c), load_y, pmos_width,
                                 ["D2", sk.Gate("D2", pmos_length, contact=below), "VDD", sk.ButtedTie()],
                                 well="VDD"))
        island = (snap(mirror.x - r.NW_c), snap(load_y - r.NW_c), snap(p3.right + r.NW_e), self.island_top)
        cell.island("VDD", island)
        self.vdd_island = island

        # Put the VBP replica's input strip beside the pair, R on its left, and end the tail under it
        items = ["R"] + [sk.Gate("VDD", 0.5) for _ in range(4)] + ["TP"]
        replica = self.add(self.strip("nmos", snap(pair.right + r.Act_b), pair_y, TAIL_WIDTH, items))
        tail_x = snap(max(mia_right + r.Act_b, replica.right - self.length("nmos", width, ["a", sk.Gate("b", length),
                                                                                         "c"])))
        tail = self.stack(tail_x, "S2", "S2", down=False, width=width, length=length, bottom=tail_y)
        self.replica = replica

        # Run S2 from the tail's top right under the replica strip to the pair
        _, sx0, sx1, _, sy1 = self.column(tail[2], -1)
        _, px0, px1, py0, _ = self.column(pair, 1)
        jog = (snap(sy1 + r.M1_b), snap(sy1 + r.M1_b + r.Cnt_a))
        if jog[1] + r.M1_b > py0 + 1e-9:
            raise sk.StickError(f"M1.b: S2's jog at y={jog[1]} reaches OTA2's pair at y={py0}")
        cell.wire("S2", (sx0, sy1 - r.Cnt_a, sx1, jog[1]))
        cell.wire("S2", (px0, jog[0], sx1, jog[1]))
        cell.wire("S2", (px0, jog[0], px1, py0 + r.Cnt_a))

        # Take VREF from its line down to MN3's gate
        gx0, gx1 = self.gate_pad(pair, 0)
        contact_metal = (snap(contact - r.Cnt_a / 2), snap(contact + r.Cnt_a / 2))
        low = snap(max(self.vref_floor, contact_metal[1] + r.M1_b))
        self.vref_line = (low, snap(low + r.Cnt_a))
        cell.wire("VREF", (self.vref_down[0], self.vref_line[0], self.vref_down[1], self.top_line[1]))
        cell.wire("VREF", (self.vref_down[0], self.vref_line[0], gx1, self.vref_line[1]))
        cell.wire("VREF", (gx0, contact_metal[0], gx1, self.vref_line[1]))

        # Take R from MN4's gate to the replica strip's input on the contacts' line
        rx0, _ = self.gate_pad(pair, 1)
        _, x0, x1, y0, _ = self.column(replica, 0)
        cell.wire("R", (rx0, contact_metal[0], x1, contact_metal[1]))
        self.r_line = contact_metal
        cell.wire("R", (x0, y0, x1, contact_metal[1]))

        # Join DA's gates over both OTA1 strips and MPA's drain, and bring DA and DB over from the pair on Metal2
        gate_line = (snap(above - r.Cnt_a / 2), snap(above + r.Cnt_a / 2))
        _, ax0, ax1, _, ay1 = self.column(mirror, 0)
        _, last = self.gate_pad(out, out_count - 1)
        cell.wire("DA", (ax0, gate_line[0], last, gate_line[1]))
        cell.wire("DA", (ax0, ay1, ax1, gate_line[1]))
        da_y = self.row_centre(mirror)
        self.metal2_link("DA", self.centre(self.pair, 0), da_y, self.centre(mirror, 0), da_y)

        # Join MPB's gate to its drain under the strip
        low_line = (snap(below_mirror - r.Cnt_a / 2), snap(below_mirror + r.Cnt_a / 2))
        bx0, _ = self.gate_pad(mirror, 1)
        _, dx0, dx1, dy0, _ = self.column(mirror, -1)
        cell.wire("DB", (bx0, low_line[0], dx1, low_line[1]))
        cell.wire("DB", (dx0, low_line[0], dx1, dy0))
        db_y = self.row_centre(self.pair, 0)
        self.metal2_link("DB", self.centre(self.pair, 2), db_y, self.centre(mirror, -1), below_mirror)

        # Take every VDD column of the island up to the rail
        for strip in (mirror, out, p2, p3):
            for k, (net, _, _) in enumerate(strip.columns):
                if net == "VDD":
                    cell.jumper("VDD", self.centre(strip, k), self.row_centre(strip), self.top_via)

        # Join D2's gates under MPP3 and MPP4, and both D2 and VBP to the pair; VBP rises to its rail
        p_rows = self.contacts(p2)
        high_via = snap(p_rows[-1] + r.Cnt_a / 2)
        d2_line = (snap(below - r.Cnt_a / 2), snap(below + r.Cnt_a / 2))
        _, x0, x1, _, y1 = self.column(p3, 0)
        cell.wire("D2", (self.gate_pad(p2, 0)[0], d2_line[0], self.gate_pad(p3, 0)[1], d2_line[1]))
        cell.wire("D2", (x0, d2_line[0], x1, y1))
        pair_via = self.row_centre(pair)
        cell.jumper("D2", self.centre(pair, -1), pair_via, high_via)
        cell.jumper("VBP", self.centre(pair, 0), pair_via, high_via)
        _, x0, x1, y0, _ = self.column(p2, -1)
        cell.wire("VBP", (x0, y0, x1, self.vbp_y))

        # Strap MPA2's VBN columns under the strip and take them down to a rise from the VBN rail over the tail
        _, _, _, vdd_bottom, _ = self.column(out, 1)
        vdd_bottom = min(vdd_bottom, snap(self.row_centre(out) - self.pad_y))
        strap = (snap(vdd_bottom - r.M1_b - r.Cnt_a), snap(vdd_bottom - r.M1_b))
        vbn_columns = [k for k, (net, _, _) in enumerate(out.columns) if net == "VBN"]
        for k in vbn_columns:
            _, x0, x1, y0, _ = self.column(out, k)
            cell.wire("VBN", (x0, strap[0], x1, y0))
        cell.wire("VBN", (out.columns[vbn_columns[0]][1], strap[0], out.columns[vbn_columns[-1]][2], strap[1]))
        gate_x0, gate_x1 = tail[0].gates[0][1], tail[0].gates[0][2]
        centres = [self.centre(out, k) for k in vbn_columns]
        vbn_x = self.clear_x(gate_x0 + self.pad_x, gate_x1 - self.pad_x, 0.0, tech.ROW_HEIGHT, "MPA2's VBN jumper",
                             candidates=centres)
        cell.wire("VBN", (snap(vbn_x - self.pad_x), BIAS_OFFSET, snap(vbn_x + self.pad_x), self.vbn_via))
        cell.jumper("VBN", vbn_x, self.vbn_via, snap((strap[0] + strap[1]) / 2))

        # Join the replica strip's VDD gates on a bar, taken up to the rail clear of the island's jumpers
        bar_y = snap(replica.y + TAIL_WIDTH + r.Gat_d + r.Cnt_a / 2 + r.Cnt_d)
        cell.bar("VDD", replica.gates[0][1], replica.gates[-1][2], bar_y)
        bar_x = self.clear_x(snap(replica.gates[0][1] + self.pad_x), snap(replica.gates[-1][2] - self.pad_x), 0.0,
                             tech.ROW_HEIGHT, "the VBP replica's VDD jumper")
        cell.jumper("VDD", bar_x, bar_y, self.top_via)

        # Put the VREF pin on its line under MPA and MPB
        reach = self.via_half + r.V1_c
        limit = (snap(self.vref_down[1] + r.M1_b), snap(self.centre(pair, 0) - self.pad_x - r.M1_b))
        x0, x1 = buf_1.pin_span(snap(mirror.x), snap(mirror.x + 2 * reach), limit, reach,
                                self.compiler.snap_up(r.M1_d / self.pin_height), "VREF")
        pin_top = snap(self.vref_line[0] + self.pin_height)
        if pin_top + r.M1_b > low_line[0] + 1e-9:
            raise sk.StickError(f"M1.b: the VREF pin at y={pin_top} reaches MPB's gate contact at y={low_line[0]}")
        cell.pin("VREF", (x0, self.vref_line[0], x1, pin_top))

        # Tie the substrate over the tail's start, one pSD.j over its gates and clear of S2's jog
        tie_y = snap(tail_top + r.pSD_j + r.pSD_c1)
        tie_length, _ = self.tie
        tie_x = self.clear_x(snap(tail[2].gates[0][1] + tie_length / 2),
                             snap(px0 - r.M1_b - tie_length / 2 - r.Act_b), 0.0, tech.ROW_HEIGHT, "the tie over OTA2")
        self.substrate_tie(snap(tie_x - tie_length / 2), tie_y)
        return tail[0].right

    def clear_x(self, x0, x1, y0, y1, what, candidates=None):
        """The x nearest the middle of x0..x1, or the first of the candidates inside it, where a Metal2 jumper from
        y0 to y1 keeps M2.b from all others"""
        r = self.r
        half = self.m2_half
        boxes = [(x - half, low - self.via_half - r.Vn_c, x + half, high + self.via_half + r.Vn_c)
                 for _, x, low, high in self.cell.jumpers]
        boxes += [box for _, box in self.cell.routes]
        boxes += [(x - half, y - half, x + half, y + half) for _, x, y in self.cell.vias]
        boxes = [box for box in boxes if box[1] < y1 + r.Mn_b and box[3] > y0 - r.Mn_b]
        middle = (x0 + x1) / 2
        steps = int(round((x1 - x0) / r.grid))
        if candidates is None:
            candidates = sorted((snap(x0 + k * r.grid) for k in range(steps + 1)), key=lambda x: abs(x - middle))
        else:
            candidates = sorted((x for x in candidates if x0 - 1e-9 <= x <= x1 + 1e-9), key=lambda x: abs(x - middle))
        for x in candidates:
            if all(x + half + r.Mn_b <= bx0 + 1e-9 or x - half - r.Mn_b >= bx1 - 1e-9 for bx0, _, bx1, _ in boxes):
                return x
        raise sk.StickError(f"M2.b: no room for {what} between x={x0} and {x1}")

    def metal2_link(self, net, x0, y0, x1, y1):
        """Two Via1 joined on Metal2, level from (x0, y0), then up or down to (x1, y1)"""
        half = self.m2_half
        cell = self.cell
        cell.via(net, x0, y0)
        cell.via(net, x1, y1)
        cell.route(net, (snap(min(x0, x1) - half), snap(y0 - half), snap(max(x0, x1) + half), snap(y0 + half)))
        cell.route(net, (snap(x1 - half), snap(min(y0, y1) - half), snap(x1 + half), snap(max(y0, y1) + half)))

    # Region F: the VBP replica's tail beside OTA2's, and its load in an island of its own over it
    def replica_p(self, x):
        r = self.r
        cell = self.cell
        pmos_width, pmos_length = SIZES["pmos"]
        replica = self.replica
        stack_y = self.lowest(TAIL_WIDTH, via=True, rail_gate=True)
        mtp = self.stack(snap(x + r.Act_b), "TP", "TP", down=False, mirror=True, bottom=stack_y)
        if mtp[2].y + TAIL_WIDTH + r.Act_b > replica.y + 1e-9 and replica.right + r.Act_b > mtp[2].x + 1e-9:
            raise sk.StickError(f"Act.b: the VBP replica's input strip reaches its tail at x={mtp[2].x}")

        # Join TP over the end of OTA2's tail, on the line of the input strip's contacts
        _, x0, x1, y0, y1 = self.column(replica, -1)
        _, tx0, tx1, _, ty1 = self.column(mtp[2], 0)
        cell.wire("TP", (x0, y0, tx1, y1))
        cell.wire("TP", (tx0, ty1 - r.Cnt_a, tx1, y1))

        # Put the load over the tail in an island of its own, one NW.b1 from the VDD island
        load_y = snap(self.island_top - r.NW_c - pmos_width)
        items = ["VDD", sk.Gate("VBP", pmos_length, contact=self.vbp_y), "R", sk.ButtedTie()]
        probe = self.strip("pmos", 0, load_y, pmos_width, items)
        island = self.vdd_island
        probe_island = buf_1.island_box(r, [probe], island[1], island[3])
        load_x = snap(max(island[2] + r.NW_b1 - probe_island[0], mtp[2].x + r.NW_c))
        mlp = self.add(self.strip("pmos", load_x, load_y, pmos_width, items, well="R"))
        load_island = buf_1.island_box(r, [mlp], island[1], island[3])
        cell.island("R", load_island)
        cell.jumper("VDD", self.centre(mlp, 0), self.row_centre(mlp), self.top_via)

        # Take R from the input strip to the load's drain and tie on Metal2, under the bar's VDD jumper
        _, mx0, mx1, my0, my1 = self.column(mlp, -1)
        cell.wire("R", (mx0, my0, mlp.butts[0][2], my1))
        rx, ry = self.centre(replica, 0), self.row_centre(replica)
        self.metal2_link("R", rx, ry, self.centre(mlp, -1), self.row_centre(mlp))

        # Fill the notch between the Via1 pad and R's line over the column
        cell.wire("R", (snap(rx - self.pad_x), ry, snap(rx + self.pad_x), self.r_line[0]))
        self.load_island = load_island
        return mtp[2].right

    # Region G: MCP in thick oxide over the band's height, its gates contacted on the VBP rail
    def capacitor_p(self, x):
        r = self.r
        cell = self.cell
        width, length, count = SIZES["cp"]
        y = max(self.lowest(width, via=True), self.thick_floor)
        x = snap(max(x + r.TGO_b + r.TGO_c, self.load_island[2] + r.NW_d1))
        items = ["VSS"]
        for _ in range(count):
            items += [sk.Gate("VBP", length, contact=self.vbp_y), "VSS"]
        cap = self.add(self.strip("nmos", x, y, width, items, thick=True))
        _, _, _, _, top = self.column(cap, 0)
        if top > self.ceiling + 1e-9 or y + width + r.Cnt_e > self.vbp_y - r.Cnt_a / 2 + 1e-9:
            raise sk.StickError(f"Cnt.e: MCP, {width} um wide from y={y}, reaches the VBP rail")

        # Join every VSS column along the lowest row and take it down to the rail
        row = self.contacts(cap)[0]
        cell.wire("VSS", (cap.columns[0][1], snap(row - r.M1_c1), cap.columns[-1][2], snap(row + r.Cnt_a + r.M1_c1)))
        cell.jumper("VSS", self.centre(cap, 0), self.edge_via, self.row_centre(cap))

        # End the cell with half of TGO.e past the oxide, so that two of these abut in any flip
        return self.finish(snap(cap.right + r.TGO_c + max(r.TGO_b, r.TGO_e / 2)))

    def finish(self, x):
        """Round the cell up to whole sites, and refuse two ties, the taps beside the cell included, more than
        2 LU.b apart"""
        r = self.r
        cell = self.cell
        cell.sites = math.ceil(x / tech.SITE_WIDTH - 1e-9)
        budget = 2 * (r.LU_b - 1.0)
        places = [0.0] + sorted(snap((tie.box[0] + tie.box[2]) / 2) for tie in cell.ties) + [cell.width]
        gap = max(b - a for a, b in zip(places, places[1:]))
        if gap > budget + 1e-9:
            raise sk.StickError(f"LU.b: ties at x={places[1:-1]} leave {gap:.2f} um between two ties, over {budget} um")
        return cell
