#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ("caebuf_rfc", "caebuf_classab", "caebuf_bias", "caebuf_output")
GAP_UM = 8.0
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                      "tech", "sky130A.lyp")


def assemble(folder):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("caebuf_core_blocks")
    x = 0.0
    for name in CELLS:
        path = folder / f"{name}.gds"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; run make layout first")
        source = db.Layout()
        source.read(str(path))
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        shift = db.DCplxTrans(1.0, 0, False, x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        x += box.width() + GAP_UM
    return layout, top


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/layout_plot.py")
    parser.add_argument("--gds", type=Path, default=Path("build/layout"))
    parser.add_argument("--output", type=Path, default=Path("doc/layout.png"))
    parser.add_argument("--width", type=int, default=1600)
    options = parser.parse_args(argv)
    try:
        layout, top = assemble(options.gds)
    except (OSError, RuntimeError) as error:
        print(f"tools/layout_plot.py: {error}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    index = view.show_layout(layout, False)
    view.active_cellview().cell = top
    if os.path.isfile(LAYERS):
        view.load_layer_props(LAYERS)
    else:
        view.add_missing_layers()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, int(options.width * box.height() / box.width()))
    view.save_image(str(options.output), options.width, height)
    print(f"wrote {options.output} ({index})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
