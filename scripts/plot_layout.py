#!/usr/bin/env python3
"""Draw the built GDS of the drawn cells side by side into doc/core_layout.png."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ["ldo_ea", "ldo_buf", "ldo_bias", "ldo_pass", "ldo_cout"]
GAP_UM = 10.0
LABEL_LAYER = (255, 0)


def main(build, target):
    sources = [(name, Path(build) / f"{name}.gds") for name in CELLS]
    missing = [name for name, path in sources if not path.exists()]
    if missing:
        sys.exit(f"no GDS of {', '.join(missing)} in {build}: run make layout first")

    # gather the cells into one layout, left to right on a common bottom edge
    core = db.Layout()
    core.dbu = 0.001
    top = core.create_cell("core")
    label = core.layer(*LABEL_LAYER)
    x = 0.0
    height = 0.0
    for name, path in sources:
        block = db.Layout()
        block.read(str(path))
        cell = core.create_cell(name)
        cell.copy_tree(block.cell(name) or block.top_cell())
        box = cell.dbbox()
        height = max(height, box.height())
        shift = db.DCplxTrans(1, 0, False, x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        text = db.DText(name, db.DTrans(db.DVector(x + box.width() / 2, box.height() + 3)))
        text.halign = db.HAlign.HAlignCenter
        text.size = 6
        top.shapes(label).insert(text)
        x += box.width() + GAP_UM

    # port labels would print at full size over the drawing
    for layer in core.layer_indexes():
        if core.get_info(layer).layer == LABEL_LAYER[0]:
            continue
        for each in core.each_cell():
            shapes = each.shapes(layer)
            for text in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(text)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "6")
    view.set_config("text-color", "#000000")
    view.set_config("apply-text-trans", "true")
    view.show_layout(core, True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))
        view.add_missing_layers()
    view.max_hier()
    view.zoom_box(db.DBox(-GAP_UM / 2, -GAP_UM / 2, x - GAP_UM / 2, height + 12))

    Path(target).parent.mkdir(parents=True, exist_ok=True)
    width = 400 * len(sources)
    view.save_image(str(target), width, 400)
    print(f"wrote {target} ({', '.join(name for name, _ in sources)})")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout",
         sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png")
