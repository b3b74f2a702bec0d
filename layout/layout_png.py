# Draws a picture of a drawn cell (a generated picture; make layout-png draws the whole IP,
# docs/lawmote_layout.png, and lawmote_ref, docs/lawmote_ref_layout.png). Run from the
# project's root: klayout -zz -r layout/layout_png.py -rd gds=build/gds/lawmote.gds -rd out=PATH
# Optional: -rd width=PIXELS -rd box=x1,y1,x2,y2 (um) for a close-up.
import pya

GDS = globals().get("gds", "build/gds/lawmote.gds")
OUT = globals().get("out", "docs/lawmote_layout.png")
WIDTH = int(globals().get("width", "1600"))

# (layer, datatype, name, colour, dither pattern: 0 solid, 1 hollow, 3 sparsely dotted, 5 dotted,
# 9 hatched)
STYLE = [
    (31, 0, "NWell", 0xd8e8d0, 0),
    (1, 0, "Activ", 0x30a030, 0),
    (5, 0, "GatPoly", 0xd02020, 0),
    (6, 0, "Cont", 0x000000, 0),
    (8, 0, "Metal1", 0x2060ff, 5),
    (19, 0, "Via1", 0x102080, 0),
    (10, 0, "Metal2", 0xc020c0, 9),
    (29, 0, "Via2", 0x600060, 0),
    (30, 0, "Metal3", 0xff9000, 5),
    (49, 0, "Via3", 0x004040, 0),
    (50, 0, "Metal4", 0x008080, 3),
    (67, 0, "Metal5", 0x806040, 1),
    (36, 0, "MIM", 0x806040, 9),
    (126, 0, "TopMetal1", 0x604020, 1),
    (8, 25, "Metal1 label", 0x000000, 1),
    (10, 25, "Metal2 label", 0x000000, 1),
    (30, 25, "Metal3 label", 0x000000, 1),
    (50, 25, "Metal4 label", 0x000000, 1),
]

view = pya.LayoutView()
view.load_layout(GDS, False)
view.clear_layers()
for num, dt, name, colour, dither in STYLE:
    node = pya.LayerPropertiesNode()
    node.source = f"{num}/{dt}@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = dither
    node.transparent = False
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", "0.5")
view.set_config("text-lazy-rendering", "false")
bb = view.cellview(0).cell.dbbox()
if "box" in globals():
    bb = pya.DBox(*[float(v) for v in box.split(",")])
bb = bb.enlarged(0.5, 0.5)
view.zoom_box(bb)
height = int(WIDTH * bb.height() / bb.width())
view.save_image(OUT, WIDTH, height)
print(f"wrote {OUT} ({WIDTH} x {height})")
