# lawmote_buf layout: the output buffer (five-transistor NMOS-input OTA, self-cascoded inputs)
# as one flat cell.
#
# Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lawmote_buf.py
# Writes build/gds/lawmote_buf.gds (cell lawmote_buf, ports VDD VSS ENI ENB VBN VR VFB VREF,
# each a Metal3 stub reaching the cell's bottom edge, where the top cell's channel meets it).
#
# The circuit is netlist/lawmote_buf.sp, device for device. Floorplan, bottom to top (um):
#   y  0..1.2   the port stubs (Metal3) leave the bottom edge
#   band T      substrate-tie rail (VSS); the 15 tail units XMT (1/4 um, upright, one row,
#               one poly line VBN) with a dummy at each end; the power-down pair XMPD1/2
#   band L      the input pair's lower devices: XM1B (2/4 um) left of the axis, XM2B (six
#               2/0.67 um segments on one strip) right of it, tail ends facing each other
#               at the axis, a dummy outside each
#   band U      the upper devices XM1T (left) and XM2T (right), each 32/4 um as two 4-finger
#               halves in two rows, one above the other, over their own lower device, so
#               that the two stacks are mirror images about the axis in the same orientation
#   band P      in one n-well: the PMOS load as single 4/4 um fingers, dummy A B B A dummy
#               (A = M3, the diode; B = M4, the output), common centroid on the axis;
#               XMPU beside it; the n-well tie rail along the top
# Wiring: each net runs along its band on a Metal2 strap; a Metal3 spine per net joins its
# straps up and down the block, and a port's spine runs on to the bottom edge as its stub.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lawmote_draw import Block, LayoutError  # noqa: E402  (the shared drawing helpers)

OUT = "build/gds/lawmote_buf.gds"

blk = Block("lawmote_buf")
box, square, contacts, pcell, place = blk.box, blk.square, blk.contacts, blk.pcell, blk.place
via12, via23 = blk.via12, blk.via23

AXIS = 18.72                     # the input stacks' mirror axis

# ---------------------------------------------------------------------------------------
# Spines: one vertical Metal3 wire a net, x fixed here. A port's spine starts at y = 0 (its
# stub); an inner net's spine spans only its straps. VR sits at the left end, away from ENI
# and ENB at the right end, with VSS and VDD beside it.
SPINE_X = {"VR": 2.00, "VSS": 4.00, "VDD": 5.60, "g": 7.30, "VBN": None, "x1": 11.50,
           "x2": 28.50, "VFB": 31.50, "VREF": 33.00, "ENB": 34.60, "ENI": 36.20}
PORT_W = {"VSS": 0.80, "VDD": 0.80}          # stub (and spine) widths; others 0.40
PORTS = ["VDD", "VSS", "ENI", "ENB", "VBN", "VR", "VFB", "VREF"]
spine_y = {}                                 # net -> [y of each via2 on its straps]


def tap(net, x, y):
    """A Via2 from the net's Metal2 strap at (x, y) onto its spine (x must be the spine's)."""
    if SPINE_X.get(net) is None or abs(SPINE_X[net] - x) > 1e-6:
        raise LayoutError(f"layout script: {net} tapped at x {x:.3f}, not on its spine")
    via23(x, y)
    spine_y.setdefault(net, []).append(y)


def strap(net, x1, x2, y, w=0.39):
    """A Metal2 strap of a net from x1 to x2 at height y."""
    box("Metal2", min(x1, x2) - 0.2, y - w / 2, max(x1, x2) + 0.2, y + w / 2)


def m1_via(x, y):
    """Via1 onto Metal1 at (x, y) with the Metal2 pad (the Metal1 is the caller's)."""
    via12(x, y)


# ---------------------------------------------------------------------------------------
# Band T: the substrate-tie rail, the tail row and the power-down pair.
RAIL_T = (1.20, 1.56)                    # tie active
blk.ptap(0.60, RAIL_T[0], 36.80, RAIL_T[1])
Y_T = 2.20                               # bottom of the tail units' active
TU_W, TU_L = 1.0, 4.0
TU_LEN = TU_L + 0.68
PITCH_T = 1.25                           # 0.25 um between actives: the gate polys merge
N_TAIL = 15
x_t0 = AXIS - ((N_TAIL - 1) * PITCH_T + TU_W) / 2
xs_t = [x_t0 + i * PITCH_T for i in range(N_TAIL)]
DUMMY_OFF = TU_W + 0.77                  # room for the gate pad between row and dummy
dummies_t = (xs_t[0] - DUMMY_OFF, xs_t[-1] + DUMMY_OFF)
tu = pcell("nmos", w=TU_W, l=TU_L, ng=1)
ymid_t = Y_T + 0.34 + TU_L / 2
for x in xs_t + list(dummies_t):
    place(tu, x + TU_W, Y_T, 90)         # upright: active x..x+1, channel along y
    box("Metal1", x + 0.2, RAIL_T[1], x + TU_W - 0.2, Y_T + 0.23)   # source end down to the rail
# the tail bar over the drain ends (not the dummies')
Y_TAILBAR = (Y_T + TU_LEN - 0.26, Y_T + TU_LEN)
box("Metal1", xs_t[0], Y_TAILBAR[0], xs_t[-1] + TU_W, Y_TAILBAR[1])
# the gate line's pad and contact at the row's left end: VBN, by its own spine to the edge
xg = xs_t[0] - 0.26
box("GatPoly", xs_t[0] - 0.41, ymid_t - 0.15, xs_t[0], ymid_t + 0.15)
square("Cont", xg, ymid_t, 0.16)
via12(xg, ymid_t)
SPINE_X["VBN"] = xg
tap("VBN", xg, ymid_t)
# dummies: gate pad on the outer side, one Metal1 plate over gate and both ends, to the rail
for xd, sign in zip(dummies_t, (-1, 1)):
    xo = xd - 0.26 if sign < 0 else xd + TU_W + 0.26
    if sign < 0:
        box("GatPoly", xo - 0.15, ymid_t - 0.15, xd, ymid_t + 0.15)
    else:
        box("GatPoly", xd + TU_W, ymid_t - 0.15, xo + 0.15, ymid_t + 0.15)
    square("Cont", xo, ymid_t, 0.16)
    x1, x2 = (xo - 0.13, xd + TU_W) if sign < 0 else (xd, xo + 0.13)
    box("Metal1", x1, RAIL_T[1], x2, Y_T + TU_LEN - 0.02)

# power-down pair on VREF: XMPD1 (VREF | ENB | pd), XMPD2 (pd | ENB | VSS), 0.15/0.13 um
Y_PD = 2.50
pd = pcell("nmos", w=0.15, l=0.13, ng=1)
PD_LEN = 0.87
x_pd1 = dummies_t[1] + TU_W + 1.00
x_pd2 = x_pd1 + PD_LEN + 0.40
gx = {}
for name, x in (("XMPD1", x_pd1), ("XMPD2", x_pd2)):
    place(pd, x, Y_PD)
    gx[name] = x + 0.23 + 0.14 + 0.13 / 2
    top_ = Y_PD + 0.30
    box("GatPoly", gx[name] - 0.065, top_, gx[name] + 0.065, top_ + 0.25)
    box("GatPoly", gx[name] - 0.15, top_ + 0.20, gx[name] + 0.15, top_ + 0.50)
    square("Cont", gx[name], top_ + 0.35, 0.16)
    square("Metal1", gx[name], top_ + 0.35, 0.31)
box("Metal1", gx["XMPD1"], Y_PD + 0.30 + 0.22, gx["XMPD2"], Y_PD + 0.30 + 0.48)   # ENB gate bar
box("Metal1", x_pd1 + PD_LEN - 0.23, Y_PD + 0.02, x_pd2 + 0.23, Y_PD + 0.28)     # pd: shared bar
box("Metal1", x_pd2 + PD_LEN - 0.23, RAIL_T[1], x_pd2 + PD_LEN - 0.07, Y_PD + 0.28)  # VSS end
# VREF end down to a Metal2 strap at y 2.0, on to the VREF spine
x_vref_pd = x_pd1 + 0.15
box("Metal1", x_vref_pd - 0.08, 1.85, x_vref_pd + 0.08, Y_PD + 0.28)
box("Metal1", x_vref_pd - 0.155, 1.85, x_vref_pd + 0.155, 2.16)
via12(x_vref_pd, 2.0)
strap("VREF", x_vref_pd, SPINE_X["VREF"], 2.0)
tap("VREF", SPINE_X["VREF"], 2.0)
# ENB: from the gate bar's right end by Metal2 to its spine
y_enb = Y_PD + 0.30 + 0.35
via12(gx["XMPD2"], y_enb)
strap("ENB", gx["XMPD2"], SPINE_X["ENB"], y_enb)
tap("ENB", SPINE_X["ENB"], y_enb)
# VSS: the rail to its spine
via12(SPINE_X["VSS"], sum(RAIL_T) / 2)
tap("VSS", SPINE_X["VSS"], sum(RAIL_T) / 2)

# ---------------------------------------------------------------------------------------
# Band L: XM1B left of the axis (x1 | VR | tail), XM2B right of it (tail | VFB x6 | x2), their
# tail ends facing each other across the axis, each tail end straight down to the tail bar.
Y_L = 7.80
IN_W = 2.0
m1b = pcell("nmos", w=IN_W, l=4.0, ng=1)          # 4.68 um long
M1B_LEN = 4.68
SEG_L, SEG_GAP = 0.67, 0.18
M2B_LEN = 0.34 + 6 * SEG_L + 5 * SEG_GAP + 0.34   # 5.60 um
x_m1b = AXIS - 0.45 - M1B_LEN
x_m2b = AXIS + 0.45
place(m1b, x_m1b, Y_L)
# XM2B: one active strip, six gates in series, contacts only at the two ends
box("Activ", x_m2b, Y_L, x_m2b + M2B_LEN, Y_L + IN_W)
seg_x = [x_m2b + 0.34 + k * (SEG_L + SEG_GAP) for k in range(6)]
for xs in seg_x:
    box("GatPoly", xs, Y_L - 0.18, xs + SEG_L, Y_L + IN_W + 0.18)
for xc in (x_m2b + 0.15, x_m2b + M2B_LEN - 0.15):
    contacts(xc - 0.08, Y_L + 0.07, xc + 0.08, Y_L + IN_W - 0.07)
    box("Metal1", xc - 0.08, Y_L, xc + 0.08, Y_L + IN_W)
col = {"x1": x_m1b + 0.15, "tail1": x_m1b + M1B_LEN - 0.15,
       "tail2": x_m2b + 0.15, "x2": x_m2b + M2B_LEN - 0.15}
for key in ("tail1", "tail2"):
    box("Metal1", col[key] - 0.08, Y_TAILBAR[0], col[key] + 0.08, Y_L + IN_W)
# gate pads above the strip: XM1B's (VR) and a bar over XM2B's six gates (VFB)
Y_GPAD = (Y_L + IN_W + 0.18, Y_L + IN_W + 0.76)   # poly pads, 0.58 um tall
ygc = sum(Y_GPAD) / 2
g1 = x_m1b + 0.34 + 2.0
box("GatPoly", g1 - 0.4, Y_GPAD[0] - 0.05, g1 + 0.4, Y_GPAD[1])
square("Cont", g1, ygc, 0.16)
square("Metal1", g1, ygc, 0.31)
via12(g1, ygc)
box("GatPoly", seg_x[0], Y_GPAD[0], seg_x[-1] + SEG_L, Y_GPAD[1])
for xs in (seg_x[1], seg_x[4]):
    square("Cont", xs + SEG_L / 2, ygc, 0.16)
box("Metal1", seg_x[1] + SEG_L / 2 - 0.155, ygc - 0.155, seg_x[4] + SEG_L / 2 + 0.155, ygc + 0.155)
g2 = seg_x[4] + SEG_L / 2
via12(g2, ygc)
strap("VR", SPINE_X["VR"], g1, ygc)
tap("VR", SPINE_X["VR"], ygc)
strap("VFB", g2, SPINE_X["VFB"], ygc)
tap("VFB", SPINE_X["VFB"], ygc)
# drains: x1 and x2 by Metal2 at y 9.3 to their spines
y_x = Y_L + IN_W - 0.5
for net, xc in (("x1", col["x1"]), ("x2", col["x2"])):
    via12(xc, y_x)
    strap(net, xc, SPINE_X[net], y_x)
    tap(net, SPINE_X[net], y_x)
# dummies outside: a 2/0.67 um device each side, gate and ends on one plate, to VSS by Metal2
dm = pcell("nmos", w=IN_W, l=SEG_L, ng=1)      # 1.35 um long
for xd in (x_m1b - 0.45 - 1.35, x_m2b + M2B_LEN + 0.45):
    place(dm, xd, Y_L)
    gxd = xd + 0.34 + SEG_L / 2
    box("GatPoly", gxd - 0.2, Y_L - 0.60, gxd + 0.2, Y_L - 0.18)
    box("GatPoly", xd + 0.34, Y_L - 0.60, xd + 0.34 + SEG_L, Y_L)
    square("Cont", gxd, Y_L - 0.39, 0.16)
    box("Metal1", xd, Y_L - 0.56, xd + 1.35, Y_L + IN_W)
    via12(gxd, Y_L - 0.39)
    box("Metal2", gxd - 0.15, sum(RAIL_T) / 2, gxd + 0.15, Y_L - 0.39)
    via12(gxd, sum(RAIL_T) / 2)

# ---------------------------------------------------------------------------------------
# Band U: XM1T (left) and XM2T (right), each two PCells of 16/4 um in 4 fingers (W 4 um),
# one per row. Columns alternate source (k even) and drain (k odd); each column's Metal1
# runs through both rows, so the two halves are in parallel. The gates of a side join on a
# poly bar between the rows, contacted at each finger's centre.
Y_U = (11.20, 16.20)
FW = 4.0
PITCH_U = 4.0 + 0.38
half = pcell("nmos", w=4 * FW, l=4.0, ng=4)     # 17.82 um long
x_u = {"L": 0.60, "R": 0.60 + 17.82 + 0.60}
bar = (Y_U[0] + FW + 0.18, Y_U[1] - 0.18)
ybar = sum(bar) / 2
NETS_U = {"L": ("x1", "g", "VR"), "R": ("x2", "VREF", "VFB")}   # source, drain, gate
Y_S, Y_D = Y_U[0] + 0.8, Y_U[1] + FW - 0.8       # the source and drain straps
for side, x0 in x_u.items():
    src, drn, gate = NETS_U[side]
    for y in Y_U:
        place(half, x0, y)
    cols = [x0 + 0.15 + k * PITCH_U for k in range(5)]
    for xc in cols:
        box("Metal1", xc - 0.08, Y_U[0], xc + 0.08, Y_U[1] + FW)
    for k, xc in enumerate(cols):
        via12(xc, Y_S if k % 2 == 0 else Y_D)
    box("GatPoly", x0 + 0.34, bar[0], x0 + 17.82 - 0.34, bar[1])
    gcs = [x0 + 0.34 + k * PITCH_U + 2.0 for k in range(4)]
    for xg_ in gcs:
        square("Cont", xg_, ybar, 0.16)
        via12(xg_, ybar)
    # each strap also reaches its net's spine
    strap(gate, min(gcs[0], SPINE_X[gate]), max(gcs[-1], SPINE_X[gate]), ybar)
    strap(src, min(cols[0], SPINE_X[src]), max(cols[-1], SPINE_X[src]), Y_S)
    strap(drn, min(cols[1], SPINE_X[drn]), max(cols[3], SPINE_X[drn]), Y_D)
tap("VR", SPINE_X["VR"], ybar)
tap("VFB", SPINE_X["VFB"], ybar)
tap("x1", SPINE_X["x1"], Y_S)
tap("x2", SPINE_X["x2"], Y_S)
tap("g", SPINE_X["g"], Y_D)
tap("VREF", SPINE_X["VREF"], Y_D)

# a substrate-tie row between band U and the n-well, on the VSS spine
RAIL_U = (Y_U[1] + FW + 0.40, Y_U[1] + FW + 0.76)
blk.ptap(0.60, RAIL_U[0], 36.80, RAIL_U[1])
via12(SPINE_X["VSS"], sum(RAIL_U) / 2)
tap("VSS", SPINE_X["VSS"], sum(RAIL_U) / 2)

# ---------------------------------------------------------------------------------------
# Band P: the PMOS load, single 4/4 um fingers D A B B A D (A = M3, B = M4), common centroid
# on the axis, in one n-well with XMPU at its right end and the n-well tie rail on top.
# Each finger: left and right diffusion nets as drawn; the real fingers' gates (g) join on a
# poly bar below the row, contacted at each finger's centre.
Y_P = RAIL_U[1] + 1.35
PW, PL = 4.0, 4.0
P_LEN = PL + 0.68
GAP_P = 0.60
ROW_P = [("D", "VDD", "VDD"), ("A", "VDD", "g"), ("B", "VDD", "VREF"),
         ("B", "VREF", "VDD"), ("A", "g", "VDD"), ("D", "VDD", "VDD")]
x_p0 = AXIS - (6 * P_LEN + 5 * GAP_P) / 2
pf = pcell("pmos", w=PW, l=PL, ng=1)
Y_PBAR = (Y_P - 0.70, Y_P - 0.18)
ypb = sum(Y_PBAR) / 2
NTAP = (Y_P + PW + 0.60, Y_P + PW + 0.96)
xs_p = []
for i, (dev, left, right) in enumerate(ROW_P):
    x = x_p0 + i * (P_LEN + GAP_P)
    xs_p.append(x)
    place(pf, x, Y_P)
    gcx = x + 0.34 + PL / 2
    if dev == "D":
        # dummy: gate pad below, one Metal1 plate over gate and both diffusions, up to the rail
        box("GatPoly", gcx - 0.4, Y_PBAR[0], gcx + 0.4, Y_P - 0.18)
        square("Cont", gcx, ypb, 0.16)
        box("Metal1", x, Y_PBAR[0] - 0.03, x + P_LEN, NTAP[0])
        continue
    square("Cont", gcx, ypb, 0.16)
    square("Metal1", gcx, ypb, 0.31)
    via12(gcx, ypb)
    for net, xc in ((left, x + 0.15), (right, x + P_LEN - 0.15)):
        if net == "VDD":
            box("Metal1", xc - 0.08, Y_P, xc + 0.08, NTAP[0])
        elif net == "g":
            box("Metal1", xc - 0.08, ypb - 0.155, xc + 0.08, Y_P + PW)
            box("Metal1", xc - 0.155, ypb - 0.155, xc + 0.155, ypb + 0.155)
            via12(xc, ypb)
        else:   # VREF
            via12(xc, Y_P + PW - 0.4)
box("GatPoly", xs_p[1] + 0.34, Y_PBAR[0], xs_p[4] + 0.34 + PL, Y_PBAR[1])
# one pSD over the row (the PCells' own leave gaps under the 0.31 um rule)
# XMPU (g | ENI | VDD), 0.5/0.5 um, right of the row; gate pad above its active
x_pu = xs_p[-1] + P_LEN + GAP_P
pu = pcell("pmos", w=0.5, l=0.5, ng=1)
PU_LEN = 0.3 + 0.5 + 2 * 0.11 + 0.16
place(pu, x_pu, Y_P)
gpu = x_pu + 0.23 + 0.11 + 0.25
box("GatPoly", gpu - 0.25, Y_P + 0.5, gpu + 0.25, Y_P + 1.0)
square("Cont", gpu, Y_P + 0.82, 0.16)
square("Metal1", gpu, Y_P + 0.82, 0.31)
via12(gpu, Y_P + 0.82)
strap("ENI", gpu, SPINE_X["ENI"], Y_P + 0.82)
tap("ENI", SPINE_X["ENI"], Y_P + 0.82)
xpg = x_pu + 0.15                                    # its drain: down to the g strap
box("Metal1", xpg - 0.08, ypb - 0.155, xpg + 0.08, Y_P + 0.5)
box("Metal1", xpg - 0.155, ypb - 0.155, xpg + 0.155, ypb + 0.155)
via12(xpg, ypb)
xps = x_pu + PU_LEN - 0.15                           # its source: up to the rail
box("Metal1", xps - 0.08, Y_P, xps + 0.08, NTAP[0])
strap("g", SPINE_X["g"], xpg, ypb)
tap("g", SPINE_X["g"], ypb)
vref_cols = [xs_p[2] + P_LEN - 0.15, xs_p[3] + 0.15]
strap("VREF", vref_cols[0], SPINE_X["VREF"], Y_P + PW - 0.4)
tap("VREF", SPINE_X["VREF"], Y_P + PW - 0.4)
box("pSD", x_p0 - 0.18, Y_P - 0.30, x_pu + PU_LEN + 0.18, Y_P + PW + 0.30)
# the n-well tie rail, the well, and the VDD spine onto the rail
x_well = (x_p0 - 0.31, x_pu + PU_LEN + 0.31)
blk.ntap(x_p0, NTAP[0], x_pu + PU_LEN, NTAP[1])
box("NWell", x_well[0], Y_P - 0.31, x_well[1], NTAP[1] + 0.31)
box("Metal1", x_p0, NTAP[0] - 0.05, x_pu + PU_LEN, NTAP[1] + 0.05)
via12(SPINE_X["VDD"], sum(NTAP) / 2)
tap("VDD", SPINE_X["VDD"], sum(NTAP) / 2)

# ---------------------------------------------------------------------------------------
# The spines: a port's from the bottom edge (its stub) to its highest tap; an inner net's
# between its lowest and highest tap. Each port's name is on its stub.
for net, ys in spine_y.items():
    w = PORT_W.get(net, 0.40)
    x = SPINE_X[net]
    y0 = 0.0 if net in PORTS else min(ys) - 0.195
    box("Metal3", x - w / 2, y0, x + w / 2, max(ys) + 0.195)
    if net in PORTS:
        blk.label("Metal3", net, x, 0.5)
missing = [p for p in PORTS if p not in spine_y]
if missing:
    raise LayoutError(f"layout script: ports with no spine: {missing}")

blk.write(OUT)
