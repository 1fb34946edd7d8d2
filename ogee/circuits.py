"""Device lists of the cells."""

import re
from dataclasses import dataclass, field

from ogee.rules import RuleError, require_device

PREFIX = "ogee__"


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    fingers: int = 1


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    row: str = "logic"
    always_on: bool = False
    switched_output: bool = False
    rated_ma: float = 0.0
    function: str = ""
    lef_class: str = "CORE"

    @property
    def full_name(self):
        return PREFIX + self.name

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)


POWER = [("KAPWR", "INOUT", "POWER"), ("VGND", "INOUT", "GROUND"), ("VPWR", "INOUT", "POWER")]
LOGIC_POWER = [("VGND", "INOUT", "GROUND"), ("VNB", "INOUT", "GROUND"), ("VPB", "INOUT", "POWER"), ("VPWR", "INOUT", "POWER")]

# main switch of header_x4 and mmhead_2m: 16 fingers of hvt pfet
MAIN_FINGER_W = 1.91
MAIN_FINGERS_PER_DRIVE = 4
GATE_L = 0.15

# Mode devices of mmhead_2m as (W, L, devices in series), set for the rated domain at the centres of
# the tt bands by python -m ogee.study size --domain-ua 10 --rail dream=0.50 --rail sleep=0.79
DREAM = (0.42, 11.43, 2)
SLEEP = (0.42, 3.3, 1)

# Mode devices of mmhead_4m, set for the rated domain at the centres of the tt bands by
# python -m ogee.study size --domain-ua 10 --strips 3 --rail dream=0.275 --rail sleep=0.51 --rail slumber=0.71
# --rail nap=0.86; its stacks are folded into three strips
MODES_4M = {
    "DREAM": ("MODE0B", (0.42, 12.1, 6)),
    "SLEEP": ("MODE1B", (0.42, 7.34, 3)),
    "SLUMBER": ("MODE2B", (0.42, 6.2, 1)),
    "NAP": ("MODE3B", (0.42, 1.64, 1)),
}


def inv_1():
    return Circuit("inv_1", [("A", "INPUT", "SIGNAL")] + LOGIC_POWER + [("Y", "OUTPUT", "SIGNAL")], [
        Device("MN", "nfet_01v8", "Y", "A", "VGND", "VNB", 0.65, GATE_L),
        Device("MP", "pfet_01v8", "Y", "A", "VPWR", "VPB", 1.0, GATE_L),
    ], function="!A")


def tap():
    return Circuit("tap", [("VGND", "INOUT", "GROUND"), ("VPWR", "INOUT", "POWER")])


def header(drive):
    if not isinstance(drive, int) or drive < 1:
        raise RuleError(f"header drive must be a whole number of units, not {drive!r}")
    fingers = MAIN_FINGERS_PER_DRIVE * drive
    return Circuit(f"header_x{drive}", [("KAPWR", "INOUT", "POWER"), ("SLEEP", "INPUT", "SIGNAL"),
                                        ("VGND", "INOUT", "GROUND"), ("VPWR", "INOUT", "POWER")], [
        Device("MMAIN", "pfet_01v8_hvt", "VPWR", "SLEEP", "KAPWR", "KAPWR", MAIN_FINGER_W, GATE_L, fingers),
    ], row="switch", always_on=True, switched_output=True, rated_ma=0.075 * drive)


def mode_chain(mode, gate, size):
    """Return one mode's lvt devices, a series chain from KAPWR to VPWR with every gate on the mode pin."""
    w, l, series = size

    # refuse a count of devices that is not a whole number
    if isinstance(series, bool) or not isinstance(series, int) or series < 1:
        raise RuleError(f"mode {mode} needs a whole number of devices in series, at least 1, not {series!r}")
    if series == 1:
        return [Device(f"M{mode}", "pfet_01v8_lvt", "VPWR", gate, "KAPWR", "KAPWR", w, l)]

    # name the inner nets after the mode, counting up from KAPWR
    nets = ["KAPWR"] + [f"{mode}{k}" for k in range(1, series)] + ["VPWR"]
    return [Device(f"M{mode}{k}", "pfet_01v8_lvt", nets[k], gate, nets[k - 1], "KAPWR", w, l)
            for k in range(1, series + 1)]


def mmhead_2m(dream=DREAM, sleep=SLEEP):
    main = header(4).devices[0]
    return Circuit("mmhead_2m", [("KAPWR", "INOUT", "POWER"), ("MODE0B", "INPUT", "SIGNAL"),
                                 ("MODE1B", "INPUT", "SIGNAL"), ("SLEEP", "INPUT", "SIGNAL"),
                                 ("VGND", "INOUT", "GROUND"), ("VPWR", "INOUT", "POWER")], [
        main,
        *mode_chain("DREAM", "MODE0B", dream),
        *mode_chain("SLEEP", "MODE1B", sleep),
    ], row="switch", always_on=True, switched_output=True, rated_ma=0.3)


def mmhead_4m(modes=None):
    """Return the main switch of header_x4 with four mode devices or stacks, dream, sleep, slumber and nap."""
    modes = MODES_4M if modes is None else modes
    main = header(4).devices[0]
    pins = sorted(pin for pin, _ in modes.values())
    devices = [main]
    for mode, (pin, size) in modes.items():
        devices += mode_chain(mode, pin, size)
    return Circuit("mmhead_4m", [("KAPWR", "INOUT", "POWER")] + [(pin, "INPUT", "SIGNAL") for pin in pins]
                   + [("SLEEP", "INPUT", "SIGNAL"), ("VGND", "INOUT", "GROUND"), ("VPWR", "INOUT", "POWER")],
                   devices, row="switch", always_on=True, switched_output=True, rated_ma=0.3)


# Two-stage buffers as (first-stage n W, first-stage p W, second-stage n W, second-stage p W, second-stage fingers).
# buf_2 takes the widths of the kit's buf_2. aobuf_4 fits 6 sites with three fingers; its wide first stage keeps both
# delays under lpflow_clkbufkapwr_4's at tt with about the same energy.
BUF_2 = (0.42, 0.64, 0.65, 1.0, 2)
AOBUF_4 = (0.42, 1.33, 0.5, 1.2, 3)


def buffer(name, sizes, p_model, always_on):
    """Return a two-stage buffer X = A: logic-row on VPWR with VPB and VNB, or always-on on KAPWR with its own ties."""
    n1, p1, n2, p2, fingers = sizes
    if always_on:
        supply, n_body, p_body = "KAPWR", "VGND", "KAPWR"
        power = [("KAPWR", "INOUT", "POWER"), ("VGND", "INOUT", "GROUND"), ("VPWR", "INOUT", "POWER")]
    else:
        supply, n_body, p_body = "VPWR", "VNB", "VPB"
        power = LOGIC_POWER
    return Circuit(name, [("A", "INPUT", "SIGNAL")] + power + [("X", "OUTPUT", "SIGNAL")], [
        Device("MN1", "nfet_01v8", "N1", "A", "VGND", n_body, n1, GATE_L),
        Device("MP1", p_model, "N1", "A", supply, p_body, p1, GATE_L),
        Device("MN2", "nfet_01v8", "X", "N1", "VGND", n_body, n2, GATE_L, fingers),
        Device("MP2", p_model, "X", "N1", supply, p_body, p2, GATE_L, fingers),
    ], row="switch" if always_on else "logic", always_on=always_on, function="A")


def buf_2():
    return buffer("buf_2", BUF_2, "pfet_01v8", always_on=False)


def aobuf_4():
    return buffer("aobuf_4", AOBUF_4, "pfet_01v8_hvt", always_on=True)


def tie(level):
    """Return a tie cell: a diode-connected device holds the other device's gate, so no gate meets a rail."""
    if level == "hi":
        devices = [Device("MN", "nfet_01v8", "N", "N", "VGND", "VNB", 0.42, GATE_L),
                   Device("MP", "pfet_01v8", "HI", "N", "VPWR", "VPB", 0.42, GATE_L)]
        return Circuit("tiehi", [("HI", "OUTPUT", "SIGNAL")] + LOGIC_POWER, devices, function="1")
    if level == "lo":
        devices = [Device("MN", "nfet_01v8", "LO", "N", "VGND", "VNB", 0.42, GATE_L),
                   Device("MP", "pfet_01v8", "N", "N", "VPWR", "VPB", 0.42, GATE_L)]
        return Circuit("tielo", [("LO", "OUTPUT", "SIGNAL")] + LOGIC_POWER, devices, function="0")
    raise RuleError(f"a tie cell gives hi or lo, not {level!r}")


FILL_SITES = (1, 2, 4)


def fill(sites, switch_row=False):
    """Return a fill of a logic row, or with switch_row the fill of a switch row that carries the KAPWR track."""
    if sites not in FILL_SITES:
        raise RuleError(f"fills are {', '.join(map(str, FILL_SITES))} sites wide, not {sites!r}")
    if switch_row:
        return Circuit(f"fillkapwr_{sites}", list(POWER), row="switch", always_on=True, lef_class="CORE SPACER")
    return Circuit(f"fill_{sites}", list(LOGIC_POWER), lef_class="CORE SPACER")


BUILDERS = {
    "inv_1": inv_1,
    "tap": tap,
    "header_x1": lambda: header(1),
    "header_x4": lambda: header(4),
    "header_x16": lambda: header(16),
    "mmhead_2m": mmhead_2m,
    "mmhead_4m": mmhead_4m,
    "aobuf_4": aobuf_4,
    "buf_2": buf_2,
    "tiehi": lambda: tie("hi"),
    "tielo": lambda: tie("lo"),
    **{f"fill_{sites}": (lambda sites=sites: fill(sites)) for sites in FILL_SITES},
    **{f"fillkapwr_{sites}": (lambda sites=sites: fill(sites, switch_row=True)) for sites in FILL_SITES},
}

CELLS = list(BUILDERS)


def circuit(name):
    """Return the circuit of a cell, its device sizes checked against the models."""
    drive = re.fullmatch(r"header_x(-?\d+)", name)
    if drive:
        result = header(int(drive.group(1)))
    elif name in BUILDERS:
        result = BUILDERS[name]()
    else:
        raise RuleError(f"unknown cell {name!r}; the cells are {', '.join(CELLS)}")
    return checked(result)


def checked(result):
    """Refuse a circuit whose devices the kit's models do not cover."""
    for device in result.devices:
        require_device(device.model, device.w, device.l)
        if device.fingers < 1:
            raise RuleError(f"{result.name}: device {device.name} has {device.fingers} fingers")
    return result
