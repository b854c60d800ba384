"""Offset while receiving data: a synthetic comparator input x(t) carrying the offset bench's
data (50 ns edges) and an rxd from a comparator with a known trip level, hysteresis and delay.
Known offsets of both signs, a known data swing, hysteresis and delay that cancel; too few
edges, a wrong cell, a swapped rxd, an implausible swing refused."""

import numpy as np
import pytest

from boltrx import UI, MeasureError, offset, pattern

VDD = 1.8
START = 12e-6
BG, PP, EDGE, LENGTH = 10e-6, 0.3e-6, 50e-9, 23e-6


def points():
    return pattern.pwl_points(pattern.levels_for(LENGTH, 1), BG, PP, EDGE, LENGTH)


def receiver(trip, amp=0.15, residual=2e-3, hyst=0.0, delay=0.0, lag=10e-9, step=0.5e-9, end=22.2e-6):
    """(time, rxd, x): x = residual + amp x the data (the photocurrent less its background over
    its half swing), lag after the photocurrent; rxd from a comparator whose trip level lies at
    residual + trip, with hysteresis of full width hyst and a delay."""
    time = np.arange(11e-6, end, step)
    t, i = np.array(points()).T
    x = residual + amp * (np.interp(time - lag, t, i) - BG) / (PP / 2)
    level = residual + trip
    state = np.zeros(len(time))
    on = bool(x[0] > level)
    for n, value in enumerate(x):
        if not on and value > level + hyst / 2:
            on = True
        elif on and value < level - hyst / 2:
            on = False
        state[n] = on
    shift = int(round(delay / step))
    if shift:
        state = np.concatenate([np.full(shift, state[0]), state[:-shift]])
    return time, state * VDD, x


def measure(time, rxd, x, **kw):
    return offset.figures(time, rxd, x, points(), VDD / 2, START, **kw)


@pytest.mark.parametrize("trip, expected", [(10e-3, 10e-9), (-10e-3, -10e-9), (24e-3, 24e-9)])
def test_known_offset_of_either_sign(trip, expected):
    # A = 150 mV: 1 mV at the comparator is 1 nA at the input.
    got = measure(*receiver(trip))
    assert got.offset == pytest.approx(expected, abs=0.3e-9)
    assert got.amplitude == pytest.approx(0.15, rel=0.01)
    assert got.residual == pytest.approx(2e-3, abs=0.2e-3)
    assert got.rising >= 30 and got.falling >= 30


def test_the_residual_is_subtracted_and_not_the_zero_of_x():
    # The trip level at the data's centre reads zero wherever that centre lies.
    for residual in (-20e-3, 0.0, 20e-3):
        got = measure(*receiver(0.0, residual=residual))
        assert got.offset == pytest.approx(0.0, abs=0.3e-9)
        assert got.v_t == pytest.approx(residual, abs=0.3e-3)


def test_the_data_swing_scales_the_offset():
    # The same 10 mV at twice the swing is half the input current: a factor of 2 in A shows.
    got = measure(*receiver(10e-3, amp=0.3))
    assert got.amplitude == pytest.approx(0.3, rel=0.01)
    assert got.offset == pytest.approx(5e-9, abs=0.3e-9)


@pytest.mark.parametrize("hyst, delay", [(0.0, 0.0), (30e-3, 0.0), (0.0, 10e-9), (30e-3, 10e-9), (40e-3, 12e-9)])
def test_hysteresis_and_delay_cancel(hyst, delay):
    got = measure(*receiver(-8e-3, hyst=hyst, delay=delay))
    assert got.offset == pytest.approx(-8e-9, abs=0.3e-9)
    # each shifts x at the rising and the falling edges apart, by the same amount either way
    ramp = 2 * 0.15 / EDGE
    assert got.up - got.down == pytest.approx(hyst + 2 * ramp * delay, abs=1e-3)


def test_too_few_edges_are_refused():
    time, rxd, x = receiver(5e-3)
    with pytest.raises(MeasureError, match="rising and .* falling"):
        measure(time, rxd, x, stop=START + 2e-6)


def test_no_data_is_refused():
    # Without data the loop rests with the comparator held to one side: rxd has no edge.
    time, _, _ = receiver(0.0)
    x = np.full(len(time), 0.076)
    with pytest.raises(MeasureError, match="0 rising and 0 falling"):
        measure(time, np.full(len(time), VDD), x)


@pytest.mark.parametrize("at", [14.3e-6, 20.1e-6])
def test_a_wrong_cell_is_refused(at):
    time, rxd, x = receiver(5e-3)
    # rxd held from its first edge after `at` to the next: two edges missing, two cells wrong
    edges = time[1:][np.diff(rxd) != 0]
    first, second = edges[edges > at][:2]
    held = (time >= first - 1e-9) & (time < second + 1e-9)
    rxd = rxd.copy()
    rxd[held] = rxd[np.argmax(held) - 1]
    with pytest.raises(MeasureError, match="do not decode as the pattern"):
        measure(time, rxd, x)


def test_an_extra_edge_is_refused():
    time, rxd, x = receiver(5e-3)
    glitch = (time >= 16.0e-6) & (time < 16.01e-6)
    rxd = np.where(glitch, VDD - rxd, rxd)
    with pytest.raises(MeasureError, match="do not decode as the pattern"):
        measure(time, rxd, x)


def test_an_inverted_rxd_is_refused():
    # rx's decode is blind to polarity; the level at the cells' middles is not.
    time, rxd, x = receiver(5e-3)
    with pytest.raises(MeasureError, match="level at the middle"):
        measure(time, VDD - rxd, x)


@pytest.mark.parametrize("amp", [0.01, 1.5])
def test_an_implausible_swing_is_refused(amp):
    time, rxd, x = receiver(0.0, amp=amp)
    with pytest.raises(MeasureError, match="not the data's swing"):
        measure(time, rxd, x)


def test_an_inverted_x_is_refused():
    time, rxd, x = receiver(0.0)
    with pytest.raises(MeasureError, match="not the data's swing"):
        measure(time, rxd, 2 * 2e-3 - x)


def test_a_window_outside_the_run_is_refused():
    time, rxd, x = receiver(0.0)
    with pytest.raises(MeasureError, match="after the run"):
        measure(time, rxd, x, stop=30e-6)
    with pytest.raises(MeasureError, match="not inside the run"):
        offset.figures(time, rxd, x, points(), VDD / 2, 5e-6)


def test_mismatched_lengths_are_refused():
    time, rxd, x = receiver(0.0)
    with pytest.raises(MeasureError, match="as many values"):
        measure(time, rxd, x[:-1])


def test_a_flat_pattern_is_refused():
    time, rxd, x = receiver(0.0)
    flat = [(0.0, BG), (10e-6, BG), (LENGTH, BG)]
    with pytest.raises(MeasureError):
        offset.figures(time, rxd, x, flat, VDD / 2, START)
