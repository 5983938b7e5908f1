# ------------------------------------------------------------------------------
# plot_layout.py        PNG picture of a GDS, drawn by KLayout
# ------------------------------------------------------------------------------

# Run as: klayout -zz -r scripts/plot_layout.py -rd gds=IN.gds -rd png=OUT.png
#         [-rd width=PIXELS] [-rd box=x1,y1,x2,y2]

import pya

# Kit layers shown, back to front: layer, datatype, colour
LAYERS = [
    (1, 0, 0x30a030),     # Activ
    (31, 0, 0xc0c0c0),    # NWell
    (5, 0, 0xd03030),     # GatPoly
    (128, 0, 0xe080e0),   # PolyRes
    (8, 0, 0x3050d0),     # Metal1
    (10, 0, 0xd0a020),    # Metal2
    (30, 0, 0x20b0b0),    # Metal3
    (50, 0, 0x9040c0),    # Metal4
]

gds = globals().get("gds") or pya.Application.instance().get_config("gds")
png = globals().get("png")
width = int(globals().get("width") or 700)

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for layer, datatype, colour in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5 if layer in (1, 31) else 1
    view.insert_layer(view.end_layers(), node)

window = globals().get("box")
if window:
    x1, y1, x2, y2 = (float(value) for value in window.split(","))
    area = pya.DBox(x1, y1, x2, y2)
else:
    area = view.cellview(index).cell.dbbox()
view.zoom_box(area)
height = int(width * area.height() / area.width())
view.save_image(png, width, height)
print(f"plot_layout: {png}, {width} x {height} pixels")
