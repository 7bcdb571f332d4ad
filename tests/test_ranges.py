# PCell ranges and the compile grid
import math

import klayout.db as db
import pytest

from scl import build, stick, tech
from scl.cells import CELLS, buf_1, tap

LOWEST = {key: low for key, (low, _, _) in buf_1.RANGES.items()}
HIGHEST = {key: high for key, (_, high, _) in buf_1.RANGES.items()}

# One interior value per parameter besides its default, chosen to fold or stack
INTERIOR = {
    "w_tail": 2.5, "l_tail": 2.0, "tail_segments": 2,
    "w_pair": 1.5, "l_pair": 2.0, "pair_segments": 2,
    "w_load": 2.0, "l_load": 4.0,
}

# Single changes that a review found refused before the ranges, and one pair of changes
REVIEW = [
    {"w_tail": 2.5}, {"l_tail": 8.0}, {"l_tail": 6.0, "w_pair": 1.5}, {"w_pair": 2.0},
    {"w_pair": 0.5, "l_pair": 0.5}, {"w_load": 2.0}, {"l_load": 4.0}, {"w_load": 0.5},
]


def grid():
    points = []
    for key in buf_1.DEFAULTS:
        for value in sorted({LOWEST[key], buf_1.DEFAULTS[key], INTERIOR[key], HIGHEST[key]}):
            points.append({key: value})
    points.append(dict(LOWEST))
    points.append(dict(HIGHEST))
    return points + REVIEW


def label(params):
    return ",".join(f"{key}={value}" for key, value in params.items())


def compile_cell(rules, layers, cell, **params):
    layout = build.make_layout()
    top = stick.Compiler(rules, layers).compile(CELLS[cell].build(rules, **params), layout)
    return top, layout


def region(layout, cell, layers, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layers[name])))


# The stated ranges

def test_lower_bounds_come_from_the_rules(rules):
    print("ranges: widths start at a contacted diffusion, lengths at Gat.a")
    for key, (low, _, rule) in buf_1.RANGES.items():
        if key.startswith("w_"):
            assert (low, rule) == (round(rules.Cnt_a + 2 * rules.Cnt_c, 3), "Cnt.c")
        elif key.startswith("l_"):
            assert (low, rule) == (rules.Gat_a, "Gat.a")
    assert set(buf_1.RANGES) == set(buf_1.DEFAULTS)
    assert all(low <= buf_1.DEFAULTS[key] <= high for key, (low, high, _) in buf_1.RANGES.items())


@pytest.mark.parametrize("key", sorted(buf_1.RANGES))
def test_just_past_each_limit_is_refused(rules, key):
    low, high, _ = buf_1.RANGES[key]
    step = 1 if isinstance(low, int) else rules.grid
    for value in (round(low - step, 3), round(high + step, 3)):
        print(f"ranges: {key} = {value} is refused")
        with pytest.raises(stick.StickError, match=rf"^range: {key} = .*{low:.2f}|^range: {key} = .* {low} to"):
            buf_1.build(rules, **{key: value})


@pytest.mark.parametrize("value", ["0.5", None, float("nan"), True, [0.5]])
def test_garbled_sizes_are_refused(rules, value):
    with pytest.raises(stick.StickError, match=r"^range: w_tail"):
        buf_1.build(rules, w_tail=value)


def test_fractional_segments_are_refused(rules):
    with pytest.raises(stick.StickError, match=r"^range: tail_segments"):
        buf_1.build(rules, tail_segments=2.0)


def test_off_grid_size_inside_the_range_names_the_grid(rules):
    with pytest.raises(stick.StickError, match=r"^grid: l_load = 1.4021"):
        buf_1.build(rules, l_load=1.4021)


def test_unknown_parameter_is_refused(rules):
    with pytest.raises(stick.StickError, match=r"^parameter: scl_buf_1 has no parameter w_foot"):
        buf_1.build(rules, w_foot=1.0)


def test_tap_range(rules, layers):
    print("ranges: scl_tap takes 2 to 16 sites")
    for sites in (2, 8, 16):
        compile_cell(rules, layers, "scl_tap", sites=sites)
    for sites in (1, 17):
        with pytest.raises(stick.StickError, match=r"^range: sites .* 2 to 16"):
            tap.build(rules, sites=sites)


# Folding

@pytest.mark.parametrize("width, limit, count, finger", [
    (1.0, buf_1.NMOS_FINGER, 1, 1.0), (1.005, buf_1.NMOS_FINGER, 2, 0.505),
    (0.8, buf_1.PMOS_FINGER, 1, 0.8), (0.805, buf_1.PMOS_FINGER, 2, 0.405),
    (4.0, buf_1.NMOS_FINGER, 4, 1.0), (4.0, buf_1.PMOS_FINGER, 5, 0.8),
])
def test_fingers_just_past_each_limit(width, limit, count, finger):
    assert buf_1.fingers(width, limit) == (count, finger)


def test_tail_plan_picks_the_narrower_arrangement_in_both_orders(rules):
    compiler = stick.Compiler(rules, {})
    print("ranges: two chains of two segments stack in one column, one chain folds into two rows")
    _, rows, stack, columns, _ = buf_1.tail_plan(compiler, rules, 2, 1.0, 2.0, 2, 2.78)
    assert (rows, stack, columns) == (1, 2, 1)
    _, rows, stack, columns, _ = buf_1.tail_plan(compiler, rules, 1, 0.5, 2.0, 2, 2.78)
    assert (rows, columns) == (2, 1)


def test_tail_plan_without_room_is_refused(rules):
    with pytest.raises(stick.StickError, match=r"^NW\.d"):
        buf_1.tail_plan(stick.Compiler(rules, {}), rules, 1, 1.0, 2.0, 2, 0.9)


# The grid, through the compiler's own checks

@pytest.mark.parametrize("params", grid(), ids=label)
def test_grid_point_compiles(rules, layers, params):
    cell, layout = compile_cell(rules, layers, "scl_buf_1", **params)
    box = region(layout, cell, layers, "prBoundary.boundary").bbox()
    plan = "spread" if buf_1.build(rules, **params).bars else "compact"
    print(f"grid: {label(params)} compiles {plan}, {box.width() / 1000} um wide")
    assert box.height() == round(tech.ROW_HEIGHT * 1000)
    assert box.width() % round(tech.SITE_WIDTH * 1000) == 0
    texts = {shape.text.string for shape in cell.shapes(layout.layer(*layers["Metal1.text"])).each()}
    assert texts == set(buf_1.PORTS)


@pytest.mark.parametrize("params", [{"w_tail": 4.0}, {"w_pair": 2.0}, {"w_load": 4.0}, dict(HIGHEST)], ids=label)
def test_folded_devices_keep_their_width(rules, layers, params):
    cell, layout = compile_cell(rules, layers, "scl_buf_1", **params)
    sizes = dict(buf_1.DEFAULTS, **params)
    active = region(layout, cell, layers, "Activ.drawing")
    wells = region(layout, cell, layers, "NWell.drawing")
    gates = region(layout, cell, layers, "GatPoly.drawing") & active
    nmos, pmos = gates - wells, gates & wells
    for kind, found, parts in (("nmos", nmos, ("tail", "pair", "pair")), ("pmos", pmos, ("load", "load"))):
        expected = 0
        for part in parts:
            limit = buf_1.PMOS_FINGER if part == "load" else buf_1.NMOS_FINGER
            count, finger = buf_1.fingers(sizes[f"w_{part}"], limit)
            segments = sizes.get(f"{part}_segments", 1)
            expected += count * segments * finger * sizes[f"l_{part}"]
        print(f"ranges: {label(params)} draws {found.area() / 1e6:.3f} um2 of {kind} gate, {expected:.3f} expected")
        assert math.isclose(found.area() / 1e6, expected, rel_tol=1e-6)


def test_every_p_plus_lies_within_lu_a_of_its_ntap(rules, layers):
    cell, layout = compile_cell(rules, layers, "scl_buf_1", **HIGHEST)
    active = region(layout, cell, layers, "Activ.drawing")
    wells = region(layout, cell, layers, "NWell.drawing")
    implant = region(layout, cell, layers, "pSD.drawing")
    plus = (active & wells & implant).merged()
    ntaps = (active & wells) - implant
    reach = round(rules.LU_a * 1000)
    print(f"ranges: {ntaps.count()} ntaps hold {plus.count()} P+ pieces within {rules.LU_a} um")
    assert ntaps.count() >= 6
    assert (plus - ntaps.sized(reach)).is_empty()


@pytest.mark.parametrize("params", [{"w_tail": 4.0}, dict(HIGHEST)], ids=label)
def test_every_n_plus_lies_within_lu_b_of_a_tie_between_taps(rules, layers, params):
    cell, layout = compile_cell(rules, layers, "scl_buf_1", **params)
    width = cell.bbox().width()
    active = region(layout, cell, layers, "Activ.drawing")
    wells = region(layout, cell, layers, "NWell.drawing")
    implant = region(layout, cell, layers, "pSD.drawing")
    ptaps = (active & implant) - wells

    # Stand a tap's ptap just outside each side, as a row puts them
    taps = db.Region([db.Box(-300, -150, 0, 150), db.Box(width, -150, width + 300, 150)])
    nplus = (active - wells) - implant
    reach = round(rules.LU_b * 1000)
    print(f"ranges: {label(params)} has {ptaps.count()} ties of its own")
    assert (nplus - (ptaps + taps).sized(reach)).is_empty()


def test_variants_compile(rules, layers):
    variants = build.load_variants()
    print(f"ranges: {len(variants)} variants")
    assert {"scl_buf_1_min", "scl_buf_1_max", "scl_buf_1_wtail4", "scl_buf_1_ltail8"} <= set(variants)
    assert variants["scl_buf_1_min"][1] == LOWEST
    assert variants["scl_buf_1_max"][1] == HIGHEST
    for name, (cell, params) in variants.items():
        layout = build.build_cell(cell, rules, layers, name=name, **params)
        assert layout.top_cell().name == name


def test_garbled_variant_table_fails(tmp_path):
    path = tmp_path / "variants.toml"
    path.write_text("[scl_buf_1_x]\ncell = ")
    with pytest.raises(tech.TechError, match="garbled"):
        build.load_variants(path)
    path.write_text('[scl_buf_1_x]\ncell = "nokit_cell"\n')
    with pytest.raises(tech.TechError, match="names no cell"):
        build.load_variants(path)
    with pytest.raises(tech.TechError, match="missing"):
        build.load_variants(tmp_path / "none.toml")


@pytest.mark.parametrize("sites", [2, 16])
def test_tap_variants_hold_no_device_and_label_their_rails(rules, layers, sites):
    cell, layout = compile_cell(rules, layers, "scl_tap", sites=sites)
    poly = region(layout, cell, layers, "GatPoly.drawing")
    wells = region(layout, cell, layers, "NWell.drawing")
    texts = {shape.text.string for shape in cell.shapes(layout.layer(*layers["Metal1.text"])).each()}
    print(f"ranges: scl_tap of {sites} sites has {poly.count()} gates and labels {sorted(texts)}")
    assert poly.is_empty() and wells.is_empty()
    assert texts == set(tap.PORTS)


def test_taps_of_any_width_put_contacts_on_the_same_grid(rules, layers):
    print("ranges: every tap centres its contacts on inner site boundaries, so taps agree across a shared rail")
    for sites in (2, 3, 16):
        cell, layout = compile_cell(rules, layers, "scl_tap", sites=sites)
        contacts = region(layout, cell, layers, "Cont.drawing")
        centres = sorted(box.bbox().center().x for box in contacts.each())
        assert centres == [k * round(tech.SITE_WIDTH * 1000) for k in range(1, sites)]


@pytest.mark.parametrize("l_tail", [4.0, 4.25, 4.5, 4.75, 5.0])
def test_a_substrate_tie_appears_just_past_two_lu_b(rules, layers, l_tail):
    diagram = buf_1.build(rules, w_tail=3.0, l_tail=l_tail)
    limit = 2 * (rules.LU_b - 1.0)
    print(f"ranges: w_tail 3.0, l_tail {l_tail} is {diagram.width} um wide with {len(diagram.ties)} ties")
    assert (len(diagram.ties) == 0) == (diagram.width <= limit)
    test_every_n_plus_lies_within_lu_b_of_a_tie_between_taps(rules, layers, {"w_tail": 3.0, "l_tail": l_tail})
