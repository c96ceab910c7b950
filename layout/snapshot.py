# ----------------------------------------------------------------------------
# snapshot.py : small PNG of a drawn block
# ----------------------------------------------------------------------------

import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = [(31, 0), (1, 0), (5, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0)]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.max_hier()
view.clear_layers()
palette = ["#40a040", "#c0c040", "#d04040", "#a06030", "#3060d0", "#a040c0", "#30b0b0", "#d08030", "#909090", "#606060", "#e060a0"]
for (layer, datatype), colour in zip(SHOWN, palette):
    properties = lay.LayerProperties()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = int(colour[1:], 16)
    properties.frame_color = int(colour[1:], 16)
    properties.dither_pattern = 5
    view.insert_layer(view.end_layers(), properties)
view.zoom_fit()
view.save_image(png, int(width), int(height))
