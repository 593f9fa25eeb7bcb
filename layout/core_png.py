"""Picture of the core layout: python core_png.py GDS PNG [WIDTH]"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Wells, diffusion, poly, local interconnect and the metals, with the kit's colours
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44),
         (64, 5), (67, 5), (68, 5), (69, 5), (70, 5), (71, 5)}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(properties)

    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        layer.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    box = layout.top_cell().dbbox().enlarged(2.0, 2.0)
    height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
