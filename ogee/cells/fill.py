"""Fill cells of the logic and switch rows."""

from ogee.rules import RuleError


def fill(circuit):
    raise RuleError(f"{circuit.full_name} is not drawn yet")
