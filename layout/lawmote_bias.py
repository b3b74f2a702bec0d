# lawmote_bias layout: the bias bank with its IBIAS trim decode, as one flat cell.
#
# Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lawmote_bias.py
# Writes build/gds/lawmote_bias.gds (cell lawmote_bias). Every port (VDD VSS ENI ENB VGP VR
# TRIM0 TRIM1 TRIM2 VBN IBIAS) is one vertical Metal3 stub that ends on the block's top edge,
# labelled there; the block uses no Metal4 or higher.
#
# The circuit is netlist/lawmote_bias.sp, device for device. Floorplan, bottom to top (um):
#   rail     y  0.1..0.7   substrate-tie rail (VSS) under the whole block
#   MB       y  0.8..1.9   MB's 16 segments of 0.35/4 um on one active strip along x, no
#                          contacts between segments; their gates one poly comb (VR) whose
#                          spine runs above the strip. Drain end (VGB) left, source end
#                          (VSS) right, straight onto the rail
#   row N    y  2.0..3.6   the small NMOS, gates contacted below: the VBN diode XMBN and the
#                          power-down pair XND1/2 on the left, each trim inverter's NMOS pair
#                          on the right, under its PMOS pair
#   channel  y  3.7..7.4   horizontal Metal2 tracks; devices above and below reach them by
#                          vertical Metal1, the trim switches' gates by Metal3
#   band C   y  7.4..12.4  one n-well: the PMOS array (XMF, then MD, XB, XT0..2 in common
#                          centroid, dummies at the ends), the small PMOS beside it (XPU1/2,
#                          the switches XS0..2, each inverter's PMOS pair); the VDD plate with
#                          the n-well tie along the top
# The port stubs come down from the top edge over band C: each lands on its own net (a gate
# pad, a track or the VDD plate) and those of ENB, VR and TRIM0..2 go on over the channel to
# row N or to MB's comb, so that no port needs a track of its own.
# Why this order: MB, the longest device (its strip alone is 67.4 um), sets the block's width
# and lies alone along the rail; every other device faces the one channel. The output array
# and the switches share the tracks of IBIAS and t0..t2, the trim decode sits at the right
# end of the well with its NMOS straight below, so that one stub serves both gates of an
# inverter and its output (TBn) is a short track to its switch.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lawmote_draw import Block, LayoutError, Tracks, gate_groups  # noqa: E402  (the shared drawing helpers)

OUT = "build/gds/lawmote_bias.gds"

blk = Block("lawmote_bias")
box, square, contacts, via12, via23 = blk.box, blk.square, blk.contacts, blk.via12, blk.via23
pcell, place, ptap, ntap = blk.pcell, blk.place, blk.ptap, blk.ntap

W_BLOCK = 69.30                  # the rail's right end sets the width
TOP = 12.40                      # the top edge: the stubs end here, nothing else reaches it

# ---------------------------------------------------------------------------------------
# The channel: Metal2 tracks at 0.5 um pitch. Nets that never meet in x share a level: VBN
# (left) with t0 (array to XS0), VGB (MB's drain to XPU1) with TB0 (XS0 to the decode).
# VSS lowest, where row N's sources reach it first and where it crosses nothing; the TBn
# tracks highest, nearest the switches' gates and the inverters' PMOS outputs.
LEVEL = {"VSS": 0, "VBN": 1, "t0": 1, "t1": 2, "t2": 3, "IBIAS": 4, "VGB": 5, "TB0": 5,
         "TB1": 6, "TB2": 7}
Y_TRACK0 = 3.80
TRACK_Y = {net: Y_TRACK0 + 0.5 * k for net, k in LEVEL.items()}
TRACK_W = 0.22
channel = Tracks(blk, TRACK_Y, TRACK_W)
track_x, m1_wires, m3_wires = channel.x, channel.m1, channel.m3
clash, m1_down = channel.clash, channel.m1_down
stub_points = {}                 # port net -> [(x, y)]: where its stub must land


def m3_down(x, y_pad, net):
    """Metal3 from a Via2 pad at (x, y_pad) straight to its track, Via2 there."""
    yt = TRACK_Y[net]
    lo, hi = min(yt - 0.145, y_pad), max(yt + 0.145, y_pad)
    clash(m3_wires, x - 0.195, x + 0.195, lo - 0.05, hi + 0.05, net, 0.21)
    box("Metal3", x - 0.11, lo, x + 0.11, hi)
    square("Via2", x, yt, 0.19)
    track_x[net].append(x)


def lift(x, y):
    """A Metal1 terminal at (x, y) lifted to Metal3 (Via1, Metal2 pad, Via2)."""
    via12(x, y)
    via23(x, y)


# ---------------------------------------------------------------------------------------
# The rail: P+ tie under a Metal1 rail the width of the block.
RAIL = (0.20, 0.56)                                   # its active; Metal1 0.05 over
ptap(0.40, RAIL[0], W_BLOCK - 0.40, RAIL[1])

# ---------------------------------------------------------------------------------------
# MB: 16 gates of 0.35/4 um in series on one strip along x (0.18 um of diffusion between
# gates, no contacts), W/L as the schematic's 16 device lines. The gates are the fingers of
# one poly comb, spine above the strip, VR; the VR stub lands on the spine. The strip stays
# 0.34 um from the rail's pSD (pSD.j: 0.30 from an NMOS gate).
MB_X, MB_Y, MB_W, MB_L, MB_N, MB_GAP = 0.90, 1.00, 0.35, 4.0, 16, 0.18
MB_PITCH = MB_L + MB_GAP
MB_LEN = 0.34 + MB_N * MB_L + (MB_N - 1) * MB_GAP + 0.34       # 67.38 um
MB_SPINE = (MB_Y + MB_W + 0.18, MB_Y + MB_W + 0.50)
box("Activ", MB_X, MB_Y, MB_X + MB_LEN, MB_Y + MB_W)
for k in range(MB_N):
    gx0 = MB_X + 0.34 + k * MB_PITCH
    box("GatPoly", gx0, MB_Y - 0.18, gx0 + MB_L, MB_SPINE[0])
box("GatPoly", MB_X + 0.34, MB_SPINE[0], MB_X + MB_LEN - 0.34, MB_SPINE[1])
for xc in (MB_X + 0.15, MB_X + MB_LEN - 0.15):                 # the two end contacts
    square("Cont", xc, MB_Y + MB_W / 2, 0.16)
    box("Metal1", xc - 0.08, MB_Y, xc + 0.08, MB_Y + MB_W)
m1_down(MB_X + 0.15, MB_Y + 0.1, "VGB")                         # XMB1's drain
x_mbs = MB_X + MB_LEN - 0.15                                     # XMB16's source onto the rail
box("Metal1", x_mbs - 0.08, RAIL[1], x_mbs + 0.08, MB_Y + MB_W)
X_VR = 11.00                                                     # the VR stub's x
square("Cont", X_VR, sum(MB_SPINE) / 2, 0.16)
lift(X_VR, sum(MB_SPINE) / 2)
stub_points.setdefault("VR", []).append((X_VR, sum(MB_SPINE) / 2))

# ---------------------------------------------------------------------------------------
# Band C: the PMOS array. The 0.75/3 um unit (W/L = 1/4) stands upright, its channel along
# y, so that one poly line crosses every unit of the row; drains at the bottom face the
# channel, sources at the top under the VDD plate. One row, left to right:
#   dummy | XMF x4 (its own gate line, VGP) | dummy | the array (27 units) | dummy
# The array: MD (16, D), XB (4, B), XT2 (4, 2), XT1 (2, 1), XT0 (1, 0). The row is
# mirror-symmetric about its centre unit (XT0, the one odd group), so every group's
# centroid is the array's centre and a linear gradient cancels in every ratio the trim sets
# (base and trim units against MD). Each group is spread over the row.
ARRAY = "DBD2DD1DD2DBD0DBD2DD1DD2DBD"
ARRAY_NET = {"D": "VGB", "B": "IBIAS", "2": "t2", "1": "t1", "0": "t0"}
PU_W, PU_L = 0.75, 3.0
PU_LEN = PU_L + 0.68              # active length of a unit along y
PITCH_PU = 1.0                    # 0.25 um of field between units; their poly merges
Y_C = 7.80                        # bottom of the row's active
YMID = Y_C + PU_LEN / 2           # the gate lines
PLATE = (Y_C + PU_LEN - 0.28, 12.15)   # the VDD plate (Metal1) over the sources and the tie
NTAP_Y = (Y_C + PU_LEN + 0.26, 12.10)
GAP_END = 0.77                    # unit to dummy: room for a gate pad and its contact
X_DUMMY_F = 1.00                  # XMF's left dummy
x_xmf = [X_DUMMY_F + PU_W + GAP_END + i * PITCH_PU for i in range(4)]
x_dummy_a = x_xmf[-1] + PU_W + GAP_END          # between XMF and the array (pad on its left)
x_arr = [x_dummy_a + PU_W + GAP_END + i * PITCH_PU for i in range(len(ARRAY))]
x_dummy_b = x_arr[-1] + PU_W + GAP_END
X_ARRAY_C = (x_arr[0] + x_arr[-1] + PU_W) / 2
# each group's centroid against the array's centre (printed: 0 for every group as drawn)
print("centroid offsets (um):", " ".join(
    f"{ARRAY_NET[g]}={round(sum(x for x, d in zip(x_arr, ARRAY) if d == g) / ARRAY.count(g) - X_ARRAY_C + PU_W / 2, 3) + 0.0:+.3f}"
    for g in "DB210"))

pu = pcell("pmos", w=PU_W, l=PU_L, ng=1)
for x in [X_DUMMY_F] + x_xmf + [x_dummy_a] + x_arr + [x_dummy_b]:
    place(pu, x + PU_W, Y_C, 90)      # rotated: active x..x+0.75, y..y+3.68, poly along x


def gate_pad(xc):
    """A contact on a gate line at (xc, YMID), its poly joining the row's."""
    box("GatPoly", xc - 0.15, YMID - 0.15, xc + 0.15, YMID + 0.15)
    square("Cont", xc, YMID, 0.16)


# XMF's gate line (VGP): a pad left of its first unit; the VGP stub lands there
gate_pad(x_xmf[0] - 0.26)
box("GatPoly", x_xmf[0] - 0.26, YMID - 0.15, x_xmf[0], YMID + 0.15)
lift(x_xmf[0] - 0.26, YMID)
stub_points.setdefault("VGP", []).append((x_xmf[0] - 0.26, YMID))
# the array's gate line (VGB): pads at both ends, each down to the VGB track
for xc, x_end in ((x_arr[0] - 0.26, x_arr[0]), (x_arr[-1] + PU_W + 0.26, x_arr[-1] + PU_W)):
    gate_pad(xc)
    box("GatPoly", min(xc, x_end), YMID - 0.15, max(xc, x_end), YMID + 0.15)
    box("Metal1", xc - 0.08, YMID - 0.13, xc + 0.08, YMID + 0.13)
    m1_down(xc, YMID, "VGB")
# drains
for x in x_xmf:
    m1_down(x + PU_W / 2, Y_C + 0.23, "VBN", w=0.21)
for x, dev in zip(x_arr, ARRAY):
    m1_down(x + PU_W / 2, Y_C + 0.23, ARRAY_NET[dev], w=0.21)
# dummies: gate pad on the side away from the array (the middle one's faces XMF), one
# Metal1 plate over gate, drain and source, up to VDD: shorted, so LVS drops them
for xd in (X_DUMMY_F, x_dummy_a, x_dummy_b):
    side = 1 if xd == x_dummy_b else -1
    xo = xd + PU_W + 0.26 if side > 0 else xd - 0.26
    box("GatPoly", min(xo - 0.15, xd), YMID - 0.15, max(xo + 0.15, xd + PU_W), YMID + 0.15)
    square("Cont", xo, YMID, 0.16)
    x1, x2 = (xd, xo + 0.13) if side > 0 else (xo - 0.13, xd + PU_W)
    box("Metal1", x1, Y_C + 0.02, x2, PLATE[0] + 0.1)
X_ROW_END = x_dummy_b + PU_W + 0.39
# one pSD over the row, dummies and gate pads included
box("pSD", X_DUMMY_F - 0.55, Y_C - 0.18, X_ROW_END + 0.16, Y_C + PU_LEN + 0.18)

# ---------------------------------------------------------------------------------------
# The small devices, ONE TABLE. An entry is one device line of the schematic: its row, name,
# kind, w, l, and its nets as drawn, left | gate | right (the order only says which side of
# the PCell each sits on). Devices go left to right in their row, a gap apart (the gap
# column: 0.40 between the devices of a stacked pair, more between groups). Two neighbours
# whose facing diffusions carry the same net share a Metal1 bar; so do neighbours on one
# gate net (their gate pads). A diffusion on a track goes to it by Metal1; in row P one on
# VDD goes up to the plate. A gate on a track goes to it by Metal3 (the switches' TBn); a
# gate on a port is a landing for that port's stub, at the middle of its pair's gate bar.
#   row P: PMOS in band C, right of the array, gates contacted above
#   row N: NMOS below the channel, gates contacted below; each inverter's pair sits under
#          its PMOS pair, so that its TRIMn stub lands on both gate bars
SMALL = [
    # row  name     kind    w     l     gap   left     gate     right
    ("P", "XPU2",  "pmos", 0.50, 0.50, 0.50, "VDD",   "ENI",   "pu1"),
    ("P", "XPU1",  "pmos", 0.50, 0.50, 0.40, "pu1",   "ENI",   "VGB"),
    ("P", "XS0",   "pmos", 0.50, 0.30, 0.60, "t0",    "TB0",   "IBIAS"),
    ("P", "XS1",   "pmos", 0.50, 0.30, 0.40, "IBIAS", "TB1",   "t1"),
    ("P", "XS2",   "pmos", 0.50, 0.30, 0.40, "t2",    "TB2",   "IBIAS"),
    ("P", "XI0PB", "pmos", 0.30, 1.00, 0.60, "VDD",   "TRIM0", "i0p"),
    ("P", "XI0PA", "pmos", 0.30, 1.00, 0.40, "i0p",   "TRIM0", "TB0"),
    ("P", "XI1PB", "pmos", 0.30, 1.00, 0.60, "VDD",   "TRIM1", "i1p"),
    ("P", "XI1PA", "pmos", 0.30, 1.00, 0.40, "i1p",   "TRIM1", "TB1"),
    ("P", "XI2PB", "pmos", 0.30, 1.00, 0.60, "VDD",   "TRIM2", "i2p"),
    ("P", "XI2PA", "pmos", 0.30, 1.00, 0.40, "i2p",   "TRIM2", "TB2"),
    ("N", "XMBN",  "nmos", 1.00, 4.00, None, "VSS",   "VBN",   "VBN"),   # diode: gate to its right
    ("N", "XND1",  "nmos", 0.15, 0.13, 0.40, "VBN",   "ENB",   "nd1"),
    ("N", "XND2",  "nmos", 0.15, 0.13, 0.40, "nd1",   "ENB",   "VSS"),
    ("N", "XI0NA", "nmos", 0.15, 0.13, None, "TB0",   "TRIM0", "i0n"),
    ("N", "XI0NB", "nmos", 0.15, 0.13, 0.40, "i0n",   "TRIM0", "VSS"),
    ("N", "XI1NA", "nmos", 0.15, 0.13, None, "TB1",   "TRIM1", "i1n"),
    ("N", "XI1NB", "nmos", 0.15, 0.13, 0.40, "i1n",   "TRIM1", "VSS"),
    ("N", "XI2NA", "nmos", 0.15, 0.13, None, "TB2",   "TRIM2", "i2n"),
    ("N", "XI2NB", "nmos", 0.15, 0.13, 0.40, "i2n",   "TRIM2", "VSS"),
]
PORT_GATES = ("ENI", "ENB", "TRIM0", "TRIM1", "TRIM2")
Y_ROW = {"P": Y_C, "N": 2.55}
X_ROW_P = X_ROW_END + 0.50        # the first small PMOS
X_ROW_N = 1.50                    # XMBN
# A gap of None in row N: the device is placed so that its pair's gate bar is centred under
# the PMOS pair's of the same gate net (both carry one TRIMn stub).


def device(kind, w, l):
    gcd = 0.11 if w >= 0.3 else 0.14               # the PCell's contact-to-gate space
    return 0.3 + l + 2 * gcd + 0.16, 0.23 + gcd + l / 2    # length, gate centre from x


def draw_row(row):
    y = Y_ROW[row]
    x = X_ROW_P if row == "P" else X_ROW_N
    placed = []
    entries = [d for d in SMALL if d[0] == row]
    for i, (_, name, kind, w, l, gap, left, gate, right) in enumerate(entries):
        length, gxo = device(kind, w, l)
        if placed:
            if gap is None:     # centre this pair's gate bar under the PMOS pair's
                other = [p for p in rows["P"] if p["gate"] == gate]
                mid = (other[0]["gx"] + other[-1]["gx"]) / 2
                _, gxo2 = device(kind, entries[i + 1][3], entries[i + 1][4])
                pair_len = length + entries[i + 1][5]
                x = mid - (gxo + pair_len + gxo2) / 2
                if x < placed[-1]["x"] + placed[-1]["len"] + 0.40:
                    raise LayoutError(f"layout script: {name} overlaps its left neighbour")
            else:
                x = placed[-1]["x"] + placed[-1]["len"] + gap
        place(pcell(kind, w=w, l=l, ng=1), x, y)
        h = max(w, 0.3)                             # under 0.3 um the PCell widens its ends
        gx = x + gxo
        d = dict(name=name, x=x, len=length, h=h, gx=gx, l=l, left=left, gate=gate, right=right)
        placed.append(d)
        # the gate's pad, 0.20 um beyond the active (above in row P, below in row N)
        if row == "P":
            yp = y + h + 0.35
            box("GatPoly", gx - l / 2, y + h, gx + l / 2, y + h + 0.25)
        else:
            yp = y - 0.35
            box("GatPoly", gx - l / 2, y - 0.25, gx + l / 2, y)
        box("GatPoly", gx - max(l, 0.30) / 2, yp - 0.15, gx + max(l, 0.30) / 2, yp + 0.15)
        square("Cont", gx, yp, 0.16)
        square("Metal1", gx, yp, 0.31)
        d["yp"] = yp
    return placed


def wire_row(row, placed):
    y = Y_ROW[row]
    for i, d in enumerate(placed):
        nxt = placed[i + 1] if i + 1 < len(placed) else None
        prv = placed[i - 1] if i else None
        for side, xc, net in (("left", d["x"] + 0.15, d["left"]), ("right", d["x"] + d["len"] - 0.15, d["right"])):
            if d["name"] == "XMBN" and side == "right":
                # the diode: gate pad to drain column under the active (Metal1); the drain
                # goes on to its track through the shared bar and XND1's column
                box("Metal1", d["gx"] - 0.155, d["yp"] - 0.155, xc + 0.08, d["yp"] + 0.155)
                box("Metal1", xc - 0.08, d["yp"] - 0.155, xc + 0.08, y + 0.3)
            if side == "right" and nxt and nxt["left"] == net:
                box("Metal1", xc - 0.08, y + 0.02, nxt["x"] + 0.23, y + 0.28)   # shared bar
                continue   # the neighbour's column takes the net on, if it goes anywhere
            if side == "left" and prv and prv["right"] == net and net not in TRACK_Y:
                continue
            if net == "VDD" and row == "P":
                box("Metal1", xc - 0.08, y + 0.1, xc + 0.08, PLATE[0] + 0.1)
            elif net in TRACK_Y:
                m1_down(xc, y + 0.1, net, w=0.16)
            else:
                raise LayoutError(f"layout script: {d['name']}: net {net} is no track and meets no neighbour")
        if prv and prv["gate"] == d["gate"]:
            if prv["yp"] != d["yp"]:
                raise LayoutError(f"layout script: {d['name']}: a shared gate bar needs equal widths")
            box("Metal1", prv["gx"], d["yp"] - 0.13, d["gx"], d["yp"] + 0.13)
    # gates: a group of neighbours on one gate net is wired once
    for group in gate_groups(placed):
        net = group[0]["gate"]
        xm = (group[0]["gx"] + group[-1]["gx"]) / 2
        yp = group[0]["yp"]
        if group[0]["name"] == "XMBN":
            continue
        if net in PORT_GATES:
            lift(xm, yp)
            stub_points.setdefault(net, []).append((xm, yp))
        elif net in TRACK_Y:
            lift(xm, yp)
            m3_down(xm, yp, net)
        else:
            raise LayoutError(f"layout script: {group[0]['name']}: gate net {net} goes nowhere")


rows = {}
for row in ("P", "N"):
    rows[row] = draw_row(row)
    wire_row(row, rows[row])

# the small PMOS: one pSD over their row, joined to the array's; they share its n-well
pp = rows["P"]
X_P_END = pp[-1]["x"] + pp[-1]["len"]
box("pSD", X_ROW_END + 0.15, Y_C - 0.30, X_P_END + 0.18, Y_C + 0.80)
X_WELL = (0.40, X_P_END + 0.50)
box("NWell", X_WELL[0], Y_C - 0.40, X_WELL[1], NTAP_Y[1] + 0.24)
# the VDD plate over the row's sources, the n-well tie (N+ active, no pSD) under it
box("Metal1", X_DUMMY_F - 0.39, PLATE[0], X_WELL[1] - 0.30, PLATE[1])
ntap(X_WELL[0] + 0.30, NTAP_Y[0], X_WELL[1] - 0.30, NTAP_Y[1])

# ---------------------------------------------------------------------------------------
# VSS: the track at the bottom of the channel runs the block's width and drops onto the
# rail at both ends (outside MB's strip), where row N's sources join it.
for xs_ in (0.475, W_BLOCK - 0.68):
    box("Metal1", xs_ - 0.125, RAIL[0], xs_ + 0.125, TRACK_Y["VSS"])
    m1_down(xs_, TRACK_Y["VSS"], "VSS", w=0.25)

# ---------------------------------------------------------------------------------------
# The port stubs: Metal3, 0.40 um wide (VDD and VSS 0.80), from the top edge down to their
# lowest landing. Where a stub lands on a track it has its own Via2 there; on a gate pad or
# MB's spine the landing was lifted to Metal3 above.
STUB_X = {"VGP": stub_points["VGP"][0][0], "VBN": 3.60, "VSS": 9.40, "VR": X_VR, "VDD": 12.60,
          "IBIAS": 14.00}
for net in PORT_GATES:
    xs_ = sorted({round(p[0], 3) for p in stub_points[net]})
    if len(xs_) != 1:
        raise LayoutError(f"layout script: the {net} stub's landings are not in one line: {xs_}")
    STUB_X[net] = xs_[0]
# landings on tracks
for net, vias in (("VBN", (0.0,)), ("IBIAS", (0.0,)), ("VSS", (-0.21, 0.21))):
    for dx in vias:
        square("Via2", STUB_X[net] + dx, TRACK_Y[net], 0.19)
    track_x[net].append(STUB_X[net])
    stub_points.setdefault(net, []).append((STUB_X[net], TRACK_Y[net]))
# landings on the VDD plate
for yv in (PLATE[0] + 0.30, PLATE[0] + 0.75):
    via12(STUB_X["VDD"], yv)
    via23(STUB_X["VDD"], yv)
    stub_points.setdefault("VDD", []).append((STUB_X["VDD"], yv))
box("Metal2", STUB_X["VDD"] - 0.195, PLATE[0] + 0.105, STUB_X["VDD"] + 0.195, PLATE[0] + 0.945)
PORTS = ["VDD", "VSS", "ENI", "ENB", "VGP", "VR", "TRIM0", "TRIM1", "TRIM2", "VBN", "IBIAS"]
stubs = []
for net in PORTS:
    x = STUB_X[net]
    w = 0.80 if net in ("VDD", "VSS") else 0.40
    y1 = min(p[1] for p in stub_points[net]) - 0.20
    box("Metal3", x - w / 2, y1, x + w / 2, TOP)
    blk.label("Metal3", net, x, TOP - 0.50)
    stubs.append((x - w / 2, x + w / 2, y1, net))
# the interface's rules: stubs at least 1 um long, their centres 1.2 um apart, no other
# Metal3 within 0.6 um (checked over the block's height)
for i, (a1, a2, y1, n1) in enumerate(stubs):
    if TOP - y1 < 1.0:
        raise LayoutError(f"layout script: the {n1} stub is shorter than 1 um")
    for b1, b2, _, n2 in stubs[i + 1:]:
        if abs((a1 + a2) / 2 - (b1 + b2) / 2) < 1.2 or (a1 < b2 + 0.6 and b1 < a2 + 0.6):
            raise LayoutError(f"layout script: the {n1} and {n2} stubs are too close")
    for x1, x2, y1, y2, other in m3_wires:
        if x1 < a2 + 0.6 and a1 < x2 + 0.6:
            raise LayoutError(f"layout script: a {other} Metal3 wire is within 0.6 um of the {n1} stub")

# ---------------------------------------------------------------------------------------
# The channel's tracks, each from its first connection to its last; tracks that share a
# level must leave each other room.
spans = channel.draw()

# The diode line VGB is labelled, so that a bench can guess it (it keeps its name when
# extracted); the ports are labelled on their stubs above.
blk.label("Metal2", "VGB", (spans["VGB"][0] + spans["VGB"][1]) / 2, TRACK_Y["VGB"])

# ---------------------------------------------------------------------------------------
# One flat cell, written; the stubs' x for the top cell.
bb = blk.write(OUT)
if abs(bb.top - TOP) > 1e-6:
    raise LayoutError(f"layout script: something reaches past the top edge ({bb.top:.3f} um)")
print("bbox", f"{bb.left:.3f} {bb.bottom:.3f} {bb.right:.3f} {bb.top:.3f}")
print("stubs", " ".join(f"{net}={STUB_X[net]:.3f}" for net in sorted(STUB_X, key=STUB_X.get)))
