"""Kit comparison tests."""

import os
import re
from pathlib import Path

import pytest

from ogee.checks import kit_compare
from ogee.views import libread

CASES = Path(__file__).parent / "cases" / "kit"
OURS = CASES / "ours.lib"
KIT = CASES / "kit.lib"


def run(capsys, ours=OURS, kit=KIT):
    status = kit_compare.main([str(ours), "--kit", str(kit)])
    printed = capsys.readouterr().out
    print(printed)
    return status, printed


def rows_of(ours_text, kit_text=None):
    ours = libread.parse_liberty(ours_text, "ours case")
    kit = libread.parse_liberty(kit_text or KIT.read_text(), "kit case")
    _, _, rows = kit_compare.compare(ours, kit)
    return {(row.figure, row.load_ff): row for row in rows}


def scaled(text, table, factor):
    """Return Liberty text with every value of one of ogee__aobuf_4's tables times factor."""
    start = text.index(f'{table} ("')
    values = text.index("values (", start)
    end = text.index(");", values)
    numbers = re.sub(r"-?\d+\.\d+", lambda found: repr(float(found.group()) * factor), text[values:end])
    return text[:values] + numbers + text[end:]


def write(tmp_path, text, name="ours.lib"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_stand_ins_pass(capsys):
    status, printed = run(capsys)
    assert status == 0
    assert printed.rstrip().endswith("kit-compare: pass")
    assert len(re.findall(r"^kit-compare: (cell_rise|cell_fall|rise_power|fall_power) ", printed, re.MULTILINE)) == 8


def test_interpolated_delay_against_a_hand_calculation():
    # The kit stand-in's cell_rise at 0.0531329 ns and 5 fF lies between slews 0.02 and 0.1 ns and
    # loads 0.001 and 0.01 pF, with corner values 0.100, 0.120 (0.02 ns) and 0.140, 0.200 (0.1 ns).
    # t = (0.0531329 - 0.02) / 0.08 = 0.41416125, u = (0.005 - 0.001) / 0.009 = 4 / 9
    # 0.58583875 * 5/9 * 0.100 = 0.03254660
    # 0.58583875 * 4/9 * 0.120 = 0.03124473
    # 0.41416125 * 5/9 * 0.140 = 0.03221254
    # 0.41416125 * 4/9 * 0.200 = 0.03681433
    # sum 0.13281821 ns
    rows = rows_of(OURS.read_text())
    print(f"kit cell_rise at 5 fF: {rows[('cell_rise', 5.0)].kit:.8f} ns")
    assert rows[("cell_rise", 5.0)].kit == pytest.approx(0.13281821, abs=1e-8)


def test_kit_energy_split_is_converted():
    # the kit takes half of C*V^2 off each edge, so 1.62 * C is added back to fall and taken from rise
    rows = rows_of(OURS.read_text())
    kit = libread.parse_liberty(KIT.read_text(), "kit case")
    power, = libread.find_pin(libread.find_cell(kit, kit_compare.KIT), "X").groups("internal_power")
    fall = libread.read_table(power, "fall_power")
    half = 0.5 * 0.05 * 1.8 ** 2
    raw = kit_compare.interpolate(fall, kit_compare.SLEW_NS, 0.05)
    print(f"kit fall_power at 50 fF: table {raw:.5f} pJ, compared {rows[('fall_power', 50.0)].kit:.5f} pJ")
    assert raw < 0
    assert rows[("fall_power", 50.0)].kit == pytest.approx(raw + half)
    rise = kit_compare.interpolate(libread.read_table(power, "rise_power"), kit_compare.SLEW_NS, 0.05)
    assert rows[("rise_power", 50.0)].kit == pytest.approx(rise - half)


@pytest.mark.parametrize("table, limit", [("cell_rise", 1.0), ("cell_fall", 1.0), ("rise_power", 1.1),
                                          ("fall_power", 1.1)])
@pytest.mark.parametrize("past", [-1e-4, 1e-4], ids=["just under", "just over"])
def test_limits(capsys, tmp_path, table, limit, past):
    text = OURS.read_text()
    worst = max(row.ratio for (figure, _), row in rows_of(text).items() if figure == table)
    text = scaled(text, table, limit * (1 + past) / worst)
    ratios = {load: row.ratio for (figure, load), row in rows_of(text).items() if figure == table}
    print(f"{table}: ratios {ratios} against {limit}")
    assert max(ratios.values()) == pytest.approx(limit * (1 + past), rel=1e-9)

    status, printed = run(capsys, write(tmp_path, text))
    failures = re.findall(r"^kit-compare: FAIL (\w+) at", printed, re.MULTILINE)
    if past > 0:
        assert status == 1 and failures == [table]
    else:
        assert status == 0 and failures == []


@pytest.mark.parametrize("ours, kit, message", [
    (OURS, CASES / "kit_no_cell.lib", "library has no cell sky130_fd_sc_hd__lpflow_clkbufkapwr_4"),
    (CASES / "ours_no_table.lib", KIT, r"arc A to X of cell \(ogee__aobuf_4\) has no fall_power table"),
    (CASES / "ours_garbled.lib", KIT, "unbalanced braces, the file ends inside library"),
    (CASES / "ours_narrow_load.lib", KIT, r"load 0\.05 lies outside the index of cell_rise \(0\.002 to 0\.04\)"),
    (CASES / "absent.lib", KIT, "absent.lib: no such Liberty file"),
    (OURS, CASES / "absent.lib", "absent.lib: no such Liberty file"),
], ids=["missing cell", "missing table", "garbled", "load out of index", "missing file", "missing kit file"])
def test_refusals(capsys, ours, kit, message):
    status, printed = run(capsys, ours, kit)
    assert status == 1
    assert re.search(f"kit-compare: FAIL cannot compare: .*{message}", printed)
    assert printed.rstrip().endswith("kit-compare: FAIL")


@pytest.mark.parametrize("old, new, message", [
    ('pin ("X")', 'pin ("Y")', "has no pin X"),
    ('related_pin : "A";\n                timing_sense', 'related_pin : "B";\n                timing_sense',
     "has no timing related to pin A"),
    ('index_1 ("0.01, 0.0531329, 0.2");', 'index_1 ("0.06, 0.1, 0.2");', r"slew 0\.0531329 lies outside"),
    ('slew_upper_threshold_pct_rise : 80;', 'slew_upper_threshold_pct_rise : 70;',
     "slew_upper_threshold_pct_rise is 70 in .* but 80 in"),
    ('input_threshold_pct_fall : 50;\n', '', "has no attribute input_threshold_pct_fall"),
    ('switching_power_split_model : "false";', '', "switching_power_split_model as None"),
    ('time_unit : "1ns";', 'time_unit : "1us";', "time_unit '1us' is none of"),
    ('voltage_map ("KAPWR", 1.8);', 'voltage_map ("KAPWR", 1.6);', "X is supplied at 1.6 V"),
    ('variable_1 : input_transition_time;\n        variable_2 : total_output_net_capacitance;',
     'variable_1 : total_output_net_capacitance;\n        variable_2 : input_transition_time;',
     "rise_power is indexed by"),
], ids=["pin", "arc", "slew out of index", "threshold", "missing threshold", "split", "time unit", "supply",
        "swapped variables"])
def test_refused_variants(capsys, tmp_path, old, new, message):
    text = OURS.read_text()
    assert old in text
    status, printed = run(capsys, write(tmp_path, text.replace(old, new, 1)))
    assert status == 1
    assert re.search(f"cannot compare: .*{message}", printed)


@pytest.mark.parametrize("table", ["fall_power", "cell_rise"])
def test_our_figure_under_zero_is_refused(capsys, tmp_path, table):
    # a negative figure would otherwise give a negative ratio, under every limit
    status, printed = run(capsys, write(tmp_path, scaled(OURS.read_text(), table, -1.0)))
    assert status == 1
    assert re.search(f"cannot compare: ogee__aobuf_4 has {table} -", printed)


def test_units_are_converted(capsys, tmp_path):
    # the same kit in ps and fF, so its energies are in fJ (fF times V squared)
    text = KIT.read_text().replace('time_unit : "1ns";', 'time_unit : "1ps";')
    text = text.replace('capacitive_load_unit (1.0000000000, "pf");', 'capacitive_load_unit (1, "ff");')
    for table in ("cell_rise", "cell_fall"):
        text = scaled_kit(text, table, 1000, index_1=1000, index_2=1000)
    for table in ("rise_power", "fall_power"):
        text = scaled_kit(text, table, 1000, index_1=1000, index_2=1000)
    expected = rows_of(OURS.read_text())
    found = rows_of(OURS.read_text(), text)
    for key, row in found.items():
        print(f"{key}: {row.kit:.6g} from ps and fF, {expected[key].kit:.6g} from ns and pF")
        assert row.kit == pytest.approx(expected[key].kit, rel=1e-9)
    status, _ = run(capsys, kit=write(tmp_path, text, "kit.lib"))
    assert status == 0


def scaled_kit(text, table, factor, index_1, index_2):
    """Return kit text with one table's values and indices scaled, for another set of units."""
    start = text.index(f'{table} ("')
    end = text.index("}", start)
    block = text[start:end]
    for name, scale in (("index_1", index_1), ("index_2", index_2), ("values", factor)):
        at = block.index(f"{name} (")
        stop = block.index(");", at)
        block = block[:at] + re.sub(r"-?\d+\.\d+", lambda found: repr(float(found.group()) * scale),
                                    block[at:stop]) + block[stop:]
    return text[:start] + block + text[end:]


def test_kit_library_energies_fit_the_split():
    # Taken as half of C*V^2 on each edge, the kit's own aobuf energies barely move from 5 to 50 fF,
    # while its raw rise_power grows about fourfold, which confirms the split that the tool assumes.
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's Liberty cannot be found"
    library = libread.read_liberty(Path(root) / kit_compare.KIT_LIBERTY)
    kit = kit_compare.side(library, kit_compare.KIT, "kit")
    values = kit_compare.figures(kit)
    for name in kit_compare.ENERGIES:
        small, large = values[(name, 5.0)], values[(name, 50.0)]
        print(f"kit {name}: {small * 1e3:.2f} fJ at 5 fF, {large * 1e3:.2f} fJ at 50 fF")
        assert small > 0 and large > 0
        assert large == pytest.approx(small, rel=0.2)
    assert kit.split_name == "true"
