"""The receiver's Verilog-A model (model/boltrx_rx.va): its parameters fitted from block
simulations of the transistors at this corner, its bandwidth compared with the transistors',
and its rxd decoded on the rx pattern.

A command bench (signoff runs it once a corner, in $SIGNOFF_DIR, with the corner's model header
$SIGNOFF_HEADER and the blocks' netlist $SIGNOFF_NETLIST). Steps, each one ngspice run in the
run folder, each raw file read back through boltrx.raw:
1. Block simulations of the transistors:
   - core: the tia_ac circuit (core with the 0.57 pF photodiode at 10 uA background, the fda as
     its load), at trim code 3 as in the receiver's benches. 1 A of AC into pd_in gives
     Z(f) = (tp - tn) / I, fitted as -R_T / (1 + s/(w0*q) + s^2/w0^2) (least squares of 1/Z,
     each frequency by its relative error) from 100 kHz up to 1.5 x its -3 dB frequency; 1 V of
     AC on the sink's gate gives gm_sink = |tp - tn| / (R_T * V) at 100 kHz; 1 V of AC on pd_ret
     gives the dummy array's capacitance at this corner, c_dum = |tn| / (w * |tp / I|) at
     100 kHz (the dummy TIA is the signal one's twin, so tp / I is its transimpedance too);
     .noise of tia_noise's circuit (the same core with the offset loop closed on transistors,
     placed beside it in the same deck) with its pd_in source as input gives the input-referred
     noise over 10 kHz-10 MHz, which sizes the seeded noise current of step 3 as the rx bench
     sizes its own.
   - fda: the fda alone, inputs through 5 kohm (the TIA's output resistance) at the TIA's
     output CM, outputs loaded by 70 fF each (the comparator's and the ota's inputs with the
     wire, as in tia_ac): A / (1 + s/wp), A its level at 100 kHz, wp from its phase by least
     squares up to 1.5 x its -3 dB frequency.
   - ocl_ota, slow mode, alone: inputs at 1.0 V CM through 5 kohm and an ammeter each, vg
     on 0.6 pF (the sink's gate), the DC loop closed in the bench (the inputs' difference is
     vd - 0.1 * (vg - 0.8 V), a corner near 60 Hz). At 2 kHz, what flows in through inn (op)
     flows in R_s into the summing node X and on through C_int (the amplifier's input takes
     none), so C_int = |i(inn)| / (w |vg - X|), the current through C_int over the voltage
     across it; the integrator is vg = (on - op) Gm / (s C_int), so Gm = w C_int |vg| / |inp - inn|.
   - comparator: input +-0.15 V with 10 ns edges (delay from the input's zero crossing to out
     at vddd/2, mean of six edges) and a +-60 mV triangle (hysteresis from the trip points).
     The model's latch keeps m_latch = 10 and tau_l = 0.5 ns; its delay pole tau_d is found by
     integrating the latch and the pole on the same 10 ns edge (model_delay) until the model's
     delay equals the transistors'.
   - the reference: the whole receiver on transistors (benches/trim_bench.inc: boltrx.sp with
     every leaf block, the loop closed in slow mode, 10 uA background, trim code 3), 1 A of AC
     into pd_in: (op - on) / I.
2. The model's AC in the same photodiode bench (0.57 pF and 100 Mohm from pd_in to pd_ret, rxd
   into a kit inverter and 100 fF): (op - on) / I. The bandwidth of each is the
   -3 dB frequency of |(op - on) / I| above 1 MHz against its 1 MHz level, so the figure is the
   signal path from photocurrent to the fda output, the loop's high-pass corner (tens of kHz)
   well below. bw_err_pct = |bw_model - bw_transistors| / bw_transistors * 100.
3. The model's transient with the rx pattern (10 uA + 0.3 uA pp, 52 us) plus a seeded noise
   current (trrandom over 10 ns steps, an estimate: this corner's .noise of the core plus the
   background's shot noise 2qI, as in the rx bench). The model starts settled: its operating point is the closed loop at the pattern's
   first level. Its rxd is decoded by boltrx.rx with the enable taken at t = 0, so the steady
   window runs from 20 us to the end, as in rx. decode_errors counts wrong cells there.
The model is compiled here, from model/boltrx_rx.va into the run folder, and loaded by each
model deck (pre_osdi); a start-up file that loads another copy of it is refused, since ngspice
would take that one. The DC levels (v_in, v_t0, v_cm, vt_sink) keep their defaults: no figure here depends on them.
The core in every deck is the one the bench's cell list gives (the drawn core's extracted netlist
once it is drawn; core_source reads which, and the run prints it). The fitted parameters, the
core's input noise and the seeded noise's sigma are written to model_params.json in the run
folder, from which the long records on the model (scripts/records.py) take this corner's model.
Prints the fitted parameters as information lines, then bw_err_pct and decode_errors once each.
Any failed run, missing or unreadable file or unmeasurable figure exits non-zero.
"""

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, command, raw, rx
from .edges import crossings
from .trim import OPTRAN, check_ops, environment, op_print, run_ngspice

C_PD = 0.57e-12
F_REF = 1e6                 # the level against which the bandwidth is read
I_BG = 10e-6                # background of the pattern, A
DT_N = 10e-9                # the seeded noise current's step, s (as in the rx bench)
F_C = 1e5                   # where c_dum and gm_sink are read, Hz
F_OTA = 2e3                 # where the ota's Gm and C_int are read, Hz (its bench loop: ~60 Hz)
VA_SOURCE = "model/boltrx_rx.va"
PATTERN = "benches/rx_pattern.sp"
CMP_EDGE = 10e-9            # comparator bench: input edge, s
CMP_SWING = 0.3             # and its differential swing, V
M_LATCH = 10                # the model's latch loop gain k*a
TAU_L = 0.5e-9              # the model's latch time constant, s


# ---------------------------------------------------------------------------------------------
# Fitting arithmetic

def _omega(f):
    return 2 * np.pi * np.asarray(f, float)


def bandwidth(f, h, f_ref=F_REF):
    """The -3 dB frequency of |h| above f_ref against |h(f_ref)|, log-interpolated."""
    f, mag = np.asarray(f, float), np.abs(np.asarray(h, complex))
    if len(f) < 3 or f_ref < f[0] or f_ref > f[-1]:
        raise MeasureError(f"the sweep ({len(f)} points) does not hold {f_ref:g} Hz")
    ref = np.interp(np.log(f_ref), np.log(f), mag)
    if not ref > 0:
        raise MeasureError("the response is zero at the reference frequency")
    norm = mag / ref
    above = np.nonzero((f > f_ref) & (norm < 1 / math.sqrt(2)))[0]
    if len(above) == 0:
        raise MeasureError(f"the response never falls 3 dB below its {f_ref:g} Hz level")
    j = above[0]
    x0, x1 = math.log(f[j - 1]), math.log(f[j])
    y0, y1 = 20 * math.log10(norm[j - 1]), 20 * math.log10(norm[j])
    return math.exp(x0 + (-10 * math.log10(2) - y0) * (x1 - x0) / (y1 - y0))


def bw_err_pct(bw_model, bw_ref):
    if not (bw_ref > 0 and bw_model > 0):
        raise MeasureError("a bandwidth is not positive")
    return abs(bw_model - bw_ref) / bw_ref * 100


def _band(f, f_lo, f_hi):
    keep = (np.asarray(f) >= f_lo) & (np.asarray(f) <= f_hi)
    if np.count_nonzero(keep) < 3:
        raise MeasureError(f"fewer than three points between {f_lo:g} and {f_hi:g} Hz to fit")
    return keep


def _weighted_lstsq(rows_re, rows_im, y):
    """Least squares of the complex equations rows . c = y (rows split into the real and the
    imaginary parts of each equation), each weighted by 1/|y| so that every frequency counts
    by its relative error."""
    wt = 1 / np.abs(y)
    a = np.vstack([rows_re * wt[:, None], rows_im * wt[:, None]])
    b = np.concatenate([np.real(y) * wt, np.imag(y) * wt])
    c, *_ = np.linalg.lstsq(a, b, rcond=None)
    return c


def _fit_band(f, h, f_lo, f_hi):
    """The arrays and the mask of the fit's band: f_lo..f_hi, f_hi by default 1.5 x the -3 dB
    frequency against f_lo. A zero of the response inside the band is refused."""
    f, h = np.asarray(f, float), np.asarray(h, complex)
    if f_hi is None:
        f_hi = 1.5 * bandwidth(f, h, f_lo)
    keep = _band(f, f_lo, f_hi)
    if np.any(h[keep] == 0):
        raise MeasureError("the response is zero inside the fit's band")
    return f, h, keep


def fit_two_pole(f, h, f_lo=1e5, f_hi=None):
    """(gain, f0, q) of h = gain / (1 + s/(w0*q) + s^2/w0^2): least squares of
    1/h = c0 + c1*s + c2*s^2 over f_lo..f_hi (default 1.5 x the -3 dB frequency against
    f_lo), so gain = 1/c0 (real, with its sign), w0 = sqrt(c0/c2), q = sqrt(c0*c2)/c1."""
    f, h, keep = _fit_band(f, h, f_lo, f_hi)
    w = _omega(f[keep])
    x = w / w.max()                              # scaled: c1' = c1*wmax, c2' = c2*wmax^2
    zero = np.zeros_like(x)
    c0, c1, c2 = _weighted_lstsq(np.column_stack([np.ones_like(x), zero, -x ** 2]),
                                 np.column_stack([zero, x, zero]), 1 / h[keep])
    c1, c2 = c1 / w.max(), c2 / w.max() ** 2
    if c0 == 0 or not (c1 / c0 > 0 and c2 / c0 > 0):
        raise MeasureError(f"the response is not a stable two-pole one (c0 {c0:.3g}, c1 {c1:.3g}, c2 {c2:.3g})")
    w0 = math.sqrt(c0 / c2)
    return float(1 / c0), w0 / (2 * math.pi), float(math.sqrt(c0 * c2) / abs(c1))


def fit_one_pole(f, h, f_lo=1e5, f_hi=None):
    """(gain, fp) of h = gain / (1 + s/wp): gain is h at f_lo (real, with its sign), and
    Im(gain/h) = w/wp fitted by least squares over f_lo..f_hi (default 1.5 x the -3 dB
    frequency against f_lo). The gain is not fitted: a block with more than one pole would
    bend it."""
    f, h, keep = _fit_band(f, h, f_lo, f_hi)
    gain = float(np.real(h[keep][0]))
    w, y = _omega(f[keep]), np.imag(gain / h[keep])
    inv = float(np.dot(w, y) / np.dot(w, w))
    if gain == 0 or not inv > 0:
        raise MeasureError("the response has no stable pole in the fit's band")
    return gain, 1 / inv / (2 * math.pi)


def two_pole_poles(f0, q):
    """The two poles (complex, rad/s) of 1 / (1 + s/(w0*q) + s^2/w0^2)."""
    w0 = 2 * math.pi * f0
    return tuple(np.roots([1 / w0 ** 2, 1 / (w0 * q), 1]))


def hysteresis(time, vin, out, vth):
    """Full width of the hysteresis, V: the input at out's first rising edge less the input at
    its first falling edge after it (a slow triangle drives vin)."""
    t, d = crossings(time, out, vth)
    ups, downs = t[d > 0], t[d < 0]
    if len(ups) == 0 or len(downs[downs > ups[0]]) == 0:
        raise MeasureError("the comparator's output did not switch both ways on the triangle")
    v_up = np.interp(ups[0], time, vin)
    v_dn = np.interp(downs[downs > ups[0]][0], time, vin)
    if not v_up > v_dn:
        raise MeasureError(f"no hysteresis: trips at {v_up * 1e3:.1f} and {v_dn * 1e3:.1f} mV")
    return float(v_up - v_dn)


def delay(time, vin, out, vth):
    """Mean delay from each zero crossing of vin to the next edge of out, s."""
    t_in, _ = crossings(time, vin, 0.0)
    t_out, _ = crossings(time, out, vth)
    if len(t_in) < 2 or len(t_out) != len(t_in):
        raise MeasureError(f"{len(t_in)} input crossings against {len(t_out)} output edges")
    lags = t_out - t_in
    if np.any(lags <= 0) or np.any(lags > 100e-9):
        raise MeasureError("an output edge does not follow its input crossing within 100 ns")
    return float(np.mean(lags))


def latch_constants(hyst, m_latch):
    """(a, k) of the model's latch y = tanh(k*(x + a*y)) with k*a = m_latch: its fold, at
    y* = sqrt(1 - 1/m), lies at x = +-(a*y* - atanh(y*)/k), set equal to hyst/2 (as in the
    Verilog-A source)."""
    ys = math.sqrt(1 - 1 / m_latch)
    a = hyst / 2 / (ys - math.atanh(ys) / m_latch)
    return a, m_latch / a


def model_delay(tau_d, hyst, tau_l, m_latch=M_LATCH, edge=CMP_EDGE, swing=CMP_SWING, dt=5e-12):
    """The model comparator's delay, s: x ramps from -swing/2 to +swing/2 in `edge`, crossing 0
    at t = 0; the latch (tau_l*dy/dt = tanh(k*(x + a*y)) - y, from its low state) and the delay
    pole (tau_d*dz/dt = y - z) are integrated (RK4) until z crosses 0, where the driver's
    output crosses vddd/2."""
    a, k = latch_constants(hyst, m_latch)
    dt = min(dt, tau_d / 5, tau_l / 5)
    t, y = -edge / 2 - 5 * tau_l, -1.0
    for _ in range(200):                                  # the low state at x = -swing/2
        y = math.tanh(k * (-swing / 2 + a * y))
    z = y

    def slope(t, y, z):
        x = max(-swing / 2, min(swing / 2, t * swing / edge))
        return (math.tanh(k * (x + a * y)) - y) / tau_l, (y - z) / tau_d

    stop = edge + 20 * (tau_d + tau_l)
    while t < stop:
        k1 = slope(t, y, z)
        k2 = slope(t + dt / 2, y + dt / 2 * k1[0], z + dt / 2 * k1[1])
        k3 = slope(t + dt / 2, y + dt / 2 * k2[0], z + dt / 2 * k2[1])
        k4 = slope(t + dt, y + dt * k3[0], z + dt * k3[1])
        y2 = y + dt / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        z2 = z + dt / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        if z2 >= 0 > z:
            return t + dt * (-z) / (z2 - z)
        t, y, z = t + dt, y2, z2
    raise MeasureError("the model's comparator never switched")


def delay_pole(tpd, hyst, tau_l, m_latch=M_LATCH, edge=CMP_EDGE, swing=CMP_SWING):
    """tau_d of the model's delay pole that makes model_delay equal tpd (bisection): the
    trip-point lag hyst/2 / (swing/edge) and the latch's own time count in it."""
    lo, hi = tau_l / 10, 2 * tpd
    if model_delay(lo, hyst, tau_l, m_latch, edge, swing) >= tpd:
        raise MeasureError(f"a delay of {tpd * 1e9:.2f} ns leaves no room for the delay pole")
    if model_delay(hi, hyst, tau_l, m_latch, edge, swing) < tpd:
        raise MeasureError(f"a delay of {tpd * 1e9:.2f} ns is beyond the delay pole's reach")
    for _ in range(40):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if model_delay(mid, hyst, tau_l, m_latch, edge, swing) < tpd else (lo, mid)
    return (lo + hi) / 2


def pole_text(p):
    """A pole (rad/s) as its frequency in MHz: real, or a complex one's real and imaginary part."""
    p = complex(p) / (2 * math.pi * 1e6)
    if abs(p.imag) < 1e-9 * abs(p):
        return f"{abs(p.real):.2f} MHz"
    return f"({abs(p.real):.2f} +- j{abs(p.imag):.2f}) MHz"


# ---------------------------------------------------------------------------------------------
# Decks

def _head(title, header, netlist, root):
    # The netlist holds the core (the bench's cell list names it) as signoff gives it: its
    # extracted netlist once drawn. spice/core.sp is not included, so no second definition
    # of the core can stand beside it.
    return [title, f'.include "{header}"', f'.include "{netlist}"']


def core_deck(root, header, netlist):
    """The tia_ac circuit (benches/core_fixture.inc, vg's stand-in) at trim code 3, with 1 A of
    AC into pd_in, then 1 V of AC in the sink's gate line, then 1 V of AC on pd_ret; beside it,
    as its own circuit, tia_noise's (core_fixture_loop, the offset loop closed on transistors)
    for the .noise, so the seeded noise holds the ota's noise at vg as rx's does."""
    return "\n".join(_head("boltrx model: core AC with the photodiode", header, netlist, root) + [
        f'.include "{root}/benches/core_fixture.inc"',
        "XF tp tn core_fixture code2=0 code1=1 code0=1",
        "XL tpl tnl core_fixture_loop code2=0 code1=1 code0=1",
        ".control", "set num_threads=1",
        "ac dec 50 100k 1g", "write model_core_i.raw v(tp) v(tn)",
        "alter @i.xf.iph[acmag] = 0", "alter @v.xf.vvg[acmag] = 1",
        f"ac lin 1 {F_C:g} {F_C:g}", "write model_core_g.raw v(tp) v(tn)",
        "alter @v.xf.vvg[acmag] = 0", "alter @v.xf.vr[acmag] = 1",
        f"ac lin 1 {F_C:g} {F_C:g}", "write model_core_r.raw v(tp) v(tn)",
        "alter @v.xf.vr[acmag] = 0", "alter @i.xf.iph[acmag] = 1", *op_print("noise", "xl"),
        "noise v(tpl,tnl) i.xl.iph dec 50 10k 10meg 1", "setplot previous",
        "write model_core_n.raw inoise_spectrum",
        ".endc", ".end"]) + "\n"


def fda_deck(root, header, netlist):
    """The fda alone: inputs through 5 kohm at the TIA's output CM (an nfet_01v8 V_GS + 0.2 V),
    70 fF on each output."""
    return "\n".join(_head("boltrx model: fda AC", header, netlist, root) + [
        "Vsup vsup 0 {vdd}", "Rsup vsup vdda 1", "Vssa vssa 0 0",
        "Vben vben 0 {vdd}", "Vdd2 vdig 0 {vddd}", "Rpwr vdig pwr 1k",
        "Iref pbias 0 10u",
        "XMR1 pbias pbias vben vben sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58",
        "XMR2 ib pbias vben vben sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58",
        "Itg vben tg 50u",
        "XMTG tg tg vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58",
        "XRTG tg tcm vssa sky130_fd_pr__res_high_po w=0.35 l=97",
        "Itcm vben tcm 2u", "Ctcm tcm 0 10p",
        "Vdif dd 0 dc 0 ac 1",
        "Eap ap tcm dd 0 0.5", "Ean an tcm dd 0 -0.5",
        "Rsp ap inp 5k", "Rsn an inn 5k",
        "XDUT inp inn outp outn ib pwr vdda vssa fda",
        "Clp outp vssa 70f", "Cln outn vssa 70f",
        ".save v(outp) v(outn)",
        ".control", "set num_threads=1",
        "ac dec 50 100k 2g", "write model_fda.raw v(outp) v(outn)",
        ".endc", ".end"]) + "\n"


def ota_deck(root, header, netlist):
    """ocl_ota in slow mode with the DC loop closed in the bench through a 1000 s low-pass of vg
    (open in AC), its decision input held high (the restoration's current into P): inputs at
    1.0 V CM through 5 kohm and an ammeter each, vg on 0.6 pF; AC at F_OTA."""
    return "\n".join(_head("boltrx model: ocl_ota Gm and C_int", header, netlist, root) + [
        "Vdd vs 0 {vdd}", "Rdd vs vdda 1", "Vddb vddb 0 {vdd}",
        "Irs prs 0 10u",
        "XMRS prs prs vddb vddb sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58",
        "XMOS ib prs vddb vddb sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58",
        "Vpon pons 0 {vddd}", "Rpon pons pon 1k", "Vfoff foff 0 0",
        "Vcm cm 0 1.0", "Vd dd 0 dc 0 ac 1",
        "Rlp vg vgl 1g", "Clp vgl 0 1u",
        "Bp inps 0 v = v(cm) + (v(dd) - (v(vgl) - 0.8))/2",
        "Bn inns 0 v = v(cm) - (v(dd) - (v(vgl) - 0.8))/2",
        "Rps inps inpr 5k", "Rns inns innr 5k", "Vap inpr inp 0", "Van innr inn 0",
        "Cl vg 0 0.6p",
        "XS inp inn vg foff pon ib pon vdda 0 ocl_ota",
        ".save v(inp) v(inn) v(vg) v(xs.x) i(vap) i(van)",
        ".control", "set num_threads=1",
        f"ac lin 1 {F_OTA:g} {F_OTA:g}", "write model_ota.raw v(inp) v(inn) v(vg) v(xs.x) i(vap) i(van)",
        ".endc", ".end"]) + "\n"


def ota_fit(path):
    """(gm_ota, c_int) from the ota deck's AC run: C_int from the current that flows in through
    inn (all of it through C_int) per volt across C_int over w; Gm from vg per volt of the
    inputs' difference, times w C_int."""
    data = raw.read_ac(path, ["v(inp)", "v(inn)", "v(vg)", "v(xs.x)", "i(van)"])
    f = float(np.real(data["frequency"][0]))
    i_int = data["i(van)"][0]
    v_in = data["v(inp)"][0] - data["v(inn)"][0]
    v_c = data["v(vg)"][0] - data["v(xs.x)"][0]
    if abs(f - F_OTA) > 1 or abs(v_in) == 0 or abs(v_c) == 0 or abs(i_int) == 0:
        raise MeasureError(f"{path}: the ota's AC run gives no integrator current at {F_OTA:g} Hz")
    c_int = float(abs(i_int / v_c) / (2 * math.pi * f))
    gm_ota = float(2 * math.pi * f * c_int * abs(data["v(vg)"][0] / v_in))
    if not (20e-9 < gm_ota < 1e-6 and 5e-12 < c_int < 50e-12):
        raise MeasureError(f"Gm {gm_ota * 1e9:.1f} nS and C_int {c_int * 1e12:.2f} pF are no ota integrator")
    return gm_ota, c_int


def cmp_deck(root, header, netlist):
    """The comparator as in cmp_tran: XA on +-0.15 V data with 10 ns edges, XB on a +-60 mV
    triangle (10 us each way), inputs through 7 kohm at 1.0 V CM, out into an inv_1 and 100 fF."""
    te = CMP_EDGE
    cross = [100e-9, 208.6e-9, 317.2e-9, 534.4e-9, 860.2e-9, 968.8e-9]
    pts, level = ["0 -0.15"], -0.15
    for t in cross:
        pts += [f"{t - te / 2:.4e} {level:g}", f"{t + te / 2:.4e} {-level:g}"]
        level = -level
    pts.append(f"1.2e-6 {level:g}")
    return "\n".join(_head("boltrx model: comparator delay and hysteresis", header, netlist, root) + [
        "Vsa vsa 0 {vdd}", "RsupA vsa vdda 1", "Vsd vsd 0 {vddd}", "RsupD vsd vddd 1",
        "Vben vben 0 {vdd}", "Vpwr vpwrs 0 {vddd}", "Rpwr vpwrs pwr 1k",
        "Iref pbias 0 10u",
        "XMR1 pbias pbias vben vben sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58",
        "XMR2 iba pbias vben vben sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58",
        "XMR3 ibb pbias vben vben sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58",
        "Vda vda 0 pwl(" + " ".join(pts) + ")",
        "Eap ap vcm vda 0 0.5", "Ean an vcm vda 0 -0.5", "Vcm vcm 0 1.0",
        "Rap ap ainp 7k", "Ran an ainn 7k",
        "XA ainp ainn aout adec iba pwr vdda 0 vddd 0 comparator", "CDA adec 0 10f",
        "XLA aout 0 0 vsd vsd aload sky130_fd_sc_hd__inv_1", "CLA aout 0 100f",
        "Vdb vdb 0 pwl(0 -0.06 10u 0.06 20u -0.06)",
        "Ebp bp vcm vdb 0 0.5", "Ebn bn vcm vdb 0 -0.5",
        "Rbp bp binp 7k", "Rbn bn binn 7k",
        "XB binp binn bout bdec ibb pwr vdda 0 vddd 0 comparator", "CDB bdec 0 10f",
        "XLB bout 0 0 vsd vsd bload sky130_fd_sc_hd__inv_1", "CLB bout 0 100f",
        ".control", "set num_threads=1",
        "save ainp ainn aout", "tran 0.05n 1.2u",
        "let adiff = v(ainp) - v(ainn)", "write model_cmp_d.raw adiff v(aout)",
        "reset", "save binp binn bout", "tran 5n 20u 0 5n",
        "let bdiff = v(binp) - v(binn)", "write model_cmp_h.raw bdiff v(bout)",
        ".endc", ".end"]) + "\n"


def ref_deck(root, header, netlist):
    """The whole receiver on transistors, 1 A of AC into pd_in. Its operating point as the trim
    search finds its own (boltrx.trim: the loop's DC problem has a second solution, so a 60 us
    transient op alone), printed for boltrx.trim.check_ops."""
    return "\n".join(_head("boltrx model: the receiver's AC on transistors", header, netlist, root) + [
        f'.include "{root}/spice/boltrx.sp"', f'.include "{root}/benches/trim_bench.inc"',
        ".control", "set num_threads=1", OPTRAN,
        "alter @iac[acmag] = 1", *op_print("ref"),
        "ac dec 50 100k 1g", "write model_ref.raw v(xrx.op) v(xrx.on) v(xrx.tp) v(xrx.tn)",
        ".endc", ".end"]) + "\n"


def model_card(params):
    return ".model rxm boltrx_rx " + " ".join(f"{k}={v:.6g}" for k, v in params.items())


def _model_bench(osdi, params):
    return ["VD vddd 0 {vddd}", "VR pd_ret 0 {vdd}",
            f"CPD pd_in pd_ret {C_PD:g}", "RPD pd_in pd_ret 100meg",
            "N1 pd_in pd_ret tp tn op on vg rxd vddd 0 rxm",
            "XLD rxd 0 0 vddd vddd nld sky130_fd_sc_hd__inv_1", "CLD rxd 0 100f", "CNL nld 0 2f",
            model_card(params)]


def model_ac_deck(root, header, netlist, osdi, params):
    return "\n".join(_head("boltrx model: the model's AC", header, netlist, root) + _model_bench(osdi, params) + [
        "IAC pd_ret pd_in dc 10u ac 1",
        ".control", f"pre_osdi {osdi}", "set num_threads=1",
        "ac dec 50 100k 1g", "write model_ac.raw v(op) v(on)",
        ".endc", ".end"]) + "\n"


def model_tran_deck(root, header, netlist, osdi, params, sig_n):
    return "\n".join(_head("boltrx model: the model on the rx pattern", header, netlist, root) + _model_bench(osdi, params) + [
        f'.include "{root}/{PATTERN}"',
        "XPH pd_in pd_ret rx_photocurrent",
        f"INZ pd_ret pd_in dc 0 trrandom(2 {DT_N:g} 0 {sig_n:g} 0)",
        ".control", f"pre_osdi {osdi}", "set num_threads=1",
        "tran 0.1n 52u 0 0.5n", "write model_tran.raw v(rxd)",
        ".endc", ".end"]) + "\n"


# ---------------------------------------------------------------------------------------------
# Reading the runs

def _diff(path, p, n):
    data = raw.read_ac(path, [p, n])
    return data["frequency"], data[p] - data[n]


def _one(path, name):
    data = raw.read_ac(path, [name])
    return data["frequency"][0], data[name][0]


def dummy_capacitance(folder):
    """c_dum from the core's runs: |tn| per volt on pd_ret over w * |tp / I| (the dummy TIA's
    transimpedance, its twin's) at F_C."""
    data = raw.read_ac(folder / "model_core_i.raw", ["v(tp)"])
    z_tp = abs(np.interp(F_C, data["frequency"], np.abs(data["v(tp)"])))
    fr, tn = _one(folder / "model_core_r.raw", "v(tn)")
    if z_tp == 0 or abs(fr - F_C) > 1:
        raise MeasureError("the core's runs give no transimpedance at 100 kHz for c_dum")
    c_dum = float(abs(tn) / (2 * math.pi * F_C * z_tp))
    if not 0.3e-12 < c_dum < 1.0e-12:
        raise MeasureError(f"c_dum = {c_dum * 1e12:.3f} pF is no dummy array of 0.46-0.67 pF")
    return c_dum


def input_noise(path):
    """Input-referred rms noise (A) of a .noise run's inoise_spectrum over its whole sweep."""
    data = raw.read(path, ["inoise_spectrum"], axis="frequency")
    f, s = np.real(data["frequency"]), np.abs(data["inoise_spectrum"])
    if len(f) < 10:
        raise MeasureError(f"{path}: too few noise points")
    return float(math.sqrt(np.sum((s[1:] ** 2 + s[:-1] ** 2) / 2 * np.diff(f))))


def noise_sigma(in_rms, i_bg=I_BG, band=10e6, dt=DT_N):
    """Sigma of a Gaussian held for dt whose one-sided density 2*sigma^2*dt equals the circuit's
    input noise density (in_rms over band) plus the background's shot noise 2*q*I."""
    density = in_rms ** 2 / band + 2 * 1.602e-19 * i_bg
    return math.sqrt(density / (2 * dt))


def fit_blocks(folder, vddd):
    """(parameters, comparator delay, fda -3 dB) from the block runs' raw files in folder."""
    f, z = _diff(folder / "model_core_i.raw", "v(tp)", "v(tn)")
    r_t, f0, q = fit_two_pole(f, z)
    if not r_t < 0:
        raise MeasureError("tp - tn rises with the photocurrent: the core's polarity is wrong")
    z100 = abs(np.interp(F_C, f, np.abs(z)))
    _, g = _diff(folder / "model_core_g.raw", "v(tp)", "v(tn)")
    gm_sink = float(abs(g[0]) / z100)
    c_dum = dummy_capacitance(folder)
    in_rms = input_noise(folder / "model_core_n.raw")
    f, a = _diff(folder / "model_fda.raw", "v(outp)", "v(outn)")
    a_fda, fp = fit_one_pole(f, a)
    bw_fda = bandwidth(f, a, 1e5)
    if not a_fda > 0:
        raise MeasureError("the fda inverts: outp - outn against inp - inn")
    gm_ota, c_int = ota_fit(folder / "model_ota.raw")
    d = raw.read(folder / "model_cmp_d.raw", ["adiff", "v(aout)"])
    h = raw.read(folder / "model_cmp_h.raw", ["bdiff", "v(bout)"])
    hyst = hysteresis(h["time"], h["bdiff"], h["v(bout)"], vddd / 2)
    tpd = delay(d["time"], d["adiff"], d["v(aout)"], vddd / 2)
    tau_l = TAU_L
    params = {"r_t": -r_t, "f0": f0, "q": q, "c_dum": c_dum, "gm_sink": gm_sink,
              "a_fda": a_fda, "fp_fda": fp, "gm_ota": gm_ota, "c_int": c_int,
              "hyst": hyst, "m_latch": M_LATCH, "tau_l": tau_l, "tau_d": delay_pole(tpd, hyst, tau_l)}
    return params, tpd, bw_fda, in_rms


def core_source(netlist):
    """'extracted' or 'schematic': how the netlist that signoff gives this bench holds the core
    (signoff heads an extracted cell with a comment line '* core, extracted by ...')."""
    lines = Path(netlist).read_text().splitlines()
    for n, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == "core":
            above = lines[n - 1].lower() if n else ""
            return "extracted" if above.startswith("* core, extracted") else "schematic"
    raise MeasureError(f"{netlist} holds no subcircuit core: the bench's cell list must name it")


def write_card(folder, params, in_rms, sig_n, source):
    """model_params.json in the run folder: the fitted parameters, the core's input noise and
    the seeded noise's sigma, for the long records on the model (scripts/records.py)."""
    card = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "core": source, "params": params,
            "in_rms": in_rms, "sig_n": sig_n, "dt_n": DT_N}
    (folder / "model_params.json").write_text(json.dumps(card, indent=1) + "\n")


def check_startup(init_dir):
    """ngspice takes a model type from the first library that defines it: an OSDI library of
    this model loaded by the start-up file (signoff's [spice] osdi) would stand in for the one
    compiled here from the source, however old it is. Refuse that."""
    if not init_dir:
        return
    path = Path(init_dir) / ".spiceinit"
    if path.is_file():
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0].lower() in ("osdi", "pre_osdi") and "boltrx_rx" in line:
                raise MeasureError(f"{path} loads {line.split(None, 1)[1]}: that copy of the model would "
                                   "take the place of the one this bench compiles from model/boltrx_rx.va")


def compile_model(root, folder):
    if not shutil.which("openvaf"):
        raise MeasureError("openvaf is not installed")
    osdi = folder / "boltrx_rx.osdi"
    done = subprocess.run(["openvaf", str(Path(root) / VA_SOURCE), "-o", str(osdi)],
                          capture_output=True, text=True)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not osdi.is_file():
        raise MeasureError(f"openvaf failed on {VA_SOURCE}; see {folder / 'openvaf.log'}")
    return osdi


def decode(folder, vddd, root):
    d = raw.read(folder / "model_tran.raw", ["v(rxd)"])
    t = d["time"]
    en = np.where(np.arange(len(t)) == 0, 0.0, vddd)      # enable at t = 0: the model starts settled
    transitions, end = rx.pattern_transitions(rx.read_pwl(Path(root) / PATTERN))
    return rx.figures(t, d["v(rxd)"], en, np.zeros(len(t)), transitions, end, vddd / 2)


def run():
    folder, header, netlist, vddd = environment()
    root = Path.cwd()
    for name, text in (("model_core", core_deck), ("model_fda", fda_deck), ("model_ota", ota_deck),
                       ("model_cmp", cmp_deck), ("model_ref", ref_deck)):
        (folder / f"{name}.sp").write_text(text(root, header, netlist))
        run_ngspice(folder, f"{name}.sp")
    source = core_source(netlist)
    check_ops((folder / "model_core.log").read_text(), ["noise"])
    params, tpd, bw_fda, in_rms = fit_blocks(folder, vddd)
    sig_n = noise_sigma(in_rms)
    write_card(folder, params, in_rms, sig_n, source)
    print(f"model: the TIA pair's parameters come from the core's {source} netlist; the other blocks from their schematics")
    print("model: fitted from this corner's block runs: "
          f"R_T {params['r_t'] / 1e3:.2f} kohm, f0 {params['f0'] / 1e6:.2f} MHz, q {params['q']:.3f}, "
          f"gm_sink {params['gm_sink'] * 1e6:.1f} uS, A_fda {params['a_fda']:.2f} V/V, "
          f"fp_fda {params['fp_fda'] / 1e6:.1f} MHz (its -3 dB {bw_fda / 1e6:.1f} MHz), Gm {params['gm_ota'] * 1e9:.1f} nS, "
          f"C_int {params['c_int'] * 1e12:.2f} pF, hysteresis {params['hyst'] * 1e3:.1f} mV, "
          f"delay {tpd * 1e9:.2f} ns (tau_d {params['tau_d'] * 1e9:.2f} ns), c_dum {params['c_dum'] * 1e12:.3f} pF, "
          f"input noise {in_rms * 1e9:.2f} nA rms (seeded noise sigma {sig_n * 1e9:.1f} nA a {DT_N * 1e9:g} ns step)")
    poles = two_pole_poles(params["f0"], params["q"])
    print("model: TIA poles at " + " and ".join(pole_text(p) for p in poles)
          + f"; loop f_HP = K*Gm/(2*pi*C_int) with K = {params['gm_sink'] * params['r_t'] * params['a_fda']:.1f}: "
          f"{params['gm_sink'] * params['r_t'] * params['a_fda'] * params['gm_ota'] / (2 * math.pi * params['c_int']) / 1e3:.1f} kHz")
    check_startup(os.environ.get("SPICE_USERINIT_DIR"))
    osdi = compile_model(root, folder)
    (folder / "model_ac.sp").write_text(model_ac_deck(root, header, netlist, osdi, params))
    run_ngspice(folder, "model_ac.sp")
    (folder / "model_tran.sp").write_text(model_tran_deck(root, header, netlist, osdi, params, sig_n))
    run_ngspice(folder, "model_tran.sp")
    check_ops((folder / "model_ref.log").read_text(), ["ref"])
    f, h_ref = _diff(folder / "model_ref.raw", "v(xrx.op)", "v(xrx.on)")
    bw_ref = bandwidth(f, h_ref)
    _, h_tia = _diff(folder / "model_ref.raw", "v(xrx.tp)", "v(xrx.tn)")
    fm, h_mod = _diff(folder / "model_ac.raw", "v(op)", "v(on)")
    bw_mod = bandwidth(fm, h_mod)
    ratio = abs(np.interp(F_REF, fm, np.abs(h_mod))) / abs(np.interp(F_REF, f, np.abs(h_ref)))
    print(f"model: photocurrent to op - on, -3 dB against 1 MHz: transistors {bw_ref / 1e6:.2f} MHz "
          f"(tp - tn {bandwidth(f, h_tia) / 1e6:.2f} MHz), model {bw_mod / 1e6:.2f} MHz; "
          f"model/transistor gain at 1 MHz {ratio:.3f}")
    got = decode(folder, vddd, root)
    print(f"model: {got.cells} cells in the steady window (20 us to the end), latency {got.latency_ns:.1f} ns, "
          f"worst pulse-width distortion {got.pwd_pct:.2f} %")
    print(f"bw_err_pct = {bw_err_pct(bw_mod, bw_ref):.2f}")
    print(f"decode_errors = {got.errors}")
    return 0


def main():
    return command("model", run)


if __name__ == "__main__":
    sys.exit(main())
