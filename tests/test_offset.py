"""Trip-centre offset from a triangle test current: known offsets of both signs, delay and
hysteresis that must cancel, and too few trips."""

import numpy as np
import pytest

from boltrx import MeasureError, offset

VDD = 1.8


def comparator(offset_a, hyst_a=40e-9, delay=0.0, amp=200e-9, period=5e-6, periods=4, start=10e-6):
    """A triangle test current and an ideal hysteresis comparator's output, delayed."""
    time = np.arange(0, start + periods * period, 1e-9)
    phase = ((time - start) / period) % 1.0
    tri = np.where(phase < 0.5, -amp + 4 * amp * phase, 3 * amp - 4 * amp * phase)
    tri[time < start] = -amp
    out = np.zeros_like(time)
    state = 0
    for n, i in enumerate(tri):
        if state == 0 and i > offset_a + hyst_a / 2:
            state = 1
        elif state == 1 and i < offset_a - hyst_a / 2:
            state = 0
        out[n] = state
    shift = int(round(delay / 1e-9))
    if shift:
        out = np.concatenate([np.zeros(shift), out[:-shift]])
    return time, out * VDD, tri + 3e-9   # the test source may sit on a small constant part


@pytest.mark.parametrize("value", [12e-9, -12e-9, 25e-9])
def test_known_offset_of_either_sign(value):
    time, rxd, tri = comparator(value)
    got, width, trips = offset.figures(time, rxd, tri, VDD / 2, 10e-6)
    assert got == pytest.approx(abs(value), abs=0.5e-9)
    assert width == pytest.approx(40e-9, abs=1e-9)
    assert trips >= 6


def test_chain_delay_cancels_between_up_and_down_trips():
    time, rxd, tri = comparator(12e-9, delay=40e-9)
    got, width, _ = offset.figures(time, rxd, tri, VDD / 2, 10e-6)
    assert got == pytest.approx(12e-9, abs=0.5e-9)
    assert width > 40e-9   # the delay widens the apparent hysteresis, and only that


def test_a_factor_of_two_shows():
    time, rxd, tri = comparator(10e-9)
    got, _, _ = offset.figures(time, rxd, tri, VDD / 2, 10e-6)
    assert not 18e-9 < got < 22e-9 and not 4e-9 < got < 6e-9


def test_too_few_trips_are_refused():
    time, rxd, tri = comparator(500e-9)   # beyond the triangle: never trips
    with pytest.raises(MeasureError):
        offset.figures(time, rxd, tri, VDD / 2, 10e-6)


def test_window_after_the_run_is_refused():
    time, rxd, tri = comparator(0.0)
    with pytest.raises(MeasureError):
        offset.figures(time, rxd, tri, VDD / 2, 1.0)


def test_an_oscillating_output_is_refused():
    time, rxd, tri = comparator(5e-9)
    wobble = (np.sin(2 * np.pi * 3e6 * time) > 0) & (time > 20e-6)
    with pytest.raises(MeasureError, match="by itself"):
        offset.figures(time, np.where(wobble, VDD, rxd), tri, VDD / 2, 10e-6)


def test_inverted_output_gives_the_same_offset():
    time, rxd, tri = comparator(12e-9)
    got, _, _ = offset.figures(time, VDD - rxd, tri, VDD / 2, 10e-6)
    assert got == pytest.approx(12e-9, abs=0.5e-9)
