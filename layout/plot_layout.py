# Generates doc/bauxite_input_layout.png from build/gds/bauxite_input.gds
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/bauxite_input.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/bauxite_input_layout.png"
    if not os.path.exists(gds):
        sys.exit(f"{gds} is missing; build it with layout/bauxite_input.py first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()

    # keep device and wiring layers only, so the plot stays small and readable
    shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (14, 0), (19, 0), (29, 0), (30, 25), (8, 25),
             (36, 0), (50, 0), (67, 0), (126, 0), (134, 0), (67, 25), (50, 25), (134, 25)}
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current().dup()
        node.visible = (node.source_layer, node.source_datatype) in shown
        view.set_layer_properties(layers, node)
        layers.next()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = 1000
    width = int(height * box.width() / box.height())
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    view.save_image_with_options(png, width, height, 0, 1, 0, db.DBox(), False)
    print(f"{png}: {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main()
