"""rx's seeded noise: the deck stops with no raw file, and so no figure, when the noise
fixture's loop has not settled (in_nz unset), and runs with the corner's own noise when it has.
benches/rx.sp's own noise lines and control block run by ngspice around a small stand-in
circuit (tests/cases/rx_noise_standin.cir), with a stand-in fixture (tests/cases/noise_fixture.inc)
whose operating point the test sets."""

import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

K_T = 1.380649e-23 * 300.15       # ngspice's default temperature, 27 C
Q = 1.602e-19
SETTLED = {"vg": "0.75", "dop": "0.1"}
UNSETTLED = {"vg": "0.2", "dop": "-850"}   # the loop's second solution: op - on near -0.85 V


def rx_parts():
    """rx.sp's noise lines (`.param in_circ` to the Inz line) and its control block."""
    lines = (ROOT / "benches/rx.sp").read_text().splitlines()
    start = next(n for n, line in enumerate(lines) if line.startswith(".param in_circ"))
    stop = next(n for n, line in enumerate(lines) if line.startswith("Inz "))
    control = lines.index(".control")
    return lines[start:stop + 1], lines[control:lines.index(".endc") + 1]


def run_rx(tmp_path, fixture=None, control=None):
    """The stand-in run in tmp_path/run with rx.sp's lines; a root in tmp_path/root whose
    fixture is noise_fixture.inc at the given levels (None: no fixture at all)."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed, so the rx deck's noise guard cannot be run")
    root, run = tmp_path / "root", tmp_path / "run"
    (root / "benches").mkdir(parents=True)
    run.mkdir()
    (root / "boltrx").symlink_to(ROOT / "boltrx")
    if fixture is not None:
        text = (ROOT / "tests/cases/noise_fixture.inc").read_text()
        (root / "benches/core_fixture.inc").write_text(text.replace("$vg", fixture["vg"]).replace("$dop", fixture["dop"]))
    noise, block = rx_parts()
    deck = (ROOT / "tests/cases/rx_noise_standin.cir").read_text()
    deck = deck.replace("* <noise>\n", "\n".join(noise) + "\n")
    deck = deck.replace("* <control>\n", "\n".join(control or block) + "\n")
    (run / "run.sp").write_text(re.sub(r"\$ROOT\b", str(root), deck))
    (run / "cells.spice").write_text("")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(run)})
    return done, run


def measure_rx(run):
    return subprocess.run([sys.executable, "-m", "boltrx.measure", "rx", "--dir", str(run), "--vddd", "1.8"],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("fixture", [UNSETTLED, None], ids=["unsettled", "no_fixture"])
def test_no_noise_size_stops_the_deck_with_no_raw_file(tmp_path, fixture):
    done, run = run_rx(tmp_path, fixture)
    log = done.stdout + done.stderr
    assert done.returncode == 1, log
    if fixture:
        # the fixture's deck runs and refuses, and rx's own check stops the run
        assert "error: the offset loop of the noise fixture has not settled" in log
        assert "error: rx: in_nz is not set" in log
    else:
        # boltrx.corner_noise exits 2 and writes no noise deck, and ngspice stops at its source
        assert "core_fixture.inc: no such fixture" in log and "nz.sp: No such file or directory" in log
    assert "seeded noise current: sigma" not in log
    assert not (run / "rx.raw").exists()
    post = measure_rx(run)
    assert post.returncode == 2 and "no such raw file" in post.stderr
    assert not re.search(r"(?m)^\w+ = ", post.stdout)


def test_a_settled_fixture_sizes_the_noise_and_the_run_goes_on(tmp_path):
    done, run = run_rx(tmp_path, SETTLED)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    in_nz = float(re.search(r"core fixture at this corner: (\S+) A rms", log)[1])
    # the fixture's 100 kohm alone: sqrt(4kT/R) over 10 kHz-10 MHz
    assert in_nz == pytest.approx(math.sqrt(4 * K_T / 100e3 * (10e6 - 10e3)), rel=0.02)
    sigma = float(re.search(r"rx: seeded noise current: sigma (\S+) A", log)[1])
    assert sigma == pytest.approx(math.sqrt((in_nz ** 2 / 10e6 + 2 * Q * 10e-6) / (2 * 10e-9)), rel=1e-4)
    assert (run / "rx.raw").stat().st_size > 0


def test_the_default_is_no_figure_but_a_mark_that_the_deck_refuses(tmp_path):
    noise, _ = rx_parts()
    assert re.match(r"\.param in_circ=-1\b", noise[0])
    # the deck's default gives a source of sigma 0, and the deck's second check refuses it
    probe = [".control", "set num_threads=1", "let c = @inz[coeffs]", "let s = c[3]", 'echo "default sigma $&s"', ".endc"]
    done, _ = run_rx(tmp_path, SETTLED, control=probe)
    assert re.search(r"default sigma 0\s*$", done.stdout, re.M), done.stdout + done.stderr
    _, block = rx_parts()
    n = block.index("if nz_sigma <= 0")
    assert block[n + 1].strip().startswith('echo "error:') and block[n + 2].strip() == "quit 1"
    assert n < block.index("run")
