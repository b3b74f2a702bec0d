"""The top-level wire loads (tools/wires.py): the top's extraction less the leaves', with
known answers, the buffer's joined VFB/VREF group, and inputs that must fail."""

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
