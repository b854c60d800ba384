"""The offset loop's high-pass corner measured with data present.

After a small step of the background, the sink's gate vg (the integrator's output) moves to
its new level as 1 - exp(-t/tau) for a single-pole loop whose crossover is
f_HP = 1/(2*pi*tau). The data reaches vg only integrated on C_int, a ripple of a fraction of a
millivolt, which a moving mean over 8 UI smooths further. tau is fitted from where the
deviation has fallen to 70 %, with the final level as a free parameter. A loop that integrates only the
sign of its error (an ota that slews on the data) moves linearly, not exponentially, and reads
as a lower corner.
"""

import math

import numpy as np

from . import UI, MeasureError
from .step import step_times


def smooth(time, wave, width=8 * UI):
    """Moving mean over `width`, on a uniform grid of 1 ns resampled from the record."""
    grid = np.arange(time[0], time[-1], 1e-9)
    values = np.interp(grid, time, wave)
    n = max(1, int(round(width / 1e-9)))
    if len(values) <= n:
        raise MeasureError("the record is shorter than the smoothing window")
    kernel = np.ones(n) / n
    # 'valid' keeps only full windows; each mean stands at its window's centre
    return grid[n // 2: n // 2 + len(values) - n + 1], np.convolve(values, kernel, mode="valid")


def corner(time, wave, at, end):
    """f_HP (Hz) from the approach of the smoothed wave to its final value after a step at
    `at`, up to `end`: wave = C + A*exp(-(t - t0)/tau) fitted by least squares from where the
    deviation has fallen to 70 % of its first peak (tau on a fine logarithmic grid; A and C
    follow linearly for each tau)."""
    keep = (time >= at) & (time < end)
    t, e = time[keep], wave[keep]
    if len(t) < 100:
        raise MeasureError(f"too few points after the step at {at * 1e6:.3g} us")
    rough = float(np.mean(e[t >= end - 1e-6]))
    d = np.abs(e - rough)
    first = t < at + 1.5e-6
    k_peak = int(np.argmax(np.where(first, d, -1)))
    peak = d[k_peak]
    if peak < 0.5e-3:
        raise MeasureError(f"the step at {at * 1e6:.3g} us moved vg by only {peak * 1e3:.3f} mV")
    later = np.nonzero((np.arange(len(t)) > k_peak) & (d <= 0.7 * peak))[0]
    if not len(later) or t[-1] - t[later[0]] < 2e-6:
        raise MeasureError(f"vg after the step at {at * 1e6:.3g} us does not settle to 70 % before {end * 1e6:.3g} us")
    tf, ef = t[later[0]:], e[later[0]:]
    best = None
    for tau in np.geomspace(0.05e-6, 50e-6, 600):
        basis = np.column_stack([np.exp(-(tf - tf[0]) / tau), np.ones_like(tf)])
        coef, *_ = np.linalg.lstsq(basis, ef, rcond=None)
        residual = float(np.sum((basis @ coef - ef) ** 2))
        if best is None or residual < best[0]:
            best = (residual, tau, coef[0])
    _, tau, amplitude = best
    if tau >= 50e-6 * 0.99 or abs(amplitude) < 0.25 * peak:
        raise MeasureError(f"vg after the step at {at * 1e6:.3g} us does not settle as a single pole")
    return 1 / (2 * math.pi * tau)


def figures(time, vg, current, mode_switch):
    """{'fast': f_HP, 'slow': f_HP}: the step before mode_switch is in fast mode, the one after in slow."""
    time, vg = np.asarray(time, float), np.asarray(vg, float)
    grid, smooth_vg = smooth(time, vg)
    steps = step_times(time, current, least=20e-9)
    fast = [at for at, _, _ in steps if at < mode_switch]
    slow = [at for at, _, _ in steps if at >= mode_switch]
    if len(fast) != 1 or len(slow) != 1:
        raise MeasureError(f"expected one background step in each mode, found {len(fast)} and {len(slow)}")
    return {"fast": corner(grid, smooth_vg, fast[0], mode_switch),
            "slow": corner(grid, smooth_vg, slow[0], float(time[-1]))}
