"""The top-level wire loads (tools/wires.py): the top's extraction less the leaves', with
known answers, the buffer's joined VFB/VREF group, and inputs that must fail; the leaves'
inner nets' share of the top's metal over them, and ngspice reaching them by hierarchy."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import wires  # noqa: E402

PORTS = {
    "lawmote": "VDD VSS EN TRIM0 TRIM1 TRIM2 VTRIM0 VTRIM1 VTRIM2 VTRIM3 VTRIM4 VREF IBIAS",
    "lawmote_en": "VDD VSS EN ENI ENB",
    "lawmote_ref": "VDD VSS ENI ENB VGP VR",
    "lawmote_bias": "VDD VSS ENI ENB VGP VR TRIM0 TRIM1 TRIM2 VBN IBIAS",
    "lawmote_buf": "VDD VSS ENI ENB VBN VR VFB VREF VTRIM0 VTRIM1 VTRIM2 VTRIM3 VTRIM4",
}
# Each leaf: 1 fF from every port to VSS (VSS itself aside), and these extra capacitors.
EXTRA = {
    "lawmote_ref": ["Cx1 VGP VR 2f", "Cx2 VGP VDD 3e-15"],
    "lawmote_buf": ["Cx1 VREF VFB 5f", "Cx2 VFB VSS 4f"],
}
# The top: every leaf's capacitors on the joined nets, plus its own wiring.
TOP = """.subckt lawmote VDD VSS EN TRIM0 TRIM1 TRIM2 VTRIM0 VTRIM1 VTRIM2 VTRIM3 VTRIM4 VREF IBIAS
X0 a b c VSS sg13_lv_nmos w=1u l=1u
C0 xo_vgp VSS 9f
C1 xo_vgp xo_vr 2f
C2 xo_vgp VDD 3f
C3 xo_vr VSS 3f
C4 xo_eni VSS 4.5f
C5 xo_enb VSS 4f
C6 xo_vbn VSS 2f
C7 VREF VSS 6f
C8 IBIAS VSS 1f
C9 EN VSS 1f
C10 TRIM0 VSS 1f
C11 TRIM1 VSS 1f
C12 TRIM2 VSS 1f
C13 VTRIM0 VSS 1f
C14 VTRIM1 VSS 1f
C15 VTRIM2 VSS 1f
C16 VTRIM3 VSS 1f
C17 VTRIM4 VSS 3f
.ends lawmote
"""


def write_case(folder, top=TOP, drop=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lawmote.spice").write_text(top)
    for leaf, ports in PORTS.items():
        if leaf == "lawmote" or leaf == drop:
            continue
        lines = [f".subckt {leaf} {ports}"]
        lines += [f"C{k} {p} VSS 1f" for k, p in enumerate(ports.split()) if p != "VSS"]
        lines += EXTRA.get(leaf, [])
        lines.append(f".ends {leaf}")
        (folder / f"{leaf}.spice").write_text("\n".join(lines) + "\n")
    return folder


def by_port(rows):
    return {port: (c_top, c_leaves, c_wire) for port, _net, c_top, c_leaves, c_wire in rows}


def test_the_wiring_is_the_top_less_the_leaves(tmp_path):
    rows = by_port(wires.top_level(write_case(tmp_path / "case")))
    # VGP: top 9 + 2 + 3 = 14 fF; ref 1 + 2 + 3 = 6 fF, bias 1 fF; wiring 7 fF
    assert rows["VGP"][0] == pytest.approx(14e-15)
    assert rows["VGP"][1] == pytest.approx(7e-15)
    assert rows["VGP"][2] == pytest.approx(7e-15)
    # ENI: top 4.5 fF; four leaves at 1 fF each; wiring 0.5 fF
    assert rows["ENI"][2] == pytest.approx(0.5e-15)
    # EN: top 1 fF, the enable buffer's 1 fF: no wiring left
    assert rows["EN"][2] == pytest.approx(0.0, abs=1e-21)


def test_joined_ports_count_their_mutual_capacitor_in_neither(tmp_path):
    rows = by_port(wires.top_level(write_case(tmp_path / "case")))
    # buffer VREF and VFB as one group: 1 + 1 + 4 fF to VSS; the 5 fF between them drops out
    assert rows["VREF"][1] == pytest.approx(6e-15)
    assert rows["VREF"][2] == pytest.approx(0.0, abs=1e-21)


def test_a_negative_rest_is_taken_as_zero(tmp_path):
    top = TOP.replace("C6 xo_vbn VSS 2f", "C6 xo_vbn VSS 1f")    # less than bias + buffer (2 fF)
    rows = by_port(wires.top_level(write_case(tmp_path / "case", top=top)))
    assert rows["VBN"][0] - rows["VBN"][1] == pytest.approx(-1e-15)
    assert rows["VBN"][2] == 0.0


def test_the_subcircuit_holds_one_load_per_net_with_wiring(tmp_path):
    case = write_case(tmp_path / "case")
    out = tmp_path / "wires.sp"
    assert wires.main([str(case), str(out)]) == 0
    text = out.read_text()
    assert text.splitlines()[4].startswith(".subckt lawmote_wires VSS ENI ENB VGP VR VBN VREF")
    loads = [line.split() for line in text.splitlines() if line.startswith("XCW_")]
    assert ["XCW_VGP", "VGP", "VSS", "cparasitic", "c=7.0000f"] in loads
    assert not any(load[0] == "XCW_EN" for load in loads)


@pytest.mark.parametrize("damage", ["missing_leaf", "missing_net", "garbled", "empty_top"])
def test_inputs_that_must_fail(tmp_path, damage):
    case = tmp_path / "case"
    if damage == "missing_leaf":
        write_case(case, drop="lawmote_bias")
    elif damage == "missing_net":
        write_case(case, top=TOP.replace("xo_vbn", "xo_other"))
    elif damage == "garbled":
        write_case(case, top=TOP.replace("C7 VREF VSS 6f", "C7 VREF VSS six"))
    else:
        write_case(case, top="")
    with pytest.raises(ValueError):
        wires.top_level(case)
    assert wires.main([str(case), str(tmp_path / "out.sp")]) == 1


# The leaves' inner nets: the top's share of the metal it lays over them (the Metal4 supplies
# and shield), from the hand-written extractions in tests/cases/wires.
CASE = ROOT / "tests" / "cases" / "wires"


def shares(folder=CASE):
    return {(leaf, net): (c_leaf, c_top, c_share) for leaf, net, _top, c_leaf, c_top, c_share in wires.inner(folder)}


def test_every_inner_net_gets_the_top_s_total_less_the_leaf_s():
    found = shares()
    # lawmote_ref's VGC: leaf 2 + 1 (to VX) fF, top 5 + 1 fF: the Metal4's 3 fF
    assert found[("lawmote_ref", "xcore_vgc")] == pytest.approx((3e-15, 6e-15, 3e-15))
    # lawmote_buf's tail: 1.5 fF in the leaf, 2 fF in the top
    assert found[("lawmote_buf", "tail")][2] == pytest.approx(0.5e-15)
    # lawmote_bias's VGB and lawmote_en's n1: the same in both, no share
    assert found[("lawmote_bias", "vgb")][2] == pytest.approx(0.0, abs=1e-21)
    assert found[("lawmote_en", "n1")][2] == pytest.approx(0.0, abs=1e-21)
    # only inner nets: no port of a leaf gets a share here (the nets between blocks are top_level's)
    assert not {net for _leaf, net in found} & {"VR", "VGP", "VDD", "VSS", "ENI", "ENB", "VBN", "VREF", "VFB", "EN", "IBIAS"}


def test_an_inner_share_under_the_leaf_s_own_is_taken_as_zero():
    c_leaf, c_top, c_share = shares()[("lawmote_ref", "xcore_vx")]
    assert c_top - c_leaf == pytest.approx(-0.5e-15)     # top 0.5 + 1, leaf 1 + 1
    assert c_share == 0.0


def test_a_leaf_s_inner_net_missing_from_the_top_fails(tmp_path):
    case = tmp_path / "case"
    case.mkdir()
    for path in CASE.glob("*.spice"):
        (case / path.name).write_text(path.read_text().replace("xo_xbuf_tail", "xo_xbuf_other"))
    with pytest.raises(ValueError, match="xo_xbuf_tail"):
        wires.inner(case)
    assert wires.main([str(case), str(tmp_path / "out" / "lawmote_wires.sp")]) == 1


def test_the_inner_files_name_each_net_by_its_hierarchy_and_say_what_made_them(tmp_path):
    out = tmp_path / "wires" / "lawmote_wires.sp"
    assert wires.main([str(CASE), str(out)]) == 0
    inner = (out.parent / "lawmote_inner.sp").read_text()
    opened = (out.parent / "lawmote_open_inner.sp").read_text()
    assert "Generated by tools/wires.py" in inner and "do not edit" in inner
    assert "XCI_xo_xref_xcore_vgc xdut.xo.xref.xcore_vgc 0 cparasitic c=3.0000f" in inner.splitlines()
    assert "XCI_xo_xbuf_tail xdut.xo.xbuf.tail 0 cparasitic c=0.5000f" in inner.splitlines()
    assert "XCI_xo_xref_xcore_vgc xdut.xref.xcore_vgc 0 cparasitic c=3.0000f" in opened.splitlines()
    loads = [line for line in inner.splitlines() if line.startswith("XCI_")]
    assert len(loads) == 2                      # VX (clamped), VGB and n1 (none) get no load
    assert "* xdut.xo.xref.xcore_vx: leaf 2.000, top 1.500, no share" in inner.splitlines()


@pytest.mark.ngspice
def test_ngspice_puts_the_share_on_the_inner_net_three_levels_down(tmp_path):
    out = tmp_path / "lawmote_wires.sp"
    assert wires.main([str(CASE), str(out)]) == 0
    deck = tmp_path / "wires_inner.sp"
    deck.write_text((ROOT / "tests" / "cases" / "wires_inner.sp").read_text())
    done = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", str(deck)], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    v = float(re.search(r"^v3us\s*=\s*(\S+)", done.stdout, re.M).group(1))
    assert v == pytest.approx(1 - math.exp(-1), abs=0.01)       # tau = 1 Gohm * 3 fF = 3 us
