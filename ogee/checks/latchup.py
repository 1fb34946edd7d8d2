"""Latch-up check of the drawn cells."""

import math

from ogee import layers
from ogee.rules import EPS, GRID, RuleError, latchup_reach

# Coordinates are held in half grid steps, so that the midpoint of two grid values is a whole number.
HALF_STEPS = 2


def to_units(value):
    return round(value * HALF_STEPS / GRID)


def to_um(units):
    return round(units * GRID / HALF_STEPS, 4)


def rectangles(cell, layer):
    """Return the shapes of a cell on one layer as boxes in half grid steps."""
    boxes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) != layer:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if len(polygon.points) != 4 or abs(polygon.area() - (x1 - x0) * (y1 - y0)) > GRID * GRID:
            raise RuleError(f"{cell.name}: the latch-up check reads rectangles only, and a {layer} shape is not one")
        boxes.append(tuple(to_units(value) for value in (x0, y0, x1, y1)))
    return boxes


def overlap(a, b):
    box = (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))
    return box if box[0] < box[2] and box[1] < box[3] else None


def overlaps(boxes, others):
    return [box for a in boxes for b in others if (box := overlap(a, b))]


def covered(piece, contacts, reach):
    """Tell whether the contacts, grown by reach in square steps, cover a box."""
    grown = [(c[0] - reach, c[1] - reach, c[2] + reach, c[3] + reach) for c in contacts]
    grown = [box for box in grown if overlap(box, piece)]
    xs = sorted({piece[0], piece[2]} | {x for box in grown for x in (box[0], box[2]) if piece[0] < x < piece[2]})
    ys = sorted({piece[1], piece[3]} | {y for box in grown for y in (box[1], box[3]) if piece[1] < y < piece[3]})

    # test every elementary box against the grown contacts
    for x0, x1 in zip(xs, xs[1:]):
        for y0, y1 in zip(ys, ys[1:]):
            if not any(box[0] <= x0 and x1 <= box[2] and box[1] <= y0 and y1 <= box[3] for box in grown):
                return False
    return True


def distance(piece, contacts):
    """Return the least square growth of the contacts that covers a box, in half grid steps.

    The answer is a distance between an edge of the box and an edge of a contact, or half the distance between
    edges of two contacts, so those are the only values tried.
    """
    if not contacts:
        return math.inf
    trials = {0}
    for axis in (0, 1):
        edges = [piece[axis], piece[axis + 2]]
        ends = [value for c in contacts for value in (c[axis], c[axis + 2])]
        trials |= {abs(edge - end) for edge in edges for end in ends}
        trials |= {(abs(a - b) + rounding) // 2 for a in ends for b in ends for rounding in (0, 1)}
    trials = sorted(trials)

    # search for the least trial that covers the box
    low, high = 0, len(trials) - 1
    while low < high:
        middle = (low + high) // 2
        if covered(piece, contacts, trials[middle]):
            high = middle
        else:
            low = middle + 1
    return trials[low]


def distances(cell):
    """Return each p-diffusion box with its distance to the nearest n-tap contact of its nwell, in um."""
    wells = rectangles(cell, layers.NWELL)
    diffusion = rectangles(cell, layers.DIFF)
    contacts = overlaps(rectangles(cell, layers.LICON), rectangles(cell, layers.TAP))
    found = []
    for well in wells:
        inside = overlaps(contacts, [well])
        for piece in overlaps(diffusion, [well]):
            units = distance(piece, inside)
            found.append((tuple(to_um(value) for value in piece), units if units == math.inf else to_um(units)))
    return found


def greatest(cell):
    """Return the greatest distance from p-diffusion to its nearest n-tap contact, and that p-diffusion."""
    found = distances(cell)
    if not found:
        return 0.0, None
    piece, far = max(found, key=lambda item: item[1])
    return far, piece


def check(canvas):
    """Refuse a cell with p-diffusion out of LU.3 reach of every n-tap contact; return the greatest distance."""
    reach = latchup_reach()
    far, piece = greatest(canvas.cell)

    # refuse a cell with nothing to measure, so that a misread layer never passes
    if piece is None:
        raise RuleError(f"{canvas.name}: the latch-up check finds no p-diffusion in an nwell")
    if far == math.inf:
        raise RuleError(f"{canvas.name}: p-diffusion at x {piece[0]:.3f} to {piece[2]:.3f} um has no n-tap contact "
                        f"in its nwell (LU.3)")
    if far > reach + EPS:
        raise RuleError(f"{canvas.name}: p-diffusion at x {piece[0]:.3f} to {piece[2]:.3f} um lies {far:.3f} um "
                        f"from the nearest n-tap contact, past the {reach:.3f} um of LU.3")
    return far
