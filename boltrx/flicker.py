"""Figures of the flicker bench: the whole receiver's decode while a sine modulates the background.

Definitions (the bench's header states them too):
- The modulation is read from its own saved waveform (the deck's v(md), m sin(2 pi f (t - t0))),
  so the post needs no knowledge of the case; its zero crossings are where that waveform crosses
  0, interpolated between samples.
- The window starts at the wake-up limit after enable (rx.WAKE_LIMIT, 20 us) and must hold two
  consecutive zero crossings of the modulation (half a period: both slopes and one extreme),
  each at least MARGIN (4 UI) inside it: the first two crossings at or after the window's start
  plus MARGIN, and the window ends MARGIN after the second.
- The run must reach one UI past the window's end, for the last cells' rxd edges (rx's rule: its
  window ends one UI before the run's end), and so must the pattern; a run that does not, or a
  modulation without two such crossings, gives no figure.
- Cells and pulses in the window are decoded by rx.py's rules (rx.figures, with the data's end
  set one UI past the window): errors counts the wrong cells there, pwd_pct is the worst
  distortion of its pulses.
"""

import dataclasses
import math

import numpy as np

from . import UI, MeasureError, rx
from .edges import crossings

MARGIN = 4 * UI


@dataclasses.dataclass
class FlickerFigures:
    errors: int
    pwd_pct: float
    start: float          # the window, s
    stop: float
    z1: float             # the modulation's two zero crossings in it, s
    z2: float
    rising_first: bool    # the first crossing rises (so the maximum lies between them)
    peak_pct: float       # the modulation's largest |value| between them, % of the background
    cells: int
    pulses: int
    latency_ns: float


def enable_time(time, en, vth):
    edges, dirs = crossings(time, en, vth)
    if not np.any(dirs > 0):
        raise MeasureError("en never rises, so there is no wake-up limit to start the window from")
    return float(edges[dirs > 0][0])


def window(time, modulation, start):
    """(z1, z2, rising_first, stop): the first two zero crossings of `modulation` at or after
    start + MARGIN, and the window's end MARGIN after the second. Fewer than two is an error."""
    times, dirs = crossings(time, modulation, 0.0)
    keep = times >= start + MARGIN
    times, dirs = times[keep], dirs[keep]
    if len(times) < 2:
        raise MeasureError(f"the modulation crosses zero {len(times)} time(s) between {(start + MARGIN) * 1e6:.3f} us "
                           f"(the window's start, {start * 1e6:.3f} us, plus 4 UI) and the run's end at "
                           f"{float(time[-1]) * 1e6:.3f} us; the window needs two consecutive crossings")
    z1, z2 = float(times[0]), float(times[1])
    return z1, z2, bool(dirs[0] > 0), z2 + MARGIN


def figures(time, rxd, en, modulation, transitions, pattern_end, vth):
    time = np.asarray(time, float)
    modulation = np.asarray(modulation, float)
    if len(modulation) != len(time):
        raise MeasureError("the modulation has not as many values as times")
    t_en = enable_time(time, en, vth)
    start = t_en + rx.WAKE_LIMIT
    if time[-1] < start:
        raise MeasureError(f"the run ends at {time[-1] * 1e6:.3f} us, before its window starts at {start * 1e6:.3f} us")
    z1, z2, rising, stop = window(time, modulation, start)
    need = stop + UI
    if time[-1] < need:
        raise MeasureError(f"the run ends at {time[-1] * 1e6:.3f} us and does not cover its window: that ends at "
                           f"{stop * 1e6:.3f} us (4 UI after the zero crossing at {z2 * 1e6:.3f} us) and needs one UI more, "
                           f"to {need * 1e6:.3f} us")
    if pattern_end < need:
        raise MeasureError(f"the pattern ends at {pattern_end * 1e6:.3f} us, before the window's end plus one UI at "
                           f"{need * 1e6:.3f} us")
    between = (time >= z1) & (time <= z2)
    peak = float(np.max(np.abs(modulation[between]))) * 100 if np.any(between) else math.nan
    got = rx.figures(time, rxd, en, np.zeros_like(time), transitions, need, vth)
    return FlickerFigures(got.errors, got.pwd_pct, start, stop, z1, z2, rising, peak, got.cells, got.pulses, got.latency_ns)
