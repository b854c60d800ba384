"""Analysis for the recorded receiver runs outside CI (make recorded, scripts/recorded.sh).

    python3 scripts/recorded.py offsets RUNS [--samples 30] [--partial] [--vddd V] [--from 12e-6] [--pattern P]
    python3 scripts/recorded.py seeded --rx RX_DECK --sample SAMPLE_DECK --out FOLDER [--minutes 30] [--agree 0.9]
    python3 scripts/recorded.py window --dir D --at T [--runt] [--vddd V] [--pattern P]
    python3 scripts/recorded.py rows --limits FILE [--limits FILE] --log OUTPUT

offsets: RUNS is the bench folder of `signoff sim ... offset --samples N` (spec/offset under
  its --out folder), one tt_sample_* folder a sample, each with its deck run.sp and offset.raw.
  For each sample it prints the seed that signoff gave it (the deck's `.option seed=`) and its
  signed offset, boltrx.offset's (the comparator's trip level less the centre of the data it
  receives, referred to the input; positive: rxd trips at more photocurrent than the data's
  centre), whose magnitude is the bench's figure. Then the worst seed of each sign:
  seed_pos, offset_pos_na, seed_neg, offset_neg_na, and unmeasured. A sample whose offset can't
  be measured (a cell of the window that rxd does not decode, say) fails the command; with --partial it is
  listed with its reason and counted in unmeasured, and the worst seeds are of the others.
seeded: signoff draws mismatch only for a row's samples, and rx has no sampled row. So this
  writes the rx deck that signoff ran at tt (RX_DECK) with the model and seed lines of the
  sample's deck (SAMPLE_DECK: the kit's mismatch section and `.option seed=N`) into FOLDER, with
  the cells that signoff wrote beside RX_DECK, and runs ngspice there (one thread, as the deck
  says). The two decks must hold the same corner: their headers may differ only in the seed and
  the mismatch switch. ngspice finds its start-up file through SPICE_USERINIT_DIR, which the
  caller sets to signoff's (the spice folder under the rx run's --out folder). Before the run,
  a check that the draw is the same: both decks' operating points, with every model card listed
  (showmod); a device's mismatch is drawn into its own card, so the cards that occur once in the
  sample's deck must recur in the rx deck (at least --agree of them, 0.9 by default: the bench
  parts after the receiver differ between the two decks, and draw differently).
window: the rx run in D (its rx.raw) after an event at time T (a runt on en, a trim change).
  The chain's latency comes from the steady window before the event (boltrx.rx's figures on the
  run cut at T), and cells are decoded by boltrx.rx's rule from T to the run's end. It prints
  the figures before the event (errors_before, pwd_before_pct, from 20 us after enable to T),
  wrong_cells (wrong cells after T), recover_us (from T to the first cell boundary after which
  every cell is right and every pulse within the distortion limit; with a line that says so
  where data is not valid again by the end, a lower bound), pwd_after_pct (worst pulse from
  there to the end), and pwr_dropped (1 where the supply power, averaged over 50 ns, fell below
  a tenth of its mean over the 4 us before T: the receiver's blocks power down only with pwr)
  with power_low_us, how long it stayed below half that mean. With --runt, en must be seen to
  fall after T (the run holds the runt), and a line says what the runt gave: nothing (no wrong
  cell, pwr stayed up), a clean restart (pwr dropped and data was valid again within the
  wake-up limit), or neither.
rows: judges the figures that a run outside signoff printed (OUTPUT: `name = number` lines)
  against the rows on rx's figures at tt in the given files (min, max), as signoff would for a
  run of its own; a row whose figure is missing fails.

Any input that can't be read, or a figure that can't be measured, ends the command with exit
code 2 and a line on stderr, and prints no figure for it.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from boltrx import UI, MeasureError, command, measure, offset, raw, rx  # noqa: E402
from boltrx.edges import crossings, mean_between  # noqa: E402

POWER_AVERAGE = 50e-9     # s: the supply power's averaging window for pwr_dropped
BEFORE = 4e-6             # s: the window before the event that gives the power's reference
DROP = 0.1                # pwr_dropped: the averaged power below this fraction of the reference
SEED = re.compile(r"(?im)^\.option\s+seed\s*=\s*(\d+)\b")
FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|can't find|unable to open"
                    r"|^\s*Undefined parameter|no such command")


def _read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such {what}")
    return path.read_text(errors="replace")


# ---- offsets

def seed_of(deck_path):
    """The seed that signoff wrote into a sample's deck; exactly one, or MeasureError."""
    found = SEED.findall(_read_text(deck_path, "deck"))
    if len(found) != 1:
        raise MeasureError(f"{deck_path}: {len(found)} '.option seed=' lines, one expected")
    return int(found[0])


def run_offsets(args):
    vth = measure.supply(args) / 2
    runs = Path(args.runs)
    if not runs.is_dir():
        raise MeasureError(f"{runs}: no such folder of sample runs")
    folders = sorted(runs.glob("*_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]) if p.name.rsplit("_", 1)[1].isdigit() else -1)
    if not folders:
        raise MeasureError(f"{runs}: no sample folders (*_sample_N)")
    if args.samples and len(folders) != args.samples:
        raise MeasureError(f"{runs}: {len(folders)} sample folders, {args.samples} expected")
    points = rx.read_pwl(args.pattern)
    table, unmeasured = {}, []
    for folder in folders:
        seed = seed_of(folder / "run.sp")
        if seed in table or seed in unmeasured:
            raise MeasureError(f"{folder}: seed {seed} again")
        try:
            data = raw.read(folder / "offset.raw", ["v(rxd)", "v(xrx.op)", "v(xrx.on)"])
            got = offset.figures(data["time"], data["v(rxd)"], data["v(xrx.on)"] - data["v(xrx.op)"], points, vth, args.start)
        except MeasureError as error:
            if not args.partial:
                raise MeasureError(f"{folder.name} (seed {seed}): {error}") from None
            unmeasured.append(seed)
            print(f"offsets: {folder.name} seed {seed}: not measured: {error}")
            continue
        table[seed] = got.offset
        print(f"offsets: {folder.name} seed {seed}: {got.offset * 1e9:+.3f} nA ({got.rising} rising and {got.falling} falling edges)")
    if unmeasured:
        print(f"offsets: {len(unmeasured)} of {len(folders)} samples not measured (seeds {', '.join(map(str, unmeasured))}); "
              "the worst seeds below are of the others")
    positive = {s: v for s, v in table.items() if v > 0}
    negative = {s: v for s, v in table.items() if v < 0}
    if not positive or not negative:
        raise MeasureError(f"all {len(table)} offsets have one sign, so there is no worst seed of the other")
    pos = max(positive, key=lambda s: positive[s])
    neg = min(negative, key=lambda s: negative[s])
    print(f"offsets: {len(table)} samples, {len(positive)} positive and {len(negative)} negative; "
          f"worst |offset| {max(abs(v) for v in table.values()) * 1e9:.3f} nA")
    print(f"seed_pos = {pos}")
    print(f"offset_pos_na = {positive[pos] * 1e9:.3f}")
    print(f"seed_neg = {neg}")
    print(f"offset_neg_na = {negative[neg] * 1e9:.3f}")
    print(f"unmeasured = {len(unmeasured)}")
    return 0


# ---- seeded

def _split(text, path):
    """(header lines, body lines): the body starts at signoff's `.include cells.spice`."""
    lines = text.split("\n")
    starts = [n for n, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
    if len(starts) != 1:
        raise MeasureError(f"{path}: {len(starts)} '.include cells.spice' lines, one expected (not a deck that signoff wrote)")
    return lines[:starts[0]], lines[starts[0]:]


MODEL_PARAM = re.compile(r"(?i)^\.param\s+(mc_mm_switch|mc_pr_switch|corner_factor|process_mc_factor|mismatch_factor)\s*=\s*(\S+)\s*$")


def seeded_deck(rx_text, sample_text, rx_path="rx deck", sample_path="sample deck"):
    """The rx deck with the sample's header (its models and seed), and the model parameters that
    signoff repeats at the end of the body set as in that header. Returns (deck text, seed)."""
    rx_head, rx_body = _split(rx_text, rx_path)
    sample_head, _ = _split(sample_text, sample_path)
    seeds = SEED.findall("\n".join(sample_head))
    if len(seeds) != 1:
        raise MeasureError(f"{sample_path}: {len(seeds)} '.option seed=' lines in its header, one expected")

    def plain(head):
        """The header without its title, seed and mismatch switch: what must agree."""
        return [line for line in head[1:] if not SEED.match(line) and not re.match(r"(?i)^\.param\s+mc_mm_switch\b", line)]

    if plain(rx_head) != plain(sample_head):
        diff = [line for line in plain(sample_head) if line not in plain(rx_head)] + [line for line in plain(rx_head) if line not in plain(sample_head)]
        raise MeasureError(f"the rx deck and the sample's deck are not of one corner: {diff[:3]}")
    wanted = {m[1].lower(): m[2] for m in map(MODEL_PARAM.match, sample_head) if m}
    if wanted.get("mc_mm_switch") != "1":
        raise MeasureError(f"{sample_path}: its header does not turn mismatch on (.param MC_MM_SWITCH=1)")
    body, replaced = [], 0
    for line in rx_body:
        match = MODEL_PARAM.match(line)
        if match and match[1].lower() in wanted:
            line, replaced = f".param {match[1]}={wanted[match[1].lower()]}", replaced + 1
        body.append(line)
    if replaced != len(wanted):
        raise MeasureError(f"{rx_path}: {replaced} of the {len(wanted)} model parameters found at the end of its body")
    title = [f"* rx deck {rx_path} with the models and seed of {sample_path} (seed {seeds[0]}; scripts/recorded.py seeded)"]
    return "\n".join(title + sample_head[1:] + body), int(seeds[0])


def op_only(text):
    """A deck's text with its transient and .control block replaced by an operating point that
    writes every model card (showmod) to models.txt."""
    text = re.sub(r"(?im)^\.tran\b.*\n", "", text)
    text, n = re.subn(r"(?ims)^\.control\b.*?^\.endc\b", ".control\nset num_threads=1\nop\nshowmod all > models.txt\n.endc", text)
    if n != 1:
        raise MeasureError(f"{n} .control blocks in a deck, one expected")
    return text


def model_cards(text):
    """The model cards of a showmod listing, each as the tuple of its parameter values."""
    cards, block = [], None
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0] == "model":
            cards += [tuple(c) for c in block or []]
            block = [[] for _ in words[1:]]
        elif block is not None and len(words) == len(block) + 1:
            for card, value in zip(block, words[1:]):
                card.append(f"{words[0]}={value}")
    cards += [tuple(c) for c in block or []]
    if not cards:
        raise MeasureError("the showmod listing holds no model card")
    return cards


def _run(folder, deck_text, minutes, what):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice ran longer than {minutes} minutes on {what} in {folder}") from None
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or FAILED.search(done.stdout + done.stderr):
        raise MeasureError(f"ngspice failed on {what} (exit {done.returncode}); see {folder}/run.log")


def same_draw(sample_cards, rx_cards):
    """(found, drawn): of the sample deck's model cards that occur once (the ones that its
    mismatch draw made unique to one device), how many occur in the rx deck too."""
    counts = {}
    for card in sample_cards:
        counts[card] = counts.get(card, 0) + 1
    drawn = [card for card, n in counts.items() if n == 1]
    present = set(rx_cards)
    return sum(1 for card in drawn if card in present), len(drawn)


def run_seeded(args):
    rx_deck, sample_deck, out = Path(args.rx), Path(args.sample), Path(args.out)
    text, seed = seeded_deck(_read_text(rx_deck, "rx deck"), _read_text(sample_deck, "sample deck"), rx_deck, sample_deck)
    cells = rx_deck.parent / "cells.spice"
    if not cells.is_file():
        raise MeasureError(f"{cells}: no cells beside the rx deck")
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise MeasureError("SPICE_USERINIT_DIR is not set: point it at signoff's spice folder of the rx run")
    out.mkdir(parents=True, exist_ok=True)
    for old in ("rx.raw", "run.log"):
        (out / old).unlink(missing_ok=True)
    # The draw check: both decks' operating points, and their model cards compared. A device's
    # mismatch is drawn into its own model card, in the order that ngspice expands the
    # instances; the cards of the devices that both decks hold before the receiver's own must
    # come out equal, and those of the bench parts that differ (after the receiver) need not.
    sample_cells = sample_deck.parent / "cells.spice"
    if not sample_cells.is_file():
        raise MeasureError(f"{sample_cells}: no cells beside the sample's deck")
    found = {}
    for name, deck, cell_file in (("sample", _read_text(sample_deck, "sample deck"), sample_cells), ("rx", text, cells)):
        folder = out / "draw_check" / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "models.txt").unlink(missing_ok=True)
        (folder / "cells.spice").write_text(cell_file.read_text())
        _run(folder, op_only(deck), args.minutes, f"the {name} deck's operating point")
        found[name] = model_cards(_read_text(folder / "models.txt", "showmod listing"))
    hits, drawn = same_draw(found["sample"], found["rx"])
    print(f"seeded: draw check, {hits} of the sample deck's {drawn} drawn model cards recur in the rx deck")
    if drawn == 0 or hits < args.agree * drawn:
        raise MeasureError(f"only {hits} of {drawn} drawn model cards of the sample recur in the rx deck "
                           f"(at least {args.agree:.0%} expected): not the same mismatch draw")
    (out / "cells.spice").write_text(cells.read_text())
    _run(out, text, args.minutes, "the seeded rx deck")
    if not (out / "rx.raw").is_file():
        raise MeasureError(f"ngspice wrote no rx.raw in {out}")
    print(f"seeded: rx at seed {seed} in {out}")
    return 0


# ---- window

def _moving_mean(time, wave, width):
    """The mean of wave over the `width` before each point of a 1 ns grid: (grid, means)."""
    grid = np.arange(time[0], time[-1], 1e-9)
    sampled = np.interp(grid, time, wave)
    n = max(1, int(round(width / 1e-9)))
    total = np.concatenate(([0.0], np.cumsum(sampled)))
    means = (total[n:] - total[:-n]) / n
    return grid[n - 1:], means


def window(time, rxd, en, power, transitions, pattern_end, vth, at, runt=False):
    """Figures after an event at time `at`: a dict of the names that `window` prints."""
    time = np.asarray(time, float)
    rxd, en, power = (np.asarray(w, float) for w in (rxd, en, power))
    t_end = min(float(time[-1]), pattern_end)
    if not time[0] < at < t_end - 2 * UI:
        raise MeasureError(f"the event at {at * 1e6:g} us is not inside the run (0 to {t_end * 1e6:.3g} us)")
    cut = time <= at
    before = rx.figures(time[cut], rxd[cut], en[cut], power[cut], transitions, at, vth)
    if not before.valid or math.isnan(before.latency_ns):
        raise MeasureError(f"data is not valid before the event at {at * 1e6:g} us, so there is nothing to recover to")
    latency = before.latency_ns * 1e-9
    en_edges, en_dirs = crossings(time, en, vth)
    falls = en_edges[(en_dirs < 0) & (en_edges >= at)]
    if runt and not len(falls):
        raise MeasureError(f"en does not fall after {at * 1e6:g} us: the run holds no runt")
    edge_times = [float(t) for t in crossings(time, rxd, vth)[0]]
    stop = t_end - UI
    k_after = range(math.ceil((at - latency) / UI), math.floor((stop - latency) / UI) + 1)
    if len(k_after) < 10:
        raise MeasureError(f"fewer than ten cells after the event at {at * 1e6:g} us")
    bad, pulses, _ = rx.decode(edge_times, latency, transitions, k_after)
    late = sorted(bad | {k for t0, k, p in pulses if p > rx.PWD_LIMIT_PCT and k in k_after})
    valid = not late or late[-1] < max(k_after)
    if not late:
        recover = 0.0
    elif valid:
        recover = (late[-1] + 1) * UI + latency - at
    else:
        recover = t_end - at
    settled_from = at + recover
    after = [p for t0, k, p in pulses if k in k_after and t0 >= settled_from]
    reference = mean_between(time, power, at - BEFORE, at)
    grid, means = _moving_mean(time, power, POWER_AVERAGE)
    later = grid >= at
    if reference <= 0:
        raise MeasureError(f"the supply power before the event is {reference:g} W: not a receiving run")
    low = means[later] < reference / 2
    return {
        "before": before, "latency_ns": before.latency_ns, "first_bad_us": (min(bad) * UI + latency) * 1e6 if bad else math.nan,
        "errors_before": before.errors, "pwd_before_pct": before.pwd_pct, "wrong_cells": len(bad),
        "cells_after": len(k_after), "recover_us": max(recover, 0.0) * 1e6, "valid": valid,
        "pwd_after_pct": max(after) if after else math.nan, "pulses_after": len(after),
        "pwr_dropped": int(bool(np.any(means[later] < DROP * reference))),
        "power_low_us": float(np.count_nonzero(low)) * 1e-9 * 1e6,
        "power_min_mw": float(np.min(means[later])) * 1e3, "power_ref_mw": reference * 1e3,
        "en_falls": len(falls), "en_fall_us": float(falls[0]) * 1e6 if len(falls) else math.nan,
    }


def run_window(args):
    vth = measure.supply(args) / 2
    data = raw.read(Path(args.dir) / "rx.raw", ["v(rxd)", "v(en)", "p_tot"])
    transitions, end = rx.pattern_transitions(rx.read_pwl(args.pattern))
    # p_tot is the power drawn from the supplies, as boltrx.measure prints it (its magnitude)
    got = window(data["time"], data["v(rxd)"], data["v(en)"], np.abs(data["p_tot"]), transitions, end, vth, args.at, args.runt)
    print(f"window: event at {args.at * 1e6:g} us; before it {got['errors_before']} wrong cells from {rx.WAKE_LIMIT * 1e6:g} us "
          f"after enable, chain latency {got['latency_ns']:.1f} ns; after it {got['cells_after']} cells to the end")
    if args.runt:
        print(f"window: en falls {got['en_falls']} time(s) after the event, first at {got['en_fall_us']:.4f} us")
    print(f"window: supply power {got['power_ref_mw']:.4f} mW before the event, lowest 50 ns mean after it {got['power_min_mw']:.4f} mW")
    if got["wrong_cells"]:
        print(f"window: first wrong cell at {got['first_bad_us']:.3f} us")
    print(f"errors_before = {got['errors_before']}")
    if not math.isnan(got["pwd_before_pct"]):
        print(f"pwd_before_pct = {got['pwd_before_pct']:.3f}")
    print(f"wrong_cells = {got['wrong_cells']}")
    if not got["valid"]:
        print("window: data was not valid again by the end of the run; recover_us is only a lower bound")
    print(f"recover_us = {got['recover_us']:.3f}")
    if math.isnan(got["pwd_after_pct"]):
        print("window: no pulse decoded after recovery, so pwd_after_pct is not printed")
    else:
        print(f"pwd_after_pct = {got['pwd_after_pct']:.3f}")
    print(f"pwr_dropped = {got['pwr_dropped']}")
    print(f"power_low_us = {got['power_low_us']:.3f}")
    if args.runt:
        print(f"outcome: {runt_outcome(got)}")
    return 0


def runt_outcome(got):
    """What a runt on en gave: nothing (no wrong cell, pwr stayed up), a clean restart (pwr
    dropped and data was valid again within the wake-up limit), or neither."""
    if got["wrong_cells"] == 0 and not got["pwr_dropped"]:
        return "nothing (no wrong cell, pwr stayed up)"
    if got["pwr_dropped"] and got["valid"] and got["recover_us"] <= rx.WAKE_LIMIT * 1e6:
        return f"clean restart (pwr dropped, valid again {got['recover_us']:.3f} us after the runt, within the {rx.WAKE_LIMIT * 1e6:g} us wake-up)"
    why = "pwr stayed up" if not got["pwr_dropped"] else ("not valid again by the end" if not got["valid"] else "valid again later than the wake-up limit")
    return f"neither nothing nor a clean restart: {got['wrong_cells']} wrong cells, {why}"


# ---- rows

def rx_rows(paths):
    """[(name, figure, min, max, unit)] of the rows on rx's figures that hold at tt with no
    samples, from the configuration and limits files given."""
    import tomllib
    rows = []
    for path in paths:
        try:
            table = tomllib.loads(_read_text(path, "limits file"))
        except tomllib.TOMLDecodeError as error:
            raise MeasureError(f"{path}: {error}") from None
        for row in table.get("spec", []):
            figure = str(row.get("figure", ""))
            corners = row.get("corners")
            if figure.startswith("rx.") and not row.get("samples") and (corners is None or "tt" in corners):
                rows.append((row["name"], figure.split(".", 1)[1], row.get("min"), row.get("max"), row.get("unit", "")))
    if not rows:
        raise MeasureError(f"no row on rx's figures in {', '.join(map(str, paths))}")
    return rows


def run_rows(args):
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", _read_text(args.log, "run's output")):
        if name in figures:
            raise MeasureError(f"{args.log}: {name} printed twice")
        figures[name] = float(value)
    missing = []
    for name, figure, low, high, unit in rx_rows(args.limits):
        if figure not in figures:
            missing.append(figure)
            print(f"row {name}: no figure {figure} in the run's output")
            continue
        value = figures[figure]
        met = (low is None or value >= low) and (high is None or value <= high)
        bounds = ", ".join(([f"at least {low:g}"] if low is not None else []) + ([f"at most {high:g}"] if high is not None else []))
        print(f"row {name}, {'met' if met else 'missed'}: {value:g} {unit} ({bounds})")
    if missing:
        raise MeasureError(f"{args.log}: no {', '.join(sorted(set(missing)))}, so rows could not be judged")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/recorded.py", description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="what", required=True)
    one = sub.add_parser("offsets")
    one.add_argument("runs")
    one.add_argument("--samples", type=int, default=0, help="the number of sample folders expected")
    one.add_argument("--from", dest="start", type=float, default=12e-6)
    one.add_argument("--pattern", default=str(ROOT / "benches/offset_pattern.sp"))
    one.add_argument("--vddd")
    one.add_argument("--partial", action="store_true",
                     help="list a sample whose offset can't be measured (and count it in unmeasured), and pick from the rest")
    two = sub.add_parser("seeded")
    two.add_argument("--rx", required=True)
    two.add_argument("--sample", required=True)
    two.add_argument("--out", required=True)
    two.add_argument("--minutes", type=float, default=30)
    two.add_argument("--agree", type=float, default=0.9, help="the share of drawn model cards that must recur")
    three = sub.add_parser("window")
    three.add_argument("--dir", required=True)
    three.add_argument("--at", type=float, required=True)
    three.add_argument("--runt", action="store_true")
    three.add_argument("--pattern", default=str(ROOT / "benches/rx_pattern.sp"))
    three.add_argument("--vddd")
    four = sub.add_parser("rows")
    four.add_argument("--limits", action="append", required=True, help="a configuration or limits file; may repeat")
    four.add_argument("--log", required=True)
    args = parser.parse_args(argv)
    runs = {"offsets": run_offsets, "seeded": run_seeded, "window": run_window, "rows": run_rows}
    return command(f"recorded {args.what}", lambda: runs[args.what](args))


if __name__ == "__main__":
    sys.exit(main())
