#!/usr/bin/env python3
"""Draws the detector's leaf cells from build/layout (make layout) side by side into doc/plots/layout.png.
Run with $PYTHON_EXE, whose klayout module renders the kit's layer colours."""

import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[2]
CELLS = ["pfd", "gm", "integ", "fbdac", "comp", "retime"]
LAYERS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
GAP_UM = 10.0


def sheet(folder):
    """One layout with each cell placed left to right, bottoms aligned."""
    layout = db.Layout()
    top = layout.create_cell("detector_cells")
    x = 0.0
    for name in CELLS:
        path = folder / f"{name}.gds"
        if not path.exists():
            raise FileNotFoundError(f"{path} (make layout)")
        source = db.Layout()
        source.read(str(path))
        cell = source.cell(name)
        if cell is None:
            raise ValueError(f"{path} holds no cell {name}")
        copy = layout.create_cell(name)
        copy.copy_tree(cell)
        box = copy.dbbox()
        shift = db.DCplxTrans(1.0, 0, False, x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(copy.cell_index(), shift))
        print(f"{name}: {box.width():.1f} x {box.height():.1f} um")
        x += box.width() + GAP_UM
    return layout, top


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "layout.png"))
    args = parser.parse_args()
    layout, top = sheet(pathlib.Path(args.gds))
    work = ROOT / "build" / "layout" / "detector_cells.gds"
    work.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(work))

    view = lay.LayoutView()
    view.load_layout(str(work), True)
    if LAYERS.exists():
        view.load_layer_props(str(LAYERS))
    view.max_hier()
    box = top.dbbox().enlarged(GAP_UM, GAP_UM)
    view.zoom_box(box)
    width = 1600
    view.save_image(args.out, width, int(width * box.height() / box.width()))
    print(f"layout plot: {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"layout plot: {error}", file=sys.stderr)
        sys.exit(1)
