"""Tests of lawmote.settled, the two-pass operating point of the DC and AC benches (review R24)."""

import os
import shutil
from pathlib import Path

import pytest

from lawmote import settled

CASES = Path(__file__).parent / "cases"
HERE = CASES / "settled"


def test_the_settled_voltages_become_guesses_without_branch_currents(tmp_path):
    n = settled.nodesets(HERE / "settled.ic", tmp_path / "settled.ns")
    lines = [line for line in (tmp_path / "settled.ns").read_text().splitlines() if not line.startswith("*")]
    assert n == 3
    assert lines == [".nodeset v(vdd)=1.08", ".nodeset v(xdut.xo.vr)=0.5312", ".nodeset v(vref)=0.6519"]


def test_a_settle_pass_that_left_a_nan_fails(tmp_path):
    with pytest.raises(settled.SettleError, match="did not converge"):
        settled.nodesets(HERE / "settled_nan.ic", tmp_path / "settled.ns")


def test_an_unread_line_in_the_settled_file_fails(tmp_path):
    bad = tmp_path / "bad.ic"
    bad.write_text(".ic v(a) = 1\n.ic v(b) 0.5\n")
    with pytest.raises(settled.SettleError, match="unread line"):
        settled.nodesets(bad, tmp_path / "settled.ns")


def test_the_deck_keeps_its_levels_and_drops_the_cells_the_signoff_supplies():
    title, circuit, control = settled.split_deck(HERE / "deck.sp", {"cell"})
    assert title.startswith("* a deck")
    assert circuit[0] == f".include {(HERE / 'level.sp').resolve()}"
    assert not any("cell.sp" in line for line in circuit)
    assert control[0] == ".control" and control[-1] == ".endc" and "op" in control
    assert ".end" not in circuit


def test_a_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include nowhere.sp\n.control\nop\n.endc\n.end\n")
    with pytest.raises(settled.SettleError, match="missing"):
        settled.split_deck(deck, set())


def test_the_settle_pass_changes_only_the_headers_temperature(tmp_path):
    path = settled.header_at(HERE / "header.spice", tmp_path, -20)
    old = (HERE / "header.spice").read_text().splitlines()
    new = Path(path).read_text().splitlines()
    assert [a for a, b in zip(old, new) if a != b] == [".temp 27"]
    assert ".temp -20" in new
    assert settled.header_at(HERE / "header.spice", tmp_path, None) == HERE / "header.spice"


def test_the_analysis_deck_has_the_guesses_before_its_control_and_the_carried_params():
    text = settled.compose("* t", "/h/header.spice", "/h/cells.spice", ["X1 a b c"], [".control", "op", ".endc"],
                           [("code", 7.0)], ["/r/settled.ns"])
    lines = text.splitlines()
    assert lines[:4] == ["* t", ".include /h/header.spice", ".include /h/cells.spice", ".param code=7"]
    assert lines.index(".include /r/settled.ns") < lines.index(".control")
    assert lines[-1] == ".end"


def test_the_settle_control_stops_the_transient_and_writes_every_node():
    control = settled.settle_control(30)
    assert "stop when time=30u" in control and "wrnodev settled.ic" in control
    assert control.index("stop when time=30u") < next(i for i, c in enumerate(control) if c.startswith("tran "))


def test_a_log_with_the_transient_fallback_fails(tmp_path):
    """A deck that runs is replaced by a fake ngspice that prints a log with the fallback."""
    fake = tmp_path / "bin"
    fake.mkdir()
    log = (CASES / "transient_fallback_log.txt").read_text()
    (tmp_path / "log.txt").write_text(log)
    script = fake / "ngspice"
    script.write_text(f"#!/bin/sh\ncat {tmp_path / 'log.txt'}\n")
    script.chmod(0o755)
    old = os.environ["PATH"]
    os.environ["PATH"] = f"{fake}:{old}"
    try:
        with pytest.raises(settled.SettleError, match="transient fallback"):
            settled.run_ngspice("* deck\n.end\n", tmp_path, "analysis")
    finally:
        os.environ["PATH"] = old


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_two_passes_on_a_small_circuit_reach_the_same_point(tmp_path):
    """A resistive divider behind a switch driven like the benches' EN: the settle transient's
    last voltages are the analysis's operating point."""
    (tmp_path / "cells.spice").write_text("* no cells\n")
    circuit = ["VDD vdd 0 {vdd}", "VEN ens 0 DC {vdd} PWL(0 0 1u 0 1.001u {vdd})", "REN ens en 1k",
               "C1 en 0 1p", "R1 vdd mid 1meg", "R2 mid 0 1meg", "C2 mid 0 1p"]
    control = [".control", "op", "let mid_v = v(mid)", "let en_v = v(en)", "print mid_v en_v", ".endc"]
    log = settled.two_pass("* two passes", HERE / "header.spice", tmp_path / "cells.spice", circuit, control,
                           tmp_path, settle_us=5)
    ns = (tmp_path / "settled.ns").read_text()
    assert ".nodeset v(mid)=0.6" in ns and ".nodeset v(en)=1.2" in ns
    got = settled.figures(log)
    assert got["mid_v"] == pytest.approx(0.6, abs=1e-9) and got["en_v"] == pytest.approx(1.2, abs=1e-9)
