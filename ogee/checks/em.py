"""Electromigration check of the switch cells."""

from ogee.rules import EM, TEMPLATE

COUNTS = ("kapwr_mcon", "kapwr_via", "vpwr_mcon")

# A capacity this close to the rated current still passes, so that float sums do not refuse an exact fit.
TOLERANCE = 1e-9


def read_count(counts, name):
    value = counts.get(name)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"electromigration: cut count {name} is {value!r}, not a whole number of cuts")
    return value


def check(rated_ma, counts, kapwr_width, rail_width):
    """Return one message per electromigration limit that the rated current exceeds."""
    cuts = {name: read_count(counts, name) for name in COUNTS}
    met1 = EM["met1_ma_per_um"]
    met2 = EM["met2_ma_per_um"]
    mcon = EM["mcon_ma"]
    via = EM["via_ma"]

    # The KAPWR track may be fed from one end only, so its whole width carries the rated current.
    paths = [
        ("KAPWR met2 track", kapwr_width * met2, f"{kapwr_width:.3f} um x {met2} mA/um"),
        ("VPWR met1 rail", rail_width * met1, f"{rail_width:.3f} um x {met1} mA/um"),
        ("KAPWR vias", cuts["kapwr_via"] * via, f"{cuts['kapwr_via']} x {via} mA"),
        ("KAPWR mcons", cuts["kapwr_mcon"] * mcon, f"{cuts['kapwr_mcon']} x {mcon} mA"),
        ("VPWR mcons", cuts["vpwr_mcon"] * mcon, f"{cuts['vpwr_mcon']} x {mcon} mA"),
    ]
    return [f"{path}: {rated_ma:.3f} mA needs more than {capacity}"
            for path, limit, capacity in paths if rated_ma > limit + TOLERANCE]


def check_cell(circuit, canvas):
    """Check a drawn switch cell at its rated current."""
    counts = getattr(canvas, "counts", None)
    if not counts:
        raise ValueError(f"electromigration: {circuit.name} was drawn without cut counts")
    if not circuit.rated_ma:
        raise ValueError(f"electromigration: {circuit.name} has no rated current")
    low, high = TEMPLATE["kapwr_y"]
    return check(circuit.rated_ma, counts, high - low, TEMPLATE["rail_width"])
