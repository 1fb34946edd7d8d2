"""Characteriser tests."""

import os
import re
import shutil
from pathlib import Path

import pytest

from ogee import circuits
from ogee.char import corners as grid
from ogee.char import decks, ngspice, results, run
from ogee.char.readers import ReadError, figures
from ogee.char.results import FigureError, Leakage, capacitance, leakage_extremes, leakage_figure
from ogee.views import liberty, libread
from ogee.views.cdl import cdl_text

CASES = Path(__file__).parent / "cases" / "char"
TT = grid.Corner("tt", "tt", 1.8, 25)


def read(name):
    return figures((CASES / name).read_text(), name)


def test_clean_output_read():
    values = read("clean.out")
    print("read", values)
    assert values["leak.0.g0.VPWR"] == -1e-10


@pytest.mark.parametrize("name, message", [
    ("error_line.out", "printed"),
    ("garbled_value.out", "no number"),
    ("twice.out", "printed twice"),
    ("truncated.out", "stopped before its last line"),
    ("bad_line.out", "cannot read"),
    ("nan.out", "is nan"),
])
def test_bad_output_fails(name, message):
    print("reading", name)
    with pytest.raises(ReadError, match=message):
        read(name)


LABELS = ["VPWR", "VGND"]


def guard_values(base, guard, residue=0.0):
    """Return two runs of one state whose VPWR draws base, then guard, and VGND returns it less residue."""
    return {"leak.0.g0.VPWR": -base, "leak.0.g0.VGND": base - residue,
            "leak.0.g1.VPWR": -guard, "leak.0.g1.VGND": guard - residue}


def test_missing_figure_fails():
    values = guard_values(1e-10, 1e-10)
    del values["leak.0.g1.VGND"]
    with pytest.raises(ReadError, match="no figure leak.0.g1.VGND"):
        leakage_figure(values, "leak.0", {"VPWR": 1.8}, LABELS, "case")


def test_gmin_guard_just_inside_passes():
    nw, bound = leakage_figure(guard_values(1e-10, 1e-10 * 1.0099), "leak.0", {"VPWR": 1.8}, LABELS, "case")
    print("inside:", nw, bound)
    assert nw == pytest.approx(0.18) and not bound


@pytest.mark.parametrize("factor", [1.0101, 0.9899])
def test_gmin_guard_just_past_fails_either_way(factor):
    print("guard factor", factor)
    with pytest.raises(FigureError, match="at ten times gmin"):
        leakage_figure(guard_values(1e-10, 1e-10 * factor), "leak.0", {"VPWR": 1.8}, LABELS, "case")


def test_state_under_resolution_given_as_bound():
    nw, bound = leakage_figure(guard_values(2e-15, 1e-15), "leak.0", {"VPWR": 1.8}, LABELS, "case")
    print("bound:", nw, bound)
    assert bound and nw == pytest.approx(grid.RESOLUTION_A * 1.8 * 1e9)


def test_state_crossing_resolution_is_guarded():
    # one run above the floor takes the figure out of the bound, so the guard must judge it
    with pytest.raises(FigureError, match="at ten times gmin"):
        leakage_figure(guard_values(5e-15, 2e-14), "leak.0", {"VPWR": 1.8}, LABELS, "case")


def test_residue_raises_the_floor():
    # 1.8e-14 A that nothing sinks is residue, as in a 64-finger header in its on state
    nw, bound = leakage_figure(guard_values(1.8e-14, 1.8e-14, residue=1.7e-14), "leak.0", {"VPWR": 1.8}, LABELS,
                               "case")
    print("residue bound:", nw, bound)
    assert bound and nw == pytest.approx(10 * 1.7e-14 * 1.8 * 1e9)


def test_reading_just_over_the_residue_floor_is_kept():
    nw, bound = leakage_figure(guard_values(1.01e-13, 1.01e-13, residue=1e-14), "leak.0", {"VPWR": 1.8}, LABELS,
                               "case")
    print("kept:", nw, bound)
    assert not bound and nw == pytest.approx(1.01e-13 * 1.8 * 1e9)


def test_supply_at_zero_volts_adds_no_power():
    values = {"leak.1.g0.KAPWR": -2e-11, "leak.1.g0.VPWR": 2e-11, "leak.1.g1.KAPWR": -2e-11, "leak.1.g1.VPWR": 2e-11}
    nw, _ = leakage_figure(values, "leak.1", {"KAPWR": 1.8, "VPWR": 0}, ["KAPWR", "VPWR"], "case")
    print("off state:", nw)
    assert nw == pytest.approx(0.036)


@pytest.mark.parametrize("volts", [{"KAPWR": 1.8, "VPWR": 0.9}, {"VPWR": 0.9, "KAPWR": 1.8},
                                   {"KAPWR": 1.8, "VPWR": 0.0}, {"VPWR": 0.0, "KAPWR": 1.8}])
def test_bound_is_taken_at_the_greatest_supply_level(volts):
    # a state under the floor is given as the floor at the highest supply, whatever the pins' order
    values = {"leak.1.g0.KAPWR": -3e-15, "leak.1.g0.VPWR": 3e-15, "leak.1.g1.KAPWR": -3e-15, "leak.1.g1.VPWR": 3e-15}
    nw, bound = leakage_figure(values, "leak.1", volts, ["KAPWR", "VPWR"], "case")
    print(volts, "bound:", nw, bound)
    assert bound and nw == pytest.approx(grid.RESOLUTION_A * 1.8 * 1e9)


def test_negative_leakage_fails():
    with pytest.raises(FigureError, match="not drawn from the supplies"):
        leakage_figure(guard_values(-1e-10, -1e-10), "leak.0", {"VPWR": 1.8}, LABELS, "case")


@pytest.mark.parametrize("order", [(0.5, 0.002), (0.002, 0.5)])
def test_leakage_extremes_either_order(order):
    states = [Leakage("A", order[0]), Leakage("!A", order[1])]
    worst, least = leakage_extremes(states)
    print("order", order, "worst", worst, "least", least)
    assert worst.nw == 0.5 and least.nw == 0.002


def test_leakage_extremes_of_nothing_fails():
    with pytest.raises(FigureError):
        leakage_extremes([])


@pytest.mark.parametrize("rise, fall", [(1e-15, 1e-15), (-1e-15, -1e-15)])
def test_pin_charge_of_wrong_sign_fails(rise, fall):
    values = {"p.qin_rise": rise, "p.qin_fall": fall}
    with pytest.raises(FigureError, match="wrong sign"):
        capacitance(values, "p", 1.8, "case")


def test_deck_sets_options_and_one_thread():
    text, plan = decks.deck(circuits.circuit("inv_1"), TT, "cell.spice", "models.lib")
    print(text[:400])
    assert ".options gmin=1e-15 abstol=1e-15" in text
    assert "set num_threads=1" in text
    assert len(plan["arcs"][0].points) == 49
    assert plan["arcs"][0].positive is False


@pytest.mark.parametrize("name, pins", [("mmhead_2m", ["MODE0B", "MODE1B", "SLEEP"]),
                                       ("mmhead_4m", ["MODE0B", "MODE1B", "MODE2B", "MODE3B", "SLEEP"])])
def test_switch_deck_holds_rail_low_only_when_every_device_is_off(name, pins):
    text, plan = decks.deck(circuits.circuit(name), TT, "cell.spice", "models.lib")
    low = [state["key"] for state in plan["states"] if state["volts"]["VPWR"] == 0]
    print(f"{name}: {len(plan['states'])} states, rail held at 0 V in states {low}")
    assert len(plan["states"]) == 2 ** len(pins) == len({state["key"] for state in plan["states"]})
    assert low == ["1" * len(pins)]
    assert plan["probes"] == ["KAPWR", "VGND", "VPWR"] + [f"in_{pin}" for pin in pins]
    assert text.count("\nop\n") == 2 * 2 ** len(pins)


@pytest.mark.parametrize("name", ["mmhead_2m", "mmhead_4m"])
def test_switch_gate_edge_holds_every_other_device_off(name):
    # each gate edge turns its own devices on and off with every other pin high, so that no other
    # device carries the rail and the pin's charge is its own
    circuit = circuits.circuit(name)
    _, plan = decks.deck(circuit, TT, "cell.spice", "models.lib")
    inputs = decks.pins(circuit, "INPUT")
    for edge in plan["edges"]:
        print(f"{name} {edge.input}: others {edge.side}, {len(edge.points)} slews")
        assert edge.side == {pin: 1 for pin in inputs if pin != edge.input}
        assert f"alter vs_vpwr dc = {TT.vdd}" in edge.sets
        assert [point.key for point in edge.points] == [f"gate.{edge.input}.{k}" for k in range(len(grid.SLEWS_NS))]
    assert [edge.input for edge in plan["edges"]] == inputs


def footer():
    """Return a footer-shaped circuit: an nfet main switch from VGNDV to VGND and one nfet mode device."""
    return circuits.Circuit("footer_x4", [("KAPWR", "INOUT", "POWER"), ("MODE0", "INPUT", "SIGNAL"),
                                          ("SLEEPB", "INPUT", "SIGNAL"), ("VGND", "INOUT", "GROUND"),
                                          ("VGNDV", "INOUT", "GROUND")], [
        circuits.Device("MMAIN", "nfet_01v8", "VGNDV", "SLEEPB", "VGND", "VGND", 1.0, 0.15, 16),
        circuits.Device("MDREAM", "nfet_01v8_lvt", "VGNDV", "MODE0", "VGND", "VGND", 0.42, 5.0),
    ], row="switch", always_on=True, switched_output=True)


def test_footer_rail_is_held_at_the_far_rail_only_in_snore():
    text, plan = decks.deck(footer(), TT, "cell.spice", "models.lib")
    levels = {state["key"]: state["volts"]["VGNDV"] for state in plan["states"]}
    print("VGNDV by state (MODE0, SLEEPB):", levels)
    assert levels == {"00": 1.8, "01": 0, "10": 0, "11": 0}
    assert "alter vs_vgndv dc = 1.8" in text


def test_switch_between_non_supply_ports_fails():
    circuit = footer()
    circuit.devices[0] = circuits.Device("MMAIN", "nfet_01v8", "X", "SLEEPB", "VGND", "VGND", 1.0, 0.15, 16)
    with pytest.raises(decks.DeckError, match="between two supply ports"):
        decks.deck(circuit, TT, "cell.spice", "models.lib")


def test_aobuf_arc_is_positive_and_scaled_by_drive():
    _, plan = decks.deck(circuits.circuit("aobuf_4"), TT, "cell.spice", "models.lib")
    loads = [point.load for point in plan["arcs"][0].points[:7]]
    print("aobuf_4 loads", loads)
    assert plan["arcs"][0].positive is True
    assert loads[-1] == pytest.approx(4 * grid.UNIT_LOADS_PF[-1] * 1e-12)


def test_function_that_never_toggles_fails():
    circuit = circuits.circuit("inv_1")
    circuit.function = "A | !A"
    with pytest.raises(decks.DeckError, match="never changes the output"):
        decks.deck(circuit, TT, "cell.spice", "models.lib")


def test_corners_from_the_locked_limits():
    names = [corner.name for corner in grid.corners()]
    print("corners", names)
    assert names == ["tt", "ss"]
    assert grid.corner("ss").vdd == 1.6


@pytest.mark.parametrize("name, message", [("no_vdd.toml", "lacks or garbles"), ("garbled.toml", "garbled.toml"),
                                           ("missing.toml", "no such file")])
def test_bad_corner_table_fails(name, message):
    with pytest.raises(grid.CornerError, match=message):
        grid.corners(CASES / name)


def test_unknown_corner_fails():
    with pytest.raises(grid.CornerError, match="no corner named"):
        grid.corner("nokit")


def test_models_of_a_missing_kit_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(grid.CornerError, match="no such model library"):
        grid.models()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(grid.CornerError, match="PDK_ROOT is not set"):
        grid.models()


def test_area_needs_a_size_line(tmp_path):
    shutil.copy(CASES / "no_size.lef", tmp_path / "ogee__inv_1.lef")
    with pytest.raises(liberty.LibertyWriteError, match="no SIZE line"):
        liberty.area("ogee__inv_1", tmp_path)
    with pytest.raises(liberty.LibertyWriteError, match="no LEF"):
        liberty.area("ogee__tap", tmp_path)


def test_cell_without_figures_writes_nothing(tmp_path):
    with pytest.raises(liberty.LibertyWriteError, match="has no figures"):
        liberty.library_text(["inv_1"], TT, {}, "build/lef")


def test_missing_netlist_writes_no_liberty(tmp_path, capsys):
    status = run.main(["inv_1", "--corners", "tt", "--extracted", str(tmp_path / "none"), "--out", str(tmp_path)])
    message = capsys.readouterr().err
    print(message)
    assert status == 1 and "no extracted netlist" in message
    assert not (tmp_path / "lib").exists()


def test_failing_ngspice_run_writes_no_liberty(tmp_path, capsys):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's models cannot be found")
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    shutil.copy(CASES / "broken_cell.spice", extracted / "ogee__inv_1.spice")
    status = run.main(["inv_1", "--corners", "tt", "--extracted", str(extracted), "--out", str(tmp_path)])
    message = capsys.readouterr().err
    print(message)
    assert status == 1 and "no Liberty was written" in message
    assert not (tmp_path / "lib").exists()


def liberty_states(cell):
    library = libread.read_liberty("build/lib/ogee_tt.lib")
    found = libread.find_cell(library, cell)
    states = [Leakage(group.require("when"), float(group.require("value"))) for group in found.groups("leakage_power")]
    return found, states


@pytest.mark.parametrize("cell", ["ogee__inv_1", "ogee__aobuf_4"])
def test_liberty_worst_and_least_states_either_order(cell):
    found, states = liberty_states(cell)
    values = sorted(state.nw for state in states)
    print(cell, [(state.when, state.nw) for state in states])
    assert len(states) == 2 and values[0] < values[1]
    for order in (states, states[::-1]):
        worst, least = leakage_extremes(order)
        assert (worst.nw, least.nw) == (values[1], values[0])
    assert float(found.require("cell_leakage_power")) == pytest.approx(values[1])


def test_gmin_guard_on_a_real_run(tmp_path):
    circuit = circuits.circuit("header_x4")
    netlist = Path("build/extracted/ogee__header_x4.spice")
    result = run.run_one(circuit, TT, netlist, tmp_path, grid.models())
    states = {state.when: state for state in result.leakage}
    print("header_x4 at tt:", states)
    assert not states["SLEEP"].bound and states["SLEEP"].nw > 100 * grid.RESOLUTION_A * 1.8 * 1e9
    assert states["!SLEEP"].bound

    # read both gmin runs of the off state back from the log, as the guard did
    values = figures((tmp_path / "char.log").read_text())
    base = -values["leak.1.g0.KAPWR"]
    guard = -values["leak.1.g1.KAPWR"]
    print(f"off current {base:.4e} A at gmin {grid.LEAK_GMIN:g}, {guard:.4e} A at ten times")
    assert abs(guard - base) / base < grid.GMIN_GUARD_LIMIT


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss, design review row 18: mode states are measured with VPWR at "
                                       "KAPWR's level until the mode benches give each mode's settled rail")
def test_dream_state_leakage_near_snore_at_ss():
    # At ss the dream band is 0.04 to 0.25 of VDD, where the off main switch leaks nearly as in snore
    # (63 pA against 69 pA for a schematic stand-in with its rail held at 0.15 of VDD), so a figure
    # ten times below snore is wrong.
    library = libread.read_liberty("build/lib/ogee_ss.lib")
    cell = libread.find_cell(library, "ogee__mmhead_2m")
    states = {group.require("when"): float(group.require("value")) for group in cell.groups("leakage_power")}
    snore = states["MODE0B&MODE1B&SLEEP"]
    dream = states["!MODE0B&MODE1B&SLEEP"]
    print(f"ss: snore {snore:.4g} nW, dream {dream:.4g} nW")
    assert dream >= 0.1 * snore


# cells with no input: leakage only

def tie_run(plan, currents, done=True):
    """Return the printed leakage of a plan's one state, each source drawing the same current in both runs."""
    lines = ["Circuit: * a run of the tests"]
    for run_index in range(2):
        for label in plan["probes"]:
            lines.append(f"ogee leak.none.g{run_index}.{label} = {currents.get(label, 0.0):g}")
    if done:
        lines.append("ogee done = 1")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name, output", [("tiehi", "HI"), ("tielo", "LO")])
def test_tie_deck_is_leakage_only(name, output):
    text, plan = decks.deck(circuits.circuit(name), TT, "cell.spice", "models.lib")
    print(f"{name}: states {[state['key'] for state in plan['states']]}, probes {plan['probes']}")
    assert [state["key"] for state in plan["states"]] == ["none"]
    assert plan["arcs"] == [] and plan["probes"] == ["VGND", "VNB", "VPB", "VPWR"]
    assert "tran " not in text and "Vi_" not in text
    assert text.count("\nop\n") == 2
    assert f"Cl_{output} {output} 0 1f" in text


@pytest.mark.parametrize("function", ["A", "1x", "", "!1"])
def test_cell_without_input_needs_a_constant(function):
    circuit = circuits.circuit("tiehi")
    circuit.function = function
    with pytest.raises(decks.DeckError) as error:
        decks.deck(circuit, TT, "cell.spice", "models.lib")
    print(f"function {function!r}: {error.value}")


def test_tie_leakage_from_a_printed_run():
    circuit = circuits.circuit("tielo")
    _, plan = decks.deck(circuit, TT, "none.spice", "none.lib")
    text = tie_run(plan, {"VPWR": -2e-12, "VGND": 1.5e-12, "VNB": 0.5e-12})
    result = results.measure(circuit, TT, plan, text, "printed run")
    print("tielo:", result.leakage, result.points, "points")
    assert [(state.when, state.bound) for state in result.leakage] == [("", False)]
    assert result.leakage[0].nw == pytest.approx(2e-12 * 1.8 * 1e9)
    assert result.arcs == [] and result.capacitance == {} and result.points == 1


@pytest.mark.parametrize("change, error, message", [
    (lambda text: text.replace("ogee leak.none.g1.VPWR = -2e-12\n", ""), ReadError, "no figure leak.none.g1.VPWR"),
    (lambda text: text.replace("g0.VGND = 2e-12", "g0.VGND = 2e-l2"), ReadError, "no number"),
    (lambda text: text.replace("ogee done = 1\n", ""), ReadError, "stopped before its last line"),
    (lambda text: re.sub(r"g1\.(VPWR|VGND) = (-?)2e-12", r"g1.\1 = \g<2>2.1e-12", text), FigureError,
     "at ten times gmin"),
], ids=["missing", "garbled", "truncated", "gmin guard"])
def test_bad_tie_run_fails(change, error, message):
    circuit = circuits.circuit("tiehi")
    _, plan = decks.deck(circuit, TT, "none.spice", "none.lib")
    text = change(tie_run(plan, {"VPWR": -2e-12, "VGND": 2e-12}))
    with pytest.raises(error, match=message) as raised:
        results.measure(circuit, TT, plan, text, "printed run")
    print(raised.value)


def test_tie_deck_runs_in_ngspice(tmp_path):
    # the tie cells are not drawn yet, so their schematic stands in for the extracted netlist
    circuit = circuits.circuit("tiehi")
    netlist = tmp_path / f"{circuit.full_name}.spice"
    netlist.write_text(cdl_text(circuit))
    result = run.run_one(circuit, TT, netlist, tmp_path / "run", grid.models())
    state, = result.leakage
    print(f"tiehi at tt from its schematic: {state.nw:.4g} nW, bound {state.bound}")
    assert state.when == "" and state.nw > 0
    assert "leak.none.g1.VPWR" in (tmp_path / "run" / "char.log").read_text()


def stand_in_lef(folder, cell, sites):
    (folder / f"{cell}.lef").write_text(f"MACRO {cell}\n  SIZE {0.46 * sites:.2f} BY 4.08 ;\nEND {cell}\n")


def test_cells_without_devices_are_not_simulated(tmp_path, capsys):
    lef = tmp_path / "lef"
    lef.mkdir()
    for sites in (1, 2, 4):
        stand_in_lef(lef, f"ogee__fill_{sites}", sites)
        stand_in_lef(lef, f"ogee__fillkapwr_{sites}", sites)
    names = [f"{kind}_{sites}" for kind in ("fill", "fillkapwr") for sites in (1, 2, 4)]
    status = run.main([*names, "--corners", "tt", "--extracted", str(tmp_path / "none"), "--lef", str(lef),
                       "--out", str(tmp_path)])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 0
    assert printed.count("has no devices, so it is not simulated") == 6
    assert not (tmp_path / "char").exists()
    library = libread.read_liberty(tmp_path / "lib" / "ogee_tt.lib")
    assert libread.cell_names(library) == [f"ogee__{name}" for name in names]


# switch cells in the written Liberty

SWITCH_CELLS = ["header_x1", "header_x4", "header_x16", "mmhead_2m", "mmhead_4m"]


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("name", SWITCH_CELLS)
def test_written_liberty_gives_each_switch_cell_its_switch_attributes(name, corner):
    library = libread.read_liberty(f"build/lib/ogee_{corner}.lib")
    circuit = circuits.circuit(name)
    cell = libread.find_cell(library, circuit.full_name)
    inputs = decks.pins(circuit, "INPUT")
    rail = libread.find_pin(cell, "VPWR", "pg_pin")
    assert cell.attribute("switch_cell_type") == "coarse_grain"
    assert (rail.attribute("pg_type"), rail.attribute("direction")) == ("internal_power", "output")
    assert (rail.attribute("switch_function"), rail.attribute("pg_function")) == ("SLEEP", "KAPWR")
    assert [pin.args[0] for pin in cell.groups("pin")] == inputs

    # every gate pin: a switch pin with its capacitance and an energy for each edge at every slew
    for pin in cell.groups("pin"):
        power, = pin.groups("internal_power")
        rise, fall = (libread.read_table(power, table) for table in ("rise_power", "fall_power"))
        print(f"{name} at {corner} {pin.args[0]}: {pin.attribute('rise_capacitance')} pF, "
              f"{pin.attribute('fall_capacitance')} pF; {rise.values[0][2]:.4g} pJ, {fall.values[0][2]:.4g} pJ")
        assert pin.attribute("switch_pin") == "true"
        assert float(pin.attribute("rise_capacitance")) > 0 and float(pin.attribute("fall_capacitance")) > 0
        assert rise.index_1 == fall.index_1 == list(grid.SLEWS_NS)
        assert len(rise.values[0]) == len(fall.values[0]) == len(grid.SLEWS_NS)

    # a leakage state for every level of the gate pins, the greatest as the cell's
    read = {group.require("when"): float(group.require("value")) for group in cell.groups("leakage_power")}
    expected = {decks.when(values) for values in decks.input_states(inputs)}
    off = "&".join(inputs)
    print(f"{name} at {corner}: {len(read)} states, all off {read[off]:.4g} nW")
    assert set(read) == expected and len(read) == 2 ** len(inputs)
    assert float(cell.attribute("cell_leakage_power")) == max(read.values()) == read[off]


# The second simulation of mmhead_4m's gate pins is held within this share. A swapped pin is off by a
# factor of 2 or more, because neighbouring mode devices differ that much in gate capacitance.
GATE_SHARE = 0.05

# A stack's inner nodes go on drawing gate charge through its long channels for tens of ns after the edge
LONG_SETTLE_S = 30e-9


def gate_charge_deck(cell, ports, pin, vdd, ramp, settle):
    """Return a deck that drives one pin of a switch cell up and down, every other pin high and VPWR on KAPWR.

    Each edge's window runs from the edge to settle past its end, as the characteriser's gate edges do.
    """
    rise_at = 2e-9
    fall_at = rise_at + ramp + settle
    stop = fall_at + ramp + settle
    lines = [f"* gate charge of {pin} of {cell}", f'.lib "{grid.models()}" tt',
             f'.include "{Path(f"build/extracted/{cell}.spice").resolve()}"', ".temp 25",
             f".options gmin={grid.GMIN} abstol={grid.ABSTOL}",
             f"VKAPWR KAPWR 0 {vdd}", f"VVPWR VPWR 0 {vdd}", "VVGND VGND 0 0"]
    for other in ports:
        if other not in ("KAPWR", "VPWR", "VGND"):
            level = (f"PWL(0 0 {rise_at} 0 {rise_at + ramp} {vdd} {fall_at} {vdd} {fall_at + ramp} 0)" if other == pin
                     else str(vdd))
            lines.append(f"VIN_{other} {other} 0 {level}")
    lines += [f"XDUT {' '.join(ports)} {cell}", ".control", "set num_threads=1", f"tran 2p {stop}",
              f"meas tran qup integ i(vin_{pin.lower()}) from=1e-9 to={fall_at}",
              f"meas tran qdown integ i(vin_{pin.lower()}) from={fall_at} to={stop}",
              'echo "ogee up = $&qup"', 'echo "ogee down = $&qdown"', 'echo "ogee done = 1"', ".endc", ".end", ""]
    return "\n".join(lines)


def gate_capacitance(folder, pin, settle):
    """Return the rise and fall capacitance (pF) of a pin of the extracted mmhead_4m at tt from its own deck."""
    ports = [name for name, _, _ in circuits.circuit("mmhead_4m").ports]
    ramp = grid.ramp_ns(grid.SLEWS_NS[grid.PIN_CAP_SLEW_INDEX]) * 1e-9
    deck = folder / "gate.sp"
    deck.write_text(gate_charge_deck("ogee__mmhead_4m", ports, pin, TT.vdd, ramp, settle))
    stdout, _ = ngspice.run_batch(deck, folder / "gate.log", 600)
    values = figures(stdout, str(folder / "gate.log"))
    return -values["up"] / TT.vdd * 1e12, values["down"] / TT.vdd * 1e12


def liberty_capacitance(pin):
    found = libread.find_pin(libread.find_cell(libread.read_liberty("build/lib/ogee_tt.lib"), "ogee__mmhead_4m"), pin)
    return float(found.attribute("rise_capacitance")), float(found.attribute("fall_capacitance"))


@pytest.mark.parametrize("pin", ["MODE0B", "MODE1B", "MODE2B", "MODE3B", "SLEEP"])
def test_mmhead_4m_pin_capacitance_matches_a_second_simulation(tmp_path, pin):
    # a deck of its own, not the characteriser's, charges the pin from 0 to VDD and back on the extracted
    # cell; each edge's charge over VDD, GATE_SETTLE_NS past the edge, is that edge's capacitance
    up, down = gate_capacitance(tmp_path, pin, decks.GATE_SETTLE_NS * 1e-9)
    rise, fall = liberty_capacitance(pin)
    print(f"{pin}: Liberty rise {rise:.5f} pF, fall {fall:.5f} pF; second simulation {up:.5f} pF, {down:.5f} pF")
    assert rise == pytest.approx(up, rel=GATE_SHARE)
    assert fall == pytest.approx(down, rel=GATE_SHARE)


STACK_MISS = pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss, design review row 72: the characteriser takes a gate pin's charge to GATE_SETTLE_NS (1 ns) "
    "past its edge, while "
    "the inner nodes of the dream and sleep stacks draw charge for tens of ns, so their Liberty capacitance "
    "and gate energy understate the whole charge (MODE1B falling: 0.030 pF at 1 ns, 0.049 pF at 30 ns)"))


@pytest.mark.parametrize("pin", [pytest.param("MODE0B", marks=STACK_MISS), pytest.param("MODE1B", marks=STACK_MISS),
                                 "MODE2B", "MODE3B", "SLEEP"])
def test_mmhead_4m_pin_capacitance_holds_the_whole_gate_charge(tmp_path, pin):
    up, down = gate_capacitance(tmp_path, pin, LONG_SETTLE_S)
    rise, fall = liberty_capacitance(pin)
    print(f"{pin}: Liberty rise {rise:.5f} pF, fall {fall:.5f} pF; charge over {LONG_SETTLE_S * 1e9:g} ns "
          f"{up:.5f} pF, {down:.5f} pF")
    assert rise == pytest.approx(up, rel=GATE_SHARE)
    assert fall == pytest.approx(down, rel=GATE_SHARE)


def test_mmhead_4m_gate_pins_order_by_gate_area():
    # gate area (um2): dream 6 x 0.42 x 12.1 = 30.5, sleep 3 x 0.42 x 7.34 = 9.25, slumber 0.42 x 6.2 = 2.60,
    # nap 0.42 x 1.64 = 0.69; each is three times the next or more, and a swapped pin breaks the order
    cell = libread.find_cell(libread.read_liberty("build/lib/ogee_tt.lib"), "ogee__mmhead_4m")
    found = {pin: float(libread.find_pin(cell, pin).attribute("capacitance"))
             for pin in ("MODE0B", "MODE1B", "MODE2B", "MODE3B")}
    print(found)
    values = list(found.values())
    assert all(high > 2 * low for high, low in zip(values, values[1:]))
