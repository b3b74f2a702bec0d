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
# The supplies reach the chip on Metal4 (R31): upright VDD and VSS straps across the whole
# height, each dropped by via stacks onto the channel's VDD or VSS track and onto the leaves'
# own rails, with a VSS plate between them over lawmote_ref and the VR and VGP wiring; the
# LEF gives the straps as the supply pins and obstructs Metal1 to Metal4 only. The top draws
# nothing above Metal4.
import math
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


own = {}   # the top's own shapes of each net: {net: {layer: Region}}


def box(layer, x1, y1, x2, y2, net=None):
    b = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(L[layer]).insert(b)
    if net:
        own.setdefault(net, {}).setdefault(layer, db.Region()).insert(b.to_itype(ly.dbu))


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


pos = {}    # each leaf's placement (x, y)


def place(name, x, y):
    top.insert(db.DCellInstArray(leaf[name].cell_index(), db.DTrans(x, y)))
    pos[name] = (x, y)


# ---------------------------------------------------------------------------------------
# The channel's tracks, top to bottom, and the IP's pins (on the tracks' ends, Metal2).
TRACKS = ["VR", "VSS", "VTRIM4", "VTRIM3", "VTRIM1", "VTRIM0", "VTRIM2", "VGP", "VBN", "VDD",
          "VREF", "ENB", "ENI", "EN", "TRIM2", "TRIM1", "TRIM0", "IBIAS"]
TRACK_W = {"VDD": 0.6, "VSS": 0.6}
PITCH = 0.8
PINS = {"EN": "right", "VREF": "right",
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
    box("Metal3", x - w / 2, min(ya, yb) - (0.145 if ya > yb else 0.0), x + w / 2, max(ya, yb), net)
    box("Metal3", x - w / 2, y_track[net] - 0.2, x + w / 2, y_track[net] + 0.2, net)
    box("Via2", x - 0.095, y_track[net] - 0.095, x + 0.095, y_track[net] + 0.095, net)
for net, yt, x in REF_DROPS:   # the Via2 on lawmote_ref's own track, under the drop's top
    box("Via2", x_ref + x - 0.095, y_ref + yt - 0.095, x_ref + x + 0.095, y_ref + yt + 0.095, net)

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
        x1, x2 = MARGIN, width - MARGIN   # the rails run along every block, inside the IP
    w = TRACK_W.get(net, 0.4)
    y = y_track[net]
    box("Metal2", x1, y - w / 2, x2, y + w / 2, net)
    if net in ("VDD", "VSS"):
        continue                          # their labels are on the Metal4 straps (below)
    text = INNER.get(net, net)
    xl = 0.3 if PINS.get(net) == "left" else (width - 0.3 if net in PINS else (x1 + x2) / 2)
    top.shapes(L["Metal2.text"]).insert(db.DText(text, db.DTrans(xl, y)))

# ---------------------------------------------------------------------------------------
# The supplies on Metal4 (R31). Upright straps (Metal4's direction in the kit) across the
# whole height, STRAP_W wide as the kit's SRAMs, two VDD and two VSS: any horizontal Metal5
# stripe of a chip's macro grid that crosses the block meets both nets. Each strap is one
# PORT of its pin in the LEF and carries its net's label. Each comes down by via stacks onto
# the channel's VDD or VSS track where it crosses it (Via2, a Metal3 pad, Via3, clear of the
# channel's Metal3 wires), and onto each leaf's own rails of its net wherever the leaf leaves
# room (found below from the leaves' shapes).
# The shield: VSS on Metal4 over lawmote_ref (the reference's core) and over the top's VR and
# VGP wiring (the channel's VR and VGP tracks and the drops to them), from chip wiring above.
# Between the straps it is a plate, in pieces, each with its own stacks onto the VSS rails and
# its own VSS label (a piece left floating is an LVS error, not a silent loss of the shield).
# Where a strap crosses that region the strap is the shield. A VDD strap is a supply shield
# too, and may lie over VGP (the PMOS mirror's gate: it follows VDD), but never within
# VR_CLEAR of VR's metal, the top's or the leaves' (VR's reference is VSS; checked); a VSS
# strap lies over VR's drop from lawmote_ref.
# No Metal4 of the top comes within STRAP_GAP of a Metal4 shape that a leaf holds, read from
# the leaves' GDS. The top draws nothing above Metal4.
STRAP_W = 2.8
STRAP_GAP = 0.6        # Metal4 kept clear around each strap and leaf shape (M4.f: 0.6 um by a wide plate)
LEF_GAP = 0.26         # the LEF's Metal4 obstruction stays this far from each supply pin, as in the SRAMs'
VR_CLEAR = 1.0         # a VDD strap keeps this far from VR's metal
PLATE_MAX = 25.0       # the widest piece of the VSS plate (Slt.c: Metal4 over 30 um wide needs slits)
STACK_SEP = 1.0        # between the stacks of one strap on one rail
STACKS_MOST = 3        # stacks of one strap (or plate piece) on one rail shape
METALS = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]


def um(v):
    return int(round(v / ly.dbu))


def leaf_net(name, label):
    """One labelled net of a leaf, {layer: Region} in the top's coordinates: the metal under
    every label of that name in the leaf and all that joins it through Via1 to Via3."""
    cell = leaf[name]
    have = {k: layer_region(cell, k).merged() for k in METALS}
    net = {k: db.Region() for k in METALS}
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        li = ly.find_layer(*LAYERS[f"{metal}.text"])
        for shape in (cell.shapes(li).each() if li is not None else []):
            if shape.is_text() and shape.text.string == label:
                t = shape.text
                net[metal] += have[metal].interacting(db.Region(db.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1)))
    if all(r.is_empty() for r in net.values()):
        raise LayoutError(f"layout script: {name} has no {label} label on its metal")
    grown = True
    while grown:
        grown = False
        for a, cut, b in (("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"), ("Metal3", "Via3", "Metal4")):
            net[cut] = (have[cut].interacting(net[a]) + have[cut].interacting(net[b])).merged()
            for m in (a, b):
                more = have[m].interacting(net[cut])
                if not (more - net[m]).is_empty():
                    net[m] = (net[m] + more).merged()
                    grown = True
    move = db.Trans(um(pos[name][0]), um(pos[name][1]))
    return {k: r.transformed(move) for k, r in net.items()}


# Each supply's metal: the top's own (channel rails, drops) and each leaf's, by its labels.
supply = {net: {k: own.get(net, {}).get(k, db.Region()).dup() for k in METALS} for net in ("VDD", "VSS")}
for name in LEAVES:
    for net in ("VDD", "VSS"):
        for k, r in leaf_net(name, net).items():
            supply[net][k] += r
# All metal and cuts so far (leaves and the top's channel), grown as stacks are added.
have = {k: db.Region(top.begin_shapes_rec(L[k])).merged() for k in METALS}
leaf_m4 = db.Region()
for name in LEAVES:
    leaf_m4 += layer_region(leaf[name], "Metal4").transformed(db.Trans(um(pos[name][0]), um(pos[name][1])))
leaf_m4.merge()
# VR's metal, the top's and inside the three leaves that it reaches: no VDD strap comes near it.
vr_wiring = own["VR"].get("Metal2", db.Region()) + own["VR"].get("Metal3", db.Region())
for name in ("lawmote_ref", "lawmote_bias", "lawmote_buf"):
    for k, r in leaf_net(name, "VR").items():
        if k.startswith("Metal"):
            vr_wiring += r


def strap_box(xc):
    return db.DBox(xc - STRAP_W / 2, 0.0, xc + STRAP_W / 2, height)


def strap_fits(net, xc, placed):
    """Why a strap of net centred at xc cannot be, or None."""
    b = strap_box(xc)
    if b.left < 0.3 or b.right > width - 0.3:
        return "it leaves the block"
    r = db.Region(b.to_itype(ly.dbu))
    if not (r.sized(um(STRAP_GAP)) & leaf_m4).is_empty():
        return "it comes within STRAP_GAP of a leaf's Metal4"
    if net == "VDD" and not (r.sized(um(VR_CLEAR)) & vr_wiring).is_empty():
        return "a VDD strap would lie over VR's wiring"
    for other in placed:
        if b.left < other["box"].right + STRAP_GAP and other["box"].left < b.right + STRAP_GAP:
            return f"it meets the {other['name']} strap"
    return None


def place_strap(name, net, want, placed):
    """The strap nearest to its wanted centre that fits, on a 10 nm grid, searched outward."""
    for step in range(0, 2000):
        for xc in ((want + 0.01 * step, want - 0.01 * step) if step else (want,)):
            xc = round(xc, 2)
            if strap_fits(net, xc, placed) is None:
                return {"name": name, "net": net, "box": strap_box(xc), "want": want}
    raise LayoutError(f"layout script: no place for the {name} strap near x {want:.2f} ({strap_fits(net, want, placed)})")


def biggest(region):
    """The bounding box of the largest polygon of a region (um)."""
    polys = sorted(region.each_merged(), key=lambda p: p.area(), reverse=True)
    if not polys:
        raise LayoutError("layout script: a leaf's supply shape to centre a strap on is missing")
    return polys[0].bbox().to_dtype(ly.dbu)


# Wanted centres, each strap then at the nearest place that fits (strap_fits): VSS over VR's
# drop from lawmote_ref; VDD over lawmote_ref's PMOS array (its widest VDD plate on Metal1);
# VDD over lawmote_buf's VDD spine (Metal3, up the block); VSS halfway between that strap
# and lawmote_buf's right edge. Both VDD straps move off VR's metal: lawmote_ref's VR runs
# along its channel from the array's M8 columns, lawmote_buf's up its left side and along
# the input stacks.
ref_vdd = leaf_net("lawmote_ref", "VDD")["Metal1"] & db.Region((bb["lawmote_ref"].moved(db.DVector(*pos["lawmote_ref"]))).to_itype(ly.dbu))
buf_vdd = leaf_net("lawmote_buf", "VDD")["Metal3"]
x_vr_drop = x_ref + dict((n, x) for n, _, x in REF_DROPS)["VR"]
straps = []
straps.append(place_strap("VSS_A", "VSS", x_vr_drop, straps))
straps.append(place_strap("VDD_A", "VDD", biggest(ref_vdd).center().x, straps))
straps.append(place_strap("VDD_B", "VDD", biggest(buf_vdd).center().x, straps))
x_buf_right = x_buf + bb["lawmote_buf"].right
straps.append(place_strap("VSS_B", "VSS", (straps[-1]["box"].right + x_buf_right) / 2, straps))
straps.sort(key=lambda s: s["box"].left)

# The shield's plate: lawmote_ref's whole block; the channel from a micrometre under the VGP
# track up to lawmote_ref, over the span of the VR and VGP tracks; the top's VR and VGP
# drops, each grown by a micrometre; less each strap's lane and each leaf's Metal4 (grown by
# STRAP_GAP), less slivers under a micrometre; each piece keeps at least 4 um2.
shield = db.Region(bb["lawmote_ref"].moved(db.DVector(*pos["lawmote_ref"])).to_itype(ly.dbu))
sensitive = db.Region()
for net in ("VR", "VGP"):
    for k in ("Metal2", "Metal3"):
        sensitive += own[net].get(k, db.Region())
tracks_vr_vgp = (own["VR"]["Metal2"] + own["VGP"]["Metal2"]).bbox().to_dtype(ly.dbu)
shield += db.Region(db.DBox(tracks_vr_vgp.left - 1.0, y_track["VGP"] - 1.0, tracks_vr_vgp.right + 1.0, y_row1).to_itype(ly.dbu))
shield += sensitive.sized(um(1.0))
shield = shield.merged() & db.Region(db.DBox(0.3, 0.3, width - 0.3, height - 0.3).to_itype(ly.dbu))
for s in straps:
    shield -= db.Region(s["box"].to_itype(ly.dbu)).sized(um(STRAP_GAP))
shield -= leaf_m4.sized(um(STRAP_GAP))
# Metal4 wider than 30 um needs slits (Slt.c): a piece wider than PLATE_MAX is cut upright into
# equal columns, STRAP_GAP apart (today lawmote_ref's MIM stack breaks one such piece; without
# it the piece would be 33 um wide).
for piece in list(shield.each_merged()):
    b = piece.bbox().to_dtype(ly.dbu)
    n = math.ceil(b.width() / PLATE_MAX)
    for k in range(1, n):
        xc = round((b.left + k * b.width() / n) / 0.005) * 0.005
        shield -= db.Region(db.DBox(xc - STRAP_GAP / 2, b.bottom, xc + STRAP_GAP / 2, b.top).to_itype(ly.dbu))
shield = shield.sized(-um(0.5)).sized(um(0.5)) & shield
plates = [db.Region(p) for p in shield.each_merged() if p.area() * ly.dbu ** 2 >= 4.0]


def centres(area, net, target):
    """Where a stack from the Metal4 `area` may land on net's metal on `target` (Metal3,
    Metal2 or Metal1): every cut within its metals by 0.05 um on two opposite sides and 0.005
    (Via1: 0.01) on the others (V*.c, V*.c1), every new pad 0.24 um from all other metal of its layer and
    every new cut 0.29 um from all other cuts of its layer (V*.b1), from the stacks placed too;
    the cuts' centres on the 5 nm grid (pick) keep every edge on it."""
    land = supply[net][target]
    side = 0.105 if target == "Metal1" else 0.1        # 0.095 + V1.c 0.01, V2.c and V3.c 0.005
    c = area.sized(-um(0.145)) & (land.sized(-um(side), -um(0.145), 2) + land.sized(-um(0.145), -um(side), 2))
    below = METALS[METALS.index(target) + 1:METALS.index("Metal4")]
    for k in below:
        c -= have[k].sized(um(0.29 + 0.095) if k.startswith("Via") else um(0.24 + 0.195))
    return c.merged()


def pick(c, near):
    """The centre in c nearest the point `near`, on the 5 nm grid, or None."""
    best, near = None, db.Point(near.x // 5 * 5, near.y // 5 * 5)
    for trap in c.decompose_trapezoids_to_region().each():
        b = trap.bbox()
        if not trap.is_box():
            continue
        x1, x2 = -(-b.left // 5) * 5, (b.right // 5) * 5
        y1, y2 = -(-b.bottom // 5) * 5, (b.top // 5) * 5
        if x1 > x2 or y1 > y2:
            continue
        p = db.Point(min(max(near.x, x1), x2), min(max(near.y, y1), y2))
        d = (p.x - near.x) ** 2 + (p.y - near.y) ** 2
        if best is None or d < best[0]:
            best = (d, p)
    return best[1] if best else None


def stack(p, target):
    """A via stack at p from Metal4 down to target: a cut a level, a 0.39 um pad between."""
    x, y = p.x * ly.dbu, p.y * ly.dbu
    layers = METALS[METALS.index(target) + 1:METALS.index("Metal4")]
    for k in layers:
        size = 0.19 if k.startswith("Via") else 0.39
        b = db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        top.shapes(L[k]).insert(b)
        have[k] += db.Region(b.to_itype(ly.dbu))
        have[k].merge()


def drop(area, net):
    """Every stack of one Metal4 area (a strap or a plate piece) onto net's rails, on each
    rail shape that it crosses (the channel's track first, then the leaves' rails from
    Metal3 down): up to STACKS_MOST on each, STACK_SEP apart. Returns [(x, y, target)]."""
    done = []
    for target in ("Metal2", "Metal3", "Metal1"):
        rails = supply[net][target] & area
        for rail in sorted(rails.each_merged(), key=lambda r: (r.bbox().bottom, r.bbox().left)):
            c = centres(area, net, target) & db.Region(rail)
            for _ in range(STACKS_MOST):
                p = pick(c, rail.bbox().center())
                if p is None:
                    break
                stack(p, target)
                done.append((p.x * ly.dbu, p.y * ly.dbu, target))
                c -= db.Region(db.Box(p.x - um(STACK_SEP), p.y - um(STACK_SEP), p.x + um(STACK_SEP), p.y + um(STACK_SEP)))
                c = c & centres(area, net, target)
    return done


def where(stacks):
    """The stacks counted by the block they land in (the channel is the top's) and their rail's layer."""
    count = {}
    for x, y, target in stacks:
        owner = next((n for n in LEAVES if bb[n].moved(db.DVector(*pos[n])).contains(db.DPoint(x, y))), "channel")
        count[(owner, target)] = count.get((owner, target), 0) + 1
    return ", ".join(f"{owner} {target} {n}" for (owner, target), n in sorted(count.items()))


print(f"Metal4 supplies ({STRAP_W} um straps, full height {height:.2f} um):")
for s in straps:
    r = db.Region(s["box"].to_itype(ly.dbu))
    top.shapes(L["Metal4"]).insert(s["box"])
    s["stacks"] = drop(r, s["net"])
    on_track = [(x, y) for x, y, t in s["stacks"] if t == "Metal2" and abs(y - y_track[s["net"]]) < 0.31]
    if not on_track:
        raise LayoutError(f"layout script: the {s['name']} strap has no room for a stack onto the channel's {s['net']} track")
    top.shapes(L["Metal4.text"]).insert(db.DText(s["net"], db.DTrans(s["box"].center().x, height / 2)))
    print(f"  {s['name']}: x {s['box'].left:.2f}..{s['box'].right:.2f} (wanted centre {s['want']:.2f}); stacks: {where(s['stacks'])}")
for k, plate in enumerate(plates):
    for p in plate.each():
        top.shapes(L["Metal4"]).insert(p)
    found = drop(plate, "VSS")
    b = plate.bbox().to_dtype(ly.dbu)
    if not found:
        raise LayoutError(f"layout script: the VSS plate at {b} has no room for a stack onto a VSS rail")
    inside = next(plate.decompose_trapezoids_to_region().each()).bbox().center()
    top.shapes(L["Metal4.text"]).insert(db.DText("VSS", db.DTrans(inside.x * ly.dbu, inside.y * ly.dbu)))
    print(f"  VSS plate {k}: {b.left:.2f}..{b.right:.2f} x {b.bottom:.2f}..{b.top:.2f}, {plate.area() * ly.dbu ** 2:.0f} um2; stacks: {where(found)}")
above = [k for k in ("Via4", "Metal5", "TopVia1", "TopMetal1") if not top.shapes(L[k]).is_empty()]
if above:
    raise LayoutError(f"layout script: the top draws on {above}, above Metal4")

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print(f"wrote {OUT}: {width:.2f} x {height:.2f} um = {width * height:.0f} um2")
for n in LEAVES:
    print(f"  {n}: {bb[n].width():.2f} x {bb[n].height():.2f} um = {bb[n].width() * bb[n].height():.0f} um2")

# ---------------------------------------------------------------------------------------
# The LEF abstract, as the kit's SRAMs give theirs: the size; VDD and VSS on their Metal4
# straps, one PORT a strap; each signal pin on its track's end (Metal2, within MARGIN of the
# edge); VREF and IBIAS USE ANALOG; each input with the gate area that it drives (ANTENNAMODEL
# OXIDE1, ANTENNAGATEAREA in um2: every gate on its net through the schematic's hierarchy,
# netlist/lawmote_ip.sp, read by layout/lawmote_netlist.py); OBS over the whole block on
# Metal1 to Metal4 only, leaving the supply straps LEF_GAP of bare Metal4 on each side, and
# Metal2's leaving the signal pins' stubs.
from lawmote_netlist import gate_area, read as read_netlist  # noqa: E402

os.makedirs(os.path.dirname(LEF), exist_ok=True)
schematic = read_netlist("netlist/lawmote_ip.sp")
dirs = {"EN": "INPUT", "TRIM0": "INPUT", "TRIM1": "INPUT", "TRIM2": "INPUT",
        "VTRIM0": "INPUT", "VTRIM1": "INPUT", "VTRIM2": "INPUT", "VTRIM3": "INPUT", "VTRIM4": "INPUT",
        "VREF": "OUTPUT", "IBIAS": "OUTPUT"}
uses = {"VREF": "ANALOG", "IBIAS": "ANALOG"}
lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
         "# generated by layout/lawmote.py from the assembled layout; do not edit by hand",
         "MACRO lawmote", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN lawmote 0 0 ;",
         f"  SIZE {width:.3f} BY {height:.3f} ;"]
for net, use in (("VDD", "POWER"), ("VSS", "GROUND")):
    lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {use} ;"]
    for s in straps:
        if s["net"] == net:
            b = s["box"]
            lines += ["    PORT", "      LAYER Metal4 ;", f"        RECT {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f} ;", "    END"]
    lines += [f"  END {net}"]
print("LEF antenna gate areas (um2):", end="")
for net in ["EN", "TRIM0", "TRIM1", "TRIM2", "VTRIM0", "VTRIM1", "VTRIM2", "VTRIM3", "VTRIM4", "VREF", "IBIAS"]:
    w = TRACK_W.get(net, 0.4)
    y = y_track[net]
    x1, x2 = (0.0, MARGIN - 0.3) if PINS[net] == "left" else (width - MARGIN + 0.3, width)
    lines += [f"  PIN {net}", f"    DIRECTION {dirs[net]} ;", f"    USE {uses.get(net, 'SIGNAL')} ;"]
    if dirs[net] == "INPUT":
        area = gate_area(schematic, "lawmote", net)
        if area <= 0:
            raise LayoutError(f"layout script: the input {net} drives no gate in the schematic")
        lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {area:.4f} LAYER Metal2 ;"]
        print(f" {net} {area:.4f}", end="")
    lines += ["    PORT", "      LAYER Metal2 ;", f"        RECT {x1:.3f} {y - w / 2:.3f} {x2:.3f} {y + w / 2:.3f} ;",
              "    END", f"  END {net}"]
print()
lines += ["  OBS", "    LAYER Metal1 ;", f"      RECT 0.000 0.000 {width:.3f} {height:.3f} ;",
          "    LAYER Metal2 ;", f"      RECT {MARGIN - 0.3:.3f} 0.000 {width - MARGIN + 0.3:.3f} {height:.3f} ;",
          "    LAYER Metal3 ;", f"      RECT 0.000 0.000 {width:.3f} {height:.3f} ;",
          "    LAYER Metal4 ;"]
x = 0.0
for s in straps:
    if s["box"].left - LEF_GAP > x:
        lines += [f"      RECT {x:.3f} 0.000 {s['box'].left - LEF_GAP:.3f} {height:.3f} ;"]
    x = s["box"].right + LEF_GAP
if x < width:
    lines += [f"      RECT {x:.3f} 0.000 {width:.3f} {height:.3f} ;"]
lines += ["  END", "END lawmote", "", "END LIBRARY", ""]
with open(LEF, "w") as f:
    f.write("\n".join(lines))
print(f"wrote {LEF}")
