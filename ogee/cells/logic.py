"""Logic-row cells."""

from ogee import layers
from ogee.cells.fingers import column_pitch, contact_reach, li_strip, to_rail_li
from ogee.draw import Canvas, gate, poly_contact, ntap_column, ptap_column, template, track_x
from ogee.rules import KIT, TEMPLATE, snap

T = TEMPLATE


def body_pins(cv):
    """Label the nwell and substrate of a cell without taps."""
    half = KIT["li.1"] / 2
    x = track_x(0)
    cv.pin(layers.NWELL, "VPB", x - half, cv.height - half, x + half, cv.height + half)
    cv.rect(layers.PWELL_PIN, x - half, -half, x + half, half)
    cv.label(layers.PWELL_LABEL, "VNB", x, 0)


def device_pair(cv, n, p):
    """Draw an n and a p device on one gate at the middle track; return the left and right columns and both y spans."""
    length = n.l
    x_gate = track_x(1)
    half_pitch = column_pitch(length) / 2
    left = snap(x_gate - half_pitch)
    right = snap(x_gate + half_pitch)
    reach = contact_reach()
    n_y = (T["ndiff_y"][1] - n.w, T["ndiff_y"][1])
    p_y = (T["pdiff_y"][0], T["pdiff_y"][0] + p.w)
    cv.rect(layers.DIFF, left - reach, n_y[0], right + reach, n_y[1])
    cv.rect(layers.DIFF, left - reach, p_y[0], right + reach, p_y[1])
    gate(cv, x_gate, length, n_y[0], p_y[1])
    return left, right, n_y, p_y


def gate_contact(cv, length):
    """Contact the middle track's gate left of it, in the contact band; return the li1 pad."""
    x_contact = snap(T["poly_edge"] + KIT["licon.8"] + KIT["licon.1"] / 2)
    pad = poly_contact(cv, x_contact)
    cv.rect(layers.POLY, x_contact, T["poly_bar_y"][0], track_x(1) + length / 2, T["poly_bar_y"][1])
    return pad


def inv_1(circuit):
    cv = Canvas(circuit.full_name, 3)
    n = circuit.device("MN")
    p = circuit.device("MP")

    # devices around the middle track
    source, drain, n_y, p_y = device_pair(cv, n, p)

    # sources to the rails
    to_rail_li(cv, li_strip(cv, source, *n_y), top=False)
    to_rail_li(cv, li_strip(cv, source, *p_y), top=True)

    # drains joined through the band
    n_drain = li_strip(cv, drain, *n_y)
    p_drain = li_strip(cv, drain, *p_y)
    cv.rect(layers.LI1, n_drain[0], n_drain[1], n_drain[2], p_drain[3])
    x_out = track_x(2)
    band = T["band_li_y"]
    cv.rect(layers.LI1, n_drain[0], band[0], x_out + KIT["li.1"] / 2, band[1])
    cv.track_pin("Y", x_out, *band)

    # input contact left of the gate
    pad = gate_contact(cv, n.l)
    x_pin = track_x(0)
    cv.rect(layers.LI1, x_pin - KIT["li.1"] / 2, pad[1], pad[2], pad[3])
    cv.track_pin("A", x_pin, pad[1], pad[3])

    template(cv)
    body_pins(cv)
    return cv


def tap(circuit):
    cv = Canvas(circuit.full_name, 1)
    x = track_x(0)
    half = KIT["licon.1"] / 2

    # p-tap to VGND, n-tap to VPWR
    ptap_column(cv, x - half, x + half)
    strip = ntap_column(cv, x - half, x + half)
    to_rail_li(cv, strip, top=True)

    template(cv, with_npc=False)
    return cv
