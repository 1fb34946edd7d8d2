"""Rated domain of the mode benches."""

import argparse
import re
import sys
from pathlib import Path

from ogee.char import corners as grid
from ogee.study import spice, vectors

INPUTS = ("IN0", "IN1", "IN2")
UNIT_DECK = Path("benches/unit_block.sp")
UNITS_FILE = Path("benches/rated_domain.sp")

RATED_LEAK_A = 10e-6
RATED_TOLERANCE = 0.05
RATED_CORNER = "tt"

UNITS_LINE = re.compile(r"^\.param\s+domain_units\s*=\s*(\S+)\s*$", re.MULTILINE)


class DomainError(ValueError):
    """The rated domain is missing, garbled or off its rating."""


def unit_line(name, rail, ground, vector):
    """Return an instance of the unit block, its inputs at 1 tied to its rail and at 0 to ground."""
    pins = [rail if bit else ground for bit in vector]
    return f"X{name} {rail} {ground} {' '.join(pins)} ogee_unit"


def leak_deck(includes, vdd, title="leak table of the unit block"):
    """Return a deck that gives the unit block's leakage at every input vector with its rail at VDD."""
    lines = [f"* {title}", includes, f'.include "{UNIT_DECK.resolve()}"', ""]
    for vector in vectors.all_vectors(INPUTS):
        bits = vectors.bits(vector)
        lines.append(f"VR{bits} R{bits} 0 {vdd}")
        lines.append(unit_line(f"U{bits}", f"R{bits}", "0", vector))
    lines += ["", ".control", "set num_threads=1"]
    for run, gmin in enumerate((grid.LEAK_GMIN, grid.LEAK_GMIN * grid.GMIN_GUARD_FACTOR)):
        prefix = "" if run == 0 else "guard."
        lines += [f"option gmin={gmin}", "op"]
        for vector in vectors.all_vectors(INPUTS):
            bits = vectors.bits(vector)
            lines += [f"let current = -i(vr{bits})", f'echo "ogee {prefix}leak.{bits} = $&current"']
        lines.append("destroy all")
    lines += ['echo "ogee done = 1"', ".endc", ".end", ""]
    return "\n".join(lines)


def guarded(base, guard, label, limit=grid.GMIN_GUARD_LIMIT):
    """Return base, or fail if the run at ten times the gmin moved it by more than the limit."""
    if base == 0 or abs(guard - base) / abs(base) > limit:
        raise DomainError(f"{label}: {base:.4e} A at gmin {grid.LEAK_GMIN:g} but {guard:.4e} A at ten times it, "
                          f"a move of more than {limit:.0%}")
    return base


def leak_table(values, source="leak table"):
    """Return the leak table of a run of leak_deck, each vector held by its gmin guard."""
    table = vectors.table_from_figures(values, INPUTS, source)
    guards = {name[len("guard."):]: value for name, value in values.items() if name.startswith("guard.")}
    guard_table = vectors.table_from_figures(guards, INPUTS, f"{source} (guard run)")
    for vector, current in table.items():
        guarded(current, guard_table[vector], f"{source}: {vectors.label(INPUTS, vector)}")
    return table


def measure_table(includes, vdd, folder, name="leak"):
    return leak_table(spice.run(leak_deck(includes, vdd), folder, name), f"{Path(folder) / name}.log")


def units_for(table):
    """Return the number of units that makes the domain leak its rating at the worst vector."""
    worst, _ = vectors.extremes(table, INPUTS)
    return max(1, round(RATED_LEAK_A / table[worst]))


def units_text(units, table):
    worst, least = vectors.extremes(table, INPUTS)
    return "\n".join([
        "* Rated domain of the mode benches; written by python -m ogee.study domain, do not edit",
        f"* unit block at {RATED_CORNER} with its rail at VDD: worst-leak vector {vectors.label(INPUTS, worst)} "
        f"{table[worst]:.3e} A, least {vectors.label(INPUTS, least)} {table[least]:.3e} A",
        f".param domain_units = {units}",
        "",
    ])


def read_units(path=UNITS_FILE):
    """Return the number of units in the domain from its generated file."""
    path = Path(path)
    if not path.is_file():
        raise DomainError(f"{path}: no such file; run python -m ogee.study domain")
    found = UNITS_LINE.findall(path.read_text())
    if len(found) != 1:
        raise DomainError(f"{path}: expected one '.param domain_units = N' line, found {len(found)}")
    try:
        units = int(found[0])
    except ValueError:
        raise DomainError(f"{path}: domain_units is {found[0]!r}, not a whole number") from None
    if units < 1:
        raise DomainError(f"{path}: domain_units is {units}")
    return units


def check_rating(measured, rated=RATED_LEAK_A, tolerance=RATED_TOLERANCE):
    """Fail unless the domain's leakage at VDD lies within the tolerance of its rating."""
    if abs(measured - rated) > tolerance * rated:
        raise DomainError(f"the domain leaks {measured:.4e} A at VDD, more than {tolerance:.0%} "
                          f"from its rating of {rated:.4e} A")
    return measured


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogee.study domain",
                                     description="Size the rated domain from the unit block's leak table at tt.")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)

    folder = Path(args.out) / "study"
    try:
        corner = grid.corner(RATED_CORNER)
        netlist = Path(args.extracted) / "ogee__inv_1.spice"
        if not netlist.is_file():
            raise DomainError(f"{netlist}: no extracted netlist; run signoff extract first")
        includes = "\n".join([spice.header(corner), f".options gmin={grid.GMIN} abstol={grid.ABSTOL}",
                              f'.include "{netlist.resolve()}"'])
        print(f"domain: leak table of the unit block at {corner.name}", flush=True)
        table = measure_table(includes, corner.vdd, folder / "domain")
        units = units_for(table)
    except (DomainError, grid.CornerError, spice.SpiceError, vectors.LeakTableError) as error:
        print(f"domain: {error}", file=sys.stderr)
        return 1

    for vector, current in sorted(table.items()):
        print(f"domain: {vectors.label(INPUTS, vector)}  {current:.4e} A", flush=True)
    path = folder / UNITS_FILE.name
    path.write_text(units_text(units, table))
    print(f"domain: {units} units leak {units * max(table.values()) * 1e6:.4f} uA; wrote {path}", flush=True)
    return 0


def subckt_body(text, cell, source="netlist"):
    """Return the ports and element lines of one subcircuit in a netlist's text."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            body = []
            for inner in lines[start + 1:]:
                if inner.split()[:1] and inner.split()[0].lower() == ".ends":
                    return [word for word in words[2:] if "=" not in word], body
                if inner.strip() and not inner.startswith("*"):
                    body.append(inner.split())
            raise DomainError(f"{source}: subcircuit {cell} has no .ends")
    raise DomainError(f"{source}: no subcircuit {cell}")


def flat_unit(cell_text, units, name="ogee_unit_flat"):
    """Return the unit block flattened to the kit's devices, each device with m and mult of units, each capacitor times units.

    This is the load of the Monte Carlo runs and the check of the mirror: mult scales the mismatch
    of each device, and m its current."""
    unit_ports, instances = subckt_body(UNIT_DECK.read_text(), "ogee_unit", str(UNIT_DECK))
    lines = [f".subckt {name} {' '.join(unit_ports)}"]
    for words in instances:
        cell = words[-1]
        ports, elements = subckt_body(cell_text, cell, f"netlist of {cell}")
        nets = dict(zip(ports, words[1:-1]))
        if len(nets) != len(ports):
            raise DomainError(f"{UNIT_DECK}: {words[0]} has {len(words) - 2} nets for {len(ports)} ports of {cell}")
        for element in elements:
            kind = element[0][0].upper()
            inner = lambda net: nets.get(net, f"{words[0]}.{net}")
            if kind == "X":
                pins = [word for word in element[1:] if "=" not in word]
                params = [word for word in element[1:] if "=" in word]
                model = pins.pop()
                lines.append(" ".join([f"X{words[0]}.{element[0]}", *map(inner, pins), model, *params,
                                       f"m={units}", f"mult={units}"]))
            elif kind == "C" and inner(element[1]) == inner(element[2]):
                continue
            elif kind == "C":
                lines.append(f"C{words[0]}.{element[0]} {inner(element[1])} {inner(element[2])} "
                             f"{float(element[3]) * units:g}")
            else:
                raise DomainError(f"netlist of {cell}: cannot flatten {' '.join(element)}")
    return "\n".join(lines + [f".ends {name}", ""])
