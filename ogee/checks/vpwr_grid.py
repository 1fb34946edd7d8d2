"""Resistive solve of the gated block's VPWR grid."""

import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ogee import circuits
from ogee.cells.switch import first_column
from ogee.checks.block_power import CUT_MA, TOLERANCE, ReportError, read_report, switch_load
from ogee.rules import EM

TECH_LEF = ("sky130A", "libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")

# layers of the grid: the rails and straps by sheet resistance, the stack's cuts by resistance per cut
SHEETS = ("met1", "met4")
CUTS = ("via", "via2", "via3")


def tech_lef():
    """Return the kit's nominal technology LEF under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ReportError("PDK_ROOT is not set, so the kit's technology LEF cannot be found")
    return Path(root, *TECH_LEF)


def read_tech(path):
    """Return the ohms per square of met1 and met4 and the ohms of one via, via2 and via3 cut."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no technology LEF")
    values, seen, layer = {}, set(), None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].replace(";", " ; ").split()
        if not words:
            continue

        # open a layer's own block, whose first line has two words; a via's shapes name their layer with a semicolon
        if words[0] == "LAYER" and len(words) == 2:
            layer = words[1]
            seen.add(layer)
            continue
        if layer and words == ["END", layer]:
            layer = None
            continue
        if layer not in SHEETS + CUTS or words[0] != "RESISTANCE":
            continue

        # read RESISTANCE RPERSQ value of a routing layer, RESISTANCE value of a cut layer
        form = ["RESISTANCE", "RPERSQ"] if layer in SHEETS else ["RESISTANCE"]
        where = f"{path}:{number}"
        if words[:len(form)] != form or len(words) != len(form) + 2 or words[-1] != ";":
            raise ReportError(f"{where}: layer {layer} has a garbled resistance {line.strip()!r}")
        try:
            value = float(words[len(form)])
        except ValueError:
            raise ReportError(f"{where}: layer {layer} has a garbled resistance {line.strip()!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise ReportError(f"{where}: layer {layer} has a resistance of {value}")
        if layer in values:
            raise ReportError(f"{where}: layer {layer} has a second resistance")
        values[layer] = value

    # refuse a layer or a value that the file leaves out
    for name in SHEETS + CUTS:
        if name not in seen:
            raise ReportError(f"{path}: no layer {name}")
        if name not in values:
            kind = "RESISTANCE RPERSQ" if name in SHEETS else "RESISTANCE"
            raise ReportError(f"{path}: layer {name} has no {kind}")
    return values


@dataclass
class Line:
    """A rail or a strap: pieces (start, end, width) along its run, in database units."""
    name: str
    low: int
    high: int
    pieces: list = field(default_factory=list)

    @property
    def centre(self):
        return (self.low + self.high) / 2

    def cover(self, start, end):
        """Return the narrowest width from start to end and its squares in series, or None at a gap in the pieces.

        Where pieces overlap, the widest of them is taken as the metal's width.
        """
        stops = sorted({start, end} | {stop for piece in self.pieces for stop in piece[:2] if start < stop < end})
        narrowest, squares = None, 0.0
        for low, high in zip(stops, stops[1:]):
            widths = [width for first, last, width in self.pieces if first <= low and last >= high]
            if not widths:
                return None
            narrowest = max(widths) if narrowest is None else min(narrowest, max(widths))
            squares += (high - low) / max(widths)
        return narrowest, squares


def group(shapes, across):
    """Join shapes (x0, y0, x1, y1) that overlap across their run into lines; across is 1 for rails, 0 for straps."""
    run = 1 - across
    lines = []
    for shape in sorted(shapes, key=lambda shape: shape[across]):
        low, high = shape[across], shape[across + 2]
        piece = (shape[run], shape[run + 2], high - low)
        if lines and low < lines[-1].high:
            lines[-1].high = max(lines[-1].high, high)
            lines[-1].pieces.append(piece)
        else:
            lines.append(Line("", low, high, [piece]))
    return lines


@dataclass
class Stack:
    rail: Line
    strap: Line
    cuts: dict
    ohms: float
    current: float = 0.0


@dataclass
class Piece:
    """A piece of a rail or strap between neighbouring nodes, with its width and solved current."""
    line: Line
    start: int
    end: int
    width: int
    ohms: float
    current: float = 0.0


@dataclass
class Grid:
    switch_rail: Line
    rails: list
    straps: list
    stacks: list
    segments: list
    strap_pieces: list
    total: float
    columns: int
    loads: int
    failures: list


def rail_of(rails, edges, what):
    """Return the one rail whose band holds one of the edges."""
    found = [rail for rail in rails if any(rail.low <= edge <= rail.high for edge in edges)]
    if not found:
        raise ReportError(f"{what} has no VPWR met1 rail on its top or bottom edge")
    if len(found) > 1:
        raise ReportError(f"{what} has a VPWR met1 rail on both edges")
    return found[0]


def sources(report):
    """Return (x, mA) of each switch column on the switch-row rail.

    The flow places every switch-row cell R0, so each cell's current meets the rail at the drain columns of its
    main finger row, which starts at the first contact column; the cell's rating is shared among them.
    """
    points = []
    for _, master, x0, _ in report.cells:
        rating, carrying, step = switch_load(master)
        if not rating:
            continue
        count = round(carrying / step)
        points += [(x0 + round((first_column() + step / 2 + index * step) * report.dbu), rating / count)
                   for index in range(count)]
    return points


def loads(report, rails, total):
    """Return (rail, x, mA) of each logic cell that draws current, the total shared by cell area."""
    um = 1.0 / report.dbu
    drawing = []
    for name, master, x0, y0, x1, y1 in report.loads:
        if y1 > report.switch_row[0] and y0 < report.switch_row[1]:
            raise ReportError(f"load {name} ({master}) lies in the switch row")
        if not master.startswith(circuits.PREFIX):
            raise ReportError(f"load {name}: {master} is not a library cell")
        try:
            circuit = circuits.circuit(master[len(circuits.PREFIX):])
        except circuits.RuleError as error:
            raise ReportError(f"load {name}: {error}") from None
        if not circuit.devices:
            continue
        rail = rail_of(rails, (y0, y1), f"the logic row from {y0 * um:.2f} to {y1 * um:.2f} um under {name}")
        drawing.append((rail, (x0 + x1) // 2, (x1 - x0) * (y1 - y0)))
    if not drawing:
        raise ReportError("no logic cell draws current from VPWR, so the grid has no load to solve")
    area = sum(cell[2] for cell in drawing)
    return [(rail, x, total * cell_area / area) for rail, x, cell_area in drawing]


def build(report, tech):
    """Lay out the grid's nodes and resistors from the report and solve it; return the Grid."""
    um = 1.0 / report.dbu
    failures = []

    # join VPWR met1 shapes across y into rails; the one on an edge of the switch row takes the switches
    rails = group([wire[2:] for wire in report.wires if wire[0] == "VPWR" and wire[1] == "met1"], across=1)
    if not rails:
        raise ReportError("VPWR has no met1 rail")
    switch_rail = rail_of(rails, report.switch_row, "the switch row")
    for rail in rails:
        rail.name = "switch-row rail" if rail is switch_rail else f"logic rail at y {rail.centre * um:.2f} um"

    # join VPWR met4 shapes across x into straps
    straps = group([wire[2:] for wire in report.wires if wire[0] == "VPWR" and wire[1] == "met4"], across=0)
    if not straps:
        raise ReportError("VPWR has no met4 strap, so nothing joins its rails")
    for strap in straps:
        strap.name = f"strap at {strap.centre * um:.2f} um"

    # count each layer's cuts where a strap crosses a rail; the layers are in series, and the met2 and met3 pads
    # between them are left out
    stacks = []
    for strap in straps:
        for rail in rails:
            cuts = {cut: sum(via[4] for via in report.vias
                             if via[0] == "VPWR" and via[1] == cut and strap.low <= via[2] <= strap.high
                             and rail.low <= via[3] <= rail.high) for cut in CUTS}
            if not any(cuts.values()):
                continue
            if not all(cuts.values()):
                missing = ", ".join(cut for cut in CUTS if not cuts[cut])
                failures.append(f"VPWR {strap.name} on the {rail.name}: the stack has no {missing} cut, "
                                f"so it joins nothing")
                continue
            stacks.append(Stack(rail, strap, cuts, sum(tech[cut] / cuts[cut] for cut in CUTS)))
    if not stacks:
        raise ReportError("no VPWR via stack joins a met4 strap to a met1 rail")

    # place the switch columns on the switch-row rail and the loads on the logic rails
    injected = [(switch_rail, x, current) for x, current in sources(report)]
    total = sum(current for _, _, current in injected)
    drawn = loads(report, rails, total)
    for rail, x, _ in injected + drawn:
        if not min(piece[0] for piece in rail.pieces) <= x <= max(piece[1] for piece in rail.pieces):
            raise ReportError(f"a current at x {x * um:.2f} um lies off the end of the VPWR {rail.name}")

    # break each rail at its ends, stacks, sources and loads, and each strap at its stacks
    nodes = {}

    def node(line, position):
        return nodes.setdefault((id(line), position), len(nodes))

    segments = []
    for rail in rails:
        stops = {end for piece in rail.pieces for end in piece[:2]}
        stops |= {round(stack.strap.centre) for stack in stacks if stack.rail is rail}
        stops |= {x for line, x, _ in injected + drawn if line is rail}
        stops = sorted(stops)
        for start, end in zip(stops, stops[1:]):
            covered = rail.cover(start, end)
            if covered:
                segments.append(Piece(rail, start, end, covered[0], tech["met1"] * covered[1]))
    strap_pieces = []
    for strap in straps:
        stops = sorted({round(stack.rail.centre) for stack in stacks if stack.strap is strap})
        for start, end in zip(stops, stops[1:]):
            covered = strap.cover(start, end)
            if covered:
                strap_pieces.append(Piece(strap, start, end, covered[0], tech["met4"] * covered[1]))

    # fill in the conductances and the injected currents
    links = [(node(piece.line, piece.start), node(piece.line, piece.end), piece.ohms)
             for piece in segments + strap_pieces]
    links += [(node(stack.rail, round(stack.strap.centre)), node(stack.strap, round(stack.rail.centre)), stack.ohms)
              for stack in stacks]
    currents = np.zeros(len(nodes))
    for line, x, current in injected:
        currents[node(line, x)] += current
    for line, x, current in drawn:
        currents[node(line, x)] -= current
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in links:
        conductance[a, a] += 1 / ohms
        conductance[b, b] += 1 / ohms
        conductance[a, b] -= 1 / ohms
        conductance[b, a] -= 1 / ohms

    # join nodes into parts; each part must balance, and one node of each is held at 0 V
    part = list(range(len(nodes)))

    def root(index):
        while part[index] != index:
            part[index] = part[part[index]]
            index = part[index]
        return index

    for a, b, _ in links:
        part[root(a)] = root(b)
    held = {}
    for index in range(len(nodes)):
        held.setdefault(root(index), index)
    for top in held:
        stranded = sum(currents[index] for index in range(len(nodes)) if root(index) == top)
        if abs(stranded) > TOLERANCE:
            names = sorted({line.name for line, x, _ in injected + drawn if root(node(line, x)) == top})
            raise ReportError(f"{abs(stranded):.3f} mA on the VPWR {' and '.join(names)} has no path through a "
                              f"strap and its stacks to the rest of the grid")

    # solve with mA and ohms, so the node voltages are in mV
    free = [index for index in range(len(nodes)) if index not in held.values()]
    volts = np.zeros(len(nodes))
    volts[free] = np.linalg.solve(conductance[np.ix_(free, free)], currents[free])
    for piece in segments + strap_pieces:
        piece.current = (volts[node(piece.line, piece.start)] - volts[node(piece.line, piece.end)]) / piece.ohms
    for stack in stacks:
        stack.current = (volts[node(stack.rail, round(stack.strap.centre))]
                         - volts[node(stack.strap, round(stack.rail.centre))]) / stack.ohms
    return Grid(switch_rail, rails, straps, stacks, segments, strap_pieces, total, len(injected), len(drawn),
                failures)


def rail_limit(piece, um):
    return piece.width * um * EM["met1_ma_per_um"]


def strap_limit(piece, um):
    return piece.width * um * EM["met4_ma_per_um"]


def stack_limits(stack):
    return [(f"{stack.cuts[cut]} {cut} cuts", stack.cuts[cut] * CUT_MA[cut]) for cut in CUTS]


def utilisation(piece, um, limit):
    """Return a piece's current over its limit, for picking the worst."""
    return abs(piece.current) / limit(piece, um)


def describe(piece, um):
    return (f"{piece.line.name} {piece.start * um:.2f}-{piece.end * um:.2f} um: {abs(piece.current):.3f} mA of "
            f"{rail_limit(piece, um):.3f}")


def check(report, tech):
    """Return (lines, failures) of the solved VPWR grid at the switches' rated current."""
    grid = build(report, tech)
    um = 1.0 / report.dbu
    lines = [f"VPWR grid: {grid.total:.3f} mA from {grid.columns} switch columns on the switch-row rail to "
             f"{grid.loads} logic cells, through {len(grid.stacks)} stacks on {len(grid.straps)} straps; "
             f"met1 {tech['met1']} and met4 {tech['met4']} ohm/sq, "
             + ", ".join(f"{cut} {tech[cut]}" for cut in CUTS) + " ohm a cut"]
    failures = list(grid.failures)

    # list each rail between its stacks by its worst piece, the switch-row rail first
    for rail in [grid.switch_rail] + [rail for rail in grid.rails if rail is not grid.switch_rail]:
        pieces = [piece for piece in grid.segments if piece.line is rail]
        if not pieces:
            continue
        stops = sorted({round(stack.strap.centre) for stack in grid.stacks if stack.rail is rail})
        bounds = [min(piece.start for piece in pieces)] + stops + [max(piece.end for piece in pieces)]
        for start, end in zip(bounds, bounds[1:]):
            span = [piece for piece in pieces if start <= piece.start and piece.end <= end]
            if span:
                worst = max(span, key=lambda piece: utilisation(piece, um, rail_limit))
                lines.append(f"VPWR grid {rail.name} {start * um:.2f}-{end * um:.2f} um: "
                             f"{abs(worst.current):.3f} mA of {rail_limit(worst, um):.3f}")

        # join neighbouring pieces over their limit into runs, and fail each run by its worst
        runs = []
        for piece in pieces:
            if abs(piece.current) <= rail_limit(piece, um) + TOLERANCE:
                continue
            if runs and runs[-1][-1].end == piece.start:
                runs[-1].append(piece)
            else:
                runs.append([piece])
        for run in runs:
            worst = max(run, key=lambda piece: utilisation(piece, um, rail_limit))
            failures.append(f"VPWR {rail.name}: {abs(worst.current):.3f} mA on met1 from {run[0].start * um:.2f} "
                            f"to {run[-1].end * um:.2f} um needs more than {worst.width * um:.3f} um x "
                            f"{EM['met1_ma_per_um']} mA/um ({rail_limit(worst, um):.3f} mA)")

    # check the stacks and the strap pieces
    for stack in grid.stacks:
        where = f"VPWR stack of the {stack.strap.name} on the {stack.rail.name}"
        failures += [f"{where}: {abs(stack.current):.3f} mA needs more than its {name} ({limit:.3f} mA)"
                     for name, limit in stack_limits(stack) if abs(stack.current) > limit + TOLERANCE]
    for piece in grid.strap_pieces:
        if abs(piece.current) > strap_limit(piece, um) + TOLERANCE:
            failures.append(f"VPWR {piece.line.name} from {piece.start * um:.2f} to {piece.end * um:.2f} um: "
                            f"{abs(piece.current):.3f} mA needs more than its {piece.width * um:.3f} um x "
                            f"{EM['met4_ma_per_um']} mA/um ({strap_limit(piece, um):.3f} mA)")

    # pick the worst of each kind
    switch = [piece for piece in grid.segments if piece.line is grid.switch_rail]
    logic = [piece for piece in grid.segments if piece.line is not grid.switch_rail]
    for kind, pieces in (("switch-row segment", switch), ("logic-rail segment", logic)):
        if pieces:
            lines.append(f"VPWR grid worst {kind}: "
                         + describe(max(pieces, key=lambda piece: utilisation(piece, um, rail_limit)), um))
    worst = max(grid.stacks, key=lambda stack: abs(stack.current) / min(limit for _, limit in stack_limits(stack)))
    name, limit = min(stack_limits(worst), key=lambda pair: pair[1])
    lines.append(f"VPWR grid worst via stack: {worst.strap.name} on the {worst.rail.name}: "
                 f"{abs(worst.current):.3f} mA of {limit:.3f} ({name})")
    if grid.strap_pieces:
        worst = max(grid.strap_pieces, key=lambda piece: utilisation(piece, um, strap_limit))
        lines.append(f"VPWR grid worst strap piece: {worst.line.name} {worst.start * um:.2f}-{worst.end * um:.2f} um: "
                     f"{abs(worst.current):.3f} mA of {strap_limit(worst, um):.3f}")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogee.checks.vpwr_grid",
                                     description="Print every solved piece of the gated block's VPWR grid.")
    parser.add_argument("report", help="power report written by block/flow.tcl")
    parser.add_argument("--tech-lef", help="technology LEF (default: the kit's nominal one under PDK_ROOT)")
    args = parser.parse_args(argv)
    try:
        report = read_report(args.report)
        grid = build(report, read_tech(args.tech_lef or tech_lef()))
    except (ReportError, circuits.RuleError) as error:
        print(f"vpwr grid: {error}", file=sys.stderr)
        return 2

    # list every piece, then the stacks
    um = 1.0 / report.dbu
    for piece in grid.segments:
        print(f"vpwr grid: {describe(piece, um)}")
    for piece in grid.strap_pieces:
        print(f"vpwr grid: {piece.line.name} {piece.start * um:.2f}-{piece.end * um:.2f} um: "
              f"{abs(piece.current):.3f} mA of {strap_limit(piece, um):.3f}")
    for stack in grid.stacks:
        print(f"vpwr grid: stack of the {stack.strap.name} on the {stack.rail.name}: {abs(stack.current):.3f} mA; "
              + ", ".join(f"{name} {limit:.3f}" for name, limit in stack_limits(stack)))
    print(f"vpwr grid: {len(grid.segments)} rail pieces, {len(grid.strap_pieces)} strap pieces and "
          f"{len(grid.stacks)} stacks at {grid.total:.3f} mA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
