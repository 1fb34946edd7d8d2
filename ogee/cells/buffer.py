"""Two-stage buffers."""

import math

from ogee import layers
from ogee.cells.logic import body_pins
from ogee.cells.fingers import contact_reach, kapwr_strap, kapwr_track, li_strip, to_rail_li, vpwr_strap
from ogee.cells.switch import first_column, kapwr_ntaps, sites_for
from ogee.checks import latchup
from ogee.draw import Canvas, gate, mcon_column, nearest_track, poly_contact, ptap_column, template, vt_region
from ogee.rules import EPS, KIT, TEMPLATE, RuleError, snap

T = TEMPLATE

# models the routine draws
N_MODELS = ("nfet_01v8",)
P_MODELS = ("pfet_01v8", "pfet_01v8_hvt")

# Least bottom of a p contact row, so that its li1 keeps li.3 from the li1 in the contact band
P_CONTACT_FLOOR = snap(T["band_li_y"][1] + KIT["li.3"] + KIT["li.5"] - KIT["licon.5c"])

# Lowest mcon of a p-source strap. The strap then keeps m1.2 from a wire on the first met1 track over the band, which
# a router needs to leave the X pin sideways.
FIRST_TRACK = snap(T["track_pitch"] / 2
                   + T["track_pitch"] * math.ceil((T["band_li_y"][1] - T["track_pitch"] / 2) / T["track_pitch"]))
STRAP_FLOOR = snap(FIRST_TRACK + KIT["m1.1"] / 2 + KIT["m1.2"] + KIT["m1.5"])


def contacted_pitch(length):
    """Distance between contact columns either side of one gate, at the standard-cell licon.11a."""
    return snap(KIT["licon.1"] + 2 * KIT["licon.11a"] + length)


def output_bar_top(p_top):
    """Return the top of the li1 bar that joins the output columns over p-diffusion reaching p_top."""
    strip_top = p_top - KIT["licon.5c"] + KIT["li.5"]
    return snap(strip_top + KIT["li.3"] + KIT["li.1"])


def refuse_sizes(circuit, n1, p1, n2, p2):
    """Refuse a buffer the routine cannot draw."""
    name = circuit.full_name
    if len({device.l for device in (n1, p1, n2, p2)}) != 1:
        raise RuleError(f"{name}: every device of a buffer must share one gate length")
    if n1.model != n2.model or n1.model not in N_MODELS or p1.model != p2.model or p1.model not in P_MODELS:
        raise RuleError(f"{name}: a buffer is drawn with {' or '.join(N_MODELS)} and one of {', '.join(P_MODELS)}, "
                        f"not {n1.model}, {n2.model}, {p1.model} and {p2.model}")
    if n1.fingers != 1 or p1.fingers != 1:
        raise RuleError(f"{name}: the first stage is drawn as one finger, not {n1.fingers} and {p1.fingers}")
    if n2.fingers != p2.fingers:
        raise RuleError(f"{name}: the second stage needs as many n as p fingers, not {n2.fingers} and {p2.fingers}")

    # The N1 contact sits on the second stage's second source column.
    if n2.fingers < 2:
        raise RuleError(f"{name}: the second stage needs at least 2 fingers, not {n2.fingers}")

    # hold the widths to the diffusion windows and leave room for the output bar under the VPWR rail's li1
    n_room = T["ndiff_y"][1] - T["ndiff_y"][0]
    for device in (n1, n2):
        if device.w > n_room + EPS:
            raise RuleError(f"{name}: {device.name} W = {device.w:.3f} um is past the {n_room:.2f} um "
                            f"n-diffusion window")
    p_room = T["pdiff_y"][1] - T["pdiff_y"][0]
    for device in (p1, p2):
        if device.w > p_room + EPS:
            raise RuleError(f"{name}: {device.name} W = {device.w:.3f} um is past the {p_room:.2f} um "
                            f"p-diffusion window")
    bar_limit = T["row_height"] - T["li_rail_width"] / 2 - KIT["li.3"]
    if n2.fingers > 2 and output_bar_top(T["pdiff_y"][0] + p2.w) > bar_limit + EPS:
        raise RuleError(f"{name}: {p2.name} W = {p2.w:.3f} um leaves no room for the output bar under the VPWR rail")


def output_pin(name, outputs, columns):
    """Return the output column and the track of the X pin, the nearest pair that keeps li.3 from the other columns."""
    half = KIT["li.1"] / 2
    pairs = sorted(((abs(nearest_track(x) - x), x, nearest_track(x)) for x in outputs))
    for _, x, track in pairs:
        low, high = min(x, track) - half, max(x, track) + half
        others = [other for other in columns if other != x]
        if all(high < other - half - KIT["li.3"] + EPS or low > other + half + KIT["li.3"] - EPS for other in others):
            return x, track
    raise RuleError(f"{name}: no li1 track for the X pin keeps li.3 from the columns beside it")


def band_reach(x, strips, band):
    """Return the span about the band that a li1 piece on x can fill, li.3 clear of the strips above and below."""
    half = KIT["li.1"] / 2
    near = [strip for strip in strips
            if strip[0] < x + half + KIT["li.3"] - EPS and strip[2] > x - half - KIT["li.3"] + EPS]
    low = max([strip[3] + KIT["li.3"] for strip in near if strip[3] <= band[0]], default=band[0])
    high = min([strip[1] - KIT["li.3"] for strip in near if strip[1] >= band[1]], default=band[1])
    return snap(min(low, band[0])), snap(max(high, band[1]))


def strap_span(strip):
    """Return the part of a p-source strip that its strap contacts: above STRAP_FLOOR where a cut fits there."""
    if strip[3] - STRAP_FLOOR < KIT["ct.1"] - EPS:
        return strip
    return (strip[0], max(strip[1], STRAP_FLOOR), strip[2], strip[3])


def contact_column(cv, x, y0, y1, p_side):
    if p_side:
        y0 = max(y0, P_CONTACT_FLOOR)
    return li_strip(cv, x, y0, y1)


def diffusion(cv, left, right, first, second, split):
    """Draw one side's diffusion, the stages' strips meeting at the shared source column.

    first and second are the stages' (bottom, top). Where they differ, the taller strip stops poly.4 short of
    the other stage's gate. split gives the shared column, the first stage's gate right edge and the
    second stage's gate left edge.
    """
    source, a_right, b_left = split
    reach = contact_reach()
    tall_first = first[1] - first[0] > second[1] - second[0] + EPS
    tall_second = second[1] - second[0] > first[1] - first[0] + EPS
    first_end = b_left - KIT["poly.4"] if tall_first else source + reach
    second_start = a_right + KIT["poly.4"] if tall_second else source - reach
    cv.rect(layers.DIFF, left, first[0], first_end, first[1])
    cv.rect(layers.DIFF, second_start, second[0], right, second[1])
    return (max(first[0], second[0]), min(first[1], second[1]))


def buffer(circuit):
    n1, p1, n2, p2 = (circuit.device(name) for name in ("MN1", "MP1", "MN2", "MP2"))
    refuse_sizes(circuit, n1, p1, n2, p2)
    always_on = circuit.always_on
    fingers = n2.fingers
    length = n1.l
    pitch = contacted_pitch(length)
    reach = contact_reach()

    # place the columns: N1 drain, the source both stages share, then the second stage
    x0 = first_column() if always_on else snap(T["diff_edge"] + reach)
    gate_a = snap(x0 + pitch / 2)
    stepped = abs(n1.w - n2.w) > EPS or abs(p1.w - p2.w) > EPS
    gap = KIT["poly.4"] + KIT["poly.7"] if stepped else pitch - length
    source = snap(gate_a + (length + gap) / 2)
    gates_b = [snap(gate_a + length + gap + k * pitch) for k in range(fingers)]
    columns = [x0, source] + [snap(x + pitch / 2) for x in gates_b]
    left = x0 - reach
    right = columns[-1] + reach
    a_right = gate_a + length / 2
    b_left = gates_b[0] - length / 2
    edge = max(right + T["diff_edge"], gates_b[-1] + length / 2 + T["gate_edge"])
    cv = Canvas(circuit.full_name, sites_for(edge))

    # draw the diffusion, n strips hanging from the band and p strips standing on it
    top_n = T["ndiff_y"][1]
    bottom_p = T["pdiff_y"][0]
    n_first, n_second = (top_n - n1.w, top_n), (top_n - n2.w, top_n)
    p_first, p_second = (bottom_p, bottom_p + p1.w), (bottom_p, bottom_p + p2.w)
    split = (source, a_right, b_left)
    n_shared = diffusion(cv, left, right, n_first, n_second, split)
    p_shared = diffusion(cv, left, right, p_first, p_second, split)

    # draw the gates
    gate(cv, gate_a, length, n_first[0], p_first[1])
    for x in gates_b:
        gate(cv, x, length, n_second[0], p_second[1])

    # contact every column
    ranges = [(n_first, p_first), (n_shared, p_shared)] + [(n_second, p_second)] * fingers
    strips = [(contact_column(cv, x, *n_y, False), contact_column(cv, x, *p_y, True))
              for x, (n_y, p_y) in zip(columns, ranges)]
    outputs = columns[2::2]
    p_on_li = not always_on and len(outputs) == 1

    # tie the sources, n to VGND and p to KAPWR or VPWR
    for x, (n_strip, p_strip) in list(zip(columns, strips))[1::2]:
        to_rail_li(cv, n_strip, top=False)
        if always_on:
            kapwr_strap(cv, x, strap_span(p_strip))
        elif p_on_li:
            to_rail_li(cv, p_strip, top=True)
        else:
            vpwr_strap(cv, x, strap_span(p_strip))

    # join the output drains through the band, and over the p sources where there are several
    for n_strip, p_strip in strips[2::2]:
        cv.rect(layers.LI1, n_strip[0], n_strip[1], n_strip[2], p_strip[3])
    output_top = max(p_strip[3] for _, p_strip in strips[2::2])
    if len(outputs) > 1:
        bar_bottom = output_bar_top(p_second[1]) - KIT["li.1"]
        output_top = bar_bottom + KIT["li.1"]
        half = KIT["li.1"] / 2
        for x, (_, p_strip) in zip(outputs, strips[2::2]):
            cv.rect(layers.LI1, x - half, p_strip[1], x + half, output_top)
        cv.rect(layers.LI1, outputs[0] - half, bar_bottom, outputs[-1] + half, output_top)

    band = T["band_li_y"]
    bar = T["poly_bar_y"]
    half_li = KIT["li.1"] / 2

    # contact input A at the N1 column
    poly_contact(cv, x0)
    cv.rect(layers.POLY, x0, bar[0], a_right, bar[1])
    pin_a = nearest_track(source)
    cv.rect(layers.LI1, x0 - half_li, band[0], pin_a + half_li, band[1])

    # Pin A on the track by the shared source, stretched out of the band as far as li.3 from the source strips
    # lets it go, so that a router's via has more than one row of the met1 grid to land on.
    reach_a = band_reach(pin_a, [strip for pair in strips for strip in pair], band)
    cv.rect(layers.LI1, pin_a - half_li, reach_a[0], pin_a + half_li, reach_a[1])
    cv.track_pin("A", pin_a, *reach_a)

    # contact the second stage's gates on its second source column
    x_n1 = columns[3]
    poly_contact(cv, x_n1)
    cv.rect(layers.POLY, b_left, bar[0], gates_b[-1] + length / 2, bar[1])

    # Run N1 on met1 from both first-column drains along the n level to that contact, so that the band stays
    # free for the A and X pins. The contact's pad is narrow in x and long in y, so that a via pad of either
    # orientation on the X pin beside it keeps m1.2.
    n_pad, _ = mcon_column(cv, x0, strips[0][0][1], strips[0][0][3])
    p_pad, _ = mcon_column(cv, x0, strips[0][1][1], strips[0][1][3])
    side = KIT["ct.1"] / 2 + KIT["m1.4"]
    cv.rect(layers.MET1, x0 - side, n_pad[1], x0 + side, p_pad[3])
    size = KIT["ct.1"]
    contact_y = T["pc_y"]
    cv.rect(layers.MCON, x_n1 - size / 2, contact_y[0], x_n1 + size / 2, contact_y[1])
    cv.rect(layers.MET1, x0 - side, n_pad[1], x_n1 + side, n_pad[3])
    riser_top = snap(contact_y[1] + KIT["m1.5"])
    cv.rect(layers.MET1, x_n1 - side, n_pad[1], x_n1 + side, riser_top)

    # refuse a p-source strap that would come within m1.2 of the contact's pad
    strap_bottom = strap_span(strips[3][1])[1] - KIT["m1.5"]
    if (always_on or not p_on_li) and riser_top + KIT["m1.2"] > strap_bottom + EPS:
        raise RuleError(f"{cv.name}: the N1 contact pad at y = {riser_top:.3f} um is within m1.2 of the "
                        f"p-source strap above it")

    # pin X over the whole output column, widened to cover its track
    x_out, pin_x = output_pin(cv.name, outputs, columns)
    column = strips[columns.index(x_out)][0]
    pin_left = min(column[0], pin_x - half_li)
    pin_right = max(column[2], pin_x + half_li)
    cv.rect(layers.LI1, pin_left, column[1], pin_right, output_top)
    cv.pin(layers.LI1, "X", pin_left, column[1], pin_right, output_top)

    # mark the hvt gates
    if p2.model == "pfet_01v8_hvt":
        margin = KIT["hvtp.3"]
        vt_region(cv, layers.HVTP, gate_a - length / 2 - margin, gates_b[-1] + length / 2 + margin)

    # tie the bodies and draw KAPWR in a switch row, or label the bodies in a logic row
    if always_on:
        cv.ntaps = kapwr_ntaps(cv)
        ptap_column(cv, T["diff_edge"], T["diff_edge"] + KIT["licon.1"])
        kapwr_track(cv)
        template(cv)
        latchup.check(cv)
    else:
        template(cv)
        body_pins(cv)
    return cv
