"""Corners and index grids."""

import os
import re
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/ogee.limits.toml")
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"

# Delay and slew thresholds, as fractions of VDD
DELAY_THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# Input slews (ns, 20 to 80 %) and the loads of a drive-1 cell (pF), as the kit's inv_1 tables have them
SLEWS_NS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
UNIT_LOADS_PF = (0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284)

# Index point of the pin-capacitance edge and of the Verilog delays
PIN_CAP_SLEW_INDEX = 2

# gmin of every deck, and the factor of the leakage guard's second run
GMIN = 1e-15
ABSTOL = 1e-15
GMIN_GUARD_FACTOR = 10
GMIN_GUARD_LIMIT = 0.01

# Leakage runs at a hundredth of the deck's gmin. At 1e-15 the 16 drain junctions of header_x4 moved
# its off leakage by 1.3 % at tt, and at 1e-16 inv_1's nfet junction moved its 0.2 pW state by 1.4 %.
LEAK_GMIN = 1e-17

# Currents under this are at ngspice's floating-point floor in these cells (about 1e-15 A was seen
# in header_x4's on state), so such a state is given as this bound rather than as a reading. The
# floor rises to RESIDUE_FACTOR times an operating point's residue, the sum of its source currents,
# because a wide switch can leave a residue above 1e-14 A.
RESOLUTION_A = 1e-14
RESIDUE_FACTOR = 10


class CornerError(ValueError):
    """The corner table cannot be read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    """Return the corners that the locked limits name, in their order."""
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path}: no such file")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from error
    found = []
    for entry in table.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')} lacks or garbles {error}") from error
    if not found:
        raise CornerError(f"{path}: no [[corner]]")
    return found


def corner(name, path=LIMITS):
    for candidate in corners(path):
        if candidate.name == name:
            return candidate
    raise CornerError(f"{path}: no corner named {name!r}")


# The kit's own ngspice start-up lines (libs.tech/ngspice/spinit), which signoff's runs read too
SPICEINIT = ("set ngbehavior=hsa", "set ng_nomodcheck")
KIT_MODE_NOTE = "Compatibility modes selected: hs a"


def spice_environment(folder):
    """Return the environment of an ngspice run, with the kit's start-up lines.

    Under signoff, SPICE_USERINIT_DIR already names signoff's own start-up folder, which holds the
    kit's lines, and is kept. Otherwise the lines go to a .spiceinit in folder/spiceinit. No
    .spiceinit is written into a run's working folder, because ngspice reads that one in place of
    signoff's."""
    environment = dict(os.environ)
    if environment.get("SPICE_USERINIT_DIR"):
        return environment
    init = Path(folder) / "spiceinit"
    init.mkdir(parents=True, exist_ok=True)

    # write it whole, so that a parallel run never reads it half written
    partial = init / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    partial.write_text("\n".join(SPICEINIT) + "\n")
    os.replace(partial, init / ".spiceinit")
    environment["SPICE_USERINIT_DIR"] = str(init.resolve())
    return environment


def require_kit_mode(text, source):
    """Fail unless ngspice says that it read the kit's compatibility mode."""
    if KIT_MODE_NOTE not in text:
        raise CornerError(f"{source}: ngspice ran without the kit's start-up lines ('{KIT_MODE_NOTE}' is missing)")


def models():
    """Return the kit's combined model library; PDK_ROOT must be set."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set, so the kit's models cannot be found")
    path = Path(root) / MODELS
    if not path.is_file():
        raise CornerError(f"{path}: no such model library")
    return path


def drive(cell):
    """Return the drive of a cell from its name's last number (inv_1 is 1, aobuf_4 is 4)."""
    found = re.search(r"_x?(\d+)$", cell)
    return int(found.group(1)) if found else 1


def loads_pf(cell):
    return tuple(load * drive(cell) for load in UNIT_LOADS_PF)


def ramp_ns(slew_ns):
    """Return the 0-100 % time of a straight ramp whose 20-80 % time is slew_ns."""
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def settle_ns(load_pf, cell_drive):
    """Return a generous time for an output to settle after its input edge."""
    return 0.5 + 60.0 * load_pf / cell_drive

