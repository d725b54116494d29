#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py    picture of the drawn mirror array
# ----------------------------------------------------------------------------
# Needs KLayout's Python module: run with $PYTHON_EXE.
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

DEFAULT_GDS = "build/layout/valsink_array.gds"
DEFAULT_PNG = "doc/valsink_array.png"
WIDTH_PX    = 1800

# Layers shown, bottom to top (GDS layer, datatype)
SHOWN = [
    (1, 0),      # Activ
    (5, 0),      # GatPoly
    (8, 0),      # Metal1
    (30, 0),     # Metal3
    (50, 0),     # Metal4
    (126, 0),    # TopMetal1
    (134, 0),    # TopMetal2
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the mirror array's GDS as a PNG")
    parser.add_argument("--gds", default=DEFAULT_GDS)
    parser.add_argument("--png", default=DEFAULT_PNG)
    parser.add_argument("--width", type=int, default=WIDTH_PX)
    options = parser.parse_args(argv)

    if not os.path.isfile(options.gds):
        print(f"plot_layout: error: no layout at {options.gds}", file=sys.stderr)
        return 1
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(options.gds, True)
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()

    # keep only the shown layers
    wanted = set(SHOWN)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in wanted
    view.zoom_fit()

    box = view.cellview(index).cell.dbbox()
    height = max(1, int(options.width * box.height() / box.width()))
    view.save_image(options.png, options.width, height)
    print(f"plot_layout: wrote {options.png} ({options.width} x {height} px) from {options.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
