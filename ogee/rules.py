"""Rule table and cell template."""

GRID = 0.005
EPS = 1e-9   # tolerance of float comparisons, far under the grid


class RuleError(ValueError):
    """A drawn value breaks a kit rule or a device limit."""


# Kit rules, in um (areas in um^2), named as the kit's periphery rules and its Magic deck name them
KIT = {
    # poly
    "poly.1a": 0.15,    # width
    "poly.2": 0.21,     # spacing
    "poly.4": 0.075,    # poly to diffusion
    "poly.5": 0.055,    # poly to tap
    "poly.7": 0.25,     # diffusion past the gate
    "poly.8": 0.13,     # poly past the diffusion
    # diffusion and tap
    "difftap.1": 0.15,  # width
    "difftap.3": 0.27,  # spacing
    "difftap.8": 0.18,  # nwell around p-diffusion
    "difftap.9": 0.34,  # nwell to n-diffusion
    "difftap.10": 0.18,  # nwell around n-tap
    "difftap.11": 0.13,  # nwell to p-tap
    # implants
    "nsd.1": 0.38,      # width (psd.1 is equal)
    "nsd.2": 0.38,      # spacing
    "nsd.5a": 0.125,    # implant around diffusion or tap (psd.5a is equal)
    "nsd.10b": 0.07011,  # n-tap area
    "npc.1": 0.27,
    "npc.2": 0.27,
    "hvtp.1": 0.38,
    "hvtp.2": 0.38,
    "hvtp.3": 0.18,     # hvtp around the gate
    "hvtp.4": 0.36,     # hvt pfet to other pfet
    "lvtn.1a": 0.38,
    "lvtn.2": 0.38,
    "lvtn.3a": 0.36,    # lvt FET to other FET
    "lvtn.3b": 0.415,   # the same along source and drain
    "lvtn.4b": 0.18,    # lvtn around the gate
    "lvtn.9": 0.74,     # lvt FET to hvt FET
    "nwell.1": 0.84,
    "nwell.2a": 1.27,
    # local interconnect contact
    "licon.1": 0.17,    # size
    "licon.2": 0.17,    # spacing
    "licon.5a": 0.04,   # diffusion around its contact
    "licon.5c": 0.06,   # the same, on one pair of sides
    "licon.7": 0.12,    # tap around its contact, on one pair of sides
    "licon.8": 0.05,    # poly around its contact
    "licon.8a": 0.08,   # the same, on one pair of sides
    "licon.11": 0.055,  # diffusion contact to gate
    "licon.11a": 0.05,  # the same, inside areaid.sc
    "licon.13": 0.09,   # diffusion contact to npc
    "licon.14": 0.19,   # poly contact to diffusion
    "licon.9": 0.235,   # poly contact to p-diffusion (with psd.5a, as Magic checks it)
    "licon.15": 0.10,   # npc around a poly contact
    # local interconnect
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,       # li around a contact, on one pair of sides
    "li.6": 0.0561,
    # mcon and met1
    "ct.1": 0.17,
    "ct.2": 0.19,
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.4": 0.03,
    "m1.5": 0.06,
    "m1.6": 0.083,
    # via and met2
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,
    "via.5a": 0.085,
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,
    "m2.5": 0.085,
    "m2.6": 0.0676,
}

# Electromigration at 90 C, from the kit's technology LEF
EM = {
    "met1_ma_per_um": 2.8,
    "met2_ma_per_um": 2.8,
    "mcon_ma": 0.36,
    "via_ma": 0.29,
    "met4_ma_per_um": 6.8,
    "via2_ma": 0.48,
    "via3_ma": 0.48,
}

# Rated switch current for one unit of drive
UNIT_DRIVE_MA = 0.075

# Device limits of the kit's models: least W, least L, greatest L
DEVICES = {
    "nfet_01v8": {"w_min": 0.42, "l_min": 0.15, "l_max": 100.0, "kind": "n", "vt": ""},
    "nfet_01v8_lvt": {"w_min": 0.42, "l_min": 0.15, "l_max": 100.0, "kind": "n", "vt": "lvt"},
    "pfet_01v8": {"w_min": 0.42, "l_min": 0.15, "l_max": 100.0, "kind": "p", "vt": ""},
    "pfet_01v8_hvt": {"w_min": 0.42, "l_min": 0.15, "l_max": 100.0, "kind": "p", "vt": "hvt"},
    "pfet_01v8_lvt": {"w_min": 0.42, "l_min": 0.35, "l_max": 20.2, "kind": "p", "vt": "lvt"},
}

# Cell template: every y is measured from the cell's bottom edge
TEMPLATE = {
    "row_height": 4.08,
    "track_pitch": 0.34,
    "tracks": 12,
    "site": "ogee_site",
    "site_width": 0.46,
    "li_track_offset": 0.23,
    "rail_width": 0.48,         # met1 rails, centred on y = 0 and y = row_height
    "li_rail_width": 0.34,      # li1 under each rail
    "well_overhang": 0.19,      # nwell and implants past the rails, so flipped rows merge
    "nwell_y": 1.62,            # nwell bottom edge
    "nsdm_top": 1.225,          # n-implant band, from -well_overhang
    "psdm_bottom": 1.665,       # p-implant band, to row_height + well_overhang
    "ndiff_y": (0.36, 1.10),    # n-diffusion window
    "pdiff_y": (1.80, 3.71),    # p-diffusion window
    "ptap_y": (0.315, 1.10),    # p-tap window
    "ntap_y": (1.80, 3.72),     # n-tap window
    "pc_y": (1.37, 1.54),       # poly contacts
    "poly_bar_y": (1.29, 1.62),  # poly that joins gates in the contact band
    "band_li_y": (1.29, 1.62),  # li1 in the contact band (signal pins)
    "npc_y": (1.27, 1.64),
    "kapwr_y": (2.32, 3.12),    # the KAPWR met2 track
    "diff_edge": 0.135,         # least distance of diffusion or tap from a side edge
    "poly_edge": 0.105,
    "gate_edge": 0.37,          # keeps lvt and hvt gates of neighbours lvtn.9 apart
    "vt_edge": 0.19,            # hvtp and lvtn
    "li_edge": 0.085,
    "met_edge": 0.07,
    "tap_pitch_max": 28.0,      # logic rows: a tap at least this often
    # LU.3, the kit's greatest distance from an n-tap contact (its centre) to p-diffusion. It must hold inside
    # every switch-row cell, because the switch row has no tap cell.
    "latchup_um": 15.0,
}


def rule(name):
    """Return the value of a kit rule, by its kit name."""
    if name not in KIT:
        raise RuleError(f"unknown rule {name!r}")
    return KIT[name]


def require_min(name, value, what):
    """Refuse a value under the minimum that a kit rule sets."""
    least = rule(name)
    if value < least - EPS:
        raise RuleError(f"{what} is {value:.3f} um, under the {least:.3f} um of rule {name}")
    return value


def require_device(model, w, l):
    """Refuse a device size that the kit's models do not cover."""
    if model not in DEVICES:
        raise RuleError(f"unknown device model {model!r}")
    limits = DEVICES[model]
    if w < limits["w_min"] - EPS:
        raise RuleError(f"{model} W = {w:.3f} um is under the model's least W of {limits['w_min']} um")
    if l < limits["l_min"] - EPS:
        raise RuleError(f"{model} L = {l:.3f} um is under the model's least L of {limits['l_min']} um")
    if l > limits["l_max"] + EPS:
        raise RuleError(f"{model} L = {l:.3f} um is over the model's greatest L of {limits['l_max']} um")


def snap(value):
    """Round a coordinate to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def latchup_reach():
    """Return how far LU.3 reaches from the edge of an n-tap contact.

    The kit's Magic deck grows each contact by this much in square steps within nwell (14.915 um), which is
    latchup_um from the centre of a 0.17 um contact, and flags any p-diffusion left outside.
    """
    return snap(TEMPLATE["latchup_um"] - KIT["licon.1"] / 2)


def check_template():
    """Return the template relations that break a kit rule, as messages."""
    t = TEMPLATE
    r = KIT
    faults = []

    def need(ok, message):
        if not ok:
            faults.append(message)

    height = t["row_height"]
    need(abs(height - t["track_pitch"] * t["tracks"]) < EPS, "row height is not tracks x pitch")
    need(t["nwell_y"] - t["ndiff_y"][1] >= r["difftap.9"] - EPS, "nwell too near n-diffusion (difftap.9)")
    need(t["pdiff_y"][0] - t["nwell_y"] >= r["difftap.8"] - EPS, "nwell does not enclose p-diffusion (difftap.8)")
    need(t["ntap_y"][0] - t["nwell_y"] >= r["difftap.10"] - EPS, "nwell does not enclose n-tap (difftap.10)")
    need(t["nwell_y"] - t["ptap_y"][1] >= r["difftap.11"] - EPS, "p-tap too near nwell (difftap.11)")
    need(t["nsdm_top"] - t["ndiff_y"][1] >= r["nsd.5a"] - EPS, "n-implant does not enclose n-diffusion (nsd.5a)")
    need(t["pdiff_y"][0] - t["psdm_bottom"] >= r["nsd.5a"] - EPS, "p-implant does not enclose p-diffusion (psd.5a)")
    need(t["psdm_bottom"] >= t["nsdm_top"], "implant bands overlap")
    need(t["pc_y"][0] - t["ndiff_y"][1] >= r["licon.14"] - EPS, "poly contact too near n-diffusion (licon.14)")
    need(t["pdiff_y"][0] - t["pc_y"][1] >= r["licon.9"] - EPS, "poly contact too near p-diffusion (licon.9)")
    need(t["pc_y"][1] - t["pc_y"][0] >= r["licon.1"] - EPS, "poly contact under size (licon.1)")
    need(t["pc_y"][0] - t["npc_y"][0] >= r["licon.15"] - EPS, "npc does not enclose poly contact (licon.15)")
    need(t["npc_y"][1] - t["pc_y"][1] >= r["licon.15"] - EPS, "npc does not enclose poly contact (licon.15)")
    need(t["pc_y"][0] - t["poly_bar_y"][0] >= r["licon.8a"] - EPS, "poly bar does not enclose contact (licon.8a)")
    need(t["poly_bar_y"][1] - t["pc_y"][1] >= r["licon.8a"] - EPS, "poly bar does not enclose contact (licon.8a)")
    need(t["pdiff_y"][0] - t["poly_bar_y"][1] >= r["poly.4"] - EPS, "poly bar too near p-diffusion (poly.4)")
    need(t["poly_bar_y"][0] - t["ptap_y"][1] >= r["poly.5"] - EPS, "poly bar too near p-tap (poly.5)")
    need(t["band_li_y"][1] - t["band_li_y"][0] >= r["li.1"] - EPS, "band li under width (li.1)")
    need(t["ptap_y"][0] - t["well_overhang"] >= r["nsd.5a"] - EPS, "p-tap implant patch too short (psd.5a)")
    need(2 * t["well_overhang"] >= r["nsd.1"] - EPS, "implant strip under the rail is under width (nsd.1)")
    need(2 * t["diff_edge"] >= r["difftap.3"] - EPS, "diffusion edge margin under half of difftap.3")
    need(2 * t["poly_edge"] >= r["poly.2"] - EPS, "poly edge margin under half of poly.2")
    need(2 * t["gate_edge"] >= r["lvtn.9"] - EPS, "gate edge margin under half of lvtn.9")
    need(2 * t["vt_edge"] >= r["hvtp.2"] - EPS, "threshold implant margin under half of hvtp.2")
    need(2 * t["li_edge"] >= r["li.3"] - EPS, "li margin under half of li.3")
    need(2 * t["met_edge"] >= r["m1.2"] - EPS, "metal margin under half of m1.2")
    need(height - t["vt_edge"] - t["pdiff_y"][1] >= r["hvtp.3"] - EPS, "threshold implant does not enclose the gate (hvtp.3)")
    need(t["pdiff_y"][0] - t["nwell_y"] >= r["lvtn.4b"] - EPS, "threshold implant does not enclose the gate (lvtn.4b)")
    need(t["kapwr_y"][1] - t["kapwr_y"][0] >= 0.6 - EPS, "KAPWR track narrower than 0.6 um")
    via_overhang = r["via.5a"] - r["m2.4"]
    need(t["kapwr_y"][0] - via_overhang - t["rail_width"] / 2 >= r["m1.2"] - EPS,
         "KAPWR via pads too near the VGND rail (m1.2)")
    need(height - t["rail_width"] / 2 - t["kapwr_y"][1] - via_overhang >= r["m1.2"] - EPS,
         "KAPWR via pads too near the VPWR rail (m1.2)")
    need(2 * t["nwell_y"] >= r["nwell.2a"] - EPS, "rows facing across VGND bring nwells too close (nwell.2a)")
    need(t["tap_pitch_max"] / 2 <= t["latchup_um"], "tap pitch leaves diffusion past the latch-up distance")
    for key, value in t.items():
        values = value if isinstance(value, tuple) else (value,)
        for number in values:
            if isinstance(number, float) and key not in ("tap_pitch_max", "latchup_um"):
                need(on_grid(number), f"template {key} = {number} is off the {GRID} um grid")
    return faults
