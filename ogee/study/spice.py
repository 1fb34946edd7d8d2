"""ngspice runs of the mode study."""

import os
import subprocess
from pathlib import Path

from ogee.char import corners as grid
from ogee.char.readers import ReadError, figures

# Hang guard only; a run of the mode study takes seconds
TIMEOUT_S = 900


class SpiceError(RuntimeError):
    """An ngspice run of the study did not finish cleanly."""


def header(corner):
    """Return the model and corner lines of a deck run outside signoff."""
    return "\n".join([
        f'.lib "{grid.models()}" {corner.process}',
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
    ])


def signoff_header():
    """Return the include lines of the deck signoff set up for this run, or None outside signoff."""
    header_path = os.environ.get("SIGNOFF_HEADER")
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    if not header_path and not netlist_path:
        return None
    for name, path in (("SIGNOFF_HEADER", header_path), ("SIGNOFF_NETLIST", netlist_path)):
        if not path or not Path(path).is_file():
            raise SpiceError(f"{name} is {path!r}, which is no file")
    return f'.include "{header_path}"\n.include "{netlist_path}"'


def run(text, folder, name):
    """Run one deck in folder and return its 'ogee KEY = VALUE' figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT_S, env=grid.spice_environment(folder))
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{deck}: ngspice ran past {TIMEOUT_S} s") from error
    log = folder / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited {done.returncode}; see {log}")
    try:
        grid.require_kit_mode(done.stdout + done.stderr, str(log))
        return figures(done.stdout + done.stderr, str(log))
    except (ReadError, grid.CornerError) as error:
        raise SpiceError(str(error)) from error
