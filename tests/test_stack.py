"""Series stack tests."""

import re

import gdstk
import pytest

from ogee import build, circuits, layers
from ogee.cells import stack, switch
from ogee.checks import latchup
from ogee.circuits import Circuit
from ogee.draw import Canvas
from ogee.rules import KIT, TEMPLATE, RuleError, latchup_reach
from ogee.views.cdl import cdl_text

T = TEMPLATE
LENGTH = 2.0
WIDTH = 0.42


def chain_circuit(count, w=WIDTH, l=LENGTH):
    """Return a circuit holding one mode chain of count devices, as the mmhead cells carry them."""
    ports = [("KAPWR", "INOUT", "POWER"), ("MODE0B", "INPUT", "SIGNAL"), ("VPWR", "INOUT", "POWER")]
    return Circuit("stack_probe", ports, circuits.mode_chain("DREAM", "MODE0B", (w, l, count)))


def drawn(count, w=WIDTH, l=LENGTH, max_strips=stack.MAX_STRIPS):
    """Draw a chain alone on a wide canvas; return the canvas and the stack's plan."""
    circuit = chain_circuit(count, w, l)
    cv = Canvas("stack_probe", 80)
    found = stack.series_stack(cv, circuit.devices, 1.0, max_strips)
    return cv, found


def shapes(cv, pair):
    return [polygon for polygon in cv.cell.polygons if (polygon.layer, polygon.datatype) == pair]


def gates_of(cv):
    """Return the gates as the parts of poly over diffusion, each as (length, width)."""
    gates = []
    for piece in gdstk.boolean(shapes(cv, layers.POLY), shapes(cv, layers.DIFF), "and"):
        (x0, y0), (x1, y1) = piece.bounding_box()
        gates.append((round(x1 - x0, 4), round(y1 - y0, 4)))
    return gates


def cdl_devices(circuit):
    """Return the CDL's device lines as (drain, source, l), in order."""
    found = []
    for line in cdl_text(circuit).splitlines():
        if line.startswith("X"):
            words = line.split()
            found.append((words[1], words[3], float(re.search(r" l=(\S+)", line).group(1))))
    return found


@pytest.mark.parametrize("count, strips", [(1, 1), (2, 2), (3, 3), (4, 2)])
def test_stack_draws_its_strips_and_gates_as_its_cdl_carries_them(count, strips):
    cv, found = drawn(count)
    diffusions = shapes(cv, layers.DIFF)
    gates = gates_of(cv)
    devices = cdl_devices(chain_circuit(count))
    print(f"{count} devices: {len(diffusions)} strips, gates {gates}, CDL {devices}")

    # the layout's strips and gates
    assert found.strips == strips and len(diffusions) == strips
    assert len(gates) == count and all(width == pytest.approx(WIDTH) for _, width in gates)

    # the same devices in the CDL, by count and total length
    assert len(devices) == len(gates)
    assert sum(length for _, _, length in devices) == pytest.approx(sum(length for length, _ in gates))

    # in series from KAPWR to VPWR
    assert devices[0][1] == "KAPWR" and devices[-1][0] == "VPWR"
    assert all(devices[k][0] == devices[k + 1][1] for k in range(count - 1))


@pytest.mark.parametrize("count", [2, 4])
def test_stack_ending_on_its_source_side_moves_its_drain_clear_of_the_source(count):
    _, found = drawn(count)
    _, drain = found.ends(found.strips - 1)
    print(f"{count} devices: source {found.source}, drain {drain}, shift {stack.drain_shift()}")
    assert drain == found.drain and found.source - drain == pytest.approx(stack.drain_shift())
    assert stack.drain_shift() >= KIT["m1.2"] + KIT["ct.1"] / 2 + KIT["via.1a"] / 2


@pytest.mark.parametrize("count, expected", [(1, [1]), (2, [1, 1]), (4, [2, 2]), (5, [5]), (6, [2, 2, 2]),
                                             (9, [3, 3, 3])])
def test_fold_shares_a_stack_equally_among_at_most_three_strips(count, expected):
    assert stack.fold(count) == expected


def test_fold_to_one_strip_lays_the_stack_in_a_line():
    assert stack.fold(6, max_strips=1) == [6]


@pytest.mark.parametrize("count", [0, -1, 1.5, True])
def test_stack_of_no_whole_devices_is_refused(count):
    with pytest.raises(RuleError, match="whole number of devices, at least 1"):
        stack.fold(count)


def test_empty_chain_is_refused():
    with pytest.raises(RuleError, match="whole number of devices, at least 1, not 0"):
        stack.plan(0, WIDTH, LENGTH, 1.0)


def test_three_strips_just_fit_and_just_past_the_window_are_refused():
    # three strips fit the 1.91 um window with difftap.3 between them while 3 w + 2 x 0.27 <= 1.91
    window = T["pdiff_y"][1] - T["pdiff_y"][0]
    widest = (window - 2 * KIT["difftap.3"]) / 3
    print(f"widest of three strips: {widest:.4f} um")
    assert len(stack.strip_bottoms(3, round(widest - 0.005, 3))) == 3
    with pytest.raises(RuleError, match=r"3 strips .* do not fit the p-diffusion window .*difftap\.3"):
        drawn(3, w=round(widest + 0.005, 3))


def test_strip_wider_than_the_window_is_refused():
    with pytest.raises(RuleError, match="does not fit the p-diffusion window"):
        stack.plan(1, 2.0, LENGTH, 1.0)


def test_unequal_devices_are_refused():
    devices = circuits.mode_chain("DREAM", "MODE0B", (WIDTH, LENGTH, 3))
    devices[1] = circuits.Device("MDREAM2", "pfet_01v8_lvt", "DREAM2", "MODE0B", "DREAM1", "KAPWR", WIDTH, 3.0)
    with pytest.raises(RuleError, match="must be equal"):
        stack.series_stack(Canvas("stack_probe", 80), devices, 1.0)


def test_strips_stay_in_the_window_and_apart():
    for strips in (1, 2, 3):
        bottoms = stack.strip_bottoms(strips, WIDTH)
        gaps = [high - low - WIDTH for low, high in zip(bottoms, bottoms[1:])]
        print(strips, bottoms, gaps)
        assert bottoms[0] == T["pdiff_y"][0] and bottoms[-1] + WIDTH <= T["pdiff_y"][1] + 1e-9
        assert all(gap >= KIT["difftap.3"] - 1e-9 for gap in gaps)


# the cell

def test_mmhead_4m_folded_is_at_most_half_its_unfolded_width():
    circuit = circuits.circuit("mmhead_4m")
    folded = build.draw(circuit).width
    unfolded = switch.mmhead_4m(circuit, max_strips=1).width
    print(f"mmhead_4m: {folded:.2f} um folded, {unfolded:.2f} um unfolded")
    assert folded <= unfolded / 2


def test_readme_gives_the_drawn_widths_of_mmhead_4m():
    circuit = circuits.circuit("mmhead_4m")
    folded = build.draw(circuit).width
    unfolded = switch.mmhead_4m(circuit, max_strips=1).width
    text = open("README.md").read()
    print(f"mmhead_4m: {folded:.2f} um folded, {unfolded:.2f} um unfolded")
    assert f"{folded:.2f} µm" in text and f"{unfolded:.2f} µm" in text


def test_stack_left_in_one_strip_gets_n_taps_over_it():
    # five devices cannot be shared among three strips, so the dream stack lies in a 62 um line, past the
    # reach of taps at its ends alone; the generator places n-taps over its gates
    modes = dict(circuits.MODES_4M)
    modes["DREAM"] = ("MODE0B", (0.42, 12.1, 5))
    canvas = switch.mmhead_4m(circuits.checked(circuits.mmhead_4m(modes)))
    far, piece = latchup.greatest(canvas.cell)
    print(f"dream of 5: {canvas.width:.2f} um, n-taps at {canvas.ntaps}, greatest {far:.3f} um at {piece}")
    inside = [x for x in canvas.ntaps if 30 < x < canvas.width - 1]
    assert len(inside) >= 2
    assert far <= latchup_reach() + 1e-9
