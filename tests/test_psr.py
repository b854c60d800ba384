"""Supply rejection from known transfers: a band-pass ripple of known peak referred to a flat
reference, the worse case picked in either order, the band's edges, the operating point
refused when the loop has not settled, and missing, garbled or mismatched raw files."""

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from boltrx import MeasureError, psr, trim
from conftest import ROOT

SWEEP = "dec 40 100k 10meg"
SETTLED = {"vg": "0.7545", "dop": "0.43"}


def write_runs(folder, ga, gr, sweep=SWEEP, vg=SETTLED["vg"], dop=SETTLED["dop"]):
    """The three raw files of tests/cases/psr_writer.cir, written by ngspice in folder."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed, so the psr raw files cannot be written")
    folder.mkdir(parents=True, exist_ok=True)
    deck = (ROOT / "tests/cases/psr_writer.cir").read_text()
    for name, value in {"$ga": ga, "$gr": gr, "$sweep": sweep, "$vg": vg, "$dop": dop}.items():
        deck = deck.replace(name, str(value))
    (folder / "d.cir").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "d.cir"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def band_pass(f, f0):
    """The writer's parallel RLC of Q = 1 at f0 (1 kohm), as a fraction of its peak."""
    w, w0 = 2 * np.pi * f, 2 * np.pi * f0
    return 1 / (1 + 1j * (w / w0 - w0 / w))


F0_RET = 1 / (2 * math.pi * 50.329e-9)   # 1/(2 pi sqrt(LC)) of the writer's 50.329 uH, 50.329 pF


def expected_ret(ga, gr):
    """The worst of case (b) on the writer's sweep, in nA/mV, from its circuit."""
    f = np.logspace(5, 7, 81)
    return float(np.max(np.abs(ga * band_pass(f, 1e6) + gr * band_pass(f, F0_RET)))) / 1e5 * 1e6


def measure(folder):
    return subprocess.run([sys.executable, "-m", "boltrx.measure", "psr", "--dir", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def figures(text):
    found = re.findall(r"(?m)^(\w+) = (\S+)$", text)
    assert len({name for name, _ in found}) == len(found), "a figure is printed twice"
    return {name: float(value) for name, value in found}


def test_a_band_pass_ripple_gives_its_peak_over_the_reference(tmp_path):
    got = psr.figures(write_runs(tmp_path, 0.8, 0))
    vdda = got.cases["vdda"]
    assert vdda.value * psr.NA_PER_MV == pytest.approx(8.0, rel=1e-3)
    assert vdda.freq == pytest.approx(1e6, rel=1e-6)
    assert vdda.at_1mhz * psr.NA_PER_MV == pytest.approx(8.0, rel=1e-3)
    # nothing on pd_ret's branch: case (b) is case (a)
    assert got.cases["ret"].value == pytest.approx(vdda.value, rel=1e-9)
    assert (got.vg, got.dop_mv) == pytest.approx((0.7545, 0.43), abs=1e-9)


def test_the_worse_case_wins_in_either_order(tmp_path):
    # pd_ret's branch larger: case (b) is worse, near pd_ret's band-pass at 3.16 MHz
    one = measure(write_runs(tmp_path / "ret_worse", 0.8, 3))
    assert one.returncode == 0, one.stderr
    got = figures(one.stdout)
    assert got["psr_vdda_na_per_mv"] == pytest.approx(8.0, rel=1e-3)
    assert got["psr_ret_na_per_mv"] == pytest.approx(expected_ret(0.8, 3), rel=1e-3)
    assert got["psr_ret_na_per_mv"] > 30
    assert got["psr_na_per_mv"] == got["psr_ret_na_per_mv"]
    # pd_ret's branch against vdda's: case (b) is the smaller, and vdda alone is the figure
    two = measure(write_runs(tmp_path / "vdda_worse", 0.8, -0.5))
    assert two.returncode == 0, two.stderr
    got = figures(two.stdout)
    assert got["psr_ret_na_per_mv"] == pytest.approx(expected_ret(0.8, -0.5), rel=1e-3)
    assert got["psr_ret_na_per_mv"] < 7.9
    assert got["psr_na_per_mv"] == got["psr_vdda_na_per_mv"] == pytest.approx(8.0, rel=1e-3)
    assert sorted(got) == ["psr_na_per_mv", "psr_ret_na_per_mv", "psr_vdda_na_per_mv"]
    assert re.search(r"(?m)^psr: vdda alone: worst 8\.00\d nA/mV at 1 MHz \(8\.00\d nA/mV at 1 MHz\)$", two.stdout)
    assert "psr: vdda and pd_ret in phase: worst" in two.stdout


def test_worst_within_the_band_in_either_order():
    f = np.array([50e3, 100e3, 1e6, 10e6, 20e6])
    assert psr.worst(f, [99, 1, 2, 3, 99]) == psr.Worst(3, 10e6, 2)
    assert psr.worst(f, [99, 3, 2, 1, 99]) == psr.Worst(3, 100e3, 2)


def test_a_sweep_short_of_the_band_is_refused():
    with pytest.raises(MeasureError, match="does not cover"):
        psr.worst([200e3, 1e6, 10e6], [1, 2, 3])
    with pytest.raises(MeasureError, match="does not cover"):
        psr.worst([100e3, 1e6, 5e6], [1, 2, 3])


def test_referred_is_ripple_over_reference():
    assert psr.referred([2e5, 1e5], [1.0, 3.0]) == pytest.approx([5e-6, 3e-5])
    with pytest.raises(MeasureError, match="dead"):
        psr.referred([1e5, 0.0], [1.0, 1.0])
    with pytest.raises(MeasureError):
        psr.referred([1e5], [1.0, 1.0])


@pytest.mark.parametrize("vg, dop", [("0.7545", "6"), ("0.7545", "-850"), ("0.3", "0.1"), ("1.2", "0.1")])
def test_an_unsettled_operating_point_gives_no_figure(tmp_path, vg, dop):
    done = measure(write_runs(tmp_path, 0.8, 0, vg=vg, dop=dop))
    assert done.returncode == 2
    assert "has not settled" in done.stderr
    assert figures(done.stdout) == {}


def test_the_bounds_are_the_trim_searchs():
    assert psr.OP_MAX_MV is trim.OP_MAX_MV and psr.VG_RANGE is trim.VG_RANGE


def test_a_missing_or_garbled_raw_file_gives_no_figure(tmp_path):
    folder = write_runs(tmp_path, 0.8, 0)
    data = (folder / "psr_ret.raw").read_bytes()
    (folder / "psr_ret.raw").write_bytes(data[:-40])
    done = measure(folder)
    assert done.returncode == 2 and re.search("truncated|unreadable", done.stderr) and figures(done.stdout) == {}
    (folder / "psr_ret.raw").unlink()
    done = measure(folder)
    assert done.returncode == 2 and "no such raw file" in done.stderr and figures(done.stdout) == {}


def test_runs_at_different_frequencies_are_refused(tmp_path):
    folder = write_runs(tmp_path / "a", 0.8, 0)
    other = write_runs(tmp_path / "b", 0.8, 0, sweep="dec 20 100k 10meg")
    shutil.copy(other / "psr_iph.raw", folder / "psr_iph.raw")
    with pytest.raises(MeasureError, match="different frequencies"):
        psr.figures(folder)


def test_runs_at_different_operating_points_are_refused(tmp_path):
    folder = write_runs(tmp_path / "a", 0.8, 0)
    other = write_runs(tmp_path / "b", 0.8, 0, vg="0.80")
    shutil.copy(other / "psr_vdda.raw", folder / "psr_vdda.raw")
    with pytest.raises(MeasureError, match="different operating points"):
        psr.figures(folder)


def test_the_deck_checks_its_operating_point_before_any_ac():
    text = (ROOT / "benches/psr.sp").read_text()
    control = text[text.index(".control"):text.index(".endc")].splitlines()
    at = [n for n, line in enumerate(control) if line.startswith("ac ")]
    check = next(n for n, line in enumerate(control) if line.startswith("if abs(psr_dop)"))
    assert control.index(trim.OPTRAN) < control.index("op") < check < at[0]
    assert control[check] == (f"if abs(psr_dop) > {trim.OP_MAX_MV:g} or psr_vg < {trim.VG_RANGE[0]:g} "
                              f"or psr_vg > {trim.VG_RANGE[1]:g}")
    assert control[check + 1].strip().startswith('echo "error:') and control[check + 2].strip() == "quit 1"
    # three runs over the band, 20 points a decade or more
    assert len(at) == 3
    for n in at:
        kind, points, start, stop = control[n].split()[1:]
        assert kind == "dec" and int(points) >= 20 and start == "100k" and stop == "10meg"
