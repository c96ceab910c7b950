# ----------------------------------------------------------------------------
# snapshot.py : small PNG of a drawn block
# ----------------------------------------------------------------------------

import klayout.lay as lay

# Run under klayout -zz with gds, png, width and height given by -rd.
SHOWN = [
    ((31, 0),  "#40a040"),   # NWell
    ((1, 0),   "#c0c040"),   # Activ
    ((5, 0),   "#d04040"),   # GatPoly
    ((128, 0), "#a06030"),   # PolyRes
    ((8, 0),   "#3060d0"),   # Metal1
    ((10, 0),  "#a040c0"),   # Metal2
    ((30, 0),  "#30b0b0"),   # Metal3
    ((50, 0),  "#d08030"),   # Metal4
    ((67, 0),  "#909090"),   # Metal5
    ((126, 0), "#606060"),   # TopMetal1
    ((36, 0),  "#e060a0"),   # MIM
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour in SHOWN:
    properties = lay.LayerProperties()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = int(colour[1:], 16)
    properties.frame_color = int(colour[1:], 16)
    properties.dither_pattern = 5
    view.insert_layer(view.end_layers(), properties)
view.zoom_fit()
view.save_image(png, int(width), int(height))
