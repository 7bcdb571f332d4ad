# Row rails
from .. import tech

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


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def nearest_track(x):
    pitch = tech.SITE_WIDTH
    return snap(pitch / 2 + round((x - pitch / 2) / pitch) * pitch)
