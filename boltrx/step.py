"""Settling of the offset loop after steps of the background photocurrent.

The bench steps the background (through an ammeter, so the raw file holds it) and records the
loop's error op - on. For each step, the error's final value is its time-weighted mean over the
last `tail` seconds before the next step (or the run's end); the settling time runs from the
step to the last moment, before the next step, at which the error is further than the threshold
from that final value. Settling is judged against the final value, not zero: a loop's residual
offset has a row of its own, and a band around zero would be one-sided on a die with an offset.
An error still outside the band at the interval's last point has not settled, nor has one that
still drifts at the end (the means of the last two tail windows more than a quarter of the
threshold apart: a slow decay would otherwise set its own final value): it is flagged, and its time is
the interval, a lower bound. A loop that hunts swings through its own mean, so it
never settles; the bench's intervals are longer than the row's limit, so it fails the row.
"""

import dataclasses

import numpy as np

from . import MeasureError
from .edges import mean_between


@dataclasses.dataclass
class Step:
    at: float          # s
    before: float      # A
    after: float       # A
    settle: float      # s, a lower bound where not settled
    settled: bool


def step_times(time, current, least=1e-6):
    """Times where the background moves by at least `least` amperes, one a step."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    found, level, k = [], current[0], 0
    while k < len(current):
        if abs(current[k] - level) >= least:
            start = k
            while k + 1 < len(current) and abs(current[k + 1] - current[k]) > least / 100:
                k += 1
            found.append((float(time[start]), float(level), float(current[k])))
            level = current[k]
        k += 1
    return found


TAIL = 2e-6     # s: the window at an interval's end whose mean is the final value


def final_value(t, e, tail):
    """(final value, drift): the time-weighted mean of e over the last `tail` seconds of t, and
    its difference from the mean over the `tail` seconds before those."""
    end = t[-1]
    final = mean_between(t, e, end - tail, end)
    return final, final - mean_between(t, e, end - 2 * tail, end - tail)


def figures(time, error, current, threshold, tail=TAIL):
    time, error = np.asarray(time, float), np.asarray(error, float)
    steps = step_times(time, current)
    if not steps:
        raise MeasureError("the background never steps, so there is no settling to measure")
    bounds = [s[0] for s in steps[1:]] + [float(time[-1])]
    out = []
    for (at, before, after), end in zip(steps, bounds):
        keep = (time >= at) & (time < end)
        if np.count_nonzero(keep) < 3:
            raise MeasureError(f"too few points after the step at {at * 1e6:.3g} us")
        if end - at <= 2 * tail:
            raise MeasureError(f"the interval after the step at {at * 1e6:.3g} us is too short to find its final value")
        t, e = time[keep], error[keep]
        final, drift = final_value(t, e, tail)
        e = np.abs(e - final)
        over = np.nonzero(e > threshold)[0]
        if (len(over) and over[-1] == len(e) - 1) or abs(drift) > threshold / 4:
            out.append(Step(at, before, after, end - at, False))
        else:
            out.append(Step(at, before, after, (t[over[-1] + 1] - at) if len(over) else 0.0, True))
    return out
