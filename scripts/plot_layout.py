#!/usr/bin/env python3
"""Picture of the drawn core: the four cells' GDS side by side, rendered with KLayout."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                                "libs.tech", "klayout", "tech", "sky130A.lyp")


def combine(paths):
    layout = db.Layout()
    top = layout.create_cell("core")
    x = 0.0
    for path in paths:
        part = db.Layout()
        part.read(path)
        source = part.top_cell()
        box = source.dbbox()
        target = layout.create_cell(source.name)
        target.copy_tree(source)
        shift = db.DTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        x += box.width() + 10.0
    return layout


def main(argv):
    if len(argv) < 3:
        print("usage: plot_layout.py OUT.png CELL.gds ...", file=sys.stderr)
        return 1
    out, paths = argv[1], argv[2:]
    combined = out + ".gds"
    combine(paths).write(combined)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(combined, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, 1200, 500)
    os.remove(combined)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
