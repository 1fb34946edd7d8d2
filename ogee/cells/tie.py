"""Tie cells."""

from ogee.rules import RuleError


def tie(circuit):
    raise RuleError(f"{circuit.full_name} is not drawn yet")
