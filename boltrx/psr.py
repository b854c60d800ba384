"""Supply rejection: ripple on vdda referred to the signal input pd_in.

The psr bench (benches/psr.sp) runs three AC analyses of the receiver from one operating point
and writes each as a raw file with v(xrx.op), v(xrx.on) and the operating point's state that
the deck checked before any AC (op_vg in V, op_dop_mv in mV, constant over frequency):
  psr_vdda.raw   1 V on vdda's source alone;
  psr_ret.raw    1 V on vdda's and pd_ret's sources together, in phase;
  psr_iph.raw    1 A on the photocurrent (the reference).
The ripple's v(op,on) is referred to pd_in through the same path's photocurrent response:
psr(f) = |v(op,on)|_ripple / |v(op,on)|_photocurrent, in A/V: the photocurrent at pd_in that
gives the output that the ripple gives. It is printed in nA/mV (1 A/V = 1e6 nA/mV). A case's
figure is its worst over the band, 100 kHz-10 MHz; psr_na_per_mv is the worse of the two cases.
The operating point is checked again here with boltrx.trim's bounds of a settled loop
(|op - on| <= OP_MAX_MV, vg within 0.46-0.92 V): the loop's DC problem has a second solution, and
a figure taken there would mean nothing.
"""

import dataclasses

import numpy as np

from . import MeasureError, raw
from .trim import OP_MAX_MV, VG_RANGE

BAND = (100e3, 10e6)        # Hz: the band over which the worst is taken
NA_PER_MV = 1e6             # 1 A/V in nA/mV
REFERENCE = "psr_iph.raw"
# (key, raw file, words for the log line)
CASES = (("vdda", "psr_vdda.raw", "vdda alone"),
         ("ret", "psr_ret.raw", "vdda and pd_ret in phase"))
TRACES = ["v(xrx.op)", "v(xrx.on)", "op_vg", "op_dop_mv"]
SAME_F = 1e-9               # relative tolerance between the frequency axes of two runs


@dataclasses.dataclass
class Worst:
    value: float            # A/V
    freq: float             # Hz
    at_1mhz: float          # A/V, at 1 MHz (interpolated in log frequency)


@dataclasses.dataclass
class Psr:
    cases: dict             # key -> Worst
    vg: float               # V, the checked operating point
    dop_mv: float           # mV

    @property
    def worst(self):
        """(key, Worst) of the worse case; the first in CASES wins a tie."""
        return max(self.cases.items(), key=lambda item: item[1].value)


def referred(reference, ripple):
    """|ripple| / |reference| at each frequency (A/V for a volt of ripple against an ampere of
    photocurrent). A reference that is zero anywhere is a dead signal path."""
    reference, ripple = np.abs(np.asarray(reference)), np.abs(np.asarray(ripple))
    if reference.shape != ripple.shape:
        raise MeasureError(f"the ripple has {ripple.size} points and the reference {reference.size}")
    if np.any(reference == 0):
        raise MeasureError("the photocurrent's response is zero: the signal path is dead, nothing to refer to")
    return ripple / reference


def worst(freq, values, band=BAND):
    """Worst (largest) value within band and its frequency, and the value at 1 MHz. The sweep
    must reach both ends of the band."""
    freq, values = np.asarray(freq, float), np.asarray(values, float)
    lo, hi = band
    if freq.size == 0 or freq.min() > lo * (1 + SAME_F) or freq.max() < hi * (1 - SAME_F):
        raise MeasureError(f"the sweep ({freq.min() if freq.size else 0:g}-{freq.max() if freq.size else 0:g} Hz) "
                           f"does not cover the band {lo:g}-{hi:g} Hz")
    inside = (freq >= lo * (1 - SAME_F)) & (freq <= hi * (1 + SAME_F))
    f_in, v_in = freq[inside], values[inside]
    n = int(np.argmax(v_in))
    at_1mhz = float(np.interp(np.log10(1e6), np.log10(f_in), v_in))
    return Worst(float(v_in[n]), float(f_in[n]), at_1mhz)


def operating_point(data, path):
    """(vg, op - on in mV) that the run recorded, refused unless it is the settled loop."""
    vg, dop = np.real(data["op_vg"]), np.real(data["op_dop_mv"])
    if np.ptp(vg) > 1e-9 or np.ptp(dop) > 1e-9:
        raise MeasureError(f"{path}: op_vg or op_dop_mv is not one value over the sweep; not the bench's record of its operating point")
    vg, dop = float(vg[0]), float(dop[0])
    if abs(dop) > OP_MAX_MV or not VG_RANGE[0] <= vg <= VG_RANGE[1]:
        raise MeasureError(f"{path}: the offset loop has not settled at the operating point (vg {vg:.3f} V, op - on "
                           f"{dop:.2f} mV; settled: |op - on| <= {OP_MAX_MV:g} mV, vg within "
                           f"{VG_RANGE[0]:g}-{VG_RANGE[1]:g} V), so no figure")
    return vg, dop


def figures(folder, band=BAND):
    """Psr from the three raw files in folder."""
    runs = {}
    for name in [REFERENCE] + [file for _, file, _ in CASES]:
        runs[name] = raw.read_ac(folder / name, TRACES)
    states = {name: operating_point(data, folder / name) for name, data in runs.items()}
    if len(set(states.values())) != 1:
        raise MeasureError(f"the raw files record different operating points: {states}")
    ref = runs[REFERENCE]
    freq = ref["frequency"]
    out = {}
    for key, file, _ in CASES:
        data = runs[file]
        if data["frequency"].shape != freq.shape or not np.allclose(data["frequency"], freq, rtol=SAME_F, atol=0):
            raise MeasureError(f"{folder / file} and {folder / REFERENCE} were swept at different frequencies")
        ratio = referred(ref["v(xrx.op)"] - ref["v(xrx.on)"], data["v(xrx.op)"] - data["v(xrx.on)"])
        out[key] = worst(freq, ratio, band)
    vg, dop = states[REFERENCE]
    return Psr(out, vg, dop)
