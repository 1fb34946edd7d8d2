"""Switch and inverter figures against a second calculation."""

from collections import Counter

import pytest

import compare
from ogee import circuits
from ogee.checks import kit_compare
from ogee.views import libread

# The hand gate capacitance takes Cox over the whole swing, so it stands above the
# charge-over-swing figure: the tt Liberty gives 0.76 of it for header_x4's SLEEP and
# 0.87 for aobuf_4's A (printed by the tests below). The band misses a factor of 2
# either way by about 20 %.
CAPACITANCE_BAND = (0.6, 1.2)

LEAKAGE_TOLERANCE = 0.10

# The on state of header_x4 with an open rail draws no DC current in the model, so
# ngspice gives femtoamperes of solver noise (abstol 1e-15 A) of either sign. Figures
# within 1e-4 nW (55 fA at 1.8 V) of each other count as equal, which is still
# more than 300 times below the off figure at tt and ss.
LEAKAGE_FLOOR_NW = 1e-4

TIMING_TOLERANCE = 0.02
TIMING_POINT = (2, 2)
INDEX_TOLERANCE = 1e-4

TIMING_TABLES = ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]


@pytest.fixture(scope="module")
def leakage_runs(tmp_path_factory):
    """Simulate header_x4's leakage at a corner once per module."""
    runs = {}

    def run(corner):
        if corner not in runs:
            print(f"simulating header_x4 leakage at {corner}")
            runs[corner] = compare.header_leakage(corner, tmp_path_factory.mktemp(f"leakage_{corner}"))
        return runs[corner]

    return run


@pytest.fixture(scope="module")
def inverter_run(tmp_path_factory):
    print("simulating inv_1 at the third slew and load")
    return compare.inverter_timing(tmp_path_factory.mktemp("inverter"))


def capacitance_ratio(value, hand):
    ratio = value / hand
    return ratio, CAPACITANCE_BAND[0] <= ratio <= CAPACITANCE_BAND[1]


def hand_ratio_text(sleep, value):
    main = circuits.circuit("header_x4").device("MMAIN")
    area = main.w * main.l * main.fingers
    input_area = sum(device.w * device.l for device in circuits.circuit("aobuf_4").devices if device.gate == "A")
    return f"{sleep:.5f} pF, {sleep / value:.2f} times (gate areas {area / input_area:.2f} times)"


# pin capacitance

HEADERS = ["header_x1", "header_x4", "header_x16"]


@pytest.mark.parametrize("name", HEADERS)
def test_hand_sleep_capacitance(name):
    hand = compare.hand_pin_capacitance(name, "SLEEP")
    wiring = compare.wiring_capacitance(compare.extracted(name), "SLEEP") * 1e12
    print(f"{name} SLEEP by hand: {hand:.5f} pF, of which wiring {wiring:.5f} pF")

    # compare the circuit's gates on SLEEP with the extracted ones
    main = circuits.circuit(name).device("MMAIN")
    expected = Counter({(main.model, main.w, main.l): main.fingers})
    found = Counter(compare.extracted_gates(compare.extracted(name), "SLEEP"))
    print(f"gates on SLEEP: circuit {dict(expected)}, extracted {dict(found)}")
    assert found == expected
    assert 0 < wiring < hand


@pytest.mark.parametrize("name", HEADERS)
def test_sleep_capacitance_against_liberty(name):
    hand = compare.hand_pin_capacitance(name, "SLEEP")
    cell = libread.find_cell(compare.library("tt"), f"ogee__{name}")
    value = compare.number(libread.find_pin(cell, "SLEEP"), "capacitance")

    # check the ratio against the band
    ratio, inside = capacitance_ratio(value, hand)
    print(f"{name} SLEEP: Liberty {value:.5f} pF, hand {hand:.5f} pF, ratio {ratio:.3f}, band {CAPACITANCE_BAND}")
    assert inside


def test_sleep_capacitance_follows_the_drive():
    # header_x16 has 16 times header_x1's gate area and 4 times header_x4's
    tt = compare.library("tt")
    values = {name: compare.number(libread.find_pin(libread.find_cell(tt, f"ogee__{name}"), "SLEEP"), "capacitance")
              for name in HEADERS}
    print("SLEEP at tt: " + ", ".join(f"{name} {value:.5f} pF" for name, value in values.items()))
    assert values["header_x16"] / values["header_x4"] == pytest.approx(4.0, rel=0.1)
    assert values["header_x16"] / values["header_x1"] == pytest.approx(16.0, rel=0.1)


def test_aobuf_input_against_sleep():
    hand_sleep = compare.hand_pin_capacitance("header_x4", "SLEEP")
    hand_input = compare.hand_pin_capacitance("aobuf_4", "A")
    print(f"aobuf_4 A by hand: {hand_input:.5f} pF, header_x4 SLEEP {hand_ratio_text(hand_sleep, hand_input)}")

    # read both pins at tt
    tt = compare.library("tt")
    sleep = compare.number(libread.find_pin(libread.find_cell(tt, "ogee__header_x4"), "SLEEP"), "capacitance")
    value = compare.number(libread.find_pin(libread.find_cell(tt, "ogee__aobuf_4"), "A"), "capacitance")

    # compare the Liberty's ratio with the hand ratio
    ratio, inside = capacitance_ratio(sleep / value, hand_sleep / hand_input)
    print(f"Liberty: SLEEP {sleep:.5f} pF over A {value:.5f} pF = {sleep / value:.2f}; "
          f"hand {hand_sleep / hand_input:.2f}; ratio {ratio:.3f}, band {CAPACITANCE_BAND}")
    assert inside


# leakage

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_simulated_leakage_states_differ(leakage_runs, corner):
    simulated = leakage_runs(corner)
    print(f"header_x4 at {corner}: off {simulated['off']:.6g} nW, on {simulated['on']:.6g} nW")
    assert simulated["off"] > 0
    assert not compare.matches(simulated["on"], simulated["off"], LEAKAGE_TOLERANCE, LEAKAGE_FLOOR_NW)
    assert not compare.matches(simulated["off"], simulated["on"], LEAKAGE_TOLERANCE, LEAKAGE_FLOOR_NW)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_leakage_against_liberty(leakage_runs, corner):
    simulated = leakage_runs(corner)
    cell = libread.find_cell(compare.library(corner), "ogee__header_x4")
    liberty = {"off": compare.leakage(cell, "SLEEP"), "on": compare.leakage(cell, "!SLEEP")}

    # match each state and miss the other
    for state, other in (("off", "on"), ("on", "off")):
        print(f"{corner} {state}: Liberty {liberty[state]:.6g} nW, simulated {simulated[state]:.6g} nW "
              f"({other}: {simulated[other]:.6g} nW)")
        assert compare.matches(liberty[state], simulated[state], LEAKAGE_TOLERANCE, LEAKAGE_FLOOR_NW)
        assert not compare.matches(liberty[state], simulated[other], LEAKAGE_TOLERANCE, LEAKAGE_FLOOR_NW)


# inverter timing

def test_simulated_edges_differ(inverter_run):
    print("inv_1: " + ", ".join(f"{name} {inverter_run[name]:.5f} ns" for name in TIMING_TABLES))
    for fall, rise in (("cell_fall", "cell_rise"), ("fall_transition", "rise_transition")):
        assert not compare.matches(inverter_run[fall], inverter_run[rise], TIMING_TOLERANCE)
        assert not compare.matches(inverter_run[rise], inverter_run[fall], TIMING_TOLERANCE)


def test_inverter_timing_against_liberty(inverter_run):
    cell = libread.find_cell(compare.library("tt"), "ogee__inv_1")
    timing = libread.find_timing(libread.find_pin(cell, "Y"), "A")
    row, column = TIMING_POINT
    for name in TIMING_TABLES:
        table = libread.read_table(timing, name)

        # check that the point is the one simulated
        slew, load = table.index_1[row], table.index_2[column]
        assert compare.matches(slew, compare.INV_SLEW_NS, INDEX_TOLERANCE), f"{name} slew index {slew}"
        assert compare.matches(load, compare.INV_LOAD_PF, INDEX_TOLERANCE), f"{name} load index {load}"

        # compare the value
        value = table.at(row, column)
        print(f"{name} at {slew} ns, {load} pF: Liberty {value:.5f} ns, simulated {inverter_run[name]:.5f} ns")
        assert compare.matches(value, inverter_run[name], TIMING_TOLERANCE)


# helper failures

def test_missing_netlist_raises(tmp_path):
    missing = tmp_path / "ogee__header_x4.spice"
    print(f"reading {missing}")
    with pytest.raises(compare.MissingInput):
        compare.extracted("header_x4", build=tmp_path)
    with pytest.raises(compare.MissingInput):
        compare.wiring_capacitance(missing, "SLEEP")
    with pytest.raises(compare.MissingInput):
        compare.extracted_gates(missing, "SLEEP")
    with pytest.raises(compare.MissingInput):
        compare.hand_pin_capacitance("header_x4", "SLEEP", build=tmp_path)
    with pytest.raises(compare.MissingInput):
        compare.header_leakage("tt", tmp_path, netlist=missing)
    with pytest.raises(compare.MissingInput):
        compare.inverter_timing(tmp_path, netlist=tmp_path / "ogee__inv_1.spice")


def test_netlist_without_wiring_raises(tmp_path):
    netlist = tmp_path / "ogee__header_x4.spice"
    netlist.write_text("* bare\n.subckt ogee__header_x4 KAPWR SLEEP VGND VPWR\n.ends\n")
    print(f"reading {netlist}")
    with pytest.raises(compare.MissingInput):
        compare.wiring_capacitance(netlist, "SLEEP")


SPICE_FAULTS = {
    "unknown subcircuit": "* fault\nx1 a 0 no_such_subckt\nv1 a 0 1\n.control\nop\n.endc\n.end\n",
    "no figure": "* fault\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho done\n.endc\n.end\n",
    "word for a figure": "* fault\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho figure current none\n.endc\n.end\n",
    "figure twice": "* fault\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n"
                    "echo figure current 1e-3\necho figure current 1e-3\n.endc\n.end\n",
    "warning beside a figure": "* fault\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nprint v(nowhere)\n"
                               "echo figure current 1e-3\n.endc\n.end\n",
    "failed measure": "* fault\nr1 a 0 1k\nv1 a 0 pulse(0 1 1n 1n 1n 5n 20n)\n.control\ntran 0.1n 10n\n"
                      "meas tran current trig v(a) val=2 rise=1 targ v(a) val=3 rise=1\n"
                      "echo figure current $&current\n.endc\n.end\n",
}


@pytest.mark.parametrize("fault", SPICE_FAULTS)
def test_spice_fault_raises(tmp_path, fault):
    print(f"running a deck with a fault: {fault}")
    with pytest.raises(compare.SpiceError) as error:
        compare.run_spice(SPICE_FAULTS[fault], tmp_path, "fault", ["current"])
    print(str(error.value).splitlines()[0])


def test_good_spice_deck_reads(tmp_path):
    deck = "* divider\nr1 a b 1k\nr2 b 0 1k\nv1 a 0 1\n.control\nop\necho figure middle $&v(b)\n.endc\n.end\n"
    figures = compare.run_spice(deck, tmp_path, "divider", ["middle"])
    print(f"divider: {figures}")
    assert figures["middle"] == pytest.approx(0.5)


def test_missing_model_parameter_raises():
    print("asking for a parameter, a device and a size the models do not hold")
    with pytest.raises(compare.ModelError):
        compare.model_parameter("pfet_01v8_hvt", 1.91, 0.15, "tt", "no_such_parameter")
    with pytest.raises(compare.ModelError):
        compare.model_parameter("pfet_no_such_device", 1.91, 0.15, "tt", "toxe")
    with pytest.raises(compare.ModelError):
        compare.model_parameter("pfet_01v8_hvt", 1.91, 0.01, "tt", "toxe")
    with pytest.raises(compare.ModelError):
        compare.evaluate("{sw_no_such_parameter*2}", {})
    with pytest.raises(compare.ModelError):
        compare.evaluate("{looped+1}", {"looped": "{looped*2}"})


def test_model_card_of_the_main_switch():
    name, card = compare.model_card("pfet_01v8_hvt", 1.91, 0.15, "tt")
    toxe = compare.model_parameter("pfet_01v8_hvt", 1.91, 0.15, "tt", "toxe")
    cgso = compare.model_parameter("pfet_01v8_hvt", 1.91, 0.15, "tt", "cgso")
    ss_cgso = compare.model_parameter("pfet_01v8_hvt", 1.91, 0.15, "ss", "cgso")
    print(f"{name}: toxe {toxe:.4g} m, cgso {cgso:.4g} F/m at tt, {ss_cgso:.4g} F/m at ss")

    # check the bin limits and that the ss oxide scales the overlap down
    limits = [compare.evaluate(card[key], {}) for key in ("lmin", "lmax", "wmin", "wmax")]
    assert limits[0] <= 0.15e-6 < limits[1] and limits[2] <= 1.91e-6 < limits[3]
    assert 3e-9 < toxe < 6e-9
    assert ss_cgso < cgso


def test_unset_pdk_root_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    print("reading the models without PDK_ROOT")
    with pytest.raises(compare.MissingInput):
        compare.model_library()
    with pytest.raises(compare.MissingInput):
        compare.hand_pin_capacitance("header_x4", "SLEEP")


# Liberty helpers

UNITS = '  time_unit : "1ns";\n  leakage_power_unit : "1nW";\n  capacitive_load_unit (1.0000, "pf");\n'
HEADER_CELL = '''  cell ("ogee__header_x4") {
    leakage_power () { value : 0.0350; when : "SLEEP"; }
    leakage_power () { value : 0.0000; when : " ! SLEEP"; }
    pin ("SLEEP") { capacitance : 0.0330; direction : "input"; }
  }
'''


def write_library(tmp_path, units=UNITS, cell=HEADER_CELL):
    path = tmp_path / "lib" / "ogee_tt.lib"
    path.parent.mkdir(exist_ok=True)
    path.write_text(f"library (ogee_tt) {{\n{units}{cell}}}\n")
    return path


def test_liberty_helpers_read_by_state(tmp_path):
    write_library(tmp_path)
    cell = libread.find_cell(compare.library("tt", build=tmp_path), "ogee__header_x4")
    off, on = compare.leakage(cell, "SLEEP"), compare.leakage(cell, "!SLEEP")
    capacitance = compare.number(libread.find_pin(cell, "SLEEP"), "capacitance")
    print(f"small case: off {off} nW, on {on} nW, SLEEP {capacitance} pF")
    assert (off, on, capacitance) == (0.035, 0.0, 0.033)


def test_liberty_helpers_raise(tmp_path):
    print(f"reading a missing Liberty in {tmp_path}")
    with pytest.raises(compare.MissingInput):
        compare.library("tt", build=tmp_path)

    # wrong units
    write_library(tmp_path, units=UNITS.replace("1nW", "1uW"))
    with pytest.raises(libread.LibertyError):
        compare.library("tt", build=tmp_path)

    # garbled file
    write_library(tmp_path, cell=HEADER_CELL.replace("  }\n", "", 1))
    with pytest.raises(libread.LibertyError):
        compare.library("tt", build=tmp_path)

    # missing state and a word for a number
    write_library(tmp_path, cell=HEADER_CELL.replace("0.0330", "small"))
    cell = libread.find_cell(compare.library("tt", build=tmp_path), "ogee__header_x4")
    with pytest.raises(libread.LibertyError):
        compare.leakage(cell, "SLEEP & MODE0B")
    with pytest.raises(libread.LibertyError):
        compare.number(libread.find_pin(cell, "SLEEP"), "capacitance")


# tolerance limits

@pytest.mark.parametrize("tolerance", [LEAKAGE_TOLERANCE, TIMING_TOLERANCE])
def test_tolerance_limit(tolerance):
    reference = 0.04
    inside, outside = reference * (1 + tolerance * 0.99), reference * (1 + tolerance * 1.01)
    print(f"{tolerance:.0%}: {inside:.6g} inside, {outside:.6g} outside of {reference}")
    assert compare.matches(inside, reference, tolerance)
    assert not compare.matches(outside, reference, tolerance)
    assert compare.matches(2 * reference - inside, reference, tolerance)
    assert not compare.matches(2 * reference - outside, reference, tolerance)


def test_leakage_floor_limit():
    print(f"floor {LEAKAGE_FLOOR_NW} nW around a zero on state")
    assert compare.matches(0.99 * LEAKAGE_FLOOR_NW, 0.0, LEAKAGE_TOLERANCE, LEAKAGE_FLOOR_NW)
    assert not compare.matches(1.01 * LEAKAGE_FLOOR_NW, 0.0, LEAKAGE_TOLERANCE, LEAKAGE_FLOOR_NW)
    assert compare.matches(-0.99 * LEAKAGE_FLOOR_NW, 1e-6, LEAKAGE_TOLERANCE, LEAKAGE_FLOOR_NW)


# energy per gate edge

def test_sleep_edge_energy_against_gate_charge():
    # A rising SLEEP edge pushes the gate's channel and overlap charge into KAPWR and VPWR, and a
    # falling one draws it back, so each edge takes about -C_gate * VDD^2 and +C_gate * VDD^2 from them.
    vdd = 1.8
    wiring = compare.wiring_capacitance(compare.extracted("header_x4"), "SLEEP") * 1e12
    hand = (compare.hand_pin_capacitance("header_x4", "SLEEP") - wiring) * vdd ** 2
    pin = libread.find_pin(libread.find_cell(compare.library("tt"), "ogee__header_x4"), "SLEEP")
    groups = pin.groups("internal_power")
    assert len(groups) == 1
    rise = libread.read_table(groups[0], "rise_power").values[0][2]
    fall = libread.read_table(groups[0], "fall_power").values[0][2]
    print(f"SLEEP edge energy at 0.0531 ns: rise {rise:.4f} pJ, fall {fall:.4f} pJ, hand -/+{hand:.4f} pJ")

    # check the sense of each edge, then its size against the band
    assert rise < 0 < fall
    for value in (-rise, fall):
        ratio, inside = capacitance_ratio(value, hand)
        print(f"ratio {ratio:.3f}, band {CAPACITANCE_BAND}")
        assert inside


# internal energy per output edge of aobuf_4, which signoff simulates only as the sum of both edges

ENERGY_TOLERANCE = 0.10


@pytest.fixture(scope="module")
def buffer_run(tmp_path_factory):
    return compare.buffer_edge_energy(tmp_path_factory.mktemp("buffer_energy"))


def test_simulated_buffer_edges_differ(buffer_run):
    print(f"aobuf_4: rise {buffer_run['rise_power']:.5f} pJ, fall {buffer_run['fall_power']:.5f} pJ")
    assert not compare.matches(buffer_run["rise_power"], buffer_run["fall_power"], ENERGY_TOLERANCE)
    assert not compare.matches(buffer_run["fall_power"], buffer_run["rise_power"], ENERGY_TOLERANCE)


def test_buffer_edge_energy_against_liberty(buffer_run):
    pin = libread.find_pin(libread.find_cell(compare.library("tt"), "ogee__aobuf_4"), "X")
    groups = [group for group in pin.groups("internal_power") if group.attribute("related_pin") == "A"]
    assert len(groups) == 1
    for name in ("rise_power", "fall_power"):
        value = kit_compare.interpolate(libread.read_table(groups[0], name), compare.BUFFER_SLEW_NS,
                                        compare.BUFFER_LOAD_PF)
        print(f"{name} at {compare.BUFFER_SLEW_NS} ns, {compare.BUFFER_LOAD_PF} pF: Liberty {value:.5f} pJ, "
              f"simulated {buffer_run[name]:.5f} pJ")
        assert compare.matches(value, buffer_run[name], ENERGY_TOLERANCE)
