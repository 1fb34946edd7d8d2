"""Equations (5) and (7) against the mode bench on the extracted cells."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ogee import circuits
from ogee.study import bench, domain, equations, fit, size, wake

CELLS = ("mmhead_2m", "mmhead_4m")
CORNERS = fit.CORNERS

# Hang guard only; the bench takes about 30 s at one corner
BENCH_TIMEOUT_S = 1800

# Files of a bench run: its printed figures, and its progress and error lines
BENCH_FIGURES = "bench.out"
BENCH_PROGRESS = "bench.err"

# A start this near the pole of equation (7) gets a time that the last few mV of VTH set
POLE_MARGIN_V = 0.05


class CheckError(RuntimeError):
    """The check cannot give its figures."""


def mode_pins(switch):
    """Return {mode: pin} of the parked modes of a mode bench: the one pin that each mode asserts."""
    first, *parked, _ = switch.names
    found = {}
    for mode in parked:
        pins = [pin for pin, level in switch.levels(mode).items() if level != switch.levels(first)[pin]]
        if len(pins) != 1 or pins[0] == "SLEEP":
            raise CheckError(f"{switch.cell}: {mode} asserts {', '.join(pins) or 'no pin'}, "
                             f"where one mode pin parks the rail")
        found[mode] = pins[0]
    return found


def starts(switch):
    """Return the modes that the bench wakes from: every mode but active."""
    return tuple(mode for mode in switch.names if mode != bench.ACTIVE)


@dataclass(frozen=True)
class RailRow:
    cell: str
    corner: str
    mode: str
    device: size.ModeDevice
    predicted: float
    measured: float
    flags: tuple

    @property
    def error(self):
        return self.predicted - self.measured


@dataclass(frozen=True)
class WakeRow:
    cell: str
    corner: str
    start: str
    drop: float
    capacitance: float
    predicted_ns: float
    t63_ns: float
    t95_ns: float
    saturated: bool
    near_pole: bool = False

    @property
    def ratio(self):
        return self.predicted_ns / self.t63_ns

    def flags(self):
        words = []
        if self.saturated:
            words.append("drop over VDD - VTH of the main switch, where equation (7) does not hold")
        if self.near_pole:
            words.append(f"within {POLE_MARGIN_V:g} V of the pole at 2 (VDD - VTH)")
        return words


def run_bench(cell, corner, folder, extracted, workers=bench.WORKERS):
    """Run the mode bench of a cell at one corner and return its printed figures.

    The figures go to bench.out and the progress lines to bench.err, so that a test can read the run back.
    """
    folder = Path(folder)
    label = f"the mode bench of {cell} at {corner}"
    command = [sys.executable, "-m", "ogee.study", "bench", cell, "--corner", corner, "--out", str(folder),
               "--extracted", str(extracted), "--workers", str(workers)]

    # clear the last run's figures first, so that a failed run leaves none behind
    for name in (BENCH_FIGURES, BENCH_PROGRESS):
        (folder / name).unlink(missing_ok=True)
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=BENCH_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{label} ran past {BENCH_TIMEOUT_S} s") from None
    folder.mkdir(parents=True, exist_ok=True)
    (folder / BENCH_PROGRESS).write_text(done.stderr)
    if done.returncode != 0:
        raise CheckError(f"{label} exited {done.returncode}: {done.stderr.strip()[-400:]}")
    figures = read_figures(done.stdout, label)
    (folder / BENCH_FIGURES).write_text(done.stdout)
    return figures


def read_run(folder, netlist=None):
    """Return the figures of an earlier bench run from its bench.out; a missing, empty or garbled file fails.

    With netlist, the run must also be no older than that netlist, so that a bench of an earlier cell fails.
    """
    path = Path(folder) / BENCH_FIGURES
    if not path.is_file():
        raise CheckError(f"{path}: no figures of a mode bench run; run make study")
    if netlist is not None:
        netlist = Path(netlist)
        if not netlist.is_file():
            raise CheckError(f"{netlist}: no extracted netlist to hold the run {path} to")
        if path.stat().st_mtime < netlist.stat().st_mtime:
            raise CheckError(f"{path}: the run is older than {netlist}; run make study")
    figures = read_figures(path.read_text(), str(path))
    if not figures:
        raise CheckError(f"{path}: the mode bench printed no figures")
    return figures


def read_figures(text, source):
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        name, equals, value = line.partition(" = ")
        if not equals:
            raise CheckError(f"{source}:{number}: cannot read {line!r}")
        try:
            figures[name] = float(value)
        except ValueError:
            raise CheckError(f"{source}:{number}: {name} has no number but {value!r}") from None
    return figures


def need(figures, name, source):
    if name not in figures:
        raise CheckError(f"{source}: no figure {name}")
    return figures[name]


def switch_width():
    """Return the total width of the domain's main switches: twelve header_x4 and the cell's own."""
    finger = fit.main_finger()
    return (bench.HEADERS + 1) * finger.fingers * finger.w, finger.l


def rail_rows(cell, corner_fit, figures, units, modes, source):
    rated = size.Domain(units, bench.HEADERS + 1)
    rows = []
    for mode, pin in mode_pins(bench.SWITCHES[cell]).items():
        if pin not in modes:
            raise CheckError(f"{cell}: no drawn mode device on {pin}")
        device = modes[pin]
        found = size.predict(corner_fit, rated, device)
        rows.append(RailRow(cell, corner_fit.name, mode, device, found.rail, need(figures, f"{mode}_frac", source),
                            tuple(found.flags())))
    return rows


def wake_row(cell, corner_fit, figures, folder, source, start):
    """Return equation (7) against the bench's wake-up from one start."""
    width, length = switch_width()
    switch = corner_fit.switch_on
    trace = wake.read(Path(folder) / bench.wake_file(start))
    drop = corner_fit.vdd * (1 - need(figures, f"{start}_frac", source))
    capacitance = wake.capacitance(trace)
    predicted = equations.wake_time(capacitance, drop, corner_fit.vdd, switch.mu_cox, switch.vth, width, length)
    return WakeRow(cell, corner_fit.name, start, drop, capacitance, predicted * 1e9,
                   need(figures, f"wake_{start}_t63_ns", source), need(figures, f"wake_{start}_t95_ns", source),
                   drop > corner_fit.vdd - switch.vth, abs(drop - 2 * (corner_fit.vdd - switch.vth)) < POLE_MARGIN_V)


def wake_rows(cell, corner_fit, figures, folder, source):
    return [wake_row(cell, corner_fit, figures, folder, source, start) for start in starts(bench.SWITCHES[cell])]


def cell_report(rails, wakes):
    """Return one cell's two tables as text."""
    width = max([7] + [len(row.mode) + 1 for row in rails] + [len(row.start) + 1 for row in wakes])
    lines = ["Equation (5) against the mode bench: rail as a share of VDD",
             f"{'corner':<7}{'mode':<{width}}{'device':<40}{'eq. (5)':>9}{'bench':>9}{'error':>9}  flags"]
    for row in rails:
        lines.append(f"{row.corner:<7}{row.mode:<{width}}{row.device.describe():<40}{row.predicted:>9.3f}"
                     f"{row.measured:>9.3f}{row.error:>+9.3f}  {'; '.join(row.flags) or '-'}")
    lines += ["", "Equation (7) against the wake-up transient of the mode bench",
              f"{'corner':<7}{'start':<{width}}{'drop V':>8}{'C pF':>8}{'eq. (7) ns':>12}{'t63 ns':>9}{'ratio':>8}"
              f"{'t95 ns':>9}  flags"]
    for row in wakes:
        lines.append(f"{row.corner:<7}{row.start:<{width}}{row.drop:>8.3f}{row.capacitance * 1e12:>8.1f}"
                     f"{row.predicted_ns:>12.3f}{row.t63_ns:>9.3f}{row.ratio:>8.3f}{row.t95_ns:>9.3f}  "
                     f"{'; '.join(row.flags()) or '-'}")
    return "\n".join(lines) + "\n"


def report(rails, wakes):
    """Return the check's tables as text, a section for each cell in the order of its rows."""
    cells = list(dict.fromkeys(row.cell for row in rails + wakes))
    sections = []
    for cell in cells:
        body = cell_report([row for row in rails if row.cell == cell], [row for row in wakes if row.cell == cell])
        sections.append(f"ogee__{cell}\n{'=' * len('ogee__' + cell)}\n\n{body}")
    return "\n".join(sections)


def run_benches(jobs, extracted, workers):
    """Run each (cell, corner) bench, two at a time with half the ngspice runs each; return their figures."""
    at_once = min(len(jobs), len(CORNERS))
    share = max(1, workers // max(1, at_once))
    figures = {}
    with ThreadPoolExecutor(max_workers=at_once) as pool:
        futures = {(cell, corner): pool.submit(run_bench, cell, corner, folder, extracted, share)
                   for cell, corner, folder in jobs}
        for (cell, corner), future in futures.items():
            figures[(cell, corner)] = future.result()
            print(f"check: mode bench of {cell} at {corner} done", flush=True)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogee.study check",
                                     description="Compare equations (5) and (7) with the mode benches at tt and ss.")
    parser.add_argument("cells", nargs="*", default=list(CELLS), help=f"cells (default: {' '.join(CELLS)})")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--fit", default=str(fit.FIT_FILE))
    parser.add_argument("--out", default="build")
    parser.add_argument("--workers", type=int, default=2 * bench.WORKERS,
                        help="ngspice runs at once, shared by the two benches that run together "
                             f"(default {2 * bench.WORKERS})")
    args = parser.parse_args(argv)

    folder = Path(args.out) / "study" / "check"
    report_path = folder / "check.txt"
    report_path.unlink(missing_ok=True)
    try:
        unknown = [cell for cell in args.cells if cell not in bench.SWITCHES]
        if unknown:
            raise CheckError(f"no mode bench for {unknown[0]}; the benches are {', '.join(sorted(bench.SWITCHES))}")
        if args.workers < 1:
            raise CheckError(f"--workers {args.workers}: at least one ngspice run must go at a time")
        fits = fit.load(args.fit)
        units = domain.read_units()
        modes = {cell: size.drawn_modes(circuits.circuit(cell)) for cell in args.cells}
        jobs = [(cell, corner, folder / cell / corner) for cell in args.cells for corner in CORNERS]
        figures = run_benches(jobs, args.extracted, args.workers)
        rails, wakes = [], []
        for cell, corner, run in jobs:
            source = f"mode bench of {cell} at {corner}"
            rails += rail_rows(cell, fits[corner], figures[(cell, corner)], units, modes[cell], source)
            wakes += wake_rows(cell, fits[corner], figures[(cell, corner)], run, source)
    except (CheckError, fit.FitError, size.SizeError, domain.DomainError, wake.WakeError, KeyError) as error:
        print(f"check: {error}", file=sys.stderr)
        return 1

    text = report(rails, wakes)
    print(text, end="")
    report_path.write_text(text)
    print(f"check: wrote {report_path}", flush=True)
    return 0
