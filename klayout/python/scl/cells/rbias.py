# scl_rbias replica bias
import math

from .. import stick as sk
from .. import tech
from . import buf_1
from .rails import BIAS_OFFSET, BIAS_WIDTH, add_rails, sized, snap

PORTS = ["IREF", "VREF", "VBN", "VBP", "VDD", "VSS"]
DEFAULTS = {}
RANGES = {}

# Tail segments, as the gate's
TAIL_WIDTH = 0.5
TAIL_LENGTH = 5.335

# Width and length of the other devices (um), and the thick-oxide capacitors as strip width, gate length and
# gates in each of their rows
SIZES = {
    "pair": (0.3, 0.3),
    "tail1": (0.5, 3.2),
    "diode": (0.5, 4.0),
    "tail2": (0.3, 10.0),
    "start": (0.3, 8.0),
    "pmos": (0.7, 1.4),
    "cx": (0.85, 3.8, 3),
    "cp": (1.0, 6.8, 2),
}


def build(rules, name="scl_rbias", layers=None, **params):
    sized("scl_rbias", DEFAULTS, RANGES, params, rules.grid)
    return Floorplan(rules, name).draw()


class Floorplan:
    def __init__(self, rules, name):
        r = self.r = rules
        self.name = name
        self.compiler = sk.Compiler(rules=r, layers={})
        self.via_half = r.V1_a / 2
        self.pad_x, self.pad_y = self.compiler.via_pad()
        self.pin_height = max(r.V1_a + 2 * r.V1_c1, r.Cnt_a + 2 * r.M1_c1)
        self.edge_via = snap(r.Mn_b / 2 + r.Vn_c + self.via_half)
        self.top_via = snap(tech.ROW_HEIGHT - self.edge_via)
        self.rows = [snap(buf_1.NMOS_BOTTOM + k * (TAIL_WIDTH + r.Act_b)) for k in range(3)]
        self.edge = r.NW_b1 / 2
        self.island_top = snap(tech.ROW_HEIGHT - self.edge - 0.10)
        self.cell = None

    # Contact rows and column extents
    def contacts(self, strip):
        return self.compiler.contact_rows(strip.y, strip.y + strip.width)

    def column(self, strip, index):
        """(net, x0, x1, y0, y1) of a strip's contact column, its Metal1 extent"""
        rows = self.contacts(strip)
        net, x0, x1 = strip.columns[index]
        return net, x0, x1, snap(rows[0] - self.r.M1_c1), snap(rows[-1] + self.r.Cnt_a + self.r.M1_c1)

    def centre(self, strip, index):
        _, x0, x1 = strip.columns[index]
        return snap((x0 + x1) / 2)

    def strip(self, kind, x, y, width, items, well=None, thick=False):
        strip = sk.Strip(kind, snap(x), snap(y), width, items, well=well, thick=thick)
        self.compiler.place_strip(strip)
        return strip

    def add(self, strip):
        self.cell.strips.append(strip)
        return strip

    def stack(self, x, out, prefix, down, mirror=False, width=TAIL_WIDTH, length=TAIL_LENGTH):
        """Three stacked tail segments on VBN, from out to VSS

        down puts out at the bottom right and VSS at the top left, else VSS sits at the bottom left and out at the
        top right; mirror swaps left and right."""
        r = self.r
        low, high = f"{prefix}1", f"{prefix}2"
        ends = [(low, out), (low, high), ("VSS", high)] if down else [("VSS", low), (high, low), (high, out)]
        if mirror:
            ends = [(right, left) for left, right in ends]
        strips = []
        for k, (left, right) in enumerate(ends):
            gate = sk.Gate("VBN", length, contact=BIAS_OFFSET if k == 0 else None)
            y = snap(buf_1.NMOS_BOTTOM + k * (width + r.Act_b))
            strips.append(self.add(self.strip("nmos", x, y, width, [left, gate, right])))

        # Join the segments at alternate ends
        first, second = (0, -1) if down else (-1, 0)
        if mirror:
            first, second = -1 - first, -1 - second
        for k, side in ((0, first), (1, second)):
            net, x0, x1, y0, _ = self.column(strips[k], side)
            _, _, _, _, y1 = self.column(strips[k + 1], side)
            self.cell.wire(net, (x0, y0, x1, y1))

        # Take VSS down to its rail on Metal2
        vss = strips[2] if down else strips[0]
        side = -1 if mirror else 0
        vss_row = self.contacts(vss)[0]
        self.cell.jumper("VSS", self.centre(vss, side), self.edge_via, snap(vss_row + r.Cnt_a / 2))
        return strips

    def gate_contact_x(self, strip, index):
        _, x0, x1 = strip.gates[index]
        return snap((x0 + x1) / 2)

    def draw(self):
        r = self.r
        cell = self.cell = sk.Stick(self.name, 200, PORTS)
        add_rails(cell)
        stack_length = self.strip("nmos", 0, 0, TAIL_WIDTH, ["a", sk.Gate("VBN", TAIL_LENGTH), "b"]).right
        stack_top = snap(self.rows[2] + TAIL_WIDTH)
        upper_y = snap(stack_top + 2 * r.Gat_c + r.Gat_b)
        bar_half = r.Cnt_a / 2 + r.Cnt_d
        pair_width, pair_length = SIZES["pair"]
        pmos_width, pmos_length = SIZES["pmos"]
        pair_y = snap(stack_top - pair_width + 0.15)

        # Put the gate contacts of the pairs one metal space over their columns, on the lines of IREF, VREF and R
        probe = self.strip("nmos", 0, pair_y, pair_width, ["a", sk.Gate("b", pair_length), "c"])
        _, _, _, _, column_top = self.column(probe, 0)
        pad_top = self.contacts(probe)[0] + r.Cnt_a / 2 + self.pad_y
        line_y = self.compiler.snap_up(max(pair_y + pair_width + r.Cnt_e + r.Cnt_a / 2,
                                           max(column_top, pad_top) + r.M1_b + r.Cnt_a / 2))
        line = (snap(line_y - r.Cnt_a / 2), snap(line_y + r.Cnt_a / 2))
        x = snap(r.Act_b / 2)

        # Region A: the replica tail of VBN, and its input strip over it from TN to IREF
        mtn = self.stack(x, "TN", "TN", down=False, mirror=True)
        _, tx0, tx1, ty0, _ = self.column(mtn[2], 0)
        replica_n = self.add(self.strip("nmos", x, upper_y, TAIL_WIDTH,
                                        ["TN"] + [sk.Gate("VDD", 0.5) for _ in range(4)] + ["IREF"]))
        _, _, _, _, ny1 = self.column(replica_n, 0)
        cell.wire("TN", (tx0, ty0, tx1, ny1))
        bar_y = snap(upper_y + TAIL_WIDTH + r.Gat_d + bar_half)
        cell.bar("VDD", replica_n.gates[0][1], replica_n.gates[-1][2], bar_y)
        cell.jumper("VDD", snap((replica_n.gates[0][1] + replica_n.gates[-1][2]) / 2), bar_y, self.top_via)
        _, ix0, ix1, _, iy1 = self.column(replica_n, -1)
        cell.wire("IREF", (ix0, line[0], ix1, iy1))
        iref_start = ix0

        # Put the IREF pin on the line beside the replica's top, on a Metal2 track
        _, _, tn_x1, _, _ = self.column(replica_n, 0)
        reach = self.via_half + r.V1_c
        x0, x1 = buf_1.pin_span(ix0, ix1, (snap(tn_x1 + r.M1_b), snap(mtn[2].right)), reach,
                                self.compiler.snap_up(r.M1_d / self.pin_height), "IREF")
        cell.pin("IREF", (x0, line[0], x1, snap(line[0] + self.pin_height)))
        x = snap(x + stack_length)

        # Region B: CX in thick-oxide rows filling the band, its gates on a bar up to the IREF line
        width, length, count = SIZES["cx"]
        cx_rows = self.capacitor(snap(x + r.TGO_c + r.TGO_b), "IREF", width, length, count,
                                 snap(line[0] - r.M1_b), None)
        cx_right = snap(cx_rows[0].right + r.TGO_c + r.TGO_b)
        top = cx_rows[-1]
        cx_bar = snap(max(top.y + top.width + r.Gat_d + bar_half, line[0] - r.Cnt_a / 2 + 0.005))
        if cx_bar - bar_half > top.y + top.width + r.Gat_c:
            raise sk.StickError(f"Gat.c: CX's bar at y={cx_bar} misses its gates")
        cell.bar("IREF", top.gates[0][1], top.gates[-1][2], cx_bar)

        # Region C: the pairs of OTA1 and OTA2 at the band's top, VREF's gates side by side
        x = cx_right
        ota1 = self.add(self.strip("nmos", x, pair_y, pair_width,
                                   ["DA", sk.Gate("IREF", pair_length, contact=line_y), "SN",
                                    sk.Gate("VREF", pair_length, contact=line_y), "VDD"]))

        # Leave room between the pairs for the VREF pin on a Metal2 track, clear of both pairs' jumpers,
        # and keep the gate of the PMOS over OTA2's VBP column clear of OTA1's VREF gate
        track = self.track_from(snap(ota1.right + r.Mn_b + self.via_half + r.Vn_c1 - 0.005))
        p2_length = self.strip("pmos", 0, 0, pmos_width, ["a", sk.Gate("b", pmos_length), "c"]).right
        p2_gate = p2_length - r.Cnt_c - r.Cnt_a - r.Cnt_f - pmos_length
        width, length = SIZES["tail1"]
        probe = self.strip("nmos", 0, 0, width, ["a", sk.Gate("b", length), "c"])
        pair_probe = self.strip("nmos", 0, pair_y, pair_width, ["a", sk.Gate("b", pair_length), "c",
                                                                 sk.Gate("d", pair_length), "e"])
        _, sx0, _ = ota1.columns[1]
        ota2_x = max(ota1.right + 0.9,
                     sx0 - r.Cnt_c + probe.right + r.Act_b + r.M1_b - pair_probe.columns[1][1],
                     track + r.Mn_b + 2 * (self.via_half + r.Vn_c1) - r.Cnt_c - r.Cnt_a / 2,
                     ota1.gates[-1][2] + r.Gat_b + p2_length - p2_gate - r.Cnt_c - r.Cnt_a - r.Cnt_c)
        ota2 = self.add(self.strip("nmos", self.compiler.snap_up(ota2_x), pair_y, pair_width,
                                   ["VBP", sk.Gate("VREF", pair_length, contact=line_y), "S2",
                                    sk.Gate("R", pair_length, contact=line_y), "D2"]))
        cell.wire("IREF", (iref_start, line[0], self.gate_contact_x(ota1, 0), line[1]))
        cell.wire("VREF", (self.gate_contact_x(ota1, 1), line[0], self.gate_contact_x(ota2, 0), line[1]))
        cell.pin("VREF", (snap(track - self.via_half - r.V1_c1 + 0.035), snap(line[1] - self.pin_height),
                          snap(track + self.via_half + r.V1_c1 - 0.035), line[1]))

        # Put OTA1's tail under its pair, its gate contacted on the VBN rail
        width, length = SIZES["tail1"]
        _, sx0, _ = ota1.columns[1]
        tail1 = self.add(self.strip("nmos", snap(sx0 - r.Cnt_c), self.rows[0], width,
                                    ["SN", sk.Gate("VBN", length, contact=BIAS_OFFSET), "VSS"]))
        _, x0, x1, y0, _ = self.column(tail1, 0)
        _, _, _, _, y1 = self.column(ota1, 1)
        cell.wire("SN", (x0, y0, x1, y1))
        row = self.contacts(tail1)[0]
        cell.jumper("VSS", self.centre(tail1, -1), self.edge_via, snap(row + r.Cnt_a / 2))
        _, s2x0, s2x1 = ota2.columns[1]
        if tail1.right + r.Act_b > s2x0 - r.M1_b + 1e-9:
            raise sk.StickError(f"Act.b: OTA1's tail, ending at x={tail1.right}, reaches OTA2's S2 column at x={s2x0}")

        # Stack OTA2's tail beyond the pair, S2 running to it along the band's foot
        width, length = SIZES["tail2"]
        tail2 = self.stack(snap(ota2.right + r.Act_b), "S2", "S2", down=True, mirror=True, width=width,
                           length=length)
        _, x0, x1, y0, y1 = self.column(tail2[0], 0)
        _, _, _, _, top = self.column(ota2, 1)
        cell.wire("S2", (s2x0, y0, s2x1, top))
        cell.wire("S2", (s2x0, y0, x1, y1))

        # Tie the substrate in the middle of the cell, which is wider than two LU.b
        tie_length = snap(2 * r.Cnt_a + r.Cnt_b + 2 * r.Cnt_c)
        tie_height = self.compiler.snap_up(max(r.Cnt_a + 2 * r.Cnt_c, (r.pSD_k + 1e-3) / (tie_length + 2 * r.pSD_c1)
                                               - 2 * r.pSD_c1))
        tie_x = snap(tail2[0].right + r.Act_b)
        tie_y = self.rows[0]
        cell.tie("ptap", (tie_x, tie_y, snap(tie_x + tie_length), snap(tie_y + tie_height)), "VSS", contacts=2)
        cell.jumper("VSS", snap(tie_x + tie_length / 2), self.edge_via, snap(tie_y + tie_height / 2))

        # Put the VBN diode beyond OTA2's tail, its drain down to the VBN rail
        width, length = SIZES["diode"]
        diode = self.add(self.strip("nmos", snap(tie_x + tie_length + r.Act_b), self.rows[0], width,
                                    ["VBN", sk.Gate("VBN", length, contact=BIAS_OFFSET), "VSS"]))
        _, x0, x1, _, y1 = self.column(diode, 0)
        cell.wire("VBN", (x0, BIAS_OFFSET, x1, y1))
        row = self.contacts(diode)[0]
        cell.jumper("VSS", self.centre(diode, -1), self.edge_via, snap(row + r.Cnt_a / 2))

        # Place the PMOS of both OTAs and the start-up device in one VDD island, drains over their columns
        vbp_y = snap(tech.ROW_HEIGHT - BIAS_OFFSET)
        load_y = snap(self.island_top - r.NW_c - pmos_width)
        below = snap(load_y - r.Cnt_e - r.Cnt_a / 2)
        above = snap(load_y + pmos_width + r.Cnt_e + r.Cnt_a / 2)
        items = ["VBN", sk.Gate("DA", pmos_length, contact=above), "VDD", sk.Gate("DA", pmos_length, contact=above),
                 "DA"]
        length = self.strip("pmos", 0, load_y, pmos_width, items).right
        _, _, dx1 = ota1.columns[0]
        p1 = self.add(self.strip("pmos", snap(dx1 + r.Cnt_c - length), load_y, pmos_width, items, well="VDD"))
        items = ["VDD", sk.Gate("D2", pmos_length, contact=below), "VBP"]
        _, _, bx1 = ota2.columns[0]
        p2 = self.add(self.strip("pmos", snap(bx1 + r.Cnt_c - p2_length), load_y, pmos_width, items, well="VDD"))
        _, dx0, _ = ota2.columns[-1]
        p3 = self.add(self.strip("pmos", snap(dx0 - r.Cnt_c), load_y, pmos_width,
                                 ["D2", sk.Gate("D2", pmos_length, contact=below), "VDD", sk.ButtedTie()], well="VDD"))
        start_width, start_length = SIZES["start"]
        start = self.add(self.strip("pmos", snap(p3.right + r.Act_b), snap(self.island_top - r.NW_c - start_width),
                                    start_width, ["VBN", sk.Gate("VBP", start_length, contact=vbp_y), "VDD",
                                                  sk.ButtedTie()], well="VDD"))
        island = (snap(p1.x - r.NW_c), snap(load_y - r.NW_c), snap(start.right + r.NW_e), self.island_top)
        cell.island("VDD", island)
        p_rows = self.contacts(p1)
        low_via, high_via = snap(p_rows[0] + r.Cnt_a / 2), snap(p_rows[-1] + r.Cnt_a / 2)

        # Join DA's gates over p1 and its drains to the pair on Metal2
        gate_line = (snap(above - r.Cnt_a / 2), snap(above + r.Cnt_a / 2))
        _, x0, x1, y0, _ = self.column(p1, -1)
        cell.wire("DA", (self.gate_contact_x(p1, 0), gate_line[0], x1, gate_line[1]))
        cell.wire("DA", (x0, y0, x1, gate_line[1]))
        pair_rows = self.contacts(ota1)
        cell.jumper("DA", self.centre(ota1, 0), snap(pair_rows[0] + r.Cnt_a / 2), low_via)

        # Take VBN down from p1 and the start-up device to Metal1 rises from the VBN rail
        vbn_via = snap(BIAS_OFFSET + BIAS_WIDTH / 2 + self.via_half + r.V1_c)
        for strip in (p1, start):
            vbn_x = self.centre(strip, 0)
            cell.wire("VBN", (snap(vbn_x - self.pad_x), BIAS_OFFSET, snap(vbn_x + self.pad_x), vbn_via))
            cell.jumper("VBN", vbn_x, vbn_via, snap(self.contacts(strip)[0] + r.Cnt_a / 2))
        for strip, index in ((p1, 1), (p3, 1), (start, 1)):
            cell.jumper("VDD", self.centre(strip, index), snap(self.contacts(strip)[0] + r.Cnt_a / 2), self.top_via)

        # Share OTA1's VDD jumper with the PMOS over it where their columns stand close
        vdd_x = self.centre(ota1, -1)
        cell.jumper("VDD", vdd_x, snap(pair_rows[0] + r.Cnt_a / 2), self.top_via)
        _, x0, x1 = p2.columns[0]
        if x1 + r.Mn_b + self.via_half + r.Vn_c1 > vdd_x - self.via_half - r.Vn_c1:
            cell.via("VDD", vdd_x, low_via)
            cell.wire("VDD", (x0, snap(low_via - r.Cnt_a / 2), vdd_x, snap(low_via + r.Cnt_a / 2)))
        else:
            cell.jumper("VDD", self.centre(p2, 0), low_via, self.top_via)

        # Join D2's gates under p2 and p3, and both D2 and VBP to the pair; VBP rises to its rail
        gate_line = (snap(below - r.Cnt_a / 2), snap(below + r.Cnt_a / 2))
        _, x0, x1, _, y1 = self.column(p3, 0)
        cell.wire("D2", (self.gate_contact_x(p2, 0), gate_line[0], self.gate_contact_x(p3, 0), gate_line[1]))
        cell.wire("D2", (x0, gate_line[0], x1, y1))
        cell.jumper("D2", self.centre(ota2, -1), snap(pair_rows[0] + r.Cnt_a / 2), high_via)
        cell.jumper("VBP", self.centre(ota2, 0), snap(pair_rows[0] + r.Cnt_a / 2), high_via)
        _, x0, x1, y0, _ = self.column(p2, -1)
        cell.wire("VBP", (x0, y0, x1, vbp_y))

        # Region E: the replica tail of VBP beyond the island, its input strip beside it from TP to R
        x = snap(max(ota2.right, diode.right) + r.Act_b)
        mtp = self.stack(x, "TP", "TP", down=False)
        replica_p = self.add(self.strip("nmos", snap(mtp[2].right + r.Act_b), self.rows[2], TAIL_WIDTH,
                                        ["TP"] + [sk.Gate("VDD", 0.5) for _ in range(4)] + ["R"]))
        _, x0, _, y0, y1 = self.column(mtp[2], -1)
        _, _, x1, _, _ = self.column(replica_p, 0)
        cell.wire("TP", (x0, y0, x1, y1))
        bar_y = snap(stack_top + r.Gat_d + bar_half)
        cell.bar("VDD", replica_p.gates[0][1], replica_p.gates[-1][2], bar_y)
        cell.jumper("VDD", snap((replica_p.gates[0][1] + replica_p.gates[-1][2]) / 2), bar_y, self.top_via)

        # Put the replica's load over the tail in an island of its own, one NW.b1 from the VDD island
        items = ["VDD", sk.Gate("VBP", pmos_length, contact=vbp_y), "R", sk.ButtedTie()]
        probe = self.strip("pmos", 0, load_y, pmos_width, items)
        probe_island = buf_1.island_box(r, [probe], island[1], island[3])
        load_x = snap(max(island[2] + r.NW_b1 - probe_island[0], mtp[2].x + 0.3))
        mlp = self.add(self.strip("pmos", load_x, load_y, pmos_width, items, well="R"))
        load_island = buf_1.island_box(r, [mlp], island[1], island[3])
        cell.island("R", load_island)
        cell.jumper("VDD", self.centre(mlp, 0), low_via, self.top_via)

        # Run R from the pair's gate under the islands to the replica's input and its load
        r_y = snap(bar_y + self.pad_y + r.M1_b)
        r_line = (r_y, snap(r_y + r.Cnt_a))
        jog = snap(max(self.gate_contact_x(p3, 0) + 0.13 + r.M1_b, self.gate_contact_x(ota2, 1)))
        cell.wire("R", (self.gate_contact_x(ota2, 1) - 0.13, line[0], jog + r.Cnt_a, line[1]))
        cell.wire("R", (jog, line[0], jog + r.Cnt_a, r_line[1]))
        _, x0, x1, y0, _ = self.column(replica_p, -1)
        cell.wire("R", (jog, r_line[0], x1, r_line[1]))
        cell.wire("R", (x0, y0, x1, r_line[1]))
        _, x0, x1, _, y1 = self.column(mlp, -1)
        cell.wire("R", (x0, r_line[0], mlp.butts[0][2], y1))

        # Region F: CP in thick-oxide rows up to a contact on the VBP rail
        width, length, count = SIZES["cp"]
        x = snap(max(replica_p.right, load_island[2] + r.NW_d - r.TGO_c) + r.TGO_c + r.TGO_b)
        cp_rows = self.capacitor(x, "VBP", width, length, count, snap(self.island_top), vbp_y)
        return self.finish(snap(cp_rows[0].right + r.TGO_c + r.TGO_b))

    def capacitor(self, x, net, width, length, count, top, contact):
        """Thick-oxide gate capacitor in rows from the band's foot up to top, source and drain on VSS"""
        r = self.r
        items = ["VSS"]
        for _ in range(count):
            items += [sk.Gate(net, length), "VSS"]
        rows = []
        y = self.rows[0]
        while y + width <= top + 1e-9:
            rows.append(self.add(self.strip("nmos", x, y, width, list(items), thick=True)))
            y = snap(y + width + max(r.Act_b, r.Gat_b1))
        if not rows:
            raise sk.StickError(f"Act.a: no row of the {net} capacitor fits under y={top}")
        if contact is not None:
            for gate in rows[-1].items:
                if isinstance(gate, sk.Gate):
                    gate.contact = contact

        # Join every column across the rows, the lowest row across, and VSS down to its rail
        for index in range(len(rows[0].columns)):
            _, x0, x1, y0, _ = self.column(rows[0], index)
            _, _, _, _, y1 = self.column(rows[-1], index)
            self.cell.wire("VSS", (x0, y0, x1, y1))
        row = self.contacts(rows[0])[0]
        self.cell.wire("VSS", (rows[0].columns[0][1], snap(row - r.M1_c1), rows[0].columns[-1][2],
                               snap(row + r.Cnt_a + r.M1_c1)))
        self.cell.jumper("VSS", self.centre(rows[0], 0), self.edge_via, snap(row + r.Cnt_a / 2))
        return rows

    def track_from(self, x):
        """The first Metal2 track at or right of x"""
        pitch = tech.SITE_WIDTH
        return snap(pitch / 2 + math.ceil((x - pitch / 2) / pitch - 1e-9) * pitch)

    def finish(self, x):
        r = self.r
        self.cell.sites = math.ceil((x + r.Act_b / 2) / tech.SITE_WIDTH - 1e-9)
        return self.cell
