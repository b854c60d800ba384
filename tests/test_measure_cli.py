"""The post-processing command end to end: figures printed once each from a real raw file,
and a clear failure with no figure for missing or bad input."""

import os
import shutil
import subprocess
import sys

import pytest

from boltrx import UI, rx

from conftest import ROOT
from helpers import case_deck, figures


def measure(*args, env=None):
    return subprocess.run([sys.executable, "-m", "boltrx.measure", *args], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | (env or {}))


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    return case_deck(tmp_path_factory.mktemp("ideal"), "rx_ideal.cir", ROOT, "end-to-end measurement", outfile="rx.raw")


def test_ideal_receiver_gives_clean_figures(ideal):
    done = measure("rx", "--dir", str(ideal), "--vddd", "1.8")
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert sorted(got) == ["early_edges", "edges_before_valid", "errors", "power_mw", "pwd_pct", "wake_us"]
    assert got["errors"] == 0
    # The ideal receiver follows the data from t = 0, so the pattern's own transitions within
    # 1.5 us of enable (1 us) count as early edges: a known answer, not zero.
    ks, _ = rx.pattern_transitions(rx.read_pwl(ROOT / "benches/rx_pattern.sp"))
    assert got["early_edges"] == sum(1 for k in ks if 1e-6 <= k * UI <= 2.5e-6)
    assert got["pwd_pct"] < 1.0
    assert got["wake_us"] < 0.2
    # valid from the first cell after enable: no edge before valid data
    assert got["edges_before_valid"] == 0
    assert "rx: no rxd edge between en and valid data" in done.stdout
    assert got["power_mw"] == pytest.approx(1.5, rel=1e-3)


def test_vddd_from_the_environment(ideal):
    done = measure("rx", "--dir", str(ideal), env={"SIGNOFF_VDDD": "1.8"})
    assert done.returncode == 0 and figures(done.stdout)["errors"] == 0


@pytest.mark.parametrize("args", [["rx", "--vddd", "1.8"], ["offset", "--vddd", "1.8"]])
def test_missing_raw_fails_and_prints_no_figure(tmp_path, args):
    done = measure(*args, "--dir", str(tmp_path))
    assert done.returncode == 2
    assert "no such raw file" in done.stderr
    assert figures(done.stdout) == {}


@pytest.fixture(scope="module")
def offset_run(tmp_path_factory):
    # The offset bench's data through a stand-in receiver whose trip lies 12 mV above the data's
    # centre at a 150 mV half swing: 12 nA (tests/cases/recorded_offset.cir).
    return case_deck(tmp_path_factory.mktemp("offset"), "recorded_offset.cir", ROOT, "end-to-end offset",
                     outfile="offset.raw", trip="12m", b="-4m")


def test_offset_end_to_end(offset_run):
    done = measure("offset", "--dir", str(offset_run), "--vddd", "1.8")
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert list(got) == ["offset_na"] and got["offset_na"] == pytest.approx(12, abs=0.2)
    assert "signed offset +12.0" in done.stdout and "loop residual b -4.000 mV" in done.stdout


def test_offset_garbled_raw_fails(offset_run, tmp_path):
    raw_file = tmp_path / "offset.raw"
    raw_file.write_bytes(b"Title: x\nNo. Points: 12\n" + bytes(range(256)) * 4)
    done = measure("offset", "--dir", str(tmp_path), "--vddd", "1.8")
    assert done.returncode == 2 and "offset.raw" in done.stderr and figures(done.stdout) == {}
    raw_file.write_bytes((offset_run / "offset.raw").read_bytes()[:-3000])   # cut short
    done = measure("offset", "--dir", str(tmp_path), "--vddd", "1.8")
    assert done.returncode == 2 and "offset.raw" in done.stderr and figures(done.stdout) == {}
    assert "truncated" in done.stderr or "Not enough data" in done.stderr


def test_offset_of_a_raw_without_the_comparator_inputs_fails(tmp_path):
    # the raw file of the old triangle bench (v(rxd) and i(vtst)) holds no x to measure
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed, so the end-to-end offset test cannot run")
    (tmp_path / "deck.cir").write_text("old offset raw\nItst 0 tst pwl(0 0 1u 1u)\nVtst tst 0 0\n"
                                       "Brxd rxd 0 V = 0.9 + 0.9*tanh(i(vtst)/1n)\nRr rxd 0 1k\n"
                                       ".control\ntran 5n 1u\nwrite offset.raw v(rxd) i(vtst)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp_path, check=True, capture_output=True,
                   env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    done = measure("offset", "--dir", str(tmp_path), "--vddd", "1.8")
    assert done.returncode == 2 and "no trace 'v(xrx.op)'" in done.stderr and figures(done.stdout) == {}


def test_missing_supply_fails(ideal):
    env = {k: "" for k in ("SIGNOFF_VDDD", "SIGNOFF_VDD")}
    done = measure("rx", "--dir", str(ideal), env=env)
    assert done.returncode == 2 and "vddd" in done.stderr


def test_no_run_folder_fails():
    done = measure("rx", "--vddd", "1.8", env={"SIGNOFF_DIR": ""})
    assert done.returncode == 2 and "run folder" in done.stderr


def test_bad_pattern_fails(ideal, tmp_path):
    bad = tmp_path / "p.sp"
    bad.write_text("+ 0 1e-5\n+ x\n")
    done = measure("rx", "--dir", str(ideal), "--vddd", "1.8", "--pattern", str(bad))
    assert done.returncode == 2 and figures(done.stdout) == {}


def test_step_without_raw_fails(tmp_path):
    done = measure("step", "--dir", str(tmp_path))
    assert done.returncode == 2 and figures(done.stdout) == {}
