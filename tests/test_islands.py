# Island junction writer tests
import json
import math
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from scl import build, characterize, islands, tech
from scl.islands import IslandError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "islands"
GARBLED = ROOT / "tests" / "cases" / "lef" / "garbled_stream.bin"
BUFFER_NETLIST = ROOT / "tests" / "cases" / "char" / "netlists" / "scl_buf_1.spice"
BOUNDARY = (0.0, 0.0, 12.0, 6.3)
BIASES = {"tt": 1.123, "ss": 0.977}


@pytest.fixture(scope="module")
def junction():
    return islands.read_junction()


def island_shapes(net, box, tie=True, label=True):
    """An NWell island with an ntap, Cont and a Metal1 pad carrying the net's label"""
    x0, y0, x1, y1 = box
    shapes = [("NWell.drawing", box)]
    if tie:
        shapes += [("Activ.drawing", (x0 + 0.4, y0 + 0.4, x0 + 0.76, y0 + 0.76)),
                   ("Cont.drawing", (x0 + 0.5, y0 + 0.5, x0 + 0.66, y0 + 0.66)),
                   ("Metal1.drawing", (x0 + 0.45, y0 + 0.45, x0 + 1.4, y0 + 0.71))]
    labels = [(net, x0 + 1.2, y0 + 0.58)] if tie and label else []
    return shapes, labels


def make_gds(path, name, parts, boundary=BOUNDARY):
    """Write a flat cell of (shapes, labels) parts into path"""
    layers = tech.load_layers()
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*layers["prBoundary.boundary"])).insert(db.DBox(*boundary))
    for shapes, labels in parts:
        for layer_name, box in shapes:
            cell.shapes(layout.layer(*layers[layer_name])).insert(db.DBox(*box))
        for text, x, y in labels:
            cell.shapes(layout.layer(*layers["Metal1.text"])).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


def rectangle(width, length):
    return width * length, 2 * (width + length), 4


# Model

def test_model_matches_the_kit_figures(junction):
    print("islands: ddnwpsub terms of 3.795 by 1.62 um at 1.0 V")
    terms = junction.terms(*rectangle(3.795, 1.62), 1.0)
    assert junction.corner_pj == pytest.approx(14.4)
    assert terms["area"] == pytest.approx(0.25e-15, rel=0.02)
    assert terms["perimeter"] == pytest.approx(3.90e-15, rel=0.01)
    assert terms["corner"] == pytest.approx(4.04e-15, rel=0.01)
    assert sum(terms.values()) == pytest.approx(8.17e-15, rel=0.01)


def test_capacitance_falls_with_bias_and_refuses_forward_bias(junction):
    print("islands: bias dependence")
    sizes = rectangle(3.795, 1.62)
    assert junction.capacitance(*sizes, 0.977) > junction.capacitance(*sizes, 1.123)
    assert junction.capacitance(*sizes, 0.0) > junction.capacitance(*sizes, 0.977)
    with pytest.raises(IslandError, match="no reverse bias"):
        junction.capacitance(*sizes, -0.01)
    with pytest.raises(IslandError, match="is no polygon"):
        junction.capacitance(sizes[0], sizes[1], 3, 1.0)


def test_evaluator_reads_spice_numbers_and_functions():
    print("islands: evaluator")
    assert islands.evaluate("3u*2", {}) == pytest.approx(6e-6)
    assert islands.evaluate("'(1+xds)**2*1e-18'", {"xds": 1}) == pytest.approx(4e-18)
    assert islands.evaluate("sqrt(4)+ln(exp(2))+log(1)", {}) == pytest.approx(4)
    assert islands.evaluate("2meg", {}) == pytest.approx(2e6)
    assert islands.evaluate("0**0.997", {}) == 0


@pytest.mark.parametrize("text, message", [
    ("foo*2", "names foo"),
    ("xds.real", "holds something other"),
    ("abs(xds)", "holds something other"),
    ("(1+xds", "no expression"),
    ("1/xds", "cannot be evaluated"),
    ("ln(xds)", "takes ln"),
    ("(0-2)**0.5", "no finite real"),
    ("3x", "no SPICE scale"),
])
def test_evaluator_refuses(text, message):
    print(f"islands: evaluator refuses {text}")
    with pytest.raises(IslandError, match=message):
        islands.evaluate(text, {"xds": 0})


def test_missing_library_fails(tmp_path):
    print("islands: missing diodes.lib")
    with pytest.raises(IslandError, match="no diode library"):
        islands.read_junction(tmp_path / "diodes.lib")


def test_binary_library_fails(tmp_path):
    print("islands: binary diodes.lib")
    path = tmp_path / "diodes.lib"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(IslandError, match="no SPICE text|no .subckt"):
        islands.read_junction(path)


@pytest.mark.parametrize("old, new, message", [
    (".subckt ddnwpsub NWell bn", ".subckt ddnwsub NWell bn", "no .subckt ddnwpsub"),
    ("doutcapcorner bn NWell doutcapcorner_mod area=1.0e-10 pj=mf*14.4", "", "0 instances of doutcapcorner_mod"),
    ("doutcapcorner bn NWell doutcapcorner_mod area=1.0e-10 pj=mf*14.4",
     "doutcapcorner bn NWell doutcapcorner_mod area=1.0e-10", "sets no pj"),
    ("doutcapcorner bn NWell", "doutcapcorner NWell bn", "not from bn to NWell"),
    ("+cj=70.13e-18\n", "", "sets no cj"),
    ("+mjsw='0.3029153", "+mj='0.3029153", "doutcapcorner_mod sets no mjsw"),
    ("+php='0.05502945+", "+php='0.05502945+*", "no expression"),
    ("+vj=0.3357", "+vj=0.3357*foo", "names foo"),
    (".model doutcaparea_mod d", ".model doutcapareas_mod d", "doutcaparea_mod, which has no .model"),
    ("+scaling=1e-6\n+xds=xd/scaling\n+pbs", "+scaling=1e-7\n+xds=xd/scaling\n+pbs", "not um2 and um"),
    ("pj=mf*14.4", "pj=mf*14.4*w/3u", "changes with the size"),
    (".model dsub_mod d tnom=27", ".model dsub_mod d cj=1e-18 tnom=27", "leaves out"),
    ("+mj=0.3874", "+mj=0.3874\n+mj=0.39", "sets mj twice"),
    ("+vj=0.3357", "+vj=0", "vj is 0, not positive"),
    ("+cj=70.13e-18", "+cj=-1e-21", "cj is -1e-21, below zero"),
    (".model doutcaparea_mod d tnom=27 level=1", ".model doutcaparea_mod d tnom=27 level=3", "level 3 diode"),
])
def test_garbled_library_fails(tmp_path, old, new, message):
    print(f"islands: diodes.lib edited to fail with {message!r}")
    text = islands.library_path().read_text()
    assert old in text, f"the kit's diodes.lib no longer holds {old!r}"
    path = tmp_path / "diodes.lib"
    path.write_text("* Deliberately broken copy of the kit's diodes.lib, written by a test\n" + text.replace(old, new))
    with pytest.raises(IslandError, match=message):
        islands.read_junction(path)


# Measurement

@pytest.mark.parametrize("left, passes", [(0.005, True), (0.0, True), (-0.005, False)])
def test_island_at_the_cell_edge(tmp_path, left, passes):
    print(f"islands: island at x = {left} um")
    path = make_gds(tmp_path / "twin.gds", "twin", [island_shapes("P", (left, 3.0, 4.0, 5.3))])
    if passes:
        assert [island.net for island in islands.measure(path, "twin")] == ["P"]
    else:
        with pytest.raises(IslandError, match=r"island 0 at \(-0.005, 3.0, 4.0, 5.3\) um crosses"):
            islands.measure(path, "twin")


def test_missing_garbled_and_wrong_cell_fail(tmp_path):
    print("islands: missing, garbled and wrong GDS")
    with pytest.raises(IslandError, match="no GDS"):
        islands.measure(tmp_path / "twin.gds", "twin")
    shutil.copy(GARBLED, tmp_path / "twin.gds")
    with pytest.raises(IslandError, match="no readable GDS"):
        islands.measure(tmp_path / "twin.gds", "twin")
    path = make_gds(tmp_path / "other.gds", "other", [island_shapes("P", (1.0, 3.0, 4.0, 5.3))])
    with pytest.raises(IslandError, match="has no top cell twin"):
        islands.measure(path, "twin")

    # Refuse the cell where it is placed in another
    layout = db.Layout()
    layout.read(str(path))
    layout.cell("other").name = "twin"
    layout.create_cell("wrapper").insert(db.CellInstArray(layout.cell("twin").cell_index(), db.Trans()))
    layout.write(str(tmp_path / "wrapped.gds"))
    with pytest.raises(IslandError, match="has no top cell twin"):
        islands.measure(tmp_path / "wrapped.gds", "twin")


def test_island_without_boundary_fails(tmp_path):
    print("islands: no prBoundary")
    path = tmp_path / "twin.gds"
    make_gds(path, "twin", [island_shapes("P", (1.0, 3.0, 4.0, 5.3))])
    layout = db.Layout()
    layout.read(str(path))
    layout.clear_layer(layout.find_layer(*tech.load_layers()["prBoundary.boundary"]))
    layout.write(str(path))
    with pytest.raises(IslandError, match="no prBoundary"):
        islands.measure(path, "twin")


@pytest.mark.parametrize("tie, label, message", [(False, False, "has no ntap tie"),
                                                  (True, False, "reaches no Metal1.text label")])
def test_island_without_labelled_tie_fails(tmp_path, tie, label, message):
    print(f"islands: island with tie={tie} label={label}")
    path = make_gds(tmp_path / "twin.gds", "twin", [island_shapes("P", (1.0, 3.0, 4.0, 5.3), tie, label)])
    with pytest.raises(IslandError, match=rf"island 0 at \(1.0, 3.0, 4.0, 5.3\) um.*{message}"):
        islands.measure(path, "twin")


def test_tie_under_the_pmos_implant_is_no_tie(tmp_path):
    print("islands: ntap covered by pSD")
    shapes, labels = island_shapes("P", (1.0, 3.0, 4.0, 5.3))
    shapes.append(("pSD.drawing", (1.2, 3.2, 1.9, 3.9)))
    path = make_gds(tmp_path / "twin.gds", "twin", [(shapes, labels)])
    with pytest.raises(IslandError, match="has no ntap tie"):
        islands.measure(path, "twin")


def test_two_labels_on_one_net_fail(tmp_path):
    print("islands: two labels on one tie")
    shapes, labels = island_shapes("P", (1.0, 3.0, 4.0, 5.3))
    labels.append(("Q", 1.5, 3.58))
    path = make_gds(tmp_path / "twin.gds", "twin", [(shapes, labels)])
    with pytest.raises(IslandError, match="labels P and Q, which short"):
        islands.measure(path, "twin")


def test_tie_routed_through_metal2(tmp_path):
    print("islands: tie reaching its label through Via1 and Metal2")
    shapes, _ = island_shapes("P", (1.0, 3.0, 4.0, 5.3))
    shapes += [("Via1.drawing", (2.1, 3.48, 2.29, 3.67)),
               ("Metal2.drawing", (2.0, 1.0, 2.4, 3.7)),
               ("Via1.drawing", (2.1, 1.1, 2.29, 1.29)),
               ("Metal1.drawing", (2.0, 1.0, 3.0, 1.4))]
    path = make_gds(tmp_path / "twin.gds", "twin", [(shapes, [("P", 2.8, 1.2)])])
    assert [island.net for island in islands.measure(path, "twin")] == ["P"]


def test_polygon_counts_its_corners(tmp_path, junction):
    print("islands: L-shaped island")
    shapes, labels = island_shapes("P", (1.0, 3.0, 4.0, 5.3))
    shapes.append(("NWell.drawing", (3.0, 1.0, 4.0, 3.0)))
    island, = islands.measure(make_gds(tmp_path / "twin.gds", "twin", [(shapes, labels)]), "twin")
    assert (island.corners, island.area_um2, island.perimeter_um) == (6, pytest.approx(8.9), pytest.approx(14.6))
    corner = junction.terms(island.area_um2, island.perimeter_um, island.corners, 1.0)["corner"]
    assert corner == pytest.approx(1.5 * junction.terms(*rectangle(1, 1), 1.0)["corner"])


def two_islands(folder, order):
    small = island_shapes("P", (1.0, 3.0, 4.0, 5.3))
    large = island_shapes("Q", (6.0, 2.0, 11.5, 5.3))
    parts = [small, large] if order == "small first" else [large, small]
    return make_gds(folder / "twin.gds", "twin", parts)


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_unequal_islands_get_their_own_values(tmp_path, junction, order):
    print(f"islands: two unequal islands, {order}")
    gds = two_islands(tmp_path, order)
    text, record = islands.island_netlist("twin", gds, CASES / "twin.spice", junction, BIASES)
    values = {entry["net"]: entry["capacitance_f"] for entry in record["islands"]}
    assert [entry["net"] for entry in record["islands"]] == ["P", "Q"]
    assert values["P"] == pytest.approx(junction.capacitance(*rectangle(3.0, 2.3), 0.977))
    assert values["Q"] == pytest.approx(junction.capacitance(*rectangle(5.5, 3.3), 0.977))
    assert values["Q"] > 1.2 * values["P"]
    assert f"Cisland0 P VSS {values['P']:.6g}\nCisland1 Q VSS {values['Q']:.6g}\n.ends twin" in text


def test_internal_net_is_accepted(tmp_path, junction):
    print("islands: island on an internal net")
    text, _ = islands.island_netlist("twin", two_islands(tmp_path, "small first"), CASES / "twin_internal_q.spice",
                                     junction, BIASES)
    assert "\nCisland1 Q VSS " in text


@pytest.mark.parametrize("netlist, message", [("twin_without_q.spice", "on Q, which is no node"),
                                              ("twin_two_grounds.spice", "ground ports"),
                                              ("missing.spice", "no extracted netlist")])
def test_netlist_without_the_net_or_one_ground_fails(tmp_path, junction, netlist, message):
    print(f"islands: {netlist}")
    with pytest.raises(IslandError, match=message):
        islands.island_netlist("twin", two_islands(tmp_path, "small first"), CASES / netlist, junction, BIASES)


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_lowest_bias_is_written(tmp_path, junction, order):
    print(f"islands: corners in the order {order}")
    corners = {"tt": {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25, "params": {"vsw": 0.154}},
               "ss": {"name": "ss", "process": "ss", "vdd": 1.08, "temp": 125, "params": {"vsw": 0.206}}}
    biases = islands.biases({"corner": [corners[name] for name in order]})
    assert biases == {"tt": pytest.approx(1.123), "ss": pytest.approx(0.977)}
    _, record = islands.island_netlist("twin", two_islands(tmp_path, "small first"), CASES / "twin.spice",
                                       junction, biases)
    assert record["bias_v"] == pytest.approx(0.977)
    entry = record["islands"][0]
    assert entry["capacitance_f"] == entry["by_corner_f"]["ss"] > entry["by_corner_f"]["tt"]


def test_corner_without_swing_fails():
    print("islands: corner without vsw")
    corner = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25, "params": {"iref": 1e-8}}
    with pytest.raises(IslandError, match="corner tt has no params.vsw"):
        islands.biases({"corner": [corner]})


# Command line

def test_command_writes_both_files(tmp_path, monkeypatch, capsys):
    print("islands: command line")
    gds_dir, extracted_dir, out = tmp_path / "gds", tmp_path / "extracted", tmp_path / "netlist"
    gds_dir.mkdir()
    extracted_dir.mkdir()
    two_islands(gds_dir, "large first")
    shutil.copy(CASES / "twin.spice", extracted_dir / "twin.spice")
    monkeypatch.chdir(ROOT)
    arguments = ["--config", str(CASES / "config.toml"), "--gds-dir", str(gds_dir),
                 "--extracted-dir", str(extracted_dir), "--out", str(out)]
    assert islands.main(arguments) == 0
    assert "wrote" in capsys.readouterr().out
    text = (out / "twin.spice").read_text()
    assert text.startswith(f"* Generated by scl.islands from {extracted_dir / 'twin.spice'} and {gds_dir / 'twin.gds'}\n")
    kept = [line for line in text.splitlines()[1:] if not line.startswith("Cisland")]
    assert text.count("\nCisland") == 2
    assert "\n".join(kept) + "\n" == (CASES / "twin.spice").read_text()
    record = json.loads((out / "twin.islands.json").read_text())
    assert set(record) == {"generator", "cell", "gds", "model", "bias_v", "islands"}
    assert set(record["islands"][0]) == {"net", "area_um2", "perimeter_um", "corners", "bbox_um", "capacitance_f",
                                         "terms_f", "by_corner_f"}

    # Fail on a missing GDS, and leave no stale netlist behind
    (gds_dir / "twin.gds").unlink()
    assert islands.main(arguments) == 1
    assert "no GDS" in capsys.readouterr().err
    assert not (out / "twin.spice").exists()


def test_configuration_without_cells_fails(tmp_path, monkeypatch, capsys):
    print("islands: configuration without [library] cells")
    config = tmp_path / "config.toml"
    config.write_text((CASES / "config.toml").read_text().replace('cells = ["twin"]', ""))
    monkeypatch.chdir(ROOT)
    assert islands.main(["--config", str(config), "--gds-dir", str(tmp_path), "--extracted-dir", str(tmp_path),
                         "--out", str(tmp_path / "netlist")]) == 1
    assert "lists no [library] cells" in capsys.readouterr().err


def test_cell_without_islands_is_copied(tmp_path, junction):
    print("islands: cell without islands")
    path = make_gds(tmp_path / "twin.gds", "twin", [])
    text, record = islands.island_netlist("twin", path, CASES / "twin.spice", junction, BIASES)
    assert record["islands"] == []
    assert text.split("\n", 1)[1] == (CASES / "twin.spice").read_text()


# Against ngspice

def measured_capacitance(folder, width, length, temp, bias, pdk_root):
    deck = "\n".join([
        "* ddnwpsub small-signal capacitance",
        ".lib cornerDIO.lib dio_tt",
        f".temp {temp:g}",
        f"Vj nw 0 dc {bias:.9g} ac 1",
        f"Xj nw 0 ddnwpsub w={width:g}u l={length:g}u",
        ".control", "set num_threads=1", "ac lin 1 1e6 1e6",
        "let c = -imag(i(vj))/(2*pi*1e6)", "wrdata cap.txt c", "quit", ".endc", ".end", ""])
    characterize.run_ngspice(folder, deck, ["cap.txt"], pdk_root)
    value = float((folder / "cap.txt").read_text().split()[-1])
    assert math.isfinite(value) and value > 0, f"ngspice gave {value} F in {folder}"
    return value


def test_writer_matches_ngspice(tmp_path, junction):
    pdk_root = str(tech.kit_root().parent)
    config = characterize.read_config(ROOT / "signoff" / "sg13g2_scl.toml", ROOT)
    biases = islands.biases(config)
    sizes = [(3.795, 1.62), (4 * 3.795, 1.62)]
    for corner in characterize.corners(config):
        bias = biases[corner.name]
        measured, written = [], []
        for width, length in sizes:
            folder = tmp_path / f"{corner.name}_{width:g}x{length:g}"
            measured.append(measured_capacitance(folder, width, length, corner.temp, bias, pdk_root))
            written.append(junction.terms(*rectangle(width, length), bias))
            print(f"islands: {corner.name} {corner.temp:g} C {bias:.4g} V {width:g} by {length:g} um: "
                  f"ngspice {measured[-1] * 1e15:.4f} fF, writer {sum(written[-1].values()) * 1e15:.4f} fF")
            assert sum(written[-1].values()) == pytest.approx(measured[-1], rel=0.05)

        # Separate the fixed term, with the area term taken from the writer since two sizes give two equations
        perimeters = [rectangle(width, length)[1] for width, length in sizes]
        rest = [value - terms["area"] for value, terms in zip(measured, written)]
        per_um = (rest[1] - rest[0]) / (perimeters[1] - perimeters[0])
        corner_term = rest[0] - perimeters[0] * per_um
        print(f"islands: {corner.name} corner term: ngspice {corner_term * 1e15:.4f} fF, "
              f"writer {written[0]['corner'] * 1e15:.4f} fF")
        assert corner_term == pytest.approx(written[0]["corner"], rel=0.05)


# End to end on the real buffer

def test_buffer_islands(tmp_path, junction):
    print("islands: scl_buf_1 built into tmp_path")
    gds = tmp_path / "scl_buf_1.gds"
    build.build_cell("scl_buf_1").write(str(gds))
    text, record = islands.island_netlist("scl_buf_1", gds, BUFFER_NETLIST, junction, BIASES)
    entries = record["islands"]
    assert sorted(entry["net"] for entry in entries) == ["Y", "Y_N"]
    for entry in entries:
        value = junction.capacitance(entry["area_um2"], entry["perimeter_um"], entry["corners"], 1.0)
        print(f"islands: {entry['net']} island {entry['bbox_um']} um, {value * 1e15:.3f} fF at 1.0 V, "
              f"{entry['capacitance_f'] * 1e15:.3f} fF written")
        assert entry["capacitance_f"] == pytest.approx(
            junction.capacitance(entry["area_um2"], entry["perimeter_um"], entry["corners"], 0.977))
        assert f"{entry['net']} VSS {entry['capacitance_f']:.6g}\n" in text
        assert value > junction.terms(*rectangle(1, 1), 1.0)["corner"]
    assert text.count("\nCisland") == 2
