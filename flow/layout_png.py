# Generates doc/correlator_layout.png, the routed wake correlator for the datasheet, from the
# GDS of the last flow run (bash flow/run.sh). Another output path may be given as the argument.

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build/flow/results/ihp-sg13g2/wake_correlator/base/6_final.gds")
PNG = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "doc/correlator_layout.png")
PIXELS = 480

# Layers drawn, by GDS layer and datatype: Metal1 to Metal5, TopMetal1 and TopMetal2
SHOWN = {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)}


def main():
    if not os.path.exists(GDS):
        sys.exit(f"layout_png.py: {GDS} is missing, run bash flow/run.sh first")
    layers = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms/ihp-sg13g2/sg13g2.lyp")

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.load_layout(GDS)
    view.load_layer_props(layers)
    view.max_hier()

    # Show only the routing metals
    shown = 0
    for node in view.each_layer():
        visible = (node.source_layer, node.source_datatype) in SHOWN
        node.visible = visible
        shown += visible
    if shown != len(SHOWN):
        sys.exit(f"layout_png.py: found {shown} of the {len(SHOWN)} metal layers in {layers}")

    # Draw the whole die
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(PNG, PIXELS, PIXELS)
    print(f"layout_png.py: wrote {PNG} ({os.path.getsize(PNG)} bytes)")


main()
