import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# marker and pin purposes only clutter the picture
HIDDEN = {(81, 44), (82, 44), (236, 0), (235, 4)}


def main(cell, width=900):
    view = lay.LayoutView()
    view.load_layout(os.path.join(ROOT, "build", "layout", f"{cell}.gds"))
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    for layer in view.each_layer():
        source = (layer.source_layer, layer.source_datatype)
        layer.visible = layer.visible and source not in HIDDEN and layer.source_datatype != 16
    view.zoom_fit()
    box = view.box()
    height = round(width * box.height() / box.width())
    os.makedirs(os.path.join(ROOT, "doc"), exist_ok=True)
    view.save_image(os.path.join(ROOT, "doc", f"{cell}.png"), width, height)


if __name__ == "__main__":
    main(sys.argv[1])
