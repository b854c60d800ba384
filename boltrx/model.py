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
     placed beside it in the same deck) at the fda's outputs (on - op, the comparator's input,
     where tia_noise and the rx bench read it) with its pd_in source as input gives the
     input-referred noise over 10 kHz-10 MHz, which sizes the seeded noise current of step 3 as
     the rx bench sizes its own.
   - fda: the fda alone, inputs through 5 kohm (the TIA's output resistance) at the TIA's
     output CM, outputs loaded by 70 fF each (the comparator's and the ota's inputs with the
     wire, as in tia_ac): A / (1 + s/wp), A its level at 100 kHz, wp from its phase by least
     squares up to 1.5 x its -3 dB frequency.
   - ocl_ota, slow mode, alone: inputs at 1.0 V CM through 5 kohm and an ammeter each, vg
     on 0.6 pF (the sink's gate), the DC loop closed in the bench through a 1000 s low-pass of
     vg (the inputs' difference is vd - (vg low-passed - 0.8 V)), so that AC and transient runs
     see the block open; its decision input decn (vdda level) high at the operating point.
     At 2 kHz, what flows in through inn (op) flows in R_s into the summing node X and on
     through C_int (the amplifier's input takes none), so C_int = |i(inn)| / (w |vg - X|), the
     current through C_int over the voltage across it; the integrator is
     vg = (on - op) Gm / (s C_int), so Gm = w C_int |vg| / |inp - inn|. (C_int alone reads the
     restoration's branches' few per cent as well; the model uses Gm / C_int, read exactly.)
     Swept from 1 kHz to 100 MHz: the amplifier's excess F = vg s C_int / (Gm (on - op)),
     fitted from 100 kHz to 10 MHz as (1 - s tz_ota) / (1 + s/(wo q_ota) + s^2/wo^2) (least
     squares of F (1 + b1 s + b2 s^2) + tz_ota s = 1, each frequency by its relative error):
     the right-half-plane zero of C_int's feed-through to vg (at about gm B / C_int) and the
     pole pair of vg on C_L closed through C_int. It costs the loop 16-19 degrees at its corner
     (F's phase there, on 4c67b96), which the model needs to meet the transistors there.
     In a transient decn rests high, toggles at 1 MHz for 4 periods from 2 us and rests low
     to 20 us: the open integrator's vg is fitted (least squares) as c0 + c1 int HP(d) dt +
     c2 HP(d), d = 1 - 2 decn / vdda, HP the first-order high-pass of time constant tau_dd,
     searched (golden section, 60 steps of log tau) for the least rms; V_dd = -c1 C_int / Gm,
     the restoration's level as an equivalent on - op, and tau_dd both come from this run (the
     toggles set V_dd, the rest after them tau_dd), not from the netlist's values; 0.3 us after
     each edge of decn is left out (the amplifier's settling), and c2 takes the feed-through
     step of each edge. On 4c67b96 this gave V_dd 135.0 / 123.1 / 146.4 mV and tau_dd
     2.97 / 3.56 / 2.39 us at tt / ss / ff (R_D (C_D + C_M) in the netlist: 1.2 Mohm x about
     2.5 pF at tt). ota_dc's dd_mv reads vg's slope from 2 ns after an edge, before the
     amplifier's response to the edge (its feed-through step, of the opposite sign) has passed,
     and so comes out lower: 105.0 mV at tt on 4c67b96 (signoff sim ... ota_dc).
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
   -3 dB frequency of |(op - on) / I| above 1 MHz against its 1 MHz level. The loop's corner
   (0.67-0.85 MHz) lies close below 1 MHz, so the 1 MHz level, and with it the figure, holds
   the loop's phase margin too: the model without the ota's excess had its 1 MHz level 17 %
   below the transistors' and bw_err_pct 44 at tt (a design run of this bench on 7805ffe, with
   C_L at 4 pF). The model/transistor ratio of |(op - on) / I|
   at 0.1, 0.3, 1, 3 and 10 MHz is printed. bw_err_pct = |bw_model - bw_transistors| /
   bw_transistors * 100. In AC the model's decision has no small signal (its operating point
   holds the latch at its middle, where the cubed decision is flat), so the AC holds the loop's
   linear part, as the transistors' AC does with the comparator decided.
   The loop: the model's loop gain from its equations with the fitted parameters (loop_gain:
   T = gm_sink R_T A_fda H_TIA H_fda Gm/(s C_int) F) crosses 1 at f_c, printed with its phase
   margin, to be set beside ocl_loop's fhp_slow_khz and pm_slow_deg on transistors at the same
   corner (ocl_loop breaks the loop in the vg wire, which this bench does not do). On 4c67b96
   (signoff sim ... model and ... ocl_loop at each corner): the model 743.0 / 655.6 / 829.6 kHz
   with 70.1 / 71.3 / 68.8 deg at tt / ss / ff, ocl_loop 761.9 / 668.5 / 853.1 kHz with
   69.8 / 70.8 / 68.9 deg; the model's corner 2-3 % low, as its |(op - on) / I| lies 3 % above
   the transistors' at 100 kHz (a loop gain 3 % low where it is large), its phase margin within
   0.5 deg. The ota's excess takes 15.8-18.5 deg of it: without the excess the model's margin would
   be 87 deg at each corner (loop_gain with tz_ota = 0 and the pole pair far out).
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
RATIO_AT = (0.1e6, 0.3e6, 1e6, 3e6, 10e6)   # where the model's AC is compared with the transistors', Hz
F_EXCESS = (1e5, 1e7)       # the band where the ota's excess is fitted, Hz
DD_T0, DD_F, DD_N = 2e-6, 1e6, 4    # ota deck: decn toggles from 2 us at 1 MHz for 4 periods
DD_STOP = 20e-6             # and is held low after them to 20 us
DD_EDGE = 1e-9              # its edges, s
DD_SKIP = 0.3e-6            # the samples left out of the restoration's fit after each edge, s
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


def poles_text(f0, q):
    """The two poles of 1 / (1 + s/(w0*q) + s^2/w0^2) as text: two real ones, or one complex pair."""
    a, b = two_pole_poles(f0, q)
    if abs(complex(a).imag) > 1e-9 * abs(a):
        return "a complex pair at " + pole_text(a)
    return " and ".join(pole_text(p) for p in (a, b))


def zero_text(tz):
    """The zero of (1 - s*tz) as text: its frequency and half plane."""
    if tz == 0:
        return "no zero"
    return f"zero at {1 / (2 * math.pi * abs(tz)) / 1e6:.2f} MHz ({'right' if tz > 0 else 'left'} half plane)"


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
    for the .noise at its fda's outputs, so the seeded noise holds the ota's noise at vg as rx's
    does."""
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
        "noise v(xl.on,xl.op) i.xl.iph dec 50 10k 10meg 1", "setplot previous",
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
    (open in AC and over the transient): inputs at 1.0 V CM through 5 kohm and an ammeter each,
    vg on 0.6 pF; beside it a lone unit of R_s's resistor with 1 V of AC across it. Its decision input decn (vdda level) is high at the operating point (d = -1);
    AC at F_OTA, then swept from 1 kHz to 100 MHz; then a transient in which decn is held high
    to DD_T0, toggles at DD_F for DD_N periods (low first) and is held low (d = +1) to DD_STOP."""
    edges, level = [], 1
    for n in range(2 * DD_N):
        t = DD_T0 + n / (2 * DD_F)
        edges += [f"{t:.6e} {{vdd*{level}}}", f"{t + DD_EDGE:.6e} {{vdd*{1 - level}}}"]
        level = 1 - level
    return "\n".join(_head("boltrx model: ocl_ota Gm and C_int, its excess, the restoration", header, netlist, root) + [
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
        "Vdn dn 0 pwl(0 {vdd} " + " ".join(edges) + ")",
        "XS inp inn vg foff dn ib pon vdda 0 ocl_ota",
        "Vru ru 0 dc 0 ac 1", "XRU ru 0 0 sky130_fd_pr__res_high_po w=0.35 l=600",
        ".save v(inp) v(inn) v(vg) v(xs.x) i(vap) i(van) i(vru) v(dn) v(vdda)",
        ".control", "set num_threads=1",
        f"ac lin 1 {F_OTA:g} {F_OTA:g}", "write model_ota.raw v(inp) v(inn) v(vg) v(xs.x) i(vap) i(van) i(vru)",
        "ac dec 20 1k 100meg", "write model_ota_f.raw v(inp) v(inn) v(vg)",
        f"tran 2n {DD_STOP:g} 0 5n", "write model_ota_dd.raw v(vg) v(dn) v(vdda)",
        ".endc", ".end"]) + "\n"


def ota_fit(path):
    """(gm_ota, c_int) from the ota deck's AC run: C_int from the current in R_s (inn to the
    summing node X, all of it into C_int; inn's own current also feeds P's R_b) per volt across
    C_int over w, R_s read as a lone unit of the same res_high_po at 0 V (1 V of AC across it,
    i(vru)); Gm from vg per volt of the inputs' difference, times w C_int."""
    data = raw.read_ac(path, ["v(inp)", "v(inn)", "v(vg)", "v(xs.x)", "i(vru)"])
    f = float(np.real(data["frequency"][0]))
    if abs(data["i(vru)"][0]) == 0:
        raise MeasureError(f"{path}: the lone R_s unit carries no AC current")
    i_int = (data["v(inn)"][0] - data["v(xs.x)"][0]) * abs(data["i(vru)"][0])
    v_in = data["v(inp)"][0] - data["v(inn)"][0]
    v_c = data["v(vg)"][0] - data["v(xs.x)"][0]
    if abs(f - F_OTA) > 1 or abs(v_in) == 0 or abs(v_c) == 0 or abs(i_int) == 0:
        raise MeasureError(f"{path}: the ota's AC run gives no integrator current at {F_OTA:g} Hz")
    c_int = float(abs(i_int / v_c) / (2 * math.pi * f))
    gm_ota = float(2 * math.pi * f * c_int * abs(data["v(vg)"][0] / v_in))
    if not (20e-9 < gm_ota < 1e-6 and 5e-12 < c_int < 50e-12):
        raise MeasureError(f"Gm {gm_ota * 1e9:.1f} nS and C_int {c_int * 1e12:.2f} pF are no ota integrator")
    return gm_ota, c_int


def ota_excess(f, h, gm_c, f_lo=F_EXCESS[0], f_hi=F_EXCESS[1]):
    """(tz, f0, q) of the ota integrator's excess over Gm/(s C_int): F = h s / gm_c (gm_c =
    Gm/C_int, h = vg / (on - op)) fitted as (1 - s*tz) / (1 + s/(w0*q) + s^2/w0^2) by least
    squares of F (1 + b1 s + b2 s^2) + tz s = 1 over f_lo..f_hi, each frequency by its relative
    error. tz > 0 is a right-half-plane zero at 1/(2 pi tz)."""
    f, h = np.asarray(f, float), np.asarray(h, complex)
    if not gm_c > 0:
        raise MeasureError("the ota's Gm/C_int is not positive")
    keep = _band(f, f_lo, f_hi)
    if np.any(h[keep] == 0):
        raise MeasureError("the ota's response is zero inside the fit's band")
    x = 2j * np.pi * f[keep] / (2 * np.pi * f_hi)          # scaled: s / w_hi
    big_f = h[keep] * 2j * np.pi * f[keep] / gm_c
    wt = 1 / np.abs(big_f)
    a = np.column_stack([big_f * x, big_f * x ** 2, x])
    y = 1 - big_f
    rows = np.vstack([np.real(a) * wt[:, None], np.imag(a) * wt[:, None]])
    c, *_ = np.linalg.lstsq(rows, np.concatenate([np.real(y) * wt, np.imag(y) * wt]), rcond=None)
    w_hi = 2 * np.pi * f_hi
    b1, b2, tz = c[0] / w_hi, c[1] / w_hi ** 2, c[2] / w_hi
    if not (b1 > 0 and b2 > 0):
        raise MeasureError(f"the ota's excess has no stable pole pair (b1 {b1:.3g} s, b2 {b2:.3g} s^2)")
    w0 = 1 / math.sqrt(b2)
    return float(tz), w0 / (2 * math.pi), float(1 / (w0 * b1))


def excess(f, tz, f0, q):
    """The ota's excess (1 - s*tz) / (1 + s/(w0*q) + s^2/w0^2) at f."""
    s, w0 = 2j * np.pi * np.asarray(f, float), 2 * np.pi * f0
    return (1 - s * tz) / (1 + s / (w0 * q) + (s / w0) ** 2)


def high_pass(t, x, tau):
    """x less its first-order low-pass of time constant tau, x taken linear between samples
    (exact for a piecewise-linear x), the low-pass starting at x[0]."""
    t, x = np.asarray(t, float), np.asarray(x, float)
    lp = np.empty_like(x)
    lp[0] = x[0]
    for n in range(1, len(t)):
        h = t[n] - t[n - 1]
        a = math.exp(-h / tau)
        lp[n] = a * lp[n - 1] + (1 - a) * x[n - 1] + (x[n] - x[n - 1]) / h * (h - tau * (1 - a))
    return x - lp


def _restoration_lstsq(t, vg, d, tau, keep):
    """Least squares of vg = c0 + c1 * int HP(d) dt + c2 * HP(d) over the kept samples: (c, rms)."""
    hp = high_pass(t, d, tau)
    integral = np.concatenate([[0.0], np.cumsum((hp[1:] + hp[:-1]) / 2 * np.diff(t))])
    a = np.column_stack([np.ones_like(t), integral, hp])[keep]
    c, *_ = np.linalg.lstsq(a, vg[keep], rcond=None)
    return c, float(np.sqrt(np.mean((vg[keep] - a @ c) ** 2)))


def restoration_fit(t, vg, d, gm_c, t_from=0.0, skip=DD_SKIP, tau_lo=0.1e-6, tau_hi=100e-6, steps=60):
    """(V_dd, tau_dd, rms) of the restoration from the open integrator's vg while its decision d
    (+1 / -1) toggles and rests: vg = c0 + c1 * int HP(d) dt + c2 * HP(d), HP the first-order
    high-pass of time constant tau, so V_dd = -c1 / gm_c (gm_c = Gm/C_int: the integrator takes
    on - op - V_dd HP(d)); c2 takes the amplifier's feed-through of each step. Linear least
    squares for the c at each tau, a golden-section search (steps, bounded) of log tau for the
    least rms; samples before t_from and within skip after each edge of d are left out (the
    amplifier's own settling). A best tau at either end of the range is refused."""
    t, vg, d = (np.asarray(v, float) for v in (t, vg, d))
    if len(t) < 10 or not (len(t) == len(vg) == len(d)) or np.any(np.diff(t) <= 0):
        raise MeasureError("the restoration's run holds no usable time series")
    if np.any(np.abs(d) > 1.05):
        raise MeasureError("the decision leaves -1..+1")
    if not gm_c > 0:
        raise MeasureError("the ota's Gm/C_int is not positive")
    edges, _ = crossings(t, d, 0.0)
    if len(edges) < 2:
        raise MeasureError(f"the decision has {len(edges)} edges in the restoration's run, two at least needed")
    keep = t >= t_from
    for edge in edges:
        keep &= ~((t >= edge) & (t < edge + skip))
    if np.count_nonzero(keep) < 10:
        raise MeasureError("too few samples left for the restoration's fit")
    lo, hi = math.log(tau_lo), math.log(tau_hi)
    g = (math.sqrt(5) - 1) / 2
    xa, xb = hi - g * (hi - lo), lo + g * (hi - lo)
    ra, rb = (_restoration_lstsq(t, vg, d, math.exp(x), keep)[1] for x in (xa, xb))
    for _ in range(steps):
        if ra < rb:
            hi, xb, rb = xb, xa, ra
            xa = hi - g * (hi - lo)
            ra = _restoration_lstsq(t, vg, d, math.exp(xa), keep)[1]
        else:
            lo, xa, ra = xa, xb, rb
            xb = lo + g * (hi - lo)
            rb = _restoration_lstsq(t, vg, d, math.exp(xb), keep)[1]
    tau = math.exp((lo + hi) / 2)
    if not (tau_lo * 1.01 < tau < tau_hi / 1.01):
        raise MeasureError(f"the restoration's time constant runs to the end of its range ({tau * 1e6:.3g} us)")
    c, rms = _restoration_lstsq(t, vg, d, tau, keep)
    v_dd = float(-c[1] / gm_c)
    if not v_dd > 0:
        raise MeasureError(f"the restoration's level is {v_dd * 1e3:.1f} mV: the decision would feed the error back")
    return v_dd, tau, rms


def ota_dd(path, gm_c):
    """(V_dd, tau_dd, rms) from the ota deck's transient: d = 1 - 2 decn / vdda."""
    data = raw.read(path, ["v(vg)", "v(dn)", "v(vdda)"])
    d = 1 - 2 * data["v(dn)"] / data["v(vdda)"]
    return restoration_fit(data["time"], data["v(vg)"], np.clip(d, -1, 1), gm_c, t_from=DD_T0 / 2)


def loop_gain(params, f):
    """The model's loop gain at f (its linear part: the restoration's decision has no small
    signal), so that (op - on) / I = H / (1 + T): T = gm_sink R_T A_fda H_TIA H_fda Gm/(s C_int) F,
    H_TIA = 1 / (1 + s/(w0 q) + s^2/w0^2), H_fda = 1 / (1 + s/wp), F the ota's excess."""
    p = params
    s, w0 = 2j * np.pi * np.asarray(f, float), 2 * np.pi * p["f0"]
    chain = p["gm_sink"] * p["r_t"] * p["a_fda"] / (1 + s / (w0 * p["q"]) + (s / w0) ** 2) / (1 + s / (2 * np.pi * p["fp_fda"]))
    return chain * p["gm_ota"] / (s * p["c_int"]) * excess(f, p["tz_ota"], p["f0_ota"], p["q_ota"])


def unity_gain(params, f_lo=1e3, f_hi=1e9, steps=100):
    """(f_c, phase margin in degrees) of loop_gain: the frequency where |T| falls through 1
    (a log grid of 20 points a decade, then bisection, bounded by steps), and 180 + its phase."""
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), int(20 * math.log10(f_hi / f_lo)) + 1)
    mag = np.abs(loop_gain(params, f))
    below = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if len(below) == 0:
        raise MeasureError(f"the loop gain does not fall through 1 between {f_lo:g} and {f_hi:g} Hz")
    lo, hi = math.log(f[below[0]]), math.log(f[below[0] + 1])
    for _ in range(steps):
        mid = (lo + hi) / 2
        if abs(loop_gain(params, [math.exp(mid)])[0]) >= 1:
            lo = mid
        else:
            hi = mid
        if hi - lo < 1e-9:
            break
    fc = math.exp((lo + hi) / 2)
    phase = np.unwrap(np.angle(loop_gain(params, np.append(f[:below[0] + 1], fc))))
    return fc, float(180 + np.degrees(phase[-1]))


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


def _one_sweep(path):
    """(f, vg / (inp - inn)) of the ota deck's sweep."""
    data = raw.read_ac(path, ["v(inp)", "v(inn)", "v(vg)"])
    v_in = data["v(inp)"] - data["v(inn)"]
    if np.any(v_in == 0):
        raise MeasureError(f"{path}: the ota's inputs do not differ")
    return np.real(data["frequency"]), data["v(vg)"] / v_in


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
    f, vg = _one_sweep(folder / "model_ota_f.raw")
    tz, f0_ota, q_ota = ota_excess(f, vg, gm_ota / c_int)
    v_dd, tau_dd, dd_rms = ota_dd(folder / "model_ota_dd.raw", gm_ota / c_int)
    d = raw.read(folder / "model_cmp_d.raw", ["adiff", "v(aout)"])
    h = raw.read(folder / "model_cmp_h.raw", ["bdiff", "v(bout)"])
    hyst = hysteresis(h["time"], h["bdiff"], h["v(bout)"], vddd / 2)
    tpd = delay(d["time"], d["adiff"], d["v(aout)"], vddd / 2)
    tau_l = TAU_L
    params = {"r_t": -r_t, "f0": f0, "q": q, "c_dum": c_dum, "gm_sink": gm_sink,
              "a_fda": a_fda, "fp_fda": fp, "gm_ota": gm_ota, "c_int": c_int,
              "tz_ota": tz, "f0_ota": f0_ota, "q_ota": q_ota, "v_dd": v_dd, "tau_dd": tau_dd,
              "hyst": hyst, "m_latch": M_LATCH, "tau_l": tau_l, "tau_d": delay_pole(tpd, hyst, tau_l)}
    return params, {"tpd": tpd, "bw_fda": bw_fda, "in_rms": in_rms, "dd_rms": dd_rms}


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
    params, info = fit_blocks(folder, vddd)
    tpd, bw_fda, in_rms = info["tpd"], info["bw_fda"], info["in_rms"]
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
    print("model: the TIA's two poles: " + poles_text(params["f0"], params["q"])
          + f"; the ota's excess over Gm/(s C_int) (fitted {F_EXCESS[0] / 1e3:g} kHz-{F_EXCESS[1] / 1e6:g} MHz): "
          + zero_text(params["tz_ota"]) + ", its two poles: "
          + poles_text(params["f0_ota"], params["q_ota"]) + f" (f0 {params['f0_ota'] / 1e6:.2f} MHz, q {params['q_ota']:.3f})")
    print(f"model: restoration V_dd {params['v_dd'] * 1e3:.1f} mV of on - op, high-pass tau_dd "
          f"{params['tau_dd'] * 1e6:.2f} us (both fitted to the ota's vg while decn toggles at {DD_F / 1e6:g} MHz "
          f"and rests; {info['dd_rms'] * 1e6:.1f} uV rms left)")
    k_dc = params["gm_sink"] * params["r_t"] * params["a_fda"]
    fc, pm = unity_gain(params)
    lag = -math.degrees(np.angle(excess([fc], params["tz_ota"], params["f0_ota"], params["q_ota"])[0]))
    print(f"model: loop gain (slow mode, linear part) crosses 1 at {fc / 1e3:.1f} kHz with {pm:.1f} deg of phase "
          f"margin, {lag:.1f} deg of it taken by the ota's excess (K*Gm/(2*pi*C_int) = "
          f"{k_dc * params['gm_ota'] / (2 * math.pi * params['c_int']) / 1e3:.1f} kHz, K = {k_dc:.1f}); "
          "on transistors ocl_loop's fhp_slow_khz and pm_slow_deg at this corner")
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
    print("model: model/transistor |op - on| / I about the loop's corner: "
          + ", ".join(f"{abs(np.interp(x, fm, np.abs(h_mod))) / abs(np.interp(x, f, np.abs(h_ref))):.3f} at {x / 1e6:g} MHz"
                      for x in RATIO_AT))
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
