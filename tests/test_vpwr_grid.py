"""VPWR grid solve tests."""

import re
from pathlib import Path

import pytest

from ogee.checks import block_power, vpwr_grid
from ogee.checks.block_power import ReportError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"


def solved(name):
    """Return (lines, failures) of the whole block check of a case, printing the grid's lines."""
    lines, failures = block_power.check(block_power.read_report(CASES / name))
    print(f"{name}:")
    print("\n".join(line for line in lines if line.startswith("VPWR grid worst")))
    print("\n".join(failures))
    return lines, failures


def grid(path):
    return vpwr_grid.build(block_power.read_report(path), vpwr_grid.read_tech(vpwr_grid.tech_lef()))


# technology LEF

def test_kit_resistances_are_read():
    tech = vpwr_grid.read_tech(vpwr_grid.tech_lef())
    print(tech)
    assert tech == {"met1": 0.125, "met4": 0.047, "via": 4.5, "via2": 3.41, "via3": 3.41}


@pytest.mark.parametrize("old, new, message", [
    ("  RESISTANCE RPERSQ 0.125 ;\nEND met1", "END met1", "layer met1 has no RESISTANCE RPERSQ"),
    ("  RESISTANCE 3.41 ;\n", "  RESISTANCE 3.4l ;\n", "layer via2 has a garbled resistance"),
    (re.compile(r"(LAYER met4\n.*?)RESISTANCE RPERSQ 0.047", re.S), r"\1RESISTANCE RPERSQ -0.047",
     "layer met4 has a resistance of -0.047"),
    ("  RESISTANCE 4.50 ;\n", "  RESISTANCE RPERSQ 4.50 ;\n", "layer via has a garbled resistance"),
    (re.compile(r"LAYER via3\n.*?END via3\n", re.S), "", "no layer via3"),
])
def test_garbled_tech_lef_is_an_error(tmp_path, old, new, message):
    text = vpwr_grid.tech_lef().read_text()
    edited = old.sub(new, text, count=1) if isinstance(old, re.Pattern) else text.replace(old, new, 1)
    assert edited != text
    path = tmp_path / "tech.tlef"
    path.write_text(edited)
    with pytest.raises(ReportError, match=re.escape(message)):
        block_power.check(block_power.read_report(CASES / "power_ok.txt"), tech_lef=path)


def test_met4_resistance_is_read_from_its_own_layer(tmp_path):
    # met3 and met4 share 0.047 ohm/sq in the kit; a changed met3 must leave met4 alone
    text = vpwr_grid.tech_lef().read_text()
    path = tmp_path / "tech.tlef"
    path.write_text(text.replace("  RESISTANCE RPERSQ 0.047 ;\n", "  RESISTANCE RPERSQ 0.5 ;\n", 1))
    assert vpwr_grid.read_tech(path)["met4"] == 0.047


def test_missing_tech_lef_is_an_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ReportError, match="no technology LEF"):
        block_power.check(block_power.read_report(CASES / "power_ok.txt"))
    assert block_power.main([str(CASES / "power_ok.txt")]) == 2
    assert "no technology LEF" in capsys.readouterr().err


def test_unset_pdk_root_is_an_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ReportError, match="PDK_ROOT is not set"):
        block_power.check(block_power.read_report(CASES / "power_ok.txt"))
    assert block_power.main([str(CASES / "power_ok.txt")]) == 2


# sources and loads

def test_switch_current_enters_at_the_drain_columns():
    # seven header_x4, each with 8 drain columns from 1.13 um at 0.86 um pitch, 0.3 mA / 8 each
    points = vpwr_grid.sources(block_power.read_report(CASES / "power_ok.txt"))
    print(points[:3], points[-1])
    assert len(points) == 56
    assert [x for x, _ in points[:9]] == [1130, 1990, 2850, 3710, 4570, 5430, 6290, 7150, 9410]
    assert points[-1][0] == 49680 + 7150
    assert all(current == pytest.approx(0.0375) for _, current in points)


@pytest.mark.parametrize("order", [1, -1])
def test_mmhead_4m_feeds_the_rail_at_its_main_switch_alone(order):
    # mmhead_4m draws header_x4's main switch from the same first column, and its mode devices carry no rated current
    cells = [("wide", "ogee__mmhead_4m", 51980), ("narrow", "ogee__header_x4", 8280)][::order]
    placed, x0 = [], 0
    for name, master, width in cells:
        placed.append((name, master, x0, x0 + width))
        x0 += width
    points = vpwr_grid.sources(block_power.Report(dbu=1000, cells=placed))
    print(placed, points)
    assert len(points) == 16 and all(current == pytest.approx(0.0375) for _, current in points)
    for _, _, start, end in placed:
        inside = [x - start for x, _ in points if start <= x < end]
        assert inside == [1130, 1990, 2850, 3710, 4570, 5430, 6290, 7150]


def test_logic_current_is_shared_by_area_and_skips_taps_and_fills():
    result = grid(CASES / "power_ok.txt")
    print(f"{result.loads} loads of {result.total:.3f} mA")
    assert result.loads == 2
    assert result.total == pytest.approx(2.1)


# a hand calculation

def test_solve_matches_a_hand_calculation():
    # the straps at 30.00 and 50.24 um join the switch-row rail (0.48 um) and the logic rail (0.96 um); all of
    # header_x16's 1.2 mA enters left of the first strap and leaves right of the second, so it splits between
    # the two rails' pieces from 30.00 to 50.24 um, each path going down one strap
    rail_switch = 0.125 * 20.24 / 0.48                    # 5.2708 ohm
    rail_logic = 0.125 * 20.24 / 0.96                     # 2.6354 ohm
    stack = 4.5 / 5 + 3.41 / 3 + 3.41 / 3                 # 3.1733 ohm
    down = 2 * stack + 0.047 * 8.16 / 3.2                 # 6.4665 ohm, a stack each end of 8.16 um of strap
    on_switch = 1.2 * (down + rail_logic) / (rail_switch + rail_logic + 2 * down)
    on_logic = 1.2 - on_switch
    print(f"hand: {on_switch:.4f} mA on the switch-row rail, {on_logic:.4f} mA on the logic rail")
    assert on_switch == pytest.approx(0.5241, abs=1e-4)

    result = grid(CASES / "grid_hand.txt")
    pieces = {(piece.line is result.switch_rail, piece.start, piece.end): piece.current for piece in result.segments}
    stacks = {(stack.rail is result.switch_rail, stack.strap.centre): abs(stack.current) for stack in result.stacks}
    straps = {piece.line.centre: abs(piece.current) for piece in result.strap_pieces}
    print(f"solved: {pieces[(True, 30000, 50240)]:.4f} and {pieces[(False, 30000, 50240)]:.4f} mA")
    assert pieces[(True, 30000, 50240)] == pytest.approx(on_switch, rel=0.01)
    assert pieces[(False, 30000, 50240)] == pytest.approx(on_logic, rel=0.01)
    assert pieces[(False, 50240, 79310)] == pytest.approx(1.2, rel=0.01)
    assert stacks[(True, 30000)] == pytest.approx(on_logic, rel=0.01)
    assert stacks[(False, 30000)] == pytest.approx(on_logic, rel=0.01)
    assert stacks[(True, 50240)] == pytest.approx(on_switch, rel=0.01)
    assert straps == pytest.approx({30000: on_logic, 50240: on_switch}, rel=0.01)


def test_hand_case_passes_with_its_summary():
    lines, failures = solved("grid_hand.txt")
    assert failures == []
    assert "VPWR grid switch-row rail 30.00-50.24 um: 0.524 mA of 1.344" in lines
    assert "VPWR grid logic rail at y 0.00 um 30.00-50.24 um: 0.676 mA of 2.688" in lines
    assert "VPWR grid worst via stack: strap at 30.00 um on the switch-row rail: 0.676 mA of 1.440 (3 via2 cuts)" in lines


# limits

@pytest.mark.parametrize("name, failure", [
    ("grid_rail_past.txt", "VPWR switch-row rail: 1.345 mA on met1 from 68.00 to 88.24 um needs more than 0.480 um "
                           "x 2.8 mA/um (1.344 mA)"),
    ("grid_rail_under.txt", None),
])
def test_switch_row_rail_just_past_and_just_under_its_limit(name, failure):
    lines, failures = solved(name)
    worst = next(line for line in lines if line.startswith("VPWR grid worst switch-row segment"))
    current = float(re.search(r": ([0-9.]+) mA of", worst).group(1))
    assert abs(current - 1.344) <= 0.0015
    assert failures == ([failure] if failure else [])


@pytest.mark.parametrize("name, failure", [
    ("grid_stack_past.txt", "VPWR stack of the strap at 30.00 um on the logic rail at y 0.00 um: 0.581 mA needs "
                            "more than its 2 via cuts (0.580 mA)"),
    ("grid_stack_under.txt", None),
])
def test_via_stack_just_past_and_just_under_its_limit(name, failure):
    lines, failures = solved(name)
    worst = next(line for line in lines if line.startswith("VPWR grid worst via stack"))
    assert worst.startswith("VPWR grid worst via stack: strap at 30.00 um on the logic rail at y 0.00 um: 0.5")
    assert worst.endswith("of 0.580 (2 via cuts)")
    assert failures == ([failure] if failure else [])


@pytest.mark.parametrize("name, failure", [
    ("grid_strap_past.txt", "VPWR strap at 30.00 um from 0.00 to 8.16 um: 0.616 mA needs more than its 0.090 um x "
                            "6.8 mA/um (0.612 mA)"),
    ("grid_strap_under.txt", None),
])
def test_strap_piece_just_past_and_just_under_its_limit(name, failure):
    lines, failures = solved(name)
    worst = next(line for line in lines if line.startswith("VPWR grid worst strap piece"))
    current, limit = map(float, re.search(r": ([0-9.]+) mA of ([0-9.]+)", worst).groups())
    assert worst.startswith("VPWR grid worst strap piece: strap at 30.00 um 0.00-8.16 um")
    assert abs(current - limit) <= 0.005
    assert failures == ([failure] if failure else [])


def test_logic_far_from_the_switches_fails_the_solve_though_the_span_rule_passes():
    lines, failures = solved("grid_far_logic.txt")

    # check that the span rule keeps every span within its limit
    for line in lines:
        if line.startswith("VPWR met1"):
            current, capacity = map(float, re.search(r": ([0-9.]+) mA of ([0-9.]+)", line).groups())
            assert current <= capacity
    assert "VPWR met1 77.44-94.48 um: 0.526 mA of 1.344" in lines
    assert "VPWR met1 97.68-114.72 um: 0.671 mA of 1.344" in lines

    # expect the solve to fail the switch-row rail by the strap at 96.08 um, and every failure to be the solve's
    assert all(failure.startswith(("VPWR switch-row rail:", "VPWR logic rail at y")) for failure in failures)
    assert ("VPWR switch-row rail: 1.417 mA on met1 from 96.08 to 97.31 um needs more than 0.480 um x 2.8 mA/um "
            "(1.344 mA)") in failures
    assert block_power.main([str(CASES / "grid_far_logic.txt")]) == 1


@pytest.mark.parametrize("name, heavy, light", [
    ("grid_heavy_upper.txt", "12.24", "4.08"),
    ("grid_heavy_lower.txt", "4.08", "12.24"),
])
def test_worst_logic_segment_is_found_in_either_order(name, heavy, light):
    # two inv_1 on one rail and one on the other share header_x16's 1.2 mA as 0.8 and 0.4 mA
    lines, failures = solved(name)
    assert failures == []
    assert f"VPWR grid worst logic-rail segment: logic rail at y {heavy} um 50.24-79.31 um: 0.800 mA of 1.344" in lines
    assert f"VPWR grid logic rail at y {light} um 50.24-80.00 um: 0.400 mA of 1.344" in lines


def test_stack_missing_a_cut_layer_fails_and_joins_nothing(tmp_path):
    # without its via2, the logic rail's stack under the strap at 50.24 um leaves all 1.2 mA to the other strap
    text = (CASES / "grid_hand.txt").read_text()
    path = tmp_path / "no_via2.txt"
    path.write_text(text.replace("via VPWR via2 50240 0 3\n", ""))
    lines, failures = block_power.check(block_power.read_report(path))
    print(failures)
    assert failures == ["VPWR strap at 50.24 um on the logic rail at y 0.00 um: the stack has no via2 cut, "
                        "so it joins nothing"]
    assert "VPWR grid logic rail at y 0.00 um 30.00-80.00 um: 1.200 mA of 2.688" in lines
    assert "VPWR grid switch-row rail 30.00-50.24 um: 0.000 mA of 1.344" in lines


# inputs that leave nothing to solve

@pytest.mark.parametrize("name, message", [
    ("no_loads.txt", "no loads in the report"),
    ("load_fields.txt", "load needs 6 fields, has 5"),
    ("no_logic_rail.txt", "the logic row from 0.00 to 4.08 um under inv_left has no VPWR met1 rail on its top or "
                          "bottom edge"),
    ("vpwr_no_strap.txt", "VPWR has no met4 strap, so nothing joins its rails"),
    ("logic_rail_cut_off.txt", "2.100 mA on the VPWR logic rail at y 0.00 um has no path through a strap"),
    ("no_drawing_load.txt", "no logic cell draws current from VPWR"),
])
def test_grid_that_cannot_be_solved_is_an_error(name, message, capsys):
    with pytest.raises(ReportError, match=re.escape(message)):
        block_power.check(block_power.read_report(CASES / name))
    assert block_power.main([str(CASES / name)]) == 2
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("old, new, message", [
    ("load inv_left ogee__inv_1 0 0 1380 4080", "load inv_left sky130_fd_sc_hd__inv_1 0 0 1380 4080",
     "load inv_left: sky130_fd_sc_hd__inv_1 is not a library cell"),
    ("load inv_left ogee__inv_1 0 0 1380 4080", "load inv_left ogee__inv_1 0 4080 1380 8160",
     "load inv_left (ogee__inv_1) lies in the switch row"),
    ("load inv_left ogee__inv_1 0 0 1380 4080", "load inv_left ogee__inv_1 0 0 0 4080", "has an empty box"),
])
def test_load_out_of_place_is_an_error(tmp_path, old, new, message):
    text = (CASES / "power_ok.txt").read_text()
    path = tmp_path / "load.txt"
    path.write_text(text.replace(old, new))
    with pytest.raises(ReportError, match=re.escape(message)):
        block_power.check(block_power.read_report(path))


def test_grid_command_lists_every_piece(capsys):
    assert vpwr_grid.main([str(CASES / "grid_hand.txt")]) == 0
    out = capsys.readouterr().out
    assert "vpwr grid: switch-row rail 27.79-30.00 um: 1.200 mA of 1.344" in out
    assert "vpwr grid: stack of the strap at 50.24 um on the switch-row rail: 0.524 mA" in out
    assert vpwr_grid.main([str(CASES / "no_loads.txt")]) == 2
