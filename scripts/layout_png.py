#!/usr/bin/env python3
"""Renders the lg_core GDS to doc/lg_core_layout.png with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def main():
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout" / "lg_core.gds"
    target = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "lg_core_layout.png"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(source), True)
    view.load_layer_props(str(PROPERTIES))
    # The met2 lines over the stacks would hide the devices, so met2 is left out of the picture.
    entry = view.begin_layers()
    while not entry.at_end():
        properties = entry.current().dup()
        if (properties.source_layer, properties.source_datatype) == (69, 20):
            properties.visible = False
            view.set_layer_properties(entry, properties)
        entry.next()
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(str(target), 1200, round(1200 * box.height() / box.width()))


if __name__ == "__main__":
    main()
