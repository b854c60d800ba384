"""Figures of the whole-receiver run: decoded cells, pulse-width distortion, wake-up and power.

Definitions (the datasheet states them too):
- A cell is one unit interval. Its boundary k lies at k*UI + latency, the latency being the
  chain's delay, found from the rxd edges of the steady window (circular mean of their phase,
  then the whole number of UIs that decodes best). Cell k is decoded right when exactly one rxd
  edge lies within half a UI of its boundary where the pattern changes level there, and none
  where it does not. This reads transitions only, as a biphase-mark decoder does, so it is
  blind to the output's polarity.
- A pulse runs from one rxd edge to the next. Its distortion is |width - n*UI| / UI, n being
  the number of cells between the two boundaries that its edges decode to.
- The steady window starts at the wake-up limit after enable (20 us) and ends one UI before the
  run ends. errors counts wrong cells there, pwd_pct is the worst distortion of its pulses,
  power_mw the mean supply power there.
- wake_us runs from enable to the first boundary after which every cell is right and every
  pulse within the distortion limit. Where that never happens before the run ends, wake_us is
  printed as that lower bound and a line says so.
- early_edges counts rxd edges within EARLY (1.5 us) of enable: the synchroniser's 0.2 us and
  the bias-up budget of 1 us, with margin. Nothing valid can come out then (the loop has just
  started to slew from power-down), so any edge there is spurious.
- edges_before_valid lists the rxd edges from enable until valid data: those that decode to a
  cell before the first one of the valid data (the cell whose boundary ends wake_us), that is,
  that lie more than half a UI before that boundary. Where data never becomes valid, it is
  every edge from enable to the end of the run.
"""

import dataclasses
import math

import numpy as np

from . import UI, MeasureError
from .edges import crossings, mean_between

PWD_LIMIT_PCT = 15.0
WAKE_LIMIT = 20e-6
EARLY = 1.5e-6


@dataclasses.dataclass
class RxFigures:
    errors: int
    pwd_pct: float
    wake_us: float
    power_mw: float
    cells: int
    pulses: int
    latency_ns: float
    valid: bool
    decoded: str = ""      # the steady window's cells as decoded: 1 = an edge at its start
    early_edges: int = 0   # rxd edges within EARLY of enable
    edges_before_valid: tuple = ()   # times (s, from enable) of the rxd edges before valid data


def pattern_transitions(points):
    """Cell indices k where the pattern changes level, from the PWL corners (time, current)."""
    if len(points) < 3:
        raise MeasureError("the pattern has fewer than three points")
    ks = set()
    for (t0, i0), (t1, i1) in zip(points, points[1:]):
        if t1 < t0:
            raise MeasureError(f"the pattern's time runs backwards at {t0:g} s")
        if i1 != i0:
            k = round(t0 / UI)
            if abs(t0 - k * UI) > UI / 20:
                raise MeasureError(f"a pattern edge at {t0:g} s is off the UI grid")
            ks.add(k)
    return ks, points[-1][0]


def read_pwl(path):
    points = []
    try:
        with open(path) as stream:
            for number, line in enumerate(stream, 1):
                line = line.strip()
                if not line.startswith("+") or line == "+ )":
                    continue
                words = line[1:].split()
                if len(words) != 2:
                    raise MeasureError(f"{path}:{number}: a PWL line holds a time and a value")
                points.append((float(words[0]), float(words[1])))
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    except ValueError:
        raise MeasureError(f"{path}:{number}: not a number") from None
    if not points:
        raise MeasureError(f"{path}: no PWL points")
    return points


def decode(edge_times, latency, transitions, k_range):
    """Bad cells (set of k), pulses [(start time, end k, pwd %)] and edges a cell {k: n} for a
    given latency."""
    counts = {}
    assigned = []
    for t in edge_times:
        k = math.floor((t - latency) / UI + 0.5)
        counts[k] = counts.get(k, 0) + 1
        assigned.append(k)
    bad = {k for k in k_range if counts.get(k, 0) != (1 if k in transitions else 0)}
    pulses = []
    for (t0, k0), (t1, k1) in zip(zip(edge_times, assigned), zip(edge_times[1:], assigned[1:])):
        if k1 > k0 and k0 not in bad and k1 not in bad:
            pulses.append((t0, k1, abs((t1 - t0) - (k1 - k0) * UI) / UI * 100))
    return bad, pulses, counts


LATENCY_UIS = 4   # whole UIs of chain latency tried: 0 to 3 beyond the edges' phase


def find_latency(edge_times, steady, transitions, k_all, k_judged):
    """(wrong, latency, bad, pulses, counts): the chain's latency from the rxd edges `steady`
    (the circular mean of their phase in the UI, plus the whole number of UIs, 0 to 3, whose
    decode of edge_times over the cells k_all has the fewest wrong cells among k_judged), and
    that decode (as decode() gives it)."""
    phase = np.angle(np.mean(np.exp(2j * np.pi * (np.asarray(steady) / UI))))
    base = (phase / (2 * np.pi) % 1.0) * UI
    best = None
    for m in range(0, LATENCY_UIS):
        bad, pulses, counts = decode(edge_times, base + m * UI, transitions, k_all)
        wrong = sum(1 for k in k_judged if k in bad)
        if best is None or wrong < best[0]:
            best = (wrong, base + m * UI, bad, pulses, counts)
    return best


def figures(time, rxd, en, power, transitions, pattern_end, vth):
    time = np.asarray(time, float)
    en_edges, en_dirs = crossings(time, en, vth)
    if not np.any(en_dirs > 0):
        raise MeasureError("en never rises, so there is no wake-up to measure")
    t_en = float(en_edges[en_dirs > 0][0])
    t_end = min(float(time[-1]), pattern_end)
    start, stop = t_en + WAKE_LIMIT, t_end - UI
    if stop <= start:
        raise MeasureError(f"the run ends at {time[-1] * 1e6:.3g} us, too soon after enable at {t_en * 1e6:.3g} us")
    edge_times = [float(t) for t in crossings(time, rxd, vth)[0]]
    early = sum(1 for t in edge_times if t_en <= t <= t_en + EARLY)
    k_all = range(math.ceil(t_en / UI), math.floor(stop / UI) + 1)
    k_steady = [k for k in k_all if k * UI >= start]
    steady = [t for t in edge_times if t >= start]
    power_mw = mean_between(time, power, start, t_end) * 1e3
    if len(steady) < 10:
        return RxFigures(len([k for k in k_steady]), math.nan, (t_end - t_en) * 1e6, power_mw, len(k_steady), 0, math.nan, False,
                         early_edges=early, edges_before_valid=tuple(t - t_en for t in edge_times if t >= t_en))
    wrong, latency, bad, pulses, counts = find_latency(edge_times, steady, transitions, k_all, k_steady)
    steady_pulses = [p for t0, _, p in pulses if t0 >= start]
    late = [k for k in bad] + [k for _, k, p in pulses if p > PWD_LIMIT_PCT]
    last_bad = max(late, default=min(k_all) - 1)
    valid = last_bad < max(k_all)
    wake = ((last_bad + 1) * UI + latency - t_en) if valid else (t_end - t_en)
    pwd = max(steady_pulses) if steady_pulses else math.nan
    decoded = "".join("1" if counts.get(k, 0) else "0" for k in k_steady)
    # edges of the cells before the first valid one (decode assigns an edge to the cell whose
    # boundary lies within half a UI); with no valid data, every edge to the end
    first_valid = (last_bad + 1) * UI + latency - UI / 2 if valid else math.inf
    before = tuple(t - t_en for t in edge_times if t_en <= t < first_valid)
    return RxFigures(wrong, pwd, max(wake, 0.0) * 1e6, power_mw, len(k_steady), len(steady_pulses), latency * 1e9, valid, decoded,
                     early, before)
