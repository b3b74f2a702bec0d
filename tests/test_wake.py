"""Noise bands, the wake-cycle split, the static error, the duty-cycled current and the reader."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lawmote.raw import RawFileError
from lawmote.wake import (average_current_na, band_power, band_rms_uv, figures, flicker_corner_hz, main, read_noise,
                          spot_nv_rthz, static_error, wake_noise)

ROOT = Path(__file__).resolve().parents[1]
K_B = 1.380649e-23
R, C = 10e3, 10e-12  # tests/cases/noise_rc.sp
A, B = 1e-9, 1e-13   # flicker coefficient (V^2) and white floor (V^2/Hz): corner 10 kHz


def grid(f_lo=1e-4, f_hi=1e9, per_decade=20):
    return np.logspace(math.log10(f_lo), math.log10(f_hi), int(round(per_decade * math.log10(f_hi / f_lo))) + 1)


def write_noise_raw(path, f, spectrum, total=None):
    """A small ascii raw file laid out as ngspice writes bench/noise.sp's noise1 plot."""
    names = [("frequency", "frequency grid=3"), ("onoise_spectrum", "voltage-density")]
    if total is not None:
        names.append(("onoise_total_v", "notype"))
    lines = ["Title: test", "Date: today", "Command: ngspice-45", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(f)}", "Variables:"]
    lines += [f"\t{i}\t{n}\t{kind}" for i, (n, kind) in enumerate(names)]
    lines.append("Values:")
    for i, (fi, si) in enumerate(zip(f, spectrum)):
        lines += [f" {i}\t{float(fi)!r}", f"\t{float(si)!r}"] + ([f"\t{float(total)!r}"] if total is not None else [])
    path.write_text("\n".join(lines) + "\n\n")
    return path


@pytest.fixture(scope="module")
def rc_noise_dir(tmp_path_factory):
    """noise_rc.raw and noise_rc_ascii.raw from tests/cases/noise_rc.sp."""
    from conftest import run_deck
    return run_deck("noise_rc.sp", tmp_path_factory.mktemp("noise_rc"))


# band_power and band_rms_uv

def test_white_psd_gives_s_times_bandwidth():
    f = grid(1, 1e6, 10)
    s = np.full_like(f, 4e-14)
    assert band_power(f, s, 10, 1e5) == pytest.approx(4e-14 * (1e5 - 10), rel=1e-12)
    assert band_rms_uv(f, s, 10, 1e5) == pytest.approx(math.sqrt(4e-14 * (1e5 - 10)) * 1e6, rel=1e-12)


def test_flicker_psd_gives_s0_ln_ratio():
    f = grid(1e-3, 1e6, 7)  # coarse: a trapezoid would be a few % off
    s = A / f
    assert band_power(f, s, 0.1, 10) == pytest.approx(A * math.log(100), rel=1e-12)
    assert band_power(f, s, 0.013, 7.7e3) == pytest.approx(A * math.log(7.7e3 / 0.013), rel=1e-12)  # ends between points


def test_band_ends_are_interpolated_on_a_linear_grid():
    f = np.linspace(1, 1001, 11)
    s = 2e-15 * f ** 2  # a power law in every interval
    exact = 2e-15 * (700 ** 3 - 150 ** 3) / 3
    assert band_power(f, s, 150, 700) == pytest.approx(exact, rel=1e-12)


def test_zero_psd_points_are_trapezoids():
    f = np.array([1.0, 2.0, 3.0])
    assert band_power(f, np.array([0.0, 2.0, 2.0]), 1, 3) == pytest.approx(1.0 + 2.0)


@pytest.mark.parametrize("f, s, why", [
    ([1, 3, 2], [1, 1, 1], "increasing"),
    ([1, 2, 2], [1, 1, 1], "increasing"),
    ([0, 1, 2], [1, 1, 1], "positive"),
    ([1, 2, 3], [1, -1e-20, 1], "negative"),
    ([1], [1], "two"),
    ([], [], "two"),
    ([1, 2, 3], [1, 1], "shape"),
    ([1, 2, 3], [1, np.nan, 1], "finite"),
])
def test_bad_psd_raises(f, s, why):
    with pytest.raises(ValueError, match=why):
        band_power(f, s, 1, 2)


@pytest.mark.parametrize("lo, hi", [(0.5, 10), (1, 2e3), (5, 5), (10, 5)])
def test_band_outside_the_data_or_reversed_raises(lo, hi):
    f = grid(1, 1e3, 10)
    with pytest.raises(ValueError, match="band"):
        band_power(f, np.full_like(f, 1e-14), lo, hi)


def test_spot_noise_between_points_and_outside():
    f = grid(1e-3, 1e6, 7)
    assert spot_nv_rthz(f, A / f, 0.37) == pytest.approx(math.sqrt(A / 0.37) * 1e9, rel=1e-12)
    with pytest.raises(ValueError, match="outside"):
        spot_nv_rthz(f, A / f, 2e6)


# flicker corner

def test_flicker_corner_of_a_known_spectrum_with_a_roll_off():
    f = grid(1e-3, 1e9, 20)
    f_c, f_p = A / B, 1e7
    s = (A / f + B) / (1 + (f / f_p) ** 2)
    assert flicker_corner_hz(f, s) == pytest.approx(f_c, rel=0.05)
    assert flicker_corner_hz(f, 4 * s) == pytest.approx(f_c, rel=0.05)  # a level, not a corner, scales


@pytest.mark.parametrize("shape", ["pure flicker", "pure white"])
def test_flicker_corner_needs_both_regions(shape):
    f = grid(1e-3, 1e6, 20)
    s = A / f if shape == "pure flicker" else np.full_like(f, B)
    with pytest.raises(ValueError, match="plateau" if shape == "pure flicker" else "flicker region"):
        flicker_corner_hz(f, s)


# wake_noise: the split at 1/T and 1/(N T)

def exact_split(duty, t_on, n, f_top):
    """Closed forms for S = A/f + B: wake^2 from 1/T to f_top, wander^2 from 1/(N T) to 1/T."""
    period = t_on / duty
    wake2 = A * math.log(f_top * period) + B * (f_top - 1 / period)
    wander2 = A * math.log(n) + B * (1 / period - 1 / (n * period))
    return wake2, wander2


@pytest.mark.parametrize("duty", [1e-2, 1e-3, 1e-4])
def test_split_has_its_closed_form(duty):
    f = grid(1e-4, 1e6, 200)
    s = A / f + B
    w = wake_noise(f, s, duty, t_on=3e-6, n_wakes=1e4)
    wake2, wander2 = exact_split(duty, 3e-6, 1e4, 1e6)
    assert w.period_s == pytest.approx(3e-6 / duty)
    assert w.f_wake_hz == pytest.approx(duty / 3e-6) and w.f_span_hz == pytest.approx(duty / 3e-6 / 1e4)
    assert (w.wake_uv * 1e-6) ** 2 == pytest.approx(wake2, rel=1e-3)
    assert (w.wander_uv * 1e-6) ** 2 == pytest.approx(wander2, rel=1e-3)
    assert w.total_uv == pytest.approx(math.hypot(w.wake_uv, w.wander_uv), rel=1e-12)
    assert (w.total_uv * 1e-6) ** 2 == pytest.approx(band_power(f, s, w.f_span_hz, 1e6), rel=1e-9)


def test_split_moves_the_right_way_with_duty():
    f = grid(1e-4, 1e6, 200)
    s = A / f + B
    fast, slow = wake_noise(f, s, 1e-2), wake_noise(f, s, 1e-4)
    # a longer period moves the band from 1/T_slow to 1/T_fast out of the wander into the wake part
    moved = band_power(f, s, 1e-4 / 3e-6, 1e-2 / 3e-6)
    assert (slow.wake_uv ** 2 - fast.wake_uv ** 2) * 1e-12 == pytest.approx(moved, rel=1e-6)
    assert slow.wake_uv > fast.wake_uv
    # pure flicker: the wander spans ln(N) whatever the duty; the white floor's share shrinks with it
    assert slow.wander_uv < fast.wander_uv
    flick = [wake_noise(f, A / f, d).wander_uv for d in (1e-2, 1e-4)]
    assert flick[0] == pytest.approx(flick[1], rel=1e-3)
    assert (flick[0] * 1e-6) ** 2 == pytest.approx(A * math.log(1e4), rel=1e-3)


def test_more_wakes_reach_lower_in_the_wander_only():
    f = grid(1e-4, 1e6, 100)
    s = A / f + B
    few, many = wake_noise(f, s, 1e-3, n_wakes=1e2), wake_noise(f, s, 1e-3, n_wakes=1e4)
    assert many.wake_uv == pytest.approx(few.wake_uv, rel=1e-12)
    assert ((many.wander_uv ** 2 - few.wander_uv ** 2) * 1e-12
            == pytest.approx(A * math.log(100) + B * (few.f_span_hz - many.f_span_hz), rel=1e-3))


@pytest.mark.parametrize("kw, why", [
    (dict(duty=0), "duty"), (dict(duty=1.5), "duty"), (dict(duty=1e-3, t_on=0), "on-time"),
    (dict(duty=1e-3, n_wakes=1), "wakes"),
    (dict(duty=1e-3, n_wakes=1e9), "band"),      # 1/(N T) below the sweep
    (dict(duty=1.0, t_on=1e-7), "below the top"),  # 1/T above the sweep
])
def test_wake_noise_rejects(kw, why):
    f = grid(1e-2, 1e6, 10)
    with pytest.raises(ValueError, match=why):
        wake_noise(f, A / f + B, **kw)


# static_error

def sweep(slope_v_per_c, bow_v=0.0, v27=0.6):
    temp = np.arange(-20.0, 86.0)
    return temp, v27 + slope_v_per_c * (temp - 27) + bow_v * ((temp - 32.5) ** 2 - 5.5 ** 2) / 52.5 ** 2


def test_static_error_of_a_ramp():
    e = static_error({"tt": sweep(20e-6)}, sigma_v=2e-3, k=3)
    assert e.spread_uv == pytest.approx(20e-6 * 58 * 1e6)  # 85 C is 58 C from 27 C, further than -20 C
    assert e.mismatch_uv == pytest.approx(6000) and e.total_uv == pytest.approx(1160 + 6000)
    assert e.corner == "tt"


@pytest.mark.parametrize("order", [("ss", "ff"), ("ff", "ss")])
def test_static_error_picks_the_worst_corner_in_either_order(order):
    curves = {"ss": sweep(10e-6), "ff": sweep(-30e-6)}  # ff falls, and further
    e = static_error({name: curves[name] for name in order}, sigma_v=0)
    assert e.corner == "ff" and e.spread_uv == pytest.approx(30 * 58)


def test_static_error_about_a_target_counts_the_corner_offset():
    corners = {"tt": sweep(0, v27=0.600), "ff": sweep(0, v27=0.537)}
    e = static_error(corners, sigma_v=1e-3, about=0.600)
    assert e.corner == "ff" and e.spread_uv == pytest.approx(63e3) and e.total_uv == pytest.approx(66e3)
    assert static_error(corners, sigma_v=1e-3).spread_uv == pytest.approx(0, abs=1e-6)


def test_static_error_rejects():
    temp, v = sweep(1e-5)
    with pytest.raises(ValueError, match="no corners"):
        static_error({}, 1e-3)
    with pytest.raises(ValueError, match="negative"):
        static_error({"tt": (temp, v)}, -1e-3)
    with pytest.raises(ValueError, match="27"):
        static_error({"tt": (temp[temp != 27], v[temp != 27])}, 1e-3)
    with pytest.raises(ValueError, match="85"):
        static_error({"tt": (temp[:-1], v[:-1])}, 1e-3)
    with pytest.raises(ValueError, match="monotonic"):
        static_error({"tt": (temp[::-1].copy()[np.r_[1, 0, 2:temp.size]], v)}, 1e-3)


# average_current_na

def test_average_current_of_known_charges():
    # 10 pC per 3 ms wake and 10 nA off: 3.333 nA + 10 nA * (1 - 1e-3)
    assert average_current_na(10e-12, 10e-9, 1e-3) == pytest.approx(10 / 3 + 9.99, rel=1e-9)
    assert average_current_na(10e-12, 10e-9, 2e-3) == pytest.approx(20 / 3 + 9.98, rel=1e-9)
    assert average_current_na(10e-12, 0, 1.0) == pytest.approx(10e-12 / 3e-6 * 1e9)  # always waking


def test_average_current_with_an_on_time_beyond_the_charge_window():
    # 5 us on: q_wake over the first 3 us plus 2 us at 3 uA, every 5 ms
    i = average_current_na(10e-12, 10e-9, 1e-3, t_on=5e-6, i_on_a=3e-6)
    assert i == pytest.approx((10e-12 + 3e-6 * 2e-6) / 5e-3 * 1e9 + 10 * (1 - 1e-3), rel=1e-9)


@pytest.mark.parametrize("kw, why", [
    (dict(t_on=2e-6), "shorter"), (dict(t_on=5e-6), "i_on_a"), (dict(duty=0), "duty"),
    (dict(duty=2), "duty"), (dict(q_wake_c=-1e-12), "negative"), (dict(i_off_a=-1e-9), "negative"),
])
def test_average_current_rejects(kw, why):
    args = dict(q_wake_c=10e-12, i_off_a=10e-9, duty=1e-3) | kw
    with pytest.raises(ValueError, match=why):
        average_current_na(**args)


# the raw file and the command line

@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["noise_rc.raw", "noise_rc_ascii.raw"])
def test_rc_noise_integrates_to_kt_over_c(rc_noise_dir, name):
    f, s = read_noise(rc_noise_dir / name)
    kt_c = K_B * 300.15 / C
    assert band_power(f, s, f[0], f[-1]) == pytest.approx(kt_c, rel=1e-3)
    assert s[0] == pytest.approx(4 * K_B * 300.15 * R, rel=1e-3)  # 4kTR below the pole


@pytest.mark.ngspice
def test_cli_on_ngspice_noise(rc_noise_dir, capsys):
    assert main([str(rc_noise_dir / "noise_rc.raw"), "--duty", "1e-3"]) == 0
    out = capsys.readouterr()
    assert out.out.startswith("* estimates from .noise")
    got = {k: float(v) for k, v in (line.split(" = ") for line in out.out.splitlines()[1:])}
    assert got["noise_total_uv_rms"] == pytest.approx(math.sqrt(K_B * 300.15 / C) * 1e6, rel=1e-3)
    assert got["wake_period_us"] == pytest.approx(3000)
    assert "noise_flicker_corner_hz" not in got and "no flicker corner" in out.err  # a resistor has none


def test_reader_squares_the_spectrum(tmp_path):
    f = grid(1e-3, 1e9, 20)
    s = A / f + B
    total = math.sqrt(band_power(f, s, f[0], f[-1]))
    rf, rs = read_noise(write_noise_raw(tmp_path / "n.raw", f, np.sqrt(s), total))
    np.testing.assert_allclose(rf, f, rtol=1e-12)
    np.testing.assert_allclose(rs, s, rtol=1e-12)
    names = [name for name, _ in figures(rf, rs, duty=1e-3)]
    assert names[:4] == ["noise_total_uv_rms", "noise_0p1_10hz_uv_rms", "noise_10hz_10khz_uv_rms",
                         "noise_10khz_1ghz_uv_rms"]
    assert {"noise_flicker_corner_hz", "wake_noise_uv_rms", "wander_noise_uv_rms", "wake_total_noise_uv_rms"} <= set(names)


def test_reader_catches_a_spectrum_in_other_units(tmp_path):
    f = grid(1e-3, 1e9, 20)
    s = A / f + B
    total = math.sqrt(band_power(f, s, f[0], f[-1]))
    with pytest.raises(RawFileError, match="disagrees"):
        read_noise(write_noise_raw(tmp_path / "sq.raw", f, s, total))  # V^2/Hz written where V/rtHz belongs


def test_missing_empty_or_garbled_noise_file_fails(tmp_path, capsys):
    with pytest.raises(RawFileError, match="no such"):
        read_noise(tmp_path / "none.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_noise(tmp_path / "empty.raw")
    good = write_noise_raw(tmp_path / "good.raw", grid(1, 1e3, 5), np.full(16, 1e-7)).read_text()
    (tmp_path / "cut.raw").write_text(good[: len(good) // 2])
    with pytest.raises(RawFileError):
        read_noise(tmp_path / "cut.raw")
    (tmp_path / "junk.raw").write_bytes(bytes(range(256)) * 8)
    with pytest.raises(RawFileError):
        read_noise(tmp_path / "junk.raw")
    assert main([str(tmp_path / "junk.raw")]) == 1 and "lawmote.wake" in capsys.readouterr().err


def test_a_raw_file_without_a_spectrum_fails(tmp_path, ascii_raw):
    ascii_raw(tmp_path / "tran.raw", [(0.0, 0.1), (1e-6, 0.2)])
    with pytest.raises(RawFileError, match="not a noise spectrum"):
        read_noise(tmp_path / "tran.raw")


def test_cli_fails_on_a_band_outside_the_sweep(tmp_path, capsys):
    f = grid(1, 1e9, 10)  # starts above 0.1 Hz, the bottom of the first named band
    assert main([str(write_noise_raw(tmp_path / "short.raw", f, np.full_like(f, 1e-7)))]) == 1
    assert "outside the data" in capsys.readouterr().err


@pytest.mark.ngspice
def test_cli_module_entry(rc_noise_dir):
    run = [sys.executable, "-m", "lawmote.wake", str(rc_noise_dir / "noise_rc.raw")]
    done = subprocess.run(run, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and "noise_total_uv_rms = " in done.stdout
