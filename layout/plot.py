#!/usr/bin/env python3
"""Plots build/gds/bugosc_core.gds to doc/layout.png with KLayout's layout view (klayout.lay).

    python3 layout/plot.py [build/gds/bugosc_core.gds [doc/layout.png]]

Shows wells, diffusion and taps, poly, li and met1 (jumpers and spines, hollow); met2 (the buses,
which cover the units' gates) is left out, so that the unit array with its dummy ring, the
bias/filter row and the ring row below it, and the spines at the left can be seen.  Exits non-zero if the GDS is missing or the image is not written.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
# (layer, datatype, colour, dither pattern index): drawn bottom first
STYLE = [(64, 20, 0xb0b0b0, 1), (65, 20, 0x2ca02c, 0), (65, 44, 0x8fbc8f, 0),
         (66, 20, 0xd62728, 0), (67, 20, 0x9467bd, 1), (68, 20, 0x1f77b4, 1)]


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "bugosc_core.gds")
    png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc", "layout.png")
    if not os.path.isfile(gds):
        sys.exit(f"layout/plot.py: error: no {gds} (make build/gds/bugosc_core.gds)")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for layer, dt, colour, dither in STYLE:
        node = lay.LayerProperties()
        node.source = f"{layer}/{dt}@1"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, 1100, 1050)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        sys.exit(f"layout/plot.py: error: {png} was not written")
    print(f"{png}: {os.path.getsize(png) // 1024} kB from {gds}")


if __name__ == "__main__":
    main()
