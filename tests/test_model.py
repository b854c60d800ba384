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


def test_verilog_a_model_follows_its_equations(tmp_path):
    if not shutil.which("openvaf"):
        pytest.fail("openvaf is not installed")
    osdi = model.compile_model(ROOT, tmp_path)
    _ngspice(tmp_path, "model_ac.cir", osdi=osdi, outfile="m.raw")
    f, h = model._diff(tmp_path / "m.raw", "v(op)", "v(on)")
    s = 2j * np.pi * f
    expect = _second_order(f, -1e5, 40e6, 0.6) * 10 / (1 + s / (2 * np.pi * 70e6))
    band = (f >= 1e6) & (f <= 2e8)
    assert np.abs(h[band]) == pytest.approx(np.abs(expect[band]), rel=0.005)
    assert np.all(np.real(h[f <= 2e6]) < 0)               # more light -> op - on falls
    assert model.bandwidth(f, h) == pytest.approx(model.bandwidth(f, expect), rel=0.01)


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
