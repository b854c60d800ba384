"""The long records' arithmetic (scripts/records.py) on known inputs: the stream's chunks and what
a chunk counts, the ambient term and its window, the bisection, the distortion's statistics and
histogram, the noise replay, the rx deck's changes, the CSV files and the record; and a clear
failure, exit code 2 and one line, for bad input."""

import csv
import io
import json
import re
import subprocess
import sys

import numpy as np
import pytest

from boltrx import UI, MeasureError, pattern, rx

from conftest import ROOT

SCRIPT = ROOT / "scripts/records.py"
sys.path.insert(0, str(ROOT / "scripts"))
import records  # noqa: E402


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT, capture_output=True, text=True)


# ---- the stream and its chunks

def test_chunks_count_their_cells_and_follow_one_another():
    cells = 300
    levels = records.stream_levels(chunks=3, cells=cells)
    counted = []
    for j in range(3):
        part = records.chunk_levels(levels, j, cells)
        assert len(part) == records.WARM + cells + 1
        # the chunk's counted cells are its cells WARM .. WARM + cells - 1
        counted += [j * cells + k for k in range(records.WARM, records.WARM + cells)]
        assert part[records.WARM:records.WARM + cells] == levels[j * cells + records.WARM:(j + 1) * cells + records.WARM]
    assert counted == list(range(records.WARM, records.WARM + 3 * cells))
    with pytest.raises(ValueError):
        records.chunk_levels(levels, 3, cells)


def test_the_stream_is_long_enough_for_what_asks_for_it():
    levels = records.stream_levels(chunks=1, cells=100, least=5000)
    assert len(levels) >= 5000
    assert records.stream_levels(chunks=1, cells=100)[:300] == levels[:300]     # the same stream, longer
    with pytest.raises(MeasureError):
        records.first_cells(levels[:100], 52e-6)


def _ideal_rxd(points, latency, t, vddd=1.8, stretch=None):
    """rxd that follows the pattern's edges `latency` later (a 0.2 ns ramp); stretch=(k, s) moves
    the edge of cell k by s seconds."""
    edges = sorted({round(t0 / UI) for (t0, i0), (t1, i1) in zip(points, points[1:]) if i1 != i0})
    level = 1 if points[0][1] > records.I_BG else 0
    out = np.full(len(t), float(level))
    for k in edges:
        at = k * UI + latency + (stretch[1] if stretch and stretch[0] == k else 0)
        level ^= 1
        out = np.where(t >= at, float(level), out)
    return out * vddd


def _chunk_run(cells, stretch=None, drop=None):
    levels = records.chunk_levels(records.stream_levels(chunks=1, cells=cells), 0, cells)
    stop = records.chunk_stop(cells)
    points = pattern.pwl_points(levels, records.I_BG, records.PP, records.EDGE, stop)
    if drop is not None:        # take one transition out of the pattern that the decoder is given
        points = [p for p in points if abs(p[0] - drop * UI) > UI / 10 and abs(p[0] - drop * UI - records.EDGE) > UI / 10]
    transitions, end = rx.pattern_transitions(points)
    real = pattern.pwl_points(levels, records.I_BG, records.PP, records.EDGE, stop)
    t = np.arange(0, stop, 0.25e-9)
    rxd = _ideal_rxd(real, 20e-9, t, stretch=stretch)
    en = np.where(np.arange(len(t)) == 0, 0.0, 1.8)
    return records.decode(t, rxd, en, transitions, end, 0.9)


def test_a_chunk_counts_its_cells_and_a_clean_run_has_no_distortion():
    got, pwd, wrong = _chunk_run(300)
    assert got.cells == 300 and got.errors == 0 and wrong == []
    assert len(pwd) == got.pulses > 150
    assert max(pwd) < 0.5          # the waveform's 0.25 ns sampling


def test_a_moved_edge_shows_as_its_distortion_on_both_pulses():
    base = _chunk_run(300)[1]
    levels = records.chunk_levels(records.stream_levels(chunks=1, cells=300), 0, 300)
    k = next(k for k in range(records.WARM + 20, records.WARM + 300) if levels[k] != levels[k - 1])
    got, pwd, wrong = _chunk_run(300, stretch=(k, 0.1 * UI))
    assert got.errors == 0 and len(pwd) == len(base)
    assert sorted(pwd)[-2:] == pytest.approx([10.0, 10.0], abs=0.5)


def test_a_transition_the_rxd_has_and_the_pattern_lacks_is_a_wrong_cell():
    levels = records.chunk_levels(records.stream_levels(chunks=1, cells=300), 0, 300)
    k = next(k for k in range(records.WARM + 20, records.WARM + 300) if levels[k] != levels[k - 1])
    got, _, wrong = _chunk_run(300, drop=k)
    assert got.errors >= 1 and k in wrong


# ---- the ambient term and its window

@pytest.mark.parametrize("f, n", [(200e3, 10), (100e3, 5), (30e3, 2), (10e3, 1), (3e3, 1)])
def test_whole_periods_from_a_minimum_where_a_period_fits(f, n):
    w = records.ambient_window(f)
    assert w.length == pytest.approx(n / f)
    assert w.length >= records.W_MIN * (1 - 1e-9)
    assert records.ambient_current(w.start, 50, f, w.phase0) == pytest.approx(records.I_BG * 0.5)
    assert records.ambient_current(w.start + 0.5 / f, 50, f, w.phase0) == pytest.approx(records.I_BG * 1.5)
    assert w.stop == pytest.approx(w.start + w.length + 1.5 * UI)
    assert w.start == pytest.approx(records.WARM * UI)


def test_half_a_period_from_the_minimum_to_the_maximum_where_that_fits():
    w = records.ambient_window(1e3)
    assert w.length == pytest.approx(0.5e-3)
    assert records.ambient_current(w.start, 100, 1e3, w.phase0) == pytest.approx(0, abs=1e-12)
    assert records.ambient_current(w.start + w.length, 100, 1e3, w.phase0) == pytest.approx(2 * records.I_BG)
    assert "both extremes" in w.holds


@pytest.mark.parametrize("f, half", [(300, 27.0), (100, 9.0)])
def test_the_steepest_slope_at_the_middle_where_half_a_period_is_too_long(f, half):
    w = records.ambient_window(f)
    assert w.length == pytest.approx(records.W_MAX)
    mid = w.start + w.length / 2
    assert records.ambient_current(mid, 100, f, w.phase0) == pytest.approx(records.I_BG, abs=1e-15)
    rising = records.ambient_current(mid + 1e-7, 100, f, w.phase0) - records.ambient_current(mid - 1e-7, 100, f, w.phase0)
    assert rising > 0
    assert f"+-{half:.1f} deg" in w.holds and "neither extreme" in w.holds


def test_the_b_source_line_is_the_ambient_term():
    line = records.ambient_line(37.5, 3e3, 123.0)
    amp, omega, phase = map(float, re.fullmatch(r"BAM pd_ret pd_in i = (\S+)\*sin\((\S+)\*time\+\((\S+)\)\)", line).groups())
    t = np.linspace(0, 1e-3, 17)
    assert amp * np.sin(omega * t + phase) == pytest.approx(records.ambient_current(t, 37.5, 3e3, 123.0) - records.I_BG,
                                                            abs=1e-13)
    assert amp == pytest.approx(3.75e-6)
    for depth, f in ((101, 1e3), (-1, 1e3), (50, 0)):
        with pytest.raises(ValueError):
            records.ambient_line(depth, f, 0)


# ---- the bisection

def test_bisection_finds_the_boundary_to_its_resolution_in_a_fixed_number_of_runs():
    calls = []
    got = records.bisect_depth(lambda d: calls.append(d) or d <= 37.3, steps=10)
    assert len(calls) == 11 and calls[:4] == [100, 50, 25, 37.5]
    assert got.found <= 37.3 < got.failed
    assert got.failed - got.found == pytest.approx(100 / 2 ** 10)
    assert records.depth_text(got.found, got.failed).startswith(f"{got.found:.2f} %")


def test_a_pass_at_the_top_is_printed_as_the_largest_tried():
    got = records.bisect_depth(lambda d: True, steps=10)
    assert (got.found, got.failed, len(got.tried)) == (100, None, 1)
    assert records.depth_text(got.found, got.failed) == ">= 100 % (the largest tried)"


def test_nothing_passing_tries_zero_and_says_so():
    got = records.bisect_depth(lambda d: False, steps=4)
    assert got.found is None and got.failed == 0.0 and [d for d, _ in got.tried] == [100, 50, 25, 12.5, 6.25, 0.0]
    assert records.depth_text(got.found, got.failed) == "wrong cells even at 0 %"
    below = records.bisect_depth(lambda d: d < 1, steps=4)     # the boundary under the resolution
    assert below.found == 0.0 and below.failed == 6.25


# ---- statistics, histogram and the CSV files

def test_statistics_of_known_values_in_both_orders():
    values = [5.0, 1.0, 4.0, 2.0, 3.0]
    for order in (values, values[::-1]):
        got = records.pwd_stats(order)
        assert got == {"n": 5, "median": 3.0, "p99": pytest.approx(4.96), "p999": pytest.approx(4.996), "max": 5.0}
    for bad in ([], [1.0, float("nan")], [1.0, -0.5]):
        with pytest.raises(MeasureError):
            records.pwd_stats(bad)


def test_histogram_bins_and_the_open_bin_above():
    counts = records.histogram([0.0, 0.1, 0.25, 14.99, 15.0, 80.0])
    assert len(counts) == len(records.BINS) - 1
    assert counts[0] == 2 and counts[1] == 1 and counts[-2] == 1 and counts[-1] == 2 and sum(counts) == 6


def test_pwd_csv_reads_back():
    hist = records.histogram([0.3, 0.4, 2.0])
    text = records.pwd_csv([("tt", hist), ("ss", hist)])
    assert text.startswith("# Generated by python3 scripts/records.py")
    rows = list(csv.DictReader(io.StringIO(text.split("\n", 1)[1])))
    assert len(rows) == 2 * (len(records.BINS) - 1)
    tt = [r for r in rows if r["corner"] == "tt"]
    assert sum(int(r["pulses"]) for r in tt) == 3 and float(tt[1]["lo_pct"]) == 0.25 and tt[-1]["hi_pct"] == "inf"
    with pytest.raises(ValueError):
        records.pwd_csv([("tt", hist[:-1])])


def test_modulation_csv_reads_back_with_empty_and_quoted_fields():
    row = dict(corner="tt", f_hz=100e3, depth_pct=None, failed_pct=0.0, resolution_pct=100 / 1024, window_us=50.0, runs=12,
               wrong_at_failed=7, pwd_at_depth_pct=None, result="wrong cells, even at 0 %")
    text = records.modulation_csv([row, dict(row, depth_pct=12.5, failed_pct=None, result=">= 100 %")])
    assert text.startswith("# Generated")
    got = list(csv.DictReader(io.StringIO(text.split("\n", 1)[1])))
    assert got[0]["depth_pct"] == "" and got[0]["result"] == "wrong cells, even at 0 %" and float(got[0]["f_hz"]) == 1e5
    assert got[1]["depth_pct"] == "12.5" and got[1]["failed_pct"] == ""
    with pytest.raises(ValueError):
        records.modulation_csv([{k: v for k, v in row.items() if k != "runs"}])


# ---- the noise replay

def _held(values, dt, step=1e-9):
    """Samples of a held noise current as ngspice writes them: a point at each breakpoint with the
    old value, one just after it with the new, then every `step`."""
    t, i = [0.0], [values[0]]
    for k, v in enumerate(values):
        for x in np.arange(k * dt + 0.05e-9, (k + 1) * dt, step):
            t.append(x)
            i.append(v)
        t.append((k + 1) * dt)
        i.append(v)
    return np.array(t), np.array(i)


def test_held_values_come_back_and_replay():
    values = np.array([3e-9, -20e-9, 7e-9, 7e-9, 15e-9])
    t, i = _held(values, 10e-9)
    got = records.slot_values(t, i, 10e-9, 5)
    assert got == pytest.approx(values, abs=1e-20)
    points = records.replay_points(got, 10e-9)
    pt, pi = np.array(points).T
    assert np.all(np.diff(pt) > 0)
    assert np.interp((np.arange(5) + 0.5) * 10e-9, pt, pi) == pytest.approx(values, abs=1e-20)
    assert np.interp(10e-9, pt, pi) == pytest.approx(values[0])       # the old value up to the boundary


def test_a_noise_that_moves_within_its_slot_or_ends_early_is_refused():
    t = np.linspace(0, 50e-9, 101)
    with pytest.raises(MeasureError, match="not held"):
        records.slot_values(t, t * 1e-3, 10e-9, 5)
    with pytest.raises(MeasureError, match="does not cover"):
        records.slot_values(t, np.zeros(len(t)), 10e-9, 6)


# ---- the rx deck's changes, the header

def test_the_rx_deck_gets_the_pattern_the_ammeter_and_the_extra_lines():
    text = (ROOT / "benches/rx.sp").read_text()
    out = records.rx_deck(text, "build/x/pattern.sp", "boltrx records: test", ["BAM pd_ret pd_in i = 0"]).split("\n")
    assert out[0] == "boltrx records: test" and out[1].startswith("* Generated by scripts/records.py")
    assert ".include build/x/pattern.sp" in out and not any("benches/rx_pattern.sp" in x and x.startswith(".include") for x in out)
    n = next(k for k, x in enumerate(out) if x.startswith("Inz "))
    assert out[n].startswith("Inz pd_ret nzm ") and out[n + 1] == "Vnz nzm pd_in 0" and out[n + 2] == "BAM pd_ret pd_in i = 0"
    assert next(x for x in out if x.startswith("save ")).endswith(" i(vnz)")
    assert next(x for x in out if x.startswith("write rx.raw ")).endswith(" i(vnz)")


@pytest.mark.parametrize("change", ["no noise source", "two save lines", "no pattern include"])
def test_an_rx_deck_that_does_not_hold_each_line_once_is_refused(change):
    text = (ROOT / "benches/rx.sp").read_text()
    if change == "no noise source":
        text = re.sub(r"(?m)^Inz .*$", "", text)
    elif change == "two save lines":
        text = re.sub(r"(?m)^(save .*)$", r"\1\n\1", text)
    else:
        text = text.replace(".include benches/rx_pattern.sp", "")
    with pytest.raises(MeasureError):
        records.rx_deck(text, "p.sp", "t")


def test_the_header_gets_its_seed_and_gives_its_supply():
    head = "* tt\n.option seed=1 \n.temp 27\n.param vdd=1.8\n.param vddd=1.8\n"
    assert ".option seed=7\n" in records.seeded_header(head, 7)
    assert records.header_param(head + ".param vddd=1.8\n", "vddd") == 1.8
    with pytest.raises(MeasureError):
        records.seeded_header("* tt\n", 7)
    with pytest.raises(MeasureError):
        records.header_param(head + ".param vddd=1.62\n", "vddd")


def test_the_b_source_pwl_refuses_time_that_does_not_rise():
    line = records.b_pwl_line("BPH", [(0, 1e-5), (1e-9, 2e-5)])
    assert line.startswith("BPH pd_ret pd_in i = pwl(time\n+ , 0.000000000e+00, 1.000000e-05")
    with pytest.raises(ValueError):
        records.b_pwl_line("BPH", [(0, 1e-5), (0, 2e-5)])


# ---- the model run's folder

LOOP = {"gm_sink": 53e-6, "tz_ota": 30e-9, "f0_ota": 12e6, "q_ota": 0.59, "v_dd": 0.135, "tau_dd": 2.96e-6}


def _card_folder(tmp_path, sig_scale=1.0, files=("header.spice", "cells.spice", "boltrx_rx.osdi"), loop=LOOP):
    folder = tmp_path / "run" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (tmp_path / "run" / "spice").mkdir()
    (tmp_path / "run" / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    in_rms = 6.6e-9
    card = {"corner": "tt", "core": "extracted", "params": {"r_t": 1e5, **loop}, "in_rms": in_rms,
            "sig_n": sig_scale * records.model.noise_sigma(in_rms), "dt_n": 1e-8}
    (folder / "model_params.json").write_text(json.dumps(card))
    for name in files:
        (folder / name).write_text(".option seed=1\n.param vddd=1.8\n" if name == "header.spice" else "")
    return folder


def test_a_model_folder_is_read(tmp_path):
    card = records.read_card("tt", _card_folder(tmp_path), "given")
    assert card.vddd == 1.8 and card.core == "extracted" and card.init.name == "spice"


@pytest.mark.parametrize("fault", ["no osdi", "sigma off", "other corner", "old card"])
def test_a_model_folder_that_is_incomplete_or_inconsistent_is_refused(tmp_path, fault):
    if fault == "no osdi":
        folder = _card_folder(tmp_path, files=("header.spice", "cells.spice"))
    elif fault == "old card":          # fitted before the loop's restoration and excess were
        folder = _card_folder(tmp_path, loop={k: v for k, v in LOOP.items() if k != "tau_dd"})
    else:
        folder = _card_folder(tmp_path, sig_scale=1.5 if fault == "sigma off" else 1.0)
    with pytest.raises(MeasureError):
        records.read_card("ss" if fault == "other corner" else "tt", folder, "given")


# ---- the record from a state, and the command line

def test_the_record_is_written_from_its_state(tmp_path):
    chunk = tmp_path / "chunk_00"
    chunk.mkdir()
    (chunk / "pwd.json").write_text(json.dumps([0.5, 1.0, 2.5]))
    # the loop: an integrator of K Gm / (2 pi C_int) = 50 * 1e-6 / (2 pi 10 pF) = 795.8 kHz, the rest far out
    p = {"r_t": 1e5, "f0": 1e12, "q": 0.5, "a_fda": 10, "fp_fda": 1e12, "gm_ota": 1e-6, "c_int": 1e-11,
         "hyst": 0.032, "tau_d": 1.1e-8, "gm_sink": 50e-6, "tz_ota": 0.0, "f0_ota": 1e12, "q_ota": 0.5,
         "v_dd": 0.135, "tau_dd": 2.96e-6}
    state = {"config": {"corners": ["tt", "ss"], "ambient_corners": ["tt"], "chunks": 1, "cells": 300, "steps": 10,
                        "frequencies": [100e3], "checks": ["stream", "ambient"]},
             "cards": {"tt": {"folder": "f", "made": "signoff sim ...", "core": "extracted", "sig_n": 1.9e-8, "in_rms": 6.6e-9,
                              "dt_n": 1e-8, "vddd": 1.8, "params": p, "printed": ["bw_err_pct = 0.02"]}},
             "stream": {"tt": {"0": {"seed": 1, "cells": 300, "errors": 1, "pulses": 3, "pwd_max": 2.5, "latency_ns": 18.7,
                                     "seconds": 5.0, "wrong_cells": [250], "folder": str(chunk)}}},
             "ambient": {"tt": {"100000": {"f": 1e5, "window_us": 50.0, "holds": "5 whole periods", "phase0": 0.0, "stop_us": 70.2,
                                           "found": 1.25, "failed": 1.3671875, "tried": [[100, False]], "resolution": 0.0977,
                                           "cells": 462, "seconds": 60.0,
                                           "runs": {"100": {"errors": 300, "cells": 462, "pulses": 10, "pwd_max": 40.0, "seconds": 5},
                                                    "1.25": {"errors": 0, "cells": 462, "pulses": 300, "pwd_max": 9.0, "seconds": 5},
                                                    "1.36719": {"errors": 2, "cells": 462, "pulses": 290, "pwd_max": 30.0,
                                                                "seconds": 5}}}}},
             "check": {}, "failures": ["check stream: rx on transistors gave no raw file"], "tasks": [],
             "run": {"command": "python3 scripts/records.py run", "commit": "abc1234", "date": "today", "minutes": 1, "jobs": 2}}
    doc = tmp_path / "records.md"
    records.write_record(state, type("A", (), {"doc": str(doc), "out": str(tmp_path)})())
    text = doc.read_text()
    assert "do not edit by hand" in text.split("\n")[2] and "abc1234" in text
    assert "| tt | 0.0 (none) | 1000000.00 | 0.500 | 135.0 | 2.96 | 795.8 | 90.0 |" in text
    assert "| tt | model (f) | 1 of 1 | 300 | 1 | 3 | 1.00 |" in text and "at stream cells 250" in text
    assert "1.25 % (wrong cells at 1.37 %)" in text and "Not run at ss" in text
    assert "- check stream: rx on transistors gave no raw file" in text
    assert "Not made: stream, ambient" in text
    mod = list(csv.DictReader(line for line in io.StringIO((tmp_path / "records_modulation.csv").read_text()) if not line.startswith("#")))
    assert mod[0]["depth_pct"] == "1.25" and mod[0]["wrong_at_failed"] == "2"
    assert (tmp_path / "records_pwd.csv").read_text().count("\ntt,") == len(records.BINS) - 1
    # a card fitted before the model had its loop's parameters is named, not taken for one
    del state["cards"]["tt"]["params"]["v_dd"]
    records.write_record(state, type("A", (), {"doc": str(doc), "out": str(tmp_path)})())
    assert "| tt | not in its model_params.json (no v_dd) |" in doc.read_text()


@pytest.mark.parametrize("args, says", [
    (["run", "--corners", "tt,xx"], "corners"),
    (["run", "--ambient-corners", "ss", "--corners", "tt"], "ambient-corners"),
    (["run", "--jobs", "3"], "--jobs"),
    (["run", "--model-run", "tt"], "--model-run"),
    (["run", "--frequencies", "1k"], "--frequencies"),
    (["write", "--out", "build/no_such_records"], "no such file"),
    (["run", "--model-run", "tt=build/no_such_model_run"], "not the folder of a model bench run"),
])
def test_bad_input_exits_2_with_one_line(args, says):
    done = run(*args)
    assert done.returncode == 2 and says in done.stderr and len(done.stderr.strip().split("\n")) == 1
    assert done.stdout == ""


def test_garbled_state_is_refused(tmp_path):
    (tmp_path / "records.json").write_text("{ not json")
    done = run("write", "--out", tmp_path, "--doc", tmp_path / "r.md")
    assert done.returncode == 2 and "unreadable" in done.stderr and not (tmp_path / "r.md").exists()


# ---- where the transistors and the model part: on - op's sine, the comparator's delays

def test_sine_part_gives_back_a_known_sine():
    t = np.linspace(0, 60e-6, 60001)
    x = 0.02 + 0.117 * np.sin(2 * np.pi * 1e5 * t - np.radians(12)) + 0.15 * np.sign(np.sin(2 * np.pi * 4.6e6 * t))
    amp, phase, mean = records.sine_part(t, x, 1e5, 20e-6, 50e-6)
    assert (amp, mean) == pytest.approx((0.117, 0.02), abs=2e-3)
    assert phase == pytest.approx(-12.0, abs=0.1)
    # twice the frequency is another component: it does not read this one
    assert records.sine_part(t, x, 2e5, 20e-6, 50e-6)[0] < 0.01
    with pytest.raises(MeasureError):
        records.sine_part(t, x, 1e5, 20e-6, 25e-6)          # half a period
    with pytest.raises(MeasureError):
        records.sine_part(t, x, 1e5, 20e-6, 70e-6)          # beyond the run


def test_comparator_delays_follow_the_overdrive():
    # x toggles between -A and +A with 10 ns ramps; an output edge follows each crossing by
    # 9 ns where |x| ends at 0.3 V, by 15 ns where it ends at 0.06 V
    t = np.arange(0, 4e-6, 0.1e-9)
    levels = [-0.3, 0.3, -0.06, 0.06, -0.3, 0.06, -0.06, 0.3]
    x = np.full_like(t, levels[0])
    out = np.zeros_like(t)
    for n in range(1, len(levels)):
        t0 = n * 0.4e-6
        ramp = np.clip((t - t0) / 10e-9, 0, 1)
        x = np.where(t >= t0, levels[n - 1] + (levels[n] - levels[n - 1]) * ramp, x)
    cross = []
    for n in range(1, len(levels)):
        t0 = n * 0.4e-6
        tc = t0 + 10e-9 * (-levels[n - 1]) / (levels[n] - levels[n - 1])
        cross.append((tc, levels[n] > 0, abs(levels[n])))
    for tc, up, od in cross:
        te = tc + (9e-9 if od > 0.1 else 15e-9)
        out = np.where(t >= te, 1.8 if up else 0.0, out)
    rows = records.comparator_delays(t, x, out, 0.9, 0.2e-6)
    assert len(rows) == len(levels) - 1
    low, high, n_low, n_high = records.delay_split(rows)
    assert (low, high) == pytest.approx((15e-9, 9e-9), abs=0.2e-9)
    assert (n_low, n_high) == (4, 3)
    # an output edge with no crossing of its input before it is refused
    with pytest.raises(MeasureError):
        records.comparator_delays(t, np.full_like(t, 0.3), out, 0.9, 0.2e-6)
    with pytest.raises(MeasureError):
        records.comparator_delays(t, x, np.zeros_like(t), 0.9, 0.2e-6)   # no edge at all
