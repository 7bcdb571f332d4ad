# Schematic sizing rules

import math

NMOS_FINGER_UM = 1.0
PMOS_FINGER_UM = 0.8
GRID_UM = 0.005

DEFAULTS = {
    "scl_buf_1": {
        "w_tail": 0.5, "l_tail": 5.335, "tail_segments": 3,
        "w_pair": 0.5, "l_pair": 0.5, "pair_segments": 4,
        "w_load": 0.7, "l_load": 1.4,
    },
    "scl_sfbuf_1": {"sink_ratio": 1, "w_follow": 0.5, "l_follow": 0.5},
    "scl_tap": {"sites": 2},
    "scl_rbias": {},
    "scl_tie": {},
}
COUNTS = {"tail_segments", "pair_segments", "sites", "sink_ratio"}

# Accepted ranges of the cells whose schematic checks them, as (lowest, highest); whole numbers for counts
RANGES = {
    "scl_sfbuf_1": {"sink_ratio": (1, 4), "w_follow": (0.30, 1.00), "l_follow": (0.13, 4.00)},
}


def fingers(width, limit):
    """(finger count, finger width in um) of a device folded at the finger limit"""
    if width <= 0:
        raise ValueError(f"width {width} um is not positive")
    count = math.ceil(width / limit - 1e-9)

    # Round each finger half up to the kit's grid, in whole grid steps
    steps = round(width / GRID_UM)
    finger = round((2 * steps + count) // (2 * count) * GRID_UM, 3)
    return count, finger


def sizes(cell, params):
    """The cell's sizes, defaults filled in; an unknown or ill-typed parameter is refused"""
    if cell not in DEFAULTS:
        raise ValueError(f"unknown cell {cell!r}; the schematics are {', '.join(DEFAULTS)}")
    known = DEFAULTS[cell]

    for key, value in params.items():
        if key not in known:
            raise ValueError(f"{cell} has no parameter {key!r}; it takes {', '.join(known)}")

        # Refuse booleans, which Python counts as integers
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{key} = {value!r} is not a number")
        if key in COUNTS and not isinstance(value, int):
            raise ValueError(f"{key} = {value!r} is not a whole number")
        if value <= 0:
            raise ValueError(f"{key} = {value!r} is not positive")

        # Refuse a value outside its range
        low, high = RANGES.get(cell, {}).get(key, (None, None))
        if low is not None and not low - 1e-9 <= value <= high + 1e-9:
            raise ValueError(f"{key} = {value!r} is outside its range, {low:g} to {high:g}")
    return {**known, **params}
