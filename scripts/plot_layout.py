#!/usr/bin/env python3
"""Draw the built macro, ldo_top.gds, with each block's name, into a PNG."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LABEL_LAYER = (255, 0)
NAMES = {
    "ldo_seq": "ldo_seq (routed)",
}


def main(gds, target):
    if not Path(gds).exists():
        sys.exit(f"no {gds}: run make layout first")
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell("ldo_top")
    if top is None:
        sys.exit(f"{gds} has no cell ldo_top")

    # port labels and the standard cells' own text would print over the drawing
    for layer in layout.layer_indexes():
        for each in layout.each_cell():
            shapes = each.shapes(layer)
            for text in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(text)

    label = layout.layer(*LABEL_LAYER)
    placed = 0
    for instance in top.each_inst():
        name = instance.cell.name
        box = instance.dbbox()
        text = db.DText(NAMES.get(name, name), db.DTrans(box.center()))
        text.halign = db.HAlign.HAlignCenter
        text.valign = db.VAlign.VAlignCenter
        text.size = 6
        top.shapes(label).insert(text)
        placed += 1
    if not placed:
        sys.exit(f"ldo_top in {gds} places no blocks")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "6")
    view.set_config("text-color", "#000000")
    view.set_config("apply-text-trans", "true")
    view.show_layout(layout, True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))
        view.add_missing_layers()
    view.max_hier()
    box = top.dbbox()
    view.zoom_box(box.enlarged(3.0, 3.0))

    Path(target).parent.mkdir(parents=True, exist_ok=True)
    width = 1200
    view.save_image(str(target), width, int(width * box.height() / box.width()))
    print(f"wrote {target} ({placed} blocks, {box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ldo_top.gds",
         sys.argv[2] if len(sys.argv) > 2 else "doc/macro_layout.png")
