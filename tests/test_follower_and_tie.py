# Stick diagrams of scl_sfbuf_1 and scl_tie
import klayout.db as db
import pytest

from scl import build, islands, stick, tech
from scl.cells import CELLS, buf_1, core, sfbuf_1, tie

SFBUF_POINTS = [{}, {"sink_ratio": 2}, {"sink_ratio": 3}, {"sink_ratio": 4}, {"w_follow": 0.30}, {"w_follow": 1.0},
                {"l_follow": 0.13}, {"l_follow": 4.0}, {"w_follow": 0.3, "l_follow": 0.13},
                {"sink_ratio": 4, "w_follow": 1.0, "l_follow": 4.0}]


def compile_cell(rules, layers, cell, **params):
    layout = build.make_layout()
    top = stick.Compiler(rules, layers).compile(CELLS[cell].build(rules, **params), layout)
    return top, layout


def labels(layout, top, layers):
    texts = db.Texts(top.begin_shapes_rec(layout.layer(*layers["Metal1.text"])))
    return sorted({text.string for text in texts.each()})


def device_nets(diagram):
    """(kind, first contact, gate nets, last contact) of every strip"""
    found = []
    for strip in diagram.strips:
        gates = tuple(item.net for item in strip.items if isinstance(item, stick.Gate))
        ends = [item for item in strip.items if isinstance(item, str)]
        found.append((strip.kind, ends[0], gates, ends[-1]))
    return found


# scl_sfbuf_1

@pytest.mark.parametrize("params", SFBUF_POINTS, ids=lambda p: ",".join(f"{k}={v}" for k, v in p.items()) or "default")
def test_sfbuf_compiles_over_its_ranges(rules, layers, params):
    top, layout = compile_cell(rules, layers, "scl_sfbuf_1", **params)
    diagram = sfbuf_1.build(rules, **params)
    print(f"sfbuf: {params or 'default'} gives {diagram.sites} sites")
    assert labels(layout, top, layers) == sorted(sfbuf_1.PORTS)


@pytest.mark.parametrize("params, message", [
    ({"sink_ratio": 0}, "range: sink_ratio"), ({"sink_ratio": 5}, "range: sink_ratio"),
    ({"sink_ratio": 1.0}, "range: sink_ratio"), ({"sink_ratio": True}, "range: sink_ratio"),
    ({"w_follow": 0.295}, "range: w_follow"), ({"w_follow": 1.005}, "range: w_follow"),
    ({"l_follow": 0.125}, "range: l_follow"), ({"l_follow": 4.005}, "range: l_follow"),
    ({"w_follow": 0.502}, "grid: w_follow"), ({"w_follow": "wide"}, "range: w_follow"),
    ({"w_tail": 1.0}, "parameter: scl_sfbuf_1 has no parameter w_tail"),
])
def test_sfbuf_refuses_past_its_ranges(rules, params, message):
    print(f"sfbuf: {params} refused")
    with pytest.raises(stick.StickError, match=message):
        sfbuf_1.build(rules, **params)


def test_sfbuf_followers_and_sinks(rules):
    diagram = sfbuf_1.build(rules)
    nets = device_nets(diagram)
    followers = [entry for entry in nets if entry[2] in (("YC",), ("YC_N",))]
    print(f"sfbuf: followers {followers}")
    assert sorted(followers) == sorted([("nmos", "VDD", ("YC",), "Y"), ("nmos", "Y_N", ("YC_N",), "VDD")])

    # Find each output's sink chain, from the output through two inner nets to VSS
    for out in ("Y", "Y_N"):
        sinks = [entry for entry in nets if entry[2] == ("VBN",) and any(out + "S" in str(e) for e in entry[1::2])]
        ends = sorted(str(net) for entry in sinks for net in (entry[1], entry[3]))
        assert ends == sorted(["VSS", f"{out}S1_1", f"{out}S1_1", f"{out}S1_2", f"{out}S1_2", out])
    assert sorted(net for net, _ in diagram.islands) == ["YC", "YC_N"]


@pytest.mark.parametrize("ratio", [1, 2, 3, 4])
def test_sfbuf_ties_keep_lu_b(rules, ratio):
    diagram = sfbuf_1.build(rules, sink_ratio=ratio)
    chains = sum(1 for strip in diagram.strips if "VSS" in (strip.items[0], strip.items[-1])
                 and any(str(end).startswith("Y") for end in (strip.items[0], strip.items[-1])))
    places = [0.0] + sorted((tie.box[0] + tie.box[2]) / 2 for tie in diagram.ties) + [diagram.width]
    gap = max(b - a for a, b in zip(places, places[1:]))
    print(f"sfbuf: ratio {ratio}, {chains} chains, {len(diagram.ties)} ties, widest gap {gap:.2f} um")
    assert chains == 2 * ratio
    assert gap <= 2 * (rules.LU_b - 1.0)
    assert len(diagram.ties) == (0 if ratio < 3 else 2)


def test_sfbuf_core_is_scl_buf_1s(rules):
    diagram = sfbuf_1.build(rules)
    default = buf_1.compact(rules, **buf_1.DEFAULTS)
    shift = (diagram.sites - default.sites) // 2 * tech.SITE_WIDTH
    core_strips = sorted((round(s.x - shift, 3), s.y, s.width) for s in diagram.strips
                         if any(isinstance(i, stick.Gate) and i.net in ("A", "A_N", "VBP") for i in s.items)
                         or s.items[-1] in ("TAIL", "TAIL2"))
    assert core_strips == sorted((s.x, s.y, s.width) for s in default.strips)


# scl_tie

def test_tie_compiles_with_its_ports(rules, layers):
    top, layout = compile_cell(rules, layers, "scl_tie")
    print(f"tie: labels {labels(layout, top, layers)}")
    assert labels(layout, top, layers) == sorted(tie.PORTS)


def test_tie_gates_sit_on_no_rail(rules):
    diagram = tie.build(rules)
    gates = {net for _, _, nets, _ in device_nets(diagram) for net in nets}
    print(f"tie: gate nets {sorted(gates)}")
    assert gates == {"VBN", "VBP", "HI", "TAIL"}
    assert ("nmos", "TAIL", ("HI",) * 4, "LO") in device_nets(diagram)
    assert ("nmos", "TAIL", ("TAIL",) * 4, "HI") in device_nets(diagram)
    assert sorted(net for net, _ in diagram.islands) == ["HI", "LO"]


def test_tie_takes_no_parameter(rules):
    with pytest.raises(stick.StickError, match="parameter: scl_tie has no parameter w_tail"):
        tie.build(rules, w_tail=0.5)


# Moving the core

def test_moved_shifts_renames_and_keeps_pins(rules):
    default = buf_1.compact(rules, **buf_1.DEFAULTS)
    parts = core.moved(default, 1.0, {"Y": "YC"}, keep_pins=("A",))
    print(f"moved: {len(parts['strips'])} strips, pins {[n for n, _ in parts['pins']]}")
    assert [n for n, _ in parts["pins"]] == ["A"]
    assert ("YC", (round(default.pins[0][1][0] + 1.0, 3),) + default.pins[0][1][1:2]) in \
        [(n, b[:2]) for n, b in parts["wires"]]
    assert all(round(a.x - b.x, 3) == 1.0 for a, b in zip(parts["strips"], default.strips))
    assert "Y" not in {i for s in parts["strips"] for i in s.items if isinstance(i, str)}


# Islands on inner nets

def test_inner_island_takes_the_sticks_net(rules, layers, tmp_path):
    path = tmp_path / "scl_sfbuf_1.gds"
    build.build_cell("scl_sfbuf_1").write(str(path))
    inner = islands.stick_islands("scl_sfbuf_1")
    found = islands.measure(path, "scl_sfbuf_1", inner=inner)
    print(f"islands: {[(i.net, i.bbox_um) for i in found]}")
    assert [i.net for i in found] == ["YC_N", "YC"]


def test_inner_island_without_a_matching_box_fails(tmp_path):
    path = tmp_path / "scl_sfbuf_1.gds"
    build.build_cell("scl_sfbuf_1").write(str(path))
    moved = tuple((net, (box[0] + 0.005,) + box[1:]) for net, box in islands.stick_islands("scl_sfbuf_1"))
    with pytest.raises(islands.IslandError, match="no island of the stick has its box"):
        islands.measure(path, "scl_sfbuf_1", inner=moved)


def test_inner_island_with_two_nets_fails(tmp_path):
    path = tmp_path / "scl_sfbuf_1.gds"
    build.build_cell("scl_sfbuf_1").write(str(path))
    twice = islands.stick_islands("scl_sfbuf_1")
    twice = twice + tuple(("OTHER", box) for _, box in twice[:1])
    with pytest.raises(islands.IslandError, match="which short"):
        islands.measure(path, "scl_sfbuf_1", inner=twice)


def test_unknown_cell_has_no_stick_islands():
    assert islands.stick_islands("nokit_cell") == ()
