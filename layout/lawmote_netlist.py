# lawmote_netlist: a small reader of the project's schematic netlists, for the LEF's antenna
# figures: the gate area that each input pin drives through the whole hierarchy.
#
# Pure Python (the layout script imports it under KLayout; the tests import it as is). It
# reads what netlist/*.sp hold: .include (relative to the including file), .subckt / .ends,
# '+' continuation lines, '*' comments, and X lines whose last word without '=' names a
# subcircuit or a kit MOS (sg13_lv_nmos, sg13_lv_pmos: terminals d g s b). A kit MOS's w is
# its total width over its ng fingers (the kit's model gives each finger w/ng), so a gate's
# area is w * l * m; m also multiplies a subcircuit's instance.
import os
import re

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
PASSIVE = {"cap_cmim", "cparasitic", "rppd", "rsil", "rhigh"}     # kit devices with no gate
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*$")


class NetlistError(Exception):
    """A netlist that this reader cannot take: a missing file or subcircuit, a line it cannot read."""


def number(text):
    """A SPICE number ('0.35u', '4u', '1e-6', '2') as a float."""
    m = NUMBER.match(text.lower())
    if not m:
        raise NetlistError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE[m.group(2) or ""]


def lines_of(path, seen=None):
    """The logical lines of a file and of every file it includes, in order: (path, line)."""
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: no such netlist")
    out = []
    with open(path) as f:
        for raw in f:
            line = raw.split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.lstrip().startswith("+"):
                if not out:
                    raise NetlistError(f"{path}: a continuation line with nothing before it")
                out[-1] = (out[-1][0], out[-1][1] + " " + line.lstrip()[1:])
                continue
            words = line.split()
            if words[0].lower() == ".include":
                name = words[1].strip("'\"")
                out += lines_of(os.path.join(os.path.dirname(path), name), seen)
                continue
            out.append((path, line.strip()))
    return out


def read(path):
    """{subcircuit name (lower case): (ports, [(instance, nodes, model, params)])} of a file
    and all it includes."""
    subckts, current = {}, None
    for where, line in lines_of(path):
        words = line.replace(" = ", "=").split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            subckts[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            current = None
        elif head.startswith("x") and current is not None:
            plain = [w.lower() for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            if len(plain) < 2:
                raise NetlistError(f"{where}: instance line not understood: {line}")
            subckts[current][1].append((words[0], plain[:-1], plain[-1], params))
    return subckts


def gate_area(subckts, cell, net):
    """The gate area (um2) of every kit MOS whose gate is on the port `net` of `cell`, through
    the whole hierarchy below it."""
    if cell.lower() not in subckts:
        raise NetlistError(f"no subcircuit {cell}")
    ports, _ = subckts[cell.lower()]
    if net.lower() not in ports:
        raise NetlistError(f"{cell} has no port {net}")
    return _area(subckts, cell.lower(), net.lower(), 0)


def _area(subckts, cell, net, depth):
    if depth > 20:
        raise NetlistError(f"{cell}: the hierarchy is deeper than 20 levels (a loop?)")
    total = 0.0
    for name, nodes, model, params in subckts[cell][1]:
        mult = number(params.get("m", "1"))
        if model in MOS:
            if len(nodes) != 4:
                raise NetlistError(f"{cell}: {name} is a MOS with {len(nodes)} terminals")
            if nodes[1] == net:
                total += number(params["w"]) * number(params["l"]) * mult * 1e12
        elif model in subckts:
            ports = subckts[model][0]
            if len(ports) != len(nodes):
                raise NetlistError(f"{cell}: {name} gives {model} {len(nodes)} nodes for {len(ports)} ports")
            for port, node in zip(ports, nodes):
                if node == net:
                    total += mult * _area(subckts, model, port, depth + 1)
        elif model not in PASSIVE:
            raise NetlistError(f"{cell}: {name} is a {model}, which is neither a subcircuit read nor a kit device known here")
    return total
