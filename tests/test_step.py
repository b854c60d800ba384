"""Loop settling after background steps: known decays, a hunting loop, and no step."""

import numpy as np
import pytest

from boltrx import MeasureError, step


def record(taus=(2e-6, 4e-6, 3e-6), hunt_after=None):
    time = np.arange(0, 60e-6, 5e-9)
    current = np.full_like(time, 10e-6)
    current[time >= 15e-6] = 15e-6
    current[time >= 30e-6] = 0.0
    current[time >= 45e-6] = 10e-6
    error = np.zeros_like(time)
    for at, tau, size in zip((15e-6, 30e-6, 45e-6), taus, (0.5, -0.8, 0.6)):
        after = time >= at
        error[after] = size * np.exp(-(time[after] - at) / tau)
    if hunt_after is not None:
        late = time >= hunt_after
        error[late] = 0.2 * np.sign(np.sin(2 * np.pi * 640e3 * time[late]))
    return time, error, current


def test_steps_are_found_with_their_levels():
    time, _, current = record()
    found = step.step_times(time, current)
    assert [round(at * 1e6, 2) for at, _, _ in found] == [15.0, 30.0, 45.0]
    assert found[1][1] == pytest.approx(15e-6) and found[1][2] == pytest.approx(0.0)


def test_exponential_settling_times():
    time, error, current = record()
    got = step.figures(time, error, current, 0.03)
    want = [tau * np.log(size / 0.03) for tau, size in zip((2e-6, 4e-6, 3e-6), (0.5, 0.8, 0.6))]
    for one, value in zip(got, want):
        assert one.settled
        assert one.settle == pytest.approx(value, abs=0.02e-6)


def test_slowest_step_is_the_worst_in_either_order():
    a = max(s.settle for s in step.figures(*record(taus=(2e-6, 4e-6, 3e-6)), 0.03))
    b = max(s.settle for s in step.figures(*record(taus=(4e-6, 2e-6, 3e-6)), 0.03))
    assert a == pytest.approx(4e-6 * np.log(0.8 / 0.03), abs=0.02e-6)
    assert b == pytest.approx(4e-6 * np.log(0.5 / 0.03), abs=0.02e-6)


def test_hunting_never_settles():
    time, error, current = record(hunt_after=50e-6)
    last = step.figures(time, error, current, 0.03)[-1]
    assert not last.settled
    assert last.settle == pytest.approx(time[-1] - 45e-6)


def test_no_step_is_refused():
    time = np.arange(0, 1e-5, 1e-8)
    with pytest.raises(MeasureError):
        step.figures(time, np.zeros_like(time), np.full_like(time, 1e-5), 0.03)
