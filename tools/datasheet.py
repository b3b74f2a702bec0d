"""Write docs/datasheet.md, its PNG plots and README.md's table of results, all from the
sign-off runs and the model, so that the README's table and the datasheet agree.

    python tools/datasheet.py [--root DIR]      (make datasheet, after make check and make model)

Reads (paths relative to the checkout, or to --root):
- each sign-off run of RUNS: CONFIG (with its includes) and build/signoff/NAME/, that is
  spec/values.csv (row, where, value, unit, netlist), report.json (the run's verdict of each
  row and the hashes of the files it read) and the benches' folders spec/BENCH/WHERE/ (the
  "name = number" lines of run.log and post.log, or of command.log for a command bench,
  drift.raw, settle.raw, the trim bench's per-code measures, the model bench's model.json at
  every corner, the vtrim bench's `print vr` table of VREF at every VREF trim code, and the
  trim_search bench's trim_sweep.raw at the picked code with its fixed-seed samples at tt);
- build/model/CORNER.json from `make model CORNER=tt`;
- the mismatch samples of `make mismatch` (build/mismatch/CORNER/, CORNER.json), else the
  sign-off run's own mismatch samples;
- the trim search's samples at ss and ff of `make trim-samples` (build/trim/CORNER/, CORNER.json)
  when it has been run (the datasheet says so when it has not);
- signoff/pending; docs/lawmote_layout.png (made by `make layout-png`) is linked, not read.

Writes docs/datasheet.md, the plots docs/datasheet_*.png and the text between
<!-- results:begin --> and <!-- results:end --> in README.md. Nothing is written unless every
input was read: a missing or garbled file, or a missing row figure or field, stops it with
exit status 1 and a message naming the file and the field. A figure is never printed as zero
or blank in place of a missing one.

The source of a row comes from the configuration that made it, not from the run's table:
"model" when its bench is the command bench `model`, "extracted" when the configuration
simulates a drawn [[cell]] from its layout with parasitics (the other blocks, if any, from
their schematics: "extracted core"), else "schematic". The status of a row is the run's own
verdict (report.json); this script judges nothing.
"""

from __future__ import annotations

import argparse
import csv
import datetime
import hashlib
import io
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "tools/datasheet.py"
RUNS = (("signoff/lawmote.toml", "build/signoff/lawmote"),
        ("signoff/lawmote_ip.toml", "build/signoff/lawmote_ip"),
        ("signoff/lawmote_ref.toml", "build/signoff/lawmote_ref"),
        ("signoff/lawmote_buf.toml", "build/signoff/lawmote_buf"),
        ("signoff/lawmote_bias.toml", "build/signoff/lawmote_bias"),
        ("signoff/lawmote_en.toml", "build/signoff/lawmote_en"))
MODEL_FILE = "build/model/{corner}.json"
MODEL_CORNER = "tt"
MISMATCH = "build/mismatch"
TRIM = "build/trim"
TRIM_CODES, TRIM_MID = 32, 15     # lawmote/vtrim.py: 2**BITS codes, MID_CODE the untrimmed VREF
TRIM_TARGET_V, T_TRIM = 0.600, 27.0   # the trim search's aim and temperature (bench/trim_search.sp)
PENDING = "signoff/pending"
LAYOUT_PNG = "docs/lawmote_layout.png"
DOC = "docs/datasheet.md"
README = "README.md"
BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"
PNG = {"vref": "docs/datasheet_vref_temp.png", "enable": "docs/datasheet_enable.png",
       "mismatch": "docs/datasheet_mismatch.png", "pm": "docs/datasheet_phase_margin.png",
       "trim": "docs/datasheet_ibias_trim.png", "vtrim": "docs/datasheet_vref_trim_codes.png",
       "trim_temp": "docs/datasheet_vref_trimmed_temp.png", "trim_samples": "docs/datasheet_trim_error.png"}
COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
MEASURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s+from=")   # ngspice .meas ... from= to=
WHERE = re.compile(r"^(\w+)(?: temp=(" + NUMBER + r"))?(?:,.*)?$")
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")


class DatasheetError(Exception):
    """An input that is missing or garbled: the datasheet cannot be written."""


# ---------------------------------------------------------------- configurations and runs

def load_config(path, root=ROOT, _seen=()):
    """The configuration at path with its includes: kind, corners in order, rows (each marked
    locked when it comes from an included file), benches by name, drawn cells, library."""
    file = Path(root) / path
    if not file.is_file():
        raise DatasheetError(f"{path}: no such configuration")
    try:
        data = tomllib.loads(file.read_text())
    except tomllib.TOMLDecodeError as err:
        raise DatasheetError(f"{path}: not TOML ({err})") from None
    out = {"path": str(path), "kind": data.get("kind"), "corners": [], "rows": [], "benches": {},
           "cells": list(data.get("cell", [])), "library": dict(data.get("library", {}))}
    includes = data.get("include", [])
    for inc in [includes] if isinstance(includes, str) else includes:
        if inc in _seen:
            continue
        sub = load_config(inc, root, _seen + (str(path),))
        out["kind"] = out["kind"] or sub["kind"]
        out["corners"] += sub["corners"]
        out["rows"] += [dict(r, locked=True) for r in sub["rows"]]
        out["benches"].update(sub["benches"])
        out["cells"] += sub["cells"]
    out["corners"] += list(data.get("corner", []))
    out["rows"] += [dict(r, locked=False, file=str(path)) for r in data.get("spec", [])]
    out["benches"].update({b["name"]: b for b in data.get("bench", [])})
    return out


def bench_of(row):
    return row["figure"].split(".", 1)[0]


def drawn_cells(config):
    """The cells that the configuration simulates from their extracted layouts: [[cell]]
    entries with a layout and parasitics, and [library] cells when the library gives both."""
    lib = config["library"]
    names = [c["name"] for c in config["cells"] if c.get("layout") and c.get("parasitics")]
    if lib.get("layout") and lib.get("parasitics"):
        names += [c for c in lib.get("cells", []) if c not in names]
    return names


def schematic_cells(config):
    """The [library] cells simulated from their schematic netlists."""
    return [c for c in config["library"].get("cells", []) if c not in drawn_cells(config)]


# Figures that the model's command bench prints from its own sweep of the transistors (the
# whole circuit over temperature), not from the model: their source is the circuit's.
MODEL_BENCH_TRANSISTOR_FIGURES = {"ibias_min_na"}


def source(config, bench, figure=None):
    """'model', 'extracted' or 'schematic': what the configuration simulates for the bench
    (and, for the model's bench, the figure)."""
    if bench not in config["benches"]:
        raise DatasheetError(f"{config['path']}: no [[bench]] named {bench!r}")
    if bench == "model" and "command" in config["benches"][bench] and figure not in MODEL_BENCH_TRANSISTOR_FIGURES:
        return "model"
    return "extracted" if drawn_cells(config) else "schematic"


def source_label(config, kind):
    """The table's word: an extracted block simulated with schematic blocks is 'extracted core'."""
    if kind == "extracted" and schematic_cells(config):
        return "extracted core"
    return kind


def circuit_text(config):
    drawn, plain = drawn_cells(config), schematic_cells(config)
    if not drawn:
        return "every block from its schematic netlist"
    if len(drawn) > 1 and not plain:
        return f"{', '.join(drawn)}, each from its extracted layout (capacitance)"
    text = f"{', '.join(drawn)} from its extracted layout (capacitance)"
    return text + (f", {', '.join(plain)} from their schematic netlists" if plain else " alone")


def read_values(path):
    """{row: [(where, value, unit)]} from a run's spec/values.csv; raises on a missing file, a
    missing column, a short or long line, an empty field or a value that is not a finite number."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file (the sign-off run has not been made here)")
    text = path.read_text(errors="replace")
    reader = csv.DictReader(io.StringIO(text))
    if reader.fieldnames is None or any(c not in reader.fieldnames for c in VALUE_COLUMNS):
        raise DatasheetError(f"{path}: garbled: header {reader.fieldnames} lacks one of {VALUE_COLUMNS}")
    found = {}
    for line in reader:
        at = f"{path}:{reader.line_num}"
        if None in line or any(line.get(c) in (None, "") for c in VALUE_COLUMNS):
            raise DatasheetError(f"{at}: garbled line {line}")
        try:
            value = float(line["value"])
        except ValueError:
            raise DatasheetError(f"{at}: value {line['value']!r} of row {line['row']} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{at}: value {line['value']!r} of row {line['row']} is not finite")
        found.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
    if not found:
        raise DatasheetError(f"{path}: no figures")
    return found


def where_key(where, corners):
    """Sort key independent of the input order: the configuration's corner order, then temperature."""
    m = WHERE.match(where)
    names = [c["name"] for c in corners]
    if not m:
        return (len(names), math.inf, where)
    order = names.index(m[1]) if m[1] in names else len(names)
    return (order, float(m[2]) if m[2] is not None else -math.inf, where)


def worst(row, values, corners=()):
    """(where, value) with the least margin to the row's limits: the largest against a lone max,
    the smallest against a lone min, the nearest end of a window. Equal margins go to the first
    in corner order, then temperature, so the order of the input does not matter."""
    if not values:
        raise DatasheetError(f"row {row['name']}: no values to pick the worst from")

    def margin(value):
        return min(value - row.get("min", -math.inf), row.get("max", math.inf) - value)
    ordered = sorted(values, key=lambda v: where_key(v[0], corners))
    where, value = min(ordered, key=lambda v: margin(v[1]))[:2]
    return where, value


def typical(values, corner, temp):
    """The value at the nominal corner and temperature, or None when the row is not run there."""
    for where, value, *_ in values:
        m = WHERE.match(where)
        if m and m[1] == corner and (m[2] is None or float(m[2]) == float(temp)):
            return value
    return None


def verdicts(report, path):
    """{row: 'met' | 'missed' | ...} as the run judged it (report.json), stretch rows from its notes."""
    try:
        spec = report["checks"]["spec"]
        items = spec["items"]
    except (KeyError, TypeError):
        raise DatasheetError(f"{path}: no checks.spec.items") from None
    out = {}
    for item in items:
        if "name" not in item or "status" not in item:
            raise DatasheetError(f"{path}: a spec item without name or status: {item}")
        text = "met" if item["status"] == "pass" else "missed"
        out[item["name"]] = text + (" (signoff/pending)" if item.get("pending") and text != "met" else "")
    for note in spec.get("notes", []):
        m = re.match(r"stretch row (\w+), (met|missed)\b", note)
        if m:
            out[m[1]] = f"{m[2]} (stretch)"
    return out


def sha256(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


class Run:
    """One sign-off run: its configuration, figures, verdicts, date and what changed since."""

    def __init__(self, config_path, folder, root=ROOT):
        self.root = Path(root)
        self.config = load_config(config_path, root)
        self.folder = Path(folder)
        self.name = self.folder.name
        self.spec = self.root / self.folder / "spec"
        values = self.spec / "values.csv"
        self.values = read_values(values)
        self.date = datetime.datetime.fromtimestamp(values.stat().st_mtime, datetime.timezone.utc)
        report = self.root / self.folder / "report.json"
        if not report.is_file():
            raise DatasheetError(f"{self.folder / 'report.json'}: no such file")
        try:
            self.report = json.loads(report.read_text())
        except json.JSONDecodeError as err:
            raise DatasheetError(f"{self.folder / 'report.json'}: garbled ({err})") from None
        self.verdicts = verdicts(self.report, self.folder / "report.json")
        inputs = self.report.get("inputs", {})
        self.missing = sorted(p for p in inputs if not (self.root / p).is_file())
        self.changed = sorted(p for p, h in inputs.items()
                              if p not in self.missing and sha256(self.root / p) != h)
        self.corners = self.config["corners"]
        if not self.corners:
            raise DatasheetError(f"{config_path}: no corners")

    def text(self):
        """The run's name, as each figure cites it."""
        return (f"signoff run {self.config['path']} (`{self.folder}`, values.csv of "
                f"{self.date:%Y-%m-%d %H:%M} UTC)")

    def state(self):
        if not self.changed and not self.missing:
            changed = "the files it read are unchanged in the checkout"
        else:
            changed = "; ".join(f"{what} in the checkout since the run: " + ", ".join(f"`{p}`" for p in paths)
                                for what, paths in (("changed", self.changed), ("missing", self.missing)) if paths)
        return (f"verdict {self.report.get('verdict', 'not recorded')}; {circuit_text(self.config)}; "
                f"{changed}")

    def nominal(self):
        c = self.corners[0]
        return c["name"], c["temp"]

    def rows(self):
        """One entry a row: locked rows first, then the configuration's own."""
        corner, temp = self.nominal()
        out = []
        rows = [r for r in self.config["rows"] if r["locked"]] + [r for r in self.config["rows"] if not r["locked"]]
        for row in rows:
            got = self.values.get(row["name"])
            if not got:
                raise DatasheetError(f"{self.folder / 'spec/values.csv'}: no figure for row {row['name']} "
                                     f"({row['figure']}, {row.get('file', 'locked limits')})")
            for where, _, unit in got:
                if row.get("unit") and unit != row["unit"]:
                    raise DatasheetError(f"{self.folder / 'spec/values.csv'}: row {row['name']} at {where} "
                                         f"in {unit!r}, the configuration says {row['unit']!r}")
            if row["name"] not in self.verdicts:
                raise DatasheetError(f"{self.folder / 'report.json'}: no verdict for row {row['name']}")
            kind = source(self.config, bench_of(row), row["figure"].split(".", 1)[-1])
            # a row that every fixed-seed sample must hold has one figure a sample and none for
            # the part at tt, 27 °C; a statistic over the samples (vref_sigma) is its figure there
            each = bool(row.get("samples")) and row.get("statistic", "worst") == "worst"
            out.append({"name": row["name"], "row": row, "values": got, "each_sample": each,
                        "typ": None if each else typical(got, corner, temp),
                        "worst": worst(row, got, self.corners),
                        "source": kind, "label": source_label(self.config, kind), "run": self.name,
                        "status": self.verdicts[row["name"]],
                        "note": " (stretch)" if row.get("stretch") else "" if row["locked"] else " (project row)"})
        return out

    def bench_dir(self, bench, where):
        folder = self.spec / bench / where
        if not folder.is_dir():
            raise DatasheetError(f"{folder.relative_to(self.root)}: no such run folder")
        return folder

    def figures(self, bench, where, names):
        """The named figures that a run printed ("name = number" in run.log, then post.log; in
        command.log for a command bench)."""
        folder = self.bench_dir(bench, where)
        logs = logs_of(self.config, bench)
        found = printed(folder, logs=logs)
        missing = [n for n in names if n not in found]
        if missing:
            raise DatasheetError(f"{folder.relative_to(self.root)}: {' and '.join(logs)} print no "
                                 f"{', '.join(missing)}")
        return {n: found[n] for n in names}

    def values_at(self, row):
        got = self.values.get(row)
        if not got:
            raise DatasheetError(f"{self.folder / 'spec/values.csv'}: no figure for row {row}")
        return got


def logs_of(config, bench):
    """The logs in which a run of the bench prints its figures: a deck's run.log and its post
    script's post.log; a command bench's command.log (the sign-off keeps its output there)."""
    if bench not in config["benches"]:
        raise DatasheetError(f"{config['path']}: no [[bench]] named {bench!r}")
    return ("command.log",) if "command" in config["benches"][bench] else ("run.log", "post.log")


def printed(folder, pattern=FIGURE, logs=("run.log", "post.log")):
    from lawmote.measure import printed as read   # the one reader of a run's printed figures
    return read(folder, logs=logs, pattern=pattern)


def need(data, key, where, kind=None, prefix=""):
    """data[key], or an error naming the file and the field (prefix + key); kind 'number' or
    'numbers' also checks that it is a finite number or a non-empty list of them."""
    if not isinstance(data, dict) or key not in data or data[key] is None:
        raise DatasheetError(f"{where}: no field {prefix + key!r}")
    value, key = data[key], prefix + key
    if kind == "number" and not (isinstance(value, (int, float)) and not isinstance(value, bool)
                                 and math.isfinite(value)):
        raise DatasheetError(f"{where}: field {key!r} = {value!r} is not a finite number")
    if kind == "numbers" and not (isinstance(value, list) and value and all(
            isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in value)):
        raise DatasheetError(f"{where}: field {key!r} is not a non-empty list of finite numbers")
    return value


def read_json(path, root):
    file = Path(root) / path
    if not file.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        return json.loads(file.read_text())
    except json.JSONDecodeError as err:
        raise DatasheetError(f"{path}: garbled JSON ({err})") from None


# ---------------------------------------------------------------- the tables

def limit_text(row):
    parts = [f"{'≥' if k == 'min' else '≤'} {row[k]:g}" for k in ("min", "max") if k in row]
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def num(x):
    return f"{x:.4g}"


def results_table(entries):
    """The table of rows that both the README and the datasheet print."""
    out = ["| row | limit | tt, 27 °C | worst (where) | source | run | status |",
           "|---|---|---|---|---|---|---|"]
    for e in entries:
        typ = num(e["typ"]) if e["typ"] is not None else "–²" if e.get("each_sample") else "–¹"
        where, value = e["worst"]
        out.append(f"| {e['name']}{e['note']} | {limit_text(e['row'])} | {typ} | {num(value)} ({where}) | "
                   f"{e['label']} | {e['run']} | {e['status']} |")
    out += ["", "¹ the row is not run at tt, 27 °C (its conditions are in its configuration)."]
    counts = sorted({e["row"]["samples"] for e in entries if e.get("each_sample")})
    if counts:
        out.append(f"² every one of the row's {' or '.join(map(str, counts))} fixed-seed mismatch samples must "
                   f"hold it: one figure a sample, the worst beside it.")
    return "\n".join(out)


def run_lines(runs, commit):
    lines = [f"- `{r.name}`: {r.text()}; {r.state()}." for r in runs]
    lines.append(f"- The checkout's commit when this was generated: {commit} (a sign-off run records "
                 f"no commit; the inputs each run read are compared with the checkout above).")
    return "\n".join(lines)


def readme_section(runs, entries, commit):
    return "\n".join([
        f"<!-- generated by {GENERATOR} (make datasheet) from the sign-off runs named below; "
        f"do not edit by hand -->",
        "Runs:", run_lines(runs, commit), "",
        "Every locked row, before trim, then the project's own rows; the status is the run's own "
        "verdict. The curves and the rest of the figures are in `docs/datasheet.md`, written by the "
        "same generator.", "",
        results_table(entries)])


def replace_section(text, body, begin=BEGIN, end=END):
    """text with everything between the markers replaced by body; the rest is kept as it is."""
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise DatasheetError(f"README: needs one {begin} followed by one {end}")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return f"{head}{begin}\n{body}\n{end}{tail}"


def git_commit(root):
    head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True)
    if head.returncode != 0 or not head.stdout.strip():
        raise DatasheetError(f"{root}: git rev-parse --short HEAD failed ({head.stderr.strip()})")
    dirty = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True)
    changed = [l[3:] for l in dirty.stdout.splitlines()
               if l[3:] not in (DOC, README) and not l[3:].startswith("docs/datasheet_")]
    return head.stdout.strip() + (f" with uncommitted changes to {', '.join(changed)}" if changed else "")


# ---------------------------------------------------------------- the data behind the plots

def temps_of(run, bench):
    """The temperatures at which the rows on bench are run (their `at`), in order."""
    temps = sorted({float(t) for r in run.config["rows"] if bench_of(r) == bench
                    for t in r.get("at", {}).get("temp", [])})
    if not temps:
        raise DatasheetError(f"{run.config['path']}: no row of bench {bench} is run at given temperatures")
    return temps


def settle_data(run):
    """{(corner, temp): figures} of every settle run at the rows' temperatures."""
    names = ["idd_ua", "idd_off_na", "q_wake_pc", "t_cold_us", "t_reenable_us", "overshoot_pct",
             "dead_edges", "vref_v", "ibias_na"]
    return {(c["name"], t): run.figures("settle", f"{c['name']}_temp_{t:g}", names)
            for c in run.corners for t in temps_of(run, "settle")}


def trim_data(run):
    """{corner: [IBIAS at codes 0..7, nA]} from the trim bench's measures ib0..ib7, checked
    against the figures it prints at codes 0, 4 and 7."""
    out = {}
    for c in run.corners:
        folder = run.bench_dir("trim", c["name"])
        meas = printed(folder, MEASURE)
        missing = [f"ib{k}" for k in range(8) if f"ib{k}" not in meas]
        if missing:
            raise DatasheetError(f"{folder.relative_to(run.root)}: run.log has no measure {', '.join(missing)}")
        codes = [meas[f"ib{k}"] * 1e9 for k in range(8)]
        shown = run.figures("trim", c["name"], ["ibias_code0_na", "ibias_code4_na", "ibias_code7_na"])
        for k in (0, 4, 7):
            if not math.isclose(codes[k], shown[f"ibias_code{k}_na"], rel_tol=1e-5, abs_tol=1e-6):
                raise DatasheetError(f"{folder.relative_to(run.root)}: measure ib{k} ({codes[k]:.6g} nA) "
                                     f"disagrees with ibias_code{k}_na ({shown[f'ibias_code{k}_na']:.6g})")
        out[c["name"]] = codes
    return out


def drift_data(run):
    """{corner: (temperatures, VREF)} from the drift bench's raw files (transistors)."""
    from lawmote import raw
    out = {}
    for c in run.corners:
        path = run.bench_dir("drift", c["name"]) / "drift.raw"
        try:
            d = raw.read(path, ["v(vref)"])
        except raw.RawFileError as err:
            raise DatasheetError(str(err)) from None
        out[c["name"]] = (d["axis"], d["v(vref)"])
    return out


def model_data(run):
    """{corner: model.json} of the model bench at every corner, checked field by field."""
    out = {}
    err_rows = {w: v for w, v, _ in run.values_at("model_vref")}
    for c in run.corners:
        rel = (run.spec / "model" / c["name"] / "model.json").relative_to(run.root)
        m = read_json(rel, run.root)
        for key in ("corner", "transistors", "model"):
            need(m, key, rel)
        if m["corner"] != c["name"]:
            raise DatasheetError(f"{rel}: field 'corner' is {m['corner']!r}, not {c['name']!r}")
        if need(m, "vdd", rel, "number") != c["vdd"]:
            raise DatasheetError(f"{rel}: field 'vdd' is {m['vdd']}, the corner's supply is {c['vdd']}")
        need(m, "vref_err_mv", rel, "number")
        n = len(need(m, "temp_c", rel, "numbers"))
        for key in ("vref_model_v", "vref_sim_v", "vr_model_v", "ibias_model_na"):
            if len(need(m, key, rel, "numbers")) != n:
                raise DatasheetError(f"{rel}: field {key!r} has {len(m[key])} values, temp_c has {n}")
        sweep = need(m, "sweep", rel)
        n = len(need(sweep, "temp_c", rel, "numbers", "sweep."))
        for key in ("vref_v", "ibias_na"):
            if len(need(sweep, key, rel, "numbers", "sweep.")) != n:
                raise DatasheetError(f"{rel}: field 'sweep.{key}' has {len(sweep[key])} values, "
                                     f"sweep.temp_c has {n}")
        got = typical([(w, v) for w, v in err_rows.items()], c["name"], c["temp"])
        if got is None:
            raise DatasheetError(f"{run.folder / 'spec/values.csv'}: no model_vref figure at {c['name']}")
        if not math.isclose(got, m["vref_err_mv"], rel_tol=1e-3, abs_tol=5e-3):
            raise DatasheetError(f"{rel}: vref_err_mv {m['vref_err_mv']} disagrees with the run's "
                                 f"model_vref figure {got} at {c['name']}")
        out[c["name"]] = m
    return out


MODEL_FIELDS = (("vref_27_v", "VREF at 27 °C", "V", 1, 4),
                ("ibias_27_na", "IBIAS at 27 °C, code 4", "nA", 1, 2),
                ("sigma_mv", "VREF σ from the kit's Pelgrom figures and the drawn areas", "mV", 1, 2),
                ("noise_uv_rms", "VREF noise, integrated from `.noise` (an estimate: ngspice has no "
                                 "periodic noise analysis and its devices are silent in transient)",
                 "µV rms", 1, 1),
                ("i_avg_na", "average supply current at the duty cycle, worst of −20, 27 and 85 °C "
                             "(charge per wake and off current from the settle bench)", "nA", 1, 1))


def model_file(root, corner=MODEL_CORNER):
    rel = MODEL_FILE.format(corner=corner)
    m = read_json(rel, root)
    for key in ("corner", "vdd", "duty", "wake"):
        need(m, key, rel)
    if m["corner"] != corner:
        raise DatasheetError(f"{rel}: field 'corner' is {m['corner']!r}, not {corner!r}")
    need(m, "vdd", rel, "number")
    need(m, "duty", rel, "number")
    for key, *_ in MODEL_FIELDS:
        need(m, key, rel, "number")
    if "sigma_300_mv" not in m:
        raise DatasheetError(f"{rel}: no field 'sigma_300_mv' (null when not computed)")
    if m["sigma_300_mv"] is not None:
        need(m, "sigma_300_mv", rel, "number")
    if not isinstance(m["wake"], dict) or not m["wake"]:
        raise DatasheetError(f"{rel}: field 'wake' is not a non-empty table")
    return rel, m


def mismatch_samples(root, run):
    """(per-sample VREF in mV, text naming the run) at tt: the `make mismatch` run when there is
    one, else the sign-off run's own samples; and the same for ss and ff when `make mismatch`
    ran there (the settle bench's vref_v)."""
    root = Path(root)
    out = {}
    for corner, bench, key, scale in (("tt", "mismatch", "vref_mv", 1.0), ("ss", "settle", "vref_v", 1e3),
                                      ("ff", "settle", "vref_v", 1e3)):
        state_path = root / MISMATCH / f"{corner}.json"
        folders = sorted((root / MISMATCH / corner / "spec" / bench).glob("*_sample_*"))
        if state_path.is_file() and folders:
            state = read_json(Path(MISMATCH) / f"{corner}.json", root)
            text = (f"`make mismatch CORNER={corner}` (`{need(state, 'command', state_path)}`) of "
                    f"{need(state, 'date', state_path)}, on the checkout at commit "
                    f"{need(state, 'commit', state_path)}"
                    + (f" with uncommitted changes to {', '.join(state['changed'])}" if state.get("changed") else "")
                    + ", the drawn lawmote_ref from its extracted layout, the other blocks schematic")
        elif corner == "tt":  # the sign-off's own samples
            folders = sorted(run.spec.glob("mismatch/*_sample_*"))
            if not folders:
                raise DatasheetError(f"{run.spec.relative_to(root)}/mismatch: no samples, and no "
                                     f"`make mismatch` run in {MISMATCH}/tt")
            text = (f"the {len(folders)} samples of {run.text()} (`make mismatch` has not been run "
                    f"here), {circuit_text(run.config)}")
        else:
            out[corner] = None   # not run here: the datasheet says so
            continue
        vals = []
        for f in folders:
            got = printed(f)
            if key not in got:
                raise DatasheetError(f"{f.relative_to(root)}: run.log and post.log print no {key}")
            vals.append(got[key] * scale)
        out[corner] = (vals, text, bench)
    return out


def stats(values):
    n = len(values)
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1)) if n > 1 else math.nan
    return mean, sigma


# ---------------------------------------------------------------- the VREF trim

def at_folder(run, bench, corner, temp):
    """The run folder's name of bench at a corner and temperature (spec/BENCH/CORNER_temp_T):
    the sign-off writes the temperature as the configuration gives it (27) or as a number (27.0)."""
    names = list(dict.fromkeys([f"{corner}_temp_{temp:g}", f"{corner}_temp_{float(temp)}"]))
    found = [n for n in names if (run.spec / bench / n).is_dir()]
    if len(found) > 1:
        raise DatasheetError(f"{(run.spec / bench).relative_to(run.root)}: both {' and '.join(found)}: "
                             f"which is the run's?")
    if not found:
        raise DatasheetError(f"{(run.spec / bench / names[0]).relative_to(run.root)}: no such run folder"
                             + (f" (nor {names[1]})" if len(names) > 1 else ""))
    return found[0]


def printed_vector(path, name, n, root=None):
    """The n values (index 0..n-1) of the vector that the ngspice control line `print NAME` lists:
    a table under a header "Index  [scale]  NAME", repeated on each page, tab-separated, with blank
    cells past the vector's end when the plot's scale is longer. Raises naming the file when an
    index is missing, given twice with two values, or not a number."""
    path = Path(path)
    shown = path.relative_to(root) if root else path
    if not path.is_file():
        raise DatasheetError(f"{shown}: no such file")
    column, found = None, {}
    for line in path.read_text(errors="replace").splitlines():
        head = line.split()
        if head and head[0] == "Index":
            column = head.index(name) if name in head else None
            continue
        cells = line.rstrip("\n").split("\t")
        if column is None or not cells[0].strip().isdigit():
            continue
        k = int(cells[0])
        if k >= n:
            continue
        text = cells[column].strip() if column < len(cells) else ""
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{shown}: `print {name}` gives {text!r} at index {k}, not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{shown}: `print {name}` gives {text!r} at index {k}, not finite")
        if k in found and found[k] != value:
            raise DatasheetError(f"{shown}: `print {name}` gives index {k} twice, {found[k]} and {value}")
        found[k] = value
    missing = [k for k in range(n) if k not in found]
    if missing:
        raise DatasheetError(f"{shown}: `print {name}` lists no {name}[{missing[0]}]"
                             + (f" (and {len(missing) - 1} more of 0..{n - 1})" if len(missing) > 1 else ""))
    return [found[k] for k in range(n)]


def same(a, b, tol):
    return math.isclose(a, b, rel_tol=1e-6, abs_tol=tol)


def rows_agree(run, bench, corner, temp, figures, where):
    """The run's table (values.csv) against the figures read from a run folder: each row of the
    bench that is run at every corner (no samples) must give the same value there, so that the
    section and the table of results come from one run."""
    for row in run.config["rows"]:
        if bench_of(row) != bench or row.get("samples") or corner not in row.get("corners", [corner]):
            continue
        figure = row["figure"].split(".", 1)[1]
        if figure not in figures:
            continue
        got = typical(run.values_at(row["name"]), corner, temp)
        if got is None:
            raise DatasheetError(f"{run.folder / 'spec/values.csv'}: no figure for row {row['name']} at "
                                 f"{corner} temp={temp:g}")
        if not math.isclose(got, figures[figure], rel_tol=1e-5, abs_tol=1e-9):
            raise DatasheetError(f"{where}: {figure} = {figures[figure]:.7g}, but values.csv gives row "
                                 f"{row['name']} = {got:.7g} at {corner}: the folder is not the run's")


VTRIM_FIGURES = ("step_min_mv", "step_max_mv", "vref_code0_v", "vref_mid_v", "vref_code31_v",
                 "range_down_mv", "range_up_mv", "ibias_min_na")
TRIM_FIGURES = ("code", "search_err_mv", "vref_pick_v", "vref27_v", "err27_mv", "errt_mv", "pick_gap_mv",
                "ppm_per_c", "ibias_min_na")
SAMPLE_FIGURES = ("code", "vref27_v", "err27_mv", "errt_mv", "ppm_per_c")


def trim_temp(run, bench):
    temps = temps_of(run, bench)
    if len(temps) != 1:
        raise DatasheetError(f"{run.config['path']}: the rows of bench {bench} are run at {temps}, not at "
                             f"one trim temperature")
    return temps[0]


def vtrim_data(run, codes=TRIM_CODES, mid=TRIM_MID):
    """{corner: {figures..., "vr": [VREF at codes 0..31, V], "folder": ...}} from the vtrim bench
    at its one temperature: the figures it prints and its `print vr` table, checked one against
    the other, and against the run's table."""
    temp = trim_temp(run, "vtrim")
    out = {}
    for c in run.corners:
        where = at_folder(run, "vtrim", c["name"], temp)
        folder = run.bench_dir("vtrim", where)
        rel = folder.relative_to(run.root)
        f = run.figures("vtrim", where, VTRIM_FIGURES)
        vr = printed_vector(folder / "run.log", "vr", codes, run.root)
        steps = [(b - a) * 1e3 for a, b in zip(vr, vr[1:])]
        for name, value, tol in (("vref_code0_v", vr[0], 1e-7), ("vref_mid_v", vr[mid], 1e-7),
                                 ("vref_code31_v", vr[-1], 1e-7), ("step_min_mv", min(steps), 1e-4),
                                 ("step_max_mv", max(steps), 1e-4),
                                 ("range_down_mv", (vr[mid] - vr[0]) * 1e3, 1e-4),
                                 ("range_up_mv", (vr[-1] - vr[mid]) * 1e3, 1e-4)):
            if not same(value, f[name], tol):
                raise DatasheetError(f"{rel}/run.log: {name} = {f[name]:.7g}, but `print vr` gives "
                                     f"{value:.7g}")
        rows_agree(run, "vtrim", c["name"], temp, f, rel)
        out[c["name"]] = dict(f, vr=vr, steps=steps, folder=rel, temp=temp)
    return out


def sweep_of(folder, root, figures):
    """(temperatures, VREF) of trim_sweep.raw in a trim_search folder, checked against the figures
    the sweep printed (vref27_v, errt_mv)."""
    from lawmote import raw
    path = folder / "trim_sweep.raw"
    try:
        d = raw.read(path, ["v(vref)"])
    except raw.RawFileError as err:
        raise DatasheetError(str(err).replace(str(root) + "/", "")) from None
    t, v = [float(x) for x in d["axis"]], [float(x) for x in d["v(vref)"]]
    rel = path.relative_to(root)
    at = min(range(len(t)), key=lambda k: abs(t[k] - T_TRIM))
    if abs(t[at] - T_TRIM) > 1e-6:
        raise DatasheetError(f"{rel}: the sweep has no point at {T_TRIM:g} °C")
    for name, value, tol in (("vref27_v", v[at], 1e-7),
                             ("errt_mv", max(abs(x - TRIM_TARGET_V) for x in v) * 1e3, 1e-4)):
        if not same(value, figures[name], tol):
            raise DatasheetError(f"{rel}: gives {name} {value:.7g}, the run printed {figures[name]:.7g}")
    return t, v


def trim_search_data(run):
    """{corner: {figures..., "sweep": (temperatures, VREF)}} of the trim_search bench at each
    corner: the picked code and what it leaves (command.log) and the sweep at that code."""
    temp = trim_temp(run, "trim_search")
    out = {}
    for c in run.corners:
        where = at_folder(run, "trim_search", c["name"], temp)
        folder = run.bench_dir("trim_search", where)
        f = run.figures("trim_search", where, TRIM_FIGURES)
        code_of(f["code"], folder.relative_to(run.root))
        rows_agree(run, "trim_search", c["name"], temp, f, folder.relative_to(run.root))
        out[c["name"]] = dict(f, sweep=sweep_of(folder, run.root, f), folder=folder.relative_to(run.root),
                              where=where, temp=temp)
    return out


def code_of(value, where, codes=TRIM_CODES):
    if value != int(value) or not 0 <= value < codes:
        raise DatasheetError(f"{where}: code = {value:g} is not one of the codes 0..{codes - 1}")
    return int(value)


def sample_folders(base):
    """The *_sample_N folders under base, by N."""
    def number(p):
        tail = p.name.rsplit("_", 1)[1]
        return int(tail) if tail.isdigit() else math.inf
    return sorted(base.glob("*_sample_*"), key=number)


def trim_sample_figures(folders, root, logs):
    """[{figure: value}] of each sample folder: SAMPLE_FIGURES, each one required."""
    out = []
    for folder in folders:
        got = printed(folder, logs=logs)
        missing = [k for k in SAMPLE_FIGURES if k not in got]
        if missing:
            raise DatasheetError(f"{folder.relative_to(root)}: {' and '.join(logs)} print no "
                                 f"{', '.join(missing)}")
        code_of(got["code"], folder.relative_to(root))
        out.append({k: got[k] for k in SAMPLE_FIGURES})
    return out


def trim_samples(root, run, search):
    """{corner: (figures of each sample, text naming the run) or None when not run here}: at tt the
    sign-off run's own fixed-seed samples of trim_search (as many as its rows ask for), at ss and
    ff the record of `make trim-samples CORNER=...` (build/trim/CORNER.json and its folders)."""
    root = Path(root)
    logs = logs_of(run.config, "trim_search")
    asked = {r.get("samples") for r in run.config["rows"] if bench_of(r) == "trim_search" and r.get("samples")}
    if len(asked) != 1:
        raise DatasheetError(f"{run.config['path']}: the trim_search rows over samples ask for "
                             f"{sorted(asked) or 'no'} samples, not one number")
    asked, nominal = asked.pop(), run.nominal()[0]
    base = run.spec / "trim_search"
    prefix = search[nominal]["where"] + "_sample_"
    folders = [f for f in sample_folders(base) if f.name.startswith(prefix)] if base.is_dir() else []
    if len(folders) != asked:
        raise DatasheetError(f"{base.relative_to(root)}: {len(folders)} folders {prefix}N, the rows ask "
                             f"for {asked} samples")
    out = {nominal: (trim_sample_figures(folders, root, logs),
                     f"the {asked} fixed-seed samples of {run.text()}, {circuit_text(run.config)}")}
    for corner in (c["name"] for c in run.corners if c["name"] != nominal):
        state_rel = Path(TRIM) / f"{corner}.json"
        base = root / TRIM / corner / "spec" / "trim_search"
        folders = sample_folders(base) if base.is_dir() else []
        if not (root / state_rel).is_file():
            if folders:
                raise DatasheetError(f"{state_rel}: no such file, but {base.relative_to(root)} holds "
                                     f"{len(folders)} samples: which run made them?")
            out[corner] = None     # not run here: the datasheet says so
            continue
        state = read_json(state_rel, root)
        n = need(state, "samples", state_rel, "number")
        for key in ("command", "date", "commit", "before", "after"):
            need(state, key, state_rel)
        if len(folders) != n:
            raise DatasheetError(f"{base.relative_to(root)}: {len(folders)} sample folders, {state_rel} "
                                 f"records a run of {n:g}")
        text = (f"`make trim-samples CORNER={corner}` (`{state['command']}`) of {state['date']}, on the "
                f"checkout at commit {state['commit']}"
                + (f" with uncommitted changes to {', '.join(state['changed'])}" if state.get("changed") else "")
                + ("" if state["after"] == state["before"] else
                   " (the sources changed during the run)")
                + f", {circuit_text(run.config)}")
        out[corner] = (trim_sample_figures(folders, root, logs), text)
    return out


def model_trim(model, rel, codes=TRIM_CODES):
    """The model file's trim record (lawmote/model.py report()), checked field by field."""
    trim = need(model, "trim", rel)
    for key in ("code", "target_v", "err27_mv", "errt_mv"):
        need(trim, key, rel, "number", "trim.")
    code_of(trim["code"], f"{rel}: field 'trim.code'", codes)
    n = len(need(model, "temp_c", rel, "numbers"))
    if len(need(trim, "vref_code_v", rel, "numbers", "trim.")) != n:
        raise DatasheetError(f"{rel}: field 'trim.vref_code_v' has {len(trim['vref_code_v'])} values, "
                             f"temp_c has {n}")
    if len(need(trim, "vref_27_by_code_v", rel, "numbers", "trim.")) != codes:
        raise DatasheetError(f"{rel}: field 'trim.vref_27_by_code_v' has {len(trim['vref_27_by_code_v'])} "
                             f"values, not one at each of the {codes} codes")
    change = need(trim, "change_sigma_mv", rel)
    if not isinstance(change, dict) or not change:
        raise DatasheetError(f"{rel}: field 'trim.change_sigma_mv' is not a non-empty table")
    for key in change:
        need(change, key, rel, "number", "trim.change_sigma_mv.")
    for key in ("threshold_error_uv", "threshold_error_trim_uv", "static_uv", "static_trim_uv"):
        need(model["wake"], key, rel, "number", "wake.")
    return trim


# ---------------------------------------------------------------- the plots

def _figure(rows=1, height=5.0, sharex=True):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(rows, 1, figsize=(7.5, height), sharex=sharex and rows > 1, squeeze=False)
    return plt, fig, [a for a in axes[:, 0]]


def _png(plt, fig, footer):
    fig.text(0.01, 0.005, footer, fontsize=6.5, color="0.35", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=80, metadata={"Software": None})
    plt.close(fig)
    return buf.getvalue()


def plot_vref(drift, models, limit_mv, labels, footer):
    """Top: VREF less the transistors' VREF at 27 C, per corner (transistors solid, model dashed);
    bottom: model minus transistors at the model bench's temperatures."""
    import numpy as np
    plt, fig, (top, bottom) = _figure(2, 5.5)
    for corner, (t, v) in drift.items():
        ref = float(np.interp(27.0, t, v))
        colour = COLOURS.get(corner)
        top.plot(t, (v - ref) * 1e3, color=colour, lw=1.6,
                 label=f"{labels[corner]} transistors, {ref * 1e3:.1f} mV at 27 °C")
        m = models[corner]
        top.plot(m["sweep"]["temp_c"], [(x - ref) * 1e3 for x in m["sweep"]["vref_v"]], color=colour,
                 lw=1.2, ls="--", label=f"{corner} model")
        bottom.plot(m["temp_c"], [(a - b) * 1e3 for a, b in zip(m["vref_model_v"], m["vref_sim_v"])],
                    "o-", color=colour, ms=4, label=corner)
    top.set_ylabel("VREF − VREF(27 °C) (mV)")
    top.legend(fontsize=6.5, ncol=2)
    top.grid(alpha=0.3)
    for y in (-limit_mv, limit_mv):
        bottom.axhline(y, color="0.4", ls=":", lw=1)
    bottom.set_ylabel("model − transistors (mV)")
    bottom.set_xlabel("temperature (°C)")
    bottom.legend(fontsize=7, ncol=3)
    bottom.grid(alpha=0.3)
    return _png(plt, fig, footer)


def plot_enable(traces, labels, footer):
    plt, fig, (top, bottom) = _figure(2, 5.5)
    for corner, (t, v, i) in traces.items():
        x = (t - 2e-6) * 1e6
        keep = (x >= -0.5) & (x <= 4.0)
        top.plot(x[keep], v[keep] * 1e3, color=COLOURS.get(corner), lw=1.3, label=labels[corner])
        bottom.plot(x[keep], -i[keep] * 1e6, color=COLOURS.get(corner), lw=1.0, label=corner)
    top.axvline(3.0, color="0.4", ls=":", lw=1)
    top.text(3.03, 50, "3 µs", fontsize=7, color="0.3")
    top.set_ylabel("VREF (mV)")
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    bottom.set_ylabel("supply current (µA)")
    bottom.set_xlabel("time from EN rising (µs)")
    bottom.grid(alpha=0.3)
    return _png(plt, fig, footer)


def plot_mismatch(samples, limit_mv, labels, footer):
    plt, fig, (ax,) = _figure(1, 5.0)
    for corner, (vals, _, _) in ((c, s) for c, s in samples.items() if s):
        mean, sigma = stats(vals)
        ax.hist(vals, bins=30, alpha=0.55, color=COLOURS.get(corner),
                label=f"{labels[corner]}: {len(vals)} samples, mean {mean:.1f} mV, σ {sigma:.2f} mV")
    ax.set_xlabel(f"VREF (mV); the row vref_sigma holds σ at tt ≤ {limit_mv:g} mV")
    ax.set_ylabel("samples")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    return _png(plt, fig, footer)


def plot_pm(pm, ugf, limit, labels, footer):
    plt, fig, (ax,) = _figure(1, 5.0)
    names = list(pm)
    bars = ax.bar([labels[c] for c in names], [pm[c] for c in names], color=[COLOURS.get(c, "0.5") for c in names], width=0.5)
    for b, c in zip(bars, names):
        ax.text(b.get_x() + b.get_width() / 2, pm[c] + 1, f"{pm[c]:.1f}°\nUGF {ugf[c] / 1e3:.0f} kHz",
                ha="center", va="bottom", fontsize=8)
    ax.axhline(limit, color="0.3", ls=":", lw=1)
    ax.text(-0.45, limit + 1, f"limit {limit:g}°", fontsize=7, ha="left")
    ax.set_ylim(0, 110)
    ax.set_ylabel("phase margin, 2 pF (°)")
    ax.set_xlabel("corner")
    ax.grid(alpha=0.3, axis="y")
    return _png(plt, fig, footer)


def plot_trim(codes, labels, footer):
    plt, fig, (ax,) = _figure(1, 5.0)
    k = list(range(8))
    ax.plot(k, [50 * (4 + c) / 8 for c in k], color="0.5", ls="--", lw=1, label="50 nA·(4 + code)/8")
    for corner, vals in codes.items():
        ax.plot(k, vals, "o-", color=COLOURS.get(corner), ms=4, label=labels[corner])
    ax.set_xlabel("trim code (TRIM2..TRIM0)")
    ax.set_ylabel("IBIAS into 0.5 V (nA)")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    return _png(plt, fig, footer)


def plot_vtrim(vtrim, search, model, limits, labels, footer):
    """Top: VREF at each trim code at 27 °C per corner, the picked code marked, the model at tt
    dashed, the 0.600 V target and the mid code dotted; bottom: each step with the rows' limits."""
    plt, fig, (top, bottom) = _figure(2, 5.5)
    codes = list(range(TRIM_CODES))
    for corner, v in vtrim.items():
        colour = COLOURS.get(corner)
        top.plot(codes, [x * 1e3 for x in v["vr"]], "o-", color=colour, ms=3, lw=1.2, label=labels[corner])
        k = int(search[corner]["code"])
        top.plot([k], [v["vr"][k] * 1e3], "*", color=colour, ms=11, mec="k", mew=0.5)
        bottom.plot(codes[1:], v["steps"], "o-", color=colour, ms=3, lw=1.0, label=corner)
    if model:
        code, vdd, by_code = model
        top.plot(codes, [x * 1e3 for x in by_code], color=COLOURS.get(MODEL_CORNER), ls="--", lw=1.0,
                 label=f"{MODEL_CORNER} model ({vdd:g} V)")
    top.axhline(TRIM_TARGET_V * 1e3, color="0.3", ls=":", lw=1)
    top.axvline(TRIM_MID, color="0.5", ls=":", lw=1)
    top.text(TRIM_MID + 0.3, top.get_ylim()[0] + 3, f"mid code {TRIM_MID} (untrimmed)", fontsize=7, color="0.3")
    top.set_ylabel("VREF at 27 °C (mV); ★ picked code")
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    for name, y in limits.items():
        bottom.axhline(y, color="0.4", ls=":", lw=1)
        bottom.text(0.2, y + 0.15, name, fontsize=7, color="0.3")
    bottom.set_ylabel("step from code − 1 (mV)")
    bottom.set_xlabel("VREF trim code (VTRIM4..VTRIM0)")
    bottom.legend(fontsize=7, ncol=3)
    bottom.grid(alpha=0.3)
    return _png(plt, fig, footer)


def plot_trim_temp(search, model, limit_mv, labels, footer):
    """VREF over temperature at the code each corner's search picked at 27 °C, the model at its own
    code dashed, with the 0.600 V target and the row trim_errt's band."""
    plt, fig, (ax,) = _figure(1, 5.0)
    for corner, s in search.items():
        t, v = s["sweep"]
        ax.plot(t, [x * 1e3 for x in v], color=COLOURS.get(corner), lw=1.6,
                label=f"{labels[corner]}, code {int(s['code'])}, {s['ppm_per_c']:.0f} ppm/°C")
    if model:
        temps, vref, code = model
        ax.plot(temps, [x * 1e3 for x in vref], "o--", color=COLOURS.get(MODEL_CORNER), ms=3, lw=1.0,
                label=f"{MODEL_CORNER} model, its own code {code}")
    ax.axhline(TRIM_TARGET_V * 1e3, color="0.3", ls=":", lw=1)
    for y in (-limit_mv, limit_mv):
        ax.axhline(TRIM_TARGET_V * 1e3 + y, color="0.5", ls="--", lw=0.8)
    ax.text(-19, TRIM_TARGET_V * 1e3 + limit_mv + 0.3, f"600 mV ± {limit_mv:g} mV (trim_errt)", fontsize=7,
            color="0.3")
    ax.set_xlabel("temperature (°C)")
    ax.set_ylabel("trimmed VREF (mV)")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    return _png(plt, fig, footer)


def plot_trim_samples(samples, limits, labels, footer):
    """Top: VREF − 0.600 V at 27 °C after the search (signed); bottom: the largest |VREF − 0.600 V|
    over −20..85 °C at the picked code; each corner's samples, with the rows' limits."""
    plt, fig, (top, bottom) = _figure(2, 6.0, sharex=False)

    def bins(values, lo, hi, width=0.5):
        """Fixed 0.5 mV bins from lo to hi, widened to hold every value, alike at every corner."""
        lo = math.floor(min([lo, *values]) / width) * width
        hi = math.ceil(max([hi, *values]) / width) * width
        return [lo + k * width for k in range(round((hi - lo) / width) + 1)]
    got_all = [f for got in samples.values() if got for f in got[0]]
    bins_27 = bins([(f["vref27_v"] - TRIM_TARGET_V) * 1e3 for f in got_all], -limits["err27"], limits["err27"])
    bins_t = bins([f["errt_mv"] for f in got_all], 0.0, limits["errt"])
    for corner, got in ((c, s) for c, s in samples.items() if s):
        figs = got[0]
        signed = [(f["vref27_v"] - TRIM_TARGET_V) * 1e3 for f in figs]
        errt = [f["errt_mv"] for f in figs]
        m, s = stats(signed)
        top.hist(signed, bins=bins_27, alpha=0.55, color=COLOURS.get(corner),
                 label=f"{labels[corner]}: {len(figs)} samples, mean {m:+.2f} mV, σ {s:.2f} mV")
        m, s = stats(errt)
        bottom.hist(errt, bins=bins_t, alpha=0.55, color=COLOURS.get(corner),
                    label=f"{corner}: worst {max(errt):.2f} mV, mean {m:.2f} mV")
    for y in (-limits["err27"], limits["err27"]):
        top.axvline(y, color="0.4", ls=":", lw=1)
    bottom.axvline(limits["errt"], color="0.4", ls=":", lw=1)
    top.set_xlabel(f"VREF − 0.600 V at 27 °C, trimmed (mV); trim_err27_samples ≤ {limits['err27']:g} mV")
    bottom.set_xlabel(f"largest |VREF − 0.600 V| over −20..85 °C at the picked code (mV); "
                      f"trim_errt_samples ≤ {limits['errt']:g} mV")
    for ax in (top, bottom):
        ax.set_ylabel("samples")
        ax.legend(fontsize=7)
        ax.grid(alpha=0.3)
    return _png(plt, fig, footer)


# ---------------------------------------------------------------- the datasheet

PINS = """| pin | kind | meaning |
|---|---|---|
| VDD, VSS | supply | 1.08–1.32 V; VSS is the substrate |
| EN | in, CMOS level | 1 = on; 0 powers every block down and pulls VREF to VSS |
| TRIM2..TRIM0 | in, static | IBIAS = 50 nA·(4 + code)/8; code 4 (100) is nominal; every row is taken at code 4 (before trim) |
| VTRIM4..VTRIM0 | in, static | VREF trim code = 8·c + k, 0..31: c = VTRIM4..VTRIM3 picks the coarse stack on the buffer's VREF side, k = VTRIM2..VTRIM0 the fine stack on its VR side; VREF rises with the code (section VREF trim); the mid code 15 (01111) is the untrimmed VREF, at which every locked row is taken. {headroom} |
| VREF | out | buffered reference near 0.60 V, load up to 2 pF |
| IBIAS | out | 50 nA sourced from VDD into a node held near 0.5 V (a consumer's NMOS diode; the benches use a 0.5 V source) |"""

POWER_DOWN = """EN drives the enable buffer `lawmote_en` (two CMOS inverters, no static current): ENB is high and
ENI low while EN is low. Then (`netlist/`):
- the core's PMOS gate line VGP is pulled to VDD (ENI) and its NMOS gate line VGN to VSS (ENB), so the
  self-biased core carries no current; the start-up injector is disabled and its sense node reset to its
  arming level (ENB), so every enable, also after a short drop-out, starts armed;
- VR, the unbuffered reference, is pulled low (ENB), so the bias bank's MB is off; VGB is pulled to
  VDD (ENI), so IBIAS stops; VBN is pulled low (ENB), so the buffer's tail stops;
- the buffer's mirror gate is pulled to VDD (ENI) and VREF is held at VSS by a stacked NMOS pull-down (ENB).
Off devices are stacked pairs, for leakage at ff, 85 °C. When EN rises the start-up injector starts the
core, VR and VREF follow; the benches drive EN through 1 kΩ with 1 ns edges."""


def settle_table(data, corners, temps):
    out = ["| corner | temp (°C) | supply current, on (µA) | charge per wake, 3 µs (pC) | supply current, off (nA) "
           "| EN to 1 %, from off (µs) | after a 0.5 µs drop-out (µs) | overshoot (%) | dead edges |",
           "|---|---|---|---|---|---|---|---|---|"]
    for c in corners:
        for t in temps:
            f = data[(c["name"], t)]
            out.append(f"| {c['name']} ({c['vdd']:g} V) | {t:g} | {f['idd_ua']:.3f} | {f['q_wake_pc']:.2f} | "
                       f"{f['idd_off_na']:.2f} | {f['t_cold_us']:.3f} | {f['t_reenable_us']:.3f} | "
                       f"{f['overshoot_pct']:.2f} | {f['dead_edges']:g} |")
    return "\n".join(out)


def model_table(models):
    corners = list(models)
    temps = models[corners[0]]["temp_c"]
    head = "| temp (°C) | " + " | ".join(f"{c} model (mV) | {c} transistors (mV) | {c} VR model (mV) | "
                                         f"{c} IBIAS model (nA)" for c in corners) + " |"
    out = [head, "|---|" + "---|" * (4 * len(corners))]
    for k, t in enumerate(temps):
        cells = []
        for c in corners:
            m = models[c]
            if len(m["temp_c"]) <= k or m["temp_c"][k] != t:
                raise DatasheetError(f"model.json of {c}: temp_c differs from {corners[0]}'s")
            cells.append(f"{m['vref_model_v'][k] * 1e3:.1f} | {m['vref_sim_v'][k] * 1e3:.1f} | "
                         f"{m['vr_model_v'][k] * 1e3:.1f} | {m['ibias_model_na'][k]:.2f}")
        out.append(f"| {t:g} | " + " | ".join(cells) + " |")
    return "\n".join(out)


def vtrim_table(vtrim, search, corners):
    out = ["| corner | VREF at mid code 15, untrimmed (mV) | smallest step (mV) | largest step (mV) "
           "| reach below mid (mV) | reach above mid (mV) | picked code | trimmed VREF at 27 °C (mV) "
           "| err27 (mV) | errt (mV) | drift at the picked code (ppm/°C) |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in corners:
        v, s = vtrim[c["name"]], search[c["name"]]
        out.append(f"| {c['name']} ({c['vdd']:g} V, {v['temp']:g} °C) | {v['vref_mid_v'] * 1e3:.1f} | "
                   f"{v['step_min_mv']:.2f} | {v['step_max_mv']:.2f} | {v['range_down_mv']:.1f} | "
                   f"{v['range_up_mv']:.1f} | {int(s['code'])} | {s['vref27_v'] * 1e3:.2f} | "
                   f"{s['err27_mv']:.2f} | {s['errt_mv']:.2f} | {s['ppm_per_c']:.1f} |")
    return "\n".join(out)


def trim_samples_table(samples, kind):
    out = ["| corner | samples | err27 worst / mean / σ (mV) | errt worst / mean / σ (mV) "
           "| σ of trimmed VREF at 27 °C (mV) | codes picked | drift at the picked code, worst (ppm/°C) "
           "| source |",
           "|---|---|---|---|---|---|---|---|"]
    for corner, got in samples.items():
        if got is None:
            out.append(f"| {corner} | not run here (`make trim-samples CORNER={corner}`) | – | – | – | – | – "
                       f"| – |")
            continue
        figs = got[0]
        cells = []
        for key in ("err27_mv", "errt_mv"):
            vals = [f[key] for f in figs]
            m, s = stats(vals)
            cells.append(f"{max(vals):.2f} / {m:.2f} / {s:.2f}")
        _, sigma = stats([f["vref27_v"] * 1e3 for f in figs])
        codes = sorted({int(f["code"]) for f in figs})
        out.append(f"| {corner} | {len(figs)} | {cells[0]} | {cells[1]} | {sigma:.2f} | "
                   f"{codes[0]}..{codes[-1]} | {max(f['ppm_per_c'] for f in figs):.1f} | {kind} |")
    return "\n".join(out)


def model_trim_table(trim, wake):
    change = "; ".join(f"{t} °C {v:.2f} mV" for t, v in trim["change_sigma_mv"].items())
    rows = [("the model's code, nearest 0.600 V at 27 °C", f"{int(trim['code'])}"),
            ("\\|VREF − 0.600 V\\| at 27 °C at that code (err27)", f"{trim['err27_mv']:.2f} mV"),
            ("largest \\|VREF − 0.600 V\\| over the model's temperatures at that code (errt)",
             f"{trim['errt_mv']:.2f} mV"),
            ("σ of mismatch in VREF(T) − VREF(27 °C), what a 27 °C trim leaves", change),
            ("static error about 0.600 V, trimmed (spread + 3 σ of that change)",
             f"{wake['static_trim_uv']:.0f} µV"),
            ("static error about VREF(27 °C), untrimmed (spread + 3 σ of mismatch)", f"{wake['static_uv']:.0f} µV"),
            ("threshold error over wake cycles, trimmed (static + 3 × wake noise)",
             f"{wake['threshold_error_trim_uv']:.0f} µV"),
            ("threshold error over wake cycles, untrimmed", f"{wake['threshold_error_uv']:.0f} µV")]
    return "\n".join(["| figure | value | source |", "|---|---|---|"]
                     + [f"| {a} | {b} | model |" for a, b in rows])


def trim_headroom(search):
    """The codes that fail at low supply and cold, in words, and the code the search picks at ss."""
    if "ss" not in search:
        raise DatasheetError("trim_search: no run at ss, whose picked code the VREF trim text names")
    return (f"The codes trim VREF to {TRIM_TARGET_V:.3f} V. At ss, 1.08 V and −20 °C the high codes fail to "
            f"settle within 3 µs of EN (codes 21, 23, 27 and 31 fail, and code 31 does not settle at all), "
            f"because the coarse tree's NMOS pass devices run out of gate drive; a part trimmed to "
            f"{TRIM_TARGET_V:.3f} V picks code {int(search['ss']['code'])} there.")


def trim_section(run, vtrim, search, samples, model_path, model, mtrim, kind, by_name, link):
    """The lines of the section "VREF trim"."""
    nominal, corners = run.nominal()[0], run.corners
    vt = vtrim[nominal]
    mean_step = (vt["vr"][-1] - vt["vr"][0]) * 1e3 / (TRIM_CODES - 1)
    temp = vt["temp"]
    folders = {"vtrim": ", ".join(f"`{v['folder']}/`" for v in vtrim.values()),
               "trim_search": ", ".join(f"`{v['folder']}/`" for v in search.values())}
    d = ["## VREF trim", "",
         f"The pins VTRIM4..VTRIM0 (static, CMOS levels) set the VREF trim code = 8·c + k, 0..{TRIM_CODES - 1}: "
         f"c = VTRIM4..VTRIM3 selects one of four coarse input stacks on the buffer's VREF side, k = "
         f"VTRIM2..VTRIM0 one of eight fine stacks on its VR side (`netlist/lawmote_buf.sp`, "
         f"`lawmote/vtrim.py`). The stacks differ in threshold, not in W/L, so VREF rises with the code: "
         f"{mean_step:.2f} mV a step on average from code 0 to {TRIM_CODES - 1} at {nominal}, {temp:g} °C "
         f"(vtrim bench). The mid code {TRIM_MID} (VTRIM3..VTRIM0 high, VTRIM4 low) gives the untrimmed VREF: "
         f"every locked row of the specification is taken there. A part is trimmed at {temp:g} °C by the "
         f"code nearest {TRIM_TARGET_V:.3f} V, as the trim_search bench does it: a transient through every "
         f"code picks the code, then a DC sweep over −20..85 °C at that code, on the same part. "
         f"{trim_headroom(search)}", "",
         f"Per corner, at {temp:g} °C and the corner's supply, from {run.text()}: the steps, the reach below "
         f"and above the mid code and VREF there from the vtrim bench (the figures and `print vr` of run.log "
         f"in {folders['vtrim']}, source {kind['vtrim']}); the picked code, VREF at {temp:g} °C at that "
         f"code, err27 = |VREF − 0.600 V| there, errt = the largest |VREF − 0.600 V| over −20..85 °C and "
         f"the box drift at that code from the trim_search bench (command.log and trim_sweep.raw in "
         f"{folders['trim_search']}, source {kind['trim_search']}). The project's rows on these figures "
         f"(vtrim_*, trim_*) and the run's verdicts are in the table of electrical characteristics.", "",
         vtrim_table(vtrim, search, corners), "",
         link("vtrim"), "",
         f"VREF at each code at {temp:g} °C (vtrim bench, {kind['vtrim']}, {run.text()}), the code each "
         f"corner's search picked starred (trim_search bench, {kind['trim_search']}), the dotted line "
         f"{TRIM_TARGET_V:.3f} V and the mid code; dashed, the model's VREF by code at {temp:g} °C "
         f"(`{model_path}`, {model['vdd']:g} V, source model). Below, each step from the code before, with "
         f"the limits of the rows vtrim_step and vtrim_order.", "",
         link("trim_temp"), "",
         f"VREF over −20..85 °C at the code each corner's search picked at {temp:g} °C (trim_sweep.raw of "
         f"the trim_search bench, {kind['trim_search']}, {run.text()}), with 0.600 V ± "
         f"{by_name['trim_errt']['max']:g} mV (row trim_errt); dashed, the model at its own code "
         f"{int(mtrim['code'])} (`{model_path}`, source model).", "",
         "### Over mismatch samples", "",
         f"The trim search on fixed-seed mismatch samples: each sample picks its own code. err27 and errt as "
         f"above, in mV; the worst is the largest, σ the sample standard deviation (n − 1); the σ of the "
         f"trimmed VREF is that of VREF at {temp:g} °C at each sample's picked code (vref27_v). The rows "
         f"trim_err27_samples and trim_errt_samples judge the samples at {nominal}.", "",
         trim_samples_table(samples, kind["trim_search"]), ""]
    for corner, got in samples.items():
        d.append(f"- {corner}: " + (f"{len(got[0])} samples, {got[1]}." if got else
                                    f"`make trim-samples CORNER={corner}` has not been run here "
                                    f"(no `{TRIM}/{corner}.json`); no samples."))
    d += ["", link("trim_samples"), "",
          f"Above, VREF − 0.600 V at {temp:g} °C after each sample's search (signed); below, the largest "
          f"|VREF − 0.600 V| over −20..85 °C at its picked code; the dotted lines are the rows' limits "
          f"(trim_search bench, {kind['trim_search']}; the runs listed above).", "",
          "### The model", "",
          f"The model's own trim at {MODEL_CORNER} (`{model_path}`, `make model CORNER={MODEL_CORNER}`, "
          f"{model['vdd']:g} V, duty {model['duty']:g}; `lawmote/model.py` report()): the code nearest "
          f"{mtrim['target_v']:.3f} V at 27 °C on its VREF by code, and what that trim leaves. The threshold "
          f"error is the one a supervisor sees over wake cycles (the wake entries above).", "",
          model_trim_table(mtrim, model["wake"]), ""]
    return d


def flat(prefix, value):
    if isinstance(value, dict):
        for k, v in value.items():
            yield from flat(f"{prefix}.{k}" if prefix else k, v)
    else:
        yield prefix, value


def value_text(value):
    if isinstance(value, bool) or value is None:
        raise DatasheetError(f"value {value!r} is not a figure")
    if isinstance(value, (int, float)):
        if not math.isfinite(value):
            raise DatasheetError(f"value {value!r} is not finite")
        return num(value)
    if isinstance(value, list):
        return ", ".join(value_text(v) for v in value)
    return str(value)


def build(root=ROOT):
    """(datasheet text, README section, {png path: bytes}) from the inputs; raises DatasheetError."""
    root = Path(root)
    if not (root / LAYOUT_PNG).is_file():
        raise DatasheetError(f"{LAYOUT_PNG}: no such file (make layout-png)")
    runs = [Run(config, folder, root) for config, folder in RUNS]
    main, drawn = runs[0], runs[1:]
    entries = [e for r in runs for e in r.rows()]
    commit = git_commit(root)
    pending = (root / PENDING).read_text().splitlines() if (root / PENDING).is_file() else None
    if pending is None:
        raise DatasheetError(f"{PENDING}: no such file")
    open_items = [l for l in pending if l.strip() and not l.lstrip().startswith("#")]

    corners = main.corners
    by_name = {r["name"]: r for r in main.config["rows"]}
    kind = {b: source_label(main.config, source(main.config, b)) for b in ("settle", "drift", "trim",
                                                                           "stability", "mismatch", "vtrim",
                                                                           "trim_search")}

    models = model_data(main)
    drift = drift_data(main)
    model_path, model = model_file(root)
    settle = settle_data(main)
    temps = temps_of(main, "settle")
    trims = trim_data(main)
    pm = {c["name"]: main.figures("stability", c["name"], ["pm_deg", "ugf_hz"]) for c in corners}
    samples = mismatch_samples(root, main)
    from lawmote import vtrim as stacks
    if (2 ** stacks.BITS, stacks.MID_CODE) != (TRIM_CODES, TRIM_MID):
        raise DatasheetError(f"lawmote/vtrim.py: {2 ** stacks.BITS} codes, mid code {stacks.MID_CODE}; "
                             f"{GENERATOR} reads {TRIM_CODES} and {TRIM_MID}")
    vtrim = vtrim_data(main)
    search = trim_search_data(main)
    trim_sets = trim_samples(root, main, search)
    mtrim = model_trim(model, model_path)
    from lawmote import raw
    traces, t_nom = {}, main.nominal()[1]
    for c in corners:
        path = main.bench_dir("settle", f"{c['name']}_temp_{t_nom:g}") / "settle.raw"
        try:
            d = raw.read(path, ["v(vref)", "i(vdd)"])
        except raw.RawFileError as err:
            raise DatasheetError(str(err)) from None
        traces[c["name"]] = (d["axis"], d["v(vref)"], d["i(vdd)"])

    at_vdd = {c["name"]: f"{c['name']} ({c['vdd']:g} V)" for c in corners}
    at_own = {c["name"]: f"{c['name']} ({c['vdd']:g} V, {c['temp']:g} °C)" for c in corners}
    run_short = f"signoff run {main.config['path']}, values.csv of {main.date:%Y-%m-%d %H:%M} UTC"
    png = {
        PNG["vref"]: plot_vref(drift, models, by_name["model_vref"]["max"], at_vdd,
                               f"{GENERATOR} · {run_short} · transistors: drift bench, {kind['drift']}; "
                               f"model: model bench"),
        PNG["enable"]: plot_enable(traces, at_vdd, f"{GENERATOR} · {run_short} · settle bench at {t_nom:g} °C, "
                                           f"{kind['settle']}"),
        PNG["mismatch"]: plot_mismatch(samples, by_name["vref_sigma"]["max"], at_own,
                                       f"{GENERATOR} · mismatch samples named in docs/datasheet.md · "
                                       f"{kind['mismatch']}"),
        PNG["pm"]: plot_pm({c: f["pm_deg"] for c, f in pm.items()}, {c: f["ugf_hz"] for c, f in pm.items()},
                           by_name["phase_margin"]["min"], at_own,
                           f"{GENERATOR} · {run_short} · stability bench, {kind['stability']}"),
        PNG["trim"]: plot_trim(trims, at_own, f"{GENERATOR} · {run_short} · trim bench, {kind['trim']}"),
        PNG["vtrim"]: plot_vtrim(vtrim, search, (int(mtrim["code"]), model["vdd"], mtrim["vref_27_by_code_v"]),
                                 {f"vtrim_step ≤ {by_name['vtrim_step']['max']:g} mV": by_name["vtrim_step"]["max"],
                                  f"vtrim_order ≥ {by_name['vtrim_order']['min']:g} mV": by_name["vtrim_order"]["min"]},
                                 at_vdd, f"{GENERATOR} · {run_short} · vtrim bench, {kind['vtrim']}; ★ "
                                         f"trim_search, {kind['trim_search']}; dashed: model {MODEL_CORNER}"),
        PNG["trim_temp"]: plot_trim_temp(search, (model["temp_c"], mtrim["vref_code_v"], int(mtrim["code"])),
                                         by_name["trim_errt"]["max"], at_vdd,
                                         f"{GENERATOR} · {run_short} · trim_search bench, "
                                         f"{kind['trim_search']}; dashed: model {MODEL_CORNER}"),
        PNG["trim_samples"]: plot_trim_samples(trim_sets, {"err27": by_name["trim_err27_samples"]["max"],
                                                           "errt": by_name["trim_errt_samples"]["max"]}, at_vdd,
                                               f"{GENERATOR} · trim_search samples named in docs/datasheet.md · "
                                               f"{kind['trim_search']}"),
    }

    def link(key):
        return f"![{key}]({Path(PNG[key]).name})"

    d = [f"<!-- generated by {GENERATOR} (make datasheet); do not edit by hand -->",
         "# Lawmote datasheet", "",
         f"Generated by `{GENERATOR}` (`make datasheet`) from the sign-off runs and the model named below; "
         f"do not edit by hand: change the design, run the sign-off and the model, and generate it again. "
         f"The README's table of results is written by the same generator from the same inputs.", "",
         "Lawmote is a duty-cycled all-MOS voltage reference near 0.6 V with a 50 nA bias output, a hard IP "
         "block on IHP SG13G2 (sg13_lv MOS only) for VDD 1.08–1.32 V and −20 to 85 °C. A "
         "self-biased specific-current generator feeds a diode of stacked units at a fixed inversion "
         "coefficient (EKV inversion-factor compensation), and a unity-gain five-transistor OTA buffers VR "
         "into VREF with a built-in threshold difference of its input pair.", "",
         "Every figure names its run and its source: **extracted** is a circuit simulated from extracted "
         "layouts (capacitance only): in the run `lawmote` the whole circuit with each of the four leaf "
         "blocks (lawmote_ref, lawmote_bias, lawmote_buf, lawmote_en) from its own extracted layout and the "
         "wiring between them from the assembled top's extraction less the leaves' (`make wires`); in the "
         "run `lawmote_ip` the whole IP extracted as one; in the other runs the drawn block alone; "
         "**model** is `lawmote/model.py`. Sources come from the configurations, not from the runs' own "
         "tables.", "",
         "## Runs", "", run_lines(runs, commit),
         f"- The model at {MODEL_CORNER}: `{model_path}` (`make model CORNER={MODEL_CORNER}`), "
         f"{model['vdd']:g} V, duty {model['duty']:g}."]
    for corner, got in trim_sets.items():
        if corner == main.nominal()[0]:
            continue
        d.append(f"- The trim search's samples at {corner}: " + (got[1] + f", `{TRIM}/{corner}/`." if got else
                 f"`make trim-samples CORNER={corner}` has not been run here (no `{TRIM}/{corner}.json`)."))
    d += ["",
         "## Pins (top cell `lawmote`, `netlist/lawmote.sp`)", "", PINS.format(headroom=trim_headroom(search)), "",
         "## Power-down and enable", "", POWER_DOWN, "",
         "## Electrical characteristics", "",
         "Every locked row of the specification (`signoff/lawmote.limits.toml` and the drawn blocks' "
         "`signoff/lawmote_*.limits.toml`), before trim, then the project's own rows; limit, the figure at "
         "tt 27 °C, the worst with where it was taken (least margin to the limit), the source, the run and "
         "the run's own verdict.", "",
         results_table(entries), "",
         "## Supply current and charge per wake over temperature", "",
         f"From the settle bench of {main.text()}, {kind['settle']}: EN through 1 kΩ with a 1 ns edge, "
         f"VREF into 2 pF, IBIAS into 0.5 V, TRIM at code 4. The on current excludes the delivered IBIAS; "
         f"the charge is drawn from VDD over the 3 µs after the first EN edge, the delivered IBIAS "
         f"included; the off current is taken before that edge.", "",
         settle_table(settle, corners, temps), "",
         f"The model at {MODEL_CORNER} (`{model_path}`, source: model), at duty {model['duty']:g}:", "",
         "| figure | value | source |", "|---|---|---|"]
    for key, label, unit, scale, places in MODEL_FIELDS:
        d.append(f"| {label} | {model[key] * scale:.{places}f} {unit} | model |")
    d.append("| beside it: VREF σ of the transistors over 300 fixed seeds at tt (`docs/mismatch.md`, "
             "`make mismatch`) | "
             + ("not run (the model file gives null) |" if model["sigma_300_mv"] is None
                else f"{model['sigma_300_mv']:.2f} mV |") + " extracted core |")
    for key, value in flat("", model["wake"]):
        d.append(f"| wake.{key} | {value_text(value)} | model |")
    d += ["", "The wake entries are printed as the model file names them (`wake`): the wake-to-wake and "
          "wander parts are estimates from `.noise` (`bench/noise.sp`) at the duty above, each wake 3 µs on; "
          "the static part is the model's VREF spread over −20..85 °C at this corner plus 3 σ of mismatch. "
          "Runs: " + "; ".join(f"`{v}`" for v in model.get("runs", {}).values()) + ".", "",
          "## VREF over temperature", "", link("vref"), "",
          f"VREF against temperature at each corner: solid, the drift bench's DC sweep in 1 °C steps "
          f"(transistors, {kind['drift']}, {main.text()}); dashed, the model's sweep; below, model minus "
          f"transistors at the model bench's temperatures, with the row model_vref's limit of "
          f"±{by_name['model_vref']['max']:g} mV (source model; the model bench's transistors: "
          + "; ".join(sorted({m["transistors"] for m in models.values()}))
          + f"; the model: `{models[corners[0]['name']]['model']}`). Largest |model − transistors|: "
          + ", ".join(f"{c} {m['vref_err_mv']:.2f} mV" for c, m in models.items()) + ".", "",
          model_table(models), "",
          "## Enable transient", "", link("enable"), "",
          f"VREF and the supply current after EN rises from the off state at {t_nom:g} °C at each corner "
          f"(settle bench, {main.text()}, {kind['settle']}); the dotted line is the settle row's 3 µs. "
          f"Settling times at every temperature are in the table above.", "",
          "## Mismatch", "", link("mismatch"), ""]
    for corner, got in samples.items():
        if got is None:
            d.append(f"- {corner}: `make mismatch CORNER={corner}` has not been run here; no samples.")
            continue
        vals, text, bench = got
        mean, sigma = stats(vals)
        d.append(f"- {corner}: {len(vals)} fixed-seed samples of the {bench} bench from {text}; "
                 f"VREF mean {mean:.1f} mV, σ {sigma:.2f} mV (sample standard deviation, n − 1), "
                 f"least {min(vals):.1f} mV, greatest {max(vals):.1f} mV; source {kind[bench]}.")
    d += [f"- The row vref_sigma is judged on the sign-off's own {by_name['vref_sigma'].get('samples', '')} "
          f"samples at tt (table above); `docs/mismatch.md` has each `make mismatch` run in full.", "",
          "## Buffer stability", "", link("pm"), "",
          f"Loop phase margin and unity-gain frequency of the buffer with 2 pF at each corner "
          f"(stability bench, loop opened at VFB, {main.text()}, {kind['stability']}); the dotted line is "
          f"the row phase_margin's limit.", "",
          "## IBIAS over the trim codes", "", link("trim"), "",
          f"IBIAS into 0.5 V at each trim code, each held 3 µs and read over its last 0.5 µs (trim bench, "
          f"{main.text()}, {kind['trim']}); dashed, the nominal 50 nA·(4 + code)/8.", "",
          "| corner | " + " | ".join(f"code {k}" for k in range(8)) + " |",
          "|---|" + "---|" * 8]
    for c, vals in trims.items():
        d.append(f"| {c} | " + " | ".join(f"{v:.2f}" for v in vals) + " |")
    d += [""] + trim_section(main, vtrim, search, trim_sets, model_path, model, mtrim, kind, by_name, link)
    d += ["## Layout", "", f"![lawmote layout]({Path(LAYOUT_PNG).name})", "",
          f"The whole IP, the top cell `lawmote` assembled by `layout/lawmote.py` from the four leaves' GDS "
          f"(each drawn by its own script, `layout/lawmote_*.py`), with its LEF abstract "
          f"`build/lef/lawmote.lef`; the picture is `{LAYOUT_PNG}` (`make layout-png`). Each drawn cell's "
          f"own run:", "", "| cell | area | DRC | LVS | LEF | run |", "|---|---|---|---|---|---|"]
    for run in drawn:
        checks = run.report.get("checks", {})
        for cell in drawn_cells(run.config):
            area = run.report.get("figures", {}).get(f"{cell}.area_um2")
            area = f"{area:.0f} µm²" if isinstance(area, (int, float)) else "not recorded"
            status = [checks.get(k, {}).get("status", "not recorded") for k in ("drc", "lvs", "lef")]
            d.append(f"| {cell} | {area} | " + " | ".join(status) + f" | {run.text()} |")
    d += ["",
          "## Open items", "",
          f"`{PENDING}` at generation (what is not met or not built; Lawmote is not signed off while "
          f"anything stands here):", ""] + (["```"] + open_items + ["```", ""] if open_items else
                                             ["none: the file holds only its header.", ""])
    return "\n".join(d), readme_section(runs, entries, commit), png


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--root", default=str(ROOT), help="the checkout whose runs are read (default: this one)")
    args = parser.parse_args(argv)
    root = Path(args.root)
    if str(root) not in sys.path:
        sys.path.insert(0, str(root))   # lawmote.raw from the checkout
    try:
        doc, section, png = build(root)
        readme = root / README
        if not readme.is_file():
            raise DatasheetError(f"{README}: no such file")
        new_readme = replace_section(readme.read_text(), section)
    except DatasheetError as err:
        print(f"{GENERATOR}: {err}; nothing written", file=sys.stderr)
        return 1
    for path, data in png.items():
        (root / path).write_bytes(data)
    (root / DOC).write_text(doc)
    readme.write_text(new_readme)
    print(f"wrote {DOC}, {', '.join(png)} and the results section of {README}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
