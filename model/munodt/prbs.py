"""PRBS7 (x^7 + x^6 + 1), the pattern that the lane sends and checks."""

import numpy as np

PERIOD = 127


def prbs7(count, seed=0x7F):
    """The first count bits of the sequence from a non-zero 7-bit seed, as an array of 0 and 1."""
    if not 0 < seed < 128:
        raise ValueError(f"a PRBS7 seed is 1 to 127, not {seed}")
    state, bits = seed, np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[index] = new
    return bits


def align(received, sent):
    """The offset into sent at which received matches best, and the mismatches there.
    received must be shorter than sent by at least one PRBS7 period, so that every offset can be tried."""
    received, sent = np.asarray(received, dtype=np.int8), np.asarray(sent, dtype=np.int8)
    if received.size == 0 or received.size + PERIOD > sent.size:
        raise ValueError(f"{received.size} received bits can't be aligned with {sent.size} sent")
    errors = [int(np.count_nonzero(sent[offset:offset + received.size] != received)) for offset in range(PERIOD)]
    offset = int(np.argmin(errors))
    return offset, errors[offset]
