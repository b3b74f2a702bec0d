"""The LEF's antenna gate areas (layout/lawmote_netlist.py): every gate on an input's net
through the schematic's hierarchy, from a small hand-written hierarchy with known answers,
and inputs that must fail."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import lawmote_netlist as netlist  # noqa: E402

CASE = ROOT / "tests" / "cases" / "gates.sp"


def test_the_gate_area_counts_every_level_each_m_and_the_whole_width_of_the_fingers():
    subckts = netlist.read(CASE)
    one_inverter = 0.5 * 0.13 * 2 + 1.0 * 1.0      # XN: m = 2; XP: w is the width of both fingers
    assert netlist.gate_area(subckts, "top", "A") == pytest.approx(one_inverter * (1 + 3))
    assert netlist.gate_area(subckts, "top", "B") == pytest.approx(2 * 0.5)   # the continued line
    assert netlist.gate_area(subckts, "top", "C") == 0.0                      # a drain and a plate only
    assert netlist.gate_area(subckts, "TOP", "a") == netlist.gate_area(subckts, "top", "A")


def test_the_project_s_inputs():
    subckts = netlist.read(ROOT / "netlist" / "lawmote_ip.sp")
    # EN: the enable buffer's first inverter, two 0.3/1 um PMOS and two 0.15/0.13 um NMOS
    assert netlist.gate_area(subckts, "lawmote", "EN") == pytest.approx(2 * 0.3 + 2 * 0.15 * 0.13)
    for pin in ("TRIM0", "TRIM1", "TRIM2", "VTRIM0", "VTRIM1", "VTRIM2", "VTRIM3", "VTRIM4"):
        assert netlist.gate_area(subckts, "lawmote", pin) > 0


@pytest.mark.parametrize("damage", ["no_port", "no_cell", "unknown_model", "missing_include"])
def test_inputs_that_must_fail(tmp_path, damage):
    text = CASE.read_text()
    (tmp_path / "gates_inv.sp").write_text((ROOT / "tests" / "cases" / "gates_inv.sp").read_text())
    if damage == "unknown_model":
        text = text.replace("cap_cmim", "cap_other")
    if damage == "missing_include":
        text = text.replace("gates_inv.sp", "gates_gone.sp")
    (tmp_path / "gates.sp").write_text(text)
    with pytest.raises(netlist.NetlistError):
        subckts = netlist.read(tmp_path / "gates.sp")
        netlist.gate_area(subckts, "nothing" if damage == "no_cell" else "top", "D" if damage == "no_port" else "A")
