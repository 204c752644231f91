#!/usr/bin/env python3
# ==============================================================================
# flow_plot.py -- picture of the routed rx_logic from its GDS
# ==============================================================================
"""Routed layout of rx_logic as a PNG.

Usage: $PYTHON_EXE scripts/flow_plot.py RUN_FOLDER PNG [--pixels N]

RUN_FOLDER is a run of flow/run.sh; its final GDS is drawn with the kit's
routing layers M2 to M7 in colours of their own, so the picture shows the
wiring over the placed rows.
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GDS = Path("results") / "asap7" / "rx_logic" / "base" / "6_final.gds"

# Routing layers M2 to M7, each in its own colour
COLOURS = {
    20: 0x3060ff,     # M2
    30: 0xff3030,     # M3
    40: 0x30c030,     # M4
    50: 0xffc000,     # M5
    60: 0xc040ff,     # M6
    70: 0x00c0c0,     # M7
}


def layer_properties():
    platform = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    if not platform.is_file():
        raise SystemExit(f"flow_plot: no layer properties at {platform}")
    return platform


def draw(gds, png, pixels):
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.max_hier()

    shown = 0
    node = view.begin_layers()
    while not node.at_end():
        properties = node.current()
        info = db.LayerInfo.from_string(properties.source.split("@")[0])
        visible = info.datatype == 0 and info.layer in COLOURS
        properties.visible = visible
        if visible:
            properties.fill_color = COLOURS[info.layer]
            properties.frame_color = COLOURS[info.layer]
            properties.dither_pattern = 0
            shown += 1
        view.set_layer_properties(node, properties)
        node.next()
    if shown != len(COLOURS):
        raise SystemExit(f"flow_plot: {shown} of {len(COLOURS)} routing layers found in the layer properties")

    view.zoom_fit()
    view.save_image_with_options(str(png), pixels, pixels, 0, 0, 0, db.DBox(), False)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="run folder of flow/run.sh")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--pixels", type=int, default=640, help="width and height")
    args = parser.parse_args()
    gds = Path(args.run) / GDS
    if not gds.is_file():
        raise SystemExit(f"flow_plot: no routed GDS at {gds}")
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    draw(gds, args.png, args.pixels)
    print(f"flow_plot: {args.png} from {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
