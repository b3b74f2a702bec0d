# lawmote_draw: the drawing helpers that every Lawmote block script imports.
#
# Boxes, contact rows, vias, PCell placement, substrate and n-well ties, tied dummies, port
# labels, and the last step of every script (flatten, drop the layers that are no mask,
# write the GDS). Placement and wiring stay in each block's script, by explicit rows,
# columns and coordinates: no router, no generator, no schematic writer.
#
# A block script runs from the project's root under KLayout with the kit's PCells:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/BLOCK.py
# and imports this module after putting its own folder on sys.path.
import os

import pya as db

# SG13G2 layers used by the blocks (GDS number, datatype).
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25),
    "Metal4.text": (50, 25),
}
# Layers that Magic would read and that are no mask: the PCells' pin shapes and the PMOS's
# Substrate marker (40/0), which Magic takes for a cut in the substrate.
NOT_MASK = ((40, 0), (8, 2), (5, 2))


class LayoutError(Exception):
    """A slip that the script itself can see (klayout exits 1 and prints it)."""


def gate_groups(placed):
    """A row's devices (dicts with a "gate" net), in order, as runs of neighbours that share
    their gate net: each run is wired to its gate net once."""
    groups = []
    for i, d in enumerate(placed):
        if i and placed[i - 1]["gate"] == d["gate"]:
            groups[-1].append(d)
        else:
            groups.append([d])
    return groups


class Tracks:
    """A channel of horizontal Metal2 tracks, one a net (nets that never meet in x may share a
    level), reached by vertical wires; every vertical wire is checked against the other nets'
    on its layer, and each track is drawn from its first connection to its last."""

    def __init__(self, blk, track_y, width=0.22):
        self.blk, self.y, self.width = blk, dict(track_y), width
        self.x = {net: [] for net in track_y}      # where each track is reached
        self.m1, self.m3 = [], []                  # (x1, x2, y1, y2, net) of the vertical wires

    @staticmethod
    def clash(wires, x1, x2, y1, y2, net, space):
        """Raise if the box meets another net's wire within space; else add it to wires."""
        for a1, a2, b1, b2, other in wires:
            if other != net and x1 < a2 + space and a1 < x2 + space and y1 < b2 + space and b1 < y2 + space:
                raise LayoutError(f"layout script: a {net} wire at x {x1:.3f}..{x2:.3f} meets a {other} wire")
        wires.append((x1, x2, y1, y2, net))

    def m1_down(self, x, y_end, net, w=0.16):
        """Metal1 from a terminal at (x, y_end) straight to its track (down or up), Via1 there."""
        yt = self.y[net]
        lo, hi = min(yt - 0.145, y_end), max(yt + 0.145, y_end)
        self.clash(self.m1, x - 0.105, x + 0.105, lo, hi, net, 0.18)
        self.blk.box("Metal1", x - w / 2, lo, x + w / 2, hi)
        self.blk.box("Metal1", x - 0.105, yt - 0.145, x + 0.105, yt + 0.145)  # Via1 needs 0.21 of Metal1
        self.blk.square("Via1", x, yt, 0.19)
        self.x[net].append(x)

    def draw(self):
        """Each track from its first connection to its last (at least 1 um: M2.d, area);
        tracks on one level must leave each other 0.3 um. Returns {net: (x1, x2, y)}."""
        spans = {}
        for net, xs in self.x.items():
            if not xs:
                continue
            y = self.y[net]
            x1, x2 = min(xs) - 0.3, max(max(xs) + 0.3, min(xs) + 1.0)
            for other, (o1, o2, oy) in spans.items():
                if oy == y and x1 < o2 + 0.3 and o1 < x2 + 0.3:
                    raise LayoutError(f"layout script: the {net} and {other} tracks overlap")
            spans[net] = (x1, x2, y)
            self.blk.box("Metal2", x1, y - self.width / 2, x2, y + self.width / 2)
        return spans


class Block:
    """One flat cell of a Lawmote block, drawn in um on the 1 nm grid."""

    def __init__(self, name):
        self.name = name
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell(name)
        self.L = {k: self.ly.layer(num, dt) for k, (num, dt) in LAYERS.items()}

    # --- shapes -------------------------------------------------------------------------
    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.L[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contacts(self, x1, y1, x2, y2):
        """A row or column of 0.16 um contacts at 0.34 um pitch, centred in the box given."""
        nx = max(1, int((x2 - x1 - 0.16) / 0.34 + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - 0.16) / 0.34 + 1e-6) + 1)
        x0 = (x1 + x2) / 2 - (nx - 1) * 0.17
        y0 = (y1 + y2) / 2 - (ny - 1) * 0.17
        for i in range(nx):
            for j in range(ny):
                self.square("Cont", x0 + 0.34 * i, y0 + 0.34 * j, 0.16)

    def via12(self, x, y):
        """Metal1 to Metal2: pads big enough for the minimum areas (M1 0.09, M2 0.144 um2)."""
        self.square("Metal1", x, y, 0.31)
        self.square("Via1", x, y, 0.19)
        self.square("Metal2", x, y, 0.39)

    def via23(self, x, y):
        self.square("Via2", x, y, 0.19)
        self.square("Metal2", x, y, 0.39)
        self.square("Metal3", x, y, 0.39)

    def via34(self, x, y):
        self.square("Via3", x, y, 0.19)
        self.square("Metal3", x, y, 0.39)
        self.square("Metal4", x, y, 0.39)

    # --- devices ------------------------------------------------------------------------
    def pcell(self, kind, **params):
        """One IHP PCell from SG13_dev; sizes as strings ('2u'), as the library wants them."""
        cell = self.ly.create_cell(kind, "SG13_dev",
                                   {k: (f"{v}u" if k in ("w", "l") else v) for k, v in params.items()})
        if cell is None:
            raise LayoutError(f"PCell {kind} not found: run in klayout with KLAYOUT_PATH set to the kit")
        return cell

    def place(self, cell, x, y, rot=0):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rot, False, x, y)))

    def ptap(self, x1, y1, x2, y2):
        """Substrate tie: P+ active (pSD 0.1 um over it) with a row of contacts, Metal1 over."""
        self.box("Activ", x1, y1, x2, y2)
        self.box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        self.contacts(x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
        self.box("Metal1", x1 - 0.05, y1 - 0.05, x2 + 0.05, y2 + 0.05)

    def ntap(self, x1, y1, x2, y2):
        """N-well tie: N+ active (no pSD) with a row of contacts, Metal1 over; the caller
        draws the n-well around it (at least 0.31 um over the active)."""
        self.box("Activ", x1, y1, x2, y2)
        self.contacts(x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
        self.box("Metal1", x1 - 0.05, y1 - 0.05, x2 + 0.05, y2 + 0.05)

    def tied_dummy(self, kind, w, l, x, y, rail_y):
        """A one-finger PCell dummy at (x, y), channel across x, with its gate and both
        diffusions on one Metal1 plate that reaches the rail at rail_y (VSS for an NMOS, VDD
        for a PMOS): the sign-off's LVS drops only such shorted dummies. The gate is
        contacted on a pad beyond the active's far side from the rail. Returns the plate's
        x extent."""
        self.place(self.pcell(kind, w=w, l=l, ng=1), x, y)
        gcd = 0.11 if w >= 0.3 else 0.14
        length = 0.3 + l + 2 * gcd + 0.16
        wa = max(w, 0.3)
        gx = x + 0.23 + gcd + l / 2
        up = rail_y < y                           # pad on the side away from the rail
        yp = y + wa + 0.35 if up else y - 0.35
        self.box("GatPoly", gx - l / 2, min(y + wa, yp), gx + l / 2, max(y, yp))
        self.box("GatPoly", gx - max(l, 0.30) / 2, yp - 0.15, gx + max(l, 0.30) / 2, yp + 0.15)
        self.square("Cont", gx, yp, 0.16)
        y1, y2 = (rail_y, yp + 0.13) if up else (yp - 0.13, rail_y)
        self.box("Metal1", x, y1, x + length, y2)
        return x, x + length

    # --- labels and the end -------------------------------------------------------------
    def label(self, layer, text, x, y):
        """A port or net name on metal (layer 'Metal1' .. 'Metal4'), at a point on its wire."""
        self.top.shapes(self.L[f"{layer}.text"]).insert(db.DText(text, db.DTrans(x, y)))

    def write(self, out):
        """Flatten into one cell, drop the layers that are no mask, write the GDS; returns
        the cell's bounding box."""
        self.top.flatten(True)
        for num, dt in NOT_MASK:
            li = self.ly.find_layer(num, dt)
            if li is not None:
                self.top.shapes(li).clear()
        for cell in list(self.ly.each_cell()):
            if cell.cell_index() != self.top.cell_index():
                self.ly.delete_cell(cell.cell_index())
        os.makedirs(os.path.dirname(out), exist_ok=True)
        self.ly.write(out)
        bb = self.top.dbbox()
        print(f"wrote {out}: {bb.width():.2f} x {bb.height():.2f} um = {bb.width() * bb.height():.0f} um2")
        return bb
