"""Draw the macro's layout into a small PNG with KLayout, in the kit's layer colours."""

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# Drawn layers worth seeing at this scale: wells, diffusion, poly, contacts and the metals
SHOWN = {(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20),
         (69, 44), (70, 20), (71, 20), (89, 44), (75, 20)}

# The MIM plates lie over the core and the output mirrors, so they are drawn as outlines, and
# their dense via3 is left out
HOLLOW = {(70, 20), (71, 20), (89, 44)}


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    for layer in view.each_layer():
        source = (layer.source_layer, layer.source_datatype)
        layer.visible = source in SHOWN
        if source in HOLLOW:
            layer.dither_pattern = 1
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(100, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_picture.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
