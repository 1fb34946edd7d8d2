"""Cell generator tests."""

from dataclasses import replace

import pytest

from ogee import build, circuits
from ogee.rules import RuleError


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
