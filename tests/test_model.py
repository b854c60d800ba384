"""The model bench's arithmetic: pole fits that give back known poles (one and two, real and
complex), a bandwidth off by a factor of 2 that shows, the comparator's hysteresis and delay
from known waveforms, the fit on a real ngspice file, the Verilog-A model's AC against its own
equations, and missing, garbled or truncated raw files refused."""

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from boltrx import MeasureError, model
from conftest import ROOT


def _freq():
    return np.logspace(5, 9, 201)


def _two_pole(f, gain, f1, f2):
    s = 2j * np.pi * f
    return gain / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2)))


def _second_order(f, gain, f0, q):
    s, w0 = 2j * np.pi * f, 2 * np.pi * f0
    return gain / (1 + s / (w0 * q) + (s / w0) ** 2)


def _fitted_poles(f0, q):
    return sorted(abs(p.real) / (2 * np.pi) for p in model.two_pole_poles(f0, q))


def test_two_real_poles_come_back():
    f = _freq()
    gain, f0, q = model.fit_two_pole(f, _two_pole(f, -1e5, 25e6, 140e6))
    assert gain == pytest.approx(-1e5, rel=0.01)
    assert _fitted_poles(f0, q) == pytest.approx([25e6, 140e6], rel=0.03)


def test_complex_poles_come_back():
    f = _freq()
    gain, f0, q = model.fit_two_pole(f, _second_order(f, 1e5, 30e6, 0.9))
    assert (gain, f0, q) == pytest.approx((1e5, 30e6, 0.9), rel=0.02)
    assert "+- j" in model.pole_text(model.two_pole_poles(f0, q)[0])


def test_one_pole_comes_back():
    f = _freq()
    s = 2j * np.pi * f
    gain, fp = model.fit_one_pole(f, 10.5 / (1 + s / (2 * np.pi * 70e6)))
    assert (gain, fp) == pytest.approx((10.5, 70e6), rel=0.01)


def test_a_factor_of_two_shows():
    f = _freq()
    slow, fast = _two_pole(f, -1e5, 25e6, 140e6), _two_pole(f, -1e5, 50e6, 280e6)
    f0_slow = model.fit_two_pole(f, slow)[1]
    f0_fast = model.fit_two_pole(f, fast)[1]
    assert f0_fast / f0_slow == pytest.approx(2, rel=0.03)
    err = model.bw_err_pct(model.bandwidth(f, fast), model.bandwidth(f, slow))
    assert err == pytest.approx(100, rel=0.03)
    assert err > 15


def test_bandwidth_of_one_pole():
    f = _freq()
    s = 2j * np.pi * f
    assert model.bandwidth(f, 3.0 / (1 + s / (2 * np.pi * 10e6))) == pytest.approx(10e6, rel=0.01)


def test_bandwidth_refuses_what_it_cannot_read():
    f = _freq()
    with pytest.raises(MeasureError):
        model.bandwidth(f, np.ones_like(f))                 # never falls 3 dB
    with pytest.raises(MeasureError):
        model.bandwidth(f[100:], np.ones(101), f_ref=1e6)   # the sweep starts above 1 MHz
    with pytest.raises(MeasureError):
        model.bw_err_pct(10e6, 0.0)


def test_unstable_or_flat_fits_are_refused():
    f = _freq()
    s = 2j * np.pi * f
    with pytest.raises(MeasureError):
        model.fit_two_pole(f, 1e5 / (1 - s / (2 * np.pi * 20e6) + (s / (2 * np.pi * 60e6)) ** 2))
    with pytest.raises(MeasureError):
        model.fit_one_pole(f, 5 * (1 + s / (2 * np.pi * 20e6)), f_hi=1e8)


def test_hysteresis_and_delay_from_known_waveforms():
    t = np.linspace(0, 20e-6, 20001)
    vin = np.interp(t, [0, 10e-6, 20e-6], [-0.06, 0.06, -0.06])
    out = np.where(((t < 10e-6) & (vin > 0.015)) | ((t >= 10e-6) & (vin > -0.015)), 1.8, 0.0)
    assert model.hysteresis(t, vin, out, 0.9) == pytest.approx(0.030, abs=0.5e-3)
    with pytest.raises(MeasureError):
        model.hysteresis(t, vin, np.zeros_like(t), 0.9)
    t = np.linspace(0, 1e-6, 100001)
    vin = np.where((t > 200e-9) & (t < 500e-9), 0.15, -0.15)
    out = np.where((t > 209e-9) & (t < 509e-9), 1.8, 0.0)
    assert model.delay(t, vin, out, 0.9) == pytest.approx(9e-9, abs=0.05e-9)
    with pytest.raises(MeasureError):
        model.delay(t, vin, np.where(t > 209e-9, 1.8, 0.0), 0.9)


def test_delay_pole():
    tau_l, hyst = 0.5e-9, 0.03
    short, long_ = (model.delay_pole(tpd, hyst, tau_l) for tpd in (6e-9, 12e-9))
    assert long_ > short > 0
    assert model.model_delay(long_, hyst, tau_l) == pytest.approx(12e-9, rel=0.002)
    # with a fast latch and a sharp edge the pole alone makes the delay: tau_d*ln 2
    assert model.model_delay(10e-9, 1e-3, 1e-11, edge=1e-12) == pytest.approx(10e-9 * math.log(2), rel=0.01)
    with pytest.raises(MeasureError):
        model.delay_pole(0.5e-9, hyst, tau_l)


def _ngspice(tmp_path, deck, **subst):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    text = (ROOT / "tests/cases" / deck).read_text()
    for key, value in subst.items():
        text = text.replace(f"${key}", str(value))
    (tmp_path / "d.cir").write_text(text)
    done = subprocess.run(["ngspice", "-b", "d.cir"], cwd=tmp_path, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stdout + done.stderr


def test_fit_on_a_real_ngspice_file(tmp_path):
    _ngspice(tmp_path, "two_pole_writer.cir", outfile="tp.raw")
    f, z = model._diff(tmp_path / "tp.raw", "v(tp)", "v(tn)")
    gain, f0, q = model.fit_two_pole(f, z)
    assert gain == pytest.approx(1e5, rel=0.01)
    assert _fitted_poles(f0, q) == pytest.approx([25e6, 140e6], rel=0.03)


AC_PARAMS = {"r_t": 100e3, "f0": 40e6, "q": 0.6, "a_fda": 10, "fp_fda": 70e6, "gm_sink": 56e-6, "gm_ota": 800e-9,
             "c_int": 10e-12, "tz_ota": 30e-9, "f0_ota": 12e6, "q_ota": 0.6, "v_dd": 0.13, "tau_dd": 3e-6}


def test_verilog_a_model_follows_its_equations(tmp_path):
    if not shutil.which("openvaf"):
        pytest.fail("openvaf is not installed")
    osdi = model.compile_model(ROOT, tmp_path)
    _ngspice(tmp_path, "model_ac.cir", osdi=osdi, outfile="m.raw", card=model.model_card(AC_PARAMS))
    f, h = model._diff(tmp_path / "m.raw", "v(op)", "v(on)")
    s = 2j * np.pi * f
    chain = _second_order(f, -1e5, 40e6, 0.6) * 10 / (1 + s / (2 * np.pi * 70e6))
    expect = chain / (1 + model.loop_gain(AC_PARAMS, f))    # the decision adds no small signal
    band = f <= 2e8
    assert np.abs(h[band]) == pytest.approx(np.abs(expect[band]), rel=0.005)
    assert np.all(np.real(h[(f >= 2e6) & (f <= 5e6)]) < 0)    # more light -> op - on falls
    assert model.bandwidth(f, h) == pytest.approx(model.bandwidth(f, expect), rel=0.01)
    # the loop's corner lies near 0.7 MHz: at 300 kHz it takes more than half the chain's level
    assert abs(np.interp(3e5, f, np.abs(h))) < 0.5 * abs(np.interp(3e5, f, np.abs(chain)))


def _dd_expect(t, x, dec, v_dd, tau, gm_c, tz):
    """vg of the open loop in model_dd.cir from its own x and decision, by the model's
    equations: vg = gm_c * int e dt - tz * gm_c * e, e = x - v_dd * HP(d), d = dec^3."""
    d = dec ** 3
    e = x - v_dd * model.high_pass(t, d, tau)
    return gm_c * np.concatenate([[0.0], np.cumsum((e[1:] + e[:-1]) / 2 * np.diff(t))]) - tz * gm_c * e


def test_verilog_a_restoration_follows_its_equations(tmp_path):
    if not shutil.which("openvaf"):
        pytest.fail("openvaf is not installed")
    osdi = model.compile_model(ROOT, tmp_path)
    params = {"r_t": 100e3, "a_fda": 10, "f0": 10e9, "q": 0.5, "fp_fda": 10e9, "gm_sink": 1e-9, "vt_sink": 0,
              "gm_ota": 1e-6, "c_int": 10e-12, "tz_ota": 30e-9, "f0_ota": 10e9, "q_ota": 0.5,
              "v_dd": 0.12, "tau_dd": 2e-6}
    _ngspice(tmp_path, "model_dd.cir", osdi=osdi, outfile="d.raw", card=model.model_card(params))
    data = model.raw.read(tmp_path / "d.raw", ["x", "v(vg)", "v(rxd)"])
    t, x, vg = data["time"], data["x"], data["v(vg)"]
    dec = 2 * data["v(rxd)"] / 1.8 - 1                          # tanh(k_drv z): the driver's own
    assert np.interp([3e-6, 10e-6], t, dec) == pytest.approx([1, -1], abs=1e-3)   # decided both ways
    want = _dd_expect(t, x, dec, 0.12, 2e-6, 1e5, 30e-9)
    span = np.ptp(want)
    assert np.max(np.abs(vg - want)) < 0.01 * span
    # a level or a time constant off by 2, or the decision's sign swapped, would show
    for v_dd, tau in ((0.24, 2e-6), (0.12, 4e-6), (-0.12, 2e-6)):
        assert np.max(np.abs(vg - _dd_expect(t, x, dec, v_dd, tau, 1e5, 30e-9))) > 0.1 * span


def test_restoration_fit_gives_back_its_level_and_time_constant():
    # a decision resting at -1, toggling at 1 MHz from 2 us for 4 periods, then resting at +1;
    # vg by hand (sums of exponentials), with the amplifier's feed-through step at each edge
    t = np.linspace(0, 20e-6, 8001)
    edges = 2e-6 + 0.5e-6 * np.arange(8)
    d = np.where(t < edges[0], -1.0, 1.0)
    for n, e in enumerate(edges):
        d = np.where(t >= e, 1.0 if n % 2 == 0 else -1.0, d)
    gm_c = 8e4
    for v_dd, tau in ((0.135, 3e-6), (0.07, 6e-6)):
        hp = np.zeros_like(t)
        int_hp = np.zeros_like(t)
        for n, e in enumerate(edges):
            on = t >= e
            step = 2.0 if n % 2 == 0 else -2.0
            hp[on] += step * np.exp(-(t[on] - e) / tau)
            int_hp[on] += step * tau * (1 - np.exp(-(t[on] - e) / tau))
        vg = 0.8 - gm_c * v_dd * int_hp + 0.6e-3 * hp
        got_v, got_tau, rms = model.restoration_fit(t, vg, d, gm_c, t_from=1e-6)
        assert (got_v, got_tau) == pytest.approx((v_dd, tau), rel=0.01)
        assert rms < 1e-5
    # vg moving the other way: the decision would feed the error back
    with pytest.raises(MeasureError):
        model.restoration_fit(t, 1.6 - vg, d, gm_c, t_from=1e-6)
    with pytest.raises(MeasureError):
        model.restoration_fit(t, vg, np.ones_like(t), gm_c)          # no edge of the decision
    with pytest.raises(MeasureError):
        model.restoration_fit(t, vg, 2 * d, gm_c)                    # not a decision of +-1
    with pytest.raises(MeasureError):
        model.restoration_fit(t[::-1], vg, d, gm_c)                  # time running backwards


def test_high_pass_of_a_step():
    t = np.linspace(0, 10e-6, 1001)
    x = np.where(t >= 1e-6, 1.0, 0.0)
    x[100] = 0.0
    hp = model.high_pass(t, x, 2e-6)
    later = t > 1.1e-6
    assert hp[later] == pytest.approx(np.exp(-(t[later] - 1e-6) / 2e-6), abs=0.01)
    assert hp[0] == 0


def test_ota_excess_comes_back():
    f = np.logspace(3, 8, 101)
    s = 2j * np.pi * f
    gm_c = 8e4
    for tz, f0, q in ((30e-9, 12e6, 0.6), (-10e-9, 20e6, 0.4)):
        h = gm_c / s * model.excess(f, tz, f0, q)
        got = model.ota_excess(f, h, gm_c)
        assert got == pytest.approx((tz, f0, q), rel=0.01)
    # a right-half-plane zero is not a left one: the sign shows
    assert model.ota_excess(f, gm_c / s * model.excess(f, 30e-9, 12e6, 0.6), gm_c)[0] > 0
    with pytest.raises(MeasureError):                                 # an unstable pole pair
        model.ota_excess(f, gm_c / s / (1 - s / (2 * np.pi * 12e6 * 0.6) + (s / (2 * np.pi * 12e6)) ** 2), gm_c)
    with pytest.raises(MeasureError):
        model.ota_excess(f, gm_c / s, 0.0)
    with pytest.raises(MeasureError):
        model.ota_excess(f[:40], gm_c / s[:40], gm_c)                 # the sweep misses the band


def _loop_params(**change):
    p = {"r_t": 1e5, "f0": 1e12, "q": 0.5, "a_fda": 10, "fp_fda": 1e12, "gm_sink": 50e-6, "gm_ota": 1e-6,
         "c_int": 10e-12, "tz_ota": 0.0, "f0_ota": 1e12, "q_ota": 0.5}
    p.update(change)
    return p


def test_loop_gain_corner_and_phase_margin():
    # an integrator alone: K Gm / (2 pi C_int), 90 degrees
    p = _loop_params()
    fc, pm = model.unity_gain(p)
    assert fc == pytest.approx(50 * 1e-6 / (2 * np.pi * 10e-12), rel=1e-4)
    assert pm == pytest.approx(90, abs=0.01)
    # with the ota's double pole at that frequency: x^3 + x - 1 = 0, pm = 90 - 2 atan(x)
    fc2, pm2 = model.unity_gain(_loop_params(f0_ota=fc, q_ota=0.5))
    assert fc2 / fc == pytest.approx(0.68233, rel=1e-3)
    assert pm2 == pytest.approx(90 - 2 * math.degrees(math.atan(0.68233)), abs=0.05)
    # a right-half-plane zero takes phase, a left one gives it
    _, pm_r = model.unity_gain(_loop_params(tz_ota=1 / (2 * np.pi * fc)))
    _, pm_l = model.unity_gain(_loop_params(tz_ota=-1 / (2 * np.pi * 3 * fc)))
    assert pm_r < 90 < pm_l
    with pytest.raises(MeasureError):
        model.unity_gain(_loop_params(gm_ota=1e-20))                  # never above 1 in the range


def test_ota_sweep_without_a_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        model._one_sweep(tmp_path / "model_ota_f.raw")
    with pytest.raises(MeasureError):
        model.ota_dd(tmp_path / "model_ota_dd.raw", 8e4)


def test_missing_garbled_or_truncated_files_are_refused(tmp_path):
    with pytest.raises(MeasureError):
        model.fit_blocks(tmp_path, 1.8)                    # nothing there
    _ngspice(tmp_path, "two_pole_writer.cir", outfile="model_core_i.raw")
    with pytest.raises(MeasureError):
        model.fit_blocks(tmp_path, 1.8)                    # a core run of the wrong polarity, no other run
    (tmp_path / "bad.raw").write_bytes(b"Title: x\nNo. Variables: 3\nNo. Points: 9\nBinary:\n\x00\x01garbage")
    with pytest.raises(MeasureError):
        model._diff(tmp_path / "bad.raw", "v(tp)", "v(tn)")
    (tmp_path / "cut.raw").write_bytes((tmp_path / "model_core_i.raw").read_bytes()[:-64])
    with pytest.raises(MeasureError):
        model._diff(tmp_path / "cut.raw", "v(tp)", "v(tn)")
    with pytest.raises(MeasureError):
        model._diff(tmp_path / "model_core_i.raw", "v(op)", "v(on)")   # no such trace


def test_a_model_loaded_at_start_up_is_refused(tmp_path):
    model.check_startup(None)
    model.check_startup(tmp_path)                                     # no start-up file
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nosdi '/x/other.osdi'\n")
    model.check_startup(tmp_path)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nosdi '/x/build/boltrx_rx.osdi'\n")
    with pytest.raises(MeasureError):
        model.check_startup(tmp_path)


def test_verilog_a_comparator_meets_its_hysteresis_and_delay(tmp_path):
    if not shutil.which("openvaf"):
        pytest.fail("openvaf is not installed")
    osdi = model.compile_model(ROOT, tmp_path)
    tau_d = model.delay_pole(9e-9, 0.03, 0.5e-9)
    _ngspice(tmp_path, "model_cmp.cir", osdi=osdi, outfile="c.raw", tau_d=tau_d)
    data = model.raw.read(tmp_path / "c.raw", ["xa", "v(rxa)", "xb", "v(rxb)"])
    t = data["time"]
    settled = t > 1e-6                       # A's latch leaves its middle state as x first falls
    assert model.hysteresis(t[settled], data["xa"][settled], data["v(rxa)"][settled], 0.9) == pytest.approx(0.030, rel=0.03)
    late = t > 1.5e-6                        # B's edges: x crosses 0 at 2 and 3 us
    assert model.delay(t[late], data["xb"][late], data["v(rxb)"][late], 0.9) == pytest.approx(9e-9, rel=0.05)


def test_noise_sigma_matches_the_rx_bench_sizing():
    # 5.3 nA rms over 10 MHz plus the shot noise of 10 uA, held 10 ns: the rx bench's 17 nA
    assert model.noise_sigma(5.3e-9) == pytest.approx(17.0e-9, rel=0.02)
    # twice the circuit noise is not twice the sigma: the shot noise stays
    assert model.noise_sigma(10.6e-9) == pytest.approx(math.sqrt((10.6e-9 ** 2 / 1e7 + 2 * 1.602e-19 * 1e-5) / 2e-8))


def test_input_noise_of_a_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.input_noise(tmp_path / "model_core_n.raw")


def test_dummy_capacitance_without_runs_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.dummy_capacitance(tmp_path)


def test_ota_fit_without_a_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.ota_fit(tmp_path / "model_ota.raw")
