"""Biphase-mark coding: known codes, preambles, parity."""

import pytest

from boltrx import bmc


def test_bits_toggle_at_every_slot_and_mid_slot_for_a_one():
    assert bmc.encode_bits([0, 1, 1, 0], 0) == [1, 1, 0, 1, 0, 1, 0, 0]


def test_preamble_b_after_low_and_inverted_after_high():
    payload = [0] * 27
    assert bmc.subframe("B", payload, 0)[:8] == [1, 1, 1, 0, 1, 0, 0, 0]
    assert bmc.subframe("B", payload, 1)[:8] == [0, 0, 0, 1, 0, 1, 1, 1]


def test_even_parity_leaves_the_same_level_before_every_preamble():
    levels = bmc.stream(6, seed=7)
    ends = [levels[64 * k - 1] for k in range(1, 6)]
    assert len(set(ends)) == 1
    assert len(levels) == 6 * 64


def test_stream_has_a_transition_at_every_slot_boundary_outside_preambles():
    levels = bmc.stream(2, seed=3)
    marks = bmc.transitions(levels)
    # slot boundaries of the coded bits of the first subframe: UI 8, 10, ..., 62
    assert all(marks[k - 1] == 1 for k in range(8, 64, 2))


def test_bad_input_is_refused():
    with pytest.raises(ValueError):
        bmc.subframe("Q", [0] * 27, 0)
    with pytest.raises(ValueError):
        bmc.subframe("M", [0] * 26, 0)
    with pytest.raises(ValueError):
        bmc.subframe("M", [2] + [0] * 26, 0)
