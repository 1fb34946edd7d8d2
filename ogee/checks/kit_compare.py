"""Comparison of aobuf_4 with the kit's always-on buffer."""

import argparse
import bisect
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from ogee.checks import verdict
from ogee.views import libread
from ogee.views.libread import LibertyError

NAME = "kit-compare"
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
OURS = "ogee__aobuf_4"
KIT = "sky130_fd_sc_hd__lpflow_clkbufkapwr_4"
INPUT = "A"
OUTPUT = "X"

# The third slew of the kit's grid, which ours copies, so every table of both cells holds it as a
# point (the kit's power tables print it as 0.05313293 ns, which the interpolation absorbs).
SLEW_NS = 0.0531329
LOADS_FF = (5.0, 50.0)
DELAY_LIMIT = 1.0
ENERGY_LIMIT = 1.1

DELAYS = ("cell_rise", "cell_fall")
ENERGIES = ("rise_power", "fall_power")
DELAY_VARIABLES = ["input_net_transition", "total_output_net_capacitance"]
ENERGY_VARIABLES = ["input_transition_time", "total_output_net_capacitance"]

THRESHOLDS = tuple(f"{kind}_{edge}" for kind in ("input_threshold_pct", "output_threshold_pct",
                                                 "slew_lower_threshold_pct", "slew_upper_threshold_pct")
                   for edge in ("rise", "fall")) + ("slew_derate_from_library",)

TIME_NS = {"1ps": 1e-3, "10ps": 1e-2, "100ps": 0.1, "1ns": 1.0, "10ns": 10.0, "100ns": 100.0}
LOAD_PF = {"ff": 1e-3, "pf": 1.0}
VOLTS = {"1mV": 1e-3, "10mV": 1e-2, "100mV": 0.1, "1V": 1.0}

# Share of the load's C*V^2 that each switching_power_split_model takes out of the rise and fall
# tables. Both cells are compared as ours are written, with all of it out of the rising edge.
SPLIT_MODEL = "switching_power_split_model"
SPLITS = {"true": (0.5, 0.5), "false": (1.0, 0.0)}
COMMON_SPLIT = SPLITS["false"]


class CompareError(ValueError):
    """The two libraries cannot be compared."""


@dataclass
class Side:
    """One library's cell, with the scales that take its figures to ns, pF and pJ."""
    label: str
    library: libread.Group
    cell: libread.Group
    ns: float
    pf: float
    volts: float
    vdd: float
    split_name: str

    @property
    def split(self):
        return SPLITS[self.split_name]


@dataclass
class Row:
    figure: str
    load_ff: float
    ours: float
    kit: float
    limit: float

    @property
    def ratio(self):
        return self.ours / self.kit

    @property
    def over(self):
        return self.ratio > self.limit


def scale(library, name, units):
    value = library.require(name).replace(" ", "")
    if value not in units:
        raise CompareError(f"{library.where()}: {name} {value!r} is none of {', '.join(units)}")
    return units[value]


def load_scale(library):
    """Return pF per unit of the library's capacitive_load_unit."""
    found = library.complex("capacitive_load_unit")
    if len(found) != 1 or len(found[0].args) != 2:
        raise CompareError(f"{library.where()}: {library.label} needs one capacitive_load_unit (number, unit)")
    number, unit = found[0].args
    if unit.lower() not in LOAD_PF:
        raise CompareError(f"{library.where(found[0].line)}: capacitive_load_unit {unit!r} is none of "
                           f"{', '.join(LOAD_PF)}")
    try:
        return float(number) * LOAD_PF[unit.lower()]
    except ValueError:
        raise CompareError(f"{library.where(found[0].line)}: capacitive_load_unit {number!r} is no number") from None


def number_of(group, name):
    value = group.require(name)
    try:
        return float(value)
    except ValueError:
        raise CompareError(f"{group.where()}: {name} of {group.label} is {value!r}, not a number") from None


def supply_volts(library, pin, volts):
    """Return the level (V) of the supply that an output pin is related to, from the voltage map."""
    supply = pin.require("related_power_pin")
    for entry in library.complex("voltage_map"):
        if len(entry.args) == 2 and entry.args[0] == supply:
            try:
                return float(entry.args[1]) * volts
            except ValueError:
                break
    raise CompareError(f"{library.where()}: {library.label} maps no voltage for {supply}, the supply of "
                       f"{pin.label}")


def side(library, cell_name, label):
    cell = libread.find_cell(library, cell_name)
    volts = scale(library, "voltage_unit", VOLTS)
    split = library.attribute(SPLIT_MODEL)
    if split not in SPLITS:
        raise CompareError(f"{library.where()}: {library.label} gives {SPLIT_MODEL} as {split!r}, so the "
                           f"load's share of its internal energy is unknown")
    pin = libread.find_pin(cell, OUTPUT)
    return Side(label, library, cell, scale(library, "time_unit", TIME_NS), load_scale(library), volts,
                supply_volts(library, pin, volts), split)


def require_same_conditions(ours, kit):
    """Refuse libraries whose thresholds, voltage or temperature differ, which no scale converts."""
    for name in THRESHOLDS:
        mine, theirs = number_of(ours.library, name), number_of(kit.library, name)
        if not math.isclose(mine, theirs, rel_tol=1e-9):
            raise CompareError(f"{name} is {mine:g} in {ours.library.source} but {theirs:g} in "
                               f"{kit.library.source}, so the delays are measured differently")
    if not math.isclose(ours.vdd, kit.vdd, rel_tol=1e-6):
        raise CompareError(f"{OUTPUT} is supplied at {ours.vdd:g} V in {ours.library.source} but at "
                           f"{kit.vdd:g} V in {kit.library.source}")
    mine, theirs = number_of(ours.library, "nom_temperature"), number_of(kit.library, "nom_temperature")
    if not math.isclose(mine, theirs, abs_tol=1e-9):
        raise CompareError(f"nom_temperature is {mine:g} in {ours.library.source} but {theirs:g} in "
                           f"{kit.library.source}")


def weights(points, value, table, axis):
    """Return the lower point of the interval that holds value, and the share of the upper point."""
    if len(points) < 2 or any(b <= a for a, b in zip(points, points[1:])):
        raise CompareError(f"{table.where}: {axis} of {table.name} must rise through two points or more, "
                           f"not {points}")
    if not points[0] <= value <= points[-1]:
        raise CompareError(f"{table.where}: {axis} {value:g} lies outside the index of {table.name} "
                           f"({points[0]:g} to {points[-1]:g})")
    low = min(bisect.bisect_right(points, value) - 1, len(points) - 2)
    return low, (value - points[low]) / (points[low + 1] - points[low])


def interpolate(table, slew, load):
    """Return a 2-D table's value at a slew and a load, bilinear between its own index points."""
    i, t = weights(table.index_1, slew, table, "slew")
    j, u = weights(table.index_2, load, table, "load")
    v = table.values
    return ((1 - t) * (1 - u) * v[i][j] + (1 - t) * u * v[i][j + 1]
            + t * (1 - u) * v[i + 1][j] + t * u * v[i + 1][j + 1])


def read_checked(group, name, variables):
    table = libread.read_table(group, name)
    if table.variables != variables:
        raise CompareError(f"{table.where}: {name} is indexed by {table.variables or 'no template variables'}, "
                           f"not {variables}")
    return table


def figures(found):
    """Return {(figure, load in fF): value} of one cell, delays in ns and energies in pJ as ours split them."""
    pin = libread.find_pin(found.cell, OUTPUT)
    timing = libread.find_timing(pin, INPUT)
    powers = [group for group in pin.groups("internal_power")
              if INPUT in (group.attribute("related_pin") or "").split()]
    if len(powers) != 1:
        raise CompareError(f"{pin.where()}: {pin.label} of {found.cell.label} has {len(powers)} internal_power "
                           f"groups related to {INPUT}, not one")
    slew = SLEW_NS / found.ns
    values = {}
    for load_ff in LOADS_FF:
        load = load_ff * 1e-3 / found.pf
        for name in DELAYS:
            values[(name, load_ff)] = interpolate(read_checked(timing, name, DELAY_VARIABLES), slew, load) * found.ns

        # move each energy to pJ, then to our split of the load's C*V^2
        switching = load_ff * 1e-3 * found.vdd ** 2
        for edge, name in enumerate(ENERGIES):
            energy = interpolate(read_checked(powers[0], name, ENERGY_VARIABLES), slew, load)
            energy *= found.pf * found.volts ** 2
            values[(name, load_ff)] = energy + (found.split[edge] - COMMON_SPLIT[edge]) * switching
    return values


def compare(ours_library, kit_library):
    """Return a row for every figure of ours against the kit's; refusals raise CompareError."""
    ours = side(ours_library, OURS, "ours")
    kit = side(kit_library, KIT, "kit")
    require_same_conditions(ours, kit)
    mine, theirs = figures(ours), figures(kit)
    rows = []
    for load_ff in LOADS_FF:
        for name in DELAYS + ENERGIES:
            limit = DELAY_LIMIT if name in DELAYS else ENERGY_LIMIT
            # refuse a figure at or under zero on either side, which would give no ratio or pass as a small one
            for cell, values in ((KIT, theirs), (OURS, mine)):
                if values[(name, load_ff)] <= 0:
                    raise CompareError(f"{cell} has {name} {values[(name, load_ff)]:g} at {load_ff:g} fF, "
                                       f"so no ratio can be taken")
            rows.append(Row(name, load_ff, mine[(name, load_ff)], theirs[(name, load_ff)], limit))
    return ours, kit, rows


def report(ours, kit, rows):
    """Return the printed lines of a comparison and its failures."""
    lines = [f"{found.label}: {found.cell.args[0]} in {found.library.source}, time unit {found.ns:g} ns, "
             f"load unit {found.pf:g} pF, energy unit {found.pf * found.volts ** 2:g} pJ, "
             f"{SPLIT_MODEL} {found.split_name}" for found in (ours, kit)]
    lines += [
        f"arc {INPUT} to {OUTPUT} at {SLEW_NS:g} ns input slew, thresholds equal in both, "
        f"{ours.vdd:g} V on {OUTPUT}'s supply",
        "energies are internal energy per output edge, with the load's C*V^2 taken out of the rising edge",
        f"{'figure':<11} {'load':>6} {'ours':>10} {'kit':>10} {'ratio':>7} {'limit':>6}",
    ]
    failures = []
    for row in rows:
        unit, factor = ("ps", 1e3) if row.figure in DELAYS else ("fJ", 1e3)
        lines.append(f"{row.figure:<11} {row.load_ff:>3g} fF {row.ours * factor:>7.2f} {unit} "
                     f"{row.kit * factor:>7.2f} {unit} {row.ratio:>7.3f} {row.limit:>6.2f}"
                     + ("  over" if row.over else ""))
        if row.over:
            failures.append(f"{row.figure} at {row.load_ff:g} fF is {row.ratio:.4f} times the kit's, "
                            f"over {row.limit:g}")
    return lines, failures


def kit_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set and no --kit was given, so the kit's Liberty cannot be found")
    return Path(root) / KIT_LIBERTY


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogee.checks.kit_compare",
                                     description=f"Compare {OURS} with {KIT} in the tt Liberty files.")
    parser.add_argument("liberty", help="our tt Liberty file")
    parser.add_argument("--kit", help="the kit's tt Liberty file (default: from PDK_ROOT)")
    options = parser.parse_args(argv)

    try:
        kit = Path(options.kit) if options.kit else kit_path()
        print(f"{NAME}: reading {options.liberty} and {kit}", flush=True)
        ours_library = libread.read_liberty(options.liberty)
        kit_library = libread.read_liberty(kit)
        lines, failures = report(*compare(ours_library, kit_library))
    except (CompareError, LibertyError) as error:
        return verdict(NAME, [], [f"cannot compare: {error}"])
    return verdict(NAME, lines, failures)


if __name__ == "__main__":
    sys.exit(main())
