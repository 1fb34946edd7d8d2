"""Liberty writer tests."""

from pathlib import Path

import pytest

from ogee import circuits
from ogee.char import corners as grid
from ogee.char import decks, results
from ogee.char.results import CellFigures, Leakage
from ogee.views import liberty, libread

TT = grid.Corner("tt", "tt", 1.8, 25)
LEF = "lef"
SIZE = (len(grid.SLEWS_NS), len(grid.UNIT_LOADS_PF))

# Each table gets its own hundreds digit, so a table written under another name shows too
OFFSETS = {"cell_rise": 100, "cell_fall": 200, "rise_transition": 300, "fall_transition": 400,
           "rise_power": 500, "fall_power": 600}

# Off-diagonal points: a transposed table swaps their values
POINTS = [(1, 4), (4, 1), (0, 6), (6, 0), (2, 5)]


# Transition tables are scaled to ns under the max transition, so that the max load stays the last load
SCALES = {"rise_transition": 1e-3, "fall_transition": 1e-3}


def grid_table(offset, scale=1.0):
    return [[(offset + 10 * i + j) * scale for j in range(SIZE[1])] for i in range(SIZE[0])]


def logic_figures(name, rise_pf, fall_pf, states):
    circuit = circuits.circuit(name)
    figures = CellFigures(circuit.full_name, TT.name)
    figures.leakage = [Leakage(when, nw) for when, nw in states]
    figures.capacitance["A"] = (rise_pf, fall_pf)
    figures.arcs = [dict(input="A", output="Y" if name == "inv_1" else "X", positive=name != "inv_1",
                         tables={table: grid_table(offset, SCALES.get(table, 1.0)) for table, offset in OFFSETS.items()})]
    return figures


def switch_figures():
    figures = CellFigures("ogee__header_x4", TT.name)
    figures.leakage = [Leakage("SLEEP", 0.04), Leakage("!SLEEP", 0.00002, bound=True)]
    figures.capacitance["SLEEP"] = (0.061, 0.047)
    figures.gate_energy["SLEEP"] = [(1.0 + k, -(20.0 + k)) for k in range(SIZE[0])]
    return figures


# mmhead_4m's gate pins; pin k gets capacitances and energies of its own tens digit
PINS_4M = ["MODE0B", "MODE1B", "MODE2B", "MODE3B", "SLEEP"]


def pin_capacitance_4m(k):
    return 0.01 * (k + 1) + 0.001, 0.01 * (k + 1) + 0.002


def pin_energy_4m(k):
    return [(10.0 * (k + 1) + slew, -(10.0 * (k + 1) + slew + 0.5)) for slew in range(SIZE[0])]


def mmhead_4m_figures():
    """Return figures of mmhead_4m in which every state, pin and edge has a value of its own."""
    figures = CellFigures("ogee__mmhead_4m", TT.name)
    figures.leakage = [Leakage(decks.when(values), 0.001 * (k + 1))
                       for k, values in enumerate(decks.input_states(PINS_4M))]
    for k, pin in enumerate(PINS_4M):
        figures.capacitance[pin] = pin_capacitance_4m(k)
        figures.gate_energy[pin] = pin_energy_4m(k)
    return figures


def hand_built():
    """Return the library text of four hand-built cells whose every pair of figures differs."""
    measured = {
        ("inv_1", "tt"): logic_figures("inv_1", 0.0023, 0.0019, [("A", 0.0031), ("!A", 0.0074)]),
        ("aobuf_4", "tt"): logic_figures("aobuf_4", 0.0026, 0.0021, [("!A", 0.0105), ("A", 0.0035)]),
        ("header_x4", "tt"): switch_figures(),
        ("mmhead_4m", "tt"): mmhead_4m_figures(),
    }
    return liberty.library_text(["inv_1", "aobuf_4", "header_x4", "mmhead_4m"], TT, measured, LEF)


@pytest.fixture(scope="module")
def library():
    text = hand_built()
    print(f"hand-built library: {len(text.splitlines())} lines")
    return libread.parse_liberty(text, "hand-built library")


def cell_of(library, name):
    return libread.find_cell(library, f"ogee__{name}")


@pytest.mark.parametrize("name, output", [("inv_1", "Y"), ("aobuf_4", "X")])
def test_delay_tables_keep_rows_and_columns(library, name, output):
    timing = libread.find_timing(libread.find_pin(cell_of(library, name), output), "A")
    for table, offset in OFFSETS.items():
        if table.endswith("_power"):
            continue
        read = libread.read_table(timing, table)
        print(f"{name} {table}: at (1, 4) {read.at(1, 4)}, at (4, 1) {read.at(4, 1)}")
        assert read.index_1 == list(grid.SLEWS_NS)
        assert read.index_2 == pytest.approx(grid.loads_pf(f"ogee__{name}"))
        for i, j in POINTS:
            assert read.at(i, j) == pytest.approx((offset + 10 * i + j) * SCALES.get(table, 1.0))


@pytest.mark.parametrize("name, output", [("inv_1", "Y"), ("aobuf_4", "X")])
def test_power_tables_keep_rows_and_columns(library, name, output):
    power, = libread.find_pin(cell_of(library, name), output).groups("internal_power")
    assert power.attribute("related_pin") == "A"
    for table in ("rise_power", "fall_power"):
        read = libread.read_table(power, table)
        print(f"{name} {table}: at (1, 4) {read.at(1, 4)}, at (4, 1) {read.at(4, 1)}")
        for i, j in POINTS:
            assert read.at(i, j) == OFFSETS[table] + 10 * i + j


@pytest.mark.parametrize("name, rise, fall", [("inv_1", 0.0023, 0.0019), ("aobuf_4", 0.0026, 0.0021),
                                              ("header_x4", 0.061, 0.047)])
def test_pin_capacitance_keeps_rise_and_fall(library, name, rise, fall):
    pin = libread.find_pin(cell_of(library, name), "SLEEP" if name == "header_x4" else "A")
    print(f"{name}: rise {pin.attribute('rise_capacitance')}, fall {pin.attribute('fall_capacitance')}")
    assert float(pin.attribute("rise_capacitance")) == rise
    assert float(pin.attribute("fall_capacitance")) == fall
    assert float(pin.attribute("capacitance")) == pytest.approx((rise + fall) / 2)


def test_gate_energy_keeps_rise_and_fall(library):
    power, = libread.find_pin(cell_of(library, "header_x4"), "SLEEP").groups("internal_power")
    rise = libread.read_table(power, "rise_power")
    fall = libread.read_table(power, "fall_power")
    print(f"SLEEP rise energy {rise.values[0]}, fall energy {fall.values[0]}")
    assert rise.index_1 == list(grid.SLEWS_NS)
    assert rise.values == [[1.0 + k for k in range(SIZE[0])]]
    assert fall.values == [[-(20.0 + k) for k in range(SIZE[0])]]


@pytest.mark.parametrize("name, worst, states", [
    ("inv_1", 0.0074, {"A": 0.0031, "!A": 0.0074}),
    ("aobuf_4", 0.0105, {"!A": 0.0105, "A": 0.0035}),
    ("header_x4", 0.04, {"SLEEP": 0.04, "!SLEEP": 0.00002}),
])
def test_leakage_gives_every_state_and_the_greatest(library, name, worst, states):
    cell = cell_of(library, name)
    read = {group.require("when"): float(group.require("value")) for group in cell.groups("leakage_power")}
    print(f"{name}: cell_leakage_power {cell.attribute('cell_leakage_power')}, states {read}")
    assert read == states
    assert float(cell.attribute("cell_leakage_power")) == worst


def test_mmhead_4m_is_a_switch_cell_on_five_gate_pins(library):
    cell = cell_of(library, "mmhead_4m")
    rail = libread.find_pin(cell, "VPWR", "pg_pin")
    print(f"mmhead_4m: {cell.attribute('switch_cell_type')}, VPWR {rail.attribute('pg_type')} "
          f"switched by {rail.attribute('switch_function')} from {rail.attribute('pg_function')}")
    assert cell.attribute("switch_cell_type") == "coarse_grain"
    assert (rail.attribute("pg_type"), rail.attribute("direction")) == ("internal_power", "output")
    assert (rail.attribute("switch_function"), rail.attribute("pg_function")) == ("SLEEP", "KAPWR")
    assert [pin.args[0] for pin in cell.groups("pin")] == PINS_4M
    assert float(cell.attribute("area")) == pytest.approx(liberty.area("ogee__mmhead_4m", LEF))


@pytest.mark.parametrize("k, pin", list(enumerate(PINS_4M)))
def test_mmhead_4m_pins_keep_their_own_capacitance_and_energy(library, k, pin):
    # every pin's figures carry its own tens digit, so a pin written with another's figures shows
    found = libread.find_pin(cell_of(library, "mmhead_4m"), pin)
    rise, fall = pin_capacitance_4m(k)
    power, = found.groups("internal_power")
    energies = pin_energy_4m(k)
    print(f"{pin}: capacitance {found.attribute('rise_capacitance')}, {found.attribute('fall_capacitance')}; "
          f"rise energy {libread.read_table(power, 'rise_power').values[0][:2]}")
    assert found.attribute("switch_pin") == "true"
    assert (found.attribute("related_power_pin"), found.attribute("related_ground_pin")) == ("KAPWR", "VGND")
    assert (float(found.attribute("rise_capacitance")), float(found.attribute("fall_capacitance"))) == pytest.approx(
        (rise, fall), rel=1e-6)
    assert libread.read_table(power, "rise_power").values[0] == pytest.approx([rise for rise, _ in energies], rel=1e-6)
    assert libread.read_table(power, "fall_power").values[0] == pytest.approx([fall for _, fall in energies], rel=1e-6)


def test_mmhead_4m_gives_all_32_leakage_states(library):
    cell = cell_of(library, "mmhead_4m")
    read = {group.require("when"): float(group.require("value")) for group in cell.groups("leakage_power")}
    expected = {decks.when(values): 0.001 * (k + 1) for k, values in enumerate(decks.input_states(PINS_4M))}
    print(f"mmhead_4m: {len(read)} states, cell_leakage_power {cell.attribute('cell_leakage_power')}")
    assert read == pytest.approx(expected, rel=1e-6) and len(read) == 32
    assert read["MODE0B&MODE1B&MODE2B&MODE3B&SLEEP"] == pytest.approx(0.032)
    assert float(cell.attribute("cell_leakage_power")) == pytest.approx(0.032)


def test_mmhead_4m_without_a_pin_figure_writes_nothing():
    figures = mmhead_4m_figures()
    del figures.gate_energy["MODE2B"]
    with pytest.raises(KeyError, match="MODE2B"):
        liberty.library_text(["mmhead_4m"], TT, {("mmhead_4m", "tt"): figures}, LEF)


def always_on_faults(library):
    """Return one message per always-on cell whose supplies are not typed as the kit's lpflow cells."""
    faults = []
    for cell in library.groups("cell"):
        if cell.attribute("always_on") != "true":
            continue
        name = cell.args[0]
        types = {pin.args[0]: pin.attribute("pg_type") for pin in cell.groups("pg_pin")}
        if types.get("KAPWR") != "backup_power":
            faults.append(f"{name}: KAPWR is {types.get('KAPWR')}, not backup_power")
        if types.get("VPWR") != "primary_power":
            faults.append(f"{name}: VPWR is {types.get('VPWR')}, not primary_power")
        for pin in cell.groups("pin"):
            if pin.attribute("related_power_pin") != "KAPWR":
                faults.append(f"{name}: pin {pin.args[0]} is related to {pin.attribute('related_power_pin')}")
    return faults


def test_always_on_cell_has_kapwr_as_backup_power(library):
    cell = cell_of(library, "aobuf_4")
    print(f"aobuf_4: always_on {cell.attribute('always_on')}, faults {always_on_faults(library)}")
    assert cell.attribute("always_on") == "true"
    assert always_on_faults(library) == []


@pytest.mark.parametrize("path", ["lib/ogee_tt.lib", "lib/ogee_ss.lib", "build/lib/ogee_tt.lib",
                                  "build/lib/ogee_ss.lib"])
def test_written_libraries_type_kapwr_as_backup_power(path):
    library = libread.read_liberty(path)
    always_on = [cell.args[0] for cell in library.groups("cell") if cell.attribute("always_on") == "true"]
    print(f"{path}: always-on cells {always_on}")
    assert always_on == ["ogee__aobuf_4"]
    assert always_on_faults(library) == []


def test_always_on_cell_with_kapwr_as_primary_power_fails(library):
    text = hand_built()
    start = text.index('cell ("ogee__aobuf_4")')
    marker = 'pg_pin ("KAPWR") {\n'
    at = text.index(marker, start) + len(marker)
    line_end = text.index("\n", at)
    assert "backup_power" in text[at:line_end]
    text = text[:at] + text[at:line_end].replace("backup_power", "primary_power") + text[line_end:]
    faults = always_on_faults(libread.parse_liberty(text, "case"))
    print(faults)
    assert faults == ["ogee__aobuf_4: KAPWR is primary_power, not backup_power"]


def test_switch_cell_keeps_kapwr_as_primary_power(library):
    cell = cell_of(library, "header_x4")
    assert libread.find_pin(cell, "KAPWR", "pg_pin").attribute("pg_type") == "primary_power"
    assert libread.find_pin(cell, "VPWR", "pg_pin").attribute("pg_type") == "internal_power"


# from printed figures through the characteriser's reader to Liberty

def printed_run(plan, vdd):
    """Return the text of a clean run of a logic plan: delays and slews that name their point, no energy."""
    lines = ["Circuit: * a run of the tests"]
    for state in plan["states"]:
        for run in range(2):
            for label in plan["probes"]:
                current = -3e-12 if label == "VPWR" else 3e-12 if label == "VGND" else 0.0
                lines.append(f"ogee leak.{state['key']}.g{run}.{label} = {current:g}")
    for arc in plan["arcs"]:
        for point in arc.points:
            i, j = (int(part) for part in point.key.split(".")[-2:])
            figures = {"delay_inrise": 1000 + 10 * i + j, "delay_infall": 2000 + 10 * i + j,
                       "slew_outrise": 300 + 10 * i + j, "slew_outfall": 400 + 10 * i + j}
            for name, value in figures.items():
                lines.append(f"ogee {point.key}.{name} = {value * 1e-12:g}")
            for pin in plan["supplies"]:
                lines.append(f"ogee {point.key}.{pin}.q_rise = 0")
                lines.append(f"ogee {point.key}.{pin}.q_fall = 0")
            if (i, j) == (grid.PIN_CAP_SLEW_INDEX, 0):
                lines.append(f"ogee {point.key}.qin_rise = {-2.3e-15 * vdd:g}")
                lines.append(f"ogee {point.key}.qin_fall = {1.9e-15 * vdd:g}")
    lines.append("ogee done = 1")
    return "\n".join(lines) + "\n"


def test_inverter_tables_from_a_printed_run_keep_rows_and_columns():
    circuit = circuits.circuit("inv_1")
    _, plan = decks.deck(circuit, TT, "none.spice", "none.lib")
    figures = results.measure(circuit, TT, plan, printed_run(plan, TT.vdd), "printed run")
    library = libread.parse_liberty(liberty.library_text(["inv_1"], TT, {("inv_1", "tt"): figures}, LEF), "case")
    timing = libread.find_timing(libread.find_pin(cell_of(library, "inv_1"), "Y"), "A")

    # inv_1 falls on the input's rise, so its cell_fall is the rising input's delay
    expected = {"cell_fall": 1000, "cell_rise": 2000, "rise_transition": 300, "fall_transition": 400}
    for table, base in expected.items():
        read = libread.read_table(timing, table)
        print(f"{table}: at (1, 4) {read.at(1, 4)} ns, at (4, 1) {read.at(4, 1)} ns")
        for i, j in POINTS:
            assert read.at(i, j) == pytest.approx((base + 10 * i + j) * 1e-3)
    pin = libread.find_pin(cell_of(library, "inv_1"), "A")
    assert float(pin.attribute("rise_capacitance")) == pytest.approx(0.0023)
    assert float(pin.attribute("fall_capacitance")) == pytest.approx(0.0019)



# tie and fill cells

FILLS = [f"{kind}_{sites}" for kind in ("fill", "fillkapwr") for sites in (1, 2, 4)]


def tie_figures(name, nw):
    figures = CellFigures(f"ogee__{name}", TT.name)
    figures.leakage = [Leakage("", nw)]
    return figures


@pytest.fixture(scope="module")
def lef_folder(tmp_path_factory):
    """Return a LEF folder with the committed cells and SIZE-only stand-ins for the cells not drawn yet."""
    folder = tmp_path_factory.mktemp("lef")
    for path in sorted(Path(LEF).glob("*.lef")):
        (folder / path.name).write_text(path.read_text())
    for name, sites in [("tiehi", 3), ("tielo", 3)] + [(name, int(name[-1])) for name in FILLS]:
        (folder / f"ogee__{name}.lef").write_text(f"MACRO ogee__{name}\n  SIZE {0.46 * sites:.2f} BY 4.08 ;\nEND\n")
    return folder


@pytest.fixture(scope="module")
def physical(lef_folder):
    measured = {("tiehi", "tt"): tie_figures("tiehi", 0.0021), ("tielo", "tt"): tie_figures("tielo", 0.0034)}
    text = liberty.library_text(["tiehi", "tielo", "tap"] + FILLS, TT, measured, lef_folder)
    print(f"tie and fill library: {len(text.splitlines())} lines")
    return libread.parse_liberty(text, "tie and fill library")


def pg_types(cell):
    return {pin.args[0]: (pin.attribute("pg_type"), pin.attribute("related_bias_pin"),
                          pin.attribute("physical_connection")) for pin in cell.groups("pg_pin")}


LOGIC_ROW_PG = {"VGND": ("primary_ground", "VNB", None), "VNB": ("pwell", None, "device_layer"),
                "VPB": ("nwell", None, "device_layer"), "VPWR": ("primary_power", "VPB", None)}


@pytest.mark.parametrize("name, output, level, nw", [("tiehi", "HI", "1", 0.0021), ("tielo", "LO", "0", 0.0034)])
def test_tie_cell_drives_a_constant(physical, name, output, level, nw):
    cell = cell_of(physical, name)
    pin = libread.find_pin(cell, output)
    print(f"{name}: pins {[group.args[0] for group in cell.groups('pin')]}, function {pin.attribute('function')}")
    assert [group.args[0] for group in cell.groups("pin")] == [output]
    assert pin.attribute("direction") == "output" and pin.attribute("function") == level
    assert float(pin.attribute("max_capacitance")) == pytest.approx(grid.UNIT_LOADS_PF[-1])
    assert pin.attribute("power_down_function") == "(!VPWR + VGND)"
    assert (pin.attribute("related_power_pin"), pin.attribute("related_ground_pin")) == ("VPWR", "VGND")
    assert pin.children == []
    assert float(cell.attribute("cell_leakage_power")) == nw
    assert cell.groups("leakage_power") == []
    assert pg_types(cell) == LOGIC_ROW_PG
    assert float(cell.attribute("area")) == pytest.approx(3 * 0.46 * 4.08)


@pytest.mark.parametrize("name", FILLS)
def test_fill_cell_has_area_and_supplies_only(physical, name):
    cell = cell_of(physical, name)
    types = pg_types(cell)
    print(f"{name}: {types}")
    assert float(cell.attribute("area")) == pytest.approx(int(name[-1]) * 0.46 * 4.08)
    assert cell.groups("pin") == [] and cell.attribute("cell_leakage_power") is None
    assert cell.attribute("always_on") is None
    if name.startswith("fillkapwr"):
        assert types == {"KAPWR": ("backup_power", None, None), "VGND": ("primary_ground", None, None),
                         "VPWR": ("primary_power", None, None)}
    else:
        assert types == LOGIC_ROW_PG


def test_tap_keeps_its_two_rails(physical):
    assert pg_types(cell_of(physical, "tap")) == {"VGND": ("primary_ground", None, None),
                                                  "VPWR": ("primary_power", None, None)}


def test_library_declares_its_energy_split(physical):
    define, = physical.complex("define")
    print(f"define {define.args}, split {physical.attribute('switching_power_split_model')}")
    assert define.args == ["switching_power_split_model", "library", "string"]
    assert physical.attribute("switching_power_split_model") == "false"


def tie_with_arc():
    figures = tie_figures("tiehi", 0.0021)
    figures.arcs = logic_figures("inv_1", 0.0023, 0.0019, [("A", 0.1)]).arcs
    return figures


def tie_with_two_states():
    figures = tie_figures("tiehi", 0.0021)
    figures.leakage.append(Leakage("A", 0.0022))
    return figures


def garbled_tie(monkeypatch):
    circuit = circuits.circuit("tiehi")
    circuit.function = "A"
    monkeypatch.setattr(circuits, "circuit", lambda name: circuit)
    return tie_figures("tiehi", 0.0021)


@pytest.mark.parametrize("figures, message", [
    (lambda monkeypatch: None, "ogee__tiehi has no figures at tt"),
    (lambda monkeypatch: tie_with_arc(), "a tie cell has no input, but its figures hold arcs"),
    (lambda monkeypatch: tie_with_two_states(), "2 leakage states, one of them with no input levels"),
    (lambda monkeypatch: CellFigures("ogee__tiehi", "tt"), "no leakage state to choose from"),
    (garbled_tie, "its function must be 0 or 1, not 'A'"),
], ids=["missing", "arc", "two states", "no state", "garbled function"])
def test_bad_tie_figures_write_nothing(monkeypatch, lef_folder, figures, message):
    found = figures(monkeypatch)
    measured = {} if found is None else {("tiehi", "tt"): found}
    with pytest.raises((liberty.LibertyWriteError, results.FigureError), match=message) as error:
        liberty.library_text(["tiehi"], TT, measured, lef_folder)
    print(error.value)


def test_fill_without_lef_writes_nothing(tmp_path):
    with pytest.raises(liberty.LibertyWriteError, match="ogee__fill_2.lef: no LEF, so no area"):
        liberty.library_text(["fill_2"], TT, {}, tmp_path)


# max load of an output

LOADS = [0.1, 0.2, 0.4]


def transition_arc(rise_rows, fall_rows):
    rows = len(grid.SLEWS_NS)
    return dict(input="A", output="X", positive=True,
                tables={"rise_transition": rise_rows + [[0.1, 0.2, 0.3]] * (rows - len(rise_rows)),
                        "fall_transition": fall_rows + [[0.1, 0.2, 0.3]] * (rows - len(fall_rows))})


def test_max_load_is_the_last_load_under_the_max_transition():
    assert liberty.max_load(LOADS, [transition_arc([], [])], "cell X") == 0.4


@pytest.mark.parametrize("rise, fall, expected", [
    ([[1.0, 1.4, 1.6]], [[1.0, 1.2, 2.2]], 0.26),
    ([[1.0, 1.2, 2.2]], [[1.0, 1.4, 1.6]], 0.26),
    ([[0.5, 1.0, 2.0]], [], 0.3),
    ([], [[0.5, 1.0, 2.0]], 0.3),
])
def test_max_load_takes_the_least_crossing_of_either_table(rise, fall, expected):
    got = liberty.max_load(LOADS, [transition_arc(rise, fall)], "cell X")
    print(f"rise {rise}, fall {fall}: max load {got}")
    assert got == pytest.approx(expected)


def test_max_load_takes_the_crossing_of_a_slow_input_row():
    slow = [[0.1, 0.2, 0.3]] * (len(grid.SLEWS_NS) - 1) + [[1.4, 1.45, 1.6]]
    arc = transition_arc([], [])
    arc["tables"]["rise_transition"] = slow
    assert liberty.max_load(LOADS, [arc], "cell X") == pytest.approx(0.2 + 0.05 / 0.15 * 0.2)


def test_max_load_just_under_and_just_past_the_max_transition():
    assert liberty.max_load(LOADS, [transition_arc([[1.0, 1.2, 1.4999]], [])], "cell X") == 0.4
    assert liberty.max_load(LOADS, [transition_arc([[1.0, 1.2, 1.5001]], [])], "cell X") < 0.4


def test_max_load_refuses_a_least_load_past_the_max_transition():
    with pytest.raises(liberty.LibertyWriteError, match="1.6 ns at the least load"):
        liberty.max_load(LOADS, [transition_arc([[1.6, 1.7, 1.8]], [])], "cell X")
