"""Supply-track check on the built cells."""

import gdstk
import pytest

from ogee import build, circuits, layers
from ogee.checks import supply_track
from ogee.rules import GRID, TEMPLATE


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    out = tmp_path_factory.mktemp("built")
    build.build([circuits.circuit(name) for name in circuits.CELLS], out)
    return out / "gds"


def on_layer(shape, pair):
    if isinstance(shape, gdstk.Label):
        return (shape.layer, shape.texttype) == pair
    return (shape.layer, shape.datatype) == pair


def damaged_copy(library, tmp_path, cell):
    """Read one built cell for editing; return the gdstk library, its top cell and the copy's path."""
    source = gdstk.read_gds(str(library / f"ogee__{cell}.gds"))
    top = next(item for item in source.cells if item.name == f"ogee__{cell}")
    return source, top, tmp_path / f"ogee__{cell}.gds"


def test_always_on_cells_pass(library):
    problems = supply_track.check_library(library)
    assert problems == []
    assert set(supply_track.ALWAYS_ON) <= set(circuits.CELLS)


def test_header_track_moved_up_fails(library, tmp_path):
    source, top, path = damaged_copy(library, tmp_path, "header_x4")

    # move the KAPWR track, its pin and its label
    moved = 0
    for polygon in top.polygons:
        if on_layer(polygon, layers.MET2) or on_layer(polygon, layers.MET2_PIN):
            polygon.translate(0, GRID)
            moved += 1
    for label in top.labels:
        if on_layer(label, layers.MET2_LABEL):
            label.origin = (label.origin[0], label.origin[1] + GRID)
            moved += 1
    assert moved == 3
    source.write_gds(str(path))

    problems = supply_track.check_cell(path, "header_x4", supply_track.ALWAYS_ON["header_x4"])
    print(f"header_x4 with KAPWR up {GRID} um: {problems}")
    assert any("KAPWR met2 is off its track" in problem for problem in problems)


def test_buffer_source_strap_on_vpwr_fails(library, tmp_path):
    source, top, path = damaged_copy(library, tmp_path, "aobuf_4")

    # find the met1 straps over p-diffusion that reach the KAPWR track
    low, high = TEMPLATE["kapwr_y"]
    bottom = TEMPLATE["pdiff_y"][0]
    diffusion = [polygon.bounding_box() for polygon in top.polygons
                 if on_layer(polygon, layers.DIFF) and abs(polygon.bounding_box()[0][1] - bottom) < 1e-6]
    straps = []
    for polygon in top.polygons:
        if not on_layer(polygon, layers.MET1):
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        centre = (x0 + x1) / 2
        if y0 < high and y1 > low and any(d[0][0] < centre < d[1][0] for d in diffusion):
            straps.append((x0, y0, x1, y1))
    assert straps

    # join the first strap to the VPWR rail
    x0, y0, x1, y1 = straps[0]
    top.add(gdstk.rectangle((x0, y1 - GRID), (x1, TEMPLATE["row_height"]), layer=layers.MET1[0],
                            datatype=layers.MET1[1]))
    source.write_gds(str(path))

    problems = supply_track.check_cell(path, "aobuf_4", supply_track.ALWAYS_ON["aobuf_4"])
    print(f"aobuf_4 with a source strap on VPWR: {problems}")
    assert any("VPWR reaches a device terminal" in problem or "shorted to VPWR" in problem
               for problem in problems)
