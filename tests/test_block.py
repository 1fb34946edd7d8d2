"""Gated block tests."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ogee import floorplan as plan_module
from ogee.checks import block_power, block_netlist, vpwr_grid
from ogee.rules import TEMPLATE

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
BUILT = ROOT / "build" / "block" / "gated_block"
REPORT = BUILT / "power.txt"
LEF = ROOT / "build" / "lef"


def need_lef():
    if not (LEF / "ogee__header_x4.lef").is_file():
        pytest.fail("build/lef is not built; run make cells")


# orientation of the switch row

def floorplan(case, out, stop_after="floorplan"):
    """Run the flow up to a step on the committed block's plan with a case's lines appended."""
    if not shutil.which("openroad"):
        pytest.fail("openroad is not installed")
    need_lef()
    plan = out / "plan.tcl"
    assert plan_module.main([str(ROOT / "block" / "gated_block.v"), "--top", "gated_block", "--lef", str(LEF),
                             "--out", str(plan)]) == 0
    plan.write_text(plan.read_text() + case.read_text())
    environment = dict(os.environ, OGEE_BLOCK_PLAN=str(plan), OGEE_STOP_AFTER=stop_after, OGEE_BLOCK_OUT=str(out))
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


@pytest.mark.parametrize("case, message", [
    ("strap_outside.tcl", "the KAPWR strap at 0.7 um lies outside the core (0 to 213.44 um)"),
    ("strap_on_vpwr.tcl", "the KAPWR strap at 5.0 um is within 1.5 um of a VPWR strap"),
])
def test_flow_stops_on_a_misplaced_kapwr_strap(tmp_path, case, message):
    result = floorplan(CASES / case, tmp_path, stop_after="straps")
    print(result.stdout[-2000:])
    assert result.returncode != 0
    assert message in result.stdout


def test_flow_takes_the_strap_one_pitch_inside(tmp_path):
    result = floorplan(CASES / "strap_inside.tcl", tmp_path, stop_after="straps")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "KAPWR straps at 0.9 um" in result.stdout


# netlist

def read_case(name):
    return block_netlist.read_netlist(CASES / name)


def netlist_failures(name):
    return block_netlist.check(read_case(name))


def test_block_netlist_passes():
    assert block_netlist.check(block_netlist.read_netlist(ROOT / "block" / "gated_block.v")) == []


def test_block_netlist_holds_every_library_cell():
    # the tap is left to the flow, which inserts the logic rows' taps itself
    netlist = block_netlist.read_netlist(ROOT / "block" / "gated_block.v")
    used = {cell for cell, _, _ in netlist.instances}
    assert set(block_netlist.library_cells()) - used == {"ogee__tap"}
    assert block_netlist.missing_cells(netlist, block_netlist.library_cells()) == []


def test_minimal_block_holds_every_row_cell_once():
    netlist = read_case("min_block.v")
    cells = sorted(cell for cell, _, _ in netlist.instances)
    assert cells == sorted(set(block_netlist.library_cells()) - {"ogee__tap"})
    assert block_netlist.check(netlist) == []


def test_missing_row_cell_is_noted(capsys):
    assert block_netlist.missing_cells(read_case("no_mmhead.v"), block_netlist.library_cells()) == ["ogee__mmhead_2m"]
    assert block_netlist.main([str(CASES / "no_mmhead.v")]) == 0
    assert "note: ogee__mmhead_2m is not used" in capsys.readouterr().out


def test_missing_tap_is_the_flows():
    assert block_netlist.missing_cells(read_case("missing_tap.v"), block_netlist.library_cells()) == []


def test_small_netlist_passes():
    assert netlist_failures("small_ok.v") == []


def test_mode_pin_from_logic_row_fails():
    failures = netlist_failures("mode_from_logic.v")
    assert len(failures) == 1
    assert "MODE1B" in failures[0] and "mode1b_inv (ogee__inv_1)" in failures[0]


def test_mode_pin_from_tiehi_fails():
    failures = netlist_failures("mode_from_tiehi.v")
    print(failures)
    assert failures == ["mmhead (ogee__mmhead_2m) MODE0B: net mode0b is driven by tie cell mode0b_tie (ogee__tiehi), "
                        "whose level falls with its logic row's supply in sleep; tie it at a block port instead"]


def test_sleep_buffer_from_tielo_fails():
    failures = netlist_failures("sleep_from_tielo.v")
    print(failures)
    assert len(failures) == 2
    assert all("sleep_buf (ogee__aobuf_4) input A: net sleep_low is driven by tie cell sleep_tie (ogee__tielo)"
               in failure for failure in failures)


def test_sleep_buffer_from_a_tie_through_a_logic_buffer_fails():
    failures = netlist_failures("sleep_from_tie_through_buf.v")
    print(failures)
    assert len(failures) == 2
    assert all("sleep_buf (ogee__aobuf_4) input A: net sleep_buffered is driven by sleep_logic_buf (ogee__buf_2), "
               "which loses its supply in sleep" in failure for failure in failures)


def test_tie_cells_drive_only_logic_in_the_block():
    netlist = block_netlist.read_netlist(ROOT / "block" / "gated_block.v")
    ties = [name for cell, name, _ in netlist.instances if block_netlist.is_tie(block_netlist.circuit_of(cell))]
    assert sorted(ties) == ["const_hi_tie", "const_lo_tie"]
    assert block_netlist.check(netlist) == []


def test_aobuf_fed_from_logic_row_fails():
    failures = netlist_failures("aobuf_from_logic.v")
    assert failures and all("sleep_inv (ogee__inv_1)" in failure for failure in failures)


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


# mode pins of mmhead_4m

MODE_PINS_4M = ["MODE0B", "MODE1B", "MODE2B", "MODE3B"]


def modes_case(path, pin, driver):
    """Write mmhead_4m_modes.v with one mode pin driven from a logic row, from a tie, by nothing, or left open."""
    net = pin.lower()
    text = (CASES / "mmhead_4m_modes.v").read_text()
    buffer = f"  ogee__aobuf_4 {net}_buf (.A({net}_in), .X({net}));\n"
    assert buffer in text
    if driver == "open":
        text = text.replace(f".{pin}({net})", f".{pin}()")
    else:
        cells = {"inv": f"  ogee__inv_1 {net}_inv (.A({net}_in), .Y({net}));\n",
                 "tie": f"  ogee__tiehi {net}_tie (.HI({net}));\n",
                 "none": ""}
        text = text.replace(buffer, cells[driver])
    path.write_text(text)
    return path


def test_mmhead_4m_with_every_mode_pin_buffered_passes():
    assert netlist_failures("mmhead_4m_modes.v") == []


@pytest.mark.parametrize("pin", MODE_PINS_4M)
@pytest.mark.parametrize("driver, reason", [
    ("inv", "net {net} is driven by {net}_inv (ogee__inv_1), which loses its supply in sleep"),
    ("tie", "net {net} is driven by tie cell {net}_tie (ogee__tiehi), whose level falls with its logic row's supply "
            "in sleep; tie it at a block port instead"),
    ("none", "net {net} has no driver"),
    ("open", "not connected"),
])
def test_mmhead_4m_mode_pin_not_held_in_sleep_fails(tmp_path, pin, driver, reason):
    path = modes_case(tmp_path / "modes.v", pin, driver)
    failures = block_netlist.check(block_netlist.read_netlist(path))
    print(failures)
    assert failures == [f"mmhead (ogee__mmhead_4m) {pin}: " + reason.format(net=pin.lower())]


@pytest.mark.parametrize("pin", MODE_PINS_4M)
def test_flow_refuses_an_mmhead_4m_mode_pin_from_a_logic_row(tmp_path, pin):
    top = f"modes_refused_{pin.lower()}"
    path = modes_case(tmp_path / "modes.v", pin, "inv")
    environment = dict(os.environ, NETLIST=str(path), TOP=top)
    result = subprocess.run(["bash", "block/run.sh"], cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=120)
    print(result.stdout + result.stderr)
    shutil.rmtree(ROOT / "build" / "block" / top, ignore_errors=True)
    assert result.returncode != 0
    assert (f"mmhead (ogee__mmhead_4m) {pin}: net {pin.lower()} is driven by {pin.lower()}_inv (ogee__inv_1)"
            in result.stdout)
    assert "openroad" not in result.stdout


def drivers_of(netlist):
    """Return each net's driving instances as (cell, name, pins)."""
    drivers = {}
    for cell, name, pins in netlist.instances:
        for port, direction, _ in block_netlist.circuit_of(cell).ports:
            if direction == "OUTPUT" and pins.get(port):
                drivers.setdefault(pins[port], []).append((cell, name, pins))
    return drivers


def check_mode_pins_buffered(netlist):
    """Check that the one mmhead_4m has each mode pin on its own net, driven by its own aobuf_4 from its own port."""
    found = [pins for cell, _, pins in netlist.instances if cell == "ogee__mmhead_4m"]
    assert len(found) == 1
    drivers = drivers_of(netlist)
    nets = [found[0].get(pin) for pin in MODE_PINS_4M]
    print(f"mmhead_4m mode nets {nets}, SLEEP on {found[0].get('SLEEP')}")
    assert None not in nets and len(set(nets)) == 4

    # trace each mode net to one aobuf_4 and its port
    ports = []
    for net in nets:
        sources = drivers.get(net, [])
        assert [cell for cell, _, _ in sources] == ["ogee__aobuf_4"], f"{net}: {sources}"
        ports.append(sources[0][2].get("A"))
    assert len(set(ports)) == 4 and set(ports) <= set(netlist.inputs)
    assert [cell for cell, _, _ in drivers.get(found[0].get("SLEEP"), [])] == ["ogee__aobuf_4"]


@pytest.mark.parametrize("old, new", [
    ("  ogee__aobuf_4 mode2b_buf (.A(mode2b_in), .X(mode2b));\n",
     "  ogee__inv_1 mode2b_inv (.A(mode2b_in), .Y(mode2b));\n"),
    (".MODE3B(mode3b)", ".MODE3B(mode2b)"),
    ("  ogee__aobuf_4 mode1b_buf (.A(mode1b_in), .X(mode1b));\n",
     "  ogee__aobuf_4 mode1b_buf (.A(mode0b_in), .X(mode1b));\n"),
])
def test_mode_pins_sharing_or_losing_a_buffer_are_refused(tmp_path, old, new):
    # refuse a logic-row driver, two pins on one buffer, and two buffers on one port
    text = (CASES / "mmhead_4m_modes.v").read_text()
    assert old in text
    path = tmp_path / "modes.v"
    path.write_text(text.replace(old, new))
    with pytest.raises(AssertionError):
        check_mode_pins_buffered(block_netlist.read_netlist(path))


def test_committed_block_buffers_each_mode_pin_of_mmhead_4m():
    check_mode_pins_buffered(block_netlist.read_netlist(ROOT / "block" / "gated_block.v"))


def test_routed_block_buffers_each_mode_pin_of_mmhead_4m(tmp_path):
    path = BUILT / "gated_block_routed.v"
    if not path.is_file():
        pytest.fail(f"{path} is not built; run make block")

    # drop the supply ports' inout lines, which a netlist of the flow's input never has; VPWR must not be one
    lines = path.read_text().splitlines()
    kept = [line for line in lines if not line.strip().startswith("inout ")]
    assert sorted(line.strip() for line in lines if line not in kept) == ["inout KAPWR;", "inout VGND;"]
    copy = tmp_path / "routed.v"
    copy.write_text("\n".join(kept) + "\n")
    netlist = block_netlist.read_netlist(copy)
    print(f"routed block: {len(netlist.instances)} instances")
    check_mode_pins_buffered(netlist)
    assert block_netlist.check(netlist) == []


@pytest.mark.parametrize("name, message", [
    ("garbled.v", "cannot read"),
    ("cut_short.v", "cut short"),
    ("unknown_pin.v", "has no pin MODE0B"),
    ("no_such_netlist.v", "no netlist"),
])
def test_bad_netlist_is_an_error(name, message):
    with pytest.raises(block_netlist.NetlistError, match=message):
        netlist_failures(name)


def test_flow_refuses_a_mode_pin_from_a_logic_row_of_the_netlist_it_reads(tmp_path):
    # the committed block passes, so a check of it in place of the given netlist would let this through
    environment = dict(os.environ, NETLIST=str(CASES / "min_block_mode_from_logic.v"), TOP="min_block_refused")
    result = subprocess.run(["bash", "block/run.sh"], cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=120)
    print(result.stdout + result.stderr)
    assert result.returncode != 0
    assert "mmhead (ogee__mmhead_2m) MODE1B: net mode1b is driven by mode1b_inv (ogee__inv_1)" in result.stdout
    assert "openroad" not in result.stdout
    shutil.rmtree(ROOT / "build" / "block" / "min_block_refused", ignore_errors=True)


def test_flow_refuses_a_top_that_is_no_module_name():
    environment = dict(os.environ, TOP="../gated_block")
    result = subprocess.run(["bash", "block/run.sh"], cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 2
    assert "is not a module name" in result.stderr


# floorplan

ROW = 141.68
USABLE = ROW - 6 * 0.46


def rows_area(rows):
    """Return the logic area that fills the given number of the row's rows at the plan's utilisation."""
    return rows * plan_module.PLAN["utilisation"] * USABLE * TEMPLATE["row_height"]


@pytest.mark.parametrize("needed, rows", [(0.0, 2), (1.9, 2), (2.0, 2), (2.1, 4), (3.9, 4), (4.01, 6)])
def test_logic_rows_round_up_to_an_even_count(needed, rows):
    got, need = plan_module.logic_rows(rows_area(needed), ROW, 0.46)
    print(f"{needed} rows' area: {need:.3f} rows needed, {got} rows")
    assert need == pytest.approx(needed)
    assert got == rows


def logic_netlist(path, inverters):
    """Write the minimal block with a chain of the given number of inv_1 between its inv_1 and its buf_2."""
    text = (CASES / "min_block.v").read_text()
    chain = [f"  ogee__inv_1 chain_{index} (.A(n{index}), .Y(n{index + 1}));" for index in range(inverters)]
    text = text.replace("  ogee__buf_2 out_buf (.A(n), .X(y));",
                        "\n".join(chain) + f"\n  ogee__buf_2 out_buf (.A(n{inverters}), .X(y));")
    text = text.replace("  ogee__inv_1 inv (.A(a), .Y(n));", "  ogee__inv_1 inv (.A(a), .Y(n0));")
    text = text.replace("  wire sleep, n;", "  wire sleep, " + ", ".join(f"n{index}" for index in range(inverters + 1)) + ";")
    path.write_text(text)
    return block_netlist.read_netlist(path)


@pytest.mark.parametrize("needed, rows", [(1.9, 2), (2.1, 4)])
def test_netlist_logic_sets_the_rows(tmp_path, needed, rows):
    need_lef()
    base = plan_module.plan(read_case("min_block.v"), "min_block", LEF)
    inverter = 1.38 * TEMPLATE["row_height"]
    usable = base["row_width"] - len(base["tap_sites"]) * 0.46
    per_row = plan_module.PLAN["utilisation"] * usable * TEMPLATE["row_height"]
    inverters = round((needed * per_row - base["logic_area"]) / inverter)
    netlist = logic_netlist(tmp_path / "logic.v", inverters)
    assert block_netlist.check(netlist) == []
    result = plan_module.plan(netlist, "min_block", LEF)
    print(f"{inverters} more inv_1: {result['rows_needed']:.3f} rows needed, {result['logic_rows']} rows")
    assert abs(result["rows_needed"] - needed) < 0.05
    assert result["logic_rows"] == rows


def instance_order(result):
    cells = {name: (cell, tuple(sorted(pins.items()))) for cell, name, pins in result["netlist"].instances}
    return [cells[name] for name in result["switch_order"]]


def planned(netlist, top):
    result = plan_module.plan(netlist, top, LEF)
    result["netlist"] = netlist
    return result


def renamed(netlist, names):
    """Return the netlist with each instance renamed from the names given, in turn."""
    instances = [(cell, names[index], pins) for index, (cell, _, pins) in enumerate(netlist.instances)]
    return block_netlist.Netlist(netlist.module, netlist.inputs, netlist.outputs, instances)


@pytest.mark.parametrize("scheme", ["reversed", "shuffled"])
def test_switch_row_order_does_not_follow_instance_names(scheme):
    need_lef()
    netlist = block_netlist.read_netlist(ROOT / "block" / "gated_block.v")
    count = len(netlist.instances)
    names = [f"u{count - index:04d}" for index in range(count)]
    if scheme == "shuffled":
        names = [f"z{(index * 7919) % 1009:04d}_{index}" for index in range(count)]
    first = planned(netlist, "gated_block")
    second = planned(renamed(netlist, names), "gated_block")
    print([cell[len("ogee__"):] for cell, _ in instance_order(second)])
    assert instance_order(first) == instance_order(second)
    assert second["kapwr_strap_x"] == first["kapwr_strap_x"]


def test_switch_row_puts_half_the_headers_each_side_of_the_buffers_and_mode_cells():
    need_lef()
    result = planned(block_netlist.read_netlist(ROOT / "block" / "gated_block.v"), "gated_block")
    masters = [cell for cell, _ in instance_order(result)]
    assert masters == (["ogee__header_x1"] * 4 + ["ogee__header_x4"] * 2 + ["ogee__aobuf_4"] * 8
                       + ["ogee__mmhead_2m", "ogee__mmhead_4m"]
                       + ["ogee__fillkapwr_1", "ogee__fillkapwr_2", "ogee__fillkapwr_4"] + ["ogee__header_x4"] * 5
                       + ["ogee__header_x16"])

    # the buffers sort by the pins they drive, not by their names; equal pins keep the netlist's order
    pins = [dict(pins)["X"] for cell, pins in instance_order(result) if cell == "ogee__aobuf_4"]
    assert pins == ["mode0b", "mode0b_4m", "mode1b", "mode1b_4m", "mode2b_4m", "mode3b_4m", "sleep_a", "sleep_b"]
    assert result["row_width"] == pytest.approx(213.44)


def test_minimal_block_puts_the_fills_before_the_larger_headers():
    need_lef()
    result = planned(read_case("min_block.v"), "min_block")
    assert [cell for cell, _ in instance_order(result)] == ["ogee__header_x1", "ogee__header_x4", "ogee__aobuf_4",
                                                            "ogee__mmhead_2m", "ogee__mmhead_4m", "ogee__fillkapwr_1",
                                                            "ogee__fillkapwr_2", "ogee__fillkapwr_4", "ogee__header_x16"]


@pytest.mark.parametrize("name, top, message", [
    ("small_ok.v", "small", "the flow places the logic rows' taps itself"),
    ("min_block.v", "gated_block", "the netlist's module is min_block, not gated_block"),
])
def test_plan_refuses(name, top, message):
    need_lef()
    with pytest.raises(plan_module.PlanError, match=message):
        plan_module.plan(read_case(name), top, LEF)


def test_plan_refuses_a_missing_lef(tmp_path):
    need_lef()
    shutil.copytree(LEF, tmp_path / "lef")
    (tmp_path / "lef" / "ogee__aobuf_4.lef").unlink()
    with pytest.raises(plan_module.PlanError, match="no LEF .*ogee__aobuf_4.lef"):
        plan_module.plan(read_case("min_block.v"), "min_block", tmp_path / "lef")


# KAPWR straps of the plan

@pytest.mark.parametrize("width, count", [(148.28, 8), (148.27, 7)])
def test_plan_counts_the_vpwr_straps_wholly_inside_the_row(width, count):
    # the eighth strap is centred at 5.0 + 7 x 20.24 = 146.68 um and ends at 148.28 um
    straps = plan_module.vpwr_straps(width)
    print(width, straps[-1])
    assert len(straps) == count and straps[-1][1] <= width


@pytest.mark.parametrize("width, count", [(152.98, 8), (152.97, 7)])
def test_plan_counts_the_vgnd_straps_wholly_inside_the_row(width, count):
    # the eighth VGND strap is centred at 9.7 + 7 x 20.24 = 151.38 um and ends at 152.98 um
    straps = plan_module.vpwr_straps(width, plan_module.vgnd_offset())
    print(width, straps[-1])
    assert len(straps) == count and straps[-1][1] <= width


def test_strap_gaps_clear_the_vpwr_and_vgnd_straps():
    plan = plan_module.PLAN
    width, clear = plan["strap_width"], plan["strap_spacing"] + (plan["strap_width"] + plan["kapwr_strap_width"]) / 2
    others = [plan["strap_offset"] + offset + k * plan["strap_pitch"]
              for offset in (0.0, plan["strap_width"] + plan["strap_spacing"]) for k in range(8)]
    gaps = plan_module.strap_gaps(ROW)
    print(gaps)
    assert gaps[0] == pytest.approx(0.95)
    assert all(0 <= gap - plan["kapwr_strap_width"] / 2 and gap + plan["kapwr_strap_width"] / 2 <= ROW for gap in gaps)
    assert all(abs(gap - other) >= clear - 1e-9 for gap in gaps for other in others if other - width / 2 < ROW)


def spread(x0, x1, rating):
    """Return a switch-row cell whose current enters the line evenly along its whole width."""
    return (x0, x1, rating, x1 - x0, 0.0)


def headers(count, rating=0.3, width=8.28):
    """Return a row of header_x4, each with its finger row's width from its circuit."""
    _, carrying, step = block_power.switch_load("ogee__header_x4")
    return [(index * width, (index + 1) * width, rating, carrying, step) for index in range(count)]


def test_straps_are_added_until_an_even_spread_keeps_the_limits():
    # twelve headers (3.6 mA) fit one strap's 3.84 mA of cuts; thirteen (3.9 mA) need more, and two at the gaps
    # nearest a quarter and three quarters of the row leave 2.263 mA on the middle span, so the plan takes three
    one, span, strap = plan_module.kapwr_straps(headers(12), 12 * 8.28)
    print(f"12 headers: straps at {one}, worst span {span:.3f} mA, worst strap {strap:.3f} mA")
    assert len(one) == 1 and strap == pytest.approx(3.6) and span <= 2.24
    two, span, strap = plan_module.kapwr_straps(headers(13), 13 * 8.28)
    print(f"13 headers: straps at {two}, worst span {span:.3f} mA, worst strap {strap:.3f} mA")
    assert len(two) == 3
    assert span <= 2.24 and strap <= 3.84


def test_straps_follow_the_current_not_the_width():
    # the same row with a tenth of the rating needs one strap
    assert len(plan_module.kapwr_straps(headers(16, rating=0.03), 16 * 8.28)[0]) == 1
    assert len(plan_module.kapwr_straps(headers(16), 16 * 8.28)[0]) > 1


@pytest.mark.parametrize("rating, refused", [(1.344, False), (1.345, True)])
def test_vpwr_span_past_its_limit_is_refused(rating, refused):
    # one cell between the first two VPWR straps (6.6 to 23.64 um) loads only that span
    cells = [spread(8.0, 20.0, rating), spread(30.0, 38.0, 0.3)]
    if refused:
        with pytest.raises(plan_module.PlanError, match="the VPWR rail from 6.60 to 23.64 um carries 1.345 mA"):
            plan_module.check_vpwr(cells, 40.0)
    else:
        assert plan_module.check_vpwr(cells, 40.0) == pytest.approx(1.344)


def test_vpwr_worst_span_is_found_in_either_order():
    first = [spread(8.0, 20.0, 1.0), spread(28.0, 40.0, 0.5)]
    second = [spread(8.0, 20.0, 0.5), spread(28.0, 40.0, 1.0)]
    assert plan_module.check_vpwr(first, 44.0) == pytest.approx(1.0)
    assert plan_module.check_vpwr(second, 44.0) == pytest.approx(1.0)


@pytest.mark.parametrize("width, refused", [(12.9, False), (12.85, True)])
def test_row_too_narrow_for_a_vgnd_strap_is_refused(width, refused):
    cells = [spread(0.0, width, 0.3)]
    if refused:
        with pytest.raises(plan_module.PlanError, match="narrower than the 12.90 um"):
            plan_module.check_vpwr(cells, width)
    else:
        # the span right of the strap at 3.4 to 6.6 um holds 6.3 um of the cell
        assert plan_module.check_vpwr(cells, width) == pytest.approx(0.3 * 6.3 / 12.9)


@pytest.mark.parametrize("drives", [(16, 4, 1), (1, 4, 16), (4, 16, 1)])
def test_headers_sort_by_drive_not_by_name(drives):
    # a sort by cell name would give header_x1, header_x16, header_x4
    sleep = {"SLEEP": "sleep"}
    instances = [(f"ogee__header_x{drive}", f"h{drive}", sleep) for drive in drives]
    instances.append(("ogee__aobuf_4", "buf", {"A": "sleep_in", "X": "sleep"}))
    netlist = block_netlist.Netlist("row", ["sleep_in"], [], instances)
    assert plan_module.switch_order(netlist) == ["h1", "h4", "buf", "h16"]


def test_two_large_headers_side_by_side_can_be_fed():
    # two header_x16 side by side; each puts its 1.2 mA on the line along its finger row alone
    _, carrying, step = block_power.switch_load("ogee__header_x16")
    cells = [(0.0, 28.98, 1.2, carrying, step), (28.98, 57.96, 1.2, carrying, step)]
    centres, span, strap = plan_module.kapwr_straps(cells, 57.96)
    print(f"two header_x16: straps at {centres}, worst span {span:.3f} mA, worst strap {strap:.3f} mA")
    assert span <= 2.24 and strap <= 3.84


@pytest.mark.parametrize("name, rating, carrying, step", [
    ("ogee__header_x1", 0.075, 1.72, 0.86), ("ogee__header_x4", 0.3, 6.88, 0.86), ("ogee__header_x16", 1.2, 27.52, 0.86),
    ("ogee__mmhead_2m", 0.3, 6.88, 0.86), ("ogee__mmhead_4m", 0.3, 6.88, 0.86), ("ogee__aobuf_4", 0.0, 0.0, 0.0),
    ("ogee__fillkapwr_4", 0.0, 0.0, 0.0)])
def test_switch_load_is_the_rating_over_the_finger_row(name, rating, carrying, step):
    # the finger row is 4 x drive fingers at 0.43 um (one contact, two contact-to-gate spaces and the gate), and
    # every other contact column is a source
    assert block_power.switch_load(name) == pytest.approx((rating, carrying, step))


@pytest.mark.parametrize("overlap, share", [(26.66, 1.2), (26.65, 1.2 * 27.51 / 27.52), (12.9, 0.6), (0.01, 1.2 * 0.87 / 27.52),
                                            (40.0, 1.2)])
def test_cell_counts_its_overlap_with_the_line(overlap, share):
    # a piece of header_x16's finger row holds at most one source column more than its width over 0.86 um
    cells = [(0.0, 28.98, 1.2, 27.52, 0.86)]
    assert block_power.overlap_sum(cells, 28.98 - overlap, 100.0) == pytest.approx(share)


def test_source_column_cut_at_a_span_edge_is_counted():
    # the piece of a finger row past a strap's edge may hold a whole source column, two fingers' current
    cells = [(0.0, 6.88, 0.3, 6.88, 0.86)]
    assert block_power.overlap_sum(cells, 6.87, 20.0) == pytest.approx(0.3 * 0.87 / 6.88)
    assert block_power.overlap_sum(cells, 6.87, 20.0) > 0.3 * 2 / 16


@pytest.mark.parametrize("second, refused", [(0.144, False), (0.145, True)])
@pytest.mark.parametrize("order", [1, -1])
def test_switches_summed_between_two_vpwr_straps(second, refused, order):
    # a cell of header_x16's rating and a small one, both between the straps at 6.6 and 23.64 um
    ratings = [1.2, second][::order]
    cells = [spread(8.0, 16.0, ratings[0]), spread(16.0, 20.0, ratings[1])]
    if refused:
        with pytest.raises(plan_module.PlanError, match="the VPWR rail from 6.60 to 23.64 um carries 1.345 mA"):
            plan_module.check_vpwr(cells, 40.0)
    else:
        assert plan_module.check_vpwr(cells, 40.0) == pytest.approx(1.344)


@pytest.mark.parametrize("second, refused", [(1.119, False), (1.121, True)])
def test_switches_summed_on_one_kapwr_span(second, refused):
    # two cells whose finger rows lie in a row of 12 um, which has no gap for a strap between them
    cells = [(0.0, 6.0, 1.12, 1.0, 0.0), (6.0, 12.0, second, 1.0, 0.0)]
    if refused:
        with pytest.raises(plan_module.PlanError, match="no spread of KAPWR straps"):
            plan_module.kapwr_straps(cells, 12.0)
    else:
        centres, span, _ = plan_module.kapwr_straps(cells, 12.0)
        print(f"straps at {centres}, worst span {span:.3f} mA")
        assert span == pytest.approx(2.239)


def test_row_that_no_straps_can_feed_is_refused():
    # one cell of 2.5 mA through a finger row 1 um wide loads every span that holds 1 um of it past the
    # line's 2.24 mA
    with pytest.raises(plan_module.PlanError, match="no spread of KAPWR straps"):
        plan_module.kapwr_straps([(0.0, 40.0, 2.5, 1.0, 0.0)], 40.0)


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

    # check that the switch-row rail's stacks pass the whole rating to the straps
    grid = vpwr_grid.build(report, vpwr_grid.read_tech(vpwr_grid.tech_lef()))
    print("\n".join(line for line in lines if line.startswith("VPWR grid worst")))
    assert sum(stack.current for stack in grid.stacks if stack.rail is grid.switch_rail) == pytest.approx(4.2)
    assert grid.loads > 0 and len(grid.rails) == 3


def test_case_at_every_limit_passes():
    assert em_failures(CASES / "power_ok.txt") == []


@pytest.mark.parametrize("name, message", [
    ("kapwr_line_past.txt", "KAPWR: 2.100 mA on the met2 line"),
    ("kapwr_strap_past.txt", "needs more than its met4 strap"),
    ("kapwr_cuts_past.txt", "needs more than its 4 via3 cuts"),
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


@pytest.mark.parametrize("name, message, solved", [
    ("vpwr_rail_past.txt", "VPWR: 2.100 mA on the met1 line",
     "VPWR switch-row rail: 2.100 mA on met1 from 56.83 to 57.26 um needs more than 0.745 um x 2.8 mA/um (2.086 mA)"),
    ("vpwr_cuts_past.txt", "needs more than its 7 via cuts",
     "VPWR stack of the strap at 57.26 um on the switch-row rail: 2.100 mA needs more than its 7 via cuts (2.030 mA)"),
])
def test_vpwr_case_past_a_limit_fails_by_the_span_rule_and_the_solve(name, message, solved):
    # the strap at the row's right end takes the whole 2.1 mA, so the solve finds the same fault
    failures = em_failures(CASES / name)
    print(failures)
    assert len(failures) == 2
    assert message in failures[0]
    assert failures[1] == solved


@pytest.mark.parametrize("name, message", [
    ("kapwr_strap_outside.txt", "KAPWR strap at 65.78 um spans 65.620 to 65.940 um, outside the core"),
    ("kapwr_strap_past_right.txt", "KAPWR strap at 57.81 um spans 57.652 to 57.961 um, outside the core"),
    ("kapwr_strap_past_left.txt", "KAPWR strap at 0.15 um spans -0.001 to 0.308 um, outside the core"),
])
def test_strap_outside_the_core_fails(name, message):
    failures = em_failures(CASES / name)
    print(f"{name}: {failures}")
    assert any(message in failure for failure in failures)


def test_strap_one_pitch_inside_the_core_passes():
    # kapwr_strap_outside moves this case's right strap one strap pitch past the core
    text = (CASES / "kapwr_strap_outside.txt").read_text()
    inside = (CASES / "kapwr_two_straps.txt").read_text()
    assert "65620" in text and "45380" in inside and 65620 - 45380 == round(plan_module.PLAN["strap_pitch"] * 1000)
    assert em_failures(CASES / "kapwr_two_straps.txt") == []


def test_strap_at_the_core_edge_passes(tmp_path):
    text = (CASES / "kapwr_strap_past_left.txt").read_text()
    path = tmp_path / "at_edge.txt"
    path.write_text(text.replace("wire KAPWR met4 -1 0 308 12000", "wire KAPWR met4 0 0 309 12000"))
    assert em_failures(path) == []


def test_missing_strap_fails():
    assert em_failures(CASES / "kapwr_no_strap.txt") == [
        "KAPWR has no met4 strap", "KAPWR: no met4 strap lands on the switch row's met2 line"]


def test_cell_under_a_strap_counts_on_both_sides(tmp_path):
    text = (CASES / "power_ok.txt").read_text()
    # move the KAPWR strap into h6, so h6 loads the line on the strap's left with 2.32 um and on its right with
    # 5.65 um of its 6.88 um finger row, each with one source column (0.86 um) more
    moved = text.replace("wire KAPWR met4 57651 0 57960 12000", "wire KAPWR met4 52000 0 52309 12000")
    moved = moved.replace("via KAPWR via2 57805 6775 5", "via KAPWR via2 52154 6775 5")
    moved = moved.replace("via KAPWR via3 57805 6775 5", "via KAPWR via3 52154 6775 5")
    path = tmp_path / "moved.txt"
    path.write_text(moved)
    lines = block_power.check(block_power.read_report(path))[0]
    assert "KAPWR met2 0.00-52.00 um: 1.939 mA of 2.100" in lines
    assert "KAPWR met2 52.31-57.96 um: 0.284 mA of 2.100" in lines


def test_two_straps_each_carry_the_cells_up_to_the_other():
    lines, failures = block_power.check(block_power.read_report(CASES / "kapwr_two_straps.txt"))
    straps = [line for line in lines if line.startswith("KAPWR strap")]
    print("\n".join(straps))
    assert len(straps) == 2
    assert straps[0].startswith("KAPWR strap at 20.70 um: 1.711 mA;")
    assert straps[1].startswith("KAPWR strap at 45.54 um: 1.411 mA;")
    assert failures == []


@pytest.mark.parametrize("name, message", [
    ("kapwr_left_strap_short.txt", "KAPWR strap at 20.70 um: 1.711 mA needs more than its 3 via3 cuts (1.440 mA)"),
    ("kapwr_right_strap_short.txt", "KAPWR strap at 45.54 um: 1.411 mA needs more than its 2 via2 cuts (0.960 mA)"),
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
    if not (BUILT / "gated_block.def").is_file():
        pytest.fail("build/block/gated_block/gated_block.def is not built; run make block")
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


def test_aobuf_to_a_port_from_a_logic_row_fails():
    # no switch pin reaches this buffer, so only the check of every always-on input finds it
    assert netlist_failures("aobuf_out_from_logic.v") == [
        "out_buf (ogee__aobuf_4) A: net y is driven by inv (ogee__inv_1), which loses its supply in sleep"]


def test_aobuf_with_open_input_fails():
    failures = netlist_failures("aobuf_open_input.v")
    assert failures and all("sleep_buf (ogee__aobuf_4) input A: not connected" in failure for failure in failures)


# loads of the nets on their drivers' max_capacitance

LIBERTY = [ROOT / "lib" / "ogee_tt.lib", ROOT / "lib" / "ogee_ss.lib"]


def fanout_netlist(path, headers):
    """Write a block whose one aobuf_4 drives the SLEEP pins of the given number of header_x4."""
    lines = ["module fanout (sleep_in);", "  input sleep_in;", "  wire sleep;",
             "  ogee__aobuf_4 sleep_buf (.A(sleep_in), .X(sleep));"]
    lines += [f"  ogee__header_x4 header_{index} (.SLEEP(sleep));" for index in range(headers)]
    path.write_text("\n".join(lines + ["endmodule", ""]))
    return block_netlist.read_netlist(path)


def test_eleven_headers_load_an_aobuf_within_its_max_capacitance(tmp_path):
    assert block_netlist.check_loads(fanout_netlist(tmp_path / "fanout.v", 11), LIBERTY) == []


@pytest.mark.parametrize("order", [1, -1])
def test_twelve_headers_load_an_aobuf_past_its_max_capacitance_at_ss_alone(tmp_path, order):
    failures = block_netlist.check_loads(fanout_netlist(tmp_path / "fanout.v", 12), LIBERTY[::order])
    print(failures)
    assert len(failures) == 1
    assert failures[0].startswith("net sleep loads sleep_buf (ogee__aobuf_4) with 0.40")
    assert "in ogee_ss, past its max_capacitance of 0.3" in failures[0]


def test_committed_block_keeps_every_net_within_its_max_capacitance():
    netlist = block_netlist.read_netlist(ROOT / "block" / "gated_block.v")
    assert block_netlist.check_loads(netlist, LIBERTY) == []


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the Liberty"),
    ("library (ogee_tt) {\n  cell (ogee__aobuf_4) {\n", "cannot read the Liberty"),
    ("library (ogee_tt) {\n  cell (ogee__inv_1) {\n  }\n}\n", "has no cell ogee__aobuf_4"),
])
def test_load_check_refuses_a_missing_or_garbled_liberty(tmp_path, text, message):
    path = tmp_path / "case.lib"
    if text is not None:
        path.write_text(text)
    with pytest.raises(block_netlist.NetlistError, match=message):
        block_netlist.check_loads(fanout_netlist(tmp_path / "fanout.v", 1), [path])
