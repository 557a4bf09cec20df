#!/usr/bin/env python3
# ============================================================================
# plot_layout.py   PNG of a drawn Gintrig macro (gintrig or gintrig5v)
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent


def fail(message):
    sys.exit(f"error: {message}")


def main():
    parser = argparse.ArgumentParser(description="PNG of a drawn Gintrig macro")
    parser.add_argument("--cell", default="gintrig", help="top cell; its GDS is CELL.gds in --layout")
    parser.add_argument("--layout", default=str(ROOT / "build" / "layout"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "gintrig_macro.png"))
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()
    cell = args.cell

    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError:
        fail("the klayout Python module is missing (python3 -m pip install klayout)")

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set; it must point at the folder that holds sky130A")
    layer_properties = Path(pdk_root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not layer_properties.is_file():
        fail(f"the sky130A layer properties are missing ({layer_properties})")

    path = Path(args.layout) / f"{cell}.gds"
    if not path.is_file():
        fail(f"no layout at {path}; run make layout")
    macro = db.Layout()
    try:
        macro.read(str(path))
    except RuntimeError as error:
        fail(f"{path} can't be read as GDS: {error}")
    top = macro.cell(cell)
    if top is None:
        fail(f"{path} holds no cell {cell}")

    view = lay.LayoutView()
    index = view.create_layout(False)
    view.cellview(index).layout().assign(macro)
    view.select_cell(view.cellview(index).layout().cell(cell).cell_index(), index)
    view.load_layer_props(str(layer_properties))
    view.max_hier()
    view.zoom_fit()

    bbox = top.dbbox()
    height = max(200, int(args.width * bbox.height() / bbox.width()) + 40)
    view.save_image(args.out, args.width, height)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
