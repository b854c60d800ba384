"""Recovery of the data after light steps: steps found from a known background, known bad cells
and distorted pulses after each step, a step not recovered, and bad input."""

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from boltrx import UI, MeasureError, pattern, recovery, rx
from conftest import ROOT
from helpers import case_deck

DT = 1e-9
LAT = 40e-9          # the chain's latency in these records
VDD = 1.8
STARTS = (22e-6, 32e-6)
LEVELS = (10e-6, 0.15e-6, 10e-6)   # into the dark and out of it
RAMP = 1e-6
END = 42e-6


def background(time, starts=STARTS, levels=LEVELS, ramp=RAMP):
    current = np.full_like(time, levels[0])
    for at, before, after in zip(starts, levels, levels[1:]):
        on = time >= at
        current[on] = np.minimum(1.0, (time[on] - at) / ramp) * (after - before) + before
    return current


def data(end=END):
    points = pattern.pwl_points(pattern.levels_for(end, 1), 0.0, 0.3e-6, 2e-9, end)
    return rx.pattern_transitions(points)


def boundary(k):
    return k * UI + LAT


def window(ramp_end, until):
    """The cells judged after a ramp: boundaries from its end up to `until`, within rx's
    window (cells up to one UI before the run's end)."""
    return [k for k in range(math.ceil(ramp_end / UI) - 1, math.floor(until / UI) + 1)
            if ramp_end <= boundary(k) < until and k * UI <= END - UI]


def record(bad=(), shifted=(), starts=STARTS, levels=LEVELS, end=END):
    """(time, rxd, en, current, transitions, end): rxd toggles at the boundary of every
    transition cell, except that each cell in `bad` is made wrong (its edge removed, or an edge
    added where the pattern has none) and each cell in `shifted` has its edge 0.2 UI late."""
    transitions, stop = data(end)
    time = np.arange(0, end + DT / 2, DT)
    edges = []
    for k in range(1, math.floor(end / UI)):
        here = k in transitions
        if k in bad:
            here = not here
        if here:
            edges.append(boundary(k) + (0.2 * UI if k in shifted else 0.0))
    count = np.searchsorted(np.asarray(edges), time, side="right")
    rxd = VDD * (count % 2)
    en = np.where(time >= 1e-6, VDD, 0.0)
    return time, rxd, en, background(time, starts, levels), transitions, stop


def run(*args, **kwargs):
    time, rxd, en, current, transitions, stop = record(*args, **kwargs)
    return recovery.figures(time, rxd, en, current, transitions, stop, VDD / 2)


def test_steps_are_found_with_their_ramps_and_levels():
    time = np.arange(0, 80e-6, 5e-9)
    starts = (22e-6, 32e-6, 42e-6, 52e-6, 62e-6, 72e-6)
    levels = (10e-6, 0.15e-6, 10e-6, 15e-6, 5e-6, 15e-6, 10e-6)
    found = recovery.find_steps(time, background(time, starts, levels))
    assert [round(r.start * 1e6, 3) for r in found] == [22.0, 32.0, 42.0, 52.0, 62.0, 72.0]
    assert [round(r.end * 1e6, 3) for r in found] == [23.0, 33.0, 43.0, 53.0, 63.0, 73.0]
    assert [r.before for r in found] == pytest.approx(levels[:-1], abs=1e-12)
    assert [r.after for r in found] == pytest.approx(levels[1:], abs=1e-12)


def test_a_ramp_with_the_solvers_tiny_steps_stays_one_step():
    # Points 1e-13 s apart inside the ramp (as near a breakpoint) move less than the floor.
    time = np.sort(np.concatenate([np.arange(0, 40e-6, 10e-9), 22.5e-6 + np.arange(1, 5) * 1e-13]))
    found = recovery.find_steps(time, background(time, (22e-6,), (10e-6, 5e-6)))
    assert len(found) == 1
    assert (found[0].start, found[0].end) == pytest.approx((22e-6, 23e-6), abs=1e-12)


def test_a_pulse_of_the_background_is_no_step():
    time = np.arange(0, 40e-6, 5e-9)
    # up by 2 uA and back down within one ramp of 1 us
    current = 10e-6 + 2e-6 * np.clip(1 - np.abs(time - 22.5e-6) / 0.5e-6, 0, None)
    with pytest.raises(MeasureError, match="pulse"):
        recovery.find_steps(time, current)


def test_a_background_without_steps_is_refused():
    time = np.arange(0, 40e-6, 5e-9)
    with pytest.raises(MeasureError, match="never steps"):
        recovery.find_steps(time, np.full_like(time, 10e-6))


def test_a_clean_record_recovers_at_the_first_boundary():
    got = run()
    assert got.latency == pytest.approx(LAT, abs=1e-9)
    for one, until in zip(got.steps, (STARTS[1], END)):
        assert one.recovered and one.wrong == 0 and one.distorted == 0
        first = window(one.ramp.end, until)[0]
        assert one.recovery == pytest.approx(boundary(first) - one.ramp.end, abs=2e-9)
        assert 0 <= one.recovery < UI


def test_bad_cells_during_the_ramp_do_not_count():
    during = window(STARTS[0] + 0.2e-6, STARTS[0] + RAMP - 0.1e-6)
    got = run(bad=set(during))
    first = got.steps[0]
    assert first.recovered and first.wrong == 0 and first.recovery < UI


@pytest.mark.parametrize("counts", [(3, 12), (12, 3)])
def test_known_bad_cells_give_known_recoveries_and_the_worst(counts):
    ends = (STARTS[0] + RAMP, STARTS[1] + RAMP)
    untils = (STARTS[1], END)
    bad = set()
    for n, at, until in zip(counts, ends, untils):
        bad |= set(window(at, until)[:n])
    got = run(bad=bad)
    want = []
    for n, one, at, until in zip(counts, got.steps, ends, untils):
        cells = window(at, until)
        assert one.recovered and one.wrong == n
        want.append(boundary(cells[n]) - at)
        assert one.recovery == pytest.approx(want[-1], abs=2e-9)
    assert max(s.recovery for s in got.steps) == pytest.approx(max(want), abs=2e-9)
    assert want[counts.index(12)] > want[counts.index(3)] + 8 * UI
    assert got.before_wrong == 0 and got.before_cells == len(window(21e-6, STARTS[0]))


def test_a_pulse_beyond_the_limit_counts_to_its_end():
    # An edge 0.2 UI late decodes right but distorts the pulses on both sides of it (20 % of
    # UI, beyond 15 %): the data recovers after the cell where the second of them ends.
    at = STARTS[0] + RAMP
    transitions, _ = data()
    cells = window(at, STARTS[1])
    late = [k for k in cells[5:] if k in transitions][0]
    after = [k for k in cells if k > late and k in transitions][0]
    got = run(shifted={late})
    first = got.steps[0]
    assert first.recovered and first.wrong == 0 and first.distorted == 2
    assert first.recovery == pytest.approx(boundary(after + 1) - at, abs=2e-9)


def test_a_step_not_recovered_before_the_next_prints_its_interval():
    at = STARTS[0] + RAMP
    cells = window(at, STARTS[1])
    got = run(bad={cells[4], cells[-1]})
    first, second = got.steps
    assert not first.recovered and first.wrong == 2
    assert first.recovery == pytest.approx(STARTS[1] - at, abs=1e-12)
    assert second.recovered and second.recovery < UI
    assert max(s.recovery for s in got.steps) > 5e-6


def test_the_last_step_not_recovered_before_the_runs_end():
    at = STARTS[1] + RAMP
    cells = window(at, END)
    got = run(bad={cells[-1]})
    assert not got.steps[1].recovered
    assert got.steps[1].recovery == pytest.approx(END - at, abs=1e-12)


def test_a_step_before_the_wake_up_limit_is_refused():
    with pytest.raises(MeasureError, match="wake-up limit"):
        run(starts=(20e-6, 32e-6))


def test_a_window_too_short_for_a_bound_is_refused():
    with pytest.raises(MeasureError, match="under 8 us"):
        run(starts=(22e-6, 28e-6))


def measure(*args):
    return subprocess.run([sys.executable, "-m", "boltrx.measure", "recovery", *args], cwd=ROOT,
                          capture_output=True, text=True, env=os.environ | {"SIGNOFF_DIR": ""})


def figures(text):
    return re.findall(r"(?m)^(\w+) = (\S+)$", text)


def test_a_missing_raw_file_gives_no_figure(tmp_path):
    done = measure("--dir", str(tmp_path), "--vddd", "1.8")
    assert done.returncode == 2 and "no such raw file" in done.stderr
    assert figures(done.stdout) == []


def test_a_garbled_raw_file_gives_no_figure(tmp_path):
    (tmp_path / "step_recovery.raw").write_bytes(b"Title: boltrx\nNo. Variables: 4\n\x00\x17garbage")
    done = measure("--dir", str(tmp_path), "--vddd", "1.8")
    assert done.returncode == 2 and "step_recovery.raw" in done.stderr
    assert figures(done.stdout) == []


def ideal_run(folder, flat):
    case_deck(folder, "recovery_ideal.cir", ROOT, "end-to-end recovery", outfile="step_recovery.raw", flat=str(flat))
    return measure("--dir", str(folder), "--vddd", "1.8")


def test_an_ideal_receiver_recovers_at_the_first_boundary_after_each_ramp(tmp_path):
    done = ideal_run(tmp_path, 0)
    assert done.returncode == 0, done.stderr
    lat = float(re.search(r"chain latency (\S+) ns", done.stdout).group(1)) * 1e-9
    steps = re.findall(r"(?m)^recovery: (\S+) -> (\S+) uA, ramp (\S+)-(\S+) us, recovers in (\S+) us", done.stdout)
    levels = [(float(a), float(b)) for a, b, *_ in steps]
    assert levels == [(10, 0.15), (0.15, 10), (10, 15), (15, 5), (5, 15), (15, 10)]
    want = []
    for *_, end, got in steps:
        end = float(end) * 1e-6
        want.append(math.ceil((end - lat) / UI) * UI + lat - end)
        assert float(got) * 1e-6 == pytest.approx(want[-1], abs=2e-9)
    (name, value), = figures(done.stdout)
    assert name == "recover_us" and float(value) == pytest.approx(max(want) * 1e6, abs=0.002)


def test_a_raw_file_without_steps_gives_no_figure(tmp_path):
    done = ideal_run(tmp_path, 1)
    assert done.returncode == 2 and "never steps" in done.stderr
    assert figures(done.stdout) == []
