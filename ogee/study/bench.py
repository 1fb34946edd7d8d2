"""Mode bench of a multi-mode header."""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ogee.char import corners as grid
from ogee.char.readers import ReadError, need
from ogee.study import domain, spice, vectors, wake

HEADERS = 12
HEADER_CELL = "ogee__header_x4"
RECEIVER_CELL = "ogee__inv_1"
DROP_LOAD_A = 0.3e-3

# Wake-up transient: SLEEP falls at EDGE_S over FALL_S, and times count from the edge's midpoint.
# The peak current is taken after the edge, because the switches' gate charge drawn during it
# depends on the SLEEP driver, not on the domain.
EDGE_S = 1e-9
FALL_S = 50e-12
STEP_S = 20e-12
STOP_S = 60e-9

# The transient's first point must sit on the settled rail, within this share of VDD
START_MATCH = 1e-3

# ngspice runs of one bench at once, so that the study check's two benches side by side fill 8 cores;
# mmhead_4m's 7 decks take two rounds.
WORKERS = 4

ACTIVE = "active"
REFERENCE = "ref"


class BenchError(RuntimeError):
    """The mode bench cannot give its figures."""


@dataclass(frozen=True)
class Switch:
    cell: str
    modes: tuple

    def __post_init__(self):
        names = [mode for mode, _ in self.modes]
        if len(names) < 3 or len(set(names)) != len(names) or names[-1] != ACTIVE or REFERENCE in names:
            raise BenchError(f"{self.cell}: the modes {names} must be distinct, at least three, without "
                             f"{REFERENCE!r}, and end in {ACTIVE!r}")
        pins = set(self.modes[0][1])
        for mode, levels in self.modes:
            if set(levels) != pins:
                raise BenchError(f"{self.cell}: {mode} sets the pins {sorted(levels)}, not {sorted(pins)}")
            if any(level not in (0, 1) or isinstance(level, bool) for level in levels.values()):
                raise BenchError(f"{self.cell}: {mode} gives a pin a level other than 0 or 1")

    @property
    def full_name(self):
        return "ogee__" + self.cell

    @property
    def pins(self):
        return tuple(self.modes[0][1])

    @property
    def names(self):
        return [mode for mode, _ in self.modes]

    def levels(self, mode):
        return dict(self.modes)[mode]


# Pin levels of each mode, from the lowest rail to active; 1 is VDD
SWITCHES = {
    "mmhead_2m": Switch("mmhead_2m", (
        ("snore", {"SLEEP": 1, "MODE0B": 1, "MODE1B": 1}),
        ("dream", {"SLEEP": 1, "MODE0B": 0, "MODE1B": 1}),
        ("sleep", {"SLEEP": 1, "MODE0B": 1, "MODE1B": 0}),
        ("active", {"SLEEP": 0, "MODE0B": 1, "MODE1B": 1}),
    )),
    "mmhead_4m": Switch("mmhead_4m", (
        ("snore", {"SLEEP": 1, "MODE0B": 1, "MODE1B": 1, "MODE2B": 1, "MODE3B": 1}),
        ("dream", {"SLEEP": 1, "MODE0B": 0, "MODE1B": 1, "MODE2B": 1, "MODE3B": 1}),
        ("sleep", {"SLEEP": 1, "MODE0B": 1, "MODE1B": 0, "MODE2B": 1, "MODE3B": 1}),
        ("slumber", {"SLEEP": 1, "MODE0B": 1, "MODE1B": 1, "MODE2B": 0, "MODE3B": 1}),
        ("nap", {"SLEEP": 1, "MODE0B": 1, "MODE1B": 1, "MODE2B": 1, "MODE3B": 0}),
        ("active", {"SLEEP": 0, "MODE0B": 1, "MODE1B": 1, "MODE2B": 1, "MODE3B": 1}),
    )),
}


def subckt_ports(text, cell, source="netlist"):
    """Return the port names of a subcircuit, in order, from a netlist's text."""
    try:
        return domain.subckt_body(text, cell, source)[0]
    except domain.DomainError as error:
        raise BenchError(str(error)) from None


def instance(name, cell, ports, nets):
    """Return an instance line; every port needs a net, and every net a port."""
    missing = [port for port in ports if port not in nets]
    if missing:
        raise BenchError(f"{cell}: no net for port {missing[0]}")
    extra = [pin for pin in nets if pin not in ports]
    if extra:
        raise BenchError(f"{cell}: the netlist has no port {extra[0]}")
    return f"X{name} {' '.join(nets[port] for port in ports)} {cell}"


def domain_lines(tag, rail, units, vector):
    """Return the rated domain on a rail: one unit block, its supply current mirrored units - 1 times."""
    return [
        f"VSENSE_{tag} {rail} U_{tag} 0",
        domain.unit_line(f"D_{tag}", f"U_{tag}", "0", vector),
        f"FMIRROR_{tag} {rail} 0 VSENSE_{tag} {units - 1}",
    ]


def edge(volts_from, volts_to):
    return f"PWL(0 {volts_from} {EDGE_S} {volts_from} {EDGE_S + FALL_S} {volts_to})"


def header_lines(tag, count, sleep):
    nets = {"KAPWR": f"K_{tag}", "SLEEP": sleep, "VGND": "0", "VPWR": f"P_{tag}"}
    return [instance(f"H{number}_{tag}", HEADER_CELL, PORTS[HEADER_CELL], nets) for number in range(count)]


def switch_lines(switch, mode, vdd):
    """Return the cell and twelve header_x4 in one mode; every switch turns on together at EDGE_S."""
    cell = switch.full_name
    levels = switch.levels(mode)
    active = switch.levels(ACTIVE)
    lines = [f"VK_{mode} K_{mode} 0 {vdd}"]
    nets = {"KAPWR": f"K_{mode}", "VGND": "0", "VPWR": f"P_{mode}"}
    for pin in switch.pins:
        nets[pin] = f"{pin}_{mode}"
        lines.append(f"V{pin}_{mode} {pin}_{mode} 0 {edge(levels[pin] * vdd, active[pin] * vdd)}")
    lines.append(instance(f"DUT_{mode}", cell, PORTS[cell], nets))
    return lines + header_lines(mode, HEADERS, f"SLEEP_{mode}")


def receiver_lines(mode, vdd):
    """Return an always-on inv_1 whose input is a high output of the domain, that is the rail itself."""
    nets = {"A": f"P_{mode}", "VGND": "0", "VNB": "0", "VPB": f"KR_{mode}", "VPWR": f"KR_{mode}", "Y": f"RX_{mode}"}
    return [f"VRX_{mode} KR_{mode} 0 {vdd}", instance(f"RX_{mode}", RECEIVER_CELL, PORTS[RECEIVER_CELL], nets)]


def drop_lines(switch, vdd):
    """Return the cell alone, on, at the rated current."""
    active = switch.levels(ACTIVE)
    lines = [f"VK_drop K_drop 0 {vdd}"]
    nets = {"KAPWR": "K_drop", "VGND": "0", "VPWR": "P_drop"}
    for pin in switch.pins:
        nets[pin] = f"{pin}_drop"
        lines.append(f"V{pin}_drop {pin}_drop 0 {active[pin] * vdd}")
    return lines + [instance("DUT_drop", switch.full_name, PORTS[switch.full_name], nets),
                    f"ILOAD_drop P_drop 0 {DROP_LOAD_A}"]


def settle_lines(tag):
    """Return the control lines that solve the settled rail at the leakage gmin and again at ten times it."""
    lines = []
    for prefix, gmin in (("", grid.LEAK_GMIN), ("guard.", grid.LEAK_GMIN * grid.GMIN_GUARD_FACTOR)):
        lines += [f"option gmin={gmin}", "op",
                  f"let rail = v(p_{tag})", f'echo "ogee {prefix}rail = $&rail"',
                  f"let current = -i(vk_{tag})", f'echo "ogee {prefix}kapwr = $&current"']
        if tag != REFERENCE and not prefix:
            lines += [f"let current = -i(vrx_{tag})", f'echo "ogee receiver = $&current"']
        if tag == ACTIVE and not prefix:
            lines += ["let rail = v(p_drop)", 'echo "ogee drop.rail = $&rail"',
                      "let current = -i(vhold)", 'echo "ogee hold = $&current"']
        lines.append("destroy all")
    return lines


def mode_deck(switch, mode, vdd, includes, units, vector):
    """Return the deck of one mode: its settled rail, and the wake-up from it unless it is active."""
    lines = [f"* {mode} of {switch.full_name}", includes, f'.include "{domain.UNIT_DECK.resolve()}"', ""]
    lines += switch_lines(switch, mode, vdd) + domain_lines(mode, f"P_{mode}", units, vector)
    lines += receiver_lines(mode, vdd)
    if mode == ACTIVE:
        lines += ["", "* main switch alone at the rated current"] + drop_lines(switch, vdd)
        lines += ["", "* domain held at VDD", f"VHOLD P_hold 0 {vdd}"] + domain_lines("hold", "P_hold", units, vector)
    lines += ["", ".control", "set num_threads=1"] + settle_lines(mode)
    if mode != ACTIVE:
        # Gear, because under trapezoidal integration the mirrored charging current rang and the
        # ss dream run stopped at its first steps with 'timestep too small'. The leakage gmin, because
        # at 1e-15 mmhead_4m's nap run at tt stopped at its first step on the mirror's sense source,
        # while at 1e-17 three other wake-ups gave the same times and peak to five digits.
        lines += [f"option gmin={grid.LEAK_GMIN} method=gear", f"tran {STEP_S} {STOP_S}",
                  f"let supply = -i(vk_{mode})",
                  "set wr_singlescale", "set wr_vecnames",
                  f"wrdata {wake_file(mode)} v(p_{mode}) supply"]
    lines += ['echo "ogee done = 1"', ".endc", ".end", ""]
    return "\n".join(lines)


def reference_deck(vdd, includes, units, vector):
    """Return the deck of snore with a thirteenth header_x4 in place of the cell."""
    lines = [f"* snore with {HEADERS + 1} {HEADER_CELL}", includes, f'.include "{domain.UNIT_DECK.resolve()}"', "",
             f"VK_{REFERENCE} K_{REFERENCE} 0 {vdd}", f"VSLEEP_{REFERENCE} SLEEP_{REFERENCE} 0 {vdd}"]
    lines += header_lines(REFERENCE, HEADERS + 1, f"SLEEP_{REFERENCE}")
    lines += domain_lines(REFERENCE, f"P_{REFERENCE}", units, vector)
    lines += ["", ".control", "set num_threads=1"] + settle_lines(REFERENCE)
    lines += ['echo "ogee done = 1"', ".endc", ".end", ""]
    return "\n".join(lines)


def wake_file(mode):
    return f"wake_{mode}.txt"


# Port orders, read from the netlists before any deck is written
PORTS = {}


def settled(values, label, source):
    """Return the rail and KAPWR current of a settled run, its current held by the gmin guard."""
    rail = need(values, "rail", source)
    current = need(values, "kapwr", source)
    domain.guarded(current, need(values, "guard.kapwr", source), f"{source}: KAPWR current in {label}")
    if current <= 0:
        raise BenchError(f"{source}: KAPWR current in {label} is {current:.4e} A")
    return rail, current


def results(switch, vdd, runs, waves):
    """Return the bench's figures, in print order, from each run's values and each start's waveform."""
    modes = switch.names
    rails, currents = {}, {}
    for label, (values, source) in runs.items():
        rails[label], currents[label] = settled(values, label, source)
    fracs = {mode: rails[mode] / vdd for mode in modes}

    got = {f"{mode}_frac": fracs[mode] for mode in modes}
    for below, mode in zip(modes, modes[1:]):
        got[f"{mode}_gap"] = fracs[mode] - fracs[below]
    for below, mode in zip(modes, modes[1:]):
        got[f"{mode}_leak_ratio"] = currents[mode] / currents[below]
    got["snore_overhead"] = currents[modes[0]] / currents[REFERENCE]

    active_values, active_source = runs[ACTIVE]
    got["drop_frac"] = (vdd - need(active_values, "drop.rail", active_source)) / vdd

    times = {}
    for mode in modes[:-1]:
        path = waves[mode]
        trace = wake.read(path)
        start = trace.volts[0]
        if abs(start - rails[mode]) > START_MATCH * vdd:
            raise BenchError(f"{path}: the wake-up from {mode} starts at {start:.4g} V, "
                             f"not on the settled rail of {rails[mode]:.4g} V")
        edge_mid = EDGE_S + FALL_S / 2
        times[mode] = (wake.crossing(trace, start + wake.TAU * (rails[ACTIVE] - start), edge_mid, path) - edge_mid,
                       wake.crossing(trace, wake.HIGH * vdd, edge_mid, path) - edge_mid,
                       wake.peak(trace, EDGE_S + FALL_S, path))
    for mode in modes[1:-1]:
        got[f"wake_{mode}_ratio"] = times[mode][1] / times[modes[0]][1]
    for mode, (tau, high, peak) in times.items():
        got[f"wake_{mode}_t63_ns"] = tau * 1e9
        got[f"wake_{mode}_t95_ns"] = high * 1e9
        got[f"wake_{mode}_peak_ma"] = peak * 1e3
    got["domain_leak_ua"] = need(active_values, "hold", active_source) * 1e6
    for mode in modes:
        values, source = runs[mode]
        got[f"receiver_{mode}_ua"] = need(values, "receiver", source) * 1e6
    return got


def netlist_text(includes):
    """Return the text of every netlist that the include lines name."""
    paths = [Path(path) for path in re.findall(r'^\.include\s+"([^"]+)"', includes, re.MULTILINE)]
    missing = [path for path in paths if not path.is_file()]
    if missing:
        raise BenchError(f"{missing[0]}: no such netlist")
    return "\n".join(path.read_text() for path in paths)


def measure(switch, corner, includes, units, folder, worst, workers=None):
    """Run one corner's settled rails and wake-ups with the domain at its worst vector; return the figures."""
    folder = Path(folder)
    text = netlist_text(includes)
    for cell in (switch.full_name, HEADER_CELL, RECEIVER_CELL):
        PORTS[cell] = subckt_ports(text, cell, "the bench's netlists")

    decks = {mode: mode_deck(switch, mode, corner.vdd, includes, units, worst) for mode in switch.names}
    decks[REFERENCE] = reference_deck(corner.vdd, includes, units, worst)
    runs = {}
    with ThreadPoolExecutor(max_workers=min(len(decks), workers or WORKERS)) as pool:
        futures = {label: pool.submit(spice.run, deck, folder, label) for label, deck in decks.items()}
        for label, future in futures.items():
            runs[label] = (future.result(), str(folder / f"{label}.log"))
            print(f"mode bench: {label} run done", file=sys.stderr, flush=True)
    waves = {mode: folder / wake_file(mode) for mode in switch.names if mode != ACTIVE}
    return results(switch, corner.vdd, runs, waves)


def standalone_includes(corner, extracted, cell):
    """Return the model and netlist lines of a run outside signoff, from the extracted netlists."""
    lines = [spice.header(corner), f".options gmin={grid.GMIN} abstol={grid.ABSTOL}"]
    for name in ("ogee__inv_1", HEADER_CELL, cell):
        path = Path(extracted) / f"{name}.spice"
        if not path.is_file():
            raise BenchError(f"{path}: no extracted netlist; run signoff extract first")
        lines.append(f'.include "{path.resolve()}"')
    return "\n".join(lines)


def check_units(units, table, corner):
    """Fail at the rated corner unless the domain's leakage at its worst vector is within its rating."""
    worst, _ = vectors.extremes(table, domain.INPUTS)
    predicted = units * table[worst]
    if corner.name == domain.RATED_CORNER:
        domain.check_rating(predicted)
    return predicted


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogee.study bench",
                                     description="Run the mode bench of a multi-mode header at one corner.")
    parser.add_argument("cell", choices=sorted(SWITCHES))
    parser.add_argument("--corner", help="corner of the locked limits (default: $SIGNOFF_CORNER)")
    parser.add_argument("--extracted", default="build/extracted", help="netlists, when signoff gives none")
    parser.add_argument("--units-file", default=str(domain.UNITS_FILE))
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--domain-only", action="store_true", help="stop after the leak table and the domain check")
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"ngspice runs at once (default {WORKERS})")
    args = parser.parse_args(argv)

    switch = SWITCHES[args.cell]
    try:
        corner = grid.corner(args.corner or os.environ.get("SIGNOFF_CORNER") or "")
        folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or "")
        if not str(folder) or str(folder) == ".":
            raise BenchError("no run folder: give --out or run under signoff")
        if args.workers < 1:
            raise BenchError(f"--workers {args.workers}: at least one ngspice run must go at a time")
        includes = spice.signoff_header() or standalone_includes(corner, args.extracted, switch.full_name)
        units = domain.read_units(args.units_file)

        print(f"mode bench: {switch.full_name} at {corner.name}, a domain of {units} units", file=sys.stderr, flush=True)
        table = domain.measure_table(includes, corner.vdd, folder)
        worst, least = vectors.extremes(table, domain.INPUTS)
        print(f"mode bench: worst-leak vector {vectors.bits(worst)}, least {vectors.bits(least)} "
              f"(inputs {' '.join(domain.INPUTS)})", file=sys.stderr, flush=True)
        predicted = check_units(units, table, corner)
        print(f"mode bench: the domain leaks {predicted * 1e6:.4f} uA at VDD by its leak table", file=sys.stderr,
              flush=True)
        got = {"unit_leak_worst_na": table[worst] * 1e9, "unit_leak_least_na": table[least] * 1e9,
               "units": units}
        if not args.domain_only:
            got.update(measure(switch, corner, includes, units, folder, worst, args.workers))
            if corner.name == domain.RATED_CORNER:
                domain.check_rating(got["domain_leak_ua"] * 1e-6)
    except (BenchError, domain.DomainError, grid.CornerError, spice.SpiceError, vectors.LeakTableError,
            wake.WakeError, ReadError, OSError) as error:
        print(f"mode bench: {error}", file=sys.stderr)
        return 1

    for name, value in got.items():
        print(f"{name} = {value:.6g}")
    return 0
