"""Tests of the mode study and the mode bench."""

import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ogee.char import corners as grid
from ogee.char.readers import ReadError, figures
from ogee.study import bench, check, domain, fit, spice, vectors, wake
from ogee.views import libread

CASES = Path("tests/cases/study")
INPUTS = domain.INPUTS
TT = grid.corner("tt")


def table_of(values):
    return dict(zip(vectors.all_vectors(INPUTS), values))


# worst-leak picker

UNEQUAL = [3e-9, 1e-9, 7e-9, 2e-9, 5e-9, 8e-9, 4e-9, 6e-9]


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_picker_ignores_table_order(order):
    pairs = list(table_of(UNEQUAL).items())
    if order == "reversed":
        pairs.reverse()
    worst, least = vectors.extremes(pairs, INPUTS)
    print(order, "worst", worst, "least", least)
    assert worst == (1, 0, 1) and least == (0, 0, 1)


@pytest.mark.parametrize("where", [0, 7])
def test_picker_finds_worst_first_and_last(where):
    values = [2e-9] * 8
    values[where] = 9e-9
    values[7 - where] = 1e-9
    worst, least = vectors.extremes(table_of(values), INPUTS)
    print("worst at", where, worst, least)
    assert worst == vectors.all_vectors(INPUTS)[where]
    assert least == vectors.all_vectors(INPUTS)[7 - where]


def test_picker_breaks_ties_the_same_way_in_both_orders():
    values = [5e-9, 9e-9, 1e-9, 9e-9, 1e-9, 3e-9, 4e-9, 2e-9]
    pairs = list(table_of(values).items())
    assert vectors.extremes(pairs, INPUTS) == vectors.extremes(pairs[::-1], INPUTS) == ((0, 0, 1), (0, 1, 0))


def test_picker_refuses_missing_vector():
    table = table_of(UNEQUAL)
    del table[(1, 1, 0)]
    with pytest.raises(vectors.LeakTableError, match="no current for IN0=1 IN1=1 IN2=0"):
        vectors.extremes(table, INPUTS)


def test_picker_refuses_duplicated_vector():
    pairs = list(table_of(UNEQUAL).items()) + [((0, 1, 1), 3e-9)]
    with pytest.raises(vectors.LeakTableError, match="given twice"):
        vectors.extremes(pairs, INPUTS)


@pytest.mark.parametrize("value, words", [
    ("1e-9", "IN0=0 IN1=1 IN2=0 has no number but '1e-9'"),
    (None, "IN0=0 IN1=1 IN2=0 has no number but None"),
    (float("nan"), "IN0=0 IN1=1 IN2=0 leaks nan A"),
    (True, "IN0=0 IN1=1 IN2=0 has no number but True"),
])
def test_picker_refuses_non_numeric_value(value, words):
    table = table_of(UNEQUAL)
    table[(0, 1, 0)] = value
    with pytest.raises(vectors.LeakTableError, match=words):
        vectors.extremes(table, INPUTS)


def test_picker_refuses_vector_of_wrong_width():
    pairs = list(table_of(UNEQUAL).items()) + [((1, 1), 3e-9)]
    with pytest.raises(vectors.LeakTableError, match=r"\(1, 1\) is no vector of 3 inputs"):
        vectors.extremes(pairs, INPUTS)


def test_picker_refuses_a_vector_that_draws_no_current():
    table = table_of(UNEQUAL)
    table[(1, 1, 0)] = 0.0
    with pytest.raises(vectors.LeakTableError, match=r"IN0=1 IN1=1 IN2=0 leaks 0\.0 A, where a positive current"):
        vectors.extremes(table, INPUTS)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_picker_takes_the_least_positive_current(order):
    table = table_of(UNEQUAL)
    table[(1, 1, 0)] = math.ulp(0.0)
    pairs = list(table.items())
    if order == "reversed":
        pairs.reverse()
    worst, least = vectors.extremes(pairs, INPUTS)
    print(order, f"IN0=1 IN1=1 IN2=0 at {math.ulp(0.0):g} A: worst", worst, "least", least)
    assert worst == (1, 0, 1) and least == (1, 1, 0)


# leak table reader

def read_case(name):
    source = str(CASES / name)
    return domain.leak_table(figures((CASES / name).read_text(), source), source)


# leak.000 to leak.111 of the clean cases
CASE_LEAK = [8.41364e-10, 1.12149e-09, 1.12149e-09, 1.40160e-09, 1.12149e-09, 1.40160e-09, 1.40160e-09, 1.68171e-09]


def test_leak_table_reads_a_clean_run():
    table = read_case("leak_good.txt")
    worst, least = vectors.extremes(table, INPUTS)
    assert (worst, least) == ((1, 1, 1), (0, 0, 0))
    assert table[worst] == pytest.approx(1.68171e-9)


@pytest.mark.parametrize("name, error, words", [
    ("leak_truncated.txt", ReadError, "stopped before its last line"),
    ("leak_garbled.txt", ReadError, "cannot read .ogee leak.011"),
    ("leak_error.txt", ReadError, "printed 'Error: no such vector"),
    ("leak_missing.txt", vectors.LeakTableError, "no current for IN0=1 IN1=1 IN2=0"),
    ("leak_negative.txt", vectors.LeakTableError, "positive current"),
    ("leak_zero.txt", vectors.LeakTableError, r"IN0=1 IN1=0 IN2=0 leaks 0\.0 A, where a positive current"),
    ("leak_guard_moved.txt", domain.DomainError, "at ten times it"),
])
def test_leak_table_refuses_bad_runs(name, error, words):
    with pytest.raises(error, match=words):
        read_case(name)


def test_leak_table_passes_a_guard_move_just_under_the_limit():
    table = read_case("leak_guard_held.txt")
    move = (1.13200e-09 - 1.12149e-09) / 1.12149e-09
    print(f"IN0=0 IN1=1 IN2=0 moves {move:.3%} at ten times the gmin;", len(table), "vectors")
    assert move < grid.GMIN_GUARD_LIMIT
    assert sorted(table) == vectors.all_vectors(INPUTS)
    for vector, current in table_of(CASE_LEAK).items():
        assert table[vector] == pytest.approx(current, rel=1e-12), vector


@pytest.mark.parametrize("base, guard", [(1.0, 1.011), (1.011, 1.0)])
def test_gmin_guard_fails_just_past_one_percent(base, guard):
    with pytest.raises(domain.DomainError, match=r"1\.0000e\+00|1\.0110e\+00"):
        domain.guarded(base, guard, "case")


@pytest.mark.parametrize("base, guard", [(1.0, 1.009), (1.009, 1.0)])
def test_gmin_guard_passes_just_under_one_percent(base, guard):
    assert domain.guarded(base, guard, "case") == base


# rated domain

def test_units_file_reads_the_count():
    assert domain.read_units(CASES / "units_good.sp") == 5946


@pytest.mark.parametrize("name, words", [
    ("units_garbled.sp", "domain_units is '5946.5', not a whole number"),
    ("units_twice.sp", "expected one '.param domain_units = N' line, found 2"),
    ("units_none.sp", "expected one '.param domain_units = N' line, found 0"),
    ("units_absent.sp", "no such file"),
])
def test_units_file_refuses_garbled_input(name, words):
    with pytest.raises(domain.DomainError, match=re.escape(f"{CASES / name}: {words}")):
        domain.read_units(CASES / name)


def test_committed_units_file_names_its_generator():
    first = domain.UNITS_FILE.read_text().splitlines()[0]
    assert "written by python -m ogee.study domain" in first


@pytest.mark.parametrize("factor", [1.051, 0.949])
def test_rating_fails_just_past_five_percent(factor):
    with pytest.raises(domain.DomainError, match=r"1\.0000e-05") as caught:
        domain.check_rating(factor * 10e-6)
    assert f"{factor * 10e-6:.4e}" in str(caught.value)


@pytest.mark.parametrize("factor", [1.049, 0.951])
def test_rating_passes_just_under_five_percent(factor):
    assert domain.check_rating(factor * 10e-6) == factor * 10e-6


def run_bench(*args):
    command = [sys.executable, "-m", "ogee.study", "bench", "mmhead_2m", "--corner", "tt", *map(str, args)]
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run(command, capture_output=True, text=True, env=environment)


def test_bench_checks_the_domain_against_its_rating(tmp_path):
    committed = domain.read_units()
    cases = {factor: round(committed * factor) for factor in (1.051, 0.949, 1.049, 0.951)}
    for factor, units in cases.items():
        (tmp_path / f"{factor}").mkdir()
        (tmp_path / f"{factor}.sp").write_text(f"* a case of the tests\n.param domain_units = {units}\n")
    with ThreadPoolExecutor(max_workers=4) as pool:
        done = {factor: pool.submit(run_bench, "--domain-only", "--units-file", tmp_path / f"{factor}.sp",
                                    "--out", tmp_path / f"{factor}") for factor in cases}
        done = {factor: future.result() for factor, future in done.items()}
    for factor, result in done.items():
        print(f"{factor}: {cases[factor]} units, exit {result.returncode}: {result.stderr.strip().splitlines()[-1]}")
    for factor in (1.051, 0.949):
        assert done[factor].returncode != 0
        assert "from its rating of 1.0000e-05 A" in done[factor].stderr
    for factor in (1.049, 0.951):
        assert done[factor].returncode == 0, done[factor].stderr
        assert f"units = {cases[factor]}" in done[factor].stdout


def test_bench_fails_without_netlists(tmp_path):
    result = run_bench("--extracted", tmp_path / "none", "--out", tmp_path / "run")
    print(result.stderr)
    assert result.returncode != 0 and "no extracted netlist" in result.stderr


def test_bench_fails_on_unknown_corner(tmp_path):
    result = subprocess.run([sys.executable, "-m", "ogee.study", "bench", "mmhead_2m", "--corner", "nokit",
                             "--out", tmp_path], capture_output=True, text=True)
    assert result.returncode != 0 and "no corner named 'nokit'" in result.stderr


# wake-up waveforms

def exponential(tau, start, final, stop, points):
    times = [stop * index / points for index in range(points + 1)]
    volts = [start + (final - start) * (1 - math.exp(-time / tau)) for time in times]
    currents = [(final - start) / tau * math.exp(-time / tau) for time in times]
    return wake.Trace(times, volts, currents)


def test_crossing_matches_hand_calculation_of_an_rc_rise():
    tau, start, final = 2e-9, 0.2, 1.8
    trace = exponential(tau, start, final, 20e-9, 20000)
    t63 = wake.crossing(trace, start + wake.TAU * (final - start), 0)
    t95 = wake.crossing(trace, 0.95 * 1.8, 0)
    print(f"t63 {t63:.5g} s against {-tau * math.log(1 - wake.TAU):.5g}, t95 {t95:.5g} s")
    assert t63 == pytest.approx(-tau * math.log(1 - wake.TAU), rel=1e-3)
    assert t95 == pytest.approx(-tau * math.log((final - 0.95 * 1.8) / (final - start)), rel=1e-3)


def test_crossing_counts_only_after_the_edge():
    trace = wake.Trace([0, 1, 2, 3, 4], [0.0, 1.0, 0.0, 0.5, 1.0], [0] * 5)
    assert wake.crossing(trace, 0.5, 0) == pytest.approx(0.5)
    assert wake.crossing(trace, 0.5, 2) == pytest.approx(3.0)


def test_crossing_never_returns_a_time_before_the_edge():
    trace = wake.Trace([0, 1, 2, 3], [0.0, 0.0, 1.0, 1.0], [0] * 4)
    with pytest.raises(wake.WakeError, match="never rises through 0.5 V after 1.8 s"):
        wake.crossing(trace, 0.5, 1.8)
    assert wake.crossing(trace, 0.9, 1.8) == pytest.approx(1.9)


def test_crossing_fails_when_the_rail_stays_low():
    trace = exponential(2e-9, 0.0, 1.0, 20e-9, 200)
    with pytest.raises(wake.WakeError, match="never rises through"):
        wake.crossing(trace, 1.5, 0)


@pytest.mark.parametrize("order", [1, -1])
def test_peak_takes_the_greatest_current_in_both_orders(order):
    currents = [1e-3, 5e-3, 2e-3, 64e-3, 3e-3][::order]
    assert wake.peak(wake.Trace(list(range(5)), [0] * 5, currents), 0) == 64e-3


def test_peak_leaves_out_the_edge():
    trace = wake.Trace([0, 1, 2, 3, 4], [0] * 5, [1e-3, 90e-3, 50e-3, 60e-3, 3e-3])
    assert wake.peak(trace, 1) == 60e-3
    with pytest.raises(wake.WakeError, match="no current after"):
        wake.peak(trace, 4)


def test_wake_reader_reads_a_clean_file():
    trace = wake.read(CASES / "wake_good.txt")
    assert trace.volts[0] == pytest.approx(0.0129) and trace.currents[-1] == pytest.approx(0.06)


@pytest.mark.parametrize("name, words", [
    ("wake_columns.txt", ":2: expected 3 columns"),
    ("wake_backwards.txt", ":3: time 9e-10 does not follow 1e-09"),
    ("wake_short.txt", ": 2 lines, too few for a waveform"),
    ("wake_word.txt", ":3: cannot read"),
    ("wake_nan.txt", ":3: '1.100000000e-09 4.000000000e-02 nan' is not finite"),
    ("wake_absent.txt", ": no such waveform"),
])
def test_wake_reader_refuses_garbled_files(name, words):
    with pytest.raises(wake.WakeError, match=re.escape(f"{CASES / name}{words}")):
        wake.read(CASES / name)


# netlists

def test_instance_refuses_a_pin_missing_from_the_netlist():
    with pytest.raises(bench.BenchError, match="no port MODE1B"):
        bench.instance("DUT", "ogee__mmhead_2m", ["KAPWR", "MODE0B", "SLEEP", "VGND", "VPWR"],
                       {"KAPWR": "K", "MODE0B": "M0", "MODE1B": "M1", "SLEEP": "S", "VGND": "0", "VPWR": "P"})
    with pytest.raises(bench.BenchError, match="no net for port VGND"):
        bench.instance("H", "ogee__header_x4", ["KAPWR", "SLEEP", "VGND", "VPWR"],
                       {"KAPWR": "K", "SLEEP": "S", "VPWR": "P"})


def test_subckt_ports_follow_continuation_lines():
    text = ".subckt ogee__x A B\n+ C D w=1\nX0 A B C D model\n.ends\n"
    assert bench.subckt_ports(text, "ogee__x") == ["A", "B", "C", "D"]
    with pytest.raises(bench.BenchError, match="no subcircuit ogee__y"):
        bench.subckt_ports(text, "ogee__y")


def test_flat_unit_scales_every_device():
    text = Path("build/extracted/ogee__inv_1.spice").read_text()
    flat = domain.flat_unit(text, 100)
    devices = [line for line in flat.splitlines() if line.startswith("X")]
    print(f"{len(devices)} devices")
    assert len(devices) == 18
    assert all(line.endswith("m=100 mult=100") for line in devices)


def test_flat_unit_refuses_missing_cell():
    with pytest.raises(domain.DomainError, match="no subcircuit ogee__inv_1"):
        domain.flat_unit("* empty\n", 100)


# the mirrored domain against a flat one at one point

def test_mirrored_domain_matches_mult_scaled_flat_domain(tmp_path):
    switch = bench.SWITCHES["mmhead_2m"]
    units = domain.read_units()
    includes = bench.standalone_includes(TT, "build/extracted", switch.full_name)
    text = bench.netlist_text(includes)
    for cell in (switch.full_name, bench.HEADER_CELL, bench.RECEIVER_CELL):
        bench.PORTS[cell] = bench.subckt_ports(text, cell)
    worst = (1, 1, 1)
    pins = ["RAIL", "0"] + ["RAIL" if bit else "0" for bit in worst]

    lines = ["* mirrored and flat domains", includes, f'.include "{domain.UNIT_DECK.resolve()}"',
             domain.flat_unit(text, units)]
    lines += ["VHOLD P_hold 0 1.8"] + bench.domain_lines("hold", "P_hold", units, worst)
    lines += ["VFLAT P_flat 0 1.8", "XFLAT " + " ".join(pins).replace("RAIL", "P_flat") + " ogee_unit_flat"]
    lines += bench.switch_lines(switch, "dream", 1.8) + bench.domain_lines("dream", "P_dream", units, worst)
    flat_switch = bench.switch_lines(switch, "dream", 1.8)
    flat_switch = [line.replace("_dream", "_dflat") for line in flat_switch]
    lines += flat_switch + ["XDFLAT " + " ".join(pins).replace("RAIL", "P_dflat") + " ogee_unit_flat"]
    lines += [".control", "set num_threads=1", f"option gmin={grid.LEAK_GMIN}", "op",
              'let value = -i(vhold)', 'echo "ogee hold = $&value"',
              'let value = -i(vflat)', 'echo "ogee flat = $&value"',
              'let value = v(p_dream)', 'echo "ogee dream = $&value"',
              'let value = v(p_dflat)', 'echo "ogee dflat = $&value"',
              'echo "ogee done = 1"', ".endc", ".end", ""]
    values = spice.run("\n".join(lines), tmp_path, "mirror")
    print(f"domain at VDD: mirrored {values['hold']:.5e} A, flat {values['flat']:.5e} A; "
          f"dream rail: mirrored {values['dream']:.5f} V, flat {values['dflat']:.5f} V")
    assert values["hold"] == pytest.approx(values["flat"], rel=0.01)
    assert values["dream"] == pytest.approx(values["dflat"], rel=0.01)
    assert values["hold"] == pytest.approx(10e-6, rel=0.05)


# one full bench run at tt, against hand calculations

@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench_tt")
    result = run_bench("--out", folder)
    print(result.stderr)
    assert result.returncode == 0, result.stderr
    printed = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return folder, printed


def run_values(folder, label):
    return figures((folder / f"{label}.log").read_text(), str(folder / f"{label}.log"))


def test_bench_prints_every_figure_of_the_limits(tt_run):
    _, printed = tt_run
    for name in ("snore_frac", "dream_frac", "sleep_frac", "active_frac", "dream_gap", "sleep_gap", "active_gap",
                 "dream_leak_ratio", "sleep_leak_ratio", "active_leak_ratio", "snore_overhead", "drop_frac",
                 "wake_dream_ratio", "wake_sleep_ratio", "domain_leak_ua"):
        assert name in printed, name
    assert printed["domain_leak_ua"] == pytest.approx(10, rel=0.05)
    assert printed["snore_frac"] < printed["dream_frac"] < printed["sleep_frac"] < printed["active_frac"]


def test_snore_current_matches_thirteen_header_off_currents(tt_run):
    # The main switch of mmhead_2m is that of header_x4, so snore draws about 13 off headers' current,
    # which the tt Liberty gives with VPWR at 0 V. The snore rail sits at about 13 mV.
    folder, _ = tt_run
    library = libread.read_liberty("build/lib/ogee_tt.lib")
    cell = libread.find_cell(library, "ogee__header_x4")
    states = {group.require("when"): float(group.require("value")) for group in cell.groups("leakage_power")}
    off_a = states["SLEEP"] * 1e-9 / TT.vdd
    snore_a = run_values(folder, "snore")["kapwr"]
    reference_a = run_values(folder, "ref")["kapwr"]
    print(f"snore {snore_a:.4e} A, 13 header_x4 {reference_a:.4e} A, 13 x Liberty off current {13 * off_a:.4e} A")
    assert reference_a == pytest.approx(13 * off_a, rel=0.15)
    assert snore_a == pytest.approx(13 * off_a, rel=0.15)


@pytest.mark.parametrize("label", ["snore", "ref"])
def test_bench_stops_on_a_snore_current_that_moves_with_gmin(label):
    runs = {}
    for mode in ("snore", "dream", "sleep", "active", "ref"):
        values = {"rail": 0.5, "kapwr": 1e-9, "guard.kapwr": 1.009e-9}
        runs[mode] = (values, f"{mode}.log")
    runs[label][0]["guard.kapwr"] = 1.011e-9
    with pytest.raises(domain.DomainError, match=f"KAPWR current in {label}"):
        bench.results(bench.SWITCHES["mmhead_2m"], 1.8, runs, {})


def test_settled_run_passes_a_gmin_move_just_under_one_percent():
    assert bench.settled({"rail": 0.5, "kapwr": 1e-9, "guard.kapwr": 1.009e-9}, "snore", "case") == (0.5, 1e-9)


# the bench's figures from synthetic runs and RC wake-ups

MODES = bench.SWITCHES["mmhead_2m"].names
WAKING = [mode for mode in MODES if mode != bench.ACTIVE]
EDGE_MID = bench.EDGE_S + bench.FALL_S / 2

# Settled rails as shares of VDD, KAPWR currents and receiver currents of each run
FRACS = {"snore": 0.01, "dream": 0.3, "sleep": 0.6, "active": 0.99, "ref": 0.008}
KAPWR = {"snore": 2e-9, "dream": 5e-9, "sleep": 3e-8, "active": 1e-5, "ref": 1.9e-9}
RECEIVERS = {"snore": 1e-11, "dream": 2e-7, "sleep": 9e-6, "active": 3e-11}
DROP_FRAC = 0.02
HOLD_A = 1.002e-5

# In-rush at the edge's midpoint, and the switches' gate charge drawn during the edge
PEAKS = {"snore": 60e-3, "dream": 40e-3, "sleep": 20e-3}
GATE_A = 0.2

# Sample every 4 ps, so that no sample falls on the edge's midpoint or its end
WAVE_STEP = 4e-12
TAUS = {"snore": 4e-9, "dream": 2e-9, "sleep": 1e-9}

# The same for mmhead_4m, every ratio of neighbours unequal
FRACS_4M = {"snore": 0.01, "dream": 0.27, "sleep": 0.5, "slumber": 0.7, "nap": 0.86, "active": 0.99, "ref": 0.008}
KAPWR_4M = {"snore": 2e-9, "dream": 4e-9, "sleep": 1.1e-8, "slumber": 3.5e-8, "nap": 1.2e-7, "active": 1e-5,
            "ref": 1.9e-9}
RECEIVERS_4M = {"snore": 1e-11, "dream": 1e-9, "sleep": 4e-7, "slumber": 6e-6, "nap": 1.2e-5, "active": 3e-11}
PEAKS_4M = {"snore": 60e-3, "dream": 45e-3, "sleep": 35e-3, "slumber": 25e-3, "nap": 15e-3}
TAUS_4M = {"snore": 4e-9, "dream": 3e-9, "sleep": 2e-9, "slumber": 1.5e-9, "nap": 1e-9}

# Settled rails, KAPWR currents, receiver currents and peaks of each cell's synthetic bench
SYNTHETIC = {"mmhead_2m": (FRACS, KAPWR, RECEIVERS, PEAKS), "mmhead_4m": (FRACS_4M, KAPWR_4M, RECEIVERS_4M, PEAKS_4M)}


def synthetic_runs(vdd, cell="mmhead_2m"):
    fracs, kapwr, receivers, _ = SYNTHETIC[cell]
    runs = {}
    for label, frac in fracs.items():
        values = {"rail": frac * vdd, "kapwr": kapwr[label], "guard.kapwr": 1.005 * kapwr[label]}
        if label != bench.REFERENCE:
            values["receiver"] = receivers[label]
        runs[label] = (values, f"{label}.log")
    runs[bench.ACTIVE][0].update({"drop.rail": (1 - DROP_FRAC) * vdd, "hold": HOLD_A})
    return runs


def rc_rise(times, start, final, tau, peak):
    """Return the rail and supply current of an RC rise from start towards final after the edge's midpoint."""
    volts, currents = [], []
    for time in times:
        if time <= EDGE_MID:
            volts.append(start)
            currents.append(KAPWR["snore"])
        else:
            decay = math.exp(-(time - EDGE_MID) / tau)
            volts.append(final - (final - start) * decay)
            currents.append(GATE_A if time <= bench.EDGE_S + bench.FALL_S else peak * decay)
    return volts, currents


def write_wave(path, mode, times, volts, currents):
    lines = [f"time v(p_{mode}) supply"]
    lines += [f" {time:.9e}  {rail:.9e}  {current:.9e}" for time, rail, current in zip(times, volts, currents)]
    path.write_text("\n".join(lines) + "\n")


def synthetic_bench(folder, vdd, taus=TAUS, offsets=None, cell="mmhead_2m"):
    """Return runs that pass every guard and wake-up files that rise as RCs from each settled rail."""
    runs = synthetic_runs(vdd, cell)
    peaks = SYNTHETIC[cell][3]
    times = [index * WAVE_STEP for index in range(round(bench.STOP_S / WAVE_STEP) + 1)]
    waves = {}
    for mode in peaks:
        start = runs[mode][0]["rail"] + (offsets or {}).get(mode, 0.0)
        volts, currents = rc_rise(times, start, runs[bench.ACTIVE][0]["rail"], taus[mode], peaks[mode])
        waves[mode] = Path(folder) / bench.wake_file(mode)
        write_wave(waves[mode], mode, times, volts, currents)
    return runs, waves


def rc_times(vdd, start, final, tau):
    """Return t63 and t95 of an RC rise from start towards final."""
    return -tau * math.log(1 - wake.TAU), tau * math.log((final - start) / (final - wake.HIGH * vdd))


def test_bench_settled_figures_match_hand_calculation(tmp_path):
    vdd = TT.vdd
    runs, waves = synthetic_bench(tmp_path, vdd)
    got = bench.results(bench.SWITCHES["mmhead_2m"], vdd, runs, waves)
    expected = {f"{mode}_frac": FRACS[mode] for mode in MODES}
    for below, mode in zip(MODES, MODES[1:]):
        expected[f"{mode}_gap"] = FRACS[mode] - FRACS[below]
        expected[f"{mode}_leak_ratio"] = KAPWR[mode] / KAPWR[below]
    expected["snore_overhead"] = KAPWR["snore"] / KAPWR["ref"]
    expected["drop_frac"] = DROP_FRAC
    expected["domain_leak_ua"] = HOLD_A * 1e6
    expected.update({f"receiver_{mode}_ua": RECEIVERS[mode] * 1e6 for mode in MODES})
    for name, value in expected.items():
        print(f"{name}: {got[name]:.6g} against {value:.6g}")
        assert got[name] == pytest.approx(value, rel=1e-9), name


@pytest.mark.parametrize("order", ["snore slowest", "snore fastest"])
def test_bench_wake_figures_match_rc_rises(tmp_path, order):
    # The wake ratios are each mode's t95 over that of snore; both orders of the time constants
    # keep every ratio far from 1, so that an inverted ratio shows.
    vdd = TT.vdd
    taus = dict(zip(WAKING, [4e-9, 2e-9, 1e-9] if order == "snore slowest" else [1e-9, 2e-9, 4e-9]))
    runs, waves = synthetic_bench(tmp_path, vdd, taus)
    got = bench.results(bench.SWITCHES["mmhead_2m"], vdd, runs, waves)

    # Derive each mode's times and peak by hand
    final = runs[bench.ACTIVE][0]["rail"]
    first_after = math.ceil((bench.EDGE_S + bench.FALL_S) / WAVE_STEP) * WAVE_STEP
    t95 = {}
    for mode, tau in taus.items():
        t63, t95[mode] = rc_times(vdd, runs[mode][0]["rail"], final, tau)
        peak = PEAKS[mode] * math.exp(-(first_after - EDGE_MID) / tau)
        print(f"{mode}: tau {tau * 1e9:g} ns, t63 {got[f'wake_{mode}_t63_ns']:.5f} ns against {t63 * 1e9:.5f}, "
              f"t95 {got[f'wake_{mode}_t95_ns']:.5f} ns against {t95[mode] * 1e9:.5f}, "
              f"peak {got[f'wake_{mode}_peak_ma']:.4f} mA against {peak * 1e3:.4f}")
        assert got[f"wake_{mode}_t63_ns"] == pytest.approx(t63 * 1e9, rel=1e-4)
        assert got[f"wake_{mode}_t95_ns"] == pytest.approx(t95[mode] * 1e9, rel=1e-4)
        assert got[f"wake_{mode}_peak_ma"] == pytest.approx(peak * 1e3, rel=1e-6)
    for mode in ("dream", "sleep"):
        ratio = t95[mode] / t95["snore"]
        print(f"wake_{mode}_ratio {got[f'wake_{mode}_ratio']:.5f} against {ratio:.5f}")
        assert abs(math.log(ratio)) > math.log(1.5)
        assert got[f"wake_{mode}_ratio"] == pytest.approx(ratio, rel=1e-4)


def limit_figures(cell):
    """Return the names of the figures that the locked limits read from a cell's bench."""
    limits = tomllib.loads(Path("signoff/ogee.limits.toml").read_text())
    return sorted({row["figure"].split(".", 1)[1] for row in limits["spec"] if row["figure"].startswith(f"{cell}.")})


def test_mmhead_4m_limits_name_the_figures_of_its_modes():
    names = limit_figures("mmhead_4m")
    print(names)
    modes = ("dream", "sleep", "slumber", "nap")
    expected = {"snore_frac", "drop_frac", "snore_overhead", "wake_dream_ratio", "wake_nap_ratio"}
    expected |= {f"{mode}_frac" for mode in modes} | {f"{mode}_gap" for mode in modes + ("active",)}
    expected |= {f"{mode}_leak_ratio" for mode in modes + ("active",)}
    assert set(names) == expected


def test_mmhead_4m_bench_figures_match_hand_calculation(tmp_path):
    vdd = TT.vdd
    switch = bench.SWITCHES["mmhead_4m"]
    runs, waves = synthetic_bench(tmp_path, vdd, TAUS_4M, cell="mmhead_4m")
    got = bench.results(switch, vdd, runs, waves)
    missing = [name for name in limit_figures("mmhead_4m") if name not in got]
    assert missing == [], f"the bench prints no {', '.join(missing)}"

    # Derive every settled figure by hand, neighbour by neighbour up the rails
    order = ["snore", "dream", "sleep", "slumber", "nap", "active"]
    assert switch.names == order
    expected = {f"{mode}_frac": FRACS_4M[mode] for mode in order}
    for below, mode in zip(order, order[1:]):
        expected[f"{mode}_gap"] = FRACS_4M[mode] - FRACS_4M[below]
        expected[f"{mode}_leak_ratio"] = KAPWR_4M[mode] / KAPWR_4M[below]
    expected["snore_overhead"] = KAPWR_4M["snore"] / KAPWR_4M["ref"]
    expected["drop_frac"] = DROP_FRAC
    expected.update({f"receiver_{mode}_ua": RECEIVERS_4M[mode] * 1e6 for mode in order})
    for name, value in expected.items():
        print(f"{name}: {got[name]:.6g} against {value:.6g}")
        assert got[name] == pytest.approx(value, rel=1e-9), name


@pytest.mark.parametrize("order", ["snore slowest", "snore fastest"])
def test_mmhead_4m_wake_ratios_match_rc_rises(tmp_path, order):
    vdd = TT.vdd
    waking = ["snore", "dream", "sleep", "slumber", "nap"]
    values = [4e-9, 3e-9, 2e-9, 1.5e-9, 1e-9]
    taus = dict(zip(waking, values if order == "snore slowest" else values[::-1]))
    runs, waves = synthetic_bench(tmp_path, vdd, taus, cell="mmhead_4m")
    got = bench.results(bench.SWITCHES["mmhead_4m"], vdd, runs, waves)
    final = runs[bench.ACTIVE][0]["rail"]
    t95 = {mode: rc_times(vdd, runs[mode][0]["rail"], final, tau)[1] for mode, tau in taus.items()}
    for mode in waking[1:]:
        ratio = t95[mode] / t95["snore"]
        print(f"wake_{mode}_ratio {got[f'wake_{mode}_ratio']:.5f} against {ratio:.5f}")
        assert got[f"wake_{mode}_ratio"] == pytest.approx(ratio, rel=1e-4)
    assert "wake_snore_ratio" not in got and "wake_active_ratio" not in got


@pytest.mark.parametrize("mode", ["slumber", "nap"])
def test_mmhead_4m_bench_fails_without_a_wake_up_waveform(tmp_path, mode):
    runs, waves = synthetic_bench(tmp_path, TT.vdd, TAUS_4M, cell="mmhead_4m")
    waves[mode].unlink()
    with pytest.raises(wake.WakeError, match="no such waveform"):
        bench.results(bench.SWITCHES["mmhead_4m"], TT.vdd, runs, waves)


def test_mmhead_4m_bench_fails_without_a_settled_run(tmp_path):
    runs, waves = synthetic_bench(tmp_path, TT.vdd, TAUS_4M, cell="mmhead_4m")
    del runs["slumber"]
    with pytest.raises(KeyError, match="slumber"):
        bench.results(bench.SWITCHES["mmhead_4m"], TT.vdd, runs, waves)


def test_mmhead_4m_decks_set_one_mode_pin_low_each(monkeypatch):
    switch = bench.SWITCHES["mmhead_4m"]
    monkeypatch.setattr(bench, "PORTS", {
        switch.full_name: ["KAPWR", "MODE0B", "MODE1B", "MODE2B", "MODE3B", "SLEEP", "VGND", "VPWR"],
        bench.HEADER_CELL: ["KAPWR", "SLEEP", "VGND", "VPWR"],
        bench.RECEIVER_CELL: ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]})
    low = {}
    for mode in switch.names:
        text = bench.mode_deck(switch, mode, 1.8, "* models", 10, (1, 1, 1))
        sources = re.findall(rf"^V(\w+)_{mode} \w+ 0 PWL\(0 ([\d.]+) ", text, re.MULTILINE)
        low[mode] = sorted(pin for pin, volts in sources if float(volts) == 0)
        assert len(sources) == 5, text
    print(low)
    assert low == {"snore": [], "dream": ["MODE0B"], "sleep": ["MODE1B"], "slumber": ["MODE2B"], "nap": ["MODE3B"],
                   "active": ["SLEEP"]}


@pytest.mark.parametrize("label", ["snore", "dream", "sleep", "active", "ref"])
def test_bench_refuses_a_kapwr_current_just_under_zero(tmp_path, label):
    runs, waves = synthetic_bench(tmp_path, TT.vdd)
    runs[label][0].update({"kapwr": -1e-15, "guard.kapwr": -1.005e-15})
    print(f"{label}: KAPWR current -1e-15 A, -1.005e-15 A at ten times the gmin")
    with pytest.raises(bench.BenchError, match=re.escape(f"{label}.log: KAPWR current in {label} is -1.0000e-15 A")):
        bench.results(bench.SWITCHES["mmhead_2m"], TT.vdd, runs, waves)


@pytest.mark.parametrize("label", ["snore", "dream", "sleep", "active", "ref"])
def test_bench_passes_a_kapwr_current_just_over_zero(tmp_path, label):
    runs, waves = synthetic_bench(tmp_path, TT.vdd)
    runs[label][0].update({"kapwr": 1e-15, "guard.kapwr": 1.005e-15})
    got = bench.results(bench.SWITCHES["mmhead_2m"], TT.vdd, runs, waves)
    assert bench.settled(runs[label][0], label, "case") == (FRACS[label] * TT.vdd, 1e-15)

    # Check every current ratio against the changed current
    currents = dict(KAPWR, **{label: 1e-15})
    expected = {f"{mode}_leak_ratio": currents[mode] / currents[below] for below, mode in zip(MODES, MODES[1:])}
    expected["snore_overhead"] = currents["snore"] / currents["ref"]
    for name, value in expected.items():
        print(f"{label} at 1e-15 A: {name} {got[name]:.6g} against {value:.6g}")
        assert got[name] == pytest.approx(value, rel=1e-9), name


@pytest.mark.parametrize("mode", WAKING)
@pytest.mark.parametrize("share", [1.01, -1.01])
def test_bench_refuses_a_wake_up_off_its_settled_rail(tmp_path, mode, share):
    vdd = TT.vdd
    offset = share * bench.START_MATCH * vdd
    runs, waves = synthetic_bench(tmp_path, vdd, offsets={mode: offset})
    rail = runs[mode][0]["rail"]
    print(f"{mode}: the wake-up starts {offset * 1e3:+.4f} mV off its rail, "
          f"limit {bench.START_MATCH * vdd * 1e3:.4f} mV")
    with pytest.raises(bench.BenchError, match=re.escape(f"{waves[mode]}: the wake-up from {mode} starts at "
                                                         f"{rail + offset:.4g} V, not on the settled rail of "
                                                         f"{rail:.4g} V")):
        bench.results(bench.SWITCHES["mmhead_2m"], vdd, runs, waves)


@pytest.mark.parametrize("mode", WAKING)
@pytest.mark.parametrize("share", [0.99, -0.99])
def test_bench_passes_a_wake_up_just_inside_its_start_match(tmp_path, mode, share):
    vdd = TT.vdd
    offset = share * bench.START_MATCH * vdd
    runs, waves = synthetic_bench(tmp_path, vdd, offsets={mode: offset})
    got = bench.results(bench.SWITCHES["mmhead_2m"], vdd, runs, waves)
    start = runs[mode][0]["rail"] + offset
    t63, t95 = rc_times(vdd, start, runs[bench.ACTIVE][0]["rail"], TAUS[mode])
    print(f"{mode}: the wake-up starts {offset * 1e3:+.4f} mV off its rail; "
          f"t95 {got[f'wake_{mode}_t95_ns']:.5f} ns against {t95 * 1e9:.5f}")
    assert got[f"wake_{mode}_t63_ns"] == pytest.approx(t63 * 1e9, rel=1e-4)
    assert got[f"wake_{mode}_t95_ns"] == pytest.approx(t95 * 1e9, rel=1e-4)


def test_wake_from_sleep_matches_r_times_c(tt_run):
    # From sleep the switches start in their linear region, so the rail rises nearly as an RC:
    # R is thirteen main switches in parallel, each with the resistance that drop_frac gives at
    # 0.3 mA, and C is the domain's charge over its swing.
    folder, printed = tt_run
    capacitance = wake.capacitance(wake.read(folder / "wake_sleep.txt"))
    resistance = printed["drop_frac"] * TT.vdd / bench.DROP_LOAD_A / (bench.HEADERS + 1)
    tau_ns = resistance * capacitance * 1e9
    print(f"C {capacitance * 1e12:.1f} pF, R {resistance:.2f} ohm, RC {tau_ns:.3f} ns, "
          f"t63 {printed['wake_sleep_t63_ns']:.3f} ns")
    assert 100e-12 < capacitance < 400e-12
    assert printed["wake_sleep_t63_ns"] == pytest.approx(tau_ns, rel=0.3)


# Equation (7) with the fitted main switch is held to the transient's time to 63 % from sleep at
# tt within this share; the mode study's guide states the same tolerance
EQUATION_7_TOLERANCE = 0.2


def test_drawn_mode_devices_land_near_the_tt_band_centres(tt_run):
    # the mode study keeps the drawn devices while they park the rail within 0.03 of VDD of the centres
    _, printed = tt_run
    rows = {row["name"]: row for row in tomllib.loads(Path("signoff/ogee.limits.toml").read_text())["spec"]}
    for mode in ("dream", "sleep"):
        row = rows[f"mmhead_2m_{mode}_tt"]
        centre = (row["min"] + row["max"]) / 2
        print(f"{mode}: {printed[mode + '_frac']:.4f} of VDD against the centre {centre}")
        assert abs(printed[mode + "_frac"] - centre) <= 0.03


def test_equation_7_matches_the_wake_up_from_sleep(tt_run):
    folder, printed = tt_run
    row = next(row for row in check.wake_rows("mmhead_2m", fit.load()["tt"], printed, folder, "bench at tt") if row.start == "sleep")
    print(f"drop {row.drop:.3f} V, C {row.capacitance * 1e12:.1f} pF, equation (7) {row.predicted_ns:.3f} ns, "
          f"t63 {row.t63_ns:.3f} ns")
    assert not row.saturated
    assert row.predicted_ns == pytest.approx(row.t63_ns, rel=EQUATION_7_TOLERANCE)


def test_wake_peak_matches_thirteen_saturated_switches(tt_run, tmp_path):
    # The in-rush from snore peaks just after SLEEP has fallen, while the rail is still low, so it
    # is about thirteen main switches' current with the rail held at its level at the peak.
    folder, printed = tt_run
    trace = wake.read(folder / "wake_snore.txt")
    after = [index for index, time in enumerate(trace.times) if time > bench.EDGE_S + bench.FALL_S]
    at_peak = max(after, key=lambda index: trace.currents[index])
    rail = trace.volts[at_peak]
    includes = bench.standalone_includes(TT, "build/extracted", "ogee__mmhead_2m")
    deck = "\n".join(["* one header_x4 on, its rail held", includes,
                      f"VK K 0 {TT.vdd}", "VS S 0 0", f"VP P 0 {rail}", "XH K S 0 P ogee__header_x4",
                      ".control", "set num_threads=1", "op", "let value = -i(vk)", 'echo "ogee on = $&value"',
                      'echo "ogee done = 1"', ".endc", ".end", ""])
    one = spice.run(deck, tmp_path, "saturated")["on"]
    print(f"rail {rail:.3f} V at the peak of {printed['wake_snore_peak_ma']:.2f} mA; "
          f"13 x {one * 1e3:.3f} mA = {13 * one * 1e3:.2f} mA")
    assert printed["wake_snore_peak_ma"] == pytest.approx(13 * one * 1e3, rel=0.1)


def test_receiver_current_matches_a_lone_inverter(tt_run, tmp_path):
    # The receiver is an always-on inv_1 whose input is the parked rail; a lone inv_1 with its input
    # held at the dream rail must draw the same current from its supply.
    folder, printed = tt_run
    rail = printed["dream_frac"] * TT.vdd
    includes = bench.standalone_includes(TT, "build/extracted", "ogee__mmhead_2m")
    deck = "\n".join(["* one inv_1 with its input at the dream rail", includes,
                      f"VS S 0 {TT.vdd}", f"VA A 0 {rail}", "XRX A 0 0 S S Y ogee__inv_1",
                      ".control", "set num_threads=1", "op", "let value = -i(vs)", 'echo "ogee rx = $&value"',
                      'echo "ogee done = 1"', ".endc", ".end", ""])
    lone = spice.run(deck, tmp_path, "receiver")["rx"]
    print(f"dream rail {rail:.4f} V: bench receiver {printed['receiver_dream_ua']:.4f} uA, lone {lone * 1e6:.4f} uA")
    assert printed["receiver_dream_ua"] == pytest.approx(lone * 1e6, rel=0.02)
    assert printed["receiver_snore_ua"] < 0.01 * printed["receiver_dream_ua"]


EMPTY_DECK = "* empty\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"ogee done = 1\"\n.endc\n.end\n"


def test_kit_start_up_lines_are_those_of_the_kit():
    spinit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/ngspice/spinit"
    kit = spinit.read_text().splitlines()
    for line in grid.SPICEINIT:
        assert line in kit, f"{line!r} is not in {spinit}"


def test_kit_start_up_lines_reach_every_parallel_run(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with ThreadPoolExecutor(max_workers=6) as pool:
        for future in [pool.submit(spice.run, EMPTY_DECK, tmp_path, f"empty{index}") for index in range(6)]:
            future.result()
    for index in range(6):
        assert grid.KIT_MODE_NOTE in (tmp_path / f"empty{index}.log").read_text()
    assert not (tmp_path / ".spiceinit").exists()
    assert (tmp_path / "spiceinit" / ".spiceinit").read_text().splitlines() == list(grid.SPICEINIT)


def test_signoff_start_up_folder_is_kept(tmp_path, monkeypatch):
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set ngbehavior=hsa\necho ogee-init-marker\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    spice.run(EMPTY_DECK, tmp_path / "run", "empty")
    assert "ogee-init-marker" in (tmp_path / "run" / "empty.log").read_text()
    assert not (tmp_path / "run" / "spiceinit").exists()


def test_run_without_the_kit_mode_fails(tmp_path, monkeypatch):
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set ng_nomodcheck\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    with pytest.raises(spice.SpiceError, match="without the kit's start-up lines"):
        spice.run(EMPTY_DECK, tmp_path / "run", "empty")
