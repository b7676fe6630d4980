#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_png.py    small PNG picture of a GDS layout
# ----------------------------------------------------------------------------

import argparse

import klayout.db as db
import klayout.lay as lay

# layer       source     colour     stipple
LAYERS = [("dnwell", "64/18", 0xc8c8c8, 5),
          ("nwell", "64/20", 0x9a9a9a, 5),
          ("diff",  "65/20", 0x2e9d3a, 3),
          ("tap",   "65/44", 0x1f6b2a, 3),
          ("poly",  "66/20", 0xd83a3a, 2),
          ("met1",  "68/20", 0x3a6fd8, 9),
          ("met2",  "69/20", 0xc23ad8, 10),
          ("met3",  "70/20", 0xe08a1e, 11),
          ("capm",  "89/44", 0x8a5a2e, 4),
          ("met4",  "71/20", 0x1ea0a0, 12),
          ("text1", "68/5",  0x000000, 1),
          ("text2", "69/5",  0x000000, 1),
          ("text3", "70/5",  0x000000, 1),
          ("text4", "71/5",  0x000000, 1)]

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=900)
parser.add_argument("--height", type=int, default=1100)
arguments = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", "0.6")
view.load_layout(arguments.gds, False)
view.clear_layers()
for name, source, colour, stipple in LAYERS:
    properties = lay.LayerProperties()
    properties.name = name
    properties.source = source
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = stipple
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(arguments.png, arguments.width, arguments.height,
                             0, 0, 0, db.DBox(), False)
