"""Netlist check of the gated block."""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ogee import circuits
from ogee.checks import verdict
from ogee.views import libread

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "ogee.toml"
LIBERTY = [ROOT / "lib" / "ogee_tt.lib", ROOT / "lib" / "ogee_ss.lib"]

NAME = r"[A-Za-z_][A-Za-z0-9_$]*"


class NetlistError(ValueError):
    pass


@dataclass
class Netlist:
    module: str
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    instances: list = field(default_factory=list)  # (cell, name, {pin: net})


def read_netlist(path):
    """Read one flat structural Verilog module of scalar nets; any statement out of form is an error."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no netlist")
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    header = re.match(rf"\s*module\s+({NAME})\s*\(([^)]*)\)\s*;", text)
    if not header:
        raise NetlistError(f"{path}: no module header")
    netlist = Netlist(header.group(1))
    body = text[header.end():]
    end = re.search(r"\bendmodule\b", body)
    if not end:
        raise NetlistError(f"{path}: no endmodule; the netlist is cut short")
    if body[end.end():].strip():
        raise NetlistError(f"{path}: text after endmodule")
    names = set()
    for statement in body[:end.start()].split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        declared = re.fullmatch(rf"(input|output|wire) ({NAME}(?: ?, ?{NAME})*)", statement)
        if declared:
            kind, nets = declared.group(1), [net.strip() for net in declared.group(2).split(",")]
            if kind == "input":
                netlist.inputs += nets
            elif kind == "output":
                netlist.outputs += nets
            continue
        placed = re.fullmatch(rf"({NAME}) ({NAME}) ?\((.*)\)", statement)
        if not placed:
            raise NetlistError(f"{path}: cannot read {statement!r}")
        cell, name, connections = placed.groups()
        if name in names:
            raise NetlistError(f"{path}: instance {name} is placed twice")
        names.add(name)
        pins = {}
        for connection in filter(None, (part.strip() for part in connections.split(","))):
            pin = re.fullmatch(rf"\.({NAME}) ?\( ?({NAME})? ?\)", connection)
            if not pin:
                raise NetlistError(f"{path}: cannot read connection {connection!r} of {name}")
            if pin.group(1) in pins:
                raise NetlistError(f"{path}: pin {pin.group(1)} of {name} is connected twice")
            pins[pin.group(1)] = pin.group(2)
        netlist.instances.append((cell, name, pins))
    return netlist


def library_cells(config=CONFIG):
    """Return the library's cells as the sign-off configuration lists them."""
    with open(config, "rb") as handle:
        cells = tomllib.load(handle).get("library", {}).get("cells")
    if not cells:
        raise NetlistError(f"{config}: no [library] cells")
    return cells


def circuit_of(cell):
    if not cell.startswith(circuits.PREFIX):
        raise NetlistError(f"{cell} is not a library cell")
    try:
        return circuits.circuit(cell[len(circuits.PREFIX):])
    except circuits.RuleError as error:
        raise NetlistError(str(error)) from None


def is_tie(circuit):
    """Return whether a cell drives a constant: a tie cell, with outputs and no input."""
    return circuit.function in ("0", "1") and not any(direction == "INPUT" for _, direction, _ in circuit.ports)


# the flow inserts the logic rows' taps itself
FLOW_CELLS = (circuits.PREFIX + "tap",)


def missing_cells(netlist, cells):
    """Return the library's cells, but those the flow inserts, that the netlist does not use."""
    used = {cell for cell, _, _ in netlist.instances}
    return [cell for cell in cells if cell not in used and cell not in FLOW_CELLS]


def check(netlist):
    """Return one message per input of a switch or always-on cell that is not held up in sleep."""
    failures = []
    traced = set()

    # find each net's drivers: block inputs and instance outputs
    drivers = {net: [("port", net, None)] for net in netlist.inputs}
    for cell, name, pins in netlist.instances:
        circuit = circuit_of(cell)
        directions = {port: direction for port, direction, _ in circuit.ports}
        for pin, net in pins.items():
            if pin not in directions:
                raise NetlistError(f"{name}: {cell} has no pin {pin}")
            if directions[pin] == "OUTPUT" and net:
                drivers.setdefault(net, []).append((name, cell, circuit))

    def trace(net, seen):
        """Return why a net is not held by a port or an always-on cell, or None."""
        if not net:
            return "not connected"
        sources = drivers.get(net, [])
        if not sources:
            return f"net {net} has no driver"
        if len(sources) > 1:
            return f"net {net} has {len(sources)} drivers"
        name, cell, circuit = sources[0]
        if name == "port":
            return None
        if is_tie(circuit):
            return (f"net {net} is driven by tie cell {name} ({cell}), whose level falls with its logic row's "
                    "supply in sleep; tie it at a block port instead")
        if not circuit.always_on or circuit.switched_output:
            return f"net {net} is driven by {name} ({cell}), which loses its supply in sleep"
        if name in seen:
            return f"net {net} is driven by a loop through {name}"
        traced.add(name)
        inputs = [pins for other_cell, other, pins in netlist.instances if other == name][0]
        for port, direction, use in circuit.ports:
            if direction == "INPUT" and use == "SIGNAL":
                reason = trace(inputs.get(port), seen | {name})
                if reason:
                    return f"{name} ({cell}) input {port}: {reason}"
        return None

    def check_inputs(cell, name, pins, circuit):
        for port, direction, use in circuit.ports:
            if direction != "INPUT" or use != "SIGNAL":
                continue
            reason = trace(pins.get(port), {name})
            if reason:
                failures.append(f"{name} ({cell}) {port}: {reason}")

    # every input of a switch cell (SLEEP, the mode pins) must trace back to a port through always-on cells
    for cell, name, pins in netlist.instances:
        circuit = circuit_of(cell)
        if circuit.switched_output:
            check_inputs(cell, name, pins, circuit)

    # so must the input of an always-on cell that no switch cell's trace passed, such as a buffer that
    # drives an output port, whose input would float between the rails in dream
    for cell, name, pins in netlist.instances:
        circuit = circuit_of(cell)
        if circuit.always_on and not circuit.switched_output and name not in traced:
            check_inputs(cell, name, pins, circuit)
    return failures


def pin_number(pin, attribute):
    value = pin.attribute(attribute)
    if value is None:
        raise NetlistError(f"{pin.where()}: {pin.label} has no {attribute}")
    try:
        return float(value)
    except ValueError:
        raise NetlistError(f"{pin.where()}: {pin.label} gives {attribute} as {value!r}") from None


def check_loads(netlist, liberty_paths):
    """Return one message per net whose input pins load its driver past its max_capacitance in a Liberty file.

    The wire is not counted, so a net near its limit may still be past it once routed.
    """
    failures = []
    for path in liberty_paths:
        try:
            library = libread.read_liberty(path)
        except (OSError, libread.LibertyError) as error:
            raise NetlistError(f"{path}: cannot read the Liberty: {error}") from None
        corner = library.args[0] if library.args else str(path)

        # sum the input pins on each net, and find its driver
        loads, drivers = {}, {}
        for cell, name, pins in netlist.instances:
            circuit = circuit_of(cell)
            directions = {port: direction for port, direction, use in circuit.ports if use == "SIGNAL"}
            for pin, net in pins.items():
                if not net or pin not in directions:
                    continue
                try:
                    found = libread.find_pin(libread.find_cell(library, cell), pin)
                except libread.LibertyError as error:
                    raise NetlistError(f"{path}: {error}") from None
                if directions[pin] == "INPUT":
                    loads[net] = loads.get(net, 0.0) + pin_number(found, "capacitance")
                else:
                    drivers[net] = (name, cell, pin_number(found, "max_capacitance"))
        for net, (name, cell, limit) in sorted(drivers.items()):
            if loads.get(net, 0.0) > limit:
                failures.append(f"net {net} loads {name} ({cell}) with {loads[net]:.4f} pF of input pins in {corner}, "
                                f"past its max_capacitance of {limit:.4f} pF")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogee.checks.block_netlist",
                                     description="Check the gated block's netlist.")
    parser.add_argument("netlist", help="structural Verilog of the block")
    parser.add_argument("--config", default=str(CONFIG), help="sign-off configuration that lists the library")
    parser.add_argument("--liberty", nargs="+", default=[str(path) for path in LIBERTY],
                        help="Liberty files whose max_capacitance bounds each net's input pins")
    args = parser.parse_args(argv)
    try:
        netlist = read_netlist(args.netlist)
        cells = library_cells(args.config)
        failures = check(netlist) + check_loads(netlist, args.liberty)
    except NetlistError as error:
        print(f"block netlist: {error}", file=sys.stderr)
        return 2

    # a block may leave cells out, but signoff's routed check wants every row cell
    lines = [f"{netlist.module}, {len(netlist.instances)} instances"]
    lines += [f"note: {cell} is not used, so signoff's routed check would refuse this block"
              for cell in missing_cells(netlist, cells)]
    return verdict("block netlist", lines, failures)


if __name__ == "__main__":
    sys.exit(main())
