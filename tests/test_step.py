"""Loop settling after background steps: known decays, a hunting loop, and no step."""

import numpy as np
import pytest

from boltrx import MeasureError, step


def record(taus=(2e-6, 4e-6, 3e-6), hunt_after=None, offset=0.0):
    # Steps 25 us apart, as in the ocl_step bench.
    time = np.arange(0, 90e-6, 5e-9)
    current = np.full_like(time, 10e-6)
    current[time >= 15e-6] = 15e-6
    current[time >= 40e-6] = 0.0
    current[time >= 65e-6] = 10e-6
    error = np.zeros_like(time)
    for at, tau, size in zip((15e-6, 40e-6, 65e-6), taus, (0.5, -0.8, 0.6)):
        after = time >= at
        error[after] = size * np.exp(-(time[after] - at) / tau)
    error += offset
    if hunt_after is not None:
        late = time >= hunt_after
        error[late] = 0.2 * np.sign(np.sin(2 * np.pi * 640e3 * time[late]))
    return time, error, current


def settle_time(tau, size, threshold=0.03, interval=25e-6, tail=step.TAIL):
    """The settling time of size*exp(-t/tau) into a band around its mean over the interval's
    last `tail` seconds."""
    final = size * tau / tail * (np.exp(-(interval - tail) / tau) - np.exp(-interval / tau))
    return tau * np.log(abs(size) / (threshold + abs(final)))


def test_steps_are_found_with_their_levels():
    time, _, current = record()
    found = step.step_times(time, current)
    assert [round(at * 1e6, 2) for at, _, _ in found] == [15.0, 40.0, 65.0]
    assert found[1][1] == pytest.approx(15e-6) and found[1][2] == pytest.approx(0.0)


def test_exponential_settling_times():
    time, error, current = record()
    got = step.figures(time, error, current, 0.03)
    want = [settle_time(tau, size) for tau, size in zip((2e-6, 4e-6, 3e-6), (0.5, 0.8, 0.6))]
    for one, value in zip(got, want):
        assert one.settled
        assert one.settle == pytest.approx(value, abs=0.02e-6)


def test_slowest_step_is_the_worst_in_either_order():
    a = max(s.settle for s in step.figures(*record(taus=(2e-6, 4e-6, 3e-6)), 0.03))
    b = max(s.settle for s in step.figures(*record(taus=(4e-6, 2e-6, 3e-6)), 0.03))
    assert a == pytest.approx(settle_time(4e-6, 0.8), abs=0.02e-6)
    assert b == pytest.approx(settle_time(4e-6, 0.5), abs=0.02e-6)


def test_settling_is_judged_around_the_final_value_not_zero():
    # A die whose loop settles 50 mV off zero (more than the 30 mV band): the same decays
    # settle in the same times, in either sign of the offset.
    want = [settle_time(tau, size) for tau, size in zip((2e-6, 4e-6, 3e-6), (0.5, 0.8, 0.6))]
    for offset in (0.05, -0.05):
        got = step.figures(*record(offset=offset), 0.03)
        for one, value in zip(got, want):
            assert one.settled
            assert one.settle == pytest.approx(value, abs=0.03e-6)


def test_a_decay_still_running_at_the_interval_end_is_not_settled():
    # tau 30 us over a 25 us interval: the error's mean falls by 26 mV from the last-but-one
    # 2 us window to the last, so that mean is no final value and the step has not settled.
    time, error, current = record(taus=(30e-6, 4e-6, 3e-6))
    first = step.figures(time, error, current, 0.03)[0]
    assert not first.settled
    assert first.settle == pytest.approx(25e-6)


def test_an_interval_too_short_for_its_final_value_is_refused():
    time, error, current = record()
    with pytest.raises(MeasureError):
        step.figures(time, error, current, 0.03, tail=13e-6)


def test_hunting_never_settles():
    time, error, current = record(hunt_after=80e-6)
    last = step.figures(time, error, current, 0.03)[-1]
    assert not last.settled
    assert last.settle == pytest.approx(time[-1] - 65e-6)


def test_no_step_is_refused():
    time = np.arange(0, 1e-5, 1e-8)
    with pytest.raises(MeasureError):
        step.figures(time, np.zeros_like(time), np.full_like(time, 1e-5), 0.03)
