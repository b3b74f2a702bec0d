"""Fixed-seed mismatch samples at one corner, summarised into docs/mismatch.md.

    python3 tools/mismatch.py run CORNER [SAMPLES]   run the samples, then write (make mismatch)
    python3 tools/mismatch.py write CORNER           write the section from the run already made

At tt the bench is the short mismatch bench (300 seeds by default): VREF and IBIAS with the
buffer's offset, as the row vref_sigma judges them. At ss and ff it is the settle bench (100
seeds by default): the specification asks that every sample starts, settles within the settle
row's limit and stays inside vref_corners. The run is

    signoff sim signoff/lawmote.toml BENCH --corner CORNER --samples N -j 4
        --at temp=T --at vdd=V

with T and V the corner's own (signoff draws the samples there in any case; --at drops the
nominal runs at the rows' other temperatures), on the circuit that signoff/lawmote.toml
simulates: each of the four drawn leaves from its own extracted layout, and the wiring between
them, with the top's share on the leaves' own nets, from the assembled top's extraction (make
layout, make wires).
Its printed output is kept as build/mismatch/CORNER-N.txt and its folders under
build/mismatch/CORNER/; each sample's figures are read from its own folder (run.log and
post.log, the lines "name = number").

signoff sim judges the settle rows on the nominal run only, so the samples are compared with the
rows' limits here (read from signoff/lawmote.limits.toml and signoff/lawmote.toml). The section
says what generated it. The exit status is 1 when fewer samples gave figures than were asked,
or signoff sim could not run; misses are written plainly and do not change it.
"""

from __future__ import annotations

import datetime
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))   # lawmote from the checkout
from lawmote.measure import printed  # noqa: E402  (the one reader of a run's printed figures)

import runstate

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/lawmote.toml"
LIMITS = "signoff/lawmote.limits.toml"
DOC = Path("docs/mismatch.md")
OUT = Path("build/mismatch")
JOBS = 4
ORDER = ["tt", "ss", "ff"]
BENCH = {"tt": "mismatch"}          # every other corner: settle
SAMPLES = {"tt": 300}               # every other corner: 100

SEED = re.compile(r"^\.option seed=(\d+)", re.M)


def bench_of(corner):
    return BENCH.get(corner, "settle")


def load(path, seen=()):
    """Corners by name and rows by name from the configuration at path and its includes."""
    data = tomllib.loads((ROOT / path).read_text())
    corners, rows = {}, {}
    includes = data.get("include", [])
    for inc in [includes] if isinstance(includes, str) else includes:
        if inc not in seen:
            c, r = load(inc, seen + (path,))
            corners.update(c)
            rows.update(r)
    corners.update({c["name"]: c for c in data.get("corner", [])})
    rows.update({r["name"]: dict(r, file=path) for r in data.get("spec", [])})
    return corners, rows


def command(corner, samples, corners):
    c = corners[corner]
    return ["signoff", "sim", CONFIG, bench_of(corner), "--corner", corner,
            "--samples", str(samples), "-j", str(JOBS),
            "--at", f"temp={c['temp']:g}", "--at", f"vdd={c['vdd']:g}", "--out", str(OUT / corner)]


def sources(corner):
    """What a run at corner reads from the working tree: the netlists, its bench, the
    measurement code that the post script runs, and the configuration."""
    return ["netlist/*.sp", f"bench/{bench_of(corner)}.sp", "lawmote/*.py", "layout/*.py",
            "tools/wires.py", CONFIG, LIMITS, "tools/python"]






def run(corner, samples, corners, rows):
    OUT.mkdir(parents=True, exist_ok=True)
    cmd = command(corner, samples, corners)
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    # The settle bench's post script runs python3 -m lawmote.measure: this interpreter's environment.
    env["PATH"] = f"{Path(sys.executable).parent}{os.pathsep}{env.get('PATH', '')}"
    state = {"command": " ".join(cmd), "samples": samples, "before": runstate.fingerprint(sources(corner)),
             "sources": sources(corner), **runstate.git_state()}
    print(state["command"], flush=True)
    start = time.monotonic()
    with open(OUT / f"{corner}-{samples}.txt", "w") as log:
        proc = subprocess.Popen(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                env=env)
        for line in proc.stdout:
            sys.stdout.write(line)
            log.write(line)
        rc = proc.wait()
    state.update(exit=rc, seconds=round(time.monotonic() - start, 1),
                 after=runstate.fingerprint(sources(corner)), date=datetime.date.today().isoformat(),
                 rows=rows)   # the rows as they were judged
    (OUT / f"{corner}.json").write_text(json.dumps(state, indent=1) + "\n")
    print(f"signoff sim exited {rc} after {state['seconds']} s"
          + (" (1: a row missed; the samples are judged below)" if rc == 1 else ""), flush=True)
    return rc


def figures(folder):
    """The figures one run printed: its deck's log, then its post script's (later names win)."""
    return printed(folder, ("run.log", "post.log"))


def samples_of(corner):
    """(sample number, folder, figures, seed) for each sample folder of the corner's run."""
    base = OUT / corner / "spec" / bench_of(corner)
    out = []
    for folder in base.glob("*_sample_*"):
        n = int(folder.name.rsplit("_", 1)[1])
        deck = folder / "run.sp"
        seed = SEED.search(deck.read_text()) if deck.exists() else None
        out.append((n, folder, figures(folder), int(seed[1]) if seed else None))
    return sorted(out)


def nominal_of(corner):
    base = OUT / corner / "spec" / bench_of(corner)
    folders = [f for f in sorted(base.glob("*")) if f.is_dir() and "_sample_" not in f.name]
    return (folders[0], figures(folders[0])) if folders else (None, {})


def stats(values):
    n = len(values)
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1)) if n > 1 else float("nan")
    return mean, sigma, min(values), max(values)


def bare_limit(row, scale=1.0, unit=None):
    parts = [f"{'≥' if k == 'min' else '≤'} {row[k] * scale:g}" for k in ("min", "max") if k in row]
    return " and ".join(parts) + f" {unit or row.get('unit', '')}"


def limit_text(row, scale=1.0, unit=None):
    return f"{bare_limit(row, scale, unit)} ({row['name']})"


def inside(value, row):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def seeds_text(seeds):
    if not seeds:
        return "seeds unknown"
    if None in seeds:
        return "seeds not all read"
    seeds = sorted(seeds)
    if seeds == list(range(seeds[0], seeds[-1] + 1)):
        return f"seeds {seeds[0]} to {seeds[-1]}"
    return "seeds " + ", ".join(map(str, seeds))


def printed_lines(corner, samples):
    path = OUT / f"{corner}-{samples}.txt"
    return path.read_text().splitlines() if path.exists() else []


def circuit_text(state):
    where = f"the working tree at commit {state['commit']}"
    if state["changed"]:
        where += f" with uncommitted changes to {', '.join(state['changed'])}"
    return (f"the four leaves extracted from their layouts and the wiring between them from the "
            f"assembled top's extraction (`make wires`) "
            f"of {where} (fingerprint {state['before']} of {', '.join(state.get('sources', ['?']))})")


def changed_text(state, corner):
    note = f" Note on this run: {state['note']}." if state.get("note") else ""
    if state["after"] == state["before"]:
        return note
    return (f" **The sources changed during the run (fingerprint {state['after']} after): the "
            f"samples may mix two circuits; run `make mismatch CORNER={corner}` again.**" + note)


def section(corner, corners, rows):
    """The corner's section of docs/mismatch.md and whether every asked sample gave figures."""
    state_path = OUT / f"{corner}.json"
    if not state_path.exists():
        sys.exit(f"{state_path} is missing: run `python3 tools/mismatch.py run {corner}` first")
    state = json.loads(state_path.read_text())
    rows = state.get("rows", rows)
    asked, bench, c = state["samples"], bench_of(corner), corners[corner]
    found = samples_of(corner)
    need = ["vref_mv"] if bench == "mismatch" else ["vref_v", "t_settle_us", "dead_edges", "ibias_na"]
    ran = [(n, f) for n, _, f, _ in found if all(k in f for k in need)]
    failed = sorted({n for n, _, f, _ in found if not all(k in f for k in need)}
                    | (set(range(1, asked + 1)) - {n for n, _, _, _ in found}))
    seeds = [s for n, _, f, s in found if all(k in f for k in need)]
    lines = printed_lines(corner, asked)
    said = [l for l in lines if l.startswith("row ")]
    lib = ""
    if found and (found[0][1] / "run.sp").exists():
        m = re.search(r"cornerMOSlv\.lib (\S+)", (found[0][1] / "run.sp").read_text())
        lib = f" (`{m[1]}`)" if m else ""
    title = (f"## {corner}, {c['vdd']:g} V, {c['temp']:g} °C: {asked} fixed seeds of the "
             f"{bench} bench")
    head = [title, "",
            f"<!-- generated by tools/mismatch.py from {OUT / corner} "
            f"(make mismatch CORNER={corner}); do not edit by hand -->",
            f"Generated by `tools/mismatch.py` from the run `{state['command']}` (`make mismatch "
            f"CORNER={corner}`) of {state['date']}, on {circuit_text(state)}; "
            f"{seeds_text(seeds)}, the kit's per-instance mismatch{lib}, one sample a run. "
            f"Figures from the extracted layouts (every leaf drawn).{changed_text(state, corner)}"]
    body = []
    if bench == "mismatch":
        head.append("The bench is `bench/mismatch.sp`: EN rises at 0.5 µs, VREF is read over "
                    "9.5–10 µs, so the buffer's offset (and its deliberate threshold difference) "
                    "is included.")
        body += ["| figure | mean | sigma | least | greatest | runs |", "|---|---|---|---|---|---|"]
        if ran:
            for key, label, unit, places in (("vref_mv", "VREF", "mV", 1),
                                             ("ibias_na", "IBIAS (code 4)", "nA", 2)):
                vals = [f[key] for _, f in ran if key in f]
                if vals:
                    mean, sigma, lo, hi = stats(vals)
                    body.append(f"| {label} | {mean:.{places}f} {unit} | {sigma:.3g} {unit} | "
                                f"{lo:.{places}f} {unit} | {hi:.{places}f} {unit} | "
                                f"{len(vals)} of {asked} |")
        else:
            body.append(f"| VREF | – | – | – | – | **0 of {asked}: no sample gave figures** |")
        row = rows["vref_sigma"]
        verdict = next((l for l in said if l.startswith("row vref_sigma,")), None)
        body += ["", f"The row vref_sigma ({bare_limit(row)}; "
                 f"{row.get('samples')} seeds in the sign-off) on these {asked} samples, as signoff "
                 f"sim printed it: "
                 + (f"\"{verdict.removeprefix('row ')}\"." if verdict else "**no verdict printed**.")]
    else:
        head.append("The bench is `bench/settle.sp` (EN rises at 2 µs, drops out at 16 µs and rises "
                    "again at 16.5 µs; VREF and IBIAS are read over 15–15.9 µs). signoff draws the "
                    "samples at the corner's own temperature and supply; without `--at` it would "
                    "also run the nominal circuit at the rows' other temperatures. signoff sim "
                    "judges the settle rows on the nominal run only: each sample is compared here "
                    "with the rows' limits.")
        body += ["| figure | mean | sigma | least | greatest | limit (row) | every sample |",
                 "|---|---|---|---|---|---|---|"]
        if ran:
            def line(key, label, unit, scale, row_names, places):
                if not all(key in f for _, f in ran):
                    return ""
                vals = [f[key] * scale for _, f in ran]
                mean, sigma, lo, hi = stats(vals)
                lims = [rows[r] for r in row_names if r in rows]
                bad = [n for n, f in ran if not all(inside(f[key], r) for r in lims)]
                status = ("– (no row)" if not lims else "met" if not bad else
                          f"**missed** by {len(bad)}: samples {', '.join(map(str, bad[:20]))}")
                limit = "; ".join(limit_text(r, scale, unit) for r in lims) or "–"
                return (f"| {label} | {mean:.{places}f} {unit} | {sigma:.3g} {unit} | "
                        f"{lo:.{places}f} {unit} | {hi:.{places}f} {unit} | {limit} | {status} |")
            body.append(line("vref_v", "VREF (vref_v)", "mV", 1e3, ["vref_corners"], 1))
            body.append(line("t_settle_us", "EN to VREF within 1 %, worse edge (t_settle_us)", "µs", 1,
                             ["settle"], 3))
            body.append(line("t_cold_us", "first edge, from off (t_cold_us)", "µs", 1, [], 3))
            body.append(line("t_reenable_us", "after the drop-out (t_reenable_us)", "µs", 1, [], 3))
            body.append(line("overshoot_pct", "overshoot above the final value (overshoot_pct)", "%", 1,
                             ["settle_overshoot"], 2))
            body.append(line("ibias_na", "IBIAS (ibias_na)", "nA", 1, ["ibias_low", "ibias_high"], 2))
            body.append(line("q_wake_pc", "charge from VDD over 3 µs after the cold edge (q_wake_pc)",
                             "pC", 1, [], 3))
            dead = [n for n, f in ran if f["dead_edges"] > 0]
            row = rows["settle_dead"]
            body.append(f"| dead samples (dead_edges > 0) | – | – | – | {len(dead)} of {len(ran)} | "
                        f"{limit_text(row)}, each sample | "
                        + ("met" if not dead else f"**missed**: samples {', '.join(map(str, dead[:20]))}")
                        + " |")
            body = [b for b in body if b]
            worst = max(ran, key=lambda nf: nf[1]["t_settle_us"])
            seed = {n: sd for n, _, _, sd in found}.get(worst[0])
            body += ["", f"Worst settling: sample {worst[0]} (seed {seed}), "
                     f"{worst[1]['t_settle_us']:.3f} µs. Sigma is the sample standard deviation (n − 1)."]
        else:
            body.append(f"| VREF | – | – | – | – | – | **no sample gave figures** |")
        folder, nominal = nominal_of(corner)
        if nominal:
            body.append(f"The nominal run of the same command (no mismatch, `{folder.name}`): "
                        f"vref_v {nominal.get('vref_v', float('nan')) * 1e3:.4g} mV, t_settle_us "
                        f"{nominal.get('t_settle_us', float('nan')):.4g} µs, ibias_na "
                        f"{nominal.get('ibias_na', float('nan')):.4g} nA.")
    runs = f"Runs that gave figures: {len(ran)} of {asked}"
    runs += "." if not failed else f"; **no figures from samples {', '.join(map(str, failed[:30]))}**."
    if state["exit"] not in (0, 1):
        runs += f" **signoff sim exited {state['exit']}**: " + (printed[-1] if printed else "(no output)")
    body += ["", runs]
    return "\n".join(head + [""] + body) + "\n", len(ran) == asked and state["exit"] in (0, 1)


def write(corner, corners, rows):
    text, complete = section(corner, corners, rows)
    begin, end = f"<!-- mismatch:{corner}:begin -->", f"<!-- mismatch:{corner}:end -->"
    doc = DOC.read_text() if DOC.exists() else "# Lawmote mismatch\n"
    block = f"{begin}\n{text}{end}"
    if begin in doc:
        head, rest = doc.split(begin, 1)
        doc = head + block + rest.split(end, 1)[1]
    else:
        # after the section of the nearest earlier corner in ORDER, else at the end
        earlier = [f"<!-- mismatch:{c}:end -->" for c in ORDER[:ORDER.index(corner)]
                   if f"<!-- mismatch:{c}:end -->" in doc] if corner in ORDER else []
        if earlier:
            head, tail = doc.split(earlier[-1], 1)
            doc = f"{head}{earlier[-1]}\n\n{block}{tail}"
        else:
            doc = doc.rstrip() + f"\n\n{block}\n"
    DOC.write_text(doc)
    print(f"wrote the {corner} section of {DOC}" + ("" if complete else "; NOT every sample gave figures"))
    per_sample(corner)
    return 0 if complete else 1


def per_sample(corner):
    """Time a sample takes on one core: the run's wall time times its jobs, over its runs."""
    state = json.loads((OUT / f"{corner}.json").read_text())
    runs = len(list((OUT / corner / "spec" / bench_of(corner)).glob("*")))
    if runs:
        print(f"{corner}: {runs} runs (samples and nominal) in {state['seconds']:.0f} s with "
              f"{JOBS} at once: about {state['seconds'] * JOBS / runs:.0f} s a run on one core")


def main(argv):
    if len(argv) < 2 or argv[0] not in ("run", "write"):
        sys.exit(__doc__)
    os.chdir(ROOT)
    corners, rows = load(CONFIG)
    corner = argv[1]
    if corner not in corners:
        sys.exit(f"{CONFIG} has no corner {corner}; it has {', '.join(corners)}")
    if argv[0] == "run":
        samples = int(argv[2]) if len(argv) > 2 and argv[2] else SAMPLES.get(corner, 100)
        rc = run(corner, samples, corners, rows)
        if rc not in (0, 1):
            print(f"signoff sim could not run (exit {rc})")
    return write(corner, corners, rows)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
