"""Residual input-referred offset from a triangle test current and the comparator's trips.

After the loop has settled, a slow triangle test current is added at the signal input. rxd
rises at one input current and falls at another; their mean is the trip centre, whose distance
from the triangle's own centre is the input-referred offset. The chain's delay shifts both
trips by equal and opposite amounts on the up and down slopes, so it cancels in the mean, and
so does the comparator's hysteresis.

The trips must follow the triangle: one on each slope, every rising trip on slopes of one sign
and every falling trip on the other. An rxd that toggles by itself (a loop or comparator that
oscillates) would give a centre with no meaning, and is refused.
"""

import math

import numpy as np

from . import MeasureError
from .edges import crossings


def figures(time, rxd, itest, vth, start):
    """(offset A, trip width A, trips used) from the window t >= start."""
    time, itest = np.asarray(time, float), np.asarray(itest, float)
    keep = time >= start
    if np.count_nonzero(keep) < 10:
        raise MeasureError(f"the run holds too few points after {start:g} s")
    t = time[keep]
    edges, dirs = crossings(t, np.asarray(rxd, float)[keep], vth)
    rising, falling = edges[dirs > 0], edges[dirs < 0]
    if len(rising) < 2 or len(falling) < 2:
        raise MeasureError(f"rxd tripped {len(rising)} times up and {len(falling)} down after {start:g} s; two of each are needed")
    slope = np.gradient(itest[keep], t)
    up_signs = np.sign(np.interp(rising, t, slope))
    down_signs = np.sign(np.interp(falling, t, slope))
    if len(set(up_signs)) != 1 or len(set(down_signs)) != 1 or up_signs[0] == down_signs[0] or up_signs[0] == 0:
        raise MeasureError("rxd trips do not follow the test current's slopes: rxd toggles by itself")
    turns = np.count_nonzero(np.diff(np.sign(slope[np.abs(slope) > 0])) != 0) + 1
    if len(edges) > turns + 1:
        raise MeasureError(f"rxd tripped {len(edges)} times on {turns} slopes of the test current: rxd toggles by itself")
    i_up = np.interp(rising, t, itest[keep])
    i_down = np.interp(falling, t, itest[keep])
    centre = (float(np.max(itest[keep])) + float(np.min(itest[keep]))) / 2   # the triangle's centre
    trip = (float(np.mean(i_up)) + float(np.mean(i_down))) / 2
    return abs(trip - centre), abs(float(np.mean(i_up)) - float(np.mean(i_down))), len(edges)


def signed(time, rxd, itest, vth, start):
    """(signed offset A, trips): figures() (which also refuses an rxd that does not
    follow the triangle) with the sign of trip centre minus triangle centre."""
    magnitude, _, trips = figures(time, rxd, itest, vth, start)
    time, itest = np.asarray(time, float), np.asarray(itest, float)
    keep = time >= start
    t, i = time[keep], itest[keep]
    edges, dirs = crossings(t, np.asarray(rxd, float)[keep], vth)
    trip = (float(np.mean(np.interp(edges[dirs > 0], t, i))) + float(np.mean(np.interp(edges[dirs < 0], t, i)))) / 2
    value = trip - (float(np.max(i)) + float(np.min(i))) / 2
    if not math.isclose(abs(value), magnitude, rel_tol=1e-6, abs_tol=1e-15):
        raise MeasureError(f"the signed offset {value:g} A does not match figures()'s {magnitude:g} A")
    return value, trips
