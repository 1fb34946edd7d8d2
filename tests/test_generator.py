"""Cell generator tests."""

import math
from dataclasses import replace

import gdstk
import pytest

from ogee import build, circuits, layers
from ogee.checks import latchup, supply_track
from ogee.draw import nearest_track
from ogee.rules import EPS, KIT, TEMPLATE, RuleError, latchup_reach
from ogee.views.cdl import cdl_text


def written(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*"))


@pytest.mark.parametrize("name", ["nokit_cell", "header_x-1", "header_x0"])
def test_cli_refuses_and_writes_nothing(tmp_path, capsys, name):
    status = build.main(["--out", str(tmp_path), name])
    message = capsys.readouterr().err
    print(f"{name}: exit {status}, {message.strip()}")
    assert status == 1
    assert "nothing was written" in message
    assert written(tmp_path) == []


def test_width_under_the_model_refused_before_writing(tmp_path):
    narrow = circuits.inv_1()
    nfet = narrow.device("MN")
    narrow.devices = [replace(nfet, w=0.40), narrow.device("MP")]

    # a good cell first, so a partial write would show
    with pytest.raises(RuleError, match="nfet_01v8 W = 0.400"):
        build.build([circuits.circuit("inv_1"), narrow], tmp_path)
    assert written(tmp_path) == []


def test_all_cells_written(tmp_path):
    build.build([circuits.circuit(name) for name in circuits.CELLS], tmp_path)
    expected = ["lef/ogee_site.lef"]
    for name in circuits.CELLS:
        expected += [f"gds/ogee__{name}.gds", f"lef/ogee__{name}.lef", f"cdl/ogee__{name}.cdl"]
    for path in expected:
        print(f"checking {path}")
        assert (tmp_path / path).is_file()
        assert (tmp_path / path).stat().st_size > 0


def test_two_builds_match(tmp_path):
    first = tmp_path / "first"
    second = tmp_path / "second"
    for out in (first, second):
        build.build([circuits.circuit(name) for name in circuits.CELLS], out)

    # compare the text views byte for byte
    texts = [path.relative_to(first) for path in sorted(first.rglob("*")) if path.suffix in (".lef", ".cdl")]
    assert len(texts) == 2 * len(circuits.CELLS) + 1
    for path in texts:
        print(f"comparing {path}")
        assert (first / path).read_bytes() == (second / path).read_bytes()


def dream_in_series(series, length=12.0):
    return circuits.mmhead_2m(dream=(0.42, length, series))


def test_series_two_mode_is_a_chain_in_circuit_and_cdl():
    circuit = circuits.checked(dream_in_series(2))
    dream = [device for device in circuit.devices if device.gate == "MODE0B"]
    for device in dream:
        print(f"{device.name}: {device.source} -> {device.drain}, body {device.body}, {device.w}/{device.l}")
    assert [device.name for device in dream] == ["MDREAM1", "MDREAM2"]
    assert [(device.source, device.drain) for device in dream] == [("KAPWR", "DREAM1"), ("DREAM1", "VPWR")]
    assert {device.body for device in dream} == {"KAPWR"}

    # check the schematic holds the same chain, and no single dream device
    text = cdl_text(circuit)
    assert "XMDREAM1 DREAM1 MODE0B KAPWR KAPWR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 m=1" in text
    assert "XMDREAM2 VPWR MODE0B DREAM1 KAPWR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 m=1" in text
    assert "XMDREAM " not in text
    assert "XMSLEEP VPWR MODE1B KAPWR KAPWR" in text


@pytest.mark.parametrize("series", [0, -1, 1.5, 2.0, "2"])
def test_series_not_a_whole_number_refused(series):
    with pytest.raises(RuleError, match="whole number of devices in series") as error:
        dream_in_series(series)
    print(f"series {series!r}: {error.value}")


def test_series_two_cell_passes_own_checks(tmp_path):
    circuit = circuits.checked(dream_in_series(2))
    drawn = build.build([circuit], tmp_path)
    canvas = drawn[0][1]
    far, _ = latchup.greatest(canvas.cell)
    print(f"{circuit.full_name}: {canvas.sites} sites, n-taps at x {canvas.ntaps}, greatest p-diffusion distance "
          f"{far:.3f} um")
    assert far <= latchup_reach() + EPS

    # check the KAPWR track and straps of the written cell
    problems = supply_track.check_cell(tmp_path / "gds" / f"{circuit.full_name}.gds", circuit.name, True)
    print(f"{circuit.full_name}: supply track {problems or 'clean'}")
    assert problems == []


@pytest.mark.parametrize("name, sites", [("buf_2", 4), ("aobuf_4", 6)])
def test_buffer_width(name, sites):
    canvas = build.draw(circuits.circuit(name))
    print(f"{canvas.name}: {canvas.sites} sites")
    assert canvas.sites == sites


@pytest.mark.parametrize("sizes, message", [
    ((0.42, 1.33, 0.5, 1.2, 1), "at least 2 fingers"),
    ((0.42, 1.33, 0.8, 1.2, 3), "MN2 W = 0.800 um is past the 0.74 um n-diffusion window"),
    ((0.42, 1.33, 0.5, 1.6, 3), "MP2 W = 1.600 um leaves no room for the output bar"),
])
def test_buffer_past_its_bounds_refused(tmp_path, sizes, message):
    circuit = circuits.buffer("aobuf_4", sizes, "pfet_01v8_hvt", always_on=True)
    with pytest.raises(RuleError, match=message) as error:
        build.build([circuit], tmp_path)
    print(f"aobuf_4 at {sizes}: {error.value}")
    assert written(tmp_path) == []


def via_places(canvas, net):
    """Return the met1 track and half-track points of a pin where an L1M1 via of either orientation keeps m1.2."""
    polygons = canvas.cell.get_polygons()
    metal = [polygon for polygon in polygons if (polygon.layer, polygon.datatype) == layers.MET1]
    labels = [label.origin for label in canvas.cell.get_labels()
              if (label.layer, label.texttype) == layers.LI1_LABEL and label.text == net]
    pins = [polygon for polygon in polygons if (polygon.layer, polygon.datatype) == layers.LI1_PIN
            and any(polygon.contain(origin) for origin in labels)]
    cut = KIT["ct.1"] / 2
    step = TEMPLATE["track_pitch"] / 2
    edge = TEMPLATE["met_edge"]
    keep = KIT["m1.2"] - EPS
    pads = ((cut + KIT["m1.5"], cut + KIT["m1.4"]), (cut + KIT["m1.4"], cut + KIT["m1.5"]))
    places = set()
    for pin in pins:
        (x0, y0), (x1, y1) = pin.bounding_box()
        track = nearest_track((x0 + x1) / 2)
        x = track if x0 + cut < track + EPS and track + cut < x1 + EPS else (x0 + x1) / 2
        for row in range(math.ceil((y0 + cut) / step - EPS), math.floor((y1 - cut) / step + EPS) + 1):
            y = row * step
            for wide, high in pads:
                if x - wide < edge - EPS or x + wide > canvas.width - edge + EPS:
                    continue
                zone = gdstk.rectangle((x - wide - keep, y - high - keep), (x + wide + keep, y + high + keep))
                if not gdstk.boolean(zone, metal, "and"):
                    places.add((round(x, 3), round(y, 3)))
    return sorted(places)


@pytest.mark.parametrize("name", ["buf_2", "aobuf_4"])
def test_buffer_pins_take_a_via_in_two_places(name):
    canvas = build.draw(circuits.circuit(name))
    for net in ("A", "X"):
        places = via_places(canvas, net)
        print(f"{canvas.name} {net}: an L1M1 via lands at {places}")
        assert len(places) >= 2
