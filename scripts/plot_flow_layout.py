#!/usr/bin/env python3
# Routed logic plot
#
# Generates doc/flow_layout.png from the GDS of the last flow run:
#   $PYTHON_EXE scripts/plot_flow_layout.py [GDS] [PNG]
# It needs the klayout module and FLOW_HOME for the platform's layer colours.

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/flow/results/asap7/lawtick_ctrl/base/6_final.gds"
PNG = "doc/flow_layout.png"
SIZE = 640
SHOWN = {f"M{level} drawing" for level in range(1, 8)}
PALETTE = [0x1F77B4, 0xD62728, 0x2CA02C, 0xFF7F0E, 0x9467BD, 0x8C564B, 0x7F7F7F]


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else GDS
    png = sys.argv[2] if len(sys.argv) > 2 else PNG
    if not os.path.isfile(gds):
        sys.exit(f"plot_flow_layout: no {gds}; run make flow first")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        sys.exit("plot_flow_layout: FLOW_HOME is not set")
    layers = os.path.join(flow_home, "platforms", "asap7", "KLayout", "asap7.lyp")
    if not os.path.isfile(layers):
        sys.exit(f"plot_flow_layout: no {layers}")

    # Load the layout with the platform's colours
    print(f"plot_flow_layout: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # Show the routing layers only
    shown = 0
    for entry in view.each_layer():
        visible = " ".join(entry.name.split()[3:]) in SHOWN
        entry.visible = visible
        if visible:
            # Fill solid in strong colours, since the platform's pale stipples
            # fade at this size
            level = int(entry.name.split()[3][1:])
            colour = PALETTE[(level - 1) % len(PALETTE)]
            entry.dither_pattern = 0
            entry.fill_color = colour
            entry.frame_color = colour
        shown += visible
    if shown == 0:
        sys.exit("plot_flow_layout: none of the routing layers is in the layer file")

    # Write the picture
    view.zoom_fit()
    view.save_image(png, SIZE, SIZE)
    size = os.path.getsize(png)
    print(f"plot_flow_layout: wrote {png} ({size // 1024} kB, {shown} layers shown)")


if __name__ == "__main__":
    main()
