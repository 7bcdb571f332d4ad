# Row rails
from .. import tech
from ..stick import StickError, Tie

SUPPLY_WIDTH = 0.62
BIAS_WIDTH = 0.20
BIAS_OFFSET = 0.63
ISLAND_MARGIN = 0.10


def add_rails(stick):
    height = tech.ROW_HEIGHT
    stick.rail("VSS", 0.0, SUPPLY_WIDTH)
    stick.rail("VDD", height, SUPPLY_WIDTH)
    stick.rail("VBN", BIAS_OFFSET, BIAS_WIDTH)
    stick.rail("VBP", height - BIAS_OFFSET, BIAS_WIDTH)


def sized(cell, defaults, ranges, params, grid):
    """The cell's sizes, its defaults filled in, an unknown parameter or a size out of range refused"""
    unknown = sorted(set(params) - set(defaults))
    if unknown:
        raise StickError(f"parameter: {cell} has no parameter {', '.join(unknown)}")
    sizes = {**defaults, **params}
    check_ranges(ranges, sizes, grid)
    return sizes


def check_ranges(ranges, sizes, grid):
    """Refuse a size outside its stated range or off the grid"""
    for key, (low, high, rule) in ranges.items():
        value = sizes[key]
        if isinstance(low, int):
            if not isinstance(value, int) or isinstance(value, bool) or not low <= value <= high:
                raise StickError(f"range: {key} = {value!r} is outside its range, the whole numbers {low} to {high}"
                                 + (f" ({rule} sets the lower bound)" if rule else ""))
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not low - 1e-9 <= value <= high + 1e-9:
            raise StickError(f"range: {key} = {value!r} is outside its range, {low:.2f} to {high:.2f} um"
                             + (f" ({rule} sets the lower bound)" if rule else ""))
        if abs(round(value / grid) * grid - value) > 1e-6:
            raise StickError(f"grid: {key} = {value} um is off the {grid} um grid")


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def tie_size(compiler, r):
    """Length and height of a substrate tie of two contacts whose pSD keeps pSD.k"""
    length = snap(2 * r.Cnt_a + r.Cnt_b + 2 * r.Cnt_c)
    height = compiler.snap_up(max(r.Cnt_a + 2 * r.Cnt_c, (r.pSD_k + 1e-3) / (length + 2 * r.pSD_c1) - 2 * r.pSD_c1))
    return length, height


def nearest_track(x):
    pitch = tech.SITE_WIDTH
    return snap(pitch / 2 + round((x - pitch / 2) / pitch) * pitch)


def rail_tie(rules, x, sites):
    """The ptap of a tap of this many sites whose left edge stands at x, centred on the VSS rail"""
    width = round(sites * tech.SITE_WIDTH, 3)

    # Keep pSD half a pSD space from each side, centred on the VSS rail
    x0 = snap(rules.pSD_b / 2 + rules.pSD_c1)
    implant_width = width - 2 * (x0 - rules.pSD_c1)
    half = max((rules.Cnt_a + 2 * rules.Cnt_c) / 2, rules.pSD_k / implant_width / 2 - rules.pSD_c1)
    half = snap(half + 0.0049)

    # Centre one contact on each inner site boundary, so that taps of any width agree across a shared rail
    return Tie("ptap", (snap(x + x0), -half, snap(x + width - x0), half), "VSS", contacts=sites - 1,
               pitch=tech.SITE_WIDTH)
