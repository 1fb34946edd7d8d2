"""Gated block tests."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ogee.checks import block_power, block_netlist
from ogee.rules import TEMPLATE

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
REPORT = ROOT / "build" / "block" / "power.txt"


# orientation of the switch row

def floorplan(config, out):
    """Run the flow up to its orientation check with a case's configuration."""
    if not shutil.which("openroad"):
        pytest.fail("openroad is not installed")
    if not (ROOT / "build" / "lef" / "ogee__header_x4.lef").is_file():
        pytest.fail("build/lef is not built; run make cells")
    environment = dict(os.environ, OGEE_BLOCK_CONFIG=str(config), OGEE_STOP_AFTER="floorplan",
                       OGEE_BLOCK_OUT=str(out))
    return subprocess.run(["openroad", "-exit", "-no_init", "block/flow.tcl"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_odd_logic_rows_are_refused(tmp_path):
    result = floorplan(CASES / "odd_rows.tcl", tmp_path)
    assert result.returncode != 0
    assert "the switch row ROW_3 is MX, not R0" in result.stdout
    assert "use an even number of logic rows" in result.stdout


def test_even_logic_rows_pass(tmp_path):
    result = floorplan(CASES / "even_rows.tcl", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "switch row ROW_2 is R0" in result.stdout


# netlist

def netlist_failures(name):
    return block_netlist.check(block_netlist.read_netlist(CASES / name), block_netlist.library_cells())


def test_block_netlist_passes():
    netlist = block_netlist.read_netlist(ROOT / "block" / "gated_block.v")
    assert block_netlist.check(netlist, block_netlist.library_cells()) == []


def test_block_netlist_holds_every_library_cell():
    netlist = block_netlist.read_netlist(ROOT / "block" / "gated_block.v")
    used = {cell for cell, _, _ in netlist.instances}
    assert set(block_netlist.library_cells()) <= used


def test_small_netlist_passes():
    assert netlist_failures("small_ok.v") == []


def test_mode_pin_from_logic_row_fails():
    failures = netlist_failures("mode_from_logic.v")
    assert len(failures) == 1
    assert "MODE1B" in failures[0] and "mode1b_inv (ogee__inv_1)" in failures[0]


def test_aobuf_fed_from_logic_row_fails():
    failures = netlist_failures("aobuf_from_logic.v")
    assert failures and all("sleep_inv (ogee__inv_1)" in failure for failure in failures)


def test_missing_row_cell_fails():
    assert netlist_failures("missing_tap.v") == ["ogee__tap does not appear in the block"]


def test_undriven_sleep_fails():
    failures = netlist_failures("undriven_sleep.v")
    assert failures and all("net sleep has no driver" in failure for failure in failures)


def test_two_drivers_fail():
    assert any("net mode0b has 2 drivers" in failure for failure in netlist_failures("two_drivers.v"))


def test_aobuf_loop_fails():
    # expect the loop named, not a RecursionError
    failures = netlist_failures("aobuf_loop.v")
    print(failures)
    assert len(failures) == 1
    assert failures[0].startswith("mmhead (ogee__mmhead_2m) MODE1B: mode1b_buf (ogee__aobuf_4) input A:")
    assert "net mode1b is driven by a loop through mode1b_buf" in failures[0]


@pytest.mark.parametrize("name, message", [
    ("garbled.v", "cannot read"),
    ("cut_short.v", "cut short"),
    ("unknown_pin.v", "has no pin MODE0B"),
    ("no_such_netlist.v", "no netlist"),
])
def test_bad_netlist_is_an_error(name, message):
    with pytest.raises(block_netlist.NetlistError, match=message):
        netlist_failures(name)


# supply ports, and electromigration along the switch row

def em_failures(path):
    return block_power.check(block_power.read_report(path))[1]


def test_routed_block_carries_its_rated_current():
    if not REPORT.is_file():
        pytest.fail(f"{REPORT} is not built; run make block")
    report = block_power.read_report(REPORT)
    lines, failures = block_power.check(report)
    assert failures == []
    assert sorted(report.ports) == [("KAPWR", "POWER"), ("VGND", "GROUND")]
    assert any(line.startswith("KAPWR strap") for line in lines)
    assert any(line.startswith("VPWR strap") for line in lines)


def test_case_at_every_limit_passes():
    assert em_failures(CASES / "power_ok.txt") == []


@pytest.mark.parametrize("name, message", [
    ("kapwr_line_past.txt", "KAPWR: 2.100 mA on the met2 line"),
    ("kapwr_strap_past.txt", "needs more than its met4 strap"),
    ("kapwr_cuts_past.txt", "needs more than its 4 via3 cuts"),
    ("vpwr_rail_past.txt", "VPWR: 2.100 mA on the met1 line"),
    ("vpwr_cuts_past.txt", "needs more than its 7 via cuts"),
    ("kapwr_line_short.txt", "does not span the switch row"),
    ("kapwr_narrow_first.txt", "0.745 um"),
    ("kapwr_narrow_second.txt", "0.745 um"),
    ("vpwr_port.txt", "VPWR is a power port of the block"),
    ("no_kapwr_port.txt", "supply port KAPWR is missing"),
    ("vgnd_as_power.txt", "supply port VGND is POWER, not GROUND"),
    ("kapwr_strap_short.txt", "runs from 0.001 to 12.000 um, not the die's full height"),
    ("kapwr_strap_in_pieces.txt", "2.100 mA needs more than its 4 via3 cuts"),
    ("kapwr_strap_gap.txt", "runs from 0.000 to 6.775 um, not the die's full height"),
])
def test_case_past_a_limit_fails(name, message):
    failures = em_failures(CASES / name)
    assert len(failures) == 1
    assert message in failures[0]


def test_missing_strap_fails():
    assert em_failures(CASES / "kapwr_no_strap.txt") == [
        "KAPWR has no met4 strap", "KAPWR: no met4 strap lands on the switch row's met2 line"]


def test_cell_under_a_strap_counts_on_both_sides(tmp_path):
    text = (CASES / "power_ok.txt").read_text()
    # move the KAPWR strap into h6, so h6 loads the line on the strap's right as well
    moved = text.replace("wire KAPWR met4 57651 0 57960 12000", "wire KAPWR met4 52000 0 52309 12000")
    moved = moved.replace("via KAPWR via2 57805 6775 5", "via KAPWR via2 52154 6775 5")
    moved = moved.replace("via KAPWR via3 57805 6775 5", "via KAPWR via3 52154 6775 5")
    path = tmp_path / "moved.txt"
    path.write_text(moved)
    lines = block_power.check(block_power.read_report(path))[0]
    assert "KAPWR met2 0.00-52.00 um: 2.100 mA of 2.100" in lines
    assert "KAPWR met2 52.31-57.96 um: 0.300 mA of 2.100" in lines


def test_two_straps_each_carry_the_cells_up_to_the_other():
    lines, failures = block_power.check(block_power.read_report(CASES / "kapwr_two_straps.txt"))
    straps = [line for line in lines if line.startswith("KAPWR strap")]
    print("\n".join(straps))
    assert len(straps) == 2
    assert straps[0].startswith("KAPWR strap at 20.70 um: 1.800 mA;")
    assert straps[1].startswith("KAPWR strap at 45.54 um: 1.500 mA;")
    assert failures == []


@pytest.mark.parametrize("name, message", [
    ("kapwr_left_strap_short.txt", "KAPWR strap at 20.70 um: 1.800 mA needs more than its 3 via3 cuts (1.440 mA)"),
    ("kapwr_right_strap_short.txt", "KAPWR strap at 45.54 um: 1.500 mA needs more than its 3 via2 cuts (1.440 mA)"),
])
def test_strap_cut_short_of_the_cells_up_to_the_other_fails(name, message):
    failures = em_failures(CASES / name)
    print(f"{name}: {failures}")
    assert failures == [message]


@pytest.mark.parametrize("name, y, counts", [
    ("kapwr_via_below_band.txt", 6399, False),
    ("kapwr_via_at_band_bottom.txt", 6400, True),
    ("kapwr_via_at_band_top.txt", 7200, True),
    ("kapwr_via_above_band.txt", 7201, False),
])
def test_cuts_count_only_in_the_kapwr_band(name, y, counts):
    report = block_power.read_report(CASES / name)

    # place the band as the check does, from the switch row's bottom edge
    low, high = (report.switch_row[0] + round(edge * report.dbu) for edge in TEMPLATE["kapwr_y"])
    lines, failures = block_power.check(report)
    strap = [line for line in lines if line.startswith("KAPWR strap")]
    print(f"{name}: band {low}-{high}, stack at {y}; {strap}; {failures}")
    assert (low, high) == (6400, 7200)
    assert [via[3] for via in report.vias if via[0] == "KAPWR" and via[3] != 6775] == [y, y]
    assert (low <= y <= high) == counts
    if counts:
        assert failures == []
        assert strap[0].endswith("6 via2 cuts 2.880, 5 via3 cuts 2.400")
    else:
        assert failures == ["KAPWR strap at 57.81 um: 2.100 mA needs more than its 4 via3 cuts (1.920 mA)"]


@pytest.mark.parametrize("name, message", [
    ("cut_short.txt", "cut short"),
    ("garbled.txt", "not a whole number"),
    ("unknown_line.txt", "unknown line"),
    ("foreign_cell.txt", "not a library cell"),
    ("port_bad_use.txt", "has use SIGNAL"),
    ("no_such_report.txt", "no power report"),
])
def test_bad_report_is_an_error(name, message):
    with pytest.raises(block_power.ReportError, match=message):
        em_failures(CASES / name)


# command lines: a failure exits 1, an input that cannot be read exits 2

@pytest.mark.parametrize("check, name, status", [
    (block_netlist, "small_ok.v", 0),
    (block_netlist, "mode_from_logic.v", 1),
    (block_netlist, "garbled.v", 2),
    (block_power, "power_ok.txt", 0),
    (block_power, "kapwr_cuts_past.txt", 1),
    (block_power, "cut_short.txt", 2),
])
def test_exit_status(check, name, status):
    assert check.main([str(CASES / name)]) == status


# stream

def run_stream(tmp_path, lef):
    if not (ROOT / "build" / "block" / "gated_block.def").is_file():
        pytest.fail("build/block/gated_block.def is not built; run make block")
    return subprocess.run([sys.executable, "block/stream.py", "--lef", str(lef), "--out", str(tmp_path / "out.gds")],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_stream_writes_the_block(tmp_path):
    result = run_stream(tmp_path, ROOT / "build" / "lef")
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "out.gds").is_file()


def test_stream_refuses_a_cell_missing_from_the_lef(tmp_path):
    lef = tmp_path / "lef"
    shutil.copytree(ROOT / "build" / "lef", lef)
    path = lef / "ogee__inv_1.lef"
    path.write_text(path.read_text().replace("ogee__inv_1", "ogee__inv_renamed"))
    result = run_stream(tmp_path, lef)
    assert result.returncode != 0
    assert "placed cells overlap" in result.stderr
    assert not (tmp_path / "out.gds").exists()


def test_stream_refuses_a_missing_lef(tmp_path):
    lef = tmp_path / "lef"
    shutil.copytree(ROOT / "build" / "lef", lef)
    (lef / "ogee__tap.lef").unlink()
    result = run_stream(tmp_path, lef)
    assert result.returncode != 0
    assert "stream: missing" in result.stderr


def test_aobuf_with_open_input_fails():
    failures = netlist_failures("aobuf_open_input.v")
    assert failures and all("sleep_buf (ogee__aobuf_4) input A: not connected" in failure for failure in failures)
