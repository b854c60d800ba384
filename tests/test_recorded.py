"""The recorded runs' analysis (scripts/recorded.py) on known waveforms: signed offsets and the
worst seed of each sign, the window after an event, the seeded deck, the rows; and a clear
failure, exit code 2 and no figure, for missing, truncated or garbled input."""

import os
import re
import shutil
import subprocess
import sys

import pytest

from boltrx import UI, rx

from conftest import ROOT

SCRIPT = ROOT / "scripts/recorded.py"
sys.path.insert(0, str(ROOT / "scripts"))
import recorded  # noqa: E402
from helpers import case_deck, figures


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT, capture_output=True, text=True)


def ngspice(case, folder, **values):
    case_deck(folder, case, ROOT, "recorded-runs", **values)


# ---- offsets: four samples of known signed offset (the trip level in mV from the data's
# centre reads as nA: the stand-in's data swing is 150 mV for 0.15 uA)

OFFSETS = {1: "12m", 2: "-35m", 3: "41m", 4: "-7m"}


@pytest.fixture(scope="module")
def samples(tmp_path_factory):
    runs = tmp_path_factory.mktemp("offsets")
    for seed, trip in OFFSETS.items():
        folder = runs / f"tt_sample_{seed}"
        ngspice("recorded_offset.cir", folder, trip=trip, b="3m", outfile="offset.raw")
        (folder / "run.sp").write_text(f"* run at tt\n.option seed={seed} \n.temp 27\n")
    return runs


def test_offsets_gives_each_sign_and_its_worst_seed(samples):
    done = run("offsets", samples, "--samples", 4, "--vddd", 1.8)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["seed_pos"] == 3 and got["offset_pos_na"] == pytest.approx(41, abs=0.5)
    assert got["seed_neg"] == 2 and got["offset_neg_na"] == pytest.approx(-35, abs=0.5)
    signed = dict(re.findall(r"seed (\d+): ([+-][\d.]+) nA", done.stdout))
    assert float(signed["4"]) == pytest.approx(-7, abs=0.5) and float(signed["1"]) == pytest.approx(12, abs=0.5)


def test_offsets_with_other_sample_count_fails(samples):
    done = run("offsets", samples, "--samples", 30, "--vddd", 1.8)
    assert done.returncode == 2 and "4 sample folders, 30 expected" in done.stderr
    assert "seed_pos" not in done.stdout


def test_offsets_of_one_sign_fail(samples, tmp_path):
    for seed in (1, 3):
        shutil.copytree(samples / f"tt_sample_{seed}", tmp_path / f"tt_sample_{seed}")
    done = run("offsets", tmp_path, "--vddd", 1.8)
    assert done.returncode == 2 and "one sign" in done.stderr and "seed_pos" not in done.stdout


def test_offsets_truncated_raw_fails(samples, tmp_path):
    for seed in OFFSETS:
        shutil.copytree(samples / f"tt_sample_{seed}", tmp_path / f"tt_sample_{seed}")
    raw_file = tmp_path / "tt_sample_2" / "offset.raw"
    raw_file.write_bytes(raw_file.read_bytes()[:-5000])
    done = run("offsets", tmp_path, "--vddd", 1.8)
    assert done.returncode == 2 and "truncated" in done.stderr and "seed_pos" not in done.stdout


def test_offsets_with_an_unmeasurable_sample(samples, tmp_path):
    for seed in OFFSETS:
        shutil.copytree(samples / f"tt_sample_{seed}", tmp_path / f"tt_sample_{seed}")
    (tmp_path / "tt_sample_3" / "offset.raw").write_bytes(b"")
    done = run("offsets", tmp_path, "--vddd", 1.8)
    assert done.returncode == 2 and "tt_sample_3 (seed 3)" in done.stderr and "seed_pos" not in done.stdout
    done = run("offsets", tmp_path, "--vddd", 1.8, "--partial")
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["unmeasured"] == 1 and got["seed_pos"] == 1 and got["seed_neg"] == 2
    assert "seed 3: not measured" in done.stdout


def test_offsets_without_a_seed_line_fails(samples, tmp_path):
    for seed in OFFSETS:
        shutil.copytree(samples / f"tt_sample_{seed}", tmp_path / f"tt_sample_{seed}")
    (tmp_path / "tt_sample_3" / "run.sp").write_text("* run at tt\n.temp 27\n")
    done = run("offsets", tmp_path, "--vddd", 1.8)
    assert done.returncode == 2 and "seed" in done.stderr and "seed_pos" not in done.stdout


# ---- window: data lost for 6 us after a runt at 25 us, and a run with no event

@pytest.fixture(scope="module")
def restart(tmp_path_factory):
    folder = tmp_path_factory.mktemp("restart")
    ngspice("recorded_event.cir", folder, gap_from="25u", gap_to="31u", runt="25u", outfile="rx.raw")
    return folder


@pytest.fixture(scope="module")
def quiet(tmp_path_factory):
    folder = tmp_path_factory.mktemp("quiet")
    ngspice("recorded_event.cir", folder, gap_from="60u", gap_to="61u", runt="60u", outfile="rx.raw")
    return folder


def lost_cells(start, stop, latency):
    """The pattern's transitions whose boundary falls while rxd is held low: a lower bound on the
    wrong cells (the fall into the gap and the rise out of it may add one each)."""
    ks, _ = rx.pattern_transitions(rx.read_pwl(ROOT / "benches/rx_pattern.sp"))
    return sum(1 for k in ks if start < k * UI + latency < stop)


def test_window_after_a_restart(restart):
    done = run("window", "--dir", restart, "--at", 25e-6, "--runt", "--vddd", 1.8)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["errors_before"] == 0
    lost = lost_cells(25e-6, 31e-6, 1e-9)
    assert lost > 20
    assert lost <= got["wrong_cells"] <= lost + 2
    # valid again within two cells of the gap's end: rxd's rise out of the gap may spoil the
    # cell that it falls in, and the pulse that it starts
    assert 6.0 - 0.01 <= got["recover_us"] <= 6.0 + 2 * UI * 1e6 + 0.01
    assert got["pwd_after_pct"] < 1.0
    assert got["pwr_dropped"] == 1
    assert got["power_low_us"] == pytest.approx(0.2, abs=0.06)
    assert "outcome: clean restart" in done.stdout


def test_window_with_no_event(quiet):
    done = run("window", "--dir", quiet, "--at", 25e-6, "--vddd", 1.8)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["wrong_cells"] == 0 and got["recover_us"] == 0 and got["pwr_dropped"] == 0
    assert got["power_low_us"] == 0 and got["pwd_after_pct"] < 1.0


def test_window_that_wants_a_runt_fails_without_one(quiet):
    done = run("window", "--dir", quiet, "--at", 25e-6, "--runt", "--vddd", 1.8)
    assert done.returncode == 2 and "no runt" in done.stderr and "wrong_cells" not in done.stdout


def test_window_outside_the_run_fails(quiet):
    done = run("window", "--dir", quiet, "--at", 80e-6, "--vddd", 1.8)
    assert done.returncode == 2 and "not inside the run" in done.stderr and "wrong_cells" not in done.stdout


@pytest.mark.parametrize("damage", ["truncate", "garble", "missing"])
def test_window_on_bad_raw_fails(restart, tmp_path, damage):
    data = (restart / "rx.raw").read_bytes()
    if damage == "truncate":
        (tmp_path / "rx.raw").write_bytes(data[: len(data) // 2])
    elif damage == "garble":
        (tmp_path / "rx.raw").write_bytes(b"Title: nothing\nNo. Variables: x\n" + data[200:])
    done = run("window", "--dir", tmp_path, "--at", 25e-6, "--vddd", 1.8)
    assert done.returncode == 2 and done.stderr.startswith("recorded window:")
    assert "wrong_cells" not in done.stdout


def test_window_without_supply_fails(restart):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT), "window", "--dir", str(restart), "--at", "25e-6"],
                          cwd=ROOT, capture_output=True, text=True, env=env)
    assert done.returncode == 2 and "vddd" in done.stderr


def test_bad_number_is_refused():
    done = run("window", "--dir", ".", "--at", "soon")
    assert done.returncode == 2 and "invalid float" in done.stderr


# ---- seeded deck and rows

HEAD = """* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH={mm}
.param mismatch_factor=1
.include /kit/models_fet.spice
.option seed={seed} 
.temp 27
.param vdd=1.8
"""


def deck(mm, seed, body):
    return HEAD.format(mm=mm, seed=seed) + ".include cells.spice\n" + body + f"\n.param vdd=1.8\n.param MC_MM_SWITCH={mm}\n.param mismatch_factor=1\n"


def test_seeded_deck_takes_the_samples_models_and_seed():
    text, seed = recorded.seeded_deck(deck(0, 1, "Xrx a b boltrx\n.tran 1n 50u"), deck(1, 17, "Xrx a b boltrx\n.tran 1n 43u"))
    assert seed == 17
    assert ".option seed=17" in text and ".option seed=1 " not in text
    assert "MC_MM_SWITCH=0" not in text and text.count("MC_MM_SWITCH=1") == 2
    assert ".tran 1n 50u" in text and ".tran 1n 43u" not in text


def test_seeded_deck_refuses_another_corner():
    other = deck(1, 17, "x").replace(".temp 27", ".temp 85")
    with pytest.raises(recorded.MeasureError, match="not of one corner"):
        recorded.seeded_deck(deck(0, 1, "x"), other)


def test_seeded_deck_refuses_a_sample_without_mismatch():
    with pytest.raises(recorded.MeasureError, match="mismatch"):
        recorded.seeded_deck(deck(0, 1, "x"), deck(0, 5, "x"))


def test_seeded_deck_refuses_a_deck_that_signoff_did_not_write():
    with pytest.raises(recorded.MeasureError, match="cells.spice"):
        recorded.seeded_deck("* a deck\nR1 a 0 1k\n", deck(1, 5, "x"))


def test_same_draw_counts_the_cards_drawn_once():
    sample = [("a=1",), ("a=2",), ("a=3",), ("a=9",), ("a=9",)]
    assert recorded.same_draw(sample, [("a=1",), ("a=2",), ("a=4",), ("a=9",)]) == (2, 3)


def test_model_cards_read_a_showmod_listing():
    listing = """ BSIM4v5 models
      model  m1  m2  m3

     vth0  0.41  0.42  0.43
     u0  0.03  0.03  0.03
      model  m4

     vth0  0.5
     u0  0.04
"""
    assert recorded.model_cards(listing) == [("vth0=0.41", "u0=0.03"), ("vth0=0.42", "u0=0.03"), ("vth0=0.43", "u0=0.03"),
                                             ("vth0=0.5", "u0=0.04")]


def test_rows_judge_the_printed_figures(tmp_path):
    (tmp_path / "out.log").write_text("errors = 0\npwd_pct = 16.2\nwake_us = 9.7\npower_mw = 1.15\n")
    done = run("rows", "--limits", "signoff/boltrx.limits.toml", "--log", tmp_path / "out.log")
    assert done.returncode == 0, done.stderr
    assert "row pwd, missed: 16.2 % of UI" in done.stdout and "row wake, met: 9.7 us" in done.stdout


def test_rows_with_a_figure_missing_fail(tmp_path):
    (tmp_path / "out.log").write_text("errors = 0\nwake_us = 9.7\npower_mw = 1.15\n")
    done = run("rows", "--limits", "signoff/boltrx.limits.toml", "--log", tmp_path / "out.log")
    assert done.returncode == 2 and "pwd_pct" in done.stderr
