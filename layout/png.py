#-------------------------------------------------------------------------------
# png.py  picture of the ncore layout
#-------------------------------------------------------------------------------
# klayout -zz -rd gds=build/layout/ncore.gds -rd png=doc/ncore_layout.png -r layout/png.py

import pya

# conductors only, bottom up: layer, datatype, colour
shown = [
    (1, 0, 0x40a040),    # Activ
    (5, 0, 0xc03030),    # GatPoly
    (128, 0, 0xe08020),  # resistor bodies
    (8, 0, 0x3060d0),    # Metal1
    (10, 0, 0xa040c0),   # Metal2
    (30, 0, 0x20a0a0),   # Metal3
    (50, 0, 0x909020),   # Metal4
    (67, 0, 0x707070),   # Metal5
    (36, 0, 0xd04080),   # MIM
    (126, 0, 0xd0a000),  # TopMetal1
]

view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier()
view.clear_layers()
for layer, datatype, colour in shown:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5
    node.transparent = True
    view.insert_layer(view.end_layers(), node)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 1200
height = int(width * box.height() / box.width()) + 40
view.save_image_with_options(png, width, height, 0, 0, 0, pya.DBox(), False)
