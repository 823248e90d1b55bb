#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py    draws a drawn block's figure from its GDS
# ==============================================================================
# Run with the Python that holds the klayout module ($PYTHON_EXE).

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# sky130 layer, datatype, fill colour and stipple; later entries draw on top
ARRAY_LAYERS = [
    ((69, 20), 0x4060c0, 1, "met2"),
    ((70, 20), 0x30a0a0, 1, "met3"),
    ((89, 44), 0xd08020, 0, "capm"),
    ((71, 20), 0xc03060, 2, "met4"),
]
DEVICE_LAYERS = [
    ((64, 18), 0xb0b0b0, 1, "dnwell"),
    ((64, 20), 0x909090, 2, "nwell"),
    ((65, 20), 0x30a030, 1, "diff"),
    ((66, 20), 0xc02020, 1, "poly"),
    ((67, 20), 0x8040a0, 2, "li1"),
    ((68, 20), 0x2060c0, 2, "met1"),
    ((69, 20), 0xc040c0, 2, "met2"),
    ((70, 20), 0x30a0a0, 2, "met3"),
    ((89, 44), 0xd08020, 0, "capm"),
    ((71, 20), 0xc03060, 2, "met4"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("block", nargs="?", default="dac_array")
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args()
    arguments.gds = str(ROOT / "build" / "layout" / f"{arguments.block}.gds")
    arguments.out = str(ROOT / "doc" / "figures" / f"{arguments.block}.png")
    layers = ARRAY_LAYERS if arguments.block == "dac_array" else DEVICE_LAYERS
    generator = f"drawn by scripts/plot_layout.py from build/layout/{arguments.block}.gds"

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(arguments.gds, True)
    layout = view.cellview(index).layout()
    view.clear_layers()

    for (layer, datatype), colour, stipple, name in layers:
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
    caption.insert(db.DText(generator, db.DTrans(box.left, box.bottom - margin * 0.6)))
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
