"""Characterisation runner."""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from ogee import circuits
from ogee.char import corners as grid
from ogee.char import decks, ngspice, results
from ogee.char.readers import ReadError
from ogee.views import liberty

TIMEOUT_S = 1800


class RunError(RuntimeError):
    """An ngspice run did not finish cleanly."""


def run_one(circuit, corner, netlist, folder, models):
    """Run one cell at one corner in its own folder; return its measured figures."""
    folder.mkdir(parents=True, exist_ok=True)
    text, plan = decks.deck(circuit, corner, str(netlist.resolve()), str(models))
    deck_path = folder / "char.sp"
    deck_path.write_text(text)
    log = folder / "char.log"
    try:
        stdout, _ = ngspice.run_batch(deck_path, log, TIMEOUT_S, f"{circuit.full_name} at {corner.name}")
    except ngspice.NgspiceError as error:
        raise RunError(str(error)) from error
    return results.measure(circuit, corner, plan, stdout, str(log))


def characterise(cells, corner_list, extracted, out, workers):
    """Characterise every cell at every corner, as many runs at once as workers allows."""
    models = grid.models()
    jobs = []
    for corner in corner_list:
        for name in cells:
            circuit = circuits.circuit(name)
            netlist = Path(extracted) / f"{circuit.full_name}.spice"
            if not circuit.devices:
                if corner == corner_list[0]:
                    print(f"char: {circuit.full_name} has no devices, so it is not simulated", flush=True)
                continue
            if not netlist.is_file():
                raise RunError(f"{netlist}: no extracted netlist; run signoff extract first")
            jobs.append((circuit, corner, netlist, Path(out) / "char" / corner.name / name))

    measured = {}
    started = time.time()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_one, *job, models): job for job in jobs}
        for count, future in enumerate(as_completed(futures), 1):
            circuit, corner = futures[future][:2]
            figures = future.result()
            measured[(circuit.name, corner.name)] = figures
            print(f"char: {circuit.full_name} at {corner.name}: {figures.points} points "
                  f"({count}/{len(jobs)} runs, {time.time() - started:.0f} s)", flush=True)
    return measured


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogee.char.run", description="Characterise the ogee-switch cells.")
    parser.add_argument("cells", nargs="*", help="cells (default: all)")
    parser.add_argument("--corners", nargs="*", help="corners (default: those of the locked limits)")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--out", default="build")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    try:
        cells = args.cells or circuits.CELLS
        corner_list = grid.corners()
        if args.corners:
            corner_list = [grid.corner(name) for name in args.corners]
        measured = characterise(cells, corner_list, args.extracted, args.out, args.workers)
        texts = {corner.name: liberty.library_text(cells, corner, measured, args.lef) for corner in corner_list}
    except (RunError, ReadError, decks.DeckError, grid.CornerError, results.FigureError,
            liberty.LibertyWriteError) as error:
        print(f"ogee.char: {error}; no Liberty was written", file=sys.stderr)
        return 1

    folder = Path(args.out) / "lib"
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        path = folder / f"ogee_{name}.lib"
        path.write_text(text)
        print(f"char: wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
