"""Finger rows and their wiring to the supplies."""

from ogee import layers
from ogee.draw import diff_contacts, gate, mcon_column, via_column
from ogee.rules import KIT, TEMPLATE, snap

T = TEMPLATE


def column_pitch(length):
    """Distance between contact columns on either side of one gate."""
    return snap(KIT["licon.1"] + 2 * KIT["licon.11"] + length)


def contact_reach():
    """Diffusion past a contact column's centre."""
    return snap(KIT["licon.1"] / 2 + KIT["licon.5a"])


def finger_row(cv, x_first, fingers, length, y0, y1):
    """Draw diffusion and gates of a row of fingers; return the column x values."""
    pitch = column_pitch(length)
    columns = [snap(x_first + k * pitch) for k in range(fingers + 1)]
    reach = contact_reach()
    cv.rect(layers.DIFF, columns[0] - reach, y0, columns[-1] + reach, y1)
    for k in range(fingers):
        gate(cv, columns[k] + pitch / 2, length, y0, y1)
    return columns


def gate_drop(cv, x_centre, length, y_diff):
    """Run a vertical gate down from p-diffusion to the contact band."""
    cv.rect(layers.POLY, x_centre - length / 2, T["poly_bar_y"][0], x_centre + length / 2, y_diff - KIT["poly.8"])


def li_strip(cv, x, y0, y1):
    """Contact a diffusion column and return its li1 strip."""
    strip = diff_contacts(cv, x, y0, y1)
    cv.rect(layers.LI1, *strip)
    return strip


def to_rail_li(cv, strip, top):
    """Extend a li1 strip to a rail: up if top, else down."""
    if top:
        cv.rect(layers.LI1, strip[0], strip[1], strip[2], cv.height)
    else:
        cv.rect(layers.LI1, strip[0], 0, strip[2], strip[3])


def strap(cv, x, strip, half_width):
    """Lay mcons on a li1 strip and a met1 strap over them; return the strap and the cut count."""
    pad, count = mcon_column(cv, x, strip[1], strip[3])
    return [snap(x - half_width), pad[1], snap(x + half_width), pad[3]], count


def kapwr_strap(cv, x, strip):
    """Tie a li1 strip to the KAPWR track with mcons, a met1 strap and vias."""
    half = KIT["via.1a"] / 2 + KIT["via.4a"]
    box, mcons = strap(cv, x, strip, half)
    low, high = T["kapwr_y"]
    pad, vias = via_column(cv, x, low + KIT["m2.4"], high - KIT["m2.4"])
    box[1] = min(box[1], pad[1])
    box[3] = max(box[3], pad[3])
    limit = cv.height - T["rail_width"] / 2 - KIT["m1.2"]
    if box[3] > limit:
        box[3] = limit
    cv.rect(layers.MET1, *box)
    return mcons, vias


def vpwr_strap(cv, x, strip):
    """Tie a li1 strip to the VPWR rail with mcons and a met1 strap."""
    half = KIT["ct.1"] / 2 + KIT["m1.4"]
    box, mcons = strap(cv, x, strip, half)
    cv.rect(layers.MET1, box[0], box[1], box[2], cv.height)
    return mcons


def kapwr_track(cv):
    """Draw the KAPWR met2 track over the full width, as its pin."""
    low, high = T["kapwr_y"]
    cv.rect(layers.MET2, 0, low, cv.width, high)
    cv.pin(layers.MET2, "KAPWR", 0, low, cv.width, high)
