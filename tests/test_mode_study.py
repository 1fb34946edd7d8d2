"""Tests of the fits, the size command and the check of equations (5) and (7)."""

import math
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

import pytest

from ogee import circuits
from ogee.char import corners as grid
from ogee.study import bench, check, equations, fit, size, sweep, wake

CASES = Path("tests/cases/study")
FLAT = CASES / "fit_flat.toml"
TT = grid.corner("tt")
VT = equations.thermal_voltage(TT.temp)
NAMES = ("a", "b")


# sweep reader

def test_sweep_reader_reads_a_clean_file():
    found = sweep.read(CASES / "sweep_good.txt", NAMES)
    print(found.columns)
    assert len(found) == 5 and found.columns["b"][1] == pytest.approx(1.8e-6)


@pytest.mark.parametrize("name, words", [
    ("sweep_missing.txt", "no such sweep"),
    ("sweep_truncated.txt", "3 points, fewer than the 5"),
    ("sweep_garbled.txt", "cannot read"),
    ("sweep_columns.txt", "expected the columns a b"),
    ("sweep_nan.txt", "is not finite"),
    ("sweep_backwards.txt", "does not rise"),
])
def test_sweep_reader_refuses_bad_files(name, words):
    with pytest.raises(sweep.SweepError, match=words):
        sweep.read(CASES / name, NAMES)


def test_sweep_cut_short_fails_its_span():
    found = sweep.read(CASES / "sweep_cut.txt", NAMES)
    with pytest.raises(sweep.SweepError, match="runs from 0 to 1.2 V, not 0 to 1.8 V"):
        sweep.require_span(found, 0, 1.8, "sweep_cut.txt")


# fits against synthetic sweeps

LENGTHS = (0.35, 2.0, 20.0)
KNOWN_LVT = {0.35: (7e-5, 0.55), 2.0: (9e-5, 0.66), 20.0: (9.5e-5, 0.75)}
KNOWN_SWITCH = (4.5e-5, 0.98)
KNOWN_OFF = (2e-14, 2.4)
KNOWN_UNIT = (1.9e-9, 14.0, 5e-14, 1.2)


def write_sweep(path, names, rows):
    lines = [" v-sweep " + " ".join(names)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def synthetic_runs(folder, vdd=TT.vdd):
    """Write the three sweeps of one corner from known parameters of equations (1) to (3)."""
    volts = [round(index * fit.STEP_V, 6) for index in range(round(vdd / fit.STEP_V) + 1)]
    finger = fit.main_finger()
    on_names = [f"lvt{index}" for index in range(len(LENGTHS))] + ["switch"]
    rows = []
    for volt in volts:
        drop = vdd - volt
        row = [volt] + [equations.mode_current(drop, vdd, *KNOWN_LVT[length], fit.LVT_W / length) for length in LENGTHS]
        rows.append(row + [equations.mode_current(drop, vdd, *KNOWN_SWITCH, finger.w / finger.l)])
    write_sweep(folder / "on.txt", on_names, rows)

    off_names = [f"off{index}" for index in range(len(fit.OFF_GATE_DRIVES))]
    rows = [[volt] + [equations.switch_off_current(vdd - volt, drive, *KNOWN_OFF, VT) for drive in fit.OFF_GATE_DRIVES]
            for volt in volts]
    for stem in ("off", "off.guard"):
        write_sweep(folder / f"{stem}.txt", off_names, rows)

    unit_names = [f"unit{bits:03b}" for bits in range(8)]
    rows = [[volt] + [equations.domain_current(volt, vdd, *KNOWN_UNIT[:2], VT, *KNOWN_UNIT[2:]) * (1 + bits / 10) for bits in range(8)]
            for volt in volts]
    for stem in ("unit", "unit.guard"):
        write_sweep(folder / f"{stem}.txt", unit_names, rows)
    return on_names, off_names, unit_names


def test_fit_recovers_known_parameters_within_one_percent(tmp_path):
    names = synthetic_runs(tmp_path)
    found = fit.corner_fit(TT, tmp_path, LENGTHS, *names)
    for device in found.lvt:
        print(f"L {device.l}: mu_cox {device.mu_cox:.4e}, VTH {device.vth:.4f}")
        assert device.mu_cox == pytest.approx(KNOWN_LVT[device.l][0], rel=0.01)
        assert device.vth == pytest.approx(KNOWN_LVT[device.l][1], rel=0.01)
    assert (found.switch_on.mu_cox, found.switch_on.vth) == pytest.approx(KNOWN_SWITCH, rel=0.01)
    print(f"off: I0 {found.switch_off.i0:.4e}, n {found.switch_off.n:.4f}; "
          f"unit: I0 {found.unit.i0:.4e}, n {found.unit.n:.4f}, vector {found.vector}")
    assert (found.switch_off.i0, found.switch_off.n) == pytest.approx(KNOWN_OFF, rel=0.01)
    assert found.vector == "111"
    assert (found.unit.i0 / 1.7, found.unit.n, found.unit.i_low / 1.7, found.unit.n_low) == pytest.approx(
        KNOWN_UNIT, rel=0.01)


def test_fit_of_a_short_run_fails(tmp_path):
    names = synthetic_runs(tmp_path)
    text = (tmp_path / "on.txt").read_text().splitlines()
    (tmp_path / "on.txt").write_text("\n".join(text[:40]) + "\n")
    with pytest.raises(sweep.SweepError, match="not 0 to 1.8 V"):
        fit.corner_fit(TT, tmp_path, LENGTHS, *names)


def test_fit_of_a_missing_run_fails(tmp_path):
    names = synthetic_runs(tmp_path)
    (tmp_path / "unit.guard.txt").unlink()
    with pytest.raises(sweep.SweepError, match="no such sweep"):
        fit.corner_fit(TT, tmp_path, LENGTHS, *names)


def test_fit_of_a_garbled_run_fails(tmp_path):
    names = synthetic_runs(tmp_path)
    path = tmp_path / "off.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(sweep.SweepError, match="cannot read"):
        fit.corner_fit(TT, tmp_path, LENGTHS, *names)


def test_fit_fails_on_a_leak_that_moved_with_gmin(tmp_path):
    names = synthetic_runs(tmp_path)
    path = tmp_path / "unit.guard.txt"
    lines = path.read_text().splitlines()
    words = lines[-1].split()
    words[-1] = f"{float(words[-1]) * 1.02:.10e}"
    path.write_text("\n".join(lines[:-1] + [" ".join(words)]) + "\n")
    with pytest.raises(Exception, match="a move of more than 1%"):
        fit.corner_fit(TT, tmp_path, LENGTHS, *names)


def test_linear_fit_needs_points():
    with pytest.raises(fit.FitError, match="fewer than"):
        fit.fit_linear([0.1, 0.2], [1e-6, 2e-6], 1.8, 1.0)


def test_linear_fit_refuses_a_current_that_is_not_positive():
    drops = [0.02 * index for index in range(1, 40)]
    currents = [equations.mode_current(drop, 1.8, 1e-4, 0.7, 0.02) for drop in drops]
    currents[3] = -1e-9
    with pytest.raises(fit.FitError, match="not positive"):
        fit.fit_linear(drops, currents, 1.8, 0.02)


@pytest.mark.parametrize("floor_share, fails", [(0.99, True), (1.01, False)])
def test_leak_fit_counts_only_points_over_the_floor(floor_share, fails):
    # five points of the off switch, of which the first sits just under or just over the floor of 1e-14 A
    drops = [0.2, 0.5, 0.8, 1.1, 1.4]
    drives = [0.0, 0.1, 0.2, 0.0, 0.1]
    currents = [equations.switch_off_current(drop, drive, 2e-13, 2.0, VT) for drop, drive in zip(drops, drives)]
    currents[0] = fit.LEAK_FLOOR_A * floor_share
    if fails:
        with pytest.raises(fit.FitError, match="4 points over 1e-14 A, fewer than 5"):
            fit.fit_switch_off(drops, drives, currents, VT)
    else:
        print(fit.fit_switch_off(drops, drives, currents, VT))


def test_off_fit_needs_two_gate_drives():
    with pytest.raises(fit.FitError, match="two gate drives"):
        fit.fit_switch_off([0.5, 1.0, 1.5], [0.0] * 3, [1e-13] * 3, VT)


# the generated file

def test_committed_fit_names_its_generator_and_reads_back():
    first = fit.FIT_FILE.read_text().splitlines()[0]
    assert fit.GENERATOR in first and "do not edit" in first
    fits = fit.load()
    assert set(fits) == {"tt", "ss"}
    assert {device.l for device in fits["tt"].lvt} >= set(fit.lvt_lengths())


def test_fit_file_round_trips(tmp_path):
    fits = fit.load(FLAT)
    path = tmp_path / "again.toml"
    path.write_text(fit.fit_text(list(fits.values())))
    again = fit.load(path)
    assert again["tt"].lvt == fits["tt"].lvt and again["tt"].unit == fits["tt"].unit


@pytest.mark.parametrize("name, words", [
    ("fit_missing.toml", "no such file"),
    ("fit_garbled.toml", "cannot read the fits"),
    ("fit_no_unit_leak.toml", "no positive at_vdd of the unit block"),
])
def test_fit_file_refuses_bad_input(name, words):
    with pytest.raises(fit.FitError, match=words):
        fit.load(CASES / name)


# equations against hand calculations

def test_equation_5_matches_a_hand_calculation():
    # 2 (1 uA - 1 nA) / (1e-4 (2 (1.8 - 0.7) 0.9 - 0.81)) = 1.998e-6 / 1.17e-4
    ratio = equations.width_over_length(1e-6, 1e-9, 0.9, 1.8, 1e-4, 0.7)
    print(f"W/L {ratio:.6f}")
    assert ratio == pytest.approx(0.0170769, rel=1e-4)


def test_equation_1_matches_a_hand_calculation_and_saturates():
    # 1e-4 * 0.02 * (1.1 * 0.3 - 0.045) = 5.7e-7 A; past 1.1 V it holds 1e-4 * 0.02 * 1.21 / 2
    assert equations.mode_current(0.3, 1.8, 1e-4, 0.7, 0.02) == pytest.approx(5.7e-7, rel=1e-6)
    assert equations.mode_current(1.5, 1.8, 1e-4, 0.7, 0.02) == pytest.approx(1.21e-6, rel=1e-6)


def test_equation_7_is_infinite_at_its_pole_and_finite_beside_it():
    # the pole of 2 (VDD - VTH) = 1.6 V, with VTH 1.0 V at 1.8 V
    assert equations.wake_time(150e-12, 1.6, 1.8, 5e-5, 1.0, 397.28, 0.15) == math.inf
    for drop in (1.59, 1.61):
        found = equations.wake_time(150e-12, drop, 1.8, 5e-5, 1.0, 397.28, 0.15)
        print(drop, found)
        assert math.isfinite(found) and found > 0


@pytest.mark.parametrize("drop, near", [(1.551, True), (1.549, False), (1.649, True), (1.651, False)])
def test_check_flags_a_start_near_the_pole(tmp_path, drop, near):
    # the main switch's VTH of 1.0 V puts the pole at 1.6 V, and the margin is 0.05 V
    corner = fit.load(FLAT)["tt"]
    corner.switch_on = fit.Linear("tt", 1.91, 0.15, 5e-5, 1.0, 0.64, 0, 30)
    path = tmp_path / "wake_snore.txt"
    path.write_text(f"time rail supply\n0 {1.8 - drop} 1e-6\n1e-9 1.0 5e-3\n2e-9 1.79 1e-6\n")
    figures = {"snore_frac": 1 - drop / 1.8, "wake_snore_t63_ns": 1.0, "wake_snore_t95_ns": 2.0}
    row = check.wake_row("mmhead_2m", corner, figures, tmp_path, "bench", "snore")
    print(drop, row.predicted_ns, row.flags())
    assert row.near_pole == near and row.saturated


def test_equation_7_matches_a_hand_calculation():
    # 2 * 150 pF * 0.15 um * (ln 1.6 - ln 1.3) / (5e-5 * 397.28 um * 0.3 V) = 1.568 ns
    expected = 2 * 150e-12 * 0.15 * math.log(1.6 / 1.3) / (5e-5 * 397.28 * 0.3)
    found = equations.wake_time(150e-12, 0.3, 1.8, 5e-5, 1.0, 397.28, 0.15)
    print(f"{found * 1e9:.4f} ns against {expected * 1e9:.4f} ns")
    assert found == pytest.approx(expected, rel=1e-9) and found == pytest.approx(1.5680e-9, rel=1e-3)


# sizing

def flat_domain(fits):
    return size.Domain.rated(fits, 10e-6)


def test_size_lands_on_its_target_by_equation_5():
    fits = fit.load(FLAT)
    ratio, device = size.size(fits["tt"], flat_domain(fits), 0.5)
    found = size.predict(fits["tt"], flat_domain(fits), device)
    print(ratio, device, found)
    assert found.rail == pytest.approx(0.5, abs=0.005)


def test_size_takes_a_target_just_inside_its_range():
    # the flat fit has VTH 0.7 V, so the drop must stay under 1.1 V, a rail over 0.7/1.8 of VDD
    fits = fit.load(FLAT)
    ratio, device = size.size(fits["tt"], flat_domain(fits), 0.7 / 1.8 + 0.001)
    print(ratio, device)
    assert device.series >= 1


@pytest.mark.parametrize("side", [-1, 1])
def test_size_is_continuous_where_the_device_saturates(side):
    # the flat fit has VTH 0.7 V, so the device saturates at a drop of 1.1 V, a rail of 0.7/1.8 of VDD;
    # a target just past it is sized from the peak of equation (1) and lands on its target
    fits = fit.load(FLAT)
    rail = 0.7 / 1.8 + side * 0.001
    ratio, device = size.size(fits["tt"], flat_domain(fits), rail)
    _, inside = size.size(fits["tt"], flat_domain(fits), 0.7 / 1.8 + 0.001)
    found = size.predict(fits["tt"], flat_domain(fits), device)
    print(side, ratio, device, found)
    assert found.saturated == (side < 0)
    assert device.ratio == pytest.approx(inside.ratio, rel=0.05)
    assert found.rail == pytest.approx(rail, abs=0.01)


def test_size_in_saturation_matches_a_hand_calculation():
    # past VDD - VTH the device carries mu_cox W/L (VDD - VTH)^2 / 2 whatever the drop
    fits = fit.load(FLAT)
    corner, domain = fits["tt"], flat_domain(fits)
    rail = 0.2
    drop = corner.vdd * (1 - rail)
    ratio, device = size.size(corner, domain, rail)
    mu_cox, vth = size.lvt_at(corner, device.l)
    need = domain.core(corner, corner.vdd - drop) - domain.off_switches(corner, drop)
    expected = 2 * need / (mu_cox * (corner.vdd - vth) ** 2)
    print(ratio, expected, device)
    assert ratio == pytest.approx(expected, rel=1e-9)
    assert size.predict(corner, domain, device).saturated


@pytest.mark.parametrize("side", [-1, 1])
def test_size_refuses_a_target_under_the_fit_of_equation_2(side):
    # the domain's fit starts at 0.02 of VDD, and the snore rail of 0.007 at tt lies under it
    fits = fit.load(FLAT)
    rail = fit.UNIT_LEAST_RAIL + side * 0.001
    if side < 0:
        with pytest.raises(size.SizeError, match=r"under the 0.02 of VDD from which equation \(2\) is fitted"):
            size.size(fits["tt"], flat_domain(fits), rail)
    else:
        ratio, device = size.size(fits["tt"], flat_domain(fits), rail)
        print(rail, ratio, device)
        assert device.series >= 1


@pytest.mark.parametrize("rail", [0.0, 1.0, -0.1, 1.1])
def test_size_refuses_a_rail_at_or_past_either_supply(rail):
    fits = fit.load(FLAT)
    with pytest.raises(size.SizeError, match="not between 0 and 1"):
        size.size(fits["tt"], flat_domain(fits), rail)


@pytest.mark.parametrize("rail", ["0", "1", "1.2", "-0.5"])
def test_size_refuses_a_rail_off_the_share_of_vdd(rail):
    with pytest.raises(size.SizeError, match="between 0 and 1"):
        size.parse_rails([f"dream={rail}"])


def test_weaker_than_the_longest_device_becomes_a_stack():
    longest = 0.42 / 20.2
    print(size.realise(longest), size.realise(longest * 0.999), size.realise(longest / 3.5))
    assert size.realise(longest) == size.ModeDevice(0.42, 20.2, 1)
    assert size.realise(longest * 0.999).series == 2
    assert size.realise(longest / 3.5).series == 4


def test_a_stack_to_fold_has_a_multiple_of_its_strips():
    longest = 0.42 / 20.2
    print([size.realise(longest / k, strips=3) for k in (1, 1.5, 3.5)])
    assert size.realise(longest, strips=3) == size.ModeDevice(0.42, 20.2, 1)
    assert size.realise(longest / 1.5, strips=3) == size.ModeDevice(0.42, 10.1, 3)
    assert size.realise(longest / 3.5, strips=3).series == 6
    assert size.realise(longest / 3.5, strips=2).series == 4
    device = size.realise(longest / 3.5, strips=3)
    assert device.ratio == pytest.approx(longest / 3.5, rel=0.01)


@pytest.mark.parametrize("strips", [0, -1, 1.5, True, "3"])
def test_a_stack_refuses_a_strip_count_that_is_not_a_whole_number(strips):
    with pytest.raises(size.SizeError, match="whole number of strips"):
        size.realise(0.42 / 50, strips=strips)


def test_stronger_than_a_one_micron_device_widens_at_one_micron():
    # under 1 um the off current of the lvt device grows fast, so a strong device is widened instead
    assert size.realise(0.42) == size.ModeDevice(0.42, 1.0, 1)
    assert size.realise(0.84) == size.ModeDevice(0.84, 1.0, 1)
    assert size.realise(0.42 * 0.999) == size.ModeDevice(0.42, 1.0, 1)
    assert size.realise(0.42 / 1.05) == size.ModeDevice(0.42, 1.05, 1)


@pytest.mark.parametrize("order", [1, -1])
def test_length_interpolation_ignores_fit_order(order):
    fits = fit.load(FLAT)
    corner = fits["tt"]
    corner.lvt = [fit.Linear("tt", 0.42, 1.0, 1e-4, 0.6, 0, 0, 9), fit.Linear("tt", 0.42, 10.0, 2e-4, 0.8, 0, 0, 9),
                  fit.Linear("tt", 0.42, 0.35, 5e-5, 0.5, 0, 0, 9)][::order]
    mu_cox, vth = size.lvt_at(corner, math.sqrt(10.0))
    print(order, mu_cox, vth)
    assert (mu_cox, vth) == pytest.approx((1.5e-4, 0.7))
    assert size.lvt_at(corner, 0.2) == (5e-5, 0.5) and size.lvt_at(corner, 30) == (2e-4, 0.8)


def run_size(capsys, *words, out=None):
    argv = ["--fit", str(FLAT), *words] + (["--out", str(out)] if out else [])
    code = size.main(argv)
    return code, capsys.readouterr()


@pytest.mark.parametrize("words", [
    ("--domain-ua", "-10", "--rail", "dream=0.5"),
    ("--domain-ua", "ten", "--rail", "dream=0.5"),
    ("--domain-ua", "10", "--rail", "dream=-0.5"),
    ("--domain-ua", "10", "--rail", "dream=half"),
    ("--domain-ua", "10", "--rail", "dream=0.5", "--rail", "dream=0.2"),
    ("--domain-ua", "10", "--rail", "dream=0.5", "--strips", "0"),
])
def test_size_command_fails_and_writes_nothing(capsys, tmp_path, words):
    out = tmp_path / "sizes.toml"
    code, printed = run_size(capsys, *words, out=out)
    print(printed.err)
    assert code == 1 and printed.out == "" and not out.exists()
    assert printed.err.startswith("size: ")


def test_size_command_prints_and_writes_each_mode(capsys, tmp_path):
    out = tmp_path / "sizes.toml"
    code, printed = run_size(capsys, "--domain-ua", "10", "--rail", "dream=0.5", "--rail", "sleep=0.79", out=out)
    print(printed.out)
    assert code == 0
    written = tomllib.loads(out.read_text())
    assert set(written) == {"dream", "sleep"} and written["dream"]["model"] == "pfet_01v8_lvt"
    assert "dream: rail 0.5 of VDD" in printed.out and "tt: equation (5) gives a rail of 0.5" in printed.out


def test_size_commands_run_as_the_readme_shows():
    commands = re.findall(r"^python -m ogee.study size .*$", Path("README.md").read_text(), re.MULTILINE)
    assert len(commands) >= 2
    for command in commands:
        result = subprocess.run([sys.executable, *command.split()[1:]], capture_output=True, text=True)
        print(command, result.stdout, result.stderr)
        assert result.returncode == 0
        for name, share in re.findall(r"--rail (\w+)=(\S+)", command):
            assert f"{name}: rail {float(share):g} of VDD at tt" in result.stdout


# the library's sizes

def band_centre(name):
    limits = tomllib.loads(Path("signoff/ogee.limits.toml").read_text())
    row = next(spec for spec in limits["spec"] if spec["name"] == name)
    return (row["min"] + row["max"]) / 2


def tt_band_centres():
    return {"dream": band_centre("mmhead_2m_dream_tt"), "sleep": band_centre("mmhead_2m_sleep_tt")}


def test_library_mode_devices_are_near_those_of_the_size_command():
    # the drawn devices stand while the mode bench puts them within 0.03 of VDD of the band centres at
    # tt (tests/test_study.py); here they must stay within 2 % of W/L of the size command's
    fits = fit.load()
    domain = size.Domain.rated(fits, 10e-6)
    drawn = size.drawn_modes(circuits.mmhead_2m())
    for mode, pin in check.mode_pins(bench.SWITCHES["mmhead_2m"]).items():
        _, device = size.size(fits["tt"], domain, tt_band_centres()[mode])
        print(mode, tt_band_centres()[mode], device, drawn[pin])
        assert drawn[pin].series == device.series and drawn[pin].w == device.w
        assert drawn[pin].ratio == pytest.approx(device.ratio, rel=0.02)


# mmhead_4m's stacks are folded into three strips (ogee/circuits.py), and its bench runs in make study
STRIPS_4M = 3
CHECK_RUNS = Path("build/study/check")


def band(name):
    limits = tomllib.loads(Path("signoff/ogee.limits.toml").read_text())
    row = next(spec for spec in limits["spec"] if spec["name"] == name)
    return row["min"], row["max"]


def sized_by_the_command(capsys, tmp_path, rails, strips):
    """Run the size command with the committed fits and return its written devices as ModeDevice."""
    out = tmp_path / "sizes.toml"
    words = ["--domain-ua", "10", "--strips", str(strips)]
    words += [f"--rail={mode}={rail:.6g}" for mode, rail in rails.items()]
    code = size.main(words + ["--out", str(out)])
    printed = capsys.readouterr()
    print(" ".join(words))
    print(printed.out, printed.err)
    assert code == 0, printed.err
    written = tomllib.loads(out.read_text())
    return {mode: size.ModeDevice(entry["w"], entry["l"], entry["series"]) for mode, entry in written.items()}


def settled_run(cell, corner):
    """Return the figures of the check's bench run of a cell, no older than the cell's extracted netlist."""
    return check.read_run(CHECK_RUNS / cell / corner, Path(f"build/extracted/ogee__{cell}.spice"))


@pytest.mark.parametrize("mode", ["dream", "sleep", "slumber", "nap"])
def test_size_command_gives_each_mmhead_4m_device_whose_tt_rail_lies_in_its_band(capsys, tmp_path, mode):
    # the size command at the tt band's centre must give the drawn device or stack (within 2 % of W/L, as
    # for mmhead_2m), and the mode bench on the extracted cell must park the tt rail inside the band
    low, high = band(f"mmhead_4m_{mode}_tt")
    centre = (low + high) / 2
    devices = sized_by_the_command(capsys, tmp_path, {mode: centre}, STRIPS_4M)
    pin = check.mode_pins(bench.SWITCHES["mmhead_4m"])[mode]
    drawn = size.drawn_modes(circuits.mmhead_4m())[pin]
    print(f"{mode}: size command {devices[mode].describe()}, drawn on {pin} {drawn.describe()}")
    assert devices[mode].series == drawn.series and devices[mode].w == drawn.w
    assert devices[mode].ratio == pytest.approx(drawn.ratio, rel=0.02)

    rail = check.need(settled_run("mmhead_4m", "tt"), f"{mode}_frac", "mode bench of mmhead_4m at tt")
    print(f"{mode}: the bench parks the tt rail at {rail:.4f} of VDD, band {low} to {high}")
    assert low <= rail <= high


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_mmhead_4m_bench_prints_every_figure_of_its_rows_with_the_rails_in_order(corner):
    figures = settled_run("mmhead_4m", corner)
    limits = tomllib.loads(Path("signoff/ogee.limits.toml").read_text())
    names = {row["figure"].split(".", 1)[1] for row in limits["spec"] if row["figure"].startswith("mmhead_4m.")}
    missing = sorted(name for name in names if name not in figures)
    rails = [figures[f"{mode}_frac"] for mode in bench.SWITCHES["mmhead_4m"].names]
    print(f"{corner}: rails {[round(rail, 4) for rail in rails]}, domain {figures['domain_leak_ua']:.4f} uA")
    assert missing == []
    assert rails == sorted(rails) and len(set(rails)) == len(rails)


def test_size_command_gives_the_mmhead_4m_devices_together():
    # the four targets sized in one command, as the comment on MODES_4M gives it
    fits = fit.load()
    domain = size.Domain.rated(fits, 10e-6)
    rails = {mode: sum(band(f"mmhead_4m_{mode}_tt")) / 2 for mode in ("dream", "sleep", "slumber", "nap")}
    _, sizes = size.table(fits, domain, rails, STRIPS_4M)
    drawn = size.drawn_modes(circuits.mmhead_4m())
    for mode, pin in check.mode_pins(bench.SWITCHES["mmhead_4m"]).items():
        print(mode, rails[mode], sizes[mode], drawn[pin])
        assert sizes[mode] == drawn[pin]


def test_bench_run_that_is_missing_fails(tmp_path):
    with pytest.raises(check.CheckError, match="no figures of a mode bench run"):
        check.read_run(tmp_path / "mmhead_4m" / "tt")


@pytest.mark.parametrize("text, words", [("", "printed no figures"), ("dream_frac = 0.3\nsleep_frac", "cannot read"),
                                         ("dream_frac = 0,3\n", "no number")])
def test_bench_run_that_is_empty_or_garbled_fails(tmp_path, text, words):
    (tmp_path / check.BENCH_FIGURES).write_text(text)
    with pytest.raises(check.CheckError, match=words):
        check.read_run(tmp_path)


def aged(path, seconds):
    os.utime(path, (seconds, seconds))
    return path


def test_bench_run_reads_back(tmp_path):
    (tmp_path / "cell.spice").write_text("* cell\n")
    (tmp_path / check.BENCH_FIGURES).write_text("dream_frac = 0.275\nnap_frac = 0.86\n")
    assert check.read_run(tmp_path) == {"dream_frac": 0.275, "nap_frac": 0.86}
    assert check.read_run(tmp_path, tmp_path / "cell.spice") == {"dream_frac": 0.275, "nap_frac": 0.86}


@pytest.mark.parametrize("run_at, netlist_at, fails", [(1000.0, 1000.5, True), (1000.5, 1000.0, False),
                                                       (1000.0, 1000.0, False)])
def test_bench_run_older_than_its_netlist_fails(tmp_path, run_at, netlist_at, fails):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* cell\n")
    (tmp_path / check.BENCH_FIGURES).write_text("dream_frac = 0.275\n")
    aged(tmp_path / check.BENCH_FIGURES, run_at)
    aged(netlist, netlist_at)
    if fails:
        with pytest.raises(check.CheckError, match="the run is older than"):
            check.read_run(tmp_path, netlist)
    else:
        assert check.read_run(tmp_path, netlist) == {"dream_frac": 0.275}


def test_bench_run_without_its_netlist_fails(tmp_path):
    (tmp_path / check.BENCH_FIGURES).write_text("dream_frac = 0.275\n")
    with pytest.raises(check.CheckError, match="no extracted netlist"):
        check.read_run(tmp_path, tmp_path / "none.spice")


# the modes of each cell's bench

def test_check_takes_each_parked_mode_and_its_pin_from_the_bench():
    found = {cell: check.mode_pins(bench.SWITCHES[cell]) for cell in check.CELLS}
    print(found)
    assert found == {"mmhead_2m": {"dream": "MODE0B", "sleep": "MODE1B"},
                     "mmhead_4m": {"dream": "MODE0B", "sleep": "MODE1B", "slumber": "MODE2B", "nap": "MODE3B"}}
    assert check.starts(bench.SWITCHES["mmhead_4m"]) == ("snore", "dream", "sleep", "slumber", "nap")
    for cell in check.CELLS:
        drawn = size.drawn_modes(circuits.circuit(cell))
        assert sorted(drawn) == sorted(found[cell].values())


LEVELS = {"SLEEP": 1, "MODE0B": 1, "MODE1B": 1}


@pytest.mark.parametrize("levels, words", [
    ({"SLEEP": 1, "MODE0B": 0, "MODE1B": 0}, "dream asserts MODE0B, MODE1B"),
    ({"SLEEP": 0, "MODE0B": 1, "MODE1B": 1}, "dream asserts SLEEP"),
    (LEVELS, "dream asserts no pin"),
])
def test_check_refuses_a_mode_that_asserts_other_than_one_mode_pin(levels, words):
    switch = bench.Switch("case", (("snore", LEVELS), ("dream", levels), ("active", dict(LEVELS, SLEEP=0))))
    with pytest.raises(check.CheckError, match=words):
        check.mode_pins(switch)


@pytest.mark.parametrize("modes, words", [
    ((("snore", LEVELS), ("active", LEVELS)), "at least three"),
    ((("snore", LEVELS), ("dream", LEVELS), ("nap", LEVELS)), "end in 'active'"),
    ((("snore", LEVELS), ("snore", LEVELS), ("active", LEVELS)), "distinct"),
    ((("snore", LEVELS), ("dream", {"SLEEP": 1, "MODE0B": 0}), ("active", LEVELS)), "dream sets the pins"),
    ((("snore", LEVELS), ("dream", dict(LEVELS, MODE0B=0.5)), ("active", LEVELS)), "other than 0 or 1"),
    ((("snore", LEVELS), ("dream", dict(LEVELS, MODE0B=False)), ("active", LEVELS)), "other than 0 or 1"),
])
def test_bench_refuses_garbled_mode_levels(modes, words):
    with pytest.raises(bench.BenchError, match=words):
        bench.Switch("case", modes)


def test_check_report_keeps_mmhead_2m_as_before_and_widens_for_slumber():
    rails = [check.RailRow("mmhead_2m", "tt", "dream", size.ModeDevice(0.42, 11.43, 2), 0.5, 0.494, ()),
             check.RailRow("mmhead_4m", "tt", "slumber", size.ModeDevice(0.42, 6.2), 0.71, 0.702, ())]
    wakes = [check.WakeRow("mmhead_2m", "tt", "sleep", 0.383, 150e-12, 1.72, 1.76, 2.49, False),
             check.WakeRow("mmhead_4m", "tt", "slumber", 0.522, 151e-12, 1.9, 2.0, 3.1, False)]
    lines = check.report(rails, wakes).splitlines()
    print("\n".join(lines))
    assert lines[:10] == [
        "ogee__mmhead_2m", "===============", "",
        "Equation (5) against the mode bench: rail as a share of VDD",
        "corner mode   device                                    eq. (5)    bench    error  flags",
        "tt     dream  2 x pfet_01v8_lvt 0.42/11.43 in series      0.500    0.494   +0.006  -",
        "",
        "Equation (7) against the wake-up transient of the mode bench",
        "corner start    drop V    C pF  eq. (7) ns   t63 ns   ratio   t95 ns  flags",
        "tt     sleep     0.383   150.0       1.720    1.760   0.977    2.490  -",
    ]
    assert "tt     slumber pfet_01v8_lvt 0.42/6.2                      0.710    0.702   +0.008  -" in lines
    assert lines.index("ogee__mmhead_4m") > lines.index("ogee__mmhead_2m")


class Recorder:
    """Stand in for run_bench: record each bench's share of ngspice runs and the most benches at once."""

    def __init__(self):
        self.shares, self.running, self.most = [], 0, 0
        self.lock = threading.Lock()

    def __call__(self, cell, corner, folder, extracted, workers):
        with self.lock:
            self.shares.append(workers)
            self.running += 1
            self.most = max(self.most, self.running)
        time.sleep(0.05)
        with self.lock:
            self.running -= 1
        return {"cell": cell, "corner": corner}


@pytest.mark.parametrize("workers, share", [(8, 4), (4, 2), (3, 1), (1, 1)])
def test_check_shares_its_ngspice_runs_between_two_benches(monkeypatch, tmp_path, workers, share):
    recorder = Recorder()
    monkeypatch.setattr(check, "run_bench", recorder)
    jobs = [(cell, corner, tmp_path / cell / corner) for cell in check.CELLS for corner in check.CORNERS]
    figures = check.run_benches(jobs, "build/extracted", workers)
    print(f"{workers} workers: shares {recorder.shares}, at most {recorder.most} benches at once")
    assert recorder.shares == [share] * 4 and recorder.most == 2
    assert figures[("mmhead_4m", "ss")] == {"cell": "mmhead_4m", "corner": "ss"}


@pytest.mark.parametrize("words, message", [(["mmhead_9m"], "no mode bench for mmhead_9m"),
                                            (["--workers", "0"], "at least one ngspice run")])
def test_check_refuses_an_unknown_cell_or_no_workers(capsys, tmp_path, words, message):
    code = check.main(words + ["--out", str(tmp_path)])
    printed = capsys.readouterr()
    print(printed.err)
    assert code == 1 and message in printed.err
    assert not (tmp_path / "study" / "check" / "check.txt").exists()


def test_bench_refuses_no_workers(tmp_path):
    result = subprocess.run([sys.executable, "-m", "ogee.study", "bench", "mmhead_4m", "--corner", "tt", "--workers",
                             "0", "--out", str(tmp_path)], capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1 and "--workers 0" in result.stderr


# the check's parts

def test_check_reads_the_bench_figures():
    assert check.read_figures("dream_frac = 0.5\nsleep_frac = 0.79\n", "bench") == {"dream_frac": 0.5, "sleep_frac": 0.79}


@pytest.mark.parametrize("text, words", [("dream_frac 0.5", "cannot read"), ("dream_frac = half", "no number")])
def test_check_refuses_garbled_bench_figures(text, words):
    with pytest.raises(check.CheckError, match=words):
        check.read_figures(text, "bench")


def test_check_fails_without_a_wake_up_waveform(tmp_path):
    fits = fit.load(FLAT)
    figures = {"snore_frac": 0.01, "wake_snore_t63_ns": 3.0, "wake_snore_t95_ns": 7.0}
    with pytest.raises(wake.WakeError, match="no such waveform"):
        check.wake_rows("mmhead_2m", fits["tt"], figures, tmp_path, "bench")


def test_rail_capacitance_of_an_rc_rise_is_its_capacitor():
    # a 100 pF rail charged through 10 ohm from 0.3 V to 1.8 V, with 1 uA of leakage throughout
    capacitance, resistance, start = 100e-12, 10.0, 0.3
    times = [index * 1e-11 for index in range(2001)]
    volts = [1.8 - (1.8 - start) * math.exp(-time / (resistance * capacitance)) for time in times]
    currents = [(1.8 - volt) / resistance + 1e-6 for volt in volts]
    currents[0] = 1e-6
    trace = wake.Trace(times, volts, currents)
    found = wake.capacitance(trace)
    print(f"{found * 1e12:.2f} pF")
    assert found == pytest.approx(capacitance, rel=0.02)


def test_rail_capacitance_refuses_a_falling_rail():
    trace = wake.Trace([0, 1e-9, 2e-9], [1.0, 0.9, 0.8], [1e-6, 1e-6, 1e-6])
    with pytest.raises(wake.WakeError, match="holds no charge"):
        wake.capacitance(trace)


def test_check_fails_on_a_bench_that_runs_too_long(tmp_path, monkeypatch):
    monkeypatch.setattr(check, "BENCH_TIMEOUT_S", 0.01)
    with pytest.raises(check.CheckError, match="ran past 0.01 s"):
        check.run_bench("mmhead_2m", "tt", tmp_path / "tt", "build/extracted")


def test_check_fails_on_a_bench_that_exits_non_zero(tmp_path):
    with pytest.raises(check.CheckError, match="the mode bench of mmhead_2m at nokit exited"):
        check.run_bench("mmhead_2m", "nokit", tmp_path / "nokit", "build/extracted")


def test_failed_bench_leaves_no_figures_of_an_earlier_run(tmp_path):
    # a stale bench.out would pass as this run's figures to the tests that read the check's runs
    folder = tmp_path / "mmhead_4m" / "nokit"
    folder.mkdir(parents=True)
    (folder / check.BENCH_FIGURES).write_text("dream_frac = 0.275\n")
    with pytest.raises(check.CheckError, match="the mode bench of mmhead_4m at nokit exited"):
        check.run_bench("mmhead_4m", "nokit", folder, "build/extracted")
    print((folder / check.BENCH_PROGRESS).read_text())
    assert not (folder / check.BENCH_FIGURES).exists()
    assert "no corner named 'nokit'" in (folder / check.BENCH_PROGRESS).read_text()


def test_prediction_without_a_balance_fails_as_a_size_error():
    # a domain of no units leaks nothing, so no rail balances the mode device's current
    corner = fit.load(FLAT)["tt"]
    with pytest.raises(size.SizeError, match="no rail balances"):
        size.predict(corner, size.Domain(0, 13), size.ModeDevice(0.42, 10.0))
