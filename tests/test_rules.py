"""Rule table and template tests."""

import ast
import os
import re
from dataclasses import replace
from pathlib import Path

import pytest

from ogee import build, circuits
from ogee.cells import logic
from ogee.rules import GRID, KIT, TEMPLATE, RuleError, check_template, require_device, require_min

ROOT = Path(__file__).resolve().parent.parent
T = TEMPLATE

# template relation: (name, key, index, limit, side, text that the fault must hold)
# side "least" means the value may not go under the limit, "most" that it may not go over it.
RELATIONS = [
    ("row height", "row_height", None, lambda: T["track_pitch"] * T["tracks"], "most",
     "row height is not tracks x pitch"),
    ("difftap.9", "nwell_y", None, lambda: T["ndiff_y"][1] + KIT["difftap.9"], "least", "(difftap.9)"),
    ("difftap.8", "pdiff_y", 0, lambda: T["nwell_y"] + KIT["difftap.8"], "least", "(difftap.8)"),
    ("difftap.10", "ntap_y", 0, lambda: T["nwell_y"] + KIT["difftap.10"], "least", "(difftap.10)"),
    ("difftap.11", "ptap_y", 1, lambda: T["nwell_y"] - KIT["difftap.11"], "most", "(difftap.11)"),
    ("nsd.5a", "nsdm_top", None, lambda: T["ndiff_y"][1] + KIT["nsd.5a"], "least", "(nsd.5a)"),
    ("psd.5a", "psdm_bottom", None, lambda: T["pdiff_y"][0] - KIT["nsd.5a"], "most",
     "p-implant does not enclose p-diffusion (psd.5a)"),
    ("implant bands", "psdm_bottom", None, lambda: T["nsdm_top"], "least", "implant bands overlap"),
    ("licon.14", "pc_y", 0, lambda: T["ndiff_y"][1] + KIT["licon.14"], "least", "(licon.14)"),
    ("licon.9", "pc_y", 1, lambda: T["pdiff_y"][0] - KIT["licon.9"], "most", "(licon.9)"),
    ("licon.1", "pc_y", 1, lambda: T["pc_y"][0] + KIT["licon.1"], "least", "(licon.1)"),
    ("licon.15 below", "npc_y", 0, lambda: T["pc_y"][0] - KIT["licon.15"], "most", "(licon.15)"),
    ("licon.15 above", "npc_y", 1, lambda: T["pc_y"][1] + KIT["licon.15"], "least", "(licon.15)"),
    ("licon.8a below", "poly_bar_y", 0, lambda: T["pc_y"][0] - KIT["licon.8a"], "most", "(licon.8a)"),
    ("licon.8a above", "poly_bar_y", 1, lambda: T["pc_y"][1] + KIT["licon.8a"], "least", "(licon.8a)"),
    ("poly.4", "poly_bar_y", 1, lambda: T["pdiff_y"][0] - KIT["poly.4"], "most", "(poly.4)"),
    ("poly.5", "poly_bar_y", 0, lambda: T["ptap_y"][1] + KIT["poly.5"], "least", "(poly.5)"),
    ("li.1", "band_li_y", 1, lambda: T["band_li_y"][0] + KIT["li.1"], "least", "(li.1)"),
    ("p-tap patch", "ptap_y", 0, lambda: T["well_overhang"] + KIT["nsd.5a"], "least",
     "p-tap implant patch too short (psd.5a)"),
    ("nsd.1", "well_overhang", None, lambda: KIT["nsd.1"] / 2, "least", "(nsd.1)"),
    ("difftap.3", "diff_edge", None, lambda: KIT["difftap.3"] / 2, "least", "difftap.3"),
    ("poly.2", "poly_edge", None, lambda: KIT["poly.2"] / 2, "least", "poly.2"),
    ("lvtn.9", "gate_edge", None, lambda: KIT["lvtn.9"] / 2, "least", "lvtn.9"),
    ("hvtp.2", "vt_edge", None, lambda: KIT["hvtp.2"] / 2, "least", "hvtp.2"),
    ("li.3", "li_edge", None, lambda: KIT["li.3"] / 2, "least", "li.3"),
    ("m1.2", "met_edge", None, lambda: KIT["m1.2"] / 2, "least", "m1.2"),
    ("hvtp.3", "pdiff_y", 1, lambda: T["row_height"] - T["vt_edge"] - KIT["hvtp.3"], "most", "(hvtp.3)"),
    ("lvtn.4b", "nwell_y", None, lambda: T["pdiff_y"][0] - KIT["lvtn.4b"], "most", "(lvtn.4b)"),
    ("KAPWR width", "kapwr_y", 1, lambda: T["kapwr_y"][0] + 0.6, "least", "KAPWR track narrower than 0.6 um"),
    ("m1.2 to VGND", "kapwr_y", 0,
     lambda: T["rail_width"] / 2 + KIT["m1.2"] + KIT["via.5a"] - KIT["m2.4"], "least",
     "KAPWR via pads too near the VGND rail (m1.2)"),
    ("m1.2 to VPWR", "kapwr_y", 1,
     lambda: T["row_height"] - T["rail_width"] / 2 - KIT["m1.2"] - KIT["via.5a"] + KIT["m2.4"], "most",
     "KAPWR via pads too near the VPWR rail (m1.2)"),
    ("nwell.2a", "nwell_y", None, lambda: KIT["nwell.2a"] / 2, "least", "(nwell.2a)"),
    ("latch-up", "tap_pitch_max", None, lambda: 2 * T["latchup_um"], "most", "latch-up distance"),
]

# Magic spells some of the kit's rule names its own way
MAGIC_NAMES = {"difftap.": "diff/tap.", "m1.": "met1.", "m2.": "met2.", "ct.": "mcon."}

# rules whose plain Magic statement is compared with the table
COMPARED = [
    "poly.1a", "poly.2", "poly.4", "poly.5", "poly.7", "poly.8",
    "difftap.1", "difftap.3", "difftap.8", "difftap.9", "difftap.10", "difftap.11",
    "hvtp.4", "lvtn.3a", "lvtn.9", "nwell.1", "nwell.2a",
    "licon.1", "licon.2", "licon.5a", "licon.5c", "licon.7", "licon.8", "licon.8a", "licon.11", "licon.14",
    "li.1", "li.3", "li.5",
    "ct.1", "ct.2", "m1.1", "m1.2", "m1.4", "m1.5", "m2.1", "m2.2",
]

PLAIN = {"width", "spacing", "surround", "overhang"}


def set_value(monkeypatch, key, index, value):
    if index is None:
        monkeypatch.setitem(TEMPLATE, key, value)
    else:
        pair = list(TEMPLATE[key])
        pair[index] = value
        monkeypatch.setitem(TEMPLATE, key, tuple(pair))


def naming(faults, text):
    return [fault for fault in faults if text in fault]


def test_template_has_no_faults():
    assert check_template() == []


@pytest.mark.parametrize("name, key, index, limit, side, text", RELATIONS, ids=[r[0] for r in RELATIONS])
def test_template_relation_at_and_past_its_limit(monkeypatch, name, key, index, limit, side, text):
    edge = round(limit(), 4)
    past = round(edge - GRID if side == "least" else edge + GRID, 4)

    # at the limit
    set_value(monkeypatch, key, index, edge)
    at_limit = check_template()
    print(f"{name}: {key} = {edge} gives {at_limit}")
    assert naming(at_limit, text) == []

    # one grid step past it
    set_value(monkeypatch, key, index, past)
    faults = check_template()
    print(f"{name}: {key} = {past} gives {faults}")
    assert naming(faults, text)


def test_template_value_off_grid(monkeypatch):
    monkeypatch.setitem(TEMPLATE, "nwell_y", 1.621)
    assert naming(check_template(), "nwell_y = 1.621 is off the 0.005 um grid")


def test_require_min_gate_length():
    with pytest.raises(RuleError, match=r"poly\.1a"):
        require_min("poly.1a", 0.145, "gate length")
    assert require_min("poly.1a", 0.15, "gate length") == 0.15


@pytest.mark.parametrize("w, l, limit", [(0.42, 0.30, "0.35"), (0.41, 0.35, "0.42"), (0.42, 20.25, "20.2")])
def test_require_device_refuses_outside_the_model(w, l, limit):
    with pytest.raises(RuleError) as error:
        require_device("pfet_01v8_lvt", w, l)
    print(f"pfet_01v8_lvt W={w} L={l}: {error.value}")
    assert "pfet_01v8_lvt" in str(error.value)
    assert limit in str(error.value)


@pytest.mark.parametrize("w, l", [(0.42, 0.35), (0.42, 20.2)])
def test_require_device_accepts_the_model_limits(w, l):
    require_device("pfet_01v8_lvt", w, l)


def test_unknown_model_refused():
    with pytest.raises(RuleError, match="nokit"):
        require_device("nokit_pfet", 1.0, 0.15)


def short_gate_inverter():
    circuit = circuits.inv_1()
    circuit.devices = [replace(circuit.device("MN"), l=0.14), circuit.device("MP")]
    return circuit


def test_short_gate_refused_by_draw():
    with pytest.raises(RuleError) as error:
        build.draw(short_gate_inverter())
    print(f"inv_1 with L = 0.14: {error.value}")
    assert "poly.1a" in str(error.value) or "least L of 0.15" in str(error.value)


def test_short_gate_refused_by_drawing_code():
    with pytest.raises(RuleError, match=r"poly\.1a"):
        logic.inv_1(short_gate_inverter())


def drawing_sources():
    return [ROOT / "ogee" / "draw.py"] + sorted((ROOT / "ogee" / "cells").glob("*.py"))


def test_drawing_code_holds_no_bare_dimension():
    found = []
    for path in drawing_sources():
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if not isinstance(node, ast.Constant) or isinstance(node.value, bool):
                continue
            if isinstance(node.value, float) or (isinstance(node.value, int) and not 0 <= node.value <= 4):
                found.append(f"{path.relative_to(ROOT)}:{node.lineno}: {node.value!r}")
        print(f"{path.relative_to(ROOT)}: read")
    assert found == [], "bare numbers in the drawing code:\n" + "\n".join(found)


def off_grid(value):
    return abs(value / GRID - round(value / GRID)) > 1e-6


@pytest.mark.parametrize("name", circuits.CELLS)
def test_every_vertex_on_grid(name):
    canvas = build.draw(circuits.circuit(name))
    points = [tuple(point) for polygon in canvas.cell.polygons for point in polygon.points]
    points += [tuple(label.origin) for label in canvas.cell.labels]
    print(f"{name}: {len(points)} points")
    assert points
    assert [point for point in points if off_grid(point[0]) or off_grid(point[1])] == []


def magic_statements():
    """Return the deck's statements, with backslash continuations joined."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's Magic deck cannot be read")
    deck = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    if not deck.is_file():
        pytest.fail(f"no Magic deck at {deck}; set PDK_ROOT to the kit's root")
    statements = []
    pending = ""
    for line in deck.read_text().splitlines():
        if line.rstrip().endswith("\\"):
            pending += line.rstrip()[:-1] + " "
        else:
            statements.append(pending + line)
            pending = ""
    return statements


def magic_name(name):
    for table, magic in MAGIC_NAMES.items():
        if name.startswith(table):
            return magic + name[len(table):]
    return name


def plain_numbers(statement):
    """Return the number of a plain width, spacing or surround statement, or None."""
    words = statement.split('"')[0].split()
    numbers = [word for word in words if re.fullmatch(r"\d+", word)]
    if not words or words[0] not in PLAIN or len(numbers) != 1:
        return None
    return int(numbers[0])


def test_table_agrees_with_magic_deck():
    statements = magic_statements()
    compared = {}
    for name, value in KIT.items():
        tag = f"({magic_name(name)})"
        numbers = [plain_numbers(s) for s in statements if re.search(re.escape(tag) + r'\s*"', s)]
        numbers = [number for number in numbers if number is not None]
        if numbers:
            compared[name] = (round(value * 1000), sorted(set(numbers)))

    # Magic keeps separate values for SRAM, SONOS and resistor devices, so one statement must carry the table's.
    for name, (table, deck) in compared.items():
        print(f"{name} as {magic_name(name)}: table {table}, deck {deck}")
    print(f"not compared: {', '.join(name for name in KIT if name not in compared)}")
    disagreements = [f"{name}: table {table}, deck {deck}" for name, (table, deck) in compared.items()
                     if table not in deck]
    assert disagreements == []
    assert sorted(compared) == sorted(COMPARED)
