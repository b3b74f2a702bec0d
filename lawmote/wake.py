"""Threshold error and supply current of Lawmote over many wake cycles.

A sleep-mode supervisor wakes Lawmote once every period T, lets VREF settle, compares, and
powers it down again; each wake is on for t_on (the settling window plus the comparison,
3 us by default), so at a duty D

    T = t_on / D.

The threshold error that the supervisor sees over N wakes has three parts:

- the wake-to-wake part: output noise that changes from one wake to the next,
      sigma_wake^2 = integral of S(f) df from 1/T to f_top,
  where S is the output noise PSD of VREF (V^2/Hz) and f_top the top of the .noise sweep.
  The settling bandwidth is the output's own: the buffer's closed-loop roll-off with 2 pF
  is in .noise's spectrum, so integrating it to the top of a sweep that reaches far past
  the roll-off is the whole settled noise (the sweep must end where S has fallen away);
- the wander: flicker noise between 1/(N*T) and 1/T changes little from one wake to the
  next, so it is correlated between wakes and shows as a slow drift of the threshold over
  the N wakes, not as independent errors,
      sigma_wander^2 = integral of S(f) df from 1/(N*T) to 1/T,
  and below 1/(N*T) it is a constant offset over the observation, counted in neither
  (it joins the static part);
- the static part: the spread of VREF over temperature at the worst corner plus k times
  the mismatch sigma.

The noise figures are estimates from .noise: ngspice has no periodic noise analysis, so S is
the small-signal noise of the circuit held on at its operating point. The split assumes that
the devices' traps keep their state while the circuit is powered down, so that the
low-frequency noise runs on continuously across the off time; if the traps relaxed while off,
the flicker part would decorrelate and move from the wander to the wake-to-wake part. The
band below 1/T is taken whole as wander, the white floor's share of it (S_white/T) included,
which is small when the flicker corner lies above 1/T. Splitting at 1/T is the usual
first-order stand-in for the correlation of samples taken T apart.

The average supply current at duty D, from the supply charge per wake, is
    I_avg = q_on / T + I_off * (1 - t_on / T),   q_on = q_wake + I_on * (t_on - t_q),
where q_wake is the charge drawn from VDD over the first t_q after the enable edge (the
settle bench's q_wake_pc, t_q = 3 us: the start-up, the charge of VREF's 2 pF and the
delivered bias included), I_on the steady supply current while on (delivered bias included)
for the rest of the on-time, and I_off the supply current while off (the settle bench's
idd_off_na). The charge on VREF's load is dumped to VSS at power-down, so each wake draws it
again: it is in q_wake.

Arrays and arguments are in SI units (Hz, V^2/Hz, V, s, C, A); the figures come out in uV
and nA, as the names say.

Command line (the noise bench's post script; prints ``name = value`` lines)::

    python -m lawmote.wake RAW [--duty 1e-3 [--t-on 3e-6] [--wakes 1e4]]
"""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from lawmote import raw
from lawmote.measure import value_at, worst

T_ON = 3e-6       # s: on-time per wake, the settling window of the settle row plus the comparison
N_WAKES = 1e4     # wakes observed
K_SIGMA = 3.0     # mismatch sigmas in the static error
T_Q = 3e-6        # s: the window of the settle bench's q_wake_pc after the enable edge
TOTAL_TOL = 0.02  # relative: own integral against ngspice's onoise_total
SPECTRUM = "onoise_spectrum"   # V/rtHz, ngspice's default units (no 'set sqrnoise')
TOTAL = "onoise_total_v"       # V rms, written by bench/noise.sp at every point
ESTIMATE = "estimates from .noise of the circuit held on (ngspice has no periodic noise analysis)"
# named bands for the bench, in Hz: the reference's classic 0.1-10 Hz figure, the flicker
# region, and the settled wideband noise up to the top of the bench's sweep
BANDS = (("0p1_10hz", 0.1, 10.0), ("10hz_10khz", 10.0, 1e4), ("10khz_1ghz", 1e4, 1e9))


# the PSD and its bands

def band_power(f, s, f_lo, f_hi):
    """Integral of the PSD s (V^2/Hz) over f_lo <= f <= f_hi, in V^2.

    Between samples s is taken as a power law, s ~ f^a (a straight line in log-log), which
    is exact for white noise and for 1/f noise alike, and is how ngspice integrates its own
    noise totals; an interval with a zero end is a trapezoid. The band's ends are
    interpolated the same way. Raises ValueError on arrays that are not 1-D, of one length,
    of at least two points, finite, with f > 0 strictly increasing and s >= 0; on a band
    with f_lo >= f_hi or outside the data.
    """
    f, s = _psd(f, s)
    if not f_lo < f_hi:
        raise ValueError(f"band {f_lo:g} to {f_hi:g} Hz is not low to high")
    tol = 1e-9 * f[-1]
    if f_lo < f[0] * (1 - 1e-9) or f_hi > f[-1] + tol:
        raise ValueError(f"band {f_lo:g} to {f_hi:g} Hz is outside the data ({f[0]:g} to {f[-1]:g} Hz)")
    f_lo, f_hi = max(f_lo, f[0]), min(f_hi, f[-1])
    inner = (f > f_lo) & (f < f_hi)
    fb = np.concatenate(([f_lo], f[inner], [f_hi]))
    sb = np.concatenate(([_loglog(f, s, f_lo)], s[inner], [_loglog(f, s, f_hi)]))
    return float(sum(_power_law_piece(fb[i], fb[i + 1], sb[i], sb[i + 1]) for i in range(fb.size - 1)))


def band_rms_uv(f, s, f_lo, f_hi):
    """RMS output noise over f_lo..f_hi, in uV: sqrt(band_power) * 1e6 (see band_power)."""
    return math.sqrt(band_power(f, s, f_lo, f_hi)) * 1e6


def spot_nv_rthz(f, s, at):
    """Spot noise density at frequency at, in nV/rtHz (s interpolated as in band_power).
    Raises ValueError as band_power does, and when at lies outside the data."""
    f, s = _psd(f, s)
    if not f[0] * (1 - 1e-9) <= at <= f[-1] * (1 + 1e-9):
        raise ValueError(f"{at:g} Hz is outside the data ({f[0]:g} to {f[-1]:g} Hz)")
    return math.sqrt(_loglog(f, s, at)) * 1e9


def flicker_corner_hz(f, s):
    """Flicker corner of the PSD, in Hz: fc = A / S_white for S = A/f + S_white.

    A is the median of f*S over the lowest decade of the data, which must be flicker (local
    log-log slope of S between -1.5 and -0.5 there); S_white is S at the flattest point above
    that decade (smallest |slope|, which must be under 0.5: a white plateau before the
    output's roll-off). An estimate: the plateau of a real output is seldom quite flat.
    Raises ValueError when either region is missing or the data span less than two decades.
    """
    f, s = _psd(f, s)
    if np.any(s <= 0):
        raise ValueError("a PSD with zero points has no log-log slope")
    if f[-1] < 100 * f[0]:
        raise ValueError("fewer than two decades of data")
    lf, ls = np.log(f), np.log(s)
    slope = np.diff(ls) / np.diff(lf)
    mid = np.exp((lf[1:] + lf[:-1]) / 2)
    low = mid <= 10 * f[0]
    if not -1.5 <= float(np.median(slope[low])) <= -0.5:
        raise ValueError(f"no flicker region at the bottom of the data (slope {np.median(slope[low]):.2f})")
    above = np.flatnonzero(~low)
    k = above[np.argmin(np.abs(slope[above]))]
    if abs(slope[k]) >= 0.5:
        raise ValueError(f"no white plateau above the flicker region (flattest slope {slope[k]:.2f})")
    a = float(np.median((f * s)[f <= 10 * f[0]]))
    s_white = math.sqrt(s[k] * s[k + 1])
    return a / s_white


# the wake cycle

@dataclass(frozen=True)
class WakeNoise:
    """Threshold noise over n_wakes wakes at one duty (estimates from .noise)."""
    wake_uv: float      # rms, independent from wake to wake: 1/T .. f_top
    wander_uv: float    # rms, correlated between wakes (slow wander): 1/(N T) .. 1/T
    total_uv: float     # root-sum-square of the two
    period_s: float     # T = t_on / duty
    f_wake_hz: float    # 1/T, where the two parts meet
    f_span_hz: float    # 1/(N T), the slowest wander seen over the N wakes
    f_top_hz: float     # top of the data, where the wake-to-wake band ends


def wake_noise(f, s, duty, t_on=T_ON, n_wakes=N_WAKES):
    """Wake-to-wake and wander parts of the threshold noise at a duty, from the PSD s (V^2/Hz).

    T = t_on / duty; wake_uv^2 = integral of s from 1/T to the top of the data,
    wander_uv^2 = integral of s from 1/(n_wakes*T) to 1/T, total_uv = their root-sum-square
    (the module text gives the model and its assumption). Raises ValueError on a duty
    outside (0, 1], t_on <= 0, n_wakes < 2, or when 1/(n_wakes*T) or 1/T lies outside the
    data (a sweep that does not reach low or high enough).
    """
    if not 0 < duty <= 1:
        raise ValueError(f"duty {duty:g} is not in (0, 1]")
    if not t_on > 0:
        raise ValueError(f"on-time {t_on:g} s is not positive")
    if not n_wakes >= 2:
        raise ValueError(f"{n_wakes:g} wakes: at least 2 are needed for a wake-to-wake error")
    f, s = _psd(f, s)
    period = t_on / duty
    f_wake, f_span, f_top = 1 / period, 1 / (n_wakes * period), float(f[-1])
    if not f_wake < f_top:
        raise ValueError(f"1/T = {f_wake:g} Hz is not below the top of the data ({f_top:g} Hz)")
    wake2 = band_power(f, s, f_wake, f_top)
    wander2 = band_power(f, s, f_span, f_wake)
    return WakeNoise(wake_uv=math.sqrt(wake2) * 1e6, wander_uv=math.sqrt(wander2) * 1e6,
                     total_uv=math.sqrt(wake2 + wander2) * 1e6, period_s=period,
                     f_wake_hz=f_wake, f_span_hz=f_span, f_top_hz=f_top)


@dataclass(frozen=True)
class StaticError:
    """Static threshold error: worst temperature spread plus k mismatch sigmas."""
    spread_uv: float    # max |VREF(T) - reference| over t_lo..t_hi at the worst corner
    corner: str         # that corner
    mismatch_uv: float  # k * sigma
    total_uv: float     # spread_uv + mismatch_uv


def static_error(corners, sigma_v, k=K_SIGMA, t_ref=27.0, t_lo=-20.0, t_hi=85.0, about=None):
    """Static threshold error from the corners' temperature sweeps and the mismatch sigma.

    corners: {name: (temp in degC, VREF in V)}, each a sweep that has t_ref, t_lo and t_hi as
    points. At each corner the spread is max |VREF(T) - VREF(t_ref)| over t_lo <= T <= t_hi,
    or max |VREF(T) - about| when a target voltage ``about`` is given (VREF has no trim, so
    the corners' spread of VREF(t_ref) itself is then counted); the worst corner's spread is
    taken. total_uv = spread + k * sigma_v: a bound, added linearly, since the temperature
    spread is no random variable. Raises ValueError on no corners, a negative sigma or k, a
    sweep that is not monotonic or lacks one of the three points.
    """
    if not corners:
        raise ValueError("no corners")
    if not (sigma_v >= 0 and k >= 0):
        raise ValueError(f"sigma {sigma_v:g} V and k {k:g} must not be negative")
    if not t_lo < t_hi:
        raise ValueError(f"t_lo {t_lo:g} is not below t_hi {t_hi:g}")
    spreads = {}
    for name, (temp, vref) in corners.items():
        temp, vref = np.asarray(temp, dtype=float), np.asarray(vref, dtype=float)
        if temp.ndim != 1 or temp.size < 2 or not (np.all(np.diff(temp) > 0) or np.all(np.diff(temp) < 0)):
            raise ValueError(f"corner {name!r}: temperature sweep is not monotonic")
        ref = value_at(temp, vref, t_ref) if about is None else float(about)
        value_at(temp, vref, t_lo), value_at(temp, vref, t_hi)  # both ends must be sweep points
        box = (temp >= t_lo - 1e-6) & (temp <= t_hi + 1e-6)
        spreads[name] = float(np.max(np.abs(vref[box] - ref)))
    corner, spread = worst(spreads, "max")
    return StaticError(spread_uv=spread * 1e6, corner=corner, mismatch_uv=k * sigma_v * 1e6,
                       total_uv=(spread + k * sigma_v) * 1e6)


def average_current_na(q_wake_c, i_off_a, duty, t_on=T_ON, t_q=T_Q, i_on_a=None):
    """Average supply current at a duty, in nA.

    I_avg = q_on / T + i_off_a * (1 - t_on / T), T = t_on / duty, with
    q_on = q_wake_c + i_on_a * (t_on - t_q): q_wake_c is the supply charge over the first t_q
    after the enable edge (settle bench: q_wake_pc * 1e-12, t_q = 3 us), and i_on_a the steady
    supply current while on (delivered bias included: idd_ua + ibias_na of the settle bench),
    needed only when t_on is longer than t_q. Raises ValueError when t_on is shorter than t_q
    (q_wake covers more than the on-time: measure it over t_on with the settle post script's
    --wake), on a duty outside (0, 1], or a negative charge or current.
    """
    if not 0 < duty <= 1:
        raise ValueError(f"duty {duty:g} is not in (0, 1]")
    if not (q_wake_c >= 0 and i_off_a >= 0):
        raise ValueError(f"charge {q_wake_c:g} C and off current {i_off_a:g} A must not be negative")
    if t_on < t_q * (1 - 1e-9):
        raise ValueError(f"on-time {t_on:g} s is shorter than q_wake's window {t_q:g} s")
    q_on = q_wake_c
    if t_on > t_q * (1 + 1e-9):
        if i_on_a is None or not i_on_a >= 0:
            raise ValueError(f"on-time {t_on:g} s is longer than q_wake's window {t_q:g} s: give i_on_a")
        q_on += i_on_a * (t_on - t_q)
    period = t_on / duty
    return (q_on / period + i_off_a * (1 - t_on / period)) * 1e9


# the bench's raw file

def read_noise(path):
    """(f in Hz, S in V^2/Hz) from a raw file written by bench/noise.sp.

    S is the square of ngspice's onoise_spectrum (V/rtHz). When the file also holds
    onoise_total_v (ngspice's own total, V rms), the integral of S over the data must agree
    with it within 2 %, which catches a spectrum written in other units. Raises
    lawmote.raw.RawFileError on a missing, empty, garbled or truncated file, one without a
    frequency axis or the spectrum, a PSD that band_power cannot take, or a disagreeing total.
    """
    data = raw.read(path)
    if "frequency" not in data or SPECTRUM not in data:
        raise raw.RawFileError(f"{path}: not a noise spectrum (needs frequency and {SPECTRUM}; "
                               f"has {sorted(data)})")
    f, s = data["frequency"], np.abs(data[SPECTRUM]) ** 2
    try:
        total = band_power(f, s, f[0], f[-1])
    except ValueError as err:
        raise raw.RawFileError(f"{path}: {err}") from None
    if TOTAL in data:
        ngspice = float(data[TOTAL][0]) ** 2
        if not abs(total - ngspice) <= TOTAL_TOL * ngspice:
            raise raw.RawFileError(f"{path}: integral of the spectrum {math.sqrt(total):.4g} V rms disagrees "
                                   f"with ngspice's total {math.sqrt(ngspice):.4g} V rms (units?)")
    return f, s


def figures(f, s, duty=None, t_on=T_ON, n_wakes=N_WAKES):
    """The bench's figures as [(name, value)]: bands in uV rms, spot noise in nV/rtHz, the
    flicker corner in Hz when the spectrum has one, and with a duty the wake figures."""
    out = [("noise_total_uv_rms", band_rms_uv(f, s, f[0], f[-1]))]
    out += [(f"noise_{name}_uv_rms", band_rms_uv(f, s, lo, hi)) for name, lo, hi in BANDS]
    out += [(f"noise_at_{name}_nv_rthz", spot_nv_rthz(f, s, at)) for name, at in (("1hz", 1.0), ("10khz", 1e4))]
    try:
        out.append(("noise_flicker_corner_hz", flicker_corner_hz(f, s)))
    except ValueError as err:
        print(f"lawmote.wake: no flicker corner: {err}", file=sys.stderr)
    if duty is not None:
        w = wake_noise(f, s, duty, t_on, n_wakes)
        out += [("wake_noise_uv_rms", w.wake_uv), ("wander_noise_uv_rms", w.wander_uv),
                ("wake_total_noise_uv_rms", w.total_uv), ("wake_period_us", w.period_s * 1e6)]
    return out


def _psd(f, s):
    f, s = np.asarray(f, dtype=float), np.asarray(s, dtype=float)
    if f.ndim != 1 or f.shape != s.shape:
        raise ValueError(f"frequency and PSD differ in shape: {f.shape} and {s.shape}")
    if f.size < 2:
        raise ValueError(f"{f.size} points: at least two are needed")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise ValueError("non-finite frequency or PSD")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError("frequency is not positive and strictly increasing")
    if np.any(s < 0):
        raise ValueError("negative PSD")
    return f, s


def _loglog(f, s, at):
    """s at frequency at, interpolated as a power law between its neighbours (linear at a zero)."""
    i = int(np.clip(np.searchsorted(f, at) - 1, 0, f.size - 2))
    f0, f1, s0, s1 = f[i], f[i + 1], s[i], s[i + 1]
    if s0 > 0 and s1 > 0:
        return float(s0 * (at / f0) ** (math.log(s1 / s0) / math.log(f1 / f0)))
    return float(s0 + (s1 - s0) * (at - f0) / (f1 - f0))


def _power_law_piece(f0, f1, s0, s1):
    """Integral from f0 to f1 of the power law through (f0, s0) and (f1, s1)."""
    if f1 <= f0:
        return 0.0
    if s0 <= 0 or s1 <= 0:
        return (s0 + s1) / 2 * (f1 - f0)
    r = math.log(f1 / f0)
    a = math.log(s1 / s0) / r
    if abs(a + 1) < 1e-9:
        return s0 * f0 * r
    return s0 * f0 / (a + 1) * ((f1 / f0) ** (a + 1) - 1)


def _parser():
    p = argparse.ArgumentParser(prog="python -m lawmote.wake",
                                description=f"Print Lawmote's noise figures from bench/noise.sp's raw file: {ESTIMATE}.")
    p.add_argument("raw", help="noise.raw written by bench/noise.sp")
    p.add_argument("--duty", type=float, help="also the wake figures at this duty (e.g. 1e-3)")
    p.add_argument("--t-on", type=float, default=T_ON, help=f"on-time per wake, in s (default {T_ON:g})")
    p.add_argument("--wakes", type=float, default=N_WAKES, help=f"wakes observed (default {N_WAKES:g})")
    return p


def main(argv=None):
    """Run the command line; returns the exit status."""
    args = _parser().parse_args(argv)
    try:
        f, s = read_noise(args.raw)
        out = figures(f, s, args.duty, args.t_on, args.wakes)
    except Exception as err:  # a check that cannot run fails
        print(f"lawmote.wake: {err}", file=sys.stderr)
        return 1
    print(f"* {ESTIMATE}")
    for name, value in out:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
