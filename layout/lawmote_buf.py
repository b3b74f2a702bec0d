# lawmote_buf layout: the output buffer (five-transistor NMOS-input OTA, self-cascoded inputs,
# VREF trim) as one flat cell.
#
# Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lawmote_buf.py
# Writes build/gds/lawmote_buf.gds (cell lawmote_buf, ports VDD VSS ENI ENB VBN VR VFB VREF
# VTRIM0..VTRIM4, each a Metal3 stub reaching the cell's bottom edge, where the top cell's
# channel meets it).
#
# The circuit is netlist/lawmote_buf.sp with its trim stacks netlist/lawmote_vtrim_stacks.sp,
# device for device; the stacks' segment lengths come from the table in lawmote/vtrim.py,
# which also wrote that netlist. Floorplan, bottom to top (um):
#   band G  y  0..11   the trim selection. At the bottom the substrate tie (VSS), the five
#                      inverters TBn = not VTRIMn (each a stacked NMOS pair under a stacked
#                      PMOS pair, as in lawmote_en) and the n-well tie (VDD). Above them one
#                      row of the five selection levels, each a chain of NMOS on one strip of
#                      diffusion (see "the selection row" below), each over its inverter:
#                      L2 (VR root), L0 (the fine stacks' gates), L1, L3 (the coarse stacks'
#                      gates), L4 (VFB root). Above the row, Metal2 tracks join the levels;
#                      the lowest track joins the hold-downs' far ends, which a Metal3
#                      spine (x 21.5) takes up to the tail strap: unselected nodes are held
#                      at the tail, so that every off pass device has VGS = -V(tail)
#   band T  y 11..17   substrate-tie rail (VSS); the 15 tail units XMT (1/4 um, upright, one
#                      row, one poly line VBN) with a dummy at each end; the power-down pair
#                      XMPD1/2
#   band S  y 17..32   the input stacks, in rows of strips along x (channel along x, current
#                      from drain at the left to source at the right in every stack):
#                      fine stacks k = 0..3 (column A) and k = 4..7 (column B) side by side,
#                      the coarse stacks c = 0..3 (column C) on the right; row r holds k = r,
#                      k = 4 + r and c = r. Each stack's gates are the fingers of one poly
#                      comb, its spine above the strip, reached from the selection row below
#                      by one straight Metal3 wire
#   band U  y 32..42   the upper devices XM1T (left) and XM2T (right), each 32/4 um as two
#                      4-finger halves in two rows, one above the other
#   band P  y 42..49   in one n-well: the PMOS load as single 4/4 um fingers, dummy A B B A
#                      dummy (A = M3, the diode; B = M4, the output), common centroid on the
#                      axis; XMPU beside it; the n-well tie rail along the top
# Wiring: each net runs along its band on a Metal2 strap; a Metal3 spine per net joins its
# straps up and down the block, and a port's spine runs on to the bottom edge as its stub.
# VR's spine is the block's leftmost: beside a trim line only at the bottom, where it lands on
# its tree's root (L2) next to VTRIM2's stub; VFB's lies at the right end. Each VTRIMn stub
# ends at its level's gate line, under the selection row, and no trim line goes higher.
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))       # the project's root, for lawmote/vtrim.py
from lawmote_draw import Block, LayoutError, Tracks  # noqa: E402  (the shared drawing helpers)
from lawmote import vtrim  # noqa: E402  (the trim stacks' table, shared with the netlist)

OUT = "build/gds/lawmote_buf.gds"

blk = Block("lawmote_buf")
box, square, contacts, pcell, place = blk.box, blk.square, blk.contacts, blk.pcell, blk.place
via12, via23 = blk.via12, blk.via23

AXIS = 18.72                     # the upper devices' and the load's mirror axis
X_RAIL = (0.60, 36.80)           # the tie rails' active

# ---------------------------------------------------------------------------------------
# Spines: one vertical Metal3 wire a net, x fixed here. A port's spine starts at y = 0 (its
# stub); an inner net's spine spans only its straps. Stubs are 0.40 um wide (VDD and VSS
# 0.80 up to their first landing, then 0.40), their centres at least (w1 + w2)/2 + 0.6 apart.
# VR and VTRIM2 land on the L2 chain and its inverter, VFB and VTRIM4 on L4 and its
# inverter, each VTRIMn on its inverter and its level's gate line (x set by the rows below).
SPINE_X = {"VR": None, "VTRIM2": None, "VSS": 5.15, "VDD": 6.95, "g": 7.90, "VTRIM0": None,
           "tail": 21.50,
           "VBN": 11.50, "x1": 11.50, "VTRIM1": None, "VTRIM3": None, "x2": 28.50, "VREF": 31.40,
           "VTRIM4": None, "VFB": None, "ENB": 35.10, "ENI": 36.30}
PORT_W = {"VSS": 0.80, "VDD": 0.80}          # stub widths at the bottom edge; others 0.40
PORTS = ["VDD", "VSS", "ENI", "ENB", "VBN", "VR", "VFB", "VREF",
         "VTRIM0", "VTRIM1", "VTRIM2", "VTRIM3", "VTRIM4"]
spine_y = {}                                 # net -> [y of each via2 on its straps]
m3_wires = []                                # (x1, x2, y1, y2, net) of the gates' Metal3 wires


def tap(net, x, y):
    """A Via2 from the net's Metal2 strap or pad at (x, y) onto its spine (x must be the spine's)."""
    if SPINE_X.get(net) is None or abs(SPINE_X[net] - x) > 1e-6:
        raise LayoutError(f"layout script: {net} tapped at x {x:.3f}, not on its spine")
    via23(x, y)
    spine_y.setdefault(net, []).append(y)


def strap(net, x1, x2, y, w=0.39):
    """A Metal2 strap of a net from x1 to x2 at height y."""
    box("Metal2", min(x1, x2) - 0.2, y - w / 2, max(x1, x2) + 0.2, y + w / 2)


def lift(x, y):
    """A Metal1 terminal at (x, y) lifted to Metal3 (Via1, Metal2 pad, Via2)."""
    via12(x, y)
    via23(x, y)


# ---------------------------------------------------------------------------------------
# Band G, bottom: the substrate tie, the five inverters TBn = not VTRIMn and the n-well tie.
# Each inverter is lawmote_en's: two one-finger PMOS 0.3/1 um abutted (VDD | i<n>p | TBn) over
# two NMOS 0.15/0.13 um abutted (VSS | i<n>n | TBn); a poly bar over the NMOS gates and one
# under the PMOS gates, joined by a strap; the input (VTRIMn) contacted on the PMOS bar, where
# its stub lands; the output one Metal1 column from the NMOS drain to the PMOS drain, taken up
# by Metal2 to its level's TB line.
RAIL_N = (0.30, 0.66)                    # ptap active (VSS)
Y_N, N_TOP = 1.40, 1.70                  # NMOS active (the PCell widens its ends to 0.3 um)
NBAR = (N_TOP + 0.10, N_TOP + 0.40)      # poly bar over the NMOS gates
Y_P, P_TOP = 3.20, 3.50                  # PMOS active
PBAR = (Y_P - 0.56, Y_P - 0.26)          # poly bar under the PMOS gates
RAIL_P = (4.12, 4.48)                    # ntap active (VDD)
Y_INV_OUT = (N_TOP + Y_P) / 2            # where each output leaves on Metal2
INV_W = 0.30 + 2 * 1.38                  # the PMOS pair's length (the inverter's width)
X_INV_IN = 0.34 + 0.15                   # the input contact from the inverter's left end
X_INV_OUT = 0.15 + 2 * 1.38              # the output column
inv_n = pcell("nmos", w=0.15, l=0.13, ng=1)
inv_p = pcell("pmos", w=0.30, l=1.00, ng=1)


def inverter(x_in):
    """One inverter whose input contact lies at x_in (its stub's x); returns the output's x
    and the input contact's y."""
    x0 = x_in - X_INV_IN

    def X(x):
        return x0 + x

    def bx(layer, x1, y1, x2, y2):
        box(layer, X(x1), y1, X(x2), y2)

    xn = X_INV_OUT - 0.15 - 2 * 0.57          # the NMOS pair's left end, its output under the PMOS's
    for k in range(2):
        place(inv_n, X(xn + k * 0.57), Y_N)
        place(inv_p, X(k * 1.38), Y_P)
    for xc, y1, y2 in ((0.15, Y_P + 0.02, RAIL_P[0]),              # VDD up to the tie
                       (1.53, Y_P - 0.34, P_TOP - 0.02),           # the PMOS inner node
                       (xn + 0.15, RAIL_N[1], N_TOP - 0.02),       # VSS down to the tie
                       (xn + 0.72, Y_N - 0.34, N_TOP - 0.02),      # the NMOS inner node
                       (X_INV_OUT, Y_N + 0.02, P_TOP - 0.02)):     # the output
        bx("Metal1", xc - 0.08, y1, xc + 0.08, y2)
    gn = [xn + 0.37 + k * 0.57 for k in range(2)]
    gp = [0.34 + k * 1.38 for k in range(2)]
    bx("GatPoly", gn[0], NBAR[0], gn[1] + 0.13, NBAR[1])
    for g in gn:
        bx("GatPoly", g, N_TOP, g + 0.13, NBAR[0] + 0.01)
    bx("GatPoly", gp[0], PBAR[0], gp[1] + 1.00, PBAR[1])
    for g in gp:
        bx("GatPoly", g, PBAR[1] - 0.01, g + 1.00, Y_P - 0.17)
    bx("GatPoly", gn[0], NBAR[0], gn[0] + 0.30, PBAR[1])           # the strap
    yg = sum(PBAR) / 2
    square("Cont", x_in, yg, 0.16)
    lift(x_in, yg)
    xo = X(X_INV_OUT)
    via12(xo, Y_INV_OUT)
    return xo, yg


blk.ptap(X_RAIL[0], RAIL_N[0], X_RAIL[1], RAIL_N[1])
blk.ntap(1.00, RAIL_P[0], 36.40, RAIL_P[1])
box("NWell", 0.69, Y_P - 0.31, 36.71, RAIL_P[1] + 0.31)

# ---------------------------------------------------------------------------------------
# Band G, the selection row. Each tree level is a run of quads on one strip of diffusion:
# a quad is XH(2j) XP(2j) XP(2j+1) XH(2j+1) in series, hold-downs 0.15/0.13 um at the ends and
# pass devices 0.5/0.5 um inside, its diffusions tail | out(2j) | in(j) | out(2j+1) | tail, its
# gates VTRIMn TBn VTRIMn TBn (the netlist's lines, as drawn). Neighbouring PCells abut, so
# each inner node is one shared diffusion (the hold-downs sit 0.1 um up, so that their
# contacts line up with the pass devices'); quads abut on their tail ends. The VTRIMn gates
# reach down to a poly line under the strip (the V line), the TBn gates up to one over it (the
# T line), which comes down past the strip's right end to a second line under the V line (the
# T line's lower leg): both gate nets are contacted below the strip, where the inverter's
# stub (V) and output (T) arrive, and every diffusion leaves upwards on Metal1 over the T line.
Y_C = 6.00                                   # the pass devices' active (the row's reference)
V_LINE = (Y_C - 0.66, Y_C - 0.36)
T_LINE = (Y_C + 0.86, Y_C + 1.16)
T_LOW = (Y_C - 1.14, Y_C - 0.84)
H_PITCH, P_PITCH = 0.57, 0.88                # abutted PCells: one diffusion shared
hold = pcell("nmos", w=0.15, l=0.13, ng=1)   # 0.87 um long, ends 0.3 um tall
pas = pcell("nmos", w=0.50, l=0.50, ng=1)    # 1.18 um long

# name, x of the first device, quads (out0, in, out1), V net, T net, the inverter's input x
# (its VTRIMn stub), and the quad before which the strip is broken by 0.45 um of field (L0's
# halves then lie under stack columns A and B), if any. Every input and output is the
# netlist's: L2 VR -> fb0/fb1, L1 fb -> fa, L0 fa -> gf, L4 VFB -> cb, L3 cb -> gc.
LEVELS = [
    ("L2", 1.00, [("fb0", "VR", "fb1")], "VTRIM2", "TB2", 3.85, None),
    ("L0", 5.15, [("gf0", "fa0", "gf1"), ("gf2", "fa1", "gf3"), ("gf4", "fa2", "gf5"),
                  ("gf6", "fa3", "gf7")], "VTRIM0", "TB0", 8.30, 2),
    ("L1", 18.50, [("fa0", "fb0", "fa1"), ("fa2", "fb1", "fa3")], "VTRIM1", "TB1", 19.99, None),
    ("L3", 25.30, [("gc0", "cb0", "gc1"), ("gc2", "cb1", "gc3")], "VTRIM3", "TB3", 26.99, None),
    ("L4", 32.30, [("cb0", "VFB", "cb1")], "VTRIM4", "TB4", 32.55, None),
]
SPLIT_GAP = 0.45


def chain(x0, quads, split):
    """Place one level's PCells and take each gate to its line's height; returns the
    diffusions [(x, net)], the V and T gates [(x1, x2)] and the strip's right end."""
    diff, vg, tg = [], [], []
    x = x0
    for q, (o0, i, o1) in enumerate(quads):
        if q:
            x = h1 + (H_PITCH if q != split else 0.87 + SPLIT_GAP)
        h0, p0 = x, x + H_PITCH
        p1 = p0 + P_PITCH
        h1 = p1 + P_PITCH
        place(hold, h0, Y_C + 0.10)
        place(pas, p0, Y_C)
        place(pas, p1, Y_C)
        place(hold, h1, Y_C + 0.10)
        if q == 0 or q == split:
            diff.append((h0 + 0.15, "tail"))
        diff += [(p0 + 0.15, o0), (p1 + 0.15, i), (h1 + 0.15, o1), (h1 + 0.72, "tail")]
        # V gates (XH(2j), XP(2j+1)) down to the V line, T gates (XP(2j), XH(2j+1)) up
        box("GatPoly", h0 + 0.37, V_LINE[0], h0 + 0.50, Y_C + 0.005)
        box("GatPoly", p1 + 0.34, V_LINE[0], p1 + 0.84, Y_C - 0.17)
        box("GatPoly", p0 + 0.34, Y_C + 0.67, p0 + 0.84, T_LINE[1])
        box("GatPoly", h1 + 0.37, Y_C + 0.495, h1 + 0.50, T_LINE[1])
        vg += [(h0 + 0.37, h0 + 0.50), (p1 + 0.34, p1 + 0.84)]
        tg += [(p0 + 0.34, p0 + 0.84), (h1 + 0.37, h1 + 0.50)]
    return diff, vg, tg, h1 + 0.87


TRACK_Y = {"tail": 6.95, "fa3": 7.55, "cb0": 7.55, "fa2": 8.05, "cb1": 8.05, "fa1": 8.55, "fa0": 9.05,
           "fb1": 9.55, "fb0": 10.05}
Y_VIA = 10.60                    # where the stacks' gate nets go up from Metal1 to Metal3
channel = Tracks(blk, TRACK_Y, 0.22)
RAIL_T = (11.10, 11.46)          # band T's tie rail: the rows' VSS columns end on it
gate_x = {}                      # stack gate net -> x of its wire
t_lows = {}                      # level -> x span of its T line's lower leg
for name, x0, quads, vnet, tnet, x_in, split in LEVELS:
    diff, vg, tg, x_end = chain(x0, quads, split)
    xo, yg = inverter(x_in)
    # the V line, reaching the stub's x; the T line, its leg past the right end, its lower
    # leg reaching the inverter's output
    box("GatPoly", min(vg[0][0], x_in - 0.15), V_LINE[0], max(vg[-1][1], x_in + 0.15), V_LINE[1])
    if max(vg[-1][1], x_in + 0.15) > x_end + 0.07 - 0.18:
        raise LayoutError(f"layout script: {name}: the V line reaches the T line's leg")
    leg = (x_end + 0.07, x_end + 0.37)
    box("GatPoly", tg[0][0], T_LINE[0], leg[1], T_LINE[1])
    box("GatPoly", leg[0], T_LOW[0], leg[1], T_LINE[1])
    t_low = (min(xo - 0.15, leg[0]), max(xo + 0.15, leg[1]))
    for other, (o1, o2) in t_lows.items():
        if t_low[0] < o2 + 0.18 and o1 < t_low[1] + 0.18:
            raise LayoutError(f"layout script: the T lines of {name} and {other} meet under the row")
    t_lows[name] = t_low
    box("GatPoly", t_low[0], T_LOW[0], t_low[1], T_LOW[1])
    yv, yt = sum(V_LINE) / 2, sum(T_LOW) / 2
    square("Cont", x_in, yv, 0.16)
    lift(x_in, yv)                                   # the VTRIMn stub lands here
    square("Cont", xo, yt, 0.16)
    via12(xo, yt)
    box("Metal2", xo - 0.15, Y_INV_OUT, xo + 0.15, yt)   # TBn: the inverter's output up to it
    SPINE_X[vnet] = x_in
    spine_y.setdefault(vnet, []).extend([yg, yv])
    # the diffusions: the hold-downs' tail ends, the inputs and outputs to their tracks, the
    # stacks' gate nets up to Y_VIA, the roots VR and VFB onto their spines
    for x, net in diff:
        if net in TRACK_Y:
            channel.m1_down(x, Y_C + 0.3, net)
        elif net in ("VR", "VFB"):
            lift(x, Y_C + 0.25)
            SPINE_X[net] = x
            spine_y.setdefault(net, []).append(Y_C + 0.25)
        elif net.startswith(("gf", "gc")):
            channel.clash(channel.m1, x - 0.155, x + 0.155, Y_C + 0.3, Y_VIA + 0.155, net, 0.18)
            box("Metal1", x - 0.08, Y_C + 0.3, x + 0.08, Y_VIA)
            lift(x, Y_VIA)
            gate_x[net] = x
        else:
            raise LayoutError(f"layout script: {name}: diffusion net {net} goes nowhere")
channel.draw()

# ---------------------------------------------------------------------------------------
# Band T: the substrate-tie rail, the tail row and the power-down pair.
blk.ptap(X_RAIL[0], RAIL_T[0], X_RAIL[1], RAIL_T[1])
Y_T = RAIL_T[0] + 1.00                   # bottom of the tail units' active
TU_W, TU_L = 1.0, 4.0
TU_LEN = TU_L + 0.68
PITCH_T = 1.25                           # 0.25 um between actives: the gate polys merge
N_TAIL = 15
x_t0 = SPINE_X["VBN"] + 0.26             # the row's gate contact sits on the VBN spine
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
Y_PD = RAIL_T[0] + 1.30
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
# VREF end down to a Metal2 strap 0.8 um over the rail, on to the VREF spine
x_vref_pd = x_pd1 + 0.15
y_vref_pd = RAIL_T[0] + 0.80
box("Metal1", x_vref_pd - 0.08, y_vref_pd - 0.15, x_vref_pd + 0.08, Y_PD + 0.28)
box("Metal1", x_vref_pd - 0.155, y_vref_pd - 0.15, x_vref_pd + 0.155, y_vref_pd + 0.16)
via12(x_vref_pd, y_vref_pd)
strap("VREF", x_vref_pd, SPINE_X["VREF"], y_vref_pd)
tap("VREF", SPINE_X["VREF"], y_vref_pd)
# ENB: from the gate bar's right end by Metal2 to its spine
y_enb = Y_PD + 0.30 + 0.35
via12(gx["XMPD2"], y_enb)
strap("ENB", gx["XMPD2"], SPINE_X["ENB"], y_enb)
tap("ENB", SPINE_X["ENB"], y_enb)
# VSS: both tie rails of band G and band T to its spine
for y in (sum(RAIL_N) / 2, sum(RAIL_T) / 2):
    via12(SPINE_X["VSS"], y)
    tap("VSS", SPINE_X["VSS"], y)
via12(SPINE_X["VDD"], sum(RAIL_P) / 2)
tap("VDD", SPINE_X["VDD"], sum(RAIL_P) / 2)

# ---------------------------------------------------------------------------------------
# Band S: the input stacks. Each is one strip of active 2.70 um wide along x, its segments'
# gates fingers of one poly comb whose spine runs 0.18 um above the strip; segments 0.18 um
# apart (diffusion, no contact), drain to source left to right in the netlist's order; a
# contact column at each end. Column A is right-aligned (its sources, tail, line up with
# column B's drains, x1, across a 0.6 um gap); B and C are left-aligned. Ragged ends reach
# their column's bar by a Metal1 tab. Each gate spine is contacted where its wire arrives.
W_S = vtrim.W_UM
GAP_SEG = 0.18
ROW_PITCH = W_S + 0.18 + 0.32 + 0.18 + 0.18       # 3.56: strip, spine, poly space, finger end
Y_S0 = 17.60
XA_R, XB_L, XC_L = 11.10, 11.70, 23.00
TAB = (1.00, 1.70)          # a tab's height within its strip (the whole strip when it is short)


def strip_len(stack):
    return round(0.34 + sum(vtrim.widths(stack)) + GAP_SEG * (len(vtrim.widths(stack)) - 1) + 0.34, 3)


def draw_stack(x0, y0, stack, gate_net):
    """One stack at (x0, y0) (strip's lower left); returns its right end."""
    segs = vtrim.widths(stack)
    length = strip_len(stack)
    box("Activ", x0, y0, x0 + length, y0 + W_S)
    fx = x0 + 0.34
    for seg in segs:
        box("GatPoly", fx, y0 - 0.18, fx + seg, y0 + W_S + 0.20)
        fx = round(fx + seg + GAP_SEG, 3)
    box("GatPoly", x0 + 0.34, y0 + W_S + 0.18, x0 + length - 0.34, y0 + W_S + 0.50)
    for xc in (x0 + 0.15, x0 + length - 0.15):
        contacts(xc - 0.08, y0 + 0.07, xc + 0.08, y0 + W_S - 0.07)
        box("Metal1", xc - 0.08, y0, xc + 0.08, y0 + W_S)
    # the gate: its wire from the selection row lands on the spine
    xg_ = gate_x[gate_net]
    if not x0 + 0.565 <= xg_ <= x0 + length - 0.565:
        raise LayoutError(f"layout script: the {gate_net} wire at x {xg_:.3f} misses its stack's spine")
    yl = y0 + W_S + 0.34
    square("Cont", xg_, yl, 0.16)
    lift(xg_, yl)
    m3_wires.append((xg_ - 0.195, xg_ + 0.195, Y_VIA - 0.195, yl + 0.195, gate_net))
    return x0 + length


ends = {"A": [], "B": [], "C": []}                 # (x of the drain end, x of the source end, y)
for r in range(4):
    y0 = Y_S0 + r * ROW_PITCH
    ka, kb = r, 4 + r
    la, lb, lc = strip_len(vtrim.FINE[ka]), strip_len(vtrim.FINE[kb]), strip_len(vtrim.COARSE[r])
    draw_stack(XA_R - la, y0, vtrim.FINE[ka], f"gf{ka}")
    draw_stack(XB_L, y0, vtrim.FINE[kb], f"gf{kb}")
    draw_stack(XC_L, y0, vtrim.COARSE[r], f"gc{r}")
    ends["A"].append((XA_R - la, XA_R, y0))
    ends["B"].append((XB_L, XB_L + lb, y0))
    ends["C"].append((XC_L, XC_L + lc, y0))
y_s_top = Y_S0 + 3 * ROW_PITCH + W_S + 0.50          # the top row's spine
Y_TAILSTRAP = Y_S0 - 0.40                            # Metal2: the columns' tail bars to XMT
Y_XSTRAP = y_s_top + 0.52                            # Metal2: x1 and x2 to their spines


def bar(col, end, net):
    """A column's Metal1 bar over its aligned or outermost end, with tabs to the others;
    returns the bar's x."""
    xs = [e[0] if end == "drain" else e[1] for e in ends[col]]
    xb = min(xs) + 0.15 if end == "drain" else max(xs) - 0.15
    y_lo, y_hi = ends[col][0][2], ends[col][-1][2] + W_S
    if net == "tail":
        y_lo = Y_TAILSTRAP
    else:
        y_hi = Y_XSTRAP
    box("Metal1", xb - 0.08, y_lo, xb + 0.08, y_hi)
    for x, (_, _, y0) in zip(xs, ends[col]):
        xc = x + 0.15 if end == "drain" else x - 0.15
        if abs(xc - xb) > 1e-6:
            t1, t2 = TAB if abs(xc - xb) > 0.50 else (0.0, W_S)   # no notch between column and bar
            box("Metal1", min(xb, xc) - 0.08, y0 + t1, max(xb, xc) + 0.08, y0 + t2)
    via12(xb, Y_TAILSTRAP if net == "tail" else Y_XSTRAP)
    return xb


tail_x = [bar("A", "source", "tail"), bar("B", "source", "tail"), bar("C", "source", "tail")]
x1_x = [bar("A", "drain", "x1"), bar("B", "drain", "x1")]
x2_x = [bar("C", "drain", "x2")]
strap("tail", min(tail_x), max(tail_x), Y_TAILSTRAP)
# the hold-downs' track in the selection channel up to the tail strap, by the tail's own spine
# (Metal3, over band T where no other Metal3 runs at this x)
if not min(tail_x) < SPINE_X["tail"] < max(tail_x):
    raise LayoutError("layout script: the tail spine misses the tail strap")
tap("tail", SPINE_X["tail"], TRACK_Y["tail"])
tap("tail", SPINE_X["tail"], Y_TAILSTRAP)
# the tail strap down to XMT's tail bar, beside column B's bar
x_td = tail_x[1] + 0.60
if not xs_t[0] < x_td < xs_t[-1] + TU_W:
    raise LayoutError("layout script: the tail strap misses the tail bar")
box("Metal1", x_td - 0.08, Y_TAILBAR[0], x_td + 0.08, Y_TAILSTRAP)
via12(x_td, Y_TAILSTRAP)
strap("x1", min(x1_x + [SPINE_X["x1"]]), max(x1_x + [SPINE_X["x1"]]), Y_XSTRAP)
tap("x1", SPINE_X["x1"], Y_XSTRAP)
strap("x2", min(x2_x + [SPINE_X["x2"]]), max(x2_x + [SPINE_X["x2"]]), Y_XSTRAP)
tap("x2", SPINE_X["x2"], Y_XSTRAP)

# ---------------------------------------------------------------------------------------
# Band U: XM1T (left) and XM2T (right), each two PCells of 16/4 um in 4 fingers (W 4 um),
# one per row. Columns alternate source (k even) and drain (k odd); each column's Metal1
# runs through both rows, so the two halves are in parallel. The gates of a side join on a
# poly bar between the rows, contacted at each finger's centre.
Y_U0 = Y_XSTRAP + 0.40
Y_U = (Y_U0, Y_U0 + 5.00)
FW = 4.0
PITCH_U = 4.0 + 0.38
half = pcell("nmos", w=4 * FW, l=4.0, ng=4)     # 17.82 um long
x_u = {"L": 0.60, "R": 0.60 + 17.82 + 0.60}
ubar = (Y_U[0] + FW + 0.18, Y_U[1] - 0.18)
ybar = sum(ubar) / 2
NETS_U = {"L": ("x1", "g", "VR"), "R": ("x2", "VREF", "VFB")}   # source, drain, gate
Y_SU, Y_DU = Y_U[0] + 0.8, Y_U[1] + FW - 0.8       # the source and drain straps
for side, x0 in x_u.items():
    src, drn, gate = NETS_U[side]
    for y in Y_U:
        place(half, x0, y)
    cols = [x0 + 0.15 + k * PITCH_U for k in range(5)]
    for xc in cols:
        box("Metal1", xc - 0.08, Y_U[0], xc + 0.08, Y_U[1] + FW)
    for k, xc in enumerate(cols):
        via12(xc, Y_SU if k % 2 == 0 else Y_DU)
    box("GatPoly", x0 + 0.34, ubar[0], x0 + 17.82 - 0.34, ubar[1])
    gcs = [x0 + 0.34 + k * PITCH_U + 2.0 for k in range(4)]
    for xg_ in gcs:
        square("Cont", xg_, ybar, 0.16)
        via12(xg_, ybar)
    # each strap also reaches its net's spine
    strap(gate, min(gcs[0], SPINE_X[gate]), max(gcs[-1], SPINE_X[gate]), ybar)
    strap(src, min(cols[0], SPINE_X[src]), max(cols[-1], SPINE_X[src]), Y_SU)
    strap(drn, min(cols[1], SPINE_X[drn]), max(cols[3], SPINE_X[drn]), Y_DU)
tap("VR", SPINE_X["VR"], ybar)
tap("VFB", SPINE_X["VFB"], ybar)
tap("x1", SPINE_X["x1"], Y_SU)
tap("x2", SPINE_X["x2"], Y_SU)
tap("g", SPINE_X["g"], Y_DU)
tap("VREF", SPINE_X["VREF"], Y_DU)

# a substrate-tie row between band U and the n-well, on the VSS spine
RAIL_U = (Y_U[1] + FW + 0.40, Y_U[1] + FW + 0.76)
blk.ptap(X_RAIL[0], RAIL_U[0], X_RAIL[1], RAIL_U[1])
via12(SPINE_X["VSS"], sum(RAIL_U) / 2)
tap("VSS", SPINE_X["VSS"], sum(RAIL_U) / 2)

# ---------------------------------------------------------------------------------------
# Band P: the PMOS load, single 4/4 um fingers D A B B A D (A = M3, B = M4), common centroid
# on the axis, in one n-well with XMPU at its right end and the n-well tie rail on top.
# Each finger: left and right diffusion nets as drawn; the real fingers' gates (g) join on a
# poly bar below the row, contacted at each finger's centre.
Y_PL = RAIL_U[1] + 1.35
PW, PL = 4.0, 4.0
P_LEN = PL + 0.68
GAP_P = 0.60
ROW_P = [("D", "VDD", "VDD"), ("A", "VDD", "g"), ("B", "VDD", "VREF"),
         ("B", "VREF", "VDD"), ("A", "g", "VDD"), ("D", "VDD", "VDD")]
x_p0 = AXIS - (6 * P_LEN + 5 * GAP_P) / 2
pf = pcell("pmos", w=PW, l=PL, ng=1)
Y_PBAR = (Y_PL - 0.70, Y_PL - 0.18)
ypb = sum(Y_PBAR) / 2
NTAP = (Y_PL + PW + 0.60, Y_PL + PW + 0.96)
xs_p = []
for i, (dev, left, right) in enumerate(ROW_P):
    x = x_p0 + i * (P_LEN + GAP_P)
    xs_p.append(x)
    place(pf, x, Y_PL)
    gcx = x + 0.34 + PL / 2
    if dev == "D":
        # dummy: gate pad below, one Metal1 plate over gate and both diffusions, up to the rail
        box("GatPoly", gcx - 0.4, Y_PBAR[0], gcx + 0.4, Y_PL - 0.18)
        square("Cont", gcx, ypb, 0.16)
        box("Metal1", x, Y_PBAR[0] - 0.03, x + P_LEN, NTAP[0])
        continue
    square("Cont", gcx, ypb, 0.16)
    square("Metal1", gcx, ypb, 0.31)
    via12(gcx, ypb)
    for net, xc in ((left, x + 0.15), (right, x + P_LEN - 0.15)):
        if net == "VDD":
            box("Metal1", xc - 0.08, Y_PL, xc + 0.08, NTAP[0])
        elif net == "g":
            box("Metal1", xc - 0.08, ypb - 0.155, xc + 0.08, Y_PL + PW)
            box("Metal1", xc - 0.155, ypb - 0.155, xc + 0.155, ypb + 0.155)
            via12(xc, ypb)
        else:   # VREF
            via12(xc, Y_PL + PW - 0.4)
box("GatPoly", xs_p[1] + 0.34, Y_PBAR[0], xs_p[4] + 0.34 + PL, Y_PBAR[1])
# XMPU (g | ENI | VDD), 0.5/0.5 um, right of the row; gate pad above its active
x_pu = xs_p[-1] + P_LEN + GAP_P
pu = pcell("pmos", w=0.5, l=0.5, ng=1)
PU_LEN = 0.3 + 0.5 + 2 * 0.11 + 0.16
place(pu, x_pu, Y_PL)
gpu = x_pu + 0.23 + 0.11 + 0.25
box("GatPoly", gpu - 0.25, Y_PL + 0.5, gpu + 0.25, Y_PL + 1.0)
square("Cont", gpu, Y_PL + 0.82, 0.16)
square("Metal1", gpu, Y_PL + 0.82, 0.31)
via12(gpu, Y_PL + 0.82)
strap("ENI", gpu, SPINE_X["ENI"], Y_PL + 0.82)
tap("ENI", SPINE_X["ENI"], Y_PL + 0.82)
xpg = x_pu + 0.15                                    # its drain: down to the g strap
box("Metal1", xpg - 0.08, ypb - 0.155, xpg + 0.08, Y_PL + 0.5)
box("Metal1", xpg - 0.155, ypb - 0.155, xpg + 0.155, ypb + 0.155)
via12(xpg, ypb)
xps = x_pu + PU_LEN - 0.15                           # its source: up to the rail
box("Metal1", xps - 0.08, Y_PL, xps + 0.08, NTAP[0])
strap("g", SPINE_X["g"], xpg, ypb)
tap("g", SPINE_X["g"], ypb)
vref_cols = [xs_p[2] + P_LEN - 0.15, xs_p[3] + 0.15]
strap("VREF", vref_cols[0], SPINE_X["VREF"], Y_PL + PW - 0.4)
tap("VREF", SPINE_X["VREF"], Y_PL + PW - 0.4)
# one pSD over the row (the PCells' own leave gaps under the 0.31 um rule)
box("pSD", x_p0 - 0.18, Y_PL - 0.30, x_pu + PU_LEN + 0.18, Y_PL + PW + 0.30)
# the n-well tie rail, the well, and the VDD spine onto the rail
x_well = (x_p0 - 0.31, x_pu + PU_LEN + 0.31)
blk.ntap(x_p0, NTAP[0], x_pu + PU_LEN, NTAP[1])
box("NWell", x_well[0], Y_PL - 0.31, x_well[1], NTAP[1] + 0.31)
box("Metal1", x_p0, NTAP[0] - 0.05, x_pu + PU_LEN, NTAP[1] + 0.05)
via12(SPINE_X["VDD"], sum(NTAP) / 2)
tap("VDD", SPINE_X["VDD"], sum(NTAP) / 2)

# ---------------------------------------------------------------------------------------
# The spines: a port's from the bottom edge (its stub) to its highest tap; an inner net's
# between its lowest and highest tap. VDD and VSS are 0.8 um wide up to their first landing.
# The stacks' gate wires run from Y_VIA to their spines. No two Metal3 wires of different
# nets come closer than 0.25 um. Each port's name is on its stub.
spines = []
for net, ys in spine_y.items():
    x = SPINE_X[net]
    y0 = 0.0 if net in PORTS else min(ys) - 0.195
    if net in PORT_W:
        w = PORT_W[net]
        y_wide = min(ys) + 0.195
        box("Metal3", x - w / 2, 0.0, x + w / 2, y_wide)
        spines.append((x - w / 2, x + w / 2, 0.0, y_wide, net))
    box("Metal3", x - 0.20, y0, x + 0.20, max(ys) + 0.195)
    spines.append((x - 0.20, x + 0.20, y0, max(ys) + 0.195, net))
    if net in PORTS:
        blk.label("Metal3", net, x, 0.5)
for x1, x2, y1, y2, net in m3_wires:
    box("Metal3", x1 + 0.055, y1, x2 - 0.055, y2)      # 0.28 um wide, 0.39 um pads at its ends
wires = spines + m3_wires
for i, (a1, a2, b1, b2, n1) in enumerate(wires):
    for c1, c2, d1, d2, n2 in wires[i + 1:]:
        if n1 != n2 and a1 < c2 + 0.25 and c1 < a2 + 0.25 and b1 < d2 + 0.25 and d1 < b2 + 0.25:
            raise LayoutError(f"layout script: the {n1} and {n2} Metal3 wires meet (x {a1:.2f}, {c1:.2f})")
stubs = sorted((SPINE_X[p], PORT_W.get(p, 0.40), p) for p in PORTS)
for (xa, wa, pa), (xb, wb, pb) in zip(stubs, stubs[1:]):
    if xb - xa < (wa + wb) / 2 + 0.6 - 1e-6:
        raise LayoutError(f"layout script: the {pa} and {pb} stubs are too close")
missing = [p for p in PORTS if p not in spine_y]
if missing:
    raise LayoutError(f"layout script: ports with no spine: {missing}")

bb = blk.write(OUT)
print("bbox", f"{bb.left:.3f} {bb.bottom:.3f} {bb.right:.3f} {bb.top:.3f}")
print("stubs", " ".join(f"{p}={x:.2f}" for x, _, p in stubs))
