# Stick compiler and cell layouts
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from scl import build, stick, tech
from scl.cells import CELLS, buf_1, tap

ROOT = Path(__file__).resolve().parents[1]


def compile_buf(rules, layers, **params):
    layout = build.make_layout()
    return stick.Compiler(rules, layers).compile(buf_1.build(rules, **params), layout), layout


def compile_compact(rules, layers, **params):
    layout = build.make_layout()
    return stick.Compiler(rules, layers).compile(buf_1.compact(rules, **params), layout), layout


def floorplan(rules, **params):
    return "spread" if buf_1.build(rules, **params).bars else "compact"


def region(layout, cell, layers, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layers[name])))


# Rule table and layer map

def test_rules_read_by_name(rules):
    print("rules: NW_b1, M1_e, LU_b from the kit's table")
    assert rules.NW_b1 == 1.8
    assert rules["M1_e"] == 0.22
    assert rules.LU_b == 20.0


def test_unknown_rule_fails(rules):
    with pytest.raises(tech.TechError, match="NW_zz"):
        rules.NW_zz


def test_rule_without_number_fails(rules):
    with pytest.raises(tech.TechError, match="LBE_h"):
        rules.LBE_h


def test_missing_rule_table_fails(tmp_path):
    with pytest.raises(tech.TechError, match="missing"):
        tech.load_rules(tmp_path / "none.json")


def test_garbled_rule_table_fails(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text('{"drc_rules": ')
    with pytest.raises(tech.TechError, match="garbled"):
        tech.load_rules(path)


def test_garbled_layer_map_fails(tmp_path):
    path = tmp_path / "map.lyp"
    path.write_text("<name>Activ.drawing</name>\n<source>one/zero</source>")
    with pytest.raises(tech.TechError, match="unreadable"):
        tech.load_layers(path)


def test_empty_layer_map_fails(tmp_path):
    path = tmp_path / "map.lyp"
    path.write_text("<layer-properties/>")
    with pytest.raises(tech.TechError, match="names no layer"):
        tech.load_layers(path)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(tech.TechError, match="no ihp-sg13g2 kit"):
        tech.load_rules()


def test_layers_come_from_the_kit(layers):
    assert tech.layer(layers, "Activ.drawing") == (1, 0)
    with pytest.raises(tech.TechError):
        tech.layer(layers, "Nokit.drawing")


# Refusals of the compiler, each just past its limit

def test_gate_length_at_and_past_gat_a(rules):
    print("stick: a gate at Gat.a passes, 5 nm under fails")
    compiler = stick.Compiler(rules, {})
    compiler.place_strip(stick.Strip("nmos", 0.4, 1.4, 1.0, ["VSS", stick.Gate("VBN", rules.Gat_a), "TAIL"]))
    short = round(rules.Gat_a - 0.005, 3)
    with pytest.raises(stick.StickError, match=r"^Gat\.a"):
        compiler.place_strip(stick.Strip("nmos", 0.4, 1.4, 1.0, ["VSS", stick.Gate("VBN", short), "TAIL"]))


def test_cell_refuses_a_short_pair_gate(rules, layers):
    with pytest.raises(stick.StickError, match=r"^range: l_pair .*Gat\.a"):
        compile_buf(rules, layers, l_pair=round(rules.Gat_a - 0.005, 3))


def test_compact_pads_collide_and_the_cell_spreads(rules, layers):
    print("stick: pair gates at Gat.a squeeze the compact floorplan's pads together, so the cell spreads")
    with pytest.raises(stick.StickError, match=r"^Gat\.b"):
        compile_compact(rules, layers, l_pair=rules.Gat_a)
    compile_buf(rules, layers, l_pair=rules.Gat_a)
    assert floorplan(rules, l_pair=rules.Gat_a) == "spread"


def test_off_grid_size_fails(rules, layers):
    with pytest.raises(stick.StickError, match=r"^grid"):
        compile_buf(rules, layers, l_tail=2.002)


def test_strip_too_narrow_for_a_contact(rules):
    compiler = stick.Compiler(rules, {})
    fits = round(rules.Cnt_a + 2 * rules.Cnt_c, 3)
    compiler.place_strip(stick.Strip("nmos", 0.4, 1.4, fits, ["VSS", stick.Gate("VBN", 1.0), "TAIL"]))
    with pytest.raises(stick.StickError, match=r"^Cnt\.c"):
        compiler.place_strip(stick.Strip("nmos", 0.4, 1.4, round(fits - 0.005, 3),
                                         ["VSS", stick.Gate("VBN", 1.0), "TAIL"]))


def test_load_too_wide_for_the_island(rules, layers):
    print("stick: a compact load of 1.1 um fits above the band, 1.105 um brings its island within NW.d of the tail")
    compile_compact(rules, layers, w_load=1.1)
    with pytest.raises(stick.StickError, match=r"^NW\.d"):
        compile_compact(rules, layers, w_load=1.105)
    compile_buf(rules, layers, w_load=1.105)


def test_pair_too_wide_reaches_the_island(rules, layers):
    print("stick: compact pair strips of 0.635 um fit the band, 0.64 um reach the island, so the cell spreads")
    compile_compact(rules, layers, w_pair=0.635)
    with pytest.raises(stick.StickError, match=r"^NW\.d"):
        compile_compact(rules, layers, w_pair=0.64)
    assert floorplan(rules, w_pair=0.635) == "compact"
    assert floorplan(rules, w_pair=0.64) == "spread"


def test_island_near_the_edge_fails(rules, layers):
    diagram = buf_1.build(rules)
    net, (x0, y0, x1, y1) = diagram.islands[0]
    diagram.islands[0] = (net, (round(x0 - 0.005, 3), y0, x1, y1))
    with pytest.raises(stick.StickError, match=r"^NW\.b1"):
        stick.Compiler(rules, layers).compile(diagram, build.make_layout())


def test_islands_of_two_nets_too_close_fail(rules, layers):
    diagram = buf_1.build(rules)
    (net_a, a), (net_b, b) = diagram.islands
    gap = b[0] - a[2]
    shift = round(gap - rules.NW_b1 + 0.005, 3)
    diagram.islands[1] = (net_b, (round(b[0] - shift, 3), b[1], b[2], b[3]))
    with pytest.raises(stick.StickError, match=r"^NW\.b1"):
        stick.Compiler(rules, layers).compile(diagram, build.make_layout())


def test_short_between_nets_fails(rules, layers):
    diagram = buf_1.build(rules)
    net, box = diagram.pins[0]
    diagram.wire("VDD", box)
    with pytest.raises(stick.StickError, match="short"):
        stick.Compiler(rules, layers).compile(diagram, build.make_layout())


def test_pin_off_the_tracks_fails(rules, layers):
    diagram = buf_1.build(rules)
    diagram.pins = [("A", (0.30, 1.0, 0.46, 1.5))]
    with pytest.raises(stick.StickError, match=r"V1\.c: pin A"):
        stick.Compiler(rules, layers).check_pin_access(diagram)


def test_strip_ending_on_a_gate_fails(rules):
    bad = stick.Strip("nmos", 0.4, 1.4, 1.0, ["VSS", stick.Gate("VBN", 1.0)])
    with pytest.raises(stick.StickError, match=r"Act\.c"):
        stick.Compiler(rules, {}).place_strip(bad)


def test_unknown_strip_kind_fails():
    with pytest.raises(stick.StickError, match="neither"):
        stick.Strip("nokind", 0, 0, 1.0, ["A"])


def test_tap_narrower_than_two_sites_fails(rules):
    with pytest.raises(stick.StickError, match=r"pSD\.b"):
        tap.build(rules, sites=1)


# Butted ties

def load_strip(rules, items):
    strip = stick.Strip("pmos", 1.21, 3.99, 1.0, items)
    stick.Compiler(rules, {}).place_strip(strip)
    return strip


@pytest.mark.parametrize("side", ["right", "left"])
def test_butted_tie_keeps_the_implant_rules(rules, side):
    print(f"stick: a tie butted on the {side} of a load")
    items = ["VDD", stick.Gate("VBP", 2.0), "Y_N"]
    items = items + [stick.ButtedTie()] if side == "right" else [stick.ButtedTie()] + items[::-1]
    strip = load_strip(rules, items)
    (net, x0, x1, implant, found), = strip.butts
    assert (net, found) == ("Y_N", side)
    gate = strip.gates[0][2] if side == "right" else strip.gates[0][1]
    column = strip.columns[-1] if side == "right" else strip.columns[0]
    end = strip.right if side == "right" else strip.x
    assert abs(end - implant) >= rules.pSD_f - 1e-9
    assert abs(implant - gate) >= rules.pSD_i - 1e-9
    assert min(abs(implant - x0), abs(implant - x1)) >= rules.Cnt_g1 - 1e-9
    assert min(abs(implant - column[1]), abs(implant - column[2])) >= rules.Cnt_g2 - 1e-9


def test_butted_tie_on_nmos_fails(rules):
    bad = stick.Strip("nmos", 0.4, 1.4, 1.0, ["VSS", stick.Gate("VBN", 1.0), "TAIL", stick.ButtedTie()])
    with pytest.raises(stick.StickError, match="only PMOS strips"):
        stick.Compiler(rules, {}).place_strip(bad)


def test_butted_tie_inside_a_strip_fails(rules):
    items = ["VDD", stick.ButtedTie(), stick.Gate("VBP", 2.0), "Y_N"]
    with pytest.raises(stick.StickError, match="does not end it"):
        load_strip(rules, items)


def test_butted_tie_alone_fails(rules):
    with pytest.raises(stick.StickError, match="does not end it"):
        load_strip(rules, [stick.ButtedTie()])


def test_butted_tie_under_psd_g_fails(rules):
    print("stick: a butted tie at pSD.g passes, 0.005 um2 over it fails")
    items = ["VDD", stick.Gate("VBP", 2.0), "Y_N", stick.ButtedTie()]
    narrow = round(rules.Cnt_a + 2 * rules.Cnt_c, 3)
    strip = stick.Strip("pmos", 1.21, 3.99, narrow, items)
    stick.Compiler(rules, {}).place_strip(strip)
    area = round((strip.right - strip.butts[0][3]) * narrow, 6)
    table = dict(rules.table, pSD_g=area)
    stick.Compiler(tech.Rules(table), {}).place_strip(stick.Strip("pmos", 1.21, 3.99, narrow, items))
    table["pSD_g"] = round(area + 0.005, 6)
    with pytest.raises(stick.StickError, match=r"^pSD\.g"):
        stick.Compiler(tech.Rules(table), {}).place_strip(stick.Strip("pmos", 1.21, 3.99, narrow, items))


def test_island_short_of_its_tie_fails(rules, layers):
    print("stick: an island NW.e past its butted tie passes, 5 nm short of it fails")
    diagram = buf_1.build(rules)
    net, (x0, y0, x1, y1) = diagram.islands[0]
    stick.Compiler(rules, layers).compile(diagram, build.make_layout())
    assert round(x1 - diagram.strips[0].right, 3) == rules.NW_e
    diagram.islands[0] = (net, (x0, y0, round(x1 - 0.005, 3), y1))
    with pytest.raises(stick.StickError, match=r"^NW\.e"):
        stick.Compiler(rules, layers).compile(diagram, build.make_layout())


@pytest.mark.parametrize("side", ["left", "bottom", "top"])
def test_island_short_of_its_load_fails(rules, layers, side):
    print(f"stick: an island NW.c round its load passes, 5 nm short of it on the {side} fails")
    diagram = buf_1.build(rules)
    net, box = diagram.islands[0]
    load = diagram.strips[0]
    gaps = {"left": load.x - box[0], "bottom": load.y - box[1], "top": box[3] - load.y - load.width}
    stick.Compiler(rules, layers).compile(diagram, build.make_layout())
    assert round(gaps[side], 3) == rules.NW_c
    index = {"left": 0, "bottom": 1, "top": 3}[side]
    moved = list(box)
    moved[index] = round(moved[index] + (0.005 if side != "top" else -0.005), 3)
    diagram.islands[0] = (net, tuple(moved))
    with pytest.raises(stick.StickError, match=r"^NW\.c"):
        stick.Compiler(rules, layers).compile(diagram, build.make_layout())


# The folded tail

def test_tail_nets_run_in_series():
    assert buf_1.tail_nets(1) == [("VSS", "TAIL")]
    assert buf_1.tail_nets(3) == [("TAIL1", "TAIL"), ("TAIL1", "TAIL2"), ("VSS", "TAIL2")]
    assert buf_1.tail_nets(2) == [("TAIL1", "TAIL"), ("TAIL1", "VSS")]


def test_tail_without_segments_fails(rules):
    with pytest.raises(stick.StickError, match="tail_segments"):
        buf_1.build(rules, tail_segments=0)


def test_tail_segments_fill_the_band(rules, layers):
    print("stick: three compact tail segments of 0.63 um fit the band, 0.635 um reaches the islands")
    compile_compact(rules, layers, w_tail=0.63)
    with pytest.raises(stick.StickError, match=r"^NW\.d"):
        compile_compact(rules, layers, w_tail=0.635)
    assert floorplan(rules, w_tail=0.635) == "spread"


def test_four_tail_segments_reach_the_islands(rules, layers):
    with pytest.raises(stick.StickError, match=r"^NW\.d"):
        compile_compact(rules, layers, tail_segments=4)
    compile_buf(rules, layers, tail_segments=4)


@pytest.mark.parametrize("params", [{"tail_segments": 2}, {"tail_segments": 1, "w_tail": 2.0, "l_tail": 4.0},
                                    {"tail_segments": 3, "l_tail": 8.0}])
def test_other_tails_compile(rules, layers, params):
    cell, layout = compile_compact(rules, layers, **params)
    width = region(layout, cell, layers, "prBoundary.boundary").bbox().width() / 1000
    print(f"stick: scl_buf_1 with {params} is {width} um wide")
    active = region(layout, cell, layers, "Activ.drawing").merged()
    assert active.count() == params["tail_segments"] + 2 + 2


def test_longer_tail_widens_the_cell(rules, layers):
    print("stick: the band sets the width, so a tail 5 nm past 5.38 um takes another site")
    widths = []
    for length in (5.335, 5.38, 5.385):
        cell, layout = compile_buf(rules, layers, l_tail=length)
        widths.append(region(layout, cell, layers, "prBoundary.boundary").bbox().width())
    print(f"stick: l_tail 5.335, 5.38 and 5.385 um give {[width / 1000 for width in widths]} um")
    assert widths[1] == widths[0]
    assert widths[2] == widths[1] + round(tech.SITE_WIDTH * 1000)


# The stacked pair

def test_pair_items_run_in_series():
    items = buf_1.pair_items("A", "Y_N", 4, 0.5, 2.55)
    assert items[0] == "TAIL" and items[-1] == "Y_N"
    gates = items[1:-1]
    assert len(gates) == 4
    assert all(isinstance(gate, stick.Gate) and (gate.net, gate.length, gate.contact) == ("A", 0.5, 2.55)
               for gate in gates)


def test_pair_without_segments_fails(rules):
    print("stick: one pair segment is accepted, none is refused")
    assert len(buf_1.pair_items("A", "Y_N", 1, 0.5, 2.55)) == 3
    with pytest.raises(stick.StickError, match="pair_segments"):
        buf_1.build(rules, pair_segments=0)


def test_pair_segments_share_one_diffusion(rules, layers):
    cell, layout = compile_buf(rules, layers)
    active = region(layout, cell, layers, "Activ.drawing").merged()
    gates = region(layout, cell, layers, "GatPoly.drawing") & active
    contacts = region(layout, cell, layers, "Cont.drawing")
    segments = buf_1.DEFAULTS["pair_segments"]
    strips = [strip for strip in active.each() if (gates & db.Region(strip)).count() == segments]
    print(f"stick: {len(strips)} strips of {segments} gates each")
    assert len(strips) == 2
    for strip in strips:
        box = strip.bbox()
        assert box.height() == round(buf_1.DEFAULTS["w_pair"] * 1000)

        # Check that contacts stand at the two ends only, one column each
        inside = contacts & db.Region(strip)
        columns = sorted({piece.bbox().left for piece in inside.each()})
        assert len(columns) == 2
        ends = [columns[0] - box.left, box.right - columns[1]]
        assert ends == [round(rules.Cnt_c * 1000), round((rules.Cnt_c + rules.Cnt_a) * 1000)]
        for gate in (gates & db.Region(strip)).each():
            assert gate.bbox().width() == round(buf_1.DEFAULTS["l_pair"] * 1000)


@pytest.mark.parametrize("segments", [1, 2, 3])
def test_other_pairs_compile(rules, layers, segments):
    cell, layout = compile_buf(rules, layers, pair_segments=segments)
    width = region(layout, cell, layers, "prBoundary.boundary").bbox().width() / 1000
    print(f"stick: scl_buf_1 with {segments} pair segments is {width} um wide")
    active = region(layout, cell, layers, "Activ.drawing")
    gates = region(layout, cell, layers, "GatPoly.drawing") & active
    assert gates.count() == buf_1.DEFAULTS["tail_segments"] + 2 * segments + 2


def test_single_pair_segment_has_no_track(rules, layers):
    print("stick: one compact pair segment of 0.5 um leaves pin A no Via1 on a track, so the cell spreads")
    with pytest.raises(stick.StickError, match=r"^V1\.c: pin A "):
        compile_compact(rules, layers, pair_segments=1)
    assert floorplan(rules, pair_segments=1) == "spread"


# The signed-off cells

def test_buf_geometry(rules, layers):
    cell, layout = compile_buf(rules, layers)
    box = region(layout, cell, layers, "prBoundary.boundary").bbox()
    print(f"stick: scl_buf_1 is {box.width() / 1000} by {box.height() / 1000} um")
    assert box.height() == round(tech.ROW_HEIGHT * 1000)
    assert box.width() % round(tech.SITE_WIDTH * 1000) == 0
    assert box.width() == 21 * round(tech.SITE_WIDTH * 1000)
    islands = region(layout, cell, layers, "NWell.drawing").merged()
    assert islands.count() == 2
    for island in islands.each():
        b = island.bbox()
        print(f"stick: island of {b.width() / 1000} by {b.height() / 1000} um")
        assert (b.width(), b.height()) == (2970, 1320)
        assert min(b.left, b.bottom, box.right - b.right, box.top - b.top) >= rules.NW_b1 / 2 * 1000


def test_each_island_ties_its_drain_through_a_butted_ntap(rules, layers):
    cell, layout = compile_buf(rules, layers)
    wells = region(layout, cell, layers, "NWell.drawing").merged()
    active = region(layout, cell, layers, "Activ.drawing")
    implant = region(layout, cell, layers, "pSD.drawing")
    contacts = region(layout, cell, layers, "Cont.drawing")
    ntaps = (active & wells) - implant
    rows = stick.Compiler(rules, {}).contact_rows(0, buf_1.DEFAULTS["w_load"])
    assert ntaps.count() == 2
    for island in wells.each():
        inside = ntaps & db.Region(island)
        assert inside.count() == 1
        assert contacts.interacting(inside).count() == len(rows)

        # Check that the ntap and the load's P+ are one diffusion
        strip = active.interacting(inside)
        assert strip.count() == 1
        assert not (strip - inside - implant).count()


def test_every_port_is_labelled(rules, layers):
    for name, module in CELLS.items():
        layout = build.build_cell(name, rules, layers)
        cell = layout.top_cell()
        texts = {shape.text.string for shape in
                 cell.shapes(layout.layer(*layers["Metal1.text"])).each() if shape.is_text()}
        assert texts == set(module.PORTS), name


def test_batch_build_is_deterministic(rules, layers, tmp_path):
    first = build.build_cell("scl_buf_1", rules, layers)
    second = build.build_cell("scl_buf_1", rules, layers)
    for index in first.layer_indexes():
        info = first.get_info(index)
        a = db.Region(first.top_cell().begin_shapes_rec(index))
        b = db.Region(second.top_cell().begin_shapes_rec(second.layer(info)))
        assert (a ^ b).is_empty(), str(info)


# The PCell library in KLayout

PCELL_SCRIPT = """
import pya, sys
lib = pya.Library.library_by_name("SG13G2_SCL")
if lib is None:
    print("no library"); sys.exit(3)
ly = pya.Layout(); ly.dbu = 0.001
cell = ly.create_cell("scl_buf_1", "SG13G2_SCL", {})
top = ly.create_cell("placed")
top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
top.flatten(True)
ly.write(OUT)
bad = ly.create_cell("scl_buf_1", "SG13G2_SCL", {"l_pair": 0.125})
wide = ly.create_cell("scl_buf_1", "SG13G2_SCL", {"w_tail": 4.0})
print("wide shapes", sum(wide.shapes(i).size() for i in ly.layer_indexes()))
print("names", " ".join(lib.layout().pcell_names()))
print("cells", " ".join(c.name for c in ly.each_cell()))
print("bad shapes", sum(bad.shapes(i).size() for i in ly.layer_indexes()))
"""


def test_pcell_library_matches_batch_build(tmp_path, rules, layers):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    out = tmp_path / "pcell.gds"
    script = tmp_path / "pcell.py"
    script.write_text(f"OUT = {str(out)!r}\n" + PCELL_SCRIPT)
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = f"{tech.kit_root()}/libs.tech/klayout:{ROOT}/klayout"
    env["HOME"] = str(tmp_path)
    run = subprocess.run([klayout, "-zz", "-r", str(script)], env=env, capture_output=True, text=True,
                         timeout=120)
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    assert "names scl_buf_1 scl_rbias scl_sfbuf_1 scl_tap scl_tie" in run.stdout
    assert "bad shapes 0" in run.stdout
    assert "range: l_pair" in run.stdout + run.stderr and "Gat.a" in run.stdout + run.stderr
    assert "wide shapes 0" not in run.stdout
    placed = db.Layout()
    placed.read(str(out))
    batch = build.build_cell("scl_buf_1", rules, layers)
    top = placed.cell("placed")
    for index in batch.layer_indexes():
        info = batch.get_info(index)
        a = db.Region(batch.top_cell().begin_shapes_rec(index))
        b = db.Region(top.begin_shapes_rec(placed.layer(info)))
        assert (a ^ b).is_empty(), f"PCell and batch differ on {info}"


# Rules of the spread floorplan's parts

def bare(sites=40):
    return stick.Stick("probe", sites, [])


@pytest.mark.parametrize("run, gap, refused", [(1.1, 0.215, True), (0.9, 0.215, False), (1.1, 0.22, False)])
def test_m1_e_takes_the_wide_part_and_a_parallel_run(rules, layers, run, gap, refused):
    print(f"stick: a line {gap} um from a 0.4 um wide one over {run} um is {'refused' if refused else 'accepted'}")
    diagram = bare()
    diagram.wire("WIDE", (1.0, 2.0, 4.0, 2.4))
    diagram.wire("THIN", (1.0, round(2.4 + gap, 3), round(1.0 + run, 3), round(2.4 + gap + 0.16, 3)))
    if refused:
        with pytest.raises(stick.StickError, match=r"^M1\.e"):
            stick.Compiler(rules, layers).compile(diagram, build.make_layout())
    else:
        stick.Compiler(rules, layers).compile(diagram, build.make_layout())


def test_m1_e_leaves_a_narrow_branch_of_a_wide_shape_alone(rules, layers):
    print("stick: a 0.26 um branch of a wide shape may pass 0.2 um from another line")
    diagram = bare()
    diagram.wire("WIDE", (1.0, 2.0, 1.4, 2.4))
    diagram.wire("WIDE", (1.4, 2.1, 4.0, 2.36))
    diagram.wire("THIN", (1.6, 2.56, 3.8, 2.72))
    stick.Compiler(rules, layers).compile(diagram, build.make_layout())


@pytest.mark.parametrize("offset, refused", [(0.0, False), (0.005, True)])
def test_bar_contact_keeps_cnt_e_from_the_diffusion(rules, layers, offset, refused):
    print(f"stick: a bar contact {rules.Cnt_e - offset:.3f} um from its strip is {'refused' if refused else 'accepted'}")
    diagram = bare()
    strip = diagram.strip("nmos", 1.0, 2.0, 1.0, ["S", stick.Gate("G", 0.5), "D"])
    stick.Compiler(rules, {}).place_strip(strip)
    _, x0, x1 = strip.gates[0]
    y = round(2.0 - rules.Cnt_e - rules.Cnt_a / 2 + offset, 3)
    diagram.bar("G", x0, x1, y)
    centre = round((x0 + x1) / 2, 3)
    diagram.wire("G", (round(centre - 0.13, 3), round(y - 0.5, 3), round(centre + 0.13, 3), round(y + 0.08, 3)))
    if refused:
        with pytest.raises(stick.StickError, match=r"^Cnt\.e"):
            stick.Compiler(rules, layers).compile(diagram, build.make_layout())
    else:
        stick.Compiler(rules, layers).compile(diagram, build.make_layout())


def test_bar_holds_contacts_along_its_length(rules, layers):
    diagram = bare()
    diagram.bar("G", 1.0, 2.0, 1.0)
    layout = build.make_layout()
    cell = stick.Compiler(rules, layers).compile(diagram, layout)
    contacts = region(layout, cell, layers, "Cont.drawing")
    expected = int((1.0 - 2 * rules.Cnt_d + rules.Cnt_b + 1e-9) // (rules.Cnt_a + rules.Cnt_b))
    print(f"stick: a bar of 1 um holds {contacts.count()} contacts")
    assert contacts.count() == expected == 3


def test_tie_contacts_closer_than_cnt_b_fail(rules, layers):
    diagram = bare()
    pitch = round(rules.Cnt_a + rules.Cnt_b - 0.005, 3)
    diagram.tie("ptap", (1.0, -0.15, 2.0, 0.15), "VSS", contacts=2, pitch=pitch)
    with pytest.raises(stick.StickError, match=r"^Cnt\.b"):
        stick.Compiler(rules, layers).compile(diagram, build.make_layout())


# Metal2 routes and vias

def empty_cell(rules):
    from scl.cells.rails import add_rails
    diagram = stick.Stick("scl_probe", 20, ["VDD", "VSS", "VBN", "VBP"])
    add_rails(diagram)
    return diagram


def test_route_and_vias_are_drawn(rules, layers):
    diagram = empty_cell(rules)
    diagram.route("N1", (1.0, 2.855, 4.0, 3.145))
    diagram.via("N1", 1.2, 3.0)
    diagram.via("N1", 3.8, 3.0)
    layout = build.make_layout()
    top = stick.Compiler(rules, layers).compile(diagram, layout)
    vias = db.Region(top.begin_shapes_rec(layout.layer(*layers["Via1.drawing"])))
    metal2 = db.Region(top.begin_shapes_rec(layout.layer(*layers["Metal2.drawing"]))).merged()
    print(f"route: {vias.count()} vias, {metal2.count()} Metal2 piece")
    assert vias.count() == 2 and metal2.count() == 1


def compiles_or_refuses(rules, layers, diagram, refused, rule):
    """Compile the diagram, which must be refused with the rule's name when refused is set"""
    def compile_diagram():
        return stick.Compiler(rules, layers).compile(diagram, build.make_layout())
    if refused:
        with pytest.raises(stick.StickError, match=rf"^{re.escape(rule)}"):
            compile_diagram()
    else:
        compile_diagram()


@pytest.mark.parametrize("pitch, refused", [(0.405, True), (0.41, False)])
def test_vias_keep_v1_b(rules, layers, pitch, refused):
    diagram = empty_cell(rules)
    diagram.route("N1", (1.0, 2.855, 4.0, 3.145))
    diagram.via("N1", 1.2, 3.0)
    diagram.via("N1", round(1.2 + pitch, 3), 3.0)
    diagram.wire("N1", (1.0, 2.84, 4.0, 3.16))
    print(f"vias: pitch {pitch} um, V1.b is {rules.V1_b} um")
    compiles_or_refuses(rules, layers, diagram, refused, "V1.b")


@pytest.mark.parametrize("length, refused", [(0.49, True), (0.50, False)])
def test_lone_route_keeps_m2_d(rules, layers, length, refused):
    diagram = empty_cell(rules)
    diagram.route("N1", (1.0, 2.855, round(1.0 + length, 3), 3.145))
    print(f"route: {length} by 0.29 um against M2.d of {rules.Mn_d} um2")
    compiles_or_refuses(rules, layers, diagram, refused, "M2.d")


def test_routes_of_two_nets_touching_fail(rules, layers):
    diagram = empty_cell(rules)
    diagram.route("N1", (1.0, 2.855, 3.0, 3.145))
    diagram.route("N2", (3.0, 2.855, 5.0, 3.145))
    with pytest.raises(stick.StickError, match="short: Metal2 of N1 touches N2"):
        stick.Compiler(rules, layers).compile(diagram, build.make_layout())


@pytest.mark.parametrize("offset, refused", [(0.005, True), (0.0, False)])
def test_overlapping_vias_fail_v1_a(rules, layers, offset, refused):
    diagram = empty_cell(rules)
    diagram.route("N1", (1.0, 2.855, 4.0, 3.145))
    diagram.wire("N1", (1.0, 2.84, 4.0, 3.16))
    diagram.via("N1", 1.2, 3.0)
    diagram.via("N1", round(1.2 + offset, 3), 3.0)
    print(f"vias: two Via1 {offset} um apart, each {rules.V1_a} um square")
    compiles_or_refuses(rules, layers, diagram, refused, "V1.a")
