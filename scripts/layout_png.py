import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 520
HEIGHT = 1500

# drawn layers shown, bottom to top, by GDS layer and datatype
SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (68, 5), (69, 5), (70, 5)]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds PICTURE.png")
    layout_path, picture_path = sys.argv[1:]
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(layout_path, 0)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # solid fills compress far better than the kit's stipples
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current().dup()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        node.dither_pattern = 0
        view.set_layer_properties(layers, node)
        layers.next()

    view.save_image_with_options(picture_path, WIDTH, HEIGHT, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main()
