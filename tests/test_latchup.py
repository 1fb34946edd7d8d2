"""Latch-up tests of the switch cells."""

import math

import pytest

from ogee import build, circuits, layers
from ogee.cells import switch
from ogee.checks import latchup
from ogee.draw import Canvas
from ogee.rules import EPS, GRID, KIT, TEMPLATE, RuleError, latchup_reach

T = TEMPLATE
# switch-row fills have no diffusion, so LU.3 has nothing to measure in them
SWITCH_CELLS = [name for name in circuits.CELLS
                if circuits.circuit(name).row == "switch" and circuits.circuit(name).devices]

# cells of release 1b that the same routine draws
LATER_CELLS = ["header_x1", "header_x16"]

# a contact, its tap and the p-diffusion of the hand-built cells share one band of the n-tap window
BAND = (T["pdiff_y"][0], T["pdiff_y"][1])
LEFT_TAP = T["diff_edge"]


def hand_cell(name, taps, diffusions, sites=60, contacts=True):
    """Draw nwell, n-taps with one contact each, and p-diffusion; return the canvas."""
    cv = Canvas(name, sites)
    over = T["well_overhang"]
    cv.rect(layers.NWELL, -over, T["nwell_y"], cv.width + over, cv.height + over)
    size = KIT["licon.1"]
    middle = (BAND[0] + BAND[1]) / 2
    for x0 in taps:
        cv.rect(layers.TAP, x0, T["ntap_y"][0], x0 + size, T["ntap_y"][1])
        if contacts:
            cv.rect(layers.LICON, x0, middle - size / 2, x0 + size, middle + size / 2)
    for x0, x1 in diffusions:
        cv.rect(layers.DIFF, x0, BAND[0], x1, BAND[1])
    return cv


def contact_right(x0):
    return round(x0 + KIT["licon.1"], 4)


def mmhead_with_main(drive):
    """Return mmhead_2m with the main switch of header_x{drive}."""
    circuit = circuits.mmhead_2m()
    circuit.name = f"mmhead_2m_main_x{drive}"
    circuit.devices = [circuits.header(drive).device("MMAIN")] + circuit.devices[1:]
    return circuit


@pytest.mark.parametrize("name", SWITCH_CELLS + LATER_CELLS)
def test_switch_cell_within_reach(name):
    canvas = build.draw(circuits.circuit(name))
    far, piece = latchup.greatest(canvas.cell)
    print(f"{name}: {canvas.sites} sites ({canvas.width:.2f} um), n-taps at x {canvas.ntaps}, "
          f"greatest p-diffusion distance {far:.3f} um (limit {latchup_reach():.3f} um from the contact edge), "
          f"at p-diffusion {piece}")
    assert far <= latchup_reach() + EPS
    assert far < T["latchup_um"]


def test_reach_is_the_magic_growth():
    reach = latchup_reach()
    print(f"LU.3: {T['latchup_um']} um from the contact centre is {reach} um from its edge")
    assert reach == pytest.approx(14.915)


def test_mmhead_4m_has_a_tap_at_each_edge_and_one_between_its_stacks():
    canvas = build.draw(circuits.circuit("mmhead_4m"))
    right = round(canvas.width - T["diff_edge"] - KIT["licon.1"], 4)
    far, piece = latchup.greatest(canvas.cell)
    print(f"mmhead_4m: {canvas.sites} sites, n-taps at x {canvas.ntaps}, greatest {far:.3f} um at {piece}")
    assert canvas.ntaps[0] == LEFT_TAP and canvas.ntaps[-1] == right and len(canvas.ntaps) == 3
    assert far <= latchup_reach() + EPS


def test_mmhead_2m_has_a_tap_at_each_edge_and_one_before_its_modes():
    canvas = build.draw(circuits.circuit("mmhead_2m"))
    right = round(canvas.width - T["diff_edge"] - KIT["licon.1"], 4)
    far, _ = latchup.greatest(canvas.cell)
    print(f"mmhead_2m: {canvas.sites} sites, n-taps at x {canvas.ntaps}, greatest {far:.3f} um")
    assert canvas.ntaps[0] == LEFT_TAP and canvas.ntaps[-1] == right and len(canvas.ntaps) == 3
    assert canvas.sites == 79
    assert far <= latchup_reach() + EPS


def test_tap_between_main_switch_and_modes_used_before_the_edge():
    # give mmhead_2m the main switch of header_x8, so its modes start past the left tap's reach and end past a
    # right tap's
    circuit = circuits.checked(mmhead_with_main(8))
    canvas = switch.mmhead_2m(circuit)
    far, _ = latchup.greatest(canvas.cell)
    print(f"{circuit.name}: {canvas.sites} sites, n-taps at x {canvas.ntaps}, greatest {far:.3f} um")
    assert len(canvas.ntaps) == 3
    assert LEFT_TAP < canvas.ntaps[1] < canvas.width / 2
    assert far <= latchup_reach() + EPS


@pytest.mark.parametrize("name", SWITCH_CELLS + LATER_CELLS + ["mmhead_x8"])
def test_taps_keep_difftap_3_and_the_side_margin(name):
    if name == "mmhead_x8":
        canvas = switch.mmhead_2m(circuits.checked(mmhead_with_main(8)))
    else:
        canvas = build.draw(circuits.circuit(name))
    taps = latchup.rectangles(canvas.cell, layers.TAP)
    diffusion = latchup.rectangles(canvas.cell, layers.DIFF)
    size = KIT["licon.1"]
    units = latchup.to_units
    n_taps = [tap for tap in taps if tap[1] >= units(T["nwell_y"])]
    assert len(n_taps) == len(canvas.ntaps)

    # measure each n-tap against each diffusion and the side edges
    least = math.inf
    for tap in n_taps:
        assert tap[2] - tap[0] == units(size)
        assert tap[0] >= units(T["diff_edge"])
        assert tap[2] <= units(canvas.width - T["diff_edge"])
        for box in diffusion:
            dx = max(0, box[0] - tap[2], tap[0] - box[2])
            dy = max(0, box[1] - tap[3], tap[1] - box[3])
            least = min(least, latchup.to_um(math.hypot(dx, dy)))
    print(f"{name}: {len(n_taps)} n-taps, least spacing to diffusion {least:.3f} um")
    assert least >= KIT["difftap.3"] - EPS


def test_main_switch_over_30_um_refused():
    with pytest.raises(RuleError) as error:
        build.draw(circuits.circuit("header_x32"))
    print(f"header_x32: {error.value}")
    assert "LU.3" in str(error.value)


def test_cli_refuses_header_x32_and_writes_nothing(tmp_path, capsys):
    status = build.main(["--out", str(tmp_path), "header_x4", "header_x32"])
    message = capsys.readouterr().err
    print(f"header_x32: exit {status}, {message.strip()}")
    assert status == 1
    assert "LU.3" in message
    assert list(tmp_path.rglob("*")) == []


def test_check_runs_on_every_switch_cell(monkeypatch):
    checked = []
    monkeypatch.setattr(latchup, "check", lambda canvas: checked.append(canvas.name))
    for name in SWITCH_CELLS:
        build.draw(circuits.circuit(name))
        print(f"{name}: checked {checked}")
    assert checked == [circuits.PREFIX + name for name in SWITCH_CELLS]


@pytest.mark.parametrize("past", [0, 1])
def test_one_tap_at_and_past_the_limit(past):
    reach = latchup_reach()
    far_edge = round(contact_right(LEFT_TAP) + reach + past * GRID, 4)
    canvas = hand_cell(f"limit_{past}", [LEFT_TAP], [(far_edge - 1, far_edge)])
    far, _ = latchup.greatest(canvas.cell)
    print(f"p-diffusion to x {far_edge}: {far:.3f} um from the contact edge")
    assert far == pytest.approx(reach + past * GRID)
    if past:
        with pytest.raises(RuleError, match=r"LU\.3"):
            latchup.check(canvas)
    else:
        assert latchup.check(canvas) == pytest.approx(reach)


def test_15_um_from_the_contact_edge_fails():
    # Magic measures LU.3 from the contact's centre, so 15 um from its edge is already too far
    far_edge = round(contact_right(LEFT_TAP) + T["latchup_um"], 4)
    canvas = hand_cell("edge_15", [LEFT_TAP], [(far_edge - 1, far_edge)])
    with pytest.raises(RuleError) as error:
        latchup.check(canvas)
    print(f"p-diffusion to x {far_edge}: {error.value}")
    assert "LU.3" in str(error.value)


def test_corner_measured_square():
    # place the p-diffusion diagonally from the contact, at the limit in x and in y
    reach = latchup_reach()
    size = KIT["licon.1"]
    cv = Canvas("corner", 60)
    cv.rect(layers.NWELL, 0, 0, cv.width, 40)
    cv.rect(layers.TAP, 1, 1, 1 + size, 2)
    cv.rect(layers.LICON, 1, 1, 1 + size, 1 + size)
    top = 1 + size + reach
    cv.rect(layers.DIFF, top - 1, top - 1, top, top)
    far = latchup.check(cv)
    print(f"p-diffusion corner {reach} um past the contact in x and y: {far:.3f} um")
    assert far == pytest.approx(reach)


@pytest.mark.parametrize("contacts, tap", [(False, True), (True, False)], ids=["tap without contact", "no tap"])
def test_no_n_tap_contact_fails(contacts, tap):
    canvas = hand_cell("untied", [LEFT_TAP] if tap else [], [(2.0, 3.0)], contacts=contacts)
    if not tap:
        canvas.rect(layers.LICON, 1.0, 2.5, 1.0 + KIT["licon.1"], 2.5 + KIT["licon.1"])
    far, _ = latchup.greatest(canvas.cell)
    with pytest.raises(RuleError) as error:
        latchup.check(canvas)
    print(f"{canvas.name}: greatest {far}, {error.value}")
    assert far == math.inf
    assert "no n-tap contact" in str(error.value)
    assert "LU.3" in str(error.value)


def test_p_tap_contact_outside_nwell_does_not_count():
    canvas = hand_cell("ptap_only", [], [(2.0, 3.0)])
    size = KIT["licon.1"]
    low, high = T["ptap_y"]
    canvas.rect(layers.TAP, LEFT_TAP, low, LEFT_TAP + size, high)
    canvas.rect(layers.LICON, LEFT_TAP, low + KIT["licon.7"], LEFT_TAP + size, low + KIT["licon.7"] + size)
    with pytest.raises(RuleError, match="no n-tap contact"):
        latchup.check(canvas)


@pytest.mark.parametrize("mirrored", [False, True], ids=["nearer tap left", "nearer tap right"])
@pytest.mark.parametrize("drawn_backwards", [False, True], ids=["drawn left first", "drawn right first"])
def test_nearer_of_two_taps(mirrored, drawn_backwards):
    # place one p-diffusion 3.695 um from the left contact and one 6.135 um from the right contact
    size = KIT["licon.1"]
    taps = [LEFT_TAP, 20.135]
    diffusions = [(3.0, 4.0), (14.0, 15.0)]
    expected = {(3.0, 4.0): 3.695, (14.0, 15.0): 6.135}
    width = 60 * T["site_width"]
    if mirrored:
        def flip(x0, x1):
            return (round(width - x1, 4), round(width - x0, 4))
        taps = [flip(x, x + size)[0] for x in taps]
        expected = {flip(*span): figure for span, figure in expected.items()}
        diffusions = [flip(*span) for span in diffusions]
    if drawn_backwards:
        taps = taps[::-1]
        diffusions = diffusions[::-1]
    canvas = hand_cell("two_taps", taps, diffusions)

    # check each p-diffusion against its nearer contact
    found = {(piece[0], piece[2]): far for piece, far in latchup.distances(canvas.cell)}
    print(f"taps at x {taps}: {found}")
    assert found == pytest.approx(expected)
    assert latchup.check(canvas) == pytest.approx(max(expected.values()))


def test_p_diffusion_in_another_nwell_is_not_reached():
    canvas = hand_cell("two_wells", [LEFT_TAP], [(2.0, 3.0)], sites=20)
    canvas.rect(layers.NWELL, 0, 10, canvas.width, 14)
    canvas.rect(layers.DIFF, 2.0, 11, 3.0, 12)
    with pytest.raises(RuleError, match="no n-tap contact"):
        latchup.check(canvas)


def test_no_tap_offered_inside_a_longer_p_diffusion():
    cv = Canvas("nested", 40)
    for x0, x1 in [(0.575, 10.0), (2.0, 3.0), (4.0, 5.0)]:
        cv.rect(layers.DIFF, x0, BAND[0], x1, BAND[1])
    spans = switch.p_spans(cv)
    print(f"nested p-diffusion: spans {spans}, gap taps {switch.gap_taps(spans)}")
    assert spans == [(0.575, 10.0)]
    assert switch.gap_taps(spans) == []


@pytest.mark.parametrize("gap, fits", [(0.71, True), (0.705, False)])
def test_gap_tap_needs_difftap_3_each_side(gap, fits):
    left = 3.0
    spans = [(0.575, left), (round(left + gap, 4), 9.0)]
    taps = switch.gap_taps(spans)
    print(f"gap of {gap} um: taps at {taps}")
    if fits:
        assert taps == [round(left + KIT["difftap.3"], 4)]
    else:
        assert taps == []


@pytest.mark.parametrize("well", [True, False], ids=["no p-diffusion", "no nwell"])
def test_cell_with_nothing_to_measure_fails(well):
    cv = hand_cell("nothing", [LEFT_TAP], [] if well else [(1.0, 3.0)])
    if not well:
        cv.cell.filter([layers.NWELL])
    with pytest.raises(RuleError, match="finds no p-diffusion in an nwell"):
        latchup.check(cv)


def long_modes(width):
    """Return mmhead_2m with a dream chain of three 15 um gates, too long for n-taps at its ends alone."""
    return circuits.checked(circuits.mmhead_2m(dream=(width, 15.0, 3), sleep=(width, 2.0, 2)))


@pytest.mark.parametrize("width", [0.42, 1.40])
def test_long_mode_chain_gets_a_tap_over_its_diffusion(width):
    canvas = build.draw(long_modes(width))
    far, piece = latchup.greatest(canvas.cell)
    units = latchup.to_units
    n_taps = [tap for tap in latchup.rectangles(canvas.cell, layers.TAP) if tap[1] >= units(T["nwell_y"])]
    over = [tap for tap in n_taps if tap[1] > units(T["ntap_y"][0])]
    print(f"W = {width}: {canvas.sites} sites, n-taps at x {canvas.ntaps}, one over the diffusion at "
          f"{[latchup.to_um(value) for value in over[0]] if over else None}, greatest {far:.3f} um at {piece}")
    assert len(over) == 1
    assert len(n_taps) == len(canvas.ntaps)
    assert far <= latchup_reach() + EPS

    # measure every n-tap against every diffusion
    diffusion = latchup.rectangles(canvas.cell, layers.DIFF)
    least = min(latchup.to_um(math.hypot(max(0, box[0] - tap[2], tap[0] - box[2]),
                                         max(0, box[1] - tap[3], tap[1] - box[3])))
                for tap in n_taps for box in diffusion)
    print(f"W = {width}: least n-tap spacing to diffusion {least:.3f} um")
    assert least >= KIT["difftap.3"] - EPS


def test_long_mode_chain_too_wide_for_a_tap_over_it_refused():
    # a tap over a 1.405 um strip would leave its KAPWR strap under m1.2 from the VPWR rail
    with pytest.raises(RuleError) as error:
        build.draw(long_modes(1.405))
    print(f"W = 1.405: {error.value}")
    assert "LU.3" in str(error.value)


@pytest.mark.parametrize("room, expected", [((5.0, 35.0), [LEFT_TAP, 30.135]), ((5.0, 20.0), None)],
                         ids=["room reaches", "room too far left"])
def test_cover_takes_the_rightmost_place_in_a_room(room, expected):
    # the left tap reaches x = 15.22, so the best tap in the room starts 14.915 um past that
    spans = [(0.575, 40.0)]
    taps, point = switch.cover(spans, [room], latchup_reach())
    print(f"room {room}: taps {taps}, first point out of reach {point}")
    assert taps == expected
    if expected is None:
        assert point == pytest.approx(20.0 + KIT["licon.1"] + latchup_reach())
