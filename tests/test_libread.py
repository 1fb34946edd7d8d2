"""Liberty reader tests."""

from pathlib import Path

import pytest

from ogee.views import libread
from ogee.views.libread import LibertyError

CASES = Path(__file__).parent / "cases"
GOOD = CASES / "ogee_small.lib"


def every_table(path):
    """Read a file and every table of every arc in it."""
    library = libread.read_liberty(path)
    count = 0
    for cell in library.groups("cell"):
        for _, _, timing in libread.timing_arcs(cell):
            for table in timing.children:
                libread.read_table(timing, table.name)
                count += 1
    return library, count


def test_library_header():
    library = libread.read_liberty(GOOD)
    print(f"read {library.label} from {library.source}")
    assert library.args == ["ogee_small"]
    assert library.attribute("time_unit") == "1ns"
    assert library.complex("capacitive_load_unit")[0].args == ["1.0000000000", "pf"]
    assert library.complex("technology")[0].args == ["cmos"]

    # Check the delay template
    template, = [group for group in library.groups("lu_table_template") if group.args == ["del_1_7_7"]]
    assert template.attribute("variable_1") == "input_net_transition"
    assert template.attribute("variable_2") == "total_output_net_capacitance"
    assert libread.cell_names(library) == [f"ogee__{name}" for name in
                                           ("inv_1", "tap", "buf_2", "tiehi", "tielo", "fill_1", "fill_2",
                                            "fill_4", "header_x1", "header_x4", "header_x16", "mmhead_2m",
                                            "mmhead_4m", "aobuf_4", "fillkapwr_1", "fillkapwr_2", "fillkapwr_4")]


def test_logic_cell():
    cell = libread.find_cell(libread.read_liberty(GOOD), "ogee__inv_1")
    leakage = [group.attribute("when") for group in cell.groups("leakage_power")]
    print(f"{cell.label}: leakage states {leakage}")
    assert leakage == ["A", "!A"]
    assert [pin.args[0] for pin in cell.groups("pg_pin")] == ["VGND", "VNB", "VPB", "VPWR"]
    assert libread.find_pin(cell, "VNB", kind="pg_pin").attribute("pg_type") == "pwell"
    assert libread.find_pin(cell, "Y").attribute("function") == "(!A)"

    # Check the arc
    arcs = [(related, pin) for related, pin, _ in libread.timing_arcs(cell)]
    assert arcs == [("A", "Y")]
    timing = libread.find_timing(libread.find_pin(cell, "Y"), "A")
    assert timing.attribute("timing_sense") == "negative_unate"
    assert [table.name for table in timing.children] == [
        "cell_rise", "cell_fall", "rise_transition", "fall_transition"]


@pytest.mark.parametrize("name, modes", [("header_x4", []), ("mmhead_2m", ["MODE0B", "MODE1B"]),
                                         ("mmhead_4m", ["MODE0B", "MODE1B", "MODE2B", "MODE3B"])])
def test_switch_cell(name, modes):
    cell = libread.find_cell(libread.read_liberty(GOOD), f"ogee__{name}")
    print(f"{cell.label}: switch_cell_type {cell.attribute('switch_cell_type')}")
    assert cell.attribute("switch_cell_type") == "coarse_grain"
    rail = libread.find_pin(cell, "VPWR", kind="pg_pin")
    assert rail.attribute("pg_type") == "internal_power"
    assert rail.attribute("direction") == "output"
    assert rail.attribute("switch_function") == "SLEEP"
    assert rail.attribute("pg_function") == "KAPWR"
    assert [pin.args[0] for pin in cell.groups("pin")] == modes + ["SLEEP"]
    for pin in cell.groups("pin"):
        assert pin.attribute("switch_pin") == "true"
    assert libread.timing_arcs(cell) == []


def test_table_values():
    cell = libread.find_cell(libread.read_liberty(GOOD), "ogee__inv_1")
    timing = libread.find_timing(libread.find_pin(cell, "Y"), "A")
    table = libread.read_table(timing, "cell_rise")
    print(f"cell_rise: {table.shape}, template {table.template}, at 2, 2 {table.at(2, 2)}")
    assert table.shape == (7, 7)
    assert table.template == "del_1_7_7"
    assert table.index_1[2] == 0.0531329
    assert table.index_2[2] == 0.0035653

    # Tell rows from columns with two mirrored points
    assert table.values[1][3] == 0.0842873
    assert table.values[3][1] == 0.0716099
    assert table.at(2, 2) == 0.0602754
    assert table.values[6] == [0.5489, 0.553744, 0.5666789, 0.6012196, 0.6934546, 0.9397521, 1.5974472]

    # Read the falling edge
    fall = libread.read_table(timing, "cell_fall")
    assert fall.at(2, 2) == 0.0404053


def test_index_from_template():
    library = libread.read_liberty(CASES / "template_index.lib")
    timing = libread.find_timing(libread.find_pin(libread.find_cell(library, "ogee__inv_1"), "Y"), "A")
    rise = libread.read_table(timing, "cell_rise")
    fall = libread.read_table(timing, "cell_fall")
    print(f"rise index {rise.index_1} x {rise.index_2}, fall index {fall.index_1} x {fall.index_2}")
    assert rise.index_1 == [0.01, 0.05, 0.28]
    assert rise.index_2 == [0.0005, 0.0254]
    assert fall.index_2 == [0.001, 0.03]
    assert rise.shape == fall.shape == (3, 2)
    assert fall.at(2, 1) == 0.172


def test_every_table_of_the_good_files():
    for path in (GOOD, CASES / "small_table.lib"):
        _, count = every_table(path)
        print(f"{path.name}: {count} tables")
        assert count > 0


@pytest.mark.parametrize("lookup, message", [
    (lambda library: libread.find_cell(library, "ogee__iso0_1"), "no cell ogee__iso0_1; its cells are ogee__inv_1"),
    (lambda library: libread.find_pin(libread.find_cell(library, "ogee__inv_1"), "B"), "has no pin B"),
    (lambda library: libread.find_pin(libread.find_cell(library, "ogee__tap"), "KAPWR", "pg_pin"),
     "has no pg_pin KAPWR"),
    (lambda library: libread.find_timing(
        libread.find_pin(libread.find_cell(library, "ogee__inv_1"), "A"), "A"), "has no timing related to pin A"),
    (lambda library: libread.read_table(libread.find_timing(
        libread.find_pin(libread.find_cell(library, "ogee__inv_1"), "Y"), "A"), "rise_power"),
     "arc A to Y of cell \\(ogee__inv_1\\) has no rise_power table"),
], ids=["cell", "pin", "pg_pin", "timing", "table"])
def test_missing_lookups(lookup, message):
    library = libread.read_liberty(GOOD)
    with pytest.raises(LibertyError, match=message) as error:
        lookup(library)
    print(error.value)
    assert str(error.value).startswith(str(GOOD))


@pytest.mark.parametrize("name, message", [
    ("unbalanced_brace.lib", r"unbalanced_brace\.lib: unbalanced braces, the file ends inside library \(garbled\) "
                             r"opened at line 2"),
    ("extra_brace.lib", r"extra_brace\.lib:14: unbalanced braces, this '}' closes no group"),
    ("truncated.lib", r"truncated\.lib:18: string is not closed"),
    ("bad_line.lib", r"bad_line\.lib:6: expected ':' or '\(' after direction"),
    ("values_row.lib", r"values_row\.lib:18: values row 2 of 3 .* has 2 numbers, but its index has 3 points"),
    ("values_rows.lib", r"values_rows\.lib:17: .* has 2 values rows, but its index_1 has 3 points"),
    ("values_word.lib", r"values_word\.lib:18: .* holds 'O\.060', which is not a number"),
    ("no_library.lib", r"no_library\.lib: expected exactly one library group"),
    ("absent.lib", r"absent\.lib: no such Liberty file"),
])
def test_garbled(name, message):
    with pytest.raises(LibertyError, match=message) as error:
        every_table(CASES / name)
    print(f"{name}: {error.value}")
    assert isinstance(error.value, ValueError)


def test_quoted_marks():
    library = libread.read_liberty(CASES / "quoted_marks.lib")
    marks = library.complex("marks")[0].args
    print(f"marks {marks}, note {library.attribute('note')!r}, cells {libread.cell_names(library)}")
    assert marks == [")", ",", "{", "}", ";"]
    assert library.attribute("note") == "}"
    assert libread.find_cell(library, ")").attribute("area") == "1.0"
