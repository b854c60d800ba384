"""Residual input-referred offset from a triangle test current and the comparator's trips.

After the loop has settled, a slow triangle test current is added at the signal input. rxd
rises at one input current and falls at another; their mean is the trip centre, whose distance
from the triangle's own centre is the input-referred offset. The chain's delay shifts both
trips by equal and opposite amounts on the up and down slopes, so it cancels in the mean, and
so does the comparator's hysteresis.
"""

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
    i_up = np.interp(rising, t, itest[keep])
    i_down = np.interp(falling, t, itest[keep])
    centre = (float(np.max(itest[keep])) + float(np.min(itest[keep]))) / 2   # the triangle's centre
    trip = (float(np.mean(i_up)) + float(np.mean(i_down))) / 2
    return abs(trip - centre), abs(float(np.mean(i_up)) - float(np.mean(i_down))), len(edges)
