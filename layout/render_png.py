"""Draws the leaves side by side in one PNG, with the kit's layer colours."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1600
HEIGHT = 520
GAP_UM = 20.0
# shown layers: wells, active, poly, metals, vias, MIM and resistor marks
SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0),
         (126, 0), (36, 0), (19, 0), (29, 0), (49, 0), (128, 0), (7, 0)}


def assemble(paths):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rcdc_leaves")
    x = 0.0
    for path in paths:
        if not os.path.exists(path):
            raise SystemExit(f"missing {path}")
        part = db.Layout()
        part.read(path)
        name = os.path.splitext(os.path.basename(path))[0]
        source = part.cell(name)
        if source is None:
            raise SystemExit(f"{path} has no cell {name}")
        target = layout.create_cell(name)
        target.copy_tree(source)
        box = target.dbbox()
        if box.empty():
            raise SystemExit(f"{path}: {name} is empty")
        shift = db.DTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        x += box.width() + GAP_UM
    return layout


def main():
    if len(sys.argv) < 3:
        raise SystemExit("usage: render_png.py OUTPUT.png LEAF.gds...")
    output, paths = sys.argv[1], sys.argv[2:]
    layout = assemble(paths)
    merged = output + ".gds"
    layout.write(merged)
    view = lay.LayoutView()
    view.load_layout(merged, False)
    os.remove(merged)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(output, WIDTH, HEIGHT)
    print(f"{output}: {os.path.getsize(output)} bytes")


if __name__ == "__main__":
    main()
