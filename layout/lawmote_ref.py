# lawmote_ref layout: the reference proper (core, start-up, Vref branch) as one flat cell.
#
# Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lawmote_ref.py
# Writes build/gds/lawmote_ref.gds (cell lawmote_ref, ports VDD VSS ENI ENB VGP VR on metal).
#
# The circuit is netlist/lawmote_ref.sp and its children, device for device. Floorplan,
# bottom to top (x to the right, um):
#   band A   y  0..1     substrate-tie rail (VSS) under the whole block
#   band B   y  1..10    the P pair: M1 (12 units, 6 each side) with M2 at the centre, a
#                        dummy at each end; gates on one poly line (VGN) under the row
#   channel  y 10..16    horizontal Metal2 tracks, one per net; every device above or below
#                        reaches its net by a vertical wire (Metal1 from the nearest row,
#                        Metal3 over a row in between)
#   band C   y 16..27    left: the PMOS mirror array (0.75/3 um units of M3, M4, M5, M8 and
#                        the start-up's sense device, common centroid, one n-well) and the
#                        small PMOS of the start-up and power-down; middle: the four stacked
#                        units M6, M7, M9B, M9A with dummies; right: the small NMOS of the
#                        start-up and power-down and the cascode MC1, and above them the
#                        start-up's arming capacitor CS (a PMOS in an n-well of its own on
#                        VSS); a second tie rail along the top
# Metal1 to Metal3 only: nothing above Metal3, so that a chip's supply grid (Metal4 and Metal5
# stripes) and its top metals may cross the block.
# Why this order: the P pair, the widest and the pair whose offset sets VX, lies alone along
# the bottom tie rail; every device that shares VGP, VGN, VGC or VR faces the one channel, so
# that each net is one horizontal track and each connection one vertical wire to it; the
# PMOS array and the stacks sit side by side above it, matched devices next to each other.
# The P pair sets the width (15 units of 8/4 um in a row); the stacks set band C's height.
# The start-up and power-down devices are one table (SMALL) further down: a changed device
# list is an edit there (and in ARRAY for the sense device, CS_W, CS_L, CS_NG for the capacitor).
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lawmote_draw import Block, LayoutError, Tracks, gate_groups  # noqa: E402  (the shared drawing helpers)

OUT = "build/gds/lawmote_ref.gds"

blk = Block("lawmote_ref")
box, square, contacts, via12, via23 = blk.box, blk.square, blk.contacts, blk.via12, blk.via23
pcell, place, ptap = blk.pcell, blk.place, blk.ptap


# ---------------------------------------------------------------------------------------
# The channel: one Metal2 track a net, 0.5 um pitch. Nets reached only from band B sit at
# the bottom (VX, D1), so that a wire coming down from band C never passes a wire coming up
# from band B at the same x. Each track runs from its first to its last connection.
TRACK_NETS = ["VX", "D1", "VGN", "VGC", "VGP", "VR", "S", "SB", "ENB", "ENI", "VSS", "VDD"]
TRACK_Y = {net: 10.0 + 0.5 * k for k, net in enumerate(TRACK_NETS)}
TRACK_W = 0.22
channel = Tracks(blk, TRACK_Y, TRACK_W)
track_x, m1_wires, m3_wires = channel.x, channel.m1, channel.m3
clash, m1_down = channel.clash, channel.m1_down
via2_x = {net: [] for net in TRACK_NETS}


def m3_down(x, y_pad, net):
    """Metal3 from a Via2 pad at (x, y_pad) down over the devices in between to its track."""
    yt = TRACK_Y[net]
    clash(m3_wires, x - 0.195, x + 0.195, yt - 0.195, y_pad + 0.195, net, 0.21)
    box("Metal3", x - 0.11, yt - 0.145, x + 0.11, y_pad)
    near = [x2 for x2 in via2_x[net] if abs(x - x2) < 0.45]
    if near:   # a same-net via this close serves both: bridge to it on Metal3
        box("Metal3", min(x, near[0]) - 0.11, yt - 0.145, max(x, near[0]) + 0.11, yt + 0.145)
    else:
        square("Via2", x, yt, 0.19)
        via2_x[net].append(x)
    track_x[net].append(x)


def up_to_m3(x, y, net):
    """A Metal1 terminal at (x, y) lifted to Metal3 and taken down to its track."""
    via12(x, y)
    via23(x, y)
    m3_down(x, y, net)


# ---------------------------------------------------------------------------------------
# Band A: the substrate-tie rail. P+ active under a Metal1 rail the width of the block;
# the P pair's M2 source and its dummies drop straight onto it.
RAIL_A = (0.15, 0.61)  # Metal1

ptap(0.40, 0.20, 70.90, 0.56)

# ---------------------------------------------------------------------------------------
# Band B: the P pair. One row of 8/4 um units: dummy | M1 x6 | M2 | M1 x6 | dummy, so M2 sits
# at the row's centre and both halves of M1 see the same neighbours. Each half of M1 is one
# 6-finger PCell: its seven diffusion columns alternate VX (sources) and D1 (drains). The
# gates join on one poly line (VGN) under the row; M2's drain column drops onto that line,
# which makes it the diode. Sources and drains rise to the channel above.
Y_PAIR = 1.40                    # bottom of the row's active
PAIR_W, PAIR_L = 8.0, 4.0
PITCH_PAIR = PAIR_L + 0.38       # finger pitch inside a PCell (contact column + 2 x 0.11)
M1_COLUMNS = ["VX", "D1", "VX", "D1", "VX", "D1", "VX"]   # one half of M1, left to right
M1_COLUMNS_RIGHT = ["VX", "D1", "VX", "D1", "VX", "D1", "VX"]   # the other half, the same
GAP_PAIR = 0.5
unit_len = 0.3 + PITCH_PAIR      # one finger
half_len = 0.3 + 6 * PITCH_PAIR  # six fingers
x_dummy_l = 1.0
x_m1l = x_dummy_l + unit_len + GAP_PAIR
x_m2 = x_m1l + half_len + GAP_PAIR
x_m1r = x_m2 + unit_len + GAP_PAIR
x_dummy_r = x_m1r + half_len + GAP_PAIR
y_top_pair = Y_PAIR + PAIR_W
BAR = (Y_PAIR - 0.50, Y_PAIR - 0.16)   # the VGN poly line under the row (gates end 0.18 below active)

unit = pcell("nmos", w=PAIR_W, l=PAIR_L, ng=1)
half = pcell("nmos", w=6 * PAIR_W, l=PAIR_L, ng=6)
for x in (x_dummy_l, x_m2, x_dummy_r):
    place(unit, x, Y_PAIR)
for x in (x_m1l, x_m1r):
    place(half, x, Y_PAIR)

# The two dummies: gate and both diffusions on VSS. The gate runs down to a pad with a row
# of contacts; one Metal1 plate covers the device and reaches the rail.
for x in (x_dummy_l, x_dummy_r):
    box("GatPoly", x + 0.34, BAR[0], x + 0.34 + PAIR_L, Y_PAIR)
    contacts(x + 0.6, BAR[0] + 0.08, x + 0.34 + PAIR_L - 0.26, BAR[1] - 0.08)
    box("Metal1", x, RAIL_A[1] - 0.05, x + unit_len, y_top_pair)

# The VGN line: from M1's first gate to its last, under M2 as well.
box("GatPoly", x_m1l + 0.34, BAR[0], x_m1r + half_len - 0.34, BAR[1])


def column_x(x0, k):
    return x0 + 0.15 + k * PITCH_PAIR


for x0, nets in ((x_m1l, M1_COLUMNS), (x_m1r, M1_COLUMNS_RIGHT)):
    for k, net in enumerate(nets):
        m1_down(column_x(x0, k), y_top_pair, net)

# M2: source (left column) down to the rail across the VGN line; drain (right column)
# down onto the line (a contact on the poly, 0.26 um below the active) and up to VGN.
xs, xd = column_x(x_m2, 0), column_x(x_m2, 1)
box("Metal1", xs - 0.08, RAIL_A[1] - 0.05, xs + 0.08, Y_PAIR + 0.3)
square("Cont", xd, Y_PAIR - 0.34, 0.16)
box("Metal1", xd - 0.08, Y_PAIR - 0.47, xd + 0.08, Y_PAIR + 0.3)
m1_down(xd, y_top_pair, "VGN")

# ---------------------------------------------------------------------------------------
# Band C, left: the PMOS mirror array. The 0.75/3 um unit (W/L = 1/4) stands upright, its
# channel along y, so that one poly line crosses every unit of a row: VGP, contacted at both
# ends of the row. Two rows face each other across the VDD plate and its n-well tie; drains
# face outwards (row 1 down to the channel, row 2 up, then Metal3 down).
# Common centroid: both rows are centred on one vertical axis and each is mirror-symmetric
# about it, so every device's centroid lies on the axis; M3, M4, M5 have four units in each
# row. Row 1 (15 units) holds three of M8's five units, one at its centre; row 2 (16 units,
# half a pitch off) holds M8's other two and the start-up's two sense units at its centre.
# M8's centroid sits 0.1 of the row pitch (0.46 um) below the array's centre, the sense
# unit's half a pitch above it; the sense current needs no match.
#   A = M3 (diode, VGP)  B = M4 (VGN)  C = M5 (VGC)  X = M8 (VR)  S = start-up sense XMS (S)
ARRAY = ["ABCXABC" + "X" + "CBAXCBA",     # row 1, next to the channel
         "CABXCABS" + "SBACXBAC"]         # row 2
ARRAY_NET = {"A": "VGP", "B": "VGN", "C": "VGC", "X": "VR", "S": "S"}
PU_W, PU_L = 0.75, 3.0
PU_LEN = PU_L + 0.68                  # active length of a unit along y
PITCH_PU = 1.0                        # unit pitch along x: 0.25 um of field between units
Y_ROW = [16.0, 20.6]                  # bottom of each row's active
X_AXIS = 10.80                        # the array's axis
DUMMY_OFF = PU_W + 0.77               # a dummy 0.77 um beyond the row's end (room for the gate pad)
x_rows = [[X_AXIS - PU_W / 2 + (i - (len(row) - 1) / 2) * PITCH_PU for i in range(len(row))] for row in ARRAY]
dummies = [(xs[0] - DUMMY_OFF, xs[-1] + DUMMY_OFF) for xs in x_rows]
X_ARRAY_L = min(d[0] for d in dummies) - 0.39      # outer edge of the dummies' Metal1
X_ARRAY_R = max(d[1] for d in dummies) + PU_W + 0.39
VDD_PLATE = (Y_ROW[0] + PU_LEN - 0.28, Y_ROW[1] + 0.28)  # Metal1 over both rows' sources

pu = pcell("pmos", w=PU_W, l=PU_L, ng=1)
for r, y in enumerate(Y_ROW):
    xs = x_rows[r]
    for x in xs + list(dummies[r]):
        place(pu, x + PU_W, y, 90)   # rotated: active x..x+0.75, y..y+3.68, poly along x
    ymid = y + PU_LEN / 2
    # the row's gate line: the units' poly merges; pads with a contact at both ends
    box("GatPoly", xs[0] - 0.41, ymid - 0.15, xs[0], ymid + 0.15)
    box("GatPoly", xs[-1] + PU_W, ymid - 0.15, xs[-1] + PU_W + 0.41, ymid + 0.15)
    for xc in (xs[0] - 0.26, xs[-1] + PU_W + 0.26):
        square("Cont", xc, ymid, 0.16)
        if r == 0:
            box("Metal1", xc - 0.08, ymid - 0.13, xc + 0.08, ymid + 0.13)
            m1_down(xc, ymid, "VGP")
        else:
            up_to_m3(xc, ymid, "VGP")
    # drains
    for x, dev in zip(xs, ARRAY[r]):
        xc = x + PU_W / 2
        if r == 0:
            m1_down(xc, y + 0.23, ARRAY_NET[dev], w=0.21)
        else:
            box("Metal1", xc - 0.155, y + PU_LEN - 0.23, xc + 0.155, y + PU_LEN + 0.32)
            up_to_m3(xc, y + PU_LEN + 0.17, ARRAY_NET[dev])
    # dummies: gate pad on the outer side; one Metal1 plate over gate, drain and source, VDD
    for xd, sign in zip(dummies[r], (-1, 1)):
        xo = xd - 0.26 if sign < 0 else xd + PU_W + 0.26    # contact centre, 0.18 off the active
        if sign < 0:
            box("GatPoly", xo - 0.15, ymid - 0.15, xd, ymid + 0.15)
        else:
            box("GatPoly", xd + PU_W, ymid - 0.15, xo + 0.15, ymid + 0.15)
        square("Cont", xo, ymid, 0.16)
        x1, x2 = (xo - 0.13, xd + PU_W) if sign < 0 else (xd, xo + 0.13)
        if r == 0:
            box("Metal1", x1, y + 0.02, x2, VDD_PLATE[0] + 0.1)
        else:
            box("Metal1", x1, VDD_PLATE[1] - 0.1, x2, y + PU_LEN - 0.02)
    # one pSD over the row, dummies and gate pads included (the units' own leave notches)
    box("pSD", dummies[r][0] - 0.55, y - 0.18, dummies[r][1] + PU_W + 0.55, y + PU_LEN + 0.18)
# the VDD plate with the n-well tie under it, between the rows (N+ active, no pSD)
box("Metal1", X_ARRAY_L, VDD_PLATE[0], X_ARRAY_R, VDD_PLATE[1])
NTAP = (Y_ROW[0] + PU_LEN + 0.26, Y_ROW[1] - 0.26)
box("Activ", X_ARRAY_L + 0.19, NTAP[0], X_ARRAY_R - 0.19, NTAP[1])
contacts(X_ARRAY_L + 0.26, NTAP[0] + 0.07, X_ARRAY_R - 0.26, NTAP[1] - 0.07)
# the plate reaches the channel's VDD track through row 1's dummies
m1_down(dummies[0][0] + 0.2, Y_ROW[0] + 0.1, "VDD", w=0.21)
m1_down(dummies[0][1] + PU_W - 0.2, Y_ROW[0] + 0.1, "VDD", w=0.21)

# ---------------------------------------------------------------------------------------
# Band C, middle: the stacked units. Each unit is 28 gates of 1/0.15 um in series on one
# upright active strip, no contacts between segments (0.18 um of diffusion between gates,
# 0.33 um pitch). M6 and M7 share their gate (VGC): one poly comb crosses both strips, its
# spine on M6's left. M9B and M9A share VR the same way, spine on M9A's right. The ends:
#   M6 top = VGC (to the spine), M6 bottom = M7 bottom = VX (Metal3 down to VX), M7 top = VSS
#   M9A top = VR (to the spine), M9A bottom = M9B bottom = n9,  M9B top = VSS
# A dummy strip outside each pair: 14 gates at twice the pitch, on the real gates' grid,
# with a contact on every diffusion, all on VSS under one Metal1 plate. A P+ tie column on
# the left keeps the n-well's edge away; the tie rail along the top takes both VSS ends.
SEG_W, SEG_L, N_SEG, SEG_PITCH = 1.0, 0.15, 28, 0.33
Y_STACK = 16.0
STACK_LEN = 0.34 + (N_SEG - 1) * SEG_PITCH + SEG_L + 0.34   # 9.74 um
y_stack_top = Y_STACK + STACK_LEN
X_TIE_C = 28.80                 # the P+ tie column between the n-well and the stacks
x_dl = 29.90                    # left dummy's strip
x_m6 = x_dl + 1.86
x_m7 = x_m6 + SEG_W + 0.30
x_m9b = x_m7 + SEG_W + 0.54
x_m9a = x_m9b + SEG_W + 0.30
x_dr = x_m9a + SEG_W + 0.86
RAIL_C = (26.10, 26.46)         # the top tie rail's active (its pSD 0.26 um over the strips)
END_BOT = (Y_STACK + 0.07, Y_STACK + 0.23)                  # end contacts
END_TOP = (y_stack_top - 0.23, y_stack_top - 0.07)


def seg_y(k):
    return Y_STACK + 0.34 + k * SEG_PITCH


def strip(x, end_contacts=True):
    box("Activ", x, Y_STACK, x + SEG_W, y_stack_top)
    if end_contacts:
        for y1, y2 in (END_BOT, END_TOP):
            contacts(x + 0.07, y1, x + SEG_W - 0.07, y2)
            box("Metal1", x, y1 - 0.05, x + SEG_W, y2 + 0.05)


for x in (x_m6, x_m7, x_m9b, x_m9a):
    strip(x)
# the two combs: fingers plus spine; spine contacts at both ends
for x_spine, x_f1, x_f2 in ((x_m6 - 0.50, x_m6 - 0.50, x_m7 + SEG_W + 0.18),
                            (x_m9a + SEG_W + 0.18, x_m9b - 0.18, x_m9a + SEG_W + 0.50)):
    box("GatPoly", x_spine, Y_STACK, x_spine + 0.32, y_stack_top)
    for k in range(N_SEG):
        box("GatPoly", x_f1, seg_y(k), x_f2, seg_y(k) + SEG_L)
    for y1, y2 in (END_BOT, END_TOP):
        square("Cont", x_spine + 0.16, (y1 + y2) / 2, 0.16)
        box("Metal1", x_spine + 0.03, y1 - 0.05, x_spine + 0.29, y2 + 0.05)
# ends
box("Metal1", x_m6 - 0.47, END_TOP[0] - 0.05, x_m6 + SEG_W, END_TOP[1] + 0.05)        # M6 top to VGC spine
box("Metal1", x_m9a, END_TOP[0] - 0.05, x_m9a + SEG_W + 0.47, END_TOP[1] + 0.05)      # M9A top to VR spine
box("Metal1", x_m6, END_BOT[0] - 0.05, x_m7 + SEG_W, END_BOT[1] + 0.05)               # VX: M6 and M7 bottoms
box("Metal1", x_m9b, END_BOT[0] - 0.05, x_m9a + SEG_W, END_BOT[1] + 0.05)             # n9: M9B and M9A bottoms
for x in (x_m7, x_m9b):                                                                # VSS tops up to the rail
    box("Metal1", x, END_TOP[0] - 0.05, x + SEG_W, RAIL_C[1] + 0.05)
x_vx = (x_m6 + SEG_W + x_m7) / 2
square("Via1", x_vx, Y_STACK + 0.15, 0.19)
square("Metal2", x_vx, Y_STACK + 0.15, 0.39)
via23(x_vx, Y_STACK + 0.15)
m3_down(x_vx, Y_STACK + 0.15, "VX")
m1_down(x_m6 - 0.34, END_BOT[1] + 0.05, "VGC")
m1_down(x_m9a + SEG_W + 0.34, END_BOT[1] + 0.05, "VR")
# dummies
for x, sign in ((x_dl, -1), (x_dr, 1)):
    strip(x, end_contacts=False)
    x_spine = x - 0.50 if sign < 0 else x + SEG_W + 0.18
    box("GatPoly", x_spine, Y_STACK, x_spine + 0.32, y_stack_top)
    for j in range(N_SEG // 2):
        fx1, fx2 = (x_spine, x + SEG_W + 0.18) if sign < 0 else (x - 0.18, x_spine + 0.32)
        box("GatPoly", fx1, seg_y(2 * j), fx2, seg_y(2 * j) + SEG_L)
    # a contact row on every diffusion: the ends, and between each pair of gates (where the
    # real stacks' odd gates are); the last gap is the top end's
    contact_rows = [END_BOT] + [(seg_y(2 * j + 1) + 0.075 - 0.08, seg_y(2 * j + 1) + 0.075 + 0.08)
                                for j in range(N_SEG // 2 - 1)] + [END_TOP]
    for y1, y2 in contact_rows:
        contacts(x + 0.07, y1, x + SEG_W - 0.07, y2)
    for y in (END_BOT, END_TOP, contact_rows[len(contact_rows) // 2]):
        square("Cont", x_spine + 0.16, (y[0] + y[1]) / 2, 0.16)
    x1, x2 = (X_TIE_C - 0.05, x + SEG_W) if sign < 0 else (x, x_spine + 0.37)
    box("Metal1", x1, Y_STACK - 0.03, x2, RAIL_C[1] + 0.05)
    m1_down(x + 0.5, Y_STACK, "VSS", w=0.21)
# the tie column left of the stacks (its Metal1 is part of the left dummy's plate)
box("Activ", X_TIE_C, Y_STACK, X_TIE_C + 0.36, RAIL_C[1])
box("pSD", X_TIE_C - 0.1, Y_STACK - 0.1, X_TIE_C + 0.46, RAIL_C[1] + 0.1)
contacts(X_TIE_C + 0.07, Y_STACK + 0.07, X_TIE_C + 0.29, RAIL_C[0] - 0.1)

# ---------------------------------------------------------------------------------------
# Band C, beside the array and the stacks: the start-up and power-down devices, ONE TABLE.
# An entry is one device line of the schematics: its row, name, kind, w, l, m, and its nets
# as drawn, left | gate | right (drain and source are interchangeable; the order only says
# which side of the PCell each sits on; copies of an m > 1 alternate, so that they share a
# diffusion). Devices go left to right in their row, GAP_SMALL apart. Two neighbours whose
# facing diffusions carry the same net share a Metal1 bar; so do neighbours on one gate net.
# A net that is no track (the inner node of a stacked pair) must be joined that way. Every
# other terminal goes to its track: in rows P and N, next to the channel, diffusions by
# Metal1 and gates (contacted on the far side) by Metal3; in row N2 everything by Metal3.
#   row P:  PMOS, in the array's n-well, beside it
#   row N:  NMOS right of the stacks
#   row N2: NMOS above row N (its Metal3 wires come down between row N's)
SMALL = [
    # row  name          kind    w     l     m  left    gate   right
    ("P",  "XCORE.XPD1", "pmos", 0.50, 0.50, 1, "VGP",  "ENI", "pd1"),
    ("P",  "XCORE.XPD2", "pmos", 0.50, 0.50, 1, "pd1",  "ENI", "VDD"),
    ("P",  "XSU.XIPB",   "pmos", 0.50, 1.00, 1, "VDD",  "S",   "ip"),
    ("P",  "XSU.XIPA",   "pmos", 0.50, 1.00, 1, "ip",   "S",   "SB"),
    ("N",  "XCORE.XND1", "nmos", 0.15, 0.13, 1, "VGN",  "ENB", "nd1"),
    ("N",  "XCORE.XND2", "nmos", 0.15, 0.13, 1, "nd1",  "ENB", "VSS"),
    ("N",  "XCORE.XND4", "nmos", 0.15, 0.13, 1, "VSS",  "ENB", "nd2"),
    ("N",  "XCORE.XND3", "nmos", 0.15, 0.13, 1, "nd2",  "ENB", "VGC"),
    ("N",  "XVR.XND2",   "nmos", 0.15, 0.13, 1, "VSS",  "ENB", "vnd1"),
    ("N",  "XVR.XND1",   "nmos", 0.15, 0.13, 1, "vnd1", "ENB", "VR"),
    ("N",  "XSU.XMR",    "nmos", 0.15, 0.13, 1, "S",    "ENB", "VSS"),
    ("N",  "XSU.XINB",   "nmos", 0.15, 0.13, 1, "VSS",  "S",   "in"),
    ("N",  "XSU.XINA",   "nmos", 0.15, 0.13, 1, "in",   "S",   "SB"),
    ("N",  "XCORE.XMC1", "nmos", 2.00, 0.50, 1, "VGP",  "VGC", "D1"),   # M1's cascode (core)
    ("N2", "XSU.XMK",    "nmos", 0.50, 8.00, 1, "VSS",  "VGN", "S"),
    ("N2", "XSU.XMI1",   "nmos", 0.30, 8.00, 1, "VGP",  "SB",  "nk"),
    ("N2", "XSU.XMI4",   "nmos", 0.30, 8.00, 1, "nk",   "SB",  "ni"),
    ("N2", "XSU.XMI2",   "nmos", 0.50, 0.13, 1, "ni",   "ENI", "nj"),
    ("N2", "XSU.XMI3",   "nmos", 0.50, 0.13, 1, "nj",   "ENI", "VSS"),
]
ROWS = {"P": (21.20, 16.0), "N": (40.20, 16.1), "N2": (40.60, 19.4)}   # x of the first device, y of its active
GAP_SMALL = 0.40


def draw_row(row):
    """Place one row's PCells with their gate pads; return what the wiring needs."""
    x, y = ROWS[row]
    placed = []
    for _, name, kind, w, l, m, left, gate, right in (d for d in SMALL if d[0] == row):
        cell = pcell(kind, w=w, l=l, ng=1)
        for copy in range(m):
            place(cell, x, y)
            gcd = 0.11 if w >= 0.3 else 0.14               # the PCell's contact-to-gate space
            length = 0.3 + l + 2 * gcd + 0.16
            top_ = y + max(w, 0.3)                         # under 0.3 um the PCell widens its ends
            gx = x + 0.23 + gcd + l / 2                    # gate centre
            sides = (left, right) if copy % 2 == 0 else (right, left)
            placed.append(dict(name=name, x=x, len=length, top=top_, gx=gx,
                               left=sides[0], gate=gate, right=sides[1]))
            # the gate's pad, 0.27 um beyond the active: poly, contact, Metal1
            box("GatPoly", gx - l / 2, top_, gx + l / 2, top_ + 0.25)
            box("GatPoly", gx - max(l, 0.30) / 2, top_ + 0.20, gx + max(l, 0.30) / 2, top_ + 0.50)
            square("Cont", gx, top_ + 0.35, 0.16)
            square("Metal1", gx, top_ + 0.35, 0.31)
            x += length + GAP_SMALL
    return y, placed


def wire_row(row, y, placed):
    for i, d in enumerate(placed):
        nxt = placed[i + 1] if i + 1 < len(placed) else None
        prv = placed[i - 1] if i else None
        for side, xc, net in (("left", d["x"] + 0.15, d["left"]), ("right", d["x"] + d["len"] - 0.15, d["right"])):
            if side == "right" and nxt and nxt["left"] == net:
                box("Metal1", xc - 0.08, y + 0.02, nxt["x"] + 0.23, y + 0.28)   # shared bar
                continue   # the neighbour's column takes the net to its track, if it has one
            if side == "left" and prv and prv["right"] == net and net not in TRACK_Y:
                continue
            if net not in TRACK_Y:
                raise LayoutError(f"layout script: {d['name']}: net {net} is no track and meets no neighbour")
            if row == "N2":
                box("Metal1", xc - 0.105, y, xc + 0.105, y + 0.3)
                up_to_m3(xc, y + 0.15, net)
            else:
                m1_down(xc, y + 0.1, net, w=0.21)
        if prv and prv["gate"] == d["gate"]:
            if prv["top"] != d["top"]:
                raise LayoutError(f"layout script: {d['name']}: a shared gate bar needs equal widths")
            box("Metal1", prv["gx"], d["top"] + 0.22, d["gx"], d["top"] + 0.48)
    # one Metal3 wire a gate group, taken from the member whose gate lies farthest from the
    # other nets' Metal3 wires drawn so far (rows that lift diffusions go first)
    for group in gate_groups(placed):
        net = group[0]["gate"]
        if net not in TRACK_Y:
            raise LayoutError(f"layout script: {group[0]['name']}: gate net {net} is no track")
        others = [(a1 + a2) / 2 for a1, a2, b1, b2, other in m3_wires if other != net]
        d = max(group, key=lambda d: min([abs(d["gx"] - x) for x in others] or [99.0]))
        up_to_m3(d["gx"], d["top"] + 0.35, net)


rows = {}
for row in ("P", "N2", "N"):
    rows[row] = draw_row(row)
    wire_row(row, *rows[row])

# the small PMOS share the array's n-well; one pSD over their row joins the PCells' own
py, pplaced = rows["P"]
X_P_END = pplaced[-1]["x"] + pplaced[-1]["len"]
box("pSD", pplaced[0]["x"] - 0.18, py - 0.30, X_P_END + 0.18, py + 0.80)
box("NWell", X_ARRAY_L - 0.31, Y_ROW[0] - 0.31, X_P_END + 0.35, Y_ROW[1] + PU_LEN + 0.31)

# ---------------------------------------------------------------------------------------
# The start-up's arming capacitor CS: a PMOS of nine fingers of 4/0.13 um (26-28 fF from S = 0
# to 0.6 V as extracted), its gate on S, its diffusions and its own n-well on VSS
# (netlist/lawmote_startup.sp), so that nothing of CS couples S to VDD. It stands in the
# substrate above row N2, below the top tie rail, in an n-well island with an N+ tie column on
# its left. Its fingers join on a poly bar below the active, whose contact row sits over the
# sink XMK's S column: the Metal3 wire of that column to the S track goes on up to it. The
# diffusions and the well tie go straight up to the rail under one Metal1 plate. All of it on
# Metal1 to Metal3: the block draws nothing above Metal3, and a chip's Metal4, Metal5 and
# top-metal grids pass over it.
CS_W, CS_L, CS_NG = 36.0, 0.13, 9
CS_FW = CS_W / CS_NG                  # one finger's width, the active's height: 4 um
CS_LEN = 0.30 + CS_NG * (CS_L + 0.38) # the active's length along x (contact columns 0.51 um apart)
X_CS, Y_CS = 47.30, 21.35             # the active's lower left corner; the gates span x 47.64..51.85
NW_CS = (Y_CS - 0.81, Y_CS + CS_FW + 0.31)   # the island's n-well, 0.31 um past the bar and the active
xmk = next(d for d in rows["N2"][1] if d["name"] == "XSU.XMK")
x_s_cs = xmk["x"] + xmk["len"] - 0.15       # XMK's S column (its right diffusion), already on Metal3
if xmk["right"] != "S" or not X_CS + 0.64 < x_s_cs < X_CS + CS_LEN - 0.64:
    raise LayoutError("layout script: CS's gate bar does not reach XMK's S wire")
# the well 0.31 um from row N2's N+ active; the PCell's pSD (0.30 um past the active) 0.31 um
# from the rail's (0.10 um past its active)
if NW_CS[0] < max(d["top"] for d in rows["N2"][1]) + 0.31 or Y_CS + CS_FW + 0.30 > RAIL_C[0] - 0.10 - 0.31:
    raise LayoutError("layout script: CS's n-well or pSD too close to row N2 or to the top tie rail")
place(pcell("pmos", w=CS_W, l=CS_L, ng=CS_NG), X_CS, Y_CS)
# the gate bar: the PCell's fingers run 0.18 um past the active; a contact row 0.35 um below it
box("GatPoly", X_CS + 0.34, Y_CS - 0.50, X_CS + CS_LEN - 0.34, Y_CS - 0.18)
contacts(X_CS + 0.41, Y_CS - 0.43, X_CS + CS_LEN - 0.41, Y_CS - 0.27)
box("Metal1", X_CS + 0.34, Y_CS - 0.505, X_CS + CS_LEN - 0.34, Y_CS - 0.195)
up_to_m3(x_s_cs, Y_CS - 0.35, "S")
# the N+ tie column of the well, 0.36 um of field from the PCell's pSD
X_NT = X_CS - 0.90
blk.ntap(X_NT, Y_CS, X_NT + 0.36, Y_CS + CS_FW)
box("NWell", X_NT - 0.31, NW_CS[0], X_CS + CS_LEN + 0.31, NW_CS[1])
# the diffusions (the PCell's Metal1 columns) and the tie up to the rail under one plate: VSS
box("Metal1", X_NT - 0.05, Y_CS + CS_FW - 0.3, X_CS + CS_LEN - 0.07, RAIL_C[1])

# ---------------------------------------------------------------------------------------
# Ties and rails that close the VSS net: the top rail over the NMOS of band C, a tie column
# down the block's right edge, and a Metal1 strap at the left edge down to the channel.
ptap(X_TIE_C, RAIL_C[0], 70.90, RAIL_C[1])
ptap(70.54, 0.56, 70.90, RAIL_C[0])
ptap(0.40, 0.56, 0.70, Y_PAIR + PAIR_W)                                  # beside the P pair's left dummy
box("Metal1", 0.35, RAIL_A[0], 0.60, TRACK_Y["VSS"])
m1_down(0.475, TRACK_Y["VSS"], "VSS", w=0.25)
m1_down(70.72, TRACK_Y["VSS"], "VSS", w=0.26)

# ---------------------------------------------------------------------------------------
# The channel's tracks, each from its first connection to its last.
channel.draw()

# Ports on metal, and the inner nets that a bench of the whole circuit may guess.
# Inner nets carry the schematic's hierarchical names (xcore/vgc becomes xcore_vgc in the
# extracted netlist), so that they keep those names even when the layout does not match.
LABELS = {"VDD": "VDD", "VSS": "VSS", "ENI": "ENI", "ENB": "ENB", "VGP": "VGP", "VR": "VR",
          "VGN": "VGN", "VGC": "xcore/vgc", "VX": "xcore/vx", "S": "xsu/s"}
for net, text in LABELS.items():
    if net == "VSS":
        blk.label("Metal1", text, 35.0, 0.38)
    else:
        xl_ = (min(track_x[net]) + max(track_x[net])) / 2
        blk.label("Metal2", text, xl_, TRACK_Y[net])

# ---------------------------------------------------------------------------------------
# One flat cell, written.
blk.write(OUT)
