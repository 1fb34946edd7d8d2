"""Characterisation decks."""

import itertools
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from ogee.char import corners as grid

TEMPLATES = Path(__file__).parent / "templates"
DELAY_NS = 0.05
GATE_SETTLE_NS = 1.0


class DeckError(ValueError):
    """A cell cannot be turned into a characterisation deck."""


@dataclass
class Point:
    key: str
    vdd: float
    ramp: float
    settle: float
    load: float = 0.0

    def __post_init__(self):
        self.delay = DELAY_NS * 1e-9
        self.mid = grid.DELAY_THRESHOLD * self.vdd
        self.low = grid.SLEW_LOW * self.vdd
        self.high = grid.SLEW_HIGH * self.vdd
        self.width = self.settle
        self.fall_start = self.delay + self.ramp + self.settle
        self.stop = self.fall_start + self.ramp + self.settle
        self.period = 2 * self.stop
        self.step = min(self.ramp / 20, 5e-12)


@dataclass
class Arc:
    input: str
    output: str
    positive: bool
    side: dict
    sets: list = field(default_factory=list)
    points: list = field(default_factory=list)

    @property
    def on_rise(self):
        return "rise" if self.positive else "fall"

    @property
    def on_fall(self):
        return "fall" if self.positive else "rise"


def evaluate(function, values):
    """Evaluate a Liberty-style function (! & | ^ and parentheses) over pin values."""
    text = function.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    try:
        return bool(eval(text, {"__builtins__": {}}, {pin: bool(value) for pin, value in values.items()}))
    except (NameError, SyntaxError) as error:
        raise DeckError(f"cannot evaluate function {function!r}: {error}") from error


def pins(circuit, direction, kinds=("SIGNAL",)):
    return [name for name, way, kind in circuit.ports if way == direction and kind in kinds]


def supply_pins(circuit):
    return [name for name, _, kind in circuit.ports if kind == "POWER"]


def when(values):
    """Return a Liberty when string for pin values, in pin order."""
    return "&".join(pin if value else f"!{pin}" for pin, value in values.items())


def state_key(values):
    return "".join(str(int(value)) for value in values.values()) or "none"


def input_states(inputs):
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def hold_inputs(values, vdd):
    """Return the control lines that hold inputs at constant levels."""
    lines = []
    for pin, value in values.items():
        volts = vdd if value else 0
        lines.append(f"alter vi_{pin.lower()} dc = {volts}")
        lines.append(f"alter @vi_{pin.lower()}[pulse] = [ {volts} {volts} 1n 10p 10p 1n 4n ]")
    return lines


CONSTANTS = {"0": False, "1": True}


def constant(circuit):
    """Return the level of a cell with no input, whose function must be 0 or 1."""
    level = circuit.function.strip().strip("()").strip()
    if level not in CONSTANTS:
        raise DeckError(f"{circuit.name}: a cell with no input drives a constant, so its function must be "
                        f"0 or 1, not {circuit.function!r}")
    return CONSTANTS[level]


def logic_arcs(circuit, vdd, cell):
    """Return the arcs of a logic cell, each with the side inputs that sensitise it."""
    inputs = pins(circuit, "INPUT")
    outputs = pins(circuit, "OUTPUT")
    if not outputs or not circuit.function:
        raise DeckError(f"{circuit.name}: a logic cell needs an output and a function")
    if len(outputs) != 1:
        raise DeckError(f"{circuit.name}: only single-output cells are characterised")

    # give a tie cell no arc, only its one leakage state
    if not inputs:
        constant(circuit)
        return []
    arcs = []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        for side in input_states(others):
            low = evaluate(circuit.function, {**side, pin: 0})
            high = evaluate(circuit.function, {**side, pin: 1})
            if low != high:
                arcs.append(Arc(pin, outputs[0], high, side))
                break
        else:
            raise DeckError(f"{circuit.name}: input {pin} never changes the output")

    drive = grid.drive(cell)
    for arc in arcs:
        arc.sets = hold_inputs(arc.side, vdd)
        for i, slew in enumerate(grid.SLEWS_NS):
            for j, load in enumerate(grid.loads_pf(cell)):
                arc.points.append(Point(f"arc.{arc.input}.{arc.output}.{i}.{j}", vdd, grid.ramp_ns(slew) * 1e-9,
                                        grid.settle_ns(load, drive) * 1e-9, load * 1e-12))
    return arcs


def is_switch(circuit):
    return circuit.switched_output


def device_on(device, values):
    """Return whether a switch device conducts for the given gate pin values."""
    level = values[device.gate]
    return level == 0 if device.model.startswith("pfet") else level == 1


def switch_states(circuit):
    """Return the leakage states of a switch cell, with the rail held where each state puts it."""
    inputs = pins(circuit, "INPUT")
    states = []
    for values in input_states(inputs):
        conducting = any(device_on(device, values) for device in circuit.devices)
        states.append((values, conducting))
    return states


def gate_edges(circuit, vdd):
    """Return one edge run for each switch pin, the other pins holding their devices off."""
    inputs = pins(circuit, "INPUT")
    edges = []
    for pin in inputs:
        gated = [device for device in circuit.devices if device.gate == pin]
        if not gated:
            raise DeckError(f"{circuit.name}: input {pin} drives no device")
        off = {}
        for other in inputs:
            if other == pin:
                continue
            device = next(device for device in circuit.devices if device.gate == other)
            off[other] = 1 if device.model.startswith("pfet") else 0
        edge = Arc(pin, "", True, off, hold_inputs(off, vdd))
        for i, slew in enumerate(grid.SLEWS_NS):
            edge.points.append(Point(f"gate.{pin}.{i}", vdd, grid.ramp_ns(slew) * 1e-9, GATE_SETTLE_NS * 1e-9))
        edges.append(edge)
    return edges


def switched_rail(circuit, vdd):
    """Return a switch cell's switched rail, the level its supply holds it at, and the far rail's level."""
    main = circuit.devices[0]
    kinds = {name: kind for name, _, kind in circuit.ports}
    if kinds.get(main.drain) not in ("POWER", "GROUND") or kinds.get(main.source) not in ("POWER", "GROUND"):
        raise DeckError(f"{circuit.name}: the main switch must run between two supply ports, "
                        f"not {main.source} and {main.drain}")
    held = vdd if kinds[main.source] == "POWER" else 0
    return main.drain, held, vdd - held


def probes(sources, inputs):
    """Return (label, source) for every source of a deck, whose currents must sum to zero."""
    return [(pin, f"vs_{pin.lower()}") for pin, _ in sources] + [(f"in_{pin}", f"vi_{pin.lower()}") for pin in inputs]


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def leak_gmins():
    return tuple(f"{gmin:.3g}" for gmin in (grid.LEAK_GMIN, grid.LEAK_GMIN * grid.GMIN_GUARD_FACTOR))


def deck(circuit, corner, netlist, models):
    """Return the deck text of one cell at one corner, and the plan the reader checks it against."""
    cell = circuit.full_name
    vdd = corner.vdd
    ports = [name for name, _, _ in circuit.ports]
    supplies = supply_pins(circuit)
    context = dict(cell=cell, corner=corner, netlist=netlist, models=models, gmin=grid.GMIN,
                   abstol=grid.ABSTOL, ports=ports, supplies=supplies, leak_gmins=leak_gmins())

    if is_switch(circuit):
        rail, held, far = switched_rail(circuit, vdd)
        sources = [(name, vdd if kind == "POWER" else 0) for name, _, kind in circuit.ports
                   if kind in ("POWER", "GROUND")]
        inputs = pins(circuit, "INPUT")
        states = []
        for values, conducting in switch_states(circuit):
            level = held if conducting else far
            sets = hold_inputs(values, vdd) + [f"alter vs_{rail.lower()} dc = {level}"]
            volts = {pin: vdd for pin in supplies}
            volts[rail] = level
            states.append(dict(key=state_key(values), values=values, sets=sets, volts=volts))
        edges = gate_edges(circuit, vdd)
        for edge in edges:
            edge.sets.append(f"alter vs_{rail.lower()} dc = {held}")
        text = environment().get_template("switch.sp.j2").render(
            sources=sources, inputs=inputs, states=states, gate_edges=edges,
            probes=probes(sources, inputs), **context)
        return text, dict(kind="switch", states=states, edges=edges, supplies=supplies,
                          probes=[label for label, _ in probes(sources, inputs)])

    if not supplies:
        raise DeckError(f"{circuit.name}: no supply pin, so nothing to characterise")
    sources = [(name, vdd if kind == "POWER" else 0) for name, _, kind in circuit.ports if kind in ("POWER", "GROUND")]
    inputs = pins(circuit, "INPUT")
    states = [dict(key=state_key(values), values=values, sets=hold_inputs(values, vdd),
                   volts={pin: vdd for pin in supplies})
              for values in input_states(inputs)]
    arcs = logic_arcs(circuit, vdd, cell)
    text = environment().get_template("logic.sp.j2").render(
        sources=sources, inputs=inputs, outputs=pins(circuit, "OUTPUT"), states=states, arcs=arcs,
        probes=probes(sources, inputs), **context)
    return text, dict(kind="logic", states=states, arcs=arcs, supplies=supplies,
                      probes=[label for label, _ in probes(sources, inputs)])
