"""The whole receiver started from a DC operating point: the offset loop's false state.

Definitions (benches/false_state.sp states them too):
- t = 0 is the run's start: the bench has no sequencer and no enable, and starts from an
  operating point. Data is valid by rx's rules (boltrx.rx: cells, the chain's latency, the
  decode and the 15 % pulse limit), with t = 0 in the place of enable: valid_us runs from t = 0
  to the first cell boundary after which every cell is right and every pulse within
  rx.PWD_LIMIT_PCT. rx finds the latency over its steady window (from the wake-up limit,
  20 us, to one UI before the run's end), so a run must be longer than that. Where data never
  becomes valid, valid_us is the run's length (up to the pattern's end), a lower bound.
- The slew window: |op - on| < WINDOW (0.3 V), the window detector's edges (spice/ocl_ota.sp).
  window_us is the first time op - on is inside it (0 when the run starts there); where it
  never is, the run's length, a lower bound. A loop that slews through the window and beyond
  comes back later: inside_us is the time from which op - on stays inside to the run's end
  (the run's length where it is outside at the end).
- A state (op - on in mV, vg in V) is "the settled loop" with |op - on| <= trim.OP_MAX_MV
  (150 mV: the restoration's rest without data, with room) and vg within trim.VG_RANGE
  (0.46-0.92 V, receiving); "the false state" with op - on below -WINDOW (outside the slew
  window on the side of the fda's negative limit) and vg within the same range; otherwise
  "neither".
- The run's end: the means of op - on and vg over its last END_SPAN (1 us, 9 UI, over which
  the data averages out).

    python3 -m boltrx.false_state forced RUN_DECK INCLUDE OUT

writes the forced case's netlist: RUN_DECK (the deck as signoff wrote it) without its control
block, with INCLUDE (the nodesets and initial condition) before its .end. The deck sources it as
a circuit of its own at start = 1.
"""

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, command, rx
from .edges import crossings, mean_between
from .trim import OP_MAX_MV, VG_RANGE

IC_TOL = 5e-3       # V: how close the forced run's first vg must lie to the initial condition
WINDOW = 0.3        # V: the slew window's half width, |op - on| < WINDOW
END_SPAN = 1e-6     # s: the run's end, over which op - on and vg are averaged

SETTLED = "the settled loop"
FALSE = "the false state"
NEITHER = "neither"


def state(dop_mv, vg):
    """The name of the state at op - on = dop_mv (mV) and vg (V)."""
    if not (math.isfinite(dop_mv) and math.isfinite(vg)):
        raise MeasureError(f"the state op - on {dop_mv} mV, vg {vg} V is not a number")
    inside = VG_RANGE[0] <= vg <= VG_RANGE[1]
    if inside and abs(dop_mv) <= OP_MAX_MV:
        return SETTLED
    if inside and dop_mv < -WINDOW * 1e3:
        return FALSE
    return NEITHER


@dataclasses.dataclass
class Figures:
    start_dop_mv: float   # the transient's first point
    start_vg: float
    end_dop_mv: float     # means over the last END_SPAN
    end_vg: float
    window: float         # s from t = 0; the run's length where never inside
    in_window: bool
    inside: float         # s from t = 0 from which op - on stays inside; the run's length where not
    inside_at_end: bool
    length: float         # s: the run's length
    valid: float = math.nan   # s from t = 0 to valid data; the run's length where never valid
    is_valid: bool = False
    errors: int = -1      # wrong cells in rx's steady window (-1: no data)
    latency_ns: float = math.nan


def window_time(time, dop):
    """(first time |op - on| < WINDOW, True), or (the run's length, False) where never."""
    time, dop = np.asarray(time, float), np.asarray(dop, float)
    inside = np.abs(dop) < WINDOW
    if inside[0]:
        return float(time[0]), True
    if not np.any(inside):
        return float(time[-1]), False
    n = int(np.argmax(inside))
    t0, t1, v0, v1 = time[n - 1], time[n], abs(dop[n - 1]), abs(dop[n])
    # |op - on| falls through WINDOW between the two samples
    return float(t0 + (v0 - WINDOW) / (v0 - v1) * (t1 - t0)), True


def inside_time(time, dop):
    """(the time from which |op - on| < WINDOW holds to the run's end, True), or (the run's
    length, False) where op - on is outside at the end."""
    time, dop = np.asarray(time, float), np.asarray(dop, float)
    inside = np.abs(dop) < WINDOW
    if not inside[-1]:
        return float(time[-1]), False
    outside = np.nonzero(~inside)[0]
    if len(outside) == 0:
        return float(time[0]), True
    n = int(outside[-1]) + 1
    t0, t1, v0, v1 = time[n - 1], time[n], abs(dop[n - 1]), abs(dop[n])
    return float(t0 + (v0 - WINDOW) / (v0 - v1) * (t1 - t0)), True


def valid_time(time, rxd, transitions, pattern_end, vth):
    """rx's figures with t = 0 as the enable edge: (valid s, is_valid, errors, latency ns).

    rx measures from an enable edge, so it gets a step at the run's first sample; the step
    lies half a sample after it, and that half sample is added back."""
    time = np.asarray(time, float)
    en = np.full_like(time, 2 * vth)
    en[0] = 0.0
    t_en = float(crossings(time, en, vth)[0][0])
    got = rx.figures(time, rxd, en, np.zeros_like(time), transitions, pattern_end, vth)
    return got.wake_us * 1e-6 + t_en, got.valid, got.errors, got.latency_ns


def figures(time, rxd, op, on, vg, data_on, transitions, pattern_end, vth):
    time = np.asarray(time, float)
    dop = np.asarray(op, float) - np.asarray(on, float)
    vg = np.asarray(vg, float)
    if time[0] != 0.0:
        raise MeasureError(f"the run starts at {time[0]:g} s, not at t = 0 from its operating point")
    length = float(time[-1])
    if length <= END_SPAN:
        raise MeasureError(f"the run is {length * 1e6:.3g} us long, no longer than its end span of {END_SPAN * 1e6:g} us")
    end_from = length - END_SPAN
    window, in_window = window_time(time, dop)
    inside, at_end = inside_time(time, dop)
    got = Figures(float(dop[0]) * 1e3, float(vg[0]), mean_between(time, dop, end_from, length) * 1e3,
                  mean_between(time, vg, end_from, length), window, in_window, inside, at_end, length)
    if data_on:
        got.valid, got.is_valid, got.errors, got.latency_ns = valid_time(time, rxd, transitions, pattern_end, vth)
    return got


def flag(wave, name):
    """The 0 or 1 that the deck wrote as a constant vector `name`."""
    values = set(np.round(np.asarray(wave, float), 9).tolist())
    if len(values) != 1 or not values <= {0.0, 1.0}:
        raise MeasureError(f"{name} is not one 0 or 1 over the run: {sorted(values)[:4]}")
    return int(values.pop())


def constant(wave, name):
    """The one value of a constant vector that the deck wrote."""
    wave = np.asarray(wave, float)
    if np.ptp(wave) > 1e-9 * max(1.0, float(np.max(np.abs(wave)))):
        raise MeasureError(f"{name} changes over the run, so it is not the deck's one value")
    return float(wave[0])


def check_forced(start_vg, vg_ic):
    """The forced run must start with vg at the initial condition, or it was not forced."""
    if abs(start_vg - vg_ic) > IC_TOL:
        raise MeasureError(f"the forced run starts with vg {start_vg:.4f} V, not at its initial condition "
                           f"{vg_ic:.4f} V: the initial condition did not hold")


def forced_deck(text, include):
    """The netlist of a run deck without its control block, with `include` before its .end."""
    lines = text.splitlines()
    low = [line.strip().lower() for line in lines]
    if ".control" not in low or ".endc" not in low:
        raise MeasureError("the run deck has no .control ... .endc block")
    first, last = low.index(".control"), low.index(".endc")
    if last < first:
        raise MeasureError("the run deck's .endc comes before its .control")
    if ".end" not in low[last + 1:]:
        raise MeasureError("the run deck has no .end after its control block")
    end = last + 1 + low[last + 1:].index(".end")
    if not Path(include).is_file():
        raise MeasureError(f"{include}: no such file")
    kept = lines[:first] + lines[last + 1:end]
    return "\n".join(kept + [f'.include "{include}"', ".end"]) + "\n"


def run(argv):
    if len(argv) != 4 or argv[0] != "forced":
        raise MeasureError("usage: python3 -m boltrx.false_state forced RUN_DECK INCLUDE OUT")
    _, deck, include, out = argv
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise MeasureError(f"{deck}: {error.strerror}") from None
    Path(out).write_text(forced_deck(text, include))
    return 0


def main():
    return command("false_state", lambda: run(sys.argv[1:]))


if __name__ == "__main__":
    sys.exit(main())
