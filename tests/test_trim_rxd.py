"""The rxd trim procedure's reading: the onset of following, noise toggles before it, a run
that never follows, and the choice of code with ties."""

import math

import numpy as np
import pytest

from boltrx import MeasureError, trim_rxd

VDD = 1.8


def record(threshold, toggles=(), stop=45e-6):
    """rxd of an ideal comparator whose input is the growing disturbance: it follows once the
    amplitude passes `threshold` (V at pd_ret); `toggles` adds runt pulses at the given times."""
    time = np.arange(0, stop, 2e-9)
    amp = np.where(time >= trim_rxd.TD, trim_rxd.VA * np.exp(-trim_rxd.THETA * (time - trim_rxd.TD)), 0.0)
    wave = amp * np.sin(2 * np.pi * 1e6 * (time - trim_rxd.TD))
    rxd = np.where((amp > threshold) & (wave > 0), VDD, 0.0)
    for t in toggles:
        rxd[(time >= t) & (time < t + 20e-9)] = VDD
    return time, rxd


def test_onset_is_where_the_amplitude_passes_the_threshold():
    time, rxd = record(0.1)
    start = trim_rxd.onset(time, rxd, VDD / 2)
    assert trim_rxd.amplitude(start) == pytest.approx(0.1, rel=0.16)   # within one period's growth
    assert trim_rxd.amplitude(start) > 0.1 / 1.16


def test_noise_toggles_before_the_onset_do_not_count():
    time, rxd = record(0.2, toggles=(16.3e-6, 22.7e-6))
    quiet = trim_rxd.onset(*record(0.2), VDD / 2)
    assert trim_rxd.onset(time, rxd, VDD / 2) == pytest.approx(quiet)


def test_a_toggle_after_the_onset_moves_it_later():
    time, rxd = record(0.05, toggles=(40.7e-6,))   # a runt in the low half
    assert trim_rxd.onset(time, rxd, VDD / 2) > 40e-6


def test_never_following_is_none():
    time, rxd = record(1.0)
    assert trim_rxd.onset(time, rxd, VDD / 2) is None


def test_best_code_in_either_order_and_ties():
    assert trim_rxd.best_code({3: 0.11, 4: 0.26, 5: 0.06}) == 4
    assert trim_rxd.best_code({5: 0.26, 4: 0.11, 3: 0.06}) == 5
    assert trim_rxd.best_code({3: 0.11, 4: math.inf}) == 4
    with pytest.raises(MeasureError):
        trim_rxd.best_code({3: math.inf, 4: math.inf})
    with pytest.raises(MeasureError):
        trim_rxd.best_code({})


def test_too_short_a_run_is_refused():
    time, rxd = record(0.1, stop=16e-6)
    with pytest.raises(MeasureError):
        trim_rxd.onset(time, rxd, VDD / 2)
