"""The supply ripple of the recorded ripple runs: benches/receiver_env.inc's rip_vpp, rip_f and
rip_ret on stand-ins for the kit's devices (tests/cases/ripple_env.cir), with known amplitudes,
frequencies and phases; and scripts/ripple.sh --record-only on run folders written here: the
table, the misses (wrong cells, pwd over 15 % of UI, data not valid, no figure) and its exit
code when a run gave no figure."""

import math
import shutil
import subprocess

import numpy as np
import pytest

from boltrx import raw

from conftest import ROOT

VDD = 1.8
SUPPLIES = ["v(sup_a)", "v(sup_r)", "v(sup_d)", "v(sup_b)"]


def env(folder, params):
    """The stand-in deck run with .param lines `params`: {trace: array} of its supplies."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed, so the ripple tests cannot run")
    folder.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "tests/cases/ripple_env.cir").read_text()
    text = text.replace("$root", str(ROOT)).replace("$params", params).replace("$outfile", "env.raw")
    (folder / "deck.cir").write_text(text)
    subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, check=True, capture_output=True)
    return raw.read(folder / "env.raw", SUPPLIES)


def tone(time, wave, f):
    """(amplitude, phase in degrees) of the sine at f in wave about VDD, over whole periods from 1 us."""
    grid = np.arange(1e-6, 1e-6 + math.floor(3e-6 * f) / f, 1e-9)
    x = np.interp(grid, time, wave) - VDD
    s = 2 * np.mean(x * np.sin(2 * math.pi * f * grid))
    c = 2 * np.mean(x * np.cos(2 * math.pi * f * grid))
    return math.hypot(s, c), math.degrees(math.atan2(c, s))


def test_defaults_leave_every_supply_at_vdd(tmp_path):
    got = env(tmp_path, "")
    for name in SUPPLIES:
        assert np.max(np.abs(got[name] - VDD)) < 1e-12, name


def test_ripple_on_vdda_alone_is_peak_to_peak_at_its_frequency(tmp_path):
    got = env(tmp_path, ".param rip_vpp=0.02 rip_f=3e6")
    amplitude, phase = tone(got["time"], got["v(sup_a)"], 3e6)
    assert amplitude == pytest.approx(0.01, rel=0.01)      # rip_vpp is peak-to-peak: 10 mV of amplitude
    assert abs(phase) < 2                                    # a sine from t = 0
    assert tone(got["time"], got["v(sup_a)"], 1e6)[0] < 1e-4  # not at 1 MHz
    for name in ["v(sup_r)", "v(sup_d)", "v(sup_b)"]:
        assert np.max(np.abs(got[name] - VDD)) < 1e-12, name


def test_rip_ret_puts_the_same_ripple_on_pd_ret(tmp_path):
    got = env(tmp_path, ".param rip_vpp=0.04 rip_f=1e6 rip_ret=1")
    assert tone(got["time"], got["v(sup_r)"], 1e6)[0] == pytest.approx(0.02, rel=0.01)
    assert np.max(np.abs(got["v(sup_r)"] - got["v(sup_a)"])) < 1e-9   # same amplitude, frequency, phase
    for name in ["v(sup_d)", "v(sup_b)"]:
        assert np.max(np.abs(got[name] - VDD)) < 1e-12, name


def test_the_trim_disturbance_stays_on_pd_ret_alone(tmp_path):
    got = env(tmp_path, ".param ret_va=5m\n.param rip_vpp=0.02 rip_f=3e6")
    assert tone(got["time"], got["v(sup_r)"], 1e6)[0] == pytest.approx(0.005, rel=0.01)
    assert tone(got["time"], got["v(sup_r)"], 3e6)[0] < 1e-4
    assert tone(got["time"], got["v(sup_a)"], 3e6)[0] == pytest.approx(0.01, rel=0.01)
    assert tone(got["time"], got["v(sup_a)"], 1e6)[0] < 1e-4


# ---- scripts/ripple.sh --record-only

PLAN = [("tt_1meg", "tt"), ("tt_3meg", "tt"), ("tt_10meg", "tt"), ("ss_1meg", "ss"), ("ss_3meg", "ss"),
        ("ss_10meg", "ss"), ("tt_ret_1meg", "tt"), ("tt_ret_3meg", "tt"), ("tt_ret_10meg", "tt")]


def write_runs(runs, figures, posts=None, missing=()):
    """Run folders as signoff sim leaves them: NAME.log, NAME.rc and the measure's post.log."""
    runs.mkdir(parents=True, exist_ok=True)
    (runs / "made").write_text("2026-12-22, commit 0000000, with `signoff sim test`\n")
    (runs / "minutes").write_text("1\n")
    for name, corner in PLAN:
        if name in missing:
            continue
        errors, pwd, wake = figures.get(name, (0, 3.5, 7.2))
        (runs / f"{name}.log").write_text(f"rx {corner} rip_vpp=0.02: errors={errors}, pwd_pct={pwd}, wake_us={wake}\n"
                                          "Not a sign-off. Schematic of fda; runs in x\n")
        (runs / f"{name}.rc").write_text("0\n")
        folder = runs / name / "spec/rx" / f"{corner}_rip_vpp_0.02"
        folder.mkdir(parents=True)
        text = (posts or {}).get(name) or f"rx: 266 cells\nerrors = {errors}\npwd_pct = {pwd}\nwake_us = {wake}\npower_mw = 1.2\n"
        (folder / "post.log").write_text(text)


def record(runs):
    out = runs / "ripple.md"
    done = subprocess.run(["bash", str(ROOT / "scripts/ripple.sh"), "--record-only", "--runs", str(runs), "--out", str(out)],
                          capture_output=True, text=True)
    return done, out.read_text() if out.is_file() else ""


def misses(text):
    assert "## Misses" in text
    return [line for line in text.split("## Misses", 1)[1].splitlines() if line.startswith("- ")]


def test_clean_runs_give_a_table_and_no_misses(tmp_path):
    write_runs(tmp_path, {"ss_3meg": (0, 4.25, 6.9)})
    done, text = record(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "| ss | vdda | 3 | 0 | 4.25 | 6.9 |" in text
    assert "| tt | vdda and pd_ret | 10 | 0 | 3.5 | 7.2 |" in text
    assert "commit 0000000" in text
    assert text.rstrip().endswith("no misses")


def test_wrong_cells_and_pwd_over_15_are_misses_at_their_run(tmp_path):
    write_runs(tmp_path, {"tt_10meg": (0, 15.2, 7.0), "ss_1meg": (0, 15.0, 7.0), "tt_ret_3meg": (4, 9.1, 7.0)})
    done, text = record(tmp_path)
    assert done.returncode == 0, done.stderr
    assert misses(text) == ["- tt, 10 MHz on vdda: pwd_pct 15.2 % of UI, over 15",
                            "- tt, 3 MHz on vdda and pd_ret: 4 wrong cells"]


def test_data_not_valid_is_a_miss(tmp_path):
    post = ("errors = 0\npwd_pct = 4.0\nrx: data was not valid by the end of the run; wake_us is only a lower bound\n"
            "wake_us = 49.000\n")
    write_runs(tmp_path, {}, posts={"ss_10meg": post})
    done, text = record(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "| ss | vdda | 10 | 0 | 4.0 | >= 49.000 (not valid) |" in text
    assert misses(text) == ["- ss, 10 MHz on vdda: data not valid by the end of the run (wake_us 49.000 is a lower bound)"]


def test_a_run_with_no_figure_is_a_miss_and_fails(tmp_path):
    garbled = "errors = 0\npwd_pct = 3.1.4\nwake_us = 7.0\n"
    twice = "errors = 0\nerrors = 2\npwd_pct = 3.1\nwake_us = 7.0\n"
    no_pulse = "errors = 12\nrx: no pulse decoded in the steady window, so pwd_pct is not printed\nwake_us = 7.0\n"
    write_runs(tmp_path, {}, posts={"tt_1meg": garbled, "tt_3meg": twice, "ss_3meg": no_pulse}, missing=("tt_ret_1meg",))
    done, text = record(tmp_path)
    assert done.returncode == 1
    got = misses(text)
    assert got[0].startswith("- tt, 1 MHz on vdda: no figure pwd_pct (")
    assert got[1].startswith("- tt, 3 MHz on vdda: no figure errors (")
    assert got[2] == "- ss, 3 MHz on vdda: no figure pwd_pct (no pulse decoded in the steady window); 12 wrong cells"
    assert got[3].startswith("- tt, 1 MHz on vdda and pd_ret: no figure errors pwd_pct wake_us (not run")
    assert len(got) == 4
    assert "| tt | vdda and pd_ret | 1 | - | - | - |" in text


def test_an_unknown_argument_is_refused(tmp_path):
    done = subprocess.run(["bash", str(ROOT / "scripts/ripple.sh"), "--record", "--runs", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert "unknown argument --record" in done.stderr
