"""The flicker bench's measurement: the window that a known modulation sets, the worst pulse and
the wrong cells in it (and none outside it), the deck's runs against that window, and a clear
failure with no figure for a run too short for its window, a modulation without two zero
crossings, and a missing or garbled raw file."""

import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from boltrx import UI, MeasureError, flicker, pattern, rx

from conftest import ROOT
from helpers import case_deck, figures, ngspice

VDD = 1.8
T_EN = 1e-6
T_Z1 = 21.44e-6       # the modulation's first zero crossing (rising), as the bench puts it
F = 100e3             # case 3: the second crossing (falling) is 5 us later
END = 27e-6
PATTERN = ROOT / "benches/flicker_pattern.sp"


def transitions():
    lv = pattern.levels_for(72e-6, 1)
    return {k for k in range(1, len(lv)) if lv[k] != lv[k - 1]}


def waveform(end=END, t0=T_Z1, f=F, depth=0.02, latency=30e-9, shift=None, drop=()):
    """Sampled rxd, en and modulation: rxd follows the pattern's transitions with a latency;
    shift(k) moves the edge at boundary k, drop removes boundaries."""
    time = np.arange(0, end, 0.25e-9)
    edges = sorted(k * UI + latency + (shift(k) if shift else 0.0) for k in transitions()
                   if k not in drop and k * UI + latency < end)
    level = np.zeros_like(time)
    for t in edges:
        level[np.searchsorted(time, t):] += 1
    rxd = (level % 2) * VDD
    en = np.where(time >= T_EN, VDD, 0.0)
    return time, rxd, en, depth * np.sin(2 * np.pi * f * (time - t0))


def run(end=END, **kw):
    time, rxd, en, mod = waveform(end=end, **kw)
    return flicker.figures(time, rxd, en, mod, transitions(), 72e-6, VDD / 2)


def test_window_from_a_known_modulation():
    got = run()
    assert got.start == pytest.approx(T_EN + 20e-6, abs=1e-9)
    assert got.z1 == pytest.approx(T_Z1, abs=1e-10)
    assert got.z2 == pytest.approx(T_Z1 + 0.5 / F, abs=1e-10)     # half a period, not a whole one
    assert got.rising_first
    assert got.stop == pytest.approx(T_Z1 + 0.5 / F + 4 * UI, abs=1e-10)
    assert got.peak_pct == pytest.approx(2.0, abs=1e-3)
    want = sum(1 for k in range(400) if got.start <= k * UI <= got.stop)
    assert got.cells == want
    assert got.errors == 0 and got.pwd_pct < 0.5
    assert got.latency_ns == pytest.approx(30, abs=0.5)


def test_a_crossing_within_4_ui_of_the_start_is_passed_over():
    # the rising crossing at 21.2 us lies 2.2 UI inside: the window takes the falling one 5 us
    # later and the rising one after it, so the run must be longer
    got = run(end=32e-6, t0=21.2e-6)
    assert got.z1 == pytest.approx(26.2e-6, abs=1e-10) and got.z2 == pytest.approx(31.2e-6, abs=1e-10)
    assert not got.rising_first
    assert got.stop == pytest.approx(31.2e-6 + 4 * UI, abs=1e-10)


def _two_in_window():
    ks = sorted(k for k in transitions() if 22.5e-6 < k * UI < 25.5e-6)
    return ks[3], ks[15]


@pytest.mark.parametrize("order", [(6e-9, 14e-9), (14e-9, 6e-9)])
def test_worst_pulse_in_the_window_in_either_order(order):
    a, b = _two_in_window()
    got = run(shift=lambda k: {a: order[0], b: order[1]}.get(k, 0.0))
    assert got.pwd_pct == pytest.approx(14e-9 / UI * 100, abs=0.3)
    assert got.errors == 0


def test_distortion_and_a_lost_edge_outside_the_window_do_not_count():
    early = sorted(k for k in transitions() if 12e-6 < k * UI < 18e-6)
    late = sorted(k for k in transitions() if 26.88e-6 < k * UI < 26.97e-6)
    assert late, "the pattern needs an edge between the window's end and the run's"
    got = run(shift=lambda k: 30e-9 if k == early[4] else 0.0, drop={early[9], late[0]})
    assert got.errors == 0 and got.pwd_pct < 0.5


def test_a_lost_edge_in_the_window_is_one_wrong_cell():
    a, _ = _two_in_window()
    assert run(drop={a}).errors == 1


def test_a_run_too_short_for_its_window_is_refused():
    # past the second crossing, but not 4 UI and one UI more
    with pytest.raises(MeasureError, match="does not cover its window"):
        run(end=T_Z1 + 0.5 / F + 3 * UI)


def test_a_run_that_ends_before_the_second_crossing_is_refused():
    with pytest.raises(MeasureError, match="crosses zero 1 time"):
        run(end=T_Z1 + 0.4 / F)


def test_a_modulation_without_zero_crossings_is_refused():
    time, rxd, en, _ = waveform()
    with pytest.raises(MeasureError, match="crosses zero 0 time"):
        flicker.figures(time, rxd, en, np.full_like(time, 0.02), transitions(), 72e-6, VDD / 2)


def test_a_pattern_shorter_than_the_window_is_refused():
    time, rxd, en, mod = waveform()
    with pytest.raises(MeasureError, match="pattern ends"):
        flicker.figures(time, rxd, en, mod, transitions(), 26.9e-6, VDD / 2)


def test_en_that_never_rises_is_refused():
    time, rxd, en, mod = waveform()
    with pytest.raises(MeasureError, match="en never rises"):
        flicker.figures(time, rxd, np.zeros_like(en), mod, transitions(), 72e-6, VDD / 2)


# ---- The deck: each case's run covers its window, by one UI and a few ns at most.

def _deck_modulation(folder, case):
    """The bench's own .param, Ven, Vmd and .tran lines, with `.param case=N` appended as signoff
    appends it, run alone: the modulation and the run's length as ngspice evaluates them."""
    deck = (ROOT / "benches/flicker.sp").read_text().splitlines()
    keep = [line for line in deck if re.match(r"(?i)^(\.param|ven |vmd |rmd |\.tran)", line)]
    assert sum(1 for line in keep if line.lower().startswith(("ven ", "vmd ", ".tran"))) == 3
    text = "\n".join(["flicker deck's modulation", ".param vddd=1.8", *keep, "Rl en 0 1k",
                      ".control", "set num_threads=1", "run", "write mod.raw v(en) v(md)", ".endc",
                      f".param case={case}", ".end"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.cir").write_text(text)
    ngspice(folder, "deck.cir")
    from boltrx import raw
    return raw.read(folder / "mod.raw", ["v(en)", "v(md)"])


@pytest.mark.parametrize("case,f,depth", [(1, 10e3, 10.0), (2, 40e3, 5.0), (3, 100e3, 2.0)])
def test_each_case_of_the_deck_just_covers_its_window(tmp_path, case, f, depth):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed, so the deck's runs cannot be checked")
    data = _deck_modulation(tmp_path, case)
    time, mod = data["time"], data["v(md)"]
    start = flicker.enable_time(time, data["v(en)"], VDD / 2) + 20e-6
    z1, z2, rising, stop = flicker.window(time, mod, start)
    assert z2 - z1 == pytest.approx(0.5 / f, rel=1e-4)
    assert rising and 4 * UI <= z1 - start <= 4 * UI + 10e-9      # the first crossing as early as allowed
    assert 0 <= time[-1] - (stop + UI) <= 10e-9                      # the run just covers the window
    between = (time >= z1) & (time <= z2)
    assert np.max(np.abs(mod[between])) * 100 == pytest.approx(depth, rel=1e-3)
    _, pattern_end = rx.pattern_transitions(rx.read_pwl(PATTERN))
    assert pattern_end >= time[-1]


def test_committed_flicker_pattern_regenerates_equal_and_starts_with_rx_data(tmp_path):
    out = tmp_path / "p.sp"
    subprocess.run([sys.executable, "-m", "boltrx.pattern", "--out", str(out), "--length", "72e-6"], cwd=ROOT, check=True)
    assert out.read_text() == PATTERN.read_text()
    long_ks, _ = rx.pattern_transitions(rx.read_pwl(PATTERN))
    short_ks, short_end = rx.pattern_transitions(rx.read_pwl(ROOT / "benches/rx_pattern.sp"))
    assert {k for k in long_ks if k * UI < short_end - UI} == {k for k in short_ks if k * UI < short_end - UI}


# ---- The command end to end, on an ideal receiver's raw file.

def measure(*args):
    return subprocess.run([sys.executable, "-m", "boltrx.measure", "flicker", *args], cwd=ROOT, capture_output=True,
                          text=True)


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    return case_deck(tmp_path_factory.mktemp("flicker"), "flicker_ideal.cir", ROOT, "end-to-end measurement",
                     outfile="flicker.raw")


def test_ideal_receiver_gives_clean_figures_and_the_window(ideal):
    done = measure("--dir", str(ideal), "--vddd", "1.8")
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert sorted(got) == ["errors", "pwd_pct"]
    assert got["errors"] == 0 and got["pwd_pct"] < 1.0
    assert "window 21.000 to 26.874 us" in done.stdout
    assert "zero crossings at 21.440 and 26.440 us (rising, then falling; peak 2.00 %" in done.stdout
    assert re.search(r"\b54 cells and \d+ pulses in the window", done.stdout)


def test_missing_raw_fails_and_prints_no_figure(tmp_path):
    done = measure("--dir", str(tmp_path), "--vddd", "1.8")
    assert done.returncode == 2 and "no such raw file" in done.stderr
    assert figures(done.stdout) == {}


@pytest.mark.parametrize("damage", ["header", "cut"])
def test_garbled_raw_fails_and_prints_no_figure(ideal, tmp_path, damage):
    data = (ideal / "flicker.raw").read_bytes()
    data = data.replace(b"No. Points:", b"No. Pints:") if damage == "header" else data[: len(data) * 2 // 3]
    (tmp_path / "flicker.raw").write_bytes(data)
    done = measure("--dir", str(tmp_path), "--vddd", "1.8")
    assert done.returncode == 2 and "flicker.raw" in done.stderr
    assert figures(done.stdout) == {}


def test_raw_without_the_modulation_fails(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    deck = (ROOT / "tests/cases/raw_writer.cir").read_text().replace("$outfile", str(tmp_path / "flicker.raw"))
    (tmp_path / "deck.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp_path, check=True, capture_output=True,
                   env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    done = measure("--dir", str(tmp_path), "--vddd", "1.8")
    assert done.returncode == 2 and "v(md)" in done.stderr
    assert figures(done.stdout) == {}
