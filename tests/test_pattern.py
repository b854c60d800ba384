"""The committed pattern is what its generator writes, and it reads back as it was written."""

import subprocess
import sys

import pytest

from boltrx import UI, MeasureError, pattern, rx
from conftest import ROOT


def regenerates_equal(tmp_path, name, *args):
    """Runs the pattern generator with args and checks that it writes benches/NAME as committed."""
    out = tmp_path / "p.sp"
    subprocess.run([sys.executable, "-m", "boltrx.pattern", "--out", str(out), *args], cwd=ROOT, check=True)
    committed = ROOT / "benches" / name
    assert out.read_text() == committed.read_text()
    return committed


def test_committed_pattern_regenerates_equal(tmp_path):
    regenerates_equal(tmp_path, "rx_pattern.sp")


def test_step_recovery_pattern_regenerates_equal_and_carries_rx_data(tmp_path):
    # The step_recovery bench's pattern: rx's data (seed 1) with no background, 84 us long.
    committed = regenerates_equal(tmp_path, "step_recovery_pattern.sp", "--background", "0", "--length", "84e-6")
    longer, end = rx.pattern_transitions(rx.read_pwl(committed))
    ours, _ = rx.pattern_transitions(rx.read_pwl(ROOT / "benches/rx_pattern.sp"))
    assert end == pytest.approx(84e-6)
    assert {k for k in longer if k * UI < 51e-6} == {k for k in ours if k * UI < 51e-6}
    assert max(longer) * UI > 83e-6


def test_offset_pattern_regenerates_equal_and_carries_rx_data(tmp_path):
    # The offset bench's pattern: rx's data (seed 1) with 50 ns edges, 23 us long.
    committed = regenerates_equal(tmp_path, "offset_pattern.sp", "--edge", "50e-9", "--length", "23e-6")
    slow, end = rx.pattern_transitions(rx.read_pwl(committed))
    ours, _ = rx.pattern_transitions(rx.read_pwl(ROOT / "benches/rx_pattern.sp"))
    assert end == pytest.approx(23e-6)
    assert slow == {k for k in ours if k * UI + 50e-9 <= 23e-6}
    points = rx.read_pwl(committed)
    ramps = [t1 - t0 for (t0, i0), (t1, i1) in zip(points, points[1:]) if i1 != i0]
    assert ramps and all(r == pytest.approx(50e-9, abs=2e-11) for r in ramps)   # the file holds 7 digits


def test_false_state_pattern_regenerates_equal_and_carries_rx_data(tmp_path):
    # The false_state bench's pattern: rx's data (seed 1) with no background, 202 us long.
    committed = regenerates_equal(tmp_path, "false_state_pattern.sp", "--background", "0", "--length", "202e-6")
    longer, end = rx.pattern_transitions(rx.read_pwl(committed))
    ours, _ = rx.pattern_transitions(rx.read_pwl(ROOT / "benches/rx_pattern.sp"))
    assert end == pytest.approx(202e-6)
    assert {k for k in longer if k * UI < 51e-6} == {k for k in ours if k * UI < 51e-6}
    assert max(longer) * UI > 201e-6
    levels = {i for _, i in rx.read_pwl(committed)}
    assert sorted(levels) == pytest.approx([-0.15e-6, 0.15e-6])


def test_pattern_levels_and_edges_read_back(tmp_path):
    out = tmp_path / "p.sp"
    pattern.write(out, background=10e-6, pp=0.3e-6, edge=2e-9, length=20e-6, seed=5)
    points = rx.read_pwl(out)
    assert min(i for _, i in points) == pytest.approx(9.85e-6)
    assert max(i for _, i in points) == pytest.approx(10.15e-6)
    transitions, end = rx.pattern_transitions(points)
    levels = pattern.levels_for(20e-6, 5)
    expected = {k for k in range(1, len(levels)) if levels[k] != levels[k - 1] and k * UI + 2e-9 <= 20e-6}
    assert transitions == expected
    assert end == pytest.approx(20e-6)


def test_bad_edge_time_is_refused():
    with pytest.raises(ValueError):
        pattern.pwl_points([0, 1, 0], 10e-6, 0.3e-6, UI / 2, 1e-6)


def test_cli_reports_bad_arguments(tmp_path):
    done = subprocess.run([sys.executable, "-m", "boltrx.pattern", "--out", str(tmp_path / "x.sp"), "--edge", "1e-6"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2 and "edge time" in done.stderr


@pytest.mark.parametrize("text", ["+ 0 1e-5\n+ 1e-6\n", "+ 0 abc\n", ""])
def test_garbled_pwl_is_refused(tmp_path, text):
    path = tmp_path / "bad.sp"
    path.write_text(text)
    with pytest.raises(MeasureError):
        rx.read_pwl(path)


def test_missing_pwl_is_refused(tmp_path):
    with pytest.raises(MeasureError):
        rx.read_pwl(tmp_path / "absent.sp")
