#!/usr/bin/env python3
"""The controller's routed layout as a small PNG (docs/img/ctrl_layout.png, generated).

Reads the flow bench's final GDS (results/asap7/mirquad_ctrl/base/6_final.gds under its run
folder) and draws it whole, every hierarchy level, in KLayout's standalone viewer: the cells'
active area in grey under the routing metals M1 to M6 (asap7's GDS layers, as in the platform's
KLayout layer file), each in its own colour. Run with the Python that has the klayout module
($PYTHON_EXE):

    $PYTHON_EXE tools/flow_plot.py build/flow/run docs/img/ctrl_layout.png

Exits non-zero when the GDS is missing, has no single top cell or none of the layers drawn.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

SIZE_PX = 480
# (GDS layer, datatype, name, colour, dither pattern): bottom first
LAYERS = [(11, 0, "Active", 0xc8c8c8, 1), (19, 0, "M1", 0x3b7dd8, 5), (20, 0, "M2", 0xd83b3b, 5),
          (30, 0, "M3", 0x2ca02c, 9), (40, 0, "M4", 0xff9f1c, 9), (50, 0, "M5", 0x9467bd, 5),
          (60, 0, "M6", 0x17becf, 5)]


def main(argv):
    if len(argv) != 3:
        print("usage: flow_plot.py RUN_FOLDER OUT.png", file=sys.stderr)
        return 2
    gds = os.path.join(argv[1], "results", "asap7", "mirquad_ctrl", "base", "6_final.gds")
    if not os.path.isfile(gds):
        print(f"flow_plot: no {gds}", file=sys.stderr)
        return 1
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"flow_plot: {gds} has {len(tops)} top cells", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    drawn = 0
    for layer, dtype, name, colour, dither in LAYERS:
        if layout.find_layer(layer, dtype) is None:
            continue
        lp = lay.LayerPropertiesNode()
        lp.source = f"{layer}/{dtype}@1"
        lp.name = name
        lp.fill_color = lp.frame_color = colour
        lp.dither_pattern = dither
        view.insert_layer(view.end_layers(), lp)
        drawn += 1
    if drawn == 0:
        print(f"flow_plot: {gds} holds none of the layers drawn", file=sys.stderr)
        return 1
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(os.path.abspath(argv[2])), exist_ok=True)
    view.save_image(argv[2], SIZE_PX, SIZE_PX)
    print(f"flow_plot: {tops[0].name} ({layout.dbu * tops[0].bbox().width():.2f} x "
          f"{layout.dbu * tops[0].bbox().height():.2f} um) -> {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
