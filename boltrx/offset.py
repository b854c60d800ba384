"""Residual input-referred offset: the comparator's threshold against the centre of the data it
receives, referred to the input.

The comparator's input is x = v(on) - v(op): rxd is high while on > op, and more light makes x
rise. With data present, x at the middle of cell k is A s_k + b, s_k = +1 / -1 for the pattern's
high / low cells: A is the data's half swing at the comparator, b the loop's residual there (a
least-squares fit over the window's cells). rxd's edges show where the comparator trips: x at
its rising edges lies above the trip level by half the hysteresis and by x's slope times the
comparator's delay, and x at its falling edges below it by the same amounts, so the trip level
V_t is half the sum of the two means, and the hysteresis and delay cancel. That holds while x
runs on a straight ramp from its crossing of the trip level until rxd's edge, which the data's
edges must give (the offset bench's are 50 ns long against the comparator's 10 ns delay): on a
ramp that bends toward its level within the delay, x at the edges moves by less than the trip
level does. The input-referred offset is V_t's distance from the data's centre in the data's
own scale: (V_t - b) times the pattern's half swing at the input (0.15 uA) over A. Positive: rxd
trips at more photocurrent than the data's centre.

The data must be there: the decision-directed loop rests without data at op - on = +-R_s I_dd
with the comparator held to one side, and servos any slow test signal, so no threshold can be
read then. The cells are rx's: boundary k at k UI + the chain's latency, found from rxd's edges
as boltrx.rx finds it; the middle of cell k half a UI after its boundary.

Refused (MeasureError, no figure): a window with fewer than MIN_EDGES rxd edges of either
direction; a cell of the window that rxd's edges do not decode as the pattern (rx's rule), or
where rxd's level at the cell's middle is not the cell's (the loop has not settled, or the data
is not received); a fit whose A lies outside A_RANGE (not a data swing at the comparator).
"""

import dataclasses
import math

import numpy as np

from . import UI, MeasureError
from .edges import crossings
from .rx import LATENCY_UIS, decode, find_latency, pattern_transitions

MIN_EDGES = 10           # rxd edges of each direction in the window, at least
# The data's half swing at the comparator: 0.15 uA x R_T x A_fda, about 157 mV at tt by the offset
# loop's design (168-180 mV fitted in the offset bench at tt, seeds 1-10); a quarter of it to four
# times it is a data swing, anything else is not.
A_RANGE = (0.04, 0.6)    # V


@dataclasses.dataclass
class OffsetFigures:
    offset: float        # A, input-referred, signed: (v_t - b) * half_swing / amplitude
    amplitude: float     # V, A: the data's half swing at the comparator
    residual: float      # V, b: the loop's residual at the comparator
    v_t: float           # V, the trip level: (up + down) / 2
    up: float            # V, mean of x at rising rxd edges
    down: float          # V, mean of x at falling rxd edges
    fit_rms: float       # V, rms of x at the cells' middles about A s_k + b
    half_swing: float    # A, the pattern's half swing at the input
    cells: int
    high_cells: int
    rising: int
    falling: int
    latency: float       # s
    start: float         # s, the window
    stop: float


def cell_levels(points, ks):
    """s_k (+1 high, -1 low) for the cells ks from the pattern's PWL corners (time, current):
    the current at the cell's middle against the pattern's centre; and the half swing (A)."""
    t = np.array([p[0] for p in points], float)
    i = np.array([p[1] for p in points], float)
    high, low = float(np.max(i)), float(np.min(i))
    if not high > low:
        raise MeasureError("the pattern's current is constant: it holds no data")
    mid = np.interp((np.asarray(ks, float) + 0.5) * UI, t, i)
    return np.where(mid > (high + low) / 2, 1.0, -1.0), (high - low) / 2


def figures(time, rxd, x, points, vth, start, stop=None):
    """OffsetFigures from the window start..stop (s; stop defaults to one UI before the end of the
    run or of the pattern, whichever comes first). x = v(on) - v(op); points, the pattern's PWL
    corners (boltrx.rx.read_pwl)."""
    time, rxd, x = (np.asarray(w, float) for w in (time, rxd, x))
    if not len(time) == len(rxd) == len(x):
        raise MeasureError("rxd and x do not hold as many values as the run has times")
    transitions, pattern_end = pattern_transitions(points)
    end = min(float(time[-1]), pattern_end) - UI
    stop = end if stop is None else stop
    if stop > end:
        raise MeasureError(f"the window ends at {stop * 1e6:.3g} us, after the run or the pattern (to {end * 1e6:.3g} us)")
    if not time[0] <= start < stop:
        raise MeasureError(f"the window {start * 1e6:.3g} to {stop * 1e6:.3g} us is not inside the run")
    edge_times, dirs = crossings(time, rxd, vth)
    inside = (edge_times >= start) & (edge_times <= stop)
    if np.count_nonzero(dirs[inside] > 0) < MIN_EDGES or np.count_nonzero(dirs[inside] < 0) < MIN_EDGES:
        raise MeasureError(f"rxd has {np.count_nonzero(dirs[inside] > 0)} rising and {np.count_nonzero(dirs[inside] < 0)} falling "
                           f"edges from {start * 1e6:.3g} to {stop * 1e6:.3g} us; {MIN_EDGES} of each are needed "
                           "(without data the loop holds the comparator to one side)")
    # The latency as rx finds it: the search's cells lie inside the window for any latency tried.
    k_search = range(math.ceil(start / UI), math.floor(stop / UI) - LATENCY_UIS)
    if len(k_search) < 2 * MIN_EDGES:
        raise MeasureError(f"the window {start * 1e6:.3g} to {stop * 1e6:.3g} us is too short to find the chain's latency")
    edges = [float(t) for t in edge_times]
    _, latency, _, _, _ = find_latency(edges, edge_times[inside], transitions, k_search, k_search)
    # The cells whose edge span (half a UI either side of the boundary) and middle lie in the window.
    ks = [k for k in range(math.floor(start / UI) - LATENCY_UIS, math.ceil(stop / UI) + 1)
          if k * UI + latency - UI / 2 >= start and k * UI + latency + UI / 2 <= stop]
    bad, _, _ = decode(edges, latency, transitions, ks)
    if bad:
        first = min(bad)
        raise MeasureError(f"{len(bad)} of the window's {len(ks)} cells do not decode as the pattern (the first at "
                           f"{(first * UI + latency) * 1e6:.3f} us): the loop has not settled or the data is not received")
    s, half_swing = cell_levels(points, ks)
    middles = (np.asarray(ks, float) + 0.5) * UI + latency
    wrong = np.nonzero((np.interp(middles, time, rxd) > vth) != (s > 0))[0]
    if len(wrong):
        raise MeasureError(f"rxd's level at the middle of {len(wrong)} of the window's {len(ks)} cells is not the pattern's "
                           f"(the first at {middles[wrong[0]] * 1e6:.3f} us): rxd does not follow the data")
    x_mid = np.interp(middles, time, x)
    (amplitude, residual), *_ = np.linalg.lstsq(np.column_stack([s, np.ones_like(s)]), x_mid, rcond=None)
    amplitude, residual = float(amplitude), float(residual)
    if not A_RANGE[0] <= amplitude <= A_RANGE[1]:
        raise MeasureError(f"the fit's data half swing at the comparator is {amplitude * 1e3:.1f} mV, outside "
                           f"{A_RANGE[0] * 1e3:g}-{A_RANGE[1] * 1e3:g} mV: not the data's swing")
    fit_rms = float(np.sqrt(np.mean((x_mid - amplitude * s - residual) ** 2)))
    lo, hi = ks[0] * UI + latency - UI / 2, ks[-1] * UI + latency + UI / 2
    used = (edge_times >= lo) & (edge_times < hi)
    rising, falling = edge_times[used & (dirs > 0)], edge_times[used & (dirs < 0)]
    if len(rising) < MIN_EDGES or len(falling) < MIN_EDGES:
        raise MeasureError(f"the window's cells hold {len(rising)} rising and {len(falling)} falling rxd edges; "
                           f"{MIN_EDGES} of each are needed")
    up = float(np.mean(np.interp(rising, time, x)))
    down = float(np.mean(np.interp(falling, time, x)))
    v_t = (up + down) / 2
    return OffsetFigures((v_t - residual) * half_swing / amplitude, amplitude, residual, v_t, up, down, fit_rms, half_swing,
                         len(ks), int(np.count_nonzero(s > 0)), len(rising), len(falling), latency, start, stop)
