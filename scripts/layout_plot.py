import os

import pya

gds = os.environ.get("CORE_GDS", "build/gds/core.gds")
png = os.environ.get("CORE_PNG", "doc/plots/core_layout.png")

SCALE_UM = 20

# layer, colour, stipple, from the bottom up
SHOWN = [
    ("1/0", 0x30b030, 0),
    ("5/0", 0xd03030, 0),
    ("128/0", 0x909090, 0),
    ("8/0", 0x4060ff, 0),
    ("10/0", 0xf09020, 0),
    ("30/0", 0x20b0b0, 0),
    ("50/0", 0xc0b000, 0),
    ("67/0", 0xa050e0, 0),
    ("36/0", 0x404040, 2),
    ("126/0", 0xe04080, 2),
]

view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for source, colour, stipple in SHOWN:
    node = pya.LayerPropertiesNode()
    node.source = source
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# scale bar in a strip below the drawing
drawing = view.active_cellview().cell.dbbox()
strip = 0.14 * drawing.height()
bar = pya.Annotation()
bar.style = pya.Annotation.StyleRuler
bar.outline = pya.Annotation.OutlineDiag
bar.p1 = pya.DPoint(drawing.left, drawing.bottom - 0.6 * strip)
bar.p2 = pya.DPoint(drawing.left + SCALE_UM, drawing.bottom - 0.6 * strip)
bar.fmt = f"{SCALE_UM:g} \u00b5m"
view.insert_annotation(bar)
view.set_config("ruler-color", "#000000")
margin = 0.02 * drawing.width()
view.zoom_box(pya.DBox(drawing.left - margin, drawing.bottom - strip, drawing.right + margin, drawing.top + margin))
view.save_image_with_options(png, 1200, 680, 0, 2, 0, pya.DBox(), False)
