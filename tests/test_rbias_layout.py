# Stick diagram of scl_rbias and the thick-oxide strips
from pathlib import Path

import klayout.db as db
import pytest

from scl import build, stick, tech
from scl.cells import rbias, tap
from scl.cells.rails import add_rails

ROOT = Path(__file__).resolve().parents[1]


def compile_diagram(rules, layers, diagram):
    layout = build.make_layout()
    return stick.Compiler(rules, layers).compile(diagram, layout), layout


def probe_cell():
    diagram = stick.Stick("scl_probe", 40, ["VDD", "VSS", "VBN", "VBP"])
    add_rails(diagram)
    return diagram


def compiled_parts(rules, layers, diagram):
    """The cell compiled with its checks left out, and what check_thick_oxide reads"""
    layout = build.make_layout()
    compiler = stick.Compiler(rules, layers)
    compiler.check = lambda *args: None
    cell = compiler.compile(diagram, layout)
    L = {name: layout.layer(*tech.layer(layers, name)) for name in tech.DRAWN}
    active = db.Region(cell.begin_shapes_rec(L["Activ.drawing"]))
    gates = {"nmos": db.Region(), "pmos": db.Region()}
    for strip in diagram.strips:
        for _, x0, x1 in strip.gates:
            gates[strip.kind].insert(compiler.box(x0, strip.y, x1, strip.y + strip.width, "gate"))
    # Keep the layout alive with the cell
    compiled_parts.layouts.append(layout)
    return stick.Compiler(rules, layers), (cell, L, active, gates)


compiled_parts.layouts = []


# scl_rbias

CDL = ROOT / "cdl" / "scl_rbias.cdl"

# Least gate area of each capacitor (um2), from the schematic's sizing
LEAST_AREA = {"MCX": 64.8, "MCP": 86.4}


def read_cdl(path=CDL):
    """Each device of a CDL as (name, drain, gate, source, model, w, l, m)"""
    devices = []
    for line in path.read_text().splitlines():
        if not line.startswith("M"):
            continue
        fields = line.split()
        values = dict(field.split("=") for field in fields[6:])
        try:
            devices.append((fields[0], fields[1], fields[2], fields[3], fields[5], float(values["w"].rstrip("u")),
                            float(values["l"].rstrip("u")), int(values["m"])))
        except (KeyError, ValueError) as err:
            raise ValueError(f"{path}: unreadable device line {line!r}: {err}")
    if not devices:
        raise ValueError(f"{path} holds no device")
    return devices


def stick_devices(diagram):
    """Single gates between two contacts, with parallel widths added, and the strips of series gates"""
    singles, chains = {}, []
    for strip in diagram.strips:
        model = "sg13_hv_nmos" if strip.thick else f"sg13_lv_{strip.kind}"
        items = [item for item in strip.items if not isinstance(item, stick.ButtedTie)]
        k = 0
        while k < len(items) - 1:
            left, gates = items[k], []
            k += 1
            while isinstance(items[k], stick.Gate):
                gates.append(items[k])
                k += 1
            ends = tuple(sorted((left, items[k])))
            if len(gates) == 1:
                key = (model, ends, gates[0].net, round(gates[0].length, 3))
                singles[key] = round(singles.get(key, 0.0) + strip.width, 3)
            else:
                chains.append((model, ends, tuple(gate.net for gate in gates), strip.width,
                               tuple(gate.length for gate in gates)))
    return singles, chains


def schematic_devices(devices):
    """The same view of a CDL; nets RN1 to RP3 lie inside the replicas' input strips"""
    singles, chains = {}, {}
    for name, drain, gate, source, model, width, length, count in devices:
        inner = [net for net in (drain, source) if net[:2] in ("RN", "RP") and net[2:].isdigit()]
        if inner:
            chain = chains.setdefault(name[:3], [])
            chain.append((drain, gate, source, width, length))
            continue
        key = (model, tuple(sorted((drain, source))), gate, round(length, 3))
        singles[key] = round(singles.get(key, 0.0) + width * count, 3)
    return singles, chains


def test_read_cdl_refuses_a_garbled_device(tmp_path):
    path = tmp_path / "bad.cdl"
    path.write_text(".SUBCKT bad A B\nM1 A B A B sg13_lv_nmos w=0.5u ng=1 m=1\n.ENDS\n")
    with pytest.raises(ValueError, match="unreadable device line"):
        read_cdl(path)
    path.write_text(".SUBCKT bad A B\n.ENDS\n")
    with pytest.raises(ValueError, match="holds no device"):
        read_cdl(path)


def test_rbias_compiles_with_its_ports(rules, layers):
    diagram = rbias.build(rules)
    top, layout = compile_diagram(rules, layers, diagram)
    texts = db.Texts(top.begin_shapes_rec(layout.layer(*layers["Metal1.text"])))
    labels = sorted({text.string for text in texts.each()})
    print(f"rbias: {diagram.sites} sites, labels {labels}")
    assert labels == sorted(rbias.PORTS)
    assert rbias.PORTS == ["IREF", "IAMP", "VREF", "VBN", "VBP", "VDD", "VSS"]


def test_rbias_devices_are_the_schematics(rules):
    singles, chains = stick_devices(rbias.build(rules))
    expected, series = schematic_devices(read_cdl())
    print(f"rbias: {len(singles)} single-gate devices in the layout, {len(expected)} in the schematic")
    assert singles == expected

    # Each replica's input is four series gates on VDD in one strip, from its top to its tail
    for prefix, ends in (("MRN", ("IREF", "TN")), ("MRP", ("R", "TP"))):
        members = series[prefix]
        assert len(members) == 4 and {gate for _, gate, _, _, _ in members} == {"VDD"}
        assert ("sg13_lv_nmos", tuple(sorted(ends)), ("VDD",) * 4, members[0][3],
                tuple(length for *_, length in members)) in chains


def test_rbias_capacitors_and_pair_are_thick_oxide(rules, layers):
    diagram = rbias.build(rules)
    thick = {}
    for strip in diagram.strips:
        if strip.thick:
            gates = tuple(sorted({item.net for item in strip.items if isinstance(item, stick.Gate)}))
            thick[gates] = {item for item in strip.items if isinstance(item, str)}
    print(f"rbias: thick-oxide strips {thick}")
    assert thick == {("IREF",): {"CB"}, ("VBP",): {"VSS"}, ("IREF", "VREF"): {"DA", "SN", "DB"}}
    thin_caps = [strip for strip in diagram.strips if not strip.thick
                 and len({item for item in strip.items if isinstance(item, str)}) == 1]
    assert not thin_caps
    top, layout = compile_diagram(rules, layers, diagram)
    assert not db.Region(top.begin_shapes_rec(layout.layer(*layers["ThickGateOx.drawing"]))).is_empty()


def test_rbias_capacitor_areas(rules):
    diagram = rbias.build(rules)
    drawn = {}
    for strip in diagram.strips:
        nets = {item.net for item in strip.items if isinstance(item, stick.Gate)}
        if strip.thick and nets in ({"IREF"}, {"VBP"}):
            name = "MCX" if nets == {"IREF"} else "MCP"
            drawn[name] = drawn.get(name, 0.0) + sum(strip.width * (x1 - x0) for _, x0, x1 in strip.gates)
    schematic = {name: width * length * count for name, _, _, _, _, width, length, count in read_cdl()
                 if name in LEAST_AREA}
    print(f"rbias: capacitor gate areas {drawn}, schematic {schematic}")
    for name, least in LEAST_AREA.items():
        assert drawn[name] == pytest.approx(schematic[name], abs=1e-6)
        assert drawn[name] >= least


@pytest.mark.parametrize("key, width, refused", [("cx", 4.32, True), ("cx", 4.315, False),
                                                 ("cp", 4.68, True), ("cp", 4.675, False)])
def test_rbias_capacitor_height_stops_at_its_contacts(rules, monkeypatch, key, width, refused):
    _, length, count = rbias.SIZES[key]
    monkeypatch.setitem(rbias.SIZES, key, (width, length, count))
    print(f"rbias: {key} {width} um wide")
    if refused:
        with pytest.raises(stick.StickError, match=r"^Cnt\.e"):
            rbias.build(rules)
    else:
        rbias.build(rules)


def test_rbias_thick_oxide_keeps_clear_of_the_row_edges(rules, layers):
    top, layout = compile_diagram(rules, layers, rbias.build(rules))
    oxide = db.Region(top.begin_shapes_rec(layout.layer(*layers["ThickGateOx.drawing"]))).bbox()
    tie_top = tap.build(rules).ties[0].box[3]
    dbu = tech.DBU
    width = top.bbox().width() * dbu
    bottom, left = oxide.bottom * dbu, oxide.left * dbu
    top_edge, right = tech.ROW_HEIGHT - oxide.top * dbu, width - oxide.right * dbu
    print(f"rbias: thick oxide {bottom:.3f} um over the bottom edge, {top_edge:.3f} under the top, "
          f"{left:.3f} and {right:.3f} from the sides")
    assert min(bottom, top_edge, left, right) >= rules.TGO_e / 2 - 1e-9
    assert bottom >= tie_top + rules.TGO_b - 1e-9


def test_rbias_islands(rules):
    diagram = rbias.build(rules)
    print(f"rbias: islands {[net for net, _ in diagram.islands]}")
    assert sorted(net for net, _ in diagram.islands) == ["R", "VDD"]


def test_rbias_refuses_parameters(rules):
    with pytest.raises(stick.StickError, match="parameter: scl_rbias has no parameter"):
        rbias.build(rules, sites=4)


def test_rbias_every_n_plus_lies_within_lu_b_of_a_tie_between_taps(rules, layers):
    diagram = rbias.build(rules)
    places = [0.0] + sorted((tie.box[0] + tie.box[2]) / 2 for tie in diagram.ties) + [diagram.width]
    gap = max(b - a for a, b in zip(places, places[1:]))
    print(f"rbias: ties at {places[1:-1]}, widest gap {gap:.2f} um")
    assert gap <= 2 * (rules.LU_b - 1.0)
    cell, layout = compile_diagram(rules, layers, diagram)
    width = cell.bbox().width()
    region = lambda name: db.Region(cell.begin_shapes_rec(layout.layer(*layers[name])))
    active, wells, implant = region("Activ.drawing"), region("NWell.drawing"), region("pSD.drawing")
    ptaps = (active & implant) - wells
    taps = db.Region([db.Box(-300, -150, 0, 150), db.Box(width, -150, width + 300, 150)])
    nplus = (active - wells) - implant
    assert (nplus - (ptaps + taps).sized(round(rules.LU_b / tech.DBU))).is_empty()


def test_rbias_refuses_ties_too_far_apart(rules, monkeypatch):
    monkeypatch.setattr(rbias.Floorplan, "substrate_tie", lambda self, x, y: x)
    with pytest.raises(stick.StickError, match=r"^LU\.b"):
        rbias.build(rules)


# Thick-oxide strips

@pytest.mark.parametrize("length, refused", [(0.445, True), (0.45, False)])
def test_thick_gate_keeps_gat_a3(rules, length, refused):
    strip = stick.Strip("nmos", 2.0, 2.0, 1.0, ["VSS", stick.Gate("N1", length), "VSS"], thick=True)
    print(f"thick oxide: gate length {length} um against Gat.a3 of {rules.Gat_a3} um")
    if refused:
        with pytest.raises(stick.StickError, match=r"^Gat\.a3"):
            stick.Compiler(rules, {}).place_strip(strip)
    else:
        stick.Compiler(rules, {}).place_strip(strip)


def thick_and_thin(rules, gap, thin_kind="nmos"):
    """A thick-oxide strip and a thin one beside it, gap um between the oxide's edge and the thin diffusion"""
    diagram = probe_cell()
    thick = diagram.strip("nmos", 2.0, 2.0, 1.0, ["VSS", stick.Gate("N1", 2.0), "VSS"], thick=True)
    stick.Compiler(rules, {}).place_strip(thick)
    diagram.strip(thin_kind, round(thick.right + rules.TGO_c + gap, 3), 2.0, 1.0,
                  ["VSS", stick.Gate("N2", 1.0), "VSS"])
    return diagram


@pytest.mark.parametrize("gap, refused", [(0.265, True), (0.27, False)])
def test_thin_diffusion_keeps_tgo_b(rules, layers, gap, refused):
    compiler, parts = compiled_parts(rules, layers, thick_and_thin(rules, gap))
    print(f"thick oxide: a thin diffusion {gap} um from the oxide, TGO.b is {rules.TGO_b} um")
    if refused:
        with pytest.raises(stick.StickError, match=r"^TGO\.b"):
            compiler.check_thick_oxide(*parts)
    else:
        compiler.check_thick_oxide(*parts)


@pytest.mark.parametrize("gap, refused", [(0.615, True), (0.62, False)])
def test_thick_diffusion_keeps_nw_d1(rules, layers, gap, refused):
    diagram = probe_cell()
    diagram.strip("nmos", 2.0, 2.0, 1.0, ["VSS", stick.Gate("N1", 2.0), "VSS"], thick=True)
    diagram.island("VDD", (1.0, round(3.0 + gap, 3), 8.0, 5.3))
    compiler, parts = compiled_parts(rules, layers, diagram)
    print(f"thick oxide: an island {gap} um over the thick diffusion, NW.d1 is {rules.NW_d1} um")
    if refused:
        with pytest.raises(stick.StickError, match=r"^NW\.d1"):
            compiler.check_thick_oxide(*parts)
    else:
        compiler.check_thick_oxide(*parts)


def test_two_thick_regions_keep_tgo_e(rules, layers):
    diagram = probe_cell()
    first = diagram.strip("nmos", 2.0, 2.0, 1.0, ["VSS", stick.Gate("N1", 2.0), "VSS"], thick=True)
    stick.Compiler(rules, {}).place_strip(first)
    gap = rules.TGO_e - 0.005
    diagram.strip("nmos", round(first.right + 2 * rules.TGO_c + gap, 3), 2.0, 1.0,
                  ["VSS", stick.Gate("N2", 2.0), "VSS"], thick=True)
    compiler, parts = compiled_parts(rules, layers, diagram)
    print(f"thick oxide: two regions {gap:.3f} um apart, TGO.e is {rules.TGO_e} um")
    with pytest.raises(stick.StickError, match=r"^TGO\.e"):
        compiler.check_thick_oxide(*parts)


def test_thick_oxide_is_drawn_over_its_strip(rules, layers):
    diagram = probe_cell()
    strip = diagram.strip("nmos", 2.0, 2.0, 1.0, ["VSS", stick.Gate("N1", 2.0), "VSS"], thick=True)
    compiler, (cell, L, _, _) = compiled_parts(rules, layers, diagram)
    oxide = db.Region(cell.begin_shapes_rec(L["ThickGateOx.drawing"]))
    box = oxide.bbox()
    dbu = tech.DBU
    print(f"thick oxide: drawn at {box}")
    assert round(box.left * dbu, 3) == round(strip.x - rules.TGO_c, 3)
    assert round(box.bottom * dbu, 3) == round(strip.y - rules.TGO_c, 3)
