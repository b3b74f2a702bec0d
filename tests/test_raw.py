"""Raw file reader: real ngspice output reads; damaged files raise."""

import math

import numpy as np
import pytest

from lawmote.measure import settling_time
from lawmote.raw import RawFileError, read

R, C = 10e3, 10e-12  # tests/cases/rc.sp
T_EDGE = 1e-6


@pytest.mark.ngspice
def test_binary_transient_reads(rc_dir):
    d = read(rc_dir / "rc.raw", ["V(OUT)"])
    assert set(d) == {"time", "axis", "v(out)"}
    assert d["axis"] is d["time"]
    assert d["time"][0] == 0 and d["time"][-1] == pytest.approx(3e-6)
    assert d["v(out)"][0] == 0 and d["v(out)"][-1] == pytest.approx(0.6, rel=1e-3)


@pytest.mark.ngspice
def test_ascii_matches_binary_and_bare_node_name(rc_dir):
    b = read(rc_dir / "rc.raw")
    a = read(rc_dir / "rc_ascii.raw", ["out"])
    assert set(b) == {"time", "axis", "v(out)", "v(in)"}
    np.testing.assert_allclose(a["time"], b["time"], rtol=1e-9)
    np.testing.assert_allclose(a["out"], b["v(out)"], rtol=1e-6, atol=1e-12)


@pytest.mark.ngspice
def test_rc_settling_end_to_end(rc_dir):
    d = read(rc_dir / "rc.raw", ["v(out)"])
    t_s = settling_time(d["time"], d["v(out)"], T_EDGE, (0.45, 0.75))
    assert t_s == pytest.approx(R * C * math.log(100), rel=0.02)


@pytest.mark.ngspice
def test_dc_temperature_axis(tc_dir):
    d = read(tc_dir / "tc.raw", ["v(out)"])
    assert set(d) == {"temp-sweep", "axis", "v(out)"}
    np.testing.assert_allclose(d["axis"], np.arange(-20.0, 86.0), atol=1e-9)


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="no such"):
        read(tmp_path / "none.raw")


def test_empty_file(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read(tmp_path / "empty.raw")


@pytest.mark.parametrize("junk", [
    bytes(range(256)) * 8,
    b"Title: x\nPlotname: Transient Analysis\nBinary:\n" + bytes(range(256)) * 4,
    b"\n" * 10,
])
def test_garbled_file(tmp_path, junk):
    (tmp_path / "junk.raw").write_bytes(junk)
    with pytest.raises(RawFileError):
        read(tmp_path / "junk.raw")


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["rc.raw", "rc_ascii.raw"])
def test_truncated_file(rc_dir, tmp_path, name):
    whole = (rc_dir / name).read_bytes()
    (tmp_path / name).write_bytes(whole[: len(whole) // 2])
    with pytest.raises(RawFileError):
        read(tmp_path / name)


def test_zero_points(tmp_path, ascii_raw):
    ascii_raw(tmp_path / "zero.raw", [])
    with pytest.raises(RawFileError):
        read(tmp_path / "zero.raw")


def test_missing_trace(tmp_path, ascii_raw):
    ascii_raw(tmp_path / "ok.raw", [(0.0, 0.1), (1e-9, 0.2)])
    assert read(tmp_path / "ok.raw", "v(out)")["v(out)"].tolist() == [0.1, 0.2]
    with pytest.raises(RawFileError, match="v\\(vref\\)"):
        read(tmp_path / "ok.raw", ["v(out)", "v(vref)"])


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_non_finite(tmp_path, bad, ascii_raw):
    ascii_raw(tmp_path / "bad.raw", [(0.0, 0.1), (1e-9, bad), (2e-9, 0.2)])
    with pytest.raises(RawFileError, match="not finite"):
        read(tmp_path / "bad.raw")


def test_several_plots_need_a_choice(tmp_path, ascii_raw):
    text = ascii_raw(None, [(0.5,)], "Operating point", ("v(out)",))
    text += ascii_raw(None, [(0.0, 0.1), (1e-9, 0.2)])
    (tmp_path / "two.raw").write_text(text)
    with pytest.raises(RawFileError, match="2 plots"):
        read(tmp_path / "two.raw")
    assert read(tmp_path / "two.raw", plot="transient analysis")["v(out)"].tolist() == [0.1, 0.2]
    op = read(tmp_path / "two.raw", plot=0)
    assert "axis" not in op and op["v(out)"].tolist() == [0.5]
