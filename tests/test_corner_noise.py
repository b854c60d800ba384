"""The deck that sizes rx's seeded noise at the run's corner: its header taken from a run deck,
the fixture that tia_noise places and the noise run added, the noise kept only when the fixture's
offset loop has settled, and bad input refused."""

import re
import subprocess
import sys

import pytest

from boltrx import MeasureError, corner_noise
from conftest import ROOT

RUN = """* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.include /kit/models.spice
.temp 27
.param vdd=1.8
.include cells.spice
.subckt boltrx a b
.ends boltrx
Xrx a b boltrx
"""


def test_header_is_what_signoff_wrote_before_the_deck(tmp_path):
    (tmp_path / "run.sp").write_text(RUN)
    head = corner_noise.header(tmp_path / "run.sp")
    assert head[0] == ".param MC_MM_SWITCH=0"
    assert head[-1] == ".include cells.spice"
    assert not any("boltrx" in line for line in head)


def test_deck_holds_the_fixture_and_sets_in_nz(tmp_path):
    (tmp_path / "run.sp").write_text(RUN)
    text = corner_noise.deck_text(corner_noise.header(tmp_path / "run.sp"), ROOT)
    assert f'.include "{ROOT}/benches/core_fixture.inc"' in text
    assert "XNZ nzp nzn core_fixture_loop" in text
    assert "noise v(xnz.on,xnz.op) i.xnz.iph dec 20 10k 10meg 1" in text
    assert 'set in_nz = "$&in_v"' in text
    assert text.index(".include cells.spice") < text.index("core_fixture.inc")


def test_it_places_what_tia_noise_places_and_the_fixture_defines_it():
    placed = re.search(r"(?m)^XF tp tn (\S+)\s*$", (ROOT / "benches/tia_noise.sp").read_text())
    assert placed and placed[1] == corner_noise.FIXTURE
    fixture = (ROOT / "benches/core_fixture.inc").read_text()
    assert re.search(rf"(?m)^\.subckt {corner_noise.FIXTURE} tp tn\b", fixture)


def test_in_nz_is_set_only_when_the_loop_has_settled(tmp_path):
    (tmp_path / "run.sp").write_text(RUN)
    lines = corner_noise.deck_text(corner_noise.header(tmp_path / "run.sp"), ROOT).splitlines()
    at = {line.strip(): n for n, line in enumerate(lines)}
    check = at["if dop_chk > 5 or vg_chk < 0.46 or vg_chk > 0.92"]
    assert at[corner_noise.OPTRAN] < at["op"] < at["noise v(xnz.on,xnz.op) i.xnz.iph dec 20 10k 10meg 1"] < check
    assert "v(xnz.vg)" in lines[at["op"] + 1] and "v(xnz.op) - v(xnz.on)" in lines[at["op"] + 2]
    assert lines[check + 1].strip().startswith('echo "error:')
    assert check + 2 == at["else"] < at['set in_nz = "$&in_v"'] < at["end"]
    assert sum('set in_nz' in line for line in lines) == 1


def test_a_deck_without_the_cells_line_fails(tmp_path):
    (tmp_path / "run.sp").write_text(RUN.replace(".include cells.spice\n", ""))
    with pytest.raises(MeasureError):
        corner_noise.header(tmp_path / "run.sp")


def test_a_missing_deck_or_fixture_fails_with_exit_2(tmp_path):
    done = subprocess.run([sys.executable, "-m", "boltrx.corner_noise", str(tmp_path / "none.sp"), str(ROOT),
                           str(tmp_path / "nz.sp")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2 and "none.sp" in done.stderr
    (tmp_path / "run.sp").write_text(RUN)
    with pytest.raises(MeasureError):
        corner_noise.deck_text(corner_noise.header(tmp_path / "run.sp"), tmp_path)
