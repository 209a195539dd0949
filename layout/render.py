# ------------------------------------------------------------------------
# render.py  PNG picture of a GDS with the kit's layer colours
# ------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

WIDTH  = 1200
HEIGHT = 900


def main(gds, png):
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.exists(properties):
        print(f"render: layer properties {properties} not found", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    print(f"render: wrote {png}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: render.py GDS PNG", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
