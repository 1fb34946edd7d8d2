"""Electromigration check tests."""

import pytest

from ogee import build, circuits
from ogee.checks import em
from ogee.rules import EM, TEMPLATE

STEP_MA = 0.001

PLENTY = {"kapwr_mcon": 100, "kapwr_via": 100, "vpwr_mcon": 100}
WIDE = 10.0


def case(path):
    """Return counts, widths and capacity with one path narrowed and the rest ample."""
    counts = dict(PLENTY)
    kapwr_width = rail_width = WIDE
    if path == "KAPWR met2 track":
        kapwr_width = 0.6
        capacity = kapwr_width * EM["met2_ma_per_um"]
    elif path == "VPWR met1 rail":
        rail_width = 0.48
        capacity = rail_width * EM["met1_ma_per_um"]
    elif path == "KAPWR vias":
        counts["kapwr_via"] = 2
        capacity = 2 * EM["via_ma"]
    elif path == "KAPWR mcons":
        counts["kapwr_mcon"] = 3
        capacity = 3 * EM["mcon_ma"]
    else:
        counts["vpwr_mcon"] = 3
        capacity = 3 * EM["mcon_ma"]
    return counts, kapwr_width, rail_width, capacity


PATHS = ["KAPWR met2 track", "VPWR met1 rail", "KAPWR vias", "KAPWR mcons", "VPWR mcons"]


@pytest.mark.parametrize("name", ["header_x4", "mmhead_2m"])
def test_switch_cell_passes_at_its_rating(name):
    circuit = circuits.circuit(name)
    canvas = build.draw(circuit)
    print(f"{name}: {circuit.rated_ma} mA, cuts {canvas.counts}")
    assert circuit.rated_ma == pytest.approx(0.3)
    assert em.check_cell(circuit, canvas) == []


@pytest.mark.parametrize("path", PATHS)
def test_current_just_past_a_limit_fails(path):
    counts, kapwr_width, rail_width, capacity = case(path)

    # just past the capacity
    found = em.check(capacity + STEP_MA, counts, kapwr_width, rail_width)
    print(f"{path}: {capacity:.3f} mA capacity; {found}")
    assert len(found) == 1
    assert found[0].startswith(f"{path}:")
    assert f"{capacity + STEP_MA:.3f} mA" in found[0]

    # just below it
    assert em.check(capacity - STEP_MA, counts, kapwr_width, rail_width) == []


def test_current_at_the_capacity_passes():
    assert em.check(2 * EM["via_ma"], {**PLENTY, "kapwr_via": 2}, WIDE, WIDE) == []


def test_message_names_the_path_and_both_numbers():
    found = em.check(0.6, {**PLENTY, "kapwr_via": 2}, WIDE, WIDE)
    assert found == ["KAPWR vias: 0.600 mA needs more than 2 x 0.29 mA"]


@pytest.mark.parametrize("name", ["kapwr_mcon", "kapwr_via", "vpwr_mcon"])
def test_missing_count_raises(name):
    counts = dict(PLENTY)
    del counts[name]
    with pytest.raises(ValueError, match=name):
        em.check(0.3, counts, WIDE, WIDE)


@pytest.mark.parametrize("value", [-1, 2.5, "4", None, True])
def test_bad_count_raises(value):
    with pytest.raises(ValueError, match="kapwr_via"):
        em.check(0.3, {**PLENTY, "kapwr_via": value}, WIDE, WIDE)


def test_cell_without_counts_raises():
    circuit = circuits.circuit("inv_1")
    canvas = build.draw(circuit)
    with pytest.raises(ValueError, match="cut counts"):
        em.check_cell(circuit, canvas)


def test_cell_without_rating_raises():
    circuit = circuits.circuit("header_x4")
    canvas = build.draw(circuit)
    circuit.rated_ma = 0.0
    with pytest.raises(ValueError, match="rated current"):
        em.check_cell(circuit, canvas)


def test_header_rail_just_past_its_limit_fails():
    circuit = circuits.circuit("header_x4")
    canvas = build.draw(circuit)
    low, high = TEMPLATE["kapwr_y"]
    track = (high - low) * EM["met2_ma_per_um"]
    rail = TEMPLATE["rail_width"] * EM["met1_ma_per_um"]
    print(f"header_x4: KAPWR track {track:.3f} mA, VPWR rail {rail:.3f} mA, cuts {canvas.counts}")
    assert rail < track

    # just past the rail, still inside the track
    circuit.rated_ma = rail + STEP_MA
    found = em.check_cell(circuit, canvas)
    print(f"{circuit.rated_ma:.3f} mA: {found}")
    assert found == [f"VPWR met1 rail: {rail + STEP_MA:.3f} mA needs more than "
                     f"{TEMPLATE['rail_width']:.3f} um x {EM['met1_ma_per_um']} mA/um"]

    # just below it
    circuit.rated_ma = rail - STEP_MA
    found = em.check_cell(circuit, canvas)
    print(f"{circuit.rated_ma:.3f} mA: {found}")
    assert not [message for message in found if message.startswith(("VPWR met1 rail", "KAPWR met2 track"))]
