"""Two-stage buffers: buf_2 in a logic row and the always-on aobuf_4."""

from ogee import layers
from ogee.cells.stack import column_pitch, contact_reach, kapwr_strap, kapwr_track, li_strip, to_rail_li
from ogee.cells.switch import first_column, kapwr_ntaps, sites_for
from ogee.checks import latchup
from ogee.draw import Canvas, gate, nearest_track, poly_contact, ptap_column, template, vt_region
from ogee.rules import KIT, TEMPLATE, snap

T = TEMPLATE


def buffer(circuit):
    n1 = circuit.device("MN1")
    p1 = circuit.device("MP1")
    n2 = circuit.device("MN2")
    p2 = circuit.device("MP2")
    length = n1.l
    pitch = column_pitch(length)
    reach = contact_reach()
    stage_gap = snap(2 * reach + KIT["difftap.3"])

    # columns: stage one, then stage two after a diffusion break
    x0 = first_column()
    first = [x0, snap(x0 + pitch)]
    second = [snap(first[1] + stage_gap + k * pitch) for k in range(n2.fingers + 1)]
    tap_left = snap(second[-1] + reach + KIT["difftap.3"])
    tap_right = snap(tap_left + KIT["licon.1"])
    cv = Canvas(circuit.full_name, sites_for(tap_right + T["diff_edge"]))

    top_n = T["ndiff_y"][1]
    bottom_p = T["pdiff_y"][0]
    for columns, n, p in ((first, n1, p1), (second, n2, p2)):
        n_y = (top_n - n.w, top_n)
        p_y = (bottom_p, bottom_p + p.w)
        cv.rect(layers.DIFF, columns[0] - reach, n_y[0], columns[-1] + reach, n_y[1])
        cv.rect(layers.DIFF, columns[0] - reach, p_y[0], columns[-1] + reach, p_y[1])
        for k in range(len(columns) - 1):
            gate(cv, columns[k] + pitch / 2, length, n_y[0], p_y[1])

        # sources: n to VGND, p to KAPWR; drains joined through the band
        for k, x in enumerate(columns):
            n_strip = li_strip(cv, x, *n_y)
            p_strip = li_strip(cv, x, *p_y)
            if k % 2 == 0:
                to_rail_li(cv, n_strip, top=False)
                kapwr_strap(cv, x, p_strip)
            else:
                cv.rect(layers.LI1, n_strip[0], n_strip[1], n_strip[2], p_strip[3])

    band = T["band_li_y"]
    bar = T["poly_bar_y"]
    half_li = KIT["li.1"] / 2

    # input A on a contact left of the first gate
    pad = poly_contact(cv, first[0])
    cv.rect(layers.POLY, first[0], bar[0], first[0] + pitch / 2 + length / 2, bar[1])
    pin_a = nearest_track(first[0])
    cv.rect(layers.LI1, min(pin_a, first[0]) - half_li, band[0], max(pin_a, first[0]) + half_li, band[1])
    cv.track_pin("A", pin_a, *band)

    # stage one output to the stage two gates
    poly_contact(cv, second[0])
    cv.rect(layers.POLY, second[0], bar[0], second[-2] + pitch / 2 + length / 2, bar[1])
    cv.rect(layers.LI1, first[1] - half_li, band[0], second[0] + half_li, band[1])

    # output X joins the stage two drains
    drains = second[1::2]
    cv.rect(layers.LI1, drains[0] - half_li, band[0], drains[-1] + half_li, band[1])
    cv.track_pin("X", nearest_track((drains[0] + drains[-1]) / 2), *band)

    # body ties, threshold implant and KAPWR
    cv.ntaps = kapwr_ntaps(cv)
    ptap_column(cv, tap_left, tap_right)
    hvt = KIT["hvtp.3"]
    vt_region(cv, layers.HVTP, first[0] - reach - hvt, second[-1] + reach + hvt)
    kapwr_track(cv)
    template(cv)
    latchup.check(cv)
    return cv
