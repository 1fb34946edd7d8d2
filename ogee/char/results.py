"""Figures from one characterisation run."""

from dataclasses import dataclass, field

from ogee.char import corners as grid
from ogee.char import decks
from ogee.char.readers import figures, need


class FigureError(ValueError):
    """A measured figure is out of sense or fails its guard."""


@dataclass
class Leakage:
    when: str
    nw: float
    bound: bool = False


@dataclass
class CellFigures:
    cell: str
    corner: str
    leakage: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)
    arcs: list = field(default_factory=list)
    gate_energy: dict = field(default_factory=dict)
    points: int = 0


def leakage_extremes(states):
    """Return the states with the greatest and the least leakage, whatever their order."""
    if not states:
        raise FigureError("no leakage state to choose from")
    worst = max(states, key=lambda state: state.nw)
    least = min(states, key=lambda state: state.nw)
    return worst, least


def leakage_figure(values, key, volts, labels, source):
    """Return the leakage power of one state (nW) and whether it is a bound, after the gmin guard.

    volts gives the level of each supply pin in the state, and labels names every source of the deck,
    whose currents sum to the operating point's residue.
    """
    powers = []
    floor = grid.RESOLUTION_A
    for run in range(2):
        currents = {label: need(values, f"{key}.g{run}.{label}", source) for label in labels}
        floor = max(floor, grid.RESIDUE_FACTOR * abs(sum(currents.values())))
        powers.append(sum(-level * currents[pin] for pin, level in volts.items()))
    level = max(volts.values())
    if all(abs(power) < floor * level for power in powers):
        return floor * level * 1e9, True
    base, guard = powers
    move = abs(guard - base) / abs(base)
    if move > grid.GMIN_GUARD_LIMIT:
        raise FigureError(f"{source}: leakage {key} moves {100 * move:.2f} % at ten times gmin "
                          f"({base * 1e9:.4g} nW against {guard * 1e9:.4g} nW)")
    if base <= 0:
        raise FigureError(f"{source}: leakage {key} is {base * 1e9:.4g} nW, not drawn from the supplies")
    return base * 1e9, False


def capacitance(values, key, vdd, source):
    rise = -need(values, f"{key}.qin_rise", source) / vdd
    fall = need(values, f"{key}.qin_fall", source) / vdd
    if rise <= 0 or fall <= 0:
        raise FigureError(f"{source}: {key} gives a pin charge of the wrong sign ({rise:.3g}, {fall:.3g} F)")
    return rise * 1e12, fall * 1e12


def supply_energy(values, key, supplies, vdd, edge, source):
    """Return the energy (J) drawn from the supplies over one edge's window."""
    return sum(-vdd * need(values, f"{key}.{pin}.q_{edge}", source) for pin in supplies)


def leak_of(figures_, values):
    """Return the leakage power (W) of the state with these pin values."""
    text = decks.when(values)
    for state in figures_.leakage:
        if state.when == text:
            return state.nw * 1e-9
    raise FigureError(f"{figures_.cell}: no leakage state {text}")


def measure(circuit, corner, plan, text, source):
    """Turn one run's printed figures into the cell's tables."""
    values = figures(text, source)
    vdd = corner.vdd
    result = CellFigures(circuit.full_name, corner.name)

    # leakage by state
    for state in plan["states"]:
        nw, bound = leakage_figure(values, f"leak.{state['key']}", state["volts"], plan["probes"], source)
        result.leakage.append(Leakage(decks.when(state["values"]), nw, bound))

    if plan["kind"] == "switch":
        for edge in plan["edges"]:
            rise, fall = capacitance(values, edge.points[grid.PIN_CAP_SLEW_INDEX].key, vdd, source)
            result.capacitance[edge.input] = (rise, fall)
            energies = [(supply_energy(values, point.key, plan["supplies"], vdd, "rise", source) * 1e12,
                         supply_energy(values, point.key, plan["supplies"], vdd, "fall", source) * 1e12)
                        for point in edge.points]
            result.gate_energy[edge.input] = energies
            result.points += len(edge.points)
        result.points += len(plan["states"])
        return result

    result.points += len(plan["states"])
    for arc in plan["arcs"]:
        size = len(grid.SLEWS_NS), len(grid.loads_pf(circuit.full_name))
        tables = {name: [[0.0] * size[1] for _ in range(size[0])]
                  for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                               "rise_power", "fall_power")}
        high = {**arc.side, arc.input: 1}
        low = {**arc.side, arc.input: 0}
        for point in arc.points:
            i, j = (int(part) for part in point.key.split(".")[-2:])
            delay_inrise = need(values, f"{point.key}.delay_inrise", source)
            delay_infall = need(values, f"{point.key}.delay_infall", source)
            slew_rise = need(values, f"{point.key}.slew_outrise", source)
            slew_fall = need(values, f"{point.key}.slew_outfall", source)
            if slew_rise <= 0 or slew_fall <= 0:
                raise FigureError(f"{source}: {point.key} has a slew that is not positive")

            # window of the input's rise holds the input high after it, and the other window low
            energy_inrise = supply_energy(values, point.key, plan["supplies"], vdd, "rise", source)
            energy_infall = supply_energy(values, point.key, plan["supplies"], vdd, "fall", source)
            energy_inrise -= leak_of(result, high) * (point.fall_start - point.delay)
            energy_infall -= leak_of(result, low) * (point.stop - point.fall_start)
            load_energy = point.load * vdd * vdd
            if arc.positive:
                rise_delay, fall_delay = delay_inrise, delay_infall
                rise_energy, fall_energy = energy_inrise - load_energy, energy_infall
            else:
                rise_delay, fall_delay = delay_infall, delay_inrise
                rise_energy, fall_energy = energy_infall - load_energy, energy_inrise

            tables["cell_rise"][i][j] = rise_delay * 1e9
            tables["cell_fall"][i][j] = fall_delay * 1e9
            tables["rise_transition"][i][j] = slew_rise * 1e9
            tables["fall_transition"][i][j] = slew_fall * 1e9
            tables["rise_power"][i][j] = rise_energy * 1e12
            tables["fall_power"][i][j] = fall_energy * 1e12
            if (i, j) == (grid.PIN_CAP_SLEW_INDEX, 0):
                result.capacitance[arc.input] = capacitance(values, point.key, vdd, source)
            result.points += 1
        result.arcs.append(dict(input=arc.input, output=arc.output, positive=arc.positive, tables=tables))
    return result
