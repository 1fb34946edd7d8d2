"""Series stacks of equal devices."""

import math
from dataclasses import dataclass

from ogee import layers
from ogee.cells.fingers import contact_reach, gate_drop, kapwr_strap, li_strip, vpwr_strap
from ogee.draw import nearest_track, poly_contact
from ogee.rules import EPS, GRID, KIT, TEMPLATE, RuleError, snap

T = TEMPLATE

# The p-diffusion window holds three strips of the narrowest device, difftap.3 apart
MAX_STRIPS = 3


@dataclass(frozen=True)
class Plan:
    """Where a stack's strips, contact columns and gates lie, before anything is drawn.

    The current enters at the source column of the bottom strip, runs through the strips in turn, joined
    end to end by li1 jumpers, and leaves at the drain column of the top strip.
    """
    per_strip: int
    bottoms: tuple
    width: float
    gates: tuple
    source: float
    far: float
    drain: float
    left: float
    right: float

    @property
    def strips(self):
        return len(self.bottoms)

    @property
    def top(self):
        return self.bottoms[-1] + self.width

    def ends(self, strip):
        """Return the x of a strip's entry and exit columns; even strips run left to right."""
        near = self.drain if strip == self.strips - 1 and self.strips % 2 == 0 else self.source
        return (near, self.far) if strip % 2 == 0 else (self.far, near)


def fold(count, max_strips=MAX_STRIPS):
    """Return the devices on each strip: the fewest on one strip that share the stack equally among the strips."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise RuleError(f"a series stack needs a whole number of devices, at least 1, not {count!r}")
    if isinstance(max_strips, bool) or not isinstance(max_strips, int) or max_strips < 1:
        raise RuleError(f"a series stack is drawn in a whole number of strips, at least 1, not {max_strips!r}")
    per_strip = next(number for number in range(1, count + 1)
                     if count % number == 0 and count // number <= max_strips)
    return [per_strip] * (count // per_strip)


def strip_bottoms(strips, width, window=None):
    """Return the bottom edges of strips spread over the p-diffusion window, difftap.3 apart at least."""
    low, high = window or T["pdiff_y"]
    if width > high - low + EPS:
        raise RuleError(f"a strip {width:g} um wide does not fit the p-diffusion window of {high - low:.3f} um")
    if strips == 1:
        return (low,)
    gap = (high - low - strips * width) / (strips - 1)
    if gap < KIT["difftap.3"] - EPS:
        raise RuleError(f"{strips} strips {width:g} um wide do not fit the p-diffusion window of "
                        f"{high - low:.3f} um with {KIT['difftap.3']} um between them (difftap.3)")
    pitch = math.floor((width + gap) / GRID + EPS) * GRID
    return tuple(snap(low + k * pitch) for k in range(strips))


def drain_shift():
    """Distance of the drain column past the source column where both end the stack on one side.

    A KAPWR strap and a VPWR strap side by side need m1.2 between them, and their li1 needs li.3.
    """
    kapwr = KIT["via.1a"] / 2 + KIT["via.4a"]
    vpwr = KIT["ct.1"] / 2 + KIT["m1.4"]
    least = max(kapwr + vpwr + KIT["m1.2"], KIT["licon.1"] + KIT["li.3"])
    return snap(math.ceil(least / GRID - EPS) * GRID)


def gate_row(x0, count, length):
    """Return the spans of count gates from x0, each poly.2 from the next."""
    spans = []
    for _ in range(count):
        spans.append((snap(x0), snap(x0 + length)))
        x0 = spans[-1][1] + KIT["poly.2"]
    return tuple(spans)


def plan(count, w, l, x_left, max_strips=MAX_STRIPS):
    """Place a stack of count devices of w/l from x_left, folded into at most max_strips strips."""
    per_strip = fold(count, max_strips)
    bottoms = strip_bottoms(len(per_strip), w)
    reach = contact_reach()
    gap = KIT["licon.1"] / 2 + KIT["licon.11"]

    # the drain moves past the source where both fall on the left
    drain = snap(x_left + reach)
    source = snap(drain + drain_shift()) if len(per_strip) % 2 == 0 else drain
    gates = gate_row(source + gap, per_strip[0], l)
    far = snap(gates[-1][1] + gap)
    return Plan(per_strip[0], bottoms, w, gates, source, far, drain, snap(drain - reach), snap(far + reach))


def series_stack(cv, chain, x_left, max_strips=MAX_STRIPS):
    """Draw a chain of equal devices from KAPWR to VPWR as one series stack; return its plan.

    Gates of strips one above another are one poly plate, since every gate of the stack is on the mode pin.
    """
    sizes = {(device.w, device.l) for device in chain}
    if len(sizes) != 1:
        raise RuleError(f"{cv.name}: the devices of a series stack must be equal, not {sorted(sizes)}")
    w, l = sizes.pop()
    found = plan(len(chain), w, l, x_left, max_strips)
    reach = contact_reach()

    # diffusion and contacts of each strip, joined to the next strip at its exit
    strips = []
    for index, bottom in enumerate(found.bottoms):
        entry, exit_ = found.ends(index)
        x0, x1 = sorted((entry, exit_))
        cv.rect(layers.DIFF, x0 - reach, bottom, x1 + reach, bottom + w)
        strips.append({x: li_strip(cv, x, bottom, bottom + w) for x in (entry, exit_)})
    for index in range(found.strips - 1):
        _, exit_ = found.ends(index)
        low, high = strips[index][exit_], strips[index + 1][exit_]
        cv.rect(layers.LI1, low[0], low[1], low[2], high[3])

    # source to KAPWR, drain to VPWR
    kapwr_strap(cv, found.source, strips[0][found.source])
    _, drain = found.ends(found.strips - 1)
    vpwr_strap(cv, drain, strips[-1][drain])

    # gate plates over every strip, tied to one poly contact on the mode pin
    for g0, g1 in found.gates:
        cv.rect(layers.POLY, g0, found.bottoms[0] - KIT["poly.8"], g1, found.top + KIT["poly.8"])
    x = gate_contact_x(found.gates)
    poly_contact(cv, x)
    drop_to_contact(cv, found.gates, x, found.bottoms[0])
    mode_pin(cv, chain[0].gate, x)
    return found


def gate_contact_x(gates):
    """Return the x of a chain's poly contact: on a li1 track if the contact's poly fits there."""
    half = KIT["licon.1"] / 2 + KIT["licon.8"]
    g0, g1 = gates[0][0], gates[-1][1]
    x = nearest_track((g0 + g1) / 2)
    if x - half < g0 or x + half > g1:
        x = snap((g0 + g1) / 2)
    return x


def drop_to_contact(cv, gates, x, y_diff):
    """Join a chain's gates to its poly contact at x: one gate by a drop, more by a poly bar under them all."""
    if len(gates) == 1:
        half = KIT["licon.1"] / 2 + KIT["licon.8"]
        cv.rect(layers.POLY, x - half, T["poly_bar_y"][1] - KIT["licon.8"], x + half, y_diff - KIT["poly.8"])
        return
    for g0, g1 in gates:
        gate_drop(cv, (g0 + g1) / 2, g1 - g0, y_diff)
    bar = T["poly_bar_y"]
    cv.rect(layers.POLY, gates[0][0], bar[0], gates[-1][1], bar[1])


def mode_pin(cv, net, x):
    """Pin a mode input whose contact sits off a track, by widening its li1 to the nearest track."""
    track = nearest_track(x)
    half = KIT["li.1"] / 2
    band = T["band_li_y"]
    cv.rect(layers.LI1, min(x, track) - half, band[0], max(x, track) + half, band[1])
    cv.track_pin(net, track, *band)
