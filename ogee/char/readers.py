"""Readers of ngspice output."""

import math
import re

LINE = re.compile(r"^ogee (\S+) = (\S*)\s*$")
TROUBLE = re.compile(r"\berror\b|\bfailed\b|out of interval|no such vector|singular matrix|timestep too small",
                     re.IGNORECASE)


class ReadError(ValueError):
    """An ngspice run printed something that is not a clean result."""


def figures(text, source="ngspice output"):
    """Return the 'ogee KEY = VALUE' lines of a run as a dict; any error line or garbled value fails."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if TROUBLE.search(line):
            raise ReadError(f"{source}:{number}: the run printed {line.strip()!r}")
        if not line.startswith("ogee "):
            continue
        match = LINE.match(line)
        if not match:
            raise ReadError(f"{source}:{number}: cannot read {line.strip()!r}")
        key, value = match.groups()
        try:
            number_value = float(value)
        except ValueError:
            raise ReadError(f"{source}:{number}: {key} has no number but {value!r}") from None
        if not math.isfinite(number_value):
            raise ReadError(f"{source}:{number}: {key} is {value}")
        if key in found:
            raise ReadError(f"{source}:{number}: {key} is printed twice")
        found[key] = number_value
    if found.get("done") != 1:
        raise ReadError(f"{source}: the run stopped before its last line")
    return found


def need(values, key, source="ngspice output"):
    """Return one figure; a missing one fails."""
    if key not in values:
        raise ReadError(f"{source}: no figure {key}")
    return values[key]
