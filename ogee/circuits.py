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

# mode devices of mmhead_2m, until the mode study sets them
DREAM = (0.42, 18.0)
SLEEP = (0.42, 2.0)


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


def mmhead_2m():
    main = header(4).devices[0]
    return Circuit("mmhead_2m", [("KAPWR", "INOUT", "POWER"), ("MODE0B", "INPUT", "SIGNAL"),
                                 ("MODE1B", "INPUT", "SIGNAL"), ("SLEEP", "INPUT", "SIGNAL"),
                                 ("VGND", "INOUT", "GROUND"), ("VPWR", "INOUT", "POWER")], [
        main,
        Device("MDREAM", "pfet_01v8_lvt", "VPWR", "MODE0B", "KAPWR", "KAPWR", *DREAM),
        Device("MSLEEP", "pfet_01v8_lvt", "VPWR", "MODE1B", "KAPWR", "KAPWR", *SLEEP),
    ], row="switch", always_on=True, switched_output=True, rated_ma=0.3)


def aobuf_4():
    return Circuit("aobuf_4", [("A", "INPUT", "SIGNAL"), ("KAPWR", "INOUT", "POWER"), ("VGND", "INOUT", "GROUND"),
                               ("VPWR", "INOUT", "POWER"), ("X", "OUTPUT", "SIGNAL")], [
        Device("MN1", "nfet_01v8", "N1", "A", "VGND", "VGND", 0.65, GATE_L),
        Device("MP1", "pfet_01v8_hvt", "N1", "A", "KAPWR", "KAPWR", 1.0, GATE_L),
        Device("MN2", "nfet_01v8", "X", "N1", "VGND", "VGND", 0.65, GATE_L, 4),
        Device("MP2", "pfet_01v8_hvt", "X", "N1", "KAPWR", "KAPWR", 1.26, GATE_L, 4),
    ], row="switch", always_on=True, function="A")


BUILDERS = {
    "inv_1": inv_1,
    "tap": tap,
    "header_x4": lambda: header(4),
    "mmhead_2m": mmhead_2m,
    "aobuf_4": aobuf_4,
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
