"""A drawn block as a small PNG, in the kit's layer colours: layout_plot.py GDS PNG [WIDTH [LAYER/DATATYPE ...]]."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(gds, png, width=1200, layers=()):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(LAYER_PROPERTIES)

    # only the named layers, where some are named
    if layers:
        shown = set(layers)
        layer = view.begin_layers()
        while not layer.at_end():
            properties = layer.current().dup()
            properties.visible = (properties.source_layer, properties.source_datatype) in shown
            view.set_layer_properties(layer, properties)
            layer.next()

    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)
    print(f"{png}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: layout_plot.py GDS PNG [WIDTH [LAYER/DATATYPE ...]]")
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
    layers = [tuple(int(part) for part in name.split("/")) for name in sys.argv[4:]]
    main(sys.argv[1], sys.argv[2], width, layers)
