# Pointwise latch-up distance
import heapq
import math

import klayout.db as db

from . import tech


class LatchupError(Exception):
    """A layout that the measurement cannot judge: no N+ diffusion, no tie, or a shape off the Manhattan grid."""


def boxes(region, what):
    """The merged region as boxes, in database units"""
    found = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            if db.Polygon(piece).area() != box.area():
                raise LatchupError(f"{what} has a shape that is not Manhattan near {box}")
            found.append((box.left, box.bottom, box.right, box.top))
    return found


def distance_squared(x, y, box):
    x0, y0, x1, y1 = box
    dx = max(x0 - x, 0, x - x1)
    dy = max(y0 - y, 0, y - y1)
    return dx * dx + dy * dy


def farthest(sources, targets, tolerance=1.0):
    """Greatest distance from any point of the source boxes to the nearest target box

    Returns a point's own distance, an upper bound that exceeds it by at most tolerance, and that point.
    Each box's bound is exact while one target is nearest over the whole box, because the distance to a
    box is convex; boxes that straddle two targets are quartered until the bounds meet."""
    if not sources:
        raise LatchupError("no source shape to measure from")
    if not targets:
        raise LatchupError("no target shape to measure to")

    def corners(box):
        x0, y0, x1, y1 = box
        return ((x0, y0), (x0, y1), (x1, y0), (x1, y1))

    def bounds(box):
        points = corners(box)
        low = max(min(distance_squared(x, y, t) for t in targets) for x, y in points)
        high = min(max(distance_squared(x, y, t) for x, y in points) for t in targets)
        point = max(points, key=lambda p: min(distance_squared(p[0], p[1], t) for t in targets))
        return low, high, point

    # Search the boxes with the highest bound first
    best, best_point = -1.0, None
    queue = []
    for box in sources:
        low, high, point = bounds(box)
        if low > best:
            best, best_point = low, point
        heapq.heappush(queue, (-high, box))
    ceiling = best
    while queue:
        high = -queue[0][0]
        if math.sqrt(high) <= math.sqrt(best) + tolerance:
            ceiling = max(ceiling, high)
            break
        _, box = heapq.heappop(queue)
        x0, y0, x1, y1 = box
        if max(x1 - x0, y1 - y0) <= tolerance / 4:
            ceiling = max(ceiling, high)
            continue
        xm, ym = (x0 + x1) / 2, (y0 + y1) / 2
        for part in ((x0, y0, xm, ym), (xm, y0, x1, ym), (x0, ym, xm, y1), (xm, ym, x1, y1)):
            if part[0] == part[2] and part[1] == part[3]:
                continue
            low, part_high, point = bounds(part)
            if low > best:
                best, best_point = low, point
            if part_high > best:
                heapq.heappush(queue, (-part_high, part))
    ceiling = max(ceiling, best)
    return math.sqrt(best), math.sqrt(ceiling), best_point


def regions(layout, cell, layers):
    """N+ diffusion in the substrate and pSD substrate ties, read as the kit's deck reads them"""

    def shapes(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(layers, name))))

    active = shapes("Activ.drawing")
    implant = shapes("pSD.drawing")
    wells = shapes("NWell.drawing")
    return (active - implant) - wells, (active & implant) - wells


def between_taps(layout, cell, tap):
    """A row of the cell with a tap abutted on either side, as a new top cell"""
    row = layout.create_cell(f"{cell.name}_between_taps")
    tap_width = tap.bbox().width()
    width = cell.bbox().width()
    row.insert(db.CellInstArray(tap.cell_index(), db.Trans(-tap_width, 0)))
    row.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, 0)))
    row.insert(db.CellInstArray(tap.cell_index(), db.Trans(width, 0)))
    return row


def farthest_n_plus(layout, cell, layers):
    """Greatest distance in um from N+ diffusion to a pSD tie, its upper bound, and the point where it stands"""
    n_plus, ties = regions(layout, cell, layers)
    if n_plus.is_empty():
        raise LatchupError(f"{cell.name} has no N+ diffusion in the substrate")
    if ties.is_empty():
        raise LatchupError(f"{cell.name} has no pSD substrate tie")
    distance, bound, (x, y) = farthest(boxes(n_plus, "N+ diffusion"), boxes(ties, "a pSD tie"))
    dbu = layout.dbu
    return distance * dbu, bound * dbu, (x * dbu, y * dbu)


def check_lu_b(layout, cell, layers, rules):
    """The greatest distance in um from N+ diffusion to a pSD tie, refused where it may exceed LU.b"""
    distance, bound, (x, y) = farthest_n_plus(layout, cell, layers)
    if bound > rules.LU_b + 1e-9:
        raise LatchupError(f"LU.b: N+ diffusion of {cell.name} at ({x:.3f}, {y:.3f}) stands {distance:.3f} um "
                           f"from the nearest pSD tie, over {rules.LU_b} um")
    return distance
