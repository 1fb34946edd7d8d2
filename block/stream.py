"""Gated block GDS stream."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ogee.circuits import CELLS  # noqa: E402

# prBoundary, drawn over every cell outline (the DEF's die area is on it too, at the top)
OUTLINE = (235, 4)


def kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("stream: PDK_ROOT is not set")
    return Path(root, "sky130A", *parts)


def stream(def_path, lef_dir, gds_dir, out, top_name):
    """Read the routed DEF over the kit's layer map, put the cells' GDS under it, and write one GDS."""
    tech_lef = kit_path("libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")
    layer_map = kit_path("libs.tech", "klayout", "tech", "sky130A.map")
    lefs = [tech_lef, Path(lef_dir, "ogee_site.lef")] + [Path(lef_dir, f"ogee__{cell}.lef") for cell in CELLS]
    gdses = [Path(gds_dir, f"ogee__{cell}.gds") for cell in CELLS]
    for path in [Path(def_path), layer_map] + lefs + gdses:
        if not path.is_file():
            raise SystemExit(f"stream: missing {path}")

    # read the DEF, which makes LEF stand-ins for the cells
    options = db.LoadLayoutOptions()
    config = db.LEFDEFReaderConfiguration()
    config.map_file = str(layer_map)
    config.lef_files = [str(path.resolve()) for path in lefs]
    config.read_lef_with_def = False
    config.dbu = 0.001
    options.lefdef_config = config
    layout = db.Layout()
    print(f"stream: read {def_path}", flush=True)
    layout.read(str(def_path), options)
    top = layout.cell(top_name)
    if top is None:
        raise SystemExit(f"stream: {def_path} has no cell {top_name}")

    # replace each stand-in by the drawn cell, scaled to the DEF's database unit
    for cell, path in zip(CELLS, gdses):
        print(f"stream: read {path}", flush=True)
        drawn = db.Layout()
        drawn.read(str(path))
        name = f"ogee__{cell}"
        source = drawn.cell(name)
        if source is None:
            raise SystemExit(f"stream: {path} has no cell {name}")
        stand_in = layout.cell(name)
        if stand_in is None:
            print(f"stream: {name} is not placed in the block", flush=True)
            continue
        stand_in.clear()
        stand_in.copy_tree(source)

    # keep the top's tree only, and refuse any cell left empty
    result = db.Layout()
    result.dbu = layout.dbu
    result.create_cell(top_name).copy_tree(top)
    empty = [cell.name for cell in result.each_cell() if cell.is_empty()]
    if empty:
        raise SystemExit(f"stream: no GDS for {', '.join(sorted(empty))}")

    # refuse cells whose outlines overlap: KLayout only warns of a macro missing from the
    # LEF, and then flips that cell about a height of zero, onto the row beneath
    shapes = result.top_cell().begin_shapes_rec(result.layer(*OUTLINE))
    shapes.min_depth = 1
    outlines = db.Region(shapes)
    outlines.merged_semantics = False
    if outlines.is_empty():
        raise SystemExit("stream: the block has no cell outlines to check")
    overlap = outlines.area() - outlines.merged().area()
    if overlap:
        raise SystemExit(f"stream: placed cells overlap by {overlap * result.dbu ** 2:.3f} um2; "
                         "the DEF's cells and the LEF do not agree")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    result.write(str(out))
    print(f"stream: wrote {out} with {result.cells()} cells", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stream the routed gated block to GDS.")
    parser.add_argument("--top", default="gated_block", help="the block's module")
    parser.add_argument("--def", dest="def_path", help="routed DEF (default build/block/TOP/TOP.def)")
    parser.add_argument("--lef", default="build/lef", help="folder of the cells' LEF")
    parser.add_argument("--gds", default="build/gds", help="folder of the cells' GDS")
    parser.add_argument("--out", help="GDS to write (default build/block/TOP/TOP.gds)")
    args = parser.parse_args(argv)
    folder = Path("build", "block", args.top)
    stream(args.def_path or folder / f"{args.top}.def", args.lef, args.gds, args.out or folder / f"{args.top}.gds", args.top)


if __name__ == "__main__":
    sys.exit(main())
