"""Settling time, drift, worst corner and the command line."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lawmote import measure  # noqa: E402
from lawmote.measure import (OutsideWindow, charge, drift_ppm_per_c, drift_slope_ppm_per_c, main, overshoot_pct,
                             settling_time, unknown_nodes, value_at, worst)

ROOT = Path(__file__).resolve().parents[1]
V_INF, TAU = 0.6, 0.3e-6
WINDOW = (0.45, 0.75)
T_1PCT = TAU * math.log(100)  # exponential to within 1 %


def step(t, t0, v0=0.0, v_inf=V_INF, tau=TAU):
    """Exponential from v0 at t0 towards v_inf (v0 before t0)."""
    return v_inf + (v0 - v_inf) * np.exp(-np.clip(t - t0, 0, None) / tau)


def figures(text):
    return {k: float(v) for k, v in (line.split(" = ") for line in text.strip().splitlines())}


# settling_time

def test_exponential_from_its_edge():
    t = np.linspace(0, 10e-6, 2001)
    assert settling_time(t, step(t, 2e-6), 2e-6, WINDOW) == pytest.approx(T_1PCT, rel=0.02)


def test_exponential_from_above():
    t = np.linspace(0, 10e-6, 2001)
    v = step(t, 2e-6, v0=2 * V_INF)
    assert settling_time(t, v, 2e-6, WINDOW) == pytest.approx(T_1PCT, rel=0.02)


def test_garbage_before_the_edge_is_ignored():
    t = np.linspace(0, 12e-6, 2401)
    before = V_INF + 0.3 * np.sin(2 * np.pi * t / 0.7e-6)  # crosses the band many times
    v = np.where(t < 5e-6, before, step(t, 5e-6))
    assert settling_time(t, v, 5e-6, WINDOW) == pytest.approx(T_1PCT, rel=0.02)


def test_band_crossing_is_interpolated():
    t = np.arange(0, 10e-6, 50e-9)  # coarse: a sample time would be 1 % to 3 % off
    assert settling_time(t, step(t, 2e-6), 2e-6, WINDOW) == pytest.approx(T_1PCT, rel=0.005)


def test_settled_at_the_edge_gives_zero():
    t = np.linspace(0, 4e-6, 801)
    v = np.where(t < 2e-6, 0.0, V_INF)  # last exit just before the edge
    assert settling_time(t, v, 2e-6, WINDOW) == 0.0
    assert settling_time(t, v, 2e-6 - 1e-9, WINDOW) == 0.0  # edge between samples


def test_second_edge_segment():
    t = np.linspace(0, 30e-6, 3001)
    v = np.where(t < 16e-6, step(t, 2e-6), 0.0)
    v = np.where(t < 16.5e-6, v, step(t, 16.5e-6, tau=2 * TAU))
    assert settling_time(t, v, 2e-6, WINDOW, t_end=15.9e-6) == pytest.approx(T_1PCT, rel=0.02)
    assert settling_time(t, v, 16.5e-6, WINDOW) == pytest.approx(2 * T_1PCT, rel=0.02)


@pytest.mark.parametrize("level", [0.0, 1.2])
def test_dead_or_stuck_output_raises(level):
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(ValueError, match="window"):
        settling_time(t, np.full_like(t, level), 2e-6, WINDOW)


def test_unusable_segments_raise():
    t = np.linspace(0, 10e-6, 101)
    v = step(t, 2e-6)
    with pytest.raises(ValueError, match="samples"):
        settling_time(t, v, 10e-6, WINDOW)  # one sample after the edge
    with pytest.raises(ValueError):
        settling_time(t, v, 11e-6, WINDOW)  # none
    with pytest.raises(ValueError, match="within the data"):
        settling_time(t, v, 2e-6, WINDOW, t_end=12e-6)
    with pytest.raises(ValueError, match="increasing"):
        settling_time(t[::-1], v, 2e-6, WINDOW)
    with pytest.raises(ValueError, match="unsettled"):
        settling_time(t, v, 2e-6, WINDOW, final=0.7)
    with pytest.raises(ValueError, match="non-finite"):
        settling_time(t, np.where(t > 5e-6, np.nan, v), 2e-6, WINDOW)


# overshoot_pct and charge

def ringing(t, t0, zeta=0.3, w=2 * math.pi * 1e6):
    """Underdamped second-order step towards V_INF from 0 at t0: known peak overshoot."""
    x = np.clip(t - t0, 0, None)
    wd = w * math.sqrt(1 - zeta ** 2)
    return V_INF * (1 - np.exp(-zeta * w * x) * (np.cos(wd * x) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * x)))


def test_overshoot_of_a_second_order_step():
    t = np.linspace(0, 12e-6, 24001)
    zeta = 0.3
    known = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))  # 37.2 %
    assert overshoot_pct(t, ringing(t, 2e-6, zeta), 2e-6, WINDOW) == pytest.approx(known, rel=0.01)


def test_overshoot_from_below_is_zero_and_before_the_edge_ignored():
    t = np.linspace(0, 10e-6, 2001)
    v = np.where(t < 2e-6, 2 * V_INF, step(t, 2e-6))  # high before the edge, rises from 0 after it
    assert overshoot_pct(t, v, 2e-6, WINDOW) == 0.0
    v = step(t, 2e-6, v0=1.2 * V_INF)  # settles from above: 20 % over at the edge
    assert overshoot_pct(t, v, 2e-6, WINDOW) == pytest.approx(20.0, rel=1e-3)


def test_overshoot_of_a_dead_output_raises():
    t = np.linspace(0, 10e-6, 2001)
    with pytest.raises(OutsideWindow):
        overshoot_pct(t, np.zeros_like(t), 2e-6, WINDOW)
    with pytest.raises(ValueError):
        overshoot_pct(t, step(t, 2e-6), 9.9999e-6, WINDOW, t_end=10e-6)  # one sample


def test_charge_of_known_currents():
    t = np.linspace(0, 10e-6, 1001)
    assert charge(t, np.full_like(t, 2e-6), 2e-6, 5e-6) == pytest.approx(6e-12, rel=1e-9)  # 2 uA for 3 us
    ramp = 1e-6 * t / 1e-6  # 1 uA per us
    assert charge(t, ramp, 2.005e-6, 5.005e-6) == pytest.approx(0.5 * (5.005e-6 ** 2 - 2.005e-6 ** 2), rel=1e-6)
    with pytest.raises(ValueError):
        charge(t, ramp, 8e-6, 11e-6)  # beyond the data


def test_cli_settle_overshoot_and_wake_charge(tmp_path, ascii_raw, capsys):
    t = np.linspace(0, 12e-6, 24001)
    v = ringing(t, 2e-6)
    i = np.where(t < 2e-6, -1e-9, -3e-6)  # the source delivers 3 uA after the edge (ngspice's sign)
    ascii_raw(tmp_path / "w.raw", list(zip(t, v, i)), names=("time", "v(vref)", "i(vdd)"))
    assert main(["settle", str(tmp_path / "w.raw"), "--trace", "v(vref)", "--edges", "2e-6:12e-6",
                 "--window", "0.45", "0.75", "--overshoot", "--supply", "i(vdd)"]) == 0
    got = figures(capsys.readouterr().out)
    assert got["overshoot_pct"] == pytest.approx(37.2, rel=0.01)
    assert got["q_wake_pc"] == pytest.approx(9.0, rel=1e-3)  # 3 uA for 3 us, positive
    assert main(["settle", str(tmp_path / "w.raw"), "--trace", "v(vref)", "--edges", "2e-6:12e-6",
                 "--window", "0.45", "0.75", "--supply", "i(vss)"]) == 1  # no such trace


# drift

@pytest.mark.parametrize("a", [2e-4, -3e-4])
def test_linear_drift(a):
    temp = np.arange(-40.0, 126.0)  # wider than the box: outside points must not count
    v = 0.6 * (1 + a * (temp - 27))
    assert drift_ppm_per_c(temp, v) == pytest.approx(abs(a) * 1e6, rel=1e-6)
    assert drift_slope_ppm_per_c(temp, v) == pytest.approx(a * 1e6, rel=1e-6)
    assert drift_ppm_per_c(temp[::-1], v[::-1]) == pytest.approx(abs(a) * 1e6, rel=1e-6)
    assert value_at(temp, v, 27) == pytest.approx(0.6, rel=1e-12)


def test_box_is_not_the_end_points():
    temp = np.arange(-20.0, 86.0)
    v = 0.6 * (1 - 1e-6 * (temp - 27) ** 2)  # top at 27 C, lowest at 85 C
    assert drift_ppm_per_c(temp, v) == pytest.approx(58 ** 2 / 105, rel=1e-6)
    assert drift_slope_ppm_per_c(temp, v) == pytest.approx((47 ** 2 - 58 ** 2) / 105, rel=1e-6)


def test_drift_sweep_checks():
    with pytest.raises(ValueError, match="27"):
        drift_ppm_per_c(np.arange(-20.0, 86.0, 5.0), np.full(22, 0.6))  # no 27 C point
    with pytest.raises(ValueError, match="-20"):
        drift_ppm_per_c(np.arange(-15.0, 86.0), np.full(101, 0.6))  # no -20 C end
    with pytest.raises(ValueError, match="monotonic"):
        temp = np.concatenate([np.arange(-20.0, 86.0), [50.0]])
        drift_ppm_per_c(temp, np.full(temp.size, 0.6))


# worst

@pytest.mark.parametrize("figs", [{"tt": 1.0, "ss": 3.0, "ff": 2.0}, {"ff": 2.0, "ss": 3.0, "tt": 1.0}])
def test_worst_corner(figs):
    assert worst(figs, "max") == ("ss", 3.0)
    assert worst(figs, "min") == ("tt", 1.0)


@pytest.mark.parametrize("figs, sense", [({}, "max"), ({"tt": float("nan")}, "max"),
                                         ({"tt": float("inf")}, "min"), ({"tt": 1.0}, "mean")])
def test_worst_rejects(figs, sense):
    with pytest.raises(ValueError):
        worst(figs, sense)


# command line

def two_edges(path, ascii_raw):
    """Cold start at 2 us (tau), off at 16 us, on again at 16.5 us (2 tau)."""
    t = np.linspace(0, 30e-6, 3001)
    v = np.where(t < 16e-6, step(t, 2e-6), 0.0)
    v = np.where(t < 16.5e-6, v, step(t, 16.5e-6, tau=2 * TAU))
    ascii_raw(path, list(zip(t, v)), names=("time", "v(vref)"))
    return str(path)


def test_cli_settle_per_edge(tmp_path, ascii_raw, capsys):
    raw = two_edges(tmp_path / "two.raw", ascii_raw)
    args = ["settle", raw, "--trace", "V(VREF)", "--edges", "2e-6:15.9e-6", "16.5e-6:30e-6",
            "--window", "0.45", "0.75"]
    assert main(args) == 0
    got = figures(capsys.readouterr().out)
    assert list(got) == ["t_1_us", "t_2_us", "t_settle_us", "dead_edges"]
    assert got["dead_edges"] == 0
    assert got["t_1_us"] == pytest.approx(T_1PCT * 1e6, rel=0.02)
    assert got["t_2_us"] == pytest.approx(2 * T_1PCT * 1e6, rel=0.02)
    assert got["t_settle_us"] == got["t_2_us"]
    assert main(args + ["--names", "t_cold_us", "t_reenable_us"]) == 0
    assert list(figures(capsys.readouterr().out)) == ["t_cold_us", "t_reenable_us", "t_settle_us", "dead_edges"]


def test_cli_settle_fails_loudly(tmp_path, ascii_raw, capsys):
    raw = two_edges(tmp_path / "two.raw", ascii_raw)
    assert main(["settle", raw, "--trace", "v(vref)", "--edges", "2e-6:15.9e-6", "15.95e-6:16.4e-6",
                 "--window", "0.45", "0.75"]) == 1  # second segment ends while off: dead
    out = capsys.readouterr()
    assert out.out == "" and "window" in out.err
    assert main(["settle", raw, "--trace", "v(vref)", "--edges", "2e-6:15.9e-6",
                 "--window", "0.45", "0.75", "--names", "a", "b"]) == 1
    assert main(["settle", str(tmp_path / "none.raw"), "--trace", "v(vref)", "--edges", "2e-6:15.9e-6",
                 "--window", "0.45", "0.75"]) == 1
    assert "no such raw file" in capsys.readouterr().err


def test_cli_settle_dead_as_span(tmp_path, ascii_raw, capsys):
    """A dead edge gets its segment's length (a lower bound), never a fast figure."""
    raw = two_edges(tmp_path / "two.raw", ascii_raw)
    assert main(["settle", raw, "--trace", "v(vref)", "--edges", "2e-6:15.9e-6", "15.95e-6:16.4e-6",
                 "--window", "0.45", "0.75", "--dead-as-span"]) == 0
    out = capsys.readouterr()
    got = figures(out.out)
    assert got["t_1_us"] == pytest.approx(T_1PCT * 1e6, rel=0.02)
    assert got["t_2_us"] == pytest.approx(0.45, rel=1e-6)  # 16.4 - 15.95 us
    assert got["dead_edges"] == 1 and "lower bound" in out.err
    flat = tmp_path / "flat.raw"
    t = np.linspace(0, 130e-6, 1301)
    ascii_raw(flat, list(zip(t, np.zeros_like(t))), names=("time", "v(vref)"))
    assert main(["settle", str(flat), "--trace", "v(vref)", "--edges", "100e-6:130e-6",
                 "--window", "0.45", "0.75", "--dead-as-span"]) == 0
    got = figures(capsys.readouterr().out)
    assert got["t_settle_us"] == pytest.approx(30.0) and got["dead_edges"] == 1


@pytest.mark.ngspice
def test_cli_drift_on_ngspice_sweep(tc_dir, rc_dir, capsys):
    assert main(["drift", str(tc_dir / "tc.raw"), "--trace", "v(out)"]) == 0
    got = figures(capsys.readouterr().out)
    v = lambda temp: 1.2 / (2 + 1e-3 * (temp - 27))  # tests/cases/tc.sp
    assert got["ppm_per_c"] == pytest.approx((v(-20) - v(85)) / (0.6 * 105) * 1e6, rel=1e-5)
    assert got["slope_ppm_per_c"] == pytest.approx(-got["ppm_per_c"], rel=1e-5)
    assert got["vref_v"] == pytest.approx(0.6, rel=1e-5)
    assert main(["drift", str(rc_dir / "rc.raw"), "--trace", "v(out)"]) == 1  # not a temperature sweep


@pytest.mark.ngspice
def test_cli_module_entry(rc_dir):
    run = [sys.executable, "-m", "lawmote.measure", "settle", str(rc_dir / "rc.raw"), "--trace", "v(out)",
           "--edges", "1e-6:3e-6", "--window", "0.45", "0.75"]
    done = subprocess.run(run, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["t_settle_us"] == pytest.approx(10e3 * 10e-12 * math.log(100) * 1e6, rel=0.02)
    done = subprocess.run(run[:-2] + ["0.65", "0.75"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "window" in done.stderr and done.stdout == ""


# ngspice logs

def test_unknown_nodes_in_a_log():
    text = ("Warning: redefinition of .subckt lawmote_nunit, ignored\n"
            "Warning : Nodeset on non-existent node - xdut.xo.xref.xcore.vgc, ignored\n"
            "Warning : IC on non-existent node - qq, ignored\n")
    assert unknown_nodes(text) == ["xdut.xo.xref.xcore.vgc", "qq"]
    assert unknown_nodes("Warning: Dynamic gmin stepping failed\n") == []


def test_cli_log(tmp_path, capsys):
    good, bad = tmp_path / "good.log", tmp_path / "bad.log"
    good.write_text("Note: Simulation executed from .control section\n")
    bad.write_text("Warning : Nodeset on non-existent node - x1.zz, ignored\n")
    assert main(["log", str(good)]) == 0 and capsys.readouterr().out == ""
    assert main(["log", str(bad)]) == 1 and "x1.zz" in capsys.readouterr().err
    (tmp_path / "empty.log").write_text("")
    assert main(["log", str(tmp_path / "empty.log")]) == 1
    assert main(["log", str(tmp_path / "none.log")]) == 1


@pytest.mark.ngspice
def test_cli_log_on_ngspice(tmp_path):
    """ngspice's own warning, from a deck in tests/cases with a guess on a missing node."""
    log = tmp_path / "run.log"
    done = subprocess.run(["ngspice", "-b", "-o", str(log), str(ROOT / "tests" / "cases" / "nodeset_missing.sp")],
                          cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    assert unknown_nodes(log.read_text()) == ["x1.gone"]
    assert main(["log", str(log)]) == 1


def test_transient_fallback_in_a_log_fails(capsys):
    log = ROOT / "tests" / "cases" / "transient_fallback_log.txt"
    text = log.read_text()
    assert measure.transient_fallbacks(text) == [17]
    assert main(["log", str(log)]) == 1
    err = capsys.readouterr().err
    assert "transient fallback" in err and "line 17" in err


def test_stepping_that_converges_is_no_fallback(tmp_path, capsys):
    text = (ROOT / "tests" / "cases" / "transient_fallback_log.txt").read_text()
    converged = text.replace("Warning: source stepping failed\nNote: Transient op started\n"
                             "Note: Transient op finished successfully\n", "Note: Source stepping completed\n")
    assert "Transient op" not in converged
    (tmp_path / "run.log").write_text(converged)
    assert measure.transient_fallbacks(converged) == []
    assert main(["log", str(tmp_path / "run.log")]) == 0 and capsys.readouterr().out == ""
