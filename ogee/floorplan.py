"""Gated block floorplan."""

import argparse
import math
import sys
from pathlib import Path

from ogee import circuits
from ogee.checks import block_netlist
from ogee.checks.block_power import TOLERANCE, overlap_sum, strap_loads, switch_load
from ogee.rules import EM, GRID, TEMPLATE, snap
from ogee.views.lef import macro_size

T = TEMPLATE

PLAN = {
    "utilisation": 0.5,         # logic cells' area over the logic rows' area, taps left out
    "place_density": 0.6,       # global placement's target, above the utilisation
    "least_rows": 2,
    "strap_width": 3.2,         # met4 VPWR and VGND straps, centred at offset + k x pitch
    "strap_pitch": 20.24,
    "strap_offset": 5.0,
    "strap_spacing": 1.5,       # VPWR to VGND strap, and any KAPWR strap to either
    "kapwr_strap_width": 1.6,
    "kapwr_cuts": 8,            # via2 and via3 cuts where a KAPWR strap crosses the line
}


class PlanError(ValueError):
    pass


def vpwr_straps(row_width_um, offset=None):
    """Return the VPWR straps (or from another offset, the VGND straps) wholly inside a row, as (x0, x1)."""
    half = PLAN["strap_width"] / 2
    straps, centre = [], PLAN["strap_offset"] if offset is None else offset
    while centre + half <= row_width_um + 1e-9:
        straps.append((centre - half, centre + half))
        centre += PLAN["strap_pitch"]
    return straps


def vgnd_offset():
    return PLAN["strap_offset"] + PLAN["strap_width"] + PLAN["strap_spacing"]


def least_row_width():
    """Return the narrowest switch row on which pdngen lays a VGND strap, the block's VGND port.

    pdngen stops (PDN-0185) unless the first strap's offset plus its whole width fits in the core.
    """
    return PLAN["strap_offset"] + 2 * PLAN["strap_width"] + PLAN["strap_spacing"]


def check_vpwr(cells, row_width_um):
    """Refuse a row too narrow for the supply straps, or a VPWR rail span past its limit; return the worst span's current.

    pdngen lays the VPWR straps at a fixed pitch, so only the row's make-up can keep their spans in limits.
    """
    if row_width_um < least_row_width() - 1e-9:
        raise PlanError(f"the switch row is {row_width_um:.2f} um, narrower than the {least_row_width():.2f} um "
                        "on which pdngen lays a VGND strap, the block's VGND port")
    spans, _ = strap_loads(cells, vpwr_straps(row_width_um), 0.0, row_width_um)
    low, high, worst = max(spans, key=lambda span: span[2])
    limit = T["rail_width"] * EM["met1_ma_per_um"]
    if worst > limit + TOLERANCE:
        raise PlanError(f"the VPWR rail from {low:.2f} to {high:.2f} um carries {worst:.3f} mA, past its "
                        f"{limit:.3f} mA between straps at a {PLAN['strap_pitch']} um pitch")
    return worst


def kapwr_limits():
    """Return the KAPWR line's limit and one strap's limit, in mA."""
    line = (T["kapwr_y"][1] - T["kapwr_y"][0]) * EM["met2_ma_per_um"]
    strap = min(PLAN["kapwr_strap_width"] * EM["met4_ma_per_um"],
                PLAN["kapwr_cuts"] * EM["via2_ma"], PLAN["kapwr_cuts"] * EM["via3_ma"])
    return line, strap


def signal_inputs(circuit):
    return [port for port, direction, use in circuit.ports if direction == "INPUT" and use == "SIGNAL"]


def switch_order(netlist):
    """Return the switch row's instances left to right.

    Half the headers (the larger half) come first, then the always-on buffers, then the mode
    cells, then the fills, then the other headers. Buffers sort by the pins they drive, headers
    by their rated current, mode cells and fills by cell name, and equal keys keep their order in
    the netlist; instance names never count.
    """
    loads = {}
    for cell, name, pins in netlist.instances:
        circuit = block_netlist.circuit_of(cell)
        for pin in signal_inputs(circuit):
            if pins.get(pin):
                loads.setdefault(pins[pin], []).append(pin)
    headers, buffers, modes, fills = [], [], [], []
    for position, (cell, name, pins) in enumerate(netlist.instances):
        circuit = block_netlist.circuit_of(cell)
        if circuit.row != "switch":
            continue
        if not circuit.devices:
            fills.append(((cell, position), name))
        elif not circuit.switched_output:
            driven = [loads.get(net, []) for pin, net in pins.items() if net and pin not in signal_inputs(circuit)]
            buffers.append(((tuple(sorted(pin for group in driven for pin in group)), position), name))
        elif signal_inputs(circuit) == ["SLEEP"]:
            headers.append(((circuit.rated_ma, cell, position), name))
        else:
            modes.append(((cell, position), name))
    headers, buffers, modes, fills = ([name for _, name in sorted(group)] for group in (headers, buffers, modes, fills))
    left = math.ceil(len(headers) / 2)
    return headers[:left] + buffers + modes + fills + headers[left:]


def logic_rows(area_um2, row_width_um, tap_width_um):
    """Return (rows, rows needed) for the logic cells' area: the need at the utilisation, rounded up to even."""
    taps = math.ceil(row_width_um / T["tap_pitch_max"] - 1e-9)
    usable = row_width_um - taps * tap_width_um
    if usable <= 0:
        raise PlanError(f"a row of {row_width_um:.2f} um has no room beside its {taps} taps")
    needed = area_um2 / (PLAN["utilisation"] * usable * T["row_height"])
    rows = max(PLAN["least_rows"], 2 * math.ceil(needed / 2 - 1e-9))
    return rows, needed


def tap_sites(row_width_um):
    """Return the site index of each logic-row tap, nearest (k + 0.5) x W / n for n taps at most tap_pitch_max apart."""
    site = T["site_width"]
    count = math.ceil(row_width_um / T["tap_pitch_max"] - 1e-9)
    return [round(((index + 0.5) * row_width_um / count - site / 2) / site) for index in range(count)]


def strap_gaps(row_width_um):
    """Return the centres of the gaps between VPWR and VGND straps that take a KAPWR strap, left to right."""
    half = PLAN["strap_width"] / 2
    taken = []
    for offset in (PLAN["strap_offset"], PLAN["strap_offset"] + PLAN["strap_width"] + PLAN["strap_spacing"]):
        centre = offset
        while centre - half < row_width_um:
            taken.append((centre - half - PLAN["strap_spacing"], centre + half + PLAN["strap_spacing"]))
            centre += PLAN["strap_pitch"]
    gaps, left = [], 0.0
    for low, high in sorted(taken) + [(row_width_um, row_width_um)]:
        if low - left >= PLAN["kapwr_strap_width"] - 1e-9:
            gaps.append(snap((left + low) / 2))
        left = max(left, high)
    return gaps


def kapwr_straps(cells, row_width_um):
    """Return KAPWR strap centres that keep the line and each strap within their limits, with the worst loads.

    For n straps, strap k goes to the gap nearest (k + 0.5) x W / n; the least n whose spans and straps all hold is taken.
    """
    line_limit, strap_limit = kapwr_limits()
    gaps = strap_gaps(row_width_um)
    half = PLAN["kapwr_strap_width"] / 2
    for count in range(1, len(gaps) + 1):
        centres = [min(gaps, key=lambda gap: abs(gap - (index + 0.5) * row_width_um / count)) for index in range(count)]
        if len(set(centres)) < count:
            continue
        spans, loads = strap_loads(cells, [(centre - half, centre + half) for centre in centres], 0.0, row_width_um)
        worst_span = max(current for _, _, current in spans)
        worst_strap = max(current for _, _, current in loads)
        if worst_span <= line_limit + TOLERANCE and worst_strap <= strap_limit + TOLERANCE:
            return centres, worst_span, worst_strap
    total = overlap_sum(cells, 0.0, row_width_um)
    raise PlanError(f"no spread of KAPWR straps over the {len(gaps)} gaps of a {row_width_um:.2f} um row keeps "
                    f"{total:.3f} mA within {line_limit:.3f} mA on each line span and {strap_limit:.3f} mA on each strap")


def plan(netlist, top, lef_dir):
    """Return the floorplan of a block as a dict."""
    if netlist.module != top:
        raise PlanError(f"the netlist's module is {netlist.module}, not {top}")
    sizes = {}
    for cell, name, _ in netlist.instances:
        circuit = block_netlist.circuit_of(cell)
        if cell == circuits.PREFIX + "tap":
            raise PlanError(f"{name}: the flow places the logic rows' taps itself; take ogee__tap out of the netlist")
        if cell not in sizes:
            path = Path(lef_dir, f"{cell}.lef")
            if not path.is_file():
                raise PlanError(f"no LEF {path} for {cell}")
            width, height = macro_size(path)
            if abs(height - T["row_height"]) > GRID / 2:
                raise PlanError(f"{cell} is {height} um high, not the row's {T['row_height']} um")
            sizes[cell] = (width, circuit)
    tap_path = Path(lef_dir, f"{circuits.PREFIX}tap.lef")
    if not tap_path.is_file():
        raise PlanError(f"no LEF {tap_path} for the logic rows' taps")
    tap_width = macro_size(tap_path)[0]

    # switch row, in the order of the rule
    masters = {name: cell for cell, name, _ in netlist.instances}
    order = switch_order(netlist)
    if not order:
        raise PlanError(f"{top} has no switch-row cell")
    cells, x = [], 0.0
    for name in order:
        width, circuit = sizes[masters[name]]
        rating, carrying, step = switch_load(masters[name])
        cells.append((name, masters[name], x, x + width, rating, carrying, step))
        x = snap(x + width)
    row_width = x
    if not any(cell[4] for cell in cells):
        raise PlanError(f"the switch row of {top} holds no rated switch")
    ratings = [cell[2:] for cell in cells]
    vpwr_worst = check_vpwr(ratings, row_width)

    # logic rows and their taps
    area = sum(sizes[cell][0] * T["row_height"] for cell, _, _ in netlist.instances
               if sizes[cell][1].row == "logic")
    rows, needed = logic_rows(area, row_width, tap_width)
    straps, worst_span, worst_strap = kapwr_straps(ratings, row_width)
    return {
        "top": top,
        "row_width": row_width,
        "row_sites": round(row_width / T["site_width"]),
        "switch_order": order,
        "switch_cells": cells,
        "logic_area": area,
        "rows_needed": needed,
        "logic_rows": rows,
        "tap_sites": tap_sites(row_width),
        "kapwr_strap_x": straps,
        "worst_span_ma": worst_span,
        "worst_strap_ma": worst_strap,
        "vpwr_worst_ma": vpwr_worst,
        "vpwr_straps": len(vpwr_straps(row_width)),
        "vgnd_straps": len(vpwr_straps(row_width, vgnd_offset())),
    }


def summary(result):
    line_limit, strap_limit = kapwr_limits()
    taps = result["tap_sites"]
    return [
        f"switch row of {len(result['switch_order'])} cells, {result['row_width']:.2f} um: "
        + " ".join(cell[len(circuits.PREFIX):] for _, cell, *_ in result["switch_cells"]),
        f"logic {result['logic_area']:.1f} um2 needs {result['rows_needed']:.2f} rows at utilisation "
        f"{PLAN['utilisation']}, so {result['logic_rows']} logic rows",
        f"{len(taps)} taps in each logic row, {result['row_width'] / len(taps):.2f} um apart",
        f"KAPWR straps at {', '.join(f'{x:.2f}' for x in result['kapwr_strap_x'])} um; worst line span "
        f"{result['worst_span_ma']:.3f} mA of {line_limit:.3f}, worst strap {result['worst_strap_ma']:.3f} mA of {strap_limit:.3f}",
        f"worst VPWR rail span between straps {result['vpwr_worst_ma']:.3f} mA of "
        f"{T['rail_width'] * EM['met1_ma_per_um']:.3f}",
    ]


def write_tcl(result, netlist_path, path):
    lines = [f"# Generated by python -m ogee.floorplan from {netlist_path}; do not edit.",
             f"set top {result['top']}",
             f"set logic_rows {result['logic_rows']}",
             f"set row_sites {result['row_sites']}",
             f"set switch_order {{{' '.join(result['switch_order'])}}}",
             f"set tap_sites {{{' '.join(str(site) for site in result['tap_sites'])}}}",
             f"set place_density {PLAN['place_density']}"]
    lines += [f"set {key} {PLAN[key]}" for key in ("strap_width", "strap_pitch", "strap_offset", "strap_spacing",
                                                   "kapwr_strap_width", "kapwr_cuts")]
    lines.append(f"set vpwr_straps {result['vpwr_straps']}")
    lines.append(f"set vgnd_straps {result['vgnd_straps']}")
    lines.append(f"set kapwr_strap_x {{{' '.join(f'{x:.3f}' for x in result['kapwr_strap_x'])}}}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogee.floorplan", description="Plan a gated block's rows and straps.")
    parser.add_argument("netlist", help="structural Verilog of the block")
    parser.add_argument("--top", required=True, help="the block's module")
    parser.add_argument("--lef", default="build/lef", help="folder of the cells' LEF")
    parser.add_argument("--out", required=True, help="Tcl plan to write")
    args = parser.parse_args(argv)
    try:
        result = plan(block_netlist.read_netlist(args.netlist), args.top, args.lef)
    except (PlanError, block_netlist.NetlistError, circuits.RuleError) as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 2
    for line in summary(result):
        print(f"floorplan: {line}")
    write_tcl(result, args.netlist, args.out)
    print(f"floorplan: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
