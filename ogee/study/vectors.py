"""Leak tables and the worst-leak vector."""

import itertools
import math


class LeakTableError(ValueError):
    """A leak table is incomplete or garbled."""


def all_vectors(inputs):
    return [tuple(bits) for bits in itertools.product((0, 1), repeat=len(inputs))]


def key(vector):
    """Return the figure key of an input vector, as 'leak.101'."""
    return "leak." + bits(vector)


def bits(vector):
    return "".join(str(bit) for bit in vector)


def label(inputs, vector):
    return " ".join(f"{pin}={bit}" for pin, bit in zip(inputs, vector))


def table_from_figures(values, inputs, source="leak table"):
    """Return {vector: current} from the 'leak.BITS' figures of a run; every vector must be there once."""
    table = {}
    for name, value in values.items():
        if not name.startswith("leak."):
            continue
        bits = name[len("leak."):]
        if len(bits) != len(inputs) or set(bits) - {"0", "1"}:
            raise LeakTableError(f"{source}: {name} is no vector of {len(inputs)} inputs")
        table[tuple(int(bit) for bit in bits)] = value
    return checked(table, inputs, source)


def checked(table, inputs, source="leak table"):
    """Return the table if it holds every vector of the inputs exactly once, each with a positive current."""
    if isinstance(table, dict):
        pairs = list(table.items())
    else:
        pairs = list(table)
    found = {}
    for vector, current in pairs:
        vector = tuple(vector)
        if vector in found:
            raise LeakTableError(f"{source}: vector {label(inputs, vector)} is given twice")
        if isinstance(current, bool) or not isinstance(current, (int, float)):
            raise LeakTableError(f"{source}: vector {label(inputs, vector)} has no number but {current!r}")
        if not math.isfinite(current) or current <= 0:
            raise LeakTableError(f"{source}: vector {label(inputs, vector)} leaks {current!r} A, "
                                 "where a positive current is expected")
        found[vector] = float(current)
    missing = [vector for vector in all_vectors(inputs) if vector not in found]
    if missing:
        raise LeakTableError(f"{source}: no current for {label(inputs, missing[0])}"
                             + (f" and {len(missing) - 1} more vectors" if len(missing) > 1 else ""))
    extra = [vector for vector in found if vector not in set(all_vectors(inputs))]
    if extra:
        raise LeakTableError(f"{source}: {extra[0]} is no vector of {len(inputs)} inputs")
    return found


def extremes(table, inputs, source="leak table"):
    """Return the vectors of greatest and least leakage; a tie goes to the vector that sorts first."""
    found = checked(table, inputs, source)
    ordered = sorted(found)
    worst = max(ordered, key=lambda vector: found[vector])
    least = min(ordered, key=lambda vector: found[vector])
    return worst, least
