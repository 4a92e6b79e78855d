# Bilowa core layout picture

import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "core.gds")
PNG = os.path.join(ROOT, "doc", "core.png")
WIDTH = 800


# KLayout ignores a message given to sys.exit and exits 0 with it, so print it and exit 1.
def fail(message):
    print("plot_core: " + message, file=sys.stderr)
    sys.exit(1)


def main():
    if not os.path.isfile(GDS):
        fail("build/layout/core.gds is missing, run make layout first")

    # Take the layer colours from the kit's technology, which KLayout finds through KLAYOUT_PATH
    technology = pya.Technology.technology_by_name("sg13g2")
    if technology is None or not technology.layer_properties_file:
        fail("no sg13g2 technology, set KLAYOUT_PATH to the kit's klayout folder")

    print("plot_core: reading " + GDS)
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(GDS, "sg13g2")
    view.load_layer_props(technology.eff_layer_properties_file())
    view.max_hier()
    view.zoom_fit()

    # Size the picture to the cell's shape
    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(PNG, WIDTH, height)
    print(f"plot_core: wrote doc/core.png, {WIDTH} x {height} pixels, cell {box.width():.1f} x {box.height():.1f} um")


main()
