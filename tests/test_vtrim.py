"""The VREF trim's table (lawmote/vtrim.py) and its generated netlist (tools/vtrim_stacks.py)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from lawmote import vtrim  # noqa: E402
import vtrim_stacks  # noqa: E402


def test_committed_stack_netlist_is_the_generators():
    assert (ROOT / vtrim_stacks.OUT).read_text() == vtrim_stacks.text()


def test_code_splits_into_coarse_and_fine():
    assert vtrim.split(0) == (0, 0)
    assert vtrim.split(15) == (1, 7)
    assert vtrim.split(16) == (2, 0)
    assert vtrim.split(31) == (3, 7)
    assert vtrim.bits(vtrim.MID_CODE) == [1, 1, 1, 1, 0]
    assert vtrim.bits(18) == [0, 1, 0, 0, 1]


@pytest.mark.parametrize("code", [-1, 32, 100])
def test_code_out_of_range_raises(code):
    with pytest.raises(ValueError):
        vtrim.split(code)


def test_every_stack_has_the_same_ratio():
    # W/L = 0.50 within 1 %: a ratio between the stacks would add nUt ln k, which is PTAT
    for stack in vtrim.FINE + vtrim.COARSE:
        a, l1, b, l2 = stack
        assert round(l2 - l1, 4) == 0.01
        assert abs(vtrim.W_UM / vtrim.length(stack) - 0.5) < 0.005
        assert len(vtrim.widths(stack)) == a + b


def test_segments_on_the_10nm_grid_and_not_under_the_minimum():
    for stack in vtrim.FINE + vtrim.COARSE:
        for seg in vtrim.widths(stack):
            assert seg >= 0.13
            assert abs(seg * 100 - round(seg * 100)) < 1e-9


def test_generated_subckt_chains_the_segments_in_order():
    lines = vtrim_stacks.stack_subckt("s", (2, 0.2, 1, 0.21), "test")
    devices = [ln.split() for ln in lines if ln.startswith("XS")]
    assert [d[1:4] for d in devices] == [["D", "G", "n1"], ["n1", "G", "n2"], ["n2", "G", "S"]]
    assert [d[7] for d in devices] == ["l=0.2u", "l=0.2u", "l=0.21u"]


def test_the_netlists_upper_devices_are_the_ones_the_model_sweeps():
    """XM1T and XM2T in netlist/lawmote_buf.sp are vtrim.UPPER (w, l, ng), which the model's
    extraction deck puts over each stack."""
    import re
    text = (Path(__file__).resolve().parents[1] / "netlist" / "lawmote_buf.sp").read_text()
    w, l, ng = vtrim.UPPER
    for name in ("XM1T", "XM2T"):
        m = re.search(rf"^{name}\s.*w=([\d.]+)u l=([\d.]+)u ng=(\d+)", text, re.M)
        assert m and (float(m[1]), float(m[2]), int(m[3])) == (w, l, ng)
