"""Operating points from a settled transient: the command bench for Lawmote's DC and AC decks.

Why (review R24). At ss, -20 C the whole circuit's DC operating point is out of Newton's reach
from a few guesses: the nodes between off stacked devices (power-down pairs, the trim's pass
trees and inverters) see 1e-14 S or less, Newton diverges, gmin stepping follows the
zero-current branch to a fold, and ngspice ends in its transient fallback, whose operating
point may be short of settled. What converges is Newton started from every node's voltage in
a settled transient.

How. A deck here is a plain ngspice deck whose own control block is the DC or AC analysis.
Its EN source is `DC {vdd}` with a PWL that is 0 V at t = 0 and rises at 1 us (a 1 ns edge, as
the settle bench's), so that
  1. settle: the deck with its control replaced by a transient (`tran` to SETTLE_US) starts
     from the disabled state (which converges), enables the circuit, and stops; ngspice's
     `wrnodev` then writes every node's voltage;
  2. analysis: the deck as written, with those voltages as `.nodeset` guesses (guesses only:
     ngspice releases them and Newton must still converge on the circuit alone), runs its
     op, dc or ac analysis on the DC value of every source.
Both passes read the sign-off's header and cells ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) and one
netlist, so a mismatch sample is the same part in both. The analysis pass's log is echoed
to standard output, which the sign-off keeps as the run's log (run.log): the figures it
prints are the bench's. Each log is checked as the decks' post scripts check theirs
(lawmote.measure: no transient fallback, no guess on a missing node), and --post runs a
measurement on what the analysis wrote (a command bench has no post script of its own).

--settle-temp and --settle-alter put the settle pass where the analysis starts (a sweep's first
temperature or supply), so that the guesses are that point's.

With --first DECK0, a plain deck runs before both passes (the trim search: a transient that
picks a code); each figure named by --carry is passed on to the later passes as a .param.

    python -m lawmote.settled bench/stability.sp
    python -m lawmote.settled bench/drift.sp --settle-temp -20
    python -m lawmote.settled bench/line.sp --settle-alter "vdd dc=1.08"
    python -m lawmote.settled bench/trim_sweep.sp --settle-temp -20 --first bench/trim_search.sp --carry code
"""

import argparse
import math
import shlex
import os
import re
import subprocess
import sys
from pathlib import Path

from lawmote import measure

SETTLE_US = 6.0           # EN rises at 1 us; the slowest corner settles within about 2.5 us of that (a guess need not be final)
SETTLE_STEP_NS = 2.0      # the settle bench's step, with EN's 1 ns edge as there: 10 ns with EN
                          # rising over 1 us met "timestep too small" on node en at tt and ff

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
TEMP = re.compile(r"^\s*\.temp\s+\S+\s*$", re.IGNORECASE | re.MULTILINE)
IC_LINE = re.compile(r"^\s*\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SettleError(RuntimeError):
    pass


def subckts(path):
    return {name.lower() for name in SUBCKT.findall(Path(path).read_text(errors="replace"))}


def split_deck(deck, cells):
    """The deck's circuit lines (its .include lines made absolute, and those that only define
    cells the sign-off supplies dropped, as the sign-off drops a deck's own copies of cells)
    and its control block, apart."""
    deck = Path(deck).resolve()
    lines = deck.read_text().splitlines()
    circuit, control, inside = [], [], False
    for line in lines[1:]:
        low = line.strip().lower()
        if low.startswith(".control"):
            inside = True
        if inside:
            control.append(line)
            if low.startswith(".endc"):
                inside = False
            continue
        if low == ".end":
            continue
        m = INCLUDE.match(line)
        if m:
            target = (deck.parent / m.group(1)).resolve()
            if not target.is_file():
                raise SettleError(f"{deck}: included file {target} is missing")
            defined = subckts(target)
            if defined and defined <= cells:
                continue
            line = f".include {target}"
        circuit.append(line)
    if not control:
        raise SettleError(f"{deck}: no .control block (the analysis)")
    return lines[0], circuit, control


def header_at(header, folder, temp_c):
    """The sign-off's header with its temperature set to temp_c (None: as given)."""
    if temp_c is None:
        return header
    text = Path(header).read_text()
    if len(TEMP.findall(text)) != 1:
        raise SettleError(f"{header}: expected one .temp line to change for the settle pass")
    path = Path(folder) / "settle_header.spice"
    path.write_text(TEMP.sub(f".temp {temp_c:g}", text))
    return str(path)


def compose(title, header, netlist, circuit, control, params=(), includes=()):
    out = [title, f".include {header}", f".include {netlist}"]
    out += [f".param {name}={value:g}" for name, value in params]
    out += circuit
    out += [f".include {path}" for path in includes]
    out += control + [".end", ""]
    return "\n".join(out)


def settle_control(us=SETTLE_US, step_ns=SETTLE_STEP_NS, alters=()):
    """The settle pass's control: each `alter` first (a source set to the analysis's start),
    then the transient, stopped at its end, and wrnodev."""
    return [".control",
            "save v(vdd)",
            *[f"alter {a}" for a in alters],
            f"stop when time={us:g}u",
            f"tran {step_ns:g}n {us:g}u",
            "wrnodev settled.ic",
            ".endc"]


def run_ngspice(text, folder, name):
    """Run the deck as <name>.sp in folder (ngspice -b, its log in <name>.log); raise on a
    non-zero exit, an error line, a guess on a missing node or an operating point from the
    transient fallback; return the log."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    (folder / f"{name}.raw").unlink(missing_ok=True)     # a deck's write appends plot by plot
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        rc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                            stderr=subprocess.STDOUT).returncode
    log_text = log.read_text(errors="replace")
    lost, fallbacks = measure.unknown_nodes(log_text), measure.transient_fallbacks(log_text)
    if lost:
        raise SettleError(f"{log}: guesses on non-existent nodes: {', '.join(lost)}")
    if fallbacks:
        raise SettleError(f"{log}: operating point from ngspice's transient fallback at line "
                          f"{', '.join(map(str, fallbacks))}")
    bad = [line.strip() for line in log_text.splitlines()
           if line.lower().lstrip().startswith(("error", "fatal"))
           or "simulation interrupted" in line.lower() or "timestep too small" in line.lower()
           or "aborted" in line.lower()]
    if rc != 0 or bad:
        raise SettleError(f"ngspice failed on {path} (exit {rc}): {bad[:3]}; see {log}")
    return log_text


def nodesets(ic_path, out_path):
    """settled.ic (wrnodev's `.ic v(node) = value` lines) as .nodeset lines; every value must
    be a number (a NaN means the settle pass did not run)."""
    guesses = []
    for line in Path(ic_path).read_text().splitlines():
        if line.startswith("*") or not line.strip():
            continue
        m = IC_LINE.match(line)
        if not m:
            raise SettleError(f"{ic_path}: unread line {line!r}")
        node, value = m.group(1), float(m.group(2))
        if "#branch" in node.lower():
            continue
        if not math.isfinite(value):
            raise SettleError(f"{ic_path}: v({node}) = {value}: the settle pass did not converge")
        guesses.append(f".nodeset v({node})={value:.9g}")
    if not guesses:
        raise SettleError(f"{ic_path}: no node voltages")
    Path(out_path).write_text("* every node's voltage at the end of the settle pass (lawmote.settled)\n"
                              + "\n".join(guesses) + "\n")
    return len(guesses)


def figures(log_text):
    return {m.group(1).lower(): float(m.group(2))
            for m in map(FIGURE.match, log_text.splitlines()) if m}


def two_pass(title, header, netlist, circuit, control, folder, name="analysis",
             settle_temp=None, params=(), settle_us=SETTLE_US, alters=()):
    """The settle pass, then the analysis pass with every node's settled voltage as a guess;
    the analysis's log."""
    folder = Path(folder)
    (folder / "settled.ic").unlink(missing_ok=True)
    run_ngspice(compose(title, header_at(header, folder, settle_temp), netlist, circuit,
                        settle_control(settle_us, alters=alters), params), folder, "settle")
    if not (folder / "settled.ic").is_file():
        raise SettleError(f"{folder}/settle.log: the settle pass wrote no settled.ic")
    count = nodesets(folder / "settled.ic", folder / "settled.ns")
    at = "the corner's temperature" if settle_temp is None else f"{settle_temp:g} C"
    if alters:
        at += ", " + ", ".join(alters)
    print(f"* lawmote.settled: settle pass, EN up at 1 us, transient to {settle_us:g} us at {at}; "
          f"{count} node guesses in settled.ns", flush=True)
    return run_ngspice(compose(title, header, netlist, circuit, control, params,
                               [folder / "settled.ns"]), folder, name)


def bench(deck, folder, settle_temp=None, first=None, carry=(), settle_us=SETTLE_US, post=None,
          alters=()):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SettleError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
    folder = Path(folder)
    cells = subckts(netlist)
    params = []
    if first:
        title0, circuit0, control0 = split_deck(first, cells)
        log0 = run_ngspice(compose(title0, header, netlist, circuit0, control0), folder, "first")
        sys.stdout.write(log0)
        found = figures(log0)
        for name in carry:
            if name.lower() not in found:
                raise SettleError(f"{first}: printed no {name} to carry on")
            params.append((name, found[name.lower()]))
    title, circuit, control = split_deck(deck, cells)
    log = two_pass(title, header, netlist, circuit, control, folder, "analysis", settle_temp,
                   params, settle_us, alters)
    sys.stdout.write(log)
    if post:
        sys.stdout.flush()
        done = subprocess.run(shlex.split(post.replace("$SIGNOFF_DIR", str(folder))),
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        sys.stdout.write(done.stdout)
        if done.returncode != 0:
            raise SettleError(f"post {post!r} failed (exit {done.returncode})")


def main(argv=None):
    p = argparse.ArgumentParser(prog="python -m lawmote.settled", description=__doc__.split("\n")[0])
    p.add_argument("deck")
    p.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    p.add_argument("--settle-temp", type=float, default=None,
                   help="temperature of the settle pass (default: the corner's)")
    p.add_argument("--settle-us", type=float, default=SETTLE_US)
    p.add_argument("--first", help="a plain deck to run before both passes")
    p.add_argument("--carry", action="append", default=[],
                   help="a figure the first deck prints, passed on as a .param")
    p.add_argument("--post", help="a measurement run after the analysis ($SIGNOFF_DIR: the run folder)")
    p.add_argument("--settle-alter", action="append", default=[],
                   help="an ngspice alter for the settle pass (the analysis's start), e.g. 'vdd dc=1.08'")
    args = p.parse_args(argv)
    if not args.dir:
        print("lawmote.settled: no run folder: set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 2
    try:
        bench(args.deck, args.dir, args.settle_temp, args.first, args.carry, args.settle_us, args.post,
              args.settle_alter)
    except (SettleError, OSError, ValueError) as e:
        print(f"lawmote.settled: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
