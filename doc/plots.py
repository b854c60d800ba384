"""Generates the datasheet's curves (doc/*.png) from simulation results; the PNGs are committed
with it.

    python3 doc/plots.py [--run build/signoff/boltrx] [--records doc/records_modulation.csv]

Reads the runs of the whole sign-off `signoff run signoff/boltrx.toml` (RUN/spec/BENCH/CORNER/;
for a bench that the whole run lacks, the folder of `signoff sim signoff/boltrx.toml BENCH`,
build/signoff/boltrx.sim.BENCH/spec/BENCH/CORNER/) and the modulation record of
`make records` (RECORDS, written by scripts/records.py). Draws:
- tia_ac.png      the extracted core's transimpedance |tp - tn| / I(pd_in) at tt, ss and ff
                  (tia_ac: the core with the 0.57 pF photodiode, the fda as its load);
- noise.png       its input-referred noise density at tt, ss and ff (tia_noise's .noise, the
                  offset loop closed on transistors, so the ota's noise at vg is in it);
- rx.png          the whole receiver waking from power-down at tt: en, pwr and fast, the sink's
                  gate vg, the fda's output op - on and rxd (rx);
- offset.png      the signed input-referred offsets of the 30 fixed-seed mismatch samples at tt
                  (offset; sign: the comparator's trip level against the data's centre, referred
                  to the input: positive, rxd trips at more photocurrent than the centre);
- trim.png        rejection of a 1 MHz disturbance on pd_ret against the trim code at tt, ss
                  and ff (trim);
- modulation.png  the largest depth of a sine on the 10 uA background at which no cell is wrong,
                  against its frequency (the model, make records), with the transistor check.
A missing run or file stops the script with its name; nothing is drawn from a guess.
"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from boltrx import UI, MeasureError, offset, raw  # noqa: E402
from boltrx import rx as rx_decode  # noqa: E402  (the plot function rx below takes the name)

CORNERS = ("tt", "ss", "ff")
OFFSET_FROM = 12e-6          # the offset bench's post script reads its window from here (signoff/boltrx.toml)
OFFSET_PATTERN = "benches/offset_pattern.sp"   # the offset bench's data (benches/offset.sp)
OFFSET_LIMIT_NA = 30
DPI = 90


class Runs:
    def __init__(self, whole):
        self.whole = Path(whole)

    def folder(self, bench, corner):
        for folder in (self.whole / f"spec/{bench}/{corner}",
                       ROOT / f"build/signoff/boltrx.sim.{bench}/spec/{bench}/{corner}"):
            if folder.is_dir():
                return folder
        raise MeasureError(f"no run of {bench} at {corner} in {self.whole} or a `signoff sim` folder")

    def samples(self, bench):
        folder = self.whole / f"spec/{bench}"
        found = sorted(folder.glob("tt_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
        if not found:
            raise MeasureError(f"no samples of {bench} in {folder}")
        return found


def _finish(ax, xlabel, ylabel, title, fontsize=10, legend=None):
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=fontsize)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=legend)


def _save(fig, out, name):
    fig.tight_layout()
    fig.savefig(out / name, dpi=DPI)
    plt.close(fig)


def tia_ac(runs, out):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        data = raw.read_ac(runs.folder("tia_ac", corner) / "tia_ac.raw", ["v(tp)", "v(tn)"])
        ax.semilogx(data["frequency"], 20 * np.log10(np.abs(data["v(tp)"] - data["v(tn)"])), label=corner)
    _finish(ax, "frequency (Hz)", "|tp - tn| / I(pd_in) (dB ohm)",
            "Transimpedance, 0.57 pF photodiode (tia_ac, extracted core)")
    _save(fig, out, "tia_ac.png")


def noise(runs, out):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        data = raw.read(runs.folder("tia_noise", corner) / "tia_noise.raw", ["inoise_spectrum"], axis="frequency")
        f, s = np.real(data["frequency"]), np.abs(data["inoise_spectrum"])
        total = math.sqrt(np.sum((s[1:] ** 2 + s[:-1] ** 2) / 2 * np.diff(f)))
        ax.loglog(f, s * 1e12, label=f"{corner}: {total * 1e9:.2f} nA rms, 10 kHz-10 MHz")
    _finish(ax, "frequency (Hz)", "input noise (pA/sqrt(Hz))",
            "Input-referred noise density, loop closed (tia_noise, core extracted, rest schematic)", 9, 8)
    _save(fig, out, "noise.png")


def rx(runs, out):
    names = ["v(rxd)", "v(en)", "v(pwr)", "v(fast)", "v(xrx.vg)", "v(xrx.op)", "v(xrx.on)"]
    data = raw.read(runs.folder("rx", "tt") / "rx.raw", names)
    t = data["time"] * 1e6
    keep = t < 16
    fig, (a, b, c) = plt.subplots(3, 1, figsize=(7, 5.6), sharex=True)
    a.plot(t[keep], data["v(en)"][keep], label="en", linewidth=1)
    a.plot(t[keep], data["v(pwr)"][keep] + 0.05, label="pwr", linewidth=1)
    a.plot(t[keep], data["v(fast)"][keep] - 0.05, label="fast", linewidth=1)
    a.set_ylabel("V")
    a.legend(loc="center right", fontsize=8)
    a.set_title("Wake-up from power-down at 10 uA background (rx, tt, core extracted, rest schematic)", fontsize=9)
    b.plot(t[keep], data["v(xrx.vg)"][keep], linewidth=1)
    b.set_ylabel("vg (V)")
    c.plot(t[keep], (data["v(xrx.op)"] - data["v(xrx.on)"])[keep], label="op - on", linewidth=0.6)
    c.plot(t[keep], data["v(rxd)"][keep] / 4 - 1.0, label="rxd / 4 - 1 V", linewidth=0.6)
    c.set_ylim(-1.2, 0.8)
    c.set_ylabel("V")
    c.set_xlabel("time (us)")
    c.legend(loc="lower right", fontsize=8)
    t_en = t[np.nonzero(data["v(en)"] > data["v(en)"].max() / 2)[0][0]]
    valid = t_en + _figure(runs.folder("rx", "tt") / "post.log", "wake_us")
    for ax in (a, b, c):
        ax.grid(True, alpha=0.3)
        ax.axvline(valid, color="grey", linestyle=":", linewidth=1)
    c.annotate(f"valid data from {valid:.1f} us (wake_us)", (valid, 0.6), xytext=(valid + 0.3, 0.6), fontsize=8)
    _save(fig, out, "rx.png")
    for line in timeline(data, t_en, valid):
        print(f"plots: rx tt wake-up: {line}")


def _first(t, mask, what):
    found = np.nonzero(mask)[0]
    if len(found) == 0:
        raise MeasureError(f"rx tt: {what} never happens in the run")
    return float(t[found[0]])


def timeline(data, t_en, valid):
    """The wake-up's events (us after en rises) from the rx run: pwr and fast at half vddd; vg
    leaving vdda (100 mV below its power-down level) and settling (within 10 mV of its mean over
    the run's last 5 us, for good)."""
    t = data["time"] * 1e6
    half = data["v(en)"].max() / 2
    vg = data["v(xrx.vg)"]
    final = float(np.mean(vg[t > t[-1] - 5]))
    outside = np.nonzero(np.abs(vg - final) > 0.01)[0]
    if len(outside) == 0 or outside[-1] + 1 >= len(t):
        raise MeasureError("rx tt: vg does not settle within 10 mV before the run ends")
    events = [("pwr rises", _first(t, (t > t_en) & (data["v(pwr)"] > half), "pwr rising")),
              ("vg leaves vdda", _first(t, (t > t_en) & (vg < vg[0] - 0.1), "vg leaving vdda")),
              ("vg within 10 mV of its final value", float(t[outside[-1] + 1])),
              ("valid data (wake_us)", valid),
              ("fast falls (slow mode)", _first(t, (t > t_en) & (data["v(fast)"] < half), "fast falling"))]
    return [f"{name} at {at - t_en:.2f} us after en" for name, at in events]


def _figure(log, name):
    """A figure printed once as `name = number` in a bench's post log."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", log.read_text())
    if len(found) != 1:
        raise MeasureError(f"{log}: {len(found)} lines '{name} = ...', one expected")
    return float(found[0])


SEED = re.compile(r"(?im)^\s*\.option\s+seed\s*=\s*(\d+)")


def offsets(runs):
    """[(seed, signed offset A)] of the offset bench's samples."""
    table = []
    for folder in runs.samples("offset"):
        found = SEED.findall((folder / "run.sp").read_text())
        if len(found) != 1:
            raise MeasureError(f"{folder / 'run.sp'}: {len(found)} seed lines, one expected")
        vth = _vddd(folder / "run.sp") / 2
        data = raw.read(folder / "offset.raw", ["v(rxd)", "v(xrx.op)", "v(xrx.on)"])
        got = offset.figures(data["time"], data["v(rxd)"], data["v(xrx.on)"] - data["v(xrx.op)"],
                             rx_decode.read_pwl(ROOT / OFFSET_PATTERN), vth, OFFSET_FROM)
        table.append((int(found[0]), got.offset))
    return table


def _vddd(deck):
    found = re.findall(r"(?im)^\s*\.param\s+vddd\s*=\s*([0-9.eE+-]+)", deck.read_text())
    if not found or len(set(found)) != 1:
        raise MeasureError(f"{deck}: '.param vddd' lines {found or 'missing'}; one value expected")
    return float(found[0])


def offset_spread(runs, out):
    table = offsets(runs)
    values = np.array([v for _, v in table]) * 1e9
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.hist(values, bins=np.arange(-10, 10.5, 1.0), color="tab:blue", edgecolor="white")
    for x in (-OFFSET_LIMIT_NA, OFFSET_LIMIT_NA):
        ax.axvline(x, color="grey", linestyle="--", linewidth=1)
    ax.set_xlim(-OFFSET_LIMIT_NA - 3, OFFSET_LIMIT_NA + 3)
    ax.set_xlabel("input-referred offset (nA); dashed: the 30 nA row")
    ax.set_ylabel("samples")
    ax.set_title(f"Offset of {len(values)} mismatch seeds (offset, tt): mean {values.mean():+.2f} nA, "
                 f"sigma {values.std(ddof=1):.2f} nA, worst {np.abs(values).max():.2f} nA", fontsize=9)
    ax.grid(True, alpha=0.3)
    _save(fig, out, "offset.png")


def trim_sweep(runs, out):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        with open(runs.folder("trim", corner) / "trim_sweep.csv") as stream:
            rows = list(csv.DictReader(stream))
        ax.plot([int(r["code"]) for r in rows], [float(r["rejection_db"]) for r in rows], "o-", label=corner)
    ax.axhline(30, color="grey", linestyle="--", linewidth=1)
    _finish(ax, "trim code", "rejection of 1 MHz on pd_ret (dB)",
            "Trim search (trim, core extracted, rest schematic); dashed: 30 dB")
    _save(fig, out, "trim.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py", description=__doc__.split("\n")[0])
    parser.add_argument("--run", default=str(ROOT / "build/signoff/boltrx"))
    parser.add_argument("--records", default=str(ROOT / "doc/records_modulation.csv"))
    parser.add_argument("--only", nargs="*", help="draw only these (names without .png)")
    args = parser.parse_args(argv)
    runs, out = Runs(args.run), ROOT / "doc"
    drawers = {"tia_ac": lambda: tia_ac(runs, out), "noise": lambda: noise(runs, out), "rx": lambda: rx(runs, out),
               "offset": lambda: offset_spread(runs, out), "trim": lambda: trim_sweep(runs, out),
               "modulation": lambda: modulation(Path(args.records), out)}
    chosen = args.only or list(drawers)
    unknown = [name for name in chosen if name not in drawers]
    if unknown:
        print(f"plots: no plot named {', '.join(unknown)}; one of {', '.join(drawers)}", file=sys.stderr)
        return 2
    try:
        for name in chosen:
            drawers[name]()
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 2
    return 0


CHECK_ROW = re.compile(r"^\| ambient \| .*?ambient ([0-9.]+) (Hz|kHz|MHz) at d = ([0-9.]+) %.*?"
                       r"\| (core extracted, rest schematic|model \([^|]*\)) \| (\d+) \| (\d+) \|", re.M)
UNIT = {"Hz": 1.0, "kHz": 1e3, "MHz": 1e6}


def modulation(path, out):
    """The ambient records (doc/records_modulation.csv, written by scripts/records.py, its first
    line a comment) and the transistor check of one point (doc/records.md beside it)."""
    with open(path) as stream:
        rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    if not rows:
        raise MeasureError(f"{path}: no ambient records")
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner in sorted({r["corner"] for r in rows}):
        mine = sorted((r for r in rows if r["corner"] == corner), key=lambda r: float(r["f_hz"]))
        f = [float(r["f_hz"]) for r in mine]
        d = [float(r["depth_pct"]) for r in mine]
        ax.loglog(f, d, "o-", label=f"model, {corner}")
        for r in mine:
            if r["result"].startswith(">="):
                ax.annotate("", (float(r["f_hz"]), float(r["depth_pct"]) * 1.6), (float(r["f_hz"]), float(r["depth_pct"])),
                            arrowprops={"arrowstyle": "->", "color": "grey"})
    checks = CHECK_ROW.findall((path.parent / "records.md").read_text())
    if not checks:
        raise MeasureError(f"{path.parent / 'records.md'}: no transistor check of an ambient point")
    for freq, unit, depth, source, cells, wrong in checks:
        if source.startswith("core extracted"):
            ax.plot([float(freq) * UNIT[unit]], [float(depth)], "x", color="tab:red", markersize=9,
                    label=f"transistors at the model's depth: {wrong} wrong cells")
    ax.set_ylim(top=250)
    _finish(ax, "frequency of the ambient sine (Hz)", "largest depth with no wrong cell (%)",
            "Ambient-light modulation on 10 uA (make records; model, one point on transistors)", 9, 8)
    _save(fig, out, "modulation.png")


if __name__ == "__main__":
    sys.exit(main())
