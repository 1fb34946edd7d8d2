"""Supply-track check of the always-on cells."""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from ogee import circuits, layers
from ogee.rules import TEMPLATE

PREFIX = "ogee__"

# always-on cell -> whether it has a switched output on VPWR
ALWAYS_ON = {name: part.switched_output
             for name, part in ((name, circuits.circuit(name)) for name in circuits.CELLS) if part.always_on}

# switch-row fills, each checked again between two copies of the row neighbour
ROW_FILLS = [name for name in ALWAYS_ON if not circuits.circuit(name).devices]
ROW_NEIGHBOUR = "header_x4"

GDS_HEADER = b"\x00\x06\x00\x02"

# labelled drawing layer -> the layers whose texts name its nets
LABEL_TEXTS = {
    "li1": (layers.LI1_LABEL, layers.LI1_PIN),
    "met1": (layers.MET1_LABEL, layers.MET1_PIN),
    "met2": (layers.MET2_LABEL, layers.MET2_PIN),
}


class SupplyTrackError(RuntimeError):
    """The supply-track check cannot run on a layout."""


def top_name(cell):
    return cell if cell.startswith(PREFIX) else PREFIX + cell


def read_cell(path, top):
    """Read one GDS file and return its layout, flattened at the named top cell."""
    path = Path(path)
    if not path.is_file():
        raise SupplyTrackError(f"{top}: no GDS file at {path}")
    with path.open("rb") as stream:
        head = stream.read(4)
    if head != GDS_HEADER:
        raise SupplyTrackError(f"{top}: {path} is not a GDS file (no GDS header record)")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SupplyTrackError(f"{top}: cannot read {path}: {error}") from error
    cell = layout.cell(top)
    if cell is None:
        found = ", ".join(c.name for c in layout.top_cells()) or "none"
        raise SupplyTrackError(f"{top}: {path} has no cell {top} (top cells: {found})")

    # Flatten so that every net lives in the one top circuit and net shapes need no hierarchy walk.
    cell.flatten(-1, True)
    return layout, cell


def place(box, dbu):
    center = box.center()
    return f"{center.x * dbu:.2f},{center.y * dbu:.2f}"


def span(region, dbu):
    box = region.bbox()
    return (f"x {box.left * dbu:.3f}..{box.right * dbu:.3f}, "
            f"y {box.bottom * dbu:.3f}..{box.top * dbu:.3f}")


class Extraction:
    """Nets of one flattened cell, with the labels on each net."""

    def __init__(self, layout, cell):
        self.dbu = layout.dbu
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))

        def drawn(pair, name):
            return self.l2n.make_polygon_layer(layout.layer(*pair), name)

        # collect drawn layers
        self.diff = drawn(layers.DIFF, "diff")
        self.tap = drawn(layers.TAP, "tap")
        self.poly = drawn(layers.POLY, "poly")
        self.licon = drawn(layers.LICON, "licon")
        self.li1 = drawn(layers.LI1, "li1")
        self.mcon = drawn(layers.MCON, "mcon")
        self.met1 = drawn(layers.MET1, "met1")
        self.via = drawn(layers.VIA, "via")
        self.met2 = drawn(layers.MET2, "met2")
        self.nwell = drawn(layers.NWELL, "nwell")
        self.nsdm = drawn(layers.NSDM, "nsdm")
        self.boundary = drawn(layers.PR_BOUNDARY, "boundary")

        # Split diffusion at each gate so that a transistor does not join its source to its drain.
        self.source_drain = self.diff - self.poly
        self.l2n.register(self.source_drain, "source_drain")

        # connect the stack
        conductors = (self.source_drain, self.tap, self.poly, self.licon,
                      self.li1, self.mcon, self.met1, self.via, self.met2)
        for conductor in conductors:
            self.l2n.connect(conductor)
        for lower in (self.source_drain, self.tap, self.poly):
            self.l2n.connect(lower, self.licon)
        self.l2n.connect(self.licon, self.li1)
        self.l2n.connect(self.li1, self.mcon)
        self.l2n.connect(self.mcon, self.met1)
        self.l2n.connect(self.met1, self.via)
        self.l2n.connect(self.via, self.met2)

        # attach labels
        self.labels = {}
        drawn_by_name = {"li1": self.li1, "met1": self.met1, "met2": self.met2}
        for name, text_pairs in LABEL_TEXTS.items():
            texts = []
            for index, pair in enumerate(text_pairs):
                layer = self.l2n.make_text_layer(layout.layer(*pair), f"{name}_text{index}")
                self.l2n.connect(drawn_by_name[name], layer)
                texts.append(layer)
            self.labels[name] = texts

        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(cell.name)

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, layer, True).merged()

    def labelled_nets(self, text, layer_name):
        """Return the nets that carry a label with this text on the named layer, by cluster id."""
        nets = {}
        if self.circuit is None:
            return nets
        for net in self.circuit.each_net():
            for texts in self.labels[layer_name]:
                found = self.l2n.shapes_of_net(net, texts, True)
                if any(label.string == text for label in found.each()):
                    nets[net.cluster_id] = net
        return nets


def check_cell(gds_path, cell, switched_output, template=TEMPLATE):
    """Check one always-on cell and return its problems, one message each.

    Raises SupplyTrackError when the layout cannot be checked at all.
    """
    top = top_name(cell)
    layout, flat = read_cell(gds_path, top)
    extraction = Extraction(layout, flat)
    dbu = extraction.dbu
    problems = []

    # find the supply nets
    kapwr = extraction.labelled_nets("KAPWR", "met2")
    vpwr = extraction.labelled_nets("VPWR", "met1")
    vgnd = extraction.labelled_nets("VGND", "met1")
    for name, nets, layer in (("KAPWR", kapwr, layers.MET2_LABEL),
                              ("VPWR", vpwr, layers.MET1_LABEL),
                              ("VGND", vgnd, layers.MET1_LABEL)):
        if not nets:
            raise SupplyTrackError(f"{top}: no {name} label on {layer[0]}/{layer[1]} in {gds_path}")
    if extraction.boundary.is_empty():
        raise SupplyTrackError(f"{top}: no PR boundary on {layers.PR_BOUNDARY[0]}/{layers.PR_BOUNDARY[1]} in {gds_path}")
    if len(kapwr) > 1:
        problems.append(f"{top}: KAPWR labels sit on {len(kapwr)} separate nets")
    kapwr_net = next(iter(kapwr.values()))

    # hold KAPWR met2 to its track
    outline = extraction.boundary.bbox()
    bottom, top_edge = template["kapwr_y"]
    track = kdb.Region(kdb.DBox(outline.left * dbu, bottom, outline.right * dbu, top_edge).to_itype(dbu))
    kapwr_met2 = extraction.shapes(kapwr_net, extraction.met2)
    if kapwr_met2.is_empty():
        problems.append(f"{top}: KAPWR label lies on no met2 shape")
    elif not ((track - kapwr_met2).is_empty() and (kapwr_met2 - track).is_empty()):
        problems.append(f"{top}: KAPWR met2 is off its track (met2 {span(kapwr_met2, dbu)}; "
                        f"track {span(track, dbu)})")

    # keep KAPWR off the met1 rails
    for name, nets in (("VPWR", vpwr), ("VGND", vgnd)):
        if kapwr_net.cluster_id in nets:
            problems.append(f"{top}: KAPWR is shorted to {name}")
    half = template["rail_width"] / 2
    reach = extraction.met1.bbox() + outline
    bands = kdb.Region()
    for centre in (0.0, template["row_height"]):
        bands.insert(kdb.DBox(reach.left * dbu, centre - half, reach.right * dbu, centre + half).to_itype(dbu))
    on_rail = extraction.shapes(kapwr_net, extraction.met1) & bands
    if not on_rail.is_empty():
        problems.append(f"{top}: KAPWR met1 reaches a rail band (met1 at {place(on_rail.bbox(), dbu)})")

    # tie every n-tap to KAPWR; only a cell with no diffusion at all may leave its nwell to its neighbours
    ntaps = ((extraction.tap & extraction.nsdm) + (extraction.tap & extraction.nwell)).merged()
    stray = ntaps - extraction.shapes(kapwr_net, extraction.tap)
    bare = extraction.diff.is_empty() and extraction.tap.is_empty()
    if ntaps.is_empty() and not bare:
        problems.append(f"{top}: no n-tap, so nothing ties the nwell to KAPWR")
    elif not stray.is_empty():
        first = next(stray.each()).bbox()
        problems.append(f"{top}: n-tap not on KAPWR's net (tap at {place(first, dbu)}, "
                        f"{stray.count()} of {ntaps.count()} n-taps)")

    # keep VPWR off device terminals
    if not switched_output:
        terminals = (("diffusion", extraction.source_drain), ("tap", extraction.tap), ("poly", extraction.poly))
        for vpwr_net in vpwr.values():
            for kind, layer in terminals:
                reached = extraction.shapes(vpwr_net, layer)
                if not reached.is_empty():
                    first = next(reached.each()).bbox()
                    problems.append(f"{top}: VPWR reaches a device terminal ({kind} at {place(first, dbu)})")

    return problems


def kapwr_points(layout, cell, top):
    """Return the places of a flattened cell's KAPWR labels on met2, in um."""
    points = []
    for pair in LABEL_TEXTS["met2"]:
        for shape in cell.shapes(layout.layer(*pair)).each():
            if shape.is_text() and shape.text_string == "KAPWR":
                points.append(kdb.DPoint(shape.dtext.x, shape.dtext.y))
    if not points:
        raise SupplyTrackError(f"{top}: no KAPWR label on met2")
    return points


def outline_box(layout, cell, top):
    box = cell.dbbox(layout.layer(*layers.PR_BOUNDARY))
    if box.empty():
        raise SupplyTrackError(f"{top}: no PR boundary on {layers.PR_BOUNDARY[0]}/{layers.PR_BOUNDARY[1]}")
    return box


def check_row(gds_dir, fill, neighbour=ROW_NEIGHBOUR):
    """Abut a switch-row fill between two copies of a neighbour; return the problems of KAPWR across it.

    Raises SupplyTrackError when a layout cannot be read.
    """
    fill_top = top_name(fill)
    neighbour_top = top_name(neighbour)
    row_name = f"{neighbour_top} | {fill_top} | {neighbour_top}"

    # read both cells
    parts = {}
    for top in (neighbour_top, fill_top):
        layout, cell = read_cell(Path(gds_dir) / f"{top}.gds", top)
        parts[top] = (layout, cell, outline_box(layout, cell, top), kapwr_points(layout, cell, top))

    # place them side by side in one layout, at the finest grid of the two
    row = kdb.Layout()
    row.dbu = min(layout.dbu for layout, _, _, _ in parts.values())
    row_cell = row.create_cell("kapwr_row")
    copies = {}
    for top, (_, cell, _, _) in parts.items():
        copies[top] = row.create_cell(top)
        copies[top].copy_tree(cell)
    x = 0.0
    probes = []
    for place_index, top in enumerate((neighbour_top, fill_top, neighbour_top)):
        _, _, box, points = parts[top]
        shift = kdb.DVector(x - box.left, -box.bottom)
        row_cell.insert(kdb.DCellInstArray(copies[top].cell_index(), kdb.DTrans(shift)))
        probes += [(place_index, top, point + shift) for point in points]
        x += box.width()
    row_cell.flatten(-1, True)

    # extract met2 alone and probe each KAPWR label
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(row, row_cell, []))
    met2 = l2n.make_polygon_layer(row.layer(*layers.MET2), "met2")
    l2n.connect(met2)
    l2n.extract_netlist()
    problems = []
    nets = {}
    for place_index, top, point in probes:
        net = l2n.probe_net(met2, point)
        if net is None:
            problems.append(f"{row_name}: KAPWR label of {top} at {point.x:.3f},{point.y:.3f} lies on no met2")
            continue
        nets.setdefault(place_index, set()).add(net.cluster_id)

    # hold both neighbours and the fill to one KAPWR net
    left, middle, right = (nets.get(index, set()) for index in range(3))
    if not left or not right or len(left | right) > 1:
        problems.append(f"{row_name}: KAPWR track broken across {fill_top} "
                        f"({len(left | right)} nets between the two {neighbour_top})")
    elif not middle <= left:
        problems.append(f"{row_name}: KAPWR label of {fill_top} is not on the neighbours' KAPWR net")
    return problems


def check_library(gds_dir, cells=None, report=print):
    """Check each always-on cell's GDS in a directory; return all problems and report as it goes.

    cells maps a cell name to whether it has a switched output, and defaults to ALWAYS_ON. Each switch-row fill
    among them is also placed between two copies of ROW_NEIGHBOUR, read from the same directory.
    """
    cells = ALWAYS_ON if cells is None else cells
    problems = []
    for cell, switched_output in cells.items():
        top = top_name(cell)
        try:
            found = check_cell(Path(gds_dir) / f"{top}.gds", cell, switched_output)
        except SupplyTrackError as error:
            found = [str(error)]
        for problem in found:
            report(problem)
        report(f"{top}: {'pass' if not found else f'FAIL ({len(found)} problems)'}")
        problems.extend(found)

    # abut each switch-row fill between two neighbours
    for fill in (name for name in cells if name in ROW_FILLS):
        row = f"{top_name(fill)} between two {top_name(ROW_NEIGHBOUR)}"
        try:
            found = check_row(gds_dir, fill)
        except SupplyTrackError as error:
            found = [str(error)]
        for problem in found:
            report(problem)
        report(f"{row}: {'KAPWR connected' if not found else f'FAIL ({len(found)} problems)'}")
        problems.extend(found)
    if not cells:
        problems.append("supply-track: no always-on cells to check")
        report(problems[-1])
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogee.checks.supply_track",
                                     description="Check the supply track of the always-on cells.")
    parser.add_argument("gds_dir", help="directory holding ogee__<cell>.gds")
    parser.add_argument("--cells", help="comma-separated always-on cells to check (default: all)")
    options = parser.parse_args(argv)

    # pick the cells
    cells = dict(ALWAYS_ON)
    if options.cells:
        names = [name.strip().removeprefix(PREFIX) for name in options.cells.split(",") if name.strip()]
        unknown = [name for name in names if name not in ALWAYS_ON]
        if unknown:
            print(f"supply-track: not always-on cells: {', '.join(unknown)}")
            print("supply-track: FAIL (1 problems)")
            return 1
        cells = {name: ALWAYS_ON[name] for name in names}

    problems = check_library(options.gds_dir, cells)
    print(f"supply-track: FAIL ({len(problems)} problems)" if problems else "supply-track: PASS")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
