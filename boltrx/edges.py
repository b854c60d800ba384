"""Threshold crossings of a sampled waveform, interpolated between samples, and its mean over a
window."""

import numpy as np

from . import MeasureError


def crossings(time, wave, level):
    """(times, directions) where `wave` crosses `level`; direction +1 rising, -1 falling."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if len(time) != len(wave) or len(time) < 2:
        raise MeasureError("a waveform needs as many values as times, and two at least")
    above = wave > level
    at = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1, v0, v1 = time[at], time[at + 1], wave[at], wave[at + 1]
    with np.errstate(divide="ignore", invalid="ignore"):
        frac = np.where(v1 != v0, (level - v0) / (v1 - v0), 0.0)
    return t0 + frac * (t1 - t0), np.where(above[at + 1], 1, -1)


def mean_between(time, wave, start, stop):
    """Time-weighted mean of `wave` between `start` and `stop` (trapezoids over the samples
    there); fewer than two samples in the window is an error."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than two points between {start * 1e6:.3g} and {stop * 1e6:.3g} us")
    t, w = time[keep], wave[keep]
    return float(np.sum((w[1:] + w[:-1]) / 2 * np.diff(t)) / (t[-1] - t[0]))
