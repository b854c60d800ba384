"""Long records on the receiver's Verilog-A model, outside CI (make records): doc/records.md.

    python3 scripts/records.py run [--corners tt,ss,ff] [--ambient-corners tt] [--model-run C=DIR]...
                                   [--no-check] [--keep-raw] [--jobs 2] [--out build/records] [--doc doc/records.md]
    python3 scripts/records.py write [--out build/records] [--doc doc/records.md]

run: for each corner, the model's parameters come from the model bench at that corner
  (`signoff sim signoff/boltrx.toml model --corner C --out OUT/model_C`, or the bench folder
  given by --model-run C=DIR, which holds model_params.json, header.spice, cells.spice and the
  boltrx_rx.osdi that the fit compiled). Then, each record one ngspice run in its own folder
  under OUT (one thread, at most --jobs at a time, fixed seeds):
  (a) stream: one biphase-mark stream with preambles (boltrx.bmc, payload seed STREAM_SEED),
      10 uA background + 0.3 uA peak-to-peak, 2 ns edges, cut into CHUNKS chunks of CELLS
      counted cells each. Chunk j starts WARM cells before its counted cells, settled at t = 0
      (the model's operating point at its first level) and is decoded by boltrx.rx with the
      enable at t = 0, so its first 20 us are not counted, as in the model bench; the counted
      cells of the chunks follow one another in the stream. Each chunk has its own noise seed
      (1 + j). Per corner: cells, wrong cells, pulses and the distribution of pulse-width
      distortion (median, 99th and 99.9th percentile, maximum; a histogram).
  (b) ambient: the background 10 uA * (1 + d sin(2 pi f t)) with the stream's first cells on
      top, at each f of FREQUENCIES; for each f the largest depth d with no wrong cell, by
      bisection over 0..100 % with STEPS steps after a first run at 100 % (resolution
      100 % / 2^STEPS), every run with noise seed 1. Each record's window (ambient_window)
      holds whole periods where a period fits W_MAX, else half a period from the minimum to
      the maximum, else W_MAX about the steepest (rising) slope.
  (c) check: rx on transistors at tt (benches/rx.sp with the stimulus changed, run by signoff
      through a configuration generated in OUT) and the model on exactly the same stimulus:
      the long stream's first 52 us as the pattern, and once more with the ambient term at
      CHECK_F and the model's depth found there. The rx deck keeps its seeded noise (its own
      sizing from the core fixture's .noise) and records it through an ammeter; the model run
      replays that recorded noise current, so both see the same draw. Where the two part is
      read from both runs over the steady window: on - op's component at CHECK_F (the loop's
      residual of the ambient term) and the comparator's delay from on - op's zero crossing to
      rxd's edge, split by its overdrive OD_PROBE after the crossing at OD_SPLIT.
  The model runs use a behavioural current (a B source's pwl of the pattern's corners) in
  place of a PWL current source: ngspice searches a PWL source's corners from the first at
  every time point, so a chunk's 15,000 corners make its run several times as long. (c) keeps the PWL
  source on both sides. Every result goes into OUT/records.json as it comes; raw files of (a)
  and (b) are removed once decoded (--keep-raw keeps them).
write: doc/records.md, doc/records_pwd.csv (the histogram) and doc/records_modulation.csv
  (the ambient records) from OUT/records.json, with no simulation.

A record whose run or decode fails is written down with its reason, and the command then exits
1 after writing the record; wrong cells are figures, not failures. Bad input (an unknown corner,
a model folder without its files, a bad option) exits 2 with one line on stderr.
"""

import argparse
import concurrent.futures
import dataclasses
import datetime
import hashlib
import json
import math
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from boltrx import UI, MeasureError, bmc, command, model, pattern, raw, rx  # noqa: E402
from boltrx.edges import crossings  # noqa: E402
from boltrx.trim import run_ngspice  # noqa: E402

CONFIG = "signoff/boltrx.toml"
RX_DECK = "benches/rx.sp"
CORNERS = ("tt", "ss", "ff")
I_BG = 10e-6                 # background, A
PP = 0.3e-6                  # data, peak to peak, A
EDGE = 2e-9                  # data edges, 0-100 %, s
STREAM_SEED = 2              # the long stream's payload (benches/rx_pattern.sp is seed 1)
CHUNKS = 10
CELLS = 10_000               # counted cells a chunk
WARM = math.ceil(rx.WAKE_LIMIT / UI)     # 185: the first counted cell boundary of a run decoded from t = 0
FREQUENCIES = (100, 300, 1e3, 3e3, 10e3, 30e3, 100e3, 200e3, 500e3, 1e6, 2e6)   # Hz: about the loop's corner
#                            (0.66-0.84 MHz) and above it, where the loop no longer follows the ambient term
STEPS = 10                   # bisection steps after the run at 100 %
TOP = 100.0                  # the largest depth tried, %
W_MIN = 50e-6                # the shortest counted window of an ambient record, s
W_MAX = 500e-6               # the longest, s
AMBIENT_SEED = 1
CHECK_F = 100e3              # the ambient point checked on transistors
CHECK_STOP = 52e-6           # the check's pattern (rx runs 50 us)
EN_AT = 1e-6                 # the rx deck's enable (0 V until 1 us, vddd from 1.0005 us)
OD_PROBE = 20e-9             # the comparator's overdrive is read this long after its input's crossing, s
OD_SPLIT = 0.1               # and its delays are split at this overdrive, V
BINS = np.concatenate([np.arange(0, 15.0001, 0.25), [np.inf]])   # histogram edges, % of the UI
TSTEP, TMAX, TMAX_S = "0.1n", "0.5n", 0.5e-9   # the model bench's transient step and largest step
SOURCE_MODEL = "model"
LOOP_KEYS = ("gm_sink", "tz_ota", "f0_ota", "q_ota", "v_dd", "tau_dd")   # the offset loop's, beyond the first table's
SOURCE_RX = {"extracted": "core extracted, rest schematic", "schematic": "schematic"}


# ---------------------------------------------------------------------------------------------
# Pure functions: the stream's chunks, the ambient term and its window, the bisection, the
# statistics, the noise replay, the rx deck's changes, the CSV files

def stream_levels(chunks=CHUNKS, cells=CELLS, least=0, warm=WARM, seed=STREAM_SEED):
    """Unit-interval levels of the long stream: enough subframes for every chunk, and for
    `least` cells at least (the ambient records and the check take the stream's first cells)."""
    need = max(chunks * cells + warm + 1, least)
    return bmc.stream(math.ceil(need / 64) + 1, seed)


def first_cells(levels, stop):
    """The stream's first cells for a run of `stop` seconds; too short a stream is refused
    (pattern.pwl_points would hold its last level to the end)."""
    n = math.ceil(stop / UI) + 1
    if len(levels) < n:
        raise MeasureError(f"the stream holds {len(levels)} cells, {n} needed for {stop * 1e6:.1f} us")
    return levels[:n]


def chunk_levels(levels, j, cells=CELLS, warm=WARM):
    """The levels of chunk j: its counted cells are the stream's j*cells + warm ...
    (j + 1)*cells + warm - 1, after warm cells that settle it."""
    start = j * cells
    part = levels[start:start + warm + cells + 1]
    if j < 0 or len(part) != warm + cells + 1:
        raise ValueError(f"the stream holds no chunk {j} of {cells} cells")
    return part


def chunk_stop(cells=CELLS, warm=WARM):
    """A chunk's run length: its last counted boundary is cell warm + cells - 1 (the decode
    stops one UI before the end)."""
    return (warm + cells + 0.5) * UI


def b_pwl_line(name, points):
    """A B source that drives the pattern's current from pd_ret into pd_in: pwl of time over
    the corners (time, current)."""
    if len(points) < 2 or any(t1 <= t0 for (t0, _), (t1, _) in zip(points, points[1:])):
        raise ValueError("a pwl needs two corners at least, in rising time")
    body = "\n".join(f"+ , {t:.9e}, {i:.6e}" for t, i in points)
    return f"{name} pd_ret pd_in i = pwl(time\n{body}\n+ )"


def pwl_subckt(points, note):
    """The pattern as benches/rx_pattern.sp holds it (subcircuit rx_photocurrent, a PWL current
    source from the pin c to the pin a), for the transistor check and its model twin."""
    return "\n".join([f"* Generated by scripts/records.py: {note}.",
                      ".subckt rx_photocurrent a c", "Ipat c a pwl("]
                     + [f"+ {t:.6e} {i:.6e}" for t, i in points] + ["+ )", ".ends rx_photocurrent"]) + "\n"


@dataclasses.dataclass
class Window:
    f: float          # Hz
    length: float     # the counted window, s
    start: float      # its first counted cell boundary, s
    stop: float       # the run's length, s
    phase0: float     # the sine's phase at t = 0, degrees
    holds: str        # what the window holds


def ambient_window(f, w_min=W_MIN, w_max=W_MAX, warm=WARM):
    """The counted window of an ambient record at f and the sine's phase at t = 0: whole
    periods (at least w_min) where a period fits w_max, starting at the minimum; else half a
    period from the minimum to the maximum where that fits; else w_max centred on the rising
    zero crossing (the steepest slope)."""
    if not (f > 0 and 0 < w_min <= w_max):
        raise ValueError(f"no window for f = {f} Hz within {w_min} .. {w_max} s")
    period = 1 / f
    start = warm * UI
    if period <= w_max:
        n = max(1, math.ceil(w_min / period - 1e-9))
        length, start_deg = n * period, -90.0
        holds = f"{n} whole period{'s' if n > 1 else ''} from a minimum (both extremes, the steepest slopes)"
    elif period / 2 <= w_max:
        length, start_deg = period / 2, -90.0
        holds = "half a period from the minimum to the maximum (both extremes, the steepest rising slope at its middle)"
    else:
        length = w_max
        half = 180 * f * length
        start_deg = -half
        holds = (f"the steepest (rising) slope and +-{half:.1f} deg of phase about it: the background within "
                 f"10 uA x (1 +- {math.sin(math.radians(half)):.2f} d); neither extreme")
    phase0 = (start_deg - 360 * f * start) % 360
    return Window(f, length, start, start + length + 1.5 * UI, phase0, holds)


def ambient_line(depth_pct, f, phase0_deg, i_bg=I_BG, name="BAM"):
    """The ambient term on top of the pattern's background: i_bg * d * sin(2 pi f t + phase0),
    from pd_ret into pd_in, as a B source of time (so the operating point at t = 0 holds it)."""
    if not (0 <= depth_pct <= 100 and f > 0):
        raise ValueError(f"depth {depth_pct} % at {f} Hz: the depth lies in 0..100 % and f > 0")
    return (f"{name} pd_ret pd_in i = {i_bg * depth_pct / 100:.9e}*sin({2 * math.pi * f:.9e}*time"
            f"+({math.radians(phase0_deg):.12f}))")


def ambient_current(t, depth_pct, f, phase0_deg, i_bg=I_BG):
    """The background with its ambient term, A: i_bg * (1 + d sin(2 pi f t + phase0))."""
    return i_bg * (1 + depth_pct / 100 * np.sin(2 * np.pi * f * np.asarray(t, float) + math.radians(phase0_deg)))


@dataclasses.dataclass
class Bisection:
    found: float | None    # the largest depth tried with no wrong cell, %; None: it fails at 0 %
    failed: float | None   # the smallest depth tried with a wrong cell, %; None: none failed
    tried: list            # [(depth %, passed)] in the order tried


def bisect_depth(passes, steps=STEPS, top=TOP):
    """The largest depth (0..top) at which passes(depth) holds: top first; if it fails,
    `steps` halvings of [0, top], then 0 itself if nothing above it passed. The answer's
    resolution is top / 2**steps; it assumes a single pass/fail boundary."""
    tried = []

    def trial(depth):
        ok = bool(passes(depth))
        tried.append((depth, ok))
        return ok

    if trial(top):
        return Bisection(top, None, tried)
    lo, hi = 0.0, top
    for _ in range(steps):
        mid = (lo + hi) / 2
        if trial(mid):
            lo = mid
        else:
            hi = mid
    if lo == 0.0 and not trial(0.0):
        return Bisection(None, 0.0, tried)
    return Bisection(lo, hi, tried)


def depth_text(found, failed, top=TOP):
    if found is None:
        return "wrong cells even at 0 %"
    if failed is None and found >= top:
        return f">= {top:g} % (the largest tried)"
    return f"{found:.2f} % (wrong cells at {failed:.2f} %)"


def pwd_stats(values):
    """(n, median, 99th, 99.9th percentile, maximum) of pulse-width distortions (% of the UI);
    percentiles by linear interpolation between order statistics (numpy's default)."""
    v = np.asarray(values, float)
    if v.size == 0:
        raise MeasureError("no pulse to take statistics of")
    if not np.all(np.isfinite(v)) or np.any(v < 0):
        raise MeasureError("a pulse-width distortion is negative or not a number")
    p50, p99, p999 = np.percentile(v, [50, 99, 99.9])
    return {"n": int(v.size), "median": float(p50), "p99": float(p99), "p999": float(p999), "max": float(v.max())}


def histogram(values, edges=BINS):
    """Counts of values in [edges[i], edges[i+1]); the last bin is open above."""
    counts, _ = np.histogram(np.asarray(values, float), bins=np.asarray(edges, float))
    if counts.sum() != len(values):
        raise MeasureError("a pulse-width distortion lies outside the histogram's bins")
    return [int(c) for c in counts]


def slot_values(time, current, dt, n):
    """The values of a noise current held for dt each (trrandom): one a slot, read at its
    middle and checked at 0.3 and 0.7 of it, so a value that moves within its slot is refused."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if len(time) < 2 or time[-1] < n * dt * (1 - 1e-9):
        raise MeasureError(f"the recorded noise does not cover {n} slots of {dt:g} s")
    k = np.arange(n)
    mid = np.interp((k + 0.5) * dt, time, current)
    for frac in (0.3, 0.7):
        other = np.interp((k + frac) * dt, time, current)
        bad = np.nonzero(np.abs(other - mid) > 1e-6 * np.max(np.abs(mid)) + 1e-18)[0]
        if len(bad):
            raise MeasureError(f"the recorded noise is not held over its slot {bad[0]} ({dt:g} s each)")
    return mid


def replay_points(values, dt, rise=1e-12):
    """PWL corners that replay held values: value k over (k*dt, (k+1)*dt], each step taking
    `rise` just after its boundary, as trrandom steps just after its breakpoint."""
    points = [(0.0, float(values[0]))]
    for k in range(1, len(values)):
        points += [(k * dt, float(values[k - 1])), (k * dt + rise, float(values[k]))]
    points.append((len(values) * dt, float(values[-1])))
    return points


def sine_part(time, wave, f, t0, t1, dt=1e-9):
    """(amplitude, phase in degrees, mean) of wave's component at f over t0..t1: least squares
    of c0 + a sin(2 pi f t) + b cos(2 pi f t) on a uniform resampling (step dt); phase as
    sin(2 pi f t + phase). The window must hold a whole period at least."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if not (f > 0 and t1 - t0 >= 1 / f * (1 - 1e-9)) or time[0] > t0 or time[-1] < t1:
        raise MeasureError(f"no whole period of {f:g} Hz within the run between {t0:g} and {t1:g} s")
    t = np.arange(t0, t1, dt)
    y = np.interp(t, time, wave)
    w = 2 * np.pi * f
    (c0, a, b), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(t), np.sin(w * t), np.cos(w * t)]), y, rcond=None)
    return float(math.hypot(a, b)), float(math.degrees(math.atan2(b, a))), float(c0)


def comparator_delays(time, x, out, vth, t_from, probe=OD_PROBE):
    """The comparator's delay and overdrive at each edge of out after t_from: delay from the
    last zero crossing of x in the same direction (x = on - op rising gives out rising), and
    overdrive |x| probe seconds after that crossing. Returns an array of (delay s, overdrive V)."""
    time, x, out = (np.asarray(v, float) for v in (time, x, out))
    tx, dx = crossings(time, x, 0.0)
    to, do = crossings(time, out, vth)
    rows = []
    for te, de in zip(to, do):
        if te < t_from:
            continue
        k = np.searchsorted(tx, te) - 1
        while k >= 0 and dx[k] != de:
            k -= 1
        if k < 0:
            raise MeasureError(f"an edge of the output at {te * 1e6:.4f} us follows no crossing of its input")
        rows.append((te - tx[k], abs(float(np.interp(tx[k] + probe, time, x)))))
    if not rows:
        raise MeasureError("no edge of the output to take a delay from")
    return np.array(rows)


def delay_split(rows, split=OD_SPLIT):
    """(median delay below split, median delay at or above it, counts) of comparator_delays' rows;
    None where a side holds no edge."""
    rows = np.asarray(rows, float)
    low, high = rows[rows[:, 1] < split, 0], rows[rows[:, 1] >= split, 0]
    return (float(np.median(low)) if len(low) else None, float(np.median(high)) if len(high) else None,
            int(len(low)), int(len(high)))


def _one_line(text, pattern_re, what, deck):
    found = [n for n, line in enumerate(text) if re.match(pattern_re, line)]
    if len(found) != 1:
        raise MeasureError(f"{deck}: {len(found)} lines {what}, one expected")
    return found[0]


def rx_deck(text, pattern_path, title, extra=(), deck=RX_DECK):
    """benches/rx.sp with the stimulus changed for the transistor check: its pattern include
    replaced, the noise current through the ammeter Vnz (saved and written with the rest),
    and `extra` lines after the noise source. Each line it changes must occur once."""
    lines = text.split("\n")
    lines[0] = title
    n = _one_line(lines, r"(?i)^\.include\s+benches/rx_pattern\.sp\s*$", "including benches/rx_pattern.sp", deck)
    lines[n] = f".include {pattern_path}"
    n = _one_line(lines, r"(?i)^Inz\s+pd_ret\s+pd_in\s", "'Inz pd_ret pd_in ...'", deck)
    lines[n:n + 1] = [re.sub(r"(?i)^Inz\s+pd_ret\s+pd_in\s", "Inz pd_ret nzm ", lines[n]), "Vnz nzm pd_in 0", *extra]
    n = _one_line(lines, r"(?i)^save\s", "'save ...'", deck)
    lines[n] += " i(vnz)"
    n = _one_line(lines, r"(?i)^write\s+rx\.raw\s", "'write rx.raw ...'", deck)
    lines[n] += " i(vnz)"
    note = ("* Generated by scripts/records.py from benches/rx.sp for the long records' transistor check: the pattern is "
            f"{pattern_path}, the noise current runs through the ammeter Vnz" + (", and the ambient term is added" if extra else "") + ".")
    return "\n".join([lines[0], note] + lines[1:])


def seeded_header(text, seed):
    """A model run's header with its `.option seed=` line (exactly one) set to seed."""
    pat = re.compile(r"(?im)^\.option\s+seed\s*=\s*\S+\s*$")
    if len(pat.findall(text)) != 1:
        raise MeasureError("the model run's header holds no single '.option seed=' line")
    return pat.sub(f".option seed={int(seed)}", text)


def header_param(text, name):
    """A parameter that a header (or a deck that signoff wrote, which repeats it at its end)
    sets, once or to one value each time."""
    found = {float(v) for v in re.findall(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)\s*$", text)}
    if len(found) != 1:
        raise MeasureError(f"the header sets {name} to {len(found)} values, one expected")
    return found.pop()


CSV_NOTE = "# Generated by python3 scripts/records.py (make records) with doc/records.md; do not edit by hand."


def pwd_csv(rows):
    """doc/records_pwd.csv: one line a corner and bin (corner, lo_pct, hi_pct, pulses), after
    one comment line that says where it comes from."""
    out = [CSV_NOTE, "corner,lo_pct,hi_pct,pulses"]
    for corner, counts in rows:
        if len(counts) != len(BINS) - 1:
            raise ValueError(f"{corner}: {len(counts)} bins, {len(BINS) - 1} expected")
        out += [f"{corner},{BINS[i]:g},{BINS[i + 1]:g},{c}" for i, c in enumerate(counts)]
    return "\n".join(out) + "\n"


MOD_FIELDS = ("corner", "f_hz", "depth_pct", "failed_pct", "resolution_pct", "window_us", "runs", "wrong_at_failed",
              "pwd_at_depth_pct", "result")


def modulation_csv(rows):
    """doc/records_modulation.csv: one line an ambient record. depth_pct is empty where the
    record has wrong cells even at 0 %, failed_pct where no depth tried failed. One comment
    line first, as in pwd_csv."""
    out = [CSV_NOTE, ",".join(MOD_FIELDS)]
    for row in rows:
        if set(row) != set(MOD_FIELDS):
            raise ValueError(f"an ambient row holds {sorted(row)}, not {sorted(MOD_FIELDS)}")
        cells = []
        for key in MOD_FIELDS:
            value = row[key]
            if value is None or (isinstance(value, float) and math.isnan(value)):
                cells.append("")
            elif isinstance(value, str):
                if "," in value or '"' in value:
                    value = '"' + value.replace('"', '""') + '"'
                cells.append(value)
            else:
                cells.append(f"{value:g}")
        out.append(",".join(cells))
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------------------------------------
# Decoding a run

def decode(time, rxd, en, transitions, end, vth):
    """boltrx.rx's figures of a run, with the distortion of each pulse of its steady window and
    its wrong cells (k) there. The pulses are rx.decode's at the latency that rx.figures chose;
    their count and worst must agree with rx.figures, or the decode is refused."""
    time = np.asarray(time, float)
    got = rx.figures(time, rxd, en, np.zeros(len(time)), transitions, end, vth)
    en_edges, en_dirs = crossings(time, en, vth)
    t_en = float(en_edges[en_dirs > 0][0])
    stop = min(float(time[-1]), end) - UI
    start = t_en + rx.WAKE_LIMIT
    k_all = range(math.ceil(t_en / UI), math.floor(stop / UI) + 1)
    k_steady = [k for k in k_all if k * UI >= start]
    if math.isnan(got.latency_ns):
        return got, [], list(k_steady)
    edges = [float(t) for t in crossings(time, rxd, vth)[0]]
    bad, pulses, _ = rx.decode(edges, got.latency_ns * 1e-9, transitions, k_all)
    wrong = sorted(k for k in k_steady if k in bad)
    pwd = [p for t0, _, p in pulses if t0 >= start]
    if len(wrong) != got.errors or len(pwd) != got.pulses or (pwd and not math.isclose(max(pwd), got.pwd_pct, rel_tol=1e-9)):
        raise MeasureError("the pulses decoded here disagree with boltrx.rx's figures")
    return got, pwd, wrong


# ---------------------------------------------------------------------------------------------
# The model's corner runs

@dataclasses.dataclass
class Card:
    corner: str
    folder: Path          # the model bench's run folder
    params: dict
    sig_n: float
    dt_n: float
    in_rms: float
    core: str
    header: str           # the text of its header.spice
    vddd: float
    made: str             # how the folder was made
    init: Path            # signoff's start-up folder of that run (its .spiceinit)


def read_card(corner, folder, made):
    folder = ROOT / folder
    need = ["model_params.json", "header.spice", "cells.spice", "boltrx_rx.osdi"]
    missing = [n for n in need if not (folder / n).is_file()]
    if missing:
        raise MeasureError(f"{folder}: no {', '.join(missing)}: not the folder of a model bench run")
    try:
        card = json.loads((folder / "model_params.json").read_text())
        params, sig_n, dt_n, in_rms = card["params"], float(card["sig_n"]), float(card["dt_n"]), float(card["in_rms"])
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{folder}/model_params.json: unreadable ({error})") from None
    if not isinstance(params, dict) or any(k not in params for k in LOOP_KEYS):
        raise MeasureError(f"{folder}/model_params.json holds no {', '.join(k for k in LOOP_KEYS if k not in (params or {}))}: "
                           "fitted before the model had its offset loop's restoration and excess; run the model bench again")
    if card.get("corner") not in ("", corner):
        raise MeasureError(f"{folder}/model_params.json was fitted at {card.get('corner')}, not at {corner}")
    if not math.isclose(model.noise_sigma(in_rms, dt=dt_n), sig_n, rel_tol=1e-6):
        raise MeasureError(f"{folder}/model_params.json: sig_n does not follow from in_rms")
    header = (folder / "header.spice").read_text()
    return Card(corner, folder, params, sig_n, dt_n, in_rms, card.get("core", "?"), header, header_param(header, "vddd"), made,
                spice_init(folder))


def spice_init(folder):
    """The start-up folder of a model run (signoff's spice folder beside its spec folder). Each
    model deck runs in its own folder with a copy of its .spiceinit, which ngspice reads from
    the current folder before any other, so runs at different corners can run side by side."""
    init = Path(folder).parents[2] / "spice"
    if not (init / ".spiceinit").is_file():
        raise MeasureError(f"{init}: no .spiceinit of signoff's beside the model run")
    model.check_startup(init)
    return init


# ---------------------------------------------------------------------------------------------
# The runs

class Records:
    def __init__(self, args):
        self.args = args
        self.out = Path(args.out)
        self.state_path = self.out / "records.json"
        self.lock = threading.Lock()
        self.state = {"cards": {}, "stream": {}, "ambient": {}, "check": {}, "failures": [], "tasks": []}
        self.cards = {}

    def save(self):
        with self.lock:
            text = json.dumps(self.state, indent=1, default=float)
            self.state_path.write_text(text + "\n")

    def fail(self, what, error):
        with self.lock:
            self.state["failures"].append(f"{what}: {error}")
        print(f"records: {what}: {error}", file=sys.stderr, flush=True)

    # ---- model parameters
    def fit(self, corner):
        given = self.args.model_runs.get(corner)
        if given:
            folder, made = Path(given), f"given: {given}"
        else:
            out = self.out / f"model_{corner}"
            cmd = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", _rel(out), "-j", "1"]
            done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
            (self.out / f"model_{corner}.log").write_text(done.stdout + done.stderr)
            folder = out / "spec" / "model" / corner
            made = " ".join(cmd)
            if done.returncode != 0 and not (folder / "model_params.json").is_file():
                raise MeasureError(f"the model bench failed at {corner} (exit {done.returncode}); see {self.out}/model_{corner}.log")
        card = read_card(corner, folder, made)
        self.cards[corner] = card
        log = folder / "command.log"
        lines = [line for line in log.read_text().splitlines() if line.startswith("model:") or " = " in line] if log.is_file() else []
        with self.lock:
            self.state["cards"][corner] = {"folder": _rel(folder), "made": made, "core": card.core, "sig_n": card.sig_n,
                                           "in_rms": card.in_rms, "dt_n": card.dt_n, "vddd": card.vddd,
                                           "params": card.params, "printed": lines}
        self.save()

    def model_deck(self, card, folder, title, seed, sources, stop, noise=True, saves=("v(rxd)",)):
        """A model deck in folder: the model bench's circuit (model._model_bench) under the
        corner's header with `seed`, the given photocurrent sources, the seeded noise current
        of the model bench (sigma from model_params.json) unless noise is False; it saves and
        writes `saves`."""
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(card.init / ".spiceinit", folder / ".spiceinit")
        (folder / "header.spice").write_text(seeded_header(card.header, seed))
        osdi = card.folder / "boltrx_rx.osdi"
        lines = [title, f'.include "{folder / "header.spice"}"', f'.include "{card.folder / "cells.spice"}"']
        lines += model._model_bench(osdi, card.params) + list(sources)
        if noise:
            lines.append(f"INZ pd_ret pd_in dc 0 trrandom(2 {card.dt_n:g} 0 {card.sig_n:g} 0)")
        lines += [".save " + " ".join(saves), ".control", f"pre_osdi {osdi}", "set num_threads=1",
                  f"tran {TSTEP} {stop:.9e} 0 {TMAX}", "write run.raw " + " ".join(saves), ".endc", ".end"]
        (folder / "run.sp").write_text("\n".join(lines) + "\n")

    def run_model(self, card, folder, transitions, end, en_at=None):
        """Runs folder/run.sp and decodes it: (figures, pwd list, wrong cells, seconds)."""
        began = time.time()
        run_ngspice(folder, "run.sp")
        seconds = time.time() - began
        data = raw.read(folder / "run.raw", ["v(rxd)"])
        t = data["time"]
        if en_at is None:
            en = np.where(np.arange(len(t)) == 0, 0.0, card.vddd)     # enable at t = 0: settled from the start
        else:
            en = np.interp(t, [0, en_at, en_at + 0.5e-9, t[-1] + 1], [0, 0, card.vddd, card.vddd])
        got, pwd, wrong = decode(t, data["v(rxd)"], en, transitions, end, card.vddd / 2)
        if not self.args.keep_raw and en_at is None:
            (folder / "run.raw").unlink()
        return got, pwd, wrong, seconds

    # ---- (a) the long stream
    def chunk(self, corner, j, levels):
        card = self.cards[corner]
        folder = self.out / f"stream_{corner}" / f"chunk_{j:02d}"
        part = chunk_levels(levels, j, self.args.cells)
        stop = chunk_stop(self.args.cells)
        points = pattern.pwl_points(part, I_BG, PP, EDGE, stop)
        transitions, end = rx.pattern_transitions(points)
        self.model_deck(card, folder, f"boltrx records: long stream, chunk {j} (stream cells {j * self.args.cells} on), model at {corner}",
                        1 + j, [b_pwl_line("BPH", points)], stop)
        got, pwd, wrong, seconds = self.run_model(card, folder, transitions, end)
        if got.cells != self.args.cells:
            raise MeasureError(f"chunk {j} counted {got.cells} cells, {self.args.cells} expected")
        first = j * self.args.cells
        result = {"seed": 1 + j, "cells": got.cells, "errors": got.errors, "pulses": got.pulses,
                  "pwd_max": got.pwd_pct if pwd else None, "latency_ns": got.latency_ns, "seconds": seconds,
                  "wrong_cells": [first + k for k in wrong], "folder": _rel(folder)}
        (folder / "pwd.json").write_text(json.dumps([round(p, 5) for p in pwd]) + "\n")
        with self.lock:
            self.state["stream"].setdefault(corner, {})[str(j)] = result
        self.save()
        print(f"records: stream {corner} chunk {j}: {got.cells} cells, {got.errors} wrong, {got.pulses} pulses, "
              f"worst {got.pwd_pct:.2f} % ({seconds:.0f} s)", flush=True)

    # ---- (b) ambient light
    def ambient(self, corner, f, levels):
        card = self.cards[corner]
        win = ambient_window(f)
        points = pattern.pwl_points(first_cells(levels, win.stop), I_BG, PP, EDGE, win.stop)
        transitions, end = rx.pattern_transitions(points)
        runs = {}

        def passes(depth):
            folder = self.out / f"ambient_{corner}" / f"f_{f:g}" / f"d_{depth:08.4f}"
            self.model_deck(card, folder, f"boltrx records: ambient {f:g} Hz at depth {depth:g} %, model at {corner}",
                            AMBIENT_SEED, [b_pwl_line("BPH", points), ambient_line(depth, f, win.phase0)], win.stop)
            got, pwd, wrong, seconds = self.run_model(card, folder, transitions, end)
            runs[depth] = {"errors": got.errors, "cells": got.cells, "pulses": got.pulses,
                           "pwd_max": got.pwd_pct if pwd else None, "seconds": seconds}
            return got.errors == 0

        result = bisect_depth(passes, self.args.steps)
        found, failed = result.found, result.failed
        row = {"f": f, "window_us": win.length * 1e6, "holds": win.holds, "phase0": win.phase0, "stop_us": win.stop * 1e6,
               "found": found, "failed": failed, "tried": result.tried, "runs": {f"{d:g}": r for d, r in runs.items()},
               "resolution": TOP / 2 ** self.args.steps, "cells": runs[TOP]["cells"],
               "seconds": sum(r["seconds"] for r in runs.values())}
        with self.lock:
            self.state["ambient"].setdefault(corner, {})[f"{f:g}"] = row
        self.save()
        print(f"records: ambient {corner} {f:g} Hz: {depth_text(found, failed)} ({len(runs)} runs, {row['seconds']:.0f} s)", flush=True)

    # ---- (c) transistor check
    def check(self, name, extra, depth=None):
        """rx on transistors at tt with the long stream's first 52 us (and `extra` lines), then
        the model on the same stimulus with the rx run's own noise replayed."""
        folder = self.out / f"check_{name}"
        folder.mkdir(parents=True, exist_ok=True)
        points = pattern.pwl_points(first_cells(self.levels, CHECK_STOP), I_BG, PP, EDGE, CHECK_STOP)
        pat = folder / "pattern.sp"
        pat.write_text(pwl_subckt(points, f"the long stream's first {CHECK_STOP * 1e6:g} us (seed {STREAM_SEED}), "
                                          f"{I_BG * 1e6:g} uA + {PP * 1e6:g} uA pp, {EDGE * 1e9:g} ns edges"))
        rel = _rel(pat)
        deck = folder / "rx.sp"
        deck.write_text(rx_deck((ROOT / RX_DECK).read_text(), rel, f"boltrx records: rx on transistors, check {name}", extra))
        bench = f"records_{name}"
        config = folder / "check.toml"
        config.write_text("\n".join([
            "# Generated by scripts/records.py: the project's configuration with the long records' transistor check.",
            f'include = "{CONFIG}"', "", "[[bench]]", f'name = "{bench}"', f'deck = "{_rel(deck)}"',
            f'post = "python3 -m boltrx.measure rx --pattern {rel}"', "minutes = 30", ""]))
        runs = folder / "run"
        cmd = ["signoff", "sim", _rel(config), bench, "--corner", "tt", "--out", _rel(runs), "-j", "1"]
        began = time.time()
        done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
        (folder / "signoff.log").write_text(done.stdout + done.stderr)
        self.compare(name, extra, depth, points, cmd, done.returncode, time.time() - began)

    def compare(self, name, extra, depth, points, cmd, rc, rx_seconds):
        """The rx run of check `name` decoded, and the model twin run on its stimulus."""
        folder = self.out / f"check_{name}"
        pat = folder / "pattern.sp"
        bench = f"records_{name}"
        run_dir = folder / "run" / "spec" / bench / "tt"
        if not (run_dir / "rx.raw").is_file():
            raise MeasureError(f"rx on transistors gave no raw file (signoff's exit {rc}); see {_rel(folder)}/signoff.log")
        data = raw.read(run_dir / "rx.raw", ["v(rxd)", "v(en)", "i(vnz)", "v(xrx.op)", "v(xrx.on)"])
        vddd = header_param((run_dir / "run.sp").read_text(), "vddd")
        transitions, end = rx.pattern_transitions(points)
        got_t, pwd_t, wrong_t = decode(data["time"], data["v(rxd)"], data["v(en)"], transitions, end, vddd / 2)
        log = (run_dir / "run.log").read_text(errors="replace") if (run_dir / "run.log").is_file() else ""
        nz = re.findall(r"seeded noise from the \.noise of the core fixture at this corner: (\S+) A rms", log)
        in_nz = float(nz[-1]) if nz else None
        # the model twin: the same pattern file, the same extra lines, the rx run's noise replayed
        card = self.cards["tt"]
        dt = card.dt_n
        n_slots = int(math.floor(float(data["time"][-1]) / dt + 1e-9))
        values = slot_values(data["time"], data["i(vnz)"], dt, n_slots)
        noise = folder / "noise.sp"
        noise.write_text("* Generated by scripts/records.py: the noise current of the rx run in "
                         f"{run_dir}, replayed ({n_slots} values held {dt * 1e9:g} ns each).\n"
                         "INZR pd_ret pd_in dc 0 pwl(\n" + "\n".join(f"+ {t:.9e} {i:.6e}" for t, i in replay_points(values, dt)) + "\n+ )\n")
        twin = folder / "model"
        self.model_deck(card, twin, f"boltrx records: the model on check {name}'s stimulus", 1,
                        [f'.include "{pat}"', "XPH pd_in pd_ret rx_photocurrent", f'.include "{noise}"', *extra],
                        float(data["time"][-1]), noise=False, saves=("v(rxd)", "v(op)", "v(on)"))
        got_m, pwd_m, wrong_m, m_seconds = self.run_model(card, twin, transitions, end, en_at=EN_AT)
        # where the two part: on - op (the loop's residual at CHECK_F, the data's swing about it) and
        # the comparator (its delay against its overdrive), over the steady window
        twin_data = raw.read(twin / "run.raw", ["v(rxd)", "v(op)", "v(on)"])
        t_from = EN_AT + rx.WAKE_LIMIT
        t_to = t_from + math.floor((min(float(data["time"][-1]), float(twin_data["time"][-1])) - t_from) * CHECK_F + 1e-6) / CHECK_F
        parts = {}
        for side, d, p_, n_, vth in (("rx", data, "v(xrx.op)", "v(xrx.on)", vddd / 2),
                                     ("model", twin_data, "v(op)", "v(on)", card.vddd / 2)):
            x = d[n_] - d[p_]
            amp, phase, mean = sine_part(d["time"], x, CHECK_F, t_from, t_to)
            low, high, n_low, n_high = delay_split(comparator_delays(d["time"], x, d["v(rxd)"], vth, t_from))
            parts[side] = {"amp": amp, "phase": phase, "mean": mean, "delay_low": low, "delay_high": high,
                           "n_low": n_low, "n_high": n_high}
        cells = (run_dir / "cells.spice")
        source = SOURCE_RX.get(model.core_source(cells), "?") if cells.is_file() else "?"
        row = {"depth": depth, "extra": list(extra), "rx_folder": _rel(run_dir), "rx_command": " ".join(cmd), "rx_source": source,
               "rx": {"cells": got_t.cells, "errors": got_t.errors, "pulses": got_t.pulses, "pwd_max": got_t.pwd_pct if pwd_t else None,
                      "latency_ns": got_t.latency_ns, "wake_us": got_t.wake_us, "seconds": rx_seconds,
                      "wrong_cells": wrong_t[:50]},
               "model": {"cells": got_m.cells, "errors": got_m.errors, "pulses": got_m.pulses,
                         "pwd_max": got_m.pwd_pct if pwd_m else None, "latency_ns": got_m.latency_ns, "seconds": m_seconds,
                         "wrong_cells": wrong_m[:50], "folder": _rel(twin)},
               "noise_in_rms": in_nz, "noise_sigma": model.noise_sigma(in_nz, dt=dt) if in_nz else None,
               "noise_slots": n_slots, "noise_rms_recorded": float(np.std(values)), "signoff_rc": rc,
               "parts": parts, "parts_window_us": [t_from * 1e6, t_to * 1e6]}
        with self.lock:
            self.state["check"][name] = row
        self.save()
        print(f"records: check {name}: transistors {got_t.errors} wrong, worst {got_t.pwd_pct:.2f} %; "
              f"model {got_m.errors} wrong, worst {got_m.pwd_pct:.2f} %", flush=True)


# ---------------------------------------------------------------------------------------------
# Scheduling: at most --jobs runs at once, each task started once what it needs is done

class Task:
    def __init__(self, name, body, needs=(), part=""):
        self.name, self.body, self.needs, self.part = name, body, list(needs), part
        self.ok = None
        self.seconds = 0.0


def schedule(tasks, jobs, recs):
    """Runs the tasks in their order, each once the tasks it needs are done; a task whose
    need failed is not run and is recorded as such."""
    pending, running, done = list(tasks), {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        while pending or running:
            for task in list(pending):
                if len(running) >= jobs:
                    break
                if any(done.get(n) is False for n in task.needs):
                    pending.remove(task)
                    task.ok = False
                    done[task.name] = False
                    recs.fail(task.name, "not run: " + ", ".join(n for n in task.needs if done.get(n) is False) + " failed")
                    continue
                if all(done.get(n) for n in task.needs):
                    pending.remove(task)
                    running[pool.submit(_timed, task)] = task
            if not running:
                if pending:
                    raise MeasureError("tasks wait on tasks that do not exist: " + ", ".join(t.name for t in pending))
                break
            finished, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in finished:
                task = running.pop(future)
                error = future.result()
                task.ok = error is None
                done[task.name] = task.ok
                if error is not None:
                    recs.fail(task.name, error)
                with recs.lock:
                    recs.state["tasks"].append({"name": task.name, "part": task.part, "ok": task.ok, "seconds": task.seconds})
    return done


def _timed(task):
    began = time.time()
    try:
        task.body()
        return None
    except (MeasureError, OSError, ValueError, subprocess.SubprocessError) as error:
        return str(error)
    except Exception as error:  # a crash is recorded as one, with its kind
        return f"crashed ({type(error).__name__}: {error})"
    finally:
        task.seconds = time.time() - began


# ---------------------------------------------------------------------------------------------
# The record

def sources_digest():
    files = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "--", "spice", "benches", "boltrx", "rtl", "signoff",
                            "layout", "model", "scripts"], cwd=ROOT, capture_output=True, text=True).stdout.split()
    digest = hashlib.sha1()
    for name in sorted(files):
        path = ROOT / name
        if path.is_file():
            digest.update(path.read_bytes())
    return digest.hexdigest()[:12]


def made_line():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip() or "?"
    dirty = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain", "--", "spice", "benches", "boltrx", "model",
                            "scripts", "signoff"], cwd=ROOT, capture_output=True, text=True).stdout.split("\n")
    changed = sorted({line[3:] for line in dirty if line.strip()})
    return head, changed


def _rel(path):
    """A path as the project names it: from its root where it lies inside."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def _source(cards, corner):
    return f"model ({cards[corner]['folder']})" if corner in cards else "model (no parameters)"


def _ns(value):
    return None if value is None else value * 1e9


def _f(value, fmt="{:.2f}"):
    return "-" if value is None or (isinstance(value, float) and math.isnan(value)) else fmt.format(value)


def stream_summary(state, corner):
    """Totals and the distortion's statistics of a corner's chunks (from their pwd.json)."""
    chunks = state["stream"].get(corner, {})
    pwd = []
    for j, row in sorted(chunks.items(), key=lambda kv: int(kv[0])):
        pwd += json.loads((ROOT / row["folder"] / "pwd.json").read_text())
    total = {"chunks": len(chunks), "cells": sum(r["cells"] for r in chunks.values()),
             "errors": sum(r["errors"] for r in chunks.values()), "pulses": sum(r["pulses"] for r in chunks.values()),
             "wrong_cells": sorted(k for r in chunks.values() for k in r["wrong_cells"]),
             "seconds": sum(r["seconds"] for r in chunks.values())}
    if len(pwd) != total["pulses"]:
        raise MeasureError(f"{corner}: {len(pwd)} pulse widths on file for {total['pulses']} pulses")
    return total, (pwd_stats(pwd) if pwd else None), (histogram(pwd) if pwd else None)


def write_record(state, args):
    doc = Path(args.doc)
    out = _rel(args.out)
    run = state.get("run", {})
    cards = state["cards"]
    lines = [f"# Long records on the receiver's model",
             "",
             f"Generated by `{run.get('command', 'python3 scripts/records.py run')}` on commit "
             f"{run.get('commit', '?')}{run.get('dirty', '')}; do not edit by hand. Rewritten by "
             f"`python3 scripts/records.py write` from {out}/records.json. Runs made {run.get('date', '?')}, "
             f"{run.get('minutes', '?')} min of wall time with {run.get('jobs', '?')} simulations at a time"
             f"{run.get('changed', '')}.",
             "",
             "Every figure below comes from a run named beside it: `model` is the Verilog-A model "
             "(model/boltrx_rx.va, compiled by OpenVAF) with the parameters that the model bench fitted at that "
             "corner (its run folder is named); the transistor check's rx runs are the whole receiver on "
             "transistors (core extracted, rest schematic).",
             "",
             "## How the records are made",
             "",
             f"- Stimulus: photocurrent {I_BG * 1e6:g} uA background plus {PP * 1e6:g} uA peak-to-peak biphase-mark data with "
             f"preambles (boltrx.bmc, payload seed {STREAM_SEED}), {EDGE * 1e9:g} ns linear edges, UI {UI * 1e9:.3f} ns, plus "
             "a seeded noise current (trrandom, a Gaussian held 10 ns) whose sigma is the corner's model_params.json's: "
             "that corner's .noise of the extracted core (in_rms) plus the background's shot noise 2qI at 10 uA. It is an "
             "estimate: ngspice's devices make no noise in a transient, and the ambient records keep the sigma of 10 uA.",
             "- The model: the model bench's circuit (the model with the 0.57 pF photodiode, rxd into a kit inverter "
             f"and 100 fF), transient step {TSTEP}, largest step {TMAX} as in the model bench. Each run starts settled at "
             "t = 0 (its operating point is the closed loop at the first photocurrent) and is decoded by boltrx.rx with "
             "the enable at t = 0, so its first 20 us are not counted. The offset loop of the model is the ocl_ota's "
             "slow mode: its linear integrator with the amplifier's excess (a zero and a pole pair) and the "
             "decision-directed restoration (V_dd times the high-passed decision, less at the integrator's input); "
             "it has no slew path, and its sink is linear in vg: where the transistors' loop slews or their sink "
             "leaves its range (deep ambient modulation, a background near 0), the model does not show it.",
             "- In the model runs the pattern is a B source's pwl over the pattern's corners in place of a PWL current "
             "source (ngspice searches a PWL source's corners from the first at every step, which makes a "
             "10,000-cell chunk several times as long); a B source sets no breakpoints at its corners. The transistor "
             "check and its model twin keep the PWL source.",
             "- Decoding (boltrx.rx): a cell is right when exactly one rxd edge lies within half a UI of its boundary "
             "where the pattern changes level, and none where it does not; the chain's latency is found from the "
             "edges. A pulse runs from one rxd edge to the next, both on right cells; its distortion is "
             "|width - n UI| / UI. Pulses next to a wrong cell are not counted.",
             ""]
    lines += ["## The model's parameters", "",
              "| corner | run (model bench folder) | made by | core | R_T kohm | f0 MHz | q | A_fda | fp_fda MHz | Gm nS | "
              "C_int pF | hyst mV | tau_d ns | in_rms nA | noise sigma nA |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, c in cards.items():
        p = c["params"]
        lines.append(f"| {corner} | {c['folder']} | `{c['made']}` | {c['core']} | {p['r_t'] / 1e3:.2f} | {p['f0'] / 1e6:.2f} | "
                     f"{p['q']:.3f} | {p['a_fda']:.2f} | {p['fp_fda'] / 1e6:.1f} | {p['gm_ota'] * 1e9:.1f} | "
                     f"{p['c_int'] * 1e12:.2f} | {p['hyst'] * 1e3:.1f} | {p['tau_d'] * 1e9:.2f} | {c['in_rms'] * 1e9:.2f} | "
                     f"{c['sig_n'] * 1e9:.1f} |")
    lines += ["", "The offset loop's parameters from the same runs, and the model's loop gain from them (boltrx.model."
              "unity_gain: where |T| falls through 1, and 180 deg plus its phase there): the ota's excess "
              "(1 - s tz) / (1 + s/(w0 q) + s^2/w0^2) and the restoration's level V_dd (as an equivalent on - op) and "
              "high-pass time constant tau_dd.", "",
              "| corner | tz ns (zero MHz) | f0_ota MHz | q_ota | V_dd mV | tau_dd us | loop corner kHz | phase margin deg |",
              "|---|---|---|---|---|---|---|---|"]
    for corner, c in cards.items():
        p = c["params"]
        missing = [k for k in LOOP_KEYS if k not in p]
        if missing:
            lines.append(f"| {corner} | not in its model_params.json (no {', '.join(missing)}) | | | | | | |")
            continue
        try:
            fc, pm = model.unity_gain(p)
            loop = f"{fc / 1e3:.1f} | {pm:.1f}"
        except MeasureError as error:
            loop = f"- ({error}) | -"
        zero = f"{1 / (2 * math.pi * abs(p['tz_ota'])) / 1e6:.2f}" if p["tz_ota"] else "none"
        lines.append(f"| {corner} | {p['tz_ota'] * 1e9:.1f} ({zero}) | {p['f0_ota'] / 1e6:.2f} | {p['q_ota']:.3f} | "
                     f"{p['v_dd'] * 1e3:.1f} | {p['tau_dd'] * 1e6:.2f} | {loop} |")
    for corner, c in cards.items():
        printed = [line for line in c.get("printed", []) if line.startswith(("bw_err_pct", "decode_errors"))]
        if printed:
            lines.append(f"\nThe model bench at {corner} printed: " + "; ".join(printed) + ".")
    # (a)
    cfg = state.get("config", {})
    lines += ["", "## Long stream", "",
              f"One stream of {cfg.get('chunks', '?') * cfg.get('cells', 0):,} counted cells, cut into {cfg.get('chunks', '?')} "
              f"chunks of {cfg.get('cells', 0):,} counted cells; chunk j starts {WARM} cells (20 us) before its counted cells "
              "and its noise seed is 1 + j, so the counted cells of the chunks follow one another in the stream. "
              "Source: model; run: `scripts/records.py run`, the corner's model run folder above; the chunks' decks in "
              f"{out}/stream_CORNER/chunk_NN.", "",
              "| corner | source (model run folder) | chunks | cells counted | wrong cells | pulses counted | pwd median % | 99th % | "
              "99.9th % | max % | run time s |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    hist_rows, wrong_lines = [], []
    for corner in state["config"].get("corners", []):
        if corner not in state["stream"]:
            lines.append(f"| {corner} | not run | | | | | | | | | |")
            continue
        total, stats, hist = stream_summary(state, corner)
        s = stats or {}
        lines.append(f"| {corner} | {_source(cards, corner)} | {total['chunks']} of {cfg['chunks']} | {total['cells']:,} | {total['errors']} | {total['pulses']:,} | "
                     f"{_f(s.get('median'))} | {_f(s.get('p99'))} | {_f(s.get('p999'))} | {_f(s.get('max'))} | {total['seconds']:.0f} |")
        if hist:
            hist_rows.append((corner, hist))
        if total["wrong_cells"]:
            wrong_lines.append(f"- {corner}: {total['errors']} wrong cells, at stream cells "
                               + ", ".join(map(str, total["wrong_cells"][:40])) + (" ..." if total["errors"] > 40 else ""))
    lines += ["", "The histogram of the distortion is in doc/records_pwd.csv (bins of 0.25 % of the UI up to 15 %, the "
              "row's limit, and one open bin above), one line a corner and bin. The edges' times are interpolated "
              f"between time points at most {TMAX} apart ({TMAX_S / UI * 100:.2f} % of the UI), a grain that its narrow bins show."]
    if wrong_lines:
        lines += ["", "Wrong cells (stream cell index, 0 at the stream's first cell):", ""] + wrong_lines
    lines += ["", "Per chunk:", "", "| corner | chunk | seed | cells | wrong | pulses | worst pwd % | latency ns |", "|---|---|---|---|---|---|---|---|"]
    for corner, chunks in state["stream"].items():
        for j, r in sorted(chunks.items(), key=lambda kv: int(kv[0])):
            lines.append(f"| {corner} | {j} | {r['seed']} | {r['cells']:,} | {r['errors']} | {r['pulses']:,} | {_f(r['pwd_max'])} | "
                         f"{_f(r['latency_ns'], '{:.1f}')} |")
    # (b)
    mod_rows = []
    lines += ["", "## Ambient-light modulation", "",
              f"Background {I_BG * 1e6:g} uA x (1 + d sin(2 pi f t)) with the stream's first cells on top (the same data at every "
              f"f and depth) and noise seed {AMBIENT_SEED}. For each f: a run at d = {TOP:g} %; if it has a wrong cell, "
              f"{cfg.get('steps', STEPS)} bisection steps over 0..{TOP:g} % (resolution {TOP / 2 ** cfg.get('steps', STEPS):.4g} %), "
              "then 0 % if nothing passed; the answer is the largest depth tried with no wrong cell, the next figure the "
              "smallest tried with one. Bisection assumes one boundary between the two; it is not shown that a depth "
              "below the answer never fails. Each record runs 20 us settling, then its counted window: whole periods "
              f"(at least {W_MIN * 1e6:g} us) where a period fits {W_MAX * 1e6:g} us; else half a period from the minimum "
              f"to the maximum where that fits; else {W_MAX * 1e6:g} us about the steepest (rising) slope, which for "
              "a loop far faster than the sine is what matters (its tracking error follows the slope). Source: model; run: "
              f"`scripts/records.py run`, the corner's model run folder above; decks in {out}/ambient_CORNER/f_F/d_DEPTH.", "",
              "| corner | source (model run folder) | f Hz | counted window us | what it holds | cells | runs | "
              "largest depth with no wrong cell | wrong cells at the failing depth | worst pwd at the depth % | run time s |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in state["config"].get("ambient_corners", []):
        rows = state["ambient"].get(corner, {})
        for f in state["config"].get("frequencies", []):
            r = rows.get(f"{f:g}")
            if r is None:
                lines.append(f"| {corner} | {_source(cards, corner)} | {f:g} | not run | | | | | | | |")
                continue
            at = r["runs"].get(f"{r['found']:g}") if r["found"] is not None else None
            fail = r["runs"].get(f"{r['failed']:g}") if r["failed"] is not None else None
            lines.append(f"| {corner} | {_source(cards, corner)} | {f:g} | {r['window_us']:.1f} | {r['holds']} | {r['cells']:,} | {len(r['runs'])} | "
                         f"{depth_text(r['found'], r['failed'])} | {fail['errors'] if fail else '-'} | "
                         f"{_f(at['pwd_max']) if at else '-'} | {r['seconds']:.0f} |")
            mod_rows.append({"corner": corner, "f_hz": f, "depth_pct": r["found"], "failed_pct": r["failed"],
                             "resolution_pct": r["resolution"], "window_us": round(r["window_us"], 3), "runs": len(r["runs"]),
                             "wrong_at_failed": fail["errors"] if fail else None,
                             "pwd_at_depth_pct": round(at["pwd_max"], 3) if at and at["pwd_max"] is not None else None,
                             "result": depth_text(r["found"], r["failed"])})
    not_ambient = [c for c in state["config"].get("corners", []) if c not in state["config"].get("ambient_corners", [])]
    if not_ambient:
        spent = {c: sum(r["seconds"] for r in state["ambient"].get(c, {}).values()) for c in state["config"].get("ambient_corners", [])}
        lines += ["", f"Not run at {', '.join(not_ambient)}: the ambient records took "
                  + ", ".join(f"{s / 60:.0f} min of run time at {c}" for c, s in spent.items())
                  + f"; at {' and '.join(not_ambient)} they would add about as much each, which with two runs at a time "
                  "puts make records past its hour. `python3 scripts/records.py run --ambient-corners "
                  f"{','.join(state['config'].get('corners', []))}` runs them."]
    lines += ["", "doc/records_modulation.csv holds these rows (depth_pct empty: wrong cells even at 0 %; failed_pct "
              "empty: no depth tried failed). Both CSV files start with one comment line (#) that names their generator."]
    # (c)
    lines += ["", "## Transistor check", "",
              "rx on transistors at tt (benches/rx.sp with its pattern replaced by the long stream's first 52 us and its "
              "noise current through an ammeter; the receiver wakes from power-down at en = 1 us; run by `signoff sim` "
              "on a configuration generated beside the deck) and the model on exactly the same stimulus: the same "
              "pattern file, the same ambient line, and the rx run's own seeded noise (sized by the rx deck from the "
              "core fixture's .noise at tt) replayed as a PWL current. Both are decoded over the rx steady window, 20 us "
              "after en to the end.", "",
              "| check | stimulus | source | cells | wrong cells | worst pwd % | latency ns | run |", "|---|---|---|---|---|---|---|---|"]
    for name, r in state["check"].items():
        what = ("long stream, first 52 us" if not r["extra"]
                else f"same, plus ambient {CHECK_F / 1e3:g} kHz at d = {r['depth']:.2f} % (the model's depth there)")
        t, m = r["rx"], r["model"]
        lines.append(f"| {name} | {what} | {r['rx_source']} | {t['cells']} | {t['errors']} | {_f(t['pwd_max'])} | "
                     f"{_f(t['latency_ns'], '{:.1f}')} | `{r['rx_command']}` ({r['rx_folder']}) |")
        lines.append(f"| {name} | {what} | {_source(cards, 'tt')} | {m['cells']} | {m['errors']} | {_f(m['pwd_max'])} | "
                     f"{_f(m['latency_ns'], '{:.1f}')} | {m['folder']} |")
    for name, r in state["check"].items():
        for side, label in (("rx", "transistors"), ("model", "model")):
            if r[side]["errors"]:
                shown = r[side]["wrong_cells"]
                lines.append(f"\n{name}, {label}: {r[side]['errors']} wrong cells, at cells (k x UI from t = 0) "
                             + ", ".join(map(str, shown)) + (f" (the first {len(shown)})" if r[side]["errors"] > len(shown) else "") + ".")
    for name, r in state["check"].items():
        parts = r.get("parts")
        if parts:
            t, m = parts["rx"], parts["model"]
            lo, hi = r["parts_window_us"]
            lines.append(f"\n{name}, where the two part (from {lo:g} to {hi:.1f} us): on - op's component at "
                         f"{CHECK_F / 1e3:g} kHz (least squares of a sine), the loop's residual of the ambient term: "
                         f"transistors {t['amp'] * 1e3:.1f} mV at {t['phase']:.1f} deg, model {m['amp'] * 1e3:.1f} mV at "
                         f"{m['phase']:.1f} deg (mean {t['mean'] * 1e3:.1f} and {m['mean'] * 1e3:.1f} mV); the comparator's "
                         f"delay from on - op's zero crossing to rxd's edge, median over the edges whose overdrive "
                         f"{OD_PROBE * 1e9:g} ns after the crossing is below / at least {OD_SPLIT * 1e3:g} mV: transistors "
                         f"{_f(_ns(t['delay_low']))} / {_f(_ns(t['delay_high']))} ns ({t['n_low']} / {t['n_high']} edges), "
                         f"model {_f(_ns(m['delay_low']))} / {_f(_ns(m['delay_high']))} ns ({m['n_low']} / {m['n_high']} edges).")
    for name, r in state["check"].items():
        if r.get("noise_in_rms"):
            lines.append(f"\n{name}: the rx run sized its noise from {r['noise_in_rms'] * 1e9:.2f} nA rms (sigma "
                         f"{r['noise_sigma'] * 1e9:.1f} nA a 10 ns step; the recorded {r['noise_slots']} values have an rms of "
                         f"{r['noise_rms_recorded'] * 1e9:.1f} nA); the model replays them.")
    missing = [n for n in state["config"].get("checks", []) if n not in state["check"]]
    if missing:
        lines.append("\nNot made: " + ", ".join(missing) + " (see the failures below).")
    # times and failures
    lines += ["", "## Times", "", "Each task's run time (one ngspice thread, or signoff's run of one bench), summed by part; "
              f"{run.get('jobs', '?')} tasks ran at a time.", "",
              "| part | tasks | run time s |", "|---|---|---|"]
    parts = {}
    for t in state["tasks"]:
        p = parts.setdefault(t["part"], [0, 0.0])
        p[0] += 1
        p[1] += t["seconds"]
    for part, (n, s) in parts.items():
        lines.append(f"| {part} | {n} | {s:.0f} |")
    lines += ["", "## Failures", "", "Runs or decodes that gave no figure, with their reasons; wrong cells are figures and "
              "stand in the tables above.", ""]
    lines += [f"- {x}" for x in state["failures"]] or ["None."]
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text("\n".join(lines) + "\n")
    (doc.parent / f"{doc.stem}_pwd.csv").write_text(pwd_csv(hist_rows))
    (doc.parent / f"{doc.stem}_modulation.csv").write_text(modulation_csv(mod_rows))


# ---------------------------------------------------------------------------------------------
# Commands

def run_all(args):
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    recs = Records(args)
    began = time.time()
    before = sources_digest()
    head, changed = made_line()
    recs.state["config"] = {"corners": args.corners, "ambient_corners": args.ambient_corners, "chunks": args.chunks,
                            "cells": args.cells, "steps": args.steps, "frequencies": list(args.frequencies),
                            "checks": [] if args.no_check else ["stream", "ambient"]}
    least = max([math.ceil(ambient_window(f).stop / UI) + 1 for f in args.frequencies] + [math.ceil(CHECK_STOP / UI) + 1])
    levels = recs.levels = stream_levels(args.chunks, args.cells, least)
    # in the order they start: the fits (short), the transistor checks (long, and the ambient
    # one waits for the model's depth at CHECK_F), the ambient records (each a sequence of runs,
    # longest first), then the stream's chunks
    tasks = [Task(f"fit {c}", lambda c=c: recs.fit(c), [], "model fits") for c in args.corners]
    ambient = {c: sorted(args.frequencies, key=lambda f: -ambient_window(f).stop) for c in args.ambient_corners}
    if not args.no_check:
        if "tt" not in args.ambient_corners or CHECK_F not in args.frequencies:
            raise ValueError(f"the transistor check needs the ambient records at tt with {CHECK_F:g} Hz (or --no-check)")

        def check_ambient():
            row = recs.state["ambient"]["tt"][f"{CHECK_F:g}"]
            if row["found"] is None:
                raise MeasureError(f"the model has wrong cells at {CHECK_F:g} Hz even at 0 %: no depth to check")
            recs.check("ambient", [ambient_line(row["found"], CHECK_F, ambient_window(CHECK_F).phase0)], row["found"])
        ambient["tt"].remove(CHECK_F)
        tasks += [Task("check stream", lambda: recs.check("stream", []), ["fit tt"], "transistor check"),
                  Task(f"ambient tt {CHECK_F:g}", lambda: recs.ambient("tt", CHECK_F, levels), ["fit tt"], "ambient"),
                  Task("check ambient", check_ambient, [f"ambient tt {CHECK_F:g}"], "transistor check")]
    for corner, fs in ambient.items():
        tasks += [Task(f"ambient {corner} {f:g}", lambda c=corner, f=f: recs.ambient(c, f, levels), [f"fit {corner}"], "ambient")
                  for f in fs]
    for corner in args.corners:
        tasks += [Task(f"stream {corner} {j}", lambda c=corner, j=j: recs.chunk(c, j, levels), [f"fit {corner}"], "long stream")
                  for j in range(args.chunks)]
    schedule(tasks, args.jobs, recs)
    after = sources_digest()
    recs.state["run"] = {"command": " ".join(["python3", "scripts/records.py"] + args.argv), "commit": head,
                         "dirty": f", with uncommitted changes in {', '.join(changed)}" if changed else "",
                         "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
                         "minutes": math.ceil((time.time() - began) / 60), "jobs": args.jobs,
                         "changed": "" if after == before else f"; the sources changed while the runs ran (digest {before} before, {after} after)"}
    recs.save()
    write_record(recs.state, args)
    print(f"records: wrote {args.doc} in {recs.state['run']['minutes']} min", flush=True)
    return 1 if recs.state["failures"] else 0


def run_write(args):
    path = Path(args.out) / "records.json"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; run `python3 scripts/records.py run` first")
    try:
        state = json.loads(path.read_text())
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    write_record(state, args)
    print(f"records: wrote {args.doc}")
    return 1 if state.get("failures") else 0


def _model_runs(values):
    out = {}
    for value in values or []:
        corner, _, folder = value.partition("=")
        if corner not in CORNERS or not folder:
            raise ValueError(f"--model-run {value!r}: CORNER=FOLDER with CORNER one of {', '.join(CORNERS)}")
        out[corner] = folder
    return out


def _corners(text):
    names = [c for c in text.split(",") if c]
    bad = [c for c in names if c not in CORNERS]
    if bad or not names or len(set(names)) != len(names):
        raise ValueError(f"corners {text!r}: a list of {', '.join(CORNERS)} with commas, each once")
    return names


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 scripts/records.py", description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="what", required=True)
    one = sub.add_parser("run")
    one.add_argument("--corners", default="tt,ss,ff")
    one.add_argument("--ambient-corners", default="tt")
    one.add_argument("--model-run", action="append", help="CORNER=FOLDER: a model bench folder to take that corner's parameters from")
    one.add_argument("--chunks", type=int, default=CHUNKS)
    one.add_argument("--cells", type=int, default=CELLS)
    one.add_argument("--steps", type=int, default=STEPS)
    one.add_argument("--frequencies", default=",".join(f"{f:g}" for f in FREQUENCIES))
    one.add_argument("--jobs", type=int, default=2)
    one.add_argument("--no-check", action="store_true", help="leave the transistor check out")
    one.add_argument("--keep-raw", action="store_true")
    one.add_argument("--out", default="build/records")
    one.add_argument("--doc", default="doc/records.md")
    two = sub.add_parser("write")
    two.add_argument("--out", default="build/records")
    two.add_argument("--doc", default="doc/records.md")
    args = parser.parse_args(argv)
    args.argv = argv
    args.out = str(ROOT / args.out) if not Path(args.out).is_absolute() else args.out
    args.doc = str(ROOT / args.doc) if not Path(args.doc).is_absolute() else args.doc

    def body():
        if args.what == "write":
            return run_write(args)
        args.corners = _corners(args.corners)
        args.ambient_corners = _corners(args.ambient_corners)
        if any(c not in args.corners for c in args.ambient_corners):
            raise ValueError("--ambient-corners must be among --corners")
        args.model_runs = _model_runs(args.model_run)
        for corner, folder in args.model_runs.items():      # refused here, before any run
            if corner not in args.corners:
                raise ValueError(f"--model-run {corner}=...: {corner} is not among --corners")
            read_card(corner, folder, "given")
        try:
            args.frequencies = [float(f) for f in args.frequencies.split(",")]
        except ValueError:
            raise ValueError(f"--frequencies {args.frequencies!r}: numbers in Hz with commas") from None
        if not (1 <= args.jobs <= 2):
            raise ValueError("--jobs: one or two simulations at a time")
        if not (args.chunks >= 1 and args.cells >= 100 and 1 <= args.steps <= 20) or any(f <= 0 for f in args.frequencies):
            raise ValueError("--chunks >= 1, --cells >= 100, --steps 1..20 and positive frequencies")
        return run_all(args)

    return command("records", body)


if __name__ == "__main__":
    sys.exit(main())
