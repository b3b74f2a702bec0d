"""The Lawmote model (lawmote/model.py) on ideal EKV devices with known answers, its decks,
and its readers."""

import math

import numpy as np
import pytest

from lawmote import ekv, measure, model, raw


def ideal_devices(temp=27.0, dvt_inv=0.0):
    """Every device the model uses, as one ideal EKV device each (no bias dependence)."""
    def fam(vt0, i_s, n):
        return ekv.SourceFamily({0.0: ekv.Device(vt0, i_s, n, temp)})
    unit = (0.48, 2.0e-7, 1.45)
    devices = {name: fam(*unit) for name in ("m6", "m7_lo", "m7_hi")}
    devices["m9"] = fam(0.48, 1.0e-7, 1.45)                  # two units in series: IS / 2
    for name in ("m2", "m1_lo", "m1_hi"):
        devices[name] = fam(0.21, 1.6e-6, 1.19)
    devices["mc1"] = fam(0.25, 2.8e-6, 1.22)
    for name in ("pu", "pu_lo", "pu_hi"):
        devices[name] = fam(0.35, 5.0e-8, 1.17)
    for name in ("ni_lo", "ni_hi"):
        devices[name] = fam(0.23, 4.0e-7, 1.20)
    for name in ("inv_lo", "inv_hi"):
        devices[name] = fam(0.23 + dvt_inv, 4.0e-7, 1.20)
    devices["mb"] = fam(0.23, 4.5e-9, 1.22)
    return devices


def test_thesis_q():
    # eq. 2.17 with P = 12, M = N = 1: [ln 12 / 4 (1 + sqrt 3)]^2
    assert model.q_thesis() == pytest.approx((math.log(12) / 4 * (1 + math.sqrt(3))) ** 2, rel=1e-12)
    assert model.q_thesis() == pytest.approx(2.881, abs=1e-3)


def test_a_weak_inversion_pair_holds_ut_ln_p():
    devices = ideal_devices()
    for name in ("m2", "m1_lo", "m1_hi"):       # a pair a thousand times wider: deep weak inversion
        devices[name] = ekv.SourceFamily({0.0: ekv.Device(0.55, 1.6e-3, 1.19, 27.0)})
    i0, vx, _, _, _ = model.core_current(devices, 1.2)
    assert vx == pytest.approx(float(ekv.thermal_voltage(27.0)) * math.log(12), rel=2e-3)
    # and the self-cascode satisfies the full charge relation at that I0
    m6, m7 = devices["m6"].at(0.0), devices["m7_lo"].at(0.0)
    vgc = m6.vg_sat(i0, vs=vx)
    assert m7.current(vgc, 0.0, vx) == pytest.approx(2 * i0, rel=1e-6)


def test_vr_is_the_diode_at_x_times_i0_and_moves_with_the_table():
    devices = ideal_devices()
    point = model.solve(devices, 27.0, 1.2)
    m9 = devices["m9"].at(0.0)
    q9 = ekv.q_from_ic(point.ic9)
    assert point.vr == pytest.approx(m9.vt0 + m9.n * m9.ut * ekv.v_from_q(q9), abs=1e-9)
    # the mirror's drain-voltage ratio is 1 for an ideal unit (bar its reverse current)
    assert point.ic9 == pytest.approx(model.TABLE["X"] * point.i0 / m9.i_s, rel=1e-5)
    # one PMOS unit short in X: VR falls by n Ut (q9 + 1) ln(5/4) or so, far beyond 4 mV
    short = model.solve(devices, 27.0, 1.2, dict(model.TABLE, X=4 / 8))
    assert 0.010 < point.vr - short.vr < 0.025


def test_equal_buffer_inputs_follow_and_a_threshold_step_shifts_vref():
    same = model.solve(ideal_devices(), 27.0, 1.2)
    assert same.vref == pytest.approx(same.vr, abs=1e-9)
    step = model.solve(ideal_devices(dvt_inv=0.05), 27.0, 1.2)
    assert step.vref - step.vr == pytest.approx(0.05, abs=1e-9)


def test_ibias_is_mb_through_the_trim_ratio():
    devices = ideal_devices()
    point = model.solve(devices, 27.0, 1.2)
    assert point.ibias == pytest.approx(devices["mb"].at(0.0).current(point.vr) * 8 / 16, rel=1e-9)


def test_the_buffer_input_offset_reaches_vref_one_to_one():
    sigma, parts = model.vref_sigma(ideal_devices(), 27.0, 1.2)
    assert parts["B1"] == pytest.approx(3.9e-3 / math.sqrt(8.0), rel=0.02)   # unity gain
    assert parts["B2"] == pytest.approx(3.9e-3 / math.sqrt(2 * 0.67 * 6), rel=0.02)
    assert sigma >= max(parts.values())


def test_pelgrom_sigma_of_a_stack_averages_its_segments():
    s_unit, _ = model.mismatch_sigma("M7")
    assert s_unit == pytest.approx(3.9e-3 / math.sqrt(0.15 * 28), rel=1e-12)
    s_p, b_p = model.mismatch_sigma("M8")
    assert s_p == pytest.approx(2.2e-3 / math.sqrt(0.75 * 3 * 5), rel=1e-12)
    assert b_p == pytest.approx(0.33e-2 / math.sqrt(0.75 * 3 * 5), rel=1e-12)


def test_the_circuit_deck_includes_only_the_header_the_cells_the_levels_above_and_the_wires():
    deck = model.circuit_deck("/h/header.spice", "/h/cells.spice", model.Path("/p"))
    includes = [line.split()[1] for line in deck.splitlines() if line.lower().startswith(".include")]
    assert includes == ["/h/header.spice", "/h/cells.spice", "/p/netlist/lawmote_open.sp", "/p/netlist/lawmote.sp",
                        "/p/build/wires/lawmote_wires.sp"]
    wires = [line.split() for line in deck.splitlines() if line.startswith("XW ")]
    assert wires and wires[0][-1] == "lawmote_wires" and "xdut.xo.vgp" in wires[0]
    assert "lawmote_ref.sp" not in deck
    guesses = [w for line in deck.splitlines() if line.startswith(".nodeset") for w in line.split()[1:]]
    assert all(g.startswith(("v(xdut.xo.vgp)", "v(xdut.xo.vr)", "v(vref)")) for g in guesses)


def test_the_extraction_deck_sweeps_every_device_at_every_temperature():
    deck = model.extraction_deck("/h/header.spice")
    for tag, _, _ in model.sweep_tags():
        assert f"i(v{tag})" in deck
    assert [line for line in deck.splitlines() if line.startswith("option temp=")] == \
        [f"option temp={t}" for t in model.TEMPS]
    assert ".include /h/header.spice" in deck and "netlist/" not in deck
    # the stacked unit as M9 uses it: Y = 1/2, two units of 28 segments in series
    assert sum(1 for line in deck.splitlines() if line.startswith("Xm9_0_")) == 56


def test_compare_takes_the_largest_error_in_either_order():
    circuit = {"temp_c": np.array([-20.0, 27.0, 85.0]), "vref_v": np.array([0.600, 0.601, 0.602]),
               "vr_v": np.array([0.54, 0.54, 0.54]), "ibias_na": np.array([50.0, 48.0, 46.0])}

    def pt(t, v):
        return model.Point(t, 2e-7, 1.4, 0.075, 1.4, 0.54, v, 4.8e-8, 1.7e-6)
    a = [pt(-20.0, 0.6030), pt(27.0, 0.6010), pt(85.0, 0.6005)]
    assert model.compare(a, circuit)[1] == pytest.approx(3.0, abs=1e-9)
    assert model.compare(a[::-1], circuit)[1] == pytest.approx(3.0, abs=1e-9)
    with pytest.raises(model.ModelError):
        model.compare([pt(30.0, 0.6)], circuit)


def test_missing_or_garbled_extraction_raw_fails(tmp_path):
    with pytest.raises(raw.RawFileError):
        model.read_extraction(tmp_path / "none.raw")
    bad = tmp_path / "bad.raw"
    bad.write_bytes(b"Title: x\nPlotname: DC transfer characteristic\nNo. Variables: 2\ngarbage")
    with pytest.raises((raw.RawFileError, model.ModelError)):
        model.read_extraction(bad)


def test_printed_figures_are_read_and_the_seed_record_found(tmp_path):
    (tmp_path / "run.log").write_text("vref_v = 5.98e-01\nib = 4.8e-08 from= 1e-05 to= 2e-05\nq_wake_pc = 1\n")
    (tmp_path / "post.log").write_text("q_wake_pc = 11.84\n")
    assert measure.printed(tmp_path) == {"vref_v": 0.598, "q_wake_pc": 11.84}   # the later log wins
    assert measure.printed(tmp_path, ("run.log",))["q_wake_pc"] == 1.0
    record = tmp_path / "mismatch.md"
    record.write_text("<!-- mismatch:tt:begin -->\n## tt, 1.2 V, 27 °C: 300 fixed seeds of the mismatch bench\n"
                      "| VREF | 600.6 mV | 6.58 mV | 580.7 mV | 618.3 mV | 300 of 300 |\n<!-- mismatch:tt:end -->\n"
                      "<!-- mismatch:ff:begin -->\n## ff, 1.32 V, 85 °C: 100 fixed seeds of the settle bench\n"
                      "| VREF (vref_v) | 538.2 mV | 5.7 mV | 521.6 mV | 552.3 mV | x | met |\n<!-- mismatch:ff:end -->\n")
    assert model.seed_sigma("tt", record) == (6.58, 300, "mismatch")
    assert model.seed_sigma("ff", record) == (5.7, 100, "settle")
    assert model.seed_sigma("ss", record) is None
    assert model.seed_sigma("tt", tmp_path / "none.md") is None
