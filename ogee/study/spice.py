"""ngspice runs of the mode study."""

import os
from pathlib import Path

from ogee.char import corners as grid
from ogee.char import ngspice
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
    log = folder / f"{name}.log"
    try:
        _, text = ngspice.run_batch(deck, log, TIMEOUT_S)
        return figures(text, str(log))
    except (ngspice.NgspiceError, ReadError) as error:
        raise SpiceError(str(error)) from error
