"""EKV charge relations and the specific-current extraction (lawmote/ekv.py)."""

import math

import numpy as np
import pytest

from lawmote import ekv


def test_ic_one_gives_the_golden_ratio_charge():
    assert ekv.q_from_ic(1.0) == pytest.approx((math.sqrt(5) - 1) / 2, rel=1e-12)
    assert ekv.ic_from_q(ekv.q_from_ic(1.0)) == pytest.approx(1.0, rel=1e-12)


def test_pinch_off_point():
    # vp - v = 0 at q = 0.4263, IC = 0.608
    assert ekv.v_from_q(ekv.Q_PINCH) == pytest.approx(0.0, abs=1e-12)
    assert ekv.IC_PINCH == pytest.approx(0.6080, abs=1e-4)


@pytest.mark.parametrize("v", [-40.0, -8.0, -1.0, 0.0, 0.5, 3.0, 30.0, 400.0])
def test_charge_relation_inverts(v):
    assert ekv.v_from_q(ekv.q_from_v(v)) == pytest.approx(v, abs=1e-9)


def test_weak_inversion_is_the_exponential():
    dev = ekv.Device(0.4, 1e-7, 1.3, 27)
    for vg in (0.0, 0.1, 0.2):
        vp = (vg - 0.4) / (1.3 * dev.ut)
        assert dev.current(vg) == pytest.approx(1e-7 * math.exp(vp), rel=2e-3)
    # the source pulls the current down by exp(-VS/Ut) in weak inversion
    assert dev.current(0.1, vs=0.05) / dev.current(0.1) == pytest.approx(math.exp(-0.05 / dev.ut), rel=1e-3)


def test_strong_inversion_tends_to_the_square_law():
    gaps = []
    for vp in (1e2, 1e3, 1e4):
        gaps.append(abs(float(ekv.ic_from_v(vp)) / (vp * vp / 4) - 1))
    assert gaps[0] > gaps[1] > gaps[2]
    assert gaps[2] < 5e-3


def test_gm_over_id_is_one_over_q_plus_one():
    dev = ekv.Device(0.3, 2e-7, 1.25, 27)
    vg = np.linspace(0.0, 1.0, 2001)
    g = ekv.gm_over_id(vg, dev.current(vg))
    q = ekv.q_from_ic(dev.current(vg) / dev.i_s)
    inner = slice(5, -5)
    assert np.allclose(g[inner] * dev.n * dev.ut, 1 / (q[inner] + 1), rtol=2e-3)


def test_saturated_gate_and_source_voltages_are_inverse_to_the_current():
    dev = ekv.Device(0.3, 2e-7, 1.25, 85)
    vg = dev.vg_sat(5e-8, vs=0.07)
    assert dev.current(vg, 0.07) == pytest.approx(5e-8, rel=1e-9)
    assert dev.vs_sat(vg, 5e-8) == pytest.approx(0.07, abs=1e-12)


@pytest.mark.parametrize("temp, vs, diode", [(27, 0.0, False), (-20, 0.0, True), (85, 0.1, True), (27, 0.2, False)])
def test_a_synthetic_sweep_is_recovered_within_one_percent(temp, vs, diode):
    truth = ekv.Device(0.45, 1.6e-7, 1.45, temp)
    vg = np.arange(vs + 0.002, 1.2, 0.002)
    vd = vg if diode else np.full(vg.shape, vs + 0.5)
    i_d = truth.current(vg, vs, vd)
    got = ekv.extract(vg, i_d, temp, vd=vd, vs=vs)
    assert got.vt0 == pytest.approx(truth.vt0, rel=0.01)
    assert got.i_s == pytest.approx(truth.i_s, rel=0.01)
    assert got.n == pytest.approx(truth.n, rel=0.01)


def test_a_triode_sweep_with_a_known_slope_factor():
    truth = ekv.Device(0.48, 1.5e-7, 1.43, 27)
    vg = np.arange(-0.2, 1.2, 0.002)
    vd = np.full(vg.shape, 0.07)
    got = ekv.extract(vg, truth.current(vg, 0.0, vd), 27, vd=vd, n=1.43, ic_range=(0.5, 20))
    assert got.vt0 == pytest.approx(0.48, rel=0.01) and got.i_s == pytest.approx(1.5e-7, rel=0.01)
    assert got.n == 1.43


def test_a_wrong_slope_factor_or_threshold_is_not_recovered_by_accident():
    # a factor-of-2 slip in IS or a 20 mV slip in VT0 shows in the recovered parameters
    truth = ekv.Device(0.45, 1.6e-7, 1.45, 27)
    vg = np.arange(0.002, 1.2, 0.002)
    got = ekv.extract(vg, truth.current(vg), 27)
    assert abs(got.i_s / 3.2e-7 - 1) > 0.3 and abs(got.vt0 - 0.47) > 0.015


def test_swapped_axis_fails():
    truth = ekv.Device(0.45, 1.6e-7, 1.45, 27)
    vg = np.arange(0.002, 1.2, 0.002)
    i_d = truth.current(vg)
    with pytest.raises(ekv.ExtractionError):
        ekv.extract(vg[::-1], i_d[::-1], 27)      # falling gate voltage
    with pytest.raises(ekv.ExtractionError):
        ekv.extract(i_d, vg, 27)                  # current and voltage swapped
    with pytest.raises(ekv.ExtractionError):
        ekv.extract(vg, -i_d, 27)                 # wrong sign


def test_a_sweep_that_never_reaches_weak_inversion_fails():
    truth = ekv.Device(0.45, 1.6e-7, 1.45, 27)
    vg = np.arange(0.55, 1.2, 0.002)              # starts above IC = 1
    with pytest.raises(ekv.ExtractionError, match="weak inversion|plateau"):
        ekv.extract(vg, truth.current(vg), 27)


def test_a_sweep_that_never_reaches_strong_inversion_fails():
    truth = ekv.Device(0.45, 1.6e-7, 1.45, 27)
    vg = np.arange(0.0, 0.42, 0.002)
    with pytest.raises(ekv.ExtractionError):
        ekv.extract(vg, truth.current(vg), 27)


def test_garbled_sweeps_fail():
    vg = np.arange(0.0, 1.0, 0.01)
    with pytest.raises(ekv.ExtractionError):
        ekv.extract(vg, np.full(vg.shape, np.nan), 27)
    with pytest.raises(ekv.ExtractionError):
        ekv.extract(vg[:5], vg[:5], 27)
    with pytest.raises(ekv.ExtractionError):
        ekv.extract(vg, vg[:-1], 27)


def test_source_family_interpolates_and_extrapolates_one_span():
    a = ekv.Device(0.40, 1e-7, 1.40, 27)
    b = ekv.Device(0.30, 4e-7, 1.30, 27)
    fam = ekv.SourceFamily({0.1: b, 0.0: a})
    mid = fam.at(0.05)
    assert mid.vt0 == pytest.approx(0.35) and mid.i_s == pytest.approx(2e-7) and mid.n == pytest.approx(1.35)
    assert fam.at(0.2).vt0 == pytest.approx(0.20)       # one span beyond
    assert fam.at(5.0).vt0 == pytest.approx(0.20)       # no further
    assert ekv.SourceFamily({0.0: a}).at(0.3) is a
