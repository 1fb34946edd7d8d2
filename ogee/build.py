"""Cell generator."""

import argparse
import sys
from pathlib import Path

import gdstk

from ogee import circuits
from ogee.cells import buffer, fill, logic, switch, tie
from ogee.rules import RuleError
from ogee.views.cdl import write_cdl
from ogee.views.lef import lef_text, site_lef_text

DRAWERS = {
    "inv_1": logic.inv_1,
    "tap": logic.tap,
    "mmhead_2m": switch.mmhead_2m,
    "mmhead_4m": switch.mmhead_4m,
    "aobuf_4": buffer.buffer,
    "buf_2": buffer.buffer,
    "tiehi": tie.tie,
    "tielo": tie.tie,
}


def drawer(circuit):
    if circuit.name.startswith("header_x"):
        return switch.header
    if circuit.name.startswith("fill"):
        return fill.fill
    return DRAWERS[circuit.name]


def draw(circuit):
    """Draw one checked circuit; return its canvas."""
    return drawer(circuits.checked(circuit))(circuit)


def build(circuit_list, out):
    """Draw every cell in memory, then write GDS, LEF and CDL; nothing is written on an error."""
    out = Path(out)
    drawn = []
    for circuit in circuit_list:
        canvas = draw(circuit)
        drawn.append((circuit, canvas, lef_text(canvas.cell, circuit.ports, circuit.lef_class)))

    for folder in ("gds", "lef", "cdl"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    (out / "lef" / "ogee_site.lef").write_text(site_lef_text())
    for circuit, canvas, lef in drawn:
        library = gdstk.Library("ogee", unit=1e-6, precision=5e-9)
        library.add(canvas.cell)
        library.write_gds(out / "gds" / f"{circuit.full_name}.gds")
        (out / "lef" / f"{circuit.full_name}.lef").write_text(lef)
        write_cdl(circuit, out / "cdl" / f"{circuit.full_name}.cdl")
        print(f"built {circuit.full_name}: {canvas.width:.2f} x {canvas.height:.2f} um", flush=True)
    return drawn


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogee.build", description="Draw the ogee-switch cells.")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default="build", help="output folder")
    args = parser.parse_args(argv)
    try:
        circuit_list = [circuits.circuit(name) for name in (args.cells or circuits.CELLS)]
        build(circuit_list, args.out)
    except RuleError as error:
        print(f"ogee.build: {error}; nothing was written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
