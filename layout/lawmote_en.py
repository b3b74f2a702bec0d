# lawmote_en layout: the enable buffer (two inverters, EN -> ENB -> ENI) as one flat cell.
#
# Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lawmote_en.py
# Writes build/gds/lawmote_en.gds (cell lawmote_en, ports VDD VSS EN ENI ENB).
#
# The circuit is netlist/lawmote_en.sp, device for device: each inverter is a stack of two
# PMOS (0.3/1 um) over a stack of two NMOS (0.15/0.13 um). A stack is two one-finger PCells
# abutted, so that the inner node is one shared diffusion. Floorplan, bottom to top (um):
#   y 0.0..0.6   substrate-tie rail (VSS) under the whole block
#   y 1.2..1.5   NMOS row: inverter 1's stack (VSS | n1 | ENB), inverter 2's (VSS | n2 | ENI)
#   y 1.6..2.9   each inverter's gates: a poly bar over its NMOS, one under its PMOS, joined
#                by a poly strap; EN is contacted on inverter 1's PMOS bar, and ENB's Metal1
#                reaches inverter 2's PMOS bar
#   y 3.0..3.3   PMOS row in one n-well: inverter 1 (VDD | p1 | ENB), inverter 2 (VDD | p2 | ENI)
#   y 3.8..4.6   n-well tie rail (VDD)
#   up to the top edge: the five port stubs, vertical Metal3 from a via stack on each net
# Each output is one Metal1 column from its NMOS drain up to its PMOS drain, at the same x.
# No matching is needed; the block is kept small. Metal3 is used by the port stubs alone,
# and no Metal4 or higher anywhere, so the top cell may route over the block.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lawmote_draw import Block, LayoutError  # noqa: E402  (the shared drawing helpers)

OUT = "build/gds/lawmote_en.gds"

blk = Block("lawmote_en")
box, square, contacts, via12, via23 = blk.box, blk.square, blk.contacts, blk.via12, blk.via23
pcell, place, ptap, ntap = blk.pcell, blk.place, blk.ptap, blk.ntap

# ---------------------------------------------------------------------------------------
# The devices. Each stack's three diffusions, left to right, as drawn (the nets of the
# schematic's device lines XN1B/XN1A, XN2B/XN2A, XP1B/XP1A, XP2B/XP2A):
#   a net that is VSS drops to the bottom rail, VDD rises to the n-well tie rail, an output
#   (ENB, ENI) is the column joining its NMOS and PMOS drains, anything else is the stack's
#   inner node (a Metal1 island on the shared contact, no wire).
NW_, NL = 0.15, 0.13            # NMOS w, l (the schematic's)
PW, PL = 0.30, 1.00             # PMOS w, l
N_LEN = 0.3 + NL + 2 * 0.14 + 0.16     # one-finger NMOS PCell along x (0.87): ends widened to 0.3
P_LEN = 0.3 + PL + 2 * 0.11 + 0.16     # one-finger PMOS PCell along x (1.68)
N_PITCH, P_PITCH = N_LEN - 0.30, P_LEN - 0.30   # abutted: the inner diffusion is shared

STACKS = {
    #        NMOS (left, inner, right)    PMOS (left, inner, right)   gate
    "inv1": (("VSS", "n1", "ENB"),        ("VDD", "p1", "ENB"),       "EN"),
    "inv2": (("VSS", "n2", "ENI"),        ("VDD", "p2", "ENI"),       "ENB"),
}
X_PMOS = {"inv1": 0.81, "inv2": 4.21}   # left end of each PMOS stack's active
Y_N, Y_P = 1.20, 3.00                    # bottom of the NMOS and PMOS actives
N_TOP = Y_N + max(NW_, 0.30)             # the NMOS PCell widens its ends to 0.3 um
P_TOP = Y_P + PW
RAIL_N = (0.10, 0.46)                    # ptap active (VSS)
RAIL_P = (3.92, 4.28)                    # ntap active (VDD)
NBAR = (N_TOP + 0.10, N_TOP + 0.40)      # poly bar over the NMOS gates
PBAR = (Y_P - 0.56, Y_P - 0.26)          # poly bar under the PMOS gates (their ends at -0.18),
                                         # low enough that ENB's Metal1 along it clears the
                                         # PMOS contacts above by 0.18 um
X_RIGHT = X_PMOS["inv2"] + 2 * P_PITCH + 0.30   # right end of the PMOS row's active
TOP = 5.60                               # the block's top edge: the stubs end on it


def diff_x(x0, pitch, k):
    """Centre of diffusion k (0, 1, 2) of a stack whose left active starts at x0."""
    return x0 + 0.15 + k * pitch


def gate_x(x0, pitch, gl, k):
    """Left edge of gate k (0, 1) of a stack (the PCell's gate starts 0.04 past the
    contact column for the 0.3 um wide PMOS, 0.07 past the widened end for the NMOS)."""
    return x0 + (0.37 if pitch == N_PITCH else 0.34) + k * pitch


wires = {}   # net -> list of Metal1 points where a via stack may land (x, y)

for inv, (nnets, pnets, gate) in STACKS.items():
    xp = X_PMOS[inv]
    # the NMOS stack sits so that its right (output) diffusion lies under the PMOS output
    xn = diff_x(xp, P_PITCH, 2) - 0.15 - 2 * N_PITCH
    pn = pcell("nmos", w=NW_, l=NL, ng=1)
    pp = pcell("pmos", w=PW, l=PL, ng=1)
    for k in range(2):
        place(pn, xn + k * N_PITCH, Y_N)
        place(pp, xp + k * P_PITCH, Y_P)

    # diffusions
    for k in range(3):
        xc_n, xc_p = diff_x(xn, N_PITCH, k), diff_x(xp, P_PITCH, k)
        for xc, net, row in ((xc_n, nnets[k], "N"), (xc_p, pnets[k], "P")):
            y0, y1 = (Y_N, N_TOP) if row == "N" else (Y_P, P_TOP)
            if net == "VSS":
                if row != "N":
                    raise LayoutError(f"layout script: {inv}: VSS on a PMOS diffusion")
                box("Metal1", xc - 0.08, RAIL_N[1], xc + 0.08, y1 - 0.02)
            elif net == "VDD":
                if row != "P":
                    raise LayoutError(f"layout script: {inv}: VDD on an NMOS diffusion")
                box("Metal1", xc - 0.08, y0 + 0.02, xc + 0.08, RAIL_P[0])
            elif net in ("ENB", "ENI"):
                if k != 2 or nnets[2] != pnets[2]:
                    raise LayoutError(f"layout script: {inv}: output {net} must be the right diffusion of both stacks")
            else:
                # the inner node: the PCell's Metal1 (0.04 um2) is grown to the minimum area,
                # away from the rails (downwards for the NMOS, downwards too for the PMOS,
                # over its gate bar)
                if k == 1:
                    box("Metal1", xc - 0.08, y0 - 0.34, xc + 0.08, y1 - 0.02)
                else:
                    raise LayoutError(f"layout script: {inv}: inner net {net} on an outer diffusion")
    # the output column: NMOS drain up to PMOS drain
    xo = diff_x(xp, P_PITCH, 2)
    out = pnets[2]
    box("Metal1", xo - 0.08, Y_N + 0.02, xo + 0.08, P_TOP - 0.02)
    wires.setdefault(out, []).append((xo, (N_TOP + Y_P) / 2))

    # gates: a poly bar over the NMOS pair, one under the PMOS pair, and a strap between
    gn = [gate_x(xn, N_PITCH, NL, k) for k in range(2)]
    gp = [gate_x(xp, P_PITCH, PL, k) for k in range(2)]
    box("GatPoly", gn[0], NBAR[0], gn[1] + NL, NBAR[1])
    for g in gn:
        box("GatPoly", g, N_TOP, g + NL, NBAR[0] + 0.01)
    box("GatPoly", gp[0], PBAR[0], gp[1] + PL, PBAR[1])
    for g in gp:
        box("GatPoly", g, PBAR[1] - 0.01, g + PL, Y_P - 0.17)
    strap = gn[0]
    box("GatPoly", strap, NBAR[0], strap + 0.30, PBAR[1])
    if gp[0] > strap or gp[1] + PL < strap + 0.30:
        raise LayoutError(f"layout script: {inv}: the gate strap misses the PMOS bar")
    # the gate's contact on the PMOS bar, near its left end
    xg, yg = gp[0] + 0.15, (PBAR[0] + PBAR[1]) / 2
    square("Cont", xg, yg, 0.16)
    square("Metal1", xg, yg, 0.31)
    wires.setdefault(gate, []).append((xg, yg))
    if gate == "ENB":
        # inverter 2's input: Metal1 from the ENB column (left of it) along the PMOS bar
        x_enb = wires["ENB"][0][0]
        box("Metal1", x_enb - 0.08, yg - 0.155, xg + 0.155, yg + 0.155)

# ---------------------------------------------------------------------------------------
# Rails: the substrate tie under the whole block, the n-well tie over the PMOS row; one
# n-well over both PMOS stacks and the tie.
X_LEFT = X_PMOS["inv1"]
ptap(0.10, RAIL_N[0], X_RIGHT + 0.21, RAIL_N[1])
ntap(X_LEFT, RAIL_P[0], X_RIGHT, RAIL_P[1])
box("NWell", X_LEFT - 0.31, Y_P - 0.31, X_RIGHT + 0.31, RAIL_P[1] + 0.31)
wires["VSS"] = [(None, sum(RAIL_N) / 2)]
wires["VDD"] = [(None, sum(RAIL_P) / 2)]

# ---------------------------------------------------------------------------------------
# Port stubs: one vertical Metal3 a port, from a via stack on its net up to the top edge,
# 0.40 um wide (VDD and VSS 0.80). x of each: on its net's wire (the rails take any x).
# Centres at least 1.2 um apart and 0.6 um of clear Metal3 between stubs (checked below).
STUBS = [  # port, x centre, width, where the via stack lands: (x, y) on the net's Metal1
    ("EN",  wires["EN"][0][0],   0.40, wires["EN"][0]),
    ("VSS", 2.60,                0.80, (2.60, wires["VSS"][0][1])),
    ("ENB", 4.00,                0.40, (4.00, wires["ENB"][1][1])),
    ("VDD", 5.50,                0.80, (5.50, wires["VDD"][0][1])),
    ("ENI", wires["ENI"][0][0],  0.40, wires["ENI"][0]),
]
for i, (port, x, w, (xv, yv)) in enumerate(STUBS):
    if abs(xv - x) > 1e-9:
        raise LayoutError(f"layout script: stub {port}: its via stack is off its centre")
    via12(xv, yv)
    via23(xv, yv)
    box("Metal3", x - w / 2, yv - 0.195, x + w / 2, TOP)
    blk.label("Metal3", port, x, TOP - 0.5)
    if i:
        _, xp_, wp_, _ = STUBS[i - 1]
        if x - xp_ < 1.2 or (x - w / 2) - (xp_ + wp_ / 2) < 0.6:
            raise LayoutError(f"layout script: stubs {STUBS[i - 1][0]} and {port} too close")

# ---------------------------------------------------------------------------------------
# One flat cell, written; the stubs must be what reaches the top edge.
bb = blk.write(OUT)
if abs(bb.top - TOP) > 1e-6 or bb.left < 0 or bb.bottom < 0:
    raise LayoutError(f"layout script: the bounding box {bb} is not the one planned")
for port, x, w, _ in STUBS:
    print(f"stub {port}: x = {x:.3f} um, width {w:.2f} um")
