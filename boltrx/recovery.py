"""Recovery of the decoded data after steps of the background light while receiving.

Definitions (benches/step_recovery.sp states them too):
- The steps are read from the background current alone (the bench saves it through an
  ammeter). A ramp is a run of samples over which the current moves faster than SLOPE (runs
  closer than MERGE are one); it is a step where it moves the current by LEAST or more from its
  start to its end, and the step's levels are the current there. A ramp that goes by LEAST or
  more and comes back is no step, and is refused, as is a background that never steps.
- Cells, their boundaries, the chain's latency and the pulses are rx's (boltrx.rx): the latency
  is the one rx finds over its steady window (from the wake-up limit, en + 20 us, to one UI
  before the run ends), and a cell is right, and a pulse within its limit, by rx's rules.
- A step's window holds the cells of rx's window whose boundaries lie from the end of its ramp
  up to the next step's start (for the last step, up to the run's end). Its recovery runs from
  the ramp's end to the first boundary there after which every cell of the window is right and
  every pulse ending in it is within rx's PWD_LIMIT_PCT (15 %) of UI, as rx's wake_us runs from en. A step
  whose window ends on a wrong cell or pulse has not recovered: its recovery is the window's
  length, a lower bound (the run's end for the last step).
- Every step must start after the wake-up limit (the recovery is not the wake-up), and every
  window must be at least MIN_WINDOW long: longer than the row's 5 us, so that a step not
  recovered prints a bound that fails the row and never one that passes it.
"""

import dataclasses
import math

import numpy as np

from . import UI, MeasureError, rx
from .edges import crossings

SLOPE = 0.1        # A/s (0.1 uA/us): the background moves faster than this only on a ramp
LEAST = 1e-6       # A: a ramp that moves the background by less than this is no step
FLOOR = 1e-10      # A: a sample's move below this is the solver's rounding, not the light
MERGE = 50e-9      # s: ramps closer than this are one (the solver's tiny steps on a ramp)
MIN_WINDOW = 8e-6  # s: the shortest window that a run may give a step


@dataclasses.dataclass
class Ramp:
    start: float       # s
    end: float         # s
    before: float      # A
    after: float       # A


@dataclasses.dataclass
class Recovery:
    ramp: Ramp
    recovery: float    # s from the ramp's end; the window's length where not recovered
    recovered: bool
    wrong: int         # wrong cells in the window
    distorted: int     # pulses ending in the window beyond PWD_LIMIT_PCT
    cells: int         # cells in the window


@dataclasses.dataclass
class Result:
    steps: list
    latency: float     # s
    before_wrong: int  # wrong cells from the wake-up limit to the first step's start
    before_cells: int


def find_steps(time, current, slope=SLOPE, least=LEAST, merge=MERGE):
    """The background's steps, in time order, as Ramps."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if len(time) != len(current) or len(time) < 3:
        raise MeasureError("the background needs as many values as times, and three at least")
    dt, di = np.diff(time), np.diff(current)
    moving = np.abs(di) > np.maximum(slope * dt, FLOOR)
    at = np.nonzero(moving)[0]
    groups = []
    for k in at:
        if groups and time[k] - time[groups[-1][1] + 1] <= merge:
            groups[-1][1] = k
        else:
            groups.append([k, k])
    ramps = []
    for first, last in groups:
        before, after = float(current[first]), float(current[last + 1])
        excursion = float(np.max(np.abs(current[first:last + 2] - before)))
        if abs(after - before) >= least:
            ramps.append(Ramp(float(time[first]), float(time[last + 1]), before, after))
        elif excursion >= least:
            raise MeasureError(f"the background moves by {excursion * 1e6:.3g} uA at {time[first] * 1e6:.3g} us "
                               "and comes back: a pulse, not a step")
    if not ramps:
        raise MeasureError("the background never steps, so there is no recovery to measure")
    return ramps


def figures(time, rxd, en, current, transitions, pattern_end, vth, min_window=MIN_WINDOW):
    time = np.asarray(time, float)
    ramps = find_steps(time, current)
    en_edges, en_dirs = crossings(time, en, vth)
    if not np.any(en_dirs > 0):
        raise MeasureError("en never rises, so there is no wake-up limit to place the steps after")
    t_en = float(en_edges[en_dirs > 0][0])
    limit = t_en + rx.WAKE_LIMIT
    # rx's latency over its steady window (a power trace is not needed: zeros).
    whole = rx.figures(time, rxd, en, np.zeros_like(time), transitions, pattern_end, vth)
    if math.isnan(whole.latency_ns):
        raise MeasureError("fewer than ten rxd edges after the wake-up limit, so the chain's latency is unknown")
    latency = whole.latency_ns * 1e-9
    t_end = min(float(time[-1]), pattern_end)
    stop = t_end - UI
    edge_times = [float(t) for t in crossings(time, rxd, vth)[0]]
    k_all = range(math.ceil(t_en / UI), math.floor(stop / UI) + 1)
    bad, pulses, _ = rx.decode(edge_times, latency, transitions, k_all)
    distorted = {k for _, k, p in pulses if p > rx.PWD_LIMIT_PCT}

    def boundary(k):
        return k * UI + latency

    out = []
    for n, ramp in enumerate(ramps):
        if ramp.start < limit:
            raise MeasureError(f"the step at {ramp.start * 1e6:.3g} us starts before the wake-up limit "
                               f"({limit * 1e6:.3g} us), so its recovery would be the wake-up's")
        last = n + 1 == len(ramps)
        end = t_end if last else ramps[n + 1].start
        if end - ramp.end < min_window:
            raise MeasureError(f"the step at {ramp.start * 1e6:.3g} us leaves {(end - ramp.end) * 1e6:.3g} us to the "
                               f"{'run' if last else 'next step'}, under {min_window * 1e6:.3g} us: a step not "
                               "recovered would print a bound too short to judge")
        window = [k for k in k_all if ramp.end <= boundary(k) < end]
        if not window:
            raise MeasureError(f"no cell after the step at {ramp.start * 1e6:.3g} us")
        wrong = [k for k in window if k in bad]
        late = [k for k in window if k in distorted]
        last_bad = max(wrong + late, default=window[0] - 1)
        if last_bad < window[-1]:
            out.append(Recovery(ramp, max(boundary(last_bad + 1) - ramp.end, 0.0), True, len(wrong), len(late),
                                len(window)))
        else:
            out.append(Recovery(ramp, end - ramp.end, False, len(wrong), len(late), len(window)))
    before = [k for k in k_all if limit <= boundary(k) < ramps[0].start]
    return Result(out, latency, sum(1 for k in before if k in bad), len(before))
