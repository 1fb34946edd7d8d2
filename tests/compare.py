"""Figure comparison helpers."""

import ast
import functools
import math
import operator
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from ogee import circuits
from ogee.char import ngspice
from ogee.views import libread

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CASES = Path(__file__).resolve().parent / "cases"

# corners, defined here rather than taken from ogee.char to keep the check independent
CORNERS = {
    "tt": {"vdd": 1.80, "temp": 25.0},
    "ss": {"vdd": 1.60, "temp": 100.0},
}

EPSILON_0 = 8.85418e-12
SPICE_OPTIONS = ".options gmin=1e-15 abstol=1e-15"


class CompareError(Exception):
    pass


class MissingInput(CompareError):
    pass


class ModelError(CompareError):
    pass


class SpiceError(CompareError):
    pass


# inputs

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MissingInput("PDK_ROOT is not set")
    return Path(root)


def model_library():
    path = pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise MissingInput(f"no model library at {path}")
    return path


def extracted(cell, build=BUILD):
    path = Path(build) / "extracted" / f"ogee__{cell}.spice"
    if not path.is_file():
        raise MissingInput(f"no extracted netlist at {path}")
    return path


# SPICE numbers and lines

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def spice_lines(path):
    """Return the logical lines of a SPICE file, with continuations joined and comments dropped."""
    lines = []
    for raw in Path(path).read_text(errors="replace").splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    return lines


def wiring_capacitance(netlist, net):
    """Sum the extracted wiring capacitors (Cw...) that touch a net, in farads."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MissingInput(f"no extracted netlist at {netlist}")
    total = 0.0
    found = 0
    for line in spice_lines(netlist):
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("cw") and net in words[1:3]:
            total += spice_number(words[3])
            found += 1
    if not found:
        raise MissingInput(f"{netlist.name} lists no wiring capacitor on {net}")
    return total


# model cards

PAIR = re.compile(r"([A-Za-z_][\w.]*)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)")


@dataclass
class ModelSet:
    params: dict = field(default_factory=dict)
    cards: dict = field(default_factory=dict)


def read_section(path, section, models):
    """Read one .lib section of a model file and everything it includes."""
    inside = False
    for line in spice_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            inside = words[1].lower() == section
        elif keyword == ".endl":
            if inside:
                return
        elif inside:
            read_statement(path, line, models)
    if not inside:
        raise ModelError(f"no section {section!r} in {path}")


def read_file(path, models):
    subckt = None
    for line in spice_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            subckt = words[1].lower()
        elif keyword == ".ends":
            subckt = None
        elif keyword == ".model" and subckt:
            models.cards.setdefault(subckt, []).append(line)
        elif subckt is None:
            read_statement(path, line, models)


def read_statement(path, line, models):
    words = line.split()
    keyword = words[0].lower()
    if keyword == ".param":
        for name, value in PAIR.findall(line[len(words[0]):]):
            models.params[name.lower()] = value
    elif keyword == ".include":
        read_file(Path(path).parent / words[1].strip("\"'"), models)
    elif keyword == ".lib" and len(words) == 3:
        read_section(Path(path).parent / words[1].strip("\"'"), words[2].lower(), models)


@functools.lru_cache(maxsize=None)
def load_models(library, corner):
    models = ModelSet()
    read_section(Path(library), corner, models)
    return models


# Monte Carlo terms stand outside the braces of a corner's .param lines and are
# multiplied by MC_PR_SWITCH = 0, so random functions return their mean.
FUNCTIONS = {
    "sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log, "abs": abs,
    "min": min, "max": max, "pow": math.pow, "agauss": lambda mean, *rest: mean, "gauss": lambda mean, *rest: mean,
}
OPERATORS = {
    ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
    ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos,
}


def evaluate(text, params, seen=()):
    """Evaluate a SPICE parameter expression against the global parameters."""
    source = text.strip().strip("{}'").replace("^", "**")
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError as error:
        raise ModelError(f"cannot parse expression {text!r}") from error

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Name):
            name = node.id.lower()
            if name in seen:
                raise ModelError(f"parameter {name} refers to itself")
            if name not in params:
                raise ModelError(f"parameter {name} is not defined in the model files")
            return evaluate(params[name], params, seen + (name,))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in FUNCTIONS:
            return FUNCTIONS[node.func.id.lower()](*[walk(argument) for argument in node.args])
        raise ModelError(f"cannot evaluate {ast.dump(node)} in {text!r}")

    return walk(tree)


def model_card(device, w, l, corner):
    """Return the raw parameters of the model bin that holds a device size (W, L in um)."""
    models = load_models(str(model_library()), corner)
    subckt = f"sky130_fd_pr__{device}".lower()
    if subckt not in models.cards:
        raise ModelError(f"no model cards for {subckt} at {corner}")

    # Pick the bin in whole nanometres, because 0.42 um in metres falls a rounding step under a wmin of 4.2e-07.
    width, length = round(w * 1e3), round(l * 1e3)
    chosen = []
    for line in models.cards[subckt]:
        card = {name.lower(): value for name, value in PAIR.findall(line)}
        limits = [round(evaluate(card[name], models.params) * 1e9) for name in ("lmin", "lmax", "wmin", "wmax")]
        if limits[0] <= length < limits[1] and limits[2] <= width < limits[3]:
            chosen.append((line.split()[1], card))
    if len(chosen) != 1:
        raise ModelError(f"{len(chosen)} bins of {subckt} hold W = {w} um, L = {l} um")
    return chosen[0]


def model_parameter(device, w, l, corner, name, default=None):
    """Evaluate one parameter of the bin that holds a device size."""
    bin_name, card = model_card(device, w, l, corner)
    if name.lower() not in card:
        if default is not None:
            return default
        raise ModelError(f"{bin_name} has no parameter {name}")
    return evaluate(card[name.lower()], load_models(str(model_library()), corner).params)


# hand gate capacitance

def gate_capacitance(device, w, l, fingers=1, corner="tt"):
    """Return Cox*W*L plus both overlaps and any gate-bulk overlap, in farads, W and L in um.

    The hand value leaves out the fringe (cf) and the outer-fringe and
    bias-dependent overlap terms (cgsl, cgdl), the junction and gate-bulk
    depletion charge, the Miller charge of a drain that swings against the gate
    and the active-length correction (dlc). It also takes Cox over the whole
    swing, while a gate swinging between on and off sees inversion over only
    part of it, so the true value lies somewhat below the hand one.
    """
    toxe = model_parameter(device, w, l, corner, "toxe")
    epsrox = model_parameter(device, w, l, corner, "epsrox")
    cgso = model_parameter(device, w, l, corner, "cgso")
    cgdo = model_parameter(device, w, l, corner, "cgdo")
    # take a missing cgbo as BSIM4's default of 0
    cgbo = model_parameter(device, w, l, corner, "cgbo", default=0.0)

    cox = epsrox * EPSILON_0 / toxe
    width, length = w * 1e-6, l * 1e-6
    return fingers * (cox * width * length + (cgso + cgdo) * width + cgbo * length)


def pin_capacitance(devices, netlist, pin, corner="tt"):
    """Return the hand capacitance of a pin in pF from (device, W, L, fingers) and the pin's wiring."""
    gates = sum(gate_capacitance(device, w, l, fingers, corner) for device, w, l, fingers in devices)
    return (gates + wiring_capacitance(netlist, pin)) * 1e12


def extracted_gates(netlist, net):
    """Return (model, W, L) of every extracted device whose gate is on a net."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MissingInput(f"no extracted netlist at {netlist}")
    found = []
    for line in spice_lines(netlist):
        words = line.split()
        if words[0][0] in "Xx" and len(words) >= 6 and words[2] == net:
            sizes = dict(PAIR.findall(line))
            found.append((words[5].removeprefix("sky130_fd_pr__"), spice_number(sizes["w"]), spice_number(sizes["l"])))
    return found


def hand_pin_capacitance(cell, pin, corner="tt", build=BUILD):
    """Return the hand capacitance of a cell's pin in pF, from the devices that ogee.circuits puts on it."""
    devices = [(device.model, device.w, device.l, device.fingers)
               for device in circuits.circuit(cell).devices if device.gate == pin]
    if not devices:
        raise CompareError(f"{cell} has no device gate on {pin}")
    return pin_capacitance(devices, extracted(cell, build), pin, corner)


# ngspice

FIGURE = re.compile(r"^figure\s+(\w+)\s+(\S+)\s*$", re.M)
TROUBLE = re.compile(r"\b(error|warning|fatal|failed|no such|not found|unknown|aborted)\b", re.I)


def run_spice(deck, folder, name, figures):
    """Run one deck in batch mode; return the figures it echoes as 'figure NAME VALUE'."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.cir"
    path.write_text(deck)

    # run it with the kit's start-up lines, as the characteriser does
    try:
        _, output = ngspice.run_batch(path, folder / f"{name}.log", 900)
    except ngspice.NgspiceError as error:
        raise SpiceError(str(error)) from error

    # check the log
    trouble = [line for line in output.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise SpiceError(f"{path} reports trouble:\n" + "\n".join(trouble[:20]))

    # read the figures
    values = {}
    for key, text in FIGURE.findall(output):
        if key in values:
            raise SpiceError(f"{path} prints {key} twice")
        try:
            values[key] = float(text)
        except ValueError as error:
            raise SpiceError(f"{path} prints {key} as {text!r}") from error
    missing = [key for key in figures if key not in values]
    if missing:
        raise SpiceError(f"{path} prints no {', '.join(missing)}")
    bad = [key for key in figures if not math.isfinite(values[key])]
    if bad:
        raise SpiceError(f"{path} prints {', '.join(bad)} as not finite")
    return {key: values[key] for key in figures}


def fill_case(name, **values):
    path = CASES / name
    if not path.is_file():
        raise MissingInput(f"no deck template at {path}")
    return path.read_text().format(**values)


def header_leakage(corner, folder, netlist=None):
    """Simulate header_x4 off (SLEEP high, VPWR at 0) and on (SLEEP low, VPWR open); return nW."""
    netlist = Path(netlist) if netlist else extracted("header_x4")
    if not netlist.is_file():
        raise MissingInput(f"no extracted netlist at {netlist}")
    settings = CORNERS[corner]
    deck = fill_case("header_leakage.cir", models=model_library(), corner=corner, netlist=netlist,
                     vdd=settings["vdd"], temp=settings["temp"], options=SPICE_OPTIONS)
    currents = run_spice(deck, folder, f"header_leakage_{corner}", ["off_current", "on_current"])
    return {state: settings["vdd"] * currents[f"{state}_current"] * 1e9 for state in ("off", "on")}


# the kit's third slew and load index of inv_1
INV_SLEW_NS = 0.0531329
INV_LOAD_PF = 0.0035653


def inverter_timing(folder, slew=INV_SLEW_NS, load=INV_LOAD_PF, step_ps=0.2, netlist=None):
    """Simulate inv_1 at tt with a ramp input; return cell_fall, cell_rise and both transitions in ns."""
    netlist = Path(netlist) if netlist else extracted("inv_1")
    if not netlist.is_file():
        raise MissingInput(f"no extracted netlist at {netlist}")
    vdd = CORNERS["tt"]["vdd"]

    # the 20-80 % slew spans 60 % of the full ramp
    ramp = slew / 0.6
    rise_start, fall_start = 0.5, 3.0
    deck = fill_case("inverter_timing.cir", models=model_library(), netlist=netlist, options=SPICE_OPTIONS,
                     vdd=vdd, temp=CORNERS["tt"]["temp"], load=load,
                     rise_start=rise_start, rise_end=rise_start + ramp,
                     fall_start=fall_start, fall_end=fall_start + ramp,
                     step=step_ps, stop=6.0, half=0.5 * vdd, low=0.2 * vdd, high=0.8 * vdd)
    seconds = run_spice(deck, folder, f"inverter_timing_{step_ps}ps",
                        ["cell_fall", "cell_rise", "fall_transition", "rise_transition"])
    return {key: value * 1e9 for key, value in seconds.items()}


# the third slew of the grid and a load of 50 fF, between the grid's points for aobuf_4
BUFFER_SLEW_NS = INV_SLEW_NS
BUFFER_LOAD_PF = 0.05


def buffer_edge_energy(folder, slew=BUFFER_SLEW_NS, load=BUFFER_LOAD_PF, netlist=None):
    """Simulate aobuf_4 at tt with a ramp input; return its internal energy on the output's rise and fall in pJ.

    The energy is what KAPWR gives over each edge and its settling, less the load's C * VDD^2 on the rise.
    """
    netlist = Path(netlist) if netlist else extracted("aobuf_4")
    if not netlist.is_file():
        raise MissingInput(f"no extracted netlist at {netlist}")
    vdd = CORNERS["tt"]["vdd"]
    ramp = slew / 0.6
    rise_start, fall_start, stop = 0.5, 4.0, 7.5
    deck = fill_case("buffer_energy.cir", models=model_library(), netlist=netlist, options=SPICE_OPTIONS,
                     vdd=vdd, temp=CORNERS["tt"]["temp"], load=load,
                     rise_start=rise_start, rise_end=rise_start + ramp,
                     fall_start=fall_start, fall_end=fall_start + ramp, step=1.0, stop=stop)
    figures = run_spice(deck, folder, "buffer_energy", ["q_rise", "q_fall", "x_high", "x_low"])

    # refuse a run whose output did not swing rail to rail
    if figures["x_high"] < 0.95 * vdd or figures["x_low"] > 0.05 * vdd:
        raise SpiceError(f"aobuf_4 output reached {figures['x_high']:.3f} V and {figures['x_low']:.3f} V")

    # a supply that delivers charge reads a negative current
    rise = -figures["q_rise"] * vdd - load * 1e-12 * vdd ** 2
    fall = -figures["q_fall"] * vdd
    return {"rise_power": rise * 1e12, "fall_power": fall * 1e12}


# Liberty

def library(corner, build=BUILD):
    """Read the project's Liberty of one corner and check its units."""
    path = Path(build) / "lib" / f"ogee_{corner}.lib"
    if not path.is_file():
        raise MissingInput(f"no Liberty file at {path}")
    result = libread.read_liberty(path)

    # check the units the comparisons assume
    load_unit = result.complex("capacitive_load_unit")
    units = {
        "time_unit": result.attribute("time_unit") == "1ns",
        "leakage_power_unit": result.attribute("leakage_power_unit") == "1nW",
        "capacitive_load_unit": len(load_unit) == 1 and len(load_unit[0].args) == 2
        and float(load_unit[0].args[0]) == 1.0 and load_unit[0].args[1].lower() == "pf",
    }
    wrong = [name for name, good in units.items() if not good]
    if wrong:
        raise libread.LibertyError(f"{path}: {', '.join(wrong)} not in ns, nW and pF")
    return result


def number(group, name):
    text = group.require(name)
    try:
        return float(text)
    except ValueError:
        raise libread.LibertyError(f"{group.where()}: {name} of {group.label} is {text!r}") from None


def leakage(cell, when):
    """Return a cell's leakage_power value for one state."""
    wanted = re.sub(r"\s", "", when)
    found = [group for group in cell.groups("leakage_power")
             if re.sub(r"\s", "", group.attribute("when") or "") == wanted]
    if len(found) != 1:
        raise libread.LibertyError(f"{cell.where()}: {cell.label} has {len(found)} leakage_power groups "
                                   f"when {when!r}")
    return number(found[0], "value")


def matches(value, reference, tolerance, floor=0.0):
    """Compare within a relative tolerance, or within an absolute floor for figures near zero."""
    return abs(value - reference) <= max(tolerance * abs(reference), floor)
