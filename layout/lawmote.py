# lawmote layout: the whole IP, assembled from the four leaf blocks' GDS (read, not redrawn),
# and its LEF abstract.
#
# Run from the project's root, after the leaves are drawn (make layout does both):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lawmote.py
# Reads build/gds/lawmote_{ref,buf,bias,en}.gds; writes build/gds/lawmote.gds (cell lawmote,
# the leaves as child cells) and build/lef/lawmote.lef.
#
# Floorplan (x to the right, y up, um):
#   top row      lawmote_ref (left) and lawmote_buf (right), bottoms aligned
#   channel      horizontal Metal2 tracks, one a net: the IP's rails VDD and VSS and every
#                net between blocks; the pins leave it at the IP's left and right edges
#   bottom row   lawmote_bias (left) and lawmote_en (right), tops aligned
# Every leaf port is a vertical Metal3 stub on the leaf's edge that faces the channel (the
# leaf scripts draw them there); the top extends each stub straight to its net's track and
# drops a Via2 on it. lawmote_ref was drawn before this convention: its ports are Metal2
# tracks inside the block, so the top takes each one down by a straight Metal3 wire from a
# Via2 on its track, at an x where the block has no Metal3 (REF_DROPS, checked below).
# VR's track is the channel's top one, next to lawmote_ref, with the VSS track between it and
# every other signal; EN, ENI and ENB lie at the channel's far side. The VREF trim's pins
# VTRIM0..4 have the tracks under VSS, from lawmote_buf's stubs to the IP's right edge, in the
# order of their stubs (the rightmost stub on the highest track), so that none crosses another.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pya as db  # noqa: E402
from lawmote_draw import LAYERS, LayoutError  # noqa: E402  (the shared drawing helpers)

OUT = "build/gds/lawmote.gds"
LEF = "build/lef/lawmote.lef"
LEAVES = ["lawmote_ref", "lawmote_buf", "lawmote_bias", "lawmote_en"]

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
leaf = {}
for name in LEAVES:
    path = f"build/gds/{name}.gds"
    if not os.path.exists(path):
        raise LayoutError(f"layout script: {path} is missing: draw the leaves first (make layout)")
    ly.read(path)
    leaf[name] = ly.cell(name)
    if leaf[name] is None:
        raise LayoutError(f"layout script: {path} holds no cell {name}")
top = ly.create_cell("lawmote")
L = {k: ly.layer(num, dt) for k, (num, dt) in LAYERS.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def layer_region(cell, name):
    li = ly.find_layer(*LAYERS[name])
    return db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()


def stubs(name):
    """The leaf's port stubs: {net: (x centre, width, edge 'top' or 'bottom')}, read from its
    Metal3 labels and the Metal3 shape under each."""
    cell = leaf[name]
    bb = cell.dbbox()
    m3 = layer_region(cell, "Metal3").merged()
    found = {}
    for shape in cell.shapes(L["Metal3.text"]).each():
        t = shape.dtext
        pt = db.Point(int(round(t.x / ly.dbu)), int(round(t.y / ly.dbu)))
        poly = [p for p in m3.each() if p.inside(pt) or p.bbox().contains(pt)]
        if not poly:
            raise LayoutError(f"layout script: {name}: label {t.string} is on no Metal3")
        b = poly[0].bbox().to_dtype(ly.dbu)
        if abs(b.top - bb.top) < 1e-3:
            edge = "top"
        elif abs(b.bottom - bb.bottom) < 1e-3:
            edge = "bottom"
        else:
            raise LayoutError(f"layout script: {name}: stub {t.string} reaches neither edge")
        found[t.string] = ((b.left + b.right) / 2, b.width(), edge)
    return found


def place(name, x, y):
    top.insert(db.DCellInstArray(leaf[name].cell_index(), db.DTrans(x, y)))


# ---------------------------------------------------------------------------------------
# The channel's tracks, top to bottom, and the IP's pins (on the tracks' ends, Metal2).
TRACKS = ["VR", "VSS", "VTRIM4", "VTRIM3", "VTRIM1", "VTRIM0", "VTRIM2", "VGP", "VBN", "VDD",
          "VREF", "ENB", "ENI", "EN", "TRIM2", "TRIM1", "TRIM0", "IBIAS"]
TRACK_W = {"VDD": 0.6, "VSS": 0.6}
PITCH = 0.8
PINS = {"VDD": "left", "VSS": "left", "EN": "right", "VREF": "right",
        "TRIM0": "left", "TRIM1": "left", "TRIM2": "left", "IBIAS": "left",
        "VTRIM0": "right", "VTRIM1": "right", "VTRIM2": "right", "VTRIM3": "right", "VTRIM4": "right"}
# the schematic's names for the nets between blocks (lawmote -> XO lawmote_open)
INNER = {"VR": "xo/vr", "VGP": "xo/vgp", "VBN": "xo/vbn", "ENI": "xo/eni", "ENB": "xo/enb"}
MARGIN = 1.0          # from the IP's edge to the leaves (the pins' stretch of each track)
GAP = 0.6             # between a row and the channel's outer tracks

# lawmote_ref's ports: (net, its track's y in the block, x of the drop), from the block's own
# script (TRACK_Y = 10.0 + 0.5 k); each x lies where lawmote_ref has no Metal3 (checked).
REF_DROPS = [("VSS", 15.0, 20.00), ("VDD", 15.5, 22.00), ("VGP", 12.0, 35.50),
             ("VR", 12.5, 41.00), ("ENB", 14.0, 47.53), ("ENI", 14.5, 60.00)]

bb = {n: leaf[n].dbbox() for n in LEAVES}
st = {n: stubs(n) for n in ("lawmote_buf", "lawmote_bias", "lawmote_en")}
for n, edge in (("lawmote_buf", "bottom"), ("lawmote_bias", "top"), ("lawmote_en", "top")):
    wrong = [p for p, s in st[n].items() if s[2] != edge]
    if wrong:
        raise LayoutError(f"layout script: {n}: stubs {wrong} are not on its {edge} edge")

# bottom row: bias then en, tops aligned at y_row0
y_row0 = max(bb["lawmote_bias"].height(), bb["lawmote_en"].height())
x_bias = MARGIN - bb["lawmote_bias"].left
y_bias = y_row0 - bb["lawmote_bias"].top
x_en = x_bias + bb["lawmote_bias"].right + 2.0 - bb["lawmote_en"].left
y_en = y_row0 - bb["lawmote_en"].top
# channel
y_track = {net: y_row0 + GAP + PITCH * (len(TRACKS) - 1 - k) + 0.4 for k, net in enumerate(TRACKS)}
y_row1 = y_row0 + GAP + PITCH * (len(TRACKS) - 1) + 0.8 + GAP
# top row: ref then buf, bottoms aligned at y_row1
x_ref = MARGIN - bb["lawmote_ref"].left
y_ref = y_row1 - bb["lawmote_ref"].bottom
x_buf = x_ref + bb["lawmote_ref"].right + 1.0 - bb["lawmote_buf"].left
y_buf = y_row1 - bb["lawmote_buf"].bottom
place("lawmote_ref", x_ref, y_ref)
place("lawmote_buf", x_buf, y_buf)
place("lawmote_bias", x_bias, y_bias)
place("lawmote_en", x_en, y_en)
width = max(x_buf + bb["lawmote_buf"].right, x_en + bb["lawmote_en"].right) + MARGIN
height = max(y_ref + bb["lawmote_ref"].top, y_buf + bb["lawmote_buf"].top)

# ---------------------------------------------------------------------------------------
# The vertical wires: (net, x, y_from, y_to, width), checked against each other.
verticals = []
for net, yt, x in REF_DROPS:
    verticals.append((net, x_ref + x, y_ref + yt + 0.145, y_track[net], 0.22))
for name, (x0, y0) in (("lawmote_buf", (x_buf, y_buf)), ("lawmote_bias", (x_bias, y_bias)),
                       ("lawmote_en", (x_en, y_en))):
    for net, (x, w, edge) in st[name].items():
        net_ = "VREF" if net == "VFB" else net
        y_edge = y0 + (bb[name].top if edge == "top" else bb[name].bottom)
        verticals.append((net_, x0 + x, y_edge, y_track[net_], w))
for i, (n1, x1, a1, b1, w1) in enumerate(verticals):
    for n2, x2, a2, b2, w2 in verticals[i + 1:]:
        ylap = min(max(a1, b1), max(a2, b2)) > max(min(a1, b1), min(a2, b2)) - 0.3
        if n1 != n2 and ylap and abs(x1 - x2) < (w1 + w2) / 2 + 0.4:
            raise LayoutError(f"layout script: the {n1} wire at x {x1:.2f} meets the {n2} wire at x {x2:.2f}")

# lawmote_ref's drops: no Metal3 of the block may lie near them
ref_m3 = layer_region(leaf["lawmote_ref"], "Metal3")
for net, yt, x in REF_DROPS:
    clear = db.DBox(x - 0.11 - 0.25, -1.0, x + 0.11 + 0.25, yt + 0.145 + 0.25)
    if not (ref_m3 & db.Region(clear.to_itype(ly.dbu))).is_empty():
        raise LayoutError(f"layout script: lawmote_ref's {net} drop at x {x} meets the block's Metal3")

for net, x, ya, yb, w in verticals:
    box("Metal3", x - w / 2, min(ya, yb) - (0.145 if ya > yb else 0.0), x + w / 2, max(ya, yb))
    top.shapes(L["Metal3"]).insert(db.DBox(x - w / 2, y_track[net] - 0.2, x + w / 2, y_track[net] + 0.2))
    box("Via2", x - 0.095, y_track[net] - 0.095, x + 0.095, y_track[net] + 0.095)
for net, yt, x in REF_DROPS:   # the Via2 on lawmote_ref's own track, under the drop's top
    box("Via2", x_ref + x - 0.095, y_ref + yt - 0.095, x_ref + x + 0.095, y_ref + yt + 0.095)

# the tracks: each from its leftmost to its rightmost wire, or on to its pin's edge
for net in TRACKS:
    xs = [x for n, x, *_ in verticals if n == net]
    if not xs:
        raise LayoutError(f"layout script: track {net} has no wire")
    x1, x2 = min(xs) - 0.5, max(xs) + 0.5
    if PINS.get(net) == "left":
        x1 = 0.0
    if PINS.get(net) == "right":
        x2 = width
    if net in ("VDD", "VSS"):
        x1, x2 = 0.0, width - MARGIN   # the rails run along every block; their pins at the left
    w = TRACK_W.get(net, 0.4)
    y = y_track[net]
    box("Metal2", x1, y - w / 2, x2, y + w / 2)
    text = INNER.get(net, net)
    xl = 0.3 if PINS.get(net) == "left" or net in ("VDD", "VSS") else (width - 0.3 if net in PINS else (x1 + x2) / 2)
    top.shapes(L["Metal2.text"]).insert(db.DText(text, db.DTrans(xl, y)))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print(f"wrote {OUT}: {width:.2f} x {height:.2f} um = {width * height:.0f} um2")
for n in LEAVES:
    print(f"  {n}: {bb[n].width():.2f} x {bb[n].height():.2f} um = {bb[n].width() * bb[n].height():.0f} um2")

# ---------------------------------------------------------------------------------------
# The LEF abstract: the size, each pin on its track's end (Metal2, within MARGIN of the
# edge), and every layer that the IP uses under OBS over the whole block.
os.makedirs(os.path.dirname(LEF), exist_ok=True)
uses = {"VDD": "POWER", "VSS": "GROUND"}
dirs = {"EN": "INPUT", "TRIM0": "INPUT", "TRIM1": "INPUT", "TRIM2": "INPUT",
        "VTRIM0": "INPUT", "VTRIM1": "INPUT", "VTRIM2": "INPUT", "VTRIM3": "INPUT", "VTRIM4": "INPUT",
        "VREF": "OUTPUT", "IBIAS": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
         "# generated by layout/lawmote.py from the assembled layout; do not edit by hand",
         "MACRO lawmote", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN lawmote 0 0 ;",
         f"  SIZE {width:.3f} BY {height:.3f} ;"]
for net in ["VDD", "VSS", "EN", "TRIM0", "TRIM1", "TRIM2", "VTRIM0", "VTRIM1", "VTRIM2", "VTRIM3",
            "VTRIM4", "VREF", "IBIAS"]:
    w = TRACK_W.get(net, 0.4)
    y = y_track[net]
    x1, x2 = (0.0, MARGIN - 0.3) if PINS[net] == "left" else (width - MARGIN + 0.3, width)
    lines += [f"  PIN {net}", f"    DIRECTION {dirs[net]} ;", f"    USE {uses.get(net, 'SIGNAL')} ;",
              "    PORT", "      LAYER Metal2 ;", f"        RECT {x1:.3f} {y - w / 2:.3f} {x2:.3f} {y + w / 2:.3f} ;",
              "    END", f"  END {net}"]
lines += ["  OBS"]
for layer in ("Metal1", "Metal3", "Metal4", "Metal5", "TopMetal1"):
    lines += [f"    LAYER {layer} ;", f"      RECT 0.000 0.000 {width:.3f} {height:.3f} ;"]
lines += ["    LAYER Metal2 ;", f"      RECT {MARGIN - 0.3:.3f} 0.000 {width - MARGIN + 0.3:.3f} {height:.3f} ;",
          "  END", "END lawmote", "", "END LIBRARY", ""]
with open(LEF, "w") as f:
    f.write("\n".join(lines))
print(f"wrote {LEF}")
