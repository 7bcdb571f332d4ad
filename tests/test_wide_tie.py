# Substrate ties of wide row cells
import math

import klayout.db as db
import pytest

from scl import build, latchup, stick, tech
from scl.cells import CELLS, buf_1, tap

# Compact sizings either side of the space between two tap columns, and the review's placement
WIDEST_UNTIED = {"l_pair": 7.47}
NARROWEST_TIED = {"l_pair": 7.475}
REVIEW = {"l_pair": 8.0}
REVIEW_DISTANCE = 20.645


def label(params):
    return ",".join(f"{key}={value}" for key, value in params.items()) or "default"


def row(rules, layers, diagram):
    """The compiled diagram abutted between two scl_tap, with its layout"""
    layout = build.make_layout()
    compiler = stick.Compiler(rules, layers)
    cell = compiler.compile(diagram, layout)
    return latchup.between_taps(layout, cell, compiler.compile(tap.build(rules), layout)), layout


def plan(diagram):
    return "spread" if diagram.bars else "compact"


# The tap columns

def test_tap_pitch_is_the_widest_that_lu_b_allows_on_the_site_grid(rules):
    tap_width = tech.TAP_SITES * tech.SITE_WIDTH
    widest = math.floor((2 * rules.LU_b - tap_width) / tech.SITE_WIDTH + 1e-9)
    print(f"wide tie: taps of {tech.TAP_SITES} sites at most {widest} sites apart, {tech.TAP_GAP} free between")
    assert tech.TAP_PITCH == widest
    assert tech.TAP_GAP == tech.TAP_PITCH - tech.TAP_SITES
    assert tap.DEFAULTS["sites"] == tech.TAP_SITES


@pytest.mark.parametrize("sites, starts", [
    (21, []), (tech.TAP_GAP, []), (tech.TAP_GAP + 1, [39]), (84, [41]), (89, [44]),
    (2 * tech.TAP_GAP + tech.TAP_SITES, [79]), (2 * tech.TAP_GAP + tech.TAP_SITES + 1, [53, 107]),
])
def test_tie_sites_split_the_cell_into_parts_no_wider_than_the_gap(sites, starts):
    found = buf_1.tie_sites(sites)
    print(f"wide tie: {sites} sites take ties at sites {found}")
    assert found == starts
    edges = [0] + [edge for start in found for edge in (start, start + tech.TAP_SITES)] + [sites]
    parts = [edges[k + 1] - edges[k] for k in range(0, len(edges), 2)]
    assert max(parts) <= tech.TAP_GAP and max(parts) - min(parts) <= 1


# The compact floorplan either side of the limit

def test_compact_cell_at_the_gap_carries_no_tie(rules):
    diagram = buf_1.build(rules, **WIDEST_UNTIED)
    print(f"wide tie: {label(WIDEST_UNTIED)} is {plan(diagram)}, {diagram.sites} sites, {len(diagram.ties)} ties")
    assert plan(diagram) == "compact"
    assert diagram.sites == tech.TAP_GAP
    assert diagram.ties == []


def test_compact_cell_just_past_the_gap_carries_a_tie(rules, layers):
    diagram = buf_1.build(rules, **NARROWEST_TIED)
    print(f"wide tie: {label(NARROWEST_TIED)} is {plan(diagram)}, {diagram.sites} sites, {len(diagram.ties)} ties")
    assert plan(diagram) == "compact"
    assert diagram.sites == tech.TAP_GAP + 1
    assert len(diagram.ties) == 1
    top, layout = row(rules, layers, diagram)
    assert latchup.check_lu_b(layout, top, layers, rules) <= rules.LU_b


def test_default_cells_carry_no_tie(rules):
    for name in ("scl_buf_1", "scl_sfbuf_1"):
        diagram = CELLS[name].build(rules)
        print(f"wide tie: {name} is {diagram.sites} sites with {len(diagram.ties)} ties")
        assert diagram.sites <= tech.TAP_GAP and diagram.ties == []


# The review's placement

def test_review_case_carries_a_tie_on_the_vss_rail_and_meets_lu_b(rules, layers):
    diagram = buf_1.build(rules, **REVIEW)
    assert plan(diagram) == "compact" and diagram.sites == 84
    assert len(diagram.ties) == 1
    tie = diagram.ties[0]
    x0, y0, x1, y1 = tie.box
    print(f"wide tie: {label(REVIEW)} ties VSS from x={x0} to {x1} um, y={y0} to {y1} um")
    assert (tie.kind, tie.net) == ("ptap", "VSS")
    assert y0 < 0 < y1
    assert x0 > 41 * tech.SITE_WIDTH and x1 < 43 * tech.SITE_WIDTH
    top, layout = row(rules, layers, diagram)
    distance = latchup.check_lu_b(layout, top, layers, rules)
    print(f"wide tie: {label(REVIEW)} between taps reaches {distance:.3f} um from a tie")
    assert distance <= rules.LU_b


def test_review_case_without_its_tie_fails(rules, layers):
    diagram = buf_1.build(rules, **REVIEW)
    diagram.ties = []
    top, layout = row(rules, layers, diagram)
    distance, bound, point = latchup.farthest_n_plus(layout, top, layers)
    print(f"wide tie: {label(REVIEW)} without its tie reaches {distance:.4f} um at {point}")
    assert distance == pytest.approx(REVIEW_DISTANCE, abs=1e-3)
    with pytest.raises(latchup.LatchupError, match=r"^LU\.b: N\+ diffusion"):
        latchup.check_lu_b(layout, top, layers, rules)


# Every point between two taps, over the range

LOWEST = {key: low for key, (low, _, _) in buf_1.RANGES.items()}
HIGHEST = {key: high for key, (_, high, _) in buf_1.RANGES.items()}
SIZINGS = (
    [("scl_buf_1", {key: value}) for key in buf_1.DEFAULTS
     for value in sorted({buf_1.RANGES[key][0], buf_1.RANGES[key][1]})]
    + [("scl_buf_1", LOWEST), ("scl_buf_1", HIGHEST), ("scl_buf_1", {"l_tail": 8.0, "l_pair": 8.0}),
       ("scl_buf_1", {"w_tail": 3.0, "l_tail": 4.75}), ("scl_buf_1", WIDEST_UNTIED), ("scl_buf_1", NARROWEST_TIED)]
    + [("scl_sfbuf_1", {"sink_ratio": ratio}) for ratio in range(1, 5)]
    + [("scl_sfbuf_1", {"sink_ratio": 4, "w_follow": 1.0, "l_follow": 4.0})]
)


@pytest.mark.parametrize("name, params", SIZINGS, ids=lambda v: label(v) if isinstance(v, dict) else v)
def test_every_n_plus_point_between_taps_meets_lu_b(rules, layers, name, params):
    diagram = CELLS[name].build(rules, **params)
    top, layout = row(rules, layers, diagram)
    distance = latchup.check_lu_b(layout, top, layers, rules)
    print(f"wide tie: {name} {label(params)}, {diagram.sites} sites, {len(diagram.ties)} ties, "
          f"{distance:.3f} um at most")
    assert (diagram.sites > tech.TAP_GAP) == bool(diagram.ties)


def test_variants_meet_lu_b_between_taps(rules, layers):
    for name, (cell, params) in build.load_variants().items():
        if cell == "scl_tap":
            continue
        diagram = CELLS[cell].build(rules, name=name, **params)
        top, layout = row(rules, layers, diagram)
        distance = latchup.check_lu_b(layout, top, layers, rules)
        print(f"wide tie: {name}, {diagram.sites} sites, {distance:.3f} um at most")
        assert (diagram.sites > tech.TAP_GAP) == bool(diagram.ties)


# The measurement itself, on boxes in database units

def test_farthest_point_of_one_box_from_one_tie():
    distance, bound, point = latchup.farthest([(1000, 0, 20000, 1000)], [(-1000, 0, 0, 1000)])
    print(f"wide tie: one box reaches {distance} at {point}")
    assert distance == bound == pytest.approx(math.hypot(20000, 0))
    assert point[0] == 20000


def test_farthest_point_between_two_ties_lies_on_their_bisector():
    distance, bound, point = latchup.farthest([(500, 0, 39500, 3000)], [(-1000, 0, 0, 1000), (40000, 0, 41000, 1000)])
    print(f"wide tie: between two ties {distance:.2f} to {bound:.2f} at {point}")
    assert distance <= math.hypot(20000, 2000) <= bound
    assert bound - distance <= 1.0
    assert point[0] == pytest.approx(20000, abs=2) and point[1] == 3000


@pytest.mark.parametrize("order", [1, -1])
def test_the_farther_box_and_the_nearer_tie_win_in_either_order(order):
    sources = [(0, 0, 1000, 1000), (0, 0, 5000, 1000)][::order]
    targets = [(-3000, 0, -2000, 1000), (-1000, 0, 0, 1000)][::order]
    distance, bound, point = latchup.farthest(sources, targets)
    print(f"wide tie: boxes and ties in order {order} reach {distance} at {point}")
    assert distance == bound == 5000 and point[0] == 5000


def layout_with(rules, layers, active=(), implant=(), wells=()):
    layout = build.make_layout()
    cell = layout.create_cell("nokit_probe")
    for name, boxes in (("Activ.drawing", active), ("pSD.drawing", implant), ("NWell.drawing", wells)):
        for box in boxes:
            cell.shapes(layout.layer(*tech.layer(layers, name))).insert(db.Box(*box))
    return layout, cell


@pytest.mark.parametrize("reach, passes", [(20000, True), (20001, False)])
def test_a_point_just_past_lu_b_fails(rules, layers, reach, passes):
    tie = (-1000, 0, 0, 1000)
    layout, cell = layout_with(rules, layers, active=[tie, (500, 0, reach, 1000)], implant=[tie])
    print(f"wide tie: N+ reaching {reach / 1000} um from a tie {'passes' if passes else 'fails'}")
    if passes:
        assert latchup.check_lu_b(layout, cell, layers, rules) == pytest.approx(rules.LU_b)
    else:
        with pytest.raises(latchup.LatchupError, match=r"^LU\.b: .* 20\.001 um"):
            latchup.check_lu_b(layout, cell, layers, rules)


def test_n_plus_in_a_well_and_p_plus_in_a_well_are_neither_source_nor_tie(rules, layers):
    well = (30000, 0, 40000, 2000)
    tie = (-1000, 0, 0, 1000)
    layout, cell = layout_with(rules, layers, active=[tie, (500, 0, 10000, 1000), (31000, 500, 32000, 1500),
                                                      (35000, 500, 36000, 1500)],
                               implant=[tie, (34800, 300, 36200, 1700)], wells=[well])
    distance, _, _ = latchup.farthest_n_plus(layout, cell, layers)
    print(f"wide tie: beside an ntap and a well's P+, N+ reaches {distance} um")
    assert distance == pytest.approx(10.0)


def test_no_n_plus_fails(rules, layers):
    tie = (-1000, 0, 0, 1000)
    layout, cell = layout_with(rules, layers, active=[tie], implant=[tie])
    print("wide tie: a tie with no N+ is refused")
    with pytest.raises(latchup.LatchupError, match="no N\\+ diffusion"):
        latchup.check_lu_b(layout, cell, layers, rules)


def test_no_tie_fails(rules, layers):
    layout, cell = layout_with(rules, layers, active=[(0, 0, 1000, 1000)])
    print("wide tie: N+ with no tie is refused")
    with pytest.raises(latchup.LatchupError, match="no pSD substrate tie"):
        latchup.check_lu_b(layout, cell, layers, rules)


def test_empty_inputs_fail():
    print("wide tie: empty box lists are refused")
    with pytest.raises(latchup.LatchupError, match="no source"):
        latchup.farthest([], [(0, 0, 1, 1)])
    with pytest.raises(latchup.LatchupError, match="no target"):
        latchup.farthest([(0, 0, 1, 1)], [])


def test_a_shape_off_the_manhattan_grid_fails(rules, layers):
    tie = (-1000, 0, 0, 1000)
    layout, cell = layout_with(rules, layers, active=[tie], implant=[tie])
    slanted = db.Polygon([db.Point(500, 0), db.Point(5000, 0), db.Point(4000, 1000), db.Point(500, 1000)])
    cell.shapes(layout.layer(*tech.layer(layers, "Activ.drawing"))).insert(slanted)
    print("wide tie: a slanted N+ edge is refused")
    with pytest.raises(latchup.LatchupError, match="not Manhattan"):
        latchup.farthest_n_plus(layout, cell, layers)


def test_a_missing_layer_fails(rules, layers):
    layout, cell = layout_with(rules, layers, active=[(0, 0, 1000, 1000)])
    partial = {name: value for name, value in layers.items() if name != "pSD.drawing"}
    print("wide tie: a layer map without pSD is refused")
    with pytest.raises(tech.TechError, match="pSD.drawing"):
        latchup.farthest_n_plus(layout, cell, partial)
