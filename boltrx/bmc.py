"""Biphase-mark code as in optical digital audio (S/PDIF).

A bit occupies two unit intervals (a time slot). The level toggles at every slot boundary, and
once more in the middle of the slot for a 1. A subframe is 32 slots: a 4-slot preamble that
breaks the code (B, M or W), then 28 coded bits whose last is an even-parity bit, so the level
before every preamble is the same.
"""

import random

# Preambles in unit intervals, for a preceding level of 0 (inverted after a 1).
PREAMBLES = {"B": (1, 1, 1, 0, 1, 0, 0, 0), "M": (1, 1, 1, 0, 0, 0, 1, 0), "W": (1, 1, 1, 0, 0, 1, 0, 0)}


def encode_bits(bits, level):
    """Unit-interval levels of biphase-mark coded bits, starting after `level`."""
    out = []
    for bit in bits:
        level ^= 1
        out.append(level)
        if bit:
            level ^= 1
        out.append(level)
    return out


def subframe(name, payload, level):
    """One subframe: preamble `name` then 27 payload bits and their even parity bit."""
    if name not in PREAMBLES:
        raise ValueError(f"unknown preamble {name!r}; one of {sorted(PREAMBLES)}")
    if len(payload) != 27 or any(bit not in (0, 1) for bit in payload):
        raise ValueError("a subframe carries 27 payload bits of 0 or 1")
    pre = [bit ^ level for bit in PREAMBLES[name]]
    bits = list(payload) + [sum(payload) % 2]
    return pre + encode_bits(bits, pre[-1])


def stream(n_subframes, seed):
    """Unit-interval levels of n subframes (B, W, M, W, ...) with a seeded random payload."""
    rng = random.Random(seed)
    levels, level = [], 0
    for k in range(n_subframes):
        name = "B" if k == 0 else ("W" if k % 2 else "M")
        frame = subframe(name, [rng.randint(0, 1) for _ in range(27)], level)
        levels += frame
        level = frame[-1]
    return levels


def transitions(levels):
    """For each unit interval k >= 1: 1 where the level changes at its start, else 0."""
    return [int(levels[k] != levels[k - 1]) for k in range(1, len(levels))]
