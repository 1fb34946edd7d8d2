"""Header and multi-mode header cells."""

import math

from ogee import layers
from ogee.cells.stack import (column_pitch, contact_reach, finger_row, gate_drop, kapwr_strap, kapwr_track,
                              li_strip, to_rail_li, vpwr_strap)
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

    Each step takes the rightmost candidate that reaches the first uncovered point, which needs the fewest taps.
    Return the taps, or None and the point that no candidate reaches.
    """
    size = KIT["licon.1"]
    taps = [T["diff_edge"]]
    while (point := first_uncovered(spans, taps, reach)) is not None:
        reaching = [x for x in candidates
                    if x not in taps and x - reach < point + EPS and x + size + reach > point + EPS]
        if not reaching:
            return None, point
        taps.append(max(reaching))
    return sorted(taps), None


def kapwr_ntaps(cv):
    """Tie the nwell to KAPWR with n-taps near enough to every p-diffusion for LU.3; return their left edges.

    The left-edge tap is always drawn. Taps between p-diffusions cost no width, so they are tried before a
    tap at the right edge, which may widen the cell.
    """
    reach = latchup_reach()
    spans = p_spans(cv)
    free = gap_taps(spans)
    taps, point = cover(spans, free, reach)

    # add a tap at the right edge, widening the cell if it must
    if taps is None:
        sites = max(cv.sites, sites_for(spans[-1][1] + KIT["difftap.3"] + KIT["licon.1"] + T["diff_edge"]))
        right = snap(sites * T["site_width"] - T["diff_edge"] - KIT["licon.1"])
        taps, point = cover(spans, free + [right], reach)
        if taps is None:
            raise RuleError(f"{cv.name}: no KAPWR n-tap fits within {reach:.3f} um of the p-diffusion at "
                            f"x = {point:.3f} um (LU.3)")
        if right in taps:
            cv.widen(sites)

    # draw the taps
    for x0 in taps:
        kapwr_ntap(cv, x0)
    return taps


def substrate_ptap(cv, x0, x1):
    """Tie the substrate to VGND with a p-tap along the bottom."""
    ptap_column(cv, x0, x1)


def main_switch(cv, device, x_first):
    """Draw the hvt main switch; return its columns, diffusion right edge and cut counts."""
    if device.fingers % 2:
        raise RuleError(f"{cv.name}: the main switch needs an even number of fingers, not {device.fingers}")
    y0 = T["pdiff_y"][0]
    y1 = y0 + device.w
    if y1 > T["pdiff_y"][1] + EPS:
        raise RuleError(f"{cv.name}: finger width {device.w} um exceeds the p-diffusion window")
    columns = finger_row(cv, x_first, device.fingers, device.l, y0, y1)
    pitch = column_pitch(device.l)
    counts = {"kapwr_mcon": 0, "kapwr_via": 0, "vpwr_mcon": 0}

    # sources to KAPWR, drains to VPWR
    for k, x in enumerate(columns):
        strip = li_strip(cv, x, y0, y1)
        if k % 2 == 0:
            mcons, vias = kapwr_strap(cv, x, strip)
            counts["kapwr_mcon"] += mcons
            counts["kapwr_via"] += vias
        else:
            to_rail_li(cv, strip, top=True)
            counts["vpwr_mcon"] += vpwr_strap(cv, x, strip)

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
    return columns, right, counts


def main_right_edge(main):
    """Right edge of the main switch's diffusion."""
    return first_column() + main.fingers * column_pitch(main.l) + contact_reach()


def switch_cell(circuit, right_edge, modes=(), x_mode=0):
    """Draw a header: main switch, any mode devices, body ties and the KAPWR track."""
    cv = Canvas(circuit.full_name, sites_for(right_edge))
    _, _, cv.counts = main_switch(cv, circuit.device("MMAIN"), first_column())
    if modes:
        mode_row(cv, modes, x_mode)
    cv.ntaps = kapwr_ntaps(cv)
    substrate_ptap(cv, T["diff_edge"], cv.width - T["diff_edge"])
    kapwr_track(cv)
    template(cv)
    latchup.check(cv)
    return cv


def header(circuit):
    right = main_right_edge(circuit.device("MMAIN"))
    return switch_cell(circuit, right + KIT["hvtp.3"] + T["vt_edge"])


def mode_row(cv, devices, x_left):
    """Draw lvt mode devices in one row sharing a KAPWR source; return the diffusion right edge."""
    y0 = T["pdiff_y"][0]
    widths = {device.w for device in devices}
    if len(widths) != 1:
        raise RuleError(f"{cv.name}: mode devices in one row must share a width")
    y1 = y0 + widths.pop()
    reach = contact_reach()
    gap = KIT["licon.1"] / 2 + KIT["licon.11"]

    # columns: drain, gate, shared source, gate, drain
    first, second = devices
    drain_a = snap(x_left + reach)
    gate_a = (snap(drain_a + gap), snap(drain_a + gap + first.l))
    source = snap(gate_a[1] + gap)
    gate_b = (snap(source + gap), snap(source + gap + second.l))
    drain_b = snap(gate_b[1] + gap)
    cv.rect(layers.DIFF, drain_a - reach, y0, drain_b + reach, y1)

    # contacts and straps
    kapwr_strap(cv, source, li_strip(cv, source, y0, y1))
    for x in (drain_a, drain_b):
        strip = li_strip(cv, x, y0, y1)
        vpwr_strap(cv, x, strip)

    # gates, each dropped to its own contact
    for device, (g0, g1) in ((first, gate_a), (second, gate_b)):
        cv.rect(layers.POLY, g0, y0 - KIT["poly.8"], g1, y1 + KIT["poly.8"])
        x = nearest_track((g0 + g1) / 2)
        half = KIT["licon.1"] / 2 + KIT["licon.8"]
        if x - half < g0 or x + half > g1:
            x = snap((g0 + g1) / 2)
        poly_contact(cv, x)
        cv.rect(layers.POLY, x - half, T["poly_bar_y"][1] - KIT["licon.8"], x + half, y0 - KIT["poly.8"])
        mode_pin(cv, device.gate, x)

    right = drain_b + reach
    vt_region(cv, layers.LVTN, x_left - KIT["lvtn.4b"], right + KIT["lvtn.4b"])
    return right


def mode_pin(cv, net, x):
    """Pin a mode input whose contact sits off a track, by widening its li1 to the nearest track."""
    track = nearest_track(x)
    half = KIT["li.1"] / 2
    band = T["band_li_y"]
    cv.rect(layers.LI1, min(x, track) - half, band[0], max(x, track) + half, band[1])
    cv.track_pin(net, track, *band)


def mmhead_2m(circuit):
    modes = [circuit.device("MDREAM"), circuit.device("MSLEEP")]

    # mode devices clear of the hvt region by hvtp and lvtn spacing
    main_right = main_right_edge(circuit.device("MMAIN"))
    x_mode = snap(main_right + KIT["hvtp.3"] + KIT["hvtp.2"] + KIT["lvtn.4b"])
    length = contact_reach() * 2 + 4 * (KIT["licon.1"] / 2 + KIT["licon.11"]) + sum(d.l for d in modes)
    return switch_cell(circuit, x_mode + length + KIT["lvtn.4b"] + T["vt_edge"], modes, x_mode)
