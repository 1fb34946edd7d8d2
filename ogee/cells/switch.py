"""Header and multi-mode header cells."""

import math

from ogee import layers
from ogee.cells.fingers import (column_pitch, contact_reach, finger_row, gate_drop, kapwr_strap, kapwr_track,
                              li_strip, to_rail_li, vpwr_strap)
from ogee.cells.stack import MAX_STRIPS, drop_to_contact, gate_contact_x, mode_pin, plan, series_stack
from ogee.checks import latchup
from ogee.draw import Canvas, nearest_track, ntap_column, poly_contact, ptap_column, template, vt_region
from ogee.rules import EPS, GRID, KIT, TEMPLATE, RuleError, latchup_reach, snap

T = TEMPLATE


def first_column():
    """x of the first contact column, past the KAPWR n-tap at the left edge."""
    tap_right = T["diff_edge"] + KIT["licon.1"]
    return snap(tap_right + KIT["difftap.3"] + contact_reach())


def sites_for(right_edge):
    return math.ceil(snap(right_edge) / T["site_width"] - EPS)


def kapwr_ntap(cv, x0):
    """Tie the nwell to KAPWR with an n-tap column from x0."""
    strip = ntap_column(cv, x0, x0 + KIT["licon.1"])
    return kapwr_strap(cv, x0 + KIT["licon.1"] / 2, strip)


def p_spans(cv):
    """Return the x spans of the p-diffusion drawn so far, overlapping ones merged, in order."""

    # collect diffusion in the nwell band
    spans = []
    for polygon in cv.cell.polygons:
        (x0, y0), (x1, _) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) != layers.DIFF or y0 < T["nwell_y"] - EPS:
            continue
        spans.append((snap(x0), snap(x1)))

    # merge spans that overlap
    merged = []
    for x0, x1 in sorted(spans):
        if merged and x0 < merged[-1][1] + EPS:
            merged[-1] = (merged[-1][0], max(merged[-1][1], x1))
        else:
            merged.append((x0, x1))
    return merged


def gap_taps(spans):
    """Return the left edges of n-taps that fit between p-diffusions, difftap.3 clear of both."""
    size = KIT["licon.1"]
    space = KIT["difftap.3"]
    taps = []
    for (_, left), (right, _) in zip(spans, spans[1:]):
        slack = right - left - 2 * space - size
        if slack > -EPS:
            taps.append(snap(left + space + math.floor(slack / 2 / GRID + EPS) * GRID))
    return taps


def first_uncovered(spans, taps, reach):
    """Return the least x of p-diffusion out of reach of every tap, or None."""
    reaches = sorted((x - reach, x + KIT["licon.1"] + reach) for x in taps)
    for x0, x1 in spans:
        point = x0
        for low, high in reaches:
            if low > point + EPS:
                break
            point = max(point, high)
        if point < x1 - EPS:
            return point
    return None


def cover(spans, candidates, reach):
    """Add taps from the candidates to the left-edge tap until every span is in reach.

    A candidate is a range of left edges (least, greatest), one place when both are equal. Each step takes the
    rightmost place that reaches the first uncovered point, which needs the fewest taps.
    Return the taps, or None and the point that no candidate reaches.
    """
    size = KIT["licon.1"]
    taps = [T["diff_edge"]]
    while (point := first_uncovered(spans, taps, reach)) is not None:
        reaching = []
        for low, high in candidates:
            x = min(high, snap(math.floor((point + reach) / GRID + EPS) * GRID))
            if x > low - EPS and x not in taps and x - reach < point + EPS and x + size + reach > point + EPS:
                reaching.append(x)
        if not reaching:
            return None, point
        taps.append(max(reaching))
    return sorted(taps), None


def places(xs):
    """Return fixed tap places as candidates for cover."""
    return [(x, x) for x in xs]


def kapwr_ntaps(cv):
    """Tie the nwell to KAPWR with n-taps near enough to every p-diffusion for LU.3; return their left edges.

    The left-edge tap is always drawn. Taps between p-diffusions cost no width, so they are tried before a
    tap at the right edge, which may widen the cell. Taps over a diffusion strip, in the room that its drawing
    left, come last: they are needed only where one strip is too long for taps at its ends.
    """
    reach = latchup_reach()
    spans = p_spans(cv)
    columns = gap_taps(spans)
    taps, point = cover(spans, places(columns), reach)

    # add a tap at the right edge, widening the cell if it must
    if taps is None:
        sites = max(cv.sites, sites_for(spans[-1][1] + KIT["difftap.3"] + KIT["licon.1"] + T["diff_edge"]))
        right = snap(sites * T["site_width"] - T["diff_edge"] - KIT["licon.1"])
        columns.append(right)
        taps, point = cover(spans, places(columns), reach)

        # add taps over the diffusion where the edge taps leave some out of reach
        if taps is None and cv.tap_room:
            rooms = [(low, high) for low, high, _ in cv.tap_room]
            taps, point = cover(spans, places(columns) + rooms, reach)
        if taps is None:
            raise RuleError(f"{cv.name}: no KAPWR n-tap fits within {reach:.3f} um of the p-diffusion at "
                            f"x = {point:.3f} um (LU.3)")
        if right in taps:
            cv.widen(sites)

    # draw the taps, as columns unless placed over the diffusion
    for x0 in taps:
        if x0 == T["diff_edge"] or x0 in columns:
            kapwr_ntap(cv, x0)
        else:
            bottom = next(y for low, high, y in cv.tap_room if low - EPS < x0 < high + EPS)
            kapwr_overtap(cv, x0, bottom)
    return taps


def kapwr_overtap(cv, x0, y0):
    """Tie the nwell to KAPWR with an n-tap lying over a diffusion strip, its contact's left edge at x0."""
    size = KIT["licon.1"]

    # lengthen the tap past licon.7 where a tap one contact high would fall under nsd.10b
    short = (KIT["nsd.10b"] / size - size) / 2
    end = max(KIT["licon.7"], snap(math.ceil(short / GRID - EPS) * GRID))
    box = cv.rect(layers.TAP, x0 - end, y0, x0 + size + end, y0 + size)
    cv.tap_patches["ntap_box"].append(box)

    # contact the tap and strap it up to the KAPWR track
    cv.rect(layers.LICON, x0, y0, x0 + size, y0 + size)
    strip = cv.rect(layers.LI1, x0 - KIT["li.5"], y0, x0 + size + KIT["li.5"], y0 + size)
    return kapwr_strap(cv, x0 + size / 2, strip)


def leave_tap_room(cv, columns, y_diff):
    """Offer kapwr_ntaps room for n-taps over a diffusion strip, between the straps of its contact columns.

    The room is kept as (least, greatest contact left edge, tap bottom). None is offered where a tap and its
    KAPWR strap would not fit under the VPWR rail.
    """
    size = KIT["licon.1"]

    # clear the diffusion, the gate ends and the p-implant around the diffusion
    bottom = snap(y_diff + max(KIT["difftap.3"], KIT["poly.8"] + KIT["poly.5"], 2 * KIT["nsd.5a"]))
    rail = cv.height - T["rail_width"] / 2 - KIT["m1.2"]
    if bottom + size > T["ntap_y"][1] + EPS or bottom + size + KIT["m1.5"] > rail + EPS:
        return

    # keep the tap's KAPWR strap m1.2 from each column's strap, both taken at the wider KAPWR strap
    clear = 2 * (KIT["via.1a"] / 2 + KIT["via.4a"]) + KIT["m1.2"]
    for left, right in zip(columns, columns[1:]):
        low = snap(left + clear - size / 2)
        high = snap(right - clear - size / 2)
        if high > low - EPS:
            cv.tap_room.append((low, high, bottom))


def substrate_ptap(cv, x0, x1):
    """Tie the substrate to VGND with a p-tap along the bottom."""
    ptap_column(cv, x0, x1)


def main_switch(cv, device, x_first):
    """Draw the hvt main switch; return its columns and diffusion right edge."""
    if device.fingers % 2:
        raise RuleError(f"{cv.name}: the main switch needs an even number of fingers, not {device.fingers}")
    y0 = T["pdiff_y"][0]
    y1 = y0 + device.w
    if y1 > T["pdiff_y"][1] + EPS:
        raise RuleError(f"{cv.name}: finger width {device.w} um exceeds the p-diffusion window")
    columns = finger_row(cv, x_first, device.fingers, device.l, y0, y1)
    pitch = column_pitch(device.l)

    # sources to KAPWR, drains to VPWR
    for k, x in enumerate(columns):
        strip = li_strip(cv, x, y0, y1)
        if k % 2 == 0:
            kapwr_strap(cv, x, strip)
        else:
            to_rail_li(cv, strip, top=True)
            vpwr_strap(cv, x, strip)

    # gates joined by a poly bar in the contact band
    for k in range(device.fingers):
        gate_drop(cv, columns[k] + pitch / 2, device.l, y0)
    bar = T["poly_bar_y"]
    cv.rect(layers.POLY, columns[0], bar[0], columns[-1], bar[1])
    pads = [poly_contact(cv, x) for x in columns[0::2]]
    cv.rect(layers.LI1, pads[0][0], pads[0][1], pads[-1][2], pads[-1][3])
    pin_x = nearest_track(columns[len(columns) // 2])
    cv.track_pin(device.gate, pin_x, *T["band_li_y"])

    reach = contact_reach()
    left = columns[0] - reach
    right = columns[-1] + reach
    vt_region(cv, layers.HVTP, left - KIT["hvtp.3"], right + KIT["hvtp.3"])
    return columns, right


def main_right_edge(main):
    """Right edge of the main switch's diffusion."""
    return first_column() + main.fingers * column_pitch(main.l) + contact_reach()


def switch_cell(circuit, right_edge, draw_modes=None):
    """Draw a header: main switch, any mode devices, body ties and the KAPWR track."""
    cv = Canvas(circuit.full_name, sites_for(right_edge))
    main_switch(cv, circuit.device("MMAIN"), first_column())
    if draw_modes:
        draw_modes(cv)
    cv.ntaps = kapwr_ntaps(cv)
    substrate_ptap(cv, T["diff_edge"], cv.width - T["diff_edge"])
    kapwr_track(cv)
    template(cv)
    latchup.check(cv)
    return cv


def header(circuit):
    right = main_right_edge(circuit.device("MMAIN"))
    return switch_cell(circuit, right + KIT["hvtp.3"] + T["vt_edge"])


def mode_chains(circuit):
    """Return the lvt mode devices grouped by their mode pin, in the order of the device list."""
    chains = {}
    for device in circuit.devices:
        if device.model == "pfet_01v8_lvt":
            chains.setdefault(device.gate, []).append(device)
    return list(chains.values())


def gate_spans(x0, chain):
    """Return the gate spans of a series chain from x0, each gate poly.2 from the next."""
    spans = []
    for device in chain:
        spans.append((snap(x0), snap(x0 + device.l)))
        x0 = spans[-1][1] + KIT["poly.2"]
    return spans


def mode_layout(chains, x_left):
    """Place a mode row from x_left; return its drain, source and drain columns and each chain's gate spans.

    The first chain runs from a VPWR drain to the shared KAPWR source, the second from there to the other drain.
    """
    if len(chains) != 2:
        raise RuleError(f"a mode row holds two modes, not {len(chains)}")
    gap = KIT["licon.1"] / 2 + KIT["licon.11"]
    first, second = chains
    drain_a = snap(x_left + contact_reach())
    gates_a = gate_spans(drain_a + gap, first)
    source = snap(gates_a[-1][1] + gap)
    gates_b = gate_spans(source + gap, second)
    drain_b = snap(gates_b[-1][1] + gap)
    return (drain_a, source, drain_b), (gates_a, gates_b)


def mode_row(cv, chains, x_left):
    """Draw two lvt mode chains on one diffusion strip sharing a KAPWR source; return the diffusion right edge.

    The diffusion between gates of a chain is left without contacts, so each chain is one series stack.
    """
    y0 = T["pdiff_y"][0]
    widths = {device.w for chain in chains for device in chain}
    if len(widths) != 1:
        raise RuleError(f"{cv.name}: mode devices in one row must share a width")
    y1 = y0 + widths.pop()
    reach = contact_reach()

    # one diffusion strip under both chains
    (drain_a, source, drain_b), spans = mode_layout(chains, x_left)
    cv.rect(layers.DIFF, drain_a - reach, y0, drain_b + reach, y1)

    # contacts and straps
    kapwr_strap(cv, source, li_strip(cv, source, y0, y1))
    for x in (drain_a, drain_b):
        strip = li_strip(cv, x, y0, y1)
        vpwr_strap(cv, x, strip)

    # gates of each chain, tied to one contact
    for chain, gates in zip(chains, spans):
        for g0, g1 in gates:
            cv.rect(layers.POLY, g0, y0 - KIT["poly.8"], g1, y1 + KIT["poly.8"])
        x = gate_contact_x(gates)
        poly_contact(cv, x)
        drop_to_contact(cv, gates, x, y0)
        mode_pin(cv, chain[0].gate, x)

    # offer room for n-taps over the gates, then mark the lvtn region
    leave_tap_room(cv, (drain_a, source, drain_b), y1)
    right = drain_b + reach
    vt_region(cv, layers.LVTN, x_left - KIT["lvtn.4b"], right + KIT["lvtn.4b"])
    return right


def mode_start(circuit):
    """x of the first mode device's diffusion, clear of the hvt region by hvtp and lvtn spacing."""
    main_right = main_right_edge(circuit.device("MMAIN"))
    return snap(main_right + KIT["hvtp.3"] + KIT["hvtp.2"] + KIT["lvtn.4b"])


def mmhead_2m(circuit):
    chains = mode_chains(circuit)
    x_mode = mode_start(circuit)

    # size the cell to the mode row's right drain
    (_, _, drain), _ = mode_layout(chains, x_mode)
    right = drain + contact_reach()
    return switch_cell(circuit, right + KIT["lvtn.4b"] + T["vt_edge"], lambda cv: mode_row(cv, chains, x_mode))


# Mode pins of mmhead_4m: the two strongest modes share a row, the two stacks follow
ROW_PINS = ("MODE3B", "MODE2B")
STACK_PINS = ("MODE1B", "MODE0B")


def stack_gap():
    """Space between two p-diffusions that holds an n-tap difftap.3 from both."""
    return snap(2 * KIT["difftap.3"] + KIT["licon.1"])


def mmhead_4m(circuit, max_strips=MAX_STRIPS):
    """Draw mmhead_4m: nap and slumber on one strip sharing a source, then the sleep and dream stacks.

    With max_strips 1 every stack lies in a line, which gives the width the cell would need unfolded.
    """
    chains = {chain[0].gate: chain for chain in mode_chains(circuit)}
    missing = [pin for pin in ROW_PINS + STACK_PINS if pin not in chains]
    if missing or len(chains) != len(ROW_PINS + STACK_PINS):
        raise RuleError(f"{circuit.name}: mode devices on {sorted(chains)}, not on {sorted(ROW_PINS + STACK_PINS)}")
    row = [chains[pin] for pin in ROW_PINS]
    x_mode = mode_start(circuit)

    # place the stacks after the row, an n-tap's room apart
    (_, _, drain), _ = mode_layout(row, x_mode)
    right = drain + contact_reach()
    starts = []
    for pin in STACK_PINS:
        starts.append(snap(right + stack_gap()))
        chain = chains[pin]
        right = stack_plan(chain, starts[-1], max_strips).right

    def draw_modes(cv):
        mode_row(cv, row, x_mode)
        for pin, x_left in zip(STACK_PINS, starts):
            found = series_stack(cv, chains[pin], x_left, max_strips)
            if found.strips == 1:
                leave_tap_room(cv, (found.source, found.far), found.top)
        vt_region(cv, layers.LVTN, x_mode - KIT["lvtn.4b"], right + KIT["lvtn.4b"])

    return switch_cell(circuit, right + KIT["lvtn.4b"] + T["vt_edge"], draw_modes)


def stack_plan(chain, x_left, max_strips):
    device = chain[0]
    return plan(len(chain), device.w, device.l, x_left, max_strips)
