"""The wiring between Lawmote's blocks, alone: the assembled top's extraction less the leaves'.

The models configuration simulates the four leaves from their own extracted netlists, which
already hold the wiring inside each leaf. What they lack is the top cell's own wiring between
the blocks (the channel's tracks and the wires down to them). Magic's extraction of the
assembled top gives each net its whole capacitance, the leaves' inner wiring included, so for
each net between blocks::

    C_top_level(net) = C_total(net in lawmote.spice) - sum of C_total(port in each leaf)

where a net's total is the sum of every capacitor with exactly one terminal on it (to ground
or coupling). Ports that the top joins (the buffer's VFB and VREF) are taken as one group, so
a capacitor between them counts in neither. The result is written as the subcircuit
``lawmote_wires`` of the kit's ``cparasitic`` wire loads, one per net, which the models
configuration's decks attach to the nets of the hierarchy by name.

The top also lays metal over the leaves (the Metal4 supply straps and the VSS shield over
lawmote_ref and the channel), which adds capacitance to the leaves' inner nets that each
leaf's own extraction lacks. Both extractions name every net by the schematic (the flat top
gives lawmote_ref's ``xcore_vgc`` as ``xo_xref_xcore_vgc``), so every inner net of each leaf
gets its share in the same way::

    C_share(net) = max(0, C_total(PREFIX + net in lawmote.spice) - C_total(net in the leaf))

A leaf's inner nets cannot be ports of a subcircuit, so the shares are written as top-level
wire loads on the nets' hierarchical names, one file for each place that the benches put the
hierarchy: ``lawmote_inner.sp`` for lawmote at XDUT (``xdut.xo.xref.xcore_vgc``) and
``lawmote_open_inner.sp`` for lawmote_open at XDUT (``xdut.xref.xcore_vgc``, the stability
bench). The decks include the file beside lawmote_wires.sp.

Usage (make wires)::

    python tools/wires.py build/extracted build/wires/lawmote_wires.sp

writes lawmote_wires.sp and, beside it, lawmote_inner.sp and lawmote_open_inner.sp. It exits
non-zero with a message when a netlist is missing, a capacitor line cannot be read, a net is
absent from a netlist, or a leaf's inner net is missing from the top's.
"""
import re
import sys
from pathlib import Path

# The nets between blocks: the wires subcircuit's port, the top's net as the flat extraction
# names it (the schematic's name with / as _), and the leaf ports that the net joins.
NETS = [
    ("ENI", "xo_eni", [("lawmote_en", "ENI"), ("lawmote_ref", "ENI"), ("lawmote_bias", "ENI"), ("lawmote_buf", "ENI")]),
    ("ENB", "xo_enb", [("lawmote_en", "ENB"), ("lawmote_ref", "ENB"), ("lawmote_bias", "ENB"), ("lawmote_buf", "ENB")]),
    ("VGP", "xo_vgp", [("lawmote_ref", "VGP"), ("lawmote_bias", "VGP")]),
    ("VR", "xo_vr", [("lawmote_ref", "VR"), ("lawmote_bias", "VR"), ("lawmote_buf", "VR")]),
    ("VBN", "xo_vbn", [("lawmote_bias", "VBN"), ("lawmote_buf", "VBN")]),
    ("VREF", "VREF", [("lawmote_buf", "VREF"), ("lawmote_buf", "VFB")]),
    ("IBIAS", "IBIAS", [("lawmote_bias", "IBIAS")]),
    ("EN", "EN", [("lawmote_en", "EN")]),
    ("TRIM0", "TRIM0", [("lawmote_bias", "TRIM0")]),
    ("TRIM1", "TRIM1", [("lawmote_bias", "TRIM1")]),
    ("TRIM2", "TRIM2", [("lawmote_bias", "TRIM2")]),
    ("VTRIM0", "VTRIM0", [("lawmote_buf", "VTRIM0")]),
    ("VTRIM1", "VTRIM1", [("lawmote_buf", "VTRIM1")]),
    ("VTRIM2", "VTRIM2", [("lawmote_buf", "VTRIM2")]),
    ("VTRIM3", "VTRIM3", [("lawmote_buf", "VTRIM3")]),
    ("VTRIM4", "VTRIM4", [("lawmote_buf", "VTRIM4")]),
]
TOP = "lawmote"
# Each leaf's instance path from the top cell lawmote (XO lawmote_open, then the leaf's
# instance in netlist/lawmote_open.sp): the flat extraction's prefix of its inner nets.
LEAVES = {"lawmote_ref": ["xo", "xref"], "lawmote_buf": ["xo", "xbuf"],
          "lawmote_bias": ["xo", "xbias"], "lawmote_en": ["xo", "xen"]}
# Where the benches put the hierarchy: (file, the path of lawmote's XO from the bench's top);
# the stability bench instantiates lawmote_open itself at XDUT.
INNER_FILES = [("lawmote_inner.sp", ["xdut", "xo"]), ("lawmote_open_inner.sp", ["xdut"])]
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")


def value(text):
    """A SPICE number in farads ('1.2e-15', '3.4f')."""
    m = NUMBER.match(text)
    if not m or m.group(2)[:1].lower() not in UNITS:
        raise ValueError(f"not a capacitance: {text!r}")
    return float(m.group(1)) * UNITS[m.group(2)[:1].lower()]


def ports_of(path):
    """The ports of an extracted netlist's .subckt line."""
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            return words[2:]
    raise ValueError(f"{path}: no .subckt line")


def capacitors(path):
    """Every capacitor of an extracted netlist as (net a, net b, farads); its nets as a set."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise ValueError(f"{path}: missing or empty extracted netlist")
    caps, nets = [], set()
    for n, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith(("*", ".", "+")):
            if words[:1] == [".subckt"]:
                nets.update(words[2:])
            continue
        if words[0][0] in "Cc":
            if len(words) < 4:
                raise ValueError(f"{path}:{n}: capacitor line not understood: {line.strip()}")
            caps.append((words[1], words[2], value(words[3])))
            nets.update(words[1:3])
        elif words[0][0] in "Xx":     # a device or an instance: its nodes, then its model
            nets.update([w for w in words[1:] if "=" not in w][:-1])
        else:
            nets.update(words[1:3])
    if not caps:
        raise ValueError(f"{path}: no capacitors (was it extracted with parasitics?)")
    return caps, nets


def total(caps, group):
    """Sum of the capacitors with exactly one terminal in the group of nets."""
    return sum(c for a, b, c in caps if (a in group) != (b in group))


def top_level(folder):
    """[(port, top net, C_total, C_leaves, C_top_level)] in farads, top-level clamped at 0."""
    folder = Path(folder)
    top_caps, top_nets = capacitors(folder / f"{TOP}.spice")
    leaves = {}
    rows = []
    for port, net, joins in NETS:
        if net not in top_nets:
            raise ValueError(f"{folder / TOP}.spice: no net {net}")
        c_top = total(top_caps, {net})
        c_leaves = 0.0
        by_leaf = {}
        for leaf, leaf_port in joins:
            by_leaf.setdefault(leaf, set()).add(leaf_port)
        for leaf, group in by_leaf.items():
            if leaf not in leaves:
                leaves[leaf] = capacitors(folder / f"{leaf}.spice")
            caps, nets = leaves[leaf]
            missing = group - nets
            if missing:
                raise ValueError(f"{folder / leaf}.spice: no net {', '.join(sorted(missing))}")
            c_leaves += total(caps, group)
        rows.append((port, net, c_top, c_leaves, max(0.0, c_top - c_leaves)))
    return rows


def totals(caps):
    """Each net's total: the sum of the capacitors with exactly one terminal on it."""
    found = {}
    for a, b, c in caps:
        if a != b:
            found[a] = found.get(a, 0.0) + c
            found[b] = found.get(b, 0.0) + c
    return found


def inner(folder):
    """[(leaf, inner net, top net, C_leaf, C_top, C_share)] in farads, the share clamped at 0:
    every net of each leaf's extraction that is not one of its ports."""
    folder = Path(folder)
    top_caps, top_nets = capacitors(folder / f"{TOP}.spice")
    top_total = totals(top_caps)
    rows = []
    for leaf, path in LEAVES.items():
        caps, nets = capacitors(folder / f"{leaf}.spice")
        ports = set(ports_of(folder / f"{leaf}.spice"))
        own = totals(caps)
        prefix = "_".join(path) + "_"
        missing = sorted(n for n in nets - ports if prefix + n not in top_nets)
        if missing:
            raise ValueError(f"{folder / TOP}.spice: no net {prefix}{missing[0]} for {leaf}'s {missing[0]}"
                             f" ({len(missing)} of its inner nets are missing)")
        for net in sorted(nets - ports):
            c_leaf, c_top = own.get(net, 0.0), top_total.get(prefix + net, 0.0)
            rows.append((leaf, net, prefix + net, c_leaf, c_top, max(0.0, c_top - c_leaf)))
    return rows


def write_inner(rows, out, path):
    """The inner nets' shares as top-level wire loads on their hierarchical names below
    `path` (lawmote's XO), to VSS (node 0)."""
    lines = [f"* {Path(out).name}: the top's share of every inner net of Lawmote's leaves (metal that the",
             "* top lays over the leaves: the Metal4 supplies and shield), as wire loads on the nets'",
             f"* hierarchical names with lawmote's XO at {'.'.join(path)}; include it beside lawmote_wires.sp.",
             "* Generated by tools/wires.py (make wires) from build/extracted/lawmote.spice less each",
             "* leaf's own extraction; do not edit. Per net: the leaf's own total, the top's, and the",
             "* share (fF; a negative share is taken as 0). Nets with no share are listed with none."]
    for leaf, net, top_net, c_leaf, c_top, c_share in rows:
        name = ".".join(path + LEAVES[leaf][1:] + [net])
        value = round(c_share * 1e15, 4)
        if value > 0:
            lines.append(f"XCI_{top_net} {name} 0 cparasitic c={value:.4f}f")
        else:
            lines.append(f"* {name}: leaf {c_leaf * 1e15:.3f}, top {c_top * 1e15:.3f}, no share")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")


def write(rows, out):
    ports = ["VSS"] + [r[0] for r in rows]
    lines = ["* lawmote_wires: the top-level wiring of each net between Lawmote's blocks, alone.",
             "* Generated by tools/wires.py (make wires) from build/extracted/lawmote.spice less the",
             "* four leaves' own extractions; do not edit. Per net: the top's total, the leaves' own,",
             "* and what is left, the wiring between the blocks (fF; a negative rest is taken as 0).",
             f".subckt lawmote_wires {' '.join(ports)}"]
    for port, net, c_top, c_leaves, c_wire in rows:
        lines.append(f"* {port} ({net}): top {c_top * 1e15:.3f}, leaves {c_leaves * 1e15:.3f}, wiring {c_wire * 1e15:.3f}")
        if c_wire > 0:
            lines.append(f"XCW_{port} {port} VSS cparasitic c={c_wire * 1e15:.4f}f")
    lines.append(".ends lawmote_wires")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python tools/wires.py EXTRACTED_DIR OUT", file=sys.stderr)
        return 2
    try:
        rows = top_level(argv[0])
        shares = inner(argv[0])
    except ValueError as err:
        print(f"wires: {err}", file=sys.stderr)
        return 1
    write(rows, argv[1])
    for name, path in INNER_FILES:
        write_inner(shares, Path(argv[1]).parent / name, path)
    for port, net, c_top, c_leaves, c_wire in rows:
        print(f"{port:6s} top {c_top * 1e15:8.3f} fF  leaves {c_leaves * 1e15:8.3f} fF  wiring {c_wire * 1e15:7.3f} fF")
    print(f"inner nets: {len(shares)}, {sum(1 for r in shares if r[5] > 0)} with a share, "
          f"{sum(r[5] for r in shares) * 1e15:.1f} fF in all; the largest (leaf's own -> with the top's share):")
    for leaf, net, top_net, c_leaf, c_top, c_share in sorted(shares, key=lambda r: -r[5])[:12]:
        print(f"  {top_net:28s} {c_leaf * 1e15:8.3f} -> {c_top * 1e15:8.3f} fF  share {c_share * 1e15:7.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
