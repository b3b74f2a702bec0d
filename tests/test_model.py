"""The Lawmote model (lawmote/model.py) on ideal EKV devices with known answers, its decks,
and its readers."""

import math

import numpy as np
import pytest

from lawmote import ekv, measure, model, raw, vtrim


def ideal_devices(temp=27.0, stack_vt=None, leak=0.0):
    """Every device the model uses, as one ideal EKV device each (no bias dependence); every
    trim stack alike but for the threshold shifts stack_vt (stack name -> dVT0 in V); one
    level of a selection tree leaks a constant current leak (A)."""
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
    for name in model.TRIM_DEVICES:                         # tsf<k>_lo, tsc<c>_hi, ...
        devices[name] = fam(0.23 + (stack_vt or {}).get(name.rsplit("_", 1)[0], 0.0), 4.0e-7, 1.20)
    devices["mb"] = fam(0.23, 4.5e-9, 1.22)
    devices["tree_leak"] = model.Leak([0.0, 1.5], [leak, leak])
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
    # within 0.1 uV: the buffer's mirror ratio is 1 at any drain voltage but for the ideal
    # unit's reverse current (1e-6 of its current at the diode's VSD)
    same = model.solve(ideal_devices(), 27.0, 1.2)
    assert same.vref == pytest.approx(same.vr, abs=1e-7)
    step = model.solve(ideal_devices(stack_vt={"tsc1": 0.05}), 27.0, 1.2)   # the mid code's VFB side
    assert step.vref - step.vr == pytest.approx(0.05, abs=1e-7)


def test_the_code_splits_into_coarse_on_vfb_and_fine_on_vr():
    assert model.buffer_stacks() == ("tsf7", "tsc1") and vtrim.MID_CODE == 15
    assert model.buffer_stacks(8 * 2 + 3) == ("tsf3", "tsc2")
    assert model.buffer_stacks(0) == ("tsf0", "tsc0") and model.buffer_stacks(31) == ("tsf7", "tsc3")
    with pytest.raises(ValueError):
        model.buffer_stacks(32)
    # stacks alike but for their thresholds: VREF - VR = VT(COARSE[c]) - VT(FINE[k]) exactly
    vt = {**{f"tsf{k}": -0.0065 * k for k in range(8)}, **{f"tsc{c}": 0.052 * c for c in range(4)}}
    devices = ideal_devices(stack_vt=vt)
    point = model.solve(devices, 27.0, 1.2)
    codes = model.vref_codes(devices, point, 1.2)
    assert len(codes) == 32 and codes[vtrim.MID_CODE] == pytest.approx(point.vref, abs=1e-12)
    for code in (0, 7, 8, 15, 21, 31):
        c, k = code >> 3, code & 7
        assert codes[code] - point.vr == pytest.approx(vt[f"tsc{c}"] - vt[f"tsf{k}"], abs=1e-7)


def test_the_nearest_code_needs_no_order_or_equal_steps():
    vrefs = [0.560, 0.585, 0.5935, 0.607, 0.640, 0.660]          # 6.5 mV below beats 7 mV above
    assert model.nearest_code(vrefs) == 2
    assert model.nearest_code(vrefs[::-1]) == 3
    assert model.nearest_code([0.595, 0.605, 0.620]) == 0         # a tie: the lower code
    # err27 at the picked code, errt the worst temperature at that same code
    code, err27, errt = model.trim_errors([-20, 27, 85], [[0.590, 0.597, 0.610], vrefs[:3], [0.588, 0.5985, 0.611]])
    assert (code, err27, errt) == (2, pytest.approx(0.0065), pytest.approx(0.011))
    with pytest.raises(model.ModelError):
        model.trim_errors([-20, 85], [vrefs, vrefs])


def test_the_sigma_of_a_change_takes_the_difference_of_sensitivities():
    s_m7, b_m7 = model.mismatch_sigma("M7")                      # 28 segments of 1/0.15 um
    s_b1, _ = model.mismatch_sigma("B1")                          # FINE[7]: 2.70 x 5.40 um
    assert s_b1 == pytest.approx(3.9e-3 / math.sqrt(2.7 * 5.4), rel=1e-12)
    at_t = {"M7": (1.2, 0.02), "B1": (0.9, 0.0)}
    at_27 = {"M7": (1.0, 0.0), "B1": (1.0, 0.0)}
    hand = math.sqrt((0.2 * s_m7) ** 2 + (0.02 * b_m7) ** 2 + (0.1 * s_b1) ** 2)
    assert model.change_sigma(at_t, at_27) == pytest.approx(hand, rel=1e-12)
    assert model.change_sigma(at_27, at_27) == 0.0                # a draw alike at both: the trim takes it
    with pytest.raises(model.ModelError):
        model.change_sigma({"M7": (1.0, 0.0)}, at_27)
    # the stack roles follow the code: COARSE[3] is 5.44 um long
    assert model.mismatch_sigma("B2", 31)[0] == pytest.approx(3.9e-3 / math.sqrt(2.7 * 5.44), rel=1e-12)


def test_the_trees_leakage_loads_vr_and_vref():
    clean = model.solve(ideal_devices(), 27.0, 1.2)
    leaky = model.solve(ideal_devices(leak=10e-9), 27.0, 1.2)
    m9 = ideal_devices()["m9"].at(0.0)
    # M9 carries M8's current less three levels' leakage (the core's I0 is untouched)
    assert leaky.i0 == pytest.approx(clean.i0, rel=1e-12)
    assert (clean.ic9 - leaky.ic9) * m9.i_s == pytest.approx(3 * 10e-9, rel=1e-3)
    # VREF's two levels: I1 = (I_tail + 2 L)/2 on VR, I2 = (I_tail - 2 L)/2 on VFB, equal stacks
    dev = ideal_devices()["tsf7_lo"].at(0.0)
    i1, i2 = (leaky.i_tail + 2e-8) / 2, (leaky.i_tail - 2e-8) / 2
    offset = dev.n * dev.ut * (ekv.v_from_q(ekv.q_from_ic(i2 / dev.i_s)) - ekv.v_from_q(ekv.q_from_ic(i1 / dev.i_s)))
    assert leaky.vref - leaky.vr == pytest.approx(offset, abs=1e-7) and offset < -1e-4


def test_a_missing_stack_sweep_fails():
    devices = ideal_devices()
    del devices["tsf3_hi"]
    model.solve(devices, 27.0, 1.2)                               # the mid code does not use it
    with pytest.raises(model.ModelError, match="tsf3_hi"):
        model.solve(devices, 27.0, 1.2, code=3)
    del devices["tree_leak"]
    with pytest.raises(model.ModelError, match="tree_leak"):
        model.solve(devices, 27.0, 1.2)


def test_ibias_is_mb_through_the_trim_ratio():
    devices = ideal_devices()
    point = model.solve(devices, 27.0, 1.2)
    assert point.ibias == pytest.approx(devices["mb"].at(0.0).current(point.vr) * 8 / 16, rel=1e-9)


def test_the_buffer_input_offset_reaches_vref_one_to_one():
    sigma, parts = model.vref_sigma(ideal_devices(), 27.0, 1.2)
    assert parts["B1"] == pytest.approx(3.9e-3 / math.sqrt(2.7 * 5.40), rel=0.02)   # unity gain
    assert parts["B2"] == pytest.approx(3.9e-3 / math.sqrt(2.7 * 5.40), rel=0.02)
    assert sigma >= max(parts.values())


def test_pelgrom_sigma_of_a_stack_averages_its_segments():
    s_unit, _ = model.mismatch_sigma("M7")
    assert s_unit == pytest.approx(3.9e-3 / math.sqrt(0.15 * 28), rel=1e-12)
    s_p, b_p = model.mismatch_sigma("M8")
    assert s_p == pytest.approx(2.2e-3 / math.sqrt(0.75 * 3 * 5), rel=1e-12)
    assert b_p == pytest.approx(0.33e-2 / math.sqrt(0.75 * 3 * 5), rel=1e-12)


def test_the_circuit_deck_includes_only_the_header_the_cells_the_levels_above_the_wires_and_the_guesses():
    deck = model.circuit_deck("/h/header.spice", "/h/cells.spice", model.Path("/p"), ["/r/settled.ns"])
    includes = [line.split()[1] for line in deck.splitlines() if line.lower().startswith(".include")]
    assert includes == ["/h/header.spice", "/h/cells.spice", "/p/netlist/lawmote_open.sp", "/p/netlist/lawmote.sp",
                        "/p/build/wires/lawmote_wires.sp", "/p/build/wires/lawmote_inner.sp", "/r/settled.ns"]
    wires = [line.split() for line in deck.splitlines() if line.startswith("XW ")]
    assert wires and wires[0][-1] == "lawmote_wires" and "xdut.xo.vgp" in wires[0]
    assert "lawmote_ref.sp" not in deck
    # the only guesses are the settle pass's (lawmote.settled); one sweep, rising from -20 C
    assert not [line for line in deck.splitlines() if line.startswith(".nodeset")]
    assert [line for line in deck.splitlines() if line.startswith("dc ")] == ["dc temp -20 85 1"]
    # EN is low at t = 0 in the settle transient and high in DC
    assert any(line.startswith("VEN ens 0 DC {vdd} PWL(0 0 1u") for line in deck.splitlines())


def test_the_extraction_deck_sweeps_every_device_at_every_temperature():
    deck = model.extraction_deck("/h/header.spice")
    for tag, _, _ in model.sweep_tags():
        assert f"i(v{tag})" in deck
    assert [line for line in deck.splitlines() if line.startswith("option temp=")] == \
        [f"option temp={t}" for t in model.TEMPS]
    assert ".include /h/header.spice" in deck and "netlist/" not in deck
    # the stacked unit as M9 uses it: Y = 1/2, two units of 28 segments in series
    assert sum(1 for line in deck.splitlines() if line.startswith("Xm9_0_")) == 56


def test_the_trim_deck_sweeps_every_stack_under_its_upper_device():
    name, devices, sweep, guess, leak = model.DECKS[1]
    deck = model.extraction_deck("/h/header.spice", model.TEMPS, sweep, devices, name, guess, leak)
    assert {n.rsplit("_", 1)[0] for n in devices} == {f"tsf{k}" for k in range(8)} | {f"tsc{c}" for c in range(4)}
    assert sum(line.startswith("write extract_trim.raw") for line in deck.splitlines()) == len(model.TEMPS)
    # COARSE[3]: UPPER (32/4 um, ng=8) over 11 x 0.14 and 26 x 0.15 um, W = 2.7 um; drain 0.7 V above 0.3 V
    rows = [line.split() for line in deck.splitlines() if line.startswith("Xtsc3_hi_1_")]
    assert len(rows) == 38 and rows[0][-4:-1] == ["w=32u", "l=4u", "ng=8"]
    assert [r[-3] for r in rows[1:]] == ["l=0.14u"] * 11 + ["l=0.15u"] * 26
    assert all(r[-4] == "w=2.7u" for r in rows[1:]) and "VD_tsc3_hi_1 dd_tsc3_hi_1 0 1" in deck
    # one level of a selection tree, off, its drains on the sweep, in the same deck
    assert "Vtree_leak g d_tree_leak 0" in deck and "i(vtree_leak)" in deck
    assert "Xtree_leak_pass d_tree_leak 0 s_tree_leak 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1" in deck
    assert f"Vtree_src s_tree_leak 0 {model.TREE_SOURCE_V:g}" in deck


def test_a_missing_trim_raw_fails(tmp_path):
    with pytest.raises(raw.RawFileError, match="extract_trim.raw"):
        model.read_params(tmp_path, decks=model.DECKS[1:])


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
