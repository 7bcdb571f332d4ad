# Stick diagram of scl_rbias and the thick-oxide strips
import klayout.db as db
import pytest

from scl import build, stick, tech
from scl.cells import rbias
from scl.cells.rails import add_rails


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

def test_rbias_compiles_with_its_ports(rules, layers):
    diagram = rbias.build(rules)
    top, layout = compile_diagram(rules, layers, diagram)
    texts = db.Texts(top.begin_shapes_rec(layout.layer(*layers["Metal1.text"])))
    labels = sorted({text.string for text in texts.each()})
    print(f"rbias: {diagram.sites} sites, labels {labels}")
    assert labels == sorted(rbias.PORTS)


def test_rbias_capacitors_are_thick_oxide(rules, layers):
    diagram = rbias.build(rules)
    thick = [strip for strip in diagram.strips if strip.thick]
    gates = {gate.net for strip in thick for gate in strip.items if isinstance(gate, stick.Gate)}
    ends = {item for strip in thick for item in strip.items if isinstance(item, str)}
    print(f"rbias: {len(thick)} thick-oxide rows, gates on {sorted(gates)}")
    assert gates == {"IREF", "VBP"} and ends == {"VSS"}
    thin_caps = [strip for strip in diagram.strips if not strip.thick
                 and {item for item in strip.items if isinstance(item, str)} == {"VSS"}]
    assert not thin_caps
    top, layout = compile_diagram(rules, layers, diagram)
    assert not db.Region(top.begin_shapes_rec(layout.layer(*layers["ThickGateOx.drawing"]))).is_empty()


def test_rbias_islands(rules):
    diagram = rbias.build(rules)
    print(f"rbias: islands {[net for net, _ in diagram.islands]}")
    assert sorted(net for net, _ in diagram.islands) == ["R", "VDD"]


def test_rbias_refuses_parameters(rules):
    with pytest.raises(stick.StickError, match="parameter: scl_rbias has no parameter"):
        rbias.build(rules, sites=4)


def test_rbias_pairs_make_room_for_a_longer_tail(rules, layers, monkeypatch):
    def pair_x(diagram):
        return [strip.x for strip in diagram.strips if "S2" in strip.items and "VBP" in strip.items][0]

    default = pair_x(rbias.build(rules))
    width, length = rbias.SIZES["tail1"]
    monkeypatch.setitem(rbias.SIZES, "tail1", (width, length + 2.0))
    diagram = rbias.build(rules)
    print(f"rbias: OTA2 from x={default} to x={pair_x(diagram)} with a tail 2 um longer")
    assert pair_x(diagram) >= default + 2.0 - 0.01
    compile_diagram(rules, layers, diagram)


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
