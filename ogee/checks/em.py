"""Electromigration check of the switch cells."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from ogee import circuits, layers
from ogee.checks import verdict
from ogee.rules import EM

NAME = "electromigration"
PREFIX = circuits.PREFIX

# A capacity this close to the current still passes, so that float sums do not refuse an exact fit.
TOLERANCE = 1e-9

# Coordinates this close are one, far under the 5 nm grid
NEAR = 1e-4

MCON_MA = EM["mcon_ma"]
VIA_MA = EM["via_ma"]
MET1_MA_PER_UM = EM["met1_ma_per_um"]
MET2_MA_PER_UM = EM["met2_ma_per_um"]


class LayoutError(ValueError):
    """A layout that the check cannot read."""


@dataclass(frozen=True)
class Column:
    """One contact column of a switch's diffusion, with the share of the cell's current it carries."""
    net: str
    x: float
    share: float
    mcons: int
    vias: int
    width: float


@dataclass(frozen=True)
class Limit:
    """One path of the current, with its capacity and the share of the cell's current through it."""
    net: str
    x: float | None
    path: str
    share: float
    amount: float
    unit: float

    @property
    def capacity(self):
        return self.amount * self.unit

    @property
    def cell_limit(self):
        """Return the cell current that fills this path."""
        return self.capacity / self.share

    @property
    def where(self):
        if self.x is None:
            return f"{self.net} {self.path}"
        return f"{self.net} column at x = {self.x:.3f} um, {self.path}"

    def use(self, current):
        """Return the part of the capacity that a cell current takes."""
        load = self.share * current
        return load / self.capacity if self.capacity > 0 else float("inf")

    def fails(self, current):
        return self.share * current > self.capacity + TOLERANCE

    @property
    def amount_text(self):
        if self.path.endswith(("strap", "track", "rail")):
            return f"{self.amount:.3f} um"
        return f"{self.amount:.0f}"

    def message(self, current):
        unit = "mA/um" if self.amount_text.endswith("um") else "mA"
        return (f"{self.where}: {self.share * current:.4f} mA over {self.capacity:.4f} mA "
                f"({self.amount_text} x {self.unit} {unit})")


@dataclass(frozen=True)
class Switch:
    """The columns and supply widths of one switch cell, as read from its GDS."""
    path: Path
    name: str
    columns: tuple
    track_width: float
    rail_width: float


def read_top(path):
    """Read a GDS file and return its one top cell, flattened."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no GDS file")
    try:
        library = gdstk.read_gds(str(path))
    except OSError as error:
        raise LayoutError(f"{path}: not a readable GDS file ({error})") from None
    tops = library.top_level()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise LayoutError(f"{path}: {len(tops)} top cells ({names}), not one")
    return tops[0].flatten()


def shapes(cell, pair):
    """Return the polygons of one layer, paths among them."""
    polygons = cell.polygons + [polygon for path in cell.paths for polygon in path.to_polygons()]
    return [polygon for polygon in polygons if (polygon.layer, polygon.datatype) == pair]


def merged(cell, pair):
    """Return the shapes of one layer with touching ones joined."""
    return gdstk.boolean(shapes(cell, pair), [], "or")


def boxes(cell, pair):
    """Return the bounding boxes of the shapes of one layer, as (x0, y0, x1, y1)."""
    found = []
    for polygon in shapes(cell, pair):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((x0, y0, x1, y1))
    return found


def middle(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def holding(polygons, point):
    """Return the index of the polygon that holds a point, or None."""
    for index, polygon in enumerate(polygons):
        if polygon.contain(point):
            return index
    return None


def crossings(polygon, axis, level):
    """Return the spans where a line at level crosses a polygon, spans that touch joined.

    axis 1 cuts along y = level and gives x spans, axis 0 cuts along x = level and gives y spans.
    """
    other = 1 - axis
    points = polygon.points
    cuts = []
    for index, start in enumerate(points):
        end = points[index - 1]
        if (start[axis] < level) != (end[axis] < level):
            part = (level - start[axis]) / (end[axis] - start[axis])
            cuts.append(start[other] + part * (end[other] - start[other]))
    cuts.sort()

    # join spans split by the keyhole edges of a shape with holes
    spans = []
    for low, high in zip(cuts[0::2], cuts[1::2]):
        if spans and low - spans[-1][1] < NEAR:
            spans[-1] = (spans[-1][0], high)
        else:
            spans.append((low, high))
    return spans


def levels(polygon, axis, low, high):
    """Return one level between each pair of neighbouring vertex coordinates within [low, high]."""
    values = sorted({low, high} | {float(value) for value in polygon.points[:, axis] if low < value < high})
    found = [(first + second) / 2 for first, second in zip(values, values[1:]) if second - first > NEAR]
    return found or [(low + high) / 2]


def narrowest_across(polygon):
    """Return the narrowest vertical slice of a polygon along its length, and its spans there."""
    (x0, _), (x1, _) = polygon.bounding_box()
    slices = []
    for x in levels(polygon, 0, x0, x1):
        spans = crossings(polygon, 0, x)
        slices.append((sum(high - low for low, high in spans), spans))
    return min(slices, key=lambda item: item[0])


def strap_width(strap, x, low, high):
    """Return the narrowest horizontal slice of a strap that holds x, between low and high."""
    widths = []
    for y in levels(strap, 1, low, high):
        span = next(((left, right) for left, right in crossings(strap, 1, y) if left - NEAR <= x <= right + NEAR),
                    None)
        widths.append(span[1] - span[0] if span else 0.0)
    return min(widths)


def labelled(cell, path, net, drawn):
    """Return the one merged shape of a drawn layer under a net's labels, and its index."""
    texts = layers.PIN_LAYERS[drawn]
    layer_name = layers.LEF_NAMES[drawn]
    origins = [label.origin for label in cell.labels
               if (label.layer, label.texttype) in texts and label.text == net]
    if not origins:
        numbers = " or ".join(f"{layer}/{datatype}" for layer, datatype in texts)
        raise LayoutError(f"{path}: no {net} label on {layer_name} ({numbers})")
    polygons = merged(cell, drawn)
    found = {holding(polygons, origin) for origin in origins}
    if None in found:
        raise LayoutError(f"{path}: a {net} label lies on no {layer_name} shape, so the cell has no {net} "
                          f"{'track' if net == 'KAPWR' else 'rail'}")
    if len(found) > 1:
        raise LayoutError(f"{path}: {net} labels lie on {len(found)} separate {layer_name} shapes")
    index = found.pop()
    return polygons[index], index


def contact_columns(cell, path):
    """Group the licons on p-diffusion into columns; return the diffusion and the columns as dicts, by x."""
    diffusion = gdstk.boolean(merged(cell, layers.DIFF), merged(cell, layers.NWELL), "and")
    groups = {}
    for box in boxes(cell, layers.LICON):
        x, y = middle(box)
        where = holding(diffusion, (x, y))
        if where is not None:
            groups.setdefault((where, round(x / NEAR)), []).append(box)
    if not groups:
        raise LayoutError(f"{path}: no contact column on p-diffusion")

    columns = []
    for (where, _), found in sorted(groups.items(), key=lambda item: (item[0][1], item[0][0])):
        left = min(box[0] for box in found)
        right = max(box[2] for box in found)
        (_, bottom), (_, top) = diffusion[where].bounding_box()
        columns.append({"diffusion": where, "x": (left + right) / 2, "left": left, "right": right,
                        "low": min(box[1] for box in found), "high": max(box[3] for box in found),
                        "diffusion_y": (bottom, top), "share": 0.0})
    return diffusion, columns


def chains(cell, diffusion, columns):
    """Return the series chains of gates, as (left column, right column) mapped to their sum of L/W."""
    found = {}
    for gate in gdstk.boolean(merged(cell, layers.POLY), diffusion, "and"):
        (x0, y0), (x1, y1) = gate.bounding_box()
        length = x1 - x0
        width = gate.area() / length
        centre = (x0 + x1) / 2
        where = holding(diffusion, (centre, (y0 + y1) / 2))

        # find the nearest column on either side on the same diffusion
        same = [index for index, column in enumerate(columns) if column["diffusion"] == where]
        lefts = [index for index in same if columns[index]["x"] < centre]
        rights = [index for index in same if columns[index]["x"] > centre]
        if not lefts or not rights:
            continue
        key = (max(lefts, key=lambda index: columns[index]["x"]), min(rights, key=lambda index: columns[index]["x"]))
        found[key] = found.get(key, 0.0) + length / width
    return found


def jumpers(columns, li1, mcons):
    """Return the indices of columns joined by li1 alone to a column on another diffusion strip.

    Such a column is the inner node of a folded series stack. A column whose li1 holds an mcon, or reaches no
    other strip, is never one, so a supply column that lost its cuts is still checked.
    """
    shapes = {}
    for index, column in enumerate(columns):
        where = holding(li1, (column["x"], (column["low"] + column["high"]) / 2))
        if where is not None:
            shapes.setdefault(where, []).append(index)
    found = set()
    for where, indices in shapes.items():
        strips = {columns[index]["diffusion"] for index in indices}
        if len(strips) > 1 and not any(li1[where].contain(middle(box)) for box in mcons):
            found.update(indices)
    return found


def read_switch(path):
    """Read one switch cell's GDS and return its columns with their nets, cuts, straps and shares."""
    path = Path(path)
    cell = read_top(path)

    # find the supply nets
    track, _ = labelled(cell, path, "KAPWR", layers.MET2)
    rail, rail_index = labelled(cell, path, "VPWR", layers.MET1)
    met1 = merged(cell, layers.MET1)
    li1 = merged(cell, layers.LI1)

    # measure the track and the rail at their narrowest
    track_width, _ = narrowest_across(track)
    rail_width, rail_spans = narrowest_across(rail)
    track_width, rail_width = float(track_width), float(rail_width)
    rail_bottom = rail_spans[-1][0]

    # collect cut centres with their boxes
    mcons = boxes(cell, layers.MCON)
    vias = [box for box in boxes(cell, layers.VIA) if track.contain(middle(box))]

    diffusion, columns = contact_columns(cell, path)
    inner = jumpers(columns, li1, mcons)
    for index, column in enumerate(columns):
        x = column["x"]
        point = (x, (column["low"] + column["high"]) / 2)
        where = f"{path}: column at x = {x:.3f} um"

        # leave out the inner nodes of a folded stack, which carry no supply current
        if index in inner:
            column.update(net=None, mcons=[], vias=[], width=0.0)
            continue

        # find the strap over the column and its net
        strap_index = holding(met1, point)
        if strap_index is None:
            raise LayoutError(f"{where} lies on no met1 strap")
        strap = met1[strap_index]
        landing = [box for box in vias if strap.contain(middle(box))]
        on_vpwr = strap_index == rail_index
        if landing and on_vpwr:
            raise LayoutError(f"{where}: its met1 strap joins KAPWR to VPWR")
        if not landing and not on_vpwr:
            raise LayoutError(f"{where}: its met1 strap holds no via on the KAPWR track and does not reach "
                              f"the VPWR rail, so it is on neither net")
        column["net"] = "VPWR" if on_vpwr else "KAPWR"

        # count the mcons and vias within the column's x
        # An mcon counts only over the diffusion, because a drain's li1 joins the rail's li1 and the rail's own
        # mcons at the top edge would otherwise be taken for the drain's.
        strip_index = holding(li1, point)
        bottom, top = column["diffusion_y"]
        inside = [box for box in mcons
                  if column["left"] - NEAR <= middle(box)[0] <= column["right"] + NEAR
                  and bottom <= middle(box)[1] <= top]
        column["mcons"] = [box for box in inside if strip_index is not None
                           and li1[strip_index].contain(middle(box)) and strap.contain(middle(box))]
        column["vias"] = [box for box in landing if column["left"] - NEAR <= middle(box)[0] <= column["right"] + NEAR]

        # measure the strap over all its cuts, and on VPWR up to the rail
        cuts = column["mcons"] + (column["vias"] or landing)
        low = min((box[1] for box in cuts), default=column["low"])
        high = rail_bottom if on_vpwr else max(box[3] for box in cuts)
        column["width"] = float(strap_width(strap, x, min(low, high), max(low, high)))

    # split the current over the chains that join KAPWR to VPWR, by conductance
    conducting = {key: 1 / resistance for key, resistance in chains(cell, diffusion, columns).items()
                  if {columns[key[0]]["net"], columns[key[1]]["net"]} == {"KAPWR", "VPWR"}}
    if not conducting:
        raise LayoutError(f"{path}: no gate between a KAPWR column and a VPWR column")
    total = sum(conducting.values())
    for (left, right), conductance in conducting.items():
        columns[left]["share"] += conductance / total
        columns[right]["share"] += conductance / total

    found = tuple(Column(column["net"], column["x"], column["share"], len(column["mcons"]),
                         len(column["vias"]), column["width"]) for column in columns)
    return Switch(path, cell.name, found, track_width, rail_width)


def limits(switch):
    """Return every path of the cell's current with its capacity."""
    found = []

    # each column's cuts and strap
    for column in switch.columns:
        if column.share <= 0:
            continue
        found.append(Limit(column.net, column.x, "mcons", column.share, column.mcons, MCON_MA))
        if column.net == "KAPWR":
            found.append(Limit(column.net, column.x, "vias", column.share, column.vias, VIA_MA))
        found.append(Limit(column.net, column.x, "met1 strap", column.share, column.width, MET1_MA_PER_UM))

    # whole cell, the track and rail taken as fed from one end
    def total(net, name):
        return sum(getattr(column, name) for column in switch.columns if column.net == net and column.share > 0)

    found += [
        Limit("KAPWR", None, "met2 track", 1.0, switch.track_width, MET2_MA_PER_UM),
        Limit("VPWR", None, "met1 rail", 1.0, switch.rail_width, MET1_MA_PER_UM),
        Limit("KAPWR", None, "vias in all", 1.0, total("KAPWR", "vias"), VIA_MA),
        Limit("KAPWR", None, "mcons in all", 1.0, total("KAPWR", "mcons"), MCON_MA),
        Limit("VPWR", None, "mcons in all", 1.0, total("VPWR", "mcons"), MCON_MA),
    ]
    return found


def check(switch, current):
    """Return one message per path that a cell current in mA overloads."""
    return [limit.message(current) for limit in limits(switch) if limit.fails(current)]


def worst(switch, path):
    """Return the column limit of one path that the least cell current fills, or None."""
    found = [limit for limit in limits(switch) if limit.x is not None and limit.path == path]
    return min(found, key=lambda limit: limit.cell_limit, default=None)


def summary(switch, current):
    """Return one line of the worst column's use of each limit and of the cell totals."""
    parts = []
    for path in ("mcons", "vias", "met1 strap"):
        limit = worst(switch, path)
        if limit is not None:
            parts.append(f"{path} {limit.use(current):.1%} ({limit.amount_text} at {limit.net} x = {limit.x:.3f} um)")
    totals = [f"{limit.net} {limit.path} {limit.use(current):.1%} ({limit.amount_text})"
              for limit in limits(switch) if limit.x is None]
    kapwr = sum(column.net == "KAPWR" for column in switch.columns)
    return (f"{switch.name} at {current:.3f} mA, {len(switch.columns)} columns ({kapwr} on KAPWR); "
            f"worst column: {', '.join(parts)}; cell: {', '.join(totals)}")


def rated_cells():
    """Return each library cell with a rated current, and its rating in mA."""
    rated = {}
    for name in circuits.CELLS:
        rating = circuits.circuit(name).rated_ma
        if rating > 0:
            rated[name] = rating
    return rated


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogee.checks.em",
                                     description="Check the switch cells' electromigration on their GDS.")
    parser.add_argument("gds_dir", help="directory holding ogee__<cell>.gds")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every cell with a rated current)")
    parser.add_argument("--current", type=float, metavar="MA",
                        help="check one cell at this current instead of its rating")
    args = parser.parse_args(argv)

    # pick the cells and their currents
    rated = rated_cells()
    names = [name.removeprefix(PREFIX) for name in args.cells] or list(rated)
    if args.current is not None and (len(names) != 1 or not args.current > 0):
        parser.error("--current takes a current over 0 mA and exactly one cell")

    lines, failures, errors = [], [], []
    for name in names:
        current = args.current if args.current is not None else rated.get(name)
        if current is None:
            errors.append(f"{name} has no rated current; give one with --current")
            continue
        print(f"{NAME}: checking {PREFIX}{name} at {current:.3f} mA", flush=True)
        try:
            switch = read_switch(Path(args.gds_dir) / f"{PREFIX}{name}.gds")
        except LayoutError as error:
            errors.append(str(error))
            continue
        lines.append(summary(switch, current))
        failures += [f"{switch.name}: {message}" for message in check(switch, current)]

    status = verdict(NAME, lines, failures + [f"cannot check {error}" for error in errors])
    return 2 if errors else status


if __name__ == "__main__":
    sys.exit(main())
