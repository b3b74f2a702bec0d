"""Lawmote measurements: settling time, temperature drift and worst corner.

Command line for the benches; it prints ``name = value`` lines, or exits
non-zero with a message on stderr when a figure cannot be measured::

    python -m lawmote.measure settle RAW --trace v(vref) --edges 2e-6:16e-6 16.5e-6:30e-6
        --window 0.45 0.75 [--band 0.01] [--names t_cold_us t_reenable_us] [--plot P]
        [--dead-as-span] [--overshoot] [--supply i(vdd) [--wake 3e-6]]
    python -m lawmote.measure drift RAW --trace v(vref)
        [--t-ref 27] [--t-lo -20] [--t-hi 85] [--axis temp-sweep] [--plot P]

settle prints one settling time per edge (``t_1_us``, ``t_2_us``, ... or the
given names) and ``t_settle_us``, the largest, all in microseconds, and
``dead_edges``; with --overshoot also ``overshoot_pct`` (the largest excursion
above the final value after any live edge), and with --supply i(vdd) also
``q_wake_pc`` (the supply charge over the first 3 us after the first edge).
log prints nothing and exits non-zero when an ngspice log warns that a .nodeset
or .ic names a node the circuit lacks (a guess lost to renamed nets), or shows
that an operating point came from ngspice's transient fallback (after gmin and
source stepping failed: the point may be short of settled, or a latch undecided)::

    python -m lawmote.measure log $SIGNOFF_DIR/run.log Without --dead-as-span a dead or stuck output (final value
outside the window) gives no figure and a non-zero exit; with it, that edge's
figure is its segment's length, a lower bound, and dead_edges counts it. drift prints
``ppm_per_c``, ``vref_v`` and ``slope_ppm_per_c``.
"""

from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from lawmote import raw

TEMP_TOL = 1e-6  # degC: a temperature is a sweep point when this close to one


class OutsideWindow(ValueError):
    """The final value lies outside the caller's window: a dead or stuck output."""


def settling_time(t, v, t_edge, window, band=0.01, final=None, t_end=None):
    """Settling time of v after the edge at t_edge, in the unit of t.

    Only samples with t_edge <= t <= t_end count (t_end defaults to the last
    sample). The final value is v at the last of them unless ``final`` is given.
    The result is t_exit - t_edge, where t_exit is the last time |v - final|
    leaves band * |final|, interpolated linearly between samples; it is 0 when
    v is in band from the edge on, never negative.

    Raises ValueError when the final value lies outside window = (lo, hi), so
    a dead or stuck output gives no figure; when v is out of band at the last
    sample (unsettled; only possible with a given final); when fewer than two
    samples fall in the segment or t_end lies beyond the data; when t is not
    strictly increasing; on non-finite input.
    """
    t, v = _pair(t, v)
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    if not 0 < band < 1:
        raise ValueError(f"band {band} is not a fraction between 0 and 1")
    lo, hi = window
    if not lo < hi:
        raise ValueError(f"window {window} is not (lo, hi) with lo < hi")
    t_end = t[-1] if t_end is None else t_end
    if t_end < t_edge or t_end > t[-1] + 1e-9 * abs(t_end):
        raise ValueError(f"segment {t_edge:g} to {t_end:g} is not within the data (ends at {t[-1]:g})")
    seg = (t >= t_edge) & (t <= t_end)
    ts, vs = t[seg], v[seg]
    if ts.size < 2:
        raise ValueError(f"fewer than two samples from {t_edge:g} to {t_end:g}")
    final = float(vs[-1] if final is None else final)
    if not lo <= final <= hi:
        raise OutsideWindow(f"final value {final:.6g} outside window [{lo:g}, {hi:g}]: dead or stuck output")
    tol = band * abs(final)
    out = np.flatnonzero(np.abs(vs - final) > tol)
    if out.size == 0:
        return 0.0
    k = out[-1]
    if k == vs.size - 1:
        raise ValueError(f"unsettled: {vs[-1]:.6g} outside the band around {final:.6g} at the last sample")
    level = final + math.copysign(tol, vs[k] - final)
    t_exit = ts[k] + (level - vs[k]) * (ts[k + 1] - ts[k]) / (vs[k + 1] - vs[k])
    return max(0.0, float(t_exit - t_edge))


def overshoot_pct(t, v, t_edge, window, t_end=None):
    """Largest excursion of v above its final value after the edge, in % of the final value.

    The segment and its final value (v at t_end, the last sample by default) are the
    settling finder's: (max(v) - final) / final * 100 over t_edge <= t <= t_end, and 0 when
    v approaches from below and never passes the final value (never negative). Raises as
    settling_time does: OutsideWindow when the final value lies outside window, ValueError
    on a segment with fewer than two samples, a non-increasing or non-finite input.
    """
    t, v = _pair(t, v)
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    lo, hi = window
    if not 0 < lo < hi:
        raise ValueError(f"window {window} is not (lo, hi) with 0 < lo < hi")
    t_end = t[-1] if t_end is None else t_end
    if t_end < t_edge or t_end > t[-1] + 1e-9 * abs(t_end):
        raise ValueError(f"segment {t_edge:g} to {t_end:g} is not within the data (ends at {t[-1]:g})")
    seg = (t >= t_edge) & (t <= t_end)
    if np.count_nonzero(seg) < 2:
        raise ValueError(f"fewer than two samples from {t_edge:g} to {t_end:g}")
    vs = v[seg]
    final = float(vs[-1])
    if not lo <= final <= hi:
        raise OutsideWindow(f"final value {final:.6g} outside window [{lo:g}, {hi:g}]: dead or stuck output")
    return max(0.0, float((vs.max() - final) / final * 100.0))


def charge(t, i, t0, t1):
    """Charge of the current i from t0 to t1 (trapezoids, the ends interpolated), in the
    unit of i times the unit of t. Raises ValueError when [t0, t1] is not within the data."""
    t, i = _pair(t, i)
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    if not t[0] <= t0 < t1 <= t[-1] + 1e-9 * abs(t1):
        raise ValueError(f"interval {t0:g} to {t1:g} is not within the data ({t[0]:g} to {t[-1]:g})")
    inner = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[inner], [t1]))
    vs = np.concatenate(([np.interp(t0, t, i)], i[inner], [np.interp(t1, t, i)]))
    return float(np.sum((vs[1:] + vs[:-1]) * np.diff(ts)) / 2.0)


def drift_ppm_per_c(temp, v, t_ref=27.0, t_lo=-20.0, t_hi=85.0):
    """Box drift in ppm/degC, always >= 0.

    (max(v) - min(v)) over t_lo <= temp <= t_hi, divided by
    v(t_ref) * (t_hi - t_lo), times 1e6.
    """
    temp, v, i_ref, i_lo, i_hi = _sweep(temp, v, t_ref, t_lo, t_hi)
    a, b = sorted((i_lo, i_hi))
    box = v[a:b + 1]
    return float((box.max() - box.min()) / (v[i_ref] * (t_hi - t_lo)) * 1e6)


def drift_slope_ppm_per_c(temp, v, t_ref=27.0, t_lo=-20.0, t_hi=85.0):
    """Signed end-point drift in ppm/degC, > 0 when v rises with temperature.

    (v(t_hi) - v(t_lo)) / (v(t_ref) * (t_hi - t_lo)) * 1e6.
    """
    temp, v, i_ref, i_lo, i_hi = _sweep(temp, v, t_ref, t_lo, t_hi)
    return float((v[i_hi] - v[i_lo]) / (v[i_ref] * (t_hi - t_lo)) * 1e6)


def value_at(temp, v, at):
    """v at the sweep point temp == at (within TEMP_TOL); raises if there is none."""
    temp, v = _pair(temp, v)
    return float(v[_index(temp, at)])


def worst(figures, sense):
    """Worst corner of figures = {corner: value}, as (corner, value).

    sense "max": the largest value is worst (e.g. settling time);
    sense "min": the smallest value is worst (e.g. phase margin).
    Equal values go to the first corner name in sorted order.
    Raises ValueError on an unknown sense, no corners or a non-finite value.
    """
    if sense not in ("max", "min"):
        raise ValueError(f"sense {sense!r} is not 'max' or 'min'")
    if not figures:
        raise ValueError("no corners to pick from")
    values = {}
    for corner, x in figures.items():
        try:
            values[corner] = float(x)
        except (TypeError, ValueError):
            raise ValueError(f"corner {corner!r}: {x!r} is not a number") from None
        if not math.isfinite(values[corner]):
            raise ValueError(f"corner {corner!r}: value {x!r} is not finite")
    pick = max if sense == "max" else min
    corner = pick(sorted(values), key=values.__getitem__)
    return corner, values[corner]


def _pair(x, y):
    """Two finite 1-D float arrays of one length."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError(f"axis and values differ in shape: {x.shape} and {y.shape}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("non-finite axis or values")
    return x, y


def _index(temp, at):
    hits = np.flatnonzero(np.abs(temp - at) <= TEMP_TOL)
    if hits.size != 1:
        raise ValueError(f"{at:g} C is not a point of the sweep {temp[0]:g} .. {temp[-1]:g} C")
    return int(hits[0])


def _sweep(temp, v, t_ref, t_lo, t_hi):
    """Checked sweep and the indices of t_ref, t_lo and t_hi."""
    temp, v = _pair(temp, v)
    step = np.diff(temp)
    if temp.size < 2 or not (np.all(step > 0) or np.all(step < 0)):
        raise ValueError("temperature sweep is not monotonic")
    if not t_lo < t_hi:
        raise ValueError(f"t_lo {t_lo:g} is not below t_hi {t_hi:g}")
    i_ref, i_lo, i_hi = _index(temp, t_ref), _index(temp, t_lo), _index(temp, t_hi)
    if not v[i_ref] > 0:
        raise ValueError(f"v({t_ref:g} C) = {v[i_ref]:.6g} is not positive")
    return temp, v, i_ref, i_lo, i_hi


def _edge(text):
    try:
        start, end = (float(x) for x in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"edge {text!r} is not START:END in seconds") from None
    if not end > start:
        raise argparse.ArgumentTypeError(f"edge {text!r} ends before it starts")
    return start, end


def _plot(text):
    return int(text) if re.fullmatch(r"-?\d+", text) else text


def _settle(args):
    names = args.names or [f"t_{i}_us" for i in range(1, len(args.edges) + 1)]
    if len(names) != len(args.edges):
        raise ValueError(f"{len(names)} names for {len(args.edges)} edges")
    traces = [args.trace] + ([args.supply] if args.supply else [])
    data = raw.read(args.raw, traces, plot=args.plot)
    if "time" not in data:
        raise ValueError(f"{args.raw}: not a transient plot (no time axis)")
    t, v = data["time"], data[args.trace.strip().lower()]
    figures, dead, overshoots = [], 0, []
    for name, (start, end) in zip(names, args.edges):
        try:
            figures.append((name, 1e6 * settling_time(t, v, start, tuple(args.window), args.band, t_end=end)))
            overshoots.append(overshoot_pct(t, v, start, tuple(args.window), t_end=end))
        except OutsideWindow as err:
            if not args.dead_as_span:
                raise
            # Not settled within the run: the segment's length is a lower bound on the settling time.
            print(f"lawmote.measure settle: {name}: {err}; reported as the segment's length, a lower bound",
                  file=sys.stderr)
            figures.append((name, 1e6 * (end - start)))
            dead += 1
    figures += [("t_settle_us", max(x for _, x in figures)), ("dead_edges", dead)]
    if args.overshoot and overshoots:
        # a dead edge has no final value to overshoot; dead_edges already fails it
        figures.append(("overshoot_pct", max(overshoots)))
    if args.supply:
        # charge drawn from the supply source (ngspice gives its current negative when it delivers)
        start = args.edges[0][0]
        q = -charge(t, data[args.supply.strip().lower()], start, start + args.wake)
        figures.append(("q_wake_pc", 1e12 * q))
    return figures


def _drift(args):
    data = raw.read(args.raw, [args.axis, args.trace], plot=args.plot)
    temp, v = data[args.axis.strip().lower()], data[args.trace.strip().lower()]
    span = (args.t_ref, args.t_lo, args.t_hi)
    return [("ppm_per_c", drift_ppm_per_c(temp, v, *span)),
            ("vref_v", value_at(temp, v, args.t_ref)),
            ("slope_ppm_per_c", drift_slope_ppm_per_c(temp, v, *span))]


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")


def printed(folder, logs=("run.log", "post.log"), pattern=FIGURE):
    """{name: value} of every line a run printed as "name = number" (pattern's two groups)
    in the logs of its folder that exist; a later line of the same name wins."""
    found = {}
    for name in logs:
        path = Path(folder) / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                m = pattern.match(line)
                if m:
                    found[m[1]] = float(m[2])
    return found


UNKNOWN_NODE = re.compile(r"on non-existent node\s*-?\s*(\S+)", re.IGNORECASE)


def unknown_nodes(log_text):
    """Nodes that an ngspice log says a .nodeset or .ic named but the circuit lacks, in order.

    ngspice only warns ("Warning : Nodeset on non-existent node - x1.zz, ignored") and runs
    on, so a guess on a net that extraction renamed silently stops guiding the operating point.
    """
    return [m.group(1).rstrip(",") for m in UNKNOWN_NODE.finditer(log_text)]


TRANSIENT_OP = re.compile(r"^\s*Note:\s*Transient op started", re.IGNORECASE | re.MULTILINE)


def transient_fallbacks(log_text):
    """Line numbers (from 1) at which an ngspice log says it took an operating point from its
    transient fallback ("Note: Transient op started"), which it does, with only a note, when
    Newton, gmin stepping and source stepping all failed."""
    return [log_text.count("\n", 0, m.start()) + 1 for m in TRANSIENT_OP.finditer(log_text)]


def _log(args):
    path = Path(args.log)
    if not path.is_file():
        raise ValueError(f"{path}: no such log")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ValueError(f"{path}: empty log")
    missing = unknown_nodes(text)
    if missing:
        raise ValueError(f"{path}: guesses on non-existent nodes: {', '.join(missing)}")
    fallbacks = transient_fallbacks(text)
    if fallbacks:
        raise ValueError(f"{path}: operating point from ngspice's transient fallback at line "
                         f"{', '.join(map(str, fallbacks))}: converge it by Newton (guesses, iteration budget)")
    return []


def _parser():
    p = argparse.ArgumentParser(prog="python -m lawmote.measure",
                                description="Print Lawmote figures from an ngspice raw file.")
    sub = p.add_subparsers(dest="command", required=True)
    name = re.compile(r"[A-Za-z_]\w*")

    def figure_name(text):
        if not name.fullmatch(text):
            raise argparse.ArgumentTypeError(f"figure name {text!r} is not an identifier")
        return text

    s = sub.add_parser("settle", help="settling time after each edge, in us")
    s.add_argument("raw")
    s.add_argument("--trace", required=True, help="e.g. v(vref)")
    s.add_argument("--edges", required=True, nargs="+", type=_edge, metavar="START:END",
                   help="edge time and end of its segment, in s; final value at END")
    s.add_argument("--window", required=True, nargs=2, type=float, metavar=("LO", "HI"),
                   help="allowed final value; outside it there is no figure")
    s.add_argument("--band", type=float, default=0.01, help="relative band (default 0.01)")
    s.add_argument("--names", nargs="+", type=figure_name, help="one figure name per edge")
    s.add_argument("--plot", type=_plot, help="plot index or name when the file holds several")
    s.add_argument("--dead-as-span", action="store_true",
                   help="an edge whose final value lies outside the window gets its segment's length, a lower "
                        "bound that fails any limit shorter than the segment, and counts in dead_edges")
    s.add_argument("--overshoot", action="store_true",
                   help="also print overshoot_pct, the largest excursion above the final value after any "
                        "live edge, in %% of that final value")
    s.add_argument("--supply", metavar="TRACE",
                   help="supply source current, e.g. i(vdd): also print q_wake_pc, the charge it delivers "
                        "over --wake seconds from the first edge, in pC")
    s.add_argument("--wake", type=float, default=3e-6, help="wake window for q_wake_pc, in s (default 3e-6)")
    s.set_defaults(run=_settle)

    d = sub.add_parser("drift", help="box and slope drift in ppm/C, VREF at t_ref")
    d.add_argument("raw")
    d.add_argument("--trace", required=True, help="e.g. v(vref)")
    d.add_argument("--axis", default="temp-sweep", help="temperature vector (default temp-sweep)")
    d.add_argument("--t-ref", type=float, default=27.0)
    d.add_argument("--t-lo", type=float, default=-20.0)
    d.add_argument("--t-hi", type=float, default=85.0)
    d.add_argument("--plot", type=_plot, help="plot index or name when the file holds several")
    d.set_defaults(run=_drift)

    g = sub.add_parser("log", help="fail when an ngspice log warns of a .nodeset or .ic on a non-existent node, "
                                   "or took an operating point from its transient fallback")
    g.add_argument("log")
    g.set_defaults(run=_log)
    return p


def main(argv=None):
    """Run the command line; returns the exit status."""
    args = _parser().parse_args(argv)
    try:
        figures = args.run(args)
    except Exception as err:  # a check that cannot run fails
        print(f"lawmote.measure {args.command}: {err}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
