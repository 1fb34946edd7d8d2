"""Supply ports and electromigration check of the gated block."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ogee import circuits
from ogee.cells.fingers import column_pitch
from ogee.checks import verdict
from ogee.rules import EM, TEMPLATE

# A capacity this close to the current still passes, so that float sums do not refuse an exact fit.
TOLERANCE = 1e-9

CUT_MA = {"via": EM["via_ma"], "via2": EM["via2_ma"], "via3": EM["via3_ma"]}

# net, rail layer and its limit, and the cut layers of a stack from that rail to met4
SUPPLIES = {
    "KAPWR": ("met2", EM["met2_ma_per_um"], ("via2", "via3")),
    "VPWR": ("met1", EM["met1_ma_per_um"], ("via", "via2", "via3")),
}


class ReportError(ValueError):
    pass


@dataclass
class Report:
    dbu: int = 0
    die: tuple = ()
    core: tuple = ()
    switch_row: tuple = ()
    cells: list = field(default_factory=list)
    loads: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    ports: list = field(default_factory=list)


FIELDS = {"dbu": 1, "die": 4, "core": 4, "switch_row": 2, "port": 2, "cell": 4, "load": 6, "wire": 6, "via": 5}

# supply ports a parent connects: the switched VPWR must not be one, or a parent's
# global connection by pin name would tie it to a supply and bypass the switches
SUPPLY_PORTS = {"KAPWR": "POWER", "VGND": "GROUND"}


def whole(text, where):
    try:
        return int(text)
    except ValueError:
        raise ReportError(f"{where}: {text!r} is not a whole number") from None


def read_report(path):
    """Read the power report that block/flow.tcl writes; any line out of form is an error."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no power report")
    report = Report()
    ended = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if ended:
            raise ReportError(f"{where}: text after 'end'")
        kind, values = words[0], words[1:]
        if kind == "end":
            ended = True
            continue
        if kind not in FIELDS:
            raise ReportError(f"{where}: unknown line {line!r}")
        if len(values) != FIELDS[kind]:
            raise ReportError(f"{where}: {kind} needs {FIELDS[kind]} fields, has {len(values)}")
        if kind in ("dbu", "die", "core", "switch_row") and getattr(report, kind):
            raise ReportError(f"{where}: second {kind} line")
        if kind == "dbu":
            report.dbu = whole(values[0], where)
            if report.dbu <= 0:
                raise ReportError(f"{where}: database unit {report.dbu}")
        elif kind in ("die", "core"):
            setattr(report, kind, tuple(whole(value, where) for value in values))
        elif kind == "switch_row":
            report.switch_row = tuple(whole(value, where) for value in values)
        elif kind == "port":
            if values[1] not in ("POWER", "GROUND"):
                raise ReportError(f"{where}: port {values[0]} has use {values[1]}, not POWER or GROUND")
            report.ports.append((values[0], values[1]))
        elif kind == "cell":
            report.cells.append((values[0], values[1], whole(values[2], where), whole(values[3], where)))
        elif kind == "load":
            box = tuple(whole(value, where) for value in values[2:])
            if box[2] <= box[0] or box[3] <= box[1]:
                raise ReportError(f"{where}: load {values[0]} has an empty box")
            report.loads.append((values[0], values[1]) + box)
        elif kind == "wire":
            report.wires.append((values[0], values[1]) + tuple(whole(value, where) for value in values[2:]))
        else:
            report.vias.append((values[0], values[1], whole(values[2], where), whole(values[3], where),
                                whole(values[4], where)))
    if not ended:
        raise ReportError(f"{path}: no 'end' line; the report is cut short")
    for kind in ("dbu", "die", "core", "switch_row", "cells", "loads"):
        if not getattr(report, kind):
            raise ReportError(f"{path}: no {kind} in the report")
    return report


def switch_load(master):
    """Return a switch-row cell's rated current, the width of its main finger row and the pitch of its source columns.

    The current meets the rails along the finger row, at a column every other contact column.
    """
    if not master.startswith(circuits.PREFIX):
        raise ReportError(f"{master} is not a library cell")
    circuit = circuits.circuit(master[len(circuits.PREFIX):])
    if not circuit.rated_ma:
        return 0.0, 0.0, 0.0
    main = circuit.device("MMAIN")
    pitch = column_pitch(main.l)
    return circuit.rated_ma, main.fingers * pitch, 2 * pitch


def overlap_sum(cells, low, high):
    """Sum the current that the cells put on the line from low to high.

    A cell is (x0, x1, rating, carrying, step): its current meets the line at columns step apart along a finger row
    carrying wide, which lies somewhere in the cell. Each column takes rating x step / carrying, and a piece of the
    cell as wide as the overlap holds at most overlap / step + 1 columns, so it takes at most
    rating x (overlap + step) / carrying, and never more than the whole rating.
    """
    total = 0.0
    for x0, x1, rating, carrying, step in cells:
        overlap = min(x1, high) - max(x0, low)
        if overlap > 0 and rating:
            total += rating * min(1.0, (overlap + step) / carrying)
    return total


def strap_loads(cells, straps, row_x0, row_x1):
    """Return the rail spans between straps and row ends as (low, high, current), and each strap's (x0, x1, current).

    A cell under a strap counts on both sides, and a strap carries the current put on the line between its neighbours.
    """
    edges = [row_x0] + [x for strap in straps for x in strap] + [row_x1]
    spans = [(low, high, overlap_sum(cells, low, high)) for low, high in zip(edges[0::2], edges[1::2]) if high > low]
    loads = []
    for index, (x0, x1) in enumerate(straps):
        low = straps[index - 1][1] if index else row_x0
        high = straps[index + 1][0] if index + 1 < len(straps) else row_x1
        loads.append((x0, x1, overlap_sum(cells, low, high)))
    return spans, loads


def check_supply(report, net, band, cells):
    """Return (lines, failures) for one supply's rail along the switch row and its met4 straps."""
    layer, rail_limit, cut_layers = SUPPLIES[net]
    um = 1.0 / report.dbu
    row_x0, row_x1 = report.core[0], report.core[2]
    band_low, band_high = band
    lines, failures = [], []

    # the rail: shapes of the net on its layer that reach into the band
    rails = [wire for wire in report.wires
             if wire[0] == net and wire[1] == layer and wire[3] < band_high and wire[5] > band_low]
    if not rails:
        return lines, [f"{net}: no {layer} line along the switch row"]
    if min(wire[2] for wire in rails) > row_x0 or max(wire[4] for wire in rails) < row_x1:
        failures.append(f"{net}: the {layer} line does not span the switch row")

    def width(low, high):
        """Return the narrowest piece of the line between low and high, in um."""
        pieces = [wire[5] - wire[3] for wire in rails if wire[2] < high and wire[4] > low]
        return min(pieces) * um if pieces else 0.0

    # the straps: met4 shapes of the net that cross the band
    pieces = sorted((wire[2], wire[4]) for wire in report.wires
                    if wire[0] == net and wire[1] == "met4" and wire[3] <= band_high and wire[5] >= band_low
                    and wire[4] > row_x0 and wire[2] < row_x1)

    # merge pieces that overlap or touch across x into one strap
    straps = []
    for x0, x1 in pieces:
        if straps and x0 <= straps[-1][1]:
            straps[-1] = (straps[-1][0], max(straps[-1][1], x1))
        else:
            straps.append((x0, x1))
    if not straps:
        return lines, failures + [f"{net}: no met4 strap lands on the switch row's {layer} line"]

    # rail segments between straps, then each strap with its stack
    spans, loads = strap_loads(cells, straps, row_x0, row_x1)
    for low, high, current in spans:
        narrowest = width(low, high)
        capacity = narrowest * rail_limit
        lines.append(f"{net} {layer} {low * um:.2f}-{high * um:.2f} um: {current:.3f} mA of {capacity:.3f}")
        if current > capacity + TOLERANCE:
            failures.append(f"{net}: {current:.3f} mA on the {layer} line from {low * um:.2f} to "
                            f"{high * um:.2f} um needs more than {narrowest:.3f} um x {rail_limit} mA/um")
    for x0, x1, current in loads:
        paths = [("met4 strap", (x1 - x0) * um * EM["met4_ma_per_um"])]
        for cut in cut_layers:
            cuts = sum(via[4] for via in report.vias
                       if via[0] == net and via[1] == cut and x0 <= via[2] <= x1 and band_low <= via[3] <= band_high)
            paths.append((f"{cuts} {cut} cuts", cuts * CUT_MA[cut]))
        where = f"{net} strap at {(x0 + x1) / 2 * um:.2f} um"
        lines.append(f"{where}: {current:.3f} mA; " + ", ".join(f"{name} {limit:.3f}" for name, limit in paths))
        failures += [f"{where}: {current:.3f} mA needs more than its {name} ({limit:.3f} mA)"
                     for name, limit in paths if current > limit + TOLERANCE]
    return lines, failures


def check_ports(report):
    """Return one failure per supply port that is missing, has the wrong use, or is not a supply of the block."""
    ports = dict(report.ports)
    failures = [f"supply port {name} is missing" for name in SUPPLY_PORTS if name not in ports]
    failures += [f"supply port {name} is {use}, not {SUPPLY_PORTS[name]}"
                 for name, use in report.ports if name in SUPPLY_PORTS and use != SUPPLY_PORTS[name]]
    failures += [f"{name} is a {use.lower()} port of the block; only {' and '.join(SUPPLY_PORTS)} may be"
                 for name, use in report.ports if name not in SUPPLY_PORTS]
    return failures


def check_reach(report):
    """Return one failure per supply strap, its pieces joined, that does not run the die's full height."""
    failures = []
    bottom, top = report.die[1], report.die[3]
    for net in SUPPLY_PORTS:
        pieces = sorted((wire[2], wire[4], wire[3], wire[5]) for wire in report.wires
                        if wire[0] == net and wire[1] == "met4")
        if not pieces:
            failures.append(f"{net} has no met4 strap")

        # join pieces that overlap across x, then join their spans up the die
        straps = []
        for x0, x1, y0, y1 in pieces:
            if straps and x0 < straps[-1][1]:
                straps[-1][1] = max(straps[-1][1], x1)
                straps[-1][2].append((y0, y1))
            else:
                straps.append([x0, x1, [(y0, y1)]])
        for x0, x1, spans in straps:
            low = reach = min(y0 for y0, _ in spans)
            for y0, y1 in sorted(spans):
                if y0 <= reach:
                    reach = max(reach, y1)
            if low > bottom or reach < top:
                failures.append(f"{net} strap at {(x0 + x1) / 2 / report.dbu:.2f} um runs from {low / report.dbu:.3f} "
                                f"to {reach / report.dbu:.3f} um, not the die's full height")
    return failures


def check_inside(report):
    """Return one failure per met4 supply strap or supply via that reaches past the core's left or right edge."""
    left, right = report.core[0], report.core[2]
    um = 1.0 / report.dbu
    failures = [f"{wire[0]} strap at {(wire[2] + wire[4]) / 2 * um:.2f} um spans {wire[2] * um:.3f} to "
                f"{wire[4] * um:.3f} um, outside the core ({left * um:.3f} to {right * um:.3f} um)"
                for wire in report.wires if wire[1] == "met4" and (wire[2] < left or wire[4] > right)]
    failures += [f"{via[0]} {via[1]} stack at {via[2] * um:.3f} um lies outside the core "
                 f"({left * um:.3f} to {right * um:.3f} um)"
                 for via in report.vias if not left <= via[2] <= right]
    return failures


def check(report, tech_lef=None):
    """Return (lines, failures) for the supply ports, KAPWR and VPWR along the switch row, and the VPWR grid.

    The technology LEF gives the grid's resistances; by default it is the kit's under PDK_ROOT.
    """
    cells = []
    for _, master, x0, x1 in report.cells:
        rating, carrying, step = switch_load(master)
        cells.append((x0, x1, rating, carrying * report.dbu, step * report.dbu))
    if not any(cell[2] for cell in cells):
        raise ReportError("the switch row holds no rated switch")
    row_low, row_high = report.switch_row
    scale = report.dbu
    kapwr = (row_low + round(TEMPLATE["kapwr_y"][0] * scale), row_low + round(TEMPLATE["kapwr_y"][1] * scale))

    # the switch row is R0, so its VPWR rail is centred on its top edge
    half_rail = round(TEMPLATE["rail_width"] / 2 * scale)
    vpwr = (row_high - half_rail, row_high + half_rail)
    lines = [f"supply ports: {', '.join(f'{name} ({use})' for name, use in report.ports) or 'none'}",
             f"switch row: {sum(cell[2] for cell in cells):.3f} mA rated in {len(cells)} cells"]
    failures = check_ports(report) + check_reach(report) + check_inside(report)
    for net, band in (("KAPWR", kapwr), ("VPWR", vpwr)):
        more_lines, more_failures = check_supply(report, net, band, cells)
        lines += more_lines
        failures += more_failures

    # solve the VPWR grid; imported here, because vpwr_grid takes its limits from this module
    from ogee.checks import vpwr_grid
    more_lines, more_failures = vpwr_grid.check(report, vpwr_grid.read_tech(tech_lef or vpwr_grid.tech_lef()))
    return lines + more_lines, failures + more_failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogee.checks.block_power",
                                     description="Check the gated block's supply ports, its KAPWR and VPWR straps, "
                                                 "and its solved VPWR grid at rated current.")
    parser.add_argument("report", help="power report written by block/flow.tcl")
    args = parser.parse_args(argv)
    try:
        lines, failures = check(read_report(args.report))
    except (ReportError, circuits.RuleError) as error:
        print(f"block power: {error}", file=sys.stderr)
        return 2
    return verdict("block power", lines, failures)


if __name__ == "__main__":
    # run the imported module's main: vpwr_grid raises that module's ReportError, not this copy's
    from ogee.checks import block_power
    sys.exit(block_power.main())
