"""The loop's corner with data present: known exponential settling of vg under the data's
integrated ripple, in either order, a factor of two, a linear (slewing) approach, and a
missing step or response."""

import math

import numpy as np
import pytest

from boltrx import UI, MeasureError, loopfit, pattern


def record(tau_fast, tau_slow, linear_slow=False, size=2e-3):
    """vg: 0.75 V, plus the data integrated on C_int (about 0.2 mV of ripple), plus the loop's
    approach after a +120 nA step at 15 us (fast mode) and its removal at 28 us (slow)."""
    time = np.arange(0, 45e-6, 1e-9)
    levels = pattern.levels_for(45e-6, 3)
    cell = np.minimum((time / UI).astype(int), len(levels) - 1)
    data = 78e-9 * 0.15 * (2 * np.asarray(levels)[cell] - 1)          # Gm * data, A
    ripple = np.cumsum(data) * 1e-9 / 20e-12
    ripple -= np.convolve(ripple, np.ones(2000) / 2000, mode="same")    # its slow drift is the loop's to cancel
    current = np.zeros_like(time)
    current[(time >= 15e-6) & (time < 28e-6)] = 120e-9
    loop = np.zeros_like(time)
    a = (time >= 15e-6) & (time < 28e-6)
    loop[a] = size * (1 - np.exp(-(time[a] - 15e-6) / tau_fast))
    b = time >= 28e-6
    if linear_slow:
        loop[b] = size * np.maximum(1 - (time[b] - 28e-6) / 30e-6, 0.0)   # 7x slower, linear
    else:
        loop[b] = size * np.exp(-(time[b] - 28e-6) / tau_slow)
    return time, 0.75 + ripple + loop, current


@pytest.mark.parametrize("tau_fast, tau_slow", [(1.75e-6, 4.5e-6), (1.2e-6, 2.5e-6)])
def test_known_corners_in_either_order(tau_fast, tau_slow):
    got = loopfit.figures(*record(tau_fast, tau_slow), 25e-6)
    assert got["fast"] == pytest.approx(1 / (2 * math.pi * tau_fast), rel=0.1)
    assert got["slow"] == pytest.approx(1 / (2 * math.pi * tau_slow), rel=0.1)


def test_a_factor_of_two_shows():
    a = loopfit.figures(*record(1.75e-6, 4.5e-6), 25e-6)["slow"]
    b = loopfit.figures(*record(1.75e-6, 9e-6), 25e-6)["slow"]
    assert b == pytest.approx(a / 2, rel=0.12)


def test_a_sign_integrating_loop_is_refused():
    # an ota that slews on the data integrates the sign of its error: vg moves linearly and
    # about 7 times slower (the case of the design review, R2); no single pole fits
    time, vg, current = record(1.75e-6, 4.5e-6, linear_slow=True)
    with pytest.raises(MeasureError, match="single pole"):
        loopfit.figures(time, vg, current, 25e-6)


def test_missing_step_is_refused():
    time, vg, current = record(1.75e-6, 4.5e-6)
    current[time >= 28e-6] = 120e-9
    with pytest.raises(MeasureError):
        loopfit.figures(time, vg, current, 25e-6)


def test_no_response_is_refused():
    time, vg, current = record(1.75e-6, 4.5e-6, size=1e-5)
    with pytest.raises(MeasureError):
        loopfit.figures(time, vg, current, 25e-6)
