# Stick diagram compiler
import klayout.db as db

from . import tech


class StickError(Exception):
    """A sizing that the kit's rules or grid forbid; the message names the rule."""


class Gate:
    def __init__(self, net, length, contact=None):
        self.net = net
        self.length = length
        # contact: None, or the y of the poly contact's centre (um)
        self.contact = contact


class ButtedTie:
    """An ntap that continues a PMOS strip past its end contact, on the net of that contact."""


class Strip:
    """A diffusion strip read left to right: contact nets (str), gates (Gate) and, at either end, a ButtedTie."""

    def __init__(self, kind, x, y, width, items, well=None, thick=False):
        if kind not in ("nmos", "pmos"):
            raise StickError(f"strip kind {kind!r} is neither nmos nor pmos")
        self.kind = kind
        # thick: under ThickGateOx, so its devices are the kit's thick-oxide ones (sg13_hv_nmos)
        self.thick = thick
        self.x = x
        self.y = y
        self.width = width
        self.items = list(items)
        self.well = well
        self.columns = []
        self.gates = []
        self.butts = []
        self.right = None


class Tie:
    """A well tie (ntap, in an island) or substrate tie (ptap)."""

    def __init__(self, kind, box, net, contacts=1, pitch=None):
        if kind not in ("ntap", "ptap"):
            raise StickError(f"tie kind {kind!r} is neither ntap nor ptap")
        self.kind = kind
        self.box = box
        self.net = net
        self.contacts = contacts
        self.pitch = pitch


class Stick:
    def __init__(self, name, sites, ports):
        self.name = name
        self.sites = sites
        self.ports = list(ports)
        self.strips = []
        self.ties = []
        self.islands = []
        self.wires = []
        self.jumpers = []
        self.bars = []
        self.pins = []
        self.rails = []
        self.routes = []
        self.vias = []

    @property
    def width(self):
        return round(self.sites * tech.SITE_WIDTH, 3)

    def strip(self, *args, **kwargs):
        strip = Strip(*args, **kwargs)
        self.strips.append(strip)
        return strip

    def tie(self, *args, **kwargs):
        self.ties.append(Tie(*args, **kwargs))

    def island(self, net, box):
        self.islands.append((net, box))

    def wire(self, net, box):
        self.wires.append((net, box))

    def jumper(self, net, x, y_low, y_high):
        self.jumpers.append((net, x, y_low, y_high))

    def bar(self, net, x0, x1, y_centre):
        """A GatPoly bar across gates of one net, contacted along its length"""
        self.bars.append((net, x0, x1, y_centre))

    def pin(self, net, box):
        self.pins.append((net, box))

    def route(self, net, box):
        """A Metal2 wire"""
        self.routes.append((net, box))

    def via(self, net, x, y):
        """A Via1 with its Metal1 and Metal2 pads"""
        self.vias.append((net, x, y))

    def rail(self, net, y_centre, width):
        self.rails.append((net, y_centre, width))


class Compiler:
    def __init__(self, rules=None, layers=None):
        self.rules = rules or tech.load_rules()
        self.layers = layers or tech.load_layers()
        self.grid = self.rules.grid

    # Convert um to database units on the kit's grid
    def dbu(self, value, what):
        steps = round(value / self.grid)
        if abs(steps * self.grid - value) > 1e-6:
            raise StickError(f"grid: {what} = {value} um is off the {self.grid} um grid")
        return round(steps * self.grid / tech.DBU)

    def box(self, x0, y0, x1, y1, what):
        return db.Box(self.dbu(x0, what), self.dbu(y0, what), self.dbu(x1, what), self.dbu(y1, what))

    # Place the columns and gates of one strip
    def place_strip(self, strip):
        r = self.rules
        if strip.width < r.Act_a - 1e-9:
            raise StickError(f"Act.a: strip width {strip.width} um is under {r.Act_a} um")
        if strip.width < r.Cnt_a + 2 * r.Cnt_c - 1e-9:
            raise StickError(f"Cnt.c: strip width {strip.width} um cannot hold a contact")
        items = list(strip.items)
        ends = [i for i, item in enumerate(items) if isinstance(item, ButtedTie)]
        if ends and strip.kind != "pmos":
            raise StickError(f"butted tie: strip at x={strip.x} is nmos, and only PMOS strips take an ntap")
        if any(i not in (0, len(items) - 1) for i in ends) or len(ends) == len(items):
            raise StickError(f"butted tie: strip at x={strip.x} has a tie that does not end it")
        leading = bool(ends) and ends[0] == 0
        trailing = bool(ends) and ends[-1] == len(items) - 1
        inner = items[1 if leading else 0:len(items) - 1 if trailing else len(items)]
        if not inner or isinstance(inner[0], Gate) or isinstance(inner[-1], Gate):
            raise StickError(f"Act.c: strip at x={strip.x} must begin and end with a contact")
        x = strip.x
        strip.columns = []
        strip.gates = []
        strip.butts = []

        # Open with the tie's contact, then the implant edge
        lead_first = r.Cnt_c
        if leading:
            tie0 = x + r.Cnt_c
            implant = self.snap_up(max(tie0 + r.Cnt_a + r.Cnt_g1, x + r.pSD_f))
            strip.butts.append((inner[0], tie0, tie0 + r.Cnt_a, implant, "left"))
            x = implant
            lead_first = max(r.Cnt_g2, r.pSD_i - r.Cnt_a - r.Cnt_f)

        previous = None
        for item in inner:
            if isinstance(item, Gate):
                if item.length < r.Gat_a:
                    raise StickError(f"Gat.a: gate {item.net} length {item.length} um is under {r.Gat_a} um")
                if strip.thick and item.length < r.Gat_a3:
                    raise StickError(f"Gat.a3: thick-oxide gate {item.net} length {item.length} um is under "
                                     f"{r.Gat_a3} um")
                x += r.Gat_b if previous == "gate" else r.Cnt_f
                strip.gates.append((item, x, x + item.length))
                x += item.length
                previous = "gate"
            else:
                lead = lead_first if previous is None else r.Cnt_f
                x0 = x + lead
                strip.columns.append((item, x0, x0 + r.Cnt_a))
                x = x0 + r.Cnt_a
                previous = "contact"

        # Close with the implant edge, then the tie's contact
        if trailing:
            gate_end = strip.gates[-1][2] if strip.gates else x
            implant = self.snap_up(max(x + r.Cnt_g2, gate_end + r.pSD_i))
            tie0 = implant + r.Cnt_g1
            strip.butts.append((inner[-1], tie0, tie0 + r.Cnt_a, implant, "right"))
            x = max(tie0 + r.Cnt_a + r.Cnt_c, implant + r.pSD_f)
        else:
            x += r.Cnt_c
        strip.right = round(x, 3)
        extension = r.Cnt_c + r.Cnt_a + r.Cnt_f
        if extension < r.Act_c:
            raise StickError(f"Act.c: source/drain extension {extension} um is under {r.Act_c} um")
        for net, _, _, implant, side in strip.butts:
            length = implant - strip.x if side == "left" else strip.right - implant
            if length * strip.width < r.pSD_g - 1e-9:
                raise StickError(f"pSD.g: butted tie of {net} at x={strip.x} has an area under {r.pSD_g} um2")

    # Split a strip into its P+ and N+ parts
    def implant_parts(self, strip):
        p0, p1 = strip.x, strip.right
        nplus = []
        for _, _, _, implant, side in strip.butts:
            if side == "left":
                nplus.append((strip.x, implant))
                p0 = implant
            else:
                nplus.append((implant, strip.right))
                p1 = implant
        return (p0, p1), nplus

    def contact_rows(self, y0, y1):
        r = self.rules
        span = y1 - y0 - 2 * r.Cnt_c
        count = int((span + r.Cnt_b + 1e-9) // (r.Cnt_a + r.Cnt_b))
        if count < 1:
            raise StickError(f"Cnt.c: {y1 - y0} um of diffusion cannot hold a contact")
        used = count * r.Cnt_a + (count - 1) * r.Cnt_b
        start = y0 + (y1 - y0 - used) / 2
        start = round(round(start / self.grid) * self.grid, 3)
        return [round(start + i * (r.Cnt_a + r.Cnt_b), 3) for i in range(count)]

    # Draw a stick into a new cell of the layout
    def compile(self, stick, layout):
        r = self.rules
        L = {name: layout.layer(*tech.layer(self.layers, name)) for name in tech.DRAWN}
        cell = layout.create_cell(stick.name)
        width = stick.width
        height = tech.ROW_HEIGHT
        nets = {}

        def add(layer_name, box, net=None):
            cell.shapes(L[layer_name]).insert(box)
            if net is not None and layer_name in ("Metal1.drawing", "GatPoly.drawing", "Activ.drawing",
                                                 "Metal2.drawing", "NWell.drawing"):
                nets.setdefault((layer_name, net), db.Region()).insert(box)

        add("prBoundary.boundary", self.box(0, 0, width, height, "boundary"))

        # Rails
        for net, y, w in stick.rails:
            add("Metal1.drawing", self.box(0, y - w / 2, width, y + w / 2, f"rail {net}"), net)
            add("Metal1.pin", self.box(0, y - w / 2, width, y + w / 2, f"rail {net}"))

        # Strips, their contacts and gates
        p_actives = db.Region()
        n_actives = db.Region()
        gate_regions = {"nmos": db.Region(), "pmos": db.Region()}
        for strip in stick.strips:
            self.place_strip(strip)
            y0, y1 = strip.y, strip.y + strip.width
            active = self.box(strip.x, y0, strip.right, y1, f"strip at x={strip.x}")
            add("Activ.drawing", active)
            (p0, p1), nplus = self.implant_parts(strip)
            if strip.kind == "pmos":
                p_actives.insert(self.box(p0, y0, p1, y1, f"strip at x={strip.x}"))
            else:
                n_actives.insert(active)
            for n0, n1 in nplus:
                n_actives.insert(self.box(n0, y0, n1, y1, f"butted tie at x={strip.x}"))
            rows = self.contact_rows(y0, y1)
            for net, x0, x1 in strip.columns:
                for cy in rows:
                    add("Cont.drawing", self.box(x0, cy, x1, cy + r.Cnt_a, f"contact of {net}"))
                add("Metal1.drawing", self.box(x0, rows[0] - r.M1_c1, x1, rows[-1] + r.Cnt_a + r.M1_c1,
                                               f"column of {net}"), net)

            # Join each butted tie's contacts to its neighbour column
            for net, x0, x1, _, side in strip.butts:
                for cy in rows:
                    add("Cont.drawing", self.box(x0, cy, x1, cy + r.Cnt_a, f"tie contact of {net}"))
                near = strip.columns[0 if side == "left" else -1]
                add("Metal1.drawing", self.box(min(x0, near[1]), rows[0] - r.M1_c1, max(x1, near[2]),
                                               rows[-1] + r.Cnt_a + r.M1_c1, f"tie column of {net}"), net)
            for gate, x0, x1 in strip.gates:
                low, high = y0 - r.Gat_c, y1 + r.Gat_c
                gate_regions[strip.kind].insert(self.box(x0, y0, x1, y1, f"gate {gate.net}"))
                if gate.contact is not None:
                    pad = r.Cnt_a + 2 * r.Cnt_d
                    cy0 = gate.contact - r.Cnt_a / 2
                    if cy0 + r.Cnt_a + r.Cnt_e > y0 + 1e-9 and cy0 - r.Cnt_e < y1 - 1e-9:
                        raise StickError(f"Cnt.e: contact of gate {gate.net} at y={gate.contact} is within "
                                         f"{r.Cnt_e} um of its diffusion")
                    low = min(low, gate.contact - pad / 2)
                    high = max(high, gate.contact + pad / 2)
                    cx = round(round(((x0 + x1) / 2 - r.Cnt_a / 2) / self.grid) * self.grid, 3)
                    px0 = min(x0, cx - r.Cnt_d)
                    px1 = max(x1, cx + r.Cnt_a + r.Cnt_d)
                    add("GatPoly.drawing", self.box(px0, gate.contact - pad / 2, px1, gate.contact + pad / 2,
                                                    f"pad of gate {gate.net}"), gate.net)
                    add("Cont.drawing", self.box(cx, cy0, cx + r.Cnt_a, cy0 + r.Cnt_a, f"contact of gate {gate.net}"))
                    add("Metal1.drawing", self.box(cx - r.M1_c1, cy0, cx + r.Cnt_a + r.M1_c1, cy0 + r.Cnt_a,
                                                   f"contact of gate {gate.net}"), gate.net)
                add("GatPoly.drawing", self.box(x0, low, x1, high, f"gate {gate.net}"), gate.net)

        # Thick oxide over its strips, TGO.c past their gates
        thick = db.Region()
        for strip in stick.strips:
            if strip.thick:
                thick.insert(self.box(strip.x - r.TGO_c, strip.y - r.TGO_c, strip.right + r.TGO_c,
                                      strip.y + strip.width + r.TGO_c, f"thick oxide at x={strip.x}"))
        for box in thick.merged().each():
            cell.shapes(L["ThickGateOx.drawing"]).insert(box)

        # Ties
        for tie in stick.ties:
            x0, y0, x1, y1 = tie.box
            box = self.box(x0, y0, x1, y1, f"{tie.kind} of {tie.net}")
            if box.area() * tech.DBU ** 2 < r.Act_d - 1e-9:
                raise StickError(f"Act.d: {tie.kind} of {tie.net} has an area under {r.Act_d} um2")
            add("Activ.drawing", box)
            if tie.kind == "ntap":
                n_actives.insert(box)
            pitch = tie.pitch or r.Cnt_a + r.Cnt_b
            if pitch < r.Cnt_a + r.Cnt_b - 1e-9:
                raise StickError(f"Cnt.b: contacts of {tie.net} at a pitch of {pitch} um are closer than {r.Cnt_b} um")
            used = (tie.contacts - 1) * pitch + r.Cnt_a
            if used + 2 * r.Cnt_c > x1 - x0 + 1e-9 or r.Cnt_a + 2 * r.Cnt_c > y1 - y0 + 1e-9:
                raise StickError(f"Cnt.c: {tie.kind} of {tie.net} cannot hold {tie.contacts} contacts")
            cx = round(round((x0 + (x1 - x0 - used) / 2) / self.grid) * self.grid, 3)
            cy = round(round(((y0 + y1) / 2 - r.Cnt_a / 2) / self.grid) * self.grid, 3)
            for i in range(tie.contacts):
                add("Cont.drawing", self.box(cx + i * pitch, cy, cx + i * pitch + r.Cnt_a, cy + r.Cnt_a,
                                             f"contact of {tie.net}"))
            add("Metal1.drawing", self.box(cx - r.M1_c1, cy, cx + used + r.M1_c1, cy + r.Cnt_a,
                                           f"tie of {tie.net}"), tie.net)
            if tie.kind == "ptap":
                add("pSD.drawing", self.box(x0 - r.pSD_c1, y0 - r.pSD_c1, x1 + r.pSD_c1, y1 + r.pSD_c1,
                                            f"pSD of {tie.net}"))

        # Implant of the PMOS strips
        psd = db.Region()
        for strip in stick.strips:
            if strip.kind != "pmos":
                continue
            (p0, p1), _ = self.implant_parts(strip)
            x0 = p0 if p0 > strip.x else p0 - r.pSD_c
            x1 = p1 if p1 < strip.right else p1 + r.pSD_c
            psd.insert(self.box(x0, strip.y - r.pSD_c, x1, strip.y + strip.width + r.pSD_c, "pSD"))
            for gate, x0, x1 in strip.gates:
                grow = self.dbu(r.pSD_i, "pSD.i")
                psd.insert(self.box(x0, strip.y, x1, strip.y + strip.width, "pSD").enlarged(grow, grow))
        for box in psd.merged().each():
            cell.shapes(L["pSD.drawing"]).insert(box.bbox())

        # Wells, wires, jumpers and pins
        for net, (x0, y0, x1, y1) in stick.islands:
            add("NWell.drawing", self.box(x0, y0, x1, y1, f"island of {net}"), net)
        for net, (x0, y0, x1, y1) in stick.wires:
            add("Metal1.drawing", self.box(x0, y0, x1, y1, f"wire of {net}"), net)
        for net, x, y_low, y_high in stick.jumpers:
            self.add_jumper(add, stick, net, x, y_low, y_high)
        for net, x0, x1, y in stick.bars:
            self.add_bar(add, net, x0, x1, y)
        for net, (x0, y0, x1, y1) in stick.routes:
            add("Metal2.drawing", self.box(x0, y0, x1, y1, f"route of {net}"), net)
        for net, x, y in stick.vias:
            self.add_via(add, net, x, y)
        for net, (x0, y0, x1, y1) in stick.pins:
            add("Metal1.drawing", self.box(x0, y0, x1, y1, f"pin {net}"), net)
        for net, (x0, y0, x1, y1) in stick.pins:
            box = self.box(x0, y0, x1, y1, f"pin {net}")
            metal = nets[("Metal1.drawing", net)].merged()
            for poly in metal.interacting(db.Region(box)).each():
                cell.shapes(L["Metal1.pin"]).insert(poly)
        for net, (x0, y0, x1, y1) in self.label_boxes(stick):
            box = self.box(x0, y0, x1, y1, f"label {net}")
            cell.shapes(L["Metal1.text"]).insert(db.Text(net, db.Trans(box.center().x, box.center().y)))

        self.check(stick, cell, L, nets, n_actives, p_actives, gate_regions)
        return cell

    def label_boxes(self, stick):
        boxes = [(net, (0, y - w / 2, stick.width, y + w / 2)) for net, y, w in stick.rails]
        boxes += stick.pins
        return boxes

    # Draw a GatPoly bar at least one contact pad long, with contacts along it under Metal1
    def add_bar(self, add, net, x0, x1, y):
        r = self.rules
        pad = r.Cnt_a + 2 * r.Cnt_d
        centre = (x0 + x1) / 2
        bx0 = self.snap_down(min(x0, centre - pad / 2))
        bx1 = self.snap_up(max(x1, centre + pad / 2))
        add("GatPoly.drawing", self.box(bx0, y - pad / 2, bx1, y + pad / 2, f"bar of {net}"), net)
        pitch = r.Cnt_a + r.Cnt_b
        count = int((bx1 - bx0 - 2 * r.Cnt_d + r.Cnt_b + 1e-9) // pitch)
        used = count * r.Cnt_a + (count - 1) * r.Cnt_b
        start = self.snap_down(bx0 + (bx1 - bx0 - used) / 2)
        cy0 = round(y - r.Cnt_a / 2, 3)
        for i in range(count):
            cx = round(start + i * pitch, 3)
            add("Cont.drawing", self.box(cx, cy0, cx + r.Cnt_a, cy0 + r.Cnt_a, f"contact of bar {net}"))
        add("Metal1.drawing", self.box(start - r.M1_c1, cy0, round(start + used + r.M1_c1, 3), cy0 + r.Cnt_a,
                                       f"bar of {net}"), net)

    # Draw a Metal2 jumper between two Via1; a via off a rail gets a Metal1 pad
    def add_jumper(self, add, stick, net, x, y_low, y_high):
        r = self.rules
        half = r.V1_a / 2
        m2_half = half + r.Vn_c1
        low, high = y_low - half - r.Vn_c, y_high + half + r.Vn_c
        if low < r.Mn_b / 2 - 1e-9 or high > tech.ROW_HEIGHT - r.Mn_b / 2 + 1e-9:
            raise StickError(f"M2.b: jumper of {net} comes within {r.Mn_b / 2} um of the row edge")
        add("Metal2.drawing", self.box(x - m2_half, low, x + m2_half, high, f"jumper of {net}"), net)
        pad_x, pad_y = self.via_pad()
        rails = [(y - w / 2, y + w / 2) for rail_net, y, w in stick.rails if rail_net == net]
        for y in (y_low, y_high):
            add("Via1.drawing", self.box(x - half, y - half, x + half, y + half, f"via of {net}"))
            on_rail = any(y0 + r.V1_c <= y - half + 1e-9 and y + half + r.V1_c <= y1 + 1e-9 for y0, y1 in rails)
            if not on_rail:
                add("Metal1.drawing", self.box(x - pad_x, y - pad_y, x + pad_x, y + pad_y, f"via pad of {net}"),
                    net)

    # Draw a Via1 with a Metal1 pad and a square Metal2 pad
    def add_via(self, add, net, x, y):
        r = self.rules
        half = r.V1_a / 2
        pad_x, pad_y = self.via_pad()
        m2_half = half + r.Vn_c1
        add("Via1.drawing", self.box(x - half, y - half, x + half, y + half, f"via of {net}"))
        add("Metal1.drawing", self.box(x - pad_x, y - pad_y, x + pad_x, y + pad_y, f"via pad of {net}"), net)
        add("Metal2.drawing", self.box(x - m2_half, y - m2_half, x + m2_half, y + m2_half, f"via pad of {net}"), net)

    # Half sizes of the Metal1 pad under a Via1 off a rail
    def via_pad(self):
        r = self.rules
        pad_x = r.V1_a / 2 + r.V1_c1
        return pad_x, max(r.V1_a / 2 + r.V1_c, self.snap_up(r.M1_d / (4 * pad_x)))

    def snap_up(self, value):
        steps = -(-round(value / self.grid * 1e6) // 1000000)
        return round(steps * self.grid, 3)

    def snap_down(self, value):
        steps = round(value / self.grid * 1e6) // 1000000
        return round(steps * self.grid, 3)

    # Refuse what the kit's rules forbid
    def check(self, stick, cell, L, nets, n_actives, p_actives, gate_regions):
        r = self.rules
        to = lambda value: self.dbu(value, "rule")
        width, height = stick.width, tech.ROW_HEIGHT
        edge = r.NW_b1 / 2
        islands = [(net, box) for (layer_name, net), region in nets.items()
                   if layer_name == "NWell.drawing" for box in region.merged().each()]
        for net, poly in islands:
            b = poly.bbox()
            x0, y0, x1, y1 = (v * tech.DBU for v in (b.left, b.bottom, b.right, b.top))
            if min(x0, y0, width - x1, height - y1) < edge - 1e-9:
                raise StickError(f"NW.b1: island of {net} lies within {edge} um of the cell edge, so an "
                                 f"abutting cell's island could come closer than {r.NW_b1} um")
            if min(b.width(), b.height()) < to(r.NW_a):
                raise StickError(f"NW.a: island of {net} is narrower than {r.NW_a} um")
        for i, (net_a, a) in enumerate(islands):
            for net_b, b in islands[i + 1:]:
                if net_a != net_b and db.Region(a).separation_check(db.Region(b), to(r.NW_b1)).count():
                    raise StickError(f"NW.b1: islands of {net_a} and {net_b} are closer than {r.NW_b1} um")
        wells = db.Region(cell.begin_shapes_rec(L["NWell.drawing"])).merged()
        if (p_actives - wells.sized(-to(r.NW_c))).count():
            raise StickError(f"NW.c: a PMOS diffusion is not enclosed by its island by {r.NW_c} um")
        outside = n_actives - wells
        if outside.separation_check(wells, to(r.NW_d)).count():
            raise StickError(f"NW.d: an NMOS diffusion lies within {r.NW_d} um of an island")
        if ((n_actives & wells) - wells.sized(-to(r.NW_e))).count():
            raise StickError(f"NW.e: an ntap is not enclosed by its island by {r.NW_e} um")
        active = db.Region(cell.begin_shapes_rec(L["Activ.drawing"]))
        contacts = db.Region(cell.begin_shapes_rec(L["Cont.drawing"]))
        on_poly = contacts.outside(active)
        if on_poly.separation_check(active, to(r.Cnt_e)).count():
            raise StickError(f"Cnt.e: a contact on GatPoly lies within {r.Cnt_e} um of a diffusion in {stick.name}")
        checks = [
            ("Act.b", active.space_check(to(r.Act_b))),
            ("Gat.b", db.Region(cell.begin_shapes_rec(L["GatPoly.drawing"])).space_check(to(r.Gat_b))),
            ("Cnt.b", db.Region(cell.begin_shapes_rec(L["Cont.drawing"])).space_check(to(r.Cnt_b))),
            ("M1.a", db.Region(cell.begin_shapes_rec(L["Metal1.drawing"])).width_check(to(r.M1_a))),
            ("M1.b", db.Region(cell.begin_shapes_rec(L["Metal1.drawing"])).space_check(to(r.M1_b))),
            ("M2.a", db.Region(cell.begin_shapes_rec(L["Metal2.drawing"])).width_check(to(r.Mn_a))),
            ("M2.b", db.Region(cell.begin_shapes_rec(L["Metal2.drawing"])).space_check(to(r.Mn_b))),
            ("V1.b", db.Region(cell.begin_shapes_rec(L["Via1.drawing"])).space_check(to(r.V1_b))),
            ("pSD.b", db.Region(cell.begin_shapes_rec(L["pSD.drawing"])).space_check(to(r.pSD_b))),
        ]
        for rule, found in checks:
            if found.count():
                edge_pair = next(found.each())
                raise StickError(f"{rule}: {stick.name} breaks the rule near {edge_pair.bbox()}")

        # Refuse Via1 that overlap, which V1.b misses, since they merge into one shape of another size
        size = to(r.V1_a)
        for poly in db.Region(cell.begin_shapes_rec(L["Via1.drawing"])).merged().each():
            box = poly.bbox()
            if not poly.is_box() or box.width() != size or box.height() != size:
                raise StickError(f"V1.a: two Via1 of {stick.name} overlap near {box}, where each must be one "
                                 f"{r.V1_a} um square")
        for poly in db.Region(cell.begin_shapes_rec(L["pSD.drawing"])).merged().each():
            if poly.area() * tech.DBU ** 2 < r.pSD_k - 1e-9:
                raise StickError(f"pSD.k: a pSD piece near {poly.bbox()} has an area under {r.pSD_k} um2")
        metal = db.Region(cell.begin_shapes_rec(L["Metal1.drawing"])).merged()
        for poly in metal.each():
            if poly.area() * tech.DBU ** 2 < r.M1_d - 1e-9:
                raise StickError(f"M1.d: a Metal1 piece near {poly.bbox()} has an area under {r.M1_d} um2")
        for poly in db.Region(cell.begin_shapes_rec(L["Metal2.drawing"])).merged().each():
            if poly.area() * tech.DBU ** 2 < r.Mn_d - 1e-9:
                raise StickError(f"M2.d: a Metal2 piece near {poly.bbox()} has an area under {r.Mn_d} um2")

        # Measure M1.e as the kit's deck does, from the wide part alone and over a parallel run past M1_e_cr
        opened = metal.sized(-to(r.M1_e_w / 2)).sized(to(r.M1_e_w / 2))
        found = metal.separation_check(opened, to(r.M1_e), False, db.Region.Euclidian, None,
                                       to(r.M1_e_cr) + 1, None)
        if found.count():
            raise StickError(f"M1.e: Metal1 lies within {r.M1_e} um of a line wider than {r.M1_e_w} um over "
                             f"more than {r.M1_e_cr} um near {next(found.each()).bbox()}")
        self.check_thick_oxide(cell, L, active, gate_regions)
        self.check_shorts(stick, nets)
        self.check_pin_access(stick)

    # Keep thin devices and other thick-oxide regions clear of each thick-oxide region
    def check_thick_oxide(self, cell, L, active, gate_regions):
        r = self.rules
        to = lambda value: self.dbu(value, "rule")
        thick = db.Region(cell.begin_shapes_rec(L["ThickGateOx.drawing"])).merged()
        if thick.is_empty():
            return
        if thick.width_check(to(r.TGO_f)).count() or thick.space_check(to(r.TGO_e)).count():
            raise StickError(f"TGO.e: thick-oxide regions narrower or closer than {r.TGO_e} um")
        outside = active.outside(thick)
        if outside.separation_check(thick, to(r.TGO_b)).count() or (outside & thick).count():
            raise StickError(f"TGO.b: a diffusion lies within {r.TGO_b} um of a thick-oxide region")
        wells = db.Region(cell.begin_shapes_rec(L["NWell.drawing"])).merged()
        if (active & thick).separation_check(wells, to(r.NW_d1)).count():
            raise StickError(f"NW.d1: a thick-oxide diffusion lies within {r.NW_d1} um of an island")
        thin_gates = (gate_regions["nmos"] + gate_regions["pmos"]).outside(thick)
        if thin_gates.separation_check(thick, to(r.TGO_d)).count():
            raise StickError(f"TGO.d: a thin gate lies within {r.TGO_d} um of a thick-oxide region")

    # Refuse touching Metal1 or GatPoly of two nets
    def check_shorts(self, stick, nets):
        for layer_name in ("Metal1.drawing", "GatPoly.drawing", "Metal2.drawing"):
            pieces = [(net, region.merged()) for (name, net), region in nets.items() if name == layer_name]
            for i, (net_a, a) in enumerate(pieces):
                for net_b, b in pieces[i + 1:]:
                    if (a & b).count() or a.interacting(b).count():
                        raise StickError(f"short: {layer_name.split('.')[0]} of {net_a} touches {net_b} "
                                         f"in {stick.name}")

    # Demand a Metal2 track with Via1 room on every signal pin
    def check_pin_access(self, stick):
        r = self.rules
        half = r.V1_a / 2
        for net, (x0, y0, x1, y1) in stick.pins:
            track = tech.SITE_WIDTH / 2
            reachable = False
            while track < stick.width:
                if x0 <= track - half - r.V1_c + 1e-9 and track + half + r.V1_c <= x1 + 1e-9 \
                        and y1 - y0 >= r.V1_a + 2 * r.V1_c1 - 1e-9:
                    reachable = True
                    break
                track += tech.SITE_WIDTH
            if not reachable:
                raise StickError(f"V1.c: pin {net} of {stick.name} holds no Via1 on a Metal2 track")
