"""Fill cells of the logic and switch rows."""

from ogee.cells.logic import body_pins
from ogee.cells.fingers import kapwr_track
from ogee.draw import Canvas, template


def fill(circuit):
    # take the width from the name, as in fill_4
    cv = Canvas(circuit.full_name, int(circuit.name.rsplit("_", 1)[1]))

    # A switch-row fill has no tap of its own, so its nwell stays on KAPWR through its neighbours' n-taps.
    if circuit.row == "switch":
        cv.ntaps = []
        kapwr_track(cv)
    template(cv, with_npc=False)
    if circuit.row == "logic":
        body_pins(cv)
    return cv
