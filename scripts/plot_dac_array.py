#!/usr/bin/env python3
# ==============================================================================
# plot_dac_array.py    draws the capacitor array figure from its GDS
# ==============================================================================
# Run with the Python that holds the klayout module ($PYTHON_EXE).

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# sky130 layer, datatype, fill colour and stipple; later entries draw on top
LAYERS = [
    ((69, 20), 0x4060c0, 1, "met2"),
    ((70, 20), 0x30a0a0, 1, "met3"),
    ((89, 44), 0xd08020, 0, "capm"),
    ((71, 20), 0xc03060, 2, "met4"),
]
GENERATOR = "drawn by scripts/plot_dac_array.py from build/layout/dac_array.gds"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / "dac_array.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "figures" / "dac_array.png"))
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(arguments.gds, True)
    layout = view.cellview(index).layout()
    view.clear_layers()

    for (layer, datatype), colour, stipple, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = stipple
        properties.name = name
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()

    box = layout.top_cell().dbbox()
    margin = 0.03 * box.width()
    view.zoom_box(db.DBox(box.left - margin, box.bottom - margin, box.right + margin, box.top + margin))
    height = int(arguments.width * box.height() / box.width())

    # caption in the top cell's own coordinates, so the picture names its maker
    caption = layout.top_cell().shapes(layout.layer(235, 0))
    caption.insert(db.DText(GENERATOR, db.DTrans(box.left, box.bottom - margin * 0.6)))
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", str(margin * 0.5))
    properties = lay.LayerPropertiesNode()
    properties.source = "235/0@1"
    properties.frame_color = 0x000000
    view.insert_layer(view.end_layers(), properties)

    os.makedirs(os.path.dirname(arguments.out), exist_ok=True)
    view.save_image(arguments.out, arguments.width, height)
    print(f"{arguments.out}: {os.path.getsize(arguments.out)} bytes")


if __name__ == "__main__":
    main()
