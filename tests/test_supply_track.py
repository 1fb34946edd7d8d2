"""Supply-track check tests."""

import gdstk
import pytest

from ogee import build as generator
from ogee import circuits, layers
from ogee.checks import supply_track
from ogee.checks.supply_track import SupplyTrackError, check_cell, check_row, main

WIDTH = 2.76
HEIGHT = 4.08
SITE = 0.46


def rectangle(cell, pair, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=pair[0], datatype=pair[1]))


def stack_to_kapwr(cell, x, y):
    """Draw licon, li1, mcon, met1 and via up to the KAPWR track at one spot."""
    for pair in (layers.LICON, layers.MCON):
        rectangle(cell, pair, x, y, x + 0.17, y + 0.17)
    for pair in (layers.LI1, layers.MET1):
        rectangle(cell, pair, x - 0.1, y - 0.2, x + 0.27, y + 0.37)
    rectangle(cell, layers.VIA, x + 0.01, y + 0.01, x + 0.16, y + 0.16)


def build(tmp_path, name="header_x4", drain="VPWR", kapwr_shift=0.0, ntap_to="KAPWR",
          source_met1_to_vgnd=False, dropped_label=None, top=None):
    """Write a small always-on cell: rails, KAPWR track, n-tap, pfet and p-tap."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(top or f"ogee__{name}")
    rectangle(cell, layers.PR_BOUNDARY, 0, 0, WIDTH, HEIGHT)

    # draw rails and track
    rectangle(cell, layers.MET1, 0, -0.24, WIDTH, 0.24)
    rectangle(cell, layers.MET1, 0, HEIGHT - 0.24, WIDTH, HEIGHT + 0.24)
    rectangle(cell, layers.MET2, 0, 2.32 + kapwr_shift, WIDTH, 3.12 + kapwr_shift)
    rectangle(cell, layers.MET2_PIN, 0, 2.32, WIDTH, 3.12)
    for text, y, layer in (("VGND", 0, 68), ("VPWR", HEIGHT, 68), ("KAPWR", 2.72, 69)):
        if text != dropped_label:
            cell.add(gdstk.Label(text, (WIDTH / 2, y), layer=layer, texttype=5))
    rectangle(cell, layers.NWELL, -0.19, 1.62, WIDTH + 0.19, HEIGHT + 0.19)

    # tie the n-tap
    rectangle(cell, layers.TAP, 0.2, 1.9, 0.6, 3.6)
    rectangle(cell, layers.NSDM, 0.075, 1.775, 0.725, 3.725)
    if ntap_to == "KAPWR":
        stack_to_kapwr(cell, 0.315, 2.6)
    else:
        rectangle(cell, layers.LICON, 0.315, 3.3, 0.485, 3.47)
        rectangle(cell, layers.LI1, 0.2, 3.2, 0.6, 3.6)
        rectangle(cell, layers.MCON, 0.315, 3.3, 0.485, 3.47)
        rectangle(cell, layers.MET1, 0.2, 3.2, 0.6, HEIGHT)

    # tie the pfet source to KAPWR
    rectangle(cell, layers.DIFF, 1.0, 1.9, 2.4, 3.6)
    rectangle(cell, layers.PSDM, 0.875, 1.775, 2.525, 3.725)
    rectangle(cell, layers.POLY, 1.6, 1.7, 1.8, 3.8)
    stack_to_kapwr(cell, 1.2, 2.6)
    if source_met1_to_vgnd:
        rectangle(cell, layers.MET1, 1.1, 0.0, 1.47, 2.6)

    # lead the drain to VPWR or an output
    rectangle(cell, layers.LICON, 1.93, 3.3, 2.1, 3.47)
    if drain == "VPWR":
        rectangle(cell, layers.LI1, 1.85, 3.2, 2.25, HEIGHT)
        rectangle(cell, layers.MCON, 1.97, 3.9, 2.14, 4.07)
    else:
        rectangle(cell, layers.LI1, 1.85, 3.2, 2.25, 3.6)

    # tie the p-tap to VGND
    rectangle(cell, layers.TAP, 0.2, 0.3, 0.6, 1.1)
    rectangle(cell, layers.PSDM, 0.075, 0.175, 0.725, 1.225)
    rectangle(cell, layers.LICON, 0.315, 0.5, 0.485, 0.67)
    rectangle(cell, layers.LI1, 0.2, -0.1, 0.6, 0.8)
    rectangle(cell, layers.MCON, 0.315, 0.0, 0.485, 0.17)

    path = tmp_path / f"ogee__{name}.gds"
    library.write_gds(str(path))
    return path


def build_fill(tmp_path, sites=1, track_end=None, p_diffusion=False):
    """Write a switch-row fill: rails, nwell, implants and the KAPWR track, which may stop short."""
    width = round(sites * SITE, 3)
    end = width if track_end is None else track_end
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(f"ogee__fillkapwr_{sites}")
    rectangle(cell, layers.PR_BOUNDARY, 0, 0, width, HEIGHT)

    # draw rails, wells and implants
    rectangle(cell, layers.MET1, 0, -0.24, width, 0.24)
    rectangle(cell, layers.MET1, 0, HEIGHT - 0.24, width, HEIGHT + 0.24)
    rectangle(cell, layers.NWELL, -0.19, 1.62, width + 0.19, HEIGHT + 0.19)
    rectangle(cell, layers.NSDM, 0, -0.19, width, 1.225)
    rectangle(cell, layers.PSDM, 0, 1.665, width, HEIGHT + 0.19)
    if p_diffusion:
        rectangle(cell, layers.DIFF, 0.15, 1.9, 0.31, 2.3)

    # draw the track and label the supplies
    rectangle(cell, layers.MET2, 0, 2.32, end, 3.12)
    rectangle(cell, layers.MET2_PIN, 0, 2.32, end, 3.12)
    for text, x, y, layer in (("VGND", width / 2, 0, 68), ("VPWR", width / 2, HEIGHT, 68),
                              ("KAPWR", end / 2, 2.72, 69)):
        cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=5))

    path = tmp_path / f"ogee__fillkapwr_{sites}.gds"
    library.write_gds(str(path))
    return path


def test_clean_header_passes(tmp_path):
    assert check_cell(build(tmp_path), "header_x4", switched_output=True) == []


def test_clean_aobuf_passes(tmp_path):
    path = build(tmp_path, name="aobuf_4", drain="output")
    assert check_cell(path, "aobuf_4", switched_output=False) == []


@pytest.mark.parametrize("shift", [0.005, -0.005])
def test_kapwr_off_track_fails(tmp_path, shift):
    problems = check_cell(build(tmp_path, kapwr_shift=shift), "header_x4", switched_output=True)
    assert any("KAPWR met2 is off its track" in problem for problem in problems), problems


def test_ntap_on_vpwr_fails(tmp_path):
    problems = check_cell(build(tmp_path, ntap_to="VPWR"), "header_x4", switched_output=True)
    assert problems == ["ogee__header_x4: n-tap not on KAPWR's net (tap at 0.40,2.75, 1 of 1 n-taps)"]


def test_aobuf_drain_on_vpwr_fails(tmp_path):
    path = build(tmp_path, name="aobuf_4", drain="VPWR")
    problems = check_cell(path, "aobuf_4", switched_output=False)
    assert problems == ["ogee__aobuf_4: VPWR reaches a device terminal (diffusion at 2.10,2.75)"]


def test_kapwr_met1_on_vgnd_rail_fails(tmp_path):
    problems = check_cell(build(tmp_path, source_met1_to_vgnd=True), "header_x4", switched_output=True)
    assert "ogee__header_x4: KAPWR is shorted to VGND" in problems
    assert any("KAPWR met1 reaches a rail band" in problem for problem in problems), problems


def test_missing_gds_fails(tmp_path):
    with pytest.raises(SupplyTrackError, match="no GDS file"):
        check_cell(tmp_path / "ogee__header_x4.gds", "header_x4", switched_output=True)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "ogee__header_x4.gds"
    path.write_bytes(bytes(range(7, 256)) * 4)
    with pytest.raises(SupplyTrackError, match="not a GDS file"):
        check_cell(path, "header_x4", switched_output=True)


def test_truncated_gds_fails(tmp_path):
    path = build(tmp_path)
    path.write_bytes(path.read_bytes()[:200])
    with pytest.raises(SupplyTrackError, match="cannot read"):
        check_cell(path, "header_x4", switched_output=True)


def test_missing_top_cell_fails(tmp_path):
    path = build(tmp_path, top="ogee__other")
    with pytest.raises(SupplyTrackError, match="has no cell ogee__header_x4"):
        check_cell(path, "header_x4", switched_output=True)


@pytest.mark.parametrize("label", ["KAPWR", "VPWR"])
def test_missing_label_fails(tmp_path, label):
    with pytest.raises(SupplyTrackError, match=f"no {label} label"):
        check_cell(build(tmp_path, dropped_label=label), "header_x4", switched_output=True)


def test_fill_with_full_track_passes(tmp_path):
    assert check_cell(build_fill(tmp_path, sites=2), "fillkapwr_2", switched_output=False) == []


def test_fill_track_stopping_short_fails(tmp_path):
    path = build_fill(tmp_path, sites=2, track_end=0.87)
    problems = check_cell(path, "fillkapwr_2", switched_output=False)
    print(f"fillkapwr_2 with its track to x 0.87: {problems}")
    assert any("KAPWR met2 is off its track" in problem for problem in problems), problems


def test_fill_with_p_diffusion_and_no_ntap_fails(tmp_path):
    problems = check_cell(build_fill(tmp_path, p_diffusion=True), "fillkapwr_1", switched_output=False)
    assert problems == ["ogee__fillkapwr_1: no n-tap, so nothing ties the nwell to KAPWR"]


@pytest.fixture(scope="module")
def built_row(tmp_path_factory):
    """Build header_x4 and the switch-row fills with the generator."""
    out = tmp_path_factory.mktemp("row")
    generator.build([circuits.circuit(name) for name in ["header_x4", *supply_track.ROW_FILLS]], out)
    return out / "gds"


def test_row_fills_are_every_switch_row_fill():
    print(f"row fills: {supply_track.ROW_FILLS}")
    assert supply_track.ROW_FILLS == ["fillkapwr_1", "fillkapwr_2", "fillkapwr_4"]


@pytest.mark.parametrize("fill", ["fillkapwr_1", "fillkapwr_2", "fillkapwr_4"])
def test_built_fill_joins_the_headers(built_row, fill):
    problems = check_row(built_row, fill)
    print(f"{fill} between two header_x4: {problems or 'connected'}")
    assert problems == []


def built_header_beside(built_row, tmp_path):
    (tmp_path / "ogee__header_x4.gds").write_bytes((built_row / "ogee__header_x4.gds").read_bytes())


@pytest.mark.parametrize("track_end", [0.455, 0.2])
def test_fill_cut_short_breaks_the_row(built_row, tmp_path, track_end):
    built_header_beside(built_row, tmp_path)
    build_fill(tmp_path, sites=1, track_end=track_end)
    problems = check_row(tmp_path, "fillkapwr_1")
    print(f"fillkapwr_1 with its track to x {track_end}: {problems}")
    assert problems == ["ogee__header_x4 | ogee__fillkapwr_1 | ogee__header_x4: KAPWR track broken across "
                        "ogee__fillkapwr_1 (2 nets between the two ogee__header_x4)"]


def test_fill_cut_short_fails_the_command(built_row, tmp_path, capsys):
    built_header_beside(built_row, tmp_path)
    build_fill(tmp_path, sites=1, track_end=0.3)
    assert main([str(tmp_path), "--cells", "fillkapwr_1"]) == 1
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert any("KAPWR track broken across ogee__fillkapwr_1" in line for line in lines)
    assert lines[-1] == "supply-track: FAIL (2 problems)"


def test_row_with_missing_fill_fails(built_row, tmp_path):
    built_header_beside(built_row, tmp_path)
    with pytest.raises(SupplyTrackError, match="no GDS file"):
        check_row(tmp_path, "fillkapwr_2")


def test_row_with_missing_header_fails(tmp_path):
    build_fill(tmp_path, sites=4)
    with pytest.raises(SupplyTrackError, match="ogee__header_x4: no GDS file"):
        check_row(tmp_path, "fillkapwr_4")


def test_row_with_garbled_fill_fails(built_row, tmp_path):
    built_header_beside(built_row, tmp_path)
    (tmp_path / "ogee__fillkapwr_1.gds").write_bytes(bytes(range(7, 256)) * 4)
    with pytest.raises(SupplyTrackError, match="not a GDS file"):
        check_row(tmp_path, "fillkapwr_1")


def test_row_with_truncated_fill_fails(built_row, tmp_path):
    built_header_beside(built_row, tmp_path)
    path = build_fill(tmp_path, sites=1)
    path.write_bytes(path.read_bytes()[:200])
    with pytest.raises(SupplyTrackError, match="cannot read"):
        check_row(tmp_path, "fillkapwr_1")


def test_row_errors_are_reported_as_failures(tmp_path):
    reported = []
    problems = supply_track.check_library(tmp_path, {"fillkapwr_1": False}, report=reported.append)
    print("\n".join(reported))
    assert len(problems) == 2
    assert reported[-1] == "ogee__fillkapwr_1 between two ogee__header_x4: FAIL (1 problems)"


def test_command_line(tmp_path, capsys):
    for name, drain in (("header_x1", "VPWR"), ("header_x4", "VPWR"), ("header_x16", "VPWR"), ("mmhead_2m", "VPWR"),
                        ("mmhead_4m", "VPWR"), ("aobuf_4", "output")):
        build(tmp_path, name=name, drain=drain)
    for sites in (1, 2, 4):
        build_fill(tmp_path, sites=sites)
    assert main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "supply-track: PASS"

    # plant the VPWR fault in aobuf_4 and drop mmhead_2m
    build(tmp_path, name="aobuf_4", drain="VPWR")
    (tmp_path / "ogee__mmhead_2m.gds").unlink()
    assert main([str(tmp_path), "--cells", "aobuf_4,mmhead_2m"]) == 1
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert lines[-1] == "supply-track: FAIL (2 problems)"
    assert "ogee__aobuf_4: VPWR reaches a device terminal (diffusion at 2.10,2.75)" in lines
    assert any(line.startswith("ogee__mmhead_2m: no GDS file") for line in lines)


def test_cells_are_a_parameter(tmp_path):
    build(tmp_path, name="aobuf_4", drain="VPWR")
    reported = []
    problems = supply_track.check_library(tmp_path, {"aobuf_4": True}, report=reported.append)
    assert problems == [] and reported == ["ogee__aobuf_4: pass"]
