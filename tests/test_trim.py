"""Trim search arithmetic: rejection from known transfers, the best code picked in either
order, the AC reader on a real ngspice file, and missing files."""

import math
import os
import shutil
import subprocess

import pytest

from boltrx import MeasureError, raw, trim
from conftest import ROOT


def test_best_code_in_either_order():
    assert trim.best({0: 10.0, 5: 31.0, 3: 28.0}) == 5
    assert trim.best({3: 31.0, 5: 28.0, 0: 10.0}) == 3
    assert trim.best({2: 20.0, 6: 20.0}) == 2
    with pytest.raises(MeasureError):
        trim.best({})


I_PD = 2 * math.pi * 1e6 * 0.57e-12     # A per volt on pd_ret through 0.57 pF at 1 MHz


def test_rejection_from_known_transfers(monkeypatch, tmp_path):
    h = 1e5
    single = I_PD * h                         # what a single-ended receiver sees
    values = {"trim_ref.raw": h} | {f"trim_c{c}.raw": single / 10 ** ((20 + 5 * c) / 20) for c in trim.CODES}
    monkeypatch.setattr(trim, "_diff", lambda path: values[path.name])
    monkeypatch.setattr(trim, "_pd_current", lambda path: I_PD)
    table = trim.rejections(tmp_path)
    assert table[0] == pytest.approx(20.0)
    assert table[4] == pytest.approx(40.0)
    assert trim.best(table) == 7


def test_rejection_follows_the_simulated_photodiode_current(monkeypatch, tmp_path):
    # twice the current through the photodiode is twice the single-ended response: +6.02 dB
    values = {"trim_ref.raw": 1e5} | {f"trim_c{c}.raw": I_PD * 1e5 / 100 for c in trim.CODES}
    monkeypatch.setattr(trim, "_diff", lambda path: values[path.name])
    monkeypatch.setattr(trim, "_pd_current", lambda path: 2 * I_PD)
    assert trim.rejections(tmp_path)[3] == pytest.approx(40.0 + 20 * math.log10(2))


def test_dead_signal_path_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(trim, "_diff", lambda path: 0.0)
    with pytest.raises(MeasureError):
        trim.rejections(tmp_path)


def test_no_photodiode_current_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(trim, "_diff", lambda path: 1.0)
    monkeypatch.setattr(trim, "_pd_current", lambda path: 0.0)
    with pytest.raises(MeasureError):
        trim.rejections(tmp_path)


def test_missing_sweep_file_is_refused(tmp_path):
    with pytest.raises(MeasureError):
        trim.rejections(tmp_path)


def test_deck_sets_every_code():
    text = trim.deck_text(ROOT, "h.spice", "n.spice")
    assert text.count("ac lin 1 1e+06 1e+06") == 9
    # code 5 = 101: through the bench's parameters, then the circuit rebuilt
    five = text.split('echo "trim_op c4')[1].split('echo "trim_op c5')[0]
    assert "alterparam tcode2 = 1" in five and "alterparam tcode1 = 0" in five and "alterparam tcode0 = 1" in five
    assert five.index("alterparam tcode0 = 1") < five.index("reset") < five.index("alter @vret[acmag] = 1")
    assert "write trim_c7.raw" in text


def test_ac_reader_on_a_real_file(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    deck = (ROOT / "tests/cases/ac_writer.cir").read_text().replace("$outfile", "ac.raw")
    (tmp_path / "d.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "d.cir"], cwd=tmp_path, check=True, capture_output=True,
                   env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    data = raw.read_ac(tmp_path / "ac.raw", ["v(op)", "v(on)"])
    assert data["frequency"][0] == pytest.approx(1e6)
    assert abs(data["v(op)"][0]) == pytest.approx(1e5, rel=1e-6)
    (tmp_path / "cut.raw").write_bytes((tmp_path / "ac.raw").read_bytes()[:-8])
    with pytest.raises(MeasureError):
        raw.read_ac(tmp_path / "cut.raw", ["v(op)"])


def _op_log(**bad):
    lines = []
    for name in ["ref"] + [f"c{c}" for c in range(8)]:
        vg, dop = bad.get(name, (0.7545, 0.149))
        lines.append(f"trim_op {name}: vg = {vg} dop_mv = {dop}")
    return "\n".join(lines) + "\n"


def test_settled_operating_points_pass():
    assert len(trim.check_ops(_op_log())) == 9


def test_an_unsettled_code_fails_the_sweep():
    # the loop left unsettled: op - on at the DC analysis's second solution, or vg at a rail
    with pytest.raises(MeasureError, match="at c6 is no settled loop"):
        trim.check_ops(_op_log(c6=(0.7545, 180.0)))
    with pytest.raises(MeasureError, match="at c0 is no settled loop"):
        trim.check_ops(_op_log(c0=(1.8, 0.1)))


def test_a_missing_operating_point_fails_the_sweep():
    text = _op_log().replace("trim_op c3:", "something else:")
    with pytest.raises(MeasureError, match="no operating point for c3"):
        trim.check_ops(text)


def test_every_operating_point_comes_from_the_transient_op_and_is_printed():
    text = trim.deck_text(ROOT, "h.spice", "n.spice")
    control = text.split(".control", 1)[1].splitlines()
    assert trim.OPTRAN in control
    assert control.index(trim.OPTRAN) < min(n for n, line in enumerate(control) if line.startswith("ac "))
    # one printed operating point before each AC analysis: the reference and eight codes
    prints = [line for line in control if line.startswith('echo "trim_op ')]
    acs = [line for line in control if line.startswith("ac ")]
    assert len(prints) == len(acs) == 9


def test_operating_point_lines_follow_the_instance():
    lines = trim.op_print("noise", "xl")
    assert lines[0] == "op" and "v(xl.vg)" in lines[1] and "v(xl.op) - v(xl.on)" in lines[2]
    log = "trim_op noise: vg = 0.757465 dop_mv = 0.157274\n"
    assert trim.check_ops(log, ["noise"]) == {"noise": (0.757465, 0.157274)}
