"""boltrx.tia_loop: the loop broken inside the extracted core's copy, and the margin's arithmetic."""

import math
from pathlib import Path

import numpy as np
import pytest

from boltrx import MeasureError
from boltrx.tia_loop import break_core, loop_gain, phase_margin

CASE = Path(__file__).parent / "cases" / "tia_loop_core.spice"


def test_only_the_gates_on_pd_in_move():
    text, moved = break_core(CASE.read_text())
    assert moved == 2
    lines = text.splitlines()
    assert "X0 x gin vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.35" in lines
    assert "X1 vssa gin x vssa sky130_fd_pr__nfet_01v8 w=6 l=0.35" in lines
    # the sink's drain, R_F, C_F and the wire stay on pd_in; the fda is untouched
    assert "X2 pd_in vg s vssa sky130_fd_pr__nfet_01v8 w=10 l=2" in lines
    assert "X3 tp pd_in vssa sky130_fd_pr__res_high_po_0p35 l=25.25" in lines
    assert "Cw1 pd_in vssa 2.7e-14" in lines
    assert "X0 outp inp vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1" in lines
    # the probe sits inside the core, before its .ends
    ends = [n for n, line in enumerate(lines) if line.startswith(".ends")]
    assert lines.index("VT gin pd_in dc 0 ac 1") < ends[0]
    assert lines.index("IT 0 pd_in dc 0 ac 0") < ends[0]


def test_refuses_a_netlist_without_the_core():
    with pytest.raises(MeasureError, match="no subcircuit core"):
        break_core(".subckt fda a b\n.ends\n")


def test_refuses_a_core_with_no_gate_on_pd_in():
    text = CASE.read_text().replace("x pd_in vssa vssa", "x q vssa vssa").replace("vssa pd_in x", "vssa q x")
    with pytest.raises(MeasureError, match="no transistor"):
        break_core(text)


def test_refuses_an_unended_core():
    text = CASE.read_text().split(".ends")[0]
    with pytest.raises(MeasureError, match="no .ends"):
        break_core(text)


def test_margin_of_a_two_pole_loop():
    # T = A / ((1 + s/p1)(1 + s/p2)): A = 100, poles at 1 MHz and 1 GHz; its unity crossing
    # and phase there by hand
    f = np.logspace(3, 10, 2001)
    s = 2j * np.pi * f
    t = 100 / ((1 + s / (2 * np.pi * 1e6)) * (1 + s / (2 * np.pi * 1e9)))
    pm, fc, t0 = phase_margin(f, t)
    w = 2 * np.pi * fc
    assert abs(100 / abs((1 + 1j * w / (2 * np.pi * 1e6)) * (1 + 1j * w / (2 * np.pi * 1e9))) - 1) < 0.01
    expect = 180 - math.degrees(math.atan(fc / 1e6) + math.atan(fc / 1e9))
    assert abs(pm - expect) < 0.2
    assert abs(t0 - 100) < 0.1


def test_tian_arithmetic_recovers_a_known_loop():
    # with Tv = Ti = T', Tian's T = (Ti*Tv - 1)/(Ti + Tv + 2) is (T'^2 - 1)/(2T' + 2) = (T' - 1)/2;
    # the runs' raw quantities that give Tv = Ti = T': v(in) = -T' v(gin), and i_f = 1/(1 + T')
    # through the probe (i(VT) = -i_f)
    tp = np.array([201.0 + 0j, 21.0 + 5j])
    v_gin = np.ones(2)
    v_in = -tp * v_gin
    i_f = 1 / (1 + tp)                      # Ti = (1 - i_f)/i_f = T'
    t = loop_gain(v_in, v_gin, -i_f)
    assert np.allclose(t, (tp - 1) / 2)


def test_no_loop_and_no_crossing_are_refused():
    f = np.logspace(3, 6, 10)
    with pytest.raises(MeasureError, match="no loop"):
        phase_margin(f, np.full(10, 0.5 + 0j))
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(f, np.full(10, 5.0 + 0j))
