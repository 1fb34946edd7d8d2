"""Tie cells."""

from ogee import layers
from ogee.cells.logic import body_pins, device_pair, gate_contact
from ogee.cells.fingers import li_strip, to_rail_li
from ogee.draw import Canvas, template, track_x
from ogee.rules import KIT, TEMPLATE, RuleError

T = TEMPLATE


def tie(circuit):
    """Draw tiehi or tielo, with the diode's drain in the left column and the output in the right."""
    n = circuit.device("MN")
    p = circuit.device("MP")
    if n.gate != p.gate or n.gate not in (n.drain, p.drain):
        raise RuleError(f"{circuit.full_name}: no diode-connected device holds the shared gate")
    diode_is_n = n.drain == n.gate
    output = p.drain if diode_is_n else n.drain
    cv = Canvas(circuit.full_name, 3)

    # devices around the middle track
    left, right, n_y, p_y = device_pair(cv, n, p)

    # contact every column
    n_left = li_strip(cv, left, *n_y)
    p_left = li_strip(cv, left, *p_y)
    n_right = li_strip(cv, right, *n_y)
    p_right = li_strip(cv, right, *p_y)
    band = T["band_li_y"]

    # sources to the rails
    if diode_is_n:
        to_rail_li(cv, n_right, top=False)
        to_rail_li(cv, p_left, top=True)
        diode, out = n_left, p_right
        cv.rect(layers.LI1, diode[0], diode[1], diode[2], band[1])
        cv.rect(layers.LI1, out[0], band[0], out[2], out[3])
    else:
        to_rail_li(cv, n_left, top=False)
        to_rail_li(cv, p_right, top=True)
        diode, out = p_left, n_right
        cv.rect(layers.LI1, diode[0], band[0], diode[2], diode[3])
        cv.rect(layers.LI1, out[0], out[1], out[2], band[1])

    # gate contact left of the gate, joined to the diode's drain
    pad = gate_contact(cv, n.l)
    cv.rect(layers.LI1, pad[0], band[0], diode[2], band[1])

    # output pin on track 2
    x_out = track_x(2)
    cv.rect(layers.LI1, out[0], band[0], x_out + KIT["li.1"] / 2, band[1])
    cv.track_pin(output, x_out, *band)

    template(cv)
    body_pins(cv)
    return cv
