"""Figures of the receiver run from known waveforms: latency, distortion, swapped and missing
edges, late wake-up, power, and the worst pulse picked in either order."""

import numpy as np
import pytest

from boltrx import UI, MeasureError, pattern, rx

VDD = 1.8
LENGTH = 50e-6
T_EN = 1e-6


def levels():
    return pattern.levels_for(52e-6, 1)


def transitions():
    lv = levels()
    return {k for k in range(1, len(lv)) if lv[k] != lv[k - 1]}


def waveform(latency=30e-9, valid_from=4e-6, shift=None, invert=False, drop=(), extra=(), power=2e-3):
    """Sampled rxd, en and power: rxd follows the pattern from valid_from on, low before.

    shift(k, rising) moves the edge at boundary k; drop removes boundaries; extra adds edges at
    the given times (s)."""
    lv = levels()
    edges = []
    for k in range(1, len(lv)):
        t = k * UI + latency
        if lv[k] != lv[k - 1] and t >= valid_from and k not in drop and t < LENGTH:
            rising = bool(lv[k]) != invert
            edges.append((t + (shift(k, rising) if shift else 0.0), rising))
    edges += [(t, None) for t in extra]
    edges.sort()
    time = np.arange(0, LENGTH, 0.25e-9)
    level = np.zeros_like(time)
    state = 0
    last = 0
    for t, rising in edges:
        new = (1 - state) if rising is None else int(rising)
        idx = np.searchsorted(time, t)
        level[last:idx] = state
        state, last = new, idx
    level[last:] = state
    # settle to a clean low before valid_from regardless of the first edge's direction
    rxd = level * VDD
    en = np.where(time >= T_EN, VDD, 0.0)
    return time, rxd, en, np.full_like(time, power)


def run(**kw):
    time, rxd, en, p = waveform(**kw)
    return rx.figures(time, rxd, en, p, transitions(), 52e-6, VDD / 2)


def test_clean_stream_decodes_with_no_error_and_no_distortion():
    got = run()
    assert got.errors == 0
    assert got.pwd_pct < 0.5
    assert got.latency_ns == pytest.approx(30, abs=0.5)
    assert 2.9 < got.wake_us < 3.2 + UI * 1e6 * 3
    assert got.power_mw == pytest.approx(2.0, rel=1e-6)
    assert got.valid and got.pulses > 150


def test_inverted_polarity_decodes_the_same():
    a, b = run(), run(invert=True)
    assert (a.errors, round(a.pwd_pct, 3)) == (b.errors, round(b.pwd_pct, 3))


def test_widened_high_pulses_give_their_distortion():
    # rising edges 5 ns early, falling edges 5 ns late: every high pulse 10 ns wide too
    got = run(shift=lambda k, rising: -5e-9 if rising else 5e-9)
    assert got.pwd_pct == pytest.approx(10e-9 / UI * 100, abs=0.3)
    assert got.errors == 0


def test_worst_pulse_is_picked_in_either_order():
    ks = sorted(k for k in transitions() if k * UI > 25e-6)
    a, b = ks[10], ks[40]

    def first(k, rising):
        return {a: 6e-9, b: 14e-9}.get(k, 0.0)

    def second(k, rising):
        return {a: 14e-9, b: 6e-9}.get(k, 0.0)

    one, two = run(shift=first), run(shift=second)
    assert one.pwd_pct == pytest.approx(two.pwd_pct, abs=0.05)
    assert one.pwd_pct == pytest.approx(14e-9 / UI * 100, abs=0.3)


def test_missing_edge_is_an_error_in_the_steady_window():
    k = sorted(k for k in transitions() if k * UI > 30e-6)[5]
    got = run(drop={k})
    assert got.errors >= 1


def test_extra_edge_is_an_error():
    ks = sorted(transitions())
    free = next(k for k in range(int(30e-6 / UI), 400) if k not in ks)
    got = run(extra=(free * UI + 20e-9, free * UI + 40e-9))   # a runt pulse where no edge belongs
    assert got.errors >= 1


def test_late_valid_data_moves_wake_and_counts_errors():
    got = run(valid_from=25e-6)
    assert got.wake_us == pytest.approx(24, abs=0.5)
    assert got.errors > 0


def test_distortion_over_the_limit_delays_wake():
    # pulses before 12 us are 20 % wide: data is not valid until then
    got = run(shift=lambda k, rising: (0.2 * UI if rising else 0) if k * UI < 12e-6 else 0.0)
    assert got.wake_us == pytest.approx(11, abs=0.5)
    assert got.errors == 0


def test_dead_output_is_all_errors_and_no_wake():
    time, rxd, en, p = waveform()
    got = rx.figures(time, np.zeros_like(rxd), en, p, transitions(), 52e-6, VDD / 2)
    assert not got.valid
    assert got.errors == got.cells > 200
    assert got.wake_us == pytest.approx(49, abs=0.1)


def test_en_that_never_rises_is_refused():
    time, rxd, en, p = waveform()
    with pytest.raises(MeasureError):
        rx.figures(time, rxd, np.zeros_like(en), p, transitions(), 52e-6, VDD / 2)


def test_short_run_is_refused():
    time, rxd, en, p = waveform()
    keep = time < 15e-6
    with pytest.raises(MeasureError):
        rx.figures(time[keep], rxd[keep], en[keep], p[keep], transitions(), 52e-6, VDD / 2)


def test_pattern_edge_off_grid_is_refused():
    with pytest.raises(MeasureError):
        rx.pattern_transitions([(0, 1e-5), (1.3 * UI, 1e-5), (1.3 * UI + 2e-9, 2e-5), (2e-6, 2e-5)])


def test_decoded_cells_are_the_pattern_transitions():
    got = run()
    start = T_EN + 20e-6
    ks = [k for k in range(0, 1000) if start <= k * UI <= LENGTH - UI]
    want = "".join("1" if k in transitions() else "0" for k in ks)
    assert got.decoded == want[: len(got.decoded)] and len(got.decoded) == got.cells


def test_no_early_edge_on_a_clean_start():
    assert run().early_edges == 0


def test_a_glitch_after_enable_counts_two_early_edges_and_one_later_none():
    # a 6 ns pulse 0.24 us after enable: two edges within 1.5 us of it
    assert run(extra=(T_EN + 0.24e-6, T_EN + 0.246e-6)).early_edges == 2
    # the same pulse 2 us after enable lies outside the window
    assert run(extra=(T_EN + 2e-6, T_EN + 2.006e-6)).early_edges == 0
    # and one before enable is not counted either
    assert run(extra=(0.5e-6, 0.506e-6)).early_edges == 0


def test_no_edge_before_valid_data_on_a_clean_start():
    got = run()
    assert got.edges_before_valid == ()
    assert got.pulses > 150        # hundreds of edges after valid data, none counted


def test_edges_between_enable_and_valid_data_are_listed_with_their_times():
    # data valid from 4 us (3 us after enable); a 6 ns pulse 0.24 us after enable, a 10 ns pulse
    # 2 us after it (outside early_edges' 1.5 us), and one before enable, which is not counted
    got = run(extra=(0.5e-6, 0.506e-6, T_EN + 0.24e-6, T_EN + 0.246e-6, T_EN + 2e-6, T_EN + 2.01e-6))
    assert got.edges_before_valid == pytest.approx((0.24e-6, 0.246e-6, 2e-6, 2.01e-6), abs=0.5e-9)
    assert got.early_edges == 2
    assert got.wake_us == pytest.approx(3, abs=0.3)


def test_data_edges_before_the_wake_point_are_counted_and_none_after():
    # pulses before 12 us are 20 % wide: the data's own edges until then are before valid data
    got = run(shift=lambda k, rising: (0.2 * UI if rising else 0) if k * UI < 12e-6 else 0.0)
    t_valid = T_EN + got.wake_us * 1e-6
    # the stream's edges from 4 us (rxd low before, so a first falling edge makes none), the
    # rising ones 20 % of a UI late, up to half a UI before the first valid cell's boundary
    want, state = [], 0
    for k in sorted(transitions()):
        high = levels()[k]
        t = k * UI + 30e-9
        if t >= 4e-6 and high != state:
            state = high
            t += 0.2 * UI if high and k * UI < 12e-6 else 0.0
            if t < t_valid - UI / 2:
                want.append(t)
    assert len(want) > 40
    assert got.edges_before_valid == pytest.approx(tuple(t - T_EN for t in want), abs=0.5e-9)
    assert max(got.edges_before_valid) < got.wake_us * 1e-6


def test_with_no_valid_data_every_edge_after_enable_is_counted():
    got = run(valid_from=60e-6, extra=(0.5e-6, 0.506e-6, T_EN + 1e-6, T_EN + 1.1e-6, 30e-6, 30.1e-6))
    assert not got.valid
    assert got.edges_before_valid == pytest.approx((1e-6, 1.1e-6, 29e-6, 29.1e-6), abs=0.5e-9)
