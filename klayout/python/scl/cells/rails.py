# Row rails
from .. import tech
from ..stick import StickError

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
