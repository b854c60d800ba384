"""Generates the datasheet's plots (doc/*.png) from bench runs; the PNGs are committed with it.

    make plots      runs the benches below with `signoff sim` and then this script

Reads the runs of tia_ac (tt, ss, ff), trim (tt, ss, ff) and rx (tt) from the last whole
sign-off (build/signoff/boltrx/spec/BENCH/CORNER/), or else from `signoff sim`
(build/signoff/boltrx.sim.BENCH/spec/BENCH/CORNER/). A missing run stops the script with its
name; nothing is drawn from a guess.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from boltrx import UI, MeasureError, raw  # noqa: E402

CORNERS = ("tt", "ss", "ff")


def run(bench, corner):
    for folder in (ROOT / f"build/signoff/boltrx/spec/{bench}/{corner}",
                   ROOT / f"build/signoff/boltrx.sim.{bench}/spec/{bench}/{corner}"):
        if folder.is_dir():
            return folder
    raise MeasureError(f"no run of {bench} at {corner}; run `make plots` or `signoff run signoff/boltrx.toml`")


def tia_ac(out):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        data = raw.read_ac(run("tia_ac", corner) / "tia_ac.raw", ["v(tp)", "v(tn)"])
        ax.semilogx(data["frequency"], 20 * np.log10(np.abs(data["v(tp)"] - data["v(tn)"])), label=corner)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|tp - tn| / I(pd_in) (dB ohm)")
    ax.set_title("Core transimpedance with the 0.57 pF photodiode (tia_ac, schematic)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(out / "tia_ac.png", dpi=90)


def trim_sweep(out):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        with open(run("trim", corner) / "trim_sweep.csv") as stream:
            rows = list(csv.DictReader(stream))
        ax.plot([int(r["code"]) for r in rows], [float(r["rejection_db"]) for r in rows], "o-", label=corner)
    ax.axhline(30, color="grey", linestyle="--", linewidth=1)
    ax.set_xlabel("trim code")
    ax.set_ylabel("rejection of 1 MHz on pd_ret (dB)")
    ax.set_title("Trim search (trim, schematic)")
    ax.grid(True, alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(out / "trim.png", dpi=90)


def rx(out):
    data = raw.read(run("rx", "tt") / "rx.raw", ["v(rxd)", "v(en)"])
    t, rxd, en = data["time"], data["v(rxd)"], data["v(en)"]
    fig, (a, b) = plt.subplots(1, 2, figsize=(10, 3.4), gridspec_kw={"width_ratios": [2, 1]})
    keep = t < 16e-6
    a.plot(t[keep] * 1e6, en[keep], label="en", linewidth=1)
    a.plot(t[keep] * 1e6, rxd[keep] + 2.2, label="rxd (offset 2.2 V)", linewidth=0.8)
    a.set_xlabel("time (us)")
    a.set_ylabel("V")
    a.set_title("Wake-up from power-down, 10 uA background (rx, tt)")
    a.legend(loc="lower right")
    steady = t > 21e-6
    phase = (t[steady] % (2 * UI)) / UI
    b.plot(phase, rxd[steady], ",", alpha=0.5)
    b.set_xlabel("time modulo 2 UI (UI)")
    b.set_title("rxd folded, steady window")
    fig.tight_layout()
    fig.savefig(out / "rx.png", dpi=90)


def main():
    out = ROOT / "doc"
    try:
        tia_ac(out)
        trim_sweep(out)
        rx(out)
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
