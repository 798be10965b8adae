"""Layout pictures for the datasheet: PYTHON_EXE layout/png.py OUTDIR GDS...

Draws each block with the kit's layer colours into OUTDIR/layout_BLOCK.png, one
small picture a block, generated from the built layout.
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 900

# Wells, implants and marker layers, hidden so that devices and straps show
HIDDEN = {(64, 20), (64, 18), (64, 44), (93, 44), (94, 20), (75, 20), (125, 20), (125, 44), (95, 20), (81, 4),
          (81, 23), (81, 53), (81, 63), (81, 79), (81, 81), (86, 20)}


def picture(gds, folder):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    box = top.bbox()
    height = max(160, int(WIDTH * box.height() / max(box.width(), 1)))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds), True)
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties), index, False)
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current().dup()
        if (properties.source_layer, properties.source_datatype) in HIDDEN:
            properties.visible = False
            view.set_layer_properties(layers, properties)
        layers.next()
    view.set_config("default-text-size", "0.8")
    view.set_config("text-color", "#000000")
    view.max_hier()
    view.zoom_fit()
    target = Path(folder) / f"layout_{top.name}.png"
    view.save_image(str(target), WIDTH, height)
    return target, box


def main(argv):
    if len(argv) < 2:
        print("usage: layout/png.py OUTDIR GDS...", file=sys.stderr)
        return 2
    for gds in argv[1:]:
        if not Path(gds).is_file():
            print(f"error: {gds} is missing; run make layout first", file=sys.stderr)
            return 1
        target, box = picture(gds, argv[0])
        print(f"{target}: {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
