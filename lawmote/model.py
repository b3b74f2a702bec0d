"""The Lawmote model: VREF(T) and IBIAS(T) from the EKV parameters of the devices that set them.

The principle (architecture, "Principle"; thesis "Low-power and compact CMOS design of a voltage
reference circuit with thermal compensation for digital pixel sensors for X-ray imagers in
65 nm technology", sections 2.1.1 and 2.3):

- Core. The weak-inversion pair (M1 = P pair units with its source on VX, M2 = 1 unit, 1:1
  PMOS mirror) holds VX; the self-cascode M6/M7 of stacked units (M6 saturated, fed M*I0; M7 in
  triode, carrying (M+1)*I0; IS6 = N*IS7) sets VX from the same current. With the full charge
  relation i = q^2 + q, vp - v = 2q + ln q (lawmote.ekv) the two give one equation in I0:

      pair:         VX = Ut [(2 qa + ln qa) - (2 qb + ln qb)],  qa at I0/ISp, qb at I0/(P ISp)
      self-cascode: IS7 [F(vp7) - F(vp7 - vx)] = (M+1) I0   and   N IS7 F(vp7 - vx) = M I0

  (F = q^2 + q of v, vx = VX/Ut). Its root is I0 = Q*IS7; in the weak-inversion limit of the
  pair and the strong-inversion limit of M6/M7 it is the thesis's eq. 2.17,
  Q = [ln P/(2(M+1)) (sqrt(M/N) + sqrt(M/N + M + 1))]^2 (q_thesis).
- Vref branch. Mirror X feeds X*I0 into M9, Y units of the stacked unit, diode-connected:
  IC9 = Q*X/Y and VR = VT0 + n*Ut*(2 q9 + ln q9); M9 carries that less the leakage of the
  buffer's trim selection tree on VR (0.2 nA at tt, 27 C; 3 nA at tt and 15 nA at ff, 85 C).
- Buffer. A unity-gain OTA whose two inputs differ only in the lower half of each
  self-cascoded input, a series stack of segments of one width picked by the VREF trim code
  (lawmote.vtrim): FINE[code & 7] on VR, COARSE[code >> 3] on VREF. At the tail current
  15 * (4/8) * I0, VREF is the gate voltage at which the VREF side carries its share of the
  tail (set by the PMOS mirror at VREF's drain voltage and the coarse tree's leakage off VREF)
  with the common source that the VR side sets: VREF(code) = VR + VT(COARSE[c]) - VT(FINE[k])
  at equal currents.
- Trim. The model gives VREF at every code, picks the code nearest 0.600 V at 27 C, and
  reports what is left over temperature (trim_errors) and, for the mismatch, what a 27 C
  trim cannot take out: the spread of VREF's change from 27 C (change_sigma).
- Bias. IBIAS = I(MB at VGS = VR) * (4 + code)/16 (MB into the 16-unit diode MD; 4 base
  units plus the trim units).

Each device is described as the circuit uses it (DEVICES): this kit's short-segment and halo
devices follow the bulk-referenced EKV relations only near the source and drain voltages they
were swept at, so a device whose source sits on VX or on the buffer's tail is swept there, a
device whose drain-induced threshold shift matters is swept at two drain voltages, and the
model takes its parameters between those sweeps at the voltages it solves for. Every PMOS
mirror output carries its ratio at its own drain voltage (Mirror).

The ratios and device sizes are the model's own table (TABLE, DEVICES), taken from the
architecture, never read back from a netlist: a drawing slip shows as disagreement with the
transistors. The trim stacks' segments are the one table lawmote/vtrim.py shares with the
netlist and the layout; a threshold difference has no ratio to check, so the stacks' parameters
come from sweeps of each stack as the circuit uses it (TRIM_DEVICES, a deck of their own). VT0,
IS and n of each device come from specific-current extraction sweeps that the model's bench
simulates at the same corner and temperatures as the transistors, through
the sign-off's own header ($SIGNOFF_HEADER: models, corner, mismatch seed).

    python -m lawmote.model bench      the sign-off's command bench `model` (in $SIGNOFF_DIR)
    python -m lawmote.model report     make model CORNER= VDD= DUTY=: the model's figures
"""

from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import ekv, measure, raw, settled, vtrim

# --- the design's table (architecture, "Principle" and "As built") ------------------------
TABLE = {
    "P": 12,            # M1 : M2 pair units
    "M": 1,             # M5 feeds M*I0 into M6
    "N": 1,             # IS6 / IS7, in stacked units
    "X": 5 / 8,         # M8 (5 PMOS units) against the core's diode M3 (8 units)
    "Y": 1 / 2,         # M9: two stacked units in series
    "VBN_FEED": 4 / 8,  # bias bank's XMF (4 PMOS units) into the buffer's bias diode
    "TAIL": 15,         # buffer tail: 15 x the bias diode
    "MD_UNITS": 16,     # bias bank's PMOS diode on VGB
    "BASE_UNITS": 4,    # IBIAS units always delivered; the trim adds code units
    "TRIM_CODE": 4,     # the rows' code (before trim)
}

# Extraction devices. Each is swept as the circuit uses it: its segments from drain to source
# as (w, l, ng) in um; its drain tied to the gate ("diode") or held a fixed voltage above the
# source (a number, in V); and the source voltages it is swept at (bulk at VSS), which bracket the
# source's potential in the circuit, since this kit's devices follow the bulk-referenced
# relations only near the source voltage they were swept at (lawmote.ekv.extract).
# The stacked unit (28 segments of 1/0.15 um) is swept as M6 (diode, source on VX), M7 (source
# at VSS, drain at two voltages bracketing VX) and M9 (Y = 1/2: two units in series, diode).
# The pair device is swept as M2 (diode) and as M1 (source on VX, drain held by the cascode MC1 0.25 to 0.31 V above
# it: swept at 0.2 and 0.4 V, since this kit's 4 um devices still show a drain-induced
# threshold shift of about 27 mV/V), and MC1 itself with its source on D1 (near 0.35 V).
# The buffer's inputs are self-cascoded: each lower half (a trim stack, TRIM_DEVICES) under its
# 32/4 um upper device on the same gate, sources on the tail node.
UNIT = [(1.0, 0.15, 1)] * 28
UPPER = [vtrim.UPPER]
VX_SOURCES = (0.05, 0.10)       # VX spans about 60 to 95 mV
TAIL_SOURCES = (0.15, 0.30)     # the buffer's tail node sits about 0.2 V above VSS
M1_VDS = (0.2, 0.4)             # D1 - VX brackets
M7_VD = (0.05, 0.10)            # M7's drain is VX
BUF_VDS = (0.3, 0.7)            # the buffer's input drains: VREF and its mirror's diode, 0.3 to 0.7 V above the tail
BUF_MIRROR = 8                  # the buffer's PMOS mirror (8/4 um, ng=2) against one PMOS unit (0.75/3 um) in W/L
MB_VD = 0.6                     # MB's drain on the bias diode's line VGB
PU_VSD = (0.4, 1.0)             # the PMOS mirror's outputs sit 0.4 to 1.2 V below VDD
VBN = 0.25                      # the buffer's bias diode (1/4 um NMOS at I0/2), near 0.25 V
VIB = 0.5                       # IBIAS is delivered into 0.5 V
D1_SOURCES = (0.25, 0.45)       # D1 spans about 0.3 to 0.4 V
DEVICES = {
    "m6": ("n", UNIT, "diode", VX_SOURCES),
    "m7_lo": ("n", UNIT, M7_VD[0], (0.0,)),
    "m7_hi": ("n", UNIT, M7_VD[1], (0.0,)),
    "m9": ("n", UNIT * round(1 / TABLE["Y"]), "diode", (0.0,)),
    "m2": ("n", [(8.0, 4.0, 1)], "diode", (0.0,)),
    "m1_lo": ("n", [(8.0, 4.0, 1)], M1_VDS[0], VX_SOURCES),
    "m1_hi": ("n", [(8.0, 4.0, 1)], M1_VDS[1], VX_SOURCES),
    "mc1": ("n", [(2.0, 0.5, 1)], 0.5, D1_SOURCES),             # cascode, VGP - D1 about 0.5 V
    "pu": ("p", [(0.75, 3.0, 1)], "diode", (0.0,)),                  # the PMOS unit as the diode M3
    "pu_lo": ("p", [(0.75, 3.0, 1)], PU_VSD[0], (0.0,)),               # and as a mirror output
    "pu_hi": ("p", [(0.75, 3.0, 1)], PU_VSD[1], (0.0,)),
    "mb": ("n", [(0.35, 4.0, 1)] * 16, MB_VD, (0.0,)),                # bias bank's MB stack
}
# The inversion range each sweep's parameters are fitted over: the range the device works in
# (the core's current near 150 to 400 nA over corners and temperature), so that the three
# parameters reproduce it there (lawmote.ekv.extract). M7's forward end runs at IC 2.5 to 6.
FIT_IC = {"m6": (0.2, 8.0), "m7_lo": (2.0, 8.0), "m7_hi": (2.0, 8.0), "m9": (0.2, 8.0),
          "m2": (0.01, 30.0), "m1_lo": (0.002, 0.2), "m1_hi": (0.002, 0.2), "mc1": (0.01, 2.0),
          "pu": (0.05, 5.0), "pu_lo": (0.05, 5.0), "pu_hi": (0.05, 5.0), "mb": (3.0, 100.0)}
# M7's triode sweeps show no saturated weak-inversion plateau, so they take the slope factor
# n of the same unit's saturated sweep (M6's, at its source's lower end) and fit VT0 and IS.
N_FROM = {"m7_lo": "m6", "m7_hi": "m6"}

TEMPS = [-20, -5, 10, 27, 40, 55, 70, 85]   # extraction and comparison temperatures, C
SWEEP = (-0.2, 1.2, 0.002)                    # gate (NMOS) or source-gate (PMOS) sweep, V
CURRENT_FLOOR = 1e-12                        # below this a sweep point is junction leakage

# The buffer's trim stacks (lawmote.vtrim), each swept as the circuit uses it: UPPER over the
# stack's segments (W = vtrim.W_UM), source on the tail, drain at the two voltages that bracket
# either input's drain; named after their subcircuits, tsf<k> (FINE[k], the VR side) and tsc<c>
# (COARSE[c], the VFB side). Twelve stacks of 13 to 37 segments are five times the devices of
# the deck above, so they have their own deck, on a sweep of only the gates that the extraction
# needs (weak inversion, IC 0.003, to IC 20 with the source on the tail: 0.15 to 1.25 V over
# corners and temperature) at 5 mV steps: twice the time of the deck above (28 s against 15 s
# at tt) instead of four times. Against 2 mV steps the model's VREF moves by at most 0.5 mV at
# any code and temperature (0.1 mV at the mid code), at tt.
STACKS = {**{f"tsf{k}": s for k, s in enumerate(vtrim.FINE)},
          **{f"tsc{c}": s for c, s in enumerate(vtrim.COARSE)}}


def stack_segments(stack):
    """UPPER over the stack's segments, drain to source, as (w, l, ng) in um."""
    return UPPER + [(vtrim.W_UM, l, 1) for l in vtrim.widths(stack)]


TRIM_DEVICES = {f"{name}_{end}": ("n", stack_segments(stack), vds, TAIL_SOURCES)
                for name, stack in STACKS.items() for end, vds in zip(("lo", "hi"), BUF_VDS)}
FIT_IC.update({name: (0.5, 10.0) for name in TRIM_DEVICES})   # they work at IC about 2
TRIM_SWEEP = (0.1, 1.3, 0.005)

# The trim's selection trees (netlist lawmote_buf) take no gate current but leak: at any code each
# level of a tree leaves one pass device (0.5/0.5 um, gate low) off between a node at its input's
# potential and a node held at the tail node, and one hold-down (0.15/0.13 um, gate low) off
# between that node and the tail. So VR sinks the fine tree's three levels' leakage and VREF the
# coarse tree's two. With the holds at the tail (about 0.12 V at ff, 85 C) every off device
# sits at VGS = -V(tail): about 0.08 nA from VR and 0.2 nA from VFB at ff, 85 C (15 and 10 nA
# when the holds were on VSS). One level is swept with its drains on the gate line, its gates
# and bulk at VSS and its sources at TREE_SOURCE_V, the tail node's level at ff, 85 C, where the
# leakage is largest: TREE_LEAK, read as a current against that voltage.
TREE_LEAK = {"pass": (0.5, 0.5), "hold": (0.15, 0.13)}    # (w, l) um of one level's off devices
TREE_SOURCE_V = 0.12                                        # V, the tail node at ff, 85 C
TREE_LEVELS = {"vr": 3, "vref": 2}                         # VTRIM2..VTRIM0 and VTRIM4..VTRIM3
# the decks: (name, its devices, its gate sweep, whether the stacks' inner nodes are guessed at
# their source voltage, whether the tree's leakage is swept too); each writes <name>.raw, a plot
# a temperature. The trim deck's operating point at each temperature took 260 Newton iterations
# from 0 V (a third of its time), 16 with the guess.
DECKS = (("extract", DEVICES, SWEEP, False, False), ("extract_trim", TRIM_DEVICES, TRIM_SWEEP, True, True))
TARGET_V = 0.600            # the trim's aim at 27 C
T_TRIM = 27                 # the temperature the trim is taken at, C


class ModelError(RuntimeError):
    """A simulation that failed or a figure that cannot be formed."""


# --- the model's equations ----------------------------------------------------------------
@dataclass
class Point:
    """The model at one temperature."""
    temp_c: float
    i0: float
    q: float
    vx: float
    ic9: float
    vr: float
    vref: float
    ibias: float
    i_tail: float


# --- mismatch: each transistor's threshold and current-factor offsets ----------------------
# Pelgrom figures of the kit (sg13_lv): sigma(VT) = A_VT/sqrt(W L m), sigma(beta)/beta =
# A_BETA/sqrt(W L m), one draw per instance line (m copies share it).
A_VT = {"n": 3.9e-3, "p": 2.2e-3}        # V um
A_BETA = {"n": 0.5e-2, "p": 0.33e-2}     # um
# The drawn devices as the model names them: polarity, W and L of one instance line (um), its
# m (or ng x m: copies on one line), and how many lines in series or parallel make it (a
# stack of k segments averages k draws). The buffer's upper input devices and the width draw
# are not included. B1 and B2, the buffer's input stacks, are the trim code's (STACK_ROLES).
MISMATCH = {
    "M1": ("n", 8.0, 4.0, 12, 1), "M2": ("n", 8.0, 4.0, 1, 1),
    "M3": ("p", 0.75, 3.0, 8, 1), "M4": ("p", 0.75, 3.0, 8, 1), "M5": ("p", 0.75, 3.0, 8, 1),
    "M8": ("p", 0.75, 3.0, 5, 1), "M6": ("n", 1.0, 0.15, 1, 28), "M7": ("n", 1.0, 0.15, 1, 28),
    "M9": ("n", 1.0, 0.15, 1, 56), "MC1": ("n", 2.0, 0.5, 1, 1),
    "BM3": ("p", 8.0, 4.0, 2, 1), "BM4": ("p", 8.0, 4.0, 2, 1),
}
# the selected stack of each buffer input: B1 FINE[code & 7] on VR, B2 COARSE[code >> 3] on VFB;
# its segments in series, all of width vtrim.W_UM, average their draws over W x the stack's length
STACK_ROLES = ("B1", "B2")
ROLES = (*MISMATCH, *STACK_ROLES)


def buffer_stacks(code=vtrim.MID_CODE):
    """The sweeps' names of the stacks a trim code selects: (VR side, VFB side) =
    (tsf<k>, tsc<c>) for code = 8c + k."""
    c, k = vtrim.split(code)
    return f"tsf{k}", f"tsc{c}"


def mismatch_sigma(role, code=vtrim.MID_CODE):
    """(sigma of VT in V, sigma of beta as a fraction) of one transistor of ROLES; B1 and B2
    are the stacks that the trim code selects."""
    if role in STACK_ROLES:
        side = buffer_stacks(code)[STACK_ROLES.index(role)]
        pol, w, l, m, lines = "n", vtrim.W_UM, vtrim.length(STACKS[side]), 1, 1
    else:
        pol, w, l, m, lines = MISMATCH[role]
    area = w * l * m * lines
    return A_VT[pol] / math.sqrt(area), A_BETA[pol] / math.sqrt(area)


def shifted(device, role, offsets):
    """The device with its transistor's offsets (role -> (dVT in V, dbeta/beta)), if any."""
    if not offsets or role not in offsets:
        return device
    dvt, dbeta = offsets[role]
    return ekv.Device(device.vt0 + dvt, device.i_s * (1.0 + dbeta), device.n, device.temp_c)


class Leak:
    """A leakage current against the voltage of the node it leaves, at one temperature: one
    level of a trim selection tree (TREE_LEAK), linear between its sweep's points."""

    def __init__(self, v, i):
        self.v, self.i = np.asarray(v, dtype=float), np.asarray(i, dtype=float)

    def current(self, v):
        return float(np.interp(v, self.v, self.i))

    def as_dict(self):
        return {f"{v:g}": self.current(v) for v in (0.45, 0.5, 0.55, 0.6, 0.65)}


def tree_leak(devices, node):
    """The leakage (A) that the selection tree on VR or VREF (TREE_LEVELS) draws from the node
    at voltage v, as a function of v. Raises ModelError without the tree's sweep."""
    if "tree_leak" not in devices:
        raise ModelError("no sweep of the trim tree's leakage (tree_leak)")
    leak = devices["tree_leak"]
    return lambda v: TREE_LEVELS[node] * leak.current(v)


class Mirror:
    """The PMOS mirror's units (0.75/3 um) on one gate line: a diode of `units` units carrying
    i_ref sets the source-gate voltage, and an output of k units whose drain sits vsd below
    VDD carries k/units of i_ref times the ratio of one unit's current at vsd to the diode's
    unit at its own VSD (both from the unit's two fixed-drain sweeps, between which the drain
    voltage is taken). `diode` names the diode's transistor for the mismatch offsets."""

    def __init__(self, devices, i_ref, units, diode="M3", offsets=None):
        self.offsets, self.diode = offsets, diode
        self.i_unit = i_ref / units
        unit = shifted(devices["pu"].at(0.0), diode, offsets)
        self.vsg = brentq(lambda v: unit.current(v, 0.0, v) - self.i_unit, -0.3, 1.5, xtol=1e-12)
        self.lo, self.hi = devices["pu_lo"].at(0.0), devices["pu_hi"].at(0.0)

    def _unit(self, vsd, role):
        vsd = max(vsd, 0.02)   # a drain at the source only while a root search tries far-off currents
        f = np.clip((vsd - PU_VSD[0]) / (PU_VSD[1] - PU_VSD[0]), -1.0, 2.0)
        return shifted(ekv.blend(self.lo, self.hi, f), role, self.offsets).current(self.vsg, 0.0, vsd)

    def out(self, units, vsd, role=None):
        """Current of an output of `units` units (transistor `role`) with its drain vsd below VDD."""
        return units * self.i_unit * self._unit(vsd, role) / self._unit(self.vsg, self.diode)


def core_current(devices, vdd, table=TABLE, offsets=None):
    """I0 (the current of the mirror's diode M3, which is M1's) from the core's two relations
    for VX (module text), with each transistor as it is used (ekv.SourceFamily,
    lawmote.model.DEVICES): M1 one pair unit with its source on VX and its drain on
    D1 = VGC - VGS(MC1); M2 the pair's diode, fed by M4 (I0 times the mirror's ratio at
    VDD - VGN); M6 one stacked unit with its source on VX, fed by M5 (M I0 times the ratio at
    VDD - VGC); M7 one unit in triode carrying both. offsets: mismatch (see shifted).
    Returns (I0, VX, VGC, VGN, mirror)."""
    p, m, n = table["P"], table["M"], table["N"]
    m2 = shifted(devices["m2"].at(0.0), "M2", offsets)

    def m6(vx):
        return shifted(devices["m6"].at(vx), "M6", offsets).scaled(n)

    def mc1(d1):
        return shifted(devices["mc1"].at(d1), "MC1", offsets)

    def m7(vx):
        """M7 with its drain on VX: between the sweeps at two drain voltages."""
        f = np.clip((vx - M7_VD[0]) / (M7_VD[1] - M7_VD[0]), -1.0, 2.0)
        return shifted(ekv.blend(devices["m7_lo"].at(0.0), devices["m7_hi"].at(0.0), f), "M7", offsets)

    def m1(vx, d1):
        """M1's P units at source VX and drain D1: between the sweeps at two drain voltages."""
        lo, hi = devices["m1_lo"].at(vx), devices["m1_hi"].at(vx)
        f = np.clip((d1 - vx - M1_VDS[0]) / (M1_VDS[1] - M1_VDS[0]), -1.0, 2.0)
        return shifted(ekv.blend(lo, hi, f), "M1", offsets).scaled(p)

    def cascode(i0, mirror):
        # on the shared gate VGC: M6 (saturated, source on VX) carries I6 from M5, M7 (source
        # at VSS, drain on VX) carries I6 + I0
        vgc = 0.6
        for _ in range(4):
            i6 = mirror.out(8 * m, vdd - vgc, "M5")

            def m7_error(vx):
                return m7(vx).current(m6(vx).vg_sat(i6, vs=vx), 0.0, vx) - (i6 + i0)
            vx = brentq(m7_error, 1e-4, 0.5, xtol=1e-12)
            vgc = m6(vx).vg_sat(i6, vs=vx)
        return vx, vgc

    def pair(i0, vgc, mirror):
        # M2: diode, source at VSS; its drain (VGN, 4 to 7 Ut) still carries a reverse current
        vgn = 0.15
        for _ in range(4):
            i2 = mirror.out(8, vdd - vgn, "M4")
            vgn = brentq(lambda v: m2.current(v, 0.0, v) - i2, -0.3, 1.5, xtol=1e-12)
        vx, d1 = 0.07, 0.35
        for _ in range(100):                  # M1 at I0 with its source on VX; MC1 at I0 on VGC
            d1 = mc1(d1).vs_sat(vgc, i0)
            new = m1(vx, d1).vs_sat(vgn, i0)
            if abs(new - vx) < 1e-10:
                break
            vx = new
        return new, vgn

    def gap(ln_i0):
        i0 = math.exp(ln_i0)
        mirror = Mirror(devices, i0, 8, "M3", offsets)
        vx, vgc = cascode(i0, mirror)
        return vx - pair(i0, vgc, mirror)[0]

    lo, hi = math.log(1e-9), math.log(3e-6)
    if gap(lo) * gap(hi) > 0:
        raise ModelError("the core's two VX relations do not cross between 1 nA and 3 uA")
    i0 = math.exp(brentq(gap, lo, hi, xtol=1e-12))
    mirror = Mirror(devices, i0, 8, "M3", offsets)
    vx, vgc = cascode(i0, mirror)
    return i0, vx, vgc, pair(i0, vgc, mirror)[1], mirror


def buffer_output(vr, i_tail, vdd, devices, offsets=None, code=vtrim.MID_CODE):
    """VREF of the unity-gain buffer at a trim code. Each side (its selected stack under its
    upper device, taken as one device, between its sweeps at two drain voltages and over the
    tail's voltage; the unselected stacks carry nothing) carries its share of the tail in
    saturation, as the buffer's PMOS mirror and the coarse tree's leakage I_lk off VREF divide it.
    The mirror (8/4 um, taken as BUF_MIRROR PMOS units, Mirror) has M3 as the VR side's diode
    and M4's drain on VREF: M4 carries r(VREF) times M3's current, r the unit's current at
    VSD = VDD - VREF over its current at the diode's VSG (1 at equal drains, but for mismatch):
        I1 + I2 = I_tail,   I2 = r I1 - I_lk   ->   I1 = (I_tail + I_lk) / (1 + r).
    The VR side (FINE[k]) has its drain on the mirror's diode, VDD - VSG; the VFB side
    (COARSE[c]) on VREF. The VR side fixes the common source VS, and VREF is the gate voltage
    at which the VFB side carries I2 from VS:
        VS = Ut (vp_f(VR) - v(q(IC1))),   VREF = VT0_c + n_c (VS + Ut v(q(IC2))).
    Raises ModelError when a selected stack or the tree's leakage has no sweep."""
    fine, coarse = buffer_stacks(code)
    missing = [f"{name}_{end}" for name in (fine, coarse) for end in ("lo", "hi") if f"{name}_{end}" not in devices]
    if missing:
        raise ModelError(f"trim code {code}: no extraction sweep of {', '.join(missing)}")
    leak = tree_leak(devices, "vref")
    mirror = Mirror(devices, i_tail / 2, BUF_MIRROR, "BM3", offsets)
    vsg = mirror.vsg

    def r(vref):
        return mirror.out(BUF_MIRROR, vdd - vref, "BM4") / (i_tail / 2)

    def side(name, role, vs, vd):
        f = np.clip((vd - vs - BUF_VDS[0]) / (BUF_VDS[1] - BUF_VDS[0]), -1.0, 2.0)
        return shifted(ekv.blend(devices[name + "_lo"].at(vs), devices[name + "_hi"].at(vs), f), role, offsets)

    vs, vref = 0.2, vr + 0.06
    for _ in range(100):
        i1 = (i_tail + leak(vref)) / (1 + r(vref))
        new = side(fine, "B1", vs, vdd - vsg).vs_sat(vr, i1)
        vref = side(coarse, "B2", new, vref).vg_sat(r(vref) * i1 - leak(vref), new)
        if abs(new - vs) < 1e-10:
            break
        vs = new
    return vref


def solve(devices, temp_c, vdd, table=TABLE, offsets=None, code=vtrim.MID_CODE):
    """The model at one temperature, supply and VREF trim code from the extracted devices
    (name -> ekv.SourceFamily); offsets: mismatch of single transistors (see shifted)."""
    m9 = shifted(devices["m9"].at(0.0), "M9", offsets)
    i0, vx, _, _, mirror = core_current(devices, vdd, table, offsets)
    q = i0 / ekv.blend(devices["m7_lo"].at(0.0), devices["m7_hi"].at(0.0), 0.5).i_s   # Q = I0/IS7
    # M8 (X units of the diode's 8) into M9, less the fine tree's leakage off VR;
    # VR = VT0 + n Ut (2 q9 + ln q9), q9 from IC9
    leak = tree_leak(devices, "vr")
    vr = 0.5
    for _ in range(6):
        i9 = mirror.out(8 * table["X"], vdd - vr, "M8") - leak(vr)
        vr = m9.vg_sat(i9)
    ic9 = i9 / m9.i_s                              # = Q X / Y when IS9 = Y IS7 and nothing leaks
    i_tail = table["TAIL"] * mirror.out(8 * table["VBN_FEED"], vdd - VBN)
    vref = buffer_output(vr, i_tail, vdd, devices, offsets, code)
    i_mb = devices["mb"].at(0.0).current(vr)
    # MB into the bias bank's diode MD (MD_UNITS units); the delivered units at VIB
    bias = Mirror(devices, i_mb, table["MD_UNITS"], "MD")
    ibias = bias.out(table["BASE_UNITS"] + table["TRIM_CODE"], vdd - VIB)
    return Point(temp_c, i0, q, vx, ic9, vr, vref, ibias, i_tail)


def vref_codes(devices, point, vdd):
    """VREF at every trim code 0..31 at the point's temperature: the buffer alone changes with
    the code, on the point's VR and tail current."""
    return [buffer_output(point.vr, point.i_tail, vdd, devices, code=code) for code in range(2 ** vtrim.BITS)]


def nearest_code(vrefs, target=TARGET_V):
    """The code whose VREF (a list by code) is nearest the target; the lower code on a tie. No
    order or equal steps assumed."""
    return min(range(len(vrefs)), key=lambda code: (abs(vrefs[code] - target), code))


def trim_errors(temps, vref_by_code, target=TARGET_V, t_trim=T_TRIM):
    """The trim the model picks and what it leaves: vref_by_code[i] is VREF by code at temps[i].
    The code is the nearest the target at t_trim; err27 = |VREF(code, t_trim) - target| and
    errt = the largest |VREF(code, T) - target| over temps (V). Returns (code, err27, errt)."""
    at = [k for k, t in enumerate(temps) if t == t_trim]
    if not at:
        raise ModelError(f"no VREF at the trim's temperature {t_trim} C")
    code = nearest_code(vref_by_code[at[0]], target)
    return code, abs(vref_by_code[at[0]][code] - target), max(abs(v[code] - target) for v in vref_by_code)


def vref_sensitivities(devices, temp_c, vdd, table=TABLE, code=vtrim.MID_CODE, dvt=1e-3, dbeta=1e-2):
    """VREF's sensitivity to each transistor's offsets at one temperature and code, by central
    differences: {role: (dVREF/dVT, dVREF/(dbeta/beta))}, in V/V and V."""
    def vref(offset):
        return solve(devices, temp_c, vdd, table, offset, code).vref
    return {role: ((vref({role: (dvt, 0.0)}) - vref({role: (-dvt, 0.0)})) / (2 * dvt),
                   (vref({role: (0.0, dbeta)}) - vref({role: (0.0, -dbeta)})) / (2 * dbeta))
            for role in ROLES}


def sigma_parts(sens, code=vtrim.MID_CODE):
    """VREF's mismatch sigma (V) from sensitivities (vref_sensitivities) and each transistor's
    Pelgrom sigma, the draws independent: sigma^2 = sum over transistors of
    (dVREF/dVT sigma_VT)^2 + (dVREF/dbeta sigma_beta)^2. Returns (sigma, {role: part})."""
    parts = {}
    for role, (a_vt, a_beta) in sens.items():
        s_vt, s_beta = mismatch_sigma(role, code)
        parts[role] = math.hypot(a_vt * s_vt, a_beta * s_beta)
    return math.sqrt(sum(v * v for v in parts.values())), parts


def change_sigma(sens_t, sens_ref, code=vtrim.MID_CODE):
    """Sigma (V) of VREF(T) - VREF(T_ref) over the mismatch: what a trim at T_ref cannot take
    out. Each transistor's draw (dVT, dbeta) is taken the same at both temperatures, so it
    moves the change by the difference of its sensitivities:
        sigma^2 = sum ((a_vt(T) - a_vt(T_ref)) sigma_VT)^2 + ((a_beta(T) - a_beta(T_ref)) sigma_beta)^2.
    sens_t, sens_ref: vref_sensitivities at T and T_ref, over the same roles."""
    if set(sens_t) != set(sens_ref):
        raise ModelError(f"sensitivities over different transistors: {sorted(set(sens_t) ^ set(sens_ref))}")
    return sigma_parts({role: (a_vt - sens_ref[role][0], a_beta - sens_ref[role][1])
                        for role, (a_vt, a_beta) in sens_t.items()}, code)[0]


def vref_sigma(devices, temp_c, vdd, table=TABLE, code=vtrim.MID_CODE, dvt=1e-3, dbeta=1e-2):
    """VREF's mismatch sigma (V) at one temperature and code from each transistor's Pelgrom
    sigma and the model's own sensitivity to it (sigma_parts). Returns (sigma, {role: part})."""
    return sigma_parts(vref_sensitivities(devices, temp_c, vdd, table, code, dvt, dbeta), code)


def q_thesis(table=TABLE):
    """Q of the thesis's eq. 2.17 (weak-inversion pair, strong-inversion self-cascode)."""
    p, m, n = table["P"], table["M"], table["N"]
    return (math.log(p) / (2 * (m + 1)) * (math.sqrt(m / n) + math.sqrt(m / n + m + 1))) ** 2


# --- the extraction bench and the transistor sweep ----------------------------------------
def sweep_tags(devices=DEVICES):
    """(tag, name, source voltage) of every sweep: one per device and source voltage."""
    return [(f"{name}_{k}", name, vs) for name, spec in devices.items() for k, vs in enumerate(spec[3])]


def device_lines(tag, spec, vs, gate_node):
    """SPICE lines of one extraction sweep, its ammeter V<tag> in the drain lead (positive)."""
    pol, segments, drain, _ = spec
    kind = "sg13_lv_nmos" if pol == "n" else "sg13_lv_pmos"
    sizes = ", ".join(sorted({f"{w:g}/{l:g} ng={ng}" for w, l, ng in segments}))
    lines = [f"* {tag}: {len(segments)} segments in series ({sizes} um) {kind}, drain {drain}, source {vs:g} V"]
    gate, drain_node = gate_node, f"d_{tag}"
    if pol == "p" and drain == "diode":   # source, bulk on the sweep; gate = drain, at VSS via V<tag>
        lines.append(f"V{tag} {drain_node} 0 0")
        top, bottom, bulk, gate = drain_node, gate_node, gate_node, drain_node
    elif pol == "p":   # source, bulk on the sweep, gate at VSS; drain a fixed voltage below the source
        lines.append(f"E_{tag} e_{tag} 0 {gate_node} 0 1")
        lines.append(f"VD_{tag} e_{tag} dd_{tag} {drain:g}")
        lines.append(f"V{tag} {drain_node} dd_{tag} 0")
        top, bottom, bulk, gate = drain_node, gate_node, gate_node, "0"
    else:
        source = "0"
        if vs:
            source = f"s_{tag}"
            lines.append(f"VS_{tag} {source} 0 {vs:g}")
        if drain == "diode":       # gate = drain on the sweep through V<tag>
            lines.append(f"V{tag} {gate_node} {drain_node} 0")
            gate = drain_node
        else:                      # drain held a fixed voltage above the source
            lines.append(f"VD_{tag} dd_{tag} 0 {vs + drain:g}")
            lines.append(f"V{tag} dd_{tag} {drain_node} 0")
        top, bottom, bulk = drain_node, source, "0"
    nodes = [top] + [f"{tag}_{k}" for k in range(1, len(segments))] + [bottom]
    for k, (w, l, ng) in enumerate(segments):
        lines.append(f"X{tag}_{k + 1} {nodes[k]} {gate} {nodes[k + 1]} {bulk} {kind} "
                     f"w={w:g}u l={l:g}u ng={ng} m=1")
    return lines


def leak_lines(gate_node):
    """SPICE lines of one level of a selection tree, off (TREE_LEAK): its drains on the swept
    line through the ammeter Vtree_leak, its sources at TREE_SOURCE_V (the tail node), gates and
    bulk at VSS."""
    lines = ["* tree_leak: one level of a trim selection tree, off: "
             + ", ".join(f"{k} {w:g}/{l:g} um" for k, (w, l) in TREE_LEAK.items())
             + f"; drains on the sweep, sources at the tail's {TREE_SOURCE_V:g} V",
             f"Vtree_leak {gate_node} d_tree_leak 0",
             f"Vtree_src s_tree_leak 0 {TREE_SOURCE_V:g}"]
    lines += [f"Xtree_leak_{k} d_tree_leak 0 s_tree_leak 0 sg13_lv_nmos w={w:g}u l={l:g}u ng=1 m=1"
              for k, (w, l) in TREE_LEAK.items()]
    return lines


def extraction_deck(header, temps=TEMPS, sweep=SWEEP, devices=DEVICES, name="extract", guess=False, leak=False):
    """The deck of one set of sweeps on one gate line: a DC sweep a temperature, each written
    as a plot of <name>.raw. guess: the inner nodes of each NMOS stack that is not a diode start
    the operating point at its source voltage (the guess alone, not the solution). leak: the
    tree's leakage is swept on the same line (leak_lines)."""
    lo, hi, step = sweep
    out = ["* Lawmote model: specific-current extraction sweeps, one per device (generated by lawmote/model.py)",
           f".include {header}", "VG g 0 0"]
    for tag, device, vs in sweep_tags(devices):
        out += device_lines(tag, devices[device], vs, "g")
        pol, segments, drain, _ = devices[device]
        if guess and pol == "n" and drain != "diode" and len(segments) > 1:
            out.append(".nodeset " + " ".join(f"v({tag}_{k})={vs:g}" for k in range(1, len(segments))))
    names = " ".join(f"i(v{tag})" for tag, _, _ in sweep_tags(devices))
    if leak:
        out += leak_lines("g")
        names += " i(vtree_leak)"
    out += [".control", "set num_threads=1", "set appendwrite"]
    for t in temps:
        out += [f"option temp={t}", f"dc vg {lo:g} {hi:g} {step:g}", f"write {name}.raw {names}"]
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"


def circuit_parts(root):
    """The whole circuit over temperature: the title, the circuit above the sign-off's cells
    (the levels lawmote_open and lawmote, the wiring between the blocks and the top's share of
    the leaves' inner nets from make wires) and
    the control (a DC sweep of temperature from -20 C upward)."""
    circuit = f"""\
.include {root / 'netlist' / 'lawmote_open.sp'}
.include {root / 'netlist' / 'lawmote.sp'}
.include {root / 'build' / 'wires' / 'lawmote_wires.sp'}
.include {root / 'build' / 'wires' / 'lawmote_inner.sp'}
VDD vdd 0 {{vdd}}
* EN: high in DC (the sweep); in the settle transient low at t = 0, rising at 1 us
VEN ens 0 DC {{vdd}} PWL(0 0 1u 0 1.001u {{vdd}})
REN ens en 1k
RT2 vdd trim2 1k
RT1 trim1 0 1k
RT0 trim0 0 1k
* VREF trim at the mid code 15 (VTRIM3..VTRIM0 high, VTRIM4 low): the untrimmed VREF, at
* which every row is taken
RV4 vtrim4 0 1k
RV3 vdd vtrim3 1k
RV2 vdd vtrim2 1k
RV1 vdd vtrim1 1k
RV0 vdd vtrim0 1k
XDUT vdd 0 en trim0 trim1 trim2 vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vref ibias lawmote
XW 0 xdut.xo.eni xdut.xo.enb xdut.xo.vgp xdut.xo.vr xdut.xo.vbn vref ibias en trim0 trim1 trim2 vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 lawmote_wires
CL vref 0 2p
VIB ibias 0 0.5
* Newton's budget for the operating point and each sweep point, as the drift bench's
.option itl1=1000 itl2=1000"""
    control = """\
.control
set num_threads=1
save v(vref) v(xdut.xo.vr) v(xdut.xo.vgp) i(vib) i(vdd)
dc temp -20 85 1
write circuit.raw v(vref) v(xdut.xo.vr) v(xdut.xo.vgp) i(vib) i(vdd)
.endc"""
    return ("* Lawmote model: the whole circuit over temperature (generated by lawmote/model.py)",
            circuit.splitlines(), control.splitlines())


def circuit_deck(header, netlist, root, guesses=()):
    """The analysis pass of the circuit deck, as lawmote.settled composes it: the sign-off's
    header and cells ($SIGNOFF_NETLIST, each leaf from its extracted layout), the parts above,
    and the settle pass's guesses. The sweep's first point at -20 C starts Newton from every
    node's voltage at the end of a settle transient at -20 C (lawmote.settled, review R24)."""
    title, circuit, control = circuit_parts(root)
    return settled.compose(title, header, netlist, circuit, control, (), guesses)


def run_circuit(header, netlist, root, folder):
    """The circuit deck in two passes (lawmote.settled): settle at -20 C, then the sweep."""
    title, circuit, control = circuit_parts(root)
    try:
        return settled.two_pass(title, header, netlist, circuit, control, folder, "circuit",
                                settle_temp=-20)
    except settled.SettleError as e:
        raise ModelError(str(e)) from e


def run_ngspice(deck, folder, name):
    """Run the deck as <name>.sp in the folder (lawmote.settled.run_ngspice)."""
    try:
        return settled.run_ngspice(deck, folder, name)
    except settled.SettleError as e:
        raise ModelError(str(e)) from e


def read_extraction(path, temps=TEMPS, devices=DEVICES):
    """{temp: {device: ekv.SourceFamily}} from the extraction raw file (a plot a temperature)."""
    tags = sweep_tags(devices)
    out = {}
    for k, temp in enumerate(temps):
        data = raw.read(path, [f"i(v{tag})" for tag, _, _ in tags], plot=k)
        vg = data["axis"]
        found = {}
        for tag, name, vs in tags:
            pol, _, drain, _ = devices[name]
            i_d = data[f"i(v{tag})"]    # the sweep is VG, or the source-gate voltage of a PMOS
            if drain == "diode":
                vd = vg
            else:
                vd = np.full(vg.shape, vs + drain)
            # the channel's current only: the junctions' leakage, the sweep's smallest current
            # (the gate far below the threshold), taken off and the points kept well above it
            # and past it (below it a wide device's gate-induced drain leakage rises as the gate
            # falls under its source); a diode's drain above its source
            low = int(np.argmin(np.abs(i_d)))
            leak = float(np.abs(i_d[low]))
            i_d = i_d - leak
            keep = (i_d > max(CURRENT_FLOOR, 10 * leak)) & (vd > vs + 0.01) & (np.arange(vg.size) > low)
            n = ekv.SourceFamily(found[N_FROM[name]]).at(0.0).n if name in N_FROM else None
            try:
                found.setdefault(name, {})[vs] = ekv.extract(vg[keep], i_d[keep], temp, vd=vd[keep], vs=vs, n=n,
                                                           ic_range=FIT_IC[name])
            except ekv.ExtractionError as err:
                raise ModelError(f"{path}: {tag} at {temp} C: {err}") from None
        out[temp] = {name: ekv.SourceFamily(by_vs) for name, by_vs in found.items()}
    return out


def read_params(folder, temps=TEMPS, decks=DECKS):
    """{temp: {device: ekv.SourceFamily, "tree_leak": Leak}} of every deck's raw file in the
    run folder, merged."""
    out = {t: {} for t in temps}
    for name, devices, _, _, leak in decks:
        path = Path(folder) / f"{name}.raw"
        for t, found in read_extraction(path, temps, devices).items():
            out[t].update(found)
        for k, t in enumerate(temps if leak else ()):
            data = raw.read(path, ["i(vtree_leak)"], plot=k)
            out[t]["tree_leak"] = Leak(data["axis"], data["i(vtree_leak)"])
    return out


def read_circuit(path):
    """The circuit's sweep over temperature, in rising temperature."""
    data = raw.read(path, ["v(vref)", "v(xdut.xo.vr)", "i(vib)"])
    rising = np.argsort(data["axis"])
    return {"temp_c": data["axis"][rising], "vref_v": data["v(vref)"][rising],
            "vr_v": data["v(xdut.xo.vr)"][rising], "ibias_na": 1e9 * data["i(vib)"][rising]}


def compare(points, circuit):
    """Largest |model - transistors| of VREF and of VR over the model's temperatures, in mV."""
    rows = []
    for p in points:
        k = int(np.flatnonzero(np.isclose(circuit["temp_c"], p.temp_c))[0]) \
            if np.any(np.isclose(circuit["temp_c"], p.temp_c)) else None
        if k is None:
            raise ModelError(f"the transistor sweep has no point at {p.temp_c} C")
        rows.append((p, circuit["vref_v"][k], circuit["vr_v"][k], circuit["ibias_na"][k]))
    err = max(abs(p.vref - v) for p, v, _, _ in rows) * 1e3
    err_vr = max(abs(p.vr - v) for p, _, v, _ in rows) * 1e3
    return rows, err, err_vr


def bench(folder):
    """The command bench: extraction sweeps, the model, and the transistors over temperature."""
    folder = Path(folder)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
    root = Path.cwd()
    for name, devices, sweep, guess, leak in DECKS:
        run_ngspice(extraction_deck(header, TEMPS, sweep, devices, name, guess, leak), folder, name)
    run_circuit(header, netlist, root, folder)
    params = read_params(folder)
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    points = [solve(params[t], t, vdd) for t in TEMPS]      # at the mid code, as the circuit deck
    circuit = read_circuit(folder / "circuit.raw")
    rows, err, err_vr = compare(points, circuit)
    at27 = next(p for p in points if p.temp_c == 27)
    by_code = [vref_codes(params[p.temp_c], p, vdd) for p in points]
    code, err27, errt = trim_errors(TEMPS, by_code)
    result = {
        "corner": os.environ.get("SIGNOFF_CORNER"), "vdd": float(os.environ.get("SIGNOFF_VDD", "nan")),
        "temp_c": [p.temp_c for p in points],
        "vref_model_v": [p.vref for p in points], "vref_sim_v": [float(r[1]) for r in rows],
        "vr_model_v": [p.vr for p in points], "vr_sim_v": [float(r[2]) for r in rows],
        "ibias_model_na": [1e9 * p.ibias for p in points], "ibias_sim_na": [float(r[3]) for r in rows],
        "i0_model_na": [1e9 * p.i0 for p in points], "q_model": [p.q for p in points],
        "ic9_model": [p.ic9 for p in points], "vx_model_mv": [1e3 * p.vx for p in points],
        "vref_err_mv": err, "vr_err_mv": err_vr,
        "mid_code": vtrim.MID_CODE,
        "vref_by_code_model_v": by_code,
        "trim": {"target_v": TARGET_V, "temp_c": T_TRIM, "code": code, "err27_mv": 1e3 * err27,
                 "errt_mv": 1e3 * errt,
                 "about": "vref_by_code_model_v[i][code] is VREF at temp_c[i]; the code nearest "
                          "target_v at temp_c; errt the largest |VREF(code, T) - target_v| over temp_c"},
        "params": {t: {name: d.as_dict() for name, d in params[t].items()} for t in TEMPS},
        "sweep": {"temp_c": circuit["temp_c"].tolist(), "vref_v": circuit["vref_v"].tolist(),
                  "ibias_na": circuit["ibias_na"].tolist()},
        "transistors": "whole circuit (lawmote_open, lawmote) on the sign-off's cells: "
                       "lawmote_ref as $SIGNOFF_NETLIST gives it, DC sweep -20..85 C from a settled transient, "
                       "at the mid trim code",
        "model": "lawmote/model.py",
    }
    (folder / "model.json").write_text(json.dumps(result, indent=1))
    figures = [("vref_err_mv", err), ("vr_err_mv", err_vr), ("vref_model_v", at27.vref),
               ("ibias_model_na", 1e9 * at27.ibias), ("q_model", at27.q), ("ic9_model", at27.ic9),
               ("ibias_min_na", float(np.min(circuit["ibias_na"]))),
               ("trim_code_model", code), ("trim_err27_mv_model", 1e3 * err27), ("trim_errt_mv_model", 1e3 * errt)]
    return figures


# --- make model: the model's figures at one corner, supply and duty ------------------------
SEED_VREF = re.compile(r"^\|\s*VREF[^|]*\|\s*[0-9.]+ mV\s*\|\s*([0-9.]+) mV\s*\|")
SEED_HEAD = re.compile(r"^## .*: (\d+) fixed seeds of the (\w+) bench")


def signoff_sim(config, bench_name, corner, vdd, out, jobs=1):
    """One bench at one corner and supply through signoff sim; its run folders. signoff sim
    exits non-zero when a row it judges is missed (the tt-only rows at another corner), so the
    run is taken as good when every run folder printed its figures, and fails otherwise."""
    cmd = ["signoff", "sim", config, bench_name, "--corner", corner, "--at", f"vdd={vdd:g}",
           "-j", str(jobs), "--out", str(out)]
    done = subprocess.run(cmd, capture_output=True, text=True)
    folders = sorted(p for p in (Path(out) / "spec" / bench_name).glob("*") if p.is_dir())
    if not folders:
        raise ModelError(f"{' '.join(cmd)} made no run folder (exit {done.returncode}):\n{done.stdout[-800:]}{done.stderr[-800:]}")
    return folders, done.stdout


def corner_vdd(corner, limits=Path("signoff/lawmote.limits.toml")):
    """The corner's own supply from the locked corners."""
    import tomllib
    for c in tomllib.loads(limits.read_text())["corner"]:
        if c["name"] == corner:
            return float(c["vdd"])
    raise ModelError(f"{limits}: no corner {corner!r}")


def seed_sigma(corner, path=Path("docs/mismatch.md")):
    """(sigma of VREF in mV, samples, bench) of the transistors' fixed-seed record at the
    corner (`make mismatch CORNER=`, its section of docs/mismatch.md), or None."""
    if not path.is_file():
        return None
    text = path.read_text()
    begin, end = f"<!-- mismatch:{corner}:begin -->", f"<!-- mismatch:{corner}:end -->"
    if begin not in text or end not in text:
        return None
    head = sigma = None
    for line in text.split(begin, 1)[1].split(end, 1)[0].splitlines():
        head = head or SEED_HEAD.match(line)
        sigma = sigma or SEED_VREF.match(line)
    if not (head and sigma):
        return None
    return float(sigma.group(1)), int(head.group(1)), head.group(2)


def report(corner, vdd, duty, out, t_on, n_wakes):
    """The model's figures at a corner, supply and duty (make model); returns the record."""
    from . import wake                      # the noise and wake-cycle estimates
    out = Path(out)
    runs = {}
    folders, _ = signoff_sim("signoff/lawmote.toml", "model", corner, vdd, out / "model")
    run = folders[0]
    record = json.loads((run / "model.json").read_text())
    params = read_params(run)
    points = [solve(params[t], t, vdd) for t in TEMPS]
    at27 = next(p for p in points if p.temp_c == 27)
    sigma, parts = vref_sigma(params[27], 27, vdd)
    # trimmed: the model's own code at 27 C, and the mismatch of VREF's change from 27 C to
    # either end of the temperature range, which that trim leaves
    by_code = [vref_codes(params[p.temp_c], p, vdd) for p in points]
    code, err27, errt = trim_errors(TEMPS, by_code)
    ends = (TEMPS[0], TEMPS[-1])
    sens = {t: vref_sensitivities(params[t], t, vdd, code=code) for t in (T_TRIM, *ends)}
    change = {t: change_sigma(sens[t], sens[T_TRIM], code) for t in ends}
    runs["model"] = f"signoff sim signoff/lawmote.toml model --corner {corner} --at vdd={vdd:g}"
    noise_dirs, _ = signoff_sim("noise/lawmote_noise.toml", "noise", corner, vdd, out / "noise")
    f, psd = wake.read_noise(noise_dirs[0] / "noise.raw")
    noise = wake.wake_noise(f, psd, duty, t_on, n_wakes)
    total_uv = wake.band_rms_uv(f, psd, float(f[0]), float(f[-1]))
    runs["noise"] = f"signoff sim noise/lawmote_noise.toml noise --corner {corner} --at vdd={vdd:g}"
    # the settle rows' temperatures (-20, 27, 85 C), one ngspice run each, side by side; the run at
    # the corner's own temperature alone, which signoff sim adds, repeats one of them
    settle_dirs, _ = signoff_sim("signoff/lawmote.toml", "settle", corner, vdd, out / "settle", jobs=3)
    settle_dirs = [d for d in settle_dirs if "temp_" in d.name]
    if not settle_dirs:
        raise ModelError(f"{out / 'settle'}: no settle run at the rows' temperatures")
    runs["settle"] = f"signoff sim signoff/lawmote.toml settle --corner {corner} --at vdd={vdd:g}"
    supply = []
    for folder in settle_dirs:
        got = measure.printed(folder, ("run.log", "post.log"))
        missing = [k for k in ("q_wake_pc", "idd_off_na", "idd_ua", "ibias_na") if k not in got]
        if missing:
            raise ModelError(f"{folder}: the settle run printed no {', '.join(missing)}")
        temp = float(re.search(r"temp_(-?\d+)", folder.name).group(1))
        i_avg = wake.average_current_na(got["q_wake_pc"] * 1e-12, got["idd_off_na"] * 1e-9, duty, t_on,
                                        i_on_a=(got["idd_ua"] * 1e-6 + got["ibias_na"] * 1e-9))
        supply.append({"temp_c": temp, "q_wake_pc": got["q_wake_pc"], "idd_off_na": got["idd_off_na"],
                       "idd_ua": got["idd_ua"], "i_avg_na": i_avg})
    supply.sort(key=lambda r: r["temp_c"])
    static = wake.static_error({corner: ([p.temp_c for p in points], [p.vref for p in points])}, sigma, t_ref=27.0)
    trimmed = wake.static_error({corner: ([p.temp_c for p in points], [v[code] for v in by_code])},
                                max(change.values()), about=TARGET_V)
    seeds = seed_sigma(corner)
    result = {
        "corner": corner, "vdd": vdd, "duty": duty, "t_on_s": t_on, "n_wakes": n_wakes,
        "temp_c": [p.temp_c for p in points],
        "vref_model_v": [p.vref for p in points], "vref_transistors_v": record["vref_sim_v"],
        "ibias_model_na": [1e9 * p.ibias for p in points], "vref_err_mv": record["vref_err_mv"],
        "vref_27_v": at27.vref, "ibias_27_na": 1e9 * at27.ibias, "i0_27_na": 1e9 * at27.i0,
        "q_27": at27.q, "ic9_27": at27.ic9,
        "sigma_mv": 1e3 * sigma, "sigma_parts_mv": {k: 1e3 * v for k, v in parts.items()},
        "sigma_300_mv": seeds[0] if seeds and seeds[1] == 300 else None,
        "sigma_seeds": ({"mv": seeds[0], "samples": seeds[1], "bench": seeds[2], "record": "docs/mismatch.md"}
                        if seeds else None),
        "trim": {"code": code, "target_v": TARGET_V, "err27_mv": 1e3 * err27, "errt_mv": 1e3 * errt,
                 "vref_code_v": [v[code] for v in by_code],
                 "change_sigma_mv": {f"{t:g}": 1e3 * v for t, v in change.items()},
                 "vref_27_by_code_v": by_code[TEMPS.index(T_TRIM)]},
        "noise_uv_rms": total_uv,
        "wake": {"wake_to_wake_uv_rms": noise.wake_uv, "wander_uv_rms": noise.wander_uv,
                 "noise_uv_rms": noise.total_uv, "period_us": noise.period_s * 1e6,
                 "static_spread_uv": static.spread_uv, "static_mismatch_3sigma_uv": static.mismatch_uv,
                 "static_uv": static.total_uv,
                 "threshold_error_uv": static.total_uv + 3 * noise.total_uv,
                 "static_trim_spread_uv": trimmed.spread_uv, "static_trim_mismatch_3sigma_uv": trimmed.mismatch_uv,
                 "static_trim_uv": trimmed.total_uv,
                 "threshold_error_trim_uv": trimmed.total_uv + 3 * noise.total_uv},
        "supply": supply,
        "i_avg_na": max(r["i_avg_na"] for r in supply),
        "runs": runs,
    }
    out.mkdir(parents=True, exist_ok=True)
    (out.parent / f"{corner}.json").write_text(json.dumps(result, indent=1))
    return result


def print_report(r):
    print(f"# Lawmote model at {r['corner']}, VDD = {r['vdd']:g} V, duty {r['duty']:g} "
          f"(generated by lawmote/model.py; runs: {'; '.join(r['runs'].values())})")
    print("# temp_C  VREF_model_V  VREF_transistors_V  IBIAS_model_nA   (model; transistors: whole "
          "circuit with lawmote_ref extracted)")
    for t, vm, vs, ib in zip(r["temp_c"], r["vref_model_v"], r["vref_transistors_v"], r["ibias_model_na"]):
        print(f"  {t:6.0f}  {vm:.5f}  {vs:.5f}  {ib:7.2f}")
    s = r["sigma_seeds"]
    seeds = (f"{s['mv']:.2f} mV over {s['samples']} fixed seeds of the {s['bench']} bench at {r['corner']} "
             f"(transistors, docs/mismatch.md)" if s else f"no fixed-seed record at {r['corner']}")
    w, t = r["wake"], r["trim"]
    lines = [
        ("model vref_err_mv", r["vref_err_mv"], "largest |model - transistors| over -20..85 C"),
        ("model vref_27_v", r["vref_27_v"], ""), ("model ibias_27_na", r["ibias_27_na"], "trim code 4"),
        ("model i0_27_na", r["i0_27_na"], "core current"), ("model q_27", r["q_27"], "I0/IS7"),
        ("model ic9_27", r["ic9_27"], "M9's inversion coefficient"),
        ("model sigma_mv", r["sigma_mv"], f"VREF mismatch from the Pelgrom figures; beside: {seeds}"),
        ("model noise_uv_rms", r["noise_uv_rms"], "output noise over the .noise sweep (estimate from .noise)"),
        ("model wake_to_wake_uv_rms", w["wake_to_wake_uv_rms"], "independent between wakes (estimate from .noise)"),
        ("model wander_uv_rms", w["wander_uv_rms"], "flicker, correlated between wakes (estimate from .noise)"),
        ("model static_uv", w["static_uv"], "untrimmed (mid code): spread about VREF(27 C) + 3 sigma mismatch"),
        ("model threshold_error_uv", w["threshold_error_uv"], "untrimmed static + 3 x the wake noise"),
        ("model trim_code", t["code"], f"VREF trim code nearest {t['target_v']:.3f} V at 27 C (mid code {vtrim.MID_CODE})"),
        ("model trim_err27_mv", t["err27_mv"], "|VREF(code, 27 C) - target|: the model's own trim step left"),
        ("model trim_errt_mv", t["errt_mv"], "largest |VREF(code, T) - target| over -20..85 C"),
        ("model trim_change_sigma_mv", max(t["change_sigma_mv"].values()),
         "mismatch of VREF(T) - VREF(27 C) at -20 or 85 C, the larger: what the 27 C trim leaves"),
        ("model static_trim_uv", w["static_trim_uv"], "trimmed: largest |VREF(code, T) - target| + 3 sigma of that change"),
        ("model threshold_error_trim_uv", w["threshold_error_trim_uv"], "trimmed static + 3 x the wake noise"),
    ]
    for name, value, about in lines:
        print(f"{name} = {value:.6g}" + (f"    # {about}" if about else ""))
    for row in r["supply"]:
        print(f"model i_avg_na = {row['i_avg_na']:.6g}    # at {row['temp_c']:g} C: q_wake {row['q_wake_pc']:.3g} pC, "
              f"off {row['idd_off_na']:.3g} nA, period {w['period_us']:.0f} us (transistors, settle bench)")


def _parser():
    p = argparse.ArgumentParser(prog="python -m lawmote.model", description=__doc__.split("\n")[0])
    sub = p.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("bench", help="the sign-off's command bench (works in $SIGNOFF_DIR)")
    b.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    r = sub.add_parser("report", help="make model: the model's figures at a corner, supply and duty")
    r.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    r.add_argument("--vdd", type=float, help="supply in V (default: the corner's own)")
    r.add_argument("--duty", type=float, default=1e-3)
    r.add_argument("--t-on", type=float, default=3e-6, help="on-time per wake, s (default 3e-6)")
    r.add_argument("--wakes", type=float, default=1e4, help="wakes observed (default 1e4)")
    r.add_argument("--out", default="build/model", help="run folders OUT/CORNER/, the record OUT/CORNER.json")
    return p


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        if args.cmd == "bench":
            if not args.dir:
                raise ModelError("no run folder: set SIGNOFF_DIR or give --dir")
            figures = bench(args.dir)
        else:
            vdd = args.vdd if args.vdd is not None else corner_vdd(args.corner)
            print_report(report(args.corner, vdd, args.duty, Path(args.out) / args.corner, args.t_on, args.wakes))
            return 0
    except (ModelError, raw.RawFileError, ValueError) as err:
        print(f"lawmote.model: {err}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            print(f"lawmote.model: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
