"""Mode devices sized by equation (5)."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from ogee import circuits
from ogee.rules import DEVICES
from ogee.study import equations, fit

MODEL = fit.LVT_MODEL
LIMITS = DEVICES[MODEL]
SIZE_CORNER = "tt"
HEADERS = 12
SIZE_STEP = 0.01

# A strong mode device is widened at this length rather than shortened. Off at tt with a 1.75 V drop, a
# 0.42/0.35 lvt device leaked 3.0 nA in a DC run of the kit's devices, sixteen times the domain's 208 off
# main-switch fingers (0.19 nA), which would fail the snore overhead; 0.42/1 leaked 4.6 pA.
LEAST_LENGTH = 1.0
ROUNDS = 50


class SizeError(ValueError):
    """A target cannot be sized, or an argument is not a size."""


@dataclass(frozen=True)
class ModeDevice:
    """A mode device: series equal pfet_01v8_lvt devices of w/l."""
    w: float
    l: float
    series: int = 1

    @property
    def ratio(self):
        return self.w / (self.l * self.series)

    def describe(self):
        single = f"{MODEL} {self.w:g}/{self.l:g}"
        return single if self.series == 1 else f"{self.series} x {single} in series"


@dataclass(frozen=True)
class Prediction:
    rail: float
    drop: float
    saturated: bool
    below_fit: bool

    def flags(self):
        words = []
        if self.saturated:
            words.append("saturated, where equation (1) stays at its peak and equation (5) does not hold")
        if self.below_fit:
            words.append(f"under the {fit.UNIT_LEAST_RAIL:g} of VDD from which equation (2) is fitted")
        return words


@dataclass(frozen=True)
class Domain:
    """The leakage of a gated domain, as a number of unit blocks, and its off main switches."""
    units: float
    switches: int

    @classmethod
    def rated(cls, fits, domain_a, headers=HEADERS):
        return cls(domain_a / fits[SIZE_CORNER].unit.at_vdd, headers + 1)

    def core(self, corner, rail):
        unit = corner.unit
        return self.units * equations.domain_current(rail, corner.vdd, unit.i0, unit.n, corner.vt, unit.i_low,
                                                     unit.n_low)

    def off_switches(self, corner, drop):
        finger = corner.switch_off
        fingers = self.switches * fit.main_finger().fingers
        return fingers * equations.switch_off_current(drop, 0.0, finger.i0, finger.n, corner.vt)


def lvt_at(corner, length):
    """Return mu_cox and VTH at a length, interpolated in log L between the fitted lengths."""
    devices = sorted(corner.lvt, key=lambda device: device.l)
    if length <= devices[0].l:
        return devices[0].mu_cox, devices[0].vth
    if length >= devices[-1].l:
        return devices[-1].mu_cox, devices[-1].vth
    for low, high in zip(devices, devices[1:]):
        if low.l <= length <= high.l:
            share = math.log(length / low.l) / math.log(high.l / low.l)
            return (low.mu_cox + share * (high.mu_cox - low.mu_cox), low.vth + share * (high.vth - low.vth))
    raise SizeError(f"no fitted length brackets {length} um")


def step(value):
    return round(round(value / SIZE_STEP) * SIZE_STEP, 6)


def realise(ratio, strips=1):
    """Return the legal device or series stack nearest a W/L.

    A stack that will be folded into strips has a multiple of strips devices, so that every strip carries
    as many and the folded stack is as short as its total length allows.
    """
    w_min, l_max = LIMITS["w_min"], LIMITS["l_max"]
    if ratio <= 0 or not math.isfinite(ratio):
        raise SizeError(f"W/L {ratio:g} cannot be drawn")
    if isinstance(strips, bool) or not isinstance(strips, int) or strips < 1:
        raise SizeError(f"a stack folds into a whole number of strips, at least 1, not {strips!r}")
    if ratio >= w_min / LEAST_LENGTH:
        return ModeDevice(step(ratio * LEAST_LENGTH), LEAST_LENGTH)
    series = max(1, math.ceil(w_min / (ratio * l_max) - 1e-9))
    if series > 1:
        series = strips * math.ceil(series / strips)
    return ModeDevice(w_min, min(l_max, step(w_min / (ratio * series))), series)


def size(corner, domain, rail, strips=1):
    """Return the W/L and the device that park the rail at a share of VDD.

    Under a drop of VDD - VTH equation (5) gives W/L. Past it the device is saturated: its current is the
    peak of equation (1), and W/L is that which carries the domain's leakage, less the off switches', at
    that peak. The rail must lie strictly between 0 and VDD.
    """
    if not 0 < rail < 1:
        raise SizeError(f"a rail of {rail:g} of VDD is not between 0 and 1 of VDD")
    if rail < fit.UNIT_LEAST_RAIL:
        raise SizeError(f"a rail of {rail:g} of VDD is under the {fit.UNIT_LEAST_RAIL:g} of VDD from which "
                        f"equation (2) is fitted; give a rail of at least {fit.UNIT_LEAST_RAIL:g}")
    drop = corner.vdd * (1 - rail)
    device = ModeDevice(LIMITS["w_min"], LIMITS["l_max"])
    for _ in range(ROUNDS):
        mu_cox, vth = lvt_at(corner, device.l)
        core = domain.core(corner, corner.vdd - drop)
        switches = domain.off_switches(corner, drop)
        if core <= switches:
            raise SizeError(f"at a rail of {rail:g} of VDD the off main switches alone carry the domain's leakage "
                            f"({switches:.3e} A against {core:.3e} A); no mode device is needed")
        ratio = equations.width_over_length(core, switches, min(drop, corner.vdd - vth), corner.vdd, mu_cox, vth)
        found = realise(ratio, strips)
        if found == device:
            return ratio, device
        device = found
    raise SizeError(f"the size for a rail of {rail:g} of VDD did not settle in {ROUNDS} rounds")


def predict(corner, domain, device):
    """Return the rail that equation (5) predicts for a device, past VDD - VTH with the device saturated."""
    mu_cox, vth = lvt_at(corner, device.l)

    def excess(drop):
        mode = equations.mode_current(drop, corner.vdd, mu_cox, vth, device.ratio)
        return mode + domain.off_switches(corner, drop) - domain.core(corner, corner.vdd - drop)

    try:
        drop = brentq(excess, 1e-9, corner.vdd - 1e-9, xtol=1e-9)
    except ValueError as error:
        raise SizeError(f"no rail balances the mode device against the domain at {corner.name}: {error}") from None
    rail = corner.vdd - drop
    return Prediction(rail / corner.vdd, drop, drop >= corner.vdd - vth, rail < fit.UNIT_LEAST_RAIL * corner.vdd)


def drawn_modes(circuit=None):
    """Return each mode of a drawn multi-mode header (mmhead_2m by default) as a ModeDevice, keyed by its gate pin."""
    circuit = circuit or circuits.mmhead_2m()
    modes = {}
    for device in circuit.devices:
        if device.model == MODEL:
            modes.setdefault(device.gate, []).append(device)
    found = {}
    for pin, chain in modes.items():
        if len({(device.w, device.l) for device in chain}) != 1:
            raise SizeError(f"{circuit.name}: the devices on {pin} are not equal")
        found[pin] = ModeDevice(chain[0].w, chain[0].l, len(chain))
    return found


def parse_rails(texts):
    """Return {mode: share of VDD} from NAME=SHARE words."""
    rails = {}
    for text in texts:
        match = re.fullmatch(r"([A-Za-z]\w*)=(.+)", text)
        if not match:
            raise SizeError(f"--rail {text!r}: give it as NAME=SHARE, as dream=0.50")
        name, value = match.groups()
        try:
            share = float(value)
        except ValueError:
            raise SizeError(f"--rail {text!r}: {value!r} is not a number") from None
        if not math.isfinite(share) or not 0 < share < 1:
            raise SizeError(f"--rail {text!r}: a rail is a share of VDD between 0 and 1")
        if name in rails:
            raise SizeError(f"--rail {name} is given twice")
        rails[name] = share
    if not rails:
        raise SizeError("give at least one --rail NAME=SHARE")
    return rails


def parse_leakage(text):
    try:
        value = float(text)
    except ValueError:
        raise SizeError(f"--domain-ua {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise SizeError(f"--domain-ua {text!r}: the domain's leakage must be a positive number of uA")
    return value * 1e-6


def table(fits, domain, rails, strips=1):
    """Return the printed lines and the sizes of every mode; nothing is printed until all are sized."""
    sizing = fits[SIZE_CORNER]
    lines, sizes = [], {}
    for mode, rail in rails.items():
        try:
            ratio, device = size(sizing, domain, rail, strips)
        except SizeError as error:
            raise SizeError(f"{mode}: {error}") from None
        sizes[mode] = device
        lines.append(f"{mode}: rail {rail:g} of VDD at {SIZE_CORNER}, W/L {ratio:.5g} (1/{1 / ratio:.4g}), "
                     f"{device.describe()}")
        for name, corner in fits.items():
            found = predict(corner, domain, device)
            note = "".join(f"; {flag}" for flag in found.flags())
            lines.append(f"  {name}: equation (5) gives a rail of {found.rail:.3f} of VDD, "
                         f"a drop of {found.drop:.3f} V{note}")
    return lines, sizes


def sizes_text(sizes, argv):
    lines = [f"# Mode devices; written by python -m ogee.study size {' '.join(argv)}"]
    for mode, device in sizes.items():
        lines += ["", f"[{mode}]", f'model = "{MODEL}"', f"w = {device.w:g}", f"l = {device.l:g}",
                  f"series = {device.series}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m ogee.study size",
                                     description="Size a mode device for each target rail by equation (5).")
    parser.add_argument("--domain-ua", required=True, help="the domain's leakage at VDD at tt, worst-leak vector")
    parser.add_argument("--rail", action="append", default=[], help="NAME=SHARE of VDD, as dream=0.50")
    parser.add_argument("--headers", type=int, default=HEADERS, help="off header_x4 beside the mode cell")
    parser.add_argument("--strips", type=int, default=1,
                        help="strips a stack is folded into; a stack then has a multiple of this many devices")
    parser.add_argument("--fit", default=str(fit.FIT_FILE), help="the fitted parameters")
    parser.add_argument("--out", help="also write the sizes to this file")
    args = parser.parse_args(argv)

    try:
        leakage = parse_leakage(args.domain_ua)
        rails = parse_rails(args.rail)
        if args.headers < 0:
            raise SizeError(f"--headers {args.headers}: a count cannot be negative")
        if args.strips < 1:
            raise SizeError(f"--strips {args.strips}: a stack is drawn in at least one strip")
        fits = fit.load(args.fit)
        domain = Domain.rated(fits, leakage, args.headers)
        lines, sizes = table(fits, domain, rails, args.strips)
    except (SizeError, fit.FitError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1

    print(f"size: a domain of {leakage * 1e6:g} uA at VDD at {SIZE_CORNER} ({domain.units:.5g} unit blocks), "
          f"{args.headers} off header_x4 and the main switch")
    print("\n".join(lines))
    if args.out:
        Path(args.out).write_text(sizes_text(sizes, argv))
        print(f"size: wrote {args.out}")
    return 0
