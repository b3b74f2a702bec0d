"""Read ngspice raw files (binary or ascii) into numpy arrays.

ngspice names the axis of a plot in the raw file as follows:

- ``.tran``: "time"; ``.ac``: "frequency" (stored complex, returned real);
- ``.dc temp ...``: "temp-sweep";
- ``.dc V1 ...``: "v(v-sweep)", ``.dc I1 ...``: "i(i-sweep)" (named after the
  kind of source, not the source itself).

``read`` returns the axis under that name (lower case) and under the alias "axis".
"""

from __future__ import annotations

from pathlib import Path

import numpy as np
from spicelib import RawRead

AXIS = "axis"


class RawFileError(ValueError):
    """A raw file that cannot give complete, finite data."""


def read(path, names=None, plot=None):
    """Return {name: array} for the axis and the named traces of an ngspice raw file.

    names: trace names, case-insensitive; a bare node name "out" also finds
        "v(out)". None returns every trace. A trace's key is the name asked for,
        lower case (the file's name, lower case, when names is None).
    plot: needed only when the file holds several plots (``ngspice -r`` with more
        than one analysis): the plot's index or name, e.g. "transient analysis".

    The axis (see the module text) is always returned, under its own name and
    under "axis"; an operating point plot has no axis. AC traces stay complex.

    Raises RawFileError on a missing, empty, garbled or truncated file, zero
    points, an ambiguous or unknown plot, a missing trace or a non-finite value.
    """
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    if path.stat().st_size == 0:
        raise RawFileError(f"{path}: empty raw file")
    try:
        data = _select(RawRead(path, traces_to_read=None, verbose=False), plot)
        traces = data.get_trace_names()
        data.read_trace_data(traces)
        columns = {n.lower(): np.array(data.get_wave(n)) for n in traces}
        axis = traces[0].lower() if data.has_axis else None
    except RawFileError as err:
        raise RawFileError(f"{path}: {err}") from None
    except Exception as err:  # spicelib raises many kinds on a damaged file
        raise RawFileError(f"{path}: garbled or truncated raw file ({type(err).__name__}: {err})") from err

    lengths = {len(a) for a in columns.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise RawFileError(f"{path}: traces have zero or unequal lengths {sorted(lengths)}")

    out = {}
    if axis is not None:
        out[axis] = out[AXIS] = columns[axis].real
    for name in (columns if names is None else [names] if isinstance(names, str) else names):
        key = name.strip().lower()
        found = key if key in columns else f"v({key})"
        if found not in columns:
            raise RawFileError(f"{path}: no trace {name!r}; it has {sorted(columns)}")
        out.setdefault(key, columns[found])
    for key, values in out.items():
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise RawFileError(f"{path}: trace {key!r} is not finite at point {bad[0]}")
    return out


def _select(raw, plot):
    """The one plot of the file, or the plot chosen by index or name."""
    plots = raw.plots
    if not plots:
        raise RawFileError("no plot with data (garbled or truncated header)")
    titles = [p.get_plot_name() for p in plots]
    if plot is None:
        if len(plots) > 1:
            raise RawFileError(f"{len(plots)} plots {titles}; choose one with plot=")
        return plots[0]
    if isinstance(plot, int):
        if not -len(plots) <= plot < len(plots):
            raise RawFileError(f"no plot {plot}; it has {titles}")
        return plots[plot]
    chosen = [p for p, t in zip(plots, titles) if t.lower() == str(plot).strip().lower()]
    if len(chosen) != 1:
        raise RawFileError(f"{len(chosen)} plots named {plot!r}; it has {titles}")
    return chosen[0]
