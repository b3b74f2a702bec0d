"""Run the corner crossings of crossings/lawmote_crossings.toml and write docs/crossings.md.

    python3 tools/crossings.py            run every crossing's benches, then write the table
    python3 tools/crossings.py --table    write the table from the outputs already in build/crossings

At each crossing the shortest bench that exercises each block runs once: settle (enable,
core, start-up, Vref branch, buffer), trim (bias bank) and stability (buffer loop), as

    signoff sim crossings/lawmote_crossings.toml BENCH --corner NAME -j 1
        --at temp=T --at vdd=V

with T and V the crossing's own, so that no bench also runs at its rows' temperatures, on the
circuit that signoff/lawmote.toml simulates (each of the four drawn leaves from its own
extracted layout, the wiring between them and the top's share on their nets from the assembled
top's extraction, build/wires; make layout and make wires must have run). At most
JOBS runs go at once, each on one core, with no time limit. Each run's printed output is kept
as build/crossings/NAME.BENCH.txt (its logs under build/crossings/runs/NAME.BENCH/) beside
NAME.BENCH.json (command, exit status, seconds). The verdict on each figure is the one signoff
printed for its row ("row R, met on ..."); the limits are read from the configuration's files
(the locked signoff/lawmote.limits.toml and the project's rows in signoff/lawmote.toml).
A run that failed or printed no figures is a failed line, never a pass.
"""

from __future__ import annotations

import argparse
import datetime
import hashlib
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import runstate

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/lawmote_crossings.toml"
LIMITS = "signoff/lawmote.limits.toml"
OUT = Path("build/crossings")
DOC = Path("docs/crossings.md")
JOBS = 4
NOTES = []
# What a run reads from the working tree, fingerprinted before and after the runs.
SOURCES = ["netlist/*.sp", "bench/settle.sp", "bench/trim.sp", "bench/stability.sp",
           "lawmote/*.py", "layout/*.py", "tools/wires.py", "signoff/lawmote.toml", LIMITS, CONFIG,
           "tools/python"]

# The crossings, in the table's order: (corner name in the configuration, what it crosses).
CROSSINGS = [
    ("ss", "slow and cold at low supply (the lock's own ss corner)"),
    ("ss_hot", "slow and hot at low supply"),
    ("ff_cold", "fast and cold at high supply"),
    ("ff_hot_lowv", "fast and hot at low supply"),
    ("sf", "slow NMOS, fast PMOS, nominal"),
    ("fs", "fast NMOS, slow PMOS, nominal"),
    ("ss_pbcs", "slow MOS, fast passives, at ss's supply and temperature"),
    ("ff_pwcs", "fast MOS, slow passives, at ff's supply and temperature"),
]

# Figures shown for each bench, in order: the ones named here must be printed (a run that
# lacks one is a failed line); OPTIONAL ones are shown when the bench prints them; any other
# figure that a row judges is added after these.
BENCHES = {
    "settle": ["t_settle_us", "t_cold_us", "t_reenable_us", "vref_v", "ibias_na", "idd_ua",
               "idd_off_na", "dead_edges"],
    "trim": ["step_min_na", "step_max_na", "ibias_min_na"],
    "stability": ["pm_deg", "ugf_hz", "ibias_na", "ibias_min_na"],
}
OPTIONAL = {
    "settle": [r"overshoot_pct", r"q_wake_pc"],
    "trim": [r"codes", r"ibias_code\d+_na"],
    "stability": [],
}

FIGURES_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>[\w.-]+)(?P<at>(?: \w+=\S+)*): (?P<rest>.*)$")
PAIR = re.compile(r"^(\w+)=(\S+)$")
ROW_LINE = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+): (?P<rest>.*)$")


def load(path, seen=()):
    """The configuration at path with its includes: (corners by name, rows as (row, file))."""
    data = tomllib.loads((ROOT / path).read_text())
    corners, rows = {}, []
    includes = data.get("include", [])
    for inc in [includes] if isinstance(includes, str) else includes:
        if inc not in seen:
            c, r = load(inc, seen + (path,))
            corners.update(c)
            rows += r
    corners.update({c["name"]: c for c in data.get("corner", [])})
    rows += [(row, path) for row in data.get("spec", [])]
    return corners, rows


def limit_text(row):
    parts = [f"{'≥' if k == 'min' else '≤'} {row[k]:g}" for k in ("min", "max") if k in row]
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def scope_text(row, path):
    kind = "locked" if path == LIMITS else "project row"
    if row.get("stretch"):
        kind += ", stretch"
    if "corners" in row:
        kind += f"; stated at {', '.join(row['corners'])} only"
    return kind


def run_name(corner, bench):
    return f"{corner}.{bench}"


def command(corner, bench, corners):
    c = corners[corner]
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1",
            "--at", f"temp={c['temp']:g}", "--at", f"vdd={c['vdd']:g}",
            "--out", str(OUT / "runs" / run_name(corner, bench))]


def run_one(corner, bench, corners, env):
    cmd = command(corner, bench, corners)
    name = run_name(corner, bench)
    start = time.monotonic()
    with open(OUT / f"{name}.txt", "w") as log:
        rc = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, env=env).returncode
    seconds = round(time.monotonic() - start, 1)
    record = {"command": " ".join(cmd), "exit": rc, "seconds": seconds}
    (OUT / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"{name}: exit {rc}, {seconds} s", flush=True)
    return record


def fingerprint():
    """A short hash of what a run reads from the working tree: the netlists, benches, the
    measurement code that the post scripts run, and the configurations."""
    return runstate.fingerprint(SOURCES)




def run_netlists(corner, bench):
    """A short hash of the leaf cells that one run simulated (signoff's copies in its folder)."""
    h = hashlib.sha256()
    for path in sorted((OUT / "runs" / run_name(corner, bench) / "netlists").glob("*.spice")):
        h.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    return h.hexdigest()[:12]


def run_all(corners, rows):
    OUT.mkdir(parents=True, exist_ok=True)
    state = {"before": fingerprint(), "sources": SOURCES, **runstate.git_state()}
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    # The benches' post scripts run python3 -m lawmote.measure: this interpreter's environment.
    env["PATH"] = f"{Path(sys.executable).parent}{os.pathsep}{env.get('PATH', '')}"
    jobs = [(corner, bench) for corner, _ in CROSSINGS for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        list(pool.map(lambda job: run_one(*job, corners, env), jobs))
    state["after"] = fingerprint()
    state["date"] = datetime.date.today().isoformat()
    state["rows"] = [[row, path] for row, path in rows]    # the rows as these runs were judged
    (OUT / "state.json").write_text(json.dumps(state, indent=1) + "\n")


def parse(text, bench):
    """The figures and row verdicts that signoff sim printed for one run of bench.

    Returns (figures {name: printed value}, rows {row: (status, rest)}, errors [lines]).
    """
    figures, rows, errors = {}, {}, []
    for line in text.splitlines():
        m = ROW_LINE.match(line)
        if m:
            rows[m["row"]] = (m["status"].strip(), m["rest"].strip())
            continue
        m = FIGURES_LINE.match(line)
        if m and m["bench"] == bench:
            pairs = [PAIR.match(p) for p in m["rest"].split(", ")]
            if all(pairs):
                figures.update({p[1]: p[2] for p in pairs})
            else:
                errors.append(line.strip())
        elif line.startswith("SIGNOFF ERROR") or "Error" in line or "Traceback" in line:
            errors.append(line.strip())
    return figures, rows, errors


def shown(bench, figures, judged):
    names = list(BENCHES[bench])
    names += [f for f in figures if f not in names
              and any(re.fullmatch(p, f) for p in OPTIONAL[bench])]
    names += [f for f in judged if f not in names]
    return names


def verdict(status):
    """Signoff's status of a row, as met / missed / failed with its words."""
    if status.startswith("met"):
        return "met"
    if status.startswith("missed"):
        return "**missed**"
    return f"**failed** ({status})"


def entries(corner, rows):
    """One entry a (figure, row) pair of each bench's run at corner, or one for a failed run:
    dicts with bench, figure, value, row, path, status (met, **missed**, **failed** ...)."""
    out = []
    for bench in BENCHES:
        name = run_name(corner, bench)
        txt, rec = OUT / f"{name}.txt", OUT / f"{name}.json"
        text = txt.read_text() if txt.exists() else ""
        record = json.loads(rec.read_text()) if rec.exists() else None
        figures, verdicts, errors = parse(text, bench)
        judged = {}
        for row, path in rows:
            b, _, fig = row["figure"].partition(".")
            if b == bench:
                judged.setdefault(fig, []).append((row, path))
        # signoff sim exits 1 when a row is missed: that run still ran and printed its figures.
        missed_any = any(not s.startswith("met") for s, _ in verdicts.values())
        if record is None or not figures or (record["exit"] != 0 and not missed_any):
            why = ("not run" if record is None else "printed no figures" if not figures
                   else f"exit {record['exit']} with every row met")
            said = "; ".join(errors[:2]) or (text.strip().splitlines() or ["(no output)"])[-1]
            out.append({"bench": bench, "figure": None, "value": None, "row": None, "path": None,
                        "status": f"**failed**: {why}: {said.replace('|', '/')[:300]}"})
            continue
        for fig in shown(bench, figures, judged):
            value = figures.get(fig)
            for row, path in judged.get(fig, [(None, None)]):
                if value is None:
                    status = "**failed**: not printed"
                elif row is None:
                    status = "– (no row)"
                elif row["name"] in verdicts:
                    status = verdict(verdicts[row["name"]][0])
                else:
                    status = "**failed**: no verdict printed"
                out.append({"bench": bench, "figure": fig, "value": value, "row": row,
                            "path": path, "status": status})
    return out


def bad(entry):
    return entry["status"].startswith("**")


def crossing_table(corner, corners, found):
    c = corners[corner]
    lines = ["| bench | figure | value | row | limit | row's scope | status |",
             "|---|---|---|---|---|---|---|"]
    for e in found:
        row = e["row"]
        lines.append(
            f"| {e['bench']} | {e['figure'] or '– (run)'} | {e['value'] or '–'} | "
            f"{row['name'] if row else '–'} | {limit_text(row) if row else '–'} | "
            f"{scope_text(row, e['path']) if row else '–'} | {e['status']} |")
    head = (f"### {corner}: {describe(c)}\n\nRuns: `signoff sim {CONFIG} settle|trim|stability "
            f"--corner {corner} -j 1 --at temp={c['temp']:g} --at vdd={c['vdd']:g}`; printed output "
            f"in `build/crossings/{corner}.settle.txt`, `.trim.txt`, `.stability.txt`. "
            f"The decks' headers say: {deck_headers(corner)}.\n")
    return head + "\n" + "\n".join(lines) + "\n"


def miss_lines(corner, found):
    out = []
    for e in found:
        if not bad(e):
            continue
        if e["figure"] is None:
            out.append(f"{corner} {e['bench']}: run {e['status']}")
        elif e["row"] is None:
            out.append(f"{corner} {e['bench']}.{e['figure']}: {e['status']}")
        else:
            out.append(f"{corner} {e['bench']}.{e['figure']} = {e['value'] or '–'} against "
                       f"{e['row']['name']} {limit_text(e['row'])} ({scope_text(e['row'], e['path'])}): "
                       f"{e['status']}")
    return out


def overview(found_by_corner):
    """Every figure that a row judges, one line a (figure, row), one column a crossing."""
    keys = []
    for found in found_by_corner.values():
        for e in found:
            key = (e["bench"], e["figure"], e["row"]["name"] if e["row"] else None)
            if e["row"] is not None and key not in keys:
                keys.append(key)
    limits = {(e["bench"], e["figure"], e["row"]["name"]): (e["row"], e["path"])
              for found in found_by_corner.values() for e in found if e["row"]}
    names = list(found_by_corner)
    lines = ["| figure | row | limit | " + " | ".join(names) + " |",
             "|---|---|---|" + "---|" * len(names)]
    for key in keys:
        row, path = limits[key]
        cells = []
        for corner in names:
            hit = [e for e in found_by_corner[corner]
                   if (e["bench"], e["figure"], e["row"]["name"] if e["row"] else None) == key]
            failed = [e for e in found_by_corner[corner] if e["bench"] == key[0] and e["figure"] is None]
            if hit:
                e = hit[0]
                mark = "" if e["status"] == "met" else (" ✗" if "missed" in e["status"] else " failed")
                value = e["value"] if e["value"] is not None else "–"
                cells.append(f"**{value}{mark}**" if mark else str(value))
            else:
                cells.append("**failed**" if failed else "–")
        tt_only = "; at " + ", ".join(row["corners"]) + " only" if "corners" in row else ""
        stretch = ", stretch" if row.get("stretch") else ""
        lines.append(f"| {key[0]}.{key[1]} | {key[2]}{stretch}{tt_only} | {limit_text(row)} | "
                     + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def deck_headers(corner):
    """The first line of each run's deck (signoff writes the corner it simulated there)."""
    seen = []
    for bench in BENCHES:
        for deck in sorted((OUT / "runs" / run_name(corner, bench) / "spec" / bench).glob("*/run.sp")):
            first = deck.read_text().splitlines()[0].lstrip("* ").strip()
            if first not in seen:
                seen.append(first)
    return "; ".join(f"\"{h}\"" for h in seen) or "no deck written"


def describe(c):
    passives = ", ".join(f"{k} {c[k]}" for k in ("res", "cap", "hbt") if k in c) or "passives typical"
    return f"{c['process']}, {c['vdd']:g} V, {c['temp']:g} °C, {passives}"


def source_line():
    """What signoff sim said it simulated, from the first run that says it."""
    for corner, _ in CROSSINGS:
        for bench in BENCHES:
            txt = OUT / f"{run_name(corner, bench)}.txt"
            if txt.exists():
                for line in txt.read_text().splitlines():
                    if line.startswith("Not a sign-off."):
                        return line.split(";")[0].removeprefix("Not a sign-off. ")
    return "no run printed its source"


def circuit_text():
    """Which circuit the runs simulated, and whether it stayed one circuit throughout."""
    path = OUT / "state.json"
    if not path.exists():
        return ("**The runs' state (build/crossings/state.json) is missing: the circuit is unknown.**",
                datetime.date.today().isoformat())
    state = json.loads(path.read_text())
    where = f"the working tree at commit {state['commit']}"
    if state["changed"]:
        where += f" with uncommitted changes to {', '.join(state['changed'])}"
    text = f"Circuit: {where} (fingerprint {state['before']} of {', '.join(state.get('sources', ['?']))})."
    hashes = {run_netlists(c, b) for c, _ in CROSSINGS for b in BENCHES}
    if state["after"] != state["before"] or len(hashes) > 1:
        text += (f" **The sources changed while the runs went (fingerprint {state['before']} "
                 f"before, {state['after']} after; {len(hashes)} different cell sets among the "
                 "runs): the figures may mix two circuits; run `make crossings` again.**")
    return text, state["date"]


def write_doc(corners, rows):
    circuit, today = circuit_text()
    out = ["<!-- generated by tools/crossings.py (make crossings); do not edit by hand -->",
           "# Lawmote corner crossings", "",
           f"Generated by `tools/crossings.py` (`make crossings`) on {today}. Every figure is from "
           f"the circuit that `signoff/lawmote.toml` simulates: each of the four leaves "
           f"(lawmote_ref, lawmote_buf, lawmote_bias, lawmote_en) from its own extracted layout "
           f"(capacitance only, `make layout`), and the wiring between them, with the top's share "
           f"on the leaves' own nets, from the assembled top's extraction (`make wires`), as "
           f"signoff sim printed (\"{source_line()}\"). Limits are "
           f"read from `{LIMITS}` (locked rows) and `signoff/lawmote.toml` (the project's rows); "
           "each status is the verdict that signoff sim printed for that row at that crossing. "
           "`signoff sim --corner` judges every row at the named corner, so a row that the "
           "specification states at tt or ff only is judged here too: its scope column says so. "
           "These runs are outside CI (`crossings/lawmote_crossings.toml` is not in `signoff/`).",
           "", circuit + "".join(f" **{n}**" for n in NOTES),
           "", "| crossing | what it crosses | process | VDD | temp | res, cap, hbt |",
           "|---|---|---|---|---|---|"]
    for corner, why in CROSSINGS:
        c = corners[corner]
        passives = "/".join(c.get(k, "typ") for k in ("res", "cap", "hbt"))
        out.append(f"| {corner} | {why} | {c['process']} | {c['vdd']:g} V | {c['temp']:g} °C | {passives} |")
    found = {corner: entries(corner, rows) for corner, _ in CROSSINGS}
    misses = [m for corner in found for m in miss_lines(corner, found[corner])]
    out += ["", "## Misses and failed runs", ""]
    out += [f"- {m}" for m in misses] or ["None: every row met at every crossing, every run printed."]
    out += ["", "## Overview", "",
            "Each figure that a row judges, at each crossing; a bold value with ✗ missed its row's "
            "limit (signoff's verdict), a bold failed is a run that gave no figure.", "",
            overview(found), "## Figures at each crossing", ""]
    out += [crossing_table(corner, corners, found[corner]) for corner in found]
    DOC.write_text("\n".join(out).rstrip() + "\n")
    print(f"wrote {DOC}: {len(misses)} misses or failed lines")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--table", action="store_true", help="only write the table from build/crossings")
    args = parser.parse_args()
    os.chdir(ROOT)
    corners, rows = load(CONFIG)
    missing = [c for c, _ in CROSSINGS if c not in corners]
    if missing:
        sys.exit(f"{CONFIG} has no corner {', '.join(missing)}")
    if not args.table:
        run_all(corners, rows)
    state = OUT / "state.json"
    if state.exists() and "rows" in json.loads(state.read_text()):
        then = [(row, path) for row, path in json.loads(state.read_text())["rows"]]
        if then != rows:
            names = lambda rs: {r["name"] for r, _ in rs}
            print(f"note: the configuration's rows changed since these runs (added "
                  f"{sorted(names(rows) - names(then)) or 'none'}, dropped "
                  f"{sorted(names(then) - names(rows)) or 'none'}): the table keeps the runs' rows")
            NOTES.append("The configuration's rows have changed since these runs; the table "
                         "keeps the rows as they were judged. Run `make crossings` again.")
        rows = then
    write_doc(corners, rows)


if __name__ == "__main__":
    main()
