"""Electromigration check tests."""

import math

import gdstk
import pytest

from ogee import build, circuits, layers
from ogee.cells import stack
from ogee.checks import em
from ogee.rules import EM, KIT, TEMPLATE

T = TEMPLATE
RATED = em.rated_cells()

# relative step of a current past and under a capacity
STEP = 1e-3

# a cut this far either side of a column's x reaches past its strap and stops short of its neighbours' straps
SIDE = 0.2

# header_x1's columns from left to right: sources on KAPWR at 0, 2 and 4, drains on VPWR at 1 and 3
INNER_SOURCE = 2
INNER_DRAIN = 1


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    out = tmp_path_factory.mktemp("built")
    print(f"building {', '.join(RATED)}")
    build.build([circuits.circuit(name) for name in RATED], out)
    return out / "gds"


@pytest.fixture(scope="module")
def clean_x1(library):
    return em.read_switch(library / "ogee__header_x1.gds")


def on_layer(shape, pair):
    if isinstance(shape, gdstk.Label):
        return (shape.layer, shape.texttype) == pair
    return (shape.layer, shape.datatype) == pair


def centre(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (x0 + x1) / 2, (y0 + y1) / 2


def cuts_at(top, pair, x):
    """Return the shapes of one layer centred on x, from the bottom up."""
    found = [polygon for polygon in top.polygons if on_layer(polygon, pair) and abs(centre(polygon)[0] - x) < 1e-3]
    return sorted(found, key=lambda polygon: centre(polygon)[1])


def cut(top, pair, *boxes):
    """Cut boxes out of every shape of one layer."""
    shapes = [polygon for polygon in top.polygons if on_layer(polygon, pair)]
    top.remove(*shapes)
    holes = [gdstk.rectangle(box[:2], box[2:]) for box in boxes]
    top.add(*gdstk.boolean(shapes, holes, "not", layer=pair[0], datatype=pair[1]))


def narrow(top, x, low, high, width):
    """Narrow the met1 strap over column x to a width centred on x, between low and high."""
    cut(top, layers.MET1, (x - SIDE, low, x - width / 2, high), (x + width / 2, low, x + SIDE, high))


def edited(library, tmp_path, cell, change):
    """Write a copy of a built cell's GDS with one change; return the copy's path."""
    source = gdstk.read_gds(str(library / f"ogee__{cell}.gds"))
    change(source, source.top_level()[0])
    path = tmp_path / f"ogee__{cell}.gds"
    source.write_gds(str(path))
    return path


def limit_of(switch, net, path, x=None):
    return next(limit for limit in em.limits(switch)
                if limit.net == net and limit.path == path and (x is None or abs(limit.x - x) < 1e-6))


def on_column(messages, net, x):
    return [message for message in messages if message.startswith(f"{net} column at x = {x:.3f} um")]


# rated cells

def test_rated_cells_are_the_switches():
    print(f"rated cells: {RATED}")
    assert RATED == pytest.approx({"header_x1": 0.075, "header_x4": 0.3, "header_x16": 1.2, "mmhead_2m": 0.3,
                                   "mmhead_4m": 0.3})


@pytest.mark.parametrize("name", list(RATED))
def test_rated_cell_passes_at_its_rating(library, name):
    switch = em.read_switch(library / f"ogee__{name}.gds")
    print(em.summary(switch, RATED[name]))
    assert em.check(switch, RATED[name]) == []


def test_mode_devices_take_a_negligible_share(library):
    switch = em.read_switch(library / "ogee__mmhead_2m.gds")
    # the main switch's diffusion ends before x = 8 um, and the mode row starts past it
    main = [column for column in switch.columns if column.x < 8.0]
    modes = [column for column in switch.columns if column.x > 8.0]
    print(f"mmhead_2m: main columns {len(main)}, mode columns {[(c.net, c.x, c.share) for c in modes]}")
    assert len(main) == 17 and len(modes) == 3
    assert all(column.share < 1e-3 for column in modes)


# folded stacks

def test_stack_jumpers_are_inner_nodes(library):
    switch = em.read_switch(library / "ogee__mmhead_4m.gds")
    inner = [column for column in switch.columns if column.net is None]
    print(f"mmhead_4m: {len(switch.columns)} columns, inner at {[round(column.x, 3) for column in inner]}")

    # each three-strip stack has four contact columns joined by its two li1 jumpers
    assert len(inner) == 8
    assert all(column.share == 0 and column.mcons == 0 for column in inner)
    assert em.check(switch, RATED["mmhead_4m"]) == []


def test_jumper_with_an_mcon_is_checked_as_a_supply_column(library, tmp_path):
    clean = em.read_switch(library / "ogee__mmhead_4m.gds")
    top_jumper = max((column for column in clean.columns if column.net is None), key=lambda column: column.x)

    # put an mcon on the dream stack's right jumper, at its middle strip, which no met1 strap covers
    def change(source, top):
        size = KIT["ct.1"]
        y = stack.strip_bottoms(3, 0.42)[1] + 0.21
        top.add(gdstk.rectangle((top_jumper.x - size / 2, y - size / 2), (top_jumper.x + size / 2, y + size / 2),
                                layer=layers.MCON[0], datatype=layers.MCON[1]))

    path = edited(library, tmp_path, "mmhead_4m", change)
    with pytest.raises(em.LayoutError, match="lies on no met1 strap"):
        em.read_switch(path)


def test_source_column_without_mcons_is_not_taken_for_a_jumper(library, tmp_path, clean_x1):
    path = tmp_path / "ogee__header_x1.gds"
    drop_layer(layers.MCON, INNER_SOURCE)(library, path, clean_x1.columns)
    switch = em.read_switch(path)
    column = switch.columns[INNER_SOURCE]
    print(f"header_x1 without the mcons of x = {column.x:.3f} um: {column.net}, {column.mcons} mcons")
    assert column.net == "KAPWR" and column.mcons == 0
    assert on_column(em.check(switch, RATED["header_x1"]), "KAPWR", column.x)


# hand calculation

def test_header_x1_cuts_match_a_hand_count(clean_x1):
    # Four fingers give five columns: sources at 0, 2 and 4 on KAPWR, drains at 1 and 3 on VPWR. The n-tap at
    # the left edge has a KAPWR strap of its own, but it sits on tap, not p-diffusion, and carries no switch
    # current. Each source's vias fill the KAPWR track less m2.4 at each side, 2.375 to 3.065 um, and at a
    # pitch of 0.15 + 0.17 um that holds 2. The 1.91 um finger holds licons in 1.91 - 2 x 0.06 = 1.79 um at a
    # 0.34 um pitch, 5 of them, and their li1 strip (li.5 past the end licons, 1.69 um) holds mcons at a pitch
    # of 0.17 + 0.19 um, again 5. A drain's li1 runs up into the rail's li1, but the rail's own mcon above it is
    # not the drain's.
    low, high = T["kapwr_y"]
    via_room = high - low - 2 * KIT["m2.4"]
    vias = math.floor((via_room - KIT["via.1a"]) / (KIT["via.1a"] + KIT["via.2"]) + 1e-9) + 1
    licon_room = circuits.MAIN_FINGER_W - 2 * KIT["licon.5c"]
    licons = math.floor((licon_room - KIT["licon.1"]) / (KIT["licon.1"] + KIT["licon.2"]) + 1e-9) + 1
    strip = licons * KIT["licon.1"] + (licons - 1) * KIT["licon.2"] + 2 * KIT["li.5"]
    mcons = math.floor((strip - KIT["ct.1"]) / (KIT["ct.1"] + KIT["ct.2"]) + 1e-9) + 1
    print(f"by hand: via room {via_room:.3f} um, {vias} vias; {licons} licons, li1 strip {strip:.3f} um, "
          f"{mcons} mcons")
    assert (vias, licons, mcons) == (2, 5, 5)

    found = [(column.net, column.mcons, column.vias) for column in clean_x1.columns]
    print(f"read: {found}")
    assert found == [("KAPWR", 5, 2), ("VPWR", 5, 0), ("KAPWR", 5, 2), ("VPWR", 5, 0), ("KAPWR", 5, 2)]
    assert limit_of(clean_x1, "KAPWR", "vias in all").amount == 3 * vias
    assert limit_of(clean_x1, "KAPWR", "mcons in all").amount == 3 * mcons
    assert limit_of(clean_x1, "VPWR", "mcons in all").amount == 2 * mcons

    # equal fingers, so the end sources carry one finger's share and the others two
    assert [column.share for column in clean_x1.columns] == pytest.approx([0.25, 0.5, 0.5, 0.5, 0.25])
    assert clean_x1.track_width == pytest.approx(high - low)
    assert clean_x1.rail_width == pytest.approx(T["rail_width"])


# a removed via

def test_header_x16_fails_without_a_via_its_strap_needed(library, tmp_path):
    clean = em.read_switch(library / "ogee__header_x16.gds")
    column = [column for column in clean.columns if column.net == "KAPWR"][1]

    # 64 equal fingers, and an inner source feeds two of them
    share = 2 / (circuits.MAIN_FINGERS_PER_DRIVE * 16)
    current = EM["via_ma"] / share * 1.01
    print(f"header_x16: source at x = {column.x:.3f} um carries {share:.4f} of the current; {current:.3f} mA "
          f"puts {share * current:.4f} mA through its vias")
    assert column.share == pytest.approx(share)
    assert column.vias == 2

    def drop_via(source, top):
        top.remove(cuts_at(top, layers.VIA, column.x)[-1])

    damaged = em.read_switch(edited(library, tmp_path, "header_x16", drop_via))
    failures = em.check(damaged, current)
    print(f"without a via: {on_column(failures, 'KAPWR', column.x)}")
    assert [item.vias for item in damaged.columns if item.x == column.x] == [1]
    assert any(message.startswith(f"KAPWR column at x = {column.x:.3f} um, vias:") for message in failures)

    # the clean cell has no via message for that column at the same current
    assert not [message for message in em.check(clean, current)
                if message.startswith(f"KAPWR column at x = {column.x:.3f} um, vias")]


# a narrowed strap

# y ranges clear of the cuts: between a source's two lowest mcons, between its two top mcons, which lie above its
# vias, and between a drain's top mcon and the rail
NARROWED = {"KAPWR": (INNER_SOURCE, 2.13, 2.30), "KAPWR above its vias": (INNER_SOURCE, 3.21, 3.38),
            "VPWR": (INNER_DRAIN, 3.62, 3.80)}


@pytest.mark.parametrize("case", list(NARROWED))
def test_narrowed_strap_fails_past_its_share(library, tmp_path, clean_x1, case):
    index, low, high = NARROWED[case]
    net = case.split()[0]
    x = clean_x1.columns[index].x
    path = edited(library, tmp_path, "header_x1", lambda source, top: narrow(top, x, low, high, 0.1))
    damaged = em.read_switch(path)
    limit = limit_of(damaged, net, "met1 strap", x)
    print(f"{net} strap at x = {x:.3f} um narrowed to {limit.amount:.3f} um: full at {limit.cell_limit:.4f} mA")
    assert limit.amount == pytest.approx(0.1)

    # just past
    failures = on_column(em.check(damaged, limit.cell_limit * (1 + STEP)), net, x)
    print(f"just past: {failures}")
    assert failures == [limit.message(limit.cell_limit * (1 + STEP))]

    # just under
    assert on_column(em.check(damaged, limit.cell_limit * (1 - STEP)), net, x) == []


# each limit, just past and just under

def drop_cuts(pair, index, count):
    def change(source, top, columns):
        top.remove(*cuts_at(top, pair, columns[index].x)[:count])
    return change


def notch(pair, top_edge, depth, x0=0.4, x1=0.5):
    """Cut a notch down from a track's top edge, clear of every strap."""
    def change(source, top, columns):
        cut(top, pair, (x0, top_edge - depth, x1, top_edge + 0.01))
    return change


def narrowed(net):
    index, low, high = NARROWED[net]

    def change(source, top, columns):
        narrow(top, columns[index].x, low, high, 0.1)
    return change


RAIL_TOP = T["row_height"] + T["rail_width"] / 2

# name: change, net, column (None for the cell) and path, amount after the change
LIMITS = {
    "source mcons": (drop_cuts(layers.MCON, INNER_SOURCE, 2), "KAPWR", INNER_SOURCE, "mcons", 3),
    "source vias": (drop_cuts(layers.VIA, INNER_SOURCE, 1), "KAPWR", INNER_SOURCE, "vias", 1),
    "source strap": (narrowed("KAPWR"), "KAPWR", INNER_SOURCE, "met1 strap", 0.1),
    "drain mcons": (drop_cuts(layers.MCON, INNER_DRAIN, 2), "VPWR", INNER_DRAIN, "mcons", 3),
    "drain strap": (narrowed("VPWR"), "VPWR", INNER_DRAIN, "met1 strap", 0.1),
    "KAPWR track": (notch(layers.MET2, T["kapwr_y"][1], 0.3), "KAPWR", None, "met2 track", 0.5),
    "VPWR rail": (notch(layers.MET1, RAIL_TOP, 0.18), "VPWR", None, "met1 rail", 0.3),
    "KAPWR vias in all": (drop_cuts(layers.VIA, INNER_SOURCE, 1), "KAPWR", None, "vias in all", 5),
    "KAPWR mcons in all": (drop_cuts(layers.MCON, INNER_SOURCE, 2), "KAPWR", None, "mcons in all", 13),
    "VPWR mcons in all": (drop_cuts(layers.MCON, INNER_DRAIN, 2), "VPWR", None, "mcons in all", 8),
}


@pytest.mark.parametrize("name", list(LIMITS))
def test_limit_fails_just_past_and_passes_just_under(library, tmp_path, clean_x1, name):
    change, net, index, path, amount = LIMITS[name]
    columns = clean_x1.columns
    damaged = em.read_switch(edited(library, tmp_path, "header_x1",
                                    lambda source, top: change(source, top, columns)))
    limit = limit_of(damaged, net, path, None if index is None else columns[index].x)
    print(f"{name}: {limit.amount_text} x {limit.unit}, {limit.share:.3f} of the current, "
          f"full at {limit.cell_limit:.4f} mA")
    assert limit.amount == pytest.approx(amount)

    # just past
    past = limit.cell_limit * (1 + STEP)
    failures = em.check(damaged, past)
    print(f"just past: {[message for message in failures if message.startswith(limit.where)]}")
    assert limit.message(past) in failures

    # just under
    under = em.check(damaged, limit.cell_limit * (1 - STEP))
    assert not [message for message in under if message.startswith(limit.where + ":")]


def test_current_at_the_capacity_passes(clean_x1):
    limit = limit_of(clean_x1, "VPWR", "met1 rail")
    print(f"VPWR rail full at {limit.cell_limit:.4f} mA")
    assert limit.message(limit.cell_limit) not in em.check(clean_x1, limit.cell_limit)


# the least and the worst, in both orders

@pytest.mark.parametrize("low_width, high_width", [(0.12, 0.18), (0.18, 0.12)])
def test_strap_width_is_its_narrowest_slice(library, tmp_path, clean_x1, low_width, high_width):
    x = clean_x1.columns[INNER_SOURCE].x

    # one notch between the two lowest mcons, one between the two vias
    def change(source, top):
        narrow(top, x, 2.13, 2.30, low_width)
        narrow(top, x, 2.65, 2.79, high_width)

    damaged = em.read_switch(edited(library, tmp_path, "header_x1", change))
    width = damaged.columns[INNER_SOURCE].width
    print(f"strap {low_width} um low, {high_width} um high: read {width:.3f} um")
    assert width == pytest.approx(min(low_width, high_width))


@pytest.mark.parametrize("track", ["KAPWR", "VPWR"])
@pytest.mark.parametrize("left_depth, right_depth", [(0.1, 0.15), (0.15, 0.1)])
def test_track_width_is_its_narrowest_slice(library, tmp_path, track, left_depth, right_depth):
    # notches of the rail's top edge away from the drains' straps, and of the track's top edge away from the vias
    pair, top_edge, full = ((layers.MET2, T["kapwr_y"][1], T["kapwr_y"][1] - T["kapwr_y"][0]) if track == "KAPWR"
                            else (layers.MET1, RAIL_TOP, T["rail_width"]))

    def change(source, top):
        cut(top, pair, (0.4, top_edge - left_depth, 0.5, top_edge + 0.01),
            (2.7, top_edge - right_depth, 2.8, top_edge + 0.01))

    damaged = em.read_switch(edited(library, tmp_path, "header_x1", change))
    width = damaged.track_width if track == "KAPWR" else damaged.rail_width
    print(f"{track}: notches {left_depth} and {right_depth} um deep, read {width:.3f} um")
    assert width == pytest.approx(full - max(left_depth, right_depth))


@pytest.mark.parametrize("longer", [0, 3])
def test_shares_follow_the_gates(library, tmp_path, clean_x1, longer):
    columns = clean_x1.columns
    left = (columns[longer].x + columns[longer + 1].x) / 2
    y0 = T["pdiff_y"][0]

    # lengthen one end finger's gate from 0.15 to 0.20 um
    def change(source, top):
        top.add(gdstk.rectangle((left + 0.075, y0), (left + 0.125, y0 + circuits.MAIN_FINGER_W),
                                layer=layers.POLY[0], datatype=layers.POLY[1]))

    damaged = em.read_switch(edited(library, tmp_path, "header_x1", change))
    shares = [column.share for column in damaged.columns]
    print(f"finger {longer} lengthened: shares {[round(share, 4) for share in shares]}")

    # by hand, from each finger's W/L: the longer finger's end column carries less
    short, long = 1 / 0.15, 1 / 0.20
    total = long + 3 * short
    ends = (long / total, short / total) if longer == 0 else (short / total, long / total)
    assert (shares[0], shares[4]) == pytest.approx(ends)
    assert (shares[0] < shares[4]) == (longer == 0)
    assert sum(shares) == pytest.approx(2.0)


@pytest.mark.parametrize("narrowed_index", [0, 4])
def test_worst_column_is_the_narrowed_one(library, tmp_path, clean_x1, narrowed_index):
    x = clean_x1.columns[narrowed_index].x
    damaged = em.read_switch(edited(library, tmp_path, "header_x1",
                                    lambda source, top: narrow(top, x, 2.13, 2.30, 0.1)))
    worst = em.worst(damaged, "met1 strap")
    print(f"end source at x = {x:.3f} um narrowed: {em.summary(damaged, RATED['header_x1'])}")
    assert worst.x == pytest.approx(x)
    assert f"met1 strap {worst.use(RATED['header_x1']):.1%} (0.100 um at KAPWR x = {x:.3f} um)" in \
        em.summary(damaged, RATED["header_x1"])


# layouts the check cannot read

def garbled(library, path, columns):
    path.write_bytes(b"not a layout")


def cut_short(library, path, columns):
    path.write_bytes((library / path.name).read_bytes()[:100])


def edit(change):
    """Return a writer of a copy of header_x1 with one change to its library and top cell."""
    def write(library, path, columns):
        edited(library, path.parent, "header_x1", lambda source, top: change(source, top, columns))
    return write


def no_label(net):
    def change(source, top, columns):
        top.remove(*[label for label in top.labels if label.text == net])
    return edit(change)


def drop_layer(pair, index=None):
    def change(source, top, columns):
        top.remove(*[polygon for polygon in top.polygons if on_layer(polygon, pair)
                     and (index is None or abs(centre(polygon)[0] - columns[index].x) < 1e-3)])
    return edit(change)


@edit
def drop_rail(source, top, columns):
    top.remove(*[polygon for polygon in top.polygons if on_layer(polygon, layers.MET1)
                 and polygon.bounding_box()[0][1] > T["row_height"] - T["rail_width"]])


@edit
def drop_top(source, top, columns):
    source.remove(top)


@edit
def second_top(source, top, columns):
    source.add(gdstk.Cell("stray"))


# name: writer of the file (None for no file), and the reason the error gives
UNREADABLE = {
    "missing": (None, "no GDS file"),
    "garbled": (garbled, "not a readable GDS file"),
    "cut short": (cut_short, "not a readable GDS file"),
    "no cell": (drop_top, "0 top cells"),
    "two top cells": (second_top, "2 top cells"),
    "no KAPWR label": (no_label("KAPWR"), "no KAPWR label on met2"),
    "no KAPWR track": (drop_layer(layers.MET2), "no KAPWR track"),
    "no VPWR label": (no_label("VPWR"), "no VPWR label on met1"),
    "no VPWR rail": (drop_rail, "no VPWR rail"),
    "strap of neither net": (drop_layer(layers.VIA, INNER_SOURCE), "on neither net"),
    "column on no strap": (drop_layer(layers.MET1, INNER_SOURCE), "lies on no met1 strap"),
    "no contact column": (drop_layer(layers.LICON), "no contact column"),
    "no gate": (drop_layer(layers.POLY), "no gate between a KAPWR column and a VPWR column"),
}


@pytest.mark.parametrize("name", list(UNREADABLE))
def test_unreadable_layout_raises_and_the_cli_exits_2(library, tmp_path, clean_x1, name, capsys):
    write, reason = UNREADABLE[name]
    path = tmp_path / "ogee__header_x1.gds"
    if write is not None:
        write(library, path, clean_x1.columns)

    with pytest.raises(em.LayoutError) as raised:
        em.read_switch(path)
    assert str(path) in str(raised.value)
    assert reason in str(raised.value)

    # the CLI refuses it too
    status = em.main([str(tmp_path), "header_x1"])
    out = capsys.readouterr().out
    print(f"{name}: {raised.value}; CLI exit {status}")
    assert status == 2
    assert reason in out


# command line

def test_cli_passes_the_built_library(library, capsys):
    status = em.main([str(library)])
    out = capsys.readouterr().out
    print(out)
    assert status == 0
    for name, rating in RATED.items():
        assert f"electromigration: ogee__{name} at {rating:.3f} mA" in out
    assert out.rstrip().endswith("electromigration: pass")


def test_cli_fails_a_cell_at_a_given_current(library, tmp_path, clean_x1, capsys):
    change = drop_cuts(layers.VIA, INNER_SOURCE, 1)
    edited(library, tmp_path, "header_x1", lambda source, top: change(source, top, clean_x1.columns))
    status = em.main([str(tmp_path), "ogee__header_x1", "--current", "0.6"])
    out = capsys.readouterr().out
    print(out)
    assert status == 1
    assert "FAIL ogee__header_x1: KAPWR column at x = 1.560 um, vias: 0.3000 mA over 0.2900 mA (1 x 0.29 mA)" in out


@pytest.mark.parametrize("argv", [["header_x1", "header_x4", "--current", "1"], ["header_x1", "--current", "0"]])
def test_cli_refuses_a_current_without_one_cell(library, argv):
    with pytest.raises(SystemExit) as raised:
        em.main([str(library)] + argv)
    print(f"{argv}: exit {raised.value.code}")
    assert raised.value.code == 2


def test_cli_refuses_a_cell_without_a_rating(library, capsys):
    assert em.main([str(library), "inv_1"]) == 2
    assert "inv_1 has no rated current" in capsys.readouterr().out
