"""EKV charge relations and the specific-current extraction of a MOS device.

The charge-based EKV model (thesis "Low-power and compact CMOS design of a voltage reference
circuit with thermal compensation for digital pixel sensors for X-ray imagers in 65 nm
technology", section 2.3) normalises currents to the specific current

    IS = 2 n mu Cox Ut^2 W/L

and voltages to the thermal voltage Ut = kT/q. With q the inversion charge at one end of the
channel, normalised so that weak inversion is q << 1 and strong inversion q >> 1,

    i  = q^2 + q                      (forward or reverse normalised current)
    vp - v = 2 q + ln q               (v the source or drain voltage over Ut)
    vp = (VG - VT0) / (n Ut)          (pinch-off voltage over Ut, bulk-referenced)

and the drain current is  ID = IS (i_f - i_r),  i_f from the source end, i_r from the drain.
In saturation i_r vanishes and the inversion coefficient IC = ID/IS = i_f. Two limits:
weak inversion  ID = IS exp(vp - vs)  (q -> i, ln q dominates: the exponential), strong
inversion  ID = IS (vp - vs)^2 / 4  (the square law, since q -> (vp - vs)/2).

Transconductance efficiency in saturation:  gm n Ut / ID = 1 / (q + 1), which is 1 in weak
inversion and 1/sqrt(IC) in strong inversion; the two asymptotes cross at IC = 1.

Extraction (``extract``): from a swept device in saturation (gate voltage VG, drain current
ID, source and bulk at 0), n comes from the weak-inversion plateau of gm/ID, IS from the
crossing of the weak- and strong-inversion asymptotes of gm/ID, and VT0 from the pinch-off
point vp = 0, that is the gate voltage where q = Q_PINCH (2q + ln q = 0, IC = 0.608). These
first estimates are then refined together by least squares on VG(ID) over the inversion
range the device is used in, so that the three parameters reproduce the measured gate
voltage there; a sweep that does not reach weak inversion, or a current that is not a rising
function of the gate voltage, raises.
"""

from __future__ import annotations

import math

import numpy as np
from scipy.optimize import least_squares

K_OVER_Q = 8.617333262e-5      # Boltzmann constant over the electron charge, V/K
ZERO_C = 273.15


class ExtractionError(ValueError):
    """A sweep that cannot give EKV parameters (wrong axis, no weak inversion, garbled)."""


def thermal_voltage(temp_c):
    """Ut = kT/q in V at temp_c in degrees Celsius."""
    return K_OVER_Q * (np.asarray(temp_c, dtype=float) + ZERO_C)


def q_from_ic(ic):
    """Normalised charge from a normalised current: the root of q^2 + q = ic."""
    ic = np.asarray(ic, dtype=float)
    if np.any(ic < 0):
        raise ValueError("a normalised current is never negative")
    return 2.0 * ic / (1.0 + np.sqrt(1.0 + 4.0 * ic))   # (sqrt(1 + 4 ic) - 1)/2, exact when small


def ic_from_q(q):
    """i = q^2 + q."""
    q = np.asarray(q, dtype=float)
    return q * q + q


def v_from_q(q):
    """vp - v = 2 q + ln q, in units of Ut."""
    q = np.asarray(q, dtype=float)
    return 2.0 * q + np.log(q)


def q_from_v(v):
    """Inverse of vp - v = 2 q + ln q: Newton's method on x = ln q, where
    f(x) = 2 e^x + x - v is convex and rising, so the iteration converges from any start."""
    v = np.asarray(v, dtype=float)
    x = np.where(v < 1.0, v, np.log(np.maximum(v, 1.0) / 2.0))
    for _ in range(60):
        ex = np.exp(x)
        step = (2.0 * ex + x - v) / (2.0 * ex + 1.0)
        x = x - step
        if np.all(np.abs(step) < 1e-13):
            break
    return np.exp(x)


def ic_from_v(v):
    """Normalised current from vp - v (in units of Ut)."""
    return ic_from_q(q_from_v(v))


def specific_current(n, mu_cox, w, l, temp_c):
    """IS = 2 n mu Cox Ut^2 W/L, in A (mu_cox in A/V^2)."""
    return 2.0 * n * mu_cox * thermal_voltage(temp_c) ** 2 * w / l


Q_PINCH = float(q_from_v(0.0))            # 2q + ln q = 0: q = 0.4263
IC_PINCH = float(ic_from_q(Q_PINCH))      # 0.6080


class Device:
    """One device (or a series stack taken as one) by its EKV parameters at one temperature:
    VT0 in V, IS in A, n, and the temperature. Voltages are bulk-referenced, in V."""

    def __init__(self, vt0, i_s, n, temp_c):
        self.vt0, self.i_s, self.n, self.temp_c = float(vt0), float(i_s), float(n), float(temp_c)
        self.ut = float(thermal_voltage(temp_c))

    def vp(self, vg):
        """Pinch-off voltage over Ut."""
        return (vg - self.vt0) / (self.n * self.ut)

    def current(self, vg, vs=0.0, vd=None):
        """Drain current ID = IS (i_f - i_r); vd None is saturation (i_r = 0)."""
        i_f = ic_from_v(self.vp(vg) - vs / self.ut)
        i_r = 0.0 if vd is None else ic_from_v(self.vp(vg) - vd / self.ut)
        return self.i_s * (i_f - i_r)

    def vg_sat(self, i_d, vs=0.0):
        """Gate voltage that carries i_d in saturation with the source at vs:
        VG = VT0 + n (VS + Ut (2q + ln q)), q from IC = i_d/IS."""
        q = q_from_ic(i_d / self.i_s)
        return self.vt0 + self.n * (vs + self.ut * v_from_q(q))

    def vs_sat(self, vg, i_d):
        """Source voltage at which the device carries i_d in saturation at gate vg."""
        q = q_from_ic(i_d / self.i_s)
        return self.ut * (self.vp(vg) - v_from_q(q))

    def v_from_end(self, vg, i):
        """Terminal voltage at which the normalised end current (q^2 + q at that end) is i."""
        return self.ut * (self.vp(vg) - v_from_q(q_from_ic(i)))

    def scaled(self, ratio):
        """The same device with IS times ratio (ratio units in parallel, 1/ratio in series)."""
        return Device(self.vt0, self.i_s * ratio, self.n, self.temp_c)

    def as_dict(self):
        return {"vt0_v": self.vt0, "is_a": self.i_s, "n": self.n, "temp_c": self.temp_c}


def blend(a, b, f):
    """The device a fraction f of the way from a to b (VT0, ln IS and n linear in f)."""
    return Device(a.vt0 + f * (b.vt0 - a.vt0), math.exp(math.log(a.i_s) + f * math.log(b.i_s / a.i_s)),
                  a.n + f * (b.n - a.n), a.temp_c)


class SourceFamily:
    """One device swept at several source voltages: its EKV parameters interpolated linearly
    in the source voltage (VT0, ln IS and n), and extrapolated linearly beyond the ends by at
    most one span (a root search may try far-off voltages)."""

    def __init__(self, by_vs):
        if not by_vs:
            raise ValueError("a source family needs at least one sweep")
        self.vs = np.array(sorted(by_vs))
        self.devices = [by_vs[v] for v in self.vs]

    def at(self, vs):
        """The device at source voltage vs; beyond the swept ends by at most one span."""
        if len(self.devices) == 1:
            return self.devices[0]
        k = int(np.clip(np.searchsorted(self.vs, vs) - 1, 0, len(self.vs) - 2))
        f = (vs - self.vs[k]) / (self.vs[k + 1] - self.vs[k])
        return blend(self.devices[k], self.devices[k + 1], float(np.clip(f, -1.0, 2.0)))

    def as_dict(self):
        return {f"{v:g}": d.as_dict() for v, d in zip(self.vs, self.devices)}


def gm_over_id(vg, i_d):
    """gm/ID = d ln ID / d VG, by central differences on the sweep's own points."""
    vg, i_d = _sweep(vg, i_d)
    return np.gradient(np.log(i_d), vg)


def extract(vg, i_d, temp_c, vd=None, vs=0.0, ic_range=(0.01, 30.0), wi_ic=0.1, n=None):
    """VT0, IS and n of a device from a gate sweep (bulk at 0, source at vs).

    vg: gate voltage, strictly rising (V); i_d: drain current (A), positive and rising.
    vd: drain voltage at each point (V), or None for a device held in saturation; a
        diode-connected sweep gives vd = vg, and its reverse current i_r (which matters where
        VD - VS is only a few Ut) is then part of the fit.
    vs: the source voltage (V, bulk-referenced) the sweep holds. The parameters are those of
        the bulk-referenced relations near that source voltage: this kit's devices follow
        exp(-VS/Ut) only roughly (a 8/4 um device's weak-inversion current falls about 10 %
        less steeply with VS), so a device whose source sits above the bulk in the circuit is
        swept there (see SourceFamily).
    ic_range: the inversion coefficients over which the least-squares refinement fits the
        gate voltage.
    wi_ic: the sweep must go below this inversion coefficient (weak inversion: at IC = 0.1,
        gm n Ut/ID is 0.92 of its plateau), and must reach IC = 3, so that both asymptotes
        of gm/ID are seen.
    n: the slope factor when it is known from another sweep of the same device (a triode
        sweep, whose weak-inversion plateau is not the saturated one, fits VT0 and IS only).
    Returns a Device. Raises ExtractionError on a sweep it cannot read.
    """
    vg, i_d = _sweep(vg, i_d)
    ut = float(thermal_voltage(temp_c))
    if vd is None:
        i_sat = i_d
    else:
        vd = np.asarray(vd, dtype=float)
        if vd.shape != vg.shape or np.any(vd <= vs):
            raise ExtractionError("the drain voltages must match the sweep and lie above the source")
        # the saturated current of the same gate voltage: exact in weak inversion, where
        # ID = IS exp(vp) (1 - exp(-VD/Ut)), and a vanishing correction above it (VD >> Ut)
        i_sat = i_d / -np.expm1(-(vd - vs) / ut)
    g = np.gradient(np.log(i_sat), vg)
    # weak-inversion plateau: the largest gm/ID (np.gradient's end points are one-sided, and
    # deep weak inversion can sag with leakage, so the plateau is the maximum inside the sweep)
    top = 1 + int(np.argmax(g[1:-1]))
    n0 = 1.0 / (ut * g[top])
    # asymptotes: gm n Ut/ID = 1 (weak) and 1/sqrt(ID/IS) (strong) cross at ID = IS; in the
    # EKV relation gm n Ut / ID = 1/(1 + q), so at the crossing IC = 1, q = 0.618 and
    # gm n Ut / ID = 0.618: take the current where the measured curve, past its plateau,
    # falls to that value
    eff = g * n0 * ut
    target = 1.0 / (1.0 + float(q_from_ic(1.0)))
    below = top + np.flatnonzero(eff[top:-1] < target)
    if below.size == 0:
        raise ExtractionError("the sweep never reaches moderate inversion (gm/ID stays on its plateau)")
    k = int(below[0])
    i_s0 = float(np.exp(np.interp(target, [eff[k], eff[k - 1]], [np.log(i_sat[k]), np.log(i_sat[k - 1])])))
    if i_sat[0] / i_s0 > wi_ic:
        raise ExtractionError(f"the sweep never reaches weak inversion: its lowest current is "
                              f"IC = {i_sat[0] / i_s0:.3g} (needs below {wi_ic:g})")
    if i_sat[-1] / i_s0 < 3.0:
        raise ExtractionError(f"the sweep stops at IC = {i_sat[-1] / i_s0:.3g}, before strong inversion")
    # pinch-off at the source: vp = vs/Ut where q = Q_PINCH, i.e. ID = IC_PINCH * IS, and
    # there VG = VT0 + n VS
    vt00 = float(np.interp(np.log(IC_PINCH * i_s0), np.log(i_sat), vg)) - n0 * vs

    lo, hi = ic_range
    use = (i_sat >= lo * i_s0) & (i_sat <= hi * i_s0)
    if np.count_nonzero(use) < 5:
        raise ExtractionError(f"fewer than 5 points of the sweep lie within IC {lo:g}..{hi:g}")
    vd_use = None if vd is None else vd[use]

    def residual(p):
        # the current's error as a gate-voltage error: d ln ID / d VG = gm/ID
        dev = Device(p[0], math.exp(p[1]), p[2] if n is None else n, temp_c)
        model = dev.current(vg[use], vs, vd_use)
        return (np.log(np.maximum(model, 1e-300)) - np.log(i_d[use])) / g[use]

    start = [vt00, math.log(i_s0)] + ([n0] if n is None else [])
    fit = least_squares(residual, start, x_scale=[0.01, 0.1, 0.01][:len(start)])
    if not fit.success:
        raise ExtractionError(f"least squares did not converge: {fit.message}")
    return Device(fit.x[0], math.exp(fit.x[1]), fit.x[2] if n is None else n, temp_c)


def _sweep(vg, i_d):
    vg = np.asarray(vg, dtype=float)
    i_d = np.asarray(i_d, dtype=float)
    if vg.ndim != 1 or vg.shape != i_d.shape or vg.size < 10:
        raise ExtractionError(f"a sweep needs two equal 1-D arrays of at least 10 points, got {vg.shape}, {i_d.shape}")
    if not (np.all(np.isfinite(vg)) and np.all(np.isfinite(i_d))):
        raise ExtractionError("the sweep has non-finite values")
    if np.any(np.diff(vg) <= 0):
        raise ExtractionError("the gate voltage is not strictly rising (swapped or unsorted axis?)")
    if np.any(i_d <= 0):
        raise ExtractionError("the drain current is not positive everywhere (wrong sign or axis?)")
    if np.any(np.diff(np.log(i_d)) <= 0):
        raise ExtractionError("the drain current does not rise with the gate voltage (swapped axis?)")
    return vg, i_d
