"""Settling of the offset loop after steps of the background photocurrent.

The bench steps the background (through an ammeter, so the raw file holds it) and records the
loop's error op - on. For each step, the settling time runs from the step to the last moment,
before the next step, at which |op - on| exceeds the threshold. An error still over the
threshold when the next step (or the run's end) comes has not settled: it is flagged, and its
time is the interval, a lower bound. The bench's intervals are longer than the row's limit, so
a loop that hunts fails the row.
"""

import dataclasses

import numpy as np

from . import MeasureError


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


def figures(time, error, current, threshold):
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
        t, e = time[keep], np.abs(error[keep])
        over = np.nonzero(e > threshold)[0]
        if len(over) and over[-1] == len(e) - 1:
            out.append(Step(at, before, after, end - at, False))
        else:
            out.append(Step(at, before, after, (t[over[-1] + 1] - at) if len(over) else 0.0, True))
    return out
