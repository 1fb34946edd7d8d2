"""Batch runs of ngspice."""

import subprocess
from pathlib import Path

from ogee.char import corners as grid


class NgspiceError(RuntimeError):
    """ngspice did not finish a deck cleanly."""


def run_batch(deck, log, timeout_s, label=None):
    """Run a deck in its own folder with the kit's start-up lines, write its log and return its output."""
    deck = Path(deck)
    label = label or str(deck)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                              timeout=timeout_s, env=grid.spice_environment(deck.parent))
    except FileNotFoundError as error:
        raise NgspiceError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise NgspiceError(f"{label}: ngspice ran past {timeout_s} s") from error
    text = done.stdout + done.stderr
    Path(log).write_text(text)
    if done.returncode != 0:
        raise NgspiceError(f"{label}: ngspice exited {done.returncode}; see {log}")
    try:
        grid.require_kit_mode(text, str(log))
    except grid.CornerError as error:
        raise NgspiceError(str(error)) from error
    return done.stdout, text
